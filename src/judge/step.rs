//! The step check: the values of a run's ngspice sessions at their step rule
//! against the same sessions run again with the rule's fraction and floor
//! divided (spec `[sample.step_check]`). Every value is held to a bound of a
//! relative and an absolute part; the values are grouped (a table of one arc at
//! one side state, a pin's capacitances, an arc's direct runs at unseen
//! points), and each group gives one gate row. Pure functions on plain data: a
//! value, point, run or pin that the two sides do not both hold, or a value
//! that is not a number, is an error naming it, never a pass.

use crate::judge::gate::{Gate, GateRow};
use crate::model::{ArcId, ArcRun, Edge, PinCap, SideState, TableKind};
use crate::sim::verify::VerifyPoint;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// The change a value may make: max(rel x |value|, abs), in the value's unit.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bound {
    /// Relative part.
    pub rel: f64,
    /// Absolute part (ns for times; 0 for capacitances).
    pub abs: f64,
}

impl Bound {
    /// The change allowed for a value `base`.
    pub fn allowed(&self, base: f64) -> f64 {
        (self.rel * base.abs()).max(self.abs)
    }
}

/// One value at the rule's step and at the finer step.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct EntryChange {
    /// Where: the point and what was measured there.
    pub at: String,
    /// At the rule's step.
    pub base: f64,
    /// At the finer step.
    pub fine: f64,
    /// The change allowed (see [`Bound::allowed`]).
    pub allowed: f64,
}

impl EntryChange {
    /// An entry from its two values and the bound; a value that is not a
    /// number, or a bound that allows no change, is an error naming `at`.
    pub fn new(at: String, base: f64, fine: f64, b: Bound) -> Result<EntryChange, String> {
        if !base.is_finite() || !fine.is_finite() {
            return Err(format!("{at}: value {base} at the rule's step, {fine} at the finer step: not a number"));
        }
        let allowed = b.allowed(base);
        if allowed.is_nan() || allowed <= 0.0 {
            return Err(format!("{at}: the bound allows no change of {base} (rel {}, abs {})", b.rel, b.abs));
        }
        Ok(EntryChange { at, base, fine, allowed })
    }
    /// Finer step minus the rule's step.
    pub fn change(&self) -> f64 {
        self.fine - self.base
    }
    /// The change relative to |value at the rule's step| (infinite for a
    /// change of a value 0).
    pub fn rel(&self) -> f64 {
        if self.base == 0.0 {
            if self.change() == 0.0 { 0.0 } else { f64::INFINITY }
        } else {
            self.change() / self.base.abs()
        }
    }
    /// |change| over the change allowed: past the bound above 1.
    pub fn ratio(&self) -> f64 {
        self.change().abs() / self.allowed
    }
    /// True when the change is past the bound.
    pub fn past(&self) -> bool {
        self.ratio() > 1.0
    }
}

/// One group of values compared.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct GroupChange {
    /// Netlist kind.
    pub kind: String,
    /// What the values are: a table kind's Liberty name, "capacitance", or
    /// "direct runs".
    pub table: String,
    /// The group (arc and side state and table, pin, or arc).
    pub item: String,
    /// Values compared.
    pub entries: usize,
    /// Values whose change is past their bound.
    pub past: usize,
    /// The value with the largest |change|.
    pub largest: EntryChange,
    /// The value with the largest |relative change|.
    pub largest_rel: EntryChange,
    /// The value with the largest |change| over its bound (the one judged).
    pub worst: EntryChange,
}

/// What a group of direct runs or tables is named in [`GroupChange::table`]
/// for the direct runs at unseen points.
pub const DIRECT: &str = "direct runs";
/// See [`DIRECT`]: pin capacitances.
pub const CAPACITANCE: &str = "capacitance";

/// A group from its entries (at least one).
pub fn group(kind: &str, table: &str, item: &str, entries: Vec<EntryChange>) -> Result<GroupChange, String> {
    let first = entries.first().ok_or_else(|| format!("{item}: no values to compare"))?;
    let pick = |key: fn(&EntryChange) -> f64| {
        entries.iter().fold(first, |a, e| if key(e) > key(a) { e } else { a }).clone()
    };
    Ok(GroupChange {
        kind: kind.to_string(),
        table: table.to_string(),
        item: item.to_string(),
        entries: entries.len(),
        past: entries.iter().filter(|e| e.past()).count(),
        largest: pick(|e| e.change().abs()),
        largest_rel: pick(|e| e.rel().abs()),
        worst: pick(|e| e.ratio()),
    })
}

