//! Running ngspice decks and reading their results.
//!
//! A deck is written into a run folder beside a copy of the kit's spinit (as
//! `.spiceinit`), run with `ngspice -b DECK -o LOG`, and its `.control` block
//! appends lines `RES key=value ...` to a results file. This module writes the
//! deck, runs it and reads the results back; a non-zero exit, a log that
//! cannot be read, is cut short or reports a warning or an error (see
//! [`check_log`], which the path run's runner calls too), a missing results
//! file, a garbled line, a missing key or a failed measurement (an empty value:
//! ngspice leaves no vector after a failed `meas`) is an error naming what ran.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::spec::Spec;

/// One `RES` line: key to value; `None` where the measurement failed (the
/// line carried `key=` with nothing after it).
#[derive(Debug, Clone, PartialEq)]
pub struct Record {
    /// Line number in the results file (1-based).
    pub line: usize,
    /// The values.
    pub values: BTreeMap<String, Option<f64>>,
}

impl Record {
    /// A value that must be there; a missing key or failed measurement is an
    /// error naming `what` (cell, arc, side state) and the record's point.
    pub fn get(&self, key: &str, what: &str) -> Result<f64, String> {
        match self.values.get(key) {
            None => Err(format!("{what}, {}: measurement {key} missing from results", self.point())),
            Some(None) => Err(format!("{what}, {}: measurement {key} failed", self.point())),
            Some(Some(v)) => Ok(*v),
        }
    }

    /// A value that may have failed: `Ok(None)` for a failed measurement; a key
    /// that is not on the line at all is still an error.
    pub fn opt(&self, key: &str, what: &str) -> Result<Option<f64>, String> {
        match self.values.get(key) {
            None => Err(format!("{what}, {}: measurement {key} missing from results", self.point())),
            Some(v) => Ok(*v),
        }
    }

    /// A time or delay printed at fine resolution, in seconds: the deck
    /// echoes it as two fields, `{key}_wps`, the whole picoseconds
    /// (`floor(x*1e12)`, an integer below 10^6 in magnitude, which ngspice's
    /// six-digit `echo` prints exactly), and `{key}_fps`, the fraction of a
    /// picosecond left (in [0, 1), printed to six digits: 1e-18 s). ngspice's
    /// `echo` gives six significant digits only, so an absolute crossing time
    /// near 10 ns echoed whole would be quantized at 10 fs. The split keeps
    /// what the vector holds; a `meas` result is itself stored to seven
    /// significant digits, so a crossing must be measured with
    /// [`fine_crossing`] (a second `meas` for the rest) to resolve below
    /// 1 fs. A whole part that
    /// is not an integer or too large, or a fraction outside [0, 1], is an
    /// error naming `what`; a failed measurement as in [`Record::get`].
    pub fn fine(&self, key: &str, what: &str) -> Result<f64, String> {
        let w = self.get(&format!("{key}_wps"), what)?;
        let f = self.get(&format!("{key}_fps"), what)?;
        if w.fract() != 0.0 || w.abs() >= 1e6 {
            return Err(format!("{what}, {}: {key}_wps = {w} is not a whole count of picoseconds below 10^6", self.point()));
        }
        if !(0.0..=1.0).contains(&f) {
            return Err(format!("{what}, {}: {key}_fps = {f} is not a fraction of a picosecond in [0, 1]", self.point()));
        }
        Ok((w + f) * 1e-12)
    }

    /// A time printed at fine resolution (see [`Record::fine`]) that may have
    /// failed: `Ok(None)` when the whole picoseconds (`{key}_wps`) are an
    /// empty value (the measurement failed), the time otherwise; a key that
    /// is not on the line at all, or a fraction missing beside a whole part,
    /// is an error as in [`Record::fine`].
    pub fn fine_opt(&self, key: &str, what: &str) -> Result<Option<f64>, String> {
        match self.opt(&format!("{key}_wps"), what)? {
            None => Ok(None),
            Some(_) => self.fine(key, what).map(Some),
        }
    }

