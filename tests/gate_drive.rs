//! Real ngspice runs of the gate-driven characterization decks (need
//! $PDK_ROOT and ngspice; a missing one fails): pin slews held at every
//! point, targets out of the chain's reach, a garbled or missing pre-driver,
//! the ramp mode's numbers, and one table entry against a deck written here.

mod common;
use eclat::model::{Edge, TimingSense};
use eclat::sim::characterize::{characterize_points, characterize_points_full, Characterized, Thresholds};
use eclat::sim::predriver::Predriver;
use eclat::spec::InputMode;
use std::path::Path;

/// A cell of the sample on plain netlists with the spec's pre-driver chain
/// (plain netlists too) and the model include for all of them.
struct GateCell {
    c: common::PlainCell,
    drive: Predriver,
}

fn gate_cell(workers: usize, cell: &str, tag: &str) -> GateCell {
    let mut c = common::plain_cell(workers, cell, tag);
    assert_eq!(c.spec.sample.input.mode, InputMode::Gate, "the embedded spec's mode");
    let drive = common::plain_drive(&c.spec, &c.dir.join("net"));
    let mut nets = vec![c.net.clone()];
    nets.extend(drive.stages.iter().map(|s| s.netlist.clone()));
    c.models = common::models(&c.spec, &nets, &c.dir);
    GateCell { c, drive }
}

fn run(g: &GateCell, inputs: &[&str], pts: &[(f64, f64)]) -> Result<Characterized, String> {
    characterize_points_full(&g.c.spec, &g.c.h, &g.c.models, &g.c.cell, &g.c.net, inputs, pts, Some(&g.drive), &g.c.dir)
}

/// The pin slews (table ns) every point's last record measured, from the
/// sessions' results files under `dir` (w0, w1, ...), with the point's slew;
/// `fine`: the keys are echoed as whole picoseconds and the fraction (the
/// flop and combinational decks), else whole.
fn pin_slews(dir: &Path, keys: &[&str], th: &Thresholds, fine: bool) -> Vec<(f64, f64)> {
    let mut out = Vec::new();
    for w in std::fs::read_dir(dir).unwrap().map(|e| e.unwrap().path()).filter(|p| p.join("char.res").is_file()) {
        let text = std::fs::read_to_string(w.join("char.res")).unwrap();
        let recs = eclat::sim::ngspice::parse_results(&text, "gate").unwrap();
        let mut last: std::collections::BTreeMap<i64, &eclat::sim::ngspice::Record> = Default::default();
        for r in &recs {
            last.insert(r.get("pt", "gate").unwrap() as i64, r);
        }
        for r in last.values() {
            for k in keys {
                let x = if fine { r.fine(k, "gate") } else { r.get(k, "gate") };
                out.push((r.get("slew", "gate").unwrap() * 1e9, th.transition(x.unwrap() * 1e9)));
            }
        }
    }
    out
}

