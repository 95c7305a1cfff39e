//! Unit tests of src/run/library.rs: the read-back of written pins with their
//! gate rows, and the tightness row check. The library is the made-up test
//! library of src/formats/liberty/test_data.rs, written and read back.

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
