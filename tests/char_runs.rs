//! Real ngspice runs of the characterization decks (need $PDK_ROOT and ngspice;
//! a missing one fails).

mod common;
use eclat::sim::characterize::{characterize_caps, characterize_points};
use eclat::model::TimingSense;

#[test]
fn a2bb2o_a1n_2x2_all_side_states() {
    let common::PlainCell { spec, h, cell, dir, net, models } = common::plain_cell(2, "sky130_fd_sc_hd__a2bb2o_1", "a2bb2o_a1n");
    let spec = common::ramp(spec);
    let pts = [(0.0230506, 0.00130547), (0.0230506, 0.0232356), (0.282311, 0.00130547), (0.282311, 0.0232356)];
    let t0 = std::time::Instant::now();
    let runs = characterize_points(&spec, &h, &models, &cell, &net, &["A1_N"], &pts, None, &dir).unwrap();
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
    let common::PlainCell { spec, h, cell, dir, net, models } = common::plain_cell(1, "sky130_fd_sc_hd__a2bb2o_1", "a2bb2o_caps");
    let spec = common::ramp(spec);
    let caps = characterize_caps(&spec, &h, &models, &cell, &net, &dir).unwrap();
    assert_eq!(caps.len(), 4);
    for c in &caps {
        eprintln!("{c:?}");
        assert!(c.rise > 0.0005 && c.rise < 0.01 && c.fall > 0.0005 && c.fall < 0.01, "{c:?}");
    }
}

#[test]
fn dfxtp_clk_q_two_points() {
    let common::PlainCell { spec, h, cell, dir, net, models } = common::plain_cell(2, "sky130_fd_sc_hd__dfxtp_1", "dfxtp");
    let spec = common::ramp(spec);
    let pts = [(0.0531329, 0.00343455), (0.650743, 0.0235923)];
    let t0 = std::time::Instant::now();
    let runs = characterize_points(&spec, &h, &models, &cell, &net, &[], &pts, None, &dir).unwrap();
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
    let common::PlainCell { spec, h, cell, dir, net, models } = common::plain_cell(2, "sky130_fd_sc_hd__clkbuf_4", "clkbuf4");
    let spec = common::ramp(spec);
    let pts = [(0.0230506, 0.00174681), (1.5, 0.909128)];
    let runs = characterize_points(&spec, &h, &models, &cell, &net, &[], &pts, None, &dir).unwrap();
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
    let common::PlainCell { spec, h, mut cell, dir, net, models } = common::plain_cell(1, "sky130_fd_sc_hd__clkbuf_4", "clkbuf4_wrong");
    let spec = common::ramp(spec);
    cell.functions.insert("X".into(), "!A".into());
    let e = characterize_points(&spec, &h, &models, &cell, &net, &[], &[(0.05, 0.005)], None, &dir).unwrap_err();
    assert!(e.contains("sense") && e.contains("clkbuf_4"), "{e}");
}

#[test]
fn first_steps_follow_the_point_before() {
    // One session of four clkbuf_4 points given slew-major: the deck runs them
    // load-major, and each point after the first starts at AHEAD_SHARE of the
    // rule's step from the output transition measured before it (the first
    // point of the previous column, for a column's first point), its input
    // ramps and the spec's internal edge.
    let common::PlainCell { spec, h, cell, dir, net, models } = common::plain_cell(1, "sky130_fd_sc_hd__clkbuf_4", "clkbuf4_ahead");
    let spec = common::ramp(spec);
    let pts = [(0.0230506, 0.00159012), (0.0230506, 0.0160823), (0.282311, 0.00159012), (0.282311, 0.0160823)];
    let runs = characterize_points(&spec, &h, &models, &cell, &net, &[], &pts, None, &dir).unwrap();
    // Results come back in the order given.
    let back: Vec<(f64, f64)> = runs[0].points.iter().map(|p| (p.slew, p.load)).collect();
    assert_eq!(back, pts.to_vec());
    let text = std::fs::read_to_string(dir.join("w0/char.res")).unwrap();
    let recs = eclat::sim::ngspice::parse_results(&text, "clkbuf_4").unwrap();
    let get = |r: &eclat::sim::ngspice::Record, k: &str| r.get(k, "clkbuf_4").unwrap();
    // The last record of each point, and the first.
    let mut first = Vec::new();
    let mut last = Vec::new();
    for k in 0..pts.len() {
        let of: Vec<&eclat::sim::ngspice::Record> = recs.iter().filter(|r| get(r, "pt") as usize == k).collect();
        assert!(!of.is_empty(), "no record of point {k}");
        first.push(of[0]);
        last.push(*of.last().unwrap());
    }
    // Run order: load ascending, then slew.
    let order: Vec<(f64, f64)> = first.iter().map(|r| (get(r, "slew") * 1e9, get(r, "load") * 1e12)).collect();
    for (a, b) in order.iter().zip([pts[0], pts[2], pts[1], pts[3]]) {
        assert!((a.0 - b.0).abs() < 1e-6 && (a.1 - b.1).abs() < 1e-9, "{order:?}");
    }
    let fast = |r: &eclat::sim::ngspice::Record| get(r, "sa").abs().min(get(r, "sb").abs()) * 1e9;
    let (frac, floor) = (spec.sample.max_step_fraction, spec.sample.min_max_step_ns);
    // Point 1 follows point 0 (same load); point 2 starts a column: point 0's
    // estimate; point 3 follows point 2.
    for (k, from) in [(1, 0), (2, 0), (3, 2)] {
        let edges = [get(first[k], "rr") * 1e9, get(first[k], "rf") * 1e9, spec.sample.internal_edge_ns];
        let want = eclat::sim::characterize::ahead_step_ns(frac, floor, &edges, fast(last[from]));
        let step = get(first[k], "step") * 1e9;
        assert!((step - want).abs() <= 1e-5 * want, "point {k}: first step {step} ns, want {want} ns");
    }
    let repeats = recs.len() - pts.len();
    eprintln!("clkbuf_4: {} runs of {} points", recs.len(), pts.len());
    assert!(repeats <= 1, "{repeats} repeats");
}
