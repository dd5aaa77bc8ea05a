// Pulse-width tables

use super::LeftOut;
use super::constraint::status_text;
use super::side::by_side;
use super::header::{index, ns};
use crate::cell::Cell;
use crate::liberty::{Group, Value};
use crate::sim::plan::{Grids, Level, Side, Width, sides, widths};
use crate::sim::pulse_width::slews;
use crate::sim::records::Record;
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
        template.simple("variable_1", Value::bare("related_pin_transition")).complex("index_1", vec![index(&values)?]);
        groups.push(template);
    }
    Ok(groups)
}

/// The `rise_constraint` (high pulse) or `fall_constraint` (low pulse) of one table. Every
/// point must have been found by its search, and a clear or preset point in every side state,
/// of which the largest width is written.
pub fn fit(cell: &Cell, width: &Width, grids: &Grids, records: &[Record]) -> Result<Group> {
    let slews = slews(grids, width);
    let values: Vec<f64> = if width.kind(cell)?.asynchronous() {
        side_widths(width, slews.len(), records)?.iter().map(|point| ns(largest(point).1)).collect()
    } else {
        clock_widths(width, slews.len(), records)?.into_iter().map(ns).collect()
    };

    let kind = match width.level {
        Level::High => "rise_constraint",
        Level::Low => "fall_constraint",
    };
    let index_1: Vec<f64> = slews.iter().map(|value| ns(*value)).collect();
    let mut group = Group::new(kind, vec![Value::bare(template_name(&slews))]);
    group.complex("index_1", vec![index(&index_1)?]).complex("values", vec![index(&values)?]);
    Ok(group)
}

/// The widths of a clock table at each of its `points` slews, in seconds.
fn clock_widths(width: &Width, points: usize, records: &[Record]) -> Result<Vec<f64>> {
    let name = width.name();
    let mut values = vec![f64::NAN; points];
    for record in records.iter().filter(|record| record.kind == "width") {
        if record.text("table")? != name {
            continue;
        }
        let i = point_of(record, &name, points)?;
        if !values[i].is_nan() {
            bail!("{}: point {i} of {name} appears twice", record.source);
        }
        values[i] = found(record, &name, i)?;
    }
    if let Some(i) = values.iter().position(|value| value.is_nan()) {
        bail!("point {i} of {name} was not measured");
    }
    Ok(values)
}

/// The widths of a clear or preset table at each of its `points` slews, in seconds, one for
/// each side state in the order of `sides()`. Each side state must have been searched once.
pub fn side_widths(width: &Width, points: usize, records: &[Record]) -> Result<Vec<Vec<f64>>> {
    let name = width.name();
    let mut mine = Vec::new();
    for record in records.iter().filter(|record| record.kind == "width") {
        if record.text("table")? == name {
            mine.push((point_of(record, &name, points)?, record));
        }
    }
    let mut values = Vec::new();
    for i in 0..points {
        let at_point = mine.iter().filter(|(place, _)| *place == i).map(|(_, record)| *record);
        let found_here = by_side(at_point, &format!("point {i} of {name}"))?;
        values.push(found_here.into_iter().map(|record| found(record, &name, i)).collect::<Result<Vec<f64>>>()?);
    }
    Ok(values)
}

/// The side state with the largest width at one point, and that width.
pub fn largest(point: &[f64]) -> (Side, f64) {
    let mut best = 0;
    for (place, value) in point.iter().enumerate() {
        if *value > point[best] {
            best = place;
        }
    }
    (sides()[best], point[best])
}

fn point_of(record: &Record, name: &str, points: usize) -> Result<usize> {
    let i = record.number("i")? as usize;
    if i >= points {
        bail!("{}: point {i} is outside the {points} slews of {name}", record.source);
    }
    Ok(i)
}

fn found(record: &Record, name: &str, i: usize) -> Result<f64> {
    let status = record.number("status")? as i64;
    if status != 1 {
        bail!("{}: the search of {name} at point {i} failed: {}", record.source, status_text(status));
    }
    record.measured("value")
}

