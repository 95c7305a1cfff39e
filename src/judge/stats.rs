//! The few statistics the gates judge: median, greatest, least, relative error.

/// Median of the values (mean of the two middle ones for an even count);
/// None for no values or a NaN among them.
pub fn median(values: &[f64]) -> Option<f64> {
    if values.is_empty() || values.iter().any(|v| v.is_nan()) {
        return None;
    }
    let mut v = values.to_vec();
    v.sort_by(|a, b| a.partial_cmp(b).unwrap());
    let n = v.len();
    Some(if n % 2 == 1 { v[n / 2] } else { 0.5 * (v[n / 2 - 1] + v[n / 2]) })
}

/// Greatest value with its position; None for no values or a NaN among them.
pub fn greatest(values: &[f64]) -> Option<(usize, f64)> {
    if values.iter().any(|v| v.is_nan()) {
        return None;
    }
    let mut best: Option<(usize, f64)> = None;
    for (i, &v) in values.iter().enumerate() {
        if best.map_or(true, |(_, b)| v > b) {
            best = Some((i, v));
        }
    }
    best
}

/// Least value with its position; None for no values or a NaN among them.
pub fn least(values: &[f64]) -> Option<(usize, f64)> {
    if values.iter().any(|v| v.is_nan()) {
        return None;
    }
    let mut best: Option<(usize, f64)> = None;
    for (i, &v) in values.iter().enumerate() {
        if best.map_or(true, |(_, b)| v < b) {
            best = Some((i, v));
        }
    }
    best
}

/// Relative error (model - reference) / reference; NaN when the reference is 0.
pub fn rel_err(model: f64, reference: f64) -> f64 {
    if reference == 0.0 { f64::NAN } else { (model - reference) / reference }
}

#[cfg(test)]
mod tests;
