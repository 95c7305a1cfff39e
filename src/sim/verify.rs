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
use crate::sim::corners::{place_row, Kind, Kind::Fixed, Kind::Follow, Kind::Free};
use crate::sim::ngspice::{self, Record};
use crate::sim::pool::Task;
use crate::sim::predriver::Predriver;
use crate::spec::{CellSpec, InputMode, Spec};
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
    /// The point's input (clock) transition, ns, as index_1 counts it: the
    /// target of the run (the key that groups a point's records).
    pub slew: f64,
    /// The transition of this record's input edge at the pin, ns, as index_1
    /// counts it (time between the slew thresholds over slew_derate), the
    /// value a model is looked up at. With a gate-shaped input it is measured
    /// at the pin in the run itself (within slew_tolerance of `slew`); with a
    /// ramp it is `slew`, the ramp being built to it.
    pub pin_slew: f64,
    /// With a gate-shaped input, the capacitor (pF) tuned on the pin's net for
    /// this record's input edge; `None` with a ramp.
    pub tuned_cap: Option<f64>,
    /// Output load, pF.
    pub load: f64,
    /// The input edge (a flop's records are both clock rises).
    pub input_edge: Edge,
    /// Output level (0 or 1) just before the input edge.
    pub out_before: u8,
    /// Absolute time (ns) of the input edge at its delay threshold.
    pub t_in: f64,
    /// The row's fixed maximum step (ns), as its record gives it.
    pub step: f64,
    /// For each output direction: the first crossing of the output delay
    /// threshold in that direction after the start of the input edge, as (delay
    /// from `t_in`, transition between the slew thresholds divided by
    /// slew_derate), ns. `None` when the output does not cross in that
    /// direction before the end of the window; the window holds the input's
    /// return (a combinational input falls from its DC high, a history edge
    /// not measured, then rises, falls and rises again, the rise and the fall
    /// measured; a flop sees four clock rises with D alternating, the second
    /// and third measured), so for a unate arc the direction
    /// that does not follow this edge is met at the next edge, far away, and
    /// `None` is left only where no later edge drives it.
    pub out: BTreeMap<Edge, Option<(f64, f64)>>,
}

/// The lines that give each column of a session (name, one value a row) as a
/// list of quoted strings at full precision, `set NAME_l = ( "v0" "v1" ... )`:
/// a value passed through `$&` keeps six significant digits only, which put
/// source corners on ngspice's own time points (see [`crate::sim::corners`]).
fn column_lists(cols: &BTreeMap<String, Vec<f64>>) -> Vec<String> {
    cols.iter()
        .map(|(k, c)| format!("set {k}_l = ( {} )", c.iter().map(|x| format!("\"{x:e}\"")).collect::<Vec<_>>().join(" ")))
        .collect()
}

/// Lines that copy row `$k` of each named column list ([`column_lists`])
/// into a set variable of the same name, text for text.
fn load_lines(names: &[String]) -> String {
    let mut l = vec!["  let k1 = $k + 1".to_string()];
    l.extend(names.iter().map(|n| format!("  set {n} = \"${n}_l[$&k1]\"")));
    l.join("\n")
}

fn side_text(side: &SideState) -> String {
    let v: Vec<String> = side.iter().map(|(k, v)| format!("{k}={v}")).collect();
    format!("{{{}}}", v.join(","))
}

fn v(x: f64) -> String {
    format!("{x:.6}")
}

/// The measurement lines and echo tokens of the flop decks, every time at
/// fine resolution ([`ngspice::fine_crossing`], [`ngspice::fine_echo`]): the
/// clock's second and third rises at its delay threshold (`tin1`, `tin2`),
/// then for each window `n` starting at the set variable `starts[n-1]` the
/// first output crossing in each direction after it (`o{n}{c}`), its delay
/// from `tin{n}` (`d{n}{c}`) and its time between the slew thresholds
/// (`s{n}{c}`), as [`edge_measures_fine`] names them.
fn flop_measures(lv: &Levels, starts: [&str; 2]) -> (String, String) {
    let ind = "  ";
    let mut m = Vec::new();
    let mut e = Vec::new();
    let mut echo = |m: &mut Vec<String>, vector: &str, key: &str| {
        let (l, t) = ngspice::fine_echo(vector, key, ind);
        m.push(l);
        e.push(t);
    };
    for (n, count) in [(1, 2), (2, 3)] {
        let t = format!("tin{n}");
        m.push(ngspice::fine_crossing(&t, "v(clk)", &v(lv.in_rise), "rise", count, None, ind));
        echo(&mut m, &t, &t);
    }
    for (i, st) in starts.iter().enumerate() {
        let n = i + 1;
        let (lines, tokens) = output_measures(lv, n, st, &format!("tin{n}"), ind);
        m.extend(lines);
        e.extend(tokens);
    }
    (m.join("\n"), e.join(" "))
}

/// The output's measurement lines and echo tokens of window `n` starting at
/// the set variable `st`, for each output direction (rise, then fall): the
/// first crossing of the output delay threshold after `st` (`o{n}{c}`), its
/// delay from the input crossing held in the vector `tin` (`d{n}{c}`) and the
/// time between the slew thresholds (`s{n}{c}`), every crossing measured at
/// full precision ([`ngspice::fine_crossing`]) and each value echoed fine
/// ([`ngspice::fine_echo`]). The vectors are named dl/sl, not d/s: a `let d`
/// in the loop would overwrite a const vector of the same name.
fn output_measures(lv: &Levels, n: usize, st: &str, tin: &str, ind: &str) -> (Vec<String>, Vec<String>) {
    let mut m = Vec::new();
    let mut e = Vec::new();
    for d in [Edge::Rise, Edge::Fall] {
        let c = &d.word()[..1];
        let (o, a, b) = match d {
            Edge::Rise => (lv.out_rise, lv.rise_lo, lv.rise_hi),
            Edge::Fall => (lv.out_fall, lv.fall_hi, lv.fall_lo),
        };
        let w = d.word();
        for (x, level) in [("o", o), ("a", a), ("b", b)] {
            m.push(ngspice::fine_crossing(&format!("{x}{n}{c}"), "v(out)", &v(level), w, 1, Some(st), ind));
        }
        m.push(format!("{ind}let dl{n}{c} = o{n}{c} - {tin}"));
        m.push(format!("{ind}let sl{n}{c} = b{n}{c} - a{n}{c}"));
        for (vec, key) in [(format!("o{n}{c}"), format!("o{n}{c}")), (format!("dl{n}{c}"), format!("d{n}{c}")), (format!("sl{n}{c}"), format!("s{n}{c}"))] {
            let (l, t) = ngspice::fine_echo(&vec, &key, ind);
            m.push(l);
            e.push(t);
        }
    }
    (m, e)
}

/// The measurements at fine resolution, for the combinational decks:
/// measurement lines and echo tokens of window `n` starting at the set
/// variable `st`, whose input edge is `input` at node `node`. The input's
/// first crossing of its delay threshold after `st` (`tin{n}`, absolute);
/// for each output direction, the first crossing of the output delay
/// threshold after `st` (`o{n}{c}`, absolute), the delay from `tin{n}`
/// (`d{n}{c}`) and the time between the slew thresholds (`s{n}{c}`). Every
/// crossing is measured at full precision ([`ngspice::fine_crossing`]: a
/// `meas` result keeps seven significant digits, 1 fs from 1 ns and 10 fs
/// from 10 ns, so neither an absolute time nor a difference measured as one
/// `meas` would resolve below 1 fs), the delay and the time are differences
/// of those crossings, and each is printed as whole picoseconds (`_wps`) and
/// the fraction left (`_fps`, [`ngspice::fine_echo`]). A direction the
/// output does not cross leaves its measurements failed (empty fields).
fn edge_measures_fine(lv: &Levels, n: usize, st: &str, node: &str, input: Edge) -> (Vec<String>, Vec<String>) {
    let ind = "  ";
    let mut m = Vec::new();
    let mut e = Vec::new();
    let tin_level = match input {
        Edge::Rise => lv.in_rise,
        Edge::Fall => lv.in_fall,
    };
    let tin = format!("tin{n}");
    m.push(ngspice::fine_crossing(&tin, &format!("v({node})"), &v(tin_level), input.word(), 1, Some(st), ind));
    let (l, t) = ngspice::fine_echo(&tin, &tin, ind);
    m.push(l);
    e.push(t);
    let (lines, tokens) = output_measures(lv, n, st, &tin, ind);
    m.extend(lines);
    e.extend(tokens);
    (m, e)
}

