//! Unit tests of src/sim/characterize.rs.

use super::*;

fn run(side: u8, vals: [f64; 4], sense: TimingSense) -> ArcRun {
    let mut s = SideState::new();
    s.insert("B".into(), side);
    let mut points = Vec::new();
    for (i, (sl, ld)) in [(0.1, 0.01), (0.1, 0.02), (0.2, 0.01), (0.2, 0.02)].iter().enumerate() {
        let x = vals[i];
        points.push(ArcPoint { slew: *sl, load: *ld, cell_rise: x, cell_fall: x + 1.0, rise_transition: x + 2.0, fall_transition: x + 3.0 });
    }
    ArcRun { arc: ArcId { cell: "c".into(), related_pin: "A".into(), pin: "X".into() }, side: s, sense, points, steps: vec![] }
}

#[test]
fn worst_takes_the_greatest_in_both_orders() {
    let a = run(0, [1.0, 5.0, 3.0, 2.0], TimingSense::PositiveUnate);
    let b = run(1, [2.0, 4.0, 3.5, 1.0], TimingSense::PositiveUnate);
    for runs in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
        let m = worst(&runs, TimingType::Combinational).unwrap();
        assert_eq!(m.tables[&TableKind::CellRise].values, vec![vec![2.0, 5.0], vec![3.5, 2.0]]);
        assert_eq!(m.tables[&TableKind::FallTransition].values, vec![vec![5.0, 8.0], vec![6.5, 5.0]]);
        assert_eq!(m.tables[&TableKind::CellRise].index_1, vec![0.1, 0.2]);
        assert_eq!(m.tables[&TableKind::CellRise].index_2, vec![0.01, 0.02]);
        assert_eq!(m.timing_sense, TimingSense::PositiveUnate);
    }
}

#[test]
fn least_takes_the_least_in_both_orders() {
    let a = run(0, [1.0, 5.0, 3.0, 2.0], TimingSense::PositiveUnate);
    let b = run(1, [2.0, 4.0, 3.5, 1.0], TimingSense::PositiveUnate);
    for runs in [vec![a.clone(), b.clone()], vec![b, a]] {
        let m = least(&runs, TimingType::Combinational).unwrap();
        assert_eq!(m.tables[&TableKind::CellRise].values, vec![vec![1.0, 4.0], vec![3.0, 1.0]]);
        let w = worst(&runs, TimingType::Combinational).unwrap();
        assert_eq!(w.tables[&TableKind::CellRise].values, vec![vec![2.0, 5.0], vec![3.5, 2.0]]);
    }
}

#[test]
fn worst_rejects_disagreeing_or_missing_runs() {
    let a = run(0, [1.0, 5.0, 3.0, 2.0], TimingSense::PositiveUnate);
    let b = run(1, [2.0, 4.0, 3.5, 1.0], TimingSense::NegativeUnate);
    assert!(worst(&[a.clone(), b], TimingType::Combinational).is_err());
    assert!(worst(&[], TimingType::Combinational).is_err());
    let mut c = run(1, [2.0, 4.0, 3.5, 1.0], TimingSense::PositiveUnate);
    c.points.pop();
    assert!(worst(&[a.clone(), c], TimingType::Combinational).is_err());
}

#[test]
fn thresholds_and_ramps() {
    let h = kit_header();
    let t = Thresholds::new(&h, 1.8).unwrap();
    assert!((t.ramp_rise(0.06) - 0.1).abs() < 1e-12);
    assert!((t.in_rise - 0.9).abs() < 1e-12 && (t.rise_lo - 0.36).abs() < 1e-12 && (t.fall_hi - 1.44).abs() < 1e-12);
    let mut bad = h.clone();
    bad.slew_upper_threshold_pct_rise = 10.0;
    assert!(Thresholds::new(&bad, 1.8).is_err());
    // Rise and fall values that differ (header_ps_ff): input 45/55%, output
    // 48/52%, rise slew 10/90, fall 30/70, derate 0.6, worked out at 1.8 V.
    let t = Thresholds::new(&asym_header(), 1.8).unwrap();
    let near = |a: f64, b: f64| (a - b).abs() < 1e-12;
    assert!(near(t.in_rise, 0.81) && near(t.in_fall, 0.99), "{t:?}");
    assert!(near(t.out_rise, 0.864) && near(t.out_fall, 0.936), "{t:?}");
    assert!(near(t.rise_lo, 0.18) && near(t.rise_hi, 1.62) && near(t.fall_lo, 0.54) && near(t.fall_hi, 1.26), "{t:?}");
    // A 1 ns slew: 0.6 ns between the thresholds, a 0.75 ns rising ramp (span
    // 0.8) and a 1.5 ns falling one (span 0.4); 0.3 ns measured is 0.5 ns.
    assert!(near(t.ramp_rise(1.0), 0.75) && near(t.ramp_fall(1.0), 1.5) && near(t.transition(0.3), 0.5), "{t:?}");
}

#[test]
fn comb_point_takes_each_edge_and_the_derate() {
    // da, db: delays after the input's rise and fall; sa, sb: times between the
    // slew thresholds (s).
    // Printed at fine resolution: whole picoseconds and the fraction left
    // (100.25 ps, 200.5 ps, 30.125 ps, 60.0625 ps).
    let line = "RES pt=0 da_wps=100 da_fps=0.25 db_wps=200 db_fps=0.5 sa_wps=30 sa_fps=0.125 sb_wps=60 sb_fps=0.0625";
    let r = crate::sim::ngspice::parse_results(line, "t").unwrap().remove(0);
    let near = |a: f64, b: f64| (a - b).abs() < 1e-12;
    let (da, db, sa, sb) = (0.10025, 0.2005, 0.030125, 0.0600625);
    for (h, d) in [(kit_header(), 1.0), (asym_header(), 0.6)] {
        let th = Thresholds::new(&h, 1.8).unwrap();
        // A positive-unate arc: the input's rise gives the output's rise.
        let p = comb_point(&r, &th, (0.1, 0.01), Edge::Rise, "t").unwrap();
        assert!(near(p.cell_rise, da) && near(p.cell_fall, db), "{p:?}");
        assert!(near(p.rise_transition, sa / d) && near(p.fall_transition, sb / d), "{p:?}");
        // A negative-unate arc: the input's rise gives the output's fall.
        let p = comb_point(&r, &th, (0.1, 0.01), Edge::Fall, "t").unwrap();
        assert!(near(p.cell_rise, db) && near(p.cell_fall, da), "{p:?}");
        assert!(near(p.rise_transition, sb / d) && near(p.fall_transition, sa / d), "{p:?}");
    }
    // The plain six-digit fields the decks printed before are not read, and a
    // failed measurement (an empty field) is an error naming it.
    let th = Thresholds::new(&kit_header(), 1.8).unwrap();
    let plain = crate::sim::ngspice::parse_results("RES pt=0 da=1e-10 db=2e-10 sa=3e-11 sb=6e-11", "t").unwrap().remove(0);
    assert!(comb_point(&plain, &th, (0.1, 0.01), Edge::Rise, "t").unwrap_err().contains("da_wps missing"));
    let failed = crate::sim::ngspice::parse_results(&line.replace("db_fps=0.5", "db_fps="), "t").unwrap().remove(0);
    assert!(comb_point(&failed, &th, (0.1, 0.01), Edge::Rise, "t").unwrap_err().contains("db_fps failed"));
}

