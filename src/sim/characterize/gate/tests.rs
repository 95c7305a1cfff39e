//! Unit tests of src/sim/characterize/gate.rs (no tool runs).

use super::*;
use crate::sim::predriver::Stage;
use std::path::PathBuf;

fn th() -> Thresholds {
    Thresholds::new(&crate::formats::liberty::test_data::header_ns_pf(), 1.8).unwrap()
}

/// Thresholds whose rise and fall values differ (header_ps_ff: input 45/55%,
/// output 48/52%, rise slew 10/90, fall 30/70, derate 0.6).
fn th_asym() -> Thresholds {
    Thresholds::new(&crate::formats::liberty::test_data::header_ps_ff(), 1.8).unwrap()
}

/// The default spec with the step and source figures the literal expected values
/// of the asymmetric tests use.
fn asym_spec() -> Spec {
    let mut spec = Spec::default_spec();
    spec.sample.input.source_ramp_ns = 0.02;
    spec.sample.input.tune_step_fraction = 0.075;
    spec.sample.internal_edge_ns = 0.05;
    spec.sample.max_step_fraction = 0.075;
    spec.sample.min_max_step_ns = 0.00025;
    spec
}

fn near(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs().max(1e-12)
}

fn stage(cell: &str, inverting: bool, ports: &[&str]) -> Stage {
    Stage {
        cell: cell.into(),
        netlist: PathBuf::from(format!("/nonexistent/{cell}.spice")),
        ports: ports.iter().map(|p| p.to_string()).collect(),
        input: "A".into(),
        output: "Y".into(),
        inverting,
    }
}

const PORTS: [&str; 6] = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"];

fn chain2() -> Predriver {
    Predriver { stages: vec![stage("inv_a", true, &PORTS), stage("inv_b", true, &PORTS)] }
}

fn rec(line: &str) -> Record {
    ngspice::parse_results(line, "t").unwrap().remove(0)
}

#[test]
fn the_drive_must_agree_with_the_mode() {
    let d = chain2();
    assert!(check_drive(InputMode::Gate, Some(&d)).is_ok());
    assert!(check_drive(InputMode::Ramp, None).is_ok());
    assert!(check_drive(InputMode::Gate, None).unwrap_err().contains("\"gate\" but no pre-driver"));
    assert!(check_drive(InputMode::Ramp, Some(&d)).unwrap_err().contains("\"ramp\" but a pre-driver"));
}

#[test]
fn source_levels_follow_the_chain_polarity() {
    assert_eq!(source_levels(false, Edge::Rise, 1.8), (0.0, 1.8));
    assert_eq!(source_levels(false, Edge::Fall, 1.8), (1.8, 0.0));
    assert_eq!(source_levels(true, Edge::Rise, 1.8), (1.8, 0.0));
    assert_eq!(source_levels(true, Edge::Fall, 1.8), (0.0, 1.8));
}

#[test]
fn includes_name_each_netlist_once() {
    let mut d = chain2();
    d.stages.push(stage("inv_a", true, &PORTS));
    d.stages.push(stage("dut", false, &PORTS));
    let text = include_lines("dut", Path::new("/x/dut.spice"), &d);
    assert_eq!(text, ".include \"/x/dut.spice\"\n.include \"/nonexistent/inv_a.spice\"\n.include \"/nonexistent/inv_b.spice\"");
}

#[test]
fn chain_lines_link_the_stages_to_the_pin() {
    let text = chain_lines(&chain2(), "in").unwrap();
    assert_eq!(text, "xpd0 src vgnd vgnd vpwr vpwr pd1 inv_a\nxpd1 pd1 vgnd vgnd vpwr vpwr in inv_b");
    let one = Predriver { stages: vec![stage("buf", false, &["VPWR", "Y", "A", "VGND", "VNB", "VPB"])] };
    assert_eq!(chain_lines(&one, "clk").unwrap(), "xpd0 vpwr clk src vgnd vgnd vpwr buf");
    // A port the chain cannot tie, and an empty chain, are errors.
    let odd = Predriver { stages: vec![stage("inv_a", true, &["A", "VGND", "VPWR", "Y", "SLEEP"])] };
    assert!(chain_lines(&odd, "in").unwrap_err().contains("pre-driver cell inv_a: port SLEEP"));
    assert!(chain_lines(&Predriver { stages: vec![] }, "in").is_err());
}

#[test]
fn tune_rows_take_each_slew_once_with_its_least_load() {
    let pts = [(0.2, 0.01), (0.1, 0.02), (0.2, 0.005), (0.1, 0.01)];
    let rows = tune_rows(&pts, &[Edge::Rise, Edge::Fall]);
    let got: Vec<(f64, Edge, f64)> = rows.iter().map(|r| (r.slew, r.edge, r.load)).collect();
    assert_eq!(got, vec![(0.1, Edge::Rise, 0.01), (0.1, Edge::Fall, 0.01), (0.2, Edge::Rise, 0.005), (0.2, Edge::Fall, 0.005)]);
    assert_eq!(row_of(&rows, 0.2, Edge::Fall).unwrap(), 3);
    assert!(row_of(&rows, 0.3, Edge::Rise).unwrap_err().contains("no tuning for slew 0.3 ns, rise edge"));
    assert_eq!(tune_rows(&pts, &edges_needed(true)).len(), 2);
    assert_eq!(edges_needed(false), vec![Edge::Rise, Edge::Fall]);
}

