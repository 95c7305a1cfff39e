//! Gate-driven characterization (spec `[sample.input] mode = "gate"`): the
//! related input pin of every delay and transition table is driven by the
//! pre-driver chain ([`Predriver`]), the first stage fed by a source ramp of
//! `source_ramp_ns`, with a capacitor Cx on the pin's net (the net also
//! carries the cell's own pin, the load the pre-driver drives).
//!
//! Deck templates: templates/spice/char_comb_gate.sp (combinational arcs),
//! char_flop_gate.sp (a flop's clock arc). Each session first tunes Cx, for
//! each slew of its points and each edge it needs at the pin, by bisection
//! inside ngspice: both bracket ends are run first (tune_cap_min_pf must give
//! a 20-80% slew at the pin below the target, tune_cap_max_pf one above it),
//! then tune_halvings halvings in log scale, then one final run at the
//! bracket's geometric middle, which gives the tuned slew and the pin's
//! waveform at the spec's levels. The points then run with the tuned Cx; each
//! measures the pin's slew again, and a point whose slew misses its index_1
//! value by more than slew_tolerance is an error. Delays run from the pin's
//! crossing, not the source's.
//!
//! A combinational point runs two transients (the pin rising with its Cx,
//! then falling with its own), each measuring its edge after a real opposite
//! edge of the pin (the history edge, driven through the same Cx, so its
//! slew is what that Cx gives), never from the DC state (see
//! [`comb_vectors`]); a flop point runs one (three clock rises at the pin
//! with the rising edge's Cx, the second and third timed, each after a real
//! clock fall; D keeps its ramp drive). The tunings run the measured edge
//! alone from the DC state; every point measures its pin's slew again at the
//! measured edges, after the history, and checks it against index_1.

use std::collections::BTreeMap;
use std::path::Path;

use super::{
    at_rail, attempts_of, base_fields, check_record_point, first_step_ns, indices, last_records, run_order, settle_ns,
    side_node, side_text, unorder, v, Attempts, CellDeck, Job, Kind, Thresholds, AHEAD_SHARE, DATA_RAMP_NS,
};
use crate::model::{ArcId, ArcRun, DriverWaveform, Edge, SideState, TimingSense};
use crate::sim::ngspice::{self, Record};
use crate::sim::predriver::Predriver;
use crate::spec::{InputMode, Spec};
use crate::template;

/// One tuning of Cx: a session's pin, edge and index_1 target.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Tuning {
    /// Cell name.
    pub cell: String,
    /// The driven input pin.
    pub pin: String,
    /// The arc's output pin (the session's arc).
    pub output: String,
    /// The session's side state (empty for a flop's clock arc).
    pub side: SideState,
    /// The edge at the pin.
    pub edge: Edge,
    /// The index_1 value tuned to, ns.
    pub target_ns: f64,
    /// The tuned capacitor, pF.
    pub cx_pf: f64,
    /// The table slew the tuning's final run measured at the pin, ns.
    pub slew_ns: f64,
    /// The largest |measured / target - 1| of the pin's slew over the points
    /// that ran with this Cx (0 when none did).
    pub max_miss: f64,
}

/// The pin's waveform of one tuning's final run, before it is put into a
/// [`DriverWaveform`] by [`driver_waveforms`].
#[derive(Debug, Clone, PartialEq)]
pub struct WaveRow {
    /// Cell name.
    pub cell: String,
    /// Pin.
    pub pin: String,
    /// Edge at the pin.
    pub edge: Edge,
    /// The index_1 target, ns.
    pub target_ns: f64,
    /// The measured table slew, ns.
    pub slew_ns: f64,
    /// The normalized levels (the spec's waveform_levels).
    pub levels: Vec<f64>,
    /// Times (ns) of each level's crossing from the first level's.
    pub times_ns: Vec<f64>,
}

/// What a gate session gives beside its run.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct GateOut {
    /// Its tunings.
    pub tunings: Vec<Tuning>,
    /// The pin's waveform of each tuning.
    pub waves: Vec<WaveRow>,
}

/// Checks the drive given agrees with the spec's input mode: a pre-driver
/// for "gate", none for "ramp".
pub fn check_drive(mode: InputMode, drive: Option<&Predriver>) -> Result<(), String> {
    match (mode, drive) {
        (InputMode::Gate, Some(_)) | (InputMode::Ramp, None) => Ok(()),
        (InputMode::Gate, None) => Err("characterization: sample.input.mode is \"gate\" but no pre-driver chain was given".into()),
        (InputMode::Ramp, Some(_)) => {
            Err("characterization: sample.input.mode is \"ramp\" but a pre-driver chain was given".into())
        }
    }
}

/// The source levels (before, after) of a single edge `edge` at the pin: the
/// source moves the other way when the chain inverts.
pub fn source_levels(inverting: bool, edge: Edge, vdd: f64) -> (f64, f64) {
    let rise = (edge == Edge::Rise) != inverting;
    if rise { (0.0, vdd) } else { (vdd, 0.0) }
}

/// The deck's `.include` lines: the cell's netlist, then each pre-driver
/// netlist once (none for a stage of the cell itself, whose subcircuit the
/// cell's netlist already defines).
pub fn include_lines(cell: &str, cell_netlist: &Path, drive: &Predriver) -> String {
    let mut seen = vec![cell.to_string()];
    let mut out = vec![format!(".include \"{}\"", cell_netlist.display())];
    for s in &drive.stages {
        if !seen.contains(&s.cell) {
            seen.push(s.cell.clone());
            let p = s.netlist.canonicalize().unwrap_or(s.netlist.clone());
            out.push(format!(".include \"{}\"", p.display()));
        }
    }
    out.join("\n")
}

