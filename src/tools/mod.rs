//! The external tools: finding and running them (ngspice, sta, yosys, magic,
//! netgen), and what Eclat does with each but ngspice (whose decks live in
//! [`crate::sim`]). A missing tool is an error, never a skip.

pub mod hint;
pub mod liberty_read;
pub mod magic;
pub mod netgen;
pub mod sta;
pub mod yosys;

use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

/// The tools Eclat runs.
pub const TOOLS: [&str; 5] = ["ngspice", "sta", "yosys", "magic", "netgen"];

/// Finds a tool on PATH (or the file named by ECLAT_<TOOL>, upper case).
pub fn find(tool: &str) -> Result<PathBuf, String> {
    if let Ok(p) = std::env::var(format!("ECLAT_{}", tool.to_uppercase())) {
        let p = PathBuf::from(p);
        if p.is_file() {
            return Ok(p);
        }
        return Err(format!("tool {tool}: {} is not a file", p.display()));
    }
    let path = std::env::var_os("PATH").ok_or_else(|| format!("tool {tool}: PATH is not set"))?;
    for dir in std::env::split_paths(&path) {
        let p = dir.join(tool);
        if p.is_file() {
            return Ok(p);
        }
    }
    Err(format!("tool {tool} not found on PATH"))
}

/// What a finished tool run left.
#[derive(Debug, Clone)]
pub struct Output {
    /// Exit status code (-1 when killed by a signal).
    pub code: i32,
    /// Standard output.
    pub stdout: String,
    /// Standard error.
    pub stderr: String,
}

/// Runs `tool args...` in `dir` with one thread (OMP_NUM_THREADS=1) and no
/// standard input, and returns what it printed. A tool that cannot start is an
/// error. The tool runs registered with [`crate::stop`]: it dies with eclat,
/// and a SIGINT or SIGTERM to eclat ends it and its process group.
pub fn run(tool: &str, args: &[&str], dir: &Path) -> Result<Output, String> {
    let exe = find(tool)?;
    let out = crate::stop::output(
        Command::new(&exe).args(args).current_dir(dir).env("OMP_NUM_THREADS", "1").env("TMPDIR", "/tmp").stdin(Stdio::null()),
    )
    .map_err(|e| format!("cannot start {}: {e}", exe.display()))?;
    Ok(Output {
        code: out.status.code().unwrap_or(-1),
        stdout: String::from_utf8_lossy(&out.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&out.stderr).into_owned(),
    })
}
