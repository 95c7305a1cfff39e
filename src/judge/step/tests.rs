//! Unit tests of src/judge/step.rs: values just inside and just past the
//! bound on each side of it and in each of its parts (relative and absolute),
//! one table of several past the bound while the rest pass, and missing or
//! garbled inputs (a value that is not a number, a point, run, pin or crossing
//! on one side only), which must be errors. The finer sessions' steps: just
//! inside and just past the divided rule on each side (the rule's part and
//! its floor), one session of several off it, and a step missing or garbled.

use super::*;
use crate::model::{ArcPoint, TimingSense};

const B: Bound = Bound { rel: 0.002, abs: 0.0005 };

fn arc(pin: &str) -> ArcId {
    ArcId { cell: "c".into(), related_pin: pin.into(), pin: "X".into() }
}

fn side(b: u8) -> SideState {
    [("B".to_string(), b)].into_iter().collect()
}

/// A run of four points whose tables hold `v`, `v`+0.1, `v`+0.2, `v`+0.3 at
/// every point.
fn run(pin: &str, b: u8, v: f64) -> ArcRun {
    let points = [(0.1, 0.01), (0.1, 0.02), (0.2, 0.01), (0.2, 0.02)]
        .iter()
        .map(|&(slew, load)| ArcPoint { slew, load, cell_rise: v, cell_fall: v + 0.1, rise_transition: v + 0.2, fall_transition: v + 0.3 })
        .collect();
    ArcRun { arc: arc(pin), side: side(b), sense: TimingSense::PositiveUnate, points, steps: vec![] }
}

fn one(groups: &[GroupChange], item_end: &str) -> GroupChange {
    let g: Vec<&GroupChange> = groups.iter().filter(|g| g.item.ends_with(item_end)).collect();
    assert_eq!(g.len(), 1, "{item_end}: {groups:?}");
    g[0].clone()
}

#[test]
fn bound_takes_the_greater_part() {
    // 1 ns: 0.2% = 2 ps over 0.5 ps; 0.1 ns: 0.2 ps under 0.5 ps.
    assert!((B.allowed(1.0) - 0.002).abs() < 1e-15);
    assert_eq!(B.allowed(0.1), 0.0005);
    // A negative value (a delay can be) takes its magnitude.
    assert!((B.allowed(-1.0) - 0.002).abs() < 1e-15);
}

#[test]
fn relative_part_just_inside_and_past_on_each_side() {
    // 1 ns: allowed 2 ps. Up and down, just inside and just past.
    for sign in [1.0, -1.0] {
        let inside = EntryChange::new("p".into(), 1.0, 1.0 + sign * 0.002 * 0.999, B).unwrap();
        assert!(!inside.past() && inside.ratio() < 1.0);
        let past = EntryChange::new("p".into(), 1.0, 1.0 + sign * 0.002 * 1.001, B).unwrap();
        assert!(past.past() && past.ratio() > 1.0);
        assert!((past.rel() - sign * 0.002 * 1.001).abs() < 1e-9);
    }
}

#[test]
fn absolute_part_just_inside_and_past_on_each_side() {
    // 0.1 ns: allowed 0.5 ps (0.5%, well past the relative part's 0.2%).
    for sign in [1.0, -1.0] {
        assert!(!EntryChange::new("p".into(), 0.1, 0.1 + sign * 0.0005 * 0.999, B).unwrap().past());
        assert!(EntryChange::new("p".into(), 0.1, 0.1 + sign * 0.0005 * 1.001, B).unwrap().past());
    }
}

#[test]
fn garbled_values_are_errors() {
    for (a, b) in [(f64::NAN, 1.0), (1.0, f64::NAN), (f64::INFINITY, 1.0), (1.0, f64::NEG_INFINITY)] {
        let e = EntryChange::new("here".into(), a, b, B).unwrap_err();
        assert!(e.contains("here") && e.contains("not a number"), "{e}");
    }
    // A bound that allows nothing (a capacitance of 0 with no absolute part).
    assert!(EntryChange::new("here".into(), 0.0, 0.0, Bound { rel: 0.002, abs: 0.0 }).is_err());
    assert!(group("k", "t", "item", vec![]).unwrap_err().contains("item"));
}

