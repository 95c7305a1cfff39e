//! Real ngspice runs of the verification decks with ramp inputs (need
//! $PDK_ROOT and ngspice); the gate-shaped input's runs are in
//! tests/verify_gate.rs.

mod common;
use eclat::model::Edge;
use eclat::sim::verify::{verify_caps, verify_points};
use eclat::spec::InputMode;

#[test]
fn a2bb2o_verify_one_unseen_point() {
    let common::PlainCell { mut spec, h, cell, dir, net, models } = common::plain_cell(2, "sky130_fd_sc_hd__a2bb2o_1", "verify_a2bb2o");
    spec.sample.input.mode = InputMode::Ramp;
    let pt = cell.unseen[1];
    let t0 = std::time::Instant::now();
    let v = verify_points(&spec, &h, &models, &cell, &net, None, &[pt], &dir).unwrap();
    eprintln!("verify a2bb2o_1: {} records in {:.1} s", v.len(), t0.elapsed().as_secs_f64());
    // 4 inputs x 3 side states x 2 edges.
    assert_eq!(v.len(), 24);
    // A ramp is built to the point's slew: the record's pin slew is that slew.
    assert!(v.iter().all(|p| p.pin_slew == pt[0] && p.tuned_cap.is_none()));
    for p in &v {
        if p.arc.related_pin == "A1_N" && p.input_edge == Edge::Rise {
            // Negative unate: the fall follows closely, the rise only after the input returns.
            let (df, _) = p.out[&Edge::Fall].unwrap();
            let (dr, _) = p.out[&Edge::Rise].unwrap();
            assert!(df > 0.0 && df < 1.0 && dr > 1.0, "{p:?}");
            assert_eq!(p.out_before, 1);
        }
    }
}

#[test]
fn dfxtp_verify_one_point() {
    let common::PlainCell { mut spec, h, cell, dir, net, models } = common::plain_cell(1, "sky130_fd_sc_hd__dfxtp_1", "verify_dfxtp");
    spec.sample.input.mode = InputMode::Ramp;
    let v = verify_points(&spec, &h, &models, &cell, &net, None, &[cell.unseen[0]], &dir).unwrap();
    assert_eq!(v.len(), 2);
    assert_eq!(v[0].out_before, 0);
    assert_eq!(v[1].out_before, 1);
    let (d, _) = v[0].out[&Edge::Rise].unwrap();
    assert!(d > 0.1 && d < 1.0, "{:?}", v[0]);
    let (d, _) = v[1].out[&Edge::Fall].unwrap();
    assert!(d > 0.1 && d < 1.0, "{:?}", v[1]);
    // The far crossing: after the rise-launching edge, Q falls only at the next edge.
    assert!(v[0].out[&Edge::Fall].unwrap().0 > 4.0);
    eprintln!("{v:?}");
}

#[test]
fn dfxtp_verify_two_points_in_one_session() {
    // Two points in one session: the second row loads its own data edges
    // (a deck whose delay vectors were named like the data edge's columns
    // d1r and d2f ran its second row with a PWL going back in time, which
    // ngspice only warns of; the session's log check fails on that warning).
    let common::PlainCell { mut spec, h, cell, dir, net, models } = common::plain_cell(1, "sky130_fd_sc_hd__dfxtp_1", "verify_dfxtp_two");
    spec.sample.input.mode = InputMode::Ramp;
    let pts = [cell.unseen[0], cell.unseen[1]];
    assert_ne!(pts[0], pts[1]);
    let v = verify_points(&spec, &h, &models, &cell, &net, None, &pts, &dir).unwrap();
    assert_eq!(v.len(), 4);
    let log = std::fs::read_to_string(dir.join("w0/verify.log")).expect("the session's log");
    assert!(!log.to_lowercase().contains("warning"), "{log}");
    for (k, p) in v.iter().enumerate() {
        assert_eq!(p.slew, pts[k / 2][0]);
        let e = if k % 2 == 0 { Edge::Rise } else { Edge::Fall };
        let (d, _) = p.out[&e].unwrap();
        assert!(d > 0.1 && d < 1.0, "{p:?}");
    }
}

#[test]
fn a2bb2o_verify_caps() {
    let common::PlainCell { spec, h, cell, dir, net, models } = common::plain_cell(1, "sky130_fd_sc_hd__a2bb2o_1", "verify_caps");
    let c = verify_caps(&spec, &h, &models, &cell, &net, &dir).unwrap();
    assert_eq!(c.len(), 4);
    for x in &c {
        eprintln!("{x:?}");
        assert!(x.rise > 0.0005 && x.rise < 0.01 && x.fall > 0.0005 && x.fall < 0.01, "{x:?}");
    }
}
