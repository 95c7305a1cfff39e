//! Real ngspice runs of the characterization decks (need $PDK_ROOT and ngspice;
//! a missing one fails).

mod common;
use eclat::sim::characterize::{characterize_caps, characterize_points};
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
    let runs = characterize_points(&spec, &h, &common::models(&spec, &[net.clone()], &dir), &cell, &net, &["A1_N"], &pts, &dir).unwrap();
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
    let caps = characterize_caps(&spec, &h, &common::models(&spec, &[net.clone()], &dir), &cell, &net, &dir).unwrap();
    assert_eq!(caps.len(), 4);
    for c in &caps {
        eprintln!("{c:?}");
        assert!(c.rise > 0.0005 && c.rise < 0.01 && c.fall > 0.0005 && c.fall < 0.01, "{c:?}");
    }
}

#[test]
fn dfxtp_clk_q_two_points() {
    let spec = common::spec(2);
    let h = common::kit_header();
    let cell = spec.cell("sky130_fd_sc_hd__dfxtp_1").unwrap().clone();
    let dir = common::run_dir("dfxtp");
    let net = common::plain_netlist(&spec, &cell.name, &dir.join("net"));
    let pts = [(0.0531329, 0.00343455), (0.650743, 0.0235923)];
    let t0 = std::time::Instant::now();
    let runs = characterize_points(&spec, &h, &common::models(&spec, &[net.clone()], &dir), &cell, &net, &[], &pts, &dir).unwrap();
    eprintln!("dfxtp_1: {:.1} s", t0.elapsed().as_secs_f64());
    assert_eq!(runs.len(), 1);
    assert_eq!(runs[0].sense, TimingSense::NonUnate);
    assert_eq!(runs[0].points.len(), 2);
    for p in &runs[0].points {
        eprintln!("{p:?}");
        assert!(p.cell_rise > 0.1 && p.cell_fall > 0.1, "{p:?}");
    }
}

#[test]
fn clkbuf4_two_points() {
    let spec = common::spec(2);
    let h = common::kit_header();
    let cell = spec.cell("sky130_fd_sc_hd__clkbuf_4").unwrap().clone();
    let dir = common::run_dir("clkbuf4");
    let net = common::plain_netlist(&spec, &cell.name, &dir.join("net"));
    let pts = [(0.0230506, 0.00174681), (1.5, 0.909128)];
    let runs = characterize_points(&spec, &h, &common::models(&spec, &[net.clone()], &dir), &cell, &net, &[], &pts, &dir).unwrap();
    assert_eq!(runs.len(), 1);
    assert_eq!(runs[0].sense, TimingSense::PositiveUnate);
    for p in &runs[0].points {
        eprintln!("{p:?}");
        assert!(p.cell_rise > 0.0 && p.cell_fall > 0.0);
    }
}

#[test]
fn a_wrong_function_is_a_sense_error() {
    // clkbuf_4 told it inverts: the simulated sense must disagree, an error.
    let spec = common::spec(1);
    let h = common::kit_header();
    let mut cell = spec.cell("sky130_fd_sc_hd__clkbuf_4").unwrap().clone();
    cell.functions.insert("X".into(), "!A".into());
    let dir = common::run_dir("clkbuf4_wrong");
    let net = common::plain_netlist(&spec, &cell.name, &dir.join("net"));
    let e = characterize_points(&spec, &h, &common::models(&spec, &[net.clone()], &dir), &cell, &net, &[], &[(0.05, 0.005)], &dir).unwrap_err();
    assert!(e.contains("sense") && e.contains("clkbuf_4"), "{e}");
}
