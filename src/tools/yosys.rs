//! Yosys mapping check: a design is synthesized, flattened and mapped onto one
//! Liberty (templates/yosys/map.ys); the check passes only when the mapped
//! netlist holds at least one cell and only cells of that Liberty.
//! [`map_library`] maps onto a Liberty the design written from its own cells
//! ([`design`]).
//!
//! Measured with Yosys 0.69 (see the doc of `map_check`): ABC cannot map logic
//! onto a library whose only combinational cells are a buffer and a2bb2o (ABC
//! refuses a library with fewer than three cell classes), so the mapping design
//! instantiates a library's combinational cells; flops written as `always`
//! blocks are mapped by dfflibmap.

pub mod design;

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// What a passing mapping check found.
#[derive(Debug, Clone, PartialEq)]
pub struct MapResult {
    /// Cell name to instance count in the mapped netlist.
    pub cells: BTreeMap<String, usize>,
    /// The mapped netlist (run folder).
    pub mapped: PathBuf,
    /// ABC's warnings as the log holds them, kept for the report: ABC's own
    /// ("ABC: Warning: ..." lines, such as "The network is combinational") and
    /// Yosys's about ABC ("Warning: ABC: ..." cache fallback lines, accepted
    /// only in an ABC pass that maps nothing); they do not fail the check.
    pub abc_notes: Vec<String>,
}

/// A word for a Yosys script: paths and names with white space, quotes or
/// semicolons are refused.
fn ys_word(s: &str) -> Result<String, String> {
    if s.is_empty()
        || s.chars()
            .any(|c| c.is_whitespace() || matches!(c, '"' | ';' | '#' | '\\'))
    {
        return Err(format!(
            "Yosys word {s:?} is empty or holds a character Eclat does not quote"
        ));
    }
    Ok(s.to_string())
}

fn ys_path(p: &Path) -> Result<String, String> {
    let abs = p
        .canonicalize()
        .map_err(|e| format!("file {}: {e}", p.display()))?;
    if !abs.is_file() {
        return Err(format!("{} is not a file", abs.display()));
    }
    ys_word(
        abs.to_str()
            .ok_or_else(|| format!("path {} is not UTF-8", abs.display()))?,
    )
}

/// Cell names of a Liberty file (`cell (NAME)` or `cell ("NAME")` groups). Braces
/// must balance outside comments and strings (a truncated file fails).
pub fn liberty_cells(text: &str) -> Result<BTreeSet<String>, String> {
    let mut depth: i64 = 0;
    let mut cells = BTreeSet::new();
    let b = text.as_bytes();
    let mut i = 0;
    let mut tok_start: Option<usize> = None;
    let mut last_word = String::new();
    while i < b.len() {
        let c = b[i];
        if c == b'/' && b.get(i + 1) == Some(&b'*') {
            let end = text[i + 2..]
                .find("*/")
                .ok_or("Liberty: unclosed comment")?;
            i += end + 4;
            continue;
        }
        if c == b'"' {
            let end = text[i + 1..].find('"').ok_or("Liberty: unclosed string")?;
            i += end + 2;
            continue;
        }
        if c.is_ascii_alphanumeric() || c == b'_' {
            if tok_start.is_none() {
                tok_start = Some(i);
            }
            i += 1;
            continue;
        }
        if let Some(s) = tok_start.take() {
            last_word = text[s..i].to_string();
        }
        match c {
            b'{' => depth += 1,
            b'}' => {
                depth -= 1;
                if depth < 0 {
                    return Err("Liberty: unbalanced '}'".into());
                }
            }
            b'(' if last_word == "cell" && depth == 1 => {
                let close = text[i..].find(')').ok_or("Liberty: unclosed cell name")?;
                let name = text[i + 1..i + close].trim().trim_matches('"').trim();
                if name.is_empty() {
                    return Err("Liberty: empty cell name".into());
                }
                cells.insert(name.to_string());
                i += close + 1;
                last_word.clear();
                continue;
            }
            _ => {}
        }
        if !c.is_ascii_whitespace() {
            last_word.clear();
        }
        i += 1;
    }
    if depth != 0 {
        return Err(format!(
            "Liberty: {depth} group(s) not closed (truncated file?)"
        ));
    }
    if cells.is_empty() {
        return Err("Liberty: no cell".into());
    }
    Ok(cells)
}

