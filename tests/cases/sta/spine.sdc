# Test constraints for Eclat's OpenSTA tests (values of spec/eclat.toml [sdc]).
create_clock -name clk -period 5.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
set_timing_derate -early 1.0
set_timing_derate -late 1.0
set_case_analysis 0 [get_ports a2_n]
set_case_analysis 0 [get_ports b1]
set_case_analysis 0 [get_ports b2]
