//! The pure parts of the benchmarks (benches/perf.rs, run as `cargo bench
//! --bench perf -- <name>`; benches/README.md lists the names): the lines the
//! `per-point` bench adds to a characterization deck to read ngspice's own
//! clocks, the reader of what those lines print, the figures and goals, the
//! parallel-efficiency arithmetic, the stage rows of a run's result.json and
//! the markdown tables. Nothing here runs a tool or reads a clock; a figure is
//! never a pass or fail of a test, only a line with its goal beside it.
//!
//! What ngspice 45 prints (measured with `ngspice -b DECK -o LOG`; the lines go
//! to the log): `rusage trantime` prints `Transient analysis time = X` (s), the
//! sum over every transient the session has run so far (it is not reset by
//! `destroy all`); `rusage totalcputime` prints `Total elapsed time (seconds) =
//! X` (wall time since the session started, to the millisecond).

use crate::sim::ngspice::Record;
use std::collections::BTreeSet;

/// The ngspice command that prints the session's elapsed wall time.
pub const ELAPSED_CMD: &str = "rusage totalcputime";
/// The ngspice command that prints the transient analysis time summed over
/// the session's runs so far.
pub const TRANTIME_CMD: &str = "rusage trantime";
/// The start of the line [`ELAPSED_CMD`] prints, before the number.
pub const ELAPSED_PREFIX: &str = "Total elapsed time (seconds) =";
/// The start of the line [`TRANTIME_CMD`] prints, before the number.
pub const TRANTIME_PREFIX: &str = "Transient analysis time =";

/// Where the `.control` block of a deck is and its lines, by index into the
/// deck's lines.
struct ControlBlock {
    /// The `.control` line.
    start: usize,
    /// The `tran` command lines inside the block.
    trans: Vec<usize>,
    /// The one `quit` line inside the block.
    quit: usize,
}

/// The first word of a line, lower case.
fn first_word(line: &str) -> String {
    line.split_whitespace().next().unwrap_or("").to_ascii_lowercase()
}

/// Finds the one `.control` ... `.endc` block of a deck, its `tran` lines (at
/// least one) and its one `quit` line; anything else is an error naming what
/// is missing or repeated.
fn control_block(lines: &[&str]) -> Result<ControlBlock, String> {
    let starts: Vec<usize> = (0..lines.len()).filter(|&i| first_word(lines[i]) == ".control").collect();
    let ends: Vec<usize> = (0..lines.len()).filter(|&i| first_word(lines[i]) == ".endc").collect();
    let (start, end) = match (starts.as_slice(), ends.as_slice()) {
        ([s], [e]) if s < e => (*s, *e),
        _ => return Err(format!("deck: {} .control and {} .endc lines, not one block", starts.len(), ends.len())),
    };
    let trans: Vec<usize> = (start + 1..end).filter(|&i| first_word(lines[i]) == "tran").collect();
    if trans.is_empty() {
        return Err("deck: no tran line in the .control block".into());
    }
    let quits: Vec<usize> = (start + 1..end).filter(|&i| lines[i].trim().eq_ignore_ascii_case("quit")).collect();
    let [quit] = quits.as_slice() else {
        return Err(format!("deck: {} quit lines in the .control block, not one", quits.len()));
    };
    Ok(ControlBlock { start, trans, quit: *quit })
}

/// The leading white space of a line.
fn indent(line: &str) -> &str {
    &line[..line.len() - line.trim_start().len()]
}

