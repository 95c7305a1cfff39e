//! The accuracy gates and their verdicts, as pure functions over plain data:
//! kit median, unseen points, timed path and SDF arrival. The same functions
//! judge the models in memory (to choose what is written) and the models read
//! back from the written Liberty (the gate CI runs).

use crate::model::{ArcModel, Edge, PinCap, TableKind};
use crate::judge::axis::point_text;
use crate::judge::stats::{greatest, rel_err};
use serde::{Deserialize, Serialize};

/// The gates.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Gate {
    /// Per arc and table, median |error| against the kit's shipped tables.
    KitMedian,
    /// Per arc, worst |error| of the written model at points the fit never saw.
    #[serde(rename = "unseen_points")]
    Unseen,
    /// Whole-path arrival, OpenSTA with Eclat's Liberty against ngspice.
    TimedPath,
    /// OpenSTA arrival with Eclat's SDF against ngspice.
    SdfArrival,
    /// A pin's written capacitance against an independent ngspice run.
    #[serde(rename = "independent_capacitance")]
    IndependentCap,
    /// The unseen-points comparison catches a planted change of a written arc.
    Tightness,
    /// Characterization tables and pin capacitances move by no more than their
    /// bound when the step rule is made finer.
    StepConvergence,
    /// The direct runs at unseen points move by no more than their bound when
    /// their step is made finer.
    StepConvergenceDirect,
}

impl Gate {
    /// Short name used in reports and by the fault tests.
    pub fn name(self) -> &'static str {
        match self {
            Gate::KitMedian => "kit_median",
            Gate::Unseen => "unseen_points",
            Gate::TimedPath => "timed_path",
            Gate::SdfArrival => "sdf_arrival",
            Gate::IndependentCap => "independent_capacitance",
            Gate::Tightness => "tightness",
            Gate::StepConvergence => "step_convergence",
            Gate::StepConvergenceDirect => "step_convergence_direct",
        }
    }
}

/// One judged item.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct GateRow {
    /// Which gate.
    pub gate: Gate,
    /// Netlist kind ("extracted", "plain") or "path".
    pub kind: String,
    /// The item judged (an arc, a pin capacitance, a path edge).
    pub item: String,
    /// The figure judged: a fraction for kit median (the worst table's
    /// median), unseen points and timed path; ns for SDF arrival.
    pub value: f64,
    /// The limit the figure is held to, in the same measure; for unseen points
    /// the relative part (the absolute floor is in `detail`).
    pub limit: f64,
    /// Verdict.
    pub pass: bool,
    /// What else a reader needs: per-table figures, the worst point.
    pub detail: String,
}

impl GateRow {
    /// One line for logs and reports.
    pub fn line(&self) -> String {
        format!(
            "{} {} {} {}: {:.4} (limit {}) {}",
            if self.pass { "PASS" } else { "MISS" },
            self.gate.name(),
            self.kind,
            self.item,
            self.value,
            self.limit,
            self.detail
        )
    }
}

/// The limits a gate run needs, from the specification.
#[derive(Debug, Clone, Copy)]
pub struct UnseenLimit {
    /// Relative part.
    pub rel: f64,
    /// Absolute floor, ns.
    pub abs_ns: f64,
}

/// Kit median of one arc, as the specification words it ("per arc, median
/// |error| against the kit's shipped timing tables"), held table by table:
/// every entry of each of the arc's tables (cell_rise, cell_fall,
/// rise_transition, fall_transition: the tables
/// [`crate::judge::kit_compare::arc_kit_compare`] compares) at the model's own
/// grid points against the kit table of the same kind looked up there. Each
/// table's median |error| must be within `limit`, and the arc's timing_sense
/// must equal the kit's; the arc passes only when every table does and the
/// sense agrees. The figure is the greatest of the tables' medians, so a table
/// that misses gives a figure past its limit. The detail names the tables past
/// the limit, gives each table's median (unsigned and signed) and the median
/// over all entries of the tables together (reported beside them, not judged).
pub fn kit_median_arc(kind: &str, model: &ArcModel, kit: &ArcModel, limit: f64) -> Result<GateRow, String> {
    let c = crate::judge::kit_compare::arc_kit_compare(model, kit)?;
    let medians: Vec<f64> = c.tables.iter().map(|t| t.unsigned).collect();
    let (_, worst) = greatest(&medians).ok_or_else(|| format!("{}: no table median against the kit", model.arc))?;
    let past: Vec<&str> = c.tables.iter().filter(|t| t.unsigned > limit).map(|t| t.table.liberty_name()).collect();
    let per: Vec<String> = c
        .tables
        .iter()
        .map(|t| format!("{} {:.1}% (signed {:+.1}%)", t.table.liberty_name(), 100.0 * t.unsigned, 100.0 * t.signed))
        .collect();
    let sense_ok = model.timing_sense == kit.timing_sense;
    let mut detail = format!("{}; all entries {:.1}% (signed {:+.1}%)", per.join(", "), 100.0 * c.unsigned, 100.0 * c.signed);
    if !past.is_empty() {
        detail = format!("past the limit: {}; {detail}", past.join(", "));
    }
    if !sense_ok {
        detail = format!(
            "timing_sense {} but the kit has {}; {detail}",
            model.timing_sense.liberty_name(),
            kit.timing_sense.liberty_name()
        );
    }
    Ok(GateRow {
        gate: Gate::KitMedian,
        kind: kind.to_string(),
        item: model.arc.to_string(),
        value: worst,
        limit,
        pass: sense_ok && worst <= limit,
        detail,
    })
}

