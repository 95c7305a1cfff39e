//! The `eclat` command: `eclat run` runs the main job on the embedded default
//! spec (or `--spec FILE`); `eclat unmet` prints the list of unmet figures;
//! `eclat --help`, `eclat run --help`, `eclat unmet --help` print the options;
//! `eclat --version` prints the version and the commit it was built from.
//! Exit codes: 0 all gates met (or help, version, the list printed), 1 a stage
//! could not run (or the spec or the file of known misses could not be read or
//! is wrong, or publishing was refused), 2 a wrong command line (an unknown
//! option, a bad value, or a `--cells` or `--kinds` choice the spec cannot run,
//! checked once the spec is read and before anything runs), 3 a gate missed
//! (on the written files, or a select-stage miss against the file of known
//! misses), 130 or 143 a run stopped by SIGINT or SIGTERM (128 + the signal).

use eclat::run::{self, RunOptions};
use eclat::spec::Spec;
use std::collections::{BTreeMap, BTreeSet};
use std::io::Write;
use std::path::PathBuf;

/// One option of a command: its flag, the name of its value (None for a
/// switch) and its one help line.
struct Opt {
    flag: &'static str,
    value: Option<&'static str>,
    help: &'static str,
}

const HELP: Opt = Opt { flag: "-h, --help", value: None, help: "print this help and exit" };

const TOP_OPTS: &[Opt] = &[
    HELP,
    Opt { flag: "-V, --version", value: None, help: "print the version and the commit it was built from, and exit" },
];

const RUN_OPTS: &[Opt] = &[
    Opt { flag: "--spec", value: Some("FILE"), help: "read the specification from FILE (default: the embedded spec/eclat.toml)" },
    Opt { flag: "--out", value: Some("DIR"), help: "run folder for every file the run writes (default: runs/latest)" },
    Opt { flag: "--cells", value: Some("A,B"), help: "only these cells of the sample (default: every cell)" },
    Opt { flag: "--kinds", value: Some("K,L"), help: "only these netlist kinds, extracted and/or plain (default: the spec's)" },
    Opt { flag: "--workers", value: Some("N"), help: "run N ngspice sessions at a time, N >= 1 (default: sample.workers)" },
    Opt { flag: "--no-path", value: None, help: "leave out the path stages (Yosys, spine path, OpenSTA, SDF)" },
    Opt { flag: "--no-step-check", value: None, help: "leave out the step check (every session again at the divided step)" },
    Opt { flag: "--no-comparisons", value: None, help: "leave out the comparison characterizations (other netlist kinds and input modes, reported against the kit)" },
    Opt { flag: "--publish", value: None, help: "copy report.md to reports/ and each written Liberty to samples/" },
    Opt { flag: "--known-misses", value: Some("FILE"), help: "read the file of known misses from FILE (default: the embedded spec/known-misses.toml)" },
    HELP,
];

const UNMET_OPTS: &[Opt] = &[
    Opt { flag: "--run", value: Some("DIR"), help: "add what the run in DIR left out, with its figures (DIR/unmet.json)" },
    Opt { flag: "--known-misses", value: Some("FILE"), help: "without --run: list the known misses of FILE (default: the embedded spec/known-misses.toml)" },
    HELP,
];

/// The exit codes of `eclat run`, as its help and the top help give them.
const RUN_EXIT_CODES: &str = "exit codes: 0 every gate met, 1 a stage could not run (or the spec or the file of known misses could not be read or is wrong, or publishing was refused), 2 a wrong command line (an option or its value, or a --cells or --kinds choice the spec cannot run), 3 a gate missed, 130 or 143 stopped by SIGINT or SIGTERM\n";

const TOP_USAGE: &str = "usage: eclat run [OPTIONS] | eclat unmet [--run DIR] | eclat --help | eclat --version";
const RUN_USAGE: &str = "usage: eclat run [--spec FILE] [--out DIR] [--cells A,B] [--kinds K,L] [--workers N] [--no-path] [--no-step-check] [--no-comparisons] [--publish] [--known-misses FILE]";
const UNMET_USAGE: &str = "usage: eclat unmet [--run DIR] [--known-misses FILE]";

/// A command line that cannot be obeyed: the message and the usage to print.
struct UsageError {
    msg: String,
    usage: &'static str,
}

/// What the command line asks for.
enum Command {
    /// Print this text to stdout and exit 0.
    Print(String),
    /// Run the main job.
    Run(RunArgs),
    /// Print the list of unmet figures, with a run's rows when a folder is
    /// given; the file of known misses when another is named.
    Unmet(Option<PathBuf>, Option<PathBuf>),
}

/// The options of `eclat run`.
struct RunArgs {
    spec: Option<PathBuf>,
    out: PathBuf,
    cells: Option<Vec<String>>,
    kinds: Option<Vec<String>>,
    workers: Option<usize>,
    no_path: bool,
    no_step_check: bool,
    no_comparisons: bool,
    publish: bool,
    known: Option<PathBuf>,
}

