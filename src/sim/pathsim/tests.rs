//! Unit tests of src/sim/pathsim.rs.

use super::*;

/// The kit Liberty's header, read in place.
fn kit_header(spec: &Spec) -> LibHeader {
    crate::formats::liberty::read_file(&spec.kit_file(&spec.corner.liberty).unwrap()).unwrap().header
}

/// The kit's plain netlists of the sample's cells and the pre-driver's, written into `dir`.
fn kit_netlists(spec: &Spec, dir: &std::path::Path) -> BTreeMap<String, PathBuf> {
    let mut cells: Vec<String> = spec.sample.cells.iter().map(|c| c.name.clone()).collect();
    cells.extend(spec.sample.input.predriver.iter().cloned());
    let nets = crate::sim::netlists::prepare(spec, crate::formats::netlist::NetlistKind::Plain, &cells, dir).unwrap();
    crate::sim::netlists::paths_by_cell(&nets)
}

/// A pre-driver stage of cell `cell` (netlist file `netlist`), input A,
/// output Y, ports in the kit's order of inv_6.
fn stage(cell: &str, netlist: &str, inverting: bool) -> crate::sim::predriver::Stage {
    crate::sim::predriver::Stage {
        cell: cell.into(),
        netlist: PathBuf::from(netlist),
        ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(),
        input: "A".into(),
        output: "Y".into(),
        inverting,
    }
}

/// The spec's one-inverter chain (inv_6), its netlist named `netlist`.
fn inv6(netlist: &str) -> Predriver {
    Predriver { stages: vec![stage("sky130_fd_sc_hd__inv_6", netlist, true)] }
}

/// An input with no netlists, for the tests that only read results.
fn bare<'a>(s: &'a Spec, p: &'a Path, h: &'a LibHeader, nl: &'a BTreeMap<String, PathBuf>, pd: &'a Predriver, step: f64) -> PathSimInput<'a> {
    PathSimInput { spec: s, path: p, header: h, netlists: nl, models: std::path::Path::new("models.spice"), max_step_ns: step, predriver: pd }
}

