// Clear and preset tables

use super::delay::close;
use super::header::{DELAY_TEMPLATE, ns, pf, table};
use super::side::by_side;
use crate::cell::Cell;
use crate::liberty::{Group, Value};
use crate::sim::clear::{Arc, arcs};
use crate::sim::plan::{Edge, Grids, SIDES};
use crate::sim::records::Record;
use anyhow::{Result, bail};

/// One side state of CLK and D and the figure it gave.
#[derive(Clone, Debug, PartialEq)]
pub struct Pick {
    pub clock: u8,
    pub data: u8,
    pub value: f64,
}

/// The largest delay and the largest transition over the side states at one grid point,
/// each with the side state that gave it.
#[derive(Clone, Debug, PartialEq)]
pub struct Worst {
    pub delay: Pick,
    pub transition: Pick,
}

/// The largest delay and transition of an arc at one grid point. Every side state must have
/// run once, with the stored value on the state output within 10% of VDD before the clear
/// and both measures found, or the point fails.
pub fn worst(arc: &Arc, slew: f64, load: f64, records: &[Record], vdd: f64) -> Result<Worst> {
    let mut at_point = Vec::new();
    for record in records.iter().filter(|record| record.kind == "clear") {
        let same = record.text("pin")? == arc.pin
            && record.text("related")? == arc.related
            && close(record.number("slew")?, slew)
            && close(record.number("load")?, load);
        if !same {
            continue;
        }
        if record.text("edge")? != arc.edge.name() {
            bail!(
                "{}: {} was measured on its {} edge, not its {} edge",
                record.source,
                arc.pin,
                record.text("edge")?,
                arc.edge.name()
            );
        }
        at_point.push(record);
    }
    let runs = by_side(at_point, &format!("{} at slew {slew:e} s and load {load:e} F", arc.name()))?;

    // judge every run, then keep the largest delay and the largest transition
    let mut worst: Option<Worst> = None;
    for ((clock, data), record) in SIDES.iter().zip(runs) {
        let start = record.measured("start")?;
        let level = f64::from(arc.stored) * vdd;
        if !((start - level).abs() < 0.1 * vdd) {
            bail!(
                "{}: the stored {} was at {start} V before {} moved, not within 10% of VDD of {level} V",
                record.source,
                arc.stored,
                arc.related
            );
        }
        let delay = Pick { clock: *clock, data: *data, value: record.measured("delay")? };
        let transition = Pick { clock: *clock, data: *data, value: record.measured("transition")? };
        match worst.as_mut() {
            None => worst = Some(Worst { delay, transition }),
            Some(known) => {
                if delay.value > known.delay.value {
                    known.delay = delay;
                }
                if transition.value > known.transition.value {
                    known.transition = transition;
                }
            }
        }
    }
    Ok(worst.expect("SIDES is not empty"))
}

/// The largest delay and transition at every point of the delay grid, by input slew and load.
pub fn picks(arc: &Arc, grids: &Grids, records: &[Record], vdd: f64) -> Result<Vec<Vec<Worst>>> {
    let mut rows = Vec::new();
    for slew in &grids.delay_slews {
        let mut row = Vec::new();
        for load in &grids.delay_loads {
            row.push(worst(arc, *slew, *load, records, vdd)?);
        }
        rows.push(row);
    }
    Ok(rows)
}

/// The timing group of one arc, with the largest delay and the largest transition over the
/// side states at each point. The two may come from different side states, since an arc
/// without `when` must hold in every state.
pub fn fit(arc: &Arc, grids: &Grids, records: &[Record], vdd: f64) -> Result<Group> {
    let picks = picks(arc, grids, records, vdd)?;
    let mut timing = Group::new("timing", vec![]);
    timing
        .simple("related_pin", Value::quoted(&arc.related))
        .simple("timing_sense", Value::bare(arc.timing_sense))
        .simple("timing_type", Value::bare(arc.timing_type));

    let slews: Vec<f64> = grids.delay_slews.iter().map(|value| ns(*value)).collect();
    let loads: Vec<f64> = grids.delay_loads.iter().map(|value| pf(*value)).collect();
    let delays: Vec<Vec<f64>> = picks.iter().map(|row| row.iter().map(|pick| ns(pick.delay.value)).collect()).collect();
    let transitions: Vec<Vec<f64>> =
        picks.iter().map(|row| row.iter().map(|pick| ns(pick.transition.value)).collect()).collect();
    let (delay_name, transition_name) = match arc.edge {
        Edge::Rise => ("cell_rise", "rise_transition"),
        Edge::Fall => ("cell_fall", "fall_transition"),
    };
    timing.push(table(delay_name, DELAY_TEMPLATE, &slews, &loads, &delays)?);
    timing.push(table(transition_name, DELAY_TEMPLATE, &slews, &loads, &transitions)?);
    Ok(timing)
}

