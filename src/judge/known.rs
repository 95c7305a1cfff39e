//! The file of known misses (spec/known-misses.toml) and its verdict on a run.
//!
//! A model that misses an accuracy gate is left out of the written library
//! and stands on the list of unmet figures; it must also fail CI unless it is
//! already known. The file names each known miss: the spec it was found with
//! (by the spec's `name`), the netlist kind, the item as the gate row names it
//! (an arc, or a pin's capacitance row), the gate, the measured figure, the run
//! that measured it and the reason. A run fails (exit code 3) when a gate row
//! judged on the models in memory (the select step's rows) misses and is not on
//! the file, when an item on the file for the run's spec now passes (it must
//! then leave the file), and when it misses again with a figure more than
//! [`FIGURE_TOLERANCE`] away from the recorded one, either way (it is not the
//! measured miss any more: the row must be updated with the new run). A whole
//! run also fails when a row of its spec
//! names an item it did not judge (a row that no longer names anything). The
//! file also lists the tests' listed misses (a planted fault not caught, a test
//! case that fails), which are printed with the list of unmet figures and never
//! judged here.

use crate::judge::gate::{Gate, GateRow};
use crate::judge::unmet::Unmet;
use crate::results::{Judged, JudgedRow};
use serde::{Deserialize, Serialize};
use std::collections::BTreeSet;

/// The file of known misses as the binary embeds it.
pub const KNOWN_MISSES: &str = include_str!("../../spec/known-misses.toml");

/// How far a known miss's figure in a run may lie from the figure its row
/// records (absolute, in the gate's measure: a fraction for kit median,
/// unseen points and independent capacitance), either way, before the run
/// fails on it: the run-to-run spread measured, 0.00019, plus the rounding of
/// the recorded figures (written to 4 decimals: at most 0.00005), 0.00024,
/// rounded up. The spread: `eclat run --spec spec/ci.toml --cells C --kinds
/// plain --no-path --no-step-check --no-comparisons` with `--workers 1` and
/// with `--workers 2` at 72fb968, for C each of clkbuf_4, a2bb2o_1 and
/// dfxtp_1, gave the same figures to the last bit where the points fell into
/// the same ngspice sessions, and 0.071881 against 0.072071 for clkbuf_4
/// A->X's unseen points, where two workers cut its one arc's points into two
/// sessions (README, Known misses). It is not there to absorb a code change: a
/// change that moves a known miss's figure must update its row with the new
/// run.
pub const FIGURE_TOLERANCE: f64 = 0.00025;

/// One item the select step leaves out, known and accepted until it passes.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct KnownMiss {
    /// The spec it was found with (the spec's `name`).
    pub spec: String,
    /// Netlist kind.
    pub kind: String,
    /// The item as the gate row names it.
    pub item: String,
    /// The gate it misses.
    pub gate: Gate,
    /// The figure measured by `run` (the gate row's value, in the gate's
    /// measure: a fraction for kit median, unseen points and capacitance).
    pub error: f64,
    /// The run that measured it: command and commit.
    pub run: String,
    /// Why it misses, as far as known.
    pub reason: String,
}

/// A test's listed miss: a planted fault that is not caught or a test case
/// that fails. It does not fail CI; it stands on the list of unmet figures.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TestMiss {
    /// The test (file and case, e.g. `tests/planted_faults.rs d-...patch`).
    pub test: String,
    /// What it should have caught or met.
    pub item: String,
    /// The figure the run gave.
    pub figure: String,
    /// The run that gave it: command and commit.
    pub run: String,
    /// Why it stays a miss.
    pub reason: String,
}

/// The whole file.
#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct KnownFile {
    /// Known misses of the select step.
    #[serde(default)]
    pub miss: Vec<KnownMiss>,
    /// The tests' listed misses.
    #[serde(default)]
    pub test_miss: Vec<TestMiss>,
}

/// The gates whose misses leave an item out (the select step's).
fn leaves_out(g: Gate) -> bool {
    matches!(g, Gate::KitMedian | Gate::Unseen | Gate::IndependentCap)
}