fn settle_rec(settle: f64, sa_ps: f64, sb_ps: f64) -> Record {
    let f = |x: f64| format!("{} {}", x.floor(), x - x.floor());
    let (a, b) = (f(sa_ps), f(sb_ps));
    let (a, b): (Vec<&str>, Vec<&str>) = (a.split(' ').collect(), b.split(' ').collect());
    let line = format!("RES pt=0 settle={settle:e} sa_wps={} sa_fps={} sb_wps={} sb_fps={}", a[0], a[1], b[0], b[1]);
    crate::sim::ngspice::parse_results(&line, "t").unwrap().remove(0)
}

#[test]
fn settle_rule_limits_both_orders() {
    // SETTLE_COUNT (3) times the slower output transition: 3 x 400.5 ps =
    // 1.2015 ns; the slower one first or second.
    assert_eq!(SETTLE_COUNT, 3.0);
    for (sa, sb) in [(400.5, 100.25), (100.25, 400.5)] {
        assert!(check_settle(&settle_rec(1.2015e-9, sa, sb), "t").is_ok(), "{sa} {sb}");
        assert!(check_settle(&settle_rec(1.2015e-9 * (1.0 + 1e-9), sa, sb), "t").is_ok());
        let e = check_settle(&settle_rec(1.2015e-9 * (1.0 - 1e-6), sa, sb), "t").unwrap_err();
        assert!(e.contains("settle time") && e.contains("0.4005 ns"), "{e}");
    }
    // A falling output's transition printed as a negative time counts by its size.
    assert!(check_settle(&settle_rec(1.2e-9, 100.0, -401.0), "t").is_err());
    // The settle time or a transition missing or failed is an error.
    let r = crate::sim::ngspice::parse_results("RES pt=0 sa_wps=1 sa_fps=0 sb_wps=1 sb_fps=0", "t").unwrap().remove(0);
    assert!(check_settle(&r, "t").unwrap_err().contains("settle missing"));
    let r = crate::sim::ngspice::parse_results("RES pt=0 settle=1e-9 sa_wps= sa_fps= sb_wps=1 sb_fps=0", "t").unwrap().remove(0);
    assert!(check_settle(&r, "t").unwrap_err().contains("sa_wps failed"));
}

#[test]
fn step_rule_reads_fine_and_plain_transitions() {
    // The combinational decks print sa/sb fine, the flop decks plainly: both
    // count. Fastest output 20.5 ps (fine): f x 20.5 ps allowed.
    let spec = Spec::default_spec();
    let th = Thresholds::new(&kit_header(), 1.8).unwrap();
    let f = spec.sample.max_step_fraction;
    let fine = |step: f64| {
        let line = format!("RES pt=0 step={step:e} rr=1e-10 rf=1e-10 sa_wps=20 sa_fps=0.5 sb_wps=50 sb_fps=0");
        check_step(&crate::sim::ngspice::parse_results(&line, "t").unwrap().remove(0), &spec, &th, "t").is_ok()
    };
    assert!(fine(f * 20.5e-12 * 1.01) && !fine(f * 20.5e-12 * 1.0102));
    // A fine field whose fraction is missing is an error, not the plain value.
    let line = format!("RES pt=0 step={:e} rr=1e-10 rf=1e-10 sa_wps=20 sa=2.05e-11 sb=5e-11", f * 20.5e-12);
    assert!(check_step(&crate::sim::ngspice::parse_results(&line, "t").unwrap().remove(0), &spec, &th, "t").unwrap_err().contains("sa_fps missing"));
}

/// A flop deck's point record, its times at fine resolution (whole
/// picoseconds and the fraction, s), as the decks print them.
const FLOP_LINE: &str = "RES pt=0 att=2 step=1.57403E-12 rr=8.85548E-11 rf=8.85548E-11 v2=5.02762E-09 v3=1.8 vl=-1.505E-07 \
tc2_wps=8421 tc2_fps=0.3874 tc3_wps=16598 tc3_fps=0.4974 toa_wps=8629 toa_fps=0.262013 tob_wps=16780 tob_fps=0.0302641 \
da_wps=207 da_fps=0.874613 db_wps=181 db_fps=0.532864 sa_wps=43 sa_fps=0.675528 sb_wps=23 sb_fps=0.234209";

#[test]
fn flop_point_reads_each_time_at_fine_resolution() {
    let r = crate::sim::ngspice::parse_results(FLOP_LINE, "t").unwrap().remove(0);
    let near = |a: f64, b: f64| (a - b).abs() < 1e-12;
    for (h, d) in [(kit_header(), 1.0), (asym_header(), 0.6)] {
        let th = Thresholds::new(&h, 1.8).unwrap();
        let p = flop_point(&r, &th, (0.0531329, 0.00343455), "t").unwrap();
        // To the attosecond: the whole values of six digits would have been
        // 0.207875, 0.18153, 0.0436755 and 0.0232342 ns.
        assert!(near(p.cell_rise, 0.207874613) && near(p.cell_fall, 0.181532864), "{p:?}");
        assert!(near(p.rise_transition, 0.043675528 / d) && near(p.fall_transition, 0.023234209 / d), "{p:?}");
        assert_eq!((p.slew, p.load), (0.0531329, 0.00343455));
    }
    let th = Thresholds::new(&kit_header(), 1.8).unwrap();
    // A record with the whole values only is an error naming the key it lacks.
    let whole = crate::sim::ngspice::parse_results("RES pt=0 da=2.07875e-10 db=1.8153e-10 sa=4.36755e-11 sb=2.32342e-11", "t").unwrap().remove(0);
    assert!(flop_point(&whole, &th, (0.05, 0.003), "t").unwrap_err().contains("da_wps"));
    // A failed measurement is an error naming it.
    let failed = crate::sim::ngspice::parse_results(&FLOP_LINE.replace("db_wps=181 db_fps=0.532864", "db_wps= db_fps="), "t").unwrap().remove(0);
    let e = flop_point(&failed, &th, (0.05, 0.003), "cellX").unwrap_err();
    assert!(e.contains("cellX") && e.contains("db_wps") && e.contains("failed"), "{e}");
    // A transition that is not positive is an error.
    let neg = crate::sim::ngspice::parse_results(&FLOP_LINE.replace("sb_wps=23 sb_fps=0.234209", "sb_wps=-24 sb_fps=0.765791"), "t").unwrap().remove(0);
    assert!(flop_point(&neg, &th, (0.05, 0.003), "t").unwrap_err().contains("non-positive"));
}

