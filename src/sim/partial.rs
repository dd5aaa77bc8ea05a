// Partial measurements of a run folder

use super::plan::Plan;
use super::progress::Progress;
use super::records::{Record, parse_jsonl};
use super::resume::Done;
use super::runner::{Run, run_kept};
use anyhow::{Context, Result, bail};
use std::collections::BTreeSet;
use std::fs::File;
use std::io::{ErrorKind, Write};
use std::path::{Path, PathBuf};
use std::time::Instant;

pub const MEASURES: &str = "measure.jsonl";
pub const PARTIAL: &str = "measure.jsonl.partial";
pub const KEY: &str = "session.key";
pub const LOCK: &str = "session.lock";

/// A run folder held by one session, released when the value is dropped. The lock file holds
/// the process id and the start time of the process, so a lock whose process has ended, or
/// whose id a later process has taken, is known as stale.
#[derive(Debug)]
pub struct Lock {
    path: PathBuf,
}

impl Lock {
    /// Takes the lock of a run folder, refusing at once while another session holds it and
    /// taking over a lock whose process no longer runs.
    pub fn take(folder: &Path) -> Result<Lock> {
        std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
        let path = folder.join(LOCK);
        let own = Holder::own()?;

        // Write the lock beside its place and link it there, so no session ever reads a lock
        // that is not yet written
        let written = folder.join(format!("{LOCK}.{}", own.pid));
        std::fs::write(&written, own.text()).with_context(|| format!("writing {}", written.display()))?;
        let taken = take(folder, &path, &written, &own);
        let _ = std::fs::remove_file(&written);
        taken?;
        Ok(Lock { path })
    }
}

impl Drop for Lock {
    fn drop(&mut self) {
        let _ = std::fs::remove_file(&self.path);
    }
}

fn take(folder: &Path, path: &Path, written: &Path, own: &Holder) -> Result<()> {
    for _ in 0..3 {
        match std::fs::hard_link(written, path) {
            Ok(()) => return Ok(()),
            Err(error) if error.kind() == ErrorKind::AlreadyExists => {}
            Err(error) => return Err(error).with_context(|| format!("creating {}", path.display())),
        }
        let Some(holder) = Holder::read(path)? else { continue };
        if holder.runs() {
            bail!(
                "{} is in use by the session of process {}, so a second session is refused ({})",
                folder.display(),
                holder.pid,
                path.display()
            );
        }

        // Move the stale lock aside and check that it is still the one judged stale, because
        // a session that started meanwhile may have taken it over already
        let aside = folder.join(format!("{LOCK}.{}.stale", own.pid));
        match std::fs::rename(path, &aside) {
            Ok(()) => {}
            Err(error) if error.kind() == ErrorKind::NotFound => continue,
            Err(error) => return Err(error).with_context(|| format!("moving {} aside", path.display())),
        }
        let moved = Holder::read(&aside)?;
        if moved.as_ref() != Some(&holder) {
            let _ = std::fs::hard_link(&aside, path);
            let _ = std::fs::remove_file(&aside);
            let pid = moved.map(|moved| moved.pid.to_string()).unwrap_or_default();
            bail!(
                "{} was taken by the session of process {pid} meanwhile, so a second session is refused",
                folder.display()
            );
        }
        std::fs::remove_file(&aside).with_context(|| format!("removing {}", aside.display()))?;
        crate::progress!("udlex sim: took over {} from process {}, which no longer runs", path.display(), holder.pid);
    }
    bail!("{} changed hands three times while this session started", path.display())
}

/// The process named in a lock file.
#[derive(Clone, Debug, PartialEq)]
struct Holder {
    pid: u32,
    start: u64,
}

impl Holder {
    fn own() -> Result<Holder> {
        let pid = std::process::id();
        let Some(start) = started(pid) else {
            bail!("/proc/{pid}/stat gives no start time for this process");
        };
        Ok(Holder { pid, start })
    }

    fn text(&self) -> String {
        format!("{} {}\n", self.pid, self.start)
    }

