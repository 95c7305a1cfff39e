//! The source corners and stop times of the direct runs' transients, placed
//! clear of the time points ngspice reaches by its own steps.
//!
//! ngspice-45 (built with XSPICE) aborts a transient with `Timestep too small
//! ... trouble with node ...` when a breakpoint (a PWL corner of a source, or
//! the stop time) lies within about 1e-19 s after a time point it reached by
//! its steps but more than its least breakpoint distance (10 times its least
//! step, 1e-11 of the maximum step), so that the step left to the breakpoint
//! is of that size. Measured on the case of issue 36 (a gate-driven clkbuf_4
//! row at 0.9 ns, 0.009018 pF, maximum step 3 ps): the last time point before
//! the abort was 31.17159999999881 ns, 1.2e-20 s before the fourth edge at
//! 31.1716 ns; with that edge 1e-19 s later the run aborted too, and with it
//! 1e-17, 1e-15, 1e-14 or 4e-14 s later, or 1e-15 or 4e-14 s earlier, it ran.
//! Such near hits were no rare chance: the decks passed each time through
//! `$&`, which keeps six significant digits, so every corner was a short
//! decimal; where the circuit is quiet the steps are the maximum step, itself
//! a short decimal, and after a breakpoint ngspice restarts at a tenth of it
//! (a hundredth after time 0) and doubles, so its time points lie on whole
//! hundredths of the maximum step after the last breakpoint (0.03 ps for a
//! 3 ps step), where a short-decimal corner often fell.
//!
//! The decks therefore pass every time at full precision (a quoted list a
//! column, never through `$&`), and each corner that ends a quiet stretch (an
//! edge's start, the stop time) is moved later, by less than a hundredth of
//! the maximum step, to half a hundredth of the step after a whole hundredth
//! counted from the breakpoint before it ([`clear_of_steps`]); the times after
//! it move with it, so every settle time stays at least what the deck asked.
//! A corner that ends an edge (the edge's start plus its ramp) is not moved:
//! the steps there follow the edge, not a fixed grid.

#[cfg(test)]
mod tests;

/// The parts of the maximum step on whose multiples, counted from the last
/// breakpoint, ngspice's time points lie where the circuit is quiet: it
/// restarts at a tenth of the step after a breakpoint and at a hundredth after
/// time 0, doubling up to the step.
pub const LATTICE_PARTS: f64 = 100.0;

/// Least distance of a corner from the nearest whole hundredth of the
/// maximum step after the breakpoint before it, as a part of that hundredth,
/// for [`is_clear`]; [`clear_of_steps`] places corners at half (0.015 ps at a
/// 3 ps step, 150 000 times the 1e-19 s within which ngspice-45 aborts).
pub const CLEARANCE: f64 = 0.25;

/// Whether `at` (ns) lies after `last` (ns) and at least [`CLEARANCE`] of a
/// hundredth of `step` (ns) from every whole hundredth of `step` after it.
pub fn is_clear(last: f64, at: f64, step: f64) -> bool {
    let q = (at - last) / (step / LATTICE_PARTS);
    let f = q - q.floor();
    at > last && (CLEARANCE..=1.0 - CLEARANCE).contains(&f)
}

/// The first time (ns) at or after `want` that lies half a hundredth of
/// `step` (ns) after a whole hundredth of `step` counted from the breakpoint
/// `last` (ns). An error when the step is not positive and finite, a time is
/// not finite, or `want` is not after `last`.
pub fn clear_of_steps(last: f64, want: f64, step: f64) -> Result<f64, String> {
    if !(step > 0.0 && step.is_finite()) || !want.is_finite() || !last.is_finite() || want <= last {
        return Err(format!("corner placement: step {step} ns, corner {want} ns after the breakpoint at {last} ns: not a positive step and a later corner"));
    }
    let u = step / LATTICE_PARTS;
    Ok(last + ((want - last) / u - 0.5).ceil().max(0.0) * u + 0.5 * u)
}

/// How a time of a row is placed by [`place_row`].
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    /// A breakpoint that ends a quiet stretch (an edge's start, the stop
    /// time): moved to the first time clear of the steps after the
    /// breakpoint before it; the times after it move with it.
    Free,
    /// A breakpoint a fixed time after the one before it (an edge's end):
    /// moved with the times before it.
    Fixed,
    /// A time that is no breakpoint (a measurement's window end): moved with
    /// the times before it.
    Follow,
}

/// Places the times (ns) of one row, given by name with their kind, in the
/// order of their asked times (the first breakpoint counted after time 0):
/// each [`Kind::Free`] time by [`clear_of_steps`] from the breakpoint before
/// it, every later time moved by as much. Returns the names with their
/// placed times, in the order given. An error names the time that could not
/// be placed.
pub fn place_row(times: &[(&str, f64, Kind)], step: f64) -> Result<Vec<(String, f64)>, String> {
    let mut order: Vec<usize> = (0..times.len()).collect();
    order.sort_by(|a, b| times[*a].1.total_cmp(&times[*b].1));
    let mut placed = vec![0.0; times.len()];
    let (mut shift, mut last) = (0.0, 0.0);
    for i in order {
        let (name, want, kind) = times[i];
        let at = match kind {
            Kind::Free => {
                let at = clear_of_steps(last, want + shift, step).map_err(|e| format!("{name}: {e}"))?;
                shift = at - want;
                last = at;
                at
            }
            Kind::Fixed => {
                last = want + shift;
                last
            }
            Kind::Follow => want + shift,
        };
        placed[i] = at;
    }
    Ok(times.iter().zip(placed).map(|((n, _, _), t)| (n.to_string(), t)).collect())
}