/// Cell instances of a flat netlist written by `write_verilog -noattr -noexpr`:
/// (cell type, instance name) pairs of module `top`. A second module is an error.
pub fn netlist_instances(text: &str, top: &str) -> Result<Vec<(String, String)>, String> {
    let mut body = String::with_capacity(text.len());
    let mut rest = text;
    while let Some(p) = rest.find("/*") {
        body.push_str(&rest[..p]);
        let e = rest[p..].find("*/").ok_or("netlist: unclosed comment")?;
        rest = &rest[p + e + 2..];
    }
    body.push_str(rest);
    let body: String = body
        .lines()
        .map(|l| match l.find("//") {
            Some(p) => &l[..p],
            None => l,
        })
        .collect::<Vec<_>>()
        .join("\n");
    let mut modules = Vec::new();
    let mut insts = Vec::new();
    let mut in_module = false;
    for stmt in body.split(';') {
        let mut words: Vec<&str> = stmt.split_whitespace().collect();
        while words.first() == Some(&"endmodule") {
            in_module = false;
            words.remove(0);
        }
        if words.is_empty() {
            continue;
        }
        match words[0] {
            "module" => {
                let name = words.get(1).ok_or("netlist: module with no name")?;
                let name = name.split('(').next().unwrap_or("");
                modules.push(name.trim_start_matches('\\').to_string());
                in_module = true;
            }
            "input" | "output" | "inout" | "wire" | "reg" | "assign" => {}
            _ => {
                if !in_module {
                    return Err(format!(
                        "netlist: statement outside a module: {}",
                        words.join(" ")
                    ));
                }
                let ty = words[0].to_string();
                let name = words
                    .get(1)
                    .ok_or_else(|| format!("netlist: instance of {ty} with no name"))?;
                insts.push((ty, name.split('(').next().unwrap_or("").to_string()));
            }
        }
    }
    if modules.len() != 1 || modules[0] != top {
        return Err(format!("netlist: modules {modules:?}, expected only {top}"));
    }
    Ok(insts)
}

/// The two Yosys warnings printed when it cannot turn the Liberty into ABC's
/// cached form; they are accepted only in an ABC pass that then maps nothing.
const ABC_SCL_FALLBACK: [&str; 2] = [
    "Warning: ABC: failed to rename ",
    "Warning: ABC: Merged scl conversion failed, using liberty format",
];

/// Checks a Yosys log: no ERROR line, and no Warning line except the ABC cache
/// fallback warnings inside an ABC pass that maps nothing. Returns the ABC
/// warnings it accepted (see [`MapResult::abc_notes`]), in log order.
pub fn check_yosys_log(log: &str) -> Result<Vec<String>, String> {
    let lines: Vec<&str> = log.lines().collect();
    let mut notes = Vec::new();
    for (n, l) in lines.iter().enumerate() {
        if l.starts_with("ERROR") || l.contains("ERROR:") {
            return Err(format!("Yosys line {}: {}", n + 1, l.trim()));
        }
        if l.starts_with("ABC: Warning:") || l.starts_with("ABC: Error") {
            if l.starts_with("ABC: Error") {
                return Err(format!("Yosys line {}: {}", n + 1, l.trim()));
            }
            notes.push(l.trim().to_string());
            continue;
        }
        if l.starts_with("Warnings: ") && l.contains("unique messages") {
            // Yosys's count of the warnings above, each checked on its own line.
            continue;
        }
        if l.trim_start().starts_with("Warning") {
            let fallback = ABC_SCL_FALLBACK.iter().any(|p| l.starts_with(p));
            let nothing_mapped = lines[n + 1..]
                .iter()
                .take_while(|x| !x.contains("Executing"))
                .any(|x| x.contains("Don't call ABC as there is nothing to map."));
            if !(fallback && nothing_mapped) {
                return Err(format!("Yosys line {}: {}", n + 1, l.trim()));
            }
            notes.push(l.trim().to_string());
        }
    }
    if !lines.iter().any(|l| l.starts_with("End of script.")) {
        return Err("Yosys log has no 'End of script.' line".into());
    }
    Ok(notes)
}

