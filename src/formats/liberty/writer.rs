//! Liberty writer: Eclat's own library from a [`LibraryModel`]. Values in the
//! model are ns and pF; they are written in the header's units through
//! [`time_out`] (times) and [`cap_out`] (capacitances) only. Every number
//! (table values and indices, capacitances, waveform values, the header's
//! attributes, areas) is written by [`num`] with [`SIGNIFICANT_DIGITS`]
//! significant digits, trailing zeros dropped, so that it reads back within
//! half a unit of its last digit.
//!
//! A model's measured driver waveforms (gate-driven characterization) are
//! written as library-level normalized_driver_waveform groups, one a (cell,
//! input pin, edge), named by [`driver_waveform_name`] and given on the pin by
//! driver_waveform_rise / driver_waveform_fall. A model without any (ramp-driven
//! characterization) is written without them.

use super::LibertyError;
use super::units::{format_cap_unit, format_unit, snap_decade};
use crate::model::{DriverWaveform, Edge, LibHeader, LibraryModel, Table, TimingSense, TimingType};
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

/// Significant digits of every number the writer writes. Seven: the kit's
/// tables give seven digits after the point, which for the delays and
/// transitions of 0.1 to 1 ns is seven significant digits (0.1 fs); fewer would
/// lose what the decks now measure (below 1 fs), more would write the noise of
/// the unit conversions and of the averages (0.28707000000000005).
pub const SIGNIFICANT_DIGITS: usize = 7;

/// A number as the writer writes it: rounded to [`SIGNIFICANT_DIGITS`]
/// significant digits (to nearest), trailing zeros and a trailing point
/// dropped; plain decimals for magnitudes from 1e-6 up to below 1e10,
/// exponent form (`1.234567e-7`) outside; zero (either sign) is `0`. A value
/// that is not finite is written as Rust prints it (the model check rejects
/// such values before writing).
pub fn num(x: f64) -> String {
    with_digits(x, SIGNIFICANT_DIGITS)
}

