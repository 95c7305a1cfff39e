//! The main job: extract, characterize, write models, gate, build and time the
//! spine path, correlate and report. Stages pass plain data; each prints its
//! wall time. Errors (a stage that could not run) and gate misses are kept
//! apart: an error ends the run with exit code 1, a miss with exit code 3. A
//! run asked to leave out stages or gates (`--no-path`, `--cells`, `--kinds`)
//! is partial and says so. The run folder is marked until every stage asked
//! has run (see [`folder`]).

pub mod compare;
pub mod cpu;
pub mod folder;
pub mod library;
pub mod path_stage;
pub mod provenance;
pub mod publish;
pub mod report;

use crate::judge::coverage::PathNeeds;
use crate::judge::unmet::Unmet;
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
    /// Run folder (created; the previous run's outputs in it are removed at
    /// the start, other files are left where they are).
    pub out: PathBuf,
    /// Only these cells (default: the sample's).
    pub cells: Option<Vec<String>>,
    /// Only these netlist kinds (default: the spec's).
    pub kinds: Option<Vec<String>>,
    /// Worker count (default: the spec's).
    pub workers: Option<usize>,
    /// Leave out the Yosys mapping check and the path stages (the planted-fault
    /// runs use this).
    pub no_path: bool,
    /// Leave out the step check (every session again at the divided step) and
    /// its gates (the planted-fault runs use this).
    pub no_step_check: bool,
    /// Leave out the comparison characterizations (spec
    /// `sample.comparisons`) and the spine's timing with the ramp-driven
    /// library (the planted-fault runs use this).
    pub no_comparisons: bool,
    /// The file of known misses (default: the embedded
    /// spec/known-misses.toml).
    pub known: crate::judge::known::KnownFile,
}

/// Times one stage and prints its wall time and CPU time (this process and
/// the tools it ran, see [`cpu`]).
pub struct StageTimer {
    name: String,
    t0: Instant,
    cpu0: Option<f64>,
}

impl StageTimer {
    /// Starts a stage.
    pub fn start(name: &str) -> StageTimer {
        crate::console::out(&format!("stage {name}: start"));
        StageTimer { name: name.into(), t0: Instant::now(), cpu0: cpu::cpu_seconds() }
    }
    /// Ends it, printing and recording the wall time and the CPU time (not
    /// recorded where /proc could not be read: the report then says so).
    pub fn end(self, res: &mut RunResult) {
        let s = self.t0.elapsed().as_secs_f64();
        let cpu = match (self.cpu0, cpu::cpu_seconds()) {
            (Some(a), Some(b)) => Some(b - a),
            _ => None,
        };
        match cpu {
            Some(c) => crate::console::out(&format!("stage {}: {:.1} s wall, {:.1} s CPU", self.name, s, c)),
            None => crate::console::out(&format!("stage {}: {:.1} s wall, CPU not read", self.name, s)),
        }
        res.stage_cpu_seconds.push((self.name.clone(), cpu));
        res.stage_seconds.push((self.name, s));
    }
}

/// Writes a JSON file (under a temporary name, renamed when whole).
pub fn write_json<T: Serialize>(path: &Path, v: &T) -> Result<(), String> {
    let text = serde_json::to_string_pretty(v).map_err(|e| e.to_string())?;
    folder::write_atomic(path, text)
}

/// The cells a run characterizes: the ones asked for, or the sample's.
pub fn run_cells(opts: &RunOptions) -> Vec<String> {
    match &opts.cells {
        Some(c) => c.clone(),
        None => opts.spec.sample.cells.iter().map(|c| c.name.clone()).collect(),
    }
}

/// The netlist kinds a run characterizes: the ones asked for, or the spec's.
pub fn run_kinds(opts: &RunOptions) -> Vec<String> {
    opts.kinds.clone().unwrap_or_else(|| opts.spec.sample.netlist_kinds.clone())
}

/// The cells the spine path instantiates.
fn path_cells(spec: &Spec) -> Vec<String> {
    let mut v: Vec<String> = Vec::new();
    for i in &spec.path.instances {
        if !v.contains(&i.cell) {
            v.push(i.cell.clone());
        }
    }
    v
}

