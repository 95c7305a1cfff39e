//! Real ngspice runs of the characterization decks (need $PDK_ROOT and ngspice;
//! a missing one fails).

mod common;
use eclat::sim::characterize::{characterize_caps, characterize_points};
use eclat::model::TimingSense;
use common::literal;

/// A characterized point's four values.
fn edges(p: &eclat::model::ArcPoint) -> literal::Edges {
    literal::Edges { cell_rise: p.cell_rise, cell_fall: p.cell_fall, rise_transition: p.rise_transition, fall_transition: p.fall_transition }
}

/// Allowed difference from a literal deck's value: 0.5% of it or 0.3 ps,
/// whichever is larger (the literal decks step at most 0.5 ps, the
/// characterization decks at most 0.075 of the fastest edge).
const REL: f64 = 0.005;
/// See [`REL`], ns.
const ABS_NS: f64 = 0.0003;

/// a2bb2o_1 A1_N->X at four points and its three side states (A2_N low, B1
/// and B2 not both high), each against a literal deck of the same cell, side
/// levels and ramps (tests/common/literal.rs): every delay and transition
/// within 0.5% or 0.3 ps of the literal deck's (measured: within 0.3 ps). A
/// value off by a factor of 2 fails; for each side state some point's literal
/// rise and fall values lie more than twice the allowance apart (asserted), so
/// rise and fall swapped fail too.
#[test]
fn a2bb2o_a1n_2x2_all_side_states() {
    let common::PlainCell { spec, h, cell, dir, net, models } = common::plain_cell(2, "sky130_fd_sc_hd__a2bb2o_1", "a2bb2o_a1n");
    let spec = common::ramp(spec);
    let pts = [(0.0230506, 0.00130547), (0.0230506, 0.0232356), (0.282311, 0.00130547), (0.282311, 0.0232356)];
    let t0 = std::time::Instant::now();
    let runs = characterize_points(&spec, &h, &models, &cell, &net, &["A1_N"], &pts, None, &dir).unwrap();
    eprintln!("a2bb2o_1 A1_N: {} runs x {} points in {:.1} s", runs.len(), pts.len(), t0.elapsed().as_secs_f64());
    // The side states as literals: (A2_N, B1, B2).
    let states = [(0u8, 0u8, 0u8), (0, 0, 1), (0, 1, 0)];
    let mut seen: Vec<(u8, u8, u8)> = runs.iter().map(|r| (r.side["A2_N"], r.side["B1"], r.side["B2"])).collect();
    seen.sort();
    assert_eq!(seen, states, "side states of A1_N");
    for r in &runs {
        assert_eq!(r.sense, TimingSense::NegativeUnate);
        assert_eq!(r.points.len(), 4);
        let (a2n, b1, b2) = (r.side["A2_N"], r.side["B1"], r.side["B2"]);
        let lv = |b: u8| if b == 1 { 1.8 } else { 0.0 };
        let lit = literal::comb(
            &common::spinit(&spec),
            &models,
            &net,
            "sky130_fd_sc_hd__a2bb2o_1",
            "in a2n b1 b2 vgnd vgnd vpwr vpwr out",
            &[("a2n", lv(a2n)), ("b1", lv(b1)), ("b2", lv(b2))],
            true,
            &pts,
            &dir.join(format!("literal_{a2n}{b1}{b2}")),
        );
        for (p, l) in r.points.iter().zip(&lit) {
            eprintln!("{:?} {:?}\n  literal {:?}", r.side, p, l);
            let what = format!("A1_N side {:?} ({} ns, {} pF)", r.side, p.slew, p.load);
            literal::assert_edges(&edges(p), l, REL, ABS_NS, &what);
        }
        literal::assert_swaps_caught(&lit, REL, ABS_NS, &format!("A1_N side {:?}", r.side));
    }
}