/// The chain's instance lines: stage 0 from node `src`, each stage into the
/// next (nodes pd1, pd2, ...), the last into `pin`; supplies and bodies on the
/// rails. A port that is none of the stage's input, output and the four rails
/// is an error naming the cell and the port.
pub fn chain_lines(drive: &Predriver, pin: &str) -> Result<String, String> {
    if drive.stages.is_empty() {
        return Err("pre-driver: no stage".into());
    }
    let n = drive.stages.len();
    let mut lines = Vec::new();
    for (i, s) in drive.stages.iter().enumerate() {
        let a = if i == 0 { "src".to_string() } else { format!("pd{i}") };
        let y = if i + 1 == n { pin.to_string() } else { format!("pd{}", i + 1) };
        let nodes = s
            .ports
            .iter()
            .map(|p| match p.as_str() {
                "VGND" | "VNB" => Ok("vgnd".to_string()),
                "VPWR" | "VPB" => Ok("vpwr".to_string()),
                x if x == s.input => Ok(a.clone()),
                x if x == s.output => Ok(y.clone()),
                x => Err(format!("pre-driver cell {}: port {x} is neither its input, its output nor a rail", s.cell)),
            })
            .collect::<Result<Vec<_>, _>>()?;
        lines.push(format!("xpd{i} {} {}", nodes.join(" "), s.cell));
    }
    Ok(lines.join("\n"))
}

/// One tuning a session runs: a slew target and an edge at the pin, with the
/// output load the tuning runs with (the least load of the session's points
/// at that slew).
#[derive(Debug, Clone, PartialEq)]
pub struct TuneRow {
    /// index_1 target, ns.
    pub slew: f64,
    /// Edge at the pin.
    pub edge: Edge,
    /// Output load during the tuning, pF.
    pub load: f64,
}

/// The tunings of a session: each distinct slew of `points` (ascending) for
/// each edge of `edges`, in that order (row index = slew index x edges +
/// edge index).
pub fn tune_rows(points: &[(f64, f64)], edges: &[Edge]) -> Vec<TuneRow> {
    let mut slews: Vec<f64> = Vec::new();
    for (s, _) in points {
        if !slews.contains(s) {
            slews.push(*s);
        }
    }
    slews.sort_by(|a, b| a.total_cmp(b));
    let mut rows = Vec::new();
    for s in slews {
        let load = points.iter().filter(|p| p.0 == s).map(|p| p.1).fold(f64::INFINITY, f64::min);
        for e in edges {
            rows.push(TuneRow { slew: s, edge: *e, load });
        }
    }
    rows
}

/// The row of `rows` for slew `s` and edge `e`; an error when there is none.
pub fn row_of(rows: &[TuneRow], s: f64, e: Edge) -> Result<usize, String> {
    rows.iter().position(|r| r.slew == s && r.edge == e).ok_or_else(|| format!("no tuning for slew {s} ns, {} edge", e.word()))
}

/// Windows and step of one tuning's runs (ns): the bisection's runs stop at
/// `window` (the pin's edge has passed its upper slew threshold by then at a
/// slew up to the target's), the final run at `final_window` (the pin near
/// its rail, for the waveform's last level), all at maximum step `step`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TuneWindow {
    /// Stop time of the bracket and halving runs.
    pub window: f64,
    /// Stop time of the final run.
    pub final_window: f64,
    /// Maximum step.
    pub step: f64,
}

/// The windows of a tuning row: with `ramp` the full ramp of a linear edge of
/// the target slew (slew / 0.6 for the kit's thresholds), the bisection's
/// runs stop 0.4 ns + the source ramp + 1.25 ramps after 0 (the source starts
/// at 0.2 ns; the pin passes its lower slew threshold within 0.2 ns + the
/// chain's delay and its upper one a slew, 0.6 ramps, later; an edge not past
/// its upper threshold by the window's end counts as slower than the target,
/// which holds while its lower crossing came more than one slew before the
/// end); the final run 3 ramps + 0.2 ns later
/// (the pin near its rail, for the last waveform level). The maximum step is
/// sample.input.tune_step_fraction of the fastest edge that shapes the pin's
/// waveform (the ramp and internal_edge_ns, the stand-in for the chain's
/// internal edges; the source ramp's corners are breakpoints, see
/// [`gate_edge_ns`]); the step check does not divide it, so its
/// sessions tune the same capacitor: the tuning measures the pin only, and
/// every point measures it again under the full rule (its output edges
/// counted too), where a miss is an error.
pub fn tune_window(spec: &Spec, th: &Thresholds, row: &TuneRow) -> TuneWindow {
    let ramp = ramp_of(th, row.edge, row.slew);
    let src = spec.sample.input.source_ramp_ns;
    let window = 0.4 + src + 1.25 * ramp;
    let final_window = window + 3.0 * ramp + 0.2;
    let step = spec.sample.input.tune_step_fraction * ramp.min(spec.sample.internal_edge_ns);
    TuneWindow { window, final_window, step }
}

/// The full ramp of a linear edge of table slew `s` (ns).
fn ramp_of(th: &Thresholds, e: Edge, s: f64) -> f64 {
    match e {
        Edge::Rise => th.ramp_rise(s),
        Edge::Fall => th.ramp_fall(s),
    }
}

/// The voltage (V) at which an edge crosses normalized level `x` (for a
/// fall, 1 minus the voltage over the supply).
pub fn level_volts(e: Edge, x: f64, vdd: f64) -> f64 {
    match e {
        Edge::Rise => x * vdd,
        Edge::Fall => (1.0 - x) * vdd,
    }
}

/// The edge that counts as the internal edge in the gate decks' step rule:
/// internal_edge_ns, as in the ramp decks. The source ramp is not counted: it
/// is the chain's own input, whose corners ngspice steps to as breakpoints and
/// whose edge its truncation-error control resolves; the pin's edges and the
/// output's are counted, and the step check (step/4) judges the tables. (Counted,
/// the 20 ps source ramp held every gate point to a 1.5 ps step, 2.5 times the
/// ramp decks' count of steps.)
pub fn gate_edge_ns(spec: &Spec) -> f64 {
    spec.sample.internal_edge_ns
}

