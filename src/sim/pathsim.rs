//! The spine path simulated in ngspice: one deck (templates/spice/path.sp) with
//! every cell's netlist included, the path's RC elements, supplies, the clock
//! and data ports each driven through the spec's pre-driver chain (spec
//! `sample.input.predriver`, the netlists of the run's default kind) with a
//! capacitor on the port's net, DC sources on the case inputs and the output
//! load. A launch flop's Q rises after one clock edge and falls after the
//! next. Measured at every pin of the clock paths, the data path, the data
//! input and the capture flop's output: the delay-threshold crossing relative
//! to the clock port's crossing of the same clock edge, and the
//! slew-threshold transition.
//!
//! The ports' drive: OpenSTA reads the SDC's set_input_transition as the slew
//! a gate made at the port, and the written tables are gate-driven, so a port
//! is not driven by an ideal ramp. Each switching port's capacitor is tuned in
//! the same ngspice session, before the path transient, by bisection (both
//! bracket ends run first, then sample.input.tune_halvings halvings in log
//! scale of [tune_cap_min_pf, tune_cap_max_pf]) until the port's slew on one
//! edge is the SDC input_transition: the clock port's rise (the edge both
//! flops launch and capture on, which OpenSTA times the clock paths from),
//! and the data port's rise (its edges are timed by no gate, they set the
//! launch flop's D 0.4 P ahead of the clock edge; the rise is its first edge,
//! so its tuning runs stop earliest). One capacitor serves both edges of a
//! port: the other edge is measured and reported. The path run measures every
//! port edge again; a tuned edge more than sample.input.slew_tolerance off
//! the target is an error naming the port and the edge.
//!
//! Clock edges, with P the SDC period and t0 = 0.5 ns the first source edge:
//! E0 rises at t0 (sets both flops; not measured; the clock's tuning runs time
//! it), E1 at t0+P (launch Q rises), the clock falls at t0+1.5P (F1), E2 at
//! t0+2P (launch Q falls, capture Q falls), E3 at t0+3P (capture Q rises). The
//! data input's source moves 0.4P before E1 (the port rises) and E2 (falls).
//! The times are the sources'; the ports move a chain delay later.
//!
//! Crossing times: ngspice keeps a `meas` result to seven significant digits
//! (10 fs near 10 ns) and echoes six. Each first crossing is echoed as the
//! seven-digit time, in whole picoseconds and the fraction left
//! (`Record::fine`), and the rest, measured by a TRIG AT that time TARG the
//! same crossing (below 1e-19 s): the crossings resolve far below 1 fs at any
//! time of the run.

use crate::model::{Edge, LibHeader};
use crate::path::{split_pin, Path};
use crate::results::PortDrive;
use crate::sim::ngspice::{self, Record};
use crate::sim::predriver::Predriver;
use crate::spec::Spec;
use std::collections::BTreeMap;
use std::path::PathBuf;

/// One measured pin of one event.
#[derive(Debug, Clone, PartialEq)]
pub struct PinPoint {
    /// Pin (`inst/pin` or a port).
    pub pin: String,
    /// The pin's edge.
    pub edge: Edge,
    /// Delay-threshold crossing, ns, relative to the clock port's crossing of the
    /// event's clock edge.
    pub t50_ns: f64,
    /// Slew-threshold transition (20-80 in the kit's header), ns.
    pub slew_ns: f64,
}

/// One clock edge with what it moved.
#[derive(Debug, Clone, PartialEq)]
pub struct PathEvent {
    /// The clock port's edge.
    pub clock_edge: Edge,
    /// The launch flop's Q edge after this clock edge (None when Q holds).
    pub q_edge: Option<Edge>,
    /// Measured pins.
    pub points: Vec<PinPoint>,
}

/// What the path run measured.
#[derive(Debug, Clone, PartialEq)]
pub struct PathRun {
    /// Events in time order: E1 (Q rise), F1 (clock fall), E2 (Q fall), E3.
    pub events: Vec<PathEvent>,
    /// Maximum time step used, ns.
    pub max_step_ns: f64,
    /// How each switching input port was driven: a row per port and edge.
    pub ports: Vec<PortDrive>,
}

/// A wire (driver to load) or a cell (input to output) stage.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum StageKind {
    /// Driver pin to load pin of one net.
    Wire,
    /// Input pin to output pin of one instance.
    Cell,
}

/// One stage's delay in one event.
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    /// From pin.
    pub from: String,
    /// To pin.
    pub to: String,
    /// Wire or cell.
    pub kind: StageKind,
    /// Edge at `to`.
    pub to_edge: Edge,
    /// Delay, ns.
    pub delay_ns: f64,
}

impl PathEvent {
    /// The point of a pin; the error names the pin.
    pub fn point(&self, pin: &str) -> Result<&PinPoint, String> {
        self.points
            .iter()
            .find(|p| p.pin == pin)
            .ok_or_else(|| format!("path run: no measurement of {pin} at clock {} edge", self.clock_edge.word()))
    }
}

impl PathRun {
    /// The event whose launch Q edge is `q`.
    pub fn launch_event(&self, q: Edge) -> Result<&PathEvent, String> {
        self.events
            .iter()
            .find(|e| e.q_edge == Some(q))
            .ok_or_else(|| format!("path run: no event with launch Q {}", q.word()))
    }

    /// Arrival (ns after the clock port's crossing) at the capture flop's data
    /// pin for the launch Q edge `q`.
    pub fn arrival(&self, path: &Path, q: Edge) -> Result<f64, String> {
        let d = path.data_pins()?;
        Ok(self.launch_event(q)?.point(d.last().unwrap())?.t50_ns)
    }

