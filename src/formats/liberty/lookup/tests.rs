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

/// Test data: a 3x3 table whose values are not bilinear over the whole grid
/// (each interval has its own slopes; along index_2 the first interval's
/// slope differs from the last one's), all four corners different. Made-up
/// numbers, from no library.
fn uneven_3x3() -> Table {
    Table {
        index_1: vec![0.1, 0.4, 1.2],
        index_2: vec![0.002, 0.01, 0.05],
        values: vec![
            vec![1.0, 2.0, 6.0],
            vec![1.5, 3.0, 8.0],
            vec![3.0, 5.5, 13.0],
        ],
    }
}

/// Off the grid in both axes, in the last interval of each axis, in the first
/// interval of one axis and the last of the other, and past the last point of
/// both. Each expected value is worked out here from the four surrounding
/// entries with the weights written out: t along index_1, u along index_2,
/// value = (1-t)(1-u) v00 + (1-t) u v01 + t (1-u) v10 + t u v11.
#[test]
fn off_grid_last_interval() {
    let t = uneven_3x3();
    // x1 = 0.6 in [0.4, 1.2]: t = 0.25; x2 = 0.04 in [0.01, 0.05]: u = 0.75.
    // Entries v[1][1] = 3, v[1][2] = 8, v[2][1] = 5.5, v[2][2] = 13:
    // 0.75*0.25*3 + 0.75*0.75*8 + 0.25*0.25*5.5 + 0.25*0.75*13
    // = 0.5625 + 4.5 + 0.34375 + 2.4375
    close(t.lookup(0.6, 0.04), 7.84375);
    // x1 = 0.175 in [0.1, 0.4]: t = 0.25; x2 = 0.02 in [0.01, 0.05]: u = 0.25.
    // Entries v[0][1] = 2, v[0][2] = 6, v[1][1] = 3, v[1][2] = 8:
    // 0.75*0.75*2 + 0.75*0.25*6 + 0.25*0.75*3 + 0.25*0.25*8
    // = 1.125 + 1.125 + 0.5625 + 0.5
    close(t.lookup(0.175, 0.02), 3.3125);
    // x1 = 1.0 in [0.4, 1.2]: t = 0.75; x2 = 0.004 in [0.002, 0.01]: u = 0.25.
    // Entries v[1][0] = 1.5, v[1][1] = 3, v[2][0] = 3, v[2][1] = 5.5:
    // 0.25*0.75*1.5 + 0.25*0.25*3 + 0.75*0.75*3 + 0.75*0.25*5.5
    // = 0.28125 + 0.1875 + 1.6875 + 1.03125
    close(t.lookup(1.0, 0.004), 3.1875);
    // Past the last point of both axes, from the last intervals: x1 = 1.6:
    // t = (1.6-0.4)/0.8 = 1.5; x2 = 0.07: u = (0.07-0.01)/0.04 = 1.5.
    // (-0.5)(-0.5)*3 + (-0.5)(1.5)*8 + (1.5)(-0.5)*5.5 + (1.5)(1.5)*13
    // = 0.75 - 6 - 4.125 + 29.25
    close(t.lookup(1.6, 0.07), 19.875);
}