#[test]
fn deck_has_every_instance_and_element() {
    let (s, p) = crate::path::tests::spine();
    let h = kit_header(&s);
    let dir = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("runs/test_path_deck");
    let nl = kit_netlists(&s, &dir);
    let pd = inv6(nl["sky130_fd_sc_hd__inv_6"].to_str().unwrap());
    let inp = PathSimInput { spec: &s, path: &p, header: &h, netlists: &nl, models: std::path::Path::new("models.spice"), max_step_ns: 0.001, predriver: &pd };
    let d = deck(&inp, "r.txt").unwrap();
    let text = &d.text;
    assert_eq!(d.events.len(), 4);
    assert!(text.contains("Xclk_root clk_root__A 0 0 vpwr vpwr clk_root__X sky130_fd_sc_hd__clkbuf_4"), "{text}");
    let n_res: usize = p.nets.iter().map(|n| n.res.len()).sum();
    let n_cap: usize = p.nets.iter().map(|n| n.caps.len()).sum();
    assert_eq!(text.lines().filter(|l| l.starts_with('R')).count(), n_res);
    assert_eq!(text.lines().filter(|l| l.starts_with('C') && !l.starts_with("Cload") && !l.starts_with("Cxp")).count(), n_cap);
    assert!(d.probes.iter().any(|x| x.pin == "ff_capture/D"));
    // Both switching ports through the inverting chain: the sources move the
    // other way (the clock's from 1.8 V to 0 at 0.5 ns over the 20 ps source
    // ramp, high for half a period less the ramp); din's source falls 0.4 P
    // before E1 (3.5 ns) and rises 0.4 P before E2 (8.5 ns). Each port has its
    // chain into its node and its tuned capacitor; the case inputs stay DC.
    for l in [
        "Vsrc0 sp0 0 PULSE(1.8 0 0.5n 0.02n 0.02n 2.48n 5n)",
        "Xpd0_0 sp0 0 0 vpwr vpwr clk sky130_fd_sc_hd__inv_6",
        "Cxp0 clk 0 1f",
        "Vsrc1 sp1 0 PWL(0 1.8 3.5n 1.8 3.52n 0 8.5n 0 8.52n 1.8)",
        "Xpd1_0 sp1 0 0 vpwr vpwr din sky130_fd_sc_hd__inv_6",
        "Cxp1 din 0 1f",
        "Vb2 b2 0 1.8",
    ] {
        assert!(text.lines().any(|x| x == l), "no line {l:?} in\n{text}");
    }
    assert!(!text.contains("Vclk") && !text.contains("Vdin"), "no ideal source on a port");
    assert_eq!(text.matches(".include").count(), 4, "three cells and the pre-driver, each once");
    // The ports are tuned in order, each before the path's transient.
    let at = |x: &str| text.find(x).unwrap_or_else(|| panic!("no {x:?}"));
    assert!(at("alter cxp0 = $lo") < at("alter cxp1 = $lo"));
    assert!(at("echo \"RES port=1 stage=1") < at("tran 0.001n 18n 0 0.001n"));
    assert_eq!(d.ports.iter().map(|x| (x.port.as_str(), x.edge)).collect::<Vec<_>>(), [("clk", Edge::Rise), ("din", Edge::Rise)]);
    // A first crossing is echoed as whole picoseconds, the fraction left and
    // the rest measured from that seven-digit time; a last crossing without
    // the rest.
    let l = 0.2 * 1.8;
    assert!(text.contains(&format!("meas tran p0_l0 when v(clk)={l} cross=1 from=5.5n to=8n\nmeas tran p0_l0_r trig at=p0_l0 targ v(clk) val={l} cross=1 td=5.5n\nlet p0_l0_w = floor(p0_l0*1e12)\nlet p0_l0_f = p0_l0*1e12 - p0_l0_w\necho \"RES p0_l0_wps=$&p0_l0_w p0_l0_fps=$&p0_l0_f p0_l0_rs=$&p0_l0_r\" >> r.txt")), "{text}");
    assert!(text.contains(&format!("meas tran p0_z0 when v(clk)={l} cross=last from=5.5n to=8n\nlet p0_z0_w = floor(p0_z0*1e12)\nlet p0_z0_f = p0_z0*1e12 - p0_z0_w\necho \"RES p0_z0_wps=$&p0_z0_w p0_z0_fps=$&p0_z0_f\" >> r.txt")), "{text}");
    assert!(text.contains("meas tran p0_va find v(clk) at=5.5n\necho \"RES p0_va=$&p0_va\" >> r.txt"));
    // Rise and fall thresholds that differ (45% and 60%; 10/70 and 30/90):
    // each probe measured at the six levels, in volts of the 1.8 V supply.
    let ha = asym_header();
    let ta = deck(&PathSimInput { header: &ha, ..inp }, "r.txt").unwrap().text;
    let at: Vec<f64> = (0..7)
        .filter_map(|j| {
            let key = format!("meas tran p0_l{j} when v(");
            let l = ta.lines().find(|l| l.starts_with(&key))?;
            Some(l.split_once(")=").unwrap().1.split_whitespace().next().unwrap().parse::<f64>().unwrap())
        })
        .collect();
    let want = [0.18, 0.54, 0.81, 1.08, 1.26, 1.62];
    assert!(at.len() == 6 && at.iter().zip(want).all(|(a, b)| (a - b).abs() < 1e-9), "{at:?}");
    // A chain that does not invert, of two stages: the sources are not
    // inverted, the first stage drives an inner node.
    let two = Predriver { stages: vec![stage("sky130_fd_sc_hd__inv_6", nl["sky130_fd_sc_hd__inv_6"].to_str().unwrap(), true); 2] };
    let t2 = deck(&PathSimInput { predriver: &two, ..inp }, "r.txt").unwrap().text;
    for l in [
        "Vsrc0 sp0 0 PULSE(0 1.8 0.5n 0.02n 0.02n 2.48n 5n)",
        "Xpd0_0 sp0 0 0 vpwr vpwr pd0_1 sky130_fd_sc_hd__inv_6",
        "Xpd0_1 pd0_1 0 0 vpwr vpwr clk sky130_fd_sc_hd__inv_6",
        "Vsrc1 sp1 0 PWL(0 0 3.5n 0 3.52n 1.8 8.5n 1.8 8.52n 0)",
    ] {
        assert!(t2.lines().any(|x| x == l), "no line {l:?}");
    }
    // A cell without a netlist fails naming it.
    let mut nl2 = nl.clone();
    nl2.remove("sky130_fd_sc_hd__a2bb2o_1");
    let inp2 = PathSimInput { netlists: &nl2, ..inp };
    let e = deck(&inp2, "r.txt").err().unwrap();
    assert!(e.contains("a2bb2o_1"), "{e}");
    // A pre-driver port that is no rail, input or output fails naming the cell;
    // an empty chain fails.
    let mut odd = stage("sky130_fd_sc_hd__inv_6", "x.spice", true);
    odd.ports.push("SLEEP".into());
    let e = deck(&PathSimInput { predriver: &Predriver { stages: vec![odd] }, ..inp }, "r.txt").err().unwrap();
    assert!(e.contains("inv_6") && e.contains("SLEEP"), "{e}");
    assert!(deck(&PathSimInput { predriver: &Predriver { stages: vec![] }, ..inp }, "r.txt").err().unwrap().contains("no stage"));
}

