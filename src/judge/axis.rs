//! Points printed at their axis's precision: a point on an axis whose values
//! are given to N significant digits (the spec's grid, a table's index) is
//! printed with N significant digits, so that a point computed from them (a
//! pin slew measured at 0.900125 ns, held as 0.9001250000000001) prints as
//! 0.900125 and an axis value as it is given (0.0230506, 0.9).

use crate::formats::liberty::writer::with_digits;

/// The significant digits an axis's values are given to: the most that any
/// of them needs in its shortest decimal form that reads back the same (at
/// most 17); 1 for an empty axis or one of zeros only.
pub fn axis_digits(axis: &[f64]) -> usize {
    axis.iter()
        .filter(|x| x.is_finite() && **x != 0.0)
        .map(|x| {
            let sci = format!("{:e}", x.abs());
            let mant = sci.split('e').next().unwrap_or("");
            mant.chars().filter(|c| c.is_ascii_digit()).count()
        })
        .max()
        .unwrap_or(1)
        .clamp(1, 17)
}

/// `x` printed at the precision of `axis` ([`axis_digits`] significant
/// digits, trailing zeros dropped).
pub fn on_axis(x: f64, axis: &[f64]) -> String {
    with_digits(x, axis_digits(axis))
}

/// A point `(slew ns, load pF)` printed at the precision of its two axes:
/// `(0.900125 ns, 0.0052 pF)`.
pub fn point_text(slew: f64, load: f64, slews: &[f64], loads: &[f64]) -> String {
    format!("({} ns, {} pF)", on_axis(slew, slews), on_axis(load, loads))
}

#[cfg(test)]
mod tests;
