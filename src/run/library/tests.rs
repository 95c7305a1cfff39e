//! Unit tests of src/run/library.rs: the read-back of written pins with their
//! gate rows, the tightness row check, the step check's run counts, and which
//! results reach the step check's gate rows (a change planted at one step
//! alone), and the steps the finer sessions ran at (one session of several at
//! the rule's own step). The library is the made-up test library of
//! src/formats/liberty/test_data.rs, written and read back.

use super::*;
use crate::formats::liberty::test_data;
use crate::judge::gate::Gate;

fn model() -> LibraryModel {
    test_data::model(test_data::header_ns_pf())
}

/// The independent runs equal to the model's pins (every row passes).
fn measured(m: &LibraryModel) -> Vec<PinCap> {
    m.cells.iter().flat_map(|c| c.inputs.clone()).collect()
}

/// The written text with one pin attribute of one cell's pin multiplied.
fn with_attribute_scaled(m: &LibraryModel, cell: &str, pin: &str, attr: &str, f: f64) -> String {
    let text = crate::formats::liberty::write(m);
    let c0 = text.find(&format!("cell (\"{cell}\")")).unwrap();
    let p0 = c0 + text[c0..].find(&format!("pin (\"{pin}\")")).unwrap();
    let key = format!("\n      {attr} : ");
    let a0 = p0 + text[p0..].find(&key).unwrap() + key.len();
    let a1 = a0 + text[a0..].find(';').unwrap();
    let v: f64 = text[a0..a1].parse().unwrap();
    format!("{}{}{}", &text[..a0], v * f, &text[a1..])
}

fn rows_of(text: &str, m: &LibraryModel) -> Vec<GateRow> {
    let back = crate::formats::liberty::parse(text, "test").unwrap();
    let pins = back_pins(&back, m).unwrap();
    pin_rows("extracted", &pins, &measured(m), 0.1).unwrap()
}

fn failing(rows: &[GateRow]) -> Vec<String> {
    rows.iter().filter(|r| !r.pass).map(|r| r.item.clone()).collect()
}

#[test]
fn written_pins_read_back_all_pass() {
    let m = model();
    let rows = rows_of(&crate::formats::liberty::write(&m), &m);
    assert_eq!(rows.len(), 2 * measured(&m).len());
    assert!(rows.iter().all(|r| r.pass && r.gate == Gate::IndependentCap), "{rows:?}");
}

#[test]
fn only_the_capacitance_attribute_off_fails_its_row() {
    let m = model();
    for f in [1.2, 1.0 / 1.2] {
        let rows = rows_of(&with_attribute_scaled(&m, "eclat_test_inv", "A", "capacitance", f), &m);
        assert_eq!(failing(&rows), vec!["eclat_test_inv A capacitance attribute".to_string()], "factor {f}");
    }
    // Just inside the limit: passes.
    let rows = rows_of(&with_attribute_scaled(&m, "eclat_test_inv", "A", "capacitance", 1.099), &m);
    assert!(failing(&rows).is_empty(), "{:?}", failing(&rows));
}

#[test]
fn rise_or_fall_off_fails_the_rise_fall_row() {
    let m = model();
    for attr in ["rise_capacitance", "fall_capacitance"] {
        let rows = rows_of(&with_attribute_scaled(&m, "eclat_test_dff", "D", attr, 1.2), &m);
        assert_eq!(failing(&rows), vec!["eclat_test_dff D capacitance".to_string()], "{attr}");
    }
}

#[test]
fn a_missing_pin_attribute_or_run_is_an_error() {
    let m = model();
    let text = crate::formats::liberty::write(&m);
    for attr in ["capacitance", "rise_capacitance", "fall_capacitance"] {
        let key = format!("\n      {attr} : ");
        let a0 = text.find(&key).unwrap();
        let a1 = a0 + 1 + text[a0 + 1..].find('\n').unwrap();
        let cut = format!("{}{}", &text[..a0], &text[a1..]);
        let back = crate::formats::liberty::parse(&cut, "test").unwrap();
        assert!(back_pins(&back, &m).is_err(), "{attr} removed but read back");
    }
    let back = crate::formats::liberty::parse(&text, "test").unwrap();
    let pins = back_pins(&back, &m).unwrap();
    let mut runs = measured(&m);
    runs.pop();
    assert!(pin_rows("extracted", &pins, &runs, 0.1).is_err(), "a pin without its independent run passed");
}

