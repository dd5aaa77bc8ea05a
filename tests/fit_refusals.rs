// udlex fit on damaged copies of the sample measurements

mod common;

use std::path::{Path, PathBuf};

use common::{Run, text, udlex};
use udlex::cell::Cell;
use udlex::liberty::{Group, read_file};
use udlex::sim::plan::Grids;

const CELL: &str = "sg13g2_dfrbp_1";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The lines of the committed sample, whose first names its cell and corner.
fn sample() -> Vec<String> {
    let path = root().join("tests/cases/sample/sg13g2_dfrbp_1.tt.jsonl");
    std::fs::read_to_string(path).unwrap().lines().map(str::to_string).collect()
}

fn line(kind: &str, fields: &str, source: &str) -> String {
    format!("{{\"kind\":\"{kind}\",\"fields\":{{{fields}}},\"source\":\"{source}\"}}")
}

/// Delays on the cell's own grid and capacitances of every input, which the sample leaves to
/// the session. The values are placeholders, since only the tables of the sample itself are
/// compared with the committed library.
fn measured() -> Vec<String> {
    let cell = Cell::named(root(), CELL).unwrap();
    let grids = Grids::for_cell(&cell);
    let mut lines = Vec::new();
    for pin in cell.inputs() {
        for state in 0..4 {
            let fields = format!("\"pin\":\"{}\",\"state\":\"s{state}\",\"rise\":2e-15,\"fall\":2.1e-15", pin.name);
            lines.push(line("capacitance", &fields, &format!("hand.log:{}", lines.len() + 1)));
        }
    }
    for output in cell.outputs.keys() {
        for edge in ["rise", "fall"] {
            for slew in &grids.delay_slews {
                for load in &grids.delay_loads {
                    let fields = format!(
                        "\"pin\":\"{output}\",\"related\":\"CLK\",\"edge\":\"{edge}\",\"slew\":{slew:e},\"load\":{load:e},\
                         \"delay\":2e-10,\"transition\":3e-11"
                    );
                    lines.push(line("delay", &fields, &format!("hand.log:{}", lines.len() + 1)));
                }
            }
        }
    }
    lines
}

/// The sample and the hand-made records, as one measure.jsonl.
fn complete() -> Vec<String> {
    let mut lines = sample();
    lines.extend(measured());
    lines
}

/// A folder of its own with a runs folder, an output folder and an empty pending list.
fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("fit_refusals").join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("pending"), "").unwrap();
    folder
}

/// Writes `lines` as the measurements of `cell` at `corner` and fits them as that cell.
fn fit_as(name: &str, lines: &[String], cell: &str, corner: &str) -> (Run, PathBuf) {
    let folder = folder(name);
    let runs = folder.join("runs");
    let measures = runs.join(corner).join(cell);
    std::fs::create_dir_all(&measures).unwrap();
    let mut body = lines.join("\n");
    if !lines.is_empty() {
        body.push('\n');
    }
    std::fs::write(measures.join("measure.jsonl"), body).unwrap();
    let out = folder.join("char");
    let run = udlex(&[
        "fit",
        "--cell",
        cell,
        "--corner",
        corner,
        "--runs",
        &text(&runs),
        "--out",
        &text(&out),
        "--pending",
        &text(&folder.join("pending")),
    ]);
    (run, out.join(corner).join(format!("{cell}.lib")))
}

fn fit(name: &str, lines: &[String]) -> (Run, PathBuf) {
    fit_as(name, lines, CELL, "tt")
}

/// Expects the fit to stop with a message that holds every part, and to write nothing.
fn refused(name: &str, lines: &[String], parts: &[&str]) {
    let (run, written) = fit(name, lines);
    expect_refused(name, &run, &written, parts);
}

fn expect_refused(name: &str, run: &Run, written: &Path, parts: &[&str]) {
    assert!(!run.ok, "{name}: the fit was accepted");
    assert!(!run.stderr.contains("panicked"), "{name}: {}", run.stderr);
    for part in parts {
        assert!(run.stderr.contains(part), "{name}: {:?} does not name {part:?}", run.stderr);
    }
    assert!(!written.exists(), "{name}: {} was written", written.display());
    println!("{name}: refused");
}

/// The sample with one field of line `index` set to `value`, and that line's source.
fn changed(index: usize, key: &str, value: &str) -> (Vec<String>, String) {
    let mut lines = complete();
    let mut record: serde_json::Value = serde_json::from_str(&lines[index]).unwrap();
    record["fields"][key] = serde_json::from_str(value).unwrap();
    lines[index] = record.to_string();
    (lines, record["source"].as_str().unwrap().to_string())
}

