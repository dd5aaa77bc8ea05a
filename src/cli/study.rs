// Study commands

use super::output::Output;
use anyhow::{Result, bail};
use std::io::Write;
use std::path::Path;
use udlex::cell::Cell;
use udlex::kit::{Kit, corner};
use udlex::sim::session::Plan;
use udlex::study::tolerance::{self, Options};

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
    let command = format!(
        "udlex study tolerances --cell {cell_name} --corner {corner_name} --measured {} --jobs {jobs}",
        measured.display()
    );
    let (table, chosen) = tolerance::report(&sessions, &command)?;
    let text = format!(
        "# Tolerance study of the constraint searches\n\nEach setting searched the grid points under the two unseen verify points of every D table of \
         {cell_name} at {corner_name}, each centred on its value in `{}`, one session a setting and table, {jobs} at a time. \
         A boundary counts as kept when it lies within one quantum of the final bracket (100 ps / 256) of the reference's, \
         and a failed search (a half-step rerun that changed an outcome, status 3) fails the setting.\n\n{table}",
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
