# Benchmarks

`benches/perf.rs` is a program of its own (a Cargo bench target with
`harness = false`), not a timed test: it prints figures with each goal beside
them (met / not met) and never passes or fails on a time. A bench that cannot
run (a tool, file or number missing, a run that stopped with an error) ends with
exit code 1 and an error naming what failed; a wrong command line with exit
code 2.

    cargo bench --bench perf -- <name> [options]

Each bench prints what it ran (its command line, the commit it was built from
and whether the tree had uncommitted changes, `eclat --version` of the main job
when it ran it, the worker count, the processors this process may use as
`nproc` counts them, the start time) and its figures, and writes the same text
to `<out>/<name>.md` (`--out DIR`, default `runs/bench`, which git ignores).
Run folders, decks and logs stay under `<out>/<name>/`. `--spec FILE` reads
another specification (default: the embedded spec/eclat.toml).

The pure parts (the lines added to a deck, the reader of ngspice's clock
lines, the arithmetic, the tables, the goals) are in `src/bench.rs` with their
unit tests in `src/bench/tests.rs`.

## The benches

| name | what it runs | figures |
|---|---|---|
| `stages` | the main job binary once: `eclat run --out <out>/stages/wN --workers N` (`--workers N`, default 2; `--exe PATH`, default the binary cargo built beside the bench, target/release/eclat) | each stage's wall and CPU seconds from the run's result.json (`stage_seconds`, `stage_cpu_seconds`: the run's process and the tools it ran), their sums, CPU/wall (given for stages of at least 0.1 s: CPU is counted in 10 ms ticks); the process's own wall and CPU as the bench read them |
| `scaling` | the main job at each worker count of `--workers-list` (default 1,2,4,8; it must hold 1), each in its own folder `<out>/scaling/wN-rR`; `--reps R` repetitions (default 1), the order reversed on every other repetition | per worker count (medians over the repetitions): wall, speedup T(1)/T(N), parallel efficiency E(N) = T(1)/(N T(N)), CPU and CPU/wall; every run in the order it ran |
| `per-point` | per cell: (1) the product's session: `characterize_points` over the cell's points with one worker; (2) the deck that session wrote, re-run with `rusage totalcputime` at the start of `.control` and before `quit` and `rusage trantime` after each `tran` line, nothing else changed; (3) the same deck quitting at the start of `.control` (a session of zero points) | points, transient runs (every step attempt), RES records; load time (ngspice's elapsed time at the start of `.control`) and the zero-point session's wall; in-session cost a point (ngspice's elapsed time from the start of `.control` to `quit`, over the points) against the bare transient time a point (ngspice's transient analysis time summed over every run of the session, over the points) and the overhead in %; the product session's wall and its cost a point (its wall less the zero-point session's, over the points) |
| `session-vs-process` | per cell, the same points (a) in one session (`characterize_points` over them all, one worker) and (b) in one ngspice process a point (`characterize_points` over each point alone, one after another on one thread); `--reps R` repetitions, the order reversed on every other one | wall and CPU of each, process over session (wall ratio) |

`per-point` and `session-vs-process` take `--cells A,B` (full names or the part
after `__`; default `clkbuf_4,dfxtp_1`: one cell of each kind whose arc runs in
one session), `--stride K` (every K-th point of the cell's grid in the
product's order, slews outer; default 1 for a combinational cell, 49 points,
and 4 for a flop, 13 points, the most one flop session holds), `--kind
extracted|plain` (default: the spec's first netlist kind) and `--reps R`. They
make the netlists (`eclat::sim::netlists::prepare`) and the model include
(`eclat::sim::models::cut`) under `<out>/<name>/` first, as the main job does.
A cell whose arcs the product runs in more than one session (a2bb2o_1: four
inputs with three sensitizing side states each, twelve sessions) or a flop with
more than 13 points is refused with an error naming it before anything runs; a
product session that still gives more than one arc run is an error after it.

What ngspice 45 prints, measured before these benches were written (`ngspice -b
DECK -o LOG`, the lines go to the log): `rusage trantime` prints `Transient
analysis time = X`, the sum over every transient the session has run (not reset
by `destroy all`); `rusage totalcputime` prints `Total elapsed time (seconds) =
X`, the wall time since the session started, to the millisecond. The bench
reads the last transient line as the session's sum and refuses a log where the
value falls, where there are not exactly two elapsed lines, or where a number
does not parse.

## Goals (the project's)

| figure | goal | bench |
|---|---|---|
| per-point cost over the bare transient time (in-session) | at most 25 % (aim 5 %) | `per-point` |
| parallel efficiency at 8 workers | at least 0.8 | `scaling` |
| one process a point over one session, wall ratio | at least 10 | `session-vs-process` |

The `per-point` goals are judged on the in-session figure, whose start and end
are read by ngspice's clock inside the one session. The product session's cost
a point is the difference of two processes, each with its own model load, so
the load's spread from run to run falls on it; it is printed beside, as a check
on the product's own session.

## Commands for the final figures

After a build of the tree to be measured (`cargo build --release`), on a
machine with nothing else running:

    cargo bench --bench perf -- stages --workers 8
    cargo bench --bench perf -- scaling --workers-list 1,2,4,8 --reps 2
    cargo bench --bench perf -- per-point --reps 3
    cargo bench --bench perf -- session-vs-process

`scaling` at 1 worker runs the whole main job on one thread (several minutes a
run); `session-vs-process` starts one ngspice process for each of the 49 + 13
points.

## Figures on this machine (before the cut-down model include)

Made at commit 03082c311b39 (the bench's first commit, on main e418ae2: the
model include is still the full library, about 5 s a session load), on the
8-core machine shared with other jobs (other ngspice runs were going on), one
run each but `per-point` (3 repetitions):

| bench | command | figures |
|---|---|---|
| per-point | `cargo bench --bench perf -- per-point --reps 3` | clkbuf_4, 49 points, 72 transient runs: 49.1 ms a point in the session against 45.4 ms bare transient, +7.9 % (goal 25 %: met; aim 5 %: not met); dfxtp_1, 13 points, 22 runs: 552.3 ms against 545.5 ms, +1.2 % (met; aim met); load (ngspice's elapsed time at .control, median of 3) 5.21 s in clkbuf_4's sessions, 6.04 s in dfxtp_1's |
| session-vs-process | `cargo bench --bench perf -- session-vs-process` | clkbuf_4, 49 points: 7.31 s one session, 257.33 s one process a point, ratio 35.18 (goal 10: met); dfxtp_1, 13 points: 11.96 s, 71.15 s, ratio 5.95 (not met) |
| stages | `cargo bench --bench perf -- stages --workers 2` | whole run 285.6 s wall, 563.8 s CPU, CPU/wall 1.97; the ngspice pool 282.6 s wall, 560.8 s CPU (1.98); every other stage under 2 s |

`scaling` was not run there (the machine was shared).

## Figures on this machine (the cut model include, the converged step)

Made at commit 30f80dc, each bench pinned to two cores (`taskset -c 6,7`) while
other runs used the other cores (the 2-core CI and `scaling` at 1 to 4
workers), so `nproc` printed 2:

| bench | command | figures |
|---|---|---|
| per-point | `perf per-point --reps 3 --out runs/bench` | clkbuf_4, 49 points, 49 transient runs (no repeat): 214.0 ms a point in the session against 210.9 ms bare transient, +1.5 % (goal 25 %: met; aim 5 %: met); dfxtp_1, 13 points, 13 runs: 1577.2 ms against 1571.5 ms, +0.4 % (met; aim met); load 0.14 s and 0.15 s; the product session's own cost a point +17.0 % and +2.4 % (medians; the difference of two processes, from -30.8 % to +36.9 % over the three clkbuf_4 repetitions) |
| session-vs-process | `perf session-vs-process --out runs/bench` | clkbuf_4, 49 points: 11.86 s one session, 19.71 s one process a point, ratio 1.66 (goal 10: not met); dfxtp_1, 13 points: 22.21 s, 31.54 s, ratio 1.42 (not met) |
| scaling | `cargo bench --bench perf -- scaling --workers-list 1,2,4,8 --reps 1` at a850bdd, nothing else running (nproc 8) | wall 1369.0 s (1 worker), 740.3 s (2), 364.4 s (4), 191.2 s (8); efficiency 0.92, 0.94, 0.90 (goal at 8 workers 0.8: met); CPU 1368.5, 1477.0, 1448.2, 1504.8 s |
