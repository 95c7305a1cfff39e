//! Liberty (.lib): a reader that gives a typed view of a library (header,
//! templates, cells, pins, timing tables), table lookup, and a writer of
//! Eclat's own libraries from [`crate::model::LibraryModel`].
//!
//! Values in the typed view are in ns and pF: the reader scales every table,
//! index and pin capacitance by the units of the file's own header; the writer
//! scales back to the units of the header it is given.
//!
//! Table axes in the typed view are in Eclat's model order, whatever order the
//! file's template gives: for cell_rise, cell_fall, rise_transition and
//! fall_transition index_1 is input_net_transition and index_2
//! total_output_net_capacitance; for rise_constraint and fall_constraint
//! index_1 is related_pin_transition and index_2 constrained_pin_transition.
//! The reader maps each axis by its template's variable_1/variable_2 and
//! transposes a table written the other way round; any other variable is an
//! error.
//!
//! Library-level normalized_driver_waveform groups (the input waveform the
//! tables assume: for each input slew, the times at which the input crosses
//! each normalized voltage) are read into [`Library::driver_waveforms`] and a
//! pin's driver_waveform_rise / driver_waveform_fall into its [`Pin`]; the
//! writer writes a model's measured [`crate::model::DriverWaveform`]s the same
//! way, and nothing of them for a model without any.

pub mod compare;
pub mod function;
pub mod lookup;
pub mod reader;
pub mod syntax;
pub mod test_data;
pub mod units;
pub mod writer;

use crate::model::{ArcId, ArcModel, Edge, LibHeader, Table, TableKind, TimingSense, TimingType};
use std::collections::BTreeMap;

pub use compare::compare_model;
pub use reader::{parse, read_file};
pub use writer::{check_model, driver_waveform_name, write, write_file};

/// An error of the Liberty reader or writer: the file, the line (when there
/// is one) and what went wrong.
#[derive(Debug, Clone, PartialEq)]
pub struct LibertyError {
    /// File (or name) the text came from.
    pub file: String,
    /// 1-based line number, when the error belongs to a line.
    pub line: Option<usize>,
    /// What went wrong.
    pub message: String,
}

impl LibertyError {
    /// An error at a line of a file.
    pub fn at(file: &str, line: usize, message: impl Into<String>) -> LibertyError {
        LibertyError {
            file: file.to_string(),
            line: Some(line),
            message: message.into(),
        }
    }
    /// An error of a whole file.
    pub fn file(file: &str, message: impl Into<String>) -> LibertyError {
        LibertyError {
            file: file.to_string(),
            line: None,
            message: message.into(),
        }
    }
}

impl std::fmt::Display for LibertyError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self.line {
            Some(l) => write!(f, "{}: line {}: {}", self.file, l, self.message),
            None => write!(f, "{}: {}", self.file, self.message),
        }
    }
}

impl std::error::Error for LibertyError {}

/// A library as read: name, header values, table templates and cells.
#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    /// Library name (the argument of the `library` group).
    pub name: String,
    /// Header units, thresholds and nominal conditions.
    pub header: LibHeader,
    /// lu_table_template and power_lut_template groups by name.
    pub templates: BTreeMap<String, Template>,
    /// Cells in file order.
    pub cells: Vec<Cell>,
    /// normalized_driver_waveform groups in file order.
    pub driver_waveforms: Vec<DriverWaveformTable>,
}

/// A library-level normalized_driver_waveform group: the input waveform a
/// library's tables assume, as the times at which the input crosses each
/// normalized voltage, for each input slew. Times and slews are in ns; the
/// axes are in this order (index_1 slews, index_2 levels) whatever order the
/// group's template gives.
#[derive(Debug, Clone, PartialEq)]
pub struct DriverWaveformTable {
    /// driver_waveform_name; None for a group without one (Liberty's default
    /// waveform of the library).
    pub name: Option<String>,
    /// The template the group names.
    pub template: String,
    /// The input slews (input_net_transition), ns.
    pub slews_ns: Vec<f64>,
    /// The normalized voltages (normalized_voltage), as written.
    pub levels: Vec<f64>,
    /// The times, ns: one row a slew, one time a level.
    pub times_ns: Vec<Vec<f64>>,
}

/// A table template (lu_table_template or power_lut_template). Its indices are
/// kept as written (not scaled: the kit's hold placeholders "1, 2, 3...").
#[derive(Debug, Clone, PartialEq)]
pub struct Template {
    /// Template name.
    pub name: String,
    /// Group kind: lu_table_template or power_lut_template.
    pub kind: String,
    /// variable_1, if given.
    pub variable_1: Option<String>,
    /// variable_2, if given.
    pub variable_2: Option<String>,
    /// index_1 as written (empty when absent).
    pub index_1: Vec<f64>,
    /// index_2 as written (empty when absent).
    pub index_2: Vec<f64>,
}

