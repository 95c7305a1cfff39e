//! Unit tests of src/formats/liberty/reader.rs.

use super::*;
use crate::model::ArcId;

fn kit_liberty() -> std::path::PathBuf {
    let spec = crate::spec::Spec::default_spec();
    match spec.kit_file(&spec.corner.liberty) {
        Ok(p) => p,
        Err(e) => panic!(
            "the kit Liberty is needed for this test and was not found: {e:?} (set PDK_ROOT)"
        ),
    }
}

/// One read of the kit's tt Liberty shared by the tests below.
fn kit() -> &'static Library {
    static LIB: std::sync::OnceLock<Library> = std::sync::OnceLock::new();
    LIB.get_or_init(|| read_file(&kit_liberty()).unwrap_or_else(|e| panic!("{e}")))
}

#[test]
fn kit_header() {
    let h = &kit().header;
    assert_eq!(kit().name, "sky130_fd_sc_hd__tt_025C_1v80");
    assert_eq!(h.time_unit_s, 1e-9);
    assert_eq!(h.cap_unit_f, 1e-12);
    assert_eq!(h.voltage_unit_v, 1.0);
    assert_eq!(h.current_unit_a, 1e-3);
    assert_eq!(h.resistance_unit_ohm, 1e3);
    assert_eq!(h.leakage_power_unit_w, 1e-9);
    for v in [
        h.input_threshold_pct_rise,
        h.input_threshold_pct_fall,
        h.output_threshold_pct_rise,
        h.output_threshold_pct_fall,
    ] {
        assert_eq!(v, 50.0);
    }
    assert_eq!(h.slew_lower_threshold_pct_rise, 20.0);
    assert_eq!(h.slew_lower_threshold_pct_fall, 20.0);
    assert_eq!(h.slew_upper_threshold_pct_rise, 80.0);
    assert_eq!(h.slew_upper_threshold_pct_fall, 80.0);
    assert_eq!(h.slew_derate_from_library, 1.0);
    assert_eq!(h.nom_process, 1.0);
    assert_eq!(h.nom_temperature, 25.0);
    assert_eq!(h.nom_voltage, 1.8);
    assert_eq!(h.operating_conditions, "tt_025C_1v80");
}

#[test]
fn kit_whole_library() {
    let lib = kit();
    assert_eq!(lib.cells.len(), 428);
    let n_timing: usize = lib
        .cells
        .iter()
        .flat_map(|c| &c.pins)
        .map(|p| p.timings.len())
        .sum();
    assert_eq!(n_timing, 1842);
    assert_eq!(lib.cells.iter().filter(|c| c.ff.is_some()).count(), 69 - 24);
    assert!(lib.templates.contains_key("del_1_7_7"));
    // Table groups counted in the file with grep: every one is read.
    let count = |k: &str| {
        lib.cells
            .iter()
            .flat_map(|c| &c.pins)
            .flat_map(|p| &p.timings)
            .filter(|t| t.tables.contains_key(k))
            .count()
    };
    assert_eq!(count("cell_rise"), 1341);
    assert_eq!(count("cell_fall"), 1343);
    assert_eq!(count("rise_transition"), 1341);
    assert_eq!(count("fall_transition"), 1343);
    assert_eq!(count("rise_constraint"), 419);
    assert_eq!(count("fall_constraint"), 359);
}

