//! Independent verification runs: direct ngspice simulations at given (slew,
//! load) points with their own decks (templates/spice/verify_arc.sp,
//! verify_flop.sp, verify_cap.sp), not the characterization decks. The stimulus
//! is arranged differently (PWL sources, a fixed maximum step, side states
//! looped inside the session, absolute crossing times in both output
//! directions) so that a model can be checked against numbers it was not fit to.
//!
//! These runs are the reference of the unseen-points and pin-capacitance gates,
//! so nothing here is taken from characterization's code: the side states
//! ([`side_states`], from the spec's function strings with the parser and
//! evaluator of src/formats/liberty/function.rs), the threshold voltages and
//! ramp lengths ([`Levels`]), the load and time units ([`farads`],
//! [`seconds`]), the settle times ([`settle_ns`]), the port reading
//! ([`Bench`]) and the capacitance side levels and load ([`cap_side`],
//! [`cap_levels`], [`cap_load_pf`]) are written here from the spec, the
//! netlists and the Liberty header's thresholds, the only inputs the two stages
//! share. A helper shared by both would put one mistake (a missing side state, a
//! ramp of the wrong length, a load in the wrong unit) into the tables and into
//! their reference alike, and the comparison would pass; written twice, such a
//! mistake shows as a difference. src/sim/verify/tests.rs reads this file and
//! fails if its code names the characterization module.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::formats::liberty::function::parse as parse_function;
use crate::model::{ArcId, Edge, LibHeader, PinCap, SideState};
use crate::sim::ngspice::{self, Record};
use crate::sim::pool::Task;
use crate::spec::{CellSpec, Spec};
use crate::template;

/// Threshold voltages and ramp conversions of the direct runs, from the Liberty
/// header's percentages and the supply. An index_1 slew `s` is an input ramp
/// whose time between the slew thresholds is `s * slew_derate_from_library`, so
/// its full 0-100% swing lasts `s * derate / ((upper - lower) / 100)`; a measured
/// time between the slew thresholds is a table transition after division by the
/// derate.
#[derive(Debug, Clone, Copy, PartialEq)]
pub(crate) struct Levels {
    /// Supply (V).
    pub vdd: f64,
    /// Input delay threshold of a rising input (V).
    pub in_rise: f64,
    /// Input delay threshold of a falling input (V).
    pub in_fall: f64,
    /// Output delay threshold of a rising output (V).
    pub out_rise: f64,
    /// Output delay threshold of a falling output (V).
    pub out_fall: f64,
    /// Lower slew threshold of a rising edge (V).
    pub rise_lo: f64,
    /// Upper slew threshold of a rising edge (V).
    pub rise_hi: f64,
    /// Lower slew threshold of a falling edge (V).
    pub fall_lo: f64,
    /// Upper slew threshold of a falling edge (V).
    pub fall_hi: f64,
    /// slew_derate_from_library.
    pub derate: f64,
    /// Fraction of the swing between the slew thresholds of a rising edge.
    pub span_rise: f64,
    /// Fraction of the swing between the slew thresholds of a falling edge.
    pub span_fall: f64,
}

impl Levels {
    /// From the header's percentages and the supply (V). A percentage outside
    /// [0, 100], a lower slew threshold not below the upper one, a derate or a
    /// supply that is not positive is an error.
    pub(crate) fn from_header(h: &LibHeader, vdd: f64) -> Result<Levels, String> {
        if !(vdd > 0.0) {
            return Err(format!("supply {vdd} V is not positive"));
        }
        let pcts = [
            ("input_threshold_pct_rise", h.input_threshold_pct_rise),
            ("input_threshold_pct_fall", h.input_threshold_pct_fall),
            ("output_threshold_pct_rise", h.output_threshold_pct_rise),
            ("output_threshold_pct_fall", h.output_threshold_pct_fall),
            ("slew_lower_threshold_pct_rise", h.slew_lower_threshold_pct_rise),
            ("slew_upper_threshold_pct_rise", h.slew_upper_threshold_pct_rise),
            ("slew_lower_threshold_pct_fall", h.slew_lower_threshold_pct_fall),
            ("slew_upper_threshold_pct_fall", h.slew_upper_threshold_pct_fall),
        ];
        for (name, p) in pcts {
            if !(0.0..=100.0).contains(&p) {
                return Err(format!("{name} {p} is not within 0..100"));
            }
        }
        let span_rise = (h.slew_upper_threshold_pct_rise - h.slew_lower_threshold_pct_rise) / 100.0;
        let span_fall = (h.slew_upper_threshold_pct_fall - h.slew_lower_threshold_pct_fall) / 100.0;
        if !(span_rise > 0.0 && span_fall > 0.0) {
            return Err(format!("slew thresholds give spans {span_rise} (rise) and {span_fall} (fall): the lower threshold must be below the upper"));
        }
        if !(h.slew_derate_from_library > 0.0) {
            return Err(format!("slew_derate_from_library {} is not positive", h.slew_derate_from_library));
        }
        let volts = |pct: f64| pct / 100.0 * vdd;
        Ok(Levels {
            vdd,
            in_rise: volts(h.input_threshold_pct_rise),
            in_fall: volts(h.input_threshold_pct_fall),
            out_rise: volts(h.output_threshold_pct_rise),
            out_fall: volts(h.output_threshold_pct_fall),
            rise_lo: volts(h.slew_lower_threshold_pct_rise),
            rise_hi: volts(h.slew_upper_threshold_pct_rise),
            fall_lo: volts(h.slew_lower_threshold_pct_fall),
            fall_hi: volts(h.slew_upper_threshold_pct_fall),
            derate: h.slew_derate_from_library,
            span_rise,
            span_fall,
        })
    }

