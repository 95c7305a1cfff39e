//! Real ngspice runs of the verification decks with ramp inputs (need
//! $PDK_ROOT and ngspice); the gate-shaped input's runs are in
//! tests/verify_gate.rs.

mod common;
use eclat::model::Edge;
use common::literal;
use eclat::sim::verify::{verify_caps, verify_points, VerifyPoint};
use eclat::spec::InputMode;

/// Allowed difference from a literal deck's value: 0.5% of it or 0.3 ps,
/// whichever is larger (the direct runs step at most 3 ps here, the literal
/// decks 0.5 ps; measured: within 0.25 ps).
const REL: f64 = 0.005;
/// See [`REL`], ns.
const ABS_NS: f64 = 0.0003;

/// a2bb2o_1 at one unseen point (0.19 ns, 0.015 pF), every input and side
/// state; the A1_N records (three side states, each edge) against a literal
/// deck of the same cell, side levels and ramps: the crossing that follows each
/// input edge (the output falls after A1_N rises, rises after it falls),
/// delay and transition, within 0.5% or 0.3 ps of the literal deck's. A factor
/// of 2 fails, and so do rise and fall swapped (for each side state the
/// literal rise and fall values lie more than twice the allowance apart,
/// asserted). The far crossing of each record (the other direction, met only
/// after the input's next edge) is that next edge's record's near crossing,
/// shifted by the time between the two input edges (within 0.1 fs).
#[test]
fn a2bb2o_verify_one_unseen_point() {
    let common::PlainCell { mut spec, h, cell, dir, net, models } = common::plain_cell(2, "sky130_fd_sc_hd__a2bb2o_1", "verify_a2bb2o");
    spec.sample.input.mode = InputMode::Ramp;
    // A point off the grid in both axes (an unseen point of the spec before
    // issue 33; the test's literal decks are written for it).
    let pt = [0.19, 0.015];
    assert!(!cell.slews_ns.contains(&pt[0]) && !cell.loads_pf.contains(&pt[1]));
    let t0 = std::time::Instant::now();
    let v = verify_points(&spec, &h, &models, &cell, &net, None, &[pt], &dir).unwrap();
    eprintln!("verify a2bb2o_1: {} records in {:.1} s", v.len(), t0.elapsed().as_secs_f64());
    // 4 inputs x 3 side states x 2 edges.
    assert_eq!(v.len(), 24);
    // A ramp is built to the point's slew: the record's pin slew is that slew.
    assert!(v.iter().all(|p| p.pin_slew == pt[0] && p.tuned_cap.is_none()));
    let a1n: Vec<&VerifyPoint> = v.iter().filter(|p| p.arc.related_pin == "A1_N").collect();
    assert_eq!(a1n.len(), 6);
    let lv = |b: u8| if b == 1 { 1.8 } else { 0.0 };
    let mut states = Vec::new();
    for r in a1n.iter().filter(|p| p.input_edge == Edge::Rise) {
        let (a2n, b1, b2) = (r.side["A2_N"], r.side["B1"], r.side["B2"]);
        states.push((a2n, b1, b2));
        let f = a1n.iter().find(|p| p.input_edge == Edge::Fall && p.side == r.side).unwrap();
        // Negative unate: low after the rise, high after the fall.
        assert_eq!((r.out_before, f.out_before), (1, 0), "{r:?} {f:?}");
        let lit = literal::comb(
            &common::spinit(&spec),
            &models,
            &net,
            "sky130_fd_sc_hd__a2bb2o_1",
            "in a2n b1 b2 vgnd vgnd vpwr vpwr out",
            &[("a2n", lv(a2n)), ("b1", lv(b1)), ("b2", lv(b2))],
            true,
            &[(pt[0], pt[1])],
            &dir.join(format!("literal_{a2n}{b1}{b2}")),
        );
        let (df, tf) = r.out[&Edge::Fall].unwrap();
        let (dr, tr) = f.out[&Edge::Rise].unwrap();
        let got = literal::Edges { cell_rise: dr, cell_fall: df, rise_transition: tr, fall_transition: tf };
        eprintln!("A1_N side {:?}: {got:?}\n  literal {:?}", r.side, lit[0]);
        let what = format!("a2bb2o_1 A1_N side {:?} (verify)", r.side);
        literal::assert_edges(&got, &lit[0], REL, ABS_NS, &what);
        literal::assert_swaps_caught(&lit, REL, ABS_NS, &what);
        // The far crossings: the rise after the input's rise is the one after
        // its fall; the fall after the input's fall is the one after its next rise.
        let gap = f.t_in - r.t_in;
        let (far_r, _) = r.out[&Edge::Rise].unwrap();
        assert!((far_r - (gap + dr)).abs() < 1e-4, "{what}: far rise {far_r} ns, next edge's rise {dr} ns + {gap} ns");
        let (far_f, _) = f.out[&Edge::Fall].unwrap();
        assert!(far_f > dr, "{what}: far fall {far_f} ns before the input's next rise");
    }
    states.sort();
    assert_eq!(states, [(0, 0, 0), (0, 0, 1), (0, 1, 0)], "side states of A1_N");
}

