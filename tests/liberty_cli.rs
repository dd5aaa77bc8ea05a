// fmt, summary and the help of every command

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use udlex::kit::CORNERS;
use udlex::liberty::{read_file, write_string};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
}

fn udlex(args: &[&Path]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_udlex")).args(args).output().unwrap();
    println!("stdout:\n{}", String::from_utf8_lossy(&output.stdout));
    println!("stderr:\n{}", String::from_utf8_lossy(&output.stderr));
    output
}

fn refused(output: &Output) -> String {
    let message = String::from_utf8_lossy(&output.stderr).into_owned();
    assert_eq!(output.status.code(), Some(1), "{message}");
    assert!(!message.contains("panicked"), "{message}");
    message
}

#[test]
fn fmt_writes_what_the_writer_writes() {
    let output_path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("fmt/pg_pin.lib");
    let _ = std::fs::remove_file(&output_path);
    let output = udlex(&[Path::new("fmt"), &case("pg_pin.lib"), Path::new("-o"), &output_path]);
    assert!(output.status.success());

    let written = std::fs::read_to_string(&output_path).unwrap();
    assert_eq!(written, write_string(&read_file(&case("pg_pin.lib")).unwrap()));
    assert_eq!(read_file(&output_path).unwrap(), read_file(&case("pg_pin.lib")).unwrap());
}

#[test]
fn summary_gives_units_in_si() {
    let nanosecond = udlex(&[Path::new("summary"), &case("units_ns_pw.lib")]);
    let picosecond = udlex(&[Path::new("summary"), &case("units_ps_nw.lib")]);
    assert!(nanosecond.status.success() && picosecond.status.success());

    let nanosecond = String::from_utf8(nanosecond.stdout).unwrap();
    let picosecond = String::from_utf8(picosecond.stdout).unwrap();
    assert!(nanosecond.contains("cells: 1\n  inv_demo\n"), "{nanosecond}");
    assert!(nanosecond.contains("  time           1ns      1e-9 s\n"), "{nanosecond}");
    assert!(picosecond.contains("  time           1ps      1e-12 s\n"), "{picosecond}");
    assert!(nanosecond.contains("  leakage power  1pW      1e-12 W\n"), "{nanosecond}");
    assert!(picosecond.contains("  leakage power  1nW      1e-9 W\n"), "{picosecond}");
    for text in [&nanosecond, &picosecond] {
        assert!(text.contains("  slew upper     rise 80 fall 80\n"), "{text}");
        assert!(text.contains("slew_derate_from_library: 1\n"), "{text}");
    }
}

#[test]
fn garbled_files_are_refused_with_a_position() {
    let output_path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("fmt/refused.lib");
    let expected = [
        ("garbled/bad_number.lib", "bad_number.lib:14:21: expected a number in `values`"),
        ("garbled/stray_brace.lib", "stray_brace.lib:7:3:"),
        ("garbled/empty.lib", "empty.lib:1:1: expected a `library` group"),
        ("no_such_file.lib", "no_such_file.lib: expected a readable file"),
    ];
    for (name, start) in expected {
        let path = case(name);
        let _ = std::fs::remove_file(&output_path);
        let formatted = udlex(&[Path::new("fmt"), &path, Path::new("-o"), &output_path]);
        let summarised = udlex(&[Path::new("summary"), &path]);
        for (command, output) in [("fmt", formatted), ("summary", summarised)] {
            let message = refused(&output);
            assert!(message.starts_with(&format!("udlex: {start}")), "{command} {name}: {message}");
        }
        assert!(!output_path.exists(), "fmt wrote a refused file");
    }
}

/// Runs udlex with text arguments and expects it to succeed.
fn said(args: &[&str]) -> String {
    let output = Command::new(env!("CARGO_BIN_EXE_udlex")).args(args).output().unwrap();
    assert!(output.status.success(), "udlex {} failed: {}", args.join(" "), String::from_utf8_lossy(&output.stderr));
    String::from_utf8(output.stdout).unwrap()
}