/// The tuning vectors of a session (seconds, farads, volts): `tgt` the
/// measured-time target (slew x derate), `tload`, `tv1`/`tv2` the source's
/// levels, `tw`/`twf` the windows, `twm` the time the bisection's runs read
/// the pin's level at (10 ps before `tw`), `tst` the step; and `cxt`, the tuned Cx,
/// zero until tuned.
pub fn tune_vectors(spec: &Spec, th: &Thresholds, drive: &Predriver, rows: &[TuneRow]) -> Vec<String> {
    let vdd = spec.corner.supply_v;
    let mut cols: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
    for r in rows {
        let w = tune_window(spec, th, r);
        let (a, b) = source_levels(drive.inverting(), r.edge, vdd);
        cols.entry("tgt").or_default().push(r.slew * th.derate * 1e-9);
        cols.entry("tload").or_default().push(r.load * 1e-12);
        cols.entry("tv1").or_default().push(a);
        cols.entry("tv2").or_default().push(b);
        cols.entry("tw").or_default().push(w.window * 1e-9);
        cols.entry("twm").or_default().push((w.window - 0.01) * 1e-9);
        cols.entry("twf").or_default().push(w.final_window * 1e-9);
        cols.entry("tst").or_default().push(w.step * 1e-9);
        cols.entry("cxt").or_default().push(0.0);
    }
    cols.iter().map(|(n, c)| ngspice::compose(n, c)).collect()
}

/// The rows of `rows` for edge `e`, as the deck's loop list.
fn rows_of_edge(rows: &[TuneRow], e: Edge) -> String {
    rows.iter().enumerate().filter(|(_, r)| r.edge == e).map(|(j, _)| j.to_string()).collect::<Vec<_>>().join(" ")
}

/// The final tuning run's level measurements (`w0`, `w1`, ... at the pin
/// node `pin`) for an edge and their echo fields: each crossing measured at
/// full precision ([`ngspice::fine_crossing`]) and echoed as whole
/// picoseconds and the fraction ([`ngspice::fine_echo`]; the driver
/// waveform's times are differences of these absolute times).
pub fn wave_lines(e: Edge, levels: &[f64], vdd: f64, pin: &str) -> (String, String) {
    let ind = "    ";
    let meas = levels
        .iter()
        .enumerate()
        .map(|(i, x)| {
            let w = format!("w{i}");
            let m = ngspice::fine_crossing(&w, &format!("v({pin})"), &v(level_volts(e, *x, vdd)), e.word(), 1, None, ind);
            format!("{m}\n{}", ngspice::fine_echo(&w, &w, ind).0)
        })
        .collect::<Vec<_>>()
        .join("\n");
    let echo = (0..levels.len()).map(|i| ngspice::fine_echo(&format!("w{i}"), &format!("w{i}"), "").1).collect::<Vec<_>>().join(" ");
    (meas, echo)
}

/// The final tuning run's time between the pin's (node `pin`) slew
/// thresholds for an edge, into the vector `sl`: the first crossing of each
/// threshold (`ts1`, `ts2`) measured at full precision
/// ([`ngspice::fine_crossing`]) and `sl` their difference, which the
/// template splits for its fine echo (`ts`).
pub fn tune_slew_lines(th: &Thresholds, e: Edge, pin: &str) -> String {
    let ind = "  ";
    let (lo, hi) = match e {
        Edge::Rise => (th.rise_lo, th.rise_hi),
        Edge::Fall => (th.fall_hi, th.fall_lo),
    };
    let node = format!("v({pin})");
    [
        ngspice::fine_crossing("ts1", &node, &v(lo), e.word(), 1, None, ind),
        ngspice::fine_crossing("ts2", &node, &v(hi), e.word(), 1, None, ind),
        format!("{ind}let sl = ts2 - ts1"),
    ]
    .join("\n")
}

/// Fields of the tuning part of both gate templates.
fn tune_fields(spec: &Spec, th: &Thresholds, drive: &Predriver, rows: &[TuneRow], pin: &str, f: &mut BTreeMap<&'static str, String>) {
    let i = &spec.sample.input;
    f.insert("TUNE_VECTORS", tune_vectors(spec, th, drive, rows).join("\n"));
    f.insert("TUNE_RISE", rows_of_edge(rows, Edge::Rise));
    f.insert("CMIN", format!("{:e}", i.tune_cap_min_pf * 1e-12));
    f.insert("CMAX", format!("{:e}", i.tune_cap_max_pf * 1e-12));
    f.insert("HALVINGS", (1..=i.tune_halvings).map(|h| h.to_string()).collect::<Vec<_>>().join(" "));
    f.insert("TUNE_RESULTS", TUNE_RESULTS.into());
    f.insert("SRC_RAMP", ngspice::num(i.source_ramp_ns * 1e-9));
    let (m, e) = wave_lines(Edge::Rise, &i.waveform_levels, spec.corner.supply_v, pin);
    f.insert("WAVE_MEAS_RISE", m);
    f.insert("WAVE_ECHO", e);
    f.insert("TS_MEAS_RISE", tune_slew_lines(th, Edge::Rise, pin));
    f.insert("LO_RISE", v(th.rise_lo));
    f.insert("HI_RISE", v(th.rise_hi));
}

/// The file the tuning loops write their records to (beside the points').
pub const TUNE_RESULTS: &str = "tune.res";

