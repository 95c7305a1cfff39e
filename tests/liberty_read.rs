//! Runs of OpenSTA (`sta`) and Yosys reading Liberty files: the made-up test
//! library of src/formats/liberty/test_data.rs as Eclat writes it (moved here
//! from src/formats/liberty/writer/tests.rs) and the kit's own Liberty read in
//! place under $PDK_ROOT (moved here from src/tools/liberty_read/tests.rs),
//! and the test library with driver waveforms (normalized_driver_waveform
//! groups and the pins' driver_waveform_rise / driver_waveform_fall).
//! Files are written under runs/tests/liberty_read/. A missing tool or kit
//! file fails.

mod common;

use eclat::formats::liberty::test_data::{header_ns_pf, header_ps_ff, model, model_with_waveforms};
use eclat::formats::liberty::writer::num;
use eclat::formats::liberty::{write, write_file};
use eclat::tools::liberty_read::{sta_reads, yosys_reads};
use std::path::PathBuf;

/// runs/tests/liberty_read/`name`, emptied first.
fn run_dir(name: &str) -> PathBuf {
    common::run_dir(&format!("liberty_read/{name}"))
}

fn kit_liberty() -> std::path::PathBuf {
    let spec = eclat::spec::Spec::default_spec();
    spec.kit_file(&spec.corner.liberty)
        .unwrap_or_else(|e| panic!("the kit Liberty is needed for this test and was not found: {e:?} (set PDK_ROOT)"))
}

/// The kit's own Liberty, which OpenSTA and Yosys read cleanly (see
/// the tool-facts note), passes both checks with its 428 cells.
#[test]
fn kit_liberty_passes_both_checks() {
    let dir = run_dir("kit_tools");
    let kit = kit_liberty();
    assert_eq!(sta_reads(&kit, "sky130_fd_sc_hd__tt_025C_1v80", &dir).unwrap_or_else(|e| panic!("{e}")), 428);
    assert_eq!(yosys_reads(&kit, &dir).unwrap_or_else(|e| panic!("{e}")), 428);
}

#[test]
fn sta_reads_written_library_without_warning() {
    let m = model(header_ns_pf());
    let dir = run_dir("sta_reads");
    let p = dir.join("eclat_test_lib.lib");
    write_file(&m, &p).unwrap();
    let n = sta_reads(&p, &m.name, &dir).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(n, m.cells.len());
    // Other units too.
    let m2 = model(header_ps_ff());
    let p2 = dir.join("eclat_test_lib_ps.lib");
    write_file(&m2, &p2).unwrap();
    assert_eq!(
        sta_reads(&p2, &m2.name, &dir).unwrap_or_else(|e| panic!("{e}")),
        3
    );
}

#[test]
fn sta_check_fails_on_garbled_or_missing_library() {
    let m = model(header_ns_pf());
    let dir = run_dir("sta_garbled");
    let p = dir.join("garbled.lib");
    // The first cell's area line, as the writer writes it, left open.
    let area = format!("area : {};", num(m.cells[0].area));
    assert!(write(&m).contains(&area), "{area}");
    let text = write(&m).replacen(&area, &area.replace(';', " {"), 1);
    std::fs::write(&p, text).unwrap();
    assert!(sta_reads(&p, &m.name, &dir).is_err());
    assert!(sta_reads(&dir.join("absent.lib"), &m.name, &dir).is_err());
    // The right file under another library name holds no cells: fails on the count.
    let good = dir.join("good.lib");
    write_file(&m, &good).unwrap();
    assert_eq!(sta_reads(&good, &m.name, &dir).unwrap(), 3);
    let e = sta_reads(&good, "nolib", &dir).unwrap_err();
    assert!(e.contains("library 'nolib' not found"), "{e}");
    // A line OpenSTA only warns about (exit code 0, all cells read) fails the check.
    let w = dir.join("warned.lib");
    std::fs::write(
        &w,
        write(&m).replacen(
            "timing_sense : negative_unate;",
            "timing_sense : sideways;",
            1,
        ),
    )
    .unwrap();
    let e = sta_reads(&w, &m.name, &dir).unwrap_err();
    assert!(e.contains("Warning"), "{e}");
}

#[test]
fn yosys_reads_written_library() {
    let m = model(header_ns_pf());
    let dir = run_dir("yosys_reads");
    let p = dir.join("eclat_test_lib.lib");
    write_file(&m, &p).unwrap();
    assert_eq!(
        yosys_reads(&p, &dir).unwrap_or_else(|e| panic!("{e}")),
        3
    );
    // Yosys's reader passes over some garbled lines; a cut-off file it refuses.
    let g = dir.join("cut.lib");
    let text = write(&m);
    std::fs::write(&g, &text[..text.len() - 3]).unwrap();
    assert!(yosys_reads(&g, &dir).is_err());
    assert!(yosys_reads(&dir.join("absent.lib"), &dir).is_err());
}

/// A written library holding driver waveforms (two grid sizes, ns/pF and
/// ps/fF headers) is read by OpenSTA and Yosys with no warning and no error.
#[test]
fn tools_read_written_driver_waveforms_without_warning() {
    let dir = run_dir("driver_waveforms");
    for (tag, h) in [("ns", header_ns_pf()), ("ps", header_ps_ff())] {
        let m = model_with_waveforms(h);
        let p = dir.join(format!("eclat_test_lib_waves_{tag}.lib"));
        write_file(&m, &p).unwrap();
        let text = std::fs::read_to_string(&p).unwrap();
        assert_eq!(text.matches("normalized_driver_waveform (").count(), 3);
        assert_eq!(sta_reads(&p, &m.name, &dir).unwrap_or_else(|e| panic!("{e}")), 3);
        assert_eq!(yosys_reads(&p, &dir).unwrap_or_else(|e| panic!("{e}")), 3);
    }
}

/// OpenSTA reads the groups (it is not passing over them): a group with a
/// row of times too few, or a template with its variables the other way
/// round, fails the check on OpenSTA's warning.
#[test]
fn sta_check_fails_on_garbled_driver_waveform() {
    let m = model_with_waveforms(header_ns_pf());
    let dir = run_dir("driver_waveforms_garbled");
    let text = write(&m);
    let first = m.driver_waveforms[0].times_ns.last().unwrap();
    let last_row = first
        .iter()
        .map(|x| num(*x))
        .collect::<Vec<_>>()
        .join(", ");
    assert!(text.contains(&last_row), "{last_row}");
    let rows = dir.join("rows.lib");
    std::fs::write(&rows, text.replacen(&format!(", \\\n      \"{last_row}\""), "", 1)).unwrap();
    let e = sta_reads(&rows, &m.name, &dir).unwrap_err();
    assert!(e.contains("normalized_driver_waveform has 3 rows but axis has 4"), "{e}");
    let swapped = dir.join("swapped.lib");
    std::fs::write(
        &swapped,
        text.replace(
            "    variable_1 : input_net_transition;\n    variable_2 : normalized_voltage;",
            "    variable_1 : normalized_voltage;\n    variable_2 : input_net_transition;",
        ),
    )
    .unwrap();
    let e = sta_reads(&swapped, &m.name, &dir).unwrap_err();
    assert!(e.contains("variable_1 must be input_net_transition"), "{e}");
}
