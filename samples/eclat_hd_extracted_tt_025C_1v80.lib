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
    index_1 ("0.02304665, 0.05315586, 0.1224735, 0.2825367, 0.650123, 1.501354");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.000870528, 0.002337642, 0.005319985, 0.00840016, 0.01161242, 0.0149998, 0.01863078, 0.02283705, 0.02836664, 0.03765107, 0.04676995, 0.05959803", \
      "0, 0.002041551, 0.005472484, 0.01248603, 0.01974034, 0.02730561, 0.03528156, 0.04384878, 0.05344679, 0.06564189, 0.08495226, 0.1032543, 0.1256626", \
      "0, 0.004725711, 0.01269053, 0.0289931, 0.04586913, 0.06346067, 0.08198311, 0.1018451, 0.1239968, 0.1514666, 0.1932073, 0.2313925, 0.2795619", \
      "0, 0.0109461, 0.02940642, 0.06720695, 0.1063573, 0.1471575, 0.1901099, 0.2361016, 0.287317, 0.3497437, 0.4434166, 0.529494, 0.6385984", \
      "0, 0.02524427, 0.06782532, 0.1550406, 0.2453878, 0.3395378, 0.4386197, 0.5446755, 0.6622303, 0.8051636, 1.019351, 1.2159, 1.464493", \
      "0, 0.0583329, 0.1567264, 0.3582859, 0.5670994, 0.7846967, 1.013627, 1.258389, 1.529709, 1.859639, 2.352351, 2.803883, 3.374778");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__a2bb2o_1_A1_N_fall";
    index_1 ("0.02302808, 0.05314877, 0.1224144, 0.2825257, 0.6513664, 1.499065");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.001072133, 0.002741755, 0.006126655, 0.009574225, 0.01310007, 0.01673695, 0.02050581, 0.02448984, 0.02915473, 0.0358281, 0.04186885, 0.04963968", \
      "0, 0.002305944, 0.006179207, 0.01403182, 0.02205092, 0.0302626, 0.03870292, 0.04744804, 0.05666541, 0.06718059, 0.08229093, 0.09596738, 0.1131618", \
      "0, 0.005318703, 0.01424731, 0.03238, 0.05090697, 0.06988373, 0.08938876, 0.1095665, 0.1307946, 0.1547944, 0.1892161, 0.2203352, 0.2595592", \
      "0, 0.01227629, 0.0328985, 0.07478336, 0.1175917, 0.1614417, 0.2065077, 0.253112, 0.3021021, 0.357309, 0.4363669, 0.5075451, 0.5970108", \
      "0, 0.02830709, 0.07586444, 0.1724654, 0.2712088, 0.3723539, 0.4763007, 0.5837858, 0.6967287, 0.8238318, 1.005486, 1.169556, 1.37537", \
      "0, 0.06515688, 0.1746265, 0.3970019, 0.6243198, 0.8571679, 1.09646, 1.343886, 1.60382, 1.896067, 2.313944, 2.691013, 3.164184");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__a2bb2o_1_A2_N_rise";
    index_1 ("0.02304321, 0.05317873, 0.1223995, 0.2823856, 0.6508312, 1.498181");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.000859863, 0.002308598, 0.005254235, 0.00829857, 0.01147777, 0.01484445, 0.01848155, 0.02271154, 0.02829744, 0.03780967, 0.04735312, 0.06120462", \
      "0, 0.002025436, 0.00542926, 0.01238907, 0.0195917, 0.02710915, 0.03505564, 0.04363491, 0.05325806, 0.0655678, 0.0852392, 0.1036427, 0.1262113", \
      "0, 0.004695797, 0.01261124, 0.02881693, 0.04559987, 0.06309948, 0.08155724, 0.1013998, 0.1235922, 0.1512164, 0.1928948, 0.2311301, 0.2795826", \
      "0, 0.01091163, 0.02931623, 0.06700987, 0.1060545, 0.1467545, 0.1896465, 0.2356529, 0.2869991, 0.3493955, 0.4430551, 0.5291694, 0.638202", \
      "0, 0.02523839, 0.06781329, 0.1550223, 0.2453659, 0.3395218, 0.438678, 0.544974, 0.6627539, 0.8058535, 1.020095, 1.216631, 1.465206", \
      "0, 0.05817988, 0.1563187, 0.3573584, 0.5656337, 0.7826853, 1.011167, 1.255668, 1.526453, 1.85554, 2.346982, 2.797353, 3.366774");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__a2bb2o_1_A2_N_fall";
    index_1 ("0.02306431, 0.05309615, 0.1223677, 0.2824989, 0.6513981, 1.49932");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.001074774, 0.002749566, 0.006145397, 0.009604099, 0.01313983, 0.01678503, 0.02055841, 0.02454379, 0.0292097, 0.03586964, 0.04189418, 0.04962384", \
      "0, 0.002305064, 0.006177239, 0.01402832, 0.02204604, 0.03025535, 0.03869083, 0.04742686, 0.05662971, 0.06712448, 0.08220118, 0.09584107, 0.1130684", \
      "0, 0.005318095, 0.01424606, 0.03237785, 0.05090408, 0.06987973, 0.08938146, 0.1095496, 0.1307625, 0.1547456, 0.1891512, 0.2202866, 0.2596749", \
      "0, 0.01227592, 0.03289767, 0.07478174, 0.1175896, 0.1614393, 0.2065025, 0.2530966, 0.3020769, 0.3572806, 0.4363701, 0.5078764, 0.5980724", \
      "0, 0.02830681, 0.07586364, 0.1724637, 0.2712069, 0.3723521, 0.4762949, 0.5837732, 0.6967192, 0.8238618, 1.005819, 1.170037, 1.375886", \
      "0, 0.06515656, 0.1746256, 0.3970001, 0.6243178, 0.8571659, 1.096451, 1.343874, 1.603854, 1.89632, 2.314257, 2.691327, 3.164498");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__a2bb2o_1_B1_rise";
    index_1 ("0.02304105, 0.05311886, 0.1225555, 0.2820366, 0.650687, 1.501899");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.000865457, 0.00232339, 0.005286381, 0.008346106, 0.01153761, 0.01491126, 0.01854787, 0.02277817, 0.02832743, 0.0375159, 0.04634088, 0.05778764", \
      "0, 0.002037827, 0.005462368, 0.01246324, 0.01970398, 0.02725511, 0.03523039, 0.04383167, 0.05344783, 0.0655821, 0.08460712, 0.1024345, 0.1254678", \
      "0, 0.004734019, 0.01271312, 0.02904505, 0.0459498, 0.06357247, 0.08215341, 0.1020927, 0.1242487, 0.1516006, 0.1934286, 0.2322155, 0.281318", \
      "0, 0.01092758, 0.02935648, 0.06709181, 0.1061727, 0.1469043, 0.189827, 0.2357254, 0.286705, 0.3491285, 0.4430685, 0.5293151, 0.638469", \
      "0, 0.02525274, 0.06784755, 0.1550899, 0.245464, 0.3396496, 0.4387949, 0.544775, 0.6624828, 0.8057769, 1.020112, 1.216735, 1.465427", \
      "0, 0.05834107, 0.1567479, 0.3583341, 0.5671744, 0.7848189, 1.013776, 1.258556, 1.53024, 1.860233, 2.353026, 2.804634, 3.375629");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__a2bb2o_1_B1_fall";
    index_1 ("0.02304035, 0.05312926, 0.1225224, 0.282622, 0.651447, 1.499237");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.001072366, 0.002743164, 0.006130544, 0.009580655, 0.01310932, 0.01674931, 0.02052058, 0.02450588, 0.02917089, 0.03584564, 0.0418925, 0.04965665", \
      "0, 0.002305221, 0.006177174, 0.01402665, 0.02204275, 0.03025189, 0.0386894, 0.04743119, 0.0566442, 0.06715592, 0.08226411, 0.09593304, 0.113104", \
      "0, 0.005323234, 0.0142592, 0.03240656, 0.05094905, 0.06994229, 0.08946445, 0.1096584, 0.130906, 0.154929, 0.1893657, 0.2204741, 0.2596316", \
      "0, 0.01228061, 0.03290998, 0.07480954, 0.1176333, 0.1614997, 0.2065823, 0.2532032, 0.3022158, 0.3574316, 0.4364771, 0.5078843, 0.5975374", \
      "0, 0.02831133, 0.07587577, 0.1724913, 0.2712501, 0.3724116, 0.4763747, 0.5838803, 0.6968339, 0.8239383, 1.005745, 1.169894, 1.375818", \
      "0, 0.06516111, 0.1746378, 0.3970278, 0.6243611, 0.8572256, 1.096535, 1.343982, 1.60391, 1.896265, 2.314219, 2.691321, 3.164531");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__a2bb2o_1_B2_rise";
    index_1 ("0.0230505, 0.05308199, 0.122539, 0.2822251, 0.6510666, 1.498392");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.000876234, 0.002353014, 0.005354578, 0.008453694, 0.01168316, 0.01508224, 0.01871531, 0.02290654, 0.02840508, 0.03760867, 0.04656116, 0.05851803", \
      "0, 0.00204511, 0.005482144, 0.01250905, 0.01977728, 0.02735504, 0.0353339, 0.04388189, 0.05344608, 0.06559104, 0.08471742, 0.1028514, 0.1272338", \
      "0, 0.00473738, 0.01272231, 0.02906686, 0.04598539, 0.06361998, 0.08217224, 0.1020382, 0.1241939, 0.1516059, 0.1936912, 0.2330734, 0.28279", \
      "0, 0.01093105, 0.02936614, 0.06711507, 0.1062114, 0.1469541, 0.1898227, 0.2357121, 0.2867649, 0.3493402, 0.4436368, 0.5299519, 0.6391663", \
      "0, 0.02525643, 0.06785797, 0.1551155, 0.2455064, 0.3396992, 0.4388033, 0.5448527, 0.6627111, 0.8061821, 1.020549, 1.217201, 1.46594", \
      "0, 0.0581956, 0.1563579, 0.3574436, 0.565766, 0.7828482, 1.011218, 1.255558, 1.52667, 1.855835, 2.347398, 2.797883, 3.367456");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__a2bb2o_1_B2_fall";
    index_1 ("0.02307263, 0.05316369, 0.1225607, 0.2819584, 0.6515256, 1.499385");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.00107276, 0.00274308, 0.006130318, 0.009581258, 0.0131117, 0.01675553, 0.02053367, 0.02452749, 0.02920295, 0.0358891, 0.04194936, 0.04974914", \
      "0, 0.002304945, 0.006176917, 0.01402786, 0.02204647, 0.03025877, 0.03870089, 0.04744941, 0.05666997, 0.06719155, 0.08231667, 0.09600945, 0.1132226", \
      "0, 0.00532327, 0.01426009, 0.03241064, 0.05095691, 0.06995401, 0.08948087, 0.1096809, 0.1309368, 0.1549714, 0.1894328, 0.2205892, 0.2598551", \
      "0, 0.01225001, 0.03282871, 0.0746263, 0.1173459, 0.1611047, 0.2060773, 0.2525867, 0.3014845, 0.3565847, 0.4354862, 0.5067926, 0.596428", \
      "0, 0.02831238, 0.07587903, 0.1724991, 0.2712621, 0.3724274, 0.4763947, 0.5839078, 0.6968804, 0.8240247, 1.005932, 1.170202, 1.376161", \
      "0, 0.06516244, 0.1746415, 0.397036, 0.6243735, 0.8572417, 1.096555, 1.344015, 1.60398, 1.896421, 2.314434, 2.691541, 3.164754");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__clkbuf_4_A_rise";
    index_1 ("0.02304143, 0.05316701, 0.1223978, 0.2825755, 0.6506061, 1.499562");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.000880953, 0.002365623, 0.005381977, 0.008494114, 0.0117352, 0.01514426, 0.01879121, 0.02296973, 0.02842341, 0.03757176, 0.04658174, 0.05890763", \
      "0, 0.002051851, 0.005500073, 0.0125488, 0.01983876, 0.02743726, 0.03544144, 0.04402144, 0.05359865, 0.06571581, 0.08488967, 0.1032024, 0.127425", \
      "0, 0.004731903, 0.0127079, 0.02903571, 0.04593698, 0.06355094, 0.0820901, 0.1019502, 0.1240574, 0.1514335, 0.1934729, 0.2325294, 0.2827472", \
      "0, 0.01094268, 0.02939906, 0.067194, 0.1063367, 0.1471233, 0.1900513, 0.2360094, 0.2871337, 0.3497695, 0.4441816, 0.5305477, 0.6395896", \
      "0, 0.0252322, 0.06779486, 0.1549725, 0.2452774, 0.3393768, 0.4384049, 0.5443847, 0.6621649, 0.8055786, 1.019553, 1.21579, 1.46399", \
      "0, 0.05823681, 0.1564688, 0.3576958, 0.5661614, 0.783388, 1.01194, 1.25653, 1.527987, 1.857258, 2.348906, 2.799467, 3.369136");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__clkbuf_4_A_fall";
    index_1 ("0.02306206, 0.05318481, 0.1225412, 0.2822937, 0.6502563, 1.499952");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.001068253, 0.002729665, 0.006097639, 0.00953035, 0.01304894, 0.01668953, 0.02047226, 0.02447474, 0.0291597, 0.03586931, 0.0419572, 0.04983932", \
      "0, 0.002300936, 0.006165353, 0.01399953, 0.02200241, 0.03020611, 0.03864962, 0.04740833, 0.05664423, 0.06718433, 0.08235177, 0.09613112, 0.1135681", \
      "0, 0.005316546, 0.01424114, 0.0323656, 0.05088687, 0.06986654, 0.08938702, 0.1095903, 0.1308538, 0.1549068, 0.1894534, 0.2207912, 0.2602757", \
      "0, 0.01225613, 0.03284428, 0.07466008, 0.1174005, 0.1611894, 0.2062056, 0.2527714, 0.301736, 0.3569537, 0.4360643, 0.5078586, 0.5979594", \
      "0, 0.02824572, 0.07569963, 0.1720904, 0.2706213, 0.3715573, 0.4753018, 0.582601, 0.6953843, 0.8223467, 1.004177, 1.167941, 1.373401", \
      "0, 0.06516816, 0.1746564, 0.3970692, 0.6244278, 0.8573263, 1.096683, 1.344217, 1.604327, 1.897021, 2.315048, 2.692258, 3.165608");
  }
  normalized_driver_waveform ("eclat_driver_waveform_6x13") {
    driver_waveform_name : "eclat_sky130_fd_sc_hd__dfxtp_1_CLK_rise";
    index_1 ("0.0230486, 0.05313288, 0.1225643, 0.2823207, 0.6501198, 1.499089");
    index_2 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
    values ("0, 0.000873067, 0.00234408, 0.005332831, 0.008417692, 0.01163369, 0.01502543, 0.01866236, 0.02287011, 0.02838144, 0.03765503, 0.04681973, 0.0595724", \
      "0, 0.002040999, 0.005470703, 0.01248155, 0.01973303, 0.02729446, 0.03526884, 0.04383936, 0.05343234, 0.06561443, 0.08492646, 0.1034757, 0.1286378", \
      "0, 0.004726949, 0.01269435, 0.02900403, 0.04588755, 0.06348586, 0.08201798, 0.1018987, 0.1240724, 0.1515683, 0.1939527, 0.2331862, 0.2821264", \
      "0, 0.01091571, 0.02932592, 0.0670261, 0.1060714, 0.1467619, 0.1895972, 0.2354945, 0.2866096, 0.3493467, 0.4433656, 0.5295422, 0.6385123", \
      "0, 0.02520467, 0.06772059, 0.1548032, 0.2450114, 0.3390135, 0.437948, 0.5438915, 0.6617478, 0.804923, 1.018796, 1.214963, 1.463069", \
      "0, 0.05820899, 0.1563943, 0.3575263, 0.565895, 0.7830241, 1.011487, 1.256083, 1.527422, 1.856616, 2.348189, 2.798678, 3.368251");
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
      capacitance : 0.001624097;
      rise_capacitance : 0.001658617;
      fall_capacitance : 0.001589578;
      driver_waveform_rise : "eclat_sky130_fd_sc_hd__dfxtp_1_CLK_rise";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001574286;
      rise_capacitance : 0.00162515;
      fall_capacitance : 0.001523422;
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
          values ("0.287189, 0.2940017, 0.3098902, 0.3485802, 0.4476321, 0.7047612, 1.377003", \
            "0.3012003, 0.3080118, 0.323901, 0.3626064, 0.4616637, 0.7187911, 1.391033", \
            "0.3281948, 0.3350169, 0.3509093, 0.3895945, 0.4886695, 0.7457974, 1.418041", \
            "0.3729894, 0.3797996, 0.395691, 0.4344018, 0.5334599, 0.7905894, 1.462835", \
            "0.4394452, 0.4462698, 0.462171, 0.5008752, 0.5999507, 0.8570829, 1.529336", \
            "0.527838, 0.5346653, 0.5505696, 0.5892718, 0.688323, 0.9454651, 1.617734");
        }
        cell_fall ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.2870618, 0.2923103, 0.3034077, 0.3263278, 0.3775091, 0.5058573, 0.8412406", \
            "0.3007532, 0.3059917, 0.3171049, 0.3400393, 0.3912229, 0.5195689, 0.8549519", \
            "0.3269118, 0.3321605, 0.3432596, 0.3661799, 0.4173922, 0.5457383, 0.8811204", \
            "0.3699391, 0.375186, 0.386303, 0.4092487, 0.4604314, 0.5887777, 0.9241596", \
            "0.4330897, 0.4383386, 0.4494508, 0.4723809, 0.5235898, 0.6519371, 0.9873195", \
            "0.5138556, 0.519104, 0.5302199, 0.5531766, 0.6043705, 0.7327113, 1.068092");
        }
        rise_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.02474062, 0.03156689, 0.05020625, 0.1020416, 0.2416645, 0.6090479, 1.572669", \
            "0.02474474, 0.03157269, 0.05022826, 0.102045, 0.2416694, 0.6090433, 1.572671", \
            "0.02474867, 0.0315659, 0.05021261, 0.1020458, 0.2416661, 0.6090415, 1.572664", \
            "0.02476822, 0.03159587, 0.05022898, 0.102051, 0.2416668, 0.6090494, 1.57267", \
            "0.02480648, 0.03161963, 0.05023827, 0.1020545, 0.2416707, 0.609049, 1.572677", \
            "0.0249066, 0.03171041, 0.05031692, 0.1020851, 0.2416779, 0.6090516, 1.572665");
        }
        fall_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.01784746, 0.02162298, 0.03069607, 0.05334426, 0.1139399, 0.2799005, 0.7203727", \
            "0.01784763, 0.02162328, 0.03072009, 0.05337362, 0.1139482, 0.2799103, 0.7203681", \
            "0.0178415, 0.02162095, 0.03070177, 0.05334625, 0.1139651, 0.2799046, 0.7203679", \
            "0.01784716, 0.02162134, 0.03073636, 0.05340211, 0.113962, 0.2799058, 0.7203649", \
            "0.017852, 0.02162927, 0.0307092, 0.05334062, 0.1139655, 0.2799042, 0.720357", \
            "0.0178676, 0.02164044, 0.03075014, 0.05336582, 0.1139578, 0.2799118, 0.720371");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__a2bb2o_1") {
    area : 10.0096;
    pin ("A1_N") {
      direction : input;
      capacitance : 0.001321142;
      rise_capacitance : 0.001344128;
      fall_capacitance : 0.001298156;
      driver_waveform_rise : "eclat_sky130_fd_sc_hd__a2bb2o_1_A1_N_rise";
      driver_waveform_fall : "eclat_sky130_fd_sc_hd__a2bb2o_1_A1_N_fall";
    }
    pin ("A2_N") {
      direction : input;
      capacitance : 0.001290317;
      rise_capacitance : 0.001365694;
      fall_capacitance : 0.001214939;
      driver_waveform_rise : "eclat_sky130_fd_sc_hd__a2bb2o_1_A2_N_rise";
      driver_waveform_fall : "eclat_sky130_fd_sc_hd__a2bb2o_1_A2_N_fall";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.001474344;
      rise_capacitance : 0.001503378;
      fall_capacitance : 0.001445311;
      driver_waveform_rise : "eclat_sky130_fd_sc_hd__a2bb2o_1_B1_rise";
      driver_waveform_fall : "eclat_sky130_fd_sc_hd__a2bb2o_1_B1_fall";
    }
    pin ("B2") {
      direction : input;
      capacitance : 0.001460719;
      rise_capacitance : 0.001441206;
      fall_capacitance : 0.001480233;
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
          values ("0.2412931, 0.2485128, 0.2646927, 0.3024848, 0.3975959, 0.6432052, 1.282516", \
            "0.2533169, 0.2605408, 0.2767289, 0.3145066, 0.4096124, 0.6552317, 1.294565", \
            "0.2819292, 0.2891571, 0.3053504, 0.3431159, 0.4382069, 0.6838287, 1.323178", \
            "0.341365, 0.3486519, 0.3648937, 0.4026602, 0.4977213, 0.7433401, 1.382697", \
            "0.4527946, 0.4602735, 0.4767203, 0.5145432, 0.6095488, 0.8551266, 1.494428", \
            "0.650559, 0.6585742, 0.6756331, 0.7137191, 0.8086702, 1.054206, 1.693331");
        }
        cell_fall ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.2687629, 0.2781897, 0.2973774, 0.3334184, 0.4008037, 0.5393944, 0.8695473", \
            "0.2787019, 0.2881169, 0.3072892, 0.3433249, 0.4107141, 0.5493183, 0.8795998", \
            "0.295111, 0.3045144, 0.3236787, 0.3596811, 0.4270575, 0.5656622, 0.8961161", \
            "0.3189757, 0.3283578, 0.3474692, 0.3834073, 0.4506893, 0.5891946, 0.9197215", \
            "0.3461423, 0.3555279, 0.3746315, 0.410532, 0.4777546, 0.616106, 0.9463492", \
            "0.3590515, 0.3684549, 0.3875905, 0.4235449, 0.4908573, 0.629327, 0.9595059");
        }
        rise_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.02696283, 0.03335743, 0.05075091, 0.09959245, 0.2329188, 0.5840742, 1.501716", \
            "0.02695964, 0.03339317, 0.05080853, 0.09959523, 0.2329243, 0.584077, 1.501716", \
            "0.02705457, 0.03345069, 0.05085405, 0.09961586, 0.2329256, 0.5840781, 1.501716", \
            "0.02745779, 0.03381633, 0.05105867, 0.09971694, 0.2329484, 0.5840821, 1.501717", \
            "0.02875666, 0.03490396, 0.05184837, 0.100044, 0.2330238, 0.5840832, 1.501704", \
            "0.03190565, 0.03779899, 0.05393153, 0.1009715, 0.2332881, 0.5841635, 1.501654");
        }
        fall_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.04137771, 0.04705659, 0.05932789, 0.08547299, 0.1449932, 0.2971114, 0.7147943", \
            "0.04138557, 0.04706278, 0.05935515, 0.08548471, 0.1449992, 0.2971191, 0.7147928", \
            "0.04136707, 0.0470411, 0.05932996, 0.08546753, 0.1450035, 0.2971083, 0.7147825", \
            "0.04126698, 0.04693791, 0.05921917, 0.08533564, 0.1448354, 0.2969559, 0.7147158", \
            "0.04128642, 0.04696298, 0.05921315, 0.08529477, 0.1447189, 0.2966339, 0.7142659", \
            "0.04144429, 0.04712539, 0.05938944, 0.08550226, 0.144936, 0.2967877, 0.7139773");
        }
      }
      timing () {
        related_pin : "A2_N";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.2344267, 0.2416315, 0.2577788, 0.2954998, 0.3904871, 0.6358829, 1.274887", \
            "0.2464042, 0.253614, 0.2697675, 0.3074794, 0.402455, 0.6478443, 1.286845", \
            "0.2795901, 0.2868098, 0.3029787, 0.3406805, 0.4356424, 0.6810358, 1.320035", \
            "0.3491811, 0.3564783, 0.372722, 0.4104394, 0.5053869, 0.7508068, 1.389829", \
            "0.4740274, 0.4815708, 0.498076, 0.5358873, 0.6308224, 0.8763023, 1.515383", \
            "0.6829789, 0.6912838, 0.7086709, 0.7469259, 0.8418668, 1.08741, 1.72656");
        }
        cell_fall ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.2688235, 0.2782501, 0.2974428, 0.3334949, 0.4008889, 0.5394734, 0.8696235", \
            "0.2780061, 0.2874272, 0.3066013, 0.3426407, 0.410033, 0.5486303, 0.8789098", \
            "0.292635, 0.3020482, 0.3212117, 0.357225, 0.4246085, 0.5632105, 0.8936595", \
            "0.3126571, 0.3220607, 0.3412115, 0.3772187, 0.4445927, 0.583193, 0.9137634", \
            "0.3329956, 0.3424057, 0.3615642, 0.3975597, 0.4649398, 0.603549, 0.9341231", \
            "0.3362492, 0.3456666, 0.3648369, 0.4008452, 0.4682607, 0.6069327, 0.9375204");
        }
        rise_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.02693989, 0.03333118, 0.05074145, 0.09959317, 0.2329206, 0.5840755, 1.501716", \
            "0.02695956, 0.03338058, 0.05079141, 0.09959767, 0.2329248, 0.5840768, 1.501716", \
            "0.02706848, 0.03346284, 0.05085144, 0.09962965, 0.2329243, 0.584078, 1.501717", \
            "0.02759997, 0.03391697, 0.05118117, 0.0997588, 0.2329652, 0.5840914, 1.501717", \
            "0.0292506, 0.03533733, 0.05214685, 0.1001841, 0.2330751, 0.5841289, 1.501723", \
            "0.03346708, 0.03922189, 0.05500203, 0.1014486, 0.2334099, 0.5842322, 1.501726");
        }
        fall_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.04136425, 0.04704378, 0.05931536, 0.08545686, 0.1449776, 0.2970978, 0.7147863", \
            "0.04136413, 0.04706345, 0.05935019, 0.08548124, 0.1450018, 0.2971006, 0.7147836", \
            "0.04137137, 0.04706682, 0.05934911, 0.08548462, 0.145008, 0.2971001, 0.7147763", \
            "0.04140801, 0.04708276, 0.05937977, 0.08550501, 0.1450115, 0.2971087, 0.7147732", \
            "0.0414574, 0.04713492, 0.05942321, 0.08555705, 0.1450649, 0.2971117, 0.7147404", \
            "0.04155296, 0.04723823, 0.05953382, 0.0856798, 0.1451925, 0.2972005, 0.7147314");
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.09847415, 0.1060115, 0.1230136, 0.1618852, 0.2573877, 0.5031077, 1.142475", \
            "0.1089993, 0.1165628, 0.1335704, 0.172437, 0.2679492, 0.5136994, 1.153083", \
            "0.1299814, 0.1376603, 0.1548237, 0.1937813, 0.2893544, 0.5351927, 1.174635", \
            "0.1660447, 0.1740794, 0.1917382, 0.2310603, 0.3267486, 0.5727708, 1.212346", \
            "0.2170953, 0.2261605, 0.2452243, 0.2856742, 0.381533, 0.6276351, 1.267455", \
            "0.2692833, 0.2809078, 0.3039759, 0.347975, 0.4447701, 0.6905736, 1.330487");
        }
        cell_fall ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.2546074, 0.2640386, 0.2832508, 0.3193955, 0.387068, 0.5261788, 0.8570642", \
            "0.2682538, 0.2776769, 0.2968855, 0.333023, 0.4007059, 0.5398545, 0.8708874", \
            "0.2980971, 0.3075244, 0.3267284, 0.3628565, 0.4305463, 0.5697397, 0.9009938", \
            "0.360695, 0.3702798, 0.3897575, 0.4262702, 0.4943879, 0.6339022, 0.965406", \
            "0.4806336, 0.4908612, 0.511544, 0.5499182, 0.620338, 0.7617906, 1.09403", \
            "0.692007, 0.703792, 0.7274569, 0.7705941, 0.8471223, 0.9940931, 1.328297");
        }
        rise_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.02709793, 0.03430699, 0.05275177, 0.1018133, 0.2345964, 0.5856956, 1.503352", \
            "0.02725174, 0.03445702, 0.05291001, 0.1018783, 0.2346079, 0.5856946, 1.503352", \
            "0.0280199, 0.0352012, 0.05353673, 0.1022495, 0.2347321, 0.5857187, 1.503357", \
            "0.03020513, 0.03731282, 0.05530052, 0.1033131, 0.235143, 0.5858936, 1.503398", \
            "0.03618601, 0.0429841, 0.05998591, 0.1061048, 0.2360301, 0.5862749, 1.503641", \
            "0.04867828, 0.05599465, 0.07211472, 0.1140718, 0.2386625, 0.5868373, 1.504145");
        }
        fall_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.04137008, 0.04705241, 0.05931363, 0.08546402, 0.1449834, 0.2970976, 0.7147856", \
            "0.04137348, 0.04706566, 0.05935292, 0.08548945, 0.1449993, 0.2971034, 0.7147839", \
            "0.04146147, 0.0471537, 0.05942451, 0.08555773, 0.1450513, 0.2971197, 0.7147817", \
            "0.04266746, 0.04838345, 0.06069367, 0.08676454, 0.1460225, 0.2976602, 0.7149233", \
            "0.04722431, 0.05311602, 0.06569601, 0.09199388, 0.1508884, 0.3009517, 0.7161289", \
            "0.05868219, 0.06505008, 0.07842913, 0.1055424, 0.1640511, 0.3104991, 0.7198927");
        }
      }
      timing () {
        related_pin : "B2";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.09795418, 0.1054858, 0.1224662, 0.1613098, 0.2567763, 0.5024372, 1.141723", \
            "0.1109293, 0.1184775, 0.1354568, 0.1742776, 0.2697814, 0.5155097, 1.154835", \
            "0.1352042, 0.1428555, 0.1599787, 0.1989064, 0.2945268, 0.5403913, 1.179806", \
            "0.1727923, 0.1808053, 0.1983659, 0.2375783, 0.3333686, 0.5795938, 1.219197", \
            "0.2203619, 0.229694, 0.2488188, 0.2889543, 0.3846369, 0.6310441, 1.271176", \
            "0.2595525, 0.2717768, 0.2956599, 0.3397006, 0.4357412, 0.6814473, 1.32183");
        }
        cell_fall ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.2317649, 0.2409747, 0.2598711, 0.2956424, 0.3628539, 0.5014548, 0.8318296", \
            "0.2434806, 0.2526597, 0.2715153, 0.3072424, 0.374449, 0.5130873, 0.843602", \
            "0.2720686, 0.2812616, 0.3001196, 0.3358284, 0.4030437, 0.5417377, 0.8724804", \
            "0.3336596, 0.3430637, 0.3623102, 0.3985834, 0.4664479, 0.6056346, 0.9366753", \
            "0.4521643, 0.4622856, 0.4829048, 0.5213771, 0.5920344, 0.7336563, 1.065716", \
            "0.6601623, 0.6719078, 0.6957534, 0.7395379, 0.8170734, 0.9649343, 1.299375");
        }
        rise_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.02712036, 0.03433328, 0.05277635, 0.1018302, 0.2346019, 0.5856956, 1.503352", \
            "0.02730993, 0.03453819, 0.0529307, 0.1019078, 0.2346177, 0.5856958, 1.50335", \
            "0.02826841, 0.03541232, 0.0536609, 0.1024169, 0.23485, 0.5857415, 1.503354", \
            "0.0311681, 0.0380126, 0.05566727, 0.1035793, 0.2355431, 0.5861588, 1.503435", \
            "0.0390116, 0.04527802, 0.06126997, 0.1064463, 0.2364214, 0.5869707, 1.504037", \
            "0.05342551, 0.0605964, 0.07586723, 0.1155183, 0.238822, 0.5874632, 1.505063");
        }
        fall_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396");
          values ("0.03943776, 0.04522928, 0.05768164, 0.08408936, 0.143934, 0.2962602, 0.7140538", \
            "0.03944637, 0.04523293, 0.05772708, 0.08410988, 0.1439487, 0.2962706, 0.7140529", \
            "0.03961396, 0.04540507, 0.05788784, 0.08425139, 0.1440406, 0.2963073, 0.7140535", \
            "0.04120465, 0.04704987, 0.0595852, 0.08594884, 0.1454303, 0.2970849, 0.7142348", \
            "0.04629471, 0.0523985, 0.0653624, 0.09210328, 0.1512564, 0.3011601, 0.7157895", \
            "0.05874171, 0.0654308, 0.07944885, 0.1072794, 0.1660731, 0.3119787, 0.7203121");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__clkbuf_4") {
    area : 7.5072;
    pin ("A") {
      direction : input;
      capacitance : 0.001883531;
      rise_capacitance : 0.001928744;
      fall_capacitance : 0.001838317;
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
          values ("0.09783887, 0.1016017, 0.1115744, 0.1363916, 0.2029099, 0.4059456, 1.049013", \
            "0.1121103, 0.1159054, 0.1259198, 0.1507531, 0.2172881, 0.420389, 1.063489", \
            "0.1397358, 0.1437306, 0.154109, 0.179329, 0.2460414, 0.4492405, 1.092408", \
            "0.184692, 0.189325, 0.2009758, 0.2276516, 0.2950434, 0.4983411, 1.141564", \
            "0.2469033, 0.2527922, 0.2673628, 0.2982061, 0.3678043, 0.5709852, 1.214238", \
            "0.3192192, 0.3268584, 0.3460535, 0.3858333, 0.462936, 0.6661483, 1.308897");
        }
        cell_fall ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
          values ("0.1143168, 0.1180282, 0.1276638, 0.1500375, 0.2025421, 0.3485678, 0.8060598", \
            "0.1308671, 0.1345776, 0.1442012, 0.1665531, 0.2190917, 0.3651605, 0.8226704", \
            "0.1667453, 0.1705656, 0.1804079, 0.2030318, 0.2558679, 0.4020875, 0.8596338", \
            "0.2341808, 0.2384565, 0.2493163, 0.2734312, 0.3276504, 0.4744489, 0.9320138", \
            "0.3480364, 0.3532795, 0.3665504, 0.3949238, 0.4532105, 0.6014934, 1.05914", \
            "0.5284225, 0.5351056, 0.5522499, 0.5889344, 0.658088, 0.8109966, 1.268175");
        }
        rise_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
          values ("0.02210619, 0.02489721, 0.03337033, 0.05953007, 0.1464876, 0.4335877, 1.350575", \
            "0.02251542, 0.02531454, 0.03372059, 0.05973705, 0.1465476, 0.4335911, 1.350569", \
            "0.02457969, 0.02727708, 0.03546088, 0.06094554, 0.146971, 0.4336344, 1.350562", \
            "0.03018811, 0.03288791, 0.04060885, 0.06466128, 0.148474, 0.4339662, 1.350598", \
            "0.04098198, 0.04411137, 0.0522178, 0.07420636, 0.1526614, 0.4348996, 1.35095", \
            "0.05852984, 0.06261476, 0.07286066, 0.09562832, 0.1647531, 0.437228, 1.35187");
        }
        fall_transition ("eclat_delay_6x7") {
          index_1 ("0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
          values ("0.02214436, 0.02450511, 0.0309968, 0.04897905, 0.104033, 0.288278, 0.8900569", \
            "0.02226912, 0.02462564, 0.03112773, 0.04909042, 0.1040682, 0.2882845, 0.8900459", \
            "0.02356364, 0.02591448, 0.03235328, 0.05010505, 0.1046099, 0.2883816, 0.8900485", \
            "0.02813439, 0.03058944, 0.03706287, 0.05421163, 0.1071524, 0.2891355, 0.8901141", \
            "0.03833026, 0.04117452, 0.0483961, 0.06523825, 0.1146941, 0.2917303, 0.8907433", \
            "0.05694163, 0.06042934, 0.06944007, 0.08884492, 0.1344428, 0.2992596, 0.8924743");
        }
      }
    }
  }
}
