//! Unit tests of src/sim/pool/eta.rs.

use super::*;

fn line(elapsed_s: f64, left_s: f64) -> EtaLine {
    EtaLine { elapsed_s, left_s }
}

#[test]
fn a_long_session_last_in_the_queue_counts_at_its_length() {
    // 2 workers free, four 1 s sessions then one of 10 s: the four take 2 s
    // on the two workers, then the long one runs alone for 10 s.
    assert_eq!(list_schedule(&[], &[1.0, 1.0, 1.0, 1.0, 10.0], 2), 12.0);
    // The work shared among the workers would say 7 s.
    assert!(list_schedule(&[], &[1.0, 1.0, 1.0, 1.0, 10.0], 2) > 14.0 / 2.0);
    // First in the queue, the long one runs beside the four short ones.
    assert_eq!(list_schedule(&[], &[10.0, 1.0, 1.0, 1.0, 1.0], 2), 10.0);
}

#[test]
fn a_running_session_nearly_done_frees_its_worker_first() {
    // Worker 0 has 0.5 s left, worker 1 has 8 s: both queued 3 s sessions go
    // to worker 0 (done at 6.5 s), and worker 1 ends last at 8 s.
    assert_eq!(list_schedule(&[0.5, 8.0], &[3.0, 3.0], 2), 8.0);
    // In the other order of the workers, the same.
    assert_eq!(list_schedule(&[8.0, 0.5], &[3.0, 3.0], 2), 8.0);
    // A third queued 3 s session goes to worker 0, free again at 6.5 s, and
    // is done at 9.5 s.
    assert_eq!(list_schedule(&[0.5, 8.0], &[3.0, 3.0, 3.0], 2), 9.5);
    // A running session past its expected length holds its worker for 0 s.
    assert_eq!(list_schedule(&[-4.0, 1.0], &[2.0], 2), 2.0);
}

#[test]
fn more_workers_than_sessions_run_every_session_at_once() {
    // 8 workers, one running with 2 s left, two queued of 5 s and 1 s: each
    // gets a free worker; the 5 s one ends last.
    assert_eq!(list_schedule(&[2.0], &[5.0, 1.0], 8), 5.0);
    assert_eq!(list_schedule(&[2.0], &[1.0, 5.0], 8), 5.0);
    // Nothing running or queued: nothing left.
    assert_eq!(list_schedule(&[], &[], 4), 0.0);
    // Zero workers count as one.
    assert_eq!(list_schedule(&[], &[1.0, 2.0], 0), 3.0);
}

#[test]
fn each_class_scales_by_its_own_ratio_and_an_unseen_class_by_the_overall_one() {
    // Class a: 10 s for 5 units (2 s a unit); class b: 3 s for 3 units (1 s a
    // unit); overall 13 s for 8 units. Added in both orders.
    for order in [[("a", 10.0, 5.0), ("b", 3.0, 3.0)], [("b", 3.0, 3.0), ("a", 10.0, 5.0)]] {
        let mut r = Rates::default();
        assert_eq!(r.s_per_unit("a"), None);
        for (c, s, u) in order {
            r.add(c, s, u);
        }
        assert_eq!(r.s_per_unit("a"), Some(2.0));
        assert_eq!(r.s_per_unit("b"), Some(1.0));
        assert_eq!(r.s_per_unit("c"), Some(13.0 / 8.0));
        assert_eq!(r.expected_s("a", 4.0), Some(8.0));
        assert_eq!(r.expected_s("b", 4.0), Some(4.0));
        assert_eq!(r.expected_s("c", 8.0), Some(13.0));
    }
}

