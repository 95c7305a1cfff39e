/* Written by Eclat's Liberty writer (src/formats/liberty/writer.rs). */
library ("eclat_hd_extracted_tt_025C_1v80") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("eclat_delay_7x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20.0192;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.0016164333333333332;
      rise_capacitance : 0.0016521277777777777;
      fall_capacitance : 0.0015807388888888889;
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0015741194444444445;
      rise_capacitance : 0.0016268111111111111;
      fall_capacitance : 0.0015214277777777776;
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.271964, 0.27918299999999996, 0.29631599999999997, 0.338681, 0.447405, 0.729622, 1.46752", \
            "0.276717, 0.283934, 0.301067, 0.343428, 0.452146, 0.734363, 1.4722600000000001", \
            "0.28774099999999997, 0.294959, 0.31209299999999995, 0.35445899999999997, 0.463185, 0.7454000000000001, 1.48329", \
            "0.312969, 0.32019000000000003, 0.33732599999999996, 0.379704, 0.48841900000000005, 0.770637, 1.50853", \
            "0.358567, 0.365786, 0.38292, 0.425289, 0.534021, 0.816241, 1.55413", \
            "0.42119, 0.42841, 0.44555, 0.48793, 0.5966400000000001, 0.87889, 1.61679", \
            "0.49401000000000006, 0.50125, 0.5184, 0.56075, 0.66947, 0.9517200000000001, 1.68962");
        }
        cell_fall ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.28699, 0.2923, 0.3034, 0.32598, 0.3756, 0.49889, 0.82077", \
            "0.29169999999999996, 0.29699, 0.30807999999999996, 0.33066, 0.38028, 0.5035700000000001, 0.82545", \
            "0.30255, 0.30784999999999996, 0.31894, 0.34152, 0.39115, 0.51444, 0.83632", \
            "0.32731, 0.33261, 0.3437, 0.3663, 0.41592, 0.5392100000000001, 0.86109", \
            "0.3716, 0.37689, 0.38798, 0.41057, 0.46021, 0.5834900000000001, 0.9053800000000001", \
            "0.4316, 0.43689, 0.44799, 0.4706, 0.52022, 0.64351, 0.96538", \
            "0.49915999999999994, 0.50447, 0.51557, 0.53817, 0.58782, 0.71111, 1.03299");
        }
        rise_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.025548, 0.033124, 0.053808, 0.110836, 0.26333, 0.664091, 1.71519", \
            "0.025550000000000003, 0.033137, 0.053816, 0.110848, 0.26333199999999995, 0.664089, 1.7151800000000001", \
            "0.025556000000000002, 0.03313, 0.053814999999999995, 0.11084000000000001, 0.263335, 0.664086, 1.71519", \
            "0.025558, 0.033146, 0.053829, 0.110855, 0.26332599999999995, 0.664089, 1.71519", \
            "0.02556, 0.033137999999999994, 0.053818, 0.11084200000000001, 0.263327, 0.664089, 1.71519", \
            "0.0256, 0.03318, 0.05385, 0.11085, 0.26334, 0.6640900000000001, 1.71519", \
            "0.02572, 0.03327, 0.0539, 0.11087, 0.26334, 0.6640900000000001, 1.71519");
        }
        fall_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.018269999999999998, 0.02194, 0.03073, 0.05244, 0.11025, 0.26911999999999997, 0.6921", \
            "0.018269999999999998, 0.02194, 0.030749999999999996, 0.052489999999999995, 0.11026, 0.26913, 0.6921", \
            "0.018269999999999998, 0.02195, 0.03073, 0.05246, 0.11029, 0.26913, 0.69209", \
            "0.018269999999999998, 0.02195, 0.030749999999999996, 0.052520000000000004, 0.11028, 0.26913, 0.6921", \
            "0.01826, 0.02196, 0.030740000000000003, 0.05247, 0.11028, 0.26913, 0.69211", \
            "0.018269999999999998, 0.02195, 0.030749999999999996, 0.05253, 0.11028, 0.26913, 0.6921", \
            "0.01829, 0.02196, 0.03076, 0.05247, 0.11028, 0.26913, 0.6921");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__a2bb2o_1") {
    area : 10.0096;
    pin ("A1_N") {
      direction : input;
      capacitance : 0.0013187777777777777;
      rise_capacitance : 0.0013415333333333332;
      fall_capacitance : 0.0012960222222222222;
    }
    pin ("A2_N") {
      direction : input;
      capacitance : 0.0012855388888888888;
      rise_capacitance : 0.0013592944444444444;
      fall_capacitance : 0.0012117833333333335;
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.0014778972222222221;
      rise_capacitance : 0.0015141611111111112;
      fall_capacitance : 0.0014416333333333333;
    }
    pin ("B2") {
      direction : input;
      capacitance : 0.0014584805555555554;
      rise_capacitance : 0.0014392166666666666;
      fall_capacitance : 0.0014777444444444444;
    }
    pin ("X") {
      direction : output;
      function : "(B1&B2) | (!A1_N&!A2_N)";
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.0954102, 0.103549, 0.12212899999999999, 0.16536, 0.272671, 0.549242, 1.26908", \
            "0.09974870000000001, 0.107895, 0.126471, 0.169703, 0.277016, 0.553584, 1.27342", \
            "0.10876899999999999, 0.116909, 0.13548300000000002, 0.178678, 0.28599199999999997, 0.5625819999999999, 1.2824300000000002", \
            "0.128778, 0.136886, 0.155386, 0.19846999999999998, 0.30578700000000003, 0.582485, 1.30241", \
            "0.16552899999999998, 0.17399399999999998, 0.192959, 0.23635899999999999, 0.343715, 0.62055, 1.34063", \
            "0.215637, 0.225042, 0.24528100000000003, 0.28959500000000005, 0.397112, 0.674224, 1.39447", \
            "0.260526, 0.272473, 0.296422, 0.343758, 0.451771, 0.728556, 1.44921");
        }
        cell_fall ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.253804, 0.263488, 0.282908, 0.318923, 0.385648, 0.521049, 0.839005", \
            "0.258811, 0.26848, 0.2879, 0.323915, 0.39063000000000003, 0.526026, 0.844052", \
            "0.271309, 0.280981, 0.300378, 0.336389, 0.403103, 0.538524, 0.856745", \
            "0.299077, 0.308746, 0.328141, 0.364133, 0.430847, 0.566324, 0.8849319999999999", \
            "0.35974300000000003, 0.3694, 0.38877900000000004, 0.424701, 0.4913600000000001, 0.626813, 0.945735", \
            "0.49017700000000003, 0.500296, 0.520441, 0.557324, 0.6246900000000001, 0.760439, 1.07945", \
            "0.72471, 0.73668, 0.76022, 0.80234, 0.8765299999999999, 1.01843, 1.33988");
        }
        rise_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.0286653, 0.036699300000000004, 0.0573397, 0.112577, 0.261434, 0.6537419999999999, 1.67869", \
            "0.0286913, 0.0367528, 0.0573654, 0.112585, 0.26143700000000003, 0.653743, 1.6787", \
            "0.0286994, 0.0367402, 0.0573891, 0.112585, 0.26143700000000003, 0.6537419999999999, 1.6787", \
            "0.028740099999999998, 0.0367984, 0.0574369, 0.11259899999999999, 0.261428, 0.653737, 1.67869", \
            "0.030966999999999998, 0.0388803, 0.05911820000000001, 0.113532, 0.26163899999999995, 0.653752, 1.6787", \
            "0.036624699999999996, 0.0441598, 0.0634432, 0.11597800000000001, 0.262625, 0.654203, 1.67875", \
            "0.049529000000000004, 0.057118999999999996, 0.074905, 0.122971, 0.264667, 0.6549, 1.67941");
        }
        fall_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.042884, 0.048351000000000005, 0.060083, 0.085307, 0.14280299999999999, 0.288487, 0.688156", \
            "0.042897000000000005, 0.048374, 0.060115, 0.085329, 0.14282, 0.288492, 0.6881539999999999", \
            "0.042898, 0.048373000000000006, 0.060142999999999995, 0.085354, 0.14282799999999998, 0.28849600000000003, 0.688148", \
            "0.042892, 0.048371, 0.06014, 0.085357, 0.14283300000000002, 0.288494, 0.688135", \
            "0.042903000000000004, 0.048384, 0.060146, 0.08539500000000001, 0.142871, 0.288501, 0.688122", \
            "0.046473999999999994, 0.051933, 0.063512, 0.08815200000000001, 0.14455, 0.28917, 0.68825", \
            "0.058929999999999996, 0.06497, 0.07736, 0.10281, 0.15894, 0.2996, 0.69214");
        }
      }
      timing () {
        related_pin : "B2";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.0924888, 0.100629, 0.11920900000000001, 0.16244699999999998, 0.269766, 0.5463359999999999, 1.26617", \
            "0.09680949999999999, 0.104944, 0.12352199999999999, 0.166754, 0.274077, 0.550647, 1.2704799999999998", \
            "0.107206, 0.115341, 0.13389399999999999, 0.177065, 0.28438, 0.5609890000000001, 1.2808400000000002", \
            "0.131703, 0.139776, 0.15820900000000002, 0.201214, 0.308506, 0.5852740000000001, 1.30526", \
            "0.173253, 0.181678, 0.200602, 0.244163, 0.351499, 0.628376, 1.34856", \
            "0.22397799999999998, 0.23350699999999996, 0.25366500000000003, 0.297691, 0.405277, 0.682921, 1.4032200000000001", \
            "0.264, 0.27651000000000003, 0.301136, 0.348254, 0.455606, 0.7325079999999999, 1.4540199999999999");
        }
        cell_fall ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.228116, 0.23742, 0.25628, 0.29160200000000003, 0.357493, 0.49204400000000004, 0.809331", \
            "0.23180800000000001, 0.24109300000000003, 0.259936, 0.295259, 0.361146, 0.49568999999999996, 0.8130459999999999", \
            "0.242161, 0.251423, 0.270218, 0.305504, 0.371375, 0.505945, 0.82349", \
            "0.26806, 0.277316, 0.29611000000000004, 0.33134100000000005, 0.397196, 0.531821, 0.849753", \
            "0.327662, 0.3369, 0.355651, 0.390822, 0.456637, 0.591258, 0.909525", \
            "0.452043, 0.461988, 0.48199400000000003, 0.518923, 0.586499, 0.721883, 1.04031", \
            "0.67025, 0.682, 0.7055199999999999, 0.74809, 0.82317, 0.9659699999999999, 1.2879099999999999");
        }
        rise_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.0286854, 0.0367049, 0.0573496, 0.112579, 0.261435, 0.6537419999999999, 1.6787", \
            "0.0287081, 0.0367302, 0.0573759, 0.11258800000000001, 0.261438, 0.653743, 1.6787", \
            "0.0286878, 0.036701000000000004, 0.0573771, 0.11259100000000001, 0.261435, 0.653744, 1.67869", \
            "0.0287293, 0.0367691, 0.0574074, 0.112578, 0.261413, 0.653733, 1.67869", \
            "0.0314845, 0.039294100000000005, 0.059494099999999994, 0.11396200000000001, 0.26175899999999996, 0.65374, 1.67869", \
            "0.0389604, 0.0459398, 0.0642728, 0.116322, 0.263491, 0.65486, 1.6787599999999998", \
            "0.054186, 0.06157699999999999, 0.078189, 0.12407599999999999, 0.264926, 0.6559280000000001, 1.68038");
        }
        fall_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.040073, 0.045654, 0.057633, 0.083197, 0.141056, 0.287108, 0.68718", \
            "0.040084, 0.045673000000000005, 0.057665, 0.083217, 0.141074, 0.287108, 0.6871769999999999", \
            "0.04009, 0.045673000000000005, 0.057684, 0.083253, 0.141089, 0.287115, 0.687173", \
            "0.040083, 0.04568, 0.057687999999999996, 0.08325400000000001, 0.1411, 0.28712, 0.68716", \
            "0.040108, 0.045718, 0.057733, 0.08334000000000001, 0.141156, 0.287132, 0.6871499999999999", \
            "0.045206, 0.050907999999999995, 0.062982, 0.088244, 0.14459, 0.288494, 0.68738", \
            "0.05834, 0.06463, 0.07775, 0.10416, 0.16076, 0.30115, 0.6925899999999999");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__clkbuf_4") {
    area : 7.5072;
    pin ("A") {
      direction : input;
      capacitance : 0.0018725722222222223;
      rise_capacitance : 0.0019171333333333333;
      fall_capacitance : 0.001828011111111111;
    }
    pin ("X") {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
          values ("0.0872958, 0.0910537, 0.101046, 0.126051, 0.19343100000000002, 0.399474, 1.05218", \
            "0.0919305, 0.0956845, 0.10567299999999999, 0.130673, 0.198061, 0.404104, 1.05681", \
            "0.102854, 0.10660800000000001, 0.11659399999999999, 0.141562, 0.208928, 0.41501, 1.06773", \
            "0.12879700000000002, 0.13253099999999998, 0.14246, 0.167313, 0.23462100000000002, 0.440841, 1.0936599999999999", \
            "0.17716600000000002, 0.181519, 0.192563, 0.218583, 0.28624900000000003, 0.492436, 1.14539", \
            "0.23903299999999997, 0.24480699999999997, 0.259091, 0.289455, 0.359358, 0.565682, 1.2183599999999999", \
            "0.302369, 0.310063, 0.329377, 0.369297, 0.446865, 0.652929, 1.30551");
        }
        cell_fall ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
          values ("0.110389, 0.114199, 0.124044, 0.146725, 0.199461, 0.344978, 0.8002", \
            "0.115993, 0.119798, 0.12963, 0.152309, 0.205058, 0.350576, 0.80579", \
            "0.129327, 0.13313, 0.142954, 0.165607, 0.218362, 0.363894, 0.81912", \
            "0.161056, 0.164853, 0.17465, 0.19723400000000002, 0.24997799999999998, 0.395578, 0.85084", \
            "0.234034, 0.23797000000000001, 0.247967, 0.270692, 0.323566, 0.469322, 0.92469", \
            "0.362403, 0.36750099999999997, 0.380368, 0.407816, 0.464822, 0.611915, 1.06693", \
            "0.56778, 0.57445, 0.59149, 0.62783, 0.69621, 0.848, 1.30323");
        }
        rise_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
          values ("0.0218519, 0.0246844, 0.0332893, 0.0598875, 0.148314, 0.439576, 1.3694300000000001", \
            "0.0218619, 0.0247043, 0.0333346, 0.059907, 0.14832399999999998, 0.439577, 1.3694300000000001", \
            "0.0218687, 0.024728899999999998, 0.033313, 0.0599239, 0.14832399999999998, 0.43957799999999997, 1.3694300000000001", \
            "0.021962699999999998, 0.024849100000000002, 0.033468099999999994, 0.060074999999999996, 0.14836, 0.43957999999999997, 1.3694300000000001", \
            "0.0279806, 0.030587, 0.0383639, 0.06319419999999999, 0.149216, 0.439592, 1.3694300000000001", \
            "0.0400761, 0.0430952, 0.0510345, 0.0732523, 0.153636, 0.440542, 1.36944", \
            "0.05902600000000001, 0.063083, 0.07327, 0.095972, 0.166104, 0.443016, 1.3705100000000001");
        }
        fall_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
          values ("0.023021, 0.025394, 0.031888999999999994, 0.049767, 0.104363, 0.28725700000000004, 0.8859400000000001", \
            "0.023027, 0.025401, 0.031915, 0.049792, 0.104381, 0.287261, 0.88595", \
            "0.023027, 0.025406, 0.031928000000000005, 0.049841, 0.10438700000000001, 0.287266, 0.8859400000000001", \
            "0.023028, 0.025414000000000003, 0.031951, 0.049892, 0.104425, 0.287266, 0.8859400000000001", \
            "0.025196, 0.027443000000000002, 0.033607, 0.050910000000000004, 0.104823, 0.287308, 0.88595", \
            "0.036881000000000004, 0.039598, 0.046477, 0.06286900000000001, 0.112351, 0.28927, 0.88596", \
            "0.05649, 0.05992, 0.06878, 0.08778000000000001, 0.1329, 0.29729, 0.88779");
        }
      }
    }
  }
}
