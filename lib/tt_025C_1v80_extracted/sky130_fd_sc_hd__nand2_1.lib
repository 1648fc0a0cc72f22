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
  lu_table_template ("unripple_delay_11x11") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template ("unripple_delay_11x12") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  power_lut_template ("unripple_input_power_7") {
    variable_1 : input_transition_time;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("unripple_power_11x11") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  power_lut_template ("unripple_power_11x12") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536;
    cell_leakage_power : 0.00145365715;
    leakage_power () {
      value : 2.09942e-05;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.00020805884;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.00016553798;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.00542003758;
      when : "A&B";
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
      capacitance : 0.00213754819;
      rise_capacitance : 0.00212667657;
      fall_capacitance : 0.00214841981;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!B";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00345511718, -0.00342671152, -0.00339505909, -0.00336426672, -0.00332481229, -0.00328668331, -0.0032535606");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00432732115, 0.00433092939, 0.00433402849, 0.00433345898, 0.00433228146, 0.0043321288, 0.00433197472");
        }
      }
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00228683168;
      rise_capacitance : 0.00230303165;
      fall_capacitance : 0.00227063171;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!A";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00369840965, -0.00370080463, -0.00370091359, -0.00369893773, -0.00369746734, -0.00369698618, -0.00369621099");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00369063921, 0.00369476041, 0.00369785601, 0.00369952922, 0.00369880676, 0.00369706424, 0.00369647457");
        }
      }
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        related_pin : "A";
        rise_power (unripple_power_11x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.00771824519, 0.00786747922, 0.00798453272, 0.00805615859, 0.00815149083, 0.0081955763, 0.00823579066, 0.0082411108, 0.00821948575, 0.00817552479, 0.00804099322, 0.00792480103", \
            "0.0074171364, 0.00756740923, 0.00771180287, 0.00781486583, 0.00797488176, 0.00805709166, 0.00815401658, 0.00818730024, 0.00819850717, 0.00816928469, 0.00807587967, 0.00793676057", \
            "0.00717616287, 0.00727315646, 0.00739116236, 0.00748624729, 0.00767206827, 0.00779650993, 0.0079663118, 0.00804596277, 0.00810630032, 0.00811567359, 0.00803843039, 0.00794971069", \
            "0.00711716722, 0.00716700346, 0.00723739808, 0.00731594888, 0.00748697325, 0.00759118821, 0.0077988508, 0.00790176337, 0.00801196414, 0.00804468185, 0.00800093062, 0.00790287732", \
            "0.00711088221, 0.00715437074, 0.00719441481, 0.00723566029, 0.00737673982, 0.00749708967, 0.00766525845, 0.00778980058, 0.00793099171, 0.00796554066, 0.00795861475, 0.00786699489", \
            "0.00713725785, 0.00716797681, 0.00720308818, 0.00722881726, 0.00727729951, 0.00734568118, 0.00753736235, 0.00759406771, 0.00777264345, 0.00783721855, 0.00786456434, 0.00779841337", \
            "0.00720993856, 0.00721796342, 0.00724169833, 0.00726272832, 0.00728168003, 0.00730802943, 0.00745717636, 0.00757698855, 0.00765139228, 0.00773884378, 0.00778931096, 0.0077306651", \
            "0.00744274638, 0.00741769392, 0.00739859328, 0.00739704318, 0.00741551362, 0.00743657902, 0.00739828261, 0.00748375306, 0.00763041849, 0.00755162455, 0.00761985254, 0.00759559159", \
            "0.00772205515, 0.00767014583, 0.00762439284, 0.00759889161, 0.00756781604, 0.0075755587, 0.00751239802, 0.00751076695, 0.00766667116, 0.00765116388, 0.00753317838, 0.00752863478", \
            "0.00844903425, 0.00834796473, 0.0082512354, 0.00817857314, 0.00804912257, 0.00798103448, 0.00793159915, 0.00788798793, 0.00768749634, 0.00774002182, 0.00760820044, 0.00740878576", \
            "0.00924782594, 0.00909856917, 0.00895901608, 0.0088441257, 0.00864615075, 0.00851666014, 0.00834111606, 0.00828223766, 0.00792987409, 0.0078475444, 0.00808209941, 0.00752911887");
        }
        fall_power (unripple_power_11x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("6.24263794e-05, 0.000136543781, 0.000191702876, 0.000223827453, 0.000267082515, 0.000286966881, 0.000310227529, 0.000319607385, 0.000329526654, 0.000334660972, 0.000338433033, 0.000340088909", \
            "-0.00016587516, -6.12073844e-05, 2.79363235e-05, 8.73348757e-05, 0.000173739757, 0.000216575998, 0.000267072222, 0.000288670298, 0.000312128491, 0.000321869511, 0.000331586181, 0.00033519025", \
            "-0.000423784964, -0.000321746306, -0.000214271795, -0.000134301161, -1.07390872e-06, 7.54092397e-05, 0.000176920957, 0.000222316034, 0.000272943696, 0.000293918428, 0.000315522603, 0.000324010067", \
            "-0.000548756472, -0.000460733642, -0.000365687142, -0.000289913949, -0.000140901529, -4.67454981e-05, 8.76183578e-05, 0.00015478997, 0.000231265404, 0.00026374041, 0.000298054677, 0.0003119419", \
            "-0.000600594043, -0.000533290847, -0.000450845751, -0.000381522827, -0.000240477942, -0.000139532194, 1.40808128e-05, 9.468998e-05, 0.000193386018, 0.000235908056, 0.000281824186, 0.000300111454", \
            "-0.000624546017, -0.000585019347, -0.000534432226, -0.000483622262, -0.000369434102, -0.000278791079, -0.000113786878, -1.47244515e-05, 0.0001171796, 0.000178904366, 0.000247432682, 0.000275616229", \
            "-0.00058620427, -0.000570334862, -0.000541395126, -0.000510637989, -0.000425381794, -0.000349736654, -0.00019795815, -9.4724268e-05, 5.43999762e-05, 0.000130041076, 0.000216717996, 0.00025322483", \
            "-0.000404864859, -0.000429240264, -0.000439838601, -0.000442189178, -0.000421523757, -0.000383843234, -0.000282304803, -0.000197600588, -4.38345357e-05, 4.47399189e-05, 0.000159456694, 0.000210616391", \
            "-0.000157107675, -0.000212988974, -0.000258852202, -0.000287063619, -0.000320576304, -0.000321289677, -0.000276699058, -0.000220361752, -9.43974644e-05, -5.98528144e-06, 0.000117518296, 0.000178238402", \
            "0.000536145054, 0.000415130804, 0.000299671071, 0.000217989311, 7.62960609e-05, -8.63870612e-07, -8.9241895e-05, -0.000107918846, -7.78051018e-05, -2.86507857e-05, 7.79031157e-05, 0.000139389251", \
            "0.00132729445, 0.00114668496, 0.000971993926, 0.000841053114, 0.000602170555, 0.000450313779, 0.000237167789, 0.000140254674, 5.86927846e-05, 5.26868695e-05, 0.000100916185, 0.000146874258");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_11x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.0287901598, 0.0354588761, 0.0439126298, 0.0521672633, 0.0734828771, 0.0945883212, 0.149797077, 0.20476072, 0.349454421, 0.494062781, 0.875008047, 1.25561978", \
            "0.0338022572, 0.0404496535, 0.0489603642, 0.0573152481, 0.0788640583, 0.100136007, 0.1555224, 0.21069558, 0.355516564, 0.500259782, 0.88110805, 1.26156518", \
            "0.0471505386, 0.053511836, 0.0618599297, 0.070162197, 0.0918225199, 0.113166114, 0.168855861, 0.224173117, 0.369184246, 0.514015143, 0.89500718, 1.27571735", \
            "0.0612989076, 0.0691168345, 0.0777147426, 0.0858674343, 0.107331522, 0.128718755, 0.184407713, 0.239711823, 0.385015328, 0.529958085, 0.910401132, 1.29188201", \
            "0.0731580446, 0.0824964953, 0.0929417662, 0.102018943, 0.123226016, 0.144568305, 0.200124771, 0.255552963, 0.40073456, 0.545688867, 0.926570781, 1.30794712", \
            "0.0960317441, 0.108421861, 0.122132637, 0.134057821, 0.160155528, 0.181638695, 0.237220492, 0.292486885, 0.437610926, 0.582572224, 0.963460815, 1.34503317", \
            "0.115208712, 0.130190709, 0.146879056, 0.161284888, 0.192323884, 0.218116071, 0.274350391, 0.329890889, 0.474736318, 0.619518163, 1.00088285, 1.38215976", \
            "0.152818422, 0.172577362, 0.194662452, 0.213635277, 0.255247623, 0.288793435, 0.359198905, 0.416142792, 0.561082249, 0.705491167, 1.08672689, 1.46781504", \
            "0.185017837, 0.208807374, 0.235334954, 0.258428069, 0.308069403, 0.34906884, 0.433619943, 0.500650755, 0.647221051, 0.792329665, 1.17242912, 1.55360046", \
            "0.249774186, 0.280299922, 0.314839411, 0.345003078, 0.411099143, 0.465541053, 0.577168722, 0.665445879, 0.845844445, 0.992249971, 1.37220253, 1.75217964", \
            "0.307724088, 0.343437047, 0.38402965, 0.419901821, 0.499036597, 0.564185375, 0.69849964, 0.805481723, 1.0219808, 1.1907403, 1.5729689, 1.95246125");
        }
        rise_transition (unripple_delay_11x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.0239692881, 0.0325220906, 0.0438326175, 0.0551168983, 0.0849344079, 0.114739328, 0.193069633, 0.271396253, 0.477603264, 0.684835807, 1.22836593, 1.77081359", \
            "0.0241177557, 0.0326654623, 0.0438935695, 0.0551243804, 0.0849020799, 0.114730051, 0.192994491, 0.271679327, 0.478310818, 0.684704383, 1.22834295, 1.77156268", \
            "0.0263783358, 0.0337807928, 0.0444492938, 0.0555433384, 0.0850434196, 0.114741069, 0.193186818, 0.271705093, 0.478271861, 0.684914538, 1.22815117, 1.77069826", \
            "0.0335468984, 0.039366622, 0.048245813, 0.0579947716, 0.0859464396, 0.114882835, 0.193225366, 0.271248039, 0.477824378, 0.684619709, 1.22855188, 1.77195659", \
            "0.0409427978, 0.0470303107, 0.0546528074, 0.063093998, 0.088450595, 0.116553041, 0.193399031, 0.271462464, 0.477962271, 0.684270475, 1.22876343, 1.77189387", \
            "0.0547530462, 0.062814241, 0.0720741791, 0.080052623, 0.100877311, 0.124525292, 0.195698772, 0.271962046, 0.477705263, 0.684778301, 1.22863668, 1.77135311", \
            "0.0671122949, 0.0765588769, 0.0871200269, 0.0962367039, 0.11724726, 0.138694415, 0.203224718, 0.276824777, 0.478186861, 0.684411562, 1.22889335, 1.77191121", \
            "0.0911138801, 0.103581361, 0.117435036, 0.129499406, 0.155667045, 0.178130872, 0.23219166, 0.295403954, 0.485497869, 0.685383624, 1.22753551, 1.77193339", \
            "0.111462564, 0.127069984, 0.143560644, 0.158275851, 0.189339614, 0.214817112, 0.270723241, 0.327372473, 0.501653266, 0.693181707, 1.2282459, 1.77260095", \
            "0.150595784, 0.171418255, 0.193916892, 0.213431225, 0.255175551, 0.2888268, 0.3594867, 0.418468309, 0.563716741, 0.73220516, 1.23421003, 1.77265948", \
            "0.184104123, 0.208537688, 0.236945288, 0.259642706, 0.311488333, 0.352616616, 0.436357672, 0.503969889, 0.647964445, 0.801524352, 1.27219301, 1.78226977");
        }
        cell_fall (unripple_delay_11x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.0223613603, 0.0269998018, 0.0329537921, 0.0388298507, 0.0541511802, 0.0693752585, 0.109373914, 0.149313444, 0.254343505, 0.359445809, 0.6360531, 0.912688493", \
            "0.0263003422, 0.0310249373, 0.0370602882, 0.0430159158, 0.0584547472, 0.0737458554, 0.113825248, 0.153775737, 0.258879907, 0.363900754, 0.64056098, 0.917238503", \
            "0.0351177462, 0.0407869492, 0.0471260769, 0.0531118406, 0.0686381756, 0.0840181816, 0.124202786, 0.164247273, 0.269451847, 0.374548924, 0.651233229, 0.927841437", \
            "0.0416251194, 0.048941556, 0.0572330862, 0.0644447069, 0.0806860281, 0.096084408, 0.13631991, 0.176373492, 0.281555356, 0.386713188, 0.663310201, 0.940100391", \
            "0.0460988664, 0.0548429285, 0.0646853339, 0.0732717334, 0.0923077772, 0.108306149, 0.148565263, 0.188561617, 0.293853887, 0.398945798, 0.67571458, 0.952255564", \
            "0.0527038075, 0.0640500187, 0.0768352894, 0.0879211451, 0.112624403, 0.133096207, 0.17695288, 0.216976028, 0.32214243, 0.42726415, 0.703924978, 0.980372639", \
            "0.056034465, 0.0696400233, 0.085074158, 0.0981159, 0.127506346, 0.151881674, 0.203437634, 0.245570384, 0.350751826, 0.455714333, 0.732357278, 1.00893735", \
            "0.0580322932, 0.0755704662, 0.0956184979, 0.112448479, 0.150621075, 0.182499093, 0.249572763, 0.303379162, 0.416745203, 0.521671591, 0.797816267, 1.07440496", \
            "0.0553777923, 0.0762121505, 0.0996520793, 0.120591869, 0.165385587, 0.203095067, 0.283232775, 0.347145287, 0.479979563, 0.587837185, 0.863715465, 1.13993836", \
            "0.0401777521, 0.0674813941, 0.098079404, 0.124071716, 0.183726346, 0.232674112, 0.335472165, 0.419187219, 0.59073766, 0.726985208, 1.01652923, 1.29251544", \
            "0.0184137992, 0.050343712, 0.0865375015, 0.117981698, 0.187795983, 0.246140774, 0.36907163, 0.468751601, 0.673327603, 0.834749862, 1.16719407, 1.44510211");
        }
        fall_transition (unripple_delay_11x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.0172763651, 0.0231178168, 0.0308183078, 0.0385640429, 0.0588608481, 0.0792619674, 0.132835206, 0.186365011, 0.326897505, 0.46814178, 0.839340679, 1.210674", \
            "0.0173114957, 0.023181125, 0.0309185975, 0.0386559386, 0.0589153026, 0.0792465232, 0.132793345, 0.186125307, 0.327006074, 0.467705077, 0.839292305, 1.21041117", \
            "0.0225881786, 0.0269428963, 0.0331994307, 0.0400567675, 0.059170359, 0.079305012, 0.13283428, 0.186353472, 0.327321471, 0.468182223, 0.839289357, 1.21040315", \
            "0.0289703024, 0.0344081552, 0.0404995526, 0.046108854, 0.0626949781, 0.0810168516, 0.13283555, 0.186371455, 0.327069141, 0.468204372, 0.839061664, 1.2103476", \
            "0.0347247387, 0.0407247895, 0.0478066422, 0.0541298395, 0.0691173942, 0.0855912794, 0.134227633, 0.186127935, 0.327344327, 0.468193259, 0.839477657, 1.21040495", \
            "0.0465049214, 0.0539044027, 0.0623632896, 0.0699210323, 0.0873627066, 0.102277215, 0.144161196, 0.191285844, 0.327155301, 0.467905407, 0.839266742, 1.20917839", \
            "0.0570212568, 0.0657155291, 0.0753950644, 0.0840807437, 0.103945961, 0.120794531, 0.159767043, 0.202429196, 0.330236646, 0.468233701, 0.839322801, 1.21043934", \
            "0.0777986058, 0.088984751, 0.101542524, 0.112317673, 0.136474746, 0.157136644, 0.203188736, 0.241912111, 0.351950512, 0.477925022, 0.839287101, 1.21047055", \
            "0.0959760444, 0.10942653, 0.124293706, 0.137146798, 0.165348126, 0.189223664, 0.241936375, 0.285548527, 0.387984084, 0.502560021, 0.842502778, 1.21050921", \
            "0.132597923, 0.150183344, 0.169525321, 0.186484691, 0.223064614, 0.253722702, 0.318349773, 0.372570472, 0.488546866, 0.58872524, 0.887723418, 1.22568051", \
            "0.165169112, 0.185840553, 0.208876683, 0.229403685, 0.27301124, 0.309387336, 0.38486658, 0.448232677, 0.58012712, 0.690507225, 0.963729039, 1.27319192");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (unripple_power_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.0103206794, 0.0103486657, 0.0103721874, 0.0103891183, 0.0104147199, 0.01042482, 0.0104274587, 0.0104187646, 0.0103683686, 0.0102946597, 0.00986910302", \
            "0.0101182198, 0.0101678881, 0.0102153596, 0.010249247, 0.0103028475, 0.0103313076, 0.0103570018, 0.0103601386, 0.010329183, 0.0102723914, 0.0098658472", \
            "0.00991951072, 0.00995884316, 0.0100039735, 0.0100384192, 0.0101232673, 0.010186572, 0.0102477266, 0.0102713187, 0.0102671849, 0.0102363156, 0.00988380284", \
            "0.00982896962, 0.00984147947, 0.00986296246, 0.00988484344, 0.00994348286, 0.00998892165, 0.0100784633, 0.0101481109, 0.0101796681, 0.0101530966, 0.00983565852", \
            "0.00985602523, 0.00986099639, 0.00986197422, 0.00985409192, 0.00988186315, 0.0099193902, 0.00997086839, 0.00999671026, 0.0101044154, 0.0100947452, 0.00979826536", \
            "0.0099138781, 0.00990887467, 0.00991050961, 0.00991091629, 0.00987942282, 0.0098890592, 0.0099358695, 0.00995981366, 0.01003865, 0.0100361548, 0.00976096718", \
            "0.0101257329, 0.0101013312, 0.0100786318, 0.0100584442, 0.0100341703, 0.00998789196, 0.00994183408, 0.00995757931, 0.00991084466, 0.00988586839, 0.00969098927", \
            "0.0103799697, 0.0103399386, 0.0103009865, 0.0102660685, 0.0102040592, 0.0101629933, 0.0100224759, 0.00998608561, 0.00993204451, 0.00984166367, 0.00962136193", \
            "0.0107072684, 0.0106485416, 0.01058864, 0.0105335549, 0.0104326859, 0.0103654869, 0.0102562211, 0.0100958102, 0.0100056605, 0.00988618635, 0.00960580527", \
            "0.011051576, 0.0109733673, 0.0109018096, 0.0108372879, 0.0107067551, 0.0106032398, 0.0104656081, 0.0103271941, 0.0100794409, 0.00999956033, 0.00959644465", \
            "0.0117936565, 0.0116927585, 0.0115789982, 0.011484579, 0.0112966284, 0.0111458232, 0.0108955878, 0.0107684806, 0.0103041925, 0.0101452612, 0.00937304694");
        }
        fall_power (unripple_power_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.000132818271, 0.000183360629, 0.000221715634, 0.000243862368, 0.000273913278, 0.000287696186, 0.000304910343, 0.00031164838, 0.000318876371, 0.000322898648, 0.000326875923", \
            "-4.94605568e-05, 2.94340875e-05, 9.5319959e-05, 0.000138990736, 0.000203101382, 0.000234383537, 0.000271835993, 0.000287903191, 0.000305336582, 0.000312578933, 0.000322463726", \
            "-0.000277396854, -0.00019041635, -0.000103318247, -3.97190589e-05, 6.46086116e-05, 0.000124071085, 0.000201309145, 0.000235845744, 0.000274298844, 0.000290462983, 0.000313423415", \
            "-0.000480292802, -0.000408619616, -0.000328019334, -0.000260190032, -0.000138496442, -5.63426e-05, 6.77573339e-05, 0.000132852797, 0.000210536884, 0.000243682646, 0.000294187726", \
            "-0.000554315654, -0.000502771449, -0.000440850928, -0.000384587317, -0.000269395451, -0.000185162628, -4.39900805e-05, 3.74608184e-05, 0.000145818219, 0.000196085492, 0.000273548089", \
            "-0.000575222975, -0.000536276845, -0.000489834612, -0.0004468555, -0.000346503085, -0.000266697794, -0.000125517634, -3.55450192e-05, 9.01406833e-05, 0.00015275359, 0.000254227019", \
            "-0.000539069683, -0.000522499466, -0.000499136055, -0.000475819105, -0.000415355882, -0.000357792386, -0.000234918994, -0.000145151538, -5.50529873e-06, 7.2526721e-05, 0.000215550981", \
            "-0.000430780319, -0.000438595541, -0.000436992321, -0.000430150695, -0.000400919251, -0.000367614973, -0.000278009358, -0.000201907081, -6.67223351e-05, 1.7425934e-05, 0.000184322513", \
            "-0.000249747556, -0.000283612345, -0.000308206146, -0.000320618558, -0.000327352981, -0.0003185388, -0.000272749148, -0.000216811305, -9.95047994e-05, -2.17460583e-05, 0.00015548132", \
            "-2.16878265e-05, -8.19301072e-05, -0.000134224961, -0.000168662365, -0.000213291414, -0.000230149102, -0.000225396185, -0.000195938233, -0.000107160362, -3.69442801e-05, 0.000136409075", \
            "0.000539423474, 0.000423654178, 0.000314242709, 0.000236008738, 0.000107510968, 3.79067207e-05, -4.64195983e-05, -7.10265778e-05, -5.68387201e-05, -1.89311103e-05, 0.000123689694");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.0377538092, 0.0440964757, 0.0522989468, 0.0604121031, 0.0815679157, 0.102593688, 0.157702622, 0.212706348, 0.357329423, 0.501890523, 1.26288123", \
            "0.0430603544, 0.049471324, 0.0577415539, 0.0659170803, 0.0871924369, 0.108279213, 0.163491079, 0.218529444, 0.363203194, 0.507805168, 1.26880175", \
            "0.0564030885, 0.0627754623, 0.0710625695, 0.0792542609, 0.100609645, 0.121774153, 0.177124762, 0.232247723, 0.377014624, 0.521652512, 1.28277411", \
            "0.0867967993, 0.0943505798, 0.103188646, 0.11131406, 0.132550386, 0.153683686, 0.209026723, 0.26421147, 0.409128136, 0.553806259, 1.31506924", \
            "0.114693399, 0.124603859, 0.136149548, 0.146484814, 0.169936997, 0.191018681, 0.246244064, 0.301320876, 0.446210732, 0.590969636, 1.35231391", \
            "0.138311906, 0.150247079, 0.164133761, 0.176533879, 0.204554555, 0.228253332, 0.28371189, 0.338723839, 0.483449061, 0.62814718, 1.38954599", \
            "0.18399227, 0.199843961, 0.218309663, 0.234745991, 0.271783842, 0.302919149, 0.369535879, 0.425406146, 0.569791766, 0.71425757, 1.47540179", \
            "0.222843381, 0.241891437, 0.264121788, 0.284004678, 0.328714908, 0.366241772, 0.446128093, 0.51075708, 0.656577437, 0.800723498, 1.5615507", \
            "0.262794434, 0.284988139, 0.31092438, 0.334164566, 0.386608685, 0.430660342, 0.524246118, 0.599540588, 0.756752295, 0.900996447, 1.66084968", \
            "0.299493685, 0.324291686, 0.353450638, 0.379677993, 0.438952726, 0.488836196, 0.59485626, 0.67987972, 0.85548771, 1.00130555, 1.76053817", \
            "0.366546136, 0.395823733, 0.430402922, 0.461634124, 0.532660971, 0.592797467, 0.720719412, 0.823285094, 1.03387953, 1.19989599, 1.959875");
        }
        rise_transition (unripple_delay_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.0316844152, 0.0402752031, 0.0516333557, 0.0629840529, 0.0928775253, 0.122585887, 0.201003296, 0.279523322, 0.485632042, 0.691635203, 1.77802873", \
            "0.0317772023, 0.0403889923, 0.0517142609, 0.063001238, 0.0928664381, 0.122690688, 0.201071044, 0.279434442, 0.485548542, 0.692194773, 1.77698189", \
            "0.0324071076, 0.0404895144, 0.0516918212, 0.0631312776, 0.0928517298, 0.122585665, 0.20120065, 0.279555214, 0.485619736, 0.69159383, 1.7768955", \
            "0.0435075266, 0.0497235611, 0.0587628744, 0.0683469677, 0.0951956619, 0.123546437, 0.201253909, 0.279536332, 0.486003375, 0.692616237, 1.77657838", \
            "0.0580452078, 0.0656021275, 0.0745156615, 0.0820174922, 0.105203424, 0.130486177, 0.20283817, 0.279781434, 0.485648367, 0.691626449, 1.77783361", \
            "0.0705370111, 0.0794062858, 0.0899405899, 0.0991375633, 0.120289439, 0.142216002, 0.209351938, 0.282428838, 0.485960237, 0.692129033, 1.7778275", \
            "0.0957280835, 0.107217449, 0.120794803, 0.13252061, 0.158383487, 0.180139547, 0.23562942, 0.300271309, 0.489909724, 0.692133418, 1.77676674", \
            "0.116890421, 0.131405224, 0.147674585, 0.160836947, 0.191616473, 0.216466011, 0.27286974, 0.329406781, 0.504218023, 0.69677307, 1.77952682", \
            "0.138749249, 0.155380022, 0.174238319, 0.190658584, 0.226877145, 0.256407517, 0.31990661, 0.373531866, 0.531495648, 0.713987499, 1.77763376", \
            "0.15784947, 0.177416523, 0.199156788, 0.217857627, 0.258716587, 0.292007412, 0.360951848, 0.420278309, 0.568455108, 0.739729208, 1.77700012", \
            "0.191823489, 0.215633624, 0.242152516, 0.264866245, 0.315290577, 0.3551823, 0.439575325, 0.506045108, 0.649099569, 0.804103769, 1.78471132");
        }
        cell_fall (unripple_delay_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.0263084843, 0.0308659212, 0.0367614238, 0.0426008196, 0.0578756895, 0.0730744637, 0.113047398, 0.15297049, 0.25797252, 0.363106509, 0.916314864", \
            "0.0303690093, 0.035016563, 0.0409833333, 0.0468812195, 0.0622516723, 0.0775102459, 0.117539216, 0.157486299, 0.262554562, 0.367635919, 0.920799866", \
            "0.0384610143, 0.043653454, 0.0498317851, 0.0557989539, 0.0713124649, 0.0866480009, 0.126734517, 0.166744318, 0.271885752, 0.377034483, 0.930043136", \
            "0.0505670813, 0.0576310022, 0.0659017642, 0.073406378, 0.0912175594, 0.107291384, 0.147724676, 0.187822636, 0.293048366, 0.398125414, 0.951277385", \
            "0.0587867469, 0.0680283064, 0.0785933666, 0.0878780285, 0.109337019, 0.127963863, 0.171515468, 0.211797572, 0.317349969, 0.42263447, 0.97598139", \
            "0.0637134377, 0.0748859329, 0.0875731053, 0.0987019098, 0.123771895, 0.144980158, 0.193080534, 0.235722943, 0.341502782, 0.446860948, 1.00031422", \
            "0.0682764215, 0.0833101609, 0.100246824, 0.115047786, 0.147719061, 0.174967052, 0.233687734, 0.283255845, 0.396729342, 0.502611698, 1.05676935", \
            "0.0674566897, 0.0857891283, 0.106406747, 0.124362354, 0.163808543, 0.19640734, 0.265780715, 0.322205756, 0.447446459, 0.557765034, 1.11272498", \
            "0.0626707693, 0.0843517703, 0.108696538, 0.129867725, 0.176295278, 0.214489902, 0.295023654, 0.359599107, 0.498642756, 0.617710121, 1.1775143", \
            "0.0552604867, 0.0799131545, 0.107574776, 0.131629141, 0.184352063, 0.227689329, 0.31848166, 0.391114756, 0.54380288, 0.671456963, 1.24173575", \
            "0.0356528732, 0.0654350859, 0.0989112806, 0.127976127, 0.191737792, 0.244117327, 0.353526709, 0.440527013, 0.6201726, 0.764961292, 1.36930654");
        }
        fall_transition (unripple_delay_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.0172938857, 0.0231258672, 0.0308312683, 0.0385642756, 0.0589132327, 0.0792539642, 0.132830057, 0.186358397, 0.327039504, 0.468305777, 1.21065056", \
            "0.017326335, 0.0232017251, 0.0309143744, 0.0386442359, 0.0589150989, 0.0792268129, 0.132828888, 0.18637355, 0.327046397, 0.468239594, 1.20966092", \
            "0.0198971121, 0.0249834331, 0.0320830053, 0.0393667036, 0.059095207, 0.0793427946, 0.132808496, 0.186346204, 0.326986452, 0.468295834, 1.20966356", \
            "0.0288462714, 0.034240437, 0.0410868538, 0.0478282936, 0.0649339663, 0.0831789766, 0.133923578, 0.186269438, 0.327179064, 0.468023551, 1.20940299", \
            "0.038726785, 0.0448186846, 0.0520979562, 0.0591175843, 0.076819862, 0.0936429539, 0.139887555, 0.189978366, 0.327046739, 0.46827443, 1.21038703", \
            "0.0477899978, 0.0546201528, 0.0626782487, 0.0702196871, 0.0884218373, 0.106053988, 0.149915373, 0.197043326, 0.329591509, 0.468269924, 1.21042088", \
            "0.0668047111, 0.0751081131, 0.0847773819, 0.0933239133, 0.114116901, 0.132973332, 0.179059819, 0.222925405, 0.34350954, 0.475725417, 1.21037986", \
            "0.0841277103, 0.0935650438, 0.104551626, 0.114621892, 0.137666504, 0.158437241, 0.206258487, 0.250780945, 0.366205068, 0.49061367, 1.21004685", \
            "0.102519733, 0.113344165, 0.125894626, 0.137193831, 0.162790022, 0.185686694, 0.237447165, 0.284145536, 0.400228559, 0.5165474, 1.21334727", \
            "0.120128137, 0.131793046, 0.145572211, 0.158132769, 0.186632306, 0.210897209, 0.266418941, 0.315699181, 0.43404078, 0.549741151, 1.22318476", \
            "0.152734232, 0.166206115, 0.182238341, 0.196562363, 0.229938034, 0.258314757, 0.320462529, 0.37481463, 0.499262064, 0.615059473, 1.25531652");
        }
      }
    }
  }
}
