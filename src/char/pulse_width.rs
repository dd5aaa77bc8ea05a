// Pulse-width tables

use super::LeftOut;
use super::constraint::status_text;
use super::header::{index, ns};
use crate::cell::Cell;
use crate::liberty::{Group, Value};
use crate::sim::pulse_width::{Level, Width, slews, widths};
use crate::sim::records::Record;
use crate::sim::session::Grids;
use anyhow::{Result, bail};

/// The template of a pulse-width table, named by its size.
pub fn template_name(slews: &[f64]) -> String {
    format!("width_{}", slews.len())
}

/// One template for each size of pulse-width grid of the cell.
pub fn templates(cell: &Cell, grids: &Grids) -> Result<Vec<Group>> {
    let mut written: Vec<(String, Vec<f64>)> = Vec::new();
    for width in widths(cell) {
        let slews = slews(grids, &width);
        let name = template_name(&slews);
        match written.iter().find(|(known, _)| *known == name) {
            Some((_, other)) if *other != slews => {
                bail!("two pulse-width grids of one size would share the template {name}")
            }
            Some(_) => {}
            None => written.push((name, slews)),
        }
    }
    let mut groups = Vec::new();
    for (name, slews) in written {
        let values: Vec<f64> = slews.iter().map(|value| ns(*value)).collect();
        let mut template = Group::new("lu_table_template", vec![Value::bare(name)]);
        template.simple("variable_1", Value::bare("related_pin_transition")).complex("index_1", vec![index(&values)]);
        groups.push(template);
    }
    Ok(groups)
}

/// The `rise_constraint` (high pulse) or `fall_constraint` (low pulse) of one table. Every
/// point must have been found by its search.
pub fn fit(width: &Width, grids: &Grids, records: &[Record]) -> Result<Group> {
    let name = width.name();
    let slews = slews(grids, width);
    let mut values = vec![f64::NAN; slews.len()];
    for record in records.iter().filter(|record| record.kind == "width") {
        if record.text("table")? != name {
            continue;
        }
        let i = record.number("i")? as usize;
        if i >= slews.len() {
            bail!("{}: point {i} is outside the {} slews of {name}", record.source, slews.len());
        }
        if !values[i].is_nan() {
            bail!("{}: point {i} of {name} appears twice", record.source);
        }
        let status = record.number("status")? as i64;
        if status != 1 {
            bail!("{}: the search of {name} at point {i} failed: {}", record.source, status_text(status));
        }
        values[i] = ns(record.measured("value")?);
    }
    if let Some(i) = values.iter().position(|value| value.is_nan()) {
        bail!("point {i} of {name} was not measured");
    }

    let kind = match width.level {
        Level::High => "rise_constraint",
        Level::Low => "fall_constraint",
    };
    let index_1: Vec<f64> = slews.iter().map(|value| ns(*value)).collect();
    let mut group = Group::new(kind, vec![Value::bare(template_name(&slews))]);
    group.complex("index_1", vec![index(&index_1)]).complex("values", vec![index(&values)]);
    Ok(group)
}

