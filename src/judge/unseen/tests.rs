//! Unit tests of src/judge/unseen.rs: each reduction (the worst over side
//! states, the nearest crossing after a clock edge, the greatest side-state
//! spread) on unequal inputs in both orders, and runs with a missing crossing
//! or side state, which must be errors.

use super::*;
use crate::model::{ArcId, Table};
use std::collections::BTreeMap;

const P: TimingSense = TimingSense::PositiveUnate;

fn model(timing_type: TimingType, sense: TimingSense) -> ArcModel {
    let mut tables = BTreeMap::new();
    for (n, k) in TableKind::ALL.iter().enumerate() {
        let b = 0.1 + 0.05 * n as f64;
        tables.insert(
            *k,
            Table {
                index_1: vec![0.01, 0.1, 1.0],
                index_2: vec![0.001, 0.01, 0.1],
                values: vec![vec![b, 2.0 * b, 5.0 * b], vec![1.3 * b, 2.4 * b, 5.9 * b], vec![2.0 * b, 3.1 * b, 7.7 * b]],
            },
        );
    }
    let (related_pin, pin) = match timing_type {
        TimingType::Combinational => ("A", "X"),
        TimingType::RisingEdge => ("CLK", "Q"),
    };
    ArcModel { arc: ArcId { cell: "c".into(), related_pin: related_pin.into(), pin: pin.into() }, timing_type, timing_sense: sense, tables }
}

fn side(b: u8) -> SideState {
    [("B".to_string(), b)].into_iter().collect()
}

/// One run: the crossing of each output direction (None: no crossing).
fn vp(side: SideState, slew: f64, load: f64, input_edge: Edge, rise: Option<(f64, f64)>, fall: Option<(f64, f64)>) -> VerifyPoint {
    let arc = ArcId { cell: "c".into(), related_pin: "A".into(), pin: "X".into() };
    let out = [(Edge::Rise, rise), (Edge::Fall, fall)].into_iter().collect();
    VerifyPoint { arc, side, slew, pin_slew: slew, tuned_cap: None, load, input_edge, out_before: 0, t_in: 1.0, step: 0.003, out }
}

/// A positive-unate run at one side state: the followed crossing (delay d,
/// transition t) and the other direction far later, after the input returns.
fn unate(b: u8, slew: f64, load: f64, input: Edge, d: f64, t: f64) -> VerifyPoint {
    let far = Some((d + 5.0, t));
    match input {
        Edge::Rise => vp(side(b), slew, load, input, Some((d, t)), far),
        Edge::Fall => vp(side(b), slew, load, input, far, Some((d, t))),
    }
}

fn measured(values: &[UnseenValue], k: TableKind) -> f64 {
    let v: Vec<f64> = values.iter().filter(|v| v.table == k).map(|v| v.measured).collect();
    assert_eq!(v.len(), 1, "{k:?}: {values:?}");
    v[0]
}

#[test]
fn worst_side_state_is_the_greatest() {
    // Side state B=0 has the greater delay and the smaller transition, B=1 the
    // reverse; then the other way round, and the runs in both orders. The
    // value the written tables predict is the greatest of each over side
    // states, whichever side state holds it.
    for (d0, t0, d1, t1) in [(0.12, 0.04, 0.10, 0.05), (0.10, 0.05, 0.12, 0.04)] {
        let mut runs = Vec::new();
        for input in [Edge::Rise, Edge::Fall] {
            runs.push(unate(0, 0.5, 0.05, input, d0, t0));
            runs.push(unate(1, 0.5, 0.05, input, d1, t1));
        }
        for order in [runs.clone(), runs.iter().rev().cloned().collect()] {
            let v = unseen_values(&model(TimingType::Combinational, P), &order).unwrap();
            assert_eq!(v.len(), 4);
            for k in [TableKind::CellRise, TableKind::CellFall] {
                assert_eq!(measured(&v, k), 0.12, "{k:?}");
            }
            for k in [TableKind::RiseTransition, TableKind::FallTransition] {
                assert_eq!(measured(&v, k), 0.05, "{k:?}");
            }
        }
    }
}

