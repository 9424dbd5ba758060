/* The latch of the typical central Liberty alone, a test case of benches/latch_constraints.py */
library ("central_tt_025C_1v80") {
  technology ("cmos") ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1, "pf") ;
  nom_process : 1 ;
  nom_voltage : 1.8 ;
  nom_temperature : 25 ;
  operating_conditions ("tt_025C_1v80") {
    process : 1 ;
    voltage : 1.8 ;
    temperature : 25 ;
  }
  default_operating_conditions : "tt_025C_1v80" ;
  voltage_map ("VPWR", 1.8) ;
  voltage_map ("VPB", 1.8) ;
  voltage_map ("VGND", 0) ;
  voltage_map ("VNB", 0) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  default_max_transition : 1.5 ;
  lu_table_template ("delay_7x7") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
  }
  power_lut_template ("energy_7x7") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
  }
  power_lut_template ("energy_7") {
    variable_1 : input_transition_time ;
    index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
  }
  lu_table_template ("constraint_3x3") {
    variable_1 : related_pin_transition ;
    variable_2 : constrained_pin_transition ;
    index_1 ("0.01, 0.14, 1.5") ;
    index_2 ("0.01, 0.14, 1.5") ;
  }
  lu_table_template ("pulse_3") {
    variable_1 : related_pin_transition ;
    index_1 ("0.01, 0.14, 1.5") ;
  }

  cell ("umtess__cfglatch_1") {
    area : 9.8532 ;
    cell_leakage_power : 0.0393855 ;
    leakage_power () {
      value : 0.02699951 ;
      when : "!D&!GATE&!Q" ;
    }
    leakage_power () {
      value : 0.04563259 ;
      when : "!D&!GATE&Q" ;
    }
    leakage_power () {
      value : 0.04966593 ;
      when : "!D&GATE&!Q" ;
    }
    leakage_power () {
      value : 0.04563247 ;
      when : "D&!GATE&!Q" ;
    }
    leakage_power () {
      value : 0.02285801 ;
      when : "D&!GATE&Q" ;
    }
    leakage_power () {
      value : 0.0455245 ;
      when : "D&GATE&Q" ;
    }
    latch ("IQ", "IQN") {
      enable : "GATE" ;
      data_in : "D" ;
    }
    pg_pin ("VGND") {
      pg_type : primary_ground ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VNB") {
      pg_type : pwell ;
      voltage_name : "VNB" ;
    }
    pg_pin ("VPB") {
      pg_type : nwell ;
      voltage_name : "VPB" ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
    pin ("D") {
      direction : input ;
      capacitance : 0.004136087 ;
      rise_capacitance : 0.004136035 ;
      fall_capacitance : 0.004136087 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      internal_power () {
        when : "!GATE" ;
        rise_power ("energy_7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          values ("-0.0014551, -0.001455823, -0.001456807, -0.001458116, -0.001460599, -0.001468898, -0.001480592") ;
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          values ("0.001453358, 0.001455011, 0.001458298, 0.001464826, 0.001477445, 0.001509102, 0.001582442") ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : setup_falling ;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.01, 0.14, 1.5") ;
          values ( \
            "0.06692334, 0.1176699, 0.3691089", \
            "0.1053063, 0.1187509, 0.3347981", \
            "0.9665079, 1.07354, 1.355054" ) ;
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.01, 0.14, 1.5") ;
          values ( \
            "0.1074827, 0.1605031, 0.5738282", \
            "0.109254, 0.1583788, 0.5381826", \
            "0.9338176, 1.051365, 1.395364" ) ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : hold_falling ;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.01, 0.14, 1.5") ;
          values ( \
            "-0.003554097, -0.02717615, 0.0925094", \
            "0.005164062, -0.02580233, -0.03049434", \
            "0.1227601, 0.06839093, -0.1777672" ) ;
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.01, 0.14, 1.5") ;
          values ( \
            "0.008775574, 0.04839197, 0.6165302", \
            "-0.0327124, -0.09262085, -0.1121446", \
            "-0.03413261, -0.09114884, -0.6482502" ) ;
        }
      }
    }
    pin ("GATE") {
      direction : input ;
      clock : true ;
      capacitance : 0.003796266 ;
      rise_capacitance : 0.003796266 ;
      fall_capacitance : 0.003343153 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      internal_power () {
        when : "(!D&!Q) | (D&Q)" ;
        rise_power ("energy_7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          values ("-0.001046098, -0.001224733, -0.001458504, -0.001650773, -0.001612526, -0.0009608919, 0.0008553207") ;
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          values ("0.009138922, 0.008896737, 0.008764434, 0.008827396, 0.009082401, 0.009821614, 0.01148365") ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : min_pulse_width ;
        rise_constraint ("pulse_3") {
          index_1 ("0.01, 0.14, 1.5") ;
          values ("0.1133496, 0.1274385, 0.2120469") ;
        }
      }
    }
    pin ("Q") {
      direction : output ;
      function : "IQ" ;
      max_capacitance : 0.004 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      internal_power () {
        related_pin : "D" ;
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.003678489, 0.003736673, 0.003818202, 0.003911978, 0.003996036, 0.00405124, 0.004075569", \
            "0.003595947, 0.003659164, 0.003750188, 0.003859873, 0.003961125, 0.004028915, 0.004065397", \
            "0.003466434, 0.003529617, 0.003628185, 0.003755901, 0.003887193, 0.003986703, 0.004038411", \
            "0.003384857, 0.003430151, 0.003510066, 0.003633241, 0.0037836, 0.003917851, 0.004003284", \
            "0.003562259, 0.003561102, 0.003571716, 0.003616194, 0.003711663, 0.003844471, 0.00396441", \
            "0.004435187, 0.004359909, 0.004244992, 0.004112469, 0.004008436, 0.003964688, 0.0039879", \
            "0.006429358, 0.006286618, 0.006042993, 0.00567442, 0.00522211, 0.004819818, 0.004507881" ) ;
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.01246593, 0.01252091, 0.01259979, 0.01269462, 0.012794, 0.01289459, 0.01301487", \
            "0.01237481, 0.01242295, 0.01249611, 0.01259404, 0.01270997, 0.0128354, 0.01297877", \
            "0.01223057, 0.01226942, 0.01233066, 0.01242094, 0.01254655, 0.01270486, 0.01288947", \
            "0.01209966, 0.01213662, 0.01219187, 0.0122682, 0.01237484, 0.01253216, 0.01274846", \
            "0.01209189, 0.01211384, 0.01214848, 0.01220314, 0.01228981, 0.01241044, 0.01260578", \
            "0.01253637, 0.0125286, 0.01251759, 0.01250354, 0.01249195, 0.012495, 0.01259165", \
            "0.01395004, 0.01388962, 0.01379617, 0.01366603, 0.01350127, 0.01330407, 0.01309576" ) ;
        }
      }
      internal_power () {
        related_pin : "GATE" ;
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.003516231, 0.003589795, 0.003699947, 0.003837302, 0.003964084, 0.00402219, 0.003995907", \
            "0.003371416, 0.003442607, 0.003550423, 0.003686739, 0.003816245, 0.00387982, 0.003858868", \
            "0.003200756, 0.003266414, 0.003366191, 0.003495448, 0.00362551, 0.003704762, 0.00369958", \
            "0.003062839, 0.003123604, 0.003215487, 0.003336193, 0.003465102, 0.003559252, 0.003579602", \
            "0.003094116, 0.003152016, 0.00324043, 0.003356946, 0.003481117, 0.003592617, 0.003633912", \
            "0.003650412, 0.003706442, 0.003791912, 0.003902028, 0.004020061, 0.004110539, 0.004146326", \
            "0.005242162, 0.00528874, 0.005360293, 0.005452494, 0.005544935, 0.005616434, 0.005637116" ) ;
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.01058971, 0.010644, 0.01071602, 0.01079538, 0.01087514, 0.01096667, 0.01109811", \
            "0.01032323, 0.01037486, 0.01044835, 0.01053835, 0.01063446, 0.01073982, 0.0108781", \
            "0.00988522, 0.009934306, 0.0100119, 0.01012119, 0.01025607, 0.010407, 0.01058054", \
            "0.009554594, 0.009598132, 0.009670837, 0.009777175, 0.009925579, 0.01011493, 0.01033653", \
            "0.009622787, 0.009661092, 0.00972592, 0.009815487, 0.009940032, 0.01012179, 0.01037455", \
            "0.01063118, 0.01066475, 0.01071779, 0.01077944, 0.01085125, 0.0109817, 0.0112195", \
            "0.01336155, 0.01339124, 0.01341912, 0.013441, 0.01344438, 0.01348301, 0.01368072" ) ;
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.113268, 0.1253739, 0.1489224, 0.194598, 0.2836712, 0.459396, 0.8093616", \
            "0.1159773, 0.128109, 0.1516956, 0.1974243, 0.2865427, 0.4622833, 0.8122844", \
            "0.1282969, 0.1404837, 0.1641786, 0.2100463, 0.2992864, 0.4751138, 0.8251099", \
            "0.1586471, 0.1712897, 0.1955821, 0.2420518, 0.3317147, 0.5076873, 0.8577015", \
            "0.2025933, 0.2178236, 0.2463215, 0.2985946, 0.3936318, 0.571791, 0.9217953", \
            "0.2603158, 0.2812505, 0.3192229, 0.3864163, 0.5037605, 0.7095615, 1.076992", \
            "0.2983526, 0.3293751, 0.3842188, 0.4764574, 0.628882, 0.8842842, 1.319996" ) ;
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.0448766, 0.05459678, 0.07401755, 0.1129151, 0.1906555, 0.3464285, 0.6582456", \
            "0.04489196, 0.05460206, 0.07397228, 0.112917, 0.1906465, 0.3465304, 0.6582422", \
            "0.0449245, 0.05461078, 0.07402246, 0.1128975, 0.1906604, 0.3463878, 0.6582353", \
            "0.04521045, 0.05485492, 0.07417159, 0.1129997, 0.1908069, 0.3463847, 0.6579594", \
            "0.04724185, 0.0564995, 0.07545464, 0.1137984, 0.1910678, 0.3466672, 0.6580099", \
            "0.05623421, 0.06442651, 0.08166679, 0.1182085, 0.1940682, 0.3482184, 0.658442", \
            "0.07593165, 0.08392495, 0.09967757, 0.1326171, 0.2044149, 0.355477, 0.6629783" ) ;
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.1081407, 0.1214471, 0.147746, 0.1997915, 0.3029696, 0.5084783, 0.9186327", \
            "0.1128723, 0.1261192, 0.1523811, 0.2044308, 0.3077371, 0.5133305, 0.9237102", \
            "0.1260962, 0.1392532, 0.1654059, 0.2173571, 0.3207153, 0.526592, 0.9371373", \
            "0.1598306, 0.1729631, 0.1989724, 0.2507072, 0.3537745, 0.5595974, 0.9704165", \
            "0.2188808, 0.2350598, 0.2650795, 0.3194842, 0.4228925, 0.6281689, 1.03878", \
            "0.316261, 0.3394876, 0.3822585, 0.4577672, 0.5855505, 0.8014242, 1.211838", \
            "0.4440586, 0.4756924, 0.5347076, 0.6396615, 0.81661, 1.101012, 1.555265" ) ;
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.02621702, 0.03155831, 0.04223989, 0.06361741, 0.1063415, 0.191811, 0.3626175", \
            "0.02622326, 0.03153893, 0.042244, 0.06361532, 0.1063553, 0.19175, 0.3626232", \
            "0.02623447, 0.03154041, 0.04222306, 0.06360167, 0.1063434, 0.1917955, 0.3626115", \
            "0.02644835, 0.03169574, 0.04229329, 0.06362222, 0.1063074, 0.1917724, 0.362579", \
            "0.03021352, 0.03504906, 0.04449153, 0.06410716, 0.1063972, 0.1916705, 0.3625764", \
            "0.03941253, 0.04479015, 0.0551308, 0.0748725, 0.1124615, 0.1921993, 0.362477", \
            "0.05216779, 0.0587015, 0.07108266, 0.09403274, 0.1354763, 0.2120977, 0.3651238" ) ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.1358833, 0.1480591, 0.1717357, 0.2175898, 0.306814, 0.4824477, 0.8319505", \
            "0.1413589, 0.153527, 0.177193, 0.2230428, 0.3122649, 0.4879056, 0.8374427", \
            "0.1550473, 0.1671998, 0.190839, 0.2366542, 0.3258721, 0.5015715, 0.8511404", \
            "0.1820858, 0.1942276, 0.217856, 0.263678, 0.3529421, 0.5287565, 0.8785078", \
            "0.2090459, 0.2211357, 0.2446539, 0.2904047, 0.379474, 0.5552305, 0.9051219", \
            "0.2389852, 0.2511544, 0.2747869, 0.3205371, 0.4095947, 0.5850672, 0.9346846", \
            "0.2558396, 0.2680903, 0.2918268, 0.3376516, 0.4267723, 0.6024853, 0.9522715" ) ;
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.04489291, 0.05460029, 0.0739929, 0.1128466, 0.1906534, 0.3464332, 0.6582758", \
            "0.04489099, 0.05458303, 0.07396833, 0.1128776, 0.1907497, 0.3465237, 0.6583397", \
            "0.04489057, 0.05459914, 0.07402171, 0.1129157, 0.1906741, 0.3465086, 0.6582456", \
            "0.044895, 0.05459841, 0.07398633, 0.1129157, 0.1907417, 0.3465606, 0.6579876", \
            "0.04469379, 0.05433875, 0.07389807, 0.1129124, 0.1907475, 0.3464077, 0.6579864", \
            "0.04485581, 0.05451805, 0.07385367, 0.1126171, 0.190328, 0.3463776, 0.6583206", \
            "0.04492931, 0.05454743, 0.07372529, 0.1124169, 0.190077, 0.3459034, 0.6574589" ) ;
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.1137919, 0.1271181, 0.1533966, 0.2052834, 0.3081778, 0.5133321, 0.923126", \
            "0.1189977, 0.1323173, 0.1586452, 0.2106401, 0.3136936, 0.5188344, 0.9286839", \
            "0.1306125, 0.1439092, 0.1702544, 0.2223945, 0.3257287, 0.5313315, 0.9414334", \
            "0.1497394, 0.1629844, 0.1892402, 0.2413293, 0.3447828, 0.5506401, 0.9610367", \
            "0.1716921, 0.1848988, 0.2111208, 0.2631582, 0.3665939, 0.572516, 0.9830841", \
            "0.1973685, 0.2105614, 0.2366503, 0.2885008, 0.3918176, 0.597932, 1.008732", \
            "0.2089378, 0.2226153, 0.2490102, 0.300609, 0.4034359, 0.609449, 1.020999" ) ;
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.0262311, 0.03154504, 0.04218361, 0.06348616, 0.1060929, 0.1914522, 0.3622549", \
            "0.02623898, 0.03156627, 0.04220739, 0.06351133, 0.1061011, 0.1913024, 0.3621477", \
            "0.02626581, 0.03159665, 0.04224812, 0.06355103, 0.1060762, 0.1913777, 0.3620817", \
            "0.02625264, 0.03154604, 0.04223891, 0.06357737, 0.1062172, 0.1914804, 0.3621123", \
            "0.02636315, 0.03166485, 0.04230573, 0.06350318, 0.1062578, 0.1916465, 0.3623145", \
            "0.02687783, 0.03207375, 0.04260072, 0.06389827, 0.1066292, 0.1918309, 0.3627546", \
            "0.02871537, 0.03361619, 0.043732, 0.06468877, 0.1073852, 0.1930123, 0.3640295" ) ;
        }
      }
    }
    pin ("Q_N") {
      direction : output ;
      function : "IQN" ;
      max_capacitance : 0.004 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      internal_power () {
        related_pin : "D" ;
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.01246593, 0.01252091, 0.01259979, 0.01269462, 0.012794, 0.01289459, 0.01301487", \
            "0.01237481, 0.01242295, 0.01249611, 0.01259404, 0.01270997, 0.0128354, 0.01297877", \
            "0.01223057, 0.01226942, 0.01233066, 0.01242094, 0.01254655, 0.01270486, 0.01288947", \
            "0.01209966, 0.01213662, 0.01219187, 0.0122682, 0.01237484, 0.01253216, 0.01274846", \
            "0.01209189, 0.01211384, 0.01214848, 0.01220314, 0.01228981, 0.01241044, 0.01260578", \
            "0.01253637, 0.0125286, 0.01251759, 0.01250354, 0.01249195, 0.012495, 0.01259165", \
            "0.01395004, 0.01388962, 0.01379617, 0.01366603, 0.01350127, 0.01330407, 0.01309576" ) ;
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.003678489, 0.003736673, 0.003818202, 0.003911978, 0.003996036, 0.00405124, 0.004075569", \
            "0.003595947, 0.003659164, 0.003750188, 0.003859873, 0.003961125, 0.004028915, 0.004065397", \
            "0.003466434, 0.003529617, 0.003628185, 0.003755901, 0.003887193, 0.003986703, 0.004038411", \
            "0.003384857, 0.003430151, 0.003510066, 0.003633241, 0.0037836, 0.003917851, 0.004003284", \
            "0.003562259, 0.003561102, 0.003571716, 0.003616194, 0.003711663, 0.003844471, 0.00396441", \
            "0.004435187, 0.004359909, 0.004244992, 0.004112469, 0.004008436, 0.003964688, 0.0039879", \
            "0.006429358, 0.006286618, 0.006042993, 0.00567442, 0.00522211, 0.004819818, 0.004507881" ) ;
        }
      }
      internal_power () {
        related_pin : "GATE" ;
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.01058971, 0.010644, 0.01071602, 0.01079538, 0.01087514, 0.01096667, 0.01109811", \
            "0.01032323, 0.01037486, 0.01044835, 0.01053835, 0.01063446, 0.01073982, 0.0108781", \
            "0.00988522, 0.009934306, 0.0100119, 0.01012119, 0.01025607, 0.010407, 0.01058054", \
            "0.009554594, 0.009598132, 0.009670837, 0.009777175, 0.009925579, 0.01011493, 0.01033653", \
            "0.009622787, 0.009661092, 0.00972592, 0.009815487, 0.009940032, 0.01012179, 0.01037455", \
            "0.01063118, 0.01066475, 0.01071779, 0.01077944, 0.01085125, 0.0109817, 0.0112195", \
            "0.01336155, 0.01339124, 0.01341912, 0.013441, 0.01344438, 0.01348301, 0.01368072" ) ;
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.003516231, 0.003589795, 0.003699947, 0.003837302, 0.003964084, 0.00402219, 0.003995907", \
            "0.003371416, 0.003442607, 0.003550423, 0.003686739, 0.003816245, 0.00387982, 0.003858868", \
            "0.003200756, 0.003266414, 0.003366191, 0.003495448, 0.00362551, 0.003704762, 0.00369958", \
            "0.003062839, 0.003123604, 0.003215487, 0.003336193, 0.003465102, 0.003559252, 0.003579602", \
            "0.003094116, 0.003152016, 0.00324043, 0.003356946, 0.003481117, 0.003592617, 0.003633912", \
            "0.003650412, 0.003706442, 0.003791912, 0.003902028, 0.004020061, 0.004110539, 0.004146326", \
            "0.005242162, 0.00528874, 0.005360293, 0.005452494, 0.005544935, 0.005616434, 0.005637116" ) ;
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.0717799, 0.078789, 0.09251857, 0.1193785, 0.1721879, 0.2768067, 0.4851972", \
            "0.07652084, 0.08347571, 0.09715169, 0.124013, 0.1769271, 0.2817251, 0.4902795", \
            "0.08976566, 0.09661948, 0.1101629, 0.136923, 0.1898775, 0.2948982, 0.5037472", \
            "0.1236813, 0.1305151, 0.1438555, 0.1702875, 0.2229324, 0.3278667, 0.5369301", \
            "0.1781598, 0.1883569, 0.2068446, 0.238638, 0.292147, 0.3965081, 0.6052714", \
            "0.2674237, 0.2835063, 0.312828, 0.3633528, 0.4449759, 0.5698606, 0.7784894", \
            "0.3874942, 0.4103704, 0.4528863, 0.5278148, 0.6510864, 0.840293, 1.11692" ) ;
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.06053632, 0.06979461, 0.08870016, 0.1269956, 0.2040627, 0.3583837, 0.6674124", \
            "0.06052079, 0.06982132, 0.08872105, 0.1270007, 0.2039971, 0.3585522, 0.6674164", \
            "0.06062846, 0.06987993, 0.08875109, 0.1269954, 0.2039889, 0.3583816, 0.6675806", \
            "0.06648744, 0.07450722, 0.0914561, 0.1276657, 0.2040882, 0.3584095, 0.6674203", \
            "0.0969051, 0.1044984, 0.1186133, 0.1478942, 0.213533, 0.3591528, 0.6674935", \
            "0.1587972, 0.1699636, 0.1902635, 0.2273936, 0.2896194, 0.4069691, 0.6791266", \
            "0.2429699, 0.2613719, 0.2943483, 0.34934, 0.4389214, 0.5770215, 0.8051371" ) ;
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.06309859, 0.06679369, 0.07364662, 0.08609993, 0.1087408, 0.1510973, 0.2336238", \
            "0.0657751, 0.06950546, 0.07640448, 0.08891575, 0.1116068, 0.1539925, 0.236537", \
            "0.07791175, 0.08172307, 0.08876857, 0.1014662, 0.1243198, 0.1667966, 0.2493422", \
            "0.1059117, 0.1106218, 0.1189079, 0.1328087, 0.1565218, 0.1993629, 0.2819294", \
            "0.139653, 0.1469738, 0.1597549, 0.1806762, 0.2132183, 0.2627125, 0.3461105", \
            "0.1752435, 0.1876937, 0.2092599, 0.2441405, 0.297143, 0.3757183, 0.4920817", \
            "0.1828053, 0.2023643, 0.2368985, 0.2933269, 0.3781717, 0.5004427, 0.6771321" ) ;
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.03068487, 0.03399515, 0.04048515, 0.05321611, 0.07856439, 0.1303466, 0.2367704", \
            "0.03090672, 0.03419308, 0.04064126, 0.0533127, 0.07861997, 0.1303577, 0.2367765", \
            "0.03232828, 0.03547206, 0.04169552, 0.05407436, 0.07907507, 0.1305393, 0.2368338", \
            "0.04548, 0.04752983, 0.05186295, 0.06144766, 0.08315992, 0.1321561, 0.237218", \
            "0.07978495, 0.08185568, 0.08614028, 0.09476514, 0.1120873, 0.1499767, 0.2427681", \
            "0.1535664, 0.1567476, 0.162444, 0.1731074, 0.1941031, 0.2358695, 0.3123579", \
            "0.2592733, 0.2671496, 0.2802516, 0.3005017, 0.3317416, 0.3858287, 0.4846432" ) ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.07746128, 0.08446593, 0.09808729, 0.1246549, 0.1770006, 0.2811192, 0.4891309", \
            "0.08270297, 0.08970849, 0.1033697, 0.1300324, 0.1824808, 0.2866501, 0.4946499", \
            "0.09435668, 0.1013415, 0.1150414, 0.1418702, 0.1946084, 0.2990532, 0.5072112", \
            "0.1132801, 0.120283, 0.1339976, 0.1608507, 0.2137523, 0.3184714, 0.5268577", \
            "0.135165, 0.1420715, 0.1556881, 0.1825475, 0.2355959, 0.340599, 0.5492163", \
            "0.1606455, 0.1676527, 0.1812785, 0.2080219, 0.2610843, 0.3664811, 0.575777", \
            "0.170896, 0.178824, 0.1934026, 0.2205403, 0.2734992, 0.379251, 0.589743" ) ;
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.06048503, 0.0697987, 0.08868333, 0.1270123, 0.2041061, 0.3584074, 0.6675381", \
            "0.06048766, 0.06978889, 0.08872084, 0.1270517, 0.2040834, 0.3586329, 0.667622", \
            "0.06050283, 0.06979941, 0.0887253, 0.1270085, 0.2041497, 0.3584027, 0.6674873", \
            "0.06111845, 0.07028074, 0.08902907, 0.1271815, 0.2040337, 0.3584229, 0.667526", \
            "0.06256217, 0.07139025, 0.08971764, 0.1275079, 0.204413, 0.3585955, 0.6674658", \
            "0.06851235, 0.07630487, 0.09318481, 0.1294051, 0.2050912, 0.3589472, 0.6680801", \
            "0.08390107, 0.09011491, 0.1041627, 0.1363651, 0.2082212, 0.3603112, 0.6688025" ) ;
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.08568743, 0.08946028, 0.09645019, 0.1090914, 0.1319454, 0.1744931, 0.2571328", \
            "0.09116022, 0.09492843, 0.1019094, 0.1145394, 0.1373829, 0.1799232, 0.2625654", \
            "0.1048553, 0.1086003, 0.115549, 0.128148, 0.150969, 0.1934906, 0.2761277", \
            "0.1319086, 0.1356437, 0.1425824, 0.1551856, 0.178027, 0.220589, 0.3032741", \
            "0.1590957, 0.1628299, 0.1697562, 0.1823101, 0.2050324, 0.2473352, 0.3298465", \
            "0.1887153, 0.1925024, 0.1995034, 0.21217, 0.2350467, 0.2775784, 0.3600644", \
            "0.2050564, 0.2089492, 0.2161265, 0.2290347, 0.2522001, 0.2950561, 0.3780038" ) ;
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.14, 0.3, 0.7, 1.5") ;
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.0308719, 0.03414099, 0.04057506, 0.05322815, 0.07854439, 0.1303071, 0.2367843", \
            "0.03086933, 0.03414915, 0.04058425, 0.05324556, 0.07855166, 0.1303127, 0.2368005", \
            "0.03086039, 0.03414757, 0.04058797, 0.05326177, 0.07856471, 0.1303213, 0.236786", \
            "0.03065902, 0.03398723, 0.04049027, 0.05320489, 0.07853483, 0.130287, 0.2368005", \
            "0.03082682, 0.03410354, 0.04051358, 0.05308592, 0.07818419, 0.1297416, 0.2363942", \
            "0.03137168, 0.03463521, 0.04105329, 0.05362988, 0.07876861, 0.130169, 0.2361236", \
            "0.03285528, 0.03606711, 0.04237567, 0.05483198, 0.07983629, 0.1311879, 0.2372173" ) ;
        }
      }
    }
  }
}
