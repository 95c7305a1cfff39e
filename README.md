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

- kit median: per arc, median |error| against the kit's shipped tables, at most
  10% for extracted netlists and 25% for plain ones (each of the four tables'
  medians; the arc's figure is the greatest), and per input pin for capacitance;
- unseen points: per arc, worst |error| of the written model against direct
  ngspice runs at points the fit never saw, at most max(5%, 2 ps);
- timed path: whole-path arrival in OpenSTA with Eclat's Liberty against ngspice,
  at most 10%;
- SDF arrival: OpenSTA with Eclat's SDF against ngspice, within 1 ps.

Each gate is judged twice: on the models in memory, where an arc (or a cell, for
a pin capacitance) that misses is left out of the written library and goes on the
list of unmet figures with its measured error; and on the models read back from
the written Liberty, where a miss fails the run (exit 3) and CI.

## Tests

`cargo test` holds the unit tests (gates just past and inside each limit on each
side, garbled inputs, one failing item among several, interpolation, parsers),
the tool tests (Magic, Netgen, ngspice, OpenSTA and Yosys runs) and the planted
faults (tests/planted_faults.rs applies each patch in tests/faults/ to a copy of
the tree, builds it and runs it on the sample; the named gate must miss on the
named arc).

## References

The reference documents are copied unchanged into docs/references by
`scripts/copy-references.sh`; they are cited by title and section.
