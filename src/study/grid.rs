// Coarser constraint grids

use crate::char::constraint::status_text;
use crate::sim::plan::TableGrid;
use crate::sim::records::{Record, read_jsonl};
use crate::table::Table;
use crate::verify::Allowed;
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::Path;

/// Share of the allowed error that a coarser grid may spend on interpolation.
pub const LIMIT: f64 = 0.9;

/// Interior slews an axis may have, 2^12 subsets at most.
const FREE_MAX: usize = 12;

/// One complete measured table, with `values[i][j]` at `data[i]` and `clock[j]`, in seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct Measured {
    pub name: String,
    pub data: Vec<f64>,
    pub clock: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// The record found for one grid point.
#[derive(Clone, Debug)]
struct Found {
    value: f64,
    status: i64,
    place: String,
}

/// What a file holds of one table, the record of each grid point if it has one.
#[derive(Clone, Debug)]
pub struct Points {
    pub name: String,
    shown: String,
    grid: TableGrid,
    found: Vec<Vec<Option<Found>>>,
}

impl Points {
    /// The first point, row by row, that has no record or whose search failed.
    pub fn short(&self) -> Option<String> {
        for (i, row) in self.found.iter().enumerate() {
            for (j, point) in row.iter().enumerate() {
                let at = format!("point ({i}, {j}) at data slew {} ns and clock slew {} ns", ns(self.grid.data[i]), ns(self.grid.clock[j]));
                match point {
                    None => return Some(format!("{at} has no record")),
                    Some(found) if found.status != 1 => {
                        return Some(format!(
                            "{at} ended with status {} ({}) at {}",
                            found.status,
                            status_text(found.status),
                            found.place
                        ));
                    }
                    Some(_) => {}
                }
            }
        }
        None
    }

    /// The table, refused unless every point was found.
    pub fn complete(self) -> Result<Measured> {
        if let Some(short) = self.short() {
            bail!("{}: table {} is not complete: {short}", self.shown, self.name);
        }
        let values = self.found.into_iter().map(|row| row.into_iter().flatten().map(|found| found.value).collect()).collect();
        Ok(Measured { name: self.name, data: self.grid.data, clock: self.grid.clock, values })
    }
}

/// Reads a measure.jsonl, refusing an empty one.
pub fn read(path: &Path) -> Result<Vec<Record>> {
    let records = read_jsonl(path)?;
    if records.is_empty() {
        bail!("{} holds no record", path.display());
    }
    Ok(records)
}

/// Gathers the constraint records of one table on its grid. `shown` names the file, whose
/// line numbers are those of `records`.
pub fn gather(records: &[Record], shown: &str, name: &str, grid: &TableGrid) -> Result<Points> {
    let mut found: Vec<Vec<Option<Found>>> = vec![vec![None; grid.clock.len()]; grid.data.len()];
    for (index, record) in records.iter().enumerate().filter(|(_, record)| record.kind == "constraint") {
        let line = format!("{shown}:{}", index + 1);
        if record.text("table").with_context(|| line.clone())? != name {
            continue;
        }

        // Check the fields
        let place = format!("{line} ({})", record.source);
        let i = grid_index(record, "i", grid.data.len()).with_context(|| line.clone())?;
        let j = grid_index(record, "j", grid.clock.len()).with_context(|| line.clone())?;
        let status = record.number("status").with_context(|| line.clone())?;
        if status.fract() != 0.0 {
            bail!("{place}: status={status} is not a whole number");
        }
        let status = status as i64;
        let value = if status == 1 { record.measured("value") } else { record.number("value") };
        let value = value.with_context(|| line.clone())?;

        // Refuse a repeated point
        if let Some(first) = &found[i][j] {
            bail!("{place}: point ({i}, {j}) of {name} appears twice, first at {}", first.place);
        }
        found[i][j] = Some(Found { value, status, place });
    }
    Ok(Points { name: name.to_string(), shown: shown.to_string(), grid: grid.clone(), found })
}

