//! Unit tests of src/tools/liberty_read.rs.

use super::*;

#[test]
fn bad_lines_found() {
    assert_eq!(bad_lines("ok\nWarning 1: x\nERROR: y\nerror z\nfine").len(), 3);
    assert!(bad_lines("ECLAT_LIB_CELLS 3\n").is_empty());
}

#[test]
fn a_readers_hint_survives_the_cut_whatever_the_paths() {
    use crate::tools::hint::tests::{check_every_cut, garbage, path_of, LENGTHS};
    for (tool, missing) in [
        ("sta", "no line of the script it ran (no 'ECLAT_LIB_CELLS' line) and no OpenSTA message"),
        ("yosys", "no Yosys banner ('Yosys Open SYnthesis Suite')"),
    ] {
        for n in LENGTHS {
            let exe = path_of(n, &format!("fake-{tool}"));
            let e = hint::not_own(tool, &exe, &garbage(), missing);
            let m = reading_error(tool, Path::new(&path_of(n, "x.lib")), &e);
            assert!(m.starts_with(&format!("{tool} reading /tmp/folder-0")), "{m}");
            check_every_cut(&m, tool, &exe, &format!("printed {missing}"), ". It printed: garbage 0 yyy", &path_of(n, "run"));
        }
    }
}
