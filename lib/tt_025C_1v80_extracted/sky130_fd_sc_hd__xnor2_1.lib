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
  lu_table_template ("unripple_delay_9x10") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  power_lut_template ("unripple_power_9x10") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  cell ("sky130_fd_sc_hd__xnor2_1") {
    area : 8.7584;
    cell_leakage_power : 0.00365092195;
    leakage_power () {
      value : 0.00033982358;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.0055855944;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.003049911;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.0056283588;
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
      capacitance : 0.00446426484;
      rise_capacitance : 0.00447681461;
      fall_capacitance : 0.00445171507;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00452890994;
      rise_capacitance : 0.00452980503;
      fall_capacitance : 0.00452801486;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(A&B) | (!A&!B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (unripple_power_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0147665109, 0.0147816189, 0.0148055064, 0.0148250557, 0.0148179559, 0.0148285047, 0.0148092143, 0.0147828997, 0.0146890989, 0.0146104804", \
            "0.014619646, 0.0146436462, 0.0146852682, 0.0147301011, 0.0147445857, 0.0147593028, 0.0147686957, 0.0147511546, 0.0146799246, 0.0146029508", \
            "0.0144780899, 0.0145025075, 0.0145496625, 0.0146164605, 0.0146491002, 0.0146859673, 0.0147176718, 0.0147152236, 0.0146791241, 0.0146077623", \
            "0.0143812761, 0.0143925507, 0.0144133483, 0.0144599135, 0.0145228479, 0.0145725644, 0.014627303, 0.0146529613, 0.0146466429, 0.0145951633", \
            "0.014325598, 0.0143307482, 0.0143383891, 0.0143636849, 0.0143726586, 0.014405347, 0.0145231155, 0.0145532936, 0.014577696, 0.0145578781", \
            "0.0143275353, 0.0143361373, 0.0143505435, 0.0143366973, 0.0143776166, 0.014386204, 0.0144043678, 0.0144720025, 0.0145352433, 0.0145113864", \
            "0.0143529892, 0.0143542715, 0.0143592282, 0.0143653685, 0.0143580009, 0.0143857187, 0.0144370335, 0.0144091143, 0.0145227816, 0.0144967192", \
            "0.0145309249, 0.0145189426, 0.014491242, 0.0144575609, 0.0144577376, 0.014434384, 0.0144288818, 0.0144785594, 0.0144632889, 0.0144265532", \
            "0.014849998, 0.0148149855, 0.0147626252, 0.0146665871, 0.0146067124, 0.0145862062, 0.0145052598, 0.0144933827, 0.0145454764, 0.0145181511");
        }
        fall_power (unripple_power_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.000683041182, 0.000684896216, 0.000688776506, 0.000696711824, 0.000707516074, 0.000718392325, 0.000731709884, 0.000744620538, 0.000768528872, 0.000786897167", \
            "0.000579322067, 0.000587221272, 0.000601066345, 0.000615827535, 0.00062721647, 0.000636859074, 0.000652310943, 0.000665988947, 0.000693930728, 0.000712728565", \
            "0.00045407966, 0.000473840638, 0.000500718299, 0.000533447941, 0.00055518927, 0.000570075, 0.000593807798, 0.000609997395, 0.000642919688, 0.000661635539", \
            "0.000301441482, 0.000329961334, 0.000372895953, 0.000436776566, 0.000471565415, 0.000496206523, 0.000534594071, 0.00056097067, 0.000602119581, 0.000628743077", \
            "0.000171117326, 0.000191871901, 0.00023012185, 0.000301207161, 0.000354107569, 0.000389774691, 0.000458316669, 0.000492466737, 0.000554146401, 0.000588025703", \
            "0.000153937883, 0.000167023388, 0.000191376988, 0.000244757341, 0.000292083369, 0.00033373581, 0.000401003651, 0.000454243905, 0.000515633846, 0.000556825262", \
            "0.000189237853, 0.000195168189, 0.000209789284, 0.000245032432, 0.000276632186, 0.00031049754, 0.000377498444, 0.00042582509, 0.000501233937, 0.00053767759", \
            "0.000389942064, 0.000380529246, 0.000367242795, 0.000350739808, 0.000350631723, 0.000359119244, 0.00038636639, 0.000426700063, 0.000492771933, 0.000533886893", \
            "0.000696275373, 0.000675511458, 0.00063228339, 0.000563426422, 0.000526997318, 0.000503825101, 0.000487051712, 0.000493819076, 0.000535481591, 0.000568250963");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (unripple_power_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.00453501601, 0.00464519434, 0.00483491341, 0.0050343131, 0.00509800888, 0.00510451368, 0.00507251334, 0.00503931708, 0.00491475416, 0.00484679896", \
            "0.00434020372, 0.00445202418, 0.00464317255, 0.00485114933, 0.0049272889, 0.00493965864, 0.00492527895, 0.00489542531, 0.00481578491, 0.00475514437", \
            "0.00407193393, 0.00417231079, 0.00433890861, 0.00455649455, 0.00466144291, 0.00469843666, 0.00470715702, 0.00468959985, 0.00461570548, 0.00455998352", \
            "0.00375987651, 0.00384727411, 0.00399998449, 0.00422032905, 0.00436429194, 0.0044292072, 0.00449794648, 0.00451075743, 0.004473929, 0.00442555085", \
            "0.00353476261, 0.00360511834, 0.00372729762, 0.00392417849, 0.00405128156, 0.00414440286, 0.00427586452, 0.00434100655, 0.00435228992, 0.00434424115", \
            "0.00349931702, 0.00355051865, 0.00365515543, 0.00381705534, 0.00397926018, 0.00409057228, 0.00417656619, 0.00422990749, 0.00429990173, 0.00430003981", \
            "0.00355601287, 0.00360297953, 0.00369237234, 0.00382813456, 0.0039566325, 0.00407705969, 0.00425347092, 0.00429308026, 0.00426820717, 0.00432858752", \
            "0.00386810823, 0.00390709478, 0.00398200613, 0.00407914897, 0.00417492133, 0.00426578416, 0.00442638485, 0.00455483043, 0.00466002847, 0.00451392873", \
            "0.00433846616, 0.00436542563, 0.00444790978, 0.00451813046, 0.00458870028, 0.00466911282, 0.00481071471, 0.00489164192, 0.0051372356, 0.00514424152");
        }
        fall_power (unripple_power_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0219353693, 0.0220368626, 0.0222056731, 0.0224099524, 0.0225275502, 0.022594759, 0.0226736649, 0.022715764, 0.0227761391, 0.0228032807", \
            "0.0217906452, 0.0218893978, 0.0220528947, 0.0222599359, 0.0223756693, 0.0224444193, 0.0225235959, 0.022566328, 0.0226235605, 0.0226537629", \
            "0.0216061207, 0.021699641, 0.0218532243, 0.0220446515, 0.0221627479, 0.0222361535, 0.0223212448, 0.0223674461, 0.0224275665, 0.0224585615", \
            "0.0213922472, 0.0214668351, 0.0215998505, 0.0217902752, 0.0219222683, 0.0220082001, 0.0221169965, 0.0221767471, 0.0222535557, 0.02229311", \
            "0.0212989057, 0.0213585603, 0.0214627539, 0.0216363983, 0.0217791222, 0.0218812198, 0.0220191231, 0.0220994914, 0.0222033461, 0.0222585219", \
            "0.0214115173, 0.0214596404, 0.0215493688, 0.0216986402, 0.0218244041, 0.0219271763, 0.0220869231, 0.0221778345, 0.022294458, 0.0223619136", \
            "0.0216022828, 0.0216443912, 0.0217166448, 0.021854911, 0.021971898, 0.0220718857, 0.022233072, 0.0223340132, 0.0224641549, 0.0225357292", \
            "0.0222066402, 0.0222207045, 0.0222654927, 0.0223792209, 0.0224789267, 0.0225571676, 0.0227182029, 0.0228313675, 0.0229797084, 0.0230636768", \
            "0.0229047652, 0.0229072917, 0.0229359717, 0.0230196945, 0.023110813, 0.0231855193, 0.023311316, 0.0234222346, 0.0235947358, 0.0236882019");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!B)";
        cell_rise (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0941455266, 0.104342065, 0.127154879, 0.178211225, 0.235774279, 0.293095476, 0.423225891, 0.553145946, 0.848605025, 1.14394577", \
            "0.0989813485, 0.109284844, 0.132282479, 0.183587722, 0.241299321, 0.298700369, 0.428934006, 0.558905284, 0.854436672, 1.14977281", \
            "0.111179413, 0.121484053, 0.144557704, 0.196084605, 0.253979348, 0.311527886, 0.44195299, 0.57203103, 0.86767146, 1.16310123", \
            "0.138335909, 0.148600136, 0.171556425, 0.223052873, 0.281015846, 0.338644105, 0.469245062, 0.59946577, 0.8953356, 1.19085145", \
            "0.195827236, 0.207536561, 0.232497161, 0.284376533, 0.34218858, 0.399934024, 0.53065197, 0.661002636, 0.95706953, 1.25278372", \
            "0.250084991, 0.263954042, 0.293159183, 0.352246602, 0.41280949, 0.470581147, 0.601128324, 0.731966557, 1.02813905, 1.323864", \
            "0.296943629, 0.313054527, 0.346469589, 0.412592842, 0.479207223, 0.540397897, 0.67233511, 0.80232744, 1.09913908, 1.39489194", \
            "0.388361797, 0.409241848, 0.451950975, 0.534038091, 0.613509867, 0.685004279, 0.831299949, 0.965271746, 1.26254997, 1.55879269", \
            "0.467393855, 0.492114499, 0.542717557, 0.639460657, 0.731427707, 0.812652967, 0.975491423, 1.12160859, 1.42566582, 1.72259796");
        }
        rise_transition (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0761816035, 0.0895444559, 0.120004391, 0.189210381, 0.267655822, 0.346052462, 0.524711192, 0.703527819, 1.11008697, 1.51660746", \
            "0.076275458, 0.089575438, 0.119993039, 0.189215594, 0.267833736, 0.345987516, 0.525135395, 0.702968736, 1.11019247, 1.51648947", \
            "0.0763519455, 0.089774064, 0.120083709, 0.189092063, 0.267787683, 0.346356988, 0.524602285, 0.702926089, 1.1097891, 1.51656578", \
            "0.076780972, 0.0898041422, 0.120121923, 0.189216036, 0.267834305, 0.346433036, 0.52468093, 0.703862522, 1.11019188, 1.51655225", \
            "0.0919221163, 0.10342721, 0.130295941, 0.194221745, 0.269402001, 0.346439926, 0.525101237, 0.703755896, 1.11020305, 1.51589812", \
            "0.112555668, 0.124808019, 0.152142041, 0.210926251, 0.282102946, 0.354776173, 0.526849938, 0.702990961, 1.11030567, 1.5165424", \
            "0.133023188, 0.146054482, 0.174356014, 0.234704237, 0.301479344, 0.370626385, 0.53567817, 0.707426697, 1.11031245, 1.51677577", \
            "0.176746893, 0.192001409, 0.223660242, 0.28849723, 0.357630421, 0.422938436, 0.574304893, 0.735409061, 1.11966232, 1.51717377", \
            "0.215489615, 0.232830594, 0.268636007, 0.339486214, 0.412467532, 0.480298268, 0.627160074, 0.778046278, 1.14479239, 1.53141874");
        }
        cell_fall (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0363758593, 0.0402758927, 0.0488058159, 0.0674304757, 0.0881191775, 0.108590354, 0.154858792, 0.200948736, 0.305628892, 0.410159929", \
            "0.0413062, 0.0452362244, 0.0538160153, 0.0724978523, 0.093205, 0.113682971, 0.159960955, 0.20604846, 0.310729195, 0.415275508", \
            "0.0508722467, 0.0548212028, 0.0634475952, 0.08221899, 0.102982456, 0.123484981, 0.169799866, 0.215905795, 0.320615494, 0.425161172", \
            "0.0675060984, 0.0723096773, 0.0822925077, 0.1025033, 0.123558725, 0.144184842, 0.190629438, 0.236790603, 0.341569349, 0.446160855", \
            "0.0902448917, 0.0972510535, 0.111518539, 0.138552666, 0.164780012, 0.188550808, 0.237940612, 0.284570293, 0.389711062, 0.494479654", \
            "0.10380807, 0.113058526, 0.131682194, 0.166748974, 0.199630459, 0.228367306, 0.285748339, 0.337209385, 0.444800424, 0.549916533", \
            "0.110474512, 0.121643526, 0.144250792, 0.186376511, 0.225641034, 0.259521723, 0.325300165, 0.382438298, 0.498379491, 0.604985555", \
            "0.111867443, 0.126937786, 0.157232885, 0.213583269, 0.265676621, 0.310045081, 0.394828156, 0.466068988, 0.603171619, 0.723510987", \
            "0.102322105, 0.120734894, 0.157628472, 0.22610529, 0.289218628, 0.342829456, 0.444511496, 0.529177747, 0.688573666, 0.823638253");
        }
        fall_transition (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0243640265, 0.0291080254, 0.0397566064, 0.0638062897, 0.0909478309, 0.118049274, 0.17953984, 0.24100037, 0.380846512, 0.520631564", \
            "0.0244947989, 0.0293054162, 0.0400210857, 0.0639092363, 0.0910059746, 0.118084229, 0.179466047, 0.241032454, 0.380697668, 0.520623856", \
            "0.0250110857, 0.0296721477, 0.0401358631, 0.0639903911, 0.0910548175, 0.117983066, 0.179486723, 0.241040069, 0.38096267, 0.520609935", \
            "0.0314609093, 0.0359833871, 0.0456500628, 0.067312706, 0.0928823666, 0.118895449, 0.179486845, 0.241116827, 0.380921691, 0.520460683", \
            "0.0486423607, 0.0539290116, 0.0650159021, 0.0873877928, 0.110947797, 0.133650151, 0.188771627, 0.245728799, 0.381515555, 0.520592258", \
            "0.0668835929, 0.0733185169, 0.0863587878, 0.111311856, 0.13684197, 0.160458739, 0.212123997, 0.264262205, 0.391338432, 0.524595145", \
            "0.0836231829, 0.090961335, 0.10586661, 0.134292232, 0.162045087, 0.187066939, 0.240217328, 0.290747055, 0.40936374, 0.536843286", \
            "0.118419866, 0.127775371, 0.146554523, 0.181719604, 0.214293245, 0.243882502, 0.302529471, 0.35558405, 0.471428834, 0.585043802", \
            "0.150273366, 0.161160262, 0.183154059, 0.224221571, 0.261615761, 0.294320668, 0.360168443, 0.417990664, 0.537313791, 0.652494507");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(B)";
        cell_rise (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0770988181, 0.0829462222, 0.0952710196, 0.121091615, 0.14930226, 0.177183169, 0.240318961, 0.303501063, 0.447152741, 0.59057523", \
            "0.0813254877, 0.087176471, 0.099482501, 0.125303908, 0.153563233, 0.181477025, 0.244718666, 0.307828092, 0.451488971, 0.595214628", \
            "0.0900077031, 0.0958213335, 0.108076374, 0.13391576, 0.16224191, 0.190251035, 0.253580939, 0.316739101, 0.460252891, 0.604151324", \
            "0.108370708, 0.114203353, 0.126488312, 0.152423227, 0.180910361, 0.209040943, 0.272516909, 0.33590656, 0.479698084, 0.623409683", \
            "0.137001824, 0.143154802, 0.155860907, 0.182167641, 0.21090999, 0.239236382, 0.303030396, 0.366533583, 0.510552698, 0.654403459", \
            "0.157009311, 0.16351555, 0.176739615, 0.203467494, 0.23225539, 0.26060476, 0.324552873, 0.388221656, 0.53221933, 0.676290108", \
            "0.169640183, 0.176564508, 0.190322633, 0.217562513, 0.246446254, 0.274784812, 0.33874679, 0.402455831, 0.546768446, 0.690627349", \
            "0.183278753, 0.191278851, 0.206628623, 0.235257447, 0.264544316, 0.292909891, 0.35686764, 0.420521322, 0.565008853, 0.709312233", \
            "0.184649165, 0.19363375, 0.210668333, 0.241180023, 0.271190951, 0.299751645, 0.363559088, 0.427194253, 0.571517496, 0.716056787");
        }
        rise_transition (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0282214366, 0.0344891348, 0.0489128718, 0.0825322872, 0.121555127, 0.160994409, 0.250940951, 0.340965881, 0.545906375, 0.751296824", \
            "0.0284645376, 0.0346099233, 0.0490042012, 0.0826477419, 0.121659763, 0.160946893, 0.250905378, 0.340930863, 0.546035551, 0.751557092", \
            "0.0285234269, 0.0347785077, 0.0490611995, 0.082714361, 0.121724825, 0.160961084, 0.250984288, 0.341144911, 0.546167068, 0.751234856", \
            "0.029197225, 0.0353228609, 0.0495294367, 0.0828942406, 0.121802943, 0.161169787, 0.251037399, 0.340917441, 0.546014157, 0.751254936", \
            "0.0320323651, 0.0381933497, 0.0518217706, 0.0844496282, 0.122734635, 0.161689854, 0.25141037, 0.341284281, 0.546110021, 0.751655194", \
            "0.0353982735, 0.041141444, 0.0544005748, 0.0859178012, 0.123774005, 0.162648916, 0.25180723, 0.341418976, 0.546640227, 0.751285779", \
            "0.038619493, 0.0442794756, 0.0573113584, 0.0877451307, 0.124862191, 0.163298427, 0.252467616, 0.342182049, 0.54641296, 0.751864007", \
            "0.0463174165, 0.051915523, 0.0642338321, 0.0926119757, 0.127968828, 0.165227034, 0.253254235, 0.342812238, 0.547839978, 0.751562809", \
            "0.0530834498, 0.0589344076, 0.0712154051, 0.0982066095, 0.131862557, 0.167888431, 0.254460039, 0.343308632, 0.548424972, 0.75307367");
        }
        cell_fall (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0870607474, 0.0919609543, 0.1019417, 0.122007352, 0.143174057, 0.163760787, 0.210022853, 0.256054867, 0.360715201, 0.465245985", \
            "0.0925421558, 0.0974545026, 0.107440717, 0.127486365, 0.148657752, 0.169239417, 0.215493371, 0.261543686, 0.366190575, 0.47066877", \
            "0.105876413, 0.110777174, 0.120756845, 0.140790908, 0.161955255, 0.18254432, 0.228813365, 0.274878116, 0.37954069, 0.484019582", \
            "0.13763693, 0.142491949, 0.152443689, 0.172497916, 0.193713119, 0.214350552, 0.260696715, 0.306794881, 0.411432248, 0.516036928", \
            "0.203367836, 0.20856747, 0.219028073, 0.239678985, 0.261135154, 0.281875309, 0.328307331, 0.374450079, 0.479132117, 0.583682305", \
            "0.26245632, 0.268290273, 0.279666222, 0.301298525, 0.323305082, 0.344310379, 0.391017144, 0.437225495, 0.541954387, 0.646551427", \
            "0.312110343, 0.318535358, 0.330842353, 0.353565564, 0.376111046, 0.397337785, 0.444158934, 0.490457491, 0.595339957, 0.699896119", \
            "0.407525926, 0.415188247, 0.429592757, 0.454873361, 0.478837726, 0.500728647, 0.547988549, 0.594266247, 0.699122983, 0.80399848", \
            "0.488741517, 0.497230721, 0.513324456, 0.541169555, 0.566588013, 0.589315936, 0.637253023, 0.683572097, 0.788332881, 0.893011911");
        }
        fall_transition (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.023518847, 0.0280327838, 0.0380665145, 0.0607459404, 0.0867558724, 0.113030186, 0.173817299, 0.235014137, 0.374560295, 0.514146425", \
            "0.0236016006, 0.0281910181, 0.0382323121, 0.0607088741, 0.0867664434, 0.113036218, 0.173810014, 0.235008032, 0.374561022, 0.514174629", \
            "0.0236214171, 0.0282030754, 0.0383057984, 0.0608058647, 0.0867206389, 0.113030174, 0.173742005, 0.234759527, 0.374462617, 0.514180087", \
            "0.0237634093, 0.0283361824, 0.0384389666, 0.060900778, 0.0868013509, 0.11312735, 0.173883631, 0.234952381, 0.374599687, 0.514159942", \
            "0.026993425, 0.0313842198, 0.0410172772, 0.0627149446, 0.0879807233, 0.113949362, 0.174175483, 0.235002975, 0.374630718, 0.514200451", \
            "0.0316119215, 0.0358601801, 0.04499898, 0.0660314541, 0.0906355876, 0.115953814, 0.175507719, 0.235810119, 0.374901468, 0.514249883", \
            "0.0358428913, 0.0400857437, 0.0491667483, 0.0694813155, 0.0931427668, 0.117922886, 0.176679941, 0.23686132, 0.375395427, 0.514612064", \
            "0.0444490086, 0.0488634269, 0.0578611069, 0.0772144171, 0.0998777282, 0.123274214, 0.179745508, 0.238511277, 0.376398248, 0.515495999", \
            "0.0516576244, 0.0562565969, 0.0655901013, 0.0846796828, 0.10629791, 0.128789861, 0.183303176, 0.241146634, 0.377144715, 0.516438612");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (unripple_power_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0142817372, 0.0143042079, 0.0143404773, 0.0143776352, 0.0143810982, 0.0143904589, 0.0143876576, 0.0143650592, 0.0142962086, 0.0141917258", \
            "0.0140700964, 0.0141092639, 0.0141735109, 0.0142495502, 0.0142810104, 0.0143093651, 0.0143233686, 0.0143196139, 0.0142612101, 0.0141840617", \
            "0.0138746258, 0.0139111452, 0.013980776, 0.014080393, 0.0141405093, 0.0141927957, 0.0142482084, 0.0142578134, 0.0142416646, 0.0141860923", \
            "0.013785852, 0.0138007034, 0.0138309038, 0.0138951484, 0.0139776428, 0.0140390103, 0.0141220211, 0.0141626211, 0.0141746467, 0.0141493979", \
            "0.0138491988, 0.0138400019, 0.013825323, 0.0138309121, 0.0138340069, 0.0138676382, 0.0139876985, 0.0140304915, 0.0140692383, 0.014051733", \
            "0.0140416552, 0.0140265063, 0.0139949555, 0.0139190511, 0.0139037351, 0.0138785952, 0.0139056791, 0.0139308757, 0.0139959368, 0.0139786165", \
            "0.0142632311, 0.0142330214, 0.0141825145, 0.0140979854, 0.0140077672, 0.0139840348, 0.0139445419, 0.013936354, 0.0139779634, 0.0139535381", \
            "0.0148379359, 0.0147885631, 0.0146964201, 0.014545061, 0.0144379923, 0.014324303, 0.0141743864, 0.0140877839, 0.0139919586, 0.0138944077", \
            "0.0154665738, 0.0153964946, 0.0152710666, 0.0150585064, 0.0149029292, 0.0147859464, 0.0144824048, 0.0143672634, 0.0141837939, 0.0140368542");
        }
        fall_power (unripple_power_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("-0.00139175123, -0.00134521519, -0.00128342487, -0.00122283692, -0.00117861946, -0.00115279545, -0.00112326633, -0.00110498654, -0.00107879701, -0.00105818898", \
            "-0.00151847478, -0.00143870931, -0.00133441637, -0.00122667818, -0.00116091946, -0.00112562235, -0.00108111563, -0.00105435918, -0.0010182001, -0.00099636174", \
            "-0.00173968301, -0.00164079695, -0.00149025164, -0.00132109452, -0.00122217177, -0.00116298524, -0.00109473443, -0.00105647227, -0.00100617171, -0.000976243022", \
            "-0.00198575317, -0.00189883513, -0.00174822796, -0.00153520662, -0.00139056016, -0.00129731799, -0.0011792932, -0.00111618671, -0.00103514043, -0.000992877973", \
            "-0.00214792152, -0.00209854131, -0.00199943847, -0.00181000407, -0.00166043619, -0.00154338726, -0.0013653731, -0.00126529958, -0.00113633739, -0.00106651128", \
            "-0.00213841145, -0.00212197302, -0.00206647888, -0.00193628394, -0.00181268934, -0.00170895394, -0.00151708959, -0.00139622423, -0.00123335562, -0.00114410794", \
            "-0.0020735487, -0.00206745691, -0.00204304976, -0.00197038395, -0.00187635745, -0.00179664528, -0.00161434071, -0.0014856053, -0.00130820438, -0.00120730077", \
            "-0.00178091239, -0.00180568937, -0.00184363365, -0.00186169969, -0.00184391299, -0.00180714976, -0.00171979697, -0.00160652545, -0.00141309228, -0.00130435506", \
            "-0.00135666421, -0.00141597963, -0.00152240337, -0.0016274262, -0.0016663296, -0.00168428295, -0.00166114966, -0.00161458305, -0.0014498262, -0.00133773118");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (unripple_power_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.00619587037, 0.00630900894, 0.00649433328, 0.00666340321, 0.00668531911, 0.00666240044, 0.00658232061, 0.00652485573, 0.00638944501, 0.00628645144", \
            "0.00596273574, 0.00607536087, 0.0062573198, 0.00643589504, 0.00647271472, 0.00646041254, 0.00640051928, 0.00634031044, 0.00622182126, 0.00612574761", \
            "0.00560677733, 0.00569731979, 0.00584567058, 0.00602572382, 0.00611021572, 0.00612927887, 0.00610813953, 0.00606830814, 0.00596812809, 0.00589292103", \
            "0.00516339847, 0.00523490953, 0.00536275166, 0.00555728242, 0.00568731536, 0.00574768244, 0.00581057831, 0.005805303, 0.00575668539, 0.00570074949", \
            "0.00495562785, 0.00501275194, 0.00511130793, 0.00528550459, 0.0053887872, 0.00546887204, 0.0055879768, 0.0056514766, 0.00566976756, 0.00564051022", \
            "0.00501859262, 0.0050624328, 0.0051492117, 0.00528516546, 0.00542402871, 0.00554841141, 0.00559396014, 0.0056350926, 0.00570645279, 0.00572888521", \
            "0.00518990363, 0.00522647146, 0.00529685582, 0.00541510044, 0.00553273783, 0.00562703255, 0.00581650288, 0.00586426791, 0.00582582613, 0.00580496438", \
            "0.00575135966, 0.00577647292, 0.00583783132, 0.00592155499, 0.00601029419, 0.00609625223, 0.00624970341, 0.00636366023, 0.00655319032, 0.00635660166", \
            "0.0064503709, 0.00646618508, 0.00650648746, 0.00657985485, 0.00664188667, 0.00670511584, 0.00687477092, 0.00698219089, 0.00717751427, 0.00725405562");
        }
        fall_power (unripple_power_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0214838799, 0.0214342366, 0.0213114634, 0.0210626254, 0.0208603977, 0.0207244072, 0.0205368851, 0.0204326733, 0.0203263768, 0.0202723667", \
            "0.0211031125, 0.021052861, 0.020931678, 0.0206946176, 0.0204989385, 0.0203628416, 0.0201769938, 0.0200746317, 0.0199673886, 0.0199165237", \
            "0.0206039159, 0.0205573073, 0.0204512077, 0.0202436117, 0.020070314, 0.0199494275, 0.0197755722, 0.0196784155, 0.0195720153, 0.0195185053", \
            "0.0200187966, 0.0199992883, 0.0199468046, 0.0198282124, 0.0197163505, 0.0196284745, 0.0194919066, 0.0194094979, 0.0193103312, 0.0192585557", \
            "0.0196318932, 0.0196384441, 0.0196387506, 0.0196142093, 0.0195697959, 0.0195271228, 0.0194477262, 0.0193890872, 0.0193116372, 0.019265978", \
            "0.0196007891, 0.019608599, 0.0196320542, 0.0196508341, 0.0196425428, 0.0196252978, 0.0195896815, 0.0195504367, 0.0194821765, 0.0194408385", \
            "0.0197069164, 0.0197217771, 0.0197453913, 0.0197818901, 0.0198016011, 0.0198038248, 0.0197895402, 0.0197636341, 0.0197179772, 0.0196742902", \
            "0.0201999585, 0.0202059255, 0.0202293282, 0.020274333, 0.0203130591, 0.0203380444, 0.0203595194, 0.0203656623, 0.0203506949, 0.0203202497", \
            "0.0208344982, 0.0208375349, 0.0208608452, 0.020903683, 0.0209469656, 0.0209787273, 0.0210158856, 0.0210366235, 0.0210513698, 0.0210434274");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A)";
        cell_rise (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0813068868, 0.0916288531, 0.114605351, 0.165848875, 0.223482947, 0.280845754, 0.411026677, 0.540973227, 0.83647677, 1.13180784", \
            "0.0845058529, 0.0949789774, 0.118229151, 0.169831904, 0.227704868, 0.28521169, 0.415555117, 0.545571724, 0.841168593, 1.13654253", \
            "0.095238963, 0.105671286, 0.128986492, 0.180829425, 0.238963045, 0.296650826, 0.427255744, 0.557448522, 0.853232481, 1.14871444", \
            "0.123999869, 0.134262088, 0.157277508, 0.208864654, 0.266977874, 0.324725618, 0.455552018, 0.585913216, 0.881958321, 1.17756662", \
            "0.187778344, 0.200182927, 0.22560924, 0.276802338, 0.334473746, 0.391963774, 0.522519752, 0.652812661, 0.948966255, 1.24468505", \
            "0.24477224, 0.26064123, 0.293046638, 0.354789418, 0.413853517, 0.470994449, 0.601075462, 0.731063448, 1.02687296, 1.32253896", \
            "0.292738961, 0.311446554, 0.349643286, 0.422373744, 0.491048559, 0.550826897, 0.680376287, 0.810193223, 1.10541887, 1.40082076", \
            "0.385795664, 0.409637244, 0.458581235, 0.552049873, 0.640195891, 0.716450249, 0.863949655, 0.993643962, 1.28808795, 1.58262221", \
            "0.466096319, 0.493844473, 0.551192107, 0.661166973, 0.765290427, 0.855419405, 1.02910724, 1.17594546, 1.47195576, 1.76590063");
        }
        rise_transition (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0760450327, 0.0894568654, 0.119969197, 0.189043788, 0.267810239, 0.346431695, 0.524610225, 0.703863053, 1.110184, 1.51581739", \
            "0.0760959804, 0.0894980271, 0.119953025, 0.189197783, 0.267794811, 0.346425852, 0.525093805, 0.703576976, 1.11024201, 1.51466478", \
            "0.0759822875, 0.0895032004, 0.120080765, 0.189148579, 0.267834536, 0.346238928, 0.525121822, 0.702920544, 1.11018851, 1.51658223", \
            "0.0779016665, 0.0903591104, 0.119811079, 0.189144991, 0.267647584, 0.346056236, 0.524896801, 0.702905132, 1.1101845, 1.51544656", \
            "0.10313364, 0.11362289, 0.137511207, 0.196924652, 0.269855163, 0.346390183, 0.525089062, 0.70371816, 1.11018964, 1.5163289", \
            "0.130210285, 0.143588414, 0.171382294, 0.224612089, 0.289219878, 0.357759367, 0.526727923, 0.703463539, 1.11029555, 1.51653604", \
            "0.154191084, 0.169809025, 0.201342474, 0.260648829, 0.319643016, 0.382386713, 0.53944759, 0.709056036, 1.11016031, 1.51674024", \
            "0.201141354, 0.221189285, 0.26124104, 0.334300752, 0.402479994, 0.460910935, 0.597753008, 0.746889458, 1.12219964, 1.51665949", \
            "0.239032077, 0.263808954, 0.311368556, 0.396164075, 0.474789847, 0.543239252, 0.678509184, 0.813357344, 1.16239981, 1.53674561");
        }
        cell_fall (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0295803082, 0.0332978077, 0.0415286214, 0.0597854964, 0.0802762541, 0.100610088, 0.146732913, 0.192757098, 0.297285059, 0.401803675", \
            "0.0345479449, 0.0384136641, 0.0468633967, 0.0653628135, 0.0859607815, 0.106352232, 0.152487071, 0.198488577, 0.303057849, 0.407601779", \
            "0.0437372956, 0.0477766029, 0.0564196144, 0.0752039986, 0.0959540975, 0.116444262, 0.162723825, 0.208782011, 0.313359967, 0.417964646", \
            "0.057139583, 0.0626036716, 0.0735519912, 0.0947132226, 0.116034405, 0.136776675, 0.183385002, 0.229603383, 0.334348859, 0.438945665", \
            "0.072343013, 0.0807541464, 0.0972776965, 0.127244351, 0.155200412, 0.179802714, 0.230047973, 0.276813354, 0.382194482, 0.486913069", \
            "0.0785698153, 0.0898805671, 0.111882873, 0.151319034, 0.186738554, 0.217112925, 0.276429643, 0.328664128, 0.436859855, 0.542190763", \
            "0.0788567363, 0.0927000388, 0.119530395, 0.167172399, 0.209687411, 0.245723685, 0.314341688, 0.372891694, 0.489965137, 0.596831698", \
            "0.0675754004, 0.086513446, 0.122932891, 0.186991594, 0.24375382, 0.291196403, 0.379906879, 0.453585905, 0.593341226, 0.714692065", \
            "0.0470126497, 0.070365356, 0.115028223, 0.193199038, 0.262130925, 0.31950479, 0.426178214, 0.513668754, 0.676984407, 0.813681125");
        }
        fall_transition (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0177041462, 0.0224749065, 0.0332866673, 0.0574863918, 0.0848184983, 0.111907888, 0.173431461, 0.234884101, 0.374742861, 0.514259844", \
            "0.0179508302, 0.0227671734, 0.0336465516, 0.0577497832, 0.0849692802, 0.112042341, 0.173583127, 0.234992602, 0.374635639, 0.514174603", \
            "0.0191840668, 0.0236346877, 0.0339966132, 0.0579365203, 0.0851092535, 0.112030223, 0.173400673, 0.23495999, 0.374615699, 0.513949737", \
            "0.0267680181, 0.0311770887, 0.0408564316, 0.0617317233, 0.087077537, 0.113089722, 0.173740667, 0.23508772, 0.374715368, 0.514117625", \
            "0.0443797423, 0.0498447837, 0.0610399162, 0.0833662022, 0.106843942, 0.129409128, 0.183199973, 0.24026039, 0.375506692, 0.514223292", \
            "0.0627151874, 0.0693765676, 0.0826770737, 0.10804368, 0.133396195, 0.157122102, 0.208207479, 0.259176129, 0.385602443, 0.518270958", \
            "0.0795515751, 0.0872816315, 0.102555337, 0.131106272, 0.158500617, 0.183616652, 0.236404857, 0.286786002, 0.404519986, 0.530772608", \
            "0.115575036, 0.125037639, 0.143920754, 0.178930687, 0.211694489, 0.240528173, 0.298139132, 0.35208157, 0.467489885, 0.581128608", \
            "0.149329416, 0.160072259, 0.181705861, 0.222143762, 0.259759928, 0.292062333, 0.356314602, 0.414095627, 0.533671682, 0.647723116");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(A)";
        cell_rise (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0760528798, 0.0819056365, 0.0942038021, 0.119890412, 0.147946338, 0.175670913, 0.238725142, 0.301682795, 0.445262658, 0.588760025", \
            "0.0799739755, 0.085822101, 0.0980850158, 0.123793353, 0.151877882, 0.179663814, 0.242742476, 0.305718101, 0.449103724, 0.592865058", \
            "0.0896604508, 0.0954435517, 0.107609679, 0.133305163, 0.161550457, 0.189474286, 0.252692902, 0.315779438, 0.459113541, 0.60294408", \
            "0.110727001, 0.116563532, 0.128808714, 0.15465685, 0.18307959, 0.211148267, 0.27470949, 0.337971717, 0.481744562, 0.625276321", \
            "0.139424908, 0.145520845, 0.158151732, 0.184476464, 0.213367394, 0.241930819, 0.305743328, 0.369202906, 0.513300228, 0.656744574", \
            "0.158460282, 0.16491972, 0.177929753, 0.204454254, 0.233211173, 0.261653004, 0.325905617, 0.389886593, 0.53405734, 0.67808333", \
            "0.169948855, 0.176880293, 0.190440237, 0.217302931, 0.246037769, 0.274362043, 0.3384705, 0.402691688, 0.547338819, 0.691214685", \
            "0.181134198, 0.189181151, 0.20442044, 0.232601019, 0.261531571, 0.289730185, 0.353617709, 0.417366299, 0.56266691, 0.70691957", \
            "0.18042574, 0.189554406, 0.206492887, 0.236580112, 0.26607707, 0.294264534, 0.357872201, 0.421446366, 0.566257368, 0.710366006");
        }
        rise_transition (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0282635077, 0.0345032147, 0.0489346084, 0.0826659332, 0.121699606, 0.161088589, 0.250970418, 0.341149035, 0.54615282, 0.751254961", \
            "0.0284366931, 0.0346252193, 0.049006587, 0.082585701, 0.121642059, 0.161080914, 0.251042864, 0.341094377, 0.546383143, 0.75162074", \
            "0.0285226029, 0.0347778005, 0.0491686691, 0.082703751, 0.121739589, 0.160966222, 0.250960906, 0.34106174, 0.54618623, 0.751660092", \
            "0.0297510322, 0.0359522949, 0.0498507115, 0.0829905608, 0.12187796, 0.161168268, 0.250921712, 0.340976531, 0.546139001, 0.751662435", \
            "0.0324304211, 0.0385197082, 0.0522612529, 0.0853206629, 0.123612154, 0.162525997, 0.251952315, 0.341648381, 0.546195632, 0.751399512", \
            "0.0361866023, 0.0417691906, 0.0547587405, 0.0863475461, 0.124386174, 0.163808831, 0.252802305, 0.342537216, 0.547184374, 0.75220613", \
            "0.0401421878, 0.045514867, 0.0576869609, 0.0879539187, 0.125276372, 0.163956108, 0.253644516, 0.343666876, 0.547525059, 0.752817981", \
            "0.0483552581, 0.0535582476, 0.0653658303, 0.0928379385, 0.12801145, 0.165402325, 0.253803497, 0.343822346, 0.550176134, 0.753685541", \
            "0.0556623796, 0.0611911073, 0.072744771, 0.0986882309, 0.131837978, 0.167813899, 0.254912078, 0.343963993, 0.549655903, 0.755387696");
        }
        cell_fall (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0887608748, 0.0929151559, 0.101700661, 0.120257154, 0.14055563, 0.160629286, 0.206247174, 0.251931028, 0.356118799, 0.46043193", \
            "0.0933880012, 0.0975441711, 0.106348071, 0.12491155, 0.145231896, 0.16532002, 0.210957213, 0.256646791, 0.36084757, 0.465154378", \
            "0.105668441, 0.109860167, 0.118717514, 0.137397138, 0.157770307, 0.17790254, 0.223562529, 0.269271538, 0.373466833, 0.477759956", \
            "0.136209773, 0.140502977, 0.14955607, 0.16852907, 0.189079898, 0.209302107, 0.255072424, 0.300806955, 0.405035594, 0.509313339", \
            "0.196454731, 0.201288476, 0.211213588, 0.231324301, 0.252553092, 0.273013616, 0.318943292, 0.364720491, 0.468970682, 0.573252794", \
            "0.249874821, 0.255248411, 0.266126666, 0.287368288, 0.309215289, 0.330175365, 0.376800722, 0.422882701, 0.527097081, 0.631346667", \
            "0.294647944, 0.300694591, 0.312545875, 0.334888757, 0.357351099, 0.378535875, 0.425340606, 0.471621374, 0.576470846, 0.680676583", \
            "0.381097026, 0.388307858, 0.402226567, 0.42739585, 0.451308506, 0.47327637, 0.52058354, 0.566847279, 0.671744571, 0.776471968", \
            "0.455008815, 0.463112173, 0.478671322, 0.506524083, 0.532127261, 0.554928213, 0.603102767, 0.649460012, 0.754144473, 0.858857122");
        }
        fall_transition (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0285103216, 0.033190102, 0.0435303819, 0.0665572544, 0.0927740554, 0.119209575, 0.18003999, 0.241224419, 0.380847386, 0.520624518", \
            "0.0286325635, 0.033340705, 0.0437446942, 0.0665602306, 0.0927750069, 0.119197288, 0.179782318, 0.241230599, 0.380605082, 0.520583253", \
            "0.0287157024, 0.0333973462, 0.0438207994, 0.0666385771, 0.0927324789, 0.119121189, 0.179897131, 0.241264221, 0.380698898, 0.520606104", \
            "0.029185385, 0.0338159189, 0.0440792946, 0.0667974695, 0.0927883398, 0.119153162, 0.180040135, 0.241224915, 0.380624887, 0.52062758", \
            "0.0306766857, 0.0354432851, 0.0457144201, 0.0683213844, 0.0939343726, 0.120047407, 0.180631069, 0.241384585, 0.380880797, 0.52061257", \
            "0.0333175402, 0.0379803724, 0.0479266836, 0.0696907, 0.0950537874, 0.120723316, 0.180505004, 0.241277479, 0.38071324, 0.520525996", \
            "0.0366783195, 0.041274914, 0.0510955453, 0.0724113697, 0.0966858027, 0.121612815, 0.181120301, 0.241404778, 0.380216162, 0.520218197", \
            "0.044037293, 0.0492053161, 0.0591863918, 0.0794364536, 0.102557261, 0.126290803, 0.182999922, 0.241974407, 0.380648402, 0.520568316", \
            "0.0503887394, 0.0559217431, 0.0666098718, 0.0869542931, 0.108921417, 0.13169337, 0.18636564, 0.244079758, 0.380733392, 0.519761826");
        }
      }
    }
  }
}
