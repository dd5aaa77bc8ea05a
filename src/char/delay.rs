// Clock-to-output tables

use super::header::{DELAY_TEMPLATE, ns, pf, table};
use crate::cell::Cell;
use crate::liberty::{Group, Value};
use crate::sim::plan::Grids;
use crate::sim::records::Record;
use anyhow::{Result, bail};

/// The `rising_edge` timing group of one output, from the delay records.
pub fn fit(cell: &Cell, output: &str, grids: &Grids, records: &[Record]) -> Result<Group> {
    let mut timing = Group::new("timing", vec![]);
    timing
        .simple("related_pin", Value::quoted(&cell.clock))
        .simple("timing_sense", Value::bare("non_unate"))
        .simple("timing_type", Value::bare("rising_edge"));

    let slews: Vec<f64> = grids.delay_slews.iter().map(|value| ns(*value)).collect();
    let loads: Vec<f64> = grids.delay_loads.iter().map(|value| pf(*value)).collect();
    for (edge, delay_name, transition_name) in [("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition")] {
        let mut delays = vec![vec![0.0; loads.len()]; slews.len()];
        let mut transitions = delays.clone();
        for (i, slew) in grids.delay_slews.iter().enumerate() {
            for (j, load) in grids.delay_loads.iter().enumerate() {
                let record = find(records, output, &cell.clock, edge, *slew, *load)?;
                delays[i][j] = ns(record.measured("delay")?);
                transitions[i][j] = ns(record.measured("transition")?);
            }
        }
        timing.push(table(delay_name, DELAY_TEMPLATE, &slews, &loads, &delays)?);
        timing.push(table(transition_name, DELAY_TEMPLATE, &slews, &loads, &transitions)?);
    }
    Ok(timing)
}

fn find<'a>(records: &'a [Record], pin: &str, related: &str, edge: &str, slew: f64, load: f64) -> Result<&'a Record> {
    let mut found = None;
    for record in records.iter().filter(|record| record.kind == "delay") {
        let same = record.text("pin")? == pin
            && record.text("related")? == related
            && record.text("edge")? == edge
            && close(record.number("slew")?, slew)
            && close(record.number("load")?, load);
        if same {
            if found.is_some() {
                bail!("{}: a second {pin} {edge} delay at slew {slew:e} and load {load:e}", record.source);
            }
            found = Some(record);
        }
    }
    match found {
        Some(record) => Ok(record),
        None => bail!("no {pin} {edge} delay was measured at slew {slew:e} s and load {load:e} F"),
    }
}

pub fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-6 * a.abs().max(b.abs())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sim::records::parse_line;
    use std::path::Path;

    fn setup() -> (Cell, Grids) {
        let cell = Cell::named(Path::new(env!("CARGO_MANIFEST_DIR")), "sg13g2_dfrbpq_2").unwrap();
        let grids = Grids { delay_slews: vec![1e-11], delay_loads: vec![1e-15, 1e-14], ..Grids::default() };
        (cell, grids)
    }

    fn line(edge: &str, load: &str, delay: &str, number: usize) -> Record {
        let text = format!("udlex delay pin=Q related=CLK edge={edge} slew=1e-11 load={load} delay={delay} transition=2e-11");
        parse_line(&text, &format!("session.log:{number}")).unwrap().unwrap()
    }

    #[test]
    fn builds_the_four_tables() {
        let (cell, grids) = setup();
        let records = vec![
            line("rise", "1e-15", "1.5e-10", 1),
            line("rise", "1e-14", "1.9e-10", 2),
            line("fall", "1e-15", "1.4e-10", 3),
            line("fall", "1e-14", "1.7e-10", 4),
        ];
        let timing = fit(&cell, "Q", &grids, &records).unwrap();
        let kinds: Vec<&str> = timing.groups().map(|group| group.kind.as_str()).collect();
        assert_eq!(kinds, ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]);
        let rise = timing.groups().next().unwrap();
        assert_eq!(rise.get_complex("values").unwrap()[0].text(), "0.15, 0.19");
        let fall = timing.groups().nth(2).unwrap();
        assert_eq!(fall.get_complex("values").unwrap()[0].text(), "0.14, 0.17");
    }

    #[test]
    fn a_missing_point_or_failed_measure_fails() {
        let (cell, grids) = setup();
        let records = vec![line("rise", "1e-15", "1.5e-10", 1), line("fall", "1e-15", "1.4e-10", 3), line("fall", "1e-14", "1.7e-10", 4)];
        assert!(fit(&cell, "Q", &grids, &records).unwrap_err().to_string().contains("rise delay"));

        let records = vec![
            line("rise", "1e-15", "1.5e-10", 1),
            line("rise", "1e-14", "-1e30", 2),
            line("fall", "1e-15", "1.4e-10", 3),
            line("fall", "1e-14", "1.7e-10", 4),
        ];
        assert!(fit(&cell, "Q", &grids, &records).unwrap_err().to_string().contains("session.log:2"));
    }
}