#[test]
fn one_table_of_several_fails_while_the_rest_pass() {
    let base = vec![run("A", 0, 1.0), run("A", 1, 1.0), run("B", 0, 0.1)];
    let mut fine = base.clone();
    // A->X side {B=1} cell_fall at one point: 1.1 ns moves 3 ps (past 2.2 ps).
    fine[1].points[2].cell_fall += 0.003;
    // Every other value moves by less than its bound.
    for r in fine.iter_mut() {
        for p in r.points.iter_mut() {
            p.cell_rise += 0.0004;
        }
    }
    let groups = compare_runs("plain", &base, &fine, B).unwrap();
    assert_eq!(groups.len(), 12);
    let bad = one(&groups, "side {B=1} cell_fall");
    assert_eq!((bad.past, bad.entries), (1, 4));
    assert_eq!(bad.worst.at, "(0.2 ns, 0.01 pF)");
    assert!((bad.worst.change() - 0.003).abs() < 1e-12);
    let rows: Vec<GateRow> = groups.iter().map(|g| gate_row(Gate::StepConvergence, g)).collect();
    let misses: Vec<&GateRow> = rows.iter().filter(|r| !r.pass).collect();
    assert_eq!(misses.len(), 1, "{rows:?}");
    assert!(misses[0].item.contains("c A->X side {B=1} cell_fall") && misses[0].value > misses[0].limit);
    // Every passing row's figure is within its limit.
    assert!(rows.iter().filter(|r| r.pass).all(|r| r.value <= r.limit));
    // B->X cell_rise: 0.4 ps of 0.1 ns is inside the 0.5 ps part (0.4%).
    let b = one(&groups, "c B->X side {B=0} cell_rise");
    assert!(b.past == 0 && (b.largest_rel.rel() - 0.004).abs() < 1e-9);
}

#[test]
fn runs_in_another_order_give_the_same_groups() {
    let base = vec![run("A", 0, 1.0), run("B", 0, 0.5)];
    let mut fine = vec![run("B", 0, 0.5), run("A", 0, 1.0)];
    fine[1].points.reverse();
    fine[1].points[0].rise_transition += 0.01;
    let groups = compare_runs("plain", &base, &fine, B).unwrap();
    let g = one(&groups, "c A->X side {B=0} rise_transition");
    // The reversed list's first point is (0.2, 0.02).
    assert_eq!((g.past, g.worst.at.as_str()), (1, "(0.2 ns, 0.02 pF)"));
}

#[test]
fn missing_or_garbled_runs_are_errors() {
    let base = vec![run("A", 0, 1.0), run("A", 1, 1.0)];
    // A run missing at the finer step.
    let e = compare_runs("plain", &base, &base[..1], B).unwrap_err();
    assert!(e.contains("2 characterization runs") && e.contains("1 at the finer step"), "{e}");
    // The same count, another side state in place of one; or one given twice.
    let e = compare_runs("plain", &base, &[run("A", 0, 1.0), run("A", 2, 1.0)], B).unwrap_err();
    assert!(e.contains("side {B=1}") && e.contains("none at the finer step"), "{e}");
    let e = compare_runs("plain", &base, &[run("A", 0, 1.0), run("A", 0, 1.0)], B).unwrap_err();
    assert!(e.contains("side {B=0}") && e.contains("more than one"), "{e}");
    // A finer run with no point.
    let mut fine = base.clone();
    fine[0].points.clear();
    assert!(compare_runs("plain", &base, &fine, B).unwrap_err().contains("no point at the finer step"));
    // A subset of the points is compared at those points only.
    let mut fine = base.clone();
    fine[0].points.truncate(2);
    let g = compare_runs("plain", &base, &fine, B).unwrap();
    assert_eq!(g[0].entries, 2, "{g:?}");
    // A point moved off the grid (same count).
    let mut fine = base.clone();
    fine[0].points[3].load = 0.03;
    let e = compare_runs("plain", &base, &fine, B).unwrap_err();
    assert!(e.contains("(0.2 ns, 0.03 pF) of the finer step: none at the rule's step"), "{e}");
    // A value that is not a number.
    let mut fine = base.clone();
    fine[1].points[0].fall_transition = f64::NAN;
    let e = compare_runs("plain", &base, &fine, B).unwrap_err();
    assert!(e.contains("fall_transition") && e.contains("not a number"), "{e}");
}

