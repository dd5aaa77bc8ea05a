// Merge of libraries and of corner folders

mod common;

use common::*;
use std::path::Path;
use udlex::liberty::{Group, Item, read_file};

/// Factors from latch_ps.lib (ps, fF, nW, mV) to flops_ns.lib (ns, pF, pW, V).
fn ps_to_ns(kind: &str, name: &str) -> f64 {
    match (kind, name) {
        ("rise_power" | "fall_power", "values") => 1e-9,
        (_, "values" | "index_1" | "index_2") => 1e-3,
        ("leakage_power", "value") | (_, "cell_leakage_power") => 1e3,
        (_, "capacitance" | "rise_capacitance" | "fall_capacitance" | "max_capacitance") => 1e-3,
        (_, "rise_capacitance_range" | "fall_capacitance_range") => 1e-3,
        (_, "max_transition" | "min_pulse_width_high") => 1e-3,
        (_, "area") => 1.0,
        _ => panic!("no factor for {name} in {kind}"),
    }
}

fn without_comment(library: &Group) -> Group {
    let mut library = library.clone();
    library.items.retain(|item| !matches!(item, Item::Simple { name, .. } if name == "comment"));
    library
}

#[test]
fn case_tables_all_differ() {
    for name in ["flops_ns.lib", "latch_ps.lib", "inv_ps.lib", "template_clash.lib", "waveform_ns.lib"] {
        let mut found = Vec::new();
        all_numbers(&read(&case(name)), &mut found);
        for (position, number) in found.iter().enumerate() {
            assert!(!found[..position].contains(number), "{name} holds the table value {number} twice");
        }
        println!("{name}: {} table values, all different", found.len());
    }
}

#[test]
fn merge_converts_every_value_to_the_first_units() {
    let folder = scratch("merge_units");
    let output = folder.join("merged.lib");
    let run = udlex(&["merge", &text(&case("flops_ns.lib")), &text(&case("latch_ps.lib")), "-o", &text(&output)]);
    assert!(run.ok);
    let merged = read(&output);
    let first = read(&case("flops_ns.lib"));
    let second = read(&case("latch_ps.lib"));

    // Keep the first header and add the template only the second has
    assert_eq!(merged.get("time_unit").unwrap().text(), "1ns");
    assert_eq!(merged.get("leakage_power_unit").unwrap().text(), "1pW");
    let template = merged.group("lu_table_template", "delay_3x2").expect("delay_3x2 was not carried over");
    assert_eq!(index(template, 1), [0.01, 0.04, 0.1]);
    assert_eq!(index(template, 2), [0.001, 0.01]);
    let names: Vec<&str> = merged.groups_of("cell").map(|cell| cell.name().unwrap()).collect();
    assert_eq!(names, ["demo_dff", "demo_inv", "demo_latch"]);

    // Check every number of every cell
    let mut checked = 0;
    for name in ["demo_dff", "demo_inv"] {
        checked += compare(cell(&first, name), cell(&merged, name), &|_, _| 1.0);
    }
    checked += compare(cell(&second, "demo_latch"), cell(&merged, "demo_latch"), &ps_to_ns);
    println!("{checked} numbers match");

    // Check some by hand
    let latch = cell(&merged, "demo_latch");
    assert!(close(number(latch, "cell_leakage_power"), 500.0));
    let leakage: Vec<f64> = latch.groups_of("leakage_power").map(|group| number(group, "value")).collect();
    assert!(close(leakage[0], 400.0) && close(leakage[1], 600.0), "{leakage:?}");
    let clock_to_q = timing(pin(latch, "Q"), "rising_edge", "GATE");
    assert!(close(values(table(clock_to_q, "cell_rise"))[2][1], 0.119));
    assert_eq!(index(table(clock_to_q, "cell_rise"), 1), [0.01, 0.04, 0.1]);
    let power = pin(latch, "Q").groups_of("internal_power").next().unwrap();
    assert!(close(values(table(power, "rise_power"))[0][0], 0.0029));
    assert!(close(number(pin(latch, "D"), "capacitance"), 0.0019));
    assert!(close(number(pin(latch, "GATE"), "min_pulse_width_high"), 0.095));
    sta_reads(&output, 3);
}