/// A pin's capacitance against an independent ngspice run (another deck and
/// method than characterization): the figure is the greater of the rise and fall
/// |relative error|.
pub fn independent_cap(kind: &str, model: &PinCap, measured: &PinCap, limit: f64) -> Result<GateRow, String> {
    let er = rel_err(model.rise, measured.rise);
    let ef = rel_err(model.fall, measured.fall);
    if !er.is_finite() || !ef.is_finite() || measured.rise <= 0.0 || measured.fall <= 0.0 {
        return Err(format!("{} {} capacitance: independent run not usable", model.cell, model.pin));
    }
    let (_, worst) = greatest(&[er.abs(), ef.abs()]).unwrap();
    Ok(GateRow {
        gate: Gate::IndependentCap,
        kind: kind.to_string(),
        item: format!("{} {} capacitance", model.cell, model.pin),
        value: worst,
        limit,
        pass: worst <= limit,
        detail: format!(
            "rise_capacitance {:.6} pF vs {:.6} ({:+.1}%), fall_capacitance {:.6} vs {:.6} ({:+.1}%)",
            model.rise, measured.rise, 100.0 * er, model.fall, measured.fall, 100.0 * ef
        ),
    })
}

/// Tightness: a written arc changed as a planted fault would change it must
/// miss the unseen-points gate (its worst relative error past `limit`), unless
/// `excused` (min for max where the side states differ by less than the
/// tolerance). The figure is the changed model's worst relative error. A worst
/// error that is not a number is never caught, and one that is not finite is
/// never excused: such a row fails.
pub fn tightness(kind: &str, arc: &str, change: &str, worst: f64, limit: f64, excused: bool) -> GateRow {
    let caught = worst > limit;
    let garbled = !worst.is_finite();
    GateRow {
        gate: Gate::Tightness,
        kind: kind.to_string(),
        item: format!("{arc}: {change}"),
        value: worst,
        limit,
        pass: caught || (excused && !garbled),
        detail: if caught {
            "caught by the unseen-points comparison".into()
        } else if garbled {
            "NOT caught: the changed model's worst error is not a finite number".into()
        } else if excused {
            "not caught; the side states differ by less than the tolerance".into()
        } else {
            "NOT caught: the comparison with direct runs is not tight enough for this change".into()
        },
    }
}

/// A direct ngspice measurement at an unseen point, already reduced to the
/// value the model's table of `table` predicts (the worst over side states).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct UnseenValue {
    /// Input transition, ns.
    pub slew: f64,
    /// Output load, pF.
    pub load: f64,
    /// The model table that predicts it.
    pub table: TableKind,
    /// The measured value, ns.
    pub measured: f64,
}

