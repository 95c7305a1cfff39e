//! Expected lengths of ngspice sessions, for the pool's start order and its
//! estimate of the time left. A session's length is counted as the devices of
//! its netlist times the time points its transients take at their maximum
//! step (stop time over step, summed over the session's runs): a count, read
//! from the decks' own numbers before they run, never a clock. A gate-driven
//! characterization session counts the pre-driver's devices with the cell's
//! and its tuning runs ([`tuning_runs`]) with its points'.

use std::path::Path;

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