#[test]
fn tune_windows_cover_the_edge_and_its_tail() {
    let spec = Spec::default_spec();
    let t = th();
    let row = TuneRow { slew: 0.3, edge: Edge::Rise, load: 0.01 };
    let w = tune_window(&spec, &t, &row);
    let ramp = t.ramp_rise(0.3);
    let src = spec.sample.input.source_ramp_ns;
    assert!((w.window - (0.4 + src + 1.25 * ramp)).abs() < 1e-12);
    assert!((w.final_window - (w.window + 3.0 * ramp + 0.2)).abs() < 1e-12);
    let want = spec.sample.input.tune_step_fraction * ramp.min(spec.sample.internal_edge_ns);
    assert_eq!(w.step, want);
    // The step check's spec (fractions and floor divided) tunes with the same step.
    assert_eq!(tune_window(&spec.divided_steps(), &t, &row).step, w.step);
    // The output load does not set the tuning's step (the points' rule counts it).
    assert_eq!(tune_window(&spec, &t, &TuneRow { load: 0.0001, ..row.clone() }).step, w.step);
    // A fast target's own ramp does (the source ramp does not).
    let mut fast_src = spec.clone();
    fast_src.sample.input.source_ramp_ns = 0.001;
    let fast = tune_window(&fast_src, &t, &TuneRow { slew: 0.0230506, ..row.clone() });
    assert!((fast.step - spec.sample.input.tune_step_fraction * t.ramp_rise(0.0230506)).abs() < 1e-15);
    // A slower target waits longer.
    assert!(tune_window(&spec, &t, &TuneRow { slew: 1.5, ..row }).window > w.window);
    // Each edge's own ramp (header_ps_ff): at 0.3 ns the rise's ramp is 0.3 x
    // 0.6 / 0.8 = 0.225 ns, the fall's 0.3 x 0.6 / 0.4 = 0.45 ns. Window 0.4 +
    // 0.02 + 1.25 ramps: 0.70125 and 0.9825 ns; final run 3 ramps + 0.2 ns
    // later: 1.57625 and 2.5325 ns; step 0.075 x min(ramp, 0.05 ns).
    let (spec, t) = (asym_spec(), th_asym());
    let w = tune_window(&spec, &t, &TuneRow { slew: 0.3, edge: Edge::Rise, load: 0.01 });
    assert!(near(w.window, 0.70125) && near(w.final_window, 1.57625) && near(w.step, 0.00375), "{w:?}");
    let w = tune_window(&spec, &t, &TuneRow { slew: 0.3, edge: Edge::Fall, load: 0.01 });
    assert!(near(w.window, 0.9825) && near(w.final_window, 2.5325) && near(w.step, 0.00375), "{w:?}");
    // At 0.04 ns the rise's 0.03 ns ramp sets its step (2.25 ps); the fall's
    // 0.06 ns ramp is slower than the internal edge (3.75 ps).
    assert!(near(tune_window(&spec, &t, &TuneRow { slew: 0.04, edge: Edge::Rise, load: 0.01 }).step, 0.00225));
    assert!(near(tune_window(&spec, &t, &TuneRow { slew: 0.04, edge: Edge::Fall, load: 0.01 }).step, 0.00375));
}

#[test]
fn tune_vectors_take_the_derate_and_each_edges_window() {
    let (spec, t) = (asym_spec(), th_asym());
    let rows = tune_rows(&[(0.3, 0.01)], &[Edge::Rise, Edge::Fall]);
    let lines = tune_vectors(&spec, &t, &chain2(), &rows);
    let find = |n: &str| lines.iter().find(|l| l.starts_with(&format!("compose {n} "))).unwrap_or_else(|| panic!("no {n}")).clone();
    // Target: 0.3 ns x 0.6 between the thresholds, both edges.
    assert_eq!(find("tgt"), ngspice::compose("tgt", &[0.18e-9, 0.18e-9]));
    assert_eq!(find("tw"), ngspice::compose("tw", &[0.70125e-9, 0.9825e-9]));
    assert_eq!(find("twf"), ngspice::compose("twf", &[1.57625e-9, 2.5325e-9]));
    // The kit's header: derate 1, one ramp 0.5 ns for both edges.
    let lines = tune_vectors(&spec, &th(), &chain2(), &rows);
    assert!(lines.contains(&ngspice::compose("tgt", &[0.3e-9, 0.3e-9])), "{lines:?}");
    assert!(lines.contains(&ngspice::compose("tw", &[1.045e-9, 1.045e-9])), "{lines:?}");
}

#[test]
fn levels_map_to_volts_by_edge() {
    assert!((level_volts(Edge::Rise, 0.2, 1.8) - 0.36).abs() < 1e-12);
    assert!((level_volts(Edge::Fall, 0.2, 1.8) - 1.44).abs() < 1e-12);
    // Each level's crossing absolute, measured again for the rest past the
    // seven digits a meas keeps, each printed fine.
    let (m, e) = wave_lines(Edge::Fall, &[0.1, 0.9], 1.8, "in");
    let want = [
        "    meas tran w0_c when v(in)=1.620000 fall=1",
        "    set w0_r = \"$&w0_c\"",
        "    meas tran w0_o trig at=$w0_r targ v(in) val=1.620000 fall=1",
        "    let w0 = $w0_r + w0_o",
        "    let w0_w = floor(w0*1e12)",
        "    let w0_f = w0*1e12 - w0_w",
        "    meas tran w1_c when v(in)=0.180000 fall=1",
        "    set w1_r = \"$&w1_c\"",
        "    meas tran w1_o trig at=$w1_r targ v(in) val=0.180000 fall=1",
        "    let w1 = $w1_r + w1_o",
        "    let w1_w = floor(w1*1e12)",
        "    let w1_f = w1*1e12 - w1_w",
    ];
    assert_eq!(m, want.join("\n"));
    assert_eq!(e, "w0_wps=$&w0_w w0_fps=$&w0_f w1_wps=$&w1_w w1_fps=$&w1_f");
}

