//! The spine path simulated in ngspice: one deck (templates/spice/path.sp) with
//! every cell's netlist included, the path's RC elements, supplies, a clock ramp
//! at the clock port with the SDC input transition, a data input that makes the
//! launch flop's Q rise after one clock edge and fall after the next, DC sources
//! on the case inputs and the output load. Measured at every pin of the clock
//! paths, the data path, the data input and the capture flop's output: the
//! delay-threshold crossing relative to the clock port's crossing of the same
//! clock edge, and the slew-threshold transition.
//!
//! Clock edges, with P the SDC period and t0 = 0.5 ns the first ramp's start:
//! E0 rises at t0 (sets both flops; not measured), E1 at t0+P (launch Q rises),
//! the clock falls at t0+1.5P (F1), E2 at t0+2P (launch Q falls, capture Q falls),
//! E3 at t0+3P (capture Q rises). The data input ramps 0.4P before E1 (up) and E2 (down).

use crate::model::{Edge, LibHeader};
use crate::path::{split_pin, Path};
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
    /// Maximum time step, ns.
    pub max_step_ns: f64,
}

/// The timing plan of the stimulus.
struct Plan {
    t0: f64,
    period: f64,
    ramp: f64,
    stop: f64,
}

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
    let t0 = 0.5;
    Ok(Plan { t0, period, ramp, stop: t0 + 3.5 * period })
}

