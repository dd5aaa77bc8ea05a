// udlex sim

use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};
use udlex::cell::Cell;
use udlex::kit::{Kit, corner};
use udlex::sim::partial::{Job, Lock, MEASURES};
use udlex::sim::plan::{Criterion, Plan};
use udlex::sim::points::{self, Points};
use udlex::sim::progress::Progress;
use udlex::sim::records::{Record, read_jsonl};
use udlex::sim::resume::Done;
use udlex::sim::session::{Models, prepare_after, write_decks};

/// What `udlex sim` was asked for.
pub struct Options {
    pub cell: String,
    pub corner: String,
    /// Capture criterion, pushout or level.
    pub criterion: String,
    /// Observation time of the level criterion, in reference delays.
    pub k: f64,
    pub tables: Vec<String>,
    /// Which points of `tables` are simulated again, all or unseen.
    pub points: String,
    /// Constraint measurements that stand in for every table not in `tables`.
    pub constraints: Option<PathBuf>,
    /// Continue the session from the partial file of the run folder.
    pub resume: bool,
    pub kit: String,
    pub runs: PathBuf,
    pub out: PathBuf,
}

/// Simulates a cell at a corner into RUNS/CORNER/CELL/measure.jsonl. The records go to a
/// partial file as they come, and onto measure.jsonl only once the session has ended well.
pub fn sim(options: &Options) -> Result<()> {
    let criterion = criterion(&options.criterion, options.k)?;
    let points = Points::parse(&options.points)?;
    if points == Points::Unseen && (options.tables.is_empty() || options.constraints.is_some()) {
        bail!("--points unseen needs --tables and the measurements of an earlier run, without --constraints");
    }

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
    plan.criterion = criterion;
    let folder = options.runs.join(plan.corner.name).join(&plan.cell.cell);
    let measures = folder.join(MEASURES);
    let netlist = std::fs::read_to_string(kit.netlist()).context("reading the kit netlist")?;

    // Hold the run folder from here on, so that no other session reads or writes it
    let lock = Lock::take(&folder)?;
    if points == Points::Unseen {
        return unseen(&kit, plan, &netlist, &folder, &options.tables, lock, options.resume);
    }

    match (&options.constraints, options.tables.is_empty()) {
        (None, true) => {
            udlex::progress!("udlex sim: {} at {}, criterion {}", plan.cell.cell, plan.corner.name, plan.criterion.name());
            let write = |done: &Done| prepare_after(&kit, &plan, &netlist, &folder, done);
            let job = Job {
                plan: &plan,
                folder: &folder,
                session: folder.clone(),
                base: Vec::new(),
                keeps: &|_| true,
                inputs: Vec::new(),
                write: &write,
            };
            let ended = job.run(lock, options.resume, Progress::of_plan(&plan))?;
            report(&plan, &folder, &ended.records)?;
            ended.keep()?;
        }
        (None, false) => {
            let kept = read_jsonl(&measures).context("--tables needs the measurements of a full run")?;
            let plan = plan.only_tables(&options.tables)?;
            let session = folder.join("tables");
            udlex::progress!("udlex sim: {} at {}, tables {}", plan.cell.cell, plan.corner.name, options.tables.join(", "));
            let write = |done: &Done| prepare_after(&kit, &plan, &netlist, &session, done);
            let job = Job {
                plan: &plan,
                folder: &folder,
                session: session.clone(),
                base: kept.into_iter().filter(|record| !of_tables(record, &options.tables)).collect(),
                keeps: &|record| of_tables(record, &options.tables),
                inputs: Vec::new(),
                write: &write,
            };
            let ended = job.run(lock, options.resume, Progress::of_plan(&plan))?;
            report(&plan, &session, &ended.records)?;
            ended.keep()?;
        }
        (Some(base), _) => {
            let given = read_jsonl(base)?;
            let mut plan = plan.with_tables(&options.tables)?;
            plan.clear = false;
            let names: Vec<String> = plan
                .tables
                .iter()
                .map(|table| table.name())
                .chain(plan.widths.iter().map(|width| width.name()))
                .collect();
            udlex::progress!(
                "udlex sim: {} at {}, delays, capacitance and tables {}, the other constraint tables and the clear arcs from {}",
                plan.cell.cell,
                plan.corner.name,
                if names.is_empty() { "none".to_string() } else { names.join(", ") },
                base.display()
            );
            let write = |done: &Done| prepare_after(&kit, &plan, &netlist, &folder, done);
            let job = Job {
                plan: &plan,
                folder: &folder,
                session: folder.clone(),
                base: taken(&given, &options.tables),
                keeps: &|_| true,
                inputs: vec![base.clone()],
                write: &write,
            };
            let ended = job.run(lock, options.resume, Progress::of_plan(&plan))?;
            report(&plan, &folder, &ended.records)?;
            ended.keep()?;
        }
    }
    Ok(())
}

/// Reads the capture criterion of `udlex sim`.
fn criterion(name: &str, k: f64) -> Result<Criterion> {
    match name {
        "pushout" => Ok(Criterion::Pushout),
        "level" => Ok(Criterion::Level { k }),
        other => bail!("unknown criterion {other} (pushout or level)"),
    }
}

