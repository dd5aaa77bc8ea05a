// Setup and hold tables

use super::header::{constraint_template, ns, table};
use crate::liberty::Group;
use crate::sim::plan::{Edge, Grids, Table};
use crate::sim::records::Record;
use anyhow::{Result, bail};

/// The `rise_constraint` or `fall_constraint` group of one table. Every point must have
/// been found by its search.
pub fn fit(spec: &Table, grids: &Grids, records: &[Record]) -> Result<Group> {
    let name = spec.name();
    let grid = grids.table(&name);
    let rows = grid.data.len();
    let columns = grid.clock.len();
    let mut values = vec![vec![f64::NAN; columns]; rows];
    for record in records.iter().filter(|record| record.kind == "constraint") {
        if record.text("table")? != name {
            continue;
        }
        let i = record.number("i")? as usize;
        let j = record.number("j")? as usize;
        if i >= rows || j >= columns {
            bail!("{}: point ({i}, {j}) is outside the {rows} by {columns} grid", record.source);
        }
        if !values[i][j].is_nan() {
            bail!("{}: point ({i}, {j}) of {name} appears twice", record.source);
        }
        let status = record.number("status")? as i64;
        if status != 1 {
            bail!("{}: the search of {name} at ({i}, {j}) failed: {}", record.source, status_text(status));
        }
        values[i][j] = ns(record.measured("value")?);
    }
    for (i, row) in values.iter().enumerate() {
        for (j, value) in row.iter().enumerate() {
            if value.is_nan() {
                bail!("point ({i}, {j}) of {name} was not measured");
            }
        }
    }

    let data: Vec<f64> = grid.data.iter().map(|value| ns(*value)).collect();
    let clock: Vec<f64> = grid.clock.iter().map(|value| ns(*value)).collect();
    let kind = match spec.edge {
        Edge::Rise => "rise_constraint",
        Edge::Fall => "fall_constraint",
    };
    table(kind, &constraint_template(grid), &data, &clock, &values)
}

pub fn status_text(status: i64) -> &'static str {
    match status {
        1 => "found",
        2 => "the bracket was still one-sided after the last widening",
        3 => "a bracket end changed its outcome at half the maximum step",
        4 => "the smaller offset passed and the larger one failed",
        5 => "the reference delay was not measured",
        6 => "the stored value was not there before the measured edge",
        _ => "unknown status",
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sim::plan::{Check, TableGrid};
    use crate::sim::records::parse_line;

    fn grids() -> Grids {
        Grids { constraint: TableGrid { data: vec![1e-11, 1e-10], clock: vec![1e-11, 1e-10] }, ..Grids::default() }
    }

    fn spec() -> Table {
        Table { check: Check::Setup, pin: "D".into(), related: "CLK".into(), edge: Edge::Rise, forces: None }
    }

    fn records(lines: &[(usize, usize, &str, i64)]) -> Vec<Record> {
        lines
            .iter()
            .enumerate()
            .map(|(number, (i, j, value, status))| {
                let line = format!(
                    "udlex constraint table=setup_rising:D:rise i={i} j={j} value={value} low=0 widen=0 transients=12 reach=3.5e-10 status={status}"
                );
                parse_line(&line, &format!("session.log:{}", number + 1)).unwrap().unwrap()
            })
            .collect()
    }

    #[test]
    fn writes_data_slew_rows_and_clock_slew_columns() {
        let found = records(&[(0, 0, "1e-10", 1), (0, 1, "2e-10", 1), (1, 0, "3e-10", 1), (1, 1, "4e-10", 1)]);
        let group = fit(&spec(), &grids(), &found).unwrap();
        assert_eq!(group.kind, "rise_constraint");
        let rows = group.get_complex("values").unwrap();
        assert_eq!(rows[0].text(), "0.1, 0.2");
        assert_eq!(rows[1].text(), "0.3, 0.4");
    }

    #[test]
    fn a_missing_or_failed_point_fails_the_table() {
        let missing = records(&[(0, 0, "1e-10", 1), (0, 1, "2e-10", 1), (1, 0, "3e-10", 1)]);
        assert!(fit(&spec(), &grids(), &missing).unwrap_err().to_string().contains("(1, 1)"));

        let failed = records(&[(0, 0, "1e-10", 1), (0, 1, "2e-10", 3), (1, 0, "3e-10", 1), (1, 1, "4e-10", 1)]);
        let error = fit(&spec(), &grids(), &failed).unwrap_err().to_string();
        assert!(error.contains("session.log:2") && error.contains("half the maximum step"), "{error}");

        let twice = records(&[(0, 0, "1e-10", 1), (0, 0, "1e-10", 1)]);
        assert!(fit(&spec(), &grids(), &twice).unwrap_err().to_string().contains("twice"));
    }
}