/// A characterization deck as written by the product with ngspice's clocks
/// read inside the session and nothing else changed: [`ELAPSED_CMD`] right
/// after `.control` (the session's start: process, models and netlist loaded)
/// and right before `quit` (its end), and [`TRANTIME_CMD`] after every `tran`
/// line. A deck without one `.control` block, a `tran` line in it or one
/// `quit` is an error.
pub fn instrument_deck(deck: &str) -> Result<String, String> {
    let lines: Vec<&str> = deck.lines().collect();
    let b = control_block(&lines)?;
    let mut out = String::with_capacity(deck.len() + 64 * (b.trans.len() + 2));
    for (i, l) in lines.iter().enumerate() {
        if i == b.quit {
            out.push_str(&format!("{}{ELAPSED_CMD}\n", indent(l)));
        }
        out.push_str(l);
        out.push('\n');
        if i == b.start {
            out.push_str(&format!("{ELAPSED_CMD}\n"));
        }
        if b.trans.contains(&i) {
            out.push_str(&format!("{}{TRANTIME_CMD}\n", indent(l)));
        }
    }
    Ok(out)
}

/// The deck of a session of zero points: the product's deck with `quit` right
/// after `.control`, so that the session starts, reads the models and the
/// netlist, and ends (the session's fixed cost). A deck without one
/// `.control` block holding a `tran` line and one `quit` is an error.
pub fn zero_point_deck(deck: &str) -> Result<String, String> {
    let lines: Vec<&str> = deck.lines().collect();
    let b = control_block(&lines)?;
    let mut out = String::with_capacity(deck.len() + 8);
    for (i, l) in lines.iter().enumerate() {
        out.push_str(l);
        out.push('\n');
        if i == b.start {
            out.push_str("quit\n");
        }
    }
    Ok(out)
}

/// What ngspice's own clocks said in an instrumented session (see
/// [`instrument_deck`]), in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SessionClock {
    /// Elapsed time at the start of the `.control` block: the session's
    /// start-up, model and netlist load.
    pub start_s: f64,
    /// Elapsed time before `quit`.
    pub end_s: f64,
    /// Transient analysis time summed over the session's runs.
    pub tran_s: f64,
    /// Transient runs (one `Transient analysis time` line each).
    pub runs: usize,
}

/// The number after `prefix` on a log line; a line that does not start with
/// it is None, a number that does not parse, is not finite or is negative an
/// error naming the log line.
fn prefixed_value(line: &str, prefix: &str, lineno: usize) -> Result<Option<f64>, String> {
    let Some(rest) = line.trim_start().strip_prefix(prefix) else {
        return Ok(None);
    };
    let x: f64 = rest.trim().parse().map_err(|_| format!("ngspice log line {lineno}: {:?} holds no number after {prefix:?}", line.trim()))?;
    if !(x.is_finite() && x >= 0.0) {
        return Err(format!("ngspice log line {lineno}: {x} after {prefix:?} is not a time"));
    }
    Ok(Some(x))
}

/// Reads the clocks of an instrumented session's log: exactly two elapsed
/// lines (start, end; end not before start) and at least one transient line,
/// the values never decreasing (ngspice sums over the session). The sum is the
/// last transient value. Anything else is an error naming what was found.
pub fn parse_session_log(log: &str) -> Result<SessionClock, String> {
    let mut elapsed = Vec::new();
    let mut trans: Vec<f64> = Vec::new();
    for (i, l) in log.lines().enumerate() {
        if let Some(x) = prefixed_value(l, ELAPSED_PREFIX, i + 1)? {
            elapsed.push(x);
        }
        if let Some(x) = prefixed_value(l, TRANTIME_PREFIX, i + 1)? {
            if let Some(&last) = trans.last() && x < last {
                return Err(format!("ngspice log line {}: transient analysis time {x} s below the one before ({last} s): not a sum over the session", i + 1));
            }
            trans.push(x);
        }
    }
    let [start_s, end_s] = elapsed.as_slice() else {
        return Err(format!("ngspice log: {} lines {ELAPSED_PREFIX:?}, not two (start and end of the session)", elapsed.len()));
    };
    if end_s < start_s {
        return Err(format!("ngspice log: elapsed time at the end ({end_s} s) before the start ({start_s} s)"));
    }
    let tran_s = *trans.last().ok_or_else(|| format!("ngspice log: no line {TRANTIME_PREFIX:?}"))?;
    Ok(SessionClock { start_s: *start_s, end_s: *end_s, tran_s, runs: trans.len() })
}

