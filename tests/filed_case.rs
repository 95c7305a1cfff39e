//! The verdict of tests/cases/direct-run-timestep/filed.sh, which CI's cases
//! stage runs on issue 36's case as filed: it exits 0 only when the case fails
//! the way its [[test_miss]] row of spec/known-misses.toml records. Each case
//! here copies the script, the filed case and the file of known misses into a
//! folder of its own and runs the script there with a stand-in for the binary
//! (a shell script that prints a line and exits with a code), so no ngspice
//! runs: the refusal the row records (exit 0), a case that passes, one that
//! aborts in the simulator, one refused for another reason, the row removed
//! and the row's figure garbled (each exit 1).

mod common;

use common::run_dir;
use std::path::{Path, PathBuf};
use std::process::Command;

const ROOT: &str = env!("CARGO_MANIFEST_DIR");
const CASE_SH: &str = "tests/fixtures/c-direct-run-timestep/run.sh";
const CASE_TOML: &str = "tests/fixtures/c-direct-run-timestep/case.toml";
const FILED_SH: &str = "tests/cases/direct-run-timestep/filed.sh";
const KNOWN: &str = "spec/known-misses.toml";

/// The refusal the committed row records, read from its figure.
fn recorded_refusal() -> String {
    let file = eclat::judge::known::KnownFile::parse(&std::fs::read_to_string(Path::new(ROOT).join(KNOWN)).unwrap()).unwrap();
    let row = file.test_miss.iter().find(|t| t.test == CASE_SH).expect("a [[test_miss]] row for issue 36's filed case");
    row.figure.strip_prefix("exit 1: ").expect("the row's figure reads 'exit 1: <refusal>'").to_string()
}

/// A folder holding copies of the script, the filed case and `known` (the
/// text of the file of known misses), and a stand-in binary that prints
/// `line` and exits with `code`. A shell of its own writes the stand-in (no
/// file this process holds open for writing is ever run).
fn folder(tag: &str, known: &str, line: &str, code: i32) -> (PathBuf, PathBuf) {
    let d = run_dir(&format!("filed_case/{tag}"));
    for f in [CASE_SH, CASE_TOML, FILED_SH] {
        let to = d.join(f);
        std::fs::create_dir_all(to.parent().unwrap()).unwrap();
        std::fs::copy(Path::new(ROOT).join(f), &to).unwrap();
    }
    std::fs::create_dir_all(d.join("spec")).unwrap();
    std::fs::write(d.join(KNOWN), known).unwrap();
    let bin = d.join("eclat-stand-in");
    let body = format!("#!/bin/sh\nprintf '%s\\n' '{}' >&2\nexit {code}\n", line.replace('\'', "'\\''"));
    let st = Command::new("sh")
        .args(["-c", "printf '%s' \"$1\" > \"$2\" && chmod 755 \"$2\"", "sh"])
        .arg(body)
        .arg(&bin)
        .status()
        .unwrap();
    assert!(st.success(), "cannot write the stand-in {}", bin.display());
    (d, bin)
}

/// Runs the script in `dir` with `bin`; its exit code and output.
fn filed(dir: &Path, bin: &Path) -> (i32, String) {
    let out = Command::new("bash").arg(FILED_SH).arg(bin).current_dir(dir).output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    (out.status.code().expect("the script exits with a code"), text)
}

fn committed_known() -> String {
    std::fs::read_to_string(Path::new(ROOT).join(KNOWN)).unwrap()
}

#[test]
fn the_filed_case_passes_ci_only_when_it_fails_the_listed_way() {
    let refusal = recorded_refusal();
    let known = committed_known();

    // The refusal the row records: a listed miss, exit 0.
    let (d, bin) = folder("listed", &known, &refusal, 1);
    let (rc, out) = filed(&d, &bin);
    assert_eq!(rc, 0, "{out}");
    assert!(out.contains("fails the listed way"), "{out}");

    // The case passes (the run ends with its gates' verdict): the row must go.
    for code in [0, 3] {
        let (d, bin) = folder(&format!("passes-{code}"), &known, "eclat run: every gate that ran met", code);
        let (rc, out) = filed(&d, &bin);
        assert_eq!(rc, 1, "run exit {code}: {out}");
        assert!(out.contains("passes now"), "{out}");
    }

    // Issue 36's fault: a simulator abort, exit 1 like the refusal.
    let abort = "eclat run: ERROR: 1 of 11 ngspice jobs failed; doAnalyses: TRAN: Timestep too small; time = 3.11716e-08";
    let (d, bin) = folder("abort", &known, abort, 1);
    let (rc, out) = filed(&d, &bin);
    assert_eq!(rc, 1, "{out}");
    assert!(out.contains("not the listed way"), "{out}");

    // Refused for another reason, and the recorded refusal with a word more.
    for (tag, line) in [
        ("other-refusal", "eclat run: spec: sample.cells[0].unseen (sky130_fd_sc_hd__dfxtp_1): no point lies in the middle of the grid cell".to_string()),
        ("longer-line", format!("{refusal} (and more)")),
    ] {
        let (d, bin) = folder(tag, &known, &line, 1);
        let (rc, out) = filed(&d, &bin);
        assert_eq!(rc, 1, "{tag}: {out}");
        assert!(out.contains("not the listed way"), "{tag}: {out}");
    }

    // The row removed: the file keeps its other rows.
    let start = known.find("[[test_miss]]\ntest = \"tests/fixtures/c-direct-run-timestep/run.sh\"").expect("the row in the committed file");
    let end = known[start + 1..].find("[[").map(|i| start + 1 + i).unwrap_or(known.len());
    let without = format!("{}{}", &known[..start], &known[end..]);
    assert!(!without.contains(&format!("test = \"{CASE_SH}\"")), "the row is still there");
    let (d, bin) = folder("row-removed", &without, &refusal, 1);
    let (rc, out) = filed(&d, &bin);
    assert_eq!(rc, 1, "{out}");
    assert!(out.contains("no [[test_miss]] row"), "{out}");

    // The file removed.
    let (d, bin) = folder("file-removed", &known, &refusal, 1);
    std::fs::remove_file(d.join(KNOWN)).unwrap();
    let (rc, out) = filed(&d, &bin);
    assert_eq!(rc, 1, "{out}");

    // The row's figure garbled: without its "exit 1: ", and emptied.
    for (tag, figure) in [("figure-no-exit", refusal.clone()), ("figure-empty", "exit 1: ".to_string())] {
        let garbled = known.replace(&format!("figure = \"exit 1: {refusal}\""), &format!("figure = \"{figure}\""));
        assert_ne!(garbled, known, "{tag}: the figure line not found");
        let (d, bin) = folder(tag, &garbled, &refusal, 1);
        let (rc, out) = filed(&d, &bin);
        assert_eq!(rc, 1, "{tag}: {out}");
        assert!(out.contains("does not read 'exit 1: <refusal>'"), "{tag}: {out}");
    }

    // The filed case's files removed: the run cannot be made.
    let (d, bin) = folder("case-removed", &known, &refusal, 1);
    std::fs::remove_file(d.join(CASE_SH)).unwrap();
    let (rc, out) = filed(&d, &bin);
    assert_eq!(rc, 1, "{out}");
}
