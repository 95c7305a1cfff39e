//! Classifies every line OpenSTA prints. A line is accepted only when it is
//! blank, a marker the Eclat script printed itself (`ECLAT ...`), or a line of the
//! report_checks text report format Eclat reads (src/tools/sta/path_report.rs). Any other
//! line, a Warning or Error line among them, fails and is named. The line
//! `(Path is unconstrained)` that ends an unconstrained report is accepted as
//! printed (no leading space, nothing else on the line).

use super::path_report::{
    COLUMN_NAMES, Desc, UNCONSTRAINED_LINE, classify_desc, is_column_header, is_separator,
    split_edge,
};

/// The kind of an accepted line.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum LineKind {
    /// Empty or white space.
    Blank,
    /// A line the script printed: `ECLAT ...`.
    Marker,
    /// A line of a report_checks report.
    Report,
}

/// Classifies one line; None when it is of no known kind.
pub fn classify_line(line: &str) -> Option<LineKind> {
    let t = line.trim_end();
    if t.trim().is_empty() {
        return Some(LineKind::Blank);
    }
    if t.starts_with("ECLAT ") {
        return Some(LineKind::Marker);
    }
    for p in ["Startpoint: ", "Endpoint: ", "Path Group: "] {
        if let Some(rest) = t.strip_prefix(p) {
            return (!rest.trim().is_empty()).then_some(LineKind::Report);
        }
    }
    if let Some(rest) = t.strip_prefix("Path Type: ") {
        return matches!(rest, "max" | "min").then_some(LineKind::Report);
    }
    if is_column_header(t) || is_separator(t) || line == UNCONSTRAINED_LINE {
        return Some(LineKind::Report);
    }
    // A row: up to one number a column, an optional edge mark, a description.
    let mut rest = t.trim_start();
    let mut numbers = 0;
    loop {
        let (tok, after) = match rest.split_once(' ') {
            Some((a, b)) => (a, b),
            None => (rest, ""),
        };
        if tok.parse::<f64>().is_ok_and(|v| v.is_finite())
            && tok.chars().any(|c| c.is_ascii_digit())
        {
            numbers += 1;
            rest = after.trim_start();
        } else {
            break;
        }
    }
    if numbers > COLUMN_NAMES.len() {
        return None;
    }
    let (edge, d) = split_edge(rest);
    let desc = classify_desc(edge, d)?;
    let ok = match desc {
        Desc::Net => numbers == 0,
        _ => numbers >= 1,
    };
    ok.then_some(LineKind::Report)
}

/// Every line of `text` is blank, an ECLAT marker or a line of a known report
/// format; otherwise an error names the first line that is not (a Warning or
/// Error line is named as such).
pub fn check_messages(text: &str) -> Result<(), String> {
    for (n, line) in text.lines().enumerate() {
        if line.starts_with("ECLAT ") {
            continue;
        }
        let low = line.trim_start().to_ascii_lowercase();
        if low.starts_with("warning") || low.starts_with("error") {
            return Err(format!("OpenSTA line {}: {}", n + 1, line.trim()));
        }
        if classify_line(line).is_none() {
            return Err(format!("OpenSTA line {} not recognised: {:?}", n + 1, line));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests;
