//! Eclat's benchmarks: `cargo bench --bench perf -- <name> [options]` (a
//! program of its own, not a timed test; benches/README.md lists the names and
//! options). Each prints what it ran (command, commit, workers, nproc) and its
//! figures with each goal beside them (met / not met), and writes the same to
//! `<out>/<name>.md` (default out: runs/bench, ignored by git). Nothing here
//! passes or fails on a time: a bench that cannot run (a tool, file or number
//! missing, a run that stopped) ends with an error naming what failed.
//!
//! - `stages`: the main job binary once; per-stage wall and CPU from its
//!   result.json, the totals and CPU/wall.
//! - `scaling`: the main job at several worker counts (paired repetitions in
//!   alternating order); wall, speedup, parallel efficiency, CPU.
//! - `per-point`: one session of a cell's points through the product's own
//!   deck code (characterize_points, one worker), the same deck re-run with
//!   ngspice's clocks read inside the session, and a session of zero points;
//!   per-point cost against the bare transient time.
//! - `session-vs-process`: the same points in one session and in one ngspice
//!   process a point, one after another on one thread.
//!
//! The pure parts (deck lines, log reader, arithmetic, tables) are in
//! `eclat::bench` with their unit tests.

use eclat::bench::{self, Made, PerPoint, StageRow};
use eclat::model::LibHeader;
use eclat::spec::{CellSpec, Spec};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

