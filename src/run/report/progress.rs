//! The report's section on the ngspice pool's progress lines: how far the
//! estimate of the time left was from the time that was actually left, at
//! shares of the pool's wall time and at its worst either way, and the
//! sessions' measured over expected lengths by class (what the estimate
//! scales by).

use crate::results::RunResult;
use crate::sim::pool::eta;
use std::fmt::Write as _;

/// The shares of the pool's wall time the table gives the estimate at.
pub const SHARES: [f64; 5] = [0.10, 0.25, 0.50, 0.75, 0.90];

/// The least share of the pool's wall time left for a line to count in the
/// largest ratios (near the end a second off is a large ratio).
pub const MIN_LEFT: f64 = 0.10;

/// A ratio for the text: two decimals, or "infinite".
fn ratio_text(r: f64) -> String {
    if r.is_finite() { format!("{r:.2}") } else { "infinite".to_string() }
}

/// The section; it says so when the pool did not run or gave no estimate.
pub fn progress_section(res: &RunResult) -> String {
    let mut s = String::from("\n## Progress estimate (the ngspice pool's time left)\n\n");
    let Some(p) = &res.pool_progress else {
        s.push_str("The ngspice pool did not run.\n\n");
        return s;
    };
    let _ = writeln!(
        s,
        "The pool ran {} sessions on {} workers in {:.1} s wall. Each session's end printed an estimate of the time left: the rest of the schedule played out (the running sessions' expected lengths less the time each had run, then the queue in start order onto the first worker free), each expected length scaled by measured over expected of the ended sessions of its class (while its class had none, of its family, the classes of the same first word, else of every ended session, in units weighted by each class's prior weight, src/sim/cost.rs CLASS_WEIGHTS, times its own). {} lines gave one.\n",
        p.sessions,
        p.workers,
        p.wall_s,
        p.estimates.len()
    );
    if p.estimates.is_empty() || p.wall_s <= 0.0 {
        s.push_str("No estimate to judge.\n\n");
        return s;
    }
    s.push_str("The estimate against the time actually left (the last line printed at or before each share of the wall time):\n\n");
    s.push_str("| share of wall time | line at | said left | actually left | said / actual |\n|---|---|---|---|---|\n");
    for (f, row) in SHARES.iter().zip(eta::error_rows(&p.estimates, p.wall_s, &SHARES)) {
        match row {
            Some(r) => {
                let _ = writeln!(s, "| {:.0}% | {:.1} s | {:.0} s | {:.0} s | {} |", 100.0 * f, r.elapsed_s, r.estimate_s, r.actual_s, ratio_text(r.ratio()));
            }
            None => {
                let _ = writeln!(s, "| {:.0}% | no line yet | | | |", 100.0 * f);
            }
        }
    }
    match eta::largest_ratios(&p.estimates, p.wall_s, MIN_LEFT) {
        Some(((over, at_o), (under, at_u))) => {
            let _ = writeln!(
                s,
                "\nLargest ratio over the lines printed while at least {:.0}% of the wall time was left: {} times too high (at {:.1} s), {} times too low (at {:.1} s); a ratio below 1 is no error that way.\n",
                100.0 * MIN_LEFT,
                ratio_text(over),
                at_o,
                ratio_text(under),
                at_u
            );
        }
        None => {
            let _ = writeln!(s, "\nNo line was printed while at least {:.0}% of the wall time was left.\n", 100.0 * MIN_LEFT);
        }
    }
    let (secs, cost): (f64, f64) = p.classes.iter().fold((0.0, 0.0), |(a, b), c| (a + c.seconds, b + c.cost));
    if !p.classes.is_empty() && cost > 0.0 {
        let overall = secs / cost;
        s.push_str("Sessions by class: measured wall time over expected length (devices times time points at the maximum step, src/sim/cost.rs), against the ratio over every session:\n\n");
        s.push_str("| class | sessions | wall s | expected (1e6 units) | s per 1e6 units | against all |\n|---|---|---|---|---|---|\n");
        for c in &p.classes {
            let (r, rel) = if c.cost > 0.0 { (format!("{:.2}", 1e6 * c.seconds / c.cost), format!("{:.2}", c.seconds / c.cost / overall)) } else { ("no length".into(), String::new()) };
            let _ = writeln!(s, "| {} | {} | {:.1} | {:.2} | {r} | {rel} |", if c.class.is_empty() { "(none)" } else { &c.class }, c.sessions, c.seconds, c.cost / 1e6);
        }
        let _ = writeln!(s, "| every class | {} | {secs:.1} | {:.2} | {:.2} | 1.00 |\n", p.classes.iter().map(|c| c.sessions).sum::<usize>(), cost / 1e6, 1e6 * overall);
    }
    s
}

#[cfg(test)]
mod tests;
