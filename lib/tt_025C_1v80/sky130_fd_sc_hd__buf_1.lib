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
    unripple_inputs_hash : "e0d203835b26b3ffdd5c0c810eff2754577d8f9e44acab343b98ec7f02c40f81";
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
      capacitance : 0.00164050591;
      rise_capacitance : 0.00164045878;
      fall_capacitance : 0.00164055303;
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
          values ("0.00256127967, 0.00276034997, 0.00297907538, 0.00309281951, 0.00309324133, 0.00298557678, 0.00274981645", \
            "0.00236445765, 0.00253244658, 0.00274004531, 0.00288373665, 0.00291400987, 0.00283614519, 0.00261089345", \
            "0.00211095541, 0.0022433955, 0.00242459304, 0.00260658037, 0.00269184208, 0.00265014979, 0.00246532423", \
            "0.0019479361, 0.00204667624, 0.00218873322, 0.00236378743, 0.00250728155, 0.00251514495, 0.00236773882", \
            "0.00198463849, 0.00204629338, 0.0021556101, 0.00232629317, 0.00243888875, 0.00251304527, 0.00241404008", \
            "0.00216781625, 0.00222491759, 0.00230336597, 0.00243773735, 0.00257573915, 0.0026205281, 0.00255853057", \
            "0.00240611084, 0.00245612226, 0.00251881442, 0.00262983403, 0.0028693447, 0.00281094531, 0.00277760491", \
            "0.003063501, 0.0030977109, 0.00314579423, 0.00323838327, 0.00338368415, 0.00344836806, 0.00331407742", \
            "0.00380257083, 0.00381740201, 0.00387477738, 0.00391554227, 0.00407665172, 0.00432502821, 0.00388306349");
        }
        fall_power (unripple_power_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
          values ("0.00774994842, 0.00794343964, 0.00814095993, 0.00824402163, 0.00828054957, 0.00829128665, 0.00829519514", \
            "0.00757696129, 0.00775760731, 0.00794783294, 0.0080604211, 0.00810261348, 0.00811621845, 0.00812071583", \
            "0.0074042733, 0.00756061623, 0.00775262187, 0.00789384668, 0.00796075582, 0.00798635703, 0.00799567953", \
            "0.00728566611, 0.00741011498, 0.00759642011, 0.00777534729, 0.00788531866, 0.00793463329, 0.0079564682", \
            "0.00733785973, 0.00742982744, 0.00759006419, 0.00778034597, 0.00793057796, 0.0080112935, 0.00804844445", \
            "0.00752663263, 0.00759291285, 0.00773259388, 0.00791653524, 0.00808483529, 0.00818630685, 0.00823511874", \
            "0.00776417866, 0.00781156142, 0.00793092118, 0.00810969012, 0.00828467404, 0.00840021754, 0.00845810094", \
            "0.00839513829, 0.00841415892, 0.00849918329, 0.00865845181, 0.0088364147, 0.0089726868, 0.00904800182", \
            "0.00909190794, 0.00908935623, 0.00914889007, 0.0092909507, 0.00946458828, 0.00961235812, 0.0096956995");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
          values ("0.0348577131, 0.043211555, 0.0624351831, 0.108361558, 0.222729418, 0.510846757, 1.23835541", \
            "0.0394280977, 0.0476255206, 0.0667521727, 0.11285949, 0.227257868, 0.515459445, 1.24373701", \
            "0.0489495748, 0.0570193278, 0.0760470102, 0.122260611, 0.236987555, 0.525178476, 1.25343047", \
            "0.0620158177, 0.0701947997, 0.0892766436, 0.135606136, 0.250584562, 0.539121796, 1.26754248", \
            "0.076867691, 0.0855609411, 0.104566197, 0.150820259, 0.266008747, 0.55489505, 1.28326688", \
            "0.0835727441, 0.0932615658, 0.11269517, 0.158672606, 0.274054145, 0.563068854, 1.29110752", \
            "0.0849177569, 0.0957035169, 0.115898673, 0.161854721, 0.277082357, 0.565873005, 1.29434238", \
            "0.0778535595, 0.0909411923, 0.11353404, 0.159771285, 0.274633849, 0.563968452, 1.29216755", \
            "0.0630698623, 0.0779218364, 0.103299664, 0.150587985, 0.265322719, 0.55440863, 1.28252362");
        }
        rise_transition (unripple_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
          values ("0.0136433091, 0.0234700951, 0.0488991007, 0.113442221, 0.276575083, 0.68803469, 1.7294501", \
            "0.0136624733, 0.0235141568, 0.0488945222, 0.113336891, 0.276369862, 0.688160821, 1.7274482", \
            "0.0140282187, 0.0236912568, 0.04895478, 0.113358256, 0.276618887, 0.688338465, 1.72788077", \
            "0.0152331779, 0.0245767668, 0.0495250675, 0.113671663, 0.276533039, 0.687965392, 1.72815192", \
            "0.0182936785, 0.0266956173, 0.0503181029, 0.114278426, 0.277115216, 0.688709235, 1.72942678", \
            "0.0218839001, 0.029799282, 0.0516867944, 0.114499355, 0.277784765, 0.689728737, 1.72869904", \
            "0.0251522966, 0.0330136901, 0.0534685211, 0.114876901, 0.278140855, 0.69074886, 1.73001796", \
            "0.0315039072, 0.0399489409, 0.0588683526, 0.116567583, 0.27823902, 0.690241841, 1.72965636", \
            "0.0371562283, 0.046060986, 0.0649199582, 0.118983041, 0.27892693, 0.691799889, 1.73460577");
        }
        cell_fall (unripple_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
          values ("0.0446102682, 0.0499836764, 0.0604139355, 0.0821815259, 0.133615863, 0.262613025, 0.588492318", \
            "0.0499001818, 0.055233647, 0.0656581833, 0.0874098318, 0.138854419, 0.267853541, 0.593790708", \
            "0.0634129707, 0.0687048547, 0.0791259633, 0.100933554, 0.152430537, 0.281522941, 0.607387633", \
            "0.09229029, 0.0979097517, 0.108799051, 0.130934677, 0.18253779, 0.311630166, 0.63755548", \
            "0.139538377, 0.146497347, 0.158715306, 0.182273072, 0.234957028, 0.364174641, 0.689984773", \
            "0.180610212, 0.188818068, 0.202775327, 0.227651256, 0.280713164, 0.410704397, 0.736480854", \
            "0.215308631, 0.224439033, 0.239958319, 0.266275205, 0.319899034, 0.449768465, 0.776088077", \
            "0.283723534, 0.294539135, 0.312882323, 0.342525637, 0.397742892, 0.527381302, 0.854094591", \
            "0.343946571, 0.3561182, 0.376652991, 0.40927895, 0.466529065, 0.596245465, 0.922589117");
        }
        fall_transition (unripple_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
          values ("0.00941139797, 0.0136894723, 0.0238317017, 0.0493231213, 0.115814739, 0.286364026, 0.718933708", \
            "0.00943291313, 0.0137527641, 0.0239562533, 0.0493730351, 0.115831012, 0.286361329, 0.718808761", \
            "0.0094979644, 0.0138251857, 0.0239696053, 0.0494052712, 0.115856834, 0.28644544, 0.718706321", \
            "0.0111456793, 0.0152782181, 0.0251166281, 0.0498737151, 0.115927003, 0.286350632, 0.718676394", \
            "0.0155925044, 0.0196810345, 0.0288485283, 0.0528220574, 0.117487555, 0.286686422, 0.719015905", \
            "0.019683896, 0.024191396, 0.033072822, 0.0556171822, 0.11906253, 0.287727998, 0.718537971", \
            "0.0230071249, 0.0278734788, 0.0370764002, 0.0585970457, 0.12022595, 0.288510196, 0.719710002", \
            "0.0289959226, 0.0347430849, 0.044836286, 0.0653918418, 0.12333672, 0.2896123, 0.720466904", \
            "0.0338940343, 0.0402634221, 0.0511220162, 0.071635682, 0.127050162, 0.290468437, 0.721271281");
        }
      }
    }
  }
}