    /// The stages from the clock port along the launch clock path and the data
    /// path to the capture flop's data pin, for the launch Q edge `q`. Their
    /// delays add up to the arrival.
    pub fn stages(&self, path: &Path, q: Edge) -> Result<Vec<Stage>, String> {
        let ev = self.launch_event(q)?;
        let mut pins = path.clock_pins_to(&path.launch)?;
        let data = path.data_pins()?;
        pins.extend(data.into_iter().skip(1));
        let mut out = Vec::new();
        for w in pins.windows(2) {
            let (a, b) = (ev.point(&w[0])?, ev.point(&w[1])?);
            let wire = path.net_loading(&w[1]).is_some_and(|n| n.driver == w[0]);
            out.push(Stage {
                from: w[0].clone(),
                to: w[1].clone(),
                kind: if wire { StageKind::Wire } else { StageKind::Cell },
                to_edge: b.edge,
                delay_ns: b.t50_ns - a.t50_ns,
            });
        }
        Ok(out)
    }
}

/// The SPICE node of a path node: `inst/pin` -> `inst__pin`, `net:k` -> `net_nk`.
pub fn spice_node(node: &str) -> String {
    node.replacen('/', "__", 1).replacen(':', "_n", 1)
}

/// One measurement asked of ngspice: a pin in a time window of one event.
#[derive(Debug, Clone)]
struct Probe {
    event: usize,
    pin: String,
    from: f64,
    to: f64,
}

/// Fraction levels of the header: (delay rise, delay fall, slew lo/hi rise, slew lo/hi fall).
struct Levels {
    mid_r: f64,
    mid_f: f64,
    lo_r: f64,
    hi_r: f64,
    lo_f: f64,
    hi_f: f64,
}

fn levels(h: &LibHeader) -> Result<Levels, String> {
    if h.input_threshold_pct_rise != h.output_threshold_pct_rise || h.input_threshold_pct_fall != h.output_threshold_pct_fall {
        return Err("path sim: input and output delay thresholds differ in the Liberty header; one crossing a pin cannot serve both".into());
    }
    if h.slew_derate_from_library != 1.0 {
        return Err(format!("path sim: slew_derate_from_library {} (1.0 handled)", h.slew_derate_from_library));
    }
    let l = Levels {
        mid_r: h.input_threshold_pct_rise / 100.0,
        mid_f: h.input_threshold_pct_fall / 100.0,
        lo_r: h.slew_lower_threshold_pct_rise / 100.0,
        hi_r: h.slew_upper_threshold_pct_rise / 100.0,
        lo_f: h.slew_lower_threshold_pct_fall / 100.0,
        hi_f: h.slew_upper_threshold_pct_fall / 100.0,
    };
    for v in [l.mid_r, l.mid_f, l.lo_r, l.hi_r, l.lo_f, l.hi_f] {
        if !(v > 0.0 && v < 1.0) {
            return Err(format!("path sim: threshold {v} outside (0, 1)"));
        }
    }
    if l.lo_r >= l.hi_r || l.lo_f >= l.hi_f {
        return Err("path sim: slew lower threshold not below upper".into());
    }
    Ok(l)
}

/// Everything a path run needs.
pub struct PathSimInput<'a> {
    /// The specification (corner, SDC, kit files, sample limits, seed).
    pub spec: &'a Spec,
    /// The path.
    pub path: &'a Path,
    /// Units and thresholds of the Liberty header.
    pub header: &'a LibHeader,
    /// Each cell's netlist file.
    pub netlists: &'a BTreeMap<String, PathBuf>,
    /// The model include the deck reads (section of the spec's corner).
    pub models: &'a std::path::Path,
    /// Maximum time step, ns (of the path transient and of the ports'
    /// tuning runs).
    pub max_step_ns: f64,
    /// The pre-driver chain of the ports (spec `sample.input.predriver`, with
    /// the netlists of the run's default kind).
    pub predriver: &'a Predriver,
}

/// The timing plan of the stimulus.
struct Plan {
    t0: f64,
    period: f64,
    /// The full ramp of a linear edge of the SDC slew (slew over the header's
    /// slew span), ns: the scale of the tuning runs' windows.
    ramp: f64,
    /// 0-100% length of the source ramp into the chain, ns.
    src_ramp: f64,
    stop: f64,
}

/// A switching input port of the deck, driven through the pre-driver chain
/// with a capacitor on its net.
#[derive(Debug, Clone, PartialEq)]
struct PortPlan {
    /// The port.
    port: String,
    /// The edge its capacitor is tuned to.
    edge: Edge,
    /// Start (ns) of the source edge that makes the port's first edge of
    /// direction `edge`, which the tuning runs time.
    src_at: f64,
}

/// The largest rest (s) a first crossing's TRIG/TARG measurement may give:
/// ngspice keeps the `when` result to seven significant digits, half a unit
/// of the seventh digit of a time below 100 ns is at most 5e-15 s; ten times
/// that is allowed, more is a garbled line.
const MAX_REST_S: f64 = 5e-14;

/// The results file of the ports' tuning (beside the path's).
const TUNE_FILE: &str = "path_tune.txt";