/// One line with one field set to `value`, given as JSON, and its source set to `source`.
fn edited(line: &str, key: &str, value: &str, source: &str) -> String {
    let mut record: serde_json::Value = serde_json::from_str(line).unwrap();
    record["fields"][key] = serde_json::from_str(value).unwrap();
    record["source"] = serde_json::Value::from(source);
    record.to_string()
}

/// The index of the first line of `kind` whose text holds `part`.
fn find(lines: &[String], kind: &str, part: &str) -> usize {
    let kind = format!("\"kind\":\"{kind}\"");
    lines.iter().position(|line| line.contains(&kind) && line.contains(part)).expect(part)
}

/// The timing groups of one pin, but for the CLK arcs that the sample leaves to the session.
fn timings(library: &Group, pin: &str) -> Vec<Group> {
    let cell = library.group("cell", CELL).unwrap();
    let pin = cell.group("pin", pin).unwrap_or_else(|| panic!("no pin {pin}"));
    pin.groups_of("timing")
        .filter(|timing| timing.get("timing_type").unwrap().text() != "rising_edge")
        .cloned()
        .collect()
}

#[test]
fn the_unchanged_sample_fits_as_committed() {
    let (run, written) = fit("unchanged", &complete());
    assert!(run.ok, "{}", run.stderr);
    let fresh = read_file(&written).unwrap();
    let committed = read_file(&root().join("lib/tt/sg13g2_dfrbp_1.lib")).unwrap();

    // every table the sample holds is written as committed
    for pin in ["CLK", "D", "RESET_B", "Q", "Q_N"] {
        let (ours, theirs) = (timings(&fresh, pin), timings(&committed, pin));
        println!("{pin}: {} timing groups from the sample", ours.len());
        assert!(!ours.is_empty(), "{pin} has no timing group");
        assert_eq!(ours, theirs, "the timing groups of {pin} differ from the committed library");
    }
}

#[test]
fn negative_values_are_refused_with_their_line() {
    let lines = complete();

    // a transition of -20 ps and a delay of -170 ps of a CLK arc
    let at = find(&lines, "delay", "hand.log");
    let (damaged, source) = changed(at, "transition", "-2e-11");
    refused("negative transition", &damaged, &[&source, "transition=-2e-11 s", "positive"]);
    let (damaged, source) = changed(at, "delay", "-1.7e-10");
    refused("negative delay", &damaged, &[&source, "delay=-1.7e-10 s", "positive"]);

    // a delay of -170 ps of a RESET_B arc from the sample
    let at = find(&lines, "clear", "\"related\":\"RESET_B\"");
    let (damaged, source) = changed(at, "delay", "-1.7e-10");
    refused("negative clear delay", &damaged, &[&source, "delay=-1.7e-10 s"]);

    // a capacitance of -3 fF
    let at = find(&lines, "capacitance", "\"pin\":\"D\"");
    let (damaged, source) = changed(at, "fall", "-3e-15");
    refused("negative capacitance", &damaged, &[&source, "fall=-3e-15 F", "positive capacitance below 1 pF"]);
}

#[test]
fn values_no_search_or_run_can_reach_are_refused() {
    let lines = complete();
    let at = find(&lines, "constraint", "setup_rising:D:fall");
    for value in ["1", "1e10", "1e30", "1e300", "-1e20"] {
        let (damaged, source) = changed(at, "value", value);
        refused(&format!("setup of {value} s"), &damaged, &[&source, "value=", "from -900 to 1000 ps"]);
    }
    let at = find(&lines, "width", "min_pulse_width:CLK:high");
    let (damaged, source) = changed(at, "value", "1e300");
    refused("width of 1e300 s", &damaged, &[&source, "value=1e300 s", "at most 1000 ps"]);

    let at = find(&lines, "delay", "hand.log");
    for value in ["1e30", "1e300"] {
        let (damaged, source) = changed(at, "delay", value);
        refused(&format!("delay of {value} s"), &damaged, &[&source, "delay=", "that its run allows"]);
    }
    let at = find(&lines, "capacitance", "hand.log");
    let (damaged, source) = changed(at, "rise", "1e300");
    refused("capacitance of 1e300 F", &damaged, &[&source, "rise=1e300 F"]);

    // just inside the reach of a search the value is taken, just past it refused
    let (inside, _) = changed(at_setup(&lines), "value", "9.99999e-10");
    let (run, written) = fit("setup just inside", &inside);
    assert!(run.ok && written.exists(), "{}", run.stderr);
    let (past, source) = changed(at_setup(&lines), "value", "1.000001e-9");
    refused("setup just past", &past, &[&source, "value=1.000001e-9 s"]);
    let (inside, _) = changed(at_setup(&lines), "value", "-8.99999e-10");
    assert!(fit("setup just above the lower end", &inside).0.ok);
    let (past, source) = changed(at_setup(&lines), "value", "-9.00001e-10");
    refused("setup just below the lower end", &past, &[&source, "value=-9.00001e-10 s"]);
}

