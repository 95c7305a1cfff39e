//! Unit tests of src/tools/liberty_read.rs.

use super::*;

fn kit_liberty() -> std::path::PathBuf {
    let spec = crate::spec::Spec::default_spec();
    spec.kit_file(&spec.corner.liberty)
        .unwrap_or_else(|e| panic!("the kit Liberty is needed for this test and was not found: {e:?} (set PDK_ROOT)"))
}

/// The kit's own Liberty, which OpenSTA and Yosys read cleanly (see
/// the tool-facts note), passes both checks with its 428 cells.
#[test]
fn kit_liberty_passes_both_checks() {
    let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("runs").join("liberty_tests").join("kit_tools");
    let kit = kit_liberty();
    assert_eq!(sta_reads(&kit, "sky130_fd_sc_hd__tt_025C_1v80", &dir).unwrap_or_else(|e| panic!("{e}")), 428);
    assert_eq!(yosys_reads(&kit, &dir).unwrap_or_else(|e| panic!("{e}")), 428);
}

#[test]
fn bad_lines_found() {
    assert_eq!(bad_lines("ok\nWarning 1: x\nERROR: y\nerror z\nfine").len(), 3);
    assert!(bad_lines("ECLAT_LIB_CELLS 3\n").is_empty());
}
