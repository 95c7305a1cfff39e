//! What a run found, as plain data: the gate rows with where each was judged,
//! the per-kind library results, the path results, the checks that ran, what
//! the run did not run, the command that made it and the stage times. The run
//! writes it (result.json) and the report reads it; neither imports the other.
//! Also the mark a run folder holds while its run has not finished, which the
//! run writes and `eclat unmet` and publishing read.

use crate::judge::correlate::StageRow;
use crate::judge::gate::GateRow;
use crate::judge::step::GroupChange;
use crate::judge::unmet::Unmet;
use crate::model::Edge;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The file a run folder holds from the start of a run until every stage it
/// was asked to run has run: it names the command, commit and start time. A
/// folder that holds it is the trace of a run that failed or was interrupted,
/// and its other files are not a result.
pub const RUN_INCOMPLETE: &str = "RUN-INCOMPLETE";

/// Ok when `dir` is a folder without the [`RUN_INCOMPLETE`] mark; an error
/// naming the mark's content when the run in it did not finish, or when the
/// folder is missing or cannot be read.
pub fn check_run_finished(dir: &Path) -> Result<(), String> {
    if !dir.is_dir() {
        return Err(format!("run folder {} does not exist", dir.display()));
    }
    let mark = dir.join(RUN_INCOMPLETE);
    match std::fs::read_to_string(&mark) {
        Ok(text) => Err(format!(
            "the run in {} did not finish (it failed or was interrupted; {} says: {}): its files are not a result",
            dir.display(),
            RUN_INCOMPLETE,
            text.trim().replace('\n', "; ")
        )),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Ok(()),
        Err(e) => Err(format!("cannot read {}: {e}", mark.display())),
    }
}

/// The command and commit that made a run, and the environment overrides in
/// force.
#[derive(Debug, Default, Clone, PartialEq, Serialize, Deserialize)]
pub struct Provenance {
    /// The command as run: the binary's path and its arguments.
    pub command: String,
    /// The commit the binary was built from (`git rev-parse --short=12 HEAD`
    /// at build time), or "unknown".
    pub commit: String,
    /// True when the source tree had uncommitted changes to tracked files
    /// (or git could not say).
    pub uncommitted: bool,
    /// ECLAT_<TOOL> and ECLAT_TEMPLATES settings in force, as NAME=VALUE.
    pub overrides: Vec<String>,
    /// Start time, UTC (YYYY-MM-DD hh:mm:ss).
    pub started: String,
}

impl Provenance {
    /// One line: the command in backquotes, the commit and whether the tree
    /// had uncommitted changes.
    pub fn line(&self) -> String {
        format!(
            "`{}` at commit {}{}",
            self.command,
            self.commit,
            if self.uncommitted { " (with uncommitted changes)" } else { "" }
        )
    }
}

/// Where a gate row was judged: on the models in memory (to choose what is
/// written) or on the models read back from the written files.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Judged {
    /// Models in memory, before writing.
    Select,
    /// Models read back from the written Liberty, and the path.
    Written,
}

/// A gate row with where it was judged.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct JudgedRow {
    /// Where.
    pub judged: Judged,
    /// The row.
    #[serde(flatten)]
    pub row: GateRow,
}

