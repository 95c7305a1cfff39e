//! Unit tests of src/judge/correlate.rs.

use super::*;

fn pp(pin: &str, edge: Edge, arrival: f64, slew: f64) -> PathPoint {
    PathPoint { pin: pin.into(), edge, arrival, slew }
}

#[test]
fn stages_telescope_and_classify() {
    let sta = vec![
        pp("clk", Edge::Rise, 0.0, 0.1),
        pp("u/A", Edge::Rise, 0.01, 0.11),
        pp("u/X", Edge::Fall, 0.21, 0.05),
    ];
    let spice = vec![
        pp("u/X", Edge::Fall, 1.25, 0.06),
        pp("clk", Edge::Rise, 1.0, 0.1),
        pp("u/A", Edge::Rise, 1.02, 0.1),
    ];
    let r = compare(&sta, &spice).unwrap();
    assert_eq!(r.len(), 2);
    assert_eq!(r[0].stage, "net");
    assert_eq!(r[1].stage, "cell");
    assert!((r[1].spice_delay - 0.23).abs() < 1e-12);
    assert!((r[1].spice_arrival - 0.25).abs() < 1e-12);
    assert!((r[1].sta_arrival - 0.21).abs() < 1e-12);
}

#[test]
fn wrong_edge_or_missing_pin_fails() {
    let sta = vec![pp("clk", Edge::Rise, 0.0, 0.1), pp("u/X", Edge::Rise, 0.2, 0.1)];
    let spice = vec![pp("clk", Edge::Rise, 0.0, 0.1), pp("u/X", Edge::Fall, 0.2, 0.1)];
    assert!(compare(&sta, &spice).is_err());
    assert!(compare(&sta[..1], &spice).is_err());
    assert!(from_pin(&sta, "nope").is_err());
    assert_eq!(from_pin(&sta, "u/X").unwrap().len(), 1);
}

#[test]
fn delay_error_is_signed_and_slew_error_relative_to_ngspice() {
    let sta = vec![pp("clk", Edge::Rise, 0.0, 0.1), pp("u/X", Edge::Rise, 0.25, 0.125)];
    let spice = vec![pp("clk", Edge::Rise, 0.0, 0.1), pp("u/X", Edge::Rise, 0.20, 0.1)];
    let r = &compare(&sta, &spice).unwrap()[0];
    assert!((r.delay_err() - 0.05).abs() < 1e-12 && (r.slew_rel() - 0.25).abs() < 1e-12);
    let r = &compare(&spice, &sta).unwrap()[0];
    assert!((r.delay_err() + 0.05).abs() < 1e-12 && (r.slew_rel() + 0.2).abs() < 1e-12);
}
