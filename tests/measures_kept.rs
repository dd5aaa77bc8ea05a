// Measurements kept through failed, killed and second sessions

mod common;

use std::path::Path;
use std::time::Instant;

use common::runs::{Project, Run, ended_process, own_start, sample, table};
use udlex::sim::records::{Record, read_jsonl};

const SAMPLE_TABLE: &str = "min_pulse_width:CLK:high";
const UNSEEN_TABLE: &str = "setup_rising:D:rise";

fn sample_text() -> String {
    sample().display().to_string()
}

fn bytes(path: &Path) -> Vec<u8> {
    std::fs::read(path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

fn refused(run: &Run, parts: &[&str]) {
    assert!(!run.ok, "the session was accepted");
    for part in parts {
        assert!(run.stderr.contains(part), "message {:?} does not name {part:?}", run.stderr);
    }
}

/// The CI sample's command with ngspice missing from PATH fails for that reason and leaves
/// the earlier measure.jsonl and logs as they were.
#[test]
fn a_missing_ngspice_keeps_the_earlier_measurements_and_logs() {
    let project = Project::new("missing_ngspice", "[0.01, 2.5]", &[]);
    let folder = project.folder();
    std::fs::write(folder.join("session.log"), "earlier log\n").unwrap();
    std::fs::write(folder.join("session-1.log"), "earlier log of an earlier session\n").unwrap();
    let before = bytes(&project.measures());
    let empty = project.root.join("empty");
    std::fs::create_dir_all(&empty).unwrap();

    println!("running with PATH={}", empty.display());
    let given_file = sample_text();
    let output = project
        .command(&["--tables", SAMPLE_TABLE, "--constraints", &given_file])
        .env("PATH", &empty)
        .output()
        .unwrap();
    let said = String::from_utf8_lossy(&output.stderr);
    println!("udlex said: {said}");
    assert!(!output.status.success());
    assert!(said.contains("starting ngspice (is it on PATH?)"), "{said}");
    assert_eq!(bytes(&project.measures()), before, "measure.jsonl changed");
    assert_eq!(bytes(&folder.join("session.log")), b"earlier log\n");
    assert_eq!(bytes(&folder.join("session-1.log")), b"earlier log of an earlier session\n");
    assert!(!folder.join("session-2.log").exists(), "a log was begun for an ngspice that never ran");
    assert!(!project.lock().exists(), "the lock was left behind");
}

/// The CI sample's command with ngspice killed partway fails, keeps measure.jsonl and leaves
/// what the session measured in the partial file after the records it started from.
#[test]
fn a_killed_ngspice_keeps_the_earlier_measurements_and_leaves_a_partial_file() {
    let project = Project::new("killed_ngspice", "[0.01, 2.5]", &[]);
    let before = bytes(&project.measures());
    let given_file = sample_text();
    let mut session = project.start("killed", &["--tables", SAMPLE_TABLE, "--constraints", &given_file]);
    session.wait_for("udlex sim: delays: ");
    session.kill_ngspice();
    let run = session.finish();
    refused(&run, &["ngspice exited with signal", "session-1.log"]);
    assert_eq!(bytes(&project.measures()), before, "measure.jsonl changed");
    assert!(!project.lock().exists(), "the lock was left behind");
    assert!(project.folder().join("session.key").exists(), "the key of the partial file is missing");

    // the partial file starts with the given records and holds every delay printed
    let partial = read_jsonl(&project.partial()).unwrap();
    let given: Vec<Record> = read_jsonl(&sample())
        .unwrap()
        .into_iter()
        .filter(|record| {
            record.kind == "clear"
                || (matches!(record.kind.as_str(), "constraint" | "width")
                    && table(record).as_deref() != Some(SAMPLE_TABLE))
        })
        .collect();
    println!("{} records in the partial file, {} of them given", partial.len(), given.len());
    assert_eq!(partial[..given.len()], given[..]);
    let delays = partial[given.len()..].iter().filter(|record| record.kind == "delay").count();
    let line = run.stdout.lines().find_map(|line| line.strip_prefix("udlex sim: delays: ")).unwrap();
    let reported: usize = line.split_once(" of ").unwrap().0.parse().unwrap();
    println!("{delays} delay records kept, {reported} reported");
    assert!(delays >= reported, "{delays} delay records kept where the progress line reported {reported}");
    assert!(partial[given.len()..].iter().all(|record| record.source.contains("session-1.log:")));
}

/// A --points unseen session on a full disk fails naming the file it could not write and
/// keeps measure.jsonl byte for byte. The partial file is a link to /dev/full, which fails
/// every write with ENOSPC as a full disk does, so the session fails as it copies the earlier
/// records, and a full session fails at its first record with ngspice running.
#[test]
fn a_full_disk_fails_naming_the_file_and_keeps_measure_jsonl() {
    let project = Project::new("full_disk", "[0.01, 2.5]", &[]);
    let before = bytes(&project.measures());
    std::os::unix::fs::symlink("/dev/full", project.partial()).unwrap();
    let run = project.run(&["--tables", UNSEEN_TABLE, "--points", "unseen"]);
    refused(&run, &["measure.jsonl.partial", "No space left on device"]);
    assert_eq!(bytes(&project.measures()), before, "measure.jsonl changed");
    assert!(!project.lock().exists(), "the lock was left behind");

    // a full session stops at its first record
    let run = project.run(&[]);
    refused(&run, &["measure.jsonl.partial", "No space left on device"]);
    let log = std::fs::read_to_string(project.folder().join("session-1.log")).unwrap();
    assert!(log.contains("udlex run cell=sg13g2_dfrbp_1 corner=tt"), "ngspice stopped before its first record:\n{log}");
    assert_eq!(bytes(&project.measures()), before, "measure.jsonl changed");

    assert!(!project.lock().exists(), "the lock was left behind");
}

/// Starts a session, then the same again while the first runs: the second is refused at
/// once with the first one's process id. The first is then stopped by killing its ngspice,
/// and measure.jsonl is as it was.
fn refuses_a_second_session(name: &str, args: &[&str]) {
    let project = Project::new(name, "[0.01, 2.5]", &[(UNSEEN_TABLE, "[0.01, 2.5]")]);
    let before = bytes(&project.measures());
    let mut first = project.start("first", args);
    first.wait_for("udlex sim: sg13g2_dfrbp_1 at tt");
    assert!(project.lock().exists(), "the first session holds no lock");

    let start = Instant::now();
    let second = project.run(args);
    let took = start.elapsed();
    println!("the second session stopped after {:.2} s", took.as_secs_f64());
    refused(&second, &[&format!("process {}", first.id()), "second session is refused"]);
    assert!(took.as_secs() < 10, "the second session took {took:?}");

    first.kill_ngspice();
    let run = first.finish();
    assert!(!run.ok);
    assert_eq!(bytes(&project.measures()), before, "measure.jsonl changed");
    assert!(!project.lock().exists(), "the lock was left behind");
    assert!(project.partial().exists(), "the first session left no partial file");
}

#[test]
fn a_second_sample_session_is_refused_at_once() {
    let given_file = sample_text();
    refuses_a_second_session("second_sample", &["--tables", SAMPLE_TABLE, "--constraints", &given_file]);
}

#[test]
fn a_second_points_unseen_session_is_refused_at_once() {
    refuses_a_second_session("second_unseen", &["--tables", UNSEEN_TABLE, "--points", "unseen"]);
}

/// A lock whose process has ended is taken over with a message, and released when the session
/// fails, here for want of ngspice.
#[test]
fn a_stale_lock_is_taken_over_with_a_message() {
    let project = Project::new("stale_lock", "[0.01, 2.5]", &[]);
    let ended = ended_process();
    std::fs::write(project.lock(), format!("{ended} {}\n", own_start())).unwrap();
    let empty = project.root.join("empty");
    std::fs::create_dir_all(&empty).unwrap();
    let output = project.command(&["--tables", SAMPLE_TABLE]).env("PATH", &empty).output().unwrap();
    let said = String::from_utf8_lossy(&output.stdout);
    let error = String::from_utf8_lossy(&output.stderr);
    println!("udlex said: {said}{error}");
    assert!(
        said.contains(&format!(
            "took over {} from process {ended}, which no longer runs",
            project.lock().strip_prefix(&project.root).unwrap().display()
        )),
        "{said}"
    );
    assert!(error.contains("starting ngspice"), "{error}");
    assert!(!project.lock().exists(), "the lock was left behind");

    // a lock of a running process, this one, is never taken over
    let own = format!("{} {}\n", std::process::id(), own_start());
    std::fs::write(project.lock(), &own).unwrap();
    let run = project.run(&["--tables", SAMPLE_TABLE]);
    refused(&run, &[&format!("process {}", std::process::id())]);
    assert_eq!(std::fs::read_to_string(project.lock()).unwrap(), own);
}

/// --resume needs a partial file and its key.
#[test]
fn a_resume_without_a_partial_file_fails() {
    let project = Project::new("resume_nothing", "[0.01, 2.5]", &[]);
    let run = project.run(&["--tables", SAMPLE_TABLE, "--resume"]);
    refused(&run, &["--resume needs the partial file", "measure.jsonl.partial is missing"]);
    assert!(!project.lock().exists(), "the lock was left behind");
    assert!(!project.folder().join("tables").exists(), "a refused resume wrote its decks");

    std::fs::copy(sample(), project.partial()).unwrap();
    let run = project.run(&["--tables", SAMPLE_TABLE, "--resume"]);
    refused(&run, &["cannot be resumed without", "session.key"]);
}

/// The records of `earlier` that measure.jsonl must keep, those that a session did not
/// simulate again, and the records of measure.jsonl, each with the log it cites.
fn kept_and_found(earlier: &[Record], measures: &Path, fresh: &dyn Fn(&Record) -> bool) -> (Vec<Record>, Vec<Record>) {
    let found = read_jsonl(measures).unwrap();
    let wanted: Vec<Record> = earlier.iter().filter(|record| !fresh(record)).cloned().collect();
    let kept = found.iter().filter(|record| wanted.contains(record)).count();
    println!("{kept} of {} earlier records kept, {} records in all", wanted.len(), found.len());
    (wanted, found)
}

/// R3-4: a --tables session keeps every record of every other table of measure.jsonl.
#[test]
fn a_tables_session_keeps_every_other_table() {
    let project = Project::new("tables_keep", "[0.01, 0.4, 2.5]", &[]);
    let earlier = read_jsonl(&project.measures()).unwrap();
    let run = project.run(&["--tables", SAMPLE_TABLE]);
    assert!(run.ok, "{}", run.stderr);
    let named = |record: &Record| {
        matches!(record.kind.as_str(), "constraint" | "probe" | "width")
            && table(record).as_deref() == Some(SAMPLE_TABLE)
    };
    let (wanted, found) = kept_and_found(&earlier, &project.measures(), &named);
    assert_eq!(found[..wanted.len()], wanted[..]);
    let widths: Vec<&Record> = found[wanted.len()..].iter().filter(|record| record.kind == "width").collect();
    assert_eq!(widths.len(), 3, "one width a slew");
    assert!(
        found[wanted.len()..].iter().all(|record| named(record) && record.source.contains("tables/session-1.log:"))
    );
    assert!(!project.partial().exists() && !project.lock().exists() && !project.folder().join("session.key").exists());
}

/// R3-4: the CI sample, --constraints FILE with --tables, keeps the clear arcs and every other
/// table of FILE beside its fresh delays, capacitances and named table.
#[test]
fn the_sample_session_keeps_every_table_of_its_constraints_file() {
    let project = Project::new("sample_keep", "[0.01, 0.4, 2.5]", &[]);
    let given_file = sample_text();
    let run = project.run(&["--tables", SAMPLE_TABLE, "--constraints", &given_file]);
    assert!(run.ok, "{}", run.stderr);
    let given = |record: &Record| {
        record.kind == "clear"
            || (matches!(record.kind.as_str(), "constraint" | "width")
                && table(record).as_deref() != Some(SAMPLE_TABLE))
    };
    let (wanted, found) =
        kept_and_found(&read_jsonl(&sample()).unwrap(), &project.measures(), &|record| !given(record));
    assert_eq!(found[..wanted.len()], wanted[..]);
    let fresh = &found[wanted.len()..];
    let count = |kind: &str| fresh.iter().filter(|record| record.kind == kind).count();
    println!("fresh: {} delays, {} capacitances, {} widths", count("delay"), count("capacitance"), count("width"));
    assert_eq!((count("delay"), count("capacitance"), count("width"), count("session")), (288, 12, 3, 1));
    let constraints = fresh.iter().filter(|record| record.kind == "constraint");
    assert!(constraints.clone().all(|record| table(record).as_deref() == Some(SAMPLE_TABLE)));
    assert_eq!(constraints.count(), 3, "one bisection line a width");
}

/// R3-4: the pass-device fault's session, --tables with --points unseen, replaces just the
/// chosen points and keeps every other record of measure.jsonl.
#[test]
fn a_points_unseen_session_keeps_every_other_point() {
    let project = Project::new("unseen_keep", "[0.01, 0.4, 2.5]", &[(UNSEEN_TABLE, "[0.01, 2.5]")]);
    let earlier = read_jsonl(&project.measures()).unwrap();
    let run = project.run(&["--tables", UNSEEN_TABLE, "--points", "unseen"]);
    assert!(run.ok, "{}", run.stderr);
    let chosen = |record: &Record| {
        matches!(record.kind.as_str(), "constraint" | "probe")
            && table(record).as_deref() == Some(UNSEEN_TABLE)
            && record.number("i").unwrap() < 2.0
            && record.number("j").unwrap() < 2.0
    };
    let (wanted, found) = kept_and_found(&earlier, &project.measures(), &chosen);
    assert_eq!(found[..wanted.len()], wanted[..]);
    let fresh = &found[wanted.len()..];
    assert!(fresh.iter().all(|record| chosen(record) && record.source.contains("points/session-1.log:")));
    let mut points: Vec<(f64, f64)> = fresh
        .iter()
        .filter(|record| record.kind == "constraint")
        .map(|record| (record.number("i").unwrap(), record.number("j").unwrap()))
        .collect();
    points.sort_by(|left, right| left.partial_cmp(right).unwrap());
    assert_eq!(points, [(0.0, 0.0), (0.0, 1.0), (1.0, 0.0), (1.0, 1.0)]);
}