#[test]
fn a_class_with_no_length_falls_back_and_nothing_ended_gives_no_rate() {
    let mut r = Rates::default();
    r.add("z", 5.0, 0.0);
    // Nothing with a length has ended: no rate for any class.
    assert_eq!(r.s_per_unit("z"), None);
    assert_eq!(left_s(&r, &[Open { class: "z", cost: 1.0, ran_s: None }], 2), None);
    r.add("a", 6.0, 2.0);
    // z has no length of its own: the overall ratio over sessions with one.
    assert_eq!(r.s_per_unit("z"), Some(3.0));
    // A length that is not a finite positive number counts as 0.
    assert_eq!(r.expected_s("a", f64::NAN), Some(0.0));
    assert_eq!(r.expected_s("a", -1.0), Some(0.0));
    let c = r.classes();
    assert_eq!(c.len(), 2);
    assert_eq!((c[0].class.as_str(), c[0].sessions, c[0].seconds, c[0].cost), ("a", 1, 6.0, 2.0));
    assert_eq!((c[1].class.as_str(), c[1].sessions, c[1].seconds, c[1].cost), ("z", 1, 5.0, 0.0));
}

#[test]
fn time_left_plays_the_rest_of_the_schedule_with_each_class_rate() {
    let mut r = Rates::default();
    r.add("slow", 40.0, 10.0); // 4 s a unit
    r.add("fast", 5.0, 10.0); // 0.5 s a unit
    // 2 workers: a slow session of 3 units that has run 2 s (10 s left), a
    // fast one of 4 units that has run 1 s (1 s left); queued: a fast one of
    // 10 units (5 s), then a slow one of 2 units (8 s).
    let open = [
        Open { class: "slow", cost: 3.0, ran_s: Some(2.0) },
        Open { class: "fast", cost: 4.0, ran_s: Some(1.0) },
        Open { class: "fast", cost: 10.0, ran_s: None },
        Open { class: "slow", cost: 2.0, ran_s: None },
    ];
    // Worker 1 frees at 1 s, runs the fast one to 6 s and the slow one to
    // 14 s; worker 0 ends at 10 s.
    assert_eq!(left_s(&r, &open, 2), Some(14.0));
    // One rate for both classes (the overall 45 s over 20 units) would say
    // otherwise.
    let mut one = Rates::default();
    one.add("x", 45.0, 20.0);
    let same: Vec<Open> = open.iter().map(|o| Open { class: "x", ..o.clone() }).collect();
    assert_ne!(left_s(&one, &same, 2), Some(14.0));
}

#[test]
fn error_rows_take_the_last_line_at_or_before_each_share() {
    // A pool of 100 s; lines at 5, 20, 30, 60 and 100 s.
    let lines = [line(5.0, 50.0), line(20.0, 60.0), line(30.0, 70.0), line(60.0, 20.0), line(100.0, 0.0)];
    let rows = error_rows(&lines, 100.0, &[0.01, 0.1, 0.25, 0.5, 0.75]);
    assert_eq!(rows[0], None);
    let r = rows[1].unwrap();
    assert_eq!((r.elapsed_s, r.estimate_s, r.actual_s), (5.0, 50.0, 95.0));
    let r = rows[2].unwrap();
    assert_eq!((r.elapsed_s, r.estimate_s, r.actual_s), (20.0, 60.0, 80.0));
    assert_eq!(r.ratio(), 0.75);
    let r = rows[3].unwrap();
    assert_eq!((r.elapsed_s, r.estimate_s, r.actual_s), (30.0, 70.0, 70.0));
    assert_eq!(r.ratio(), 1.0);
    let r = rows[4].unwrap();
    assert_eq!((r.elapsed_s, r.estimate_s, r.actual_s), (60.0, 20.0, 40.0));
    assert_eq!(r.ratio(), 0.5);
}

#[test]
fn largest_ratios_each_way_over_lines_with_time_left() {
    // Pool of 100 s. At 10 s: 45 s said, 90 left (under by 2); at 40 s: 90
    // said, 60 left (over by 1.5); at 95 s: 50 said, 5 left (over by 10, but
    // less than 10% of the wall time was left: not counted).
    let lines = [line(10.0, 45.0), line(40.0, 90.0), line(95.0, 50.0)];
    let ((over, at_o), (under, at_u)) = largest_ratios(&lines, 100.0, 0.1).unwrap();
    assert_eq!((over, at_o), (1.5, 40.0));
    assert_eq!((under, at_u), (2.0, 10.0));
    // In the other order of the lines, the same.
    let rev: Vec<EtaLine> = lines.iter().rev().copied().collect();
    let ((over, _), (under, _)) = largest_ratios(&rev, 100.0, 0.1).unwrap();
    assert_eq!((over, under), (1.5, 2.0));
    // An estimate of 0 with time left is infinitely low.
    let ((_, _), (under, _)) = largest_ratios(&[line(10.0, 0.0)], 100.0, 0.1).unwrap();
    assert!(under.is_infinite());
    // No line with enough time left: nothing to say.
    assert_eq!(largest_ratios(&[line(95.0, 1.0)], 100.0, 0.1), None);
    assert_eq!(largest_ratios(&[], 100.0, 0.1), None);
}

