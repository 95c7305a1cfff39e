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
        let what = format!("{} {} path to {}", p.path_delay.word(), p.end_edge.word(), p.endpoint);
        match common_clock_pin(p) {
            None => {
                return Err(format!("CRPR check, {what}: launch and capture clock paths share no pin"));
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
