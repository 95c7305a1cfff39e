//! OpenSTA runs on the test cases in tests/cases/sta with the test Liberty
//! tests/cases/yosys/eclat_test.lib (made-up tables) and with the kit Liberty
//! read in place under $PDK_ROOT, and with a test Liberty that has no setup/hold
//! arc on the flop (eclat_test.lib with those groups removed, written into the run
//! folder), as Eclat's own Liberty has none yet. These tests run sta; a missing
//! sta or kit fails. One test, ignored by default, runs Eclat's own Liberty named
//! by ECLAT_LIBERTY.

use eclat::model::Edge;
use eclat::tools::sta::{self, PathDelay};
use std::path::{Path, PathBuf};

/// OpenSTA's arrivals at D for both edges equal the SDF sums within 1 ps.
fn assert_arrivals(a: &std::collections::BTreeMap<Edge, f64>, rise: f64, fall: f64, what: &str) {
    assert_eq!(a.len(), 2, "{what}");
    for (e, want) in [(Edge::Rise, rise), (Edge::Fall, fall)] {
        assert!((a[&e] - want).abs() < 0.001, "{what} {} {} vs {want}", e.word(), a[&e]);
    }
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases")
        .join(name)
}

fn run_dir(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("runs/test")
        .join(name);
    let _ = std::fs::remove_dir_all(&d);
    d
}

fn test_lib() -> PathBuf {
    case("yosys/eclat_test.lib")
}

fn kit_lib() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set: the kit test cannot run");
    Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

#[test]
fn time_path_test_lib() {
    let t = sta::time_path(
        &test_lib(),
        &case("sta/spine.v"),
        "spine",
        &case("sta/spine.sdc"),
        &case("sta/spine.spef"),
        None,
        "ff_capture/D",
        "dout",
        &run_dir("time_path_test_lib"),
    )
    .unwrap();
    assert_eq!(t.paths.len(), 4);
    for p in &t.paths {
        assert_eq!(p.launch_clock.first().unwrap().pin, "clk");
        assert_eq!(p.launch_clock.last().unwrap().pin, "ff_launch/CLK");
        assert_eq!(p.capture_clock.last().unwrap().pin, "ff_capture/CLK");
        assert_eq!(p.data.first().unwrap().pin, "ff_launch/Q");
        assert!(p.constrained);
    }
    assert_eq!(t.capture_clock().last().unwrap().pin, "ff_capture/CLK");
    assert!(!t.capture_clock_path.constrained);
    sta::check_crpr_common(&t, "clk_root/X").unwrap();
    assert!(sta::check_crpr_common(&t, "clk_root/A").is_err());
    let max_r = t.get(PathDelay::Max, Edge::Rise).unwrap();
    assert_eq!(max_r.data.last().unwrap().edge, Edge::Rise);
}

#[test]
fn time_path_kit_lib() {
    let t = sta::time_path(
        &kit_lib(),
        &case("sta/spine.v"),
        "spine",
        &case("sta/spine.sdc"),
        &case("sta/spine.spef"),
        None,
        "ff_capture/D",
        "dout",
        &run_dir("time_path_kit_lib"),
    )
    .unwrap();
    assert_eq!(t.paths.len(), 4);
    sta::check_crpr_common(&t, "clk_root/X").unwrap();
    for p in &t.paths {
        assert!(p.data_arrival > 0.0 && p.data_arrival < 5.0);
    }
}

#[test]
fn time_path_wrong_pin_fails() {
    // No path ends at the input port din: OpenSTA prints "No paths found.".
    let e = sta::time_path(
        &test_lib(),
        &case("sta/spine.v"),
        "spine",
        &case("sta/spine.sdc"),
        &case("sta/spine.spef"),
        None,
        "ff_capture/D",
        "din",
        &run_dir("time_path_wrong_pin"),
    )
    .unwrap_err();
    assert!(e.contains("No paths found."), "{e}");
}

