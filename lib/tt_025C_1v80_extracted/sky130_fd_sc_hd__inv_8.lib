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
  lu_table_template ("unripple_delay_15x16") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
  }
  power_lut_template ("unripple_power_15x16") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
  }
  cell ("sky130_fd_sc_hd__inv_8") {
    area : 11.2608;
    cell_leakage_power : 0.0116690915;
    leakage_power () {
      value : 0.00165814386;
      when : "!A";
    }
    leakage_power () {
      value : 0.0216800392;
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
      capacitance : 0.0191482032;
      rise_capacitance : 0.0191491675;
      fall_capacitance : 0.019147239;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        related_pin : "A";
        rise_power (unripple_power_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.0482075478, 0.0486603712, 0.0493683882, 0.0499611201, 0.050802979, 0.0514434311, 0.0519286895, 0.0523181956, 0.0532015551, 0.0536914618, 0.0541703012, 0.0544905012, 0.0545422442, 0.0545070493, 0.0536101679, 0.0526129922", \
            "0.0470156848, 0.0472901242, 0.0477510108, 0.048156907, 0.0487616332, 0.0493058579, 0.0497814265, 0.0502023996, 0.0512952305, 0.0519984278, 0.0528504596, 0.0535145096, 0.0538321987, 0.0540176272, 0.0535340029, 0.0526035758", \
            "0.0466340428, 0.0468071909, 0.0471066814, 0.047388673, 0.0478693098, 0.0483115534, 0.0486578321, 0.0489884102, 0.0499560814, 0.0507000694, 0.0516942956, 0.0525924335, 0.0530963462, 0.0534632227, 0.0533295527, 0.0524699075", \
            "0.0465419658, 0.0466862222, 0.0468702108, 0.047074014, 0.0474103392, 0.0477313756, 0.0480728178, 0.0483737682, 0.049149213, 0.0498233977, 0.0508466901, 0.0518765108, 0.0524494047, 0.0529604976, 0.0530579679, 0.0524464284", \
            "0.046598394, 0.0466854296, 0.0468374656, 0.0469943415, 0.0471912405, 0.0473123586, 0.0474975805, 0.0476672303, 0.0482959356, 0.0489294857, 0.04958082, 0.0506711359, 0.0513314333, 0.0520949879, 0.0525245851, 0.0520727434", \
            "0.0467957522, 0.0468544834, 0.0469562167, 0.0470668401, 0.0472529861, 0.0473962346, 0.0475061659, 0.0475256309, 0.0479022239, 0.0482973292, 0.0491402755, 0.0498347349, 0.0505510006, 0.0513146408, 0.0520684608, 0.0516384612", \
            "0.0475331151, 0.0475334824, 0.0475387075, 0.0475537621, 0.0476339236, 0.0477240947, 0.0478241707, 0.0479139172, 0.0480284885, 0.0480239231, 0.0484089356, 0.0491869602, 0.0494337491, 0.050161029, 0.0511178211, 0.050978382", \
            "0.0484427576, 0.0483983522, 0.0483512448, 0.0482990663, 0.0482679266, 0.0482781978, 0.048323951, 0.0483488266, 0.0485313841, 0.048471259, 0.0483703708, 0.048617283, 0.0493045785, 0.0493822434, 0.0503234664, 0.0505095457", \
            "0.0496144724, 0.0495303561, 0.0494217267, 0.0493153298, 0.0491881311, 0.0491448704, 0.0490782853, 0.0490535918, 0.0490937621, 0.0491762317, 0.0488733162, 0.0486184313, 0.0488541152, 0.0493440236, 0.0497653706, 0.0496698183", \
            "0.0508860317, 0.0507659684, 0.0505978494, 0.0504526292, 0.0502329594, 0.0500982208, 0.0499735312, 0.0499071115, 0.0497755997, 0.0497234662, 0.049687097, 0.049014253, 0.0488717589, 0.0494687128, 0.049341497, 0.0492476241", \
            "0.0536344728, 0.0534286982, 0.0531305594, 0.0528809695, 0.052531043, 0.0522853373, 0.0520547923, 0.0518652664, 0.0514427977, 0.0512588275, 0.0510666375, 0.0504560123, 0.0497393583, 0.0491814111, 0.04874252, 0.0486228834", \
            "0.0570395278, 0.0567447806, 0.056305053, 0.0559500092, 0.0554773445, 0.0550691512, 0.0547363913, 0.054490239, 0.0538007165, 0.0532344637, 0.0527235691, 0.0523617021, 0.0516331956, 0.0501405058, 0.0501478782, 0.0481403199", \
            "0.060624573, 0.0602412642, 0.0596798377, 0.0592037755, 0.0585353034, 0.0580468653, 0.0575870453, 0.0572045843, 0.0562494016, 0.0555659853, 0.0547137723, 0.0540721713, 0.0537736925, 0.0515658626, 0.0502767909, 0.0481548781", \
            "0.0643362412, 0.0638731225, 0.0631726361, 0.0625857521, 0.061760432, 0.0611193264, 0.0605669674, 0.0601033636, 0.0589267865, 0.0580390329, 0.056902481, 0.055832115, 0.0552619897, 0.0533692341, 0.0498817102, 0.049727552", \
            "0.0681493837, 0.0676059328, 0.0667820771, 0.0661046803, 0.0651249796, 0.0643311531, 0.0636903789, 0.0631970475, 0.0616919697, 0.0606383632, 0.0592754296, 0.0577786397, 0.0570173459, 0.0556090581, 0.0506260178, 0.0506628972");
        }
        fall_power (unripple_power_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("-0.0108705088, -0.0104691378, -0.00986816845, -0.00941032317, -0.00881617909, -0.00840964015, -0.00811725324, -0.00790026171, -0.00743795215, -0.007208013, -0.00698058827, -0.0068114425, -0.00673341852, -0.00665516929, -0.00659034664, -0.00655624885", \
            "-0.012900328, -0.0125072981, -0.0119209918, -0.011415586, -0.0106603568, -0.0100811987, -0.00963695743, -0.00928288781, -0.00847455327, -0.00802838581, -0.00754789672, -0.00717602116, -0.00700261449, -0.00683472739, -0.00666456888, -0.00661142283", \
            "-0.0139791767, -0.0136434931, -0.0131037081, -0.0126350424, -0.0119183033, -0.0113441756, -0.0108595397, -0.010445164, -0.00942657762, -0.00881682571, -0.00813401953, -0.00757055904, -0.00729779944, -0.00703327508, -0.00675672701, -0.00667342467", \
            "-0.014508341, -0.0142493082, -0.013809878, -0.0133941707, -0.0127382453, -0.012173728, -0.011689267, -0.0112776605, -0.0101867582, -0.00948086994, -0.00864425875, -0.00793187635, -0.00757513415, -0.0072207218, -0.00684390683, -0.00673082528", \
            "-0.0149823472, -0.0148191746, -0.0145054118, -0.014221504, -0.0137450742, -0.0132741377, -0.0128685866, -0.0124880364, -0.0114082684, -0.010634067, -0.00961235489, -0.00864797409, -0.00813971753, -0.007617575, -0.00703288435, -0.00685526423", \
            "-0.0150471881, -0.0149348941, -0.0147279193, -0.0145213483, -0.0141635032, -0.0138116145, -0.0134643368, -0.0131528196, -0.0121839889, -0.011416623, -0.0103577166, -0.00925258435, -0.00863193912, -0.00797356529, -0.00720905021, -0.00697312308", \
            "-0.0146322348, -0.0146062594, -0.0145360211, -0.0144595272, -0.0142918416, -0.0141153762, -0.0139265866, -0.0137397108, -0.0130573084, -0.0124524384, -0.0114509833, -0.0102786089, -0.00953137258, -0.00866197453, -0.00757367483, -0.00721868938", \
            "-0.0138745936, -0.0139143554, -0.0139544463, -0.0139638083, -0.0139315337, -0.0138744163, -0.0137952723, -0.0136842469, -0.0132724321, -0.0128417455, -0.012037162, -0.0109297887, -0.0101690277, -0.00920109815, -0.00788184386, -0.0074347522", \
            "-0.0127901992, -0.0128725973, -0.0130126596, -0.0131086897, -0.0132188862, -0.0132794161, -0.0132935392, -0.0132738424, -0.0131151436, -0.0128720361, -0.0122940725, -0.0113758681, -0.0106508587, -0.00967131272, -0.00819082294, -0.00765344942", \
            "-0.0115543162, -0.0117167103, -0.0119373787, -0.0121155484, -0.0123286281, -0.0124813243, -0.012575837, -0.012632269, -0.0126985182, -0.0126206712, -0.0122715236, -0.01156623, -0.0109294478, -0.0099978999, -0.00844153416, -0.00783856469", \
            "-0.00880246203, -0.00905521388, -0.00942785247, -0.00975045879, -0.0101756314, -0.0105067914, -0.0107682551, -0.0109673734, -0.0113921507, -0.0116161612, -0.0116950939, -0.0114308741, -0.0110389966, -0.0102988941, -0.00879059925, -0.00811375513", \
            "-0.00534167704, -0.00569182221, -0.00621948697, -0.0066723078, -0.00732420352, -0.00783946295, -0.00825762089, -0.00858777854, -0.00944321915, -0.00995249381, -0.0104751994, -0.0107293398, -0.0106390097, -0.0102239, -0.00897649348, -0.00829563711", \
            "-0.00166734651, -0.00210110563, -0.00277833481, -0.00335389086, -0.00419750889, -0.0048867656, -0.0054425818, -0.00592740984, -0.00715535538, -0.00793878391, -0.00887727662, -0.0096206284, -0.0098510336, -0.00981840433, -0.0089474129, -0.008352566", \
            "0.00214923423, 0.00163186414, 0.000829472882, 0.000138969663, -0.000882582175, -0.00171861989, -0.00243243756, -0.00302505551, -0.00461672603, -0.00568175033, -0.00703135171, -0.00823860195, -0.0087859214, -0.00912941288, -0.00876810446, -0.00828968849", \
            "0.00605474805, 0.00547577872, 0.00455466162, 0.00376835487, 0.00257584563, 0.00158842078, 0.000759167723, 3.30711321e-05, -0.00190591908, -0.0032308376, -0.00498091056, -0.00664045164, -0.00750531651, -0.00824719645, -0.0084314044, -0.00811963219");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (unripple_delay_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.0183617437, 0.0197937529, 0.0222834655, 0.024713861, 0.0289456703, 0.0330669636, 0.0371103175, 0.0411057382, 0.0550864713, 0.0688219585, 0.0961063946, 0.144353793, 0.192594899, 0.288883848, 0.631844918, 0.975423116", \
            "0.0240484589, 0.0253940086, 0.0277465577, 0.0300313337, 0.0341528476, 0.0381986859, 0.0421887127, 0.0461919767, 0.0602171253, 0.0740904074, 0.101471893, 0.149963906, 0.198282657, 0.294566034, 0.637864631, 0.981481857", \
            "0.0309480405, 0.032367076, 0.0345826668, 0.0368275852, 0.0408110934, 0.0448139796, 0.0487819356, 0.0527181315, 0.0666607177, 0.0804927139, 0.10795712, 0.156587073, 0.204974739, 0.301366598, 0.645103464, 0.988473075", \
            "0.0364140003, 0.0382124194, 0.0411357829, 0.0438025849, 0.0477543969, 0.0516742929, 0.0555773722, 0.0594516043, 0.0733743273, 0.087164634, 0.114568358, 0.163194422, 0.211634588, 0.308103242, 0.651957351, 0.995278254", \
            "0.0469843112, 0.0493790683, 0.0532230165, 0.0567096683, 0.0622273609, 0.0671513452, 0.0716243654, 0.0755902224, 0.0893191119, 0.102943363, 0.130319686, 0.178877245, 0.227288998, 0.323925489, 0.667886766, 1.01134289", \
            "0.0559629342, 0.0588634407, 0.0634913566, 0.0676838262, 0.0743720288, 0.0801849044, 0.085513555, 0.0904637545, 0.105490399, 0.119089002, 0.146243182, 0.194712642, 0.243202553, 0.339690549, 0.683771171, 1.02675568", \
            "0.073186924, 0.0769664649, 0.0831689801, 0.0889181731, 0.0977610659, 0.105463694, 0.112530387, 0.119061815, 0.138881633, 0.155568024, 0.183636658, 0.232023754, 0.280306504, 0.376705337, 0.72080246, 1.06421508", \
            "0.0879189824, 0.0924049201, 0.0999419022, 0.106699465, 0.117503058, 0.126990761, 0.135412245, 0.143212171, 0.16718373, 0.187147144, 0.220402208, 0.269372337, 0.317596158, 0.413860078, 0.757803954, 1.10108822", \
            "0.103066075, 0.108324246, 0.117210015, 0.124913929, 0.137525434, 0.148489506, 0.158675427, 0.167979333, 0.195939383, 0.21941764, 0.25803091, 0.312893121, 0.360887417, 0.457191007, 0.800368015, 1.14370748", \
            "0.11707653, 0.123053358, 0.132769176, 0.141760644, 0.155938135, 0.16818866, 0.179682236, 0.189991235, 0.222007731, 0.248731108, 0.292179922, 0.353893913, 0.40423485, 0.500115636, 0.843501047, 1.1870155", \
            "0.143198209, 0.150222493, 0.161618775, 0.172131785, 0.18884419, 0.203641478, 0.217379483, 0.22982025, 0.268254232, 0.300629744, 0.353160852, 0.427186899, 0.487042168, 0.586955573, 0.93003235, 1.27319618", \
            "0.171251028, 0.179265028, 0.192173484, 0.204107778, 0.223195349, 0.240372387, 0.256053911, 0.270848917, 0.315371716, 0.353043117, 0.415241633, 0.502044438, 0.571735514, 0.685918909, 1.03030231, 1.3725807", \
            "0.198085808, 0.206607081, 0.221020287, 0.234045637, 0.255390149, 0.274387351, 0.291882903, 0.308215068, 0.358675617, 0.400928439, 0.471126273, 0.569170465, 0.648536477, 0.777485276, 1.13024339, 1.47200417", \
            "0.223760316, 0.233043441, 0.248737601, 0.262813674, 0.285753712, 0.306529464, 0.32579394, 0.343745733, 0.398403564, 0.445504542, 0.52325534, 0.631406453, 0.71996731, 0.862078201, 1.22943783, 1.57222958", \
            "0.248781363, 0.258725201, 0.27543721, 0.290338879, 0.315187249, 0.337596791, 0.358055498, 0.376775794, 0.436430758, 0.487511815, 0.571123103, 0.689615507, 0.785288143, 0.940591192, 1.32997018, 1.67322004");
        }
        rise_transition (unripple_delay_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.0117981482, 0.0134968389, 0.0164657595, 0.0194795141, 0.0248485791, 0.0302351055, 0.0356098352, 0.0409901155, 0.0602577327, 0.0795176566, 0.117959987, 0.186422794, 0.255092553, 0.392762127, 0.882961072, 1.37225704", \
            "0.0118310304, 0.0135022613, 0.0165811197, 0.0196514777, 0.0250022121, 0.0302886445, 0.035715213, 0.0410735913, 0.0601974859, 0.079495265, 0.117947078, 0.186474352, 0.255027126, 0.392627535, 0.883116397, 1.37337818", \
            "0.0144959445, 0.015689892, 0.0181001495, 0.0205920187, 0.0253532885, 0.0305025673, 0.035814244, 0.0412070556, 0.0603171512, 0.0794535285, 0.117842519, 0.18671796, 0.255422316, 0.392709546, 0.882607981, 1.37233716", \
            "0.018120377, 0.0191087194, 0.0209902708, 0.0231895546, 0.0274876031, 0.0318996353, 0.0367432745, 0.0416834191, 0.0605582803, 0.0796535769, 0.117864327, 0.186491932, 0.25530345, 0.392643362, 0.882147717, 1.37353212", \
            "0.0241763938, 0.0258204148, 0.028523506, 0.0310845269, 0.0344383779, 0.038012626, 0.0419692496, 0.0461775096, 0.0625960228, 0.0807059455, 0.11805454, 0.186586277, 0.255258774, 0.392190752, 0.881954339, 1.37341206", \
            "0.029381961, 0.0313250229, 0.0343660193, 0.0371933173, 0.0418732375, 0.0459879235, 0.0492996942, 0.0528473705, 0.0675081399, 0.0836292949, 0.119519785, 0.186699173, 0.25541028, 0.392485446, 0.882346087, 1.37342091", \
            "0.0401098355, 0.0424966519, 0.0466260685, 0.0501153207, 0.0558778058, 0.0611697072, 0.0658669831, 0.0699414951, 0.0832588013, 0.0963983789, 0.127699055, 0.18963157, 0.255725477, 0.392806608, 0.882088985, 1.37367657", \
            "0.0491627747, 0.0522040658, 0.0570133526, 0.0612823965, 0.0682846858, 0.0742745098, 0.0799474923, 0.0850984028, 0.100954537, 0.113932233, 0.140974882, 0.196819099, 0.26021971, 0.392941473, 0.883152562, 1.37313227", \
            "0.0582673151, 0.0618085834, 0.0677977561, 0.0729296585, 0.0806958536, 0.0882090408, 0.0945420136, 0.100365477, 0.118592157, 0.133394712, 0.160051302, 0.210478962, 0.268632103, 0.396029949, 0.882876832, 1.37351716", \
            "0.0663911872, 0.0705021633, 0.0772919558, 0.0832935941, 0.0924248137, 0.100606964, 0.107320394, 0.114617812, 0.134399862, 0.151946312, 0.180867959, 0.22785909, 0.281753284, 0.403397865, 0.883398039, 1.37364778", \
            "0.0812038785, 0.0858518569, 0.0938924253, 0.101318564, 0.11264374, 0.122435888, 0.131321382, 0.139326012, 0.164330985, 0.184083291, 0.217953583, 0.267671942, 0.314868749, 0.424234848, 0.883734603, 1.37313805", \
            "0.0964190832, 0.102060223, 0.111121379, 0.119476804, 0.132948195, 0.144723236, 0.15504682, 0.16509365, 0.194256447, 0.218144493, 0.256839678, 0.313396838, 0.359728834, 0.458843851, 0.893566131, 1.37402965", \
            "0.110311282, 0.116866344, 0.127244117, 0.136387371, 0.151240005, 0.164479088, 0.176655266, 0.187706451, 0.221181056, 0.247967141, 0.292189046, 0.355377589, 0.408235062, 0.498461, 0.909904733, 1.37835786", \
            "0.124100571, 0.130816497, 0.141726461, 0.151690693, 0.168147997, 0.183218427, 0.19638161, 0.208637755, 0.245333363, 0.275386056, 0.324759723, 0.394489066, 0.451542809, 0.546957898, 0.931195651, 1.38521697", \
            "0.137197631, 0.144248671, 0.155577995, 0.167013085, 0.18462585, 0.200163372, 0.214568562, 0.228007703, 0.268667865, 0.302149691, 0.356675343, 0.431153509, 0.49284291, 0.595583207, 0.959934505, 1.4011909");
        }
        cell_fall (unripple_delay_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.0109459539, 0.0115641106, 0.0126429087, 0.0136810783, 0.0154843406, 0.0172421381, 0.0189631424, 0.0206690583, 0.0266734772, 0.0326091004, 0.0444225242, 0.0654396116, 0.0864256912, 0.12837029, 0.278046887, 0.427760011", \
            "0.0146868641, 0.0155445122, 0.0169398571, 0.0181861203, 0.020125881, 0.0218966433, 0.0236463156, 0.0253869121, 0.0314404505, 0.0374074813, 0.0492664164, 0.070323055, 0.0913302807, 0.133298809, 0.282982657, 0.432599432", \
            "0.0172344413, 0.0183504713, 0.020182508, 0.0218421893, 0.0244876047, 0.0268174714, 0.0289281828, 0.0308876332, 0.037023214, 0.0430314963, 0.0548953194, 0.0759712045, 0.0969877802, 0.13897889, 0.288722234, 0.438381309", \
            "0.0189765792, 0.0203387996, 0.0225316046, 0.0245577425, 0.0277127886, 0.0305001637, 0.0330599835, 0.035382983, 0.0425664183, 0.0486741995, 0.0605629231, 0.0816607249, 0.102669419, 0.14467006, 0.29437193, 0.444127104", \
            "0.0214554207, 0.0232566816, 0.0261410698, 0.0287881488, 0.0329245604, 0.0366225222, 0.0399938268, 0.04306896, 0.0525869149, 0.0604890886, 0.0737819347, 0.0948951815, 0.115880151, 0.157840523, 0.307596986, 0.457197681", \
            "0.0227291296, 0.0249124015, 0.0283099183, 0.0315191901, 0.036482124, 0.040932961, 0.0449489724, 0.0486980757, 0.0601338065, 0.0695777054, 0.0855024788, 0.108120389, 0.129154254, 0.171040242, 0.320748299, 0.470471835", \
            "0.0230169524, 0.025861039, 0.0304595191, 0.0346970942, 0.041274635, 0.0471425262, 0.0524332923, 0.0572995463, 0.0723699621, 0.0850304799, 0.105881093, 0.135402847, 0.159587965, 0.201782112, 0.351224566, 0.500873277", \
            "0.0214497392, 0.0248790457, 0.0304709045, 0.0355041914, 0.0433895497, 0.0504145239, 0.0568645827, 0.0628788241, 0.0807357945, 0.095941111, 0.121021633, 0.15639515, 0.18517758, 0.232536941, 0.381952664, 0.531490105", \
            "0.0181112177, 0.0220797708, 0.0285708623, 0.034442222, 0.0438185688, 0.0520576174, 0.059753846, 0.0664492158, 0.0878681763, 0.105529818, 0.134928999, 0.175849538, 0.209582647, 0.264439773, 0.417562779, 0.566687382", \
            "0.0138285647, 0.0183512884, 0.0256931374, 0.0322943972, 0.0429081234, 0.0521551947, 0.0606288619, 0.0685704771, 0.0925248954, 0.112465788, 0.145361894, 0.192305457, 0.229930397, 0.291812405, 0.452870468, 0.602322609", \
            "0.00330507839, 0.00884579618, 0.0175784507, 0.0255260433, 0.038222672, 0.0493625053, 0.0595468801, 0.0692508672, 0.0976603974, 0.121834159, 0.161552438, 0.217527043, 0.263610345, 0.337232394, 0.523759031, 0.673431961", \
            "-0.0106510991, -0.0043874952, 0.005768759, 0.0150130075, 0.0300459353, 0.0430182153, 0.0547150537, 0.065933187, 0.0992603691, 0.127426436, 0.174421265, 0.239075339, 0.292483113, 0.37898008, 0.596015504, 0.755329353", \
            "-0.0262011575, -0.0190538827, -0.00753648343, 0.00273759261, 0.0195459634, 0.0340424659, 0.0478592356, 0.0598250581, 0.0978521965, 0.129333927, 0.182159473, 0.256370839, 0.315339174, 0.41392733, 0.65769392, 0.835759464", \
            "-0.0425314372, -0.0348959273, -0.0221131183, -0.0106620784, 0.00741588338, 0.0236245553, 0.0383005347, 0.0524020912, 0.0941682764, 0.129297585, 0.186744646, 0.269521045, 0.334439852, 0.442496518, 0.712121264, 0.907882988", \
            "-0.0595982564, -0.0514011999, -0.0378141587, -0.0252979177, -0.00571547436, 0.0119747427, 0.0280776892, 0.0425529637, 0.0885804406, 0.126106683, 0.189183424, 0.278947601, 0.350674403, 0.467009578, 0.760503434, 0.97234211");
        }
        fall_transition (unripple_delay_15x16) {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.0104683725, 0.014563515, 0.0186586575, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.00469044807, 0.00536657939, 0.00659952185, 0.00781909905, 0.00996551542, 0.0121590496, 0.0143176851, 0.0164784578, 0.0241981465, 0.0319457075, 0.0474392564, 0.075133187, 0.102730283, 0.158122948, 0.355706239, 0.552837285", \
            "0.00697956092, 0.00756702061, 0.00833359193, 0.00921438942, 0.0109562083, 0.0127997057, 0.014757043, 0.0167218837, 0.0243027107, 0.0320199119, 0.04746461, 0.075042157, 0.102770718, 0.157996588, 0.355908044, 0.553617001", \
            "0.0094270412, 0.0101681619, 0.0113964548, 0.0124790531, 0.014232778, 0.0156766632, 0.0172295652, 0.0188987668, 0.0254614137, 0.0324882389, 0.0475736518, 0.0751437672, 0.102789261, 0.158032582, 0.355499479, 0.553123342", \
            "0.0116834881, 0.0125374105, 0.0139138556, 0.0152004601, 0.0172237436, 0.0190910454, 0.0208039515, 0.022304553, 0.0279110309, 0.0343653924, 0.048268623, 0.0752200481, 0.102839957, 0.158086422, 0.355922264, 0.553246119", \
            "0.0163124008, 0.0174164883, 0.0192665549, 0.0208610117, 0.0233887097, 0.025830534, 0.0278757481, 0.0298477806, 0.0360435873, 0.0413515732, 0.0530615769, 0.0772116678, 0.103403106, 0.158073556, 0.355370132, 0.553517385", \
            "0.020407031, 0.0217461874, 0.0238933422, 0.0258257797, 0.0288919326, 0.0316080849, 0.0341702581, 0.0364483649, 0.0435231743, 0.0497252975, 0.0603665075, 0.0819924249, 0.10633063, 0.158682798, 0.355921502, 0.553527944", \
            "0.0287941856, 0.0305369877, 0.0333743746, 0.0359244718, 0.0399856488, 0.0434681829, 0.0465884731, 0.0495891689, 0.0587939004, 0.0665246052, 0.0794866546, 0.0988217271, 0.11923573, 0.165610643, 0.355971223, 0.553428146", \
            "0.0362171525, 0.0383471994, 0.0417631587, 0.0448311627, 0.0496719236, 0.0538730002, 0.0575673552, 0.0611392859, 0.0719718906, 0.0809413426, 0.0962116966, 0.118839605, 0.13759946, 0.178577433, 0.357280604, 0.553462234", \
            "0.0440898442, 0.0466063833, 0.0506078188, 0.0541153919, 0.0598313616, 0.0647089018, 0.0692020456, 0.0731854665, 0.0857393302, 0.0962892406, 0.113745825, 0.139667507, 0.160646202, 0.198367715, 0.364442937, 0.553914216", \
            "0.0515447217, 0.0542946374, 0.0588264171, 0.062860186, 0.0692977766, 0.0747726529, 0.0797427555, 0.0843653789, 0.0985351966, 0.110311462, 0.129642515, 0.158301334, 0.181469582, 0.221209285, 0.375185234, 0.557625838", \
            "0.0653058264, 0.0687357526, 0.0742068187, 0.0789124576, 0.0865505863, 0.093310971, 0.099231898, 0.104861064, 0.121725215, 0.135798069, 0.158900764, 0.191934894, 0.220298535, 0.266187368, 0.406579634, 0.57493336", \
            "0.0802060345, 0.0840977623, 0.0904589044, 0.096063895, 0.104945849, 0.112736606, 0.119784285, 0.126475169, 0.145946143, 0.162419408, 0.189506659, 0.227362502, 0.260001703, 0.312329464, 0.452844055, 0.60622485", \
            "0.0941863959, 0.0986084021, 0.10576267, 0.112071239, 0.122031118, 0.130958756, 0.138891454, 0.146114366, 0.168286881, 0.186964843, 0.217684534, 0.260653165, 0.295339815, 0.354537857, 0.508215885, 0.646079515", \
            "0.107872801, 0.112408027, 0.120394485, 0.127350908, 0.138449344, 0.148289821, 0.156950618, 0.164963352, 0.189756167, 0.21007582, 0.24370588, 0.291357236, 0.329242862, 0.394417622, 0.559994173, 0.693419942", \
            "0.120956052, 0.125883865, 0.134326677, 0.142008298, 0.154059064, 0.164727883, 0.174252244, 0.182957738, 0.209653782, 0.232174048, 0.26837191, 0.320379093, 0.362107065, 0.429920478, 0.6099625, 0.745436295");
        }
      }
    }
  }
}