/// Unseen points of one arc: every measured value against the model's table
/// looked up at its point; the arc passes when each |model - measured| is at most
/// max(rel * measured, abs). The figure is the worst relative error.
pub fn unseen_arc(kind: &str, model: &ArcModel, values: &[UnseenValue], lim: UnseenLimit) -> Result<GateRow, String> {
    if values.is_empty() {
        return Err(format!("{}: no unseen points", model.arc));
    }
    let mut pass = true;
    let mut worst_rel = 0.0f64;
    let mut worst_txt = String::new();
    let mut worst_ratio = -1.0f64;
    for v in values {
        let t = model
            .tables
            .get(&v.table)
            .ok_or_else(|| format!("{}: model has no {}", model.arc, v.table.liberty_name()))?;
        let m = t.lookup(v.slew, v.load);
        if !m.is_finite() || !v.measured.is_finite() || v.measured <= 0.0 {
            return Err(format!(
                "{} {} at {}: model {m} or measured {} not usable",
                model.arc,
                v.table.liberty_name(),
                point_text(v.slew, v.load, &t.index_1, &t.index_2),
                v.measured
            ));
        }
        let err = m - v.measured;
        let allowed = (lim.rel * v.measured).max(lim.abs_ns);
        if err.abs() > allowed {
            pass = false;
        }
        let rel = (err / v.measured).abs();
        worst_rel = worst_rel.max(rel);
        let ratio = err.abs() / allowed;
        if ratio > worst_ratio {
            worst_ratio = ratio;
            worst_txt = format!(
                "worst {} at {}: model {:.5} ns, ngspice {:.5} ns, error {:+.2}% ({:+.2} ps)",
                v.table.liberty_name(),
                point_text(v.slew, v.load, &t.index_1, &t.index_2),
                m,
                v.measured,
                100.0 * err / v.measured,
                1000.0 * err
            );
        }
    }
    Ok(GateRow {
        gate: Gate::Unseen,
        kind: kind.to_string(),
        item: model.arc.to_string(),
        value: worst_rel,
        limit: lim.rel,
        pass,
        detail: format!("{worst_txt}; allowed max({}%, {} ps)", 100.0 * lim.rel, 1000.0 * lim.abs_ns),
    })
}

/// Timed path: |OpenSTA - ngspice| / ngspice of the whole data-path arrival at
/// capture D for one edge and one path_delay kind.
pub fn timed_path(item: &str, sta: f64, spice: f64, limit: f64) -> Result<GateRow, String> {
    let e = rel_err(sta, spice);
    if !e.is_finite() || spice <= 0.0 {
        return Err(format!("timed path {item}: ngspice arrival {spice} not usable"));
    }
    Ok(GateRow {
        gate: Gate::TimedPath,
        kind: "path".into(),
        item: item.to_string(),
        value: e.abs(),
        limit,
        pass: e.abs() <= limit,
        detail: format!("OpenSTA {sta:.4} ns, ngspice {spice:.4} ns, error {:+.2}%", 100.0 * e),
    })
}

/// SDF arrival: |OpenSTA with the SDF - ngspice| in ns at capture D for one edge.
pub fn sdf_arrival(item: &str, sta: f64, spice: f64, limit_ns: f64) -> Result<GateRow, String> {
    if !sta.is_finite() || !spice.is_finite() {
        return Err(format!("sdf arrival {item}: value not finite"));
    }
    let d = (sta - spice).abs();
    Ok(GateRow {
        gate: Gate::SdfArrival,
        kind: "path".into(),
        item: item.to_string(),
        value: d,
        limit: limit_ns,
        pass: d <= limit_ns,
        detail: format!("OpenSTA {sta:.5} ns, ngspice {spice:.5} ns, difference {:.3} ps", 1000.0 * d),
    })
}

/// SDF arrival at capture D `at` over its two edges: one row per edge, rise
/// then fall, each from [`sdf_arrival`] on the OpenSTA arrival in `sta` and
/// the ngspice arrival in `spice` of that edge (ns). Each list must hold each
/// edge exactly once; an edge missing or given twice in either is an error.
pub fn sdf_arrival_edges(at: &str, sta: &[(Edge, f64)], spice: &[(Edge, f64)], limit_ns: f64) -> Result<Vec<GateRow>, String> {
    let mut rows = Vec::new();
    for e in [Edge::Rise, Edge::Fall] {
        let st = one_edge("OpenSTA", at, sta, e)?;
        let sp = one_edge("ngspice", at, spice, e)?;
        rows.push(sdf_arrival(&format!("{} at {at}", e.word()), st, sp, limit_ns)?);
    }
    Ok(rows)
}

/// The value of edge `e` in `list`: an error when it is missing or given twice.
fn one_edge(source: &str, at: &str, list: &[(Edge, f64)], e: Edge) -> Result<f64, String> {
    let found: Vec<f64> = list.iter().filter(|x| x.0 == e).map(|x| x.1).collect();
    match found[..] {
        [v] => Ok(v),
        [] => Err(format!("sdf arrival at {at}: no {source} arrival for {}", e.word())),
        _ => Err(format!("sdf arrival at {at}: {} {source} arrivals for {}", found.len(), e.word())),
    }
}

/// All rows pass; otherwise an error listing the misses.
pub fn verdict(rows: &[GateRow]) -> Result<(), String> {
    let misses: Vec<String> = rows.iter().filter(|r| !r.pass).map(|r| r.line()).collect();
    if misses.is_empty() { Ok(()) } else { Err(misses.join("\n")) }
}

#[cfg(test)]
mod tests;
