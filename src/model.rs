//! Plain data passed between stages. Times are in ns, capacitances in pF,
//! voltages in V (the kit Liberty's units, read from its header and checked by
//! the Liberty reader); conversion to other units happens only in the writers.

use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// A signal edge.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub enum Edge {
    /// Low to high.
    Rise,
    /// High to low.
    Fall,
}

impl Edge {
    /// The other edge.
    pub fn flip(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
    /// "rise" or "fall".
    pub fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

/// Liberty timing_sense.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum TimingSense {
    /// positive_unate
    PositiveUnate,
    /// negative_unate
    NegativeUnate,
    /// non_unate
    NonUnate,
}

impl TimingSense {
    /// Liberty's name.
    pub fn liberty_name(self) -> &'static str {
        match self {
            TimingSense::PositiveUnate => "positive_unate",
            TimingSense::NegativeUnate => "negative_unate",
            TimingSense::NonUnate => "non_unate",
        }
    }
    /// The output edge that follows an input edge, for a unate sense.
    pub fn output_edge(self, input: Edge) -> Option<Edge> {
        match self {
            TimingSense::PositiveUnate => Some(input),
            TimingSense::NegativeUnate => Some(input.flip()),
            TimingSense::NonUnate => None,
        }
    }
}

/// Liberty timing_type (the kinds the sample has).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum TimingType {
    /// combinational
    Combinational,
    /// rising_edge
    RisingEdge,
}

impl TimingType {
    /// Liberty's name.
    pub fn liberty_name(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::RisingEdge => "rising_edge",
        }
    }
}

/// A two-axis table: `values[i][j]` at `index_1[i]` (input transition, ns) and
/// `index_2[j]` (output load, pF).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Table {
    /// index_1 (input transition, ns).
    pub index_1: Vec<f64>,
    /// index_2 (output load, pF); empty for a one-axis table.
    pub index_2: Vec<f64>,
    /// Row-major values, one row per index_1 point.
    pub values: Vec<Vec<f64>>,
}

/// The four tables of a delay arc.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub enum TableKind {
    /// cell_rise
    CellRise,
    /// cell_fall
    CellFall,
    /// rise_transition
    RiseTransition,
    /// fall_transition
    FallTransition,
}

impl TableKind {
    /// All four, in Liberty's usual order.
    pub const ALL: [TableKind; 4] = [
        TableKind::CellRise,
        TableKind::CellFall,
        TableKind::RiseTransition,
        TableKind::FallTransition,
    ];
    /// Liberty's group name.
    pub fn liberty_name(self) -> &'static str {
        match self {
            TableKind::CellRise => "cell_rise",
            TableKind::CellFall => "cell_fall",
            TableKind::RiseTransition => "rise_transition",
            TableKind::FallTransition => "fall_transition",
        }
    }
    /// The output edge the table is for.
    pub fn output_edge(self) -> Edge {
        match self {
            TableKind::CellRise | TableKind::RiseTransition => Edge::Rise,
            TableKind::CellFall | TableKind::FallTransition => Edge::Fall,
        }
    }
    /// True for a delay table, false for a transition table.
    pub fn is_delay(self) -> bool {
        matches!(self, TableKind::CellRise | TableKind::CellFall)
    }
}

/// One measured point of one arc at one side-input state.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ArcPoint {
    /// Input transition (ns, slew thresholds of the header).
    pub slew: f64,
    /// Output load (pF).
    pub load: f64,
    /// Delay and transition of the output rise (ns).
    pub cell_rise: f64,
    /// Delay of the output fall (ns).
    pub cell_fall: f64,
    /// Output rise transition (ns).
    pub rise_transition: f64,
    /// Output fall transition (ns).
    pub fall_transition: f64,
}

impl ArcPoint {
    /// The value of one table kind.
    pub fn get(&self, k: TableKind) -> f64 {
        match k {
            TableKind::CellRise => self.cell_rise,
            TableKind::CellFall => self.cell_fall,
            TableKind::RiseTransition => self.rise_transition,
            TableKind::FallTransition => self.fall_transition,
        }
    }
}

/// Side-input state: pin name to logic value.
pub type SideState = BTreeMap<String, u8>;

/// An arc's identity.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub struct ArcId {
    /// Cell name.
    pub cell: String,
    /// related_pin.
    pub related_pin: String,
    /// Output pin.
    pub pin: String,
}

impl std::fmt::Display for ArcId {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{} {}->{}", self.cell, self.related_pin, self.pin)
    }
}

/// Measurements of one arc at one side-input state, over a set of points.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ArcRun {
    /// Which arc.
    pub arc: ArcId,
    /// Side inputs during the run (empty for a flop's clock arc: D toggles).
    pub side: SideState,
    /// Output edge that followed an input (or clock) rise, as simulated.
    pub sense: TimingSense,
    /// The points, in the order asked.
    pub points: Vec<ArcPoint>,
    /// The maximum time step of each point's kept run, as its record gives
    /// it, with the fastest edge the step rule counted there; in the order of
    /// `points` (empty where no session made the run, e.g. a test's or a
    /// file's run).
    #[serde(default)]
    pub steps: Vec<StepUsed>,
}

