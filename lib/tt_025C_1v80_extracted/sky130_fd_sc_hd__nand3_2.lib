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
    unripple_inputs_hash : "c765f8b9df901f99daf87bcde9b6df3a437c2cfd131d1cfb1673b936c22bd374";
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
      capacitance : 0.00472865588;
      rise_capacitance : 0.00472916518;
      fall_capacitance : 0.00472814657;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!B&!C";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00580684017, -0.00572714818, -0.00564095715, -0.00555499174, -0.00544625398, -0.00534674165, -0.00525246139");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00830708998, 0.00831659426, 0.00832137142, 0.00831986248, 0.00831555235, 0.00831470086, 0.00831863356");
        }
      }
      internal_power () {
        when : "!B&C";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00570940643, -0.00563357199, -0.00555893211, -0.00547579967, -0.00536383329, -0.00526373794, -0.00516652886");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00830851329, 0.00831426349, 0.00831759148, 0.00831798899, 0.00831398512, 0.00831337286, 0.00831355738");
        }
      }
      internal_power () {
        when : "B&!C";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.000361883337, -0.000227704575, -0.000107391137, 7.55340796e-06, 0.000237006085, 0.000444336844, 0.000627903351");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00830795169, 0.00831263226, 0.00831741862, 0.0083170535, 0.00831404012, 0.00831250526, 0.00831367558");
        }
      }
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00480767715;
      rise_capacitance : 0.00485021746;
      fall_capacitance : 0.00476513685;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!A&!C";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.0074188912, -0.00742446009, -0.00742423597, -0.00742246474, -0.00742058658, -0.00741822141, -0.00741595703");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00757028604, 0.0077406284, 0.00789008281, 0.00800054252, 0.00818348714, 0.00835980159, 0.00853625947");
        }
      }
      internal_power () {
        when : "!A&C";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00733434164, -0.00733559337, -0.00733683422, -0.00733534463, -0.00733229393, -0.0073307537, -0.00732976132");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00735601353, 0.00735673013, 0.00735568639, 0.0073541092, 0.00735219719, 0.00734946451, 0.00734674265");
        }
      }
      internal_power () {
        when : "A&!C";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00737820897, -0.00738445351, -0.00737894819, -0.00737381926, -0.00737377422, -0.00737549099, -0.00737674565");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00737585694, 0.0073811162, 0.00738428279, 0.00738453161, 0.0074159101, 0.007492462, 0.0075763055");
        }
      }
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00471549322;
      rise_capacitance : 0.00476221728;
      fall_capacitance : 0.00466876916;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!A&!B";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00725979358, -0.0072631382, -0.00726207378, -0.00725886014, -0.00725586439, -0.0072550676, -0.00725414229");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00726513784, 0.00726669517, 0.00726779805, 0.00726767467, 0.007264047, 0.00726098865, 0.00725998499");
        }
      }
      internal_power () {
        when : "!A&B";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00724669575, -0.00725049583, -0.0072513564, -0.00725224965, -0.00724994985, -0.00724684107, -0.00724466944");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0072724673, 0.00727040034, 0.0072719975, 0.00727244605, 0.00726904644, 0.00726521925, 0.00726195752");
        }
      }
      internal_power () {
        when : "A&!B";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.007253983, -0.00725643607, -0.00725891078, -0.00725638099, -0.0072536107, -0.00725234878, -0.00725126623");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00726530257, 0.00726612648, 0.00726718009, 0.00726796952, 0.00726630947, 0.00726228232, 0.00725965848");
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
          values ("0.0142250434, 0.0144121638, 0.0147349835, 0.0149531342, 0.0150648059, 0.0151963257, 0.0152354979, 0.0152296031, 0.0151877195, 0.0149804474, 0.0147574051", \
            "0.0137389103, 0.0139264068, 0.0143225498, 0.0146525775, 0.0148419146, 0.0150953145, 0.0151979779, 0.0152701604, 0.0152570123, 0.0151179823, 0.0149568666", \
            "0.0132698874, 0.0134027558, 0.0137245162, 0.0140648415, 0.0143271357, 0.014743764, 0.0149358382, 0.0151360257, 0.0151832641, 0.0151194234, 0.0149858407", \
            "0.0130993761, 0.0131872414, 0.0134061877, 0.0136888696, 0.0139271266, 0.0143841399, 0.0146488871, 0.0149438352, 0.0150435619, 0.0150192531, 0.0149017621", \
            "0.0130559759, 0.0131217682, 0.0132878527, 0.0134793729, 0.0136751909, 0.0141260566, 0.0143901613, 0.0147694274, 0.014901959, 0.0149354125, 0.0148533478", \
            "0.013086871, 0.0131251025, 0.0132400282, 0.0133960601, 0.0134298815, 0.0137338091, 0.0140316612, 0.0144457181, 0.0146281217, 0.0147784474, 0.0147234577", \
            "0.0132148712, 0.0132240885, 0.0132860707, 0.0133910303, 0.0134625076, 0.0135666526, 0.0137594422, 0.014219183, 0.0144120683, 0.0146047864, 0.014592222", \
            "0.0136539662, 0.0136229543, 0.0135855946, 0.0135811224, 0.0136189769, 0.0136947773, 0.0136564549, 0.0138976594, 0.0141590309, 0.0143239382, 0.0143390394", \
            "0.0141859286, 0.0141201266, 0.0140067934, 0.0139274395, 0.0139009195, 0.0139425891, 0.013884922, 0.0138004213, 0.0140191559, 0.0141085887, 0.0141984011", \
            "0.0155924152, 0.0154654368, 0.0152141209, 0.014984403, 0.0148385887, 0.0145973802, 0.0145821598, 0.0142926524, 0.0140708916, 0.0142517231, 0.01393361", \
            "0.0171368527, 0.0169594974, 0.01657998, 0.0162177321, 0.015965165, 0.0155394186, 0.015345349, 0.0151724948, 0.0147234695, 0.0141574165, 0.014356243");
        }
        fall_power (unripple_power_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.00279033179, 0.00287206554, 0.0030083042, 0.00309983312, 0.00314765656, 0.00320851824, 0.00323562293, 0.00326307793, 0.00327648218, 0.00328753998, 0.00329181261", \
            "0.00235242942, 0.00246932292, 0.00269396491, 0.00286816065, 0.00296524707, 0.0030961215, 0.00315382939, 0.00321916133, 0.00324480704, 0.00327076449, 0.00328074847", \
            "0.00185211285, 0.00196004081, 0.0022237313, 0.00246576183, 0.00262370323, 0.00286533833, 0.00298029321, 0.00311741938, 0.00317222403, 0.00323125631, 0.00325325275", \
            "0.00161125199, 0.00170392275, 0.00192642248, 0.00216909271, 0.00234767865, 0.00264895998, 0.00281030038, 0.00301112379, 0.0030956045, 0.00318801772, 0.00322301626", \
            "0.00149851858, 0.00157707928, 0.00176548576, 0.00198238728, 0.00215486647, 0.00247986954, 0.0026648478, 0.00291620744, 0.00302494313, 0.00314752021, 0.00319467794", \
            "0.00144801708, 0.00148660488, 0.00160809587, 0.00176545845, 0.0019049259, 0.00220994319, 0.00241691541, 0.00273263617, 0.00288402461, 0.00306293637, 0.00313382669", \
            "0.00150843464, 0.00152480469, 0.00159090345, 0.00169727842, 0.00180047587, 0.00205518001, 0.0022512087, 0.00258912453, 0.00276794826, 0.00298918694, 0.00308048388", \
            "0.00183241217, 0.00181362457, 0.00177566915, 0.00178362642, 0.00181584725, 0.00194617043, 0.00207976411, 0.00238068933, 0.00257487123, 0.00285280859, 0.00297689094", \
            "0.00228803846, 0.00222565362, 0.00211387872, 0.00203661024, 0.00200541932, 0.00202102034, 0.00208447836, 0.00229434173, 0.00246997323, 0.00275660491, 0.00290021199", \
            "0.00357708015, 0.00344076215, 0.00316296898, 0.00291559953, 0.00275601381, 0.00252432458, 0.00243328391, 0.00240527327, 0.00246602276, 0.00267291528, 0.00280992961", \
            "0.00506127003, 0.00485363423, 0.00442313201, 0.00402267197, 0.00374473395, 0.00328511395, 0.00304280065, 0.00276831808, 0.0026960769, 0.00273825686, 0.00282708562");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.028079718, 0.0318825429, 0.042200483, 0.0563147254, 0.0702015449, 0.109098196, 0.147818513, 0.257353157, 0.366585254, 0.676780946, 0.986979886", \
            "0.0333146145, 0.0371011547, 0.0475169239, 0.0618318294, 0.0758417945, 0.115032976, 0.153854369, 0.263514063, 0.372951702, 0.683217304, 0.993258564", \
            "0.0467030852, 0.0503281422, 0.0605491622, 0.0748511382, 0.0889488676, 0.128393546, 0.167380355, 0.277301633, 0.386751582, 0.69684418, 1.00685366", \
            "0.0606249371, 0.0652910615, 0.0763549644, 0.0904419362, 0.104481453, 0.143984344, 0.183055042, 0.293137801, 0.402711493, 0.713196247, 1.02348033", \
            "0.0723082514, 0.0778519784, 0.0911897967, 0.106438517, 0.120341142, 0.159721262, 0.198764493, 0.309025729, 0.418542324, 0.729213099, 1.03924877", \
            "0.0948222004, 0.102176205, 0.119826009, 0.139879935, 0.156709702, 0.196573833, 0.235597467, 0.345826258, 0.455647751, 0.766248888, 1.07618826", \
            "0.113875876, 0.122786688, 0.144046592, 0.168119434, 0.188355986, 0.234040548, 0.272740806, 0.382962962, 0.492602883, 0.80327624, 1.1136329", \
            "0.150805721, 0.162582038, 0.190891857, 0.222927698, 0.249771744, 0.309784473, 0.357264359, 0.468860238, 0.57876559, 0.888829297, 1.19926173", \
            "0.182421198, 0.196562087, 0.230510443, 0.269267791, 0.301551906, 0.373807614, 0.430943231, 0.555612488, 0.665082338, 0.975413072, 1.28548907", \
            "0.24596215, 0.264138363, 0.308083083, 0.359103123, 0.402102641, 0.49800477, 0.574083657, 0.737474593, 0.863918223, 1.17546508, 1.48385331", \
            "0.302689568, 0.323897845, 0.37559045, 0.436344699, 0.487602684, 0.603315978, 0.694976267, 0.892618467, 1.04350136, 1.37441887, 1.6855441");
        }
        rise_transition (unripple_delay_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0237673301, 0.0285876596, 0.042247769, 0.0616775774, 0.0810927747, 0.136194291, 0.191302263, 0.347489941, 0.503262265, 0.945699583, 1.38925655", \
            "0.0237760378, 0.0286437322, 0.0423366419, 0.0616352851, 0.081086199, 0.136045895, 0.191303777, 0.347349028, 0.50375969, 0.946221191, 1.38780471", \
            "0.0262248283, 0.0302236269, 0.0426004945, 0.0618246529, 0.0812230541, 0.136075639, 0.191314054, 0.347484517, 0.503091365, 0.946599633, 1.38971293", \
            "0.0333566202, 0.0364245444, 0.0466796695, 0.0635399113, 0.0818285344, 0.136132501, 0.191059668, 0.347556777, 0.503678034, 0.945350415, 1.38849326", \
            "0.0407690097, 0.0444507827, 0.0531903994, 0.0679379223, 0.0846762013, 0.136826293, 0.191476418, 0.347576595, 0.503511465, 0.945506127, 1.38891001", \
            "0.0548373259, 0.0594082084, 0.0706938645, 0.0839249993, 0.0972867521, 0.142864301, 0.193675015, 0.347551951, 0.50369504, 0.946752858, 1.38925618", \
            "0.0672120139, 0.0727365165, 0.0857774124, 0.101235106, 0.114411859, 0.154467431, 0.200556156, 0.348838277, 0.503257184, 0.94588021, 1.38855335", \
            "0.0915170937, 0.098780089, 0.116118863, 0.13582415, 0.152550171, 0.191727986, 0.229971481, 0.360840865, 0.507494328, 0.946913829, 1.3889135", \
            "0.112108899, 0.12072703, 0.141863118, 0.165829966, 0.185718175, 0.231249106, 0.269284791, 0.385610881, 0.520534436, 0.948000398, 1.38962611", \
            "0.151957077, 0.163788904, 0.192392493, 0.224368833, 0.250989288, 0.310181125, 0.357736637, 0.467077799, 0.581806708, 0.967111011, 1.39458324", \
            "0.186386883, 0.200315903, 0.235061573, 0.274167904, 0.306599169, 0.37839554, 0.435063949, 0.560853868, 0.665173934, 1.01307645, 1.4127182");
        }
        cell_fall (unripple_delay_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0276130323, 0.031306135, 0.0415475479, 0.0558141929, 0.0699446304, 0.109808007, 0.149565221, 0.262182025, 0.374766109, 0.693957604, 1.01317747", \
            "0.0310019901, 0.0347493247, 0.0451631439, 0.0595827641, 0.0738204808, 0.113845825, 0.153690934, 0.266412046, 0.37890426, 0.698075958, 1.01724606", \
            "0.0402327611, 0.0441430475, 0.0542875688, 0.0687919946, 0.083159281, 0.123362828, 0.163294335, 0.276208261, 0.388811482, 0.708164607, 1.02734375", \
            "0.0480622635, 0.0530493312, 0.0652959406, 0.0799598825, 0.0942710347, 0.134549338, 0.174565244, 0.28750587, 0.400210648, 0.719677773, 1.03891616", \
            "0.0536385141, 0.0594982268, 0.0739364223, 0.0910148615, 0.105738771, 0.145958263, 0.185959368, 0.298996699, 0.411707465, 0.73118441, 1.05040897", \
            "0.0619891492, 0.0695329526, 0.0881876111, 0.110074414, 0.128745008, 0.172645756, 0.212536394, 0.325522208, 0.438252474, 0.757762422, 1.0769377", \
            "0.0668701193, 0.0759904041, 0.0978815144, 0.123778614, 0.145823589, 0.197190242, 0.239497775, 0.352193997, 0.464916657, 0.784292722, 1.10344151", \
            "0.0712569013, 0.0831491086, 0.11130344, 0.144499699, 0.173498563, 0.239096058, 0.292900019, 0.414533498, 0.526897773, 0.846126428, 1.16512067", \
            "0.0705620501, 0.08441328, 0.117893927, 0.157876234, 0.190818954, 0.269319535, 0.332220603, 0.473988423, 0.589469346, 0.908282887, 1.22709978", \
            "0.0597667457, 0.0774059706, 0.120178492, 0.170760494, 0.214112336, 0.315547644, 0.396970332, 0.577438862, 0.721553435, 1.05223923, 1.37026421", \
            "0.0415280133, 0.0618460291, 0.112880156, 0.172056643, 0.223632599, 0.342479273, 0.43733549, 0.652552863, 0.821871766, 1.19642512, 1.51479017");
        }
        fall_transition (unripple_delay_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0262690208, 0.0310303041, 0.0444786322, 0.0634635031, 0.082337108, 0.135987512, 0.189622241, 0.341261273, 0.493573836, 0.923429285, 1.35526645", \
            "0.0259273328, 0.0308327443, 0.0444734781, 0.0634501009, 0.0823321153, 0.135957783, 0.189560285, 0.341629391, 0.493310779, 0.923627901, 1.35360062", \
            "0.0287942821, 0.0328510671, 0.0450033656, 0.0632578094, 0.0823277629, 0.136078035, 0.18967806, 0.341612165, 0.493111014, 0.924432555, 1.35399673", \
            "0.0351932577, 0.0397893685, 0.0501324258, 0.066329287, 0.083599371, 0.135896523, 0.189691395, 0.341563939, 0.493431311, 0.924252797, 1.35502288", \
            "0.0405165326, 0.045254873, 0.0576275739, 0.0722893206, 0.0880145951, 0.1369793, 0.189534892, 0.341645867, 0.493532364, 0.924348515, 1.35443974", \
            "0.0524665106, 0.0579792495, 0.0717456393, 0.0888545118, 0.104003315, 0.146830542, 0.19433885, 0.341605494, 0.493020609, 0.924131589, 1.35340485", \
            "0.0632926419, 0.0696045394, 0.0850305036, 0.103868108, 0.120441255, 0.162150513, 0.205531054, 0.344039578, 0.493080273, 0.924267121, 1.35386482", \
            "0.0851271072, 0.0932872027, 0.112058468, 0.134812622, 0.154682376, 0.202049795, 0.243614705, 0.36504657, 0.502452328, 0.924103539, 1.35495198", \
            "0.10408069, 0.113475408, 0.135992988, 0.162288134, 0.184259663, 0.238491122, 0.283547485, 0.399889622, 0.52534005, 0.926972017, 1.35543644", \
            "0.141635688, 0.153756357, 0.18289494, 0.216165885, 0.244403255, 0.310911857, 0.365813229, 0.493887951, 0.608991306, 0.963991489, 1.36459377", \
            "0.175015772, 0.18901687, 0.223241327, 0.263135831, 0.296701974, 0.373870447, 0.43555276, 0.583019366, 0.704429807, 1.035193, 1.40407077");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (unripple_power_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0213087146, 0.021350328, 0.0214246918, 0.02147337, 0.0215031563, 0.0215354307, 0.0215259462, 0.0214883021, 0.0214157341, 0.0211196477, 0.0207963644", \
            "0.0208414034, 0.0209187085, 0.021072812, 0.0212065807, 0.0212795259, 0.0213831629, 0.0214186957, 0.0214344382, 0.0213809418, 0.0211037984, 0.0207993159", \
            "0.0202483582, 0.0203231285, 0.0204945964, 0.0206690461, 0.0208155339, 0.0210642015, 0.0211695894, 0.0212776827, 0.0212627551, 0.021035487, 0.0207350744", \
            "0.0198658063, 0.0198962883, 0.0199940219, 0.0201367647, 0.020254548, 0.0205065423, 0.0207027163, 0.0209901178, 0.021033732, 0.0209279548, 0.0206671616", \
            "0.0199059729, 0.0199054805, 0.0199262069, 0.0199362559, 0.0199255845, 0.0200431996, 0.0201841638, 0.0203926247, 0.02066751, 0.0206396314, 0.0204777977", \
            "0.0202809932, 0.0202580893, 0.0202000028, 0.0201692486, 0.0201566066, 0.0200316635, 0.0200801475, 0.0201895942, 0.0202552976, 0.0204496235, 0.0202506794", \
            "0.0207619891, 0.020715008, 0.0206160416, 0.0205114624, 0.0204512045, 0.0203608056, 0.0201670496, 0.0201655243, 0.020221946, 0.0200942553, 0.0201139047", \
            "0.0220256094, 0.0219466927, 0.0217478416, 0.0215568054, 0.0213988909, 0.0211015015, 0.0209354248, 0.0203991314, 0.020244588, 0.0200281996, 0.0195671143", \
            "0.0234339097, 0.0233194141, 0.0230428385, 0.0227457557, 0.0225155611, 0.0220374401, 0.0217538743, 0.0212448117, 0.0206138437, 0.0201892792, 0.0197222755");
        }
        fall_power (unripple_power_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.00300842878, 0.00307133591, 0.00317627691, 0.00324575534, 0.00328252877, 0.0033284761, 0.00334957954, 0.00336971177, 0.00337924836, 0.00338720407, 0.00339032189", \
            "0.00263221068, 0.00272848331, 0.00290894354, 0.00304881351, 0.00312583123, 0.00323033556, 0.00327745119, 0.00332949475, 0.00335002384, 0.00337122686, 0.00337853238", \
            "0.00214601328, 0.00225831668, 0.00248872033, 0.00269739759, 0.00283117226, 0.00303346072, 0.00312890975, 0.00324229645, 0.00328811685, 0.00333715507, 0.0033552569", \
            "0.00172032478, 0.00181088386, 0.00201670639, 0.00222807149, 0.00239217608, 0.0026834165, 0.00284578921, 0.00306524837, 0.00315896158, 0.00326365931, 0.00330399681", \
            "0.00146253922, 0.00151174771, 0.00164157015, 0.0018034838, 0.00194205323, 0.00222585681, 0.00242103679, 0.00274447386, 0.00291089809, 0.0031137849, 0.00319669811", \
            "0.00146601079, 0.00149299302, 0.0015677064, 0.00166532991, 0.00175944871, 0.00199453944, 0.00217201575, 0.00250000851, 0.00269687438, 0.00296956645, 0.00308949878", \
            "0.00158998043, 0.00159530113, 0.00162994497, 0.00168240472, 0.00174001279, 0.00190326216, 0.00205191235, 0.00235134689, 0.00255050181, 0.00285423036, 0.00300052037", \
            "0.00217853549, 0.00213223938, 0.00205207661, 0.002003524, 0.00198761536, 0.00200598103, 0.00206174172, 0.00224698368, 0.00240122079, 0.00269130956, 0.00285690695", \
            "0.00307391602, 0.002968782, 0.00276007467, 0.00259005639, 0.00248801542, 0.00235521771, 0.00231382218, 0.00234436655, 0.00243118472, 0.00264426863, 0.00279516492");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0404510732, 0.0440915343, 0.0541850359, 0.0681906809, 0.0820432447, 0.120970788, 0.159699831, 0.269205185, 0.378539315, 0.688464732, 0.998292059", \
            "0.0455891169, 0.0492973214, 0.0595490979, 0.0737092038, 0.0876579595, 0.126729308, 0.165545866, 0.275138514, 0.384525634, 0.694446908, 1.00428185", \
            "0.0585327178, 0.0622425913, 0.0725367693, 0.0868117144, 0.100863542, 0.140160155, 0.179103982, 0.288895184, 0.398373435, 0.708375683, 1.01826635", \
            "0.0890401192, 0.0933432232, 0.104223179, 0.118348217, 0.132364145, 0.171716209, 0.2107489, 0.320748397, 0.430335228, 0.740500795, 1.05047784", \
            "0.141558662, 0.1483157, 0.165383427, 0.185986778, 0.203853338, 0.246013351, 0.28489658, 0.394825356, 0.504439915, 0.814798543, 1.12479858", \
            "0.188154668, 0.197098027, 0.219730522, 0.247012846, 0.270593914, 0.325653691, 0.370565731, 0.480982836, 0.590462095, 0.90066963, 1.21065226", \
            "0.22766056, 0.238420395, 0.265703405, 0.298624656, 0.327085506, 0.393391594, 0.447173591, 0.567509518, 0.676957829, 0.986806959, 1.29671433", \
            "0.305260348, 0.319286273, 0.355077422, 0.398602336, 0.436376022, 0.524523758, 0.595873674, 0.753098427, 0.876370767, 1.18619643, 1.49569645", \
            "0.372744936, 0.389301449, 0.431812333, 0.483809606, 0.529159852, 0.635480026, 0.721608635, 0.91110252, 1.05859765, 1.38624886, 1.69533722");
        }
        rise_transition (unripple_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0329881646, 0.0378301932, 0.0515578461, 0.0710231734, 0.0904477779, 0.145634089, 0.200686624, 0.356817684, 0.513185577, 0.955732237, 1.39818213", \
            "0.0329944394, 0.0378598691, 0.0515894657, 0.0710063461, 0.0904198827, 0.145519185, 0.200651747, 0.356935899, 0.513150613, 0.954502139, 1.39706545", \
            "0.0332532585, 0.0378707352, 0.0515991979, 0.071097121, 0.0904651933, 0.145559818, 0.200665167, 0.356431523, 0.513029425, 0.95441194, 1.39787459", \
            "0.0435723541, 0.0470756492, 0.0578745542, 0.0745921422, 0.0921212849, 0.145772108, 0.200664632, 0.35697494, 0.513221126, 0.954503047, 1.39830317", \
            "0.0708198054, 0.075893946, 0.0885179399, 0.103688291, 0.116898465, 0.160010864, 0.207792377, 0.357040824, 0.513204936, 0.955846403, 1.39739423", \
            "0.0964714254, 0.103102488, 0.119409484, 0.138329381, 0.154645741, 0.193842652, 0.234407185, 0.367843373, 0.515614622, 0.955583041, 1.39834327", \
            "0.118102969, 0.126322737, 0.145919943, 0.169181519, 0.188628749, 0.23312201, 0.271140408, 0.391533542, 0.528344374, 0.956378774, 1.39810797", \
            "0.160342117, 0.171380442, 0.198219619, 0.228580473, 0.254398609, 0.312880175, 0.359733724, 0.468058549, 0.585065822, 0.971952397, 1.40042369", \
            "0.195612813, 0.209223985, 0.2418306, 0.279807847, 0.311137838, 0.381898928, 0.437656653, 0.561680777, 0.667911538, 1.01692643, 1.41837342");
        }
        cell_fall (unripple_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0390210689, 0.0426792922, 0.0528499044, 0.0670536583, 0.0811678145, 0.121001417, 0.16072967, 0.273380509, 0.385943001, 0.704925769, 1.02428455", \
            "0.0428962396, 0.0466211956, 0.0569532089, 0.0713015857, 0.0854889273, 0.125444302, 0.165277737, 0.277901012, 0.39055883, 0.709767854, 1.02881003", \
            "0.0514913168, 0.0553061914, 0.0657679197, 0.0802415372, 0.0945780894, 0.134715123, 0.174594983, 0.287441382, 0.400072027, 0.719354285, 1.0384892", \
            "0.0661320962, 0.0710505829, 0.0837789539, 0.10002874, 0.114787173, 0.155251075, 0.195325944, 0.308371306, 0.421134934, 0.740495944, 1.05954247", \
            "0.0842785885, 0.0917357402, 0.110324952, 0.132630938, 0.152143726, 0.200044606, 0.242546788, 0.356313652, 0.469337663, 0.789093964, 1.10832745", \
            "0.0926662417, 0.102600269, 0.127178572, 0.156272068, 0.181254533, 0.240085411, 0.289586809, 0.410990645, 0.524605954, 0.844859021, 1.16448172", \
            "0.0946231412, 0.106656712, 0.13638794, 0.171413612, 0.201327304, 0.270805222, 0.327891414, 0.462065037, 0.579337387, 0.900386066, 1.2203818", \
            "0.0868642962, 0.10296193, 0.142573056, 0.189042017, 0.228569283, 0.319613146, 0.393187958, 0.558183512, 0.693908394, 1.02765075, 1.34848734", \
            "0.0703557207, 0.0897698201, 0.137459488, 0.193351237, 0.240864287, 0.350103756, 0.438019916, 0.632659497, 0.787901467, 1.15168449, 1.47583685");
        }
        fall_transition (unripple_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0264670369, 0.0311867115, 0.0445281145, 0.0634371568, 0.0824040511, 0.136066274, 0.189659679, 0.341510756, 0.493536185, 0.923887085, 1.35533488", \
            "0.0265335979, 0.0312408553, 0.0445957668, 0.0634709904, 0.0823785039, 0.136053678, 0.189562778, 0.341441096, 0.49352221, 0.924416801, 1.35387587", \
            "0.0276235489, 0.0320199759, 0.0448608998, 0.0636179026, 0.0824114818, 0.135941006, 0.189678193, 0.341647129, 0.493564037, 0.923449545, 1.35521163", \
            "0.0361538029, 0.0405642343, 0.0522070846, 0.0685687323, 0.0858016, 0.136745325, 0.189578657, 0.341658271, 0.493541319, 0.923103922, 1.3547703", \
            "0.0556829809, 0.060907185, 0.0743340398, 0.0914620839, 0.108106815, 0.15261802, 0.19957476, 0.343336763, 0.493584618, 0.923751237, 1.35501245", \
            "0.0760265562, 0.0821273352, 0.0976673996, 0.117544667, 0.135362761, 0.181786803, 0.225761765, 0.357044169, 0.499425461, 0.92291611, 1.35535649", \
            "0.0946388587, 0.101582386, 0.119455937, 0.141040332, 0.160526813, 0.210490926, 0.256177356, 0.379777959, 0.513767974, 0.926553902, 1.35527269", \
            "0.133063703, 0.141767438, 0.163524683, 0.190170771, 0.213528841, 0.271317861, 0.320751054, 0.44938009, 0.571821012, 0.950893874, 1.36324844", \
            "0.168153331, 0.177986753, 0.203003335, 0.233959491, 0.260994755, 0.325840081, 0.38145723, 0.518043228, 0.642687998, 0.999238989, 1.38796437");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (unripple_power_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.026502502, 0.0265087461, 0.0265184197, 0.0265209846, 0.0265101085, 0.0264663286, 0.0264277163, 0.0264549047, 0.0264389304, 0.0262111489, 0.0258948039", \
            "0.0262146616, 0.0262339966, 0.0262769037, 0.0263116492, 0.026319411, 0.0262989704, 0.0262656971, 0.026300715, 0.0262842916, 0.0260810604, 0.0257911673", \
            "0.025823285, 0.0258542032, 0.0259183909, 0.0259747133, 0.0260194461, 0.0260777681, 0.0260732339, 0.0261541979, 0.0261475056, 0.0259876448, 0.0257582266", \
            "0.0255480925, 0.0255590009, 0.0256022739, 0.0256569462, 0.0256941048, 0.0257261067, 0.0257892843, 0.0259677507, 0.0260165363, 0.0258957966, 0.025674456", \
            "0.0255843101, 0.0255843083, 0.0255775999, 0.0255464956, 0.0255318835, 0.0255002729, 0.0255001366, 0.02557065, 0.0258038399, 0.0257399745, 0.0255457359", \
            "0.0259897369, 0.0259582986, 0.0258962376, 0.025844185, 0.025802249, 0.0256297722, 0.0255616339, 0.0255287398, 0.0255399528, 0.0256114352, 0.0254197364", \
            "0.0264671209, 0.0264240171, 0.0263183732, 0.0262052904, 0.0261327271, 0.0259487997, 0.025734711, 0.0255830353, 0.02554568, 0.0253880933, 0.0253361007", \
            "0.0277260435, 0.0276461852, 0.027474232, 0.0272583411, 0.0271074323, 0.026783277, 0.026602009, 0.0259226333, 0.0257448998, 0.025352717, 0.0248652276", \
            "0.0291089782, 0.0290087088, 0.0287635376, 0.0284898061, 0.0282636219, 0.0277706384, 0.0274405412, 0.0268182613, 0.0261691365, 0.0256224247, 0.025111198");
        }
        fall_power (unripple_power_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.00290070134, 0.00295951033, 0.00305542798, 0.00312160939, 0.00315566293, 0.00319679027, 0.00321704225, 0.0032358414, 0.00324489733, 0.00325209965, 0.00325487922", \
            "0.00255465469, 0.00264159803, 0.00281009834, 0.00293946674, 0.00301113074, 0.0031082543, 0.00315182277, 0.00319957187, 0.0032191732, 0.00323824092, 0.00324512382", \
            "0.00208284268, 0.00218619124, 0.00240673449, 0.00260393636, 0.00272977259, 0.00292033121, 0.00301026176, 0.00311736749, 0.00316041828, 0.00320623267, 0.00322285475", \
            "0.00167445159, 0.00175616795, 0.00195151899, 0.00215044167, 0.00230677485, 0.00258446421, 0.00273986033, 0.00294882799, 0.00303769246, 0.00313702092, 0.00317487957", \
            "0.00140415466, 0.00145730168, 0.00158744867, 0.00174515823, 0.00187428377, 0.00214546911, 0.00233131942, 0.00264031971, 0.00279926471, 0.00299327841, 0.00307220481", \
            "0.00135233644, 0.00138478174, 0.00146883035, 0.00158068978, 0.00167694222, 0.00190755955, 0.00208184409, 0.00239857081, 0.00258906241, 0.00285207649, 0.00296752609", \
            "0.00140500844, 0.00142332846, 0.00147270656, 0.00154519337, 0.00161337739, 0.00179595978, 0.00194830787, 0.00224496448, 0.00243938239, 0.00273634649, 0.00287847187", \
            "0.00177931159, 0.00175808375, 0.00172953575, 0.00172294032, 0.00173365813, 0.00180166089, 0.00188516908, 0.00210016833, 0.00226581596, 0.00256352226, 0.00272971266", \
            "0.002429132, 0.00236627167, 0.00224092774, 0.0021431105, 0.00208757347, 0.0020356956, 0.00204370252, 0.00214015147, 0.00225531355, 0.00249669385, 0.00265615776");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0466455465, 0.0504515752, 0.0609221444, 0.0753174498, 0.0894374088, 0.128866188, 0.16788808, 0.27783846, 0.387422159, 0.697633807, 1.00759243", \
            "0.0520409194, 0.0559046626, 0.0664320603, 0.0809033823, 0.0950595933, 0.134547667, 0.173595226, 0.283575913, 0.393156288, 0.703367868, 1.01331802", \
            "0.0652896516, 0.0691690612, 0.0797663155, 0.0943043354, 0.108535558, 0.148129532, 0.187244721, 0.297310385, 0.406947341, 0.717192833, 1.02716561", \
            "0.0974977777, 0.101432718, 0.111750425, 0.126221232, 0.140446791, 0.180075111, 0.219239731, 0.329398755, 0.439096522, 0.74941422, 1.05945318", \
            "0.156911544, 0.162911528, 0.178326064, 0.19729527, 0.214024922, 0.254757579, 0.293822857, 0.403882735, 0.513548229, 0.823915788, 1.13398306", \
            "0.209797896, 0.217672182, 0.23790978, 0.26286216, 0.284792064, 0.33696105, 0.380238467, 0.490257123, 0.599776428, 0.909957126, 1.21997061", \
            "0.254620202, 0.264062205, 0.28835292, 0.318345004, 0.344738989, 0.407415457, 0.459121818, 0.576904484, 0.686374107, 0.996219553, 1.30609588", \
            "0.342063072, 0.354359228, 0.386279878, 0.425861117, 0.46079126, 0.543890338, 0.612251844, 0.765162491, 0.88623299, 1.19588455, 1.50521558", \
            "0.41755449, 0.432043735, 0.469982198, 0.517296068, 0.559283909, 0.659371871, 0.741912089, 0.92598667, 1.07076462, 1.39596142, 1.70517163");
        }
        rise_transition (unripple_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0410385371, 0.0459105403, 0.0596710031, 0.079159904, 0.0985723606, 0.153589613, 0.208714633, 0.364674296, 0.521321256, 0.964014256, 1.4053487", \
            "0.0411442078, 0.046016837, 0.059761628, 0.0791579957, 0.0985384291, 0.153606596, 0.208574728, 0.364896307, 0.520696123, 0.963408799, 1.40701792", \
            "0.0407493294, 0.0458027898, 0.0596661081, 0.0791693423, 0.098618447, 0.153535437, 0.208733473, 0.365045614, 0.521059677, 0.963824589, 1.4063356", \
            "0.0477455318, 0.0517132683, 0.0635979778, 0.0811091308, 0.0995134208, 0.153533204, 0.208551293, 0.364989135, 0.520934334, 0.962500091, 1.40566546", \
            "0.0750338523, 0.0798084879, 0.091897063, 0.106650189, 0.120771999, 0.165503335, 0.214540914, 0.365013029, 0.520671367, 0.963379598, 1.40543093", \
            "0.101179926, 0.107359005, 0.122971798, 0.141274187, 0.157471866, 0.19707044, 0.23865309, 0.374587693, 0.522766228, 0.96299401, 1.40587925", \
            "0.12363938, 0.131555621, 0.150060897, 0.171865185, 0.191005341, 0.235755443, 0.273782972, 0.396292903, 0.535051755, 0.962816155, 1.40628589", \
            "0.168005692, 0.178200166, 0.203471248, 0.232691555, 0.257803605, 0.315131665, 0.361564946, 0.471618261, 0.59057084, 0.978844715, 1.40814671", \
            "0.204544524, 0.217314585, 0.248172891, 0.284597076, 0.315071567, 0.384093147, 0.440171267, 0.564320148, 0.669459236, 1.02300282, 1.42543859");
        }
        cell_fall (unripple_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0430935777, 0.0467417543, 0.0568910245, 0.07108783, 0.0851823189, 0.125004977, 0.164753761, 0.277299061, 0.38994336, 0.709119243, 1.02824179", \
            "0.0471151945, 0.0508118192, 0.0611051272, 0.0754186919, 0.089607808, 0.129564029, 0.169352388, 0.282018195, 0.394647607, 0.713843321, 1.03272398", \
            "0.0550065938, 0.0587640677, 0.0691991444, 0.0836632909, 0.0979464784, 0.138075284, 0.177983593, 0.290776774, 0.403455251, 0.722678829, 1.04182927", \
            "0.068615839, 0.0729366165, 0.0845351699, 0.0999636873, 0.114499381, 0.154862525, 0.194881027, 0.30790936, 0.420625204, 0.740064687, 1.05922145", \
            "0.0869766258, 0.0928826573, 0.10793422, 0.12695954, 0.144337406, 0.189451334, 0.23134479, 0.344762881, 0.457659132, 0.777308587, 1.09670503", \
            "0.0967087925, 0.104493185, 0.124054002, 0.14787402, 0.168817155, 0.220662547, 0.267092099, 0.386698844, 0.499756957, 0.819579991, 1.13912462", \
            "0.0998885602, 0.109387351, 0.133158597, 0.161641783, 0.186348599, 0.245568071, 0.296738083, 0.424720803, 0.54183636, 0.862208054, 1.18163051", \
            "0.0937298361, 0.10673882, 0.13907729, 0.177385841, 0.210210119, 0.286531876, 0.349457714, 0.497445569, 0.627006887, 0.959199289, 1.27911908", \
            "0.0770004699, 0.0931240323, 0.132956507, 0.179873946, 0.219859296, 0.311977164, 0.386614833, 0.555660469, 0.698093316, 1.05187604, 1.37636063");
        }
        fall_transition (unripple_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.026489916, 0.031186934, 0.0445298784, 0.0634681416, 0.0823537297, 0.135986327, 0.189560754, 0.34153675, 0.493530007, 0.924428281, 1.35383844", \
            "0.0265192017, 0.0312399591, 0.0446065898, 0.0634335976, 0.0823387315, 0.135975064, 0.189542933, 0.341640241, 0.493486152, 0.92390864, 1.35431475", \
            "0.0268814098, 0.0314690314, 0.0447107922, 0.0635974369, 0.082434582, 0.135991728, 0.18953824, 0.34133917, 0.493477989, 0.924485243, 1.3552608", \
            "0.0320940961, 0.0365686895, 0.0488566865, 0.0663207367, 0.0843689121, 0.136428773, 0.18963725, 0.341537726, 0.493100426, 0.924356109, 1.35532049", \
            "0.0462294046, 0.0507997055, 0.0636983175, 0.0815421864, 0.0987534618, 0.147342168, 0.196780565, 0.343076445, 0.49360708, 0.924434683, 1.35523369", \
            "0.0630709382, 0.0682182862, 0.0821914795, 0.100586064, 0.118392581, 0.167144907, 0.21500262, 0.353331879, 0.499075366, 0.923514319, 1.35337009", \
            "0.0792261033, 0.0850662344, 0.100358811, 0.120035373, 0.138354479, 0.187905244, 0.236111471, 0.370169683, 0.509918337, 0.927249241, 1.35502689", \
            "0.114240572, 0.121218242, 0.139584329, 0.162244061, 0.182736745, 0.235698764, 0.285038944, 0.419413042, 0.551669087, 0.947962069, 1.36350189", \
            "0.147494183, 0.155359853, 0.176176642, 0.201858353, 0.224717888, 0.281746514, 0.333026734, 0.469657932, 0.603555391, 0.981077503, 1.38558585");
        }
      }
    }
  }
}
