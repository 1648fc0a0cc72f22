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
  lu_table_template ("unripple_delay_9x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("unripple_power_9x7") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  cell ("sky130_fd_sc_hd__buf_1") {
    area : 3.7536;
    cell_leakage_power : 0.0027908136;
    leakage_power () {
      value : 0.00279078732;
      when : "!A";
    }
    leakage_power () {
      value : 0.00279083988;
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
      capacitance : 0.0016404898;
      rise_capacitance : 0.00164045878;
      fall_capacitance : 0.00164052082;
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
        rise_power (unripple_power_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
          values ("0.00256127952, 0.00276034995, 0.00297907465, 0.00309281858, 0.0030932401, 0.00298557368, 0.00275024722", \
            "0.00236445489, 0.00253244619, 0.00274004998, 0.0028837399, 0.00291400851, 0.0028338717, 0.00261416165", \
            "0.00211095524, 0.00224339521, 0.00242459295, 0.00260631243, 0.00269183909, 0.00264943653, 0.00246218321", \
            "0.00194793582, 0.00204667591, 0.0021887375, 0.00236378681, 0.0025072795, 0.00251516996, 0.00236550578", \
            "0.00198463783, 0.0020462912, 0.00215560956, 0.0023263024, 0.0024389438, 0.00251304235, 0.00238603811", \
            "0.00216781737, 0.00222491706, 0.0023033589, 0.00243771218, 0.00257579677, 0.00262058993, 0.00256380576", \
            "0.00240610525, 0.00245612186, 0.00251881706, 0.00262983282, 0.00286934142, 0.00281095149, 0.00277771013", \
            "0.00306350047, 0.00309771103, 0.00314579303, 0.00323838258, 0.00338368212, 0.00344836312, 0.00331406641", \
            "0.00380258603, 0.00381740142, 0.00387477712, 0.00391553654, 0.00407664905, 0.00432502211, 0.0038829653");
        }
        fall_power (unripple_power_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
          values ("0.00774990073, 0.00794357275, 0.0081409617, 0.00824402303, 0.00828054712, 0.00829128534, 0.00829519303", \
            "0.00757691293, 0.00775778422, 0.00794799979, 0.00806042088, 0.00810261284, 0.00811621776, 0.00812071373", \
            "0.00740427307, 0.00756101627, 0.0077526416, 0.00789384548, 0.00796075523, 0.00798635583, 0.00799567729", \
            "0.00728566599, 0.00741010072, 0.00759642022, 0.00777534376, 0.00788532484, 0.00793463203, 0.00795646609", \
            "0.0073378579, 0.00742982692, 0.00759006121, 0.0077803453, 0.00793058099, 0.00801129229, 0.00804844195", \
            "0.00752663212, 0.0075929123, 0.00773259318, 0.00791653446, 0.00808483425, 0.00818630534, 0.0082351161", \
            "0.00776418631, 0.00781156114, 0.00793092039, 0.00810968914, 0.00828467296, 0.00840021598, 0.00845809821", \
            "0.00839458165, 0.00841415544, 0.00849918077, 0.00865845054, 0.00883641314, 0.0089727016, 0.00904799818", \
            "0.00909189416, 0.00908934959, 0.00914880328, 0.00929094989, 0.0094645862, 0.00961235617, 0.00969569643");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
          values ("0.0348577113, 0.0432115623, 0.0624351822, 0.108361571, 0.222729416, 0.510846725, 1.23837894", \
            "0.0394281406, 0.0476255219, 0.0667523205, 0.112859475, 0.227257866, 0.515555719, 1.2436575", \
            "0.0489495743, 0.057019327, 0.0760470096, 0.122266765, 0.236987535, 0.525234927, 1.25355921", \
            "0.0620158175, 0.0701947979, 0.0892765741, 0.135606133, 0.250584608, 0.539119889, 1.26754339", \
            "0.0768676779, 0.0855609265, 0.104566195, 0.150819934, 0.26600908, 0.554895035, 1.28330037", \
            "0.0835726724, 0.0932615616, 0.112695194, 0.158672694, 0.274054614, 0.563066773, 1.29075398", \
            "0.0849178202, 0.0957035101, 0.115898731, 0.161854717, 0.27708236, 0.565873028, 1.29435736", \
            "0.0778535584, 0.0909412575, 0.113534171, 0.159771286, 0.274633833, 0.563968433, 1.29216739", \
            "0.0630703131, 0.0779218311, 0.103299977, 0.150587954, 0.26532271, 0.554408704, 1.28252343");
        }
        rise_transition (unripple_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
          values ("0.0136433132, 0.0234701267, 0.0488991132, 0.113442223, 0.276575091, 0.688034763, 1.7294699", \
            "0.0136625572, 0.0235141586, 0.0488949878, 0.113337038, 0.276369864, 0.687843452, 1.72742085", \
            "0.0140282197, 0.0236912575, 0.048954788, 0.113323282, 0.276618883, 0.688235112, 1.7271393", \
            "0.0152331783, 0.0245767681, 0.049525549, 0.113671665, 0.276535522, 0.687972271, 1.72868344", \
            "0.0182936534, 0.0266955615, 0.0503181038, 0.114278257, 0.27711553, 0.688709273, 1.7293363", \
            "0.0218841552, 0.0297992719, 0.0516868267, 0.114499331, 0.277785363, 0.689721364, 1.7297735", \
            "0.0251523115, 0.0330136855, 0.0534692327, 0.114876903, 0.278140836, 0.690746397, 1.73000882", \
            "0.0315038656, 0.0399488889, 0.0588650657, 0.116567598, 0.278239021, 0.690241863, 1.72965694", \
            "0.0371563552, 0.0460609279, 0.064918536, 0.118982947, 0.27892693, 0.691799684, 1.73461987");
        }
        cell_fall (unripple_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
          values ("0.0446118332, 0.0499851727, 0.06041395, 0.0821816325, 0.133615959, 0.262613228, 0.588492324", \
            "0.0499003818, 0.0552367239, 0.0656584384, 0.087409854, 0.138854422, 0.267853685, 0.593790695", \
            "0.0634129702, 0.0687063937, 0.0791260117, 0.100933606, 0.152430542, 0.281522939, 0.607387619", \
            "0.0922902749, 0.097909774, 0.10879905, 0.130934736, 0.182537601, 0.311630217, 0.637555747", \
            "0.13953835, 0.146497343, 0.158715289, 0.182273069, 0.234957041, 0.364174571, 0.689984883", \
            "0.180610208, 0.188818105, 0.202775323, 0.227651251, 0.28071316, 0.410704392, 0.736480837", \
            "0.215308209, 0.224438971, 0.239958312, 0.266275199, 0.31989903, 0.449768466, 0.776088168", \
            "0.283682154, 0.294539253, 0.312882296, 0.342525635, 0.39774288, 0.527381038, 0.854095665", \
            "0.343946676, 0.356118386, 0.376659266, 0.409279181, 0.466529059, 0.596245448, 0.922589122");
        }
        fall_transition (unripple_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
          values ("0.0094244062, 0.0137092826, 0.0238316884, 0.049324316, 0.115812809, 0.286364118, 0.718933738", \
            "0.00943162968, 0.0137629535, 0.0239475929, 0.0493730971, 0.115830904, 0.286361247, 0.718808396", \
            "0.0094979665, 0.0138361552, 0.023967137, 0.0494044274, 0.115856765, 0.286445454, 0.718706268", \
            "0.0111456799, 0.0152755619, 0.0251166225, 0.0498751891, 0.115926028, 0.286350584, 0.718677762", \
            "0.015592465, 0.0196810354, 0.028848539, 0.0528220613, 0.117488976, 0.286686297, 0.719015727", \
            "0.0196839009, 0.0241913823, 0.0330728236, 0.055617184, 0.11906253, 0.287728009, 0.718537842", \
            "0.0230069586, 0.027873616, 0.0370764025, 0.0585970479, 0.120225954, 0.288510192, 0.71971014", \
            "0.029006638, 0.0347432538, 0.0448362694, 0.0653918108, 0.123336726, 0.289601236, 0.720462569", \
            "0.0338936042, 0.0402630755, 0.0511323249, 0.0716372652, 0.127050202, 0.290468441, 0.72127127");
        }
      }
    }
  }
}
