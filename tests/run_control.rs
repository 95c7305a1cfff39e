//! Control of a running main job (issue 20, items 1 and 2): a run whose
//! stdout and stderr are closed pipes still writes every output and ends with
//! the gates' exit code; a run sent SIGINT, SIGTERM or SIGKILL leaves no child
//! running, and on SIGINT and SIGTERM its folder keeps the RUN-INCOMPLETE mark
//! naming the signal. Each run characterizes clkbuf_4 on its extracted netlist
//! alone, on a 2 x 2 grid with one unseen point (a spec written here from
//! spec/ci.toml), without the path, the step check or the comparisons.

mod common;

use common::{run_dir, top};
use std::path::{Path, PathBuf};
use std::process::{Child, Command, Stdio};

const EXE: &str = env!("CARGO_BIN_EXE_eclat");
const CELL: &str = "sky130_fd_sc_hd__clkbuf_4";
const RUN_INCOMPLETE: &str = eclat::results::RUN_INCOMPLETE;

/// spec/ci.toml named `run-control-test`, with clkbuf_4's grid cut to its
/// corner points and one unseen point.
fn spec_text() -> String {
    let mut v: toml::Value = toml::from_str(&std::fs::read_to_string(top().join("spec/ci.toml")).unwrap()).unwrap();
    let t = v.as_table_mut().unwrap();
    t.insert("name".into(), "run-control-test".into());
    let sample = t.get_mut("sample").unwrap().as_table_mut().unwrap();
    let sc = sample.get_mut("step_check").unwrap().as_table_mut().unwrap();
    sc.insert("slew_indices".into(), toml::Value::Array(vec![0.into(), 1.into()]));
    sc.insert("load_indices".into(), toml::Value::Array(vec![0.into(), 1.into()]));
    for c in sample.get_mut("cells").unwrap().as_array_mut().unwrap() {
        let c = c.as_table_mut().unwrap();
        if c["name"].as_str() != Some(CELL) {
            continue;
        }
        let ends = |k: &str| {
            let a = c[k].as_array().unwrap();
            toml::Value::Array(vec![a[0].clone(), a[a.len() - 1].clone()])
        };
        let (slews, loads) = (ends("slews_ns"), ends("loads_pf"));
        c.insert("slews_ns".into(), slews);
        c.insert("loads_pf".into(), loads);
        c.insert("unseen".into(), toml::Value::Array(vec![toml::Value::Array(vec![0.08.into(), 0.3.into()])]));
    }
    toml::to_string(&v).unwrap()
}

/// `eclat run` on the test's spec (written into `dir`) with an empty file of
/// known misses, into `dir/<tag>`, with stdout and stderr piped (the caller
/// decides what becomes of the reading ends). Returns the child and its run
/// folder.
fn start_run(dir: &Path, tag: &str, workers: usize) -> (Child, PathBuf) {
    let sp = dir.join(format!("{tag}.toml"));
    std::fs::write(&sp, spec_text()).unwrap();
    let kf = dir.join(format!("{tag}-known.toml"));
    std::fs::write(&kf, "").unwrap();
    let out = dir.join(tag);
    let child = Command::new(EXE)
        .args(["run", "--no-path", "--no-step-check", "--no-comparisons", "--kinds", "extracted", "--cells", CELL])
        .args(["--workers", &workers.to_string(), "--spec"])
        .arg(&sp)
        .arg("--known-misses")
        .arg(&kf)
        .arg("--out")
        .arg(&out)
        .stdin(Stdio::null())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .expect("the built eclat runs");
    (child, out)
}

#[test]
fn a_run_into_closed_pipes_writes_every_output_and_ends_with_the_gates_code() {
    let dir = run_dir("run_control_pipe");
    let (mut child, out) = start_run(&dir, "pipe", 2);
    // Both reading ends close at once: every console line the run writes
    // meets EPIPE (Rust ignores SIGPIPE, so the write fails instead).
    drop(child.stdout.take());
    drop(child.stderr.take());
    let status = child.wait().unwrap();
    assert!(!out.join(RUN_INCOMPLETE).exists(), "the run left its mark: {:?}", std::fs::read_to_string(out.join(RUN_INCOMPLETE)));
    for f in ["report.md", "gates.json", "unmet.json", "result.json"] {
        assert!(out.join(f).is_file(), "no {f} in {} (exit {status:?})", out.display());
    }
    // The written Liberty, named in result.json, is a whole library with the cell.
    let result: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(out.join("result.json")).unwrap()).unwrap();
    let libs = result["libraries"].as_array().expect("result.json lists the written libraries");
    assert_eq!(libs.len(), 1, "{libs:?}");
    let lib = PathBuf::from(libs[0]["liberty"].as_str().unwrap());
    let text = std::fs::read_to_string(&lib).unwrap_or_else(|e| panic!("{}: {e}", lib.display()));
    assert!(lib.starts_with(&out) && text.contains(CELL) && text.trim_end().ends_with('}'), "{} is not a whole library with {CELL}", lib.display());
    // The exit code is the gates': 0 when every row passes, 3 when one misses.
    let gates: Vec<serde_json::Value> = serde_json::from_str(&std::fs::read_to_string(out.join("gates.json")).unwrap()).unwrap();
    assert!(!gates.is_empty(), "gates.json holds no row");
    let want = if gates.iter().all(|r| r["pass"] == true) { 0 } else { 3 };
    assert_eq!(status.code(), Some(want), "exit {status:?}, gates: {gates:?}");
    let unmet = std::fs::read_to_string(out.join("unmet.json")).unwrap();
    assert!(serde_json::from_str::<serde_json::Value>(&unmet).is_ok(), "unmet.json does not parse: {unmet}");
    let report = std::fs::read_to_string(out.join("report.md")).unwrap();
    assert!(!report.contains("RUN STOPPED"), "{report}");
}