/// Checks a bracket record of tuning row `j`: the measured times at the
/// bracket's ends (`slo` at tune_cap_min_pf, `shi` at tune_cap_max_pf, s)
/// must lie below and above the target (`tgt`, s). A miss is an error naming
/// the cell, pin, edge and target: a target the chain cannot reach.
pub fn check_bracket(r: &Record, row: &TuneRow, spec: &Spec, who: &str) -> Result<(), String> {
    let what = format!("{who}: tuning the {} edge to {} ns", row.edge.word(), row.slew);
    let tgt = r.get("tgt", &what)?;
    let (slo, shi) = (r.get("slo", &what)?, r.get("shi", &what)?);
    let i = &spec.sample.input;
    if !(slo < tgt) {
        return Err(format!(
            "{what}: the chain gives {} already at tune_cap_min_pf = {} pF: the target is below its reach",
            fmt_slew(slo),
            i.tune_cap_min_pf
        ));
    }
    if !(shi > tgt) {
        return Err(format!(
            "{what}: the chain gives only {} at tune_cap_max_pf = {} pF: the target is above the bracket",
            fmt_slew(shi),
            i.tune_cap_max_pf
        ));
    }
    Ok(())
}

/// A measured time (s) in ns for an error, or "no edge in the window" for the
/// decks' stand-in of 1 s.
fn fmt_slew(s: f64) -> String {
    if s >= 1.0 { "no edge within the window (slower)".into() } else { format!("{:.6} ns", s * 1e9) }
}

/// Checks a pin slew measured at a point (`measured`, table ns) against its
/// index_1 value `target`: within `tol` x target, else an error naming the
/// cell, pin, edge, point and both values. Returns the signed miss
/// (measured / target - 1).
pub fn check_slew(measured: f64, target: f64, tol: f64, what: &str) -> Result<f64, String> {
    let miss = measured / target - 1.0;
    if !(miss.abs() <= tol) {
        return Err(format!(
            "{what}: the pin's measured slew {measured:.6} ns misses its index_1 value {target} ns by {:.3}% (tolerance {:.3}%)",
            100.0 * miss,
            100.0 * tol
        ));
    }
    Ok(miss)
}

/// Reads the tuning records of a session (`recs`, the tuning results file):
/// the bracket record (stage 0) of every row checked first (in row order),
/// then each row's final record (stage 1): its Cx (F), measured time (s,
/// `ts`, printed fine where the deck does so: the combinational deck) and
/// level crossings (s, printed fine: `w0` the first's, `w1..` each later
/// one's from it; see [`wave_lines`]). A missing record, or level times that do not
/// increase, is an error naming the row.
#[allow(clippy::too_many_arguments)]
pub fn read_tunings(recs: &[Record], rows: &[TuneRow], spec: &Spec, th: &Thresholds, cell: &str, pin: &str, output: &str, side: &SideState) -> Result<(Vec<Tuning>, Vec<WaveRow>), String> {
    let who = format!("{cell} pin {pin} (arc {pin}->{output} side {})", side_text(side));
    let find = |j: usize, stage: f64| {
        recs.iter().find(|r| r.values.get("tune") == Some(&Some(j as f64)) && r.values.get("stage") == Some(&Some(stage)))
    };
    for (j, row) in rows.iter().enumerate() {
        let r = find(j, 0.0).ok_or_else(|| format!("{who}: no bracket record of the tuning of the {} edge to {} ns", row.edge.word(), row.slew))?;
        check_bracket(r, row, spec, &who)?;
    }
    let levels = &spec.sample.input.waveform_levels;
    let mut tunings = Vec::new();
    let mut waves = Vec::new();
    for (j, row) in rows.iter().enumerate() {
        let what = format!("{who}: tuning of the {} edge to {} ns", row.edge.word(), row.slew);
        let r = find(j, 1.0).ok_or_else(|| format!("{what}: no final record"))?;
        let cx = r.get("cx", &what)? * 1e12;
        let slew = th.transition(r.fine("ts", &what)? * 1e9);
        let w: Vec<f64> = (0..levels.len()).map(|i| r.fine(&format!("w{i}"), &what).map(|t| t * 1e9)).collect::<Result<_, _>>()?;
        if w.windows(2).any(|p| !(p[1] > p[0])) {
            return Err(format!("{what}: the level crossings {w:?} ns do not increase"));
        }
        tunings.push(Tuning {
            cell: cell.into(),
            pin: pin.into(),
            output: output.into(),
            side: side.clone(),
            edge: row.edge,
            target_ns: row.slew,
            cx_pf: cx,
            slew_ns: slew,
            max_miss: 0.0,
        });
        let times_ns = w.iter().map(|t| t - w[0]).collect();
        waves.push(WaveRow { cell: cell.into(), pin: pin.into(), edge: row.edge, target_ns: row.slew, slew_ns: slew, levels: levels.clone(), times_ns });
    }
    Ok((tunings, waves))
}

/// The driver waveforms of a characterization: one per (cell, pin, edge), a
/// row per index_1 target (the first session's row for a target several
/// sessions tuned), rows by target ascending; index_1 the measured slews,
/// index_2 the rows' levels. Rows of one waveform at different levels are an
/// error naming it.
pub fn driver_waveforms(waves: &[WaveRow]) -> Result<Vec<DriverWaveform>, String> {
    let mut by: BTreeMap<(String, String, Edge), Vec<&WaveRow>> = BTreeMap::new();
    for w in waves {
        let e = by.entry((w.cell.clone(), w.pin.clone(), w.edge)).or_default();
        if !e.iter().any(|x| x.target_ns == w.target_ns) {
            e.push(w);
        }
    }
    by.into_iter()
        .map(|((cell, pin, edge), mut rows)| {
            rows.sort_by(|a, b| a.target_ns.total_cmp(&b.target_ns));
            let levels = rows[0].levels.clone();
            if rows.iter().any(|r| r.levels != levels || r.times_ns.len() != levels.len()) {
                return Err(format!("{cell} pin {pin} {} edge: waveform rows at different levels", edge.word()));
            }
            Ok(DriverWaveform {
                cell,
                pin,
                edge,
                slews_ns: rows.iter().map(|r| r.slew_ns).collect(),
                levels,
                times_ns: rows.iter().map(|r| r.times_ns.clone()).collect(),
            })
        })
        .collect()
}

