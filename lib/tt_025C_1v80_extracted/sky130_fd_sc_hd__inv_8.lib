library ("unripple_sky130_fd_sc_hd__tt_025C_1v80_extracted") {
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
    unripple_inputs_hash : "22f5ba641f3d26e8b423e4158a7e12877d7a22ac556e7e1af27fd1803c9215a2";
    cell_leakage_power : 0.0116690915;
    leakage_power () {
      value : 0.00165814386;
      when : "!A";
    }
    leakage_power () {
      value : 0.0216800392;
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
      capacitance : 0.0191482033;
      rise_capacitance : 0.0191491675;
      fall_capacitance : 0.019147239;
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
          values ("0.048207547, 0.0486603719, 0.0493683853, 0.0499611279, 0.0508029751, 0.0514434322, 0.051928725, 0.0523181976, 0.0532015596, 0.0536914652, 0.0541703057, 0.0544905091, 0.054542258, 0.0545068997, 0.0536102003, 0.0526130392", \
            "0.0470156875, 0.0472901201, 0.0477510125, 0.048156888, 0.0487616348, 0.0493058593, 0.0497814283, 0.0502024015, 0.0512952312, 0.0519984288, 0.0528504701, 0.0535145162, 0.0538322075, 0.0540172725, 0.0535340151, 0.0526035212", \
            "0.0466340451, 0.0468071925, 0.0471066829, 0.0473886705, 0.0478693116, 0.0483115658, 0.0486578365, 0.0489884154, 0.0499560852, 0.0507000699, 0.0516943021, 0.0525924431, 0.0530963405, 0.0534627801, 0.0533296529, 0.0524700904", \
            "0.0465419669, 0.0466862264, 0.046870216, 0.0470740183, 0.0474103427, 0.0477313556, 0.0480728354, 0.048373791, 0.0491492201, 0.0498234296, 0.0508467978, 0.0518765441, 0.0524494341, 0.0529606863, 0.0530579696, 0.0524462467", \
            "0.0465983958, 0.0466854309, 0.0468374672, 0.0469943427, 0.0471912168, 0.0473123582, 0.0474976077, 0.0476672379, 0.0482959777, 0.048929604, 0.0495808263, 0.0506711564, 0.0513316846, 0.0520950055, 0.052524618, 0.0520727946", \
            "0.0467957534, 0.0468544851, 0.0469562185, 0.047066842, 0.0472529892, 0.0473962368, 0.0475061688, 0.047525624, 0.0479021411, 0.0482973541, 0.0491072616, 0.0498346476, 0.0505510254, 0.0513146568, 0.0520517788, 0.0516383202", \
            "0.0475331161, 0.047533485, 0.0475387032, 0.0475537635, 0.0476339258, 0.0477240977, 0.0478241739, 0.0479139154, 0.0480284929, 0.0480239396, 0.0484088582, 0.0491868986, 0.0494258528, 0.0501608457, 0.0511177809, 0.0509783271", \
            "0.0484427449, 0.0483983543, 0.0483512472, 0.0482990686, 0.0482679297, 0.0482782013, 0.0483239528, 0.0483488325, 0.048531401, 0.0484712551, 0.0483703847, 0.0486174002, 0.0493045698, 0.0493822105, 0.0503209331, 0.0505093062", \
            "0.0496144697, 0.0495303589, 0.0494217279, 0.0493153288, 0.0491881352, 0.0491448126, 0.0490782754, 0.049053584, 0.0490937663, 0.0491762261, 0.0488733141, 0.0486184496, 0.0488539364, 0.0493443687, 0.0497649379, 0.0496683694", \
            "0.0508860341, 0.0507659711, 0.0505978472, 0.0504526237, 0.0502329636, 0.0500981986, 0.0499735205, 0.0499071188, 0.0497755988, 0.049723471, 0.0496868417, 0.0490145466, 0.0488709719, 0.0494679006, 0.0493256547, 0.0492462241", \
            "0.053634475, 0.0534287135, 0.0531305621, 0.0528809713, 0.0525310479, 0.0522853413, 0.0520547906, 0.0518652674, 0.0514428416, 0.0512588417, 0.0510666436, 0.0504557967, 0.0497393178, 0.0491827466, 0.048741808, 0.0486220693", \
            "0.0570395311, 0.056744784, 0.0563050512, 0.0559500165, 0.0554773571, 0.0550691574, 0.0547363976, 0.0544902495, 0.0538007214, 0.053234458, 0.0527236193, 0.0523616407, 0.0516339901, 0.0501438951, 0.0501481096, 0.0481387829", \
            "0.0606245756, 0.0602412697, 0.0596798418, 0.0592038525, 0.0585353087, 0.0580468715, 0.0575870533, 0.0572045924, 0.0562494066, 0.0555659568, 0.0547137804, 0.0540721765, 0.0537737097, 0.0515657747, 0.0502769395, 0.0481548979", \
            "0.0643362447, 0.0638731263, 0.0631726394, 0.0625857614, 0.0617604375, 0.0611193118, 0.0605669762, 0.0601033713, 0.0589267961, 0.0580390261, 0.0569025212, 0.0558321192, 0.0552619058, 0.0533690607, 0.0498646564, 0.0493221458", \
            "0.0681493875, 0.0676059374, 0.0667820816, 0.0661046868, 0.0651249855, 0.0643311596, 0.0636903871, 0.0631970557, 0.0616919724, 0.0606383968, 0.0592752506, 0.0577786489, 0.0570173821, 0.0556087546, 0.0506265363, 0.0506634395");
        }
        fall_power (unripple_power_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("-0.0108705085, -0.0104691374, -0.00986816806, -0.00941030181, -0.00881617861, -0.00840963949, -0.00811725125, -0.00790026116, -0.00743795128, -0.00720801199, -0.00698058694, -0.0068114408, -0.00673341597, -0.00665516648, -0.00659033893, -0.00655623669", \
            "-0.0129003268, -0.0125072942, -0.0119209913, -0.0114155854, -0.0106603569, -0.0100812426, -0.00963695739, -0.00928289103, -0.00847455221, -0.00802838457, -0.00754789513, -0.0071760192, -0.00700261169, -0.00683472339, -0.00666456069, -0.00661141029", \
            "-0.0139791761, -0.0136434925, -0.0131037012, -0.0126350394, -0.0119183053, -0.0113441749, -0.0108595393, -0.0104451633, -0.00942657615, -0.00881682426, -0.00813401768, -0.00757056368, -0.00729779673, -0.00703327313, -0.00675671847, -0.00667341196", \
            "-0.0145083299, -0.0142493234, -0.0138098784, -0.0133941681, -0.0127345755, -0.0121737272, -0.0116892662, -0.0112776783, -0.0101871467, -0.00948086994, -0.00864424867, -0.00793134161, -0.00757513334, -0.00722071715, -0.00684389814, -0.00673081231", \
            "-0.0149822698, -0.0148189806, -0.0145054788, -0.0142215019, -0.0137450663, -0.0132741411, -0.0128685859, -0.0124880249, -0.0114082662, -0.0106340804, -0.00961202892, -0.00864797139, -0.00813971261, -0.00761756993, -0.00703287502, -0.00685525072", \
            "-0.0150472288, -0.0149348945, -0.0147279128, -0.0145108395, -0.0141634991, -0.0138116054, -0.0134643357, -0.0131528174, -0.0121839934, -0.0114166205, -0.0103576927, -0.00925252181, -0.00863193106, -0.00797355874, -0.00720904017, -0.00697310889", \
            "-0.0146322363, -0.0146062663, -0.0145389689, -0.0144595272, -0.0142918496, -0.0141153639, -0.0139265867, -0.0137397086, -0.0130572936, -0.0124524266, -0.011450981, -0.0102786139, -0.00953136752, -0.0086619672, -0.00757366357, -0.00721867415", \
            "-0.0138746231, -0.013914302, -0.0139544841, -0.0139636918, -0.0139315353, -0.0138744158, -0.0137952675, -0.0136841448, -0.0132724344, -0.0128417357, -0.0120371499, -0.0109297872, -0.0101690217, -0.00920108559, -0.00788183229, -0.00743473483", \
            "-0.012790207, -0.0128725399, -0.0130157208, -0.0131085831, -0.0132188671, -0.0132794202, -0.0132935233, -0.013273811, -0.0131151361, -0.012872038, -0.0122940553, -0.0113758858, -0.0106508545, -0.0096713104, -0.00819080585, -0.00765343028", \
            "-0.011555009, -0.0117167222, -0.0119373715, -0.0121155447, -0.0123285132, -0.012481316, -0.0125758206, -0.012632259, -0.0126985081, -0.0126206595, -0.0122715639, -0.0115662223, -0.0109294429, -0.00999788949, -0.00844152023, -0.00783854351", \
            "-0.0088025451, -0.00905542006, -0.00942780788, -0.00975051139, -0.0101755809, -0.0105067004, -0.0107682859, -0.0109673715, -0.0113921349, -0.011616121, -0.0116950795, -0.0114308278, -0.0110389997, -0.0102988796, -0.00879057691, -0.00811372906", \
            "-0.00534166389, -0.00569180031, -0.00621985067, -0.00667231509, -0.00732429673, -0.00783902703, -0.00825764777, -0.00858781412, -0.00944324148, -0.00995232201, -0.0104749722, -0.0107293364, -0.0106389912, -0.0102238584, -0.0089764804, -0.00829564731", \
            "-0.00166718271, -0.00210106521, -0.00277827843, -0.00335372674, -0.00419749621, -0.00488677484, -0.00544255283, -0.00592740304, -0.00715537542, -0.00793880909, -0.00887726846, -0.00962027574, -0.00985103508, -0.00981848696, -0.00894728459, -0.00835252845", \
            "0.0021492634, 0.00163187503, 0.000829484299, 0.000138978953, -0.00088275248, -0.00171869482, -0.00243241543, -0.00302498114, -0.00461673105, -0.00568170856, -0.00703143562, -0.00823865392, -0.00878588806, -0.00912945365, -0.00876808078, -0.00828963002", \
            "0.00605475373, 0.00547608443, 0.00455261808, 0.00377187505, 0.0025756277, 0.00158839923, 0.000759304974, 3.30008178e-05, -0.00190636542, -0.00323082954, -0.00498085062, -0.00664042969, -0.00750527488, -0.00824716313, -0.00843134973, -0.00811957247");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.0183617193, 0.0197937521, 0.0222834965, 0.0247138025, 0.0289456715, 0.0330669663, 0.0371104749, 0.0411057381, 0.0550864672, 0.0688219577, 0.0961063957, 0.144353801, 0.192594875, 0.28888359, 0.631844916, 0.975423126", \
            "0.024048453, 0.025394003, 0.0277465454, 0.030031653, 0.0341528485, 0.0381986866, 0.0421887146, 0.0461919764, 0.0602171429, 0.0740903999, 0.101471845, 0.149963902, 0.198282662, 0.294562776, 0.637864472, 0.981481599", \
            "0.0309480532, 0.0323670775, 0.0345826671, 0.0368275887, 0.0408111316, 0.0448139581, 0.0487819337, 0.0527181225, 0.0666607181, 0.080492707, 0.107957126, 0.156587077, 0.204974701, 0.301363194, 0.645103426, 0.988472944", \
            "0.0364139812, 0.038212439, 0.0411357839, 0.0438025884, 0.0477543954, 0.0516742961, 0.0555772119, 0.0594514679, 0.0733743703, 0.0871646364, 0.114569037, 0.16319465, 0.211634729, 0.308104715, 0.651957436, 0.995277223", \
            "0.0469843091, 0.0493790691, 0.0532230168, 0.0567096716, 0.0622273457, 0.0671513513, 0.0716243493, 0.0755902217, 0.0893191424, 0.102944098, 0.13031969, 0.178877184, 0.227290692, 0.323925491, 0.667886776, 1.01134291", \
            "0.0559629355, 0.0588634383, 0.0634913583, 0.067683828, 0.0743720359, 0.0801849058, 0.0855135564, 0.0904638171, 0.105490421, 0.119089081, 0.146265414, 0.19471159, 0.243202599, 0.339690557, 0.683856274, 1.02675796", \
            "0.073186859, 0.0769664711, 0.0831690809, 0.0889181629, 0.0977610761, 0.105463697, 0.112530388, 0.1190618, 0.138881634, 0.155568062, 0.183636635, 0.232023815, 0.280291252, 0.376704905, 0.720802688, 1.06421437", \
            "0.0879194383, 0.0924049454, 0.0999419096, 0.106699485, 0.117503057, 0.126990763, 0.135412281, 0.143212181, 0.167183731, 0.187147127, 0.220402178, 0.269372889, 0.317595446, 0.413860741, 0.757792714, 1.10109162", \
            "0.103066214, 0.108324248, 0.117210036, 0.124913979, 0.137525459, 0.14848989, 0.158675534, 0.167980182, 0.195939388, 0.2194175, 0.258030896, 0.312892591, 0.360887476, 0.457192274, 0.800373565, 1.14369416", \
            "0.117076535, 0.123053359, 0.132769206, 0.141760741, 0.155938104, 0.168188911, 0.179683038, 0.189991243, 0.222007952, 0.248731448, 0.29217953, 0.353894164, 0.404234683, 0.500110418, 0.843352612, 1.18700554", \
            "0.143198211, 0.150222575, 0.161618816, 0.172131826, 0.18884418, 0.203641502, 0.217379321, 0.229820331, 0.268254321, 0.300630969, 0.353160703, 0.427188064, 0.4870431, 0.586954988, 0.930034883, 1.27319498", \
            "0.171251032, 0.179265023, 0.192173654, 0.204107837, 0.223195361, 0.240372396, 0.256053913, 0.270849237, 0.315371735, 0.353043118, 0.415242498, 0.502045249, 0.571735716, 0.685918779, 1.03030177, 1.3725924", \
            "0.198085879, 0.206607108, 0.221020312, 0.234045667, 0.255390147, 0.27438736, 0.291882904, 0.308215064, 0.358675668, 0.400928724, 0.471126248, 0.569170463, 0.648536518, 0.777484392, 1.13024337, 1.47200143", \
            "0.223760293, 0.233043444, 0.248737634, 0.262813754, 0.285753714, 0.306529605, 0.325793932, 0.343745751, 0.398403574, 0.445505178, 0.523255655, 0.631406384, 0.719969211, 0.862081088, 1.22939782, 1.57184988", \
            "0.248781371, 0.258725213, 0.275437233, 0.290338898, 0.31518727, 0.337596708, 0.358055446, 0.376775797, 0.436430574, 0.487509143, 0.571122673, 0.689615453, 0.78528799, 0.940587384, 1.32997005, 1.6732231");
        }
        rise_transition (unripple_delay_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.0117982053, 0.0134968381, 0.01646554, 0.0194797836, 0.0248486741, 0.0302351136, 0.035609037, 0.0409901107, 0.060257713, 0.0795176578, 0.117959985, 0.186422817, 0.25509241, 0.392762849, 0.88296108, 1.37225703", \
            "0.0118310841, 0.0135021496, 0.0165810975, 0.0196518682, 0.0250022053, 0.0302886455, 0.0357152125, 0.0410735896, 0.0601974334, 0.079495289, 0.117947004, 0.186474333, 0.25502714, 0.392621792, 0.883116231, 1.37337921", \
            "0.0144957316, 0.015689882, 0.0181001503, 0.0205920269, 0.0253533598, 0.0305024948, 0.0358142634, 0.0412069005, 0.0603171634, 0.0794536221, 0.117842552, 0.186717954, 0.255422245, 0.392704463, 0.882606494, 1.37233412", \
            "0.018120304, 0.0191087112, 0.0209902948, 0.0231896702, 0.0274876607, 0.0318995543, 0.0367436165, 0.0416835404, 0.0605586526, 0.0796539386, 0.117861586, 0.186492727, 0.255303798, 0.392645876, 0.882148932, 1.37353413", \
            "0.024176416, 0.0258204151, 0.0285235045, 0.0310845185, 0.0344389278, 0.0380126761, 0.0419689836, 0.046177437, 0.0625963899, 0.0807051474, 0.118054523, 0.186586006, 0.255263006, 0.392190759, 0.881954364, 1.37341205", \
            "0.0293819587, 0.0313250171, 0.0343660245, 0.0371933187, 0.041873247, 0.0459879204, 0.0492996943, 0.0528470192, 0.0675073471, 0.0836295284, 0.119389184, 0.186702446, 0.255410367, 0.392485436, 0.881895211, 1.37341881", \
            "0.0401098207, 0.0424966547, 0.0466261964, 0.0501152897, 0.0558777929, 0.0611697086, 0.0658669813, 0.0699414412, 0.0832588008, 0.0963982486, 0.127698961, 0.189631394, 0.255537236, 0.392807461, 0.882092245, 1.37367675", \
            "0.0491628189, 0.0522040923, 0.0570133561, 0.0612824369, 0.0682846855, 0.0742745077, 0.0799474422, 0.085098403, 0.100954582, 0.113932066, 0.14097494, 0.19681997, 0.26021928, 0.39293911, 0.883169524, 1.3731267", \
            "0.0582673146, 0.0618085734, 0.0677977371, 0.0729296226, 0.0806957997, 0.0882092845, 0.0945418524, 0.100364739, 0.118592147, 0.133395415, 0.160051346, 0.21048511, 0.268631845, 0.396036096, 0.882866789, 1.37350559", \
            "0.0663911844, 0.0705021493, 0.0772920015, 0.0832935194, 0.092424786, 0.100607151, 0.107321597, 0.114617806, 0.134399156, 0.151946198, 0.18086262, 0.2278553, 0.281754648, 0.403392799, 0.883351396, 1.37365334", \
            "0.0812038606, 0.0858516356, 0.0938925443, 0.101318548, 0.112643732, 0.122435932, 0.131321086, 0.139325578, 0.164330915, 0.184084091, 0.217953037, 0.267674245, 0.314890418, 0.424237016, 0.883717467, 1.37315585", \
            "0.0964190861, 0.102060226, 0.111120786, 0.11947695, 0.132948299, 0.144723261, 0.155046802, 0.165093786, 0.194256441, 0.218144229, 0.25684167, 0.313398681, 0.35973751, 0.458817637, 0.893567842, 1.37397568", \
            "0.110311129, 0.116866309, 0.127244109, 0.136388709, 0.151239994, 0.164479065, 0.176655243, 0.187706442, 0.221181041, 0.247965643, 0.292189164, 0.355376399, 0.408235056, 0.498457571, 0.90990474, 1.37835473", \
            "0.124100565, 0.130816487, 0.14172641, 0.151690503, 0.16814802, 0.183218446, 0.19638161, 0.208637752, 0.245333202, 0.27538667, 0.324759892, 0.394489532, 0.451544822, 0.546960583, 0.930812012, 1.38412691", \
            "0.137197622, 0.144248645, 0.155577992, 0.167013078, 0.184625824, 0.200163318, 0.214568521, 0.228007698, 0.268667606, 0.302150457, 0.356675206, 0.431153728, 0.492842413, 0.595583914, 0.9599352, 1.40119158");
        }
        cell_fall (unripple_delay_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.010945954, 0.0115641107, 0.0126429088, 0.013680918, 0.0154843404, 0.0172421384, 0.0189631544, 0.0206690605, 0.0266734775, 0.0326091006, 0.0444225124, 0.0654396036, 0.0864256837, 0.128370611, 0.278046775, 0.427760018", \
            "0.0146868639, 0.0155445098, 0.0169398586, 0.0181861205, 0.0201258813, 0.0218966266, 0.0236463194, 0.0253869364, 0.031440451, 0.0374074818, 0.0492664165, 0.0703230478, 0.0913302812, 0.13329881, 0.282982678, 0.4325992", \
            "0.0172344428, 0.0183504717, 0.0201825073, 0.0218421856, 0.024487616, 0.0268174747, 0.0289281811, 0.0308876365, 0.0370232151, 0.0430314979, 0.0548953218, 0.0759709979, 0.0969879456, 0.138978825, 0.288722237, 0.438381315", \
            "0.0189765738, 0.0203386934, 0.0225316044, 0.0245577498, 0.0276974179, 0.0305001633, 0.0330599834, 0.0353827425, 0.0425665946, 0.0486742051, 0.0605625181, 0.081636262, 0.102669217, 0.144670054, 0.294372007, 0.444127109", \
            "0.0214551175, 0.0232566126, 0.0261406786, 0.0287881536, 0.0329247087, 0.0366225247, 0.0399938254, 0.0430689745, 0.0525869436, 0.0604891499, 0.073781889, 0.0948951683, 0.115880139, 0.157840519, 0.307596989, 0.457197657", \
            "0.0227296042, 0.024912373, 0.0283099049, 0.0315125816, 0.0364821022, 0.040932627, 0.0449489771, 0.0486980823, 0.0601340504, 0.0695777064, 0.085503614, 0.108120257, 0.129154434, 0.171040339, 0.320748296, 0.470471845", \
            "0.0230169134, 0.0258610415, 0.0304647588, 0.0346970971, 0.0412746909, 0.0471435018, 0.0524332616, 0.0572994991, 0.0723699798, 0.0850301272, 0.105881066, 0.135403733, 0.15958801, 0.201782161, 0.351224559, 0.500873255", \
            "0.0214499553, 0.0248793695, 0.0304717738, 0.03549949, 0.0433895721, 0.0504145164, 0.0568656249, 0.0628825026, 0.0807353925, 0.0959409783, 0.121021782, 0.156394992, 0.185177625, 0.232536926, 0.381952709, 0.531490392", \
            "0.0181110363, 0.0220794851, 0.0285938286, 0.0344415945, 0.0438186371, 0.0520576615, 0.0597531128, 0.0664491373, 0.0878680001, 0.105519488, 0.134929721, 0.175849297, 0.209582651, 0.264439388, 0.417562652, 0.56668759", \
            "0.0138328931, 0.0183516138, 0.0256933705, 0.0322943855, 0.0429078832, 0.0521551957, 0.0606290002, 0.0685706841, 0.092525074, 0.11246661, 0.145358907, 0.192305083, 0.229930382, 0.291812107, 0.452870907, 0.602322661", \
            "0.00330517496, 0.00884689339, 0.0175779232, 0.0255155274, 0.0382282461, 0.0493642469, 0.0595479805, 0.0692511757, 0.0976605634, 0.121839283, 0.161550918, 0.217518999, 0.263606369, 0.337232399, 0.523758555, 0.673431726", \
            "-0.0106501745, -0.00439257679, 0.00577106987, 0.0150129297, 0.0300489856, 0.0429744863, 0.0547189326, 0.0659324077, 0.0992605817, 0.127421126, 0.174498159, 0.239074973, 0.292483218, 0.378979887, 0.596015131, 0.755328797", \
            "-0.0262051683, -0.0190557334, -0.00752769747, 0.00273367534, 0.0195475626, 0.0340425117, 0.0478600361, 0.0598251131, 0.097846095, 0.129333926, 0.182161638, 0.256615018, 0.315339159, 0.413935864, 0.657698544, 0.835758666", \
            "-0.0425312207, -0.0348966621, -0.0221136506, -0.0106625503, 0.00742320616, 0.0236271655, 0.0382999712, 0.052404438, 0.094174092, 0.129295212, 0.186749246, 0.269490808, 0.334440096, 0.442496625, 0.712112281, 0.907894356", \
            "-0.0595985762, -0.0513989235, -0.03776345, -0.0254038407, -0.00571288168, 0.0119770792, 0.0280742143, 0.0425501994, 0.0885069561, 0.126105849, 0.189183148, 0.278945513, 0.350697773, 0.467030127, 0.760507428, 0.972340277");
        }
        fall_transition (unripple_delay_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.00469044797, 0.00536657939, 0.00659952193, 0.00781928802, 0.00996551569, 0.0121590499, 0.014317675, 0.0164784595, 0.0241981465, 0.0319457067, 0.0474391225, 0.0751333107, 0.102730413, 0.158119753, 0.355707115, 0.552837354", \
            "0.00697955809, 0.00756702379, 0.0083335879, 0.00921438931, 0.0109562105, 0.0128001099, 0.0147570406, 0.0167217485, 0.0243027108, 0.0320199114, 0.0474646092, 0.0750419335, 0.10277072, 0.157996588, 0.355908019, 0.553616808", \
            "0.00942704077, 0.0101681624, 0.011396463, 0.0124790695, 0.0142327488, 0.0156766715, 0.017229557, 0.0188988198, 0.0254614132, 0.032488243, 0.0475736503, 0.0751455509, 0.102788242, 0.158035314, 0.355499475, 0.553123327", \
            "0.0116834964, 0.0125372882, 0.0139138577, 0.0152004637, 0.0172401511, 0.0190910447, 0.0208039535, 0.0223045403, 0.0279206509, 0.0343653716, 0.0482698842, 0.0752305474, 0.102840794, 0.158086562, 0.355922224, 0.553246084", \
            "0.0163126312, 0.0174165806, 0.0192666639, 0.0208610122, 0.023389031, 0.025830501, 0.0278757544, 0.0298479463, 0.0360435752, 0.041350991, 0.0530475598, 0.0772116468, 0.103403064, 0.158073686, 0.355370123, 0.553517468", \
            "0.0204069014, 0.0217461796, 0.0238933471, 0.0258840781, 0.0288919715, 0.0316082607, 0.0341702539, 0.0364483591, 0.04352268, 0.0497252959, 0.0603683228, 0.0819885755, 0.106330533, 0.158682782, 0.355921505, 0.553527917", \
            "0.0287941499, 0.0305370291, 0.0333796068, 0.0359244695, 0.0399856417, 0.0434684609, 0.046588528, 0.0495889385, 0.0587939962, 0.066524427, 0.0794865974, 0.0988212628, 0.119235918, 0.165610662, 0.355971213, 0.553428262", \
            "0.0362169773, 0.038347809, 0.0417626605, 0.0448326815, 0.0496719168, 0.0538729707, 0.0575682409, 0.0611409604, 0.0719711138, 0.0809415661, 0.0962100932, 0.11883899, 0.137599448, 0.178578021, 0.35728075, 0.55345847", \
            "0.0440898904, 0.0466064461, 0.0505876563, 0.0541162674, 0.0598315595, 0.0647089006, 0.0692022206, 0.0731863103, 0.0857392283, 0.0962920315, 0.113746528, 0.139666191, 0.160646197, 0.198366897, 0.364443131, 0.553914683", \
            "0.0515411134, 0.0542942812, 0.0588263365, 0.0628601757, 0.0692976302, 0.0747727007, 0.0797420928, 0.0843654286, 0.0985351971, 0.110311498, 0.129645032, 0.15830107, 0.181469684, 0.221209757, 0.375186788, 0.557626198", \
            "0.0653057554, 0.0687352325, 0.0742074368, 0.0789166914, 0.0865492143, 0.0933128898, 0.0992306482, 0.104861006, 0.121725623, 0.135799587, 0.1588991, 0.191952069, 0.220299306, 0.266187367, 0.406581109, 0.57493388", \
            "0.0802064141, 0.0840962666, 0.0904585127, 0.0960637769, 0.104944501, 0.112726856, 0.119781481, 0.126474905, 0.145944572, 0.162416492, 0.189542226, 0.227364594, 0.260001834, 0.312330174, 0.452844771, 0.606195396", \
            "0.0941805014, 0.0986064144, 0.105761604, 0.11207057, 0.122032409, 0.130958586, 0.138891443, 0.146114336, 0.168281886, 0.186964623, 0.217685055, 0.260688334, 0.295339921, 0.354563292, 0.508215041, 0.646081511", \
            "0.107872783, 0.112417985, 0.120394399, 0.127350937, 0.138447749, 0.148288026, 0.156951089, 0.164963034, 0.189754461, 0.210076026, 0.243706121, 0.291351497, 0.329242066, 0.394417799, 0.559971901, 0.693436875", \
            "0.120955725, 0.125972933, 0.134383924, 0.141899718, 0.154057603, 0.164727461, 0.174253699, 0.182954171, 0.209617805, 0.232173303, 0.268373304, 0.320379317, 0.362124838, 0.42994347, 0.609973915, 0.745445738");
        }
      }
    }
  }
}
