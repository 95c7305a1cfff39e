//! Unit tests of src/run/report/progress.rs.

use super::*;
use crate::results::{ClassTime, EtaLine, PoolProgress};

fn line(elapsed_s: f64, left_s: f64) -> EtaLine {
    EtaLine { elapsed_s, left_s }
}

fn with(p: PoolProgress) -> RunResult {
    RunResult { pool_progress: Some(p), ..RunResult::default() }
}

#[test]
fn the_error_table_gives_each_share_and_the_largest_ratios() {
    // A pool of 200 s. Lines at 15 s (said 90, 185 left: about 2.06 times
    // too low), 60 s (said 140, 140 left), 110 s (said 135, 90 left: 1.5
    // times too high), 160 s (said 30, 40 left), 185 s (said 5, 15 left:
    // under 10% of the wall time left, not in the largest ratios) and 200 s.
    let p = PoolProgress {
        sessions: 6,
        workers: 2,
        wall_s: 200.0,
        estimates: vec![line(15.0, 90.0), line(60.0, 140.0), line(110.0, 135.0), line(160.0, 30.0), line(185.0, 5.0), line(200.0, 0.0)],
        classes: vec![
            ClassTime { class: "a".into(), sessions: 4, seconds: 300.0, cost: 1e8 },
            ClassTime { class: "b".into(), sessions: 2, seconds: 100.0, cost: 1e8 },
        ],
    };
    let text = progress_section(&with(p));
    assert!(text.contains("| 10% | 15.0 s | 90 s | 185 s | 0.49 |"), "{text}");
    assert!(text.contains("| 25% | 15.0 s | 90 s | 185 s | 0.49 |"), "{text}");
    assert!(text.contains("| 50% | 60.0 s | 140 s | 140 s | 1.00 |"), "{text}");
    assert!(text.contains("| 75% | 110.0 s | 135 s | 90 s | 1.50 |"), "{text}");
    assert!(text.contains("| 90% | 160.0 s | 30 s | 40 s | 0.75 |"), "{text}");
    assert!(text.contains("1.50 times too high (at 110.0 s), 2.06 times too low (at 15.0 s)"), "{text}");
    // By class: a 3 s per 1e6 units, b 1, overall 2.
    assert!(text.contains("| a | 4 | 300.0 | 100.00 | 3.00 | 1.50 |"), "{text}");
    assert!(text.contains("| b | 2 | 100.0 | 100.00 | 1.00 | 0.50 |"), "{text}");
    assert!(text.contains("| every class | 6 | 400.0 | 200.00 | 2.00 | 1.00 |"), "{text}");
}

#[test]
fn a_share_before_the_first_line_and_a_pool_that_did_not_run_say_so() {
    let p = PoolProgress { sessions: 2, workers: 1, wall_s: 100.0, estimates: vec![line(30.0, 80.0), line(100.0, 0.0)], classes: vec![] };
    let text = progress_section(&with(p));
    assert!(text.contains("| 10% | no line yet | | | |"), "{text}");
    assert!(text.contains("| 25% | no line yet | | | |"), "{text}");
    assert!(text.contains("| 50% | 30.0 s | 80 s | 70 s | 1.14 |"), "{text}");
    assert!(progress_section(&RunResult::default()).contains("The ngspice pool did not run."));
    let none = PoolProgress { sessions: 1, workers: 1, wall_s: 5.0, estimates: vec![], classes: vec![] };
    assert!(progress_section(&with(none)).contains("No estimate to judge."));
}

#[test]
fn an_estimate_of_zero_with_time_left_is_infinitely_low() {
    let p = PoolProgress { sessions: 2, workers: 1, wall_s: 100.0, estimates: vec![line(20.0, 0.0), line(100.0, 0.0)], classes: vec![] };
    let text = progress_section(&with(p));
    assert!(text.contains("infinite times too low (at 20.0 s)"), "{text}");
}

#[test]
fn the_report_has_the_section() {
    let p = PoolProgress { sessions: 2, workers: 1, wall_s: 100.0, estimates: vec![line(30.0, 80.0)], classes: vec![] };
    let text = crate::run::report::markdown(&crate::spec::Spec::default_spec(), &with(p));
    assert!(text.contains("\n## Progress estimate (the ngspice pool's time left)\n"), "{text}");
}