/// Maps `design` (Verilog, top module `top`) onto `liberty` with
/// templates/yosys/map.ys in the run folder `dir` (map.ys, map.log, mapped.v),
/// TMPDIR=/tmp. Fails on a Yosys error or warning (see check_yosys_log), on any
/// `$`-cell or cell not in the Liberty in the mapped netlist, or on a netlist
/// with no cells.
pub fn map_check(
    liberty: &Path,
    design: &Path,
    top: &str,
    dir: &Path,
) -> Result<MapResult, String> {
    let lib_text = std::fs::read_to_string(liberty)
        .map_err(|e| format!("Liberty {}: {e}", liberty.display()))?;
    let lib_cells = liberty_cells(&lib_text).map_err(|e| format!("{}: {e}", liberty.display()))?;
    let mut f = BTreeMap::new();
    f.insert("LIBERTY", ys_path(liberty)?);
    f.insert("DESIGN", ys_path(design)?);
    f.insert("TOP", ys_word(top)?);
    let script = crate::template::render("yosys/map.ys", &f)?;
    std::fs::create_dir_all(dir).map_err(|e| format!("run folder {}: {e}", dir.display()))?;
    std::fs::write(dir.join("map.ys"), script).map_err(|e| format!("writing map.ys: {e}"))?;
    let mapped = dir.join("mapped.v");
    if mapped.exists() {
        std::fs::remove_file(&mapped).map_err(|e| format!("removing {}: {e}", mapped.display()))?;
    }
    let out = crate::tools::run("yosys", &["-s", "map.ys"], dir)?;
    let log = format!("{}\n--- stderr ---\n{}", out.stdout, out.stderr);
    let log_path = dir.join("map.log");
    std::fs::write(&log_path, &log).map_err(|e| format!("writing {}: {e}", log_path.display()))?;
    let ctx = |e: String| map_context(design, &log_path, &e);
    if let Some(e) = crate::tools::hint::unless_own("yosys", &out.stdout, &out.stderr, "no Yosys banner ('Yosys Open SYnthesis Suite')", |l| l.contains("Yosys Open SYnthesis Suite")) {
        return Err(ctx(e));
    }
    let notes = check_yosys_log(&log).map_err(|e| ctx(crate::tools::hint::cap(&e, crate::tools::hint::JOB_CHARS)))?;
    if out.code != 0 {
        return Err(ctx(format!("exit code {}", out.code)));
    }
    let net = std::fs::read_to_string(&mapped)
        .map_err(|e| ctx(format!("mapped netlist {}: {e}", mapped.display())))?;
    let insts = netlist_instances(&net, top).map_err(ctx)?;
    if insts.is_empty() {
        return Err(ctx("the mapped netlist holds no cells".into()));
    }
    let mut cells = BTreeMap::new();
    for (ty, name) in &insts {
        let t = ty.trim_start_matches('\\');
        if t.starts_with('$') {
            return Err(ctx(format!("unmapped Yosys cell {t} ({name})")));
        }
        if !lib_cells.contains(t) {
            return Err(ctx(format!(
                "cell {t} ({name}) is not in {}",
                liberty.display()
            )));
        }
        *cells.entry(t.to_string()).or_insert(0) += 1;
    }
    Ok(MapResult {
        cells,
        mapped,
        abc_notes: notes,
    })
}

/// The error `e` of mapping `design` whose log is `log_path`: `yosys map
/// <design> (<log>): <e>`, cut to [`crate::tools::hint::MAX_LINE`] by
/// [`crate::tools::hint::cap_line`] (long paths shortened first, so that the
/// paths cannot push a hint in `e` out).
fn map_context(design: &Path, log_path: &Path, e: &str) -> String {
    crate::tools::hint::cap_line(&format!("yosys map {} ({}): {e}", design.display(), log_path.display()), crate::tools::hint::MAX_LINE)
}

/// Maps onto `liberty` the design written from its cells
/// ([`design::map_design`], saved as `dir/small_cells.v`) with [`map_check`] in
/// the run folder `dir`. Besides map_check's rules, every cell the design
/// instantiates must be in the mapped netlist, and when the design holds
/// registers, the netlist must hold a flop whose ff group gave a register shape. A Liberty the project's
/// reader cannot read is an error.
pub fn map_library(liberty: &Path, dir: &Path) -> Result<MapResult, String> {
    let lib = crate::formats::liberty::read_file(liberty).map_err(|e| e.to_string())?;
    let d = design::map_design(&lib).map_err(|e| format!("{}: mapping design: {e}", liberty.display()))?;
    std::fs::create_dir_all(dir).map_err(|e| format!("run folder {}: {e}", dir.display()))?;
    let design_path = dir.join(format!("{}.v", design::TOP));
    std::fs::write(&design_path, &d.verilog).map_err(|e| format!("writing {}: {e}", design_path.display()))?;
    let m = map_check(liberty, &design_path, design::TOP, dir)?;
    let missing: Vec<&String> = d.instantiated.iter().filter(|c| !m.cells.contains_key(*c)).collect();
    if !missing.is_empty() {
        return Err(format!("yosys map {}: cells instantiated but not in the mapped netlist: {missing:?}", design_path.display()));
    }
    if !d.shapes.is_empty() && !m.cells.keys().any(|c| d.register_cells.contains(c)) {
        return Err(format!(
            "yosys map {}: the registers mapped onto none of the library's flops {:?}: {:?}",
            design_path.display(),
            d.register_cells,
            m.cells
        ));
    }
    Ok(m)
}

#[cfg(test)]
mod tests;