#[test]
fn a_written_arc_lost_is_an_error() {
    let m = model();
    let mut back = crate::formats::liberty::parse(&crate::formats::liberty::write(&m), "test").unwrap();
    assert_eq!(back_arcs(&back, &m).unwrap().len(), 4);
    back.cells[1].pins.iter_mut().for_each(|p| p.timings.clear());
    assert!(back_arcs(&back, &m).is_err());
}

#[test]
fn tightness_row_agrees_with_the_table_or_is_an_error() {
    // Caught (past the limit) and the table says caught: a passing row.
    let r = tightness_row("extracted", "c A->X", "factor 2", 0.5, true, 0.05, false).unwrap();
    assert!(r.pass);
    // Not caught, not excused: a missing row.
    let r = tightness_row("extracted", "c A->X", "factor 2", 0.01, false, 0.05, false).unwrap();
    assert!(!r.pass);
    // The table and the gate disagree, either way: an error, not a row.
    assert!(tightness_row("extracted", "c A->X", "factor 2", 0.01, true, 0.05, false).is_err());
    assert!(tightness_row("extracted", "c A->X", "factor 2", 0.5, false, 0.05, false).is_err());
    // Exactly at the limit counts as not caught.
    assert!(tightness_row("extracted", "c A->X", "factor 2", 0.05, false, 0.05, true).unwrap().pass);
    assert!(tightness_row("extracted", "c A->X", "factor 2", 0.05, true, 0.05, true).is_err());
}

fn characterized(attempts: &[(&str, usize, usize)]) -> Characterized {
    Characterized {
        runs: vec![],
        caps: vec![],
        cap_steps: BTreeMap::new(),
        attempts: attempts.iter().map(|(k, p, r)| (k.to_string(), characterize::Attempts { points: *p, runs: *r })).collect(),
        tunings: vec![],
        driver_waveforms: vec![],
    }
}

#[test]
fn run_counts_pair_each_session_kind() {
    let ch = characterized(&[("combinational", 637, 640), ("flop", 49, 55)]);
    let fine = characterized(&[("combinational", 208, 208), ("flop", 16, 17)]);
    let c = run_counts("plain", &ch, &fine).unwrap();
    assert_eq!(c.len(), 2);
    assert_eq!((c[0].session.as_str(), c[0].points, c[0].runs, c[0].check_points, c[0].check_runs, c[0].repeats(), c[0].check_repeats()), ("combinational", 637, 640, 208, 208, 3, 0));
    assert_eq!((c[1].repeats(), c[1].check_repeats()), (6, 1));
    // More points at the finer step than at the rule's is an error.
    let more = characterized(&[("combinational", 638, 638), ("flop", 16, 17)]);
    assert!(run_counts("plain", &ch, &more).unwrap_err().contains("638"));
}

#[test]
fn check_points_cross_the_given_indices_and_refuse_one_past_an_axis() {
    let spec = crate::spec::Spec::default_spec();
    let cell = spec.cell("sky130_fd_sc_hd__clkbuf_4").unwrap();
    let p = check_points(cell, &[0, 5], &[1]).unwrap();
    assert_eq!(p, vec![(cell.slews_ns[0], cell.loads_pf[1]), (cell.slews_ns[5], cell.loads_pf[1])]);
    assert!(check_points(cell, &[6], &[0]).unwrap_err().contains("slew index 6"));
    assert!(check_points(cell, &[0], &[7]).unwrap_err().contains("load index 7"));
}

#[test]
fn run_counts_on_other_points_or_kinds_are_errors() {
    let ch = characterized(&[("combinational", 637, 640), ("flop", 49, 55)]);
    // A session kind missing from the check, and one point more at the finer step.
    let e = run_counts("plain", &ch, &characterized(&[("combinational", 637, 637)])).unwrap_err();
    assert!(e.contains("session kinds"), "{e}");
    let e = run_counts("plain", &ch, &characterized(&[("combinational", 638, 638), ("flop", 49, 50)])).unwrap_err();
    assert!(e.contains("combinational sessions ran 637 points") && e.contains("638"), "{e}");
}