/// a2bb2o_1 B1->X (positive unate) at the grid's first point and at one
/// unseen point, ramp-driven, in B1's three side states: each record's near
/// crossing (the rise after B1's rise, the fall after its fall) against the
/// literal deck, which measures each edge after a real opposite edge of the
/// input, within 0.5% or 0.3 ps. With B1 low at DC a node inside the stack
/// floats at its leakage level: a rise measured from that DC state (as the
/// direct runs did before their history edge) comes about 0.5 ps later at the
/// light load, past the allowance.
#[test]
fn a2bb2o_b1_verify_after_a_real_opposite_edge() {
    let common::PlainCell { mut spec, h, cell, dir, net, models } = common::plain_cell(1, "sky130_fd_sc_hd__a2bb2o_1", "verify_a2bb2o_b1");
    spec.sample.input.mode = InputMode::Ramp;
    let pts = [[0.0230506, 0.00130547], cell.unseen[1]];
    let v = verify_points(&spec, &h, &models, &cell, &net, None, &pts, &dir).unwrap();
    let b1: Vec<&VerifyPoint> = v.iter().filter(|p| p.arc.related_pin == "B1").collect();
    assert_eq!(b1.len(), 2 * 3 * 2, "points x side states x edges");
    let lv = |b: u8| if b == 1 { 1.8 } else { 0.0 };
    let mut states = Vec::new();
    for r in b1.iter().filter(|p| p.input_edge == Edge::Rise && p.slew == pts[0][0]) {
        let (a1n, a2n, b2) = (r.side["A1_N"], r.side["A2_N"], r.side["B2"]);
        states.push((a1n, a2n, b2));
        let lit = literal::comb(
            &common::spinit(&spec),
            &models,
            &net,
            "sky130_fd_sc_hd__a2bb2o_1",
            "a1n a2n in b2 vgnd vgnd vpwr vpwr out",
            &[("a1n", lv(a1n)), ("a2n", lv(a2n)), ("b2", lv(b2))],
            false,
            &[(pts[0][0], pts[0][1]), (pts[1][0], pts[1][1])],
            &dir.join(format!("literal_{a1n}{a2n}{b2}")),
        );
        for (k, pt) in pts.iter().enumerate() {
            let rec = |e: Edge| *b1.iter().find(|p| p.input_edge == e && p.side == r.side && p.slew == pt[0]).unwrap();
            let (rise, fall) = (rec(Edge::Rise), rec(Edge::Fall));
            // Positive unate: low before the rise, high before the fall.
            assert_eq!((rise.out_before, fall.out_before), (0, 1));
            let (dr, tr) = rise.out[&Edge::Rise].unwrap();
            let (df, tf) = fall.out[&Edge::Fall].unwrap();
            let got = literal::Edges { cell_rise: dr, cell_fall: df, rise_transition: tr, fall_transition: tf };
            eprintln!("B1 side {:?} {pt:?}: {got:?}\n  literal {:?}", r.side, lit[k]);
            literal::assert_edges(&got, &lit[k], REL, ABS_NS, &format!("a2bb2o_1 B1 side {:?} {pt:?} (verify)", r.side));
        }
        literal::assert_swaps_caught(&lit, REL, ABS_NS, &format!("a2bb2o_1 B1 side {:?} (verify)", r.side));
    }
    states.sort();
    assert_eq!(states, [(0, 1, 1), (1, 0, 1), (1, 1, 1)], "side states of B1");
}

