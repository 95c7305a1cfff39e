//! OpenSTA runs on the test cases in tests/cases/sta with the test Liberty
//! tests/cases/yosys/eclat_test.lib (made-up tables) and with the kit Liberty
//! read in place under $PDK_ROOT. These tests run sta; a missing sta or kit fails.

use eclat::model::Edge;
use eclat::sta::{self, PathDelay};
use std::path::{Path, PathBuf};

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
        &run_dir("time_path_test_lib"),
    )
    .unwrap();
    assert_eq!(t.paths.len(), 4);
    for p in &t.paths {
        assert_eq!(p.launch_clock.first().unwrap().pin, "clk");
        assert_eq!(p.launch_clock.last().unwrap().pin, "ff_launch/CLK");
        assert_eq!(p.capture_clock.last().unwrap().pin, "ff_capture/CLK");
        assert_eq!(p.data.first().unwrap().pin, "ff_launch/Q");
    }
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
    // ff_capture/Q ends no checked path: OpenSTA prints "No paths found.".
    let e = sta::time_path(
        &test_lib(),
        &case("sta/spine.v"),
        "spine",
        &case("sta/spine.sdc"),
        &case("sta/spine.spef"),
        None,
        "ff_capture/Q",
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
        assert_eq!(a.len(), 2);
        // The two sums differ by more than 1 ps, so swapped edges fail.
        assert!(
            (a[&Edge::Rise] - rise).abs() < 0.001,
            "{name} rise {} vs {rise}",
            a[&Edge::Rise]
        );
        assert!(
            (a[&Edge::Fall] - fall).abs() < 0.001,
            "{name} fall {} vs {fall}",
            a[&Edge::Fall]
        );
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
