library ("unripple_sky130_fd_sc_hd__tt_025C_1v80") {
  /* written by unripple lib from its own ngspice runs; only header values and index grids come from the kit */
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  voltage_map (VSS, 0);
  voltage_map (KAPWR, 1.8);
  voltage_map (LOWLVPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  voltage_map (VPWRIN, 1.8);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_fanout_load : 1;
  define (unripple_inputs_hash, cell, string);
  lu_table_template ("unripple_delay_15x16") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
  }
  power_lut_template ("unripple_power_15x16") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
  }
  cell ("sky130_fd_sc_hd__inv_8") {
    area : 11.2608;
    unripple_inputs_hash : "fa5811053c1b27ced0f2296eaaa116e3f7440f9c150496c16b4f4aaa260fc416";
    cell_leakage_power : 0.0118104782;
    leakage_power () {
      value : 0.00179908331;
      when : "!A";
    }
    leakage_power () {
      value : 0.021821873;
      when : "A";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.016447735;
      rise_capacitance : 0.0164523946;
      fall_capacitance : 0.0164430753;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        related_pin : "A";
        rise_power (unripple_power_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.0364866002, 0.0370262996, 0.0378346126, 0.0385084573, 0.0394508491, 0.0401508178, 0.0406696769, 0.0410665343, 0.0419490851, 0.0424171329, 0.0428517066, 0.0431125199, 0.0431776441, 0.0430922903, 0.0422664592, 0.0414761722", \
            "0.0360569304, 0.0363311655, 0.036795078, 0.0371988681, 0.0378393334, 0.0383452751, 0.0387976567, 0.039201473, 0.0402402817, 0.0408864308, 0.0416676969, 0.0422645409, 0.0425009636, 0.0426423592, 0.0421595345, 0.0412326996", \
            "0.0360125112, 0.0362085168, 0.0364838179, 0.036730217, 0.0371764201, 0.0375860465, 0.0379573104, 0.0382349493, 0.0391162407, 0.0398125361, 0.0406854077, 0.0415016796, 0.0419153206, 0.0421888752, 0.041900776, 0.0412621183", \
            "0.036070052, 0.0362084834, 0.0364473622, 0.0366407231, 0.0369052606, 0.0372022925, 0.0374910988, 0.0377716967, 0.0385159715, 0.0390679896, 0.0399869411, 0.0408904811, 0.0413850107, 0.041808724, 0.0416582368, 0.0411209261", \
            "0.0363258943, 0.036406297, 0.0365366256, 0.0366685989, 0.0369031597, 0.0370332283, 0.0371228627, 0.0372653395, 0.0378096921, 0.0383373506, 0.0389174274, 0.0398532361, 0.040440491, 0.0410017845, 0.04126327, 0.0406870873", \
            "0.0366719245, 0.0366896793, 0.0367571649, 0.036850326, 0.0369965085, 0.0371403336, 0.0372606494, 0.0372925073, 0.0375026942, 0.0379124295, 0.038598201, 0.0391696465, 0.0397721512, 0.0403972098, 0.0409138847, 0.040456265", \
            "0.0376049111, 0.0375557238, 0.037509049, 0.0374884204, 0.0375088752, 0.0375449844, 0.0376346084, 0.0377064436, 0.0378534273, 0.0377502986, 0.0379770144, 0.0386816303, 0.0387383116, 0.0394529426, 0.0401312684, 0.0397578519", \
            "0.0386846497, 0.0385791394, 0.0384441746, 0.0383421648, 0.0382508057, 0.0382255942, 0.0382082424, 0.0382054063, 0.0383325021, 0.0383125923, 0.0380896338, 0.0382069657, 0.0387520192, 0.0387380388, 0.0395311592, 0.0394103887", \
            "0.0400475476, 0.0398675633, 0.0396412649, 0.0394693609, 0.0392775072, 0.0391361289, 0.0390427367, 0.0390270084, 0.0389794434, 0.0390055657, 0.0387395569, 0.0383051541, 0.0384378802, 0.0388599609, 0.0389067938, 0.0387592086", \
            "0.0415026262, 0.0412532272, 0.040931789, 0.0406920194, 0.0403949126, 0.0401802845, 0.0400446694, 0.0399067976, 0.0397138632, 0.0396392636, 0.0395663865, 0.0388433167, 0.0384130897, 0.0389813128, 0.0384895637, 0.0383620739", \
            "0.0446064322, 0.044231733, 0.0437129613, 0.0433454806, 0.0428543202, 0.0424860249, 0.0422153713, 0.0420019238, 0.041457707, 0.0411830419, 0.0409907134, 0.0402052831, 0.0394148573, 0.0387004725, 0.0378917586, 0.0376940814", \
            "0.0483866333, 0.0478662478, 0.0471552555, 0.046627301, 0.0459233725, 0.0454079708, 0.0450218264, 0.0446624029, 0.0438418544, 0.0432666441, 0.0427462799, 0.0422510429, 0.0410908783, 0.0396287299, 0.0394116207, 0.0374699216", \
            "0.0523105471, 0.0516719165, 0.0507810247, 0.0500877026, 0.04917383, 0.0484971363, 0.0479655389, 0.047551825, 0.0464448346, 0.0456656926, 0.0447645127, 0.0439865035, 0.0434746461, 0.0413003074, 0.039727514, 0.0371619475", \
            "0.0563268608, 0.0555713458, 0.0545219272, 0.0537025367, 0.0525691892, 0.051730165, 0.0510763868, 0.0505302195, 0.0491216785, 0.048188238, 0.0470080868, 0.045816668, 0.0453539642, 0.043306175, 0.0397349422, 0.0394670508", \
            "0.0604123129, 0.0595661578, 0.0583522246, 0.0574081302, 0.0560909609, 0.0550866054, 0.0542971426, 0.0536440081, 0.051963798, 0.0509154486, 0.049269227, 0.0477998243, 0.0471056972, 0.045434906, 0.0403327858, 0.0398828129");
        }
        fall_power (unripple_power_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("-0.0159420022, -0.015330006, -0.014445407, -0.0137753548, -0.0129461589, -0.0124134729, -0.0120521654, -0.0117908376, -0.0112720179, -0.0110284038, -0.0107992193, -0.0106338917, -0.0105626915, -0.010488267, -0.0104260199, -0.0103988535", \
            "-0.0174388331, -0.0169764984, -0.0162342251, -0.0156062177, -0.0147206656, -0.0140448239, -0.0135355422, -0.0131377381, -0.0122637095, -0.0118000922, -0.0113252341, -0.010968956, -0.0108057104, -0.0106505322, -0.0104960189, -0.0104487181", \
            "-0.0180472032, -0.0177119865, -0.0171472232, -0.0166270377, -0.0158281924, -0.0151830627, -0.0146508042, -0.0142191535, -0.013154826, -0.0125351722, -0.0118619569, -0.0113268973, -0.0110726448, -0.0108281012, -0.0105769505, -0.0105012082", \
            "-0.0182895767, -0.0180350552, -0.0175894767, -0.0171697965, -0.016493327, -0.0158994139, -0.0153949158, -0.0149674013, -0.0138429837, -0.0131413694, -0.0123267509, -0.0116490277, -0.011317831, -0.0109950537, -0.010654396, -0.010552863", \
            "-0.018349722, -0.0182029995, -0.0179510036, -0.0176751134, -0.0172216588, -0.0167827738, -0.0163686116, -0.0160073262, -0.0149339507, -0.0141780064, -0.0131982018, -0.0122936925, -0.011823678, -0.0113447331, -0.0108198794, -0.010661542", \
            "-0.0181737217, -0.0180996514, -0.0179391571, -0.0177768905, -0.0174499209, -0.017142609, -0.0168303385, -0.0165280562, -0.0155925294, -0.0148703153, -0.0138588128, -0.0128321051, -0.0122602769, -0.0116597955, -0.0109724435, -0.0107650097", \
            "-0.0173999457, -0.0174221867, -0.0174489987, -0.0174283574, -0.0173150266, -0.0172013644, -0.0170286015, -0.0168864808, -0.0162844133, -0.0157379263, -0.0148180171, -0.0137253513, -0.0130548387, -0.0122659309, -0.0112945587, -0.0109768031", \
            "-0.0163799872, -0.0164989209, -0.0166508224, -0.0167378357, -0.0167991246, -0.0167857614, -0.0167601262, -0.0166896846, -0.0163673436, -0.0159964398, -0.0152935321, -0.0143016697, -0.013607836, -0.0127377699, -0.0115632865, -0.0111668608", \
            "-0.0150536617, -0.0152643775, -0.0155349887, -0.0157229932, -0.0159351504, -0.0160536581, -0.0161322862, -0.0161626453, -0.0161043773, -0.0159277517, -0.015446534, -0.0146581914, -0.0140152927, -0.013139322, -0.0118265739, -0.0113508358", \
            "-0.0135971135, -0.0138773671, -0.0142594641, -0.0145553749, -0.0149143943, -0.0151506643, -0.0153130499, -0.0154133143, -0.0155931774, -0.0155868898, -0.0153522027, -0.0147723968, -0.0142236941, -0.013395005, -0.0120337512, -0.0115008586", \
            "-0.0104740473, -0.0108917186, -0.0114790198, -0.0119338104, -0.0125433578, -0.0129840219, -0.0133181946, -0.0135770939, -0.014172783, -0.0144602453, -0.0146651993, -0.0145150413, -0.0142202154, -0.013617055, -0.0123052056, -0.0117236869", \
            "-0.0066405892, -0.00717822317, -0.0079713942, -0.00859422022, -0.00945910909, -0.0101145134, -0.010630425, -0.0110502049, -0.0120870399, -0.0126995878, -0.013352097, -0.0137143235, -0.013724621, -0.0134534067, -0.0124014612, -0.0118441564", \
            "-0.00265428935, -0.00330506697, -0.00425843279, -0.00504039168, -0.00613445576, -0.00698380335, -0.00767037614, -0.00824013656, -0.00968211343, -0.0106029133, -0.0116743083, -0.0125478428, -0.0128598241, -0.0129705741, -0.0123193358, -0.0118315874", \
            "0.00140101487, 0.000660748545, -0.000438146984, -0.00134298629, -0.002642028, -0.00366774233, -0.00450815854, -0.00521326239, -0.00704702962, -0.00824596429, -0.00975865866, -0.0111038429, -0.0117348822, -0.0122254543, -0.0120443911, -0.0117189275", \
            "0.00552914206, 0.00471488133, 0.00349139101, 0.00247004033, 0.000993009419, -0.000200439435, -0.00118193411, -0.00202080225, -0.00422892912, -0.00571997649, -0.00762757462, -0.00945625737, -0.0104016706, -0.0112875807, -0.0116818306, -0.011501168");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.0132859664, 0.0147538127, 0.0173074028, 0.0197729993, 0.0240437249, 0.0281911162, 0.032248989, 0.0362545776, 0.0502314975, 0.0639762188, 0.0911668883, 0.139481874, 0.187681003, 0.283739923, 0.627203475, 0.970537907", \
            "0.0193990441, 0.0207021812, 0.0230330538, 0.0253440155, 0.0294457162, 0.0334753437, 0.0374761603, 0.041453874, 0.0554706768, 0.0692994669, 0.0966828055, 0.145115056, 0.193367872, 0.289767839, 0.632942812, 0.976560533", \
            "0.0245945648, 0.0266233368, 0.0297359757, 0.0323316648, 0.0362774361, 0.0402585944, 0.0441827256, 0.0481128669, 0.0620053963, 0.0757832673, 0.10321611, 0.151747738, 0.200126082, 0.296565407, 0.639805003, 0.983330091", \
            "0.0289679333, 0.0313949795, 0.0350982367, 0.0383091622, 0.0431804036, 0.0471891008, 0.0510641246, 0.0550011729, 0.0687545234, 0.0825184329, 0.109926059, 0.158491963, 0.206883085, 0.303230252, 0.64665747, 0.990367933", \
            "0.0373745955, 0.0405851497, 0.0454924761, 0.0497123527, 0.0561599314, 0.0616702094, 0.0665234504, 0.0709959416, 0.0848204874, 0.0985549822, 0.125653813, 0.17420991, 0.222574676, 0.319167022, 0.663019093, 1.0058786", \
            "0.0444207931, 0.048337167, 0.054270544, 0.0593539364, 0.0671287659, 0.0737603338, 0.0795942904, 0.0849743871, 0.101014789, 0.114620496, 0.141798111, 0.190228072, 0.238506849, 0.335040915, 0.678840539, 1.02238275", \
            "0.0580917652, 0.0632756699, 0.0712820559, 0.0780331115, 0.0883250677, 0.0971979522, 0.105067865, 0.1119674, 0.133099809, 0.150457896, 0.179169572, 0.227588268, 0.275604369, 0.372053094, 0.715601947, 1.05900655", \
            "0.0701405611, 0.0763008798, 0.0856985456, 0.0939119032, 0.106318698, 0.116880802, 0.126353857, 0.13503652, 0.160469866, 0.181247864, 0.215491569, 0.264868023, 0.313358671, 0.409108876, 0.752817805, 1.09652612", \
            "0.0827796929, 0.089802568, 0.100753027, 0.110248773, 0.124610767, 0.137285943, 0.148228206, 0.158054084, 0.188105263, 0.212553053, 0.252408532, 0.308356618, 0.356402608, 0.452280996, 0.796021448, 1.13932828", \
            "0.0948213829, 0.102546901, 0.114738708, 0.125231654, 0.141592484, 0.155522311, 0.16783379, 0.179321367, 0.21308439, 0.240917209, 0.286152853, 0.348682119, 0.399788189, 0.495641926, 0.838971293, 1.18243162", \
            "0.117613215, 0.126649588, 0.140565262, 0.152990031, 0.171999792, 0.188800757, 0.203738566, 0.21711973, 0.257926424, 0.291625015, 0.345796227, 0.421631175, 0.482164883, 0.582540264, 0.924923936, 1.26792015", \
            "0.142589123, 0.152629093, 0.168386221, 0.182365602, 0.204274395, 0.223220625, 0.240422738, 0.256300796, 0.303575386, 0.342743447, 0.406440286, 0.495051478, 0.566695818, 0.681641456, 1.02576035, 1.36794123", \
            "0.166633296, 0.177571469, 0.195042358, 0.210211601, 0.234350972, 0.255438451, 0.274496078, 0.291999183, 0.345046767, 0.389369774, 0.461801308, 0.562568979, 0.642358096, 0.772370101, 1.1257693, 1.46773023", \
            "0.190141669, 0.202012473, 0.220624649, 0.237102702, 0.263031111, 0.285947532, 0.306783524, 0.32592081, 0.384416989, 0.432950916, 0.512161427, 0.624161825, 0.712777304, 0.855835854, 1.22551207, 1.56841844", \
            "0.213228413, 0.225757975, 0.245422854, 0.263201699, 0.290757135, 0.31560306, 0.337587592, 0.357860906, 0.421269886, 0.473066988, 0.560117886, 0.681505296, 0.778286846, 0.933835658, 1.32568197, 1.66926003");
        }
        rise_transition (unripple_delay_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.00671523414, 0.00841148934, 0.0114694295, 0.0144537515, 0.0198275976, 0.0252076655, 0.0305890241, 0.0359829097, 0.0551794332, 0.0744747369, 0.112855032, 0.181455254, 0.250266946, 0.387551688, 0.878126026, 1.36681729", \
            "0.00804638853, 0.00927598957, 0.0118177066, 0.0145478698, 0.0199444818, 0.0253443011, 0.0307016638, 0.0360379412, 0.0552303192, 0.0744548368, 0.112985846, 0.18143843, 0.249996506, 0.387690912, 0.878115665, 1.36802462", \
            "0.0116600817, 0.0127027578, 0.014550825, 0.0167191345, 0.0211033049, 0.0258943029, 0.030986611, 0.036144994, 0.0553312594, 0.0744123339, 0.112926451, 0.181373528, 0.25010938, 0.387451239, 0.878087314, 1.36856083", \
            "0.0137731954, 0.0155206914, 0.0182295555, 0.0200104726, 0.0236839462, 0.0278699713, 0.0324701121, 0.0372935877, 0.0554932642, 0.0745340609, 0.112984122, 0.181640381, 0.250017919, 0.387615898, 0.877930027, 1.36840859", \
            "0.0184557143, 0.0206152011, 0.0239826942, 0.0268503362, 0.0314308379, 0.034835601, 0.0383559181, 0.0424717141, 0.0581610974, 0.075897396, 0.113295461, 0.18163978, 0.250278121, 0.387199559, 0.877989555, 1.36827991", \
            "0.0227359262, 0.0253063655, 0.0292261868, 0.0326010467, 0.0376684263, 0.0422193105, 0.0463326066, 0.049780364, 0.0635900428, 0.0796523047, 0.114848055, 0.181917171, 0.250339414, 0.387382108, 0.877587122, 1.36855346", \
            "0.0310162322, 0.0344424381, 0.0397325081, 0.0440241873, 0.0508024864, 0.0562998672, 0.0614837998, 0.0660703253, 0.0804401017, 0.0934280051, 0.123509578, 0.184891136, 0.251206349, 0.387131262, 0.877994751, 1.36827863", \
            "0.0379594782, 0.042254403, 0.0486644149, 0.0540233149, 0.0619124633, 0.068857155, 0.0749721237, 0.0802599254, 0.0969761735, 0.111135137, 0.137712356, 0.192972635, 0.255162121, 0.388413898, 0.87809205, 1.36747111", \
            "0.0451322403, 0.0500901616, 0.0576344572, 0.0639942124, 0.0734052898, 0.0816140528, 0.0884346231, 0.095062125, 0.11433777, 0.129976402, 0.15654802, 0.206714624, 0.264574209, 0.391659253, 0.877850857, 1.36861133", \
            "0.0515845017, 0.0571641743, 0.0656088736, 0.0727457679, 0.0839082291, 0.0930914303, 0.101057737, 0.108174839, 0.130116616, 0.147472748, 0.17744945, 0.224491368, 0.277354775, 0.39864175, 0.878030354, 1.3683228", \
            "0.063762248, 0.0702156971, 0.0800437712, 0.088748217, 0.102202791, 0.113419547, 0.123313628, 0.132034634, 0.157976557, 0.179419079, 0.214390124, 0.264345329, 0.311410914, 0.41911491, 0.879999071, 1.36870141", \
            "0.0769259127, 0.0839263934, 0.0951560155, 0.105287163, 0.120372644, 0.13387055, 0.145639414, 0.156108691, 0.186687949, 0.211589228, 0.252869221, 0.308829728, 0.356942538, 0.452717576, 0.888557592, 1.36907978", \
            "0.0894329238, 0.0970307066, 0.109428214, 0.120315438, 0.137441555, 0.152291264, 0.165538425, 0.177606023, 0.212538467, 0.241152672, 0.287627885, 0.351420524, 0.403185128, 0.495225082, 0.903537028, 1.37093742", \
            "0.10170883, 0.109781979, 0.122989009, 0.134511983, 0.153359431, 0.169606306, 0.183813798, 0.196917864, 0.236920108, 0.268577026, 0.320023333, 0.390117407, 0.447138012, 0.54278959, 0.925348043, 1.38378337", \
            "0.113805082, 0.122081992, 0.135787828, 0.148475034, 0.168476619, 0.185376486, 0.201010763, 0.215700334, 0.258838492, 0.29341284, 0.349398146, 0.426391708, 0.487999652, 0.589274771, 0.955357995, 1.39462536");
        }
        cell_fall (unripple_delay_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.00850815128, 0.00916677514, 0.0103069715, 0.0113960154, 0.0132480686, 0.0150267894, 0.0167645847, 0.0184774544, 0.0244901078, 0.0304309431, 0.0422310158, 0.0632450699, 0.0842154054, 0.126183248, 0.275820007, 0.425560771", \
            "0.0109964249, 0.0121491668, 0.0139174817, 0.0154335996, 0.0177429605, 0.0197053253, 0.0214581255, 0.0231877502, 0.0292712136, 0.0352376129, 0.0470832643, 0.0681320133, 0.0891402832, 0.131103248, 0.280732087, 0.430456855", \
            "0.0125915317, 0.0140863428, 0.0163752669, 0.0183674856, 0.0214442996, 0.0240465978, 0.0263612392, 0.0284668365, 0.034861763, 0.0408752039, 0.0527242912, 0.0737765996, 0.094799532, 0.136776973, 0.286499269, 0.436196457", \
            "0.0135234134, 0.0153336234, 0.0180796822, 0.0204620995, 0.0241633031, 0.0272956084, 0.0300581479, 0.0325976205, 0.0402328471, 0.046535979, 0.0584423799, 0.0794903264, 0.100472289, 0.142478907, 0.292193832, 0.441794528", \
            "0.014427912, 0.0168390428, 0.0204463374, 0.0236304491, 0.0284017772, 0.03255004, 0.0362669362, 0.0395609065, 0.049649066, 0.0579196507, 0.071576615, 0.0927373315, 0.113719181, 0.155650926, 0.305351621, 0.45505099", \
            "0.0143554235, 0.0172178453, 0.0216107069, 0.0254321309, 0.0312080991, 0.0361292133, 0.0405344482, 0.0445245905, 0.0566417186, 0.0666310936, 0.08293988, 0.106004091, 0.127017706, 0.168930739, 0.318562027, 0.4681983", \
            "0.0121116449, 0.0159233926, 0.0217217994, 0.0267426541, 0.0344046994, 0.0410564186, 0.0469716907, 0.0521945824, 0.0680909777, 0.081307011, 0.10284797, 0.132777227, 0.157231322, 0.199653685, 0.349114914, 0.498751701", \
            "0.00838648955, 0.0129425664, 0.0199370983, 0.0259942968, 0.0353597811, 0.0432104349, 0.050162754, 0.0565618602, 0.075763094, 0.0916802112, 0.117581159, 0.153418999, 0.182608097, 0.230382631, 0.379829055, 0.529192536", \
            "0.00296488885, 0.00826027264, 0.0164930908, 0.0236507941, 0.0343673208, 0.0438313078, 0.0519075158, 0.0593917469, 0.0818082972, 0.100485712, 0.130551757, 0.172686507, 0.206585567, 0.262070803, 0.415172081, 0.564630469", \
            "-0.00322746722, 0.00279866002, 0.0121043927, 0.0200650617, 0.0323950002, 0.042893713, 0.0520540924, 0.0605014519, 0.0859554909, 0.106935778, 0.14075927, 0.188625139, 0.226791301, 0.288978898, 0.450798668, 0.600088537", \
            "-0.0168675053, -0.00966824398, 0.00145064044, 0.0110453375, 0.0256570359, 0.0382976909, 0.0494657148, 0.0597103933, 0.0902102711, 0.115144231, 0.156038317, 0.213031973, 0.259488535, 0.33402362, 0.521540464, 0.671022124", \
            "-0.0340214239, -0.0257634493, -0.0127851243, -0.00168940118, 0.0152043148, 0.0298509424, 0.0430080328, 0.0548748416, 0.0909448402, 0.119742287, 0.168391919, 0.234761735, 0.288800067, 0.375720966, 0.593850988, 0.753199402", \
            "-0.0521514052, -0.0428923405, -0.0284485211, -0.0161118365, 0.00299944692, 0.0195983873, 0.0342830882, 0.047648493, 0.088144313, 0.121117476, 0.174988962, 0.250016599, 0.311665079, 0.409827539, 0.654903217, 0.832986583", \
            "-0.0708660478, -0.0607185258, -0.0451204582, -0.0312885531, -0.0102827684, 0.00787835057, 0.0240818243, 0.0388179618, 0.0832958819, 0.119640985, 0.179148848, 0.262725219, 0.330312138, 0.438301678, 0.709759018, 0.90485154", \
            "-0.0900785208, -0.0791978821, -0.062349821, -0.0475874275, -0.0247413723, -0.00533176463, 0.0120485749, 0.028040835, 0.0761728645, 0.11586758, 0.181144511, 0.271686273, 0.345375356, 0.463116417, 0.757285263, 0.969333676");
        }
        fall_transition (unripple_delay_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.00294293154, 0.00348450982, 0.00455111031, 0.00575885014, 0.00794186406, 0.0100922204, 0.0122707454, 0.0144403956, 0.0221463072, 0.0298814673, 0.0454312195, 0.0731258668, 0.10081488, 0.156023751, 0.353812094, 0.551335002", \
            "0.00505412221, 0.00580456511, 0.00697783465, 0.00799975937, 0.00947263058, 0.0111723687, 0.0130156269, 0.0149688362, 0.0222706054, 0.0299636435, 0.0454013355, 0.0731192369, 0.100658831, 0.156018285, 0.353869892, 0.551560343", \
            "0.00699864933, 0.0079614631, 0.00944743884, 0.0107401492, 0.0127372819, 0.0144801926, 0.0159859574, 0.0174891961, 0.0238038115, 0.0307029866, 0.0454765505, 0.0731295878, 0.100758174, 0.156033871, 0.353795058, 0.550704447", \
            "0.00876854816, 0.00992423465, 0.0116643354, 0.0131975909, 0.0155145865, 0.0175521255, 0.0193653483, 0.0210741293, 0.0265064306, 0.0326888958, 0.0464614245, 0.073144345, 0.100822562, 0.156015011, 0.353840877, 0.551506591", \
            "0.0124348895, 0.0139593545, 0.0162673923, 0.0182416445, 0.0211735543, 0.023740307, 0.0260814979, 0.0281212216, 0.0346448452, 0.0400905211, 0.0515542582, 0.0754919256, 0.101485915, 0.156093646, 0.353881011, 0.55153223", \
            "0.0156857721, 0.017559523, 0.0203250061, 0.0226727095, 0.0262045949, 0.0292294825, 0.0319125769, 0.0344536668, 0.042006842, 0.0483215184, 0.0592067513, 0.0802693201, 0.10451368, 0.15650957, 0.353727427, 0.551586067", \
            "0.0223831249, 0.0248794679, 0.0286260248, 0.0317230269, 0.0363648341, 0.0403128679, 0.0438400784, 0.0469793456, 0.0566754971, 0.0646827714, 0.0782084273, 0.0977761155, 0.117727352, 0.163971778, 0.353518994, 0.551217944", \
            "0.0284846546, 0.0314654924, 0.0359527497, 0.0397071652, 0.0453153856, 0.0500833214, 0.0542632294, 0.0579904629, 0.0693675286, 0.0789073952, 0.094780531, 0.117352407, 0.136455373, 0.177009846, 0.355466799, 0.551663121", \
            "0.0350703906, 0.0385426918, 0.0437805433, 0.0481342183, 0.0547951909, 0.060278179, 0.0651954466, 0.0695691064, 0.0827559141, 0.0937926276, 0.111746724, 0.137683375, 0.159076495, 0.196830281, 0.362685861, 0.551566211", \
            "0.0413431711, 0.045247928, 0.0511279578, 0.056072715, 0.0634650221, 0.0697029397, 0.0753198312, 0.0802947269, 0.0952039765, 0.10751946, 0.127446812, 0.156407807, 0.180088631, 0.220299849, 0.373883821, 0.555364832", \
            "0.053242742, 0.0577856369, 0.064883288, 0.0707170475, 0.0797124953, 0.0872529887, 0.0938509566, 0.0997391842, 0.117797099, 0.132395784, 0.156133965, 0.190061698, 0.218266395, 0.264600593, 0.405154116, 0.573190628", \
            "0.0662884242, 0.071560865, 0.0796768879, 0.0865420676, 0.0968503022, 0.105715709, 0.113485876, 0.12045843, 0.141295374, 0.158499604, 0.186029056, 0.2253679, 0.257338823, 0.309648446, 0.452147562, 0.604252904", \
            "0.0787276637, 0.0846848452, 0.0936697703, 0.10129032, 0.112902959, 0.123007886, 0.131773413, 0.139650596, 0.16309013, 0.182451671, 0.213948994, 0.257770573, 0.293571915, 0.352403527, 0.50687531, 0.645167314", \
            "0.0908024587, 0.0971763563, 0.107038619, 0.115616874, 0.128462647, 0.139400348, 0.148810918, 0.157783775, 0.183725921, 0.204958995, 0.239864779, 0.287733809, 0.327439386, 0.391077574, 0.560193824, 0.691239089", \
            "0.102745879, 0.109599379, 0.12016633, 0.129295968, 0.143117227, 0.154819013, 0.165487128, 0.174960434, 0.203558252, 0.226840882, 0.264304159, 0.316641787, 0.359452671, 0.428646007, 0.608538986, 0.745107521");
        }
      }
    }
  }
}
