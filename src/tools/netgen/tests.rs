//! Unit tests of src/tools/netgen.rs, on the report texts in tests/cases/lvs/
//! (written by the project in netgen's format, see its README) and on edits of
//! them made here. No tool runs; tests/lvs.rs runs netgen.

use super::*;

const CELL: &str = "eclat_lvs_cell";

fn case(name: &str) -> String {
    let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lvs").join(name);
    std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

/// `case(name)` with its one line equal to `old` (trimmed) replaced by `new`.
fn edit(name: &str, old: &str, new: &str) -> String {
    let text = case(name);
    let n = text.lines().filter(|l| l.trim() == old).count();
    assert_eq!(n, 1, "{name}: {n} lines '{old}'");
    text.lines().map(|l| if l.trim() == old { format!("{new}\n") } else { format!("{l}\n") }).collect()
}

/// A count line as netgen writes it (43 columns a side).
fn count_line(key: &str, layout: usize, kit: usize) -> String {
    let m = if layout == kit { "" } else { " **Mismatch**" };
    format!("{:<43}|{:<43}", format!("{key} {layout}{m}"), format!("{key} {kit}{m}"))
}

/// match.out with its count line of `key` (6 devices, 5 nets a side) set to `layout`/`kit`.
fn counts(key: &str, layout: usize, kit: usize) -> String {
    let old = if key == "Number of devices:" { count_line(key, 6, 6) } else { count_line(key, 5, 5) };
    edit("match.out", old.trim(), &count_line(key, layout, kit))
}

#[test]
fn report_unique_match_passes() {
    let r = parse_report(CELL, &case("match.out")).unwrap();
    assert_eq!(r.layout, Counts { devices: 6, nets: 5 });
    assert_eq!(r.kit, Counts { devices: 6, nets: 5 });
    assert_eq!(r.comparison, MATCH_TOP);
    assert_eq!(r.final_result, vec![MATCH_FINAL.to_string()]);
    assert!(r.failures().is_empty(), "{:?}", r.failures());
    assert!(r.matched());
    r.verdict().unwrap();
}

#[test]
fn report_property_errors_fail() {
    let r = parse_report(CELL, &case("property_error.out")).unwrap();
    assert!(!r.matched());
    assert_eq!(r.property_errors.len(), 1, "{r:?}");
    let e = r.verdict().unwrap_err();
    assert!(e.contains("Property errors were found") && e.contains("delta=1.04%") && e.starts_with("LVS eclat_lvs_cell"), "{e}");
    // A property line alone, with every other line saying match, fails too.
    let t = edit("match.out", MATCH_TOP, "Netlists match uniquely.\n w circuit1: 0.4243   circuit2: 0.42   (delta=1.02%, cutoff=1%)");
    let r = parse_report(CELL, &t).unwrap();
    assert_eq!(r.failures().len(), 1, "{:?}", r.failures());
    assert!(r.verdict().unwrap_err().contains("property errors: w circuit1: 0.4243"));
}

/// netgen's own failure reports: one device fewer or more in the layout, one
/// net fewer or more. Each fails and its counts are read.
#[test]
fn report_count_mismatches_fail() {
    for (name, layout, kit) in [
        ("device_fewer.out", Counts { devices: 5, nets: 5 }, Counts { devices: 6, nets: 5 }),
        ("device_more.out", Counts { devices: 7, nets: 5 }, Counts { devices: 6, nets: 5 }),
        ("net_fewer.out", Counts { devices: 6, nets: 4 }, Counts { devices: 6, nets: 5 }),
        ("net_more.out", Counts { devices: 6, nets: 6 }, Counts { devices: 6, nets: 5 }),
    ] {
        let r = parse_report(CELL, &case(name)).unwrap();
        assert_eq!((r.layout, r.kit), (layout, kit), "{name}");
        assert!(!r.matched(), "{name}");
        let e = r.verdict().unwrap_err();
        assert!(e.contains("Mismatch") && (e.contains("do not match") || e.contains("failed pin matching")), "{name}: {e}");
        let what = if layout.devices != kit.devices { "Number of devices:" } else { "Number of nets:" };
        assert!(e.contains(what), "{name}: {e}");
    }
}

/// The count limits judged here, with every other line saying match: equal
/// counts pass; one step below or above, on either circuit, fails.
#[test]
fn counts_one_step_past_either_side_fail() {
    for (key, n) in [("Number of devices:", 6), ("Number of nets:", 5)] {
        assert!(parse_report(CELL, &counts(key, n, n)).unwrap().matched(), "{key}");
        for (layout, kit) in [(n - 1, n), (n + 1, n), (n, n - 1), (n, n + 1)] {
            let r = parse_report(CELL, &counts(key, layout, kit)).unwrap();
            let f = r.failures();
            assert_eq!(f.len(), 1, "{key} {layout}/{kit}: {f:?}");
            assert!(f[0].starts_with(key), "{key} {layout}/{kit}: {f:?}");
            assert!(r.verdict().unwrap_err().contains(&format!("layout {layout} **Mismatch** kit {kit}")));
        }
    }
    // Equal counts of no devices fail.
    let none = edit(
        "match.out",
        count_line("Number of devices:", 6, 6).trim(),
        &count_line("Number of devices:", 0, 0),
    );
    assert!(parse_report(CELL, &none).unwrap().verdict().unwrap_err().contains("no devices"));
}

#[test]
fn report_mismatches_fail() {
    let class = format!("{:<43}|{:<43}", "sky130_fd_pr__nfet_01v8 (3)", "sky130_fd_pr__nfet_01v8 (3)");
    let class_mm = format!("{:<43}|{:<43}", "sky130_fd_pr__nfet_01v8 (3)", "sky130_fd_pr__nfet_01v8 (3) **Mismatch**");
    for t in [
        edit("match.out", MATCH_TOP, "Netlists do not match."),
        edit("match.out", MATCH_TOP, "Netlists match uniquely with property errors."),
        edit("match.out", MATCH_TOP, "Netlists match with 2 symmetries."),
        edit("match.out", "Final result: Circuits match uniquely.", "Final result: Netlists do not match."),
        edit("match.out", "Final result: Circuits match uniquely.", "Final result: Circuits match uniquely with port errors."),
        edit("match.out", "Final result: Circuits match uniquely.", "Final result: Circuits match with 2 symmetries."),
        edit("match.out", "Final result: Circuits match uniquely.", "Final result: Circuits match uniquely.\nProperty errors were found."),
        edit("match.out", class.trim(), &class_mm),
    ] {
        let r = parse_report(CELL, &t).unwrap();
        assert_eq!(r.failures().len(), 1, "{:?}", r.failures());
        assert!(!r.matched());
    }
}

#[test]
fn garbled_report_is_an_error() {
    let good = case("match.out");
    let summary = format!("{:<43}|{:<43}", format!("Circuit 1: {CELL}"), format!("Circuit 2: {CELL}"));
    let devices = count_line("Number of devices:", 6, 6);
    for (what, t) in [
        ("empty", String::new()),
        ("no final result", good.replace("Final result: Circuits match uniquely.", "")),
        ("empty final result", good.replace("Final result: Circuits match uniquely.\n.", "Final result: \n.")),
        ("cut before the final result", good[..good.find("Final result").unwrap()].to_string()),
        ("cut in the summary", good[..good.find("Number of nets").unwrap()].to_string() + "Final result: Circuits match uniquely.\n"),
        ("no summary", good.replace("Subcircuit summary:", "")),
        ("summary of another cell", good.replacen(&summary, &summary.replacen(CELL, "other_cell", 1), 1)),
        ("summary without circuit names", good.replacen(&summary, &summary.replace("Circuit 2:", "Circuit:"), 1)),
        ("no device count", good.replace(&devices, "")),
        ("no net count", good.replace(count_line("Number of nets:", 5, 5).trim(), "")),
        ("count not a number", good.replace(&devices, &devices.replacen("6", "6x", 1))),
        ("text after a count", good.replace(&devices, &devices.replacen("6", "6 of 7", 1))),
        ("one side of a count", good.replace(&devices, "Number of devices: 6")),
        ("no comparison line", good.replace(MATCH_TOP, "")),
    ] {
        assert!(parse_report(CELL, &t).is_err(), "{what}");
        let e = parse_report(CELL, &t).unwrap_err();
        assert!(e.starts_with("LVS eclat_lvs_cell:"), "{what}: {e}");
    }
    // The same report read for another cell is an error.
    assert!(parse_report("other_cell", &good).unwrap_err().contains("not other_cell"));
}

/// A report of `cell`: match.out (or another case) with the cell renamed.
fn report_of(cell: &str, name: &str) -> Result<LvsReport, String> {
    parse_report(cell, &case(name).replace(CELL, cell))
}

fn names(n: &[&str]) -> Vec<String> {
    n.iter().map(|s| s.to_string()).collect()
}

#[test]
fn cells_verdict_passes_when_every_cell_matches() {
    let cells = names(&["a", "b", "c"]);
    let all: Vec<_> = cells.iter().map(|c| (c.clone(), report_of(c, "match.out"))).collect();
    cells_verdict(&cells, &all).unwrap();
}

/// One failing cell among passing ones fails the kind, in any position, and
/// the error names that cell and no other; two failing cells are both named.
#[test]
fn cells_verdict_names_each_failing_cell() {
    let cells = names(&["a", "b", "c"]);
    for bad in 0..3 {
        let outcomes: Vec<_> = cells
            .iter()
            .enumerate()
            .map(|(i, c)| (c.clone(), report_of(c, if i == bad { "device_fewer.out" } else { "match.out" })))
            .collect();
        let e = cells_verdict(&cells, &outcomes).unwrap_err();
        assert!(e.starts_with("LVS failed for 1 of 3 cells"), "{e}");
        for (i, c) in cells.iter().enumerate() {
            assert_eq!(e.contains(&format!("LVS {c} ")), i == bad, "bad {bad}: {e}");
        }
    }
    let outcomes = vec![
        ("a".to_string(), report_of("a", "net_more.out")),
        ("b".to_string(), report_of("b", "match.out")),
        ("c".to_string(), report_of("c", "property_error.out")),
    ];
    let e = cells_verdict(&cells, &outcomes).unwrap_err();
    assert!(e.starts_with("LVS failed for 2 of 3 cells") && e.contains("LVS a failed") && e.contains("LVS c failed"), "{e}");
    assert!(!e.contains("LVS b"), "{e}");
}

/// A cell without a report (its extraction or netgen failed), with no
/// outcome, with two, a report of another cell, an outcome for a cell not in
/// the kind, or no cells at all: each fails.
#[test]
fn cells_verdict_fails_on_missing_or_stray_outcomes() {
    let cells = names(&["a", "b"]);
    let ok = |c: &str| (c.to_string(), report_of(c, "match.out"));
    let e = cells_verdict(&cells, &[ok("a"), ("b".into(), Err("extract b: magic exited with code 1".into()))]).unwrap_err();
    assert!(e.contains("extract b: magic") && e.contains("1 of 2"), "{e}");
    let e = cells_verdict(&cells, &[ok("a")]).unwrap_err();
    assert!(e.contains("LVS b: no result"), "{e}");
    let e = cells_verdict(&cells, &[ok("a"), ok("b"), ok("b")]).unwrap_err();
    assert!(e.contains("LVS b: 2 results"), "{e}");
    let e = cells_verdict(&cells, &[ok("a"), ("b".into(), report_of("a", "match.out"))]).unwrap_err();
    assert!(e.contains("LVS b: the report is of a"), "{e}");
    let e = cells_verdict(&cells, &[ok("a"), ok("b"), ok("z")]).unwrap_err();
    assert!(e.contains("LVS z: a result for a cell not in the kind"), "{e}");
    assert!(cells_verdict(&[], &[]).is_err());
    assert!(cells_verdict(&[], &[ok("a")]).is_err());
}

/// A report of a cell with a subcircuit compared first: the counts and the
/// comparison read are the top cell's (the last summary), not the subcircuit's.
#[test]
fn top_cell_summary_is_the_last() {
    let good = case("match.out");
    let sub = format!(
        "\nSubcircuit summary:\n{:<43}|{:<43}\n{}|{}\n{:<43}|{:<43}\n{:<43}|{:<43}\n{}\nNetlists match uniquely.\n",
        "Circuit 1: eclat_sub",
        "Circuit 2: eclat_sub",
        "-".repeat(43),
        "-".repeat(43),
        "Number of devices: 2",
        "Number of devices: 2",
        "Number of nets: 4",
        "Number of nets: 4",
        "-".repeat(87)
    );
    let i = good.find("\nSubcircuit summary:").unwrap();
    let t = format!("{}{sub}{}", &good[..i], &good[i..]);
    assert_eq!(t.matches("Subcircuit summary:").count(), 2);
    let r = parse_report(CELL, &t).unwrap();
    assert_eq!((r.layout, r.kit), (Counts { devices: 6, nets: 5 }, Counts { devices: 6, nets: 5 }));
    assert!(r.matched(), "{:?}", r.failures());
}
