//! Unit tests of src/judge/goals.rs: just past and just inside each goal on
//! each side, one item past among several that meet it, garbled input.

use super::*;
use crate::judge::correlate::StageRow;
use crate::judge::kit_compare::ArcKitCompare;
use crate::model::Edge;
use std::collections::BTreeMap;

fn goals() -> Goals {
    Goals { kit_median_extracted: 0.05, path_edge: 0.01, capture_clock: 0.02 }
}

fn arc(name: &str, unsigned: f64, signed: f64) -> ArcKitCompare {
    ArcKitCompare { arc: name.into(), tables: vec![], signed, unsigned }
}

fn kc(kind: &str, gated: bool, arcs: Vec<ArcKitCompare>) -> KitCompare {
    KitCompare { kind: kind.into(), input: "gate".into(), gated, arcs }
}

fn lib(kind: &str, written: &[&str]) -> LibraryResult {
    LibraryResult {
        kind: kind.into(),
        library: format!("eclat_{kind}"),
        liberty: format!("{kind}.lib").into(),
        netlists: BTreeMap::new(),
        arcs_written: written.iter().map(|s| s.to_string()).collect(),
        left_out: vec![],
        kit_caps: vec![],
        tightness: vec![],
        timing: vec![],
        not_written: None,
    }
}

fn stage(sta: f64, spice: f64) -> StageRow {
    StageRow {
        from: "common".into(),
        to: "ff_capture/CLK".into(),
        edge: Edge::Rise,
        stage: "cell".into(),
        sta_delay: sta,
        spice_delay: spice,
        sta_slew: 0.1,
        spice_slew: 0.1,
        sta_arrival: sta,
        spice_arrival: spice,
    }
}

fn pc(library: &str, delay: &str, edge: Edge, sta: f64, spice: f64, cap: (f64, f64)) -> PathCompare {
    PathCompare {
        library: library.into(),
        path_delay: delay.into(),
        end_edge: edge,
        sta_arrival: sta,
        spice_arrival: spice,
        stages: vec![],
        capture_clock: vec![stage(cap.0, cap.1)],
    }
}

#[test]
fn kit_median_goal_on_written_extracted_arcs_both_sides() {
    let libs = [lib("extracted", &["c A->X", "c B->X"])];
    for (u, past) in [(0.0501, true), (0.0499, false)] {
        for s in [u, -u] {
            let k = [kc("extracted", true, vec![arc("c A->X", u, s), arc("c B->X", 0.01, 0.01)])];
            let rows = goal_rows(&goals(), &k, &libs, &[]).unwrap();
            assert_eq!(rows.len(), usize::from(past), "{u} {s}: {rows:?}");
            if past {
                assert!(rows[0].item.contains("extracted c A->X") && rows[0].why.contains("5.0%"), "{rows:?}");
            }
        }
    }
}

#[test]
fn kit_median_goal_skips_arcs_left_out_plain_and_comparisons() {
    // Past the goal, but: left out of the library (it stands on the list as
    // left out already), a plain library, a comparison characterization.
    let libs = [lib("extracted", &["c B->X"]), lib("plain", &["c A->X"])];
    let k = [
        kc("extracted", true, vec![arc("c A->X", 0.2, 0.2), arc("c B->X", 0.01, 0.01)]),
        kc("plain", true, vec![arc("c A->X", 0.2, 0.2)]),
        kc("extracted_nostress", false, vec![arc("c B->X", 0.2, 0.2)]),
    ];
    assert!(goal_rows(&goals(), &k, &libs, &[]).unwrap().is_empty());
    // A gated extracted characterization without its library is an error.
    assert!(goal_rows(&goals(), &k[..1], &[], &[]).unwrap_err().contains("no library of the gated kind extracted"));
}

#[test]
fn path_goal_each_edge_both_sides_and_only_eclat() {
    let ok = (1.0, 1.0);
    for (sta, past) in [(1.0101, true), (0.9899, true), (1.0099, false), (0.9901, false)] {
        let p = [pc("eclat", "max", Edge::Rise, sta, 1.0, ok), pc("eclat", "max", Edge::Fall, 1.0, 1.0, ok), pc("kit", "max", Edge::Rise, 2.0, 1.0, ok)];
        let rows = goal_rows(&goals(), &[], &[], &p).unwrap();
        assert_eq!(rows.len(), usize::from(past), "{sta}: {rows:?}");
        if past {
            assert!(rows[0].item.contains("max rise"), "{rows:?}");
        }
    }
    let bad = [pc("eclat", "min", Edge::Fall, 1.0, 0.0, ok)];
    assert!(goal_rows(&goals(), &[], &[], &bad).unwrap_err().contains("min fall path"));
}