fn cap(pin: &str, rise: f64, fall: f64) -> PinCap {
    PinCap { cell: "c".into(), pin: pin.into(), rise, fall }
}

#[test]
fn capacitances_relative_bound_on_each_side() {
    let base = vec![cap("A", 0.002, 0.0021), cap("B", 0.003, 0.003)];
    // A rise just inside 0.2% down; B fall just past 0.2% up.
    let fine = vec![cap("A", 0.002 * (1.0 - 0.002 * 0.999), 0.0021), cap("B", 0.003, 0.003 * (1.0 + 0.002 * 1.001))];
    let g = compare_caps("plain", &base, &fine, 0.002).unwrap();
    assert_eq!(g.len(), 2);
    assert_eq!((g[0].past, g[1].past), (0, 1));
    assert_eq!(g[1].worst.at, "fall_capacitance");
    assert_eq!(g[0].table, CAPACITANCE);
    // A pin missing, another pin in its place, a capacitance that is not a number.
    assert!(compare_caps("plain", &base, &fine[..1], 0.002).is_err());
    assert!(compare_caps("plain", &base, &[cap("A", 0.002, 0.0021), cap("C", 0.003, 0.003)], 0.002).unwrap_err().contains("c B capacitance"));
    assert!(compare_caps("plain", &base, &[cap("A", f64::NAN, 0.0021), cap("B", 0.003, 0.003)], 0.002).is_err());
}

const D: Bound = Bound { rel: 0.005, abs: 0.001 };

fn vp(b: u8, input_edge: Edge, out_before: u8, rise: Option<(f64, f64)>, fall: Option<(f64, f64)>) -> VerifyPoint {
    let out = [(Edge::Rise, rise), (Edge::Fall, fall)].into_iter().collect();
    VerifyPoint { arc: arc("A"), side: side(b), slew: 0.19, pin_slew: 0.19, tuned_cap: None, load: 0.015, input_edge, out_before, t_in: 1.0, step: 0.003, out }
}

fn direct(records: Vec<VerifyPoint>) -> BTreeMap<ArcId, Vec<VerifyPoint>> {
    [(arc("A"), records)].into_iter().collect()
}

#[test]
fn direct_runs_each_delay_and_transition_on_each_side_of_the_bound() {
    let base = direct(vec![vp(0, Edge::Rise, 0, Some((0.2, 0.1)), None), vp(0, Edge::Fall, 1, None, Some((0.4, 0.15)))]);
    // 0.4 ns: allowed 2 ps (0.5%); 0.1 ns: 1 ps (the absolute part).
    let fine = direct(vec![vp(0, Edge::Rise, 0, Some((0.2, 0.1 + 0.001 * 0.999)), None), vp(0, Edge::Fall, 1, None, Some((0.4 - 0.002 * 0.999, 0.15)))]);
    let g = compare_direct("plain", &base, &fine, D).unwrap();
    assert_eq!((g.len(), g[0].entries, g[0].past), (1, 4, 0));
    assert_eq!(g[0].table, DIRECT);
    assert!(gate_row(Gate::StepConvergenceDirect, &g[0]).pass);
    let fine = direct(vec![vp(0, Edge::Rise, 0, Some((0.2, 0.1 + 0.001 * 1.001)), None), vp(0, Edge::Fall, 1, None, Some((0.4 - 0.002 * 1.001, 0.15)))]);
    let g = compare_direct("plain", &base, &fine, D).unwrap();
    assert_eq!(g[0].past, 2);
    let r = gate_row(Gate::StepConvergenceDirect, &g[0]);
    assert!(!r.pass && r.value > r.limit && r.gate.name() == "step_convergence_direct", "{r:?}");
}

