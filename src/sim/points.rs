// Chosen points of constraint tables

use super::constraint::{check_block, opening, point_block};
use super::plan::{Plan, Table, TableGrid};
use super::records::Record;
use super::resume::Done;
use super::start::Net;
use super::template::{compose, si};
use crate::table::{locate, unseen_points};
use anyhow::{Result, bail};

/// Which points of the tables named by `udlex sim --tables` are simulated again.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Points {
    /// Every point of the grid.
    All,
    /// The corners of the grid cells that hold the two unseen verify points.
    Unseen,
}

impl Points {
    pub fn parse(text: &str) -> Result<Points> {
        match text {
            "all" => Ok(Points::All),
            "unseen" => Ok(Points::Unseen),
            other => bail!("unknown --points value '{other}' (all or unseen)"),
        }
    }
}

/// Grid points (row, column) at the corners of the grid cells that hold the given slew
/// pairs, found as the table lookup finds them, sorted and without repeats.
pub fn corners(grid: &TableGrid, pairs: &[(f64, f64)]) -> Vec<(usize, usize)> {
    let mut found = Vec::new();
    for (data, clock) in pairs {
        let (low_row, high_row, _) = locate(&grid.data, *data);
        let (low_column, high_column, _) = locate(&grid.clock, *clock);
        for point in [(low_row, low_column), (low_row, high_column), (high_row, low_column), (high_row, high_column)] {
            if !found.contains(&point) {
                found.push(point);
            }
        }
    }
    found.sort();
    found
}

/// The grid points that the two unseen verify points of a table read from.
pub fn unseen(grid: &TableGrid) -> Result<Vec<(usize, usize)>> {
    let pairs = unseen_points(&grid.data, &grid.clock).map_err(anyhow::Error::msg)?;
    Ok(corners(grid, &pairs))
}

/// A grid point to search again, with the value that its earlier search found, in seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct Chosen {
    pub row: usize,
    pub column: usize,
    pub earlier: f64,
}

/// Whether a record is a constraint point or probe of `table` at one of `points`.
pub fn at_points(record: &Record, table: &str, points: &[(usize, usize)]) -> bool {
    if record.kind != "constraint" && record.kind != "probe" {
        return false;
    }
    let place = (record.text("table"), record.number("i"), record.number("j"));
    let (Ok(name), Ok(row), Ok(column)) = place else {
        return false;
    };
    name == table && points.contains(&(row as usize, column as usize))
}

/// The earlier value of every point. Each must have exactly one constraint record, and
/// its search must have succeeded.
pub fn earlier(table: &str, points: &[(usize, usize)], records: &[Record]) -> Result<Vec<Chosen>> {
    let mut chosen = Vec::new();
    for &(row, column) in points {
        let found: Vec<&Record> = records
            .iter()
            .filter(|record| record.kind == "constraint" && at_points(record, table, &[(row, column)]))
            .collect();
        let [record] = found.as_slice() else {
            bail!("point ({row}, {column}) of {table} has {} earlier results, where one is needed", found.len());
        };
        if record.number("status")? != 1.0 {
            bail!(
                "{}: the earlier search of {table} at ({row}, {column}) failed, so it gives no centre",
                record.source
            );
        }
        chosen.push(Chosen { row, column, earlier: record.measured("value")? });
    }
    Ok(chosen)
}

/// The earlier records without the constraint records and probes of the points of `table`.
pub fn without(earlier: Vec<Record>, table: &str, points: &[(usize, usize)]) -> Vec<Record> {
    earlier.into_iter().filter(|record| !at_points(record, table, points)).collect()
}

/// The fresh constraint record of every point of `table`, exactly one each.
pub fn results<'a>(fresh: &'a [Record], table: &str, points: &[(usize, usize)]) -> Result<Vec<&'a Record>> {
    let mut results = Vec::new();
    for &(row, column) in points {
        let found: Vec<&Record> = fresh
            .iter()
            .filter(|record| record.kind == "constraint" && at_points(record, table, &[(row, column)]))
            .collect();
        let [record] = found.as_slice() else {
            bail!("point ({row}, {column}) of {table} has {} fresh results, where one is needed", found.len());
        };
        results.push(*record);
    }
    Ok(results)
}