#[test]
fn kit_dfxtp_1() {
    let c = kit().cell("sky130_fd_sc_hd__dfxtp_1").unwrap();
    assert_eq!(c.area, 20.0192);
    let ff = c.ff.as_ref().unwrap();
    assert_eq!(ff.clocked_on, "CLK");
    assert_eq!(ff.next_state, "D");
    assert_eq!(ff.names, vec!["IQ", "IQ_N"]);
    let clk = c.pin("CLK").unwrap();
    assert!(clk.clock);
    assert_eq!(clk.direction, "input");
    assert_eq!(clk.capacitance, Some(0.001794));
    assert_eq!(clk.rise_capacitance, Some(0.001877));
    assert_eq!(clk.fall_capacitance, Some(0.001712));
    assert!(!c.pin("D").unwrap().clock);
    let q = c.pin("Q").unwrap();
    assert_eq!(q.function.as_deref(), Some("IQ"));
    let t = q.timing("CLK", "rising_edge").unwrap();
    assert_eq!(t.timing_sense, Some(TimingSense::NonUnate));
    let cr = &t.tables["cell_rise"];
    assert_eq!(cr.index_1.len(), 7);
    assert_eq!(cr.index_2.len(), 7);
    assert_eq!(cr.values.len(), 7);
    assert!(cr.values.iter().all(|r| r.len() == 7));
    // The table's own indices, not the template's placeholders 1..7.
    assert_eq!(cr.index_1[0], 0.01);
    assert_eq!(cr.index_2[6], 0.162058);
    assert_ne!(cr.index_1, kit().templates["del_1_7_7"].index_1);
    assert_eq!(
        kit().templates["del_1_7_7"].index_1,
        vec![1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    );
    assert_eq!(cr.values[0][0], 0.2692208);
    assert_eq!(cr.values[6][6], 1.5599231);
    assert_eq!(cr.values[1][0], 0.2739075, "rows follow index_1");
    // Setup arc: 3x3 constraint tables; min_pulse_width: 1-D.
    let setup = c.pin("D").unwrap().timing("CLK", "setup_rising").unwrap();
    assert_eq!(setup.tables["rise_constraint"].values[1][0], -0.0181335);
    let mpw = clk.timing("CLK", "min_pulse_width").unwrap();
    let rc = &mpw.tables["rise_constraint"];
    assert!(rc.index_2.is_empty());
    assert_eq!(rc.values, vec![vec![0.1686861, 0.8333333, 2.5]]);
    let m = kit()
        .arc_model(&ArcId {
            cell: c.name.clone(),
            related_pin: "CLK".into(),
            pin: "Q".into(),
        })
        .unwrap();
    assert_eq!(m.timing_type, crate::model::TimingType::RisingEdge);
    assert_eq!(m.timing_sense, TimingSense::NonUnate);
    assert_eq!(m.tables.len(), 4);
    assert_eq!(&m.tables[&crate::model::TableKind::CellRise], cr);
}

#[test]
fn kit_a2bb2o_1_senses() {
    let lib = kit();
    let c = lib.cell("sky130_fd_sc_hd__a2bb2o_1").unwrap();
    let x = c.pin("X").unwrap();
    assert_eq!(
        x.timing("A1_N", "combinational").unwrap().timing_sense,
        Some(TimingSense::NegativeUnate)
    );
    assert_eq!(
        x.timing("B1", "combinational").unwrap().timing_sense,
        Some(TimingSense::PositiveUnate)
    );
    let id = |r: &str| ArcId {
        cell: c.name.clone(),
        related_pin: r.into(),
        pin: "X".into(),
    };
    let a = lib.arc_model(&id("A1_N")).unwrap();
    assert_eq!(a.timing_type, crate::model::TimingType::Combinational);
    assert_eq!(a.timing_sense, TimingSense::NegativeUnate);
    assert_eq!(
        lib.arc_model(&id("B1")).unwrap().timing_sense,
        TimingSense::PositiveUnate
    );
    assert!(lib.arc_model(&id("nopin")).is_none());
}

#[test]
fn kit_latch() {
    let c = kit().cell("sky130_fd_sc_hd__dlrbn_1").unwrap();
    let l = c.latch.as_ref().unwrap();
    assert_eq!(l.enable, "!GATE_N");
    assert_eq!(l.data_in, "D");
    assert!(c.ff.is_none());
}

#[test]
fn kit_read_time() {
    // The bound asked for is about 2 s in a release build; a test build
    // reads it well inside that too (0.15 s release, under 0.5 s test
    // build measured on this machine).
    let t0 = std::time::Instant::now();
    read_file(&kit_liberty()).unwrap();
    let dt = t0.elapsed().as_secs_f64();
    assert!(dt < 2.0, "reading the kit Liberty took {dt} s");
}

const SMALL: &str = r#"library (t) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions (oc) { process : 1; temperature : 25; voltage : 1.8; }
  default_operating_conditions : oc;
  lu_table_template (t2) {
variable_1 : input_net_transition;
variable_2 : total_output_net_capacitance;
index_1 ("1, 2");
index_2 ("1, 2");
  }
  cell (c) {
area : 1;
pin (A) { direction : input; capacitance : 0.001; }
pin (Y) {
  direction : output;
  function : "!A";
  timing () {
    related_pin : A;
    timing_sense : negative_unate;
    cell_rise (t2) {
      index_2 ("0.001, 0.01");
      values ("0.1, 0.2", \
              "0.3, 0.4");
    }
  }
}
  }
}
"#;

