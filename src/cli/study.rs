// Study commands

use super::output::Output;
use anyhow::{Result, bail};
use std::io::Write;
use std::path::Path;
use udlex::cell::Cell;
use udlex::kit::{Kit, corner};
use udlex::sim::plan::{Grids, Plan, constraint_tables};
use udlex::study::grid;
use udlex::study::tolerance::{self, Options};
use udlex::verify::Allowed;

/// Runs the tolerance study on the D tables of a cell and writes its report.
pub fn tolerances(cell_name: &str, corner_name: &str, measured: &Path, runs: &Path, jobs: usize, output: &Path) -> Result<()> {
    if jobs == 0 {
        bail!("--jobs must be at least 1");
    }
    let kit = Kit::from_env()?;
    let corner = corner(corner_name)?;
    let cell = Cell::named(&std::env::current_dir()?, cell_name)?;
    let data = cell.data_pin()?.to_string();
    let tables: Vec<String> = Plan::full(cell.clone(), corner.clone())
        .tables
        .iter()
        .filter(|table| table.pin == data)
        .map(|table| table.name())
        .collect();
    let folder = tolerance::folder(runs, &corner, &cell);
    note!("udlex study: tolerances of {} at {} on {}", cell.cell, corner.name, tables.join(", "));
    let options = Options { cell, corner, tables, measured: measured.to_path_buf(), folder, jobs };
    let sessions = tolerance::run(&kit, &options)?;
    let keepers = tolerance::keepers(&sessions)?;
    let timed = tolerance::side_by_side(&kit, &options, &keepers)?;
    let swept = tolerance::sweeps(&kit, &keepers, &options.folder)?;
    let command = format!(
        "udlex study tolerances --cell {cell_name} --corner {corner_name} --measured {} --jobs {jobs}",
        measured.display()
    );
    let (table, chosen) = tolerance::report(&sessions, &timed, &swept, &command)?;
    let text = format!(
        "# Tolerance study of the constraint searches\n\nEach setting searched the grid points under the two unseen verify points of every D table of \
         {cell_name} at {corner_name}, each centred on its value in `{}`, one session a setting and table, {jobs} at a time. \
         A boundary counts as kept when it lies within one quantum of the final bracket (100 ps / 256) of the reference's, \
         and a failed search (a half-step rerun that changed an outcome, status 3) fails the setting. \
         The settings that keep every boundary are then timed again side by side, and each sweeps the step points \
         in 0.1 ps steps at its step and at its rerun step. The chosen setting keeps every boundary, passes each swept \
         point from the same offset at both steps, and is the fastest side by side.\n\n{table}",
        measured.display()
    );
    let mut file = Output::open(output)?;
    file.write_all(text.as_bytes())?;
    file.commit()?;
    say!("{text}")?;
    match chosen {
        Some(setting) => say!("udlex study: chosen {}", setting.name),
        None => say!("udlex study: no setting keeps every boundary"),
    }
}

/// Tries every coarser grid of the measured constraint tables of a cell and writes the report.
/// How the grid study reads and groups its tables.
pub struct GridOptions {
    pub description: Option<std::path::PathBuf>,
    pub square: bool,
    pub shared: bool,
}

pub fn grids(
    cell_name: &str,
    corner_name: &str,
    measured: &Path,
    tables: &[String],
    limits: &Path,
    options: &GridOptions,
    output: &Path,
) -> Result<()> {
    let (square, shared) = (options.square, options.shared);
    let corner = corner(corner_name)?;
    let cell = match &options.description {
        Some(path) => {
            let cell = Cell::load(path)?;
            if cell.cell != cell_name {
                bail!("{} describes {}, not {cell_name}", path.display(), cell.cell);
            }
            cell
        }
        None => Cell::named(&std::env::current_dir()?, cell_name)?,
    };
    let allowed = Allowed::from_limits(limits, corner.name)?;
    let cell_grids = Grids::for_cell(&cell);
    let known: Vec<String> = constraint_tables(&cell).iter().map(|table| table.name()).collect();
    let records = grid::read(measured)?;
    let shown = measured.display().to_string();

    // Take the named tables, or every complete one
    let mut chosen = Vec::new();
    if tables.is_empty() {
        for name in &known {
            let points = grid::gather(&records, &shown, name, cell_grids.table(name))?;
            match points.short() {
                None => chosen.push(points.complete()?),
                Some(short) => note!("udlex study: {name} left out, {short}"),
            }
        }
        if chosen.is_empty() {
            bail!("{shown} holds no complete constraint table of {cell_name}");
        }
    } else {
        for name in tables {
            if !known.contains(name) {
                bail!("{cell_name} has no constraint table {name} (known: {})", known.join(", "));
            }
            chosen.push(grid::gather(&records, &shown, name, cell_grids.table(name))?.complete()?);
        }
    }

    // Study each table, then each pin with more than one table
    let mut studies = Vec::new();
    for table in &chosen {
        note!("udlex study: coarser grids of {}", table.name);
        studies.push(grid::study(std::slice::from_ref(table), &allowed, square)?);
    }
    let mut pins: Vec<&str> = Vec::new();
    for table in &chosen {
        let pin = table.name.split(':').nth(1).unwrap_or_default();
        if !pins.contains(&pin) {
            pins.push(pin);
        }
    }
    for pin in pins {
        let group: Vec<grid::Measured> =
            chosen.iter().filter(|table| table.name.split(':').nth(1) == Some(pin)).cloned().collect();
        if group.len() > 1 {
            note!("udlex study: coarser grids shared by the {} tables of {pin}", group.len());
            studies.push(grid::study(&group, &allowed, square)?);
        }
    }
    if shared && chosen.len() > 1 {
        note!("udlex study: coarser grids shared by all {} tables", chosen.len());
        studies.push(grid::study(&chosen, &allowed, square)?);
    }

    // Write the report
    let command = format!(
        "udlex study grid --measured {shown} --cell {cell_name} --corner {corner_name} --tables {}{}{}{}",
        chosen.iter().map(|table| table.name.as_str()).collect::<Vec<_>>().join(","),
        options.description.as_ref().map(|path| format!(" --description {}", path.display())).unwrap_or_default(),
        if square { " --square" } else { "" },
        if shared { " --shared" } else { "" }
    );
    let mut text = format!(
        "# Coarser constraint grids\n\nEach candidate grid keeps the end slews of every axis and any subset of the interior slews, \
         {}. The measured value of every dropped grid point is compared with the bilinear lookup \
         on the kept points, and the ratio is the difference over the allowed error at {corner_name} (the larger of {}% of the \
         measured value and {} ps). A candidate fits when its worst ratio is at most {}. Every table lists the candidate of \
         least worst ratio for each count of kept points. The measurements come from `{shown}`.\n",
        if square { "the same slews on both axes, as a cell description gives them" } else { "the two axes chosen independently" },
        allowed.pct,
        allowed.floor * 1e12,
        grid::LIMIT
    );
    for study in &studies {
        text.push_str(&format!("\n{}", grid::section(study)));
    }
    text.push_str(&format!("\nMade by `{command}`.\n"));
    let mut file = Output::open(output)?;
    file.write_all(text.as_bytes())?;
    file.commit()?;
    for study in &studies {
        say!("udlex study grid: {}", grid::summary(study))?;
    }
    note!("udlex study: wrote {}", output.display());
    Ok(())
}