/// Reads the tuning results file of a session run in `dir`; a missing or
/// garbled file is an error naming what ran.
fn tune_records(dir: &Path, what: &str) -> Result<Vec<Record>, String> {
    let p = dir.join(TUNE_RESULTS);
    let text = std::fs::read_to_string(&p).map_err(|_| format!("{what}: no tuning results file {}", p.display()))?;
    ngspice::parse_results(&text, what)
}

/// A gate session's point records, tunings and waveform rows.
type GateRecords = (Vec<Record>, Vec<Tuning>, Vec<WaveRow>);

/// A deck's per-point vector lines and each point's (tstop, step0) in ns.
type PointVectors = (Vec<String>, Vec<(f64, f64)>);

/// Runs a gate deck and reads its records: the tunings first (a bracket
/// miss is reported before the points' results are asked for, as the deck
/// stops there), then the points' records.
#[allow(clippy::too_many_arguments)]
fn run_gate_deck(
    dir: &Path,
    name: &str,
    text: &str,
    what: &str,
    rows: &[TuneRow],
    spec: &Spec,
    th: &Thresholds,
    arc: (&str, &str, &str, &SideState),
) -> Result<GateRecords, String> {
    let _ = std::fs::remove_file(dir.join(TUNE_RESULTS));
    let all = ngspice::run_deck(dir, name, text, what).map_err(|e| with_log_errors(e, dir, name));
    let tunes = match tune_records(dir, what) {
        Ok(t) => t,
        Err(e) => return Err(all.err().unwrap_or(e)),
    };
    let (cell, pin, output, side) = arc;
    let (tunings, waves) = read_tunings(&tunes, rows, spec, th, cell, pin, output, side)?;
    Ok((all?, tunings, waves))
}

/// An ngspice failure with the error lines of the run's log (up to five
/// lines that name an error or the line it checked: a garbled netlist names
/// its subcircuit there).
fn with_log_errors(e: String, dir: &Path, name: &str) -> String {
    let log = std::fs::read_to_string(dir.join(format!("{name}.log"))).unwrap_or_default();
    let picked: Vec<&str> = log
        .lines()
        .map(str::trim)
        .filter(|l| {
            let l = l.to_lowercase();
            l.contains("error") || l.starts_with("check line")
        })
        .take(5)
        .collect();
    if picked.is_empty() { e } else { format!("{e}; log errors: {}", picked.join(" | ")) }
}

/// Records each point's pin-slew miss against the tuning it used.
fn note_miss(tunings: &mut [Tuning], j: usize, miss: f64) {
    if let Some(t) = tunings.get_mut(j) {
        t.max_miss = t.max_miss.max(miss.abs());
    }
}

/// The gate comb deck's per-point vectors (seconds, farads), points in the
/// order run: slew, load, newcol, rr, rf (the pin's edges as linear ramps
/// of the slew, for the step rule), hw, hset, tm, tend, tstop, step0, and
/// jr/jf, the tuning rows of the pin's rise and fall. Each of a point's two
/// transients moves the source at 0.2 ns (the pin's history edge), holds it
/// for `hw` after its ramp and moves it back at `tm` (the measured edge):
/// with `r` the slower of the two ramps, `hset` the settle time
/// ([`settle_ns`] of `r` and the load) and the pin's edge given the source
/// ramp and 2 r (a gate's edge has a longer tail than a ramp of its slew),
/// hw = 2 r + hset, tm = 0.2 + source ramp + hw, and the window ends
/// (`tend`) the same source ramp + 2 r + hset after tm. Returns the lines and
/// the (tstop, step0) of each point in ns.
pub fn comb_vectors(spec: &Spec, th: &Thresholds, points: &[(f64, f64)], rows: &[TuneRow]) -> Result<PointVectors, String> {
    let frac = spec.sample.max_step_fraction;
    let min_step = spec.sample.min_max_step_ns;
    let src = spec.sample.input.source_ramp_ns;
    let edge = gate_edge_ns(spec);
    let newcol = super::new_columns(points);
    let names = ["slew", "load", "newcol", "rr", "rf", "hw", "hset", "tm", "tend", "tstop", "step0", "jr", "jf"];
    let mut cols: Vec<Vec<f64>> = vec![Vec::new(); names.len()];
    let mut runs = Vec::new();
    for (&(s, l), nc) in points.iter().zip(newcol) {
        let (r1, r2) = (th.ramp_rise(s), th.ramp_fall(s));
        let r = r1.max(r2);
        let hset = settle_ns(r, l);
        let hw = 2.0 * r + hset;
        let tm = 0.2 + src + hw;
        let tend = tm + src + 2.0 * r + hset;
        let step = first_step_ns(frac, min_step, &[r1, r2, edge], l);
        let (jr, jf) = (row_of(rows, s, Edge::Rise)?, row_of(rows, s, Edge::Fall)?);
        runs.push((tend + 0.05, step));
        let ns = |x: f64| x * 1e-9;
        let row = [ns(s), l * 1e-12, nc, ns(r1), ns(r2), ns(hw), ns(hset), ns(tm), ns(tend), ns(tend + 0.05), ns(step), jr as f64, jf as f64];
        for (c, x) in cols.iter_mut().zip(row) {
            c.push(x);
        }
    }
    Ok((names.iter().zip(&cols).map(|(n, c)| ngspice::compose(n, c)).collect(), runs))
}

