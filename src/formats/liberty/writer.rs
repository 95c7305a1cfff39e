//! Liberty writer: Eclat's own library from a [`LibraryModel`]. Values in the
//! model are ns and pF; they are written in the header's units through
//! [`time_out`] (times) and [`cap_out`] (capacitances) only. Numbers are
//! written in Rust's shortest form that reads back to the same f64.

use super::LibertyError;
use super::units::{format_cap_unit, format_unit, snap_decade};
use crate::model::{LibHeader, LibraryModel, Table, TimingSense, TimingType};
use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::path::Path;

/// A time in ns written in the header's time_unit: the one time conversion
/// of the writer.
pub fn time_out(ns: f64, h: &LibHeader) -> f64 {
    ns * snap_decade(1e-9 / h.time_unit_s)
}

/// A capacitance in pF written in the header's capacitive_load_unit: the one
/// capacitance conversion of the writer (pin capacitances and load indices).
pub fn cap_out(pf: f64, h: &LibHeader) -> f64 {
    pf * snap_decade(1e-12 / h.cap_unit_f)
}

fn num(x: f64) -> String {
    format!("{x}")
}

fn list(xs: impl IntoIterator<Item = f64>) -> String {
    xs.into_iter().map(num).collect::<Vec<_>>().join(", ")
}

/// Name of the lu_table_template for a grid of n1 x n2 points (n2 = 0 for a
/// one-axis table).
fn template_name(n1: usize, n2: usize) -> String {
    if n2 == 0 {
        format!("eclat_delay_{n1}")
    } else {
        format!("eclat_delay_{n1}x{n2}")
    }
}

fn err(lib: &LibraryModel, msg: impl Into<String>) -> LibertyError {
    LibertyError::file(&format!("library model {}", lib.name), msg)
}

/// Checks that a model can be written as a Liberty that reads back the same:
/// units expressible in Liberty, finite numbers, tables whose values match
/// their indices and whose indices increase, a flop's clock pin among its
/// inputs with a next_state, and every arc on a cell's own input and output.
pub fn check_model(lib: &LibraryModel) -> Result<(), LibertyError> {
    let h = &lib.header;
    if lib.name.trim().is_empty() {
        return Err(err(lib, "library has no name"));
    }
    for (what, v, base) in [
        ("time_unit", h.time_unit_s, "s"),
        ("voltage_unit", h.voltage_unit_v, "V"),
        ("current_unit", h.current_unit_a, "A"),
        ("pulling_resistance_unit", h.resistance_unit_ohm, "ohm"),
        ("leakage_power_unit", h.leakage_power_unit_w, "W"),
    ] {
        if format_unit(v, base).is_none() {
            return Err(err(
                lib,
                format!("{what} {v} {base} cannot be written as 1, 10 or 100 of a prefixed unit"),
            ));
        }
    }
    if format_cap_unit(h.cap_unit_f).is_none() {
        return Err(err(
            lib,
            format!(
                "capacitive_load_unit {} F is not a positive number",
                h.cap_unit_f
            ),
        ));
    }
    let mut cell_names = BTreeSet::new();
    for c in &lib.cells {
        if !cell_names.insert(&c.name) {
            return Err(err(lib, format!("cell {} appears twice", c.name)));
        }
        let bad = |m: String| err(lib, format!("cell {}: {m}", c.name));
        if !(c.area.is_finite() && c.area >= 0.0) {
            return Err(bad(format!("area {} is not a number >= 0", c.area)));
        }
        let mut inputs = BTreeSet::new();
        for p in &c.inputs {
            if p.cell != c.name {
                return Err(bad(format!(
                    "input pin {} belongs to cell {}",
                    p.pin, p.cell
                )));
            }
            if !inputs.insert(p.pin.as_str()) {
                return Err(bad(format!("input pin {} appears twice", p.pin)));
            }
            if !(p.rise.is_finite() && p.fall.is_finite() && p.rise >= 0.0 && p.fall >= 0.0) {
                return Err(bad(format!(
                    "pin {} capacitance rise {} fall {} is not a number >= 0",
                    p.pin, p.rise, p.fall
                )));
            }
        }
        match (&c.clock, &c.next_state) {
            (Some(ck), Some(_)) => {
                if !inputs.contains(ck.as_str()) {
                    return Err(bad(format!("clock pin {ck} is not among the input pins")));
                }
            }
            (None, None) => {}
            (Some(_), None) => return Err(bad("has a clock pin but no next_state".into())),
            (None, Some(_)) => return Err(bad("has a next_state but no clock pin".into())),
        }
        for o in c.outputs.keys() {
            if inputs.contains(o.as_str()) {
                return Err(bad(format!("pin {o} is both input and output")));
            }
        }
        let mut seen = BTreeSet::new();
        for a in &c.arcs {
            let id = &a.arc;
            if id.cell != c.name {
                return Err(bad(format!("arc {id} belongs to another cell")));
            }
            if !inputs.contains(id.related_pin.as_str()) {
                return Err(bad(format!(
                    "arc {id}: related_pin {} is not an input pin",
                    id.related_pin
                )));
            }
            if !c.outputs.contains_key(&id.pin) {
                return Err(bad(format!("arc {id}: {} is not an output pin", id.pin)));
            }
            if !seen.insert((&id.related_pin, &id.pin)) {
                return Err(bad(format!("arc {id} appears twice")));
            }
            if a.timing_type == TimingType::RisingEdge && a.timing_sense != TimingSense::NonUnate {
                return Err(bad(format!(
                    "arc {id}: a rising_edge arc is non_unate, not {}",
                    a.timing_sense.liberty_name()
                )));
            }
            if a.timing_type == TimingType::RisingEdge
                && c.clock.as_deref() != Some(id.related_pin.as_str())
            {
                return Err(bad(format!(
                    "arc {id}: rising_edge arc from a pin that is not the clock"
                )));
            }
            if a.tables.is_empty() {
                return Err(bad(format!("arc {id} has no table")));
            }
            for (k, t) in &a.tables {
                check_table(t).map_err(|m| bad(format!("arc {id} {}: {m}", k.liberty_name())))?;
            }
        }
    }
    Ok(())
}

