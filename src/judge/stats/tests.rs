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

#[test]
fn rel_err_is_signed_and_relative_to_the_reference() {
    assert!((rel_err(1.25, 1.0) - 0.25).abs() < 1e-12);
    assert!((rel_err(1.0, 1.25) + 0.2).abs() < 1e-12);
    assert!(rel_err(1.0, 0.0).is_nan());
}

#[test]
fn median_of_three_unequal_in_every_order() {
    for v in [[1.0, 2.0, 9.0], [1.0, 9.0, 2.0], [2.0, 1.0, 9.0], [2.0, 9.0, 1.0], [9.0, 1.0, 2.0], [9.0, 2.0, 1.0]] {
        assert_eq!(median(&v), Some(2.0), "{v:?}");
    }
}

#[test]
fn greatest_and_least_of_signed_values_in_both_orders() {
    // Negative values: a reduction on |x| or one that starts at 0 would differ.
    assert_eq!(greatest(&[-3.0, -1.0]), Some((1, -1.0)));
    assert_eq!(greatest(&[-1.0, -3.0]), Some((0, -1.0)));
    assert_eq!(least(&[2.0, 3.0]), Some((0, 2.0)));
    assert_eq!(least(&[3.0, 2.0]), Some((1, 2.0)));
}
