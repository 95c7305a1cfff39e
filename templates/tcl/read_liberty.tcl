# Reads one Liberty file into OpenSTA and prints how many cells it holds.
# Filled by src/tools/liberty_read.rs; any Warning or Error line fails the check.
read_liberty {{LIBERTY}}
set eclat_cells [get_lib_cells {{LIBRARY}}/*]
puts "ECLAT_LIB_CELLS [llength $eclat_cells]"