/// Level crossings (s, `None` for a failed one) as the tuning records give
/// them: whole picoseconds and the fraction.
fn wf(times: &[Option<f64>]) -> String {
    times
        .iter()
        .enumerate()
        .map(|(i, t)| match t {
            Some(t) => {
                let ps = t * 1e12;
                format!("w{i}_wps={} w{i}_fps={}", ps.floor(), ps - ps.floor())
            }
            None => format!("w{i}_wps= w{i}_fps="),
        })
        .collect::<Vec<_>>()
        .join(" ")
}

fn wf3() -> String {
    wf(&[Some(2e-9), Some(2.04e-9), Some(2.0999e-9)])
}

#[test]
fn the_gate_edge_is_the_internal_edge_whatever_the_source_ramp() {
    let mut spec = Spec::default_spec();
    spec.sample.internal_edge_ns = 0.05;
    spec.sample.input.source_ramp_ns = 0.03;
    assert_eq!(gate_edge_ns(&spec), 0.05);
    spec.sample.input.source_ramp_ns = 0.08;
    assert_eq!(gate_edge_ns(&spec), 0.05);
}

fn row() -> TuneRow {
    TuneRow { slew: 0.1, edge: Edge::Rise, load: 0.01 }
}

#[test]
fn bracket_ends_must_lie_either_side_of_the_target() {
    let spec = Spec::default_spec();
    let at = |slo: f64, shi: f64| check_bracket(&rec(&format!("RES tune=0 stage=0 tgt=1e-10 slo={slo:e} shi={shi:e}")), &row(), &spec, "c pin A");
    assert!(at(0.999999e-10, 1.000001e-10).is_ok());
    // The low end at the target (just past) or slower: the target is below reach.
    for slo in [1e-10, 1.2e-10] {
        let e = at(slo, 5e-10).unwrap_err();
        assert!(e.contains("c pin A: tuning the rise edge to 0.1 ns") && e.contains("below its reach") && e.contains("tune_cap_min_pf"), "{e}");
    }
    // The high end at the target (just past) or faster: above the bracket.
    for shi in [1e-10, 0.8e-10] {
        let e = at(0.5e-10, shi).unwrap_err();
        assert!(e.contains("above the bracket") && e.contains("tune_cap_max_pf"), "{e}");
    }
    // The decks' 1 s stand-in (no edge in the window) reads as such.
    assert!(at(1.0, 1.0).unwrap_err().contains("no edge within the window"));
    // A failed or missing value is an error, not a pass.
    assert!(check_bracket(&rec("RES tune=0 stage=0 tgt=1e-10 slo= shi=2e-10"), &row(), &spec, "c").is_err());
    assert!(check_bracket(&rec("RES tune=0 stage=0 tgt=1e-10 shi=2e-10"), &row(), &spec, "c").is_err());
}

#[test]
fn point_slews_must_lie_within_the_tolerance() {
    let (t, tol) = (0.1, 0.01);
    assert!(check_slew(t * 1.0099, t, tol, "w").is_ok());
    assert!(check_slew(t * 0.9901, t, tol, "w").is_ok());
    let hi = check_slew(t * 1.0101, t, tol, "c pin A rise edge, point (0.1 ns, 0.01 pF)").unwrap_err();
    assert!(hi.contains("c pin A rise edge, point (0.1 ns, 0.01 pF)") && hi.contains("0.101010 ns") && hi.contains("index_1 value 0.1 ns"), "{hi}");
    assert!(check_slew(t * 0.9899, t, tol, "w").is_err());
    assert!(check_slew(f64::NAN, t, tol, "w").is_err());
    let m = check_slew(t * 1.005, t, tol, "w").unwrap();
    assert!((m - 0.005).abs() < 1e-12);
}

/// A time of `ps` picoseconds as the decks print it at fine resolution.
fn fine(name: &str, ps: f64) -> String {
    format!("{name}_wps={} {name}_fps={}", ps.floor(), ps - ps.floor())
}

/// Level crossings as the tuning prints them: the first absolute (ps), the
/// others from it (ps).
fn waves(first: f64, later: &[f64]) -> String {
    let mut s = vec![fine("w0", first)];
    s.extend(later.iter().enumerate().map(|(i, x)| fine(&format!("w{}", i + 1), *x)));
    s.join(" ")
}

/// Tuning records of two rows (0.1 ns rise and fall), levels 0.2/0.5/0.8,
/// the times (ts: 100.1 ps and 99.9 ps) at fine resolution, as both decks
/// print them.
fn tune_text(fall_times: &str) -> String {
    format!(
        "RES tune=0 stage=0 tgt=1e-10 slo=2e-11 shi=1\nRES tune=0 stage=1 cx=1e-13 {} {}\n\
         RES tune=1 stage=0 tgt=1e-10 slo=3e-11 shi=4e-10\nRES tune=1 stage=1 cx=2e-13 {} {fall_times}\n",
        fine("ts", 100.1),
        wf(&[Some(1e-9), Some(1.05e-9), Some(1.1001e-9)]),
        fine("ts", 99.9)
    )
}

