// Pulse-width check between grid points

use super::math::{decision_ends, error_ratio, search_bracket};
use super::{Allowed, Coverage, Outcome, outcome_of, ratio_of};
use crate::cell::Cell;
use crate::char::side::by_side;
use crate::kit::{Corner, Kit};
use crate::liberty::{Group, Header, numbers};
use crate::sim::plan::{Bisection, Level, Plan, Width};
use crate::sim::pulse_width::{columns, decided_point_block, point_block, reference_block, reference_slews};
use crate::sim::records::Record;
use crate::sim::runner::run_session;
use crate::sim::session::{Models, write_decks};
use crate::sim::template::si;
use crate::table::{self, interval_midpoints};
use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::path::Path;

/// One searched point of one pulse-width table, in seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct WidthPoint {
    pub width: Width,
    pub slew: f64,
    pub written: f64,
}

impl WidthPoint {
    pub fn name(&self, index: usize) -> String {
        format!("{}@{index}", self.width.name())
    }
}

/// The searched points of every pulse-width table of a cell: the middle of the last slew
/// interval, or of every interval.
pub fn points(library: &Group, cell: &Cell, coverage: Coverage) -> Result<Vec<WidthPoint>> {
    let header = Header::read(library).map_err(anyhow::Error::msg)?;
    let Some(group) = library.group("cell", &cell.cell) else {
        bail!("cell {} is not in the library", cell.cell);
    };
    let mut result = Vec::new();
    for pin in group.groups_of("pin") {
        let pin_name = pin.name().unwrap_or_default();
        for timing in pin.groups_of("timing") {
            if timing.get("timing_type").map(|kind| kind.text()) != Some("min_pulse_width") {
                continue;
            }
            let related = timing.get("related_pin").context("a min_pulse_width without related_pin")?.text();
            if related != pin_name {
                bail!("the min_pulse_width of {pin_name} is related to {related}, not to its own pin");
            }
            for values in timing.groups() {
                let level = match values.kind.as_str() {
                    "rise_constraint" => Level::High,
                    "fall_constraint" => Level::Low,
                    _ => continue,
                };
                let width = Width { pin: pin_name.to_string(), level };
                let lookup =
                    read_table(library, values, &header).with_context(|| format!("reading {}", width.name()))?;
                let middles = interval_midpoints(&lookup.index_1);
                let Some(last) = middles.last() else {
                    bail!("{} needs two or more slews to have an interval", width.name());
                };
                let slews = match coverage {
                    Coverage::Unseen => vec![*last],
                    Coverage::Intervals => middles.clone(),
                };
                for slew in slews {
                    result.push(WidthPoint { width: width.clone(), slew, written: lookup.lookup(slew, 0.0) });
                }
            }
        }
    }
    Ok(result)
}

/// A pulse-width table in seconds, with its index from the table or else its template.
fn read_table(library: &Group, values: &Group, header: &Header) -> Result<table::Table> {
    let template = values.name().and_then(|name| library.group("lu_table_template", name));
    let args = values
        .get_complex("index_1")
        .or_else(|| template.and_then(|group| group.get_complex("index_1")))
        .context("no index_1")?;
    let index: Vec<f64> =
        numbers(&args[0]).map_err(anyhow::Error::msg)?.iter().map(|value| header.to_seconds(*value)).collect();
    let rows = values.get_complex("values").context("no values")?;
    let [row] = rows else {
        bail!("a pulse-width table has one row of values, not {}", rows.len());
    };
    let row: Vec<f64> =
        numbers(row).map_err(anyhow::Error::msg)?.iter().map(|value| header.to_seconds(*value)).collect();
    if row.len() != index.len() {
        bail!("{} values for {} slews", row.len(), index.len());
    }
    table::Table::one_dim(index, row).map_err(anyhow::Error::msg)
}

