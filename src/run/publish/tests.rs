//! Unit tests of src/run/publish.rs, publishing made-up runs into folders
//! under the system's temporary folder.

use super::*;
use crate::results::{PathTiming, RUN_INCOMPLETE};
use std::path::PathBuf;

fn temp(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("eclat-publish-test-{}-{tag}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn timing(spine_missing: &[&str]) -> Vec<PathTiming> {
    vec![
        PathTiming { path: "launch clock path".into(), spine: true, needs: vec!["buf A->X (combinational)".into()], missing: vec![] },
        PathTiming {
            path: "data path".into(),
            spine: true,
            needs: vec!["ff CLK->Q (rising_edge)".into()],
            missing: spine_missing.iter().map(|s| s.to_string()).collect(),
        },
        PathTiming { path: "setup check at ff/D".into(), spine: false, needs: vec!["ff CLK->D (setup_rising)".into()], missing: vec!["ff CLK->D (setup_rising)".into()] },
    ]
}

fn library(dir: &Path, kind: &str, spine_missing: &[&str]) -> LibraryResult {
    let liberty = dir.join(format!("lib_{kind}.lib"));
    std::fs::write(&liberty, format!("library (lib_{kind}) {{ }}\n")).unwrap();
    LibraryResult {
        kind: kind.into(),
        library: format!("lib_{kind}"),
        liberty,
        netlists: Default::default(),
        arcs_written: vec![],
        left_out: vec![],
        kit_caps: vec![],
        tightness: vec![],
        timing: timing(spine_missing),
        not_written: None,
    }
}

/// A finished run folder with a report and two libraries: one that can time
/// the spine and one whose data path lacks an arc.
fn finished_run(tag: &str) -> (PathBuf, RunResult, PathBuf) {
    let d = temp(tag);
    let run = d.join("run");
    std::fs::create_dir_all(&run).unwrap();
    std::fs::write(run.join("report.md"), "# report\n").unwrap();
    let mut res = RunResult::default();
    res.libraries.push(library(&run, "extracted", &[]));
    res.libraries.push(library(&run, "plain", &["ff CLK->Q (rising_edge)"]));
    (run, res, d.join("top"))
}

#[test]
fn a_library_that_cannot_time_the_spine_is_left_out_with_its_reason() {
    let (run, res, top) = finished_run("coverage");
    std::fs::create_dir_all(top.join("samples")).unwrap();
    std::fs::write(top.join("samples/lib_plain.lib"), "stale").unwrap();
    let done = publish_to(&run, &res, &top).unwrap();
    assert_eq!(std::fs::read_to_string(top.join("reports/spine-report.md")).unwrap(), "# report\n");
    assert!(top.join("samples/lib_extracted.lib").exists());
    assert!(!top.join("samples/lib_plain.lib").exists(), "the stale copy stays");
    let readme = std::fs::read_to_string(top.join("samples/README.md")).unwrap();
    let plain = readme.lines().find(|l| l.contains("lib_plain.lib")).unwrap();
    assert!(plain.contains("NOT PUBLISHED") && plain.contains("ff CLK->Q (rising_edge)") && plain.contains("data path"), "{plain}");
    let ext = readme.lines().find(|l| l.contains("lib_extracted.lib")).unwrap();
    assert!(!ext.contains("NOT"), "{ext}");
    assert!(readme.contains("setup check at ff/D"), "{readme}");
    assert!(done.iter().any(|l| l.contains("lib_plain left out of samples/")), "{done:?}");
}

#[test]
fn a_partial_run_is_refused() {
    let (run, mut res, top) = finished_run("partial");
    res.not_run.push("path stages (--no-path)".into());
    let e = publish_to(&run, &res, &top).unwrap_err();
    assert!(e.contains("partial") && e.contains("--no-path"), "{e}");
    assert!(!top.exists(), "a refused publish wrote files");
}

#[test]
fn an_unfinished_run_folder_is_refused() {
    let (run, res, top) = finished_run("unfinished");
    std::fs::write(run.join(RUN_INCOMPLETE), "command: x\n").unwrap();
    let e = publish_to(&run, &res, &top).unwrap_err();
    assert!(e.contains("did not finish"), "{e}");
    assert!(!top.exists(), "a refused publish wrote files");
}

#[test]
fn a_missing_report_fails() {
    let (run, res, top) = finished_run("noreport");
    std::fs::remove_file(run.join("report.md")).unwrap();
    assert!(publish_to(&run, &res, &top).is_err());
}

#[test]
fn no_path_judged_is_no_spine_timed() {
    let d = temp("nojudge");
    let mut l = library(&d, "extracted", &[]);
    l.timing.clear();
    assert!(unusable_reason(&l).is_some());
}

#[test]
fn a_library_not_written_is_not_published_and_says_why() {
    let (run, mut res, top) = finished_run("unwritten");
    res.libraries[1].not_written = Some("the select step left out every cell".into());
    std::fs::remove_file(&res.libraries[1].liberty).unwrap();
    let done = publish_to(&run, &res, &top).unwrap();
    assert!(done.iter().any(|l| l.contains("lib_plain left out of samples/: no library was written: the select step left out every cell")), "{done:?}");
    let readme = std::fs::read_to_string(top.join("samples/README.md")).unwrap();
    assert!(readme.contains("lib_plain.lib: NOT PUBLISHED (plain netlists): no library was written"), "{readme}");
}