/// The points a session's results cover: the distinct `pt` values of its
/// records (a record without `pt` is an error).
pub fn session_points(records: &[Record]) -> Result<usize, String> {
    let mut seen = BTreeSet::new();
    for r in records {
        let k = r.get("pt", "session results")?;
        seen.insert(k.to_bits());
    }
    Ok(seen.len())
}

/// The grid of a cell in the product's order: each slew (ns) with each load
/// (pF), slews outer.
pub fn grid_points(slews: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    slews.iter().flat_map(|s| loads.iter().map(move |l| (*s, *l))).collect()
}

/// Every `k`-th point, the first included; `k` of 0 or no points is an error.
pub fn every_kth(points: &[(f64, f64)], k: usize) -> Result<Vec<(f64, f64)>, String> {
    if k == 0 {
        return Err("stride 0: give a stride of at least 1".into());
    }
    if points.is_empty() {
        return Err("no points to pick from".into());
    }
    Ok(points.iter().step_by(k).copied().collect())
}

/// Per-point cost over the bare transient time, minus 1, in percent: 0 when
/// the session spends all its time in transient analysis. A bare time that is
/// not positive, or a cost that is not a time, is an error.
pub fn overhead_pct(cost_s: f64, bare_s: f64) -> Result<f64, String> {
    if !(bare_s > 0.0 && bare_s.is_finite()) {
        return Err(format!("bare transient time {bare_s} s is not a positive time"));
    }
    if !cost_s.is_finite() {
        return Err(format!("per-point cost {cost_s} s is not a time"));
    }
    Ok((cost_s / bare_s - 1.0) * 100.0)
}

/// The figures of one cell's `per-point` bench, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PerPoint {
    /// Points in the session.
    pub points: usize,
    /// The instrumented session's clocks.
    pub clock: SessionClock,
    /// Wall time of the product's session (characterize_points, one worker).
    pub product_wall_s: f64,
    /// Wall time of the session of zero points.
    pub zero_wall_s: f64,
}

impl PerPoint {
    /// The instrumented session's cost a point: its elapsed time from the
    /// start of `.control` to `quit`, over the points.
    pub fn cost_s(&self) -> f64 {
        (self.clock.end_s - self.clock.start_s) / self.points as f64
    }
    /// The bare transient time a point: transient analysis time over the points.
    pub fn bare_s(&self) -> f64 {
        self.clock.tran_s / self.points as f64
    }
    /// The product session's cost a point: its wall time less the zero-point
    /// session's, over the points.
    pub fn product_cost_s(&self) -> f64 {
        (self.product_wall_s - self.zero_wall_s) / self.points as f64
    }
}

/// A figure's goal: a limit the value must stay at or below (`at_least`
/// false) or at or above.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Goal {
    /// What is measured, with its unit.
    pub what: &'static str,
    /// The limit.
    pub limit: f64,
    /// True when the value must be at least the limit.
    pub at_least: bool,
}

/// Per-point cost over the bare transient time (percent): the project's goal.
pub const PER_POINT_GOAL: Goal = Goal { what: "per-point cost over bare transient time, %", limit: 25.0, at_least: false };
/// Per-point cost over the bare transient time (percent): the project's aim.
pub const PER_POINT_AIM: Goal = Goal { what: "per-point cost over bare transient time (aim), %", limit: 5.0, at_least: false };
/// Parallel efficiency at 8 workers.
pub const EFFICIENCY_GOAL: Goal = Goal { what: "parallel efficiency at 8 workers", limit: 0.8, at_least: true };
/// The workers the efficiency goal is set at.
pub const EFFICIENCY_GOAL_WORKERS: usize = 8;
/// One process a point over one session, wall time ratio.
pub const SESSION_GOAL: Goal = Goal { what: "one process a point over one session, wall ratio", limit: 10.0, at_least: true };

