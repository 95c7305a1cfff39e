//! The console, best effort: a run's files are its record, and a console that
//! cannot be written to (a closed pipe, a closed terminal) never stops it.
//! Every line a run prints goes through [`out`] or [`err`], which drop the
//! line when the write fails, instead of `println!`, which panics.

use std::io::Write;

/// Writes `line` and a newline to standard output; a failed write is dropped.
pub fn out(line: &str) {
    let stdout = std::io::stdout();
    let mut o = stdout.lock();
    let _ = writeln!(o, "{line}").and_then(|_| o.flush());
}

/// Writes `line` and a newline to standard error; a failed write is dropped.
pub fn err(line: &str) {
    let stderr = std::io::stderr();
    let mut o = stderr.lock();
    let _ = writeln!(o, "{line}").and_then(|_| o.flush());
}
