//! Unit tests of src/judge/coverage.rs.

use super::*;
use crate::spec::Spec;

fn arc(cell: &str, from: &str, to: &str, tt: &str) -> LibArc {
    LibArc { cell: cell.into(), related_pin: from.into(), pin: to.into(), timing_type: tt.into() }
}

const BUF: &str = "sky130_fd_sc_hd__clkbuf_4";
const FF: &str = "sky130_fd_sc_hd__dfxtp_1";
const AO: &str = "sky130_fd_sc_hd__a2bb2o_1";

/// The spine's needs written as literals in this test, from the spec's path (what spine_needs must find).
fn spine_literal() -> Vec<PathNeeds> {
    vec![
        PathNeeds { path: "launch clock path".into(), spine: true, arcs: vec![arc(BUF, "A", "X", "combinational")] },
        PathNeeds {
            path: "data path".into(),
            spine: true,
            arcs: vec![arc(FF, "CLK", "Q", "rising_edge"), arc(AO, "B1", "X", "combinational")],
        },
        PathNeeds { path: "capture clock path".into(), spine: true, arcs: vec![arc(BUF, "A", "X", "combinational")] },
        PathNeeds { path: "setup check".into(), spine: false, arcs: vec![arc(FF, "CLK", "D", "setup_rising")] },
        PathNeeds { path: "hold check".into(), spine: false, arcs: vec![arc(FF, "CLK", "D", "hold_rising")] },
    ]
}

/// The delay arcs of a library that holds every arc the spine's paths need
/// (no setup or hold arcs), with another arc of a2bb2o_1 beside them.
fn full_delay_arcs() -> Vec<LibArc> {
    vec![
        arc(BUF, "A", "X", "combinational"),
        arc(FF, "CLK", "Q", "rising_edge"),
        arc(AO, "B1", "X", "combinational"),
        arc(AO, "B2", "X", "combinational"),
    ]
}

fn result(timing: Vec<PathTiming>) -> crate::results::LibraryResult {
    crate::results::LibraryResult {
        kind: "extracted".into(),
        library: "l".into(),
        liberty: "l.lib".into(),
        netlists: Default::default(),
        arcs_written: vec![],
        left_out: vec![],
        kit_caps: vec![],
        tightness: vec![],
        timing,
        not_written: None,
    }
}

#[test]
fn every_needed_arc_present_times_the_spine_but_no_check() {
    let cov = coverage(&spine_literal(), &full_delay_arcs());
    for p in &cov {
        assert_eq!(p.can_time(), p.spine, "{p:?}");
    }
    // No setup or hold arc: the checks cannot be timed, and they name the arc.
    assert_eq!(cov[3].missing, vec![format!("{FF} CLK->D (setup_rising)")]);
    assert_eq!(cov[4].missing, vec![format!("{FF} CLK->D (hold_rising)")]);
    assert!(result(cov).times_spine());
}

#[test]
fn one_needed_arc_missing_cannot_time_its_path_only() {
    for (i, gone) in full_delay_arcs().iter().take(3).enumerate() {
        let have: Vec<LibArc> = full_delay_arcs().into_iter().filter(|a| a != gone).collect();
        let cov = coverage(&spine_literal(), &have);
        for p in cov.iter().filter(|p| p.spine) {
            let needs_it = p.needs.contains(&gone.to_string());
            assert_eq!(p.can_time(), !needs_it, "arc {i} gone: {p:?}");
            if needs_it {
                assert_eq!(p.missing, vec![gone.to_string()], "the missing arc is named");
            }
        }
        assert!(!result(cov).times_spine(), "{gone} missing but the spine counts as timed");
    }
}

#[test]
fn an_arc_of_another_timing_type_or_pin_does_not_count() {
    let mut have = full_delay_arcs();
    have[1].timing_type = "combinational".into();
    let cov = coverage(&spine_literal(), &have);
    assert_eq!(cov[1].missing, vec![format!("{FF} CLK->Q (rising_edge)")]);
    let mut have = full_delay_arcs();
    have[2].related_pin = "B2".into();
    have.pop();
    let cov = coverage(&spine_literal(), &have);
    assert_eq!(cov[1].missing, vec![format!("{AO} B1->X (combinational)")]);
}

#[test]
fn only_a_check_missing_still_times_the_spine_and_nothing_judged_does_not() {
    let mut have = full_delay_arcs();
    have.push(arc(FF, "CLK", "D", "setup_rising"));
    let cov = coverage(&spine_literal(), &have);
    assert!(cov[3].can_time() && !cov[4].can_time());
    assert!(result(cov).times_spine());
    assert!(!result(vec![]).times_spine(), "no path judged is no spine timed");
}