    /// Names the point of this record from its `pt`, `slew` and `load` keys
    /// (whichever are present).
    pub fn point(&self) -> String {
        let mut s = format!("results line {}", self.line);
        for k in ["pt", "sd", "slew", "load", "pin"] {
            if let Some(Some(v)) = self.values.get(k) {
                s.push_str(&format!(" {k}={v}"));
            }
        }
        s
    }
}

/// Parses a results file: every non-empty line must be `RES key=value ...`
/// with distinct keys and numeric (or empty) values.
pub fn parse_results(text: &str, what: &str) -> Result<Vec<Record>, String> {
    let mut out = Vec::new();
    for (i, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() {
            continue;
        }
        let mut toks = line.split_whitespace();
        if toks.next() != Some("RES") {
            return Err(format!("{what}: results line {} is not a RES line: {line:?}", i + 1));
        }
        let mut values = BTreeMap::new();
        for t in toks {
            let (k, v) = t
                .split_once('=')
                .ok_or_else(|| format!("{what}: results line {}: token {t:?} is not key=value", i + 1))?;
            if k.is_empty() || !k.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                return Err(format!("{what}: results line {}: bad key {k:?}", i + 1));
            }
            let val = if v.is_empty() {
                None
            } else {
                let x: f64 = v
                    .parse()
                    .map_err(|_| format!("{what}: results line {}: {k}={v:?} is not a number", i + 1))?;
                if !x.is_finite() {
                    return Err(format!("{what}: results line {}: {k}={v} is not finite", i + 1));
                }
                Some(x)
            };
            if values.insert(k.to_string(), val).is_some() {
                return Err(format!("{what}: results line {}: key {k} given twice", i + 1));
            }
        }
        if values.is_empty() {
            return Err(format!("{what}: results line {} holds no values", i + 1));
        }
        out.push(Record { line: i + 1, values });
    }
    Ok(out)
}

/// Makes a run folder and copies the kit's spinit into it as `.spiceinit`.
pub fn prepare_dir(spec: &Spec, dir: &Path) -> Result<(), String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("cannot make {}: {e}", dir.display()))?;
    let init = spec.kit_file(&spec.kit.spiceinit).map_err(|e| e.to_string())?;
    std::fs::copy(&init, dir.join(".spiceinit"))
        .map_err(|e| format!("cannot copy {} into {}: {e}", init.display(), dir.display()))?;
    Ok(())
}

/// Writes `deck` as `dir/name.sp`, runs it in `dir` and returns the records of
/// `dir/name.res` (the deck must append its RES lines to the file named by the
/// `{{RESULTS}}` field, that is `name.res`). The folder must have been made by
/// [`prepare_dir`]. `what` names the cell, arc and side state for errors.
pub fn run_deck(dir: &Path, name: &str, deck: &str, what: &str) -> Result<Vec<Record>, String> {
    if !dir.join(".spiceinit").is_file() {
        return Err(format!("{what}: run folder {} has no .spiceinit", dir.display()));
    }
    let deck_file = format!("{name}.sp");
    let log_file = format!("{name}.log");
    let res = results_path(dir, name);
    std::fs::write(dir.join(&deck_file), deck)
        .map_err(|e| format!("{what}: cannot write deck: {e}"))?;
    if res.exists() {
        std::fs::remove_file(&res).map_err(|e| format!("{what}: cannot remove old results: {e}"))?;
    }
    let log = run_session(dir, &deck_file, &log_file, deck).map_err(|e| format!("{what}: {e}"))?;
    let text = std::fs::read_to_string(&res).map_err(|_| {
        format!("{what}: no results file {} (log tail: {})", res.display(), tail(&log, 8))
    })?;
    parse_results(&text, what)
}

