// udlex command line

mod cli;

use clap::{Parser, Subcommand};
use cli::characterise;
use cli::edit::{self, Replacement};
use cli::simulate::{self, Options as SimOptions};
use cli::study;
use std::io::Write;
use std::path::PathBuf;
use udlex::kit::{CORNERS, corner};

#[derive(Parser)]
#[command(name = "udlex", version, about = "Liberty characterisation of the IHP SG13G2 sequential cells")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

/// The corners of the kit with their supply and temperature, for the help text.
fn corners(what: &str) -> String {
    let listed: Vec<String> =
        CORNERS.iter().map(|corner| format!("{} ({} V, {} C)", corner.name, corner.vdd, corner.temp)).collect();
    format!("{what}, one of {}", listed.join(", "))
}

#[derive(Subcommand)]
enum Command {
    /// Simulate one cell at one corner into RUNS/CORNER/CELL/measure.jsonl
    Sim {
        /// Cell to simulate, described by cells/CELL.toml
        #[arg(long)]
        cell: String,
        #[arg(long, help = corners("Corner to simulate at"))]
        corner: String,
        /// Capture criterion, pushout or level
        #[arg(long, default_value = "pushout")]
        criterion: String,
        /// Observation time of the level criterion, in reference clock-to-output delays after the clock edge
        #[arg(long, default_value_t = 1.0)]
        k: f64,
        /// Constraint and pulse-width tables to simulate again, comma-separated, such as setup_rising:D:rise or
        /// min_pulse_width:CLK:high
        #[arg(long, value_delimiter = ',')]
        tables: Vec<String>,
        /// Points of --tables to simulate again: all, or unseen for the grid points that the two unseen
        /// verify points of each table read from, each searched about its value in the earlier measure.jsonl
        #[arg(long, default_value = "all")]
        points: String,
        /// Measurements (measure.jsonl) that give every constraint table not named by --tables
        #[arg(long)]
        constraints: Option<PathBuf>,
        /// Continue the stopped session of the run folder from its measure.jsonl.partial, given the same
        /// arguments; refused when the session script or a deck it reads has changed
        #[arg(long)]
        resume: bool,
        /// Kit name, which must be ihp-sg13g2
        #[arg(long, default_value = udlex::kit::KIT_NAME)]
        kit: String,
        /// Folder of the simulation runs
        #[arg(long, default_value = "build/runs")]
        runs: PathBuf,
        /// Folder of the fitted libraries, whose CORNER/CELL.lib is removed before the run
        #[arg(short, long = "output", visible_alias = "out", value_name = "DIR", default_value = "build/char")]
        out: PathBuf,
    },
    /// Fit RUNS/CORNER/CELL/measure.jsonl into DIR/CORNER/CELL.lib
    Fit {
        /// Cell to fit, described by cells/CELL.toml
        #[arg(long)]
        cell: String,
        #[arg(long, help = corners("Corner of the measurements"))]
        corner: String,
        /// Folder of the simulation runs
        #[arg(long, default_value = "build/runs")]
        runs: PathBuf,
        /// Folder to write CORNER/CELL.lib into
        #[arg(short, long = "output", visible_alias = "out", value_name = "DIR", default_value = "build/char")]
        out: PathBuf,
        /// Pending list, which must name every table left out
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// Search every setup and hold table of a cell at its two unseen slew pairs, and every pulse-width table at the
    /// middle of its last slew interval, as a signoff bench
    Verify {
        /// Cell to check, described by cells/CELL.toml
        #[arg(long)]
        cell: String,
        /// Library to judge, with {corner} standing for $SIGNOFF_CORNER
        #[arg(long, default_value = "build/lib/{corner}/udlex_{corner}.lib")]
        lib: String,
        /// Search the middle of every interval of the tables fitted from RUNS/CORNER/CELL instead
        #[arg(long)]
        intervals: bool,
        #[arg(long, help = corners("Corner of the interval search, needed with --intervals"))]
        corner: Option<String>,
        /// Folder of the simulation runs
        #[arg(long, default_value = "build/runs")]
        runs: PathBuf,
        /// Pending list, which must name exactly the tables that miss
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// Allowed errors of every corner
        #[arg(long, default_value = "signoff/udlex.limits.toml")]
        limits: PathBuf,
    },
    /// Run a study and write its report
    Study {
        #[command(subcommand)]
        study: Study,
    },
    /// Check the pending list against the built libraries of every corner
    Pending {
        /// Pending list to check
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// Folder of the built libraries, LIBS/CORNER/udlex_CORNER.lib
        #[arg(long, default_value = "build/lib")]
        libs: PathBuf,
    },
    /// Read a Liberty file, check its tables as numbers and write it back
    Fmt {
        /// Liberty file to read
        input: PathBuf,
        /// Library to write, or - for stdout
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Print the cells, units, thresholds and slew derate of a Liberty file
    Summary {
        /// Liberty file to read
        input: PathBuf,
    },
    /// Join the cells of several libraries in the units of the first, or the per-cell files
    /// of one corner with --corner K DIR
    Merge {
        /// Libraries to join, the first setting the units, or with --corner the one folder DIR
        inputs: Vec<PathBuf>,
        #[arg(long, help = corners("Join DIR/CORNER/*.lib in file-name order"))]
        corner: Option<String>,
        /// Freshly written CELL.lib that stands in for DIR/CORNER/CELL.lib, repeatable
        #[arg(long, requires = "corner")]
        fresh: Vec<PathBuf>,
        /// Library to write, or - for stdout
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Keep the named cells and the whole header
    Subset {
        /// Cells to keep, comma-separated, written in file order
        #[arg(long, value_delimiter = ',', required = true)]
        cells: Vec<String>,
        /// Liberty file to read
        input: PathBuf,
        /// Library to write, or - for stdout
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Write one library a cell, each with the full header, as DIR/CELL.lib
    Split {
        /// Liberty file to read
        input: PathBuf,
        /// Folder to write CELL.lib into, one file a cell
        #[arg(short, long = "output", visible_alias = "out", value_name = "DIR")]
        out: PathBuf,
    },
    /// Divide every delay, transition and constraint by R, the frequency ratio of target over source
    #[command(after_help = "Capacitance, leakage, power, index values and max_transition are kept as read. So are \
        normalized_driver_waveform tables, which describe the input stimulus for each slew of their index and no \
        delay of the cell, and dc_current tables, which hold currents. Any other table that scale cannot classify \
        stops it.")]
    Scale {
        /// Frequency ratio R of target over source, a positive number without unit
        #[arg(long, value_name = "R", allow_hyphen_values = true)]
        ratio: String,
        /// Liberty file to read
        input: PathBuf,
        /// Library to write, or - for stdout
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Replace one group of a cell, such as pin(D)/timing(setup_rising), with the same group of another library
    Replace {
        /// Cell whose group is replaced
        #[arg(long)]
        cell: String,
        /// Group path inside the cell, such as pin(D)/timing(setup_rising,CLK)/rise_constraint
        #[arg(long, value_name = "PATH")]
        group: String,
        /// Library to take the group from, converted to the units of INPUT
        #[arg(long, value_name = "OTHER")]
        from: PathBuf,
        /// Take the group from a library of other operating conditions, recorded in the comment
        #[arg(long)]
        other_conditions: bool,
        /// Liberty file to read
        input: PathBuf,
        /// Library to write, or - for stdout
        #[arg(short, long)]
        output: PathBuf,
    },
}

#[derive(Subcommand)]
enum Study {
    /// Search the grid points under the unseen verify points of every D table at each simulator setting of
    /// the study and against a tight reference, and report which setting keeps every boundary
    Tolerances {
        /// Cell to study, described by cells/CELL.toml
        #[arg(long, default_value = "sg13g2_dfrbp_1")]
        cell: String,
        #[arg(long, default_value = "tt", help = corners("Corner to study at"))]
        corner: String,
        /// Measurements whose values centre the searches
        #[arg(long, default_value = "tests/cases/sample/sg13g2_dfrbp_1.tt.jsonl")]
        measured: PathBuf,
        /// Folder of the study's sessions
        #[arg(long, default_value = "build/runs")]
        runs: PathBuf,
        /// Sessions run at a time, one ngspice process each
        #[arg(long, default_value_t = 4)]
        jobs: usize,
        /// Report to write
        #[arg(short, long, default_value = "reports/tolerance-study.md")]
        output: PathBuf,
    },
    /// Interpolate the dropped points of every coarser grid of measured constraint tables, and report the
    /// smallest grid of each table, and of each pin, that stays within 0.9 of the allowed error
    Grid {
        /// Measurements (measure.jsonl) that hold the constraint tables
        #[arg(long)]
        measured: PathBuf,
        /// Cell whose description, cells/CELL.toml, gives the grid of each table
        #[arg(long)]
        cell: String,
        #[arg(long, default_value = "tt", help = corners("Corner whose allowed error applies"))]
        corner: String,
        /// Constraint tables to study, comma-separated, such as setup_rising:D:rise, or every table that the
        /// measurements hold complete when left out
        #[arg(long, value_delimiter = ',')]
        tables: Vec<String>,
        /// Allowed errors of every corner
        #[arg(long, default_value = "signoff/udlex.limits.toml")]
        limits: PathBuf,
        /// Description whose grids the measurements were made on, cells/CELL.toml when left out
        #[arg(long)]
        description: Option<PathBuf>,
        /// Try only grids with the same slews on both axes, as a cell description gives them
        #[arg(long)]
        square: bool,
        /// Also study one grid shared by every named table, whatever its pin
        #[arg(long)]
        shared: bool,
        /// Report to write
        #[arg(short, long, default_value = "reports/grid-study.md")]
        output: PathBuf,
    },
}

fn main() {
    let Err(error) = run(Cli::parse()) else {
        return;
    };

    // Stop quietly on a closed stdout, with the status of a process killed by SIGPIPE
    if cli::output::closed_stdout(&error) {
        std::process::exit(141);
    }
    let _ = writeln!(std::io::stderr(), "udlex: {error:#}");
    std::process::exit(1);
}

fn run(cli: Cli) -> anyhow::Result<()> {
    match cli.command {
        Command::Sim { cell, corner, criterion, k, tables, points, constraints, resume, kit, runs, out } => {
            simulate::sim(&SimOptions { cell, corner, criterion, k, tables, points, constraints, resume, kit, runs, out })
        }
        Command::Fit { cell, corner, runs, out, pending } => characterise::fit(&cell, &corner, &runs, &out, &pending),
        Command::Verify { cell, lib, intervals: false, .. } => characterise::verify(&cell, &lib),
        Command::Verify { cell, intervals: true, corner: corner_name, runs, pending, limits, .. } => {
            let corner = corner(corner_name.as_deref().ok_or_else(|| anyhow::anyhow!("--intervals needs --corner"))?)?;
            characterise::verify_intervals(&cell, corner, &runs, &pending, &limits)
        }
        Command::Study { study: Study::Tolerances { cell, corner: corner_name, measured, runs, jobs, output } } => {
            study::tolerances(&cell, &corner_name, &measured, &runs, jobs, &output)
        }
        Command::Study { study: Study::Grid { measured, cell, corner, tables, limits, description, square, shared, output } } => {
            let options = study::GridOptions { description, square, shared };
            study::grids(&cell, &corner, &measured, &tables, &limits, &options, &output)
        }
        Command::Pending { pending, libs } => characterise::check_pending(&pending, &libs),
        Command::Fmt { input, output } => edit::fmt(&input, &output),
        Command::Summary { input } => edit::summarise(&input),
        Command::Merge { inputs, corner: None, output, .. } => edit::merge_files(&inputs, &output),
        Command::Merge { inputs, corner: Some(corner), fresh, output } => {
            edit::merge_corner(&inputs, &corner, &fresh, &output)
        }
        Command::Subset { cells, input, output } => edit::subset(&cells, &input, &output),
        Command::Split { input, out } => edit::split(&input, &out),
        Command::Scale { ratio, input, output } => edit::scale(&ratio, &input, &output),
        Command::Replace { cell, group, from, other_conditions, input, output } => {
            edit::replace(&Replacement { cell, group, from, other_conditions, input, output })
        }
    }
}