#[test]
fn small_library_and_template_fallback() {
    let lib = parse(SMALL, "small.lib").unwrap();
    let t = &lib.cell("c").unwrap().pin("Y").unwrap().timings[0];
    assert_eq!(t.timing_type, "combinational");
    let tb = &t.tables["cell_rise"];
    // index_1 missing: the template's; index_2 its own.
    assert_eq!(tb.index_1, vec![1.0, 2.0]);
    assert_eq!(tb.index_2, vec![0.001, 0.01]);
}

#[test]
fn truncated_library_fails_naming_line() {
    let cut: String = SMALL.lines().take(35).collect::<Vec<_>>().join("\n");
    let e = parse(&cut, "cut.lib").unwrap_err();
    assert_eq!(e.file, "cut.lib");
    assert_eq!(e.line, Some(35));
    assert!(e.to_string().contains("cut.lib: line 35"), "{e}");
    assert!(e.message.contains("missing '}'"), "{e}");
}

#[test]
fn garbled_line_fails_naming_line() {
    let mut lines: Vec<&str> = SMALL.lines().collect();
    lines[29] = "    pin (A) { direction : input capacitance 0.001; }";
    let e = parse(&lines.join("\n"), "g.lib").unwrap_err();
    assert_eq!(e.line, Some(30), "{e}");
    lines[29] = "    pin (A { direction : input; }";
    let e = parse(&lines.join("\n"), "g.lib").unwrap_err();
    assert_eq!(e.line, Some(30), "{e}");
    // A table value that is not a number.
    let bad = SMALL.replace("\"0.1, 0.2\"", "\"0.1, x0.2\"");
    let e = parse(&bad, "g.lib").unwrap_err();
    assert_eq!(e.line, Some(39), "{e}");
    // A table with a short row, on the second line of values.
    let bad = SMALL.replace("\"0.3, 0.4\"", "\"0.3\"");
    let e = parse(&bad, "g.lib").unwrap_err();
    assert_eq!(e.line, Some(40), "{e}");
    // A table with a row too many.
    let bad = SMALL.replace("\"0.3, 0.4\"", "\"0.3, 0.4\", \"0.5, 0.6\"");
    let e = parse(&bad, "g.lib").unwrap_err();
    assert_eq!(e.line, Some(39), "{e}");
}

#[test]
fn header_thresholds_that_differ_read_each_to_its_own_field() {
    let text = SMALL
        .replace("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 45;")
        .replace("input_threshold_pct_fall : 50;", "input_threshold_pct_fall : 55;")
        .replace("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 48;")
        .replace("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 52;")
        .replace("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;")
        .replace("slew_lower_threshold_pct_fall : 20;", "slew_lower_threshold_pct_fall : 30;")
        .replace("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 90;")
        .replace("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 70;")
        .replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0.6;");
    assert_ne!(text, SMALL);
    let h = parse(&text, "asym.lib").unwrap().header;
    assert_eq!((h.input_threshold_pct_rise, h.input_threshold_pct_fall), (45.0, 55.0));
    assert_eq!((h.output_threshold_pct_rise, h.output_threshold_pct_fall), (48.0, 52.0));
    assert_eq!((h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise), (10.0, 90.0));
    assert_eq!((h.slew_lower_threshold_pct_fall, h.slew_upper_threshold_pct_fall), (30.0, 70.0));
    assert_eq!(h.slew_derate_from_library, 0.6);
}