const USAGE: &str = "usage: cargo bench --bench perf -- <stages|scaling|per-point|session-vs-process> [options]
  common:              --out DIR (default runs/bench)  --spec FILE (default: the embedded spec)
  stages:              --workers N (default 2)  --exe PATH (default: the eclat binary cargo built)
  scaling:             --workers-list 1,2,4,8 (default)  --reps R (default 1)  --exe PATH
  per-point,
  session-vs-process:  --cells A,B (default clkbuf_4,dfxtp_1)  --stride K (default 1 combinational, 4 flop)
                       --kind extracted|plain (default: the spec's first)  --reps R (default 1)";

/// The bench's command line: its name and its options.
struct Cli {
    name: String,
    vals: BTreeMap<String, String>,
}

/// A command-line error (exit 2) or a bench that could not run (exit 1).
enum Failure {
    Usage(String),
    Run(String),
}

impl From<String> for Failure {
    fn from(e: String) -> Failure {
        Failure::Run(e)
    }
}

fn main() {
    // cargo bench appends --bench to the arguments it passes.
    let args: Vec<String> = std::env::args().skip(1).filter(|a| a != "--bench").collect();
    let code = match run(&args) {
        Ok(()) => 0,
        Err(Failure::Usage(e)) => {
            eprintln!("perf: {e}\n{USAGE}");
            2
        }
        Err(Failure::Run(e)) => {
            eprintln!("perf: ERROR: {e}");
            1
        }
    };
    std::process::exit(code);
}

/// Parses the command line: the bench's name, then `--option value` pairs
/// among those `allowed` for it.
fn parse_cli(args: &[String]) -> Result<Cli, Failure> {
    let name = args.first().filter(|a| !a.starts_with("--")).ok_or_else(|| Failure::Usage("no bench named".into()))?.clone();
    let allowed: &[&str] = match name.as_str() {
        "stages" => &["--out", "--spec", "--workers", "--exe"],
        "scaling" => &["--out", "--spec", "--workers-list", "--reps", "--exe"],
        "per-point" | "session-vs-process" => &["--out", "--spec", "--cells", "--stride", "--kind", "--reps"],
        other => return Err(Failure::Usage(format!("no bench named {other:?}"))),
    };
    let mut vals = BTreeMap::new();
    let mut it = args[1..].iter();
    while let Some(k) = it.next() {
        if !allowed.contains(&k.as_str()) {
            return Err(Failure::Usage(format!("{name}: unknown option {k:?}")));
        }
        let v = it.next().filter(|v| !v.starts_with("--")).ok_or_else(|| Failure::Usage(format!("{name}: {k} needs a value")))?;
        if vals.insert(k.clone(), v.clone()).is_some() {
            return Err(Failure::Usage(format!("{name}: {k} given twice")));
        }
    }
    Ok(Cli { name, vals })
}

impl Cli {
    /// A whole number of at least 1 given by `key`, or `default`.
    fn count(&self, key: &str, default: usize) -> Result<usize, Failure> {
        match self.vals.get(key) {
            None => Ok(default),
            Some(v) => match v.parse::<usize>() {
                Ok(n) if n >= 1 => Ok(n),
                _ => Err(Failure::Usage(format!("{key} takes a whole number of at least 1, not {v:?}"))),
            },
        }
    }
    /// The output folder.
    fn out(&self) -> PathBuf {
        PathBuf::from(self.vals.get("--out").map(String::as_str).unwrap_or("runs/bench"))
    }
    /// The spec file given, if any.
    fn spec_file(&self) -> Option<PathBuf> {
        self.vals.get("--spec").map(PathBuf::from)
    }
    /// The spec: the file given or the embedded one.
    fn spec(&self) -> Result<Spec, Failure> {
        match self.spec_file() {
            Some(p) => Spec::load(&p).map_err(|e| Failure::Run(e.to_string())),
            None => Ok(Spec::default_spec()),
        }
    }
    /// The main job's binary: `--exe` or the one cargo built beside this bench.
    fn exe(&self) -> PathBuf {
        self.vals.get("--exe").map(PathBuf::from).unwrap_or_else(|| PathBuf::from(env!("CARGO_BIN_EXE_eclat")))
    }
}

fn run(args: &[String]) -> Result<(), Failure> {
    if args.iter().any(|a| a == "--help" || a == "-h") {
        println!("{USAGE}");
        return Ok(());
    }
    let cli = parse_cli(args)?;
    let text = match cli.name.as_str() {
        "stages" => stages(&cli)?,
        "scaling" => scaling(&cli)?,
        "per-point" => per_point(&cli)?,
        _ => session_vs_process(&cli)?,
    };
    let out = cli.out();
    std::fs::create_dir_all(&out).map_err(|e| format!("cannot make {}: {e}", out.display()))?;
    let file = out.join(format!("{}.md", cli.name));
    std::fs::write(&file, &text).map_err(|e| format!("cannot write {}: {e}", file.display()))?;
    println!("{text}");
    println!("written to {}", file.display());
    Ok(())
}

/// Processors this process may use (what `nproc` prints).
fn nproc() -> Result<usize, String> {
    std::thread::available_parallelism().map(|n| n.get()).map_err(|e| format!("processor count: {e}"))
}

/// What made the figures: this bench's command, the commit it was built from,
/// the main job's version when it ran, the workers and the machine.
fn made(workers: &str, eclat_version: Option<String>) -> Result<Made, String> {
    let p = eclat::run::provenance::current();
    Ok(Made {
        command: p.command,
        commit: format!("{}{}", p.commit, if p.uncommitted { " (with uncommitted changes)" } else { "" }),
        eclat_version,
        workers: workers.to_string(),
        nproc: nproc()?,
        started: p.started,
    })
}

/// CPU seconds of this process and its ended children so far.
fn cpu_now() -> Result<f64, String> {
    eclat::run::cpu::cpu_seconds().ok_or_else(|| "CPU time: /proc/self/stat not read".to_string())
}

/// A folder emptied and made again.
fn fresh_dir(d: &Path) -> Result<(), String> {
    if d.exists() {
        std::fs::remove_dir_all(d).map_err(|e| format!("cannot remove {}: {e}", d.display()))?;
    }
    std::fs::create_dir_all(d).map_err(|e| format!("cannot make {}: {e}", d.display()))
}

/// The last `n` lines of a file, for an error.
fn file_tail(p: &Path, n: usize) -> String {
    let t = std::fs::read_to_string(p).unwrap_or_default();
    let l: Vec<&str> = t.lines().collect();
    l[l.len().saturating_sub(n)..].join(" | ")
}

// ---------------------------------------------------------------- main job

/// `eclat --version` of the main job's binary.
fn eclat_version(exe: &Path) -> Result<String, String> {
    let o = Command::new(exe).arg("--version").output().map_err(|e| format!("cannot start {}: {e}", exe.display()))?;
    if !o.status.success() {
        return Err(format!("{} --version exited with {}", exe.display(), o.status));
    }
    Ok(String::from_utf8_lossy(&o.stdout).trim().to_string())
}

/// One run of the main job.
struct JobRun {
    /// The command as run.
    command: String,
    /// Wall time of the process, s (read by this bench).
    wall_s: f64,
    /// CPU time of the process and the tools it ran, s (read by this bench).
    cpu_s: f64,
    /// Its exit code (0, or 3 when a gate missed on the written files).
    code: i32,
    /// Its stages from result.json.
    rows: Vec<StageRow>,
}

/// Runs `exe run --out DIR --workers N [--spec FILE]`, its output to
/// `DIR.log`; then reads DIR/result.json. An exit code other than 0 or 3 (a
/// gate missed: the stages still ran) is an error naming the log.
fn run_main_job(exe: &Path, spec: Option<&Path>, dir: &Path, workers: usize) -> Result<JobRun, String> {
    let mut args: Vec<String> = vec!["run".into(), "--out".into(), dir.display().to_string(), "--workers".into(), workers.to_string()];
    if let Some(s) = spec {
        args.extend(["--spec".to_string(), s.display().to_string()]);
    }
    let command = format!("{} {}", exe.display(), args.join(" "));
    let log = PathBuf::from(format!("{}.log", dir.display()));
    if let Some(parent) = log.parent() {
        std::fs::create_dir_all(parent).map_err(|e| format!("cannot make {}: {e}", parent.display()))?;
    }
    let f = std::fs::File::create(&log).map_err(|e| format!("cannot write {}: {e}", log.display()))?;
    let f2 = f.try_clone().map_err(|e| format!("{}: {e}", log.display()))?;
    eprintln!("perf: running {command} (output in {})", log.display());
    let cpu0 = cpu_now()?;
    let t0 = Instant::now();
    let status = Command::new(exe)
        .args(&args)
        .stdin(Stdio::null())
        .stdout(Stdio::from(f))
        .stderr(Stdio::from(f2))
        .status()
        .map_err(|e| format!("cannot start {}: {e}", exe.display()))?;
    let wall_s = t0.elapsed().as_secs_f64();
    let cpu_s = cpu_now()? - cpu0;
    let code = status.code().unwrap_or(-1);
    if code != 0 && code != 3 {
        return Err(format!("{command} exited with {code} (log {}: {})", log.display(), file_tail(&log, 6)));
    }
    let rj = dir.join("result.json");
    let text = std::fs::read_to_string(&rj).map_err(|e| format!("cannot read {}: {e}", rj.display()))?;
    let rows = bench::stage_rows(&text).map_err(|e| format!("{}: {e}", rj.display()))?;
    eprintln!("perf: {command}: {wall_s:.1} s wall, {cpu_s:.1} s CPU, exit {code}");
    Ok(JobRun { command, wall_s, cpu_s, code, rows })
}

/// What an exit code of the main job means, for the output.
fn exit_note(code: i32) -> &'static str {
    if code == 3 { "exit 3: a gate missed on the written files (the stages ran)" } else { "exit 0" }
}