fn plan(inp: &PathSimInput) -> Result<Plan, String> {
    let h = inp.header;
    let lv = levels(h)?;
    let slew = inp.spec.sdc.input_transition_ns;
    if !(slew > 0.0) {
        return Err(format!("path sim: input transition {slew} ns"));
    }
    // Rise and fall take the same ramp: the header's slew spans must agree.
    let span = lv.hi_r - lv.lo_r;
    if (span - (lv.hi_f - lv.lo_f)).abs() > 1e-12 {
        return Err("path sim: rise and fall slew threshold spans differ in the Liberty header".into());
    }
    let ramp = slew / span;
    let period = inp.spec.sdc.clock_period_ns;
    if !(period > 4.0 * ramp) {
        return Err(format!("path sim: period {period} ns too short for a {ramp} ns ramp"));
    }
    let src_ramp = inp.spec.sample.input.source_ramp_ns;
    if !(src_ramp > 0.0 && src_ramp < 0.1 * period) {
        return Err(format!("path sim: source ramp {src_ramp} ns (positive, below a tenth of the {period} ns period)"));
    }
    let t0 = 0.5;
    Ok(Plan { t0, period, ramp, src_ramp, stop: t0 + 3.5 * period })
}

/// The ports the deck drives, in order: the clock port, tuned on its rise
/// (E0's at t0), and the data input `din`, tuned on its rise (its source edge
/// 0.4 P before E1). See the module's text for why.
fn port_plans(path: &Path, pl: &Plan, din: &str) -> Vec<PortPlan> {
    vec![
        PortPlan { port: path.clock_port.clone(), edge: Edge::Rise, src_at: pl.t0 },
        PortPlan { port: din.to_string(), edge: Edge::Rise, src_at: pl.t0 + 0.6 * pl.period },
    ]
}

/// Stop time (ns) of a port's tuning runs: 0.2 ns + the source ramp + 1.25
/// full ramps of the target slew after its source edge starts (the port passes
/// its lower slew threshold within the chain's delay, and its upper one a
/// slew, 0.6 ramps, later at a slew up to the target's; an edge not past its
/// upper threshold by then counts as slower than the target), as in the
/// characterization's tuning (src/sim/characterize/gate.rs).
fn tune_window(pp: &PortPlan, pl: &Plan) -> f64 {
    pp.src_at + 0.2 + pl.src_ramp + 1.25 * pl.ramp
}

/// The slew thresholds (fractions) an edge crosses first and last.
fn slew_pair(lv: &Levels, e: Edge) -> (f64, f64) {
    match e {
        Edge::Rise => (lv.lo_r, lv.hi_r),
        Edge::Fall => (lv.hi_f, lv.lo_f),
    }
}

/// The `.control` lines that tune port `k`'s capacitor `cxp{k}` (the port's
/// node `node`) so that its edge `pp.edge` takes the SDC input_transition
/// between the slew thresholds. Each run is a transient of the whole deck from
/// 0 to the window ([`tune_window`]) at the path's maximum step, which holds
/// the port's first edge of that direction; a run whose port has not passed
/// the edge's last threshold 10 ps before the window's end counts as 1 s
/// (slower than any target). Both ends of the bracket (tune_cap_min_pf,
/// tune_cap_max_pf) run first and are written (`RES port=k stage=0 tgt= slo=
/// shi=`); the session stops there unless the lower end is faster than the
/// target and the upper end slower. Then tune_halvings halvings of the bracket
/// in log scale, and the capacitor is left at the last bracket's geometric
/// middle and written (`RES port=k stage=1 cx=`).
fn tune_block(k: usize, pp: &PortPlan, node: &str, lv: &Levels, vdd: f64, spec: &Spec, pl: &Plan, step_ns: f64, file: &str) -> String {
    let i = &spec.sample.input;
    let tg = ngspice::num(spec.sdc.input_transition_ns * 1e-9);
    let (a, b) = slew_pair(lv, pp.edge);
    let w = pp.edge.word();
    let tw = tune_window(pp, pl);
    let past = match pp.edge {
        Edge::Rise => format!("vend gt {}", b * vdd),
        Edge::Fall => format!("vend lt {}", b * vdd),
    };
    let run = |cap: &str, ind: &str| -> String {
        [
            format!("alter cxp{k} = {cap}"),
            format!("tran {step_ns}n {tw}n 0 {step_ns}n"),
            format!("meas tran vend find v({node}) at={}n", tw - 0.01),
            "let sl = 1".to_string(),
            format!("if {past}"),
            format!("  meas tran t1 when v({node})={} {w}=1 td={}n", a * vdd, pp.src_at),
            format!("  meas tran t2 when v({node})={} {w}=1 td={}n", b * vdd, pp.src_at),
            "  let sl = t2 - t1".to_string(),
            "end".to_string(),
        ]
        .iter()
        .map(|l| format!("{ind}{l}\n"))
        .collect()
    };
    let halvings: Vec<String> = (1..=i.tune_halvings).map(|h| h.to_string()).collect();
    let mut t = String::new();
    t.push_str(&format!(
        "* Port {} (node {node}): cxp{k} tuned so that its {w} edge takes {tg} s between the slew thresholds ({} and {} V); runs stop at {tw} ns.\n",
        pp.port,
        a * vdd,
        b * vdd
    ));
    t.push_str(&format!("set lo = {}\nset hi = {}\n", ngspice::num(i.tune_cap_min_pf * 1e-12), ngspice::num(i.tune_cap_max_pf * 1e-12)));
    t.push_str(&run("$lo", ""));
    t.push_str("set slo = \"$&sl\"\ndestroy all\n");
    t.push_str(&run("$hi", ""));
    t.push_str("set shi = \"$&sl\"\ndestroy all\n");
    t.push_str(&format!("echo \"RES port={k} stage=0 tgt={tg} slo=$slo shi=$shi\" >> {file}\n"));
    t.push_str(&format!("set bad = 0\nif $slo ge {tg}\n  set bad = 1\nend\nif $shi le {tg}\n  set bad = 1\nend\nif $bad > 0\n  quit\nend\n"));
    t.push_str(&format!("foreach h {}\n", halvings.join(" ")));
    t.push_str("  let mid = sqrt($lo * $hi)\n  set cm = \"$&mid\"\n");
    t.push_str(&run("$cm", "  "));
    t.push_str(&format!("  if sl lt {tg}\n    set lo = $cm\n  else\n    set hi = $cm\n  end\n  destroy all\nend\n"));
    t.push_str(&format!("let mid = sqrt($lo * $hi)\nset cm = \"$&mid\"\nalter cxp{k} = $cm\necho \"RES port={k} stage=1 cx=$cm\" >> {file}\n"));
    t
}