/// The tuning block of a port: both ends of the bracket run and are written
/// before any halving, the session stops unless the lower end is faster than
/// the target and the upper slower, then exactly tune_halvings halvings in log
/// scale, and the capacitor is left at the last bracket's middle; every run a
/// transient of the deck to the window at the path's step, timing the tuned
/// edge at its own slew thresholds from its source edge on.
#[test]
fn tuning_block_brackets_then_halves() {
    let (s, p) = crate::path::tests::spine();
    let h = asym_header();
    let nl = BTreeMap::new();
    let pd = inv6("inv.spice");
    let inp = bare(&s, &p, &h, &nl, &pd, 0.001);
    let pl = plan(&inp).unwrap();
    let lv = levels(&h).unwrap();
    let rise = PortPlan { port: "clk".into(), edge: Edge::Rise, src_at: 0.5 };
    let t = tune_block(0, &rise, "clk", &lv, 1.8, &s, &pl, 0.001, "tune.txt");
    let lines: Vec<&str> = t.lines().map(str::trim).collect();
    let pos = |x: &str| lines.iter().position(|l| *l == x).unwrap_or_else(|| panic!("no line {x:?} in\n{t}"));
    // The window: 0.5 + 0.2 + 0.02 + 1.25 x (0.1 / 0.6) ns.
    let tw = 0.5 + 0.2 + 0.02 + 1.25 * (0.1 / 0.6);
    assert!((tune_window(&rise, &pl) - tw).abs() < 1e-12);
    assert!(t.contains(&format!("tran 0.001n {tw}n 0 0.001n")), "{t}");
    assert_eq!(lines.iter().filter(|l| l.starts_with("tran ")).count(), 3, "two ends, one run in the loop");
    // Both ends first, then the record, then the checks and the stop.
    let (lo, hi) = (pos("alter cxp0 = $lo"), pos("alter cxp0 = $hi"));
    let rec = pos("echo \"RES port=0 stage=0 tgt=1.000000e-10 slo=$slo shi=$shi\" >> tune.txt");
    let (c1, c2, q) = (pos("if $slo ge 1.000000e-10"), pos("if $shi le 1.000000e-10"), pos("quit"));
    let loop_at = pos("foreach h 1 2 3 4 5 6 7 8 9 10 11 12");
    assert!(lo < hi && hi < rec && rec < c1 && c1 < c2 && c2 < q && q < loop_at, "{t}");
    assert!(t.starts_with("* Port clk") && lines[1] == "set lo = 1.000000e-16" && lines[2] == "set hi = 4.000000e-12", "{t}");
    // In the loop: the geometric middle, a faster edge raises the lower end.
    assert!(pos("let mid = sqrt($lo * $hi)") > loop_at && pos("alter cxp0 = $cm") > loop_at);
    assert!(t.contains("  if sl lt 1.000000e-10\n    set lo = $cm\n  else\n    set hi = $cm\n  end"), "{t}");
    assert!(t.ends_with("let mid = sqrt($lo * $hi)\nset cm = \"$&mid\"\nalter cxp0 = $cm\necho \"RES port=0 stage=1 cx=$cm\" >> tune.txt\n"), "{t}");
    // The rise is timed at its own thresholds (10% and 70% of 1.8 V in this
    // header), and counted only once past the last of them.
    // (The levels are written as the deck's measurements write them: the
    // fraction times the supply.)
    let v = |x: f64| format!("{}", x * 1.8);
    assert!(t.contains(&format!("if vend gt {}\n", v(0.7))), "{t}");
    assert!(t.contains(&format!("meas tran t1 when v(clk)={} rise=1 td=0.5n", v(0.1))) && t.contains(&format!("meas tran t2 when v(clk)={} rise=1 td=0.5n", v(0.7))), "{t}");
    // A fall: from its upper threshold (90%) to its lower (30%), past below it.
    let fall = PortPlan { port: "din".into(), edge: Edge::Fall, src_at: 3.5 };
    let f = tune_block(1, &fall, "din", &lv, 1.8, &s, &pl, 0.001, "tune.txt");
    assert!(f.contains(&format!("if vend lt {}\n", v(0.3))), "{f}");
    assert!(f.contains(&format!("meas tran t1 when v(din)={} fall=1 td=3.5n", v(0.9))) && f.contains(&format!("meas tran t2 when v(din)={} fall=1 td=3.5n", v(0.3))), "{f}");
    assert!(f.contains("alter cxp1 = $lo") && !f.contains("cxp0"));
    // The count of halvings follows the spec.
    let mut s3 = s.clone();
    s3.sample.input.tune_halvings = 3;
    let g = tune_block(0, &rise, "clk", &lv, 1.8, &s3, &pl, 0.001, "tune.txt");
    assert!(g.contains("foreach h 1 2 3\n"), "{g}");
}