fn check_table(t: &Table) -> Result<(), String> {
    if t.index_1.is_empty() {
        return Err("index_1 is empty".into());
    }
    let shape_ok = if t.index_2.is_empty() {
        t.values.len() == 1 && t.values[0].len() == t.index_1.len()
    } else {
        t.values.len() == t.index_1.len() && t.values.iter().all(|r| r.len() == t.index_2.len())
    };
    if !shape_ok {
        return Err(format!(
            "values of {} rows do not match index_1 of {} and index_2 of {} points",
            t.values.len(),
            t.index_1.len(),
            t.index_2.len()
        ));
    }
    for (n, idx) in [("index_1", &t.index_1), ("index_2", &t.index_2)] {
        if idx.iter().any(|x| !x.is_finite()) {
            return Err(format!("{n} holds a value that is not a number"));
        }
        if idx.windows(2).any(|w| w[1] <= w[0]) {
            return Err(format!("{n} does not increase"));
        }
    }
    if t.values.iter().flatten().any(|x| !x.is_finite()) {
        return Err("values hold a value that is not a number".into());
    }
    Ok(())
}

/// Writes the library model as Liberty text. The model should pass
/// [`check_model`] ([`write_file`] checks it first).
pub fn write(lib: &LibraryModel) -> String {
    let h = &lib.header;
    let mut s = String::new();
    let unit = |v: f64, base: &str| format_unit(v, base).unwrap_or_else(|| format!("{v}{base}"));
    let _ = writeln!(
        s,
        "/* Written by Eclat's Liberty writer (src/formats/liberty/writer.rs). */"
    );
    let _ = writeln!(s, "library (\"{}\") {{", lib.name);
    let _ = writeln!(s, "  delay_model : table_lookup;");
    let _ = writeln!(s, "  time_unit : \"{}\";", unit(h.time_unit_s, "s"));
    let _ = writeln!(s, "  voltage_unit : \"{}\";", unit(h.voltage_unit_v, "V"));
    let _ = writeln!(s, "  current_unit : \"{}\";", unit(h.current_unit_a, "A"));
    let _ = writeln!(
        s,
        "  pulling_resistance_unit : \"{}\";",
        unit(h.resistance_unit_ohm, "ohm")
    );
    let _ = writeln!(
        s,
        "  leakage_power_unit : \"{}\";",
        unit(h.leakage_power_unit_w, "W")
    );
    let (cn, cu) = format_cap_unit(h.cap_unit_f)
        .unwrap_or_else(|| (format!("{}", h.cap_unit_f / 1e-12), "pf"));
    let _ = writeln!(s, "  capacitive_load_unit ({cn}, \"{cu}\");");
    for (n, v) in [
        ("input_threshold_pct_rise", h.input_threshold_pct_rise),
        ("input_threshold_pct_fall", h.input_threshold_pct_fall),
        ("output_threshold_pct_rise", h.output_threshold_pct_rise),
        ("output_threshold_pct_fall", h.output_threshold_pct_fall),
        (
            "slew_lower_threshold_pct_rise",
            h.slew_lower_threshold_pct_rise,
        ),
        (
            "slew_lower_threshold_pct_fall",
            h.slew_lower_threshold_pct_fall,
        ),
        (
            "slew_upper_threshold_pct_rise",
            h.slew_upper_threshold_pct_rise,
        ),
        (
            "slew_upper_threshold_pct_fall",
            h.slew_upper_threshold_pct_fall,
        ),
        ("slew_derate_from_library", h.slew_derate_from_library),
        ("nom_process", h.nom_process),
        ("nom_temperature", h.nom_temperature),
        ("nom_voltage", h.nom_voltage),
    ] {
        let _ = writeln!(s, "  {n} : {};", num(v));
    }
    let _ = writeln!(
        s,
        "  operating_conditions (\"{}\") {{",
        h.operating_conditions
    );
    let _ = writeln!(s, "    process : {};", num(h.nom_process));
    let _ = writeln!(s, "    temperature : {};", num(h.nom_temperature));
    let _ = writeln!(s, "    voltage : {};", num(h.nom_voltage));
    let _ = writeln!(s, "  }}");
    let _ = writeln!(
        s,
        "  default_operating_conditions : \"{}\";",
        h.operating_conditions
    );

    // One template per grid size; its indices are placeholders 1..n, as every
    // table writes its own.
    let sizes: BTreeSet<(usize, usize)> = lib
        .cells
        .iter()
        .flat_map(|c| &c.arcs)
        .flat_map(|a| a.tables.values())
        .map(|t| (t.index_1.len(), t.index_2.len()))
        .collect();
    for (n1, n2) in &sizes {
        let _ = writeln!(
            s,
            "  lu_table_template (\"{}\") {{",
            template_name(*n1, *n2)
        );
        let _ = writeln!(s, "    variable_1 : input_net_transition;");
        if *n2 > 0 {
            let _ = writeln!(s, "    variable_2 : total_output_net_capacitance;");
        }
        let _ = writeln!(
            s,
            "    index_1 (\"{}\");",
            list((1..=*n1).map(|i| i as f64))
        );
        if *n2 > 0 {
            let _ = writeln!(
                s,
                "    index_2 (\"{}\");",
                list((1..=*n2).map(|i| i as f64))
            );
        }
        let _ = writeln!(s, "  }}");
    }

    for c in &lib.cells {
        let _ = writeln!(s, "  cell (\"{}\") {{", c.name);
        let _ = writeln!(s, "    area : {};", num(c.area));
        if let (Some(ck), Some(ns)) = (&c.clock, &c.next_state) {
            let _ = writeln!(s, "    ff (\"IQ\", \"IQ_N\") {{");
            let _ = writeln!(s, "      clocked_on : \"{ck}\";");
            let _ = writeln!(s, "      next_state : \"{ns}\";");
            let _ = writeln!(s, "    }}");
        }
        for p in &c.inputs {
            let _ = writeln!(s, "    pin (\"{}\") {{", p.pin);
            let _ = writeln!(s, "      direction : input;");
            if c.clock.as_deref() == Some(p.pin.as_str()) {
                let _ = writeln!(s, "      clock : true;");
            }
            let _ = writeln!(
                s,
                "      capacitance : {};",
                num(cap_out(p.capacitance(), h))
            );
            let _ = writeln!(s, "      rise_capacitance : {};", num(cap_out(p.rise, h)));
            let _ = writeln!(s, "      fall_capacitance : {};", num(cap_out(p.fall, h)));
            let _ = writeln!(s, "    }}");
        }
        for (o, func) in &c.outputs {
            let _ = writeln!(s, "    pin (\"{o}\") {{");
            let _ = writeln!(s, "      direction : output;");
            let _ = writeln!(s, "      function : \"{func}\";");
            for a in c.arcs.iter().filter(|a| &a.arc.pin == o) {
                let _ = writeln!(s, "      timing () {{");
                let _ = writeln!(s, "        related_pin : \"{}\";", a.arc.related_pin);
                let _ = writeln!(s, "        timing_type : {};", a.timing_type.liberty_name());
                let _ = writeln!(
                    s,
                    "        timing_sense : {};",
                    a.timing_sense.liberty_name()
                );
                for (k, t) in &a.tables {
                    write_table(&mut s, k.liberty_name(), t, h);
                }
                let _ = writeln!(s, "      }}");
            }
            let _ = writeln!(s, "    }}");
        }
        let _ = writeln!(s, "  }}");
    }
    let _ = writeln!(s, "}}");
    s
}

