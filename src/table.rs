// Lookup tables

/// A Liberty lookup table with `values[i][j]` at `index_1[i]` and `index_2[j]`.
/// A 1-D table has an empty `index_2` and exactly one value in each row.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn new(
        index_1: Vec<f64>,
        index_2: Vec<f64>,
        values: Vec<Vec<f64>>,
    ) -> Result<Table, String> {
        // Check the indices
        check_index("index_1", &index_1)?;
        if !index_2.is_empty() {
            check_index("index_2", &index_2)?;
        }

        // Check the number of rows
        if values.len() != index_1.len() {
            return Err(format!(
                "values has {} rows, but index_1 has {} entries",
                values.len(),
                index_1.len()
            ));
        }

        // Check every row
        for (i, row) in values.iter().enumerate() {
            if index_2.is_empty() && row.len() != 1 {
                return Err(format!(
                    "values row {i} has {} entries, but a table without index_2 needs exactly one",
                    row.len()
                ));
            }
            if !index_2.is_empty() && row.len() != index_2.len() {
                return Err(format!(
                    "values row {i} has {} entries, but index_2 has {}",
                    row.len(),
                    index_2.len()
                ));
            }
            if let Some(j) = row.iter().position(|value| !value.is_finite()) {
                return Err(format!("values[{i}][{j}] is not finite ({})", row[j]));
            }
        }

        Ok(Table { index_1, index_2, values })
    }

    pub fn one_dim(index_1: Vec<f64>, values: Vec<f64>) -> Result<Table, String> {
        let rows = values.into_iter().map(|value| vec![value]).collect();
        Table::new(index_1, Vec::new(), rows)
    }

    /// Bilinear inside the grid and linear from the edge interval outside it, as OpenSTA does.
    /// An axis with a single point is constant, and `x2` is ignored by a 1-D table.
    pub fn lookup(&self, x1: f64, x2: f64) -> f64 {
        // Locate both axes
        let (i0, i1, t1) = locate(&self.index_1, x1);
        let (j0, j1, t2) =
            if self.index_2.is_empty() { (0, 0, 0.0) } else { locate(&self.index_2, x2) };

        // Blend along index_2, then along index_1
        let row = |i: usize| blend(self.values[i][j0], self.values[i][j1], t2);
        blend(row(i0), row(i1), t1)
    }
}

pub fn interval_midpoints(index: &[f64]) -> Vec<f64> {
    index.windows(2).map(|pair| 0.5 * (pair[0] + pair[1])).collect()
}

/// Middles of the first and of the last interval, the same pair for a 2-point index.
pub fn end_midpoints(index: &[f64]) -> Result<(f64, f64), String> {
    let midpoints = interval_midpoints(index);
    match (midpoints.first(), midpoints.last()) {
        (Some(&first), Some(&last)) => Ok((first, last)),
        _ => Err(format!(
            "an index needs at least two points to have an interval, this one has {}",
            index.len()
        )),
    }
}

/// The two (data slew, clock slew) points simulated for one constraint table.
/// They are placed off the diagonal, because index_1 and index_2 often share one grid and
/// a table written with its axes exchanged would give the same value on the diagonal.
pub fn unseen_points(index_data: &[f64], index_clock: &[f64]) -> Result<[(f64, f64); 2], String> {
    let (data_first, data_last) =
        end_midpoints(index_data).map_err(|message| format!("data slew index: {message}"))?;
    let (clock_first, clock_last) =
        end_midpoints(index_clock).map_err(|message| format!("clock slew index: {message}"))?;
    Ok([(data_first, clock_last), (data_last, clock_first)])
}

fn check_index(name: &str, index: &[f64]) -> Result<(), String> {
    if index.is_empty() {
        return Err(format!("{name} is empty"));
    }
    if let Some(k) = index.iter().position(|point| !point.is_finite()) {
        return Err(format!("{name} entry {k} is not finite ({})", index[k]));
    }
    if let Some(k) = (1..index.len()).find(|&k| index[k] <= index[k - 1]) {
        return Err(format!(
            "{name} is not strictly increasing at entry {k} ({} after {})",
            index[k],
            index[k - 1]
        ));
    }
    Ok(())
}

/// Lower and upper point of the interval used for `x`, and the fraction of the way along it.
/// Outside the grid the edge interval is used and the fraction falls below 0 or above 1.
pub fn locate(index: &[f64], x: f64) -> (usize, usize, f64) {
    if index.len() < 2 {
        return (0, 0, 0.0);
    }
    let upper = index.partition_point(|&point| point <= x).clamp(1, index.len() - 1);
    let lower = upper - 1;
    let fraction = (x - index[lower]) / (index[upper] - index[lower]);
    (lower, upper, fraction)
}