impl KnownFile {
    /// Parses and checks the file: every text field given, figures finite,
    /// gates that leave an item out, no (spec, kind, gate, item) twice. Each
    /// error names the row.
    pub fn parse(text: &str) -> Result<KnownFile, String> {
        let f: KnownFile = toml::from_str(text).map_err(|e| format!("known misses: {e}"))?;
        let mut seen = BTreeSet::new();
        for (i, m) in f.miss.iter().enumerate() {
            let at = format!("known misses: miss {} ({} {} {} {})", i + 1, m.spec, m.kind, m.gate.name(), m.item);
            for (k, v) in [("spec", &m.spec), ("kind", &m.kind), ("item", &m.item), ("run", &m.run), ("reason", &m.reason)] {
                if v.trim().is_empty() {
                    return Err(format!("{at}: {k} is empty"));
                }
            }
            if !leaves_out(m.gate) {
                return Err(format!("{at}: gate {} leaves no item out of a library (a miss of it fails the run)", m.gate.name()));
            }
            if !m.error.is_finite() {
                return Err(format!("{at}: error {} is not a finite figure", m.error));
            }
            if !seen.insert((m.spec.clone(), m.kind.clone(), m.gate, m.item.clone())) {
                return Err(format!("{at}: given twice"));
            }
        }
        for (i, t) in f.test_miss.iter().enumerate() {
            for (k, v) in [("test", &t.test), ("item", &t.item), ("figure", &t.figure), ("run", &t.run), ("reason", &t.reason)] {
                if v.trim().is_empty() {
                    return Err(format!("known misses: test_miss {} ({}): {k} is empty", i + 1, t.test));
                }
            }
        }
        Ok(f)
    }

    /// The embedded file.
    pub fn embedded() -> Result<KnownFile, String> {
        KnownFile::parse(KNOWN_MISSES)
    }
}

/// What became of one known miss in a run.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case", tag = "status")]
pub enum Outcome {
    /// It missed again with the recorded figure (within
    /// [`FIGURE_TOLERANCE`]): this run's figure and detail.
    Missed {
        /// This run's figure.
        value: f64,
        /// This run's limit.
        limit: f64,
        /// This run's detail.
        detail: String,
    },
    /// It missed again, but with a figure more than [`FIGURE_TOLERANCE`]
    /// away from the recorded one (worse or better): it is not the measured
    /// miss any more (fails the run until its row is updated).
    Moved {
        /// This run's figure.
        value: f64,
        /// This run's limit.
        limit: f64,
        /// This run's detail.
        detail: String,
    },
    /// It passed: it must leave the file (fails the run).
    NowPasses {
        /// This run's figure.
        value: f64,
        /// This run's limit.
        limit: f64,
    },
    /// The run judged no such row (a partial run, or a row that names
    /// nothing: the latter fails a whole run).
    NotJudged,
}

/// One known miss of the run's spec and what became of it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Listed {
    /// The file's row.
    pub known: KnownMiss,
    /// This run's outcome.
    pub outcome: Outcome,
}

/// The verdict of the file on a run.
#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
pub struct KnownVerdict {
    /// The run's spec name.
    pub spec: String,
    /// True when the run was partial (a known row it did not judge is then
    /// no failure).
    pub partial: bool,
    /// Every row of the file for the run's spec, with this run's outcome.
    pub listed: Vec<Listed>,
    /// Select-step misses that are not on the file.
    pub new_misses: Vec<GateRow>,
}

impl KnownVerdict {
    /// The reasons the run fails, one line each: new misses, known misses
    /// that now pass, known misses whose figure moved past
    /// [`FIGURE_TOLERANCE`], and (in a whole run) rows that name nothing
    /// judged.
    /// Empty when the file and the run agree.
    pub fn failures(&self) -> Vec<String> {
        let mut v: Vec<String> = self
            .new_misses
            .iter()
            .map(|r| format!("NEW MISS (not on spec/known-misses.toml): {}", r.line()))
            .collect();
        for l in &self.listed {
            let k = &l.known;
            match &l.outcome {
                Outcome::Missed { .. } => {}
                Outcome::Moved { value, limit, .. } => v.push(format!(
                    "KNOWN MISS MOVED (misses again, {} than recorded by more than the tolerance {FIGURE_TOLERANCE}: update its row in spec/known-misses.toml with this run): {} {} {} {}: recorded {:.6}, this run {value:.6} (limit {limit})",
                    if *value > k.error { "worse" } else { "better" },
                    k.gate.name(),
                    k.kind,
                    k.item,
                    k.spec,
                    k.error
                )),
                Outcome::NowPasses { value, limit } => v.push(format!(
                    "KNOWN MISS NOW PASSES (remove it from spec/known-misses.toml): {} {} {} {}: {value:.4} (limit {limit})",
                    k.gate.name(),
                    k.kind,
                    k.item,
                    k.spec
                )),
                Outcome::NotJudged if !self.partial => v.push(format!(
                    "KNOWN MISS NOT JUDGED by this whole run (the row names no item the run judged; remove or correct it): {} {} {} {}",
                    k.gate.name(),
                    k.kind,
                    k.item,
                    k.spec
                )),
                Outcome::NotJudged => {}
            }
        }
        v
    }
}