/// The step rule on a flop record reads its transitions at fine resolution:
/// fastest 23.234209 ps at fraction f, with the 1% margin for the printed step.
#[test]
fn step_rule_of_a_flop_record_reads_fine_transitions() {
    let spec = Spec::default_spec();
    let f = spec.sample.max_step_fraction;
    let fast = 23.234209e-12_f64.min(spec.sample.internal_edge_ns * 1e-9);
    let allowed = (f * fast).max(spec.sample.min_max_step_ns * 1e-9);
    let with_step = |step: f64| {
        let line = FLOP_LINE.replace("step=1.57403E-12", &format!("step={step:e}"));
        crate::sim::ngspice::parse_results(&line, "t").unwrap().remove(0)
    };
    let edge = spec.sample.internal_edge_ns;
    assert!(check_step_fine(&with_step(allowed * 1.01), &spec, edge, "t").is_ok());
    assert!(check_step_fine(&with_step(allowed * 1.0102), &spec, edge, "t").is_err());
    // The whole keys are not read: a record without the fine ones fails.
    let whole = crate::sim::ngspice::parse_results("RES pt=0 step=1e-12 rr=1e-10 rf=1e-10 sa=4e-11 sb=2e-11", "t").unwrap().remove(0);
    assert!(check_step_fine(&whole, &spec, edge, "t").unwrap_err().contains("sa_wps"));
}

#[test]
fn flop_crossings_measure_each_crossing_twice() {
    let th = Thresholds::new(&asym_header(), 1.8).unwrap();
    let ramp = flop_crossings(&th, false);
    let gate = flop_crossings(&th, true);
    // Clock 45%, Q rise 48% (10%, 90%), Q fall 52% (70%, 30%).
    for want in [
        "      meas tran tc2_c when v(clk)=0.810000 rise=2",
        "      set tc2_r = \"$&tc2_c\"",
        "      meas tran tc2_o trig at=$tc2_r targ v(clk) val=0.810000 rise=2",
        "      let tc2 = $tc2_r + tc2_o",
        "      meas tran tc3_c when v(clk)=0.810000 rise=3",
        "      meas tran toa_c when v(out)=0.864000 rise=1 td=$te2",
        "      meas tran ta1_o trig at=$ta1_r targ v(out) val=0.180000 rise=1 td=$te2",
        "      meas tran ta2_c when v(out)=1.620000 rise=1 td=$te2",
        "      meas tran tob_c when v(out)=0.936000 fall=1 td=$te3",
        "      meas tran tb1_c when v(out)=1.260000 fall=1 td=$te3",
        "      let tb2 = $tb2_r + tb2_o",
    ] {
        assert!(ramp.lines().any(|l| l == want), "{want:?} not in:\n{ramp}");
        assert!(gate.lines().any(|l| l == want), "{want:?} not in:\n{gate}");
    }
    assert!(!ramp.contains("p21") && gate.contains("      meas tran p32_c when v(clk)=1.620000 rise=3"), "{gate}");
    let (lets, echo) = flop_fine_echo(false);
    assert!(lets.lines().any(|l| l == "      let db_f = db*1e12 - db_w"), "{lets}");
    assert!(echo.contains("da_wps=$&da_w da_fps=$&da_f") && echo.contains("tob_wps=$&tob_w") && !echo.contains("pr2"), "{echo}");
    assert!(flop_fine_echo(true).1.contains("pr3_wps=$&pr3_w pr3_fps=$&pr3_f"));
}

/// Asserts that every `trig` of a deck `d` is the second half of a crossing
/// measured at full precision (`meas tran NAME_o trig at=$NAME_r targ ...`
/// after `meas tran NAME_c when ...`), never a delay or a time measured as one
/// `meas` over a difference (seven significant digits of it: 1 fs steps from
/// 1 ns).
pub(super) fn assert_no_bare_trig(d: &str, what: &str) {
    for l in d.lines().filter(|l| l.contains(" trig ")) {
        let name = l.split_whitespace().nth(2).unwrap_or("");
        let base = name.strip_suffix("_o").unwrap_or_else(|| panic!("{what}: a trig/targ measurement that is not a crossing's offset: {l:?}"));
        assert!(l.contains(&format!(" trig at=${base}_r targ ")), "{what}: {l:?}");
        assert!(d.contains(&format!("meas tran {base}_c when ")), "{what}: no crossing {base}_c before {l:?}");
    }
}

