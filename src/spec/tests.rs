//! Unit tests of src/spec.rs.

use super::*;

#[test]
fn embedded_spec_parses() {
    let s = Spec::default_spec();
    assert_eq!(s.corner.name, "tt_025C_1v80");
    assert_eq!(s.sample.cells.len(), 3);
}

#[test]
fn wrong_kit_name_fails_clearly() {
    let text = DEFAULT_SPEC.replace("pdk = \"sky130A\"", "pdk = \"nokit\"");
    let s = Spec::parse(&text).unwrap();
    let e = s.kit_root().unwrap_err().to_string();
    assert!(e.contains("nokit") && e.contains("not found"), "{e}");
}

/// The embedded spec, parsed but not checked, to be changed by a test.
fn base() -> Spec {
    toml::from_str(DEFAULT_SPEC).unwrap()
}

/// The check's error on a changed spec; panics when the check passes.
fn rejected(s: &Spec) -> String {
    match s.check() {
        Ok(()) => panic!("the check passed"),
        Err(e) => e.to_string(),
    }
}

fn a2bb2o(s: &mut Spec) -> &mut CellSpec {
    let c = &mut s.sample.cells[1];
    assert_eq!(c.name, "sky130_fd_sc_hd__a2bb2o_1");
    c
}

#[test]
fn good_spec_passes_the_check() {
    base().check().unwrap();
}

#[test]
fn wider_non_empty_is_rejected_naming_the_key() {
    // A well-formed member of the old bound format, at the old limit (twice
    // the figure): it used to be accepted and never applied.
    let text = DEFAULT_SPEC.replace(
        "wider = []",
        "wider = [{ limit = \"timed_path\", class = \"x\", value = 0.2, reason = \"m\" }]",
    );
    let e = Spec::parse(&text).unwrap_err().to_string();
    assert!(e.contains("limits.wider") && e.contains("no wider bound is implemented"), "{e}");
}

#[test]
fn wider_members_are_not_parsed() {
    // Members of any form get the same error: none is read.
    let text = DEFAULT_SPEC.replace("wider = []", "wider = [{ anything = 1 }, 2]");
    let e = Spec::parse(&text).unwrap_err().to_string();
    assert!(e.contains("limits.wider holds 2 entries") && e.contains("no wider bound is implemented"), "{e}");
}

#[test]
fn wider_empty_is_accepted() {
    assert!(DEFAULT_SPEC.contains("wider = []"));
    Spec::parse(DEFAULT_SPEC).unwrap();
}

#[test]
fn grid_slew_zero_or_negative_is_rejected() {
    for x in [0.0, -0.01, f64::NAN, f64::INFINITY] {
        let mut s = base();
        a2bb2o(&mut s).slews_ns[0] = x;
        let e = rejected(&s);
        assert!(e.contains("sample.cells[1].slews_ns[0] (sky130_fd_sc_hd__a2bb2o_1):") && e.contains("not a positive number"), "{e}");
    }
    // A tiny positive first slew passes, with the unseen points of the first
    // slew interval moved into its new middle.
    let mut s = base();
    let c = a2bb2o(&mut s);
    let old = (c.slews_ns[0] * c.slews_ns[1]).sqrt();
    c.slews_ns[0] = 1e-6;
    let new = (1e-6f64 * c.slews_ns[1]).sqrt();
    let moved = c.unseen.iter_mut().filter(|p| (p[0] / old - 1.0).abs() < 0.01).map(|p| p[0] = new).count();
    assert_eq!(moved, 6);
    s.check().unwrap();
}

#[test]
fn grid_load_zero_or_negative_is_rejected() {
    for x in [0.0, -0.0005] {
        let mut s = base();
        a2bb2o(&mut s).loads_pf[0] = x;
        let e = rejected(&s);
        assert!(e.contains("sample.cells[1].loads_pf[0] (sky130_fd_sc_hd__a2bb2o_1):") && e.contains("not a positive number"), "{e}");
    }
    // A tiny positive first load passes, with the unseen points of the first
    // load interval moved into its new middle.
    let mut s = base();
    let c = a2bb2o(&mut s);
    let old = (c.loads_pf[0] * c.loads_pf[1]).sqrt();
    c.loads_pf[0] = 1e-9;
    let new = (1e-9f64 * c.loads_pf[1]).sqrt();
    let moved = c.unseen.iter_mut().filter(|p| (p[1] / old - 1.0).abs() < 0.01).map(|p| p[1] = new).count();
    assert_eq!(moved, 5);
    s.check().unwrap();
}