    /// Full 0-100% length (ns) of an input ramp in direction `edge` whose
    /// index_1 slew is `slew` ns.
    pub(crate) fn ramp_ns(&self, slew: f64, edge: Edge) -> f64 {
        let span = match edge {
            Edge::Rise => self.span_rise,
            Edge::Fall => self.span_fall,
        };
        slew * self.derate / span
    }

    /// Table transition (ns) from a measured time (ns) between the slew thresholds.
    pub(crate) fn transition_ns(&self, measured: f64) -> f64 {
        measured / self.derate
    }
}

/// Seconds from ns (the spec's and the tables' time unit).
fn seconds(ns: f64) -> f64 {
    ns * 1e-9
}

/// Farads from pF (the spec's and the tables' load unit).
fn farads(pf: f64) -> f64 {
    pf * 1e-12
}

/// Whether a level `v` (V) lies within 5% of the supply from the rail `high`.
fn at_rail(v: f64, high: bool, vdd: f64) -> bool {
    if high { v > 0.95 * vdd } else { v < 0.05 * vdd }
}

/// Time (ns) a direct run leaves after an input ramp of `ramp` ns for an output
/// loaded with `load` pF to settle: 1 ns + 2 ramps + 30 ns/pF. Each window's end
/// level is read and must sit at a rail, so a window too short is an error, not
/// a wrong number.
fn settle_ns(ramp: f64, load: f64) -> f64 {
    1.0 + 2.0 * ramp + 30.0 * load
}

/// Least window (ns) after each clock edge of a flop run, so that the flop's
/// internal nodes have settled before the data input moves.
const FLOP_MIN_SETTLE_NS: f64 = 4.0;

/// Full swing (ns) of the data ramps of the flop runs.
const DATA_RAMP_NS: f64 = 0.05;

/// Every assignment of the inputs other than `input` under which toggling
/// `input` toggles the output of `function` (a Liberty function string of the
/// spec over `pins`), found from the whole truth table. The list is in
/// [`SideState`]'s order (by pin name, then level), so it does not depend on the
/// order in which the spec lists the pins. An input not among `pins`, a pin
/// named twice, a function naming a pin not among `pins`, and an input the
/// output never follows are errors.
pub(crate) fn side_states(function: &str, pins: &[String], input: &str) -> Result<Vec<SideState>, String> {
    let e = parse_function(function)?;
    if !pins.iter().any(|p| p == input) {
        return Err(format!("function {function:?}: input {input} is not among the pins {pins:?}"));
    }
    let mut others: Vec<&String> = pins.iter().filter(|p| *p != input).collect();
    others.sort();
    if others.windows(2).any(|w| w[0] == w[1]) || others.len() + 1 != pins.len() {
        return Err(format!("function {function:?}: a pin is named twice in {pins:?}"));
    }
    let mut named = Vec::new();
    e.vars(&mut named);
    if let Some(n) = named.iter().find(|n| !pins.contains(n)) {
        return Err(format!("function {function:?} names {n}, which is not among the pins {pins:?}"));
    }
    if others.len() > 16 {
        return Err(format!("function {function:?}: {} side inputs are too many for a truth table", others.len()));
    }
    let mut out = Vec::new();
    for m in 0..(1u32 << others.len()) {
        let side: SideState = others.iter().enumerate().map(|(k, p)| ((*p).clone(), ((m >> k) & 1) as u8)).collect();
        let mut all = side.clone();
        all.insert(input.to_string(), 0);
        let low = e.eval(&all)?;
        all.insert(input.to_string(), 1);
        let high = e.eval(&all)?;
        if low != high {
            out.push(side);
        }
    }
    if out.is_empty() {
        return Err(format!("function {function:?}: the output never follows {input}"));
    }
    out.sort();
    Ok(out)
}

/// Side levels of the other inputs while `pin`'s capacitance is measured. A
/// flop: every other input low (the clock low while the data pin is measured,
/// the data low while the clock is). A combinational cell: of the side states
/// under which the first output follows `pin`, the one with the fewest inputs
/// high, ties broken by [`SideState`]'s order.
pub(crate) fn cap_side(cell: &CellSpec, pin: &str) -> Result<SideState, String> {
    if !cell.inputs.iter().any(|p| p == pin) {
        return Err(format!("{}: {pin} is not an input", cell.name));
    }
    if cell.clock.is_some() {
        return Ok(cell.inputs.iter().filter(|p| *p != pin).map(|p| (p.clone(), 0u8)).collect());
    }
    let out = cell.outputs.first().ok_or_else(|| format!("{}: no output", cell.name))?;
    let f = cell.functions.get(out).ok_or_else(|| format!("{}: no function for output {out}", cell.name))?;
    let highs = |s: &SideState| s.values().filter(|v| **v != 0).count();
    side_states(f, &cell.inputs, pin)?
        .into_iter()
        .min_by(|a, b| highs(a).cmp(&highs(b)).then_with(|| a.cmp(b)))
        .ok_or_else(|| format!("{}: output never follows {pin}", cell.name))
}

