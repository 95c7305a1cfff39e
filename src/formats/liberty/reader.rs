//! Liberty reader: the syntax tree of [`super::syntax`] turned into the typed
//! view of [`super::Library`]. Times are scaled to ns and capacitances to pF by
//! the file's own time_unit and capacitive_load_unit. Table axes are mapped by
//! the template's variable_1/variable_2 (input_net_transition,
//! total_output_net_capacitance, related_pin_transition,
//! constrained_pin_transition) into the model's order, a table written the
//! other way round transposed; another variable, a missing one, or variables
//! of another kind of table than the group's are errors naming the template.
//! Library-level normalized_driver_waveform groups are read with their
//! template's input_net_transition and normalized_voltage axes (slews and
//! times scaled to ns, levels as written), and a pin's driver_waveform_rise or
//! driver_waveform_fall naming no such group is an error naming the pin.

use super::syntax::{Group, parse_groups};
use super::units::{parse_unit, scale_of, snap_decade};
use super::{Cell, DriverWaveformTable, Ff, Latch, LibertyError, Library, Pin, Template, Timing};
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

/// A table axis variable Eclat's model takes, by its Liberty name.
#[derive(Clone, Copy, PartialEq, Eq, Debug)]
enum Variable {
    InputNetTransition,
    TotalOutputNetCapacitance,
    RelatedPinTransition,
    ConstrainedPinTransition,
}

/// The two kinds of table by their axes: delay and transition tables
/// (input_net_transition, total_output_net_capacitance) and constraint tables
/// (related_pin_transition, constrained_pin_transition).
#[derive(Clone, Copy, PartialEq, Eq, Debug)]
enum Family {
    Delay,
    Constraint,
}

impl Family {
    /// The family's two variables in Eclat's model order (index_1, index_2).
    fn order(self) -> [Variable; 2] {
        match self {
            Family::Delay => [Variable::InputNetTransition, Variable::TotalOutputNetCapacitance],
            Family::Constraint => [Variable::RelatedPinTransition, Variable::ConstrainedPinTransition],
        }
    }

    /// The family's variables as a list for messages.
    fn names(self) -> String {
        let [a, b] = self.order();
        format!("{}, {}", a.name(), b.name())
    }

    /// The family a table group of this name belongs to; None for a group
    /// name outside the six timing tables (its variables alone decide).
    fn of_table(kind: &str) -> Option<Family> {
        match kind {
            "cell_rise" | "cell_fall" | "rise_transition" | "fall_transition" => Some(Family::Delay),
            "rise_constraint" | "fall_constraint" => Some(Family::Constraint),
            _ => None,
        }
    }
}

impl Variable {
    const ALL: [Variable; 4] = [
        Variable::InputNetTransition,
        Variable::TotalOutputNetCapacitance,
        Variable::RelatedPinTransition,
        Variable::ConstrainedPinTransition,
    ];

    /// The variable of a Liberty name; None for any other name.
    fn of(name: &str) -> Option<Variable> {
        Variable::ALL.into_iter().find(|v| v.name() == name)
    }

    /// Liberty's name of the variable.
    fn name(self) -> &'static str {
        match self {
            Variable::InputNetTransition => "input_net_transition",
            Variable::TotalOutputNetCapacitance => "total_output_net_capacitance",
            Variable::RelatedPinTransition => "related_pin_transition",
            Variable::ConstrainedPinTransition => "constrained_pin_transition",
        }
    }

    fn family(self) -> Family {
        match self {
            Variable::InputNetTransition | Variable::TotalOutputNetCapacitance => Family::Delay,
            Variable::RelatedPinTransition | Variable::ConstrainedPinTransition => {
                Family::Constraint
            }
        }
    }

    /// The axis the variable takes in Eclat's model: 0 for index_1, 1 for index_2.
    fn model_axis(self) -> usize {
        if self.family().order()[0] == self { 0 } else { 1 }
    }

    /// True for a capacitance (scaled to pF), false for a time (scaled to ns).
    fn is_cap(self) -> bool {
        self == Variable::TotalOutputNetCapacitance
    }
}

/// Every variable the reader takes, for messages.
fn variable_names() -> String {
    Variable::ALL.map(|v| v.name()).join(", ")
}

