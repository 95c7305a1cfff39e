//! Yosys mapping-check runs on tests/cases/yosys and templates/yosys/small_cells.v
//! with the test Liberty
//! (eclat_test.lib, three cells, made-up tables) and with the kit Liberty read in
//! place under $PDK_ROOT. These tests run yosys; a missing yosys or kit fails.

use eclat::tools::yosys;
use std::path::{Path, PathBuf};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/yosys")
        .join(name)
}

fn run_dir(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("runs/test/yosys")
        .join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// The mapping design the run uses, in the template folder.
fn small_cells() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("templates").join(yosys::MAP_DESIGN)
}

fn kit_lib() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set: the kit test cannot run");
    Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

#[test]
fn small_cells_maps_to_test_library() {
    let r = yosys::map_check(
        &case("eclat_test.lib"),
        &small_cells(),
        "small_cells",
        &run_dir("cells_ok"),
    )
    .unwrap();
    assert_eq!(r.cells.get("sky130_fd_sc_hd__dfxtp_1"), Some(&5));
    assert_eq!(r.cells.get("sky130_fd_sc_hd__a2bb2o_1"), Some(&1));
    assert_eq!(r.cells.get("sky130_fd_sc_hd__clkbuf_4"), Some(&1));
    assert_eq!(r.cells.len(), 3);
}

#[test]
fn small_maps_to_kit_library() {
    let r = yosys::map_check(
        &kit_lib(),
        &case("small.v"),
        "small_logic",
        &run_dir("small_kit"),
    )
    .unwrap();
    assert_eq!(r.cells.get("sky130_fd_sc_hd__dfxtp_1"), Some(&5));
    assert!(r.cells.len() >= 2, "{:?}", r.cells);
}

#[test]
fn written_logic_does_not_map_to_three_cells() {
    // ABC refuses a library of fewer than three combinational cell classes.
    let e = yosys::map_check(
        &case("eclat_test.lib"),
        &case("small.v"),
        "small_logic",
        &run_dir("small_test"),
    )
    .unwrap_err();
    assert!(e.contains("ERROR") || e.contains("Warning"), "{e}");
    assert!(
        yosys::map_check(
            &case("eclat_test.lib"),
            &case("small_xor.v"),
            "small_xor",
            &run_dir("xor_test")
        )
        .is_err()
    );
}

#[test]
fn library_without_a2bb2o_fails() {
    let d = run_dir("no_a2bb2o");
    let lib = std::fs::read_to_string(case("eclat_test.lib")).unwrap();
    let a = lib
        .find("    cell (\"sky130_fd_sc_hd__a2bb2o_1\")")
        .unwrap();
    let b = lib.find("    cell (\"sky130_fd_sc_hd__dfxtp_1\")").unwrap();
    let cut = format!("{}{}", &lib[..a], &lib[b..]);
    let p = d.join("no_a2bb2o.lib");
    std::fs::write(&p, cut).unwrap();
    assert!(yosys::map_check(&p, &small_cells(), "small_cells", &d.join("run")).is_err());
}

#[test]
fn truncated_library_fails() {
    let d = run_dir("truncated");
    let lib = std::fs::read_to_string(case("eclat_test.lib")).unwrap();
    let p = d.join("cut.lib");
    std::fs::write(&p, &lib[..lib.len() * 2 / 3]).unwrap();
    assert!(yosys::map_check(&p, &small_cells(), "small_cells", &d.join("run")).is_err());
    // Cut just before the last closing brace: still fails.
    let p2 = d.join("cut2.lib");
    std::fs::write(&p2, &lib[..lib.trim_end().len() - 1]).unwrap();
    assert!(yosys::map_check(&p2, &small_cells(), "small_cells", &d.join("run2")).is_err());
    assert!(
        yosys::map_check(
            &d.join("missing.lib"),
            &small_cells(),
            "small_cells",
            &d.join("run3")
        )
        .is_err()
    );
}