/// Everything a run found, for the report.
#[derive(Debug, Default, Clone, Serialize, Deserialize)]
pub struct RunResult {
    /// Gate rows.
    pub gates: Vec<JudgedRow>,
    /// Rows for the list of unmet figures (left out of a written library).
    pub left_out: Vec<Unmet>,
    /// Other checks that passed, one line each (OpenSTA reads, Yosys, LVS, ...).
    pub checks: Vec<String>,
    /// Per-kind library results.
    pub libraries: Vec<LibraryResult>,
    /// Path results, when the path ran.
    pub path: Option<PathResult>,
    /// Stage wall times (name, seconds).
    pub stage_seconds: Vec<(String, f64)>,
    /// Stage CPU times (name, seconds of this process and the tools it ran;
    /// None where /proc could not be read).
    #[serde(default)]
    pub stage_cpu_seconds: Vec<(String, Option<f64>)>,
    /// The command and commit that made the run.
    pub provenance: Provenance,
    /// Stages and gates the run was not asked to run (`--no-path`, `--cells`,
    /// `--kinds`), one line each; a run with any is partial.
    pub not_run: Vec<String>,
    /// ABC's warnings in the Yosys mapping check, as Yosys printed them, for
    /// each library mapped (library name, warnings; in the order mapped);
    /// None when the check did not run.
    pub abc_warnings: Option<Vec<(String, Vec<String>)>>,
    /// The step check of each netlist kind run.
    #[serde(default)]
    pub step_checks: Vec<StepCheck>,
    /// Busy time of the run's one ngspice pool, the run's own sessions and the
    /// step check's apart; None when the pool did not run.
    #[serde(default)]
    pub pool_busy: Option<PoolBusy>,
    /// Every characterization's tables against the kit's (gated kinds and
    /// comparisons), per arc and table.
    #[serde(default)]
    pub kit_compare: Vec<KitCompare>,
    /// Figures past the project's goals (spec `[goals]`): rows of the list of
    /// unmet figures; no gate.
    #[serde(default)]
    pub goals_missed: Vec<Unmet>,
    /// The gate-shaped input of each gated kind: its tunings and how near the
    /// pins' measured slews came to their targets (empty in the ramp mode).
    #[serde(default)]
    pub drive: Vec<DriveSummary>,
    /// The stress parameters of every extracted device of each cell: measured
    /// from the layout beside the kit CDL's (empty when no extracted kind with
    /// stress parameters ran).
    #[serde(default)]
    pub stress: Vec<crate::sim::stress::CellStress>,
    /// The file of known misses judged on the run's select-step rows; None
    /// when the run stopped before its gates.
    #[serde(default)]
    pub known: Option<crate::judge::known::KnownVerdict>,
    /// The ngspice pool's progress lines (the estimate of the time left each
    /// gave) and its sessions' measured and expected lengths by class; None
    /// when the pool did not start.
    #[serde(default)]
    pub pool_progress: Option<PoolProgress>,
}

/// What a pool's progress lines said and what its sessions took: for the
/// report's table of the estimate's error.
#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
pub struct PoolProgress {
    /// Sessions in the pool.
    pub sessions: usize,
    /// Workers.
    pub workers: usize,
    /// Wall time from the pool's start to its last session's end, s (0 while
    /// it runs).
    pub wall_s: f64,
    /// Every line that gave an estimate of the time left, in the order
    /// printed.
    pub estimates: Vec<EtaLine>,
    /// The ended sessions by class: count, wall time and expected length.
    pub classes: Vec<ClassTime>,
}

/// One progress line's estimate.
#[derive(Debug, Clone, Copy, Default, PartialEq, Serialize, Deserialize)]
pub struct EtaLine {
    /// Wall time since the pool's start when the line was printed, s.
    pub elapsed_s: f64,
    /// The time left it gave, s.
    pub left_s: f64,
}

/// The ended sessions of one class of a pool (see
/// [`crate::sim::pool::Task::class`]).
#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
pub struct ClassTime {
    /// The class.
    pub class: String,
    /// Sessions ended.
    pub sessions: usize,
    /// Their wall times summed, s.
    pub seconds: f64,
    /// Their expected lengths summed (the unit of [`crate::sim::cost`]).
    pub cost: f64,
}

/// Points and transient runs of one session kind of a netlist kind's
/// characterization: a point runs once, and again (a repeat) while its step
/// breaks the rule.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct RunCount {
    /// Session kind ("combinational", "flop", "capacitance").
    pub session: String,
    /// Points (pins, for capacitance sessions).
    pub points: usize,
    /// Transient runs at the rule's step.
    pub runs: usize,
    /// Points of the step check's sessions (a fixed subset of the points).
    #[serde(default)]
    pub check_points: usize,
    /// Transient runs of the step check's sessions.
    pub check_runs: usize,
}

impl RunCount {
    /// Repeats at the rule's step.
    pub fn repeats(&self) -> usize {
        self.runs.saturating_sub(self.points)
    }
    /// Repeats of the step check's sessions.
    pub fn check_repeats(&self) -> usize {
        self.check_runs.saturating_sub(self.check_points)
    }
}

/// The step check of one netlist kind: its characterization's run counts and
/// every group of values compared (tables, pin capacitances, direct runs).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StepCheck {
    /// Netlist kind.
    pub kind: String,
    /// Run counts by session kind.
    pub counts: Vec<RunCount>,
    /// Every group compared.
    pub groups: Vec<GroupChange>,
}

