# OpenSTA test cases

Written by the project for its OpenSTA tests; no file here is copied from a kit.

- spine.v, spine.sdc, spine.spef, spine.sdf: a small spine path (module `spine`)
  with made-up parasitics and made-up SDF delays (each delay distinct, so that the
  expected arrival at ff_capture/D is a sum written in tests/sta.rs).
- time_path_test_lib.out: standard output of templates/tcl/time_path.tcl run by
  OpenSTA 3.1.0 on spine.* with tests/cases/yosys/eclat_test.lib (made-up tables).
- time_path_violated_net_fanout.out: one max report of the same design with a
  0.5 ns clock (slack VIOLATED) and the net and fanout fields added.
- garbled_digit.out, garbled_chars.out, truncated.out, no_data_arrival.out,
  no_launch_clock.out, no_capture_clock.out: time_path_test_lib.out with one
  number changed, a letter in a number, the output cut inside the first report,
  and a section of the first report removed; each must fail to parse.
- messages_warning.log, messages_unknown.log: time_path_test_lib.out with a
  Warning line, and with an unknown line ("No paths found."); each must fail the
  message check.
- spine_b1.v, spine_b1.spef, spine_b1.sdf, spine_b1.sdc: spine.* with the launch
  flop's Q on u_logic/B1 (the pin of Eclat's spine path; A1_N on a new port a1_n),
  the SDF with no timing checks, and an SDC of the commands src/formats/sdc.rs writes (no
  output delay; its commands are those of tests/cases/path/spine.sdc, which the code
  writes from spec/eclat.toml, and tests/sta.rs checks that they are equal). Used with a
  Liberty that has no setup/hold arc on the flop, and with the kit Liberty for the
  din -> ff_launch/D hold and setup checks.
- time_path_eclat_unconstrained.out: standard output of templates/tcl/time_path.tcl
  (four reports to ff_capture/D and the capture-clock report to dout, all with
  `-unconstrained`) run by OpenSTA 3.1.0 on the spine path of an Eclat run
  (runs/dev2/path: spine.v, spine.spef, and its SDC without set_output_delay) with
  the Liberty that run wrote (eclat_hd_extracted_tt_025C_1v80.lib, no setup/hold
  arcs): every report is of the unconstrained form. The numbers are Eclat's.
  The run's files are not committed.
- time_path_test_lib_capture.out: the same template run on spine.* with
  tests/cases/yosys/eclat_test.lib: constrained reports to ff_capture/D and the
  unconstrained capture-clock report.
