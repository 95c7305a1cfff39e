//! Direct ngspice runs at unseen points, reduced to the values a model's tables
//! predict, and the tightness table: whether the unseen-points comparison would
//! catch a factor of 2, a swapped edge, a wrong timing sense and min for max.

use crate::judge::gate::{self, UnseenLimit, UnseenValue};
use crate::model::{ArcModel, Edge, SideState, TableKind, TimingSense, TimingType};
use crate::sim::verify::VerifyPoint;

fn delay_kind(e: Edge) -> TableKind {
    match e {
        Edge::Rise => TableKind::CellRise,
        Edge::Fall => TableKind::CellFall,
    }
}

fn transition_kind(e: Edge) -> TableKind {
    match e {
        Edge::Rise => TableKind::RiseTransition,
        Edge::Fall => TableKind::FallTransition,
    }
}

/// Reduces direct runs to the values the model predicts, point by point.
///
/// A unate arc: after an input edge the model predicts the output edge its
/// timing_sense gives; the measured value is the first output crossing in that
/// direction after the input edge, at each side state, and the greatest over side
/// states (the written tables hold the worst). With a wrong sense that crossing is
/// the one after the input returns, far from the model's delay.
///
/// A rising_edge (clock) arc: for each output direction the measured value is the
/// nearest crossing in that direction after any of the point's clock rises (one
/// clock rise moves Q up, another moves it down).
///
/// Each value is looked up at the pin slew of the run it comes from
/// ([`VerifyPoint::pin_slew`]: measured at the pin with a gate-shaped input,
/// the point's slew with a ramp), not at the point's slew: for the greatest
/// over side states, the run that gives the greatest.
pub fn unseen_values(model: &ArcModel, vps: &[VerifyPoint]) -> Result<Vec<UnseenValue>, String> {
    let points = points_met(vps);
    if points.is_empty() {
        return Err(format!("{}: no direct runs at unseen points", model.arc));
    }
    let sides = side_states(vps);
    let mut out = Vec::new();
    for (s, l) in points {
        let here: Vec<&VerifyPoint> = vps.iter().filter(|v| v.slew == s && v.load == l).collect();
        match model.timing_type {
            TimingType::Combinational => {
                for input in [Edge::Rise, Edge::Fall] {
                    let (o, runs) = side_runs(model, s, l, input, &here, &sides)?;
                    let d = runs.iter().map(|x| x.0).fold(f64::NEG_INFINITY, f64::max);
                    let t = runs.iter().map(|x| x.1).fold(f64::NEG_INFINITY, f64::max);
                    out.push(UnseenValue { slew: slew_of(&runs, |x| x.0, d), load: l, table: delay_kind(o), measured: d });
                    out.push(UnseenValue { slew: slew_of(&runs, |x| x.1, t), load: l, table: transition_kind(o), measured: t });
                }
            }
            TimingType::RisingEdge => {
                for o in [Edge::Rise, Edge::Fall] {
                    let best = clock_crossings(model, s, l, o, &here)?
                        .into_iter()
                        .fold(None::<(f64, f64, f64)>, |acc, x| match acc {
                            Some(a) if a.0 <= x.0 => Some(a),
                            _ => Some(x),
                        })
                        .ok_or_else(|| format!("{} at ({s}, {l}): no Q {} after a clock rise", model.arc, o.word()))?;
                    out.push(UnseenValue { slew: best.2, load: l, table: delay_kind(o), measured: best.0 });
                    out.push(UnseenValue { slew: best.2, load: l, table: transition_kind(o), measured: best.1 });
                }
            }
        }
    }
    Ok(out)
}

/// The pin slew of the first run whose value (`key`) is `value`: the run a
/// greatest (or least) over side states came from.
fn slew_of(runs: &[(f64, f64, f64)], key: impl Fn(&(f64, f64, f64)) -> f64, value: f64) -> f64 {
    runs.iter().find(|x| key(x) == value).map(|x| x.2).unwrap_or(f64::NAN)
}

/// The (slew, load) points of the runs, each once, in the order met.
fn points_met(vps: &[VerifyPoint]) -> Vec<(f64, f64)> {
    let mut points: Vec<(f64, f64)> = Vec::new();
    for v in vps {
        if !points.iter().any(|&(s, l)| s == v.slew && l == v.load) {
            points.push((v.slew, v.load));
        }
    }
    points
}