#[test]
fn values_are_looked_up_at_the_measured_pin_slew() {
    // Gate-driven runs: each run's pin slew differs from the point's 0.5 ns.
    // A combinational value carries the pin slew of the side state that gives
    // the greatest (delay and transition from different side states here); a
    // clock value that of the nearest crossing's run.
    let mut runs = Vec::new();
    for input in [Edge::Rise, Edge::Fall] {
        let mut a = unate(0, 0.5, 0.05, input, 0.12, 0.04);
        a.pin_slew = 0.503;
        let mut b = unate(1, 0.5, 0.05, input, 0.10, 0.05);
        b.pin_slew = 0.497;
        runs.push(a);
        runs.push(b);
    }
    let m = model(TimingType::Combinational, P);
    for order in [runs.clone(), runs.iter().rev().cloned().collect()] {
        let v = unseen_values(&m, &order).unwrap();
        for x in &v {
            let want = if matches!(x.table, TableKind::CellRise | TableKind::CellFall) { 0.503 } else { 0.497 };
            assert_eq!((x.slew, x.load), (want, 0.05), "{x:?}");
        }
    }
    let mut near = vp(SideState::new(), 0.5, 0.05, Edge::Rise, Some((0.3, 0.05)), None);
    near.pin_slew = 0.502;
    let mut far = vp(SideState::new(), 0.5, 0.05, Edge::Rise, Some((5.3, 0.05)), Some((0.31, 0.04)));
    far.pin_slew = 0.499;
    let v = unseen_values(&model(TimingType::RisingEdge, TimingSense::NonUnate), &[near, far]).unwrap();
    for x in &v {
        let want = if matches!(x.table, TableKind::CellRise | TableKind::RiseTransition) { 0.502 } else { 0.499 };
        assert_eq!(x.slew, want, "{x:?}");
    }
    // A pin slew that is not usable is an error, never a lookup.
    let mut bad = runs.clone();
    bad[1].pin_slew = f64::NAN;
    assert!(unseen_values(&m, &bad).is_err());
    bad[1].pin_slew = 0.0;
    assert!(unseen_values(&m, &bad).is_err());
}

#[test]
fn negative_unate_takes_the_opposite_output_edge() {
    // Input rise is followed by an output fall: its crossing feeds cell_fall.
    let m = model(TimingType::Combinational, TimingSense::NegativeUnate);
    let runs = vec![
        vp(side(0), 0.5, 0.05, Edge::Rise, Some((3.0, 0.3)), Some((0.11, 0.02))),
        vp(side(0), 0.5, 0.05, Edge::Fall, Some((0.13, 0.03)), Some((3.0, 0.3))),
    ];
    let v = unseen_values(&m, &runs).unwrap();
    assert_eq!(measured(&v, TableKind::CellFall), 0.11);
    assert_eq!(measured(&v, TableKind::FallTransition), 0.02);
    assert_eq!(measured(&v, TableKind::CellRise), 0.13);
    assert_eq!(measured(&v, TableKind::RiseTransition), 0.03);
}

#[test]
fn flop_crossing_is_the_nearest_to_the_clock_edge() {
    // Four clock rises at one point: Q rises after the first (0.30 ns) and
    // again, far later, in the window of the second (2.3 ns); Q falls after the
    // third (0.28 ns) and far later after the fourth (1.9 ns). The model
    // predicts the nearest crossing of each direction, in either order of runs.
    let m = model(TimingType::RisingEdge, TimingSense::NonUnate);
    let s = SideState::new();
    let runs = vec![
        vp(s.clone(), 0.4, 0.02, Edge::Rise, Some((0.30, 0.05)), None),
        vp(s.clone(), 0.4, 0.02, Edge::Rise, Some((2.3, 0.07)), None),
        vp(s.clone(), 0.4, 0.02, Edge::Rise, None, Some((0.28, 0.04))),
        vp(s.clone(), 0.4, 0.02, Edge::Rise, None, Some((1.9, 0.06))),
    ];
    for order in [runs.clone(), runs.iter().rev().cloned().collect()] {
        let v = unseen_values(&m, &order).unwrap();
        assert_eq!(measured(&v, TableKind::CellRise), 0.30);
        assert_eq!(measured(&v, TableKind::RiseTransition), 0.05);
        assert_eq!(measured(&v, TableKind::CellFall), 0.28);
        assert_eq!(measured(&v, TableKind::FallTransition), 0.04);
    }
}

