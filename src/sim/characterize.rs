//! Cell characterization with ngspice: delay and transition tables of every arc
//! at every sensitizing side state, and input pin capacitances.
//!
//! Deck templates: templates/spice/char_comb.sp (combinational arcs),
//! char_flop.sp (a flop's clock arc), char_cap.sp (input capacitance); in
//! the gate input mode (spec `[sample.input]`), char_comb_gate.sp and
//! char_flop_gate.sp in place of the first two (see [`gate`]). The pin
//! capacitance runs keep their ramp in both modes: a pin's capacitance is the
//! load a driver sees, whatever drives it. Every
//! deck is one ngspice session that loops over its points; the jobs run on the
//! local pool, one run folder a worker.
//!
//! Conventions (from the Liberty header, see [`Thresholds`]): an index_1 slew
//! `s` is an input ramp whose time between the slew thresholds is
//! `s * slew_derate`, so its full 0-100% swing lasts `s * derate / ((upper -
//! lower) / 100)` (s/0.6 for the kit's 20/80 and 1.0); delays run from the input
//! crossing at input_threshold_pct to the output crossing at
//! output_threshold_pct; a transition is the time between the slew thresholds
//! divided by slew_derate.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::model::{ArcId, ArcModel, ArcPoint, ArcRun, DriverWaveform, Edge, LibHeader, PinCap, SideState, StepUsed, Table, TableKind, TimingSense, TimingType};
use crate::sim::ngspice::{self, Record};
use crate::sim::pool::Task;
use crate::sim::predriver::Predriver;
use crate::spec::{CellSpec, Spec};
use crate::template;

pub mod gate;
pub use gate::{GateOut, Tuning};

/// What characterization produced.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Characterized {
    /// One run per (arc, side state), all grid points in grid order.
    pub runs: Vec<ArcRun>,
    /// Input capacitance of every input pin of every cell.
    pub caps: Vec<PinCap>,
    /// The fixed maximum step (ns) of each cell's capacitance session, as its
    /// records give it, by cell.
    #[serde(default)]
    pub cap_steps: BTreeMap<String, f64>,
    /// Points and transient runs by session kind ("combinational", "flop",
    /// "capacitance"; see [`Attempts`]).
    #[serde(default)]
    pub attempts: BTreeMap<String, Attempts>,
    /// Gate input mode: every tuning of the pre-driver's capacitor, in
    /// session order (empty in the ramp mode).
    #[serde(default)]
    pub tunings: Vec<Tuning>,
    /// Gate input mode: the pins' measured waveforms, one per cell, pin and
    /// edge (empty in the ramp mode).
    #[serde(default)]
    pub driver_waveforms: Vec<DriverWaveform>,
}

/// Points a set of sessions ran and the transient runs they took: every point
/// runs once, and again (a repeat) while its step breaks the rule.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq, serde::Serialize, serde::Deserialize)]
pub struct Attempts {
    /// Points run.
    pub points: usize,
    /// Transient runs (first runs and repeats).
    pub runs: usize,
}

impl Attempts {
    /// Runs past the first of each point.
    pub fn repeats(&self) -> usize {
        self.runs.saturating_sub(self.points)
    }

    /// The sum of two counts.
    pub fn plus(self, o: Attempts) -> Attempts {
        Attempts { points: self.points + o.points, runs: self.runs + o.runs }
    }
}

/// Session kind names of [`Characterized::attempts`].
pub const SESSION_KINDS: [&str; 3] = ["combinational", "flop", "capacitance"];

/// Threshold voltages and ramp conversions from the Liberty header.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    /// Supply (V).
    pub vdd: f64,
    /// Input delay threshold on a rising / falling input (V).
    pub in_rise: f64,
    /// See `in_rise`.
    pub in_fall: f64,
    /// Output delay threshold on a rising / falling output (V).
    pub out_rise: f64,
    /// See `out_rise`.
    pub out_fall: f64,
    /// Slew thresholds of a rising edge (lower, upper) (V).
    pub rise_lo: f64,
    /// See `rise_lo`.
    pub rise_hi: f64,
    /// Slew thresholds of a falling edge (lower, upper) (V).
    pub fall_lo: f64,
    /// See `fall_lo`.
    pub fall_hi: f64,
    /// slew_derate_from_library.
    pub derate: f64,
    /// (upper - lower) / 100 for rising and falling edges.
    pub span_rise: f64,
    /// See `span_rise`.
    pub span_fall: f64,
}

impl Thresholds {
    /// From the header (percent values) and the supply.
    pub fn new(h: &LibHeader, vdd: f64) -> Result<Thresholds, String> {
        let span_rise = (h.slew_upper_threshold_pct_rise - h.slew_lower_threshold_pct_rise) / 100.0;
        let span_fall = (h.slew_upper_threshold_pct_fall - h.slew_lower_threshold_pct_fall) / 100.0;
        if !(span_rise > 0.0 && span_rise <= 1.0 && span_fall > 0.0 && span_fall <= 1.0) {
            return Err(format!("slew thresholds give spans {span_rise}, {span_fall}: not in (0, 1]"));
        }
        if !(h.slew_derate_from_library > 0.0) {
            return Err(format!("slew_derate_from_library {} is not positive", h.slew_derate_from_library));
        }
        let p = |x: f64| x / 100.0 * vdd;
        Ok(Thresholds {
            vdd,
            in_rise: p(h.input_threshold_pct_rise),
            in_fall: p(h.input_threshold_pct_fall),
            out_rise: p(h.output_threshold_pct_rise),
            out_fall: p(h.output_threshold_pct_fall),
            rise_lo: p(h.slew_lower_threshold_pct_rise),
            rise_hi: p(h.slew_upper_threshold_pct_rise),
            fall_lo: p(h.slew_lower_threshold_pct_fall),
            fall_hi: p(h.slew_upper_threshold_pct_fall),
            derate: h.slew_derate_from_library,
            span_rise,
            span_fall,
        })
    }
    /// Full 0-100% ramp (ns) of a rising input of table slew `s` (ns).
    pub fn ramp_rise(&self, s: f64) -> f64 {
        s * self.derate / self.span_rise
    }
    /// Full ramp (ns) of a falling input of table slew `s` (ns).
    pub fn ramp_fall(&self, s: f64) -> f64 {
        s * self.derate / self.span_fall
    }
    /// Table transition (ns) from a measured time between slew thresholds (ns).
    pub fn transition(&self, measured: f64) -> f64 {
        measured / self.derate
    }
}

/// A time (ns) long enough for an output to settle after an input ramp of
/// `ramp` ns into `load` pF: 1 ns + 2 ramps + 30 ns/pF. The decks check the
/// output sits at a rail at the end of each window, so a short window is an
/// error, not a wrong number.
pub fn settle_ns(ramp: f64, load: f64) -> f64 {
    1.0 + 2.0 * ramp + 30.0 * load
}

/// First maximum step (ns) of the first point of a session: `frac` of the
/// fastest edge expected (`edges`: the input ramps and internal_edge_ns; or
/// 0.02 ns + 5 ns/pF for the output), floored at `min_step`. The decks choose every later point's first
/// step from the output transition measured before it (see [`ahead_step_ns`])
/// and shrink a step while the edges simulated prove faster.
pub fn first_step_ns(frac: f64, min_step: f64, edges: &[f64], load: f64) -> f64 {
    (frac * fastest(edges, 0.02 + 5.0 * load)).max(min_step)
}

/// The fastest of `edges` and `other` (ns).
fn fastest(edges: &[f64], other: f64) -> f64 {
    edges.iter().fold(other, |f, e| f.min(*e))
}

/// The share of the rule's step a point's first step takes when it is chosen
/// from an earlier point's output transition: a margin for an output a little
/// faster than the one measured before it.
pub const AHEAD_SHARE: f64 = 0.9;

/// First maximum step (ns) of a point after the first of its session, as the
/// decks compute it: AHEAD_SHARE x `frac` of the fastest of `edges` (the input
/// ramps and internal_edge_ns) and `estimate` (the fastest output transition
/// measured at the point before it, or at the first point of the previous
/// load column for the first point of a column), floored at `min_step`.
pub fn ahead_step_ns(frac: f64, min_step: f64, edges: &[f64], estimate: f64) -> f64 {
    (AHEAD_SHARE * frac * fastest(edges, estimate)).max(min_step)
}

/// The order a session runs its points in, as indices into `points`: by load
/// ascending, then by slew ascending within a load (ties keep their order).
/// The output transition then grows from one point to the next, so the one
/// measured at a point is a safe first guess for the next.
pub fn load_major(points: &[(f64, f64)]) -> Vec<usize> {
    let mut idx: Vec<usize> = (0..points.len()).collect();
    idx.sort_by(|&a, &b| points[a].1.total_cmp(&points[b].1).then(points[a].0.total_cmp(&points[b].0)).then(a.cmp(&b)));
    idx
}