fn probes(path: &Path, pl: &Plan) -> Result<(Vec<(Edge, Option<Edge>)>, Vec<Probe>, String), String> {
    let p = pl.period;
    let clk_l = path.clock_pins_to(&path.launch)?;
    let clk_c = path.clock_pins_to(&path.capture)?;
    let mut clock: Vec<String> = clk_l.clone();
    for c in clk_c {
        if !clock.contains(&c) {
            clock.push(c);
        }
    }
    let data = path.data_pins()?;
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

/// Writes the deck text and returns it with its probes.
fn deck(inp: &PathSimInput, res_file: &str) -> Result<(String, Vec<(Edge, Option<Edge>)>, Vec<Probe>), String> {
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
    let mut src = String::new();
    let (t0, p, tr) = (pl.t0, pl.period, pl.ramp);
    src.push_str(&format!(
        "Vclk {} 0 PULSE(0 {vdd} {t0}n {tr}n {tr}n {}n {p}n)\n",
        node(&path.clock_port)?,
        0.5 * p - tr
    ));
    let up = t0 + p - 0.4 * p;
    let down = t0 + 2.0 * p - 0.4 * p;
    src.push_str(&format!(
        "Vdin {} 0 PWL(0 0 {up}n 0 {}n {vdd} {down}n {vdd} {}n 0)\n",
        node(&din)?,
        up + tr,
        down + tr
    ));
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
    let mut levels_all: Vec<f64> = vec![lv.mid_r, lv.mid_f, lv.lo_r, lv.hi_r, lv.lo_f, lv.hi_f];
    levels_all.sort_by(|a, b| a.partial_cmp(b).unwrap());
    levels_all.dedup();
    let mut meas = String::new();
    let mut emit = |key: String, what: String| {
        meas.push_str(&format!("meas tran {key} {what}\necho \"RES {key} $&{key}\" >> {res_file}\n"));
    };
    for (k, pb) in probes.iter().enumerate() {
        let v = format!("v({})", node(&pb.pin)?);
        emit(format!("p{k}_va"), format!("find {v} at={}n", pb.from));
        emit(format!("p{k}_vb"), format!("find {v} at={}n", pb.to));
        for (j, l) in levels_all.iter().enumerate() {
            let w = format!("from={}n to={}n", pb.from, pb.to);
            emit(format!("p{k}_l{j}"), format!("when {v}={} cross=1 {w}", l * vdd));
            emit(format!("p{k}_z{j}"), format!("when {v}={} cross=last {w}", l * vdd));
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
    f.insert("TSTEP", format!("{}n", inp.max_step_ns));
    f.insert("TSTOP", format!("{}n", pl.stop));
    f.insert("TMAX", format!("{}n", inp.max_step_ns));
    f.insert("MEASURES", meas);
    let text = crate::template::render("spice/path.sp", &f)?;
    Ok((text, events, probes))
}

/// Expected length of the path run: the devices of every instance's netlist
/// times the run's time points (stop time over maximum step).
pub fn expected_length(inp: &PathSimInput) -> Result<f64, String> {
    let pl = plan(inp)?;
    let mut devices = 0;
    for i in &inp.path.instances {
        let nl = inp.netlists.get(&i.cell).ok_or_else(|| format!("path sim: no netlist for {}", i.cell))?;
        devices += crate::sim::cost::netlist_devices(nl)?;
    }
    Ok(crate::sim::cost::session(devices, &[(pl.stop, inp.max_step_ns)]))
}

/// Writes the deck into `run_dir` (with .spiceinit: the kit's spinit and one
/// thread), runs ngspice there, and reads the measurements. Every expected
/// measurement missing is an error naming the pin; the maximum time step must be
/// at most spec.sample.max_step_fraction of the fastest transition measured.
pub fn run_path(inp: &PathSimInput, run_dir: &std::path::Path) -> Result<PathRun, String> {
    std::fs::create_dir_all(run_dir).map_err(|e| format!("cannot make {}: {e}", run_dir.display()))?;
    let spinit = inp.spec.kit_file(&inp.spec.kit.spiceinit).map_err(|e| e.to_string())?;
    let init = std::fs::read_to_string(&spinit).map_err(|e| format!("cannot read {}: {e}", spinit.display()))?;
    std::fs::write(run_dir.join(".spiceinit"), format!("{init}\nset num_threads=1\n"))
        .map_err(|e| format!("cannot write .spiceinit: {e}"))?;
    let res_file = "path_res.txt";
    let res_path = run_dir.join(res_file);
    let _ = std::fs::remove_file(&res_path);
    let (text, events, probes) = deck(inp, res_file)?;
    std::fs::write(run_dir.join("path.sp"), &text).map_err(|e| format!("cannot write deck: {e}"))?;
    crate::sim::ngspice::run_session(run_dir, "path.sp", "path.log", &text).map_err(|e| format!("path sim: {e}"))?;
    let res = std::fs::read_to_string(&res_path)
        .map_err(|e| format!("path sim: no results {} ({e}); see {}/path.log", res_path.display(), run_dir.display()))?;
    parse_results(&res, inp, &events, &probes)
}

fn parse_results(res: &str, inp: &PathSimInput, events: &[(Edge, Option<Edge>)], probes: &[Probe]) -> Result<PathRun, String> {
    let lv = levels(inp.header)?;
    let vdd = inp.spec.corner.supply_v;
    let mut vals: BTreeMap<String, f64> = BTreeMap::new();
    for l in res.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() == 3 && w[0] == "RES" {
            if let Ok(v) = w[2].parse::<f64>() {
                vals.insert(w[1].to_string(), v);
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
        let what = format!("pin {} at clock {} edge {} (window {}..{} ns)", pb.pin, ce.word(), pb.event, pb.from, pb.to);
        let get = |key: String| vals.get(&key).copied().ok_or_else(|| format!("path sim: measurement {key} missing: {what}"));
        let (va, vb) = (get(format!("p{k}_va"))?, get(format!("p{k}_vb"))?);
        let edge = if va < lv.lo_r.min(lv.lo_f) * vdd && vb > lv.hi_r.max(lv.hi_f) * vdd {
            Edge::Rise
        } else if va > lv.hi_r.max(lv.hi_f) * vdd && vb < lv.lo_r.min(lv.lo_f) * vdd {
            Edge::Fall
        } else {
            return Err(format!("path sim: {what} does not switch fully ({va} V to {vb} V)"));
        };
        let (mid, lo, hi) = match edge {
            Edge::Rise => (lv.mid_r, lv.lo_r, lv.hi_r),
            Edge::Fall => (lv.mid_f, lv.lo_f, lv.hi_f),
        };
        let t = |x: f64| -> Result<f64, String> {
            let j = lvl(x);
            let first = get(format!("p{k}_l{j}"))?;
            let last = get(format!("p{k}_z{j}"))?;
            if (last - first).abs() > 1e-12 {
                return Err(format!("path sim: {what} crosses {x} of the supply more than once ({first} s, {last} s)"));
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
    Ok(PathRun { events: out, max_step_ns: inp.max_step_ns })
}

#[cfg(test)]
pub(crate) mod tests;
