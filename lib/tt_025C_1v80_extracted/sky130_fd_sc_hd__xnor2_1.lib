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
    unripple_inputs_hash : "3b8f35c567bb6777417673c769668235e410641e0ee007bfd874dcbc5b3c01e6";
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
      capacitance : 0.00448688204;
      rise_capacitance : 0.00449194558;
      fall_capacitance : 0.00448181851;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00458971712;
      rise_capacitance : 0.0045890653;
      fall_capacitance : 0.00459036894;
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
          values ("0.0147950691, 0.0148102938, 0.0148329536, 0.0148553395, 0.0148475085, 0.014857816, 0.0148395827, 0.0148229295, 0.0146938885, 0.0146344829", \
            "0.0146474642, 0.014672672, 0.0147141799, 0.0147600148, 0.0147738986, 0.0147924854, 0.0147917254, 0.0147821484, 0.0147098156, 0.0146013797", \
            "0.0145061843, 0.0145302991, 0.0145774227, 0.0146431917, 0.0146786003, 0.014714028, 0.014749438, 0.0147522575, 0.0147167145, 0.0146511264", \
            "0.0144098514, 0.014421434, 0.0144422162, 0.0144890545, 0.0145536516, 0.014599309, 0.0146575738, 0.0146816358, 0.0146748806, 0.0146324964", \
            "0.0143536429, 0.0143584691, 0.0143686874, 0.0143922228, 0.01440188, 0.0144337808, 0.014551889, 0.0145865613, 0.0146057835, 0.0145790853", \
            "0.0143578469, 0.0143629304, 0.0143774592, 0.014363856, 0.0144052911, 0.014411726, 0.014416711, 0.0144870298, 0.0145588416, 0.0145397011", \
            "0.0143783405, 0.0143798113, 0.0143860107, 0.0143987501, 0.0143774701, 0.014397158, 0.0144531835, 0.0144443994, 0.0145443683, 0.0145180983", \
            "0.0145429442, 0.0145284011, 0.0145044097, 0.0144823668, 0.0144807492, 0.0144620941, 0.0144531865, 0.0145013537, 0.0144781865, 0.0144456215", \
            "0.0148419783, 0.0148148421, 0.0147560042, 0.0146733711, 0.0146197507, 0.0146010508, 0.0145274145, 0.0145037014, 0.0145806942, 0.0145338317");
        }
        fall_power (unripple_power_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.000713475351, 0.000715425601, 0.000719033604, 0.000727218067, 0.000738983212, 0.00074878758, 0.000763301522, 0.000777100568, 0.0007989017, 0.000818347308", \
            "0.00061145367, 0.000618452415, 0.000631871704, 0.000646711785, 0.000658234122, 0.000667844337, 0.000684124128, 0.000696615953, 0.00072380145, 0.000743051161", \
            "0.00048697164, 0.000503554361, 0.000531359464, 0.00056444701, 0.000585082871, 0.000600712069, 0.000624182398, 0.0006409152, 0.00067352194, 0.000693162791", \
            "0.000333453225, 0.000358766467, 0.000402112883, 0.000466272737, 0.000502111335, 0.000526626583, 0.000565464277, 0.000591214425, 0.000633658003, 0.000659604293", \
            "0.000197907655, 0.000218210687, 0.000262111431, 0.000330290766, 0.000384837829, 0.000418211153, 0.000487569677, 0.000523016579, 0.000583657106, 0.000618252125", \
            "0.000181018329, 0.000193483327, 0.000219672093, 0.000270976371, 0.000319841708, 0.000363201882, 0.000429811343, 0.00048265159, 0.000544827435, 0.000588726141", \
            "0.000210883058, 0.000215873497, 0.000233291317, 0.000264503784, 0.000304608141, 0.000336679961, 0.000402871953, 0.000454807673, 0.000529466947, 0.000566675681", \
            "0.000396975657, 0.000387062358, 0.000379318779, 0.000367219199, 0.000372594195, 0.000377604434, 0.000409878276, 0.000451015899, 0.000517328777, 0.000560734138", \
            "0.000688886388, 0.000667088059, 0.000630326844, 0.00056720916, 0.000533994033, 0.000515526389, 0.000504148398, 0.000511960139, 0.00055626693, 0.000591328494");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (unripple_power_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.00453559438, 0.00464671986, 0.00483603988, 0.00503348114, 0.00509666955, 0.00510664003, 0.00507919239, 0.00502484533, 0.00491595309, 0.00485479532", \
            "0.00434053744, 0.00445263097, 0.00464329177, 0.00485502722, 0.0049283786, 0.00494522981, 0.00492293671, 0.00489235023, 0.00482125453, 0.00474172095", \
            "0.0040725685, 0.00417391738, 0.00434471671, 0.00455842426, 0.00466434706, 0.00470134246, 0.00471333511, 0.00469170076, 0.00462337833, 0.00456026465", \
            "0.00376040381, 0.00384715508, 0.00400078385, 0.0042253175, 0.00436342354, 0.00443183083, 0.00450033798, 0.0045175181, 0.0044801412, 0.00442276489", \
            "0.00353200025, 0.00360321915, 0.00372671291, 0.00391689041, 0.00405334651, 0.00414933864, 0.00426620881, 0.00433997469, 0.00434987193, 0.00433700712", \
            "0.00348882078, 0.00354822012, 0.00364832583, 0.00381229606, 0.00397839666, 0.00409096317, 0.00417221041, 0.00421761272, 0.00426742723, 0.00431678842", \
            "0.00354383271, 0.00359338997, 0.00368041752, 0.00381492571, 0.00394592742, 0.00406559937, 0.00424445403, 0.00429152259, 0.00427892339, 0.00429554214", \
            "0.00384229049, 0.00388409484, 0.00396066923, 0.00405307162, 0.00415382933, 0.00423818055, 0.00439415529, 0.00453481325, 0.0046054957, 0.00449169728", \
            "0.00430266269, 0.00433034834, 0.0044114283, 0.00448411775, 0.00455312406, 0.00463210778, 0.00477594621, 0.00484758888, 0.00510110339, 0.00510008291");
        }
        fall_power (unripple_power_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0219353996, 0.0220368635, 0.0222056811, 0.0224099503, 0.0225275847, 0.0225947637, 0.0226736734, 0.022715752, 0.0227761497, 0.0228032912", \
            "0.0217906048, 0.0218891586, 0.0220529088, 0.0222598538, 0.0223756775, 0.022444429, 0.0225236089, 0.0225663372, 0.0226235708, 0.0226537737", \
            "0.0216059614, 0.0216995707, 0.0218531639, 0.0220446594, 0.0221621702, 0.0222361618, 0.0223212536, 0.0223674551, 0.0224275772, 0.0224585724", \
            "0.0213922523, 0.0214668434, 0.0216000109, 0.0217901615, 0.0219225575, 0.0220082022, 0.0221170163, 0.0221766001, 0.0222535659, 0.0222931211", \
            "0.0212989261, 0.0213561123, 0.0214628012, 0.0216363854, 0.0217786791, 0.0218812229, 0.0220191162, 0.0220995017, 0.0222033572, 0.0222585349", \
            "0.0214115793, 0.0214596499, 0.0215493395, 0.0216986422, 0.0218259409, 0.0219271863, 0.0220869241, 0.0221778427, 0.0222944679, 0.0223619234", \
            "0.0216024318, 0.0216446556, 0.0217234093, 0.0218549482, 0.0219722206, 0.0220718204, 0.0222330778, 0.0223340155, 0.0224641659, 0.0225357408", \
            "0.0222050542, 0.022219642, 0.0222655088, 0.0223789539, 0.0224788872, 0.0225583832, 0.0227183121, 0.0228313881, 0.0229797199, 0.023063695", \
            "0.0229047616, 0.0229072955, 0.0229360196, 0.023019756, 0.0231108139, 0.0231855293, 0.0233113273, 0.0234239243, 0.0235947691, 0.023688242");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!B)";
        sdf_cond : "B == 1'b0";
        cell_rise (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0945603449, 0.104754129, 0.12756043, 0.17862298, 0.236184869, 0.293507472, 0.423639316, 0.553561115, 0.84903668, 1.14435611", \
            "0.0993969357, 0.109687389, 0.132683657, 0.184010123, 0.241705002, 0.299110651, 0.429338099, 0.559312702, 0.854851543, 1.15019116", \
            "0.111645071, 0.121953054, 0.145033714, 0.196553424, 0.254460531, 0.311996952, 0.4424288, 0.572505591, 0.868158055, 1.1635652", \
            "0.138910347, 0.149147945, 0.172120836, 0.223617219, 0.28157888, 0.339198977, 0.469805305, 0.60002184, 0.895892587, 1.19141242", \
            "0.196491607, 0.208160354, 0.233108757, 0.28497135, 0.342781735, 0.400494253, 0.531224339, 0.661565112, 0.957645154, 1.25332762", \
            "0.250926322, 0.26479256, 0.293872892, 0.352873437, 0.41339999, 0.471284056, 0.601777729, 0.732394813, 1.02861552, 1.32444442", \
            "0.297931661, 0.313934403, 0.347274787, 0.413290637, 0.479834266, 0.541020472, 0.672731836, 0.803010811, 1.09962788, 1.39547816", \
            "0.389324119, 0.410114552, 0.452752952, 0.534793606, 0.614230265, 0.685614087, 0.831874643, 0.965788484, 1.2629347, 1.5593828", \
            "0.468153453, 0.492851819, 0.543434059, 0.640072315, 0.732104182, 0.813291717, 0.976061049, 1.12209801, 1.42618578, 1.72315319");
        }
        rise_transition (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0761841529, 0.0895504151, 0.12001607, 0.189158733, 0.267643817, 0.346045016, 0.524592787, 0.703492848, 1.10992842, 1.51673721", \
            "0.076243481, 0.0895875142, 0.120018046, 0.189117344, 0.267833903, 0.34642164, 0.524525698, 0.703332429, 1.110139, 1.51667269", \
            "0.0763160978, 0.0897252274, 0.120158236, 0.189218478, 0.26767213, 0.346193345, 0.524837748, 0.703615698, 1.10995878, 1.51613112", \
            "0.0767178487, 0.089777496, 0.120147007, 0.189260185, 0.267784109, 0.346367579, 0.525142904, 0.703862752, 1.11018355, 1.51655529", \
            "0.0915193262, 0.10312645, 0.130187701, 0.194195862, 0.269343069, 0.346319333, 0.524635581, 0.703806931, 1.11020219, 1.51659348", \
            "0.112145025, 0.124688675, 0.151797722, 0.210658925, 0.281898508, 0.354652482, 0.526105285, 0.703859896, 1.11029507, 1.51654352", \
            "0.132024008, 0.145555608, 0.173711584, 0.234063608, 0.300899301, 0.370131861, 0.536154258, 0.707314955, 1.1102734, 1.51649477", \
            "0.17607882, 0.191342446, 0.223146283, 0.288460569, 0.356214857, 0.422446981, 0.573716088, 0.73526273, 1.11894327, 1.51569238", \
            "0.214888889, 0.232385511, 0.268245989, 0.339048208, 0.411249181, 0.479776003, 0.626850528, 0.77833797, 1.14626779, 1.53068661");
        }
        cell_fall (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0368495951, 0.0407540402, 0.0492903923, 0.0679223543, 0.0886106529, 0.109081285, 0.155353952, 0.201439582, 0.306116065, 0.410650728", \
            "0.041806608, 0.0457366256, 0.054323824, 0.0730075008, 0.0937161454, 0.114193211, 0.160470107, 0.20655883, 0.311240393, 0.415789891", \
            "0.0514206263, 0.0553678883, 0.0640023188, 0.0827723547, 0.103535553, 0.12403917, 0.170351275, 0.21646544, 0.321157056, 0.425726926", \
            "0.0681946198, 0.0729489531, 0.0829096472, 0.103050356, 0.124083831, 0.144706302, 0.191164408, 0.237324686, 0.342089298, 0.446690821", \
            "0.0912440672, 0.0981859008, 0.112323067, 0.139247953, 0.165415447, 0.189103734, 0.238450615, 0.285077775, 0.390236513, 0.494945953", \
            "0.105086772, 0.114243333, 0.132741818, 0.167597554, 0.200362835, 0.229079117, 0.286282089, 0.33774554, 0.445317741, 0.550472451", \
            "0.111955063, 0.123083147, 0.14546978, 0.187406279, 0.226521891, 0.260263866, 0.325904659, 0.383072123, 0.498900356, 0.605402102", \
            "0.113713147, 0.128681621, 0.158790527, 0.214831113, 0.266732667, 0.310998726, 0.395585385, 0.4667674, 0.603783128, 0.724051363", \
            "0.104369593, 0.122607008, 0.159356412, 0.227541495, 0.290372744, 0.343921007, 0.445441786, 0.529961245, 0.689243659, 0.824206444");
        }
        fall_transition (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0243741681, 0.0291343499, 0.0397914052, 0.0638315956, 0.0909868984, 0.118001644, 0.179644495, 0.241129519, 0.380670811, 0.520681655", \
            "0.024542556, 0.0293325254, 0.0400132524, 0.063913539, 0.0910294643, 0.118091833, 0.179627188, 0.241060728, 0.381060913, 0.520545785", \
            "0.0249743913, 0.0296658354, 0.04015338, 0.06401291, 0.0910470958, 0.118003382, 0.179609241, 0.241111199, 0.380819222, 0.520608771", \
            "0.031166436, 0.0356856302, 0.0453823624, 0.0670975048, 0.0927272372, 0.118877974, 0.179634608, 0.241117578, 0.380975088, 0.520469328", \
            "0.0480568232, 0.0533550753, 0.0644834908, 0.0869599412, 0.110521154, 0.133467238, 0.18866408, 0.245846733, 0.381538783, 0.52066695", \
            "0.0660600703, 0.0725086563, 0.0855588444, 0.110737806, 0.136207792, 0.160077768, 0.211742794, 0.264179291, 0.391346434, 0.524622879", \
            "0.0825078923, 0.0898879556, 0.105035382, 0.133546714, 0.161114481, 0.185869737, 0.239372503, 0.290266208, 0.409213852, 0.536838559", \
            "0.116897871, 0.126327792, 0.145197236, 0.180651418, 0.2135603, 0.24225795, 0.301475288, 0.355695242, 0.471231111, 0.584896452", \
            "0.14835629, 0.15958877, 0.18162772, 0.22274605, 0.260697153, 0.29336598, 0.359513604, 0.41650519, 0.538010948, 0.651217167");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(B)";
        sdf_cond : "B == 1'b1";
        cell_rise (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0772837924, 0.0831347668, 0.0954565791, 0.121283209, 0.14948788, 0.177374785, 0.240571988, 0.303708207, 0.447365647, 0.590699688", \
            "0.0815422821, 0.087386978, 0.0996963753, 0.125533388, 0.153772005, 0.181690491, 0.244911964, 0.308080331, 0.451780693, 0.595395885", \
            "0.0902411713, 0.0960624093, 0.108313574, 0.134155325, 0.162483399, 0.190486358, 0.253809161, 0.31696054, 0.460694314, 0.604360448", \
            "0.108630723, 0.114461341, 0.126756564, 0.152695031, 0.181156536, 0.209303393, 0.27279992, 0.336099853, 0.479904208, 0.623737467", \
            "0.137362069, 0.143506449, 0.156221789, 0.182521037, 0.211269499, 0.239618999, 0.303356626, 0.36677879, 0.510876071, 0.654493391", \
            "0.157419594, 0.16396211, 0.177174209, 0.20389693, 0.232678809, 0.260997251, 0.324996126, 0.388628487, 0.532782461, 0.676798689", \
            "0.170135501, 0.177059777, 0.190812836, 0.218031152, 0.246913216, 0.275261287, 0.33921183, 0.403062337, 0.547230737, 0.69109708", \
            "0.183816798, 0.191819958, 0.207119952, 0.235716889, 0.265043564, 0.293436373, 0.357338879, 0.421033827, 0.565377869, 0.709813462", \
            "0.185160167, 0.194121741, 0.21115145, 0.241624376, 0.271628719, 0.300181605, 0.364023653, 0.427642255, 0.571986881, 0.716345936");
        }
        rise_transition (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0282248057, 0.034475304, 0.0489111155, 0.0826084583, 0.121663796, 0.16099538, 0.250933703, 0.340789449, 0.545961683, 0.751125555", \
            "0.0284672719, 0.034620026, 0.0489575281, 0.0826465835, 0.121610357, 0.161047, 0.251012017, 0.340982213, 0.546192399, 0.75118681", \
            "0.0284905439, 0.0347823641, 0.049120486, 0.082723319, 0.121724104, 0.160999462, 0.251035487, 0.340996637, 0.546072857, 0.751243108", \
            "0.0291167924, 0.0354161527, 0.0495173338, 0.082885293, 0.121780203, 0.161163852, 0.251055558, 0.341211845, 0.546373968, 0.751230151", \
            "0.0319807634, 0.0381756317, 0.0518382501, 0.0844054118, 0.122703167, 0.161733396, 0.251305211, 0.341369369, 0.546062346, 0.751526686", \
            "0.0352812492, 0.0410620669, 0.0543302081, 0.0859169002, 0.123796062, 0.162742748, 0.251792042, 0.341445614, 0.546413315, 0.751937611", \
            "0.0385718659, 0.0444252376, 0.0571097431, 0.0877220322, 0.12484032, 0.163269879, 0.252463382, 0.342121195, 0.546356541, 0.75174964", \
            "0.0461288137, 0.0517974478, 0.064109846, 0.0924814829, 0.127931942, 0.165152897, 0.253218176, 0.342807638, 0.547938185, 0.751565639", \
            "0.0530301055, 0.0588619734, 0.0711414978, 0.0981562242, 0.13173613, 0.16784251, 0.254424114, 0.343329378, 0.54830035, 0.753143326");
        }
        cell_fall (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0870607792, 0.0919609296, 0.1019417, 0.12200831, 0.143173576, 0.163760873, 0.210022855, 0.256054218, 0.360715235, 0.46524599", \
            "0.0925417643, 0.097453819, 0.107441066, 0.127485554, 0.148657767, 0.169239367, 0.215493431, 0.261543669, 0.366190603, 0.470668691", \
            "0.105873313, 0.110773926, 0.120756605, 0.140790901, 0.161953256, 0.18254432, 0.228813367, 0.274878129, 0.379540684, 0.484019482", \
            "0.137636989, 0.142491953, 0.152444293, 0.17249722, 0.193706084, 0.214350546, 0.260695991, 0.30679956, 0.411432213, 0.516036928", \
            "0.203367826, 0.208566154, 0.219028152, 0.239679014, 0.261136174, 0.281875274, 0.328307291, 0.3744501, 0.479132086, 0.583681809", \
            "0.262455997, 0.26829028, 0.27966614, 0.301298735, 0.323303173, 0.344310386, 0.391017188, 0.4372255, 0.541954531, 0.646553056", \
            "0.312110645, 0.318534958, 0.330856548, 0.353565667, 0.376111043, 0.397337898, 0.444158979, 0.49045747, 0.595339975, 0.699896059", \
            "0.407523328, 0.41519361, 0.42959281, 0.454871579, 0.478837929, 0.500728518, 0.547988487, 0.594266174, 0.69912298, 0.803994715", \
            "0.488736298, 0.49723072, 0.513323744, 0.541169386, 0.566588093, 0.58931578, 0.637253051, 0.683572479, 0.788332985, 0.893013156");
        }
        fall_transition (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0235196236, 0.0280319195, 0.0380665252, 0.0607453366, 0.0867529659, 0.113029489, 0.173817303, 0.235015352, 0.374560268, 0.514146415", \
            "0.0236033363, 0.0281748649, 0.0382331317, 0.0606954838, 0.0867664913, 0.113036675, 0.173811926, 0.235008033, 0.37456101, 0.514174565", \
            "0.0236272297, 0.0282055798, 0.0383111249, 0.0608057193, 0.0867387531, 0.113030166, 0.173742046, 0.234759894, 0.374462412, 0.514180019", \
            "0.0237634036, 0.0283361799, 0.0384365839, 0.0609152185, 0.0867921736, 0.113127888, 0.173879493, 0.235000348, 0.374599706, 0.51415994", \
            "0.0269934584, 0.031378106, 0.041017243, 0.0627164514, 0.0880564317, 0.113949702, 0.174184907, 0.235002936, 0.374630732, 0.514199246", \
            "0.0316114749, 0.0358601775, 0.0449989626, 0.0660326162, 0.090613309, 0.115953812, 0.175506846, 0.235808871, 0.374901181, 0.514251822", \
            "0.0358425689, 0.0400852208, 0.0491906487, 0.0694820052, 0.0931426337, 0.117921748, 0.176679782, 0.236861246, 0.375395344, 0.514611268", \
            "0.0444532843, 0.0488667814, 0.0578610712, 0.0772226988, 0.099878908, 0.123267679, 0.179746652, 0.238511674, 0.376398242, 0.515476569", \
            "0.0516522847, 0.0562566932, 0.0655897306, 0.0846787962, 0.106298415, 0.128789234, 0.183303057, 0.241146004, 0.377143247, 0.516443434");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (unripple_power_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0142811884, 0.0143036804, 0.0143399513, 0.0143770739, 0.0143805173, 0.0143897387, 0.0143833891, 0.0143644037, 0.0142956265, 0.0141868581", \
            "0.0140690663, 0.0141087408, 0.014173461, 0.0142490041, 0.0142804602, 0.0143056555, 0.0143305218, 0.0143212699, 0.0142615125, 0.0141880214", \
            "0.0138736638, 0.0139107449, 0.0139810742, 0.0140804977, 0.0141386673, 0.0141899364, 0.0142447113, 0.0142572527, 0.0142417538, 0.0141839371", \
            "0.013785501, 0.0138001119, 0.0138303096, 0.01389457, 0.0139770602, 0.0140384358, 0.0141214204, 0.0141618633, 0.0141741054, 0.0141485988", \
            "0.0138486033, 0.0138394241, 0.0138246446, 0.0138303186, 0.0138418647, 0.0138670404, 0.0139869026, 0.0140293145, 0.0140684191, 0.014051091", \
            "0.0140411183, 0.0140252267, 0.0139943635, 0.0139190225, 0.0139031239, 0.0138779318, 0.0139058846, 0.0139302815, 0.0139953202, 0.0139799924", \
            "0.0142630668, 0.0142324258, 0.0141827198, 0.0140973578, 0.0140071736, 0.013983381, 0.0139455871, 0.0139358066, 0.0139767516, 0.0139601456", \
            "0.0148373002, 0.0147879937, 0.0146922376, 0.0145435431, 0.0144378207, 0.0143237487, 0.0141737967, 0.014086673, 0.0139934926, 0.0138938284", \
            "0.0154652766, 0.0153958413, 0.0152707747, 0.0150580584, 0.014902344, 0.0147853766, 0.0144818694, 0.014363326, 0.0141795879, 0.0140381885");
        }
        fall_power (unripple_power_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("-0.00143726769, -0.00139001513, -0.00132864478, -0.0012673878, -0.00122268024, -0.00119829294, -0.00116763707, -0.00114993163, -0.00112466315, -0.00110413489", \
            "-0.00156395807, -0.00148402323, -0.0013796146, -0.00127205106, -0.00120693289, -0.00116943975, -0.00112637915, -0.00110045175, -0.0010644705, -0.00104141183", \
            "-0.00178536596, -0.00168726253, -0.0015375447, -0.00136704019, -0.00126787556, -0.0012070972, -0.00113969303, -0.00110203053, -0.00105175968, -0.00102129152", \
            "-0.00203300678, -0.00194371522, -0.00179037759, -0.00157890033, -0.00143561808, -0.00134272285, -0.0012250065, -0.00116077049, -0.00108007288, -0.00103784252", \
            "-0.00219554638, -0.00214559624, -0.00204396323, -0.00185391424, -0.00170622814, -0.0015902108, -0.00140923329, -0.00131018676, -0.00118048939, -0.00111149167", \
            "-0.0021972632, -0.0021731337, -0.00211282835, -0.00198619314, -0.00186228625, -0.00175716297, -0.00156397071, -0.00144138547, -0.00127936553, -0.00118988074", \
            "-0.00213232609, -0.00212514758, -0.00209675164, -0.00202362931, -0.00193126692, -0.00184688682, -0.00166451715, -0.00153388011, -0.00135351905, -0.00125405048", \
            "-0.00185645102, -0.00187796508, -0.00191177202, -0.00192331147, -0.00190582193, -0.00186764192, -0.00177154143, -0.00165876763, -0.00146417088, -0.00135381316", \
            "-0.00145603747, -0.00150598365, -0.00160564156, -0.00169827616, -0.0017441225, -0.00174904057, -0.00172321759, -0.00167311755, -0.00150381321, -0.0013897734");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (unripple_power_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.00619837764, 0.00631136381, 0.00649705974, 0.00666492249, 0.00668746275, 0.00665954364, 0.00658606324, 0.00652811492, 0.00639255536, 0.00629052642", \
            "0.00596561072, 0.00607654833, 0.00625988432, 0.00644013673, 0.00647497407, 0.00646080874, 0.00640101936, 0.00633682639, 0.00622213587, 0.00612618434", \
            "0.00560800611, 0.00569944316, 0.00584797019, 0.0060288975, 0.00611187863, 0.00613173966, 0.00611070424, 0.00607498953, 0.005979384, 0.00590093474", \
            "0.00516587518, 0.0052387369, 0.00536541248, 0.00556141649, 0.00568744434, 0.00574775377, 0.00580974837, 0.0058128175, 0.00576152955, 0.00570368978", \
            "0.00495800483, 0.00501483079, 0.00511428342, 0.00528793954, 0.00539071248, 0.00547467978, 0.00559036128, 0.00564151049, 0.00567997388, 0.00564348312", \
            "0.0050231088, 0.005065494, 0.00514966281, 0.005287139, 0.00542658664, 0.00554345433, 0.00560314531, 0.00563777037, 0.00570495728, 0.00572926993", \
            "0.00519237322, 0.00522859493, 0.00529922234, 0.00541748971, 0.00553732047, 0.00562765825, 0.00581713882, 0.00587200237, 0.00583034105, 0.00586254862", \
            "0.00575503104, 0.00577994617, 0.00584199958, 0.00592395715, 0.00601101343, 0.00609844954, 0.006256133, 0.006365755, 0.00658358787, 0.00637045448", \
            "0.00645334448, 0.00646715789, 0.00650908212, 0.00658250698, 0.00664435531, 0.00670696156, 0.00686066359, 0.00698728222, 0.00717950152, 0.00727074959");
        }
        fall_power (unripple_power_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.021483914, 0.0214340744, 0.0213114258, 0.0210626107, 0.020860381, 0.0207243863, 0.0205368648, 0.0204326521, 0.0203263551, 0.0202723447", \
            "0.0211028801, 0.0210531031, 0.0209318967, 0.0206945996, 0.0204989222, 0.0203628236, 0.0201769739, 0.0200746111, 0.019967367, 0.0199164812", \
            "0.0206045309, 0.020557381, 0.02045117, 0.0202435963, 0.0200703014, 0.0199494088, 0.0197755559, 0.0196783971, 0.0195719942, 0.0195184839", \
            "0.0200185861, 0.0199992992, 0.0199468049, 0.0198282849, 0.0197163393, 0.019628461, 0.0194918385, 0.0194094803, 0.0193103121, 0.0192585329", \
            "0.019629571, 0.0196374852, 0.0196387474, 0.0196146147, 0.0195697916, 0.0195271153, 0.0194477156, 0.0193890742, 0.0193116237, 0.0192659612", \
            "0.0195968727, 0.0196087864, 0.01963206, 0.0196515078, 0.0196425427, 0.0196255207, 0.0195896755, 0.0195504151, 0.019482162, 0.019440823", \
            "0.0197123303, 0.0197218102, 0.0197445672, 0.0197848666, 0.0198016146, 0.019803943, 0.0197894946, 0.0197636261, 0.0197179678, 0.0196742778", \
            "0.0202017122, 0.0202054374, 0.0202256772, 0.0202740074, 0.0203130894, 0.0203380868, 0.0203595225, 0.0203656574, 0.0203506945, 0.0203201447", \
            "0.020842854, 0.0208375144, 0.0208599989, 0.020903696, 0.0209463612, 0.0209787222, 0.0210158903, 0.02103663, 0.0210513659, 0.0210434621");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A)";
        sdf_cond : "A == 1'b0";
        cell_rise (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0813074975, 0.0916289772, 0.114604773, 0.165849096, 0.223481758, 0.280846162, 0.411031292, 0.540973535, 0.836476855, 1.13180857", \
            "0.0845063496, 0.09497787, 0.118215372, 0.169832377, 0.227705138, 0.28521005, 0.41555901, 0.545570922, 0.841170884, 1.13654009", \
            "0.0952492326, 0.105668889, 0.12896015, 0.180829082, 0.238966975, 0.296650652, 0.427256818, 0.557455142, 0.853238047, 1.14871376", \
            "0.124003387, 0.134262089, 0.157277603, 0.20886472, 0.266977965, 0.324725289, 0.455552217, 0.585913335, 0.881958542, 1.177567", \
            "0.187780728, 0.200180698, 0.225613468, 0.276802374, 0.334470765, 0.391964069, 0.522519323, 0.652817238, 0.948965931, 1.24468623", \
            "0.244764823, 0.260641839, 0.293043833, 0.354785842, 0.413853493, 0.470993381, 0.601074698, 0.731063567, 1.02687313, 1.32254153", \
            "0.292724242, 0.311446867, 0.349644479, 0.4223734, 0.4910486, 0.550826607, 0.680394091, 0.810192331, 1.10542674, 1.40082272", \
            "0.385799302, 0.409637827, 0.458565707, 0.552047677, 0.640150486, 0.716451673, 0.86394989, 0.993644118, 1.2882188, 1.58262235", \
            "0.466092764, 0.493845074, 0.551184706, 0.661168237, 0.765290454, 0.855419488, 1.02910206, 1.1759455, 1.4718942, 1.76588976");
        }
        rise_transition (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0760456883, 0.0894573523, 0.119970893, 0.189046642, 0.267792952, 0.346431252, 0.525123866, 0.70386325, 1.11018422, 1.51623072", \
            "0.0761069635, 0.0894966718, 0.11997506, 0.189197924, 0.2677962, 0.346066366, 0.524820453, 0.703759528, 1.11023253, 1.51537266", \
            "0.0760458436, 0.0895587371, 0.120010729, 0.189106265, 0.267657875, 0.346069966, 0.524423884, 0.703053098, 1.11015714, 1.51665979", \
            "0.0778963123, 0.0903589331, 0.119810308, 0.189143154, 0.2676481, 0.346035024, 0.524904853, 0.702840478, 1.11018597, 1.51539325", \
            "0.103132415, 0.113622861, 0.137528032, 0.196924613, 0.270177407, 0.346394675, 0.525118253, 0.703672465, 1.11021774, 1.51633156", \
            "0.130258457, 0.143613179, 0.1713694, 0.224548346, 0.289222927, 0.35775488, 0.526885657, 0.703467475, 1.11029459, 1.51676508", \
            "0.154123215, 0.169812643, 0.201328128, 0.260649067, 0.319641899, 0.382367633, 0.539547322, 0.709036482, 1.11027854, 1.51644478", \
            "0.201102246, 0.221194754, 0.260828439, 0.334443522, 0.402343249, 0.460937347, 0.597689395, 0.74656459, 1.12232623, 1.51665987", \
            "0.239210182, 0.263811161, 0.311321085, 0.396150291, 0.474789884, 0.543238678, 0.678708301, 0.813109724, 1.16130754, 1.53670482");
        }
        cell_fall (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0299899471, 0.0337106885, 0.0419325764, 0.0601903067, 0.0806732418, 0.101028712, 0.147119894, 0.193149675, 0.297670647, 0.402134967", \
            "0.0349757977, 0.0388405672, 0.0472866044, 0.0657736466, 0.0863730657, 0.106768934, 0.152930442, 0.198913804, 0.303453298, 0.408022227", \
            "0.0442682727, 0.0482767189, 0.0569039732, 0.075684071, 0.0964417618, 0.116915621, 0.16319409, 0.209234781, 0.313854131, 0.418424474", \
            "0.057907271, 0.0633168393, 0.0741694649, 0.095250226, 0.116533583, 0.137260772, 0.183849976, 0.230062922, 0.334842506, 0.439516462", \
            "0.0735751815, 0.0818540655, 0.0982266988, 0.127970193, 0.15582385, 0.180366037, 0.230561079, 0.277294481, 0.382612809, 0.487480162", \
            "0.0801830685, 0.0913298181, 0.113116827, 0.152239907, 0.187605095, 0.217791933, 0.277054302, 0.329217494, 0.437359106, 0.542659804", \
            "0.0807689502, 0.094403459, 0.120945831, 0.168240695, 0.210694789, 0.246445846, 0.314988615, 0.373489639, 0.490506356, 0.5973141", \
            "0.0698997597, 0.0886182749, 0.124684463, 0.188334486, 0.2448579, 0.29214997, 0.380777285, 0.454203361, 0.593935956, 0.715247417", \
            "0.0495473879, 0.0726466779, 0.116976024, 0.194701135, 0.263389868, 0.320613371, 0.427154299, 0.514600123, 0.677428752, 0.814245007");
        }
        fall_transition (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0177084575, 0.0224882226, 0.0332732112, 0.0574851359, 0.084750628, 0.111930491, 0.1735219, 0.234873135, 0.374569597, 0.514147638", \
            "0.0179116441, 0.0227537304, 0.0335915, 0.0577517026, 0.0848822294, 0.112036389, 0.173478969, 0.234729793, 0.374627858, 0.514157888", \
            "0.0190622283, 0.0235070592, 0.0339505201, 0.0579214045, 0.0849941102, 0.112134796, 0.173369579, 0.234954366, 0.374595927, 0.514105178", \
            "0.0263887688, 0.0308372284, 0.0405781765, 0.0615463963, 0.0869691597, 0.11301758, 0.173728568, 0.235161071, 0.374709436, 0.514155069", \
            "0.0436090871, 0.0491255662, 0.0604207133, 0.0828978474, 0.106472907, 0.129047544, 0.183237517, 0.240272368, 0.375256319, 0.514279392", \
            "0.0615559279, 0.0682778541, 0.0817739336, 0.107358022, 0.132709921, 0.156445271, 0.207727302, 0.258807682, 0.38532702, 0.518281966", \
            "0.0780815546, 0.0859033077, 0.101404712, 0.130163428, 0.157719577, 0.183018761, 0.235953474, 0.286579008, 0.404615966, 0.530583579", \
            "0.113468622, 0.123137423, 0.142325197, 0.177648234, 0.210805, 0.240106887, 0.297919983, 0.351643528, 0.46701305, 0.580345487", \
            "0.146760236, 0.157646733, 0.179805979, 0.220542692, 0.25892928, 0.29142917, 0.356091729, 0.413441351, 0.53321874, 0.647253552");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(A)";
        sdf_cond : "A == 1'b1";
        cell_rise (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0760535985, 0.0819059223, 0.0942014794, 0.119907846, 0.147945001, 0.175680046, 0.238622026, 0.301688115, 0.445262869, 0.588930041", \
            "0.079966004, 0.0858107053, 0.0980862463, 0.123792106, 0.151876645, 0.179686729, 0.242739343, 0.305744724, 0.449079866, 0.592891096", \
            "0.0896586478, 0.0954341541, 0.107609825, 0.133313496, 0.161537486, 0.189472424, 0.252681854, 0.3157841, 0.459268708, 0.602923094", \
            "0.110729138, 0.116562186, 0.128809318, 0.154666576, 0.18306831, 0.2111838, 0.274679144, 0.337894974, 0.481577521, 0.6252545", \
            "0.139425071, 0.14551898, 0.158138089, 0.184476135, 0.213364006, 0.241919808, 0.305743566, 0.369181887, 0.513106458, 0.656754174", \
            "0.158481793, 0.164931128, 0.177935539, 0.204462297, 0.233212919, 0.261629964, 0.326036868, 0.389886123, 0.534060557, 0.678150033", \
            "0.169950005, 0.176881048, 0.190441318, 0.217303007, 0.24606387, 0.274378543, 0.338469396, 0.402671016, 0.547342233, 0.691132858", \
            "0.181083375, 0.189184277, 0.204439811, 0.232601049, 0.26155202, 0.289726283, 0.353612799, 0.417275457, 0.562144759, 0.707042896", \
            "0.180425953, 0.189508895, 0.206492221, 0.236576335, 0.266077064, 0.294259894, 0.357853057, 0.421496842, 0.566271868, 0.710870912");
        }
        rise_transition (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0282520373, 0.0345010646, 0.0489418053, 0.0826554201, 0.121697205, 0.16108648, 0.251042226, 0.341141031, 0.546146911, 0.751276221", \
            "0.0283792627, 0.0346379098, 0.0490292636, 0.0826001558, 0.121636572, 0.160972563, 0.25096721, 0.341032247, 0.546379686, 0.75157562", \
            "0.0285351653, 0.0347578072, 0.0491684956, 0.0827396126, 0.12172628, 0.160986343, 0.250978707, 0.340998756, 0.546258745, 0.751782984", \
            "0.0296750445, 0.0358861467, 0.049850492, 0.0830442087, 0.121845657, 0.161187098, 0.251037275, 0.341043692, 0.546018072, 0.751632174", \
            "0.0324318771, 0.0385223936, 0.0523779627, 0.0853271137, 0.123612452, 0.162510448, 0.251952221, 0.341703114, 0.546374115, 0.751429082", \
            "0.0362509664, 0.0417953393, 0.0548681442, 0.0863829991, 0.124390799, 0.163722525, 0.252853932, 0.342510946, 0.547132849, 0.751905427", \
            "0.0401427134, 0.0455205156, 0.0577604585, 0.0879545344, 0.125307155, 0.163973439, 0.253637316, 0.343756215, 0.54744358, 0.75251012", \
            "0.0485874979, 0.0536168649, 0.0655024059, 0.0928370904, 0.128073194, 0.165422065, 0.253816454, 0.343870368, 0.550956534, 0.753777557", \
            "0.0556514359, 0.0612072738, 0.0727300663, 0.0987680939, 0.131838934, 0.167808416, 0.254724378, 0.344007631, 0.549645402, 0.755763998");
        }
        cell_fall (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0887606605, 0.0929140283, 0.101700088, 0.120257082, 0.140555558, 0.160629197, 0.206247084, 0.251930934, 0.3561187, 0.460431822", \
            "0.0933879115, 0.0975434074, 0.106346652, 0.124911411, 0.145231821, 0.165319937, 0.210957123, 0.256646698, 0.360847472, 0.465154262", \
            "0.105685806, 0.109862807, 0.11871624, 0.137397055, 0.157770274, 0.177902446, 0.223562457, 0.269271429, 0.373466733, 0.477759842", \
            "0.136204493, 0.140503053, 0.149555923, 0.16852624, 0.189079845, 0.20930205, 0.255071685, 0.30080687, 0.405035502, 0.509313174", \
            "0.196449788, 0.201291244, 0.211213526, 0.231324213, 0.252553056, 0.273013575, 0.318943227, 0.364720434, 0.468970611, 0.573252696", \
            "0.249868969, 0.255248699, 0.266126734, 0.287368525, 0.309215262, 0.33017482, 0.376800703, 0.422882631, 0.527097019, 0.631346566", \
            "0.294621632, 0.300694364, 0.312546085, 0.334904439, 0.35735108, 0.378535877, 0.42534093, 0.471621323, 0.576470783, 0.68067651", \
            "0.381072322, 0.388309728, 0.402236692, 0.4273902, 0.451305191, 0.47327647, 0.520583534, 0.56684727, 0.671744564, 0.776470859", \
            "0.455007309, 0.463112241, 0.478669876, 0.506524109, 0.532124035, 0.554928197, 0.603102781, 0.649460024, 0.754144469, 0.858855327");
        }
        fall_transition (unripple_delay_9x10) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.05007965, 0.0695901");
          values ("0.0284985503, 0.0332053519, 0.043533277, 0.0665571467, 0.0927740776, 0.119209538, 0.180039983, 0.241224412, 0.380847381, 0.520624301", \
            "0.0286211534, 0.0333309827, 0.0437346513, 0.0665607727, 0.0927749822, 0.119197316, 0.17978231, 0.241230597, 0.380605234, 0.520573297", \
            "0.0287105544, 0.0333827156, 0.0438123408, 0.0666392788, 0.0927326467, 0.119120567, 0.179896421, 0.241264119, 0.380699055, 0.520606108", \
            "0.0292023173, 0.033816118, 0.0440798889, 0.0668223004, 0.0927881309, 0.119153261, 0.18004451, 0.241224916, 0.380624906, 0.520627832", \
            "0.0307087977, 0.0354725579, 0.04571458, 0.0683220552, 0.0939343683, 0.120047416, 0.180631995, 0.241384665, 0.380880809, 0.520612432", \
            "0.0333085934, 0.0379791023, 0.0479266805, 0.0696906336, 0.0950537806, 0.120724377, 0.180505075, 0.241280943, 0.380711572, 0.520524813", \
            "0.0366777064, 0.0412780496, 0.0510864446, 0.0724515542, 0.0966858082, 0.121612834, 0.181119866, 0.2414052, 0.380216217, 0.520217483", \
            "0.0439946198, 0.0492057395, 0.0591967851, 0.0794547382, 0.102542015, 0.126290392, 0.182999972, 0.241973683, 0.380647701, 0.520620607", \
            "0.0503931155, 0.0559217234, 0.0666185585, 0.0869542982, 0.108936375, 0.131693423, 0.186365704, 0.244079797, 0.380733176, 0.519751316");
        }
      }
    }
  }
}