fn grid_index(record: &Record, key: &str, length: usize) -> Result<usize> {
    let number = record.number(key)?;
    if number.fract() != 0.0 || number < 0.0 || number >= length as f64 {
        bail!("{}: {key}={number} is not an index of the {length} slews of the grid", record.source);
    }
    Ok(number as usize)
}

/// The worst ratio of interpolation error to allowed error over the points of `table` that
/// lie outside the kept `rows` and `columns`, with the row and column where it lies.
pub fn worst(table: &Measured, rows: &[usize], columns: &[usize], allowed: &Allowed) -> Result<(f64, Option<(usize, usize)>)> {
    let coarse = Table::new(
        rows.iter().map(|&i| table.data[i]).collect(),
        columns.iter().map(|&j| table.clock[j]).collect(),
        rows.iter().map(|&i| columns.iter().map(|&j| table.values[i][j]).collect()).collect(),
    )
    .map_err(|message| anyhow::anyhow!("coarser grid of {}: {message}", table.name))?;

    let mut worst = (0.0, None);
    for (i, row) in table.values.iter().enumerate() {
        for (j, &value) in row.iter().enumerate() {
            if rows.contains(&i) && columns.contains(&j) {
                continue;
            }
            let ratio = (coarse.lookup(table.data[i], table.clock[j]) - value).abs() / allowed.of(value);
            if worst.1.is_none() || ratio > worst.0 {
                worst = (ratio, Some((i, j)));
            }
        }
    }
    Ok(worst)
}

/// The dropped point of the worst ratio.
#[derive(Clone, Debug, PartialEq)]
pub struct Spot {
    pub table: String,
    pub data: f64,
    pub clock: f64,
}

/// A coarser grid, the slews it keeps in seconds, and its worst ratio over every table.
#[derive(Clone, Debug, PartialEq)]
pub struct Candidate {
    pub data: Vec<f64>,
    pub clock: Vec<f64>,
    pub worst: f64,
    /// None when the candidate drops no point
    pub at: Option<Spot>,
}

impl Candidate {
    pub fn points(&self) -> usize {
        self.data.len() * self.clock.len()
    }
}

/// Coarser grids shared by one or more tables, each axis a subset of the slews of all of them.
#[derive(Clone, Debug)]
pub struct Study {
    pub names: Vec<String>,
    /// Points of each table's own grid
    pub sizes: Vec<usize>,
    pub data: Vec<f64>,
    pub clock: Vec<f64>,
    /// The candidate of least worst ratio at each count of kept points, fewest points first
    pub best: Vec<Candidate>,
}

impl Study {
    pub fn points(&self) -> usize {
        self.data.len() * self.clock.len()
    }

    /// The candidate of fewest points whose worst ratio is at most `limit`.
    pub fn smallest(&self, limit: f64) -> Option<&Candidate> {
        self.best.iter().find(|candidate| candidate.worst <= limit)
    }
}

/// Tries every coarser grid that keeps the end slews of each table, the interior slews of
/// each axis kept or dropped on their own, and the two axes chosen independently, or with
/// `square` the same slews on both axes, as a cell description gives them. A slew that only
/// some tables have is kept in those tables when the candidate keeps it.
pub fn study(tables: &[Measured], allowed: &Allowed, square: bool) -> Result<Study> {
    if tables.is_empty() {
        bail!("no table to study");
    }
    let data = Axis::new(tables.iter().map(|table| table.data.as_slice()).collect())?;
    let clock = Axis::new(tables.iter().map(|table| table.clock.as_slice()).collect())?;
    if square && (data.slews.len() != clock.slews.len() || data.slews.iter().zip(&clock.slews).any(|(a, b)| !same(*a, *b))) {
        bail!("a square grid needs the same slews on both axes");
    }

    let mut best: BTreeMap<usize, Candidate> = BTreeMap::new();
    for data_mask in 0..1usize << data.free.len() {
        let data_kept = data.kept(data_mask);
        let rows = data.own(&data_kept);
        for clock_mask in 0..1usize << clock.free.len() {
            if square && clock_mask != data_mask {
                continue;
            }
            let clock_kept = clock.kept(clock_mask);
            let columns = clock.own(&clock_kept);

            // Take the worst over the tables
            let mut candidate_worst = 0.0;
            let mut at = None;
            for (index, table) in tables.iter().enumerate() {
                let (ratio, spot) = worst(table, &rows[index], &columns[index], allowed)?;
                if let Some((i, j)) = spot
                    && (at.is_none() || ratio > candidate_worst)
                {
                    candidate_worst = ratio;
                    at = Some(Spot { table: table.name.clone(), data: table.data[i], clock: table.clock[j] });
                }
            }

            // Keep the first least worst ratio of each point count
            let points = data_kept.len() * clock_kept.len();
            if best.get(&points).is_none_or(|known| candidate_worst < known.worst) {
                let pick = |axis: &Axis, kept: &[usize]| kept.iter().map(|&k| axis.slews[k]).collect();
                let candidate = Candidate { data: pick(&data, &data_kept), clock: pick(&clock, &clock_kept), worst: candidate_worst, at };
                best.insert(points, candidate);
            }
        }
    }

    Ok(Study {
        names: tables.iter().map(|table| table.name.clone()).collect(),
        sizes: tables.iter().map(|table| table.data.len() * table.clock.len()).collect(),
        data: data.slews,
        clock: clock.slews,
        best: best.into_values().collect(),
    })
}