#[test]
fn comb_edge_measures_difference_fine_crossings_at_each_edges_thresholds() {
    let th = Thresholds::new(&asym_header(), 1.8).unwrap();
    let ind = "      ";
    let fc = |n: &str, node: &str, lv: &str, w: &str, td: &str| crate::sim::ngspice::fine_crossing(n, node, lv, w, 1, Some(td), ind);
    // The input's rise (45%), the output rising after it: 48%, then 10% and 90%.
    let a = comb_edge_measures(&th, Edge::Rise, Edge::Rise, "$tr0", false);
    for want in [
        fc("tinr", "v(in)", "0.810000", "rise", "$tr0"),
        fc("toa", "v(out)", "0.864000", "rise", "$tr0"),
        fc("ta1", "v(out)", "0.180000", "rise", "$tr0"),
        fc("ta2", "v(out)", "1.620000", "rise", "$tr0"),
        format!("{ind}let da = toa - tinr\n{ind}let sa = ta2 - ta1\n"),
        format!("{ind}let tinr_w = floor(tinr*1e12)\n{ind}let tinr_f = tinr*1e12 - tinr_w"),
        format!("{ind}let da_w = floor(da*1e12)\n{ind}let da_f = da*1e12 - da_w"),
        format!("{ind}let sa_w = floor(sa*1e12)\n{ind}let sa_f = sa*1e12 - sa_w"),
    ] {
        assert!(a.contains(&want), "{want:?} not in\n{a}");
    }
    assert!(!a.contains("tpa") && !a.contains("let pr"), "{a}");
    assert_no_bare_trig(&a, "input rise");
    // The input's fall (55%), the output falling: 52%, then 70% and 30%; with
    // the pin's own crossings (70%, 30%) and their difference pf.
    let b = comb_edge_measures(&th, Edge::Fall, Edge::Fall, "$tmm", true);
    for want in [
        fc("tinf", "v(in)", "0.990000", "fall", "$tmm"),
        fc("tob", "v(out)", "0.936000", "fall", "$tmm"),
        fc("tb1", "v(out)", "1.260000", "fall", "$tmm"),
        fc("tb2", "v(out)", "0.540000", "fall", "$tmm"),
        fc("tpb1", "v(in)", "1.260000", "fall", "$tmm"),
        fc("tpb2", "v(in)", "0.540000", "fall", "$tmm"),
        format!("{ind}let db = tob - tinf\n{ind}let sb = tb2 - tb1\n{ind}let pf = tpb2 - tpb1\n"),
        format!("{ind}let pf_w = floor(pf*1e12)\n{ind}let pf_f = pf*1e12 - pf_w"),
    ] {
        assert!(b.contains(&want), "{want:?} not in\n{b}");
    }
    assert_no_bare_trig(&b, "input fall");
    // An inverting arc: after the input's rise the output falls (its own
    // thresholds), the pin's crossings are the rise's (10%, 90%).
    let c = comb_edge_measures(&th, Edge::Rise, Edge::Fall, "$tmm", true);
    for want in [
        fc("tinr", "v(in)", "0.810000", "rise", "$tmm"),
        fc("toa", "v(out)", "0.936000", "fall", "$tmm"),
        fc("ta1", "v(out)", "1.260000", "fall", "$tmm"),
        fc("ta2", "v(out)", "0.540000", "fall", "$tmm"),
        fc("tpa1", "v(in)", "0.180000", "rise", "$tmm"),
        fc("tpa2", "v(in)", "1.620000", "rise", "$tmm"),
        format!("{ind}let pr = tpa2 - tpa1\n"),
    ] {
        assert!(c.contains(&want), "{want:?} not in\n{c}");
    }
}

/// An output that never crosses after the input's rise: the log lines of the
/// failed crossings and of the differences and splits made from them (as
/// ngspice-45 printed them for these lines on a small RC deck whose output
/// never fell) pass the log check, a real error beside them does not, and the
/// point reader reports the delay as a failed measurement naming it.
#[test]
fn a_failed_output_crossing_is_a_failed_delay_naming_it() {
    use crate::sim::ngspice::{check_log, parse_results};
    let th = Thresholds::new(&kit_header(), 1.8).unwrap();
    let deck = format!("* t\n.control\n{}\n.endc\n", comb_edge_measures(&th, Edge::Rise, Edge::Fall, "$tr0", false));
    let log = "Circuit: * t\n\
No. of Data Rows : 3014\n\
tinr_c              =  1.050000e-09\n\
tinr_o              =  0.000000e+00 targ=  1.050000e-09 trig=  1.050000e-09\n\
Error: measure  toa_c  when(WHEN) : out of interval\n\
 meas tran toa_c when v(out)=0.900000 fall=1 td=5E-10 failed!\n\
Error: &toa_c: no such variable.\n\
Error: measure  toa_o  trig(TRIG) : bad syntax. equal sign missing ?\n\
 meas tran toa_o trig at= targ v(out) val=0.900000 fall=1 td=5E-10 failed!\n\
PPerror: syntax error in line segment\n\
    + toa_o\n\
near\n\
      toa_o\n\
Error: RHS \" + toa_o\" invalid\n\
Error: measure  ta1_c  when(WHEN) : out of interval\n\
 meas tran ta1_c when v(out)=1.440000 fall=1 td=5E-10 failed!\n\
Error: &ta1_c: no such variable.\n\
Error: measure  ta1_o  trig(TRIG) : bad syntax. equal sign missing ?\n\
 meas tran ta1_o trig at= targ v(out) val=1.440000 fall=1 td=5E-10 failed!\n\
PPerror: syntax error in line segment\n\
    + ta1_o\n\
near\n\
      ta1_o\n\
Error: RHS \" + ta1_o\" invalid\n\
Error: measure  ta2_c  when(WHEN) : out of interval\n\
 meas tran ta2_c when v(out)=0.360000 fall=1 td=5E-10 failed!\n\
Error: &ta2_c: no such variable.\n\
Error: measure  ta2_o  trig(TRIG) : bad syntax. equal sign missing ?\n\
 meas tran ta2_o trig at= targ v(out) val=0.360000 fall=1 td=5E-10 failed!\n\
PPerror: syntax error in line segment\n\
    + ta2_o\n\
near\n\
      ta2_o\n\
Error: RHS \" + ta2_o\" invalid\n\
Warning from checkvalid: vector toa is not available or has zero length.\n\
Error: RHS \"toa - tinr\" invalid\n\
Warning from checkvalid: vector ta2 is not available or has zero length.\n\
Error: RHS \"ta2 - ta1\" invalid\n\
Warning from checkvalid: vector da is not available or has zero length.\n\
Error: RHS \"floor(da*1e12)\" invalid\n\
Warning from checkvalid: vector da is not available or has zero length.\n\
Error: RHS \"da*1e12 - da_w\" invalid\n\
Warning from checkvalid: vector sa is not available or has zero length.\n\
Error: RHS \"floor(sa*1e12)\" invalid\n\
Warning from checkvalid: vector sa is not available or has zero length.\n\
Error: RHS \"sa*1e12 - sa_w\" invalid\n\
Error: &da_w: no such variable.\n\
Error: &da_f: no such variable.\n\
Error: &sa_w: no such variable.\n\
Error: &sa_f: no such variable.\n\
ngspice-45 done\n\
";
    check_log(log, &deck, "d.sp").unwrap();
    let e = check_log(&log.replace("ngspice-45 done", "Error: no such vector tinr\nngspice-45 done"), &deck, "d.sp").unwrap_err();
    assert!(e.contains("no such vector tinr"), "{e}");
    // The results line it wrote, with the fall's values beside it.
    let r = parse_results("RES pt=0 tinr_wps=1050 tinr_fps=0 da_wps= da_fps= sa_wps= sa_fps= db_wps=20 db_fps=0.5 sb_wps=30 sb_fps=0.25", "t").unwrap().remove(0);
    let e = comb_point(&r, &th, (0.1, 0.01), Edge::Fall, "c A->X").unwrap_err();
    assert!(e.contains("c A->X") && e.contains("measurement da_wps failed"), "{e}");
}

fn rec(step: f64, sa: f64) -> Record {
    // Times in s, as the decks print them.
    let line = format!("RES pt=0 step={step} rr=1e-10 rf=1e-10 sa={sa} sb=5e-11");
    crate::sim::ngspice::parse_results(&line, "t").unwrap().remove(0)
}

