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
  lu_table_template ("eclat_delay_6x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("eclat_driver_waveform_6x13") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2, 3, 4, 5, 6");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__a2bb2o_1_A1_N_rise";
    index_1 ("0.0230466, 0.053155799999999996, 0.12247299999999998, 0.28253700000000004, 0.650123, 1.50135");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.0008709999999999829, 0.002337999999999979, 0.005320000000000019, 0.008400999999999992, 0.011613000000000012, 0.015000000000000013, 0.01863099999999998, 0.022837999999999997, 0.028367000000000003, 0.03765100000000002, 0.046770000000000006, 0.05959799999999996", \
      "0, 0.0020409999999999873, 0.005472000000000005, 0.012485999999999997, 0.01973999999999998, 0.027305000000000024, 0.03528100000000001, 0.043848, 0.053445999999999994, 0.065641, 0.08495199999999997, 0.10325400000000001, 0.125662", \
      "0, 0.00472599999999998, 0.012691000000000008, 0.028993999999999964, 0.045869999999999966, 0.06346099999999999, 0.081984, 0.10184599999999999, 0.12399699999999997, 0.15146699999999996, 0.193208, 0.23139300000000002, 0.2795619999999999", \
      "0, 0.010946000000000011, 0.02940699999999999, 0.06720699999999999, 0.10635800000000004, 0.14715800000000004, 0.19010999999999997, 0.236102, 0.28731700000000004, 0.34974399999999994, 0.44341699999999995, 0.5294939999999999, 0.6385989999999999", \
      "0, 0.025244000000000016, 0.067825, 0.15503999999999998, 0.245387, 0.3395370000000001, 0.438619, 0.544675, 0.66223, 0.8051679999999999, 1.0193480000000001, 1.215898, 1.464498", \
      "0, 0.058331999999999995, 0.15672599999999998, 0.35828600000000005, 0.567099, 0.784692, 1.013622, 1.258392, 1.529712, 1.859642, 2.352352, 2.803882, 3.3747819999999997");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__a2bb2o_1_A1_N_fall";
    index_1 ("0.023028, 0.0531487, 0.12241400000000001, 0.282526, 0.651366, 1.4990700000000001");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.0010719999999999896, 0.0027419999999999944, 0.00612600000000002, 0.009574, 0.0131, 0.016737000000000002, 0.020506000000000024, 0.024490000000000012, 0.029154000000000013, 0.035828, 0.04186900000000002, 0.049639000000000016", \
      "0, 0.0023059999999999747, 0.00617899999999999, 0.014031999999999989, 0.02205099999999996, 0.030261999999999983, 0.03870299999999996, 0.04744799999999996, 0.05666499999999999, 0.06717999999999999, 0.08229099999999998, 0.095967, 0.11316099999999998", \
      "0, 0.005318999999999963, 0.01424800000000001, 0.032379999999999964, 0.05090699999999998, 0.069884, 0.08938899999999994, 0.10956699999999997, 0.130795, 0.15479499999999996, 0.18921699999999997, 0.22033599999999998, 0.25956", \
      "0, 0.012275999999999954, 0.03289800000000001, 0.07478299999999996, 0.117592, 0.161442, 0.206508, 0.253112, 0.302102, 0.3573089999999999, 0.43636699999999995, 0.5075449999999999, 0.597011", \
      "0, 0.028307000000000027, 0.07586400000000004, 0.17246500000000003, 0.27120900000000003, 0.3723540000000001, 0.47630000000000006, 0.583785, 0.696728, 0.823835, 1.0054849999999997, 1.169555, 1.375365", \
      "0, 0.06515699999999996, 0.174626, 0.39700199999999997, 0.62432, 0.8571629999999999, 1.096463, 1.343883, 1.6038230000000002, 1.896063, 2.313943, 2.691013, 3.1641829999999995");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__a2bb2o_1_A2_N_rise";
    index_1 ("0.0230432, 0.0531787, 0.12240000000000001, 0.282386, 0.6508320000000001, 1.49818");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.0008599999999999997, 0.0023080000000000045, 0.005254000000000009, 0.008298, 0.011478000000000016, 0.014843999999999996, 0.018481000000000025, 0.02271100000000001, 0.028297000000000017, 0.03780900000000004, 0.04735299999999998, 0.061204999999999954", \
      "0, 0.002024999999999999, 0.005428999999999989, 0.012388999999999983, 0.019590999999999997, 0.027108999999999994, 0.035055, 0.043635000000000035, 0.05325800000000003, 0.06556800000000002, 0.08523900000000001, 0.10364299999999999, 0.12621099999999996", \
      "0, 0.004695999999999978, 0.012610999999999983, 0.02881700000000001, 0.0456, 0.06309999999999996, 0.08155699999999996, 0.10140000000000002, 0.12359199999999995, 0.15121700000000002, 0.192895, 0.23112999999999997, 0.279583", \
      "0, 0.010911999999999977, 0.029315999999999953, 0.06701000000000001, 0.10605500000000001, 0.146754, 0.18964699999999995, 0.235653, 0.286999, 0.34939599999999993, 0.443055, 0.529169, 0.6382019999999999", \
      "0, 0.02523900000000004, 0.06781299999999998, 0.155023, 0.245366, 0.3395219999999999, 0.438678, 0.544974, 0.662754, 0.8058539999999998, 1.020094, 1.216634, 1.465204", \
      "0, 0.05818000000000001, 0.15631899999999999, 0.357358, 0.565634, 0.782686, 1.011166, 1.2556660000000002, 1.526456, 1.855536, 2.346986, 2.797356, 3.3667759999999998");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__a2bb2o_1_A2_N_fall";
    index_1 ("0.0230644, 0.0530961, 0.12236799999999999, 0.282499, 0.651398, 1.49932");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.0010750000000000204, 0.0027500000000000024, 0.0061450000000000116, 0.009604000000000001, 0.013140000000000013, 0.016784999999999994, 0.02055900000000002, 0.024543999999999982, 0.029209999999999986, 0.03587000000000001, 0.04189400000000004, 0.049624", \
      "0, 0.0023050000000000015, 0.006176999999999988, 0.014028000000000013, 0.022045999999999982, 0.030254999999999976, 0.038690999999999975, 0.047427, 0.056630000000000014, 0.06712400000000002, 0.08220100000000002, 0.09584100000000001, 0.113068", \
      "0, 0.005319000000000018, 0.014246000000000009, 0.03237799999999996, 0.050904000000000005, 0.06988000000000005, 0.08938200000000002, 0.10954999999999998, 0.13076300000000002, 0.154746, 0.189152, 0.220287, 0.259675", \
      "0, 0.012276000000000037, 0.03289800000000001, 0.07478200000000004, 0.11759, 0.16144, 0.20650300000000002, 0.253097, 0.30207700000000004, 0.35728099999999996, 0.4363699999999999, 0.5078769999999999, 0.598073", \
      "0, 0.028307, 0.07586400000000001, 0.17246400000000003, 0.2712070000000001, 0.372352, 0.476295, 0.5837730000000001, 0.6967190000000001, 0.8238660000000002, 1.005816, 1.170036, 1.375886", \
      "0, 0.06515599999999999, 0.17462500000000003, 0.397, 0.6243179999999999, 0.8571629999999999, 1.096453, 1.343873, 1.6038529999999998, 1.896323, 2.314253, 2.6913229999999997, 3.1644930000000002");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__a2bb2o_1_B1_rise";
    index_1 ("0.023041100000000002, 0.0531189, 0.12255600000000001, 0.28203700000000004, 0.650687, 1.5019");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.0008659999999999779, 0.002323999999999965, 0.005286999999999986, 0.008345999999999992, 0.011537999999999993, 0.01491099999999998, 0.01854800000000001, 0.022777999999999993, 0.02832800000000002, 0.037515999999999994, 0.04634100000000002, 0.05778799999999995", \
      "0, 0.002038000000000012, 0.005462999999999996, 0.012464000000000003, 0.019704, 0.027256000000000002, 0.03523100000000001, 0.04383199999999998, 0.05344800000000005, 0.06558199999999997, 0.08460699999999999, 0.102435, 0.12546800000000002", \
      "0, 0.004734000000000016, 0.01271300000000003, 0.029045000000000015, 0.045949000000000045, 0.06357199999999999, 0.082153, 0.10209200000000004, 0.124248, 0.15160000000000004, 0.19342800000000002, 0.23221500000000003, 0.28131800000000007", \
      "0, 0.01092700000000002, 0.02935600000000002, 0.06709099999999998, 0.10617199999999996, 0.146904, 0.189827, 0.235725, 0.286705, 0.349128, 0.443068, 0.529315, 0.638469", \
      "0, 0.025253000000000025, 0.06784800000000002, 0.15508999999999995, 0.24546399999999996, 0.33965, 0.43879499999999994, 0.544775, 0.6624829999999999, 0.8057730000000001, 1.020113, 1.216733, 1.4654230000000001", \
      "0, 0.058340999999999976, 0.156748, 0.358334, 0.567175, 0.7848169999999999, 1.013777, 1.258557, 1.5302369999999998, 1.860237, 2.353027, 2.804637, 3.375627");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__a2bb2o_1_B1_fall";
    index_1 ("0.0230403, 0.0531293, 0.12252199999999999, 0.28262200000000004, 0.651447, 1.4992400000000001");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.0010729999999999906, 0.0027429999999999954, 0.0061309999999999976, 0.009581000000000006, 0.01311000000000001, 0.016750000000000015, 0.020520999999999984, 0.024506, 0.029171000000000002, 0.03584599999999999, 0.041893000000000014, 0.04965699999999995", \
      "0, 0.0023050000000000015, 0.006178000000000017, 0.014027000000000012, 0.022043000000000007, 0.03025200000000003, 0.038689999999999974, 0.047432, 0.056644, 0.06715600000000002, 0.08226399999999998, 0.09593300000000002, 0.11310400000000001", \
      "0, 0.005322999999999994, 0.014258999999999994, 0.03240700000000002, 0.05094899999999997, 0.069942, 0.08946500000000002, 0.109659, 0.13090600000000002, 0.15492899999999998, 0.18936599999999998, 0.220474, 0.259632", \
      "0, 0.012279999999999958, 0.032909999999999995, 0.07480900000000001, 0.11763299999999999, 0.161499, 0.206582, 0.253203, 0.302215, 0.35743099999999994, 0.436477, 0.507884, 0.597537", \
      "0, 0.028311999999999976, 0.07587600000000003, 0.172492, 0.27125, 0.37241199999999997, 0.476375, 0.583881, 0.6968340000000001, 0.823943, 1.005743, 1.169893, 1.3758230000000002", \
      "0, 0.06516100000000002, 0.174637, 0.39702800000000005, 0.624361, 0.8572299999999999, 1.09653, 1.34398, 1.60391, 1.8962700000000001, 2.3142199999999997, 2.69132, 3.16453");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__a2bb2o_1_B2_rise";
    index_1 ("0.0230505, 0.053082, 0.122539, 0.282225, 0.6510659999999999, 1.49839");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.0008760000000000157, 0.0023530000000000217, 0.005353999999999998, 0.008453000000000016, 0.011682999999999999, 0.015081999999999984, 0.018715000000000037, 0.02290600000000001, 0.028405000000000014, 0.03760800000000003, 0.04656100000000002, 0.058518000000000014", \
      "0, 0.002045000000000019, 0.005481999999999987, 0.01250900000000002, 0.019777000000000017, 0.027355000000000018, 0.03533399999999998, 0.04388200000000003, 0.053445999999999994, 0.06559099999999995, 0.08471699999999999, 0.10285100000000003, 0.127234", \
      "0, 0.00473800000000002, 0.012723000000000012, 0.02906700000000001, 0.04598599999999997, 0.06362000000000001, 0.082173, 0.10203899999999999, 0.12419400000000003, 0.15160599999999996, 0.19369200000000003, 0.233074, 0.28279", \
      "0, 0.010930999999999969, 0.029365999999999975, 0.06711499999999995, 0.106212, 0.14695399999999995, 0.189823, 0.23571199999999995, 0.28676499999999994, 0.34934, 0.44363699999999995, 0.529952, 0.6391669999999999", \
      "0, 0.02525700000000003, 0.06785800000000003, 0.15511599999999998, 0.24550699999999992, 0.33970000000000006, 0.4388039999999999, 0.544853, 0.662711, 0.8061809999999998, 1.0205509999999998, 1.217201, 1.465941", \
      "0, 0.05819499999999994, 0.15635699999999997, 0.3574429999999999, 0.5657650000000001, 0.782853, 1.0112130000000001, 1.2555530000000001, 1.5266730000000002, 1.8558330000000003, 2.347393, 2.7978829999999997, 3.367453");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__a2bb2o_1_B2_fall";
    index_1 ("0.0230726, 0.053163699999999994, 0.122561, 0.281958, 0.651525, 1.4993800000000002");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.0010729999999999906, 0.0027429999999999954, 0.0061299999999999966, 0.009581000000000006, 0.013110999999999984, 0.016754999999999992, 0.020533000000000023, 0.02452700000000002, 0.029203000000000007, 0.035888999999999976, 0.041948999999999986, 0.049749000000000015", \
      "0, 0.0023050000000000015, 0.006176999999999988, 0.014028000000000013, 0.022045999999999982, 0.030259000000000036, 0.03870100000000004, 0.04744900000000002, 0.05667, 0.06719199999999997, 0.08231699999999997, 0.09600900000000001, 0.11322300000000002", \
      "0, 0.005322999999999994, 0.014259999999999995, 0.03241099999999997, 0.05095700000000003, 0.06995400000000002, 0.08948099999999998, 0.10968100000000003, 0.13093700000000003, 0.15497099999999997, 0.18943300000000002, 0.22058899999999998, 0.259855", \
      "0, 0.012250000000000011, 0.032829000000000025, 0.074626, 0.11734600000000003, 0.16110500000000003, 0.20607699999999998, 0.252587, 0.3014850000000001, 0.35658500000000004, 0.43548600000000004, 0.506793, 0.5964280000000001", \
      "0, 0.028312000000000004, 0.07587899999999997, 0.17249899999999996, 0.27126200000000006, 0.372427, 0.47639400000000004, 0.583907, 0.6968799999999999, 0.824022, 1.005932, 1.170202, 1.3761619999999999", \
      "0, 0.06516300000000003, 0.17464200000000002, 0.39703600000000006, 0.624374, 0.85724, 1.09656, 1.3440100000000001, 1.60398, 1.8964200000000002, 2.3144400000000003, 2.69154, 3.1647499999999997");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__clkbuf_4_A_rise";
    index_1 ("0.0230414, 0.053167, 0.12239799999999999, 0.282576, 0.6506059999999999, 1.49956");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.0008810000000000207, 0.002365000000000006, 0.005381999999999998, 0.008494000000000002, 0.011735000000000023, 0.01514399999999999, 0.018791000000000002, 0.022970000000000018, 0.02842300000000003, 0.03757200000000005, 0.04658200000000001, 0.05890699999999999", \
      "0, 0.0020519999999999983, 0.005500000000000005, 0.012549000000000005, 0.019839000000000023, 0.027437000000000045, 0.03544200000000003, 0.04402100000000003, 0.05359900000000001, 0.065716, 0.08489000000000002, 0.10320300000000004, 0.127425", \
      "0, 0.004732000000000014, 0.012708000000000025, 0.029036000000000062, 0.045937000000000006, 0.06355099999999997, 0.08209, 0.10195000000000004, 0.12405699999999997, 0.15143300000000004, 0.193473, 0.23252899999999999, 0.2827470000000001", \
      "0, 0.010943000000000008, 0.02939900000000001, 0.06719400000000003, 0.10633700000000001, 0.147123, 0.19005100000000003, 0.23600900000000002, 0.28713399999999994, 0.34976999999999997, 0.4441819999999999, 0.530548, 0.6395899999999999", \
      "0, 0.025232000000000032, 0.06779500000000005, 0.15497300000000003, 0.24527700000000002, 0.3393770000000001, 0.4384050000000001, 0.5443850000000001, 0.6621650000000001, 0.8055780000000001, 1.019558, 1.215788, 1.463988", \
      "0, 0.05823700000000004, 0.15646900000000002, 0.35769599999999996, 0.566162, 0.7833880000000002, 1.0119380000000002, 1.256528, 1.5279880000000001, 1.857258, 2.3489079999999998, 2.7994679999999996, 3.369138");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__clkbuf_4_A_fall";
    index_1 ("0.023062, 0.053184800000000004, 0.12254100000000001, 0.282294, 0.650257, 1.49995");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.0010680000000000134, 0.00273000000000001, 0.006097999999999992, 0.009531000000000012, 0.013049000000000005, 0.016690000000000038, 0.02047199999999999, 0.024475000000000025, 0.02915999999999999, 0.03586900000000001, 0.041956999999999994, 0.04984000000000002", \
      "0, 0.0023009999999999697, 0.006165999999999977, 0.013999999999999985, 0.022002999999999995, 0.030206999999999984, 0.03864999999999996, 0.04740899999999998, 0.056644999999999945, 0.067185, 0.08235199999999998, 0.09613199999999994, 0.11356899999999998", \
      "0, 0.005316999999999988, 0.014241000000000004, 0.032366000000000006, 0.050887000000000016, 0.06986700000000001, 0.089387, 0.109591, 0.13085400000000003, 0.15490700000000002, 0.189454, 0.22079099999999996, 0.26027599999999995", \
      "0, 0.012256000000000017, 0.03284400000000004, 0.07466, 0.1174, 0.16118900000000003, 0.20620499999999997, 0.252771, 0.301736, 0.356954, 0.436064, 0.507858, 0.597959", \
      "0, 0.02824600000000002, 0.07570000000000002, 0.17209000000000005, 0.2706209999999999, 0.3715569999999999, 0.475302, 0.582601, 0.6953839999999999, 0.8223459999999999, 1.004176, 1.1679460000000002, 1.3734060000000001", \
      "0, 0.06516899999999998, 0.17465699999999995, 0.39707, 0.624428, 0.8573259999999998, 1.096686, 1.3442159999999999, 1.6043259999999997, 1.897016, 2.315046, 2.692256, 3.1656060000000004");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__dfxtp_1_CLK_rise";
    index_1 ("0.0230486, 0.053132900000000004, 0.12256399999999999, 0.28232100000000004, 0.650119, 1.49909");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.0008730000000000404, 0.0023440000000000127, 0.005333000000000032, 0.008418000000000037, 0.011634000000000005, 0.015025000000000038, 0.018662000000000012, 0.02287000000000003, 0.02838099999999999, 0.037654999999999994, 0.04682000000000003, 0.059572000000000014", \
      "0, 0.002041000000000015, 0.005471000000000004, 0.012481999999999993, 0.019733, 0.027294999999999958, 0.035268999999999995, 0.04383999999999999, 0.05343300000000001, 0.06561500000000003, 0.08492699999999997, 0.10347599999999996, 0.12863799999999997", \
      "0, 0.00472599999999998, 0.01269400000000001, 0.029004000000000002, 0.04588699999999998, 0.06348499999999999, 0.08201799999999995, 0.10189800000000002, 0.12407199999999999, 0.151568, 0.19395199999999999, 0.23318600000000003, 0.2821259999999999", \
      "0, 0.010915999999999981, 0.02932599999999999, 0.067026, 0.10607200000000003, 0.14676199999999998, 0.18959800000000002, 0.23549499999999998, 0.28661000000000003, 0.34934699999999996, 0.44336600000000004, 0.529543, 0.638513", \
      "0, 0.025205000000000005, 0.067721, 0.15480400000000002, 0.24501199999999998, 0.33901400000000004, 0.437948, 0.543892, 0.661748, 0.8049260000000001, 1.018796, 1.214966, 1.463066", \
      "0, 0.05820900000000001, 0.15639399999999998, 0.357526, 0.565895, 0.7830249999999999, 1.011485, 1.256085, 1.527425, 1.8566150000000001, 2.348185, 2.7986750000000002, 3.368245");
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
      capacitance : 0.0016241083333333331;
      rise_capacitance : 0.0016586444444444443;
      fall_capacitance : 0.0015895722222222222;
      driver_waveform_rise : "eclat_sky130_fd_sc_hd__dfxtp_1_CLK_rise";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0015742888888888888;
      rise_capacitance : 0.001625161111111111;
      fall_capacitance : 0.0015234166666666666;
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.287189, 0.294002, 0.309891, 0.34858100000000003, 0.447632, 0.704761, 1.377", \
            "0.3012, 0.308012, 0.323902, 0.36260600000000004, 0.461663, 0.718791, 1.39104", \
            "0.328195, 0.33501600000000004, 0.35091, 0.38959499999999997, 0.48867000000000005, 0.745797, 1.41804", \
            "0.372988, 0.37980400000000003, 0.395694, 0.434401, 0.5334610000000001, 0.7905909999999999, 1.46283", \
            "0.43945, 0.44627, 0.46217, 0.50088, 0.59995, 0.85709, 1.52934", \
            "0.52784, 0.53467, 0.55057, 0.58927, 0.6883199999999999, 0.94546, 1.61773");
        }
        cell_fall ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.28707000000000005, 0.29231, 0.30341, 0.32632, 0.37751, 0.5058600000000001, 0.84124", \
            "0.30075, 0.30599, 0.31710000000000005, 0.34004, 0.39122, 0.51957, 0.85495", \
            "0.32691000000000003, 0.33216, 0.34326, 0.36618, 0.41739, 0.54574, 0.8811199999999999", \
            "0.36995, 0.37519, 0.3863, 0.40925, 0.46043, 0.58878, 0.9241600000000001", \
            "0.43309, 0.43834, 0.44944999999999996, 0.47237999999999997, 0.52359, 0.6519400000000001, 0.9873200000000001", \
            "0.51386, 0.51911, 0.5302199999999999, 0.55318, 0.60437, 0.7327100000000001, 1.06809");
        }
        rise_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.024741, 0.031566, 0.050207, 0.102042, 0.24166400000000002, 0.6090479999999999, 1.57266", \
            "0.024744, 0.031573000000000004, 0.050228, 0.102045, 0.241669, 0.609044, 1.57267", \
            "0.024751000000000002, 0.031566, 0.050212, 0.102045, 0.24166600000000002, 0.609039, 1.57266", \
            "0.02477, 0.031599999999999996, 0.05023, 0.10205, 0.24166, 0.60905, 1.57267", \
            "0.024800000000000003, 0.03162, 0.05024, 0.10206, 0.24167, 0.60905, 1.57267", \
            "0.02491, 0.03171, 0.05031, 0.10209, 0.24167999999999998, 0.60905, 1.57266");
        }
        fall_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.017849999999999998, 0.02162, 0.03069, 0.05335, 0.11394, 0.2799, 0.72037", \
            "0.017849999999999998, 0.02162, 0.03073, 0.05337, 0.11395000000000001, 0.27991, 0.72037", \
            "0.017849999999999998, 0.02162, 0.0307, 0.05335, 0.11397, 0.2799, 0.72037", \
            "0.017839999999999998, 0.02162, 0.030740000000000003, 0.053399999999999996, 0.11397, 0.2799, 0.72037", \
            "0.017849999999999998, 0.02163, 0.0307, 0.05335, 0.11397, 0.27991, 0.72036", \
            "0.01786, 0.02164, 0.03073, 0.05336, 0.11396, 0.27991, 0.72037");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__a2bb2o_1") {
    area : 10.0096;
    pin ("A1_N") {
      direction : input;
      capacitance : 0.0013211416666666664;
      rise_capacitance : 0.0013441277777777776;
      fall_capacitance : 0.0012981555555555554;
      driver_waveform_rise : "eclat_sky130_fd_sc_hd__a2bb2o_1_A1_N_rise";
      driver_waveform_fall : "eclat_sky130_fd_sc_hd__a2bb2o_1_A1_N_fall";
    }
    pin ("A2_N") {
      direction : input;
      capacitance : 0.0012903138888888887;
      rise_capacitance : 0.0013656888888888888;
      fall_capacitance : 0.0012149388888888888;
      driver_waveform_rise : "eclat_sky130_fd_sc_hd__a2bb2o_1_A2_N_rise";
      driver_waveform_fall : "eclat_sky130_fd_sc_hd__a2bb2o_1_A2_N_fall";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.001481586111111111;
      rise_capacitance : 0.001517861111111111;
      fall_capacitance : 0.0014453111111111109;
      driver_waveform_rise : "eclat_sky130_fd_sc_hd__a2bb2o_1_B1_rise";
      driver_waveform_fall : "eclat_sky130_fd_sc_hd__a2bb2o_1_B1_fall";
    }
    pin ("B2") {
      direction : input;
      capacitance : 0.0014607194444444444;
      rise_capacitance : 0.0014412055555555554;
      fall_capacitance : 0.0014802333333333332;
      driver_waveform_rise : "eclat_sky130_fd_sc_hd__a2bb2o_1_B2_rise";
      driver_waveform_fall : "eclat_sky130_fd_sc_hd__a2bb2o_1_B2_fall";
    }
    pin ("X") {
      direction : output;
      function : "(B1&B2) | (!A1_N&!A2_N)";
      timing () {
        related_pin : "A1_N";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.244425, 0.25165, 0.26780200000000004, 0.30549499999999996, 0.400412, 0.645716, 1.28464", \
            "0.256681, 0.263912, 0.280077, 0.317759, 0.41267400000000004, 0.657976, 1.2969", \
            "0.28553399999999995, 0.292771, 0.30894099999999997, 0.346622, 0.441538, 0.686851, 1.3257700000000001", \
            "0.345189, 0.352486, 0.368713, 0.406412, 0.501328, 0.746675, 1.38561", \
            "0.456522, 0.46401, 0.480449, 0.5182260000000001, 0.613141, 0.8585339999999999, 1.49751", \
            "0.652624, 0.660652, 0.677705, 0.71577, 0.8106949999999999, 1.05618, 1.6952");
        }
        cell_fall ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.268763, 0.27819, 0.297379, 0.333418, 0.400804, 0.5394100000000001, 0.8700140000000001", \
            "0.278703, 0.288117, 0.30728900000000003, 0.343325, 0.410714, 0.549325, 0.879929", \
            "0.29510800000000004, 0.304515, 0.323679, 0.35968100000000003, 0.427058, 0.565663, 0.896265", \
            "0.31897499999999995, 0.328357, 0.347469, 0.383407, 0.450689, 0.589194, 0.9197460000000001", \
            "0.346143, 0.355528, 0.374632, 0.410532, 0.477755, 0.616106, 0.9463499999999999", \
            "0.359051, 0.368454, 0.387591, 0.423545, 0.49085799999999996, 0.629327, 0.9595060000000001");
        }
        rise_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.027232399999999997, 0.033532200000000005, 0.0508168, 0.099603, 0.232916, 0.5840759999999999, 1.5017200000000002", \
            "0.027240499999999997, 0.033551700000000004, 0.0508707, 0.09960429999999999, 0.23292200000000002, 0.584075, 1.5017200000000002", \
            "0.0273297, 0.033596100000000004, 0.0509152, 0.0996234, 0.23292200000000002, 0.584077, 1.5017200000000002", \
            "0.0277057, 0.033911500000000004, 0.0511309, 0.0997115, 0.232944, 0.58408, 1.5017200000000002", \
            "0.028987000000000002, 0.035032, 0.051898, 0.100041, 0.233015, 0.5840810000000001, 1.5017099999999999", \
            "0.032146, 0.037931, 0.053927, 0.100949, 0.233279, 0.584162, 1.50166");
        }
        fall_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.0413777, 0.0470658, 0.0593304, 0.08547289999999999, 0.144993, 0.297109, 0.714778", \
            "0.0413847, 0.047067700000000004, 0.059355, 0.0854847, 0.14499900000000002, 0.297118, 0.714781", \
            "0.0413631, 0.0470452, 0.0593299, 0.08546749999999999, 0.145003, 0.297108, 0.714777", \
            "0.0412615, 0.046940499999999996, 0.05921919999999999, 0.0853357, 0.144835, 0.296956, 0.7147150000000001", \
            "0.041283, 0.046962000000000004, 0.059212999999999995, 0.085295, 0.144718, 0.29663300000000004, 0.7142660000000001", \
            "0.041439, 0.047133999999999995, 0.05939, 0.08550200000000001, 0.144936, 0.296788, 0.713977");
        }
      }
      timing () {
        related_pin : "A2_N";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.23536899999999997, 0.24259400000000003, 0.25873999999999997, 0.296432, 0.391365, 0.636685, 1.27559", \
            "0.247319, 0.254549, 0.27070700000000003, 0.308391, 0.403318, 0.6486390000000001, 1.28755", \
            "0.28046, 0.287702, 0.303871, 0.341555, 0.436483, 0.681816, 1.32074", \
            "0.350016, 0.357333, 0.373583, 0.411285, 0.5062070000000001, 0.7515850000000001, 1.39054", \
            "0.474865, 0.482426, 0.498932, 0.536729, 0.6316499999999999, 0.877101, 1.51613", \
            "0.683908, 0.69223, 0.7096089999999999, 0.747844, 0.8427709999999999, 1.0883, 1.72741");
        }
        cell_fall ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.268823, 0.278252, 0.297445, 0.333495, 0.400889, 0.5394880000000001, 0.870085", \
            "0.27800600000000003, 0.28742599999999996, 0.306601, 0.342641, 0.410033, 0.5486369999999999, 0.879234", \
            "0.292638, 0.30204600000000004, 0.321212, 0.357225, 0.424608, 0.563211, 0.893807", \
            "0.312655, 0.32206, 0.341212, 0.377219, 0.44459299999999996, 0.583193, 0.9137879999999999", \
            "0.332996, 0.342404, 0.36156400000000005, 0.39756, 0.46494, 0.603549, 0.934123", \
            "0.336249, 0.345667, 0.36483699999999997, 0.400846, 0.468261, 0.6069330000000001, 0.9375209999999999");
        }
        rise_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.0272339, 0.0335144, 0.0508088, 0.0996, 0.232916, 0.5840759999999999, 1.5017200000000002", \
            "0.0272265, 0.033531, 0.0508756, 0.0996088, 0.232918, 0.584077, 1.5017200000000002", \
            "0.0273325, 0.033589999999999995, 0.0508612, 0.0996345, 0.23292600000000002, 0.584078, 1.5017200000000002", \
            "0.0278776, 0.034068799999999996, 0.051229199999999996, 0.0997721, 0.23295800000000003, 0.584091, 1.5017200000000002", \
            "0.029511, 0.035484, 0.052180000000000004, 0.10018200000000001, 0.233076, 0.584129, 1.5017200000000002", \
            "0.033784, 0.039361, 0.055026, 0.101428, 0.23339600000000002, 0.584234, 1.50173");
        }
        fall_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.041364200000000004, 0.0470514, 0.0593166, 0.0854568, 0.144978, 0.297095, 0.71477", \
            "0.041371, 0.047054200000000004, 0.059350200000000006, 0.0854813, 0.14500200000000002, 0.2971, 0.7147720000000001", \
            "0.0413718, 0.047053899999999996, 0.0593492, 0.08548460000000001, 0.145008, 0.2971, 0.714771", \
            "0.041405700000000004, 0.0470871, 0.059379799999999996, 0.08550500000000001, 0.145012, 0.297109, 0.7147720000000001", \
            "0.0414548, 0.047141, 0.059423, 0.085557, 0.145065, 0.297112, 0.7147399999999999", \
            "0.041555, 0.047246, 0.059534, 0.08567999999999999, 0.145193, 0.297201, 0.714732");
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.0993356, 0.10686799999999999, 0.12386199999999999, 0.162712, 0.25817, 0.503818, 1.1431", \
            "0.10986599999999999, 0.11742599999999999, 0.134431, 0.173276, 0.26875, 0.514432, 1.15373", \
            "0.130858, 0.13853300000000002, 0.155693, 0.194633, 0.290179, 0.5359569999999999, 1.1753099999999999", \
            "0.166999, 0.175028, 0.192675, 0.23198300000000002, 0.327655, 0.5736290000000001, 1.21312", \
            "0.218233, 0.22728299999999999, 0.246322, 0.286748, 0.38259899999999997, 0.628668, 1.26842", \
            "0.27055100000000004, 0.282147, 0.30517, 0.34913, 0.445905, 0.691697, 1.33157");
        }
        cell_fall ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.26043, 0.269838, 0.288983, 0.32498, 0.392349, 0.530956, 0.861563", \
            "0.274646, 0.284047, 0.303194, 0.339178, 0.406551, 0.5451640000000001, 0.875773", \
            "0.30539299999999997, 0.314797, 0.333944, 0.36992800000000003, 0.43731000000000003, 0.575941, 0.906559", \
            "0.368891, 0.37844300000000003, 0.397851, 0.434211, 0.502031, 0.6410009999999999, 0.971723", \
            "0.48969899999999994, 0.499872, 0.520448, 0.558632, 0.6287400000000001, 0.76969, 1.1011799999999998", \
            "0.700807, 0.712513, 0.736036, 0.778938, 0.855144, 1.00172, 1.33541");
        }
        rise_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.0270887, 0.0343264, 0.0527364, 0.101802, 0.23459600000000003, 0.585696, 1.50335", \
            "0.0272586, 0.0344927, 0.0528878, 0.101881, 0.234612, 0.585696, 1.50335", \
            "0.027989999999999998, 0.0352136, 0.0535054, 0.10224699999999999, 0.234733, 0.585721, 1.50336", \
            "0.030166699999999998, 0.037273400000000005, 0.0552482, 0.103285, 0.23513499999999998, 0.5858920000000001, 1.5034", \
            "0.036086299999999995, 0.042871099999999995, 0.059886299999999996, 0.10604999999999999, 0.236016, 0.586273, 1.50364", \
            "0.048564, 0.055851000000000005, 0.071998, 0.11396500000000001, 0.238637, 0.586836, 1.50414");
        }
        fall_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.0413692, 0.0470456, 0.059314, 0.0854658, 0.144983, 0.297096, 0.71477", \
            "0.041366599999999996, 0.0470574, 0.059342400000000003, 0.0854837, 0.145004, 0.297097, 0.71477", \
            "0.0414463, 0.0471395, 0.05941369999999999, 0.0855449, 0.14504199999999998, 0.297119, 0.714774", \
            "0.0425546, 0.048259699999999996, 0.060538, 0.0866584, 0.145943, 0.29761699999999996, 0.714911", \
            "0.046903, 0.052787, 0.065362, 0.091657, 0.15060700000000002, 0.300793, 0.7160799999999999", \
            "0.058119, 0.064467, 0.077846, 0.104951, 0.16353199999999998, 0.31016900000000003, 0.719791");
        }
      }
      timing () {
        related_pin : "B2";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.0979546, 0.105486, 0.12246699999999999, 0.16131, 0.256776, 0.502437, 1.14172", \
            "0.110929, 0.118478, 0.135457, 0.174278, 0.26978199999999997, 0.51551, 1.15483", \
            "0.135204, 0.142856, 0.15997899999999998, 0.198906, 0.294527, 0.5403910000000001, 1.17981", \
            "0.172792, 0.180805, 0.198366, 0.237578, 0.333368, 0.5795939999999999, 1.2192", \
            "0.220362, 0.22969399999999998, 0.248819, 0.288954, 0.384637, 0.6310439999999999, 1.27118", \
            "0.259552, 0.27177599999999996, 0.29566, 0.339701, 0.435741, 0.681448, 1.32183");
        }
        cell_fall ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.23770199999999997, 0.24688400000000002, 0.265718, 0.301342, 0.36824700000000005, 0.50634, 0.836431", \
            "0.249937, 0.259093, 0.27788599999999997, 0.313469, 0.380362, 0.518463, 0.848557", \
            "0.279433, 0.28860199999999997, 0.307401, 0.34296099999999996, 0.409863, 0.54799, 0.878095", \
            "0.342088, 0.351455, 0.37061, 0.406715, 0.474251, 0.6128640000000001, 0.9431029999999999", \
            "0.461775, 0.47182599999999997, 0.492319, 0.530559, 0.600844, 0.741899, 1.0731600000000001", \
            "0.669786, 0.681436, 0.7051090000000001, 0.748589, 0.825716, 0.9730949999999999, 1.3069700000000002");
        }
        rise_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.0271203, 0.0343333, 0.0527763, 0.10183, 0.234602, 0.585696, 1.50335", \
            "0.027309800000000002, 0.0345383, 0.0529309, 0.101908, 0.234618, 0.585696, 1.50335", \
            "0.0282684, 0.0354123, 0.053661, 0.102417, 0.23485000000000003, 0.585742, 1.50335", \
            "0.031168100000000004, 0.0380127, 0.055667299999999996, 0.10357899999999999, 0.23554300000000003, 0.586159, 1.50343", \
            "0.0390117, 0.045278, 0.06126990000000001, 0.106447, 0.23642200000000002, 0.586971, 1.5040399999999998", \
            "0.053426, 0.060597000000000005, 0.075868, 0.115519, 0.23882200000000003, 0.587463, 1.50506");
        }
        fall_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.039443, 0.045222099999999994, 0.0576827, 0.0840918, 0.14392999999999997, 0.296261, 0.7140409999999999", \
            "0.0394414, 0.045240100000000005, 0.0577229, 0.08412159999999999, 0.143948, 0.296263, 0.71404", \
            "0.0395859, 0.0453776, 0.0578511, 0.0842404, 0.14402600000000002, 0.296302, 0.714047", \
            "0.0410344, 0.0468736, 0.0593973, 0.0857772, 0.14529799999999998, 0.297021, 0.7142210000000001", \
            "0.045876, 0.051967, 0.064924, 0.09166200000000001, 0.15088700000000002, 0.300937, 0.7157260000000001", \
            "0.058019999999999995, 0.064677, 0.078663, 0.106497, 0.16539099999999998, 0.311548, 0.7201730000000001");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__clkbuf_4") {
    area : 7.5072;
    pin ("A") {
      direction : input;
      capacitance : 0.0018835305555555551;
      rise_capacitance : 0.0019287444444444442;
      fall_capacitance : 0.0018383166666666663;
      driver_waveform_rise : "eclat_sky130_fd_sc_hd__clkbuf_4_A_rise";
      driver_waveform_fall : "eclat_sky130_fd_sc_hd__clkbuf_4_A_fall";
    }
    pin ("X") {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
          values ("0.0978388, 0.101602, 0.111574, 0.13639199999999999, 0.20291, 0.405946, 1.04901", \
            "0.11211, 0.115905, 0.12591999999999998, 0.150753, 0.21728799999999998, 0.420389, 1.06349", \
            "0.139736, 0.14373100000000003, 0.154109, 0.17932900000000002, 0.246041, 0.449241, 1.0924099999999999", \
            "0.184692, 0.189325, 0.20097600000000002, 0.227652, 0.295043, 0.498341, 1.14156", \
            "0.246906, 0.25279199999999996, 0.267363, 0.298206, 0.367805, 0.570986, 1.21424", \
            "0.319219, 0.326857, 0.346053, 0.385833, 0.462936, 0.666148, 1.3089000000000002");
        }
        cell_fall ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
          values ("0.114317, 0.118028, 0.127664, 0.15003799999999998, 0.202542, 0.348568, 0.80606", \
            "0.130867, 0.134578, 0.14420100000000002, 0.166553, 0.219092, 0.36516, 0.82267", \
            "0.166745, 0.170566, 0.180408, 0.203032, 0.255868, 0.40208699999999997, 0.859634", \
            "0.23418, 0.238456, 0.24931599999999998, 0.27343100000000004, 0.32765, 0.47444900000000007, 0.9320130000000001", \
            "0.348037, 0.35327600000000003, 0.366547, 0.394926, 0.453211, 0.601494, 1.05914", \
            "0.5284249999999999, 0.5351090000000001, 0.55225, 0.58893, 0.6580900000000001, 0.810997, 1.26818");
        }
        rise_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
          values ("0.0221062, 0.0248973, 0.033370300000000006, 0.05953010000000001, 0.146488, 0.433588, 1.35057", \
            "0.0225154, 0.0253145, 0.033720599999999996, 0.0597369, 0.146548, 0.433591, 1.35057", \
            "0.0245797, 0.027277, 0.035461, 0.0609456, 0.146971, 0.433634, 1.35056", \
            "0.030188200000000002, 0.032888, 0.0406089, 0.0646613, 0.148474, 0.433966, 1.3506", \
            "0.0409741, 0.0441113, 0.052218400000000005, 0.07420610000000001, 0.152661, 0.4349, 1.3509499999999999", \
            "0.058529, 0.06261499999999999, 0.07286100000000001, 0.095628, 0.164753, 0.437228, 1.35187");
        }
        fall_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
          values ("0.0221444, 0.024505199999999998, 0.030996799999999998, 0.048979, 0.104033, 0.288278, 0.890057", \
            "0.0222691, 0.0246257, 0.031127800000000004, 0.0490903, 0.10406800000000001, 0.288284, 0.890046", \
            "0.0235637, 0.0259145, 0.032353200000000006, 0.0501051, 0.10461, 0.288382, 0.8900480000000001", \
            "0.028134899999999997, 0.030588999999999998, 0.0370641, 0.0542118, 0.107152, 0.28913500000000003, 0.890115", \
            "0.038329, 0.041181999999999996, 0.048395, 0.065245, 0.11469299999999999, 0.29173, 0.890744", \
            "0.056938, 0.060416000000000004, 0.06944299999999999, 0.088835, 0.13445300000000002, 0.29926, 0.892474");
        }
      }
    }
  }
}