    /// The holder of a lock file, none when the file is gone.
    fn read(path: &Path) -> Result<Option<Holder>> {
        let text = match std::fs::read_to_string(path) {
            Ok(text) => text,
            Err(error) if error.kind() == ErrorKind::NotFound => return Ok(None),
            Err(error) => return Err(error).with_context(|| format!("reading {}", path.display())),
        };
        let words: Vec<&str> = text.split_whitespace().collect();
        match words.as_slice() {
            [pid, start] => match (pid.parse(), start.parse()) {
                (Ok(pid), Ok(start)) => Ok(Some(Holder { pid, start })),
                _ => bail!("{} holds no process id and start time: {}", path.display(), text.trim()),
            },
            _ => bail!("{} holds no process id and start time: {}", path.display(), text.trim()),
        }
    }

    /// Whether the process still runs: its `/proc` entry exists and started when the lock says.
    fn runs(&self) -> bool {
        started(self.pid) == Some(self.start)
    }
}

/// The start time of a process in clock ticks after boot, the 22nd field of `/proc/PID/stat`.
/// The command name in the second field may hold spaces, so the fields are counted after it.
fn started(pid: u32) -> Option<u64> {
    let text = std::fs::read_to_string(format!("/proc/{pid}/stat")).ok()?;
    let (_, rest) = text.rsplit_once(')')?;
    rest.split_whitespace().nth(19)?.parse().ok()
}

/// Length and FNV-1a hash of every file that a session reads, by name.
#[derive(Clone, Debug, PartialEq)]
pub struct Fingerprint(Vec<(String, u64, u64)>);

impl Fingerprint {
    /// The control script `script` in `folder`, every deck it sources, every file those decks
    /// include, the folder's `.spiceinit`, and `inputs`.
    pub fn of(folder: &Path, script: &str, inputs: &[PathBuf]) -> Result<Fingerprint> {
        let read = |name: &str| {
            let path = folder.join(name);
            std::fs::read(&path).with_context(|| format!("reading {}", path.display()))
        };
        let mut names = vec![script.to_string(), ".spiceinit".to_string()];
        let text = String::from_utf8_lossy(&read(script)?).into_owned();
        let decks: Vec<String> = text
            .lines()
            .filter_map(|line| line.trim().strip_prefix("source "))
            .map(|deck| deck.trim().to_string())
            .collect();
        for deck in &decks {
            names.push(deck.clone());
            for line in String::from_utf8_lossy(&read(deck)?).lines() {
                let mut words = line.split_whitespace();
                let keyword = words.next().unwrap_or("").to_ascii_lowercase();
                if keyword == ".include" || keyword == ".lib" {
                    names.extend(words.next().map(|name| name.trim_matches(['"', '\'']).to_string()));
                }
            }
        }
        let mut files: Vec<(String, u64, u64)> = Vec::new();
        for name in names {
            if files.iter().any(|(known, ..)| *known == name) {
                continue;
            }
            let bytes = read(&name)?;
            files.push((name, bytes.len() as u64, fnv(&bytes)));
        }

        // Read the inputs where the command was given them, not in the session's folder
        for path in inputs {
            let bytes = std::fs::read(path).with_context(|| format!("reading {}", path.display()))?;
            files.push((path.display().to_string(), bytes.len() as u64, fnv(&bytes)));
        }
        Ok(Fingerprint(files))
    }

    /// The names of the files that differ from `other`, or that only one of the two holds.
    pub fn differences(&self, other: &Fingerprint) -> Vec<String> {
        let mut names = Vec::new();
        for (name, length, hash) in &self.0 {
            if !other.0.iter().any(|file| file.0 == *name && file.1 == *length && file.2 == *hash) {
                names.push(name.clone());
            }
        }
        for (name, ..) in &other.0 {
            if !self.0.iter().any(|file| file.0 == *name) {
                names.push(name.clone());
            }
        }
        names
    }
}

/// FNV-1a over 64 bits, which stays the same across Rust versions.
fn fnv(bytes: &[u8]) -> u64 {
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in bytes {
        hash ^= *byte as u64;
        hash = hash.wrapping_mul(0x0000_0100_0000_01b3);
    }
    hash
}

/// What a resumed session checks against: how many records at the head of the partial file
/// came from earlier measurements, and the fingerprint of the session's files.
#[derive(Clone, Debug, PartialEq)]
struct Key {
    base: usize,
    fingerprint: Fingerprint,
}