/// Simulates again the grid points that the unseen verify points of each named table read
/// from, each search centred on the point's earlier value, and replaces just those points
/// in `measure.jsonl`.
fn unseen(
    kit: &Kit,
    plan: Plan,
    netlist: &str,
    folder: &Path,
    tables: &[String],
    lock: Lock,
    resume: bool,
) -> Result<()> {
    let measures = folder.join(MEASURES);
    let kept = read_jsonl(&measures).context("--points needs the measurements of an earlier run")?;
    let plan = plan.only_tables(tables)?;
    let data = plan.cell.data_pin()?;
    if let Some(table) = plan.tables.iter().find(|table| table.pin != data) {
        bail!("--points unseen searches tables of the data pin {data} only, not {}", table.name());
    }
    if !plan.widths.is_empty() {
        bail!("--points unseen searches constraint tables of the data pin only, not pulse widths");
    }

    // Choose the points and their centres
    let mut selections = Vec::new();
    let mut parts = Vec::new();
    for table in &plan.tables {
        let name = table.name();
        let grid = plan.grids.table(&name);
        let chosen = points::earlier(&name, &points::unseen(grid)?, &kept)?;
        parts.push((name, chosen.len()));
        selections.push((table.clone(), chosen));
    }
    let listed: Vec<String> = parts.iter().map(|(name, count)| format!("{count} points of {name}")).collect();
    udlex::progress!("udlex sim: {} at {}, {}", plan.cell.cell, plan.corner.name, listed.join(", "));

    // Search them in a folder of their own, keeping every other record
    let places = |chosen: &[points::Chosen]| -> Vec<(usize, usize)> {
        chosen.iter().map(|point| (point.row, point.column)).collect()
    };
    let mut base = kept;
    for (table, chosen) in &selections {
        base = points::without(base, &table.name(), &places(chosen));
    }
    let session = folder.join("points");
    let write = |done: &Done| {
        let nets = write_decks(kit, &plan, netlist, &Models::Kit, &session)?;
        points::control_script(&plan, &nets, &selections, done)
    };
    let keeps = |record: &Record| {
        selections.iter().any(|(table, chosen)| points::at_points(record, &table.name(), &places(chosen)))
    };
    let job =
        Job { plan: &plan, folder, session: session.clone(), base, keeps: &keeps, inputs: Vec::new(), write: &write };
    let ended = job.run(lock, resume, Progress::new(parts))?;

    // Print how far each point moved
    for (table, chosen) in &selections {
        let name = table.name();
        let found = points::results(&ended.records, &name, &places(chosen))?;
        for (point, record) in chosen.iter().zip(found) {
            let moved = match record.measured("value") {
                Ok(value) if record.number("status")? == 1.0 => format!(
                    "{:.2} ps, was {:.2} ps, moved {:+.2} ps",
                    value * 1e12,
                    point.earlier * 1e12,
                    (value - point.earlier) * 1e12
                ),
                _ => format!("search failed, status {}", record.number("status")?),
            };
            udlex::progress!("udlex sim: {name} ({}, {}): {moved}", point.row, point.column);
        }
    }
    report(&plan, &session, &ended.records)?;
    ended.keep()
}

/// The clear arcs, and the constraint and pulse-width points of every table not in `tables`,
/// from `given`.
fn taken(given: &[Record], tables: &[String]) -> Vec<Record> {
    let taken = |record: &&Record| {
        record.kind == "clear" || (matches!(record.kind.as_str(), "constraint" | "width") && !of_tables(record, tables))
    };
    given.iter().filter(taken).cloned().collect()
}

/// Whether a record is a constraint or pulse-width point or a probe of one of the named tables.
fn of_tables(record: &Record, tables: &[String]) -> bool {
    matches!(record.kind.as_str(), "constraint" | "probe" | "width")
        && record.text("table").map(|name| tables.contains(&name)).unwrap_or(false)
}

/// Prints the transient count, each constraint table's widenings and transients, the side
/// states that gave the largest delay and transition of each clear arc, and the width in
/// each side state of each clear or preset pulse.
fn report(plan: &Plan, folder: &Path, records: &[Record]) -> Result<()> {
    let Some(session) = records.iter().find(|record| record.kind == "session") else {
        bail!("{}: the session printed no transient count", folder.display());
    };
    udlex::progress!("udlex sim: {} ran {} transients", folder.display(), session.number("transients")?);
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
        udlex::progress!(
            "udlex sim: {name}: {points} points, {widenings} widenings, {:.1} transients a point (at most {most}), {failed} failed",
            transients / points as f64
        );
    }
    if plan.clear {
        for line in udlex::char::clear::summary(&plan.cell, &plan.grids, records, plan.corner.vdd)? {
            udlex::progress!("udlex sim: {line}");
        }
    }
    for line in udlex::char::pulse_width::summary(&plan.cell, &plan.widths, &plan.grids, records)? {
        udlex::progress!("udlex sim: {line}");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use udlex::sim::records::parse_line;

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
        let tables = ["setup_rising:D:rise".to_string()];
        let records = taken(&given, &tables);
        assert_eq!(records.len(), 2);
        assert_eq!(records[0].text("table").unwrap(), "hold_rising:D:rise");
        assert_eq!(records[1].kind, "clear");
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
