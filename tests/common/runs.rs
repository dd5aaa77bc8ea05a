// Sessions of udlex sim in a project of their own

use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, Stdio};
use std::time::{Duration, Instant};

use udlex::sim::records::{Record, read_jsonl};

pub const CELL: &str = "sg13g2_dfrbp_1";

/// Longest wait for a line of a running session or for its ngspice.
pub const PATIENCE: Duration = Duration::from_secs(300);

pub fn sample() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sample/sg13g2_dfrbp_1.tt.jsonl")
}

/// A scratch project whose `cells/sg13g2_dfrbp_1.toml` gives every constraint and
/// pulse-width table the slews `grid` (in ns) and each table of `tables` its own, so that a
/// session stays short. Its run folder starts with the sample's measurements.
pub struct Project {
    pub root: PathBuf,
    /// Root of the kit in place of `$PDK_ROOT`
    pub pdk_root: Option<PathBuf>,
}

pub struct Run {
    pub ok: bool,
    pub stdout: String,
    pub stderr: String,
}

impl Project {
    pub fn new(name: &str, grid: &str, tables: &[(&str, &str)]) -> Project {
        let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("runs").join(name);
        if root.exists() {
            std::fs::remove_dir_all(&root).unwrap();
        }
        std::fs::create_dir_all(root.join("cells")).unwrap();
        let described = Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("cells/{CELL}.toml"));
        let text = std::fs::read_to_string(described).unwrap();
        let start = text.find("\n[grid]\n").expect("the cell description has a [grid] table");
        let mut small = format!("{}\n[grid]\nconstraint = {grid}\n", &text[..start]);
        if !tables.is_empty() {
            small.push_str("\n[grid.tables]\n");
            for (table, slews) in tables {
                small.push_str(&format!("\"{table}\" = {slews}\n"));
            }
        }
        std::fs::write(root.join(format!("cells/{CELL}.toml")), small).unwrap();
        let project = Project { root, pdk_root: None };
        std::fs::create_dir_all(project.folder()).unwrap();
        std::fs::copy(sample(), project.measures()).unwrap();
        project
    }

    /// The run folder of the cell at tt.
    pub fn folder(&self) -> PathBuf {
        self.root.join("runs/tt").join(CELL)
    }

    pub fn measures(&self) -> PathBuf {
        self.folder().join("measure.jsonl")
    }

    pub fn partial(&self) -> PathBuf {
        self.folder().join("measure.jsonl.partial")
    }

    pub fn lock(&self) -> PathBuf {
        self.folder().join("session.lock")
    }

    /// `udlex sim` of the cell at tt with `args`, run in the project.
    pub fn command(&self, args: &[&str]) -> Command {
        let mut command = Command::new(env!("CARGO_BIN_EXE_udlex"));
        command
            .args(["sim", "--cell", CELL, "--corner", "tt", "--runs", "runs", "--out", "char"])
            .args(args)
            .current_dir(&self.root)
            .stdin(Stdio::null());
        if let Some(pdk_root) = &self.pdk_root {
            command.env("PDK_ROOT", pdk_root);
        }
        command
    }

    /// Runs `udlex sim` to its end and prints what it said.
    pub fn run(&self, args: &[&str]) -> Run {
        finished(args, self.command(args).output().expect("udlex could not be started"))
    }

    /// Starts `udlex sim` with its output in files of the project.
    pub fn start(&self, name: &str, args: &[&str]) -> Started {
        let stdout = self.root.join(format!("{name}.stdout"));
        let stderr = self.root.join(format!("{name}.stderr"));
        let child = self
            .command(args)
            .stdout(File::create(&stdout).unwrap())
            .stderr(File::create(&stderr).unwrap())
            .spawn()
            .expect("udlex could not be started");
        println!("started udlex sim {} as process {}", args.join(" "), child.id());
        Started { child, stdout, stderr, args: args.join(" ") }
    }
}