#[test]
fn clkbuf4_points_hold_their_pin_slews() {
    let g = gate_cell(2, "sky130_fd_sc_hd__clkbuf_4", "gate_clkbuf4");
    let pts = [(0.0531329, 0.00159012), (0.0531329, 0.0160823), (0.282311, 0.00159012), (0.282311, 0.0160823), (0.650743, 0.00159012), (0.650743, 0.0160823)];
    let t0 = std::time::Instant::now();
    let ch = run(&g, &[], &pts).unwrap();
    eprintln!("clkbuf_4 gate-driven: {} points in {:.1} s", pts.len(), t0.elapsed().as_secs_f64());
    assert_eq!(ch.runs.len(), 1);
    assert_eq!(ch.runs[0].sense, TimingSense::PositiveUnate);
    assert_eq!(ch.runs[0].points.iter().map(|p| (p.slew, p.load)).collect::<Vec<_>>(), pts.to_vec());
    let tol = g.c.spec.sample.input.slew_tolerance;
    // Every point's pin slew, read from the results files, within tolerance.
    let th = Thresholds::new(&g.c.h, g.c.spec.corner.supply_v).unwrap();
    let slews = pin_slews(&g.c.dir, &["pr", "pf"], &th, true);
    assert_eq!(slews.len(), 2 * pts.len());
    let worst = slews.iter().map(|(s, m)| (m / s - 1.0).abs()).fold(0.0, f64::max);
    eprintln!("largest pin slew miss over the points: {:.4}% (tolerance {:.1}%)", 100.0 * worst, 100.0 * tol);
    assert!(worst <= tol, "{slews:?}");
    // One tuning a chunk, slew and edge; each within tolerance of its target.
    for t in &ch.tunings {
        eprintln!("tuning {} {:?} {} ns: Cx {:.6} pF, slew {:.6} ns, largest point miss {:.4}%", t.pin, t.edge, t.target_ns, t.cx_pf, t.slew_ns, 100.0 * t.max_miss);
        assert!((t.slew_ns / t.target_ns - 1.0).abs() <= tol && t.max_miss <= tol && t.max_miss > 0.0, "{t:?}");
        assert!(t.cx_pf > g.c.spec.sample.input.tune_cap_min_pf && t.cx_pf < g.c.spec.sample.input.tune_cap_max_pf);
    }
    for s in [0.0531329, 0.282311, 0.650743] {
        for e in [Edge::Rise, Edge::Fall] {
            assert!(ch.tunings.iter().any(|t| t.target_ns == s && t.edge == e), "no tuning at {s} {e:?}");
        }
    }
    // A slower target takes a larger Cx.
    let cx = |s: f64| ch.tunings.iter().find(|t| t.target_ns == s && t.edge == Edge::Rise).unwrap().cx_pf;
    assert!(cx(0.0531329) < cx(0.282311) && cx(0.282311) < cx(0.650743));
    // Waveforms: one a pin and edge, a row a slew, times from 0 increasing.
    assert_eq!(ch.driver_waveforms.len(), 2);
    for w in &ch.driver_waveforms {
        assert_eq!(w.levels, g.c.spec.sample.input.waveform_levels);
        assert_eq!(w.slews_ns.len(), 3);
        for row in &w.times_ns {
            assert_eq!(row[0], 0.0);
            assert!(row.windows(2).all(|p| p[1] > p[0]), "{row:?}");
        }
        // The 20-80% time of a row is its slew (times in ns, levels 0.2 and 0.8).
        let (i2, i8) = (w.levels.iter().position(|x| *x == 0.2).unwrap(), w.levels.iter().position(|x| *x == 0.8).unwrap());
        for (s, row) in w.slews_ns.iter().zip(&w.times_ns) {
            assert!(((row[i8] - row[i2]) / s - 1.0).abs() < 1e-3, "{s} {row:?}");
        }
    }
    // Delays grow with the load, in both directions.
    let p = &ch.runs[0].points;
    assert!(p[1].cell_rise > p[0].cell_rise && p[1].cell_fall > p[0].cell_fall);
}

#[test]
fn dfxtp_clock_points_hold_their_pin_slews() {
    let g = gate_cell(2, "sky130_fd_sc_hd__dfxtp_1", "gate_dfxtp");
    let pts = [(0.0531329, 0.00343455), (0.650743, 0.0235923)];
    let t0 = std::time::Instant::now();
    let ch = run(&g, &[], &pts).unwrap();
    eprintln!("dfxtp_1 gate-driven: {:.1} s", t0.elapsed().as_secs_f64());
    assert_eq!(ch.runs.len(), 1);
    assert_eq!(ch.runs[0].sense, TimingSense::NonUnate);
    for p in &ch.runs[0].points {
        eprintln!("{p:?}");
        assert!(p.cell_rise > 0.1 && p.cell_fall > 0.1, "{p:?}");
    }
    // Only the clock's rising edge is tuned.
    assert!(!ch.tunings.is_empty() && ch.tunings.iter().all(|t| t.edge == Edge::Rise && t.pin == "CLK"));
    let th = Thresholds::new(&g.c.h, g.c.spec.corner.supply_v).unwrap();
    let slews = pin_slews(&g.c.dir, &["pr2", "pr3"], &th, true);
    let worst = slews.iter().map(|(s, m)| (m / s - 1.0).abs()).fold(0.0, f64::max);
    eprintln!("dfxtp_1 largest pin slew miss: {:.4}%", 100.0 * worst);
    assert!(worst <= g.c.spec.sample.input.slew_tolerance);
    assert_eq!(ch.driver_waveforms.len(), 1);
    // Printed at fine resolution: no delay or transition, and no time of the
    // clock pin's driver waveform past its first level, lies on the 1 fs grid
    // (by more than 0.1 fs; a chance of 2 in 10000 each for a value measured
    // to the attosecond). Echoed whole, the waveform's times were differences
    // of crossings printed to six digits (1 fs below 1 ns, 10 fs above).
    let off = |x: f64| (x * 1e6 - (x * 1e6).round()).abs() * 1e-6 > 1e-10;
    for p in &ch.runs[0].points {
        for (name, x) in [("cell_rise", p.cell_rise), ("cell_fall", p.cell_fall), ("rise_transition", p.rise_transition), ("fall_transition", p.fall_transition)] {
            assert!(off(x), "dfxtp_1 CLK->Q (gate) {name} at ({} ns, {} pF) = {x} ns lies on the 1 fs grid", p.slew, p.load);
        }
    }
    for (s, row) in ch.driver_waveforms[0].slews_ns.iter().zip(&ch.driver_waveforms[0].times_ns) {
        for x in &row[1..] {
            assert!(off(*x), "dfxtp_1 CLK driver waveform at slew {s} ns: time {x} ns lies on the 1 fs grid ({row:?})");
        }
    }
}

