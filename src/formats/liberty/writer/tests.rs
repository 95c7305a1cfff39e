//! Unit tests of src/formats/liberty/writer.rs.

use super::*;
use crate::formats::liberty::test_data::{header_ns_pf, header_ps_ff, model, model_with_waveforms};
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
}

/// Half a unit of the last of [`SIGNIFICANT_DIGITS`] significant digits of
/// `x` (0 for 0): the most a written value may lie from the model's.
fn half_unit(x: f64) -> f64 {
    if x == 0.0 {
        return 0.0;
    }
    0.5 * 10f64.powi(x.abs().log10().floor() as i32 - (SIGNIFICANT_DIGITS as i32 - 1))
}

/// Checks |read - value| <= half a unit of the last digit of `value` (with one
/// part in 1e12 for the float arithmetic of the check itself), never wider.
fn within_half_unit(read: f64, value: f64, what: &str) {
    let d = (read - value).abs();
    assert!(d <= half_unit(value) * (1.0 + 1e-9) + 1e-12 * value.abs(), "{what}: read {read}, written from {value}: off by {d:e}, half a unit is {:e}", half_unit(value));
}

#[test]
fn numbers_are_written_with_seven_significant_digits() {
    assert_eq!(SIGNIFICANT_DIGITS, 7);
    for (x, want) in [
        (0.28707000000000005, "0.28707"),
        (0.9001250000000001, "0.900125"),
        (0.1234567, "0.1234567"),
        (0.12345674999, "0.1234567"),
        (0.12345675001, "0.1234568"),
        (1.377, "1.377"),
        (1600.0, "1600"),
        (1.5, "1.5"),
        (25.0, "25"),
        (-40.0, "-40"),
        (0.0, "0"),
        (-0.0, "0"),
        (-0.0230506, "-0.0230506"),
        (9.9999996e-3, "0.01"),
        (-9.9999996e-3, "-0.01"),
        (0.99999996, "1"),
        (999999.96, "1000000"),
        (0.0016241083333333331, "0.001624108"),
        (1e-6, "0.000001"),
        (1.23456789e-6, "0.000001234568"),
        (9.9999996e-7, "0.000001"),
        (1.2345678e-7, "1.234568e-7"),
        (-2.5e-300, "-2.5e-300"),
        (123456789.0, "123456800"),
        (9999999999.0, "1e10"),
        (1.2345678e12, "1.234568e12"),
    ] {
        assert_eq!(num(x), want, "{x:e}");
    }
}

