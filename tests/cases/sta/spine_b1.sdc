# Test constraints for Eclat's OpenSTA tests on spine_b1.v: the commands
# src/formats/sdc.rs writes (no output delay), case values that let u_logic/B1 through.
create_clock -name clk -period 5 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_transition 0.1 [get_ports {clk din a1_n a2_n b2}]
set_load 0.005 [get_ports {dout}]
set_input_delay -clock [get_clocks {clk}] -max 1 [get_ports {din}]
set_input_delay -clock [get_clocks {clk}] -min 0.5 [get_ports {din}]
set_timing_derate -early -cell_delay 1
set_timing_derate -late -cell_delay 1
set_timing_derate -early -net_delay 1
set_timing_derate -late -net_delay 1
set_case_analysis 1 [get_ports {a1_n}]
set_case_analysis 1 [get_ports {a2_n}]
set_case_analysis 1 [get_ports {b2}]
