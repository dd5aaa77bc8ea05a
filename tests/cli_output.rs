// Output paths, pipes and split folders

mod common;

use common::{case, scratch, text};
use std::fs;
use std::io::Read;
use std::os::unix::fs::{FileTypeExt, symlink};
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};
use std::time::{Duration, Instant};
use udlex::liberty::{Group, parse_str, read_file, write_string};

/// Longest time a run may take before it counts as blocked.
const PATIENCE: Duration = Duration::from_secs(60);

fn udlex(args: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_udlex"));
    command.args(args).current_dir(env!("CARGO_MANIFEST_DIR"));
    command
}

/// Runs a command to its end and prints what it said.
fn run(mut command: Command) -> Output {
    let output = command.output().expect("udlex could not be started");
    println!("status {:?}", output.status.code());
    println!("stdout: {}", String::from_utf8_lossy(&output.stdout));
    println!("stderr: {}", String::from_utf8_lossy(&output.stderr));
    output
}

/// Runs udlex with its stderr in a file and no stdout, and kills it when it takes longer
/// than `PATIENCE`, so a run blocked on a FIFO fails instead of hanging the test.
fn run_patiently(args: &[&str], folder: &Path) -> (Option<i32>, String) {
    let log = folder.join("stderr.log");
    let mut child = udlex(args)
        .stdout(Stdio::null())
        .stderr(fs::File::create(&log).unwrap())
        .spawn()
        .expect("udlex could not be started");
    let start = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().unwrap() {
            break status;
        }
        if start.elapsed() > PATIENCE {
            child.kill().unwrap();
            panic!("udlex {} was still running after {PATIENCE:?}", args.join(" "));
        }
        std::thread::sleep(Duration::from_millis(20));
    };
    let said = fs::read_to_string(&log).unwrap();
    fs::remove_file(&log).unwrap();
    println!("udlex {}: status {:?}, {said}", args.join(" "), status.code());
    (status.code(), said)
}

/// The library that `udlex fmt` writes for a case.
fn formatted(path: &Path) -> String {
    write_string(&read_file(path).unwrap())
}

fn entries(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> =
        fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    names
}

fn refused(output: &Output) -> String {
    let message = String::from_utf8_lossy(&output.stderr).into_owned();
    assert_eq!(output.status.code(), Some(1), "{message}");
    assert!(!message.contains("panicked"), "{message}");
    message
}

fn cells(library: &Group) -> Vec<String> {
    library.groups_of("cell").map(|cell| cell.name().unwrap().to_string()).collect()
}

#[test]
fn a_link_is_followed_and_kept() {
    let folder = scratch("output_link");
    let input = text(&case("flops_ns.lib"));
    fs::create_dir(folder.join("real")).unwrap();
    fs::write(folder.join("real/kept.lib"), "earlier").unwrap();
    symlink("real/kept.lib", folder.join("link.lib")).unwrap();

    // Replace the file the link names, and keep the link
    assert!(run(udlex(&["fmt", &input, "-o", &text(&folder.join("link.lib"))])).status.success());
    assert_eq!(fs::read_link(folder.join("link.lib")).unwrap(), Path::new("real/kept.lib"));
    assert_eq!(fs::read_to_string(folder.join("real/kept.lib")).unwrap(), formatted(&case("flops_ns.lib")));
    assert_eq!(entries(&folder), ["link.lib", "real"]);
    assert_eq!(entries(&folder.join("real")), ["kept.lib"]);

    // Create the file that a dangling link names
    symlink("real/new.lib", folder.join("dangling.lib")).unwrap();
    assert!(
        run(udlex(&["subset", "--cells", "demo_inv", &input, "-o", &text(&folder.join("dangling.lib"))]))
            .status
            .success()
    );
    assert!(fs::symlink_metadata(folder.join("dangling.lib")).unwrap().file_type().is_symlink());
    assert_eq!(cells(&read_file(&folder.join("real/new.lib")).unwrap()), ["demo_inv"]);
    assert_eq!(entries(&folder.join("real")), ["kept.lib", "new.lib"]);
}