/// Source levels (V) of the capacitance deck: entry j holds input j's level
/// before and after the step in each row k, where row k steps input k from 0 to
/// the supply and holds every other input at [`cap_side`] of input k. A side
/// state that lacks an input is an error.
pub(crate) fn cap_levels(cell: &CellSpec, vdd: f64) -> Result<Vec<(Vec<f64>, Vec<f64>)>, String> {
    let sides: Vec<SideState> = cell.inputs.iter().map(|p| cap_side(cell, p)).collect::<Result<_, _>>()?;
    let mut out = Vec::new();
    for pj in &cell.inputs {
        let (mut before, mut after) = (Vec::new(), Vec::new());
        for (pk, side) in cell.inputs.iter().zip(&sides) {
            if pk == pj {
                before.push(0.0);
                after.push(vdd);
            } else {
                let lv = side.get(pj).copied().ok_or_else(|| format!("{}: side state of {pk} lacks {pj}", cell.name))?;
                let v = if lv != 0 { vdd } else { 0.0 };
                before.push(v);
                after.push(v);
            }
        }
        out.push((before, after));
    }
    Ok(out)
}

/// Load (pF) on the first output during the capacitance runs: the cell's
/// second-smallest index_2 load (its only one when it has one), a light load
/// that still makes the output move as it does in a path.
pub(crate) fn cap_load_pf(cell: &CellSpec) -> Result<f64, String> {
    let mut l = cell.loads_pf.clone();
    if l.is_empty() {
        return Err(format!("{}: no loads", cell.name));
    }
    l.sort_by(|a, b| a.total_cmp(b));
    Ok(l[1.min(l.len() - 1)])
}

/// The subcircuit under test: its name, its ports in the netlist's order and the
/// netlist file.
pub(crate) struct Bench {
    /// The subcircuit's name.
    name: String,
    /// Its ports in order.
    ports: Vec<String>,
    /// Netlist file.
    netlist: PathBuf,
}

impl Bench {
    /// Reads the ports of `cell`'s subcircuit from `netlist`; every input,
    /// output and rail of the cell must be among them.
    pub(crate) fn new(cell: &CellSpec, netlist: &Path) -> Result<Bench, String> {
        let ports = crate::formats::netlist::file_ports(netlist, &cell.name)?;
        let rails = ["VGND", "VNB", "VPB", "VPWR"].map(String::from);
        if let Some(p) = cell.inputs.iter().chain(&cell.outputs).chain(rails.iter()).find(|p| !ports.contains(p)) {
            return Err(format!("{}: netlist {} has no port {p} (ports {ports:?})", cell.name, netlist.display()));
        }
        Ok(Bench { name: cell.name.clone(), ports, netlist: netlist.to_path_buf() })
    }

    /// The X line's node list: ground and p-well to vgnd, supply and n-well to
    /// vpwr, `node` naming every other port.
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

    /// Fields every verification deck takes: models (the include `models`,
    /// section of the spec's corner), temperature, supply, netlist, cell and
    /// the results file.
    fn fields(&self, spec: &Spec, models: &Path, results: &str) -> Result<BTreeMap<&'static str, String>, String> {
        let mut f = BTreeMap::new();
        f.insert("MODELS", models.display().to_string());
        f.insert("SECTION", spec.corner.model_section.clone());
        f.insert("TEMP", format!("{}", spec.corner.temperature_c));
        f.insert("SUPPLY", format!("{}", spec.corner.supply_v));
        f.insert("NETLIST", self.netlist.canonicalize().unwrap_or(self.netlist.clone()).display().to_string());
        f.insert("CELL", self.name.clone());
        f.insert("RESULTS", results.to_string());
        Ok(f)
    }
}

/// Node name of a pin that is neither the run's input nor its output.
fn pin_node(pin: &str) -> String {
    format!("n_{}", pin.to_lowercase())
}

/// One input edge of one arc at one side state and point.
#[derive(Debug, Clone, PartialEq)]
pub struct VerifyPoint {
    /// Which arc.
    pub arc: ArcId,
    /// Side inputs (empty for a flop's clock arc).
    pub side: SideState,
    /// Input (clock) transition, ns, as index_1 counts it.
    pub slew: f64,
    /// Output load, pF.
    pub load: f64,
    /// The input edge (a flop's records are both clock rises).
    pub input_edge: Edge,
    /// Output level (0 or 1) just before the input edge.
    pub out_before: u8,
    /// Absolute time (ns) of the input edge at its delay threshold.
    pub t_in: f64,
    /// For each output direction: the first crossing of the output delay
    /// threshold in that direction after the start of the input edge, as (delay
    /// from `t_in`, transition between the slew thresholds divided by
    /// slew_derate), ns. `None` when the output does not cross in that
    /// direction before the end of the window; the window holds the input's
    /// return (a combinational input rises, falls and rises again; a flop sees
    /// four clock rises with D alternating), so for a unate arc the direction
    /// that does not follow this edge is met at the next edge, far away, and
    /// `None` is left only where no later edge drives it.
    pub out: BTreeMap<Edge, Option<(f64, f64)>>,
}

