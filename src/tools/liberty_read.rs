//! Checks that the tools read a Liberty file: OpenSTA (`sta`, through the
//! template templates/sta/read_liberty.tcl) and Yosys (`read_liberty -lib`).
//! A missing tool, a non-zero exit, a line with Warning or Error, or a missing
//! report line is a failure.

use crate::template;
use crate::tools;
use crate::tools::hint;
use std::collections::BTreeMap;
use std::path::Path;

/// Lines of a tool's output that hold `Warning` or `Error` (any case of the
/// first letter, and Yosys's upper-case ERROR).
fn bad_lines(text: &str) -> Vec<String> {
    text.lines()
        .filter(|l| {
            let lower = l.to_ascii_lowercase();
            lower.contains("warning") || lower.contains("error")
        })
        .map(|l| l.to_string())
        .collect()
}

/// Reads `liberty` (library `library`) in OpenSTA from a script written into
/// `dir`, and returns the number of cells OpenSTA holds for it.
pub fn sta_reads(liberty: &Path, library: &str, dir: &Path) -> Result<usize, String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("cannot make {}: {e}", dir.display()))?;
    let lib = std::fs::canonicalize(liberty).map_err(|e| format!("{}: {e}", liberty.display()))?;
    let mut f = BTreeMap::new();
    f.insert("LIBERTY", format!("{{{}}}", lib.display()));
    f.insert("LIBRARY", library.to_string());
    let script = template::render("tcl/read_liberty.tcl", &f)?;
    let sp = dir.join("read_liberty.tcl");
    std::fs::write(&sp, script).map_err(|e| format!("cannot write {}: {e}", sp.display()))?;
    let out = tools::run("sta", &["-no_init", "-exit", "read_liberty.tcl"], dir)?;
    let own = |l: &str| l.starts_with("ECLAT_LIB_CELLS ") || l.starts_with("Warning") || l.starts_with("Error");
    if let Some(e) = hint::unless_own("sta", &out.stdout, &out.stderr, "no line of the script it ran (no 'ECLAT_LIB_CELLS' line) and no OpenSTA message", own) {
        return Err(reading_error("sta", liberty, &e));
    }
    let all = format!("{}\n{}", out.stdout, out.stderr);
    let bad = bad_lines(&all);
    if !bad.is_empty() {
        return Err(format!(
            "sta reading {}: {}",
            liberty.display(),
            hint::cap(&bad.join(" | "), hint::EXCERPT_CHARS)
        ));
    }
    if out.code != 0 {
        return Err(format!(
            "sta reading {} exited with {}: {}",
            liberty.display(),
            out.code,
            hint::first_lines(&all, 5)
        ));
    }
    let n = all
        .lines()
        .find_map(|l| l.strip_prefix("ECLAT_LIB_CELLS "))
        .ok_or_else(|| {
            format!(
                "sta reading {}: no ECLAT_LIB_CELLS line in: {}",
                liberty.display(),
                hint::first_lines(&all, 5)
            )
        })?;
    n.trim()
        .parse::<usize>()
        .map_err(|_| format!("sta reading {}: bad cell count '{n}'", liberty.display()))
}

/// Reads `liberty` in Yosys with `read_liberty -lib`, run in `dir`, and
/// returns the number of cell types Yosys imported.
pub fn yosys_reads(liberty: &Path, dir: &Path) -> Result<usize, String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("cannot make {}: {e}", dir.display()))?;
    let lib = std::fs::canonicalize(liberty).map_err(|e| format!("{}: {e}", liberty.display()))?;
    let cmd = format!("read_liberty -lib {}", lib.display());
    let out = tools::run("yosys", &["-p", &cmd], dir)?;
    if let Some(e) = hint::unless_own("yosys", &out.stdout, &out.stderr, "no Yosys banner ('Yosys Open SYnthesis Suite')", |l| l.contains("Yosys Open SYnthesis Suite")) {
        return Err(reading_error("yosys", liberty, &e));
    }
    let all = format!("{}\n{}", out.stdout, out.stderr);
    let bad = bad_lines(&all);
    if !bad.is_empty() {
        return Err(format!(
            "yosys reading {}: {}",
            liberty.display(),
            hint::cap(&bad.join(" | "), hint::EXCERPT_CHARS)
        ));
    }
    if out.code != 0 {
        return Err(format!(
            "yosys reading {} exited with {}: {}",
            liberty.display(),
            out.code,
            hint::first_lines(&all, 5)
        ));
    }
    let n = all
        .lines()
        .find_map(|l| {
            l.trim()
                .strip_prefix("Imported ")?
                .strip_suffix(" cell types from liberty file.")
        })
        .ok_or_else(|| {
            format!(
                "yosys reading {}: no 'Imported N cell types' line in: {}",
                liberty.display(),
                hint::first_lines(&all, 5)
            )
        })?;
    n.trim()
        .parse::<usize>()
        .map_err(|_| format!("yosys reading {}: bad cell count '{n}'", liberty.display()))
}

/// The error `e` of `tool` reading `liberty`: `<tool> reading <liberty>: <e>`,
/// cut to [`hint::MAX_LINE`] by [`hint::cap_line`] (long paths shortened
/// first, so that the Liberty's path cannot push a hint in `e` out).
fn reading_error(tool: &str, liberty: &Path, e: &str) -> String {
    hint::cap_line(&format!("{tool} reading {}: {e}", liberty.display()), hint::MAX_LINE)
}

#[cfg(test)]
mod tests;
