//! Unit tests of src/tools/liberty_read.rs.

use super::*;

#[test]
fn bad_lines_found() {
    assert_eq!(bad_lines("ok\nWarning 1: x\nERROR: y\nerror z\nfine").len(), 3);
    assert!(bad_lines("ECLAT_LIB_CELLS 3\n").is_empty());
}
