/* Written by Eclat's Liberty writer (src/liberty/writer.rs). */
library ("eclat_hd_plain_tt_025C_1v80") {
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
      capacitance : 0.0011243305555555555;
      rise_capacitance : 0.0011589277777777776;
      fall_capacitance : 0.0010897333333333334;
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0009375916666666667;
      rise_capacitance : 0.000983477777777778;
      fall_capacitance : 0.0008917055555555556;
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
    }
  }
  cell ("sky130_fd_sc_hd__a2bb2o_1") {
    area : 10.0096;
    pin ("A1_N") {
      direction : input;
      capacitance : 0.0009143111111111111;
      rise_capacitance : 0.0009421055555555555;
      fall_capacitance : 0.0008865166666666666;
    }
    pin ("A2_N") {
      direction : input;
      capacitance : 0.0008954472222222221;
      rise_capacitance : 0.0009662555555555555;
      fall_capacitance : 0.0008246388888888889;
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.0009293722222222222;
      rise_capacitance : 0.0009688277777777779;
      fall_capacitance : 0.0008899166666666666;
    }
    pin ("B2") {
      direction : input;
      capacitance : 0.0008660277777777778;
      rise_capacitance : 0.0008456833333333334;
      fall_capacitance : 0.0008863722222222221;
    }
    pin ("X") {
      direction : output;
      function : "(B1&B2) | (!A1_N&!A2_N)";
      timing () {
        related_pin : "A1_N";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.152399, 0.160348, 0.17779899999999998, 0.219697, 0.326366, 0.60249, 1.32206", \
            "0.156727, 0.164622, 0.181805, 0.223449, 0.330075, 0.606174, 1.32574", \
            "0.168272, 0.176287, 0.19383, 0.236215, 0.34297, 0.6186889999999999, 1.33825", \
            "0.194163, 0.202259, 0.21990099999999999, 0.26254299999999997, 0.368575, 0.644899, 1.36394", \
            "0.24895299999999998, 0.25701, 0.27453, 0.31640999999999997, 0.422689, 0.692555, 1.39013", \
            "0.346399, 0.354703, 0.37253200000000003, 0.41454599999999997, 0.5230950000000001, 0.811025, 1.54568", \
            "0.5182, 0.52714, 0.54542, 0.58765, 0.69508, 0.9687399999999999, 1.65912");
        }
        cell_fall ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.182622, 0.192462, 0.210125, 0.241213, 0.299698, 0.42634, 0.741434", \
            "0.187249, 0.197127, 0.214911, 0.24595299999999998, 0.304462, 0.43109200000000003, 0.746171", \
            "0.196215, 0.206199, 0.222801, 0.25336200000000003, 0.312185, 0.438797, 0.7537919999999999", \
            "0.20973699999999998, 0.219555, 0.23748, 0.26914, 0.327089, 0.45941600000000005, 0.773963", \
            "0.225797, 0.23568399999999998, 0.253361, 0.285022, 0.34393199999999996, 0.47136799999999995, 0.779458", \
            "0.23712800000000003, 0.24689299999999997, 0.264613, 0.29602599999999996, 0.355367, 0.47747400000000007, 0.8344010000000001", \
            "0.220889, 0.230666, 0.248319, 0.27956000000000003, 0.33894199999999997, 0.46882199999999996, 0.8362729999999999");
        }
        rise_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.016938, 0.024452, 0.044549, 0.10076, 0.250751, 0.64323, 1.66824", \
            "0.017048, 0.024565, 0.045249000000000004, 0.100899, 0.250833, 0.643269, 1.66824", \
            "0.017134, 0.024494, 0.044988, 0.10140600000000001, 0.251047, 0.6434489999999999, 1.6683299999999999", \
            "0.017094, 0.024744, 0.045222, 0.10132300000000001, 0.252116, 0.6442650000000001, 1.66864", \
            "0.017436, 0.024898, 0.045307, 0.10155, 0.25161500000000003, 0.6451979999999999, 1.67072", \
            "0.018661, 0.025887999999999998, 0.04548, 0.101457, 0.251265, 0.644093, 1.67156", \
            "0.02134, 0.02836, 0.04732, 0.10229, 0.25183, 0.64528, 1.67384");
        }
        fall_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.0268601, 0.0322997, 0.043063300000000006, 0.0666016, 0.12268399999999999, 0.27163099999999996, 0.678966", \
            "0.0269034, 0.0323078, 0.0433543, 0.0669579, 0.12303399999999999, 0.271729, 0.678977", \
            "0.0268179, 0.0324456, 0.0441199, 0.0681051, 0.124155, 0.272332, 0.679125", \
            "0.0267935, 0.032358, 0.0441135, 0.068368, 0.125471, 0.27469299999999996, 0.680142", \
            "0.026864700000000002, 0.0325209, 0.0436163, 0.06813269999999999, 0.12604600000000002, 0.277461, 0.684249", \
            "0.0270083, 0.0324722, 0.0434411, 0.068393, 0.12521100000000002, 0.27567800000000003, 0.685978", \
            "0.027153, 0.032917, 0.043914, 0.068847, 0.125427, 0.277562, 0.6836770000000001");
        }
      }
      timing () {
        related_pin : "A2_N";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.14191900000000002, 0.149857, 0.167284, 0.209138, 0.31570800000000004, 0.591684, 1.31107", \
            "0.144683, 0.15266, 0.169733, 0.211309, 0.317843, 0.593788, 1.31316", \
            "0.155719, 0.163751, 0.181206, 0.22314599999999998, 0.3292, 0.604679, 1.3240399999999999", \
            "0.184945, 0.192969, 0.210665, 0.252869, 0.36132800000000004, 0.633058, 1.35229", \
            "0.24992899999999998, 0.258001, 0.27555, 0.31728, 0.423232, 0.6960959999999999, 1.38814", \
            "0.35997300000000004, 0.368306, 0.38601599999999997, 0.428236, 0.535941, 0.817273, 1.55115", \
            "0.5442499999999999, 0.55338, 0.57175, 0.6137900000000001, 0.72088, 0.9975999999999999, 1.71806");
        }
        cell_fall ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.181321, 0.191206, 0.20885, 0.23995, 0.29843600000000003, 0.425074, 0.740166", \
            "0.185419, 0.195346, 0.213776, 0.24462599999999998, 0.30311499999999997, 0.429736, 0.744817", \
            "0.192857, 0.202465, 0.22085, 0.25039100000000003, 0.308911, 0.435508, 0.750505", \
            "0.203323, 0.21313, 0.230709, 0.26282099999999997, 0.318846, 0.449141, 0.76378", \
            "0.21460200000000001, 0.224413, 0.242158, 0.273073, 0.333643, 0.463716, 0.774661", \
            "0.218531, 0.22835, 0.245965, 0.277377, 0.336696, 0.460648, 0.828684", \
            "0.191023, 0.200853, 0.21845399999999998, 0.249853, 0.309129, 0.44127500000000003, 0.7566729999999999");
        }
        rise_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.016965, 0.024442, 0.04452, 0.100743, 0.250749, 0.64323, 1.6682299999999999", \
            "0.01707, 0.024800000000000003, 0.045142, 0.100858, 0.250839, 0.643265, 1.66824", \
            "0.017081, 0.024798999999999998, 0.044649, 0.101387, 0.251378, 0.643428, 1.66831", \
            "0.01699, 0.024626000000000002, 0.045344999999999996, 0.10129, 0.25143099999999996, 0.64415, 1.6685100000000002", \
            "0.017554, 0.024835, 0.045441999999999996, 0.101524, 0.251432, 0.644678, 1.67069", \
            "0.018673, 0.026483, 0.045963000000000004, 0.101784, 0.251886, 0.6445770000000001, 1.67151", \
            "0.02181, 0.02877, 0.04782, 0.1024, 0.25174, 0.64471, 1.6709");
        }
        fall_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.0268619, 0.0322326, 0.0430685, 0.06657919999999999, 0.122693, 0.271619, 0.678967", \
            "0.0268043, 0.0322969, 0.043618699999999996, 0.0669626, 0.123063, 0.27174, 0.6789890000000001", \
            "0.0268158, 0.032553599999999995, 0.043891099999999995, 0.0683559, 0.124268, 0.27238300000000004, 0.6791729999999999", \
            "0.0268458, 0.032318, 0.043439900000000004, 0.0683099, 0.125722, 0.274859, 0.679951", \
            "0.0268715, 0.0324095, 0.0436854, 0.06786249999999999, 0.125939, 0.27793300000000004, 0.68456", \
            "0.026992299999999997, 0.0326819, 0.0440627, 0.0684294, 0.125661, 0.273932, 0.686915", \
            "0.027205, 0.032835, 0.044298, 0.068622, 0.125574, 0.276907, 0.688828");
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.0635911, 0.0719673, 0.0901311, 0.132533, 0.23920000000000002, 0.515281, 1.23479", \
            "0.0679781, 0.0764929, 0.09534110000000001, 0.13736600000000002, 0.243972, 0.520055, 1.23957", \
            "0.0769114, 0.0853943, 0.10365200000000001, 0.146392, 0.253567, 0.529578, 1.24906", \
            "0.0954593, 0.104032, 0.12237999999999999, 0.16489900000000002, 0.270712, 0.5478419999999999, 1.2674", \
            "0.124356, 0.133493, 0.152508, 0.19537800000000002, 0.303418, 0.581091, 1.29057", \
            "0.157369, 0.168134, 0.188854, 0.232648, 0.34017400000000003, 0.618684, 1.32519", \
            "0.171823, 0.186321, 0.21190900000000001, 0.258861, 0.366243, 0.6443059999999999, 1.3607");
        }
        cell_fall ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.176068, 0.1859, 0.20349699999999998, 0.23461400000000002, 0.29322200000000004, 0.420051, 0.7345160000000001", \
            "0.18123799999999998, 0.19103, 0.208011, 0.23903100000000002, 0.29769500000000004, 0.424542, 0.7390840000000001", \
            "0.19287, 0.202633, 0.220114, 0.251203, 0.30933499999999997, 0.435977, 0.750638", \
            "0.218643, 0.228408, 0.245965, 0.277037, 0.33602, 0.462997, 0.7775920000000001", \
            "0.27751899999999996, 0.287314, 0.304803, 0.335938, 0.39524699999999996, 0.523174, 0.841011", \
            "0.394177, 0.405173, 0.424535, 0.457918, 0.51911, 0.648178, 0.965575", \
            "0.59952, 0.6131599999999999, 0.63673, 0.67566, 0.74279, 0.87709, 1.20339");
        }
        rise_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.017401200000000002, 0.0251912, 0.045925499999999994, 0.102, 0.251801, 0.644333, 1.66932", \
            "0.017316099999999997, 0.0255722, 0.0466162, 0.102177, 0.251882, 0.64436, 1.66932", \
            "0.017326499999999998, 0.0256966, 0.046176, 0.10248600000000001, 0.25224300000000005, 0.644555, 1.66936", \
            "0.017781599999999998, 0.026479, 0.046909799999999995, 0.102752, 0.25274800000000003, 0.6452880000000001, 1.6695", \
            "0.0202814, 0.0286422, 0.0488207, 0.103647, 0.25306100000000004, 0.6447710000000001, 1.67146", \
            "0.0261461, 0.0341678, 0.0528847, 0.105919, 0.25368999999999997, 0.646981, 1.67339", \
            "0.037391999999999995, 0.046334, 0.064138, 0.112604, 0.25596199999999997, 0.647057, 1.67377");
        }
        fall_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.026858, 0.032242, 0.043091, 0.066568, 0.12269200000000001, 0.27162400000000003, 0.678976", \
            "0.026887, 0.032565, 0.044053, 0.06734, 0.122897, 0.271666, 0.6790149999999999", \
            "0.026836, 0.032595, 0.04373, 0.068301, 0.124255, 0.27238, 0.67918", \
            "0.02683, 0.032646999999999995, 0.044007, 0.06868, 0.125724, 0.274556, 0.680164", \
            "0.027082, 0.032542999999999996, 0.044153, 0.068668, 0.125021, 0.27762000000000003, 0.685691", \
            "0.032552, 0.038106, 0.04947, 0.073208, 0.129785, 0.278773, 0.69016", \
            "0.043890000000000005, 0.0505, 0.06244000000000001, 0.08676, 0.14318, 0.28666, 0.69193");
        }
      }
      timing () {
        related_pin : "B2";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.060508299999999994, 0.06889089999999999, 0.0870628, 0.129454, 0.23612299999999997, 0.512209, 1.23172", \
            "0.0649582, 0.0733657, 0.0914072, 0.133781, 0.24041800000000002, 0.516508, 1.23601", \
            "0.075511, 0.0839489, 0.102145, 0.14443999999999999, 0.25107999999999997, 0.527103, 1.24658", \
            "0.09752179999999999, 0.10610399999999999, 0.12439199999999999, 0.166553, 0.271718, 0.550034, 1.2696500000000002", \
            "0.127447, 0.13649, 0.15528399999999998, 0.198184, 0.30589, 0.586098, 1.29281", \
            "0.158223, 0.169162, 0.189562, 0.232865, 0.34059199999999995, 0.618451, 1.3191", \
            "0.166409, 0.18117699999999998, 0.206817, 0.252983, 0.359788, 0.638856, 1.3595");
        }
        cell_fall ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.151311, 0.160671, 0.177761, 0.20830100000000001, 0.266209, 0.39238, 0.706384", \
            "0.154766, 0.16400199999999998, 0.180949, 0.211287, 0.26921900000000004, 0.3954, 0.709492", \
            "0.164719, 0.173965, 0.190859, 0.221161, 0.279079, 0.404927, 0.7191500000000001", \
            "0.189447, 0.198679, 0.215646, 0.246154, 0.30422, 0.430369, 0.744642", \
            "0.246937, 0.25633500000000004, 0.273413, 0.30396, 0.361948, 0.487083, 0.7989419999999999", \
            "0.354198, 0.36494, 0.384329, 0.417933, 0.47945499999999996, 0.609607, 0.9400949999999999", \
            "0.54158, 0.55482, 0.57855, 0.61827, 0.68659, 0.8216100000000001, 1.14387");
        }
        rise_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.0173801, 0.025331299999999998, 0.045961199999999994, 0.101999, 0.251816, 0.64433, 1.66932", \
            "0.0171847, 0.025709100000000002, 0.0464612, 0.102228, 0.251807, 0.644351, 1.66932", \
            "0.0172134, 0.0255785, 0.0460914, 0.10258700000000001, 0.252335, 0.6445500000000001, 1.6693500000000001", \
            "0.018189300000000002, 0.0265012, 0.046860799999999994, 0.10268999999999999, 0.252354, 0.645242, 1.66947", \
            "0.0209151, 0.0287838, 0.048746500000000005, 0.104357, 0.25335399999999997, 0.644875, 1.67142", \
            "0.0283816, 0.0352726, 0.0532324, 0.106046, 0.254372, 0.6477539999999999, 1.67404", \
            "0.040286999999999996, 0.048876, 0.066167, 0.112593, 0.255953, 0.64803, 1.67434");
        }
        fall_transition ("eclat_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.02469, 0.030126999999999998, 0.041159, 0.06501900000000001, 0.121369, 0.27065, 0.6783260000000001", \
            "0.024561, 0.03033, 0.041656, 0.065452, 0.121716, 0.270755, 0.678354", \
            "0.024533000000000003, 0.030340000000000002, 0.042201, 0.066938, 0.123068, 0.271393, 0.6785709999999999", \
            "0.02461, 0.030679, 0.042197, 0.066999, 0.12499199999999999, 0.274113, 0.678966", \
            "0.025743, 0.031039999999999998, 0.04249, 0.067342, 0.12392299999999999, 0.275195, 0.681651", \
            "0.031674, 0.037596000000000004, 0.049444, 0.073729, 0.129897, 0.279538, 0.69128", \
            "0.043840000000000004, 0.05076, 0.0638, 0.08929, 0.14567, 0.29158, 0.6903800000000001");
        }
      }
    }
  }
}