/// Tuning records of both ports that pass: the bracket's ends around the
/// 0.1 ns target, the tuned capacitors 50 fF and 52 fF.
fn tune_text(slo: [&str; 2], shi: [&str; 2]) -> String {
    let mut t = String::new();
    for k in 0..2 {
        t.push_str(&format!("RES port={k} stage=0 tgt=1.000000e-10 slo={} shi={}\n", slo[k], shi[k]));
        t.push_str(&format!("RES port={k} stage=1 cx={}\n", ["5.0E-14", "5.2E-14"][k]));
    }
    t
}

#[test]
fn tuning_records_are_checked() {
    let (s, p) = crate::path::tests::spine();
    let h = kit_header(&s);
    let nl = BTreeMap::new();
    let pd = inv6("inv.spice");
    let inp = bare(&s, &p, &h, &nl, &pd, 0.001);
    let plans = port_plans(&p, &plan(&inp).unwrap(), "din");
    let ok = tune_text(["1.2E-11", "9.5E-12"], ["1", "3.0E-10"]);
    let cx = read_tuning(&ok, &inp, &plans).unwrap();
    assert!((cx[0] - 0.05).abs() < 1e-12 && (cx[1] - 0.052).abs() < 1e-12, "{cx:?}");
    // Each end of each port's bracket just past the target fails naming the
    // port and the edge; just inside passes.
    for k in 0..2 {
        let port = ["clk", "din"][k];
        let set = |i: usize, v: &str, lo: bool| {
            let (mut a, mut b) = (["1.2E-11", "9.5E-12"], ["1", "3.0E-10"]);
            if lo { a[i] = v } else { b[i] = v }
            tune_text(a, b)
        };
        for (v, lo, pass) in [("1.00001E-10", true, false), ("9.9999E-11", true, true), ("9.9999E-11", false, false), ("1.00001E-10", false, true)] {
            let r = read_tuning(&set(k, v, lo), &inp, &plans);
            if pass {
                assert!(r.is_ok(), "port {port}, {} end {v}: {r:?}", if lo { "lower" } else { "upper" });
            } else {
                let e = r.unwrap_err();
                assert!(e.contains(&format!("port {port}, rise edge")) && e.contains("out of the pre-driver's reach"), "{e}");
                assert!(!e.contains(&format!("port {}", ["clk", "din"][1 - k])), "{e}");
            }
        }
        // The target cannot be reached at all: the lower end is too slow.
        let e = read_tuning(&set(k, "1", true), &inp, &plans).unwrap_err();
        assert!(e.contains("not past its last slew threshold"), "{e}");
    }
    // A missing record, a garbled value, another target, a capacitor outside
    // the bracket, an empty file: each fails.
    let no_cx: String = ok.lines().filter(|l| !l.starts_with("RES port=1 stage=1")).map(|l| format!("{l}\n")).collect();
    assert!(read_tuning(&no_cx, &inp, &plans).unwrap_err().contains("port din, rise edge tuned to 0.1 ns: no record of the tuned capacitor"));
    let no_br: String = ok.lines().filter(|l| !l.starts_with("RES port=0 stage=0")).map(|l| format!("{l}\n")).collect();
    assert!(read_tuning(&no_br, &inp, &plans).unwrap_err().contains("port clk, rise edge tuned to 0.1 ns: no record of the bracket"));
    assert!(read_tuning(&ok.replace("slo=1.2E-11", "slo=x"), &inp, &plans).is_err());
    assert!(read_tuning(&ok.replace("port=1 stage=0 tgt=1.000000e-10", "port=1 stage=0 tgt=1.1e-10"), &inp, &plans).unwrap_err().contains("target"));
    assert!(read_tuning(&ok.replace("cx=5.2E-14", "cx=5e-12"), &inp, &plans).unwrap_err().contains("outside the bracket"));
    assert!(read_tuning(&ok.replace("cx=5.2E-14", "cx="), &inp, &plans).unwrap_err().contains("failed"));
    assert!(read_tuning("", &inp, &plans).is_err());
}

