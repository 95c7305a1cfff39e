//! LVS of one cell's extracted netlist against the kit's netlist with Netgen
//! (setup from templates/netgen/setup.tcl): the run, the report reader and the
//! verdict.
//!
//! Netgen report lines, read from runs of netgen 1.5.321 with the kit setup:
//! - a clean cell ends with `Final result: Circuits match uniquely.` and the top
//!   cell's comparison says `Netlists match uniquely.`;
//! - a W or L outside the kit tolerance (1% of the mean of the two values, so
//!   w=0.4242 against 0.42 passes and w=0.4243 fails) gives `Netlists match
//!   uniquely with property errors.`, a line `w circuit1: .. circuit2: ..
//!   (delta=..%, cutoff=1%)`, and after the final result `Property errors were
//!   found.`;
//! - a missing device gives `Number of devices: .. **Mismatch**` and `Final
//!   result: Top level cell failed pin matching.`;
//! - swapped nets give `Netlists do not match.` in the final result;
//! - a missing or empty netlist file leaves no report (netgen exits 0).

use crate::spec::Spec;
use crate::template;
use crate::tools;
use std::collections::BTreeMap;
use std::path::Path;

/// The outcome of one LVS run.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct LvsResult {
    /// Cell name.
    pub cell: String,
    /// True only when netgen reports the circuits match uniquely: devices, nets,
    /// pins and properties.
    pub matched: bool,
    /// Netgen's result lines, and on a mismatch the lines that give the reason.
    pub summary: String,
}

impl LvsResult {
    /// Pass (`Ok`) only for a unique match; otherwise an error naming the cell
    /// with netgen's reason.
    pub fn verdict(&self) -> Result<(), String> {
        if self.matched {
            Ok(())
        } else {
            Err(format!("LVS {} failed: {}", self.cell, self.summary))
        }
    }
}

/// Runs Netgen LVS of `extracted` (circuit 1) against `reference` (circuit 2),
/// each holding a subcircuit named `cell`, with the kit setup wrapped by
/// templates/netgen/setup.tcl, in `dir` (report `dir/CELL_lvs.out`, log
/// `dir/netgen.log`). A netgen that cannot run, errors in the setup, or a
/// missing or unreadable report are errors naming the cell; a report read in
/// full gives an [`LvsResult`].
pub fn lvs(spec: &Spec, cell: &str, extracted: &Path, reference: &Path, dir: &Path) -> Result<LvsResult, String> {
    let err = |m: String| format!("LVS {cell}: {m}");
    std::fs::create_dir_all(dir).map_err(|e| err(format!("cannot make {}: {e}", dir.display())))?;
    let kit_setup = spec.kit_file(&spec.kit.netgen_setup).map_err(|e| err(e.to_string()))?;
    let mut f = BTreeMap::new();
    f.insert("KIT_SETUP", kit_setup.to_string_lossy().into_owned());
    let setup = template::render("netgen/setup.tcl", &f).map_err(err)?;
    std::fs::write(dir.join("setup.tcl"), setup).map_err(|e| err(format!("cannot write setup: {e}")))?;
    let report = dir.join(format!("{cell}_lvs.out"));
    if report.exists() {
        std::fs::remove_file(&report).map_err(|e| err(format!("cannot remove {}: {e}", report.display())))?;
    }
    let abs = |p: &Path| -> Result<String, String> {
        let p = if p.is_absolute() {
            p.to_path_buf()
        } else {
            std::env::current_dir().map_err(|e| err(e.to_string()))?.join(p)
        };
        Ok(p.to_string_lossy().into_owned())
    };
    let c1 = format!("{} {cell}", abs(extracted)?);
    let c2 = format!("{} {cell}", abs(reference)?);
    let report_name = report.file_name().unwrap().to_string_lossy().into_owned();
    let res = tools::run("netgen", &["-batch", "lvs", &c1, &c2, "setup.tcl", &report_name], dir).map_err(err)?;
    let log = format!("{}{}", res.stdout, res.stderr);
    let log_path = dir.join("netgen.log");
    std::fs::write(&log_path, &log).map_err(|e| err(format!("cannot write netgen.log: {e}")))?;
    let last = |n: usize| -> String {
        let l: Vec<&str> = log.lines().filter(|l| !l.starts_with("No property")).collect();
        l[l.len().saturating_sub(n)..].join(" | ")
    };
    if res.code != 0 {
        return Err(err(format!("netgen exited with code {}: {}", res.code, last(3))));
    }
    if log.contains("errors reading the setup file") {
        return Err(err(format!("netgen reported errors in the setup file (log {})", log_path.display())));
    }
    let text = std::fs::read_to_string(&report)
        .map_err(|e| err(format!("no report {} ({e}); netgen said: {}", report.display(), last(3))))?;
    parse_report(cell, &text)
}

/// Reads a netgen LVS report. Matched only when the final result is exactly
/// `Circuits match uniquely.` (nothing else after it, so no property errors)
/// and the top cell's comparison line is `Netlists match uniquely.`. A report
/// with no `Final result:` line is an error.
pub fn parse_report(cell: &str, text: &str) -> Result<LvsResult, String> {
    let lines: Vec<&str> = text.lines().collect();
    let pos = lines
        .iter()
        .rposition(|l| l.trim_start().starts_with("Final result:"))
        .ok_or_else(|| format!("LVS {cell}: report has no 'Final result:' line"))?;
    let mut fin: Vec<String> = Vec::new();
    let head = lines[pos].trim_start()["Final result:".len()..].trim();
    if !head.is_empty() {
        fin.push(head.to_string());
    }
    for l in &lines[pos + 1..] {
        let t = l.trim();
        if !t.is_empty() && t != "." {
            fin.push(t.to_string());
        }
    }
    if fin.is_empty() {
        return Err(format!("LVS {cell}: report has an empty final result"));
    }
    // The last comparison verdict before the final result is the top cell's.
    let top = lines[..pos]
        .iter()
        .rev()
        .map(|l| l.trim())
        .find(|l| l.starts_with("Netlists match") || l.starts_with("Netlists do not match"))
        .unwrap_or("");
    let matched = fin.len() == 1 && fin[0] == "Circuits match uniquely." && top == "Netlists match uniquely.";
    let counts: Vec<String> = lines[..pos]
        .iter()
        .map(|l| l.trim())
        .filter(|l| l.starts_with("Number of devices:") || l.starts_with("Number of nets:"))
        .map(|l| l.split_whitespace().collect::<Vec<_>>().join(" "))
        .collect();
    let mut parts = vec![format!("final result: {}", fin.join(" "))];
    if !top.is_empty() {
        parts.push(format!("top cell: {top}"));
    }
    if matched {
        parts.extend(counts.iter().rev().take(2).rev().cloned());
    } else {
        parts.extend(counts.into_iter().filter(|l| l.contains("Mismatch")));
        for l in &lines[..pos] {
            let t = l.trim();
            if (t.contains("circuit1:") && t.contains("circuit2:"))
                || (t.ends_with("**Mismatch**") && !t.starts_with("Number of"))
            {
                parts.push(t.split_whitespace().collect::<Vec<_>>().join(" "));
            }
        }
    }
    Ok(LvsResult { cell: cell.to_string(), matched, summary: parts.join("; ") })
}

#[cfg(test)]
mod tests;
