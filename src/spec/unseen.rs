//! Where a cell's unseen points must lie: the spec check that the
//! unseen-points gate looks inside every cell of each cell's grid (issue 25:
//! every interval of each axis; issue 33: every pairing of a slew interval
//! with a load interval).

use super::SpecError;

#[cfg(test)]
mod tests;

/// Where a point must lie in a grid interval to count as looking inside it:
/// its position in the interval on a log scale (0 at the lower grid value, 1
/// at the upper) within these bounds, the middle half. Linear interpolation
/// between two grid points errs most away from both of them; a point near a
/// grid value would judge the table almost at that value.
pub const INTERVAL_MIDDLE: (f64, f64) = (0.25, 0.75);

/// The middle half on a log scale ([`INTERVAL_MIDDLE`]) of the interval `lo`
/// .. `hi`.
pub fn middle(lo: f64, hi: f64) -> (f64, f64) {
    (lo * (hi / lo).powf(INTERVAL_MIDDLE.0), lo * (hi / lo).powf(INTERVAL_MIDDLE.1))
}

/// Every cell of the grid (each interval of `slews` paired with each
/// interval of `loads`, the last ones among them) holds at least one of
/// `points` (slew ns, load pF) whose slew lies in the middle half of that
/// slew interval and whose load lies in the middle half of that load
/// interval ([`middle`]). A table interpolates inside a grid cell from its
/// four corners and errs most in its middle, where the errors of both axes
/// meet: a point inside every interval of each axis alone left the pairing
/// of a wide slew interval with a wide load interval unjudged (issue 33:
/// clkbuf_4 rise_transition +6.1% at 0.9 ns, 0.0511 pF on CI's grid). The
/// error names the first cell without such a point, by both intervals and
/// their middles.
pub fn check_every_grid_cell(at: &str, slews: &[f64], loads: &[f64], points: &[[f64; 2]]) -> Result<(), SpecError> {
    for i in 1..slews.len() {
        let (s0, s1) = middle(slews[i - 1], slews[i]);
        for j in 1..loads.len() {
            let (l0, l1) = middle(loads[j - 1], loads[j]);
            if points.iter().any(|p| p[0] >= s0 && p[0] <= s1 && p[1] >= l0 && p[1] <= l1) {
                continue;
            }
            return Err(SpecError(format!(
                "{at}: no point lies in the middle of the grid cell of {} of slews_ns ({} ns .. {} ns) and {} of loads_pf ({} pF .. {} pF): its slew must lie in {} ns .. {} ns and its load in {} pF .. {} pF (the middle halves on a log scale); the unseen points must look inside every cell of the grid",
                which(i, slews.len()),
                slews[i - 1],
                slews[i],
                which(j, loads.len()),
                loads[j - 1],
                loads[j],
                fmt_bound(s0),
                fmt_bound(s1),
                fmt_bound(l0),
                fmt_bound(l1)
            )));
        }
    }
    Ok(())
}

/// Names interval `k` (1-based) of an axis of `n` points.
fn which(k: usize, n: usize) -> String {
    if k == n - 1 {
        "the last interval".to_string()
    } else {
        format!("interval {k}")
    }
}

/// A bound of an interval's middle printed to 6 significant digits.
fn fmt_bound(x: f64) -> String {
    format!("{}", format!("{x:.5e}").parse::<f64>().unwrap_or(x))
}
