// Liberty commands

use super::output::{NAME_MAX, Output, Staged, Stdout, is_temporary};
use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::io::Write;
use std::path::{Path, PathBuf};
use udlex::kit::corner;
use udlex::liberty::edit::{self, ratio};
use udlex::liberty::merge::{corner_files, merge};
use udlex::liberty::summary::summary;
use udlex::liberty::{Group, read_checked, read_file, stream};

fn read(path: &Path) -> Result<Group> {
    read_file(path).with_context(|| format!("reading {}", path.display()))
}

fn shown(paths: &[PathBuf]) -> String {
    paths.iter().map(|path| path.display().to_string()).collect::<Vec<_>>().join(" ")
}

/// Names an output path in status lines.
fn named(path: &Path) -> String {
    if path.as_os_str() == "-" { "stdout".to_string() } else { path.display().to_string() }
}

/// Writes a library to its output and puts it in place.
fn save(library: &Group, path: &Path) -> Result<()> {
    let mut output = Output::open(path)?;
    output.write_library(library)?;
    output.commit()?;
    note!("udlex: wrote {} with {} cells", named(path), library.groups_of("cell").count());
    Ok(())
}

/// Reads a library and writes it back in udlex's layout, a statement at a time.
pub fn fmt(input: &Path, path: &Path) -> Result<()> {
    // Check the whole input before a byte goes where it cannot be taken back
    if Output::in_place(path) {
        stream::format(input, &mut std::io::sink())?;
    }
    let mut output = Output::open(path)?;
    let counts = stream::format(input, &mut output).map_err(|error| {
        // Name the output of a failed write; a reading error is a ParseError
        if error.downcast_ref::<std::io::Error>().is_some() { error.context(format!("writing {}", named(path))) } else { error }
    })?;
    output.commit()?;
    note!("udlex fmt: {} cells and {} table lists from {} into {}", counts.cells, counts.lists, input.display(), named(path));
    Ok(())
}

pub fn summarise(input: &Path) -> Result<()> {
    let (library, lists) = read_checked(input)?;
    let origin = input.display().to_string();
    let text = summary(&library, &origin, lists).map_err(anyhow::Error::msg)?;
    let mut stdout = Stdout::lock();
    stdout.write_all(text.as_bytes()).and_then(|()| stdout.flush()).context("writing stdout")
}

/// Joins the given libraries.
pub fn merge_files(inputs: &[PathBuf], output: &Path) -> Result<()> {
    let generator = format!("udlex merge {}", shown(inputs));
    join(inputs, output, &generator)
}

/// Joins the per-cell files of one corner, each fresh file standing in for its committed copy.
pub fn merge_corner(inputs: &[PathBuf], corner_name: &str, fresh: &[PathBuf], output: &Path) -> Result<()> {
    corner(corner_name)?;
    let [dir] = inputs else {
        bail!("merge --corner takes one folder, which holds a folder for each corner");
    };
    let files = corner_files(dir, corner_name, fresh)?;

    let mut generator = format!("udlex merge --corner {corner_name} {}", dir.display());
    for file in fresh {
        let committed = dir.join(corner_name).join(file.file_name().unwrap_or_default());
        note!("udlex merge: {} stands in for {}", file.display(), committed.display());
        generator.push_str(&format!(" --fresh {}", file.display()));
    }
    join(&files, output, &generator)
}

fn join(inputs: &[PathBuf], output: &Path, generator: &str) -> Result<()> {
    if inputs.is_empty() {
        bail!("merge needs at least one library");
    }
    let mut libraries = Vec::new();
    for input in inputs {
        libraries.push((input.display().to_string(), read(input)?));
    }
    let merged = merge(&libraries, generator)?;
    save(&merged, output)
}

pub fn subset(cells: &[String], input: &Path, output: &Path) -> Result<()> {
    let library = read(input)?;
    let generator = format!("udlex subset --cells {} {}", cells.join(","), input.display());
    let kept = edit::subset(&input.display().to_string(), &library, cells, &generator)?;
    save(&kept, output)
}