/// The control script that searches the chosen points of each table but those that `done`
/// holds, every search centred on the point's earlier value.
pub fn control_script(plan: &Plan, nets: &[Net], selections: &[(Table, Vec<Chosen>)], done: &Done) -> Result<String> {
    // Take references and clocked-in states only for the clock slews searched
    let mut references: Vec<f64> = Vec::new();
    for (table, chosen) in selections {
        let grid = plan.grids.table(&table.name());
        for point in chosen {
            let slew = grid.clock[point.column];
            if !references.iter().any(|known| (known - slew).abs() < 1e-18) {
                references.push(slew);
            }
        }
    }
    references.sort_by(f64::total_cmp);

    let cell = &plan.cell;
    let mut script = format!(
        "* udlex session {} at {}, criterion {}, chosen points\n",
        cell.cell,
        plan.corner.name,
        plan.criterion.name()
    );
    script.push_str(&format!(".control\nset num_threads=1\nsetplot const\nlet u_total = {}\n", done.transients));
    script.push_str(&done.run_line(plan));
    script.push_str(&opening(plan, nets, &references)?);

    for (table, chosen) in selections {
        let grid = plan.grids.table(&table.name());
        let rows = grid.data.len();
        let columns = grid.clock.len();

        // Give a column that is not searched reference 0, which is never read
        let refcol: Vec<f64> = grid
            .clock
            .iter()
            .map(|slew| references.iter().position(|known| (known - slew).abs() < 1e-18).unwrap_or(0) as f64)
            .collect();
        script.push_str(&compose("u_dslews", &grid.data));
        script.push_str(&compose("u_cslews", &grid.clock));
        script.push_str(&compose("u_refcol", &refcol));
        script.push_str(&check_block(plan, table)?);
        let length = (rows * columns).max(2);
        script.push_str(&format!("let u_found = vector({length}) * 0\nlet u_okv = vector({length}) * 0\n"));

        for point in chosen.iter().filter(|point| !done.has(&table.name(), point.row * columns + point.column)) {
            script.push_str(&format!(
                "let u_i = {}\nlet u_j = {}\nlet u_k = {}\nlet u_sd = {}\nlet u_sc = {}\nlet u_given = 1\nlet u_given_centre = {}\n",
                point.row,
                point.column,
                point.row * columns + point.column,
                si(grid.data[point.row]),
                si(grid.clock[point.column]),
                si(point.earlier)
            ));
            script.push_str(&point_block(plan, nets, table, &plan.bisection, columns, references.len())?);
            script.push('\n');
        }
    }
    script.push_str("remcirc\necho udlex session transients=$&u_total\nquit\n.endc\n.end\n");
    Ok(script)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sim::records::parse_line;

    fn grid() -> TableGrid {
        TableGrid::square(&[0.01, 0.055, 0.1, 0.25, 0.4, 0.75, 1.1, 1.8, 2.5])
    }

    #[test]
    fn unseen_points_read_two_grid_cells() {
        // (0.0325, 2.15) ns lies in rows 0, 1 and columns 7, 8, and (2.15, 0.0325) ns the reverse
        let expected = [(0, 7), (0, 8), (1, 7), (1, 8), (7, 0), (7, 1), (8, 0), (8, 1)];
        assert_eq!(unseen(&grid()).unwrap(), expected);
    }

    #[test]
    fn the_order_of_the_two_points_does_not_matter() {
        let near = (0.0325e-9, 2.15e-9);
        let far = (2.15e-9, 0.0325e-9);
        let forward = corners(&grid(), &[near, far]);
        let backward = corners(&grid(), &[far, near]);
        assert_eq!(forward, backward);
        assert_eq!(forward.len(), 8);

        // two points in one grid cell share its four corners
        let inside = corners(&grid(), &[(0.3e-9, 0.3e-9), (0.35e-9, 0.26e-9)]);
        assert_eq!(inside, [(3, 3), (3, 4), (4, 3), (4, 4)]);
    }

    #[test]
    fn a_point_in_the_last_interval_reads_the_last_grid_point() {
        // the last interval of the data axis and the first of the clock axis, in both orders
        let last = corners(&grid(), &[(2.2e-9, 0.02e-9), (0.02e-9, 2.2e-9)]);
        assert_eq!(last, [(0, 7), (0, 8), (1, 7), (1, 8), (7, 0), (7, 1), (8, 0), (8, 1)]);

        // a point just past the last grid slew reads the last interval too, as the lookup does
        assert_eq!(corners(&grid(), &[(2.6e-9, 2.6e-9)]), [(7, 7), (7, 8), (8, 7), (8, 8)]);

        // a grid of two slews has one cell, which both points share
        let two = TableGrid::square(&[0.01, 2.5]);
        assert_eq!(unseen(&two).unwrap(), [(0, 0), (0, 1), (1, 0), (1, 1)]);
    }

    #[test]
    fn a_grid_of_one_slew_has_no_unseen_point() {
        let one = TableGrid { data: vec![0.01e-9], clock: vec![0.01e-9, 0.1e-9] };
        assert!(unseen(&one).is_err());
    }

    #[test]
    fn garbled_points_values_fail() {
        assert_eq!(Points::parse("unseen").unwrap(), Points::Unseen);
        assert_eq!(Points::parse("all").unwrap(), Points::All);
        for garbled in ["", "Unseen", "unseen,all", "unseen ", "4"] {
            let error = Points::parse(garbled).unwrap_err().to_string();
            assert!(error.contains("all or unseen"), "{garbled:?}: {error}");
        }
    }

    fn record(kind: &str, table: &str, i: usize, j: usize, value: &str, status: u8) -> Record {
        let line = match kind {
            "constraint" => format!(
                "udlex constraint table={table} i={i} j={j} value={value} low=0 widen=0 transients=12 reach=3.5e-10 status={status}"
            ),
            _ => format!("udlex probe table={table} i={i} j={j} stage=4 offset={value} pass=1"),
        };
        parse_line(&line, "session.log:1").unwrap().unwrap()
    }

    #[test]
    fn drops_only_the_chosen_points() {
        let table = "setup_rising:D:rise";
        let earlier = vec![
            record("constraint", table, 0, 0, "1e-10", 1),
            record("probe", table, 0, 0, "1e-10", 1),
            record("constraint", table, 0, 1, "1.1e-10", 1),
            record("constraint", "hold_rising:D:rise", 0, 0, "-2e-11", 1),
            record("probe", table, 0, 1, "1.1e-10", 1),
        ];
        let records = without(earlier, table, &[(0, 0)]);
        let values: Vec<(&str, f64)> = records
            .iter()
            .map(|record| (record.kind.as_str(), record.number("value").or(record.number("offset")).unwrap()))
            .collect();
        assert_eq!(values, [("constraint", 1.1e-10), ("constraint", -2e-11), ("probe", 1.1e-10)]);
    }

    #[test]
    fn a_missing_or_failed_point_fails() {
        let table = "setup_rising:D:rise";
        let earlier =
            vec![record("constraint", table, 0, 0, "1e-10", 1), record("constraint", table, 0, 1, "1e-10", 3)];
        assert_eq!(earlier_values(&earlier, &[(0, 0)]), [1e-10]);
        let failed = super::earlier(table, &[(0, 1)], &earlier).unwrap_err().to_string();
        assert!(failed.contains("failed"), "{failed}");
        let missing = super::earlier(table, &[(1, 1)], &earlier).unwrap_err().to_string();
        assert!(missing.contains("0 earlier results"), "{missing}");

        // a fresh run that lacks a point, or holds it twice, fails
        let fresh = vec![record("constraint", table, 0, 0, "1.2e-10", 1), record("probe", table, 0, 0, "1.2e-10", 1)];
        assert_eq!(results(&fresh, table, &[(0, 0)]).unwrap().len(), 1);
        assert!(results(&fresh, table, &[(0, 1)]).unwrap_err().to_string().contains("0 fresh results"));
        let twice = [fresh[0].clone(), fresh[0].clone()];
        assert!(results(&twice, table, &[(0, 0)]).unwrap_err().to_string().contains("2 fresh results"));
    }

    #[test]
    fn the_script_searches_each_point_about_its_earlier_value() {
        use crate::cell::Cell;
        use crate::kit::{corner, extract_subckt};
        use crate::sim::start::nets;

        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let cell = Cell::named(root, "sg13g2_dfrbp_1").unwrap();
        let netlist = ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\nXN14 Q_N net5 VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n.ends\n";
        let nets = nets(&extract_subckt(netlist, "sg13g2_dfrbp_1").unwrap(), &cell).unwrap();
        let plan = Plan::full(cell, corner("tt").unwrap()).only_tables(&["setup_rising:D:rise".to_string()]).unwrap();
        let table = plan.tables[0].clone();
        let chosen = vec![
            Chosen { row: 7, column: 1, earlier: 472.266e-12 },
            Chosen { row: 0, column: 8, earlier: -39.0625e-12 },
        ];
        let script = control_script(&plan, &nets, &[(table.clone(), chosen.clone())], &Done::default()).unwrap();

        // references for the two clock slews searched, and a column map without a negative entry
        assert!(script.contains("compose u_rslews values (5.5e-11) (2.5e-9)\n"), "{script}");
        assert!(script.contains("compose u_refcol values (0e0) (0e0) (0e0) (0e0) (0e0) (0e0) (0e0) (0e0) (1e0)\n"), "{script}");
        let first = "let u_i = 7\nlet u_j = 1\nlet u_k = 64\nlet u_sd = 1.8e-9\nlet u_sc = 5.5e-11\nlet u_given = 1\nlet u_given_centre = 4.72266e-10\n";
        let second = "let u_i = 0\nlet u_j = 8\nlet u_k = 8\nlet u_sd = 1e-11\nlet u_sc = 2.5e-9\nlet u_given = 1\nlet u_given_centre = -3.90625e-11\n";
        let (at_first, at_second) = (script.find(first).unwrap(), script.find(second).unwrap());
        assert!(at_first < at_second);
        assert_eq!(
            script.matches("echo udlex constraint table=setup_rising:D:rise").count(),
            4,
            "two searches, each with its failure line"
        );
        assert!(script.ends_with("echo udlex session transients=$&u_total\nquit\n.endc\n.end\n"));

        // a resumed script searches only the point not found, with the same references
        let found = record("constraint", &table.name(), 7, 1, "4.8e-10", 1);
        let (done, _) = Done::read(&plan, &[found]).unwrap();
        let resumed = control_script(&plan, &nets, &[(table, chosen)], &done).unwrap();
        assert!(
            resumed.contains("let u_total = 12\n") && resumed.contains("compose u_rslews values (5.5e-11) (2.5e-9)\n")
        );
        assert!(!resumed.contains(first) && resumed.contains(second), "{resumed}");
    }

    fn earlier_values(records: &[Record], points: &[(usize, usize)]) -> Vec<f64> {
        super::earlier("setup_rising:D:rise", points, records).unwrap().iter().map(|point| point.earlier).collect()
    }
}