impl Key {
    fn text(&self) -> String {
        let mut text = format!("udlex session key\nbase {}\n", self.base);
        for (name, length, hash) in &self.fingerprint.0 {
            text.push_str(&format!("{length} {hash:016x} {name}\n"));
        }
        text
    }

    fn parse(text: &str, name: &str) -> Result<Key> {
        let mut lines = text.lines();
        let base = match (lines.next(), lines.next().and_then(|line| line.strip_prefix("base "))) {
            (Some("udlex session key"), Some(base)) => {
                base.parse().with_context(|| format!("{name}:2: no record count"))?
            }
            _ => bail!("{name}: not a session key"),
        };
        let mut files = Vec::new();
        for (number, line) in lines.enumerate() {
            let mut words = line.splitn(3, ' ');
            let (Some(length), Some(hash), Some(file)) = (words.next(), words.next(), words.next()) else {
                bail!("{name}:{}: garbled line: {line}", number + 3);
            };
            let (Ok(length), Ok(hash)) = (length.parse(), u64::from_str_radix(hash, 16)) else {
                bail!("{name}:{}: garbled line: {line}", number + 3);
            };
            files.push((file.to_string(), length, hash));
        }
        Ok(Key { base, fingerprint: Fingerprint(files) })
    }
}

/// The partial file, written a whole line a record, with the logs its records cite.
struct Partial {
    file: File,
    path: PathBuf,
    cited: BTreeSet<String>,
}

impl Partial {
    fn create(path: &Path, records: &[Record]) -> Result<Partial> {
        let file = File::create(path).with_context(|| format!("creating {}", path.display()))?;
        let mut partial = Partial { file, path: path.to_path_buf(), cited: BTreeSet::new() };
        let mut text = Vec::new();
        for record in records {
            serde_json::to_writer(&mut text, record)?;
            text.push(b'\n');
            partial.cite(record);
        }
        partial.file.write_all(&text).with_context(|| format!("writing {}", path.display()))?;
        Ok(partial)
    }

    fn push(&mut self, record: &Record) -> Result<()> {
        let mut line = serde_json::to_vec(record)?;
        line.push(b'\n');
        self.file.write_all(&line).with_context(|| format!("writing {}", self.path.display()))?;
        self.cite(record);
        Ok(())
    }

    fn cite(&mut self, record: &Record) {
        let log = record.source.rsplit_once(':').map_or(record.source.as_str(), |(log, _)| log);
        if !self.cited.contains(log) {
            self.cited.insert(log.to_string());
        }
    }

    fn sync(&self) -> Result<()> {
        self.file.sync_all().with_context(|| format!("writing {}", self.path.display()))
    }
}

/// Reads a partial file. A last line without its newline was cut by a failed write, so it is
/// dropped with a message.
fn read_partial(path: &Path) -> Result<Vec<Record>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let whole = text.rfind('\n').map_or("", |end| &text[..=end]);
    if whole.len() < text.len() {
        crate::progress!("udlex sim: dropping the cut last line of {}", path.display());
    }
    parse_jsonl(whole, &path.display().to_string())
}

/// The next free name `session-N.log` in a folder, so that every session keeps its own log
/// and no record cites a log that a later session wrote over.
fn next_log(folder: &Path) -> Result<String> {
    let mut last = 0;
    for entry in std::fs::read_dir(folder).with_context(|| format!("reading {}", folder.display()))? {
        let name = entry?.file_name().to_string_lossy().into_owned();
        if let Some(number) = log_number(&name) {
            last = last.max(number);
        }
    }
    Ok(format!("session-{}.log", last + 1))
}

fn log_number(name: &str) -> Option<u64> {
    name.strip_prefix("session-")?.strip_suffix(".log")?.parse().ok()
}

/// A session whose records go to the partial file of its run folder as they come, and onto
/// `measure.jsonl` only once it has ended well.
pub struct Job<'a> {
    pub plan: &'a Plan,
    /// Run folder, which holds `measure.jsonl`, the partial file, the key and the lock
    pub folder: &'a Path,
    /// Folder that the session runs in, the run folder or one below it
    pub session: PathBuf,
    /// Earlier records that the new `measure.jsonl` keeps, ahead of the fresh ones
    pub base: Vec<Record>,
    /// Whether a record of the session goes into `measure.jsonl`
    pub keeps: &'a dyn Fn(&Record) -> bool,
    /// Files besides the decks that the base was read from
    pub inputs: Vec<PathBuf>,
    /// Writes the decks into the session folder and returns the control script that
    /// continues the session after what `done` holds
    pub write: &'a dyn Fn(&Done) -> Result<String>,
}