/// dfxtp_1 CLK->Q at one unseen point: the clock rise after which Q rises and
/// the one after which it falls, each against a literal deck of the flop (its
/// own clock and data sequence): delay and transition within 0.5% or 0.3 ps of
/// the literal deck's; a factor of 2 fails, and so do rise and fall swapped
/// (the literal rise and fall values lie more than twice the allowance apart,
/// asserted). The first record's far crossing (Q falls only at the next clock
/// rise) is the second record's near crossing shifted by the clock period
/// (within 0.1 fs).
#[test]
fn dfxtp_verify_one_point() {
    let common::PlainCell { mut spec, h, cell, dir, net, models } = common::plain_cell(1, "sky130_fd_sc_hd__dfxtp_1", "verify_dfxtp");
    spec.sample.input.mode = InputMode::Ramp;
    let pt = cell.unseen[0];
    let v = verify_points(&spec, &h, &models, &cell, &net, None, &[pt], &dir).unwrap();
    eprintln!("{v:?}");
    assert_eq!(v.len(), 2);
    assert_eq!(v[0].out_before, 0);
    assert_eq!(v[1].out_before, 1);
    let lit = literal::flop(&common::spinit(&spec), &models, &net, &[(pt[0], pt[1])], &dir.join("literal"));
    let (dr, tr) = v[0].out[&Edge::Rise].unwrap();
    let (df, tf) = v[1].out[&Edge::Fall].unwrap();
    let got = literal::Edges { cell_rise: dr, cell_fall: df, rise_transition: tr, fall_transition: tf };
    eprintln!("dfxtp_1 {pt:?}: {got:?}\n  literal {:?}", lit[0]);
    literal::assert_edges(&got, &lit[0], REL, ABS_NS, "dfxtp_1 CLK->Q (verify)");
    literal::assert_swaps_caught(&lit, REL, ABS_NS, "dfxtp_1 CLK->Q (verify)");
    let gap = v[1].t_in - v[0].t_in;
    let (far, _) = v[0].out[&Edge::Fall].unwrap();
    assert!((far - (gap + df)).abs() < 1e-4, "far fall {far} ns, next edge's fall {df} ns + {gap} ns");
    // Printed at fine resolution: the same crossing from both clock rises
    // agrees to 0.01 fs, and no delay or transition lies on the 1 fs grid (by more than 0.1 fs; a chance
    // of 2 in 10000 for a value measured to the attosecond). The clock's own
    // crossings are not among them: the PWL clock crosses its threshold at
    // times of a few digits by construction.
    assert!((far - (gap + df)).abs() < 1e-8, "far fall {far} ns, next edge's fall {df} ns + {gap} ns: not to 0.01 fs");
    for (name, x) in [("cell_rise", dr), ("cell_fall", df), ("rise_transition", tr), ("fall_transition", tf)] {
        let off = (x * 1e6 - (x * 1e6).round()).abs() * 1e-6;
        assert!(off > 1e-10, "dfxtp_1 CLK->Q (verify) {name} = {x} ns lies on the 1 fs grid: printed with too few digits");
    }
}

/// a2bb2o_1's four pin capacitances by the direct runs' RC method against a
/// literal deck of the same method (a 1 ps step through 50 kohm, the time to
/// the pin's 0.9 V crossing over R ln 2; the output on the second load,
/// 0.00130547 pF; the other pins at literal side levels): each within 0.5% of
/// the literal deck's (measured: within 0.04%); each pin's literal rise and
/// fall values lie more than 1% apart (asserted), so rise and fall swapped
/// fail, as does a factor of 2.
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
    let pins: Vec<&str> = c.iter().map(|x| x.pin.as_str()).collect();
    assert_eq!(pins, ["A1_N", "A2_N", "B1", "B2"]);
    let lit = literal::cap_by_rc(
        &common::spinit(&spec),
        &models,
        &net,
        "sky130_fd_sc_hd__a2bb2o_1",
        literal::A2BB2O_CAP_NODES,
        &literal::a2bb2o_cap_rows(),
        0.00130547,
        &dir.join("literal"),
    );
    for (x, l) in c.iter().zip(&lit) {
        eprintln!("{x:?}\n  literal {l:?}");
    }
    let got: Vec<(String, f64, f64)> = c.iter().map(|x| (x.pin.clone(), x.rise, x.fall)).collect();
    literal::assert_caps(&got, &lit, 0.005, "a2bb2o_1 direct-run capacitance");
}
