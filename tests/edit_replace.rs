// Replace one group

mod common;

use common::*;
use std::path::Path;
use std::process::Command;
use udlex::liberty::numbers;

const INVERTER_ARC: &str = "pin(Y)/timing(combinational,A)";

fn replace(group: &str, from: &Path, output: &Path) -> Run {
    udlex(&["replace", "--cell", "demo_inv", "--group", group, "--from", &text(from), &text(&case("flops_ns.lib")), "-o", &text(output)])
}

#[test]
fn replace_converts_the_group_to_the_target_units() {
    let folder = scratch("replace_units");
    let output = folder.join("replaced.lib");
    assert!(replace(INVERTER_ARC, &case("inv_ps.lib"), &output).ok);
    let replaced = read(&output);
    let original = read(&case("flops_ns.lib"));
    let other = read(&case("inv_ps.lib"));

    // The arc comes from inv_ps.lib, its times in ns and its loads untouched
    let ps_to_ns = |_: &str, name: &str| match name {
        "values" | "index_1" => 1e-3,
        "index_2" => 1.0,
        _ => panic!("no factor for {name}"),
    };
    let arc = timing(pin(cell(&replaced, "demo_inv"), "Y"), "combinational", "A");
    let checked = compare(timing(pin(cell(&other, "demo_inv"), "Y"), "combinational", "A"), arc, &ps_to_ns);
    println!("{checked} numbers of the replaced arc converted");
    assert!(close(values(table(arc, "cell_rise"))[1][1], 0.073));
    assert_eq!(index(table(arc, "cell_rise"), 1), [0.01, 0.1]);
    assert_eq!(index(table(arc, "cell_rise"), 2), [0.001, 0.01]);
    assert_eq!(table(arc, "cell_rise").name(), Some("delay_2x2"));

    // Everything else stays as it was, and no template is added
    compare(cell(&original, "demo_dff"), cell(&replaced, "demo_dff"), &|_, _| 1.0);
    compare(pin(cell(&original, "demo_inv"), "A"), pin(cell(&replaced, "demo_inv"), "A"), &|_, _| 1.0);
    assert_eq!(number(cell(&replaced, "demo_inv"), "cell_leakage_power"), 3.5);
    let templates = |library: &udlex::liberty::Group| library.groups().filter(|group| group.kind.ends_with("_template")).count();
    assert_eq!(templates(&replaced), templates(&original));
    assert!(replaced.get("comment").unwrap().text().contains("udlex replace --cell demo_inv"));
    sta_reads(&output, 2);
}

/// The index_1 values that OpenSTA gives a table of demo_inv when it writes the library back.
fn sta_index(library: &Path, table: &str) -> Vec<f64> {
    let written = library.with_extension("sta.lib");
    let script = library.with_extension("write.tcl");
    std::fs::write(&script, format!("read_liberty {}\nsta::write_liberty edit_ns {}\n", library.display(), written.display())).unwrap();
    let output = Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&script).output().expect("sta is not on PATH");
    assert!(output.status.success());
    let text = std::fs::read_to_string(&written).unwrap();
    let inverter = &text[text.find("cell (\"demo_inv\")").expect("OpenSTA wrote no demo_inv")..];
    let group = &inverter[inverter.find(&format!("{table}(")).unwrap()..];
    let line = group.lines().find(|line| line.trim_start().starts_with("index_1(")).unwrap();
    let inside = &line[line.find('"').unwrap() + 1..line.rfind('"').unwrap()];
    numbers(&udlex::liberty::Value::quoted(inside)).unwrap()
}

#[test]
fn replace_carries_a_template_of_the_same_name_with_other_indices() {
    let folder = scratch("replace_template");
    let output = folder.join("replaced.lib");
    assert!(replace(INVERTER_ARC, &case("template_clash.lib"), &output).ok);
    let replaced = read(&output);

    // The clashing template comes along under a new name, with its own slews
    let carried = replaced.group("lu_table_template", "delay_2x2_2").expect("delay_2x2_2 was not added");
    assert_eq!(index(carried, 1), [0.05, 1.0]);
    assert_eq!(index(replaced.group("lu_table_template", "delay_2x2").unwrap(), 1), [0.01, 0.1]);
    let arc = timing(pin(cell(&replaced, "demo_inv"), "Y"), "combinational", "A");
    for kind in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
        assert_eq!(table(arc, kind).name(), Some("delay_2x2_2"), "{kind}");
    }
    assert_eq!(values(table(arc, "cell_rise")), [[0.034, 0.062], [0.152, 0.187]]);
    let flop = timing(pin(cell(&replaced, "demo_dff"), "Q"), "rising_edge", "CLK");
    assert_eq!(table(flop, "cell_rise").name(), Some("delay_2x2"));

    // OpenSTA reads the delay at 1 ns of slew where it was measured
    sta_reads(&output, 2);
    let slews = sta_index(&output, "cell_rise");
    println!("OpenSTA gives the replaced cell_rise the slews {slews:?}");
    assert_eq!(slews, [0.05, 1.0]);

    // A second replace reuses the carried template
    let again = folder.join("again.lib");
    let run = udlex(&[
        "replace", "--cell", "demo_inv", "--group", "pin(Y)/timing(combinational)/cell_fall", "--from",
        &text(&case("template_clash.lib")), &text(&output), "-o", &text(&again),
    ]);
    assert!(run.ok);
    let twice = read(&again);
    assert!(twice.group("lu_table_template", "delay_2x2_3").is_none());
    assert_eq!(twice.groups().filter(|group| group.kind.ends_with("_template")).count(), 4);
    sta_reads(&again, 2);
}