/// The instance lines of port `k`'s chain: stage 0 fed from node `sp{k}`,
/// stage i into node `pd{k}_{i+1}`, the last into `node`; ground and p-well
/// on node 0, supply and n-well on vpwr. A port of a stage that is none of its
/// input, output and the four rails is an error naming the cell.
fn chain_lines(drive: &Predriver, k: usize, node: &str) -> Result<(String, Vec<String>), String> {
    if drive.stages.is_empty() {
        return Err("path sim: the pre-driver chain has no stage".into());
    }
    let n = drive.stages.len();
    let mut lines = String::new();
    let mut made = vec![format!("sp{k}")];
    for (i, s) in drive.stages.iter().enumerate() {
        let a = if i == 0 { format!("sp{k}") } else { format!("pd{k}_{i}") };
        let y = if i + 1 == n { node.to_string() } else { format!("pd{k}_{}", i + 1) };
        if i + 1 < n {
            made.push(y.clone());
        }
        let mut l = format!("Xpd{k}_{i}");
        for p in &s.ports {
            let x = match p.as_str() {
                "VGND" | "VNB" => "0".to_string(),
                "VPWR" | "VPB" => "vpwr".to_string(),
                x if x == s.input => a.clone(),
                x if x == s.output => y.clone(),
                x => return Err(format!("path sim: pre-driver cell {}: port {x} is neither its input, its output nor a rail", s.cell)),
            };
            l.push(' ');
            l.push_str(&x);
        }
        lines.push_str(&format!("{l} {}\n", s.cell));
    }
    Ok((lines, made))
}

/// The pins of both clock paths (the launch's first) and the launch flop's
/// data pin with the input port that drives it.
fn clock_and_data_port(path: &Path) -> Result<(Vec<String>, String, String), String> {
    let clk_l = path.clock_pins_to(&path.launch)?;
    let clk_c = path.clock_pins_to(&path.capture)?;
    let mut clock: Vec<String> = clk_l.clone();
    for c in clk_c {
        if !clock.contains(&c) {
            clock.push(c);
        }
    }
    let launch_d = path
        .input_pins(&path.launch)
        .into_iter()
        .find(|x| !clock.contains(x))
        .ok_or_else(|| format!("path sim: launch flop {} has no data pin on a net", path.launch))?;
    let din = path
        .net_loading(&launch_d)
        .ok_or_else(|| format!("path sim: {launch_d} on no net"))?
        .driver
        .clone();
    if split_pin(&din).is_some() {
        return Err(format!("path sim: {launch_d} is driven by {din}, not an input port"));
    }
    Ok((clock, launch_d, din))
}

fn probes(path: &Path, pl: &Plan) -> Result<(Vec<(Edge, Option<Edge>)>, Vec<Probe>, String), String> {
    let p = pl.period;
    let (clock, launch_d, din) = clock_and_data_port(path)?;
    let data = path.data_pins()?;
    let cap_q = path.output_pins(&path.capture);
    if cap_q.len() != 1 {
        return Err(format!("path sim: capture flop {} has {} outputs on nets", path.capture, cap_q.len()));
    }
    let cap_q = cap_q[0].clone();
    let cap_loads: Vec<String> = path.net_driven_by(&cap_q).unwrap().loads.iter().map(|l| l.pin.clone()).collect();
    let mut ev = Vec::new();
    let mut pr = Vec::new();
    let rising = |k: f64| pl.t0 + k * p;
    // E1, F1, E2, E3.
    let plan_ev: [(Edge, Option<Edge>, f64); 4] = [
        (Edge::Rise, Some(Edge::Rise), rising(1.0)),
        (Edge::Fall, None, rising(1.5)),
        (Edge::Rise, Some(Edge::Fall), rising(2.0)),
        (Edge::Rise, None, rising(3.0)),
    ];
    for (i, (ce, qe, ts)) in plan_ev.iter().enumerate() {
        ev.push((*ce, *qe));
        let win = (*ts, ts + 0.5 * p);
        let mut add = |pins: &[String], w: (f64, f64)| {
            for x in pins {
                pr.push(Probe { event: i, pin: x.clone(), from: w.0, to: w.1 });
            }
        };
        add(&clock, win);
        if qe.is_some() {
            add(&data[1..], win);
            add(&[din.clone(), launch_d.clone()], (ts - 0.5 * p, *ts));
        }
        if i >= 2 {
            add(&[cap_q.clone()], win);
            add(&cap_loads, win);
        }
    }
    Ok((ev, pr, din))
}