/// The entries of one section of a help text, each split into its name and description.
fn section<'a>(help: &'a str, title: &str) -> Vec<(&'a str, &'a str)> {
    help.lines()
        .skip_while(|line| *line != title)
        .skip(1)
        .take_while(|line| !line.is_empty())
        .map(|line| line.trim_start().split_once("  ").map_or((line.trim(), ""), |(name, text)| (name, text.trim())))
        .collect()
}

#[test]
fn help_describes_every_argument() {
    let top = said(&["--help"]);
    let commands: Vec<&str> = section(&top, "Commands:").iter().map(|(name, _)| *name).collect();
    assert_eq!(
        commands,
        ["sim", "fit", "verify", "study", "pending", "fmt", "summary", "merge", "subset", "split", "scale", "replace", "help"]
    );
    let study = said(&["study", "--help"]);
    let studies: Vec<&str> = section(&study, "Commands:").iter().map(|(name, _)| *name).collect();
    assert_eq!(studies, ["tolerances", "grid", "help"]);
    let corners: Vec<String> =
        CORNERS.iter().map(|corner| format!("{} ({} V, {} C)", corner.name, corner.vdd, corner.temp)).collect();
    let mut named: Vec<Vec<&str>> = commands[..commands.len() - 1].iter().map(|command| vec![*command]).collect();
    named.extend(studies[..studies.len() - 1].iter().map(|study| vec!["study", *study]));
    for words in &named {
        let command = &words.join(" ");
        let mut args = words.clone();
        args.push("--help");
        let help = said(&args);
        let mut arguments = section(&help, "Arguments:");
        arguments.extend(section(&help, "Options:"));
        println!("udlex {command}: {} arguments", arguments.len());
        for (name, description) in &arguments {
            assert!(!description.is_empty(), "udlex {command} {name} has no description");
        }

        // List the corners wherever a corner is taken
        for (name, description) in arguments.iter().filter(|(name, _)| name.starts_with("--corner")) {
            for corner in &corners {
                assert!(description.contains(corner.as_str()), "udlex {command} {name} does not list {corner}");
            }
        }

        // Name every written library with -o
        if ["fit", "fmt", "merge", "subset", "split", "scale", "replace"].contains(&command.as_str()) {
            assert!(arguments.iter().any(|(name, _)| name.starts_with("-o, --output <")), "udlex {command} has no -o");
        }
    }

    // Show defaults, units, required arguments and the old name of split's -o
    let sim = said(&["sim", "--help"]);
    assert!(sim.contains("in reference clock-to-output delays after the clock edge [default: 1]"), "{sim}");
    assert!(sim.contains("Folder of the simulation runs [default: build/runs]"), "{sim}");
    assert!(said(&["subset", "--help"]).contains("Usage: udlex subset --cells <CELLS> --output <OUTPUT> <INPUT>"));
    assert!(said(&["split", "--help"]).contains("[alias: --out]"));
    let scale = said(&["scale", "--help"]);
    assert!(scale.contains("a positive number without unit"), "{scale}");
    assert!(scale.contains("normalized_driver_waveform tables") && scale.contains("dc_current tables"), "{scale}");
}

#[test]
fn subset_without_cells_is_a_usage_error() {
    let output_path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("fmt/unused.lib");
    let _ = std::fs::remove_file(&output_path);
    let output = udlex(&[Path::new("subset"), &case("units_ns_pw.lib"), Path::new("-o"), &output_path]);
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "{message}");
    assert!(message.contains("the following required arguments were not provided") && message.contains("--cells"));
    assert!(!output_path.exists());
}

#[test]
fn version_names_the_package() {
    assert_eq!(said(&["--version"]), format!("udlex {}\n", env!("CARGO_PKG_VERSION")));
    assert_eq!(said(&["-V"]), format!("udlex {}\n", env!("CARGO_PKG_VERSION")));
}
