//! Unit tests of src/sim/pathsim.rs.

use super::*;

/// The kit Liberty's header, read in place.
fn kit_header(spec: &Spec) -> LibHeader {
    crate::formats::liberty::read_file(&spec.kit_file(&spec.corner.liberty).unwrap()).unwrap().header
}

/// The kit's plain netlists of the sample's cells, written into `dir`.
fn kit_netlists(spec: &Spec, dir: &std::path::Path) -> BTreeMap<String, PathBuf> {
    let cells: Vec<String> = spec.sample.cells.iter().map(|c| c.name.clone()).collect();
    let nets = crate::sim::netlists::prepare(spec, crate::formats::netlist::NetlistKind::Plain, &cells, dir).unwrap();
    crate::sim::netlists::paths_by_cell(&nets)
}

#[test]
fn deck_has_every_instance_and_element() {
    let (s, p) = crate::path::tests::spine();
    let h = kit_header(&s);
    let dir = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("runs/test_path_deck");
    let nl = kit_netlists(&s, &dir);
    let inp = PathSimInput { spec: &s, path: &p, header: &h, netlists: &nl, models: std::path::Path::new("models.spice"), max_step_ns: 0.001 };
    let (text, events, probes) = deck(&inp, "r.txt").unwrap();
    assert_eq!(events.len(), 4);
    assert!(text.contains("Xclk_root clk_root__A 0 0 vpwr vpwr clk_root__X sky130_fd_sc_hd__clkbuf_4"), "{text}");
    let n_res: usize = p.nets.iter().map(|n| n.res.len()).sum();
    let n_cap: usize = p.nets.iter().map(|n| n.caps.len()).sum();
    assert_eq!(text.lines().filter(|l| l.starts_with('R')).count(), n_res);
    assert_eq!(text.lines().filter(|l| l.starts_with('C') && !l.starts_with("Cload")).count(), n_cap);
    assert!(text.contains("PULSE(0 1.8 0.5n 0.1666666666666666"), "full ramp = 0.1/0.6");
    assert!(probes.iter().any(|x| x.pin == "ff_capture/D"));
    // Rise and fall thresholds that differ (45% and 60%; 10/70 and 30/90):
    // each probe measured at the six levels, in volts of the 1.8 V supply.
    let ha = asym_header();
    let (ta, _, _) = deck(&PathSimInput { header: &ha, ..inp }, "r.txt").unwrap();
    let at: Vec<f64> = (0..7)
        .filter_map(|j| {
            let key = format!("meas tran p0_l{j} when v(");
            let l = ta.lines().find(|l| l.starts_with(&key))?;
            Some(l.split_once(")=").unwrap().1.split_whitespace().next().unwrap().parse::<f64>().unwrap())
        })
        .collect();
    let want = [0.18, 0.54, 0.81, 1.08, 1.26, 1.62];
    assert!(at.len() == 6 && at.iter().zip(want).all(|(a, b)| (a - b).abs() < 1e-9), "{at:?}");
    assert!(ta.contains("PULSE(0 1.8 0.5n 0.1666666666666666"), "one span of 0.6: full ramp = 0.1/0.6");
    // A cell without a netlist fails naming it.
    let mut nl2 = nl.clone();
    nl2.remove("sky130_fd_sc_hd__a2bb2o_1");
    let inp2 = PathSimInput { netlists: &nl2, ..inp };
    let e = deck(&inp2, "r.txt").unwrap_err();
    assert!(e.contains("a2bb2o_1"), "{e}");
}

/// Result lines for every probe as ngspice would echo them, with every
/// transition `slew_ns` long (20-80) and edges as planned.
fn synthetic_results(inp: &PathSimInput, slew_ns: f64, fast: Option<usize>) -> (String, Vec<(Edge, Option<Edge>)>, Vec<Probe>) {
    synthetic_results_at(inp, slew_ns, fast, [0.5, 0.5, 0.2, 0.8, 0.2, 0.8])
}

