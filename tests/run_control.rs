//! Control of a running main job (issue 20, items 1 and 2): a run whose
//! stdout and stderr are closed pipes still writes every output and ends with
//! the gates' exit code; a run sent SIGINT, SIGTERM or SIGKILL leaves no child
//! running, and on SIGINT and SIGTERM its folder keeps the RUN-INCOMPLETE mark
//! naming the signal. Each run characterizes clkbuf_4 on its extracted netlist
//! alone, on a 2 x 2 grid with one unseen point (a spec written here from
//! spec/ci.toml), without the path, the step check or the comparisons.

mod common;

use common::{run_dir, top};
use std::collections::BTreeMap;
use std::io::Read;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, Stdio};
use std::sync::Mutex;
use std::time::Duration;

const EXE: &str = env!("CARGO_BIN_EXE_eclat");
const CELL: &str = "sky130_fd_sc_hd__clkbuf_4";
const RUN_INCOMPLETE: &str = eclat::results::RUN_INCOMPLETE;

/// One run of this file at a time (each runs up to 2 ngspice sessions at once).
static ONE_RUN: Mutex<()> = Mutex::new(());

fn one_run() -> std::sync::MutexGuard<'static, ()> {
    ONE_RUN.lock().unwrap_or_else(|e| e.into_inner())
}

