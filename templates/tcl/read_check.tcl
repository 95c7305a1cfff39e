# Eclat read check (src/sta.rs read_check): OpenSTA reads each Liberty file, the
# Verilog, the SDC, the SPEF and, when given, the SDF. src/sta/messages.rs checks
# every line OpenSTA prints: only the ECLAT marker lines below may appear.
foreach eclat_lib [list {{LIBERTY_LIST}}] {
    puts "ECLAT read_liberty $eclat_lib"
    read_liberty $eclat_lib
}
puts "ECLAT read_verilog"
read_verilog {{VERILOG}}
puts "ECLAT link_design"
link_design {{TOP}}
puts "ECLAT read_sdc"
read_sdc {{SDC}}
puts "ECLAT read_spef"
read_spef {{SPEF}}
set eclat_sdf {{SDF}}
if {$eclat_sdf ne ""} {
    puts "ECLAT read_sdf"
    read_sdf $eclat_sdf
}
puts "ECLAT done"
