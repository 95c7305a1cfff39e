# Eclat

Eclat builds small register-to-register paths from sky130_fd_sc_hd cells, times
them in OpenSTA with the kit's Liberty, simulates the same paths at transistor
level in ngspice, and tells a shuttle team, number by number, where the two
agree. It also characterizes cells with its own ngspice runs into Liberty, SPEF
and SDF that OpenSTA and Yosys read.

This is the spine: one register path and a three-cell sample
(sky130_fd_sc_hd__dfxtp_1, __a2bb2o_1, __clkbuf_4) at tt_025C_1v80, through
every step the full kit will have. What is not built yet stands by name on the
list of unmet figures (`eclat unmet`).

## The two commands

Run the main job on the embedded default spec (spec/eclat.toml):

    cargo run --release -- run

Run the tests (what CI runs):

    bash .ci/run

`eclat run --out DIR` picks the run folder (default runs/latest, ignored by git);
`--publish` copies the report to reports/spine-report.md and the written
Liberty files to samples/. `eclat unmet --run DIR` prints the list of unmet
figures with what that run left out. Exit codes: 0 every gate met, 1 a stage
could not run, 3 a gate missed.

## What it needs

ngspice 45, OpenSTA (`sta`), Yosys, Magic and Netgen on PATH, the sky130A kit
under `$PDK_ROOT`, and Rust (cargo). .ci/run checks each and fails when one is
missing; it installs the Debian packages it uses (git) when they are absent.
Kit files are used where they lie; none is copied into the repository.

## Stages (each passes plain data to the next)

| stage | code | templates |
|---|---|---|
| specification | src/spec.rs | spec/eclat.toml |
| kit Liberty reader, Liberty writer, lookup | src/liberty/ | |
| layout extraction (Magic) and LVS (Netgen) | src/extract.rs, src/netlist.rs | templates/magic/, templates/netgen/ |
| characterization (ngspice, worker pool) | src/characterize.rs, src/ngspice.rs, src/pool.rs, src/logic.rs | templates/spice/char_*.sp |
| direct runs at unseen points, independent capacitance | src/verify.rs | templates/spice/verify_*.sp |
| spine path: build, RC from the technology LEF | src/path.rs, src/lef.rs | |
| formats | src/verilog.rs, src/spef.rs, src/sdc.rs, src/sdf.rs | |
| path simulation | src/pathsim.rs | templates/spice/path.sp |
| OpenSTA and Yosys | src/sta/, src/yosys.rs | templates/tcl/, templates/yosys/ |
| correlate, gate, report, unmet | src/correlate.rs, src/gate.rs, src/report.rs, src/unmet.rs | |
| the main job | src/run/ | |

## Gates and limits

The limits are the specification's (spec/eclat.toml, `[limits]`):

- kit median: per arc, the median |error| over every entry of its four tables
  (cell_rise, cell_fall, rise_transition, fall_transition) at the grid points
  against the kit's shipped tables, at most 10% for extracted netlists and 25%
  for plain ones; the report gives each table's own median beside it;
- unseen points: per arc, worst |error| of the written model against direct
  ngspice runs (their own decks, templates/spice/verify_*.sp) at points the fit
  never saw, off the grid on both axes and in the last interval of each, at most
  max(5%, 2 ps). A unate arc is judged by the output crossing its timing_sense
  predicts, so a wrong sense meets a crossing far away;
- timed path: whole-path arrival at capture D in OpenSTA with Eclat's Liberty
  against ngspice, at most 10%, for max and min and both edges;
- SDF arrival: OpenSTA with Eclat's SDF against ngspice, within 1 ps;
- pin capacitance: each written rise_capacitance and fall_capacitance against
  an independent ngspice run (a series resistor and a step, C = t50 / (R ln 2)),
  at most 10%. Pin capacitance is no timing table: the kit's values are
  compared in the report, not gated.

Each gate is judged twice: on the models in memory, where an arc that misses
(or a cell, for a pin capacitance) is left out of the written library and goes
on the list of unmet figures with its measured error; and on the models read
back from the written Liberty, where a miss fails the run (exit 3) and CI.
No wider bound is in force (`wider = []`).

Every run also prints a tightness table: each written arc's model changed as a
planted fault would change it (times 2, times 1/2, rise and fall swapped,
timing_sense flipped, the least side state written for the worst), judged by
the unseen-points comparison. A change that is not caught stops the run, but
for min for max where the side states' direct runs differ by less than the 5%
tolerance.

The kit's Liberty is a reference only. Where Eclat's extracted-netlist models
and the kit's differ, the report says by how much; for example the
rise_transition tables of the cells whose output is pulled up by one
pfet_01v8_hvt run above the kit's (see reports/spine-report.md for the figures
and the run that made them).

## How the spine is built

- Cells: sky130_fd_sc_hd__dfxtp_1, __a2bb2o_1, __clkbuf_4, extracted by Magic
  from the kit's .mag layouts with parasitic capacitance (`ext2spice cthresh
  0`), compared with the kit netlist by Netgen (`Circuits match uniquely`, no
  property errors; parasitic capacitors left out of the comparison).
- Path: clock port, a root clkbuf_4, two clkbuf_4 branches to the launch and
  capture dfxtp_1; launch Q into a2bb2o_1 B1 (B2 = 1, A1_N = A2_N = 1 by
  set_case_analysis and by DC sources) and on to capture D. Every net has a wire
  of the length the spec gives on met1 at its minimum width, with R and C from
  the kit's nominal technology LEF, cut into pi sections; the same R and C
  elements are written to the SPEF and to the ngspice deck.
- The CRPR common point (clk_root/X) is found from the built clock paths and
  checked against the last pin the launch and capture clock paths OpenSTA
  reports share.
- Eclat's Liberty has no setup/hold arcs yet (they need the bisection on the
  list of unmet figures): OpenSTA times capture D with it as an unconstrained
  endpoint (arrival only), and the capture clock path from the path that starts
  at the capture flop.

## Tests

`cargo test` holds the unit tests (gates just past and inside each limit on each
side, garbled inputs, one failing item among several, interpolation, parsers),
the tool tests (Magic, Netgen, ngspice, OpenSTA and Yosys runs) and the planted
faults (tests/planted_faults.rs applies each patch in tests/faults/ to a copy of
the tree, builds it and runs it on the sample; the named gate must miss on the
named arc).

## Results

reports/spine-report.md is the report of a full run (`cargo run --release --
run --publish`); its first lines name the command and commit that made it.
samples/ holds the Liberty files that run wrote (one per netlist kind).

## Packages

Every tool and package the work needs is on this machine or served by the
registries; nothing was replaced by a nearest substitute. The crates the
project imports are serde, serde_json and toml.

## References

The reference documents are copied unchanged into docs/references by
`scripts/copy-references.sh`; they are cited by title and section.