#[test]
fn merge_in_the_other_order_takes_the_second_units() {
    let folder = scratch("merge_reverse");
    let output = folder.join("merged.lib");
    assert!(udlex(&["merge", &text(&case("latch_ps.lib")), &text(&case("flops_ns.lib")), "-o", &text(&output)]).ok);
    let merged = read(&output);
    let first = read(&case("flops_ns.lib"));
    assert_eq!(merged.get("time_unit").unwrap().text(), "1ps");

    // Invert the factors for the flip-flop and the inverter
    let inverse = |kind: &str, name: &str| 1.0 / ps_to_ns(kind, name);
    let checked = compare(cell(&first, "demo_dff"), cell(&merged, "demo_dff"), &inverse)
        + compare(cell(&first, "demo_inv"), cell(&merged, "demo_inv"), &inverse);
    println!("{checked} numbers match");
    let flop = cell(&merged, "demo_dff");
    assert!(close(number(flop, "cell_leakage_power"), 0.0125));
    let clock_to_q = timing(pin(flop, "Q"), "rising_edge", "CLK");
    assert!(close(values(table(clock_to_q, "cell_rise"))[0][0], 100.0));
    sta_reads(&output, 3);
}

#[test]
fn leakage_of_half_a_nanowatt_becomes_500_picowatts() {
    let folder = scratch("merge_leakage");
    let output = folder.join("merged.lib");
    assert!(udlex(&["merge", &text(&case("flops_ns.lib")), &text(&case("latch_ps.lib")), "-o", &text(&output)]).ok);
    let value = number(cell(&read(&output), "demo_latch"), "cell_leakage_power");
    println!("0.5 nW is written as {value} pW");
    assert_eq!(value, 500.0);
}

/// Writes a copy of a case with one text replaced.
fn variant(folder: &Path, name: &str, from: &str, to: &str) -> String {
    let original = std::fs::read_to_string(case(name)).unwrap();
    assert!(original.contains(from), "{name} has no {from}");
    let path = folder.join(format!("{}_{name}", to.replace([' ', ':', ';', '"', '(', ')', ','], "_")));
    std::fs::write(&path, original.replace(from, to)).unwrap();
    text(&path)
}

/// Expects a merge of the two files to fail, naming both, and to leave an earlier output as it was.
fn refused_merge(folder: &Path, first: &str, second: &str, parts: &[&str]) {
    let output = folder.join("merged.lib");
    std::fs::write(&output, "stale").unwrap();
    let mut all = vec![first, second];
    all.extend(parts);
    refused(&["merge", first, second, "-o", &text(&output)], &all);
    assert_eq!(std::fs::read_to_string(&output).unwrap(), "stale", "a refused merge changed {}", output.display());
}

#[test]
fn merge_refuses_differing_thresholds_derate_and_conditions() {
    let folder = scratch("merge_refusals");
    let latch = text(&case("latch_ps.lib"));

    // Refuse in both orders
    let threshold = variant(&folder, "latch_ps.lib", "input_threshold_pct_rise : 50", "input_threshold_pct_rise : 40");
    refused_merge(&folder, &text(&case("flops_ns.lib")), &threshold, &["input_threshold_pct_rise", "50", "40"]);
    refused_merge(&folder, &threshold, &text(&case("flops_ns.lib")), &["input_threshold_pct_rise", "40", "50"]);

    // Refuse a threshold just past equal, and accept the same number written otherwise
    let near =
        variant(&folder, "latch_ps.lib", "slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 80.01");
    refused_merge(&folder, &text(&case("flops_ns.lib")), &near, &["slew_upper_threshold_pct_fall"]);
    let same =
        variant(&folder, "latch_ps.lib", "slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 80.0");
    assert!(udlex(&["merge", &text(&case("flops_ns.lib")), &same, "-o", &text(&folder.join("same.lib"))]).ok);

    let derate = variant(&folder, "latch_ps.lib", "slew_derate_from_library : 1", "slew_derate_from_library : 0.6");
    refused_merge(&folder, &text(&case("flops_ns.lib")), &derate, &["slew_derate_from_library"]);
    refused_merge(&folder, &derate, &text(&case("flops_ns.lib")), &["slew_derate_from_library"]);

    let temperature = variant(&folder, "latch_ps.lib", "    temperature : 25;", "    temperature : 125;");
    refused_merge(
        &folder,
        &text(&case("flops_ns.lib")),
        &temperature,
        &["operating conditions", "operating_conditions (edit_tt) temperature"],
    );
    let supply = variant(&folder, "latch_ps.lib", "nom_voltage : 1200", "nom_voltage : 1080");
    refused_merge(&folder, &text(&case("flops_ns.lib")), &supply, &["operating conditions", "nom_voltage"]);
    let map = variant(&folder, "latch_ps.lib", "voltage_map (VDD, 1200)", "voltage_map (VDD, 1320)");
    refused_merge(&folder, &text(&case("flops_ns.lib")), &map, &["operating conditions", "voltage_map VDD"]);
    refused_merge(&folder, &latch, &map, &["voltage_map VDD"]);
}

