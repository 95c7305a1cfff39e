//! Edges as a path sees them (issue 20, item 8): a table entry is measured
//! after a real opposite edge of the related pin, never from the DC state.
//! Real ngspice runs (need $PDK_ROOT and ngspice; a missing one fails).

mod common;
use common::literal;
use eclat::model::Edge;
use eclat::sim::characterize::characterize_points_full;
use eclat::sim::verify::verify_points;

/// The planted case: a2bb2o_1 B1->X with the side pins set so that B1
/// switches X, gate-driven (the spec's chain, inv_6, on plain netlists), at
/// one grid point. With B1 at a DC level a node inside the transistor stack
/// floats at its leakage level; a path never shows the cell that state. In
/// each of B1's three side states the product's cell_fall and cell_rise lie
/// within 0.2 ps or 0.2% of a literal deck that drives the pin through inv_6
/// with the product's tuned capacitor for that edge and measures it after a
/// real opposite edge of the pin (the product's gap: the measured edge's
/// source step 0.02 + 4 x ramp + 1 + 30 ns/pF x load after the history
/// step), and the same literal deck started from the DC state differs from
/// the product by more than twice that bound (cell_fall about 2.6 ps,
/// cell_rise about 0.56 ps): a from-DC table fails here.
#[test]
fn a2bb2o_b1_table_follows_a_real_opposite_edge() {
    let mut c = common::plain_cell(2, "sky130_fd_sc_hd__a2bb2o_1", "edges_a2bb2o_b1");
    let drive = common::plain_drive(&c.spec, &c.dir.join("net"));
    let mut nets = vec![c.net.clone()];
    nets.extend(drive.stages.iter().map(|s| s.netlist.clone()));
    c.models = common::models(&c.spec, &nets, &c.dir);
    assert_eq!(drive.stages.iter().map(|s| s.cell.as_str()).collect::<Vec<_>>(), ["sky130_fd_sc_hd__inv_6"], "the literal deck's chain");
    let (s, l) = (0.0531329, 0.00340849);
    let t0 = std::time::Instant::now();
    let ch = characterize_points_full(&c.spec, &c.h, &c.models, &c.cell, &c.net, &["B1"], &[(s, l)], Some(&drive), &c.dir).unwrap();
    eprintln!("a2bb2o_1 B1, 3 side states x 1 point, gate-driven: {:.1} s", t0.elapsed().as_secs_f64());
    assert_eq!(ch.runs.len(), 3, "side states of B1");
    let ramp = s / 0.6;
    let gap = 0.02 + 4.0 * ramp + 1.0 + 30.0 * l;
    let lv = |b: u8| if b == 1 { 1.8 } else { 0.0 };
    let inv6 = drive.stages[0].netlist.clone();
    for (r, e) in ch.runs.iter().flat_map(|r| [(r, Edge::Rise), (r, Edge::Fall)]) {
        let p = &r.points[0];
        // Positive unate: the output's edge is the pin's.
        let got = if e == Edge::Rise { p.cell_rise } else { p.cell_fall };
        let t = ch.tunings.iter().find(|t| t.side == r.side && t.edge == e && t.target_ns == s).unwrap();
        let (a1n, a2n, b2) = (r.side["A1_N"], r.side["A2_N"], r.side["B2"]);
        let sides = [("a1n", lv(a1n)), ("a2n", lv(a2n)), ("b2", lv(b2))];
        let tag = format!("{a1n}{a2n}{b2}{}", e.word());
        let lit = |h: Option<f64>, name: &str| {
            literal::gate_edge(
                &common::spinit(&c.spec),
                &c.models,
                &[&c.net, &inv6],
                "sky130_fd_sc_hd__a2bb2o_1",
                "a1n a2n p b2 vgnd vgnd vpwr vpwr out",
                &sides,
                e == Edge::Rise,
                e == Edge::Rise,
                t.cx_pf,
                l,
                ramp,
                h,
                &c.dir.join(format!("lit_{name}_{tag}")),
            )
        };
        let (after, _, ps) = lit(Some(gap), "after");
        let (dc, _, _) = lit(None, "dc");
        let bound = (0.002 * after).max(0.0002);
        eprintln!(
            "side {:?} cell_{}: product {got:.5} ns; literal after a real opposite edge {after:.5} ns (pin slew {ps:.5} ns), from DC {dc:.5} ns; bound {:.2} ps",
            r.side,
            e.word(),
            bound * 1e3
        );
        assert!((got - after).abs() <= bound, "side {:?}: cell_{} {got} ns, literal deck after a real opposite edge {after} ns", r.side, e.word());
        assert!((got - dc).abs() > 2.0 * bound, "side {:?}: cell_{}: the from-DC literal {dc} ns lies within twice the bound of {got}", r.side, e.word());
    }
}

