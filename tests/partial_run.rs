//! A partial run whose plain netlist kind writes no library (real ngspice,
//! Magic, Netgen and OpenSTA runs): clkbuf_4 alone on the embedded spec,
//! without the path, the step check or the comparisons (left out for time:
//! the probe of issue 20 ran without `--no-comparisons`). Plain clkbuf_4 is
//! left out (its A capacitance is a known miss of spec/known-misses.toml), so
//! the plain kind has no cell to write: the run writes no plain Liberty, says
//! so in its console verdict, at the top of its report and on the list of
//! unmet figures, and ends with the gates' exit code (0: the miss is known).

mod common;

use common::run_dir;
use std::process::Command;

const EXE: &str = env!("CARGO_BIN_EXE_eclat");
const CELL: &str = "sky130_fd_sc_hd__clkbuf_4";

#[test]
fn a_kind_whose_every_cell_is_left_out_writes_no_library_and_says_so() {
    let dir = run_dir("partial_run");
    let out = dir.join("run");
    let o = Command::new(EXE)
        .args(["run", "--cells", CELL, "--no-path", "--no-step-check", "--no-comparisons", "--workers", "2", "--out"])
        .arg(&out)
        .output()
        .expect("eclat runs");
    let (stdout, stderr) = (String::from_utf8_lossy(&o.stdout).into_owned(), String::from_utf8_lossy(&o.stderr).into_owned());
    assert_eq!(o.status.code(), Some(0), "stdout:\n{stdout}\nstderr:\n{stderr}");
    assert!(!out.join("RUN-INCOMPLETE").exists(), "the run folder is still marked");

    // No plain Liberty; the extracted one is written.
    let libs = |kind: &str| -> Vec<String> {
        std::fs::read_dir(out.join(kind))
            .unwrap()
            .map(|e| e.unwrap().file_name().to_string_lossy().into_owned())
            .filter(|n| n.ends_with(".lib"))
            .collect()
    };
    assert!(libs("plain").is_empty(), "a plain Liberty was written: {:?}", libs("plain"));
    assert_eq!(libs("extracted").len(), 1, "{:?}", libs("extracted"));

    // The console verdict.
    let notice = "plain netlists: NO LIBRARY WRITTEN (eclat_hd_plain_tt_025C_1v80 not written): the select step left out every cell the run characterized: sky130_fd_sc_hd__clkbuf_4 (sky130_fd_sc_hd__clkbuf_4 A capacitance";
    assert!(stdout.lines().any(|l| l.starts_with(&format!("eclat run: {notice}"))), "{stdout}");
    assert!(
        stdout.lines().any(|l| l.starts_with("eclat run: extracted library eclat_hd_extracted_tt_025C_1v80: cannot time the spine: the data path")),
        "{stdout}"
    );
    assert!(!stderr.contains("ERROR"), "{stderr}");

    // The report's top (before its first section).
    let report = std::fs::read_to_string(out.join("report.md")).unwrap();
    let top = &report[..report.find("\n## ").unwrap_or(report.len())];
    assert!(top.contains(&format!("**{notice}")), "{top}");
    assert!(top.contains("**extracted library eclat_hd_extracted_tt_025C_1v80: cannot time the spine:"), "{top}");

    // The list of unmet figures: unmet.json and `eclat unmet --run`.
    let rows: Vec<serde_json::Value> = serde_json::from_str(&std::fs::read_to_string(out.join("unmet.json")).unwrap()).unwrap();
    let row = rows.iter().find(|r| r["what"] == "no library").unwrap_or_else(|| panic!("no 'no library' row: {rows:?}"));
    assert_eq!(row["item"], "plain library eclat_hd_plain_tt_025C_1v80 (plain netlists)");
    assert!(row["why"].as_str().unwrap().starts_with("not written: the select step left out every cell"), "{row}");
    let u = Command::new(EXE).args(["unmet", "--run"]).arg(&out).output().expect("eclat unmet runs");
    let listed = String::from_utf8_lossy(&u.stdout);
    assert_eq!(u.status.code(), Some(0), "{listed}{}", String::from_utf8_lossy(&u.stderr));
    assert!(listed.lines().any(|l| l.contains("[no library] plain library eclat_hd_plain_tt_025C_1v80 (plain netlists): not written")), "{listed}");
}
