//! A tool whose output is not what it should be is named with a hint: stand-in
//! scripts written here (ECLAT_<TOOL> names them) print garbage and exit 0.
//! ngspice and Magic stand in through `eclat run` (clkbuf_4 on its extracted
//! netlist, no path, step check or comparisons; Magic and Netgen run for real
//! where they are not the stand-in); OpenSTA and Yosys through their runners
//! in this process. Every error line is capped; a cut shortens long paths
//! (the executable's among them) before it cuts text, so the checks below
//! hold wherever the project lies: the executable is named whole when its
//! word fits what a cut leaves a path, else by its start and its file name.

mod common;

use common::run_dir;
use std::path::{Path, PathBuf};
use std::process::Command;

const EXE: &str = env!("CARGO_BIN_EXE_eclat");

/// The longest stderr line a failed run may print: the cap of an error line
/// and the "eclat run: ERROR: " before it.
const LONGEST: usize = eclat::tools::hint::MAX_LINE + 40;

/// Writes an executable shell script `name` with `body` into `dir`. A shell
/// of its own writes the file, so that this process never holds it open for
/// writing: a child another test thread forks while it is open would inherit
/// the descriptor until its exec, and running the script then fails with
/// "Text file busy" (seen once in CI's tests stage, in the OpenSTA and Yosys
/// stand-in's test).
fn script(dir: &Path, name: &str, body: &str) -> PathBuf {
    let p = dir.join(name);
    let st = std::process::Command::new("sh")
        .args(["-c", "printf '%s' \"$1\" > \"$2\" && chmod 755 \"$2\"", "sh"])
        .arg(format!("#!/bin/sh\n{body}\n"))
        .arg(&p)
        .status()
        .unwrap();
    assert!(st.success(), "cannot write the stand-in {}", p.display());
    p
}

/// `eclat run` on clkbuf_4's extracted netlist alone with ECLAT_<tool> set
/// to `stand_in`: its exit code and stderr.
fn run_with(tool: &str, stand_in: &Path, out: &Path) -> (Option<i32>, String) {
    let o = Command::new(EXE)
        .args(["run", "--cells", "sky130_fd_sc_hd__clkbuf_4", "--kinds", "extracted", "--no-path", "--no-step-check", "--no-comparisons", "--workers", "2", "--out"])
        .arg(out)
        .env(format!("ECLAT_{}", tool.to_uppercase()), stand_in)
        .output()
        .expect("eclat runs");
    (o.status.code(), String::from_utf8_lossy(&o.stderr).into_owned())
}

/// Asserts that `e` names `tool` with its executable `exe` and then `rest`
/// (the hint and what follows it): the executable whole when its word
/// "(<exe>):" is no longer than a cut leaves a path
/// ([`eclat::tools::hint::PATH_CHARS`]), else its start and its file name.
fn assert_named(e: &str, tool: &str, exe: &Path, rest: &str) {
    let exe = exe.display().to_string();
    let file = exe.rsplit('/').next().unwrap();
    assert!(e.contains(&format!("{tool} ({}", &exe[..20])), "the start of {exe} is not named in: {e}");
    assert!(e.contains(&format!("{file}): {rest}")), "no '{file}): {rest}' in: {e}");
    if exe.chars().count() + 3 <= eclat::tools::hint::PATH_CHARS {
        assert!(e.contains(&format!("{tool} ({exe}): {rest}")), "{e}");
    }
}

/// The error lines of a run's stderr (not the progress and stage lines), each
/// no longer than [`LONGEST`].
fn error_lines(err: &str) -> Vec<String> {
    let lines: Vec<String> = err.lines().filter(|l| !l.starts_with("[ngspice]") && !l.starts_with("stage ")).map(String::from).collect();
    for l in &lines {
        assert!(l.chars().count() <= LONGEST, "a line of {} characters: {}", l.chars().count(), &l[..300.min(l.len())]);
    }
    lines
}

#[test]
fn an_ngspice_that_writes_no_log_is_named_with_a_hint_once() {
    let dir = run_dir("tool_hints_ngspice_nolog");
    let fake = script(&dir, "fake-ngspice", "echo \"garbage $*\"\necho 'more garbage' >&2\nexit 0");
    let (code, err) = run_with("ngspice", &fake, &dir.join("run"));
    assert_eq!(code, Some(1), "{err}");
    let lines = error_lines(&err);
    let e = lines.iter().find(|l| l.starts_with("eclat run: ERROR: ")).unwrap_or_else(|| panic!("{err}"));
    let n: usize = e["eclat run: ERROR: ".len()..].split(' ').next().unwrap().parse().unwrap_or_else(|_| panic!("{e}"));
    assert!(n >= 2, "{e}");
    assert!(e.contains(&format!("{n} of {n} ngspice jobs failed; job 0 (")), "{e}");
    assert_named(e, "ngspice", &fake, "is it ngspice? It exited 0 but wrote no ngspice log ");
    assert!(e.contains(". It printed: garbage -b ") && e.contains("| more garbage"), "{e}");
    assert!(e.contains(&format!("; and {} other jobs failed the same way; their files and logs are in ", n - 1)), "{e}");
    assert!(e.contains("/sim/w0/ .. ") && e.contains("/sim/w1/"), "{e}");
    // The hint once, not once a job.
    assert_eq!(e.matches("is it ngspice?").count(), 1, "{e}");
}