/// [`synthetic_results`] for the header fractions `f` = (delay rise, delay
/// fall, slew lower and upper of a rise, of a fall): every edge a line that
/// crosses its edge's lower and upper slew thresholds `slew_ns` apart, each
/// probe's edge `pb.from + 0.1 ns + k ps` after the start of its window at
/// its first slew threshold (the lower for a rise, the upper for a fall).
fn synthetic_results_at(inp: &PathSimInput, slew_ns: f64, fast: Option<usize>, f: [f64; 6]) -> (String, Vec<(Edge, Option<Edge>)>, Vec<Probe>) {
    let [_, _, lo_r, hi_r, lo_f, hi_f] = f;
    let mut levels: Vec<f64> = f.to_vec();
    levels.sort_by(|a, b| a.partial_cmp(b).unwrap());
    levels.dedup();
    let pl = plan(inp).unwrap();
    let (events, probes, _) = probes(inp.path, &pl).unwrap();
    let vdd = inp.spec.corner.supply_v;
    let mut out = String::new();
    for (k, pb) in probes.iter().enumerate() {
        let (ce, qe) = events[pb.event];
        let edge = match pb.pin.as_str() {
            "ff_launch/Q" | "u_logic/B1" | "din" | "ff_launch/D" | "u_logic/X" | "ff_capture/D" => qe.unwrap(),
            "ff_capture/Q" | "dout" => if qe.is_some() { Edge::Rise } else { Edge::Fall },
            _ => ce,
        };
        let base = pb.from + 0.1 + k as f64 * 1e-3;
        let (va, vb) = if edge == Edge::Rise { (0.0, vdd) } else { (vdd, 0.0) };
        out.push_str(&format!("RES p{k}_va {va}\nRES p{k}_vb {vb}\n"));
        for (j, l) in levels.iter().enumerate() {
            let f = if edge == Edge::Rise { (l - lo_r) / (hi_r - lo_r) } else { (hi_f - l) / (hi_f - lo_f) };
            let sl = if fast == Some(k) { slew_ns / 2.0 } else { slew_ns };
            let t = (base + f * sl) * 1e-9;
            out.push_str(&format!("RES p{k}_l{j} {t:e}\nRES p{k}_z{j} {t:e}\n"));
        }
    }
    (out, events, probes)
}

