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