/// A session that has ended well and whose records are not yet in `measure.jsonl`.
pub struct Ended {
    /// The kept records of earlier parts, then every record of the last part
    pub records: Vec<Record>,
    partial: Partial,
    folder: PathBuf,
    lock: Lock,
}

impl Job<'_> {
    /// Runs the session, or with `resume` continues it from the partial file.
    pub fn run(self, lock: Lock, resume: bool, mut progress: Progress) -> Result<Ended> {
        let (mut partial, run, earlier) = if resume { self.resume(&mut progress)? } else { self.start()? };

        let start = Instant::now();
        let records = run_kept(
            &self.session,
            &run,
            &mut |line| {
                if let Some(text) = progress.line(line, start.elapsed()) {
                    crate::progress!("udlex sim: {text}");
                }
            },
            &mut |record| if (self.keeps)(record) { partial.push(record) } else { Ok(()) },
        )?;
        let mut all = earlier;
        all.extend(records);
        Ok(Ended { records: all, partial, folder: self.folder.to_path_buf(), lock })
    }

    fn start(&self) -> Result<(Partial, Run, Vec<Record>)> {
        let partial_path = self.folder.join(PARTIAL);
        let key_path = self.folder.join(KEY);
        if partial_path.exists() {
            crate::progress!(
                "udlex sim: starting afresh over {} of a session that did not end, which --resume would have continued",
                partial_path.display()
            );
        }
        let script = (self.write)(&Done::default())?;
        write(&self.session.join("session.sp"), &script)?;
        let fingerprint = Fingerprint::of(&self.session, "session.sp", &self.inputs)?;

        // Remove the key of an earlier partial file before that file is replaced
        remove(&key_path)?;
        let partial = Partial::create(&partial_path, &self.base)?;
        write(&key_path, &Key { base: self.base.len(), fingerprint }.text())?;
        let run = Run { script: "session.sp".to_string(), log: next_log(&self.session)?, earlier: 0 };
        Ok((partial, run, Vec::new()))
    }

    fn resume(&self, progress: &mut Progress) -> Result<(Partial, Run, Vec<Record>)> {
        let partial_path = self.folder.join(PARTIAL);
        let key_path = self.folder.join(KEY);
        if !partial_path.exists() {
            bail!("--resume needs the partial file of an earlier session, and {} is missing", partial_path.display());
        }
        let key = match std::fs::read_to_string(&key_path) {
            Ok(text) => Key::parse(&text, &key_path.display().to_string())?,
            Err(error) => {
                return Err(error).with_context(|| {
                    format!("{} cannot be resumed without {}", partial_path.display(), key_path.display())
                });
            }
        };

        // Generate the session afresh and compare it with the one that began the partial file
        let script = (self.write)(&Done::default())?;
        write(&self.session.join("session.sp"), &script)?;
        let fingerprint = Fingerprint::of(&self.session, "session.sp", &self.inputs)?;
        let changed = key.fingerprint.differences(&fingerprint);
        if !changed.is_empty() {
            bail!(
                "{} cannot be resumed, because the session script or the files it reads changed since it began: {}; \
                 run without --resume to start afresh",
                partial_path.display(),
                changed.join(", ")
            );
        }

        // Keep what the earlier parts completed and continue after it
        let records = read_partial(&partial_path)?;
        if records.len() < key.base {
            bail!(
                "{} holds {} records, fewer than the {} it began with",
                partial_path.display(),
                records.len(),
                key.base
            );
        }
        let (base, earlier) = records.split_at(key.base);
        let (done, kept) = Done::read(self.plan, earlier)?;
        crate::progress!(
            "udlex sim: resuming {} after {} of its {} records, which took {} transients",
            partial_path.display(),
            kept.len(),
            earlier.len(),
            done.transients
        );
        let resumed = (self.write)(&done)?;
        write(&self.session.join("resume.sp"), &resumed)?;

        // Write what is kept beside the partial file first, so a failed write leaves it whole
        let next = self.folder.join(format!("{PARTIAL}.next"));
        let mut partial = Partial::create(&next, &[base, &kept].concat())?;
        partial.sync()?;
        std::fs::rename(&next, &partial_path)
            .with_context(|| format!("moving {} onto {}", next.display(), partial_path.display()))?;
        partial.path = partial_path;

        progress.already(&kept, done.transients);
        let run = Run { script: "resume.sp".to_string(), log: next_log(&self.session)?, earlier: done.transients };
        Ok((partial, run, kept))
    }
}