fn levels_spec() -> Spec {
    let mut spec = Spec::default_spec();
    spec.sample.input.waveform_levels = vec![0.2, 0.5, 0.8];
    spec
}

#[test]
fn tunings_read_back_with_their_waveforms() {
    let spec = levels_spec();
    let rows = tune_rows(&[(0.1, 0.01)], &[Edge::Rise, Edge::Fall]);
    let recs = ngspice::parse_results(&tune_text(&wf3()), "t").unwrap();
    let side: SideState = [("B".to_string(), 1u8)].into_iter().collect();
    let (t, w) = read_tunings(&recs, &rows, &spec, &th(), "c", "A", "X", &side).unwrap();
    assert_eq!(t.len(), 2);
    assert_eq!((t[0].edge, t[0].target_ns, t[0].output.as_str()), (Edge::Rise, 0.1, "X"));
    assert!((t[0].cx_pf - 0.1).abs() < 1e-12 && (t[1].cx_pf - 0.2).abs() < 1e-12);
    assert!((t[0].slew_ns - 0.1001).abs() < 1e-12);
    assert_eq!(t[0].side, side);
    assert!((w[1].times_ns[1] - 0.04).abs() < 1e-9 && (w[1].times_ns[2] - 0.0999).abs() < 1e-9 && w[1].times_ns[0] == 0.0, "{:?}", w[1].times_ns);
    assert!((t[1].slew_ns - 0.0999).abs() < 1e-12, "{}", t[1].slew_ns);
    assert_eq!(w[0].levels, vec![0.2, 0.5, 0.8]);
    // Derate 0.6 (header_ps_ff): the measured 60.06 ps is a slew of 100.1 ps.
    let recs = ngspice::parse_results(&tune_text(&wf3()).replacen(&fine("ts", 100.1), &fine("ts", 60.06), 1), "t").unwrap();
    let (t, w) = read_tunings(&recs, &rows, &spec, &th_asym(), "c", "A", "X", &side).unwrap();
    assert!(near(t[0].slew_ns, 0.1001) && near(w[0].slew_ns, 0.1001), "{} {}", t[0].slew_ns, w[0].slew_ns);
    assert!(near(t[1].slew_ns, 0.0999 / 0.6), "{}", t[1].slew_ns);
}

#[test]
fn tuning_records_missing_or_garbled_are_errors() {
    let spec = levels_spec();
    let rows = tune_rows(&[(0.1, 0.01)], &[Edge::Rise, Edge::Fall]);
    let read = |text: &str| {
        let recs = ngspice::parse_results(text, "t").unwrap();
        read_tunings(&recs, &rows, &spec, &th(), "c", "A", "X", &SideState::new())
    };
    let good = tune_text(&wf3());
    // No final record of row 1, no bracket record of row 1.
    let e = read(&good.lines().take(3).collect::<Vec<_>>().join("\n")).unwrap_err();
    assert!(e.contains("fall edge to 0.1 ns: no final record"), "{e}");
    let e = read(&good.lines().take(2).collect::<Vec<_>>().join("\n")).unwrap_err();
    assert!(e.contains("no bracket record of the tuning of the fall edge"), "{e}");
    // Level crossings that do not increase, a failed crossing, a level missing.
    assert!(read(&tune_text(&wf(&[Some(2e-9), Some(2.04e-9), Some(2.04e-9)]))).unwrap_err().contains("do not increase"));
    assert!(read(&tune_text(&wf(&[Some(2e-9), None, Some(2.0999e-9)]))).unwrap_err().contains("measurement w1_wps failed"));
    assert!(read(&tune_text(&wf(&[Some(2e-9), Some(2.04e-9)]))).unwrap_err().contains("w2_wps missing"));
    // A tuning's time echoed whole (six digits) is not read.
    let plain = good.replacen(&fine("ts", 100.1), "ts=1.001e-10", 1);
    assert_ne!(plain, good);
    assert!(read(&plain).unwrap_err().contains("ts_wps missing"));
    // A level crossing echoed whole (six digits) is not read.
    assert!(read(&tune_text("w0=2e-9 w1=2.04e-9 w2=2.0999e-9")).unwrap_err().contains("w0_wps missing"));
    // A bracket miss of a later row is reported before any final record is read.
    let bad = good.replace("tune=1 stage=0 tgt=1e-10 slo=3e-11 shi=4e-10", "tune=1 stage=0 tgt=1e-10 slo=3e-11 shi=0.9e-10");
    let bad: String = bad.lines().take(3).collect::<Vec<_>>().join("\n");
    assert!(read(&bad).unwrap_err().contains("above the bracket"));
}

fn wave(pin: &str, edge: Edge, target: f64, levels: &[f64]) -> WaveRow {
    WaveRow {
        cell: "c".into(),
        pin: pin.into(),
        edge,
        target_ns: target,
        slew_ns: target * 1.001,
        levels: levels.to_vec(),
        times_ns: (0..levels.len()).map(|i| i as f64 * target).collect(),
    }
}

