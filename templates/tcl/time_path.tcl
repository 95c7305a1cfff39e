# Eclat path timing (src/tools/sta.rs time_path), after tcl/read_design.tcl: report_checks for the max and min
# path to each edge at the capture D pin, clock paths expanded, with
# -unconstrained so that a Liberty with no setup/hold arc on the capture flop
# still reports the path; then the max path through the capture flop to its
# output port, whose launch clock section is the capture clock path (the SDC
# sets no output delay, so that path is unconstrained). src/tools/sta/path_report.rs
# parses each report between its ECLAT markers; src/tools/sta/messages.rs checks that
# every printed line is a marker, a blank or a line of this report format.
foreach eclat_delay {max min} {
    foreach eclat_edge {rise fall} {
        puts "ECLAT report $eclat_delay $eclat_edge"
        report_checks -unconstrained -path_delay $eclat_delay -${eclat_edge}_to [get_pins {{CAPTURE_D}}] -format full_clock_expanded -fields {slew capacitance input_pin} -digits {{DIGITS}}
        puts "ECLAT end report"
    }
}
puts "ECLAT report capture_clock max rise"
report_checks -unconstrained -path_delay max -rise_to [get_ports {{CAPTURE_OUT}}] -format full_clock_expanded -fields {slew capacitance input_pin} -digits {{DIGITS}}
puts "ECLAT end report"
puts "ECLAT done"