#[test]
fn direct_records_are_matched_by_side_edge_and_level() {
    // A flop's two records share the input edge; the output level tells them apart.
    let base = direct(vec![vp(0, Edge::Rise, 0, Some((0.3, 0.1)), None), vp(0, Edge::Rise, 1, None, Some((0.35, 0.08)))]);
    let fine = direct(vec![vp(0, Edge::Rise, 1, None, Some((0.35, 0.08))), vp(0, Edge::Rise, 0, Some((0.3, 0.1)), None)]);
    let g = compare_direct("plain", &base, &fine, D).unwrap();
    assert_eq!((g[0].entries, g[0].past), (4, 0));
    assert_eq!(g[0].largest.change(), 0.0);
}

#[test]
fn direct_missing_or_garbled_records_are_errors() {
    let base = direct(vec![vp(0, Edge::Rise, 0, Some((0.2, 0.1)), None), vp(1, Edge::Rise, 0, Some((0.2, 0.1)), None)]);
    // A crossing found at one step only.
    let fine = direct(vec![vp(0, Edge::Rise, 0, Some((0.2, 0.1)), Some((5.0, 0.1))), vp(1, Edge::Rise, 0, Some((0.2, 0.1)), None)]);
    let e = compare_direct("plain", &base, &fine, D).unwrap_err();
    assert!(e.contains("output fall crossed at the finer step only"), "{e}");
    // A record missing; a record of another side state in its place.
    assert!(compare_direct("plain", &base, &direct(vec![vp(0, Edge::Rise, 0, Some((0.2, 0.1)), None)]), D).is_err());
    let e = compare_direct("plain", &base, &direct(vec![vp(0, Edge::Rise, 0, Some((0.2, 0.1)), None), vp(2, Edge::Rise, 0, Some((0.2, 0.1)), None)]), D).unwrap_err();
    assert!(e.contains("side {B=1}") && e.contains("none at the finer step"), "{e}");
    let e = compare_direct("plain", &base, &direct(vec![vp(0, Edge::Rise, 0, Some((0.2, 0.1)), None), vp(0, Edge::Rise, 0, Some((0.2, 0.1)), None)]), D).unwrap_err();
    assert!(e.contains("more than one"), "{e}");
    // An arc missing, an arc at the finer step only.
    assert!(compare_direct("plain", &base, &BTreeMap::new(), D).is_err());
    let mut extra = base.clone();
    extra.insert(arc("Z"), vec![]);
    assert!(compare_direct("plain", &base, &extra, D).unwrap_err().contains("finer step only"));
    // A value that is not a number.
    let fine = direct(vec![vp(0, Edge::Rise, 0, Some((f64::NAN, 0.1)), None), vp(1, Edge::Rise, 0, Some((0.2, 0.1)), None)]);
    assert!(compare_direct("plain", &base, &fine, D).unwrap_err().contains("not a number"));
    // An arc whose records cross nothing: no values, an error.
    let none = direct(vec![vp(0, Edge::Rise, 0, None, None)]);
    assert!(compare_direct("plain", &none, &none, D).unwrap_err().contains("no values"));
}

