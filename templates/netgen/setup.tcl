# Netgen setup for Eclat's cell LVS, filled by src/tools/netgen.rs.
# The kit's own setup (device classes, permutable pins, property tolerances:
# w and l of MOS devices within 1%), then the parasitic capacitors of the
# extracted netlist (circuit 1, netgen class c) are left out of the comparison:
# the kit netlist (circuit 2) has none.
source {{KIT_SETUP}}
ignore class "-circuit1 c"
