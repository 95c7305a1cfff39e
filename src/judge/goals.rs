//! The project's goals (spec `[goals]`), tighter than the limits: a run's
//! figure past one is a row of the list of unmet figures with its value. A
//! goal gates nothing. Judged: the kit median over all entries of the four
//! tables of every written arc of each gated extracted library (the figure
//! the report gives beside the per-table medians the kit-median gate judges); the spine's whole-path arrival with Eclat's
//! Liberty, each path_delay and edge; the capture clock's arrival from the
//! CRPR common point with Eclat's Liberty.

use crate::judge::unmet::Unmet;
use crate::results::{KitCompare, LibraryResult, PathCompare};
use crate::spec::Goals;

/// The library name the gated spine comparisons carry.
const ECLAT: &str = "eclat";

/// The rows of the figures past their goals. A gated extracted
/// characterization without its library, or a path comparison whose figure
/// is not finite, is an error.
pub fn goal_rows(goals: &Goals, kit: &[KitCompare], libraries: &[LibraryResult], path: &[PathCompare]) -> Result<Vec<Unmet>, String> {
    let mut v = kit_rows(goals.kit_median_extracted, kit, libraries)?;
    v.extend(path_rows(goals.path_edge, path)?);
    v.extend(capture_rows(goals.capture_clock, path)?);
    Ok(v)
}

/// Written arcs of gated extracted libraries whose kit median is past `goal`.
fn kit_rows(goal: f64, kit: &[KitCompare], libraries: &[LibraryResult]) -> Result<Vec<Unmet>, String> {
    let mut v = Vec::new();
    for k in kit.iter().filter(|k| k.gated && k.kind.starts_with("extracted")) {
        let lib = libraries
            .iter()
            .find(|l| l.kind == k.kind)
            .ok_or_else(|| format!("goals: no library of the gated kind {}", k.kind))?;
        for a in k.arcs.iter().filter(|a| lib.arcs_written.contains(&a.arc)) {
            if !a.unsigned.is_finite() {
                return Err(format!("goals: {} {}: kit median not finite", k.kind, a.arc));
            }
            if a.unsigned > goal {
                v.push(row(
                    &format!("kit median of {} {} ({} input), goal {:.0}%", k.kind, a.arc, k.input, 100.0 * goal),
                    &format!("{:.1}% (signed {:+.1}%)", 100.0 * a.unsigned, 100.0 * a.signed),
                ));
            }
        }
    }
    Ok(v)
}

/// Eclat's whole-path arrivals past `goal`.
fn path_rows(goal: f64, path: &[PathCompare]) -> Result<Vec<Unmet>, String> {
    let mut v = Vec::new();
    for c in path.iter().filter(|c| c.library == ECLAT) {
        let e = rel(c.sta_arrival, c.spice_arrival, &format!("{} {} path", c.path_delay, c.end_edge.word()))?;
        if e.abs() > goal {
            v.push(row(
                &format!("spine path with Eclat's Liberty, {} {} at D, goal {:.0}%", c.path_delay, c.end_edge.word(), 100.0 * goal),
                &format!("{:+.2}% (OpenSTA {:.4} ns, ngspice {:.4} ns)", 100.0 * e, c.sta_arrival, c.spice_arrival),
            ));
        }
    }
    Ok(v)
}

/// The capture clock from the common point with Eclat's Liberty, once a
/// capture clock edge (max paths), past `goal`.
fn capture_rows(goal: f64, path: &[PathCompare]) -> Result<Vec<Unmet>, String> {
    let mut v = Vec::new();
    let mut seen: Vec<(f64, f64)> = Vec::new();
    for c in path.iter().filter(|c| c.library == ECLAT && c.path_delay == "max") {
        let last = c.capture_clock.last().ok_or_else(|| format!("goals: max {} path has no capture clock rows", c.end_edge.word()))?;
        let pair = (last.sta_arrival, last.spice_arrival);
        if seen.contains(&pair) {
            continue;
        }
        seen.push(pair);
        let e = rel(pair.0, pair.1, "capture clock")?;
        if e.abs() > goal {
            v.push(row(
                &format!("capture clock from the common point with Eclat's Liberty (to {}), goal {:.0}%", last.to, 100.0 * goal),
                &format!("{:+.2}% (OpenSTA {:.4} ns, ngspice {:.4} ns)", 100.0 * e, pair.0, pair.1),
            ));
        }
    }
    Ok(v)
}

/// (a - b) / b, or an error naming `what` when it is not finite.
fn rel(a: f64, b: f64, what: &str) -> Result<f64, String> {
    let e = (a - b) / b;
    if e.is_finite() {
        Ok(e)
    } else {
        Err(format!("goals: {what}: OpenSTA {a} ns against ngspice {b} ns gives no finite error"))
    }
}

/// A figure row of the list of unmet figures.
fn row(item: &str, value: &str) -> Unmet {
    Unmet { what: "figure".into(), item: item.into(), why: format!("not met: {value} in this run") }
}

#[cfg(test)]
mod tests;