#[test]
fn results_read_and_checked() {
    let (s, p) = crate::path::tests::spine();
    let h = kit_header(&s);
    let nl = BTreeMap::new();
    let frac = s.sample.max_step_fraction;
    let slew = 0.01;
    let inp = PathSimInput { spec: &s, path: &p, header: &h, netlists: &nl, models: std::path::Path::new("models.spice"), max_step_ns: frac * slew * 0.5 };
    let (res, ev, pr) = synthetic_results(&inp, slew, None);
    let run = parse_results(&res, &inp, &ev, &pr).unwrap();
    assert_eq!(run.events.len(), 4);
    let d = run.launch_event(Edge::Rise).unwrap().point("ff_capture/D").unwrap();
    assert_eq!(d.edge, Edge::Rise);
    assert!((d.slew_ns - slew).abs() < 1e-9, "{}", d.slew_ns);
    // The step limit: just inside passes, just past fails.
    let inside = PathSimInput { max_step_ns: frac * slew * 0.999, ..inp };
    assert!(parse_results(&res, &inside, &ev, &pr).is_ok());
    let past = PathSimInput { max_step_ns: frac * slew * 1.001, ..inp };
    let e = parse_results(&res, &past, &ev, &pr).unwrap_err();
    assert!(e.contains("max step"), "{e}");
    // The step limit follows the fastest transition, first or last probe alike.
    for fast in [0, pr.len() - 1] {
        let (r2, _, _) = synthetic_results(&inp, slew, Some(fast));
        assert!(parse_results(&r2, &inside, &ev, &pr).is_err(), "fast probe {fast}");
        let half = PathSimInput { max_step_ns: frac * slew * 0.499, ..inp };
        assert!(parse_results(&r2, &half, &ev, &pr).is_ok(), "fast probe {fast}");
    }
    // A missing measurement names the pin (the probe of ff_capture/D in the
    // event where the launch Q falls, so D falls).
    let k = pr.iter().position(|x| x.pin == "ff_capture/D" && ev[x.event].1 == Some(Edge::Fall)).unwrap();
    let cut: String = res.lines().filter(|l| !l.starts_with(&format!("RES p{k}_l1 "))).map(|l| format!("{l}\n")).collect();
    let e = parse_results(&cut, &inp, &ev, &pr).unwrap_err();
    assert!(e.contains("ff_capture/D"), "{e}");
    // A garbled value is missing too.
    let garbled = res.replacen(&format!("RES p{k}_va "), &format!("RES p{k}_va x"), 1);
    assert!(parse_results(&garbled, &inp, &ev, &pr).unwrap_err().contains("ff_capture/D"));
    // Two crossings, or a pin that does not switch fully, fail naming it.
    let line = res.lines().find(|l| l.starts_with(&format!("RES p{k}_z1 "))).unwrap().to_string();
    let twice = res.replace(&line, &format!("RES p{k}_z1 1e-6"));
    assert!(parse_results(&twice, &inp, &ev, &pr).unwrap_err().contains("more than once"));
    let l1: f64 = res.lines().find(|l| l.starts_with(&format!("RES p{k}_l1 "))).unwrap().split_whitespace().nth(2).unwrap().parse().unwrap();
    let near = res.replace(&line, &format!("RES p{k}_z1 {:e}", l1 + 0.9e-12));
    assert!(parse_results(&near, &inp, &ev, &pr).is_ok());
    let apart = res.replace(&line, &format!("RES p{k}_z1 {:e}", l1 + 1.1e-12));
    assert!(parse_results(&apart, &inp, &ev, &pr).is_err());
    let va = res.lines().find(|l| l.starts_with(&format!("RES p{k}_va "))).unwrap().to_string();
    // ff_capture/D falls in this event: a start just over the 80% level passes, just under fails.
    assert!(va.ends_with(" 1.8"), "{va}");
    let over = res.replace(&va, &format!("RES p{k}_va {}", 0.8 * 1.8 * 1.001));
    assert!(parse_results(&over, &inp, &ev, &pr).is_ok());
    let under = res.replace(&va, &format!("RES p{k}_va {}", 0.8 * 1.8 * 0.999));
    assert!(parse_results(&under, &inp, &ev, &pr).is_err());
    let half = res.replace(&va, &format!("RES p{k}_va 0.9"));
    let e = parse_results(&half, &inp, &ev, &pr).unwrap_err();
    assert!(e.contains("ff_capture/D") && e.contains("does not switch"), "{e}");
    // Q moving against the plan fails.
    let kq = pr.iter().position(|x| x.pin == "ff_launch/Q").unwrap();
    let qa = res.lines().find(|l| l.starts_with(&format!("RES p{kq}_va "))).unwrap().to_string();
    let qb = res.lines().find(|l| l.starts_with(&format!("RES p{kq}_vb "))).unwrap().to_string();
    let swapped = res.replace(&qa, &format!("RES p{kq}_va 1.8")).replace(&qb, &format!("RES p{kq}_vb 0"));
    assert!(parse_results(&swapped, &inp, &ev, &pr).is_err());
    assert!(parse_results("", &inp, &ev, &pr).is_err());
}

/// A header pathsim can use whose rise and fall values differ: delay
/// thresholds 45% (rise) and 60% (fall), input and output alike; slew
/// thresholds 10/70 (rise) and 30/90 (fall), one span of 0.6; derate 1.
fn asym_header() -> LibHeader {
    let mut h = crate::formats::liberty::test_data::header_ns_pf();
    (h.input_threshold_pct_rise, h.output_threshold_pct_rise) = (45.0, 45.0);
    (h.input_threshold_pct_fall, h.output_threshold_pct_fall) = (60.0, 60.0);
    (h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise) = (10.0, 70.0);
    (h.slew_lower_threshold_pct_fall, h.slew_upper_threshold_pct_fall) = (30.0, 90.0);
    h
}

