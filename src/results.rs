//! What a run found, as plain data: the gate rows with where each was judged,
//! the per-kind library results, the path results, the checks that ran and
//! the stage times. The run writes it (result.json) and the report reads it;
//! neither imports the other.

use crate::judge::correlate::StageRow;
use crate::judge::gate::GateRow;
use crate::judge::unmet::Unmet;
use crate::model::Edge;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::PathBuf;

/// Where a gate row was judged: on the models in memory (to choose what is
/// written) or on the models read back from the written files.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Judged {
    /// Models in memory, before writing.
    Select,
    /// Models read back from the written Liberty, and the path.
    Written,
}

/// A gate row with where it was judged.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct JudgedRow {
    /// Where.
    pub judged: Judged,
    /// The row.
    #[serde(flatten)]
    pub row: GateRow,
}

/// Everything a run found, for the report.
#[derive(Debug, Default, Clone, Serialize, Deserialize)]
pub struct RunResult {
    /// Gate rows.
    pub gates: Vec<JudgedRow>,
    /// Rows for the list of unmet figures (left out of a written library).
    pub left_out: Vec<Unmet>,
    /// Other checks that passed, one line each (OpenSTA reads, Yosys, LVS, ...).
    pub checks: Vec<String>,
    /// Per-kind library results.
    pub libraries: Vec<LibraryResult>,
    /// Path results, when the path ran.
    pub path: Option<PathResult>,
    /// Stage wall times (name, seconds).
    pub stage_seconds: Vec<(String, f64)>,
}

/// What one netlist kind produced.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LibraryResult {
    /// Netlist kind.
    pub kind: String,
    /// Library name written.
    pub library: String,
    /// The written Liberty.
    pub liberty: PathBuf,
    /// Simulation netlists by cell.
    pub netlists: BTreeMap<String, PathBuf>,
    /// Arcs written.
    pub arcs_written: Vec<String>,
    /// Items left out, with their measured error.
    pub left_out: Vec<String>,
    /// Pin capacitance against the kit's: (cell pin, rise, kit rise, fall, kit fall), pF.
    pub kit_caps: Vec<(String, f64, f64, f64, f64)>,
    /// Whether the unseen-points comparison would catch each planted mutation of
    /// each written arc: (arc, mutation, worst relative error, caught).
    pub tightness: Vec<(String, String, f64, bool)>,
}

/// One timed path compared with ngspice.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct PathCompare {
    /// "kit" or "eclat".
    pub library: String,
    /// max or min.
    pub path_delay: String,
    /// Edge at capture D.
    pub end_edge: Edge,
    /// OpenSTA data arrival at capture D, ns.
    pub sta_arrival: f64,
    /// ngspice arrival at capture D, ns.
    pub spice_arrival: f64,
    /// Launch clock and data path, stage by stage.
    pub stages: Vec<StageRow>,
    /// Capture clock path from the CRPR common point to capture CLK.
    pub capture_clock: Vec<StageRow>,
}

/// What the path stages found.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct PathResult {
    /// CRPR common point found from the built clock paths.
    pub crpr_common_point: String,
    /// ngspice arrivals at capture D by edge (ns).
    pub spice_arrival: Vec<(Edge, f64)>,
    /// OpenSTA arrivals with Eclat's SDF by edge (ns).
    pub sdf_arrival: Vec<(Edge, f64)>,
    /// Comparisons.
    pub compares: Vec<PathCompare>,
    /// Files written.
    pub files: Vec<PathBuf>,
}

/// The rows that fail CI: every written-stage miss (a written arc, pin or the
/// path missing its gate). Select-stage misses leave the item out of the
/// written library and put it on the list of unmet figures instead.
pub fn misses(res: &RunResult) -> Vec<&GateRow> {
    res.gates.iter().filter(|g| g.judged == Judged::Written && !g.row.pass).map(|g| &g.row).collect()
}
