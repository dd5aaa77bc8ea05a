// Characterisation commands

use super::output::Output;
use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};
use udlex::cell::Cell;
use udlex::char::{fit as fit_tables, read_measures};
use udlex::kit::{Corner, Kit, corner};
use udlex::liberty::read_file;
use udlex::pending;
use udlex::sim::plan::Grids;
use udlex::sim::session::Models;
use udlex::verify::math::worst;
use udlex::verify::math::DECISION_SHARE;
use udlex::verify::pulse_width::{decide as decide_widths, points as width_points, search as search_widths};
use udlex::verify::{Allowed, Coverage, Outcome, by_table, decide, points as verify_points, search};

/// Fits RUNS/CORNER/CELL/measure.jsonl into OUT/CORNER/CELL.lib.
pub fn fit(cell_name: &str, corner_name: &str, runs: &Path, out: &Path, pending_path: &Path) -> Result<()> {
    // Remove the earlier file first, so a failed fit leaves none behind. A link or
    // device stays, and is written through on success.
    let written = out.join(corner_name).join(format!("{cell_name}.lib"));
    if std::fs::symlink_metadata(&written).is_ok_and(|metadata| metadata.is_file()) {
        std::fs::remove_file(&written).with_context(|| format!("removing the earlier {}", written.display()))?;
    }

    let corner = corner(corner_name)?;
    let cell = Cell::named(&std::env::current_dir()?, cell_name)?;
    let kit = Kit::from_env()?;
    let folder = runs.join(corner.name).join(&cell.cell);
    let records = read_measures(&folder.join("measure.jsonl"), &cell, &corner)?;
    let generator =
        format!("udlex fit --cell {} --corner {} from {}/measure.jsonl", cell.cell, corner.name, folder.display());
    let rows = pending::read(pending_path)?;
    let listed = listed_tables(&rows, &cell.cell, corner.name);
    let grids = Grids::for_cell(&cell);
    let result = fit_tables(&cell, &corner, kit.cell_area(&cell.cell)?, &grids, &records, &listed, &generator)?;

    // Refuse a table that failed in its runs unless it stands on the pending list
    let mut problems = Vec::new();
    for left in &result.left_out {
        say!("udlex fit: left out {}: {}", left.key, left.reason)?;
        if !rows.iter().any(|row| row.key == left.key) {
            problems.push(format!("{} is left out but has no row in {}", left.key, pending_path.display()));
        }
    }
    if !problems.is_empty() {
        bail!("{}", problems.join("\n"));
    }

    let mut output = Output::open(&written)?;
    output.write_library(&result.library)?;
    output.commit()?;
    say!("udlex fit: wrote {}", written.display())
}

/// Checks the pending list against the built libraries of every corner.
pub fn check_pending(pending_path: &Path, libs: &Path) -> Result<()> {
    let rows = pending::read(pending_path)?;
    let corners: Vec<(&str, bool)> = udlex::kit::CORNERS
        .iter()
        .map(|corner| (corner.name, libs.join(corner.name).join(format!("udlex_{}.lib", corner.name)).is_file()))
        .collect();
    for (corner, built) in &corners {
        say!("udlex pending: corner {corner} {}", if *built { "has a library" } else { "has no library" })?;
    }
    let problems = pending::problems(&rows, &corners);
    if !problems.is_empty() {
        bail!("{}", problems.join("\n"));
    }
    say!("udlex pending: {} rows, none an accuracy check", rows.len())
}

/// Runs the verify bench in $SIGNOFF_DIR and prints the worst ratio as its figure.
pub fn verify(cell_name: &str, lib: &str) -> Result<()> {
    let environment = |name: &str| {
        std::env::var(name).with_context(|| format!("{name} is not set; udlex verify runs as a signoff bench"))
    };
    let corner = corner(&environment("SIGNOFF_CORNER")?)?;
    let vdd: f64 = environment("SIGNOFF_VDD")?.parse().context("SIGNOFF_VDD")?;
    let temp: f64 = environment("SIGNOFF_TEMP")?.parse().context("SIGNOFF_TEMP")?;
    if (vdd - corner.vdd).abs() > 1e-9 || (temp - corner.temp).abs() > 1e-9 {
        bail!(
            "signoff's corner {} is at {vdd} V and {temp} C, not the {} V and {} C that udlex has for it",
            corner.name,
            corner.vdd,
            corner.temp
        );
    }
    let header = PathBuf::from(environment("SIGNOFF_HEADER")?);
    let netlist_path = PathBuf::from(environment("SIGNOFF_NETLIST")?);
    let folder = PathBuf::from(environment("SIGNOFF_DIR")?).join("verify");
    let allowed = Allowed::from_env()?;

    let kit = Kit::from_env()?;
    let cell = Cell::named(&std::env::current_dir()?, cell_name)?;
    let lib = PathBuf::from(lib.replace("{corner}", corner.name));
    let library = read_file(&lib)?;
    let points = verify_points(&library, &cell, Coverage::Unseen)?;
    let widths = width_points(&library, &cell, Coverage::Unseen)?;
    say!(
        "udlex verify: {} at {}, {} points and {} pulse-width points from {}",
        cell.cell,
        corner.name,
        points.len(),
        widths.len(),
        lib.display()
    )?;

    let netlist =
        std::fs::read_to_string(&netlist_path).with_context(|| format!("reading {}", netlist_path.display()))?;
    let models = Models::Given { header, netlist: netlist_path };
    let mut ratios = search(&kit, cell.clone(), corner.clone(), &netlist, &models, &points, &allowed, &folder)?;
    ratios.extend(search_widths(&kit, cell, corner, &netlist, &models, &widths, &allowed, &folder)?);
    let (name, worst) = worst(&ratios).map_err(anyhow::Error::msg)?.context("no point was judged")?;
    say!("udlex verify: worst point {name}")?;
    say!("constraint_ratio = {worst:.4}")
}