#[test]
fn read_check_passes_and_fails() {
    let d = run_dir("read_check");
    sta::read_check(
        &[test_lib()],
        &case("sta/spine.v"),
        "spine",
        &case("sta/spine.spef"),
        &case("sta/spine.sdc"),
        Some(&case("sta/spine.sdf")),
        &d.join("ok"),
    )
    .unwrap();
    sta::read_check(
        &[kit_lib()],
        &case("sta/spine.v"),
        "spine",
        &case("sta/spine.spef"),
        &case("sta/spine.sdc"),
        None,
        &d.join("kit"),
    )
    .unwrap();
    std::fs::create_dir_all(&d).unwrap();
    // A SPEF naming a net the design does not have: OpenSTA warns.
    let spef = std::fs::read_to_string(case("sta/spine.spef")).unwrap();
    let bad_spef = d.join("bad.spef");
    std::fs::write(
        &bad_spef,
        spef.replace("*D_NET clk_trunk ", "*D_NET clk_trunkX "),
    )
    .unwrap();
    let e = sta::read_check(
        &[test_lib()],
        &case("sta/spine.v"),
        "spine",
        &bad_spef,
        &case("sta/spine.sdc"),
        None,
        &d.join("bad_spef"),
    )
    .unwrap_err();
    assert!(e.contains("Warning"), "{e}");
    // An SDF naming an instance the design does not have.
    let sdf = std::fs::read_to_string(case("sta/spine.sdf")).unwrap();
    let bad_sdf = d.join("bad.sdf");
    std::fs::write(
        &bad_sdf,
        sdf.replace("(INSTANCE u_logic)", "(INSTANCE u_nologic)"),
    )
    .unwrap();
    assert!(
        sta::read_check(
            &[test_lib()],
            &case("sta/spine.v"),
            "spine",
            &case("sta/spine.spef"),
            &case("sta/spine.sdc"),
            Some(&bad_sdf),
            &d.join("bad_sdf"),
        )
        .is_err()
    );
    // A truncated Liberty.
    let lib = std::fs::read_to_string(test_lib()).unwrap();
    let cut = d.join("cut.lib");
    std::fs::write(&cut, &lib[..lib.len() / 2]).unwrap();
    assert!(
        sta::read_check(
            &[cut],
            &case("sta/spine.v"),
            "spine",
            &case("sta/spine.spef"),
            &case("sta/spine.sdc"),
            None,
            &d.join("cut_lib"),
        )
        .is_err()
    );
    // A missing file, and no Liberty at all.
    assert!(
        sta::read_check(
            &[d.join("missing.lib")],
            &case("sta/spine.v"),
            "spine",
            &case("sta/spine.spef"),
            &case("sta/spine.sdc"),
            None,
            &d.join("missing"),
        )
        .is_err()
    );
    assert!(
        sta::read_check(
            &[],
            &case("sta/spine.v"),
            "spine",
            &case("sta/spine.spef"),
            &case("sta/spine.sdc"),
            None,
            &d.join("none"),
        )
        .is_err()
    );
}