impl Goal {
    /// True when `value` meets the goal (a value that is not a number never does).
    pub fn met(&self, value: f64) -> bool {
        if value.is_nan() {
            return false;
        }
        if self.at_least { value >= self.limit } else { value <= self.limit }
    }
    /// `<what> <value> (goal at most|at least <limit>): met|not met`.
    pub fn line(&self, value: f64) -> String {
        let how = if self.at_least { "at least" } else { "at most" };
        let verdict = if self.met(value) { "met" } else { "not met" };
        format!("{} {} (goal {how} {}): {verdict}", self.what, fmt_num(value), fmt_num(self.limit))
    }
}

/// A number to 3 significant places at most (plain decimals, no exponent for
/// the sizes the benches print).
pub fn fmt_num(x: f64) -> String {
    if !x.is_finite() {
        return format!("{x}");
    }
    let a = x.abs();
    let places = if a >= 100.0 { 1 } else if a >= 1.0 { 2 } else if a >= 0.01 { 4 } else { 6 };
    format!("{x:.places$}")
}

/// Speedup T(1) / T(n); times that are not positive are an error.
pub fn speedup(t1: f64, tn: f64) -> Result<f64, String> {
    if !(t1 > 0.0 && tn > 0.0 && t1.is_finite() && tn.is_finite()) {
        return Err(format!("speedup of wall times {t1} s and {tn} s: both must be positive"));
    }
    Ok(t1 / tn)
}

/// Parallel efficiency E(n) = T(1) / (n T(n)); 0 workers or times that are
/// not positive are an error.
pub fn efficiency(t1: f64, n: usize, tn: f64) -> Result<f64, String> {
    if n == 0 {
        return Err("efficiency at 0 workers".into());
    }
    Ok(speedup(t1, tn)? / n as f64)
}

/// The median of a list (the mean of the middle two for an even count); an
/// empty list or a value that is not a number is an error.
pub fn median(xs: &[f64]) -> Result<f64, String> {
    if xs.is_empty() {
        return Err("median of no values".into());
    }
    if xs.iter().any(|x| x.is_nan()) {
        return Err(format!("median of {xs:?}: a value is not a number"));
    }
    let mut v = xs.to_vec();
    v.sort_by(|a, b| a.total_cmp(b));
    let m = v.len() / 2;
    Ok(if v.len() % 2 == 1 { v[m] } else { (v[m - 1] + v[m]) / 2.0 })
}

/// The order of repetition `rep` (0-based) of paired runs: the list as given
/// on even repetitions, reversed on odd ones, so that each item runs early as
/// often as late.
pub fn paired_order<T: Clone>(items: &[T], rep: usize) -> Vec<T> {
    let mut v = items.to_vec();
    if rep % 2 == 1 {
        v.reverse();
    }
    v
}

/// One stage of a run: its name, wall and CPU seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct StageRow {
    /// Stage name as the run printed it.
    pub name: String,
    /// Wall time, s.
    pub wall_s: f64,
    /// CPU time of the run's process and the tools it ran, s.
    pub cpu_s: f64,
}

/// The two stage lists of a run's result.json.
#[derive(serde::Deserialize)]
struct StageLists {
    stage_seconds: Vec<(String, f64)>,
    stage_cpu_seconds: Vec<(String, Option<f64>)>,
}

