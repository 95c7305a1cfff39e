//! The `eclat` command: `eclat run` runs the main job on the embedded default
//! spec (or `--spec FILE`); `eclat unmet` prints the list of unmet figures.
//! Exit codes: 0 all gates met, 1 a stage could not run, 3 a gate missed.

use eclat::run::{self, RunOptions};
use eclat::spec::Spec;
use std::path::PathBuf;

fn usage() -> ! {
    eprintln!(
        "usage:\n  eclat run [--spec FILE] [--out DIR] [--cells A,B] [--kinds extracted,plain] [--workers N] [--no-path] [--publish]\n  eclat unmet [--run DIR]"
    );
    std::process::exit(1);
}

fn list(v: &str) -> Vec<String> {
    v.split(',').map(|s| s.trim().to_string()).filter(|s| !s.is_empty()).collect()
}

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let Some(cmd) = args.first() else { usage() };
    let mut spec_path: Option<PathBuf> = None;
    let mut out = PathBuf::from("runs/latest");
    let (mut cells, mut kinds, mut workers, mut no_path, mut publish, mut run_dir) = (None, None, None, false, false, None);
    let mut i = 1;
    while i < args.len() {
        let val = |i: usize| args.get(i + 1).cloned().unwrap_or_else(|| usage());
        match args[i].as_str() {
            "--spec" => { spec_path = Some(PathBuf::from(val(i))); i += 1; }
            "--out" => { out = PathBuf::from(val(i)); i += 1; }
            "--cells" => { cells = Some(list(&val(i))); i += 1; }
            "--kinds" => { kinds = Some(list(&val(i))); i += 1; }
            "--workers" => { workers = Some(val(i).parse::<usize>().unwrap_or_else(|_| usage())); i += 1; }
            "--run" => { run_dir = Some(PathBuf::from(val(i))); i += 1; }
            "--no-path" => no_path = true,
            "--publish" => publish = true,
            _ => usage(),
        }
        i += 1;
    }
    match cmd.as_str() {
        "unmet" => match eclat::judge::unmet::list(run_dir.as_deref()) {
            Ok(rows) => eclat::judge::unmet::print(&rows),
            Err(e) => {
                eprintln!("eclat unmet: {e}");
                std::process::exit(1);
            }
        },
        "run" => {
            let spec = match &spec_path {
                Some(p) => Spec::load(p),
                None => Spec::parse(eclat::spec::DEFAULT_SPEC),
            };
            let spec = spec.unwrap_or_else(|e| {
                eprintln!("eclat run: {e}");
                std::process::exit(1);
            });
            let opts = RunOptions { spec, out: out.clone(), cells, kinds, workers, no_path };
            let v = run::finish(&run::run(&opts), &out, publish);
            for l in &v.stdout {
                println!("{l}");
            }
            for l in &v.stderr {
                eprintln!("{l}");
            }
            std::process::exit(v.code);
        }
        _ => usage(),
    }
}