/// The control script that searches every point, starting at the written value. Each
/// interval middle is decided first, and searched only when its decision does not pass.
pub fn control_script(plan: &Plan, points: &[WidthPoint], allowed: &Allowed, coverage: Coverage) -> Result<String> {
    let tables: Vec<(Width, Vec<f64>)> = points.iter().map(|point| (point.width.clone(), vec![point.slew])).collect();
    let references = reference_slews(plan, &tables)?;
    let mut script = format!("* udlex verify of the pulse widths of {} at {}\n", plan.cell.cell, plan.corner.name);
    script.push_str(".control\nset num_threads=1\nsetplot const\nlet u_total = 0\nsource width.sp\n");
    if !references.is_empty() {
        script.push_str(&reference_block(plan, &references)?);
    }
    // a clear or preset point keeps one result for each side state
    let mut searches = 1;
    for point in points {
        searches = searches.max(point.width.sides(&plan.cell)?.len());
    }
    let length = (points.len() * searches).max(2);
    script.push_str(&format!("setplot const\nlet u_found = vector({length}) * 0\nlet u_okv = vector({length}) * 0\n"));

    for (index, point) in points.iter().enumerate() {
        let (low, high, stop) = search_bracket(point.written, allowed.of(point.written));
        let bisection = Bisection { width: high - low, max_widen: 0, tolerance: stop, ..plan.bisection.clone() };
        let column = columns(&[point.slew], &references)[0];
        script.push_str(&format!(
            "let u_i = {index}\nlet u_j = 0\nlet u_k = {index}\nlet u_sw = {}\nlet u_col = {column}\nlet u_given = 1\nlet u_given_centre = {}\n",
            si(point.slew),
            si(point.written)
        ));
        match coverage {
            Coverage::Unseen => script.push_str(&point_block(plan, &point.width, &bisection)?),
            Coverage::Intervals => {
                let (low, high) = decision_ends(point.written, allowed.of(point.written));
                script.push_str(&decided_point_block(plan, &point.width, &bisection, low, high)?);
            }
        }
        script.push('\n');
    }
    script.push_str("echo udlex session transients=$&u_total\nquit\n.endc\n.end\n");
    Ok(script)
}

/// The ratio of each point's error to its allowed error. A boundary outside the search
/// bracket gives 2, the least it can be. A clear or preset point is judged by the largest
/// width of its side states.
pub fn judge(cell: &Cell, points: &[WidthPoint], allowed: &Allowed, records: &[Record]) -> Result<Vec<(String, f64)>> {
    let mut ratios = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let name = point.name(index);
        let ratio = if point.width.kind(cell)?.asynchronous() {
            side_ratio(records, index, &name, point, allowed)?
        } else {
            ratio_of(records, "width", index, &name, &point.width.name(), point.written, allowed)?
        };
        ratios.push((name, ratio));
    }
    Ok(ratios)
}

/// How each interval middle came out. A middle whose decision did not pass takes the ratio
/// of its full search, as `judge` gives it.
pub fn judge_decided(
    cell: &Cell,
    points: &[WidthPoint],
    allowed: &Allowed,
    records: &[Record],
) -> Result<Vec<(String, Outcome)>> {
    let mut outcomes = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let (name, table) = (point.name(index), point.width.name());
        let ends = decision_ends(point.written, allowed.of(point.written));
        let asynchronous = point.width.kind(cell)?.asynchronous();
        let searched = || {
            if asynchronous {
                side_ratio(records, index, &name, point, allowed)
            } else {
                ratio_of(records, "width", index, &name, &table, point.written, allowed)
            }
        };
        let outcome = outcome_of(records, "width", index, &name, &table, ends, searched)?;
        outcomes.push((name, outcome));
    }
    Ok(outcomes)
}

/// The ratio of the largest width of the side states searched at point `index`. Each side
/// state must have one result. A side state whose boundary lies above the bracket, or every
/// side state's below it, gives 2.
fn side_ratio(records: &[Record], index: usize, name: &str, point: &WidthPoint, allowed: &Allowed) -> Result<f64> {
    let table = point.width.name();
    let mut at_point = Vec::new();
    for record in records.iter().filter(|record| record.kind == "width") {
        if record.number("i").map(|i| i as usize != index).unwrap_or(true) {
            continue;
        }
        if record.text("table")? != table {
            bail!("{}: result of {} where {table} was expected", record.source, record.text("table")?);
        }
        at_point.push(record);
    }
    let results = by_side(at_point, &format!("point {name}"))?;

    // take the largest boundary found, unless one lies above the bracket
    let mut largest: Option<f64> = None;
    let mut above = false;
    for record in results {
        match record.number("status")? as i64 {
            1 => {
                let value = record.measured("value")?;
                largest = Some(largest.map_or(value, |known| known.max(value)));
            }
            2 => match record.number("below")? {
                1.0 => {}
                0.0 => above = true,
                other => bail!("{}: below={other} is not 0 or 1", record.source),
            },
            status => {
                bail!(
                    "{}: the search at {name} failed: {}",
                    record.source,
                    crate::char::constraint::status_text(status)
                )
            }
        }
    }
    Ok(match (above, largest) {
        (false, Some(value)) => error_ratio(value, point.written, allowed.pct, allowed.floor),
        _ => 2.0,
    })
}

