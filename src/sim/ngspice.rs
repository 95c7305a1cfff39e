//! Running ngspice decks and reading their results.
//!
//! A deck is written into a run folder beside a copy of the kit's spinit (as
//! `.spiceinit`), run with `ngspice -b DECK -o LOG`, and its `.control` block
//! appends lines `RES key=value ...` to a results file. This module writes the
//! deck, runs it and reads the results back; a non-zero exit, a missing results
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
    let out = crate::tools::run("ngspice", &["-b", &deck_file, "-o", &log_file], dir)?;
    let log = std::fs::read_to_string(dir.join(&log_file)).unwrap_or_default();
    if out.code != 0 {
        return Err(format!(
            "{what}: ngspice exited with {} in {} (log tail: {})",
            out.code,
            dir.display(),
            tail(&format!("{log}{}{}", out.stdout, out.stderr), 8)
        ));
    }
    let text = std::fs::read_to_string(&res).map_err(|_| {
        format!("{what}: no results file {} (log tail: {})", res.display(), tail(&log, 8))
    })?;
    parse_results(&text, what)
}

/// The results file a deck named `name` writes into `dir`.
pub fn results_path(dir: &Path, name: &str) -> PathBuf {
    dir.join(format!("{name}.res"))
}

fn tail(s: &str, n: usize) -> String {
    let lines: Vec<&str> = s.lines().filter(|l| !l.trim().is_empty()).collect();
    lines[lines.len().saturating_sub(n)..].join(" | ")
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


#[cfg(test)]
mod tests;