/// The planted case in the direct runs (their own decks and code): a2bb2o_1
/// B1->X gate-driven at the same grid point, each side state's records of
/// B1's rise and fall (the output follows the pin) within 0.2 ps or 0.2% of
/// the literal deck driven through inv_6 with the direct run's own tuned
/// capacitor for that edge, measuring after a real opposite edge of the pin
/// (the direct run's gap: each measured source step 0.02 + 2 ramps + the
/// settle time 1 + 4 ramps + 30 ns/pF x load after the one before), and more
/// than twice that bound from the same deck started from the DC state (the
/// rise about 0.56 ps, the fall about 2.5 ps).
#[test]
fn a2bb2o_b1_direct_runs_follow_a_real_opposite_edge() {
    let mut c = common::plain_cell(1, "sky130_fd_sc_hd__a2bb2o_1", "edges_a2bb2o_b1_direct");
    let drive = common::plain_drive(&c.spec, &c.dir.join("net"));
    let mut nets = vec![c.net.clone()];
    nets.extend(drive.stages.iter().map(|s| s.netlist.clone()));
    c.models = common::models(&c.spec, &nets, &c.dir);
    assert_eq!(drive.stages.iter().map(|s| s.cell.as_str()).collect::<Vec<_>>(), ["sky130_fd_sc_hd__inv_6"], "the literal deck's chain");
    let (s, l) = (0.0531329, 0.00340849);
    let v = verify_points(&c.spec, &c.h, &c.models, &c.cell, &c.net, Some(&drive), &[[s, l]], &c.dir).unwrap();
    let b1: Vec<_> = v.iter().filter(|p| p.arc.related_pin == "B1").collect();
    assert_eq!(b1.len(), 6, "side states of B1, two records each");
    let ramp = s / 0.6;
    let gap = 0.02 + 2.0 * ramp + 1.0 + 4.0 * ramp + 30.0 * l;
    let lv = |b: u8| if b == 1 { 1.8 } else { 0.0 };
    let inv6 = drive.stages[0].netlist.clone();
    for p in b1 {
        // Positive unate: the output follows the pin.
        let e = p.input_edge;
        let (d, _) = p.out[&e].unwrap();
        let cx = p.tuned_cap.unwrap();
        let (a1n, a2n, b2) = (p.side["A1_N"], p.side["A2_N"], p.side["B2"]);
        let sides = [("a1n", lv(a1n)), ("a2n", lv(a2n)), ("b2", lv(b2))];
        let tag = format!("{a1n}{a2n}{b2}{}", e.word());
        let lit = |h: Option<f64>, name: &str| {
            literal::gate_edge(
                &common::spinit(&c.spec),
                &c.models,
                &[&c.net, &inv6],
                "sky130_fd_sc_hd__a2bb2o_1",
                "a1n a2n p b2 vgnd vgnd vpwr vpwr out",
                &sides,
                e == Edge::Rise,
                e == Edge::Rise,
                cx,
                l,
                ramp,
                h,
                &c.dir.join(format!("lit_{name}_{tag}")),
            )
        };
        let (after, _, ps) = lit(Some(gap), "after");
        let (dc, _, _) = lit(None, "dc");
        let bound = (0.002 * after).max(0.0002);
        eprintln!(
            "side {:?} pin {}: direct run delay {d:.5} ns (pin slew {:.5} ns); literal after a real opposite edge {after:.5} ns (pin slew {ps:.5} ns), from DC {dc:.5} ns",
            p.side,
            e.word(),
            p.pin_slew
        );
        assert!((d - after).abs() <= bound, "side {:?} pin {}: direct run {d} ns, literal deck after a real opposite edge {after} ns", p.side, e.word());
        assert!((d - dc).abs() > 2.0 * bound, "side {:?} pin {}: the from-DC literal {dc} ns lies within twice the bound of {d}", p.side, e.word());
    }
}
