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
  lu_table_template ("unripple_delay_9x11") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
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
  power_lut_template ("unripple_power_9x11") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  cell ("sky130_fd_sc_hd__nand3_2") {
    area : 10.0096;
    cell_leakage_power : 0.00218788774;
    leakage_power () {
      value : 2.64615999e-05;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 4.16620599e-05;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 4.33076199e-05;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.00041462368;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 5.36383599e-05;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.00033101548;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.00033215128;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 0.0162602419;
      when : "A&B&C";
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
      capacitance : 0.00373988435;
      rise_capacitance : 0.00369287232;
      fall_capacitance : 0.00378689637;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!B&!C";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00552203605, -0.00544007673, -0.00535305507, -0.00526555238, -0.0051551935, -0.00505289307, -0.00496020455");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00830775261, 0.00831783818, 0.0083217842, 0.00831963311, 0.00831681969, 0.00831611511, 0.00831938708");
        }
      }
      internal_power () {
        when : "!B&C";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00549446568, -0.00541973793, -0.00534269433, -0.00525907628, -0.00514771027, -0.00504415139, -0.00494672148");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0083095143, 0.00831519517, 0.00831902214, 0.00831861846, 0.00831500359, 0.00831438755, 0.00831467405");
        }
      }
      internal_power () {
        when : "B&!C";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.000234937803, 0.000369234353, 0.000490929075, 0.000606727641, 0.000836358088, 0.00104367473, 0.00122728014");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00830787006, 0.0083124127, 0.00831640731, 0.0083168017, 0.00831388623, 0.00831272718, 0.00831330389");
        }
      }
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00409893745;
      rise_capacitance : 0.00408132381;
      fall_capacitance : 0.00411655108;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!A&!C";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00742640519, -0.00742795832, -0.00742522165, -0.00742351665, -0.00741994417, -0.00741792508, -0.00741640304");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0079457308, 0.00811000753, 0.00825690394, 0.00836646413, 0.00855504043, 0.00874217419, 0.0089389734");
        }
      }
      internal_power () {
        when : "!A&C";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00733941077, -0.00734195493, -0.00734221548, -0.0073404677, -0.00733764008, -0.00733620233, -0.00733536761");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00735601359, 0.00735673015, 0.00735568639, 0.00735410921, 0.00735219719, 0.00734946453, 0.00734674268");
        }
      }
      internal_power () {
        when : "A&!C";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00738544922, -0.00739246882, -0.00739352891, -0.00732790024, -0.00716103575, -0.00698092558, -0.0068012166");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00740858127, 0.00749622571, 0.00759002942, 0.00767119544, 0.00776894361, 0.00786138413, 0.00795110639");
        }
      }
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00431667975;
      rise_capacitance : 0.00435015471;
      fall_capacitance : 0.00428320479;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!A&!B";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00726051678, -0.00726502446, -0.00726412358, -0.00726053074, -0.00725722704, -0.00725593537, -0.00725526235");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00726593146, 0.00726845846, 0.00726794431, 0.00726765719, 0.00726400355, 0.0072609748, 0.00725997073");
        }
      }
      internal_power () {
        when : "!A&B";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00725560092, -0.00725959156, -0.00725979356, -0.00726062213, -0.0072580858, -0.007254932, -0.00725336784");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0072724673, 0.00727040035, 0.0072719975, 0.00727244606, 0.00726904641, 0.00726521926, 0.00726195754");
        }
      }
      internal_power () {
        when : "A&!B";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00725811935, -0.00726227476, -0.00726295287, -0.00725967579, -0.007256827, -0.0072555215, -0.00725459922");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.007265196, 0.00726602012, 0.00726708586, 0.00726788432, 0.00726624118, 0.00726221085, 0.00725959267");
        }
      }
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B) | (!C)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        related_pin : "A";
        rise_power (unripple_power_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0142250431, 0.0144121634, 0.0147349832, 0.0149531332, 0.0150648065, 0.0151963225, 0.0152354958, 0.0152295999, 0.0151877267, 0.014980436, 0.0147573844", \
            "0.0137389097, 0.0139264062, 0.0143225487, 0.0146525849, 0.0148419213, 0.0150953093, 0.0151979769, 0.0152701486, 0.01525701, 0.015117968, 0.0149568453", \
            "0.0132699323, 0.0134027551, 0.0137245155, 0.0140648556, 0.0143271255, 0.0147437562, 0.0149358389, 0.0151360168, 0.0151832358, 0.0151194157, 0.0149862649", \
            "0.0130993788, 0.0131872355, 0.0134061775, 0.0136888673, 0.0139271235, 0.0143841387, 0.0146488837, 0.0149438546, 0.0150435608, 0.0150196267, 0.0149021754", \
            "0.0130559762, 0.0131217676, 0.0132878563, 0.0134793719, 0.0136751887, 0.0141257125, 0.0143903069, 0.0147694154, 0.0149034342, 0.0149358041, 0.0148536696", \
            "0.0130868705, 0.0131250986, 0.0132400264, 0.0133960581, 0.0134298652, 0.0137338063, 0.0140314801, 0.0144457645, 0.0146288714, 0.0147786475, 0.0147236194", \
            "0.0132148707, 0.0132240844, 0.0132860701, 0.0133910292, 0.0134625058, 0.0135666498, 0.0137597707, 0.0142191092, 0.0144117569, 0.0146048358, 0.0145935803", \
            "0.0136539825, 0.0136229539, 0.0135856002, 0.01358112, 0.0136189748, 0.0136948762, 0.0136566287, 0.0138982314, 0.0141542764, 0.0143239529, 0.0143401183", \
            "0.0141859279, 0.0141201257, 0.014006792, 0.0139274378, 0.0139009226, 0.0139425845, 0.013884897, 0.0138004117, 0.0140191366, 0.0141085593, 0.0141983503", \
            "0.0155924146, 0.0154654365, 0.0152141196, 0.01498436, 0.0148385883, 0.0145973735, 0.0145821595, 0.0142926937, 0.0140710914, 0.0142516851, 0.0139335246", \
            "0.0171368528, 0.016959499, 0.0165799785, 0.0162178299, 0.0159651621, 0.0155394187, 0.0153453685, 0.0151723573, 0.0147194233, 0.014153646, 0.0144636453");
        }
        fall_power (unripple_power_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.00279033101, 0.00287206466, 0.00300830312, 0.00309983174, 0.00314765486, 0.00320851568, 0.00323561983, 0.00326307209, 0.00327647394, 0.00328752476, 0.00329179049", \
            "0.0023524345, 0.00246932133, 0.00269396367, 0.00286815917, 0.00296524527, 0.00309611873, 0.00315382595, 0.0032191553, 0.00324479858, 0.00327074856, 0.00328072622", \
            "0.00185211186, 0.00196001436, 0.00222374096, 0.00246576001, 0.00262370096, 0.00286533543, 0.00298028947, 0.00311741295, 0.00317221598, 0.0032312407, 0.00325323038", \
            "0.00161125079, 0.00170392157, 0.00192641918, 0.00216909084, 0.00234767639, 0.00264895681, 0.00281029632, 0.00301111729, 0.00309559588, 0.00318799969, 0.00322299253", \
            "0.00149851701, 0.00157707769, 0.00176546292, 0.00198238517, 0.00215486423, 0.00247986613, 0.00266484427, 0.00291620013, 0.00302493405, 0.00314750381, 0.00319465491", \
            "0.00144862927, 0.00148649927, 0.00160812469, 0.00176545762, 0.00190492218, 0.00220993947, 0.00241691159, 0.00273262907, 0.00288401468, 0.00306291971, 0.00313380378", \
            "0.00150844422, 0.001524812, 0.00159089692, 0.00169727558, 0.00180047274, 0.00205517549, 0.00225120433, 0.00258911653, 0.0027679242, 0.00298916955, 0.00308045908", \
            "0.00183240903, 0.00181363288, 0.00177567194, 0.00178360956, 0.00181584336, 0.00194616424, 0.00207975786, 0.00238067953, 0.00257485937, 0.00285278896, 0.00297686503", \
            "0.00228804589, 0.00222565556, 0.00211386508, 0.00203658827, 0.00200541501, 0.00202099586, 0.00208447114, 0.00229433171, 0.00246996277, 0.00275658459, 0.0029001839", \
            "0.00357707851, 0.00344076528, 0.00316296565, 0.0029155951, 0.00275600909, 0.00252432046, 0.00243327713, 0.00240526121, 0.00246600716, 0.00267289317, 0.00280989832", \
            "0.00506137527, 0.00485381121, 0.00442312927, 0.00402269965, 0.0037447286, 0.00328511891, 0.00304278655, 0.0027683033, 0.00269605935, 0.00273823204, 0.00282704916");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0280797163, 0.031882541, 0.042200485, 0.0563147206, 0.0702015668, 0.109098162, 0.147818482, 0.257353178, 0.366584551, 0.676780835, 0.986979838", \
            "0.0333146124, 0.0371011558, 0.0475169177, 0.0618317697, 0.0758416234, 0.115032982, 0.153854333, 0.26351414, 0.372951784, 0.683217268, 0.993258513", \
            "0.0467030701, 0.0503281391, 0.0605491677, 0.0748511607, 0.0889486514, 0.128393642, 0.167380153, 0.277301617, 0.386752193, 0.696844996, 1.00687482", \
            "0.0606249417, 0.0652909143, 0.0763548903, 0.0904419263, 0.104481448, 0.143984369, 0.183055031, 0.29313816, 0.402711786, 0.713188605, 1.02347809", \
            "0.0723082464, 0.0778519703, 0.0911897698, 0.106438513, 0.120341137, 0.159711609, 0.198769964, 0.30902569, 0.418601062, 0.72920538, 1.03923608", \
            "0.0948221952, 0.102176203, 0.119826012, 0.139879937, 0.156710323, 0.196573823, 0.235612615, 0.345826286, 0.455644659, 0.766254133, 1.0761792", \
            "0.113875882, 0.122786122, 0.144046614, 0.168119424, 0.188355976, 0.234040538, 0.272741061, 0.38296113, 0.492608634, 0.803273761, 1.11359734", \
            "0.150806566, 0.162581995, 0.190892122, 0.222927683, 0.249771723, 0.309783385, 0.357274652, 0.468860542, 0.578552187, 0.888831274, 1.19922438", \
            "0.182421176, 0.196562012, 0.23051042, 0.269267769, 0.301551793, 0.3738076, 0.430943145, 0.555612415, 0.665082352, 0.975412964, 1.28548887", \
            "0.245962115, 0.264138126, 0.308083046, 0.359103141, 0.402102484, 0.498004737, 0.5740809, 0.737475053, 0.863917617, 1.17546436, 1.48385485", \
            "0.302689795, 0.323897472, 0.375590409, 0.43634535, 0.487602626, 0.603315976, 0.694974908, 0.892615776, 1.04354267, 1.37441745, 1.68453257");
        }
        rise_transition (unripple_delay_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0237673285, 0.0285876592, 0.0422477598, 0.0616775789, 0.081092686, 0.13619426, 0.191302245, 0.347490029, 0.503263887, 0.945699876, 1.38925652", \
            "0.0237760374, 0.0286437426, 0.0423366408, 0.0616360426, 0.0810865958, 0.136045725, 0.19130381, 0.347349451, 0.503759833, 0.946221146, 1.3878047", \
            "0.0262184075, 0.0302236459, 0.0426006173, 0.0618267753, 0.0812239078, 0.136074957, 0.191313952, 0.347484559, 0.503089251, 0.946600644, 1.38972702", \
            "0.0333565914, 0.0364242661, 0.0466795604, 0.0635397595, 0.0818284998, 0.13613228, 0.191059653, 0.347557437, 0.503678631, 0.94539874, 1.38844662", \
            "0.0407690046, 0.0444507666, 0.0531903426, 0.0679379275, 0.0846761882, 0.136787037, 0.191468696, 0.347576579, 0.503630526, 0.945546817, 1.38894119", \
            "0.0548373286, 0.0594081987, 0.0706938883, 0.0839250658, 0.0972880804, 0.142864308, 0.193705071, 0.347548387, 0.503640124, 0.946748309, 1.38927015", \
            "0.0672120051, 0.0727366657, 0.0857773991, 0.101235122, 0.114411865, 0.154467435, 0.200565711, 0.348837262, 0.503294677, 0.945889016, 1.38868025", \
            "0.0915162967, 0.0987799053, 0.116119126, 0.135824161, 0.152550181, 0.191726668, 0.230016946, 0.360856828, 0.507079925, 0.946916318, 1.38901658", \
            "0.11210891, 0.120726859, 0.141863134, 0.165829979, 0.185718398, 0.231249198, 0.26928467, 0.385612684, 0.52053423, 0.948000165, 1.38962678", \
            "0.151957108, 0.163788889, 0.192392512, 0.224367097, 0.250989318, 0.310181206, 0.357739606, 0.467076967, 0.58179502, 0.967114652, 1.39458372", \
            "0.186386775, 0.20031641, 0.235061545, 0.274168298, 0.306599199, 0.378395519, 0.435065613, 0.560852341, 0.665191851, 1.0131083, 1.41676143");
        }
        cell_fall (unripple_delay_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0276130316, 0.0313061346, 0.0415475379, 0.0558141917, 0.0699446307, 0.109808004, 0.149565249, 0.262182021, 0.374766149, 0.693957593, 1.01317747", \
            "0.031002088, 0.0347493149, 0.0451631437, 0.0595827628, 0.0738204855, 0.113845666, 0.15369093, 0.266412034, 0.378904292, 0.698075635, 1.01724604", \
            "0.0402327697, 0.0441429759, 0.0542878117, 0.0687919908, 0.0831592847, 0.123362826, 0.163294335, 0.276208249, 0.388811602, 0.708164663, 1.02734375", \
            "0.0480622623, 0.0530493302, 0.0652958508, 0.0799598832, 0.0942710343, 0.134549335, 0.174565271, 0.287505866, 0.400210476, 0.71967753, 1.03891599", \
            "0.0536384388, 0.0594982273, 0.0739360979, 0.0910148591, 0.10573877, 0.145958248, 0.185959282, 0.298996631, 0.411707321, 0.731184388, 1.05040904", \
            "0.0620036901, 0.069534665, 0.0881878722, 0.110073776, 0.128744932, 0.172645757, 0.212536468, 0.325522109, 0.438252516, 0.757762406, 1.07693865", \
            "0.0668706014, 0.0759907225, 0.0978816604, 0.12377861, 0.145823582, 0.197190236, 0.239497776, 0.352193991, 0.464914247, 0.784291773, 1.10344135", \
            "0.0712569935, 0.0831485394, 0.111303598, 0.144500289, 0.173499846, 0.239095842, 0.292900137, 0.414533543, 0.526897782, 0.846126135, 1.16512066", \
            "0.0705616298, 0.0844119438, 0.117893169, 0.157871467, 0.190818959, 0.269311272, 0.332220604, 0.473988601, 0.589468604, 0.908282875, 1.2271012", \
            "0.0597664661, 0.0774101349, 0.120178486, 0.170760506, 0.214112338, 0.315545802, 0.396968541, 0.577438911, 0.721553273, 1.05223998, 1.37025879", \
            "0.0415349235, 0.0618407103, 0.112884054, 0.172052217, 0.223632717, 0.342487945, 0.437341156, 0.652552483, 0.821872228, 1.19642509, 1.51479027");
        }
        fall_transition (unripple_delay_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0262690218, 0.0310303046, 0.0444786723, 0.0634635046, 0.0823371183, 0.135987521, 0.189622074, 0.341261289, 0.493573939, 0.923429274, 1.35526644", \
            "0.0259279768, 0.0308327445, 0.0444734789, 0.063450102, 0.0823321603, 0.13595882, 0.189560203, 0.341629419, 0.493310929, 0.923630692, 1.35360053", \
            "0.0287940989, 0.0328489912, 0.0450024958, 0.063257805, 0.0823277555, 0.136078038, 0.189678058, 0.341612229, 0.493109762, 0.924432456, 1.35399691", \
            "0.0351932585, 0.0397893705, 0.0501326801, 0.066329297, 0.0835993666, 0.135896529, 0.189691402, 0.341563945, 0.493430714, 0.924244723, 1.35501873", \
            "0.0405164875, 0.0452548672, 0.0576256262, 0.0722893213, 0.088014436, 0.13697935, 0.189534688, 0.341646086, 0.493532021, 0.924348713, 1.35444092", \
            "0.0524721111, 0.0579768237, 0.0717439911, 0.0888513218, 0.104003383, 0.146830657, 0.194337943, 0.341605735, 0.493021172, 0.924131415, 1.35339195", \
            "0.063292182, 0.0696045494, 0.0850300354, 0.103868119, 0.12044136, 0.162150499, 0.205531958, 0.344039581, 0.493107418, 0.92426338, 1.3538664", \
            "0.085127208, 0.0932875766, 0.112056279, 0.134813236, 0.154683045, 0.202048223, 0.243614367, 0.365047504, 0.502452376, 0.924099521, 1.35495204", \
            "0.104080251, 0.113475018, 0.135991511, 0.162287441, 0.184259646, 0.238482917, 0.283547916, 0.399889244, 0.525348774, 0.926972012, 1.35543508", \
            "0.14163565, 0.153757172, 0.182894954, 0.216165923, 0.24440334, 0.310911954, 0.365814659, 0.493888173, 0.608991249, 0.963994717, 1.36458092", \
            "0.175018733, 0.18902302, 0.223242277, 0.263133654, 0.296702045, 0.373873455, 0.43553703, 0.5830196, 0.704427726, 1.03519384, 1.40407517");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (unripple_power_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0213087122, 0.0213503271, 0.0214246907, 0.0214733686, 0.0215031545, 0.0215354283, 0.0215259426, 0.0214882955, 0.0214157245, 0.0211196331, 0.0207963407", \
            "0.0208414025, 0.0209187074, 0.0210728111, 0.0212065789, 0.0212795246, 0.0213831603, 0.021418692, 0.0214344337, 0.0213809328, 0.0211037817, 0.0207992866", \
            "0.0202483573, 0.0203231275, 0.0204945948, 0.0206690437, 0.0208155319, 0.0210641974, 0.0211695855, 0.0212776763, 0.0212627455, 0.0210354691, 0.0207350532", \
            "0.0198658057, 0.019896274, 0.0199940211, 0.0201367689, 0.0202545452, 0.0205065392, 0.0207027119, 0.02099011, 0.0210337216, 0.0209279359, 0.0206671359", \
            "0.0199059715, 0.0199054785, 0.0199262053, 0.0199362536, 0.0199255764, 0.0200431919, 0.0201841586, 0.0203926084, 0.0206562177, 0.0206403521, 0.0204779229", \
            "0.0202809925, 0.0202580905, 0.0202000795, 0.0201692458, 0.0201566103, 0.0200316563, 0.0200801853, 0.0201896027, 0.0202545717, 0.0204499852, 0.0202438998", \
            "0.0207619873, 0.020715006, 0.0206160394, 0.0205114651, 0.0204512019, 0.0203607969, 0.0201670124, 0.0201653912, 0.0202219353, 0.0200943322, 0.0201144386", \
            "0.022025609, 0.0219466922, 0.0217478586, 0.0215568102, 0.0213989012, 0.021101527, 0.0209354488, 0.0203991124, 0.0202008841, 0.0200315787, 0.0195670975", \
            "0.0234339057, 0.0233194115, 0.0230428381, 0.0227461273, 0.0225156466, 0.0220373274, 0.0217538741, 0.0212448325, 0.020613936, 0.0201892491, 0.0197187743");
        }
        fall_power (unripple_power_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.00300782433, 0.00307161589, 0.00317495544, 0.00324491991, 0.00328061641, 0.00332654986, 0.00334725255, 0.00336766462, 0.00337738056, 0.00338536455, 0.00338815513", \
            "0.00263158459, 0.00272668883, 0.00290816645, 0.00304715038, 0.00312479065, 0.00322859042, 0.0032758307, 0.00332769665, 0.00334886115, 0.00336989895, 0.00337727984", \
            "0.00214589322, 0.00225506166, 0.00248793716, 0.00269612446, 0.00283053592, 0.00303220881, 0.00312800326, 0.00324183667, 0.00328719158, 0.00333604206, 0.00335378655", \
            "0.00172111796, 0.00181155615, 0.00201682568, 0.00222827878, 0.00239119328, 0.00268277145, 0.0028455679, 0.00306427883, 0.00315789017, 0.00326311222, 0.00330308438", \
            "0.00146756897, 0.00151495857, 0.00164489642, 0.00180643624, 0.00194427496, 0.00222726371, 0.00242173402, 0.00274435261, 0.00291117907, 0.00311307543, 0.0031957451", \
            "0.00148211856, 0.00150695743, 0.00157974959, 0.00167460213, 0.00176756929, 0.00199820315, 0.00217578791, 0.00250232346, 0.00269816584, 0.00297022707, 0.00308941085", \
            "0.00161967957, 0.00162358315, 0.00164973522, 0.0017010793, 0.00175607935, 0.00191466412, 0.00206021247, 0.00235846609, 0.00255456295, 0.00285577848, 0.00300143437", \
            "0.00224647974, 0.0021943326, 0.00210650319, 0.00204599212, 0.00202407655, 0.00203376144, 0.0020836456, 0.00226181656, 0.00241188012, 0.00269759632, 0.00286092531", \
            "0.00318118281, 0.00307014131, 0.00284878901, 0.00266325799, 0.0025506314, 0.00240298147, 0.00235302952, 0.00237046655, 0.00245072329, 0.00265618864, 0.00280335767");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0404511143, 0.0440915324, 0.0541850337, 0.0681906779, 0.0820432409, 0.120970783, 0.159699825, 0.269205173, 0.378539297, 0.688464704, 0.998292019", \
            "0.0455891153, 0.0492973198, 0.0595490964, 0.0737092008, 0.0876579553, 0.126729303, 0.165545859, 0.275138506, 0.384525618, 0.694446878, 1.0042818", \
            "0.0585327157, 0.0622425881, 0.0725367664, 0.0868117104, 0.100863537, 0.140160148, 0.179103974, 0.288895172, 0.398373418, 0.708375651, 1.01826629", \
            "0.0890401087, 0.0933432206, 0.104223174, 0.118348212, 0.132364138, 0.171716202, 0.210748891, 0.320748382, 0.430335209, 0.740500766, 1.05047779", \
            "0.141558653, 0.148315691, 0.165383418, 0.185986768, 0.203853332, 0.246013346, 0.284896566, 0.394825347, 0.504440036, 0.81479797, 1.12479796", \
            "0.188154651, 0.197098031, 0.219730461, 0.247012833, 0.270593897, 0.32565367, 0.370565445, 0.480982834, 0.590462048, 0.900670512, 1.21064934", \
            "0.227660541, 0.238420375, 0.265703385, 0.298624576, 0.327085484, 0.393391569, 0.447173645, 0.567509492, 0.676957792, 0.986806819, 1.29671492", \
            "0.305260309, 0.319286233, 0.355077407, 0.398602383, 0.436375967, 0.524523702, 0.595873975, 0.753098556, 0.876370522, 1.18619803, 1.49569644", \
            "0.372744886, 0.389301419, 0.431812295, 0.48380951, 0.529159802, 0.635480086, 0.72160859, 0.91110254, 1.05859767, 1.38624878, 1.69533203");
        }
        rise_transition (unripple_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0329880666, 0.0378301939, 0.0515578458, 0.0710231741, 0.0904477783, 0.145634079, 0.200686612, 0.356817679, 0.513185573, 0.955732253, 1.39818215", \
            "0.0329944412, 0.0378598685, 0.0515894573, 0.0710063289, 0.0904198351, 0.145519154, 0.200651736, 0.356935753, 0.513150605, 0.954502155, 1.3970659", \
            "0.033253258, 0.0378707358, 0.0515991914, 0.0710971265, 0.090465196, 0.145559902, 0.200665161, 0.356431552, 0.513029424, 0.954411914, 1.39787434", \
            "0.043572369, 0.0470760383, 0.0578745447, 0.0745920002, 0.0921212945, 0.145772101, 0.200664649, 0.356974967, 0.513221119, 0.954502892, 1.39830316", \
            "0.0708198145, 0.0758939591, 0.088517949, 0.103688294, 0.116898492, 0.160010428, 0.207792433, 0.357039986, 0.512450073, 0.955852783, 1.397376", \
            "0.0964714265, 0.103102573, 0.11940889, 0.13832942, 0.154645798, 0.193842749, 0.234413634, 0.367842383, 0.515601001, 0.955607437, 1.39802619", \
            "0.118102975, 0.126322754, 0.145919956, 0.169181457, 0.18862876, 0.233121834, 0.271146638, 0.391506109, 0.528344577, 0.95637421, 1.39814717", \
            "0.160342125, 0.171380348, 0.198219597, 0.228579503, 0.254398875, 0.312880177, 0.35972768, 0.468070588, 0.585196036, 0.972007795, 1.40042699", \
            "0.19561287, 0.209224101, 0.241830498, 0.27980739, 0.311137162, 0.3818988, 0.437656893, 0.561689632, 0.667910264, 1.01692854, 1.41813833");
        }
        cell_fall (unripple_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0385362498, 0.0421959778, 0.0523652307, 0.0665756897, 0.0806819802, 0.120521805, 0.160277319, 0.272841003, 0.385419923, 0.704647897, 1.02364127", \
            "0.0424190664, 0.0461247521, 0.0564571456, 0.0708006215, 0.0849883918, 0.124962627, 0.164776309, 0.277427202, 0.389994055, 0.709194684, 1.0282174", \
            "0.0509338834, 0.0547429142, 0.0652176112, 0.0797280092, 0.0940309039, 0.134169055, 0.174065766, 0.286902049, 0.399556593, 0.718858696, 1.03806309", \
            "0.0653743435, 0.0703422957, 0.083149233, 0.0994445872, 0.11422945, 0.154707605, 0.194808878, 0.3077979, 0.420530569, 0.739945063, 1.05913518", \
            "0.083157943, 0.0906925794, 0.109441802, 0.131886897, 0.151457208, 0.199444609, 0.242017875, 0.355770714, 0.468826857, 0.788578847, 1.10787915", \
            "0.0912605542, 0.10128959, 0.126065132, 0.155334869, 0.180413253, 0.239322889, 0.289004234, 0.410475702, 0.524005956, 0.844378238, 1.1638425", \
            "0.0930040968, 0.105158639, 0.135120895, 0.170335815, 0.20038422, 0.270031973, 0.327194925, 0.461482571, 0.578860392, 0.899965629, 1.21987585", \
            "0.0850919439, 0.101285856, 0.141116741, 0.187807927, 0.227455547, 0.318714357, 0.392385296, 0.557561326, 0.693394164, 1.02719006, 1.3480485", \
            "0.0686715699, 0.0881605323, 0.135989691, 0.192019289, 0.239654617, 0.349108478, 0.437145233, 0.631898939, 0.787299076, 1.15110389, 1.47519738");
        }
        fall_transition (unripple_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0264705777, 0.0311856498, 0.0445161645, 0.0634687943, 0.0824049633, 0.135896319, 0.18952849, 0.341367858, 0.493564215, 0.924407194, 1.35492782", \
            "0.0265208694, 0.0312406153, 0.0446007814, 0.0634630341, 0.0823838005, 0.135907049, 0.189587847, 0.341632258, 0.493507765, 0.924386295, 1.35369119", \
            "0.0277344752, 0.032138892, 0.0448697939, 0.0635676518, 0.0824402493, 0.135911963, 0.189626541, 0.341538787, 0.493540334, 0.924335544, 1.35509614", \
            "0.0365351263, 0.0409000262, 0.0524270132, 0.0686450887, 0.085957077, 0.136767252, 0.189755742, 0.341321363, 0.493209265, 0.924412151, 1.3550745", \
            "0.0564747871, 0.0615473301, 0.0748381772, 0.0920847415, 0.108516426, 0.152729261, 0.199721872, 0.343407224, 0.493255085, 0.923683027, 1.35335644", \
            "0.0772164905, 0.0830761987, 0.0985683904, 0.118147251, 0.136117274, 0.182256774, 0.226303087, 0.357104035, 0.499572244, 0.924099782, 1.35389281", \
            "0.0959497761, 0.102857508, 0.120262035, 0.142172102, 0.16134423, 0.210894928, 0.25626741, 0.380839248, 0.514864966, 0.925810785, 1.35528103", \
            "0.134790328, 0.143297811, 0.16500938, 0.191200097, 0.214815167, 0.272164488, 0.321791905, 0.449768574, 0.571847984, 0.951706131, 1.36334359", \
            "0.169847161, 0.179649273, 0.204476541, 0.235252453, 0.262041274, 0.326401, 0.382673104, 0.518282062, 0.642255092, 0.99906649, 1.38950706");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (unripple_power_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0265024986, 0.0265087429, 0.0265184191, 0.0265209828, 0.0265101061, 0.0264663247, 0.0264277116, 0.0264548995, 0.0264389106, 0.0262111281, 0.0258947735", \
            "0.0262146601, 0.026233995, 0.0262769021, 0.026311647, 0.0263194084, 0.0262989674, 0.0262656925, 0.0263007111, 0.0262842779, 0.0260810983, 0.0257911451", \
            "0.0258232841, 0.0258542016, 0.0259183897, 0.0259747239, 0.0260194422, 0.0260777643, 0.0260732303, 0.0261541953, 0.0261474953, 0.0259876233, 0.0257581953", \
            "0.0255479036, 0.0255589988, 0.0256022717, 0.0256569407, 0.0256941016, 0.0257261039, 0.0257892783, 0.0259677451, 0.0260165259, 0.0258958048, 0.0256744096", \
            "0.0255842181, 0.0255843072, 0.0255775977, 0.0255464934, 0.0255319208, 0.0255002739, 0.0255001278, 0.0255706397, 0.025803833, 0.0257399375, 0.0255457497", \
            "0.0259897341, 0.0259580463, 0.0258962518, 0.0258441071, 0.0258022454, 0.025629764, 0.0255616302, 0.0255287189, 0.0255399211, 0.0256110502, 0.0254288807", \
            "0.0264671184, 0.0264240137, 0.0263184743, 0.0262052889, 0.0261327219, 0.0259487711, 0.0257347028, 0.0255834591, 0.0255455944, 0.0253886074, 0.0253225281", \
            "0.0277260382, 0.0276461823, 0.0274742286, 0.027258395, 0.0271074284, 0.0267833758, 0.0266020326, 0.0259215507, 0.0257448663, 0.0253526806, 0.0248651042", \
            "0.0291089752, 0.0290087061, 0.028763534, 0.0284897978, 0.028263705, 0.0277718931, 0.0274406708, 0.0268181092, 0.0261668853, 0.0256222113, 0.0251108581");
        }
        fall_power (unripple_power_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.00289991166, 0.00295491053, 0.00305337071, 0.00311853721, 0.00315178036, 0.00319419496, 0.00321404903, 0.00323291636, 0.00324233106, 0.00324969524, 0.0032527245", \
            "0.00254950219, 0.00263838332, 0.0028067859, 0.00293603345, 0.00300806562, 0.0031052926, 0.00314902616, 0.00319689772, 0.00321675063, 0.0032362673, 0.00324307923", \
            "0.00208107399, 0.00218220845, 0.00240453981, 0.00260042586, 0.00272661478, 0.00291818259, 0.00300828882, 0.00311516487, 0.0031581989, 0.00320398982, 0.00322108489", \
            "0.00167308691, 0.00175402075, 0.00195114265, 0.00214940887, 0.00230550173, 0.00258280932, 0.00273828649, 0.00294628735, 0.00303513186, 0.00313491169, 0.00317266082", \
            "0.00140353371, 0.00145573931, 0.00158949118, 0.00174500773, 0.0018768494, 0.00214556021, 0.00233077693, 0.00263942983, 0.00279800558, 0.00299143646, 0.00307026269", \
            "0.00136389893, 0.00139402964, 0.00147533357, 0.00158418981, 0.00168192015, 0.00191048003, 0.00208171151, 0.00239919565, 0.00258869044, 0.00285141978, 0.00296640835", \
            "0.00142920349, 0.00144403189, 0.00149044151, 0.00155975066, 0.00162700734, 0.0018056463, 0.00195304926, 0.00224878151, 0.00244213054, 0.0027365321, 0.00287865043", \
            "0.00184812305, 0.00182253717, 0.00178307071, 0.00176806531, 0.00177283105, 0.001831938, 0.00191188253, 0.00211774359, 0.00227730816, 0.00256975639, 0.00273387442", \
            "0.00255367922, 0.00248288635, 0.00234135788, 0.00222869825, 0.00216289095, 0.0020923092, 0.00208968756, 0.00217413753, 0.00228079212, 0.00251125762, 0.00266649166");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0466455941, 0.050451575, 0.0609221442, 0.0753174375, 0.0894374055, 0.128866183, 0.167888073, 0.277838452, 0.387422148, 0.697633781, 1.00759239", \
            "0.0520409164, 0.0559046604, 0.0664320594, 0.0809033779, 0.0950595888, 0.134547664, 0.173595219, 0.283575909, 0.393156276, 0.703367962, 1.01331796", \
            "0.0652896317, 0.0691690491, 0.0797663056, 0.0943042258, 0.108535551, 0.148129525, 0.187244715, 0.297310373, 0.406947325, 0.71719281, 1.02716557", \
            "0.0974978744, 0.101432712, 0.11175042, 0.126221236, 0.140446784, 0.180075106, 0.219239722, 0.329398749, 0.439096509, 0.749414106, 1.05945312", \
            "0.156911814, 0.16291152, 0.178326055, 0.197295272, 0.214024906, 0.254757597, 0.293822841, 0.403882711, 0.513548234, 0.823915719, 1.13398306", \
            "0.209797883, 0.217672165, 0.237909757, 0.262862353, 0.284792052, 0.336961029, 0.380238454, 0.490257072, 0.599776399, 0.909954707, 1.21997953", \
            "0.254620183, 0.264062187, 0.288352832, 0.318344988, 0.344738966, 0.407415591, 0.459121788, 0.576908702, 0.686374222, 0.996220535, 1.3060871", \
            "0.342063051, 0.354359198, 0.386279843, 0.425860937, 0.460791244, 0.543890358, 0.61225179, 0.765153404, 0.886232963, 1.19588466, 1.50521505", \
            "0.417554397, 0.4320437, 0.469982161, 0.517296034, 0.559283567, 0.659372463, 0.741911775, 0.925986924, 1.07076449, 1.3959607, 1.70517104");
        }
        rise_transition (unripple_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0410385047, 0.0459104588, 0.0596709511, 0.079159919, 0.0985723629, 0.153589606, 0.208714638, 0.36467451, 0.521321328, 0.964014275, 1.40534881", \
            "0.0411442064, 0.0460168365, 0.0597616443, 0.0791579965, 0.0985384245, 0.153606632, 0.208574732, 0.364896578, 0.52069646, 0.963414004, 1.40701776", \
            "0.0407493349, 0.0458028041, 0.0596661927, 0.0791691589, 0.0986184167, 0.153535435, 0.208733546, 0.365045744, 0.521059775, 0.963824653, 1.40633577", \
            "0.047765698, 0.0517132703, 0.0635978758, 0.0811093252, 0.0995134824, 0.153533271, 0.208551356, 0.364989316, 0.520934514, 0.962504012, 1.40566729", \
            "0.075031342, 0.0798085067, 0.091897065, 0.106650169, 0.12077497, 0.165503689, 0.214540821, 0.36501303, 0.520671893, 0.963377892, 1.40542584", \
            "0.101179934, 0.107359075, 0.122971928, 0.1412721, 0.157471838, 0.19707026, 0.238653655, 0.374587341, 0.522765739, 0.962943818, 1.40474817", \
            "0.123639391, 0.131555615, 0.15005999, 0.171865226, 0.191005371, 0.235756318, 0.273782999, 0.396061745, 0.535052819, 0.962791978, 1.40712573", \
            "0.168005686, 0.178200159, 0.203471317, 0.232692363, 0.257804153, 0.315132781, 0.36156566, 0.471624972, 0.59057027, 0.978855743, 1.4081496", \
            "0.204544286, 0.217314585, 0.248172968, 0.284597256, 0.315071487, 0.384108655, 0.440178784, 0.564336801, 0.66948186, 1.02301952, 1.42543383");
        }
        cell_fall (unripple_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0422348648, 0.0458786491, 0.0560273739, 0.0702233649, 0.0843269659, 0.12415579, 0.163884967, 0.276461219, 0.389033003, 0.708169592, 1.02710318", \
            "0.0461675037, 0.0498994177, 0.0601874524, 0.0744997083, 0.0886903971, 0.128621219, 0.168412115, 0.281058283, 0.393711815, 0.712900494, 1.03198748", \
            "0.0539689545, 0.0577206467, 0.0681706267, 0.0826572106, 0.0969282921, 0.137047986, 0.176931617, 0.289738699, 0.402431742, 0.721583246, 1.04070117", \
            "0.0672246221, 0.0715761564, 0.0832624632, 0.0987666771, 0.113337086, 0.153696475, 0.193758985, 0.306721812, 0.419420754, 0.738892133, 1.0580086", \
            "0.0849134624, 0.0909220707, 0.106253394, 0.125430384, 0.142908342, 0.188151677, 0.230120183, 0.343506924, 0.456470048, 0.77613043, 1.09549664", \
            "0.093962723, 0.101921913, 0.121840775, 0.145945936, 0.167076222, 0.219191146, 0.265672771, 0.385452192, 0.49861017, 0.818507503, 1.13788936", \
            "0.0965637421, 0.106280716, 0.130504857, 0.159406949, 0.184361153, 0.243919686, 0.295203949, 0.423388038, 0.54061886, 0.860816219, 1.18025047", \
            "0.0894381559, 0.102744004, 0.135684756, 0.174508803, 0.207671473, 0.284517501, 0.347711758, 0.49596011, 0.625641057, 0.957917427, 1.27800818", \
            "0.0721872212, 0.0886221739, 0.129106584, 0.17660515, 0.216937154, 0.309698178, 0.384529602, 0.554079629, 0.696564386, 1.05063664, 1.37508693");
        }
        fall_transition (unripple_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0264865216, 0.0311873431, 0.0445215242, 0.0634619058, 0.0823596645, 0.135935103, 0.189590723, 0.341588752, 0.493537376, 0.924308878, 1.35458185", \
            "0.0265381993, 0.0312476285, 0.0446067216, 0.0634421101, 0.0824023176, 0.136058461, 0.189658875, 0.34145927, 0.493525171, 0.924444843, 1.35518096", \
            "0.0270076793, 0.0315512836, 0.044736108, 0.0635297772, 0.0824712453, 0.136065901, 0.189689458, 0.341266902, 0.493417254, 0.923350784, 1.35354905", \
            "0.0325201249, 0.0369088524, 0.0491687586, 0.0665937834, 0.0845394487, 0.136535485, 0.18965475, 0.341655353, 0.493135256, 0.924349643, 1.35373661", \
            "0.0472655599, 0.0518133647, 0.0646124544, 0.0822971753, 0.0995118922, 0.147584779, 0.197046941, 0.343428741, 0.493505173, 0.924350878, 1.35524394", \
            "0.064868623, 0.0698448106, 0.0836546355, 0.101936408, 0.119220214, 0.167857189, 0.215654687, 0.353762579, 0.498650933, 0.923783753, 1.35522664", \
            "0.0814509733, 0.0872175393, 0.102188971, 0.121342059, 0.139787386, 0.188678697, 0.236618695, 0.370468007, 0.510236297, 0.926531604, 1.35369981", \
            "0.117550602, 0.124465787, 0.14234521, 0.164777774, 0.185229522, 0.23735365, 0.285555016, 0.419878919, 0.552062537, 0.947902276, 1.36227375", \
            "0.151821149, 0.159565341, 0.179670593, 0.204853811, 0.227229662, 0.2836857, 0.33468919, 0.470195785, 0.602529447, 0.983338305, 1.38637345");
        }
      }
    }
  }
}