#[test]
fn missing_file_is_named() {
    let e = read_file(Path::new("/nonexistent/absent.lib")).unwrap_err();
    assert!(e.to_string().starts_with("/nonexistent/absent.lib: cannot read"), "{e}");
}

#[test]
fn missing_header_item_is_named() {
    for item in [
        "time_unit",
        "nom_voltage",
        "slew_upper_threshold_pct_fall",
        "default_operating_conditions",
    ] {
        let text: String = SMALL
            .lines()
            .filter(|l| !l.trim_start().starts_with(&format!("{item} ")))
            .collect::<Vec<_>>()
            .join("\n");
        let e = parse(&text, "h.lib").unwrap_err();
        assert!(e.message.contains(item), "{item}: {e}");
    }
    let text = SMALL.replace("capacitive_load_unit (1, pf);", "");
    assert!(
        parse(&text, "h.lib")
            .unwrap_err()
            .message
            .contains("capacitive_load_unit")
    );
}

#[test]
fn units_scale_to_ns_and_pf() {
    let text = SMALL
        .replace("time_unit : \"1ns\"", "time_unit : \"1ps\"")
        .replace(
            "capacitive_load_unit (1, pf)",
            "capacitive_load_unit (1, ff)",
        );
    let lib = parse(&text, "u.lib").unwrap();
    let c = lib.cell("c").unwrap();
    assert!((c.pin("A").unwrap().capacitance.unwrap() - 1e-6).abs() < 1e-18);
    let tb = &c.pin("Y").unwrap().timings[0].tables["cell_rise"];
    assert!((tb.values[1][1] - 0.4e-3).abs() < 1e-15);
    assert!((tb.index_1[1] - 2e-3).abs() < 1e-15);
    assert!((tb.index_2[1] - 1e-5).abs() < 1e-18);
}

/// Input transitions (ns), loads (pF), related and constrained pin
/// transitions (ns) of the made-up library of [`formula_lib`].
const TRANS: [f64; 3] = [0.01, 0.1, 0.5];
const LOADS: [f64; 2] = [0.002, 0.02];
const RELATED: [f64; 2] = [0.05, 0.4];
const CONSTRAINED: [f64; 3] = [0.02, 0.2, 0.8];

/// Delay of the made-up library (ns) at input transition s and load c: a
/// simple formula, from no library.
fn delay_of(s: f64, c: f64) -> f64 {
    0.1 + 2.0 * s + 30.0 * c
}

/// Setup constraint of the made-up library (ns) at related pin transition r
/// and constrained pin transition k: a simple formula, from no library.
fn setup_of(r: f64, k: f64) -> f64 {
    0.05 + 0.3 * r - 0.7 * k
}

/// A Liberty index or values argument: the numbers, comma-separated, quoted.
fn quoted(v: &[f64]) -> String {
    format!("\"{}\"", v.iter().map(|x| x.to_string()).collect::<Vec<_>>().join(", "))
}

/// One table group of the made-up library: `kind (template)` with index_1
/// `a`, index_2 `b` and values[i][j] = f(a[i], b[j]).
fn table_text(kind: &str, template: &str, a: &[f64], b: &[f64], f: impl Fn(f64, f64) -> f64) -> String {
    let rows: Vec<String> = a.iter().map(|&x| quoted(&b.iter().map(|&y| f(x, y)).collect::<Vec<_>>())).collect();
    format!(
        "        {kind} ({template}) {{\n          index_1 ({});\n          index_2 ({});\n          values ({});\n        }}\n",
        quoted(a),
        quoted(b),
        rows.join(", \\\n                  ")
    )
}