fn write_table(s: &mut String, kind: &str, t: &Table, h: &LibHeader) {
    let ind = "        ";
    let _ = writeln!(
        s,
        "{ind}{kind} (\"{}\") {{",
        template_name(t.index_1.len(), t.index_2.len())
    );
    let _ = writeln!(
        s,
        "{ind}  index_1 (\"{}\");",
        list(t.index_1.iter().map(|&x| time_out(x, h)))
    );
    if !t.index_2.is_empty() {
        let _ = writeln!(
            s,
            "{ind}  index_2 (\"{}\");",
            list(t.index_2.iter().map(|&x| cap_out(x, h)))
        );
    }
    let rows: Vec<String> = t
        .values
        .iter()
        .map(|r| format!("\"{}\"", list(r.iter().map(|&x| time_out(x, h)))))
        .collect();
    let _ = writeln!(
        s,
        "{ind}  values ({});",
        rows.join(&format!(", \\\n{ind}    "))
    );
    let _ = writeln!(s, "{ind}}}");
}

/// Checks the model ([`check_model`]) and writes it to `path`.
pub fn write_file(lib: &LibraryModel, path: &Path) -> Result<(), LibertyError> {
    check_model(lib)?;
    let name = path.display().to_string();
    std::fs::write(path, write(lib))
        .map_err(|e| LibertyError::file(&name, format!("cannot write: {e}")))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::formats::liberty::test_data::{header_ns_pf, header_ps_ff, model};
    use crate::formats::liberty::{compare_model, parse, read_file};
    use crate::tools::liberty_read as tool_read;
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

    #[test]
    fn sta_reads_written_library_without_warning() {
        let m = model(header_ns_pf());
        let dir = run_dir("sta_reads");
        let p = dir.join("eclat_test_lib.lib");
        write_file(&m, &p).unwrap();
        let n = tool_read::sta_reads(&p, &m.name, &dir).unwrap_or_else(|e| panic!("{e}"));
        assert_eq!(n, m.cells.len());
        // Other units too.
        let m2 = model(header_ps_ff());
        let p2 = dir.join("eclat_test_lib_ps.lib");
        write_file(&m2, &p2).unwrap();
        assert_eq!(
            tool_read::sta_reads(&p2, &m2.name, &dir).unwrap_or_else(|e| panic!("{e}")),
            3
        );
    }

    #[test]
    fn sta_check_fails_on_garbled_or_missing_library() {
        let m = model(header_ns_pf());
        let dir = run_dir("sta_garbled");
        let p = dir.join("garbled.lib");
        let text = write(&m).replacen("area : 6.5000001;", "area : 6.5000001 {", 1);
        std::fs::write(&p, text).unwrap();
        assert!(tool_read::sta_reads(&p, &m.name, &dir).is_err());
        assert!(tool_read::sta_reads(&dir.join("absent.lib"), &m.name, &dir).is_err());
        // The right file under another library name holds no cells: fails on the count.
        let good = dir.join("good.lib");
        write_file(&m, &good).unwrap();
        assert_eq!(tool_read::sta_reads(&good, &m.name, &dir).unwrap(), 3);
        let e = tool_read::sta_reads(&good, "nolib", &dir).unwrap_err();
        assert!(e.contains("library 'nolib' not found"), "{e}");
        // A line OpenSTA only warns about (exit code 0, all cells read) fails the check.
        let w = dir.join("warned.lib");
        std::fs::write(
            &w,
            write(&m).replacen(
                "timing_sense : negative_unate;",
                "timing_sense : sideways;",
                1,
            ),
        )
        .unwrap();
        let e = tool_read::sta_reads(&w, &m.name, &dir).unwrap_err();
        assert!(e.contains("Warning"), "{e}");
    }

    #[test]
    fn yosys_reads_written_library() {
        let m = model(header_ns_pf());
        let dir = run_dir("yosys_reads");
        let p = dir.join("eclat_test_lib.lib");
        write_file(&m, &p).unwrap();
        assert_eq!(
            tool_read::yosys_reads(&p, &dir).unwrap_or_else(|e| panic!("{e}")),
            3
        );
        // Yosys's reader passes over some garbled lines; a cut-off file it refuses.
        let g = dir.join("cut.lib");
        let text = write(&m);
        std::fs::write(&g, &text[..text.len() - 3]).unwrap();
        assert!(tool_read::yosys_reads(&g, &dir).is_err());
        assert!(tool_read::yosys_reads(&dir.join("absent.lib"), &dir).is_err());
    }
}