#[test]
fn a_fifo_is_written_in_place_and_kept() {
    let folder = scratch("output_fifo");
    let fifo = folder.join("pipe.lib");
    let made = Command::new("mkfifo").arg(&fifo).status().expect("mkfifo could not be started");
    assert!(made.success(), "mkfifo failed");

    // Refuse a garbled input before the FIFO is opened
    let garbled = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/garbled/bad_number.lib");
    let (status, said) = run_patiently(&["fmt", &text(&garbled), "-o", &text(&fifo)], &folder);
    assert_eq!(status, Some(1), "{said}");
    assert!(fs::symlink_metadata(&fifo).unwrap().file_type().is_fifo(), "the FIFO is gone");

    // Read the library from the FIFO while udlex writes it
    let reader = {
        let fifo = fifo.clone();
        std::thread::spawn(move || {
            let mut received = String::new();
            fs::File::open(&fifo).unwrap().read_to_string(&mut received).unwrap();
            received
        })
    };
    let (status, said) = run_patiently(&["fmt", &text(&case("flops_ns.lib")), "-o", &text(&fifo)], &folder);
    assert_eq!(status, Some(0), "{said}");
    assert!(fs::symlink_metadata(&fifo).unwrap().file_type().is_fifo(), "the FIFO was replaced");
    let start = Instant::now();
    while !reader.is_finished() {
        assert!(start.elapsed() < PATIENCE, "udlex never wrote into the FIFO");
        std::thread::sleep(Duration::from_millis(20));
    }
    let received = reader.join().unwrap();
    println!("read {} bytes from the FIFO", received.len());
    assert_eq!(received, formatted(&case("flops_ns.lib")));
    assert_eq!(entries(&folder), ["pipe.lib"]);
}

#[test]
fn a_failed_command_leaves_its_target_as_it_was() {
    let folder = scratch("output_failed");
    let target = folder.join("out.lib");
    let earlier = "library (earlier) {\n}\n";
    fs::write(&target, earlier).unwrap();
    let written = fs::metadata(&target).unwrap().modified().unwrap();
    let input = text(&case("flops_ns.lib"));
    let garbled = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/garbled/bad_number.lib");
    let absent = text(&folder.join("absent.lib"));
    let out = text(&target);

    let commands: [&[&str]; 6] = [
        &["fmt", &text(&garbled), "-o", &out],
        &["subset", "--cells", "demo_nand", &input, "-o", &out],
        &["scale", "--ratio", "0", &input, "-o", &out],
        &["merge", &input, &absent, "-o", &out],
        &["merge", "--corner", "tt", &text(&folder), "-o", &out],
        &[
            "replace",
            "--cell",
            "demo_inv",
            "--group",
            "pin(Z)",
            "--from",
            &text(&case("inv_ps.lib")),
            &input,
            "-o",
            &out,
        ],
    ];
    for args in commands {
        refused(&run(udlex(args)));

        // Keep the bytes and the time, so make still sees the output as older than its inputs
        assert_eq!(fs::read_to_string(&target).unwrap(), earlier, "udlex {} changed its target", args[0]);
        assert_eq!(fs::metadata(&target).unwrap().modified().unwrap(), written, "udlex {} touched its target", args[0]);
        assert_eq!(entries(&folder), ["out.lib"], "udlex {} left a file behind", args[0]);
    }

    // Leave a link and the file it names
    symlink("out.lib", folder.join("link.lib")).unwrap();
    refused(&run(udlex(&["fmt", &text(&garbled), "-o", &text(&folder.join("link.lib"))])));
    assert_eq!(fs::read_link(folder.join("link.lib")).unwrap(), Path::new("out.lib"));
    assert_eq!(fs::read_to_string(&target).unwrap(), earlier);
    assert_eq!(entries(&folder), ["link.lib", "out.lib"]);
}

#[test]
fn a_dash_writes_the_library_to_stdout() {
    let folder = scratch("output_dash");
    let input = text(&case("flops_ns.lib"));

    let mut command = udlex(&["fmt", &input, "-o", "-"]);
    command.current_dir(&folder);
    let output = run(command);
    assert!(output.status.success());
    assert_eq!(String::from_utf8(output.stdout).unwrap(), formatted(&case("flops_ns.lib")));
    assert!(String::from_utf8_lossy(&output.stderr).contains("into stdout"));

    let mut command = udlex(&["subset", "--cells", "demo_inv", &input, "-o", "-"]);
    command.current_dir(&folder);
    let output = run(command);
    assert!(output.status.success());
    let kept = parse_str(&String::from_utf8(output.stdout).unwrap(), "stdout").unwrap();
    assert_eq!(cells(&kept), ["demo_inv"]);
    assert!(entries(&folder).is_empty(), "a file named - was written");

    // Keep stdout for data when the library goes to a file
    let output = run(udlex(&["scale", "--ratio", "2", &input, "-o", &text(&folder.join("scaled.lib"))]));
    assert!(output.status.success());
    assert!(output.stdout.is_empty());
    assert!(String::from_utf8_lossy(&output.stderr).contains("scaled.lib with 2 cells"));
}

#[test]
fn a_closed_pipe_stops_udlex_quietly_with_status_141() {
    let input = text(&case("flops_ns.lib"));
    for args in [vec!["summary", input.as_str()], vec!["fmt", &input, "-o", "-"]] {
        // Close the reading end before udlex starts, so its first write meets no reader
        let (reader, writer) = std::io::pipe().unwrap();
        drop(reader);
        let mut command = udlex(&args);
        command.stdout(writer);
        let output = run(command);
        assert_eq!(output.status.code(), Some(141), "udlex {}", args[0]);
        assert!(output.stderr.is_empty(), "udlex {} said something", args[0]);
    }
}

