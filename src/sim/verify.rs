//! Independent verification runs: direct ngspice simulations at given (slew,
//! load) points with their own decks (templates/spice/verify_arc.sp,
//! verify_flop.sp, verify_cap.sp), not the characterization decks. The stimulus
//! is arranged differently (PWL sources, a fixed maximum step, side states
//! looped inside the session, absolute crossing times in both output
//! directions) so that a model can be checked against numbers it was not fit to.

use std::collections::BTreeMap;
use std::path::Path;

use crate::sim::characterize::{at_rail, base_fields, cap_load, side_node, CellDeck, Thresholds, DATA_RAMP_NS};
use crate::model::{ArcId, Edge, LibHeader, PinCap, SideState};
use crate::sim::ngspice::{self, Record};
use crate::spec::{CellSpec, Spec};
use crate::template;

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
fn crossing_measures(th: &Thresholds, starts: [&str; 2]) -> (String, String) {
    let mut m = Vec::new();
    let mut e = Vec::new();
    for (i, st) in starts.iter().enumerate() {
        let n = i + 1;
        for d in [Edge::Rise, Edge::Fall] {
            let c = &d.word()[..1];
            let (o, a, b) = match d {
                Edge::Rise => (th.out_rise, th.rise_lo, th.rise_hi),
                Edge::Fall => (th.out_fall, th.fall_hi, th.fall_lo),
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

/// The fixed maximum step (ns) of a verification row: max_step_fraction of the
/// faster of the input ramps and 10 ps, floored at min_max_step_ns. Checked
/// against the output transitions measured.
fn fixed_step(spec: &Spec, r1: f64, r2: f64) -> f64 {
    (spec.sample.max_step_fraction * r1.min(r2).min(0.01)).max(spec.sample.min_max_step_ns)
}

/// Reads the two edges of one row into records.
#[allow(clippy::too_many_arguments)]
fn row_points(
    spec: &Spec,
    th: &Thresholds,
    r: &Record,
    what: &str,
    arc: &ArcId,
    side: &SideState,
    slew: f64,
    load: f64,
    edges: [Edge; 2],
    levels_expected: Option<[bool; 4]>,
) -> Result<Vec<VerifyPoint>, String> {
    let lv: Vec<f64> = ["v1", "v2", "v3", "v4"].iter().map(|k| r.get(k, what)).collect::<Result<_, _>>()?;
    let mut bits = [false; 4];
    for (i, x) in lv.iter().enumerate() {
        bits[i] = if at_rail(*x, true, th.vdd) {
            true
        } else if at_rail(*x, false, th.vdd) {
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
                    let tr = th.transition(sab);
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
    let allowed = (spec.sample.max_step_fraction * fastest).max(spec.sample.min_max_step_ns);
    if step > allowed * 1.0101 {
        return Err(format!("{what}, {}: fixed step {step} ns exceeds {allowed} ns for the output edges simulated", r.point()));
    }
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
/// under `run_dir`. A combinational arc gives, per row, a record for the input
/// rise and one for the input fall; a flop's clock arc gives a record for a
/// clock rise after which Q rises and one after which Q falls.
pub fn verify_points(spec: &Spec, header: &LibHeader, cell: &CellSpec, netlist: &Path, points: &[[f64; 2]], run_dir: &Path) -> Result<Vec<VerifyPoint>, String> {
    let th = Thresholds::new(header, spec.corner.supply_v)?;
    let mut jobs = Vec::new();
    for out in &cell.outputs {
        if let Some(clock) = &cell.clock {
            jobs.push(VJob { input: clock.clone(), output: out.clone(), sides: vec![SideState::new()] });
            continue;
        }
        let f = cell.functions.get(out).ok_or_else(|| format!("{}: no function for {out}", cell.name))?;
        for input in &cell.inputs {
            jobs.push(VJob { input: input.clone(), output: out.clone(), sides: crate::formats::liberty::function::sensitizing_states(f, &cell.inputs, input)? });
        }
    }
    let jobs: Vec<_> = jobs
        .into_iter()
        .map(|job| crate::sim::pool::Labeled {
            label: format!("{} {}->{}, {} points x {} side states", cell.name, job.input, job.output, points.len(), job.sides.len()),
            job,
        })
        .collect();
    let res = crate::sim::pool::run_jobs(&format!("verify {}", cell.name), spec.sample.workers, run_dir, jobs, |job, dir| {
        ngspice::prepare_dir(spec, dir)?;
        if cell.clock.is_some() { flop_rows(spec, &th, cell, netlist, job, points, dir) } else { comb_rows(spec, &th, cell, netlist, job, points, dir) }
    })?;
    Ok(res.into_iter().flatten().collect())
}

fn comb_rows(spec: &Spec, th: &Thresholds, cell: &CellSpec, netlist: &Path, job: &VJob, points: &[[f64; 2]], dir: &Path) -> Result<Vec<VerifyPoint>, String> {
    let deck = CellDeck::new(cell, netlist)?;
    let others: Vec<&String> = cell.inputs.iter().filter(|p| **p != job.input).collect();
    let mut cols: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    let mut rows = Vec::new();
    for p in points {
        for (si, side) in job.sides.iter().enumerate() {
            let (s, l) = (p[0], p[1]);
            let (r1, r2) = (th.ramp_rise(s), th.ramp_fall(s));
            let set = crate::sim::characterize::settle_ns(r1.max(r2), l);
            let t1 = 0.3;
            let t2 = t1 + r1 + set;
            let t3 = t2 + r2 + set;
            let tnd = t3 + r1 + set;
            let st = fixed_step(spec, r1, r2);
            let mut put = |k: &str, x: f64| cols.entry(k.to_string()).or_default().push(x);
            put("t1", t1 * 1e-9);
            put("t1r", (t1 + r1) * 1e-9);
            put("t2", t2 * 1e-9);
            put("t2f", (t2 + r2) * 1e-9);
            put("t3", t3 * 1e-9);
            put("t3r", (t3 + r1) * 1e-9);
            put("tnd", tnd * 1e-9);
            put("tst", (tnd + 0.05) * 1e-9);
            put("st", st * 1e-9);
            put("cload", l * 1e-12);
            for o in &others {
                let lv = side.get(*o).copied().ok_or_else(|| format!("{}: side state lacks {o}", cell.name))?;
                put(&format!("s_{}", o.to_lowercase()), if lv != 0 { spec.corner.supply_v } else { 0.0 });
            }
            rows.push((s, l, si));
        }
    }
    let names: Vec<String> = cols.keys().cloned().collect();
    let vecs: Vec<String> = cols.iter().map(|(k, c)| ngspice::compose(k, c)).collect();
    let name = "verify";
    let what = format!("{} {}->{} (verify)", cell.name, job.input, job.output);
    let mut f = base_fields(spec, &deck, &format!("{name}.res"))?;
    f.insert("INPUT", job.input.clone());
    f.insert("OUTPUT", job.output.clone());
    f.insert("SIDE_SOURCES", others.iter().map(|o| format!("v_{} {} 0 0", o.to_lowercase(), side_node(o))).collect::<Vec<_>>().join("\n"));
    f.insert("SIDE_ALTERS", others.iter().map(|o| format!("  alter @v_{0}[dc] = $s_{0}", o.to_lowercase())).collect::<Vec<_>>().join("\n"));
    f.insert("PORTS", deck.port_nodes(|p| if p == job.input { "in".into() } else if p == job.output { "out".into() } else { side_node(p) }));
    f.insert("VECTORS", vecs.join("\n"));
    f.insert("LOADS", load_lines(&names));
    f.insert("INDICES", (0..rows.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(" "));
    f.insert("IN_RISE", v(th.in_rise));
    f.insert("IN_FALL", v(th.in_fall));
    let (m, e) = crossing_measures(th, ["$t1", "$t2"]);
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
        let pts = row_points(spec, th, r, &w, &arc, side, s, l, [Edge::Rise, Edge::Fall], None)?;
        // The input pulse returns: levels alternate and end as after the first rise.
        let lv: Vec<u8> = pts.iter().map(|p| p.out_before).collect();
        if lv[0] == lv[1] {
            return Err(format!("{w}: output did not follow the input (level {} before both edges)", lv[0]));
        }
        out.extend(pts);
    }
    Ok(out)
}

fn flop_rows(spec: &Spec, th: &Thresholds, cell: &CellSpec, netlist: &Path, job: &VJob, points: &[[f64; 2]], dir: &Path) -> Result<Vec<VerifyPoint>, String> {
    let deck = CellDeck::new(cell, netlist)?;
    let data = cell.next_state.clone().ok_or_else(|| format!("{}: flop without next_state", cell.name))?;
    let mut cols: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for p in points {
        let (s, l) = (p[0], p[1]);
        let (r1, r2) = (th.ramp_rise(s), th.ramp_fall(s));
        let set = crate::sim::characterize::settle_ns(r1.max(r2), l).max(4.0);
        let per = r1 + set + r2 + set;
        let e1 = 0.3;
        let mut put = |k: &str, x: f64| cols.entry(k.to_string()).or_default().push(x * 1e-9);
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
        cols.entry("cload".into()).or_default().push(l * 1e-12);
    }
    let names: Vec<String> = cols.keys().cloned().collect();
    let vecs: Vec<String> = cols.iter().map(|(k, c)| ngspice::compose(k, c)).collect();
    let name = "verify";
    let what = format!("{} {}->{} (verify)", cell.name, job.input, job.output);
    let mut f = base_fields(spec, &deck, &format!("{name}.res"))?;
    f.insert("CLOCK", job.input.clone());
    f.insert("OUTPUT", job.output.clone());
    f.insert("PORTS", deck.port_nodes(|p| if p == job.input { "clk".into() } else if p == job.output { "out".into() } else if p == data { "d".into() } else { side_node(p) }));
    f.insert("VECTORS", vecs.join("\n"));
    f.insert("LOADS", load_lines(&names));
    f.insert("INDICES", (0..points.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(" "));
    f.insert("IN_RISE", v(th.in_rise));
    let (m, e) = crossing_measures(th, ["$e2", "$e3"]);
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
        out.extend(row_points(spec, th, r, &w, &arc, &SideState::new(), s, l, [Edge::Rise, Edge::Rise], Some([false, true, false, true]))?);
    }
    Ok(out)
}

/// Series resistance (ohm) of the capacitance verification.
pub const CAP_R_OHM: f64 = 50e3;

/// Input capacitance of every input pin by RC time, a method apart from the
/// characterization's charge integral: the pin is driven from an ideal step
/// (1 ps) through [`CAP_R_OHM`], and C = (t50 - t_step) / (R ln 2), where t50
/// is the pin's crossing of half the supply and t_step the step's middle; rise
/// from a rising step, fall from a falling one. Side levels and load as in the
/// characterization (cap_side, cap_load). One session loops over the pins.
pub fn verify_caps(spec: &Spec, header: &LibHeader, cell: &CellSpec, netlist: &Path, run_dir: &Path) -> Result<Vec<PinCap>, String> {
    let _th = Thresholds::new(header, spec.corner.supply_v)?;
    let dir = crate::sim::pool::worker_dir(run_dir, 0);
    ngspice::prepare_dir(spec, &dir)?;
    let deck = CellDeck::new(cell, netlist)?;
    let vdd = spec.corner.supply_v;
    let what = format!("{} input capacitance (verify)", cell.name);
    let (t1, t2, tend, edge, step) = (0.2e-9, 2.2e-9, 4.2e-9, 1e-12, 0.5e-12);
    let out = cell.outputs.first().ok_or_else(|| format!("{}: no output", cell.name))?;
    let pins = &cell.inputs;
    let (mut vecs, mut alters, mut meas, mut echo, mut sources) = (Vec::new(), Vec::new(), Vec::new(), Vec::new(), Vec::new());
    let levels = crate::sim::characterize::cap_levels(cell, vdd)?;
    for (j, pj) in pins.iter().enumerate() {
        let (a, b) = &levels[j];
        vecs.push(ngspice::compose(&format!("a{j}"), a));
        vecs.push(ngspice::compose(&format!("b{j}"), b));
        sources.push(format!("vs{j} m{j} 0 0\nrs{j} m{j} {} {CAP_R_OHM}", side_node(pj)));
        alters.push(format!("  let x = a{j}[$k]\n  set a{j} = \"$&x\"\n  let x = b{j}[$k]\n  set b{j} = \"$&x\""));
        alters.push(format!(
            "  alter @vs{j}[pwl] = [ 0 $a{j} {} $a{j} {} $b{j} {} $b{j} {} $a{j} ]",
            ngspice::num(t1),
            ngspice::num(t1 + edge),
            ngspice::num(t2),
            ngspice::num(t2 + edge)
        ));
        meas.push(format!("  meas tran c{j}r when v({})={} rise=1", side_node(pj), v(vdd / 2.0)));
        meas.push(format!("  meas tran c{j}f when v({})={} fall=1", side_node(pj), v(vdd / 2.0)));
        echo.push(format!("c{j}r=$&c{j}r c{j}f=$&c{j}f"));
    }
    let name = "vcap";
    let mut f = base_fields(spec, &deck, &format!("{name}.res"))?;
    f.insert("RES", format!("{CAP_R_OHM}"));
    f.insert("SOURCES", sources.join("\n"));
    f.insert("PORTS", deck.port_nodes(|p| if p == out { "out".into() } else { side_node(p) }));
    f.insert("LOAD", format!("{:e}", cap_load(cell) * 1e-12));
    f.insert("VECTORS", vecs.join("\n"));
    f.insert("INDICES", (0..pins.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(" "));
    f.insert("ALTERS", alters.join("\n"));
    f.insert("STEP", format!("{step:e}"));
    f.insert("TSTOP", format!("{tend:e}"));
    f.insert("MEASURES", meas.join("\n"));
    f.insert("ECHO", echo.join(" "));
    let text = template::render("spice/verify_cap.sp", &f)?;
    let recs = ngspice::run_deck(&dir, name, &text, &what)?;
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
        let rise = tr / (CAP_R_OHM * ln2) * 1e12;
        let fall = tf / (CAP_R_OHM * ln2) * 1e12;
        if !(rise > 0.0 && fall > 0.0) {
            return Err(format!("{w}: non-positive capacitance (rise {rise} pF, fall {fall} pF)"));
        }
        caps.push(PinCap { cell: cell.name.clone(), pin: pin.clone(), rise, fall });
    }
    Ok(caps)
}