#[test]
fn a_target_below_the_chains_reach_is_an_error_naming_it() {
    let g = gate_cell(1, "sky130_fd_sc_hd__clkbuf_4", "gate_below");
    let e = run(&g, &[], &[(0.005, 0.00159012)]).unwrap_err();
    eprintln!("{e}");
    for want in ["sky130_fd_sc_hd__clkbuf_4 pin A", "rise edge to 0.005 ns", "below its reach"] {
        assert!(e.contains(want), "{want}: {e}");
    }
}

#[test]
fn a_target_above_the_bracket_is_an_error_naming_it() {
    let mut g = gate_cell(1, "sky130_fd_sc_hd__clkbuf_4", "gate_above");
    g.c.spec.sample.input.tune_cap_max_pf = 0.001;
    let e = run(&g, &[], &[(0.282311, 0.00159012)]).unwrap_err();
    eprintln!("{e}");
    for want in ["sky130_fd_sc_hd__clkbuf_4 pin A", "rise edge to 0.282311 ns", "tune_cap_max_pf = 0.001 pF", "above the bracket"] {
        assert!(e.contains(want), "{want}: {e}");
    }
}

#[test]
fn a_garbled_predriver_netlist_fails_naming_the_chain() {
    let mut g = gate_cell(1, "sky130_fd_sc_hd__clkbuf_4", "gate_garbled");
    // The first stage's subcircuit with its body cut: the header stays, the
    // devices and the .ends go.
    let first = g.drive.stages[0].cell.clone();
    let chain: Vec<String> = g.drive.stages.iter().map(|s| s.cell.clone()).collect();
    let bad = g.c.dir.join("bad");
    std::fs::create_dir_all(&bad).unwrap();
    let p = bad.join(format!("{first}.spice"));
    let text = std::fs::read_to_string(&g.drive.stages[0].netlist).unwrap();
    std::fs::write(&p, format!("{}\nX0 VGND A\n", text.lines().next().unwrap())).unwrap();
    g.drive.stages[0].netlist = p;
    let e = run(&g, &[], &[(0.0531329, 0.00159012)]).unwrap_err();
    eprintln!("{e}");
    assert!(e.contains(&format!("gate-driven by {}", chain.join(" -> "))), "{e}");
    assert!(e.contains("ngspice exited") && e.contains(&format!("subckt {first}")), "{e}");
}

#[test]
fn a_missing_predriver_cell_fails_naming_it() {
    let mut spec = common::spec(1);
    let dir = common::run_dir("gate_missing");
    // No such kit cell.
    spec.sample.input.predriver = vec!["sky130_fd_sc_hd__nokit_inv".into()];
    let lib = spec.kit_file(&spec.corner.liberty).unwrap();
    let kit = eclat::formats::liberty::read_file(&lib).unwrap();
    let e = eclat::sim::predriver::build(&spec.sample.input.predriver, &kit, &Default::default(), &Default::default()).unwrap_err();
    assert!(e.contains("pre-driver cell sky130_fd_sc_hd__nokit_inv: not in the kit Liberty"), "{e}");
    // A chain whose netlist file is not there: the session is not started.
    let mut g = gate_cell(1, "sky130_fd_sc_hd__clkbuf_4", "gate_missing_file");
    let last = g.drive.stages.len() - 1;
    let name = format!("{}.spice", g.drive.stages[last].cell);
    g.drive.stages[last].netlist = dir.join(&name);
    let e = run(&g, &[], &[(0.0531329, 0.00159012)]).unwrap_err();
    eprintln!("{e}");
    assert!(e.contains(&name), "{e}");
}