/// Busy time of a pool: the sum of its sessions' wall times, the run's own
/// sessions and the step check's apart.
#[derive(Debug, Clone, Copy, Default, PartialEq, Serialize, Deserialize)]
pub struct PoolBusy {
    /// The run's own sessions.
    pub sessions: usize,
    /// Their wall times summed, s.
    pub seconds: f64,
    /// The step check's sessions.
    pub check_sessions: usize,
    /// Their wall times summed, s.
    pub check_seconds: f64,
}

impl RunResult {
    /// True when the run left out stages or gates (see `not_run`).
    pub fn is_partial(&self) -> bool {
        !self.not_run.is_empty()
    }
}

/// What one netlist kind produced.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LibraryResult {
    /// Netlist kind.
    pub kind: String,
    /// Library name written.
    pub library: String,
    /// The written Liberty.
    pub liberty: PathBuf,
    /// Simulation netlists by cell.
    pub netlists: BTreeMap<String, PathBuf>,
    /// Arcs written.
    pub arcs_written: Vec<String>,
    /// Items left out, with their measured error.
    pub left_out: Vec<String>,
    /// Pin capacitance against the kit's: (cell pin, rise, kit rise, fall, kit fall), pF.
    pub kit_caps: Vec<(String, f64, f64, f64, f64)>,
    /// Whether the unseen-points comparison would catch each planted mutation of
    /// each written arc: (arc, mutation, worst relative error, caught).
    pub tightness: Vec<(String, String, f64, bool)>,
    /// Which paths of the spine the written library can time in OpenSTA, from
    /// the arcs it holds (read back; every path lacks every arc it needs when
    /// no library was written).
    pub timing: Vec<PathTiming>,
    /// Why no Liberty was written for this kind (the select step left out
    /// every cell the run characterized); None when the file was written.
    #[serde(default)]
    pub not_written: Option<String>,
}

impl LibraryResult {
    /// True when the library can time every path of the spine (clock paths and
    /// data path); false when one lacks an arc, or when no path was judged.
    pub fn times_spine(&self) -> bool {
        self.not_written.is_none() && self.timing.iter().any(|p| p.spine) && self.timing.iter().filter(|p| p.spine).all(|p| p.can_time())
    }

    /// Why the library cannot time the spine, one clause: each path of the
    /// spine it cannot time with the arcs that path lacks ("the data path ...
    /// needs ..."), or that no path was judged; None when it can time the
    /// spine or when no library was written (see `not_written`).
    pub fn spine_gap(&self) -> Option<String> {
        if self.not_written.is_some() || self.times_spine() {
            return None;
        }
        let lacks: Vec<String> =
            self.timing.iter().filter(|p| p.spine && !p.can_time()).map(|p| format!("the {} needs {}", p.path, p.missing.join(", "))).collect();
        Some(if lacks.is_empty() { "no path of the spine was judged against it".to_string() } else { lacks.join("; ") })
    }

    /// The line the report's top and the console verdict give a library that
    /// was not written or cannot time the spine; None for one that can.
    pub fn notice(&self) -> Option<String> {
        if let Some(why) = &self.not_written {
            return Some(format!("{} netlists: NO LIBRARY WRITTEN ({} not written): {why}", self.kind, self.library));
        }
        self.spine_gap().map(|g| format!("{} library {}: cannot time the spine: {g}", self.kind, self.library))
    }
}

/// The notices of a run's libraries ([`LibraryResult::notice`]), in the order
/// the run made them.
pub fn library_notices(res: &RunResult) -> Vec<String> {
    res.libraries.iter().filter_map(LibraryResult::notice).collect()
}

/// Whether a written library holds every arc one path of the spine needs.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PathTiming {
    /// The path (launch clock path, data path, capture clock path, setup or
    /// hold check at the capture flop's D).
    pub path: String,
    /// True for the paths a library must time to time the spine (clock paths
    /// and data path); false for the checks no library of this sample holds
    /// arcs for yet.
    pub spine: bool,
    /// The arcs the path needs: `cell related_pin->pin (timing_type)`.
    pub needs: Vec<String>,
    /// The needed arcs the library lacks (empty: it can time the path).
    pub missing: Vec<String>,
}

impl PathTiming {
    /// True when the library holds every arc the path needs.
    pub fn can_time(&self) -> bool {
        self.missing.is_empty()
    }
}