#[test]
fn waveforms_gather_by_pin_and_edge() {
    let l = [0.2, 0.8];
    let mut second = wave("A", Edge::Rise, 0.3, &l);
    second.slew_ns = 9.0; // a later session's row of a target already given: not taken
    let rows = vec![wave("A", Edge::Rise, 0.3, &l), wave("A", Edge::Fall, 0.1, &l), wave("A", Edge::Rise, 0.1, &l), second, wave("B", Edge::Rise, 0.1, &l)];
    let w = driver_waveforms(&rows).unwrap();
    assert_eq!(w.len(), 3);
    let a = w.iter().find(|x| x.pin == "A" && x.edge == Edge::Rise).unwrap();
    assert_eq!(a.slews_ns, vec![0.1 * 1.001, 0.3 * 1.001]);
    assert_eq!(a.times_ns.len(), 2);
    assert_eq!(a.levels, l.to_vec());
    // Rows of one waveform at different levels are an error.
    let e = driver_waveforms(&[wave("A", Edge::Rise, 0.1, &l), wave("A", Edge::Rise, 0.3, &[0.1, 0.9])]).unwrap_err();
    assert!(e.contains("c pin A rise edge"), "{e}");
    assert!(driver_waveforms(&[]).unwrap().is_empty());
}

#[test]
fn point_vectors_name_each_points_tunings() {
    let spec = Spec::default_spec();
    let t = th();
    let pts = [(0.1, 0.01), (0.3, 0.01), (0.1, 0.02)];
    let rows = tune_rows(&pts, &edges_needed(false));
    let (lines, runs) = comb_vectors(&spec, &t, &pts, &rows).unwrap();
    assert_eq!(runs.len(), 3);
    let jr = lines.iter().find(|l| l.starts_with("compose jr ")).unwrap();
    let jf = lines.iter().find(|l| l.starts_with("compose jf ")).unwrap();
    assert_eq!(jr, &ngspice::compose("jr", &[0.0, 2.0, 0.0]));
    assert_eq!(jf, &ngspice::compose("jf", &[1.0, 3.0, 1.0]));
    // The window holds two of the pin's edges (the history edge and the
    // measured one), each with the settle time after it.
    let r = t.ramp_rise(0.3);
    assert!((runs[1].0 - (0.2 + 2.0 * (spec.sample.input.source_ramp_ns + 2.0 * r + settle_ns(r, 0.01)) + 0.05)).abs() < 1e-12);
    // A point with no tuning row is an error.
    assert!(comb_vectors(&spec, &t, &[(0.5, 0.01)], &rows).is_err());
    let frows = tune_rows(&pts, &edges_needed(true));
    let (flines, fruns) = flop_vectors(&spec, &t, &pts, &frows).unwrap();
    assert_eq!(flines.iter().find(|l| l.starts_with("compose jr ")).unwrap(), &ngspice::compose("jr", &[0.0, 1.0, 0.0]));
    assert!(fruns.iter().all(|(tstop, _)| *tstop > 3.0 * 4.0));
}

#[test]
fn point_vectors_time_each_edge_by_its_own_ramp() {
    let (spec, t) = (asym_spec(), th_asym());
    let pts = [(0.3, 0.01), (1.0, 0.05)];
    let rows = tune_rows(&pts, &edges_needed(false));
    // header_ps_ff at (0.3 ns, 0.01 pF): ramps 0.225 ns (rise) and 0.45 ns
    // (fall); settle 1 + 2 x 0.45 + 0.3 = 2.2 ns; the source held 2 x 0.45 +
    // 2.2 = 3.1 ns after its history step, the measured step at 0.2 + 0.02 +
    // 3.1 = 3.32 ns, the window's end 0.02 + 0.9 + 2.2 later, 6.44 ns; first
    // step 0.075 x 0.05 ns. At (1.0 ns, 0.05 pF): ramps 0.75 and 1.5 ns,
    // settle 5.5 ns, held 8.5 ns, measured step at 8.72 ns, end at 17.24 ns.
    let (lines, runs) = comb_vectors(&spec, &t, &pts, &rows).unwrap();
    assert!(lines.contains(&ngspice::compose("rr", &[0.225e-9, 0.75e-9])) && lines.contains(&ngspice::compose("rf", &[0.45e-9, 1.5e-9])), "{lines:?}");
    for want in [
        ngspice::compose("hw", &[3.1e-9, 8.5e-9]),
        ngspice::compose("hset", &[2.2e-9, 5.5e-9]),
        ngspice::compose("tm", &[3.32e-9, 8.72e-9]),
        ngspice::compose("tend", &[6.44e-9, 17.24e-9]),
    ] {
        assert!(lines.contains(&want), "{want} not in {lines:?}");
    }
    assert!(near(runs[0].0, 6.49) && near(runs[0].1, 0.00375) && near(runs[1].0, 17.29), "{runs:?}");
    // A flop at (0.3 ns, 0.01 pF): settle max(2.2, 4) = 4 ns; clock high 0.02 +
    // 0.225 + 4 = 4.245 ns, low 0.02 + 0.9 + 4 = 4.92 ns, period 9.165 ns; D at
    // 0.2 + 4.245 + 0.02 + 0.9 + 0.2 = 5.565 ns; end 0.2 + 2 x 9.165 + 4.245. At
    // (1.0 ns, 0.05 pF): settle 5.5 ns, high 6.27 ns, low 8.52 ns, period
    // 14.79 ns, D at 9.69 ns, end 0.2 + 29.58 + 6.27 = 36.05 ns.
    let frows = tune_rows(&pts, &edges_needed(true));
    let (flines, fruns) = flop_vectors(&spec, &t, &pts, &frows).unwrap();
    for want in [
        ngspice::compose("pwc", &[4.225e-9, 6.25e-9]),
        ngspice::compose("per", &[9.165e-9, 14.79e-9]),
        ngspice::compose("td", &[5.565e-9, 9.69e-9]),
        ngspice::compose("e2", &[9.365e-9, 14.99e-9]),
        ngspice::compose("tend", &[22.775e-9, 36.05e-9]),
    ] {
        assert!(flines.contains(&want), "{want} not in {flines:?}");
    }
    assert!(near(fruns[0].0, 22.825) && near(fruns[1].0, 36.1), "{fruns:?}");
}

