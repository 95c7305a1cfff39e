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
    let line = format!("RES pt=0 step={step} rr=1e-10 rf=1e-10 sa={sa} sb=5e-11");
    crate::sim::ngspice::parse_results(&line, "t").unwrap().remove(0)
}

#[test]
fn step_rule_limits() {
    let spec = Spec::default_spec();
    let th = Thresholds::new(&kit_header(), 1.8).unwrap();
    // fastest edge 20 ps, fraction 0.3: 6 ps allowed.
    assert!(check_step(&rec(6.0e-12, 2e-11), &spec, &th, "t").is_ok());
    assert!(check_step(&rec(6.05e-12, 2e-11), &spec, &th, "t").is_ok());
    assert!(check_step(&rec(6.1e-12, 2e-11), &spec, &th, "t").is_err());
    // Floor at min_max_step_ns (1 ps) when edges are faster.
    assert!(check_step(&rec(1.0e-12, 1e-13), &spec, &th, "t").is_ok());
    assert!(check_step(&rec(1.02e-12, 1e-13), &spec, &th, "t").is_err());
    // A failed transition measurement is an error.
    let r = crate::sim::ngspice::parse_results("RES pt=0 step=1e-12 rr=1e-10 rf=1e-10 sa= sb=5e-11", "t").unwrap().remove(0);
    assert!(check_step(&r, &spec, &th, "t").is_err());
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
    let jobs = arc_jobs(cell, Path::new("x"), Path::new("m"), &grid(cell)).unwrap();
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
