//! Unit tests of src/run/report.rs.

use super::*;

#[test]
fn limits_written_equal_the_spec() {
    let spec = Spec::default_spec();
    let text = markdown(&spec, &RunResult::default(), "test");
    let line = text.lines().find(|l| l.starts_with("Limits (spec/eclat.toml):")).expect("limits line");
    // Read the figures back from the line and compare with the spec's values.
    let nums: Vec<f64> = line
        .split(|c: char| !(c.is_ascii_digit() || c == '.'))
        .filter(|t| !t.is_empty() && t.chars().any(|c| c.is_ascii_digit()))
        .map(|t| t.trim_matches('.').parse().unwrap())
        .collect();
    let l = &spec.limits;
    let want = [
        100.0 * l.kit_median_extracted,
        100.0 * l.kit_median_plain,
        100.0 * l.unseen_rel,
        1000.0 * l.unseen_abs_ns,
        100.0 * l.timed_path,
        1000.0 * l.sdf_arrival_ns,
        100.0 * l.independent_cap,
    ];
    assert_eq!(nums.len(), want.len(), "{line}");
    for (a, b) in nums.iter().zip(want) {
        assert!((a - b).abs() < 1e-9, "{line}: {a} vs {b}");
    }
}