/// Checks every interval middle of the tables of a full run, and that exactly the tables
/// that miss stand on the pending list.
pub fn verify_intervals(
    cell_name: &str,
    corner: Corner,
    runs: &Path,
    pending_path: &Path,
    limits: &Path,
) -> Result<()> {
    let kit = Kit::from_env()?;
    let cell = Cell::named(&std::env::current_dir()?, cell_name)?;
    let allowed = Allowed::from_limits(limits, corner.name)?;
    let folder = runs.join(corner.name).join(&cell.cell);
    let records = read_measures(&folder.join("measure.jsonl"), &cell, &corner)?;
    let grids = Grids::for_cell(&cell);
    let result =
        fit_tables(&cell, &corner, kit.cell_area(&cell.cell)?, &grids, &records, &[], "udlex verify --intervals")?;
    let rows = pending::read(pending_path)?;
    let listed = listed_tables(&rows, &cell.cell, corner.name);
    for left in &result.left_out {
        if !rows.iter().any(|row| row.key == left.key) {
            bail!("{} is left out but has no row in {}: {}", left.key, pending_path.display(), left.reason);
        }
    }
    let points = verify_points(&result.library, &cell, Coverage::Intervals)?;
    let widths = width_points(&result.library, &cell, Coverage::Intervals)?;
    say!(
        "udlex verify: {} at {}, {} interval middles and {} of pulse widths of {}",
        cell.cell,
        corner.name,
        points.len(),
        widths.len(),
        folder.display()
    )?;

    let netlist = std::fs::read_to_string(kit.netlist()).context("reading the kit netlist")?;
    let intervals = folder.join("intervals");
    let mut outcomes =
        decide(&kit, cell.clone(), corner.clone(), &netlist, &Models::Kit, &points, &allowed, &intervals)?;
    let found =
        decide_widths(&kit, cell.clone(), corner.clone(), &netlist, &Models::Kit, &widths, &allowed, &intervals)?;
    outcomes.extend(found);
    let names: Vec<String> =
        points.iter().map(|point| point.table.name()).chain(widths.iter().map(|point| point.width.name())).collect();
    let decided = outcomes.iter().filter(|(_, outcome)| *outcome == Outcome::Decided).count();
    say!("udlex verify: {decided} middles decided and {} searched", outcomes.len() - decided)?;

    // Keep the worst searched ratio of each table
    let mut problems = Vec::new();
    for table in by_table(&outcomes, &names)? {
        let key = format!("arc:{}/{}/{}", cell.cell, corner.name, table.table);
        let held = format!("{} decided within {DECISION_SHARE} of the allowed error", table.decided);
        match &table.worst {
            Some((name, ratio)) => say!(
                "udlex verify: {}: {held}, {} searched, worst searched {ratio:.3} times the allowed error, at {name}",
                table.table,
                table.searched
            )?,
            None => say!("udlex verify: {}: {held}, none searched", table.table)?,
        }
        match (table.miss(), listed.contains(&table.table)) {
            (Some((name, ratio)), false) => problems.push(format!(
                "{key} misses by {ratio:.2} times the allowed error at {name} but has no row in {}",
                pending_path.display()
            )),
            (None, true) => problems.push(format!(
                "{key} now holds at every interval middle; remove its row from {}",
                pending_path.display()
            )),
            _ => {}
        }
    }
    if !problems.is_empty() {
        bail!("{}", problems.join("\n"));
    }
    Ok(())
}

/// Names of the tables of one cell and corner that stand on the pending list.
fn listed_tables(rows: &[pending::Row], cell: &str, corner: &str) -> Vec<String> {
    let prefix = format!("arc:{cell}/{corner}/");
    rows.iter().filter_map(|row| row.key.strip_prefix(&prefix).map(str::to_string)).collect()
}