#[test]
fn grid_not_strictly_increasing_is_rejected() {
    // Equal neighbours (just past the limit) and a step down, on each axis.
    let mut s = base();
    let c = a2bb2o(&mut s);
    c.slews_ns[2] = c.slews_ns[1];
    let e = rejected(&s);
    assert!(e.contains("slews_ns[2] (sky130_fd_sc_hd__a2bb2o_1): 0.0531329 ns is not greater than slews_ns[1] = 0.0531329 ns"), "{e}");
    let mut s = base();
    let c = a2bb2o(&mut s);
    c.slews_ns.swap(4, 5);
    let e = rejected(&s);
    assert!(e.contains("slews_ns[5]") && e.contains("strictly increasing"), "{e}");
    let mut s = base();
    let c = a2bb2o(&mut s);
    c.loads_pf[6] = c.loads_pf[5];
    let e = rejected(&s);
    assert!(e.contains("loads_pf[6]") && e.contains("strictly increasing"), "{e}");
    let mut s = base();
    let c = a2bb2o(&mut s);
    c.loads_pf.swap(0, 1);
    let e = rejected(&s);
    assert!(e.contains("loads_pf[1]") && e.contains("strictly increasing"), "{e}");
}

#[test]
fn grid_of_one_point_is_rejected() {
    let mut s = base();
    a2bb2o(&mut s).loads_pf.truncate(1);
    let e = rejected(&s);
    assert!(e.contains("sample.cells[1].loads_pf (sky130_fd_sc_hd__a2bb2o_1):") && e.contains("two points"), "{e}");
}

#[test]
fn unseen_slew_or_load_zero_or_negative_is_rejected() {
    for (axis, x, word) in [(0, 0.0, "slew"), (0, -0.035, "slew"), (1, 0.0, "load"), (1, -0.0021, "load")] {
        let mut s = base();
        a2bb2o(&mut s).unseen[0][axis] = x;
        let e = rejected(&s);
        assert!(e.contains(&format!("sample.cells[1].unseen[0] (sky130_fd_sc_hd__a2bb2o_1): {word} ")) && e.contains("not a positive number"), "{e}");
    }
}

#[test]
fn unseen_slew_on_the_grid_is_rejected() {
    let mut s = base();
    let c = a2bb2o(&mut s);
    c.unseen[2][0] = c.slews_ns[1];
    assert_eq!(
        rejected(&s),
        "spec: sample.cells[1].unseen[2] (sky130_fd_sc_hd__a2bb2o_1): slew 0.0531329 ns is on the grid (slews_ns[1])"
    );
    // Just off the grid passes (a point added beside the others).
    let mut s = base();
    let c = a2bb2o(&mut s);
    let l = c.unseen[2][1];
    c.unseen.push([c.slews_ns[2] * (1.0 + 1e-9), l]);
    s.check().unwrap();
}

#[test]
fn unseen_load_on_the_grid_is_rejected() {
    let mut s = base();
    let c = a2bb2o(&mut s);
    c.unseen[4][1] = c.loads_pf[6];
    assert_eq!(
        rejected(&s),
        "spec: sample.cells[1].unseen[4] (sky130_fd_sc_hd__a2bb2o_1): load 0.158396 pF is on the grid (loads_pf[6])"
    );
    let mut s = base();
    let c = a2bb2o(&mut s);
    let sl = c.unseen[4][0];
    c.unseen.push([sl, c.loads_pf[6] * (1.0 - 1e-9)]);
    s.check().unwrap();
}