/// Writes one library a cell into `folder`. Every file is written under a temporary name
/// first and renamed only when all were written.
pub fn split(input: &Path, folder: &Path) -> Result<()> {
    if folder.as_os_str() == "-" {
        bail!("split writes one file a cell into a folder, so it cannot write to stdout");
    }
    let library = read(input)?;
    let generator = format!("udlex split {} -o {}", input.display(), folder.display());
    let files = edit::split(&input.display().to_string(), &library, &generator)?;

    // Refuse names the file system cannot hold before anything is written
    for (name, single) in &files {
        if name.len() > NAME_MAX {
            let cell = single.groups_of("cell").next().and_then(Group::name).unwrap_or_default();
            bail!(
                "cell {cell} of {} cannot be written as {name}, a file name of {} bytes (at most {NAME_MAX})",
                input.display(),
                name.len()
            );
        }
    }

    // Name the files of other cells, which are left as they are
    let foreign = foreign_files(folder, &files)?;
    if !foreign.is_empty() {
        note!(
            "udlex split: warning: {} holds files of no cell of {}, left as they are: {}",
            folder.display(),
            input.display(),
            foreign.join(", ")
        );
    }

    // Write and sync every file on all cores, since one sync after the other takes
    // seconds for a few thousand cells, then put them all in place
    let staged: Vec<Option<Staged>> = files
        .par_iter()
        .map(|(name, single)| {
            let mut output = Output::open(&folder.join(name))?;
            output.write_library(single)?;
            output.close()
        })
        .collect::<Result<_>>()?;
    for file in staged.into_iter().flatten() {
        file.commit()?;
    }
    for (name, single) in &files {
        note!("udlex: wrote {} with {} cells", folder.join(name).display(), single.groups_of("cell").count());
    }
    Ok(())
}

/// Names of the entries of `folder` other than the cell files and folders, sorted.
fn foreign_files(folder: &Path, files: &[(String, Group)]) -> Result<Vec<String>> {
    let entries = match std::fs::read_dir(folder) {
        Ok(entries) => entries,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Ok(Vec::new()),
        Err(error) => return Err(error).with_context(|| format!("reading the folder {}", folder.display())),
    };
    let mut cell_files: Vec<&str> = files.iter().map(|(name, _)| name.as_str()).collect();
    cell_files.sort_unstable();
    let mut foreign = Vec::new();
    for entry in entries {
        let entry = entry.with_context(|| format!("reading the folder {}", folder.display()))?;
        let name = entry.file_name().to_string_lossy().into_owned();
        if entry.file_type().is_ok_and(|kind| kind.is_dir()) || is_temporary(&name) {
            continue;
        }
        if cell_files.binary_search(&name.as_str()).is_err() {
            foreign.push(name);
        }
    }
    foreign.sort();
    Ok(foreign)
}

pub fn scale(text: &str, input: &Path, output: &Path) -> Result<()> {
    let ratio = ratio(text)?;
    let library = read(input)?;
    let scaled = edit::scale(&library, ratio, &format!("udlex scale --ratio {text} {}", input.display()))?;
    save(&scaled, output)
}

/// What `udlex replace` was asked for.
pub struct Replacement {
    pub cell: String,
    pub group: String,
    pub from: PathBuf,
    pub other_conditions: bool,
    pub input: PathBuf,
    pub output: PathBuf,
}

pub fn replace(request: &Replacement) -> Result<()> {
    let Replacement { cell, group, from, other_conditions, input, output } = request;
    let library = read(input)?;
    let other = read(from)?;
    let flag = if *other_conditions { " --other-conditions" } else { "" };
    let generator =
        format!("udlex replace --cell {cell} --group {group} --from {}{flag} {}", from.display(), input.display());
    let name = input.display().to_string();
    let from_name = from.display().to_string();
    let replaced = edit::replace(&name, &library, cell, group, &from_name, &other, *other_conditions, &generator)?;
    save(&replaced, output)
}
