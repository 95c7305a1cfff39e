//! Unit tests of src/run/report.rs.

use super::*;
use crate::judge::gate::GateRow;
use crate::results::{JudgedRow, PathResult, PathTiming, Provenance};

#[test]
fn limits_written_equal_the_spec() {
    let spec = Spec::default_spec();
    let text = markdown(&spec, &RunResult::default());
    let line = text.lines().find(|l| l.starts_with("Limits (spec `eclat`):")).expect("limits line");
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
        spec.sample.step_check.divide as f64,
        100.0 * spec.sample.step_check.table_rel,
        1000.0 * spec.sample.step_check.table_abs_ns,
        100.0 * spec.sample.step_check.table_rel,
        100.0 * spec.sample.step_check.direct_rel,
        1000.0 * spec.sample.step_check.direct_abs_ns,
    ];
    assert_eq!(nums.len(), want.len(), "{line}");
    for (a, b) in nums.iter().zip(want) {
        assert!((a - b).abs() < 1e-9, "{line}: {a} vs {b}");
    }
}

#[test]
fn step_rule_figures_equal_the_spec() {
    // Figures that differ from each other and from the default spec, so that
    // each one is found in its own place.
    let mut spec = Spec::default_spec();
    let sc = &mut spec.sample.step_check;
    (sc.divide, sc.table_rel, sc.table_abs_ns, sc.direct_rel, sc.direct_abs_ns) = (4, 0.003, 0.0007, 0.006, 0.0011);
    let text = step_rule(&spec);
    let want = "divided by 4, and holds each value to max(0.3%, 0.7 ps) (tables), 0.3% (pin capacitances: an absolute part in ns does not apply to pF) and max(0.6%, 1.1 ps) (direct runs:";
    assert!(text.contains(want), "{want:?} not in:\n{text}");
    // What the check runs again: 4 x 4 grid points, 6 unseen points a cell.
    let want = "runs every characterization session again at 16 grid points a cell (the spec's slew and load indices, crossed), and the direct runs at 6 of each cell's unseen points (its unseen indices)";
    assert!(text.contains(want), "{want:?} not in:\n{text}");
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
    let w = vec!["ABC: Warning: The network is combinational.".to_string()];
    let mut res = RunResult { abc_warnings: Some(vec![("lib_a".into(), w), ("lib_b".into(), vec![])]), ..RunResult::default() };
    let text = markdown(&spec, &res);
    assert!(text.contains("- lib_a (yosys_map/lib_a/map.log):\n  - ABC: Warning: The network is combinational.\n"), "{text}");
    assert!(text.contains("- lib_b (yosys_map/lib_b/map.log): no ABC warning\n"), "{text}");
    res.abc_warnings = Some(vec![]);
    assert!(markdown(&spec, &res).contains("The Yosys mapping check mapped no library in this run."));
    res.abc_warnings = None;
    assert!(markdown(&spec, &res).contains("The Yosys mapping check did not run in this run."));
}

#[test]
fn the_sdf_check_is_called_a_round_trip() {
    let spec = Spec::default_spec();
    let res = RunResult {
        path: Some(PathResult { crpr_common_point: "clk_root/X".into(), spice_arrival: vec![], sdf_arrival: vec![], compares: vec![], files: vec![], port_drive: vec![] }),
        ..RunResult::default()
    };
    let text = markdown(&spec, &res);
    assert!(text.contains("round trip") && text.contains("not the models"), "{text}");
}