#[test]
fn unseen_without_a_point_in_one_grid_cell_of_one_cell_is_rejected() {
    // clkbuf_4's point in the middle of its grid cell of the last slew
    // interval (0.650743 .. 1.5 ns) and load interval 5 (0.0511456 ..
    // 0.162655 pF) is (0.988, 0.0912); its load moved to 0.06 pF, near the
    // load interval's start, out of its middle half. The other points and
    // cells keep theirs, and the spec is rejected naming clkbuf_4 and both
    // intervals.
    let mut s = base();
    let c = &mut s.sample.cells[2];
    assert_eq!(c.name, "sky130_fd_sc_hd__clkbuf_4");
    let k = c.unseen.iter().position(|p| *p == [0.988, 0.0912]).unwrap();
    c.unseen[k][1] = 0.06;
    let e = rejected(&s);
    assert!(
        e.contains("sample.cells[2].unseen (sky130_fd_sc_hd__clkbuf_4): no point lies in the middle of the grid cell of the last interval of slews_ns (0.650743 ns .. 1.5 ns) and interval 5 of loads_pf (0.0511456 pF .. 0.162655 pF)"),
        "{e}"
    );
    // Back in that cell's middle, at 0.9 ns and 0.0912 pF, it passes.
    let mut s = base();
    s.sample.cells[2].unseen[k] = [0.9, 0.0912];
    s.check().unwrap();
}

#[test]
fn the_per_axis_points_of_before_issue_33_are_rejected() {
    // Issue 25's rule put a point in the middle of every interval of each
    // axis, not of every pairing: CI's five clkbuf_4 points of then leave
    // most grid cells without one.
    let mut s = base();
    let c = &mut s.sample.cells[2];
    c.unseen = vec![[0.035, 0.0031], [0.19, 0.03], [0.9, 0.009], [0.08, 0.3], [1.1, 0.4], [0.43, 0.09], [0.43, 0.0009]];
    let e = rejected(&s);
    assert!(e.contains("sample.cells[2].unseen (sky130_fd_sc_hd__clkbuf_4): no point lies in the middle of the grid cell of interval 1 of slews_ns"), "{e}");
}

#[test]
fn both_spec_files_look_inside_every_grid_cell() {
    Spec::default_spec().check().unwrap();
    let ci: Spec = toml::from_str(include_str!("../../spec/ci.toml")).unwrap();
    ci.check().unwrap();
    // One point a grid cell, in its middle: 5 x 6 a cell in the full spec,
    // 5 x 5 in CI's.
    for (spec, n) in [(Spec::default_spec(), 30), (ci, 25)] {
        for c in &spec.sample.cells {
            assert_eq!(c.unseen.len(), n, "{} {}", spec.name, c.name);
            assert_eq!(c.unseen.len(), (c.slews_ns.len() - 1) * (c.loads_pf.len() - 1), "{} {}", spec.name, c.name);
        }
    }
}

#[test]
fn no_unseen_points_is_rejected() {
    let mut s = base();
    a2bb2o(&mut s).unseen.clear();
    assert!(rejected(&s).contains("unseen (sky130_fd_sc_hd__a2bb2o_1): no point lies in the middle of the grid cell of interval 1 of slews_ns"));
}

#[test]
fn workers_zero_is_rejected_naming_the_field() {
    let mut s = base();
    s.sample.workers = 0;
    assert_eq!(rejected(&s), "spec: sample.workers = 0: at least one worker is needed");
    let mut s = base();
    s.sample.workers = 1;
    s.check().unwrap();
    let e = check_workers("--workers", 0).unwrap_err().to_string();
    assert!(e.contains("--workers = 0"), "{e}");
    check_workers("--workers", 1).unwrap();
}

#[test]
fn sdc_input_delays_out_of_order_or_range_are_rejected() {
    let mut s = base();
    s.sdc.input_delay_min_ns = -1e-6;
    assert!(rejected(&s).contains("sdc.input_delay_min_ns"));
    let mut s = base();
    s.sdc.input_delay_min_ns = s.sdc.input_delay_max_ns + 1e-6;
    assert!(rejected(&s).contains("sdc.input_delay_min_ns"));
    let mut s = base();
    s.sdc.input_delay_max_ns = s.sdc.clock_period_ns;
    assert!(rejected(&s).contains("sdc.input_delay_max_ns"));
    let mut s = base();
    s.sdc.input_delay_min_ns = s.sdc.input_delay_max_ns;
    s.check().unwrap();
    let mut s = base();
    s.sdc.input_delay_min_ns = 0.0;
    s.check().unwrap();
}