/// A made-up library (header of SMALL, capacitance unit `cap_unit`, pf or ff)
/// with one cell: a setup_rising arc CK -> A (rise_constraint) and a
/// combinational arc A -> Y (cell_rise), numbers from [`setup_of`] and
/// [`delay_of`]. With `swapped`, both templates give their variables the
/// other way round (variable_1 = total_output_net_capacitance, variable_2 =
/// input_net_transition; variable_1 = constrained_pin_transition, variable_2 =
/// related_pin_transition) and each table is written in that order (indices
/// exchanged, values transposed).
fn formula_lib(swapped: bool, cap_unit: &str) -> String {
    let head = SMALL
        .split("  lu_table_template (t2)")
        .next()
        .unwrap()
        .replace("capacitive_load_unit (1, pf)", &format!("capacitive_load_unit (1, {cap_unit})"));
    let per_pf = if cap_unit == "ff" { 1000.0 } else { 1.0 };
    let loads: Vec<f64> = LOADS.iter().map(|c| c * per_pf).collect();
    let delay = |s: f64, c: f64| delay_of(s, c / per_pf);
    let (dv, cv, cell_rise, constraint) = if swapped {
        (
            ("total_output_net_capacitance", "input_net_transition"),
            ("constrained_pin_transition", "related_pin_transition"),
            table_text("cell_rise", "del_x", &loads, &TRANS, |c, s| delay(s, c)),
            table_text("rise_constraint", "con_x", &CONSTRAINED, &RELATED, |k, r| setup_of(r, k)),
        )
    } else {
        (
            ("input_net_transition", "total_output_net_capacitance"),
            ("related_pin_transition", "constrained_pin_transition"),
            table_text("cell_rise", "del_x", &TRANS, &loads, delay),
            table_text("rise_constraint", "con_x", &RELATED, &CONSTRAINED, setup_of),
        )
    };
    format!(
        "{head}  lu_table_template (del_x) {{\n    variable_1 : {};\n    variable_2 : {};\n  }}\n\
  lu_table_template (con_x) {{\n    variable_1 : {};\n    variable_2 : {};\n  }}\n\
  cell (c) {{\n    area : 1;\n\
    pin (CK) {{ direction : input; clock : true; capacitance : 0.001; }}\n\
    pin (A) {{\n      direction : input;\n      capacitance : 0.001;\n\
      timing () {{\n        related_pin : CK;\n        timing_type : setup_rising;\n{constraint}      }}\n    }}\n\
    pin (Y) {{\n      direction : output;\n      function : \"A\";\n\
      timing () {{\n        related_pin : A;\n        timing_sense : positive_unate;\n{cell_rise}      }}\n    }}\n  }}\n}}\n",
        dv.0, dv.1, cv.0, cv.1
    )
}

/// The cell_rise (A -> Y) and rise_constraint (CK -> A) tables of a library
/// of [`formula_lib`].
fn formula_tables(text: &str) -> (Table, Table) {
    let lib = parse(text, "formula.lib").unwrap_or_else(|e| panic!("{e}\n{text}"));
    let c = lib.cell("c").unwrap();
    let d = c.pin("Y").unwrap().timing("A", "combinational").unwrap().tables["cell_rise"].clone();
    let s = c.pin("A").unwrap().timing("CK", "setup_rising").unwrap().tables["rise_constraint"].clone();
    (d, s)
}

/// A table whose template gives its axes the other way round is read into
/// the model's order: equal to the table written the usual way, with index_1
/// the input (or related pin) transition in ns and index_2 the load in pF (or
/// the constrained pin transition), values[i][j] from the formulas.
#[test]
fn swapped_axes_read_equal_to_unswapped() {
    for cap_unit in ["pf", "ff"] {
        let (d, s) = formula_tables(&formula_lib(false, cap_unit));
        let (dx, sx) = formula_tables(&formula_lib(true, cap_unit));
        assert_eq!(dx, d, "cell_rise, {cap_unit}");
        assert_eq!(sx, s, "rise_constraint, {cap_unit}");
        assert_eq!(dx.index_1, TRANS.to_vec());
        for (got, want) in dx.index_2.iter().zip(LOADS) {
            assert!((got - want).abs() < 1e-15, "{cap_unit}: load {got}, want {want}");
        }
        assert_eq!(dx.values.len(), TRANS.len());
        for (i, s_i) in TRANS.iter().enumerate() {
            assert_eq!(dx.values[i].len(), LOADS.len());
            for (j, c_j) in LOADS.iter().enumerate() {
                let want = delay_of(*s_i, *c_j);
                assert!((dx.values[i][j] - want).abs() < 1e-12, "{cap_unit} [{i}][{j}]");
            }
        }
        assert_eq!(sx.index_1, RELATED.to_vec());
        assert_eq!(sx.index_2, CONSTRAINED.to_vec());
        for (i, r) in RELATED.iter().enumerate() {
            for (j, k) in CONSTRAINED.iter().enumerate() {
                assert!((sx.values[i][j] - setup_of(*r, *k)).abs() < 1e-12, "[{i}][{j}]");
            }
        }
        // Looked up off the grid, the two read the same and the formula's
        // value (the formulas are bilinear, so interpolation is exact).
        assert!((dx.lookup(0.3, 0.01) - delay_of(0.3, 0.01)).abs() < 1e-12);
        assert!((sx.lookup(0.2, 0.5) - setup_of(0.2, 0.5)).abs() < 1e-12);
    }
}

