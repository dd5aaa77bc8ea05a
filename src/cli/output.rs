// Command outputs

use anyhow::{Context, Result, bail};
use std::fmt;
use std::fs::{self, File, OpenOptions, Permissions};
use std::io::{self, BufWriter, Write};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};
use udlex::liberty::{Group, write_string};

/// Longest file name, in bytes, that Linux file systems accept.
pub const NAME_MAX: usize = 255;

/// Symbolic links followed before a target counts as a loop, as in Linux.
const LINKS_MAX: usize = 40;

/// A write to stdout after its reader closed the pipe.
#[derive(Debug)]
pub struct ClosedStdout;

impl fmt::Display for ClosedStdout {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        formatter.write_str("the reader of stdout closed it")
    }
}

impl std::error::Error for ClosedStdout {}

/// Tells whether an error comes from a stdout whose reader has gone.
pub fn closed_stdout(error: &anyhow::Error) -> bool {
    error.chain().any(|cause| {
        cause.downcast_ref::<io::Error>().and_then(io::Error::get_ref).is_some_and(|inner| inner.is::<ClosedStdout>())
    })
}

/// Stdout with every write error returned, a closed pipe as `ClosedStdout`.
pub struct Stdout(io::StdoutLock<'static>);

impl Stdout {
    pub fn lock() -> Stdout {
        Stdout(io::stdout().lock())
    }
}

fn stdout_error(error: io::Error) -> io::Error {
    if error.kind() == io::ErrorKind::BrokenPipe {
        io::Error::new(io::ErrorKind::BrokenPipe, ClosedStdout)
    } else {
        error
    }
}

impl Write for Stdout {
    fn write(&mut self, buffer: &[u8]) -> io::Result<usize> {
        self.0.write(buffer).map_err(stdout_error)
    }

    fn flush(&mut self) -> io::Result<()> {
        self.0.flush().map_err(stdout_error)
    }
}

/// Prints one line of data on stdout.
pub fn say(line: fmt::Arguments) -> Result<()> {
    let mut stdout = Stdout::lock();
    writeln!(stdout, "{line}").and_then(|()| stdout.flush()).context("writing stdout")
}

/// Prints a status line on stderr. A failure is dropped, because stderr is where it
/// would have been reported.
pub fn note(line: fmt::Arguments) {
    let _ = writeln!(io::stderr(), "{line}");
}

/// A library being written: to stdout, in place into a FIFO or device, or into a
/// temporary file that `commit` renames onto its destination.
pub struct Output {
    shown: String,
    sink: Sink,
}

enum Sink {
    Stdout(BufWriter<Stdout>),
    InPlace(BufWriter<File>),
    Temporary(BufWriter<File>, Staged),
}

/// A written and synced temporary file, waiting to be renamed onto its destination.
/// Dropping it removes the file.
pub struct Staged {
    temporary: Option<PathBuf>,
    destination: PathBuf,
    shown: String,
}

impl Output {
    /// Opens the output at `path`, `-` standing for stdout. A symbolic link is followed
    /// to the file it names, and a target that exists but is not a regular file is
    /// written where it is.
    pub fn open(path: &Path) -> Result<Output> {
        if path.as_os_str() == "-" {
            return Ok(Output { shown: "stdout".to_string(), sink: Sink::Stdout(BufWriter::new(Stdout::lock())) });
        }
        let shown = path.display().to_string();
        let destination = resolve(path)?;

        // Write FIFOs and devices in place, never removing them
        let mut permissions: Option<Permissions> = None;
        match fs::metadata(&destination) {
            Ok(metadata) if metadata.is_dir() => bail!("{shown} is a folder"),
            Ok(metadata) if !metadata.is_file() => {
                let file =
                    OpenOptions::new().write(true).open(&destination).with_context(|| format!("opening {shown}"))?;
                return Ok(Output { shown, sink: Sink::InPlace(BufWriter::new(file)) });
            }
            Ok(metadata) => permissions = Some(metadata.permissions()),
            Err(error) if error.kind() == io::ErrorKind::NotFound => {}
            Err(error) => return Err(error).with_context(|| format!("reading {shown}")),
        }

        // Put the temporary file beside the destination, so the rename cannot cross file systems
        let folder = match destination.parent() {
            Some(parent) if !parent.as_os_str().is_empty() => parent.to_path_buf(),
            _ => PathBuf::from("."),
        };
        fs::create_dir_all(&folder).with_context(|| format!("creating the folder {}", folder.display()))?;
        let (file, temporary) = temporary_in(&folder)?;
        let staged = Staged { temporary: Some(temporary), destination, shown: shown.clone() };
        if let Some(permissions) = permissions {
            file.set_permissions(permissions).with_context(|| format!("setting the permissions of {shown}"))?;
        }
        Ok(Output { shown, sink: Sink::Temporary(BufWriter::new(file), staged) })
    }

    /// Tells whether the output at `path` is written where it is (stdout, a FIFO or a
    /// device), so that a failed command cannot take back what it wrote.
    pub fn in_place(path: &Path) -> bool {
        path.as_os_str() == "-"
            || resolve(path).is_ok_and(|destination| fs::metadata(destination).is_ok_and(|metadata| !metadata.is_file() && !metadata.is_dir()))
    }

    /// Writes a library in udlex's layout.
    pub fn write_library(&mut self, library: &Group) -> Result<()> {
        let text = write_string(library);
        self.write_all(text.as_bytes()).with_context(|| format!("writing {}", self.shown))
    }

    /// Flushes the output and, for a temporary file, syncs and closes it, returning the
    /// file still to be renamed.
    pub fn close(self) -> Result<Option<Staged>> {
        let shown = self.shown;
        let result = match self.sink {
            Sink::Stdout(mut writer) => writer.flush().map(|()| None),
            Sink::InPlace(mut writer) => writer.flush().map(|()| None),
            Sink::Temporary(writer, staged) => writer
                .into_inner()
                .map_err(|error| error.into_error())
                .and_then(|file| file.sync_all())
                .map(|()| Some(staged)),
        };
        result.with_context(|| format!("writing {shown}"))
    }

    /// Puts the written output in place.
    pub fn commit(self) -> Result<()> {
        if let Some(staged) = self.close()? {
            staged.commit()?;
        }
        Ok(())
    }
}

impl Write for Output {
    fn write(&mut self, buffer: &[u8]) -> io::Result<usize> {
        match &mut self.sink {
            Sink::Stdout(writer) => writer.write(buffer),
            Sink::InPlace(writer) | Sink::Temporary(writer, _) => writer.write(buffer),
        }
    }

    fn flush(&mut self) -> io::Result<()> {
        match &mut self.sink {
            Sink::Stdout(writer) => writer.flush(),
            Sink::InPlace(writer) | Sink::Temporary(writer, _) => writer.flush(),
        }
    }
}

impl Staged {
    /// Renames the temporary file onto the destination.
    pub fn commit(mut self) -> Result<()> {
        let Some(temporary) = self.temporary.take() else {
            return Ok(());
        };
        if let Err(error) = fs::rename(&temporary, &self.destination) {
            let _ = fs::remove_file(&temporary);
            return Err(error).with_context(|| format!("renaming the written file onto {}", self.shown));
        }
        Ok(())
    }
}

impl Drop for Staged {
    fn drop(&mut self) {
        if let Some(temporary) = self.temporary.take() {
            let _ = fs::remove_file(temporary);
        }
    }
}

/// Follows symbolic links to the path they end at, which need not exist yet.
fn resolve(path: &Path) -> Result<PathBuf> {
    let mut current = path.to_path_buf();
    for _ in 0..LINKS_MAX {
        match fs::symlink_metadata(&current) {
            Ok(metadata) if metadata.file_type().is_symlink() => {
                let link =
                    fs::read_link(&current).with_context(|| format!("reading the link {}", current.display()))?;
                current = match current.parent() {
                    Some(parent) => parent.join(link),
                    None => link,
                };
            }
            _ => return Ok(current),
        }
    }
    bail!("{} is a loop of symbolic links", path.display())
}

/// Creates a file of a name no other writer uses, in `folder`.
fn temporary_in(folder: &Path) -> Result<(File, PathBuf)> {
    static COUNT: AtomicU64 = AtomicU64::new(0);
    loop {
        let name = format!(".udlex-{}-{}.tmp", std::process::id(), COUNT.fetch_add(1, Ordering::Relaxed));
        let path = folder.join(name);
        match OpenOptions::new().write(true).create_new(true).open(&path) {
            Ok(file) => return Ok((file, path)),
            Err(error) if error.kind() == io::ErrorKind::AlreadyExists => {}
            Err(error) => {
                return Err(error).with_context(|| format!("creating a temporary file in {}", folder.display()));
            }
        }
    }
}

/// Tells whether a name is one that `Output` gives its temporary files.
pub fn is_temporary(name: &str) -> bool {
    name.starts_with(".udlex-") && name.ends_with(".tmp")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("udlex-output-{}-{name}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn entries(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> = fs::read_dir(folder)
            .unwrap()
            .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
            .collect();
        names.sort();
        names
    }

    #[test]
    fn dropped_output_leaves_the_target_and_no_temporary_file() {
        let folder = scratch("dropped");
        let target = folder.join("out.lib");
        fs::write(&target, "earlier").unwrap();
        let mut output = Output::open(&target).unwrap();
        output.write_all(b"half of a library").unwrap();
        drop(output);
        assert_eq!(fs::read_to_string(&target).unwrap(), "earlier");
        assert_eq!(entries(&folder), ["out.lib"]);
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn committed_output_replaces_the_target_and_keeps_its_permissions() {
        use std::os::unix::fs::PermissionsExt;
        let folder = scratch("committed");
        let target = folder.join("out.lib");
        fs::write(&target, "earlier").unwrap();
        fs::set_permissions(&target, Permissions::from_mode(0o640)).unwrap();
        let mut output = Output::open(&target).unwrap();
        output.write_all(b"library").unwrap();
        output.commit().unwrap();
        assert_eq!(fs::read_to_string(&target).unwrap(), "library");
        assert_eq!(fs::metadata(&target).unwrap().permissions().mode() & 0o777, 0o640);
        assert_eq!(entries(&folder), ["out.lib"]);
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn links_are_followed_and_loops_refused() {
        let folder = scratch("links");
        std::os::unix::fs::symlink("second", folder.join("first")).unwrap();
        std::os::unix::fs::symlink("sub/real.lib", folder.join("second")).unwrap();
        assert_eq!(resolve(&folder.join("first")).unwrap(), folder.join("sub/real.lib"));
        std::os::unix::fs::symlink("loop", folder.join("loop")).unwrap();
        assert!(resolve(&folder.join("loop")).unwrap_err().to_string().contains("loop of symbolic links"));
        assert!(matches!(Output::open(&folder), Err(error) if error.to_string().contains("is a folder")));
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn temporary_names_are_recognised() {
        let folder = scratch("names");
        let (_, path) = temporary_in(&folder).unwrap();
        assert!(is_temporary(path.file_name().unwrap().to_str().unwrap()));
        assert!(!is_temporary("demo_inv.lib"));
        fs::remove_dir_all(&folder).unwrap();
    }
}