#[test]
fn step_rule_limits() {
    let spec = Spec::default_spec();
    let th = Thresholds::new(&kit_header(), 1.8).unwrap();
    let (f, floor) = (spec.sample.max_step_fraction, spec.sample.min_max_step_ns);
    // Fastest edge 20 ps: f x 20 ps allowed, with 1% for the printed step.
    let at = |x: f64| format!("{:e}", x * 1e-9);
    let ok = |step: f64, sa: f64| check_step(&rec(step, sa), &spec, &th, "t").is_ok();
    assert!(ok(f * 20e-12, 2e-11));
    assert!(ok(f * 20e-12 * 1.01, 2e-11));
    assert!(!ok(f * 20e-12 * 1.0102, 2e-11));
    // Floor at min_max_step_ns when edges are faster.
    assert!(f * 1e-13 < floor * 1e-9);
    assert!(ok(floor * 1e-9, 1e-13));
    assert!(!ok(floor * 1e-9 * 1.0102, 1e-13));
    // The internal edge counts as an edge: with every edge simulated slower
    // (1 ns), f x internal_edge_ns is allowed, and no more.
    let edge = spec.sample.internal_edge_ns;
    assert!(edge < 1.0);
    let slow = |step: f64| {
        let line = format!("RES pt=0 step={step:e} rr=1e-9 rf=1e-9 sa=1e-9 sb=1e-9");
        check_step(&crate::sim::ngspice::parse_results(&line, "t").unwrap().remove(0), &spec, &th, "t").is_ok()
    };
    assert!(slow(f * edge * 1e-9 * 1.01));
    assert!(!slow(f * edge * 1e-9 * 1.0102));
    // A failed transition measurement is an error.
    let r = crate::sim::ngspice::parse_results(&format!("RES pt=0 step={} rr=1e-10 rf=1e-10 sa= sb=5e-11", at(floor)), "t").unwrap().remove(0);
    assert!(check_step(&r, &spec, &th, "t").is_err());
}

#[test]
fn step_rule_counts_the_faster_input_ramp() {
    let mut spec = Spec::default_spec();
    spec.sample.max_step_fraction = 0.075;
    spec.sample.internal_edge_ns = 0.05;
    spec.sample.min_max_step_ns = 0.00025;
    // header_ps_ff at 0.04 ns: the rising ramp lasts 0.04 * 0.6 / 0.8 = 0.03 ns,
    // the falling one 0.04 * 0.6 / 0.4 = 0.06 ns (the deck's rr and rf).
    let th = Thresholds::new(&asym_header(), 1.8).unwrap();
    let (_, cols) = point_vectors(&spec, &th, &[(0.04, 0.01)], false);
    assert!((cols[3][0] - 0.03).abs() < 1e-12 && (cols[4][0] - 0.06).abs() < 1e-12, "rr {:?} rf {:?}", cols[3], cols[4]);
    // Outputs slow (1 ns): the faster ramp, 0.03 ns, sets the rule: 0.075 x
    // 0.03 = 2.25 ps, with 1% for the printed step; the slower one (0.06 ns)
    // or the internal edge (0.05 ns) would allow 4.5 or 3.75 ps.
    for (rr, rf) in [(cols[3][0], cols[4][0]), (cols[4][0], cols[3][0])] {
        let ok = |step: f64| {
            let line = format!("RES pt=0 step={step:e} rr={:e} rf={:e} sa=1e-9 sb=1e-9", rr * 1e-9, rf * 1e-9);
            check_step(&crate::sim::ngspice::parse_results(&line, "t").unwrap().remove(0), &spec, &th, "t").is_ok()
        };
        assert!(ok(2.25e-12 * 1.01), "rr {rr} rf {rf}");
        assert!(!ok(2.25e-12 * 1.0102), "rr {rr} rf {rf}");
    }
}

#[test]
fn cap_runs_take_their_own_fraction_of_the_faster_ramp() {
    let spec = Spec::default_spec();
    let th = Thresholds::new(&kit_header(), 1.8).unwrap();
    let cell = spec.cell("sky130_fd_sc_hd__a2bb2o_1").unwrap();
    let r = th.ramp_rise(cap_slew(cell)).min(th.ramp_fall(cap_slew(cell)));
    let w = cap_window(&spec, &th, cell);
    assert!((w.step - (spec.sample.cap_step_fraction * r).max(spec.sample.min_max_step_ns)).abs() < 1e-15);
    // Not characterization's fraction: halving that leaves it; halving its own halves it.
    let mut other = spec.clone();
    other.sample.max_step_fraction *= 0.5;
    assert_eq!(cap_window(&other, &th, cell).step, w.step);
    other.sample.cap_step_fraction *= 0.5;
    let half = cap_window(&other, &th, cell).step;
    assert!(half < w.step && (half - (0.5 * spec.sample.cap_step_fraction * r).max(spec.sample.min_max_step_ns)).abs() < 1e-15);
    // Rise and fall ramps that differ (header_ps_ff), on a cell whose least
    // slew is 0.04 ns and second-least load 0.005 pF: ramps 0.03 ns (rise) and
    // 0.06 ns (fall); settle 1 + 2 * 0.06 + 30 * 0.005 = 1.27 ns; the history
    // fall at 0.2 ns, the measured rise at 0.2 + 0.06 + 1.27 = 1.53 ns, the
    // measured fall at 1.53 + 0.03 + 1.27 = 2.83 ns, the run stops at 2.83 +
    // 0.06 + 1.27 + 0.05 = 4.21 ns; the step is 0.01 of the faster ramp, 0.3 ps.
    let mut s = spec.clone();
    s.sample.cap_step_fraction = 0.01;
    s.sample.min_max_step_ns = 0.00025;
    let mut c = cell.clone();
    c.slews_ns = vec![0.1, 0.04, 0.5];
    c.loads_pf = vec![0.01, 0.001, 0.005];
    let w = cap_window(&s, &Thresholds::new(&asym_header(), 1.8).unwrap(), &c);
    let near = |a: f64, b: f64| (a - b).abs() < 1e-12;
    assert!(near(w.t0, 0.2) && near(w.t1, 1.53) && near(w.t2, 2.83) && near(w.tstop, 4.21) && near(w.step, 0.0003), "{} {} {} {} {}", w.t0, w.t1, w.t2, w.tstop, w.step);
}

