//! The step check: the values of a run's ngspice sessions at their step rule
//! against the same sessions run again with the rule's fraction and floor
//! divided (spec `[sample.step_check]`). Every value is held to a bound of a
//! relative and an absolute part; the values are grouped (a table of one arc at
//! one side state, a pin's capacitances, an arc's direct runs at unseen
//! points), and each group gives one gate row. Pure functions on plain data: a
//! value, point, run or pin that the two sides do not both hold, or a value
//! that is not a number, is an error naming it, never a pass.
//!
//! The steps the finer sessions ran at are checked too ([`check_char_steps`],
//! [`check_cap_steps`], [`check_direct_steps`]), from the steps their records
//! give, against the run's own step rule divided: a check whose sessions ran
//! at another step compares nothing the README claims, and is an error.

use crate::judge::gate::{Gate, GateRow};
use crate::model::{ArcId, ArcRun, Edge, PinCap, SideState, StepUsed, TableKind};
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

/// How far above the rule's step a characterization point's kept run may lie:
/// a deck keeps a run while the rule's step is at least 0.99 of the step it
/// ran with, and the run's own check allows 1.0101 times the rule's step
/// (`sim::characterize`, the step rule's check).
pub const RULE_SLACK: f64 = 1.0101;

/// The least share of the rule's floor a characterization point's step can
/// take: a deck floors every step it chooses at the floor, and a repeat runs
/// at 0.9 of the step chosen.
pub const FLOOR_SHARE: f64 = 0.9;

/// Relative tolerance of a step against the step it must be (the records
/// print six or seven digits).
pub const STEP_TOL: f64 = 1e-5;

/// A characterization step rule as the run's own spec gives it, and the step
/// check's divisor: the finer sessions must run with the fraction and the
/// floor divided by `divide` (what `Spec::divided_steps` gives them).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DividedRule {
    /// The fraction of the fastest edge counted (sample.max_step_fraction).
    pub fraction: f64,
    /// The floor, ns (sample.min_max_step_ns).
    pub floor_ns: f64,
    /// The divisor (sample.step_check.divide).
    pub divide: u32,
}

impl DividedRule {
    /// The divided rule's step (ns) at a point whose fastest edge counted is
    /// `fastest` ns: max(fraction x fastest, floor) / divide.
    pub fn step_at(&self, fastest: f64) -> f64 {
        (self.fraction * fastest).max(self.floor_ns) / self.divide as f64
    }
}

/// What the finer sessions' steps showed (see [`check_char_steps`]).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CharSteps {
    /// Characterization points checked.
    pub points: usize,
    /// The largest step over the divided rule's step at its point (at most
    /// [`RULE_SLACK`]).
    pub worst: f64,
    /// The least and the largest finer step over the run's own step at the
    /// same point (reported: a deck chooses its step from the point run before
    /// it, so that this ratio is not fixed).
    pub ratio: (f64, f64),
}

/// A step and its fastest edge must be positive numbers; `at` names the
/// point and `side` the session.
fn check_step_value(at: &str, side: &str, s: &StepUsed) -> Result<(), String> {
    if !(s.step_ns > 0.0 && s.step_ns.is_finite() && s.fastest_ns > 0.0 && s.fastest_ns.is_finite()) {
        return Err(format!("{at}: step {} ns, fastest edge {} ns {side}: not a positive number", s.step_ns, s.fastest_ns));
    }
    Ok(())
}

/// The step of each point of `run`, one a point: a run that does not give
/// one for each of its points is an error (`side` names the session).
fn run_steps<'r>(run: &'r ArcRun, side: &str) -> Result<&'r [StepUsed], String> {
    if run.steps.len() != run.points.len() {
        return Err(format!("{} side {}: {} steps for {} points {side}", run.arc, side_text(&run.side), run.steps.len(), run.points.len()));
    }
    Ok(&run.steps)
}

