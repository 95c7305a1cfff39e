use super::*;

/// Two axes whose intervals differ in width (slews: factors 2, 3 and 5;
/// loads: 4 and 10) and the middle of every grid cell on a log scale.
fn grid_and_middles() -> (Vec<f64>, Vec<f64>, Vec<[f64; 2]>) {
    let s: Vec<f64> = vec![0.01, 0.02, 0.06, 0.3];
    let l: Vec<f64> = vec![0.001, 0.004, 0.04];
    let mut pts = Vec::new();
    for w in s.windows(2) {
        for v in l.windows(2) {
            pts.push([(w[0] * w[1]).sqrt(), (v[0] * v[1]).sqrt()]);
        }
    }
    (s, l, pts)
}

#[test]
fn a_point_in_the_middle_of_every_grid_cell_passes() {
    let (s, l, pts) = grid_and_middles();
    check_every_grid_cell("c.unseen", &s, &l, &pts).unwrap();
}

#[test]
fn each_grid_cell_without_a_point_is_rejected_by_both_intervals() {
    let (s, l, pts) = grid_and_middles();
    for k in 0..pts.len() {
        let (i, j) = (k / 2 + 1, k % 2 + 1);
        let mut xs = pts.clone();
        xs.remove(k);
        let e = check_every_grid_cell("c.unseen", &s, &l, &xs).unwrap_err().to_string();
        let si = if i == 3 { "the last interval".to_string() } else { format!("interval {i}") };
        let lj = if j == 2 { "the last interval".to_string() } else { format!("interval {j}") };
        let want = format!(
            "c.unseen: no point lies in the middle of the grid cell of {si} of slews_ns ({} ns .. {} ns) and {lj} of loads_pf ({} pF .. {} pF)",
            s[i - 1],
            s[i],
            l[j - 1],
            l[j]
        );
        assert!(e.contains(&want), "{e}\nwant: {want}");
    }
}

#[test]
fn the_middle_half_ends_are_just_inside_and_just_outside_on_each_axis() {
    // One grid cell's point moved to just inside and just outside each end of
    // its middle half on each axis in turn (a quarter and three quarters of
    // the way on a log scale); the other cells keep their middles.
    let (s, l, pts) = grid_and_middles();
    for (k, p) in pts.iter().enumerate() {
        let (i, j) = (k / 2 + 1, k % 2 + 1);
        for (axis, lo, hi) in [(0, s[i - 1], s[i]), (1, l[j - 1], l[j])] {
            for q in [INTERVAL_MIDDLE.0, INTERVAL_MIDDLE.1] {
                let edge = lo * (hi / lo).powf(q);
                let (inward, outward) = if q < 0.5 { (1.0 + 1e-9, 1.0 - 1e-9) } else { (1.0 - 1e-9, 1.0 + 1e-9) };
                let mut xs = pts.clone();
                xs[k][axis] = edge * inward;
                check_every_grid_cell("c", &s, &l, &xs).unwrap_or_else(|e| panic!("cell {k} axis {axis} q {q}: {e}"));
                xs[k][axis] = edge * outward;
                assert!(check_every_grid_cell("c", &s, &l, &xs).is_err(), "cell {k} axis {axis} q {q}: passed outside");
                assert_eq!(xs[k][1 - axis], p[1 - axis]);
            }
        }
    }
}

#[test]
fn points_inside_every_interval_of_each_axis_alone_are_rejected() {
    // Issue 25's rule: a point in the middle of every slew interval and of
    // every load interval, but on the diagonal of the grid only, leaves the
    // other pairings unjudged.
    let (s, l, _) = grid_and_middles();
    let ms: Vec<f64> = s.windows(2).map(|w| (w[0] * w[1]).sqrt()).collect();
    let ml: Vec<f64> = l.windows(2).map(|w| (w[0] * w[1]).sqrt()).collect();
    let diag = vec![[ms[0], ml[0]], [ms[1], ml[1]], [ms[2], ml[1]]];
    let e = check_every_grid_cell("c", &s, &l, &diag).unwrap_err().to_string();
    assert!(e.contains("grid cell of interval 1 of slews_ns (0.01 ns .. 0.02 ns) and the last interval of loads_pf"), "{e}");
}

#[test]
fn a_point_near_a_grid_value_or_past_the_grid_looks_inside_no_cell() {
    let (s, l, pts) = grid_and_middles();
    for bad in [[0.29, pts[5][1]], [0.4, pts[5][1]], [pts[5][0], 0.039], [pts[5][0], 0.05]] {
        let mut xs = pts.clone();
        xs[5] = bad;
        assert!(check_every_grid_cell("c", &s, &l, &xs).is_err(), "{bad:?}");
    }
    // No points at all.
    assert!(check_every_grid_cell("c", &s, &l, &[]).is_err());
}