#[test]
fn load_major_orders_by_load_then_slew() {
    let g = vec![(0.1, 0.01), (0.1, 0.02), (0.2, 0.01), (0.2, 0.02), (0.3, 0.01)];
    let o = load_major(&g);
    assert_eq!(o, vec![0, 2, 4, 1, 3]);
    let run: Vec<(f64, f64)> = o.iter().map(|&i| g[i]).collect();
    assert_eq!(new_columns(&run), vec![1.0, 0.0, 0.0, 1.0, 0.0]);
    // Given in another order, the same points run in the same order.
    let rev: Vec<(f64, f64)> = g.iter().rev().cloned().collect();
    let run2: Vec<(f64, f64)> = load_major(&rev).iter().map(|&i| rev[i]).collect();
    assert_eq!(run, run2);
    // One point, one column; no points, none.
    assert_eq!(new_columns(&[(0.1, 0.01)]), vec![1.0]);
    assert!(load_major(&[]).is_empty() && new_columns(&[]).is_empty());
}

#[test]
fn unorder_puts_values_back_in_the_jobs_order() {
    let g = vec![(0.1, 0.01), (0.1, 0.02), (0.2, 0.01), (0.2, 0.02)];
    let o = load_major(&g);
    let run: Vec<(f64, f64)> = o.iter().map(|&i| g[i]).collect();
    assert_eq!(unorder(&o, run).unwrap(), g);
    // A value short, an index twice, an index out of range: errors.
    assert!(unorder(&o, vec![1, 2, 3]).is_err());
    assert!(unorder(&[0, 0], vec![1, 2]).unwrap_err().contains("twice"));
    assert!(unorder(&[0, 2], vec![1, 2]).unwrap_err().contains("out of range"));
}

#[test]
fn ahead_step_takes_the_faster_of_ramps_and_estimate() {
    let (f, floor) = (0.1, 0.00025);
    // Estimate slower than the ramps: the faster ramp sets it, in both orders.
    assert!((ahead_step_ns(f, floor, &[0.05, 0.04], 0.2) - AHEAD_SHARE * f * 0.04).abs() < 1e-15);
    assert!((ahead_step_ns(f, floor, &[0.04, 0.05], 0.2) - AHEAD_SHARE * f * 0.04).abs() < 1e-15);
    // Estimate faster: it sets the step.
    assert!((ahead_step_ns(f, floor, &[0.05, 0.04], 0.03) - AHEAD_SHARE * f * 0.03).abs() < 1e-15);
    // Below the floor: the floor.
    assert_eq!(ahead_step_ns(f, floor, &[0.05, 0.04], 0.001), floor);
    // The formula's guess for a session's first point.
    assert!((first_step_ns(f, floor, &[0.05, 0.04], 0.001) - f * 0.025).abs() < 1e-15);
}

#[test]
fn point_vectors_mark_columns_in_the_order_given() {
    let spec = Spec::default_spec();
    let th = Thresholds::new(&kit_header(), 1.8).unwrap();
    let pts = [(0.1, 0.01), (0.2, 0.01), (0.1, 0.02)];
    for flop in [false, true] {
        let (lines, cols) = point_vectors(&spec, &th, &pts, flop);
        assert_eq!(cols[2], vec![1.0, 0.0, 1.0]);
        let nc = lines.iter().find(|l| l.starts_with("compose newcol ")).unwrap();
        assert_eq!(nc, &crate::sim::ngspice::compose("newcol", &[1.0, 0.0, 1.0]));
        let ld = lines.iter().find(|l| l.starts_with("compose load ")).unwrap();
        assert_eq!(ld, &crate::sim::ngspice::compose("load", &[0.01e-12, 0.01e-12, 0.02e-12]));
        // The last column is the formula's first step, the one before it the stop time.
        let n = cols.len();
        let edges = [th.ramp_rise(0.1), th.ramp_fall(0.1), spec.sample.internal_edge_ns];
        assert_eq!(cols[n - 1][0], first_step_ns(spec.sample.max_step_fraction, spec.sample.min_max_step_ns, &edges, 0.01));
        assert!(cols[n - 2][0] > 1.0);
    }
}

#[test]
fn point_vectors_time_each_edge_by_its_own_ramp() {
    let mut spec = Spec::default_spec();
    spec.sample.max_step_fraction = 0.075;
    spec.sample.internal_edge_ns = 0.05;
    spec.sample.min_max_step_ns = 0.00025;
    let th = Thresholds::new(&asym_header(), 1.8).unwrap();
    let near = |a: &[f64], b: &[f64]| a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() < 1e-12);
    // header_ps_ff, (0.2 ns, 0.01 pF): rise ramp 0.15 ns, fall 0.3 ns; settle 1
    // + 2 * 0.3 + 0.3 = 1.9 ns; first step 0.075 x the internal edge 0.05 ns
    // (faster than the ramps and 0.02 + 5 x 0.01 ns).
    // With the history edge first: the input falls at 0.2 (ramp 0.3 ns, to
    // 0.5 ns), rises at 0.5 + 1.9 = 2.4 (to 2.55), falls at 2.55 + 1.9 = 4.45
    // (to 4.75); the end at 4.75 + 1.9 = 6.65, the stop 0.05 ns later.
    let (_, c) = point_vectors(&spec, &th, &[(0.2, 0.01)], false);
    let want = [0.2, 0.01, 1.0, 0.15, 0.3, 1.9, 0.5, 2.4, 2.55, 4.45, 4.75, 6.65, 6.7, 0.00375];
    assert!(near(&c.iter().map(|x| x[0]).collect::<Vec<_>>(), &want), "{c:?}");
    // A flop at (0.2 ns, 0.01 pF): settle max(1.9, 4) = 4 ns, period 0.15 + 4
    // + 0.3 + 4 = 8.45 ns, data at 0.2 + 0.15 + 4 + 0.3 + 0.2 = 4.85 ns; at
    // (1.0 ns, 0.05 pF): ramps 0.75 and 1.5 ns, settle 1 + 3 + 1.5 = 5.5 ns,
    // period 13.25 ns, data at 8.15 ns, end 0.2 + 2 x 13.25 + 0.75 + 5.5.
    let (_, c) = point_vectors(&spec, &th, &[(0.2, 0.01), (1.0, 0.05)], true);
    let row = |k: usize| c.iter().map(|x| x[k]).collect::<Vec<_>>();
    assert!(near(&row(0), &[0.2, 0.01, 1.0, 0.15, 0.3, 4.0, 8.45, 16.9, 4.85, 8.65, 17.1, 21.25, 21.3, 0.00375]), "{:?}", row(0));
    assert!(near(&row(1), &[1.0, 0.05, 1.0, 0.75, 1.5, 5.5, 13.25, 26.5, 8.15, 13.45, 26.7, 32.95, 33.0, 0.00375]), "{:?}", row(1));
}

