// Constraint check at unseen slews

pub mod math;
pub mod pulse_width;

use crate::cell::Cell;
use crate::kit::{Corner, Kit};
use crate::liberty::{Group, Header, numbers};
use crate::sim::constraint::{check_block, decided_point_block, opening, point_block, switch_pin};
use crate::sim::plan::{Bisection, Check, Edge, Plan, Table};
use crate::sim::records::Record;
use crate::sim::runner::run_session;
use crate::sim::session::{Models, write_decks};
use crate::sim::start::Net;
use crate::sim::template::{compose, si};
use crate::table::{self, interval_midpoints, unseen_points};
use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use math::{DECISION_SHARE, allowed_error, decision_ends, error_ratio, search_bracket};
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

/// How the check of one interval middle came out.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Outcome {
    /// The decision placed the boundary within `DECISION_SHARE` of the allowed error, at
    /// both steps, so the middle holds without a measured ratio.
    Decided,
    /// The decision did not pass, and the full search gave this ratio.
    Searched(f64),
}

impl std::fmt::Display for Outcome {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            Outcome::Decided => write!(formatter, "decided, within {DECISION_SHARE} of the allowed error"),
            Outcome::Searched(ratio) => write!(formatter, "searched, ratio {ratio:.3}"),
        }
    }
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

/// The control script that searches every point, starting at the written value. Each
/// interval middle is decided first, and searched only when its decision does not pass.
pub fn control_script(
    plan: &Plan,
    nets: &[Net],
    points: &[Point],
    allowed: &Allowed,
    coverage: Coverage,
) -> Result<String> {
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
            script.push_str(&point_script(plan, nets, index, point, &clock_slews, allowed, coverage)?);
        }
    }
    script.push_str("echo udlex session transients=$&u_total\nquit\n.endc\n.end\n");
    Ok(script)
}

/// The search or decision of one point, its results numbered `index`.
fn point_script(
    plan: &Plan,
    nets: &[Net],
    index: usize,
    point: &Point,
    clock_slews: &[f64],
    allowed: &Allowed,
    coverage: Coverage,
) -> Result<String> {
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
    let columns = clock_slews.len();
    match coverage {
        Coverage::Unseen => script.push_str(&point_block(plan, nets, &point.table, &bisection, columns, columns)?),
        Coverage::Intervals => {
            let (low, high) = decision_ends(point.written, point.allowed(allowed));
            script.push_str(&decided_point_block(plan, nets, &point.table, &bisection, low, high, columns, columns)?);
        }
    }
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

/// How each interval middle came out. A middle whose decision did not pass takes the ratio
/// of its full search, as `judge` gives it.
pub fn judge_decided(points: &[Point], allowed: &Allowed, records: &[Record]) -> Result<Vec<(String, Outcome)>> {
    let mut outcomes = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let (name, table) = (point.name(index), point.table.name());
        let ends = decision_ends(point.written, point.allowed(allowed));
        let searched = || ratio_of(records, "constraint", index, &name, &table, point.written, allowed);
        let outcome = outcome_of(records, "constraint", index, &name, &table, ends, searched)?;
        outcomes.push((name, outcome));
    }
    Ok(outcomes)
}

/// The outcome of the one decision numbered `index`, which must be of `table` and run between
/// `ends`. A decision that did not pass takes the ratio that `searched` reads from the
/// results of kind `kind`, and one that passed must have none of them.
pub fn outcome_of(
    records: &[Record],
    kind: &str,
    index: usize,
    name: &str,
    table: &str,
    ends: (f64, f64),
    searched: impl FnOnce() -> Result<f64>,
) -> Result<Outcome> {
    let numbered = |record: &&Record| record.number("i").map(|i| i as usize == index).unwrap_or(false);
    let found: Vec<&Record> = records.iter().filter(|record| record.kind == "decision").filter(numbered).collect();
    let [decision] = found.as_slice() else {
        // let a failed search name its own cause, such as a missing reference delay
        if found.is_empty() {
            searched()?;
        }
        bail!("point {name} has {} decisions", found.len());
    };
    if decision.text("table")? != table {
        bail!("{}: decision of {} where {table} was expected", decision.source, decision.text("table")?);
    }
    let (low, high) = (decision.number("low")?, decision.number("high")?);
    let slack = (ends.1 - ends.0).abs() * 1e-6;
    if (low - ends.0).abs() > slack || (high - ends.1).abs() > slack {
        bail!(
            "{}: the decision at {name} ran between {low:e} and {high:e}, not {:e} and {:e}",
            decision.source,
            ends.0,
            ends.1
        );
    }
    let searches = records.iter().filter(|record| record.kind == kind).filter(numbered).count();
    match (decision.number("pass")?, decision.number("status")? as i64) {
        (1.0, 1) if searches == 0 => Ok(Outcome::Decided),
        (1.0, 1) => bail!("{}: point {name} was decided but has {searches} search results", decision.source),
        (0.0, 1 | 6 | 8) => Ok(Outcome::Searched(searched()?)),
        (pass, status) => bail!("{}: pass={pass} with status={status} is not a decision", decision.source),
    }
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
    let sessions = Sessions { kit, netlist, models, folder };
    let judged = |chosen: &[Point], records: &[Record]| -> Result<Vec<f64>> {
        Ok(judge(chosen, allowed, records)?.into_iter().map(|(_, ratio)| ratio).collect())
    };
    sessions.check(cell, corner, points, allowed, Coverage::Unseen, judged, |ratio| format!("ratio {ratio:.3}"))
}