#[test]
fn a_class_not_seen_takes_its_familys_ratio_before_the_overall_one() {
    assert_eq!(family("step check: direct comb gate"), "direct");
    assert_eq!(family("direct flop ramp"), "direct");
    assert_eq!(family("characterize comb gate"), "characterize");
    assert_eq!(family("path"), "path");
    assert_eq!(family(""), "");
    // Characterization at 15 s a unit, direct runs at 3 (the step check's at
    // 2, the run's own at 4); overall (30 + 6 + 8) / (2 + 3 + 2) s a unit.
    let adds = [("characterize comb gate", 30.0, 2.0), ("step check: direct comb gate", 6.0, 3.0), ("direct flop gate", 8.0, 2.0)];
    for rev in [false, true] {
        let mut r = Rates::default();
        let mut a = adds.to_vec();
        if rev {
            a.reverse();
        }
        for (c, s, u) in a {
            r.add(c, s, u);
        }
        // A class seen: its own.
        assert_eq!(r.s_per_unit("direct flop gate"), Some(4.0));
        // Not seen, its family seen: the family's (14 s over 5 units).
        assert_eq!(r.s_per_unit("direct comb gate"), Some(14.0 / 5.0));
        assert_eq!(r.s_per_unit("step check: characterize flop gate"), Some(15.0));
        // Neither: every session's.
        assert_eq!(r.s_per_unit("path"), Some(44.0 / 7.0));
    }
}

fn w(class: &str) -> f64 {
    match class {
        "characterize comb gate" => 1.0,
        "direct comb gate" => 0.5,
        "step check: direct comb gate" => 0.25,
        "bad" => f64::NAN,
        _ => 1.0,
    }
}

#[test]
fn with_weights_a_class_not_seen_takes_the_weighted_ratio_times_its_weight() {
    // The step check's direct runs: 10 s over 20 units at weight 0.25, so 2 s
    // a weighted unit.
    let mut r = Rates::with_weights(w);
    r.add("step check: direct comb gate", 10.0, 20.0);
    // Seen: its own 0.5 s a unit, no weight.
    assert_eq!(r.s_per_unit("step check: direct comb gate"), Some(0.5));
    // Same family: 2 s a weighted unit times 0.5.
    assert_eq!(r.s_per_unit("direct comb gate"), Some(1.0));
    // Another family: every class's, 2 s times 1.
    assert_eq!(r.s_per_unit("characterize comb gate"), Some(2.0));
    // A weight that is not a finite positive number counts as 1.
    assert_eq!(r.s_per_unit("bad"), Some(2.0));
    // Without weights, the plain ratio.
    let mut plain = Rates::default();
    plain.add("step check: direct comb gate", 10.0, 20.0);
    assert_eq!(plain.s_per_unit("characterize comb gate"), Some(0.5));
    // Two classes seen, in both orders: 10 s over 20 units at 0.25 and 6 s
    // over 6 units at 1: 16 s over 11 weighted units.
    for rev in [false, true] {
        let mut r = Rates::with_weights(w);
        let adds = if rev { [("characterize comb gate", 6.0, 6.0), ("step check: direct comb gate", 10.0, 20.0)] } else { [("step check: direct comb gate", 10.0, 20.0), ("characterize comb gate", 6.0, 6.0)] };
        for (c, s, u) in adds {
            r.add(c, s, u);
        }
        assert_eq!(r.s_per_unit("path"), Some(16.0 / 11.0));
        assert_eq!(r.s_per_unit("direct comb gate"), Some(2.0 * 0.5));
    }
}
