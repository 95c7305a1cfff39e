//! Unit tests of src/template.rs.

use super::*;

#[test]
fn fills_and_rejects() {
    let mut f = BTreeMap::new();
    f.insert("A", "1".to_string());
    assert_eq!(fill("t", "x {{A}} y {{ A }}", &f).unwrap(), "x 1 y 1");
    assert!(fill("t", "x {{B}}", &f).is_err());
    assert!(fill("t", "x", &f).is_err());
    assert!(fill("t", "x {{A", &f).is_err());
}