/// Events holding the ports' points: clk rising at each slew of `clk_rise`
/// (one event each), falling at `clk_fall`; din rising at `din_rise`, falling
/// at `din_fall`.
fn port_events(clk_rise: &[f64], clk_fall: f64, din_rise: f64, din_fall: f64) -> Vec<PathEvent> {
    let pt = |pin: &str, edge: Edge, slew_ns: f64| PinPoint { pin: pin.into(), edge, t50_ns: 0.0, slew_ns };
    let mut ev: Vec<PathEvent> = clk_rise.iter().map(|s| PathEvent { clock_edge: Edge::Rise, q_edge: None, points: vec![pt("clk", Edge::Rise, *s)] }).collect();
    ev.push(PathEvent { clock_edge: Edge::Fall, q_edge: None, points: vec![pt("clk", Edge::Fall, clk_fall)] });
    ev[0].points.push(pt("din", Edge::Rise, din_rise));
    ev[1].points.push(pt("din", Edge::Fall, din_fall));
    ev
}

fn rise_plans() -> Vec<PortPlan> {
    vec![PortPlan { port: "clk".into(), edge: Edge::Rise, src_at: 0.5 }, PortPlan { port: "din".into(), edge: Edge::Rise, src_at: 3.5 }]
}

#[test]
fn port_slews_within_tolerance_of_the_target() {
    let plans = rise_plans();
    let cx = [0.05, 0.052];
    let ok = port_events(&[0.1, 0.1005, 0.0998], 0.12, 0.1003, 0.13);
    let rows = port_drives(&ok, &plans, &cx, 0.1, 0.01).unwrap();
    let got: Vec<(&str, Edge, bool)> = rows.iter().map(|r| (r.port.as_str(), r.edge, r.tuned)).collect();
    assert_eq!(got, [("clk", Edge::Rise, true), ("clk", Edge::Fall, false), ("din", Edge::Rise, true), ("din", Edge::Fall, false)]);
    // The other edge is reported, not gated (20% and 30% off here).
    assert!((rows[1].miss - 0.2).abs() < 1e-12 && (rows[3].miss - 0.3).abs() < 1e-12);
    assert!((rows[2].cx_pf - 0.052).abs() < 1e-15 && (rows[2].slew_ns - 0.1003).abs() < 1e-15);
    // The farthest of the clock's rises is the row's, in either order.
    for order in [[0.1, 0.1005, 0.0998], [0.0998, 0.1005, 0.1]] {
        let r = port_drives(&port_events(&order, 0.12, 0.1, 0.1), &plans, &cx, 0.1, 0.01).unwrap();
        assert!((r[0].slew_ns - 0.1005).abs() < 1e-15 && (r[0].miss - 0.005).abs() < 1e-12, "{order:?}: {:?}", r[0]);
    }
    for order in [[0.0994, 0.1005], [0.1005, 0.0994]] {
        let r = port_drives(&port_events(&order, 0.12, 0.1, 0.1), &plans, &cx, 0.1, 0.01).unwrap();
        assert!((r[0].slew_ns - 0.0994).abs() < 1e-15, "{order:?}: {:?}", r[0]);
    }
    // Just past 1% on each side fails, naming the port and the edge; just
    // inside passes; one event of three is enough; din alike.
    for (s, pass) in [(0.10101, false), (0.10099, true), (0.09899, false), (0.09901, true)] {
        let r = port_drives(&port_events(&[0.1, s, 0.1], 0.12, 0.1, 0.1), &plans, &cx, 0.1, 0.01);
        assert_eq!(r.is_ok(), pass, "clk rise {s}: {r:?}");
        if !pass {
            let e = r.unwrap_err();
            assert!(e.contains("port clk, rise edge") && e.contains("input_transition"), "{e}");
        }
        let r = port_drives(&port_events(&[0.1, 0.1, 0.1], 0.12, s, 0.1), &plans, &cx, 0.1, 0.01);
        assert_eq!(r.is_ok(), pass, "din rise {s}: {r:?}");
        if !pass {
            assert!(r.unwrap_err().contains("port din, rise edge"));
        }
    }
    // A port edge not measured fails.
    let mut cut = port_events(&[0.1], 0.12, 0.1, 0.1);
    cut[1].points.retain(|x| x.pin != "din");
    assert!(port_drives(&cut, &plans, &cx, 0.1, 0.01).unwrap_err().contains("port din: no fall edge"));
}
/// A crossing time `t` (s) as the deck echoes a last crossing: kept to seven
/// significant digits (as ngspice keeps a meas result), in whole picoseconds
/// and the fraction left.
fn fine_fields(key: &str, t: f64) -> String {
    let ps = seven(t) * 1e12;
    let w = ps.floor();
    format!("{key}_wps={w} {key}_fps={}", ps - w)
}