#[test]
fn capacitance_attribute_just_past_the_limit_on_either_side_fails_alone() {
    // Pins A, B and C with the independent run's rise 2.0 fF and fall 2.2 fF
    // (mean 2.1 fF). The `capacitance` attribute of one pin in turn just past
    // the spec's limit above or below that mean, the others just inside on
    // the other side, every rise/fall pair equal to the run: only that pin's
    // attribute row misses. Just inside on both sides, all pass.
    let lim = crate::spec::Spec::default_spec().limits.independent_cap;
    let run = |p: &str| PinCap { cell: "c".into(), pin: p.into(), rise: 0.002, fall: 0.0022 };
    let pins = ["A", "B", "C"];
    let measured: Vec<PinCap> = pins.iter().map(|p| run(p)).collect();
    let written = |p: &str, k: f64| PinWritten { cap: run(p), capacitance: run(p).capacitance() * (1.0 + k * lim) };
    for bad in pins {
        for side in [1.0, -1.0] {
            let w: Vec<PinWritten> = pins.iter().map(|p| written(p, if *p == bad { side * 1.001 } else { -side * 0.999 })).collect();
            let rows = pin_rows("extracted", &w, &measured, lim).unwrap();
            assert_eq!(failing(&rows), vec![format!("c {bad} capacitance attribute")], "{bad} {side}");
            let r = rows.iter().find(|r| !r.pass).unwrap();
            assert!((r.value - 1.001 * lim).abs() < 1e-9 && r.limit == lim, "{r:?}");
            let sign = if side > 0.0 { "+" } else { "-" };
            assert!(r.detail.contains(&format!("{sign}{:.1}%", 100.0 * 1.001 * lim)), "{}", r.detail);
        }
    }
    for side in [1.0, -1.0] {
        let w: Vec<PinWritten> = pins.iter().map(|p| written(p, side * 0.999)).collect();
        assert!(failing(&pin_rows("extracted", &w, &measured, lim).unwrap()).is_empty());
    }
}

fn selection(written: &[&str], left_out: &[(&str, &str)]) -> Selection {
    Selection {
        written: vec![],
        cells_written: written.iter().map(|c| c.to_string()).collect(),
        cells_left_out: left_out.iter().map(|(c, w)| select::CellLeftOut { cell: c.to_string(), why: w.to_string() }).collect(),
        arcs_left_out: vec![],
    }
}

#[test]
fn a_kind_whose_every_cell_is_left_out_writes_nothing_and_says_why() {
    let why = nothing_written(&selection(&[], &[("buf", "buf A capacitance 11.1% > 10%"), ("ff", "ff D capacitance 12.0% > 10%")])).expect("nothing to write");
    assert_eq!(why, "the select step left out every cell the run characterized: buf (buf A capacitance 11.1% > 10%); ff (ff D capacitance 12.0% > 10%)");
    // One cell written among cells left out: the library is written.
    assert_eq!(nothing_written(&selection(&["ff"], &[("buf", "buf A capacitance 11.1% > 10%")])), None);
    assert_eq!(nothing_written(&selection(&["ff", "buf"], &[])), None);
}

// The step check on plain data: which runs reach its gate rows.

use crate::model::{ArcPoint, Edge, SideState, StepUsed, TimingSense};
use crate::sim::verify::VerifyPoint;
use crate::spec::StepCheckSpec;

/// The bound the README gives: 0.2% or 0.5 ps, for tables and direct runs.
fn step_spec() -> StepCheckSpec {
    StepCheckSpec { divide: 4, table_rel: 0.002, table_abs_ns: 0.0005, direct_rel: 0.002, direct_abs_ns: 0.0005, unseen_indices: vec![0], slew_indices: vec![0, 1], load_indices: vec![0, 1] }
}

fn arc_id(pin: &str) -> ArcId {
    ArcId { cell: "c".into(), related_pin: pin.into(), pin: "X".into() }
}

fn side_of(pin: &str, v: u8) -> SideState {
    [(pin.to_string(), v)].into_iter().collect()
}

