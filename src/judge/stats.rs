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
mod tests {
    use super::*;

    #[test]
    fn median_odd_even_both_orders() {
        assert_eq!(median(&[3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median(&[1.0, 2.0, 3.0]), Some(2.0));
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]), Some(2.5));
        assert_eq!(median(&[1.0, 2.0, 3.0, 4.0]), Some(2.5));
        // A median of unequal values is neither the least nor the greatest.
        assert_eq!(median(&[10.0, 0.0, 1.0]), Some(1.0));
        assert_eq!(median(&[]), None);
        assert_eq!(median(&[1.0, f64::NAN]), None);
    }

    #[test]
    fn greatest_and_least_both_orders() {
        assert_eq!(greatest(&[1.0, 5.0]), Some((1, 5.0)));
        assert_eq!(greatest(&[5.0, 1.0]), Some((0, 5.0)));
        assert_eq!(least(&[1.0, 5.0]), Some((0, 1.0)));
        assert_eq!(least(&[5.0, 1.0]), Some((1, 1.0)));
        assert_eq!(greatest(&[]), None);
        assert_eq!(least(&[f64::NAN, 1.0]), None);
    }
}
