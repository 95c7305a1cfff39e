//! Running OpenSTA on a filled Tcl script in a run folder, and quoting words for
//! the Tcl templates.

use std::path::Path;

/// A Tcl word in braces. Braces, backslashes, quotes, newlines and empty words
/// are refused (an error names the word) rather than escaped.
pub fn tcl_word(s: &str) -> Result<String, String> {
    if s.is_empty() {
        return Err("Tcl word is empty".into());
    }
    if s.chars()
        .any(|c| matches!(c, '{' | '}' | '\\' | '"' | '\n' | '\r' | '[' | ']' | '$'))
    {
        return Err(format!(
            "Tcl word {s:?} holds a character Eclat does not quote"
        ));
    }
    Ok(format!("{{{s}}}"))
}

/// A file as an absolute path in a Tcl word. A missing file is an error naming it.
pub fn tcl_path(p: &Path) -> Result<String, String> {
    let abs = p
        .canonicalize()
        .map_err(|e| format!("file {}: {e}", p.display()))?;
    if !abs.is_file() {
        return Err(format!("{} is not a file", abs.display()));
    }
    let s = abs
        .to_str()
        .ok_or_else(|| format!("path {} is not UTF-8", abs.display()))?;
    tcl_word(s)
}

/// Writes `script` to `dir/<name>.tcl`, runs `sta -no_init -no_splash -exit
/// <name>.tcl` in `dir` and writes what it printed to `dir/<name>.log`.
/// Fails when sta cannot start, exits with a non-zero code, prints any line that
/// check_messages does not accept (standard output or standard error), or does
/// not reach the script's last marker `ECLAT done`. Returns standard output.
pub fn run_script(dir: &Path, name: &str, script: &str) -> Result<String, String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("run folder {}: {e}", dir.display()))?;
    let tcl = format!("{name}.tcl");
    std::fs::write(dir.join(&tcl), script)
        .map_err(|e| format!("writing {}: {e}", dir.join(&tcl).display()))?;
    let out = crate::tools::run("sta", &["-no_init", "-no_splash", "-exit", &tcl], dir)?;
    let log = dir.join(format!("{name}.log"));
    std::fs::write(
        &log,
        format!("{}\n--- stderr ---\n{}", out.stdout, out.stderr),
    )
    .map_err(|e| format!("writing {}: {e}", log.display()))?;
    let ctx = |e: String| in_context(name, &log, &e);
    if out.code != 0 {
        let tail: Vec<&str> = out.stdout.lines().rev().take(5).collect();
        let tail: Vec<&str> = tail.into_iter().rev().collect();
        return Err(ctx(format!(
            "exit code {} (executable {}); last lines: {} {}",
            out.code,
            crate::tools::hint::exe("sta"),
            tail.join(" | "),
            crate::tools::hint::first_lines(&out.stderr, 3)
        )));
    }
    // Every script here prints ECLAT marker lines: none at all, and no
    // message of OpenSTA's own (Warning, Error), is another program.
    let own = |l: &str| l.starts_with("ECLAT ") || l.starts_with("Warning") || l.starts_with("Error");
    if let Some(e) = crate::tools::hint::unless_own("sta", &out.stdout, &out.stderr, "no line of the script it ran (no 'ECLAT' marker line) and no OpenSTA message", own) {
        return Err(ctx(e));
    }
    super::check_messages(&out.stderr).map_err(|e| ctx(format!("stderr: {e}")))?;
    super::check_messages(&out.stdout).map_err(ctx)?;
    let last = out.stdout.lines().rev().find(|l| !l.trim().is_empty());
    if last != Some("ECLAT done") {
        return Err(ctx(format!(
            "the script did not reach its end marker (last line {last:?})"
        )));
    }
    Ok(out.stdout)
}

/// The error `e` of the script `name` whose log is `log`, as a run prints it:
/// `sta <name> (<log>): <e>`, cut to [`crate::tools::hint::MAX_LINE`] by
/// [`crate::tools::hint::cap_line`] (long paths shortened first, so that the
/// log's path cannot push a hint in `e` out).
pub fn in_context(name: &str, log: &Path, e: &str) -> String {
    crate::tools::hint::cap_line(&format!("sta {name} ({}): {e}", log.display()), crate::tools::hint::MAX_LINE)
}

#[cfg(test)]
mod tests;