/// a2bb2o_1 B1->X (positive unate) at two points and its three side states
/// (B2 high, A1_N and A2_N not both low), ramp-driven, each against the
/// literal deck (tests/common/literal.rs), which measures each edge after a
/// real opposite edge of the input: every delay and transition within 0.5%
/// or 0.3 ps of it. With B1 low at DC a node inside the stack floats at its
/// leakage level: a rise measured from that DC state (as the deck did before
/// its history edge) comes about 0.5 ps later at the light load, past the
/// allowance.
#[test]
fn a2bb2o_b1_all_side_states_after_a_real_opposite_edge() {
    let common::PlainCell { spec, h, cell, dir, net, models } = common::plain_cell(2, "sky130_fd_sc_hd__a2bb2o_1", "a2bb2o_b1");
    let spec = common::ramp(spec);
    let pts = [(0.0230506, 0.00130547), (0.282311, 0.0232356)];
    let runs = characterize_points(&spec, &h, &models, &cell, &net, &["B1"], &pts, None, &dir).unwrap();
    let mut seen: Vec<(u8, u8, u8)> = runs.iter().map(|r| (r.side["A1_N"], r.side["A2_N"], r.side["B2"])).collect();
    seen.sort();
    assert_eq!(seen, [(0, 1, 1), (1, 0, 1), (1, 1, 1)], "side states of B1");
    for r in &runs {
        assert_eq!(r.sense, TimingSense::PositiveUnate);
        let (a1n, a2n, b2) = (r.side["A1_N"], r.side["A2_N"], r.side["B2"]);
        let lv = |b: u8| if b == 1 { 1.8 } else { 0.0 };
        let lit = literal::comb(
            &common::spinit(&spec),
            &models,
            &net,
            "sky130_fd_sc_hd__a2bb2o_1",
            "a1n a2n in b2 vgnd vgnd vpwr vpwr out",
            &[("a1n", lv(a1n)), ("a2n", lv(a2n)), ("b2", lv(b2))],
            false,
            &pts,
            &dir.join(format!("literal_{a1n}{a2n}{b2}")),
        );
        for (p, l) in r.points.iter().zip(&lit) {
            eprintln!("{:?} {:?}\n  literal {:?}", r.side, p, l);
            let what = format!("B1 side {:?} ({} ns, {} pF)", r.side, p.slew, p.load);
            literal::assert_edges(&edges(p), l, REL, ABS_NS, &what);
        }
        literal::assert_swaps_caught(&lit, REL, ABS_NS, &format!("B1 side {:?}", r.side));
    }
}

/// a2bb2o_1's four pin capacitances against a literal deck of the same method
/// (the charge a ramp of the grid's fastest slew, 0.0230506 ns, gives the pin
/// over its rise and takes back over its fall, the output on the second load,
/// 0.00130547 pF; the other pins at literal side levels): each within 0.5% of
/// the literal deck's (measured: within 0.02%). Each pin's literal rise and
/// fall values lie more than 1% apart (asserted), so rise and fall swapped
/// fail, as does a factor of 2.
#[test]
fn a2bb2o_caps() {
    let common::PlainCell { spec, h, cell, dir, net, models } = common::plain_cell(1, "sky130_fd_sc_hd__a2bb2o_1", "a2bb2o_caps");
    let spec = common::ramp(spec);
    let caps = characterize_caps(&spec, &h, &models, &cell, &net, &dir).unwrap();
    let pins: Vec<&str> = caps.iter().map(|c| c.pin.as_str()).collect();
    assert_eq!(pins, ["A1_N", "A2_N", "B1", "B2"]);
    let lit = literal::cap_by_charge(
        &common::spinit(&spec),
        &models,
        &net,
        "sky130_fd_sc_hd__a2bb2o_1",
        literal::A2BB2O_CAP_NODES,
        &literal::a2bb2o_cap_rows(),
        0.0230506,
        0.00130547,
        &dir.join("literal"),
    );
    for (c, l) in caps.iter().zip(&lit) {
        eprintln!("{c:?}\n  literal {l:?}");
    }
    let got: Vec<(String, f64, f64)> = caps.iter().map(|c| (c.pin.clone(), c.rise, c.fall)).collect();
    literal::assert_caps(&got, &lit, 0.005, "a2bb2o_1 characterized capacitance");
}

/// dfxtp_1 CLK->Q at two points against a literal deck of the flop (three
/// clock rises, D settled long before each): every delay and transition within
/// 0.5% or 0.3 ps of the literal deck's (measured: within 0.03 ps); a factor of
/// 2 fails, and so do rise and fall swapped (the literal rise and fall values
/// lie more than twice the allowance apart, asserted).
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
    let lit = literal::flop(&common::spinit(&spec), &models, &net, &pts, &dir.join("literal"));
    for (p, l) in runs[0].points.iter().zip(&lit) {
        eprintln!("{p:?}\n  literal {l:?}");
        let what = format!("dfxtp_1 CLK->Q ({} ns, {} pF)", p.slew, p.load);
        literal::assert_edges(&edges(p), l, REL, ABS_NS, &what);
    }
    literal::assert_swaps_caught(&lit, REL, ABS_NS, "dfxtp_1 CLK->Q");
    off_the_femtosecond_grid(&runs[0].points, "dfxtp_1 CLK->Q");
}