/// `t` to seven significant digits.
fn seven(t: f64) -> f64 {
    format!("{t:.6e}").parse().unwrap()
}

/// A first crossing `t` (s) as the deck echoes it: [`fine_fields`] and the
/// rest, `t` less its seven-digit value.
fn first_fields(key: &str, t: f64) -> String {
    format!("{} {key}_rs={:e}", fine_fields(key, t), t - seven(t))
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
        out.push_str(&format!("RES p{k}_va={va}\nRES p{k}_vb={vb}\n"));
        for (j, l) in levels.iter().enumerate() {
            let f = if edge == Edge::Rise { (l - lo_r) / (hi_r - lo_r) } else { (hi_f - l) / (hi_f - lo_f) };
            let sl = if fast == Some(k) { slew_ns / 2.0 } else { slew_ns };
            let t = (base + f * sl) * 1e-9;
            out.push_str(&format!("RES {}\nRES {}\n", first_fields(&format!("p{k}_l{j}"), t), fine_fields(&format!("p{k}_z{j}"), t)));
        }
    }
    (out, events, probes)
}

#[test]
fn results_read_and_checked() {
    let (s, p) = crate::path::tests::spine();
    let h = kit_header(&s);
    let nl = BTreeMap::new();
    let pd = inv6("inv.spice");
    let frac = s.sample.max_step_fraction;
    let slew = 0.01;
    let inp = bare(&s, &p, &h, &nl, &pd, frac * slew * 0.5);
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
    let cut: String = res.lines().filter(|l| !l.starts_with(&format!("RES p{k}_l1_wps="))).map(|l| format!("{l}\n")).collect();
    let e = parse_results(&cut, &inp, &ev, &pr).unwrap_err();
    assert!(e.contains("ff_capture/D") && e.contains(&format!("p{k}_l1_wps missing")), "{e}");
    // A failed measurement (the deck echoes empty values) names the pin.
    let failed: String = res.lines().map(|l| if l.starts_with(&format!("RES p{k}_l1_wps=")) { format!("RES p{k}_l1_wps= p{k}_l1_fps= p{k}_l1_rs=\n") } else { format!("{l}\n") }).collect();
    let e = parse_results(&failed, &inp, &ev, &pr).unwrap_err();
    assert!(e.contains("ff_capture/D") && e.contains("failed"), "{e}");
    // A garbled value fails the results, naming the key.
    let garbled = res.replacen(&format!("RES p{k}_va="), &format!("RES p{k}_va=x"), 1);
    assert!(parse_results(&garbled, &inp, &ev, &pr).unwrap_err().contains(&format!("p{k}_va")));
    // A key twice fails.
    let twice_key = format!("{res}RES p{k}_va=1.8\n");
    assert!(parse_results(&twice_key, &inp, &ev, &pr).unwrap_err().contains("twice"));
    // Two crossings, or a pin that does not switch fully, fail naming it.
    let line = res.lines().find(|l| l.starts_with(&format!("RES p{k}_z1_wps="))).unwrap().to_string();
    let l1 = crate::sim::ngspice::parse_results(res.lines().find(|l| l.starts_with(&format!("RES p{k}_l1_wps="))).unwrap(), "t").unwrap()[0].fine(&format!("p{k}_l1"), "t").unwrap();
    let with_z = |t: f64| res.replace(&line, &format!("RES {}", fine_fields(&format!("p{k}_z1"), t)));
    assert!(parse_results(&with_z(l1 + 1e-9), &inp, &ev, &pr).unwrap_err().contains("more than once"));
    assert!(parse_results(&with_z(l1 + 0.9e-12), &inp, &ev, &pr).is_ok());
    assert!(parse_results(&with_z(l1 + 1.1e-12), &inp, &ev, &pr).is_err());
    let va = res.lines().find(|l| l.starts_with(&format!("RES p{k}_va="))).unwrap().to_string();
    // ff_capture/D falls in this event: a start just over the 80% level passes, just under fails.
    assert!(va.ends_with("=1.8"), "{va}");
    let over = res.replace(&va, &format!("RES p{k}_va={}", 0.8 * 1.8 * 1.001));
    assert!(parse_results(&over, &inp, &ev, &pr).is_ok());
    let under = res.replace(&va, &format!("RES p{k}_va={}", 0.8 * 1.8 * 0.999));
    assert!(parse_results(&under, &inp, &ev, &pr).is_err());
    let half = res.replace(&va, &format!("RES p{k}_va=0.9"));
    let e = parse_results(&half, &inp, &ev, &pr).unwrap_err();
    assert!(e.contains("ff_capture/D") && e.contains("does not switch"), "{e}");
    // Q moving against the plan fails.
    let kq = pr.iter().position(|x| x.pin == "ff_launch/Q").unwrap();
    let qa = res.lines().find(|l| l.starts_with(&format!("RES p{kq}_va="))).unwrap().to_string();
    let qb = res.lines().find(|l| l.starts_with(&format!("RES p{kq}_vb="))).unwrap().to_string();
    let swapped = res.replace(&qa, &format!("RES p{kq}_va=1.8")).replace(&qb, &format!("RES p{kq}_vb=0"));
    assert!(parse_results(&swapped, &inp, &ev, &pr).is_err());
    assert!(parse_results("", &inp, &ev, &pr).is_err());
}

