# Eclat SDF arrival (src/tools/sta.rs sdf_arrival), after tcl/read_design.tcl with the
# SDF read: the max path to
# each edge at the capture D pin, clock paths expanded (-unconstrained: a
# Liberty with no setup/hold arc on the capture flop reports the path too).
# The arrival at D is the "data arrival time" line of each report
# (src/tools/sta/path_report.rs).
foreach eclat_edge {rise fall} {
    puts "ECLAT report max $eclat_edge"
    report_checks -unconstrained -path_delay max -${eclat_edge}_to [get_pins {{CAPTURE_D}}] -format full_clock_expanded -fields {slew capacitance input_pin} -digits {{DIGITS}}
    puts "ECLAT end report"
}
puts "ECLAT done"
