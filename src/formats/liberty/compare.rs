//! Compares a library as read back with the model it was written from: the
//! round-trip check of the writer. Numbers agree when they differ by at most
//! `rel_tol` of the larger magnitude.

use super::Library;
use super::writer::driver_waveform_name;
use crate::model::{Edge, LibraryModel, Table, TimingType};

fn close(a: f64, b: f64, rel_tol: f64) -> bool {
    (a - b).abs() <= rel_tol * a.abs().max(b.abs())
}

fn num(what: &str, read: f64, model: f64, rel_tol: f64) -> Result<(), String> {
    if close(read, model, rel_tol) {
        Ok(())
    } else {
        Err(format!("{what}: read {read}, model {model}"))
    }
}

fn opt(what: &str, read: Option<f64>, model: f64, rel_tol: f64) -> Result<(), String> {
    match read {
        Some(r) => num(what, r, model, rel_tol),
        None => Err(format!("{what}: missing in the library read")),
    }
}

fn table(what: &str, read: &Table, model: &Table, rel_tol: f64) -> Result<(), String> {
    let shape = |t: &Table| {
        (
            t.index_1.len(),
            t.index_2.len(),
            t.values.iter().map(|r| r.len()).collect::<Vec<_>>(),
        )
    };
    if shape(read) != shape(model) {
        return Err(format!(
            "{what}: shape {:?} read, {:?} in the model",
            shape(read),
            shape(model)
        ));
    }
    for (i, (r, m)) in read.index_1.iter().zip(&model.index_1).enumerate() {
        num(&format!("{what} index_1[{i}]"), *r, *m, rel_tol)?;
    }
    for (j, (r, m)) in read.index_2.iter().zip(&model.index_2).enumerate() {
        num(&format!("{what} index_2[{j}]"), *r, *m, rel_tol)?;
    }
    for (i, (rr, mr)) in read.values.iter().zip(&model.values).enumerate() {
        for (j, (r, m)) in rr.iter().zip(mr).enumerate() {
            num(&format!("{what} values[{i}][{j}]"), *r, *m, rel_tol)?;
        }
    }
    Ok(())
}

