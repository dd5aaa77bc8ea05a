// Constraint check at unseen slews

pub mod math;
pub mod pulse_width;

use crate::cell::Cell;
use crate::kit::{Corner, Kit};
use crate::liberty::{Group, Header, numbers};
use crate::sim::records::Record;
use crate::sim::runner::run_session;
use crate::sim::constraint::{check_block, opening, point_block, switch_pin};
use crate::sim::session::{Bisection, Check, Edge, Models, Plan, Table, compose, write_decks};
use crate::sim::start::Net;
use crate::sim::template::si;
use crate::table::{self, interval_midpoints};
use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use math::{allowed_error, error_ratio, search_bracket, unseen_points};
use std::path::Path;

/// The allowed constraint error of a corner: a share of the value with a floor.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Allowed {
    pub pct: f64,
    pub floor: f64,
}

impl Allowed {
    /// Reads the corner's parameters as signoff passes them to a bench.
    pub fn from_env() -> Result<Allowed> {
        let read = |name: &str| -> Result<f64> {
            let text = std::env::var(name).with_context(|| format!("{name} is not set, so the allowed error is unknown"))?;
            text.trim().parse::<f64>().with_context(|| format!("{name}={text} is not a number"))
        };
        let pct = read("SIGNOFF_CONSTRAINT_ERROR_PCT")?;
        let floor_ps = read("SIGNOFF_CONSTRAINT_ERROR_PS")?;
        if !(pct > 0.0 && floor_ps > 0.0) {
            bail!("the allowed constraint error must be positive ({pct}%, {floor_ps} ps)");
        }
        Ok(Allowed { pct, floor: floor_ps * 1e-12 })
    }

    /// Reads a corner's parameters from a signoff limits file.
    pub fn from_limits(path: &std::path::Path, corner: &str) -> Result<Allowed> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let limits: toml::Value = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
        let corners = limits.get("corner").and_then(|value| value.as_array()).context("the limits have no [[corner]]")?;
        let entry = corners
            .iter()
            .find(|entry| entry.get("name").and_then(|name| name.as_str()) == Some(corner))
            .with_context(|| format!("{} has no corner {corner}", path.display()))?;
        let param = |name: &str| -> Result<f64> {
            let value = entry
                .get("params")
                .and_then(|params| params.get(name))
                .with_context(|| format!("corner {corner} of {} has no parameter {name}", path.display()))?;
            value.as_float().or_else(|| value.as_integer().map(|number| number as f64)).with_context(|| format!("{name} is not a number"))
        };
        let pct = param("constraint_error_pct")?;
        let floor_ps = param("constraint_error_ps")?;
        if !(pct > 0.0 && floor_ps > 0.0) {
            bail!("the allowed constraint error must be positive ({pct}%, {floor_ps} ps)");
        }
        Ok(Allowed { pct, floor: floor_ps * 1e-12 })
    }

    pub fn of(&self, written: f64) -> f64 {
        allowed_error(written, self.pct, self.floor)
    }
}

/// One unseen point of one table, in seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub table: Table,
    pub data_slew: f64,
    pub clock_slew: f64,
    pub written: f64,
}

impl Point {
    pub fn allowed(&self, allowed: &Allowed) -> f64 {
        allowed.of(self.written)
    }

    pub fn name(&self, index: usize) -> String {
        format!("{}@{index}", self.table.name())
    }
}

/// Which slew pairs of a table are searched.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Coverage {
    /// The two unseen points, off the diagonal.
    Unseen,
    /// The middle of every interval pair of the grid, like and unlike slews alike.
    Intervals,
}

/// The searched points of every setup and hold table of a cell.
pub fn points(library: &Group, cell: &Cell, coverage: Coverage) -> Result<Vec<Point>> {
    let header = Header::read(library).map_err(anyhow::Error::msg)?;
    let Some(group) = library.group("cell", &cell.cell) else {
        bail!("cell {} is not in the library", cell.cell);
    };
    let mut result = Vec::new();
    for pin in group.groups_of("pin") {
        let pin_name = pin.name().unwrap_or_default();
        for timing in pin.groups_of("timing") {
            let Some(kind) = timing.get("timing_type") else { continue };
            let Some(check) = Check::named(kind.text()) else { continue };
            let forces = cell.constraints.iter().find(|constraint| constraint.pin == pin_name).and_then(|constraint| constraint.forces);
            let related = timing.get("related_pin").context("a constraint without related_pin")?.text().to_string();
            for values in timing.groups() {
                let edge = match values.kind.as_str() {
                    "rise_constraint" => Edge::Rise,
                    "fall_constraint" => Edge::Fall,
                    _ => continue,
                };
                let spec = Table { check, pin: pin_name.to_string(), related: related.clone(), edge, forces };
                let lookup = read_table(library, values, &header).with_context(|| format!("reading {}", spec.name()))?;
                let pairs = match coverage {
                    Coverage::Unseen => unseen_points(&lookup.index_1, &lookup.index_2).map_err(anyhow::Error::msg)?.to_vec(),
                    Coverage::Intervals => {
                        let mut pairs = Vec::new();
                        for data_slew in interval_midpoints(&lookup.index_1) {
                            for clock_slew in interval_midpoints(&lookup.index_2) {
                                pairs.push((data_slew, clock_slew));
                            }
                        }
                        pairs
                    }
                };
                for (data_slew, clock_slew) in pairs {
                    let written = lookup.lookup(data_slew, clock_slew);
                    result.push(Point { table: spec.clone(), data_slew, clock_slew, written });
                }
            }
        }
    }
    if result.is_empty() {
        bail!("cell {} has no constraint table", cell.cell);
    }
    Ok(result)
}