/// Searches the points in a run folder, shared out by slew over one ngspice session for each
/// core, and prints each one's ratio.
#[allow(clippy::too_many_arguments)]
pub fn search(
    kit: &Kit,
    cell: Cell,
    corner: Corner,
    netlist: &str,
    models: &Models,
    points: &[WidthPoint],
    allowed: &Allowed,
    folder: &Path,
) -> Result<Vec<(String, f64)>> {
    let sessions = Sessions { kit, netlist, models, folder };
    let judged = |cell: &Cell, chosen: &[WidthPoint], records: &[Record]| -> Result<Vec<f64>> {
        Ok(judge(cell, chosen, allowed, records)?.into_iter().map(|(_, ratio)| ratio).collect())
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
    points: &[WidthPoint],
    allowed: &Allowed,
    folder: &Path,
) -> Result<Vec<(String, Outcome)>> {
    let sessions = Sessions { kit, netlist, models, folder };
    let judged = |cell: &Cell, chosen: &[WidthPoint], records: &[Record]| -> Result<Vec<Outcome>> {
        Ok(judge_decided(cell, chosen, allowed, records)?.into_iter().map(|(_, outcome)| outcome).collect())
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
        points: &[WidthPoint],
        allowed: &Allowed,
        coverage: Coverage,
        judge: impl Fn(&Cell, &[WidthPoint], &[Record]) -> Result<Vec<T>> + Sync,
        shown: impl Fn(&T) -> String,
    ) -> Result<Vec<(String, T)>> {
        let found = self.run(cell, corner, points, allowed, coverage, judge)?;
        let mut named = Vec::new();
        for (index, (point, outcome)) in points.iter().zip(found).enumerate() {
            crate::progress!(
                "udlex verify: {} slew {:.4} ns written {:.2} ps allowed {:.2} ps {}",
                point.name(index),
                point.slew * 1e9,
                point.written * 1e12,
                allowed.of(point.written) * 1e12,
                shown(&outcome)
            );
            named.push((point.name(index), outcome));
        }
        Ok(named)
    }

    /// Runs the points shared out by slew and gives what `judge` makes of each one, in the
    /// order of `points`.
    fn run<T: Clone + Send>(
        &self,
        cell: Cell,
        corner: Corner,
        points: &[WidthPoint],
        allowed: &Allowed,
        coverage: Coverage,
        judge: impl Fn(&Cell, &[WidthPoint], &[Record]) -> Result<Vec<T>> + Sync,
    ) -> Result<Vec<T>> {
        if points.is_empty() {
            return Ok(Vec::new());
        }
        let mut plan = Plan::full(cell, corner);
        plan.delays = false;
        plan.capacitance = false;
        plan.tables.clear();
        let cores = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
        let parts = shares(points, cores);
        crate::progress!("udlex verify: {} pulse-width points in {} sessions", points.len(), parts.len());

        let results: Vec<Result<Vec<(usize, T)>>> = parts
            .par_iter()
            .enumerate()
            .map(|(part, indices)| {
                let chosen: Vec<WidthPoint> = indices.iter().map(|index| points[*index].clone()).collect();
                let mut plan = plan.clone();
                plan.widths = Vec::new();
                for point in &chosen {
                    if !plan.widths.contains(&point.width) {
                        plan.widths.push(point.width.clone());
                    }
                }
                let place = self.folder.join(format!("width{part}"));
                write_decks(self.kit, &plan, self.netlist, self.models, &place)?;
                std::fs::write(place.join("session.sp"), control_script(&plan, &chosen, allowed, coverage)?)?;
                let records = run_session(&place)?;
                let judged = judge(&plan.cell, &chosen, &records)?;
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

/// Splits the points into at most `cores` runs of nearly equal length, in order of slew.
pub fn shares(points: &[WidthPoint], cores: usize) -> Vec<Vec<usize>> {
    let mut order: Vec<usize> = (0..points.len()).collect();
    order.sort_by(|left, right| points[*left].slew.total_cmp(&points[*right].slew));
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
    use crate::liberty::{Value, read_file};
    use crate::sim::records::parse_line;

    fn project() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    fn library() -> Group {
        read_file(&project().join("tests/cases/verify/width_ps.lib")).unwrap()
    }

    fn cell() -> Cell {
        Cell::named(project(), "sg13g2_dfrbp_1").unwrap()
    }

    fn close(left: f64, right: f64) -> bool {
        (left - right).abs() < 1e-18
    }

    #[test]
    fn searches_the_middle_of_the_last_interval_in_the_library_units() {
        let points = points(&library(), &cell(), Coverage::Unseen).unwrap();
        let names: Vec<String> = points.iter().map(|point| point.width.name()).collect();
        assert_eq!(names, ["min_pulse_width:CLK:high", "min_pulse_width:CLK:low", "min_pulse_width:RESET_B:low"]);

        // the high clock table: 2150 ps between 480 and 610 ps
        assert!(close(points[0].slew, 2150e-12) && close(points[0].written, 545e-12), "{:?}", points[0]);
        // the low clock table has its own index, 1000 to 2500 ps: 1750 ps between 330 and 440 ps
        assert!(close(points[1].slew, 1750e-12) && close(points[1].written, 385e-12), "{:?}", points[1]);
        // the clear table: 2150 ps between 450 and 565 ps
        assert!(close(points[2].slew, 2150e-12) && close(points[2].written, 507.5e-12), "{:?}", points[2]);

        let all = super::points(&library(), &cell(), Coverage::Intervals).unwrap();
        assert_eq!(all.len(), 9);
        assert!(close(all[0].slew, 255e-12) && close(all[0].written, 205e-12), "{:?}", all[0]);
    }

    #[test]
    fn a_garbled_table_or_foreign_related_pin_fails() {
        let text = std::fs::read_to_string(project().join("tests/cases/verify/width_ps.lib")).unwrap();
        let folder = std::env::temp_dir().join(format!("udlex-width-points-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("related.lib");
        std::fs::write(&path, text.replacen("related_pin : \"RESET_B\"", "related_pin : \"CLK\"", 1)).unwrap();
        let error = format!("{:#}", points(&read_file(&path).unwrap(), &cell(), Coverage::Unseen).unwrap_err());
        assert!(error.contains("related to CLK"), "{error}");
        std::fs::remove_dir_all(&folder).ok();
        assert!(points(&library(), &Cell::named(project(), "sg13g2_dfrbpq_2").unwrap(), Coverage::Unseen).is_err());

        // the reader refuses such tables in a file, so they are built in memory here
        let header = Header::read(&library()).unwrap();
        let cases =
            [(vec!["90, 260, 450"], "3 values for 4 slews"), (vec!["90, 260, 450, 565", "1, 2, 3, 4"], "one row")];
        for (rows, expected) in cases {
            let mut group = Group::new("fall_constraint", vec![Value::bare("width_4")]);
            group.complex("values", rows.into_iter().map(Value::quoted).collect());
            let error = read_table(&library(), &group, &header).unwrap_err().to_string();
            assert!(error.contains(expected), "{error}");
        }
        let mut group = Group::new("fall_constraint", vec![Value::bare("no_template")]);
        group.complex("values", vec![Value::quoted("90, 260")]);
        assert!(read_table(&library(), &group, &header).unwrap_err().to_string().contains("index_1"));
    }

    fn result(index: usize, table: &str, value: &str, status: u8) -> Record {
        let line = format!(
            "udlex width table=min_pulse_width:{table} i={index} value={value} low=0 widen=0 transients=7 status={status}"
        );
        parse_line(&line, "session.log:9").unwrap().unwrap()
    }

    /// One result of the clear table at point 2 in the side state `side`.
    fn side_result(side: &str, value: &str, below: u8, status: u8) -> Record {
        let line = format!(
            "udlex width table=min_pulse_width:RESET_B:low i=2 {side} value={value} low=0 widen=0 transients=7 \
             below={below} status={status}"
        );
        parse_line(&line, "session.log:11").unwrap().unwrap()
    }

    const SIDES: [&str; 4] = ["clock=0 data=0", "clock=0 data=1", "clock=1 data=0", "clock=1 data=1"];

    /// Results of the clear table at point 2, found at the given widths in the four side states.
    fn clear_results(values: [&str; 4]) -> Vec<Record> {
        SIDES.iter().zip(values).map(|(side, value)| side_result(side, value, 0, 1)).collect()
    }

    #[test]
    fn judges_each_point_by_hand() {
        let allowed = Allowed { pct: 5.0, floor: 2e-12 };
        let points = points(&library(), &cell(), Coverage::Unseen).unwrap();

        // 545 ps allows 27.25 ps, 385 ps allows 19.25 ps, 507.5 ps allows 25.375 ps
        let mut records = vec![result(0, "CLK:high", "560e-12", 1), result(1, "CLK:low", "350e-12", 1)];
        records.extend(clear_results(["480e-12", "507.5e-12", "470e-12", "490e-12"]));
        let ratios = judge(&cell(), &points, &allowed, &records).unwrap();
        assert!((ratios[0].1 - 15.0 / 27.25).abs() < 1e-9, "{ratios:?}");
        assert!((ratios[1].1 - 35.0 / 19.25).abs() < 1e-9, "{ratios:?}");
        assert!(ratios[2].1.abs() < 1e-9, "{ratios:?}");

        // a boundary outside the bracket counts 2; a failed search, a stopped session, a
        // result of another table or a missing result fails the bench
        assert_eq!(judge(&cell(), &points[..1], &allowed, &[result(0, "CLK:high", "545e-12", 2)]).unwrap()[0].1, 2.0);
        assert!(judge(&cell(), &points[..1], &allowed, &[result(0, "CLK:high", "545e-12", 3)]).is_err());
        assert!(judge(&cell(), &points[..1], &allowed, &[result(0, "CLK:high", "-1e30", 7)]).is_err());
        assert!(judge(&cell(), &points[..1], &allowed, &[result(0, "CLK:low", "545e-12", 1)]).is_err());
        assert!(judge(&cell(), &points, &allowed, &records[1..]).unwrap_err().to_string().contains("0 results"));
    }

    #[test]
    fn a_clear_point_is_judged_by_its_largest_side_state() {
        let allowed = Allowed { pct: 5.0, floor: 2e-12 };
        let points = points(&library(), &cell(), Coverage::Unseen).unwrap();
        let ratio = |records: &[Record]| {
            let mut all = vec![result(0, "CLK:high", "545e-12", 1), result(1, "CLK:low", "385e-12", 1)];
            all.extend(records.iter().cloned());
            judge(&cell(), &points, &allowed, &all).map(|ratios| ratios[2].1)
        };

        // 507.5 ps allows 25.375 ps: the largest of 520 ps gives 12.5 over 25.375, in either order
        let expected = 12.5 / 25.375;
        for values in [["480e-12", "520e-12", "470e-12", "500e-12"], ["520e-12", "480e-12", "500e-12", "470e-12"]] {
            assert!((ratio(&clear_results(values)).unwrap() - expected).abs() < 1e-9, "{values:?}");
        }

        // a side state below the bracket leaves the largest of the others; one above gives 2
        let mut records = clear_results(["480e-12", "520e-12", "470e-12", "500e-12"]);
        records[0] = side_result(SIDES[0], "457e-12", 1, 2);
        assert!((ratio(&records).unwrap() - expected).abs() < 1e-9);
        records[3] = side_result(SIDES[3], "558e-12", 0, 2);
        assert_eq!(ratio(&records).unwrap(), 2.0);
        let below: Vec<Record> = SIDES.iter().map(|side| side_result(side, "457e-12", 1, 2)).collect();
        assert_eq!(ratio(&below).unwrap(), 2.0);

        // a missing, repeated or garbled side state, or a failed search in one, fails the bench
        let fails = |records: Vec<Record>, expected: &str| {
            let error = format!("{:#}", ratio(&records).unwrap_err());
            assert!(error.contains(expected), "{error}");
        };
        let found = clear_results(["480e-12", "520e-12", "470e-12", "500e-12"]);
        fails(found[..3].to_vec(), "point min_pulse_width:RESET_B:low@2 has no record with clock=1 data=1");
        let mut twice = found.clone();
        twice[3] = side_result(SIDES[2], "500e-12", 0, 1);
        fails(twice, "session.log:11: point min_pulse_width:RESET_B:low@2 has a second record with clock=1 data=0");
        let mut garbled = found.clone();
        garbled[1] = side_result("clock=0 data=3", "520e-12", 0, 1);
        fails(garbled, "data=3 is not a logic level");
        let mut plain = found.clone();
        plain[1] = result(2, "RESET_B:low", "520e-12", 1);
        fails(plain, "no side state");
        let mut failed = found.clone();
        failed[2] = side_result(SIDES[2], "470e-12", 0, 3);
        fails(failed, "failed");
        let mut unknown = found;
        unknown[2] = side_result(SIDES[2], "470e-12", 2, 2);
        fails(unknown, "below=2");
    }

    /// The decision line of point `index` of `table` between `low` and `high` in ps.
    fn decision(index: usize, table: &str, low: f64, high: f64, pass: u8) -> Record {
        let line = format!(
            "udlex decision table=min_pulse_width:{table} i={index} j=0 low={low}e-12 high={high}e-12 pass={pass} transients=4 status=1"
        );
        parse_line(&line, "session.log:3").unwrap().unwrap()
    }

    #[test]
    fn a_decided_width_holds_and_a_failed_one_takes_its_search() {
        let allowed = Allowed { pct: 5.0, floor: 2e-12 };
        let points = points(&library(), &cell(), Coverage::Unseen).unwrap();

        // 545 ps is decided between 520.475 and 569.525 ps, 385 ps between 367.675 and 402.325 ps,
        // and 507.5 ps between 484.6625 and 530.3375 ps
        let mut records = vec![
            decision(0, "CLK:high", 520.475, 569.525, 1),
            decision(1, "CLK:low", 367.675, 402.325, 0),
            result(1, "CLK:low", "350e-12", 1),
            decision(2, "RESET_B:low", 484.6625, 530.3375, 0),
        ];
        records.extend(clear_results(["480e-12", "520e-12", "470e-12", "500e-12"]));
        let outcomes = judge_decided(&cell(), &points, &allowed, &records).unwrap();
        assert_eq!(outcomes[0].1, Outcome::Decided);
        assert!(matches!(outcomes[1].1, Outcome::Searched(ratio) if (ratio - 35.0 / 19.25).abs() < 1e-9), "{outcomes:?}");
        assert!(matches!(outcomes[2].1, Outcome::Searched(ratio) if (ratio - 12.5 / 25.375).abs() < 1e-9), "{outcomes:?}");

        // a clear point decided once for all its side states has no side result
        records.truncate(3);
        records.push(decision(2, "RESET_B:low", 484.6625, 530.3375, 1));
        assert_eq!(judge_decided(&cell(), &points, &allowed, &records).unwrap()[2].1, Outcome::Decided);
        records.push(side_result(SIDES[0], "480e-12", 0, 1));
        assert!(judge_decided(&cell(), &points, &allowed, &records).is_err());

        // a point without its decision fails
        let error = judge_decided(&cell(), &points[..1], &allowed, &[result(0, "CLK:high", "545e-12", 1)]).unwrap_err();
        assert!(error.to_string().contains("0 decisions"), "{error}");
    }

    #[test]
    fn decides_a_clear_width_over_every_side_state_at_once() {
        let mut plan = Plan::full(cell(), crate::kit::corner("tt").unwrap());
        plan.delays = false;
        plan.capacitance = false;
        plan.tables.clear();
        let points = points(&library(), &cell(), Coverage::Unseen).unwrap();
        plan.widths = points.iter().map(|point| point.width.clone()).collect();
        let allowed = Allowed { pct: 5.0, floor: 2e-12 };

        let script = control_script(&plan, &points[2..], &allowed, Coverage::Intervals).unwrap();
        let decision = script.find("echo udlex decision table=min_pulse_width:RESET_B:low").expect(&script);
        let search = script.find("if u_decided eq 0").unwrap();
        assert_eq!(script[..decision].matches("* probe the width u_x").count(), 4, "{script}");
        assert_eq!(script[search..].matches("echo udlex width table=min_pulse_width:RESET_B:low i=$&u_i clock=").count(), 4);
        assert!(script.contains("low=4.846625e-10 high=5.303375e-10"), "{script}");

        // the unseen points keep their plain search
        let script = control_script(&plan, &points, &allowed, Coverage::Unseen).unwrap();
        assert!(!script.contains("udlex decision"), "{script}");
    }

    #[test]
    fn shares_points_by_slew() {
        let mut points = super::points(&library(), &cell(), Coverage::Intervals).unwrap();
        points.truncate(4);
        // slews 255, 1150 and 2150 ps of the high clock, then 255 ps of the low clock
        assert_eq!(shares(&points, 2), [vec![0, 3], vec![1, 2]]);
        assert_eq!(shares(&points, 8).len(), 4);
        assert!(shares(&[], 4).is_empty());
    }
}
