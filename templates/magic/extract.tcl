# Magic script: extract one standard cell from its .mag layout into an ngspice
# netlist with parasitic capacitances (C-extracted, no resistances).
# Filled by src/tools/magic.rs; run as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl
# in the folder that holds the copied .mag (Magic writes the .ext there).
drc off
load {{CELL}} -dereference
select top cell
extract do local
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -o {{OUT}}
quit -noprompt
