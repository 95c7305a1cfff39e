# LVS test cases

- `empty.spice`: an empty netlist file; LVS of it must fail (netgen writes no report).

The garbled netlists (a transistor removed, drain and gate of one transistor
swapped, a width or length changed just inside and just past netgen's 1%
tolerance) are derived at test time from the extracted netlist of
sky130_fd_sc_hd__dfxtp_1 (tests/lvs.rs) and written under target/tmp: they come
from the kit's layout and are not committed.
