//! Unit tests of src/judge/select.rs: made-up rows over two cells (a gate with
//! three arcs and two pins, a buffer with one arc and one pin).

use super::*;

const AO: &str = "cell_ao";
const BUF: &str = "cell_buf";

fn arc(cell: &str, from: &str) -> ArcId {
    ArcId { cell: cell.into(), related_pin: from.into(), pin: "X".into() }
}

fn cells() -> Vec<String> {
    vec![AO.into(), BUF.into()]
}

fn arcs() -> Vec<ArcId> {
    vec![arc(AO, "A"), arc(AO, "B"), arc(AO, "C"), arc(BUF, "A")]
}

fn pins() -> Vec<(String, String)> {
    vec![(AO.into(), "A".into()), (AO.into(), "B".into()), (BUF.into(), "A".into())]
}

fn row(judged: Judged, gate: Gate, kind: &str, item: &str, value: f64, limit: f64) -> JudgedRow {
    JudgedRow {
        judged,
        row: GateRow { gate, kind: kind.into(), item: item.into(), value, limit, pass: value <= limit, detail: "d".into() },
    }
}

/// Every row a kind "extracted" select step needs, each passing (value 0.01).
fn passing() -> Vec<JudgedRow> {
    let mut v = Vec::new();
    for a in arcs() {
        v.push(row(Judged::Select, Gate::KitMedian, "extracted", &a.to_string(), 0.01, 0.1));
        v.push(row(Judged::Select, Gate::Unseen, "extracted", &a.to_string(), 0.01, 0.05));
    }
    for (c, p) in pins() {
        v.push(row(Judged::Select, Gate::IndependentCap, "extracted", &pin_item(&c, &p), 0.01, 0.1));
        v.push(row(Judged::Select, Gate::IndependentCap, "extracted", &pin_attribute_item(&c, &p), 0.01, 0.1));
    }
    v
}

fn run(rows: &[JudgedRow]) -> Selection {
    select("extracted", &cells(), &arcs(), &pins(), rows).unwrap()
}

/// Sets the value of the row of `gate` on `item` (just past its limit when `past`).
fn set(rows: &mut [JudgedRow], gate: Gate, item: &str, past: bool) {
    let r = rows.iter_mut().find(|r| r.row.gate == gate && r.row.item == item).unwrap();
    r.row.value = if past { r.row.limit * 1.0001 } else { r.row.limit };
    r.row.pass = r.row.value <= r.row.limit;
}

#[test]
fn all_pass_writes_everything() {
    let s = run(&passing());
    assert_eq!(s.written, arcs());
    assert_eq!(s.cells_written, cells());
    assert!(s.cells_left_out.is_empty() && s.arcs_left_out.is_empty());
}

#[test]
fn one_arc_failing_among_several_leaves_out_only_it() {
    for gate in [Gate::KitMedian, Gate::Unseen] {
        for (i, a) in arcs().iter().enumerate() {
            let mut rows = passing();
            set(&mut rows, gate, &a.to_string(), true);
            let s = run(&rows);
            let mut want = arcs();
            want.remove(i);
            assert_eq!(s.written, want, "{} failing on {a}", gate.name());
            assert_eq!(s.arcs_left_out.len(), 1);
            assert_eq!(&s.arcs_left_out[0].arc, a);
            assert!(!s.arcs_left_out[0].with_cell);
            assert!(s.arcs_left_out[0].why.starts_with(gate.name()), "{}", s.arcs_left_out[0].why);
            assert_eq!(s.cells_written, cells(), "an arc's miss leaves its cell in");
            assert!(s.cells_left_out.is_empty());
            // Exactly at the limit: written.
            let mut rows = passing();
            set(&mut rows, gate, &a.to_string(), false);
            assert_eq!(run(&rows).written, arcs(), "{} at its limit on {a}", gate.name());
        }
    }
}

#[test]
fn one_pin_capacitance_failing_leaves_out_its_whole_cell() {
    for (c, p) in pins() {
        for item in [pin_item(&c, &p), pin_attribute_item(&c, &p)] {
            let mut rows = passing();
            set(&mut rows, Gate::IndependentCap, &item, true);
            let s = run(&rows);
            assert_eq!(s.cells_left_out.len(), 1, "{item}");
            assert_eq!(s.cells_left_out[0].cell, c);
            assert!(s.cells_left_out[0].why.contains(&item), "{}", s.cells_left_out[0].why);
            assert_eq!(s.cells_written, cells().into_iter().filter(|x| *x != c).collect::<Vec<_>>());
            let of_cell: Vec<String> = arcs().iter().filter(|a| a.cell == c).map(|a| a.to_string()).collect();
            let left: Vec<String> = s.arcs_left_out.iter().map(|l| l.arc.to_string()).collect();
            assert_eq!(left, of_cell, "every arc of {c} is left out with it");
            assert!(s.arcs_left_out.iter().all(|l| l.with_cell));
            assert!(s.written.iter().all(|a| a.cell != c));
            assert_eq!(s.written.len(), arcs().len() - of_cell.len(), "the other cell's arcs are written");
            let mut rows = passing();
            set(&mut rows, Gate::IndependentCap, &item, false);
            assert_eq!(run(&rows).cells_written, cells(), "{item} at its limit");
        }
    }
}

