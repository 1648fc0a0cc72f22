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
  lu_table_template ("unripple_delay_8x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("unripple_power_8x7") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  cell ("sky130_fd_sc_hd__buf_1") {
    area : 3.7536;
    cell_leakage_power : 0.00275679342;
    leakage_power () {
      value : 0.0027567918;
      when : "!A";
    }
    leakage_power () {
      value : 0.00275679504;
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
      capacitance : 0.00223436879;
      rise_capacitance : 0.0022344866;
      fall_capacitance : 0.00223425097;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        related_pin : "A";
        rise_power (unripple_power_8x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
          values ("0.00540339743, 0.00554370751, 0.00574686581, 0.00590438707, 0.00593989393, 0.00585810933, 0.0055773961", \
            "0.0052193351, 0.00534944364, 0.00554495228, 0.0057158734, 0.00577693823, 0.00571315048, 0.00547059577", \
            "0.00490585313, 0.00501082934, 0.00517984868, 0.00537727192, 0.00548919328, 0.00546205147, 0.00529142792", \
            "0.00460983875, 0.00468723983, 0.00483119783, 0.00502492549, 0.00519761082, 0.00523990739, 0.00510822431", \
            "0.004501613, 0.00455396954, 0.00466374407, 0.00483164372, 0.00498263099, 0.00510469154, 0.00501758056", \
            "0.00479312892, 0.00483006167, 0.00488209276, 0.00500952528, 0.00522187694, 0.00522493764, 0.00525018408", \
            "0.00533775027, 0.00537651558, 0.0054138358, 0.00549965806, 0.00564541172, 0.00565389687, 0.0056930295", \
            "0.00598212572, 0.00600720178, 0.0060577023, 0.00611023453, 0.00621751018, 0.00642945751, 0.00599059624");
        }
        fall_power (unripple_power_8x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
          values ("0.0123816569, 0.012514948, 0.0126950554, 0.012828405, 0.0128890105, 0.0129143305, 0.0129236941", \
            "0.0121366013, 0.012265731, 0.0124396221, 0.0125788895, 0.0126423968, 0.0126686209, 0.0126788192", \
            "0.0118945139, 0.0120121732, 0.0121791411, 0.0123259507, 0.0124083357, 0.0124439033, 0.0124574601", \
            "0.0116728806, 0.0117740606, 0.0119361913, 0.0121155986, 0.0122442361, 0.0123105164, 0.012337291", \
            "0.0116279611, 0.0117071064, 0.011851213, 0.0120400435, 0.0122121865, 0.0123145838, 0.0123645844", \
            "0.0119363965, 0.01198708, 0.0121012008, 0.012277515, 0.0124720457, 0.0126163098, 0.0126913812", \
            "0.0124834011, 0.0125113458, 0.0125931298, 0.0127591563, 0.0129421425, 0.0131123821, 0.0132063045", \
            "0.0131083746, 0.0131197852, 0.0131763831, 0.0133228639, 0.0135060144, 0.0136816232, 0.0137879629");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_8x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
          values ("0.0536937284, 0.0617020774, 0.0808532019, 0.127034156, 0.241646568, 0.529856491, 1.25774088", \
            "0.0582621858, 0.0662350666, 0.0853080518, 0.131576112, 0.246241995, 0.534497646, 1.26230914", \
            "0.0689391146, 0.0767778635, 0.0957181995, 0.142058114, 0.256917298, 0.545600965, 1.2738529", \
            "0.087368577, 0.095294612, 0.114320502, 0.160639669, 0.275632867, 0.564566923, 1.29276275", \
            "0.110773931, 0.118934614, 0.13793293, 0.184358066, 0.299738288, 0.588764699, 1.31697337", \
            "0.133347589, 0.142706875, 0.162522726, 0.208645875, 0.324126564, 0.613120428, 1.34140584", \
            "0.138532118, 0.149638872, 0.171370651, 0.217873368, 0.332755191, 0.622209793, 1.35083661", \
            "0.133632513, 0.146015284, 0.170111328, 0.217780283, 0.332269494, 0.621468626, 1.34973342");
        }
        rise_transition (unripple_delay_8x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
          values ("0.0239056369, 0.0337044778, 0.0589864825, 0.123348729, 0.286159736, 0.698207733, 1.73965789", \
            "0.0239904586, 0.0337873769, 0.0590159162, 0.123406779, 0.286210814, 0.6982385, 1.73963418", \
            "0.0240466123, 0.0338426593, 0.059098571, 0.123375861, 0.286415595, 0.698551888, 1.73879041", \
            "0.0253072039, 0.0348313846, 0.0595765391, 0.12359046, 0.286419306, 0.698592886, 1.73797587", \
            "0.0282014063, 0.036982985, 0.0608008027, 0.124501422, 0.286866924, 0.69804856, 1.73873391", \
            "0.03586084, 0.0435120143, 0.0644626306, 0.125467568, 0.287908689, 0.698651957, 1.73989537", \
            "0.0437286219, 0.0513055746, 0.0704519646, 0.127549452, 0.288060724, 0.699199872, 1.74021254", \
            "0.0504766723, 0.058590657, 0.0767165457, 0.13066624, 0.288564692, 0.700227676, 1.74180684");
        }
        cell_fall (unripple_delay_8x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
          values ("0.0683554815, 0.0736252495, 0.0845957832, 0.107543368, 0.159683291, 0.288836163, 0.614691617", \
            "0.0732545896, 0.07853627, 0.0895123756, 0.112416445, 0.164559305, 0.293719688, 0.619565538", \
            "0.08629894, 0.0915372484, 0.102508722, 0.125453174, 0.17758288, 0.306704881, 0.632489631", \
            "0.117744346, 0.122979596, 0.134023542, 0.157078655, 0.209347079, 0.338521223, 0.664455142", \
            "0.175628694, 0.181789743, 0.194136302, 0.218777444, 0.272035977, 0.401221585, 0.727127999", \
            "0.268131428, 0.276120319, 0.291573069, 0.319460889, 0.37487685, 0.505292907, 0.831374725", \
            "0.34932015, 0.358895022, 0.376982925, 0.408856227, 0.466870569, 0.59734634, 0.924226837", \
            "0.419115324, 0.429733748, 0.449902477, 0.485102595, 0.546246973, 0.677246195, 1.00385943");
        }
        fall_transition (unripple_delay_8x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
          values ("0.0165433646, 0.0207574367, 0.0309348165, 0.05612576, 0.121449257, 0.29147862, 0.722569554", \
            "0.0166051009, 0.0209045703, 0.0311264655, 0.0561501033, 0.121483976, 0.291488293, 0.722556198", \
            "0.0166372085, 0.0209507709, 0.0312454213, 0.0562730393, 0.1214779, 0.291381084, 0.722752808", \
            "0.0171436139, 0.0214307019, 0.0315141204, 0.0564392803, 0.121502975, 0.29140759, 0.722838321", \
            "0.0223822951, 0.0264386026, 0.0360065465, 0.0597983138, 0.122905746, 0.291657066, 0.722645767", \
            "0.0320791795, 0.0366173677, 0.0459417439, 0.0680878333, 0.12779308, 0.293506013, 0.723566187", \
            "0.0401580752, 0.0454470563, 0.055590899, 0.0771342479, 0.132979622, 0.295808948, 0.724505298", \
            "0.0466654355, 0.0522399257, 0.0635433156, 0.0855592721, 0.13864627, 0.297446992, 0.725637553");
        }
      }
    }
  }
}
