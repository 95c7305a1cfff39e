# Eclat read check (src/tools/sta.rs read_check): follows tcl/read_design.tcl, which
# read every file; nothing else is asked.
puts "ECLAT done"
