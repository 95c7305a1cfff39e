//! Unit tests of src/run/report.rs.

use super::*;
use crate::judge::gate::GateRow;
use crate::results::{JudgedRow, PathResult, PathTiming, Provenance};

#[test]
fn limits_written_equal_the_spec() {
    let spec = Spec::default_spec();
    let text = markdown(&spec, &RunResult::default());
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

/// The report's text before its first section.
fn top_of(text: &str) -> &str {
    &text[..text.find("\n## ").unwrap_or(text.len())]
}

#[test]
fn a_partial_run_says_so_at_the_top() {
    let spec = Spec::default_spec();
    let res = RunResult { not_run: vec!["path stages (--no-path): gates timed_path and sdf_arrival".into()], ..RunResult::default() };
    let text = markdown(&spec, &res);
    let top = top_of(&text);
    assert!(top.contains("PARTIAL RUN") && top.contains("path stages (--no-path)"), "{top}");
    assert!(top.lines().find(|l| l.starts_with("Verdict:")).unwrap().contains("PARTIAL"));
    let whole = markdown(&spec, &RunResult::default());
    assert!(!whole.contains("PARTIAL"), "a whole run called partial");
}

#[test]
fn provenance_names_the_command_commit_and_overrides() {
    let spec = Spec::default_spec();
    let mut res = RunResult::default();
    res.provenance = Provenance {
        command: "/w/target/release/eclat run --out runs/a".into(),
        commit: "0123456789ab".into(),
        uncommitted: true,
        overrides: vec!["ECLAT_STA=/opt/sta".into(), "ECLAT_TEMPLATES=/t".into()],
        started: "2026-01-02 03:04:05".into(),
    };
    let text = markdown(&spec, &res);
    let top = top_of(&text);
    for want in ["`/w/target/release/eclat run --out runs/a`", "0123456789ab", "uncommitted", "`ECLAT_STA=/opt/sta`", "`ECLAT_TEMPLATES=/t`", "2026-01-02 03:04:05"] {
        assert!(top.contains(want), "top lacks {want}: {top}");
    }
    assert!(!top.contains("cargo run"));
    res.provenance.overrides.clear();
    assert!(top_of(&markdown(&spec, &res)).contains("Overrides in force (ECLAT_<TOOL>, ECLAT_TEMPLATES): none"));
}

#[test]
fn abc_warnings_are_printed() {
    let spec = Spec::default_spec();
    let mut res = RunResult { abc_warnings: Some(vec!["ABC: Warning: The network is combinational.".into()]), ..RunResult::default() };
    let text = markdown(&spec, &res);
    assert!(text.contains("- ABC: Warning: The network is combinational."), "{text}");
    res.abc_warnings = Some(vec![]);
    assert!(markdown(&spec, &res).contains("holds no ABC warning."));
    res.abc_warnings = None;
    assert!(markdown(&spec, &res).contains("The Yosys mapping check did not run in this run."));
}

#[test]
fn the_sdf_check_is_called_a_round_trip() {
    let spec = Spec::default_spec();
    let res = RunResult {
        path: Some(PathResult { crpr_common_point: "clk_root/X".into(), spice_arrival: vec![], sdf_arrival: vec![], compares: vec![], files: vec![] }),
        ..RunResult::default()
    };
    let text = markdown(&spec, &res);
    assert!(text.contains("round trip") && text.contains("not the models"), "{text}");
}

fn library(missing: &[&str]) -> LibraryResult {
    LibraryResult {
        kind: "plain".into(),
        library: "eclat_hd_plain_tt".into(),
        liberty: "x.lib".into(),
        netlists: Default::default(),
        arcs_written: vec![],
        left_out: vec![],
        kit_caps: vec![],
        tightness: vec![],
        timing: vec![
            PathTiming {
                path: "data path ff_launch/CLK -> ff_capture/D".into(),
                spine: true,
                needs: vec!["ff CLK->Q (rising_edge)".into()],
                missing: missing.iter().map(|s| s.to_string()).collect(),
            },
            PathTiming { path: "setup check at ff_capture/D".into(), spine: false, needs: vec!["ff CLK->D (setup_rising)".into()], missing: vec!["ff CLK->D (setup_rising)".into()] },
        ],
    }
}

#[test]
fn each_library_says_which_paths_it_can_time() {
    let spec = Spec::default_spec();
    let res = RunResult { libraries: vec![library(&["ff CLK->Q (rising_edge)"])], ..RunResult::default() };
    let text = markdown(&spec, &res);
    assert!(text.contains("| data path ff_launch/CLK -> ff_capture/D | NO | ff CLK->Q (rising_edge) | ff CLK->Q (rising_edge) |"), "{text}");
    assert!(text.contains("| setup check at ff_capture/D | NO |"));
    assert!(text.contains("eclat_hd_plain_tt CANNOT time the spine"));
    let res = RunResult { libraries: vec![library(&[])], ..RunResult::default() };
    let text = markdown(&spec, &res);
    assert!(text.contains("eclat_hd_plain_tt can time the spine") && !text.contains("CANNOT"), "{text}");
}

#[test]
fn attribute_rows_are_pin_rows_not_arc_rows() {
    let spec = Spec::default_spec();
    let row = |judged, gate, item: &str| JudgedRow {
        judged,
        row: GateRow { gate, kind: "plain".into(), item: item.into(), value: 0.01, limit: 0.1, pass: true, detail: "d".into() },
    };
    let res = RunResult {
        libraries: vec![library(&[])],
        gates: vec![
            row(Judged::Select, Gate::KitMedian, "c A->X"),
            row(Judged::Select, Gate::Unseen, "c A->X"),
            row(Judged::Select, Gate::IndependentCap, "c A capacitance"),
            row(Judged::Select, Gate::IndependentCap, "c A capacitance attribute"),
            row(Judged::Written, Gate::IndependentCap, "c A capacitance attribute"),
        ],
        ..RunResult::default()
    };
    let text = markdown(&spec, &res);
    assert_eq!(text.lines().filter(|l| l.starts_with("| c A->X |")).count(), 1);
    assert!(!text.lines().any(|l| l.starts_with("| c A capacitance")  && l.contains("left out")), "{text}");
    assert!(text.lines().any(|l| l.starts_with("| c A capacitance attribute | 1.0% pass |")), "{text}");
}