/// The finer step's characterization runs against the run's step rule
/// divided: the kept run of every point of every run in `fine` must have
/// taken a maximum step of at most [`RULE_SLACK`] x `rule`'s step at its
/// fastest edge ([`DividedRule::step_at`]) and at least [`FLOOR_SHARE`] x
/// the floor over the divisor; the run at the rule's step of the same arc,
/// side state and point (in `base`) gives the ratio reported. A run or point
/// on one side only, a step missing, or a step or edge that is not a positive
/// number is an error, as is a step off those bounds, naming the run and the
/// point.
pub fn check_char_steps(base: &[ArcRun], fine: &[ArcRun], rule: DividedRule) -> Result<CharSteps, String> {
    let d = rule.divide as f64;
    let mut out = CharSteps { points: 0, worst: 0.0, ratio: (f64::INFINITY, 0.0) };
    for f in fine {
        let name = format!("{} side {}", f.arc, side_text(&f.side));
        let b = only_at(base, |x| x.arc == f.arc && x.side == f.side, &name, "at the rule's step")?;
        let (fs, bs) = (run_steps(f, "at the finer step")?, run_steps(b, "at the rule's step")?);
        for (p, s) in f.points.iter().zip(fs) {
            let at = format!("{name} point ({} ns, {} pF)", p.slew, p.load);
            let k = b.points.iter().position(|q| q.slew == p.slew && q.load == p.load).ok_or_else(|| format!("{at}: none at the rule's step"))?;
            check_step_value(&at, "at the finer step", s)?;
            check_step_value(&at, "at the rule's step", &bs[k])?;
            let want = rule.step_at(s.fastest_ns);
            let low = FLOOR_SHARE * rule.floor_ns / d;
            if s.step_ns > RULE_SLACK * want || s.step_ns < low * (1.0 - STEP_TOL) {
                let ps = |x: f64| format!("{:.6} ps", x * 1e3);
                return Err(format!(
                    "{at}: the step check's run took a maximum step of {}; the run's step rule over {} gives max({} x {}, {}) / {} = {} there (the step must lie from {} to {RULE_SLACK} x that): the check's session did not run at the divided step",
                    ps(s.step_ns),
                    rule.divide,
                    rule.fraction,
                    ps(s.fastest_ns),
                    ps(rule.floor_ns),
                    rule.divide,
                    ps(want),
                    ps(low)
                ));
            }
            out.points += 1;
            out.worst = out.worst.max(s.step_ns / want);
            let r = s.step_ns / bs[k].step_ns;
            out.ratio = (out.ratio.0.min(r), out.ratio.1.max(r));
        }
    }
    if out.points == 0 {
        return Err("the step check's characterization runs hold no point".into());
    }
    Ok(out)
}

/// One fixed step at the finer step (`fine`, ns) against the same session's
/// at the rule's step (`base`, ns): the finer must be the rule's over
/// `divide`, within [`STEP_TOL`]. A step that is not a positive number is an
/// error, as is one off that, naming `what`. Returns fine x divide / base.
pub fn check_fixed_step(what: &str, base: f64, fine: f64, divide: u32) -> Result<f64, String> {
    if !(base > 0.0 && base.is_finite() && fine > 0.0 && fine.is_finite()) {
        return Err(format!("{what}: fixed step {base} ns at the rule's step, {fine} ns at the finer step: not a positive number"));
    }
    let ratio = fine * divide as f64 / base;
    if (ratio - 1.0).abs() > STEP_TOL {
        return Err(format!(
            "{what}: the step check's session ran with a fixed step of {:.6} ps, the run's with {:.6} ps: not the run's over {divide} ({:.6} ps): the check's session did not run at the divided step",
            fine * 1e3,
            base * 1e3,
            base / divide as f64 * 1e3
        ));
    }
    Ok(ratio)
}

/// The capacitance sessions' fixed steps (ns, by cell) at the finer step
/// against the run's ([`check_fixed_step`]); a cell on one side only is an
/// error. Returns the sessions checked.
pub fn check_cap_steps(base: &BTreeMap<String, f64>, fine: &BTreeMap<String, f64>, divide: u32) -> Result<usize, String> {
    if base.keys().ne(fine.keys()) {
        return Err(format!("capacitance sessions of {:?} at the rule's step, of {:?} at the finer step", base.keys().collect::<Vec<_>>(), fine.keys().collect::<Vec<_>>()));
    }
    for (cell, b) in base {
        check_fixed_step(&format!("{cell} capacitance session"), *b, fine[cell], divide)?;
    }
    Ok(base.len())
}

/// The direct runs' fixed steps at the finer step against the run's: each
/// record at the finer step against the record of the same arc, side state,
/// point, input edge and output level at the rule's step
/// ([`check_fixed_step`]); a record on one side only is an error. Returns the
/// records checked.
pub fn check_direct_steps(base: &BTreeMap<ArcId, Vec<VerifyPoint>>, fine: &BTreeMap<ArcId, Vec<VerifyPoint>>, divide: u32) -> Result<usize, String> {
    let mut n = 0;
    for (a, fs) in fine {
        let bs = base.get(a).ok_or_else(|| format!("{a}: direct runs at the finer step only"))?;
        for f in fs {
            let key = direct_key(f);
            let b = only_at(bs, |x| direct_key(x) == key, &format!("{a} {key}"), "at the rule's step")?;
            check_fixed_step(&format!("{a} direct run {key}"), b.step, f.step, divide)?;
            n += 1;
        }
    }
    if n == 0 {
        return Err("the step check's direct runs hold no record".into());
    }
    Ok(n)
}

#[cfg(test)]
mod tests;