/// 1 where a point (in the order run) starts a load column (the first point,
/// and every point whose load differs from the one before), else 0.
pub fn new_columns(points: &[(f64, f64)]) -> Vec<f64> {
    points.iter().enumerate().map(|(k, p)| if k == 0 || p.1 != points[k - 1].1 { 1.0 } else { 0.0 }).collect()
}

/// Puts values made in the order run (`order`, from [`load_major`]) back in
/// the job's order: entry `order[d]` of the result is `vals[d]`. A length
/// mismatch or an index given twice or out of range is an error.
pub fn unorder<T>(order: &[usize], vals: Vec<T>) -> Result<Vec<T>, String> {
    if order.len() != vals.len() {
        return Err(format!("{} values for {} points", vals.len(), order.len()));
    }
    let mut out: Vec<Option<T>> = (0..vals.len()).map(|_| None).collect();
    for (d, v) in vals.into_iter().enumerate() {
        let i = order[d];
        let slot = out.get_mut(i).ok_or_else(|| format!("point index {i} out of range"))?;
        if slot.is_some() {
            return Err(format!("point index {i} given twice"));
        }
        *slot = Some(v);
    }
    out.into_iter().enumerate().map(|(i, v)| v.ok_or_else(|| format!("no value for point {i}"))).collect()
}

/// Cell-level facts shared by the deck builders.
pub(crate) struct CellDeck {
    /// The subcircuit's name.
    pub name: String,
    /// Its ports in order.
    pub ports: Vec<String>,
    /// Netlist file.
    pub netlist: PathBuf,
}

impl CellDeck {
    pub(crate) fn new(cell: &CellSpec, netlist: &Path) -> Result<CellDeck, String> {
        let ports = crate::formats::netlist::file_ports(netlist, &cell.name)?;
        let rails: Vec<String> = ["VGND", "VNB", "VPB", "VPWR"].iter().map(|s| s.to_string()).collect();
        for p in cell.inputs.iter().chain(cell.outputs.iter()).chain(rails.iter()) {
            if !ports.contains(p) {
                return Err(format!("{}: netlist {} has no port {p} (ports {ports:?})", cell.name, netlist.display()));
            }
        }
        Ok(CellDeck { name: cell.name.clone(), ports, netlist: netlist.to_path_buf() })
    }

    /// The X line's node list: supplies and bodies tied to the rails, `node`
    /// naming every other port.
    pub(crate) fn port_nodes(&self, node: impl Fn(&str) -> String) -> String {
        self.ports
            .iter()
            .map(|p| match p.as_str() {
                "VGND" | "VNB" => "vgnd".to_string(),
                "VPWR" | "VPB" => "vpwr".to_string(),
                other => node(other),
            })
            .collect::<Vec<_>>()
            .join(" ")
    }
}

/// Node name of a pin that is neither the arc's input nor its output.
pub(crate) fn side_node(pin: &str) -> String {
    format!("n_{}", pin.to_lowercase())
}

/// Fields every deck takes: models (the include `models`, section of the
/// spec's corner), temperature, supply, netlist, cell.
pub(crate) fn base_fields(spec: &Spec, deck: &CellDeck, models: &Path, results: &str) -> Result<BTreeMap<&'static str, String>, String> {
    let mut f = BTreeMap::new();
    f.insert("MODELS", models.display().to_string());
    f.insert("SECTION", spec.corner.model_section.clone());
    f.insert("TEMP", format!("{}", spec.corner.temperature_c));
    f.insert("SUPPLY", format!("{}", spec.corner.supply_v));
    f.insert("NETLIST", deck.netlist.canonicalize().unwrap_or(deck.netlist.clone()).display().to_string());
    f.insert("CELL", deck.name.clone());
    f.insert("RESULTS", results.to_string());
    Ok(f)
}

fn side_text(side: &SideState) -> String {
    let v: Vec<String> = side.iter().map(|(k, v)| format!("{k}={v}")).collect();
    format!("{{{}}}", v.join(","))
}

fn v(x: f64) -> String {
    format!("{x:.6}")
}

/// What one job measures.
#[derive(Debug, Clone)]
enum Kind {
    Comb { input: String, output: String, side: SideState, expect: TimingSense },
    Flop { clock: String, output: String },
    Caps,
}

#[derive(Debug, Clone)]
struct Job<'a> {
    cell: &'a CellSpec,
    netlist: PathBuf,
    /// The model include the deck reads.
    models: PathBuf,
    kind: Kind,
    /// (slew ns, load pF).
    points: Vec<(f64, f64)>,
    /// The pre-driver of the related pin (gate input mode), None for ramps.
    drive: Option<Predriver>,
}

/// What one characterization session gives: an arc's run over its points (or
/// a chunk of them), or a cell's input capacitances.
#[derive(Debug, Clone)]
pub enum JobOut {
    /// An arc at one side state, over the session's points (in the job's
    /// order), with the session's kind, its points and runs, and (gate input
    /// mode) its tunings and the pin's waveforms.
    Run(ArcRun, &'static str, Attempts, GateOut),
    /// A cell's input pins, with the session's pins and runs and its fixed
    /// maximum step (ns, as its records give it).
    Caps(Vec<PinCap>, Attempts, f64),
}

fn grid(cell: &CellSpec) -> Vec<(f64, f64)> {
    let mut g = Vec::new();
    for s in &cell.slews_ns {
        for l in &cell.loads_pf {
            g.push((*s, *l));
        }
    }
    g
}

/// The pins a cell's function names as inputs, in the cell spec's order.
/// Levels of every input source before and after its ramp, for the
/// capacitance decks (characterization and verification alike): entry j holds
/// source j's level in each row k, where row k ramps pin k from 0 to the supply
/// and every other pin sits at the side state cap_side gives pin k.
pub(crate) fn cap_levels(cell: &CellSpec, vdd: f64) -> Result<Vec<(Vec<f64>, Vec<f64>)>, String> {
    let sides = cell.inputs.iter().map(|pk| cap_side(cell, pk)).collect::<Result<Vec<_>, _>>()?;
    levels_at_sides(cell, &sides, vdd)
}

/// The levels of [`cap_levels`] from the side state of each row: `sides[k]`
/// holds the levels of the other pins while pin k ramps. A pin missing from
/// a row's side state is an error naming the cell, the arc and the pin.
fn levels_at_sides(cell: &CellSpec, sides: &[SideState], vdd: f64) -> Result<Vec<(Vec<f64>, Vec<f64>)>, String> {
    let pins = &cell.inputs;
    if sides.len() != pins.len() {
        return Err(format!("{}: {} side states for {} input pins", cell.name, sides.len(), pins.len()));
    }
    let mut out = Vec::new();
    for pj in pins {
        let (mut a, mut b) = (Vec::new(), Vec::new());
        for (pk, side) in pins.iter().zip(sides) {
            if pk == pj {
                a.push(0.0);
                b.push(vdd);
            } else {
                let lv = side_level(cell, pk, side, pj)?;
                let lv = if lv != 0 { vdd } else { 0.0 };
                a.push(lv);
                b.push(lv);
            }
        }
        out.push((a, b));
    }
    Ok(out)
}

/// The level side state `side` gives pin `pj` while pin `pk`'s capacitance is
/// measured: an error naming the cell, the arc (pk to the cell's outputs) and
/// the pin when it gives none.
fn side_level(cell: &CellSpec, pk: &str, side: &SideState, pj: &str) -> Result<u8, String> {
    side.get(pj).copied().ok_or_else(|| {
        format!(
            "{} arc {pk}->{} (capacitance of {pk}): the side state gives no level for pin {pj}",
            cell.name,
            cell.outputs.join(",")
        )
    })
}

fn function_of<'a>(cell: &'a CellSpec, out: &str) -> Result<&'a String, String> {
    cell.functions.get(out).ok_or_else(|| format!("{}: no function for output {out}", cell.name))
}

/// Arc jobs of a cell (before chunking), each with all grid points.
fn arc_jobs<'a>(cell: &'a CellSpec, netlist: &Path, models: &Path, points: &[(f64, f64)], drive: Option<&Predriver>) -> Result<Vec<Job<'a>>, String> {
    let mut jobs = Vec::new();
    if let Some(clock) = &cell.clock {
        for out in &cell.outputs {
            jobs.push(Job {
                cell,
                netlist: netlist.into(),
                models: models.into(),
                kind: Kind::Flop { clock: clock.clone(), output: out.clone() },
                points: points.to_vec(),
                drive: drive.cloned(),
            });
        }
        return Ok(jobs);
    }
    for out in &cell.outputs {
        let f = function_of(cell, out)?;
        for input in &cell.inputs {
            let expect = crate::formats::liberty::function::sense(f, &cell.inputs, input).map_err(|e| format!("{}: {e}", cell.name))?;
            for side in crate::formats::liberty::function::sensitizing_states(f, &cell.inputs, input)? {
                jobs.push(Job {
                    cell,
                    netlist: netlist.into(),
                    models: models.into(),
                    kind: Kind::Comb { input: input.clone(), output: out.clone(), side, expect },
                    points: points.to_vec(),
                    drive: drive.cloned(),
                });
            }
        }
    }
    Ok(jobs)
}