/// The values with rows and columns exchanged.
fn transpose(values: &[Vec<f64>]) -> Vec<Vec<f64>> {
    let n2 = values.first().map_or(0, |r| r.len());
    (0..n2).map(|j| values.iter().map(|r| r[j]).collect()).collect()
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
        let driver_waveforms = self.driver_waveforms(g, &header, &templates)?;
        let mut cells = Vec::new();
        for c in g.groups_of("cell") {
            cells.push(self.cell(c, &header, &templates, &driver_waveforms)?);
        }
        Ok(Library {
            name,
            header,
            templates,
            cells,
            driver_waveforms,
        })
    }

    /// The library's normalized_driver_waveform groups in file order; two
    /// groups of one driver_waveform_name (or two without one) are an error.
    fn driver_waveforms(
        &self,
        g: &Group,
        h: &LibHeader,
        templates: &BTreeMap<String, Template>,
    ) -> Result<Vec<DriverWaveformTable>, LibertyError> {
        let mut out: Vec<DriverWaveformTable> = Vec::new();
        for w in g.groups_of("normalized_driver_waveform") {
            let t = self.driver_waveform(w, h, templates)?;
            if out.iter().any(|o| o.name == t.name) {
                let n = t.name.as_deref().unwrap_or("(no driver_waveform_name)");
                return Err(self.err(
                    w.line,
                    format!("normalized_driver_waveform {n} appears twice"),
                ));
            }
            out.push(t);
        }
        Ok(out)
    }

    /// One normalized_driver_waveform group: its template must define
    /// input_net_transition and normalized_voltage as its two variables (in
    /// either order; the other order is transposed), the values one row a
    /// slew and one time a level, the levels within [0, 1] and the times
    /// increasing along each row.
    fn driver_waveform(
        &self,
        g: &Group,
        h: &LibHeader,
        templates: &BTreeMap<String, Template>,
    ) -> Result<DriverWaveformTable, LibertyError> {
        let name = self.opt_simple(g, "driver_waveform_name");
        let what = format!(
            "normalized_driver_waveform {}",
            name.as_deref().unwrap_or("(no driver_waveform_name)")
        );
        let tname = g
            .args
            .first()
            .cloned()
            .ok_or_else(|| self.err(g.line, format!("{what} names no template")))?;
        let tp = templates
            .get(&tname)
            .ok_or_else(|| self.err(g.line, format!("{what}: template {tname} is not defined")))?;
        let vars = (tp.variable_1.as_deref(), tp.variable_2.as_deref());
        let swap = match vars {
            (Some("input_net_transition"), Some("normalized_voltage")) => false,
            (Some("normalized_voltage"), Some("input_net_transition")) => true,
            _ => {
                return Err(self.err(
                    g.line,
                    format!(
                        "{what}: template {tname} has variables {:?} and {:?}, not input_net_transition and normalized_voltage",
                        vars.0, vars.1
                    ),
                ));
            }
        };
        let index_1 = self.index_of(g, Some(tp), "index_1")?;
        let index_2 = self.index_of(g, Some(tp), "index_2")?;
        if index_1.is_empty() || index_2.is_empty() {
            return Err(self.err(g.line, format!("{what}: index_1 or index_2 is empty")));
        }
        let values = self.values_of(g)?;
        self.check_shape(g, &what, [&index_1, &index_2], &values)?;
        let (slews, levels, times) = if swap {
            (index_2, index_1, transpose(&values))
        } else {
            (index_1, index_2, values)
        };
        if levels.iter().any(|x| !(0.0..=1.0).contains(x)) {
            return Err(self.err(
                g.line,
                format!("{what}: normalized voltages {levels:?} are not all within [0, 1]"),
            ));
        }
        if let Some(r) = times.iter().find(|r| r.windows(2).any(|p| p[1] <= p[0])) {
            return Err(self.err(
                g.line,
                format!("{what}: times {r:?} do not increase along the normalized voltages"),
            ));
        }
        Ok(DriverWaveformTable {
            name,
            template: tname,
            slews_ns: slews.into_iter().map(|x| time_in_ns(x, h)).collect(),
            levels,
            times_ns: times
                .into_iter()
                .map(|r| r.into_iter().map(|x| time_in_ns(x, h)).collect())
                .collect(),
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
        waveforms: &[DriverWaveformTable],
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
                pins.push(self.pin(p, pname, &name, h, templates, waveforms)?);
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
        waveforms: &[DriverWaveformTable],
    ) -> Result<Pin, LibertyError> {
        let what = format!("pin {pname} of cell {cell}");
        let waveform = |n: &str| -> Result<Option<String>, LibertyError> {
            let Some((v, l)) = p.simple(n) else {
                return Ok(None);
            };
            if !waveforms.iter().any(|w| w.name.as_deref() == Some(v)) {
                return Err(self.err(
                    l,
                    format!("{what}: {n} names {v}, which no normalized_driver_waveform group defines"),
                ));
            }
            Ok(Some(v.to_string()))
        };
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
            driver_waveform_rise: waveform("driver_waveform_rise")?,
            driver_waveform_fall: waveform("driver_waveform_fall")?,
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

    /// The variable of each non-empty index of a table, from its template:
    /// an index with no variable, or a variable the reader does not take, is
    /// an error naming the template and the variable.
    fn axis_variables(
        &self,
        g: &Group,
        what: &str,
        tname: &str,
        tp: Option<&Template>,
        indices: [&Vec<f64>; 2],
    ) -> Result<[Option<Variable>; 2], LibertyError> {
        let mut out = [None, None];
        for (k, idx) in indices.iter().enumerate() {
            if idx.is_empty() {
                continue;
            }
            let n = if k == 0 { "index_1" } else { "index_2" };
            let var = tp
                .and_then(|t| if k == 0 { t.variable_1.as_ref() } else { t.variable_2.as_ref() })
                .ok_or_else(|| {
                    self.err(g.line, format!("{what}: template {tname} gives no variable for {n}"))
                })?;
            out[k] = Some(Variable::of(var).ok_or_else(|| {
                self.err(
                    g.line,
                    format!(
                        "{what}: template {tname} has variable {var}, which the reader does not take (it takes {})",
                        variable_names()
                    ),
                )
            })?);
        }
        Ok(out)
    }

    /// Checks a table's variables against Eclat's model order and says whether
    /// its axes must be exchanged: index_1 = input_net_transition and index_2 =
    /// total_output_net_capacitance for a delay or transition table,
    /// index_1 = related_pin_transition and index_2 = constrained_pin_transition
    /// for a constraint table. The two variables must be of one family, that
    /// of the table's group; a one-axis table must run along the family's first
    /// variable (the model has no one-axis table along the second).
    fn model_order(
        &self,
        g: &Group,
        what: &str,
        tname: &str,
        vars: [Option<Variable>; 2],
    ) -> Result<bool, LibertyError> {
        let fail = |m: String| Err(self.err(g.line, format!("{what}: template {tname} {m}")));
        let Some(v1) = vars[0] else {
            return Ok(false);
        };
        let family = v1.family();
        if let Some(want) = Family::of_table(&g.kind) {
            if family != want {
                return fail(format!(
                    "has variable {}, not one of a {} table ({})",
                    v1.name(),
                    g.kind,
                    want.names()
                ));
            }
        }
        let Some(v2) = vars[1] else {
            if v1.model_axis() != 0 {
                return fail(format!(
                    "gives a one-axis table along {}; Eclat's one-axis tables run along {}",
                    v1.name(),
                    family.order()[0].name()
                ));
            }
            return Ok(false);
        };
        if v2 == v1 {
            return fail(format!(
                "gives {} for both index_1 and index_2 (no {})",
                v1.name(),
                family.order()[1 - v1.model_axis()].name()
            ));
        }
        if v2.family() != family {
            return fail(format!(
                "has variables {} and {}, not the two of one table kind ({} or {})",
                v1.name(),
                v2.name(),
                Family::Delay.names(),
                Family::Constraint.names()
            ));
        }
        Ok(v1.model_axis() == 1)
    }

    /// A table group as a [`Table`] in ns and pF, its axes in the model's
    /// order (see `model_order`); the indices are the table's own,
    /// else its template's.
    fn table(
        &self,
        g: &Group,
        what: &str,
        h: &LibHeader,
        templates: &BTreeMap<String, Template>,
    ) -> Result<Table, LibertyError> {
        let what = format!("{} of {what}", g.kind);
        let tname = g.args.first().map(|s| s.as_str()).unwrap_or("scalar");
        let tp = self.template_of(g, &what, tname, templates)?;
        let index_1 = self.index_of(g, tp, "index_1")?;
        let index_2 = self.index_of(g, tp, "index_2")?;
        let values = self.values_of(g)?;
        self.check_shape(g, &what, [&index_1, &index_2], &values)?;
        let vars = self.axis_variables(g, &what, tname, tp, [&index_1, &index_2])?;
        let swap = self.model_order(g, &what, tname, vars)?;
        Ok(in_model_order(index_1, index_2, values, vars, swap, h))
    }

    /// The template a table names; None for `scalar` (or no name).
    fn template_of<'t>(
        &self,
        g: &Group,
        what: &str,
        tname: &str,
        templates: &'t BTreeMap<String, Template>,
    ) -> Result<Option<&'t Template>, LibertyError> {
        if tname == "scalar" {
            return Ok(None);
        }
        templates
            .get(tname)
            .map(Some)
            .ok_or_else(|| self.err(g.line, format!("{what}: template {tname} is not defined")))
    }

    /// A table's index `n` (index_1 or index_2) as written: its own, else its
    /// template's, else empty.
    fn index_of(&self, g: &Group, tp: Option<&Template>, n: &str) -> Result<Vec<f64>, LibertyError> {
        match g.complex_lines(n) {
            Some((a, l)) => self.arg_list(a, l, n),
            None => Ok(tp
                .map(|t| if n == "index_1" { t.index_1.clone() } else { t.index_2.clone() })
                .unwrap_or_default()),
        }
    }

    /// A table's values as written: one row for each argument of `values`.
    fn values_of(&self, g: &Group) -> Result<Vec<Vec<f64>>, LibertyError> {
        let (vargs, vlines) = g
            .complex_lines("values")
            .ok_or_else(|| self.err(g.line, format!("{} has no values", g.kind)))?;
        vargs
            .iter()
            .zip(vlines)
            .map(|(a, l)| self.list(a, *l, "values"))
            .collect()
    }

    /// Shape of the values against the indices (2-D: rows follow index_1, each
    /// row index_2 long; 1-D: one row along index_1; scalar: one value), and
    /// each index increasing. A row of the wrong length is named by its own line.
    fn check_shape(
        &self,
        g: &Group,
        what: &str,
        [index_1, index_2]: [&Vec<f64>; 2],
        values: &[Vec<f64>],
    ) -> Result<(), LibertyError> {
        let shape_ok = if index_1.is_empty() {
            values.len() == 1 && values[0].len() == 1
        } else if index_2.is_empty() {
            values.len() == 1 && values[0].len() == index_1.len()
        } else {
            values.len() == index_1.len() && values.iter().all(|r| r.len() == index_2.len())
        };
        if !shape_ok {
            let want = if index_2.is_empty() {
                index_1.len().max(1)
            } else {
                index_2.len()
            };
            let (_, vlines) = g.complex_lines("values").unwrap_or((&[], &[]));
            let vline = g.complex("values").map_or(g.line, |(_, l)| l);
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
        for (n, idx) in [("index_1", index_1), ("index_2", index_2)] {
            if idx.windows(2).any(|w| w[1] <= w[0]) {
                return Err(self.err(g.line, format!("{what}: {n} does not increase")));
            }
        }
        Ok(())
    }
}

/// A table's indices and values as written, scaled to ns and pF by each
/// axis's variable (values are times), with its axes exchanged and its values
/// transposed when `swap` says the file gives them the other way round.
fn in_model_order(
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    values: Vec<Vec<f64>>,
    vars: [Option<Variable>; 2],
    swap: bool,
    h: &LibHeader,
) -> Table {
    let scale = |v: Vec<f64>, var: Option<Variable>| -> Vec<f64> {
        match var {
            Some(x) if x.is_cap() => v.into_iter().map(|x| cap_in_pf(x, h)).collect(),
            _ => v.into_iter().map(|x| time_in_ns(x, h)).collect(),
        }
    };
    let index_1 = scale(index_1, vars[0]);
    let index_2 = scale(index_2, vars[1]);
    let values: Vec<Vec<f64>> = values
        .into_iter()
        .map(|r| r.into_iter().map(|x| time_in_ns(x, h)).collect())
        .collect();
    if swap {
        Table {
            index_1: index_2,
            index_2: index_1,
            values: transpose(&values),
        }
    } else {
        Table {
            index_1,
            index_2,
            values,
        }
    }
}

#[cfg(test)]
mod tests;