#[test]
fn merge_refuses_a_duplicate_cell() {
    let folder = scratch("merge_duplicate");
    let copy = folder.join("copy.lib");
    std::fs::copy(case("flops_ns.lib"), &copy).unwrap();
    refused_merge(&folder, &text(&case("flops_ns.lib")), &text(&copy), &["cell demo_dff"]);
}

#[test]
fn merge_refuses_a_template_of_the_same_name_with_other_indices() {
    let folder = scratch("merge_template");
    let first = text(&case("flops_ns.lib"));
    let clash = text(&case("template_clash.lib"));
    refused_merge(&folder, &first, &clash, &["template delay_2x2 differs", "index_1"]);
    refused_merge(&folder, &clash, &first, &["template delay_2x2 differs", "index_1"]);

    // The same template in other units is accepted
    let output = folder.join("converted.lib");
    assert!(udlex(&["merge", &first, &text(&case("latch_ps.lib")), "-o", &text(&output)]).ok);
}

#[test]
fn merge_refuses_missing_and_garbled_inputs() {
    let folder = scratch("merge_inputs");
    let output = text(&folder.join("merged.lib"));
    let missing = text(&folder.join("absent.lib"));
    refused(&["merge", &text(&case("flops_ns.lib")), &missing, "-o", &output], &["absent.lib", "readable file"]);
    let garbled = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/garbled/truncated.lib");
    refused(&["merge", &text(&case("flops_ns.lib")), &text(&garbled), "-o", &output], &["truncated.lib"]);
    refused(&["merge", "-o", &output], &["at least one library"]);
    assert!(!folder.join("merged.lib").exists());
}

#[test]
fn split_then_merge_in_the_input_order_gives_the_input() {
    let folder = scratch("split_merge");
    let joined = folder.join("joined.lib");
    assert!(udlex(&["merge", &text(&case("flops_ns.lib")), &text(&case("latch_ps.lib")), "-o", &text(&joined)]).ok);

    // Include a library whose cells are out of name order
    for input in [case("flops_ns.lib"), case("latch_ps.lib"), joined, case("waveform_ns.lib")] {
        let name = input.file_stem().unwrap().to_string_lossy().to_string();
        let parts = folder.join(&name);
        assert!(udlex(&["split", &text(&input), "--out", &text(&parts)]).ok);
        let original = read(&input);
        let files: Vec<String> =
            original.groups_of("cell").map(|cell| text(&parts.join(format!("{}.lib", cell.name().unwrap())))).collect();
        let output = folder.join(format!("{name}_again.lib"));
        let mut args = vec!["merge".to_string()];
        args.extend(files);
        args.extend(["-o".to_string(), text(&output)]);
        let args: Vec<&str> = args.iter().map(String::as_str).collect();
        assert!(udlex(&args).ok);
        assert_eq!(without_comment(&read(&output)), without_comment(&original), "{name} changed in split and merge");
        println!("{name}: split and merged again, equal as a tree");
    }
}

