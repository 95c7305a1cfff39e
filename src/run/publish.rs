//! Publishing a run: the short report and the Liberty samples are copied into
//! the repository (reports/, samples/) to be committed.

use crate::results::RunResult;
use std::path::Path;

/// Copies the run's report.md to reports/spine-report.md and each written
/// Liberty to samples/.
pub fn publish(run_dir: &Path, res: &RunResult) -> Result<(), String> {
    let top = Path::new(env!("CARGO_MANIFEST_DIR"));
    std::fs::create_dir_all(top.join("reports")).map_err(|e| e.to_string())?;
    std::fs::create_dir_all(top.join("samples")).map_err(|e| e.to_string())?;
    std::fs::copy(run_dir.join("report.md"), top.join("reports/spine-report.md")).map_err(|e| e.to_string())?;
    for l in &res.libraries {
        let name = l.liberty.file_name().ok_or("no file name")?;
        std::fs::copy(&l.liberty, top.join("samples").join(name)).map_err(|e| e.to_string())?;
    }
    Ok(())
}
