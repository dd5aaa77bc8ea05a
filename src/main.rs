// udlex command line

use anyhow::{Context, Result, bail};
use clap::{Parser, Subcommand};
use std::path::{Path, PathBuf};
use udlex::cell::Cell;
use udlex::char::fit;
use udlex::kit::{Kit, corner};
use udlex::liberty::edit::{ratio, replace, scale, split, subset};
use udlex::liberty::merge::{corner_files, merge};
use udlex::liberty::{Group, read_checked, read_file, summary::summary, write_file};
use udlex::pending;
use udlex::sim::command::{Options as SimOptions, sim};
use udlex::sim::records::read_jsonl;
use udlex::sim::session::{Criterion, Grids, Models};
use udlex::verify::math::worst;
use udlex::verify::{Allowed, Coverage, points as verify_points, search};

#[derive(Parser)]
#[command(name = "udlex", about = "Liberty characterisation of the IHP SG13G2 sequential cells")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Simulate one cell at one corner into RUNS/CORNER/CELL/measure.jsonl
    Sim {
        #[arg(long)]
        cell: String,
        #[arg(long)]
        corner: String,
        /// Capture criterion: pushout or level
        #[arg(long, default_value = "pushout")]
        criterion: String,
        /// Observation time of the level criterion, in reference delays after the edge
        #[arg(long, default_value_t = 1.0)]
        k: f64,
        /// Re-simulate only these constraint tables, such as setup_rising:D:rise
        #[arg(long, value_delimiter = ',')]
        tables: Vec<String>,
        /// Take every constraint table not named by --tables from these measurements, and
        /// simulate the delays, the capacitances and the named tables afresh
        #[arg(long)]
        constraints: Option<PathBuf>,
        /// Kit name, which must be ihp-sg13g2
        #[arg(long, default_value = udlex::kit::KIT_NAME)]
        kit: String,
        #[arg(long, default_value = "build/runs")]
        runs: PathBuf,
        #[arg(long, default_value = "build/char")]
        out: PathBuf,
    },
    /// Fit RUNS/CORNER/CELL/measure.jsonl into OUT/CORNER/CELL.lib
    Fit {
        #[arg(long)]
        cell: String,
        #[arg(long)]
        corner: String,
        #[arg(long, default_value = "build/runs")]
        runs: PathBuf,
        #[arg(long, default_value = "build/char")]
        out: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// Search every setup and hold table of a cell at its two unseen slew pairs, as a signoff bench
    Verify {
        #[arg(long)]
        cell: String,
        /// The library to judge; {corner} stands for $SIGNOFF_CORNER
        #[arg(long, default_value = "build/lib/{corner}/udlex_{corner}.lib")]
        lib: String,
        /// Search the middle of every interval pair of the tables fitted from RUNS/CORNER/CELL,
        /// on the kit's netlist, instead of running as a signoff bench
        #[arg(long)]
        intervals: bool,
        #[arg(long)]
        corner: Option<String>,
        #[arg(long, default_value = "build/runs")]
        runs: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        #[arg(long, default_value = "signoff/udlex.limits.toml")]
        limits: PathBuf,
    },
    /// Check the pending list against the built libraries of every corner
    Pending {
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        #[arg(long, default_value = "build/lib")]
        libs: PathBuf,
    },
    /// Read a Liberty file, check its tables as numbers and write it back
    Fmt {
        input: PathBuf,
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Print the cells, units, thresholds and slew derate of a Liberty file
    Summary { input: PathBuf },
    /// Join the cells of several libraries in the units of the first, or the per-cell files
    /// of one corner with --corner K DIR
    Merge {
        inputs: Vec<PathBuf>,
        /// Join DIR/K/*.lib, the one input being DIR
        #[arg(long)]
        corner: Option<String>,
        /// A freshly written CELL.lib that stands in for DIR/K/CELL.lib
        #[arg(long, requires = "corner")]
        fresh: Vec<PathBuf>,
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Keep the named cells and the whole header
    Subset {
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        input: PathBuf,
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Write one library a cell, each with the full header, as OUT/CELL.lib
    Split {
        input: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
    /// Divide every delay, transition and constraint by R, the frequency ratio of target over source
    Scale {
        #[arg(long, allow_hyphen_values = true)]
        ratio: String,
        input: PathBuf,
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Replace one group of a cell, such as pin(D)/timing(setup_rising), with the same group of another library
    Replace {
        #[arg(long)]
        cell: String,
        #[arg(long)]
        group: String,
        #[arg(long)]
        from: PathBuf,
        input: PathBuf,
        #[arg(short, long)]
        output: PathBuf,
    },
}

fn main() {
    if let Err(error) = run(Cli::parse()) {
        eprintln!("udlex: {error:#}");
        std::process::exit(1);
    }
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Sim { cell, corner, criterion, k, tables, constraints, kit, runs, out } => {
            let criterion = match criterion.as_str() {
                "pushout" => Criterion::Pushout,
                "level" => Criterion::Level { k },
                other => bail!("unknown criterion {other} (pushout or level)"),
            };
            sim(&SimOptions { cell, corner, criterion, tables, constraints, kit, runs, out })?
        }
        Command::Fit { cell, corner: corner_name, runs, out, pending: pending_path } => {
            let written = out.join(&corner_name).join(format!("{cell}.lib"));
            if written.exists() {
                std::fs::remove_file(&written)?;
            }
            let corner = corner(&corner_name)?;
            let cell = Cell::named(&std::env::current_dir()?, &cell)?;
            let kit = Kit::from_env()?;
            let folder = runs.join(corner.name).join(&cell.cell);
            let records = read_jsonl(&folder.join("measure.jsonl"))?;
            let generator = format!("udlex fit --cell {} --corner {} from {}/measure.jsonl", cell.cell, corner.name, folder.display());
            let rows = pending::read(&pending_path)?;
            let listed = listed_tables(&rows, &cell.cell, corner.name);
            let result = fit(&cell, &corner, kit.cell_area(&cell.cell)?, &Grids::for_cell(&cell), &records, &listed, &generator)?;

            // a table that failed in its runs must stand on the pending list
            let mut problems = Vec::new();
            for left in &result.left_out {
                println!("udlex fit: left out {}: {}", left.key, left.reason);
                if !rows.iter().any(|row| row.key == left.key) {
                    problems.push(format!("{} is left out but has no row in {}", left.key, pending_path.display()));
                }
            }
            if !problems.is_empty() {
                bail!("{}", problems.join("\n"));
            }

            std::fs::create_dir_all(written.parent().unwrap())?;
            write_file(&result.library, &written)?;
            println!("udlex fit: wrote {}", written.display());
        }
        Command::Verify { cell, lib, intervals: false, .. } => verify(&cell, &lib)?,
        Command::Verify { cell, intervals: true, corner: corner_name, runs, pending: pending_path, limits, .. } => {
            let corner = corner(corner_name.as_deref().context("--intervals needs --corner")?)?;
            verify_intervals(&cell, corner, &runs, &pending_path, &limits)?
        }
        Command::Pending { pending: pending_path, libs } => {
            let rows = pending::read(&pending_path)?;
            let corners: Vec<(&str, bool)> = udlex::kit::CORNERS
                .iter()
                .map(|corner| (corner.name, libs.join(corner.name).join(format!("udlex_{}.lib", corner.name)).is_file()))
                .collect();
            for (corner, built) in &corners {
                println!("udlex pending: corner {corner} {}", if *built { "has a library" } else { "has no library" });
            }
            let problems = pending::problems(&rows, &corners);
            if !problems.is_empty() {
                bail!("{}", problems.join("\n"));
            }
            println!("udlex pending: {} rows, none an accuracy check", rows.len());
        }
        Command::Fmt { input, output } => format_library(&input, &output)?,
        Command::Summary { input } => {
            let (library, lists) = read_checked(&input)?;
            let origin = input.display().to_string();
            print!("{}", summary(&library, &origin, lists).map_err(anyhow::Error::msg)?);
        }
        Command::Merge { inputs, corner: None, output, .. } => {
            let generator = format!("udlex merge {}", shown(&inputs));
            merge_files(&inputs, &output, &generator)?;
        }
        Command::Merge { inputs, corner: Some(corner_name), fresh, output } => {
            // List the inputs first, so an earlier output is removed however the merge fails
            let listed = match inputs.as_slice() {
                [dir] => corner_files(dir, &corner_name, &fresh),
                _ => Err(anyhow::anyhow!("merge --corner takes one folder, which holds a folder for each corner")),
            };
            let mut known = listed.as_ref().cloned().unwrap_or_default();
            known.extend(fresh.iter().cloned());
            clear(&output, &known)?;
            corner(&corner_name)?;
            let files = listed?;

            let dir = &inputs[0];
            let mut generator = format!("udlex merge --corner {corner_name} {}", dir.display());
            for file in &fresh {
                println!("udlex merge: {} stands in for {}", file.display(), dir.join(&corner_name).join(file.file_name().unwrap()).display());
                generator.push_str(&format!(" --fresh {}", file.display()));
            }
            merge_files(&files, &output, &generator)?;
        }
        Command::Subset { cells, input, output } => {
            clear(&output, std::slice::from_ref(&input))?;
            let library = read(&input)?;
            let generator = format!("udlex subset --cells {} {}", cells.join(","), input.display());
            let kept = subset(&input.display().to_string(), &library, &cells, &generator)?;
            save(&kept, &output)?;
        }
        Command::Split { input, out } => {
            let library = read(&input)?;
            let generator = format!("udlex split {} --out {}", input.display(), out.display());
            let files = split(&input.display().to_string(), &library, &generator)?;
            for (name, single) in &files {
                save(single, &out.join(name))?;
            }
        }
        Command::Scale { ratio: text, input, output } => {
            clear(&output, std::slice::from_ref(&input))?;
            let ratio = ratio(&text)?;
            let library = read(&input)?;
            let scaled = scale(&library, ratio, &format!("udlex scale --ratio {text} {}", input.display()))?;
            save(&scaled, &output)?;
        }
        Command::Replace { cell, group, from, input, output } => {
            clear(&output, &[input.clone(), from.clone()])?;
            let library = read(&input)?;
            let other = read(&from)?;
            let generator = format!("udlex replace --cell {cell} --group {group} --from {} {}", from.display(), input.display());
            let name = input.display().to_string();
            let replaced = replace(&name, &library, &cell, &group, &from.display().to_string(), &other, &generator)?;
            save(&replaced, &output)?;
        }
    }
    Ok(())
}

/// Reads a library and writes it back in udlex's layout.
fn format_library(input: &Path, output: &Path) -> Result<()> {
    // Stream into a file beside the output and rename it on success, so a refused input leaves no partial output
    if let Some(parent) = output.parent() {
        std::fs::create_dir_all(parent)?;
    }
    let name = output.file_name().context("the output needs a file name")?.to_string_lossy();
    let partial = output.with_file_name(format!(".{name}.{}.partial", std::process::id()));
    let mut file = std::fs::File::create(&partial).with_context(|| format!("writing {}", partial.display()))?;
    let counts = match udlex::liberty::stream::format(input, &mut file) {
        Ok(counts) => counts,
        Err(error) => {
            let _ = std::fs::remove_file(&partial);
            return Err(error);
        }
    };
    std::fs::rename(&partial, output).with_context(|| format!("writing {}", output.display()))?;
    println!("udlex fmt: {} cells and {} table lists from {} into {}", counts.cells, counts.lists, input.display(), output.display());
    Ok(())
}

fn shown(paths: &[PathBuf]) -> String {
    paths.iter().map(|path| path.display().to_string()).collect::<Vec<_>>().join(" ")
}

fn read(path: &Path) -> Result<Group> {
    read_file(path).with_context(|| format!("reading {}", path.display()))
}

/// Removes an earlier output, so a failed edit leaves none behind, unless it is an input.
fn clear(output: &Path, inputs: &[PathBuf]) -> Result<()> {
    let same = |input: &PathBuf| std::fs::canonicalize(input).ok() == std::fs::canonicalize(output).ok();
    if output.exists() && !inputs.iter().any(same) {
        std::fs::remove_file(output).with_context(|| format!("removing the earlier {}", output.display()))?;
    }
    Ok(())
}

fn save(library: &Group, output: &Path) -> Result<()> {
    if let Some(parent) = output.parent() {
        std::fs::create_dir_all(parent)?;
    }
    write_file(library, output).with_context(|| format!("writing {}", output.display()))?;
    println!("udlex: wrote {} with {} cells", output.display(), library.groups_of("cell").count());
    Ok(())
}

fn merge_files(inputs: &[PathBuf], output: &Path, generator: &str) -> Result<()> {
    if inputs.is_empty() {
        bail!("merge needs at least one library");
    }
    clear(output, inputs)?;
    let mut libraries = Vec::new();
    for input in inputs {
        libraries.push((input.display().to_string(), read(input)?));
    }
    let merged = merge(&libraries, generator)?;
    save(&merged, output)
}

/// Runs the verify bench in $SIGNOFF_DIR and prints the worst ratio as its figure.
fn verify(cell_name: &str, lib: &str) -> Result<()> {
    let environment = |name: &str| std::env::var(name).with_context(|| format!("{name} is not set; udlex verify runs as a signoff bench"));
    let corner = corner(&environment("SIGNOFF_CORNER")?)?;
    let vdd: f64 = environment("SIGNOFF_VDD")?.parse().context("SIGNOFF_VDD")?;
    let temp: f64 = environment("SIGNOFF_TEMP")?.parse().context("SIGNOFF_TEMP")?;
    if (vdd - corner.vdd).abs() > 1e-9 || (temp - corner.temp).abs() > 1e-9 {
        bail!("signoff's corner {} is at {vdd} V and {temp} C, not the {} V and {} C that udlex has for it", corner.name, corner.vdd, corner.temp);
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
    println!("udlex verify: {} at {}, {} points from {}", cell.cell, corner.name, points.len(), lib.display());

    let netlist = std::fs::read_to_string(&netlist_path).with_context(|| format!("reading {}", netlist_path.display()))?;
    let models = Models::Given { header, netlist: netlist_path };
    let ratios = search(&kit, cell, corner, &netlist, &models, &points, &allowed, &folder)?;
    let (name, worst) = worst(&ratios).map_err(anyhow::Error::msg)?.context("no point was judged")?;
    println!("udlex verify: worst point {name}");
    println!("constraint_ratio = {worst:.4}");
    Ok(())
}

/// Checks every interval middle of the tables of a full run, and that exactly the tables
/// that miss stand on the pending list.
fn verify_intervals(cell_name: &str, corner: udlex::kit::Corner, runs: &Path, pending_path: &Path, limits: &Path) -> Result<()> {
    let kit = Kit::from_env()?;
    let cell = Cell::named(&std::env::current_dir()?, cell_name)?;
    let allowed = Allowed::from_limits(limits, corner.name)?;
    let folder = runs.join(corner.name).join(&cell.cell);
    let records = read_jsonl(&folder.join("measure.jsonl"))?;
    let result = fit(&cell, &corner, kit.cell_area(&cell.cell)?, &Grids::for_cell(&cell), &records, &[], "udlex verify --intervals")?;
    let rows = pending::read(pending_path)?;
    let listed = listed_tables(&rows, &cell.cell, corner.name);
    for left in &result.left_out {
        if !rows.iter().any(|row| row.key == left.key) {
            bail!("{} is left out but has no row in {}: {}", left.key, pending_path.display(), left.reason);
        }
    }
    let points = verify_points(&result.library, &cell, Coverage::Intervals)?;
    println!("udlex verify: {} at {}, {} interval middles of {}", cell.cell, corner.name, points.len(), folder.display());

    let netlist = std::fs::read_to_string(kit.netlist()).context("reading the kit netlist")?;
    let ratios = search(&kit, cell.clone(), corner.clone(), &netlist, &Models::Kit, &points, &allowed, &folder.join("intervals"))?;

    // worst ratio of each table
    let mut tables: Vec<(String, f64, String)> = Vec::new();
    for ((name, ratio), point) in ratios.iter().zip(&points) {
        let table = point.table.name();
        match tables.iter_mut().find(|entry| entry.0 == table) {
            Some(entry) if *ratio > entry.1 => {
                entry.1 = *ratio;
                entry.2 = name.clone();
            }
            Some(_) => {}
            None => tables.push((table, *ratio, name.clone())),
        }
    }
    let mut problems = Vec::new();
    for (table, ratio, name) in &tables {
        let key = format!("arc:{}/{}/{table}", cell.cell, corner.name);
        println!("udlex verify: {table}: worst {ratio:.3} times the allowed error, at {name}");
        if *ratio > 1.0 && !listed.contains(table) {
            problems.push(format!("{key} misses by {ratio:.2} times the allowed error at {name} but has no row in {}", pending_path.display()));
        }
        if *ratio <= 1.0 && listed.contains(table) {
            problems.push(format!("{key} now holds at every interval middle; remove its row from {}", pending_path.display()));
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