#[test]
fn merge_by_corner_joins_the_folder_and_takes_fresh_files() {
    let folder = scratch("merge_corner");
    let corner = folder.join("lib/tt");
    assert!(udlex(&["split", &text(&case("flops_ns.lib")), "--out", &text(&corner)]).ok);
    std::fs::copy(case("latch_ps.lib"), corner.join("demo_latch.lib")).unwrap();
    let fresh = folder.join("fresh/demo_inv.lib");
    std::fs::create_dir_all(fresh.parent().unwrap()).unwrap();
    std::fs::copy(case("inv_ps.lib"), &fresh).unwrap();
    let root = text(&folder.join("lib"));
    let output = folder.join("udlex_tt.lib");

    // Join the committed files
    assert!(udlex(&["merge", "--corner", "tt", &root, "-o", &text(&output)]).ok);
    let merged = read(&output);
    let names: Vec<&str> = merged.groups_of("cell").map(|cell| cell.name().unwrap()).collect();
    assert_eq!(names, ["demo_dff", "demo_inv", "demo_latch"]);
    assert!(close(number(cell(&merged, "demo_inv"), "cell_leakage_power"), 3.5));
    assert!(close(number(cell(&merged, "demo_latch"), "cell_leakage_power"), 500.0));
    assert!(merged.get("comment").unwrap().text().contains("udlex merge --corner tt"));
    sta_reads(&output, 3);

    // Put the fresh inverter in place of the committed one
    let run = udlex(&["merge", "--corner", "tt", &root, "--fresh", &text(&fresh), "-o", &text(&output)]);
    assert!(run.ok);
    let merged = read(&output);
    let inverter = cell(&merged, "demo_inv");
    assert!(close(number(inverter, "cell_leakage_power"), 4250.0));
    let arc = timing(pin(inverter, "Y"), "combinational", "A");
    assert!(close(values(table(arc, "cell_rise"))[0][0], 0.024));
    assert_eq!(merged.groups_of("cell").count(), 3);
    sta_reads(&output, 3);

    // Fail on a missing fresh file, never falling back to the committed copy
    let absent = text(&folder.join("fresh/demo_dff.lib"));
    refused(
        &["merge", "--corner", "tt", &root, "--fresh", &absent, "-o", &text(&output)],
        &["fresh/demo_dff.lib", "missing"],
    );
    assert_eq!(read_file(&output).unwrap().groups_of("cell").count(), 3, "a refused merge changed its earlier output");

    // Refuse a corner that udlex does not know, a missing or empty corner folder, and a
    // fresh file without a corner
    refused(&["merge", "--corner", "typ", &root, "-o", &text(&output)], &["unknown corner 'typ'"]);
    refused(&["merge", "--corner", "ss", &root, "-o", &text(&output)], &["lib/ss"]);
    std::fs::create_dir_all(folder.join("lib/ff")).unwrap();
    refused(&["merge", "--corner", "ff", &root, "-o", &text(&output)], &["holds no .lib files"]);
    refused(&["merge", &text(&case("flops_ns.lib")), "--fresh", &text(&fresh), "-o", &text(&output)], &["--corner"]);
    refused(&["merge", "--corner", "tt", &root, &root, "-o", &text(&output)], &["one folder"]);
}

#[test]
fn split_then_merge_of_a_glob_gives_the_cells_in_name_order() {
    let folder = scratch("split_glob");
    let parts = folder.join("parts");
    let output = folder.join("merged.lib");
    assert!(udlex(&["split", &text(&case("waveform_ns.lib")), "--out", &text(&parts)]).ok);

    // Let the shell expand the glob, in the C locale so that it sorts by byte
    let command = format!("'{}' merge '{}'/*.lib -o '{}'", env!("CARGO_BIN_EXE_udlex"), text(&parts), text(&output));
    let run = std::process::Command::new("sh")
        .args(["-c", &command])
        .env("LC_ALL", "C")
        .output()
        .expect("sh could not be started");
    println!("sh -c {command}: {}", String::from_utf8_lossy(&run.stderr));
    assert!(run.status.success(), "the merge of the glob failed");

    let input = read(&case("waveform_ns.lib"));
    let merged = read(&output);
    let names: Vec<&str> = merged.groups_of("cell").map(|cell| cell.name().unwrap()).collect();
    let written: Vec<&str> = input.groups_of("cell").map(|cell| cell.name().unwrap()).collect();
    println!("cells in the input {written:?}, after the glob merge {names:?}");
    assert_eq!(written, ["demo_inv_x2", "demo_buf_x1"]);
    assert_eq!(names, ["demo_buf_x1", "demo_inv_x2"]);

    // Keep every cell and the header as they were
    for name in names {
        assert_eq!(cell(&merged, name), cell(&input, name), "{name} changed in split and merge");
    }
    let header = |library: &Group| -> Vec<Item> {
        without_comment(library)
            .items
            .into_iter()
            .filter(|item| !matches!(item, Item::Group(group) if group.kind == "cell"))
            .collect()
    };
    assert_eq!(header(&merged), header(&input));
    sta_reads(&output, 2);
}