/// The options given to a command: values by flag, switches, and whether help
/// was asked for.
#[derive(Default)]
struct Given {
    values: BTreeMap<&'static str, String>,
    switches: BTreeSet<&'static str>,
    help: bool,
}

/// A help text: a title, the usage line, then each option on one line.
fn help_text(title: &str, usage: &str, opts: &[Opt], tail: &str) -> String {
    let left = |o: &Opt| match o.value {
        Some(v) => format!("{} {v}", o.flag),
        None => o.flag.to_string(),
    };
    let width = opts.iter().map(|o| left(o).len()).max().unwrap_or(0);
    let mut s = format!("{title}\n\n{usage}\n\noptions:\n");
    for o in opts {
        s.push_str(&format!("  {:width$}  {}\n", left(o), o.help));
    }
    s.push_str(tail);
    s
}

fn top_help() -> String {
    help_text(
        "eclat: characterizes sky130_fd_sc_hd cells with ngspice into Liberty, times a register path in OpenSTA and gates the figures",
        TOP_USAGE,
        TOP_OPTS,
        &format!("\ncommands:\n  run    run the main job (eclat run --help for its options)\n  unmet  print the list of unmet figures (eclat unmet --help)\n\n{RUN_EXIT_CODES}"),
    )
}

fn run_help() -> String {
    help_text(
        "eclat run: extract, characterize, write Liberty, SPEF and SDF, time the spine path and gate every figure",
        RUN_USAGE,
        RUN_OPTS,
        &format!("\n{RUN_EXIT_CODES}"),
    )
}

fn unmet_help() -> String {
    help_text(
        "eclat unmet: print the list of unmet figures (what is not built yet, and what a run left out)",
        UNMET_USAGE,
        UNMET_OPTS,
        "\nexit codes: 0 the list printed, 1 the run folder's list cannot be read\n",
    )
}

fn version_text() -> String {
    format!("eclat {} (commit {})\n", env!("CARGO_PKG_VERSION"), eclat::run::provenance::BUILT_FROM)
}

fn list(v: &str) -> Vec<String> {
    v.split(',').map(|s| s.trim().to_string()).filter(|s| !s.is_empty()).collect()
}

/// The option of `opts` that `arg` names, if any.
fn find_opt<'a>(opts: &'a [Opt], arg: &str) -> Option<&'a Opt> {
    opts.iter().find(|o| o.flag.split(", ").any(|f| f == arg))
}

/// Reads the options of a command; `--help` ends the reading.
fn read_opts(cmd: &str, opts: &[Opt], args: &[String], usage: &'static str) -> Result<Given, UsageError> {
    let err = |msg: String| UsageError { msg: format!("eclat {cmd}: {msg}"), usage };
    let mut g = Given::default();
    let mut i = 0;
    while i < args.len() {
        let a = args[i].as_str();
        let o = find_opt(opts, a).ok_or_else(|| err(format!("unknown option {a}")))?;
        if o.flag == HELP.flag {
            g.help = true;
            return Ok(g);
        }
        match o.value {
            Some(v) => {
                let val = args.get(i + 1).filter(|x| !x.starts_with("--")).ok_or_else(|| err(format!("{a} takes a value {v}")))?;
                if g.values.insert(o.flag, val.clone()).is_some() {
                    return Err(err(format!("{a} given twice")));
                }
                i += 1;
            }
            None => {
                if !g.switches.insert(o.flag) {
                    return Err(err(format!("{a} given twice")));
                }
            }
        }
        i += 1;
    }
    Ok(g)
}

/// The worker count of `--workers`: a whole number, at least 1.
fn workers_arg(v: &str) -> Result<usize, UsageError> {
    let err = |msg: String| UsageError { msg: format!("eclat run: {msg}"), usage: RUN_USAGE };
    let n = v.parse::<usize>().map_err(|_| err(format!("--workers takes a whole number of workers, not {v:?}")))?;
    eclat::spec::check_workers("--workers", n).map_err(|e| err(e.0))?;
    Ok(n)
}

fn parse_run(args: &[String]) -> Result<Command, UsageError> {
    let mut g = read_opts("run", RUN_OPTS, args, RUN_USAGE)?;
    if g.help {
        return Ok(Command::Print(run_help()));
    }
    let workers = match g.values.get("--workers") {
        Some(v) => Some(workers_arg(v)?),
        None => None,
    };
    Ok(Command::Run(RunArgs {
        spec: g.values.remove("--spec").map(PathBuf::from),
        out: g.values.remove("--out").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("runs/latest")),
        cells: g.values.remove("--cells").map(|v| list(&v)),
        kinds: g.values.remove("--kinds").map(|v| list(&v)),
        workers,
        no_path: g.switches.contains("--no-path"),
        no_step_check: g.switches.contains("--no-step-check"),
        no_comparisons: g.switches.contains("--no-comparisons"),
        publish: g.switches.contains("--publish"),
        known: g.values.remove("--known-misses").map(PathBuf::from),
    }))
}

