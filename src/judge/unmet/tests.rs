//! Unit tests of src/judge/unmet.rs.

use super::*;
use crate::judge::known::KnownFile;

#[test]
fn names_every_item_of_the_issue() {
    let text: String = not_built().iter().map(|r| format!("{} {}\n", r.item, r.why)).collect();
    for needle in [
        "dfrtp_2", "sdfxtp_1", "edfxtp_1", "dlxtp_1", "dlclkp_1", "recovery", "removal", "latch D->Q",
        "clock-gating", "min_pulse_width", "random", "loops", "asynchronous", "start cell", "case value",
        "bisection", "pushout", "one-stage", "1.5-stage", "10%", "histogram", "hold-side", "borrowing",
        "ss_100C_1v60", "playback",
    ] {
        assert!(text.contains(needle), "unmet list lacks {needle}");
    }
}

#[test]
fn missing_run_file_is_an_error() {
    let d = std::env::temp_dir().join("eclat-unmet-test-none");
    let _ = std::fs::create_dir_all(&d);
    let _ = std::fs::remove_file(d.join("unmet.json"));
    assert!(list(Some(&d), &KnownFile::default()).is_err());
}

/// A folder with an unmet.json of one row, and the mark when `unfinished`.
fn run_folder(tag: &str, unfinished: bool) -> std::path::PathBuf {
    let d = std::env::temp_dir().join(format!("eclat-unmet-test-{}-{tag}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    let left = vec![row("left out", "cell_x A->X (extracted netlist)", "kit_median 12.0% > 10%")];
    std::fs::write(d.join("unmet.json"), serde_json::to_string(&left).unwrap()).unwrap();
    if unfinished {
        std::fs::write(d.join(crate::results::RUN_INCOMPLETE), "command: eclat run\n").unwrap();
    }
    d
}

#[test]
fn a_finished_run_folder_adds_its_rows() {
    let d = run_folder("finished", false);
    let rows = list(Some(&d), &KnownFile::default()).unwrap();
    assert_eq!(rows.len(), not_built().len() + 1);
    assert_eq!(rows.last().unwrap().item, "cell_x A->X (extracted netlist)");
}

#[test]
fn a_run_folder_whose_run_did_not_finish_is_an_error() {
    let d = run_folder("unfinished", true);
    let e = list(Some(&d), &KnownFile::default()).unwrap_err();
    assert!(e.contains("did not finish"), "{e}");
    assert!(list(Some(&d.join("no_such_folder")), &KnownFile::default()).is_err());
}

/// Without a run folder the list holds every row of the file of known misses
/// (select-stage misses and the tests' listed misses) after what is not built.
#[test]
fn without_a_run_the_list_holds_the_file_of_known_misses() {
    let file = KnownFile::parse(
        r#"
[[miss]]
spec = "ci"
kind = "plain"
item = "cell_x A->X"
gate = "unseen_points"
error = 0.061
run = "eclat run --spec spec/ci.toml at abc"
reason = "coarse grid"

[[test_miss]]
test = "tests/planted_faults.rs d.patch"
item = "kit_median on cell_x CLK->Q"
figure = "cell_fall 7.0%"
run = "planted_faults at abc"
reason = "moves only the fall tables"
"#,
    )
    .unwrap();
    let rows = list(None, &file).unwrap();
    assert_eq!(rows.len(), not_built().len() + 2);
    assert!(rows[not_built().len()].item.contains("cell_x A->X (plain netlist, spec ci): unseen_points"), "{:?}", rows);
    assert!(rows[not_built().len()].why.contains("0.0610"), "{:?}", rows);
    assert_eq!(rows.last().unwrap().what, "listed test miss");
    assert!(rows.last().unwrap().why.contains("cell_fall 7.0%"));
}
