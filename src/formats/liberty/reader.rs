//! Liberty reader: the syntax tree of [`super::syntax`] turned into the typed
//! view of [`super::Library`]. Times are scaled to ns and capacitances to pF by
//! the file's own time_unit and capacitive_load_unit.

use super::syntax::{Group, parse_groups};
use super::units::{parse_unit, scale_of, snap_decade};
use super::{Cell, Ff, Latch, LibertyError, Library, Pin, Template, Timing};
use crate::model::{LibHeader, Table, TimingSense};
use std::collections::BTreeMap;
use std::path::Path;

/// Reads a Liberty file in place.
pub fn read_file(path: &Path) -> Result<Library, LibertyError> {
    let name = path.display().to_string();
    let text = std::fs::read_to_string(path)
        .map_err(|e| LibertyError::file(&name, format!("cannot read: {e}")))?;
    parse(&text, &name)
}

/// Parses Liberty text; `name` (the file) goes into error messages.
pub fn parse(text: &str, name: &str) -> Result<Library, LibertyError> {
    let root = parse_groups(text, name)?;
    Reader { file: name }.library(&root)
}

/// Time in the file's unit to ns: the one scaling of times in the reader.
fn time_in_ns(v: f64, h: &LibHeader) -> f64 {
    v * snap_decade(h.time_unit_s / 1e-9)
}

/// Capacitance in the file's unit to pF: the one scaling of capacitances in the reader.
fn cap_in_pf(v: f64, h: &LibHeader) -> f64 {
    v * snap_decade(h.cap_unit_f / 1e-12)
}

/// What a table axis holds, from its template variable.
#[derive(Clone, Copy, PartialEq, Debug)]
enum Axis {
    Time,
    Cap,
}

fn axis_of(variable: &str) -> Option<Axis> {
    match variable {
        "input_net_transition"
        | "input_transition_time"
        | "related_pin_transition"
        | "constrained_pin_transition"
        | "related_out_pin_transition" => Some(Axis::Time),
        "total_output_net_capacitance" | "related_out_total_output_net_capacitance" => {
            Some(Axis::Cap)
        }
        _ => None,
    }
}

struct Reader<'a> {
    file: &'a str,
}

impl<'a> Reader<'a> {
    fn err(&self, line: usize, msg: impl Into<String>) -> LibertyError {
        LibertyError::at(self.file, line, msg)
    }

    fn num(&self, text: &str, line: usize, what: &str) -> Result<f64, LibertyError> {
        let t = text.trim();
        match t.parse::<f64>() {
            Ok(v) if v.is_finite() => Ok(v),
            _ => Err(self.err(line, format!("{what}: '{t}' is not a number"))),
        }
    }

    /// Comma-separated numbers of one string (index_1("1, 2, 3")).
    fn list(&self, text: &str, line: usize, what: &str) -> Result<Vec<f64>, LibertyError> {
        text.split(',').map(|p| self.num(p, line, what)).collect()
    }

    /// All numbers of a complex attribute's arguments, each argument a
    /// comma-separated list; an error names the argument's line.
    fn arg_list(
        &self,
        args: &[String],
        lines: &[usize],
        what: &str,
    ) -> Result<Vec<f64>, LibertyError> {
        let mut out = Vec::new();
        for (a, l) in args.iter().zip(lines) {
            out.extend(self.list(a, *l, what)?);
        }
        Ok(out)
    }

    fn header_num(&self, g: &Group, name: &str) -> Result<f64, LibertyError> {
        let (v, line) = g.simple(name).ok_or_else(|| {
            LibertyError::at(self.file, g.line, format!("library header has no {name}"))
        })?;
        self.num(v, line, name)
    }

    fn header_unit(&self, g: &Group, name: &str, base: &str) -> Result<f64, LibertyError> {
        let (v, line) = g.simple(name).ok_or_else(|| {
            LibertyError::at(self.file, g.line, format!("library header has no {name}"))
        })?;
        parse_unit(v, base).map_err(|e| self.err(line, format!("{name}: {e}")))
    }

