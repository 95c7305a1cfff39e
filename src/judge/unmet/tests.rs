//! Unit tests of src/judge/unmet.rs.

use super::*;

#[test]
fn names_every_item_of_the_issue() {
    let text: String = not_built().iter().map(|r| format!("{} {}\n", r.item, r.why)).collect();
    for needle in [
        "dfrtp_2", "sdfxtp_1", "edfxtp_1", "dlxtp_1", "dlclkp_1", "recovery", "removal", "latch D->Q",
        "clock-gating", "min_pulse_width", "random", "loops", "asynchronous", "start cell", "case value",
        "bisection", "pushout", "one-stage", "1.5-stage", "10%", "histogram", "hold-side", "borrowing",
        "ss_100C_1v60", "playback",
    ] {
        assert!(text.contains(needle), "unmet list lacks {needle}");
    }
}

#[test]
fn missing_run_file_is_an_error() {
    let d = std::env::temp_dir().join("eclat-unmet-test-none");
    let _ = std::fs::create_dir_all(&d);
    let _ = std::fs::remove_file(d.join("unmet.json"));
    assert!(list(Some(&d)).is_err());
}