fn finished(args: &[&str], output: std::process::Output) -> Run {
    let run = Run {
        ok: output.status.success(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
    };
    println!("udlex sim {}: status {:?}\n{}{}", args.join(" "), output.status.code(), run.stdout, run.stderr);
    run
}

/// A session that runs in the background.
pub struct Started {
    pub child: Child,
    stdout: PathBuf,
    stderr: PathBuf,
    args: String,
}

impl Started {
    pub fn id(&self) -> u32 {
        self.child.id()
    }

    /// Waits until the session has printed a line that holds `text`.
    pub fn wait_for(&mut self, text: &str) {
        let start = Instant::now();
        loop {
            let said = std::fs::read_to_string(&self.stdout).unwrap();
            if said.lines().any(|line| line.contains(text)) {
                println!("process {} said {text:?} after {:.1} s", self.id(), start.elapsed().as_secs_f64());
                return;
            }
            if let Some(status) = self.child.try_wait().unwrap() {
                let stderr = std::fs::read_to_string(&self.stderr).unwrap();
                panic!("udlex sim {} ended with {status} before it said {text:?}:\n{said}{stderr}", self.args);
            }
            assert!(start.elapsed() < PATIENCE, "udlex sim {} did not say {text:?} in {PATIENCE:?}", self.args);
            std::thread::sleep(Duration::from_millis(100));
        }
    }

    /// Kills the ngspice that the session runs, found by its parent, name and folder.
    pub fn kill_ngspice(&mut self) {
        let start = Instant::now();
        let pid = loop {
            if let Some(pid) = ngspice_of(self.id()) {
                break pid;
            }
            assert!(
                self.child.try_wait().unwrap().is_none(),
                "udlex sim {} ended before its ngspice was found",
                self.args
            );
            assert!(start.elapsed() < PATIENCE, "no ngspice of process {} in {PATIENCE:?}", self.id());
            std::thread::sleep(Duration::from_millis(50));
        };
        let status = Command::new("kill").args(["-KILL", &pid.to_string()]).status().expect("kill must be on PATH");
        assert!(status.success(), "kill of ngspice {pid} failed");
        println!("killed ngspice {pid} of process {}", self.id());
    }

    /// Waits for the end of the session and prints what it said.
    pub fn finish(mut self) -> Run {
        let status = self.child.wait().unwrap();
        let run = Run {
            ok: status.success(),
            stdout: std::fs::read_to_string(&self.stdout).unwrap(),
            stderr: std::fs::read_to_string(&self.stderr).unwrap(),
        };
        println!("udlex sim {}: status {:?}\n{}{}", self.args, status.code(), run.stdout, run.stderr);
        run
    }
}

/// Stops a session that a failed test left running, its ngspice first.
impl Drop for Started {
    fn drop(&mut self) {
        if let Ok(None) = self.child.try_wait() {
            if let Some(pid) = ngspice_of(self.id()) {
                let _ = Command::new("kill").args(["-KILL", &pid.to_string()]).status();
            }
            let _ = self.child.kill();
            let _ = self.child.wait();
            println!("stopped udlex sim {} after the test failed", self.args);
        }
    }
}

/// The ngspice child of a process, if one runs.
pub fn ngspice_of(parent: u32) -> Option<u32> {
    for entry in std::fs::read_dir("/proc").ok()? {
        let Ok(pid) = entry.ok()?.file_name().to_string_lossy().parse::<u32>() else { continue };
        let Ok(stat) = std::fs::read_to_string(format!("/proc/{pid}/stat")) else { continue };
        let Some((name, rest)) = stat.split_once(" (").and_then(|(_, rest)| rest.rsplit_once(')')) else { continue };
        let parent_of = rest.split_whitespace().nth(1).and_then(|word| word.parse::<u32>().ok());
        if name == "ngspice" && parent_of == Some(parent) {
            return Some(pid);
        }
    }
    None
}

/// A process id that no process holds any longer.
pub fn ended_process() -> u32 {
    let mut child = Command::new("true").spawn().expect("true must be on PATH");
    let pid = child.id();
    child.wait().unwrap();
    pid
}

/// The start time of this process, as a lock file holds it.
pub fn own_start() -> u64 {
    let stat = std::fs::read_to_string("/proc/self/stat").unwrap();
    stat.rsplit_once(')').unwrap().1.split_whitespace().nth(19).unwrap().parse().unwrap()
}

/// The records of a measurement file without the logs they cite.
pub fn values(path: &Path) -> Vec<Record> {
    read_jsonl(path).unwrap().into_iter().map(|record| Record { source: String::new(), ..record }).collect()
}

pub fn table(record: &Record) -> Option<String> {
    record.text("table").ok()
}
