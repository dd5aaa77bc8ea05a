// Helpers of the integration tests

#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::Command;

use udlex::liberty::{Group, Item, numbers, read_file};

pub mod pushout;
pub mod runs;
pub mod second;

pub fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/edit").join(name)
}

pub fn read(path: &Path) -> Group {
    read_file(path).unwrap_or_else(|error| panic!("{error}"))
}

/// An empty folder of its own for each test.
pub fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("edit").join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

pub struct Run {
    pub ok: bool,
    pub stdout: String,
    pub stderr: String,
}

/// Runs udlex in the crate folder and prints what it said.
pub fn udlex(args: &[&str]) -> Run {
    let output = Command::new(env!("CARGO_BIN_EXE_udlex"))
        .args(args)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("udlex could not be started");
    let run = Run {
        ok: output.status.success(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
    };
    println!("udlex {}: {}{}", args.join(" "), run.stdout, run.stderr);
    run
}

pub fn text(path: &Path) -> String {
    path.to_str().unwrap().to_string()
}

/// Runs udlex and expects it to fail with a message that holds every part.
pub fn refused(args: &[&str], parts: &[&str]) {
    let run = udlex(args);
    assert!(!run.ok, "udlex {} was accepted", args.join(" "));
    for part in parts {
        assert!(run.stderr.contains(part), "message {:?} does not name {part:?}", run.stderr);
    }
}

/// Reads a library in OpenSTA, failing on any warning or error and on a cell count other
/// than the one expected. A missing `sta` fails too.
pub fn sta_reads(library: &Path, cells: usize) {
    let script = library.with_extension("sta.tcl");
    let body = format!("read_liberty {}\nputs \"udlex cells [llength [get_lib_cells */*]]\"\n", library.display());
    std::fs::write(&script, body).unwrap();
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .output()
        .expect("OpenSTA (sta) is not on PATH, so the written library cannot be checked");
    let said = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    println!("sta on {}: {said}", library.display());
    assert!(output.status.success(), "sta failed on {}", library.display());
    for line in said.lines() {
        assert!(!line.starts_with("Warning") && !line.starts_with("Error"), "sta on {}: {line}", library.display());
    }
    assert!(said.contains(&format!("udlex cells {cells}\n")), "sta did not list {cells} cells in {}", library.display());
}

pub fn cell<'a>(library: &'a Group, name: &str) -> &'a Group {
    library.group("cell", name).unwrap_or_else(|| panic!("no cell {name}"))
}

pub fn pin<'a>(cell: &'a Group, name: &str) -> &'a Group {
    cell.group("pin", name).unwrap_or_else(|| panic!("no pin {name}"))
}

pub fn timing<'a>(pin: &'a Group, timing_type: &str, related: &str) -> &'a Group {
    pin.groups_of("timing")
        .find(|timing| {
            let kind = timing.get("timing_type").map(|value| value.text()).unwrap_or("combinational");
            kind == timing_type && timing.get("related_pin").map(|value| value.text()) == Some(related)
        })
        .unwrap_or_else(|| panic!("no {timing_type} timing from {related}"))
}

pub fn table<'a>(group: &'a Group, kind: &str) -> &'a Group {
    group.groups().find(|table| table.kind == kind).unwrap_or_else(|| panic!("no {kind} table"))
}

pub fn values(table: &Group) -> Vec<Vec<f64>> {
    table.get_complex("values").unwrap().iter().map(|row| numbers(row).unwrap()).collect()
}

pub fn index(table: &Group, axis: usize) -> Vec<f64> {
    numbers(&table.get_complex(&format!("index_{axis}")).unwrap()[0]).unwrap()
}

pub fn number(group: &Group, name: &str) -> f64 {
    group.get(name).and_then(|value| value.as_f64()).unwrap_or_else(|| panic!("no number {name}"))
}

pub fn close(left: f64, right: f64) -> bool {
    (left - right).abs() <= 1e-9 + 1e-5 * left.abs().max(right.abs())
}

