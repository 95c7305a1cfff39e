//! The `eclat` command line, run as the built binary: help and version, wrong
//! command lines (exit 2, usage on stderr), spec and worker errors before any
//! stage runs, and `eclat unmet` into a pipe its reader closes. Also the build
//! script's commit probe (build_support/commit.rs) on a tree without .git and
//! on a fresh repository. No test here runs ngspice or another tool; the commit
//! tests run git.

#[path = "../build_support/commit.rs"]
mod commit;

use std::io::{BufRead, BufReader};
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};

const EXE: &str = env!("CARGO_BIN_EXE_eclat");

fn top() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn eclat(args: &[&str]) -> Output {
    Command::new(EXE).args(args).current_dir(top()).output().expect("the built eclat runs")
}

fn text(b: &[u8]) -> String {
    String::from_utf8_lossy(b).into_owned()
}

/// A scratch folder under runs/tests/cli/<tag> (emptied first; runs/ is ignored by git).
fn scratch(tag: &str) -> PathBuf {
    let d = top().join("runs/tests/cli").join(tag);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// Help on stdout, nothing on stderr, exit 0, and each flag on exactly one
/// option line (`  FLAG ... description`) with a description after it.
fn assert_help(args: &[&str], flags: &[&str]) -> String {
    let o = eclat(args);
    let (out, err) = (text(&o.stdout), text(&o.stderr));
    assert_eq!(o.status.code(), Some(0), "{args:?}: {out}{err}");
    assert!(err.is_empty(), "{args:?}: stderr {err}");
    assert!(out.contains("usage: eclat"), "{args:?}: {out}");
    for f in flags {
        let lines: Vec<&str> = out
            .lines()
            .filter(|l| l.starts_with("  ") && l.trim_start().split(", ").flat_map(|p| p.split(' ').next()).any(|w| w == *f))
            .collect();
        assert_eq!(lines.len(), 1, "{args:?}: {f} on {} option lines:\n{out}", lines.len());
        let rest = lines[0].trim_start().split_once("  ").map(|(_, r)| r.trim()).unwrap_or("");
        assert!(rest.len() > 10, "{args:?}: {f} has no description: {:?}", lines[0]);
    }
    out
}

#[test]
fn top_help_lists_its_options_and_exits_0() {
    let out = assert_help(&["--help"], &["-h", "--help", "-V", "--version"]);
    assert!(out.contains("  run ") && out.contains("  unmet "), "{out}");
    assert_eq!(eclat(&["-h"]).stdout, out.as_bytes());
}

#[test]
fn run_help_lists_each_option_on_one_line_and_exits_0() {
    let flags = ["--spec", "--out", "--cells", "--kinds", "--workers", "--no-path", "--no-step-check", "--no-comparisons", "--publish", "--known-misses", "--help"];
    let out = assert_help(&["run", "--help"], &flags);
    // --help wins over the options around it and runs nothing.
    assert_eq!(eclat(&["run", "--no-path", "-h", "--bogus"]).stdout, out.as_bytes());
}

#[test]
fn unmet_help_lists_each_option_on_one_line_and_exits_0() {
    assert_help(&["unmet", "--help"], &["--run", "--known-misses", "--help"]);
}

#[test]
fn version_names_the_commit_built_from() {
    let o = eclat(&["--version"]);
    assert_eq!(o.status.code(), Some(0));
    let want = if top().join(".git").exists() {
        let g = Command::new("git").args(["rev-parse", "--short=12", "HEAD"]).current_dir(top()).output().expect("git runs");
        assert!(g.status.success(), "git rev-parse failed: {}", text(&g.stderr));
        text(&g.stdout).trim().to_string()
    } else {
        "unknown".to_string()
    };
    assert_eq!(text(&o.stdout), format!("eclat {} (commit {want})\n", env!("CARGO_PKG_VERSION")));
    assert_eq!(eclat(&["-V"]).stdout, o.stdout);
}

#[test]
fn a_wrong_command_line_prints_the_usage_to_stderr_and_exits_2() {
    let cases: &[(&[&str], &str)] = &[
        (&[], "no command given"),
        (&["--bogus"], "unknown option --bogus"),
        (&["frob"], "unknown command frob"),
        (&["run", "--bogus"], "unknown option --bogus"),
        (&["unmet", "--bogus"], "unknown option --bogus"),
        (&["unmet", "--cells", "x"], "unknown option --cells"),
        (&["run", "--run", "x"], "unknown option --run"),
        (&["run", "extra"], "unknown option extra"),
        (&["run", "--spec"], "--spec takes a value FILE"),
        (&["run", "--out", "--no-path"], "--out takes a value DIR"),
        (&["run", "--workers", "two"], "--workers takes a whole number"),
        (&["run", "--workers", "-1"], "--workers takes a whole number"),
        (&["run", "--out", "a", "--out", "b"], "--out given twice"),
        (&["run", "--no-path", "--no-path"], "--no-path given twice"),
    ];
    for (args, msg) in cases {
        let o = eclat(args);
        let err = text(&o.stderr);
        assert_eq!(o.status.code(), Some(2), "{args:?}: {err}");
        assert!(o.stdout.is_empty(), "{args:?}: stdout {}", text(&o.stdout));
        assert!(err.contains(msg) && err.contains("usage: eclat"), "{args:?}: {err}");
        assert!(!err.contains("panicked"), "{args:?}: {err}");
    }
}

#[test]
fn cells_and_kinds_mistakes_exit_2_with_the_usage_before_anything_runs() {
    const AO: &str = "sky130_fd_sc_hd__a2bb2o_1";
    let cases: &[(&[&str], &str)] = &[
        (&["--cells", "sky130_fd_sc_hd__inv_1", "--no-path"], "cell sky130_fd_sc_hd__inv_1 is not in the sample"),
        (&["--kinds", "gds", "--no-path"], "gds"),
        (&["--kinds", "extracted_cdl", "--no-path"], "not one of the spec's gated kinds"),
        (&["--cells", ",", "--no-path"], "--cells and --kinds need at least one name each"),
        (&["--kinds", " , ", "--no-path"], "--cells and --kinds need at least one name each"),
        // Choices that drop what the path stages need, without --no-path.
        (&["--cells", AO], "the path stages need the cells"),
        (&["--kinds", "plain"], "the path stages need the default netlist kind extracted"),
    ];
    for (i, (args, msg)) in cases.iter().enumerate() {
        let d = scratch(&format!("choice{i}"));
        let out = d.join("run");
        let mut all = vec!["run", "--out", out.to_str().unwrap()];
        all.extend_from_slice(args);
        let o = eclat(&all);
        let err = text(&o.stderr);
        assert_eq!(o.status.code(), Some(2), "{args:?}: {err}");
        assert!(err.contains(msg) && err.contains("usage: eclat run"), "{args:?}: {err}");
        assert!(!err.contains("ERROR"), "{args:?}: reported as a stage error: {err}");
        assert!(!out.exists(), "{args:?}: the run folder was made: a stage ran");
    }
}

#[test]
fn the_help_and_the_readme_give_the_same_exit_codes() {
    let readme = std::fs::read_to_string(top().join("README.md")).unwrap();
    assert!(readme.contains("2 a wrong command line (an unknown option, a bad value, or a\n`--cells` or `--kinds` choice the spec cannot run"), "README");
    for args in [&["--help"][..], &["run", "--help"][..]] {
        let out = text(&eclat(args).stdout);
        assert!(out.contains("2 a wrong command line (an option or its value, or a --cells or --kinds choice the spec cannot run)"), "{args:?}: {out}");
        assert!(out.contains("1 a stage could not run (or the spec or the file of known misses could not be read or is wrong"), "{args:?}: {out}");
    }
}

#[test]
fn workers_zero_is_refused_before_anything_runs() {
    let d = scratch("workers0");
    let out = d.join("run");
    let o = eclat(&["run", "--workers", "0", "--no-path", "--out", out.to_str().unwrap()]);
    let err = text(&o.stderr);
    assert_eq!(o.status.code(), Some(2), "{err}");
    assert!(err.contains("--workers = 0: at least one worker is needed"), "{err}");
    assert!(!out.exists(), "the run folder was made: a stage ran");
}

/// A spec file: the embedded spec with `from` replaced by `to` (which must occur).
fn spec_file(d: &Path, from: &str, to: &str) -> PathBuf {
    let text = eclat::spec::DEFAULT_SPEC;
    assert!(text.contains(from), "the embedded spec lacks {from:?}");
    let p = d.join("spec.toml");
    std::fs::write(&p, text.replacen(from, to, 1)).unwrap();
    p
}

#[test]
fn a_spec_error_names_the_field_before_anything_runs() {
    let cases = [
        ("workers = 8", "workers = 0", "sample.workers = 0: at least one worker is needed"),
        (
            "  [0.035, 0.000808], [0.035, 0.00211], [0.035, 0.00551],",
            "  [0.035, 0.000808], [0.035, 0.00211], [0.0531329, 0.00551],",
            "sample.cells[1].unseen[2] (sky130_fd_sc_hd__a2bb2o_1): slew 0.0531329 ns is on the grid (slews_ns[1])",
        ),
        ("wider = []", "wider = [{ limit = \"timed_path\" }]", "limits.wider holds 1 entry: no wider bound is implemented"),
        // A limit loosened past its figure (issue 28) and one tightened.
        ("timed_path = 0.10", "timed_path = 0.20", "eclat run: spec: limits.timed_path = 0.2: wider than the specification's figure 0.1 (timed path 10%)"),
        ("sdf_arrival_ns = 0.001", "sdf_arrival_ns = 0.0005", "eclat run: spec: limits.sdf_arrival_ns = 0.0005: tighter than the README's figure 0.001 (SDF arrival 1 ps)"),
        // A TOML type error and a wire length: each message begins with the field.
        ("workers = 8", "workers = \"8\"", "eclat run: spec: sample.workers: invalid type: string \"8\", expected usize"),
        ("length_um = 60.0", "length_um = -60.0", "eclat run: spec: path.nets[1].loads[0].length_um = -60 (net clk_trunk, load clk_br_launch/A)"),
    ];
    for (i, (from, to, msg)) in cases.iter().enumerate() {
        let d = scratch(&format!("spec{i}"));
        let p = spec_file(&d, from, to);
        let out = d.join("run");
        let o = eclat(&["run", "--spec", p.to_str().unwrap(), "--no-path", "--out", out.to_str().unwrap()]);
        let err = text(&o.stderr);
        assert_eq!(o.status.code(), Some(1), "{err}");
        assert!(err.contains(msg), "wanted {msg:?} in: {err}");
        assert!(!out.exists(), "the run folder was made: a stage ran");
    }
}

#[test]
fn unmet_prints_the_list_and_exits_0() {
    let o = eclat(&["unmet"]);
    assert_eq!(o.status.code(), Some(0), "{}", text(&o.stderr));
    let out = text(&o.stdout);
    assert!(out.starts_with("List of unmet figures: "), "{out}");
    assert!(out.lines().nth(1).is_some_and(|l| l.starts_with("U01 [")), "{out}");
}

/// `eclat unmet --known-misses FILE` lists FILE's rows; a file that does not
/// parse, or is missing, is an error (exit 1), never an empty list; so is one
/// given to `eclat run`, before any stage runs.
#[test]
fn a_garbled_or_missing_file_of_known_misses_is_an_error() {
    let d = scratch("known");
    let good = d.join("good.toml");
    std::fs::write(
        &good,
        "[[miss]]\nspec = \"ci\"\nkind = \"plain\"\nitem = \"cell_q A->X\"\ngate = \"kit_median\"\nerror = 0.3\nrun = \"r\"\nreason = \"x\"\n",
    )
    .unwrap();
    let o = eclat(&["unmet", "--known-misses", good.to_str().unwrap()]);
    assert_eq!(o.status.code(), Some(0), "{}", text(&o.stderr));
    assert!(text(&o.stdout).contains("cell_q A->X (plain netlist, spec ci): kit_median"), "{}", text(&o.stdout));
    let bad = d.join("bad.toml");
    std::fs::write(&bad, "[[miss]]\nspec = \"ci\"\n").unwrap();
    for f in [bad.clone(), d.join("none.toml")] {
        let o = eclat(&["unmet", "--known-misses", f.to_str().unwrap()]);
        assert_eq!(o.status.code(), Some(1), "{}", text(&o.stdout));
        assert!(text(&o.stderr).contains("known misses"), "{}", text(&o.stderr));
        let out = d.join("run");
        let o = eclat(&["run", "--known-misses", f.to_str().unwrap(), "--out", out.to_str().unwrap()]);
        assert_eq!(o.status.code(), Some(1), "{}", text(&o.stdout));
        assert!(text(&o.stderr).contains("known misses"), "{}", text(&o.stderr));
        assert!(!out.exists(), "a run with a bad file of known misses touched its folder");
    }
}

#[test]
fn unmet_into_a_closed_pipe_ends_quietly() {
    // A run folder whose unmet.json holds far more than a pipe buffers, so the
    // writer meets the closed pipe after the reader stops.
    let d = scratch("pipe");
    let rows: Vec<serde_json::Value> = (0..4000)
        .map(|i| serde_json::json!({ "what": "left out", "item": format!("cell {i} arc A->X (extracted netlist)"), "why": "unseen points 9.9% > 5% at (0.9 ns, 0.12 pF)" }))
        .collect();
    std::fs::write(d.join("unmet.json"), serde_json::to_string(&rows).unwrap()).unwrap();
    let mut child = Command::new(EXE)
        .args(["unmet", "--run", d.to_str().unwrap()])
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .expect("the built eclat runs");
    let mut first = String::new();
    {
        let mut r = BufReader::new(child.stdout.take().unwrap());
        r.read_line(&mut first).unwrap();
    } // the read end closes here
    let o = child.wait_with_output().unwrap();
    let err = text(&o.stderr);
    assert!(first.starts_with("List of unmet figures: "), "{first}");
    assert!(!err.contains("panicked"), "{err}");
    assert_eq!(o.status.code(), Some(0), "{err}");
}

#[test]
fn commit_probe_without_git_is_unknown() {
    let d = scratch("nogit");
    std::fs::write(d.join("Cargo.toml"), "").unwrap();
    // runs/ lies inside this repository's tree: the probe must not take the
    // commit of a repository above the tree.
    assert_eq!(commit::probe(&d), commit::Probe { commit: None, watch: vec![] });
}

fn git(dir: &Path, args: &[&str]) -> String {
    let o = Command::new("git").arg("-C").arg(dir).args(args).output().expect("git runs");
    assert!(o.status.success(), "git {args:?}: {}", text(&o.stderr));
    text(&o.stdout).trim().to_string()
}

#[test]
fn commit_probe_gives_head_and_watches_head_and_its_ref() {
    let d = scratch("git");
    git(&d, &["init", "-q"]);
    git(&d, &["-c", "user.name=t", "-c", "user.email=t@example.invalid", "commit", "-q", "--allow-empty", "-m", "one"]);
    let p = commit::probe(&d);
    let head = git(&d, &["rev-parse", "--short=12", "HEAD"]);
    assert_eq!(head.len(), 12);
    assert_eq!(p.commit.as_deref(), Some(head.as_str()));
    let branch = git(&d, &["symbolic-ref", "HEAD"]);
    let gd = d.canonicalize().unwrap().join(".git");
    let watch: Vec<PathBuf> = p.watch.iter().map(|w| w.canonicalize().unwrap()).collect();
    assert_eq!(watch, vec![gd.join("HEAD"), gd.join(&branch)]);
    // A packed ref: packed-refs and the folder a new loose ref would go to.
    git(&d, &["pack-refs", "--all"]);
    assert!(!gd.join(&branch).exists());
    let p = commit::probe(&d);
    assert_eq!(p.commit.as_deref(), Some(head.as_str()));
    let watch: Vec<PathBuf> = p.watch.iter().map(|w| w.canonicalize().unwrap()).collect();
    assert_eq!(watch, vec![gd.join("HEAD"), gd.join("packed-refs"), gd.join(&branch).parent().unwrap().to_path_buf()]);
}