/// A run of the 2 x 2 grid whose tables hold `v` + 0.1 x table + 0.01 x
/// point.
fn step_run(pin: &str, side: SideState, v: f64) -> ArcRun {
    let points = [(0.1, 0.01), (0.1, 0.02), (0.2, 0.01), (0.2, 0.02)]
        .iter()
        .enumerate()
        .map(|(k, &(slew, load))| {
            let x = v + 0.01 * k as f64;
            ArcPoint { slew, load, cell_rise: x, cell_fall: x + 0.1, rise_transition: x + 0.2, fall_transition: x + 0.3 }
        })
        .collect();
    // The rule's step at a fastest edge of 0.05 ns: 0.075 x 0.05 ns.
    let steps = vec![StepUsed { step_ns: 0.00375, fastest_ns: 0.05 }; 4];
    ArcRun { arc: arc_id(pin), side, sense: TimingSense::PositiveUnate, points, steps }
}

/// A direct-run record of `pin`->X: output rise delay `d` after an input rise,
/// fall delay `d` after an input fall.
fn record(pin: &str, input_edge: Edge, d: f64) -> VerifyPoint {
    let out_dir = input_edge;
    let out = [(out_dir, Some((d, d + 0.05))), (out_dir.flip(), None)].into_iter().collect();
    VerifyPoint {
        arc: arc_id(pin),
        side: side_of(if pin == "A" { "B" } else { "A" }, 1),
        slew: 0.15,
        pin_slew: 0.15,
        tuned_cap: None,
        load: 0.015,
        input_edge,
        out_before: if input_edge == Edge::Rise { 0 } else { 1 },
        t_in: 1.0,
        step: 0.003,
        out,
    }
}

/// The rule-step results: three runs (A->X at B=0 and B=1, B->X at A=0) on
/// the whole grid, pins A and B, two direct-run records of each arc.
fn rule_step() -> (Characterized, DirectRuns) {
    let mut ch = characterized(&[("combinational", 12, 12)]);
    ch.runs = vec![step_run("A", side_of("B", 0), 0.3), step_run("A", side_of("B", 1), 0.4), step_run("B", side_of("A", 0), 0.5)];
    ch.caps = vec![PinCap { cell: "c".into(), pin: "A".into(), rise: 0.0021, fall: 0.0023 }, PinCap { cell: "c".into(), pin: "B".into(), rise: 0.0025, fall: 0.0027 }];
    ch.cap_steps = [("c".to_string(), 0.000384)].into_iter().collect();
    let mut direct = DirectRuns::default();
    for (pin, d) in [("A", 0.35), ("B", 0.45)] {
        direct.points.insert(arc_id(pin), vec![record(pin, Edge::Rise, d), record(pin, Edge::Fall, d + 0.02)]);
    }
    (ch, direct)
}

/// The finer-step results of [`rule_step`]: each run at two of its four
/// points, the first and the last (the check runs a fixed subset of the
/// grid), every time 0.1 ps later and every capacitance 0.05% larger (all
/// within the bound), every step the rule's over 4.
fn finer_step(ch: &Characterized, direct: &DirectRuns) -> (Characterized, DirectRuns) {
    let mut fine = characterized(&[("combinational", 6, 6)]);
    fine.runs = ch.runs.clone();
    for r in fine.runs.iter_mut() {
        r.points = vec![r.points[0].clone(), r.points[3].clone()];
        r.steps = vec![r.steps[0], r.steps[3]].into_iter().map(|s| StepUsed { step_ns: s.step_ns / 4.0, ..s }).collect();
        for p in r.points.iter_mut() {
            for v in [&mut p.cell_rise, &mut p.cell_fall, &mut p.rise_transition, &mut p.fall_transition] {
                *v += 0.0001;
            }
        }
    }
    fine.caps = ch.caps.iter().map(|p| PinCap { rise: p.rise * 1.0005, fall: p.fall * 1.0005, ..p.clone() }).collect();
    fine.cap_steps = ch.cap_steps.iter().map(|(c, s)| (c.clone(), s / 4.0)).collect();
    let mut d = direct.clone();
    for r in d.points.values_mut().flatten() {
        r.step /= 4.0;
        for (dl, t) in r.out.values_mut().flatten() {
            *dl += 0.0001;
            *t += 0.0001;
        }
    }
    (fine, d)
}

