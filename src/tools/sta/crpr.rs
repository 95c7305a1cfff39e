//! The clock reconvergence common pin: the last pin the launch and capture clock
//! paths OpenSTA reported share, checked against the pin Eclat computes.
//! (OpenSTA prints its own common pin only under `sta::set_debug crpr 2`; the
//! check here reads the expanded clock paths instead.) The launch clock path is
//! that of each path to the capture D pin; the capture clock path is the launch
//! clock section of the capture-clock report (StaTiming::capture_clock), which
//! exists whether or not the Liberty constrains the capture D pin.

use super::path_report::{StaPoint, StaTiming};

/// The last pin of the common start of a launch and a capture clock path (pins
/// compared by name), or None when the first pins differ or a path is empty.
pub fn common_clock_pin(launch: &[StaPoint], capture: &[StaPoint]) -> Option<String> {
    let mut last = None;
    for (a, b) in launch.iter().zip(capture) {
        if a.pin != b.pin {
            break;
        }
        last = Some(a.pin.clone());
    }
    last
}

/// One pair of clock paths shares `expected` as its last common pin.
fn check_pair(
    what: &str,
    launch: &[StaPoint],
    capture: &[StaPoint],
    expected: &str,
) -> Result<(), String> {
    match common_clock_pin(launch, capture) {
        None => Err(format!(
            "CRPR check, {what}: launch and capture clock paths share no pin"
        )),
        Some(c) if c != expected => Err(format!(
            "CRPR check, {what}: last shared clock pin is {c}, Eclat expects {expected}"
        )),
        Some(_) => Ok(()),
    }
}

/// For every path of `timing`, the last pin its launch clock path shares with the
/// capture clock path of the capture-clock report equals `expected_common_pin`;
/// for a constrained path the same holds with the path's own capture section,
/// and that section's pins are those of the capture-clock report. No path, no
/// capture clock path, no shared pin, or another pin is an error naming the path.
pub fn check_crpr_common(timing: &StaTiming, expected_common_pin: &str) -> Result<(), String> {
    if timing.paths.is_empty() {
        return Err("CRPR check: no paths".into());
    }
    let cap = timing.capture_clock();
    if cap.is_empty() {
        return Err("CRPR check: the capture-clock report has no clock path".into());
    }
    for p in &timing.paths {
        let what = format!(
            "{} {} path to {}",
            p.path_delay.word(),
            p.end_edge.word(),
            p.endpoint
        );
        check_pair(
            &format!("{what} with the capture-clock report"),
            &p.launch_clock,
            cap,
            expected_common_pin,
        )?;
        if p.constrained {
            check_pair(
                &format!("{what} with its own capture section"),
                &p.launch_clock,
                &p.capture_clock,
                expected_common_pin,
            )?;
            let own: Vec<&str> = p.capture_clock.iter().map(|x| x.pin.as_str()).collect();
            let rep: Vec<&str> = cap.iter().map(|x| x.pin.as_str()).collect();
            if own != rep {
                return Err(format!(
                    "CRPR check, {what}: its capture clock pins {own:?} differ from the capture-clock report's {rep:?}"
                ));
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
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
}
