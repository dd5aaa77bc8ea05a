// udlex sim

use super::records::{Record, read_jsonl, write_jsonl};
use super::runner::run_session;
use super::session::{Criterion, Plan, prepare};
use crate::cell::Cell;
use crate::kit::{Kit, corner};
use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

/// What `udlex sim` was asked for.
pub struct Options {
    pub cell: String,
    pub corner: String,
    pub criterion: Criterion,
    pub tables: Vec<String>,
    /// Constraint measurements that stand in for every table not in `tables`.
    pub constraints: Option<PathBuf>,
    pub kit: String,
    pub runs: PathBuf,
    pub out: PathBuf,
}

/// Simulates a cell at a corner into RUNS/CORNER/CELL/measure.jsonl.
pub fn sim(options: &Options) -> Result<()> {
    // remove the earlier Liberty first, so a failed run leaves none behind
    let written = options.out.join(&options.corner).join(format!("{}.lib", options.cell));
    if written.exists() {
        std::fs::remove_file(&written)?;
    }

    let pdk_root = std::env::var_os("PDK_ROOT").context("PDK_ROOT is not set")?;
    let kit = Kit::locate(Path::new(&pdk_root), &options.kit)?;
    let corner = corner(&options.corner)?;
    let cell = Cell::named(&std::env::current_dir()?, &options.cell)?;
    let mut plan = Plan::full(cell, corner);
    plan.criterion = options.criterion;
    let folder = options.runs.join(plan.corner.name).join(&plan.cell.cell);
    let measures = folder.join("measure.jsonl");
    let netlist = std::fs::read_to_string(kit.netlist()).context("reading the kit netlist")?;

    match (&options.constraints, options.tables.is_empty()) {
        (None, true) => {
            remove(&measures)?;
            crate::progress!("udlex sim: {} at {}, criterion {}", plan.cell.cell, plan.corner.name, plan.criterion.name());
            prepare(&kit, &plan, &netlist, &folder)?;
            let records = run_session(&folder)?;
            write_jsonl(&records, &measures)?;
            report(&plan, &folder, &records)?;
        }
        (None, false) => {
            let kept = read_jsonl(&measures).context("--tables needs the measurements of a full run")?;
            let plan = plan.only_tables(&options.tables)?;
            let partial = folder.join("tables");
            crate::progress!("udlex sim: {} at {}, tables {}", plan.cell.cell, plan.corner.name, options.tables.join(", "));
            prepare(&kit, &plan, &netlist, &partial)?;
            let fresh = run_session(&partial)?;
            let mut records: Vec<Record> =
                kept.into_iter().filter(|record| !of_tables(record, &options.tables)).collect();
            records.extend(fresh.iter().filter(|record| of_tables(record, &options.tables)).cloned());
            write_jsonl(&records, &measures)?;
            report(&plan, &partial, &fresh)?;
        }
        (Some(base), _) => {
            remove(&measures)?;
            let given = read_jsonl(base)?;
            let mut plan = plan.with_tables(&options.tables)?;
            plan.clear = false;
            let names: Vec<String> = plan
                .tables
                .iter()
                .map(|table| table.name())
                .chain(plan.widths.iter().map(|width| width.name()))
                .collect();
            crate::progress!(
                "udlex sim: {} at {}, delays, capacitance and tables {}, the other constraint tables and the clear arcs from {}",
                plan.cell.cell,
                plan.corner.name,
                if names.is_empty() { "none".to_string() } else { names.join(", ") },
                base.display()
            );
            prepare(&kit, &plan, &netlist, &folder)?;
            let fresh = run_session(&folder)?;
            report(&plan, &folder, &fresh)?;
            write_jsonl(&combine(&given, fresh, &options.tables), &measures)?;
        }
    }
    Ok(())
}

fn remove(path: &Path) -> Result<()> {
    if path.exists() {
        std::fs::remove_file(path).with_context(|| format!("removing {}", path.display()))?;
    }
    Ok(())
}