fn stages(cli: &Cli) -> Result<String, Failure> {
    let workers = cli.count("--workers", 2)?;
    let exe = cli.exe();
    let version = eclat_version(&exe)?;
    let m = made(&workers.to_string(), Some(version))?;
    let dir = cli.out().join("stages").join(format!("w{workers}"));
    let r = run_main_job(&exe, cli.spec_file().as_deref(), &dir, workers)?;
    let mut rows: Vec<Vec<String>> = Vec::new();
    for s in &r.rows {
        rows.push(vec![s.name.clone(), format!("{:.1}", s.wall_s), format!("{:.1}", s.cpu_s), bench::ratio_text(s.cpu_s, s.wall_s)]);
    }
    let (w, c) = bench::stage_totals(&r.rows);
    rows.push(vec!["**sum of the stages**".into(), format!("{w:.1}"), format!("{c:.1}"), bench::ratio_text(c, w)]);
    rows.push(vec!["**the process (read by the bench)**".into(), format!("{:.1}", r.wall_s), format!("{:.1}", r.cpu_s), bench::ratio_text(r.cpu_s, r.wall_s)]);
    let mut s = bench::header("stages", &m);
    s.push_str(&format!("Main job: `{}` ({}); stage times from {}/result.json (stage_seconds, stage_cpu_seconds: the run's process and the tools it ran).\n\n", r.command, exit_note(r.code), dir.display()));
    s.push_str(&bench::markdown_table(&["stage", "wall s", "CPU s", "CPU/wall"], &rows)?);
    s.push_str(&format!("\nCPU/wall is given for stages of at least {} s (CPU is counted in 10 ms ticks).\n", bench::MIN_WALL_FOR_RATIO_S));
    Ok(s)
}


