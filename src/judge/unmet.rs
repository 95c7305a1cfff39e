//! The list of unmet figures: every cell, arc, path rule, report and fault the
//! issues name that is not built yet, and every arc or cell left out of a written
//! library with its measured error. It is empty only when all are built and met;
//! no release while it holds a row.

use serde::{Deserialize, Serialize};
use std::path::Path;

/// One row of the list.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Unmet {
    /// What kind of item: cell, arc, path rule, check, report, corner, model, figure, left out.
    pub what: String,
    /// The item by name.
    pub item: String,
    /// Why it stands here: not built yet, or its measured error.
    pub why: String,
}

fn row(what: &str, item: &str, why: &str) -> Unmet {
    Unmet { what: what.into(), item: item.into(), why: why.into() }
}

/// The items the issues name that are not built yet.
pub fn not_built() -> Vec<Unmet> {
    let nb = "not built yet";
    vec![
        row("cell", "sky130_fd_sc_hd__dfrtp_2", "not built yet: CLK->Q, RESET_B->Q clear arc (cell_fall, fall_transition), recovery_rising and removal_rising on RESET_B (rise_constraint), setup/hold on D, min_pulse_width"),
        row("cell", "sky130_fd_sc_hd__sdfxtp_1", "not built yet: CLK->Q, setup/hold on D, SCD, SCE, min_pulse_width"),
        row("cell", "sky130_fd_sc_hd__edfxtp_1", "not built yet: CLK->Q, setup/hold on D and DE, min_pulse_width"),
        row("cell", "sky130_fd_sc_hd__dlxtp_1", "not built yet: latch D->Q and GATE->Q, setup_falling/hold_falling on D, min_pulse_width"),
        row("cell", "sky130_fd_sc_hd__dlclkp_1", "not built yet: CLK->GCLK, clock-gating checks on GATE (setup_rising/hold_rising), min_pulse_width"),
        row("arc", "sky130_fd_sc_hd__dfxtp_1 D setup_rising/hold_rising (rise_constraint, fall_constraint)", "not built yet: needs the bisection below; until then OpenSTA times capture D with Eclat's Liberty as an unconstrained endpoint (arrival only; required time and slack come from the kit Liberty's timing alone)"),
        row("arc", "sky130_fd_sc_hd__dfxtp_1 CLK min_pulse_width", nb),
        row("check", "setup and hold on each endpoint by bisection, pass-fail and clock-to-Q pushout criteria, compared with the shipped constraint tables", nb),
        row("path rule", "drawing paths at random with a fixed seed", nb),
        row("path rule", "dropping loops", nb),
        row("path rule", "asynchronous endpoints", nb),
        row("path rule", "paths whose start cell is also the end cell", nb),
        row("path rule", "paths with a case value on a D pin", nb),
        row("path rule", "hold-side paths (hold checks correlated against ngspice)", nb),
        row("path rule", "latch time borrowing", nb),
        row("report", "one-stage and 1.5-stage reports for paths that miss", nb),
        row("report", "cells flagged when more than 10% of their table indices fail, with their errors and error histograms", nb),
        row("corner", "ss_100C_1v60", nb),
        row("figure", "one ngspice session at least 10 times faster than one process a point (the performance issue's goal)", "not met: 1.66 (clkbuf_4, 49 points) and 1.42 (dfxtp_1, 13 points), by `cargo bench --bench perf -- session-vs-process` at 30f80dc; the cut model include loads in about 0.15 s, so a process costs that much more a point than the session against 0.2 to 1.6 s of transient a point"),
        row(
            "figure",
            "CI (`.ci/run` on a fresh clone) within 15 minutes on this 8-core machine (the performance issue's goal)",
            "not met: 6367 s (106 min) at 0168b34 on a slower 8-core host (env -i, empty HOME; build 57 s, tests 1596 s, clone-path case 64 s, cases 128 s, mutants 412 s, planted faults 2013 s, main job 2097 s; a 2-worker one-cell run beside its planted-fault stage for about 28 minutes; the same code built in 24 s on the host of the next figure); 2810 s (46.8 min) at c98e329 (env -i, empty HOME, nothing else running; build 24 s, tests 736 s, clone-path case 30 s, cases of issues 33 and 36 58 s, mutants 159 s, planted faults 845 s, main job 958 s; issue 33 gave the CI spec 6 x 6 grids and 25 unseen points a cell, issue 34 a case in the planted-fault stage); 2434 s (40.6 min) at 1f78e3f (beside a 4-worker publish run throughout; build 33 s, tests 604 s, clone-path case 37 s, mutants 206 s, planted faults 616 s, main job 938 s; issue 25 gave the CI spec 6 x 5 grids and 5 unseen points a cell, issues 26 to 29 a planted fault, three mutants and the clone-path case); 1181 s (19.7 min) at ec5ef78, tests 349 s, mutants 110 s, planted faults 277 s, main job 414 s (13.3 min before issue 19's tool tests against literal decks, 20 more mutants and the tests of the file of known misses); since issue 20 the CI spec's main job alone took 773 s wall and 4440 s CPU on 6 workers at 270c094",
        ),
        row(
            "figure",
            "CI (`.ci/run` on a fresh clone) within 60 minutes on a 2-core machine (the mission's limit)",
            "not met since issue 20 (edges after a real opposite edge double each combinational point's transient; pre-driven path ports; new tool tests): at 270c094 pinned to 2 cores (taskset -c 0,1, beside a 6-worker main job for its first 30 minutes) the stages before the main job took 2187 s (build 64 s, tests 838 s, mutants 168 s, planted faults 1117 s), and the CI spec's main job costs 4440 s of CPU (773 s wall on 6 workers): more than 60 minutes in all. 2746 s at e00322a, before issue 20. Issues 25 to 30 and 33 to 36 added CI work (see the 8-core row: 46.8 min on 8 cores at c98e329, 106 min at 0168b34 on a slower host); CI was not run on 2 cores since. Issue 21 (tunings made once, the step check within a 25% budget, 45 minutes on 2 cores) ended without being built",
        ),
        row(
            "check",
            "timed_path gate end to end (issue 27): a planted fault that moves Eclat's arrival at capture D past 10% on one edge while the kit's and ngspice's stay put, caught on that edge for max and min and both edges; and a test of time_spine's loop that hands each listed library's Liberty to OpenSTA",
            "not built: the rows (timed_path_rows) and the list of libraries timed (libraries_to_time) are unit-tested, the loop between them is not; the tests' spine run uses the kit's plain netlists, 34 to 42% from Eclat's extracted library at D, so every row misses before any fault, and a path simulation on extracted netlists in the tests was not made",
        ),
        row(
            "check",
            "characterization decks' source corners and stop times clear of ngspice's own time points (issue 36: ngspice-45 aborts a transient whose breakpoint falls within about 1e-19 s after a time point it reached by whole maximum steps)",
            "not built: the direct runs at unseen points place theirs (src/sim/corners.rs) and no characterization session has aborted on the spec's grids, but the characterization decks still pass their times through `$&` (six digits) and take each point's step from transitions measured inside the session, so a future grid could meet the same abort there",
        ),
        row("model", "playback in ngspice of any model that neither OpenSTA nor Yosys reads", nb),
        row("check", "Yosys (ABC) mapping of logic written as expressions onto Eclat's library", "not built: ABC refuses a library with fewer than three combinational cell classes and the sample has two (a2bb2o_1, clkbuf_4); the Yosys check maps onto each Liberty the run writes a design written from that library's cells (src/tools/yosys/design.rs): registers for dfflibmap and its combinational cells instantiated"),
    ]
}

