# Eclat SDF arrival (src/sta.rs sdf_arrival): with the SDF read, the max path to
# each edge at the capture D pin, clock paths expanded (-unconstrained: a
# Liberty with no setup/hold arc on the capture flop reports the path too).
# The arrival at D is the "data arrival time" line of each report
# (src/sta/report.rs).
puts "ECLAT read_liberty"
read_liberty {{LIBERTY}}
puts "ECLAT read_verilog"
read_verilog {{VERILOG}}
puts "ECLAT link_design"
link_design {{TOP}}
puts "ECLAT read_sdc"
read_sdc {{SDC}}
set eclat_spef {{SPEF}}
if {$eclat_spef ne ""} {
    puts "ECLAT read_spef"
    read_spef $eclat_spef
}
puts "ECLAT read_sdf"
read_sdf {{SDF}}
foreach eclat_edge {rise fall} {
    puts "ECLAT report max $eclat_edge"
    report_checks -unconstrained -path_delay max -${eclat_edge}_to [get_pins {{CAPTURE_D}}] -format full_clock_expanded -fields {slew capacitance input_pin} -digits {{DIGITS}}
    puts "ECLAT end report"
}
puts "ECLAT done"