/// The worker counts of `--workers-list` (default 1,2,4,8); 1 must be among
/// them (every efficiency is taken against it).
fn workers_list(cli: &Cli) -> Result<Vec<usize>, Failure> {
    let text = cli.vals.get("--workers-list").map(String::as_str).unwrap_or("1,2,4,8");
    let mut v = Vec::new();
    for w in text.split(',') {
        match w.trim().parse::<usize>() {
            Ok(n) if n >= 1 && !v.contains(&n) => v.push(n),
            _ => return Err(Failure::Usage(format!("--workers-list: {w:?} is not a new whole number of at least 1"))),
        }
    }
    if !v.contains(&1) {
        return Err(Failure::Usage("--workers-list must hold 1 (efficiency is taken against one worker)".into()));
    }
    Ok(v)
}

fn scaling(cli: &Cli) -> Result<String, Failure> {
    let list = workers_list(cli)?;
    let reps = cli.count("--reps", 1)?;
    let exe = cli.exe();
    let version = eclat_version(&exe)?;
    let names: Vec<String> = list.iter().map(|n| n.to_string()).collect();
    let m = made(&names.join(", "), Some(version))?;
    let mut walls: BTreeMap<usize, Vec<f64>> = BTreeMap::new();
    let mut cpus: BTreeMap<usize, Vec<f64>> = BTreeMap::new();
    let mut runs = Vec::new();
    for rep in 0..reps {
        for n in bench::paired_order(&list, rep) {
            let dir = cli.out().join("scaling").join(format!("w{n}-r{}", rep + 1));
            let r = run_main_job(&exe, cli.spec_file().as_deref(), &dir, n)?;
            walls.entry(n).or_default().push(r.wall_s);
            cpus.entry(n).or_default().push(r.cpu_s);
            runs.push(vec![(rep + 1).to_string(), n.to_string(), format!("{:.1}", r.wall_s), format!("{:.1}", r.cpu_s), exit_note(r.code).into()]);
        }
    }
    let t1 = bench::median(&walls[&1])?;
    let mut rows = Vec::new();
    let mut goal_line = format!("{}: not run (8 workers not in --workers-list)", bench::EFFICIENCY_GOAL.what);
    for &n in &list {
        let tn = bench::median(&walls[&n])?;
        let cn = bench::median(&cpus[&n])?;
        let e = bench::efficiency(t1, n, tn)?;
        if n == bench::EFFICIENCY_GOAL_WORKERS {
            goal_line = bench::EFFICIENCY_GOAL.line(e);
        }
        rows.push(vec![n.to_string(), format!("{tn:.1}"), format!("{:.2}", bench::speedup(t1, tn)?), format!("{e:.2}"), format!("{cn:.1}"), bench::ratio_text(cn, tn)]);
    }
    let mut s = bench::header("scaling", &m);
    s.push_str(&format!(
        "Main job `{} run --out DIR --workers N` at each N, {reps} repetition(s), the order reversed on every other repetition; wall and CPU (the process and the tools it ran) read by the bench, medians over the repetitions. Speedup T(1)/T(N), efficiency T(1)/(N T(N)).\n\n",
        exe.display()
    ));
    s.push_str(&bench::markdown_table(&["workers", "wall s", "speedup", "efficiency", "CPU s", "CPU/wall"], &rows)?);
    s.push_str(&format!("\n- {goal_line}\n\nRuns in the order they ran:\n\n"));
    s.push_str(&bench::markdown_table(&["repetition", "workers", "wall s", "CPU s", "exit"], &runs)?);
    Ok(s)
}

// ---------------------------------------------------------------- sessions

/// A cell of the session benches: its spec, netlist and points.
type SessionCell = (CellSpec, PathBuf, Vec<(f64, f64)>);

/// What the session benches share: the spec (one worker), the kit header, the
/// model include and each cell with its netlist and points.
struct Sessions {
    spec: Spec,
    header: LibHeader,
    models: PathBuf,
    kind: String,
    cells: Vec<SessionCell>,
}

/// A cell of the spec by its full name or by the part after `__`.
fn find_cell<'s>(spec: &'s Spec, name: &str) -> Result<&'s CellSpec, String> {
    spec.sample
        .cells
        .iter()
        .find(|c| c.name == name || c.name.rsplit("__").next() == Some(name))
        .ok_or_else(|| format!("cell {name} is not in the spec's sample"))
}