/// A number rounded to `digits` significant digits (at least 1, at most 17)
/// as [`num`] writes it: trailing zeros and a trailing point dropped, plain
/// decimals for magnitudes from 1e-6 up to below 1e10, exponent form outside,
/// zero as `0`.
pub fn with_digits(x: f64, digits: usize) -> String {
    let digits = digits.clamp(1, 17);
    if !x.is_finite() {
        return format!("{x}");
    }
    if x == 0.0 {
        return "0".into();
    }
    let sci = format!("{:.*e}", digits - 1, x.abs());
    let (mant, exp) = sci.split_once('e').unwrap_or((&sci, "0"));
    let exp: i32 = exp.parse().unwrap_or(0);
    let digits: String = mant.chars().filter(|c| c.is_ascii_digit()).collect();
    let digits = digits.trim_end_matches('0');
    let digits = if digits.is_empty() { "0" } else { digits };
    let sign = if x < 0.0 { "-" } else { "" };
    let body = if (-6..10).contains(&exp) {
        if exp >= 0 {
            let int_len = exp as usize + 1;
            if digits.len() <= int_len {
                format!("{digits}{}", "0".repeat(int_len - digits.len()))
            } else {
                format!("{}.{}", &digits[..int_len], &digits[int_len..])
            }
        } else {
            format!("0.{}{digits}", "0".repeat((-exp - 1) as usize))
        }
    } else if digits.len() > 1 {
        format!("{}.{}e{exp}", &digits[..1], &digits[1..])
    } else {
        format!("{digits}e{exp}")
    };
    format!("{sign}{body}")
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

/// Name of the lu_table_template of a driver waveform grid of n1 slews by
/// n2 levels.
fn waveform_template_name(n1: usize, n2: usize) -> String {
    format!("eclat_driver_waveform_{n1}x{n2}")
}

/// The driver_waveform_name of a measured waveform:
/// `eclat_<cell>_<pin>_<rise|fall>`.
pub fn driver_waveform_name(w: &DriverWaveform) -> String {
    format!("eclat_{}_{}_{}", w.cell, w.pin, w.edge.word())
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
    check_driver_waveforms(lib)
}

/// Checks the model's driver waveforms: each on an input pin of a cell of
/// the library, one a (cell, pin, edge) and one a name; slews finite,
/// positive and increasing; levels increasing within [0, 1]; one row of times
/// a slew, one time a level, finite and increasing in each row. An error
/// names the cell, pin and edge.
fn check_driver_waveforms(lib: &LibraryModel) -> Result<(), LibertyError> {
    let mut names = BTreeSet::new();
    for w in &lib.driver_waveforms {
        let bad = |m: String| {
            err(
                lib,
                format!("driver waveform of cell {} pin {} {}: {m}", w.cell, w.pin, w.edge.word()),
            )
        };
        let cell = lib
            .cells
            .iter()
            .find(|c| c.name == w.cell)
            .ok_or_else(|| bad("no such cell in the library".into()))?;
        if !cell.inputs.iter().any(|p| p.pin == w.pin) {
            return Err(bad("no such input pin on the cell".into()));
        }
        if !names.insert(driver_waveform_name(w)) {
            return Err(bad(format!(
                "name {} is given twice (the same cell, pin and edge twice, or names that run together)",
                driver_waveform_name(w)
            )));
        }
        check_waveform_table(w).map_err(bad)?;
    }
    Ok(())
}

/// The table checks of one driver waveform (see [`check_driver_waveforms`]).
fn check_waveform_table(w: &DriverWaveform) -> Result<(), String> {
    if w.slews_ns.is_empty() || w.levels.is_empty() {
        return Err("no slew or no level".into());
    }
    if w.slews_ns.iter().any(|x| !(x.is_finite() && *x > 0.0)) {
        return Err(format!("slews {:?} are not all numbers > 0", w.slews_ns));
    }
    if w.slews_ns.windows(2).any(|p| p[1] <= p[0]) {
        return Err(format!("slews {:?} do not increase", w.slews_ns));
    }
    if w.levels.iter().any(|x| !(0.0..=1.0).contains(x)) {
        return Err(format!("levels {:?} are not all within [0, 1]", w.levels));
    }
    if w.levels.windows(2).any(|p| p[1] <= p[0]) {
        return Err(format!("levels {:?} do not increase", w.levels));
    }
    if w.times_ns.len() != w.slews_ns.len() {
        return Err(format!(
            "{} rows of times for {} slews",
            w.times_ns.len(),
            w.slews_ns.len()
        ));
    }
    for (i, r) in w.times_ns.iter().enumerate() {
        if r.len() != w.levels.len() {
            return Err(format!(
                "row {i} (slew {} ns) has {} times for {} levels",
                w.slews_ns[i],
                r.len(),
                w.levels.len()
            ));
        }
        if r.iter().any(|x| !x.is_finite()) {
            return Err(format!("row {i} (slew {} ns) holds a time that is not a number", w.slews_ns[i]));
        }
        if r.windows(2).any(|p| p[1] <= p[0]) {
            return Err(format!(
                "row {i} (slew {} ns): times {r:?} do not increase",
                w.slews_ns[i]
            ));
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
        .unwrap_or_else(|| (num(h.cap_unit_f / 1e-12), "pf"));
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
    write_driver_waveforms(&mut s, lib);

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
            write_pin_waveform_names(&mut s, lib, &c.name, &p.pin);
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

/// The driver waveforms' templates (one a grid size, placeholder indices
/// 1..n as every group writes its own) and one normalized_driver_waveform
/// group a waveform, slews and times in the header's time unit. Nothing for
/// a model without driver waveforms.
fn write_driver_waveforms(s: &mut String, lib: &LibraryModel) {
    let h = &lib.header;
    let sizes: BTreeSet<(usize, usize)> = lib
        .driver_waveforms
        .iter()
        .map(|w| (w.slews_ns.len(), w.levels.len()))
        .collect();
    for (n1, n2) in &sizes {
        let _ = writeln!(s, "  lu_table_template (\"{}\") {{", waveform_template_name(*n1, *n2));
        let _ = writeln!(s, "    variable_1 : input_net_transition;");
        let _ = writeln!(s, "    variable_2 : normalized_voltage;");
        let _ = writeln!(s, "    index_1 (\"{}\");", list((1..=*n1).map(|i| i as f64)));
        let _ = writeln!(s, "    index_2 (\"{}\");", list((1..=*n2).map(|i| i as f64)));
        let _ = writeln!(s, "  }}");
    }
    for w in &lib.driver_waveforms {
        let _ = writeln!(
            s,
            "  normalized_driver_waveform (\"{}\") {{",
            waveform_template_name(w.slews_ns.len(), w.levels.len())
        );
        let _ = writeln!(s, "    driver_waveform_name : \"{}\";", driver_waveform_name(w));
        let _ = writeln!(
            s,
            "    index_1 (\"{}\");",
            list(w.slews_ns.iter().map(|&x| time_out(x, h)))
        );
        let _ = writeln!(s, "    index_2 (\"{}\");", list(w.levels.iter().copied()));
        let rows: Vec<String> = w
            .times_ns
            .iter()
            .map(|r| format!("\"{}\"", list(r.iter().map(|&x| time_out(x, h)))))
            .collect();
        let _ = writeln!(s, "    values ({});", rows.join(", \\\n      "));
        let _ = writeln!(s, "  }}");
    }
}

/// The driver_waveform_rise / driver_waveform_fall attributes of an input
/// pin that has measured waveforms.
fn write_pin_waveform_names(s: &mut String, lib: &LibraryModel, cell: &str, pin: &str) {
    for edge in [Edge::Rise, Edge::Fall] {
        if let Some(w) = lib
            .driver_waveforms
            .iter()
            .find(|w| w.cell == cell && w.pin == pin && w.edge == edge)
        {
            let _ = writeln!(
                s,
                "      driver_waveform_{} : \"{}\";",
                edge.word(),
                driver_waveform_name(w)
            );
        }
    }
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
mod tests;
