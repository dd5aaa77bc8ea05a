// fmt and summary commands

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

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