/// Checks the options before anything runs: cells of the sample, known
/// netlist kinds, none of the lists empty, and, unless `--no-path`, the cells
/// the path instantiates and the default netlist kind (the path stages and the
/// Yosys check use them).
pub fn check_options(opts: &RunOptions) -> Result<(), String> {
    let spec = &opts.spec;
    let (cells, kinds) = (run_cells(opts), run_kinds(opts));
    if cells.is_empty() || kinds.is_empty() {
        return Err("--cells and --kinds need at least one name each".into());
    }
    for n in &cells {
        if spec.cell(n).is_none() {
            return Err(format!("cell {n} is not in the sample"));
        }
    }
    for k in &kinds {
        crate::formats::netlist::NetlistKind::from_name(k)?;
        if !spec.sample.netlist_kinds.contains(k) {
            return Err(format!(
                "netlist kind {k} is not one of the spec's gated kinds ({}); the others run as comparisons (spec sample.comparisons)",
                spec.sample.netlist_kinds.join(", ")
            ));
        }
    }
    if !opts.no_path {
        let missing: Vec<String> = path_cells(spec).into_iter().filter(|c| !cells.contains(c)).collect();
        if !missing.is_empty() {
            return Err(format!("the path stages need the cells {} (give them in --cells, or give --no-path)", missing.join(", ")));
        }
        let default_kind = spec.sample.netlist_kinds.first().ok_or("the spec names no netlist kind")?;
        if !kinds.contains(default_kind) {
            return Err(format!("the path stages need the default netlist kind {default_kind} (give it in --kinds, or give --no-path)"));
        }
    }
    Ok(())
}

/// What a run with these options leaves out of a whole run (every cell of the
/// sample, every netlist kind of the spec, the path stages), one line each.
/// Empty for a whole run.
pub fn not_run(opts: &RunOptions) -> Vec<String> {
    let spec = &opts.spec;
    let (cells, kinds) = (run_cells(opts), run_kinds(opts));
    let mut v = Vec::new();
    let skipped: Vec<String> = spec.sample.cells.iter().map(|c| c.name.clone()).filter(|c| !cells.contains(c)).collect();
    if !skipped.is_empty() {
        v.push(format!(
            "cells {} (--cells): not characterized; their arcs and pins not judged by any gate (kit_median, unseen_points, independent_capacitance, tightness, step_convergence, step_convergence_direct) nor written",
            skipped.join(", ")
        ));
    }
    for k in spec.sample.netlist_kinds.iter().filter(|k| !kinds.contains(k)) {
        v.push(format!("netlist kind {k} (--kinds): no netlists, characterization, gates or written library"));
    }
    if opts.no_step_check {
        v.push("step check (--no-step-check): no session run again at the divided step; gates step_convergence and step_convergence_direct".into());
    }
    if opts.no_comparisons && !spec.sample.comparisons.is_empty() {
        v.push("comparison characterizations (--no-comparisons): no kit medians of the other netlist kinds and input modes, no spine timing with the comparison library".into());
    }
    if opts.no_path {
        v.push("Yosys mapping check (--no-path)".into());
        v.push(
            "path stages (--no-path): spine build, ngspice path run, OpenSTA timing with the kit and Eclat's Liberty, CRPR check, SDF; gates timed_path and sdf_arrival"
                .into(),
        );
    }
    v
}

/// The rows of unmet.json: the file of known misses' rows with this run's
/// figures (each known miss of the run's spec, each new miss, the tests'
/// listed misses; a run that stopped before its gates gives what it left out
/// instead), each library not written, the figures past the project's goals,
/// then what it did not run.
pub fn unmet_rows(res: &RunResult, known: &crate::judge::known::KnownFile) -> Vec<Unmet> {
    let mut v = match &res.known {
        Some(k) => crate::judge::known::unmet_rows(k, known),
        None => res.left_out.clone(),
    };
    v.extend(res.libraries.iter().filter_map(|l| {
        l.not_written.as_ref().map(|why| Unmet {
            what: "no library".into(),
            item: format!("{} library {} ({} netlists)", l.kind, l.library, l.kind),
            why: format!("not written: {why}"),
        })
    }));
    v.extend(res.goals_missed.iter().cloned());
    v.extend(res.not_run.iter().map(|n| Unmet {
        what: "not run".into(),
        item: n.clone(),
        why: "left out of this run by its options (a partial run)".into(),
    }));
    v
}