/// A cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    /// Cell name.
    pub name: String,
    /// area.
    pub area: f64,
    /// pin groups in file order, one Pin for each name of a group (pg_pin,
    /// test_cell pins and pins inside bus or bundle groups are not kept).
    pub pins: Vec<Pin>,
    /// The ff group, for a flop.
    pub ff: Option<Ff>,
    /// The latch group, for a latch.
    pub latch: Option<Latch>,
}

/// An ff group.
#[derive(Debug, Clone, PartialEq)]
pub struct Ff {
    /// The group's arguments (state variable names, e.g. IQ, IQ_N).
    pub names: Vec<String>,
    /// clocked_on.
    pub clocked_on: String,
    /// next_state.
    pub next_state: String,
    /// clear, if given.
    pub clear: Option<String>,
    /// preset, if given.
    pub preset: Option<String>,
}

/// A latch group.
#[derive(Debug, Clone, PartialEq)]
pub struct Latch {
    /// The group's arguments (state variable names).
    pub names: Vec<String>,
    /// enable.
    pub enable: String,
    /// data_in.
    pub data_in: String,
    /// clear, if given.
    pub clear: Option<String>,
    /// preset, if given.
    pub preset: Option<String>,
}

/// A pin. Capacitances are in pF.
#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    /// Pin name.
    pub name: String,
    /// direction (input, output, inout, internal).
    pub direction: String,
    /// capacitance (pF).
    pub capacitance: Option<f64>,
    /// rise_capacitance (pF).
    pub rise_capacitance: Option<f64>,
    /// fall_capacitance (pF).
    pub fall_capacitance: Option<f64>,
    /// function.
    pub function: Option<String>,
    /// clock : true.
    pub clock: bool,
    /// timing groups in file order.
    pub timings: Vec<Timing>,
    /// driver_waveform_rise: the normalized_driver_waveform named for a
    /// rising input, if the pin group gives it (a name given on the cell
    /// group, as the kit's Liberty does, is not kept).
    pub driver_waveform_rise: Option<String>,
    /// driver_waveform_fall: the normalized_driver_waveform named for a
    /// falling input, if given.
    pub driver_waveform_fall: Option<String>,
}

/// A timing group. Tables are keyed by their group name (cell_rise,
/// cell_fall, rise_transition, fall_transition, rise_constraint,
/// fall_constraint, ...); values and indices are in ns and pF, axes in the
/// model's order (see the module doc).
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    /// related_pin.
    pub related_pin: String,
    /// timing_type (Liberty's default "combinational" when absent).
    pub timing_type: String,
    /// timing_sense, if given.
    pub timing_sense: Option<TimingSense>,
    /// Tables by group name.
    pub tables: BTreeMap<String, Table>,
}

impl Library {
    /// The cell of that name.
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }

    /// The normalized_driver_waveform group of that driver_waveform_name.
    pub fn driver_waveform(&self, name: &str) -> Option<&DriverWaveformTable> {
        self.driver_waveforms
            .iter()
            .find(|w| w.name.as_deref() == Some(name))
    }

    /// The delay arc `arc` as a [`model::ArcModel`](crate::model::ArcModel):
    /// the first timing group of the output pin with that related_pin and a
    /// timing_type of combinational or rising_edge. A rising_edge arc without
    /// timing_sense is non_unate; a combinational arc without timing_sense, or
    /// an arc with none of the four delay tables, gives None.
    pub fn arc_model(&self, arc: &ArcId) -> Option<ArcModel> {
        let pin = self.cell(&arc.cell)?.pin(&arc.pin)?;
        let (t, tt) = pin.timings.iter().find_map(|t| {
            if t.related_pin != arc.related_pin {
                return None;
            }
            match t.timing_type.as_str() {
                "combinational" => Some((t, TimingType::Combinational)),
                "rising_edge" => Some((t, TimingType::RisingEdge)),
                _ => None,
            }
        })?;
        let sense = match (tt, t.timing_sense) {
            (_, Some(s)) => s,
            (TimingType::RisingEdge, None) => TimingSense::NonUnate,
            (TimingType::Combinational, None) => return None,
        };
        let mut tables = BTreeMap::new();
        for k in TableKind::ALL {
            if let Some(tb) = t.tables.get(k.liberty_name()) {
                tables.insert(k, tb.clone());
            }
        }
        if tables.is_empty() {
            return None;
        }
        Some(ArcModel {
            arc: arc.clone(),
            timing_type: tt,
            timing_sense: sense,
            tables,
        })
    }
}

impl Cell {
    /// The pin of that name.
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|p| p.name == name)
    }
}

impl Pin {
    /// The name the pin gives for the waveform of an input edge
    /// (driver_waveform_rise or driver_waveform_fall).
    pub fn driver_waveform(&self, edge: Edge) -> Option<&str> {
        match edge {
            Edge::Rise => self.driver_waveform_rise.as_deref(),
            Edge::Fall => self.driver_waveform_fall.as_deref(),
        }
    }

    /// The first timing group with that related_pin and timing_type.
    pub fn timing(&self, related_pin: &str, timing_type: &str) -> Option<&Timing> {
        self.timings
            .iter()
            .find(|t| t.related_pin == related_pin && t.timing_type == timing_type)
    }
}