/// The maximum time step (ns) a characterization point's kept run used, and
/// the fastest edge (ns) the step rule counted at it (the input ramps, the
/// output transitions measured and the internal edge): the rule allows
/// max(fraction x fastest, floor).
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct StepUsed {
    /// The run's maximum step, ns.
    pub step_ns: f64,
    /// The fastest edge counted, ns.
    pub fastest_ns: f64,
}

/// A delay arc model, ready for Liberty.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ArcModel {
    /// Which arc.
    pub arc: ArcId,
    /// timing_type.
    pub timing_type: TimingType,
    /// timing_sense.
    pub timing_sense: TimingSense,
    /// cell_rise, cell_fall, rise_transition, fall_transition.
    pub tables: BTreeMap<TableKind, Table>,
}

/// Measured input capacitance of one pin (pF).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PinCap {
    /// Cell name.
    pub cell: String,
    /// Pin name.
    pub pin: String,
    /// rise_capacitance.
    pub rise: f64,
    /// fall_capacitance.
    pub fall: f64,
}

impl PinCap {
    /// Liberty `capacitance`: the mean of rise and fall.
    pub fn capacitance(&self) -> f64 {
        0.5 * (self.rise + self.fall)
    }
}

/// A cell's model: pins, function, flop group and arcs.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CellModel {
    /// Cell name.
    pub name: String,
    /// Area (um^2), from the cell LEF's SIZE.
    pub area: f64,
    /// Input pins with their capacitance.
    pub inputs: Vec<PinCap>,
    /// Clock pin, for a flop.
    pub clock: Option<String>,
    /// next_state, for a flop.
    pub next_state: Option<String>,
    /// Output pins and functions.
    pub outputs: BTreeMap<String, String>,
    /// Arcs.
    pub arcs: Vec<ArcModel>,
}

/// Header values Eclat's Liberty takes from the kit Liberty's header.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LibHeader {
    /// time_unit in seconds (1e-9 for "1ns").
    pub time_unit_s: f64,
    /// capacitive_load_unit in farads (1e-12 for pf).
    pub cap_unit_f: f64,
    /// voltage_unit in volts.
    pub voltage_unit_v: f64,
    /// current_unit in amperes.
    pub current_unit_a: f64,
    /// pulling_resistance_unit in ohms.
    pub resistance_unit_ohm: f64,
    /// leakage_power_unit in watts.
    pub leakage_power_unit_w: f64,
    /// input_threshold_pct_rise / _fall.
    pub input_threshold_pct_rise: f64,
    /// input_threshold_pct_fall.
    pub input_threshold_pct_fall: f64,
    /// output_threshold_pct_rise.
    pub output_threshold_pct_rise: f64,
    /// output_threshold_pct_fall.
    pub output_threshold_pct_fall: f64,
    /// slew_lower_threshold_pct_rise.
    pub slew_lower_threshold_pct_rise: f64,
    /// slew_lower_threshold_pct_fall.
    pub slew_lower_threshold_pct_fall: f64,
    /// slew_upper_threshold_pct_rise.
    pub slew_upper_threshold_pct_rise: f64,
    /// slew_upper_threshold_pct_fall.
    pub slew_upper_threshold_pct_fall: f64,
    /// slew_derate_from_library.
    pub slew_derate_from_library: f64,
    /// nom_process.
    pub nom_process: f64,
    /// nom_temperature.
    pub nom_temperature: f64,
    /// nom_voltage.
    pub nom_voltage: f64,
    /// Operating conditions name.
    pub operating_conditions: String,
}

/// A library model to write.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LibraryModel {
    /// Library name (Eclat's own).
    pub name: String,
    /// Header.
    pub header: LibHeader,
    /// Cells.
    pub cells: Vec<CellModel>,
    /// The measured input waveforms of a gate-driven characterization, one a
    /// cell, input pin and edge (empty for a ramp-driven one).
    #[serde(default)]
    pub driver_waveforms: Vec<DriverWaveform>,
}

/// The waveform the pre-driver gave at one input pin of a cell, for one edge
/// at the pin, at each index_1 slew: the times (ns, from the crossing of the
/// first level) at which the pin's voltage, normalized to the supply (for a
/// fall, 1 minus it), crossed each level. What Liberty's
/// normalized_driver_waveform group holds (index_1 the slews, index_2 the
/// levels, values the times).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DriverWaveform {
    /// Cell name.
    pub cell: String,
    /// Input pin.
    pub pin: String,
    /// The edge at the pin.
    pub edge: Edge,
    /// index_1: the measured 20-80% slews, ns (the table's index_1 values
    /// within the tuning tolerance).
    pub slews_ns: Vec<f64>,
    /// index_2: normalized voltage levels, increasing, in [0, 1].
    pub levels: Vec<f64>,
    /// values: one row a slew, one time a level, ns, increasing in a row.
    pub times_ns: Vec<Vec<f64>>,
}
