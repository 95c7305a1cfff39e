//! Unit tests of src/path.rs.

use super::*;
use crate::formats::lef::read_tech_lef;

/// The default spec's path with its tech LEF (kit files under $PDK_ROOT).
pub(crate) fn spine() -> (Spec, Path) {
    let s = Spec::default_spec();
    let t = std::fs::read_to_string(s.kit_file(&s.rc_corners[0].tech_lef).unwrap()).unwrap();
    let tech = read_tech_lef(&t).unwrap();
    let p = Path::from_spec(&s, &tech, 0).unwrap();
    (s, p)
}

/// A regression check, not a check of correctness: compares written text with
/// the committed case tests/cases/path/<name>, a file the product itself wrote
/// (with ECLAT_WRITE_CASES=1 in the environment it writes the case instead), so
/// it shows only that the output did not change since the case was written.
/// It is not a check of the text's content: that rests on each caller's own
/// asserts. A check by another tool exists for three of the files and is not
/// part of this one: tests/sta.rs (din_hold_and_setup_met_with_kit_lib) has
/// OpenSTA read the committed spine.v, spine.spef and spine.sdc and fails on a
/// line that starts with Warning or Error; no tool test reads
/// spine_synthetic.sdf.
pub(crate) fn regression_check_case(name: &str, text: &str) {
    let p = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/path").join(name);
    if std::env::var("ECLAT_WRITE_CASES").is_ok_and(|v| v == "1") {
        std::fs::write(&p, text).unwrap();
    }
    let case = std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("case {}: {e}", p.display()));
    assert_eq!(text, case, "regression check: written text differs from the committed case {name} (written by an earlier version)");
}

#[test]
fn met1_wire_of_100um() {
    let s = Spec::default_spec();
    let t = std::fs::read_to_string(s.kit_file(&s.rc_corners[0].tech_lef).unwrap()).unwrap();
    let tech = read_tech_lef(&t).unwrap();
    let (r, c) = wire_rc(tech.layer("met1").unwrap(), 100.0);
    // 100 um / 0.14 um = 714.2857 squares at 0.125 ohm.
    assert!((r - 89.285714).abs() < 1e-5, "{r}");
    // 25.7784e-6 * 14 um^2 + 2 * 40.567e-6 * 100 um.
    let want = 25.7784e-6 * 14.0 + 81.134e-4;
    assert!((c - want).abs() < 1e-12, "{c} {want}");
    assert!((c - 0.008474).abs() < 1e-6);
}

#[test]
fn nets_and_pi_sections() {
    let (s, p) = spine();
    let trunk = p.nets.iter().find(|n| n.name == "clk_trunk").unwrap();
    assert_eq!(trunk.res.len(), 2 * s.path.segments);
    // 2 loads, 3 inner nodes each, plus driver and 2 load pins.
    assert_eq!(trunk.caps.len(), 1 + 2 * 3 + 2);
    assert_eq!(trunk.caps[0].node, "clk_root/X");
    assert!(trunk.caps.iter().any(|c| c.node == "clk_trunk:6"));
    let sum_load_c: f64 = trunk.loads.iter().map(|l| l.c_pf).sum();
    assert!((trunk.total_cap() - sum_load_c).abs() < 1e-15);
    let sum_load_r: f64 = trunk.loads.iter().map(|l| l.r_ohm).sum();
    assert!((trunk.total_res() - sum_load_r).abs() < 1e-9);
    // 150 um of met1 in all.
    assert!((sum_load_r - 0.125 * 150.0 / 0.14).abs() < 1e-9);
}

#[test]
fn clock_paths_data_path_and_crpr() {
    let (_, p) = spine();
    assert_eq!(
        p.clock_pins_to("ff_capture").unwrap(),
        ["clk", "clk_root/A", "clk_root/X", "clk_br_capture/A", "clk_br_capture/X", "ff_capture/CLK"]
    );
    assert_eq!(
        p.clock_pins_to("ff_launch").unwrap(),
        ["clk", "clk_root/A", "clk_root/X", "clk_br_launch/A", "clk_br_launch/X", "ff_launch/CLK"]
    );
    assert_eq!(
        p.data_pins().unwrap(),
        ["ff_launch/CLK", "ff_launch/Q", "u_logic/B1", "u_logic/X", "ff_capture/D"]
    );
    assert_eq!(p.crpr_common_point().unwrap(), "clk_root/X");
    assert!(p.clock_pins_to("u_logic").is_err());
}

#[test]
fn crpr_point_moves_with_the_structure() {
    // Both flops on one branch: the common point becomes that branch's output.
    let text = crate::spec::DEFAULT_SPEC.replace(
        "driver = \"clk_br_capture/X\"\nloads = [{ pin = \"ff_capture/CLK\"",
        "driver = \"clk_br_launch/X\"\nloads = [{ pin = \"ff_capture/CLK\"",
    );
    assert_ne!(text, crate::spec::DEFAULT_SPEC);
    let s = Spec::parse(&text).unwrap();
    let t = std::fs::read_to_string(s.kit_file(&s.rc_corners[0].tech_lef).unwrap()).unwrap();
    let p = Path::from_spec(&s, &read_tech_lef(&t).unwrap(), 0).unwrap();
    assert_eq!(p.crpr_common_point().unwrap(), "clk_br_launch/X");
}

#[test]
fn bad_specs_fail() {
    let s = Spec::default_spec();
    let t = std::fs::read_to_string(s.kit_file(&s.rc_corners[0].tech_lef).unwrap()).unwrap();
    let tech = read_tech_lef(&t).unwrap();
    let bad = |from: &str, to: &str| {
        let text = crate::spec::DEFAULT_SPEC.replace(from, to);
        assert_ne!(text, crate::spec::DEFAULT_SPEC, "{from}");
        let s = Spec::parse(&text).unwrap();
        Path::from_spec(&s, &tech, 0).unwrap_err()
    };
    assert!(bad("layer = \"met1\"", "layer = \"met9\"").contains("met9"));
    assert!(bad("pin = \"clk_root/A\"", "pin = \"nobody/A\"").contains("nobody"));
    assert!(bad("name = \"dout\"\ndriver", "name = \"qout\"\ndriver").contains("port"));
    // The spec check refuses a wire length that is not a positive finite
    // number (spec::tests); the path refuses it too in a spec made in code.
    assert!(Spec::parse(&crate::spec::DEFAULT_SPEC.replace("length_um = 20.0", "length_um = 0.0")).is_err());
    for x in [0.0, -1.0, f64::NAN, f64::INFINITY] {
        let mut s = Spec::default_spec();
        s.path.nets[0].loads[0].length_um = x;
        assert!(Path::from_spec(&s, &tech, 0).unwrap_err().contains("length"), "{x}");
    }
    assert!(Path::from_spec(&s, &tech, 3).is_err());
}