#[test]
fn sdc_period_transition_and_load_must_be_positive() {
    for f in [
        |s: &mut Spec| s.sdc.clock_period_ns = 0.0,
        |s: &mut Spec| s.sdc.input_transition_ns = -0.1,
        |s: &mut Spec| s.sdc.output_load_pf = 0.0,
    ] {
        let mut s = base();
        f(&mut s);
        assert!(rejected(&s).contains("sdc."));
    }
}

#[test]
fn step_fractions_must_lie_in_zero_to_one() {
    type Set = fn(&mut Spec, f64);
    // (The step check's relative bounds are fixed to their figures: see
    // spec::figures::tests.)
    let fields: [(&str, Set); 3] = [
        ("sample.max_step_fraction", |s, x| s.sample.max_step_fraction = x),
        ("sample.direct_step_fraction", |s, x| s.sample.direct_step_fraction = x),
        ("sample.cap_step_fraction", |s, x| s.sample.cap_step_fraction = x),
    ];
    for (name, set) in fields {
        // Just past each end, and garbled values: rejected naming the field.
        for x in [0.0, -1e-9, 1.0 + 1e-9, f64::NAN, f64::INFINITY] {
            let mut s = base();
            set(&mut s, x);
            let e = rejected(&s);
            assert!(e.contains(name) && e.contains("fraction"), "{name} = {x}: {e}");
        }
        // Just inside the low end.
        let mut s = base();
        set(&mut s, 1e-9);
        s.check().unwrap();
    }
    // Just inside the high end.
    for set in [|s: &mut Spec| s.sample.max_step_fraction = 1.0, |s: &mut Spec| s.sample.direct_step_fraction = 1.0, |s: &mut Spec| s.sample.cap_step_fraction = 1.0] {
        let mut s = base();
        set(&mut s);
        s.check().unwrap();
    }
}

#[test]
fn step_floor_path_step_and_absolute_bounds_must_be_positive() {
    type Set = fn(&mut Spec, f64);
    // (The step check's absolute bounds are fixed to their figures: see
    // spec::figures::tests.)
    let fields: [(&str, Set); 3] = [
        ("sample.min_max_step_ns", |s, x| s.sample.min_max_step_ns = x),
        ("sample.internal_edge_ns", |s, x| s.sample.internal_edge_ns = x),
        ("sample.path_max_step_ns", |s, x| s.sample.path_max_step_ns = x),
    ];
    for (name, set) in fields {
        for x in [0.0, -1e-9, f64::NAN] {
            let mut s = base();
            set(&mut s, x);
            let e = rejected(&s);
            assert!(e.contains(name) && e.contains("not a positive number"), "{name} = {x}: {e}");
        }
        let mut s = base();
        set(&mut s, 1e-9);
        s.check().unwrap();
    }
}

#[test]
fn step_check_divide_must_be_two_or_more() {
    for d in [0, 1] {
        let mut s = base();
        s.sample.step_check.divide = d;
        let e = rejected(&s);
        assert!(e.contains("sample.step_check.divide") && e.contains("at least 2"), "{e}");
    }
    let mut s = base();
    s.sample.step_check.divide = 2;
    s.check().unwrap();
}

#[test]
fn step_fields_missing_or_unknown_are_rejected() {
    for key in ["max_step_fraction", "internal_edge_ns", "min_max_step_ns", "cap_step_fraction", "direct_step_fraction", "path_max_step_ns"] {
        let text: String = DEFAULT_SPEC.lines().filter(|l| !l.starts_with(&format!("{key} ="))).collect::<Vec<_>>().join("\n");
        let e = Spec::parse(&text).unwrap_err().to_string();
        assert!(e.contains(key), "{key}: {e}");
    }
    for key in ["divide", "table_rel", "table_abs_ns", "direct_rel", "direct_abs_ns"] {
        let text: String = DEFAULT_SPEC.lines().filter(|l| !l.starts_with(&format!("{key} ="))).collect::<Vec<_>>().join("\n");
        let e = Spec::parse(&text).unwrap_err().to_string();
        assert!(e.contains(key), "{key}: {e}");
    }
    let text = DEFAULT_SPEC.replace("divide = 4", "divide = 4\nslack = 1");
    let e = Spec::parse(&text).unwrap_err().to_string();
    assert!(e.contains("slack"), "{e}");
    let text = DEFAULT_SPEC.replace("divide = 4", "divide = 2.5");
    assert!(Spec::parse(&text).is_err());
}