#[test]
fn record_must_name_the_point_run_there() {
    let r = crate::sim::ngspice::parse_results("RES pt=0 slew=2.30506e-11 load=1.30547e-15", "t").unwrap().remove(0);
    assert!(check_record_point(&r, (0.0230506, 0.00130547), "t").is_ok());
    // Another point of the grid (the mapping gone wrong), either axis.
    assert!(check_record_point(&r, (0.0531329, 0.00130547), "t").unwrap_err().contains("the point run there"));
    assert!(check_record_point(&r, (0.0230506, 0.00340849), "t").is_err());
    // A record without the keys.
    let r = crate::sim::ngspice::parse_results("RES pt=0 load=1.30547e-15", "t").unwrap().remove(0);
    assert!(check_record_point(&r, (0.0230506, 0.00130547), "t").is_err());
}

#[test]
fn assemble_sums_points_and_runs_by_session_kind() {
    let a = run(0, [1.0, 5.0, 3.0, 2.0], TimingSense::PositiveUnate);
    let b = run(1, [2.0, 4.0, 3.5, 1.0], TimingSense::PositiveUnate);
    let outs = vec![
        JobOut::Run(a, SESSION_KINDS[0], Attempts { points: 4, runs: 5 }, GateOut::default()),
        JobOut::Run(b, SESSION_KINDS[0], Attempts { points: 4, runs: 4 }, GateOut::default()),
        JobOut::Caps(vec![], Attempts { points: 3, runs: 3 }, 0.0004),
    ];
    let c = assemble(outs).unwrap();
    let comb = c.attempts[SESSION_KINDS[0]];
    assert_eq!((comb.points, comb.runs, comb.repeats()), (8, 9, 1));
    assert_eq!(c.attempts[SESSION_KINDS[2]].repeats(), 0);
    assert!(!c.attempts.contains_key(SESSION_KINDS[1]));
    assert_eq!(c.runs.len(), 2);
}

#[test]
fn rail_limits() {
    assert!(at_rail(1.711, true, 1.8) && !at_rail(1.709, true, 1.8));
    assert!(at_rail(0.089, false, 1.8) && !at_rail(0.091, false, 1.8));
}

#[test]
fn chunking_keeps_order_and_points() {
    let spec = Spec::default_spec();
    let cell = spec.cell("sky130_fd_sc_hd__clkbuf_4").unwrap();
    let jobs = arc_jobs(cell, Path::new("x"), Path::new("m"), &grid(cell), None).unwrap();
    assert_eq!(jobs.len(), 1);
    let c = chunk(jobs, 8);
    assert_eq!(c.len(), 7);
    let all: Vec<(f64, f64)> = c.iter().flat_map(|j| j.points.clone()).collect();
    assert_eq!(all, grid(cell));
}

/// A header with the kit's values (50% delay, 20/80 slew, derate 1.0, ns/pF).
pub(crate) fn kit_header() -> LibHeader {
    crate::formats::liberty::test_data::header_ns_pf()
}

/// A header whose rise and fall values differ (input 45/55%, output 48/52%,
/// rise slew 10/90, fall slew 30/70, derate 0.6).
pub(crate) fn asym_header() -> LibHeader {
    crate::formats::liberty::test_data::header_ps_ff()
}

fn and3() -> CellSpec {
    CellSpec {
        name: "and3_t".into(),
        clock: None,
        next_state: None,
        inputs: vec!["A".into(), "B".into(), "C".into()],
        outputs: vec!["X".into()],
        functions: [("X".to_string(), "(A&B&C)".to_string())].into_iter().collect(),
        slews_ns: vec![0.01, 0.1, 1.0],
        loads_pf: vec![0.001, 0.01, 0.1],
        unseen: vec![],
    }
}

#[test]
fn cap_levels_hold_each_rows_side_state() {
    // The only sensitizing state of an AND input holds the other two high.
    let levels = cap_levels(&and3(), 1.8).unwrap();
    assert_eq!(levels[0], (vec![0.0, 1.8, 1.8], vec![1.8, 1.8, 1.8]));
    assert_eq!(levels[2], (vec![1.8, 1.8, 0.0], vec![1.8, 1.8, 1.8]));
}

#[test]
fn missing_side_level_is_an_error_naming_cell_arc_and_pin() {
    // Row B's side state lacks pin C: that is an error, never a level of 0.
    let cell = and3();
    let full = |pin: &str| cap_side(&cell, pin).unwrap();
    let mut b = full("B");
    b.remove("C");
    let e = levels_at_sides(&cell, &[full("A"), b, full("C")], 1.8).unwrap_err();
    assert!(e.contains("and3_t") && e.contains("B->X") && e.contains("pin C"), "{e}");
    // One side state short of the pins is an error too.
    assert!(levels_at_sides(&cell, &[full("A"), full("B")], 1.8).is_err());
}

/// A one-cell netlist file for the deck builders (they read its ports).
fn unit_netlist(tag: &str, cell: &str, ports: &str) -> std::path::PathBuf {
    let d = std::env::temp_dir().join(format!("eclat_char_unit_{tag}_{}", std::process::id()));
    std::fs::create_dir_all(&d).unwrap();
    let p = d.join(format!("{cell}.spice"));
    std::fs::write(&p, format!(".subckt {cell} {ports}\n.ends\n")).unwrap();
    p
}

/// The vectors of a deck's `compose NAME values ...` lines.
fn deck_vectors(deck: &str) -> BTreeMap<String, Vec<f64>> {
    deck.lines()
        .filter_map(|l| l.trim().strip_prefix("compose "))
        .map(|rest| {
            let mut w = rest.split_whitespace();
            let name = w.next().unwrap().to_string();
            assert_eq!(w.next(), Some("values"));
            (name, w.map(|x| x.parse::<f64>().unwrap()).collect())
        })
        .collect()
}

/// The (s, V) points of the first `alter @{src}[pwl] = [ ... ]` line of
/// `deck` for point `k`: a token `$name` is the set variable the loop loads
/// from the vector `vec` of `names` (pairs of set variable and vector), an
/// `n` suffix is ns.
fn deck_pwl(deck: &str, src: &str, k: usize, names: &[(&str, &str)]) -> Vec<(f64, f64)> {
    let vecs = deck_vectors(deck);
    let head = format!("alter @{src}[pwl] = [");
    let line = deck.lines().find(|l| l.trim().starts_with(&head)).unwrap_or_else(|| panic!("no PWL of {src}"));
    let inner = line.split_once("= [").unwrap().1.trim().strip_suffix(']').unwrap();
    let val = |t: &str| match t.strip_prefix('$') {
        Some(n) => vecs[names.iter().find(|(s, _)| *s == n).unwrap_or_else(|| panic!("set variable {n}")).1][k],
        None => match t.strip_suffix('n') {
            Some(x) => x.parse::<f64>().unwrap() * 1e-9,
            None => t.parse::<f64>().unwrap(),
        },
    };
    let toks: Vec<f64> = inner.split_whitespace().map(val).collect();
    toks.chunks(2).map(|c| (c[0], c[1])).collect()
}

