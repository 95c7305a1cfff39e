//! Unit tests of src/run/path_stage.rs: the written SDC and SPEF against the
//! spec, which library's comparisons the timed_path gate rows are made from,
//! and which Liberty each timed library name is paired with.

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

// The timed_path gate rows from the comparisons of every timed library: which
// library's arrival reaches the gate.

/// Capture D of the spine.
const D: &str = "ff_capture/D";

/// The name the run gives a comparison library's comparisons.
const RAMP: &str = "eclat extracted, ramp input";

/// ngspice's arrival at D of each path delay and edge, unequal (ns).
fn spice_arrival(delay: &str, edge: Edge) -> f64 {
    match (delay, edge) {
        ("max", Edge::Rise) => 0.81,
        ("max", Edge::Fall) => 0.77,
        ("min", Edge::Rise) => 0.63,
        ("min", Edge::Fall) => 0.59,
        _ => unreachable!(),
    }
}

/// One comparison: OpenSTA's arrival with library `lib` is ngspice's times
/// (1 + `err`).
fn compare(lib: &str, delay: &str, edge: Edge, err: f64) -> PathCompare {
    let spice = spice_arrival(delay, edge);
    PathCompare {
        library: lib.into(),
        path_delay: delay.into(),
        end_edge: edge,
        sta_arrival: spice * (1.0 + err),
        spice_arrival: spice,
        stages: vec![],
        capture_clock: vec![],
    }
}

/// The comparisons of the kit, Eclat's written library and a comparison
/// library, each library within the limit with its own error (kit -3%, Eclat
/// +2%, ramp -5%), but `off`: (library, path delay, edge, error) in its place.
fn compares(off: &[(&str, &str, Edge, f64)]) -> Vec<PathCompare> {
    let mut out = Vec::new();
    for (lib, err) in [(KIT, -0.03), (GATED, 0.02), (RAMP, -0.05)] {
        for (delay, edge) in TIMED {
            let e = off.iter().find(|o| o.0 == lib && o.1 == delay && o.2 == edge).map_or(err, |o| o.3);
            out.push(compare(lib, delay, edge, e));
        }
    }
    out
}

/// The items of the rows that miss.
fn missing(rows: &[gate::GateRow]) -> Vec<String> {
    rows.iter().filter(|r| !r.pass).map(|r| r.item.clone()).collect()
}

#[test]
fn only_eclat_off_on_one_item_misses_that_row_alone() {
    // Eclat's arrival 12% above or below ngspice's on one item in turn, every
    // other arrival of every library within 10%: that row alone misses, with
    // Eclat's arrival and error.
    for (delay, edge) in TIMED {
        for err in [0.12, -0.12] {
            let rows = timed_path_rows(&compares(&[(GATED, delay, edge, err)]), D, 0.10).unwrap();
            let item = format!("{delay} {} at {D}", edge.word());
            assert_eq!(rows.len(), 4);
            assert_eq!(missing(&rows), vec![item.clone()], "Eclat {err:+} on {item}");
            let bad = rows.iter().find(|r| !r.pass).unwrap();
            assert_eq!(bad.gate, gate::Gate::TimedPath);
            assert!((bad.value - 0.12).abs() < 1e-9, "{bad:?}");
            let sta = spice_arrival(delay, edge) * (1.0 + err);
            assert!(bad.detail.contains(&format!("OpenSTA {sta:.4} ns")), "{}", bad.detail);
            // Every other row judges Eclat's +2%.
            assert!(rows.iter().filter(|r| r.pass).all(|r| (r.value - 0.02).abs() < 1e-9), "{rows:?}");
        }
    }
}

#[test]
fn kit_or_comparison_library_off_with_eclat_within_passes() {
    // The kit's or the comparison library's arrival 15% off ngspice's, on one
    // item or on all four, Eclat's within: every row passes on Eclat's +2%.
    for lib in [KIT, RAMP] {
        for err in [0.15, -0.15] {
            let mut cases: Vec<Vec<(&str, &str, Edge, f64)>> = TIMED.iter().map(|&(d, e)| vec![(lib, d, e, err)]).collect();
            cases.push(TIMED.iter().map(|&(d, e)| (lib, d, e, err)).collect());
            for off in cases {
                let rows = timed_path_rows(&compares(&off), D, 0.10).unwrap();
                assert_eq!(rows.len(), 4);
                assert!(missing(&rows).is_empty(), "{lib} {err:+} on {off:?}: {rows:?}");
                assert!(rows.iter().all(|r| (r.value - 0.02).abs() < 1e-9), "{rows:?}");
            }
        }
    }
}

