//! Table lookup: bilinear inside the grid, linear extrapolation outside it
//! from the nearest edge interval, one axis for a table without index_2.

use crate::model::Table;

/// Position of `x` on an axis: the lower index `i` of the interval used and
/// the fraction `t` along [axis[i], axis[i+1]] (below 0 or above 1 outside the
/// grid). An axis of one point gives (0, 0.0).
fn locate(axis: &[f64], x: f64) -> (usize, f64) {
    let n = axis.len();
    if n < 2 {
        return (0, 0.0);
    }
    // The interval holding x; the first or last interval outside the grid.
    let mut i = 0;
    while i + 2 < n && x > axis[i + 1] {
        i += 1;
    }
    let t = (x - axis[i]) / (axis[i + 1] - axis[i]);
    (i, t)
}

impl Table {
    /// The table's value at input transition `x1` (index_1) and output load
    /// `x2` (index_2): bilinear inside the grid, extended linearly from the
    /// edge interval outside it. A table with empty index_2 is looked up along
    /// index_1 only (its one row of values) and `x2` is not used; a table with
    /// empty index_1 is a single value.
    pub fn lookup(&self, x1: f64, x2: f64) -> f64 {
        if self.index_1.is_empty() {
            return self.values[0][0];
        }
        if self.index_2.is_empty() {
            let row = &self.values[0];
            let (i, t) = locate(&self.index_1, x1);
            if self.index_1.len() < 2 {
                return row[0];
            }
            return row[i] + t * (row[i + 1] - row[i]);
        }
        let (i, t) = locate(&self.index_1, x1);
        let (j, u) = locate(&self.index_2, x2);
        let i1 = if self.index_1.len() < 2 { i } else { i + 1 };
        let j1 = if self.index_2.len() < 2 { j } else { j + 1 };
        let v = &self.values;
        let (v00, v01, v10, v11) = (v[i][j], v[i][j1], v[i1][j], v[i1][j1]);
        (1.0 - t) * (1.0 - u) * v00 + (1.0 - t) * u * v01 + t * (1.0 - u) * v10 + t * u * v11
    }
}

#[cfg(test)]
mod tests;
