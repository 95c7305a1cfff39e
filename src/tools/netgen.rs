//! LVS of one cell's extracted netlist against the kit's netlist with Netgen
//! (setup from templates/netgen/setup.tcl): the run, the report reader, the
//! verdict on one cell and the verdict over the cells of a netlist kind.
//!
//! Netgen report lines, read from runs of netgen 1.5.321 with the kit setup:
//! - the top cell is compared last: its `Subcircuit summary:` block opens with
//!   `Circuit 1: CELL |Circuit 2: CELL`, lists the devices of each class, then
//!   `Number of devices: N |Number of devices: M` and `Number of nets: N |Number
//!   of nets: M` (a count that differs carries `**Mismatch**` on both sides),
//!   and is followed by the top cell's comparison line;
//! - a clean cell ends with `Final result: Circuits match uniquely.` and the top
//!   cell's comparison says `Netlists match uniquely.`;
//! - a W or L outside the kit tolerance (1% of the mean of the two values, so
//!   w=0.4242 against 0.42 passes and w=0.4243 fails) gives `Netlists match
//!   uniquely with property errors.`, a line `w circuit1: .. circuit2: ..
//!   (delta=..%, cutoff=1%)`, and after the final result `Property errors were
//!   found.`;
//! - a device removed from (or added to) the extracted netlist of dfxtp_1 gives
//!   `Number of devices: 23 **Mismatch**` (or 25) against 24, `Netlists do not
//!   match.` and `Final result: Top level cell failed pin matching.`;
//! - two internal nets merged into one (or one transistor's source moved to a
//!   net of its own) give `Number of nets: 17 **Mismatch**` (or 19) against 18
//!   and `Final result: Netlists do not match.`;
//! - swapped nets give `Netlists do not match.` in the final result;
//! - a missing or empty netlist file leaves no report (netgen exits 0).
//!
//! The verdict does not rest on netgen's words alone: the counts are compared
//! here too, and every limit is listed in [`LvsReport::failures`].

use crate::spec::Spec;
use crate::template;
use crate::tools;
use std::collections::BTreeMap;
use std::path::Path;

/// The device and net counts of one circuit in the top cell's summary.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Counts {
    /// `Number of devices:`.
    pub devices: usize,
    /// `Number of nets:`.
    pub nets: usize,
}

/// A netgen LVS report of one cell, read in full.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct LvsReport {
    /// Cell name (both circuits of the top cell's summary carry it).
    pub cell: String,
    /// The final result: the text after `Final result:` and every non-blank
    /// line after it (a lone `.` left out), each trimmed.
    pub final_result: Vec<String>,
    /// The top cell's comparison line, e.g. `Netlists match uniquely.`.
    pub comparison: String,
    /// Circuit 1, the extracted layout netlist.
    pub layout: Counts,
    /// Circuit 2, the kit netlist.
    pub kit: Counts,
    /// Property error lines (`w circuit1: .. circuit2: .. (delta=.., cutoff=..)`).
    pub property_errors: Vec<String>,
    /// Lines netgen marked `**Mismatch**` other than the two count lines.
    pub mismatches: Vec<String>,
}

/// The only final result that passes.
pub const MATCH_FINAL: &str = "Circuits match uniquely.";
/// The only top cell comparison line that passes.
pub const MATCH_TOP: &str = "Netlists match uniquely.";

