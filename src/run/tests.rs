//! Unit tests of src/run/mod.rs: the options check, what a partial run did not
//! run, the verdict and exit code, a run that stops, and the rule that no
//! production code reads a file under tests/.

use super::*;
use crate::judge::gate::{Gate, GateRow};
use crate::results::{Judged, JudgedRow, RUN_INCOMPLETE};

const AO: &str = "sky130_fd_sc_hd__a2bb2o_1";

fn opts() -> RunOptions {
    RunOptions { spec: Spec::default_spec(), out: "runs/none".into(), cells: None, kinds: None, workers: None, no_path: false, no_step_check: false, no_comparisons: false, known: crate::judge::known::KnownFile::default() }
}

fn temp(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("eclat-run-test-{}-{tag}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

#[test]
fn options_checked_before_anything_runs() {
    assert!(check_options(&opts()).is_ok());
    let o = RunOptions { cells: Some(vec![AO.into()]), no_path: true, ..opts() };
    assert!(check_options(&o).is_ok());
    // A cell subset without --no-path cannot run the path stages.
    let o = RunOptions { cells: Some(vec![AO.into()]), ..opts() };
    let e = check_options(&o).unwrap_err();
    assert!(e.contains("sky130_fd_sc_hd__dfxtp_1") && e.contains("--no-path"), "{e}");
    // Nor without the default netlist kind.
    let o = RunOptions { kinds: Some(vec!["plain".into()]), ..opts() };
    assert!(check_options(&o).unwrap_err().contains("extracted"));
    let o = RunOptions { kinds: Some(vec!["plain".into()]), no_path: true, ..opts() };
    assert!(check_options(&o).is_ok());
    for bad in [
        RunOptions { cells: Some(vec!["sky130_fd_sc_hd__inv_1".into()]), no_path: true, ..opts() },
        RunOptions { cells: Some(vec![]), no_path: true, ..opts() },
        RunOptions { kinds: Some(vec![]), no_path: true, ..opts() },
        RunOptions { kinds: Some(vec!["gds".into()]), no_path: true, ..opts() },
    ] {
        assert!(check_options(&bad).is_err(), "{:?} {:?}", bad.cells, bad.kinds);
    }
}

#[test]
fn a_whole_run_leaves_nothing_out_and_each_option_says_what_it_leaves_out() {
    assert!(not_run(&opts()).is_empty());
    let n = not_run(&RunOptions { no_path: true, ..opts() });
    assert_eq!(n.len(), 2);
    assert!(n[0].starts_with("Yosys mapping check") && n[1].contains("timed_path") && n[1].contains("sdf_arrival"), "{n:?}");
    let n = not_run(&RunOptions { cells: Some(vec![AO.into()]), no_path: true, ..opts() });
    assert!(n[0].contains("sky130_fd_sc_hd__dfxtp_1") && n[0].contains("sky130_fd_sc_hd__clkbuf_4") && !n[0].contains(AO), "{n:?}");
    let n = not_run(&RunOptions { kinds: Some(vec!["extracted".into()]), no_path: true, ..opts() });
    assert!(n[0].starts_with("netlist kind plain"), "{n:?}");
    // Every cell and kind named again is a whole run.
    let all: Vec<String> = opts().spec.sample.cells.iter().map(|c| c.name.clone()).collect();
    assert!(not_run(&RunOptions { cells: Some(all), kinds: Some(vec!["plain".into(), "extracted".into()]), ..opts() }).is_empty());
}

#[test]
fn unmet_rows_list_what_was_not_run() {
    let res = RunResult { not_run: not_run(&RunOptions { no_path: true, ..opts() }), ..RunResult::default() };
    let rows = unmet_rows(&res, &crate::judge::known::KnownFile::default());
    assert_eq!(rows.len(), 2);
    assert!(rows.iter().all(|r| r.what == "not run"));
}

fn row(pass: bool) -> JudgedRow {
    JudgedRow {
        judged: Judged::Written,
        row: GateRow { gate: Gate::Unseen, kind: "extracted".into(), item: format!("{AO} B1->X"), value: if pass { 0.01 } else { 0.06 }, limit: 0.05, pass, detail: String::new() },
    }
}

fn met(partial: bool, pass: bool) -> Result<RunResult, String> {
    let mut r = RunResult::default();
    r.gates.push(row(true));
    r.gates.push(row(pass));
    if partial {
        r.not_run.push("path stages (--no-path)".into());
    }
    r.known = Some(crate::judge::known::judge(&crate::judge::known::KnownFile::default(), "eclat", &r.gates, partial));
    Ok(r)
}

/// A run whose written rows pass, with one select-stage row of `item` that
/// passes or misses (at 0.06), judged against a file that lists `listed`
/// items at 0.06.
fn with_select(partial: bool, pass: bool, listed: &[&str]) -> Result<RunResult, String> {
    with_select_at(partial, pass, listed, 0.06)
}

/// [`with_select`] with the file recording `error` for each listed item.
fn with_select_at(partial: bool, pass: bool, listed: &[&str], error: f64) -> Result<RunResult, String> {
    use crate::judge::known::{judge, KnownFile, KnownMiss};
    let mut r = met(partial, true).unwrap();
    let mut sel = row(pass);
    sel.judged = Judged::Select;
    r.gates.push(sel);
    let file = KnownFile {
        miss: listed
            .iter()
            .map(|i| KnownMiss { spec: "eclat".into(), kind: "extracted".into(), item: i.to_string(), gate: Gate::Unseen, error, run: "r".into(), reason: "x".into() })
            .collect(),
        test_miss: vec![],
    };
    r.known = Some(judge(&file, "eclat", &r.gates, partial));
    Ok(r)
}

#[test]
fn select_stage_misses_are_judged_against_the_known_misses() {
    let out = Path::new("runs/x");
    let item = format!("{AO} B1->X");
    for p in [false, true] {
        // A new miss fails, whole or partial.
        let v = finish_to(&with_select(p, false, &[]), out, None);
        assert_eq!(v.code, 3, "partial {p}");
        assert!(v.stderr.iter().any(|l| l.contains("NEW MISS") && l.contains(&item)), "{:?}", v.stderr);
        // A listed miss does not.
        let v = finish_to(&with_select(p, false, &[&item]), out, None);
        assert_eq!(v.code, 0, "partial {p}: {:?}", v.stderr);
        // A listed item that passes fails until it is removed.
        let v = finish_to(&with_select(p, true, &[&item]), out, None);
        assert_eq!(v.code, 3, "partial {p}");
        assert!(v.stderr.iter().any(|l| l.contains("NOW PASSES") && l.contains(&item)), "{:?}", v.stderr);
        assert_eq!(finish_to(&with_select(p, true, &[]), out, None).code, 0);
        // A listed miss whose figure moved past the tolerance fails.
        let v = finish_to(&with_select_at(p, false, &[&item], 0.06 - 2.0 * crate::judge::known::FIGURE_TOLERANCE), out, None);
        assert_eq!(v.code, 3, "partial {p}");
        assert!(v.stderr.iter().any(|l| l.contains("KNOWN MISS MOVED") && l.contains(&item)), "{:?}", v.stderr);
    }
    // A run that reached its gates but was never judged against the file fails.
    let mut r = met(false, true).unwrap();
    r.known = None;
    let v = finish_to(&Ok(r), out, None);
    assert_eq!(v.code, 3);
    assert!(v.stderr.iter().any(|l| l.contains("known misses was not judged")), "{:?}", v.stderr);
}

#[test]
fn verdict_lines_and_exit_codes() {
    let out = Path::new("runs/x");
    let whole = finish_to(&met(false, true), out, None);
    assert_eq!(whole.code, 0);
    assert!(whole.stdout.last().unwrap().contains("every gate on the written files met"));
    assert!(!whole.stdout.iter().any(|l| l.contains("PARTIAL")));

    let partial = finish_to(&met(true, true), out, None);
    assert_eq!(partial.code, 0);
    assert!(partial.stdout.iter().any(|l| l.contains("PARTIAL run") && l.contains("--no-path")), "{:?}", partial.stdout);
    assert!(!partial.stdout.iter().any(|l| l.contains("every gate on the written files met")), "a partial run claims every gate");

    for p in [false, true] {
        let missed = finish_to(&met(p, false), out, None);
        assert_eq!(missed.code, 3, "partial {p}");
        assert!(missed.stderr.iter().any(|l| l.contains("MISS")), "{:?}", missed.stderr);
    }
    let err = finish_to(&Err("tool sta not found on PATH".into()), out, None);
    assert_eq!(err.code, 1);
    assert!(err.stderr[0].contains("ERROR: tool sta not found"));
    // The folder's mark is named only when it is there (a wrong option touches nothing).
    assert_eq!(err.stderr.len(), 1, "{:?}", err.stderr);
    let d = temp("verdict-marked");
    std::fs::write(d.join(RUN_INCOMPLETE), "x").unwrap();
    let err = finish_to(&Err("stopped".into()), &d, None);
    assert!(err.stderr.iter().any(|l| l.contains("did not finish")), "{:?}", err.stderr);
}

#[test]
fn publish_of_a_partial_run_is_refused_with_exit_1() {
    let d = temp("publish-partial");
    let top = d.join("top");
    let v = finish_to(&met(true, true), &d, Some(&top));
    assert_eq!(v.code, 1);
    assert!(v.stderr.iter().any(|l| l.contains("refuses a partial run")), "{:?}", v.stderr);
    assert!(!top.exists());
}

#[test]
fn a_run_that_stops_leaves_its_folder_marked_and_no_previous_output() {
    let d = temp("stopped");
    for f in folder::OUTPUT_FILES {
        std::fs::write(d.join(f), "[]").unwrap();
    }
    std::fs::create_dir_all(d.join("extracted")).unwrap();
    std::fs::write(d.join("extracted/old.lib"), "old").unwrap();
    assert!(crate::judge::unmet::list(Some(&d), &crate::judge::known::KnownFile::default()).is_ok(), "the previous run's folder reads as finished");
    let mut spec = Spec::default_spec();
    spec.kit.pdk = "no_such_kit_for_this_test".into();
    let o = RunOptions { spec, out: d.clone(), ..opts() };
    let e = run(&o).unwrap_err();
    assert!(d.join(RUN_INCOMPLETE).exists(), "no mark after an error: {e}");
    assert!(!d.join("extracted/old.lib").exists(), "the previous run's Liberty is left looking current");
    let report = std::fs::read_to_string(d.join("report.md")).unwrap_or_else(|x| panic!("{x}: run error {e}"));
    assert!(report.starts_with("# RUN STOPPED WITH AN ERROR"), "{report}");
    let mark = std::fs::read_to_string(d.join(RUN_INCOMPLETE)).unwrap();
    assert!(mark.contains("stopped with an error"), "{mark}");
    assert!(crate::judge::unmet::list(Some(&d), &crate::judge::known::KnownFile::default()).is_err(), "eclat unmet passes a run that did not finish");
    // Publishing it is refused too.
    let res = RunResult::default();
    assert!(publish::publish_to(&d, &res, &d.join("top")).is_err());
}

/// Production source files: every .rs under src/ but the unit tests
/// (tests.rs, files under a tests/ folder) and the Liberty test data.
fn production_files(dir: &Path, out: &mut Vec<PathBuf>) {
    for e in std::fs::read_dir(dir).unwrap() {
        let p = e.unwrap().path();
        let name = p.file_name().unwrap().to_string_lossy().to_string();
        if p.is_dir() {
            if name != "tests" {
                production_files(&p, out);
            }
        } else if name.ends_with(".rs") && name != "tests.rs" && name != "test_data.rs" {
            out.push(p);
        }
    }
}

#[test]
fn no_production_code_reads_a_file_under_tests() {
    let mut files = Vec::new();
    production_files(&Path::new(env!("CARGO_MANIFEST_DIR")).join("src"), &mut files);
    assert!(files.len() > 20, "{files:?}");
    let mut hits = Vec::new();
    for f in &files {
        for (n, l) in std::fs::read_to_string(f).unwrap().lines().enumerate() {
            let code = l.split("//").next().unwrap_or("");
            if code.contains("tests/") {
                hits.push(format!("{}:{}: {}", f.display(), n + 1, l.trim()));
            }
        }
    }
    assert!(hits.is_empty(), "production code names a path under tests/:\n{}", hits.join("\n"));
}

#[test]
fn leaving_out_the_step_check_is_a_partial_run_that_names_its_gates() {
    let o = RunOptions { no_step_check: true, ..opts() };
    let n = not_run(&o);
    assert_eq!(n.len(), 1, "{n:?}");
    assert!(n[0].contains("--no-step-check") && n[0].contains("step_convergence") && n[0].contains("step_convergence_direct"), "{n:?}");
    assert!(not_run(&opts()).is_empty());
}

#[test]
fn leaving_out_the_comparisons_is_a_partial_run_that_says_so() {
    let n = not_run(&RunOptions { no_comparisons: true, ..opts() });
    assert_eq!(n.len(), 1, "{n:?}");
    assert!(n[0].contains("--no-comparisons") && n[0].contains("kit medians"), "{n:?}");
    // With no comparison in the spec there is nothing to leave out.
    let mut spec = Spec::default_spec();
    spec.sample.comparisons.clear();
    assert!(not_run(&RunOptions { spec, no_comparisons: true, ..opts() }).is_empty());
}

#[test]
fn kinds_outside_the_spec_gated_list_are_refused() {
    // A known netlist kind that the spec runs only as a comparison.
    let o = RunOptions { kinds: Some(vec!["plain".into(), "nokit_extracted".into()]), no_path: true, ..opts() };
    assert!(check_options(&o).is_err());
    let mut spec = Spec::default_spec();
    spec.sample.netlist_kinds = vec!["plain".into()];
    let o = RunOptions { spec, kinds: Some(vec!["extracted".into()]), no_path: true, ..opts() };
    assert!(check_options(&o).unwrap_err().contains("not one of the spec's gated kinds"), "{:?}", check_options(&o));
}

/// A library of `kind` whose data path lacks the arcs `missing`, written
/// unless `not_written` gives why not.
fn library(kind: &str, missing: &[&str], not_written: Option<&str>) -> crate::results::LibraryResult {
    use crate::results::PathTiming;
    crate::results::LibraryResult {
        kind: kind.into(),
        library: format!("eclat_hd_{kind}_tt"),
        liberty: format!("runs/x/{kind}/eclat_hd_{kind}_tt.lib").into(),
        netlists: Default::default(),
        arcs_written: vec![],
        left_out: vec![],
        kit_caps: vec![],
        tightness: vec![],
        timing: vec![
            PathTiming { path: "launch clock path clk -> ff/CLK".into(), spine: true, needs: vec!["buf A->X (combinational)".into()], missing: vec![] },
            PathTiming {
                path: "data path ff/CLK -> ff2/D".into(),
                spine: true,
                needs: vec!["ff CLK->Q (rising_edge)".into()],
                missing: missing.iter().map(|s| s.to_string()).collect(),
            },
            PathTiming { path: "setup check at ff2/D".into(), spine: false, needs: vec!["ff CLK->D (setup_rising)".into()], missing: vec!["ff CLK->D (setup_rising)".into()] },
        ],
        not_written: not_written.map(String::from),
    }
}

/// A met partial run with the given libraries.
fn met_with(libraries: Vec<crate::results::LibraryResult>) -> Result<RunResult, String> {
    let mut r = met(true, true).unwrap();
    r.libraries = libraries;
    Ok(r)
}

#[test]
fn a_kind_with_no_library_written_says_so_in_the_verdict_and_keeps_the_gates_exit_code() {
    let out = Path::new("runs/x");
    let why = "the select step left out every cell the run characterized: buf (buf A capacitance 11.1% > 10%)";
    let v = finish_to(&met_with(vec![library("extracted", &[], None), library("plain", &[], Some(why))]), out, None);
    assert_eq!(v.code, 0, "{:?}", v.stderr);
    let lines: Vec<&String> = v.stdout.iter().filter(|l| l.contains("NO LIBRARY WRITTEN")).collect();
    assert_eq!(lines.len(), 1, "{:?}", v.stdout);
    assert!(lines[0].starts_with("eclat run: plain netlists: NO LIBRARY WRITTEN (eclat_hd_plain_tt not written)") && lines[0].contains(why), "{}", lines[0]);
    // Not the extracted one, which was written and can time the spine.
    assert!(!v.stdout.iter().any(|l| l.contains("extracted library") || l.contains("extracted netlists")), "{:?}", v.stdout);
    // The same with a gate miss still ends 3.
    let mut r = met_with(vec![library("plain", &[], Some(why))]).unwrap();
    r.gates.push(row(false));
    assert_eq!(finish_to(&Ok(r), out, None).code, 3);
}

#[test]
fn a_library_that_cannot_time_the_spine_says_so_in_the_verdict() {
    let out = Path::new("runs/x");
    let v = finish_to(&met_with(vec![library("extracted", &[], None), library("plain", &["ff CLK->Q (rising_edge)"], None)]), out, None);
    assert_eq!(v.code, 0);
    let lines: Vec<&String> = v.stdout.iter().filter(|l| l.contains("cannot time the spine")).collect();
    assert_eq!(lines.len(), 1, "{:?}", v.stdout);
    assert_eq!(lines[0], "eclat run: plain library eclat_hd_plain_tt: cannot time the spine: the data path ff/CLK -> ff2/D needs ff CLK->Q (rising_edge)");
    // The setup check, which no library holds, does not count; nor does a library that times the spine.
    let v = finish_to(&met_with(vec![library("extracted", &[], None)]), out, None);
    assert!(!v.stdout.iter().any(|l| l.contains("cannot time") || l.contains("NO LIBRARY")), "{:?}", v.stdout);
    // The notices come before the last line, the verdict.
    let v = finish_to(&met_with(vec![library("plain", &["ff CLK->Q (rising_edge)"], None)]), out, None);
    let at = v.stdout.iter().position(|l| l.contains("cannot time the spine")).unwrap();
    assert_eq!(at + 2, v.stdout.len(), "{:?}", v.stdout);
}

#[test]
fn a_library_not_written_is_a_row_of_the_unmet_list() {
    let why = "the select step left out every cell the run characterized: buf (buf A capacitance 11.1% > 10%)";
    let res = met_with(vec![library("extracted", &["ff CLK->Q (rising_edge)"], None), library("plain", &[], Some(why))]).unwrap();
    let rows: Vec<Unmet> = unmet_rows(&res, &crate::judge::known::KnownFile::default()).into_iter().filter(|r| r.what == "no library").collect();
    assert_eq!(rows.len(), 1, "{rows:?}");
    assert_eq!(rows[0].item, "plain library eclat_hd_plain_tt (plain netlists)");
    assert_eq!(rows[0].why, format!("not written: {why}"));
    // Written libraries give no such row, whether they time the spine or not.
    let res = met_with(vec![library("extracted", &["ff CLK->Q (rising_edge)"], None)]).unwrap();
    assert!(!unmet_rows(&res, &crate::judge::known::KnownFile::default()).iter().any(|r| r.what == "no library"));
}

#[test]
fn the_path_stages_refuse_a_default_library_not_written() {
    let spec = Spec::default_spec();
    let mut res = RunResult::default();
    res.libraries.push(library("extracted", &[], Some("every cell left out")));
    let e = default_library(&spec, &res).unwrap_err();
    assert!(e.contains("eclat_hd_extracted_tt") && e.contains("not written: every cell left out"), "{e}");
    res.libraries[0].not_written = None;
    assert!(default_library(&spec, &res).is_ok());
}

#[test]
fn every_written_liberty_goes_to_the_mapping_stage() {
    let why = "the select step left out every cell the run characterized";
    let comp = vec![("eclat_hd_extracted_ramp_tt".to_string(), PathBuf::from("runs/x/comparison/extracted_ramp/eclat_hd_extracted_ramp_tt.lib"))];
    let names = |libs: Vec<(String, PathBuf)>| libs.into_iter().map(|(n, _)| n).collect::<Vec<_>>();
    // Both gated libraries, whichever is written first, then the comparison library.
    let libs = vec![library("extracted", &[], None), library("plain", &[], None)];
    let got = written_liberties(&libs, &comp);
    assert_eq!(got[1].1, libs[1].liberty);
    assert_eq!(names(got), ["eclat_hd_extracted_tt", "eclat_hd_plain_tt", "eclat_hd_extracted_ramp_tt"]);
    let libs = vec![library("plain", &[], None), library("extracted", &[], None)];
    assert_eq!(names(written_liberties(&libs, &[])), ["eclat_hd_plain_tt", "eclat_hd_extracted_tt"]);
    // A kind that wrote no library is not mapped, in either place.
    let libs = vec![library("extracted", &[], Some(why)), library("plain", &[], None)];
    assert_eq!(names(written_liberties(&libs, &comp)), ["eclat_hd_plain_tt", "eclat_hd_extracted_ramp_tt"]);
    let libs = vec![library("extracted", &[], None), library("plain", &[], Some(why))];
    assert_eq!(names(written_liberties(&libs, &comp)), ["eclat_hd_extracted_tt", "eclat_hd_extracted_ramp_tt"]);
}
