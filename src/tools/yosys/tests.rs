//! Unit tests of src/tools/yosys.rs.

use super::*;

#[test]
fn liberty_cells_read() {
    let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/yosys/eclat_test.lib");
    let t = std::fs::read_to_string(p).unwrap();
    let c = liberty_cells(&t).unwrap();
    let want: BTreeSet<String> = [
        "sky130_fd_sc_hd__a2bb2o_1",
        "sky130_fd_sc_hd__clkbuf_4",
        "sky130_fd_sc_hd__dfxtp_1",
    ]
    .iter()
    .map(|s| s.to_string())
    .collect();
    assert_eq!(c, want);
    assert!(liberty_cells(&t[..t.trim_end().len() - 1]).is_err());
    assert!(liberty_cells(&t[..t.len() / 2]).is_err());
    assert!(liberty_cells("library (x) { }").is_err());
}

const NET: &str = "/* Generated */\nmodule top(a, q);\n  input a;\n  wire a;\n  output q;\n  \\$_NOT_ _1_ (\n    .A(a),\n    .Y(q)\n  );\n  cellx u1 (\n    .A(a)\n  );\n  assign q = a;\nendmodule\n";

#[test]
fn netlist_instances_read() {
    let i = netlist_instances(NET, "top").unwrap();
    assert_eq!(
        i,
        vec![
            ("\\$_NOT_".to_string(), "_1_".to_string()),
            ("cellx".to_string(), "u1".to_string())
        ]
    );
    assert!(netlist_instances(NET, "other").is_err());
    let two = format!("{NET}module b(); endmodule\n");
    assert!(netlist_instances(&two, "top").is_err());
    assert!(netlist_instances("/* cut", "top").is_err());
    assert!(
        netlist_instances("module top(a);\ninput a;\nendmodule\n", "top")
            .unwrap()
            .is_empty()
    );
}

#[test]
fn yosys_log_checked() {
    let ok = "1. Executing ABC pass\nABC: Warning: The network is combinational.\nEnd of script. Logfile hash\n";
    assert_eq!(check_yosys_log(ok).unwrap().len(), 1);
    assert!(check_yosys_log("Warning: Replacing memory\nEnd of script.\n").is_err());
    assert!(check_yosys_log("ERROR: ABC script did not complete successfully\n").is_err());
    assert!(check_yosys_log("1. Executing X\n").is_err());
    // The ABC cache fallback warning passes only when ABC then maps nothing.
    let fb = "5. Executing ABC pass\nWarning: ABC: Merged scl conversion failed, using liberty format\n";
    let nothing = format!(
        "{fb}Don't call ABC as there is nothing to map.\n6. Executing OPT_CLEAN\nEnd of script.\n"
    );
    // It is kept with ABC's own warnings, for the report.
    let kept = check_yosys_log(&nothing).unwrap();
    assert_eq!(kept, vec!["Warning: ABC: Merged scl conversion failed, using liberty format".to_string()]);
    let mapped = format!(
        "{fb}ABC: + read_lib\n6. Executing OPT_CLEAN\nDon't call ABC as there is nothing to map.\nEnd of script.\n"
    );
    assert!(check_yosys_log(&mapped).is_err());
}

#[test]
fn a_maps_hint_survives_the_cut_whatever_the_paths() {
    use crate::tools::hint::tests::{check_every_cut, garbage, path_of, LENGTHS};
    let missing = "no Yosys banner ('Yosys Open SYnthesis Suite')";
    for n in LENGTHS {
        let exe = path_of(n, "fake-yosys");
        let e = crate::tools::hint::not_own("yosys", &exe, &garbage(), missing);
        let m = map_context(Path::new(&path_of(n, "design.v")), Path::new(&path_of(n, "map.log")), &e);
        assert!(m.starts_with("yosys map /tmp/folder-0"), "{m}");
        check_every_cut(&m, "yosys", &exe, &format!("printed {missing}"), ". It printed: garbage 0 yyy", &path_of(n, "run"));
    }
}
