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
mod tests {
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
}