/// One line a clear or preset table and slew, giving the width in each side state and the
/// largest, or why the table failed.
pub fn summary(cell: &Cell, tables: &[Width], grids: &Grids, records: &[Record]) -> Result<Vec<String>> {
    let data = cell.data_pin()?;
    let mut lines = Vec::new();
    for width in tables {
        if !width.kind(cell)?.asynchronous() {
            continue;
        }
        let slews = slews(grids, width);
        let points = match side_widths(width, slews.len(), records) {
            Ok(points) => points,
            Err(error) => {
                lines.push(format!("{}: failed, {error:#}", width.name()));
                continue;
            }
        };
        for (slew, point) in slews.iter().zip(&points) {
            let parts: Vec<String> = sides()
                .iter()
                .zip(point)
                .map(|(side, value)| {
                    format!("{}={} {data}={} {:.2} ps", cell.clock, side.clock, side.data, value * 1e12)
                })
                .collect();
            let (side, value) = largest(point);
            lines.push(format!(
                "{} at {:.3} ns: {}, largest {}={} {data}={} {:.2} ps",
                width.name(),
                slew * 1e9,
                parts.join(", "),
                cell.clock,
                side.clock,
                side.data,
                value * 1e12
            ));
        }
    }
    Ok(lines)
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
        match fit(cell, width, grids, records) {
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
    use crate::sim::plan::TableGrid;
    use crate::sim::records::parse_line;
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

    /// Result lines of a clear or preset table, each with the side state it names.
    fn side_records(lines: &[(usize, &str, &str)]) -> Vec<Record> {
        lines
            .iter()
            .enumerate()
            .map(|(number, (i, side, value))| {
                let line = format!(
                    "udlex width table=min_pulse_width:RESET_B:low i={i} {side} value={value} low=0 widen=0 transients=12 \
                     below=0 status=1"
                );
                parse_line(&line, &format!("session.log:{}", number + 1)).unwrap().unwrap()
            })
            .collect()
    }

    const SIDE_STATES: [&str; 4] = ["clock=0 data=0", "clock=0 data=1", "clock=1 data=0", "clock=1 data=1"];

    /// Every side state at every point of the clear table, with the given widths at point 0.
    fn clear_lines(first: [&'static str; 4]) -> Vec<(usize, &'static str, &'static str)> {
        let mut lines = Vec::new();
        for (side, value) in SIDE_STATES.into_iter().zip(first) {
            lines.push((0, side, value));
        }
        for i in 1..3 {
            for side in SIDE_STATES {
                lines.push((i, side, "2e-10"));
            }
        }
        lines
    }

    fn complete() -> Vec<Record> {
        let mut lines = Vec::new();
        for table in ["CLK:high", "CLK:low"] {
            for (i, value) in ["1.1e-10", "3.2e-10", "6.1e-10"].into_iter().enumerate() {
                lines.push((table, i, value, 1));
            }
        }
        let mut found = records(&lines);
        found.extend(side_records(&clear_lines(["9e-11"; 4])));
        found
    }

    #[test]
    fn writes_high_as_rise_and_low_as_fall_over_the_slews() {
        let found =
            records(&[("CLK:high", 0, "1.1e-10", 1), ("CLK:high", 2, "6.1e-10", 1), ("CLK:high", 1, "3.2e-10", 1)]);
        let high = Width { pin: "CLK".into(), level: Level::High };
        let group = fit(&cell(), &high, &grids(), &found).unwrap();
        assert_eq!(group.kind, "rise_constraint");
        assert_eq!(group.name(), Some("width_3"));
        assert_eq!(group.get_complex("index_1").unwrap()[0].text(), "0.01, 1, 2.5");
        assert_eq!(group.get_complex("values").unwrap()[0].text(), "0.11, 0.32, 0.61");

        let low = Width { pin: "RESET_B".into(), level: Level::Low };
        let found = side_records(&clear_lines(["9e-11"; 4]));
        assert_eq!(fit(&cell(), &low, &grids(), &found).unwrap().kind, "fall_constraint");
    }

    #[test]
    fn a_clear_table_takes_the_largest_side_state() {
        let low = Width { pin: "RESET_B".into(), level: Level::Low };
        let written = |first: [&'static str; 4]| -> String {
            let group = fit(&cell(), &low, &grids(), &side_records(&clear_lines(first))).unwrap();
            group.get_complex("values").unwrap()[0].text().to_string()
        };
        assert_eq!(written(["7.5e-11", "8.1e-11", "6e-11", "7e-11"]), "0.081, 0.2, 0.2");
        assert_eq!(written(["8.1e-11", "7.5e-11", "7e-11", "6e-11"]), "0.081, 0.2, 0.2");
        assert_eq!(written(["6e-11", "7e-11", "7.5e-11", "8.1e-11"]), "0.081, 0.2, 0.2");
        assert_eq!(written(["8.1e-11", "6e-11", "7e-11", "7.5e-11"]), "0.081, 0.2, 0.2");

        let point = [75e-12, 81.35e-12, 60e-12, 70e-12];
        assert_eq!(largest(&point), (Side { clock: 0, data: 1 }, 81.35e-12));
        let point = [81.35e-12, 75e-12, 70e-12, 60e-12];
        assert_eq!(largest(&point), (Side { clock: 0, data: 0 }, 81.35e-12));
        let point = [60e-12, 70e-12, 75e-12, 81.35e-12];
        assert_eq!(largest(&point), (Side { clock: 1, data: 1 }, 81.35e-12));
    }

    #[test]
    fn a_missing_repeated_or_garbled_side_state_fails_the_clear_table() {
        let low = Width { pin: "RESET_B".into(), level: Level::Low };
        let fails = |lines: Vec<(usize, &str, &str)>, expected: &str| {
            let error = format!("{:#}", fit(&cell(), &low, &grids(), &side_records(&lines)).unwrap_err());
            assert!(error.contains(expected), "{lines:?}: {error}");
        };

        // a side state missing at one point
        let mut lines = clear_lines(["9e-11"; 4]);
        lines.remove(6);
        fails(lines, "point 1 of min_pulse_width:RESET_B:low has no record with clock=1 data=0");

        // a side state repeated in place of another
        let mut lines = clear_lines(["9e-11"; 4]);
        lines[3].1 = "clock=1 data=0";
        fails(lines, "session.log:4: point 0 of min_pulse_width:RESET_B:low has a second record with clock=1 data=0");

        // garbled or absent side states
        for (garbled, expected) in [
            ("clock=2 data=0", "clock=2 is not a logic level"),
            ("clock=1 data=0.5", "data=0.5 is not a logic level"),
            ("clock=high data=0", "clock=high is not a number"),
            ("clock=1", "no side state"),
            ("data=1", "no side state"),
            ("", "no side state"),
        ] {
            let mut lines = clear_lines(["9e-11"; 4]);
            lines[5].1 = garbled;
            fails(lines, expected);
        }

        // a failed search in any one side state fails the table, never falls back to the others
        let mut found = side_records(&clear_lines(["9e-11"; 4]));
        let line = "udlex width table=min_pulse_width:RESET_B:low i=0 clock=1 data=1 value=9e-11 low=0 widen=8 \
                    transients=20 below=0 status=2";
        found[3] = parse_line(line, "session.log:4").unwrap().unwrap();
        let error = fit(&cell(), &low, &grids(), &found).unwrap_err().to_string();
        assert!(error.contains("session.log:4") && error.contains("one-sided"), "{error}");

        // result lines without side states, as the sample fixture holds, fail a clear table
        let plain = records(&[
            ("RESET_B:low", 0, "9e-11", 1),
            ("RESET_B:low", 1, "2e-10", 1),
            ("RESET_B:low", 2, "5.6e-10", 1),
        ]);
        assert!(format!("{:#}", fit(&cell(), &low, &grids(), &plain).unwrap_err()).contains("no side state"));
    }

    #[test]
    fn a_missing_failed_or_repeated_point_fails_the_table() {
        let high = Width { pin: "CLK".into(), level: Level::High };
        let missing = records(&[("CLK:high", 0, "1.1e-10", 1), ("CLK:high", 2, "6.1e-10", 1)]);
        assert!(fit(&cell(), &high, &grids(), &missing).unwrap_err().to_string().contains("point 1"));

        let failed =
            records(&[("CLK:high", 0, "1.1e-10", 1), ("CLK:high", 1, "3.2e-10", 2), ("CLK:high", 2, "6.1e-10", 1)]);
        let error = fit(&cell(), &high, &grids(), &failed).unwrap_err().to_string();
        assert!(error.contains("session.log:2") && error.contains("one-sided"), "{error}");

        let stopped = records(&[("CLK:high", 0, "-1e30", 7)]);
        assert!(fit(&cell(), &high, &grids(), &stopped).is_err());

        let twice = records(&[("CLK:high", 0, "1.1e-10", 1), ("CLK:high", 0, "1.1e-10", 1)]);
        assert!(fit(&cell(), &high, &grids(), &twice).unwrap_err().to_string().contains("twice"));

        let outside = records(&[("CLK:high", 3, "1.1e-10", 1)]);
        assert!(fit(&cell(), &high, &grids(), &outside).unwrap_err().to_string().contains("outside"));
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