/// The side states of the runs, each once, in the order met.
fn side_states(vps: &[VerifyPoint]) -> Vec<&SideState> {
    let mut sides: Vec<&SideState> = Vec::new();
    for v in vps {
        if !sides.contains(&&v.side) {
            sides.push(&v.side);
        }
    }
    sides
}

/// For a unate arc at one point and input edge: the output edge the model's
/// timing_sense predicts and its crossing (delay, transition, the run's pin
/// slew) at each side state, in the order of `sides`. Every side state of the arc must have
/// exactly one run there, holding that crossing with finite values; anything
/// else is an error naming the point and side state.
#[allow(clippy::type_complexity)]
fn side_runs(
    model: &ArcModel,
    s: f64,
    l: f64,
    input: Edge,
    here: &[&VerifyPoint],
    sides: &[&SideState],
) -> Result<(Edge, Vec<(f64, f64, f64)>), String> {
    let o = model
        .timing_sense
        .output_edge(input)
        .ok_or_else(|| format!("{}: combinational arc is not unate", model.arc))?;
    let mut out = Vec::new();
    for side in sides {
        let runs: Vec<&&VerifyPoint> = here.iter().filter(|v| v.input_edge == input && v.side == **side).collect();
        let at = format!("{} at ({s} ns, {l} pF), side {side:?}", model.arc);
        let [v] = runs[..] else {
            return Err(format!("{at}: {} runs with input {}, want 1", runs.len(), input.word()));
        };
        let (d, t) = v
            .out
            .get(&o)
            .copied()
            .flatten()
            .ok_or_else(|| format!("{at}: no output {} after input {}", o.word(), input.word()))?;
        if !d.is_finite() || !t.is_finite() {
            return Err(format!("{at}: output {} after input {}: delay {d}, transition {t}", o.word(), input.word()));
        }
        if !v.pin_slew.is_finite() || v.pin_slew <= 0.0 {
            return Err(format!("{at}: input {} pin slew {} not usable", input.word(), v.pin_slew));
        }
        out.push((d, t, v.pin_slew));
    }
    Ok((o, out))
}

/// For a clock arc at one point: every crossing of output edge `o` after a
/// clock rise, as (delay, transition, the run's pin slew). A run that does not cross in that
/// direction is passed over (one clock rise moves Q up, another down); a run
/// whose input edge is not a rise, or that does not say whether Q crossed, or
/// a crossing or pin slew not finite, is an error.
fn clock_crossings(model: &ArcModel, s: f64, l: f64, o: Edge, here: &[&VerifyPoint]) -> Result<Vec<(f64, f64, f64)>, String> {
    let mut out = Vec::new();
    for v in here {
        let at = format!("{} at ({s} ns, {l} pF)", model.arc);
        if v.input_edge != Edge::Rise {
            return Err(format!("{at}: a clock arc's run with input {}", v.input_edge.word()));
        }
        let x = v.out.get(&o).ok_or_else(|| format!("{at}: a run without Q {}", o.word()))?;
        if let Some((d, t)) = *x {
            if !d.is_finite() || !t.is_finite() || !v.pin_slew.is_finite() || v.pin_slew <= 0.0 {
                return Err(format!("{at}: Q {} after a clock rise: delay {d}, transition {t}, pin slew {}", o.word(), v.pin_slew));
            }
            out.push((d, t, v.pin_slew));
        }
    }
    Ok(out)
}

fn scaled(m: &ArcModel, f: f64) -> ArcModel {
    let mut m = m.clone();
    for t in m.tables.values_mut() {
        for row in t.values.iter_mut() {
            for v in row.iter_mut() {
                *v *= f;
            }
        }
    }
    m
}

/// `m` with its rise and fall tables swapped (cell_rise with cell_fall,
/// rise_transition with fall_transition): the tightness table's "rise and fall
/// swapped" change.
pub fn swapped(m: &ArcModel) -> ArcModel {
    let mut m = m.clone();
    let t = &mut m.tables;
    let (cr, cf) = (t[&TableKind::CellRise].clone(), t[&TableKind::CellFall].clone());
    let (rt, ft) = (t[&TableKind::RiseTransition].clone(), t[&TableKind::FallTransition].clone());
    t.insert(TableKind::CellRise, cf);
    t.insert(TableKind::CellFall, cr);
    t.insert(TableKind::RiseTransition, ft);
    t.insert(TableKind::FallTransition, rt);
    m
}

