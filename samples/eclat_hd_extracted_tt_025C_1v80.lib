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
      capacitance : 0.0015971138888888888;
      rise_capacitance : 0.001631772222222222;
      fall_capacitance : 0.0015624555555555555;
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001555702777777778;
      rise_capacitance : 0.0016087055555555555;
      fall_capacitance : 0.0015027;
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
          values ("0.271903, 0.27912000000000003, 0.296235, 0.33859100000000003, 0.4473, 0.729511, 1.46741", \
            "0.276714, 0.283947, 0.301024, 0.343399, 0.45203400000000005, 0.734244, 1.47212", \
            "0.287797, 0.295035, 0.31224399999999997, 0.35483299999999995, 0.463694, 0.7457539999999999, 1.48363", \
            "0.313036, 0.320298, 0.33750600000000003, 0.3798, 0.48857600000000007, 0.771036, 1.50874", \
            "0.35864700000000005, 0.36593200000000004, 0.38319800000000004, 0.425842, 0.535347, 0.815661, 1.57962", \
            "0.42128000000000004, 0.42856, 0.44581, 0.48839, 0.59873, 0.89727, 1.64883", \
            "0.4941, 0.50139, 0.51864, 0.56125, 0.67054, 0.95288, 1.70887");
        }
        cell_fall ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.28687999999999997, 0.29218, 0.30328, 0.32589, 0.3755, 0.49879, 0.82067", \
            "0.29162000000000005, 0.29691, 0.30801, 0.33067, 0.38028, 0.50354, 0.8254100000000001", \
            "0.30252999999999997, 0.30788, 0.31903, 0.34198, 0.39305, 0.51614, 0.83797", \
            "0.32732, 0.33264, 0.34385, 0.36669999999999997, 0.41697, 0.54047, 0.8619", \
            "0.37164, 0.37694, 0.38821, 0.4112, 0.46424, 0.59775, 0.9348", \
            "0.43163, 0.43696, 0.44819, 0.47126999999999997, 0.52223, 0.6574, 1.0106", \
            "0.49919, 0.5045700000000001, 0.51576, 0.53882, 0.59019, 0.72179, 1.08661");
        }
        rise_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.025832, 0.033396, 0.053873, 0.110849, 0.263328, 0.6640900000000001, 1.7151800000000001", \
            "0.025962000000000002, 0.033513999999999995, 0.054235, 0.11092199999999999, 0.26337499999999997, 0.664094, 1.7152", \
            "0.025826, 0.033509, 0.054277, 0.111266, 0.263673, 0.6641520000000001, 1.71522", \
            "0.025841, 0.033519, 0.054173, 0.111232, 0.264006, 0.665255, 1.71554", \
            "0.026022, 0.033548, 0.054153, 0.111098, 0.263656, 0.665565, 1.7172800000000001", \
            "0.02604, 0.03358, 0.054040000000000005, 0.111, 0.26394, 0.66589, 1.71937", \
            "0.02597, 0.033690000000000005, 0.05418, 0.11126, 0.26368, 0.66593, 1.71839");
        }
        fall_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.01851, 0.02232, 0.03106, 0.05262, 0.11033, 0.26914, 0.69211", \
            "0.01877, 0.022600000000000002, 0.03145, 0.053200000000000004, 0.11053, 0.26917, 0.69215", \
            "0.01864, 0.02241, 0.03153, 0.054, 0.11186, 0.2697, 0.69234", \
            "0.018520000000000002, 0.02231, 0.03146, 0.05353, 0.11271, 0.27032999999999996, 0.6927", \
            "0.01864, 0.02241, 0.03152, 0.05406, 0.11224, 0.27412, 0.69883", \
            "0.01876, 0.022529999999999998, 0.0315, 0.053680000000000005, 0.11195, 0.27094, 0.69905", \
            "0.01875, 0.02242, 0.031599999999999996, 0.05374, 0.11304, 0.27069000000000004, 0.69875");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__a2bb2o_1") {
    area : 10.0096;
    pin ("A1_N") {
      direction : input;
      capacitance : 0.0013026583333333333;
      rise_capacitance : 0.0013257499999999999;
      fall_capacitance : 0.0012795666666666667;
    }
    pin ("A2_N") {
      direction : input;
      capacitance : 0.0012714194444444445;
      rise_capacitance : 0.0013461444444444444;
      fall_capacitance : 0.0011966944444444445;
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.0014602416666666667;
      rise_capacitance : 0.0014971222222222222;
      fall_capacitance : 0.0014233611111111111;
    }
    pin ("B2") {
      direction : input;
      capacitance : 0.0014399638888888888;
      rise_capacitance : 0.001420011111111111;
      fall_capacitance : 0.0014599166666666664;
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
          values ("0.09526820000000001, 0.10340999999999999, 0.12198, 0.165192, 0.272495, 0.549059, 1.2689000000000001", \
            "0.0999173, 0.10799600000000001, 0.127055, 0.170147, 0.277375, 0.553922, 1.2737500000000002", \
            "0.10886399999999999, 0.11702499999999999, 0.13566, 0.17926399999999998, 0.28706499999999996, 0.5635359999999999, 1.2833999999999999", \
            "0.12885100000000002, 0.136969, 0.155554, 0.198698, 0.306209, 0.5805750000000001, 1.3002", \
            "0.16558699999999998, 0.17408300000000002, 0.193128, 0.23669300000000001, 0.34531, 0.624098, 1.34633", \
            "0.215632, 0.225078, 0.24541, 0.29001299999999997, 0.39816300000000004, 0.677278, 1.3841599999999998", \
            "0.260501, 0.27244399999999996, 0.296415, 0.34400000000000003, 0.45264299999999996, 0.7309289999999999, 1.44367");
        }
        cell_fall ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.25327999999999995, 0.262961, 0.282386, 0.318405, 0.385139, 0.5205409999999999, 0.83849", \
            "0.258649, 0.26809499999999997, 0.28711299999999995, 0.323059, 0.38979600000000003, 0.525205, 0.843213", \
            "0.27123200000000003, 0.28085099999999996, 0.30006700000000003, 0.33554199999999995, 0.40162899999999996, 0.536937, 0.855069", \
            "0.299038, 0.308689, 0.328088, 0.364109, 0.430984, 0.5653549999999999, 0.883729", \
            "0.359744, 0.369363, 0.38871300000000003, 0.424634, 0.49168999999999996, 0.628898, 0.950792", \
            "0.49012900000000004, 0.500246, 0.520423, 0.557295, 0.624627, 0.7610560000000001, 1.0702999999999998", \
            "0.72471, 0.73665, 0.76014, 0.80217, 0.87643, 1.02003, 1.34453");
        }
        rise_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.028877, 0.0369096, 0.0574639, 0.112623, 0.26144599999999996, 0.653745, 1.67869", \
            "0.029295599999999998, 0.037152599999999994, 0.0576344, 0.112644, 0.26152, 0.653767, 1.6787", \
            "0.029156300000000003, 0.037113999999999994, 0.0580525, 0.113179, 0.26171, 0.653821, 1.67874", \
            "0.029370300000000002, 0.0374415, 0.057777, 0.113221, 0.262013, 0.654991, 1.67908", \
            "0.031576599999999996, 0.039596, 0.0596572, 0.114089, 0.262592, 0.653964, 1.67922", \
            "0.0371431, 0.0447029, 0.0643142, 0.11692200000000001, 0.263005, 0.656168, 1.68117", \
            "0.049908, 0.057457999999999995, 0.075375, 0.124198, 0.26607800000000004, 0.656784, 1.68556");
        }
        fall_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.043013, 0.048435, 0.06019800000000001, 0.085423, 0.14286600000000002, 0.28851899999999997, 0.6881649999999999", \
            "0.043106, 0.04874, 0.060672, 0.085863, 0.143179, 0.288615, 0.688195", \
            "0.043084, 0.048534999999999995, 0.060577, 0.086856, 0.144683, 0.289367, 0.688346", \
            "0.043107, 0.048662000000000004, 0.060738, 0.08684499999999999, 0.147623, 0.293188, 0.6891360000000001", \
            "0.043113, 0.048561, 0.060694, 0.08695, 0.146321, 0.296283, 0.692635", \
            "0.046704, 0.052197, 0.06369200000000001, 0.089766, 0.14826299999999998, 0.294527, 0.7014900000000001", \
            "0.05903, 0.06517, 0.07789, 0.10386000000000001, 0.16398000000000001, 0.30932000000000004, 0.7004900000000001");
        }
      }
      timing () {
        related_pin : "B2";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.09239349999999999, 0.100521, 0.11910000000000001, 0.162321, 0.269626, 0.54619, 1.26602", \
            "0.0967613, 0.104854, 0.12341500000000001, 0.166578, 0.27383, 0.55037, 1.27019", \
            "0.10723200000000001, 0.115397, 0.133964, 0.177037, 0.28446099999999996, 0.560926, 1.28078", \
            "0.13175699999999999, 0.13987, 0.158353, 0.201211, 0.308101, 0.582335, 1.3019800000000001", \
            "0.173316, 0.181763, 0.200786, 0.24453400000000003, 0.35192700000000005, 0.635619, 1.36446", \
            "0.22399, 0.233538, 0.25378500000000004, 0.298032, 0.406194, 0.683266, 1.4036600000000001", \
            "0.263979, 0.276477, 0.301148, 0.348526, 0.456583, 0.73424, 1.44656");
        }
        cell_fall ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.22794999999999999, 0.23725, 0.256121, 0.291441, 0.357333, 0.491884, 0.8091659999999999", \
            "0.23171, 0.240827, 0.259598, 0.294744, 0.360684, 0.495235, 0.812576", \
            "0.242093, 0.25129, 0.269963, 0.304765, 0.37021800000000005, 0.504592, 0.822068", \
            "0.268057, 0.277267, 0.29609, 0.331216, 0.397327, 0.5309050000000001, 0.848556", \
            "0.327654, 0.336878, 0.355601, 0.390753, 0.457165, 0.593552, 0.912514", \
            "0.45203, 0.461953, 0.48191900000000004, 0.518836, 0.586548, 0.722738, 1.0325", \
            "0.67026, 0.6819799999999999, 0.70545, 0.74796, 0.82317, 0.96732, 1.29716");
        }
        rise_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.029031599999999998, 0.0369214, 0.0574502, 0.11261399999999999, 0.26144599999999996, 0.653747, 1.67869", \
            "0.029160299999999997, 0.0372083, 0.058036399999999995, 0.11278200000000001, 0.26152, 0.653783, 1.6787", \
            "0.0290063, 0.0371079, 0.057972800000000005, 0.11333099999999999, 0.261566, 0.6538820000000001, 1.6787699999999999", \
            "0.029129, 0.0372303, 0.0580038, 0.112925, 0.262175, 0.654982, 1.67904", \
            "0.0321973, 0.040035, 0.060080900000000007, 0.114794, 0.262952, 0.6547850000000001, 1.6800199999999998", \
            "0.0393388, 0.0463541, 0.0649585, 0.11727100000000001, 0.263838, 0.6556890000000001, 1.68092", \
            "0.054581000000000005, 0.061859, 0.079038, 0.12528399999999998, 0.266288, 0.6580630000000001, 1.68628");
        }
        fall_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.040163, 0.045797, 0.057761, 0.083279, 0.141103, 0.287138, 0.687187", \
            "0.0403, 0.04587, 0.058358, 0.083757, 0.14132, 0.287282, 0.687193", \
            "0.040362, 0.046030999999999996, 0.058131, 0.08438, 0.142764, 0.288037, 0.687443", \
            "0.040237999999999996, 0.046034, 0.058296999999999995, 0.084707, 0.145332, 0.289758, 0.688468", \
            "0.040197000000000004, 0.045894, 0.058356, 0.084948, 0.144807, 0.291886, 0.689842", \
            "0.045335, 0.051154, 0.063635, 0.08925, 0.149271, 0.29494699999999996, 0.69597", \
            "0.058429999999999996, 0.06479, 0.07822, 0.10541, 0.16413, 0.30845, 0.70489");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__clkbuf_4") {
    area : 7.5072;
    pin ("A") {
      direction : input;
      capacitance : 0.001849336111111111;
      rise_capacitance : 0.0018912;
      fall_capacitance : 0.001807472222222222;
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
          values ("0.0871762, 0.09093670000000001, 0.10092699999999999, 0.125924, 0.19329600000000002, 0.399326, 1.05203", \
            "0.0918594, 0.0955888, 0.10549800000000001, 0.130522, 0.197783, 0.40380499999999997, 1.05649", \
            "0.10287199999999999, 0.106621, 0.11662900000000001, 0.14164, 0.209038, 0.414873, 1.06749", \
            "0.12884800000000002, 0.132587, 0.14257699999999998, 0.167534, 0.23461400000000002, 0.438628, 1.09084", \
            "0.177129, 0.18151499999999998, 0.192631, 0.218876, 0.28707000000000005, 0.49738400000000005, 1.15496", \
            "0.23901599999999998, 0.24475899999999998, 0.258947, 0.289575, 0.360105, 0.5685100000000001, 1.22173", \
            "0.30235999999999996, 0.310038, 0.329289, 0.369007, 0.447551, 0.655405, 1.33449");
        }
        cell_fall ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
          values ("0.11010500000000001, 0.113897, 0.12374600000000001, 0.14645, 0.199203, 0.344697, 0.79991", \
            "0.115796, 0.11961899999999999, 0.129255, 0.151737, 0.20446699999999998, 0.349946, 0.8051499999999999", \
            "0.129275, 0.133057, 0.142809, 0.165332, 0.217208, 0.362641, 0.8177800000000001", \
            "0.161047, 0.164808, 0.17458, 0.197152, 0.250196, 0.395093, 0.8501", \
            "0.23407399999999998, 0.23796699999999998, 0.24790800000000002, 0.270626, 0.323455, 0.46514700000000003, 0.91087", \
            "0.362374, 0.367528, 0.380158, 0.40758700000000003, 0.46532999999999997, 0.614205, 1.09104", \
            "0.5677899999999999, 0.57446, 0.59149, 0.6277, 0.69624, 0.85027, 1.32497");
        }
        rise_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
          values ("0.0223225, 0.0251895, 0.0336189, 0.0600396, 0.148333, 0.439576, 1.3694300000000001", \
            "0.0224579, 0.0255759, 0.0338768, 0.0603304, 0.14846, 0.439635, 1.36944", \
            "0.0225766, 0.025465199999999997, 0.0344133, 0.0609345, 0.148888, 0.439793, 1.36947", \
            "0.0226189, 0.0255343, 0.0339214, 0.060648900000000006, 0.149534, 0.44134399999999996, 1.36998", \
            "0.0287745, 0.031183899999999997, 0.0389016, 0.0644692, 0.150175, 0.44193499999999997, 1.37254", \
            "0.0402176, 0.043715000000000004, 0.052804500000000004, 0.0746021, 0.156136, 0.44099900000000003, 1.3797", \
            "0.059223000000000005, 0.063309, 0.07420800000000001, 0.099232, 0.169494, 0.44561, 1.37985");
        }
        fall_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
          values ("0.02319, 0.025505999999999997, 0.032127, 0.049863000000000005, 0.10445099999999999, 0.287277, 0.8859400000000001", \
            "0.02348, 0.025688, 0.032822000000000004, 0.050591, 0.104724, 0.287379, 0.88597", \
            "0.023441, 0.025742, 0.032449, 0.05087, 0.105526, 0.287791, 0.88616", \
            "0.023383, 0.025946999999999998, 0.032852, 0.051282, 0.107275, 0.289045, 0.88711", \
            "0.025325999999999998, 0.028209, 0.034575, 0.052424, 0.107112, 0.292894, 0.89096", \
            "0.037088, 0.04006, 0.047331000000000005, 0.064841, 0.116516, 0.29589, 0.9007000000000001", \
            "0.05659, 0.06010000000000001, 0.06946, 0.08953, 0.13827, 0.30743, 0.90818");
        }
      }
    }
  }
}