/// Lines that copy row `$k` of each named const vector into a set variable of
/// the same name.
fn load_lines(names: &[String]) -> String {
    names
        .iter()
        .map(|n| format!("  let x = {n}[$k]\n  set {n} = \"$&x\""))
        .collect::<Vec<_>>()
        .join("\n")
}

fn side_text(side: &SideState) -> String {
    let v: Vec<String> = side.iter().map(|(k, v)| format!("{k}={v}")).collect();
    format!("{{{}}}", v.join(","))
}

fn v(x: f64) -> String {
    format!("{x:.6}")
}

/// Measurement lines and echo tokens for both output directions after two
/// window starts (set variables `w1`, `w2` named by the caller).
fn crossing_measures(lv: &Levels, starts: [&str; 2]) -> (String, String) {
    let mut m = Vec::new();
    let mut e = Vec::new();
    for (i, st) in starts.iter().enumerate() {
        let n = i + 1;
        for d in [Edge::Rise, Edge::Fall] {
            let c = &d.word()[..1];
            let (o, a, b) = match d {
                Edge::Rise => (lv.out_rise, lv.rise_lo, lv.rise_hi),
                Edge::Fall => (lv.out_fall, lv.fall_hi, lv.fall_lo),
            };
            let w = d.word();
            m.push(format!("  meas tran o{n}{c} when v(out)={} {w}=1 td={st}", v(o)));
            m.push(format!("  meas tran a{n}{c} when v(out)={} {w}=1 td={st}", v(a)));
            m.push(format!("  meas tran b{n}{c} when v(out)={} {w}=1 td={st}", v(b)));
            // Differences at full precision inside ngspice (echo prints 6 digits).
            m.push(format!("  let d{n}{c} = o{n}{c} - tin{n}"));
            m.push(format!("  let s{n}{c} = b{n}{c} - a{n}{c}"));
            e.push(format!("o{n}{c}=$&o{n}{c} d{n}{c}=$&d{n}{c} s{n}{c}=$&s{n}{c}"));
        }
    }
    (m.join("\n"), e.join(" "))
}

/// The fixed maximum step (ns) of a verification row: direct_step_fraction of
/// the faster of the input ramps and 10 ps, floored at min_max_step_ns.
/// Checked against the output transitions measured (see [`check_fixed_step`]).
fn fixed_step(spec: &Spec, r1: f64, r2: f64) -> f64 {
    (spec.sample.direct_step_fraction * r1.min(r2).min(0.01)).max(spec.sample.min_max_step_ns)
}

/// Checks a row's fixed step `step` (ns) against the fastest output
/// transition it measured (`fastest`, ns, between the slew thresholds): at
/// most direct_step_fraction of it, or the floor min_max_step_ns.
fn check_fixed_step(spec: &Spec, step: f64, fastest: f64, what: &str, point: &str) -> Result<(), String> {
    let allowed = (spec.sample.direct_step_fraction * fastest).max(spec.sample.min_max_step_ns);
    if step.is_nan() || step > allowed * 1.0101 {
        return Err(format!("{what}, {point}: fixed step {step} ns exceeds {allowed} ns for the output edges simulated"));
    }
    Ok(())
}

/// Reads the two edges of one row into records.
#[allow(clippy::too_many_arguments)]
fn row_points(
    spec: &Spec,
    lv: &Levels,
    r: &Record,
    what: &str,
    arc: &ArcId,
    side: &SideState,
    slew: f64,
    load: f64,
    edges: [Edge; 2],
    levels_expected: Option<[bool; 4]>,
) -> Result<Vec<VerifyPoint>, String> {
    let ends: Vec<f64> = ["v1", "v2", "v3", "v4"].iter().map(|k| r.get(k, what)).collect::<Result<_, _>>()?;
    let mut bits = [false; 4];
    for (i, x) in ends.iter().enumerate() {
        bits[i] = if at_rail(*x, true, lv.vdd) {
            true
        } else if at_rail(*x, false, lv.vdd) {
            false
        } else {
            return Err(format!("{what}, {}: output at {x} V at the end of window {}: not settled", r.point(), i + 1));
        };
    }
    if let Some(want) = levels_expected {
        if bits != want {
            return Err(format!("{what}, {}: output levels {bits:?} at the window ends, expected {want:?}", r.point()));
        }
    }
    let step = r.get("step", what)? * 1e9;
    let mut out = Vec::new();
    let mut fastest = f64::INFINITY;
    for (i, edge) in edges.iter().enumerate() {
        let n = i + 1;
        let t_in = r.get(&format!("tin{n}"), what)? * 1e9;
        let mut m = BTreeMap::new();
        for dir in [Edge::Rise, Edge::Fall] {
            let c = &dir.word()[..1];
            let o = r.opt(&format!("o{n}{c}"), what)?;
            let val = match o {
                None => None,
                Some(_) => {
                    let d = r.get(&format!("d{n}{c}"), what)? * 1e9;
                    let sab = r.get(&format!("s{n}{c}"), what)? * 1e9;
                    let tr = lv.transition_ns(sab);
                    if tr <= 0.0 {
                        return Err(format!("{what}, {}: non-positive {} transition after edge {n}", r.point(), dir.word()));
                    }
                    fastest = fastest.min(sab);
                    Some((d, tr))
                }
            };
            m.insert(dir, val);
        }
        out.push(VerifyPoint {
            arc: arc.clone(),
            side: side.clone(),
            slew,
            load,
            input_edge: *edge,
            out_before: bits[i] as u8,
            t_in,
            out: m,
        });
    }
    check_fixed_step(spec, step, fastest, what, &r.point())?;
    Ok(out)
}

