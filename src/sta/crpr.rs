//! The clock reconvergence common pin: the last pin the launch and capture clock
//! paths OpenSTA reported share, checked against the pin Eclat computes.
//! (OpenSTA prints its own common pin only under `sta::set_debug crpr 2`; the
//! check here reads the expanded clock paths instead.)

use super::report::{StaPath, StaTiming};

/// The last pin of the common start of the launch and capture clock paths of one
/// path (pins compared by name), or None when the first pins differ.
pub fn common_clock_pin(path: &StaPath) -> Option<String> {
    let mut last = None;
    for (a, b) in path.launch_clock.iter().zip(&path.capture_clock) {
        if a.pin != b.pin {
            break;
        }
        last = Some(a.pin.clone());
    }
    last
}

/// For every path of `timing`, the last pin its launch and capture clock paths
/// share equals `expected_common_pin`. No path, no shared pin, or another pin is
/// an error naming the path.
pub fn check_crpr_common(timing: &StaTiming, expected_common_pin: &str) -> Result<(), String> {
    if timing.paths.is_empty() {
        return Err("CRPR check: no paths".into());
    }
    for p in &timing.paths {
        let what = format!(
            "{} {} path to {}",
            p.path_delay.word(),
            p.end_edge.word(),
            p.endpoint
        );
        match common_clock_pin(p) {
            None => {
                return Err(format!(
                    "CRPR check, {what}: launch and capture clock paths share no pin"
                ));
            }
            Some(c) if c != expected_common_pin => {
                return Err(format!(
                    "CRPR check, {what}: last shared clock pin is {c}, Eclat expects {expected_common_pin}"
                ));
            }
            Some(_) => {}
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::Edge;
    use crate::sta::report::{PathDelay, parse_reports};

    fn timing() -> StaTiming {
        let p = std::path::Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/sta/time_path_test_lib.out");
        let t = std::fs::read_to_string(p).unwrap();
        let want = [
            (PathDelay::Max, Edge::Rise),
            (PathDelay::Max, Edge::Fall),
            (PathDelay::Min, Edge::Rise),
            (PathDelay::Min, Edge::Fall),
        ];
        StaTiming {
            paths: parse_reports(&t, &want, "ff_capture/D").unwrap(),
        }
    }

    #[test]
    fn common_pin_matches() {
        let t = timing();
        check_crpr_common(&t, "clk_root/X").unwrap();
        // One pin before and one pin past the common pin fail.
        assert!(check_crpr_common(&t, "clk_root/A").is_err());
        assert!(check_crpr_common(&t, "clk_br_launch/A").is_err());
        assert!(check_crpr_common(&t, "clk_br_capture/A").is_err());
    }

    #[test]
    fn differing_clock_paths_fail() {
        let mut t = timing();
        // The capture clock leaves the launch clock path one pin earlier.
        t.paths[1].capture_clock[2].pin = "clk_root2/X".into();
        let e = check_crpr_common(&t, "clk_root/X").unwrap_err();
        assert!(e.contains("clk_root/A"), "{e}");
        // No shared pin at all.
        let mut t = timing();
        t.paths[0].capture_clock[0].pin = "clk2".into();
        assert!(check_crpr_common(&t, "clk_root/X").is_err());
        // No paths, or a path with an empty clock path.
        assert!(check_crpr_common(&StaTiming { paths: vec![] }, "clk_root/X").is_err());
        let mut t = timing();
        t.paths[3].launch_clock.clear();
        assert!(check_crpr_common(&t, "clk_root/X").is_err());
    }

    #[test]
    fn launch_and_capture_in_both_orders() {
        let t = timing();
        let mut p = t.paths[0].clone();
        assert_eq!(common_clock_pin(&p).as_deref(), Some("clk_root/X"));
        std::mem::swap(&mut p.launch_clock, &mut p.capture_clock);
        assert_eq!(common_clock_pin(&p).as_deref(), Some("clk_root/X"));
        // Unequal lengths, both orders.
        p.capture_clock.truncate(3);
        assert_eq!(common_clock_pin(&p).as_deref(), Some("clk_root/X"));
        std::mem::swap(&mut p.launch_clock, &mut p.capture_clock);
        assert_eq!(common_clock_pin(&p).as_deref(), Some("clk_root/X"));
    }
}