/// Lines of a session's log that changed what the deck simulates, or that
/// stopped it: [`check_log`] fails on each of them. What ngspice-45 prints
/// (measured with small decks and on the logs of a full run):
/// - a PWL source whose time points do not increase (in the netlist or set
///   by `alter`, times going back or two equal times):
///   `Warning : voltage source vd has non-increasing PWL time points.`,
///   and the run goes on (exit status 0, measurements written) with a
///   source that is not the PWL written;
/// - a `.model` parameter it does not know: `Warning: Model issue on line 4 :`
///   and `unrecognized parameter (xyz) - ignored`, the run goes on;
/// - an `alter` of a device that does not exist, or of a parameter a device
///   does not have: `Error: no such device or model name cx`,
///   `Error: no such parameter nosuch.`, the run goes on without the change;
/// - a vector used where it is not one (a `let` in the loop that overwrote a
///   const vector of the same name): `Error: indexing a scalar (d1r)`,
///   `Error: Can't evaluate "d1r[1]"`, the set variable keeps its old value;
/// - a node without a DC path: `Warning: singular matrix:  check node c`;
/// - a time step that fails: `Warning: Dynamic gmin stepping failed`,
///   `Error: Transient op failed, timestep too small` (at the operating
///   point), or mid-run only `doAnalyses: TRAN:  Timestep too small; time =
///   ..., timestep = ...: trouble with node "b"` and `tran simulation(s)
///   aborted`, with exit status 0 and the measurements before the abort left
///   in place.
///
/// Not in the log at all (so no log check can see them): a PULSE whose times
/// are inconsistent (a pulse width and edges longer than its period, a
/// negative edge time) and an unknown parameter on a subcircuit instance (the
/// kit's `sky130_fd_pr__nfet_01v8 ... bogus=3`). An unknown parameter on a
/// device line, a missing model or subcircuit and a missing include stop
/// ngspice with a non-zero exit (`unknown parameter (bogus)`, `could not find
/// a valid modelname`, `unknown subckt`), which [`run_deck`] reports before
/// the log is read.
pub const FATAL_WORDS: [&str; 5] = ["timestep too small", "aborted", "interrupted", "solution failed", "fatal"];

/// Warning lines seen in the logs of normal sessions that do not change what
/// a deck simulates, as lower-case prefixes. Empty: the session logs of a
/// CI-spec main job at 09c953f (gate- and ramp-driven characterization,
/// gate-driven direct runs, the capacitance runs of both methods, the path
/// run) held no warning line but the non-increasing PWL warnings of the
/// flop direct runs, which were a fault of those decks (their delay vectors
/// overwrote the data edge's columns), and no error line but that fault's
/// and failed measurements. An entry needs the line seen in a real log and
/// the reason it is harmless.
pub const HARMLESS_WARNINGS: [&str; 0] = [];

