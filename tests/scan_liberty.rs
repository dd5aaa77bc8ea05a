// Scan flip-flops written as Liberty and read by OpenSTA and Yosys

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use udlex::cell::Cell;
use udlex::char::fit;
use udlex::kit::corner;
use udlex::liberty::merge::merge;
use udlex::liberty::{Group, write_string};
use udlex::sim::plan::Grids;
use udlex::sim::records::{Record, parse_line};

const CELLS: [&str; 4] = ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbp_2", "sg13g2_sdfbbp_1"];

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Capacitance and clock-to-output records on a grid of one slew and one load. The values
/// are placeholders, since only the structure of the written cell is read here.
fn records(cell: &Cell) -> Vec<Record> {
    let mut lines = Vec::new();
    let states = 1 << (cell.inputs().count() - 1);
    for pin in cell.inputs() {
        for state in 0..states {
            lines.push(format!("udlex capacitance pin={} state=s{state} rise=2e-15 fall=2.1e-15", pin.name));
        }
    }
    for output in cell.outputs.keys() {
        for edge in ["rise", "fall"] {
            lines.push(format!(
                "udlex delay pin={output} related={} edge={edge} slew=1e-11 load=1e-15 delay=2e-10 transition=3e-11",
                cell.clock
            ));
        }
    }
    lines
        .iter()
        .enumerate()
        .map(|(number, line)| parse_line(line, &format!("records:{}", number + 1)).unwrap().unwrap())
        .collect()
}

/// The library of every flip-flop in cells/, with its constraint tables and pulse widths
/// listed as pending.
fn library(folder: &Path) -> PathBuf {
    let corner = corner("tt").unwrap();
    let mut libraries = Vec::new();
    for name in CELLS {
        let cell = Cell::named(root(), name).unwrap();
        let grids = Grids { delay_slews: vec![1e-11], delay_loads: vec![1e-15], ..Grids::for_cell(&cell) };
        let mut listed = cell.table_names();
        listed.extend(
            udlex::sim::plan::Plan::full(cell.clone(), corner.clone()).widths.iter().map(|width| width.name()),
        );
        let result = fit(&cell, &corner, 10.0, &grids, &records(&cell), &listed, "test").unwrap();
        for left in &result.left_out {
            println!("{name}: left out {} ({})", left.key, left.reason);
        }
        libraries.push((name.to_string(), result.library));
    }
    let library = merge(&libraries, "test").unwrap();
    let path = folder.join("scan.lib");
    std::fs::write(&path, write_string(&library)).unwrap();
    path
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("scan_liberty").join(name);
    std::fs::remove_dir_all(&folder).ok();
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn test_cell(library: &Group, name: &str) -> Group {
    let cell = library.group("cell", name).unwrap_or_else(|| panic!("no cell {name}"));
    cell.groups_of("test_cell").next().unwrap_or_else(|| panic!("{name} has no test_cell")).clone()
}

#[test]
fn the_scan_cells_carry_their_test_cell() {
    let folder = scratch("structure");
    let path = library(&folder);
    let library = common::read(&path);
    for name in ["sg13g2_sdfrbp_2", "sg13g2_sdfbbp_1"] {
        let cell = library.group("cell", name).unwrap();
        let ff = cell.groups_of("ff").next().unwrap();
        assert_eq!(ff.get("next_state").unwrap().text(), "(SCD&SCE)|(D&!SCE)");
        for (pin, kind) in [("D", "data"), ("SCD", "scan_in"), ("SCE", "scan_enable")] {
            assert_eq!(cell.group("pin", pin).unwrap().get("nextstate_type").unwrap().text(), kind);
        }
        let test = test_cell(&library, name);
        let ff = test.groups_of("ff").next().unwrap();
        assert_eq!(ff.get("next_state").unwrap().text(), "D");
        assert_eq!(ff.get("clear").unwrap().text(), "!RESET_B");
        assert_eq!(test.group("pin", "SCD").unwrap().get("signal_type").unwrap().text(), "test_scan_in");
    }
    let test = test_cell(&library, "sg13g2_sdfbbp_1");
    let ff = test.groups_of("ff").next().unwrap();
    assert_eq!(ff.get("preset").unwrap().text(), "!SET_B");
    assert_eq!(ff.get("clear_preset_var1").unwrap().text(), "H");
    for name in ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2"] {
        assert_eq!(library.group("cell", name).unwrap().groups_of("test_cell").count(), 0);
    }

    // udlex reads its own output back with every check
    let copy = folder.join("copy.lib");
    assert!(common::udlex(&["fmt", &common::text(&path), "-o", &common::text(&copy)]).ok);
}

/// What OpenSTA says on reading a library.
fn sta_said(library: &Path) -> String {
    let script = library.with_extension("tcl");
    std::fs::write(&script, format!("read_liberty {}\n", library.display())).unwrap();
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .output()
        .expect("OpenSTA (sta) is not on PATH, so the written library cannot be checked");
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

#[test]
fn opensta_reads_the_scan_cells_without_a_warning() {
    let folder = scratch("opensta");
    let path = library(&folder);
    common::sta_reads(&path, CELLS.len());

    // OpenSTA reads the test cell, so a bad value there draws a warning
    let text = std::fs::read_to_string(&path).unwrap();
    for (from, to) in [
        ("signal_type : test_scan_in;", "signal_type : test_scan_inn;"),
        ("clear_preset_var1 : H;", "clear_preset_var1 : Q;"),
    ] {
        assert!(text.contains(from), "{from}");
        let bad = folder.join("bad.lib");
        std::fs::write(&bad, text.replace(from, to)).unwrap();
        let said = sta_said(&bad);
        println!("{to}: {said}");
        assert!(said.contains("Warning"), "OpenSTA took {to} without a warning");
    }
}

#[test]
fn yosys_reads_the_scan_cells() {
    let folder = scratch("yosys");
    let path = library(&folder);
    let output = Command::new("yosys")
        .arg("-p")
        .arg(format!("read_liberty -lib {}; select -list =*", path.display()))
        .output()
        .expect("yosys is not on PATH, so the written library cannot be checked");
    let said = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    println!("{said}");
    assert!(output.status.success(), "yosys failed on {}", path.display());
    for line in said.lines() {
        assert!(!line.contains("Warning") && !line.contains("ERROR"), "yosys on {}: {line}", path.display());
    }

    // each cell has the ports of its own pins, none more from the test cell
    for name in CELLS {
        assert!(said.lines().any(|line| line == name), "yosys did not list {name}");
        let mut ports: Vec<&str> = said.lines().filter_map(|line| line.strip_prefix(&format!("{name}/"))).collect();
        ports.sort();
        let cell = Cell::named(root(), name).unwrap();
        let mut pins: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
        pins.sort();
        assert_eq!(ports, pins, "{name}");
    }
}
