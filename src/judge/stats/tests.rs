//! Unit tests of src/judge/stats.rs.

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
