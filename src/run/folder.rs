//! The run folder: marked at the start of a run (RUN-INCOMPLETE, naming the
//! command, commit and start time), emptied of the previous run's outputs,
//! written file by file under temporary names that are renamed when each file
//! is whole, and unmarked only when every stage the run was asked to run has
//! run. A run that fails or is interrupted leaves the mark, so its folder never
//! looks like a finished run's.

use crate::results::{Provenance, RUN_INCOMPLETE};
use std::path::{Path, PathBuf};

/// The top-level files a run writes.
pub const OUTPUT_FILES: [&str; 4] = ["gates.json", "unmet.json", "result.json", "report.md"];

/// The folders a run writes besides one per netlist kind.
pub const OUTPUT_DIRS: [&str; 3] = ["yosys_map", "path", "comparison"];

/// Suffix of a file being written.
const PART: &str = ".part";

/// Writes `contents` to `path` under a temporary name beside it and renames
/// it, so that `path` holds either its old content or the whole new one.
pub fn write_atomic(path: &Path, contents: impl AsRef<[u8]>) -> Result<(), String> {
    let name = path.file_name().ok_or_else(|| format!("{}: no file name", path.display()))?;
    let tmp = path.with_file_name(format!("{}{PART}", name.to_string_lossy()));
    std::fs::write(&tmp, contents).map_err(|e| format!("cannot write {}: {e}", tmp.display()))?;
    std::fs::rename(&tmp, path).map_err(|e| format!("cannot rename {} to {}: {e}", tmp.display(), path.display()))
}

/// The mark's text: command, commit, start time and the process id of the run.
pub fn mark_text(p: &Provenance) -> String {
    format!(
        "A run started here and has not finished: its files are not a result.\ncommand: {}\ncommit: {}{}\nstarted: {} UTC\npid: {}\n",
        p.command,
        p.commit,
        if p.uncommitted { " (with uncommitted changes)" } else { "" },
        p.started,
        std::process::id()
    )
}

/// The process id a mark names, when it names one.
pub fn mark_pid(mark: &str) -> Option<u32> {
    mark.lines().find_map(|l| l.strip_prefix("pid: ")).and_then(|v| v.trim().parse().ok())
}

/// True when process `pid` is running and its command line names eclat (read
/// from /proc; false where /proc cannot say).
fn eclat_running(pid: u32) -> bool {
    std::fs::read(format!("/proc/{pid}/cmdline")).map(|c| String::from_utf8_lossy(&c).contains("eclat")).unwrap_or(false)
}

/// An error when `dir` holds the mark of a run whose process is still
/// running: two runs in one folder would remove each other's files. A mark
/// left by a run that failed or was interrupted is no obstacle.
pub fn check_not_in_use(dir: &Path) -> Result<(), String> {
    let Ok(mark) = std::fs::read_to_string(dir.join(RUN_INCOMPLETE)) else { return Ok(()) };
    match mark_pid(&mark) {
        Some(pid) if eclat_running(pid) => Err(format!(
            "run folder {} is in use by a run still going (process {pid}); give another --out or wait for it",
            dir.display()
        )),
        _ => Ok(()),
    }
}

/// What a previous run left in `dir` that a run writes again: the top-level
/// outputs, one folder per netlist kind in `kinds`, the Yosys and path
/// folders, and any file left half-written. Only those that exist.
pub fn previous_outputs(dir: &Path, kinds: &[String]) -> Vec<PathBuf> {
    let mut v: Vec<PathBuf> = OUTPUT_FILES.iter().map(|f| dir.join(f)).collect();
    v.extend(kinds.iter().map(|k| dir.join(k)));
    v.extend(OUTPUT_DIRS.iter().map(|d| dir.join(d)));
    if let Ok(rd) = std::fs::read_dir(dir) {
        v.extend(rd.filter_map(|e| e.ok()).map(|e| e.path()).filter(|p| p.to_string_lossy().ends_with(PART)));
    }
    let mut out: Vec<PathBuf> = Vec::new();
    for p in v.into_iter().filter(|p| p.symlink_metadata().is_ok()) {
        if !out.contains(&p) {
            out.push(p);
        }
    }
    out
}

/// Removes a file or a folder with its content.
fn remove(p: &Path) -> Result<(), String> {
    let r = if p.is_dir() && !p.is_symlink() { std::fs::remove_dir_all(p) } else { std::fs::remove_file(p) };
    r.map_err(|e| format!("cannot remove the previous run's {}: {e}", p.display()))
}

/// Starts a run in `out`: makes the folder, refuses it while another run is
/// going in it ([`check_not_in_use`]), writes the mark, then removes the
/// previous run's outputs (see [`previous_outputs`]). Returns the folder's
/// absolute path.
pub fn start(out: &Path, prov: &Provenance, kinds: &[String]) -> Result<PathBuf, String> {
    std::fs::create_dir_all(out).map_err(|e| format!("cannot make {}: {e}", out.display()))?;
    let dir = std::fs::canonicalize(out).map_err(|e| format!("{}: {e}", out.display()))?;
    check_not_in_use(&dir)?;
    write_atomic(&dir.join(RUN_INCOMPLETE), mark_text(prov))?;
    for p in previous_outputs(&dir, kinds) {
        remove(&p)?;
    }
    Ok(dir)
}

/// Adds to the mark why the run stopped.
pub fn note_error(dir: &Path, error: &str) -> Result<(), String> {
    let mark = dir.join(RUN_INCOMPLETE);
    let old = std::fs::read_to_string(&mark).map_err(|e| format!("{}: {e}", mark.display()))?;
    write_atomic(&mark, format!("{old}stopped with an error: {}\n", error.lines().next().unwrap_or("")))
}

/// Adds to the mark that the run was stopped by `why` (a signal's name, as
/// "stopped by SIGTERM"), and that the children it had started were ended.
pub fn note_stop(dir: &Path, why: &str) -> Result<(), String> {
    let mark = dir.join(RUN_INCOMPLETE);
    let old = std::fs::read_to_string(&mark).map_err(|e| format!("{}: {e}", mark.display()))?;
    write_atomic(&mark, format!("{old}stopped by {why}: the tools it had started were ended\n"))
}

/// Removes the mark: every stage the run was asked to run has run.
pub fn finish(dir: &Path) -> Result<(), String> {
    let mark = dir.join(RUN_INCOMPLETE);
    std::fs::remove_file(&mark).map_err(|e| format!("cannot remove {}: {e}", mark.display()))
}

#[cfg(test)]
mod tests;