/// Runs the main job. The options are checked first (nothing is touched when
/// they are wrong). The run folder is then marked and emptied of the previous
/// run's outputs; gates.json, unmet.json, result.json and report.md are written
/// either way (an error report says where the run stopped). Ok(result) when
/// every stage asked ran, and then the mark is removed (gates may still have
/// missed: see [`crate::results::misses`]); Err when a stage could not run,
/// and then the mark stays with the error.
pub fn run(opts: &RunOptions) -> Result<RunResult, String> {
    check_options(opts)?;
    let prov = provenance::current();
    let mut all_kinds = opts.spec.sample.netlist_kinds.clone();
    all_kinds.extend(run_kinds(opts));
    all_kinds.extend(opts.spec.sample.comparisons.iter().map(|c| c.kind.clone()));
    let out = folder::start(&opts.out, &prov, &all_kinds)?;
    crate::stop::watch_folder(&out);
    let mut res = RunResult { provenance: prov, not_run: not_run(opts), ..RunResult::default() };
    let outcome = run_stages(opts, &out, &mut res);
    if outcome.is_ok() {
        res.known = Some(crate::judge::known::judge(&opts.known, &opts.spec.name, &res.gates, res.is_partial()));
    }
    let written = write_outputs(opts, &out, &res, outcome.as_ref().err());
    // The mark's last change is made where a stop (crate::stop) cannot come
    // between: a stop that began first keeps the folder marked with its signal.
    match outcome.and(written) {
        Ok(()) => {
            crate::stop::release_folder(&out, || folder::finish(&out))?;
            Ok(res)
        }
        Err(e) => {
            crate::stop::release_folder(&out, || folder::note_error(&out, &e))?;
            Err(e)
        }
    }
}

/// Writes gates.json, unmet.json, result.json and report.md (the report of a
/// run that stopped says so at its top).
fn write_outputs(opts: &RunOptions, out: &Path, res: &RunResult, error: Option<&String>) -> Result<(), String> {
    write_json(&out.join("gates.json"), &res.gates)?;
    write_json(&out.join("unmet.json"), &unmet_rows(res, &opts.known))?;
    write_json(&out.join("result.json"), res)?;
    let mut text = report::markdown(&opts.spec, res);
    if let Some(e) = error {
        text = format!("# RUN STOPPED WITH AN ERROR\n\n{e}\n\nWhat ran before it:\n\n{text}");
    }
    folder::write_atomic(&out.join("report.md"), text)
}

/// The arcs each path of the spine needs, from the path built from the spec.
fn spine_needs(spec: &Spec) -> Result<Vec<PathNeeds>, String> {
    let (path, _) = path_stage::build_spine(spec)?;
    crate::judge::coverage::spine_needs(&path)
}