/// The path section gives each port's tuning and its miss, a row per port
/// and edge, with the target, the tuned capacitor and the measured slew; a
/// path result without rows (an older result) prints no table.
#[test]
fn path_section_gives_the_ports_tuning_and_miss() {
    use crate::model::Edge;
    use crate::results::PortDrive;
    let spec = Spec::default_spec();
    let row = |port: &str, edge, tuned, slew_ns: f64| PortDrive { port: port.into(), edge, tuned, target_ns: 0.1, cx_pf: 0.0504312, slew_ns, miss: slew_ns / 0.1 - 1.0 };
    let p = PathResult {
        crpr_common_point: "clk_root/X".into(),
        spice_arrival: vec![],
        sdf_arrival: vec![],
        compares: vec![],
        files: vec![],
        port_drive: vec![row("clk", Edge::Rise, true, 0.100034), row("clk", Edge::Fall, false, 0.1213), row("din", Edge::Rise, true, 0.09987)],
    };
    let res = RunResult { path: Some(p.clone()), ..RunResult::default() };
    let text = markdown(&spec, &res);
    assert!(text.contains("| port | edge | tuned | target ns | capacitor pF | ngspice slew ns | miss |"), "{text}");
    assert!(text.contains("| clk | rise | yes | 0.1000 | 0.05043 | 0.10003 | +0.034% |"), "{text}");
    assert!(text.contains("| clk | fall | no | 0.1000 | 0.05043 | 0.12130 | +21.300% |"), "{text}");
    assert!(text.contains("| din | rise | yes | 0.1000 | 0.05043 | 0.09987 | -0.130% |"), "{text}");
    assert!(text.contains("pre-driver sky130_fd_sc_hd__inv_6") && text.contains("within 1% of it"), "{text}");
    // The table sits in the path section, before the SDF round trip.
    assert!(text.find("## Spine path").unwrap() < text.find("| port | edge").unwrap() && text.find("| port | edge").unwrap() < text.find("round trip").unwrap());
    let none = RunResult { path: Some(PathResult { port_drive: vec![], ..p }), ..RunResult::default() };
    assert!(!markdown(&spec, &none).contains("| port | edge"));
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
        not_written: None,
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

/// A step check of one kind: a table group moved `change` ns on 1 ns (bound
/// 2 ps), a capacitance group and a direct-run group inside their bounds.
fn step_check(change: f64) -> crate::results::StepCheck {
    use crate::judge::step::{group, Bound, EntryChange, CAPACITANCE, DIRECT};
    let b = Bound { rel: 0.002, abs: 0.0005 };
    let e = |at: &str, base: f64, fine: f64, b: Bound| EntryChange::new(at.into(), base, fine, b).unwrap();
    crate::results::StepCheck {
        kind: "plain".into(),
        counts: vec![crate::results::RunCount { session: "combinational".into(), points: 49, runs: 52, check_points: 49, check_runs: 50 }],
        groups: vec![
            group("plain", "cell_rise", "c A->X side {} cell_rise", vec![e("(0.1 ns, 0.01 pF)", 1.0, 1.0 + change, b), e("(0.2 ns, 0.01 pF)", 1.0, 1.0, b)]).unwrap(),
            group("plain", CAPACITANCE, "c A capacitance", vec![e("rise_capacitance", 0.002, 0.002002, Bound { rel: 0.002, abs: 0.0 })]).unwrap(),
            group("plain", DIRECT, "c A->X direct runs", vec![e("side {} (0.19 ns, 0.015 pF) input rise from output 0: output rise delay", 0.3, 0.3001, Bound { rel: 0.005, abs: 0.001 })]).unwrap(),
        ],
    }
}

#[test]
fn step_check_section_gives_counts_largest_changes_and_cost() {
    let spec = Spec::default_spec();
    let sc = step_check(0.0015);
    let mut res = RunResult { step_checks: vec![sc], ..RunResult::default() };
    res.pool_busy = Some(crate::results::PoolBusy { sessions: 10, seconds: 100.0, check_sessions: 9, check_seconds: 150.0 });
    let text = markdown(&spec, &res);
    let sec = &text[text.find("## Step check").unwrap()..text.find("## Yosys mapping check").unwrap()];
    // Run counts: 52 runs of 49 points, 3 repeats; 50 in the check, 1 repeat.
    assert!(sec.contains("| combinational | 49 | 52 | 3 | 49 | 50 | 1 |"), "{sec}");
    // The largest table change in ps and %, and the cost.
    assert!(sec.contains("- tables: 0 of 2 values past the bound; largest change +1.500 ps (+0.150%)"), "{sec}");
    assert!(sec.contains("| cell_rise | 1 | 2 | 0 | +1.500 ps (+0.150%) |"), "{sec}");
    assert!(sec.contains("+0.0020 fF (+0.100%)"), "{sec}");
    assert!(sec.contains("+0.100 ps (+0.033%)"), "{sec}");
    assert!(sec.contains("1.50 times as much"), "{sec}");
    // The rule's figures come from the spec.
    assert!(sec.contains(&format!("at most {} of the fastest edge", spec.sample.max_step_fraction)), "{sec}");
    assert!(sec.contains(&format!("divided by {}", spec.sample.step_check.divide)), "{sec}");
}

#[test]
fn step_check_past_the_bound_is_counted_and_listed() {
    let spec = Spec::default_spec();
    let sc = step_check(0.0021);
    let rows: Vec<JudgedRow> = sc
        .groups
        .iter()
        .map(|g| JudgedRow { judged: Judged::Written, row: crate::judge::step::gate_row(Gate::StepConvergence, g) })
        .collect();
    let res = RunResult { step_checks: vec![sc], gates: rows, ..RunResult::default() };
    let text = markdown(&spec, &res);
    assert!(text.contains("- tables: 1 of 2 values past the bound"), "{text}");
    // The miss is listed with the written files' rows; the passing step rows are not.
    let list = &text[text.find("## Gate rows on the written files").unwrap()..];
    assert!(list.contains("MISS step_convergence plain c A->X side {} cell_rise"), "{list}");
    assert!(!list.contains("c A capacitance"), "{list}");
    assert!(text.starts_with("# Eclat run report") && text.contains("Verdict: 3 gate rows judged on the written files, 1 missed"), "{text}");
}

#[test]
fn step_check_not_run_says_so() {
    let spec = Spec::default_spec();
    let text = markdown(&spec, &RunResult::default());
    assert!(text.contains("## Step check\n\nThe step check did not run in this run."), "{text}");
}

/// The known-misses section gives each known miss with this run's figure
/// beside the recorded one, marks a known miss that passes, one whose figure
/// moved and a new miss, and says when the file was not judged.
#[test]
fn known_misses_section_gives_each_row_with_its_verdict() {
    use crate::judge::gate::Gate;
    use crate::judge::known::{judge, KnownFile, KnownMiss};
    let r = |item: &str, value: f64| JudgedRow {
        judged: crate::results::Judged::Select,
        row: GateRow { gate: Gate::KitMedian, kind: "extracted".into(), item: item.into(), value, limit: 0.1, pass: value <= 0.1, detail: String::new() },
    };
    let k = |item: &str| KnownMiss { spec: "eclat".into(), kind: "extracted".into(), item: item.into(), gate: Gate::KitMedian, error: 0.125, run: "eclat run at abc".into(), reason: "x".into() };
    let gates = vec![r("cell_a A->X", 0.125), r("cell_b B->X", 0.05), r("cell_c C->X", 0.11), r("cell_d D->X", 0.13)];
    let mut res = RunResult { gates, ..RunResult::default() };
    res.known = Some(judge(&KnownFile { miss: vec![k("cell_a A->X"), k("cell_b B->X"), k("cell_d D->X")], test_miss: vec![] }, "eclat", &res.gates, false));
    let text = markdown(&Spec::default_spec(), &res);
    let line = |item: &str| text.lines().find(|l| l.starts_with(&format!("| {item} |"))).unwrap_or_else(|| panic!("{item}: {text}")).to_string();
    assert!(line("cell_a A->X").contains("| 0.1250 |") && line("cell_a A->X").contains("0.1250 (eclat run at abc)") && line("cell_a A->X").ends_with("| known miss |"));
    assert!(line("cell_b B->X").contains("| 0.0500 |") && line("cell_b B->X").contains("NOW PASSES"));
    assert!(line("cell_c C->X").contains("| 0.1100 |") && line("cell_c C->X").contains("NEW MISS"));
    let d = line("cell_d D->X");
    assert!(d.contains("| 0.1300 |") && d.contains("0.1250 (eclat run at abc)") && d.contains("MOVED +0.0050") && d.contains("fails the run"), "{d}");
    assert!(text.contains("against the file of known misses: 3 failures"), "{text}");
    let none = markdown(&Spec::default_spec(), &RunResult::default());
    assert!(none.contains("## Known misses") && none.contains("Not judged: the run stopped before its gates"));
}

#[test]
fn arc_table_gives_the_worst_table_and_the_median_over_all_entries() {
    // An arc with cell_fall 20% off the kit and the other tables 1% off: the
    // kit median column gives the worst table (20.0%, a miss), the next column
    // names cell_fall as past the limit and keeps the median over all 36
    // entries (1.0%) beside each table's.
    use crate::judge::gate::kit_median_arc;
    use crate::model::{ArcId, ArcModel, Table, TableKind, TimingSense, TimingType};
    let t = Table { index_1: vec![0.01, 0.1], index_2: vec![0.001, 0.01], values: vec![vec![0.1, 0.2], vec![0.15, 0.3]] };
    let arc = |f: [f64; 4]| ArcModel {
        arc: ArcId { cell: "c".into(), related_pin: "A".into(), pin: "X".into() },
        timing_type: TimingType::Combinational,
        timing_sense: TimingSense::PositiveUnate,
        tables: TableKind::ALL
            .iter()
            .zip(f)
            .map(|(k, f)| (*k, Table { values: t.values.iter().map(|r| r.iter().map(|v| v * f).collect()).collect(), ..t.clone() }))
            .collect(),
    };
    let spec = Spec::default_spec();
    let row = kit_median_arc("plain", &arc([1.01, 1.2, 1.01, 1.01]), &arc([1.0; 4]), 0.1).unwrap();
    let res = RunResult { libraries: vec![library(&[])], gates: vec![JudgedRow { judged: Judged::Select, row }], ..RunResult::default() };
    let text = markdown(&spec, &res);
    let line = text.lines().find(|l| l.starts_with("| c A->X |")).expect("arc row");
    assert!(line.starts_with("| c A->X | 20.0% MISS | past the limit: cell_fall; cell_rise 1.0% (signed +1.0%), cell_fall 20.0% (signed +20.0%)"), "{line}");
    assert!(line.contains("; all entries 1.0% (signed +1.0%) |"), "{line}");
}

#[test]
fn a_library_not_written_or_that_cannot_time_the_spine_says_so_at_the_top() {
    let spec = Spec::default_spec();
    let mut unwritten = library(&[]);
    unwritten.not_written = Some("the select step left out every cell the run characterized: buf (buf A capacitance 11.1% > 10%)".into());
    let text = markdown(&spec, &RunResult { libraries: vec![unwritten], ..RunResult::default() });
    let top = top_of(&text);
    assert!(
        top.contains("**plain netlists: NO LIBRARY WRITTEN (eclat_hd_plain_tt not written): the select step left out every cell the run characterized: buf (buf A capacitance 11.1% > 10%).**"),
        "{top}"
    );
    assert!(text.contains("NO LIBRARY WRITTEN: eclat_hd_plain_tt was not written"), "{text}");
    let text = markdown(&spec, &RunResult { libraries: vec![library(&["ff CLK->Q (rising_edge)"])], ..RunResult::default() });
    let top = top_of(&text);
    assert!(top.contains("**plain library eclat_hd_plain_tt: cannot time the spine: the data path ff_launch/CLK -> ff_capture/D needs ff CLK->Q (rising_edge).**"), "{top}");
    assert!(!top.contains("NO LIBRARY WRITTEN"), "{top}");
    // A library that times the spine gives no line (the setup check it cannot time does not count).
    let text = markdown(&spec, &RunResult { libraries: vec![library(&[])], ..RunResult::default() });
    let top = top_of(&text);
    assert!(!top.contains("cannot time") && !top.contains("NO LIBRARY"), "{top}");
}