/// The gate and item of each row that misses.
fn step_misses(rows: &[GateRow]) -> Vec<(Gate, String)> {
    rows.iter().filter(|r| !r.pass).map(|r| (r.gate, r.item.clone())).collect()
}

/// A table entry of one arc's run at a point both steps hold: A->X at B=1,
/// cell_fall at the first point, 5% larger.
fn plant_table(ch: &mut Characterized, _: &mut DirectRuns) {
    ch.runs[1].points[0].cell_fall *= 1.05;
}

/// One pin capacitance: B's fall, 5% larger.
fn plant_cap(ch: &mut Characterized, _: &mut DirectRuns) {
    ch.caps[1].fall *= 1.05;
}

/// One direct-run value: B->X's output fall delay after the input fall, 5%
/// larger.
fn plant_direct(_: &mut Characterized, d: &mut DirectRuns) {
    let r = &mut d.points.get_mut(&arc_id("B")).unwrap()[1];
    r.out.get_mut(&Edge::Fall).unwrap().as_mut().unwrap().0 *= 1.05;
}

/// A change planted in one side's results.
type Plant = fn(&mut Characterized, &mut DirectRuns);

/// Each planted change, with the gate and item whose row must miss.
fn plants() -> [(&'static str, Plant, Gate, &'static str); 3] {
    [
        ("table entry", plant_table, Gate::StepConvergence, "c A->X side {B=1} cell_fall"),
        ("pin capacitance", plant_cap, Gate::StepConvergence, "c B capacitance"),
        ("direct-run value", plant_direct, Gate::StepConvergenceDirect, "c B->X direct runs"),
    ]
}

#[test]
fn step_rows_within_the_bound_all_pass() {
    let (ch, direct) = rule_step();
    let (fine, direct_fine) = finer_step(&ch, &direct);
    let (rows, groups) = step_rows("plain", &step_spec(), &ch, &direct, &fine, &direct_fine).unwrap();
    // 3 runs x 4 tables and 2 pins, then 2 arcs' direct runs.
    assert_eq!(rows.len(), 16);
    assert_eq!(groups.len(), 16);
    assert_eq!(rows.iter().filter(|r| r.gate == Gate::StepConvergenceDirect).count(), 2);
    assert!(rows[14..].iter().all(|r| r.gate == Gate::StepConvergenceDirect));
    assert!(step_misses(&rows).is_empty(), "{rows:?}");
    // The finer step's values reach the comparison: every group saw a change.
    assert!(groups.iter().all(|g| g.largest.change() != 0.0), "{groups:?}");
}

#[test]
fn step_rows_catch_a_change_in_the_finer_step_alone() {
    for (what, plant, gate, item) in plants() {
        let (ch, direct) = rule_step();
        let (mut fine, mut direct_fine) = finer_step(&ch, &direct);
        plant(&mut fine, &mut direct_fine);
        let (rows, _) = step_rows("plain", &step_spec(), &ch, &direct, &fine, &direct_fine).unwrap();
        assert_eq!(step_misses(&rows), vec![(gate, item.to_string())], "{what} changed at the finer step: {rows:?}");
    }
}

#[test]
fn step_rows_catch_a_change_in_the_rule_step_alone() {
    for (what, plant, gate, item) in plants() {
        let (clean, clean_direct) = rule_step();
        let (fine, direct_fine) = finer_step(&clean, &clean_direct);
        let (mut ch, mut direct) = (clean, clean_direct);
        plant(&mut ch, &mut direct);
        let (rows, _) = step_rows("plain", &step_spec(), &ch, &direct, &fine, &direct_fine).unwrap();
        assert_eq!(step_misses(&rows), vec![(gate, item.to_string())], "{what} changed at the rule's step: {rows:?}");
    }
}

