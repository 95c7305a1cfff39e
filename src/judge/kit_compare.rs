//! An arc's tables against the kit's shipped tables: per table, the median of
//! the signed and of the unsigned relative errors over every entry at the
//! model's own grid points (the kit table looked up there), and the same over
//! all four tables. The kit-median gate ([`crate::judge::gate::kit_median_arc`])
//! judges each table's unsigned median on its own; the unsigned median over all
//! four is reported beside them and is what the goals judge
//! ([`crate::judge::goals`]). The report shows every figure for each
//! characterization (gated or comparison) side by side.

use crate::judge::stats::{median, rel_err};
use crate::model::{ArcModel, TableKind};
use serde::{Deserialize, Serialize};

/// One table's medians.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct TableMedian {
    /// The table.
    pub table: TableKind,
    /// Median of the signed relative errors (model over kit, minus 1).
    pub signed: f64,
    /// Median of their absolute values.
    pub unsigned: f64,
}

/// One arc's medians.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ArcKitCompare {
    /// The arc, as "CELL PIN->PIN".
    pub arc: String,
    /// Per table, in the order cell_rise, cell_fall, rise_transition,
    /// fall_transition.
    pub tables: Vec<TableMedian>,
    /// Over all entries of the four tables: signed median.
    pub signed: f64,
    /// Over all entries of the four tables: unsigned median (reported beside
    /// the per-table medians the kit-median gate judges; the goals' figure).
    pub unsigned: f64,
}

impl ArcKitCompare {
    /// The medians of one table.
    pub fn table(&self, k: TableKind) -> Option<&TableMedian> {
        self.tables.iter().find(|t| t.table == k)
    }
}

/// The medians of `model` against the kit arc `kit`. A table missing on
/// either side, a non-finite error or a table without entries is an error
/// naming the arc and table.
pub fn arc_kit_compare(model: &ArcModel, kit: &ArcModel) -> Result<ArcKitCompare, String> {
    let mut all_signed = Vec::new();
    let mut tables = Vec::new();
    for k in TableKind::ALL {
        let signed = table_errors(model, kit, k)?;
        let unsigned: Vec<f64> = signed.iter().map(|e| e.abs()).collect();
        let none = || format!("{} {}: no entries", model.arc, k.liberty_name());
        tables.push(TableMedian { table: k, signed: median(&signed).ok_or_else(none)?, unsigned: median(&unsigned).ok_or_else(none)? });
        all_signed.extend(signed);
    }
    let all_unsigned: Vec<f64> = all_signed.iter().map(|e| e.abs()).collect();
    let none = || format!("{}: no entries", model.arc);
    Ok(ArcKitCompare {
        arc: model.arc.to_string(),
        tables,
        signed: median(&all_signed).ok_or_else(none)?,
        unsigned: median(&all_unsigned).ok_or_else(none)?,
    })
}

/// The signed relative error of every entry of one table of `model` against
/// the kit's table of the same kind looked up at the entry's point.
fn table_errors(model: &ArcModel, kit: &ArcModel, k: TableKind) -> Result<Vec<f64>, String> {
    let m = model.tables.get(&k).ok_or_else(|| format!("{}: model has no {}", model.arc, k.liberty_name()))?;
    let r = kit.tables.get(&k).ok_or_else(|| format!("{}: kit has no {}", model.arc, k.liberty_name()))?;
    let mut v = Vec::new();
    for (i, &s) in m.index_1.iter().enumerate() {
        for (j, &c) in m.index_2.iter().enumerate() {
            let e = rel_err(m.values[i][j], r.lookup(s, c));
            if !e.is_finite() {
                return Err(format!("{} {} at ({s}, {c}): error not finite", model.arc, k.liberty_name()));
            }
            v.push(e);
        }
    }
    Ok(v)
}

#[cfg(test)]
mod tests;