#[test]
fn rows_keep_their_order_and_items_in_any_order_of_comparisons() {
    let mut c = compares(&[(GATED, "min", Edge::Fall, 0.12)]);
    c.reverse();
    let rows = timed_path_rows(&c, D, 0.10).unwrap();
    let items: Vec<&str> = rows.iter().map(|r| r.item.as_str()).collect();
    assert_eq!(items, ["max rise at ff_capture/D", "max fall at ff_capture/D", "min rise at ff_capture/D", "min fall at ff_capture/D"]);
    assert_eq!(missing(&rows), vec!["min fall at ff_capture/D".to_string()]);
}

#[test]
fn a_missing_or_doubled_eclat_comparison_is_an_error() {
    // Eclat's comparison of one path delay and edge missing (the kit's and
    // the comparison library's there): an error naming it, never a pass.
    for (delay, edge) in TIMED {
        let c: Vec<PathCompare> = compares(&[]).into_iter().filter(|c| !(c.library == GATED && c.path_delay == delay && c.end_edge == edge)).collect();
        let e = timed_path_rows(&c, D, 0.10).unwrap_err();
        assert!(e.contains(&format!("{delay} {} at {D}", edge.word())) && e.contains("no comparison"), "{e}");
    }
    // No comparison of Eclat's library at all.
    let c: Vec<PathCompare> = compares(&[]).into_iter().filter(|c| c.library != GATED).collect();
    assert!(timed_path_rows(&c, D, 0.10).is_err());
    // Two of Eclat's for one item: an error, not a choice.
    let mut c = compares(&[]);
    c.push(compare(GATED, "max", Edge::Fall, 0.0));
    let e = timed_path_rows(&c, D, 0.10).unwrap_err();
    assert!(e.contains("max fall") && e.contains("more than one"), "{e}");
    // A garbled ngspice arrival of Eclat's comparison is an error.
    let mut c = compares(&[]);
    c.iter_mut().filter(|c| c.library == GATED).for_each(|c| c.spice_arrival = f64::NAN);
    assert!(timed_path_rows(&c, D, 0.10).is_err());
}

// Which Liberty each library name the spine's timings carry is read from.

#[test]
fn libraries_to_time_pair_each_name_with_its_own_liberty() {
    // Every path differs: the kit's, the written library's and two comparison
    // libraries'.
    let kit = PathBuf::from("/nokit/kit_tt.lib");
    let written = PathBuf::from("runs/x/lib/extracted/lib.liberty");
    let others = vec![
        (RAMP.to_string(), PathBuf::from("runs/x/compare/extracted_ramp/lib.liberty")),
        ("eclat plain, ramp input".to_string(), PathBuf::from("runs/x/compare/plain_ramp/lib.liberty")),
    ];
    let list = libraries_to_time(&kit, &written, &others);
    assert_eq!(list.len(), 4, "{list:?}");
    let of = |name: &str| -> Vec<&ToTime> { list.iter().filter(|x| x.name == name).collect() };
    // GATED with the written library alone, KIT with the kit's alone, each in
    // its own folder.
    assert_eq!(of(GATED).len(), 1, "{list:?}");
    assert_eq!(of(GATED)[0].liberty, written.as_path(), "{list:?}");
    assert_eq!(of(GATED)[0].folder, "sta_eclat");
    assert_eq!(of(KIT).len(), 1, "{list:?}");
    assert_eq!(of(KIT)[0].liberty, kit.as_path(), "{list:?}");
    assert_eq!(of(KIT)[0].folder, "sta_kit");
    // Each comparison library under its own name with its own path.
    for (k, (name, liberty)) in others.iter().enumerate() {
        assert_eq!(of(name).len(), 1, "{name}: {list:?}");
        assert_eq!(of(name)[0].liberty, liberty.as_path(), "{name}: {list:?}");
        assert_eq!(of(name)[0].folder, format!("sta_other_{k}"));
    }
    // The names and the folders are unique.
    for x in &list {
        assert_eq!(list.iter().filter(|y| y.name == x.name).count(), 1, "{list:?}");
        assert_eq!(list.iter().filter(|y| y.folder == x.folder).count(), 1, "{list:?}");
    }
}

#[test]
fn libraries_to_time_without_comparison_libraries_is_the_kit_and_the_written_one() {
    let kit = PathBuf::from("/nokit/kit.lib");
    let written = PathBuf::from("runs/x/lib.liberty");
    let list = libraries_to_time(&kit, &written, &[]);
    let pairs: Vec<(&str, &Path)> = list.iter().map(|x| (x.name, x.liberty)).collect();
    assert_eq!(pairs, vec![(KIT, kit.as_path()), (GATED, written.as_path())]);
    assert_ne!(KIT, GATED);
}