#[test]
fn summary_picks_the_largest_over_groups_in_any_order() {
    let base = vec![run("A", 0, 1.0), run("B", 0, 0.1)];
    let mut fine = base.clone();
    // A: +1.5 ps on 1 ns (0.15%, ratio 0.75); B: +0.45 ps on 0.1 ns (0.45%, ratio 0.9).
    fine[0].points[0].cell_rise += 0.0015;
    fine[1].points[1].cell_rise += 0.00045;
    let groups = compare_runs("plain", &base, &fine, B).unwrap();
    let rise: Vec<&GroupChange> = groups.iter().filter(|g| g.table == "cell_rise").collect();
    for gs in [rise.clone(), rise.iter().rev().cloned().collect()] {
        let s = summary(gs).unwrap();
        assert_eq!((s.groups, s.entries, s.past), (2, 8, 0));
        assert!(s.largest.0.contains("A->X") && (s.largest.1.change() - 0.0015).abs() < 1e-12);
        assert!(s.largest_rel.0.contains("B->X") && (s.largest_rel.1.rel() - 0.0045).abs() < 1e-9);
        assert!(s.worst.0.contains("B->X") && (s.worst.1.ratio() - 0.9).abs() < 1e-9);
    }
    assert!(summary(Vec::<&GroupChange>::new()).is_none());
}

#[test]
fn a_change_exactly_at_the_bound_is_not_past() {
    // The bound is "at most": a change equal to it (values exact in binary:
    // 0.25 of 1 ns by the relative part, 0.125 ns by the absolute part) is
    // not past; the least step beyond it is.
    let rel = Bound { rel: 0.25, abs: 0.0 };
    let abs = Bound { rel: 0.0, abs: 0.125 };
    for (b, base, fine) in [(rel, 1.0, 1.25), (rel, 1.0, 0.75), (abs, 0.5, 0.625), (abs, 0.5, 0.375)] {
        let e = EntryChange::new("p".into(), base, fine, b).unwrap();
        assert_eq!(e.ratio(), 1.0, "{e:?}");
        assert!(!e.past(), "{e:?}");
        let beyond = if fine > base { f64::from_bits(fine.to_bits() + 1) } else { f64::from_bits(fine.to_bits() - 1) };
        assert!(EntryChange::new("p".into(), base, beyond, b).unwrap().past(), "{beyond}");
    }
    let g = group("k", CAPACITANCE, "c A capacitance", vec![EntryChange::new("rise_capacitance".into(), 1.0, 1.25, rel).unwrap()]).unwrap();
    assert!(gate_row(Gate::StepConvergence, &g).pass);
}

#[test]
fn capacitances_just_past_the_low_side_fail() {
    // Each of a pin's rise and fall capacitance just past 0.2% down fails its
    // pin alone; just inside, both down, passes. Pins A and B, each in turn.
    let base = vec![cap("A", 0.002, 0.0021), cap("B", 0.003, 0.0031)];
    let down = |v: f64, k: f64| v * (1.0 - 0.002 * k);
    for bad in ["A", "B"] {
        for edge in ["rise_capacitance", "fall_capacitance"] {
            let fine: Vec<PinCap> = base
                .iter()
                .map(|p| {
                    let kr = if p.pin == bad && edge == "rise_capacitance" { 1.001 } else { 0.999 };
                    let kf = if p.pin == bad && edge == "fall_capacitance" { 1.001 } else { 0.999 };
                    cap(&p.pin, down(p.rise, kr), down(p.fall, kf))
                })
                .collect();
            let g = compare_caps("plain", &base, &fine, 0.002).unwrap();
            let rows: Vec<GateRow> = g.iter().map(|g| gate_row(Gate::StepConvergence, g)).collect();
            let misses: Vec<&GateRow> = rows.iter().filter(|r| !r.pass).collect();
            assert_eq!(misses.len(), 1, "{bad} {edge}: {rows:?}");
            assert_eq!(misses[0].item, format!("c {bad} capacitance"));
            let gb = one(&g, &format!("c {bad} capacitance"));
            assert_eq!((gb.past, gb.worst.at.as_str()), (1, edge));
            assert!(gb.worst.change() < 0.0);
        }
    }
    let inside: Vec<PinCap> = base.iter().map(|p| cap(&p.pin, down(p.rise, 0.999), down(p.fall, 0.999))).collect();
    assert!(compare_caps("plain", &base, &inside, 0.002).unwrap().iter().all(|g| g.past == 0));
}