#[test]
fn replace_of_one_table_leaves_its_neighbours() {
    let folder = scratch("replace_table");
    let output = folder.join("replaced.lib");
    assert!(replace("pin(Y)/timing(combinational,A)/cell_fall", &case("inv_ps.lib"), &output).ok);
    let replaced = read(&output);
    let original = read(&case("flops_ns.lib"));
    let arc = timing(pin(cell(&replaced, "demo_inv"), "Y"), "combinational", "A");
    let before = timing(pin(cell(&original, "demo_inv"), "Y"), "combinational", "A");
    assert_eq!(values(table(arc, "cell_fall")), [[0.019, 0.038], [0.035, 0.061]]);
    for kind in ["cell_rise", "rise_transition", "fall_transition"] {
        assert_eq!(values(table(arc, kind)), values(table(before, kind)), "{kind}");
    }
    sta_reads(&output, 2);
}

#[test]
fn replace_of_a_missing_path_fails_and_leaves_the_output_as_it_was() {
    let folder = scratch("replace_missing");
    let output = folder.join("replaced.lib");
    for (group, message) in [
        ("pin(Y)/timing(setup_rising)", "has no group pin(Y)/timing(setup_rising)"),
        ("pin(Z)", "has no group pin(Z)"),
        ("pin(Y)/timing(combinational,B)", "has no group"),
        ("pin(Y", "is not of the form"),
        ("", "is not of the form"),
    ] {
        std::fs::write(&output, "stale").unwrap();
        let run = replace(group, &case("inv_ps.lib"), &output);
        assert!(!run.ok, "{group} was accepted");
        assert!(run.stderr.contains(message), "{}", run.stderr);
        assert_eq!(std::fs::read_to_string(&output).unwrap(), "stale", "a failed replace of {group} changed its output");
    }

    // Refuse a path that names more than one group
    let out = text(&output);
    let input = text(&case("flops_ns.lib"));
    refused(&["replace", "--cell", "demo_dff", "--group", "pin(D)/timing", "--from", &input, &input, "-o", &out], &["matches 2 groups"]);
    assert!(udlex(&["replace", "--cell", "demo_dff", "--group", "pin(D)/timing(hold_rising,CLK)", "--from", &input, &input, "-o", &out]).ok);
    let without_comment = |path: &Path| {
        let mut library = read(path);
        library.items.retain(|item| !matches!(item, udlex::liberty::Item::Simple { name, .. } if name == "comment"));
        library
    };
    assert_eq!(without_comment(&output), without_comment(&case("flops_ns.lib")), "a group replaced by itself changed");
}

#[test]
fn replace_refuses_unknown_cells_missing_files_and_other_conditions() {
    let folder = scratch("replace_refusals");
    let output = folder.join("replaced.lib");
    let out = text(&output);
    let input = text(&case("flops_ns.lib"));
    refused(&["replace", "--cell", "demo_nand", "--group", INVERTER_ARC, "--from", &text(&case("inv_ps.lib")), &input, "-o", &out], &["has no cell demo_nand"]);
    refused(&["replace", "--cell", "demo_dff", "--group", "pin(D)", "--from", &text(&case("inv_ps.lib")), &input, "-o", &out], &["inv_ps.lib has no cell demo_dff"]);
    refused(&["replace", "--cell", "demo_inv", "--group", INVERTER_ARC, "--from", &text(&folder.join("absent.lib")), &input, "-o", &out], &["absent.lib"]);

    // Refuse thresholds, derate and operating conditions that differ, naming both files
    let original = std::fs::read_to_string(case("inv_ps.lib")).unwrap();
    for (from, to, part) in [
        ("output_threshold_pct_fall : 50", "output_threshold_pct_fall : 45", "output_threshold_pct_fall"),
        ("slew_derate_from_library : 1", "slew_derate_from_library : 0.5", "slew_derate_from_library"),
        ("    voltage : 1.2;", "    voltage : 1.08;", "operating conditions differ"),
    ] {
        let other = folder.join("other.lib");
        std::fs::write(&other, original.replace(from, to)).unwrap();
        std::fs::write(&output, "stale").unwrap();
        refused(&["replace", "--cell", "demo_inv", "--group", INVERTER_ARC, "--from", &text(&other), &input, "-o", &out], &[part, "flops_ns.lib", "other.lib"]);
        assert_eq!(std::fs::read_to_string(&output).unwrap(), "stale");
    }
}

