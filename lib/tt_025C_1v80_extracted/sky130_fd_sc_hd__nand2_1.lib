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
    unripple_inputs_hash : "7ec96bfee0edf61c1a097f403a196af08816c3949e97c9f7d5a8272f69a358c2";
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
      capacitance : 0.00248380734;
      rise_capacitance : 0.00248427936;
      fall_capacitance : 0.00248333532;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!B";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00353446006, -0.00350606898, -0.00347459288, -0.00344433542, -0.0034056309, -0.00336869221, -0.00333428808");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0043267769, 0.00433034461, 0.00433348339, 0.00433290575, 0.00433173229, 0.00433157331, 0.00433155013");
        }
      }
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00241552278;
      rise_capacitance : 0.00243466632;
      fall_capacitance : 0.00239637924;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!A";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00369725798, -0.00369928378, -0.00369992683, -0.00369812667, -0.00369651311, -0.00369585179, -0.00369546002");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00369063918, 0.0036947604, 0.00369785601, 0.00369952922, 0.00369880675, 0.00369706423, 0.00369647453");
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
          values ("0.00771824535, 0.00786747942, 0.007984533, 0.00805615876, 0.00815149124, 0.00819557698, 0.00823579179, 0.00824111236, 0.00821948831, 0.00817552842, 0.00804100062, 0.0079248091", \
            "0.00741713657, 0.00756740945, 0.00771180275, 0.00781486605, 0.00797488236, 0.00805709853, 0.00815401774, 0.00818730143, 0.00819851359, 0.00816928871, 0.00807588716, 0.00793676966", \
            "0.0071761632, 0.00727317437, 0.00739116251, 0.0074862479, 0.0076720667, 0.00779651123, 0.00796631283, 0.00804596401, 0.00810630189, 0.00811565024, 0.0080382521, 0.00794948543", \
            "0.00711716742, 0.00716699937, 0.00723739291, 0.00731594506, 0.00748697383, 0.00759124476, 0.00779884913, 0.00790176536, 0.00801196858, 0.00804468653, 0.00800177611, 0.00790238919", \
            "0.00711088264, 0.00715437098, 0.00719441179, 0.00723566085, 0.00737673936, 0.00749708597, 0.00766525988, 0.00778980309, 0.00793099703, 0.00796555139, 0.00794654923, 0.00786682119", \
            "0.00713725817, 0.00716797761, 0.00720308864, 0.00722881776, 0.00727730141, 0.00734563338, 0.00753736645, 0.00759406635, 0.00777261147, 0.00783722631, 0.00786456564, 0.00779842302", \
            "0.00720993889, 0.00721796392, 0.00724169832, 0.00726272894, 0.00728168084, 0.00730802987, 0.00745718996, 0.00757699193, 0.00765126032, 0.00773890712, 0.00778933733, 0.00773051702", \
            "0.00744274677, 0.00741769441, 0.00739859422, 0.00739704446, 0.00741551418, 0.00743658034, 0.00739828114, 0.00748376462, 0.00763020861, 0.00755161562, 0.00761984428, 0.00759557076", \
            "0.0077220559, 0.00767014649, 0.00762439173, 0.00759889044, 0.00756781693, 0.00757556072, 0.00751240511, 0.00751075072, 0.00766663579, 0.00765109615, 0.00753313248, 0.00752857953", \
            "0.00844903542, 0.00834796551, 0.00825123613, 0.00817857184, 0.0080491255, 0.00798103425, 0.00793159558, 0.00788801785, 0.00768747957, 0.00773998219, 0.00760821346, 0.00740879631", \
            "0.00924782667, 0.00909856973, 0.00895901774, 0.00884412621, 0.00864615313, 0.00851666439, 0.00834111486, 0.0082822409, 0.00792986301, 0.00784709077, 0.00808282467, 0.00752913238");
        }
        fall_power (unripple_power_11x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("6.24265713e-05, 0.000136544011, 0.000191703153, 0.000223827793, 0.000267082895, 0.000286967428, 0.000310227948, 0.000319608494, 0.000329528606, 0.000334663586, 0.000338437633, 0.000340095484", \
            "-0.000165875237, -6.120854e-05, 2.79364387e-05, 8.73350788e-05, 0.000173740568, 0.000216576712, 0.000267073074, 0.00028867143, 0.000312130386, 0.000321872159, 0.000331590826, 0.000335196882", \
            "-0.000423784477, -0.000321746104, -0.000214276533, -0.000134300865, -1.0734093e-06, 7.54117709e-05, 0.000176921914, 0.000222317284, 0.000272945704, 0.00029392118, 0.000315527471, 0.00032401682", \
            "-0.000548755783, -0.000460735786, -0.000365686701, -0.000289913442, -0.000140900877, -4.67447279e-05, 8.76193152e-05, 0.000154791321, 0.000231267094, 0.000263743317, 0.000298059694, 0.000311948627", \
            "-0.000600593194, -0.000533285552, -0.000450844921, -0.000381523167, -0.000240480406, -0.000139531372, 1.40824133e-05, 9.46924531e-05, 0.000193388207, 0.000235910973, 0.000281829172, 0.000300118301", \
            "-0.000624694163, -0.000585021642, -0.000534432302, -0.00048479501, -0.000369433171, -0.000278789989, -0.00011378551, -1.47227286e-05, 0.000117182126, 0.000178907598, 0.000247437899, 0.000275623265", \
            "-0.000586203512, -0.000570329933, -0.000541394094, -0.000510635462, -0.00042538079, -0.000349734453, -0.000197956069, -9.47217444e-05, 5.44027058e-05, 0.000130044606, 0.000216723289, 0.00025323215", \
            "-0.000404864474, -0.000429240946, -0.000439837772, -0.000442187995, -0.000421522243, -0.000383827569, -0.000282303048, -0.000197598238, -4.38312625e-05, 4.47440311e-05, 0.00015946292, 0.000210624468", \
            "-0.000157094766, -0.000212981544, -0.000258797721, -0.00028706652, -0.000320568776, -0.000321288233, -0.000276696002, -0.000220359187, -9.43939573e-05, -5.98166777e-06, 0.000117524662, 0.000178257282", \
            "0.000536162072, 0.000415140782, 0.000299668401, 0.00021798062, 7.62861989e-05, -8.66768671e-07, -8.92397042e-05, -0.000107916167, -7.78007904e-05, -2.86459839e-05, 7.79470103e-05, 0.000139399229", \
            "0.00132730077, 0.00114590214, 0.000972017179, 0.000841055368, 0.000602174056, 0.000450315511, 0.000237170297, 0.000140258414, 5.8698353e-05, 5.26930963e-05, 0.000100940537, 0.000146889258");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_11x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.0287901606, 0.0354588771, 0.0439126315, 0.0521672683, 0.0734828823, 0.0945883225, 0.149797081, 0.204760722, 0.349454434, 0.494062796, 0.875008072, 1.25561986", \
            "0.033802258, 0.0404496548, 0.0489603938, 0.0573152487, 0.0788640619, 0.100136167, 0.155522402, 0.210695576, 0.355516696, 0.500259794, 0.881108075, 1.26156524", \
            "0.0471505413, 0.0535118609, 0.0618599275, 0.0701622439, 0.0918225874, 0.113166129, 0.168855861, 0.224173117, 0.3691842, 0.514014302, 0.895007615, 1.2757254", \
            "0.0612989093, 0.0691167804, 0.0777147496, 0.0858673637, 0.107331504, 0.128720627, 0.184407827, 0.239711901, 0.385015279, 0.529958096, 0.910421616, 1.29187778", \
            "0.0731580572, 0.082496505, 0.0929417519, 0.102018946, 0.123226012, 0.144568987, 0.200124788, 0.255553, 0.400734749, 0.545688572, 0.926963758, 1.30794602", \
            "0.0960317432, 0.108421826, 0.122132641, 0.134057818, 0.160155515, 0.181638447, 0.237220234, 0.292486832, 0.43761365, 0.582572417, 0.963460257, 1.34503325", \
            "0.115208718, 0.130190716, 0.146878859, 0.161284911, 0.19232389, 0.218116086, 0.274350892, 0.329890905, 0.474736166, 0.619512791, 1.00088392, 1.38215872", \
            "0.152818431, 0.172577373, 0.19466243, 0.213635283, 0.255247621, 0.288793443, 0.359198944, 0.416142873, 0.561091603, 0.705490603, 1.08672724, 1.46781484", \
            "0.185017807, 0.208807371, 0.235335238, 0.258427767, 0.30806941, 0.349068906, 0.433619735, 0.500650938, 0.647220945, 0.79233111, 1.17243246, 1.55359792", \
            "0.249774243, 0.280299942, 0.314839436, 0.345002985, 0.411099222, 0.465540763, 0.577168603, 0.665446259, 0.845845183, 0.992249677, 1.37220138, 1.75218028", \
            "0.307724116, 0.34343705, 0.384029677, 0.419901856, 0.499036495, 0.564184976, 0.698499744, 0.805481931, 1.02198006, 1.19073679, 1.57296009, 1.952458");
        }
        rise_transition (unripple_delay_11x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.023969288, 0.0325220908, 0.0438326175, 0.0551168673, 0.0849344108, 0.114739328, 0.193069635, 0.271396244, 0.477603254, 0.684835807, 1.22836595, 1.77081337", \
            "0.0241177526, 0.0326654626, 0.0438935137, 0.0551243805, 0.084902078, 0.114729696, 0.192994488, 0.271679273, 0.478311018, 0.684704359, 1.22834293, 1.77156261", \
            "0.0263782892, 0.0337825918, 0.0444492953, 0.0555433737, 0.0850430237, 0.114741035, 0.193186829, 0.271705087, 0.478271767, 0.684915172, 1.22818153, 1.77064583", \
            "0.0335468973, 0.0393676917, 0.0482464117, 0.0579973743, 0.0859464195, 0.114854885, 0.193225331, 0.271248315, 0.477823946, 0.684619582, 1.22864379, 1.77203458", \
            "0.0409428089, 0.0470302478, 0.0546527593, 0.0630940042, 0.0884506421, 0.116553105, 0.193399015, 0.271462576, 0.477962672, 0.684271323, 1.2270354, 1.77192402", \
            "0.0547530336, 0.0628143538, 0.0720741781, 0.0800526129, 0.100877207, 0.12453065, 0.195697548, 0.271963171, 0.477696173, 0.684778541, 1.22863601, 1.77135379", \
            "0.0671122875, 0.0765588633, 0.08712024, 0.0962367067, 0.117247263, 0.138694343, 0.203224029, 0.276824891, 0.478208122, 0.684423928, 1.22889354, 1.77193437", \
            "0.0911138921, 0.103581352, 0.117434541, 0.129499338, 0.155667044, 0.178130871, 0.232189873, 0.295404365, 0.485471331, 0.68538196, 1.22754063, 1.77193832", \
            "0.111462627, 0.12707003, 0.143560878, 0.15827571, 0.189339609, 0.214817107, 0.270723159, 0.327372205, 0.501651497, 0.69317478, 1.2282363, 1.77260845", \
            "0.150595815, 0.171418243, 0.193916861, 0.213430973, 0.255175545, 0.288826769, 0.359486736, 0.418468071, 0.563722394, 0.732206669, 1.23420572, 1.77265765", \
            "0.184104176, 0.208537806, 0.236945279, 0.259642663, 0.311488344, 0.352616587, 0.4363579, 0.503969631, 0.647961382, 0.801500925, 1.27222659, 1.78225451");
        }
        cell_fall (unripple_delay_11x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.0223613607, 0.026999803, 0.0329537898, 0.0388298476, 0.0541511708, 0.0693752223, 0.109373981, 0.14931345, 0.254343533, 0.359445811, 0.636053092, 0.912688512", \
            "0.0263003281, 0.0310249403, 0.0370602791, 0.0430159251, 0.0584547433, 0.0737461077, 0.113825248, 0.153775738, 0.258879906, 0.363900761, 0.640560984, 0.917238535", \
            "0.035117752, 0.0407869408, 0.0471260771, 0.0531118356, 0.068638169, 0.0840175866, 0.124202787, 0.164247272, 0.269451855, 0.374548943, 0.651233315, 0.927841517", \
            "0.0416251341, 0.0489416415, 0.057233104, 0.0644447069, 0.0806860298, 0.0960844129, 0.136319931, 0.176373507, 0.281555635, 0.386713166, 0.663309945, 0.940100342", \
            "0.0460990165, 0.0548427957, 0.0646853173, 0.0732716568, 0.0923081, 0.108306148, 0.148565472, 0.188561429, 0.293853918, 0.398945875, 0.675714568, 0.952255925", \
            "0.0526945344, 0.0640498393, 0.0768351883, 0.0879230648, 0.112624488, 0.133096153, 0.176952884, 0.216976032, 0.322142444, 0.42726426, 0.70392499, 0.980372435", \
            "0.0560348071, 0.0696421926, 0.0850738288, 0.0981171439, 0.127506221, 0.151881317, 0.203437888, 0.245570379, 0.350751832, 0.455714297, 0.732357167, 1.00893742", \
            "0.0580323582, 0.0755704968, 0.0956185166, 0.112448611, 0.150621063, 0.18250263, 0.249572862, 0.303379165, 0.416745228, 0.521671598, 0.797816111, 1.07440554", \
            "0.0553757444, 0.0762073587, 0.0996370139, 0.120596874, 0.165386935, 0.203094979, 0.283232568, 0.347144573, 0.479979929, 0.587835814, 0.8637169, 1.13991505", \
            "0.0401809259, 0.0674794879, 0.0980806303, 0.124071537, 0.183704148, 0.232660626, 0.335472173, 0.419187234, 0.590737537, 0.726984994, 1.0165442, 1.29251546", \
            "0.0184136158, 0.0503701564, 0.0865432982, 0.117980984, 0.187796874, 0.246140457, 0.369071581, 0.468753064, 0.673327564, 0.834749732, 1.16719689, 1.44510524");
        }
        fall_transition (unripple_delay_11x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.0172763652, 0.0231178102, 0.0308183225, 0.0385640461, 0.0588609246, 0.0792620106, 0.132835251, 0.186364995, 0.326897921, 0.468141745, 0.839340689, 1.21067402", \
            "0.0173114964, 0.0231811247, 0.0309185936, 0.0386559419, 0.0589154447, 0.0792456701, 0.132793225, 0.1861253, 0.327006033, 0.46770504, 0.839292296, 1.21041112", \
            "0.0225881959, 0.0269428973, 0.0332011164, 0.0400567643, 0.0591703515, 0.0793033197, 0.132834279, 0.186353507, 0.32732148, 0.468182371, 0.839289079, 1.210403", \
            "0.0289702992, 0.0344080182, 0.040499538, 0.0461088529, 0.0626949822, 0.0810168569, 0.132835676, 0.186371327, 0.32707118, 0.468204299, 0.839060339, 1.21034787", \
            "0.0347246095, 0.0407246758, 0.047806754, 0.0541293652, 0.069114747, 0.08559132, 0.134227798, 0.186130658, 0.327344586, 0.468193467, 0.839477566, 1.21040548", \
            "0.0464902534, 0.0539043367, 0.0623635726, 0.069831572, 0.0873628651, 0.102277632, 0.144161246, 0.191285846, 0.327155382, 0.467905833, 0.839266765, 1.20918116", \
            "0.057021325, 0.0657152389, 0.0753946867, 0.0840794041, 0.10394616, 0.120794466, 0.159769685, 0.202429927, 0.330236646, 0.468233467, 0.83932316, 1.21043933", \
            "0.077798586, 0.0889846444, 0.101542517, 0.112317596, 0.136474705, 0.157140968, 0.203188609, 0.241912111, 0.351949981, 0.477925014, 0.839285905, 1.21046959", \
            "0.0959761359, 0.109426214, 0.124309749, 0.13714912, 0.165345222, 0.189223594, 0.241935835, 0.285547731, 0.387984245, 0.502565593, 0.842506527, 1.21045107", \
            "0.132598627, 0.150185007, 0.169524694, 0.186482958, 0.223050516, 0.253719062, 0.318349765, 0.372570584, 0.488546383, 0.588727837, 0.887708697, 1.2256805", \
            "0.16517184, 0.185765433, 0.208881301, 0.229403544, 0.273010635, 0.309387219, 0.384866766, 0.44823391, 0.580132352, 0.690506931, 0.963727827, 1.27317911");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (unripple_power_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.0103206798, 0.010348666, 0.0103721881, 0.0103891211, 0.0104147193, 0.0104248213, 0.0104274577, 0.0104187665, 0.010368372, 0.0102946643, 0.00986911618", \
            "0.0101182202, 0.0101678886, 0.0102153601, 0.0102492475, 0.0103028478, 0.0103313101, 0.0103570021, 0.010360141, 0.010329189, 0.0102723935, 0.00986585892", \
            "0.00991951112, 0.00995883982, 0.0100039738, 0.0100384198, 0.01012327, 0.010186573, 0.0102477262, 0.0102713214, 0.0102671868, 0.0102363465, 0.00988377157", \
            "0.00982897014, 0.00984148661, 0.00986297559, 0.00988485655, 0.00994346868, 0.00998892219, 0.0100784726, 0.0101481102, 0.0101796707, 0.0101531082, 0.00983554736", \
            "0.00985602605, 0.00986099718, 0.00986197517, 0.00985408897, 0.00988186424, 0.00991939381, 0.00997085877, 0.00999672169, 0.0101044142, 0.0100941633, 0.00979841094", \
            "0.00991387819, 0.00990887393, 0.00991050532, 0.00991091708, 0.00987941958, 0.00988905985, 0.00993586673, 0.0099598136, 0.0100386099, 0.0100363894, 0.00976072357", \
            "0.0101257337, 0.0101013321, 0.0100786327, 0.0100583743, 0.0100341307, 0.00998789407, 0.00994183631, 0.00995759155, 0.00991085185, 0.00988589819, 0.00969116217", \
            "0.0103799706, 0.010339941, 0.0103009887, 0.0102660674, 0.0102040824, 0.0101629981, 0.0100224782, 0.00998609798, 0.00993199904, 0.00984173626, 0.0096207885", \
            "0.0107072663, 0.010648542, 0.0105886415, 0.010533556, 0.0104326785, 0.0103654769, 0.0102562186, 0.0100960996, 0.0100056636, 0.00988610135, 0.00960577352", \
            "0.0110515857, 0.0109733679, 0.0109018106, 0.0108425348, 0.0107067673, 0.0106032488, 0.0104656123, 0.0103271712, 0.0100794976, 0.00999956266, 0.00959647883", \
            "0.0117936667, 0.0116927679, 0.0115789987, 0.0114846099, 0.0112966347, 0.011145821, 0.0108955907, 0.0107684666, 0.0103037125, 0.0101452771, 0.00937307979");
        }
        fall_power (unripple_power_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.000132993756, 0.000183700147, 0.000221294953, 0.000244182141, 0.000273726228, 0.000288056299, 0.000305070295, 0.000311891356, 0.000318978558, 0.000323015472, 0.000326901436", \
            "-4.93374524e-05, 2.92607928e-05, 9.53670799e-05, 0.000139327996, 0.000202861801, 0.000234384116, 0.00027208523, 0.000288033042, 0.000305428905, 0.000312706797, 0.000322534037", \
            "-0.0002778047, -0.000190593606, -0.000103575037, -4.0120056e-05, 6.48107027e-05, 0.000123909237, 0.00020123943, 0.00023571366, 0.00027436014, 0.000290224811, 0.00031336397", \
            "-0.000481285544, -0.000409312602, -0.000328178798, -0.000261229502, -0.000139345852, -5.67520802e-05, 6.76734996e-05, 0.000132508476, 0.000210452987, 0.000243660769, 0.000294348899", \
            "-0.000556978679, -0.000505380642, -0.000441848482, -0.000386448581, -0.000270624176, -0.000186385832, -4.50512488e-05, 3.70643167e-05, 0.000145524433, 0.000196056365, 0.000273485519", \
            "-0.000579467084, -0.000539923981, -0.000492850271, -0.000449532692, -0.000349941278, -0.000268513484, -0.000127150972, -3.7404916e-05, 8.93248764e-05, 0.000152517819, 0.000254017091", \
            "-0.000548287377, -0.000531111302, -0.000505973288, -0.000482115, -0.000420380529, -0.000363481463, -0.000237795595, -0.00014773777, -7.21387109e-06, 7.18124048e-05, 0.000215092251", \
            "-0.000446530055, -0.000451755607, -0.000449339439, -0.000440594992, -0.000409252724, -0.000374432262, -0.00028227648, -0.000205155764, -6.88416129e-05, 1.59097628e-05, 0.000183231326", \
            "-0.000273192301, -0.000302481704, -0.000325999558, -0.000337609646, -0.000340735204, -0.000329823125, -0.000280410328, -0.000222640508, -0.000102929043, -2.52511095e-05, 0.000154258452", \
            "-5.16464579e-05, -0.000109037803, -0.000158001881, -0.000189980283, -0.000231395512, -0.000244801873, -0.000235677017, -0.000204911709, -0.000112919066, -4.20201576e-05, 0.000134476047", \
            "0.000495101479, 0.000382863701, 0.000278014639, 0.000203849554, 8.08413038e-05, 1.45230933e-05, -6.31563769e-05, -8.48495031e-05, -6.49609878e-05, -2.5304766e-05, 0.000119681034");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.037753811, 0.0440964769, 0.0522989483, 0.0604120913, 0.081567919, 0.102593688, 0.157702605, 0.212706352, 0.357329431, 0.501890534, 1.26288125", \
            "0.0430603567, 0.0494713252, 0.0577415551, 0.065917083, 0.0871924394, 0.108279219, 0.163491076, 0.218529451, 0.363203231, 0.507805175, 1.26880178", \
            "0.0564030874, 0.0627754559, 0.071062569, 0.079254262, 0.100609649, 0.121774157, 0.177124772, 0.232247727, 0.37701465, 0.521652346, 1.28277468", \
            "0.086796815, 0.0943505924, 0.103188643, 0.111314077, 0.132550378, 0.153683672, 0.209026756, 0.264211468, 0.409128149, 0.553806249, 1.31506851", \
            "0.114693405, 0.124603864, 0.13614956, 0.146484886, 0.169937002, 0.191018693, 0.246244174, 0.30132091, 0.446210745, 0.590967093, 1.35231236", \
            "0.138311909, 0.150247082, 0.164133764, 0.176533885, 0.20455475, 0.228253328, 0.283711844, 0.338723786, 0.483448663, 0.628146593, 1.38954962", \
            "0.183992278, 0.19984397, 0.21830967, 0.234745856, 0.2717838, 0.302919158, 0.36953588, 0.42540626, 0.569791719, 0.714257395, 1.47540021", \
            "0.222843393, 0.241891443, 0.264121805, 0.284004795, 0.3287152, 0.36624177, 0.446128113, 0.510757252, 0.656578071, 0.800724029, 1.56155037", \
            "0.262794443, 0.284988155, 0.310924398, 0.334164578, 0.386608696, 0.430660316, 0.524245896, 0.599540459, 0.756752305, 0.900995354, 1.66084875", \
            "0.29949367, 0.324291692, 0.353450663, 0.379678215, 0.438952753, 0.488836212, 0.594856283, 0.67987982, 0.855487666, 1.00130555, 1.76053824", \
            "0.366546144, 0.395823772, 0.430402939, 0.46163406, 0.532660976, 0.592797483, 0.720719449, 0.8232851, 1.03387372, 1.19989597, 1.95987503");
        }
        rise_transition (unripple_delay_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.031684417, 0.0402752049, 0.0516333521, 0.0629841837, 0.0928775672, 0.122585942, 0.201002795, 0.279523302, 0.485632049, 0.691635217, 1.77802887", \
            "0.0317772077, 0.0403889951, 0.0517142579, 0.0630012422, 0.0928664754, 0.122690753, 0.201070849, 0.279434508, 0.485548639, 0.692194419, 1.77698191", \
            "0.0324070954, 0.0404887287, 0.0516918902, 0.0631312901, 0.092852021, 0.122585646, 0.201200764, 0.279555256, 0.485619299, 0.691598232, 1.77690624", \
            "0.0435075968, 0.0497234442, 0.058763336, 0.0683478294, 0.0951960168, 0.123546228, 0.20125471, 0.279535837, 0.486003277, 0.692616002, 1.7765432", \
            "0.0580454918, 0.0656021737, 0.0745157828, 0.0820168899, 0.10520342, 0.130486667, 0.202837238, 0.279783471, 0.485647612, 0.691489513, 1.77780971", \
            "0.0705368447, 0.0794064293, 0.0899407986, 0.0991375923, 0.120290361, 0.142215767, 0.209351902, 0.282427643, 0.485954508, 0.692093618, 1.77787513", \
            "0.0957280235, 0.10721746, 0.120794763, 0.132522081, 0.158383402, 0.180139515, 0.235629155, 0.300271776, 0.489910808, 0.692138614, 1.77674637", \
            "0.116890611, 0.131405103, 0.147674531, 0.160833383, 0.191612586, 0.2164627, 0.272869845, 0.329406431, 0.50419469, 0.696811867, 1.77951148", \
            "0.138749277, 0.155379988, 0.174238331, 0.190658488, 0.226876741, 0.256406916, 0.319910738, 0.373388182, 0.531495182, 0.714005846, 1.77765875", \
            "0.157849557, 0.177416642, 0.199156768, 0.217856573, 0.258716519, 0.292008019, 0.360950897, 0.420276793, 0.568458861, 0.739729163, 1.77700271", \
            "0.191823442, 0.215632901, 0.242153028, 0.264864017, 0.315290664, 0.355184802, 0.439575223, 0.506047606, 0.648877997, 0.804100968, 1.78471231");
        }
        cell_fall (unripple_delay_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.0265025776, 0.0310585846, 0.0369537792, 0.0427965401, 0.0580686091, 0.0732726152, 0.113241025, 0.153153904, 0.258172447, 0.363291754, 0.916231035", \
            "0.0305948431, 0.035234374, 0.0412137437, 0.0471095046, 0.0624761689, 0.0777369152, 0.117748422, 0.157698841, 0.26283048, 0.367863763, 0.921119112", \
            "0.0387366944, 0.0439094946, 0.0500721908, 0.0560353766, 0.0715308202, 0.0868742197, 0.12698086, 0.16701158, 0.272140205, 0.377217071, 0.930560411", \
            "0.0509564403, 0.0579727595, 0.0662042832, 0.07369434, 0.091473819, 0.107542745, 0.14791982, 0.188068253, 0.293355479, 0.398390736, 0.951646907", \
            "0.0592956977, 0.0684678347, 0.0790068185, 0.0882425271, 0.109632809, 0.128289649, 0.171770576, 0.212045319, 0.31759615, 0.422810494, 0.976190376", \
            "0.0643141909, 0.0754073812, 0.0880312677, 0.0991107314, 0.124094968, 0.145290507, 0.193270648, 0.235876563, 0.341768881, 0.447067247, 1.00061382", \
            "0.0690381993, 0.0839760157, 0.100819685, 0.115563123, 0.148167034, 0.175351287, 0.234042661, 0.283525148, 0.396941082, 0.502825485, 1.05701059", \
            "0.0683092414, 0.0865468372, 0.107068697, 0.124956126, 0.164301814, 0.196837204, 0.266113319, 0.322574998, 0.447713856, 0.558175986, 1.11297436", \
            "0.0635679078, 0.0851427453, 0.109416778, 0.130533137, 0.176854822, 0.214995734, 0.295317697, 0.360401416, 0.498962238, 0.6178828, 1.17755946", \
            "0.0561397641, 0.0807237385, 0.108331991, 0.132308165, 0.184964559, 0.228227884, 0.318829515, 0.391589731, 0.54409946, 0.67149915, 1.24198699", \
            "0.0364213621, 0.0661830882, 0.0996164289, 0.128628193, 0.192320961, 0.244679601, 0.353993634, 0.440863904, 0.620490711, 0.765437482, 1.36940288");
        }
        fall_transition (unripple_delay_11x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.0172896981, 0.0231200863, 0.0308315813, 0.0385594242, 0.0589167551, 0.0792667102, 0.132833068, 0.186283779, 0.327085212, 0.468254435, 1.20965023", \
            "0.0173210876, 0.0232106457, 0.0309114559, 0.0386465507, 0.0589161398, 0.0792359031, 0.132810127, 0.186355875, 0.327342464, 0.467908812, 1.21060254", \
            "0.0197536382, 0.0249185976, 0.0320067453, 0.0393318214, 0.0590626917, 0.0793026861, 0.132820413, 0.186341627, 0.327276767, 0.468183895, 1.21036401", \
            "0.0285929823, 0.0340081698, 0.0409246584, 0.0476694785, 0.0649493946, 0.0830139701, 0.133913807, 0.186420937, 0.327381818, 0.468093307, 1.21011275", \
            "0.038385934, 0.0443766427, 0.0518291793, 0.0589210959, 0.076582764, 0.0934872011, 0.139969414, 0.189915722, 0.327121799, 0.467982133, 1.2104335", \
            "0.0474384658, 0.0541598052, 0.0623397483, 0.0697613425, 0.0880674753, 0.105828007, 0.15008466, 0.196756705, 0.329817776, 0.467917554, 1.21041995", \
            "0.0662209584, 0.074540536, 0.0841314184, 0.0930477922, 0.113818499, 0.132698954, 0.178925883, 0.222789305, 0.343189371, 0.475722155, 1.21038873", \
            "0.083298248, 0.0928700327, 0.103930562, 0.113985082, 0.137288366, 0.157988552, 0.205523581, 0.251675333, 0.366154217, 0.491517322, 1.21008851", \
            "0.101771156, 0.11245379, 0.125159591, 0.136406331, 0.162296396, 0.184724947, 0.23701234, 0.283251655, 0.400745137, 0.516895813, 1.21288048", \
            "0.119148453, 0.130986473, 0.14494389, 0.157440456, 0.185863471, 0.21022166, 0.266394959, 0.31560816, 0.43389938, 0.548948632, 1.22320241", \
            "0.151712363, 0.165409409, 0.181576961, 0.195850265, 0.229360513, 0.257754791, 0.320201159, 0.374717436, 0.49779879, 0.615503396, 1.25343684");
        }
      }
    }
  }
}