/// Decides every interval middle in a run folder, searches those whose decision does not
/// pass, and prints each one's outcome. The sessions are shared out as in `search`.
#[allow(clippy::too_many_arguments)]
pub fn decide(
    kit: &Kit,
    cell: Cell,
    corner: Corner,
    netlist: &str,
    models: &Models,
    points: &[Point],
    allowed: &Allowed,
    folder: &Path,
) -> Result<Vec<(String, Outcome)>> {
    let sessions = Sessions { kit, netlist, models, folder };
    let judged = |chosen: &[Point], records: &[Record]| -> Result<Vec<Outcome>> {
        Ok(judge_decided(chosen, allowed, records)?.into_iter().map(|(_, outcome)| outcome).collect())
    };
    sessions.check(cell, corner, points, allowed, Coverage::Intervals, judged, Outcome::to_string)
}

/// Where the sessions of a check run.
struct Sessions<'a> {
    kit: &'a Kit,
    netlist: &'a str,
    models: &'a Models,
    folder: &'a Path,
}

impl Sessions<'_> {
    /// Runs the points and prints what `judge` makes of each one, named, in the order of
    /// `points`.
    #[allow(clippy::too_many_arguments)]
    fn check<T: Clone + Send>(
        &self,
        cell: Cell,
        corner: Corner,
        points: &[Point],
        allowed: &Allowed,
        coverage: Coverage,
        judge: impl Fn(&[Point], &[Record]) -> Result<Vec<T>> + Sync,
        shown: impl Fn(&T) -> String,
    ) -> Result<Vec<(String, T)>> {
        let found = self.run(cell, corner, points, allowed, coverage, judge)?;
        let mut named = Vec::new();
        for (index, (point, outcome)) in points.iter().zip(found).enumerate() {
            crate::progress!(
                "udlex verify: {} data slew {:.4} ns clock slew {:.4} ns written {:.2} ps allowed {:.2} ps {}",
                point.name(index),
                point.data_slew * 1e9,
                point.clock_slew * 1e9,
                point.written * 1e12,
                point.allowed(allowed) * 1e12,
                shown(&outcome)
            );
            named.push((point.name(index), outcome));
        }
        Ok(named)
    }

    /// Runs the points shared out by clock slew and gives what `judge` makes of each one, in
    /// the order of `points`.
    fn run<T: Clone + Send>(
        &self,
        cell: Cell,
        corner: Corner,
        points: &[Point],
        allowed: &Allowed,
        coverage: Coverage,
        judge: impl Fn(&[Point], &[Record]) -> Result<Vec<T>> + Sync,
    ) -> Result<Vec<T>> {
        let mut plan = Plan::full(cell, corner);
        plan.delays = false;
        plan.clear = false;
        plan.capacitance = false;
        let cores = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
        let parts = shares(points, cores);
        crate::progress!("udlex verify: {} points in {} sessions", points.len(), parts.len());

        let results: Vec<Result<Vec<(usize, T)>>> = parts
            .par_iter()
            .enumerate()
            .map(|(part, indices)| {
                let chosen: Vec<Point> = indices.iter().map(|index| points[*index].clone()).collect();
                let place = self.folder.join(format!("part{part}"));
                let nets = write_decks(self.kit, &plan, self.netlist, self.models, &place)?;
                std::fs::write(place.join("session.sp"), control_script(&plan, &nets, &chosen, allowed, coverage)?)?;
                let records = run_session(&place)?;
                let judged = judge(&chosen, &records)?;
                Ok(indices.iter().copied().zip(judged).collect())
            })
            .collect();
        let mut found = vec![None; points.len()];
        for result in results {
            for (index, judged) in result? {
                found[index] = Some(judged);
            }
        }
        let mut judged = Vec::new();
        for (index, (point, result)) in points.iter().zip(found).enumerate() {
            judged.push(result.with_context(|| format!("{} was not searched", point.name(index)))?);
        }
        Ok(judged)
    }
}