#[test]
fn ramp_comb_deck_measures_each_edge_after_a_real_opposite_edge() {
    // The input sits high at DC (the measured rise's end level), falls at
    // 0.2 ns (the history edge), rises a settle time after that edge's end
    // and falls a settle time after the rise's end; every measurement of the
    // rise starts at its start (tr0), of the fall at its start (tf0).
    let mut spec = Spec::default_spec();
    spec.sample.max_step_fraction = 0.075;
    spec.sample.internal_edge_ns = 0.05;
    let th = Thresholds::new(&asym_header(), 1.8).unwrap();
    let cell = spec.cell("sky130_fd_sc_hd__clkbuf_4").unwrap().clone();
    let net = unit_netlist("ramp_comb", &cell.name, "A VGND VNB VPB VPWR X");
    let job = Job {
        cell: &cell,
        netlist: net,
        models: std::path::PathBuf::from("/m/models.spice"),
        kind: Kind::Comb { input: "A".into(), output: "X".into(), side: SideState::new(), expect: TimingSense::PositiveUnate },
        points: vec![(0.2, 0.01)],
        drive: None,
    };
    let (d, run_points, order) = comb_deck(&spec, &th, &job, "char.res").unwrap();
    assert_eq!((run_points, order), (vec![(0.2, 0.01)], vec![0]));
    assert!(d.contains("vin in 0 pwl(0 1.8 1n 1.8)") && !d.contains("{{"));
    let names = [("th1", "th1"), ("tr0", "trise"), ("tr1", "trise1"), ("tf0", "tfall"), ("tf1", "tfall1")];
    // header_ps_ff at 0.2 ns: rise ramp 0.15 ns, fall 0.3 ns, settle 1.9 ns
    // (see point_vectors_time_each_edge_by_its_own_ramp).
    let p = deck_pwl(&d, "vin", 0, &names);
    let want = [(0.0, 1.8), (0.2, 1.8), (0.5, 0.0), (2.4, 0.0), (2.55, 1.8), (4.45, 1.8), (4.75, 0.0)];
    assert_eq!(p.len(), want.len(), "{p:?}");
    for (g, w) in p.iter().zip(want) {
        assert!((g.0 - w.0 * 1e-9).abs() < 1e-15 && g.1 == w.1, "{p:?}");
    }
    for want in [
        "meas tran tinr_c when v(in)=0.810000 rise=1 td=$tr0",
        "meas tran tinf_c when v(in)=0.990000 fall=1 td=$tf0",
        "meas tran vd find v(out) at=0.2n",
        "meas tran v0 find v(out) at=$tr0",
        "meas tran vh find v(out) at=$tf0",
        "meas tran toa_c when v(out)=0.864000 rise=1 td=$tr0",
        "meas tran tob_o trig at=$tob_r targ v(out) val=0.936000 fall=1 td=$tf0",
        "meas tran ta2_c when v(out)=1.620000 rise=1 td=$tr0",
        "meas tran tb1_c when v(out)=1.260000 fall=1 td=$tf0",
        "let da = toa - tinr",
        "let db = tob - tinf",
        "let sa = ta2 - ta1",
        "let sb = tb2 - tb1",
        "settle=$ppw",
        "da_wps=$&da_w da_fps=$&da_f",
        "sb_wps=$&sb_w sb_fps=$&sb_f",
        "let da_f = da*1e12 - da_w",
    ] {
        assert!(d.contains(want), "{want:?} not in the deck");
    }
    // No time printed at six digits.
    for plain in [" da=$&", " db=$&", " sa=$&", " sb=$&", " tinr=$&", " tinf=$&"] {
        assert!(!d.contains(plain), "{plain:?} in the deck");
    }
    assert_no_bare_trig(&d, "ramp comb deck");
    // A flop job is not a combinational deck.
    let flop = Job { kind: Kind::Flop { clock: "CLK".into(), output: "Q".into() }, ..job };
    assert!(comb_deck(&spec, &th, &flop, "r").is_err());
}

#[test]
fn cap_deck_measures_each_ramp_after_a_real_opposite_ramp() {
    // Each pin's source sits at its level after the measured rise at DC
    // (the supply for the pin measured, the side level for the others),
    // ramps down at t0 (history), up at t1 and down at t2; the charges are
    // taken over the measured ramps only.
    let spec = Spec::default_spec();
    let th = Thresholds::new(&kit_header(), 1.8).unwrap();
    let cell = and3();
    let net = unit_netlist("cap", &cell.name, "A B C VGND VNB VPB VPWR X");
    let job = Job { cell: &cell, netlist: net, models: std::path::PathBuf::from("/m"), kind: Kind::Caps, points: vec![], drive: None };
    let d = cap_deck(&spec, &th, &job, "cap.res").unwrap();
    let w = cap_window(&spec, &th, &cell);
    let s = cap_slew(&cell);
    let (r1, r2) = (th.ramp_rise(s), th.ramp_fall(s));
    let n = |x: f64| crate::sim::ngspice::num(x * 1e-9);
    let want = format!(
        "alter @vp0[pwl] = [ 0 $b0 {} $b0 {} $a0 {} $a0 {} $b0 {} $b0 {} $a0 ]",
        n(w.t0),
        n(w.t0 + r2),
        n(w.t1),
        n(w.t1 + r1),
        n(w.t2),
        n(w.t2 + r2)
    );
    assert!(d.contains(&want), "{want} not in:\n{d}");
    assert!(w.t0 < w.t0 + r2 && w.t0 + r2 < w.t1 && w.t1 + r1 < w.t2 && w.t2 + r2 < w.tstop);
    // Row 0 ramps A: a0 = 0, b0 = the supply; B and C stay at their side levels.
    let v = deck_vectors(&d);
    assert_eq!((v["a0"][0], v["b0"][0]), (0.0, 1.8));
    assert_eq!(v["a1"][0], v["b1"][0]);
    assert!(d.contains(&format!("meas tran qr0 integ i(vp0) from={} to={}", n(w.t1), n(w.t1 + r1))));
    assert!(d.contains(&format!("meas tran qf0 integ i(vp0) from={} to={}", n(w.t2), n(w.t2 + r2))));
}