#[test]
fn results_read_at_each_edges_thresholds() {
    let (s, p) = crate::path::tests::spine();
    let h = asym_header();
    let nl = BTreeMap::new();
    let slew = 0.01;
    let inp = PathSimInput { spec: &s, path: &p, header: &h, netlists: &nl, models: std::path::Path::new("models.spice"), max_step_ns: 0.5 * s.sample.max_step_fraction * slew };
    let (res, ev, pr) = synthetic_results_at(&inp, slew, None, [0.45, 0.6, 0.1, 0.7, 0.3, 0.9]);
    let run = parse_results(&res, &inp, &ev, &pr).unwrap();
    // In the event where the launch Q falls, the clock port rises and D falls.
    // A rise crosses 45% (0.45 - 0.1) / 0.6 slews after its 10% crossing, a fall
    // crosses 60% (0.9 - 0.6) / 0.6 = 0.5 slews after its 90% crossing.
    let e = run.launch_event(Edge::Fall).unwrap();
    let kd = pr.iter().position(|x| x.pin == "ff_capture/D" && ev[x.event].1 == Some(Edge::Fall)).unwrap();
    let kc = pr.iter().position(|x| x.pin == s.sdc.clock_port && x.event == pr[kd].event).unwrap();
    let start = |k: usize| pr[k].from + 0.1 + k as f64 * 1e-3;
    let want = (start(kd) + 0.5 * slew) - (start(kc) + 0.35 / 0.6 * slew);
    let d = e.point("ff_capture/D").unwrap();
    assert_eq!(d.edge, Edge::Fall);
    assert!((d.t50_ns - want).abs() < 1e-9, "{} against {want} worked out", d.t50_ns);
    assert!((d.slew_ns - slew).abs() < 1e-9, "{}", d.slew_ns);
    // The rising D of the other event: both at 45%, 0.35 / 0.6 slews in.
    let r = run.launch_event(Edge::Rise).unwrap().point("ff_capture/D").unwrap();
    let kr = pr.iter().position(|x| x.pin == "ff_capture/D" && ev[x.event].1 == Some(Edge::Rise)).unwrap();
    let kcr = pr.iter().position(|x| x.pin == s.sdc.clock_port && x.event == pr[kr].event).unwrap();
    assert!((r.t50_ns - (start(kr) - start(kcr))).abs() < 1e-9, "{}", r.t50_ns);
    // With the fall's delay threshold at 45% too, the falling D crosses it
    // (0.9 - 0.45) / 0.6 = 0.75 slews in: its delay is a quarter slew later.
    let mut sym = asym_header();
    (sym.input_threshold_pct_fall, sym.output_threshold_pct_fall) = (45.0, 45.0);
    let inp2 = PathSimInput { header: &sym, ..inp };
    let (res2, ev2, pr2) = synthetic_results_at(&inp2, slew, None, [0.45, 0.45, 0.1, 0.7, 0.3, 0.9]);
    let d2 = parse_results(&res2, &inp2, &ev2, &pr2).unwrap().launch_event(Edge::Fall).unwrap().point("ff_capture/D").unwrap().t50_ns;
    assert!((d2 - (want + 0.25 * slew)).abs() < 1e-9, "{d2}");
}

#[test]
fn headers_the_path_run_cannot_use_are_refused() {
    let (s, p) = crate::path::tests::spine();
    let nl = BTreeMap::new();
    let run = |h: &LibHeader| {
        let inp = PathSimInput { spec: &s, path: &p, header: h, netlists: &nl, models: std::path::Path::new("models.spice"), max_step_ns: 0.001 };
        plan(&inp).err()
    };
    assert_eq!(run(&asym_header()), None);
    // Input and output delay thresholds that differ (header_ps_ff: 45/48%).
    let ps = crate::formats::liberty::test_data::header_ps_ff();
    assert!(run(&ps).unwrap().contains("input and output delay thresholds differ"));
    // A derate other than 1.
    let mut h = asym_header();
    h.slew_derate_from_library = 0.6;
    assert!(run(&h).unwrap().contains("slew_derate_from_library 0.6"));
    // Rise and fall spans that differ (10/70 against 30/70).
    let mut h = asym_header();
    h.slew_upper_threshold_pct_fall = 70.0;
    assert!(run(&h).unwrap().contains("spans differ"));
}
