//! Unit tests of src/tools/sta/runner.rs.

use super::*;

#[test]
fn words() {
    assert_eq!(tcl_word("ff_capture/D").unwrap(), "{ff_capture/D}");
    assert!(tcl_word("").is_err());
    assert!(tcl_word("a}b").is_err());
    assert!(tcl_word("a[b]").is_err());
    assert!(tcl_path(Path::new("/nonexistent/file.lib")).is_err());
}
