// Constraint check arithmetic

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
