//! Path correlation: per-stage delays and slews, the whole data-path arrival and
//! the capture clock path from the CRPR common point, OpenSTA against ngspice.

use crate::model::Edge;
use serde::{Deserialize, Serialize};

/// One pin of a timed or simulated path: arrival of its 50% crossing from the
/// clock port's, and its transition between the slew thresholds (ns).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PathPoint {
    /// Pin as inst/pin, or a port name.
    pub pin: String,
    /// Edge at the pin.
    pub edge: Edge,
    /// Arrival, ns.
    pub arrival: f64,
    /// Transition, ns.
    pub slew: f64,
}

/// One stage compared: the step from the previous pin to this one.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StageRow {
    /// From pin.
    pub from: String,
    /// To pin.
    pub to: String,
    /// Edge at `to`.
    pub edge: Edge,
    /// "cell" (input pin to output pin of one instance) or "net" (driver to load).
    pub stage: String,
    /// OpenSTA stage delay, ns.
    pub sta_delay: f64,
    /// ngspice stage delay, ns.
    pub spice_delay: f64,
    /// OpenSTA slew at `to`, ns.
    pub sta_slew: f64,
    /// ngspice slew at `to`, ns.
    pub spice_slew: f64,
    /// OpenSTA arrival at `to`, ns.
    pub sta_arrival: f64,
    /// ngspice arrival at `to`, ns.
    pub spice_arrival: f64,
}

impl StageRow {
    /// Delay error, ns.
    pub fn delay_err(&self) -> f64 {
        self.sta_delay - self.spice_delay
    }
    /// Slew error relative to ngspice.
    pub fn slew_rel(&self) -> f64 {
        (self.sta_slew - self.spice_slew) / self.spice_slew
    }
}

fn inst(pin: &str) -> Option<&str> {
    pin.split_once('/').map(|(i, _)| i)
}

/// Compares two pin sequences stage by stage. The OpenSTA sequence sets the
/// pins; each must be found in the ngspice one with the same edge, else an error
/// naming the pin. Arrivals are taken relative to the first pin of `sta`
/// (which both sequences must hold).
pub fn compare(sta: &[PathPoint], spice: &[PathPoint]) -> Result<Vec<StageRow>, String> {
    if sta.len() < 2 {
        return Err(format!("correlate: OpenSTA path has {} pins", sta.len()));
    }
    let find = |p: &PathPoint| -> Result<&PathPoint, String> {
        spice
            .iter()
            .find(|s| s.pin == p.pin && s.edge == p.edge)
            .ok_or_else(|| format!("correlate: ngspice has no {} {} at {}", p.edge.word(), "crossing", p.pin))
    };
    let s0 = find(&sta[0])?;
    let (a_sta0, a_sp0) = (sta[0].arrival, s0.arrival);
    let mut rows = Vec::new();
    for w in sta.windows(2) {
        let (a, b) = (&w[0], &w[1]);
        let (sa, sb) = (find(a)?, find(b)?);
        let stage = if inst(&a.pin).is_some() && inst(&a.pin) == inst(&b.pin) { "cell" } else { "net" };
        rows.push(StageRow {
            from: a.pin.clone(),
            to: b.pin.clone(),
            edge: b.edge,
            stage: stage.into(),
            sta_delay: b.arrival - a.arrival,
            spice_delay: sb.arrival - sa.arrival,
            sta_slew: b.slew,
            spice_slew: sb.slew,
            sta_arrival: b.arrival - a_sta0,
            spice_arrival: sb.arrival - a_sp0,
        });
    }
    Ok(rows)
}

/// The part of a pin sequence from `common` (inclusive) to its end; an error
/// when `common` is not on it.
pub fn from_pin(points: &[PathPoint], common: &str) -> Result<Vec<PathPoint>, String> {
    let i = points
        .iter()
        .position(|p| p.pin == common)
        .ok_or_else(|| format!("correlate: common point {common} is not on the clock path"))?;
    Ok(points[i..].to_vec())
}

#[cfg(test)]
mod tests;
