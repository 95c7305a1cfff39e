//! Unit tests of src/spec.rs.

use super::*;

#[test]
fn embedded_spec_parses() {
    let s = Spec::default_spec();
    assert_eq!(s.corner.name, "tt_025C_1v80");
    assert_eq!(s.sample.cells.len(), 3);
}

#[test]
fn wrong_kit_name_fails_clearly() {
    let text = DEFAULT_SPEC.replace("pdk = \"sky130A\"", "pdk = \"nokit\"");
    let s = Spec::parse(&text).unwrap();
    let e = s.kit_root().unwrap_err().to_string();
    assert!(e.contains("nokit") && e.contains("not found"), "{e}");
}

#[test]
fn wider_bound_over_twice_fails() {
    let text = DEFAULT_SPEC.replace(
        "wider = []",
        "wider = [{ limit = \"timed_path\", class = \"x\", value = 0.2001, reason = \"m\" }]",
    );
    assert!(Spec::parse(&text).is_err());
    let text = DEFAULT_SPEC.replace(
        "wider = []",
        "wider = [{ limit = \"timed_path\", class = \"x\", value = 0.2, reason = \"m\" }]",
    );
    assert!(Spec::parse(&text).is_ok());
}