fn at_setup(lines: &[String]) -> usize {
    find(lines, "constraint", "setup_rising:D:fall")
}

#[test]
fn records_of_another_cell_or_grid_are_refused_with_their_line() {
    let lines = complete();
    let mixed = |name: &str, added: String, parts: &[&str]| {
        let mut damaged = lines.clone();
        damaged.insert(500, added);
        refused(name, &damaged, parts);
    };

    // a capacitance of pin SCD
    let at = find(&lines, "capacitance", "\"pin\":\"D\"");
    mixed("pin SCD", edited(&lines[at], "pin", "\"SCD\"", "mixed.log:9"), &["mixed.log:9", "no pin SCD"]);

    // an arc of SET_B
    let at = find(&lines, "clear", "\"related\":\"RESET_B\"");
    mixed("SET_B arc", edited(&lines[at], "related", "\"SET_B\"", "mixed.log:1"), &["mixed.log:1", "no pin SET_B"]);

    // a point of setup_rising:SCD:rise
    let at = find(&lines, "constraint", "setup_rising:D:rise");
    mixed(
        "SCD table",
        edited(&lines[at], "table", "\"setup_rising:SCD:rise\"", "mixed.log:2"),
        &["mixed.log:2", "has no table setup_rising:SCD:rise"],
    );

    // a delay at a slew and at a load off the grid
    let at = find(&lines, "delay", "hand.log");
    mixed(
        "off-grid slew",
        edited(&lines[at], "slew", "1.5e-11", "mixed.log:3"),
        &["mixed.log:3", "slew 1.5e-11 s is not on the delay grid"],
    );
    mixed(
        "off-grid load",
        edited(&lines[at], "load", "1e-16", "mixed.log:4"),
        &["mixed.log:4", "load 1e-16 F is not on the delay grid"],
    );

    // a kind that no session writes
    mixed("unknown kind", line("note", "\"text\":\"x\"", "mixed.log:5"), &["mixed.log:5", "unknown kind note"]);
}

#[test]
fn the_measurements_of_another_cell_or_corner_are_refused() {
    let lines = complete();

    // the whole file of sg13g2_dfrbp_1 fitted as sg13g2_dfrbpq_2, and at ss
    let (run, written) = fit_as("other cell", &lines, "sg13g2_dfrbpq_2", "tt");
    expect_refused(
        "other cell",
        &run,
        &written,
        &["measure.jsonl:1", "of sg13g2_dfrbp_1 at tt, not of sg13g2_dfrbpq_2 at tt"],
    );
    let (run, written) = fit_as("other corner", &lines, CELL, "ss");
    expect_refused(
        "other corner",
        &run,
        &written,
        &["measure.jsonl:1", "of sg13g2_dfrbp_1 at tt, not of sg13g2_dfrbp_1 at ss"],
    );

    // a file that names no session, or a run record of another cell among the records
    let mut unnamed = lines.clone();
    unnamed.remove(0);
    refused("no session", &unnamed, &["measure.jsonl names no cell and corner", "run record"]);
    let mut fixture = lines.clone();
    fixture[0] = line("generated", "\"command\":\"make fixture\"", "Makefile");
    refused("old fixture", &fixture, &["measure.jsonl:1", "must name the cell and corner", "no cell"]);
    let mut mixed = lines.clone();
    mixed.insert(700, line("run", "\"cell\":\"sg13g2_dfrbpq_2\",\"corner\":\"tt\"", "session.log:1"));
    refused("second session", &mixed, &["measure.jsonl:701", "of sg13g2_dfrbpq_2 at tt, not of sg13g2_dfrbp_1 at tt"]);

    // a run record of the session itself is taken like the fixture's own
    let mut own = lines.clone();
    own[0] = line("run", "\"cell\":\"sg13g2_dfrbp_1\",\"corner\":\"tt\"", "session.log:1");
    assert!(fit("own session", &own).0.ok);
}

#[test]
fn an_empty_file_is_named_as_such() {
    let (run, written) = fit("empty", &[]);
    expect_refused("empty", &run, &written, &["measure.jsonl is empty"]);
    assert!(run.stderr.contains(&text(&Path::new("runs").join("tt").join(CELL))), "{}", run.stderr);
    let (run, written) = fit("blank line", &[String::new()]);
    expect_refused("blank line", &run, &written, &["measure.jsonl:1: not a measurement record"]);
}