/// Writes the deck text and returns it with its probes and ports.
fn deck(inp: &PathSimInput, res_file: &str) -> Result<Deck, String> {
    let spec = inp.spec;
    let path = inp.path;
    let pl = plan(inp)?;
    let lv = levels(inp.header)?;
    let vdd = spec.corner.supply_v;
    let (events, probes, din) = probes(path, &pl)?;
    let mut nodes = BTreeMap::new();
    let mut node = |n: &str| -> Result<String, String> {
        let s = spice_node(n);
        if let Some(prev) = nodes.insert(s.clone(), n.to_string()) {
            if prev != n {
                return Err(format!("path sim: nodes {prev} and {n} both map to {s}"));
            }
        }
        Ok(s)
    };
    let mut includes = String::new();
    let mut cells: Vec<&String> = path.instances.iter().map(|i| &i.cell).collect();
    cells.sort();
    cells.dedup();
    for c in &cells {
        let f = inp.netlists.get(*c).ok_or_else(|| format!("path sim: no netlist given for cell {c}"))?;
        includes.push_str(&format!(".include {}\n", f.display()));
    }
    for st in &inp.predriver.stages {
        match inp.netlists.get(&st.cell) {
            Some(f) if cells.contains(&&st.cell) => {
                if *f != st.netlist {
                    return Err(format!("path sim: pre-driver cell {} has netlist {}, the path's instances {}", st.cell, st.netlist.display(), f.display()));
                }
            }
            _ => {
                let line = format!(".include {}\n", st.netlist.display());
                if !includes.contains(&line) {
                    includes.push_str(&line);
                }
            }
        }
    }
    let mut insts = String::new();
    for i in &path.instances {
        let ports = crate::formats::netlist::file_ports(&inp.netlists[&i.cell], &i.cell)?;
        let mut line = format!("X{}", i.name);
        for p in &ports {
            let n = match p.as_str() {
                "VGND" | "VNB" => "0".to_string(),
                "VPWR" | "VPB" => "vpwr".to_string(),
                _ => {
                    let pin = format!("{}/{p}", i.name);
                    let on_net = path.net_driven_by(&pin).is_some() || path.net_loading(&pin).is_some();
                    if !on_net {
                        return Err(format!("path sim: pin {pin} of {} is on no net", i.cell));
                    }
                    node(&pin)?
                }
            };
            line.push(' ');
            line.push_str(&n);
        }
        line.push(' ');
        line.push_str(&i.cell);
        insts.push_str(&line);
        insts.push('\n');
    }
    let mut rc = String::new();
    for n in &path.nets {
        for (k, c) in n.caps.iter().enumerate() {
            rc.push_str(&format!("C{}_{} {} 0 {}p\n", n.name, k + 1, node(&c.node)?, c.c_pf));
        }
        for (k, r) in n.res.iter().enumerate() {
            rc.push_str(&format!("R{}_{} {} {} {}\n", n.name, k + 1, node(&r.a)?, node(&r.b)?, r.r_ohm));
        }
    }
    let plans = port_plans(path, &pl, &din);
    let inv = inp.predriver.inverting();
    // Source levels that put the port low and high (the chain may invert).
    let (s_lo, s_hi) = if inv { (vdd, 0.0) } else { (0.0, vdd) };
    let (t0, p, sr) = (pl.t0, pl.period, pl.src_ramp);
    let mut src = String::new();
    let mut chain_nodes: Vec<(String, String)> = Vec::new();
    for (k, pp) in plans.iter().enumerate() {
        let n = node(&pp.port)?;
        src.push_str(&format!("* Port {}: pre-driver chain {}, tuned capacitor cxp{k} on its net.\n", pp.port, chain_names(inp.predriver)));
        if k == 0 {
            src.push_str(&format!("Vsrc{k} sp{k} 0 PULSE({s_lo} {s_hi} {t0}n {sr}n {sr}n {}n {p}n)\n", 0.5 * p - sr));
        } else {
            let up = t0 + p - 0.4 * p;
            let down = t0 + 2.0 * p - 0.4 * p;
            src.push_str(&format!(
                "Vsrc{k} sp{k} 0 PWL(0 {s_lo} {up}n {s_lo} {}n {s_hi} {down}n {s_hi} {}n {s_lo})\n",
                up + sr,
                down + sr
            ));
        }
        let (lines, made) = chain_lines(inp.predriver, k, &n)?;
        src.push_str(&lines);
        src.push_str(&format!("Cxp{k} {n} 0 1f\n"));
        chain_nodes.extend(made.into_iter().map(|m| (m, pp.port.clone())));
    }
    for (port, v) in &path.case {
        src.push_str(&format!("V{port} {} 0 {}\n", node(port)?, if *v == 1 { vdd } else { 0.0 }));
    }
    for (k, o) in path.ports.outputs.iter().enumerate() {
        src.push_str(&format!("Cload{k} {} 0 {}p\n", node(o)?, spec.sdc.output_load_pf));
    }
    for i in &path.ports.inputs {
        if *i != path.clock_port && *i != din && !path.case.contains_key(i) {
            return Err(format!("path sim: input port {i} has no source (neither clock, data nor case)"));
        }
    }
    let mut tuning = String::new();
    for (k, pp) in plans.iter().enumerate() {
        tuning.push_str(&tune_block(k, pp, &node(&pp.port)?, &lv, vdd, spec, &pl, inp.max_step_ns, TUNE_FILE));
    }
    let mut levels_all: Vec<f64> = vec![lv.mid_r, lv.mid_f, lv.lo_r, lv.hi_r, lv.lo_f, lv.hi_f];
    levels_all.sort_by(|a, b| a.partial_cmp(b).unwrap());
    levels_all.dedup();
    let mut meas = String::new();
    // A voltage is echoed as it is (six digits). A crossing time: ngspice
    // keeps a meas result to seven significant digits only (10 fs near
    // 10 ns, whatever numdgt says), and echoes six. So the first crossing is
    // measured twice: `when` gives the time to seven digits, echoed exactly as
    // whole picoseconds and the fraction left, and a TRIG AT that very value
    // TARG the same crossing gives the rest (a few fs at most, itself to seven
    // digits, echoed to six: below 1e-19 s). The last crossing, which only
    // tells a pin that crosses a level twice, is kept to seven digits.
    let mut volt = |key: String, what: String| {
        meas.push_str(&format!("meas tran {key} {what}\necho \"RES {key}=$&{key}\" >> {res_file}\n"));
    };
    let mut cross: Vec<(String, String, Option<String>)> = Vec::new();
    for (k, pb) in probes.iter().enumerate() {
        let v = format!("v({})", node(&pb.pin)?);
        volt(format!("p{k}_va"), format!("find {v} at={}n", pb.from));
        volt(format!("p{k}_vb"), format!("find {v} at={}n", pb.to));
        for (j, l) in levels_all.iter().enumerate() {
            let w = format!("from={}n to={}n", pb.from, pb.to);
            let key = format!("p{k}_l{j}");
            let rest = format!("targ {v} val={} cross=1 td={}n", l * vdd, pb.from);
            cross.push((key, format!("when {v}={} cross=1 {w}", l * vdd), Some(rest)));
            cross.push((format!("p{k}_z{j}"), format!("when {v}={} cross=last {w}", l * vdd), None));
        }
    }
    for (key, what, rest) in cross {
        meas.push_str(&format!("meas tran {key} {what}\n"));
        let mut echo = format!("RES {key}_wps=$&{key}_w {key}_fps=$&{key}_f");
        if let Some(targ) = rest {
            meas.push_str(&format!("meas tran {key}_r trig at={key} {targ}\n"));
            echo.push_str(&format!(" {key}_rs=$&{key}_r"));
        }
        meas.push_str(&format!("let {key}_w = floor({key}*1e12)\nlet {key}_f = {key}*1e12 - {key}_w\necho \"{echo}\" >> {res_file}\n"));
    }
    for (m, port) in &chain_nodes {
        if let Some(prev) = nodes.get(m) {
            return Err(format!("path sim: node {m} of the pre-driver of port {port} is also the node of {prev}"));
        }
    }
    let mut f: BTreeMap<&str, String> = BTreeMap::new();
    f.insert("TITLE", format!("{} launch {} capture {}", path.module, path.launch, path.capture));
    f.insert("CORNER", spec.corner.name.clone());
    f.insert("RC_CORNER", path.rc.clone());
    f.insert("MODELS", inp.models.display().to_string());
    f.insert("SECTION", spec.corner.model_section.clone());
    f.insert("TEMP", format!("{}", spec.corner.temperature_c));
    f.insert("INCLUDES", includes);
    f.insert("VDD", format!("{vdd}"));
    f.insert("INSTANCES", insts);
    f.insert("RC", rc);
    f.insert("SOURCES", src);
    f.insert("SEED", format!("{}", spec.seed));
    f.insert("TUNING", tuning);
    f.insert("TSTEP", format!("{}n", inp.max_step_ns));
    f.insert("TSTOP", format!("{}n", pl.stop));
    f.insert("TMAX", format!("{}n", inp.max_step_ns));
    f.insert("MEASURES", meas);
    let text = crate::template::render("spice/path.sp", &f)?;
    Ok(Deck { text, events, probes, ports: plans })
}