/// The gate flop deck's per-point vectors (seconds, farads), points in the
/// order run: slew, load, newcol, rr, rf, pwc (the source's high time after
/// its ramp), per, dper, td (D's rise), e2, e3 (the source's second and third
/// rises), tend, tstop, step0, jr (the tuning row of the pin's rise). The
/// clock is high for the source ramp + rr + the settle time and low for the
/// source ramp + 2 rf + the settle time (at least 4 ns each); D rises 0.2 ns
/// after the low part's pin tail and falls a period later. Returns the lines
/// and the (tstop, step0) of each point in ns.
pub fn flop_vectors(spec: &Spec, th: &Thresholds, points: &[(f64, f64)], rows: &[TuneRow]) -> Result<PointVectors, String> {
    let frac = spec.sample.max_step_fraction;
    let min_step = spec.sample.min_max_step_ns;
    let src = spec.sample.input.source_ramp_ns;
    let edge = gate_edge_ns(spec);
    let newcol = super::new_columns(points);
    let names = ["slew", "load", "newcol", "rr", "rf", "pwc", "per", "dper", "td", "e2", "e3", "tend", "tstop", "step0", "jr"];
    let mut cols: Vec<Vec<f64>> = vec![Vec::new(); names.len()];
    let mut runs = Vec::new();
    for (&(s, l), nc) in points.iter().zip(newcol) {
        let (r1, r2) = (th.ramp_rise(s), th.ramp_fall(s));
        let set = settle_ns(r1.max(r2), l).max(4.0);
        let hi = src + r1 + set;
        let lo = src + 2.0 * r2 + set;
        let per = hi + lo;
        let td = 0.2 + hi + src + 2.0 * r2 + 0.2;
        let (e2, e3) = (0.2 + per, 0.2 + 2.0 * per);
        let tend = e3 + hi;
        let step = first_step_ns(frac, min_step, &[r1, r2, edge], l);
        let jr = row_of(rows, s, Edge::Rise)?;
        runs.push((tend + 0.05, step));
        let ns = |x: f64| x * 1e-9;
        let row = [ns(s), l * 1e-12, nc, ns(r1), ns(r2), ns(hi - src), ns(per), ns(2.0 * per), ns(td), ns(e2), ns(e3), ns(tend), ns(tend + 0.05), ns(step), jr as f64];
        for (c, x) in cols.iter_mut().zip(row) {
            c.push(x);
        }
    }
    Ok((names.iter().zip(&cols).map(|(n, c)| ngspice::compose(n, c)).collect(), runs))
}

/// The runs (stop, step; ns) a gate session takes at least, for its
/// expected length: every tuning's bracket, halving and final runs, and each
/// point's first attempt (two transients a combinational point, one a flop
/// point).
pub fn session_runs(spec: &Spec, th: &Thresholds, job_points: &[(f64, f64)], flop: bool) -> Result<Vec<(f64, f64)>, String> {
    let rows = tune_rows(job_points, &edges_needed(flop));
    let mut runs = Vec::new();
    for r in &rows {
        let w = tune_window(spec, th, r);
        runs.extend(crate::sim::cost::tuning_runs(spec.sample.input.tune_halvings, w.window, w.final_window, w.step));
    }
    let (_, pts) = if flop { flop_vectors(spec, th, job_points, &rows)? } else { comb_vectors(spec, th, job_points, &rows)? };
    let per_point = if flop { 1 } else { 2 };
    for p in pts {
        runs.extend(std::iter::repeat_n(p, per_point));
    }
    Ok(runs)
}

/// The edges a session needs at the pin: both for a combinational arc, the
/// rise only for a flop's clock (only rising clock edges are timed).
pub fn edges_needed(flop: bool) -> Vec<Edge> {
    if flop { vec![Edge::Rise] } else { vec![Edge::Rise, Edge::Fall] }
}

/// What a gate job's deck builder gives its runner: the deck, the tuning
/// rows, the points in the order run and that order.
#[derive(Debug)]
pub(super) struct GateDeck {
    /// The filled template.
    pub text: String,
    /// The session's tunings.
    pub rows: Vec<TuneRow>,
    /// The points in the order run.
    pub run_points: Vec<(f64, f64)>,
    /// Indices into the job's points, in the order run.
    pub order: Vec<usize>,
}

/// The name errors give a gate job: its arc and the chain.
fn gate_what(job: &Job, drive: &Predriver) -> String {
    let chain = drive.stages.iter().map(|s| s.cell.as_str()).collect::<Vec<_>>().join(" -> ");
    match &job.kind {
        Kind::Comb { input, output, side, .. } => format!("{} {input}->{output} side {} (gate-driven by {chain})", job.cell.name, side_text(side)),
        Kind::Flop { clock, output } => format!("{} {clock}->{output} (rising_edge, gate-driven by {chain})", job.cell.name),
        Kind::Caps => format!("{} input capacitance", job.cell.name),
    }
}