#[test]
fn direct_runs_one_arc_of_several_fails_alone() {
    // Arcs A, B and C, each with two records inside their bound; the records
    // of one arc in turn (first, middle or last in order) move one delay just
    // past the bound, up or down. Only that arc's row misses.
    let recs = |pin: &str, d: f64| -> Vec<VerifyPoint> {
        [vp(0, Edge::Rise, 0, Some((0.4, 0.1)), None), vp(0, Edge::Fall, 1, None, Some((0.3, 0.1)))]
            .into_iter()
            .map(|mut v| {
                v.arc = arc(pin);
                if let Some(Some(x)) = v.out.get_mut(&Edge::Rise) {
                    x.0 += d;
                }
                v
            })
            .collect()
    };
    let pins = ["A", "B", "C"];
    let base: BTreeMap<ArcId, Vec<VerifyPoint>> = pins.iter().map(|p| (arc(p), recs(p, 0.0))).collect();
    for bad in pins {
        for sign in [1.0, -1.0] {
            // 0.4 ns: allowed 2 ps; the others move 1.99 ps.
            let fine: BTreeMap<ArcId, Vec<VerifyPoint>> = pins
                .iter()
                .map(|p| (arc(p), recs(p, sign * if *p == bad { 0.002 * 1.001 } else { 0.002 * 0.995 })))
                .collect();
            let g = compare_direct("plain", &base, &fine, D).unwrap();
            assert_eq!(g.len(), 3, "{g:?}");
            let rows: Vec<GateRow> = g.iter().map(|g| gate_row(Gate::StepConvergenceDirect, g)).collect();
            let misses: Vec<&str> = rows.iter().filter(|r| !r.pass).map(|r| r.item.as_str()).collect();
            assert_eq!(misses, vec![format!("c {bad}->X direct runs").as_str()], "{bad} {sign}");
        }
    }
}

/// The CI spec's characterization rule over 4: 0.075 of the fastest edge,
/// floored at 0.25 ps.
const RULE: DividedRule = DividedRule { fraction: 0.075, floor_ns: 0.00025, divide: 4 };

/// `run` with each point's step: `step` ns at the fastest edge `fastest` ns.
fn stepped(mut r: ArcRun, step: f64, fastest: f64) -> ArcRun {
    r.steps = vec![StepUsed { step_ns: step, fastest_ns: fastest }; r.points.len()];
    r
}

#[test]
fn char_steps_just_inside_and_past_the_divided_rule_on_each_side() {
    let base = vec![stepped(run("A", 0, 1.0), 0.00375, 0.05)];
    // The rule's part: 0.075 x 0.05 ns / 4 = 0.9375 ps, kept up to 1.0101 x.
    let want = 0.075 * 0.05 / 4.0;
    let ok = |step: f64, fastest: f64| check_char_steps(&base, &[stepped(run("A", 0, 1.0), step, fastest)], RULE);
    let c = ok(want * RULE_SLACK * 0.9999, 0.05).unwrap();
    assert_eq!(c.points, 4);
    assert!(c.worst <= RULE_SLACK && c.worst > 1.0, "{c:?}");
    assert!((c.ratio.0 - 0.25 * RULE_SLACK * 0.9999).abs() < 1e-9 && c.ratio.0 == c.ratio.1, "{c:?}");
    let e = ok(want * RULE_SLACK * 1.0001, 0.05).unwrap_err();
    assert!(e.contains("did not run at the divided step") && e.contains("c A->X side {B=0} point (0.1 ns, 0.01 pF)"), "{e}");
    // The floor: a fastest edge of 2 ps gives 0.15 ps, under the floor of
    // 0.25 ps; over 4, 62.5 fs, kept up to 1.0101 x.
    let floor = 0.00025 / 4.0;
    assert!(ok(floor * RULE_SLACK * 0.9999, 0.002).is_ok());
    assert!(ok(floor * RULE_SLACK * 1.0001, 0.002).is_err());
    // Below: a deck takes at least 0.9 of the floor (within the records' digits).
    assert!(ok(FLOOR_SHARE * floor * (1.0 - 0.9 * STEP_TOL), 0.05).is_ok());
    assert!(ok(FLOOR_SHARE * floor * (1.0 - 1.1 * STEP_TOL), 0.05).unwrap_err().contains("did not run at the divided step"));
    // The check run at the rule's own step (case c-step-check-divided), and at
    // half of it (divided by 2, not 4): errors.
    assert!(ok(0.00375, 0.05).unwrap_err().contains("did not run at the divided step"));
    assert!(ok(0.00375 / 2.0, 0.05).is_err());
}

