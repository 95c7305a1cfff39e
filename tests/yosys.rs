//! Yosys mapping-check runs on tests/cases/yosys and on the design written from
//! a library's cells (src/tools/yosys/design.rs) with the test Liberty
//! (eclat_test.lib, three cells, made-up tables), with libraries cut from it or
//! written by Eclat's writer, and with the kit Liberty read in place under
//! $PDK_ROOT; and the run's mapping stage over several libraries. These tests
//! run yosys; a missing yosys or kit fails.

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

/// The design the run maps onto the test Liberty, written into `dir`.
fn small_cells(dir: &Path) -> PathBuf {
    let lib = eclat::formats::liberty::read_file(&case("eclat_test.lib")).unwrap();
    let p = dir.join("small_cells.v");
    std::fs::write(&p, yosys::design::map_design(&lib).unwrap().verilog).unwrap();
    p
}

/// eclat_test.lib with the cells `drop` cut out, written into `dir` as `name`.
fn test_lib_without(dir: &Path, name: &str, drop: &[&str]) -> PathBuf {
    let mut lib = std::fs::read_to_string(case("eclat_test.lib")).unwrap();
    for c in drop {
        let a = lib.find(&format!("    cell (\"sky130_fd_sc_hd__{c}\")")).unwrap();
        let len = lib[a + 1..].find("\n    cell (").map(|n| n + 1).unwrap_or_else(|| lib.trim_end().len() - 1 - a);
        lib.replace_range(a..a + len, "");
    }
    let p = dir.join(name);
    std::fs::write(&p, lib).unwrap();
    p
}

fn kit_lib() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set: the kit test cannot run");
    Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

#[test]
fn small_cells_maps_to_test_library() {
    let d = run_dir("cells_ok");
    let r = yosys::map_check(&case("eclat_test.lib"), &small_cells(&d), "small_cells", &d.join("run")).unwrap();
    // Seven registers: the five inputs and two outputs of the cells instantiated.
    assert_eq!(r.cells.get("sky130_fd_sc_hd__dfxtp_1"), Some(&7));
    assert_eq!(r.cells.get("sky130_fd_sc_hd__a2bb2o_1"), Some(&1));
    assert_eq!(r.cells.get("sky130_fd_sc_hd__clkbuf_4"), Some(&1));
    assert_eq!(r.cells.len(), 3);
    let r2 = yosys::map_library(&case("eclat_test.lib"), &d.join("lib")).unwrap();
    assert_eq!(r2.cells, r.cells);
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
    // The design written for the three cells does not map onto a library
    // without a2bb2o_1.
    let d = run_dir("no_a2bb2o");
    let p = test_lib_without(&d, "no_a2bb2o.lib", &["a2bb2o_1"]);
    let e = yosys::map_check(&p, &small_cells(&d), "small_cells", &d.join("run")).unwrap_err();
    assert!(e.contains("sky130_fd_sc_hd__a2bb2o_1"), "{e}");
}

#[test]
fn truncated_library_fails() {
    let d = run_dir("truncated");
    let lib = std::fs::read_to_string(case("eclat_test.lib")).unwrap();
    let p = d.join("cut.lib");
    std::fs::write(&p, &lib[..lib.len() * 2 / 3]).unwrap();
    assert!(yosys::map_check(&p, &small_cells(&d), "small_cells", &d.join("run")).is_err());
    assert!(yosys::map_library(&p, &d.join("lib_run")).is_err());
    // Cut just before the last closing brace: still fails.
    let p2 = d.join("cut2.lib");
    std::fs::write(&p2, &lib[..lib.trim_end().len() - 1]).unwrap();
    assert!(yosys::map_check(&p2, &small_cells(&d), "small_cells", &d.join("run2")).is_err());
    assert!(yosys::map_library(&p2, &d.join("lib_run2")).is_err());
    assert!(yosys::map_check(&d.join("missing.lib"), &small_cells(&d), "small_cells", &d.join("run3")).is_err());
    assert!(yosys::map_library(&d.join("missing.lib"), &d.join("lib_run3")).is_err());
}