/// A constraint table in seconds, with its indices from the table or else its template.
fn read_table(library: &Group, values: &Group, header: &Header) -> Result<table::Table> {
    let template = values.name().and_then(|name| library.group("lu_table_template", name));
    let index = |name: &str| -> Result<Vec<f64>> {
        let args = values
            .get_complex(name)
            .or_else(|| template.and_then(|group| group.get_complex(name)))
            .with_context(|| format!("no {name}"))?;
        let numbers = numbers(&args[0]).map_err(anyhow::Error::msg)?;
        Ok(numbers.iter().map(|value| header.to_seconds(*value)).collect())
    };
    let index_1 = index("index_1")?;
    let index_2 = index("index_2")?;
    let rows = values.get_complex("values").context("no values")?;
    let mut matrix = Vec::new();
    for row in rows {
        let row = numbers(row).map_err(anyhow::Error::msg)?;
        matrix.push(row.iter().map(|value| header.to_seconds(*value)).collect());
    }
    table::Table::new(index_1, index_2, matrix).map_err(anyhow::Error::msg)
}

/// The control script that searches every point, starting at the written value.
pub fn control_script(plan: &Plan, nets: &[Net], points: &[Point], allowed: &Allowed) -> Result<String> {
    let mut clock_slews: Vec<f64> = Vec::new();
    for point in points {
        if !clock_slews.iter().any(|slew| (slew - point.clock_slew).abs() < 1e-18) {
            clock_slews.push(point.clock_slew);
        }
    }

    let mut script = format!("* udlex verify {} at {}\n", plan.cell.cell, plan.corner.name);
    script.push_str(".control\nset num_threads=1\nsetplot const\nlet u_total = 0\n");
    let columns: Vec<f64> = (0..clock_slews.len()).map(|column| column as f64).collect();
    script.push_str(&compose("u_cslews", &clock_slews));
    script.push_str(&compose("u_refcol", &columns));
    script.push_str(&compose("u_dslews", &[points[0].data_slew]));
    script.push_str(&opening(plan, nets, &clock_slews)?);
    let length = points.len().max(2);
    script.push_str(&format!("let u_found = vector({length}) * 0\nlet u_okv = vector({length}) * 0\n"));

    // search the points of the data pin, then those of each other pin on its own decks
    let data = plan.cell.data_pin()?.to_string();
    let mut pins = vec![data.clone()];
    for point in points {
        if !pins.contains(&point.table.pin) {
            pins.push(point.table.pin.clone());
        }
    }
    for pin in &pins {
        let mine: Vec<(usize, &Point)> = points.iter().enumerate().filter(|(_, point)| &point.table.pin == pin).collect();
        if *pin != data && !mine.is_empty() {
            let tables: Vec<&Table> = mine.iter().map(|(_, point)| &point.table).collect();
            script.push_str(&switch_pin(plan, nets, pin, &tables, clock_slews.len())?);
        }
        for (index, point) in mine {
            script.push_str(&point_script(plan, nets, index, point, &clock_slews, allowed)?);
        }
    }
    script.push_str("echo udlex session transients=$&u_total\nquit\n.endc\n.end\n");
    Ok(script)
}

