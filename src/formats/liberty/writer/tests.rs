//! Unit tests of src/formats/liberty/writer.rs.

use super::*;
use crate::formats::liberty::test_data::{header_ns_pf, header_ps_ff, model};
use crate::formats::liberty::{compare_model, parse, read_file};
use crate::model::TableKind;
use std::path::PathBuf;

fn run_dir(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("runs")
        .join("liberty_tests")
        .join(name);
    std::fs::create_dir_all(&d).unwrap();
    d
}

#[test]
fn round_trip_ns_pf() {
    let m = model(header_ns_pf());
    check_model(&m).unwrap();
    let text = write(&m);
    let lib = parse(&text, "written.lib").unwrap_or_else(|e| panic!("{e}"));
    compare_model(&lib, &m, 1e-6).unwrap();
    // The shortest f64 form reads back exactly when no unit scaling is needed.
    compare_model(&lib, &m, 0.0).unwrap();
}

#[test]
fn round_trip_ps_ff() {
    let m = model(header_ps_ff());
    let dir = run_dir("round_trip_ps_ff");
    let p = dir.join("eclat_test_lib.lib");
    write_file(&m, &p).unwrap();
    let text = std::fs::read_to_string(&p).unwrap();
    assert!(text.contains("time_unit : \"1ps\";"), "{text}");
    assert!(text.contains("capacitive_load_unit (1, \"ff\");"));
    // 1.6 ns is written as 1600 ps; 0.1537 pF as 153.7 fF.
    assert!(text.contains(", 1600\");"), "{text}");
    assert!(text.contains(", 153.7"), "{text}");
    let lib = read_file(&p).unwrap();
    compare_model(&lib, &m, 1e-6).unwrap();
}

#[test]
fn header_and_templates_written() {
    let m = model(header_ns_pf());
    let text = write(&m);
    for line in [
        "library (\"eclat_test_lib\") {",
        "delay_model : table_lookup;",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "current_unit : \"1mA\";",
        "pulling_resistance_unit : \"1kohm\";",
        "leakage_power_unit : \"1nW\";",
        "capacitive_load_unit (1, \"pf\");",
        "slew_upper_threshold_pct_fall : 80;",
        "default_operating_conditions : \"test_tt\";",
        "lu_table_template (\"eclat_delay_7x7\") {",
        "lu_table_template (\"eclat_delay_5x4\") {",
        "variable_2 : total_output_net_capacitance;",
        "clocked_on : \"CLK\";",
        "clock : true;",
    ] {
        assert!(text.contains(line), "missing {line}");
    }
    assert_eq!(text.matches("lu_table_template").count(), 2);
    assert_eq!(text.matches("clock : true").count(), 1);
    let lib = parse(&text, "w.lib").unwrap();
    // Each table's own indices, not the template's placeholders.
    let inv = lib.cell("eclat_test_inv").unwrap();
    let t = &inv.pin("Y").unwrap().timings[0].tables["cell_fall"];
    assert_eq!(t.index_2, vec![0.001, 0.004, 0.016, 0.064]);
    assert_eq!(
        lib.templates["eclat_delay_5x4"].index_2,
        vec![1.0, 2.0, 3.0, 4.0]
    );
}

/// The writer's capacitance conversion reaches pin capacitances and the
/// load index: a round trip through a wrong capacitance unit must fail.
#[test]
fn round_trip_catches_a_wrong_cap_unit() {
    let m = model(header_ns_pf());
    let text = write(&m).replace(
        "capacitive_load_unit (1, \"pf\")",
        "capacitive_load_unit (1, \"ff\")",
    );
    let lib = parse(&text, "w.lib").unwrap();
    let e = compare_model(&lib, &m, 1e-6).unwrap_err();
    assert!(e.contains("capacitive_load_unit"), "{e}");
}

fn scaled_copy(f: f64) -> LibraryModel {
    let mut m = model(header_ns_pf());
    let t = m.cells[2].arcs[0]
        .tables
        .get_mut(&TableKind::CellRise)
        .unwrap();
    t.values[3][4] *= f;
    m
}