/// The made-up library with `from` replaced by `to` once in its text (which
/// must change); its read must fail, naming the template and `names`.
fn formula_lib_fails(from: &str, to: &str, template: &str, names: &[&str]) {
    let good = formula_lib(false, "pf");
    let bad = good.replacen(from, to, 1);
    assert_ne!(bad, good, "{from} not found");
    let e = parse(&bad, "f.lib").unwrap_err();
    assert!(e.message.contains(&format!("template {template}")), "{e}");
    for n in names {
        assert!(e.message.contains(n), "{n}: {e}");
    }
}

/// A template variable the model does not take is an error naming the
/// template and the variable: related_out_total_output_net_capacitance (the
/// load of another output pin), input_transition_time (a power-table
/// variable) and a name Liberty has for wires.
#[test]
fn unknown_variable_fails() {
    for v in [
        "related_out_total_output_net_capacitance",
        "input_transition_time",
        "output_net_length",
    ] {
        formula_lib_fails(
            "variable_2 : total_output_net_capacitance;",
            &format!("variable_2 : {v};"),
            "del_x",
            &[v],
        );
        formula_lib_fails(
            "variable_1 : related_pin_transition;",
            &format!("variable_1 : {v};"),
            "con_x",
            &[v],
        );
    }
}

/// A table axis whose variable the template does not give is an error naming
/// the template: variable_2 left out, variable_1 left out, and the same
/// variable given for both axes (the other one missing).
#[test]
fn missing_variable_fails() {
    formula_lib_fails("    variable_2 : total_output_net_capacitance;\n", "", "del_x", &["index_2"]);
    formula_lib_fails("    variable_1 : related_pin_transition;\n", "", "con_x", &["index_1"]);
    formula_lib_fails(
        "variable_2 : total_output_net_capacitance;",
        "variable_2 : input_net_transition;",
        "del_x",
        &["input_net_transition", "total_output_net_capacitance"],
    );
    formula_lib_fails(
        "variable_1 : related_pin_transition;",
        "variable_1 : constrained_pin_transition;",
        "con_x",
        &["constrained_pin_transition", "related_pin_transition"],
    );
}

/// A one-axis table along the load alone cannot be held by the model (its
/// one-axis tables run along index_1, the input transition): an error naming
/// the template and the variable. Along the input transition it is read.
#[test]
fn one_axis_table_along_load_fails() {
    let one_axis = |var: &str| {
        SMALL
            .replace(
                "variable_1 : input_net_transition;\nvariable_2 : total_output_net_capacitance;\n",
                &format!("variable_1 : {var};\n"),
            )
            .replace("index_2 (\"1, 2\");\n", "")
            .replace("      index_2 (\"0.001, 0.01\");\n", "")
            .replace("values (\"0.1, 0.2\", \\\n              \"0.3, 0.4\");", "values (\"0.1, 0.2\");")
    };
    let ok = one_axis("input_net_transition");
    assert_ne!(ok, SMALL);
    let lib = parse(&ok, "one.lib").unwrap_or_else(|e| panic!("{e}\n{ok}"));
    let tb = &lib.cell("c").unwrap().pin("Y").unwrap().timings[0].tables["cell_rise"];
    assert_eq!((tb.index_1.clone(), tb.index_2.len(), tb.values.clone()), (vec![1.0, 2.0], 0, vec![vec![0.1, 0.2]]));
    let e = parse(&one_axis("total_output_net_capacitance"), "one.lib").unwrap_err();
    assert!(e.message.contains("template t2") && e.message.contains("total_output_net_capacitance"), "{e}");
}

