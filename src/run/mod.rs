//! The main job: extract, characterize, write models, gate, build and time the
//! spine path, correlate and report. Stages pass plain data; each prints its
//! wall time. Errors (a stage that could not run) and gate misses are kept
//! apart: an error ends the run with exit code 1, a miss with exit code 3.

pub mod library;
pub mod publish;
pub mod report;
pub mod path_stage;

use crate::results::RunResult;
use crate::spec::Spec;
use serde::Serialize;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// What to run.
#[derive(Debug, Clone)]
pub struct RunOptions {
    /// The specification.
    pub spec: Spec,
    /// Run folder (created; its old content is left where it is not rewritten).
    pub out: PathBuf,
    /// Only these cells (default: the sample's).
    pub cells: Option<Vec<String>>,
    /// Only these netlist kinds (default: the spec's).
    pub kinds: Option<Vec<String>>,
    /// Worker count (default: the spec's).
    pub workers: Option<usize>,
    /// Leave out the path stages (the planted-fault runs use this).
    pub no_path: bool,
}




/// Times one stage and prints its wall time.
pub struct StageTimer {
    name: String,
    t0: Instant,
}

impl StageTimer {
    /// Starts a stage.
    pub fn start(name: &str) -> StageTimer {
        println!("stage {name}: start");
        StageTimer { name: name.into(), t0: Instant::now() }
    }
    /// Ends it, printing and recording the wall time.
    pub fn end(self, res: &mut RunResult) {
        let s = self.t0.elapsed().as_secs_f64();
        println!("stage {}: {:.1} s wall", self.name, s);
        res.stage_seconds.push((self.name, s));
    }
}

/// Writes a JSON file.
pub fn write_json<T: Serialize>(path: &Path, v: &T) -> Result<(), String> {
    let text = serde_json::to_string_pretty(v).map_err(|e| e.to_string())?;
    std::fs::write(path, text).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

/// Runs the main job. Ok(result) when every stage ran (gates may still have
/// missed: see [`misses`]); Err when a stage could not run. The run folder
/// gets gates.json, unmet.json, result.json and report.md either way (an
/// error report says where the run stopped).
pub fn run(opts: &RunOptions) -> Result<RunResult, String> {
    std::fs::create_dir_all(&opts.out).map_err(|e| format!("cannot make {}: {e}", opts.out.display()))?;
    let out = std::fs::canonicalize(&opts.out).map_err(|e| e.to_string())?;
    let mut res = RunResult::default();
    let outcome = run_stages(opts, &out, &mut res);
    write_json(&out.join("gates.json"), &res.gates)?;
    write_json(&out.join("unmet.json"), &res.left_out)?;
    write_json(&out.join("result.json"), &res)?;
    let mut report = crate::run::report::markdown(&opts.spec, &res, &report_provenance());
    if let Err(e) = &outcome {
        report = format!("# RUN STOPPED WITH AN ERROR\n\n{e}\n\nWhat ran before it:\n\n{report}");
    }
    std::fs::write(out.join("report.md"), &report).map_err(|e| e.to_string())?;
    outcome.map(|_| res)
}

fn run_stages(opts: &RunOptions, out: &Path, res: &mut RunResult) -> Result<(), String> {
    let spec = &opts.spec;
    let out = out.to_path_buf();
    let t = StageTimer::start("tools");
    for tool in crate::tools::TOOLS {
        crate::tools::find(tool)?;
        res.checks.push(format!("tool {tool}: found on PATH"));
    }
    spec.kit_root().map_err(|e| e.to_string())?;
    t.end(res);

    let cells: Vec<String> = match &opts.cells {
        Some(c) => {
            for n in c {
                if spec.cell(n).is_none() {
                    return Err(format!("cell {n} is not in the sample"));
                }
            }
            c.clone()
        }
        None => spec.sample.cells.iter().map(|c| c.name.clone()).collect(),
    };
    let kinds = opts.kinds.clone().unwrap_or_else(|| spec.sample.netlist_kinds.clone());
    let workers = opts.workers.unwrap_or(spec.sample.workers);

    let t = StageTimer::start("read kit Liberty");
    let kit_path = spec.kit_file(&spec.corner.liberty).map_err(|e| e.to_string())?;
    let kit = crate::formats::liberty::read_file(&kit_path).map_err(|e| e.to_string())?;
    t.end(res);

    for kind in &kinds {
        let lr = library::run_kind(spec, &kit, kind, &cells, workers, &out, res)?;
        res.libraries.push(lr);
    }

    if !opts.no_path {
        let t = StageTimer::start("Yosys maps a small design with Eclat's Liberty");
        let default_kind = &spec.sample.netlist_kinds[0];
        let lib = res
            .libraries
            .iter()
            .find(|l| &l.kind == default_kind)
            .ok_or_else(|| format!("yosys: the default netlist kind {default_kind} was not characterized"))?;
        let design = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/yosys/small_cells.v");
        let m = crate::tools::yosys::map_check(&lib.liberty, &design, "small_cells", &out.join("yosys_map"))?;
        res.checks.push(format!(
            "Yosys maps tests/cases/yosys/small_cells.v with {} to library cells only: {:?}",
            lib.library, m.cells
        ));
        t.end(res);

        let default_kind = spec.sample.netlist_kinds[0].clone();
        let lib = res
            .libraries
            .iter()
            .find(|l| l.kind == default_kind)
            .ok_or_else(|| format!("path: the default netlist kind {default_kind} was not characterized"))?
            .clone();
        let pr = path_stage::run_path_stages(spec, &kit_path, &lib, &out, res)?;
        res.path = Some(pr);
    }

    Ok(())
}


/// The command and commit that made a report.
pub fn report_provenance() -> String {
    let args: Vec<String> = std::env::args().collect();
    let commit = std::process::Command::new("git")
        .args(["rev-parse", "--short=12", "HEAD"])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .ok()
        .filter(|o| o.status.success())
        .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
        .unwrap_or_else(|| "unknown".into());
    let dirty = std::process::Command::new("git")
        .args(["status", "--porcelain", "--untracked-files=no"])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .ok()
        .map(|o| !o.stdout.is_empty())
        .unwrap_or(true);
    format!(
        "`cargo run --release -- {}` at commit {}{}",
        args.iter().skip(1).cloned().collect::<Vec<_>>().join(" "),
        commit,
        if dirty { " (with uncommitted changes)" } else { "" }
    )
}