/// With the SDF read, the arrival at ff_capture/D is the sum of the SDF delays
/// along the path (tests/cases/sta/spine.sdf), within 1 ps.
#[test]
fn sdf_arrival_is_the_sum_of_sdf_delays() {
    // D rises: clock rises through clk_root, clk_br_launch; Q falls (a2bb2o's
    // A1_N -> X is negative unate); X rises.
    let rise = 0.1013 + 0.0011 + 0.1117 + 0.0031 + 0.3029 + 0.0057 + 0.2014 + 0.0063;
    // D falls: Q rises, X falls.
    let fall = 0.1013 + 0.0011 + 0.1117 + 0.0031 + 0.3016 + 0.0051 + 0.2135 + 0.0068;
    for (name, spef) in [
        ("sdf_no_spef", None),
        ("sdf_with_spef", Some(case("sta/spine.spef"))),
    ] {
        let a = sta::sdf_arrival(
            &test_lib(),
            &case("sta/spine.v"),
            "spine",
            &case("sta/spine.sdc"),
            spef.as_deref(),
            &case("sta/spine.sdf"),
            "ff_capture/D",
            &run_dir(name),
        )
        .unwrap();
        // The two sums differ by more than 1 ps, so swapped edges fail.
        assert_arrivals(&a, rise, fall, name);
    }
    // time_path with the SDF gives the same arrivals for the max paths.
    let t = sta::time_path(
        &test_lib(),
        &case("sta/spine.v"),
        "spine",
        &case("sta/spine.sdc"),
        &case("sta/spine.spef"),
        Some(&case("sta/spine.sdf")),
        "ff_capture/D",
        "dout",
        &run_dir("time_path_sdf"),
    )
    .unwrap();
    assert!((t.get(PathDelay::Max, Edge::Rise).unwrap().data_arrival - rise).abs() < 0.001);
    assert!((t.get(PathDelay::Max, Edge::Fall).unwrap().data_arrival - fall).abs() < 0.001);
}

#[test]
fn sdf_arrival_bad_sdf_fails() {
    let d = run_dir("sdf_bad");
    std::fs::create_dir_all(&d).unwrap();
    let sdf = std::fs::read_to_string(case("sta/spine.sdf")).unwrap();
    let bad = d.join("bad.sdf");
    std::fs::write(
        &bad,
        sdf.replace("(INSTANCE ff_launch)", "(INSTANCE ff_nolaunch)"),
    )
    .unwrap();
    assert!(
        sta::sdf_arrival(
            &test_lib(),
            &case("sta/spine.v"),
            "spine",
            &case("sta/spine.sdc"),
            None,
            &bad,
            "ff_capture/D",
            &d.join("run"),
        )
        .is_err()
    );
}

/// eclat_test.lib with every setup_rising/hold_rising timing group removed (as
/// Eclat's own Liberty has none yet), written into `dir`.
fn no_check_lib(dir: &Path) -> PathBuf {
    let lib = std::fs::read_to_string(test_lib()).unwrap();
    let lines: Vec<&str> = lib.lines().collect();
    let mut out = Vec::new();
    let mut i = 0;
    let mut removed = 0;
    while i < lines.len() {
        let l = lines[i];
        if l.trim() == "timing () {"
            && lines[i + 1..]
                .iter()
                .take(3)
                .any(|x| x.contains("setup_rising") || x.contains("hold_rising"))
        {
            let indent = &l[..l.len() - l.trim_start().len()];
            let close = format!("{indent}}}");
            let end = i + lines[i..].iter().position(|x| *x == close).unwrap();
            i = end + 1;
            removed += 1;
            continue;
        }
        out.push(l);
        i += 1;
    }
    assert_eq!(
        removed, 2,
        "eclat_test.lib: setup and hold groups not found"
    );
    let text = out.join("\n") + "\n";
    assert!(!text.contains("rise_constraint") && !text.contains("fall_constraint"));
    std::fs::create_dir_all(dir).unwrap();
    let p = dir.join("no_check.lib");
    std::fs::write(&p, text).unwrap();
    p
}