#[test]
fn an_ngspice_that_writes_a_log_of_garbage_is_named_with_a_hint() {
    let dir = run_dir("tool_hints_ngspice_garbage_log");
    // Writes the file given after -o: many long lines of garbage.
    let body = "log=''\nwhile [ $# -gt 0 ]; do if [ \"$1\" = -o ]; then log=$2; fi; shift; done\ni=0\nwhile [ $i -lt 200 ]; do echo \"garbage line $i $(printf 'x%.0s' $(seq 1 300))\" >> \"$log\"; i=$((i+1)); done\nexit 0";
    let fake = script(&dir, "fake-ngspice", body);
    let (code, err) = run_with("ngspice", &fake, &dir.join("run"));
    assert_eq!(code, Some(1), "{err}");
    let lines = error_lines(&err);
    let e = lines.iter().find(|l| l.starts_with("eclat run: ERROR: ")).unwrap_or_else(|| panic!("{err}"));
    // The pool's summary cuts the job's message: its long paths first, then
    // its end (the last of the log's first lines); the hint stays.
    assert_named(e, "ngspice", &fake, "is it ngspice? It wrote a log with no line of ngspice's own in it (no 'Circuit:' line, no 'ngspice-NN done' line): ");
    assert!(e.contains("/sim/w0/char.log. Its log begins: garbage line 0 x") || e.contains("/sim/w1/char.log. Its log begins: garbage line 0 x"), "{e}");
    assert!(e.contains("| garbage line 1 x"), "{e}");
    assert!(e.contains("other jobs failed the same way"), "{e}");
}

#[test]
fn a_magic_that_prints_garbage_is_named_with_a_hint() {
    let dir = run_dir("tool_hints_magic");
    let fake = script(&dir, "fake-magic", &format!("i=0\nwhile [ $i -lt 100 ]; do echo \"garbage {}\"; i=$((i+1)); done\nexit 0", "y".repeat(500)));
    let (code, err) = run_with("magic", &fake, &dir.join("run"));
    assert_eq!(code, Some(1), "{err}");
    let lines = error_lines(&err);
    let e = lines.iter().find(|l| l.starts_with("eclat run: ERROR: ")).unwrap_or_else(|| panic!("{err}"));
    assert_named(e, "magic", &fake, "is it magic? It printed no Magic banner ('Magic N.N revision ...'). It printed: garbage yyy");
}

#[test]
fn an_opensta_or_yosys_that_prints_garbage_is_named_with_a_hint() {
    let dir = run_dir("tool_hints_sta_yosys");
    let fake = script(&dir, "fake-tool", &format!("i=0\nwhile [ $i -lt 100 ]; do echo \"garbage {}\"; i=$((i+1)); done\nexit 0", "z".repeat(500)));
    let lib = dir.join("x.lib");
    std::fs::write(&lib, "library (x) { }\n").unwrap();
    // One test sets the variables of this process, so that no other test of
    // this file sees them.
    unsafe {
        std::env::set_var("ECLAT_STA", &fake);
        std::env::set_var("ECLAT_YOSYS", &fake);
    }
    let run = eclat::tools::sta::runner::run_script(&dir.join("sta"), "check", "puts {ECLAT done}\n");
    let read = eclat::tools::liberty_read::sta_reads(&lib, "x", &dir.join("sta_read"));
    let yosys = eclat::tools::liberty_read::yosys_reads(&lib, &dir.join("yosys_read"));
    unsafe {
        std::env::remove_var("ECLAT_STA");
        std::env::remove_var("ECLAT_YOSYS");
    }
    for (what, r, tool, banner) in [
        ("sta script", run.map(|_| 0), "sta", "printed no line of the script it ran (no 'ECLAT' marker line) and no OpenSTA message"),
        ("sta read", read, "sta", "printed no line of the script it ran (no 'ECLAT_LIB_CELLS' line) and no OpenSTA message"),
        ("yosys read", yosys, "yosys", "printed no Yosys banner ('Yosys Open SYnthesis Suite')"),
    ] {
        let e = r.expect_err(what);
        assert_named(&e, tool, &fake, &format!("is it {tool}? It {banner}. It printed: garbage zzz"));
        assert!(e.chars().count() <= LONGEST, "{what}: {} characters", e.chars().count());
    }
}