/// The list: what is not built, then, with a run folder, the rows of its
/// unmet.json (the known misses of its spec with the run's figures, its new
/// misses, the tests' listed misses, the figures past the goals and what it
/// did not run); without one, every row of the file of known misses `known`
/// with the figures it records. A run folder whose run did not finish (it
/// holds the RUN-INCOMPLETE mark: the run failed or was interrupted) is an
/// error, and so is one without unmet.json: a missing input is never an empty
/// list.
pub fn list(run_dir: Option<&Path>, known: &crate::judge::known::KnownFile) -> Result<Vec<Unmet>, String> {
    let mut rows = not_built();
    match run_dir {
        Some(dir) => {
            crate::results::check_run_finished(dir)?;
            let p = dir.join("unmet.json");
            let text = std::fs::read_to_string(&p).map_err(|e| format!("unmet: cannot read {}: {e}", p.display()))?;
            let left: Vec<Unmet> = serde_json::from_str(&text).map_err(|e| format!("unmet: {}: {e}", p.display()))?;
            rows.extend(left);
        }
        None => rows.extend(crate::judge::known::file_rows(known)),
    }
    Ok(rows)
}

/// Writes the list as a table to `out`; a write error (a closed pipe among
/// them) is returned, not a panic.
pub fn write(rows: &[Unmet], out: &mut impl std::io::Write) -> std::io::Result<()> {
    writeln!(out, "List of unmet figures: {} rows", rows.len())?;
    for (i, r) in rows.iter().enumerate() {
        writeln!(out, "U{:02} [{}] {}: {}", i + 1, r.what, r.item, r.why)?;
    }
    Ok(())
}

#[cfg(test)]
mod tests;
