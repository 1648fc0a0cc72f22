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
  lu_table_template ("unripple_delay_12x12") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template ("unripple_delay_14x14") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
  }
  power_lut_template ("unripple_input_power_7") {
    variable_1 : input_transition_time;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("unripple_power_12x12") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  power_lut_template ("unripple_power_14x14") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536;
    unripple_inputs_hash : "70b604c7e3560abc329893edaf901d3c4f7e8f5fff2f0ce2d10ed4ce3b5b81fc";
    cell_leakage_power : 0.00148981336;
    leakage_power () {
      value : 6.198006e-05;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.00022489986;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.00021677106;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.00545560247;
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
      capacitance : 0.00205662963;
      rise_capacitance : 0.00205673106;
      fall_capacitance : 0.00205652821;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!B";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00332723828, -0.00330428109, -0.00327674119, -0.00325105949, -0.00322169046, -0.00319430151, -0.00316952939");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00376314606, 0.00376816651, 0.0037703126, 0.00376937459, 0.00376823611, 0.00376877857, 0.00377049448");
        }
      }
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00201071785;
      rise_capacitance : 0.00202959108;
      fall_capacitance : 0.00199184462;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!A";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00325282901, -0.00325398419, -0.00325204578, -0.00324997797, -0.00324888976, -0.0032482724, -0.00324762429");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00323371113, 0.00323817862, 0.00324358022, 0.00324471292, 0.00324356562, 0.0032436931, 0.00324363537");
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
        rise_power (unripple_power_14x14) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.00519452623, 0.00533606204, 0.00544306166, 0.00554687299, 0.00562083292, 0.00571806392, 0.00583518127, 0.00588514666, 0.00592845476, 0.00593524329, 0.00590577948, 0.00586576043, 0.0057459524, 0.00559750844", \
            "0.00497762771, 0.00507720345, 0.0051649118, 0.00526187497, 0.0053448941, 0.00547001219, 0.00565351399, 0.00574376146, 0.00584258075, 0.00587584635, 0.00588405417, 0.00586248981, 0.00575883758, 0.00562295721", \
            "0.00486657194, 0.00490892506, 0.00495279362, 0.00501142373, 0.0050702217, 0.00517832482, 0.00536592862, 0.00549515522, 0.00566559524, 0.00573631038, 0.00579670277, 0.00580469294, 0.005730248, 0.00562889332", \
            "0.00485442279, 0.00488790343, 0.00491704743, 0.00494431788, 0.00497123391, 0.00503673364, 0.00520318661, 0.00531071577, 0.00550806382, 0.00560403656, 0.00570904827, 0.00572798263, 0.00567304866, 0.00556952658", \
            "0.00486771439, 0.00489174695, 0.00491608443, 0.00494459668, 0.00496365319, 0.00499220552, 0.00510934422, 0.00522995189, 0.00538496448, 0.00550232681, 0.00562799205, 0.00567018033, 0.00563972994, 0.00555580611", \
            "0.00494161806, 0.00494544712, 0.00495382022, 0.00496984554, 0.00498649029, 0.0050134416, 0.00504111146, 0.00508846193, 0.00525312381, 0.00532225357, 0.00548600702, 0.00554960988, 0.00556337815, 0.00549076456", \
            "0.0050445149, 0.00503419023, 0.00503279337, 0.00503064978, 0.00503650709, 0.00506130411, 0.0050892895, 0.00507403254, 0.0051409741, 0.00527951251, 0.00537769966, 0.00544775711, 0.0054686617, 0.00543897436", \
            "0.00517942779, 0.00515692687, 0.005144886, 0.0051343354, 0.00512600398, 0.00512268125, 0.00515002439, 0.00513894201, 0.00512886754, 0.00519469363, 0.00528292805, 0.00536176447, 0.00540470047, 0.00537981211", \
            "0.00532784614, 0.00529403888, 0.00527063031, 0.00524954133, 0.00523612929, 0.00522084343, 0.00521368584, 0.0052244777, 0.00514789699, 0.00516177852, 0.00528804738, 0.00527566528, 0.00534573898, 0.00532096322", \
            "0.00564989064, 0.00559778702, 0.00556309055, 0.00551991592, 0.00548857436, 0.00544175129, 0.00538289326, 0.00536723084, 0.00531939994, 0.00522550578, 0.00524238005, 0.00526795212, 0.00523318452, 0.00521022017", \
            "0.00604825281, 0.00597508615, 0.00591835348, 0.00586025147, 0.00581419998, 0.00575195294, 0.00562477969, 0.00558079917, 0.00553042598, 0.00542330724, 0.00521365597, 0.00529139115, 0.00513197914, 0.00511577727", \
            "0.0064688457, 0.0063741406, 0.00629985455, 0.00622366283, 0.00616367778, 0.00607068085, 0.00590564883, 0.00581155385, 0.00572760863, 0.00566659858, 0.00533571828, 0.00524635203, 0.00517773738, 0.00506732798", \
            "0.00690667359, 0.00679221396, 0.00669934724, 0.00660409213, 0.00652873309, 0.00641063652, 0.00621271673, 0.00607050545, 0.00592147417, 0.00587813996, 0.00554641483, 0.00534300749, 0.00530555934, 0.00499687507", \
            "0.00735381614, 0.00721953789, 0.00711316097, 0.00700040754, 0.00691334103, 0.00677074062, 0.00652858824, 0.0063670891, 0.00615385455, 0.00606449645, 0.00575946776, 0.00540239476, 0.00539156585, 0.00507115449");
        }
        fall_power (unripple_power_14x14) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("-0.00115956179, -0.00106697404, -0.00100177416, -0.000942445493, -0.000902253921, -0.000852519517, -0.000794232277, -0.000770680363, -0.000745296474, -0.00073568485, -0.000725734729, -0.000720859018, -0.000717097855, -0.000715608723", \
            "-0.00139743716, -0.00129891246, -0.00122113589, -0.00114140118, -0.00108241156, -0.00100070489, -0.000890745981, -0.000841231659, -0.000786993543, -0.000765076233, -0.000742154756, -0.000732754026, -0.000723425741, -0.000719963331", \
            "-0.00158708275, -0.00151452471, -0.00145013887, -0.00137765308, -0.00131845433, -0.00121918305, -0.00106334922, -0.000977722242, -0.000874455205, -0.000827987102, -0.000779868798, -0.000759111674, -0.000738786429, -0.000730797135", \
            "-0.00164849175, -0.00159927946, -0.00155425867, -0.00149491698, -0.0014444327, -0.00135726893, -0.00119569956, -0.00109481592, -0.000957823683, -0.000891497722, -0.000818750682, -0.000786704065, -0.000754301008, -0.000742030523", \
            "-0.00166009571, -0.00162660898, -0.00159364695, -0.00155134862, -0.0015096851, -0.00143331421, -0.00128172661, -0.0011773189, -0.00102690805, -0.000947964975, -0.000853408065, -0.00081356934, -0.000771254766, -0.000753694925", \
            "-0.00162159221, -0.001609404, -0.00159630967, -0.00157366491, -0.00155253587, -0.00150693679, -0.00139349691, -0.00130180619, -0.00114226574, -0.0010473798, -0.000923874696, -0.000866326773, -0.000802010666, -0.000774774089", \
            "-0.00154352246, -0.0015469969, -0.00154693238, -0.00154074255, -0.00153081846, -0.00150662877, -0.00143237191, -0.00136058749, -0.00121279237, -0.00111848093, -0.000979481642, -0.000910430347, -0.00082932825, -0.000795756618", \
            "-0.00142802534, -0.00144692707, -0.00145812062, -0.00146764289, -0.00147036981, -0.00146559292, -0.00142939219, -0.00138104534, -0.00126101125, -0.00117076012, -0.00102816677, -0.000952036717, -0.000857315635, -0.000816489942", \
            "-0.00129386598, -0.00132647665, -0.00135070433, -0.00137066539, -0.00138509945, -0.00139974247, -0.00139501295, -0.00136968295, -0.0012806539, -0.00120209321, -0.00106450493, -0.000984230921, -0.00088159892, -0.00083411574", \
            "-0.000990335699, -0.00104873401, -0.00109359512, -0.00113754791, -0.00117129966, -0.0012172291, -0.00127379175, -0.0012883351, -0.00126246359, -0.00121436874, -0.00110052538, -0.00102206376, -0.00091547259, -0.000860741073", \
            "-0.000603528, -0.000687461977, -0.000752232153, -0.000822244698, -0.000876610302, -0.000956869775, -0.00107626609, -0.00113364787, -0.00117883846, -0.00117161116, -0.00110284699, -0.00103686677, -0.000937649621, -0.000882368242", \
            "-0.000187488424, -0.000295742047, -0.000380951635, -0.000474502086, -0.000548138375, -0.000661012531, -0.000837721065, -0.00093728618, -0.0010496672, -0.0010831352, -0.00106831938, -0.0010279409, -0.000942544603, -0.000890683568", \
            "0.000247135318, 0.000117571759, 1.20749473e-05, -0.000101922809, -0.000194638483, -0.000337864893, -0.000573532228, -0.000710744281, -0.000888835136, -0.000962618486, -0.00100651031, -0.000990527742, -0.000930602049, -0.000886376033", \
            "0.000696337489, 0.000546626519, 0.000423603342, 0.000290862939, 0.000180641132, 6.18732413e-06, -0.000282736056, -0.000460392918, -0.00070162525, -0.000816857178, -0.000921508487, -0.00093591765, -0.000904914637, -0.000873755363");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_14x14) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.0197685869, 0.0233711489, 0.0268340093, 0.0312509647, 0.0355463456, 0.0439070124, 0.0653136707, 0.086436986, 0.14162956, 0.196664032, 0.341283689, 0.486034317, 0.86683373, 1.24681034", \
            "0.0251461925, 0.0285668774, 0.0319337405, 0.0363206653, 0.0405893616, 0.0490450168, 0.0707033724, 0.0919835995, 0.147370677, 0.202502349, 0.347373286, 0.492076939, 0.872647827, 1.25362749", \
            "0.0378212666, 0.0419215901, 0.0454224563, 0.0495740452, 0.0537348332, 0.0621070753, 0.0837183852, 0.105040763, 0.160672393, 0.216053653, 0.361088376, 0.505644617, 0.886811819, 1.26754925", \
            "0.0490043245, 0.0543778799, 0.0590909819, 0.0645595887, 0.0694280891, 0.0779193656, 0.0994198659, 0.120708685, 0.176356534, 0.231744695, 0.376779204, 0.521794241, 0.902488744, 1.28335607", \
            "0.0584933307, 0.0649768418, 0.0705878464, 0.077183164, 0.0829589095, 0.0932290895, 0.115289229, 0.136580424, 0.192180849, 0.247545485, 0.392653723, 0.537602489, 0.918861684, 1.29963464", \
            "0.0767188551, 0.0852882362, 0.0927791089, 0.101520889, 0.109281855, 0.122774162, 0.151099845, 0.173759421, 0.22932707, 0.284380946, 0.429664207, 0.574560956, 0.955440865, 1.33678268", \
            "0.0920906493, 0.102496143, 0.111506949, 0.122126352, 0.131394643, 0.147677694, 0.181839884, 0.209076626, 0.266380682, 0.321702898, 0.466635503, 0.611468142, 0.992642906, 1.3739863", \
            "0.10801023, 0.12015081, 0.130816488, 0.143155623, 0.154198595, 0.173177698, 0.213359236, 0.244797937, 0.30969481, 0.364744362, 0.50976072, 0.654447069, 1.03578612, 1.4165234", \
            "0.122633287, 0.136211069, 0.148080245, 0.161959806, 0.174561737, 0.196118431, 0.241536585, 0.277236987, 0.35028384, 0.407962298, 0.553105686, 0.697548986, 1.0783968, 1.45940789", \
            "0.149558427, 0.165477283, 0.179680134, 0.196458096, 0.211300807, 0.237285405, 0.291703965, 0.33500081, 0.42282676, 0.491258008, 0.639393262, 0.783713914, 1.1645154, 1.54535909", \
            "0.178410768, 0.196336169, 0.212571422, 0.231849893, 0.248882507, 0.279080038, 0.343064824, 0.394213614, 0.496845926, 0.576691696, 0.739307581, 0.884046343, 1.26378636, 1.64390707", \
            "0.205229231, 0.225529232, 0.243120454, 0.264315378, 0.283534977, 0.317317257, 0.389521287, 0.446753347, 0.56361227, 0.654187892, 0.836983223, 0.983497343, 1.36428315, 1.74320682", \
            "0.231068849, 0.25297032, 0.272297272, 0.295379345, 0.316166262, 0.353718216, 0.432854661, 0.496103878, 0.625096231, 0.725397277, 0.926774117, 1.08412787, 1.46464394, 1.8439061", \
            "0.25615989, 0.279335323, 0.300167803, 0.325124811, 0.347778477, 0.388025218, 0.472889416, 0.541837155, 0.68298494, 0.791732599, 1.01127429, 1.18200841, 1.56327805, 1.94429416");
        }
        rise_transition (unripple_delay_14x14) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.0140165216, 0.0182973821, 0.022565419, 0.0282235082, 0.0338740046, 0.0451559166, 0.0750096577, 0.104675434, 0.183058353, 0.261719472, 0.467938213, 0.67409605, 1.21806427, 1.76274945", \
            "0.014015583, 0.0183664393, 0.0227278604, 0.0283549206, 0.0339056276, 0.0452044697, 0.0749005215, 0.104800888, 0.183186521, 0.261680897, 0.467904669, 0.674472613, 1.21892369, 1.76092977", \
            "0.0195383915, 0.0223115702, 0.0255106397, 0.0302081387, 0.0351710868, 0.0456292059, 0.0751873125, 0.104787668, 0.183034789, 0.26177246, 0.467917558, 0.674854799, 1.21814081, 1.76248543", \
            "0.0263057132, 0.0300286166, 0.0330297194, 0.0365912622, 0.040533743, 0.0495990556, 0.0763973724, 0.105228308, 0.183207968, 0.261741793, 0.468241068, 0.674258359, 1.21890183, 1.76158793", \
            "0.0320426371, 0.0362916244, 0.0400347133, 0.0445327955, 0.0481073812, 0.0557596128, 0.0797320477, 0.106907925, 0.18353462, 0.26169096, 0.468211197, 0.674920792, 1.21809872, 1.76261795", \
            "0.0435674324, 0.0489306293, 0.0537224904, 0.0593237705, 0.0643130185, 0.0731074914, 0.0935549142, 0.11663498, 0.186064148, 0.262482602, 0.468100247, 0.674934904, 1.21844088, 1.76247834", \
            "0.0534866556, 0.0599129366, 0.0657354521, 0.0721564033, 0.0781933251, 0.0889090468, 0.111033724, 0.130973611, 0.194199478, 0.266066473, 0.468175402, 0.674604488, 1.21889568, 1.76109973", \
            "0.0633985631, 0.0711994445, 0.0781333512, 0.0861260638, 0.0927097379, 0.104960706, 0.130971646, 0.151984372, 0.208432694, 0.273905063, 0.469989675, 0.675048757, 1.21776386, 1.7615043", \
            "0.0725581453, 0.0813275507, 0.0891243655, 0.0979165433, 0.105683086, 0.119198265, 0.14806421, 0.171765904, 0.225320763, 0.287342648, 0.473149825, 0.675522312, 1.21811958, 1.76146979", \
            "0.088675611, 0.0994583034, 0.108987584, 0.119918595, 0.129452662, 0.146057329, 0.179831474, 0.207439594, 0.265103911, 0.319639002, 0.48910067, 0.680846672, 1.21901839, 1.7628534", \
            "0.105308817, 0.117837221, 0.128981025, 0.141796008, 0.153224354, 0.17268376, 0.212512592, 0.244379139, 0.30979614, 0.363148598, 0.517106808, 0.69882891, 1.21880515, 1.76302196", \
            "0.120995882, 0.134873891, 0.146930454, 0.161374404, 0.174579661, 0.196851738, 0.243124418, 0.278763246, 0.352228703, 0.410522467, 0.554395297, 0.723009186, 1.22860458, 1.76356236", \
            "0.1354507, 0.150511388, 0.164042988, 0.180045058, 0.193865252, 0.219527338, 0.270373444, 0.309783879, 0.391301024, 0.454435596, 0.597097042, 0.754466513, 1.23757265, 1.7659507", \
            "0.149664402, 0.165584709, 0.179710083, 0.197237134, 0.213111356, 0.240205998, 0.29584466, 0.340108324, 0.427645126, 0.496366201, 0.643591514, 0.790635969, 1.25729784, 1.77491093");
        }
        cell_fall (unripple_delay_14x14) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.0159686831, 0.0184671191, 0.0208788633, 0.0239614477, 0.0269832974, 0.0329219896, 0.0482878852, 0.0635249898, 0.103500445, 0.143456926, 0.248466768, 0.353567641, 0.630021736, 0.906622133", \
            "0.0199243995, 0.0224177716, 0.0248454345, 0.027990861, 0.0310524344, 0.037069781, 0.052577485, 0.0678967664, 0.107958896, 0.147922358, 0.253073077, 0.358152254, 0.634726139, 0.911379667", \
            "0.0261890291, 0.0299773401, 0.0333978743, 0.0373665171, 0.0409131326, 0.0472084202, 0.0628212594, 0.0781992009, 0.118363129, 0.158399115, 0.263606431, 0.368714071, 0.645237887, 0.921979921", \
            "0.0303094121, 0.0352237363, 0.0396323105, 0.0446305646, 0.0492083627, 0.0573812704, 0.0749372348, 0.0903226323, 0.130494188, 0.170546195, 0.275745793, 0.380930922, 0.657603837, 0.934207806", \
            "0.0328601191, 0.0386982626, 0.0437937576, 0.0499037382, 0.0553123246, 0.0649637095, 0.085828219, 0.102671212, 0.142740544, 0.182779666, 0.288039822, 0.393178692, 0.669786025, 0.946429474", \
            "0.0355260612, 0.0432355602, 0.0498814405, 0.0579182313, 0.0648238045, 0.0773392054, 0.104370483, 0.125681322, 0.171428245, 0.211236249, 0.316340726, 0.421446173, 0.698013079, 0.974508707", \
            "0.0359509491, 0.0449239308, 0.0528462912, 0.0622618239, 0.0708151876, 0.085950534, 0.117422631, 0.143272361, 0.196825751, 0.24013527, 0.345027316, 0.449890908, 0.726482823, 1.00307822", \
            "0.0344644732, 0.0450863035, 0.0542197243, 0.0650730558, 0.0748673901, 0.0924100075, 0.129579116, 0.158801818, 0.220608657, 0.2703066, 0.378109716, 0.482795324, 0.759214113, 1.03560015", \
            "0.031791931, 0.0436370088, 0.0541108258, 0.0661871063, 0.0772285624, 0.0966488645, 0.138551979, 0.171439682, 0.241120779, 0.296100636, 0.411413545, 0.516056344, 0.792138445, 1.06861279", \
            "0.0243030686, 0.0383006365, 0.0506893808, 0.0651487932, 0.0785707414, 0.101915515, 0.150938373, 0.191244989, 0.272773549, 0.339296302, 0.473499047, 0.582575582, 0.85824966, 1.13429913", \
            "0.0135424917, 0.0296244919, 0.0439118878, 0.0606570454, 0.0759218367, 0.102291638, 0.159689142, 0.206504052, 0.301168611, 0.377758616, 0.532124416, 0.65599301, 0.935051429, 1.21057113", \
            "0.00099195696, 0.0188593645, 0.034736279, 0.0531180299, 0.0699806137, 0.100140168, 0.164303686, 0.215946062, 0.323753322, 0.40796456, 0.583040038, 0.721125026, 1.01152475, 1.28708145", \
            "-0.0129544841, 0.00638818964, 0.0241546874, 0.0442868781, 0.0626822314, 0.0956650622, 0.166470696, 0.222653693, 0.341268206, 0.433994516, 0.626788715, 0.775165452, 1.08892816, 1.36326138", \
            "-0.0273359761, -0.00640345916, 0.0123113676, 0.0341280757, 0.0539191524, 0.08973505, 0.166029953, 0.226728013, 0.355102443, 0.456369774, 0.662482119, 0.824905287, 1.16246376, 1.44035568");
        }
        fall_transition (unripple_delay_14x14) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.0104228613, 0.0133780019, 0.0162988661, 0.0201326561, 0.0239877249, 0.03172319, 0.0520794215, 0.0723764263, 0.125921167, 0.179518032, 0.320650963, 0.461577714, 0.83306489, 1.20441547", \
            "0.0112846818, 0.0138294612, 0.016553516, 0.0202193745, 0.024073762, 0.0318184617, 0.0520154023, 0.0724317326, 0.125879231, 0.179605718, 0.320310722, 0.460961482, 0.832945675, 1.20303204", \
            "0.0167038069, 0.0196418306, 0.0222293298, 0.0249663046, 0.0279185243, 0.0343225333, 0.0527477392, 0.0725565347, 0.125860146, 0.179606322, 0.320181427, 0.460963887, 0.833040323, 1.20297097", \
            "0.0217674432, 0.0251756331, 0.0282566552, 0.0320475034, 0.0354782359, 0.0414662435, 0.0573096959, 0.0751848335, 0.1259973, 0.17947092, 0.320626683, 0.461140618, 0.832467325, 1.20403042", \
            "0.0265116013, 0.0303767906, 0.0339005243, 0.0380609323, 0.0419015659, 0.0488579716, 0.0642880549, 0.0803321531, 0.128226666, 0.179662581, 0.320220981, 0.460986387, 0.832878382, 1.20425118", \
            "0.0361244002, 0.0411609945, 0.0454204373, 0.0506502995, 0.0551896052, 0.0635899588, 0.081984213, 0.098026619, 0.139022493, 0.186045446, 0.320811157, 0.461685865, 0.833050385, 1.20443521", \
            "0.0445706065, 0.0505460667, 0.0556704781, 0.0616286492, 0.0671440377, 0.0767668445, 0.0976326876, 0.115218529, 0.155770185, 0.197903575, 0.324474431, 0.461833595, 0.832959238, 1.20419631", \
            "0.0533520629, 0.0602820074, 0.0663233706, 0.0732678416, 0.0794537194, 0.0905470409, 0.114234288, 0.133946022, 0.177607541, 0.215664894, 0.33395723, 0.465680078, 0.832963709, 1.20443715", \
            "0.0615545852, 0.0692426906, 0.0760307653, 0.0839427792, 0.0908964665, 0.103057363, 0.129546143, 0.150876612, 0.197497173, 0.237869722, 0.34772456, 0.474147183, 0.832947471, 1.20380617", \
            "0.0766097272, 0.0858238683, 0.0937929015, 0.103216082, 0.111491094, 0.126158037, 0.156983488, 0.182079066, 0.235635222, 0.280109523, 0.382810871, 0.497381216, 0.837428162, 1.20420897", \
            "0.092596727, 0.103078517, 0.112378388, 0.123182469, 0.132843687, 0.14997086, 0.185751489, 0.214439505, 0.27428306, 0.324575468, 0.434335741, 0.538133211, 0.856989005, 1.20969056", \
            "0.107470231, 0.119234074, 0.129641057, 0.141933497, 0.152859367, 0.171725078, 0.21176545, 0.243785031, 0.311126419, 0.365551683, 0.482509957, 0.585783091, 0.883393927, 1.22220584", \
            "0.121914562, 0.13473336, 0.146115035, 0.159448189, 0.171357506, 0.192176978, 0.236267822, 0.271588824, 0.344970548, 0.403271763, 0.530038851, 0.637760196, 0.919584787, 1.24528394", \
            "0.135736584, 0.149310826, 0.161918207, 0.176206024, 0.189030522, 0.211524075, 0.259213792, 0.297690234, 0.376598793, 0.44009524, 0.574404667, 0.687361163, 0.960754033, 1.27112944");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (unripple_power_12x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.00765408796, 0.00768396133, 0.00770643081, 0.00774533623, 0.00776856661, 0.00779973683, 0.00781229056, 0.00780702824, 0.00779100897, 0.00773368325, 0.00768731233, 0.00719770327", \
            "0.00745640228, 0.00749294289, 0.00752026906, 0.00758313891, 0.00762728839, 0.00768986111, 0.00772085891, 0.00774609625, 0.00774180973, 0.00770481311, 0.00767159453, 0.00723142722", \
            "0.00730808865, 0.00733197503, 0.00735337056, 0.00740337681, 0.00744192663, 0.00752637491, 0.00759345585, 0.0076517953, 0.00767181666, 0.00765127475, 0.00763346691, 0.00720175334", \
            "0.00728135643, 0.0072875932, 0.0072943664, 0.00730555481, 0.00732863501, 0.0073747336, 0.00741003798, 0.00749694247, 0.00755453147, 0.00757328504, 0.00757857249, 0.00720391017", \
            "0.00732807106, 0.00732671095, 0.00732769507, 0.00733525067, 0.00732726462, 0.007333705, 0.00736398615, 0.00739385118, 0.00742155375, 0.0075055111, 0.00752285235, 0.00715184815", \
            "0.00740757985, 0.00739902015, 0.00739343599, 0.00738745937, 0.00738621127, 0.00734938183, 0.0073538048, 0.00736376231, 0.00735880995, 0.00744290058, 0.00746718577, 0.00714246093", \
            "0.00765307892, 0.00763239478, 0.00761483417, 0.00757857579, 0.0075520935, 0.00751562544, 0.00747156075, 0.00740568406, 0.0073823593, 0.00736899194, 0.00736106493, 0.00706274559", \
            "0.00793785738, 0.00790774485, 0.00788083325, 0.00782206347, 0.00777948006, 0.00769523238, 0.00765257397, 0.0075089056, 0.00744493045, 0.00738610801, 0.00733766483, 0.00700549674", \
            "0.00829443999, 0.00825264933, 0.00821018001, 0.00813306378, 0.00807075388, 0.00794418952, 0.00786950664, 0.00772964956, 0.00755671119, 0.00748578499, 0.0073678833, 0.00696362066", \
            "0.00866962172, 0.00861248866, 0.00856543086, 0.00846779271, 0.00838533799, 0.00822833059, 0.00811445956, 0.00794453395, 0.00779212597, 0.00757665995, 0.0074644743, 0.0069531862", \
            "0.00905587812, 0.00899057456, 0.00893811579, 0.00881597523, 0.00871671072, 0.00852386417, 0.00838952202, 0.00816237164, 0.0080236232, 0.00769082525, 0.00760034363, 0.00678255867", \
            "0.00945692729, 0.00938284422, 0.00932143081, 0.00917592771, 0.00905970396, 0.00884385355, 0.00868147267, 0.00839417243, 0.00822715873, 0.00785108687, 0.00766691758, 0.00680159948");
        }
        fall_power (unripple_power_12x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("-0.00104232814, -0.000972010437, -0.000923767121, -0.000852349292, -0.000816438765, -0.000774675282, -0.000756761264, -0.000737774717, -0.000730230126, -0.000722421037, -0.0007187176, -0.0007148078", \
            "-0.00125634002, -0.00117074198, -0.0011066419, -0.000996433269, -0.000933194147, -0.000849969411, -0.00081242812, -0.00077059401, -0.000753268863, -0.000735735076, -0.00072845524, -0.000718879515", \
            "-0.00144894805, -0.00137703567, -0.00131802417, -0.00120319765, -0.00111990068, -0.000990520369, -0.00092255347, -0.000839507987, -0.000803656554, -0.000764854891, -0.000749229086, -0.000727021989", \
            "-0.00157652817, -0.0015301331, -0.0014918982, -0.00140263592, -0.00132807546, -0.00119202862, -0.00110198398, -0.000969134136, -0.000903459686, -0.000825959806, -0.000793115166, -0.000744543105", \
            "-0.00161249774, -0.00158010643, -0.00155194323, -0.00148618413, -0.0014303645, -0.00131147317, -0.00122351216, -0.00107830207, -0.000994755853, -0.000887283097, -0.000838687721, -0.000763763759", \
            "-0.0016046723, -0.00158447136, -0.00156419287, -0.00151503742, -0.00147237668, -0.00137485962, -0.00129669009, -0.00115427968, -0.00106494913, -0.000939460689, -0.000879018037, -0.000781703381", \
            "-0.00151572229, -0.00151504866, -0.00151008497, -0.00149327155, -0.00147264688, -0.00141632438, -0.00136593135, -0.00124998999, -0.00116613956, -0.00102913908, -0.000953461701, -0.000817871915", \
            "-0.0013603037, -0.00137738871, -0.00138844734, -0.0014002936, -0.00140259704, -0.00138496265, -0.00135751443, -0.00127983608, -0.00121030515, -0.00108317587, -0.00100447582, -0.0008470702", \
            "-0.00112054184, -0.00116007626, -0.00118974443, -0.00123871014, -0.00126556813, -0.00129275127, -0.00129323213, -0.00125864874, -0.00121470858, -0.00111012007, -0.00103825172, -0.00087201673", \
            "-0.000832320957, -0.000895515743, -0.000943982162, -0.00103151843, -0.00108548904, -0.00115946141, -0.0011886557, -0.00120063006, -0.00118247325, -0.00110947904, -0.00104897713, -0.000887900609", \
            "-0.000510115133, -0.000594253669, -0.000660927803, -0.000787329888, -0.000869979198, -0.000991144385, -0.00105356969, -0.00111280179, -0.00112099628, -0.00108786488, -0.00104006434, -0.000895540758", \
            "-0.000161124533, -0.000265450141, -0.00035047061, -0.00051411721, -0.000625717034, -0.000798225162, -0.000891522199, -0.00100137318, -0.00103832098, -0.00104507168, -0.00101696934, -0.000895764955");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_12x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.0282947939, 0.0315953835, 0.0348163487, 0.043106637, 0.0512596891, 0.0724341058, 0.0934561604, 0.148540434, 0.203543279, 0.348157832, 0.492734852, 1.25383345", \
            "0.0336173774, 0.0369314568, 0.0401966529, 0.0485576357, 0.0567791152, 0.078071653, 0.0991721213, 0.154385512, 0.209401188, 0.354043304, 0.4986802, 1.25983237", \
            "0.0472823087, 0.0505128465, 0.0536916774, 0.0620087168, 0.0702296468, 0.0915889195, 0.112736161, 0.168054336, 0.223175373, 0.367917626, 0.512538032, 1.27385428", \
            "0.0742866285, 0.0790651564, 0.0834058577, 0.0936103338, 0.102476804, 0.123631162, 0.144709457, 0.200042375, 0.255181392, 0.400029721, 0.54475626, 1.30598435", \
            "0.098241145, 0.1044977, 0.110264416, 0.123636279, 0.135253495, 0.160727431, 0.182182681, 0.237259386, 0.292341456, 0.437200035, 0.581878141, 1.34336113", \
            "0.118478811, 0.126034836, 0.132977312, 0.149126439, 0.163041851, 0.19359073, 0.218773345, 0.274756047, 0.329671783, 0.474456338, 0.619139827, 1.38067935", \
            "0.157796979, 0.167786899, 0.176970285, 0.19837081, 0.216891465, 0.257339154, 0.290498426, 0.360015933, 0.416495097, 0.560634209, 0.705158667, 1.46638492", \
            "0.191565174, 0.203481479, 0.214476341, 0.240168134, 0.262570588, 0.3113666, 0.351410408, 0.434772584, 0.501090863, 0.647378904, 0.791565168, 1.55251658", \
            "0.226635921, 0.240415217, 0.253098064, 0.282998276, 0.309130294, 0.366311921, 0.413314706, 0.51089325, 0.588354348, 0.747719297, 0.891517276, 1.65184265", \
            "0.259193519, 0.274440922, 0.288635171, 0.322203867, 0.351476889, 0.416031659, 0.469219513, 0.579852736, 0.667231083, 0.846088261, 0.991873314, 1.75110388", \
            "0.289945425, 0.306671417, 0.322151368, 0.358729672, 0.390928114, 0.462048532, 0.520826505, 0.643366973, 0.74011783, 0.937292449, 1.09247291, 1.85077044", \
            "0.31945255, 0.337292921, 0.354021317, 0.393375265, 0.428082549, 0.505334959, 0.569138041, 0.702651194, 0.808179823, 1.02275148, 1.19051596, 1.95068586");
        }
        rise_transition (unripple_delay_12x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.0206620824, 0.0249639704, 0.0292644759, 0.0406284306, 0.0519982179, 0.0818244209, 0.11164893, 0.189993878, 0.268572804, 0.474197222, 0.680689607, 1.76524193", \
            "0.0207150421, 0.0250098069, 0.0293920881, 0.0407157825, 0.0520089443, 0.0818531168, 0.111666234, 0.190005602, 0.26856373, 0.474654265, 0.680672665, 1.7651989", \
            "0.0228552651, 0.0266184228, 0.0304350782, 0.0409889973, 0.052020012, 0.0819290604, 0.111567419, 0.190024144, 0.268541494, 0.474749399, 0.680923718, 1.76561551", \
            "0.0350068283, 0.0390516951, 0.0423834128, 0.0506893188, 0.0593678546, 0.0850556447, 0.112684247, 0.19024569, 0.268585387, 0.474758477, 0.68085158, 1.76517393", \
            "0.0470386975, 0.0521646023, 0.0563151193, 0.0667744827, 0.075183836, 0.0966188886, 0.120983678, 0.19177982, 0.268554087, 0.474857216, 0.680964745, 1.76496595", \
            "0.057927849, 0.0635566574, 0.0690450685, 0.0811210409, 0.0910769286, 0.113064521, 0.13422746, 0.199328444, 0.271283213, 0.474324987, 0.680792724, 1.76519378", \
            "0.0783076925, 0.086205879, 0.0932018846, 0.109333915, 0.122198648, 0.150565021, 0.173146951, 0.228474948, 0.290579689, 0.478607323, 0.681113, 1.76516558", \
            "0.0961663635, 0.105419131, 0.11391344, 0.133305196, 0.149428876, 0.181607912, 0.210051005, 0.26675859, 0.32077489, 0.493649874, 0.685382583, 1.76523602", \
            "0.11364504, 0.124700058, 0.135318212, 0.157943552, 0.176477588, 0.215366875, 0.247473482, 0.312944566, 0.366691486, 0.520982424, 0.701534782, 1.76552725", \
            "0.129421722, 0.142625907, 0.154185476, 0.179686295, 0.201317718, 0.246196881, 0.2820168, 0.353417954, 0.412584162, 0.558711349, 0.726193301, 1.76566606", \
            "0.14403959, 0.157908144, 0.170700505, 0.199467781, 0.223566977, 0.273836789, 0.312443025, 0.393372504, 0.455541553, 0.598877705, 0.758219205, 1.76569287", \
            "0.157580912, 0.173330963, 0.186598057, 0.218639091, 0.245179836, 0.299233385, 0.343569883, 0.430548261, 0.498674797, 0.642873259, 0.792420071, 1.76959943");
        }
        cell_fall (unripple_delay_12x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.0196363021, 0.0220712969, 0.0244301904, 0.0304340715, 0.0363166295, 0.0516185518, 0.0668406305, 0.106807436, 0.146731381, 0.25176542, 0.356822155, 0.909904148", \
            "0.0234667279, 0.0259386236, 0.0283493029, 0.0344782937, 0.0404239791, 0.0558473681, 0.0711254878, 0.111136234, 0.151120317, 0.256175305, 0.361296059, 0.914508681", \
            "0.0301856276, 0.0333123373, 0.0361735777, 0.0430326637, 0.0492073074, 0.0647983357, 0.0801539176, 0.120288019, 0.16029671, 0.265475709, 0.370542965, 0.923828849", \
            "0.0389442398, 0.043518277, 0.0476456529, 0.0570935189, 0.0653209619, 0.083996568, 0.10057363, 0.141134017, 0.18126132, 0.286587674, 0.391742932, 0.945140609", \
            "0.0437084059, 0.0498170331, 0.0552759608, 0.0675802667, 0.0780407297, 0.101013458, 0.120405285, 0.164678859, 0.205136055, 0.3107726, 0.415942229, 0.969568797", \
            "0.0455893005, 0.0530426092, 0.0596706242, 0.0745832545, 0.0871803789, 0.114212615, 0.136544146, 0.185685911, 0.228730465, 0.334797338, 0.44016714, 0.993680059", \
            "0.0442099999, 0.0542821163, 0.0632383572, 0.0832635441, 0.100042555, 0.135738218, 0.164412679, 0.225233745, 0.27551778, 0.389701999, 0.495682976, 1.04989186", \
            "0.0383322683, 0.0506785241, 0.0616274535, 0.0860442318, 0.106402991, 0.149576716, 0.18420904, 0.255680813, 0.313816675, 0.439982993, 0.550500754, 1.10583507", \
            "0.0285447986, 0.0431557607, 0.0560984427, 0.0849330047, 0.108950951, 0.159697104, 0.200355152, 0.283648449, 0.350011374, 0.490826971, 0.609864149, 1.16997448", \
            "0.0168443653, 0.033409722, 0.0481039894, 0.0808641289, 0.10813118, 0.165798321, 0.211727249, 0.306267635, 0.380416019, 0.535201186, 0.663252171, 1.23404391", \
            "0.00389515491, 0.0222147504, 0.0384421727, 0.0747192964, 0.104939966, 0.168736158, 0.219786139, 0.324244769, 0.40606536, 0.574664502, 0.71219727, 1.29791529", \
            "-0.00990152339, 0.00998254678, 0.0276201997, 0.0670702749, 0.100020186, 0.169574869, 0.225134383, 0.338990625, 0.428263375, 0.609803018, 0.756462766, 1.36101418");
        }
        fall_transition (unripple_delay_12x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.0104312185, 0.013385586, 0.0162889103, 0.0239710779, 0.0316939262, 0.0520762523, 0.0723837472, 0.126029687, 0.179591096, 0.320653089, 0.461642573, 1.204399", \
            "0.0106645642, 0.0134625099, 0.0163790998, 0.0241045684, 0.0317926108, 0.0520265743, 0.0724256762, 0.125959359, 0.179365142, 0.320621528, 0.461000308, 1.20315121", \
            "0.0141992919, 0.0168815708, 0.0193746539, 0.0259459396, 0.033002199, 0.0525111899, 0.0725880657, 0.125964476, 0.179601877, 0.320457645, 0.461641712, 1.20342454", \
            "0.0224452366, 0.0254804636, 0.0283804222, 0.0355119328, 0.0422907548, 0.0592380302, 0.0768087047, 0.127498118, 0.179886729, 0.320186889, 0.461416462, 1.20305223", \
            "0.0311430739, 0.0347532431, 0.0380678848, 0.0461314173, 0.0535349825, 0.0714806682, 0.0882324985, 0.133703822, 0.183512346, 0.32093322, 0.461723755, 1.2034907", \
            "0.0391139775, 0.0432734315, 0.0469548622, 0.0560537729, 0.063989371, 0.0829327538, 0.10049857, 0.144268934, 0.190413471, 0.323703932, 0.46154938, 1.20443239", \
            "0.0559288964, 0.0610083158, 0.0656677927, 0.076504412, 0.0862240786, 0.108217185, 0.127406735, 0.173811209, 0.216889689, 0.337371063, 0.469466631, 1.20411235", \
            "0.0713810006, 0.0772640863, 0.082652538, 0.0952325122, 0.106214438, 0.130916251, 0.152523302, 0.201695859, 0.245961206, 0.361212759, 0.483902974, 1.20374643", \
            "0.0883370386, 0.0948843337, 0.100974713, 0.114934249, 0.127392039, 0.155519452, 0.179121716, 0.231466224, 0.279416448, 0.395485827, 0.510105231, 1.20854196", \
            "0.104496349, 0.111378029, 0.118196244, 0.133897188, 0.147117486, 0.177721408, 0.204098483, 0.260981673, 0.310253275, 0.430898987, 0.541626573, 1.21793109", \
            "0.119589007, 0.127274239, 0.133972229, 0.151478098, 0.166334082, 0.199576523, 0.226762255, 0.288640091, 0.340338618, 0.463491691, 0.57946039, 1.23015495", \
            "0.134264028, 0.142319786, 0.149988317, 0.168223559, 0.184515748, 0.219602396, 0.249829616, 0.314890099, 0.368202228, 0.495934183, 0.613170189, 1.24743935");
        }
      }
    }
  }
}
