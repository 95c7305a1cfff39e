# Reads the spine path's Verilog, SDC and SPEF (and an SDF when given) with a
# Liberty and reports the worst max path with the clock expanded.
read_liberty {{LIBERTY}}
read_verilog {{VERILOG}}
link_design {{MODULE}}
read_sdc {{SDC}}
read_spef {{SPEF}}
{{READ_SDF}}
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pin} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pin} -digits 4
