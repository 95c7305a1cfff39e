//! Unit tests of src/tools/netgen.rs.

use super::*;

const GOOD: &str = "Netlists match uniquely.\n\nSubcircuit pins:\nCell pin lists are equivalent.\n\nFinal result: Circuits match uniquely.\n.\n";

#[test]
fn report_unique_match_passes() {
    let r = parse_report("c", GOOD).unwrap();
    assert!(r.matched, "{r:?}");
    assert!(r.verdict().is_ok());
}

#[test]
fn report_property_errors_fail() {
    let t = "Netlists match uniquely with property errors.\nfet:5 vs. fet:5:\n w circuit1: 0.4243   circuit2: 0.42   (delta=1.02%, cutoff=1%)\n\nFinal result: Circuits match uniquely.\nProperty errors were found.\n\nThe following cells had property errors:\n c\n";
    let r = parse_report("c", t).unwrap();
    assert!(!r.matched);
    let e = r.verdict().unwrap_err();
    assert!(e.contains("Property errors") && e.contains("delta=1.02%") && e.contains("LVS c"), "{e}");
}

#[test]
fn report_mismatches_fail() {
    for t in [
        "Number of devices: 23 **Mismatch** |Number of devices: 24 **Mismatch**\nNetlists do not match.\nFinal result: Top level cell failed pin matching.\n",
        "Netlists do not match.\nFinal result: Netlists do not match.\nPort matching may fail to disambiguate symmetries.\n",
        "Netlists match uniquely.\nFinal result: Circuits match uniquely with port errors.\n",
        "Netlists match with 2 symmetries.\nFinal result: Circuits match with 2 symmetries.\n",
    ] {
        let r = parse_report("c", t).unwrap();
        assert!(!r.matched, "{t}");
    }
}

#[test]
fn garbled_report_is_an_error() {
    assert!(parse_report("c", "").is_err());
    assert!(parse_report("c", "Netlists match uniquely.\n").is_err());
    assert!(parse_report("c", "Netlists match uniquely.\nFinal result: \n.\n").is_err());
    // A final result without the top cell's comparison line does not pass.
    assert!(!parse_report("c", "Final result: Circuits match uniquely.\n").unwrap().matched);
}
