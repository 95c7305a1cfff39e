//! Direct ngspice runs at unseen points, reduced to the values a model's tables
//! predict, and the tightness table: whether the unseen-points comparison would
//! catch a factor of 2, a swapped edge, a wrong timing sense and min for max.

use crate::judge::gate::{self, UnseenLimit, UnseenValue};
use crate::model::{ArcModel, Edge, TableKind, TimingSense, TimingType};
use crate::sim::verify::VerifyPoint;
use std::collections::BTreeMap;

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
pub fn unseen_values(model: &ArcModel, vps: &[VerifyPoint]) -> Result<Vec<UnseenValue>, String> {
    // (slew, load) in the order met.
    let mut points: Vec<(f64, f64)> = Vec::new();
    for v in vps {
        if !points.iter().any(|&(s, l)| s == v.slew && l == v.load) {
            points.push((v.slew, v.load));
        }
    }
    if points.is_empty() {
        return Err(format!("{}: no direct runs at unseen points", model.arc));
    }
    let mut out = Vec::new();
    for (s, l) in points {
        let here: Vec<&VerifyPoint> = vps.iter().filter(|v| v.slew == s && v.load == l).collect();
        match model.timing_type {
            TimingType::Combinational => {
                for input in [Edge::Rise, Edge::Fall] {
                    let o = model
                        .timing_sense
                        .output_edge(input)
                        .ok_or_else(|| format!("{}: combinational arc is not unate", model.arc))?;
                    // side state -> (delay, transition)
                    let mut per_side: BTreeMap<String, (f64, f64)> = BTreeMap::new();
                    for v in here.iter().filter(|v| v.input_edge == input) {
                        let (d, t) = v.out.get(&o).copied().flatten().ok_or_else(|| {
                            format!(
                                "{} at ({s} ns, {l} pF), side {:?}: no output {} after input {}",
                                model.arc,
                                v.side,
                                o.word(),
                                input.word()
                            )
                        })?;
                        per_side.insert(format!("{:?}", v.side), (d, t));
                    }
                    if per_side.is_empty() {
                        return Err(format!("{} at ({s}, {l}): no run with input {}", model.arc, input.word()));
                    }
                    let d = per_side.values().map(|x| x.0).fold(f64::NEG_INFINITY, f64::max);
                    let t = per_side.values().map(|x| x.1).fold(f64::NEG_INFINITY, f64::max);
                    out.push(UnseenValue { slew: s, load: l, table: delay_kind(o), measured: d });
                    out.push(UnseenValue { slew: s, load: l, table: transition_kind(o), measured: t });
                }
            }
            TimingType::RisingEdge => {
                for o in [Edge::Rise, Edge::Fall] {
                    let best = here
                        .iter()
                        .filter(|v| v.input_edge == Edge::Rise)
                        .filter_map(|v| v.out.get(&o).copied().flatten())
                        .fold(None::<(f64, f64)>, |acc, x| match acc {
                            Some(a) if a.0 <= x.0 => Some(a),
                            _ => Some(x),
                        })
                        .ok_or_else(|| format!("{} at ({s}, {l}): no Q {} after a clock rise", model.arc, o.word()))?;
                    out.push(UnseenValue { slew: s, load: l, table: delay_kind(o), measured: best.0 });
                    out.push(UnseenValue { slew: s, load: l, table: transition_kind(o), measured: best.1 });
                }
            }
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

fn swapped(m: &ArcModel) -> ArcModel {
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
/// unseen points, relative to the greatest: (max - min) / max over the entries
/// the model predicts. 0 for an arc with one side state.
pub fn side_spread(model: &ArcModel, vps: &[VerifyPoint]) -> f64 {
    let mut worst = 0.0f64;
    if model.timing_type != TimingType::Combinational {
        return worst;
    }
    let mut keys: Vec<(f64, f64, Edge)> = Vec::new();
    for v in vps {
        if !keys.contains(&(v.slew, v.load, v.input_edge)) {
            keys.push((v.slew, v.load, v.input_edge));
        }
    }
    for (s, l, input) in keys {
        let Some(o) = model.timing_sense.output_edge(input) else { continue };
        for pick in [0usize, 1] {
            let vals: Vec<f64> = vps
                .iter()
                .filter(|v| v.slew == s && v.load == l && v.input_edge == input)
                .filter_map(|v| v.out.get(&o).copied().flatten())
                .map(|x| if pick == 0 { x.0 } else { x.1 })
                .collect();
            if vals.len() >= 2 {
                let hi = vals.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
                let lo = vals.iter().cloned().fold(f64::INFINITY, f64::min);
                worst = worst.max((hi - lo) / hi);
            }
        }
    }
    worst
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
            format!(
                "least side state written for the worst (side states' direct runs differ by up to {:.1}%)",
                100.0 * side_spread(model, vps)
            ),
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