/// The clear arcs, and the constraint and pulse-width points of every table not in `tables`,
/// from `given`, then `fresh`.
fn combine(given: &[Record], fresh: Vec<Record>, tables: &[String]) -> Vec<Record> {
    let taken = |record: &&Record| {
        record.kind == "clear" || (matches!(record.kind.as_str(), "constraint" | "width") && !of_tables(record, tables))
    };
    let mut records: Vec<Record> = given.iter().filter(taken).cloned().collect();
    records.extend(fresh);
    records
}

/// Whether a record is a constraint or pulse-width point or a probe of one of the named tables.
fn of_tables(record: &Record, tables: &[String]) -> bool {
    matches!(record.kind.as_str(), "constraint" | "probe" | "width")
        && record.text("table").map(|name| tables.contains(&name)).unwrap_or(false)
}

/// Prints the transient count, each constraint table's widenings and transients, and the
/// slowest side states of each clear arc.
fn report(plan: &Plan, folder: &Path, records: &[Record]) -> Result<()> {
    let Some(session) = records.iter().find(|record| record.kind == "session") else {
        bail!("{}: the session printed no transient count", folder.display());
    };
    crate::progress!("udlex sim: {} ran {} transients", folder.display(), session.number("transients")?);
    let mut tables: Vec<(String, usize, f64, f64, f64, usize)> = Vec::new();
    for record in records.iter().filter(|record| record.kind == "constraint") {
        let name = record.text("table")?;
        let index = match tables.iter().position(|entry| entry.0 == name) {
            Some(index) => index,
            None => {
                tables.push((name, 0, 0.0, 0.0, 0.0, 0));
                tables.len() - 1
            }
        };
        let entry = &mut tables[index];
        entry.1 += 1;
        entry.2 += record.number("widen")?;
        entry.3 += record.number("transients")?;
        entry.4 = entry.4.max(record.number("transients")?);
        if record.number("status")? != 1.0 {
            entry.5 += 1;
        }
    }
    for (name, points, widenings, transients, most, failed) in tables {
        crate::progress!(
            "udlex sim: {name}: {points} points, {widenings} widenings, {:.1} transients a point (at most {most}), {failed} failed",
            transients / points as f64
        );
    }
    if plan.clear {
        for line in crate::char::clear::summary(&plan.cell, &plan.grids, records, plan.corner.vdd)? {
            crate::progress!("udlex sim: {line}");
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sim::records::parse_line;

    fn point(table: &str, value: &str) -> Record {
        let line = format!(
            "udlex constraint table={table} i=0 j=0 value={value} low=0 widen=0 transients=12 reach=3.5e-10 status=1"
        );
        parse_line(&line, "session.log:1").unwrap().unwrap()
    }

    #[test]
    fn keeps_the_given_points_of_other_tables_only() {
        let given = [
            point("setup_rising:D:rise", "1e-10"),
            point("hold_rising:D:rise", "-2e-11"),
            parse_line(
                "udlex delay pin=Q related=CLK edge=rise slew=1e-11 load=1e-15 delay=2e-10 transition=3e-11",
                "x",
            )
            .unwrap()
            .unwrap(),
            parse_line(
                "udlex clear pin=Q related=RESET_B edge=fall clock=0 data=1 slew=1e-11 load=1e-15 start=1.2 delay=2.3e-10 transition=3e-11",
                "x",
            )
            .unwrap()
            .unwrap(),
        ];
        let fresh = vec![point("setup_rising:D:rise", "1.1e-10")];
        let tables = ["setup_rising:D:rise".to_string()];
        let records = combine(&given, fresh, &tables);
        assert_eq!(records.len(), 3);
        assert_eq!(records[0].text("table").unwrap(), "hold_rising:D:rise");
        assert_eq!(records[1].kind, "clear");
        assert_eq!(records[2].number("value").unwrap(), 1.1e-10);
    }

    #[test]
    fn a_garbled_measurement_file_fails() {
        let path = std::env::temp_dir().join(format!("udlex-garbled-{}.jsonl", std::process::id()));
        std::fs::write(&path, "{\"kind\":\"constraint\",\"fields\":{}\n").unwrap();
        let error = read_jsonl(&path).unwrap_err().to_string();
        std::fs::remove_file(&path).ok();
        assert!(error.contains(":1:"), "{error}");
        assert!(read_jsonl(Path::new("no/such/file.jsonl")).is_err());
    }
}
