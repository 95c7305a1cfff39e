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
/// one grid point. With B1 high at DC a node inside the transistor stack
/// floats at its leakage level; a path never shows the cell that state. In
/// each of B1's three side states the product's cell_fall lies within 0.5 ps
/// or 0.2% of a literal deck that drives the pin through inv_6 with the
/// product's tuned capacitor and measures the fall after a real rise of the
/// pin (the product's gap: the measured edge's source step 0.02 + 4 x ramp +
/// 1 + 30 ns/pF x load after the history step), and the same literal deck
/// started from the DC state differs from the product by more than twice
/// that bound (a from-DC table would fail here).
#[test]
fn a2bb2o_b1_cell_fall_follows_a_real_rise() {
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
    for r in &ch.runs {
        let p = &r.points[0];
        let t = ch.tunings.iter().find(|t| t.side == r.side && t.edge == Edge::Fall && t.target_ns == s).unwrap();
        let (a1n, a2n, b2) = (r.side["A1_N"], r.side["A2_N"], r.side["B2"]);
        let sides = [("a1n", lv(a1n)), ("a2n", lv(a2n)), ("b2", lv(b2))];
        let tag = format!("{a1n}{a2n}{b2}");
        let lit = |h: Option<f64>, name: &str| {
            literal::gate_edge(
                &common::spinit(&c.spec),
                &c.models,
                &[&c.net, &inv6],
                "sky130_fd_sc_hd__a2bb2o_1",
                "a1n a2n p b2 vgnd vgnd vpwr vpwr out",
                &sides,
                false,
                false,
                t.cx_pf,
                l,
                ramp,
                h,
                &c.dir.join(format!("lit_{name}_{tag}")),
            )
        };
        let (after, _, ps) = lit(Some(gap), "after");
        let (dc, _, _) = lit(None, "dc");
        let bound = (0.002 * after).max(0.0005);
        eprintln!(
            "side {:?}: product cell_fall {:.5} ns; literal after a real rise {after:.5} ns (pin slew {ps:.5} ns), from DC {dc:.5} ns; bound {:.2} ps",
            r.side,
            p.cell_fall,
            bound * 1e3
        );
        assert!((p.cell_fall - after).abs() <= bound, "side {:?}: cell_fall {} ns, literal deck after a real rise {after} ns", r.side, p.cell_fall);
        assert!((p.cell_fall - dc).abs() > 2.0 * bound, "side {:?}: the from-DC literal {dc} ns lies within twice the bound of {}", r.side, p.cell_fall);
    }
}

/// The planted case in the direct runs (their own decks and code): a2bb2o_1
/// B1->X gate-driven at the same grid point, each side state's record of B1's
/// fall (the output's fall delay) within 0.5 ps or 0.2% of the literal deck
/// driven through inv_6 with the direct run's own tuned capacitor, measuring
/// after a real rise of the pin (the direct run's gap: the measured fall's
/// source step 0.02 + 2 ramps + the settle time 1 + 4 ramps + 30 ns/pF x load
/// after the rise's), and more than twice that bound from the same deck
/// started from the DC state.
#[test]
fn a2bb2o_b1_direct_run_fall_follows_a_real_rise() {
    let mut c = common::plain_cell(1, "sky130_fd_sc_hd__a2bb2o_1", "edges_a2bb2o_b1_direct");
    let drive = common::plain_drive(&c.spec, &c.dir.join("net"));
    let mut nets = vec![c.net.clone()];
    nets.extend(drive.stages.iter().map(|s| s.netlist.clone()));
    c.models = common::models(&c.spec, &nets, &c.dir);
    assert_eq!(drive.stages.iter().map(|s| s.cell.as_str()).collect::<Vec<_>>(), ["sky130_fd_sc_hd__inv_6"], "the literal deck's chain");
    let (s, l) = (0.0531329, 0.00340849);
    let v = verify_points(&c.spec, &c.h, &c.models, &c.cell, &c.net, Some(&drive), &[[s, l]], &c.dir).unwrap();
    let falls: Vec<_> = v.iter().filter(|p| p.arc.related_pin == "B1" && p.input_edge == Edge::Fall).collect();
    assert_eq!(falls.len(), 3, "side states of B1");
    let ramp = s / 0.6;
    let gap = 0.02 + 2.0 * ramp + 1.0 + 4.0 * ramp + 30.0 * l;
    let lv = |b: u8| if b == 1 { 1.8 } else { 0.0 };
    let inv6 = drive.stages[0].netlist.clone();
    for p in falls {
        let (d, _) = p.out[&Edge::Fall].unwrap();
        let cx = p.tuned_cap.unwrap();
        let (a1n, a2n, b2) = (p.side["A1_N"], p.side["A2_N"], p.side["B2"]);
        let sides = [("a1n", lv(a1n)), ("a2n", lv(a2n)), ("b2", lv(b2))];
        let tag = format!("{a1n}{a2n}{b2}");
        let lit = |h: Option<f64>, name: &str| {
            literal::gate_edge(
                &common::spinit(&c.spec),
                &c.models,
                &[&c.net, &inv6],
                "sky130_fd_sc_hd__a2bb2o_1",
                "a1n a2n p b2 vgnd vgnd vpwr vpwr out",
                &sides,
                false,
                false,
                cx,
                l,
                ramp,
                h,
                &c.dir.join(format!("lit_{name}_{tag}")),
            )
        };
        let (after, _, ps) = lit(Some(gap), "after");
        let (dc, _, _) = lit(None, "dc");
        let bound = (0.002 * after).max(0.0005);
        eprintln!(
            "side {:?}: direct run fall delay {d:.5} ns (pin slew {:.5} ns); literal after a real rise {after:.5} ns (pin slew {ps:.5} ns), from DC {dc:.5} ns",
            p.side, p.pin_slew
        );
        assert!((d - after).abs() <= bound, "side {:?}: direct run {d} ns, literal deck after a real rise {after} ns", p.side);
        assert!((d - dc).abs() > 2.0 * bound, "side {:?}: the from-DC literal {dc} ns lies within twice the bound of {d}", p.side);
    }
}