/// The crossing times are read at the resolution the deck echoes them: a
/// line with every digit (the seven-digit time as whole picoseconds and the
/// fraction, and the rest to six digits, as ngspice echoes them) reads back
/// to 1e-24 s, and two crossings near 10.6 ns whose rests differ by 0.5 fs
/// read apart (the seven digits ngspice keeps of a meas result resolve 10 fs
/// there). A rest that cannot be the rest of a seven-digit time, or a
/// missing one, fails naming the pin.
#[test]
fn crossing_times_resolve_below_a_femtosecond() {
    let (s, p) = crate::path::tests::spine();
    let h = kit_header(&s);
    let nl = BTreeMap::new();
    let pd = inv6("inv.spice");
    let inp = bare(&s, &p, &h, &nl, &pd, 0.0001);
    let (res, ev, pr) = synthetic_results(&inp, 0.01, None);
    // The probe of ff_capture/D where it falls (window from 10.5 ns): its 50%
    // crossing (level index 1 of 0.2, 0.5, 0.8) written with every digit, its
    // last crossing alike.
    let k = pr.iter().position(|x| x.pin == "ff_capture/D" && ev[x.event].1 == Some(Edge::Fall)).unwrap();
    let kc = pr.iter().position(|x| x.pin == "clk" && x.event == pr[k].event).unwrap();
    let at = |res: &str| parse_results(res, &inp, &ev, &pr).map(|r| r.launch_event(Edge::Fall).unwrap().point("ff_capture/D").unwrap().t50_ns);
    let set = |res: &str, w: &str, f: &str, rest: &str| -> String {
        let mut out = res.to_string();
        for key in [format!("p{k}_l1"), format!("p{k}_z1")] {
            let old = res.lines().find(|l| l.starts_with(&format!("RES {key}_wps="))).unwrap();
            let rs = if key.contains("_l1") { format!(" {key}_rs={rest}") } else { String::new() };
            out = out.replace(old, &format!("RES {key}_wps={w} {key}_fps={f}{rs}"));
        }
        out
    };
    let line = res.lines().find(|l| l.starts_with(&format!("RES p{kc}_l1_wps="))).unwrap();
    let r = &crate::sim::ngspice::parse_results(line, "t").unwrap()[0];
    let clk = r.fine(&format!("p{kc}_l1"), "t").unwrap() + r.get(&format!("p{kc}_l1_rs"), "t").unwrap();
    let a = at(&set(&res, "10623", "0.98", "3.13798E-15")).unwrap();
    let want = (10623.98e-12 + 3.13798e-15 - clk) * 1e9;
    assert!((a - want).abs() < 1e-15, "{a} against {want}");
    let b = at(&set(&res, "10623", "0.98", "3.63798E-15")).unwrap();
    assert!(((b - a) - 0.0000005).abs() < 1e-12, "0.5 fs apart: {a} {b}");
    let c = at(&set(&res, "10623", "0.99", "-6.86202E-15")).unwrap();
    assert!((c - a).abs() < 1e-12, "the same time written from the next seven-digit value: {a} {c}");
    // The rest's bound: 5e-14 s passes, past it fails; a missing rest fails.
    assert!(at(&set(&res, "10623", "0.98", "5e-14")).is_ok());
    let e = at(&set(&res, "10623", "0.98", "5.1e-14")).unwrap_err();
    assert!(e.contains("ff_capture/D") && e.contains("_rs"), "{e}");
    let no_rest = res.replace(&format!(" p{k}_l1_rs="), &format!(" p{k}_l1_xx="));
    let e = at(&no_rest).unwrap_err();
    assert!(e.contains("ff_capture/D") && e.contains(&format!("p{k}_l1_rs")), "{e}");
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
    let pd = inv6("inv.spice");
    let inp = bare(&s, &p, &h, &nl, &pd, 0.5 * s.sample.max_step_fraction * slew);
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
    let pd = inv6("inv.spice");
    let run = |h: &LibHeader| {
        let inp = bare(&s, &p, h, &nl, &pd, 0.001);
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
