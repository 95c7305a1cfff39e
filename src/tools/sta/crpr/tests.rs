//! Unit tests of src/tools/sta/crpr.rs.

use super::*;
use crate::tools::sta::path_report::parse_labeled;

/// A saved time_path run: four paths to ff_capture/D, then the capture clock.
fn timing(name: &str) -> StaTiming {
    let p = std::path::Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/sta")
        .join(name);
    let t = std::fs::read_to_string(p).unwrap();
    let want = crate::tools::sta::time_path_reports("ff_capture/D", "dout");
    let mut paths = parse_labeled(&t, &want).unwrap();
    let capture_clock_path = paths.pop().unwrap();
    StaTiming {
        paths,
        capture_clock_path,
    }
}

/// Constrained paths (made-up test Liberty with setup/hold arcs).
fn constrained() -> StaTiming {
    timing("time_path_test_lib_capture.out")
}

/// Unconstrained paths (Eclat's Liberty, no setup/hold arcs).
fn unconstrained() -> StaTiming {
    timing("time_path_eclat_unconstrained.out")
}

#[test]
fn common_pin_matches() {
    for t in [constrained(), unconstrained()] {
        check_crpr_common(&t, "clk_root/X").unwrap();
        // One pin before and one pin past the common pin fail.
        assert!(check_crpr_common(&t, "clk_root/A").is_err());
        assert!(check_crpr_common(&t, "clk_br_launch/A").is_err());
        assert!(check_crpr_common(&t, "clk_br_capture/A").is_err());
    }
}

#[test]
fn differing_clock_paths_fail() {
    for t0 in [constrained(), unconstrained()] {
        // The capture clock leaves the launch clock path one pin earlier.
        let mut t = t0.clone();
        t.capture_clock_path.launch_clock[2].pin = "clk_root2/X".into();
        let e = check_crpr_common(&t, "clk_root/X").unwrap_err();
        assert!(e.contains("clk_root/A"), "{e}");
        // No shared pin at all.
        let mut t = t0.clone();
        t.capture_clock_path.launch_clock[0].pin = "clk2".into();
        assert!(check_crpr_common(&t, "clk_root/X").is_err());
        // No capture clock path.
        let mut t = t0.clone();
        t.capture_clock_path.launch_clock.clear();
        assert!(check_crpr_common(&t, "clk_root/X").is_err());
        // No paths, or a path with an empty launch clock path.
        let mut t = t0.clone();
        t.paths.clear();
        assert!(check_crpr_common(&t, "clk_root/X").is_err());
        let mut t = t0.clone();
        t.paths[3].launch_clock.clear();
        assert!(check_crpr_common(&t, "clk_root/X").is_err());
        // A launch path that leaves the clock root one pin earlier.
        let mut t = t0.clone();
        t.paths[1].launch_clock[2].pin = "clk_root2/X".into();
        assert!(check_crpr_common(&t, "clk_root/X").is_err());
    }
}

/// A constrained path's own capture section is checked too, and must hold
/// the pins of the capture-clock report.
#[test]
fn constrained_own_capture_section_checked() {
    let mut t = constrained();
    t.paths[2].capture_clock[2].pin = "clk_root2/X".into();
    let e = check_crpr_common(&t, "clk_root/X").unwrap_err();
    assert!(e.contains("own capture section"), "{e}");
    let mut t = constrained();
    t.paths[0].capture_clock[4].pin = "clk_br_other/X".into();
    let e = check_crpr_common(&t, "clk_root/X").unwrap_err();
    assert!(e.contains("differ from the capture-clock report"), "{e}");
    // The same change on an unconstrained path (no capture section) is moot.
    let t = unconstrained();
    assert!(t.paths.iter().all(|p| p.capture_clock.is_empty()));
}

#[test]
fn launch_and_capture_in_both_orders() {
    let t = constrained();
    let mut a = t.paths[0].launch_clock.clone();
    let mut b = t.capture_clock().to_vec();
    assert_eq!(common_clock_pin(&a, &b).as_deref(), Some("clk_root/X"));
    assert_eq!(common_clock_pin(&b, &a).as_deref(), Some("clk_root/X"));
    // Unequal lengths, both orders.
    b.truncate(3);
    assert_eq!(common_clock_pin(&a, &b).as_deref(), Some("clk_root/X"));
    assert_eq!(common_clock_pin(&b, &a).as_deref(), Some("clk_root/X"));
    a.truncate(2);
    assert_eq!(common_clock_pin(&a, &b).as_deref(), Some("clk_root/A"));
    assert_eq!(common_clock_pin(&b, &a).as_deref(), Some("clk_root/A"));
    assert_eq!(common_clock_pin(&[], &b), None);
}
