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
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        let p = std::path::Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/sta")
            .join(name);
        std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
    }

    #[test]
    fn clean_logs_pass() {
        check_messages(&case("time_path_test_lib.out")).unwrap();
        check_messages(&case("time_path_violated_net_fanout.out")).unwrap();
        check_messages(&case("time_path_eclat_unconstrained.out")).unwrap();
        check_messages(&case("time_path_test_lib_capture.out")).unwrap();
        check_messages("ECLAT read_liberty /x.lib\n\nECLAT done\n").unwrap();
        check_messages("").unwrap();
    }

    #[test]
    fn warning_fails() {
        let e = check_messages(&case("messages_warning.log")).unwrap_err();
        assert!(e.contains("Warning 1650"), "{e}");
        assert!(check_messages("Error: cannot read file nofile.sdf.\n").is_err());
    }

    #[test]
    fn unknown_line_fails() {
        let e = check_messages(&case("messages_unknown.log")).unwrap_err();
        assert!(e.contains("No paths found."), "{e}");
        for bad in [
            "OpenSTA 3.1.0 GITDIR-NOT Copyright (c) 2026, Parallax Software, Inc.",
            "                 0.1000    0.1000   clock network delay (propagated)",
            "Path Type: unconstrained",
            "(Path is unconstrained) ",
            " (Path is unconstrained)",
            "(Path is unconstrained).",
            "(Path is unconstrained",
            "Path is unconstrained",
            "(path is unconstrained)",
            "(Path is constrained)",
            "   0.1  0.2  0.3  0.4  0.5  0.6 ^ a/B (cell)",
            "   0.1000 ^ a/B (cell) extra",
            "0.1000 ^",
            "clk_root/X (sky130_fd_sc_hd__clkbuf_4)",
            "   0.1000   clk (net)",
            "ECLAT",
        ] {
            assert!(check_messages(bad).is_err(), "{bad:?} passed");
        }
    }

    #[test]
    fn report_lines_classified() {
        for good in [
            "   0.0022    0.1000    0.0000    0.0000 ^ clk (in)",
            "             0.0263    0.0000    5.2782 v ff_capture/CLK (sky130_fd_sc_hd__dfxtp_1)",
            "                                 5.2237   data required time",
            "                                -0.8081   data arrival time",
            "                                 4.4155   slack (MET)",
            "                                -0.0944   slack (VIOLATED)",
            "                       5.0000    5.0000   clock clk (fall edge)",
            "                                                         clk_trunk (net)",
            "Fanout         Cap        Slew       Delay        Time   Description",
            "(Path is unconstrained)",
            "Path Group: unconstrained",
        ] {
            assert_eq!(classify_line(good), Some(LineKind::Report), "{good:?}");
        }
    }
}