/// The points of a cell: its grid in the product's order, every `stride`-th
/// (default 1 for a combinational cell, 4 for a flop: 13 of a 7x7 grid, one
/// flop session). A flop given more points than one product session holds is
/// an error.
fn cell_points(cell: &CellSpec, stride: Option<usize>) -> Result<Vec<(f64, f64)>, String> {
    let k = stride.unwrap_or(if cell.is_flop() { 4 } else { 1 });
    let pts = bench::every_kth(&bench::grid_points(&cell.slews_ns, &cell.loads_pf), k).map_err(|e| format!("{}: {e}", cell.name))?;
    let most = eclat::sim::characterize::FLOP_CHUNK;
    if cell.is_flop() && pts.len() > most {
        return Err(format!("{}: {} points; a flop session holds at most {most} (give a larger --stride)", cell.name, pts.len()));
    }
    Ok(pts)
}

/// The sessions the product runs a cell's arcs in over a few points: one per
/// output for a flop, one per (output, input, sensitizing side state) for a
/// combinational cell.
fn arc_sessions(cell: &CellSpec) -> Result<usize, String> {
    if cell.is_flop() {
        return Ok(cell.outputs.len());
    }
    let mut n = 0;
    for out in &cell.outputs {
        let f = cell.functions.get(out).ok_or_else(|| format!("{}: no function for output {out}", cell.name))?;
        for input in &cell.inputs {
            n += eclat::formats::liberty::function::sensitizing_states(f, &cell.inputs, input).map_err(|e| format!("{}: {e}", cell.name))?.len();
        }
    }
    Ok(n)
}

/// Reads the spec and kit header, picks the cells and their points, makes the
/// netlists of the kind asked and the model include, under `root`.
fn sessions(cli: &Cli, root: &Path) -> Result<Sessions, Failure> {
    let mut spec = cli.spec()?;
    // The sessions measured are ramp-driven (no pre-driver chain is passed).
    spec.sample.input.mode = eclat::spec::InputMode::Ramp;
    spec.sample.workers = 1;
    let stride = match cli.vals.get("--stride") {
        Some(_) => Some(cli.count("--stride", 1)?),
        None => None,
    };
    let names: Vec<String> = cli.vals.get("--cells").map(String::as_str).unwrap_or("clkbuf_4,dfxtp_1").split(',').map(|s| s.trim().to_string()).collect();
    let kind = match cli.vals.get("--kind") {
        Some(k) => k.clone(),
        None => spec.sample.netlist_kinds.first().cloned().ok_or_else(|| "the spec names no netlist kind".to_string())?,
    };
    let nk = eclat::formats::netlist::NetlistKind::from_name(&kind).map_err(Failure::Usage)?;
    let mut picked = Vec::new();
    for n in &names {
        let c = find_cell(&spec, n)?.clone();
        let k = arc_sessions(&c)?;
        if k != 1 {
            return Err(format!("{}: its arcs run in {k} sessions (one an arc and side state); these benches need a cell whose arcs run in one", c.name).into());
        }
        let pts = cell_points(&c, stride)?;
        picked.push((c, pts));
    }
    let lib = spec.kit_file(&spec.corner.liberty).map_err(|e| e.to_string())?;
    let header = eclat::formats::liberty::read_file(&lib).map_err(|e| format!("{}: {e}", lib.display()))?.header;
    fresh_dir(root)?;
    let cell_names: Vec<String> = picked.iter().map(|(c, _)| c.name.clone()).collect();
    let nets = eclat::sim::netlists::prepare(&spec, nk, &cell_names, root)?;
    let by_cell = eclat::sim::netlists::paths_by_cell(&nets);
    let files: Vec<PathBuf> = by_cell.values().cloned().collect();
    let models = eclat::sim::models::cut(&spec, &files, &root.join("models"))?.path;
    let mut cells = Vec::new();
    for (c, pts) in picked {
        let net = by_cell.get(&c.name).cloned().ok_or_else(|| format!("{}: no netlist made", c.name))?;
        cells.push((c, net, pts));
    }
    Ok(Sessions { spec, header, models, kind, cells })
}

