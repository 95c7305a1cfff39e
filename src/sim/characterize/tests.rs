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
    ArcRun { arc: ArcId { cell: "c".into(), related_pin: "A".into(), pin: "X".into() }, side: s, sense, points }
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
        JobOut::Caps(vec![], Attempts { points: 3, runs: 3 }),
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