/// The variables must be those of the table's kind, both of one kind: a delay
/// table with constraint variables, a constraint table with delay variables
/// and a template mixing the two kinds each fail, naming the template.
#[test]
fn variables_of_another_table_kind_fail() {
    formula_lib_fails(
        "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
        "    variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;",
        "del_x",
        &["cell_rise", "related_pin_transition"],
    );
    formula_lib_fails(
        "    variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;",
        "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
        "con_x",
        &["rise_constraint", "input_net_transition"],
    );
    formula_lib_fails(
        "variable_2 : total_output_net_capacitance;",
        "variable_2 : constrained_pin_transition;",
        "del_x",
        &["input_net_transition", "constrained_pin_transition"],
    );
}

/// The kit's one normalized_driver_waveform ("ramp", 8 slews by 3 levels)
/// is read, a row's times as written, in ns. The kit names it on each cell,
/// not on pins; the reader keeps pin-level names only.
#[test]
fn kit_driver_waveform_ramp() {
    let lib = kit();
    assert_eq!(lib.driver_waveforms.len(), 1);
    let w = lib.driver_waveform("ramp").unwrap();
    assert_eq!(w.template, "driver_waveform_template");
    assert_eq!(w.slews_ns.len(), 8);
    assert_eq!(w.levels, vec![0.0, 0.5, 1.0]);
    assert_eq!(w.times_ns[0], vec![0.0, 0.0083333333, 0.016666667]);
    assert_eq!(w.times_ns[7], vec![0.0, 1.25, 2.5]);
    let a = lib.cell("sky130_fd_sc_hd__inv_1").unwrap().pin("A").unwrap();
    assert_eq!(a.driver_waveform(crate::model::Edge::Rise), None);
    assert_eq!(a.driver_waveform(crate::model::Edge::Fall), None);
}

/// SMALL with a driver waveform template whose variables are `v1`, `v2`, one
/// normalized_driver_waveform group `body` and pin A naming `pin_name` for
/// both edges.
fn waveform_lib(v1: &str, v2: &str, body: &str, pin_name: &str) -> String {
    SMALL
        .replace(
            "  cell (c) {",
            &format!(
                "  lu_table_template (w) {{\n    variable_1 : {v1};\n    variable_2 : {v2};\n    index_1 (\"1, 2\");\n    index_2 (\"1, 2, 3\");\n  }}\n\
  normalized_driver_waveform (w) {{\n{body}  }}\n  cell (c) {{"
            ),
        )
        .replace(
            "pin (A) { direction : input; capacitance : 0.001; }",
            &format!("pin (A) {{ direction : input; capacitance : 0.001; driver_waveform_rise : {pin_name}; driver_waveform_fall : {pin_name}; }}"),
        )
}

const WAVE: &str = "    driver_waveform_name : g;\n    index_1 (\"0.1, 0.4\");\n    index_2 (\"0, 0.5, 1\");\n    values (\"0, 0.1, 0.3\", \"0, 0.35, 0.9\");\n";

#[test]
fn driver_waveform_read_in_ns_and_transposed() {
    let lib = parse(&waveform_lib("input_net_transition", "normalized_voltage", WAVE, "g"), "w.lib")
        .unwrap_or_else(|e| panic!("{e}"));
    let w = lib.driver_waveform("g").unwrap();
    assert_eq!(w.slews_ns, vec![0.1, 0.4]);
    assert_eq!(w.levels, vec![0.0, 0.5, 1.0]);
    assert_eq!(w.times_ns, vec![vec![0.0, 0.1, 0.3], vec![0.0, 0.35, 0.9]]);
    assert_eq!(lib.cell("c").unwrap().pin("A").unwrap().driver_waveform_rise.as_deref(), Some("g"));
    // The same group written the other way round reads equal.
    let swapped = "    driver_waveform_name : g;\n    index_1 (\"0, 0.5, 1\");\n    index_2 (\"0.1, 0.4\");\n    values (\"0, 0\", \"0.1, 0.35\", \"0.3, 0.9\");\n";
    let lib2 = parse(&waveform_lib("normalized_voltage", "input_net_transition", swapped, "g"), "w.lib")
        .unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(lib2.driver_waveforms, lib.driver_waveforms);
    // ps: slews and times scaled to ns, levels as written.
    let ps = waveform_lib("input_net_transition", "normalized_voltage", WAVE, "g")
        .replace("time_unit : \"1ns\"", "time_unit : \"1ps\"");
    let w3 = parse(&ps, "ps.lib").unwrap().driver_waveforms[0].clone();
    assert!((w3.slews_ns[1] - 0.4e-3).abs() < 1e-15);
    assert!((w3.times_ns[1][2] - 0.9e-3).abs() < 1e-15);
    assert_eq!(w3.levels, vec![0.0, 0.5, 1.0]);
}