/// The pre-driver's cells, first first, for comments and messages.
fn chain_names(drive: &Predriver) -> String {
    drive.stages.iter().map(|s| s.cell.as_str()).collect::<Vec<_>>().join(" -> ")
}

/// A written deck with what its measurements mean.
struct Deck {
    text: String,
    events: Vec<(Edge, Option<Edge>)>,
    probes: Vec<Probe>,
    ports: Vec<PortPlan>,
}

/// Expected length of the path run: the devices of every instance's netlist
/// and of the ports' pre-driver chains times the run's time points (the
/// path transient's stop time over the maximum step, and each port's tuning
/// runs: the bracket's two ends and the halvings).
pub fn expected_length(inp: &PathSimInput) -> Result<f64, String> {
    let pl = plan(inp)?;
    let mut devices = 0;
    for i in &inp.path.instances {
        let nl = inp.netlists.get(&i.cell).ok_or_else(|| format!("path sim: no netlist for {}", i.cell))?;
        devices += crate::sim::cost::netlist_devices(nl)?;
    }
    let din = clock_and_data_port(inp.path)?.2;
    let plans = port_plans(inp.path, &pl, &din);
    for s in &inp.predriver.stages {
        devices += plans.len() * crate::sim::cost::netlist_devices(&s.netlist)?;
    }
    let mut runs = vec![(pl.stop, inp.max_step_ns)];
    for pp in &plans {
        runs.extend(std::iter::repeat((tune_window(pp, &pl), inp.max_step_ns)).take(2 + inp.spec.sample.input.tune_halvings as usize));
    }
    Ok(crate::sim::cost::session(devices, &runs))
}