#[test]
fn capture_clock_goal_both_sides_once_an_edge() {
    for (sta, past) in [(1.0201, true), (0.9799, true), (1.0199, false), (0.9801, false)] {
        // Two max paths share one capture clock: one row, not two.
        let p = [pc("eclat", "max", Edge::Rise, 1.0, 1.0, (sta, 1.0)), pc("eclat", "max", Edge::Fall, 1.0, 1.0, (sta, 1.0))];
        let rows = goal_rows(&goals(), &[], &[], &p).unwrap();
        assert_eq!(rows.len(), usize::from(past), "{sta}: {rows:?}");
    }
    let mut p = pc("eclat", "max", Edge::Rise, 1.0, 1.0, (1.0, 1.0));
    p.capture_clock.clear();
    assert!(goal_rows(&goals(), &[], &[], &[p]).unwrap_err().contains("no capture clock rows"));
}

#[test]
fn a_garbled_kit_figure_is_an_error_never_met() {
    // A kit median that is not a number (or infinite) on a written arc of a
    // gated extracted library, beside an arc that meets the goal: an error
    // naming the arc, never a met goal nor a silent skip.
    let libs = [lib("extracted", &["c A->X", "c B->X"])];
    for bad in [f64::NAN, f64::INFINITY] {
        for (first, second) in [(arc("c A->X", bad, 0.01), arc("c B->X", 0.01, 0.01)), (arc("c B->X", 0.01, 0.01), arc("c A->X", bad, 0.01))] {
            let k = [kc("extracted", true, vec![first, second])];
            let e = goal_rows(&goals(), &k, &libs, &[]).unwrap_err();
            assert!(e.contains("extracted c A->X: kit median not finite"), "{bad}: {e}");
        }
    }
}

#[test]
fn capture_clock_goal_one_path_of_several_past_it() {
    // Two max paths whose capture clocks differ: one just past the 2% goal,
    // the other inside; first or second in the list. The one past it is a
    // row with its own figure; the min path (no capture clock judged) and
    // the kit's library do not count.
    let ok = (1.0, 1.0);
    for (sta, want) in [(1.0201, "+2.01%"), (0.9799, "-2.01%")] {
        let past = pc("eclat", "max", Edge::Fall, 1.0, 1.0, (sta, 1.0));
        let inside = pc("eclat", "max", Edge::Rise, 1.0, 1.0, (1.0199, 1.0));
        let others = [pc("eclat", "min", Edge::Rise, 1.0, 1.0, ok), pc("kit", "max", Edge::Rise, 1.0, 1.0, (2.0, 1.0))];
        for mut p in [vec![past.clone(), inside.clone()], vec![inside.clone(), past.clone()]] {
            p.extend(others.iter().cloned());
            let rows = goal_rows(&goals(), &[], &[], &p).unwrap();
            assert_eq!(rows.len(), 1, "{sta}: {rows:?}");
            assert!(rows[0].item.starts_with("capture clock") && rows[0].why.contains(want), "{rows:?}");
        }
    }
    // A capture clock figure that is not usable is an error.
    let p = [pc("eclat", "max", Edge::Rise, 1.0, 1.0, ok), pc("eclat", "max", Edge::Fall, 1.0, 1.0, (1.0, 0.0))];
    assert!(goal_rows(&goals(), &[], &[], &p).unwrap_err().contains("capture clock"));
}

#[test]
fn path_goal_one_edge_of_several_past_it() {
    // The path past its goal second in the list as well as first.
    let ok = (1.0, 1.0);
    for (sta, want) in [(1.0101, "max fall"), (0.9899, "max fall")] {
        let p = [pc("eclat", "max", Edge::Rise, 1.0099, 1.0, ok), pc("eclat", "min", Edge::Rise, 0.9901, 1.0, ok), pc("eclat", "max", Edge::Fall, sta, 1.0, ok)];
        let rows = goal_rows(&goals(), &[], &[], &p).unwrap();
        assert_eq!(rows.len(), 1, "{sta}: {rows:?}");
        assert!(rows[0].item.contains(want), "{rows:?}");
    }
}