fn parse_unmet(args: &[String]) -> Result<Command, UsageError> {
    let mut g = read_opts("unmet", UNMET_OPTS, args, UNMET_USAGE)?;
    if g.help {
        return Ok(Command::Print(unmet_help()));
    }
    Ok(Command::Unmet(g.values.remove("--run").map(PathBuf::from), g.values.remove("--known-misses").map(PathBuf::from)))
}

/// Reads the whole command line (program name left out).
fn parse(args: &[String]) -> Result<Command, UsageError> {
    let err = |msg: String| UsageError { msg: format!("eclat: {msg}"), usage: TOP_USAGE };
    let Some(first) = args.first() else { return Err(err("no command given".into())) };
    match first.as_str() {
        "run" => parse_run(&args[1..]),
        "unmet" => parse_unmet(&args[1..]),
        a => match find_opt(TOP_OPTS, a) {
            Some(o) if o.flag == HELP.flag => Ok(Command::Print(top_help())),
            Some(_) => Ok(Command::Print(version_text())),
            None if a.starts_with('-') => Err(err(format!("unknown option {a}"))),
            None => Err(err(format!("unknown command {a}"))),
        },
    }
}

/// Writes `text` through a locked stdout. A closed pipe (a reader such as
/// `head` that stopped reading) ends the output quietly with exit code 0; any
/// other write error gives 1.
fn emit(what: &str, text: impl FnOnce(&mut std::io::StdoutLock) -> std::io::Result<()>) -> i32 {
    let stdout = std::io::stdout();
    let mut out = stdout.lock();
    match text(&mut out).and_then(|_| out.flush()) {
        Ok(()) => 0,
        Err(e) if e.kind() == std::io::ErrorKind::BrokenPipe => 0,
        Err(e) => {
            eclat::console::err(&format!("{what}: cannot write to stdout: {e}"));
            1
        }
    }
}

/// The file of known misses: FILE when given, else the embedded one.
fn known_file(path: Option<&std::path::Path>) -> Result<eclat::judge::known::KnownFile, String> {
    match path {
        Some(p) => {
            let text = std::fs::read_to_string(p).map_err(|e| format!("known misses: cannot read {}: {e}", p.display()))?;
            eclat::judge::known::KnownFile::parse(&text).map_err(|e| format!("{}: {e}", p.display()))
        }
        None => eclat::judge::known::KnownFile::embedded(),
    }
}

fn unmet_main(run_dir: Option<PathBuf>, known: Option<PathBuf>) -> i32 {
    let known = match known_file(known.as_deref()) {
        Ok(k) => k,
        Err(e) => {
            eclat::console::err(&format!("eclat unmet: {e}"));
            return 1;
        }
    };
    match eclat::judge::unmet::list(run_dir.as_deref(), &known) {
        Ok(rows) => emit("eclat unmet", |out| eclat::judge::unmet::write(&rows, out)),
        Err(e) => {
            eclat::console::err(&format!("eclat unmet: {e}"));
            1
        }
    }
}

fn run_main(a: RunArgs) -> i32 {
    // SIGINT and SIGTERM end the run's tools and mark its folder (eclat::stop).
    eclat::stop::install();
    let spec = match &a.spec {
        Some(p) => Spec::load(p),
        None => Spec::parse(eclat::spec::DEFAULT_SPEC),
    };
    let spec = match spec {
        Ok(s) => s,
        Err(e) => {
            eclat::console::err(&format!("eclat run: {e}"));
            return 1;
        }
    };
    let known = match known_file(a.known.as_deref()) {
        Ok(k) => k,
        Err(e) => {
            eclat::console::err(&format!("eclat run: {e}"));
            return 1;
        }
    };
    let out = a.out;
    let opts = RunOptions {
        spec,
        out: out.clone(),
        cells: a.cells,
        kinds: a.kinds,
        workers: a.workers,
        no_path: a.no_path,
        no_step_check: a.no_step_check,
        no_comparisons: a.no_comparisons,
        known,
    };
    // --cells and --kinds are checked against the spec before anything runs:
    // a choice the spec cannot run is a wrong command line.
    if let Err(e) = run::check_options(&opts) {
        return usage_error(&UsageError { msg: format!("eclat run: {e}"), usage: RUN_USAGE });
    }
    let v = run::finish(&run::run(&opts), &out, a.publish);
    let shown = emit("eclat run", |o| v.stdout.iter().try_for_each(|l| writeln!(o, "{l}")));
    for l in &v.stderr {
        eclat::console::err(&format!("{l}"));
    }
    if shown != 0 && v.code == 0 { shown } else { v.code }
}

/// Prints a wrong command line's message and usage to stderr; the exit code 2.
fn usage_error(e: &UsageError) -> i32 {
    eclat::console::err(&format!("{}\n{}\n(eclat --help, eclat run --help and eclat unmet --help list the options)", e.msg, e.usage));
    2
}

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let code = match parse(&args) {
        Err(e) => usage_error(&e),
        Ok(Command::Print(text)) => emit("eclat", |out| out.write_all(text.as_bytes())),
        Ok(Command::Unmet(dir, known)) => unmet_main(dir, known),
        Ok(Command::Run(a)) => run_main(a),
    };
    std::process::exit(code);
}