#[test]
fn the_drive_must_match_the_spec_mode() {
    let g = gate_cell(1, "sky130_fd_sc_hd__clkbuf_4", "gate_mode");
    let e = characterize_points(&g.c.spec, &g.c.h, &g.c.models, &g.c.cell, &g.c.net, &[], &[(0.05, 0.005)], None, &g.c.dir).unwrap_err();
    assert!(e.contains("mode is \"gate\" but no pre-driver"), "{e}");
    let ramp = common::ramp(g.c.spec.clone());
    let e = characterize_points(&ramp, &g.c.h, &g.c.models, &g.c.cell, &g.c.net, &[], &[(0.05, 0.005)], Some(&g.drive), &g.c.dir).unwrap_err();
    assert!(e.contains("mode is \"ramp\" but a pre-driver"), "{e}");
}

/// The ramp mode gives the numbers the ramp path gave before the gate mode
/// was added: clkbuf_4 at two points, values written as literals from a run
/// of this test at commit f53875d on this machine's ngspice (each measured
/// edge after a real opposite edge of the input, the values printed at fine
/// resolution: seven significant digits), within one part in a million. A
/// regression check. The values of the run at commit bc582ae (measured from
/// the DC state, printed to six digits: 0.0741125, 0.095186, 0.0179337,
/// 0.018182; 1.96302, 1.73892, 2.39199, 1.54512) differ from these by 0.5 fs
/// at the most, clkbuf_4 having no node that floats at DC.
#[test]
fn the_ramp_mode_gives_the_numbers_of_before() {
    let common::PlainCell { spec, h, cell, dir, net, models } = common::plain_cell(1, "sky130_fd_sc_hd__clkbuf_4", "gate_ramp_same");
    let spec = common::ramp(spec);
    let pts = [(0.0230506, 0.00174681), (1.5, 0.909128)];
    let ch = characterize_points_full(&spec, &h, &models, &cell, &net, &[], &pts, None, &dir).unwrap();
    assert!(ch.tunings.is_empty() && ch.driver_waveforms.is_empty());
    let before = RAMP_BEFORE;
    let got: Vec<[f64; 4]> = ch.runs[0].points.iter().map(|p| [p.cell_rise, p.cell_fall, p.rise_transition, p.fall_transition]).collect();
    eprintln!("{got:?}");
    for (g, b) in got.iter().zip(before) {
        for (x, w) in g.iter().zip(b) {
            assert!((x - w).abs() <= 1e-9 + 1e-6 * w.abs(), "{g:?} against {b:?}");
        }
    }
}

/// cell_rise, cell_fall, rise_transition, fall_transition (ns) of clkbuf_4
/// at (0.0230506 ns, 0.00174681 pF) and (1.5 ns, 0.909128 pF), ramp-driven,
/// from the run named at [`the_ramp_mode_gives_the_numbers_of_before`].
const RAMP_BEFORE: [[f64; 4]; 2] = [[0.07411302, 0.095187, 0.01793361, 0.01818215], [1.963022, 1.738922, 2.39199, 1.54512]];

/// One gate-driven table entry and the driver waveform recorded at its slew
/// against a deck written here (the spec's chain with the tuned capacitors,
/// a 1 ps step): cell_rise and cell_fall within 1%, each waveform level's
/// time within max(3%, 1 ps). A factor of 2, or one edge's values in place of
/// the other's (the two delays are more than 5% apart here, the two
/// waveforms more than 6% at some level), is caught.
#[test]
fn one_entry_against_a_deck_written_here() {
    let g = gate_cell(1, "sky130_fd_sc_hd__clkbuf_4", "gate_independent");
    let (s, l) = (0.282311, 0.0160823);
    let ch = run(&g, &[], &[(s, l)]).unwrap();
    let p = &ch.runs[0].points[0];
    let cx = |e: Edge| ch.tunings.iter().find(|t| t.edge == e).unwrap().cx_pf;
    let levels = g.c.spec.sample.input.waveform_levels.clone();
    let own = |e: Edge| independent_run(&g, cx(e), l, e, &levels, &g.c.dir.join(format!("own_{}", e.word())));
    let (rise, fall) = (own(Edge::Rise), own(Edge::Fall));
    eprintln!("product cell_rise {} ns, cell_fall {} ns; deck written here {} ns, {} ns", p.cell_rise, p.cell_fall, rise.0, fall.0);
    assert!((p.cell_rise / rise.0 - 1.0).abs() < 0.01, "cell_rise {} against {}", p.cell_rise, rise.0);
    assert!((p.cell_fall / fall.0 - 1.0).abs() < 0.01, "cell_fall {} against {}", p.cell_fall, fall.0);
    assert!((rise.0 / fall.0 - 1.0).abs() > 0.05, "the two edges are too close to tell apart: {} {}", rise.0, fall.0);
    for (e, (_, times)) in [(Edge::Rise, &rise), (Edge::Fall, &fall)] {
        let w = ch.driver_waveforms.iter().find(|w| w.edge == e).unwrap();
        let row = &w.times_ns[0];
        eprintln!("waveform {}: product {row:?}; deck written here {times:?}", e.word());
        for (k, (a, b)) in row.iter().zip(times).enumerate() {
            assert!((a - b).abs() <= (0.03 * b.abs()).max(0.001), "{} level {}: product {a} ns, deck {b} ns", e.word(), levels[k]);
        }
    }
    // The two edges' waveforms differ by more than the tolerance at some level,
    // so one edge's row in place of the other's is caught.
    let apart = rise.1.iter().zip(&fall.1).skip(1).map(|(r, f)| (r / f - 1.0).abs()).fold(0.0, f64::max);
    assert!(apart > 0.06, "rise and fall waveforms too close: {apart}");
}

