//! Unit tests of src/judge/drive.rs: each greatest and least value on
//! unequal inputs in both orders, the ramp mode, garbled inputs.

use super::*;
use crate::model::{ArcId, Edge};
use std::collections::BTreeMap;

fn tuning(target: f64, slew: f64, cx: f64, max_miss: f64) -> Tuning {
    Tuning {
        cell: "c".into(),
        pin: "A".into(),
        output: "X".into(),
        side: BTreeMap::new(),
        edge: Edge::Rise,
        target_ns: target,
        cx_pf: cx,
        slew_ns: slew,
        max_miss,
    }
}

fn point(slew: f64, pin_slew: f64) -> VerifyPoint {
    VerifyPoint {
        arc: ArcId { cell: "c".into(), related_pin: "A".into(), pin: "X".into() },
        side: BTreeMap::new(),
        slew,
        pin_slew,
        tuned_cap: Some(0.01),
        load: 0.001,
        input_edge: Edge::Rise,
        out_before: 0,
        t_in: 1.0,
        step: 0.003,
        out: BTreeMap::new(),
    }
}

#[test]
fn greatest_misses_and_cx_range_in_both_orders() {
    let a = tuning(0.1, 0.1002, 0.05, 0.003);
    let b = tuning(0.5, 0.4990, 0.8, 0.001);
    let (p, q) = (point(0.2, 0.2006), point(0.9, 0.9009));
    for (ts, ds) in [(vec![a.clone(), b.clone()], vec![&p, &q]), (vec![b.clone(), a.clone()], vec![&q, &p])] {
        let s = drive_summary("extracted", &ts, &ds).unwrap().unwrap();
        assert_eq!(s.cx_pf, (0.05, 0.8));
        assert!((s.tuning_miss - 0.002).abs() < 1e-12, "{}", s.tuning_miss);
        assert!((s.point_miss - 0.003).abs() < 1e-15);
        assert!((s.direct_miss - 0.003).abs() < 1e-12, "{}", s.direct_miss);
        assert_eq!((s.tunings, s.direct_rows), (2, 2));
    }
}

#[test]
fn a_miss_below_the_target_counts_by_its_size() {
    // 0.97 of the target is a 3% miss, more than 1.02's 2%.
    let s = drive_summary("plain", &[tuning(1.0, 0.97, 1.0, 0.0), tuning(1.0, 1.02, 1.0, 0.0)], &[]).unwrap().unwrap();
    assert!((s.tuning_miss - 0.03).abs() < 1e-12);
}

#[test]
fn the_ramp_mode_has_no_summary_and_garbled_values_are_errors() {
    assert!(drive_summary("plain", &[], &[&point(0.2, 0.2)]).unwrap().is_none());
    let e = drive_summary("plain", &[tuning(0.0, 0.1, 1.0, 0.0)], &[]).unwrap_err();
    assert!(e.contains("c A rise tuning at 0 ns"), "{e}");
    assert!(drive_summary("plain", &[tuning(0.1, f64::NAN, 1.0, 0.0)], &[]).is_err());
    assert!(drive_summary("plain", &[tuning(0.1, 0.1, 1.0, f64::NAN)], &[]).is_err());
    let e = drive_summary("plain", &[tuning(0.1, 0.1, 1.0, 0.0)], &[&point(0.2, f64::INFINITY)]).unwrap_err();
    assert!(e.contains("direct run at (0.2 ns, 0.001 pF)"), "{e}");
}
