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
mod tests;