/// The filled char_comb_gate.sp of a combinational job (see [`comb_job`]).
pub(super) fn comb_deck(spec: &Spec, th: &Thresholds, job: &Job, drive: &Predriver, results: &str) -> Result<GateDeck, String> {
    let Kind::Comb { input, output, side, expect } = &job.kind else { return Err(format!("{}: not a combinational arc", job.cell.name)) };
    let cell = job.cell;
    let deck = CellDeck::new(cell, &job.netlist)?;
    let what = gate_what(job, drive);
    let a = expect.output_edge(Edge::Rise).ok_or_else(|| format!("{what}: non_unate combinational arcs are not built"))?;
    let b = a.flip();
    let vdd = spec.corner.supply_v;
    let mut f = base_fields(spec, &deck, &job.models, results)?;
    f.remove("NETLIST");
    f.insert("INCLUDES", include_lines(&cell.name, &deck.netlist.canonicalize().unwrap_or(deck.netlist.clone()), drive));
    f.insert("CHAIN", chain_lines(drive, "in")?);
    f.insert("INPUT", input.clone());
    f.insert("OUTPUT", output.clone());
    f.insert("SIDE", side_text(side));
    f.insert("PREDRIVER", drive.stages.iter().map(|s| s.cell.as_str()).collect::<Vec<_>>().join(" -> "));
    f.insert("FRAC", format!("{}", spec.sample.max_step_fraction));
    f.insert("MIN_STEP", format!("{:e}", spec.sample.min_max_step_ns * 1e-9));
    f.insert("EDGE", format!("{:e}", gate_edge_ns(spec) * 1e-9));
    let sources: Vec<String> =
        side.iter().map(|(p, lv)| format!("v_{} {} 0 {}", p.to_lowercase(), side_node(p), if *lv != 0 { vdd } else { 0.0 })).collect();
    f.insert("SIDE_SOURCES", sources.join("\n"));
    f.insert("PORTS", deck.port_nodes(|p| if p == input { "in".into() } else if p == output { "out".into() } else { side_node(p) }));
    let (order, run_points) = run_order(&job.points);
    let rows = tune_rows(&run_points, &edges_needed(false));
    tune_fields(spec, th, drive, &rows, "in", &mut f);
    f.insert("TUNE_FALL", rows_of_edge(&rows, Edge::Fall));
    let (m, _) = wave_lines(Edge::Fall, &spec.sample.input.waveform_levels, vdd, "in");
    f.insert("WAVE_MEAS_FALL", m);
    f.insert("TS_MEAS_FALL", tune_slew_lines(th, Edge::Fall, "in"));
    f.insert("LO_FALL", v(th.fall_lo));
    f.insert("HI_FALL", v(th.fall_hi));
    let (vecs, _) = comb_vectors(spec, th, &run_points, &rows)?;
    f.insert("VECTORS", vecs.join("\n"));
    f.insert("AHEAD", format!("{AHEAD_SHARE}"));
    f.insert("INDICES", indices(job.points.len()));
    let (r0, r1) = source_levels(drive.inverting(), Edge::Rise, vdd);
    f.insert("SRC_RISE", format!("{} {}", v(r0), v(r1)));
    f.insert("SRC_FALL", format!("{} {}", v(r1), v(r0)));
    f.insert("MEASURE_A", super::comb_edge_measures(th, Edge::Rise, a, "$tmm", true));
    f.insert("MEASURE_B", super::comb_edge_measures(th, Edge::Fall, b, "$tmm", true));
    let text = template::render("spice/char_comb_gate.sp", &f)?;
    Ok(GateDeck { text, rows, run_points, order })
}

/// A combinational arc driven by the pre-driver (see the module's text).
pub(super) fn comb_job(spec: &Spec, th: &Thresholds, job: &Job, drive: &Predriver, dir: &Path) -> Result<(ArcRun, Attempts, GateOut), String> {
    let Kind::Comb { input, output, side, expect } = &job.kind else { unreachable!() };
    let cell = job.cell;
    let what = gate_what(job, drive);
    let name = "char";
    let vdd = spec.corner.supply_v;
    let GateDeck { text, rows, run_points, order } = comb_deck(spec, th, job, drive, &format!("{name}.res"))?;
    let a = expect.output_edge(Edge::Rise).ok_or_else(|| format!("{what}: non_unate combinational arcs are not built"))?;
    let (all, mut tunings, waves) = run_gate_deck(dir, name, &text, &what, &rows, spec, th, (&cell.name, input, output, side))?;
    let recs = last_records(&all, job.points.len(), &what)?;
    let tol = spec.sample.input.slew_tolerance;
    let mut points = Vec::new();
    let mut steps = Vec::new();
    let mut sense = None;
    for (k, r) in recs.iter().enumerate() {
        let (v0, vh, vb, vl) = (r.get("v0", &what)?, r.get("vh", &what)?, r.get("vb", &what)?, r.get("vl", &what)?);
        let (vd, vu) = (r.get("vd", &what)?, r.get("vu", &what)?);
        let high_after_rise = if at_rail(vh, true, vdd) {
            true
        } else if at_rail(vh, false, vdd) {
            false
        } else {
            return Err(format!("{what}, {}: output at {vh} V after the pin rose: not settled", r.point()));
        };
        if !at_rail(v0, !high_after_rise, vdd) || !at_rail(vb, high_after_rise, vdd) || !at_rail(vl, !high_after_rise, vdd) {
            return Err(format!("{what}, {}: output not at the expected rails (before the rise {v0} V, before the fall {vb} V, after it {vl} V)", r.point()));
        }
        // Each transient's DC state has the pin at its measured edge's end
        // level, the output at the level that edge leaves.
        if !at_rail(vd, high_after_rise, vdd) || !at_rail(vu, !high_after_rise, vdd) {
            return Err(format!(
                "{what}, {}: output not at the expected rails at the DC states (pin high {vd} V, pin low {vu} V)",
                r.point()
            ));
        }
        let measured = if high_after_rise { TimingSense::PositiveUnate } else { TimingSense::NegativeUnate };
        if measured != *expect {
            return Err(format!("{what}, {}: simulated sense {} disagrees with the function's {}", r.point(), measured.liberty_name(), expect.liberty_name()));
        }
        sense = Some(measured);
        steps.push(super::check_step_edge(r, spec, gate_edge_ns(spec), &what)?);
        super::check_settle(r, &what)?;
        let (s, l) = run_points[k];
        check_record_point(r, (s, l), &what)?;
        r.fine("tinr", &what)?;
        r.fine("tinf", &what)?;
        for (key, e) in [("pr", Edge::Rise), ("pf", Edge::Fall)] {
            let at = format!("{what}, pin {input} {} edge, point ({s} ns, {l} pF)", e.word());
            let m = check_slew(th.transition(r.fine(key, &what)? * 1e9), s, tol, &at)?;
            note_miss(&mut tunings, row_of(&rows, s, e)?, m);
        }
        points.push(super::comb_point(r, th, (s, l), a, &what)?);
    }
    let run = ArcRun {
        arc: ArcId { cell: cell.name.clone(), related_pin: input.clone(), pin: output.clone() },
        side: side.clone(),
        sense: sense.ok_or_else(|| format!("{what}: no points"))?,
        points: unorder(&order, points).map_err(|e| format!("{what}: {e}"))?,
        steps: unorder(&order, steps).map_err(|e| format!("{what}: {e}"))?,
    };
    Ok((run, attempts_of(job.points.len(), &all), GateOut { tunings, waves }))
}