fn run_stages(opts: &RunOptions, out: &Path, res: &mut RunResult) -> Result<(), String> {
    let spec = &opts.spec;
    let t = StageTimer::start("tools");
    for tool in crate::tools::TOOLS {
        let p = crate::tools::find(tool)?;
        res.checks.push(format!("tool {tool}: found ({})", p.display()));
    }
    spec.kit_root().map_err(|e| e.to_string())?;
    t.end(res);

    let (cells, kinds) = (run_cells(opts), run_kinds(opts));
    let workers = opts.workers.unwrap_or(spec.sample.workers);

    let t = StageTimer::start("read kit Liberty");
    let kit_path = spec.kit_file(&spec.corner.liberty).map_err(|e| e.to_string())?;
    let kit = crate::formats::liberty::read_file(&kit_path).map_err(|e| e.to_string())?;
    let needs = spine_needs(spec)?;
    t.end(res);

    let spec_w = with_workers(spec, workers);
    let inp = library::KindInputs { spec: &spec_w, kit: &kit, cells: &cells, needs: &needs, out };
    let comps = if opts.no_comparisons { Vec::new() } else { compare::comparisons(&spec_w) };
    let extra = compare::extra_kinds(&comps, &kinds);
    let mut nets = Vec::new();
    for kind in &kinds {
        nets.push(library::netlists(&inp, kind, res)?);
    }
    let mut extra_nets = Vec::new();
    for kind in &extra {
        extra_nets.push(library::netlists(&inp, kind, res)?);
    }
    let nets_of = |kind: &str| -> Result<&library::Netlists, String> {
        kinds
            .iter()
            .position(|k| k == kind)
            .map(|i| &nets[i])
            .or_else(|| extra.iter().position(|k| k == kind).map(|i| &extra_nets[i]))
            .ok_or_else(|| format!("no netlists of kind {kind}"))
    };
    let spine = if opts.no_path { None } else { Some(path_stage::write_spine(spec, out, res)?) };

    let t = StageTimer::start("models: cut the model library to the netlists' devices");
    let files: Vec<PathBuf> = nets.iter().chain(extra_nets.iter()).flat_map(|n| n.values().cloned()).collect();
    let models = crate::sim::models::cut(spec, &files, &out.join("models"))?;
    res.checks.push(format!(
        "model include {} (section {}): {} device subcircuits, every device the netlists name: {}",
        provenance::portable(&models.path.display().to_string()),
        models.section,
        models.devices.len(),
        models.devices.join(", ")
    ));
    t.end(res);

    let t = StageTimer::start("ngspice: every session of the run in one pool (with the step check's and the comparisons')");
    let fine = spec_w.divided_steps();
    let comp_inputs: Vec<library::KindInputs> =
        comps.iter().map(|c| library::KindInputs { spec: &c.spec, kit: &kit, cells: &cells, needs: &needs, out }).collect();
    // The path's ports are driven through the spec's pre-driver, of the default kind's netlists.
    let path_drive = match (&spine, default_netlists(spec, &kinds, &nets)) {
        (Some(_), Some(dn)) => Some(library::predriver(&inp, dn)?),
        _ => None,
    };
    let mut tasks: Vec<crate::sim::pool::Task<SimResult>> = Vec::new();
    for (k, n) in nets.iter().enumerate() {
        tasks.extend(library::sim_tasks(&inp, n, &models.path)?.into_iter().map(|t| t.map(move |o| SimResult::Kind(k, o))));
        if !opts.no_step_check {
            tasks.extend(library::check_tasks(&inp, &fine, n, &models.path)?.into_iter().map(|t| t.map(move |o| SimResult::Check(k, o))));
        }
    }
    for (i, (c, ci)) in comps.iter().zip(&comp_inputs).enumerate() {
        let n = nets_of(&c.kind)?;
        for mut t in library::char_tasks(ci, n, &models.path)? {
            t.label = format!("comparison {}: {}", c.label(), t.label);
            tasks.push(t.map(move |o| SimResult::Comparison(i, o)));
        }
    }
    let default_nets = default_netlists(spec, &kinds, &nets);
    if let (Some(sp), Some(dn), Some(pd)) = (&spine, default_nets, &path_drive) {
        tasks.push(path_stage::sim_task(&spec_w, sp, &kit.header, dn, &models.path, pd)?.map(SimResult::Path));
    }
    let mut watch = crate::sim::pool::Watch::console();
    let outs = crate::sim::pool::run_tasks_watched("ngspice", workers, &out.join("sim"), tasks, &mut watch);
    res.pool_progress = Some(watch.record);
    let outs = outs?;
    t.end(res);

    let mut busy = crate::results::PoolBusy::default();
    let mut by_kind: Vec<Vec<library::SimOut>> = kinds.iter().map(|_| Vec::new()).collect();
    let mut check_by_kind: Vec<Vec<library::SimOut>> = kinds.iter().map(|_| Vec::new()).collect();
    let mut by_comp: Vec<Vec<crate::sim::characterize::JobOut>> = comps.iter().map(|_| Vec::new()).collect();
    let mut path_run: Option<crate::sim::pathsim::PathRun> = None;
    for (o, secs) in outs {
        if matches!(o, SimResult::Check(..)) {
            busy.check_sessions += 1;
            busy.check_seconds += secs;
        } else {
            busy.sessions += 1;
            busy.seconds += secs;
        }
        match o {
            SimResult::Kind(k, x) => by_kind[k].push(x),
            SimResult::Check(k, x) => check_by_kind[k].push(x),
            SimResult::Comparison(i, x) => by_comp[i].push(x),
            SimResult::Path(r) => path_run = Some(r),
        }
    }
    res.pool_busy = Some(busy);
    for (((kind, n), outs), check_outs) in kinds.iter().zip(nets).zip(by_kind).zip(check_by_kind) {
        let (ch, direct) = library::gather(outs)?;
        if !opts.no_step_check {
            let (ch_fine, direct_fine) = library::gather(check_outs)?;
            library::step_check(&inp, kind, &ch, &direct, &ch_fine, &direct_fine, res)?;
        }
        res.kit_compare.push(compare::kit_compare(&inp, kind, spec.sample.input.mode, true, &ch)?);
        let direct_points: Vec<&crate::sim::verify::VerifyPoint> = direct.points.values().flatten().collect();
        if let Some(d) = crate::judge::drive::drive_summary(kind, &ch.tunings, &direct_points)? {
            res.drive.push(d);
        }
        let lr = library::finish_kind(&inp, kind, n, ch, direct, res)?;
        res.libraries.push(lr);
    }
    let mut ramp_lib: Vec<(String, PathBuf)> = Vec::new();
    let mut comp_libs: Vec<(String, PathBuf)> = Vec::new();
    for ((c, ci), outs) in comps.iter().zip(&comp_inputs).zip(by_comp) {
        let ch = crate::sim::characterize::assemble(outs)?;
        if let Some((name, p)) = compare::finish(ci, c, &ch, compare::times_spine(spec, c), res)? {
            ramp_lib.push((format!("eclat {}", c.label()), p.clone()));
            comp_libs.push((name, p));
        }
    }

    if let Some(sp) = spine {
        let lib = default_library(spec, res)?;
        yosys_stage(&written_liberties(&res.libraries, &comp_libs), out, res)?;
        let run = path_run.ok_or("the path run did not run")?;
        let pr = path_stage::time_spine(spec, &kit_path, &lib, &ramp_lib, sp, &run, res)?;
        res.path = Some(pr);
    }
    let compares = res.path.as_ref().map(|p| p.compares.clone()).unwrap_or_default();
    res.goals_missed = crate::judge::goals::goal_rows(&spec.goals, &res.kit_compare, &res.libraries, &compares)?;
    Ok(())
}