fn blend(low: f64, high: f64, fraction: f64) -> f64 {
    low + fraction * (high - low)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn assert_close(actual: f64, expected: f64, what: &str) {
        assert!((actual - expected).abs() < 1e-9, "{what}: got {actual}, expected {expected}");
    }

    // Build a 3x3 table with unequal spacing and no symmetry
    fn sample() -> Table {
        Table::new(
            vec![0.01, 0.05, 0.2],
            vec![0.02, 0.1, 0.5],
            vec![vec![10.0, 14.0, 30.0], vec![12.0, 17.0, 36.0], vec![20.0, 27.0, 50.0]],
        )
        .expect("sample table must be accepted")
    }

    #[test]
    fn bilinear_in_first_interval() {
        // Place x1 = 0.02 and x2 = 0.04 a quarter of the way along each axis
        let t1 = (0.02 - 0.01) / (0.05 - 0.01);
        let t2 = (0.04 - 0.02) / (0.1 - 0.02);
        assert_close(t1, 0.25, "fraction along index_1");
        assert_close(t2, 0.25, "fraction along index_2");

        // Weigh the corners 10, 14, 12 and 17 by hand
        let expected =
            0.75 * 0.75 * 10.0 + 0.75 * 0.25 * 14.0 + 0.25 * 0.75 * 12.0 + 0.25 * 0.25 * 17.0;
        assert_close(expected, 11.5625, "hand sum for the first interval");
        assert_close(sample().lookup(0.02, 0.04), 11.5625, "lookup in the first interval");
    }

    #[test]
    fn bilinear_in_last_interval() {
        // Place x1 = 0.08 and x2 = 0.2 at fractions 0.2 and 0.25
        let t1 = (0.08 - 0.05) / (0.2 - 0.05);
        let t2 = (0.2 - 0.1) / (0.5 - 0.1);
        assert_close(t1, 0.2, "fraction along index_1");
        assert_close(t2, 0.25, "fraction along index_2");

        // Weigh the corners 17, 36, 27 and 50 by hand
        let expected =
            0.8 * 0.75 * 17.0 + 0.8 * 0.25 * 36.0 + 0.2 * 0.75 * 27.0 + 0.2 * 0.25 * 50.0;
        assert_close(expected, 23.95, "hand sum for the last interval");
        assert_close(sample().lookup(0.08, 0.2), 23.95, "lookup in the last interval");
    }

    #[test]
    fn grid_points_are_exact() {
        let table = sample();
        assert_close(table.lookup(0.05, 0.1), 17.0, "centre grid point");
        assert_close(table.lookup(0.01, 0.02), 10.0, "first corner");
        assert_close(table.lookup(0.2, 0.5), 50.0, "last corner");
    }

    #[test]
    fn extrapolates_from_edge_intervals() {
        let table = sample();

        // Go one interval width past the last row, at the last column: 36 + 2 * (50 - 36)
        assert_close(table.lookup(0.35, 0.5), 64.0, "above index_1");

        // Go a quarter interval below the first row, at the first column: 10 - 0.25 * (12 - 10)
        assert_close(table.lookup(0.0, 0.02), 9.5, "below index_1");

        // Go below both axes: t1 = -0.25 and t2 = -0.25 in the first cell
        let expected =
            1.25 * 1.25 * 10.0 - 1.25 * 0.25 * 14.0 - 0.25 * 1.25 * 12.0 + 0.25 * 0.25 * 17.0;
        assert_close(table.lookup(0.0, 0.0), expected, "below both axes");
    }

    #[test]
    fn single_point_axis_is_constant() {
        let row = Table::new(vec![0.1], vec![0.02, 0.1], vec![vec![5.0, 9.0]]).expect("one row");
        assert_close(row.lookup(0.1, 0.06), 7.0, "on the single index_1 point");
        assert_close(row.lookup(3.0, 0.06), 7.0, "far from the single index_1 point");

        let line = Table::one_dim(vec![0.1, 0.3], vec![2.0, 4.0]).expect("1-D table");
        assert_close(line.lookup(0.2, 99.0), 3.0, "1-D inside");
        assert_close(line.lookup(0.5, -1.0), 6.0, "1-D extrapolated, 4 + 0.2 * 10");

        let scalar = Table::one_dim(vec![0.1], vec![8.0]).expect("single point");
        assert_close(scalar.lookup(-4.0, 4.0), 8.0, "single point anywhere");
    }

    #[test]
    fn bad_tables_fail() {
        let square = || vec![vec![1.0, 2.0], vec![3.0, 4.0]];
        let cases = [
            ("repeated index_1", Table::new(vec![0.1, 0.1], vec![0.1, 0.2], square())),
            ("falling index_2", Table::new(vec![0.1, 0.2], vec![0.2, 0.1], square())),
            ("empty index_1", Table::new(vec![], vec![0.1, 0.2], vec![])),
            ("NaN in index_1", Table::new(vec![0.1, f64::NAN], vec![0.1, 0.2], square())),
            ("infinite index_2", Table::new(vec![0.1, 0.2], vec![0.1, f64::INFINITY], square())),
            ("missing row", Table::new(vec![0.1, 0.2, 0.3], vec![0.1, 0.2], square())),
            (
                "short row",
                Table::new(vec![0.1, 0.2], vec![0.1, 0.2], vec![vec![1.0, 2.0], vec![3.0]]),
            ),
            ("wide 1-D row", Table::new(vec![0.1, 0.2], vec![], square())),
            (
                "NaN value",
                Table::new(
                    vec![0.1, 0.2],
                    vec![0.1, 0.2],
                    vec![vec![1.0, 2.0], vec![f64::NAN, 4.0]],
                ),
            ),
            ("1-D length", Table::one_dim(vec![0.1, 0.2], vec![1.0])),
        ];
        for (what, result) in cases {
            match result {
                Ok(table) => panic!("{what}: accepted {table:?}"),
                Err(message) => assert!(!message.is_empty(), "{what}: empty error message"),
            }
        }
    }

    #[test]
    fn midpoints() {
        let index = [0.01, 0.03, 0.07, 0.15];
        let middles = interval_midpoints(&index);
        assert_eq!(middles.len(), 3, "one midpoint per interval");
        assert_close(middles[0], 0.02, "first midpoint");
        assert_close(middles[1], 0.05, "second midpoint");
        assert_close(middles[2], 0.11, "third midpoint");

        let (first, last) = end_midpoints(&index).expect("four points");
        assert_close(first, 0.02, "first interval middle");
        assert_close(last, 0.11, "last interval middle");

        assert!(end_midpoints(&[0.1]).is_err(), "one point must fail");
        assert!(end_midpoints(&[]).is_err(), "no points must fail");
    }

    #[test]
    fn unseen_points_by_hand() {
        let data = [0.01, 0.03, 0.07, 0.15, 0.31];
        let clock = [0.02, 0.04, 0.08, 0.16, 0.32];

        // Average the end intervals by hand
        // data (0.01 + 0.03) / 2 = 0.02 and (0.15 + 0.31) / 2 = 0.23
        // clock (0.02 + 0.04) / 2 = 0.03 and (0.16 + 0.32) / 2 = 0.24
        let points = unseen_points(&data, &clock).expect("5-point grids");
        let expected = [(0.02, 0.24), (0.23, 0.03)];
        for (k, (point, wanted)) in points.iter().zip(expected).enumerate() {
            assert_close(point.0, wanted.0, &format!("data slew of point {k}"));
            assert_close(point.1, wanted.1, &format!("clock slew of point {k}"));
        }
    }

    #[test]
    fn unseen_points_catch_transposed_table() {
        let grid = vec![0.01, 0.03, 0.07, 0.15, 0.31];

        // Build a setup table that rises with data slew and falls with clock slew
        let setup =
            |data: f64, clock: f64| 30.0 + 80.0 * data - 50.0 * clock + 200.0 * data * clock;
        let values: Vec<Vec<f64>> = grid
            .iter()
            .map(|&data| grid.iter().map(|&clock| setup(data, clock)).collect())
            .collect();
        let transposed: Vec<Vec<f64>> =
            (0..grid.len()).map(|i| (0..grid.len()).map(|j| values[j][i]).collect()).collect();
        assert_ne!(values, transposed, "sample table must not be symmetric");

        let written = Table::new(grid.clone(), grid.clone(), values).expect("written table");
        let swapped = Table::new(grid.clone(), grid.clone(), transposed).expect("swapped table");

        // Compare both tables at the two points
        for (data, clock) in unseen_points(&grid, &grid).expect("5-point grid") {
            let difference = (written.lookup(data, clock) - swapped.lookup(data, clock)).abs();
            assert!(
                difference > 1.0,
                "swap at ({data}, {clock}) changes the value by only {difference}"
            );
        }

        // Show that a diagonal point would miss the swap
        let middle = 0.05;
        assert_close(
            written.lookup(middle, middle),
            swapped.lookup(middle, middle),
            "diagonal point",
        );
    }

    #[test]
    fn unseen_points_need_two_points() {
        let grid = [0.01, 0.03, 0.07];
        assert!(unseen_points(&[0.01], &grid).is_err(), "one data slew must fail");
        assert!(unseen_points(&grid, &[0.01]).is_err(), "one clock slew must fail");
        assert!(unseen_points(&[], &grid).is_err(), "no data slew must fail");
    }
}