#[test]
fn char_steps_one_point_of_one_run_of_several_off_fails() {
    let pins = [("A", 0), ("A", 1), ("B", 0)];
    let base: Vec<ArcRun> = pins.iter().map(|&(p, b)| stepped(run(p, b, 1.0), 0.00375, 0.05)).collect();
    let fine: Vec<ArcRun> = pins.iter().map(|&(p, b)| stepped(run(p, b, 1.0), 0.00375 / 4.0, 0.05)).collect();
    assert_eq!(check_char_steps(&base, &fine, RULE).unwrap().points, 12);
    for (i, &(p, b)) in pins.iter().enumerate() {
        for k in 0..4 {
            let mut f = fine.clone();
            f[i].steps[k].step_ns = 0.00375;
            let e = check_char_steps(&base, &f, RULE).unwrap_err();
            let q = &f[i].points[k];
            assert!(e.contains(&format!("c {p}->X side {{B={b}}} point ({} ns, {} pF)", q.slew, q.load)), "{e}");
        }
    }
}

#[test]
fn char_steps_missing_or_garbled_are_errors() {
    let base = vec![stepped(run("A", 0, 1.0), 0.00375, 0.05)];
    let fine = vec![stepped(run("A", 0, 1.0), 0.00375 / 4.0, 0.05)];
    assert!(check_char_steps(&base, &fine, RULE).is_ok());
    // No step at the finer step, or at the rule's; one step short.
    let e = check_char_steps(&base, &[run("A", 0, 1.0)], RULE).unwrap_err();
    assert!(e.contains("0 steps for 4 points at the finer step"), "{e}");
    assert!(check_char_steps(&[run("A", 0, 1.0)], &fine, RULE).unwrap_err().contains("at the rule's step"));
    let mut short = fine.clone();
    short[0].steps.pop();
    assert!(check_char_steps(&base, &short, RULE).is_err());
    // A step or an edge that is not a positive number, on either side.
    for (step, fastest) in [(f64::NAN, 0.05), (0.0, 0.05), (-0.0009, 0.05), (f64::INFINITY, 0.05), (0.0009, f64::NAN), (0.0009, 0.0)] {
        let e = check_char_steps(&base, &[stepped(run("A", 0, 1.0), step, fastest)], RULE).unwrap_err();
        assert!(e.contains("not a positive number"), "{step} {fastest}: {e}");
        let e = check_char_steps(&[stepped(run("A", 0, 1.0), step, fastest)], &fine, RULE).unwrap_err();
        assert!(e.contains("not a positive number"), "{step} {fastest}: {e}");
    }
    // A run or a point at the finer step only; no run at all.
    assert!(check_char_steps(&base, &[stepped(run("B", 0, 1.0), 0.0009, 0.05)], RULE).unwrap_err().contains("none at the rule's step"));
    let mut moved = fine.clone();
    moved[0].points[0].load = 0.03;
    assert!(check_char_steps(&base, &moved, RULE).unwrap_err().contains("none at the rule's step"));
    assert!(check_char_steps(&base, &[], RULE).unwrap_err().contains("no point"));
}

