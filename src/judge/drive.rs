//! The gate-shaped input of one netlist kind, summed up for the report: how
//! many tunings, the range of the tuned capacitor, and the largest misses of
//! the pins' measured 20-80% slews against their targets (characterization's
//! tuning runs, its points, and the direct runs at unseen points).

use crate::results::DriveSummary;
use crate::sim::characterize::Tuning;
use crate::sim::verify::VerifyPoint;

/// The summary of `kind`'s tunings and direct runs; None when it has no
/// tuning (the ramp mode). A target or point slew that is not a positive
/// number, or a measured slew that is not finite, is an error naming it.
pub fn drive_summary(kind: &str, tunings: &[Tuning], direct: &[&VerifyPoint]) -> Result<Option<DriveSummary>, String> {
    if tunings.is_empty() {
        return Ok(None);
    }
    let mut cx = (f64::INFINITY, f64::NEG_INFINITY);
    let (mut tuning_miss, mut point_miss) = (0.0f64, 0.0f64);
    for t in tunings {
        let what = format!("{kind} {} {} {} tuning at {} ns", t.cell, t.pin, t.edge.word(), t.target_ns);
        tuning_miss = tuning_miss.max(miss(t.slew_ns, t.target_ns, &what)?);
        if !t.max_miss.is_finite() {
            return Err(format!("{what}: point miss not finite"));
        }
        point_miss = point_miss.max(t.max_miss.abs());
        cx = (cx.0.min(t.cx_pf), cx.1.max(t.cx_pf));
    }
    let mut direct_miss = 0.0f64;
    for p in direct {
        let what = format!("{kind} {} direct run at ({} ns, {} pF)", p.arc, p.slew, p.load);
        direct_miss = direct_miss.max(miss(p.pin_slew, p.slew, &what)?);
    }
    Ok(Some(DriveSummary { kind: kind.into(), tunings: tunings.len(), cx_pf: cx, tuning_miss, point_miss, direct_rows: direct.len(), direct_miss }))
}

/// |measured / target - 1|, or an error naming `what`.
fn miss(measured: f64, target: f64, what: &str) -> Result<f64, String> {
    if !(target > 0.0) || !target.is_finite() || !measured.is_finite() {
        return Err(format!("{what}: measured {measured} ns against target {target} ns"));
    }
    Ok((measured / target - 1.0).abs())
}

#[cfg(test)]
mod tests;