/// Checks that `lib` (read back) holds what `model` holds: library name,
/// header, and for every cell its area, input pin capacitances (capacitance,
/// rise, fall), clock pin and ff group, output functions, and every arc's
/// timing_type, timing_sense and tables, and the driver waveforms (see
/// [`compare_driver_waveforms`]). The first difference is the error.
pub fn compare_model(lib: &Library, model: &LibraryModel, rel_tol: f64) -> Result<(), String> {
    if lib.name != model.name {
        return Err(format!(
            "library name {} read, {} in the model",
            lib.name, model.name
        ));
    }
    let (h, m) = (&lib.header, &model.header);
    for (n, r, v) in [
        ("time_unit", h.time_unit_s, m.time_unit_s),
        ("capacitive_load_unit", h.cap_unit_f, m.cap_unit_f),
        ("voltage_unit", h.voltage_unit_v, m.voltage_unit_v),
        ("current_unit", h.current_unit_a, m.current_unit_a),
        (
            "pulling_resistance_unit",
            h.resistance_unit_ohm,
            m.resistance_unit_ohm,
        ),
        (
            "leakage_power_unit",
            h.leakage_power_unit_w,
            m.leakage_power_unit_w,
        ),
        (
            "input_threshold_pct_rise",
            h.input_threshold_pct_rise,
            m.input_threshold_pct_rise,
        ),
        (
            "input_threshold_pct_fall",
            h.input_threshold_pct_fall,
            m.input_threshold_pct_fall,
        ),
        (
            "output_threshold_pct_rise",
            h.output_threshold_pct_rise,
            m.output_threshold_pct_rise,
        ),
        (
            "output_threshold_pct_fall",
            h.output_threshold_pct_fall,
            m.output_threshold_pct_fall,
        ),
        (
            "slew_lower_threshold_pct_rise",
            h.slew_lower_threshold_pct_rise,
            m.slew_lower_threshold_pct_rise,
        ),
        (
            "slew_lower_threshold_pct_fall",
            h.slew_lower_threshold_pct_fall,
            m.slew_lower_threshold_pct_fall,
        ),
        (
            "slew_upper_threshold_pct_rise",
            h.slew_upper_threshold_pct_rise,
            m.slew_upper_threshold_pct_rise,
        ),
        (
            "slew_upper_threshold_pct_fall",
            h.slew_upper_threshold_pct_fall,
            m.slew_upper_threshold_pct_fall,
        ),
        (
            "slew_derate_from_library",
            h.slew_derate_from_library,
            m.slew_derate_from_library,
        ),
        ("nom_process", h.nom_process, m.nom_process),
        ("nom_temperature", h.nom_temperature, m.nom_temperature),
        ("nom_voltage", h.nom_voltage, m.nom_voltage),
    ] {
        num(&format!("header {n}"), r, v, rel_tol)?;
    }
    if h.operating_conditions != m.operating_conditions {
        return Err(format!(
            "operating_conditions {} read, {} in the model",
            h.operating_conditions, m.operating_conditions
        ));
    }
    if lib.cells.len() != model.cells.len() {
        return Err(format!(
            "{} cells read, {} in the model",
            lib.cells.len(),
            model.cells.len()
        ));
    }
    for mc in &model.cells {
        let c = lib
            .cell(&mc.name)
            .ok_or_else(|| format!("cell {} missing", mc.name))?;
        num(&format!("{} area", mc.name), c.area, mc.area, rel_tol)?;
        let n_pins = mc.inputs.len() + mc.outputs.len();
        if c.pins.len() != n_pins {
            return Err(format!(
                "cell {}: {} pins read, {} in the model",
                mc.name,
                c.pins.len(),
                n_pins
            ));
        }
        for pc in &mc.inputs {
            let what = format!("{} pin {}", mc.name, pc.pin);
            let p = c.pin(&pc.pin).ok_or_else(|| format!("{what} missing"))?;
            if p.direction != "input" {
                return Err(format!("{what}: direction {}", p.direction));
            }
            opt(
                &format!("{what} capacitance"),
                p.capacitance,
                pc.capacitance(),
                rel_tol,
            )?;
            opt(
                &format!("{what} rise_capacitance"),
                p.rise_capacitance,
                pc.rise,
                rel_tol,
            )?;
            opt(
                &format!("{what} fall_capacitance"),
                p.fall_capacitance,
                pc.fall,
                rel_tol,
            )?;
            let is_clock = mc.clock.as_deref() == Some(pc.pin.as_str());
            if p.clock != is_clock {
                return Err(format!(
                    "{what}: clock {} read, {} in the model",
                    p.clock, is_clock
                ));
            }
        }
        match (&c.ff, &mc.clock, &mc.next_state) {
            (None, None, None) => {}
            (Some(ff), Some(ck), Some(ns)) if &ff.clocked_on == ck && &ff.next_state == ns => {}
            _ => {
                return Err(format!(
                    "cell {}: ff group {:?} read, clock {:?} next_state {:?} in the model",
                    mc.name, c.ff, mc.clock, mc.next_state
                ));
            }
        }
        for (o, func) in &mc.outputs {
            let p = c
                .pin(o)
                .ok_or_else(|| format!("{} pin {o} missing", mc.name))?;
            if p.direction != "output" || p.function.as_deref() != Some(func.as_str()) {
                return Err(format!(
                    "{} pin {o}: direction {} function {:?}, model output with function {func}",
                    mc.name, p.direction, p.function
                ));
            }
            let n_arcs = mc.arcs.iter().filter(|a| &a.arc.pin == o).count();
            if p.timings.len() != n_arcs {
                return Err(format!(
                    "{} pin {o}: {} timing groups read, {} arcs in the model",
                    mc.name,
                    p.timings.len(),
                    n_arcs
                ));
            }
        }
        for a in &mc.arcs {
            let what = a.arc.to_string();
            let r = lib
                .arc_model(&a.arc)
                .ok_or_else(|| format!("arc {what} missing"))?;
            if r.timing_type != a.timing_type {
                return Err(format!(
                    "arc {what}: timing_type {:?} read, {:?} in the model",
                    r.timing_type, a.timing_type
                ));
            }
            if r.timing_sense != a.timing_sense {
                return Err(format!(
                    "arc {what}: timing_sense {:?} read, {:?} in the model",
                    r.timing_sense, a.timing_sense
                ));
            }
            if a.timing_type == TimingType::RisingEdge
                && mc.clock.as_deref() != Some(a.arc.related_pin.as_str())
            {
                return Err(format!(
                    "arc {what}: rising_edge from a pin that is not the clock"
                ));
            }
            let keys = |t: &std::collections::BTreeMap<crate::model::TableKind, Table>| {
                t.keys().copied().collect::<Vec<_>>()
            };
            if keys(&r.tables) != keys(&a.tables) {
                return Err(format!(
                    "arc {what}: tables {:?} read, {:?} in the model",
                    keys(&r.tables),
                    keys(&a.tables)
                ));
            }
            for (k, t) in &a.tables {
                table(
                    &format!("arc {what} {}", k.liberty_name()),
                    &r.tables[k],
                    t,
                    rel_tol,
                )?;
            }
        }
    }
    compare_driver_waveforms(lib, model, rel_tol)
}