/// One product session: characterize_points over `points` (one worker) in
/// `dir`, its wall and CPU seconds. It must give one arc run over all the
/// points (a cell whose arcs run in several sessions is an error).
fn product_session(s: &Sessions, cell: &CellSpec, net: &Path, points: &[(f64, f64)], dir: &Path) -> Result<(f64, f64), String> {
    fresh_dir(dir)?;
    let cpu0 = cpu_now()?;
    let t0 = Instant::now();
    let runs = eclat::sim::characterize::characterize_points(&s.spec, &s.header, &s.models, cell, net, &[], points, None, dir)?;
    let wall = t0.elapsed().as_secs_f64();
    let cpu = cpu_now()? - cpu0;
    if runs.len() != 1 || runs[0].points.len() != points.len() {
        let counts: Vec<usize> = runs.iter().map(|r| r.points.len()).collect();
        return Err(format!("{}: characterize_points gave {} runs of {counts:?} points for {} points: not one session", cell.name, runs.len(), points.len()));
    }
    Ok((wall, cpu))
}

/// The deck a product session left in its worker's folder: the one `.sp`
/// file there, with its name (without `.sp`).
fn session_deck(dir: &Path) -> Result<(String, String), String> {
    let w = eclat::sim::pool::worker_dir(dir, 0);
    let rd = std::fs::read_dir(&w).map_err(|e| format!("cannot read {}: {e}", w.display()))?;
    let mut decks = Vec::new();
    for e in rd {
        let p = e.map_err(|e| format!("{}: {e}", w.display()))?.path();
        if p.extension().is_some_and(|x| x == "sp") {
            decks.push(p);
        }
    }
    let [deck] = decks.as_slice() else {
        return Err(format!("{}: {} decks (.sp), not one", w.display(), decks.len()));
    };
    let name = deck.file_stem().and_then(|s| s.to_str()).ok_or_else(|| format!("{}: no name", deck.display()))?.to_string();
    let text = std::fs::read_to_string(deck).map_err(|e| format!("cannot read {}: {e}", deck.display()))?;
    Ok((name, text))
}

/// The instrumented session: the product's deck with ngspice's clocks (see
/// eclat::bench::instrument_deck) run in `dir`; its clocks, result records
/// and wall seconds. Its results must cover `n` points.
fn instrumented_session(s: &Sessions, name: &str, deck: &str, n: usize, dir: &Path, what: &str) -> Result<(bench::SessionClock, usize, f64), String> {
    fresh_dir(dir)?;
    eclat::sim::ngspice::prepare_dir(&s.spec, dir)?;
    let text = bench::instrument_deck(deck).map_err(|e| format!("{what}: {e}"))?;
    let t0 = Instant::now();
    let recs = eclat::sim::ngspice::run_deck(dir, name, &text, what)?;
    let wall = t0.elapsed().as_secs_f64();
    let covered = bench::session_points(&recs)?;
    if covered != n {
        return Err(format!("{what}: the instrumented session's results cover {covered} points of {n}"));
    }
    let log = dir.join(format!("{name}.log"));
    let text = std::fs::read_to_string(&log).map_err(|e| format!("cannot read {}: {e}", log.display()))?;
    let clock = bench::parse_session_log(&text).map_err(|e| format!("{what}: {}: {e}", log.display()))?;
    Ok((clock, recs.len(), wall))
}

/// The session of zero points (the product's deck quitting at the start of
/// its control block) run in `dir`: its wall seconds. A non-zero exit is an
/// error naming the log.
fn zero_session(s: &Sessions, deck: &str, dir: &Path, what: &str) -> Result<f64, String> {
    fresh_dir(dir)?;
    eclat::sim::ngspice::prepare_dir(&s.spec, dir)?;
    let text = bench::zero_point_deck(deck).map_err(|e| format!("{what}: {e}"))?;
    std::fs::write(dir.join("zero.sp"), text).map_err(|e| format!("cannot write {}: {e}", dir.join("zero.sp").display()))?;
    let t0 = Instant::now();
    let o = eclat::tools::run("ngspice", &["-b", "zero.sp", "-o", "zero.log"], dir)?;
    let wall = t0.elapsed().as_secs_f64();
    if o.code != 0 {
        return Err(format!("{what}: zero-point session exited with {} (log {}: {})", o.code, dir.join("zero.log").display(), file_tail(&dir.join("zero.log"), 6)));
    }
    Ok(wall)
}

/// One repetition of the per-point bench for a cell.
struct PerPointRep {
    fig: PerPoint,
    records: usize,
    inst_wall_s: f64,
}