#[test]
fn flop_without_a_crossing_or_with_a_wrong_run_fails() {
    let m = model(TimingType::RisingEdge, TimingSense::NonUnate);
    let s = SideState::new();
    // Q never falls after a clock rise at this point.
    let runs = vec![vp(s.clone(), 0.4, 0.02, Edge::Rise, Some((0.30, 0.05)), None)];
    assert!(unseen_values(&m, &runs).is_err());
    // A clock arc's run with a falling input edge.
    let runs = vec![vp(s.clone(), 0.4, 0.02, Edge::Fall, Some((0.30, 0.05)), Some((0.28, 0.04)))];
    assert!(unseen_values(&m, &runs).is_err());
    // A run that does not say whether Q fell.
    let mut r = vp(s.clone(), 0.4, 0.02, Edge::Rise, Some((0.30, 0.05)), Some((0.28, 0.04)));
    r.out.remove(&Edge::Fall);
    assert!(unseen_values(&m, &[r]).is_err());
    // A crossing that is not a number.
    let runs = vec![vp(s, 0.4, 0.02, Edge::Rise, Some((f64::NAN, 0.05)), Some((0.28, 0.04)))];
    assert!(unseen_values(&m, &runs).is_err());
}

#[test]
fn unseen_values_missing_crossing_or_side_state_fails() {
    let m = model(TimingType::Combinational, P);
    let good = |b: u8, d: f64| vec![unate(b, 0.5, 0.05, Edge::Rise, d, 0.05), unate(b, 0.5, 0.05, Edge::Fall, d, 0.05)];
    let mut runs = good(0, 0.1);
    runs.extend(good(1, 0.2));
    assert!(unseen_values(&m, &runs).is_ok());
    assert!(unseen_values(&m, &[]).is_err());
    // Side state B=1 has no output rise after the input rise.
    let mut r = runs.clone();
    r[2].out.insert(Edge::Rise, None);
    assert!(unseen_values(&m, &r).is_err());
    // The worst-delay side state B=1 lacks its input-fall run: never the worst of the rest.
    let mut r = runs.clone();
    r.remove(3);
    assert!(unseen_values(&m, &r).is_err());
    // The same side state twice at one point.
    let mut r = runs.clone();
    r.push(unate(1, 0.5, 0.05, Edge::Rise, 0.15, 0.05));
    assert!(unseen_values(&m, &r).is_err());
    // A delay that is not a number.
    let mut r = runs.clone();
    r[2] = unate(1, 0.5, 0.05, Edge::Rise, f64::NAN, 0.05);
    assert!(unseen_values(&m, &r).is_err());
    // A combinational arc that is not unate.
    assert!(unseen_values(&model(TimingType::Combinational, TimingSense::NonUnate), &runs).is_err());
}

/// Runs at two points, side states B=0 and B=1, both input edges: at the
/// first point the delays differ by `a` of the greater, at the second by `b`;
/// transitions agree. B=1 holds the greater delay at the first point and B=0
/// at the second.
fn two_points(a: f64, b: f64) -> Vec<VerifyPoint> {
    let mut runs = Vec::new();
    for input in [Edge::Rise, Edge::Fall] {
        runs.push(unate(0, 0.05, 0.005, input, 0.1 * (1.0 - a), 0.05));
        runs.push(unate(1, 0.05, 0.005, input, 0.1, 0.05));
        runs.push(unate(0, 0.5, 0.05, input, 0.2, 0.05));
        runs.push(unate(1, 0.5, 0.05, input, 0.2 * (1.0 - b), 0.05));
    }
    runs
}

#[test]
fn side_spread_is_the_greatest_over_points() {
    // 10% at one point, 30% at the other, each way round and in both orders
    // of the runs: the spread is 30%, relative to the greater of the two.
    let m = model(TimingType::Combinational, P);
    for (a, b) in [(0.1, 0.3), (0.3, 0.1)] {
        let runs = two_points(a, b);
        for order in [runs.clone(), runs.iter().rev().cloned().collect()] {
            let s = side_spread(&m, &order).unwrap();
            assert!((s - 0.3).abs() < 1e-12, "{a} {b}: {s}");
        }
    }
}

