# Eclat design read (src/tools/sta.rs read_design): each Liberty file, the Verilog
# (linked), the SDC, and the SPEF and SDF when given ({} when not). The read
# check, the path timing and the SDF arrival scripts start with it.
# src/tools/sta/messages.rs checks every line OpenSTA prints: only ECLAT marker lines
# and report lines may appear.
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
set eclat_spef {{SPEF}}
if {$eclat_spef ne ""} {
    puts "ECLAT read_spef"
    read_spef $eclat_spef
}
set eclat_sdf {{SDF}}
if {$eclat_sdf ne ""} {
    puts "ECLAT read_sdf"
    read_sdf $eclat_sdf
}
