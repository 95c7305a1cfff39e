# LVS test cases

Written by the project for the unit tests of src/tools/netgen.rs; none is a
kit or tool file.

- `empty.spice`: an empty netlist file; LVS of it must fail (netgen writes no
  report).
- `*.out`: netgen LVS reports of a made-up cell `eclat_lvs_cell` (6 devices: 3
  nfet and 3 pfet; 5 nets), written in the layout of the reports that netgen
  1.5.321 wrote with the kit setup in this project's runs (tests/lvs.rs): black
  boxes for the device classes, the top cell's `Subcircuit summary:` with the
  device and net counts side by side, its comparison line, its pins, and the
  final result. The numbers are made up.
  - `match.out`: a unique match (`Netlists match uniquely.`, `Final result:
    Circuits match uniquely.`).
  - `property_error.out`: a unique match with one width past netgen's 1%
    tolerance (`delta=1.04%`), `Property errors were found.`
  - `device_fewer.out`, `device_more.out`: one device fewer (5) or more (7) in
    the layout than in the kit (6), as netgen reports it (`**Mismatch**`,
    `Netlists do not match.`, `Top level cell failed pin matching.`).
  - `net_fewer.out`, `net_more.out`: one net fewer (4) or more (6) than in the
    kit (5), as netgen reports it (`Final result: Netlists do not match.`).

The unit tests also edit `match.out` line by line: one count a step below or
above with every other line saying match, a property line alone, a comparison
or final result other than the unique match, a summary of another cell, a
missing, garbled or one-sided count, and cut or empty texts.

The planted netlists of tests/lvs.rs (a transistor removed or added, two nets
merged, a net split, drain and gate of one transistor swapped, a width or
length changed just inside and just past netgen's 1% tolerance, and one
planted cell among three real ones) are made at test time from the extracted
netlists of the kit's layouts, or for one test from the kit's subcircuits, and
written under runs/tests/lvs/: they come from the kit and are not committed.
