//! Unit tests of src/formats/liberty/lookup.rs.

use crate::model::Table;

/// Test data: a 3x3 table whose values are f(x1, x2) = 2 + 3*x1 + 5*x2 +
/// 7*x1*x2 at every grid point. Bilinear interpolation and the edge
/// extrapolation reproduce such a function exactly on each interval, so
/// the expected numbers below are f evaluated directly.
fn bilinear_table() -> (Table, fn(f64, f64) -> f64) {
    fn f(a: f64, b: f64) -> f64 {
        2.0 + 3.0 * a + 5.0 * b + 7.0 * a * b
    }
    let i1 = vec![0.1, 0.5, 1.5];
    let i2 = vec![0.001, 0.01, 0.1];
    let values = i1
        .iter()
        .map(|&a| i2.iter().map(|&b| f(a, b)).collect())
        .collect();
    (
        Table {
            index_1: i1,
            index_2: i2,
            values,
        },
        f,
    )
}

fn close(a: f64, b: f64) {
    assert!((a - b).abs() <= 1e-12 * (1.0 + b.abs()), "{a} != {b}");
}

#[test]
fn at_grid_points() {
    let (t, f) = bilinear_table();
    for &a in &t.index_1 {
        for &b in &t.index_2 {
            close(t.lookup(a, b), f(a, b));
        }
    }
}

#[test]
fn inside_last_intervals_and_outside_each_side() {
    let (t, f) = bilinear_table();
    close(t.lookup(1.0, 0.05), f(1.0, 0.05)); // last interval of both axes
    close(t.lookup(0.3, 0.05), f(0.3, 0.05));
    close(t.lookup(1.0, 0.005), f(1.0, 0.005));
    close(t.lookup(0.0, 0.005), f(0.0, 0.005)); // below index_1
    close(t.lookup(3.0, 0.005), f(3.0, 0.005)); // above index_1
    close(t.lookup(0.3, 0.0), f(0.3, 0.0)); // below index_2
    close(t.lookup(0.3, 0.5), f(0.3, 0.5)); // above index_2
    close(t.lookup(3.0, 0.5), f(3.0, 0.5)); // off the grid in both axes
    close(t.lookup(0.01, 0.0001), f(0.01, 0.0001));
}

/// Test data: a 2x2 table whose four corners all differ and do not lie on a
/// plane. Expected values are worked out from the corners in the test with
/// the weights written out.
#[test]
fn four_unequal_corners() {
    let t = Table {
        index_1: vec![1.0, 3.0],
        index_2: vec![10.0, 20.0],
        values: vec![vec![1.0, 4.0], vec![2.0, 9.0]],
    };
    // Centre: the mean of the four corners.
    close(t.lookup(2.0, 15.0), (1.0 + 4.0 + 2.0 + 9.0) / 4.0);
    // x1 = 1.5 (t = 0.25), x2 = 18 (u = 0.8):
    // 0.75*0.2*1 + 0.75*0.8*4 + 0.25*0.2*2 + 0.25*0.8*9 = 0.15 + 2.4 + 0.1 + 1.8
    close(t.lookup(1.5, 18.0), 4.45);
    // Outside both axes: x1 = 5 (t = 2), x2 = 0 (u = -1):
    // (1-2)(1+1)*1 + (1-2)(-1)*4 + 2*(1+1)*2 + 2*(-1)*9 = -2 + 4 + 8 - 18
    close(t.lookup(5.0, 0.0), -8.0);
    // Corners themselves.
    close(t.lookup(1.0, 10.0), 1.0);
    close(t.lookup(1.0, 20.0), 4.0);
    close(t.lookup(3.0, 10.0), 2.0);
    close(t.lookup(3.0, 20.0), 9.0);
    // Swapping the axes' roles gives another number: index_1 picks rows.
    close(t.lookup(3.0, 15.0), 5.5);
    close(t.lookup(2.0, 20.0), 6.5);
}

#[test]
fn one_axis_table() {
    let t = Table {
        index_1: vec![0.01, 0.5, 1.5],
        index_2: vec![],
        values: vec![vec![0.2, 0.8, 2.5]],
    };
    close(t.lookup(0.01, 123.0), 0.2);
    close(t.lookup(1.0, 0.0), 0.8 + 0.5 * 1.7);
    close(t.lookup(2.0, 0.0), 2.5 + 0.5 * 1.7);
    close(t.lookup(0.0, 0.0), 0.2 - 0.01 * 0.6 / 0.49);
    close(t.lookup(0.255, 0.0), 0.5);
}

#[test]
fn edge_interval_slope_is_used_outside() {
    // Unequal slopes in the first and last intervals of index_1.
    let t = Table {
        index_1: vec![0.0, 1.0, 2.0],
        index_2: vec![],
        values: vec![vec![0.0, 1.0, 5.0]],
    };
    close(t.lookup(3.0, 0.0), 9.0);
    close(t.lookup(-1.0, 0.0), -1.0);
    close(t.lookup(1.5, 0.0), 3.0);
}