#[test]
fn a_full_stdout_fails_with_status_1() {
    let input = text(&case("flops_ns.lib"));
    for args in [vec!["summary", input.as_str()], vec!["fmt", &input, "-o", "-"]] {
        let full =
            fs::OpenOptions::new().write(true).open("/dev/full").expect("/dev/full cannot be opened for writing");
        let mut command = udlex(&args);
        command.stdout(full);
        let message = refused(&run(command));
        assert!(message.starts_with("udlex: writing stdout: No space left on device"), "{message}");
        assert_eq!(message.lines().count(), 1, "{message}");
    }
}

#[test]
fn split_names_the_files_of_other_cells() {
    let folder = scratch("split_foreign");
    let parts = folder.join("parts");
    fs::create_dir_all(parts.join("archive")).unwrap();
    for (name, contents) in [("notes.txt", "notes"), ("demo_old.lib", "old"), ("demo_inv.lib", "earlier")] {
        fs::write(parts.join(name), contents).unwrap();
    }

    let output = run(udlex(&["split", &text(&case("flops_ns.lib")), "-o", &text(&parts)]));
    assert!(output.status.success());
    let said = String::from_utf8_lossy(&output.stderr);
    let warnings: Vec<&str> = said.lines().filter(|line| line.contains("warning")).collect();
    assert_eq!(warnings.len(), 1, "{said}");
    assert!(warnings[0].ends_with("left as they are: demo_old.lib, notes.txt"), "{}", warnings[0]);

    // Replace the files of this library's cells and leave the rest
    assert_eq!(entries(&parts), ["archive", "demo_dff.lib", "demo_inv.lib", "demo_old.lib", "notes.txt"]);
    assert_eq!(cells(&read_file(&parts.join("demo_inv.lib")).unwrap()), ["demo_inv"]);
    assert_eq!(fs::read_to_string(parts.join("notes.txt")).unwrap(), "notes");
    assert_eq!(fs::read_to_string(parts.join("demo_old.lib")).unwrap(), "old");

    // Warn of nothing when the folder holds only cell files
    let output = run(udlex(&["split", &text(&case("flops_ns.lib")), "--out", &text(&parts.join("archive"))]));
    assert!(output.status.success());
    assert!(!String::from_utf8_lossy(&output.stderr).contains("warning"));
    assert!(output.stdout.is_empty());
}

/// A copy of flops_ns.lib whose inverter has a name of `length` characters.
fn long_named(folder: &Path, length: usize) -> (PathBuf, String) {
    let name = format!("inv_{}", "x".repeat(length - 4));
    let original = fs::read_to_string(case("flops_ns.lib")).unwrap();
    let path = folder.join(format!("long_{length}.lib"));
    fs::write(&path, original.replace("cell (demo_inv)", &format!("cell ({name})"))).unwrap();
    (path, name)
}

#[test]
fn split_refuses_a_cell_name_too_long_for_a_file_before_writing() {
    let folder = scratch("split_long");

    // Refuse names just past the 255 bytes of a file name, and far past
    for length in [252, 300] {
        let (input, name) = long_named(&folder, length);
        let parts = folder.join(format!("parts_{length}"));
        fs::create_dir(&parts).unwrap();
        fs::write(parts.join("demo_dff.lib"), "earlier").unwrap();
        let message = refused(&run(udlex(&["split", &text(&input), "-o", &text(&parts)])));
        assert!(
            message.contains(&name) && message.contains(&format!("{} bytes (at most 255)", length + 4)),
            "{message}"
        );
        assert_eq!(entries(&parts), ["demo_dff.lib"]);
        assert_eq!(fs::read_to_string(parts.join("demo_dff.lib")).unwrap(), "earlier");
    }

    // Write a name of exactly 255 bytes
    let (input, name) = long_named(&folder, 251);
    let parts = folder.join("parts_251");
    assert!(run(udlex(&["split", &text(&input), "-o", &text(&parts)])).status.success());
    assert_eq!(entries(&parts), ["demo_dff.lib".to_string(), format!("{name}.lib")]);
}

#[test]
fn split_writes_nothing_when_one_file_cannot_be_written() {
    let folder = scratch("split_blocked");
    let parts = folder.join("parts");

    // Block the second cell's file with a folder of its name
    fs::create_dir_all(parts.join("demo_inv.lib")).unwrap();
    let message = refused(&run(udlex(&["split", &text(&case("flops_ns.lib")), "-o", &text(&parts)])));
    assert!(message.contains("demo_inv.lib is a folder"), "{message}");
    assert_eq!(entries(&parts), ["demo_inv.lib"], "a failed split wrote files");

    // Refuse stdout, which cannot hold one file a cell
    let message = refused(&run(udlex(&["split", &text(&case("flops_ns.lib")), "-o", "-"])));
    assert!(message.contains("cannot write to stdout"), "{message}");
}
