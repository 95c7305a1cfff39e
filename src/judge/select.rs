//! The select step: which arcs and which cells are left out of a written
//! library, with the reasons, from the gate rows judged on the models in memory.
//! An arc that misses the kit median or the unseen points is left out; a pin
//! whose capacitance misses the independent run leaves out its whole cell, with
//! every arc of that cell. Rows of another netlist kind, and rows judged on the
//! written files, are not this step's. A pure function over plain data.

use crate::judge::gate::{Gate, GateRow};
use crate::model::ArcId;
use crate::results::{Judged, JudgedRow};
use std::collections::BTreeMap;

/// A cell the select step leaves out whole, and why.
#[derive(Debug, Clone, PartialEq)]
pub struct CellLeftOut {
    /// The cell.
    pub cell: String,
    /// Why: each row that missed, with its figure and limit.
    pub why: String,
}

/// What is written and what is left out of one netlist kind's library.
#[derive(Debug, Clone, PartialEq)]
pub struct Selection {
    /// Arcs written, in the order given.
    pub written: Vec<ArcId>,
    /// Cells written, in the order given.
    pub cells_written: Vec<String>,
    /// Cells left out whole (a pin capacitance missed), in the order given.
    pub cells_left_out: Vec<CellLeftOut>,
    /// Arcs left out, in the order given: their own misses, or that their cell
    /// is left out.
    pub arcs_left_out: Vec<ArcLeftOut>,
}

/// An arc the select step leaves out, and why.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcLeftOut {
    /// The arc.
    pub arc: ArcId,
    /// True when it goes with its whole cell (a pin capacitance missed).
    pub with_cell: bool,
    /// Why: each of its rows that missed, or its cell's.
    pub why: String,
}

impl Selection {
    /// True when the arc is written.
    pub fn writes_arc(&self, arc: &ArcId) -> bool {
        self.written.contains(arc)
    }

    /// True when the cell is written.
    pub fn writes_cell(&self, cell: &str) -> bool {
        self.cells_written.iter().any(|c| c == cell)
    }
}

/// The item name of the rise/fall pin-capacitance row of a pin (as
/// [`crate::judge::gate::independent_cap`] names it).
pub fn pin_item(cell: &str, pin: &str) -> String {
    format!("{cell} {pin} capacitance")
}

/// The item name of the row that judges a pin's Liberty `capacitance`
/// attribute.
pub fn pin_attribute_item(cell: &str, pin: &str) -> String {
    format!("{cell} {pin} capacitance attribute")
}

/// The gates that can leave an item out, and what they judge.
fn judges_arcs(g: Gate) -> Option<bool> {
    match g {
        Gate::KitMedian | Gate::Unseen => Some(true),
        Gate::IndependentCap => Some(false),
        Gate::TimedPath | Gate::SdfArrival | Gate::Tightness | Gate::StepConvergence | Gate::StepConvergenceDirect => None,
    }
}

/// Why an arc's row missed: its figure against its limit, and its detail. A
/// kit-median row can miss with its figure inside the limit (a timing_sense
/// other than the kit's, named in the detail); it is then not written as past.
fn arc_reason(r: &GateRow) -> String {
    let cmp = if r.value > r.limit { ">" } else { "<=" };
    format!("{} {:.1}% {cmp} {:.0}% ({})", r.gate.name(), 100.0 * r.value, 100.0 * r.limit, r.detail)
}

fn pin_reason(r: &GateRow) -> String {
    format!("{} {:.1}% > {:.0}%", r.item, 100.0 * r.value, 100.0 * r.limit)
}

/// The select step for netlist kind `kind`: `cells` with their `arcs` and input
/// `pins` (cell, pin), judged by `rows`. Only rows judged on the models in
/// memory (Judged::Select) of that kind count. Each arc must have a kit-median
/// and an unseen-points row, each pin independent-capacitance rows for its
/// rise/fall capacitance and its `capacitance` attribute; a row of
/// that kind and stage that names no arc or pin given, or whose gate cannot
/// leave an item out, is an error.
pub fn select(
    kind: &str,
    cells: &[String],
    arcs: &[ArcId],
    pins: &[(String, String)],
    rows: &[JudgedRow],
) -> Result<Selection, String> {
    let mine: Vec<&GateRow> = rows
        .iter()
        .filter(|r| r.judged == Judged::Select && r.row.kind == kind)
        .map(|r| &r.row)
        .collect();
    let mut arc_misses: BTreeMap<&ArcId, Vec<String>> = BTreeMap::new();
    let mut cell_misses: BTreeMap<&str, Vec<String>> = BTreeMap::new();
    for r in &mine {
        let on_arcs = judges_arcs(r.gate)
            .ok_or_else(|| format!("select {kind}: gate {} cannot leave an item out ({})", r.gate.name(), r.item))?;
        if on_arcs {
            let a = arcs
                .iter()
                .find(|a| a.to_string() == r.item)
                .ok_or_else(|| format!("select {kind}: {} row names {}, no arc of this library", r.gate.name(), r.item))?;
            if !r.pass {
                arc_misses.entry(a).or_default().push(arc_reason(r));
            }
        } else {
            let (c, _) = pins
                .iter()
                .find(|(c, p)| r.item == pin_item(c, p) || r.item == pin_attribute_item(c, p))
                .ok_or_else(|| format!("select {kind}: {} row names {}, no pin of this library", r.gate.name(), r.item))?;
            if !r.pass {
                cell_misses.entry(c.as_str()).or_default().push(pin_reason(r));
            }
        }
    }
    for a in arcs {
        for g in [Gate::KitMedian, Gate::Unseen] {
            if !mine.iter().any(|r| r.gate == g && r.item == a.to_string()) {
                return Err(format!("select {kind}: {a} has no {} row", g.name()));
            }
        }
    }
    for (c, p) in pins {
        if !cells.contains(c) {
            return Err(format!("select {kind}: pin {c} {p} of a cell not given"));
        }
        for item in [pin_item(c, p), pin_attribute_item(c, p)] {
            if !mine.iter().any(|r| r.gate == Gate::IndependentCap && r.item == item) {
                return Err(format!("select {kind}: no {} row for {item}", Gate::IndependentCap.name()));
            }
        }
    }
    let mut s = Selection { written: vec![], cells_written: vec![], cells_left_out: vec![], arcs_left_out: vec![] };
    for c in cells {
        match cell_misses.get(c.as_str()) {
            Some(why) => s.cells_left_out.push(CellLeftOut { cell: c.clone(), why: why.join("; ") }),
            None => s.cells_written.push(c.clone()),
        }
    }
    for a in arcs {
        if !cells.contains(&a.cell) {
            return Err(format!("select {kind}: arc {a} of a cell not given"));
        }
        if let Some(why) = cell_misses.get(a.cell.as_str()) {
            s.arcs_left_out.push(ArcLeftOut { arc: a.clone(), with_cell: true, why: format!("its cell is left out: {}", why.join("; ")) });
        } else if let Some(why) = arc_misses.get(a) {
            s.arcs_left_out.push(ArcLeftOut { arc: a.clone(), with_cell: false, why: why.join("; ") });
        } else {
            s.written.push(a.clone());
        }
    }
    Ok(s)
}

#[cfg(test)]
mod tests;