/// The settle time of a direct run before each measured edge, counted in
/// output transitions: a combinational row's time from the end of one input
/// edge to the start of the next must be at least this many times the slowest
/// output transition (time between the slew thresholds) the row measured.
/// An RC-like output is within 0.5 x 4^-n of the swing n of its 20-80% times
/// after its 50% crossing (3.1% at n = 2, 0.8% at n = 3).
pub(crate) const HOLD_COUNT: f64 = 3.0;

/// Checks a combinational row's settle time `hold` (ns) against the times
/// between the slew thresholds (ns, measured, before the derate) of its
/// records: at least [`HOLD_COUNT`] times the slowest. An error names the
/// row and both values.
pub(crate) fn check_hold(hold: f64, slowest: f64, what: &str, point: &str) -> Result<(), String> {
    if !(hold >= HOLD_COUNT * slowest) {
        return Err(format!(
            "{what}, {point}: settle time {hold:.4} ns before a measured edge is below {HOLD_COUNT} times the slowest output transition measured ({slowest:.4} ns)"
        ));
    }
    Ok(())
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
    pins: [(f64, Option<f64>); 2],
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
        let t_in = r.fine(&format!("tin{n}"), what)? * 1e9;
        let mut m = BTreeMap::new();
        for dir in [Edge::Rise, Edge::Fall] {
            let c = &dir.word()[..1];
            let o = r.fine_opt(&format!("o{n}{c}"), what)?;
            let val = match o {
                None => None,
                Some(_) => {
                    let d = r.fine(&format!("d{n}{c}"), what)? * 1e9;
                    let sab = r.fine(&format!("s{n}{c}"), what)? * 1e9;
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
            pin_slew: pins[i].0,
            tuned_cap: pins[i].1,
            load,
            input_edge: *edge,
            out_before: bits[i] as u8,
            t_in,
            step,
            out: m,
        });
    }
    check_fixed_step(spec, step, fastest, what, &r.point())?;
    Ok(out)
}

#[derive(Clone)]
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
/// which Q rises and one after which Q falls. `drive` is the pre-driver chain
/// of a gate-shaped input (spec input mode "gate"; `None` in mode "ramp"; a
/// mismatch is an error): the related pin is then driven by the chain with a
/// capacitor on its net tuned to each point's slew and edge, and each record
/// gives the pin slew measured (see [`VerifyPoint::pin_slew`]).
#[allow(clippy::too_many_arguments)]
pub fn verify_points(
    spec: &Spec,
    header: &LibHeader,
    models: &Path,
    cell: &CellSpec,
    netlist: &Path,
    drive: Option<&Predriver>,
    points: &[[f64; 2]],
    run_dir: &Path,
) -> Result<Vec<VerifyPoint>, String> {
    let tasks = point_tasks(spec, header, models, cell, netlist, drive, points)?;
    let res = crate::sim::pool::run_tasks(&format!("verify {}", cell.name), spec.sample.workers, run_dir, tasks)?;
    Ok(res.into_iter().flatten().collect())
}