struct VJob {
    input: String,
    output: String,
    sides: Vec<SideState>,
}

/// Direct runs of every arc of `cell` at every sensitizing side state at the
/// given (slew ns, load pF) points: one ngspice session per (cell, arc) that
/// loops over points and side states, jobs on spec.sample.workers workers
/// under `run_dir`, every deck reading the model include `models`. A
/// combinational arc gives, per row, a record for the input rise and one for
/// the input fall; a flop's clock arc gives a record for a clock rise after
/// which Q rises and one after which Q falls.
pub fn verify_points(
    spec: &Spec,
    header: &LibHeader,
    models: &Path,
    cell: &CellSpec,
    netlist: &Path,
    points: &[[f64; 2]],
    run_dir: &Path,
) -> Result<Vec<VerifyPoint>, String> {
    let tasks = point_tasks(spec, header, models, cell, netlist, points)?;
    let res = crate::sim::pool::run_tasks(&format!("verify {}", cell.name), spec.sample.workers, run_dir, tasks)?;
    Ok(res.into_iter().flatten().collect())
}

/// The sessions of [`verify_points`] as pool tasks, each with its expected
/// length (devices times time points), for a pool the caller runs.
pub fn point_tasks<'a>(
    spec: &'a Spec,
    header: &LibHeader,
    models: &Path,
    cell: &'a CellSpec,
    netlist: &Path,
    points: &'a [[f64; 2]],
) -> Result<Vec<Task<'a, Vec<VerifyPoint>>>, String> {
    let lv = Levels::from_header(header, spec.corner.supply_v)?;
    if points.is_empty() {
        return Err(format!("{}: no points to verify", cell.name));
    }
    let mut jobs = Vec::new();
    for out in &cell.outputs {
        if let Some(clock) = &cell.clock {
            jobs.push(VJob { input: clock.clone(), output: out.clone(), sides: vec![SideState::new()] });
            continue;
        }
        let f = cell.functions.get(out).ok_or_else(|| format!("{}: no function for {out}", cell.name))?;
        for input in &cell.inputs {
            jobs.push(VJob { input: input.clone(), output: out.clone(), sides: side_states(f, &cell.inputs, input)? });
        }
    }
    let devices = crate::sim::cost::netlist_devices(netlist)?;
    let mut tasks = Vec::new();
    for job in jobs {
        let label = format!("{} {}->{} (verify), {} points x {} side states", cell.name, job.input, job.output, points.len(), job.sides.len());
        let cols = if cell.clock.is_some() { flop_columns(spec, &lv, points) } else { comb_columns(spec, &lv, cell, &job, points)?.0 };
        let cost = columns_cost(&cols, devices);
        let (lv, netlist, models) = (lv.clone(), netlist.to_path_buf(), models.to_path_buf());
        tasks.push(Task::new(label, cost, move |dir: &Path| {
            ngspice::prepare_dir(spec, dir)?;
            if cell.clock.is_some() {
                flop_rows(spec, &lv, cell, &netlist, &models, &job, points, dir)
            } else {
                comb_rows(spec, &lv, cell, &netlist, &models, &job, points, dir)
            }
        }));
    }
    Ok(tasks)
}

/// Expected length of a session from its columns: devices times the sum of
/// its runs' stop time over maximum step (columns `tst` and `st`).
fn columns_cost(cols: &BTreeMap<String, Vec<f64>>, devices: usize) -> f64 {
    let (Some(t), Some(st)) = (cols.get("tst"), cols.get("st")) else { return 0.0 };
    let runs: Vec<(f64, f64)> = t.iter().zip(st).map(|(a, b)| (*a, *b)).collect();
    crate::sim::cost::session(devices, &runs)
}

