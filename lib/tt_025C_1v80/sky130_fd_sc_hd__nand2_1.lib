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
      capacitance : 0.00174932903;
      rise_capacitance : 0.00174182546;
      fall_capacitance : 0.0017568326;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!B";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00329705646, -0.00327408099, -0.00324676113, -0.00322128516, -0.00319040178, -0.00316403068, -0.00313799411");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00376353087, 0.00376875423, 0.00377093437, 0.00376998913, 0.0037688668, 0.00376938162, 0.00377113768");
        }
      }
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00190373207;
      rise_capacitance : 0.00192236437;
      fall_capacitance : 0.00188509976;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!A";
        rise_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("-0.00325287357, -0.00325370258, -0.00325196971, -0.0032499365, -0.00324887088, -0.00324814668, -0.00324785044");
        }
        fall_power (unripple_input_power_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00323371116, 0.00323817865, 0.00324358025, 0.00324471294, 0.00324356566, 0.0032436932, 0.00324363558");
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
          values ("0.00519452612, 0.00533606191, 0.0054430615, 0.00554687268, 0.00562083275, 0.00571806451, 0.00583517722, 0.00588515128, 0.00592845708, 0.00593524144, 0.00590577669, 0.0058657593, 0.00574596468, 0.00559753029", \
            "0.00497762749, 0.00507720331, 0.00516491163, 0.00526186804, 0.00534489379, 0.00547000852, 0.0056535153, 0.00574376052, 0.00584256911, 0.00587584419, 0.00588406708, 0.00586249372, 0.0057587487, 0.00562217337", \
            "0.00486657181, 0.00490892489, 0.00495279761, 0.00501142947, 0.00507021838, 0.0051783245, 0.00536592317, 0.00549515503, 0.00566558726, 0.00573633204, 0.00579671096, 0.00580465542, 0.00573021298, 0.0056316617", \
            "0.00485442273, 0.00488790451, 0.0049170476, 0.00494431764, 0.00497123624, 0.00503673331, 0.00520318706, 0.00531071502, 0.00550806144, 0.00560404078, 0.00570906161, 0.00572803311, 0.0056731236, 0.00556947256", \
            "0.00486771424, 0.00489174672, 0.00491608424, 0.00494459534, 0.00496365287, 0.0049922042, 0.00510939092, 0.00522995134, 0.00538496292, 0.00550232076, 0.00562797488, 0.00567022907, 0.00563941476, 0.00555601052", \
            "0.00494161853, 0.0049454467, 0.00495382089, 0.004969845, 0.00498648982, 0.00501344109, 0.00504111542, 0.00508846182, 0.00525312022, 0.00532225669, 0.00548600691, 0.00554961721, 0.0055634435, 0.00549092705", \
            "0.00504451468, 0.00503418995, 0.00503279286, 0.00503064892, 0.00503650925, 0.00506134861, 0.005089287, 0.00507403168, 0.00514097256, 0.00527950522, 0.00537769708, 0.00544775209, 0.00546855156, 0.0054390247", \
            "0.00517942699, 0.00515692652, 0.00514488564, 0.0051343347, 0.00512600565, 0.00512268142, 0.00515002446, 0.00513894241, 0.00512886544, 0.00519455783, 0.00528291306, 0.0053618323, 0.00540465951, 0.00537993501", \
            "0.00532784417, 0.00529403408, 0.00527062942, 0.00524953932, 0.00523612739, 0.00522084231, 0.00521368554, 0.00522447001, 0.00514789802, 0.00516179206, 0.00528804948, 0.00527566034, 0.00534555459, 0.00532122752", \
            "0.00564989036, 0.00559778612, 0.00556309132, 0.00551991505, 0.00548857338, 0.00544174991, 0.00538290824, 0.0053672295, 0.00531940076, 0.0052255034, 0.005242385, 0.00526794349, 0.00523328872, 0.00521066342", \
            "0.0060482527, 0.00597508278, 0.00591835299, 0.00586025106, 0.00581419945, 0.00575194991, 0.00562477881, 0.00558079939, 0.0055304214, 0.00542322771, 0.00521354975, 0.00529137679, 0.00513210209, 0.00515153105", \
            "0.00646885425, 0.00637414007, 0.00629985416, 0.00622366246, 0.00616367719, 0.00607068021, 0.00590564926, 0.00581155284, 0.00572758896, 0.0056665798, 0.00533568814, 0.0052463332, 0.00517771179, 0.005067396", \
            "0.00690667309, 0.00679221403, 0.00669934673, 0.00660409134, 0.00652873176, 0.00641063493, 0.00621271573, 0.00607051676, 0.00592147312, 0.00587813655, 0.00554644932, 0.00534298972, 0.00530538171, 0.00499694149", \
            "0.00735381613, 0.0072195388, 0.00711316291, 0.0070004066, 0.00691334391, 0.00677073894, 0.00652858545, 0.00636709169, 0.00615385547, 0.00606448517, 0.00575952701, 0.00540195332, 0.00539154892, 0.0050723178");
        }
        fall_power (unripple_power_14x14) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("-0.00115956186, -0.00106697419, -0.00100177433, -0.000942445688, -0.000902254137, -0.000852519774, -0.000794232646, -0.000770680841, -0.000745297296, -0.000735685844, -0.000725736537, -0.000720861567, -0.000717102449, -0.000715615254", \
            "-0.00139743732, -0.00129891263, -0.00122113607, -0.00114140175, -0.00108241181, -0.00100070518, -0.000890746383, -0.000841232179, -0.000786994344, -0.000765077325, -0.000742156606, -0.000732756626, -0.000723430331, -0.000719969903", \
            "-0.00158708296, -0.00151452536, -0.00145013914, -0.00137765335, -0.00131845464, -0.00121918338, -0.0010633496, -0.000977723664, -0.000874456106, -0.000827988318, -0.000779870756, -0.000759114374, -0.00073879107, -0.000730803823", \
            "-0.001648492, -0.00159928046, -0.001554259, -0.00149491734, -0.00144443304, -0.00135726937, -0.00119570022, -0.00109481614, -0.000957823418, -0.00089149943, -0.000818752744, -0.000786706889, -0.000754305816, -0.000742037325", \
            "-0.00166009609, -0.00162660926, -0.00159364728, -0.00155134902, -0.00150968543, -0.0014333128, -0.00128172568, -0.00117731958, -0.00102690959, -0.000947966404, -0.000853410229, -0.00081357224, -0.000771259669, -0.000753701829", \
            "-0.00162159257, -0.00160940441, -0.00159631007, -0.00157366538, -0.00155253634, -0.00150693739, -0.00139349772, -0.0013018114, -0.00114226706, -0.00104738053, -0.00092387711, -0.000866329965, -0.000802015951, -0.000774781308", \
            "-0.0015435228, -0.00154699728, -0.00154693284, -0.00154074307, -0.00153081906, -0.00150662943, -0.00143237285, -0.0013605886, -0.00121279386, -0.00111848276, -0.000979484581, -0.000910434169, -0.000829333695, -0.000795764056", \
            "-0.00142802569, -0.00144692759, -0.00145812124, -0.00146764346, -0.0014703704, -0.00146559371, -0.00142939325, -0.00138104696, -0.00126101295, -0.00117076219, -0.00102816972, -0.000952040569, -0.00085732144, -0.000816497627", \
            "-0.00129386635, -0.00132647721, -0.0013507049, -0.00137066487, -0.00138510016, -0.00139974329, -0.0013950141, -0.0013696844, -0.0012806547, -0.0012020955, -0.0010645081, -0.00098423493, -0.000881604945, -0.000834123647", \
            "-0.000990336133, -0.00104873432, -0.00109359576, -0.00113754872, -0.00117130038, -0.00121723023, -0.00127379306, -0.00128833664, -0.0012624664, -0.0012143714, -0.00110052905, -0.00102206863, -0.000915479534, -0.000860751457", \
            "-0.00060352846, -0.000687462493, -0.000752233431, -0.00082224523, -0.000876608126, -0.000956869688, -0.00107626743, -0.00113365006, -0.00117884087, -0.00117161414, -0.00110285121, -0.00103687263, -0.000937656889, -0.000882377571", \
            "-0.000187488825, -0.000295742476, -0.000380951844, -0.000474502867, -0.000548139398, -0.000661013659, -0.000837722807, -0.000937288037, -0.00104966989, -0.00108313853, -0.00106832389, -0.00102794638, -0.000942552419, -0.000890693653", \
            "0.000247134904, 0.000117571062, 1.20740481e-05, -0.000101923578, -0.000194639302, -0.000337865631, -0.00057353382, -0.000710746222, -0.000888838061, -0.000962622066, -0.00100651515, -0.000990532968, -0.000930610541, -0.000886392985", \
            "0.0006963371, 0.000546626022, 0.000423602281, 0.0002908628, 0.000180639897, 6.18614874e-06, -0.000282737733, -0.000460395067, -0.000701628711, -0.000816860881, -0.00092151357, -0.000935923713, -0.000904922671, -0.000873766383");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_14x14) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.0197685857, 0.023371147, 0.0268340081, 0.0312509643, 0.0355463447, 0.0439070547, 0.0653134442, 0.0864372672, 0.141629358, 0.196664019, 0.341283681, 0.486034239, 0.866833658, 1.24681223", \
            "0.0251461895, 0.0285668769, 0.0319337401, 0.0363211336, 0.0405893519, 0.049044997, 0.0707033925, 0.0919835969, 0.147370154, 0.202502322, 0.347372876, 0.492076815, 0.872643502, 1.25363628", \
            "0.0378212656, 0.0419215894, 0.045422462, 0.0495740475, 0.0537348348, 0.0621070739, 0.083718177, 0.105040744, 0.160672755, 0.21605398, 0.361088045, 0.505642296, 0.886811803, 1.26760306", \
            "0.0490043061, 0.0543778586, 0.0590910044, 0.064559587, 0.0694280838, 0.0779193635, 0.0994198458, 0.120708681, 0.176356558, 0.231744676, 0.376780443, 0.521792898, 0.902493908, 1.28335823", \
            "0.0584933243, 0.0649768399, 0.0705878314, 0.0771834466, 0.082958906, 0.093229102, 0.115289326, 0.136580415, 0.192180844, 0.247545537, 0.392652579, 0.537605955, 0.918861882, 1.29964132", \
            "0.0767188354, 0.0852882358, 0.0927790233, 0.101520906, 0.10928185, 0.122774155, 0.151099818, 0.17375942, 0.229327068, 0.284380346, 0.429664137, 0.57456196, 0.955433525, 1.33678673", \
            "0.0920906419, 0.102496137, 0.111506942, 0.122126294, 0.131394609, 0.147677009, 0.181839791, 0.209076629, 0.266380674, 0.321702989, 0.466635414, 0.611468138, 0.992636804, 1.37398537", \
            "0.108010202, 0.120150693, 0.130816475, 0.143155468, 0.154198317, 0.173177661, 0.213359254, 0.244798882, 0.309694798, 0.364743455, 0.509761577, 0.654449718, 1.03578652, 1.41651584", \
            "0.122633281, 0.136210991, 0.148080424, 0.161959828, 0.174561496, 0.196118455, 0.241536532, 0.27723632, 0.350283594, 0.407962273, 0.553105736, 0.697548873, 1.07840949, 1.45939247", \
            "0.149558416, 0.165477348, 0.179680259, 0.196458012, 0.211300776, 0.237284979, 0.291704142, 0.335000779, 0.422826705, 0.491257926, 0.63939327, 0.783713473, 1.16451809, 1.54537761", \
            "0.178410825, 0.196336207, 0.212571394, 0.23184988, 0.248882499, 0.279080011, 0.343064766, 0.394213003, 0.496846523, 0.576692023, 0.739307314, 0.884040768, 1.26377564, 1.64389261", \
            "0.205229683, 0.225529183, 0.243120424, 0.264315354, 0.28353498, 0.317317234, 0.389521325, 0.446753321, 0.563611748, 0.65418734, 0.836981815, 0.983497409, 1.36428289, 1.74320004", \
            "0.231069126, 0.252970198, 0.272297396, 0.29537928, 0.316166087, 0.35371792, 0.432854477, 0.49610278, 0.625096219, 0.725397271, 0.926776095, 1.08412777, 1.46464322, 1.8439091", \
            "0.25615987, 0.279335285, 0.300168786, 0.325124621, 0.347779081, 0.388025888, 0.472889566, 0.541837131, 0.682985185, 0.791732561, 1.0112716, 1.18200221, 1.56328719, 1.9442806");
        }
        rise_transition (unripple_delay_14x14) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.0140165195, 0.0182973844, 0.0225654176, 0.0282235076, 0.0338740029, 0.0451560925, 0.075009762, 0.104674252, 0.183057488, 0.261719459, 0.467938203, 0.674095244, 1.21806137, 1.76275098", \
            "0.0140156071, 0.018366442, 0.0227278605, 0.0283527293, 0.0339056602, 0.0452050395, 0.0749008928, 0.104800883, 0.183184938, 0.26168085, 0.467899753, 0.674470981, 1.21892376, 1.76107748", \
            "0.0195383921, 0.022311568, 0.0255101548, 0.0302073574, 0.0351708792, 0.0456292104, 0.0751876358, 0.104787638, 0.183033752, 0.261772325, 0.467913603, 0.674852441, 1.21814576, 1.76212677", \
            "0.0263057479, 0.0300286156, 0.0330297934, 0.0365912625, 0.0405339589, 0.0495990567, 0.0763974242, 0.105228307, 0.183208133, 0.261740933, 0.468242792, 0.674238796, 1.21890404, 1.76158118", \
            "0.0320426425, 0.036291626, 0.0400347364, 0.0445331143, 0.0481073857, 0.055760104, 0.0797362623, 0.106907926, 0.183534621, 0.261691801, 0.468209534, 0.674922828, 1.21815476, 1.76259816", \
            "0.0435674576, 0.0489306299, 0.0537220533, 0.059323771, 0.0643130191, 0.073107469, 0.0935549657, 0.116634892, 0.186063848, 0.262482871, 0.468099156, 0.674935107, 1.21845206, 1.76246055", \
            "0.0534866577, 0.059912941, 0.0657354447, 0.0721563896, 0.0781932332, 0.0889088168, 0.111032933, 0.130973519, 0.19419947, 0.266066271, 0.468175653, 0.674604448, 1.21889284, 1.76108393", \
            "0.0633986041, 0.0711994907, 0.0781333643, 0.0861259999, 0.0927100098, 0.104960668, 0.130971663, 0.151985959, 0.208432632, 0.273902038, 0.469988531, 0.675041975, 1.21777133, 1.76152886", \
            "0.0725580437, 0.0813277008, 0.0891245005, 0.0979162982, 0.105682894, 0.119198226, 0.148064169, 0.171763456, 0.225320815, 0.287343229, 0.473150307, 0.675521812, 1.21808258, 1.76152205", \
            "0.0886756144, 0.0994584682, 0.108987585, 0.119918585, 0.12945264, 0.146057759, 0.179830969, 0.207439576, 0.265103786, 0.319639761, 0.489101186, 0.680847413, 1.21900858, 1.76282531", \
            "0.105308906, 0.117836878, 0.128981021, 0.141796023, 0.153224371, 0.172683627, 0.212512707, 0.244380147, 0.309797815, 0.363153083, 0.517104371, 0.698844898, 1.21884525, 1.76300794", \
            "0.1209967, 0.134873907, 0.146930396, 0.161374364, 0.174579717, 0.196851856, 0.243124682, 0.278763303, 0.352227621, 0.410519777, 0.554405519, 0.723007874, 1.22860421, 1.76356636", \
            "0.135449885, 0.15051132, 0.164043081, 0.180045032, 0.19386434, 0.219527083, 0.270373862, 0.309782844, 0.39130103, 0.454435706, 0.597090779, 0.754464637, 1.23756164, 1.76594108", \
            "0.149664439, 0.165584898, 0.179707868, 0.197237017, 0.213111655, 0.24020604, 0.295844085, 0.340108671, 0.427645147, 0.496364796, 0.643593792, 0.790608381, 1.25729098, 1.77490789");
        }
        cell_fall (unripple_delay_14x14) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.0159686847, 0.0184671191, 0.0208788642, 0.0239614474, 0.0269832971, 0.0329219892, 0.0482878851, 0.0635249892, 0.103500316, 0.143456947, 0.248466761, 0.353567601, 0.630022777, 0.906622105", \
            "0.0199243993, 0.0224177714, 0.0248454347, 0.0279908459, 0.0310524341, 0.0370697808, 0.0525774821, 0.0678967658, 0.107958898, 0.147922355, 0.253073074, 0.35815225, 0.634726119, 0.911379661", \
            "0.0261890283, 0.0299773402, 0.0333978761, 0.0373665172, 0.0409131327, 0.04720842, 0.0628212605, 0.0781992371, 0.118363128, 0.158399124, 0.263606427, 0.368714067, 0.645238049, 0.921979918", \
            "0.0303094111, 0.035223713, 0.039632307, 0.0446305636, 0.0492083612, 0.0573812694, 0.0749372347, 0.0903224596, 0.130494484, 0.170546138, 0.275745788, 0.380930916, 0.657603829, 0.934207778", \
            "0.0328601124, 0.0386982636, 0.0437937566, 0.0499037376, 0.0553123156, 0.0649637415, 0.0858282833, 0.102671212, 0.142740615, 0.182779661, 0.288039818, 0.393178687, 0.669786014, 0.946429464", \
            "0.035526058, 0.0432355652, 0.0498814416, 0.0579182287, 0.0648238055, 0.0773392028, 0.104370486, 0.125681384, 0.171428242, 0.211236138, 0.316340722, 0.42144617, 0.698013031, 0.974508597", \
            "0.0359509439, 0.0449239261, 0.0528462887, 0.0622618227, 0.0708151811, 0.0859505467, 0.117422628, 0.143272359, 0.196825742, 0.240135266, 0.345027349, 0.449890848, 0.726482814, 1.00307821", \
            "0.0344644708, 0.0450863265, 0.0542197299, 0.0650730526, 0.0748673872, 0.0924100074, 0.129579106, 0.158801812, 0.220608654, 0.270306597, 0.378109713, 0.482795265, 0.759214124, 1.03560018", \
            "0.0317919279, 0.0436370128, 0.0541108207, 0.0661870583, 0.0772285456, 0.0966488607, 0.138551969, 0.171439677, 0.241119655, 0.296100633, 0.411413541, 0.516056354, 0.792138431, 1.0686128", \
            "0.0243030708, 0.0383008855, 0.0506893978, 0.0651488201, 0.078570709, 0.10191561, 0.150938366, 0.191245002, 0.272773592, 0.339296364, 0.473499057, 0.582575579, 0.858249494, 1.13429836", \
            "0.0135424726, 0.029624488, 0.0439102625, 0.0606561546, 0.0759271606, 0.102291157, 0.159689129, 0.206504346, 0.301168601, 0.377758553, 0.532124446, 0.655992992, 0.935051408, 1.21057111", \
            "0.000991945576, 0.0188594243, 0.0347363782, 0.0531180191, 0.0699806068, 0.100140225, 0.164303849, 0.215946066, 0.323753302, 0.407964446, 0.583040087, 0.721124907, 1.01152473, 1.2870816", \
            "-0.0129545227, 0.00638813461, 0.0241544391, 0.0442868806, 0.0626821761, 0.0956647923, 0.166470697, 0.222653576, 0.341268141, 0.433994513, 0.626789001, 0.775165452, 1.08892821, 1.36326656", \
            "-0.027336006, -0.00640345092, 0.0123103682, 0.0341282859, 0.0539190828, 0.0897350549, 0.166029785, 0.226728085, 0.355102213, 0.456369757, 0.662482149, 0.824904929, 1.16246458, 1.44035564");
        }
        fall_transition (unripple_delay_14x14) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
          values ("0.0104228731, 0.0133780017, 0.0162988664, 0.0201326565, 0.023987725, 0.0317231903, 0.0520794218, 0.0723764282, 0.12592179, 0.179517411, 0.320650968, 0.461577907, 0.833064839, 1.20441548", \
            "0.011284682, 0.0138294613, 0.016553516, 0.0202194562, 0.0240737615, 0.0318184623, 0.0520154379, 0.0724317331, 0.125879203, 0.179605719, 0.320310716, 0.460961456, 0.832945706, 1.20303189", \
            "0.0167038069, 0.0196418365, 0.0222293276, 0.0249663056, 0.0279185232, 0.0343225456, 0.0527477487, 0.0725560608, 0.125860142, 0.179606293, 0.320181397, 0.460963846, 0.833040212, 1.20297074", \
            "0.0217674435, 0.0251756061, 0.0282566561, 0.0320475045, 0.0354782353, 0.0414662443, 0.0573097055, 0.0751854455, 0.125999217, 0.179471256, 0.320626688, 0.461140638, 0.832467316, 1.20403058", \
            "0.0265115953, 0.0303767937, 0.0339005251, 0.0380609329, 0.0419015686, 0.048858108, 0.0642883875, 0.0803321472, 0.128226548, 0.179662564, 0.320220982, 0.460986347, 0.832878399, 1.20425119", \
            "0.0361244037, 0.0411609934, 0.0454204428, 0.0506503018, 0.055189605, 0.0635899576, 0.081984218, 0.0980265869, 0.139022494, 0.186045485, 0.320811159, 0.461685863, 0.833050414, 1.20443522", \
            "0.0445706087, 0.0505460685, 0.0556704813, 0.0616286515, 0.067144038, 0.0767668501, 0.0976326974, 0.115218531, 0.155770194, 0.197903576, 0.324474559, 0.461833564, 0.832959252, 1.20419631", \
            "0.0533520655, 0.0602820077, 0.0663233852, 0.073267846, 0.0794537244, 0.0905470448, 0.114234292, 0.133946078, 0.177607546, 0.215664896, 0.333957273, 0.46568014, 0.832963627, 1.20443715", \
            "0.0615545901, 0.0692426915, 0.0760307717, 0.0839429482, 0.0908964674, 0.10305737, 0.129546141, 0.150876636, 0.197496387, 0.237869726, 0.347724564, 0.474147168, 0.832947475, 1.20380581", \
            "0.076609737, 0.085823811, 0.0937928942, 0.103216068, 0.111491105, 0.12615804, 0.156983493, 0.182079077, 0.235635168, 0.280109576, 0.382810909, 0.497380883, 0.837427172, 1.20421605", \
            "0.0925967501, 0.103078526, 0.11237888, 0.123183131, 0.132842506, 0.149971122, 0.185751521, 0.214439482, 0.274283061, 0.324575491, 0.434335764, 0.538133858, 0.856988756, 1.20969061", \
            "0.107470249, 0.119234194, 0.129640851, 0.141933503, 0.152859359, 0.17172503, 0.211765197, 0.24378503, 0.31112642, 0.365551654, 0.482510005, 0.585783001, 0.88339391, 1.22220514", \
            "0.121914566, 0.134733243, 0.146114876, 0.159448208, 0.17135754, 0.192177164, 0.236267833, 0.271588865, 0.344970538, 0.403271795, 0.530038798, 0.637760096, 0.919584845, 1.24528094", \
            "0.135736603, 0.149310862, 0.161918195, 0.176206124, 0.189030521, 0.211524093, 0.259213805, 0.297690196, 0.376598645, 0.440095252, 0.574404705, 0.687361081, 0.960756212, 1.27112933");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (unripple_power_12x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.00765408778, 0.00768396106, 0.0077064305, 0.00774533079, 0.00776856609, 0.00779973615, 0.00781229972, 0.00780702693, 0.0077910136, 0.00773368023, 0.00768730731, 0.00719769846", \
            "0.00745640728, 0.00749294247, 0.00752026862, 0.00758313244, 0.00762728774, 0.00768963781, 0.00772085804, 0.00774609485, 0.00774180814, 0.00770481028, 0.00767158961, 0.00723142222", \
            "0.0073080915, 0.0073319743, 0.0073534468, 0.00740339095, 0.00744204563, 0.00752643862, 0.00759344174, 0.00765178637, 0.0076717756, 0.00765124382, 0.007633456, 0.00720202491", \
            "0.00728135606, 0.00728759298, 0.00729436546, 0.00730555423, 0.00732863606, 0.00737473346, 0.00741000767, 0.00749694075, 0.00755452911, 0.00757327771, 0.00757856248, 0.00720390281", \
            "0.00732807174, 0.0073267098, 0.00732772172, 0.00733524989, 0.00732726351, 0.00733370356, 0.00736397142, 0.00739385351, 0.00742160309, 0.00750553554, 0.00750943134, 0.00715118117", \
            "0.00740757899, 0.00739902436, 0.00739343313, 0.00738745422, 0.00738622634, 0.00734937952, 0.00735380891, 0.00736369725, 0.00735880882, 0.00744288406, 0.00746717677, 0.00714245156", \
            "0.00765307407, 0.00763239389, 0.00761483328, 0.00757857687, 0.00755209286, 0.00751561999, 0.00747155943, 0.00740552647, 0.00738235666, 0.00736898635, 0.00736105243, 0.00706266517", \
            "0.00793785785, 0.00790774582, 0.00788083332, 0.00782207142, 0.00777947723, 0.00769523121, 0.00765257315, 0.00750893704, 0.00744493008, 0.00738607082, 0.00733770671, 0.00700538398", \
            "0.00829443881, 0.00825264562, 0.00821018071, 0.00813306234, 0.0080707544, 0.00794418703, 0.00786948446, 0.00772963698, 0.00755669829, 0.00748579446, 0.00736788572, 0.00696364254", \
            "0.00866962007, 0.00861248741, 0.00856542946, 0.00846779149, 0.0083853377, 0.00822832816, 0.00811445264, 0.00794441381, 0.00779212008, 0.00757665733, 0.00746510687, 0.0069531659", \
            "0.0090558764, 0.00899057908, 0.00893811774, 0.00881597362, 0.00871670697, 0.00852386161, 0.00838952559, 0.00816237032, 0.00802365113, 0.00769081868, 0.00760034774, 0.00678255326", \
            "0.00945692636, 0.00938284123, 0.00932143145, 0.00917592595, 0.0090597029, 0.00884385248, 0.00868147021, 0.00839416861, 0.00822715641, 0.00785106035, 0.007666926, 0.00680161417");
        }
        fall_power (unripple_power_12x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("-0.00104217813, -0.00097158926, -0.000923845187, -0.000852245651, -0.000816480534, -0.000774617739, -0.000756869536, -0.00073772401, -0.000730352285, -0.000722394952, -0.000718788434, -0.000714832243", \
            "-0.00125603945, -0.00117074234, -0.00110581552, -0.000996421028, -0.000933023481, -0.000849937037, -0.000812256665, -0.000770278821, -0.000753202769, -0.000735661348, -0.000728356066, -0.000718880283", \
            "-0.00144879152, -0.00137644938, -0.00131820975, -0.00120293492, -0.00111958037, -0.000990098003, -0.000922320338, -0.000839131287, -0.000803323664, -0.000764725042, -0.000749021879, -0.000726949349", \
            "-0.00157534114, -0.00153061681, -0.00148908796, -0.00140143669, -0.00132795724, -0.00119171299, -0.00110165267, -0.000968967593, -0.00090307496, -0.000825868722, -0.000793042402, -0.000744505868", \
            "-0.00160761542, -0.00157665439, -0.00154915636, -0.00148406643, -0.00142836417, -0.0013102833, -0.00122216568, -0.00107772352, -0.00099381124, -0.000886937125, -0.00083857376, -0.00076366362", \
            "-0.00160000801, -0.00157867188, -0.00156016337, -0.00151230341, -0.0014687466, -0.00137210874, -0.00129480632, -0.00115299299, -0.00106411058, -0.000938935047, -0.000878698583, -0.000781462924", \
            "-0.0015054918, -0.00150562103, -0.00150172066, -0.00148593321, -0.00146661551, -0.00141165307, -0.00136025855, -0.00124728799, -0.00116401172, -0.00102792664, -0.000952441682, -0.000817493786", \
            "-0.0013439181, -0.00136297731, -0.00137501863, -0.00139054787, -0.00139339915, -0.00137696381, -0.00135138328, -0.0012750695, -0.00120763277, -0.00108105706, -0.00100277727, -0.00084635206", \
            "-0.00109819228, -0.00113952071, -0.00117063455, -0.0012232769, -0.00125159203, -0.00128209467, -0.00128479721, -0.00125221964, -0.00120997867, -0.0011071773, -0.00103573694, -0.00087101009", \
            "-0.000804190173, -0.000868542909, -0.000919207188, -0.00101075142, -0.00106591978, -0.00114482795, -0.00117689717, -0.0011920484, -0.00117573955, -0.00110467502, -0.00104557549, -0.000886415051", \
            "-0.000476934792, -0.000563730274, -0.000632450269, -0.000761238396, -0.000847073947, -0.000974109649, -0.00103821701, -0.00110181037, -0.00111266081, -0.00108206062, -0.00103604221, -0.000893563172", \
            "-0.000123337239, -0.000229966322, -0.00031569066, -0.000484861232, -0.000598965368, -0.000776560549, -0.000873827227, -0.000988292714, -0.00102816507, -0.00103833727, -0.00101154594, -0.000893241408");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_12x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.0282947929, 0.0315953829, 0.0348163476, 0.043106569, 0.0512596869, 0.0724341045, 0.0934561477, 0.14854043, 0.20354327, 0.348157825, 0.492734839, 1.25383344", \
            "0.033617425, 0.0369314523, 0.0401966183, 0.0485575341, 0.0567791095, 0.0780719618, 0.0991721193, 0.154385509, 0.209401186, 0.354043295, 0.498680188, 1.25983228", \
            "0.047282306, 0.0505128309, 0.0536922676, 0.0620087738, 0.0702305772, 0.0915889347, 0.112736123, 0.168054533, 0.223175167, 0.367918373, 0.512538124, 1.27385441", \
            "0.074286626, 0.0790651567, 0.0834058497, 0.0936103311, 0.102476792, 0.123631162, 0.144709102, 0.200042368, 0.255181383, 0.40002972, 0.544756251, 1.30598431", \
            "0.0982411445, 0.104497694, 0.110264382, 0.123636273, 0.135253491, 0.160727415, 0.182182659, 0.237259392, 0.292341968, 0.437199663, 0.581872132, 1.34336249", \
            "0.118478807, 0.126034838, 0.132977305, 0.149126431, 0.163041852, 0.193590467, 0.218773337, 0.27475622, 0.329671789, 0.474456357, 0.619139819, 1.38067975", \
            "0.157796959, 0.167786892, 0.176970279, 0.19837078, 0.216891458, 0.257339148, 0.290498411, 0.36001545, 0.416495106, 0.560634194, 0.705158741, 1.46638454", \
            "0.191565187, 0.203481463, 0.214476361, 0.240168144, 0.262570613, 0.311366594, 0.351410396, 0.434772526, 0.501090774, 0.647378835, 0.79156452, 1.55251865", \
            "0.226635907, 0.240415205, 0.253098065, 0.282998259, 0.309130268, 0.36631194, 0.413314628, 0.51089322, 0.588354322, 0.74771933, 0.891517218, 1.6518452", \
            "0.259193504, 0.2744409, 0.288635155, 0.32220385, 0.351476799, 0.41603164, 0.469219463, 0.579852881, 0.667231071, 0.846088181, 0.991877747, 1.75110348", \
            "0.28994541, 0.306671331, 0.322151279, 0.358729643, 0.39092811, 0.462048527, 0.520826523, 0.643366969, 0.740117936, 0.937292328, 1.09247288, 1.85077034", \
            "0.31945253, 0.337292898, 0.354021243, 0.39337526, 0.428082536, 0.505334935, 0.569138012, 0.702651136, 0.808179787, 1.02275111, 1.19051595, 1.95068584");
        }
        rise_transition (unripple_delay_12x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.0206620889, 0.0249639709, 0.0292644768, 0.0406280301, 0.0519982157, 0.0818244168, 0.11164914, 0.189993871, 0.26857298, 0.474197229, 0.680689591, 1.76524208", \
            "0.020714923, 0.0250098142, 0.0293920842, 0.0407159592, 0.0520089488, 0.0818591212, 0.111666232, 0.190005605, 0.268563735, 0.47465424, 0.680672705, 1.76519902", \
            "0.0228554513, 0.0266184215, 0.0304314419, 0.0409899315, 0.0519789459, 0.0819338653, 0.111569711, 0.190026922, 0.268544147, 0.474752922, 0.680923522, 1.76562332", \
            "0.0350068386, 0.0390517005, 0.0423835624, 0.0506893193, 0.0593684333, 0.0850556561, 0.112706452, 0.19024569, 0.268585391, 0.474758355, 0.680851283, 1.76517405", \
            "0.0470387964, 0.0521645385, 0.056315934, 0.0667745473, 0.0751837844, 0.096619074, 0.120983934, 0.191781346, 0.268559085, 0.474856734, 0.680956906, 1.76499287", \
            "0.0579278568, 0.0635569242, 0.0690450276, 0.0811208709, 0.0910769679, 0.113065827, 0.134227319, 0.1993358, 0.271283131, 0.474327018, 0.680792619, 1.76519388", \
            "0.0783075073, 0.0862058937, 0.093201832, 0.109333511, 0.122198658, 0.150564969, 0.173147217, 0.228573641, 0.29057947, 0.478607327, 0.681112863, 1.7651657", \
            "0.0961663248, 0.105419053, 0.113913971, 0.133304433, 0.149429047, 0.181607633, 0.210051055, 0.266759885, 0.320775818, 0.493651901, 0.685388221, 1.76523978", \
            "0.113645057, 0.124699943, 0.135318037, 0.157943531, 0.176477789, 0.215365894, 0.247474849, 0.312942199, 0.366690994, 0.520985742, 0.701535137, 1.76553073", \
            "0.129421737, 0.142625921, 0.154185496, 0.179686323, 0.201317505, 0.246196704, 0.282016607, 0.353421065, 0.412583886, 0.558710326, 0.726250933, 1.76566627", \
            "0.144039594, 0.157907698, 0.170699962, 0.19946782, 0.223567165, 0.273836321, 0.312444295, 0.393373404, 0.455544556, 0.598874674, 0.75821975, 1.76569296", \
            "0.157580934, 0.173330985, 0.186597706, 0.218638911, 0.245179772, 0.299233591, 0.343569897, 0.430547392, 0.498671348, 0.642878092, 0.792425862, 1.76960037");
        }
        cell_fall (unripple_delay_12x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.0195078373, 0.0219426357, 0.0242956771, 0.0303012098, 0.0361871117, 0.0514931534, 0.0667151738, 0.106655305, 0.14657849, 0.251667451, 0.356739056, 0.909828447", \
            "0.0233150984, 0.0257931483, 0.0281936259, 0.0343034088, 0.0402760438, 0.0556942321, 0.0709697846, 0.110986598, 0.150957946, 0.256063427, 0.361062827, 0.914341263", \
            "0.0299838169, 0.0331186629, 0.0359773292, 0.0428641844, 0.0490497289, 0.0646634427, 0.0800140136, 0.12014793, 0.160139392, 0.265335159, 0.370408952, 0.923621504", \
            "0.0386299127, 0.0432450923, 0.0473738206, 0.0568636725, 0.0651387298, 0.0838264816, 0.100408472, 0.141002016, 0.181120517, 0.286377149, 0.391571496, 0.944922039", \
            "0.0432980241, 0.0494599943, 0.054933304, 0.0673024119, 0.0778455299, 0.10082193, 0.120216692, 0.164519077, 0.20497848, 0.310594282, 0.415835216, 0.969415425", \
            "0.0451061039, 0.0526148849, 0.0592778153, 0.07427914, 0.0868779556, 0.113866291, 0.136325336, 0.185519595, 0.228576932, 0.334752611, 0.440004667, 0.993507458", \
            "0.0436235035, 0.0537601948, 0.0627541189, 0.0828504518, 0.099694643, 0.13545667, 0.164172778, 0.225020033, 0.275345765, 0.389556086, 0.495493193, 1.04974892", \
            "0.0377323259, 0.0501060297, 0.0611043033, 0.0855859555, 0.105992828, 0.149244032, 0.183893376, 0.255821895, 0.313510814, 0.439821225, 0.550376012, 1.10547253", \
            "0.0279296329, 0.0425912841, 0.0555355664, 0.0844657432, 0.108503557, 0.159357558, 0.2000308, 0.283897609, 0.350014966, 0.490609236, 0.609714758, 1.17000618", \
            "0.0162822679, 0.0328958016, 0.0476121944, 0.0803938101, 0.107668395, 0.165402348, 0.211425208, 0.305916575, 0.380093099, 0.535082983, 0.663105563, 1.23390817", \
            "0.00338433387, 0.021763344, 0.0380077277, 0.0742597214, 0.104541189, 0.168388549, 0.219432221, 0.323933975, 0.405960228, 0.574478601, 0.712016615, 1.29758095", \
            "-0.0103330585, 0.0095911219, 0.0272157565, 0.0666704789, 0.0996171787, 0.169249897, 0.224914551, 0.338695962, 0.427924352, 0.610226659, 0.75608081, 1.3609221");
        }
        fall_transition (unripple_delay_12x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
          values ("0.010438197, 0.0133779778, 0.0162849628, 0.0239740657, 0.0317211657, 0.0520229343, 0.072429023, 0.125975069, 0.179489413, 0.320560677, 0.461028243, 1.20433873", \
            "0.0107149172, 0.0135015618, 0.01640718, 0.0240957167, 0.0317795341, 0.0520444689, 0.0724208632, 0.125992544, 0.179593629, 0.320334685, 0.461685231, 1.20395563", \
            "0.0142857799, 0.0169501372, 0.019424099, 0.0259868643, 0.0330773228, 0.0525189178, 0.0725687029, 0.125850228, 0.179511767, 0.320425277, 0.461540225, 1.20428022", \
            "0.0226385191, 0.0256841097, 0.0285092684, 0.0356482151, 0.0424157429, 0.0592282823, 0.0768631005, 0.127310915, 0.179927313, 0.320658051, 0.461572224, 1.20378633", \
            "0.0314742959, 0.0350674298, 0.038361388, 0.0463355394, 0.0535950826, 0.0716006796, 0.0884976915, 0.133840264, 0.183689413, 0.320900585, 0.461639479, 1.20359646", \
            "0.039493117, 0.0436137565, 0.0472567514, 0.0562681708, 0.0642636446, 0.0833897272, 0.100575043, 0.144451996, 0.19047351, 0.323237023, 0.461598935, 1.20442117", \
            "0.0564229811, 0.0614888944, 0.0661068934, 0.0769948405, 0.0865485093, 0.108443104, 0.12701966, 0.173867791, 0.217043047, 0.337258982, 0.47004247, 1.20396645", \
            "0.0720379733, 0.0778269767, 0.0831588915, 0.0957243101, 0.106732565, 0.131310176, 0.152772851, 0.20103092, 0.247140585, 0.361309543, 0.484759376, 1.20458381", \
            "0.0890471859, 0.0954506156, 0.101344518, 0.115555463, 0.128024004, 0.155275309, 0.178765949, 0.232018025, 0.279027664, 0.395447709, 0.51005073, 1.20871581", \
            "0.105152772, 0.112138643, 0.118772327, 0.134391884, 0.147620784, 0.178163655, 0.204262799, 0.260653435, 0.311079177, 0.431017111, 0.541539211, 1.21793756", \
            "0.120431029, 0.127938322, 0.135042961, 0.151855712, 0.166983675, 0.199713865, 0.227673605, 0.288776971, 0.340350599, 0.463692758, 0.57908398, 1.2302921", \
            "0.134834631, 0.142827988, 0.14988862, 0.168792964, 0.184905587, 0.22043499, 0.249661435, 0.315189278, 0.369189784, 0.49614753, 0.613728944, 1.24756253");
        }
      }
    }
  }
}