/// The sessions of [`verify_points`] as pool tasks, each with its expected
/// length (devices times time points; with a gate-shaped input the chain's
/// devices and every tuning run the count allows are counted), for a pool the
/// caller runs.
pub fn point_tasks<'a>(
    spec: &'a Spec,
    header: &LibHeader,
    models: &Path,
    cell: &'a CellSpec,
    netlist: &Path,
    drive: Option<&Predriver>,
    points: &[[f64; 2]],
) -> Result<Vec<Task<'a, Vec<VerifyPoint>>>, String> {
    let lv = Levels::from_header(header, spec.corner.supply_v)?;
    let gate = gate_drive(spec, drive)?;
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
    let mut devices = crate::sim::cost::netlist_devices(netlist)?;
    if let Some(g) = &gate {
        for s in &g.chain.stages {
            devices += crate::sim::cost::netlist_devices(&s.netlist).map_err(|e| format!("pre-driver cell {}: {e}", s.cell))?;
        }
    }
    let mut tasks = Vec::new();
    let n_chunks = points.len().div_ceil(POINTS_A_SESSION);
    for (job, c) in jobs.iter().flat_map(|j| (0..n_chunks).map(move |c| (j.clone(), c))) {
        let points: Vec<[f64; 2]> = points[c * POINTS_A_SESSION..((c + 1) * POINTS_A_SESSION).min(points.len())].to_vec();
        let label = format!(
            "{} {}->{} (verify), chunk {}/{}, {} points x {} side states",
            cell.name,
            job.input,
            job.output,
            c + 1,
            n_chunks,
            points.len(),
            job.sides.len()
        );
        let flop = cell.clock.is_some();
        let cost = match &gate {
            None => {
                let cols = if flop { flop_columns(spec, &lv, &points)? } else { comb_columns(spec, &lv, cell, &job, &points)?.0 };
                columns_cost(&cols, devices)
            }
            Some(g) if flop => gate_columns_cost(&gate_flop_columns(spec, &lv, g, &points)?, devices, 1, &[1], g.count),
            Some(g) => gate_columns_cost(&gate_comb_columns(spec, &lv, g, cell, &job, &points)?.0, devices, 2, &[1, 2], g.count),
        };
        let class = format!("direct {} {}", if flop { "flop" } else { "comb" }, if gate.is_some() { "gate" } else { "ramp" });
        let (lv, netlist, models, gate) = (lv, netlist.to_path_buf(), models.to_path_buf(), gate.clone());
        tasks.push(Task::new(label, cost, move |dir: &Path| {
            ngspice::prepare_dir(spec, dir)?;
            match (&gate, flop) {
                (None, true) => flop_rows(spec, &lv, cell, &netlist, &models, &job, &points, dir),
                (None, false) => comb_rows(spec, &lv, cell, &netlist, &models, &job, &points, dir),
                (Some(g), true) => gate_flop_rows(spec, &lv, g, cell, &netlist, &models, &job, &points, dir),
                (Some(g), false) => gate_comb_rows(spec, &lv, g, cell, &netlist, &models, &job, &points, dir),
            }
        }).in_class(class));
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

/// Places a combinational row's times (ns) at maximum step `step` ns
/// ([`place_row`]): the source's four edges, t1 .. t4 starting at `starts`,
/// each ending under its name in `ends` its time after its start, the
/// window end `tnd` and the stop 0.05 ns after it.
fn comb_times(starts: [f64; 4], ends: [(&str, f64); 4], tnd: f64, step: f64) -> Result<Vec<(String, f64)>, String> {
    let names = ["t1", "t2", "t3", "t4"];
    let mut times: Vec<(&str, f64, Kind)> = Vec::new();
    for k in 0..4 {
        times.push((names[k], starts[k], Free));
        times.push((ends[k].0, starts[k] + ends[k].1, Fixed));
    }
    times.push(("tnd", tnd, Follow));
    times.push(("tst", tnd + 0.05, Free));
    place_row(&times, step)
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
            // The input sits high at DC and falls at t1 (history), rises at
            // t2 and falls at t3 (measured), rises at t4 (the far crossings).
            let t1 = 0.3;
            let t2 = t1 + r2 + set;
            let t3 = t2 + r1 + set;
            let t4 = t3 + r2 + set;
            let tnd = t4 + r1 + set;
            let st = fixed_step(spec, r1, r2);
            let times = comb_times([t1, t2, t3, t4], [("t1f", r2), ("t2r", r1), ("t3f", r2), ("t4r", r1)], tnd, st)
                .map_err(|e| format!("{} {} ({s} ns, {l} pF): {e}", cell.name, job.input))?;
            let mut put = |k: &str, x: f64| cols.entry(k.to_string()).or_default().push(x);
            for (k, x) in &times {
                put(k, seconds(*x));
            }
            put("hold", seconds(set));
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

/// The deck of a ramp-driven combinational session (results file
/// `verify.res`) and each row's (slew, load, side state index).
#[allow(clippy::type_complexity, clippy::too_many_arguments)]
fn comb_deck(spec: &Spec, lv: &Levels, cell: &CellSpec, netlist: &Path, models: &Path, job: &VJob, points: &[[f64; 2]]) -> Result<(String, Vec<(f64, f64, usize)>), String> {
    let bench = Bench::new(cell, netlist)?;
    let others: Vec<&String> = cell.inputs.iter().filter(|p| **p != job.input).collect();
    let (cols, rows) = comb_columns(spec, lv, cell, job, points)?;
    let names: Vec<String> = cols.keys().cloned().collect();
    let vecs = column_lists(&cols);
    let name = "verify";
    let mut f = bench.fields(spec, models, &format!("{name}.res"))?;
    f.insert("INPUT", job.input.clone());
    f.insert("OUTPUT", job.output.clone());
    f.insert("SIDE_SOURCES", others.iter().map(|o| format!("v_{} {} 0 0", o.to_lowercase(), pin_node(o))).collect::<Vec<_>>().join("\n"));
    f.insert("SIDE_ALTERS", others.iter().map(|o| format!("  alter @v_{0}[dc] = $s_{0}", o.to_lowercase())).collect::<Vec<_>>().join("\n"));
    f.insert("PORTS", bench.port_nodes(|p| if p == job.input { "in".into() } else if p == job.output { "out".into() } else { pin_node(p) }));
    f.insert("VECTORS", vecs.join("\n"));
    f.insert("LOADS", load_lines(&names));
    f.insert("INDICES", (0..rows.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(" "));
    let (m1, e1) = edge_measures_fine(lv, 1, "$t2", "in", Edge::Rise);
    let (m2, e2) = edge_measures_fine(lv, 2, "$t3", "in", Edge::Fall);
    f.insert("MEASURES", [m1, m2].concat().join("\n"));
    f.insert("ECHO", [e1, e2].concat().join(" "));
    Ok((template::render("spice/verify_arc.sp", &f)?, rows))
}

#[allow(clippy::too_many_arguments)]
fn comb_rows(spec: &Spec, lv: &Levels, cell: &CellSpec, netlist: &Path, models: &Path, job: &VJob, points: &[[f64; 2]], dir: &Path) -> Result<Vec<VerifyPoint>, String> {
    let name = "verify";
    let what = format!("{} {}->{} (verify)", cell.name, job.input, job.output);
    let (text, rows) = comb_deck(spec, lv, cell, netlist, models, job, points)?;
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
        let pts = row_points(spec, lv, r, &w, &arc, side, s, l, [Edge::Rise, Edge::Fall], [(s, None), (s, None)], None)?;
        // The input pulse returns: levels alternate and end as after the first rise.
        let before: Vec<u8> = pts.iter().map(|p| p.out_before).collect();
        if before[0] == before[1] {
            return Err(format!("{w}: output did not follow the input (level {} before both edges)", before[0]));
        }
        check_history(lv, r, &pts, &w)?;
        out.extend(pts);
    }
    Ok(out)
}

/// Checks the history of a combinational row (records `pts`: the input's
/// rise, then its fall): the output at the DC state (`vd`, the input high)
/// sits at the rail it holds after the input's rise, that is the level before
/// the fall; and the row's settle time (`settle`, s) holds [`HOLD_COUNT`]
/// times the slowest output transition it measured (see [`check_hold`]).
fn check_history(lv: &Levels, r: &Record, pts: &[VerifyPoint], what: &str) -> Result<(), String> {
    let vd = r.get("vd", what)?;
    let after_rise = pts.get(1).map(|p| p.out_before == 1).ok_or_else(|| format!("{what}: no record of the input's fall"))?;
    if !at_rail(vd, after_rise, lv.vdd) {
        return Err(format!("{what}, {}: output at {vd} V at the DC state (input high), not at the level the input's rise leaves", r.point()));
    }
    let slowest = pts
        .iter()
        .flat_map(|p| p.out.values())
        .flatten()
        .map(|(_, tr)| tr * lv.derate)
        .fold(0.0, f64::max);
    check_hold(r.get("settle", what)? * 1e9, slowest, what, &r.point())
}

/// The flop's data edges (ns), one a clock period `per` apart from `d1`: D
/// rises at d1 (ramp to d1r), falls at d2 (to d2f), rises at d3 (to d3r),
/// each start placed as an edge's start, each end as its end (see
/// [`place_row`]).
fn data_edges(d1: f64, per: f64) -> Vec<(&'static str, f64, Kind)> {
    vec![
        ("d1", d1, Free),
        ("d1r", d1 + DATA_RAMP_NS, Fixed),
        ("d2", d1 + per, Free),
        ("d2f", d1 + per + DATA_RAMP_NS, Fixed),
        ("d3", d1 + 2.0 * per, Free),
        ("d3r", d1 + 2.0 * per + DATA_RAMP_NS, Fixed),
    ]
}

/// The clock edges (ns) of a flop row, one a period `per` apart from `e1`:
/// rises at e{n} (to e{n}{rise_end}, `rise` ns later) for n = 1..4, falls at
/// e{n}h (`high` ns after e{n}, to e{n}{fall_end}, `fall` ns later) for n =
/// 1..3, each start placed as an edge's start, each end as its end.
fn clock_edges(e1: f64, per: f64, high: f64, rise: (&str, f64), fall: (&str, f64)) -> Vec<(String, f64, Kind)> {
    let mut out = Vec::new();
    for n in 1..=4 {
        let e = e1 + (n - 1) as f64 * per;
        out.push((format!("e{n}"), e, Free));
        out.push((format!("e{n}{}", rise.0), e + rise.1, Fixed));
        if n < 4 {
            out.push((format!("e{n}h"), e + high, Free));
            out.push((format!("e{n}{}", fall.0), e + high + fall.1, Fixed));
        }
    }
    out
}

/// Places a flop row's clock and data edges, its window end `tnd` and its
/// stop (`tnd` + 0.05 ns) at maximum step `step` ([`place_row`]) and puts
/// them into `cols` (seconds).
fn put_flop_times(cols: &mut BTreeMap<String, Vec<f64>>, clock: Vec<(String, f64, Kind)>, data: Vec<(&'static str, f64, Kind)>, tnd: f64, step: f64, point: &str) -> Result<(), String> {
    let mut times: Vec<(&str, f64, Kind)> = clock.iter().map(|(n, t, k)| (n.as_str(), *t, *k)).collect();
    times.extend(data);
    times.push(("tnd", tnd, Follow));
    times.push(("tst", tnd + 0.05, Free));
    for (k, x) in place_row(&times, step).map_err(|e| format!("{point}: {e}"))? {
        cols.entry(k).or_default().push(seconds(x));
    }
    Ok(())
}

/// The per-point vectors of a flop session (seconds, farads).
fn flop_columns(spec: &Spec, lv: &Levels, points: &[[f64; 2]]) -> Result<BTreeMap<String, Vec<f64>>, String> {
    let mut cols: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for p in points {
        let (s, l) = (p[0], p[1]);
        let (r1, r2) = (lv.ramp_ns(s, Edge::Rise), lv.ramp_ns(s, Edge::Fall));
        let set = settle_ns(r1.max(r2), l).max(FLOP_MIN_SETTLE_NS);
        let per = r1 + set + r2 + set;
        let e1 = 0.3;
        let st = fixed_step(spec, r1, r2);
        let clock = clock_edges(e1, per, r1 + set, ("r", r1), ("f", r2));
        let data = data_edges(e1 + r1 + set + r2 + 0.3, per);
        put_flop_times(&mut cols, clock, data, e1 + 3.0 * per + r1 + set, st, &format!("flop ({s} ns, {l} pF)"))?;
        cols.entry("st".into()).or_default().push(seconds(st));
        cols.entry("cload".into()).or_default().push(farads(l));
    }
    Ok(cols)
}

/// The deck of a ramp-driven flop session (results file `verify.res`).
#[allow(clippy::too_many_arguments)]
fn flop_deck(spec: &Spec, lv: &Levels, cell: &CellSpec, netlist: &Path, models: &Path, job: &VJob, points: &[[f64; 2]]) -> Result<String, String> {
    let bench = Bench::new(cell, netlist)?;
    let data = cell.next_state.clone().ok_or_else(|| format!("{}: flop without next_state", cell.name))?;
    let cols = flop_columns(spec, lv, points)?;
    let names: Vec<String> = cols.keys().cloned().collect();
    let vecs = column_lists(&cols);
    let name = "verify";
    let mut f = bench.fields(spec, models, &format!("{name}.res"))?;
    f.insert("CLOCK", job.input.clone());
    f.insert("OUTPUT", job.output.clone());
    f.insert("PORTS", bench.port_nodes(|p| if p == job.input { "clk".into() } else if p == job.output { "out".into() } else if p == data { "d".into() } else { pin_node(p) }));
    f.insert("VECTORS", vecs.join("\n"));
    f.insert("LOADS", load_lines(&names));
    f.insert("INDICES", (0..points.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(" "));
    let (m, e) = flop_measures(lv, ["$e2", "$e3"]);
    f.insert("MEASURES", m);
    f.insert("ECHO", e);
    template::render("spice/verify_flop.sp", &f)
}

#[allow(clippy::too_many_arguments)]
fn flop_rows(spec: &Spec, lv: &Levels, cell: &CellSpec, netlist: &Path, models: &Path, job: &VJob, points: &[[f64; 2]], dir: &Path) -> Result<Vec<VerifyPoint>, String> {
    let name = "verify";
    let what = format!("{} {}->{} (verify)", cell.name, job.input, job.output);
    let text = flop_deck(spec, lv, cell, netlist, models, job, points)?;
    let recs = ngspice::run_deck(dir, name, &text, &what)?;
    if recs.len() != points.len() {
        return Err(format!("{what}: {} result lines for {} points", recs.len(), points.len()));
    }
    let arc = ArcId { cell: cell.name.clone(), related_pin: job.input.clone(), pin: job.output.clone() };
    let mut out = Vec::new();
    for (k, r) in recs.iter().enumerate() {
        let (s, l) = (points[k][0], points[k][1]);
        let w = format!("{what} slew {s} load {l}");
        out.extend(row_points(spec, lv, r, &w, &arc, &SideState::new(), s, l, [Edge::Rise, Edge::Rise], [(s, None), (s, None)], Some([false, true, false, true]))?);
    }
    Ok(out)
}

/// Most unseen points a direct-run session runs: an arc's points are cut
/// into sessions of at most this many (each with every side state), so that
/// the pool spreads a cell's points over its workers (a grid cell's worth of
/// points a cell, 25 to 30, in one session would outlast the rest of a run).
pub const POINTS_A_SESSION: usize = 5;

/// Start (ns) of the source edge of a tuning run: the pin sits at its level
/// before the edge from the run's operating point on.
const TUNE_EDGE_NS: f64 = 0.3;

/// The tuning of Cx stops once the pin's time between the slew thresholds
/// lies within this part of the spec's slew_tolerance of its target, so that
/// the row's own run, which is what the tolerance is checked on, has room.
const TUNE_AIM: f64 = 0.25;

/// The gate-shaped drive of the direct runs (spec `[sample.input]` with mode
/// "gate" and the pre-driver chain): the source levels that put the pin low
/// and high (from the chain's polarity), the source ramp, the tuning bracket
/// of Cx, the count of tuning runs after the bracket's two ends, and the
/// tolerance of the pin slew.
#[derive(Debug, Clone, PartialEq)]
pub(crate) struct GateDrive {
    /// The chain, first stage first.
    pub chain: Predriver,
    /// Source level (V) that puts the pin low.
    pub src_low: f64,
    /// Source level (V) that puts the pin high.
    pub src_high: f64,
    /// 0-100% length of the source ramp, ns.
    pub src_ramp_ns: f64,
    /// Lower end of the Cx bracket, pF.
    pub cmin_pf: f64,
    /// Upper end of the Cx bracket, pF.
    pub cmax_pf: f64,
    /// Tuning runs after the bracket's ends, at most (tune_halvings).
    pub count: u32,
    /// slew_tolerance: the pin slew may differ from the point's by this
    /// fraction of it.
    pub tol: f64,
}

/// The drive of the direct runs from the spec's input mode and the chain the
/// caller gives: `None` (a ramp) in mode "ramp" without a chain, the gate drive
/// in mode "gate" with one. A chain in mode "ramp", none (or an empty one) in
/// mode "gate", or a supply that is not positive is an error.
pub(crate) fn gate_drive(spec: &Spec, drive: Option<&Predriver>) -> Result<Option<GateDrive>, String> {
    let i = &spec.sample.input;
    let pd = match (i.mode, drive) {
        (InputMode::Ramp, None) => return Ok(None),
        (InputMode::Ramp, Some(_)) => {
            return Err("direct runs: the spec's sample.input.mode is \"ramp\" but a pre-driver chain was given".into())
        }
        (InputMode::Gate, None) => {
            return Err("direct runs: the spec's sample.input.mode is \"gate\" but no pre-driver chain was given".into())
        }
        (InputMode::Gate, Some(pd)) => pd,
    };
    if pd.stages.is_empty() {
        return Err("direct runs: the pre-driver chain has no stage".into());
    }
    let vdd = spec.corner.supply_v;
    if !(vdd > 0.0) {
        return Err(format!("supply {vdd} V is not positive"));
    }
    let (src_low, src_high) = if pd.inverting() { (vdd, 0.0) } else { (0.0, vdd) };
    Ok(Some(GateDrive {
        chain: pd.clone(),
        src_low,
        src_high,
        src_ramp_ns: i.source_ramp_ns,
        cmin_pf: i.tune_cap_min_pf,
        cmax_pf: i.tune_cap_max_pf,
        count: i.tune_halvings,
        tol: i.slew_tolerance,
    }))
}

/// The deck lines of the chain: one `.include` for each stage's netlist
/// (each file once, none for `cell_netlist`, which the deck includes already)
/// and one X line a stage, the first fed from node `src`, stage k driving node
/// `pd_k`, the last driving node `pin`; ground and p-well to vgnd, supply and
/// n-well to vpwr. Each netlist must hold the stage's subcircuit with the
/// stage's ports in order; a port other than the stage's input, output and
/// the four rails, a netlist that cannot be read or holds another subcircuit,
/// and a stage named like the cell under test but with another netlist are
/// errors naming the stage's cell.
pub(crate) fn chain_lines(pd: &Predriver, cell: &str, cell_netlist: &Path, src: &str, pin: &str) -> Result<(String, String), String> {
    let mut includes: Vec<PathBuf> = Vec::new();
    let mut xs = Vec::new();
    let n = pd.stages.len();
    for (k, s) in pd.stages.iter().enumerate() {
        let ports = crate::formats::netlist::file_ports(&s.netlist, &s.cell).map_err(|e| format!("pre-driver stage {}: {e}", k + 1))?;
        if ports != s.ports {
            return Err(format!(
                "pre-driver cell {}: netlist {} has ports {ports:?}, the chain expects {:?}",
                s.cell,
                s.netlist.display(),
                s.ports
            ));
        }
        if s.cell == cell && s.netlist != cell_netlist {
            return Err(format!(
                "pre-driver cell {}: is the cell under test, with another netlist ({} against {})",
                s.cell,
                s.netlist.display(),
                cell_netlist.display()
            ));
        }
        if s.netlist != cell_netlist && !includes.contains(&s.netlist) {
            includes.push(s.netlist.clone());
        }
        let from = if k == 0 { src.to_string() } else { format!("pd_{k}") };
        let to = if k + 1 == n { pin.to_string() } else { format!("pd_{}", k + 1) };
        let mut nodes = Vec::new();
        for p in &s.ports {
            nodes.push(match p.as_str() {
                "VGND" | "VNB" => "vgnd".to_string(),
                "VPWR" | "VPB" => "vpwr".to_string(),
                x if x == s.input => from.clone(),
                x if x == s.output => to.clone(),
                other => return Err(format!("pre-driver cell {}: port {other} is neither its input {}, its output {} nor a rail", s.cell, s.input, s.output)),
            });
        }
        xs.push(format!("xpd{} {} {}", k + 1, nodes.join(" "), s.cell));
    }
    let inc = includes
        .iter()
        .map(|p| format!(".include \"{}\"", p.canonicalize().unwrap_or(p.clone()).display()))
        .collect::<Vec<_>>()
        .join("\n");
    Ok((inc, xs.join("\n")))
}

/// The thresholds (V) a pin edge in direction `edge` crosses first and last
/// between the slew thresholds.
fn slew_levels(lv: &Levels, edge: Edge) -> (f64, f64) {
    match edge {
        Edge::Rise => (lv.rise_lo, lv.rise_hi),
        Edge::Fall => (lv.fall_hi, lv.fall_lo),
    }
}

/// Control lines of one tuning run's pin slew: the run's pin level at the
/// window's end (set variable `qw{n}`); when the edge has passed its last slew
/// threshold by then, the time between the thresholds, otherwise the window's
/// length, which is longer than any target the window is made for (the edge
/// is slower than the target). Leaves the value in the set variable `q`.
fn tune_measure(lv: &Levels, n: usize, edge: Edge, node: &str) -> String {
    let (a, b) = slew_levels(lv, edge);
    let w = edge.word();
    let past = match edge {
        Edge::Rise => format!("qend gt {}", v(b)),
        Edge::Fall => format!("qend lt {}", v(b)),
    };
    [
        format!("  tran $sq $qe{n} 0 $sq"),
        format!("  meas tran qend find v({node}) at=$qw{n}"),
        format!("  if {past}"),
        format!("    meas tran qa when v({node})={} {w}=1", v(a)),
        format!("    meas tran qb when v({node})={} {w}=1", v(b)),
        "    let qs = qb - qa".to_string(),
        "  else".to_string(),
        format!("    let qs = $qw{n}"),
        "  end".to_string(),
        "  set q = \"$&qs\"".to_string(),
        "  destroy all".to_string(),
        "  setplot const".to_string(),
    ]
    .join("\n")
}

/// Control lines that tune Cx (instance `cx`) for tuning `n` (1 or 2) of row
/// `$k`: the pin (node `node`) makes edge `edge` alone, the source stepping at
/// `$q0` ([`TUNE_EDGE_NS`] placed clear of the steps, see [`put_tuning`]);
/// the target time between the slew thresholds is the set variable `g{n}`
/// (s). Both ends of the bracket run first; when the target
/// lies between their pin slews, regula falsi (Illinois) on Cx in linear scale
/// runs at most `count` more runs, stopping once within [`TUNE_AIM`] of the
/// tolerance. Leaves set variables `cx{n}` (the last Cx run; the lower end when
/// the target is out of reach), `lo{n}` and `hi{n}` (the pin slews at the
/// ends, s) and `nt{n}` (runs after the ends).
pub(crate) fn tune_lines(lv: &Levels, g: &GateDrive, n: usize, edge: Edge, node: &str) -> String {
    let (before, after) = match edge {
        Edge::Rise => (g.src_low, g.src_high),
        Edge::Fall => (g.src_high, g.src_low),
    };
    let pwl = format!("[ 0 {b} $q0 {b} $q0s {a} ]", b = v(before), a = v(after));
    let meas = tune_measure(lv, n, edge, node);
    let aim = TUNE_AIM * g.tol;
    let l = vec![
        format!("* tuning {n}: pin {} to $g{n} s between the slew thresholds", edge.word()),
        format!("  alter @vsrc[pwl] = {pwl}"),
        format!("  let tcl = {}", ngspice::num(farads(g.cmin_pf))),
        format!("  let tch = {}", ngspice::num(farads(g.cmax_pf))),
        format!("  let taim = {} * $g{n}", ngspice::num(aim)),
        "  alter cx = $&tcl".to_string(),
        meas.clone(),
        format!("  let tfl = $q - $g{n}"),
        format!("  set lo{n} = \"$q\""),
        "  alter cx = $&tch".to_string(),
        meas.clone(),
        format!("  let tfh = $q - $g{n}"),
        format!("  set hi{n} = \"$q\""),
        "  let tc = tcl".to_string(),
        "  let tside = 0".to_string(),
        "  let tn = 0".to_string(),
        "  if (tfl le 0) and (tfh ge 0)".to_string(),
        format!("  repeat {}", g.count),
        "  let tc = tch - tfh * (tch - tcl) / (tfh - tfl)".to_string(),
        "  alter cx = $&tc".to_string(),
        meas,
        format!("  let tf = $q - $g{n}"),
        "  let tn = tn + 1".to_string(),
        "  if abs(tf) le taim".to_string(),
        "  break".to_string(),
        "  end".to_string(),
        "  if tf gt 0".to_string(),
        "  let tch = tc".to_string(),
        "  let tfh = tf".to_string(),
        "  if tside eq 1".to_string(),
        "  let tfl = tfl / 2".to_string(),
        "  end".to_string(),
        "  let tside = 1".to_string(),
        "  else".to_string(),
        "  let tcl = tc".to_string(),
        "  let tfl = tf".to_string(),
        "  if tside eq -1".to_string(),
        "  let tfh = tfh / 2".to_string(),
        "  end".to_string(),
        "  let tside = -1".to_string(),
        "  end".to_string(),
        "  end".to_string(),
        "  end".to_string(),
        format!("  set cx{n} = \"$&tc\""),
        format!("  set nt{n} = \"$&tn\""),
    ];
    l.join("\n")
}

/// Control lines that measure the pin's (node `node`) time between the slew
/// thresholds at its `count`-th edge in direction `edge` (counted after the
/// set variable `st` when given, else from the start) into `ps{n}`, and the
/// echo tokens at fine resolution (`ps{n}_wps`, `ps{n}_fps`): each threshold's
/// crossing (`pa{n}`, `pb{n}`) is measured at full precision
/// ([`ngspice::fine_crossing`]) and `ps{n}` is their difference.
fn pin_slew_fine(lv: &Levels, n: usize, edge: Edge, node: &str, count: usize, st: Option<&str>) -> (String, String) {
    let ind = "  ";
    let (a, b) = slew_levels(lv, edge);
    let w = edge.word();
    let node = format!("v({node})");
    let (l, t) = ngspice::fine_echo(&format!("ps{n}"), &format!("ps{n}"), ind);
    let m = [
        ngspice::fine_crossing(&format!("pa{n}"), &node, &v(a), w, count, st, ind),
        ngspice::fine_crossing(&format!("pb{n}"), &node, &v(b), w, count, st, ind),
        format!("{ind}let ps{n} = pb{n} - pa{n}"),
        l,
    ]
    .join("\n");
    (m, t)
}

/// The source's PWL over `edges` (set variables naming each source edge's
/// start and end, and whether the pin is high after it), the pin high at
/// first when `start_high`, else low.
fn source_pwl(g: &GateDrive, start_high: bool, edges: &[(&str, &str, bool)]) -> String {
    let level = |high: bool| v(if high { g.src_high } else { g.src_low });
    let mut s = format!("[ 0 {}", level(start_high));
    let mut high = start_high;
    for (a, b, after) in edges {
        s.push_str(&format!(" ${a} {} ${b} {}", level(high), level(*after)));
        high = *after;
    }
    s.push_str(" ]");
    s
}

/// The fixed maximum step (ns) of a gate-driven row: direct_step_fraction of
/// the fastest of its input edges and 10 ps, floored at min_max_step_ns. The
/// input edges are the pin's tuned edges, each counted as the ramp of its
/// target slew (`r1`, `r2`, ns, 0-100%), and the source ramp.
fn gate_step(spec: &Spec, r1: f64, r2: f64, src: f64) -> f64 {
    (spec.sample.direct_step_fraction * r1.min(r2).min(src).min(0.01)).max(spec.sample.min_max_step_ns)
}

/// The fixed maximum step (ns) of a gate-driven row's tuning runs:
/// sample.input.direct_tune_step_fraction of the faster of the pin's two edges
/// (as ramps of their targets) and 10 ps, which the step check does not
/// divide (its rows tune the same capacitor); the source ramp's corners are
/// breakpoints ngspice steps to.
fn tune_step(spec: &Spec, r1: f64, r2: f64) -> f64 {
    spec.sample.input.direct_tune_step_fraction * r1.min(r2).min(0.01)
}

/// Time (ns) a gate-driven pin edge is given, from the source's start: the
/// source ramp and twice the ramp of the edge's target slew (a gate's edge has
/// a longer tail than a ramp of the same slew). The window ends are read and
/// must sit at a rail, so a window too short is an error.
fn gate_edge_ns(g: &GateDrive, ramp: f64) -> f64 {
    g.src_ramp_ns + 2.0 * ramp
}

/// Stop time (ns) of the slew readings of a tuning run for a pin edge whose
/// target ramp is `ramp` ns, and the run's stop time: a window that an edge
/// at or faster than the target passes through.
fn tune_window_ns(g: &GateDrive, ramp: f64) -> (f64, f64) {
    let w = TUNE_EDGE_NS + g.src_ramp_ns + 1.0 + 3.0 * ramp;
    (w, w + 0.01)
}

/// Puts the tuning columns of tuning `n` for a pin edge of slew `s` ns in
/// direction `edge`, run at maximum step `sq` ns: target between the
/// thresholds `g{n}` (s), window `qw{n}` and run stop `qe{n}` (s). Tuning 1
/// also puts the source edge's start `q0` and end `q0s` (s), which both
/// tunings of a row share. The edge's start and the stop are placed clear of
/// the steps ([`place_row`]).
fn put_tuning(cols: &mut BTreeMap<String, Vec<f64>>, lv: &Levels, g: &GateDrive, n: usize, s: f64, edge: Edge, sq: f64) -> Result<(), String> {
    let (qw, qe) = tune_window_ns(g, lv.ramp_ns(s, edge));
    let (w, e) = (format!("qw{n}"), format!("qe{n}"));
    let times = place_row(
        &[("q0", TUNE_EDGE_NS, Free), ("q0s", TUNE_EDGE_NS + g.src_ramp_ns, Fixed), (w.as_str(), qw, Follow), (e.as_str(), qe, Free)],
        sq,
    )
    .map_err(|e| format!("tuning {n} at {s} ns: {e}"))?;
    cols.entry(format!("g{n}")).or_default().push(seconds(s * lv.derate));
    for (k, x) in times {
        if n == 1 || !k.starts_with("q0") {
            cols.entry(k).or_default().push(seconds(x));
        }
    }
    Ok(())
}

/// The per-row vectors of a gate-driven combinational session (seconds,
/// farads, volts) and each row's (slew, load, side state index).
#[allow(clippy::type_complexity)]
fn gate_comb_columns(spec: &Spec, lv: &Levels, g: &GateDrive, cell: &CellSpec, job: &VJob, points: &[[f64; 2]]) -> Result<(BTreeMap<String, Vec<f64>>, Vec<(f64, f64, usize)>), String> {
    let others: Vec<&String> = cell.inputs.iter().filter(|p| **p != job.input).collect();
    let mut cols: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    let mut rows = Vec::new();
    for p in points {
        for (si, side) in job.sides.iter().enumerate() {
            let (s, l) = (p[0], p[1]);
            let (r1, r2) = (lv.ramp_ns(s, Edge::Rise), lv.ramp_ns(s, Edge::Fall));
            let (e1, e2) = (gate_edge_ns(g, r1), gate_edge_ns(g, r2));
            let set = settle_ns(2.0 * r1.max(r2), l);
            // The pin sits high at DC and falls at t1 (history), rises at t2
            // and falls at t3 (measured), rises at t4 (the far crossings);
            // each source edge starts its pin edge's time and the settle time
            // after the one before.
            let t1 = 0.3;
            let t2 = t1 + e2 + set;
            let t3 = t2 + e1 + set;
            let t4 = t3 + e2 + set;
            let tnd = t4 + e1 + set;
            let st = gate_step(spec, r1, r2, g.src_ramp_ns);
            let src = g.src_ramp_ns;
            let times = comb_times([t1, t2, t3, t4], [("t1s", src), ("t2s", src), ("t3s", src), ("t4s", src)], tnd, st)
                .map_err(|e| format!("{} {} ({s} ns, {l} pF): {e}", cell.name, job.input))?;
            {
                let mut put = |k: &str, x: f64| cols.entry(k.to_string()).or_default().push(x);
                for (k, x) in &times {
                    put(k, seconds(*x));
                }
                put("hold", seconds(set));
                put("st", seconds(st));
                put("sq", seconds(tune_step(spec, r1, r2)));
                put("cload", farads(l));
                for o in &others {
                    let level = side.get(*o).copied().ok_or_else(|| format!("{}: side state lacks {o}", cell.name))?;
                    put(&format!("s_{}", o.to_lowercase()), if level != 0 { spec.corner.supply_v } else { 0.0 });
                }
            }
            put_tuning(&mut cols, lv, g, 1, s, Edge::Rise, tune_step(spec, r1, r2))?;
            put_tuning(&mut cols, lv, g, 2, s, Edge::Fall, tune_step(spec, r1, r2))?;
            rows.push((s, l, si));
        }
    }
    Ok((cols, rows))
}

/// The per-point vectors of a gate-driven flop session (seconds, farads).
fn gate_flop_columns(spec: &Spec, lv: &Levels, g: &GateDrive, points: &[[f64; 2]]) -> Result<BTreeMap<String, Vec<f64>>, String> {
    let mut cols: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for p in points {
        let (s, l) = (p[0], p[1]);
        let (r1, r2) = (lv.ramp_ns(s, Edge::Rise), lv.ramp_ns(s, Edge::Fall));
        let (g1, g2) = (gate_edge_ns(g, r1), gate_edge_ns(g, r2));
        let set = settle_ns(2.0 * r1.max(r2), l).max(FLOP_MIN_SETTLE_NS);
        let per = g1 + set + g2 + set;
        let e1 = 0.3;
        let src = g.src_ramp_ns;
        let st = gate_step(spec, r1, r2, src);
        let clock = clock_edges(e1, per, g1 + set, ("s", src), ("hs", src));
        let data = data_edges(e1 + g1 + set + g2 + 0.3, per);
        put_flop_times(&mut cols, clock, data, e1 + 3.0 * per + g1 + set, st, &format!("flop ({s} ns, {l} pF)"))?;
        cols.entry("st".into()).or_default().push(seconds(st));
        cols.entry("sq".into()).or_default().push(seconds(tune_step(spec, r1, r2)));
        cols.entry("cload".into()).or_default().push(farads(l));
        put_tuning(&mut cols, lv, g, 1, s, Edge::Rise, tune_step(spec, r1, r2))?;
    }
    Ok(cols)
}

/// Expected length of a gate-driven session from its columns: devices
/// (the cell's and the chain's) times the time points of its runs: `halves`
/// runs of (`tst`, `st`) a row, and for each tuning n in `tunings` the two
/// bracket ends and every run the count allows of (`qe{n}`, `st`), an upper
/// bound (the tuning stops early once within its aim).
fn gate_columns_cost(cols: &BTreeMap<String, Vec<f64>>, devices: usize, halves: usize, tunings: &[usize], count: u32) -> f64 {
    let (Some(t), Some(st)) = (cols.get("tst"), cols.get("st")) else { return 0.0 };
    let mut runs: Vec<(f64, f64)> = Vec::new();
    for (i, (a, b)) in t.iter().zip(st).enumerate() {
        for _ in 0..halves {
            runs.push((*a, *b));
        }
        for n in tunings {
            if let Some(q) = cols.get(&format!("qe{n}")).and_then(|q| q.get(i)) {
                for _ in 0..(2 + count) {
                    runs.push((*q, *b));
                }
            }
        }
    }
    crate::sim::cost::session(devices, &runs)
}

/// Fields of the chain every gate deck takes: the includes, the X lines (from
/// node `src` to node `pin`), the source's level with the pin low, its ramp,
/// the bracket, the count, the aim and the chain's cell names.
fn gate_fields(f: &mut BTreeMap<&'static str, String>, g: &GateDrive, cell: &str, netlist: &Path, pin: &str) -> Result<(), String> {
    let (inc, xs) = chain_lines(&g.chain, cell, netlist, "src", pin)?;
    f.insert("PD_INCLUDES", inc);
    f.insert("PREDRIVER", xs);
    f.insert("SRC_LOW", v(g.src_low));
    f.insert("SRC_RAMP", format!("{}", g.src_ramp_ns));
    f.insert("CMIN", ngspice::num(farads(g.cmin_pf)));
    f.insert("CMAX", ngspice::num(farads(g.cmax_pf)));
    f.insert("COUNT", g.count.to_string());
    f.insert("AIM", format!("{}% of the target", 100.0 * TUNE_AIM * g.tol));
    f.insert("CHAIN", g.chain.stages.iter().map(|s| s.cell.as_str()).collect::<Vec<_>>().join(" -> "));
    Ok(())
}

/// Joins the two lines (half=1, half=2) of one gate-driven combinational row
/// into one record: both must carry the row's `pt` and the same `step`; no
/// other key may be on both.
pub(crate) fn merge_halves(a: &Record, b: &Record, what: &str) -> Result<Record, String> {
    if a.get("half", what)? != 1.0 || b.get("half", what)? != 2.0 {
        return Err(format!("{what}: results lines {} and {} are not halves 1 and 2 of a row", a.line, b.line));
    }
    if a.get("pt", what)? != b.get("pt", what)? {
        return Err(format!("{what}: results lines {} and {} are for rows {:?} and {:?}", a.line, b.line, a.values.get("pt"), b.values.get("pt")));
    }
    if a.get("step", what)? != b.get("step", what)? {
        return Err(format!("{what}: results lines {} and {} give two steps", a.line, b.line));
    }
    let mut values = a.values.clone();
    values.remove("half");
    for (k, x) in &b.values {
        if k == "pt" || k == "step" || k == "half" {
            continue;
        }
        if values.insert(k.clone(), *x).is_some() {
            return Err(format!("{what}: key {k} on both results lines {} and {}", a.line, b.line));
        }
    }
    Ok(Record { line: a.line, values })
}

/// Checks that a target slew `target` (ns) lies between the pin slews the
/// chain gave at the bracket's ends (`lo` at the lower end, `hi` at the upper,
/// ns); `what` names the cell, pin, edge and point.
pub(crate) fn check_reach(lo: f64, hi: f64, target: f64, g: &GateDrive, what: &str) -> Result<(), String> {
    if !(lo > 0.0 && hi > 0.0) {
        return Err(format!("{what}: pin slews {lo} ns and {hi} ns at the bracket's ends are not both above 0"));
    }
    if target < lo {
        return Err(format!(
            "{what}: target slew {target} ns is out of the pre-driver's reach: the pin's slew is {lo} ns with Cx at the bracket's lower end {} pF",
            g.cmin_pf
        ));
    }
    if target > hi {
        return Err(format!(
            "{what}: target slew {target} ns is out of the pre-driver's reach: the pin's slew is {hi} ns with Cx at the bracket's upper end {} pF",
            g.cmax_pf
        ));
    }
    Ok(())
}

/// Checks a pin slew `measured` (ns) against the point's `target` (ns): within
/// `tol` of it, |measured - target| <= tol * target.
pub(crate) fn check_pin_slew(measured: f64, target: f64, tol: f64, what: &str) -> Result<(), String> {
    let miss = (measured - target) / target;
    if !miss.is_finite() || miss.abs() > tol {
        return Err(format!(
            "{what}: pin slew {measured} ns misses the target {target} ns by {:+.3}% (tolerance {}%)",
            100.0 * miss,
            100.0 * tol
        ));
    }
    Ok(())
}

/// The pin slew (ns, as index_1 counts it) and tuned Cx (pF) of each of a
/// gate-driven record's two input edges: edge i was tuned by tuning
/// `tuned[i]` (keys `cx`, `lo`, `hi` of that number) and measured as `ps{i+1}`.
/// The target must lie within the reach of the bracket's ends and the measured
/// slew within the tolerance; errors name `what` (cell, arc), the pin, the
/// edge and the point.
#[allow(clippy::too_many_arguments)]
pub(crate) fn gate_pin_slews(r: &Record, lv: &Levels, g: &GateDrive, pin: &str, slew: f64, load: f64, edges: [Edge; 2], tuned: [usize; 2], what: &str) -> Result<[(f64, Option<f64>); 2], String> {
    let mut out = [(0.0, None); 2];
    for i in 0..2 {
        let (n, t) = (i + 1, tuned[i]);
        let w = format!("{what}, pin {pin} {} edge at ({slew} ns, {load} pF)", edges[i].word());
        let lo = lv.transition_ns(r.get(&format!("lo{t}"), &w)? * 1e9);
        let hi = lv.transition_ns(r.get(&format!("hi{t}"), &w)? * 1e9);
        check_reach(lo, hi, slew, g, &w)?;
        let cx = r.get(&format!("cx{t}"), &w)? / farads(1.0);
        let ps = lv.transition_ns(r.fine(&format!("ps{n}"), &w)? * 1e9);
        check_pin_slew(ps, slew, g.tol, &format!("{w} (Cx {cx} pF after {} tuning runs)", r.get(&format!("nt{t}"), &w)?))?;
        out[i] = (ps, Some(cx));
    }
    Ok(out)
}

/// The deck of a gate-driven combinational session (results file `verify.res`)
/// and each row's (slew, load, side state index).
#[allow(clippy::type_complexity, clippy::too_many_arguments)]
fn gate_comb_deck(spec: &Spec, lv: &Levels, g: &GateDrive, cell: &CellSpec, netlist: &Path, models: &Path, job: &VJob, points: &[[f64; 2]]) -> Result<(String, Vec<(f64, f64, usize)>), String> {
    let bench = Bench::new(cell, netlist)?;
    let others: Vec<&String> = cell.inputs.iter().filter(|p| **p != job.input).collect();
    let (cols, rows) = gate_comb_columns(spec, lv, g, cell, job, points)?;
    let names: Vec<String> = cols.keys().cloned().collect();
    let vecs = column_lists(&cols);
    let name = "verify";
    let mut f = bench.fields(spec, models, &format!("{name}.res"))?;
    gate_fields(&mut f, g, &cell.name, netlist, "in")?;
    f.insert("INPUT", job.input.clone());
    f.insert("OUTPUT", job.output.clone());
    f.insert("SIDE_SOURCES", others.iter().map(|o| format!("v_{} {} 0 0", o.to_lowercase(), pin_node(o))).collect::<Vec<_>>().join("\n"));
    f.insert("SIDE_ALTERS", others.iter().map(|o| format!("  alter @v_{0}[dc] = $s_{0}", o.to_lowercase())).collect::<Vec<_>>().join("\n"));
    f.insert("PORTS", bench.port_nodes(|p| if p == job.input { "in".into() } else if p == job.output { "out".into() } else { pin_node(p) }));
    f.insert("VECTORS", vecs.join("\n"));
    f.insert("LOADS", load_lines(&names));
    f.insert("INDICES", (0..rows.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(" "));
    f.insert("TUNE_1", tune_lines(lv, g, 1, Edge::Rise, "in"));
    f.insert("TUNE_2", tune_lines(lv, g, 2, Edge::Fall, "in"));
    f.insert("SRC_PWL", source_pwl(g, true, &[("t1", "t1s", false), ("t2", "t2s", true), ("t3", "t3s", false), ("t4", "t4s", true)]));
    let (p1, e1) = pin_slew_fine(lv, 1, Edge::Rise, "in", 1, Some("$t2"));
    let (p2, e2) = pin_slew_fine(lv, 2, Edge::Fall, "in", 1, Some("$t3"));
    f.insert("PIN_1", p1);
    f.insert("PIN_2", p2);
    let (m1, x1) = edge_measures_fine(lv, 1, "$t2", "in", Edge::Rise);
    let (m2, x2) = edge_measures_fine(lv, 2, "$t3", "in", Edge::Fall);
    f.insert("MEASURES_1", m1.join("\n"));
    f.insert("MEASURES_2", m2.join("\n"));
    f.insert("ECHO_1", format!("{e1} {}", x1.join(" ")));
    f.insert("ECHO_2", format!("{e2} {}", x2.join(" ")));
    Ok((template::render("spice/verify_arc_gate.sp", &f)?, rows))
}

#[allow(clippy::too_many_arguments)]
fn gate_comb_rows(spec: &Spec, lv: &Levels, g: &GateDrive, cell: &CellSpec, netlist: &Path, models: &Path, job: &VJob, points: &[[f64; 2]], dir: &Path) -> Result<Vec<VerifyPoint>, String> {
    let name = "verify";
    let what = format!("{} {}->{} (verify, gate input)", cell.name, job.input, job.output);
    let (text, rows) = gate_comb_deck(spec, lv, g, cell, netlist, models, job, points)?;
    let recs = ngspice::run_deck(dir, name, &text, &what)?;
    if recs.len() != 2 * rows.len() {
        return Err(format!("{what}: {} result lines for {} rows (two a row)", recs.len(), rows.len()));
    }
    let arc = ArcId { cell: cell.name.clone(), related_pin: job.input.clone(), pin: job.output.clone() };
    let mut out = Vec::new();
    for (k, pair) in recs.chunks(2).enumerate() {
        let r = merge_halves(&pair[0], &pair[1], &what)?;
        if r.get("pt", &what)? as usize != k {
            return Err(format!("{what}: result line {} is for row {:?}, expected {k}", r.line, r.values.get("pt")));
        }
        let (s, l, si) = rows[k];
        let side = &job.sides[si];
        let w = format!("{what} side {} slew {s} load {l}", side_text(side));
        let pins = gate_pin_slews(&r, lv, g, &job.input, s, l, [Edge::Rise, Edge::Fall], [1, 2], &w)?;
        let pts = row_points(spec, lv, &r, &w, &arc, side, s, l, [Edge::Rise, Edge::Fall], pins, None)?;
        let before: Vec<u8> = pts.iter().map(|p| p.out_before).collect();
        if before[0] == before[1] {
            return Err(format!("{w}: output did not follow the input (level {} before both edges)", before[0]));
        }
        check_history(lv, &r, &pts, &w)?;
        out.extend(pts);
    }
    Ok(out)
}

/// The deck of a gate-driven flop session (results file `verify.res`).
#[allow(clippy::too_many_arguments)]
fn gate_flop_deck(spec: &Spec, lv: &Levels, g: &GateDrive, cell: &CellSpec, netlist: &Path, models: &Path, job: &VJob, points: &[[f64; 2]]) -> Result<String, String> {
    let bench = Bench::new(cell, netlist)?;
    let data = cell.next_state.clone().ok_or_else(|| format!("{}: flop without next_state", cell.name))?;
    let cols = gate_flop_columns(spec, lv, g, points)?;
    let names: Vec<String> = cols.keys().cloned().collect();
    let vecs = column_lists(&cols);
    let name = "verify";
    let mut f = bench.fields(spec, models, &format!("{name}.res"))?;
    gate_fields(&mut f, g, &cell.name, netlist, "clk")?;
    f.insert("CLOCK", job.input.clone());
    f.insert("OUTPUT", job.output.clone());
    f.insert("PORTS", bench.port_nodes(|p| if p == job.input { "clk".into() } else if p == job.output { "out".into() } else if p == data { "d".into() } else { pin_node(p) }));
    f.insert("VECTORS", vecs.join("\n"));
    f.insert("LOADS", load_lines(&names));
    f.insert("INDICES", (0..points.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(" "));
    f.insert("TUNE_1", tune_lines(lv, g, 1, Edge::Rise, "clk"));
    let mut edges = Vec::new();
    let names_e: Vec<[String; 4]> = (1..=4).map(|n| [format!("e{n}"), format!("e{n}s"), format!("e{n}h"), format!("e{n}hs")]).collect();
    for (n, e) in names_e.iter().enumerate() {
        edges.push((e[0].as_str(), e[1].as_str(), true));
        if n < 3 {
            edges.push((e[2].as_str(), e[3].as_str(), false));
        }
    }
    f.insert("SRC_PWL", source_pwl(g, false, &edges));
    let (p1, e1) = pin_slew_fine(lv, 1, Edge::Rise, "clk", 2, None);
    let (p2, e2) = pin_slew_fine(lv, 2, Edge::Rise, "clk", 3, None);
    f.insert("PIN_1", p1);
    f.insert("PIN_2", p2);
    let (m, e) = flop_measures(lv, ["$e2", "$e3"]);
    f.insert("MEASURES", m);
    f.insert("ECHO", format!("{e1} {e2} {e}"));
    template::render("spice/verify_flop_gate.sp", &f)
}

#[allow(clippy::too_many_arguments)]
fn gate_flop_rows(spec: &Spec, lv: &Levels, g: &GateDrive, cell: &CellSpec, netlist: &Path, models: &Path, job: &VJob, points: &[[f64; 2]], dir: &Path) -> Result<Vec<VerifyPoint>, String> {
    let name = "verify";
    let what = format!("{} {}->{} (verify, gate input)", cell.name, job.input, job.output);
    let text = gate_flop_deck(spec, lv, g, cell, netlist, models, job, points)?;
    let recs = ngspice::run_deck(dir, name, &text, &what)?;
    if recs.len() != points.len() {
        return Err(format!("{what}: {} result lines for {} points", recs.len(), points.len()));
    }
    let arc = ArcId { cell: cell.name.clone(), related_pin: job.input.clone(), pin: job.output.clone() };
    let mut out = Vec::new();
    for (k, r) in recs.iter().enumerate() {
        if r.get("pt", &what)? as usize != k {
            return Err(format!("{what}: result line {} is for point {:?}, expected {k}", r.line, r.values.get("pt")));
        }
        let (s, l) = (points[k][0], points[k][1]);
        let w = format!("{what} slew {s} load {l}");
        let pins = gate_pin_slews(r, lv, g, &job.input, s, l, [Edge::Rise, Edge::Rise], [1, 1], &w)?;
        out.extend(row_points(spec, lv, r, &w, &arc, &SideState::new(), s, l, [Edge::Rise, Edge::Rise], pins, Some([false, true, false, true]))?);
    }
    Ok(out)
}

/// Series resistance (ohm) of the capacitance verification.
pub const CAP_R_OHM: f64 = 50e3;

/// Input capacitance of every input pin by RC time, a method apart from the
/// characterization's charge integral: the pin is driven from an ideal step
/// (1 ps) through [`CAP_R_OHM`], and C = (t50 - t_step) / (R ln 2), where t50
/// is the pin's crossing of half the supply and t_step the step's middle; rise
/// from a rising step, fall from a falling one, each after a real opposite
/// step of the pin (the source sits high at DC and steps down first, a
/// history step not measured), never from the DC state. The other inputs sit at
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
    })
    .in_class("independent capacitance"))
}

/// Stop time (s) of the capacitance run.
const CAP_TEND_S: f64 = 6.2e-9;
/// Maximum step (s) of the capacitance run.
const CAP_STEP_S: f64 = 0.5e-12;

/// The capacitance session's deck (results file `vcap.res`).
fn cap_deck(spec: &Spec, cell: &CellSpec, netlist: &Path, models: &Path) -> Result<String, String> {
    let bench = Bench::new(cell, netlist)?;
    let vdd = spec.corner.supply_v;
    // History step down at t0, measured steps up at t1 and down at t2.
    let (t0, t1, t2, tend, edge, step) = (0.2e-9, 2.2e-9, 4.2e-9, CAP_TEND_S, 1e-12, CAP_STEP_S);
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
            "  alter @vs{j}[pwl] = [ 0 $b{j} {} $b{j} {} $a{j} {} $a{j} {} $b{j} {} $b{j} {} $a{j} ]",
            ngspice::num(t0),
            ngspice::num(t0 + edge),
            ngspice::num(t1),
            ngspice::num(t1 + edge),
            ngspice::num(t2),
            ngspice::num(t2 + edge)
        ));
        for (c, w, at) in [("r", "rise", t1), ("f", "fall", t2)] {
            // The pin's half-supply crossing at full precision, less the step's middle.
            let x = format!("x{j}{c}");
            meas.push(ngspice::fine_crossing(&x, &format!("v({})", pin_node(pj)), &v(vdd / 2.0), w, 1, Some(&ngspice::num(at)), "  "));
            meas.push(format!("  let c{j}{c} = {x} - {}", ngspice::num(at + edge / 2.0)));
            let (l, t) = ngspice::fine_echo(&format!("c{j}{c}"), &format!("c{j}{c}"), "  ");
            meas.push(l);
            echo.push(t);
        }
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
    template::render("spice/verify_cap.sp", &f)
}

/// Runs the capacitance session in `dir` (made by [`ngspice::prepare_dir`]).
fn cap_rows(spec: &Spec, cell: &CellSpec, netlist: &Path, models: &Path, dir: &Path) -> Result<Vec<PinCap>, String> {
    let what = format!("{} input capacitance (verify)", cell.name);
    let pins = &cell.inputs;
    let text = cap_deck(spec, cell, netlist, models)?;
    let recs = ngspice::run_deck(dir, "vcap", &text, &what)?;
    if recs.len() != pins.len() {
        return Err(format!("{what}: {} result lines for {} pins", recs.len(), pins.len()));
    }
    let ln2 = std::f64::consts::LN_2;
    let mut caps = Vec::new();
    for (k, pin) in pins.iter().enumerate() {
        let r = &recs[k];
        let w = format!("{what}, pin {pin}");
        // Each is the half-supply crossing's time from the step's middle.
        let tr = r.fine(&format!("c{k}r"), &w)?;
        let tf = r.fine(&format!("c{k}f"), &w)?;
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
