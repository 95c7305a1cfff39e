//! Unit tests of src/sim/ngspice.rs.

use super::*;

fn case(name: &str) -> String {
    let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ngspice").join(name);
    std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

#[test]
fn parses_good_results() {
    let r = parse_results(&case("good.res"), "t").unwrap();
    assert_eq!(r.len(), 2);
    assert_eq!(r[0].get("pt", "t").unwrap(), 0.0);
    assert!((r[1].get("tin", "t").unwrap() - 4.5e-10).abs() < 1e-20);
}

#[test]
fn garbled_results_fail() {
    let e = parse_results(&case("garbled.res"), "cellX A->X").unwrap_err();
    assert!(e.contains("cellX A->X") && e.contains("line 2"), "{e}");
}

#[test]
fn failed_measurement_fails_with_point() {
    let r = parse_results(&case("failed_meas.res"), "t").unwrap();
    let e = r[1].get("tout", "a2bb2o_1 A1_N->X side {A2_N=0}").unwrap_err();
    assert!(e.contains("tout failed") && e.contains("pt=1") && e.contains("A1_N->X"), "{e}");
    assert!(r[0].get("tout", "t").is_ok());
    // A key absent from a line is an error even for an optional value.
    assert!(r[0].opt("nokey", "t").is_err());
    assert_eq!(r[1].opt("tout", "t").unwrap(), None);
}

#[test]
fn bad_tokens_fail() {
    assert!(parse_results("RES a=1 a=2", "t").is_err());
    assert!(parse_results("RES a=x", "t").is_err());
    assert!(parse_results("RES a", "t").is_err());
    assert!(parse_results("RES", "t").is_err());
    assert!(parse_results("RES a=nan", "t").is_err());
    assert!(parse_results("RES a=1e-9 b=", "t").is_ok());
}
