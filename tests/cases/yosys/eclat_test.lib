/* TEST DATA ONLY: a tiny Liberty written for Eclat's parser and mapping tests.
   Every number below is made up (round test values); none comes from a shipped
   library or from a simulation. Cell and pin names follow sky130_fd_sc_hd so that
   the test netlists link; the tables are not models of those cells. */
library ("eclat_test_lib") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_operating_conditions : "test_oc";
    operating_conditions ("test_oc") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    default_max_transition : 1.5;
    lu_table_template ("test_delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 1.0");
        index_2 ("0.001, 0.1");
    }
    lu_table_template ("test_constraint_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 1.0");
        index_2 ("0.01, 1.0");
    }
    cell ("sky130_fd_sc_hd__clkbuf_4") {
        area : 10.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.3;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.100, 0.300", "0.200, 0.400");
                }
                cell_fall ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.110, 0.310", "0.210, 0.410");
                }
                rise_transition ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.020, 0.400", "0.040, 0.420");
                }
                fall_transition ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.020, 0.300", "0.040, 0.320");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__a2bb2o_1") {
        area : 10.0;
        pin ("A1_N") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("A2_N") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0025;
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.0025;
        }
        pin ("X") {
            direction : "output";
            function : "(B1&B2) | (!A1_N&!A2_N)";
            max_capacitance : 0.15;
            timing () {
                related_pin : "A1_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.200, 0.600", "0.300, 0.700");
                }
                cell_fall ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.250, 0.550", "0.350, 0.650");
                }
                rise_transition ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.030, 0.600", "0.050, 0.620");
                }
                fall_transition ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.030, 0.400", "0.050, 0.420");
                }
            }
            timing () {
                related_pin : "A2_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.210, 0.610", "0.310, 0.710");
                }
                cell_fall ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.260, 0.560", "0.360, 0.660");
                }
                rise_transition ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.030, 0.600", "0.050, 0.620");
                }
                fall_transition ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.030, 0.400", "0.050, 0.420");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.150, 0.550", "0.250, 0.650");
                }
                cell_fall ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.180, 0.480", "0.280, 0.580");
                }
                rise_transition ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.030, 0.600", "0.050, 0.620");
                }
                fall_transition ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.030, 0.400", "0.050, 0.420");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.160, 0.560", "0.260, 0.660");
                }
                cell_fall ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.190, 0.490", "0.290, 0.590");
                }
                rise_transition ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.030, 0.600", "0.050, 0.620");
                }
                fall_transition ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.030, 0.400", "0.050, 0.420");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
            capacitance : 0.0018;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("test_constraint_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.01, 1.0");
                    values ("0.050, 0.150", "0.040, 0.140");
                }
                fall_constraint ("test_constraint_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.01, 1.0");
                    values ("0.080, 0.180", "0.070, 0.170");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("test_constraint_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.01, 1.0");
                    values ("-0.030, -0.080", "-0.020, -0.070");
                }
                fall_constraint ("test_constraint_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.01, 1.0");
                    values ("-0.040, -0.090", "-0.030, -0.080");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.13;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.300, 0.700", "0.400, 0.800");
                }
                cell_fall ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.320, 0.620", "0.420, 0.720");
                }
                rise_transition ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.040, 0.700", "0.060, 0.720");
                }
                fall_transition ("test_delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.030, 0.500", "0.050, 0.520");
                }
            }
        }
    }
}