/// From a literal deck: clkbuf_4 driven by the spec's pre-driver chain (its
/// source ramp and polarity) with `cx_pf` on the pin and `load_pf` on X, for
/// a pin edge `e`: the delay (ns) from the pin's 50% crossing to the
/// output's, and the pin's crossing times (ns) of each normalized level (1
/// minus it on a fall) from the first level's.
fn independent_run(g: &GateCell, cx_pf: f64, load_pf: f64, e: Edge, levels: &[f64], dir: &Path) -> (f64, Vec<f64>) {
    let spec = &g.c.spec;
    let src = spec.sample.input.source_ramp_ns;
    let pin_high = e == Edge::Rise;
    let src_high_end = pin_high != g.drive.inverting();
    let (a, b) = if src_high_end { (0.0, 1.8) } else { (1.8, 0.0) };
    let mut lines = Vec::new();
    let mut node = "s".to_string();
    for (k, st) in g.drive.stages.iter().enumerate() {
        let out = if k + 1 == g.drive.stages.len() { "p".to_string() } else { format!("m{k}") };
        let nodes: Vec<String> = st
            .ports
            .iter()
            .map(|q| match q.as_str() {
                x if x == st.input => node.clone(),
                x if x == st.output => out.clone(),
                "VGND" | "VNB" => "vgnd".into(),
                "VPWR" | "VPB" => "vpwr".into(),
                other => panic!("port {other}"),
            })
            .collect();
        lines.push(format!("x{k} {} {}", nodes.join(" "), st.cell));
        node = out;
    }
    let includes: Vec<String> = g.drive.stages.iter().map(|st| format!(".include \"{}\"", st.netlist.display())).collect();
    let word = e.word();
    let meas: Vec<String> = levels
        .iter()
        .enumerate()
        .map(|(k, x)| format!("meas tran w{k} when v(p)={} {word}=1", 1.8 * if pin_high { *x } else { 1.0 - *x }))
        .collect();
    let echo: Vec<String> = (0..levels.len()).map(|k| format!("w{k}=$&w{k}")).collect();
    let deck = format!(
        "* independent gate-driven run\n.lib \"{}\" tt\n.include \"{}\"\n{}\n.temp 25\nvpwr vpwr 0 1.8\nvgnd vgnd 0 0\nvs s 0 pwl(0 {a} 0.2n {a} {}n {b})\n{}\ncx p 0 {cx_pf}p\nx9 p vgnd vgnd vpwr vpwr o sky130_fd_sc_hd__clkbuf_4\ncl o 0 {load_pf}p\n.control\nset num_threads=1\ntran 1p 6n 0 1p\nmeas tran tp when v(p)=0.9 {word}=1\nmeas tran to when v(o)=0.9 {word}=1\nlet d = to - tp\n{}\necho \"RES d=$&d {}\" >> own.res\nquit\n.endc\n.end\n",
        g.c.models.display(),
        g.c.net.display(),
        includes.join("\n"),
        0.2 + src,
        lines.join("\n"),
        meas.join("\n"),
        echo.join(" ")
    );
    eclat::sim::ngspice::prepare_dir(spec, dir).unwrap();
    let recs = eclat::sim::ngspice::run_deck(dir, "own", &deck, "independent deck").unwrap();
    let w: Vec<f64> = (0..levels.len()).map(|k| recs[0].get(&format!("w{k}"), "independent deck").unwrap() * 1e9).collect();
    (recs[0].get("d", "independent deck").unwrap() * 1e9, w.iter().map(|t| t - w[0]).collect())
}