/// Writes the deck into `run_dir` (with .spiceinit: the kit's spinit and one
/// thread), runs ngspice there, and reads the ports' tuning and the
/// measurements. A tuning target the chain cannot reach is an error naming the
/// port and the edge; every expected measurement missing is an error naming
/// the pin; the maximum time step must be at most
/// spec.sample.max_step_fraction of the fastest transition measured; each
/// port's tuned edge must lie within sample.input.slew_tolerance of the SDC
/// input_transition in the path run.
pub fn run_path(inp: &PathSimInput, run_dir: &std::path::Path) -> Result<PathRun, String> {
    std::fs::create_dir_all(run_dir).map_err(|e| format!("cannot make {}: {e}", run_dir.display()))?;
    let spinit = inp.spec.kit_file(&inp.spec.kit.spiceinit).map_err(|e| e.to_string())?;
    let init = std::fs::read_to_string(&spinit).map_err(|e| format!("cannot read {}: {e}", spinit.display()))?;
    std::fs::write(run_dir.join(".spiceinit"), format!("{init}\nset num_threads=1\n"))
        .map_err(|e| format!("cannot write .spiceinit: {e}"))?;
    let res_file = "path_res.txt";
    let res_path = run_dir.join(res_file);
    let tune_path = run_dir.join(TUNE_FILE);
    for f in [&res_path, &tune_path] {
        if f.exists() {
            std::fs::remove_file(f).map_err(|e| format!("path sim: cannot remove old results {}: {e}", f.display()))?;
        }
    }
    let d = deck(inp, res_file)?;
    std::fs::write(run_dir.join("path.sp"), &d.text).map_err(|e| format!("cannot write deck: {e}"))?;
    crate::sim::ngspice::run_session(run_dir, "path.sp", "path.log", &d.text).map_err(|e| format!("path sim: {e}"))?;
    let tune = std::fs::read_to_string(&tune_path)
        .map_err(|e| format!("path sim: no tuning results {} ({e}); see {}/path.log", tune_path.display(), run_dir.display()))?;
    let cx = read_tuning(&tune, inp, &d.ports)?;
    let res = std::fs::read_to_string(&res_path)
        .map_err(|e| format!("path sim: no results {} ({e}); see {}/path.log", res_path.display(), run_dir.display()))?;
    let mut run = parse_results(&res, inp, &d.events, &d.probes)?;
    run.ports = port_drives(&run.events, &d.ports, &cx, inp.spec.sdc.input_transition_ns, inp.spec.sample.input.slew_tolerance)?;
    Ok(run)
}

/// Reads the ports' tuning records (see [`tune_block`]) and returns each
/// port's tuned capacitor, pF. For each port: the bracket record must be there
/// with the SDC target, the lower end's slew below it and the upper end's
/// above it (otherwise the target is out of the chain's reach: an error
/// naming the port, the edge and both ends), then the record of the tuned
/// capacitor, positive and inside the bracket.
fn read_tuning(text: &str, inp: &PathSimInput, plans: &[PortPlan]) -> Result<Vec<f64>, String> {
    let recs = ngspice::parse_results(text, "path sim: ports' tuning")?;
    let i = &inp.spec.sample.input;
    let tgt_ns = inp.spec.sdc.input_transition_ns;
    let find = |k: usize, stage: f64| -> Option<&Record> {
        recs.iter().find(|r| r.values.get("port") == Some(&Some(k as f64)) && r.values.get("stage") == Some(&Some(stage)))
    };
    let mut out = Vec::new();
    for (k, pp) in plans.iter().enumerate() {
        let what = format!("path sim: port {}, {} edge tuned to {tgt_ns} ns", pp.port, pp.edge.word());
        let r0 = find(k, 0.0).ok_or_else(|| format!("{what}: no record of the bracket's ends"))?;
        let tgt = r0.get("tgt", &what)?;
        if (tgt * 1e9 / tgt_ns - 1.0).abs() > 1e-5 {
            return Err(format!("{what}: the record's target is {tgt} s"));
        }
        let (slo, shi) = (r0.get("slo", &what)?, r0.get("shi", &what)?);
        let show = |x: f64| if x >= 1.0 { "not past its last slew threshold by the run's end".to_string() } else { format!("{} ns", x * 1e9) };
        if !(slo < tgt && shi > tgt) {
            return Err(format!(
                "{what}: the target is out of the pre-driver's reach ({}): with tune_cap_min_pf = {} pF the port's slew is {}, with tune_cap_max_pf = {} pF {} (the target must lie between)",
                chain_names(inp.predriver),
                i.tune_cap_min_pf,
                show(slo),
                i.tune_cap_max_pf,
                show(shi)
            ));
        }
        let r1 = find(k, 1.0).ok_or_else(|| format!("{what}: no record of the tuned capacitor"))?;
        let cx = r1.get("cx", &what)? * 1e12;
        if !(cx > 0.0 && cx >= i.tune_cap_min_pf * (1.0 - 1e-5) && cx <= i.tune_cap_max_pf * (1.0 + 1e-5)) {
            return Err(format!("{what}: tuned capacitor {cx} pF outside the bracket"));
        }
        out.push(cx);
    }
    Ok(out)
}

/// The rows of the ports' drive from the path run's `events`: for each port
/// of `plans` (with its tuned capacitor `cx_pf`), its tuned edge, then the
/// other; each row's slew is the one of the port's edges of that direction in
/// the events farthest from `target_ns`. A port edge not measured is an error;
/// so is a tuned edge whose slew misses the target by more than `tol` (a
/// fraction), naming the port and the edge.
fn port_drives(events: &[PathEvent], plans: &[PortPlan], cx_pf: &[f64], target_ns: f64, tol: f64) -> Result<Vec<PortDrive>, String> {
    let mut out = Vec::new();
    for (pp, cx) in plans.iter().zip(cx_pf) {
        for (edge, tuned) in [(pp.edge, true), (pp.edge.flip(), false)] {
            let miss = |s: f64| s / target_ns - 1.0;
            let worst = events
                .iter()
                .flat_map(|e| e.points.iter())
                .filter(|x| x.pin == pp.port && x.edge == edge)
                .map(|x| x.slew_ns)
                .fold(None, |w: Option<f64>, s| match w {
                    Some(b) if miss(b).abs() >= miss(s).abs() => Some(b),
                    _ => Some(s),
                })
                .ok_or_else(|| format!("path sim: port {}: no {} edge measured in the path run", pp.port, edge.word()))?;
            let m = miss(worst);
            if tuned && !(m.abs() <= tol) {
                return Err(format!(
                    "path sim: port {}, {} edge: slew {worst} ns in the path run misses the SDC input_transition {target_ns} ns by {:+.3}% (limit {}%, tuned capacitor {cx} pF)",
                    pp.port,
                    edge.word(),
                    100.0 * m,
                    100.0 * tol
                ));
            }
            out.push(PortDrive { port: pp.port.clone(), edge, tuned, target_ns, cx_pf: *cx, slew_ns: worst, miss: m });
        }
    }
    Ok(out)
}