/// Checks the normalized_driver_waveform groups read against the model's
/// driver waveforms: as many groups as waveforms; each waveform's group,
/// found by its name, with the model's slews, levels and times; each input
/// pin naming, for each edge, the group of its waveform and no group when
/// the model has none (a name of a group that does not exist included).
pub fn compare_driver_waveforms(
    lib: &Library,
    model: &LibraryModel,
    rel_tol: f64,
) -> Result<(), String> {
    if lib.driver_waveforms.len() != model.driver_waveforms.len() {
        return Err(format!(
            "{} normalized_driver_waveform groups read, {} driver waveforms in the model",
            lib.driver_waveforms.len(),
            model.driver_waveforms.len()
        ));
    }
    for w in &model.driver_waveforms {
        let name = driver_waveform_name(w);
        let what = format!(
            "driver waveform {name} (cell {} pin {} {})",
            w.cell,
            w.pin,
            w.edge.word()
        );
        let g = lib
            .driver_waveform(&name)
            .ok_or_else(|| format!("{what}: no normalized_driver_waveform group of that name"))?;
        let as_table = |slews: &[f64], levels: &[f64], times: &[Vec<f64>]| Table {
            index_1: slews.to_vec(),
            index_2: levels.to_vec(),
            values: times.to_vec(),
        };
        table(
            &what,
            &as_table(&g.slews_ns, &g.levels, &g.times_ns),
            &as_table(&w.slews_ns, &w.levels, &w.times_ns),
            rel_tol,
        )?;
    }
    for c in &lib.cells {
        for p in &c.pins {
            for edge in [Edge::Rise, Edge::Fall] {
                let read = p.driver_waveform(edge);
                let want = model
                    .driver_waveforms
                    .iter()
                    .find(|w| w.cell == c.name && w.pin == p.name && w.edge == edge)
                    .map(driver_waveform_name);
                if let Some(n) = read.filter(|n| lib.driver_waveform(n).is_none()) {
                    return Err(format!(
                        "cell {} pin {}: driver_waveform_{} names {n}, which no normalized_driver_waveform group defines",
                        c.name,
                        p.name,
                        edge.word()
                    ));
                }
                if read != want.as_deref() {
                    return Err(format!(
                        "cell {} pin {}: driver_waveform_{} {:?} read, {:?} in the model",
                        c.name,
                        p.name,
                        edge.word(),
                        read,
                        want
                    ));
                }
            }
        }
    }
    Ok(())
}