/// The search of one point, its results numbered `index`.
fn point_script(plan: &Plan, nets: &[Net], index: usize, point: &Point, clock_slews: &[f64], allowed: &Allowed) -> Result<String> {
    let column = clock_slews.iter().position(|slew| (slew - point.clock_slew).abs() < 1e-18).unwrap();
    let (low, high, stop) = search_bracket(point.written, point.allowed(allowed));
    let bisection = Bisection { width: high - low, max_widen: 0, tolerance: stop, ..plan.bisection.clone() };
    let mut script = check_block(plan, &point.table)?;
    script.push_str(&format!(
        "let u_i = {index}\nlet u_j = {column}\nlet u_k = {index}\nlet u_sd = {}\nlet u_sc = {}\nlet u_given = 1\nlet u_given_centre = {}\n",
        si(point.data_slew),
        si(point.clock_slew),
        si(point.written)
    ));
    script.push_str(&point_block(plan, nets, &point.table, &bisection, clock_slews.len(), clock_slews.len())?);
    script.push('\n');
    Ok(script)
}

/// The ratio of each point's error to its allowed error. A boundary outside the search
/// bracket gives 2, the least it can be.
pub fn judge(points: &[Point], allowed: &Allowed, records: &[Record]) -> Result<Vec<(String, f64)>> {
    let mut ratios = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let ratio = ratio_of(records, "constraint", index, &point.name(index), &point.table.name(), point.written, allowed)?;
        ratios.push((point.name(index), ratio));
    }
    Ok(ratios)
}

/// The ratio of the one result of kind `kind` numbered `index`, which must be of `table`. A
/// boundary outside the search bracket gives 2, the least it can be, and a failed search fails.
pub fn ratio_of(records: &[Record], kind: &str, index: usize, name: &str, table: &str, written: f64, allowed: &Allowed) -> Result<f64> {
    let found: Vec<&Record> = records
        .iter()
        .filter(|record| record.kind == kind)
        .filter(|record| record.number("i").map(|i| i as usize == index).unwrap_or(false))
        .collect();
    let [record] = found.as_slice() else {
        bail!("point {name} has {} results", found.len());
    };
    if record.text("table")? != table {
        bail!("{}: result of {} where {table} was expected", record.source, record.text("table")?);
    }
    Ok(match record.number("status")? as i64 {
        1 => error_ratio(record.measured("value")?, written, allowed.pct, allowed.floor),
        2 => 2.0,
        status => bail!("{}: the search at {name} failed: {}", record.source, crate::char::constraint::status_text(status)),
    })
}

/// Searches points in a run folder and prints each one's ratio. The points are shared out
/// by clock slew over one ngspice session for each core, each in a folder of its own.
#[allow(clippy::too_many_arguments)]
pub fn search(
    kit: &Kit,
    cell: Cell,
    corner: Corner,
    netlist: &str,
    models: &Models,
    points: &[Point],
    allowed: &Allowed,
    folder: &Path,
) -> Result<Vec<(String, f64)>> {
    let mut plan = Plan::full(cell, corner);
    plan.delays = false;
    plan.clear = false;
    plan.capacitance = false;
    let cores = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
    let parts = shares(points, cores);
    crate::progress!("udlex verify: {} points in {} sessions", points.len(), parts.len());

    let results: Vec<Result<Vec<(usize, f64)>>> = parts
        .par_iter()
        .enumerate()
        .map(|(part, indices)| {
            let chosen: Vec<Point> = indices.iter().map(|index| points[*index].clone()).collect();
            let place = folder.join(format!("part{part}"));
            let nets = write_decks(kit, &plan, netlist, models, &place)?;
            std::fs::write(place.join("session.sp"), control_script(&plan, &nets, &chosen, allowed)?)?;
            let records = run_session(&place)?;
            let ratios = judge(&chosen, allowed, &records)?;
            Ok(indices.iter().zip(ratios).map(|(index, (_, ratio))| (*index, ratio)).collect())
        })
        .collect();
    let mut found = vec![None; points.len()];
    for result in results {
        for (index, ratio) in result? {
            found[index] = Some(ratio);
        }
    }

    let mut ratios = Vec::new();
    for (index, (point, ratio)) in points.iter().zip(found).enumerate() {
        let ratio = ratio.with_context(|| format!("{} was not searched", point.name(index)))?;
        crate::progress!(
            "udlex verify: {} data slew {:.4} ns clock slew {:.4} ns written {:.2} ps allowed {:.2} ps ratio {ratio:.3}",
            point.name(index),
            point.data_slew * 1e9,
            point.clock_slew * 1e9,
            point.written * 1e12,
            point.allowed(allowed) * 1e12
        );
        ratios.push((point.name(index), ratio));
    }
    Ok(ratios)
}

