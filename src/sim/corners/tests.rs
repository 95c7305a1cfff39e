use super::*;

#[test]
fn clear_means_a_quarter_to_three_quarters_of_a_hundredth_of_the_step() {
    // Step 3 ps: hundredths of 0.03 ps after 20.9011 ns.
    let (last, step) = (20.9011, 0.003);
    let at = |hundredths: f64| last + hundredths * step / LATTICE_PARTS;
    assert!(!is_clear(last, at(342350.0), step));
    assert!(is_clear(last, at(342350.5), step));
    // Just inside and just outside each end of the clear band.
    assert!(is_clear(last, at(342350.26), step));
    assert!(!is_clear(last, at(342350.24), step));
    assert!(is_clear(last, at(342350.74), step));
    assert!(!is_clear(last, at(342350.76), step));
    // Never at or before the breakpoint itself.
    assert!(!is_clear(last, last - 0.5 * step / LATTICE_PARTS, step));
}

#[test]
fn issue_36s_fourth_edge_moves_off_the_steps() {
    // The third edge ended at 20.9011 ns (as ngspice read it through `$&`);
    // the fourth, asked at 31.17162 ns, was read as 31.1716 ns, 342 350
    // hundredths of the 3 ps step later, and the run aborted there.
    assert!(!is_clear(20.9011, 31.1716, 0.003));
    let t = clear_of_steps(20.9011, 31.1716, 0.003).unwrap();
    assert!((t - (31.1716 + 0.000015)).abs() < 1e-9, "{t}");
    assert!(is_clear(20.9011, t, 0.003));
    // Asked off the steps, a time moves up to the next half hundredth, by
    // less than a hundredth.
    for want in [31.17162, 31.171601, 31.171629, 31.1716149] {
        let t = clear_of_steps(20.9011, want, 0.003).unwrap();
        assert!(t >= want && t - want < 0.00003 && is_clear(20.9011, t, 0.003), "{want}: {t}");
    }
    // At exactly half a hundredth it stays.
    assert!((clear_of_steps(20.9011, 31.171615, 0.003).unwrap() - 31.171615).abs() < 1e-12);
    // The step check's step (0.75 ps) from the same breakpoint.
    let f = clear_of_steps(20.9011, 31.1716, 0.00075).unwrap();
    assert!(f >= 31.1716 && f - 31.1716 < 0.0000075 && is_clear(20.9011, f, 0.00075), "{f}");
}

#[test]
fn a_step_or_time_that_is_not_usable_is_an_error() {
    for step in [0.0, -0.003, f64::NAN, f64::INFINITY] {
        assert!(clear_of_steps(1.0, 2.0, step).is_err(), "{step}");
    }
    assert!(clear_of_steps(1.0, f64::NAN, 0.003).is_err());
    assert!(clear_of_steps(1.0, 1.0, 0.003).is_err());
    assert!(clear_of_steps(1.0, 0.5, 0.003).is_err());
}

#[test]
fn a_row_moves_every_later_time_with_each_placed_corner() {
    // Edge starts on the steps' hundredths after the breakpoint before them.
    let rows = [("a", 0.3, Kind::Free), ("a_end", 0.32, Kind::Fixed), ("b", 1.82, Kind::Free), ("b_end", 1.84, Kind::Fixed), ("w", 2.5, Kind::Follow), ("stop", 2.55, Kind::Free)];
    let p = place_row(&rows, 0.003).unwrap();
    let get = |n: &str| p.iter().find(|(k, _)| k == n).unwrap().1;
    let (a, ae, b, be, w, stop) = (get("a"), get("a_end"), get("b"), get("b_end"), get("w"), get("stop"));
    assert!(is_clear(0.0, a, 0.003) && a >= 0.3 && a - 0.3 < 0.00003, "{a}");
    assert!((ae - a - 0.02).abs() < 1e-12, "an edge's end keeps its ramp: {ae} {a}");
    assert!(is_clear(ae, b, 0.003) && b - ae >= 1.5 - 1e-12 && b - ae < 1.5 + 0.00003, "{b} {ae}");
    assert!((be - b - 0.02).abs() < 1e-12);
    assert!((w - be - 0.66).abs() < 1e-12, "a window end moves with the times before it: {w} {be}");
    assert!(is_clear(be, stop, 0.003) && stop >= w + 0.05 - 1e-12, "{stop}");
    // Returned in the order given, whatever the order of the times.
    let shuffled = [rows[3], rows[0], rows[5], rows[1], rows[4], rows[2]];
    let q = place_row(&shuffled, 0.003).unwrap();
    assert_eq!(q.iter().map(|(k, _)| k.as_str()).collect::<Vec<_>>(), ["b_end", "a", "stop", "a_end", "w", "b"]);
    for (k, t) in &q {
        assert_eq!(*t, get(k), "{k}");
    }
}

#[test]
fn a_row_that_cannot_be_placed_names_the_time() {
    let e = place_row(&[("t1", 0.3, Kind::Free), ("tst", 1.0, Kind::Free)], f64::NAN).unwrap_err();
    assert!(e.starts_with("t1:"), "{e}");
}