#[test]
fn a_gate_session_counts_its_tunings_and_both_transients() {
    let spec = Spec::default_spec();
    let t = th();
    let pts = [(0.1, 0.01), (0.3, 0.01), (0.1, 0.02)];
    let h = spec.sample.input.tune_halvings as usize;
    // Two slews x two edges of tunings, each 2 + h + 1 runs; two runs a point.
    assert_eq!(session_runs(&spec, &t, &pts, false).unwrap().len(), 4 * (h + 3) + 2 * 3);
    // A flop: the rise only, one run a point.
    assert_eq!(session_runs(&spec, &t, &pts, true).unwrap().len(), 2 * (h + 3) + 3);
}

/// A one-cell netlist file for the deck builders (they read its ports).
fn netlist(dir: &str, cell: &str, ports: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("eclat_gate_unit_{dir}_{}", std::process::id()));
    std::fs::create_dir_all(&d).unwrap();
    let p = d.join(format!("{cell}.spice"));
    std::fs::write(&p, format!(".subckt {cell} {ports}\n.ends\n")).unwrap();
    p
}

#[test]
fn comb_and_flop_decks_fill_their_templates() {
    let spec = Spec::default_spec();
    let t = th();
    let d = chain2();
    let cell = spec.cell("sky130_fd_sc_hd__clkbuf_4").unwrap();
    let net = netlist("comb", &cell.name, "A VGND VNB VPB VPWR X");
    let side = SideState::new();
    let job = Job {
        cell,
        netlist: net.clone(),
        models: PathBuf::from("/m/models.spice"),
        kind: Kind::Comb { input: "A".into(), output: "X".into(), side, expect: TimingSense::PositiveUnate },
        points: vec![(0.3, 0.01), (0.1, 0.01)],
        drive: Some(d.clone()),
    };
    let g = comb_deck(&spec, &t, &job, &d, "char.res").unwrap();
    assert_eq!(g.run_points, vec![(0.1, 0.01), (0.3, 0.01)]);
    assert_eq!(g.order, vec![1, 0]);
    assert_eq!(g.rows.len(), 4);
    for want in ["xpd0 src vgnd vgnd vpwr vpwr pd1 inv_a", "xpd1 pd1 vgnd vgnd vpwr vpwr in inv_b", "cx in 0 1f", "foreach j 0 2\n", "foreach j 1 3\n", "foreach h 1 2 3", "tune.res", "let x = cxt[jr[$k]]"] {
        assert!(g.text.contains(want), "{want}");
    }
    // The chain of two inverters does not invert: the source rises with the pin.
    assert!(g.text.contains("vsrc src 0 pulse(0.000000 1.800000 0.2n"));
    assert!(!g.text.contains("{{"));
    // Each point's two transients, each measuring its edge after a real
    // opposite edge (see comb_edges_follow_a_real_opposite_edge).
    let rise_run = "alter cx = $cr\n      alter @vsrc[pulse] = [ 1.800000 0.000000 0.2n 2.000000e-11 2.000000e-11 $phw 1 ]";
    let fall_run = "alter cx = $cf\n      alter @vsrc[pulse] = [ 0.000000 1.800000 0.2n 2.000000e-11 2.000000e-11 $phw 1 ]";
    assert!(g.text.contains(rise_run) && g.text.contains(fall_run), "{}", g.text);
    assert!(g.text.find(rise_run) < g.text.find(fall_run));
    let flop = spec.cell("sky130_fd_sc_hd__dfxtp_1").unwrap();
    let fnet = netlist("flop", &flop.name, "CLK D VGND VNB VPB VPWR Q");
    let one = Predriver { stages: vec![stage("inv_a", true, &PORTS)] };
    let fjob = Job { cell: flop, netlist: fnet, models: PathBuf::from("/m"), kind: Kind::Flop { clock: "CLK".into(), output: "Q".into() }, points: vec![(0.1, 0.01)], drive: Some(one.clone()) };
    let g = flop_deck(&spec, &t, &fjob, &one, "char.res").unwrap();
    assert_eq!(g.rows.len(), 1);
    // One inverter: a rising clock pin needs a falling source.
    assert!(g.text.contains("vsrc src 0 pulse(1.800000 0.000000 0.2n"));
    assert!(g.text.contains("xpd0 src vgnd vgnd vpwr vpwr clk inv_a") && g.text.contains("cx clk 0 1f"));
    assert!(!g.text.contains("{{") && !g.text.contains("TUNE_FALL"));
    // A flop job given to the comb builder (and the other way) is an error.
    assert!(comb_deck(&spec, &t, &fjob, &one, "r").is_err());
    assert!(flop_deck(&spec, &t, &job, &d, "r").is_err());
    // Rise and fall thresholds that differ (header_ps_ff): each edge's own
    // levels in the tuning, pin and output measurements.
    let ta = th_asym();
    let g = comb_deck(&spec, &ta, &job, &d, "char.res").unwrap();
    for want in [
        "let pass = vend - 1.620000",
        "meas tran t1 when v(in)=0.180000 rise=1",
        "meas tran t2 when v(in)=1.620000 rise=1",
        "let pass = 0.540000 - vend",
        "meas tran t1 when v(in)=1.260000 fall=1",
        "meas tran t2 when v(in)=0.540000 fall=1",
        // Every crossing at full precision, each delay and time a
        // difference of crossings.
        "meas tran tinr_c when v(in)=0.810000 rise=1 td=$tmm",
        "meas tran tinf_c when v(in)=0.990000 fall=1 td=$tmm",
        "meas tran tpa1_c when v(in)=0.180000 rise=1 td=$tmm",
        "meas tran tpa2_o trig at=$tpa2_r targ v(in) val=1.620000 rise=1 td=$tmm",
        "meas tran tpb1_c when v(in)=1.260000 fall=1 td=$tmm",
        "meas tran tpb2_c when v(in)=0.540000 fall=1 td=$tmm",
        "let pr = tpa2 - tpa1",
        "let pf = tpb2 - tpb1",
        // clkbuf_4 is positive unate: the output rises after the input's rise.
        "meas tran toa_c when v(out)=0.864000 rise=1 td=$tmm",
        "meas tran ta1_c when v(out)=0.180000 rise=1 td=$tmm",
        "meas tran ta2_c when v(out)=1.620000 rise=1 td=$tmm",
        "meas tran tob_c when v(out)=0.936000 fall=1 td=$tmm",
        "meas tran tb1_c when v(out)=1.260000 fall=1 td=$tmm",
        "meas tran tb2_c when v(out)=0.540000 fall=1 td=$tmm",
        "let da = toa - tinr",
        "let sa = ta2 - ta1",
        "let db = tob - tinf",
        "let sb = tb2 - tb1",
        // The tuning's final time a difference of two crossings, printed fine.
        "  meas tran ts1_c when v(in)=0.180000 rise=1\n",
        "  meas tran ts2_o trig at=$ts2_r targ v(in) val=1.620000 rise=1\n",
        "  meas tran ts1_c when v(in)=1.260000 fall=1\n",
        "  meas tran ts2_c when v(in)=0.540000 fall=1\n",
        "  let sl = ts2 - ts1\n  let sl_w = floor(sl*1e12)",
        "ts_wps=$&sl_w ts_fps=$&sl_f",
    ] {
        assert!(g.text.contains(want), "{want:?} not in the deck");
    }
    // The first transient's crossings before its values are kept and the
    // plot destroyed; the second's after.
    let (h1, h2) = g.text.split_at(g.text.find("alter cx = $cf").unwrap());
    assert!(h1.contains("meas tran toa_c") && !h1.contains("meas tran tob_c") && h2.contains("meas tran tob_c") && !h2.contains("meas tran toa_c"));
    assert!(h1.find("let da_w = floor").unwrap() < h1.find("set xda_w").unwrap());
    crate::sim::characterize::tests::assert_no_bare_trig(&g.text, "gate comb deck");
    let g = flop_deck(&spec, &ta, &fjob, &one, "char.res").unwrap();
    for want in [
        "meas tran tc2_c when v(clk)=0.810000 rise=2",
        "meas tran tc2_o trig at=$tc2_r targ v(clk) val=0.810000 rise=2",
        "let tc2 = $tc2_r + tc2_o",
        "meas tran p21_c when v(clk)=0.180000 rise=2",
        "meas tran p22_c when v(clk)=1.620000 rise=2",
        "meas tran p31_c when v(clk)=0.180000 rise=3",
        "meas tran p32_c when v(clk)=1.620000 rise=3",
        "meas tran toa_c when v(out)=0.864000 rise=1 td=$te2",
        "meas tran ta1_c when v(out)=0.180000 rise=1 td=$te2",
        "meas tran ta2_c when v(out)=1.620000 rise=1 td=$te2",
        "meas tran tob_c when v(out)=0.936000 fall=1 td=$te3",
        "meas tran tob_o trig at=$tob_r targ v(out) val=0.936000 fall=1 td=$te3",
        "meas tran tb1_c when v(out)=1.260000 fall=1 td=$te3",
        "meas tran tb2_c when v(out)=0.540000 fall=1 td=$te3",
        "let da_w = floor(da*1e12)",
        "let pr3_f = pr3*1e12 - pr3_w",
        "da_wps=$&da_w da_fps=$&da_f",
        "sb_wps=$&sb_w sb_fps=$&sb_f",
        "pr2_wps=$&pr2_w pr2_fps=$&pr2_f",
        // The tuning's final time, as in the combinational deck.
        "  meas tran ts1_c when v(clk)=0.180000 rise=1\n",
        "  meas tran ts2_c when v(clk)=1.620000 rise=1\n",
        "  let sl = ts2 - ts1\n  let sl_w = floor(sl*1e12)",
        "ts_wps=$&sl_w ts_fps=$&sl_f",
    ] {
        assert!(g.text.contains(want), "{want:?} not in the deck");
    }
    assert!(!g.text.contains("ts=$&"), "the tuning's time printed at six digits");
    crate::sim::characterize::tests::assert_no_bare_trig(&g.text, "gate flop deck");
    // A netlist without the cell's pin is an error naming it.
    let bad = Job { netlist: netlist("bad", &cell.name, "B VGND VNB VPB VPWR X"), ..job };
    assert!(comb_deck(&spec, &t, &bad, &d, "r").unwrap_err().contains("no port A"));
}