#[test]
fn compare_limit_just_inside_passes_and_just_past_fails() {
    let lib = parse(&write(&model(header_ns_pf())), "w.lib").unwrap();
    compare_model(&lib, &scaled_copy(1.0 + 0.9e-6), 1e-6).unwrap();
    compare_model(&lib, &scaled_copy(1.0 - 0.9e-6), 1e-6).unwrap();
    let e = compare_model(&lib, &scaled_copy(1.0 + 1.1e-6), 1e-6).unwrap_err();
    assert!(e.contains("cell_rise values[3][4]"), "{e}");
    assert!(compare_model(&lib, &scaled_copy(1.0 - 1.1e-6), 1e-6).is_err());
    // Pin capacitance, sense and type differences.
    let mut m = model(header_ns_pf());
    m.cells[0].inputs[1].fall *= 1.0 + 2e-6;
    assert!(compare_model(&lib, &m, 1e-6).unwrap_err().contains("pin B"));
    let mut m = model(header_ns_pf());
    m.cells[1].arcs[0].timing_sense = TimingSense::PositiveUnate;
    assert!(
        compare_model(&lib, &m, 1e-6)
            .unwrap_err()
            .contains("timing_sense")
    );
    let mut m = model(header_ns_pf());
    m.cells[0].arcs[0].timing_type = TimingType::RisingEdge;
    assert!(compare_model(&lib, &m, 1e-6).is_err());
}

#[test]
fn compare_fails_on_removed_parts() {
    let m = model(header_ns_pf());
    let text = write(&m);
    // A cell's arc removed from the model.
    let lib = parse(&text, "w.lib").unwrap();
    let mut less = m.clone();
    less.cells[0].arcs.pop();
    assert!(compare_model(&lib, &less, 1e-6).is_err());
    // A table removed from the written text.
    let mut fewer = m.clone();
    fewer.cells[1].arcs[0]
        .tables
        .remove(&TableKind::FallTransition);
    let lib2 = parse(&write(&fewer), "w.lib").unwrap();
    assert!(
        compare_model(&lib2, &m, 1e-6)
            .unwrap_err()
            .contains("tables")
    );
    // A cell removed.
    let mut no_inv = m.clone();
    no_inv.cells.remove(1);
    let lib3 = parse(&write(&no_inv), "w.lib").unwrap();
    assert!(compare_model(&lib3, &m, 1e-6).is_err());
}

#[test]
fn check_model_rejects_bad_models() {
    let ok = model(header_ns_pf());
    check_model(&ok).unwrap();
    let bad = |f: &dyn Fn(&mut LibraryModel)| {
        let mut m = ok.clone();
        f(&mut m);
        check_model(&m).unwrap_err()
    };
    // index_1 must increase: equal points fail, a hair apart pass.
    let e = bad(&|m| {
        let t = m.cells[0].arcs[0]
            .tables
            .get_mut(&TableKind::CellRise)
            .unwrap();
        t.index_1[1] = t.index_1[0];
    });
    assert!(e.message.contains("index_1 does not increase"), "{e}");
    let mut m = ok.clone();
    let t = m.cells[0].arcs[0]
        .tables
        .get_mut(&TableKind::CellRise)
        .unwrap();
    t.index_1[1] = t.index_1[0] * (1.0 + 1e-12);
    check_model(&m).unwrap();
    // Shape, NaN, rising_edge sense, clock pin, unknown related_pin, units.
    assert!(
        bad(&|m| {
            m.cells[1].arcs[0]
                .tables
                .get_mut(&TableKind::CellRise)
                .unwrap()
                .values
                .pop();
        })
        .message
        .contains("rows")
    );
    assert!(
        bad(&|m| {
            m.cells[1].arcs[0]
                .tables
                .get_mut(&TableKind::CellRise)
                .unwrap()
                .values[0][0] = f64::NAN;
        })
        .message
        .contains("not a number")
    );
    assert!(
        bad(&|m| m.cells[2].arcs[0].timing_sense = TimingSense::PositiveUnate)
            .message
            .contains("non_unate")
    );
    assert!(
        bad(&|m| {
            m.cells[2].inputs.remove(0);
        })
        .message
        .contains("CLK")
    );
    assert!(
        bad(&|m| m.cells[2].next_state = None)
            .message
            .contains("next_state")
    );
    assert!(
        bad(&|m| m.cells[0].arcs[0].arc.related_pin = "Z".into())
            .message
            .contains("related_pin Z")
    );
    assert!(
        bad(&|m| m.header.time_unit_s = 3e-9)
            .message
            .contains("time_unit")
    );
    assert!(
        bad(&|m| m.header.cap_unit_f = 0.0)
            .message
            .contains("capacitive_load_unit")
    );
    // write_file refuses a bad model and writes nothing.
    let mut m = ok.clone();
    m.cells[2].arcs[0].timing_sense = TimingSense::NegativeUnate;
    let p = run_dir("check_model_rejects").join("bad.lib");
    let _ = std::fs::remove_file(&p);
    assert!(write_file(&m, &p).is_err());
    assert!(!p.exists());
}