/// The `min_pulse_width` timing group of one pin, if any of its tables was found, and the
/// tables left out under `arc_prefix` (`arc:CELL/CORNER/`).
pub fn timing(
    cell: &Cell,
    pin: &str,
    grids: &Grids,
    records: &[Record],
    listed: &[String],
    arc_prefix: &str,
) -> (Option<Group>, Vec<LeftOut>) {
    let mut timing = Group::new("timing", vec![]);
    timing.simple("related_pin", Value::quoted(pin)).simple("timing_type", Value::bare("min_pulse_width"));
    let mut left_out = Vec::new();
    let mut written = 0;
    for width in widths(cell).iter().filter(|width| width.pin == pin) {
        let key = format!("{arc_prefix}{}", width.name());
        if listed.contains(&width.name()) {
            left_out.push(LeftOut { key, reason: "listed on the pending list".to_string() });
            continue;
        }
        match fit(width, grids, records) {
            Ok(values) => {
                timing.push(values);
                written += 1;
            }
            Err(error) => left_out.push(LeftOut { key, reason: format!("{error:#}") }),
        }
    }
    ((written > 0).then_some(timing), left_out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sim::records::parse_line;
    use crate::sim::session::TableGrid;
    use std::path::Path;

    fn cell() -> Cell {
        Cell::named(Path::new(env!("CARGO_MANIFEST_DIR")), "sg13g2_dfrbp_1").unwrap()
    }

    fn grids() -> Grids {
        Grids { constraint: TableGrid::square(&[0.01, 1.0, 2.5]), ..Grids::default() }
    }

    fn records(lines: &[(&str, usize, &str, i64)]) -> Vec<Record> {
        lines
            .iter()
            .enumerate()
            .map(|(number, (table, i, value, status))| {
                let line = format!(
                    "udlex width table=min_pulse_width:{table} i={i} value={value} low=0 widen=0 transients=12 status={status}"
                );
                parse_line(&line, &format!("session.log:{}", number + 1)).unwrap().unwrap()
            })
            .collect()
    }

    fn complete() -> Vec<Record> {
        let mut lines = Vec::new();
        for table in ["CLK:high", "CLK:low", "RESET_B:low"] {
            for (i, value) in ["1.1e-10", "3.2e-10", "6.1e-10"].into_iter().enumerate() {
                lines.push((table, i, value, 1));
            }
        }
        records(&lines)
    }

    #[test]
    fn writes_high_as_rise_and_low_as_fall_over_the_slews() {
        let found =
            records(&[("CLK:high", 0, "1.1e-10", 1), ("CLK:high", 2, "6.1e-10", 1), ("CLK:high", 1, "3.2e-10", 1)]);
        let high = Width { pin: "CLK".into(), level: Level::High };
        let group = fit(&high, &grids(), &found).unwrap();
        assert_eq!(group.kind, "rise_constraint");
        assert_eq!(group.name(), Some("width_3"));
        assert_eq!(group.get_complex("index_1").unwrap()[0].text(), "0.01, 1, 2.5");
        assert_eq!(group.get_complex("values").unwrap()[0].text(), "0.11, 0.32, 0.61");

        let low = Width { pin: "RESET_B".into(), level: Level::Low };
        let found = records(&[
            ("RESET_B:low", 0, "9e-11", 1),
            ("RESET_B:low", 1, "2e-10", 1),
            ("RESET_B:low", 2, "5.6e-10", 1),
        ]);
        assert_eq!(fit(&low, &grids(), &found).unwrap().kind, "fall_constraint");
    }

    #[test]
    fn a_missing_failed_or_repeated_point_fails_the_table() {
        let high = Width { pin: "CLK".into(), level: Level::High };
        let missing = records(&[("CLK:high", 0, "1.1e-10", 1), ("CLK:high", 2, "6.1e-10", 1)]);
        assert!(fit(&high, &grids(), &missing).unwrap_err().to_string().contains("point 1"));

        let failed =
            records(&[("CLK:high", 0, "1.1e-10", 1), ("CLK:high", 1, "3.2e-10", 2), ("CLK:high", 2, "6.1e-10", 1)]);
        let error = fit(&high, &grids(), &failed).unwrap_err().to_string();
        assert!(error.contains("session.log:2") && error.contains("one-sided"), "{error}");

        let stopped = records(&[("CLK:high", 0, "-1e30", 7)]);
        assert!(fit(&high, &grids(), &stopped).is_err());

        let twice = records(&[("CLK:high", 0, "1.1e-10", 1), ("CLK:high", 0, "1.1e-10", 1)]);
        assert!(fit(&high, &grids(), &twice).unwrap_err().to_string().contains("twice"));

        let outside = records(&[("CLK:high", 3, "1.1e-10", 1)]);
        assert!(fit(&high, &grids(), &outside).unwrap_err().to_string().contains("outside"));
    }

    #[test]
    fn one_timing_group_a_pin_and_failed_tables_left_out() {
        let cell = cell();
        let (timing, left_out) = timing(&cell, "CLK", &grids(), &complete(), &[], "arc:c/tt/");
        let timing = timing.unwrap();
        assert!(left_out.is_empty());
        assert_eq!(timing.get("related_pin").unwrap().text(), "CLK");
        assert_eq!(timing.get("timing_type").unwrap().text(), "min_pulse_width");
        let kinds: Vec<&str> = timing.groups().map(|group| group.kind.as_str()).collect();
        assert_eq!(kinds, ["rise_constraint", "fall_constraint"]);

        // the low clock table is missing, so it alone is left out
        let partial: Vec<Record> = complete()
            .into_iter()
            .filter(|record| record.text("table").unwrap() != "min_pulse_width:CLK:low")
            .collect();
        let (timing, left_out) = super::timing(&cell, "CLK", &grids(), &partial, &[], "arc:c/tt/");
        assert_eq!(timing.unwrap().groups().count(), 1);
        assert_eq!(left_out.len(), 1);
        assert_eq!(left_out[0].key, "arc:c/tt/min_pulse_width:CLK:low");

        // a listed table is left out whatever its runs gave, and a pin without tables has no group
        let listed = ["min_pulse_width:RESET_B:low".to_string()];
        let (timing, left_out) = super::timing(&cell, "RESET_B", &grids(), &complete(), &listed, "arc:c/tt/");
        assert!(timing.is_none());
        assert_eq!(left_out[0].reason, "listed on the pending list");
        assert!(super::timing(&cell, "D", &grids(), &complete(), &[], "arc:c/tt/").0.is_none());
    }

    #[test]
    fn one_template_a_grid_size() {
        let templates = templates(&cell(), &grids()).unwrap();
        assert_eq!(templates.len(), 1);
        assert_eq!(templates[0].name(), Some("width_3"));
        assert_eq!(templates[0].get("variable_1").unwrap().text(), "related_pin_transition");
    }
}