/// The level (V) of a PULSE source `[ v1 v2 td tr tf pw per ]` at time `t`
/// (s), over its first period.
fn pulse_at(p: &[f64; 7], t: f64) -> f64 {
    let [v1, v2, td, tr, tf, pw, _] = *p;
    if t <= td {
        v1
    } else if t <= td + tr {
        v1 + (v2 - v1) * (t - td) / tr
    } else if t <= td + tr + pw {
        v2
    } else if t <= td + tr + pw + tf {
        v2 + (v1 - v2) * (t - td - tr - pw) / tf
    } else {
        v1
    }
}

/// The pulse lines of a gate comb deck's two transients (the rise's, then
/// the fall's), each with `$phw` read from the deck's `hw` vector at point `k`.
fn deck_pulses(text: &str, k: usize) -> Vec<[f64; 7]> {
    let hw: Vec<f64> = text
        .lines()
        .find_map(|l| l.trim().strip_prefix("compose hw values "))
        .unwrap()
        .split_whitespace()
        .map(|x| x.parse().unwrap())
        .collect();
    text.lines()
        .filter_map(|l| l.trim().strip_prefix("alter @vsrc[pulse] = [ "))
        .filter(|l| l.contains("$phw"))
        .map(|l| {
            let v: Vec<f64> = l
                .trim_end_matches(" ]")
                .split_whitespace()
                .map(|x| if x == "$phw" { hw[k] } else if x == "0.2n" { 0.2e-9 } else { x.parse().unwrap() })
                .collect();
            [v[0], v[1], v[2], v[3], v[4], v[5], v[6]]
        })
        .collect()
}

