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

#[test]
fn a_scripts_hint_survives_the_cut_whatever_the_paths() {
    use crate::tools::hint::tests::{check_every_cut, garbage, path_of, LENGTHS};
    let missing = "no line of the script it ran (no 'ECLAT' marker line) and no OpenSTA message";
    for n in LENGTHS {
        let exe = path_of(n, "fake-sta");
        let e = crate::tools::hint::not_own("sta", &exe, &garbage(), missing);
        let m = in_context("time_path", Path::new(&path_of(n, "time_path.log")), &e);
        assert!(m.starts_with("sta time_path (/tmp/folder-0"), "{m}");
        check_every_cut(&m, "sta", &exe, &format!("printed {missing}"), ". It printed: garbage 0 yyy", &path_of(n, "run"));
    }
}