/// Checks the log of an ngspice session (`log`) run from the deck whose text
/// is `deck` and whose path is `deck_path` (for the error): every line that
/// names a warning (`warning` anywhere in it, any case), every line that
/// starts with `Error`, and every line holding one of [`FATAL_WORDS`] fails
/// the session, with the line, its number and the source, device, node or
/// vector it names. Warnings are failed by default rather than picked from a
/// list of bad ones because ngspice words them in many ways (`Warning :`,
/// `Warning:`, `warning,`, `Warning from checkvalid`) and a run goes on after
/// each; only the lines of [`HARMLESS_WARNINGS`] pass.
///
/// The one family let through is a failed measurement and what follows from
/// it, which the caller reads from the results file (a key with no value,
/// an error or an expected miss): `Error: measure  NAME  ...`; then, for
/// NAME and every vector the deck's `let` lines compute from it (found from
/// the deck's text, transitively), `Warning from checkvalid: vector V is not
/// available or has zero length.`, `Error: RHS "EXPR" invalid` where EXPR
/// names such a vector, and `Error: &V: no such variable.` from the echo of
/// its value. The circuit's title line (`Circuit: ...`, the deck's own first
/// line) is not read. An empty log, or one that does not end with ngspice's
/// `ngspice-NN done` line, is an error: the session did not run to its end.
pub fn check_log(log: &str, deck: &str, deck_path: &str) -> Result<(), String> {
    if log.trim().is_empty() {
        return Err(format!("deck {deck_path}: the ngspice log is empty"));
    }
    let lows: Vec<String> = log.lines().map(|l| l.trim().to_lowercase()).collect();
    // Vectors a failed measurement left unset, and those the deck computes from them.
    let mut unset: Vec<String> = lows
        .iter()
        .filter_map(|l| l.strip_prefix("error: measure ").and_then(|r| r.split_whitespace().next()).map(String::from))
        .collect();
    let lets: Vec<(String, Vec<String>)> = deck
        .lines()
        .filter_map(|l| {
            let (lhs, rhs) = l.trim().strip_prefix("let ")?.split_once('=')?;
            let target = identifiers(lhs).into_iter().next()?;
            Some((target, identifiers(rhs)))
        })
        .collect();
    loop {
        let more: Vec<String> = lets
            .iter()
            .filter(|(t, rhs)| !unset.contains(t) && rhs.iter().any(|v| unset.contains(v)))
            .map(|(t, _)| t.clone())
            .collect();
        if more.is_empty() {
            break;
        }
        unset.extend(more);
    }
    let is_unset = |v: &str| unset.iter().any(|u| u == v);
    let mut bad: Vec<String> = Vec::new();
    let mut done = false;
    for (i, (raw, low)) in log.lines().zip(&lows).enumerate() {
        if low.starts_with("circuit:") {
            continue;
        }
        if low.starts_with("ngspice-") && low.ends_with(" done") {
            done = true;
            continue;
        }
        let from_failed_meas = low.starts_with("error: measure ")
            || low
                .strip_prefix("warning from checkvalid: vector ")
                .and_then(|r| r.strip_suffix(" is not available or has zero length."))
                .is_some_and(|v| is_unset(v))
            || low
                .strip_prefix("error: rhs \"")
                .and_then(|r| r.strip_suffix("\" invalid"))
                .is_some_and(|e| identifiers(e).iter().any(|v| is_unset(v)))
            || low.strip_prefix("error: &").and_then(|r| r.strip_suffix(": no such variable.")).is_some_and(|v| is_unset(v));
        if from_failed_meas {
            continue;
        }
        let warning = low.contains("warning") && !HARMLESS_WARNINGS.iter().any(|h| low.starts_with(h));
        let error = low.starts_with("error");
        let fatal = FATAL_WORDS.iter().any(|w| low.contains(w));
        if warning || error || fatal {
            let line = raw.trim();
            let named = named_in(line).map(|n| format!(" [{n}]")).unwrap_or_default();
            bad.push(format!("line {}: {}{named}", i + 1, crate::tools::hint::cap(line, crate::tools::hint::LINE_CHARS)));
        }
    }
    if !bad.is_empty() {
        let n = bad.len();
        bad.truncate(6);
        return Err(format!(
            "deck {deck_path}: ngspice reported {n} warning or error line(s), so the deck did not simulate what it was written to: {}",
            bad.join(" | ")
        ));
    }
    if !done {
        return Err(format!("deck {deck_path}: the ngspice log ends before the session's end (no 'ngspice-NN done' line): {}", tail(log, 4)));
    }
    Ok(())
}