#[test]
fn library_arcs_are_read_from_the_timing_groups() {
    // On the kit-like header (50%, 20-80% on both edges) and on one whose rise
    // and fall thresholds differ, in other units.
    use crate::formats::liberty::test_data;
    for h in [test_data::header_ns_pf(), test_data::header_ps_ff()] {
        let m = test_data::model(h);
        let lib = crate::formats::liberty::parse(&crate::formats::liberty::write(&m), "test").unwrap();
        let have = library_arcs(&lib);
        assert!(have.contains(&arc("eclat_test_dff", "CLK", "Q", "rising_edge")));
        assert!(have.contains(&arc("eclat_test_and2", "B", "X", "combinational")));
        assert_eq!(have.len(), 4, "{have:?}");
        // A cell cut out of the library takes its arcs with it.
        let mut cut = lib.clone();
        cut.cells.retain(|c| c.name != "eclat_test_inv");
        let needs = vec![PathNeeds { path: "p".into(), spine: true, arcs: vec![arc("eclat_test_inv", "A", "Y", "combinational")] }];
        assert!(coverage(&needs, &library_arcs(&lib))[0].can_time());
        assert!(!coverage(&needs, &library_arcs(&cut))[0].can_time());
    }
}

/// The strings of `v` as &str.
fn refs(v: &[String]) -> Vec<&str> {
    v.iter().map(|s| s.as_str()).collect()
}

/// A net from `driver` to `loads` (the RC does not matter here).
fn net(driver: &str, loads: &[&str]) -> crate::path::RcNet {
    crate::path::RcNet {
        name: driver.replace('/', "_"),
        driver: driver.into(),
        loads: loads.iter().map(|p| crate::path::RcLoad { pin: p.to_string(), length_um: 1.0, r_ohm: 1.0, c_pf: 0.001 }).collect(),
        caps: vec![],
        res: vec![],
    }
}

/// The spine written out as a literal path: clock port clk through clk_root (clkbuf_4)
/// to both flops' CLK, ff_launch/Q through u_ao (a2bb2o_1, pin B1) to
/// ff_capture/D. `direct` names the flops whose CLK the port drives without
/// the buffer.
fn literal_path(direct: &[&str]) -> crate::path::Path {
    use crate::path::Instance;
    let inst = |name: &str, cell: &str, clock: Option<&str>| Instance { name: name.into(), cell: cell.into(), clock: clock.map(|c| c.into()) };
    let clk = |f: &str| format!("{f}/CLK");
    let (by_port, by_buf): (Vec<&str>, Vec<&str>) = ["ff_launch", "ff_capture"].into_iter().partition(|f| direct.contains(f));
    let by_port: Vec<String> = std::iter::once("clk_root/A".to_string()).chain(by_port.iter().map(|f| clk(f))).collect();
    let by_buf: Vec<String> = by_buf.iter().map(|f| clk(f)).collect();
    crate::path::Path {
        module: "spine".into(),
        instances: vec![inst("clk_root", BUF, None), inst("ff_launch", FF, Some("CLK")), inst("u_ao", AO, None), inst("ff_capture", FF, Some("CLK"))],
        nets: vec![
            net("clk", &refs(&by_port)),
            net("clk_root/X", &refs(&by_buf)),
            net("ff_launch/Q", &["u_ao/B1"]),
            net("u_ao/X", &["ff_capture/D"]),
        ],
        ports: crate::path::Ports { inputs: vec!["clk".into()], outputs: vec![] },
        clock_port: "clk".into(),
        launch: "ff_launch".into(),
        capture: "ff_capture".into(),
        case: Default::default(),
        corner: "tt".into(),
        rc: "nom".into(),
    }
}

#[test]
fn a_clock_path_that_passes_no_cell_arc_is_an_error() {
    // The literal path gives the spine's needs; with the clock port
    // wired straight to one flop's CLK (the launch or the capture one, the
    // other clock path still buffered), that clock path passes no cell arc:
    // an error naming it, never a path that needs nothing.
    let got = spine_needs(&literal_path(&[])).unwrap();
    let want = spine_literal();
    assert_eq!(got.len(), want.len());
    for (g, w) in got.iter().zip(&want) {
        assert_eq!((&g.arcs, g.spine), (&w.arcs, w.spine), "{}", g.path);
    }
    for (flop, which) in [("ff_launch", "launch clock path"), ("ff_capture", "capture clock path")] {
        let e = spine_needs(&literal_path(&[flop])).unwrap_err();
        assert!(e.contains(&format!("the {which} clk -> {flop}/CLK passes no cell arc")), "{e}");
    }
    let e = spine_needs(&literal_path(&["ff_launch", "ff_capture"])).unwrap_err();
    assert!(e.contains("launch clock path") && e.contains("passes no cell arc"), "{e}");
}

#[test]
fn spine_needs_found_from_the_built_path() {
    let spec = Spec::default_spec();
    let lef = spec.kit_file(&spec.rc_corners[0].tech_lef).expect("PDK_ROOT and the kit's technology LEF");
    let tech = crate::formats::lef::read_tech_lef(&std::fs::read_to_string(lef).unwrap()).unwrap();
    let path = crate::path::Path::from_spec(&spec, &tech, 0).unwrap();
    let got = spine_needs(&path).unwrap();
    let want = spine_literal();
    assert_eq!(got.len(), want.len());
    for (g, w) in got.iter().zip(&want) {
        assert_eq!((&g.arcs, g.spine), (&w.arcs, w.spine), "{}", g.path);
    }
    assert!(got[1].path.contains("ff_capture/D") && got[3].path.starts_with("setup") && got[4].path.starts_with("hold"));
}