#[test]
fn replace_from_another_corner_needs_other_conditions() {
    let folder = scratch("replace_corner");
    let output = folder.join("replaced.lib");
    let out = text(&output);
    let input = text(&case("flops_ns.lib"));
    let slow = text(&case("inv_ss_ps.lib"));

    // Refuse by default, naming the first condition that differs and the flag
    std::fs::write(&output, "stale").unwrap();
    refused(
        &["replace", "--cell", "demo_inv", "--group", INVERTER_ARC, "--from", &slow, &input, "-o", &out],
        &["nom_temperature is 25 in", "125 in", "inv_ss_ps.lib", "give --other-conditions"],
    );
    assert_eq!(std::fs::read_to_string(&output).unwrap(), "stale");

    // Take the arc with the flag, converted to ns, and record where it came from
    let run = udlex(&[
        "replace", "--cell", "demo_inv", "--group", INVERTER_ARC, "--from", &slow, "--other-conditions", &input, "-o", &out,
    ]);
    assert!(run.ok);
    let replaced = read(&output);
    let arc = timing(pin(cell(&replaced, "demo_inv"), "Y"), "combinational", "A");
    assert!(close(values(table(arc, "cell_rise"))[1][1], 0.113));
    assert!(close(values(table(arc, "fall_transition"))[0][0], 0.020));
    let comment = replaced.get("comment").unwrap().text().to_string();
    println!("comment: {comment}");
    for part in [
        "--other-conditions",
        &format!("{INVERTER_ARC} taken from {slow}"),
        "nom_process 1, nom_temperature 125, nom_voltage 1.08 (1V), operating_conditions edit_ss",
    ] {
        assert!(comment.contains(part), "the comment does not hold {part:?}");
    }

    // Keep the conditions of the input and the rest of its cells
    let original = read(&case("flops_ns.lib"));
    for attribute in ["nom_temperature", "nom_voltage", "default_operating_conditions"] {
        assert_eq!(replaced.get(attribute), original.get(attribute), "{attribute}");
    }
    assert_eq!(replaced.group("operating_conditions", "edit_tt"), original.group("operating_conditions", "edit_tt"));
    assert!(replaced.group("operating_conditions", "edit_ss").is_none());
    assert_eq!(number(cell(&replaced, "demo_inv"), "cell_leakage_power"), 3.5);
    compare(cell(&original, "demo_dff"), cell(&replaced, "demo_dff"), &|_, _| 1.0);
    sta_reads(&output, 2);
}

#[test]
fn other_conditions_are_recorded_as_the_source_gives_them() {
    let folder = scratch("replace_corner_record");
    let output = folder.join("replaced.lib");
    let slow = std::fs::read_to_string(case("inv_ss_ps.lib")).unwrap();
    for (from, to, record) in [
        ("  nom_voltage : 1.08;\n", "", "nom_voltage not set, operating_conditions edit_ss"),
        ("  default_operating_conditions : edit_ss;\n", "", "nom_voltage 1.08 (1V), operating_conditions edit_ss"),
        ("voltage_unit : \"1V\"", "voltage_unit : \"1mV\"", "nom_voltage 1.08 (1mV)"),
    ] {
        assert!(slow.contains(from), "inv_ss_ps.lib has no {from:?}");
        let other = folder.join("other.lib");
        std::fs::write(&other, slow.replace(from, to)).unwrap();
        let run = udlex(&[
            "replace", "--cell", "demo_inv", "--group", INVERTER_ARC, "--from", &text(&other), "--other-conditions",
            &text(&case("flops_ns.lib")), "-o", &text(&output),
        ]);
        assert!(run.ok);
        let comment = read(&output).get("comment").unwrap().text().to_string();
        assert!(comment.contains(record), "comment {comment:?} does not hold {record:?}");
    }
}

#[test]
fn other_conditions_still_refuse_other_thresholds_and_derate() {
    let folder = scratch("replace_corner_thresholds");
    let output = folder.join("replaced.lib");
    let slow = std::fs::read_to_string(case("inv_ss_ps.lib")).unwrap();
    for (from, to, part) in [
        ("input_threshold_pct_rise : 50", "input_threshold_pct_rise : 30", "thresholds differ"),
        ("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 70", "thresholds differ"),
        ("slew_derate_from_library : 1", "slew_derate_from_library : 0.5", "slew derate differs"),
    ] {
        let other = folder.join("other.lib");
        std::fs::write(&other, slow.replace(from, to)).unwrap();
        std::fs::write(&output, "stale").unwrap();
        refused(
            &[
                "replace", "--cell", "demo_inv", "--group", INVERTER_ARC, "--from", &text(&other), "--other-conditions",
                &text(&case("flops_ns.lib")), "-o", &text(&output),
            ],
            &[part, "other.lib"],
        );
        assert_eq!(std::fs::read_to_string(&output).unwrap(), "stale");
    }
}