/// What a task of the run's one pool gives: a kind's session or its step
/// check's twin (by the kind's place in the run's kinds), a comparison's
/// characterization session (by the comparison's place), or the spine's path
/// run.
enum SimResult {
    Kind(usize, library::SimOut),
    Check(usize, library::SimOut),
    Comparison(usize, crate::sim::characterize::JobOut),
    Path(crate::sim::pathsim::PathRun),
}

/// The spec with `workers` workers.
fn with_workers(spec: &Spec, workers: usize) -> Spec {
    let mut s = spec.clone();
    s.sample.workers = workers;
    s
}

/// The netlists of the spec's default kind among the run's kinds, if it runs.
fn default_netlists<'n>(spec: &Spec, kinds: &[String], nets: &'n [library::Netlists]) -> Option<&'n library::Netlists> {
    let d = spec.sample.netlist_kinds.first()?;
    kinds.iter().position(|k| k == d).map(|i| &nets[i])
}

/// The library of the spec's default netlist kind.
fn default_library(spec: &Spec, res: &RunResult) -> Result<crate::results::LibraryResult, String> {
    let default_kind = spec.sample.netlist_kinds.first().ok_or("the spec names no netlist kind")?;
    res.libraries
        .iter()
        .find(|l| &l.kind == default_kind)
        .cloned()
        .ok_or_else(|| format!("the default netlist kind {default_kind} was not characterized"))
        .and_then(|l| match &l.not_written {
            Some(why) => Err(format!("the path stages need the default netlist kind's library {}, which was not written: {why}", l.library)),
            None => Ok(l),
        })
}

/// Every Liberty the run wrote, as (library name, file): the gated library of
/// each netlist kind that wrote one (a kind whose every cell was left out
/// wrote none), then the comparison libraries, in that order.
fn written_liberties(libraries: &[crate::results::LibraryResult], comparison: &[(String, PathBuf)]) -> Vec<(String, PathBuf)> {
    let gated = libraries.iter().filter(|l| l.not_written.is_none()).map(|l| (l.library.clone(), l.liberty.clone()));
    gated.chain(comparison.iter().cloned()).collect()
}