/// spec/ci.toml named `run-control-test`, with clkbuf_4's grid cut to 2 x 2
/// points and one unseen point (in the middle half of both axes, as
/// the spec check asks).
fn spec_text() -> String {
    let mut v: toml::Value = toml::from_str(&std::fs::read_to_string(top().join("spec/ci.toml")).unwrap()).unwrap();
    let t = v.as_table_mut().unwrap();
    t.insert("name".into(), "run-control-test".into());
    let sample = t.get_mut("sample").unwrap().as_table_mut().unwrap();
    let sc = sample.get_mut("step_check").unwrap().as_table_mut().unwrap();
    sc.insert("slew_indices".into(), toml::Value::Array(vec![0.into(), 1.into()]));
    sc.insert("load_indices".into(), toml::Value::Array(vec![0.into(), 1.into()]));
    sc.insert("unseen_indices".into(), toml::Value::Array(vec![0.into()]));
    for c in sample.get_mut("cells").unwrap().as_array_mut().unwrap() {
        let c = c.as_table_mut().unwrap();
        if c["name"].as_str() != Some(CELL) {
            continue;
        }
        // A grid of 2 x 2 points from the CI spec's: its slews 0 and 2
        // (0.0230506 .. 0.122474 ns) and loads 0 and 2 (0.0005 .. 0.0160823
        // pF), and one unseen point in the middle of both intervals, as the
        // spec check asks. Across whole axes such a point interpolated 13 to
        // 14% off (cell_fall at (0.08 ns, 0.08 pF), cell_rise at (0.08 ns,
        // 0.005 pF)): the sample must meet the spec's own limits.
        let first_and_third = |k: &str| toml::Value::Array(c[k].as_array().unwrap()[..3].iter().step_by(2).cloned().collect());
        let (slews, loads) = (first_and_third("slews_ns"), first_and_third("loads_pf"));
        c.insert("slews_ns".into(), slews);
        c.insert("loads_pf".into(), loads);
        c.insert("unseen".into(), toml::Value::Array(vec![toml::Value::Array(vec![0.05.into(), 0.005.into()])]));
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
    let _one = one_run();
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

unsafe extern "C" {
    fn kill(pid: i32, sig: i32) -> i32;
}

const SIGINT: i32 = 2;
const SIGKILL: i32 = 9;
const SIGTERM: i32 = 15;
/// Time between two looks at /proc.
const POLL: Duration = Duration::from_millis(50);
/// Looks for an ngspice child of the run before the test gives up (20 s).
const START_POLLS: u32 = 400;
/// Looks after the signal for the run and every child of it to have ended
/// (5 s; the run's own grace before SIGKILL is 1 s).
const END_POLLS: u32 = 100;

/// A process as /proc/PID/stat gives it.
#[derive(Debug, Clone, PartialEq)]
struct Proc {
    comm: String,
    state: char,
    ppid: u32,
    start: u64,
}

fn stat(pid: u32) -> Option<Proc> {
    let s = std::fs::read_to_string(format!("/proc/{pid}/stat")).ok()?;
    let (open, close) = (s.find('(')?, s.rfind(')')?);
    let f: Vec<&str> = s[close + 2..].split_whitespace().collect();
    Some(Proc { comm: s[open + 1..close].to_string(), state: f.first()?.chars().next()?, ppid: f.get(1)?.parse().ok()?, start: f.get(19)?.parse().ok()? })
}

/// Every process on the machine, by pid.
fn processes() -> BTreeMap<u32, Proc> {
    std::fs::read_dir("/proc")
        .unwrap()
        .filter_map(|e| e.ok()?.file_name().to_str()?.parse::<u32>().ok())
        .filter_map(|pid| Some((pid, stat(pid)?)))
        .collect()
}

/// The processes whose parent chain leads to `root`.
fn descendants(all: &BTreeMap<u32, Proc>, root: u32) -> BTreeMap<u32, Proc> {
    all.iter()
        .filter(|(pid, _)| {
            let mut p = **pid;
            for _ in 0..64 {
                match all.get(&p) {
                    Some(x) if x.ppid == root => return true,
                    Some(x) if x.ppid > 1 => p = x.ppid,
                    _ => return false,
                }
            }
            false
        })
        .map(|(pid, p)| (*pid, p.clone()))
        .collect()
}

/// True when process `pid`'s working folder is inside `dir`.
fn works_in(pid: u32, dir: &Path) -> bool {
    std::fs::read_link(format!("/proc/{pid}/cwd")).is_ok_and(|c| c.starts_with(dir))
}

/// The processes still running (not zombies) that belong to the run: those
/// seen as its children before the signal (the same process: same start
/// time), those whose parent chain leads to it now, and any ngspice working
/// in its folder.
fn left_over(seen: &BTreeMap<u32, Proc>, eclat: u32, dir: &Path) -> BTreeMap<u32, Proc> {
    let all = processes();
    let mut v = descendants(&all, eclat);
    v.extend(all.iter().filter(|(pid, p)| seen.get(pid).is_some_and(|s| s.start == p.start)).map(|(pid, p)| (*pid, p.clone())));
    v.extend(all.iter().filter(|(pid, p)| p.comm.contains("ngspice") && works_in(**pid, dir)).map(|(pid, p)| (*pid, p.clone())));
    v.retain(|_, p| p.state != 'Z');
    v
}

/// Reads a pipe to its end on a thread of its own.
fn drain(p: Option<impl Read + Send + 'static>) -> std::thread::JoinHandle<String> {
    std::thread::spawn(move || {
        let mut s = String::new();
        if let Some(mut p) = p {
            let _ = p.read_to_string(&mut s);
        }
        s
    })
}

/// Starts a run, waits until an ngspice session of it runs (a process whose
/// parent chain leads to eclat), sends `sig` to eclat's process id and looks
/// until eclat and every process of the run have ended. Whatever is left is
/// killed before the test fails on it.
fn signal_a_running_run(sig: i32, tag: &str) {
    let _one = one_run();
    let dir = run_dir(&format!("run_control_{tag}"));
    let (mut child, out) = start_run(&dir, tag, 2);
    let (so, se) = (drain(child.stdout.take()), drain(child.stderr.take()));
    let pid = child.id();
    let mut seen = BTreeMap::new();
    for _ in 0..START_POLLS {
        seen = descendants(&processes(), pid);
        if seen.values().any(|p| p.comm.contains("ngspice")) || child.try_wait().unwrap().is_some() {
            break;
        }
        std::thread::sleep(POLL);
    }
    assert!(seen.values().any(|p| p.comm.contains("ngspice")), "no ngspice session of the run seen running: {seen:?}");
    assert_eq!(unsafe { kill(pid as i32, sig) }, 0, "kill failed");
    let mut status = None;
    let mut left = BTreeMap::new();
    for _ in 0..END_POLLS {
        if status.is_none() {
            status = child.try_wait().unwrap();
        }
        left = left_over(&seen, pid, &out);
        if status.is_some() && left.is_empty() {
            break;
        }
        std::thread::sleep(POLL);
    }
    // Clean up before judging: nothing of a failed test keeps running.
    for p in left.keys() {
        unsafe { kill(*p as i32, SIGKILL) };
    }
    if status.is_none() {
        let _ = child.kill();
        let _ = child.wait();
    }
    let (so, se) = (so.join().unwrap(), se.join().unwrap());
    assert!(left.is_empty(), "{tag}: processes of the run left {} polls after the signal: {left:?}\nstderr: {se}", END_POLLS);
    let status = status.unwrap_or_else(|| panic!("{tag}: eclat still ran {END_POLLS} polls after the signal\nstdout: {so}\nstderr: {se}"));
    let mark = std::fs::read_to_string(out.join(RUN_INCOMPLETE)).unwrap_or_else(|e| panic!("{tag}: no mark left in {}: {e}", out.display()));
    assert!(!out.join("report.md").exists(), "{tag}: a report.md was left beside the mark");
    use std::os::unix::process::ExitStatusExt;
    if sig == SIGKILL {
        assert_eq!(status.signal(), Some(SIGKILL), "{status:?}");
    } else {
        let name = if sig == SIGINT { "SIGINT" } else { "SIGTERM" };
        assert_eq!(status.code(), Some(128 + sig), "{tag}: {status:?}\nstderr: {se}");
        assert!(mark.contains(&format!("stopped by {name}")), "{tag}: the mark does not name {name}: {mark}");
        assert!(se.contains(&format!("stopped by {name}")), "{tag}: no console line names {name}: {se}");
    }
}

#[test]
fn sigint_to_a_running_run_ends_its_children_and_marks_its_folder() {
    signal_a_running_run(SIGINT, "sigint");
}

#[test]
fn sigterm_to_a_running_run_ends_its_children_and_marks_its_folder() {
    signal_a_running_run(SIGTERM, "sigterm");
}

#[test]
fn sigkill_to_a_running_run_leaves_no_child() {
    signal_a_running_run(SIGKILL, "sigkill");
}