#[test]
fn step_rows_refuse_the_sides_swapped_or_a_side_missing() {
    let (ch, direct) = rule_step();
    let (fine, direct_fine) = finer_step(&ch, &direct);
    // The finer step holds a subset of the points: the sides swapped is an
    // error (a point of the rule's grid the finer run lacks), never a pass.
    assert!(step_rows("plain", &step_spec(), &fine, &direct, &ch, &direct_fine).is_err());
    // A run, a pin or an arc's direct runs missing at the finer step.
    let mut f = fine.clone();
    f.runs.pop();
    assert!(step_rows("plain", &step_spec(), &ch, &direct, &f, &direct_fine).is_err());
    let mut f = fine.clone();
    f.caps.pop();
    assert!(step_rows("plain", &step_spec(), &ch, &direct, &f, &direct_fine).is_err());
    let mut d = direct_fine.clone();
    d.points.remove(&arc_id("B"));
    assert!(step_rows("plain", &step_spec(), &ch, &direct, &fine, &d).is_err());
}

/// The default spec with the tests' cell "c", whose one unseen point is the
/// records' (0.15 ns, 0.015 pF), which the step check runs again.
fn spec_with_cell_c() -> crate::spec::Spec {
    let mut spec = crate::spec::Spec::default_spec();
    let mut c = spec.sample.cells[2].clone();
    c.name = "c".into();
    c.unseen = vec![[0.15, 0.015]];
    spec.sample.cells.push(c);
    spec.sample.step_check.unseen_indices = vec![0];
    spec
}

#[test]
fn step_check_stage_records_the_rows_of_the_finer_step() {
    // The stage itself (the default spec's bound): a change planted in the
    // finer step's results alone reaches the run's gate rows, judged with the
    // written files' rows.
    let spec = spec_with_cell_c();
    let kit = crate::formats::liberty::parse(&crate::formats::liberty::write(&model()), "test").unwrap();
    let out = Path::new(env!("CARGO_MANIFEST_DIR")).join("runs/test_step_check_stage");
    let inp = KindInputs { spec: &spec, kit: &kit, cells: &[], needs: &[], out: &out };
    for (what, plant, gate, item) in plants() {
        let (ch, direct) = rule_step();
        let (mut fine, mut direct_fine) = finer_step(&ch, &direct);
        plant(&mut fine, &mut direct_fine);
        let mut res = RunResult::default();
        step_check(&inp, "plain", &ch, &direct, &fine, &direct_fine, &mut res).unwrap();
        let misses: Vec<(Gate, String)> = res.gates.iter().filter(|r| !r.row.pass).map(|r| (r.row.gate, r.row.item.clone())).collect();
        assert_eq!(misses, vec![(gate, item.to_string())], "{what}");
        assert!(res.gates.iter().all(|r| r.judged == Judged::Written));
        assert_eq!(res.step_checks.len(), 1);
    }
}

#[test]
fn the_step_check_runs_and_compares_the_unseen_points_at_its_indices_alone() {
    // A cell with four unseen points, the check's indices 1 and 3: its direct
    // runs at those two points alone, in the spec's order; an index past the
    // list is an error naming the cell.
    let mut c = crate::spec::Spec::default_spec().sample.cells[2].clone();
    c.name = "c".into();
    c.unseen = vec![[0.1, 0.01], [0.15, 0.015], [0.2, 0.02], [0.3, 0.03]];
    assert_eq!(check_unseen(&c, &[1, 3]).unwrap(), vec![[0.15, 0.015], [0.3, 0.03]]);
    assert_eq!(check_unseen(&c, &[3, 1]).unwrap(), vec![[0.3, 0.03], [0.15, 0.015]]);
    let e = check_unseen(&c, &[1, 4]).unwrap_err();
    assert!(e.contains("c: step check unseen index 4 past its 4 unseen points"), "{e}");
    // The rule's step's records at points 0, 1 and 3: the compared set keeps
    // those at 1 and 3 alone, for every arc; the capacitances as they are.
    let (_, direct) = rule_step();
    let mut all = direct.clone();
    for vs in all.points.values_mut() {
        let base = vs.clone();
        vs.clear();
        for p in [[0.1, 0.01], [0.15, 0.015], [0.3, 0.03]] {
            vs.extend(base.iter().cloned().map(|mut v| {
                v.slew = p[0];
                v.load = p[1];
                v
            }));
        }
    }
    let kept = checked_direct(&all, std::slice::from_ref(&c), &[1, 3]).unwrap();
    assert_eq!(kept.caps, all.caps);
    for (arc, vs) in &kept.points {
        assert_eq!(vs.len(), 2 * direct.points[arc].len(), "{arc}");
        assert!(vs.iter().all(|v| (v.slew, v.load) == (0.15, 0.015) || (v.slew, v.load) == (0.3, 0.03)), "{arc}");
    }
    // A cell the spec lacks is an error, never an empty set.
    let mut other = c.clone();
    other.name = "d".into();
    assert!(checked_direct(&all, &[other], &[1]).is_err());
}