/// Walks two groups in step and checks that every number of `actual` is the number of
/// `expected` times the factor that `factor` gives for the enclosing group kind and the
/// statement name, and that every other statement is unchanged. Returns the count of
/// numbers checked.
pub fn compare(expected: &Group, actual: &Group, factor: &dyn Fn(&str, &str) -> f64) -> usize {
    let place = format!("{} ({})", expected.kind, expected.name().unwrap_or(""));
    assert_eq!(expected.kind, actual.kind, "{place}");
    assert_eq!(expected.items.len(), actual.items.len(), "{place}: statement count");
    let mut count = 0;
    for (left, right) in expected.items.iter().zip(&actual.items) {
        match (left, right) {
            (Item::Simple { name, value: left }, Item::Simple { name: other, value: right }) => {
                assert_eq!(name, other, "{place}");
                match (left.as_f64(), right.as_f64()) {
                    (Some(left), Some(right)) => {
                        let want = left * factor(&expected.kind, name);
                        assert!(close(want, right), "{place} {name}: {right} where {want} was expected");
                        count += 1;
                    }
                    _ => assert_eq!(left, right, "{place} {name}"),
                }
            }
            (Item::Complex { name, args: left }, Item::Complex { name: other, args: right }) => {
                assert_eq!(name, other, "{place}");
                assert_eq!(left.len(), right.len(), "{place} {name}");
                for (left, right) in left.iter().zip(right) {
                    match (numbers(left), numbers(right)) {
                        (Ok(left), Ok(right)) => {
                            assert_eq!(left.len(), right.len(), "{place} {name}");
                            for (left, right) in left.iter().zip(&right) {
                                let want = left * factor(&expected.kind, name);
                                assert!(close(want, *right), "{place} {name}: {right} where {want} was expected");
                                count += 1;
                            }
                        }
                        _ => assert_eq!(left, right, "{place} {name}"),
                    }
                }
            }
            (Item::Group(left), Item::Group(right)) => {
                assert_eq!(left.args, right.args, "{place}/{}", left.kind);
                count += compare(left, right, factor);
            }
            (left, right) => assert_eq!(left, right, "{place}"),
        }
    }
    count
}

/// Every number in a group, in file order, for checking that tables all differ.
pub fn all_numbers(group: &Group, out: &mut Vec<f64>) {
    for item in &group.items {
        match item {
            Item::Complex { name, args } if name == "values" => {
                for row in args {
                    out.extend(numbers(row).unwrap());
                }
            }
            Item::Group(inner) => all_numbers(inner, out),
            _ => {}
        }
    }
}

/// The entry of a table at grid slews given in ns, in seconds.
pub fn value(pin: &Group, timing_type: &str, kind: &str, data_ns: f64, clock_ns: f64) -> f64 {
    let timing = pin
        .groups_of("timing")
        .find(|timing| timing.get("timing_type").map(|value| value.text()) == Some(timing_type))
        .unwrap();
    let table = timing.groups().find(|table| table.kind == kind).unwrap();
    let position = |name: &str, slew: f64| {
        let index = numbers(&table.get_complex(name).unwrap()[0]).unwrap();
        index.iter().position(|value| (value - slew).abs() < 1e-9).expect("the slew must be on the grid")
    };
    let rows = table.get_complex("values").unwrap();
    numbers(&rows[position("index_1", data_ns)]).unwrap()[position("index_2", clock_ns)] * 1e-9
}

/// A timing table of the committed tt library of `cell`, read as OpenSTA reads it, with its
/// values and indices in seconds and farads.
pub fn written_table(cell_name: &str, pin_name: &str, timing_type: &str, related: &str, kind: &str) -> udlex::table::Table {
    let library = read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/tt").join(format!("{cell_name}.lib")));
    let group = table(timing(pin(cell(&library, cell_name), pin_name), timing_type, related), kind);
    let rows = values(group).into_iter().map(|row| row.into_iter().map(|value| value * 1e-9).collect()).collect();
    let slews = index(group, 1).into_iter().map(|value| value * 1e-9).collect();
    let loads = index(group, 2).into_iter().map(|value| value * 1e-12).collect();
    udlex::table::Table::new(slews, loads, rows).unwrap()
}