/// The filled char_flop_gate.sp of a flop's clock job (see [`flop_job`]).
pub(super) fn flop_deck(spec: &Spec, th: &Thresholds, job: &Job, drive: &Predriver, results: &str) -> Result<GateDeck, String> {
    let Kind::Flop { clock, output } = &job.kind else { return Err(format!("{}: not a flop's clock arc", job.cell.name)) };
    let cell = job.cell;
    let data = cell.next_state.clone().ok_or_else(|| format!("{}: flop without next_state", cell.name))?;
    if !cell.inputs.contains(&data) {
        return Err(format!("{}: next_state {data} is not an input pin", cell.name));
    }
    let deck = CellDeck::new(cell, &job.netlist)?;
    let vdd = spec.corner.supply_v;
    let mut f = base_fields(spec, &deck, &job.models, results)?;
    f.remove("NETLIST");
    f.insert("INCLUDES", include_lines(&cell.name, &deck.netlist.canonicalize().unwrap_or(deck.netlist.clone()), drive));
    f.insert("CHAIN", chain_lines(drive, "clk")?);
    f.insert("PREDRIVER", drive.stages.iter().map(|s| s.cell.as_str()).collect::<Vec<_>>().join(" -> "));
    f.insert("CLOCK", clock.clone());
    f.insert("OUTPUT", output.clone());
    f.insert("FRAC", format!("{}", spec.sample.max_step_fraction));
    f.insert("MIN_STEP", format!("{:e}", spec.sample.min_max_step_ns * 1e-9));
    f.insert("EDGE", format!("{:e}", gate_edge_ns(spec) * 1e-9));
    f.insert("DATA_RAMP", format!("{:e}", DATA_RAMP_NS * 1e-9));
    f.insert("PORTS", deck.port_nodes(|p| if p == clock { "clk".into() } else if p == output { "out".into() } else if p == data { "d".into() } else { side_node(p) }));
    let (order, run_points) = run_order(&job.points);
    let rows = tune_rows(&run_points, &edges_needed(true));
    tune_fields(spec, th, drive, &rows, "clk", &mut f);
    let (vecs, _) = flop_vectors(spec, th, &run_points, &rows)?;
    f.insert("VECTORS", vecs.join("\n"));
    f.insert("AHEAD", format!("{AHEAD_SHARE}"));
    f.insert("INDICES", indices(job.points.len()));
    f.insert("CROSSINGS", super::flop_crossings(th, true));
    let (lets, echo) = super::flop_fine_echo(true);
    f.insert("FINE_LETS", lets);
    f.insert("FINE_ECHO", echo);
    let (r0, r1) = source_levels(drive.inverting(), Edge::Rise, vdd);
    f.insert("SRC_CLOCK", format!("{} {}", v(r0), v(r1)));
    let text = template::render("spice/char_flop_gate.sp", &f)?;
    Ok(GateDeck { text, rows, run_points, order })
}

/// A flop's clock arc with the clock driven by the pre-driver (see the
/// module's text).
pub(super) fn flop_job(spec: &Spec, th: &Thresholds, job: &Job, drive: &Predriver, dir: &Path) -> Result<(ArcRun, Attempts, GateOut), String> {
    let Kind::Flop { clock, output } = &job.kind else { unreachable!() };
    let cell = job.cell;
    let what = gate_what(job, drive);
    let name = "char";
    let vdd = spec.corner.supply_v;
    let GateDeck { text, rows, run_points, order } = flop_deck(spec, th, job, drive, &format!("{name}.res"))?;
    let (all, mut tunings, waves) = run_gate_deck(dir, name, &text, &what, &rows, spec, th, (&cell.name, clock, output, &SideState::new()))?;
    let recs = last_records(&all, job.points.len(), &what)?;
    let tol = spec.sample.input.slew_tolerance;
    let mut points = Vec::new();
    let mut steps = Vec::new();
    for (k, r) in recs.iter().enumerate() {
        let (v2, v3, vl) = (r.get("v2", &what)?, r.get("v3", &what)?, r.get("vl", &what)?);
        if !at_rail(v2, false, vdd) || !at_rail(v3, true, vdd) || !at_rail(vl, false, vdd) {
            return Err(format!("{what}, {}: Q not at the expected rails (low {v2} V, high {v3} V, low {vl} V)", r.point()));
        }
        steps.push(super::check_step_fine(r, spec, gate_edge_ns(spec), &what)?);
        let (s, l) = run_points[k];
        check_record_point(r, (s, l), &what)?;
        for (key, nth) in [("pr2", "second"), ("pr3", "third")] {
            let at = format!("{what}, pin {clock} rise edge ({nth} clock rise), point ({s} ns, {l} pF)");
            let m = check_slew(th.transition(r.fine(key, &what)? * 1e9), s, tol, &at)?;
            note_miss(&mut tunings, row_of(&rows, s, Edge::Rise)?, m);
        }
        points.push(super::flop_point(r, th, (s, l), &what)?);
    }
    let run = ArcRun {
        arc: ArcId { cell: cell.name.clone(), related_pin: clock.clone(), pin: output.clone() },
        side: SideState::new(),
        sense: TimingSense::NonUnate,
        points: unorder(&order, points).map_err(|e| format!("{what}: {e}"))?,
        steps: unorder(&order, steps).map_err(|e| format!("{what}: {e}"))?,
    };
    Ok((run, attempts_of(job.points.len(), &all), GateOut { tunings, waves }))
}

#[cfg(test)]
mod tests;