/// The middles of one table: how many were decided, and the worst of those searched.
#[derive(Clone, Debug, PartialEq)]
pub struct TableOutcome {
    pub table: String,
    pub decided: usize,
    pub searched: usize,
    /// The greatest ratio of a searched middle, with the middle's name
    pub worst: Option<(String, f64)>,
}

impl TableOutcome {
    /// The worst searched middle when it misses. Every decided middle holds, so a table
    /// misses only at a searched one beyond the allowed error.
    pub fn miss(&self) -> Option<&(String, f64)> {
        self.worst.as_ref().filter(|(_, ratio)| *ratio > 1.0)
    }
}

/// Gathers the outcomes of the middles by table, each middle of the table named alongside it
/// in `tables`, in the order in which the tables first appear.
pub fn by_table(outcomes: &[(String, Outcome)], tables: &[String]) -> Result<Vec<TableOutcome>> {
    if outcomes.len() != tables.len() {
        bail!("{} outcomes for {} middles", outcomes.len(), tables.len());
    }
    let mut gathered: Vec<TableOutcome> = Vec::new();
    for ((name, outcome), table) in outcomes.iter().zip(tables) {
        let place = match gathered.iter().position(|entry| &entry.table == table) {
            Some(place) => place,
            None => {
                gathered.push(TableOutcome { table: table.clone(), decided: 0, searched: 0, worst: None });
                gathered.len() - 1
            }
        };
        let entry = &mut gathered[place];
        match outcome {
            Outcome::Decided => entry.decided += 1,
            Outcome::Searched(ratio) => {
                // refuse a NaN, because it compares false with every limit and would pass
                if ratio.is_nan() {
                    bail!("error ratio of {name} is NaN");
                }
                entry.searched += 1;
                if entry.worst.as_ref().is_none_or(|(_, worst)| ratio > worst) {
                    entry.worst = Some((name.clone(), *ratio));
                }
            }
        }
    }
    Ok(gathered)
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

    /// The decision line of point `index` about a written 100 ps, which allows 5 ps.
    fn decision(index: usize, pass: &str, status: u8) -> Record {
        let line = format!(
            "udlex decision table=setup_rising:D:rise i={index} j=0 low=9.55e-11 high=1.045e-10 pass={pass} transients=4 status={status}"
        );
        parse_line(&line, "session.log:20").unwrap().unwrap()
    }

    #[test]
    fn a_decided_middle_holds_and_a_failed_decision_takes_its_search() {
        let allowed = Allowed { pct: 5.0, floor: 2e-12 };
        let points = [point(100.0), point(100.0)];

        // a decided middle and a searched one 7 ps off, in both orders
        let records = [decision(0, "1", 1), decision(1, "0", 1), result(1, "107e-12", 1)];
        let outcomes = judge_decided(&points, &allowed, &records).unwrap();
        assert_eq!(outcomes[0].1, Outcome::Decided);
        assert!(matches!(outcomes[1].1, Outcome::Searched(ratio) if (ratio - 1.4).abs() < 1e-9), "{outcomes:?}");
        let records = [decision(0, "0", 1), result(0, "107e-12", 1), decision(1, "1", 1)];
        let outcomes = judge_decided(&points, &allowed, &records).unwrap();
        assert!(matches!(outcomes[0].1, Outcome::Searched(ratio) if (ratio - 1.4).abs() < 1e-9), "{outcomes:?}");
        assert_eq!(outcomes[1].1, Outcome::Decided);

        // a lost stored value or a probe without an outcome is searched
        for status in [6, 8] {
            let records = [decision(0, "0", status), result(0, "101e-12", 1)];
            assert!(matches!(judge_decided(&points[..1], &allowed, &records).unwrap()[0].1, Outcome::Searched(_)));
        }
    }

    #[test]
    fn a_missing_or_garbled_decision_fails() {
        let allowed = Allowed { pct: 5.0, floor: 2e-12 };
        let points = [point(100.0)];
        let fails = |records: &[Record], expected: &str| {
            let error = format!("{:#}", judge_decided(&points, &allowed, records).unwrap_err());
            assert!(error.contains(expected), "{error}");
        };
        fails(&[result(0, "101e-12", 1)], "0 decisions");
        fails(&[decision(0, "1", 1), decision(0, "1", 1)], "2 decisions");
        fails(&[decision(0, "yes", 1)], "pass=yes is not a number");
        fails(&[decision(0, "2", 1)], "not a decision");
        fails(&[decision(0, "1", 6)], "not a decision");
        fails(&[decision(0, "0", 3), result(0, "101e-12", 1)], "not a decision");
        fails(&[decision(0, "1", 1), result(0, "101e-12", 1)], "has 1 search results");
        fails(&[decision(0, "0", 1)], "0 results");
        fails(&[decision(0, "0", 1), result(0, "101e-12", 3)], "failed");

        // a decision of another table or between other ends
        let line = "udlex decision table=hold_rising:D:rise i=0 j=0 low=9.55e-11 high=1.045e-10 pass=1 transients=4 status=1";
        fails(&[parse_line(line, "session.log:5").unwrap().unwrap()], "hold_rising:D:rise");
        let line = "udlex decision table=setup_rising:D:rise i=0 j=0 low=9e-11 high=1.1e-10 pass=1 transients=4 status=1";
        fails(&[parse_line(line, "session.log:5").unwrap().unwrap()], "ran between");

        // a missing reference delay names its cause
        fails(&[result(0, "-1e30", 5)], "reference delay");
    }

    #[test]
    fn keeps_the_worst_searched_middle_of_each_table() {
        let names = |list: &[&str]| list.iter().map(|name| name.to_string()).collect::<Vec<String>>();
        let outcome = |name: &str, outcome: Outcome| (name.to_string(), outcome);

        // a decided middle and a searched one, and two searched ones, in both orders
        let tables = names(&["setup", "setup", "hold", "hold"]);
        let forward = [
            outcome("setup@0", Outcome::Decided),
            outcome("setup@1", Outcome::Searched(0.4)),
            outcome("hold@2", Outcome::Searched(0.4)),
            outcome("hold@3", Outcome::Searched(1.3)),
        ];
        let backward = [
            outcome("setup@1", Outcome::Searched(0.4)),
            outcome("setup@0", Outcome::Decided),
            outcome("hold@3", Outcome::Searched(1.3)),
            outcome("hold@2", Outcome::Searched(0.4)),
        ];
        for outcomes in [&forward, &backward] {
            let gathered = by_table(outcomes, &tables).unwrap();
            assert_eq!(gathered.len(), 2);
            let (setup, hold) = (&gathered[0], &gathered[1]);
            assert_eq!((setup.table.as_str(), setup.decided, setup.searched), ("setup", 1, 1));
            assert_eq!(setup.worst, Some(("setup@1".to_string(), 0.4)));
            assert_eq!(setup.miss(), None);
            assert_eq!((hold.decided, hold.searched), (0, 2));
            assert_eq!(hold.miss(), Some(&("hold@3".to_string(), 1.3)));
        }

        // a table decided everywhere holds without a ratio
        let gathered = by_table(&[outcome("width@0", Outcome::Decided)], &names(&["width"])).unwrap();
        assert_eq!((gathered[0].worst.clone(), gathered[0].miss()), (None, None));

        // a NaN ratio or a count that does not match fails
        let error = by_table(&[outcome("setup@0", Outcome::Searched(f64::NAN))], &names(&["setup"])).unwrap_err();
        assert!(error.to_string().contains("setup@0"), "{error}");
        assert!(by_table(&forward, &names(&["setup"])).is_err());
    }

    #[test]
    fn decides_interval_middles_but_searches_unseen_points() {
        let cell = Cell::named(project(), "sg13g2_dfrbp_1").unwrap();
        let mut plan = Plan::full(cell, crate::kit::corner("tt").unwrap());
        plan.delays = false;
        plan.clear = false;
        plan.capacitance = false;
        let allowed = Allowed { pct: 5.0, floor: 2e-12 };
        let nets = [Net { node: "xdut.net5".into(), param: "s_net5".into() }];
        let points = [point(100.0)];

        let unseen = control_script(&plan, &nets, &points, &allowed, Coverage::Unseen).unwrap();
        assert!(!unseen.contains("udlex decision"), "{unseen}");
        assert_eq!(unseen.matches("udlex constraint table=setup_rising:D:rise").count(), 2);
        let intervals = control_script(&plan, &nets, &points, &allowed, Coverage::Intervals).unwrap();
        assert!(intervals.contains("low=9.55e-11 high=1.045e-10"), "{intervals}");
        let decision = intervals.find("echo udlex decision").unwrap();
        let search = intervals.find("if u_decided eq 0").unwrap();
        assert!(decision < search && search < intervals.find("udlex constraint").unwrap(), "{intervals}");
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