fn parse_results(res: &str, inp: &PathSimInput, events: &[(Edge, Option<Edge>)], probes: &[Probe]) -> Result<PathRun, String> {
    let lv = levels(inp.header)?;
    let vdd = inp.spec.corner.supply_v;
    let recs = ngspice::parse_results(res, "path sim")?;
    let mut by_key: BTreeMap<&str, &Record> = BTreeMap::new();
    for r in &recs {
        for k in r.values.keys() {
            if by_key.insert(k.as_str(), r).is_some() {
                return Err(format!("path sim: results line {}: key {k} given twice in the results", r.line));
            }
        }
    }
    let mut levels_all: Vec<f64> = vec![lv.mid_r, lv.mid_f, lv.lo_r, lv.hi_r, lv.lo_f, lv.hi_f];
    levels_all.sort_by(|a, b| a.partial_cmp(b).unwrap());
    levels_all.dedup();
    let lvl = |x: f64| levels_all.iter().position(|y| *y == x).unwrap();
    let mut raw: Vec<Vec<(String, Edge, f64, f64)>> = vec![Vec::new(); events.len()];
    for (k, pb) in probes.iter().enumerate() {
        let (ce, _) = events[pb.event];
        let what = format!("path sim: pin {} at clock {} edge {} (window {}..{} ns)", pb.pin, ce.word(), pb.event, pb.from, pb.to);
        let rec = |key: &str| by_key.get(key).copied().ok_or_else(|| format!("{what}: measurement {key} missing from the results"));
        let volts = |key: String| rec(&key)?.get(&key, &what);
        // A crossing time, s: seven digits (whole and fraction of a ps).
        let time = |key: String| rec(&format!("{key}_wps"))?.fine(&key, &what);
        // The first crossing, to below 1e-19 s: the seven digits and the rest.
        let first = |key: String| -> Result<f64, String> {
            let r = rec(&format!("{key}_wps"))?;
            let t7 = r.fine(&key, &what)?;
            let rest = r.get(&format!("{key}_rs"), &what)?;
            if !(rest.abs() <= MAX_REST_S) {
                return Err(format!("{what}: {key}_rs = {rest} s is not the rest of a time kept to seven digits"));
            }
            Ok(t7 + rest)
        };
        let (va, vb) = (volts(format!("p{k}_va"))?, volts(format!("p{k}_vb"))?);
        let edge = if va < lv.lo_r.min(lv.lo_f) * vdd && vb > lv.hi_r.max(lv.hi_f) * vdd {
            Edge::Rise
        } else if va > lv.hi_r.max(lv.hi_f) * vdd && vb < lv.lo_r.min(lv.lo_f) * vdd {
            Edge::Fall
        } else {
            return Err(format!("{what} does not switch fully ({va} V to {vb} V)"));
        };
        let (mid, lo, hi) = match edge {
            Edge::Rise => (lv.mid_r, lv.lo_r, lv.hi_r),
            Edge::Fall => (lv.mid_f, lv.lo_f, lv.hi_f),
        };
        let t = |x: f64| -> Result<f64, String> {
            let j = lvl(x);
            let first = first(format!("p{k}_l{j}"))?;
            let last = time(format!("p{k}_z{j}"))?;
            if (last - first).abs() > 1e-12 {
                return Err(format!("{what} crosses {x} of the supply more than once ({first} s, {last} s)"));
            }
            Ok(first * 1e9)
        };
        let t50 = t(mid)?;
        let slew = (t(hi)? - t(lo)?).abs();
        raw[pb.event].push((pb.pin.clone(), edge, t50, slew));
    }
    let clock = &inp.path.clock_port;
    let mut out = Vec::new();
    let mut fastest = f64::INFINITY;
    for (i, (ce, qe)) in events.iter().enumerate() {
        let c = raw[i]
            .iter()
            .find(|x| &x.0 == clock)
            .ok_or_else(|| format!("path sim: no measurement of clock port {clock} in event {i}"))?;
        if c.1 != *ce {
            return Err(format!("path sim: clock port {clock} moved {} where {} was driven", c.1.word(), ce.word()));
        }
        let tc = c.2;
        let mut points = Vec::new();
        for (pin, e, t50, slew) in &raw[i] {
            fastest = fastest.min(*slew);
            points.push(PinPoint { pin: pin.clone(), edge: *e, t50_ns: t50 - tc, slew_ns: *slew });
        }
        out.push(PathEvent { clock_edge: *ce, q_edge: *qe, points });
    }
    // The launch flop's Q must move as planned.
    let q = inp.path.data_pins()?[1].clone();
    for e in &out {
        if let Some(qe) = e.q_edge {
            let p = e.point(&q)?;
            if p.edge != qe {
                return Err(format!("path sim: {q} moved {} where {} was planned", p.edge.word(), qe.word()));
            }
        }
    }
    let frac = inp.spec.sample.max_step_fraction;
    if inp.max_step_ns > frac * fastest {
        return Err(format!(
            "path sim: max step {} ns is more than {frac} of the fastest transition {fastest} ns",
            inp.max_step_ns
        ));
    }
    Ok(PathRun { events: out, max_step_ns: inp.max_step_ns, ports: Vec::new() })
}

#[cfg(test)]
pub(crate) mod tests;