/// Each garble of a driver waveform is an error naming what failed.
#[test]
fn driver_waveform_garbles_fail() {
    let fails = |text: String, want: &str| {
        let e = parse(&text, "w.lib").unwrap_err();
        assert!(e.message.contains(want), "want {want}: {e}");
    };
    let ok = |v1: &str, v2: &str, body: &str, pin: &str| waveform_lib(v1, v2, body, pin);
    let (i, n) = ("input_net_transition", "normalized_voltage");
    // A pin naming no group; the group's name removed.
    fails(ok(i, n, WAVE, "nosuch"), "driver_waveform_rise names nosuch");
    fails(ok(i, n, &WAVE.replace("    driver_waveform_name : g;\n", ""), "g"), "names g, which no");
    // Times not increasing along a row: equal fails, a hair more passes.
    fails(ok(i, n, &WAVE.replace("0, 0.35, 0.9", "0, 0.35, 0.35"), "g"), "do not increase");
    parse(&ok(i, n, &WAVE.replace("0, 0.35, 0.9", "0, 0.35, 0.35000001"), "g"), "w.lib").unwrap();
    // A level outside [0, 1] on either side; the ends themselves pass (above).
    fails(ok(i, n, &WAVE.replace("\"0, 0.5, 1\"", "\"-0.000001, 0.5, 1\""), "g"), "within [0, 1]");
    fails(ok(i, n, &WAVE.replace("\"0, 0.5, 1\"", "\"0, 0.5, 1.000001\""), "g"), "within [0, 1]");
    // Shape, template variables, template, a second group of one name.
    fails(ok(i, n, &WAVE.replace("\"0, 0.35, 0.9\"", "\"0, 0.35\""), "g"), "values are 2 rows");
    fails(ok(i, "total_output_net_capacitance", WAVE, "g"), "not input_net_transition and normalized_voltage");
    fails(ok(i, n, WAVE, "g").replace("normalized_driver_waveform (w)", "normalized_driver_waveform (nowave)"), "template nowave is not defined");
    let twice = ok(i, n, WAVE, "g").replace("  cell (c) {", &format!("  normalized_driver_waveform (w) {{\n{WAVE}  }}\n  cell (c) {{"));
    fails(twice, "normalized_driver_waveform g appears twice");
}

#[test]
fn a_capacitive_load_unit_of_zero_or_below_fails() {
    // capacitive_load_unit (0, pf) would scale every capacitance to 0; a
    // negative one would flip them. Both are errors naming the unit; (1, pf)
    // and (1, ff) read.
    for unit in ["(0, pf)", "(0, ff)", "(-1, pf)", "(0.0, pf)"] {
        let text = SMALL.replace("capacitive_load_unit (1, pf)", &format!("capacitive_load_unit {unit}"));
        assert!(text.contains(unit));
        let e = parse(&text, "z.lib").unwrap_err();
        assert!(e.message.contains("capacitive_load_unit must be positive"), "{unit}: {e}");
    }
    for unit in ["(1, pf)", "(1, ff)"] {
        let text = SMALL.replace("capacitive_load_unit (1, pf)", &format!("capacitive_load_unit {unit}"));
        assert!(parse(&text, "z.lib").is_ok(), "{unit}");
    }
}