fn side_text(side: &SideState) -> String {
    let v: Vec<String> = side.iter().map(|(k, v)| format!("{k}={v}")).collect();
    format!("{{{}}}", v.join(","))
}

/// The one element of `items` that `is` picks: an error naming `what` when
/// there is none or more than one.
fn only<'a, T>(items: &'a [T], is: impl Fn(&T) -> bool, what: &str) -> Result<&'a T, String> {
    only_at(items, is, what, "at the finer step")
}

/// The one item of `items` that `is` picks, looked for `side` ("at the finer
/// step", "at the rule's step"); none or more than one is an error naming
/// `what` and the side.
fn only_at<'a, T>(items: &'a [T], is: impl Fn(&T) -> bool, what: &str, side: &str) -> Result<&'a T, String> {
    let mut found = items.iter().filter(|x| is(x));
    let one = found.next().ok_or_else(|| format!("{what}: none {side}"))?;
    if found.next().is_some() {
        return Err(format!("{what}: more than one {side}"));
    }
    Ok(one)
}

/// Characterization tables: every run (arc, side state) at the rule's step
/// against the run of the same arc and side state at the finer step, at the
/// points the finer run holds (the check runs a fixed subset of the grid);
/// per table kind one group of those points. A run on one side only, a finer
/// run with no point, or a point the rule's run lacks is an error.
pub fn compare_runs(kind: &str, base: &[ArcRun], fine: &[ArcRun], b: Bound) -> Result<Vec<GroupChange>, String> {
    if base.len() != fine.len() {
        return Err(format!("{kind}: {} characterization runs at the rule's step, {} at the finer step", base.len(), fine.len()));
    }
    let mut out = Vec::new();
    for r in base {
        let name = format!("{} side {}", r.arc, side_text(&r.side));
        let f = only(fine, |x| x.arc == r.arc && x.side == r.side, &name)?;
        if f.points.is_empty() {
            return Err(format!("{name}: no point at the finer step"));
        }
        for t in TableKind::ALL {
            let mut entries = Vec::new();
            for q in &f.points {
                let at = format!("({} ns, {} pF)", q.slew, q.load);
                let p = only_at(&r.points, |p| p.slew == q.slew && p.load == q.load, &format!("{name} point {at} of the finer step"), "at the rule's step")?;
                entries.push(EntryChange::new(at, p.get(t), q.get(t), b).map_err(|e| format!("{name} {}: {e}", t.liberty_name()))?);
            }
            out.push(group(kind, t.liberty_name(), &format!("{name} {}", t.liberty_name()), entries)?);
        }
    }
    Ok(out)
}

/// Pin capacitances: each pin's rise and fall capacitance at the rule's step
/// against the finer step, bound `rel` x value (pF); one group a pin.
pub fn compare_caps(kind: &str, base: &[PinCap], fine: &[PinCap], rel: f64) -> Result<Vec<GroupChange>, String> {
    if base.len() != fine.len() {
        return Err(format!("{kind}: {} pin capacitances at the rule's step, {} at the finer step", base.len(), fine.len()));
    }
    let b = Bound { rel, abs: 0.0 };
    let mut out = Vec::new();
    for p in base {
        let name = format!("{} {} capacitance", p.cell, p.pin);
        let f = only(fine, |x| x.cell == p.cell && x.pin == p.pin, &name)?;
        let entries = vec![
            EntryChange::new("rise_capacitance".into(), p.rise, f.rise, b).map_err(|e| format!("{name}: {e}"))?,
            EntryChange::new("fall_capacitance".into(), p.fall, f.fall, b).map_err(|e| format!("{name}: {e}"))?,
        ];
        out.push(group(kind, CAPACITANCE, &name, entries)?);
    }
    Ok(out)
}

/// The key that names one direct-run record of an arc: side state, point,
/// input edge and the output level before it.
fn direct_key(v: &VerifyPoint) -> String {
    format!("side {} ({} ns, {} pF) input {} from output {}", side_text(&v.side), v.slew, v.load, v.input_edge.word(), v.out_before)
}

