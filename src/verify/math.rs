// Constraint check arithmetic

use crate::table::end_midpoints;

/// The larger of `pct` percent of |written| and `floor`, all in one time unit (ps).
pub fn allowed_error(written: f64, pct: f64, floor: f64) -> f64 {
    let scaled = pct / 100.0 * written.abs();

    // Keep a NaN, because f64::max would quietly replace it with the floor
    if scaled.is_nan() || scaled > floor { scaled } else { floor }
}

pub fn error_ratio(measured: f64, written: f64, pct: f64, floor: f64) -> f64 {
    (measured - written).abs() / allowed_error(written, pct, floor)
}

/// The entry with the greatest ratio, the first one on a tie, or None for an empty list.
/// A NaN ratio is returned as an error naming the entry. It must not reach a limit
/// comparison, because `ratio > 1.0` is false for a NaN and the entry would pass.
pub fn worst(ratios: &[(String, f64)]) -> Result<Option<(String, f64)>, String> {
    // Refuse a NaN ratio
    if let Some((name, _)) = ratios.iter().find(|(_, ratio)| ratio.is_nan()) {
        return Err(format!("error ratio of {name} is NaN"));
    }

    // Keep the first greatest ratio
    let mut worst: Option<&(String, f64)> = None;
    for entry in ratios {
        if worst.is_none_or(|current| entry.1 > current.1) {
            worst = Some(entry);
        }
    }
    Ok(worst.cloned())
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

/// Lower and upper start of the search, and the bracket width at which it stops.
pub fn search_bracket(written: f64, allowed: f64) -> (f64, f64, f64) {
    (written - 2.0 * allowed, written + 2.0 * allowed, allowed / 10.0)
}

/// Share of the allowed error within which a decision must place the boundary.
pub const DECISION_SHARE: f64 = 0.9;

/// Lower and upper end of the decision about a written value.
pub fn decision_ends(written: f64, allowed: f64) -> (f64, f64) {
    (written - DECISION_SHARE * allowed, written + DECISION_SHARE * allowed)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::Table;

    fn assert_close(actual: f64, expected: f64, what: &str) {
        assert!((actual - expected).abs() < 1e-9, "{what}: got {actual}, expected {expected}");
    }

    fn entry(name: &str, ratio: f64) -> (String, f64) {
        (name.to_string(), ratio)
    }

    #[test]
    fn ratios_by_hand() {
        // Use the percentage on a 100 ps setup: 7 / max(5, 2)
        assert_close(allowed_error(100.0, 5.0, 2.0), 5.0, "allowed on 100 ps");
        assert_close(error_ratio(107.0, 100.0, 5.0, 2.0), 1.4, "7 ps on 100 ps");

        // Use the floor on a 20 ps hold: 3 / max(1, 2)
        assert_close(allowed_error(20.0, 5.0, 2.0), 2.0, "allowed on 20 ps");
        assert_close(error_ratio(17.0, 20.0, 5.0, 2.0), 1.5, "3 ps on 20 ps");

        // Use the magnitude of a negative hold: 12 / max(10, 2)
        assert_close(allowed_error(-200.0, 5.0, 2.0), 10.0, "allowed on -200 ps");
        assert_close(error_ratio(-212.0, -200.0, 5.0, 2.0), 1.2, "12 ps on -200 ps");
    }

    #[test]
    fn ratio_just_past_limit() {
        let over = error_ratio(105.01, 100.0, 5.0, 2.0);
        assert!(over > 1.0, "5.01 ps on 100 ps must exceed 1, got {over}");
        assert_close(over, 1.002, "5.01 ps on 100 ps");

        let below = error_ratio(94.99, 100.0, 5.0, 2.0);
        assert!(below > 1.0, "5.01 ps below 100 ps must exceed 1, got {below}");

        let inside = error_ratio(104.99, 100.0, 5.0, 2.0);
        assert!(inside < 1.0, "4.99 ps on 100 ps must stay under 1, got {inside}");
        assert_close(inside, 0.998, "4.99 ps on 100 ps");
    }

    #[test]
    fn nan_written_value_is_kept() {
        assert!(
            allowed_error(f64::NAN, 5.0, 2.0).is_nan(),
            "NaN written value must give a NaN allowance"
        );
        assert!(
            error_ratio(100.0, f64::NAN, 5.0, 2.0).is_nan(),
            "NaN written value must give a NaN ratio"
        );
    }

    #[test]
    fn worst_picks_greatest() {
        let forward = [entry("setup D", 0.4), entry("hold D", 1.3)];
        let backward = [entry("hold D", 1.3), entry("setup D", 0.4)];
        for list in [&forward, &backward] {
            assert_eq!(worst(list), Ok(Some(entry("hold D", 1.3))), "worst of {list:?}");
        }

        assert_eq!(worst(&[]), Ok(None), "empty list must give None");

        let tie = [entry("first", 0.7), entry("second", 0.7)];
        assert_eq!(worst(&tie), Ok(Some(entry("first", 0.7))), "tie must keep the first entry");
    }

    #[test]
    fn worst_refuses_nan() {
        for list in [
            vec![entry("setup D", 0.4), entry("hold D", f64::NAN)],
            vec![entry("hold D", f64::NAN), entry("setup D", 0.4)],
            vec![entry("hold D", f64::NAN)],
        ] {
            let message = worst(&list).expect_err("a NaN ratio must be an error");
            assert!(message.contains("hold D"), "error must name the entry, got {message:?}");
        }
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

    #[test]
    fn decision_lies_inside_the_allowed_error() {
        let (low, high) = decision_ends(100.0, 5.0);
        assert_close(low, 95.5, "lower end");
        assert_close(high, 104.5, "upper end");
        let (low, high) = decision_ends(-20.0, 2.0);
        assert_close(low, -21.8, "lower end of a negative hold");
        assert_close(high, -18.2, "upper end of a negative hold");
    }

    #[test]
    fn search_starts_two_allowances_out() {
        let (low, high, width) = search_bracket(100.0, 5.0);
        assert_close(low, 90.0, "lower start");
        assert_close(high, 110.0, "upper start");
        assert_close(width, 0.5, "stop width");
    }
}