/// The names in an ngspice expression or `let` target, lower case: runs of
/// letters, digits and `_` that start with a letter (`abs(sb)` gives `abs`
/// and `sb`; `cxt[$j]` gives `cxt` and `j`).
fn identifiers(text: &str) -> Vec<String> {
    text.to_lowercase()
        .split(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
        .filter(|t| t.chars().next().is_some_and(|c| c.is_ascii_alphabetic()))
        .map(String::from)
        .collect()
}

/// Reads the log of the session run from deck `deck`: a log that cannot be
/// read is an error naming both files, never an empty log that passes.
pub fn read_log(log: &Path, deck: &str) -> Result<String, String> {
    std::fs::read_to_string(log).map_err(|e| format!("deck {deck}: cannot read the ngspice log {}: {e}", log.display()))
}

/// The source, device or node an ngspice message names: `voltage source vd`,
/// `current source ...`, `device or model name cx`, `check node c`, `trouble
/// with node "b"`, `indexing a scalar (d1r)`.
fn named_in(line: &str) -> Option<String> {
    let low = line.to_lowercase();
    for (key, what) in [
        ("voltage source ", "source"),
        ("current source ", "source"),
        ("device or model name ", "device"),
        ("check node ", "node"),
        ("trouble with node ", "node"),
        ("indexing a scalar (", "vector"),
    ] {
        if let Some(at) = low.find(key) {
            let name: String = line[at + key.len()..]
                .trim_start_matches('"')
                .chars()
                .take_while(|c| !c.is_whitespace() && !matches!(c, '"' | ')' | ':' | ','))
                .collect();
            if !name.is_empty() {
                return Some(format!("{what} {name}"));
            }
        }
    }
    None
}

/// Runs `ngspice -b DECK -o LOG` in `dir` on the deck file `deck_file`
/// (already written; its text is `deck`) and returns the log: a log left by
/// an earlier run is removed first, so it is never read as this run's; a
/// non-zero exit (with the log's tail), a log that cannot be read and one
/// that [`check_log`] fails are errors. An executable that exits 0 but
/// writes no log, or a log with no line of ngspice's own ([`is_ngspice_log`]),
/// is named with its path and a hint ("is it ngspice?") and the first lines
/// of what it wrote. Every message is cut to [`crate::tools::hint::MAX_LINE`]
/// by [`crate::tools::hint::cap_line`] (long paths shortened first).
/// Every session of a run, the characterization and direct-run decks
/// ([`run_deck`]) and the path run, goes through it.
pub fn run_session(dir: &Path, deck_file: &str, log_file: &str, deck: &str) -> Result<String, String> {
    let log_path = dir.join(log_file);
    if log_path.exists() {
        std::fs::remove_file(&log_path).map_err(|e| format!("cannot remove old log {}: {e}", log_path.display()))?;
    }
    use crate::tools::hint;
    let out = crate::tools::run("ngspice", &["-b", deck_file, "-o", log_file], dir)?;
    if out.code != 0 {
        // The log's tail for the message only; the exit status is the error.
        let text = std::fs::read_to_string(&log_path).unwrap_or_else(|e| format!("(no log: {e})"));
        return Err(hint::cap_line(
            &format!(
                "ngspice exited with {} in {} (executable {}; log tail: {})",
                out.code,
                dir.display(),
                hint::exe("ngspice"),
                tail(&format!("{text}{}{}", out.stdout, out.stderr), 8)
            ),
            hint::MAX_LINE,
        ));
    }
    let deck_path = dir.join(deck_file).display().to_string();
    let log = match std::fs::read_to_string(&log_path) {
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => {
            return Err(wrote_no_log(&hint::exe("ngspice"), &log_path, &format!("{}\n{}", out.stdout, out.stderr)));
        }
        _ => read_log(&log_path, &deck_path)?,
    };
    if !is_ngspice_log(&log) {
        return Err(not_its_log(&hint::exe("ngspice"), &log_path, &log));
    }
    check_log(&log, deck, &deck_path).map_err(|e| hint::cap_line(&e, hint::MAX_LINE))?;
    Ok(log)
}

/// The error for the executable `exe` that exited 0 but wrote no log
/// `log_path`, having printed `output` (its standard output and error):
/// named with the hint, the log's path after the fixed words, then the first
/// lines it printed.
fn wrote_no_log(exe: &str, log_path: &Path, output: &str) -> String {
    use crate::tools::hint;
    let what = format!("exited 0 but wrote no ngspice log {}", log_path.display());
    hint::not_the_tool("ngspice", exe, &what, &format!("It printed: {}", hint::first_lines(output, 3)))
}

/// The error for the executable `exe` whose log `log_path` (text `log`)
/// holds no line of ngspice's own: named with the hint, what was looked for
/// before the log's path (so that a long path cannot push it out of a cut),
/// then the log's first lines.
fn not_its_log(exe: &str, log_path: &Path, log: &str) -> String {
    use crate::tools::hint;
    let what = format!("wrote a log with no line of ngspice's own in it (no 'Circuit:' line, no 'ngspice-NN done' line): {}", log_path.display());
    hint::not_the_tool("ngspice", exe, &what, &format!("Its log begins: {}", hint::first_lines(log, 3)))
}

/// True when `log` holds a line only ngspice writes into a batch log: the
/// circuit's title line (`Circuit: ...`) or the closing `ngspice-NN done`.
pub fn is_ngspice_log(log: &str) -> bool {
    log.lines().map(str::trim).any(|l| {
        l.starts_with("Circuit:")
            || l.strip_prefix("ngspice-").and_then(|r| r.strip_suffix(" done")).is_some_and(|v| !v.is_empty() && v.chars().all(|c| c.is_ascii_digit() || c == '.'))
    })
}

/// The results file a deck named `name` writes into `dir`.
pub fn results_path(dir: &Path, name: &str) -> PathBuf {
    dir.join(format!("{name}.res"))
}

/// The last `n` non-blank lines of `s`, each cut to
/// [`crate::tools::hint::LINE_CHARS`], joined by " | ".
fn tail(s: &str, n: usize) -> String {
    let lines: Vec<&str> = s.lines().filter(|l| !l.trim().is_empty()).collect();
    lines[lines.len().saturating_sub(n)..].iter().map(|l| crate::tools::hint::cap(l, crate::tools::hint::LINE_CHARS)).collect::<Vec<_>>().join(" | ")
}

/// Formats a number for a deck (SPICE accepts plain exponent notation).
pub fn num(x: f64) -> String {
    format!("{x:.6e}")
}

/// A SPICE `compose NAME values ...` line from values. ngspice makes a
/// one-value vector a scalar that cannot be indexed, so a single value is
/// written twice (index 0 reads it).
pub fn compose(name: &str, vals: &[f64]) -> String {
    let mut v: Vec<String> = vals.iter().map(|x| num(*x)).collect();
    if v.len() == 1 {
        v.push(v[0].clone());
    }
    format!("compose {name} values {}", v.join(" "))
}


/// Deck lines that measure the time of one crossing, `name` (s), at full
/// precision. ngspice keeps a `meas` result as its `%e` text (seven
/// significant digits: 10 fs at 10 ns), so a crossing measured with `when`
/// alone is quantized; here the `when` result (`{name}_c`) is echoed to a set
/// variable (`{name}_r`, six digits, a number both later lines read from the
/// same text), the crossing is measured again as a `trig at=` that time /
/// `targ` the same crossing (`{name}_o`, a few tens of fs at most, kept to
/// seven digits of itself), and `{name}` is the sum. `node` is the expression
/// (`v(out)`), `level` the crossing's voltage, `dir` `rise` or `fall`,
/// `count` which crossing, `td` an optional start of the search (a set
/// variable or a number); every line starts with `indent`. A crossing that
/// does not happen fails `{name}_c` and `{name}_o` (`Error: measure ...`) and
/// leaves `{name}` unset, which [`check_log`] lets through and the results
/// reader reports as a failed measurement.
pub fn fine_crossing(name: &str, node: &str, level: &str, dir: &str, count: usize, td: Option<&str>, indent: &str) -> String {
    let td = td.map(|t| format!(" td={t}")).unwrap_or_default();
    [
        format!("{indent}meas tran {name}_c when {node}={level} {dir}={count}{td}"),
        format!("{indent}set {name}_r = \"$&{name}_c\""),
        format!("{indent}meas tran {name}_o trig at=${name}_r targ {node} val={level} {dir}={count}{td}"),
        format!("{indent}let {name} = ${name}_r + {name}_o"),
    ]
    .join("\n")
}

/// Deck lines that split the vector `vector` (s) for a fine echo under the
/// key `key`, and the echo's tokens, as [`Record::fine`] reads them:
/// `{vector}_w = floor(vector*1e12)`, the whole picoseconds, and
/// `{vector}_f`, the fraction left, echoed as `{key}_wps` and `{key}_fps`.
/// Every line starts with `indent`.
pub fn fine_echo(vector: &str, key: &str, indent: &str) -> (String, String) {
    let lets = format!("{indent}let {vector}_w = floor({vector}*1e12)\n{indent}let {vector}_f = {vector}*1e12 - {vector}_w");
    let echo = format!("{key}_wps=$&{vector}_w {key}_fps=$&{vector}_f");
    (lets, echo)
}

#[cfg(test)]
mod tests;