impl LvsReport {
    /// Every limit this report breaks, each as one line; empty only when the
    /// final result is exactly [`MATCH_FINAL`] (nothing after it, so no
    /// `Property errors were found.`), the top cell's comparison is exactly
    /// [`MATCH_TOP`], both circuits have devices and the same device count and
    /// net count, and there is no property error and no other mismatch line.
    pub fn failures(&self) -> Vec<String> {
        let mut f = Vec::new();
        if self.final_result.len() != 1 || self.final_result[0] != MATCH_FINAL {
            f.push(format!("final result: {}", self.final_result.join(" ")));
        }
        if self.comparison != MATCH_TOP {
            f.push(format!("top cell: {}", self.comparison));
        }
        if self.layout.devices == 0 || self.kit.devices == 0 {
            f.push(format!("no devices: layout {}, kit {}", self.layout.devices, self.kit.devices));
        }
        if self.layout.devices != self.kit.devices {
            f.push(format!("Number of devices: layout {} **Mismatch** kit {}", self.layout.devices, self.kit.devices));
        }
        if self.layout.nets != self.kit.nets {
            f.push(format!("Number of nets: layout {} **Mismatch** kit {}", self.layout.nets, self.kit.nets));
        }
        if !self.property_errors.is_empty() {
            f.push(format!("property errors: {}", self.property_errors.join(" | ")));
        }
        if !self.mismatches.is_empty() {
            f.push(format!("mismatches: {}", self.mismatches.join(" | ")));
        }
        f
    }

    /// True when [`LvsReport::failures`] is empty.
    pub fn matched(&self) -> bool {
        self.failures().is_empty()
    }

    /// One line for a person: the final result, the top cell's comparison and
    /// the counts (layout/kit).
    pub fn summary(&self) -> String {
        format!(
            "final result: {}; top cell: {}; devices {}/{}, nets {}/{} (layout/kit)",
            self.final_result.join(" "),
            self.comparison,
            self.layout.devices,
            self.kit.devices,
            self.layout.nets,
            self.kit.nets
        )
    }

    /// Pass (`Ok`) only for a unique match with equal counts and no property
    /// error; otherwise an error naming the cell with every limit it breaks.
    pub fn verdict(&self) -> Result<(), String> {
        let f = self.failures();
        if f.is_empty() {
            Ok(())
        } else {
            Err(format!(
                "LVS {} failed: {}; devices {}/{}, nets {}/{} (layout/kit)",
                self.cell,
                f.join("; "),
                self.layout.devices,
                self.kit.devices,
                self.layout.nets,
                self.kit.nets
            ))
        }
    }
}

/// The verdict over the cells of a netlist kind, from each cell's LVS outcome
/// (its report, or the error that left it without one). Passes only when
/// `cells` is not empty, each cell has exactly one outcome, there is no outcome
/// for a cell not in `cells`, and every outcome is a report of that cell whose
/// [`LvsReport::verdict`] passes. Otherwise the error names every cell that
/// fails, in the order of `cells`, with its reason.
pub fn cells_verdict(cells: &[String], outcomes: &[(String, Result<LvsReport, String>)]) -> Result<(), String> {
    if cells.is_empty() {
        return Err("LVS: no cells to check".to_string());
    }
    let mut failed: Vec<String> = Vec::new();
    for cell in cells {
        let mine: Vec<&Result<LvsReport, String>> =
            outcomes.iter().filter(|(c, _)| c == cell).map(|(_, r)| r).collect();
        match mine.as_slice() {
            [] => failed.push(format!("LVS {cell}: no result")),
            [Err(e)] => failed.push(e.clone()),
            [Ok(r)] if r.cell != *cell => failed.push(format!("LVS {cell}: the report is of {}", r.cell)),
            [Ok(r)] => {
                if let Err(e) = r.verdict() {
                    failed.push(e);
                }
            }
            more => failed.push(format!("LVS {cell}: {} results", more.len())),
        }
    }
    for (c, _) in outcomes {
        if !cells.contains(c) {
            failed.push(format!("LVS {c}: a result for a cell not in the kind"));
        }
    }
    if failed.is_empty() {
        Ok(())
    } else {
        Err(format!("LVS failed for {} of {} cells: {}", failed.len(), cells.len(), failed.join(" || ")))
    }
}

/// Writes `dir/setup.tcl` from templates/netgen/setup.tcl with the kit setup.
fn write_setup(spec: &Spec, dir: &Path) -> Result<(), String> {
    let kit_setup = spec.kit_file(&spec.kit.netgen_setup).map_err(|e| e.to_string())?;
    let mut f = BTreeMap::new();
    f.insert("KIT_SETUP", kit_setup.to_string_lossy().into_owned());
    let setup = template::render("netgen/setup.tcl", &f)?;
    std::fs::write(dir.join("setup.tcl"), setup).map_err(|e| format!("cannot write setup: {e}"))
}