/// Product session, then the instrumented session and the zero-point session
/// of the deck it wrote, in `dir`.
fn per_point_rep(s: &Sessions, cell: &CellSpec, net: &Path, points: &[(f64, f64)], dir: &Path) -> Result<PerPointRep, String> {
    let what = format!("{} per-point bench", cell.name);
    eprintln!("perf: {what}: product session of {} points in {}", points.len(), dir.display());
    let (product_wall_s, _) = product_session(s, cell, net, points, &dir.join("product"))?;
    let (name, deck) = session_deck(&dir.join("product"))?;
    eprintln!("perf: {what}: the same deck with ngspice's clocks");
    let (clock, records, inst_wall_s) = instrumented_session(s, &name, &deck, points.len(), &dir.join("clocked"), &what)?;
    eprintln!("perf: {what}: the session of zero points");
    let zero_wall_s = zero_session(s, &deck, &dir.join("zero"), &what)?;
    Ok(PerPointRep { fig: PerPoint { points: points.len(), clock, product_wall_s, zero_wall_s }, records, inst_wall_s })
}

/// The median over repetitions of one figure.
fn med<T>(reps: &[T], f: impl Fn(&T) -> f64) -> Result<f64, String> {
    bench::median(&reps.iter().map(f).collect::<Vec<_>>())
}

/// Milliseconds to one place.
fn ms(s: f64) -> String {
    format!("{:.1}", s * 1e3)
}

fn per_point(cli: &Cli) -> Result<String, Failure> {
    let reps = cli.count("--reps", 1)?;
    let root = cli.out().join("per-point");
    let s = sessions(cli, &root)?;
    let m = made("1", None)?;
    let mut rows = Vec::new();
    let mut each = Vec::new();
    let mut goals = Vec::new();
    for (cell, net, points) in &s.cells {
        let mut rs = Vec::new();
        for rep in 0..reps {
            let r = per_point_rep(&s, cell, net, points, &root.join(&cell.name).join(format!("r{}", rep + 1)))?;
            each.push(vec![
                cell.name.clone(),
                (rep + 1).to_string(),
                format!("{:.2}", r.fig.clock.start_s),
                format!("{:.2}", r.fig.zero_wall_s),
                format!("{:+.1}", bench::overhead_pct(r.fig.cost_s(), r.fig.bare_s())?),
                format!("{:+.1}", bench::overhead_pct(r.fig.product_cost_s(), r.fig.bare_s())?),
            ]);
            rs.push(r);
        }
        let cost = med(&rs, |r| r.fig.cost_s())?;
        let bare = med(&rs, |r| r.fig.bare_s())?;
        let over = bench::median(&rs.iter().map(|r| bench::overhead_pct(r.fig.cost_s(), r.fig.bare_s())).collect::<Result<Vec<_>, _>>()?)?;
        let pcost = med(&rs, |r| r.fig.product_cost_s())?;
        let pover = bench::median(&rs.iter().map(|r| bench::overhead_pct(r.fig.product_cost_s(), r.fig.bare_s())).collect::<Result<Vec<_>, _>>()?)?;
        rows.push(vec![
            cell.name.clone(),
            points.len().to_string(),
            format!("{:.0}", med(&rs, |r| r.fig.clock.runs as f64)?),
            format!("{:.0}", med(&rs, |r| r.records as f64)?),
            format!("{:.2}", med(&rs, |r| r.fig.clock.start_s)?),
            format!("{:.2}", med(&rs, |r| r.fig.zero_wall_s)?),
            ms(cost),
            ms(bare),
            format!("{over:+.1}"),
            format!("{:.2}", med(&rs, |r| r.inst_wall_s)?),
            format!("{:.2}", med(&rs, |r| r.fig.product_wall_s)?),
            ms(pcost),
            format!("{pover:+.1}"),
        ]);
        for g in [bench::PER_POINT_GOAL, bench::PER_POINT_AIM] {
            goals.push(format!("- {} (in-session): {}", cell.name, g.line(over)));
        }
    }
    let mut s_out = bench::header("per-point", &m);
    s_out.push_str(&format!(
        "Netlists: {}; model include: {}. Per cell, {reps} repetition(s) (medians) of: the product's session (characterize_points, one worker); the deck it wrote re-run with `{}` after each tran line and `{}` at the start of .control and before quit; a session of zero points (the same deck quitting at the start of .control).\n\n",
        s.kind,
        eclat::run::provenance::portable(&s.models.display().to_string()),
        bench::TRANTIME_CMD,
        bench::ELAPSED_CMD
    ));
    s_out.push_str(&bench::markdown_table(
        &[
            "cell",
            "points",
            "tran runs",
            "RES records",
            "load s (ngspice elapsed at .control)",
            "zero-point session wall s",
            "in-session cost a point ms",
            "bare transient a point ms",
            "in-session over bare %",
            "clocked session wall s",
            "product session wall s",
            "product cost a point ms",
            "product over bare %",
        ],
        &rows,
    )?);
    s_out.push_str("\nIn-session cost a point: ngspice's elapsed time from the start of .control to quit, over the points. Bare transient a point: ngspice's transient analysis time summed over every run of the session (every step attempt), over the points. Product cost a point: the product session's wall time less the zero-point session's, over the points; it is the difference of two processes, each with its own load time, so the load's spread from run to run (compare the two load columns) falls on it: it is shown beside the in-session figure, and the goals are judged on the in-session figure, whose start and end are read by ngspice's clock in the one session.\n\n");
    s_out.push_str(&goals.join("\n"));
    s_out.push_str("\n\nEach repetition:\n\n");
    s_out.push_str(&bench::markdown_table(&["cell", "repetition", "load s", "zero-point session wall s", "in-session over bare %", "product over bare %"], &each)?);
    Ok(s_out)
}

