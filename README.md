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

CI runs the main job on spec/ci.toml: the embedded spec with a smaller fixed
sample (6 x 6 grids: the full spec's 6 slews and 6 of its 7 loads, all but
the second; 25 unseen points a cell, one in the middle of each grid cell; 6
step-check grid points and 5 step-check unseen points), the same gates and
limits, and its own name (`ci`); a unit test fails on any other difference
between the two. The planted faults run on it too. The published report is a
full run of the embedded spec (`eclat`). The CI spec had 4 x 4 grids and 3
unseen points a cell until issue 25: its gate never looked inside the slew
interval 0.122 to 0.651 ns, where extracted clkbuf_4 A->X and a2bb2o_1 B2->X
interpolated 6.0% and 5.6% off direct runs at 0.2 ns and were written all the
same. Issue 25 then asked for a point inside every interval of each axis, and
CI's 6 x 5 grids with 5 points a cell still wrote clkbuf_4 A->X with a
rise_transition 6.1% off direct runs at 0.9 ns, 0.0511 pF, a pairing of its
last slew interval with its widest load interval (0.0160823 to 0.162655 pF)
that no point looked into (issue 33). Every spec must now place an unseen
point in the middle of every grid cell (see Gates and limits), and CI's grid
holds the full spec's 0.0511456 pF (and its 0.0235923 and 0.0232356 pF
for dfxtp_1 and a2bb2o_1, so that the step check's load indices mean the
same on every cell). On the 6 x 6 grids every extracted and plain timing arc
of CI's sample meets the unseen-points limit at its 25 points (largest 3.56%
extracted, a2bb2o_1 B2->X; 4.85% plain, a2bb2o_1 B2->X, both at 0.988 ns,
0.00131 pF), so CI judges and writes them; its plain misses are dfxtp_1
CLK->Q (kit median) and clkbuf_4's A capacitance, which spec/known-misses.toml
lists for the `ci` spec, so CI fails on any other (run: CI's main job,
`.ci/run` on a fresh clone at c98e329).

`eclat --help`, `eclat run --help` and `eclat unmet --help` list the options,
one line each; `eclat --version` prints the version and the commit it was built
from. `eclat run --out DIR` picks the run folder (default runs/latest, ignored
by git); `--publish` copies the report to reports/spine-report.md and each
written Liberty that can time the spine to samples/ (a library that cannot is
left out, and samples/README.md says why). `eclat unmet --run DIR` prints the
list of unmet figures with what that run left out or did not run.

Exit codes: 0 every gate that ran met, 1 a stage could not run (or the spec or
the file of known misses could not be read or is wrong, or publishing was
refused), 2 a wrong command line (an unknown option, a bad value, or a
`--cells` or `--kinds` choice the spec cannot run: an unknown cell or kind, an
empty list, or one that drops what the path stages need without `--no-path`;
these are checked once the spec is read, before anything runs), 3 a gate on the
written files missed, or a select-stage miss is not on the file of known
misses, or a known miss now passes or moved past its tolerance (see Known
misses below), 130 or 143 (128 +
the signal's number) a run stopped by SIGINT or SIGTERM (see Signals and
children below). A spec error
begins with the field it is about (`sample.workers: invalid type: ...`,
`path.nets[1].loads[0].length_um = -60 ...`); a spec file that is not TOML
names the line and column instead.

Partial runs: `--cells`, `--kinds`, `--no-path`, `--no-step-check` and
`--no-comparisons` leave stages and gates out.
Such a run says which in its console verdict (a PARTIAL line), at the top of its
report and in unmet.json, and `--publish` refuses it. A `--cells` or `--kinds`
choice that drops what the path stages need is refused unless `--no-path` is
given. A netlist kind whose every cell the select step leaves out (plain
clkbuf_4 alone, say: its A capacitance is a known miss) writes no Liberty and
says so, not as a tool error: a line at the top of the report and in the
console verdict, and a `no library` row on the list of unmet figures
(unmet.json, `eclat unmet --run`); the run ends with its gates' exit code.
Every written library that cannot time the spine (a path of the spine needs an
arc it lacks) says so at the top of the report and in the console verdict
(`plain library ...: cannot time the spine: the launch clock path ... needs
...`).

Yosys maps a small design onto every Liberty a run writes (each netlist kind's
gated library and the comparison library that times the spine; not with
`--no-path`), each in its own folder yosys_map/LIBRARY/: the design is written
from that library's cells (src/tools/yosys/design.rs), its flops as registers
for dfflibmap and its other cells instantiated, since Yosys 0.69's ABC refuses
a library of fewer than three combinational cell classes. An unmapped cell, a
cell not in the library, a Yosys error or warning (ABC's own warnings, and its
cache fallback in a pass that maps nothing, are kept in the report instead), or
a library the design cannot be written from (a cut file, a function that does
not parse) fails the run, naming each library that failed; the report lists one
mapping line a library. A kind that wrote no Liberty is not mapped.

A tool whose output is not its own (an ECLAT_<TOOL> that names another program,
say) is named with its executable and a hint, with the first lines it printed:
`ngspice (/path/x): is it ngspice? It exited 0 but wrote no ngspice log ...`; a
pool whose jobs failed gives one job's message (cut to 700 characters), the
count of the others that failed the same way, a few that failed another way
(each cut to 350) and the folders their logs are in. Such a message is cut to
2000 characters, with what the OpenSTA runner, the Liberty reads and the Yosys
map put before it, and so is a pool's summary (Magic's and Netgen's go into the
LVS verdict, which gives the reason of each failing cell and is not cut). A cut
first shortens each path longer than 80 characters (the executable, a log, the
run folder) to 80 by leaving out its middle, keeping its start and its file
name, and only then cuts text: the end of a line, and of a pool's job with a
hint; the middle of any other job. So the tool's name, its hint and the start
of what it printed stay whatever the length of the paths, in such a message and
in the first job of a pool's summary; a job that failed another way keeps the
name and the hint where the line's 2000 characters reach it (unit tests with
paths of 40, 500 and 3000 characters through each cut, for ngspice, Magic,
Netgen, OpenSTA and Yosys; issue 29).

The run folder: a run first writes RUN-INCOMPLETE (command, commit, start time,
process) into its folder and removes the previous run's outputs; each output is
written under a temporary name and renamed when done; the mark is removed only
when every stage asked for ran. A run that stops with an error leaves the mark
with the error; `eclat unmet --run` and `--publish` refuse a folder that holds
it. A folder in use by a running run is refused.

Signals and children: every tool a run starts (ngspice, OpenSTA, Yosys,
Magic, Netgen, and git for the provenance) is entered by process id in a
registry while it runs, leads a process group of its own, and has SIGKILL set
as its parent-death signal (Linux), so it dies with eclat even when eclat is
killed with SIGKILL. On SIGINT or SIGTERM the run starts no more tools, sends
SIGTERM to each running tool's process group and SIGKILL after a grace of
about one second, adds `stopped by SIGINT` (or SIGTERM) to its RUN-INCOMPLETE
mark, prints one line and exits with 128 + the signal's number (130, 143). A
stop mid-stage leaves the mark and the stage's working files (netlists, decks
and logs under the kind's folder and sim/wN, which may be half written), and
possibly a `.part` file; each output (report.md, the JSON files, a Liberty) is
either absent or whole, since it is renamed into place only when whole, and
the mark says the folder is not a result. A closed stdout or stderr (`| head`, a
closed terminal) does not stop a run: console lines are dropped, the outputs
are written and the exit code is the gates'. tests/run_control.rs sends each
signal to a running job and runs one into closed pipes.