/// Yosys maps onto each written Liberty (`libraries`, as (library name,
/// file)) the design written from its cells, in `out/yosys_map/LIBRARY`; ABC's
/// warnings are kept for the report, by library. Every library is mapped even
/// when one fails; then the error names each library that failed. An empty
/// list, or a library name given twice, is an error.
pub fn yosys_stage(libraries: &[(String, PathBuf)], out: &Path, res: &mut RunResult) -> Result<(), String> {
    let t = StageTimer::start("Yosys maps a small design with each Liberty the run wrote");
    if libraries.is_empty() {
        return Err("Yosys mapping check: the run wrote no Liberty to map".into());
    }
    let mut failed = Vec::new();
    let mut warnings = Vec::new();
    for (k, (name, liberty)) in libraries.iter().enumerate() {
        if libraries[..k].iter().any(|(n, _)| n == name) {
            return Err(format!("Yosys mapping check: library {name} given twice"));
        }
        let dir = out.join("yosys_map").join(name);
        match crate::tools::yosys::map_library(liberty, &dir) {
            Ok(m) => {
                res.checks.push(format!(
                    "Yosys maps {} (yosys_map/{name}/{}.v, written from the library's cells) with {name} to library cells only: {:?}",
                    crate::tools::yosys::design::TOP,
                    crate::tools::yosys::design::TOP,
                    m.cells
                ));
                warnings.push((name.clone(), m.abc_notes.iter().map(|w| provenance::portable(w)).collect()));
            }
            Err(e) => failed.push(format!("{name}: {e}")),
        }
    }
    res.abc_warnings = Some(warnings);
    t.end(res);
    if !failed.is_empty() {
        return Err(format!("Yosys mapping check failed for {} of {} libraries: {}", failed.len(), libraries.len(), failed.join("; ")));
    }
    Ok(())
}

/// What `eclat run` prints and the exit code it ends with.
#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    /// Lines for standard output.
    pub stdout: Vec<String>,
    /// Lines for standard error.
    pub stderr: Vec<String>,
    /// Exit code: 0 every gate that ran met on the written files and the file
    /// of known misses agrees with the run (a partial run says PARTIAL), 1 a
    /// stage could not run or publishing failed, 3 a gate on the written files
    /// missed, a select-stage miss is not a known miss, or a known miss now
    /// passes or moved past the tolerance.
    pub code: i32,
}

/// The verdict of a run that ended with `outcome` in `out`, publishing it into
/// this source tree when `publish` is set (see [`finish_to`]).
pub fn finish(outcome: &Result<RunResult, String>, out: &Path, publish: bool) -> Verdict {
    finish_to(outcome, out, publish.then_some(Path::new(env!("CARGO_MANIFEST_DIR"))))
}

/// The verdict of a run that ended with `outcome` in `out`, publishing it into
/// the repository at `publish_top` when given (refused for a partial run or an
/// unfinished folder: exit 1).
pub fn finish_to(outcome: &Result<RunResult, String>, out: &Path, publish_top: Option<&Path>) -> Verdict {
    let res = match outcome {
        Err(e) => {
            let mut stderr = vec![format!("eclat run: ERROR: {e}")];
            if out.join(crate::results::RUN_INCOMPLETE).exists() {
                stderr.push(format!("eclat run: the run folder {} is marked {}: the run did not finish", out.display(), crate::results::RUN_INCOMPLETE));
            }
            return Verdict { stdout: vec![], stderr, code: 1 };
        }
        Ok(r) => r,
    };
    let mut v = Verdict { stdout: vec![], stderr: vec![], code: 0 };
    for g in &res.gates {
        v.stdout.push(format!("{:?} {}", g.judged, g.row.line()));
    }
    for l in &res.left_out {
        v.stdout.push(format!("left out: {} ({})", l.item, l.why));
    }
    if let Some(top) = publish_top {
        match publish::publish_to(out, res, top) {
            Ok(lines) => v.stdout.extend(lines.into_iter().map(|l| format!("eclat run: publish: {l}"))),
            Err(e) => {
                v.stderr.push(format!("eclat run: publish: {e}"));
                v.code = 1;
            }
        }
    }
    let report = out.join("report.md");
    if res.is_partial() {
        v.stdout.push(format!("eclat run: PARTIAL run: these stages and gates did not run: {}", res.not_run.join("; ")));
    }
    v.stdout.extend(crate::results::library_notices(res).into_iter().map(|n| format!("eclat run: {n}")));
    let m = crate::results::failures(res);
    if m.is_empty() {
        v.stdout.push(if res.is_partial() {
            format!("eclat run: every gate that ran met on the written files, and every select-stage miss is a known miss (a PARTIAL run); report {}", report.display())
        } else {
            format!("eclat run: every gate on the written files met, and every select-stage miss is a known miss; report {}", report.display())
        });
    } else {
        v.stderr.push(format!(
            "eclat run: {} gate failures (rows missed on the written files, and select-stage misses against spec/known-misses.toml):",
            m.len()
        ));
        v.stderr.extend(m.iter().map(|r| format!("  {r}")));
        if v.code == 0 {
            v.code = 3;
        }
    }
    v
}

#[cfg(test)]
mod tests;