#[test]
fn an_arc_miss_in_a_left_out_cell_is_reported_once_as_the_cell() {
    let mut rows = passing();
    set(&mut rows, Gate::Unseen, &arc(AO, "B").to_string(), true);
    set(&mut rows, Gate::IndependentCap, &pin_item(AO, "A"), true);
    let s = run(&rows);
    let b = s.arcs_left_out.iter().find(|l| l.arc == arc(AO, "B")).unwrap();
    assert!(b.with_cell && b.why.starts_with("its cell is left out"), "{}", b.why);
    assert_eq!(s.written, vec![arc(BUF, "A")]);
}

#[test]
fn rows_of_another_kind_or_judged_on_the_written_files_are_ignored() {
    let mut rows = passing();
    let a = arc(AO, "A").to_string();
    rows.push(row(Judged::Select, Gate::KitMedian, "plain", &a, 0.5, 0.1));
    rows.push(row(Judged::Written, Gate::Unseen, "extracted", &a, 0.5, 0.05));
    rows.push(row(Judged::Written, Gate::IndependentCap, "extracted", &pin_item(BUF, "A"), 0.5, 0.1));
    rows.push(row(Judged::Written, Gate::Tightness, "extracted", &format!("{a}: factor 2"), 0.01, 0.05));
    rows.push(row(Judged::Written, Gate::TimedPath, "path", "max rise", 0.5, 0.1));
    rows.push(row(Judged::Select, Gate::KitMedian, "plain", "an arc of another library", 0.5, 0.1));
    let s = run(&rows);
    assert_eq!(s.written, arcs());
    assert_eq!(s.cells_written, cells());
}

#[test]
fn a_missing_row_or_an_unknown_item_is_an_error() {
    // Each needed row removed in turn.
    let all = passing();
    for i in 0..all.len() {
        let mut rows = all.clone();
        let gone = rows.remove(i);
        assert!(
            select("extracted", &cells(), &arcs(), &pins(), &rows).is_err(),
            "row {} {} removed but select ran",
            gone.row.gate.name(),
            gone.row.item
        );
    }
    // A row naming an arc or pin not given, and a gate that cannot leave out.
    for bad in [
        row(Judged::Select, Gate::KitMedian, "extracted", "cell_ao D->X", 0.5, 0.1),
        row(Judged::Select, Gate::IndependentCap, "extracted", "cell_ao D capacitance", 0.5, 0.1),
        row(Judged::Select, Gate::Tightness, "extracted", "cell_ao A->X: factor 2", 0.01, 0.05),
    ] {
        let mut rows = passing();
        rows.push(bad.clone());
        assert!(select("extracted", &cells(), &arcs(), &pins(), &rows).is_err(), "{:?} accepted", bad.row);
    }
    // An arc or a pin of a cell not given.
    assert!(select("extracted", &[AO.to_string()], &arcs(), &pins()[..2], &passing()).is_err());
    assert!(select("extracted", &[AO.to_string()], &arcs()[..3], &pins(), &passing()).is_err());
}

#[test]
fn a_miss_inside_the_limit_is_not_written_as_past_it() {
    // A kit-median row that misses on its timing_sense alone (figure 1%,
    // limit 10%): the reason gives the figure as inside the limit and keeps
    // the detail naming the sense; a figure past the limit reads ">".
    let a = arc(AO, "B").to_string();
    let mut rows = passing();
    let r = rows.iter_mut().find(|r| r.row.gate == Gate::KitMedian && r.row.item == a).unwrap();
    r.row.pass = false;
    r.row.detail = "timing_sense negative_unate but the kit has positive_unate".into();
    let s = run(&rows);
    assert_eq!(s.arcs_left_out.len(), 1);
    assert_eq!(s.arcs_left_out[0].why, "kit_median 1.0% <= 10% (timing_sense negative_unate but the kit has positive_unate)");
    let mut rows = passing();
    set(&mut rows, Gate::KitMedian, &a, true);
    assert!(run(&rows).arcs_left_out[0].why.starts_with("kit_median 10.0% > 10% (d)"), "{:?}", run(&rows).arcs_left_out);
}