Every ngspice session of a run goes through one local worker pool with the
run's worker count (`--workers`, default the spec's): characterization of every
kind, the direct runs behind the unseen-points and pin-capacitance gates (which
need nothing from characterization) and the spine's path run. The pool starts
the longest sessions first, by an expected length counted from the decks' own
numbers (devices of the netlist times stop time over maximum step, summed over
the session's runs). It prints a line as it starts (sessions, workers), one as
each session starts and one as each ends: job k of n, the cell and arc (or
pin), the elapsed time and an estimate of the time left. The estimate plays the
rest of the schedule out (the running sessions' expected lengths less the time
each has run, then the queue in start order onto the first free worker), each
expected length scaled by measured over expected of the ended sessions of its
class (characterization, direct runs, capacitance, path; gate or ramp; the step
check's apart); while a class has none, of its family (characterization,
direct runs, ...), else of every ended session, weighted by each class's prior
seconds per unit measured on two CI runs (src/sim/cost.rs); the report's
section "Progress estimate" tables its error over the run. Over the published
run (`target/release/eclat run --publish --workers 6 --out runs/publish` at
ff02f8f, pool 1516.5 s on 6 workers) the estimate said 0.77 of the time
actually left at a quarter of the pool's wall time, 0.79 at half, 0.82 at
three quarters and 0.95 at 90%; over every line printed while at least 10%
of the time was left it was at most 1.37 times too high and 1.33 times too
low. The first session ended after 10% of the pool's time, so no estimate
stood then; the pool's own line and the sessions' start lines came at its
start. Every
deck reads a model include written into the run folder (`models/`) that holds
only the device subcircuits the run's netlists name, cut from the kit's model
library where it lies; a device the library lacks is an error that names it.
Each stage prints its wall time and CPU time (this process and the tools it ran).

## What it needs

ngspice 45, OpenSTA (`sta`), Yosys, Magic and Netgen on PATH, the sky130A kit
under `$PDK_ROOT`, and Rust (cargo). .ci/run checks each and fails when one is
missing; it installs the Debian packages it uses (git, bc) when they are absent.
Kit files are used where they lie; none is copied into the repository.
`ECLAT_<TOOL>` (for example ECLAT_NGSPICE) names another executable for a tool
and `ECLAT_TEMPLATES` another template folder; the report's provenance line
lists every such override in force and the command as it was run.

## Layout (each stage passes plain data to the next)

| folder | what | stages and files |
|---|---|---|
| src/spec.rs | the specification, checked on reading (each error names its field) | spec/eclat.toml |
| src/formats/ | readers and writers side by side | liberty/ (syntax, reader, writer, lookup, units, function strings, round-trip compare), lef, netlist, spef, sdf, sdc, verilog |
| src/sim/ | everything that writes or runs an ngspice deck | ngspice (runner, result reader, log check: every session's log is read and a warning or error line in it, a timestep failure, an empty or cut log fails the session, naming the deck and the source; a failed measurement goes to the result reader), pool (worker pool, longest first, progress), cost (expected session lengths), models (the run's cut-down model include), netlists (a kind's simulation netlists: extraction and LVS, or the kit subcircuit), characterize (templates/spice/char_*.sp), verify (the independent direct runs, templates/spice/verify_*.sp, an arc's points in sessions of at most 5; it shares no code with characterize), corners (where the direct runs' source corners and stop times lie: clear of ngspice's own time points), pathsim (templates/spice/path.sp) |
| src/tools/ | the other tools | magic (extraction, templates/magic/), netgen (LVS and its verdict over cells, templates/netgen/), sta/ (OpenSTA runs, report_checks reader, message check, CRPR, templates/tcl/), yosys (mapping check, templates/yosys/; design, the mapping design written from a library's cells), liberty_read (OpenSTA and Yosys read a Liberty), tool lookup |
| src/judge/ | every comparison and verdict | stats, gate, unseen (direct runs to model predictions, tightness table), select (what is left out), coverage (which paths a library can time), correlate, unmet |
| src/run/ | the main job | mod (stages in order, the one pool, verdict), cpu (CPU time from /proc), library (one netlist kind, a function a stage), path_stage (the spine), folder (the run folder's mark and atomic writes), provenance, report, publish |
| src/model.rs, src/path.rs, src/results.rs, src/template.rs | plain data shared by the stages: models, the spine path, what a run found, templates | |

## Gates and limits

The limits (spec/eclat.toml, `[limits]` and `[sample.step_check]`) are the
specification's figures for the kit median, unseen points and timed path,
and the project's own figures given below for the other gates. These and the
input drive's `slew_tolerance` (1%, see Accuracy method) are each fixed to
their figure in one table (src/spec/figures.rs): the spec reader rejects a
spec file whose value differs, wider or tighter, naming the field, the value
and the figure. The gates:

- kit median: per arc and table, the median |error| over every entry of each
  of the arc's tables (cell_rise, cell_fall, rise_transition, fall_transition)
  at the grid points against the kit's shipped table of the same kind, at most
  10% for extracted netlists and 25% for plain ones in every table; an arc
  passes only when every table does and its timing_sense is the kit's. The
  row's figure is the worst table's median; the report gives each table's
  median and, beside them, the median over all entries of the four tables
  (not gated; it is the figure the goals judge);
- unseen points: per arc, worst |error| of the written model against direct
  ngspice runs (their own decks, templates/spice/verify_*.sp) at points the fit
  never saw, off the grid on both axes, at most max(5%, 2 ps). The spec check
  requires, for every cell of a cell's grid (each interval of its slews paired
  with each interval of its loads, the last ones among them), at least one
  unseen point whose slew lies in the middle half of that slew interval and
  whose load in the middle half of that load interval, on a log scale
  (src/spec/unseen.rs, `INTERVAL_MIDDLE`, `check_every_grid_cell`): a table
  interpolates inside a grid cell from its four corners and errs most in its
  middle, so the gate looks inside every grid cell. Both spec files place one
  point at the middle of each grid cell (the geometric mean of its ends, to 3
  digits): 30 a cell in the full spec, 25 in CI's. On the full spec's grids
  every extracted and plain timing arc meets the limit at its 30 points
  (largest 3.07% extracted, a2bb2o_1 B2->X; 3.74% plain, a2bb2o_1 B1->X; the
  published run, `target/release/eclat run --publish --workers 5` at
  29223c0). Until issue 33 the check
  asked for a point inside every interval of each axis alone, and CI's five
  points a cell left most pairings unjudged: CI wrote clkbuf_4 A->X with a
  rise_transition 6.1% (extracted) and 6.3% (plain) off direct runs at
  0.9 ns, 0.0511 pF, between its loads 0.0160823 and 0.162655 pF. The gate
  judges the points it runs, the middle of every grid cell, where a table
  that curves smoothly between its grid points errs most; a table with a
  kink inside a cell could err more elsewhere in it, and no check looks
  there. A unate arc is
  judged by the output crossing its timing_sense predicts, so a wrong sense
  meets a crossing far away;
- timed path: whole-path arrival at capture D in OpenSTA with Eclat's Liberty
  against ngspice, at most 10%, for max and min and both edges;
- SDF arrival: OpenSTA with Eclat's SDF against ngspice, within 1 ps. The SDF
  is written from the same ngspice path run it is compared with, so this checks
  the SDF's writing and reading (a round trip), not the models;
- pin capacitance: each written rise_capacitance and fall_capacitance against
  an independent ngspice run (a series resistor and a step, C = t50 / (R ln 2)),
  and the `capacitance` attribute against the mean of that run's rise and fall,
  at most 10%. Pin capacitance is no timing table: the kit's values are
  compared in the report, not gated;
- step convergence (`step_convergence`, `step_convergence_direct`): every
  characterization session (its arcs at a fixed subset of the grid, the spec's
  `slew_indices` x `load_indices`, 16 of the 49 points: both ends, the middle
  and both ends of the last interval of each axis; its pin capacitances whole)
  and the direct runs at a fixed subset of the unseen points (the spec's
  `unseen_indices`: 6 of the full spec's 30 a cell, 5 of CI's 25, the
  middles of the grid's four corner cells and of cells in its middle; every
  unseen point until issue 33 put one in every grid cell: on the CI spec a
  session of 5 of a2bb2o_1's points at the finer step then took 240 s on 6
  workers, and a run has 40 such sessions, against a whole CI main job of
  523 s before) run
  again in the same pool with their step rule's fraction and floor divided
  by 4 (spec `[sample.step_check]`); each table entry checked, of each arc and side
  state, and each pin capacitance, may move by at most max(0.2%, 0.5 ps) (0.2%
  for a capacitance), each delay and transition of the direct runs by at most
  max(0.5%, 1 ps). A check of every grid point is a spec setting (all seven
  indices on each axis); it was run once (see Performance below). Every run is compared, written or left out, and judged
  once, with the written files' rows (a miss fails the run); the report
  gives per kind and table the largest change, the entries past the bound,
  the run counts (repeats) and what the check costs. Before any value is
  compared, the steps the check's sessions ran at are read from their
  records (issue 34): each characterization point's kept run must have taken
  at most 1.0101 times the run's own rule over 4 at the fastest edge that run
  counted (max(fraction x edge, floor) / 4: the floor over 4 where it binds)
  and at least 0.9 of the floor over 4 (a deck floors every step it chooses,
  and a repeat takes 0.9 of it); each capacitance session's and each
  direct-run record's fixed step must be the run's own at the same session or
  record over 4 (within 1e-5). A step off that, missing or not a positive
  number stops the run with an error naming the session: a check whose
  sessions ran at the rule's own step compares a run with a copy of itself.
  A characterization point's finer step is held to the rule, not to a share
  of the run's own step at that point, since each deck chooses a point's
  first step from the output transition of the point it ran before and the
  check runs fewer points: on clkbuf_4's plain netlist the finer steps lay
  at 0.095 to 0.250 of the run's own at the same points, at most 0.90 of the
  divided rule's (`eclat run --spec spec/ci.toml --cells
  sky130_fd_sc_hd__clkbuf_4 --kinds plain --no-path --no-comparisons
  --workers 2`, the binary of 9b8a331); the report's checks give these
  figures per kind.

Each gate is judged twice: on the models in memory, where an arc that misses
(or a cell, for a pin capacitance) is left out of the written library and goes
on the list of unmet figures with its measured error; and on the models read
back from the written Liberty, where a miss fails the run (exit 3) and CI.
No wider bound is implemented: the spec reader rejects a non-empty `wider`
list.

Known misses: a miss on the models in memory leaves the item out, and it
also fails the run (exit 3) and CI unless it stands in spec/known-misses.toml,
the one committed file of known misses. Each row names the item (an arc, or a
pin's capacitance row), the netlist kind, the gate, the spec it was found with
(each spec has a `name`: `eclat` for spec/eclat.toml, `ci` for spec/ci.toml),
the figure, the run that measured it (command and commit) and the reason. A
row of the run's spec whose item now passes fails the run until it is
removed; one whose item misses again with a figure more than 0.00025 away
from the recorded one, worse or better, fails it too (the item no longer
misses as measured: its row must be updated with the new run, as after any
change that moves its figure); a whole run also fails on a row of its spec
that names no item it judged. The tolerance (`FIGURE_TOLERANCE`,
src/judge/known.rs) is the run-to-run spread measured plus the rounding of
the recorded figures to 4 decimals (0.00005): `eclat run --spec spec/ci.toml
--cells C --kinds plain --no-path --no-step-check --no-comparisons` with
`--workers 1` and with `--workers 2` at 72fb968, C each of clkbuf_4, a2bb2o_1
and dfxtp_1, gave every gate figure the same to the last bit where the points
fell into the same ngspice sessions, and 0.071881 against 0.072071 (0.00019)
for clkbuf_4 A->X's unseen points, whose one arc two workers cut into two
sessions; 0.00019 + 0.00005, rounded up. A unit test
(src/judge/known/tests.rs) holds `FIGURE_TOLERANCE` to 0.00025 written there
as a literal, and requires this paragraph and spec/known-misses.toml's header,
which it reads, to state that figure; any other value, wider or tighter,
fails it. The verdict's test moves a recorded figure by the literal 0.00024
(a known miss) and 0.00026 (moved, failing the run), worse and better. The
binary embeds the file
(`--known-misses FILE` reads another). The report's Known misses section and
`eclat unmet --run DIR` give every row with the run's figure beside the
recorded one, and mark a row whose figure moved; `eclat unmet` alone gives the
file's rows. The file also holds the tests' listed misses (a planted fault that no
gate catches, a test case that fails), which do not fail CI and stand on the
list of unmet figures with their figures and runs; tests/known_misses.rs runs
the four cases (new miss, listed miss, listed miss recorded just past the
tolerance, listed item that passes) on clkbuf_4.

Every run also prints a tightness table: each written arc's model changed as a
planted fault would change it (times 2, times 1/2, rise and fall swapped,
timing_sense flipped, the least side state written for the worst), judged by
the unseen-points comparison. A change that is not caught is a miss of the
tightness gate, but for min for max where the side states' direct runs differ
by less than the 5% tolerance; a failed crossing in those runs is an error,
never a smaller spread.

The report also says, for each written library, which of the spine's paths it
can time in OpenSTA from the arcs it holds (OpenSTA drops a path through a
missing arc without a warning), and which checks it cannot time.

The kit's Liberty is a reference only. Where Eclat's extracted-netlist models
and the kit's differ, the report says by how much, per arc and table, for each
netlist kind and input drive (see the accuracy method below and
reports/spine-report.md for the figures and the run that made them).

## Accuracy method: stress parameters and gate-shaped input

Netlist kinds (spec `[sample]`):

- `extracted` (gated, the default): Magic's extraction, LVS-checked against the
  kit netlist, with each device's stress parameters sa and sb measured from the
  cell's layout (src/sim/stress.rs): every gate of the .mag is walked along its
  channel to the ends of its diffusion on either side, through neighbouring
  fingers of the same diffusion; a gate whose diffusion is not a rectangle is
  cut into slices across its width and the slices combined by BSIM4's rule for
  irregular diffusion, 1/(sa + L/2) = sum (w_i/W) / (sa_i + L/2). The measured
  gates are matched to the extracted devices by position (.ext) and by
  signature (model, nets, w, l, diffusion areas); devices with equal
  signatures are parallel and interchangeable. sd is not written: every
  Magic-extracted device is a single finger, and BSIM4 reads sd only for
  several. A device left without values, or carrying values that are not its
  own measurement, and a cell whose layout cannot be measured, are errors
  naming them. ngspice prints the values back as written (tests/stress.rs).
- `extracted_cdl` (comparison): the same extraction with the kit CDL netlist's
  sa, sb and sd (0.265, 0.265, 0.28 um, the same on every device).
- `extracted_nostress` (comparison): the extraction as Magic writes it (the
  `extracted` kind of the releases before).
- `plain` (gated): the kit's subcircuit.

Input drive (spec `[sample.input]`): in the `gate` mode (the default) every
delay and transition table, and every direct run at unseen points, drives the
related pin with a kit gate: `sky130_fd_sc_hd__inv_6` (of the run's netlist
kind) fed by a 20 ps source ramp, with a capacitor on the pin's net tuned by
bisection inside each ngspice session (12 halvings in log scale of
[0.0001, 4] pF, both ends checked first) until the measured 20-80% slew at the
pin is the table's index_1 value. Every point measures the pin's slew again
and must lie within 1% of its index (a miss is an error naming cell, pin, edge
and point); a target the chain cannot reach is an error naming it. The direct
runs tune with their own code (regula falsi, bounded by the same count) and the
unseen-points gate looks the model up at the slew they measured at the pin.
The pin's measured waveform at each tuned slew is written into the library as
`normalized_driver_waveform` groups, one a cell, pin and edge, named by the
pins' `driver_waveform_rise`/`_fall` (OpenSTA 3.1.0 and Yosys read them with
no warning). Pin capacitances stay ramp-driven (they are the load a driver
sees). The grids start at the kit's second slew point, 0.0230506 ns: no kit
gate drives a pin at 0.01 ns (the fastest chain tried reached 10 ps on plain
netlists into 2.5 fF, before any parasitics). `mode = "ramp"` drives the pin
with a source ramp of the index's slew instead (the comparison
characterizations use it).

Edge history: every delay and transition table, every direct run and every
pin capacitance run measures each edge after a real opposite edge of the pin,
as a path shows the cell, never from the DC state. A transient starts at DC
with the pin at the measured edge's end level, makes the opposite edge (the
history edge; on a gate-driven pin through the capacitor tuned for the
measured edge, so its slew is whatever that capacitor gives), waits the settle
time (1 ns + 2 ramps + 30 ns/pF, checked at each point to be at least 3 times
the slower output transition measured there, else an error) and then makes the
measured edge. The flip-flop decks already timed the second and third clock
rises, each after a real clock fall. With a2bb2o_1's side pins set so that B1
switches X, a node inside the transistor stack is left floating: from DC it
sits at its leakage level, and the edge measured from there was slower.
reports/edge-history-change.md gives the change per arc and table between the
published runs before and after (528a41d and ff02f8f): extracted a2bb2o_1 B1->X
cell_fall moved by a median -7.1 ps (-1.53%, largest -9.1 ps), cell_rise by
-0.87 ps; clkbuf_4 and dfxtp_1 by at most 0.02 ps (the printing). The gap
between the history edge and the measured edge matters a little on such a
node (plain a2bb2o_1 B1->X at 0.023 ns and 1.3 fF: cell_fall 191.19 ps after
1.08 ns, 191.86 ps after 4.3 ns, 193.35 ps from DC); the tables use the settle
time above, and a path whose clock period is longer sees up to about 0.7 ps
more on this arc. tests/edges.rs holds the case against a literal deck.
A history edge costs each point's transient its length again: a gate-driven
clkbuf_4 session took 62.8 s against 36.7 s before, a2bb2o_1 B1->X's three
196.1 s against 110.9 s (one run each, one worker, at f53875d).

Comparison characterizations (spec `sample.comparisons`): extracted_nostress,
extracted_cdl, extracted and plain, each with ramp input, run in the same pool
on the same grids and are compared with the kit's tables; the report gives
every arc's kit median, signed and unsigned, over the four tables and table by
table, for every characterization side by side, with the effect of the stress
parameters (extracted ramp against extracted_nostress ramp) and of the input
drive (extracted gate against extracted ramp) each on its own. The ramp-driven
`extracted` library is written into the run's comparison folder (every arc,
not gated) and times the spine beside the gated library, stage by stage.

Goals (spec `[goals]`, tighter than the limits, which stay as they are): kit
median over all entries of the four tables at most 5% on every written
extracted arc, the spine within 1% of
ngspice per edge, the capture clock from the common point within 2%. A figure
past its goal stands on the list of unmet figures with its value; no gate
judges it.

## How the spine is built

- Cells: sky130_fd_sc_hd__dfxtp_1, __a2bb2o_1, __clkbuf_4 (and the
  pre-driver's inv_6), extracted by Magic
  from the kit's .mag layouts with parasitic capacitance (`ext2spice cthresh
  0`), compared with the kit netlist by Netgen (`Circuits match uniquely`, no
  property errors; parasitic capacitors left out of the comparison), then
  given each device's sa and sb measured from the layout (see the accuracy
  method above).
- Path: clock port, a root clkbuf_4, two clkbuf_4 branches to the launch and
  capture dfxtp_1; launch Q into a2bb2o_1 B1 (B2 = 1, A1_N = A2_N = 1 by
  set_case_analysis and by DC sources) and on to capture D. Every net has a wire
  of the length the spec gives on met1 at its minimum width, with R and C from
  the kit's nominal technology LEF, cut into pi sections; the same R and C
  elements are written to the SPEF and to the ngspice deck.
- SDC: the clock on the clock port with the spec's period, propagated; input
  transition and output load; `set_input_delay -clock clk -max 1.0 -min 0.5` on
  the data input din (spec [sdc]: the min covers the clock insertion delay to
  ff_launch/CLK plus the flop's hold requirement with margin), none on the
  clock port or on the set_case_analysis inputs; derates 1.0.
- ngspice drives the switching ports (clk and din; the set_case_analysis
  inputs are DC sources) as the tables and OpenSTA assume, not with an ideal
  ramp: each through the spec's pre-driver (`sample.input.predriver`, inv_6,
  of the default kind's netlists) from a source ramp, with a capacitor on the
  port's net tuned in the path's own ngspice session before the path
  transient (both ends of the bracket first, then `tune_halvings` halvings in
  log scale) so that the port's 20-80% slew is the SDC input_transition on
  its tuned edge: the rise for clk (the edge both flops launch and capture
  on) and for din (its edges are timed by no gate; the rise is its first
  edge, so its tuning runs are the shortest). The other edge runs with the
  same capacitor (a gate's fall is faster) and is reported. The path run
  measures every port edge again; a tuned edge more than `slew_tolerance`
  (1%) off, or a target the chain cannot reach, is an error naming the port
  and edge. The report's path section gives each port's tuning and miss.
- The CRPR common point (clk_root/X) is found from the built clock paths and
  checked against the last pin the launch and capture clock paths OpenSTA
  reports share.
- Eclat's Liberty has no setup/hold arcs yet (they need the bisection on the
  list of unmet figures): OpenSTA times capture D with it as an unconstrained
  endpoint (arrival only), and the capture clock path from the path that starts
  at the capture flop.

## Written numbers

- Liberty: every number the writer writes (table values and indices, pin
  capacitances, driver waveform slews and times, the header's attributes,
  areas) carries 7 significant digits, trailing zeros dropped
  (src/formats/liberty/writer.rs, `SIGNIFICANT_DIGITS`), and reads back
  within half a unit of its last digit. Seven because the kit's tables give
  seven digits after the point, which for the delays and transitions of 0.1
  to 1 ns is seven significant digits (0.1 fs), and the flop decks now
  measure below 1 fs; the shortest form that reads back the same f64, written
  before, carried the noise of averages and unit conversions
  (0.28707000000000005).
- Decks: ngspice's `echo` prints six significant digits, and a `meas` result
  itself keeps seven (its `%e` text: 10 fs for a crossing after 10 ns, 1 fs
  for a delay or transition of 1 to 10 ns measured as one `trig`/`targ`).
  The flip-flop decks (templates/spice/char_flop*.sp, verify_flop*.sp), the
  combinational decks (char_comb*.sp, verify_arc*.sp) and the direct runs'
  capacitance deck (verify_cap.sp) therefore measure each crossing twice:
  with `when`, then as the offset from that time echoed to six digits
  (`trig at=` it, `targ` the same crossing), and sum the two
  (`ngspice::fine_crossing`); every delay and transition is a difference of
  two such crossings, none a single `trig`/`targ` over the difference. Every
  crossing time, delay and transition of a point's record, the gate decks'
  tuned pin slew (`ts`) and driver waveform crossings, and the direct runs'
  pin slews (`ps1`, `ps2`), is echoed as whole picoseconds and the fraction
  left (`NAME_wps`, `NAME_fps`, read by `Record::fine`). Before, every
  dfxtp_1 CLK->Q cell_fall and fall_transition entry was a multiple of 10 fs
  (the third clock rise comes after 10 ns; the dfxtp_1 tables of the tool
  tests moved by at most 10 fs), and the combinational values past 1 ns
  multiples of 1 fs; clkbuf_4 A->X at (1.5 ns, 0.909128 pF) moved by
  0.07 to 0.49 fs (tests/char_runs.rs `clkbuf4_two_points` checks its values
  past 1 ns lie off the 1 fs grid). templates/spice/netlist_check.sp
  measures its delays with trig/targ (seven digits of the delay: 0.1 fs
  below 1 ns) and echoes them the same way; the capacitance deck of the
  characterization (char_cap.sp) prints charges, not times. The tunings'
  bracket runs (`slo`, `shi`, `lo1`, `hi1`) are compared with their target
  only and keep six digits.
- The direct runs' times (issue 36): a value a deck passes through `$&`
  keeps six significant digits, and every time of the direct runs' decks
  (templates/spice/verify_arc*.sp, verify_flop*.sp) once did, so their source
  corners and stop times were short decimals, 0.1 ps apart past 10 ns. Where
  the circuit is quiet ngspice-45 steps at the maximum step, restarting after
  each breakpoint at a tenth of it (a hundredth after time 0) and doubling,
  so its time points lie on whole hundredths of the step after the last
  breakpoint; a corner or stop that fell within about 1e-19 s after such a
  point (but past ngspice's least breakpoint distance) left a step it could
  not solve: `Timestep too small ... trouble with node "vsrc#branch"` and the
  session aborted (clkbuf_4 at 0.9 ns, 0.009018 pF: its fourth edge asked at
  31.17162 ns, read as 31.1716 ns, aborted, and 1e-19 s later too; 1e-17,
  1e-15, 1e-14 or 4e-14 s later, 1e-15 or 4e-14 s earlier, or given at full
  precision, it ran). The decks now give every column as a
  list of quoted strings at full precision (`set NAME_l = ( ... )`, read back
  text for text), and place each edge start of every source and each stop
  (the tunings' too) half a hundredth of the row's maximum step after a whole
  hundredth counted from the breakpoint before it (src/sim/corners.rs:
  `clear_of_steps`, `place_row`); the times after a placed corner move with
  it (by less than a hundredth of the step a corner). An edge's end, its
  start plus its ramp, is not placed: the steps there follow the edge. The
  characterization decks still pass their times through `$&`; they take
  each point's step from the transitions measured inside the session, which
  the deck's writer does not know, and no characterization session has
  aborted on the spec's grids, but a future grid could meet the same
  coincidence there (a row of the list of unmet figures). The stop of a
  combinational direct-run row was moved half a step off the grid counted from time 0 before; that held for the
  one row it was measured on, not for rows whose last breakpoint restarts
  the steps elsewhere (a2bb2o_1 at 0.9 ns, 0.0375449 pF aborted at its stop).
- Report: a point (slew, load) is printed at the precision of its table's
  axes (src/judge/axis.rs): with the sample's grids of six significant
  digits, a pin slew measured at 0.900125 ns prints as 0.900125, not
  0.9001250000000001, and an axis value as it is given (0.0230506, 0.9).

## Tests

- Unit tests sit beside their code, in a sibling tests.rs of each module (gates
  just past and inside each limit on each side, garbled inputs, one failing
  item among several, each reduction and error formula on unequal inputs in
  both orders, interpolation, parsers, spec checks). Every unit test of
  threshold, slew or derate arithmetic also runs on a header or spec whose
  rise and fall values differ (the kit's header is symmetric and would hide a
  rise figure taken for a fall one). No unit test runs a tool.
- Tool tests (Magic, Netgen, ngspice, OpenSTA, Yosys runs) and the command-line
  tests are under tests/. The characterization, direct-run and path tests
  compare the product's figures with literal ngspice decks written in the test
  code (tests/common/literal.rs: a combinational cell, a flop, pin capacitance
  by charge and by RC time, each measuring every edge after a real opposite
  edge of the pin, never from the DC state; the whole spine's deck in
  tests/pathsim.rs), tightly enough that a factor of 2 or rise and fall
  swapped fail (each test says its tolerance), the spine's wire stages too
  (0.047 to 0.34 ps, held to 3 fs at both events: the path deck's crossing
  times resolve below 1e-19 s, see src/sim/pathsim.rs; crossings kept to the
  seven digits ngspice keeps of a meas result, 10 fs near 10.6 ns, fail it);
  the OpenSTA tests compare the parsed report with OpenSTA's own arrival
  query. tests/edges.rs holds the planted case of issue 20: a2bb2o_1 B1->X
  gate-driven, whose tables and direct runs must agree within 0.2 ps or 0.2%
  with a literal deck measuring after a real opposite edge of B1, and lie more
  than twice that from the same deck started from the DC state. The
  golden-file checks of the written Verilog, SPEF, SDC and SDF
  (`regression_check_case`) compare with files an earlier version wrote: they
  are regression checks, not checks of correctness.
- The mutants (tests/mutants.rs): each patch in tests/mutants/ is one changed
  line (M31: three arguments of one function; M33: one line and a comment
  line), a mutant that survived the
  unit tests (the review's mutation draw, M1 to M9; issue 19's draws, M10 to
  M15 over the judging code and M16 to M23 over sim, formats and run; found by
  reading in issue 19, M24 to M29; issue 27's case, M30 and M31; issue 27's
  list of timed libraries, M32; issue 35's case, M33); the test
  applies it to a copy of the tree and requires the unit test its header
  names to run and fail.
  M1 -> judge::unseen::tests::worst_side_state_is_the_greatest,
  M2 -> judge::gate::tests::unseen_figure_is_the_worst_relative_error,
  M3 -> formats::liberty::lookup::tests::off_grid_last_interval,
  M5 -> judge::unseen::tests::side_spread_is_the_greatest_over_points,
  M7 -> judge::unseen::tests::flop_crossing_is_the_nearest_to_the_clock_edge,
  M8 -> formats::lef::tests::quoted_string_inside_routing_layer,
  M9 -> tools::sta::path_report::tests::coarse_token_keeps_fine_tolerance,
  M10 -> judge::unseen::tests::swapped_puts_each_rise_table_in_place_of_its_fall_table,
  M11 -> judge::unseen::tests::swapped_puts_each_rise_table_in_place_of_its_fall_table,
  M12 -> judge::unseen::tests::side_spread_counts_each_input_edge,
  M13 -> judge::gate::tests::unseen_detail_gives_the_error_in_picoseconds,
  M14 -> formats::liberty::reader::tests::a_capacitive_load_unit_of_zero_or_below_fails,
  M15 -> judge::step::tests::a_change_exactly_at_the_bound_is_not_past,
  M16 -> sim::verify::tests::ramp_comb_deck_times_each_edge_by_its_own_ramp,
  M17 -> sim::verify::tests::ramp_flop_deck_data_moves_forward_between_clock_edges,
  M18 -> run::path_stage::tests::unequal_derates_are_checked_on_their_own_side,
  M19 -> formats::liberty::syntax::tests::a_second_token_after_a_simple_value_is_an_error_on_its_line,
  M20 -> sim::characterize::tests::thresholds_and_ramps,
  M21 -> sim::verify::tests::gate_tunings_wait_for_their_own_edges_ramp,
  M22 -> run::report::tests::step_rule_figures_equal_the_spec,
  M23 -> sim::characterize::tests::step_rule_counts_the_faster_input_ramp,
  M24 -> judge::unseen::tests::tightness_excuse_only_below_the_relative_tolerance,
  M25 -> judge::gate::tests::tightness_garbled_worst_is_never_caught_nor_excused,
  M26 -> judge::step::tests::direct_runs_one_arc_of_several_fails_alone,
  M27 -> judge::goals::tests::a_garbled_kit_figure_is_an_error_never_met,
  M28 -> judge::goals::tests::capture_clock_goal_one_path_of_several_past_it,
  M29 -> judge::coverage::tests::a_clock_path_that_passes_no_cell_arc_is_an_error,
  M30 (the timed_path gate rows made from the kit Liberty's arrivals) ->
  run::path_stage::tests::only_eclat_off_on_one_item_misses_that_row_alone,
  M31 (the step check comparing the rule-step runs with themselves) ->
  run::library::tests::step_rows_catch_a_change_in_the_finer_step_alone,
  M32 (Eclat's name paired with the kit's Liberty in the list of libraries
  the spine is timed with) ->
  run::path_stage::tests::libraries_to_time_pair_each_name_with_its_own_liberty,
  M33 (`FIGURE_TOLERANCE` widened from 0.00025 to 0.004) ->
  judge::known::tests::the_tolerance_is_the_figure_the_readme_and_the_file_state.
- What ties two gates to their inputs (issue 27), in unit tests without
  tools: the timed_path rows are made by `timed_path_rows` (src/run/path_stage.rs,
  which `time_spine` calls) from the comparisons of every timed library, and
  its tests give the kit, Eclat's written library and a comparison library
  unequal arrivals: Eclat's alone 12% off on one path delay and edge must miss
  that row alone, the kit's or the comparison library's 15% off with Eclat's
  within must pass, and a missing comparison of Eclat's library is an error;
  the step_convergence and step_convergence_direct rows are made by
  `step_rows` (src/run/library.rs, which `step_check` calls), and a change
  planted in the finer step's results alone (one table entry, one pin
  capacitance, one direct-run value) or in the rule step's alone must miss on
  that item's row alone; a test of `step_check` itself (no tool) requires the
  same of the rows it records. What ties the step check to the divided step
  (issue 34): `finer_steps` (src/run/library.rs, which `step_check` calls
  before `step_rows`) reads the steps the finer sessions' records give and
  holds them to the run's own rule over `divide` (see Gates and limits); its
  unit tests (judge::step, run::library) put a step just inside and just
  past the divided rule on each side and at its floor, and each fixed step
  just inside and just past the run's own over 4 on each side; one point,
  one capacitance session or one direct-run record of several at the rule's
  own step must be an error naming it, and a step missing or not a positive
  number must be an error; a test of `step_check` requires it to stop,
  recording no row, when one finer session ran at the rule's own step. The
  case itself (tests/fixtures/c-step-check-divided/break.patch:
  `Spec::divided_steps` replaced by the run's own spec in `run_stages`) runs
  in CI's planted-fault stage (tests/planted_faults.rs,
  `the_step_check_at_the_rules_own_step_stops_the_run`): a copy of the tree
  with the patch applied, run on clkbuf_4's plain netlist of the CI spec with
  the step check on (`--cells sky130_fd_sc_hd__clkbuf_4 --kinds plain
  --no-path --no-comparisons --workers 2`), must stop with exit 1 naming a
  session that did not run at the divided step, and the tree as it is must
  end the same run with a gate verdict; CI's main job would stop the same
  way. Run here: exit 1 with the patch (230 s for the test, its copy's
  build among them). The libraries `time_spine` times are listed
  by `libraries_to_time` (src/run/path_stage.rs), and its tests require
  Eclat's name ("eclat") paired with the written library's path, "kit" with
  the kit Liberty's and each comparison library's name with its own path, on
  paths that all differ, with unique names; `time_spine` times every entry of
  that list in one loop and labels each timing with that entry's name. Not
  tied by any test: that loop itself (no test runs `time_spine`, so the loop
  handing `sta::time_path` another path than the entry's, or a timing another
  entry's name, would go unnoticed), and that the path `time_spine` passes as
  the written library is the default kind's `lib.liberty` the run wrote. No
  tool test has a path run that library can be judged on: the
  tool tests' spine run (kit plain netlists, tests/spine_run) puts ngspice's
  arrival at capture D at 0.6043 ns rise and 0.6599 ns fall, and OpenSTA with
  Eclat's published extracted library (samples/) at 0.8080 and 0.9350 ns
  (+33.7%, +41.7%; a trial test calling `time_spine` on a82ee36, not kept),
  so every timed_path row misses before any fault; a path run on extracted
  netlists in the tests would be a new path simulation, not made. Both stand
  on the list of unmet figures.
- The planted faults (tests/planted_faults.rs) apply each patch in tests/faults/
  to a copy of the tree, build it and run it on the CI spec's sample (gate
  input, measured stress parameters) in the netlist kind it names; the named
  gate must miss on the named arc through a value past its limit, and the run
  must fail on it (exit 3): a miss on the written files, or a select-stage
  miss that the file of known misses fails (a new miss, or a known miss whose
  figure moved past the tolerance; a known miss that misses as recorded is no
  catch). Fault d, the specification's fault
  (one transistor's length doubled: dfxtp_1's Q pull-down), moves only the
  fall tables; the kit median judged table by table catches it on CLK->Q
  (fall_transition 35.1% and cell_fall 13.9% against 10% in CI's
  planted-fault stage, `.ci/run` on a fresh clone at efbd869; the median over
  all four tables, which the gate judged before, was 7.4%). Fault e doubles both of Q's drivers. Fault f,
  issue 26's case, makes the plain kind's cell_rise and cell_fall tables of
  a2bb2o_1 12% slow after characterization. When it was written, those four
  arcs were known misses of the CI spec on the unseen points and its run
  failed on them as moved known misses (the harness's command run on its own
  with `--workers 2` on a copy of the tree at 971ecb1 with the patch applied: exit
  3, 0.1185 to 0.1200 against the recorded 0.0607 to 0.0674); on the CI
  spec's 6 x 5 grids of issue 25 (and its 6 x 6 grids of issue 33) they meet
  the gates and are written, so the
  fault must fail the run as new misses (CI's planted-fault stage gives the
  figures). Every fault must
  be caught. A fault listed as a miss (none now) would stand in
  spec/known-misses.toml and print its figures; its test still fails when the
  patch does not apply or build, or its run ends without the gate rows it
  names.

- The case of issue 29 (tests/fixtures/c-clone-path, a file from elsewhere):
  its run.sh clones the committed HEAD into a folder under /tmp whose path is
  about 60 characters long and runs the tool test
  `an_ngspice_that_writes_a_log_of_garbage_is_named_with_a_hint` there; it
  exits 0 only when that test passes.

- The cases of issues 33 and 36, a stage of `.ci/run` (`cases`), each a
  partial run of clkbuf_4 on the CI spec with one point added to its unseen
  points: tests/fixtures/c-ci-unseen-combos (a file from elsewhere; its
  run.sh adds (0.9 ns, 0.0511 pF) to the checkout's spec/ci.toml and exits 0
  only when the run does: the library CI writes meets the unseen-points
  limit there, or leaves the arc out as a known miss) and
  tests/cases/direct-run-timestep (written here: the case of issue 36,
  tests/fixtures/c-direct-run-timestep, brought to the CI spec of today,
  whose check refuses the filed case.toml: it adds (0.9 ns, 0.009018 pF),
  whose row has the filed case's source edges, and exits 0 only when the run
  ends with its gates' verdict, exit 0 or 3, never a simulator abort). With
  the product of 5efea1a (before the mend) the second exits 1 with the abort
  at 31.17 ns; with the mend both exit 0 (extracted clkbuf_4 A->X worst 3.03% at
  (0.988 ns, 0.00902 pF), plain 4.00%, in the first). Issue 36's case as filed
  runs in the same stage, unchanged, through
  tests/cases/direct-run-timestep/filed.sh, and fails: the spec reader
  refuses its case.toml before any simulation ("spec:
  sample.step_check.unseen_indices: missing field"; with those indices added,
  the spec check refuses its grid cells without an unseen point), so its
  run.sh exits 1. That failure is a listed miss (the `[[test_miss]]` row of
  spec/known-misses.toml for its run.sh, on the list of unmet figures); the
  script fails CI when the case passes (the row must then go), fails another
  way (a simulator abort among them: the script requires the very refusal
  the row records as its figure) or its row is gone. tests/filed_case.rs
  runs the script on copies with a stand-in binary: the recorded refusal
  passes; a run that ends with exit 0 or 3, issue 36's abort, another
  refusal, the refusal with text added, the row removed, the file removed,
  the row's figure garbled (two ways) and the filed run.sh removed each fail.
- The placement of the direct runs' corners (issue 36): src/sim/corners/tests.rs
  (the clear band's ends just inside and outside, issue 36's edge moved off
  the steps at the rule's and the check's step, a row whose later times move
  with each placed corner, a step or time that is not usable); in
  src/sim/verify/tests.rs every deck kind's rows (ramp and gate,
  combinational and flop, at issue 36's points among others) place each edge
  start, the tunings' edge and every stop clear of the steps after the
  breakpoint before it, and the sessions are cut into 5 points.
- The spec check's grid cells (issue 33): src/spec/unseen/tests.rs (a point
  in the middle of every grid cell passes; each cell without one is rejected
  naming both intervals; the middle half's ends just inside and just outside
  on each axis for each cell; the diagonal that issue 25's rule accepted is
  rejected; points near a grid value or past the grid look inside no cell)
  and src/spec/tests.rs (one grid cell of clkbuf_4 alone, CI's points of
  before issue 33 rejected, both spec files passing with one point a grid
  cell, the step check's unseen indices checked and naming the grid's corner
  cells and middle).

CI runs them as stages of their own (tests, the clone-path case, the cases of
issues 33 and 36, mutants, planted faults, main job, list of unmet figures)
and prints each stage's wall time.

## Results

reports/spine-report.md is the report of a full run (`cargo run --release --
run --publish`); its first lines name the command and commit that made it.
samples/ holds the Liberty files that run wrote that can time the spine, and
samples/README.md names each library the run wrote, with why one was left out.

## Performance

Benchmarks are a program of their own (`cargo bench --bench perf -- NAME`,
benches/README.md), never timed tests. Figures on this 8-core machine; each
names the command and commit that made it. Machine load at the time is said
where other jobs ran beside.

| figure | before this work | now | goal |
|---|---|---|---|
| model load a session (`per-point`: ngspice's elapsed time at the start of `.control`, median of 3) | 5.21 s (clkbuf_4), 6.04 s (dfxtp_1): full library, at 03082c3 | 0.14 s, 0.15 s: the cut include, at 30f80dc | a fraction of a second |
| per-point cost over the bare transient time (`per-point --reps 3`, in-session) | +7.9 % (clkbuf_4), +1.2 % (dfxtp_1) at 03082c3 | +1.5 %, +0.4 % at 30f80dc | at most 25 % (aim 5 %): met |
| one process a point over one session (`session-vs-process`) | 35.2 (clkbuf_4), 5.95 (dfxtp_1) at 03082c3 | 1.66, 1.42 at 30f80dc | at least 10: not met (see below) |
| transient runs that are repeats (main job, both kinds) | 420 of 1792 (23 %) at e418ae2 | 12 of 1384 (0.9 %) at c95ec88 | the exception |
| main job on 8 workers, wall / CPU | 108 s / 465 s at 96dbaa3 (`time target/release/eclat run`) | 191 s / 1505 s at a850bdd (`scaling`, below): the converged step and the step check cost more than the cut and the pool saved; with the accuracy method (gate-driven input, four comparison characterizations, three extracted kinds): 865 s / 5976 s of ngspice pool at e700ced (`eclat run --workers 8`), and 419 s / 3327 s on the CI spec at ff8495b (with 9 step-check points; 6 since); with edges after a real opposite edge, fine printing and pre-driven path ports (issue 20): 1523 s wall / 9012 s CPU for the whole published run at ff02f8f (`time taskset -c 2-7 target/release/eclat run --publish --workers 6`, beside a CI run pinned to the other two cores), and 773 s / 4440 s on the CI spec at 270c094 (`--workers 6`, beside the mutants for its first 3 minutes); on the CI spec the sessions took 4599 s against 3521 s at ab6cdf0, the step check's 2660 s of them; with the unseen points in every interval (issue 25, 7 a cell): the published run's pool 2402 s wall / 7691 s CPU on 4 workers at 1f78e3f (`target/release/eclat run --publish --workers 4`, beside a CI run throughout), and CI's main job 938 s wall on the spec's 8 workers; with a point in every grid cell (issue 33: 30 a cell, 6 of them step-checked) and the direct runs placed clear of ngspice's time points (issue 36): the published run's pool 1784 s wall / 8273 s CPU on 5 workers at 29223c0 (`target/release/eclat run --publish --workers 5`, beside tool tests and, for its last 14 minutes, a CI run), and CI's main job 958 s wall on the spec's 8 workers at c98e329 | |
| parallel efficiency at 8 workers (`cargo bench --bench perf -- scaling --workers-list 1,2,4,8`, the machine otherwise idle) | 0.52 (the issue's measurement) | 0.90 at a850bdd: T(1) 1369 s, T(2) 740 s (0.92), T(4) 364 s (0.94), T(8) 191 s | at least 0.8: met |
| CI (`.ci/run` on a fresh clone, env -i, empty HOME) | 892 s at 96dbaa3 (8 cores) | 654 s at a5dde4a (8 cores); 1755 s at fe812ec (pinned to 2 cores with taskset -c 0,1); with the accuracy method and the CI spec: 800 s on 8 cores at 28a8246; at a68fc04 1271 s pinned to 6 cores (taskset -c 2-7) and 2463 s pinned to 2 cores (taskset -c 0,1), the two run side by side for the 6-core run's 21 minutes; with the gates that bite (known misses, 27 mutants, tool tests against literal decks): 1495 s pinned to 6 cores (taskset -c 2-7) at efbd869 beside a 2-core run, and 2746 s pinned to 2 cores (taskset -c 0,1) at e00322a with nothing else running (build 64 s, tests 443 s, mutants 116 s, planted faults 678 s, main job 1445 s); 1181 s on 8 cores at ec5ef78; with issue 20 (edges after a real opposite edge, pre-driven path ports, its tool tests), pinned to 2 cores (taskset -c 0,1) at 270c094 beside a 6-worker main job for its first 30 minutes: build 64 s, tests 838 s, mutants 168 s, planted faults 1117 s before the main job, whose CI-spec run costs 4440 s of CPU (773 s wall on 6 workers); with issues 25 to 30 (the CI spec's 6 x 5 grids and 5 unseen points a cell, fault f, mutants M30 to M32, the clone-path case): 2434 s on 8 cores at 1f78e3f (env -i, empty HOME), beside a 4-worker publish run throughout (build 33 s, tests 604 s, clone-path 37 s, mutants 206 s, planted faults 616 s, main job 938 s); with issues 33 to 36 (a point in every grid cell, 6 x 6 CI grids, the cases stage, issue 34's case in the planted-fault stage, mutant M33): 2810 s on 8 cores at c98e329 (env -i, empty HOME, nothing else running; build 24 s, tests 736 s, clone-path 30 s, cases 58 s, mutants 159 s, planted faults 845 s, main job 958 s); the same code at 0168b34 on a slower 8-core host (its build 57 s against 24 s): 6367 s (env -i, empty HOME; build 57 s, tests 1596 s, clone-path 64 s, cases 128 s, mutants 412 s, planted faults 2013 s, main job 2097 s; a 2-worker one-cell run beside its planted-fault stage for about 28 minutes) | at most 15 min here: not met since issue 19 (46.8 min on 8 cores at c98e329, 106 min at 0168b34 on a slower host; 19.7 min at ec5ef78; 13.3 min before issue 19); 60 min on 2 cores: not met since issue 20 (more than 60 min pinned to 2 cores; 45.8 min at e00322a before it; not run on 2 cores since), on the list of unmet figures; issue 21, the cost work, ended without being built |

Steps of the change, each a whole main job on 8 workers (`time target/release/eclat
run --out DIR`; other helpers' runs shared the machine for the last three):
96dbaa3 108 s wall, 465 s CPU; 2c0a2ab (one pool, longest first) 57 s, 402 s,
byte-identical characterization; 0db762e (the cut model include) 48 s, 196 s,
byte-identical again; fe28245 (the converged step rule and the step check)
328 s, 1892 s (`eclat run --publish`, the run behind reports/spine-report.md).
The converged step costs: the run's own sessions took 1001 s of session time
against about 200 s with the old rule, and the step check's sessions (16 of 49
points a table, pin capacitances and direct runs whole) 1833 s more. A step
check of every grid point (spec: all seven indices on each axis) took 3050 s of
session time in a run at b2e6669 (`eclat run --workers 6`, 11 min 21 s wall)
and found no entry of the 5488 past its bound (largest change 0.11 ps, nearest
the bound 0.18 of it); reports/step-rule-change.md gives how each table moved
from the old rule to the new one.

One session against one process a point: the goal is not met, and it stands on
the list of unmet figures. The cut model include loads in about 0.15 s, so a
process a point now costs that much more a point than the session, against
transients of 0.2 s (clkbuf_4) to 1.6 s (dfxtp_1) a point with the converged
step: the ratio cannot reach 10 while a point's transient is longer than
about 0.02 s. Before the cut, the 5 s load of every process made the ratio 35
for clkbuf_4's short transients.

## Packages

Every tool and package the work needs is on this machine or served by the
registries; nothing was replaced by a nearest substitute. The crates the
project imports are serde, serde_json and toml.

## References

The reference documents are copied unchanged into docs/references by
`scripts/copy-references.sh`; they are cited by title and section.