/// The greatest spread between side states among the direct runs at the
/// unseen points, relative to the greatest: (max - min) / max over the side
/// states of each (point, input edge, delay or transition), the greatest over
/// all of them. 0 for an arc with one side state and for a clock arc (no side
/// states). Every side state must have its run at every point and input edge,
/// holding the output crossing the model's timing_sense predicts, above 0: a
/// missing run or crossing is an error, never a smaller spread.
pub fn side_spread(model: &ArcModel, vps: &[VerifyPoint]) -> Result<f64, String> {
    let mut worst = 0.0f64;
    if model.timing_type != TimingType::Combinational {
        return Ok(worst);
    }
    let sides = side_states(vps);
    for (s, l) in points_met(vps) {
        let here: Vec<&VerifyPoint> = vps.iter().filter(|v| v.slew == s && v.load == l).collect();
        for input in [Edge::Rise, Edge::Fall] {
            let (o, runs) = side_runs(model, s, l, input, &here, &sides)?;
            if runs.iter().any(|x| x.0 <= 0.0 || x.1 <= 0.0) {
                return Err(format!("{} at ({s} ns, {l} pF): output {} after input {}: a delay or transition not above 0", model.arc, o.word(), input.word()));
            }
            for vals in [runs.iter().map(|x| x.0).collect::<Vec<f64>>(), runs.iter().map(|x| x.1).collect()] {
                worst = worst.max(relative_spread(&vals));
            }
        }
    }
    Ok(worst)
}

/// (greatest - least) / greatest of values above 0; 0 for fewer than two.
fn relative_spread(vals: &[f64]) -> f64 {
    if vals.len() < 2 {
        return 0.0;
    }
    let hi = vals.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    let lo = vals.iter().cloned().fold(f64::INFINITY, f64::min);
    (hi - lo) / hi
}

/// The start of the name of the tightness table's min-for-max change (the
/// least over side states written for the worst).
pub const LEAST_SIDE: &str = "least side state written for the worst";

/// Whether a tightness change the unseen-points comparison does not catch is
/// excused: only the least side state written for the worst (a change named
/// from [`LEAST_SIDE`]), and only where the side states' direct runs differ by
/// less than the gate's relative tolerance (`spread` from [`side_spread`]
/// below `lim.rel`): then no comparison of values can tell the two apart, nor
/// can the choice matter by more. A spread that is not a number excuses
/// nothing.
pub fn tightness_excused(change: &str, spread: f64, lim: UnseenLimit) -> bool {
    change.starts_with(LEAST_SIDE) && spread < lim.rel
}

/// The tightness table of one written arc: for each planted mutation (factor of
/// 2, half, swapped edges, flipped sense for a unate arc, and, where the arc has
/// several side states, the least over side states written for the worst) the
/// worst relative error the unseen-points comparison finds and whether it misses
/// that gate (caught). For min for max the row also gives how far apart the side
/// states' direct runs are: where they lie closer than the gate's tolerance, no
/// comparison of values can tell the two apart, and neither can it matter by more.
pub fn tightness_table(
    kind: &str,
    model: &ArcModel,
    min_model: Option<&ArcModel>,
    vps: &[VerifyPoint],
    lim: UnseenLimit,
) -> Result<Vec<(String, f64, bool)>, String> {
    let mut muts: Vec<(String, ArcModel)> = vec![
        ("factor 2".into(), scaled(model, 2.0)),
        ("factor 1/2".into(), scaled(model, 0.5)),
        ("rise and fall swapped".into(), swapped(model)),
    ];
    if model.timing_sense != TimingSense::NonUnate {
        let mut f = model.clone();
        f.timing_sense = match model.timing_sense {
            TimingSense::PositiveUnate => TimingSense::NegativeUnate,
            _ => TimingSense::PositiveUnate,
        };
        muts.push(("timing_sense flipped".into(), f));
    }
    if let Some(mm) = min_model {
        muts.push((
            format!("{LEAST_SIDE} (side states' direct runs differ by up to {:.1}%)", 100.0 * side_spread(model, vps)?),
            mm.clone(),
        ));
    }
    let mut out = Vec::new();
    for (name, m) in muts {
        let values = unseen_values(&m, vps).map_err(|e| format!("tightness {name}: {e}"))?;
        let row = gate::unseen_arc(kind, &m, &values, lim)?;
        out.push((name, row.value, !row.pass));
    }
    Ok(out)
}

#[cfg(test)]
mod tests;