#[test]
fn side_spread_of_transitions_counts_too() {
    // Delays agree; transitions differ by 20% of the greater at one point.
    let m = model(TimingType::Combinational, P);
    for (t0, t1) in [(0.05, 0.04), (0.04, 0.05)] {
        let mut runs = Vec::new();
        for input in [Edge::Rise, Edge::Fall] {
            runs.push(unate(0, 0.5, 0.05, input, 0.1, t0));
            runs.push(unate(1, 0.5, 0.05, input, 0.1, t1));
        }
        let s = side_spread(&m, &runs).unwrap();
        assert!((s - 0.2).abs() < 1e-12, "{s}");
    }
}

#[test]
fn side_spread_of_one_side_state_or_a_clock_arc_is_zero() {
    let m = model(TimingType::Combinational, P);
    let runs = vec![unate(0, 0.5, 0.05, Edge::Rise, 0.1, 0.05), unate(0, 0.5, 0.05, Edge::Fall, 0.2, 0.05)];
    assert_eq!(side_spread(&m, &runs).unwrap(), 0.0);
    let f = model(TimingType::RisingEdge, TimingSense::NonUnate);
    assert_eq!(side_spread(&f, &two_points(0.1, 0.3)).unwrap(), 0.0);
}

#[test]
fn side_spread_missing_crossing_is_an_error_never_a_smaller_spread() {
    // Three side states; at the point of the 30% spread one run has no
    // crossing. Dropping it would leave a smaller spread; it must be an error.
    let m = model(TimingType::Combinational, P);
    let mut runs = two_points(0.1, 0.3);
    for input in [Edge::Rise, Edge::Fall] {
        runs.push(unate(2, 0.05, 0.005, input, 0.1, 0.05));
        runs.push(unate(2, 0.5, 0.05, input, 0.2, 0.05));
    }
    assert!((side_spread(&m, &runs).unwrap() - 0.3).abs() < 1e-12);
    let at = |r: &VerifyPoint| r.slew == 0.5 && r.side == side(1) && r.input_edge == Edge::Rise;
    let i = runs.iter().position(at).unwrap();
    let mut r = runs.clone();
    r[i].out.insert(Edge::Rise, None);
    let e = side_spread(&m, &r).unwrap_err();
    assert!(e.contains("no output rise") && e.contains("0.5"), "{e}");
    // The run itself missing.
    let mut r = runs.clone();
    r.remove(i);
    assert!(side_spread(&m, &r).is_err());
    // A delay that is not a number, or not above 0.
    for bad in [f64::NAN, 0.0, -0.01] {
        let mut r = runs.clone();
        r[i] = unate(1, 0.5, 0.05, Edge::Rise, bad, 0.05);
        assert!(side_spread(&m, &r).is_err(), "{bad}");
    }
    // A combinational arc that is not unate.
    assert!(side_spread(&model(TimingType::Combinational, TimingSense::NonUnate), &runs).is_err());
}

#[test]
fn relative_spread_is_relative_to_the_greatest_in_both_orders() {
    for v in [[0.1, 0.08, 0.09], [0.08, 0.1, 0.09], [0.09, 0.08, 0.1]] {
        assert!((relative_spread(&v) - 0.2).abs() < 1e-12, "{v:?}");
    }
    assert_eq!(relative_spread(&[0.1]), 0.0);
}

#[test]
fn tightness_table_catches_the_planted_changes() {
    // Direct runs equal to the model at two unseen points, two side states
    // 1% apart: factor 2, 1/2, swapped edges and a flipped sense miss the
    // gate; the least side state written for the worst, 1% off, does not.
    let m = model(TimingType::Combinational, P);
    let mut runs = Vec::new();
    for (s, l) in [(0.05, 0.005), (0.5, 0.05)] {
        for input in [Edge::Rise, Edge::Fall] {
            let (dk, tk) = (delay_kind(input), transition_kind(input));
            let (d, t) = (m.tables[&dk].lookup(s, l), m.tables[&tk].lookup(s, l));
            runs.push(unate(0, s, l, input, d, t));
            runs.push(unate(1, s, l, input, 0.99 * d, 0.99 * t));
        }
    }
    let least = scaled(&m, 0.99);
    let lim = UnseenLimit { rel: 0.05, abs_ns: 0.002 };
    let rows = tightness_table("extracted", &m, Some(&least), &runs, lim).unwrap();
    assert_eq!(rows.len(), 5);
    for (name, worst, caught) in &rows {
        let want = !name.starts_with("least side state");
        assert_eq!(*caught, want, "{name}: {worst}");
    }
    assert!(rows[4].0.contains("up to 1.0%"), "{}", rows[4].0);
    assert!((rows[0].1 - 1.0).abs() < 1e-9 && (rows[1].1 - 0.5).abs() < 1e-9, "{rows:?}");
}