#[test]
fn comb_edges_follow_a_real_opposite_edge() {
    // Each transient of a gate comb point: the source's level at DC puts the
    // pin at the measured edge's end level; at 0.2 ns it moves the pin to the
    // start level (the history edge), holds it for hw (the pin's edge and the
    // settle time) and moves it back (the measured edge) at tm, the time the
    // measurements start from. One inverter (the source moves against the
    // pin) and two (with it).
    let spec = Spec::default_spec();
    let t = th();
    let cell = spec.cell("sky130_fd_sc_hd__clkbuf_4").unwrap();
    let net = netlist("hist", &cell.name, "A VGND VNB VPB VPWR X");
    let src = spec.sample.input.source_ramp_ns;
    for (drive, inverting) in [(chain2(), false), (Predriver { stages: vec![stage("inv_a", true, &PORTS)] }, true)] {
        let job = Job {
            cell,
            netlist: net.clone(),
            models: PathBuf::from("/m/models.spice"),
            kind: Kind::Comb { input: "A".into(), output: "X".into(), side: SideState::new(), expect: TimingSense::PositiveUnate },
            points: vec![(0.3, 0.01)],
            drive: Some(drive.clone()),
        };
        let g = comb_deck(&spec, &t, &job, &drive, "char.res").unwrap();
        let pulses = deck_pulses(&g.text, 0);
        assert_eq!(pulses.len(), 2, "two transients a point");
        // Pin level from the source level.
        let pin_high = |v: f64| (v > 0.9) != inverting;
        let r = t.ramp_rise(0.3);
        let hset = settle_ns(r, 0.01);
        let tm = (0.2 + src + 2.0 * r + hset) * 1e-9;
        for (p, measured_rise) in pulses.iter().zip([true, false]) {
            let end_high = measured_rise;
            // DC: the measured edge's end level; just after the history edge
            // and until tm: its start level; after the measured edge: the end level.
            assert_eq!(pin_high(pulse_at(p, 0.0)), end_high, "{p:?}");
            assert_eq!(pin_high(pulse_at(p, 0.2e-9 + 2.0 * src * 1e-9)), !end_high, "{p:?}");
            assert_eq!(pin_high(pulse_at(p, tm - 1e-13)), !end_high, "{p:?}");
            assert_eq!(pin_high(pulse_at(p, tm + 2.0 * src * 1e-9)), end_high, "{p:?}");
            // The measured edge starts at tm (within the seven digits printed).
            assert!(((p[2] + p[3] + p[5]) / tm - 1.0).abs() < 1e-6, "{p:?} tm {tm}");
            // The hold covers the pin's edge (2 ramps) and the settle time.
            assert!((p[5] / ((2.0 * r + hset) * 1e-9) - 1.0).abs() < 1e-6);
        }
        // The measurements start at tm; the settle time is printed.
        assert!(g.text.contains("let x = tm[$k]\n  set tmm = \"$&x\"") && g.text.contains("settle=$hst"));
        // Every crossing measured from tm: per transient the input's delay
        // threshold, the pin's two slew thresholds, the output's three
        // thresholds, each twice (when, then the offset).
        assert_eq!(g.text.matches("td=$tmm").count(), 2 * 2 * 6, "every crossing measured from tm");
        let points = &g.text[g.text.find("foreach k").unwrap()..];
        assert!(points.lines().filter(|l| l.contains(" td=")).all(|l| l.contains(" td=$tmm")), "{points}");
    }
}