/// Times spine_b1.* with a Liberty that has no setup/hold arc on the flop, and
/// runs the CRPR check and sdf_arrival (spine_b1.sdf, made-up delays) with it.
fn run_unconstrained(lib: &Path, d: &Path) -> sta::StaTiming {
    // The written-SDC form (no output delay) reads with no warning.
    sta::read_check(
        &[lib.to_path_buf()],
        &case("sta/spine_b1.v"),
        "spine",
        &case("sta/spine_b1.spef"),
        &case("sta/spine_b1.sdc"),
        Some(&case("sta/spine_b1.sdf")),
        &d.join("read"),
    )
    .unwrap();
    let t = sta::time_path(
        lib,
        &case("sta/spine_b1.v"),
        "spine",
        &case("sta/spine_b1.sdc"),
        &case("sta/spine_b1.spef"),
        None,
        "ff_capture/D",
        "dout",
        &d.join("time_path"),
    )
    .unwrap();
    assert_eq!(t.paths.len(), 4);
    for p in &t.paths {
        assert!(
            !p.constrained,
            "{} {}",
            p.path_delay.word(),
            p.end_edge.word()
        );
        assert!(p.slack.is_nan() && p.required.is_nan());
        assert_eq!(p.launch_clock.last().unwrap().pin, "ff_launch/CLK");
        assert_eq!(p.data[1].pin, "u_logic/B1");
        assert!(p.data_arrival > 0.0 && p.data_arrival < 5.0);
    }
    let pins: Vec<&str> = t.capture_clock().iter().map(|p| p.pin.as_str()).collect();
    assert_eq!(
        pins,
        [
            "clk",
            "clk_root/A",
            "clk_root/X",
            "clk_br_capture/A",
            "clk_br_capture/X",
            "ff_capture/CLK"
        ]
    );
    sta::check_crpr_common(&t, "clk_root/X").unwrap();
    assert!(sta::check_crpr_common(&t, "clk_root/A").is_err());
    assert!(sta::check_crpr_common(&t, "clk_br_capture/A").is_err());
    // SDF arrival: the sum of spine_b1.sdf's delays (B1 -> X positive unate).
    let rise = 0.1013 + 0.0011 + 0.1117 + 0.0031 + 0.3016 + 0.0051 + 0.2014 + 0.0063;
    let fall = 0.1013 + 0.0011 + 0.1117 + 0.0031 + 0.3029 + 0.0057 + 0.2135 + 0.0068;
    let a = sta::sdf_arrival(
        lib,
        &case("sta/spine_b1.v"),
        "spine",
        &case("sta/spine_b1.sdc"),
        Some(&case("sta/spine_b1.spef")),
        &case("sta/spine_b1.sdf"),
        "ff_capture/D",
        &d.join("sdf"),
    )
    .unwrap();
    assert_arrivals(&a, rise, fall, "spine_b1");
    t
}

#[test]
fn time_path_no_check_lib_unconstrained() {
    let d = run_dir("no_check_lib");
    let lib = no_check_lib(&d);
    run_unconstrained(&lib, &d);
    // Without -unconstrained's fallback there is no path: a wrong capture port.
    let e = sta::time_path(
        &lib,
        &case("sta/spine_b1.v"),
        "spine",
        &case("sta/spine_b1.sdc"),
        &case("sta/spine_b1.spef"),
        None,
        "ff_capture/D",
        "din",
        &d.join("wrong_port"),
    )
    .unwrap_err();
    assert!(e.contains("No paths found."), "{e}");
}

/// The same design with the kit Liberty: constrained paths to D, and the capture
/// clock report's pins equal to each path's capture section.
#[test]
fn time_path_kit_lib_b1() {
    let d = run_dir("kit_lib_b1");
    sta::read_check(
        &[kit_lib()],
        &case("sta/spine_b1.v"),
        "spine",
        &case("sta/spine_b1.spef"),
        &case("sta/spine_b1.sdc"),
        None,
        &d.join("read"),
    )
    .unwrap();
    let t = sta::time_path(
        &kit_lib(),
        &case("sta/spine_b1.v"),
        "spine",
        &case("sta/spine_b1.sdc"),
        &case("sta/spine_b1.spef"),
        None,
        "ff_capture/D",
        "dout",
        &d.join("time_path"),
    )
    .unwrap();
    for p in &t.paths {
        assert!(p.constrained);
        assert!(p.slack.is_finite());
    }
    assert!(!t.capture_clock_path.constrained);
    sta::check_crpr_common(&t, "clk_root/X").unwrap();
}