/// `p` made absolute against the current folder.
fn absolute(p: &Path) -> Result<String, String> {
    let p = if p.is_absolute() { p.to_path_buf() } else { std::env::current_dir().map_err(|e| e.to_string())?.join(p) };
    Ok(p.to_string_lossy().into_owned())
}

/// Runs Netgen LVS of `extracted` (circuit 1) against `reference` (circuit 2),
/// each holding a subcircuit named `cell`, with the kit setup wrapped by
/// templates/netgen/setup.tcl, in `dir` (report `dir/CELL_lvs.out`, log
/// `dir/netgen.log`). A netgen that cannot run, errors in the setup, or a
/// missing, unreadable or garbled report are errors naming the cell; a report
/// read in full gives an [`LvsReport`], to be judged by its verdict.
pub fn lvs(spec: &Spec, cell: &str, extracted: &Path, reference: &Path, dir: &Path) -> Result<LvsReport, String> {
    let err = |m: String| format!("LVS {cell}: {m}");
    std::fs::create_dir_all(dir).map_err(|e| err(format!("cannot make {}: {e}", dir.display())))?;
    write_setup(spec, dir).map_err(err)?;
    let report = dir.join(format!("{cell}_lvs.out"));
    if report.exists() {
        std::fs::remove_file(&report).map_err(|e| err(format!("cannot remove {}: {e}", report.display())))?;
    }
    let c1 = format!("{} {cell}", absolute(extracted).map_err(err)?);
    let c2 = format!("{} {cell}", absolute(reference).map_err(err)?);
    let report_name = format!("{cell}_lvs.out");
    let res = tools::run("netgen", &["-batch", "lvs", &c1, &c2, "setup.tcl", &report_name], dir).map_err(err)?;
    let log = format!("{}{}", res.stdout, res.stderr);
    let log_path = dir.join("netgen.log");
    std::fs::write(&log_path, &log).map_err(|e| err(format!("cannot write netgen.log: {e}")))?;
    if let Some(e) = tools::hint::unless_own("netgen", &res.stdout, &res.stderr, "no Netgen banner ('Netgen N.N ...')", |l| l.trim_start().starts_with("Netgen ")) {
        return Err(err(e));
    }
    let last = |n: usize| -> String {
        let l: Vec<&str> = log.lines().filter(|l| !l.starts_with("No property")).collect();
        tools::hint::cap(&l[l.len().saturating_sub(n)..].join(" | "), tools::hint::EXCERPT_CHARS)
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

/// The lines from the last `Final result:` on: the text after the prefix and
/// every non-blank line after it but a lone `.`, trimmed; and the index of the
/// `Final result:` line. No such line, or nothing in it, is an error.
fn final_result(lines: &[&str]) -> Result<(usize, Vec<String>), String> {
    let pos = lines
        .iter()
        .rposition(|l| l.trim_start().starts_with("Final result:"))
        .ok_or("report has no 'Final result:' line")?;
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
        return Err("report has an empty final result".to_string());
    }
    Ok((pos, fin))
}

/// The two sides of a line of netgen's side-by-side table (split at `|`),
/// trimmed. A line with no `|` is an error.
fn two_sides(line: &str) -> Result<(&str, &str), String> {
    let (a, b) = line.split_once('|').ok_or_else(|| format!("not a two-circuit line: {}", line.trim()))?;
    Ok((a.trim(), b.trim()))
}

/// The number after `key` in one side of a count line, e.g. `23` from
/// `Number of devices: 23 **Mismatch**`. Anything after the number other
/// than `**Mismatch**` is an error.
fn side_count(side: &str, key: &str) -> Result<usize, String> {
    let rest = side.strip_prefix(key).ok_or_else(|| format!("expected '{key}' in '{side}'"))?;
    let t: Vec<&str> = rest.split_whitespace().collect();
    let first = t.first().ok_or_else(|| format!("no number in '{side}'"))?;
    let n: usize = first.parse().map_err(|_| format!("'{first}' is not a count in '{side}'"))?;
    if t[1..].is_empty() || t[1..] == ["**Mismatch**"] {
        Ok(n)
    } else {
        Err(format!("unexpected text after the count in '{side}'"))
    }
}

/// The count of `key` on each side (layout, kit) of the first line of `block`
/// that starts with `key`. No such line, or a line that is not two counts, is
/// an error.
fn counts_line(block: &[&str], key: &str) -> Result<(usize, usize), String> {
    let line = block
        .iter()
        .find(|l| l.trim_start().starts_with(key))
        .ok_or_else(|| format!("the top cell's summary has no '{key}' line"))?;
    let (a, b) = two_sides(line)?;
    Ok((side_count(a, key)?, side_count(b, key)?))
}

/// The top cell's summary before line `end`: the last `Subcircuit summary:`
/// block, whose header must name `cell` on both sides. Gives the counts of
/// each circuit and the comparison line that closes the block. A report with
/// no summary, one of another cell, a missing or garbled count, or no
/// comparison line after it is an error.
fn top_summary(cell: &str, lines: &[&str], end: usize) -> Result<(Counts, Counts, String), String> {
    let start = lines[..end]
        .iter()
        .rposition(|l| l.trim() == "Subcircuit summary:")
        .ok_or("report has no 'Subcircuit summary:' of the top cell")?;
    let header = lines.get(start + 1).ok_or("the top cell's summary has no header")?;
    let (a, b) = two_sides(header)?;
    let want = |side: &str, n: &str| -> Result<(), String> {
        match side.strip_prefix(n).map(str::trim) {
            Some(name) if name == cell => Ok(()),
            Some(name) => Err(format!("the last summary is of {name}, not {cell}")),
            None => Err(format!("summary header '{}' has no '{n}'", header.trim())),
        }
    };
    want(a, "Circuit 1:")?;
    want(b, "Circuit 2:")?;
    let close = lines[start..end]
        .iter()
        .position(|l| l.trim_start().starts_with("Netlists "))
        .ok_or("no comparison line ('Netlists ...') after the top cell's summary")?;
    let block = &lines[start..start + close];
    let (ld, kd) = counts_line(block, "Number of devices:")?;
    let (ln, kn) = counts_line(block, "Number of nets:")?;
    let comparison = lines[start + close].trim().to_string();
    Ok((Counts { devices: ld, nets: ln }, Counts { devices: kd, nets: kn }, comparison))
}

/// Every line before `end`, whitespace runs joined to one space, that passes `keep`.
fn lines_where(lines: &[&str], end: usize, keep: impl Fn(&str) -> bool) -> Vec<String> {
    lines[..end]
        .iter()
        .map(|l| l.split_whitespace().collect::<Vec<_>>().join(" "))
        .filter(|l| keep(l))
        .collect()
}

/// Reads a netgen LVS report of `cell` in full: the final result, the top
/// cell's summary (counts of each circuit and its comparison line), property
/// error lines and other `**Mismatch**` lines. A report that lacks any of the
/// first two, or whose counts cannot be read, is an error naming the cell; the
/// verdict is [`LvsReport::verdict`].
pub fn parse_report(cell: &str, text: &str) -> Result<LvsReport, String> {
    let err = |m: String| format!("LVS {cell}: {m}");
    let lines: Vec<&str> = text.lines().collect();
    let (pos, final_result) = final_result(&lines).map_err(err)?;
    let (layout, kit, comparison) = top_summary(cell, &lines, pos).map_err(err)?;
    let property_errors = lines_where(&lines, pos, |l| l.contains("circuit1:") && l.contains("circuit2:"));
    let mismatches = lines_where(&lines, pos, |l| l.contains("**Mismatch**") && !l.starts_with("Number of "));
    Ok(LvsReport { cell: cell.to_string(), final_result, comparison, layout, kit, property_errors, mismatches })
}

#[cfg(test)]
mod tests;