/// One timed path compared with ngspice.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct PathCompare {
    /// "kit" or "eclat".
    pub library: String,
    /// max or min.
    pub path_delay: String,
    /// Edge at capture D.
    pub end_edge: Edge,
    /// OpenSTA data arrival at capture D, ns.
    pub sta_arrival: f64,
    /// ngspice arrival at capture D, ns.
    pub spice_arrival: f64,
    /// Launch clock and data path, stage by stage.
    pub stages: Vec<StageRow>,
    /// Capture clock path from the CRPR common point to capture CLK.
    pub capture_clock: Vec<StageRow>,
}

/// What the path stages found.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct PathResult {
    /// CRPR common point found from the built clock paths.
    pub crpr_common_point: String,
    /// ngspice arrivals at capture D by edge (ns).
    pub spice_arrival: Vec<(Edge, f64)>,
    /// OpenSTA arrivals with Eclat's SDF by edge (ns).
    pub sdf_arrival: Vec<(Edge, f64)>,
    /// Comparisons.
    pub compares: Vec<PathCompare>,
    /// Files written.
    pub files: Vec<PathBuf>,
    /// How the path run drove each switching input port (the clock and the
    /// data ports): the tuning of the capacitor on its net and the slew
    /// measured in the path run, a row per port and edge.
    #[serde(default)]
    pub port_drive: Vec<PortDrive>,
}

/// One switching input port of the path run and one of its edges: the port
/// is driven through the spec's pre-driver chain with a capacitor on its net,
/// tuned in the path's ngspice session so that the port's slew on one edge
/// (`tuned`) is the SDC input_transition; the other edge runs with the same
/// capacitor and is measured and reported only.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PortDrive {
    /// The port.
    pub port: String,
    /// The port's edge.
    pub edge: Edge,
    /// True for the edge the capacitor was tuned to (its slew must lie within
    /// sample.input.slew_tolerance of the target); false for the other edge.
    pub tuned: bool,
    /// The SDC input_transition, ns.
    pub target_ns: f64,
    /// The tuned capacitor on the port's net, pF.
    pub cx_pf: f64,
    /// The port's slew (the Liberty header's slew thresholds) measured in the
    /// path run, ns: of the port's edges of this direction there, the one
    /// farthest from the target.
    pub slew_ns: f64,
    /// `slew_ns / target_ns - 1`.
    pub miss: f64,
}

/// The written-stage misses (a written arc, pin or the path missing its
/// gate): each fails the run. Select-stage misses leave the item out of the
/// written library and put it on the list of unmet figures; they fail the run
/// through the file of known misses when they are not on it
/// ([`failures`]).
pub fn misses(res: &RunResult) -> Vec<&GateRow> {
    res.gates.iter().filter(|g| g.judged == Judged::Written && !g.row.pass).map(|g| &g.row).collect()
}

/// Every reason the run fails on its gates, one line each: each written-stage
/// miss, then the file of known misses' failures (a select-stage miss not on
/// it, a known miss that now passes or whose figure moved past the tolerance,
/// a row a whole run did not judge). A run
/// that reached its gates without a verdict of the file is a failure too.
pub fn failures(res: &RunResult) -> Vec<String> {
    let mut v: Vec<String> = misses(res).iter().map(|r| r.line()).collect();
    match &res.known {
        Some(k) => v.extend(k.failures()),
        None => v.push("the file of known misses was not judged on this run".into()),
    }
    v
}

/// One characterization's tables against the kit's: a netlist kind in an input
/// mode, every arc characterized (written or not).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct KitCompare {
    /// Netlist kind.
    pub kind: String,
    /// Input mode ("gate" or "ramp").
    pub input: String,
    /// True for a characterization whose library the run writes and gates;
    /// false for a comparison (reported only).
    pub gated: bool,
    /// Per arc.
    pub arcs: Vec<crate::judge::kit_compare::ArcKitCompare>,
}

/// The gate-shaped input of one netlist kind: the tunings of characterization
/// and of the direct runs, and the largest misses of the pins' measured 20-80%
/// slews against their targets.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DriveSummary {
    /// Netlist kind.
    pub kind: String,
    /// Characterization's tunings (a session, slew and edge each).
    pub tunings: usize,
    /// Smallest and largest tuned capacitor, pF.
    pub cx_pf: (f64, f64),
    /// Largest |measured / target - 1| of the tunings' final runs.
    pub tuning_miss: f64,
    /// Largest |measured / index_1 - 1| over every characterization point.
    pub point_miss: f64,
    /// Direct runs at unseen points (rows times edges measured).
    pub direct_rows: usize,
    /// Largest |measured / point slew - 1| of the direct runs.
    pub direct_miss: f64,
}