/// Expects a merge of the two files in both orders to fail with the two messages.
fn refused_both_ways(folder: &Path, first: &str, second: &str, forward: &str, backward: &str) {
    let output = folder.join("merged.lib");
    let run = udlex(&["merge", first, second, "-o", &text(&output)]);
    assert!(!run.ok && run.stderr.contains(forward), "{:?} does not hold {forward:?}", run.stderr);
    let run = udlex(&["merge", second, first, "-o", &text(&output)]);
    assert!(!run.ok && run.stderr.contains(backward), "{:?} does not hold {backward:?}", run.stderr);
    assert!(!output.exists(), "a refused merge left its output");
}

#[test]
fn merge_gives_differing_values_as_written_with_their_units() {
    let folder = scratch("merge_units_as_written");
    let flops = text(&case("flops_ns.lib"));
    let latch = text(&case("latch_ps.lib"));
    let line = "  delay_model : table_lookup;";

    // Give the same number in pF and in fF
    let in_pf = variant(&folder, "flops_ns.lib", line, &format!("{line} default_inout_pin_cap : 0.006;"));
    let in_ff = variant(&folder, "latch_ps.lib", line, &format!("{line} default_inout_pin_cap : 0.006;"));
    refused_both_ways(
        &folder,
        &in_pf,
        &in_ff,
        &format!("library attribute default_inout_pin_cap is 0.006 pF in {in_pf} but 0.006 fF in {in_ff}"),
        &format!("library attribute default_inout_pin_cap is 0.006 fF in {in_ff} but 0.006 pF in {in_pf}"),
    );
    refused_both_ways(
        &folder,
        &flops,
        &in_ff,
        &format!("default_inout_pin_cap is not set in {flops} but is 0.006 fF in {in_ff}"),
        &format!("default_inout_pin_cap is 0.006 fF in {in_ff} but is not set in {flops}"),
    );

    // Accept 6 fF for 0.006 pF, and refuse it just past six digits
    let same = variant(&folder, "latch_ps.lib", line, &format!("{line} default_inout_pin_cap : 6;"));
    assert!(udlex(&["merge", &in_pf, &same, "-o", &text(&folder.join("same.lib"))]).ok);
    let near = variant(&folder, "latch_ps.lib", line, &format!("{line} default_inout_pin_cap : 6.0001;"));
    refused_both_ways(
        &folder,
        &in_pf,
        &near,
        &format!("is 0.006 pF in {in_pf} but 6.0001 fF in {near}"),
        &format!("is 6.0001 fF in {near} but 0.006 pF in {in_pf}"),
    );

    // Give supplies in V and mV, and plain numbers without a unit
    let supply = variant(&folder, "latch_ps.lib", "nom_voltage : 1200", "nom_voltage : 1080");
    refused_both_ways(
        &folder,
        &flops,
        &supply,
        &format!("operating conditions differ: nom_voltage is 1.2 V in {flops} but 1080 mV in {supply}"),
        &format!("operating conditions differ: nom_voltage is 1080 mV in {supply} but 1.2 V in {flops}"),
    );
    let map = variant(&folder, "latch_ps.lib", "voltage_map (VDD, 1200)", "voltage_map (VDD, 1320)");
    refused_both_ways(
        &folder,
        &flops,
        &map,
        &format!("voltage_map VDD is 1.2 V in {flops} but 1320 mV in {map}"),
        &format!("voltage_map VDD is 1320 mV in {map} but 1.2 V in {flops}"),
    );
    let hot = variant(&folder, "latch_ps.lib", "    temperature : 25;", "    temperature : 125;");
    refused_both_ways(
        &folder,
        &flops,
        &hot,
        &format!("operating_conditions (edit_tt) temperature is 25 in {flops} but 125 in {hot}"),
        &format!("operating_conditions (edit_tt) temperature is 125 in {hot} but 25 in {flops}"),
    );
    let threshold =
        variant(&folder, "latch_ps.lib", "input_threshold_pct_rise : 50", "input_threshold_pct_rise : 40.0");
    refused_both_ways(
        &folder,
        &flops,
        &threshold,
        &format!("input_threshold_pct_rise is 50 in {flops} but 40.0 in {threshold}"),
        &format!("input_threshold_pct_rise is 40.0 in {threshold} but 50 in {flops}"),
    );
    assert!(udlex(&["merge", &flops, &latch, "-o", &text(&folder.join("converted.lib"))]).ok);
}