#[test]
fn divided_steps_divide_fractions_and_floor_only() {
    let s = Spec::default_spec();
    let d = s.divided_steps();
    let k = s.sample.step_check.divide as f64;
    assert_eq!(d.sample.max_step_fraction, s.sample.max_step_fraction / k);
    assert_eq!(d.sample.min_max_step_ns, s.sample.min_max_step_ns / k);
    assert_eq!(d.sample.direct_step_fraction, s.sample.direct_step_fraction / k);
    assert_eq!(d.sample.cap_step_fraction, s.sample.cap_step_fraction / k);
    assert_eq!(d.sample.internal_edge_ns, s.sample.internal_edge_ns);
    assert_eq!(d.sample.path_max_step_ns, s.sample.path_max_step_ns);
    assert_eq!(d.sample.workers, s.sample.workers);
    assert_eq!(d.limits.unseen_rel, s.limits.unseen_rel);
}

#[test]
fn step_check_points_are_checked() {
    assert!(Spec::parse(DEFAULT_SPEC).is_ok());
    let cases = [
        ("slew_indices = [0, 2, 4, 5]", "slew_indices = []", "slew_indices: empty"),
        ("load_indices = [0, 3, 5, 6]", "load_indices = []", "load_indices: empty"),
        ("slew_indices = [0, 2, 4, 5]", "slew_indices = [0, 5, 3]", "strictly increasing"),
        ("load_indices = [0, 3, 5, 6]", "load_indices = [0, 3, 3]", "strictly increasing"),
        // Just past the last index of the 6-point slew axis and of the
        // 7-point load axis.
        ("slew_indices = [0, 2, 4, 5]", "slew_indices = [0, 6]", "index 6 past"),
        ("load_indices = [0, 3, 5, 6]", "load_indices = [7]", "index 7 past"),
    ];
    for (from, to, want) in cases {
        let text = DEFAULT_SPEC.replace(from, to);
        assert_ne!(text, DEFAULT_SPEC, "{from}");
        let e = Spec::parse(&text).unwrap_err().to_string();
        assert!(e.contains(want), "{to}: {e}");
    }
    assert!(Spec::parse(&DEFAULT_SPEC.replace("slew_indices = [0, 2, 4, 5]", "slew_indices = [5]")).is_ok());
    // A missing list is an error, not an empty list.
    assert!(Spec::parse(&DEFAULT_SPEC.replace("slew_indices = [0, 2, 4, 5]\n", "")).is_err());
}

#[test]
fn step_check_unseen_indices_are_checked() {
    let from = "unseen_indices = [0, 5, 14, 15, 24, 29]";
    assert!(DEFAULT_SPEC.contains(from));
    // Empty, not increasing, just past the last of a cell's 30 points, missing.
    for (to, want) in [
        ("unseen_indices = []", "unseen_indices: empty"),
        ("unseen_indices = [0, 5, 5]", "strictly increasing"),
        ("unseen_indices = [0, 30]", "index 30 past"),
    ] {
        let e = Spec::parse(&DEFAULT_SPEC.replace(from, to)).unwrap_err().to_string();
        assert!(e.contains(want), "{to}: {e}");
    }
    assert!(Spec::parse(&DEFAULT_SPEC.replace(from, "unseen_indices = [29]")).is_ok());
    assert!(Spec::parse(&DEFAULT_SPEC.replace(&format!("{from}\n"), "")).is_err());
}