/// The slews of one axis over every table, which of them are free, and where each table
/// has each of its own.
struct Axis {
    slews: Vec<f64>,
    free: Vec<usize>,
    /// For each table and each of its slews, the index into `slews`
    places: Vec<Vec<usize>>,
}

impl Axis {
    fn new(grids: Vec<&[f64]>) -> Result<Axis> {
        let mut slews: Vec<f64> = grids.iter().flat_map(|grid| grid.iter().copied()).collect();
        slews.sort_by(f64::total_cmp);
        slews.dedup_by(|later, earlier| same(*later, *earlier));
        let place = |slew: f64| slews.iter().position(|known| same(*known, slew)).unwrap();

        // Keep the end slews of every table
        let mut fixed = vec![false; slews.len()];
        for grid in &grids {
            if grid.len() < 2 {
                bail!("a grid axis needs two slews at least, this one has {}", grid.len());
            }
            fixed[place(grid[0])] = true;
            fixed[place(grid[grid.len() - 1])] = true;
        }
        let free: Vec<usize> = (0..slews.len()).filter(|&k| !fixed[k]).collect();
        if free.len() > FREE_MAX {
            bail!("an axis with {} interior slews has too many subsets to try", free.len());
        }
        let places = grids.iter().map(|grid| grid.iter().map(|&slew| place(slew)).collect()).collect();
        Ok(Axis { slews, free, places })
    }

    /// The kept slews of a subset of the free ones, one bit a free slew.
    fn kept(&self, mask: usize) -> Vec<usize> {
        (0..self.slews.len())
            .filter(|k| self.free.iter().position(|free| free == k).is_none_or(|bit| mask >> bit & 1 == 1))
            .collect()
    }

    /// The kept slews as indices into each table's own axis.
    fn own(&self, kept: &[usize]) -> Vec<Vec<usize>> {
        self.places
            .iter()
            .map(|places| (0..places.len()).filter(|&index| kept.contains(&places[index])).collect())
            .collect()
    }
}

/// Whether two slews in seconds are the same grid value.
fn same(first: f64, second: f64) -> bool {
    (first - second).abs() <= 1e-9 * first.abs().max(second.abs())
}

/// A slew in seconds written in ns without rounding noise.
pub fn ns(seconds: f64) -> String {
    format!("{}", (seconds * 1e15).round() / 1e6)
}

fn list(slews: &[f64]) -> String {
    slews.iter().map(|&slew| ns(slew)).collect::<Vec<_>>().join(", ")
}

fn spot_text(spot: &Option<Spot>, shared: bool) -> String {
    match spot {
        None => "none dropped".to_string(),
        Some(spot) if shared => format!("{} at {}, {}", spot.table, ns(spot.data), ns(spot.clock)),
        Some(spot) => format!("{}, {}", ns(spot.data), ns(spot.clock)),
    }
}