#[test]
fn swapped_puts_each_rise_table_in_place_of_its_fall_table() {
    // The four tables of the model all differ: after the swap cell_rise holds
    // what cell_fall held and the other way round, and the same for the
    // transitions. A table left in place, or two put in one place, fails.
    let m = model(TimingType::Combinational, P);
    for k in TableKind::ALL {
        for j in TableKind::ALL.iter().filter(|j| **j != k) {
            assert_ne!(m.tables[&k], m.tables[j], "{k:?} and {j:?} must differ for this test");
        }
    }
    let s = swapped(&m);
    assert_eq!(s.tables.len(), 4);
    for (a, b) in [(TableKind::CellRise, TableKind::CellFall), (TableKind::RiseTransition, TableKind::FallTransition)] {
        assert_eq!(s.tables[&a], m.tables[&b], "{a:?}");
        assert_eq!(s.tables[&b], m.tables[&a], "{b:?}");
    }
    assert_eq!((&s.arc, s.timing_type, s.timing_sense), (&m.arc, m.timing_type, m.timing_sense));
}

#[test]
fn side_spread_counts_each_input_edge() {
    // The side states differ (by 25% of the greater delay) after one input
    // edge only, the rise or the fall, with the runs in both orders: the
    // spread is 25% whichever edge holds it.
    let m = model(TimingType::Combinational, P);
    for spread_on in [Edge::Rise, Edge::Fall] {
        let mut runs = Vec::new();
        for input in [Edge::Rise, Edge::Fall] {
            let d1 = if input == spread_on { 0.075 } else { 0.1 };
            runs.push(unate(0, 0.5, 0.05, input, 0.1, 0.05));
            runs.push(unate(1, 0.5, 0.05, input, d1, 0.05));
        }
        for order in [runs.clone(), runs.iter().rev().cloned().collect()] {
            let s = side_spread(&m, &order).unwrap();
            assert!((s - 0.25).abs() < 1e-12, "{spread_on:?}: {s}");
        }
    }
}

#[test]
fn tightness_excuse_only_below_the_relative_tolerance() {
    // The min-for-max change is excused while the side states' spread is
    // below the unseen-points gate's relative part, and not at it or just
    // past it; a spread that is not a number excuses nothing, and no other
    // change is ever excused.
    let lim = UnseenLimit { rel: 0.05, abs_ns: 0.002 };
    let name = format!("{LEAST_SIDE} (side states' direct runs differ by up to 5.0%)");
    for (spread, want) in [(0.0, true), (0.0499, true), (0.05, false), (0.0501, false), (0.5, false), (f64::NAN, false)] {
        assert_eq!(tightness_excused(&name, spread, lim), want, "spread {spread}");
    }
    for other in ["factor 2", "factor 1/2", "rise and fall swapped", "timing_sense flipped"] {
        assert!(!tightness_excused(other, 0.0, lim), "{other}");
    }
    // The name the tightness table gives the change is the one excused.
    let m = model(TimingType::Combinational, P);
    let mut runs = Vec::new();
    for input in [Edge::Rise, Edge::Fall] {
        let (dk, tk) = (delay_kind(input), transition_kind(input));
        let (d, t) = (m.tables[&dk].lookup(0.5, 0.05), m.tables[&tk].lookup(0.5, 0.05));
        runs.push(unate(0, 0.5, 0.05, input, d, t));
        runs.push(unate(1, 0.5, 0.05, input, 0.99 * d, 0.99 * t));
    }
    let rows = tightness_table("extracted", &m, Some(&scaled(&m, 0.99)), &runs, lim).unwrap();
    let excused: Vec<&str> = rows.iter().filter(|r| tightness_excused(&r.0, 0.01, lim)).map(|r| r.0.as_str()).collect();
    assert_eq!(excused, vec![rows[4].0.as_str()], "{rows:?}");
}