    fn header(&self, g: &Group) -> Result<LibHeader, LibertyError> {
        let (cap_args, cap_line) = g.complex("capacitive_load_unit").ok_or_else(|| {
            LibertyError::at(
                self.file,
                g.line,
                "library header has no capacitive_load_unit",
            )
        })?;
        if cap_args.len() != 2 {
            return Err(self.err(
                cap_line,
                "capacitive_load_unit needs two arguments (number, unit)",
            ));
        }
        let cap_num = self.num(&cap_args[0], cap_line, "capacitive_load_unit")?;
        let cap_scale = scale_of(cap_args[1].trim(), "f").ok_or_else(|| {
            self.err(
                cap_line,
                format!(
                    "capacitive_load_unit: '{}' is not a farad unit",
                    cap_args[1]
                ),
            )
        })?;
        let (oc_name, oc_line) = g.simple("default_operating_conditions").ok_or_else(|| {
            LibertyError::at(
                self.file,
                g.line,
                "library header has no default_operating_conditions",
            )
        })?;
        if !g
            .groups_of("operating_conditions")
            .any(|o| o.args.first().map(|a| a.as_str()) == Some(oc_name))
        {
            return Err(self.err(
                oc_line,
                format!("default_operating_conditions names '{oc_name}', which no operating_conditions group defines"),
            ));
        }
        let h = LibHeader {
            time_unit_s: self.header_unit(g, "time_unit", "s")?,
            cap_unit_f: cap_num * cap_scale,
            voltage_unit_v: self.header_unit(g, "voltage_unit", "V")?,
            current_unit_a: self.header_unit(g, "current_unit", "A")?,
            resistance_unit_ohm: self.header_unit(g, "pulling_resistance_unit", "ohm")?,
            leakage_power_unit_w: self.header_unit(g, "leakage_power_unit", "W")?,
            input_threshold_pct_rise: self.header_num(g, "input_threshold_pct_rise")?,
            input_threshold_pct_fall: self.header_num(g, "input_threshold_pct_fall")?,
            output_threshold_pct_rise: self.header_num(g, "output_threshold_pct_rise")?,
            output_threshold_pct_fall: self.header_num(g, "output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: self.header_num(g, "slew_lower_threshold_pct_rise")?,
            slew_lower_threshold_pct_fall: self.header_num(g, "slew_lower_threshold_pct_fall")?,
            slew_upper_threshold_pct_rise: self.header_num(g, "slew_upper_threshold_pct_rise")?,
            slew_upper_threshold_pct_fall: self.header_num(g, "slew_upper_threshold_pct_fall")?,
            slew_derate_from_library: self.header_num(g, "slew_derate_from_library")?,
            nom_process: self.header_num(g, "nom_process")?,
            nom_temperature: self.header_num(g, "nom_temperature")?,
            nom_voltage: self.header_num(g, "nom_voltage")?,
            operating_conditions: oc_name.to_string(),
        };
        if !(h.cap_unit_f > 0.0 && h.time_unit_s > 0.0) {
            return Err(LibertyError::at(
                self.file,
                g.line,
                "time_unit and capacitive_load_unit must be positive",
            ));
        }
        Ok(h)
    }

    fn library(&self, g: &Group) -> Result<Library, LibertyError> {
        let name = g
            .args
            .first()
            .cloned()
            .ok_or_else(|| self.err(g.line, "library group has no name"))?;
        let header = self.header(g)?;
        let mut templates = BTreeMap::new();
        for t in g
            .groups
            .iter()
            .filter(|t| t.kind == "lu_table_template" || t.kind == "power_lut_template")
        {
            let tname = t
                .args
                .first()
                .cloned()
                .ok_or_else(|| self.err(t.line, format!("{} has no name", t.kind)))?;
            let index = |n: &str| -> Result<Vec<f64>, LibertyError> {
                match t.complex_lines(n) {
                    Some((a, l)) => self.arg_list(a, l, n),
                    None => Ok(Vec::new()),
                }
            };
            let tp = Template {
                name: tname.clone(),
                kind: t.kind.clone(),
                variable_1: t.simple("variable_1").map(|(v, _)| v.to_string()),
                variable_2: t.simple("variable_2").map(|(v, _)| v.to_string()),
                index_1: index("index_1")?,
                index_2: index("index_2")?,
            };
            if templates.insert(tname.clone(), tp).is_some() {
                return Err(self.err(t.line, format!("template {tname} defined twice")));
            }
        }
        let mut cells = Vec::new();
        for c in g.groups_of("cell") {
            cells.push(self.cell(c, &header, &templates)?);
        }
        Ok(Library {
            name,
            header,
            templates,
            cells,
        })
    }

    fn opt_simple(&self, g: &Group, name: &str) -> Option<String> {
        g.simple(name).map(|(v, _)| v.to_string())
    }

    fn req_simple(&self, g: &Group, name: &str, what: &str) -> Result<String, LibertyError> {
        g.simple(name)
            .map(|(v, _)| v.to_string())
            .ok_or_else(|| self.err(g.line, format!("{what} has no {name}")))
    }

    fn cell(
        &self,
        c: &Group,
        h: &LibHeader,
        templates: &BTreeMap<String, Template>,
    ) -> Result<Cell, LibertyError> {
        let name = c
            .args
            .first()
            .cloned()
            .ok_or_else(|| self.err(c.line, "cell group has no name"))?;
        let (a, al) = c
            .simple("area")
            .ok_or_else(|| self.err(c.line, format!("cell {name} has no area")))?;
        let area = self.num(a, al, "area")?;
        let mut ff = None;
        for f in c.groups_of("ff") {
            if ff.is_some() {
                return Err(self.err(f.line, format!("cell {name} has two ff groups")));
            }
            let what = format!("ff of cell {name}");
            ff = Some(Ff {
                names: f.args.clone(),
                clocked_on: self.req_simple(f, "clocked_on", &what)?,
                next_state: self.req_simple(f, "next_state", &what)?,
                clear: self.opt_simple(f, "clear"),
                preset: self.opt_simple(f, "preset"),
            });
        }
        let mut latch = None;
        for f in c.groups_of("latch") {
            if latch.is_some() {
                return Err(self.err(f.line, format!("cell {name} has two latch groups")));
            }
            let what = format!("latch of cell {name}");
            latch = Some(Latch {
                names: f.args.clone(),
                enable: self.req_simple(f, "enable", &what)?,
                data_in: self.req_simple(f, "data_in", &what)?,
                clear: self.opt_simple(f, "clear"),
                preset: self.opt_simple(f, "preset"),
            });
        }
        let mut pins = Vec::new();
        for p in c.groups_of("pin") {
            if p.args.is_empty() {
                return Err(self.err(p.line, format!("pin group of cell {name} has no name")));
            }
            for pname in &p.args {
                pins.push(self.pin(p, pname, &name, h, templates)?);
            }
        }
        Ok(Cell {
            name,
            area,
            pins,
            ff,
            latch,
        })
    }

    fn pin(
        &self,
        p: &Group,
        pname: &str,
        cell: &str,
        h: &LibHeader,
        templates: &BTreeMap<String, Template>,
    ) -> Result<Pin, LibertyError> {
        let what = format!("pin {pname} of cell {cell}");
        let cap = |n: &str| -> Result<Option<f64>, LibertyError> {
            match p.simple(n) {
                Some((v, l)) => Ok(Some(cap_in_pf(self.num(v, l, n)?, h))),
                None => Ok(None),
            }
        };
        let clock = match p.simple("clock") {
            None => false,
            Some(("true", _)) => true,
            Some(("false", _)) => false,
            Some((v, l)) => {
                return Err(self.err(l, format!("{what}: clock is '{v}', not true or false")));
            }
        };
        let mut timings = Vec::new();
        for t in p.groups_of("timing") {
            timings.push(self.timing(t, &what, h, templates)?);
        }
        Ok(Pin {
            name: pname.to_string(),
            direction: self.req_simple(p, "direction", &what)?,
            capacitance: cap("capacitance")?,
            rise_capacitance: cap("rise_capacitance")?,
            fall_capacitance: cap("fall_capacitance")?,
            function: self.opt_simple(p, "function"),
            clock,
            timings,
        })
    }

    fn timing(
        &self,
        t: &Group,
        pin_what: &str,
        h: &LibHeader,
        templates: &BTreeMap<String, Template>,
    ) -> Result<Timing, LibertyError> {
        let what = format!("timing group of {pin_what}");
        let related_pin = self.req_simple(t, "related_pin", &what)?;
        let timing_type = self
            .opt_simple(t, "timing_type")
            .unwrap_or_else(|| "combinational".to_string());
        let timing_sense = match t.simple("timing_sense") {
            None => None,
            Some(("positive_unate", _)) => Some(TimingSense::PositiveUnate),
            Some(("negative_unate", _)) => Some(TimingSense::NegativeUnate),
            Some(("non_unate", _)) => Some(TimingSense::NonUnate),
            Some((v, l)) => return Err(self.err(l, format!("{what}: unknown timing_sense '{v}'"))),
        };
        let mut tables = BTreeMap::new();
        for g in &t.groups {
            if g.complex("values").is_none() {
                continue;
            }
            let tb = self.table(g, &what, h, templates)?;
            if tables.insert(g.kind.clone(), tb).is_some() {
                return Err(self.err(
                    g.line,
                    format!(
                        "{what} (related_pin {related_pin}) has two {} tables",
                        g.kind
                    ),
                ));
            }
        }
        Ok(Timing {
            related_pin,
            timing_type,
            timing_sense,
            tables,
        })
    }

    fn table(
        &self,
        g: &Group,
        what: &str,
        h: &LibHeader,
        templates: &BTreeMap<String, Template>,
    ) -> Result<Table, LibertyError> {
        let what = format!("{} of {what}", g.kind);
        let tname = g.args.first().map(|s| s.as_str()).unwrap_or("scalar");
        let tp = if tname == "scalar" {
            None
        } else {
            Some(templates.get(tname).ok_or_else(|| {
                self.err(g.line, format!("{what}: template {tname} is not defined"))
            })?)
        };
        let own = |n: &str| -> Result<Option<Vec<f64>>, LibertyError> {
            match g.complex_lines(n) {
                Some((a, l)) => Ok(Some(self.arg_list(a, l, n)?)),
                None => Ok(None),
            }
        };
        let index_1 = match own("index_1")? {
            Some(v) => v,
            None => tp.map(|t| t.index_1.clone()).unwrap_or_default(),
        };
        let index_2 = match own("index_2")? {
            Some(v) => v,
            None => tp.map(|t| t.index_2.clone()).unwrap_or_default(),
        };
        let (vargs, vlines) = g.complex_lines("values").unwrap();
        let vline = g.complex("values").unwrap().1;
        let mut values = Vec::with_capacity(vargs.len());
        for (a, l) in vargs.iter().zip(vlines) {
            values.push(self.list(a, *l, "values")?);
        }
        // Shape: 2-D rows follow index_1, each row index_2 long; 1-D one row
        // along index_1; scalar one value.
        let shape_ok = if index_1.is_empty() {
            values.len() == 1 && values[0].len() == 1
        } else if index_2.is_empty() {
            values.len() == 1 && values[0].len() == index_1.len()
        } else {
            values.len() == index_1.len() && values.iter().all(|r| r.len() == index_2.len())
        };
        if !shape_ok {
            // A row of the wrong length is named by its own line.
            let want = if index_2.is_empty() {
                index_1.len().max(1)
            } else {
                index_2.len()
            };
            let at = values
                .iter()
                .zip(vlines)
                .find(|(r, _)| r.len() != want)
                .map(|(_, l)| *l)
                .unwrap_or(vline);
            return Err(self.err(
                at,
                format!(
                    "{what}: values are {} rows of {:?} points, indices have {} and {} points",
                    values.len(),
                    values.iter().map(|r| r.len()).collect::<Vec<_>>(),
                    index_1.len(),
                    index_2.len()
                ),
            ));
        }
        for (n, idx) in [("index_1", &index_1), ("index_2", &index_2)] {
            if idx.windows(2).any(|w| w[1] <= w[0]) {
                return Err(self.err(g.line, format!("{what}: {n} does not increase")));
            }
        }
        // Scale to ns and pF by the template's variables.
        let scale_axis =
            |v: &mut Vec<f64>, var: Option<&String>, n: &str| -> Result<(), LibertyError> {
                if v.is_empty() {
                    return Ok(());
                }
                let var = var.ok_or_else(|| {
                    self.err(
                        g.line,
                        format!("{what}: template {tname} gives no variable for {n}"),
                    )
                })?;
                match axis_of(var) {
                    Some(Axis::Time) => v.iter_mut().for_each(|x| *x = time_in_ns(*x, h)),
                    Some(Axis::Cap) => v.iter_mut().for_each(|x| *x = cap_in_pf(*x, h)),
                    None => {
                        return Err(self.err(
                            g.line,
                            format!("{what}: template {tname} has variable {var}, not read"),
                        ));
                    }
                }
                Ok(())
            };
        let mut index_1 = index_1;
        let mut index_2 = index_2;
        scale_axis(
            &mut index_1,
            tp.and_then(|t| t.variable_1.as_ref()),
            "index_1",
        )?;
        scale_axis(
            &mut index_2,
            tp.and_then(|t| t.variable_2.as_ref()),
            "index_2",
        )?;
        for r in values.iter_mut() {
            for x in r.iter_mut() {
                *x = time_in_ns(*x, h);
            }
        }
        Ok(Table {
            index_1,
            index_2,
            values,
        })
    }
}

#[cfg(test)]
mod tests;