fn spot_words(spot: &Option<Spot>, shared: bool) -> String {
    match spot {
        None => "no point dropped".to_string(),
        Some(spot) => format!(
            "data slew {} ns and clock slew {} ns{}",
            ns(spot.data),
            ns(spot.clock),
            if shared { format!(" of {}", spot.table) } else { String::new() }
        ),
    }
}

/// Items joined by commas and a final "and".
fn and_list(items: &[String]) -> String {
    match items {
        [] => String::new(),
        [only] => only.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

/// The report section of one study in Markdown.
pub fn section(study: &Study) -> String {
    let shared = study.names.len() > 1;
    let mut text = if shared {
        format!(
            "## Shared by {}\n\nThe shared grid has {} data slews by {} clock slews, {} points, and the tables hold {} points in that order. \
             A table keeps a slew of the shared grid only where its own grid has it.",
            study.names.join(", "),
            study.data.len(),
            study.clock.len(),
            study.points(),
            and_list(&study.sizes.iter().map(usize::to_string).collect::<Vec<_>>())
        )
    } else {
        format!(
            "## {}\n\nThe full grid has {} data slews by {} clock slews, {} points.",
            study.names[0],
            study.data.len(),
            study.clock.len(),
            study.points()
        )
    };

    // Name the smallest grid within the limit
    if let Some(candidate) = study.smallest(LIMIT) {
        text.push_str(&format!(
            " The smallest grid within {LIMIT} of the allowed error keeps {} of the {} points ({} by {}), with a worst ratio of {:.3} at {}.\n\n",
            candidate.points(),
            study.points(),
            candidate.data.len(),
            candidate.clock.len(),
            candidate.worst,
            spot_words(&candidate.at, shared)
        ));
    } else {
        text.push_str(&format!(" No grid stays within {LIMIT} of the allowed error.\n\n"));
    }

    // List the best grid of each point count
    let at = if shared { "Worst at table, data and clock slew (ns)" } else { "Worst at data and clock slew (ns)" };
    text.push_str(&format!("| Points | Data slews kept (ns) | Clock slews kept (ns) | Worst ratio | {at} |\n"));
    text.push_str("|---|---|---|---|---|\n");
    for candidate in &study.best {
        text.push_str(&format!(
            "| {} | {} | {} | {:.3} | {} |\n",
            candidate.points(),
            list(&candidate.data),
            list(&candidate.clock),
            candidate.worst,
            spot_text(&candidate.at, shared)
        ));
    }
    text
}

/// One line that names the study's smallest grid within the limit.
pub fn summary(study: &Study) -> String {
    let name = if study.names.len() > 1 { format!("shared by {}", study.names.join(", ")) } else { study.names[0].clone() };
    match study.smallest(LIMIT) {
        Some(candidate) => format!(
            "{name}: {} points, smallest within {LIMIT} keeps {} ({} by {}), worst ratio {:.3} at {}, data slews {} ns, clock slews {} ns",
            study.points(),
            candidate.points(),
            candidate.data.len(),
            candidate.clock.len(),
            candidate.worst,
            spot_words(&candidate.at, study.names.len() > 1),
            list(&candidate.data),
            list(&candidate.clock)
        ),
        None => format!("{name}: {} points, none within {LIMIT}", study.points()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sim::records::parse_line;

    const ALLOWED: Allowed = Allowed { pct: 5.0, floor: 2e-12 };

    fn ps(value: f64) -> f64 {
        value * 1e-12
    }

    fn slews(ns: &[f64]) -> Vec<f64> {
        ns.iter().map(|value| value * 1e-9).collect()
    }

    /// A table on the same slews on both axes, values given in ps.
    fn measured(ns: &[f64], values_ps: Vec<Vec<f64>>) -> Measured {
        let values = values_ps.into_iter().map(|row| row.into_iter().map(ps).collect()).collect();
        Measured { name: "setup_rising:D:rise".into(), data: slews(ns), clock: slews(ns), values }
    }

    /// Values of a plane in data and clock slew (ns), in ps.
    fn plane(ns: &[f64], at: impl Fn(f64, f64) -> f64) -> Vec<Vec<f64>> {
        ns.iter().map(|&data| ns.iter().map(|&clock| at(data, clock)).collect()).collect()
    }

    #[test]
    fn a_coarse_bilinear_table_interpolates_exactly() {
        // Fill a 5 by 5 grid from a 3 by 3 table whose corners all differ
        let coarse_ns = [0.01, 0.1, 0.4];
        let coarse = Table::new(coarse_ns.to_vec(), coarse_ns.to_vec(), vec![vec![120.0, 95.0, 88.0], vec![131.0, 104.0, 90.0], vec![150.0, 117.0, 99.0]]).unwrap();
        let fine_ns = [0.01, 0.055, 0.1, 0.25, 0.4];
        let mut table = measured(&fine_ns, plane(&fine_ns, |data, clock| coarse.lookup(data, clock)));

        let (ratio, _) = worst(&table, &[0, 2, 4], &[0, 2, 4], &ALLOWED).unwrap();
        assert!(ratio < 1e-9, "{ratio}");
        let found = study(std::slice::from_ref(&table), &ALLOWED, false).unwrap();
        assert!(found.best.iter().find(|candidate| candidate.points() == 9).unwrap().worst < 1e-9);
        assert!(found.smallest(LIMIT).unwrap().points() <= 9);
        assert!(worst(&table, &[0, 4], &[0, 4], &ALLOWED).unwrap().0 > 0.1, "the corners alone are not bilinear");

        // Add 4 ps at (0.055, 0.055), which lies at t1 = 0.5 and t2 = 0.5 of its coarse cell.
        // Interpolated: 0.25 * (120 + 95 + 131 + 104) = 112.5 ps, measured 116.5 ps,
        // allowed 0.05 * 116.5 = 5.825 ps, so the ratio is 4 / 5.825 = 0.686695
        table.values[1][1] += ps(4.0);
        let (ratio, at) = worst(&table, &[0, 2, 4], &[0, 2, 4], &ALLOWED).unwrap();
        assert!((ratio - 4.0 / 5.825).abs() < 1e-9, "{ratio}");
        assert_eq!(at, Some((1, 1)));
    }

    #[test]
    fn the_smallest_grid_changes_just_past_the_limit() {
        // Lift the middle point off a plane by 4.495 ps and by 4.505 ps, 0.899 and 0.901 of 5 ps
        let grid = [0.01, 0.1, 0.4];
        for (lift, points) in [(4.495, 4), (4.505, 9)] {
            let mut values = plane(&grid, |data, clock| 100.0 - lift + 30.0 * (data - 0.1) - 20.0 * (clock - 0.1));
            values[1][1] = 100.0;
            let found = study(&[measured(&grid, values)], &ALLOWED, false).unwrap();
            let smallest = found.smallest(LIMIT).unwrap();
            println!("lift {lift} ps: smallest within {LIMIT} keeps {} points", smallest.points());
            assert_eq!(smallest.points(), points);
            let four = &found.best[0];
            assert_eq!(four.points(), 4);
            assert!((four.worst - lift / 5.0).abs() < 1e-9, "{}", four.worst);
        }
    }

    #[test]
    fn the_worst_of_two_dropped_points_is_kept_in_either_order() {
        // Lift two middle rows by 3 ps and 1 ps over a 2 ps floor, in both orders
        let grid = [0.01, 0.1, 0.4, 2.5];
        for (lifts, row) in [([3.0, 1.0], 1), ([1.0, 3.0], 2)] {
            let mut values = plane(&grid, |data, clock| 10.0 + 4.0 * data + 2.0 * clock);
            values[1][0] += lifts[0];
            values[2][0] += lifts[1];
            let table = measured(&grid, values);
            let (ratio, at) = worst(&table, &[0, 3], &[0, 1, 2, 3], &ALLOWED).unwrap();
            assert!((ratio - 1.5).abs() < 1e-9, "{ratio}");
            assert_eq!(at, Some((row, 0)));

            // Read the same table from records in both orders
            let mut records = records_of(&table);
            let forward = gather(&records, "measure.jsonl", &table.name, &grid_of(&table)).unwrap().complete().unwrap();
            records.reverse();
            let backward = gather(&records, "measure.jsonl", &table.name, &grid_of(&table)).unwrap().complete().unwrap();
            assert_eq!(forward, table);
            assert_eq!(backward, table);
        }
    }

    fn grid_of(table: &Measured) -> TableGrid {
        TableGrid { data: table.data.clone(), clock: table.clock.clone() }
    }

    fn line(table: &str, i: &str, j: &str, value: &str, status: &str) -> String {
        format!("udlex constraint table={table} i={i} j={j} value={value} low=0 widen=0 transients=12 reach=3.5e-10 status={status}")
    }

    fn records_of(table: &Measured) -> Vec<Record> {
        let mut records = Vec::new();
        for (i, row) in table.values.iter().enumerate() {
            for (j, value) in row.iter().enumerate() {
                let text = line(&table.name, &i.to_string(), &j.to_string(), &format!("{value:e}"), "1");
                records.push(parse_line(&text, &format!("session.log:{}", records.len() + 1)).unwrap().unwrap());
            }
        }
        records
    }

    #[test]
    fn short_repeated_and_garbled_tables_fail() {
        let grid = [0.01, 0.1];
        let table = measured(&grid, vec![vec![100.0, 90.0], vec![110.0, 95.0]]);
        let read = |records: &[Record]| {
            gather(records, "measure.jsonl", &table.name, &grid_of(&table)).and_then(Points::complete).map_err(|error| format!("{error:#}"))
        };
        let complete = records_of(&table);
        assert!(read(&complete).is_ok());

        let error = read(&complete[..3]).unwrap_err();
        assert!(error.contains("measure.jsonl") && error.contains(&table.name) && error.contains("(1, 1)"), "{error}");

        let mut failed = complete.clone();
        failed[1] = parse_line(&line(&table.name, "0", "1", "9e-11", "3"), "session.log:2").unwrap().unwrap();
        let error = read(&failed).unwrap_err();
        assert!(error.contains("(0, 1)") && error.contains("status 3") && error.contains("measure.jsonl:2 (session.log:2)"), "{error}");

        let mut repeated = complete.clone();
        repeated.push(complete[2].clone());
        let error = read(&repeated).unwrap_err();
        assert!(error.contains("twice") && error.contains("measure.jsonl:5"), "{error}");

        for (i, j, value) in [("x", "0", "1e-10"), ("0.5", "0", "1e-10"), ("2", "0", "1e-10"), ("0", "0", "-1e30")] {
            let mut garbled = complete.clone();
            garbled[0] = parse_line(&line(&table.name, i, j, value, "1"), "session.log:1").unwrap().unwrap();
            let error = read(&garbled).unwrap_err();
            assert!(error.contains("measure.jsonl:1") && error.contains("session.log:1"), "{error}");
        }
        let mut missing = complete.clone();
        missing[0].fields.remove("value");
        assert!(read(&missing).unwrap_err().contains("measure.jsonl:1: session.log:1: no value"));
    }

    #[test]
    fn an_empty_or_garbled_file_fails() {
        let folder = std::env::temp_dir().join(format!("udlex-grid-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let empty = folder.join("empty.jsonl");
        std::fs::write(&empty, "").unwrap();
        assert!(format!("{:#}", read(&empty).unwrap_err()).contains("empty.jsonl holds no record"));
        let garbled = folder.join("garbled.jsonl");
        std::fs::write(&garbled, "{\"kind\":\"constraint\",\"fields\":{},\"source\":\"x\"}\n{\"kind\":\n").unwrap();
        assert!(format!("{:#}", read(&garbled).unwrap_err()).contains("garbled.jsonl:2"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn the_scan_grids_are_those_that_run_n_supports() {
        use crate::cell::Cell;
        use crate::sim::plan::Grids;

        // Study the measured D, SCD and SCE tables of run N on the grids they were made on
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cases = root.join("tests/cases/study");
        let made_on = Cell::load(&cases.join("sg13g2_sdfrbp_2.run-n.toml")).unwrap();
        let grids = Grids::for_cell(&made_on);
        let path = cases.join("sg13g2_sdfrbp_2.tt.jsonl");
        let records = read(&path).unwrap();
        let tables: Vec<Measured> = ["setup_rising:D:rise", "setup_rising:SCD:rise", "setup_rising:SCE:rise"]
            .iter()
            .map(|name| gather(&records, "run N", name, grids.table(name)).unwrap().complete().unwrap())
            .collect();
        let allowed = Allowed::from_limits(&root.join("signoff/udlex.limits.toml"), "tt").unwrap();
        let shared = study(&tables, &allowed, true).unwrap();

        // the written grids of both scan cells are the 64-point candidate, within 0.9
        let chosen = shared.best.iter().find(|candidate| candidate.points() == 64).unwrap();
        println!("64 points: worst {:.3} at {:?}", chosen.worst, chosen.at);
        assert!((chosen.worst - 0.642).abs() < 0.0005, "{}", chosen.worst);
        for name in ["sg13g2_sdfrbp_2", "sg13g2_sdfbbp_1"] {
            let written = Grids::for_cell(&Cell::named(root, name).unwrap());
            for table in ["setup_rising:SCE:rise", "hold_rising:SCE:fall", "setup_rising:SCD:fall", "hold_rising:D:fall"] {
                assert_eq!(written.table(table).data.len(), chosen.data.len(), "{name} {table}");
                for (slew, kept) in written.table(table).data.iter().zip(&chosen.data) {
                    assert!(same(*slew, *kept), "{name} {table}: {slew} against {kept}");
                }
            }
        }

        // no grid with a third slew dropped keeps a margin
        let smaller = shared.best.iter().find(|candidate| candidate.points() == 49).unwrap();
        assert!(smaller.worst > 0.85, "{}", smaller.worst);
    }

    #[test]
    fn a_square_study_keeps_the_same_slews_on_both_axes() {
        // Bend the table along the clock axis only, so the free study keeps fewer data slews
        let grid = [0.01, 0.1, 0.25, 0.4];
        let mut values = plane(&grid, |data, clock| 100.0 + 10.0 * data - 5.0 * clock);
        for row in values.iter_mut() {
            row[2] += 10.0;
        }
        let table = measured(&grid, values);
        let free = study(std::slice::from_ref(&table), &ALLOWED, false).unwrap().smallest(LIMIT).unwrap().clone();
        let square = study(std::slice::from_ref(&table), &ALLOWED, true).unwrap();
        assert!(free.data.len() < free.clock.len(), "{free:?}");
        for candidate in &square.best {
            assert_eq!(candidate.data, candidate.clock);
        }
        assert!(square.smallest(LIMIT).unwrap().points() > free.points());

        // a table whose axes differ cannot be square
        let mut odd = measured(&grid, plane(&grid, |data, clock| data + clock));
        odd.clock = vec![ps(10.0), ps(100.0), ps(300.0), ps(400.0)];
        assert!(study(&[odd], &ALLOWED, true).is_err());
    }

    #[test]
    fn a_shared_grid_keeps_a_slew_only_where_a_table_has_it() {
        // Give one table an extra slew that bends it, so the shared grid must keep it
        let nine = [0.01, 0.1, 0.4];
        let ten = [0.01, 0.1, 0.25, 0.4];
        let first = measured(&nine, plane(&nine, |data, clock| 100.0 + 10.0 * data - 5.0 * clock));
        let mut second = measured(&ten, plane(&ten, |data, clock| 80.0 + 20.0 * data + 5.0 * clock));
        second.name = "hold_rising:D:rise".into();
        second.values[2][2] += ps(10.0);
        let found = study(&[first, second], &ALLOWED, false).unwrap();
        assert_eq!(found.points(), 16);
        assert_eq!(found.sizes, [9, 16]);
        let smallest = found.smallest(LIMIT).unwrap();
        let keeps = |axis: &[f64]| axis.iter().any(|&slew| same(slew, 0.25e-9));
        assert!(keeps(&smallest.data) && keeps(&smallest.clock), "{smallest:?}");
        assert!(smallest.worst <= LIMIT);
    }
}