/// The entries of one direct-run record against its twin at the finer step:
/// the delay and transition of each output direction crossed. A direction
/// crossed on one side only is an error.
fn direct_entries(name: &str, v: &VerifyPoint, f: &VerifyPoint, b: Bound) -> Result<Vec<EntryChange>, String> {
    let key = direct_key(v);
    let mut out = Vec::new();
    for dir in [Edge::Rise, Edge::Fall] {
        let get = |x: &VerifyPoint| x.out.get(&dir).copied().flatten();
        match (get(v), get(f)) {
            (None, None) => {}
            (Some((d0, t0)), Some((d1, t1))) => {
                out.push(EntryChange::new(format!("{key}: output {} delay", dir.word()), d0, d1, b).map_err(|e| format!("{name}: {e}"))?);
                out.push(EntryChange::new(format!("{key}: output {} transition", dir.word()), t0, t1, b).map_err(|e| format!("{name}: {e}"))?);
            }
            (a, c) => {
                return Err(format!(
                    "{name} {key}: output {} crossed at {} step only",
                    dir.word(),
                    if a.is_some() && c.is_none() { "the rule's" } else { "the finer" }
                ))
            }
        }
    }
    Ok(out)
}

/// Direct runs at unseen points: every record of every arc at the rule's step
/// against the record of the same side state, point, input edge and output
/// level at the finer step; each delay and transition of each output
/// direction crossed is a value. One group an arc.
pub fn compare_direct(kind: &str, base: &BTreeMap<ArcId, Vec<VerifyPoint>>, fine: &BTreeMap<ArcId, Vec<VerifyPoint>>, b: Bound) -> Result<Vec<GroupChange>, String> {
    for a in fine.keys() {
        if !base.contains_key(a) {
            return Err(format!("{kind}: {a}: direct runs at the finer step only"));
        }
    }
    let mut out = Vec::new();
    for (a, vs) in base {
        let name = format!("{a}");
        let fs = fine.get(a).ok_or_else(|| format!("{name}: no direct runs at the finer step"))?;
        if fs.len() != vs.len() {
            return Err(format!("{name}: {} direct-run records at the rule's step, {} at the finer step", vs.len(), fs.len()));
        }
        let mut entries = Vec::new();
        for v in vs {
            let key = direct_key(v);
            let f = only(fs, |x| direct_key(x) == key, &format!("{name} {key}"))?;
            entries.extend(direct_entries(&name, v, f, b)?);
        }
        out.push(group(kind, DIRECT, &format!("{name} direct runs"), entries)?);
    }
    Ok(out)
}

/// The gate row of a group: the figure is the judged value's |change| over
/// its bound (limit 1), the group passes when no value is past its bound.
pub fn gate_row(gate: Gate, g: &GroupChange) -> GateRow {
    let w = &g.worst;
    GateRow {
        gate,
        kind: g.kind.clone(),
        item: g.item.clone(),
        value: w.ratio(),
        limit: 1.0,
        pass: g.past == 0,
        detail: format!(
            "{} of {} values past the bound; nearest the bound {}: {:.6} -> {:.6} ({:+.3e}, {:+.3}%, allowed {:.3e}); largest change {} {:+.3e} ({:+.3}%)",
            g.past,
            g.entries,
            w.at,
            w.base,
            w.fine,
            w.change(),
            100.0 * w.rel(),
            w.allowed,
            g.largest.at,
            g.largest.change(),
            100.0 * g.largest.rel()
        ),
    }
}

/// The largest figures over several groups (of one netlist kind and table
/// kind, or of a whole run).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Summary {
    /// Groups summed.
    pub groups: usize,
    /// Values compared.
    pub entries: usize,
    /// Values past their bound.
    pub past: usize,
    /// The largest |change| and its group's item.
    pub largest: (String, EntryChange),
    /// The largest |relative change| and its group's item.
    pub largest_rel: (String, EntryChange),
    /// The largest |change| over its bound and its group's item.
    pub worst: (String, EntryChange),
}

/// The [`Summary`] of `groups` (at least one).
pub fn summary<'g>(groups: impl IntoIterator<Item = &'g GroupChange>) -> Option<Summary> {
    let gs: Vec<&GroupChange> = groups.into_iter().collect();
    let first = gs.first()?;
    let pick = |get: fn(&GroupChange) -> &EntryChange, key: fn(&EntryChange) -> f64| {
        let g = gs.iter().fold(*first, |a, g| if key(get(g)) > key(get(a)) { g } else { a });
        (g.item.clone(), get(g).clone())
    };
    Some(Summary {
        groups: gs.len(),
        entries: gs.iter().map(|g| g.entries).sum(),
        past: gs.iter().map(|g| g.past).sum(),
        largest: pick(|g| &g.largest, |e| e.change().abs()),
        largest_rel: pick(|g| &g.largest_rel, |e| e.rel().abs()),
        worst: pick(|g| &g.worst, |e| e.ratio()),
    })
}

#[cfg(test)]
mod tests;