#[test]
fn fixed_step_just_inside_and_past_on_each_side() {
    let base = 0.003;
    for sign in [1.0, -1.0] {
        let r = check_fixed_step("s", base, base / 4.0 * (1.0 + sign * 0.9 * STEP_TOL), 4).unwrap();
        assert!((r - 1.0).abs() < STEP_TOL);
        let e = check_fixed_step("s", base, base / 4.0 * (1.0 + sign * 1.1 * STEP_TOL), 4).unwrap_err();
        assert!(e.contains("did not run at the divided step"), "{e}");
    }
    // The rule's own step, or divided by 2.
    assert!(check_fixed_step("s", base, base, 4).is_err());
    assert!(check_fixed_step("s", base, base / 2.0, 4).is_err());
    for (b, f) in [(f64::NAN, 0.00075), (0.003, f64::NAN), (0.0, 0.0), (0.003, -0.00075), (f64::INFINITY, f64::INFINITY)] {
        assert!(check_fixed_step("s", b, f, 4).unwrap_err().contains("not a positive number"), "{b} {f}");
    }
}

#[test]
fn cap_steps_one_cell_of_several_off_fails() {
    let cells = ["a", "b", "c"];
    let base: BTreeMap<String, f64> = cells.iter().map(|c| (c.to_string(), 0.000384)).collect();
    let fine: BTreeMap<String, f64> = cells.iter().map(|c| (c.to_string(), 0.000096)).collect();
    assert_eq!(check_cap_steps(&base, &fine, 4).unwrap(), 3);
    for c in cells {
        let mut f = fine.clone();
        f.insert(c.to_string(), 0.000384);
        assert!(check_cap_steps(&base, &f, 4).unwrap_err().starts_with(&format!("{c} capacitance session")));
        f.insert(c.to_string(), f64::NAN);
        assert!(check_cap_steps(&base, &f, 4).unwrap_err().contains("not a positive number"));
        // A cell's session missing at the finer step.
        f.remove(c);
        assert!(check_cap_steps(&base, &f, 4).is_err());
    }
}

#[test]
fn direct_steps_one_record_of_several_off_fails() {
    let recs = |pin: &str, step: f64| -> Vec<VerifyPoint> {
        [vp(0, Edge::Rise, 0, Some((0.4, 0.1)), None), vp(0, Edge::Fall, 1, None, Some((0.3, 0.1)))]
            .into_iter()
            .map(|mut v| {
                v.arc = arc(pin);
                v.step = step;
                v
            })
            .collect()
    };
    let pins = ["A", "B", "C"];
    let base: BTreeMap<ArcId, Vec<VerifyPoint>> = pins.iter().map(|p| (arc(p), recs(p, 0.003))).collect();
    let fine: BTreeMap<ArcId, Vec<VerifyPoint>> = pins.iter().map(|p| (arc(p), recs(p, 0.00075))).collect();
    assert_eq!(check_direct_steps(&base, &fine, 4).unwrap(), 6);
    for p in pins {
        for k in 0..2 {
            let mut f = fine.clone();
            f.get_mut(&arc(p)).unwrap()[k].step = 0.003;
            let e = check_direct_steps(&base, &f, 4).unwrap_err();
            assert!(e.starts_with(&format!("c {p}->X direct run")) && e.contains("did not run at the divided step"), "{e}");
            f.get_mut(&arc(p)).unwrap()[k].step = f64::NAN;
            assert!(check_direct_steps(&base, &f, 4).unwrap_err().contains("not a positive number"));
        }
    }
    // A record or an arc at the finer step only; no record at all.
    let mut extra = fine.clone();
    extra.get_mut(&arc("A")).unwrap()[0].side = side(1);
    assert!(check_direct_steps(&base, &extra, 4).unwrap_err().contains("none at the rule's step"));
    extra = fine.clone();
    extra.insert(arc("Z"), recs("Z", 0.00075));
    assert!(check_direct_steps(&base, &extra, 4).unwrap_err().contains("finer step only"));
    assert!(check_direct_steps(&base, &BTreeMap::new(), 4).unwrap_err().contains("no record"));
}
