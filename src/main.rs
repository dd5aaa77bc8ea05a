// udlex command line

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};
use std::path::PathBuf;
use udlex::cell::Cell;
use udlex::kit::{Kit, corner};
use udlex::sim::records::write_jsonl;
use udlex::sim::runner::run_session;
use udlex::sim::session::{Criterion, Plan, prepare};

#[derive(Parser)]
#[command(name = "udlex", about = "Liberty characterisation of the IHP SG13G2 sequential cells")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Simulate one cell at one corner into build/runs/CORNER/CELL
    Sim {
        #[arg(long)]
        cell: String,
        #[arg(long)]
        corner: String,
        /// pushout or level
        #[arg(long, default_value = "pushout")]
        criterion: String,
        /// k of the level criterion
        #[arg(long, default_value_t = 1.0)]
        k: f64,
        #[arg(long, default_value = "build/runs")]
        runs: PathBuf,
    },
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    match cli.command {
        Command::Sim { cell, corner: corner_name, criterion, k, runs } => {
            let kit = Kit::from_env()?;
            let corner = corner(&corner_name)?;
            let cell = Cell::named(&std::env::current_dir()?, &cell)?;
            let mut plan = Plan::full(cell, corner);
            plan.criterion = match criterion.as_str() {
                "pushout" => Criterion::Pushout,
                "level" => Criterion::Level { k },
                other => anyhow::bail!("unknown criterion {other} (pushout or level)"),
            };
            let folder = runs.join(plan.corner.name).join(&plan.cell.cell);
            let netlist = std::fs::read_to_string(kit.netlist()).context("reading the kit netlist")?;
            prepare(&kit, &plan, &netlist, &folder)?;
            let records = run_session(&folder)?;
            write_jsonl(&records, &folder.join("measure.jsonl"))?;
            println!("{}: {} records", folder.display(), records.len());
        }
    }
    Ok(())
}