impl Ended {
    /// Moves the partial file onto `measure.jsonl`, then removes the key, every session log
    /// of the run folder that no record cites, and the lock.
    pub fn keep(self) -> Result<()> {
        let measures = self.folder.join(MEASURES);
        self.partial.sync()?;
        std::fs::rename(&self.partial.path, &measures)
            .with_context(|| format!("moving {} onto {}", self.partial.path.display(), measures.display()))?;
        File::open(&self.folder)
            .and_then(|folder| folder.sync_all())
            .with_context(|| format!("writing {}", self.folder.display()))?;
        remove(&self.folder.join(KEY))?;
        for log in stale_logs(&self.folder, &self.partial.cited)? {
            if let Err(error) = std::fs::remove_file(&log) {
                crate::progress!("udlex sim: could not remove {}: {error}", log.display());
            }
        }
        drop(self.lock);
        Ok(())
    }
}

/// The session logs in the run folder and the folders below it that no record cites. A log
/// counts as cited when a cited path ends with its place in the run folder, so a log is
/// never removed for a record that names the folder another way.
fn stale_logs(folder: &Path, cited: &BTreeSet<String>) -> Result<Vec<PathBuf>> {
    let mut folders = vec![folder.to_path_buf()];
    for entry in std::fs::read_dir(folder).with_context(|| format!("reading {}", folder.display()))? {
        let entry = entry?;
        if entry.file_type()?.is_dir() {
            folders.push(entry.path());
        }
    }
    let mut stale = Vec::new();
    for place in folders {
        for entry in std::fs::read_dir(&place).with_context(|| format!("reading {}", place.display()))? {
            let path = entry?.path();
            let name = path.file_name().unwrap_or_default().to_string_lossy().into_owned();
            if log_number(&name).is_none() {
                continue;
            }
            let relative = path.strip_prefix(folder).unwrap_or(&path);
            if !cited.iter().any(|log| Path::new(log).ends_with(relative)) {
                stale.push(path);
            }
        }
    }
    stale.sort();
    Ok(stale)
}

fn write(path: &Path, text: &str) -> Result<()> {
    std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))
}