#[test]
fn the_step_checks_unseen_points_are_the_grids_corner_cells_and_middle() {
    // Each spec file's list names the middles of the grid's four corner
    // cells (first and last slew interval with first and last load interval)
    // and of cells in its middle.
    let ci: Spec = toml::from_str(include_str!("../../spec/ci.toml")).unwrap();
    for (spec, middles) in [(Spec::default_spec(), vec![(2, 2), (2, 3)]), (ci, vec![(2, 2)])] {
        for c in &spec.sample.cells {
            let (ns, nl) = (c.slews_ns.len() - 1, c.loads_pf.len() - 1);
            let at = |i: usize, j: usize| -> [f64; 2] {
                let m = |v: &[f64], k: usize| (v[k] * v[k + 1]).sqrt();
                [m(&c.slews_ns, i), m(&c.loads_pf, j)]
            };
            let mut want: Vec<(usize, usize)> = vec![(0, 0), (0, nl - 1), (ns - 1, 0), (ns - 1, nl - 1)];
            want.extend(middles.iter().copied());
            let got: Vec<[f64; 2]> = spec.sample.step_check.unseen_indices.iter().map(|&k| c.unseen[k]).collect();
            assert_eq!(got.len(), want.len(), "{} {}", spec.name, c.name);
            for (i, j) in want {
                let w = at(i, j);
                assert!(got.iter().any(|p| (p[0] / w[0] - 1.0).abs() < 0.01 && (p[1] / w[1] - 1.0).abs() < 0.01), "{} {}: no point at cell ({i}, {j}) {w:?} in {got:?}", spec.name, c.name);
            }
        }
    }
}

/// The embedded spec's waveform levels line.
const LEVELS: &str = "waveform_levels = [0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98]";