/// Three libraries as a run writes them: Eclat's published sample (three
/// cells, written by Eclat's writer from a run), the test Liberty cut to a
/// flop and one combinational cell (the cells of the CI run's plain library),
/// and the writer's test library (and2, inv, dff) written here.
fn three_libraries(d: &Path) -> Vec<(String, PathBuf)> {
    let sample = Path::new(env!("CARGO_MANIFEST_DIR")).join("samples/eclat_hd_extracted_tt_025C_1v80.lib");
    let two = test_lib_without(d, "two_cells.lib", &["clkbuf_4"]);
    let writer = d.join("writer.lib");
    let m = eclat::formats::liberty::test_data::model(eclat::formats::liberty::test_data::header_ns_pf());
    eclat::formats::liberty::write_file(&m, &writer).unwrap();
    vec![
        ("eclat_hd_extracted_tt_025C_1v80".into(), sample),
        ("two_cells".into(), two),
        (m.name.clone(), writer),
    ]
}

#[test]
fn the_stage_maps_every_library() {
    let d = run_dir("stage_all");
    let libs = three_libraries(&d);
    let mut res = eclat::results::RunResult::default();
    eclat::run::yosys_stage(&libs, &d.join("out"), &mut res).unwrap();
    let lines: Vec<&String> = res.checks.iter().filter(|l| l.starts_with("Yosys maps")).collect();
    assert_eq!(lines.len(), 3, "{lines:?}");
    for ((name, _), line) in libs.iter().zip(&lines) {
        assert!(line.contains(&format!(" with {name} to library cells only")), "{line}");
        assert!(d.join("out/yosys_map").join(name).join("mapped.v").is_file(), "{name}");
    }
    // Each library's own cells, flops by dfflibmap: the plain library's pair
    // (dfxtp_1, a2bb2o_1) and the writer's (dff, and2, inv).
    assert!(lines[1].contains("\"sky130_fd_sc_hd__a2bb2o_1\": 1, \"sky130_fd_sc_hd__dfxtp_1\": 5}"), "{}", lines[1]);
    for c in ["eclat_test_and2", "eclat_test_inv", "eclat_test_dff"] {
        assert!(lines[2].contains(c), "{}", lines[2]);
    }
    let warned: Vec<&String> = res.abc_warnings.as_ref().unwrap().iter().map(|(n, _)| n).collect();
    assert_eq!(warned, libs.iter().map(|(n, _)| n).collect::<Vec<_>>());
    // No library to map: an error, not a pass.
    assert!(eclat::run::yosys_stage(&[], &d.join("none"), &mut res).is_err());
}

#[test]
fn a_garbled_library_fails_the_stage_by_name() {
    for (k, how) in ["cut", "function", "flop"].into_iter().enumerate() {
        let d = run_dir(&format!("stage_garbled_{how}"));
        let mut libs = three_libraries(&d);
        let bad = &libs[k].1;
        let text = std::fs::read_to_string(bad).unwrap();
        let garbled = match how {
            // The file cut short.
            "cut" => text[..text.len() / 2].to_string(),
            // The combinational cell's function broken.
            "function" => text.replacen("(B1&B2) | (!A1_N&!A2_N)", "(B1&B2) | (!A1_N&!A2_N", 1),
            // The flop's ff group clocked by a pin the cell lacks.
            _ => text.replacen("clocked_on : \"CLK\"", "clocked_on : \"NOCLK\"", 1),
        };
        assert_ne!(garbled, text, "{how}: nothing garbled");
        let p = d.join(format!("garbled_{how}.lib"));
        std::fs::write(&p, garbled).unwrap();
        libs[k].1 = p;
        let mut res = eclat::results::RunResult::default();
        let e = eclat::run::yosys_stage(&libs, &d.join("out"), &mut res).unwrap_err();
        let (bad_name, _) = &libs[k];
        assert!(e.contains("failed for 1 of 3 libraries") && e.contains(&format!("{bad_name}: ")), "{how}: {e}");
        let lines: Vec<&String> = res.checks.iter().filter(|l| l.starts_with("Yosys maps")).collect();
        assert_eq!(lines.len(), 2, "{how}: {lines:?}");
        for (n, (name, _)) in libs.iter().enumerate() {
            let passed = lines.iter().any(|l| l.contains(&format!(" with {name} to library cells only")));
            assert_eq!(passed, n != k, "{how}: {name}");
        }
    }
}
