//! Expected lengths of ngspice sessions, for the pool's start order and its
//! estimate of the time left. A session's length is counted as the devices of
//! its netlist times the time points its transients take at their maximum
//! step (stop time over step, summed over the session's runs): a count, read
//! from the decks' own numbers before they run, never a clock. A gate-driven
//! characterization session counts the pre-driver's devices with the cell's
//! and its tuning runs ([`tuning_runs`]) with its points'.

use std::path::Path;

/// Prior seconds per unit of each session class against a gate-driven
/// combinational characterization session's, for the estimate of the time
/// left while no session of a class has ended (see
/// [`crate::sim::pool::eta::Rates::with_weights`]): each class's wall time
/// over its expected length on two runs of the CI spec's main job on 2
/// workers (`eclat run --spec spec/ci.toml --workers 2`, at 2d1644b and at
/// ab6cdf0, on a machine shared with other work), the geometric mean of the
/// two, rounded; the two runs' own ratios differ by up to 1.8 times (direct
/// runs of the step check: 0.19 and 0.35). The unit counts time points at
/// the maximum step: a direct run's tuning stops once within its aim (the
/// unit counts every run its count allows), and at the step check's divided
/// step the direct runs' time grows far less than their points. A class not
/// named weighs 1.
pub const CLASS_WEIGHTS: [(&str, f64); 14] = [
    ("characterize comb gate", 1.0),
    ("characterize comb ramp", 0.99),
    ("characterize flop gate", 1.52),
    ("characterize flop ramp", 1.31),
    ("characterize capacitance", 0.71),
    ("direct comb gate", 0.49),
    ("direct flop gate", 0.53),
    ("independent capacitance", 0.79),
    ("path", 1.16),
    ("step check: characterize comb gate", 1.17),
    ("step check: characterize flop gate", 1.29),
    ("step check: characterize capacitance", 0.91),
    ("step check: direct comb gate", 0.26),
    ("step check: direct flop gate", 0.52),
];

/// The prior weight of a session class (see [`CLASS_WEIGHTS`]; 1 for a
/// class not named).
pub fn class_weight(class: &str) -> f64 {
    CLASS_WEIGHTS.iter().find(|(c, _)| *c == class).map_or(1.0, |(_, w)| *w)
}

/// Time points of one transient of `tstop` at maximum step `step` (same
/// unit); 0 for a step that is not positive.
pub fn time_points(tstop: f64, step: f64) -> f64 {
    if step > 0.0 && tstop.is_finite() { tstop / step } else { 0.0 }
}

/// Expected length of a session of the runs `(tstop, step)` on a netlist of
/// `devices` devices (at least one counted).
pub fn session(devices: usize, runs: &[(f64, f64)]) -> f64 {
    devices.max(1) as f64 * runs.iter().map(|(t, s)| time_points(*t, *s)).sum::<f64>()
}

/// The runs of one tuning of a gate-driven session (see
/// src/sim/characterize/gate.rs): the two bracket ends and `halvings`
/// halvings, each stopping at `window`, and the final run stopping at
/// `final_window`, all at maximum step `step`.
pub fn tuning_runs(halvings: u32, window: f64, final_window: f64, step: f64) -> Vec<(f64, f64)> {
    let mut runs = vec![(window, step); 2 + halvings as usize];
    runs.push((final_window, step));
    runs
}

/// The device count of a netlist text: its instance lines (X and M), the
/// continuation and comment lines not counted.
pub fn count_devices(text: &str) -> usize {
    text.lines()
        .map(str::trim_start)
        .filter(|l| l.starts_with(['X', 'x', 'M', 'm']))
        .count()
}

/// The device count of a netlist file (see [`count_devices`]); a file that
/// cannot be read is an error naming it.
pub fn netlist_devices(path: &Path) -> Result<usize, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read netlist {}: {e}", path.display()))?;
    Ok(count_devices(&text))
}

#[cfg(test)]
mod tests;
