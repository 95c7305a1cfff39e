//! Publishing a run: the report and the Liberty samples are copied into the
//! repository (reports/, samples/) to be committed. Only a whole run whose
//! folder is finished is published; only a library that can time the spine is
//! copied to samples/ (a stale copy of one that cannot is removed), and
//! samples/README.md says which library is there and why another is not.

use super::folder::write_atomic;
use crate::results::{check_run_finished, LibraryResult, RunResult};
use std::path::Path;

/// Why a library is not published, or None when it can time the spine.
pub fn unusable_reason(l: &LibraryResult) -> Option<String> {
    if let Some(why) = &l.not_written {
        return Some(format!("no library was written: {why}"));
    }
    l.spine_gap().map(|g| if l.timing.iter().any(|p| p.spine) { format!("it cannot time the spine: {g}") } else { g })
}

/// samples/README.md for a run's libraries.
pub fn samples_readme(res: &RunResult) -> String {
    let mut s = String::from("# Liberty samples\n\n");
    s.push_str(&format!(
        "Written by `eclat run --publish` from the run made by {}. Each library is Eclat's own characterization (ngspice) of the sample's cells; a library is copied here only when it holds every arc the spine's clock paths and data path need (OpenSTA drops a path through a missing arc without a warning).\n\n",
        res.provenance.line()
    ));
    for l in &res.libraries {
        let file = l.liberty.file_name().map(|f| f.to_string_lossy().into_owned()).unwrap_or_default();
        match unusable_reason(l) {
            None => s.push_str(&format!("- {file}: {} netlists; can time the spine's clock paths and data path.\n", l.kind)),
            Some(why) => s.push_str(&format!("- {file}: NOT PUBLISHED ({} netlists): {why}.\n", l.kind)),
        }
        for p in l.timing.iter().filter(|p| !p.spine && !p.can_time()) {
            s.push_str(&format!("  It cannot time the {}: it holds no {}.\n", p.path, p.missing.join(", ")));
        }
    }
    s
}

/// Publishes into the repository at `top`: refuses an unfinished run folder
/// and a partial run; copies report.md to reports/spine-report.md, each
/// library that can time the spine to samples/ (removing a stale copy of one
/// that cannot), and writes samples/README.md. Returns what it did, one line
/// each.
pub fn publish_to(run_dir: &Path, res: &RunResult, top: &Path) -> Result<Vec<String>, String> {
    check_run_finished(run_dir).map_err(|e| format!("publish refuses {}: {e}", run_dir.display()))?;
    if res.is_partial() {
        return Err(format!("publish refuses a partial run; it did not run: {}", res.not_run.join("; ")));
    }
    let (reports, samples) = (top.join("reports"), top.join("samples"));
    for d in [&reports, &samples] {
        std::fs::create_dir_all(d).map_err(|e| format!("cannot make {}: {e}", d.display()))?;
    }
    let mut done = Vec::new();
    let report = std::fs::read(run_dir.join("report.md")).map_err(|e| format!("{}: {e}", run_dir.join("report.md").display()))?;
    write_atomic(&reports.join("spine-report.md"), report)?;
    done.push(format!("report copied to {}", reports.join("spine-report.md").display()));
    for l in &res.libraries {
        let name = l.liberty.file_name().ok_or_else(|| format!("{}: no file name", l.liberty.display()))?;
        let dest = samples.join(name);
        match unusable_reason(l) {
            None => {
                let text = std::fs::read(&l.liberty).map_err(|e| format!("{}: {e}", l.liberty.display()))?;
                write_atomic(&dest, text)?;
                done.push(format!("{} copied to {}", l.library, dest.display()));
            }
            Some(why) => {
                if dest.exists() {
                    std::fs::remove_file(&dest).map_err(|e| format!("cannot remove {}: {e}", dest.display()))?;
                }
                done.push(format!("{} left out of samples/: {why}", l.library));
            }
        }
    }
    write_atomic(&samples.join("README.md"), samples_readme(res))?;
    done.push(format!("{} written", samples.join("README.md").display()));
    Ok(done)
}

/// Publishes into this source tree (see [`publish_to`]).
pub fn publish(run_dir: &Path, res: &RunResult) -> Result<Vec<String>, String> {
    publish_to(run_dir, res, Path::new(env!("CARGO_MANIFEST_DIR")))
}

#[cfg(test)]
mod tests;