fn remove(path: &Path) -> Result<()> {
    match std::fs::remove_file(path) {
        Err(error) if error.kind() != ErrorKind::NotFound => {
            Err(error).with_context(|| format!("removing {}", path.display()))
        }
        _ => Ok(()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sim::records::parse_line;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("udlex-partial-{name}-{}", std::process::id()));
        std::fs::remove_dir_all(&folder).ok();
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn a_held_lock_refuses_and_a_stale_one_is_taken_over() {
        let folder = scratch("lock");
        let lock = Lock::take(&folder).unwrap();
        let text = std::fs::read_to_string(folder.join(LOCK)).unwrap();
        println!("lock: {text}");
        assert!(text.starts_with(&format!("{} ", std::process::id())));
        let error = Lock::take(&folder).unwrap_err().to_string();
        println!("second: {error}");
        assert!(error.contains(&format!("process {}", std::process::id())), "{error}");
        drop(lock);
        assert!(!folder.join(LOCK).exists());

        // the same id with another start time is a process that has ended
        let stale = Holder { pid: std::process::id(), start: Holder::own().unwrap().start + 1 };
        std::fs::write(folder.join(LOCK), stale.text()).unwrap();
        let lock = Lock::take(&folder).unwrap();
        assert_eq!(Holder::read(&folder.join(LOCK)).unwrap(), Some(Holder::own().unwrap()));
        drop(lock);

        // a garbled lock is refused with its text
        std::fs::write(folder.join(LOCK), "12 start\n").unwrap();
        let error = Lock::take(&folder).unwrap_err().to_string();
        assert!(error.contains("12 start"), "{error}");
        let entries: Vec<String> = std::fs::read_dir(&folder)
            .unwrap()
            .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
            .collect();
        assert_eq!(entries, [LOCK], "only the lock is left");
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn the_fingerprint_names_each_changed_file() {
        let folder = scratch("fingerprint");
        std::fs::write(folder.join("session.sp"), "* s\n.control\nsource delay.sp\nsource width.sp\n.endc\n").unwrap();
        std::fs::write(folder.join("delay.sp"), "* d\n.lib models.lib tt\n.include cell.sp\n").unwrap();
        std::fs::write(folder.join("width.sp"), "* w\n.include cell.sp\n").unwrap();
        for name in ["models.lib", "cell.sp", ".spiceinit", "given.jsonl"] {
            std::fs::write(folder.join(name), name).unwrap();
        }
        let inputs = [folder.join("given.jsonl")];
        let first = Fingerprint::of(&folder, "session.sp", &inputs).unwrap();
        let names: Vec<&str> = first.0.iter().map(|file| file.0.as_str()).collect();
        assert_eq!(names[..6], ["session.sp", ".spiceinit", "delay.sp", "models.lib", "cell.sp", "width.sp"]);
        assert!(first.differences(&first).is_empty());

        std::fs::write(folder.join("cell.sp"), "cell.sP").unwrap();
        let second = Fingerprint::of(&folder, "session.sp", &inputs).unwrap();
        assert_eq!(first.differences(&second), ["cell.sp"]);
        assert_eq!(
            Fingerprint::of(&folder, "session.sp", &[]).unwrap().differences(&second),
            [inputs[0].display().to_string()]
        );

        // an input named relative to the command's folder is read from there
        let relative = [PathBuf::from("tests/cases/sample/sg13g2_dfrbp_1.tt.jsonl")];
        let given = Fingerprint::of(&folder, "session.sp", &relative).unwrap();
        assert_eq!(given.0.last().unwrap().0, "tests/cases/sample/sg13g2_dfrbp_1.tt.jsonl");

        // the key keeps the fingerprint through its text
        let key = Key { base: 12, fingerprint: second };
        assert_eq!(Key::parse(&key.text(), "session.key").unwrap(), key);
        assert!(Key::parse("udlex session key\nbase x\n", "session.key").is_err());
        assert!(
            Key::parse("udlex session key\nbase 1\n12 zz cell.sp\n", "session.key")
                .unwrap_err()
                .to_string()
                .contains(":3:")
        );
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn fnv_matches_its_published_values() {
        assert_eq!(fnv(b""), 0xcbf29ce484222325);
        assert_eq!(fnv(b"a"), 0xaf63dc4c8601ec8c);
        assert_eq!(fnv(b"foobar"), 0x85944171f73967e8);
    }

    #[test]
    fn a_cut_last_line_is_dropped_and_uncited_logs_found() {
        let folder = scratch("logs");
        let record = parse_line("udlex session transients=3", &format!("{}:4", folder.join("session-2.log").display()))
            .unwrap()
            .unwrap();
        let mut partial = Partial::create(&folder.join(PARTIAL), std::slice::from_ref(&record)).unwrap();
        partial.push(&record).unwrap();
        let mut text = std::fs::read_to_string(folder.join(PARTIAL)).unwrap();
        text.push_str("{\"kind\":\"sess");
        std::fs::write(folder.join(PARTIAL), text).unwrap();
        assert_eq!(read_partial(&folder.join(PARTIAL)).unwrap(), [record.clone(), record]);

        std::fs::create_dir_all(folder.join("tables")).unwrap();
        for name in ["session-1.log", "session-2.log", "session.log", "tables/session-2.log"] {
            std::fs::write(folder.join(name), "").unwrap();
        }
        assert_eq!(next_log(&folder).unwrap(), "session-3.log");
        let stale = stale_logs(&folder, &partial.cited).unwrap();
        assert_eq!(stale, [folder.join("session-1.log"), folder.join("tables/session-2.log")]);
        std::fs::remove_dir_all(&folder).ok();
    }
}