/// Values that need every digit, that round up across a decade, negatives,
/// zero, tiny and large, written in a table (values and indices), as pin
/// capacitances and as a driver waveform, read back: each within half a unit
/// of its last significant digit, and each written with at most seven.
#[test]
fn values_read_back_within_half_a_unit_of_the_last_digit() {
    let hard = [
        0.1234567890123,
        0.28707000000000005,
        9.9999995e-3,
        9.99999951e-3,
        0.99999996,
        -0.0230506123,
        -1.9999999,
        0.0,
        3.14159265358979e-9,
        7.0000004e-12,
        123456.789012,
        98765432.1,
        4.2e15,
        1.00000049,
    ];
    let mut m = model(header_ns_pf());
    let t = m.cells[0].arcs[0].tables.get_mut(&TableKind::CellRise).unwrap();
    for (i, row) in t.values.iter_mut().enumerate() {
        for (j, x) in row.iter_mut().enumerate() {
            *x = hard[(i * 7 + j) % hard.len()];
        }
    }
    t.index_1 = vec![0.0100000049, 0.0299999996, 0.0812345678, 0.2, 0.45678912, 0.99999996, 1.6000004];
    t.index_2 = vec![0.00050000004, 0.0015, 0.0040000049, 0.0100000012, 0.025, 0.061234567, 0.1537];
    m.cells[1].inputs[0].rise = 0.0023456789012;
    m.cells[1].inputs[0].fall = 0.0027182818285;
    m.cells[0].area = 6.500000049;
    check_model(&m).unwrap();
    let text = write(&m);
    // No number in the file carries more than seven significant digits.
    for tok in text.split(|c: char| !(c.is_ascii_digit() || c == '.' || c == '-' || c == 'e')) {
        if tok.parse::<f64>().is_ok() && tok.contains('.') {
            let mant = tok.split('e').next().unwrap();
            let digits = mant.trim_start_matches('-').replace('.', "");
            let sig = digits.trim_start_matches('0');
            assert!(sig.len() <= SIGNIFICANT_DIGITS, "{tok} has {} significant digits", sig.len());
        }
    }
    let lib = parse(&text, "w.lib").unwrap();
    let cell = lib.cell("eclat_test_and2").unwrap();
    let got = &cell.pin("X").unwrap().timings[0].tables["cell_rise"];
    let want = &m.cells[0].arcs[0].tables[&TableKind::CellRise];
    for (i, (r, w)) in got.values.iter().zip(&want.values).enumerate() {
        for (j, (a, b)) in r.iter().zip(w).enumerate() {
            within_half_unit(*a, *b, &format!("values[{i}][{j}]"));
        }
    }
    for (a, b) in got.index_1.iter().zip(&want.index_1).chain(got.index_2.iter().zip(&want.index_2)) {
        within_half_unit(*a, *b, "index");
    }
    let inv = lib.cell("eclat_test_inv").unwrap().pin("A").unwrap();
    within_half_unit(inv.rise_capacitance.unwrap(), 0.0023456789012, "rise_capacitance");
    within_half_unit(inv.fall_capacitance.unwrap(), 0.0027182818285, "fall_capacitance");
    within_half_unit(inv.capacitance.unwrap(), m.cells[1].inputs[0].capacitance(), "capacitance");
    within_half_unit(cell.area, 6.500000049, "area");
    // The values that need every digit are not written whole (the check is no wider than half a unit).
    let first = got.values[0][0];
    assert!(first != hard[0] && (first - 0.1234568).abs() < 1e-16, "{first}");
}