/// One finer session at the rule's own step (what case c-step-check-divided
/// plants for all of them): a point of one characterization run, the
/// capacitance session, or one direct-run record.
fn undivided() -> [(&'static str, Plant, &'static str); 3] {
    [
        ("characterization point", |ch, _| ch.runs[1].steps[1].step_ns *= 4.0, "c A->X side {B=1} point (0.2 ns, 0.02 pF)"),
        ("capacitance session", |ch, _| *ch.cap_steps.get_mut("c").unwrap() *= 4.0, "c capacitance session"),
        ("direct-run record", |_, d| d.points.get_mut(&arc_id("B")).unwrap()[1].step *= 4.0, "c B->X direct run"),
    ]
}

#[test]
fn finer_steps_at_the_divided_rule_pass_one_session_at_the_rules_own_fails() {
    let spec = crate::spec::Spec::default_spec();
    let (ch, direct) = rule_step();
    let (fine, direct_fine) = finer_step(&ch, &direct);
    let line = finer_steps("plain", &spec, &ch, &direct, &fine, &direct_fine).unwrap();
    assert!(line.contains("6 characterization points") && line.contains("1 capacitance sessions and 4 direct-run records"), "{line}");
    assert!(line.contains("0.250 to 0.250 of the run's own step"), "{line}");
    for (what, plant, item) in undivided() {
        let (mut f, mut d) = (fine.clone(), direct_fine.clone());
        plant(&mut f, &mut d);
        let e = finer_steps("plain", &spec, &ch, &direct, &f, &d).unwrap_err();
        assert!(e.starts_with(&format!("plain: step check: {item}")) && e.contains("did not run at the divided step"), "{what}: {e}");
    }
    // Every session at the rule's own step, and steps missing: errors.
    let (mut f, mut d) = (fine.clone(), direct_fine.clone());
    for (_, plant, _) in undivided() {
        plant(&mut f, &mut d);
    }
    assert!(finer_steps("plain", &spec, &ch, &direct, &f, &d).is_err());
    let mut f = fine.clone();
    f.runs[2].steps.clear();
    assert!(finer_steps("plain", &spec, &ch, &direct, &f, &direct_fine).unwrap_err().contains("0 steps for 2 points at the finer step"));
    let mut f = fine.clone();
    f.cap_steps.clear();
    assert!(finer_steps("plain", &spec, &ch, &direct, &f, &direct_fine).is_err());
}

#[test]
fn step_check_stage_stops_when_a_finer_session_ran_at_the_rules_step() {
    let spec = spec_with_cell_c();
    let kit = crate::formats::liberty::parse(&crate::formats::liberty::write(&model()), "test").unwrap();
    let out = Path::new(env!("CARGO_MANIFEST_DIR")).join("runs/test_step_check_stage_steps");
    let inp = KindInputs { spec: &spec, kit: &kit, cells: &[], needs: &[], out: &out };
    let (ch, direct) = rule_step();
    let (fine, direct_fine) = finer_step(&ch, &direct);
    let mut res = RunResult::default();
    step_check(&inp, "plain", &ch, &direct, &fine, &direct_fine, &mut res).unwrap();
    assert!(res.checks.iter().any(|c| c.starts_with("step check plain: the finer sessions ran at the run's step rule over 4")), "{:?}", res.checks);
    for (what, plant, _) in undivided() {
        let (mut f, mut d) = (fine.clone(), direct_fine.clone());
        plant(&mut f, &mut d);
        let mut res = RunResult::default();
        assert!(step_check(&inp, "plain", &ch, &direct, &f, &d, &mut res).unwrap_err().contains("did not run at the divided step"), "{what}");
        assert!(res.gates.is_empty(), "{what}: rows recorded from a check that did not run at the divided step");
    }
}
