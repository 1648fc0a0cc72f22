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
      capacitance : 0.0164477349;
      rise_capacitance : 0.0164523945;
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
          values ("0.0364865998, 0.0370262996, 0.0378346119, 0.0385084564, 0.0394508503, 0.0401508183, 0.0406696755, 0.0410664875, 0.0419490754, 0.0424171254, 0.0428517391, 0.0431125164, 0.0431776354, 0.0430914243, 0.0422663381, 0.0414761006", \
            "0.03605693, 0.0363311648, 0.0367950932, 0.0371988674, 0.0378393321, 0.0383452749, 0.0387976498, 0.0392014709, 0.0402402762, 0.0408864229, 0.0416677077, 0.0422645964, 0.0425009669, 0.0426458533, 0.0421597152, 0.0412331127", \
            "0.0360125106, 0.0362085163, 0.036483813, 0.0367302183, 0.0371764002, 0.0375861129, 0.037957109, 0.0382346961, 0.0391162444, 0.03981253, 0.0406854465, 0.0415016937, 0.0419144904, 0.0421880077, 0.0419008045, 0.0412480935", \
            "0.0360700512, 0.0362084833, 0.036447361, 0.0366407216, 0.0369052489, 0.037202291, 0.0374910272, 0.0377717024, 0.0385160995, 0.039067989, 0.0399869477, 0.0408904706, 0.0413849579, 0.0418083902, 0.0416574653, 0.0411212453", \
            "0.0363258897, 0.0364062938, 0.0365366243, 0.0366685976, 0.0369031571, 0.0370332104, 0.0371228646, 0.0372653226, 0.0378096897, 0.038337357, 0.0389174281, 0.0398532026, 0.0404392436, 0.0410018056, 0.0412633987, 0.0406870677", \
            "0.0366719231, 0.0366896766, 0.0367573534, 0.0368503218, 0.036996506, 0.0371403285, 0.0372606462, 0.0372925113, 0.0375026954, 0.0379124332, 0.0385980495, 0.0391696268, 0.0397725044, 0.0403971401, 0.0409139838, 0.0404557555", \
            "0.0376049096, 0.0375557222, 0.0375090401, 0.0374884153, 0.0375088731, 0.0375449824, 0.0376346057, 0.0377064435, 0.0378534418, 0.0377503417, 0.0379770221, 0.0386807736, 0.0387382972, 0.0394528758, 0.0401313011, 0.0397587377", \
            "0.0386846478, 0.0385791375, 0.0384441909, 0.0383421625, 0.038250803, 0.0382255902, 0.0382082507, 0.0382065507, 0.0383324648, 0.0383125906, 0.0380896941, 0.0382069827, 0.0387519998, 0.0387385827, 0.039532254, 0.0394050962", \
            "0.0400475461, 0.0398675616, 0.039641263, 0.0394693584, 0.0392775169, 0.0391361255, 0.0390427296, 0.0390270219, 0.0389794373, 0.0390055565, 0.038739546, 0.0383050934, 0.0385002784, 0.0388751779, 0.0389021713, 0.0387568827", \
            "0.041502624, 0.0412532252, 0.0409317858, 0.0406920168, 0.0403949069, 0.0401802839, 0.0400446651, 0.0399067917, 0.0397137909, 0.0396392661, 0.0395663818, 0.0388431282, 0.0384132133, 0.0389812771, 0.0384879587, 0.0383660658", \
            "0.0446064301, 0.0442317314, 0.0437129587, 0.0433454782, 0.0428543213, 0.0424860207, 0.0422153608, 0.0420019191, 0.0414576913, 0.0411830327, 0.0409905698, 0.0402051713, 0.0394152893, 0.0387004257, 0.037891755, 0.0376971495", \
            "0.0483866327, 0.0478662435, 0.047155247, 0.0466272954, 0.045923372, 0.045407966, 0.0450218227, 0.0446623967, 0.0438418467, 0.0432666337, 0.0427459445, 0.0422510112, 0.0410908131, 0.0396288991, 0.0394089735, 0.0374719693", \
            "0.0523105447, 0.0516719164, 0.0507810211, 0.0500876958, 0.0491738228, 0.0484971319, 0.047965533, 0.0475518187, 0.0464448177, 0.045665684, 0.0447644984, 0.043986604, 0.0434746019, 0.0412836578, 0.0397270904, 0.0371616403", \
            "0.0563268584, 0.0555713405, 0.0545219237, 0.0537025303, 0.0525691832, 0.0517301589, 0.0510763789, 0.0505302125, 0.049121719, 0.0481882276, 0.0470080699, 0.0458167213, 0.0453539534, 0.0433062289, 0.0397365292, 0.0394724952", \
            "0.0604123108, 0.0595661538, 0.058352222, 0.0574081449, 0.0560909346, 0.0550865989, 0.054297136, 0.0536440086, 0.051963787, 0.0509150907, 0.0492693051, 0.047799807, 0.0471057166, 0.0454354025, 0.0403350727, 0.0398827791");
        }
        fall_power (unripple_power_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("-0.0159420024, -0.0153300063, -0.0144454073, -0.0137753551, -0.0129461593, -0.0124134734, -0.012052166, -0.0117908382, -0.0112720187, -0.0110284048, -0.0107992206, -0.0106338936, -0.0105626939, -0.0104882707, -0.0104260278, -0.0103988655", \
            "-0.0174388377, -0.0169764987, -0.0162342256, -0.0156062181, -0.0147206661, -0.0140448245, -0.0135355427, -0.0131377387, -0.0122637104, -0.0118000934, -0.0113252359, -0.0109689581, -0.0108057131, -0.0106505361, -0.010496027, -0.0104487304", \
            "-0.0180472052, -0.0177119868, -0.0171472237, -0.0166270387, -0.0158281933, -0.0151830633, -0.0146508045, -0.0142191545, -0.0131548272, -0.0125351736, -0.0118619587, -0.0113268997, -0.0110726478, -0.0108281053, -0.0105769589, -0.0105012206", \
            "-0.0182895771, -0.0180350557, -0.0175894772, -0.017169795, -0.0164933278, -0.0158994147, -0.0153949163, -0.0149674023, -0.0138429852, -0.0131413716, -0.0123267527, -0.0116490303, -0.0113178342, -0.0109950581, -0.0106544046, -0.0105528759", \
            "-0.0183497279, -0.0182030004, -0.0179510044, -0.0176751143, -0.0172216599, -0.0167827749, -0.0163686134, -0.0160073276, -0.0149339522, -0.0141780084, -0.0131982044, -0.0122936962, -0.0118236817, -0.0113447382, -0.0108198886, -0.0106615555", \
            "-0.0181737221, -0.0180996395, -0.0179391581, -0.0177768912, -0.0174499224, -0.0171426106, -0.0168303399, -0.0165280582, -0.0155925315, -0.0148703193, -0.0138588153, -0.0128321092, -0.0122602813, -0.011659801, -0.0109724534, -0.0107650239", \
            "-0.0173999462, -0.0174221882, -0.0174489954, -0.017428359, -0.0173150291, -0.0172013664, -0.0170286039, -0.0168864829, -0.0162844161, -0.0157379288, -0.0148180204, -0.0137253564, -0.0130548444, -0.0122659379, -0.0112945699, -0.0109768188", \
            "-0.0163799893, -0.0164989223, -0.0166508229, -0.0167378371, -0.0167991269, -0.0167857658, -0.0167601286, -0.0166896874, -0.0163673468, -0.0159964439, -0.0152935365, -0.0143016755, -0.0136078426, -0.0127377769, -0.0115632993, -0.0111668778", \
            "-0.015053663, -0.015264379, -0.0155349904, -0.0157229953, -0.0159351473, -0.0160536542, -0.0161322887, -0.0161626487, -0.0161043827, -0.015927756, -0.0154465397, -0.0146581979, -0.0140153005, -0.0131393314, -0.0118265883, -0.0113508544", \
            "-0.0135971129, -0.0138773691, -0.014259467, -0.0145553763, -0.0149143966, -0.0151506671, -0.0153130613, -0.0154126746, -0.0155931846, -0.0155868905, -0.0153522073, -0.014772406, -0.0142237011, -0.013395015, -0.0120337669, -0.0115008813", \
            "-0.0104740501, -0.0108917204, -0.0114790221, -0.0119338126, -0.0125433607, -0.012984024, -0.0133182002, -0.0135770989, -0.0141727898, -0.014460246, -0.014665207, -0.0145150514, -0.014220224, -0.0136170677, -0.012305224, -0.0117237101", \
            "-0.00664059094, -0.00717822679, -0.00797139675, -0.0085942231, -0.00945911257, -0.0101145171, -0.0106304294, -0.0110502093, -0.0120870455, -0.0126995944, -0.013352106, -0.0137143343, -0.0137246335, -0.0134534261, -0.0124014831, -0.0118441829", \
            "-0.00265429359, -0.00330506878, -0.00425843518, -0.00504039514, -0.00613446432, -0.00698380862, -0.00767037896, -0.00824014185, -0.00968212046, -0.0106029205, -0.0116743228, -0.0125478529, -0.012859834, -0.0129705914, -0.0123193572, -0.0118316152", \
            "0.0014010115, 0.000660745713, -0.000438150024, -0.00134298944, -0.00264203187, -0.00366774682, -0.0045081635, -0.00521326572, -0.0070470413, -0.00824597405, -0.0097586689, -0.0111038538, -0.011734897, -0.0122254786, -0.0120444196, -0.0117189594", \
            "0.00552913954, 0.00471487869, 0.00349138726, 0.00247003827, 0.000993005284, -0.000200451335, -0.00118192925, -0.002020092, -0.00422893945, -0.00572000608, -0.00762758929, -0.00945626982, -0.0104016821, -0.0112876003, -0.0116818543, -0.0115012024");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.0132859661, 0.0147538134, 0.0173074027, 0.0197729983, 0.0240437387, 0.028191124, 0.0322489898, 0.0362545811, 0.0502314919, 0.0639762225, 0.0911671231, 0.139481859, 0.187681, 0.283748151, 0.62720312, 0.970537958", \
            "0.019399044, 0.0207021811, 0.023033013, 0.0253440149, 0.0294457196, 0.033475365, 0.037476122, 0.0414538726, 0.055470697, 0.069299456, 0.0966828205, 0.145114708, 0.193367792, 0.289774908, 0.632944616, 0.976561136", \
            "0.0245945645, 0.0266233339, 0.0297359788, 0.032331665, 0.0362774396, 0.04025884, 0.0441831038, 0.0481139481, 0.0620054512, 0.0757832485, 0.103216334, 0.151747571, 0.200129478, 0.296566949, 0.639805617, 0.983243061", \
            "0.028967933, 0.0313949745, 0.0350982366, 0.0383091574, 0.0431803894, 0.0471891001, 0.0510640949, 0.0550012199, 0.0687549353, 0.0825184013, 0.109926068, 0.158491946, 0.206883284, 0.303226514, 0.646665583, 0.990369384", \
            "0.0373744438, 0.0405851445, 0.045492475, 0.0497123514, 0.0561598986, 0.0616701435, 0.0665234474, 0.0709959802, 0.0848204858, 0.0985549867, 0.125653943, 0.174209753, 0.222586545, 0.319166776, 0.663019582, 1.00587808", \
            "0.0444208012, 0.0483371456, 0.0542703277, 0.0593539339, 0.0671287684, 0.0737603414, 0.0795942934, 0.0849743454, 0.101014787, 0.114620501, 0.141798664, 0.190228074, 0.238509855, 0.335041364, 0.67883974, 1.0223803", \
            "0.0580917629, 0.0632756682, 0.0712823008, 0.0780331455, 0.0883250606, 0.0971979159, 0.105067872, 0.111967391, 0.133099813, 0.150457886, 0.17916958, 0.227589426, 0.275604097, 0.372053294, 0.715602957, 1.05899596", \
            "0.0701406193, 0.0763008672, 0.0856986716, 0.093911907, 0.106318717, 0.116880801, 0.126353735, 0.135033209, 0.160469677, 0.181247822, 0.215491614, 0.264868068, 0.31335865, 0.409114478, 0.752831764, 1.09656193", \
            "0.0827796883, 0.0898025713, 0.100753024, 0.110248754, 0.12461078, 0.137285959, 0.148228269, 0.158054027, 0.188105269, 0.212553058, 0.252408524, 0.308356653, 0.356402952, 0.452334284, 0.796013229, 1.13931478", \
            "0.0948213687, 0.102546897, 0.114738635, 0.125231632, 0.141592287, 0.155522035, 0.167833586, 0.179321395, 0.213084562, 0.240917167, 0.286152695, 0.348682114, 0.399788137, 0.495641525, 0.838968236, 1.18244329", \
            "0.117613209, 0.126649519, 0.140565264, 0.152990003, 0.171999833, 0.188800909, 0.203738297, 0.217119762, 0.257926694, 0.291625009, 0.345796748, 0.421630845, 0.48216274, 0.58254044, 0.924922114, 1.26794943", \
            "0.142589034, 0.152629022, 0.168386596, 0.182366088, 0.204274477, 0.223220633, 0.240422754, 0.256300762, 0.303575366, 0.342743445, 0.406441116, 0.495051389, 0.566694656, 0.681640855, 1.02576354, 1.36793187", \
            "0.166633287, 0.177571488, 0.195042345, 0.210211604, 0.234350934, 0.25543844, 0.274496068, 0.291999174, 0.345046756, 0.389369747, 0.461801329, 0.562567667, 0.64235784, 0.772133112, 1.12577459, 1.46772971", \
            "0.190141662, 0.202012152, 0.22062465, 0.237102667, 0.263031077, 0.285947508, 0.30678346, 0.325920793, 0.38441642, 0.432950844, 0.512161479, 0.62416093, 0.712776874, 0.855835438, 1.22551285, 1.56842367", \
            "0.213228407, 0.225757995, 0.245422857, 0.263201884, 0.29075723, 0.315603036, 0.337587593, 0.357860939, 0.421270123, 0.473066531, 0.560116941, 0.681505293, 0.778285729, 0.93383566, 1.32568196, 1.66926442");
        }
        rise_transition (unripple_delay_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.0067152343, 0.00841149077, 0.0114694295, 0.014453748, 0.0198276221, 0.0252076684, 0.0305890268, 0.0359828982, 0.0551792455, 0.0744747065, 0.112855865, 0.181455166, 0.250266923, 0.387539576, 0.878126461, 1.3668183", \
            "0.00804638883, 0.009275989, 0.0118178855, 0.0145478701, 0.0199444706, 0.0253443457, 0.0307016476, 0.036037942, 0.0552302812, 0.074454775, 0.112985756, 0.181436226, 0.24999682, 0.387662029, 0.878116985, 1.36801777", \
            "0.0116600824, 0.012702745, 0.0145508593, 0.016719117, 0.0211033101, 0.0258955263, 0.0309876454, 0.0361398426, 0.0553314041, 0.074412382, 0.112927308, 0.181374164, 0.250143483, 0.387481063, 0.87808784, 1.36861655", \
            "0.0137731955, 0.0155206798, 0.0182295561, 0.0200104719, 0.0236838191, 0.0278699707, 0.0324703309, 0.0372938134, 0.0554940653, 0.0745341601, 0.112984101, 0.181640354, 0.250019577, 0.387610612, 0.877920525, 1.36840458", \
            "0.0184557375, 0.0206151734, 0.0239826934, 0.026850339, 0.0314309156, 0.0348356186, 0.0383559725, 0.0424719214, 0.0581610984, 0.0758977404, 0.113295353, 0.181639523, 0.250302602, 0.387200666, 0.877987462, 1.36828049", \
            "0.0227359236, 0.025306356, 0.0292261712, 0.0326010995, 0.0376683994, 0.0422193417, 0.0463327034, 0.0497803803, 0.0635900843, 0.0796522912, 0.114847596, 0.181917174, 0.250343261, 0.387380888, 0.877589194, 1.36855618", \
            "0.0310162346, 0.0344424388, 0.0397325757, 0.0440242609, 0.0508024884, 0.0562997968, 0.061483794, 0.0660703856, 0.0804400942, 0.093428295, 0.123509155, 0.184889414, 0.25120599, 0.387129865, 0.877995869, 1.36829049", \
            "0.0379593909, 0.0422544089, 0.048664507, 0.0540233189, 0.0619125272, 0.0688571631, 0.0749721349, 0.0802536853, 0.0969758751, 0.111135166, 0.137711876, 0.192972998, 0.255162033, 0.388423592, 0.878101847, 1.36733675", \
            "0.0451322414, 0.0500901633, 0.0576344596, 0.0639942188, 0.0734050478, 0.0816140693, 0.0884347856, 0.0950619978, 0.11433777, 0.12997632, 0.15654794, 0.206713977, 0.26448582, 0.391769877, 0.877923756, 1.36861466", \
            "0.051584482, 0.0571641785, 0.0656089207, 0.0727457352, 0.0839082833, 0.0930912843, 0.101057108, 0.1081749, 0.13011658, 0.14747266, 0.177449209, 0.224490541, 0.277356474, 0.398641904, 0.878060318, 1.36827924", \
            "0.0637622474, 0.0702157498, 0.0800437636, 0.0887482556, 0.102202808, 0.113419522, 0.123313653, 0.132034697, 0.157976994, 0.17941908, 0.214389449, 0.264345443, 0.311408038, 0.419110818, 0.880000445, 1.36872628", \
            "0.0769259036, 0.0839263435, 0.0951542101, 0.105286435, 0.120372478, 0.133870423, 0.145639423, 0.1561087, 0.186687945, 0.211589235, 0.252868882, 0.308830231, 0.356943355, 0.452710387, 0.888543771, 1.36912059", \
            "0.0894329234, 0.0970310254, 0.109428225, 0.120315355, 0.13744165, 0.152291259, 0.165538439, 0.177606035, 0.212538555, 0.241152638, 0.287627869, 0.351420353, 0.403183999, 0.495504799, 0.903516831, 1.37093899", \
            "0.101708832, 0.109781855, 0.122989019, 0.134511906, 0.15335946, 0.169606337, 0.183813815, 0.196917875, 0.236920255, 0.268576976, 0.320023366, 0.390117268, 0.447137465, 0.542789485, 0.925356102, 1.38378279", \
            "0.113805103, 0.122082004, 0.1357879, 0.148475061, 0.168476257, 0.185376501, 0.201010734, 0.215700151, 0.258838621, 0.293408916, 0.349396636, 0.426391722, 0.487998149, 0.589270246, 0.955372501, 1.39458304");
        }
        cell_fall (unripple_delay_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.00850815118, 0.00916677511, 0.0103069714, 0.0113960153, 0.0132480685, 0.0150267891, 0.0167645841, 0.0184774547, 0.0244901075, 0.0304309438, 0.0422310141, 0.0632450908, 0.084215407, 0.126183246, 0.27582008, 0.425560757", \
            "0.0109964182, 0.0121491667, 0.0139174816, 0.0154335994, 0.0177429603, 0.0197053252, 0.0214581259, 0.0231877428, 0.0292712133, 0.0352376123, 0.0470832647, 0.0681320091, 0.0891402829, 0.131103248, 0.280732081, 0.430456857", \
            "0.0125915276, 0.0140863426, 0.0163752669, 0.0183674853, 0.0214443058, 0.024046594, 0.0263612498, 0.0284668355, 0.0348617624, 0.0408752018, 0.0527242938, 0.0737765952, 0.0947995329, 0.136776971, 0.286499268, 0.436196446", \
            "0.0135234136, 0.0153336226, 0.0180796817, 0.0204619162, 0.0241633037, 0.0272956072, 0.0300581442, 0.0325976201, 0.0402328429, 0.046535977, 0.0584423773, 0.0794903255, 0.100472288, 0.142478905, 0.292193793, 0.441794534", \
            "0.0144279178, 0.0168390399, 0.0204463367, 0.0236304476, 0.0284017775, 0.0325500391, 0.0362669662, 0.0395609054, 0.0496490673, 0.0579196501, 0.0715766051, 0.0927373237, 0.11371918, 0.155650922, 0.305351666, 0.455050984", \
            "0.0143554167, 0.0172176404, 0.0216107127, 0.0254321443, 0.0312080945, 0.036129211, 0.0405344463, 0.0445245905, 0.0566417177, 0.0666310717, 0.0829398876, 0.10600409, 0.127017702, 0.168930735, 0.318562024, 0.468198321", \
            "0.0121116436, 0.0159233914, 0.021721801, 0.0267426545, 0.0344046972, 0.0410564029, 0.0469716891, 0.0521945667, 0.068090949, 0.0813070069, 0.102848118, 0.132777227, 0.157231323, 0.199653683, 0.349114912, 0.498751698", \
            "0.00838645952, 0.0129425626, 0.0199370883, 0.0259943115, 0.0353597974, 0.0432104818, 0.0501627523, 0.056561859, 0.0757631214, 0.091680176, 0.117581155, 0.153418998, 0.182608094, 0.230382596, 0.37982899, 0.529192527", \
            "0.00296488717, 0.00826027024, 0.0164930874, 0.0236507864, 0.0343673185, 0.0438310824, 0.0519075094, 0.0593917757, 0.0818082165, 0.100485716, 0.130551747, 0.172686507, 0.206585568, 0.262070799, 0.415172098, 0.564630463", \
            "-0.00322747954, 0.00279866184, 0.012104382, 0.0200651033, 0.0323949958, 0.0428937348, 0.0520537932, 0.0604918059, 0.0859544172, 0.106935582, 0.140759297, 0.188625507, 0.226791185, 0.288978879, 0.450798654, 0.600088955", \
            "-0.0168675994, -0.00966824691, 0.00145060788, 0.0110453433, 0.0256570313, 0.0382978143, 0.0494655198, 0.0597103954, 0.0902104232, 0.115144297, 0.156038273, 0.21303193, 0.259488517, 0.334023688, 0.521540456, 0.671022127", \
            "-0.0340214291, -0.0257634486, -0.0127850959, -0.00168940846, 0.0152043067, 0.0298509368, 0.0430080749, 0.0548748118, 0.090944773, 0.11974228, 0.168392101, 0.234761683, 0.288799596, 0.375724759, 0.593851044, 0.753199395", \
            "-0.0521514416, -0.042892353, -0.0284489882, -0.0161118756, 0.00299924845, 0.0195982731, 0.0342836084, 0.0476484008, 0.0881443107, 0.12111747, 0.174988084, 0.250016588, 0.311665204, 0.409827567, 0.654903205, 0.832986544", \
            "-0.0708660493, -0.0607185305, -0.0451204671, -0.0312885277, -0.0102827292, 0.00787834342, 0.0240818138, 0.0388178351, 0.0832967392, 0.119640806, 0.179148846, 0.262725198, 0.330311842, 0.438303738, 0.709760017, 0.904851526", \
            "-0.0900785266, -0.0791978909, -0.062349756, -0.0475874669, -0.0247412213, -0.00533232743, 0.012048493, 0.0280426714, 0.0761730742, 0.115866824, 0.181143614, 0.271686533, 0.345375132, 0.463116402, 0.757285169, 0.969333714");
        }
        fall_transition (unripple_delay_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.00294293163, 0.00348450986, 0.00455111031, 0.00575884999, 0.00794186386, 0.0100922201, 0.0122707469, 0.0144403923, 0.0221463069, 0.0298814786, 0.0454312155, 0.0731258288, 0.100814881, 0.156023758, 0.353811864, 0.551335137", \
            "0.00505412831, 0.00580456502, 0.00697783476, 0.00799975946, 0.00947262966, 0.0111723694, 0.0130156295, 0.014968832, 0.0222706058, 0.0299636436, 0.0454013303, 0.0731192608, 0.100658825, 0.156018281, 0.35386989, 0.551560331", \
            "0.0069986493, 0.00796146334, 0.00944743886, 0.0107401461, 0.0127372841, 0.0144802008, 0.0159859664, 0.017489196, 0.0238038112, 0.0307029984, 0.0454765364, 0.0731295877, 0.100758145, 0.156033893, 0.35379504, 0.550704334", \
            "0.00876854776, 0.00992423437, 0.0116643358, 0.0131977631, 0.0155145867, 0.0175521261, 0.0193653683, 0.0210741294, 0.0265064108, 0.03268894, 0.046461387, 0.0731443303, 0.100822563, 0.156015009, 0.353840995, 0.551506569", \
            "0.0124348648, 0.0139593551, 0.0162673929, 0.0182416451, 0.0211735547, 0.0237403076, 0.026081502, 0.0281212278, 0.0346448365, 0.040090525, 0.0515542253, 0.0754919728, 0.101485916, 0.156093658, 0.353880971, 0.551532235", \
            "0.015685772, 0.0175595763, 0.020325008, 0.022672719, 0.0262045946, 0.0292294822, 0.0319125792, 0.0344536622, 0.0420068527, 0.0483215122, 0.0592067359, 0.0802696564, 0.104513688, 0.156509589, 0.353727427, 0.551586063", \
            "0.0223831253, 0.0248794692, 0.0286260684, 0.0317230235, 0.0363648354, 0.0403128637, 0.0438400791, 0.0469793365, 0.0566754982, 0.0646827598, 0.0782083465, 0.0977761194, 0.117727545, 0.163971779, 0.353518956, 0.551217828", \
            "0.0284846536, 0.0314654933, 0.0359527572, 0.0397071599, 0.0453153845, 0.0500833357, 0.0542632307, 0.0579904658, 0.0693675668, 0.0789073808, 0.0947805346, 0.117352425, 0.13645538, 0.177009832, 0.355466906, 0.551663123", \
            "0.0350703937, 0.0385426936, 0.0437805469, 0.0481342248, 0.0547953029, 0.0602782451, 0.0651954539, 0.0695690542, 0.0827559941, 0.0937926324, 0.111746721, 0.137683371, 0.159076522, 0.196830285, 0.362685872, 0.551566206", \
            "0.0413431772, 0.0452479389, 0.0511279601, 0.0560727322, 0.063465026, 0.0697029206, 0.0753201315, 0.0803216746, 0.0952039766, 0.107519503, 0.127446866, 0.15640796, 0.180089539, 0.220299638, 0.373883881, 0.555365797", \
            "0.0532426116, 0.057785664, 0.0648832895, 0.0707170732, 0.0797124998, 0.0872529663, 0.0938510746, 0.0997391868, 0.117797143, 0.132395831, 0.156133894, 0.190061815, 0.218266343, 0.264600752, 0.405154122, 0.573190602", \
            "0.0662884317, 0.0715609669, 0.0796768931, 0.0865420645, 0.0968503092, 0.105715715, 0.113485874, 0.120458439, 0.141295423, 0.158499609, 0.186028975, 0.225367868, 0.257338662, 0.309643792, 0.452147596, 0.604252918", \
            "0.0787274022, 0.0846848814, 0.0936696138, 0.101290284, 0.112902968, 0.123007858, 0.131773539, 0.139650612, 0.163090134, 0.182451676, 0.213949316, 0.257770577, 0.293571977, 0.352403546, 0.50687534, 0.645167257", \
            "0.0908024843, 0.0971763692, 0.107038629, 0.115616882, 0.128462666, 0.139400355, 0.148810905, 0.157783659, 0.183725619, 0.204959201, 0.239864784, 0.2877338, 0.327439294, 0.391079776, 0.560193797, 0.691239095", \
            "0.102745912, 0.109599422, 0.120166324, 0.129295978, 0.143117365, 0.154819095, 0.16548706, 0.174960509, 0.203558222, 0.226840203, 0.264305299, 0.316641639, 0.359452706, 0.428646018, 0.60853882, 0.745107606");
        }
      }
    }
  }
}