/// A driver waveform's slews and times, and a table under a ps and fF
/// header (each value scaled on writing and back on reading), read back
/// within half a unit of the last digit written.
#[test]
fn scaled_values_and_waveforms_read_back_within_half_a_unit() {
    let mut m = model_with_waveforms(header_ps_ff());
    m.driver_waveforms[0].times_ns[1] = vec![0.0, 0.0123456789, 0.0456789012, 0.09999999951, 0.11, 0.1234567891, 0.2];
    let text = write(&m);
    let lib = parse(&text, "w.lib").unwrap();
    for w in &m.driver_waveforms {
        let name = driver_waveform_name(w);
        let got = lib.driver_waveform(&name).unwrap();
        for (a, b) in got.slews_ns.iter().zip(&w.slews_ns) {
            // Written in ps: half a unit of the ps value's last digit, in ns.
            within_half_unit(*a * 1e3, *b * 1e3, &format!("{name} slew"));
        }
        for (ra, rb) in got.times_ns.iter().zip(&w.times_ns) {
            for (a, b) in ra.iter().zip(rb) {
                within_half_unit(*a * 1e3, *b * 1e3, &format!("{name} time"));
            }
        }
    }
    let got = &lib.cell("eclat_test_dff").unwrap().pin("Q").unwrap().timings[0].tables["fall_transition"];
    let want = &m.cells[2].arcs[0].tables[&TableKind::FallTransition];
    for (r, w) in got.values.iter().zip(&want.values) {
        for (a, b) in r.iter().zip(w) {
            within_half_unit(*a * 1e3, *b * 1e3, "dff fall_transition (ps)");
        }
    }
    for (a, b) in got.index_2.iter().zip(&want.index_2) {
        within_half_unit(*a * 1e3, *b * 1e3, "dff index_2 (fF)");
    }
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
    // Each threshold of the header, whose rise and fall values differ, on its own line.
    for line in [
        "input_threshold_pct_rise : 45;",
        "input_threshold_pct_fall : 55;",
        "output_threshold_pct_rise : 48;",
        "output_threshold_pct_fall : 52;",
        "slew_lower_threshold_pct_rise : 10;",
        "slew_lower_threshold_pct_fall : 30;",
        "slew_upper_threshold_pct_rise : 90;",
        "slew_upper_threshold_pct_fall : 70;",
        "slew_derate_from_library : 0.6;",
    ] {
        assert!(text.contains(line), "missing {line}");
    }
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

/// The test model with every table value rounded as the writer writes it, so
/// that the written file reads back exactly (the limit tests below hold
/// compare_model's own tolerance, not the writer's rounding).
fn written_model() -> LibraryModel {
    let mut m = model(header_ns_pf());
    for c in &mut m.cells {
        for a in &mut c.arcs {
            for t in a.tables.values_mut() {
                for x in t.values.iter_mut().flatten() {
                    *x = num(*x).parse().unwrap();
                }
            }
        }
    }
    m
}

fn scaled_copy(f: f64) -> LibraryModel {
    let mut m = written_model();
    let t = m.cells[2].arcs[0]
        .tables
        .get_mut(&TableKind::CellRise)
        .unwrap();
    t.values[3][4] *= f;
    m
}

#[test]
fn compare_limit_just_inside_passes_and_just_past_fails() {
    let lib = parse(&write(&written_model()), "w.lib").unwrap();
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

/// A library with driver waveforms reads back equal, in ns/pF within half a
/// unit of the seventh significant digit (5e-7 of a value at most) and in
/// ps/fF within 1e-6; the groups, their templates and the pins' names are
/// written as Liberty gives them.
#[test]
fn driver_waveforms_round_trip() {
    let m = model_with_waveforms(header_ns_pf());
    check_model(&m).unwrap();
    let text = write(&m);
    let lib = parse(&text, "w.lib").unwrap_or_else(|e| panic!("{e}"));
    compare_model(&lib, &m, 5e-7 * (1.0 + 1e-9)).unwrap();
    for line in [
        "lu_table_template (\"eclat_driver_waveform_4x7\") {",
        "lu_table_template (\"eclat_driver_waveform_3x5\") {",
        "variable_2 : normalized_voltage;",
        "normalized_driver_waveform (\"eclat_driver_waveform_4x7\") {",
        "driver_waveform_name : \"eclat_eclat_test_inv_A_rise\";",
        "driver_waveform_name : \"eclat_eclat_test_inv_A_fall\";",
        "driver_waveform_name : \"eclat_eclat_test_and2_B_fall\";",
        "index_2 (\"0, 0.1, 0.3, 0.5, 0.7, 0.9, 1\");",
        "driver_waveform_rise : \"eclat_eclat_test_inv_A_rise\";",
        "driver_waveform_fall : \"eclat_eclat_test_and2_B_fall\";",
    ] {
        assert!(text.contains(line), "missing {line}\n{text}");
    }
    assert_eq!(text.matches("normalized_driver_waveform (").count(), 3);
    assert_eq!(text.matches("driver_waveform_rise").count(), 1);
    assert_eq!(text.matches("driver_waveform_fall").count(), 2);
    let m2 = model_with_waveforms(header_ps_ff());
    let text2 = write(&m2);
    // 1.2 ns is written as 1200 ps.
    assert!(text2.contains("index_1 (\"30, 100, 350, 1200\");"), "{text2}");
    compare_model(&parse(&text2, "ps.lib").unwrap(), &m2, 1e-6).unwrap();
}

/// Without driver waveforms nothing of them is written: the text with them,
/// less their lines, is the text without them.
#[test]
fn no_driver_waveforms_writes_none() {
    let plain = write(&model(header_ns_pf()));
    assert!(!plain.contains("driver_waveform"), "{plain}");
    assert!(!plain.contains("normalized_voltage"));
    let with = write(&model_with_waveforms(header_ns_pf()));
    let mut kept = Vec::new();
    let mut skip = false;
    for l in with.lines() {
        if l.starts_with("  lu_table_template (\"eclat_driver_waveform_")
            || l.starts_with("  normalized_driver_waveform (")
        {
            skip = true;
        }
        if !skip && !l.trim_start().starts_with("driver_waveform_") {
            kept.push(l);
        }
        if skip && l == "  }" {
            skip = false;
        }
    }
    assert_eq!(kept.join("\n") + "\n", plain);
}

/// check_model refuses each garbled driver waveform with an error naming the
/// cell, pin and edge, and passes the case just inside each limit.
#[test]
fn check_model_rejects_bad_driver_waveforms() {
    let ok = model_with_waveforms(header_ns_pf());
    let bad = |f: &dyn Fn(&mut LibraryModel)| {
        let mut m = ok.clone();
        f(&mut m);
        let e = check_model(&m).unwrap_err();
        e.message
    };
    let good = |f: &dyn Fn(&mut LibraryModel)| {
        let mut m = ok.clone();
        f(&mut m);
        check_model(&m).unwrap_or_else(|e| panic!("{e}"));
    };
    let names = "cell eclat_test_inv pin A fall";
    // Times in a row: equal fails, a hair more passes.
    let e = bad(&|m| m.driver_waveforms[1].times_ns[2][3] = m.driver_waveforms[1].times_ns[2][2]);
    assert!(e.contains(names) && e.contains("do not increase"), "{e}");
    good(&|m| {
        let r = &mut m.driver_waveforms[1].times_ns[2];
        r[3] = r[2] * (1.0 + 1e-12);
    });
    // Levels: below 0 and above 1 fail, 0 and 1 pass (the test data holds both).
    let e = bad(&|m| m.driver_waveforms[1].levels[0] = -1e-12);
    assert!(e.contains(names) && e.contains("within [0, 1]"), "{e}");
    let e = bad(&|m| m.driver_waveforms[1].levels[6] = 1.0 + 1e-12);
    assert!(e.contains(names) && e.contains("within [0, 1]"), "{e}");
    assert_eq!(ok.driver_waveforms[1].levels[0], 0.0);
    assert_eq!(ok.driver_waveforms[1].levels[6], 1.0);
    let e = bad(&|m| m.driver_waveforms[1].levels[3] = m.driver_waveforms[1].levels[2]);
    assert!(e.contains("levels") && e.contains("do not increase"), "{e}");
    // Slews: equal fails, 0 fails.
    let e = bad(&|m| m.driver_waveforms[1].slews_ns[1] = m.driver_waveforms[1].slews_ns[0]);
    assert!(e.contains(names) && e.contains("slews"), "{e}");
    assert!(bad(&|m| m.driver_waveforms[1].slews_ns[0] = 0.0).contains("> 0"));
    // Shape: a row missing, a time missing, a NaN.
    assert!(bad(&|m| { m.driver_waveforms[1].times_ns.pop(); }).contains("3 rows of times for 4 slews"));
    assert!(bad(&|m| { m.driver_waveforms[1].times_ns[0].pop(); }).contains("6 times for 7 levels"));
    assert!(bad(&|m| m.driver_waveforms[1].times_ns[0][1] = f64::NAN).contains("not a number"));
    // Unknown cell, an output pin, the same edge twice.
    assert!(bad(&|m| m.driver_waveforms[2].cell = "nocell".into()).contains("no such cell"));
    assert!(bad(&|m| m.driver_waveforms[2].pin = "X".into()).contains("no such input pin"));
    let e = bad(&|m| m.driver_waveforms[1].edge = Edge::Rise);
    assert!(e.contains("given twice"), "{e}");
    // write_file refuses it and writes nothing.
    let mut m = ok.clone();
    m.driver_waveforms[0].levels[0] = 1.5;
    let p = run_dir("check_model_rejects_waveform").join("bad.lib");
    let _ = std::fs::remove_file(&p);
    assert!(write_file(&m, &p).is_err());
    assert!(!p.exists());
}

/// The round-trip compare catches a changed time just past its tolerance on
/// either side (and passes just inside), a missing group, a group of another
/// name, and a pin naming a group that does not exist or none.
#[test]
fn compare_catches_driver_waveform_differences() {
    // Times rounded as the writer writes them, so that the file reads back
    // exactly and the limits below are compare_model's own.
    let mut m = model_with_waveforms(header_ns_pf());
    for w in &mut m.driver_waveforms {
        for x in w.times_ns.iter_mut().flatten() {
            *x = num(*x).parse().unwrap();
        }
    }
    let lib = parse(&write(&m), "w.lib").unwrap();
    let scaled = |f: f64| {
        let mut m2 = m.clone();
        m2.driver_waveforms[2].times_ns[1][3] *= f;
        m2
    };
    compare_model(&lib, &scaled(1.0 + 0.9e-6), 1e-6).unwrap();
    compare_model(&lib, &scaled(1.0 - 0.9e-6), 1e-6).unwrap();
    let e = compare_model(&lib, &scaled(1.0 + 1.1e-6), 1e-6).unwrap_err();
    assert!(e.contains("eclat_eclat_test_and2_B_fall") && e.contains("values[1][3]"), "{e}");
    assert!(compare_model(&lib, &scaled(1.0 - 1.1e-6), 1e-6).is_err());
    // A level changed.
    let mut m2 = m.clone();
    m2.driver_waveforms[0].levels[2] = 0.31;
    assert!(compare_model(&lib, &m2, 1e-6).unwrap_err().contains("index_2[2]"));
    // A group missing: written without one, compared with the model holding it.
    let mut fewer = m.clone();
    fewer.driver_waveforms.remove(2);
    let lib2 = parse(&write(&fewer), "w.lib").unwrap();
    let e = compare_model(&lib2, &m, 1e-6).unwrap_err();
    assert!(e.contains("2 normalized_driver_waveform groups read, 3"), "{e}");
    // The same count, one group under another name.
    let mut renamed = lib.clone();
    renamed.driver_waveforms[0].name = Some("eclat_other".into());
    let e = compare_model(&renamed, &m, 1e-6).unwrap_err();
    assert!(e.contains("eclat_eclat_test_inv_A_rise") && e.contains("no normalized_driver_waveform group"), "{e}");
    // The group's name line removed and the pins' names with it: the group
    // is read without a name and the compare misses it.
    let text = write(&m);
    let cut: String = text
        .lines()
        .filter(|l| !l.contains("eclat_eclat_test_inv_A_rise"))
        .map(|l| format!("{l}\n"))
        .collect();
    let lib3 = parse(&cut, "cut.lib").unwrap();
    assert_eq!(lib3.driver_waveforms[0].name, None);
    assert!(compare_model(&lib3, &m, 1e-6).unwrap_err().contains("eclat_eclat_test_inv_A_rise"));
    // A pin naming a group that does not exist, or none.
    let mut dangling = lib.clone();
    pin_a(&mut dangling).driver_waveform_fall = Some("nosuch".into());
    let e = compare_model(&dangling, &m, 1e-6).unwrap_err();
    assert!(e.contains("driver_waveform_fall names nosuch, which no"), "{e}");
    let mut unnamed = lib.clone();
    pin_a(&mut unnamed).driver_waveform_rise = None;
    let e = compare_model(&unnamed, &m, 1e-6).unwrap_err();
    assert!(e.contains("pin A: driver_waveform_rise None read"), "{e}");
    // A pin naming an existing group of another edge.
    let mut crossed = lib.clone();
    pin_a(&mut crossed).driver_waveform_rise = Some("eclat_eclat_test_inv_A_fall".into());
    assert!(compare_model(&crossed, &m, 1e-6).is_err());
}

/// Pin A of the inverter of a library read.
fn pin_a(l: &mut crate::formats::liberty::Library) -> &mut crate::formats::liberty::Pin {
    let c = l.cells.iter_mut().find(|c| c.name == "eclat_test_inv").unwrap();
    c.pins.iter_mut().find(|p| p.name == "A").unwrap()
}