/// Every delay and transition of every point lies off the 1 fs grid (by more
/// than 0.0001 fs), so none was printed with too few digits: before the decks
/// printed times at fine resolution, dfxtp_1's cell_fall and fall_transition
/// were multiples of 10 fs at every point (the third clock rise comes after
/// 10 ns, where a meas result keeps 10 fs) and the others multiples of 1 fs or
/// 10 fs. A value resolved below 0.0001 fs lands within 0.0001 fs of a 1 fs
/// step with a chance of 2 in 10000.
fn off_the_femtosecond_grid(points: &[eclat::model::ArcPoint], what: &str) {
    for p in points {
        for (name, x) in [("cell_rise", p.cell_rise), ("cell_fall", p.cell_fall), ("rise_transition", p.rise_transition), ("fall_transition", p.fall_transition)] {
            let off = (x * 1e6 - (x * 1e6).round()).abs() * 1e-6;
            assert!(off > 1e-10, "{what} {name} at ({} ns, {} pF) = {x} ns lies on the 1 fs grid: printed with too few digits", p.slew, p.load);
        }
    }
}

/// clkbuf_4 A->X at the grid's corners (fastest slew and a light load, slowest
/// slew and the heaviest load) against a literal deck of the buffer: every
/// delay and transition within 0.5% or 0.3 ps of the literal deck's; a factor
/// of 2 fails, and so do rise and fall swapped (some point's literal rise and
/// fall delays, and some point's transitions, lie more than twice the
/// allowance apart, asserted).
#[test]
fn clkbuf4_two_points() {
    let common::PlainCell { spec, h, cell, dir, net, models } = common::plain_cell(2, "sky130_fd_sc_hd__clkbuf_4", "clkbuf4");
    let spec = common::ramp(spec);
    let pts = [(0.0230506, 0.00174681), (1.5, 0.909128)];
    let runs = characterize_points(&spec, &h, &models, &cell, &net, &[], &pts, None, &dir).unwrap();
    assert_eq!(runs.len(), 1);
    assert_eq!(runs[0].sense, TimingSense::PositiveUnate);
    let lit = literal::comb(&common::spinit(&spec), &models, &net, "sky130_fd_sc_hd__clkbuf_4", "in vgnd vgnd vpwr vpwr out", &[], false, &pts, &dir.join("literal"));
    for (p, l) in runs[0].points.iter().zip(&lit) {
        eprintln!("{p:?}\n  literal {l:?}");
        let what = format!("clkbuf_4 A->X ({} ns, {} pF)", p.slew, p.load);
        literal::assert_edges(&edges(p), l, REL, ABS_NS, &what);
    }
    literal::assert_swaps_caught(&lit, REL, ABS_NS, "clkbuf_4 A->X");
    past_a_nanosecond_off_the_femtosecond_grid(&runs[0].points[1], "clkbuf_4 A->X");
}

/// The values past 1 ns of a point (slowest slew, heaviest load), of which
/// there must be some, resolve below 1 fs: at least one lies more than
/// 0.001 fs off the 1 fs grid. A delay or transition measured as one `meas`
/// over the difference keeps seven significant digits, so past 1 ns every
/// such value was a whole count of femtoseconds; measured as differences of
/// crossings each resolved to a few attoseconds, each value lands within
/// 0.001 fs of the grid with a chance of 2 in 1000.
fn past_a_nanosecond_off_the_femtosecond_grid(p: &eclat::model::ArcPoint, what: &str) {
    let values = [("cell_rise", p.cell_rise), ("cell_fall", p.cell_fall), ("rise_transition", p.rise_transition), ("fall_transition", p.fall_transition)];
    let long: Vec<(&str, f64)> = values.iter().copied().filter(|(_, x)| *x > 1.0).collect();
    assert!(long.len() >= 2, "{what} at ({} ns, {} pF): fewer than two values past 1 ns ({values:?})", p.slew, p.load);
    let off = |x: f64| (x * 1e6 - (x * 1e6).round()).abs();
    eprintln!("{what} past 1 ns, fs off the 1 fs grid: {:?}", long.iter().map(|(n, x)| (*n, off(*x))).collect::<Vec<_>>());
    assert!(
        long.iter().any(|(_, x)| off(*x) > 1e-3),
        "{what} at ({} ns, {} pF): every value past 1 ns lies on the 1 fs grid ({long:?}): measured with seven significant digits",
        p.slew,
        p.load
    );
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
    let fast = |r: &eclat::sim::ngspice::Record| r.fine("sa", "clkbuf_4").unwrap().abs().min(r.fine("sb", "clkbuf_4").unwrap().abs()) * 1e9;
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