/// Points a flop session runs at the most.
pub const FLOP_CHUNK: usize = 13;

/// Splits jobs' points into chunks so that there are at least `workers` jobs
/// when there are fewer (a chunk keeps at least two points).
fn chunk(jobs: Vec<Job<'_>>, workers: usize) -> Vec<Job<'_>> {
    // A flop point costs about ten times a combinational one (its windows are
    // long): flop jobs are cut into chunks of at most FLOP_CHUNK points and go
    // first, so that no single session is the long pole.
    let (flops, rest): (Vec<Job>, Vec<Job>) = jobs.into_iter().partition(|j| matches!(j.kind, Kind::Flop { .. }));
    let mut jobs = Vec::new();
    for j in flops {
        for c in j.points.chunks(FLOP_CHUNK.max(2)) {
            jobs.push(Job { points: c.to_vec(), ..j.clone() });
        }
    }
    jobs.extend(rest);
    let arcs = jobs.iter().filter(|j| !matches!(j.kind, Kind::Caps)).count().max(1);
    if arcs >= workers {
        return jobs;
    }
    let parts = workers.div_ceil(arcs);
    let mut out = Vec::new();
    for j in jobs {
        if matches!(j.kind, Kind::Caps) {
            out.push(j);
            continue;
        }
        let size = j.points.len().div_ceil(parts).max(2);
        for c in j.points.chunks(size) {
            out.push(Job { points: c.to_vec(), ..j.clone() });
        }
    }
    out
}

/// Characterizes cells: every arc at every sensitizing side state over the
/// cell's grid (slews_ns x loads_pf), and every input pin's capacitance.
/// `cells` pairs each cell spec with its netlist file (one `.subckt` named as
/// the cell, ports named as in the kit); every deck reads the model include
/// `models`. `drive` is the pre-driver chain of the gate input mode (its
/// cells' netlists of the same kind), None in the ramp mode; a drive that
/// disagrees with spec.sample.input.mode is an error. Jobs run on
/// spec.sample.workers workers under `run_dir`.
pub fn characterize(spec: &Spec, header: &LibHeader, models: &Path, cells: &[(&CellSpec, PathBuf)], drive: Option<&Predriver>, run_dir: &Path) -> Result<Characterized, String> {
    let tasks = tasks(spec, header, models, cells, drive)?;
    assemble(crate::sim::pool::run_tasks("characterize", spec.sample.workers, run_dir, tasks)?)
}

/// The characterization sessions of [`characterize`] as pool tasks, each with
/// its expected length, for a pool the caller runs (the main job runs every
/// ngspice session of a run in one pool). [`assemble`] puts their results
/// together, given in task order. `drive` as in [`characterize`].
pub fn tasks<'a>(spec: &'a Spec, header: &LibHeader, models: &Path, cells: &[(&'a CellSpec, PathBuf)], drive: Option<&Predriver>) -> Result<Vec<Task<'a, JobOut>>, String> {
    tasks_at(spec, header, models, cells, drive, |c: &CellSpec| Ok(grid(c)))
}

/// The sessions of [`tasks`] with each cell's arcs run at the points
/// `points(cell)` gives (slew ns, load pF) in place of its whole grid; the
/// capacitance sessions as in [`tasks`]. The step check runs a fixed subset of
/// the grid this way (a gate-driven session tunes again at its own step).
pub fn tasks_at<'a>(
    spec: &'a Spec,
    header: &LibHeader,
    models: &Path,
    cells: &[(&'a CellSpec, PathBuf)],
    drive: Option<&Predriver>,
    points: impl Fn(&CellSpec) -> Result<Vec<(f64, f64)>, String>,
) -> Result<Vec<Task<'a, JobOut>>, String> {
    gate::check_drive(spec.sample.input.mode, drive)?;
    let mut jobs = Vec::new();
    for (cell, netlist) in cells {
        jobs.extend(arc_jobs(cell, netlist, models, &points(cell)?, drive)?);
    }
    for (cell, netlist) in cells {
        jobs.push(Job { cell, netlist: netlist.clone(), models: models.into(), kind: Kind::Caps, points: vec![], drive: None });
    }
    to_tasks(spec, header, chunk(jobs, spec.sample.workers))
}

/// Characterizes only the given arcs' points: `points` (slew ns, load pF) for
/// every arc of the cell whose related pin is in `inputs` (all inputs when
/// empty) at every sensitizing side state; no capacitances. For tests and
/// partial runs; `drive` as in [`characterize`]. See
/// [`characterize_points_full`] for the tunings and waveforms too.
#[allow(clippy::too_many_arguments)]
pub fn characterize_points(
    spec: &Spec,
    header: &LibHeader,
    models: &Path,
    cell: &CellSpec,
    netlist: &Path,
    inputs: &[&str],
    points: &[(f64, f64)],
    drive: Option<&Predriver>,
    run_dir: &Path,
) -> Result<Vec<ArcRun>, String> {
    Ok(characterize_points_full(spec, header, models, cell, netlist, inputs, points, drive, run_dir)?.runs)
}

/// [`characterize_points`] giving the whole [`Characterized`] (runs,
/// attempts, and in the gate mode the tunings and driver waveforms).
#[allow(clippy::too_many_arguments)]
pub fn characterize_points_full(
    spec: &Spec,
    header: &LibHeader,
    models: &Path,
    cell: &CellSpec,
    netlist: &Path,
    inputs: &[&str],
    points: &[(f64, f64)],
    drive: Option<&Predriver>,
    run_dir: &Path,
) -> Result<Characterized, String> {
    gate::check_drive(spec.sample.input.mode, drive)?;
    let jobs: Vec<Job> = arc_jobs(cell, netlist, models, points, drive)?
        .into_iter()
        .filter(|j| match &j.kind {
            Kind::Comb { input, .. } => inputs.is_empty() || inputs.contains(&input.as_str()),
            _ => true,
        })
        .collect();
    let tasks = to_tasks(spec, header, chunk(jobs, spec.sample.workers))?;
    assemble(crate::sim::pool::run_tasks("characterize", spec.sample.workers, run_dir, tasks)?)
}

/// Measures the input capacitances of one cell (see [`cap_deck`] for the method).
pub fn characterize_caps(spec: &Spec, header: &LibHeader, models: &Path, cell: &CellSpec, netlist: &Path, run_dir: &Path) -> Result<Vec<PinCap>, String> {
    let jobs = vec![Job { cell, netlist: netlist.into(), models: models.into(), kind: Kind::Caps, points: vec![], drive: None }];
    let tasks = to_tasks(spec, header, jobs)?;
    Ok(assemble(crate::sim::pool::run_tasks("characterize", spec.sample.workers, run_dir, tasks)?)?.caps)
}

/// Jobs as pool tasks: label, expected length and the session to run.
fn to_tasks<'a>(spec: &'a Spec, header: &LibHeader, jobs: Vec<Job<'a>>) -> Result<Vec<Task<'a, JobOut>>, String> {
    let th = Thresholds::new(header, spec.corner.supply_v)?;
    let mut devices = BTreeMap::new();
    let mut out = Vec::new();
    for lj in label_jobs(jobs) {
        let mut n = devices_of(&mut devices, &lj.job.netlist)?;
        if let (Some(d), false) = (&lj.job.drive, matches!(lj.job.kind, Kind::Caps)) {
            for s in &d.stages {
                n += devices_of(&mut devices, &s.netlist)?;
            }
        }
        let cost = job_cost(spec, &th, &lj.job, n)?;
        let class = match (&lj.job.kind, lj.job.drive.is_some()) {
            (Kind::Caps, _) => "characterize capacitance",
            (Kind::Flop { .. }, true) => "characterize flop gate",
            (Kind::Flop { .. }, false) => "characterize flop ramp",
            (Kind::Comb { .. }, true) => "characterize comb gate",
            (Kind::Comb { .. }, false) => "characterize comb ramp",
        };
        let job = lj.job;
        out.push(Task::new(lj.label, cost, move |dir: &Path| {
            ngspice::prepare_dir(spec, dir)?;
            match (&job.kind, job.drive.as_ref()) {
                (Kind::Comb { .. }, None) => comb_job(spec, &th, &job, dir).map(|(r, a)| JobOut::Run(r, SESSION_KINDS[0], a, GateOut::default())),
                (Kind::Flop { .. }, None) => flop_job(spec, &th, &job, dir).map(|(r, a)| JobOut::Run(r, SESSION_KINDS[1], a, GateOut::default())),
                (Kind::Comb { .. }, Some(d)) => gate::comb_job(spec, &th, &job, d, dir).map(|(r, a, g)| JobOut::Run(r, SESSION_KINDS[0], a, g)),
                (Kind::Flop { .. }, Some(d)) => gate::flop_job(spec, &th, &job, d, dir).map(|(r, a, g)| JobOut::Run(r, SESSION_KINDS[1], a, g)),
                (Kind::Caps, _) => cap_job(spec, &th, &job, dir).map(|(c, a, st)| JobOut::Caps(c, a, st)),
            }
        }).in_class(class));
    }
    Ok(out)
}

/// A netlist's device count, read once (`seen` keeps the counts read).
fn devices_of(seen: &mut BTreeMap<PathBuf, usize>, netlist: &Path) -> Result<usize, String> {
    if let Some(n) = seen.get(netlist) {
        return Ok(*n);
    }
    let n = crate::sim::cost::netlist_devices(netlist)?;
    seen.insert(netlist.to_path_buf(), n);
    Ok(n)
}

/// Expected length of a job: the devices simulated (the cell's netlist, and
/// the pre-driver's in the gate mode) times the time points of its first
/// attempts (stop time over first maximum step, summed over its points; a
/// capacitance session counts one point per input pin; a gate session adds
/// its tuning runs and its points' second transients).
fn job_cost(spec: &Spec, th: &Thresholds, job: &Job, devices: usize) -> Result<f64, String> {
    Ok(match &job.kind {
        Kind::Caps => {
            let w = cap_window(spec, th, job.cell);
            crate::sim::cost::session(devices, &vec![(w.tstop, w.step); job.cell.inputs.len()])
        }
        k if job.drive.is_some() => crate::sim::cost::session(devices, &gate::session_runs(spec, th, &job.points, matches!(k, Kind::Flop { .. }))?),
        k => {
            let (_, cols) = point_vectors(spec, th, &job.points, matches!(k, Kind::Flop { .. }));
            let n = cols.len();
            // The last two columns are tstop and step0 (see point_vectors).
            let runs: Vec<(f64, f64)> = cols[n - 2].iter().zip(&cols[n - 1]).map(|(t, s)| (*t, *s)).collect();
            crate::sim::cost::session(devices, &runs)
        }
    })
}

/// Puts the sessions' results together (given in task order): an arc's chunks
/// joined in order into one run per (arc, side state), capacitances in cell
/// order, points and runs summed by session kind, the gate sessions' tunings
/// in order and their pins' waveforms (see [`gate::driver_waveforms`]).
/// Chunks of one arc that measured different senses are an error.
pub fn assemble(outs: Vec<JobOut>) -> Result<Characterized, String> {
    let mut runs: Vec<ArcRun> = Vec::new();
    let mut caps = Vec::new();
    let mut cap_steps = BTreeMap::new();
    let mut attempts: BTreeMap<String, Attempts> = BTreeMap::new();
    let mut tunings = Vec::new();
    let mut waves = Vec::new();
    for o in outs {
        match o {
            JobOut::Caps(c, a, st) => {
                let e = attempts.entry(SESSION_KINDS[2].to_string()).or_default();
                *e = e.plus(a);
                if let Some(p) = c.first() {
                    if cap_steps.insert(p.cell.clone(), st).is_some() {
                        return Err(format!("{}: two capacitance sessions", p.cell));
                    }
                }
                caps.extend(c)
            }
            JobOut::Run(r, kind, a, g) => {
                let e = attempts.entry(kind.to_string()).or_default();
                *e = e.plus(a);
                tunings.extend(g.tunings);
                waves.extend(g.waves);
                if let Some(last) = runs.last_mut().filter(|l| l.arc == r.arc && l.side == r.side) {
                    if last.sense != r.sense {
                        return Err(format!("{} side {}: chunks measured different senses", r.arc, side_text(&r.side)));
                    }
                    last.points.extend(r.points);
                    last.steps.extend(r.steps);
                } else {
                    runs.push(r);
                }
            }
        }
    }
    let driver_waveforms = gate::driver_waveforms(&waves)?;
    Ok(Characterized { runs, caps, cap_steps, attempts, tunings, driver_waveforms })
}

/// Labels jobs for the pool's progress lines: cell and arc (with its side
/// state) or "caps", the chunk when an arc's points are cut into several jobs,
/// and the point count.
fn label_jobs(jobs: Vec<Job<'_>>) -> Vec<crate::sim::pool::Labeled<Job<'_>>> {
    let keys: Vec<String> = jobs.iter().map(|j| format!("{} {}", j.cell.name, kind_name(&j.kind))).collect();
    let names = crate::sim::pool::number_chunks(&keys);
    jobs.into_iter()
        .zip(names)
        .map(|(job, name)| {
            let label = if matches!(job.kind, Kind::Caps) { name } else { format!("{name}, {} points", job.points.len()) };
            crate::sim::pool::Labeled { label, job }
        })
        .collect()
}

fn kind_name(k: &Kind) -> String {
    match k {
        Kind::Comb { input, output, side, .. } => format!("{input}->{output} {}", side_text(side)),
        Kind::Flop { clock, output } => format!("{clock}->{output}"),
        Kind::Caps => "caps".into(),
    }
}

/// Per-point timing vectors of a stimulus (all in seconds, for the deck),
/// with the points in the order run: `newcol` marks the first point of each
/// load column (see [`new_columns`]), `step0` is the formula's first step
/// (the deck uses it for the session's first point only). A combinational
/// point (char_comb.sp): the input sits high at DC, falls at 0.2 ns (the
/// history edge, ramp `rf`, ending at `th1`), rises at `trise` (ramp `rr`,
/// ending at `trise1`) and falls at `tfall` (ramp `rf`, ending at `tfall1`),
/// each edge `pw` (the settle time, [`settle_ns`] of the slower ramp and the
/// load) after the end of the one before; the window ends at `tend`, a settle
/// time after the last edge, and the run at `tstop`.
fn point_vectors(spec: &Spec, th: &Thresholds, points: &[(f64, f64)], flop: bool) -> (Vec<String>, Vec<Vec<f64>>) {
    let frac = spec.sample.max_step_fraction;
    let min_step = spec.sample.min_max_step_ns;
    let names: Vec<&str> = if flop {
        vec!["slew", "load", "newcol", "rr", "rf", "pw", "per", "dper", "td", "e2", "e3", "tend", "tstop", "step0"]
    } else {
        vec!["slew", "load", "newcol", "rr", "rf", "pw", "th1", "trise", "trise1", "tfall", "tfall1", "tend", "tstop", "step0"]
    };
    let newcol = new_columns(points);
    let mut cols: Vec<Vec<f64>> = vec![Vec::new(); names.len()];
    for (&(s, l), nc) in points.iter().zip(newcol) {
        let (r1, r2) = (th.ramp_rise(s), th.ramp_fall(s));
        let set = settle_ns(r1.max(r2), l);
        let step = first_step_ns(frac, min_step, &[r1, r2, spec.sample.internal_edge_ns], l);
        let row: Vec<f64> = if flop {
            let set = set.max(4.0);
            let per = r1 + set + r2 + set;
            let td = 0.2 + r1 + set + r2 + 0.2;
            let e2 = 0.2 + per;
            let e3 = 0.2 + 2.0 * per;
            let tend = e3 + r1 + set;
            vec![s, l, nc, r1, r2, set, per, 2.0 * per, td, e2, e3, tend, tend + 0.05, step]
        } else {
            // History: the input falls at 0.2 ns from its DC high (ramp r2);
            // then the measured rise and the measured fall, each after the
            // settle time.
            let th1 = 0.2 + r2;
            let trise = th1 + set;
            let tfall = trise + r1 + set;
            let tend = tfall + r2 + set;
            vec![s, l, nc, r1, r2, set, th1, trise, trise + r1, tfall, tfall + r2, tend, tend + 0.05, step]
        };
        for (c, x) in cols.iter_mut().zip(row) {
            c.push(x);
        }
    }
    // Seconds and farads for the deck.
    let scaled: Vec<Vec<f64>> = names
        .iter()
        .zip(cols.iter())
        .map(|(n, c)| {
            c.iter()
                .map(|x| match *n {
                    "load" => x * 1e-12,
                    "newcol" => *x,
                    _ => x * 1e-9,
                })
                .collect()
        })
        .collect();
    let lines = names.iter().zip(scaled.iter()).map(|(n, c)| ngspice::compose(n, c)).collect();
    (lines, cols)
}

fn indices(n: usize) -> String {
    (0..n).map(|i| i.to_string()).collect::<Vec<_>>().join(" ")
}

/// The last record of every point (later attempts ran with smaller steps);
/// checks every point has one (the step rule is checked by [`check_step`]).
fn last_records<'r>(recs: &'r [Record], n: usize, what: &str) -> Result<Vec<&'r Record>, String> {
    let mut last: Vec<Option<&Record>> = vec![None; n];
    for r in recs {
        let k = r.get("pt", what)? as usize;
        if k >= n {
            return Err(format!("{what}: results name point {k} of {n}"));
        }
        last[k] = Some(r);
    }
    let mut out = Vec::new();
    for (k, r) in last.into_iter().enumerate() {
        let r = r.ok_or_else(|| format!("{what}: no results for point {k}"))?;
        out.push(r);
    }
    Ok(out)
}

/// The session's points in the order run (see [`load_major`]) and that order.
fn run_order(points: &[(f64, f64)]) -> (Vec<usize>, Vec<(f64, f64)>) {
    let order = load_major(points);
    let pts = order.iter().map(|&i| points[i]).collect();
    (order, pts)
}

/// Checks a record names the point it is read for: its `slew` (s) and `load`
/// (F) within the 6 digits the deck prints of `point` (ns, pF).
fn check_record_point(r: &Record, point: (f64, f64), what: &str) -> Result<(), String> {
    let (s, l) = (r.get("slew", what)? * 1e9, r.get("load", what)? * 1e12);
    let near = |a: f64, b: f64| (a - b).abs() <= 1e-5 * b.abs();
    if !near(s, point.0) || !near(l, point.1) {
        return Err(format!("{what}, {}: the record is for ({s} ns, {l} pF), the point run there is ({} ns, {} pF)", r.point(), point.0, point.1));
    }
    Ok(())
}

/// The session's points and runs from its records (one record a run).
fn attempts_of(points: usize, recs: &[Record]) -> Attempts {
    Attempts { points, runs: recs.len() }
}

/// Checks the maximum step of a point's final run against the rule: at most
/// max_step_fraction of the fastest edge counted (input ramps, output
/// transitions ta = |ta2-ta1|, tb = |tb2-tb1|, and internal_edge_ns), or the
/// floor min_max_step_ns. Returns the step and the fastest edge counted.
pub(crate) fn check_step(r: &Record, spec: &Spec, _th: &Thresholds, what: &str) -> Result<StepUsed, String> {
    check_step_edge(r, spec, spec.sample.internal_edge_ns, what)
}

/// [`check_step`] with `edge` (ns) as the internal edge counted (the gate
/// decks count the faster of internal_edge_ns and the source ramp).
pub(crate) fn check_step_edge(r: &Record, spec: &Spec, edge: f64, what: &str) -> Result<StepUsed, String> {
    check_step_outputs(r, spec, edge, [time_of(r, "sa", what)?, time_of(r, "sb", what)?], what)
}

/// [`check_step_edge`] on a flop deck's record, whose output transitions sa
/// and sb are echoed at fine resolution ([`Record::fine`]).
pub(crate) fn check_step_fine(r: &Record, spec: &Spec, edge: f64, what: &str) -> Result<StepUsed, String> {
    check_step_outputs(r, spec, edge, [r.fine("sa", what)?, r.fine("sb", what)?], what)
}

/// The step rule on a record's step, input ramps (rr, rf) and the output
/// transitions `outs` (s, between the slew thresholds, as the record gives
/// them), with `edge` (ns) as the internal edge: the record's step and the
/// fastest edge counted (ns).
fn check_step_outputs(r: &Record, spec: &Spec, edge: f64, outs: [f64; 2], what: &str) -> Result<StepUsed, String> {
    let step = r.get("step", what)? * 1e9;
    let mut fast = (r.get("rr", what)?.min(r.get("rf", what)?) * 1e9).min(edge);
    for o in outs {
        fast = fast.min(o.abs() * 1e9);
    }
    let allowed = (spec.sample.max_step_fraction * fast).max(spec.sample.min_max_step_ns);
    if step > allowed * 1.0101 {
        return Err(format!("{what}, {}: max step {step} ns exceeds {allowed} ns after the last attempt", r.point()));
    }
    Ok(StepUsed { step_ns: step, fastest_ns: fast })
}

/// A time a deck printed (s): at fine resolution (`{key}_wps`, `{key}_fps`,
/// read by [`Record::fine`]) when the record carries those fields, else the
/// plain value. The step check reads the records of the combinational decks,
/// which print their times fine, and of the flop decks, which print them
/// plainly.
fn time_of(r: &Record, key: &str, what: &str) -> Result<f64, String> {
    if r.values.contains_key(&format!("{key}_wps")) {
        r.fine(key, what)
    } else {
        r.get(key, what)
    }
}

/// The settle time before a measured edge, counted in output transitions:
/// a combinational point's settle time (from the end of one input edge to
/// the start of the next, [`settle_ns`] of its ramps and load) must be at
/// least this many times the slower of the output's times between the slew
/// thresholds measured at the point. An output that moves like an RC step
/// is within 0.5 x 4^-n of the swing n of its 20-80% times after its 50%
/// crossing (3.1% at n = 2, 0.8% at n = 3); the decks also read the output
/// at each measured edge's start and require it within 5% of its rail.
pub const SETTLE_COUNT: f64 = 3.0;

/// Checks a combinational point's settle time (`settle`, s) against the output
/// transitions it measured (`sa`, `sb`, s, printed fine): at least
/// [`SETTLE_COUNT`] times the slower. A shorter settle time is an error
/// naming the point, both values and the count.
pub(crate) fn check_settle(r: &Record, what: &str) -> Result<(), String> {
    let settle = r.get("settle", what)?;
    let slow = r.fine("sa", what)?.abs().max(r.fine("sb", what)?.abs());
    if !(settle >= SETTLE_COUNT * slow) {
        return Err(format!(
            "{what}, {}: settle time {:.4} ns before a measured edge is below {SETTLE_COUNT} times the slower output transition measured ({:.4} ns)",
            r.point(),
            settle * 1e9,
            slow * 1e9
        ));
    }
    Ok(())
}

/// Checks a level is within 5% of the supply from the rail `high`.
pub(crate) fn at_rail(v: f64, high: bool, vdd: f64) -> bool {
    if high { v > 0.95 * vdd } else { v < 0.05 * vdd }
}

/// A combinational point from its record: the delays da and db and the times
/// between the slew thresholds sa and sb (each printed at fine resolution,
/// read by [`Record::fine`]) of the output edges that followed
/// the input's rise (`a`) and fall, put into cell_rise/cell_fall and
/// rise/fall_transition by the output edge; a transition that is not
/// positive is an error naming the point.
pub(crate) fn comb_point(r: &Record, th: &Thresholds, (s, l): (f64, f64), a: Edge, what: &str) -> Result<ArcPoint, String> {
    let da = r.fine("da", what)? * 1e9;
    let db = r.fine("db", what)? * 1e9;
    let ta = th.transition(r.fine("sa", what)? * 1e9);
    let tb = th.transition(r.fine("sb", what)? * 1e9);
    if !(ta > 0.0 && tb > 0.0) {
        return Err(format!("{what}, {}: non-positive transition ({ta}, {tb})", r.point()));
    }
    let (cr, cf, rt, ft) = if a == Edge::Rise { (da, db, ta, tb) } else { (db, da, tb, ta) };
    Ok(ArcPoint { slew: s, load: l, cell_rise: cr, cell_fall: cf, rise_transition: rt, fall_transition: ft })
}

/// The measurement lines of one measured input edge of a combinational deck
/// (`input`, the input's rise or fall, after which the output makes edge
/// `out`), every crossing the first after the set variable `td` and measured
/// at full precision ([`ngspice::fine_crossing`]): the input's crossing of
/// its delay threshold (`tinr`, `tinf`), the output's of its delay threshold
/// (`toa`, `tob`) and of its first and second slew thresholds (`ta1`, `ta2`
/// after the rise, `tb1`, `tb2` after the fall); with `pin`, also the input
/// pin's own slew-threshold crossings (`tpa1`, `tpa2`, `tpb1`, `tpb2`). The
/// delay (`da`, `db`), the output's time between the slew thresholds (`sa`,
/// `sb`) and the pin's (`pr`, `pf`) are differences of those crossings; each
/// value the record prints (the input's crossing, the delay, the times) is
/// split for the fine echo ([`ngspice::fine_echo`]: `NAME_w`, `NAME_f`), which
/// the template's echo line prints. A crossing that does not happen leaves
/// the values made from it unset, a failed measurement of that key.
pub(crate) fn comb_edge_measures(th: &Thresholds, input: Edge, out: Edge, td: &str, pin: bool) -> String {
    let ind = "      ";
    let (x, tin, delay, slew, pslew, in_level) = match input {
        Edge::Rise => ("a", "tinr", "da", "sa", "pr", th.in_rise),
        Edge::Fall => ("b", "tinf", "db", "sb", "pf", th.in_fall),
    };
    let edge_th = |e: Edge| match e {
        Edge::Rise => (th.out_rise, th.rise_lo, th.rise_hi),
        Edge::Fall => (th.out_fall, th.fall_hi, th.fall_lo),
    };
    let (o, lo, hi) = edge_th(out);
    let (_, plo, phi) = edge_th(input);
    let (to, t1, t2, tp1, tp2) = (format!("to{x}"), format!("t{x}1"), format!("t{x}2"), format!("tp{x}1"), format!("tp{x}2"));
    let mut c: Vec<(&str, &str, f64, Edge)> = vec![(tin, "v(in)", in_level, input), (&to, "v(out)", o, out), (&t1, "v(out)", lo, out), (&t2, "v(out)", hi, out)];
    if pin {
        c.extend([(tp1.as_str(), "v(in)", plo, input), (tp2.as_str(), "v(in)", phi, input)]);
    }
    let mut m: Vec<String> = c.iter().map(|(name, node, level, e)| ngspice::fine_crossing(name, node, &v(*level), e.word(), 1, Some(td), ind)).collect();
    m.push(format!("{ind}let {delay} = {to} - {tin}"));
    m.push(format!("{ind}let {slew} = {t2} - {t1}"));
    let mut split = vec![tin, delay, slew];
    if pin {
        m.push(format!("{ind}let {pslew} = {tp2} - {tp1}"));
        split.push(pslew);
    }
    m.extend(split.iter().map(|n| ngspice::fine_echo(n, n, ind).0));
    m.join("\n")
}

/// The filled char_comb.sp of a ramp-driven combinational job (results file
/// `results`), the points in the order run and that order.
fn comb_deck(spec: &Spec, th: &Thresholds, job: &Job, results: &str) -> Result<(String, Vec<(f64, f64)>, Vec<usize>), String> {
    let Kind::Comb { input, output, side, expect } = &job.kind else { return Err(format!("{}: not a combinational arc", job.cell.name)) };
    let cell = job.cell;
    let deck = CellDeck::new(cell, &job.netlist)?;
    let what = format!("{} {input}->{output} side {}", cell.name, side_text(side));
    let a = expect.output_edge(Edge::Rise).ok_or_else(|| format!("{what}: non_unate combinational arcs are not built"))?;
    let b = a.flip();
    let mut f = base_fields(spec, &deck, &job.models, results)?;
    f.insert("INPUT", input.clone());
    f.insert("OUTPUT", output.clone());
    f.insert("SIDE", side_text(side));
    f.insert("FRAC", format!("{}", spec.sample.max_step_fraction));
    f.insert("MIN_STEP", format!("{:e}", spec.sample.min_max_step_ns * 1e-9));
    f.insert("EDGE", format!("{:e}", spec.sample.internal_edge_ns * 1e-9));
    let sources: Vec<String> = side
        .iter()
        .map(|(p, lv)| format!("v_{} {} 0 {}", p.to_lowercase(), side_node(p), if *lv != 0 { spec.corner.supply_v } else { 0.0 }))
        .collect();
    f.insert("SIDE_SOURCES", sources.join("\n"));
    f.insert("PORTS", deck.port_nodes(|p| if p == input { "in".into() } else if p == output { "out".into() } else { side_node(p) }));
    let (order, run_points) = run_order(&job.points);
    let (vecs, _) = point_vectors(spec, th, &run_points, false);
    f.insert("VECTORS", vecs.join("\n"));
    f.insert("AHEAD", format!("{AHEAD_SHARE}"));
    f.insert("INDICES", indices(job.points.len()));
    f.insert("MEASURES", [comb_edge_measures(th, Edge::Rise, a, "$tr0", false), comb_edge_measures(th, Edge::Fall, b, "$tf0", false)].join("\n"));
    Ok((template::render("spice/char_comb.sp", &f)?, run_points, order))
}

fn comb_job(spec: &Spec, th: &Thresholds, job: &Job, dir: &Path) -> Result<(ArcRun, Attempts), String> {
    let Kind::Comb { input, output, side, expect } = &job.kind else { unreachable!() };
    let cell = job.cell;
    let what = format!("{} {input}->{output} side {}", cell.name, side_text(side));
    let name = "char";
    let a = expect.output_edge(Edge::Rise).ok_or_else(|| format!("{what}: non_unate combinational arcs are not built"))?;
    let (text, run_points, order) = comb_deck(spec, th, job, &format!("{name}.res"))?;
    let all = ngspice::run_deck(dir, name, &text, &what)?;
    let recs = last_records(&all, job.points.len(), &what)?;
    let mut points = Vec::new();
    let mut steps = Vec::new();
    let mut sense = None;
    for (k, r) in recs.iter().enumerate() {
        let (v0, vh, vl) = (r.get("v0", &what)?, r.get("vh", &what)?, r.get("vl", &what)?);
        let high_after_rise = if at_rail(vh, true, th.vdd) {
            true
        } else if at_rail(vh, false, th.vdd) {
            false
        } else {
            return Err(format!("{what}, {}: output at {vh} V before the input falls: not settled", r.point()));
        };
        if !at_rail(v0, !high_after_rise, th.vdd) || !at_rail(vl, !high_after_rise, th.vdd) {
            return Err(format!("{what}, {}: output did not start/end at the other rail ({v0} V, {vl} V)", r.point()));
        }
        // The DC state has the input high: the output at the level its rise leaves.
        let vd = r.get("vd", &what)?;
        if !at_rail(vd, high_after_rise, th.vdd) {
            return Err(format!("{what}, {}: output at {vd} V at the DC state (input high), not at the level after the input's rise", r.point()));
        }
        let measured = if high_after_rise { TimingSense::PositiveUnate } else { TimingSense::NegativeUnate };
        if measured != *expect {
            return Err(format!(
                "{what}, {}: simulated sense {} disagrees with the function's {}",
                r.point(),
                measured.liberty_name(),
                expect.liberty_name()
            ));
        }
        sense = Some(measured);
        steps.push(check_step(r, spec, th, &what)?);
        check_settle(r, &what)?;
        let (s, l) = run_points[k];
        check_record_point(r, (s, l), &what)?;
        // The input's crossings must be in the record (a deck that lost them is an error).
        r.fine("tinr", &what)?;
        r.fine("tinf", &what)?;
        points.push(comb_point(r, th, (s, l), a, &what)?);
    }
    let run = ArcRun {
        arc: ArcId { cell: cell.name.clone(), related_pin: input.clone(), pin: output.clone() },
        side: side.clone(),
        sense: sense.ok_or_else(|| format!("{what}: no points"))?,
        points: unorder(&order, points).map_err(|e| format!("{what}: {e}"))?,
        steps: unorder(&order, steps).map_err(|e| format!("{what}: {e}"))?,
    };
    Ok((run, attempts_of(job.points.len(), &all)))
}

/// The fixed data ramp (full swing, ns) of the flop decks.
pub const DATA_RAMP_NS: f64 = 0.05;

/// The crossings the flop decks measure in each run, each at full precision
/// ([`ngspice::fine_crossing`]): the clock's second and third rises at its
/// delay threshold (tc2, tc3); Q's rise after the second clock rise at its
/// delay threshold (toa) and at the lower and upper slew thresholds (ta1,
/// ta2); Q's fall after the third at its delay threshold (tob) and at the
/// upper and lower slew thresholds (tb1, tb2); with `gate`, also the clock
/// pin's lower and upper slew-threshold crossings of its second (p21, p22)
/// and third (p31, p32) rises.
pub(crate) fn flop_crossings(th: &Thresholds, gate: bool) -> String {
    let ind = "      ";
    let mut c: Vec<(&str, &str, f64, &str, usize, Option<&str>)> = vec![
        ("tc2", "v(clk)", th.in_rise, "rise", 2, None),
        ("tc3", "v(clk)", th.in_rise, "rise", 3, None),
    ];
    if gate {
        c.extend([
            ("p21", "v(clk)", th.rise_lo, "rise", 2, None),
            ("p22", "v(clk)", th.rise_hi, "rise", 2, None),
            ("p31", "v(clk)", th.rise_lo, "rise", 3, None),
            ("p32", "v(clk)", th.rise_hi, "rise", 3, None),
        ]);
    }
    c.extend([
        ("toa", "v(out)", th.out_rise, "rise", 1, Some("$te2")),
        ("ta1", "v(out)", th.rise_lo, "rise", 1, Some("$te2")),
        ("ta2", "v(out)", th.rise_hi, "rise", 1, Some("$te2")),
        ("tob", "v(out)", th.out_fall, "fall", 1, Some("$te3")),
        ("tb1", "v(out)", th.fall_hi, "fall", 1, Some("$te3")),
        ("tb2", "v(out)", th.fall_lo, "fall", 1, Some("$te3")),
    ]);
    c.iter()
        .map(|(name, node, level, dir, n, td)| ngspice::fine_crossing(name, node, &v(*level), dir, *n, *td, ind))
        .collect::<Vec<_>>()
        .join("\n")
}

/// The values a flop deck's point record gives at fine resolution (each
/// echoed as whole picoseconds and the fraction, read with
/// [`ngspice::Record::fine`]): the clock's delay-threshold crossings (tc2,
/// tc3) and Q's (toa, tob), the delays da, db and the times between the slew
/// thresholds sa, sb; with `gate`, also the clock pin's 20-80% times pr2,
/// pr3. Returns the deck's split lines and its echo tokens.
pub(crate) fn flop_fine_echo(gate: bool) -> (String, String) {
    let mut names = vec!["tc2", "tc3", "toa", "tob", "da", "db", "sa", "sb"];
    if gate {
        names.extend(["pr2", "pr3"]);
    }
    let (lets, echo): (Vec<String>, Vec<String>) = names.iter().map(|n| ngspice::fine_echo(n, n, "      ")).unzip();
    (lets.join("\n"), echo.join(" "))
}

/// A flop point from its record: cell_rise and cell_fall from the delays
/// da, db, rise_transition and fall_transition from the times between the
/// slew thresholds sa, sb, each read at fine resolution; a transition that
/// is not positive is an error naming the point.
pub(crate) fn flop_point(r: &Record, th: &Thresholds, (s, l): (f64, f64), what: &str) -> Result<ArcPoint, String> {
    let cr = r.fine("da", what)? * 1e9;
    let cf = r.fine("db", what)? * 1e9;
    let rt = th.transition(r.fine("sa", what)? * 1e9);
    let ft = th.transition(r.fine("sb", what)? * 1e9);
    if !(rt > 0.0 && ft > 0.0) {
        return Err(format!("{what}, {}: non-positive transition ({rt}, {ft})", r.point()));
    }
    Ok(ArcPoint { slew: s, load: l, cell_rise: cr, cell_fall: cf, rise_transition: rt, fall_transition: ft })
}

fn flop_job(spec: &Spec, th: &Thresholds, job: &Job, dir: &Path) -> Result<(ArcRun, Attempts), String> {
    let Kind::Flop { clock, output } = &job.kind else { unreachable!() };
    let cell = job.cell;
    let data = cell.next_state.clone().ok_or_else(|| format!("{}: flop without next_state", cell.name))?;
    if !cell.inputs.contains(&data) {
        return Err(format!("{}: next_state {data} is not an input pin", cell.name));
    }
    let deck = CellDeck::new(cell, &job.netlist)?;
    let what = format!("{} {clock}->{output} (rising_edge)", cell.name);
    let name = "char";
    let mut f = base_fields(spec, &deck, &job.models, &format!("{name}.res"))?;
    f.insert("CLOCK", clock.clone());
    f.insert("OUTPUT", output.clone());
    f.insert("FRAC", format!("{}", spec.sample.max_step_fraction));
    f.insert("MIN_STEP", format!("{:e}", spec.sample.min_max_step_ns * 1e-9));
    f.insert("EDGE", format!("{:e}", spec.sample.internal_edge_ns * 1e-9));
    f.insert("DATA_RAMP", format!("{:e}", DATA_RAMP_NS * 1e-9));
    f.insert("PORTS", deck.port_nodes(|p| if p == clock { "clk".into() } else if p == output { "out".into() } else if p == data { "d".into() } else { side_node(p) }));
    let (order, run_points) = run_order(&job.points);
    let (vecs, _) = point_vectors(spec, th, &run_points, true);
    f.insert("VECTORS", vecs.join("\n"));
    f.insert("AHEAD", format!("{AHEAD_SHARE}"));
    f.insert("INDICES", indices(job.points.len()));
    f.insert("CROSSINGS", flop_crossings(th, false));
    let (lets, echo) = flop_fine_echo(false);
    f.insert("FINE_LETS", lets);
    f.insert("FINE_ECHO", echo);
    let text = template::render("spice/char_flop.sp", &f)?;
    let all = ngspice::run_deck(dir, name, &text, &what)?;
    let recs = last_records(&all, job.points.len(), &what)?;
    let mut points = Vec::new();
    let mut steps = Vec::new();
    for (k, r) in recs.iter().enumerate() {
        let (v2, v3, vl) = (r.get("v2", &what)?, r.get("v3", &what)?, r.get("vl", &what)?);
        if !at_rail(v2, false, th.vdd) || !at_rail(v3, true, th.vdd) || !at_rail(vl, false, th.vdd) {
            return Err(format!("{what}, {}: Q not at the expected rails (low {v2} V, high {v3} V, low {vl} V)", r.point()));
        }
        steps.push(check_step_fine(r, spec, spec.sample.internal_edge_ns, &what)?);
        let (s, l) = run_points[k];
        check_record_point(r, (s, l), &what)?;
        points.push(flop_point(r, th, (s, l), &what)?);
    }
    let run = ArcRun {
        arc: ArcId { cell: cell.name.clone(), related_pin: clock.clone(), pin: output.clone() },
        side: SideState::new(),
        sense: TimingSense::NonUnate,
        points: unorder(&order, points).map_err(|e| format!("{what}: {e}"))?,
        steps: unorder(&order, steps).map_err(|e| format!("{what}: {e}"))?,
    };
    Ok((run, attempts_of(job.points.len(), &all)))
}

/// Side levels of the other inputs while `pin`'s capacitance is measured: for a
/// flop, CLK low while D is measured and D low while CLK is measured; for a
/// combinational pin, its first sensitizing state to the first output.
pub(crate) fn cap_side(cell: &CellSpec, pin: &str) -> Result<SideState, String> {
    if cell.clock.is_some() {
        return Ok(cell.inputs.iter().filter(|p| *p != pin).map(|p| (p.clone(), 0u8)).collect());
    }
    let out = cell.outputs.first().ok_or_else(|| format!("{}: no output", cell.name))?;
    let f = function_of(cell, out)?;
    crate::formats::liberty::function::sensitizing_states(f, &cell.inputs, pin)?
        .into_iter()
        .next()
        .ok_or_else(|| format!("{}: output never follows {pin}", cell.name))
}

/// The slew (ns) of the capacitance runs: the cell's smallest index_1 point
/// (0.0230506 ns on the sample's grids, the slew these runs took before the
/// grids lost the kit's 0.01 ns point, when it was the second-smallest; the
/// charge a ramp puts into a pin depends on its slew).
pub fn cap_slew(cell: &CellSpec) -> f64 {
    cell.slews_ns.iter().copied().fold(f64::INFINITY, f64::min)
}

/// The load (pF) of the capacitance runs: the cell's second-smallest index_2 point.
pub fn cap_load(cell: &CellSpec) -> f64 {
    let mut s = cell.loads_pf.clone();
    s.sort_by(|a, b| a.total_cmp(b));
    s[1.min(s.len() - 1)]
}

/// The times (ns) of a capacitance run: the pin sits high at DC, its
/// history ramp falls at t0 (not measured), the measured rising ramp starts
/// at t1, the measured falling one at t2, the run stops at tstop, with
/// maximum step `step`.
struct CapWindow {
    t0: f64,
    t1: f64,
    t2: f64,
    tstop: f64,
    step: f64,
}

/// The capacitance run's window for `cell` (see [`cap_slew`], [`cap_load`]):
/// each ramp starts the settle time ([`settle_ns`] of the slower ramp and the
/// load) after the end of the one before, so that each measured ramp follows
/// a real opposite ramp of the pin, never the DC state.
fn cap_window(spec: &Spec, th: &Thresholds, cell: &CellSpec) -> CapWindow {
    let s = cap_slew(cell);
    let l = cap_load(cell);
    let (r1, r2) = (th.ramp_rise(s), th.ramp_fall(s));
    let set = settle_ns(r1.max(r2), l);
    let t0 = 0.2;
    let t1 = t0 + r2 + set;
    let t2 = t1 + r1 + set;
    let tstop = t2 + r2 + set + 0.05;
    let step = (spec.sample.cap_step_fraction * r1.min(r2)).max(spec.sample.min_max_step_ns);
    CapWindow { t0, t1, t2, tstop, step }
}

/// Input capacitance by charge: the pin's source, high at DC, ramps down
/// (the history ramp), 0 -> supply and back with the slew of [`cap_slew`]
/// (see [`cap_window`]) while the output drives the load of
/// [`cap_load`] and the other inputs sit at [`cap_side`]; rise_capacitance is
/// the charge the source delivers over the rising ramp divided by the supply,
/// fall_capacitance the charge it takes back over the falling ramp divided by
/// the supply. One session loops over the cell's input pins.
/// The filled char_cap.sp of a cell's capacitance job (results file `results`).
fn cap_deck(spec: &Spec, th: &Thresholds, job: &Job, results: &str) -> Result<String, String> {
    let cell = job.cell;
    let deck = CellDeck::new(cell, &job.netlist)?;
    let vdd = spec.corner.supply_v;
    let s = cap_slew(cell);
    let (r1, r2) = (th.ramp_rise(s), th.ramp_fall(s));
    let l = cap_load(cell);
    let CapWindow { t0, t1, t2, tstop, step } = cap_window(spec, th, cell);
    let pins = &cell.inputs;
    let out = cell.outputs.first().ok_or_else(|| format!("{}: no output", cell.name))?;
    // a_j[k], b_j[k]: levels of source j before/after its ramps in row k.
    let mut vecs = Vec::new();
    let mut alters = Vec::new();
    let mut meas = Vec::new();
    let mut echo = Vec::new();
    let mut sources = Vec::new();
    let levels = cap_levels(cell, vdd)?;
    for (j, pj) in pins.iter().enumerate() {
        let (a, b) = &levels[j];
        vecs.push(ngspice::compose(&format!("a{j}"), a));
        vecs.push(ngspice::compose(&format!("b{j}"), b));
        sources.push(format!("vp{j} {} 0 0", side_node(pj)));
        alters.push(format!("  let x = a{j}[$k]\n  set a{j} = \"$&x\"\n  let x = b{j}[$k]\n  set b{j} = \"$&x\""));
        alters.push(format!(
            "  alter @vp{j}[pwl] = [ 0 $b{j} {} $b{j} {} $a{j} {} $a{j} {} $b{j} {} $b{j} {} $a{j} ]",
            ngspice::num(t0 * 1e-9),
            ngspice::num((t0 + r2) * 1e-9),
            ngspice::num(t1 * 1e-9),
            ngspice::num((t1 + r1) * 1e-9),
            ngspice::num(t2 * 1e-9),
            ngspice::num((t2 + r2) * 1e-9)
        ));
        meas.push(format!("  meas tran qr{j} integ i(vp{j}) from={} to={}", ngspice::num(t1 * 1e-9), ngspice::num((t1 + r1) * 1e-9)));
        meas.push(format!("  meas tran qf{j} integ i(vp{j}) from={} to={}", ngspice::num(t2 * 1e-9), ngspice::num((t2 + r2) * 1e-9)));
        echo.push(format!("qr{j}=$&qr{j} qf{j}=$&qf{j}"));
    }
    let mut f = base_fields(spec, &deck, &job.models, results)?;
    f.insert("SOURCES", sources.join("\n"));
    f.insert("PORTS", deck.port_nodes(|p| if p == out { "out".into() } else { side_node(p) }));
    f.insert("LOAD", format!("{:e}", l * 1e-12));
    f.insert("VECTORS", vecs.join("\n"));
    f.insert("INDICES", indices(pins.len()));
    f.insert("ALTERS", alters.join("\n"));
    f.insert("STEP", format!("{:e}", step * 1e-9));
    f.insert("TSTOP", format!("{:e}", tstop * 1e-9));
    f.insert("MEASURES", meas.join("\n"));
    f.insert("ECHO", echo.join(" "));
    template::render("spice/char_cap.sp", &f)
}

/// A cell's capacitance session: its pins' capacitances, its pins and runs,
/// and its fixed maximum step (ns) as every pin's record gives it (records
/// that give two steps are an error).
fn cap_job(spec: &Spec, th: &Thresholds, job: &Job, dir: &Path) -> Result<(Vec<PinCap>, Attempts, f64), String> {
    let cell = job.cell;
    let what = format!("{} input capacitance", cell.name);
    let name = "cap";
    let vdd = spec.corner.supply_v;
    let pins = &cell.inputs;
    let text = cap_deck(spec, th, job, &format!("{name}.res"))?;
    let recs = ngspice::run_deck(dir, name, &text, &what)?;
    let mut caps = Vec::new();
    let mut step: Option<f64> = None;
    for (k, pin) in pins.iter().enumerate() {
        let r = recs
            .iter()
            .rev()
            .find(|r| r.get("pt", &what).ok() == Some(k as f64))
            .ok_or_else(|| format!("{what}: no results for pin {pin}"))?;
        let w = format!("{what}, pin {pin}");
        let st = r.get("step", &w)? * 1e9;
        if let Some(s) = step.filter(|s| *s != st) {
            return Err(format!("{w}: max step {st} ns, another pin's record gives {s} ns"));
        }
        step = Some(st);
        let rise = -r.get(&format!("qr{k}"), &w)? / vdd * 1e12;
        let fall = r.get(&format!("qf{k}"), &w)? / vdd * 1e12;
        if !(rise > 0.0 && fall > 0.0) {
            return Err(format!("{w}: non-positive capacitance (rise {rise} pF, fall {fall} pF)"));
        }
        caps.push(PinCap { cell: cell.name.clone(), pin: pin.clone(), rise, fall });
    }
    let step = step.ok_or_else(|| format!("{what}: no pin"))?;
    Ok((caps, attempts_of(pins.len(), &recs), step))
}

/// The written model of an arc: per table entry the greatest value across the
/// side-state runs, over the grid the runs share (every run must hold the same
/// points in the same order and the same sense).
pub fn worst(runs: &[ArcRun], timing_type: TimingType) -> Result<ArcModel, String> {
    combine(runs, timing_type, f64::max)
}

/// Per table entry the least value across the side-state runs: not written to
/// any library; the report uses it to show how far a min-for-max writer would
/// be from the direct runs.
pub fn least(runs: &[ArcRun], timing_type: TimingType) -> Result<ArcModel, String> {
    combine(runs, timing_type, f64::min)
}

fn combine(runs: &[ArcRun], timing_type: TimingType, pick: fn(f64, f64) -> f64) -> Result<ArcModel, String> {
    let first = runs.first().ok_or("worst: no runs")?;
    for r in runs {
        if r.arc != first.arc {
            return Err(format!("worst: runs of different arcs ({} and {})", first.arc, r.arc));
        }
        if r.sense != first.sense {
            return Err(format!("{}: side states measured different senses ({} and {})", first.arc, first.sense.liberty_name(), r.sense.liberty_name()));
        }
        if r.points.len() != first.points.len() || r.points.iter().zip(&first.points).any(|(a, b)| a.slew != b.slew || a.load != b.load) {
            return Err(format!("{}: side states ran different points", first.arc));
        }
    }
    let mut slews: Vec<f64> = Vec::new();
    let mut loads: Vec<f64> = Vec::new();
    for p in &first.points {
        if !slews.contains(&p.slew) {
            slews.push(p.slew);
        }
        if !loads.contains(&p.load) {
            loads.push(p.load);
        }
    }
    slews.sort_by(|a, b| a.total_cmp(b));
    loads.sort_by(|a, b| a.total_cmp(b));
    if slews.len() * loads.len() != first.points.len() {
        return Err(format!("{}: {} points do not form a {}x{} grid", first.arc, first.points.len(), slews.len(), loads.len()));
    }
    let mut tables = BTreeMap::new();
    for kind in TableKind::ALL {
        let mut values = vec![vec![f64::NAN; loads.len()]; slews.len()];
        for (i, s) in slews.iter().enumerate() {
            for (j, l) in loads.iter().enumerate() {
                let mut best: Option<f64> = None;
                for r in runs {
                    let p = r.points.iter().find(|p| p.slew == *s && p.load == *l).ok_or_else(|| format!("{}: no point ({s}, {l})", first.arc))?;
                    let x = p.get(kind);
                    best = Some(match best {
                        None => x,
                        Some(b) => pick(b, x),
                    });
                }
                values[i][j] = best.unwrap();
            }
        }
        tables.insert(kind, Table { index_1: slews.clone(), index_2: loads.clone(), values });
    }
    Ok(ArcModel { arc: first.arc.clone(), timing_type, timing_sense: first.sense, tables })
}

#[cfg(test)]
mod tests;
