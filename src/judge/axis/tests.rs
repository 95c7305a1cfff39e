//! Unit tests of src/judge/axis.rs.

use super::*;

/// The sample's grids (spec index_1 and index_2 of dfxtp_1).
const SLEWS: [f64; 6] = [0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5];
const LOADS: [f64; 7] = [0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058];

#[test]
fn axis_digits_is_the_most_any_value_needs_in_both_orders() {
    assert_eq!(axis_digits(&SLEWS), 6);
    assert_eq!(axis_digits(&LOADS), 6);
    assert_eq!(axis_digits(&[0.9]), 1);
    assert_eq!(axis_digits(&[0.035, 0.9, 0.08]), 2);
    assert_eq!(axis_digits(&[0.9, 0.035]), 2);
    assert_eq!(axis_digits(&[0.035, 0.9]), 2);
    assert_eq!(axis_digits(&[0.0, 1.25]), 3);
    assert_eq!(axis_digits(&[]), 1);
    assert_eq!(axis_digits(&[0.0]), 1);
    // A value carrying float noise needs all of its digits.
    assert_eq!(axis_digits(&[0.9001250000000001]), 16);
}

#[test]
fn points_print_at_their_axis_precision() {
    // A measured pin slew held with float noise prints at the axis's six digits.
    assert_eq!(on_axis(0.9001250000000001, &SLEWS), "0.900125");
    assert_eq!(on_axis(0.9000429999999999, &SLEWS), "0.900043");
    assert_eq!(on_axis(0.8987654321, &SLEWS), "0.898765");
    // Axis values print as given.
    for x in SLEWS.iter().chain(LOADS.iter()) {
        assert_eq!(on_axis(*x, &SLEWS), format!("{x}"));
    }
    assert_eq!(on_axis(0.9, &SLEWS), "0.9");
    assert_eq!(on_axis(0.0052, &LOADS), "0.0052");
    // On an axis given to one or two digits, the point keeps that many.
    assert_eq!(on_axis(0.9001250000000001, &[0.9]), "0.9");
    assert_eq!(on_axis(0.0351, &[0.035, 0.9, 0.08]), "0.035");
    assert_eq!(point_text(0.9001250000000001, 0.0052000000000000006, &SLEWS, &LOADS), "(0.900125 ns, 0.0052 pF)");
}
