//! Real ngspice runs of the characterization decks (need $PDK_ROOT and ngspice;
//! a missing one fails).

mod common;
use eclat::characterize::{characterize_caps, characterize_points};
use eclat::model::TimingSense;

#[test]
fn a2bb2o_a1n_2x2_all_side_states() {
    let spec = common::spec(2);
    let h = common::kit_header();
    let cell = spec.cell("sky130_fd_sc_hd__a2bb2o_1").unwrap().clone();
    let dir = common::run_dir("a2bb2o_a1n");
    let net = common::plain_netlist(&spec, &cell.name, &dir.join("net"));
    let pts = [(0.0230506, 0.00130547), (0.0230506, 0.0232356), (0.282311, 0.00130547), (0.282311, 0.0232356)];
    let t0 = std::time::Instant::now();
    let runs = characterize_points(&spec, &h, &cell, &net, &["A1_N"], &pts, &dir).unwrap();
    eprintln!("a2bb2o_1 A1_N: {} runs x {} points in {:.1} s", runs.len(), pts.len(), t0.elapsed().as_secs_f64());
    assert_eq!(runs.len(), 3);
    for r in &runs {
        assert_eq!(r.sense, TimingSense::NegativeUnate);
        assert_eq!(r.points.len(), 4);
        for p in &r.points {
            eprintln!("{:?} {:?}", r.side, p);
            assert!(p.cell_rise > 0.0 && p.cell_fall > 0.0);
        }
    }
}

#[test]
fn a2bb2o_caps() {
    let spec = common::spec(1);
    let h = common::kit_header();
    let cell = spec.cell("sky130_fd_sc_hd__a2bb2o_1").unwrap().clone();
    let dir = common::run_dir("a2bb2o_caps");
    let net = common::plain_netlist(&spec, &cell.name, &dir.join("net"));
    let caps = characterize_caps(&spec, &h, &cell, &net, &dir).unwrap();
    assert_eq!(caps.len(), 4);
    for c in &caps {
        eprintln!("{c:?}");
        assert!(c.rise > 0.0005 && c.rise < 0.01 && c.fall > 0.0005 && c.fall < 0.01, "{c:?}");
    }
}