/// One line an arc, naming the side states that gave the largest delay and the largest
/// transition and at how many grid points, or why the arc failed.
pub fn summary(cell: &Cell, grids: &Grids, records: &[Record], vdd: f64) -> Result<Vec<String>> {
    let data = cell.data_pin()?;
    let mut lines = Vec::new();
    for arc in arcs(cell)? {
        let picks = match picks(&arc, grids, records, vdd) {
            Ok(picks) => picks,
            Err(error) => {
                lines.push(format!("{}: failed, {error:#}", arc.name()));
                continue;
            }
        };

        // count each side state, most often first
        let sides = |choose: &dyn Fn(&Worst) -> &Pick| {
            let mut counts = [0usize; SIDES.len()];
            for pick in picks.iter().flatten().map(choose) {
                counts[SIDES.iter().position(|side| *side == (pick.clock, pick.data)).unwrap()] += 1;
            }
            let mut order: Vec<usize> = (0..SIDES.len()).filter(|side| counts[*side] > 0).collect();
            order.sort_by_key(|side| std::cmp::Reverse(counts[*side]));
            let parts: Vec<String> = order
                .iter()
                .map(|side| format!("{}={} {data}={} at {}", cell.clock, SIDES[*side].0, SIDES[*side].1, counts[*side]))
                .collect();
            parts.join(", ")
        };
        let total = picks.iter().flatten().count();
        lines.push(format!(
            "{}: slowest side state {} of {total} points, longest transition {}",
            arc.name(),
            sides(&|pick| &pick.delay),
            sides(&|pick| &pick.transition)
        ));
    }
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sim::records::parse_line;
    use std::path::Path;

    const VDD: f64 = 1.2;

    fn cell() -> Cell {
        Cell::named(Path::new(env!("CARGO_MANIFEST_DIR")), "sg13g2_dfrbp_1").unwrap()
    }

    fn arc(pin: &str) -> Arc {
        arcs(&cell()).unwrap().into_iter().find(|arc| arc.pin == pin).unwrap()
    }

    fn grids() -> Grids {
        Grids { delay_slews: vec![1e-11], delay_loads: vec![1e-15, 1e-14], ..Grids::default() }
    }

    /// Lines of Q at one load in the order of SIDES, with the given delays and transitions
    /// that grow in that order.
    fn runs(delays: [&str; 4], load: &str, start: &str) -> Vec<Record> {
        runs_with(delays, ["2e-11", "3e-11", "4e-11", "5e-11"], load, start)
    }

    fn runs_with(delays: [&str; 4], transitions: [&str; 4], load: &str, start: &str) -> Vec<Record> {
        SIDES
            .iter()
            .zip(delays.into_iter().zip(transitions))
            .enumerate()
            .map(|(number, ((clock, data), (delay, transition)))| {
                let line = format!(
                    "udlex clear pin=Q related=RESET_B edge=fall clock={clock} data={data} slew=1e-11 load={load} \
                     start={start} delay={delay} transition={transition}"
                );
                parse_line(&line, &format!("session.log:{}", number + 1)).unwrap().unwrap()
            })
            .collect()
    }

    #[test]
    fn picks_the_largest_delay_and_the_largest_transition_in_both_orders() {
        let records = runs(["2.1e-10", "2.4e-10", "2.2e-10", "2.3e-10"], "1e-15", "1.19");
        let found = worst(&arc("Q"), 1e-11, 1e-15, &records, VDD).unwrap();
        assert_eq!(found.delay, Pick { clock: 0, data: 1, value: 2.4e-10 });
        assert_eq!(found.transition, Pick { clock: 1, data: 1, value: 5e-11 });

        let transitions = ["5e-11", "4e-11", "3e-11", "2e-11"];
        let records = runs_with(["2.4e-10", "2.1e-10", "2.2e-10", "2.3e-10"], transitions, "1e-15", "1.19");
        let found = worst(&arc("Q"), 1e-11, 1e-15, &records, VDD).unwrap();
        assert_eq!(found.delay, Pick { clock: 0, data: 0, value: 2.4e-10 });
        assert_eq!(found.transition, Pick { clock: 0, data: 0, value: 5e-11 });

        // values that differ in the sixth digit, in both orders
        let records = runs(["2.1e-10", "2.2e-10", "2.3e-10", "2.30001e-10"], "1e-15", "1.19");
        assert_eq!(worst(&arc("Q"), 1e-11, 1e-15, &records, VDD).unwrap().delay.data, 1);
        let records = runs(["2.1e-10", "2.2e-10", "2.30001e-10", "2.3e-10"], "1e-15", "1.19");
        assert_eq!(worst(&arc("Q"), 1e-11, 1e-15, &records, VDD).unwrap().delay.data, 0);
        let delays = ["2.1e-10", "2.2e-10", "2.3e-10", "2.4e-10"];
        let records = runs_with(delays, ["2e-11", "3.50001e-11", "3.5e-11", "2e-11"], "1e-15", "1.19");
        let found = worst(&arc("Q"), 1e-11, 1e-15, &records, VDD).unwrap().transition;
        assert_eq!((found.clock, found.data), (0, 1));
        let records = runs_with(delays, ["2e-11", "3.5e-11", "3.50001e-11", "2e-11"], "1e-15", "1.19");
        let found = worst(&arc("Q"), 1e-11, 1e-15, &records, VDD).unwrap().transition;
        assert_eq!((found.clock, found.data), (1, 0));
    }

    #[test]
    fn the_start_check_fails_just_past_its_limit() {
        let delays = ["2.1e-10", "2.4e-10", "2.2e-10", "2.3e-10"];
        assert!(worst(&arc("Q"), 1e-11, 1e-15, &runs(delays, "1e-15", "1.0801"), VDD).is_ok());
        let error = worst(&arc("Q"), 1e-11, 1e-15, &runs(delays, "1e-15", "1.0799"), VDD).unwrap_err().to_string();
        assert!(error.contains("session.log:1") && error.contains("within 10% of VDD"), "{error}");

        // one run of four that started low fails the point
        let mut records = runs(delays, "1e-15", "1.19");
        records[2] = runs(delays, "1e-15", "0.7")[2].clone();
        let error = worst(&arc("Q"), 1e-11, 1e-15, &records, VDD).unwrap_err().to_string();
        assert!(error.contains("session.log:3"), "{error}");
    }

    #[test]
    fn a_failed_missing_or_doubled_run_fails_the_point() {
        let failed = runs(["2.1e-10", "-1e30", "2.2e-10", "2.3e-10"], "1e-15", "1.19");
        let error = worst(&arc("Q"), 1e-11, 1e-15, &failed, VDD).unwrap_err().to_string();
        assert!(error.contains("session.log:2") && error.contains("delay"), "{error}");

        let mut failed = runs(["2.1e-10", "2.4e-10", "2.2e-10", "2.3e-10"], "1e-15", "1.19");
        failed[3] = parse_line(
            "udlex clear pin=Q related=RESET_B edge=fall clock=1 data=1 slew=1e-11 load=1e-15 start=1.19 delay=2.3e-10 transition=-1e30",
            "session.log:9",
        )
        .unwrap()
        .unwrap();
        let error = worst(&arc("Q"), 1e-11, 1e-15, &failed, VDD).unwrap_err().to_string();
        assert!(error.contains("session.log:9") && error.contains("transition"), "{error}");

        let mut missing = runs(["2.1e-10", "2.4e-10", "2.2e-10", "2.3e-10"], "1e-15", "1.19");
        missing.remove(1);
        let error = worst(&arc("Q"), 1e-11, 1e-15, &missing, VDD).unwrap_err().to_string();
        assert_eq!(error, "clear:RESET_B:Q at slew 1e-11 s and load 1e-15 F has no record with clock=0 data=1");

        let mut doubled = runs(["2.1e-10", "2.4e-10", "2.2e-10", "2.3e-10"], "1e-15", "1.19");
        doubled.push(doubled[0].clone());
        let error = worst(&arc("Q"), 1e-11, 1e-15, &doubled, VDD).unwrap_err().to_string();
        assert!(error.contains("session.log:1") && error.contains("a second record with clock=0 data=0"), "{error}");

        let garbled = parse_line(
            "udlex clear pin=Q related=RESET_B edge=fall clock=high data=1 slew=1e-11 load=1e-15 start=1.19 delay=2e-10 transition=2e-11",
            "session.log:5",
        )
        .unwrap()
        .unwrap();
        let error = worst(&arc("Q"), 1e-11, 1e-15, &[garbled], VDD).unwrap_err().to_string();
        assert!(error.contains("session.log:5"), "{error}");
        assert!(parse_line("udlex clear pin=Q related=RESET_B edge=fall clock=1 data=1 slew=1e-11", "x").is_err());
    }

    #[test]
    fn writes_the_clear_arc_of_q() {
        let mut records = runs(["2.1e-10", "2.4e-10", "2.2e-10", "2.3e-10"], "1e-15", "1.19");
        let transitions = ["6e-11", "4e-11", "3e-11", "2e-11"];
        records.extend(runs_with(["3.1e-10", "3.0e-10", "3.3e-10", "3.2e-10"], transitions, "1e-14", "1.19"));
        let timing = fit(&arc("Q"), &grids(), &records, VDD).unwrap();
        assert_eq!(timing.get("related_pin").unwrap().text(), "RESET_B");
        assert_eq!(timing.get("timing_type").unwrap().text(), "clear");
        assert_eq!(timing.get("timing_sense").unwrap().text(), "positive_unate");
        let kinds: Vec<&str> = timing.groups().map(|group| group.kind.as_str()).collect();
        assert_eq!(kinds, ["cell_fall", "fall_transition"]);
        let delays = timing.groups().next().unwrap().get_complex("values").unwrap();
        assert_eq!(delays[0].text(), "0.24, 0.33");
        let transitions = timing.groups().nth(1).unwrap().get_complex("values").unwrap();
        assert_eq!(transitions[0].text(), "0.05, 0.06");

        let lines = summary(&cell(), &grids(), &records, VDD).unwrap();
        assert_eq!(
            lines[0],
            "clear:RESET_B:Q: slowest side state CLK=0 D=1 at 1, CLK=1 D=0 at 1 of 2 points, \
             longest transition CLK=0 D=0 at 1, CLK=1 D=1 at 1"
        );
        assert!(
            lines[1].starts_with("preset:RESET_B:Q_N: failed, preset:RESET_B:Q_N at slew 1e-11 s and load 1e-15 F has no record"),
            "{}",
            lines[1]
        );
    }

    #[test]
    fn a_missing_load_fails_the_table() {
        let records = runs(["2.1e-10", "2.4e-10", "2.2e-10", "2.3e-10"], "1e-15", "1.19");
        let error = fit(&arc("Q"), &grids(), &records, VDD).unwrap_err().to_string();
        assert!(error.contains("load 1e-14"), "{error}");
    }

    #[test]
    fn a_failed_run_leaves_the_arc_out_of_the_cell() {
        let cell = Cell::named(Path::new(env!("CARGO_MANIFEST_DIR")), "sg13g2_dfrbpq_2").unwrap();
        let grids = Grids { delay_slews: vec![1e-11], delay_loads: vec![1e-15], ..Grids::default() };
        let mut lines = Vec::new();
        for pin in ["CLK", "D", "RESET_B"] {
            for state in 0..4 {
                lines.push(format!("udlex capacitance pin={pin} state=s{state} rise=2e-15 fall=2e-15"));
            }
        }
        for edge in ["rise", "fall"] {
            lines.push(format!(
                "udlex delay pin=Q related=CLK edge={edge} slew=1e-11 load=1e-15 delay=2e-10 transition=3e-11"
            ));
        }
        let mut records: Vec<Record> = lines
            .iter()
            .enumerate()
            .map(|(number, line)| parse_line(line, &format!("session.log:{}", number + 1)).unwrap().unwrap())
            .collect();
        records.extend(runs(["2.1e-10", "2.4e-10", "2.2e-10", "2.3e-10"], "1e-15", "1.19"));
        let listed = cell.table_names();
        let corner = crate::kit::corner("tt").unwrap();

        // every run found writes the arc
        let result = crate::char::fit(&cell, &corner, 1.0, &grids, &records, &listed, "test").unwrap();
        assert!(result.left_out.iter().all(|left| !(left.key.contains("clear:") || left.key.contains("preset:"))), "{:?}", result.left_out);
        let library = crate::liberty::write_string(&result.library);
        assert!(library.contains("timing_type : clear;"), "{library}");

        // one run whose start check failed leaves the arc out and names it
        let last = records.len() - 1;
        records[last] = runs(["2.1e-10", "2.4e-10", "2.2e-10", "2.3e-10"], "1e-15", "0.5")[3].clone();
        let result = crate::char::fit(&cell, &corner, 1.0, &grids, &records, &listed, "test").unwrap();
        let left: Vec<&str> = result.left_out.iter().map(|left| left.key.as_str()).collect();
        assert!(left.contains(&"arc:sg13g2_dfrbpq_2/tt/clear:RESET_B:Q"), "{left:?}");
        let library = crate::liberty::write_string(&result.library);
        assert!(!library.contains("timing_type : clear;") && library.contains("rising_edge"), "{library}");
    }

    #[test]
    fn an_edge_other_than_the_arc_fails() {
        let line = "udlex clear pin=Q related=RESET_B edge=rise clock=0 data=0 slew=1e-11 load=1e-15 start=1.19 delay=2e-10 transition=2e-11";
        let record = parse_line(line, "session.log:4").unwrap().unwrap();
        let error = worst(&arc("Q"), 1e-11, 1e-15, &[record], VDD).unwrap_err().to_string();
        assert!(error.contains("session.log:4") && error.contains("rise edge"), "{error}");
    }
}