/// The file's verdict on a run of spec `spec` whose gate rows are `rows`:
/// each select-step row that misses must be on the file (same spec, kind,
/// gate and item), and each row of the file for this spec must miss again
/// with its recorded figure, within [`FIGURE_TOLERANCE`] either way. `partial`
/// says whether the run left out cells or kinds.
pub fn judge(file: &KnownFile, spec: &str, rows: &[JudgedRow], partial: bool) -> KnownVerdict {
    let select: Vec<&GateRow> = rows.iter().filter(|r| r.judged == Judged::Select && leaves_out(r.row.gate)).map(|r| &r.row).collect();
    let mine: Vec<&KnownMiss> = file.miss.iter().filter(|m| m.spec == spec).collect();
    let same = |m: &KnownMiss, r: &GateRow| m.kind == r.kind && m.gate == r.gate && m.item == r.item;
    let new_misses = select.iter().filter(|r| !r.pass && !mine.iter().any(|m| same(m, r))).map(|r| (*r).clone()).collect();
    let listed = mine
        .iter()
        .map(|m| {
            let outcome = match select.iter().find(|r| same(m, r)) {
                None => Outcome::NotJudged,
                Some(r) if r.pass => Outcome::NowPasses { value: r.value, limit: r.limit },
                Some(r) if (r.value - m.error).abs() > FIGURE_TOLERANCE => Outcome::Moved { value: r.value, limit: r.limit, detail: r.detail.clone() },
                Some(r) => Outcome::Missed { value: r.value, limit: r.limit, detail: r.detail.clone() },
            };
            Listed { known: (*m).clone(), outcome }
        })
        .collect();
    KnownVerdict { spec: spec.to_string(), partial, listed, new_misses }
}

/// How the list of unmet figures names a row's item: the item, its netlist
/// kind and spec, and the gate.
fn item_name(item: &str, kind: &str, spec: &str, gate: Gate) -> String {
    format!("{item} ({kind} netlist, spec {spec}): {}", gate.name())
}

/// What the file records of a known miss: its figure, run and reason.
fn recorded(k: &KnownMiss) -> String {
    format!("recorded {:.4} by {}; {}", k.error, k.run, k.reason)
}

/// Rows for the list of unmet figures: each known miss of the run's spec with
/// this run's figure beside the file's (a moved one says so), each new miss,
/// and each of the tests' listed misses.
pub fn unmet_rows(v: &KnownVerdict, file: &KnownFile) -> Vec<Unmet> {
    let mut out = Vec::new();
    for l in &v.listed {
        let k = &l.known;
        let item = item_name(&k.item, &k.kind, &k.spec, k.gate);
        let rec = recorded(k);
        let (what, why) = match &l.outcome {
            Outcome::Missed { value, limit, detail } => {
                ("known miss", format!("this run {value:.4} > limit {limit} ({detail}); {rec}"))
            }
            Outcome::Moved { value, limit, detail } => (
                "known miss moved",
                format!(
                    "this run {value:.4} > limit {limit} ({detail}), {:+.4} from the recorded figure, past the tolerance {FIGURE_TOLERANCE}: update its row in spec/known-misses.toml (the run fails until then); {rec}",
                    value - k.error
                ),
            ),
            Outcome::NowPasses { value, limit } => (
                "known miss now passes",
                format!("this run {value:.4} <= limit {limit}: remove it from spec/known-misses.toml (the run fails until then); {rec}"),
            ),
            Outcome::NotJudged => ("known miss not judged", format!("this run judged no such row; {rec}")),
        };
        out.push(Unmet { what: what.into(), item, why });
    }
    for r in &v.new_misses {
        out.push(Unmet {
            what: "new miss".into(),
            item: item_name(&r.item, &r.kind, &v.spec, r.gate),
            why: format!("this run {:.4} > limit {} ({}); not on spec/known-misses.toml: the run fails", r.value, r.limit, r.detail),
        });
    }
    out.extend(test_rows(file));
    out
}

/// The tests' listed misses as rows of the list of unmet figures.
pub fn test_rows(file: &KnownFile) -> Vec<Unmet> {
    file.test_miss
        .iter()
        .map(|t| Unmet {
            what: "listed test miss".into(),
            item: format!("{}: {}", t.test, t.item),
            why: format!("{} by {}; {}", t.figure, t.run, t.reason),
        })
        .collect()
}

/// The file's select-step rows as rows of the list of unmet figures, with
/// the figures the file records (for the list printed without a run).
pub fn file_rows(file: &KnownFile) -> Vec<Unmet> {
    let mut out: Vec<Unmet> = file
        .miss
        .iter()
        .map(|k| Unmet {
            what: "known miss".into(),
            item: item_name(&k.item, &k.kind, &k.spec, k.gate),
            why: recorded(k),
        })
        .collect();
    out.extend(test_rows(file));
    out
}

#[cfg(test)]
mod tests;

#[cfg(test)]
mod ci_kinds_tests;