/// The stages of a run's result.json (`stage_seconds` and `stage_cpu_seconds`,
/// the same names in the same order). A missing list, a stage without a CPU
/// time, lists that differ in length or names, or no stage at all is an error.
pub fn stage_rows(result_json: &str) -> Result<Vec<StageRow>, String> {
    let l: StageLists = serde_json::from_str(result_json).map_err(|e| format!("result.json: {e}"))?;
    if l.stage_seconds.is_empty() {
        return Err("result.json: no stage in stage_seconds".into());
    }
    if l.stage_seconds.len() != l.stage_cpu_seconds.len() {
        return Err(format!("result.json: {} stages in stage_seconds, {} in stage_cpu_seconds", l.stage_seconds.len(), l.stage_cpu_seconds.len()));
    }
    let mut rows = Vec::new();
    for ((name, wall), (cpu_name, cpu)) in l.stage_seconds.into_iter().zip(l.stage_cpu_seconds) {
        if name != cpu_name {
            return Err(format!("result.json: stage {name:?} has the CPU time of stage {cpu_name:?}"));
        }
        let cpu_s = cpu.ok_or_else(|| format!("result.json: stage {name:?} has no CPU time (/proc not read)"))?;
        rows.push(StageRow { name, wall_s: wall, cpu_s });
    }
    Ok(rows)
}

/// Sums of the stages' wall and CPU seconds.
pub fn stage_totals(rows: &[StageRow]) -> (f64, f64) {
    rows.iter().fold((0.0, 0.0), |(w, c), r| (w + r.wall_s, c + r.cpu_s))
}

/// The shortest wall time (s) whose CPU/wall a table gives: CPU is counted in
/// ticks of 10 ms, so a shorter stage's ratio says little.
pub const MIN_WALL_FOR_RATIO_S: f64 = 0.1;

/// CPU/wall to two places for a table, or `-` for a wall time under
/// [`MIN_WALL_FOR_RATIO_S`].
pub fn ratio_text(cpu_s: f64, wall_s: f64) -> String {
    if wall_s.is_nan() || wall_s < MIN_WALL_FOR_RATIO_S {
        return "-".into();
    }
    format!("{:.2}", cpu_s / wall_s)
}

/// A markdown table; a row whose cell count is not the header's is an error.
/// A `|` inside a cell is written `\|`.
pub fn markdown_table(headers: &[&str], rows: &[Vec<String>]) -> Result<String, String> {
    if headers.is_empty() {
        return Err("a table without columns".into());
    }
    let esc = |s: &str| s.replace('|', "\\|");
    let mut out = format!("| {} |\n", headers.iter().map(|h| esc(h)).collect::<Vec<_>>().join(" | "));
    out.push_str(&format!("|{}\n", "---|".repeat(headers.len())));
    for (i, r) in rows.iter().enumerate() {
        if r.len() != headers.len() {
            return Err(format!("table row {} has {} cells for {} columns", i + 1, r.len(), headers.len()));
        }
        out.push_str(&format!("| {} |\n", r.iter().map(|c| esc(c)).collect::<Vec<_>>().join(" | ")));
    }
    Ok(out)
}

/// What made a bench's figures, for the top of its output.
#[derive(Debug, Clone, PartialEq)]
pub struct Made {
    /// The bench's command line.
    pub command: String,
    /// The commit (and whether the tree had uncommitted changes).
    pub commit: String,
    /// The main job's `eclat --version`, when the bench ran it.
    pub eclat_version: Option<String>,
    /// Worker counts of the bench's runs.
    pub workers: String,
    /// Processors this process may use (what `nproc` prints).
    pub nproc: usize,
    /// Start time, UTC.
    pub started: String,
}

/// The lines heading a bench's output: a title, then one line each for the
/// command, the commit, the main job's version, the workers, the machine's
/// processor count and the start time.
pub fn header(title: &str, m: &Made) -> String {
    let mut s = format!("# Eclat bench: {title}\n\n");
    s.push_str(&format!("- command: `{}`\n", m.command));
    s.push_str(&format!("- commit: {}\n", m.commit));
    if let Some(v) = &m.eclat_version {
        s.push_str(&format!("- main job: {v}\n"));
    }
    s.push_str(&format!("- workers: {}\n", m.workers));
    s.push_str(&format!("- nproc: {}\n", m.nproc));
    s.push_str(&format!("- started: {} UTC\n\n", m.started));
    s
}

#[cfg(test)]
mod tests;