#[test]
fn input_drive_is_checked() {
    assert!(Spec::parse(DEFAULT_SPEC).is_ok());
    let cases = [
        (r#"predriver = ["sky130_fd_sc_hd__inv_6"]"#, "predriver = []", "predriver: empty"),
        ("source_ramp_ns = 0.02", "source_ramp_ns = 0.0", "source_ramp_ns 0 ns is not a positive number"),
        ("tune_cap_min_pf = 0.0001", "tune_cap_min_pf = 0.0", "tune_cap_min_pf 0 pF"),
        // Equal ends (just past the limit) and ends the wrong way round.
        ("tune_cap_min_pf = 0.0001", "tune_cap_min_pf = 4.0", "is not below tune_cap_max_pf"),
        ("tune_cap_min_pf = 0.0001", "tune_cap_min_pf = 4.5", "is not below tune_cap_max_pf"),
        ("tune_halvings = 12", "tune_halvings = 0", "tune_halvings = 0"),
        ("tune_step_fraction = 0.075", "tune_step_fraction = 0.0", "tune_step_fraction = 0"),
        ("direct_tune_step_fraction = 0.3", "direct_tune_step_fraction = 1.2", "direct_tune_step_fraction = 1.2"),
        ("slew_tolerance = 0.01", "slew_tolerance = 0.0", "slew_tolerance = 0"),
        ("slew_tolerance = 0.01", "slew_tolerance = 1.5", "slew_tolerance = 1.5"),
        (r#"mode = "gate""#, r#"mode = "pwl""#, "unknown variant"),
        // Levels: one only, an end at 0 or 1 (just past each side), out of
        // order, repeated, or the key removed.
        (LEVELS, "waveform_levels = [0.5]", "1 level(s), at least two"),
        (LEVELS, "waveform_levels = [0.0, 0.5]", "waveform_levels[0] = 0: must lie strictly between 0 and 1"),
        (LEVELS, "waveform_levels = [0.5, 1.0]", "waveform_levels[1] = 1: must lie strictly between 0 and 1"),
        (LEVELS, "waveform_levels = [0.5, 0.2]", "waveform_levels[1] = 0.2: not above"),
        (LEVELS, "waveform_levels = [0.5, 0.5]", "waveform_levels[1] = 0.5: not above"),
        (LEVELS, "", "sample.input.waveform_levels: missing field"),
    ];
    for (from, to, want) in cases {
        let text = DEFAULT_SPEC.replace(from, to);
        assert_ne!(text, DEFAULT_SPEC, "{from}");
        let e = Spec::parse(&text).unwrap_err().to_string();
        assert!(e.contains(want), "{to}: {e}");
    }
    // The ramp mode, with the comparisons then in the other mode.
    let text = DEFAULT_SPEC.replace(r#"mode = "gate""#, r#"mode = "ramp""#).replace(r#"input = "ramp" }"#, r#"input = "gate" }"#);
    let s = Spec::parse(&text).unwrap();
    assert_eq!(s.sample.input.mode, InputMode::Ramp);
    // Levels just inside each end pass.
    assert!(Spec::parse(&DEFAULT_SPEC.replace(LEVELS, "waveform_levels = [0.001, 0.999]")).is_ok());
}

#[test]
fn comparisons_are_checked() {
    let from = r#"{ kind = "extracted_cdl", input = "ramp" },"#;
    let cases = [
        (r#"{ kind = "nokit_extracted", input = "ramp" },"#, "unknown netlist kind nokit_extracted"),
        (r#"{ kind = "extracted", input = "gate" },"#, "is a gated characterization of the run already"),
        (r#"{ kind = "plain", input = "ramp" },"#, "listed twice"),
    ];
    for (to, want) in cases {
        let text = DEFAULT_SPEC.replace(from, to);
        assert_ne!(text, DEFAULT_SPEC);
        let e = Spec::parse(&text).unwrap_err().to_string();
        assert!(e.contains(want), "{to}: {e}");
    }
    let s = Spec::default_spec();
    assert_eq!(s.sample.comparisons.len(), 4);
    assert!(s.sample.comparisons.iter().all(|c| c.input == InputMode::Ramp));
}

/// The CI spec with the fields it may change taken out of both specs: what
/// is left must be equal.
#[test]
fn ci_spec_differs_only_in_the_sample_grids() {
    let ci_text = include_str!("../../spec/ci.toml");
    assert!(Spec::parse(ci_text).is_ok());
    let strip = |text: &str| -> toml::Value {
        let mut v: toml::Value = toml::from_str(text).unwrap();
        assert!(v.as_table_mut().unwrap().remove("name").is_some(), "name");
        let sample = v.get_mut("sample").unwrap().as_table_mut().unwrap();
        for c in sample.get_mut("cells").unwrap().as_array_mut().unwrap() {
            let t = c.as_table_mut().unwrap();
            for k in ["slews_ns", "loads_pf", "unseen"] {
                assert!(t.remove(k).is_some(), "{k}");
            }
        }
        let sc = sample.get_mut("step_check").unwrap().as_table_mut().unwrap();
        for k in ["slew_indices", "load_indices", "unseen_indices"] {
            assert!(sc.remove(k).is_some(), "{k}");
        }
        v
    };
    assert_eq!(strip(ci_text), strip(DEFAULT_SPEC));
    // And it is smaller: fewer grid points and unseen points a cell.
    let (ci, full) = (Spec::parse(ci_text).unwrap(), Spec::default_spec());
    // Their names differ: the file of known misses tells their misses apart.
    assert_eq!((ci.name.as_str(), full.name.as_str()), ("ci", "eclat"));
    for (a, b) in ci.sample.cells.iter().zip(&full.sample.cells) {
        assert!(a.slews_ns.len() * a.loads_pf.len() < b.slews_ns.len() * b.loads_pf.len());
        assert!(a.unseen.len() < b.unseen.len());
    }
}

/// The message of the spec error for `text` (without the "spec: " the error
/// prints before it); panics when the text is a valid spec.
fn message(text: &str) -> String {
    match Spec::parse(text) {
        Ok(_) => panic!("the spec passed"),
        Err(e) => e.0,
    }
}

#[test]
fn a_wrong_type_begins_with_the_field() {
    // A string for a count, a negative count, a string in a float array, a
    // string for a table's float, an integer for a string.
    let cases = [
        ("workers = 8", "workers = \"eight\"", "sample.workers: invalid type: string \"eight\", expected usize"),
        ("workers = 8", "workers = -8", "sample.workers: invalid value: integer `-8`, expected usize"),
        (
            "slews_ns = [0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]\nloads_pf = [0.0005, 0.00130547",
            "slews_ns = [0.0230506, \"fast\", 0.122474, 0.282311, 0.650743, 1.5]\nloads_pf = [0.0005, 0.00130547",
            "sample.cells[1].slews_ns[1]: invalid type: string \"fast\", expected f64",
        ),
        ("length_um = 60.0", "length_um = \"60\"", "path.nets[1].loads[0].length_um: invalid type: string \"60\", expected f64"),
        ("name = \"eclat\"", "name = 3", "name: invalid type: integer `3`, expected a string"),
    ];
    for (from, to, want) in cases {
        assert!(DEFAULT_SPEC.contains(from), "{from}");
        let e = message(&DEFAULT_SPEC.replacen(from, to, 1));
        assert_eq!(e, want, "{to}");
    }
}

#[test]
fn a_missing_field_begins_with_the_field() {
    let e = message(&DEFAULT_SPEC.replacen("workers = 8\n", "", 1));
    assert_eq!(e, "sample.workers: missing field (the spec needs it)");
    // A field of an inline table in an array.
    let e = message(&DEFAULT_SPEC.replacen("{ pin = \"clk_br_launch/A\", length_um = 60.0 }", "{ pin = \"clk_br_launch/A\" }", 1));
    assert_eq!(e, "path.nets[1].loads[0].length_um: missing field (the spec needs it)");
    // A top-level field.
    let e = message(&DEFAULT_SPEC.replacen("name = \"eclat\"\n", "", 1));
    assert_eq!(e, "name: missing field (the spec needs it)");
    // A top-level field of a short file whose first key is another field.
    assert_eq!(message("name = \"x\"\n"), "seed: missing field (the spec needs it)");
    // A field of a table of an array of tables (the second cell).
    let e = message(&DEFAULT_SPEC.replacen("name = \"sky130_fd_sc_hd__a2bb2o_1\"\n", "", 1));
    assert_eq!(e, "sample.cells[1].name: missing field (the spec needs it)");
}

#[test]
fn an_unknown_field_begins_with_the_field() {
    let e = message(&DEFAULT_SPEC.replacen("workers = 8", "workers = 8\nworker_count = 8", 1));
    assert!(e.starts_with("sample.worker_count: unknown field, expected "), "{e}");
    let e = message(&DEFAULT_SPEC.replacen("length_um = 60.0", "lenght_um = 60.0", 1));
    assert_eq!(e, "path.nets[1].loads[0].lenght_um: unknown field, expected `pin` or `length_um`");
    let e = message(&format!("colour = \"red\"\n{DEFAULT_SPEC}"));
    assert!(e.starts_with("colour: unknown field, expected "), "{e}");
}

#[test]
fn a_file_that_is_not_toml_names_the_line() {
    let e = message(&DEFAULT_SPEC.replacen("name = \"eclat\"", "name = \"eclat", 1));
    assert!(e.starts_with("line ") && e.contains("the file is not TOML"), "{e}");
    assert!(!e.contains("TOML parse error") && !e.contains('\n'), "{e}");
}

/// The embedded spec with the length of the second net's first load
/// (clk_trunk to clk_br_launch/A, 60 um) set to `x`, parsed but not checked.
fn with_length(x: f64) -> Spec {
    let mut s = base();
    assert_eq!(s.path.nets[1].loads[0].length_um, 60.0);
    s.path.nets[1].loads[0].length_um = x;
    s
}

#[test]
fn wire_lengths_zero_negative_or_not_finite_are_rejected() {
    for x in [0.0, -0.0, -f64::from_bits(1), -1e-9, -60.0, f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
        let e = rejected(&with_length(x));
        assert!(
            e.starts_with("spec: path.nets[1].loads[0].length_um = ") && e.contains("(net clk_trunk, load clk_br_launch/A): a wire length must be a positive finite number of um"),
            "{x}: {e}"
        );
    }
    // The smallest positive numbers and the largest finite one pass the check.
    for x in [f64::from_bits(1), f64::MIN_POSITIVE, 1e-9, f64::MAX] {
        with_length(x).check().unwrap_or_else(|e| panic!("{x}: {e}"));
    }
    // One load past the limit among loads that pass: the last load of the last net.
    let mut s = base();
    let n = s.path.nets.len() - 1;
    let l = s.path.nets[n].loads.len() - 1;
    s.path.nets[n].loads[l].length_um = 0.0;
    assert!(rejected(&s).starts_with(&format!("spec: path.nets[{n}].loads[{l}].length_um = 0 ")), "{}", rejected(&s));
    // From the text too: TOML's nan and inf.
    for v in ["nan", "inf", "-inf", "-5.0", "0.0"] {
        let e = message(&DEFAULT_SPEC.replacen("length_um = 60.0", &format!("length_um = {v}"), 1));
        assert!(e.starts_with("path.nets[1].loads[0].length_um = "), "{v}: {e}");
    }
}