/// The per-row vectors of a combinational session (seconds, farads, volts) and
/// each row's (slew, load, side state index).
#[allow(clippy::type_complexity)]
fn comb_columns(spec: &Spec, lv: &Levels, cell: &CellSpec, job: &VJob, points: &[[f64; 2]]) -> Result<(BTreeMap<String, Vec<f64>>, Vec<(f64, f64, usize)>), String> {
    let others: Vec<&String> = cell.inputs.iter().filter(|p| **p != job.input).collect();
    let mut cols: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    let mut rows = Vec::new();
    for p in points {
        for (si, side) in job.sides.iter().enumerate() {
            let (s, l) = (p[0], p[1]);
            let (r1, r2) = (lv.ramp_ns(s, Edge::Rise), lv.ramp_ns(s, Edge::Fall));
            let set = settle_ns(r1.max(r2), l);
            let t1 = 0.3;
            let t2 = t1 + r1 + set;
            let t3 = t2 + r2 + set;
            let tnd = t3 + r1 + set;
            let st = fixed_step(spec, r1, r2);
            let mut put = |k: &str, x: f64| cols.entry(k.to_string()).or_default().push(x);
            put("t1", seconds(t1));
            put("t1r", seconds(t1 + r1));
            put("t2", seconds(t2));
            put("t2f", seconds(t2 + r2));
            put("t3", seconds(t3));
            put("t3r", seconds(t3 + r1));
            put("tnd", seconds(tnd));
            put("tst", seconds(tnd + 0.05));
            put("st", seconds(st));
            put("cload", farads(l));
            for o in &others {
                let level = side.get(*o).copied().ok_or_else(|| format!("{}: side state lacks {o}", cell.name))?;
                put(&format!("s_{}", o.to_lowercase()), if level != 0 { spec.corner.supply_v } else { 0.0 });
            }
            rows.push((s, l, si));
        }
    }
    Ok((cols, rows))
}

