//! Unit tests of src/run/path_stage.rs.

use super::*;
use std::path::PathBuf;

/// Writes the spine's SDC and SPEF from the default spec into the test's own
/// folder runs/test_written_spec/`tag` (tests run in parallel: a shared folder
/// would let one test read a file another is writing).
fn written(tag: &str) -> (Spec, PathBuf, PathBuf) {
    let spec = Spec::default_spec();
    let lef = spec.kit_file(&spec.rc_corners[0].tech_lef).expect("PDK_ROOT and the kit's technology LEF");
    let tech = crate::formats::lef::read_tech_lef(&std::fs::read_to_string(lef).unwrap()).unwrap();
    let path = SpinePath::from_spec(&spec, &tech, 0).unwrap();
    let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("runs/test_written_spec").join(tag);
    std::fs::create_dir_all(&dir).unwrap();
    let (sdc, spef) = (dir.join("spine.sdc"), dir.join("spine.spef"));
    std::fs::write(&sdc, crate::formats::sdc::write_sdc(&path, &spec.sdc, &spec.derates)).unwrap();
    std::fs::write(&spef, crate::formats::spef::write_spef(&path)).unwrap();
    (spec, sdc, spef)
}

/// [`written`] with the spec's derates set to `early` and `late`.
fn written_with_derates(tag: &str, early: f64, late: f64) -> (Spec, PathBuf, PathBuf) {
    let (mut spec, sdc, spef) = written(tag);
    spec.derates.early = early;
    spec.derates.late = late;
    let lef = spec.kit_file(&spec.rc_corners[0].tech_lef).unwrap();
    let tech = crate::formats::lef::read_tech_lef(&std::fs::read_to_string(lef).unwrap()).unwrap();
    let path = SpinePath::from_spec(&spec, &tech, 0).unwrap();
    std::fs::write(&sdc, crate::formats::sdc::write_sdc(&path, &spec.sdc, &spec.derates)).unwrap();
    (spec, sdc, spef)
}

#[test]
fn unequal_derates_are_checked_on_their_own_side() {
    // Early 0.95 and late 1.05 written and read back: they equal the spec.
    let (spec, sdc, spef) = written_with_derates("unequal_derates_a", 0.95, 1.05);
    let text = std::fs::read_to_string(&sdc).unwrap();
    assert!(text.contains("set_timing_derate -early -cell_delay 0.95") && text.contains("set_timing_derate -late -net_delay 1.05"), "{text}");
    check_written_against_spec(&spec, 0, &sdc, &spef).unwrap();
    // The same file against a spec with the two swapped: both sides differ.
    let mut swapped = spec.clone();
    (swapped.derates.early, swapped.derates.late) = (1.05, 0.95);
    let e = check_written_against_spec(&swapped, 0, &sdc, &spef).unwrap_err();
    assert!(e.contains("derate early: 0.95, spec 1.05") && e.contains("derate late: 1.05, spec 0.95"), "{e}");
    // The other way round (early above late) passes against its own spec.
    let (spec, sdc, spef) = written_with_derates("unequal_derates_b", 1.05, 0.95);
    check_written_against_spec(&spec, 0, &sdc, &spef).unwrap();
}

#[test]
fn written_sdc_spef_equal_the_spec() {
    let (spec, sdc, spef) = written("written_sdc_spef_equal_the_spec");
    check_written_against_spec(&spec, 0, &sdc, &spef).unwrap();
}

#[test]
fn a_spec_value_changed_fails_each_kind() {
    let (spec, sdc, spef) = written("a_spec_value_changed_fails_each_kind");
    let base = spec.clone();
    let mut cases: Vec<(&str, Spec)> = Vec::new();
    let mut s = base.clone();
    s.sdc.clock_period_ns *= 1.0001;
    cases.push(("period", s));
    let mut s = base.clone();
    s.sdc.input_transition_ns *= 0.9999;
    cases.push(("input transition", s));
    let mut s = base.clone();
    s.sdc.output_load_pf *= 1.0001;
    cases.push(("load", s));
    let mut s = base.clone();
    s.derates.early = 0.99;
    cases.push(("early derate", s));
    let mut s = base.clone();
    s.derates.late = 1.01;
    cases.push(("late derate", s));
    let mut s = base.clone();
    s.path.ports.case.insert("b2".into(), 0);
    cases.push(("case value", s));
    let mut s = base.clone();
    s.sdc.input_delay_max_ns *= 1.0001;
    cases.push(("max input delay", s));
    let mut s = base.clone();
    s.sdc.input_delay_min_ns *= 0.9999;
    cases.push(("min input delay", s));
    let mut s = base.clone();
    s.rc_corners[0].rc = "max".into();
    cases.push(("rc corner", s));
    let mut s = base.clone();
    s.rc_corners[0].corner = "nokit_corner".into();
    cases.push(("pvt corner of the pair", s));
    for (what, s) in cases {
        assert!(check_written_against_spec(&s, 0, &sdc, &spef).is_err(), "{what} changed but passed");
    }
}

#[test]
fn missing_or_garbled_written_file_fails() {
    let (spec, sdc, spef) = written("missing_or_garbled_written_file_fails");
    let dir = sdc.parent().unwrap();
    assert!(check_written_against_spec(&spec, 0, &dir.join("none.sdc"), &spef).is_err());
    let text = std::fs::read_to_string(&sdc).unwrap();
    let cut = dir.join("cut.sdc");
    std::fs::write(&cut, text.lines().filter(|l| !l.contains("-late")).collect::<Vec<_>>().join("\n")).unwrap();
    assert!(check_written_against_spec(&spec, 0, &cut, &spef).is_err());
    let g = dir.join("garbled.spef");
    std::fs::write(&g, std::fs::read_to_string(&spef).unwrap().replace("*DESIGN_FLOW", "*DESIGN_FLOX")).unwrap();
    assert!(check_written_against_spec(&spec, 0, &sdc, &g).is_err());
}