/// Splits the points into at most `cores` runs of nearly equal length, in order of clock
/// slew, so that each session needs few references and clocked-in states.
pub fn shares(points: &[Point], cores: usize) -> Vec<Vec<usize>> {
    let mut order: Vec<usize> = (0..points.len()).collect();
    order.sort_by(|left, right| points[*left].clock_slew.total_cmp(&points[*right].clock_slew));
    let count = cores.clamp(1, points.len().max(1));
    let mut parts = Vec::new();
    let mut start = 0;
    for part in 0..count {
        let end = (points.len() * (part + 1)) / count;
        if end > start {
            parts.push(order[start..end].to_vec());
        }
        start = end;
    }
    parts
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::read_file;
    use crate::sim::records::parse_line;
    use std::path::Path;

    fn project() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn reads_points_through_the_library_units() {
        let library = read_file(&project().join("tests/cases/verify/flop_ps.lib")).unwrap();
        let cell = Cell::named(project(), "sg13g2_dfrbpq_2").unwrap();
        let points = points(&library, &cell, Coverage::Unseen).unwrap();
        assert_eq!(points.len(), 2);

        // data 55 ps with clock 550 ps: rows 100 and 150 across columns 80 and 40, 70
        let first = &points[0];
        assert!((first.data_slew - 55e-12).abs() < 1e-18 && (first.clock_slew - 550e-12).abs() < 1e-18);
        let expected = 0.25 * (80.0 + 40.0 + 120.0 + 70.0) * 1e-12;
        assert!((first.written - expected).abs() < 1e-18, "{}", first.written);

        // data 550 ps with clock 55 ps: rows 150 and 400 across columns 150, 120 and 400, 360
        let second = &points[1];
        let expected = 0.25 * (150.0 + 120.0 + 400.0 + 360.0) * 1e-12;
        assert!((second.written - expected).abs() < 1e-18, "{}", second.written);

        let all = super::points(&library, &cell, Coverage::Intervals).unwrap();
        assert_eq!(all.len(), 4);
    }

    #[test]
    fn a_cell_missing_from_the_library_fails() {
        let library = read_file(&project().join("tests/cases/verify/flop_ps.lib")).unwrap();
        let cell = Cell::named(project(), "sg13g2_dfrbp_1").unwrap();
        assert!(points(&library, &cell, Coverage::Unseen).is_err());
    }

    fn point(written_ps: f64) -> Point {
        Point {
            table: Table { check: Check::Setup, pin: "D".into(), related: "CLK".into(), edge: Edge::Rise, forces: None },
            data_slew: 55e-12,
            clock_slew: 550e-12,
            written: written_ps * 1e-12,
        }
    }

    fn result(index: usize, value: &str, status: u8) -> Record {
        let line = format!(
            "udlex constraint table=setup_rising:D:rise i={index} j=0 value={value} low=0 widen=0 transients=10 reach=3.5e-10 status={status}"
        );
        parse_line(&line, "session.log:9").unwrap().unwrap()
    }

    #[test]
    fn judges_each_point_by_hand() {
        let allowed = Allowed { pct: 5.0, floor: 2e-12 };
        let points = [point(100.0), point(20.0)];
        let records = [result(0, "107e-12", 1), result(1, "17e-12", 1)];
        let ratios = judge(&points, &allowed, &records).unwrap();
        assert!((ratios[0].1 - 1.4).abs() < 1e-9 && (ratios[1].1 - 1.5).abs() < 1e-9, "{ratios:?}");

        // a boundary outside the bracket counts 2, a failed search fails the bench
        assert_eq!(judge(&points[..1], &allowed, &[result(0, "100e-12", 2)]).unwrap()[0].1, 2.0);
        assert!(judge(&points[..1], &allowed, &[result(0, "100e-12", 3)]).is_err());
        assert!(judge(&points, &allowed, &records[..1]).unwrap_err().to_string().contains("0 results"));
    }

    #[test]
    fn shares_points_by_clock_slew() {
        let mut points: Vec<Point> = (0..5).map(|_| point(100.0)).collect();
        for (point, slew) in points.iter_mut().zip([2.0, 1.0, 3.0, 1.0, 2.0]) {
            point.clock_slew = slew * 1e-9;
        }
        assert_eq!(shares(&points, 2), [vec![1, 3], vec![0, 4, 2]]);
        assert_eq!(shares(&points, 8).len(), 5);
        assert_eq!(shares(&points, 1), [vec![1, 3, 0, 4, 2]]);
        assert!(shares(&[], 4).is_empty());
    }

    #[test]
    fn the_allowed_error_comes_from_the_locked_limits() {
        let allowed = Allowed::from_limits(&project().join("signoff/udlex.limits.toml"), "tt").unwrap();
        assert_eq!(allowed, Allowed { pct: 5.0, floor: 2e-12 });
        assert!(Allowed::from_limits(&project().join("signoff/udlex.limits.toml"), "nocorner").is_err());
        assert!(Allowed::from_limits(&project().join("Cargo.toml"), "tt").is_err());
    }
}