#[allow(clippy::too_many_arguments)]
fn comb_rows(spec: &Spec, lv: &Levels, cell: &CellSpec, netlist: &Path, models: &Path, job: &VJob, points: &[[f64; 2]], dir: &Path) -> Result<Vec<VerifyPoint>, String> {
    let bench = Bench::new(cell, netlist)?;
    let others: Vec<&String> = cell.inputs.iter().filter(|p| **p != job.input).collect();
    let (cols, rows) = comb_columns(spec, lv, cell, job, points)?;
    let names: Vec<String> = cols.keys().cloned().collect();
    let vecs: Vec<String> = cols.iter().map(|(k, c)| ngspice::compose(k, c)).collect();
    let name = "verify";
    let what = format!("{} {}->{} (verify)", cell.name, job.input, job.output);
    let mut f = bench.fields(spec, models, &format!("{name}.res"))?;
    f.insert("INPUT", job.input.clone());
    f.insert("OUTPUT", job.output.clone());
    f.insert("SIDE_SOURCES", others.iter().map(|o| format!("v_{} {} 0 0", o.to_lowercase(), pin_node(o))).collect::<Vec<_>>().join("\n"));
    f.insert("SIDE_ALTERS", others.iter().map(|o| format!("  alter @v_{0}[dc] = $s_{0}", o.to_lowercase())).collect::<Vec<_>>().join("\n"));
    f.insert("PORTS", bench.port_nodes(|p| if p == job.input { "in".into() } else if p == job.output { "out".into() } else { pin_node(p) }));
    f.insert("VECTORS", vecs.join("\n"));
    f.insert("LOADS", load_lines(&names));
    f.insert("INDICES", (0..rows.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(" "));
    f.insert("IN_RISE", v(lv.in_rise));
    f.insert("IN_FALL", v(lv.in_fall));
    let (m, e) = crossing_measures(lv, ["$t1", "$t2"]);
    f.insert("MEASURES", m);
    f.insert("ECHO", e);
    let text = template::render("spice/verify_arc.sp", &f)?;
    let recs = ngspice::run_deck(dir, name, &text, &what)?;
    if recs.len() != rows.len() {
        return Err(format!("{what}: {} result lines for {} rows", recs.len(), rows.len()));
    }
    let arc = ArcId { cell: cell.name.clone(), related_pin: job.input.clone(), pin: job.output.clone() };
    let mut out = Vec::new();
    for (k, r) in recs.iter().enumerate() {
        if r.get("pt", &what)? as usize != k {
            return Err(format!("{what}: result line {} is for row {:?}, expected {k}", r.line, r.values.get("pt")));
        }
        let (s, l, si) = rows[k];
        let side = &job.sides[si];
        let w = format!("{what} side {} slew {s} load {l}", side_text(side));
        let pts = row_points(spec, lv, r, &w, &arc, side, s, l, [Edge::Rise, Edge::Fall], None)?;
        // The input pulse returns: levels alternate and end as after the first rise.
        let before: Vec<u8> = pts.iter().map(|p| p.out_before).collect();
        if before[0] == before[1] {
            return Err(format!("{w}: output did not follow the input (level {} before both edges)", before[0]));
        }
        out.extend(pts);
    }
    Ok(out)
}

/// The per-point vectors of a flop session (seconds, farads).
fn flop_columns(spec: &Spec, lv: &Levels, points: &[[f64; 2]]) -> BTreeMap<String, Vec<f64>> {
    let mut cols: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for p in points {
        let (s, l) = (p[0], p[1]);
        let (r1, r2) = (lv.ramp_ns(s, Edge::Rise), lv.ramp_ns(s, Edge::Fall));
        let set = settle_ns(r1.max(r2), l).max(FLOP_MIN_SETTLE_NS);
        let per = r1 + set + r2 + set;
        let e1 = 0.3;
        let mut put = |k: &str, x: f64| cols.entry(k.to_string()).or_default().push(seconds(x));
        for n in 1..=4 {
            let e = e1 + (n - 1) as f64 * per;
            put(&format!("e{n}"), e);
            put(&format!("e{n}r"), e + r1);
            if n < 4 {
                put(&format!("e{n}h"), e + r1 + set);
                put(&format!("e{n}f"), e + r1 + set + r2);
            }
        }
        let d1 = e1 + r1 + set + r2 + 0.3;
        put("d1", d1);
        put("d1r", d1 + DATA_RAMP_NS);
        put("d2", d1 + per);
        put("d2f", d1 + per + DATA_RAMP_NS);
        put("d3", d1 + 2.0 * per);
        put("d3r", d1 + 2.0 * per + DATA_RAMP_NS);
        let tnd = e1 + 3.0 * per + r1 + set;
        put("tnd", tnd);
        put("tst", tnd + 0.05);
        put("st", fixed_step(spec, r1, r2));
        cols.entry("cload".into()).or_default().push(farads(l));
    }
    cols
}

#[allow(clippy::too_many_arguments)]
fn flop_rows(spec: &Spec, lv: &Levels, cell: &CellSpec, netlist: &Path, models: &Path, job: &VJob, points: &[[f64; 2]], dir: &Path) -> Result<Vec<VerifyPoint>, String> {
    let bench = Bench::new(cell, netlist)?;
    let data = cell.next_state.clone().ok_or_else(|| format!("{}: flop without next_state", cell.name))?;
    let cols = flop_columns(spec, lv, points);
    let names: Vec<String> = cols.keys().cloned().collect();
    let vecs: Vec<String> = cols.iter().map(|(k, c)| ngspice::compose(k, c)).collect();
    let name = "verify";
    let what = format!("{} {}->{} (verify)", cell.name, job.input, job.output);
    let mut f = bench.fields(spec, models, &format!("{name}.res"))?;
    f.insert("CLOCK", job.input.clone());
    f.insert("OUTPUT", job.output.clone());
    f.insert("PORTS", bench.port_nodes(|p| if p == job.input { "clk".into() } else if p == job.output { "out".into() } else if p == data { "d".into() } else { pin_node(p) }));
    f.insert("VECTORS", vecs.join("\n"));
    f.insert("LOADS", load_lines(&names));
    f.insert("INDICES", (0..points.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(" "));
    f.insert("IN_RISE", v(lv.in_rise));
    let (m, e) = crossing_measures(lv, ["$e2", "$e3"]);
    f.insert("MEASURES", m);
    f.insert("ECHO", e);
    let text = template::render("spice/verify_flop.sp", &f)?;
    let recs = ngspice::run_deck(dir, name, &text, &what)?;
    if recs.len() != points.len() {
        return Err(format!("{what}: {} result lines for {} points", recs.len(), points.len()));
    }
    let arc = ArcId { cell: cell.name.clone(), related_pin: job.input.clone(), pin: job.output.clone() };
    let mut out = Vec::new();
    for (k, r) in recs.iter().enumerate() {
        let (s, l) = (points[k][0], points[k][1]);
        let w = format!("{what} slew {s} load {l}");
        out.extend(row_points(spec, lv, r, &w, &arc, &SideState::new(), s, l, [Edge::Rise, Edge::Rise], Some([false, true, false, true]))?);
    }
    Ok(out)
}

/// Series resistance (ohm) of the capacitance verification.
pub const CAP_R_OHM: f64 = 50e3;

/// Input capacitance of every input pin by RC time, a method apart from the
/// characterization's charge integral: the pin is driven from an ideal step
/// (1 ps) through [`CAP_R_OHM`], and C = (t50 - t_step) / (R ln 2), where t50
/// is the pin's crossing of half the supply and t_step the step's middle; rise
/// from a rising step, fall from a falling one. The other inputs sit at
/// [`cap_side`] and the first output drives [`cap_load_pf`]: the same condition
/// as characterization's capacitance runs, chosen by this module's own code, so
/// that the two methods measure one thing. One session loops over the pins.
pub fn verify_caps(spec: &Spec, header: &LibHeader, models: &Path, cell: &CellSpec, netlist: &Path, run_dir: &Path) -> Result<Vec<PinCap>, String> {
    let task = cap_task(spec, header, models, cell, netlist)?;
    Ok(crate::sim::pool::run_tasks(&format!("verify caps {}", cell.name), 1, run_dir, vec![task])?.remove(0))
}

/// The session of [`verify_caps`] as a pool task, with its expected length
/// (devices times the time points of one run a pin), for a pool the caller
/// runs.
pub fn cap_task<'a>(spec: &'a Spec, header: &LibHeader, models: &Path, cell: &'a CellSpec, netlist: &Path) -> Result<Task<'a, Vec<PinCap>>, String> {
    // The half-supply crossing is the RC method's own, not a header threshold;
    // a header the point runs could not use is still refused here.
    Levels::from_header(header, spec.corner.supply_v)?;
    let devices = crate::sim::cost::netlist_devices(netlist)?;
    let cost = crate::sim::cost::session(devices, &vec![(CAP_TEND_S, CAP_STEP_S); cell.inputs.len()]);
    let (netlist, models) = (netlist.to_path_buf(), models.to_path_buf());
    Ok(Task::new(format!("{} input capacitance (verify)", cell.name), cost, move |dir: &Path| {
        ngspice::prepare_dir(spec, dir)?;
        cap_rows(spec, cell, &netlist, &models, dir)
    }))
}

/// Stop time (s) of the capacitance run.
const CAP_TEND_S: f64 = 4.2e-9;
/// Maximum step (s) of the capacitance run.
const CAP_STEP_S: f64 = 0.5e-12;

/// Runs the capacitance session in `dir` (made by [`ngspice::prepare_dir`]).
fn cap_rows(spec: &Spec, cell: &CellSpec, netlist: &Path, models: &Path, dir: &Path) -> Result<Vec<PinCap>, String> {
    let bench = Bench::new(cell, netlist)?;
    let vdd = spec.corner.supply_v;
    let what = format!("{} input capacitance (verify)", cell.name);
    let (t1, t2, tend, edge, step) = (0.2e-9, 2.2e-9, CAP_TEND_S, 1e-12, CAP_STEP_S);
    let out = cell.outputs.first().ok_or_else(|| format!("{}: no output", cell.name))?;
    let pins = &cell.inputs;
    let (mut vecs, mut alters, mut meas, mut echo, mut sources) = (Vec::new(), Vec::new(), Vec::new(), Vec::new(), Vec::new());
    let levels = cap_levels(cell, vdd)?;
    for (j, pj) in pins.iter().enumerate() {
        let (a, b) = &levels[j];
        vecs.push(ngspice::compose(&format!("a{j}"), a));
        vecs.push(ngspice::compose(&format!("b{j}"), b));
        sources.push(format!("vs{j} m{j} 0 0\nrs{j} m{j} {} {CAP_R_OHM}", pin_node(pj)));
        alters.push(format!("  let x = a{j}[$k]\n  set a{j} = \"$&x\"\n  let x = b{j}[$k]\n  set b{j} = \"$&x\""));
        alters.push(format!(
            "  alter @vs{j}[pwl] = [ 0 $a{j} {} $a{j} {} $b{j} {} $b{j} {} $a{j} ]",
            ngspice::num(t1),
            ngspice::num(t1 + edge),
            ngspice::num(t2),
            ngspice::num(t2 + edge)
        ));
        meas.push(format!("  meas tran c{j}r when v({})={} rise=1", pin_node(pj), v(vdd / 2.0)));
        meas.push(format!("  meas tran c{j}f when v({})={} fall=1", pin_node(pj), v(vdd / 2.0)));
        echo.push(format!("c{j}r=$&c{j}r c{j}f=$&c{j}f"));
    }
    let name = "vcap";
    let mut f = bench.fields(spec, models, &format!("{name}.res"))?;
    f.insert("RES", format!("{CAP_R_OHM}"));
    f.insert("SOURCES", sources.join("\n"));
    f.insert("PORTS", bench.port_nodes(|p| if p == out { "out".into() } else { pin_node(p) }));
    f.insert("LOAD", format!("{:e}", farads(cap_load_pf(cell)?)));
    f.insert("VECTORS", vecs.join("\n"));
    f.insert("INDICES", (0..pins.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(" "));
    f.insert("ALTERS", alters.join("\n"));
    f.insert("STEP", format!("{step:e}"));
    f.insert("TSTOP", format!("{tend:e}"));
    f.insert("MEASURES", meas.join("\n"));
    f.insert("ECHO", echo.join(" "));
    let text = template::render("spice/verify_cap.sp", &f)?;
    let recs = ngspice::run_deck(dir, name, &text, &what)?;
    if recs.len() != pins.len() {
        return Err(format!("{what}: {} result lines for {} pins", recs.len(), pins.len()));
    }
    let ln2 = std::f64::consts::LN_2;
    let mut caps = Vec::new();
    for (k, pin) in pins.iter().enumerate() {
        let r = &recs[k];
        let w = format!("{what}, pin {pin}");
        let tr = r.get(&format!("c{k}r"), &w)? - (t1 + edge / 2.0);
        let tf = r.get(&format!("c{k}f"), &w)? - (t2 + edge / 2.0);
        let rise = tr / (CAP_R_OHM * ln2) / farads(1.0);
        let fall = tf / (CAP_R_OHM * ln2) / farads(1.0);
        if !(rise > 0.0 && fall > 0.0) {
            return Err(format!("{w}: non-positive capacitance (rise {rise} pF, fall {fall} pF)"));
        }
        caps.push(PinCap { cell: cell.name.clone(), pin: pin.clone(), rise, fall });
    }
    Ok(caps)
}

#[cfg(test)]
mod tests;