/// One process a point: characterize_points over each point alone, one after
/// another in `dir/p<k>`; total wall and CPU seconds.
fn process_per_point(s: &Sessions, cell: &CellSpec, net: &Path, points: &[(f64, f64)], dir: &Path) -> Result<(f64, f64), String> {
    let (mut wall, mut cpu) = (0.0, 0.0);
    for (k, p) in points.iter().enumerate() {
        let (w, c) = product_session(s, cell, net, std::slice::from_ref(p), &dir.join(format!("p{k}")))?;
        wall += w;
        cpu += c;
    }
    Ok((wall, cpu))
}

fn session_vs_process(cli: &Cli) -> Result<String, Failure> {
    let reps = cli.count("--reps", 1)?;
    let root = cli.out().join("session-vs-process");
    let s = sessions(cli, &root)?;
    let m = made("1", None)?;
    let mut rows = Vec::new();
    let mut goals = Vec::new();
    for (cell, net, points) in &s.cells {
        let mut one = Vec::new();
        let mut many = Vec::new();
        for rep in 0..reps {
            let dir = root.join(&cell.name).join(format!("r{}", rep + 1));
            for first in bench::paired_order(&[true, false], rep) {
                if first {
                    eprintln!("perf: {}: one session of {} points", cell.name, points.len());
                    one.push(product_session(&s, cell, net, points, &dir.join("session"))?);
                } else {
                    eprintln!("perf: {}: one process a point, {} processes", cell.name, points.len());
                    many.push(process_per_point(&s, cell, net, points, &dir.join("process"))?);
                }
            }
        }
        let (ws, cs) = (med(&one, |x| x.0)?, med(&one, |x| x.1)?);
        let (wp, cp) = (med(&many, |x| x.0)?, med(&many, |x| x.1)?);
        let ratio = bench::speedup(wp, ws)?;
        rows.push(vec![cell.name.clone(), points.len().to_string(), format!("{ws:.2}"), format!("{cs:.2}"), format!("{wp:.2}"), format!("{cp:.2}"), format!("{ratio:.2}")]);
        goals.push(format!("- {}: {}", cell.name, bench::SESSION_GOAL.line(ratio)));
    }
    let mut out = bench::header("session-vs-process", &m);
    out.push_str(&format!(
        "Netlists: {}; model include: {}. The same points (a) in one session: characterize_points over them all, one worker; (b) one ngspice process a point: characterize_points over each point alone, one after another on one thread. {reps} repetition(s), the order reversed on every other one; medians. CPU: the bench and the ngspice processes it ran.\n\n",
        s.kind,
        eclat::run::provenance::portable(&s.models.display().to_string())
    ));
    out.push_str(&bench::markdown_table(&["cell", "points", "one session wall s", "CPU s", "one process a point wall s", "CPU s", "process over session"], &rows)?);
    out.push('\n');
    out.push_str(&goals.join("\n"));
    out.push('\n');
    Ok(out)
}
