//! The surviving mutants (the review's draw, issue 19, issue 27 and issue
//! 35), each killed by a named unit test. Every patch in tests/mutants/ is a
//! deliberate test bug: one changed line in a copy of the source tree (M31:
//! three arguments of one function, on three lines; M33: one line and a
//! comment line above it). Its first line says so and names
//! the mutant; a line `# killed-by: <test path>` names the unit test that must
//! fail on it. This test makes one copy of the tree and, for each mutant in
//! turn, applies its patch to the copy, builds the copy's unit tests (one
//! target folder, so only the crate is rebuilt) and runs the named test alone,
//! then takes the patch off again: the mutant is killed only when that test
//! runs and fails (a copy that does not build, or a test that is not found,
//! is an error, never a kill). The list of mutants is fixed below; every
//! mutant runs every time.

mod common;

use common::{copy_tree, top};
use std::path::Path;
use std::process::Command;

/// The mutants that survived the unit tests, by id: the review's draw (issue
/// 5, section 3: M1 to M9), issue 19's draws over the judging code (M10 to
/// M15) and over sim, formats and run (M16 to M23, seed 20261219), the six
/// issue 19 found by reading (M24 to M29), and issue 27's case
/// c-timed-path-library (M30: the timed_path gate fed the kit's arrivals; M31:
/// the step check fed the rule-step runs twice), M32 (issue 27: Eclat's name
/// paired with the kit's Liberty in the list of libraries the spine is timed
/// with) and M33 (issue 35's case c-known-miss-tolerance: the known-miss
/// tolerance widened from 0.00025 to 0.004). Each must have exactly one patch
/// tests/mutants/<id>-*.patch.
const MUTANTS: [&str; 31] = [
    "M1", "M2", "M3", "M5", "M7", "M8", "M9", "M10", "M11", "M12", "M13", "M14", "M15", "M16", "M17", "M18", "M19", "M20", "M21", "M22",
    "M23", "M24", "M25", "M26", "M27", "M28", "M29", "M30", "M31", "M32", "M33",
];

/// One mutant: its patch and the unit test that must fail on it.
struct Mutant {
    id: String,
    patch: std::path::PathBuf,
    killed_by: String,
}

fn read_mutants() -> Result<Vec<Mutant>, String> {
    let dir = top().join("tests/mutants");
    let mut out = Vec::new();
    for id in MUTANTS {
        let prefix = format!("{id}-");
        let mut found: Vec<_> = std::fs::read_dir(&dir)
            .map_err(|e| format!("{}: {e}", dir.display()))?
            .filter_map(|e| e.ok().map(|e| e.path()))
            .filter(|p| {
                let n = p.file_name().and_then(|n| n.to_str()).unwrap_or("");
                n.starts_with(&prefix) && n.ends_with(".patch")
            })
            .collect();
        if found.len() != 1 {
            return Err(format!("mutant {id}: {} patches tests/mutants/{id}-*.patch, want exactly 1", found.len()));
        }
        let patch = found.remove(0);
        let text = std::fs::read_to_string(&patch).map_err(|e| format!("{}: {e}", patch.display()))?;
        let first = text.lines().next().unwrap_or("");
        if !first.contains("deliberate test bug") || !first.contains(id) {
            return Err(format!("{}: first line must say it is a deliberate test bug and name {id}", patch.display()));
        }
        let killed_by = text
            .lines()
            .find_map(|l| l.strip_prefix("# killed-by: "))
            .map(|s| s.trim().to_string())
            .ok_or_else(|| format!("{}: no '# killed-by: <test>' line", patch.display()))?;
        out.push(Mutant { id: id.to_string(), patch, killed_by });
    }
    Ok(out)
}

/// Applies (`reverse` false) or takes back (`reverse` true) a patch in the
/// copy `tree`.
fn apply(patch: &Path, tree: &Path, work: &Path, reverse: bool) -> Result<(), String> {
    let mut cmd = Command::new("git");
    cmd.arg("apply");
    if reverse {
        cmd.arg("-R");
    }
    let st = cmd
        .arg(patch)
        // The copy sits inside this checkout's target/: without a ceiling, git
        // finds the checkout and skips every path outside the copy (exit 0).
        .env("GIT_CEILING_DIRECTORIES", work)
        .current_dir(tree)
        .status()
        .map_err(|e| e.to_string())?;
    if !st.success() {
        return Err(format!("{}: patch does not {}", patch.display(), if reverse { "come off again" } else { "apply" }));
    }
    Ok(())
}

/// Runs one mutant in the shared copy `tree`: applies its patch, runs the
/// named unit test alone, and takes the patch back off (an error when it
/// does not come off: the copy is then no longer the tree).
fn run_mutant(m: &Mutant, tree: &Path, work: &Path) -> Result<String, String> {
    apply(&m.patch, tree, work, false)?;
    // One copy and one target folder for every mutant: only the crate itself
    // is rebuilt from one mutant to the next.
    let target = top().join("target/mutants");
    let out = Command::new("cargo")
        .args(["test", "--offline", "--lib", "--", "--exact", &m.killed_by])
        .env("CARGO_TARGET_DIR", &target)
        .current_dir(tree)
        .output()
        .map_err(|e| e.to_string());
    apply(&m.patch, tree, work, true)?;
    let out = out?;
    let log = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    let ran_and_failed = log.contains(&format!("test {} ... FAILED", m.killed_by));
    let one_test = log.contains("running 1 test");
    if !one_test {
        return Err(format!("{}: the copy did not build or {} was not found:\n{log}", m.id, m.killed_by));
    }
    if !ran_and_failed || out.status.success() {
        return Err(format!("{} survived: {} passed on the mutant\n{log}", m.id, m.killed_by));
    }
    Ok(format!("killed: {} ({}) by {}", m.id, m.patch.file_name().unwrap().to_string_lossy(), m.killed_by))
}

#[test]
fn mutants_are_killed() {
    let mutants = read_mutants().unwrap_or_else(|e| panic!("{e}"));
    let work = top().join("target/mutant-runs");
    std::fs::create_dir_all(&work).unwrap();
    let tree = work.join("tree");
    copy_tree(&tree);
    let mut errors = Vec::new();
    for m in &mutants {
        match run_mutant(m, &tree, &work) {
            Ok(line) => println!("{line}"),
            Err(e) if e.contains("does not come off") => {
                errors.push(e);
                break;
            }
            Err(e) => errors.push(e),
        }
    }
    assert!(errors.is_empty(), "{} of {} mutants not killed:\n{}", errors.len(), mutants.len(), errors.join("\n\n"));
}
