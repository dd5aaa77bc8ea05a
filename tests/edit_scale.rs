// Scale by a frequency ratio

mod common;

use common::*;
use udlex::liberty::Group;

const TIME_TABLES: &[&str] =
    &["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"];

/// Delay, transition and constraint values and pulse widths divide by the ratio, and
/// every other number stays.
fn divided(ratio: f64) -> impl Fn(&str, &str) -> f64 {
    move |kind, name| match (kind, name) {
        (kind, "values") if TIME_TABLES.contains(&kind) => 1.0 / ratio,
        (_, "min_pulse_width_high") => 1.0 / ratio,
        _ => 1.0,
    }
}

#[test]
fn ratio_of_a_half_doubles_100_ps_and_two_halves_it() {
    let folder = scratch("scale_by_hand");
    for (ratio, expected) in [("0.5", 0.2), ("2", 0.05)] {
        let output = folder.join(format!("scaled_{ratio}.lib"));
        assert!(udlex(&["scale", "--ratio", ratio, &text(&case("flops_ns.lib")), "-o", &text(&output)]).ok);
        let scaled = read(&output);
        let arc = timing(pin(cell(&scaled, "demo_dff"), "Q"), "rising_edge", "CLK");
        let delay = values(table(arc, "cell_rise"))[0][0];
        println!("ratio {ratio}: the 100 ps delay becomes {} ps", delay * 1e3);
        assert!(close(delay, expected));
        let comment = scaled.get("comment").unwrap().text().to_string();
        assert!(comment.contains(&format!("--ratio {ratio}")), "{comment}");
        assert!(comment.contains(&format!("divided by the ratio {ratio}")), "{comment}");
    }
}

#[test]
fn scale_divides_every_time_value_and_leaves_the_rest() {
    let folder = scratch("scale_values");
    for name in ["flops_ns.lib", "latch_ps.lib"] {
        let input = read(&case(name));
        for ratio in [0.5, 1.25] {
            let output = folder.join(format!("{ratio}_{name}"));
            let ratio_text = ratio.to_string();
            assert!(udlex(&["scale", "--ratio", &ratio_text, &text(&case(name)), "-o", &text(&output)]).ok);
            let scaled = read(&output);
            let mut checked = 0;
            for cell in input.groups_of("cell") {
                checked += compare(cell, common::cell(&scaled, cell.name().unwrap()), &divided(ratio));
            }
            for template in input.groups().filter(|group| group.kind.ends_with("_template")) {
                checked +=
                    compare(template, scaled.group(&template.kind, template.name().unwrap()).unwrap(), &|_, _| 1.0);
            }
            println!("{name} at ratio {ratio}: {checked} numbers as expected");
            sta_reads(&output, input.groups_of("cell").count());
        }
    }
}

#[test]
fn scale_refuses_a_ratio_that_is_not_a_positive_number() {
    let folder = scratch("scale_refusals");
    let output = folder.join("scaled.lib");
    for ratio in ["0", "-0", "-0.5", "abc", "", "inf", "NaN", "1e400"] {
        std::fs::write(&output, "stale").unwrap();
        refused(
            &["scale", "--ratio", ratio, &text(&case("flops_ns.lib")), "-o", &text(&output)],
            &["is not a positive number"],
        );
        assert_eq!(std::fs::read_to_string(&output).unwrap(), "stale", "a refused scale changed its earlier output");
    }

    // Refuse a ratio so small that a value overflows, and accept a small one
    refused(&["scale", "--ratio", "5e-324", &text(&case("flops_ns.lib")), "-o", &text(&output)], &["out of range"]);
    assert_eq!(std::fs::read_to_string(&output).unwrap(), "stale");
    assert!(udlex(&["scale", "--ratio", "1e-6", &text(&case("flops_ns.lib")), "-o", &text(&output)]).ok);
    let scaled = read(&output);
    let arc = timing(pin(cell(&scaled, "demo_dff"), "Q"), "rising_edge", "CLK");
    assert!(close(values(table(arc, "cell_rise"))[0][0], 1e5));
}

#[test]
fn scale_refuses_a_table_it_cannot_classify() {
    let folder = scratch("scale_unknown");
    let original = std::fs::read_to_string(case("flops_ns.lib")).unwrap();
    let input = folder.join("unknown.lib");
    let output = folder.join("scaled.lib");
    std::fs::write(
        &input,
        original.replacen(
            "rise_transition (delay_2x2) {\n          values",
            "ocv_sigma_rise_transition (delay_2x2) {\n          values",
            1,
        ),
    )
    .unwrap();
    refused(&["scale", "--ratio", "0.5", &text(&input), "-o", &text(&output)], &["ocv_sigma_rise_transition"]);
    assert!(!output.exists());
    refused(&["scale", "--ratio", "0.5", &text(&folder.join("absent.lib")), "-o", &text(&output)], &["absent.lib"]);
}

/// The groups of a kind anywhere below `group`, in file order.
fn groups_of_kind<'a>(group: &'a Group, kind: &str, found: &mut Vec<&'a Group>) {
    for inner in group.groups() {
        if inner.kind == kind {
            found.push(inner);
        }
        groups_of_kind(inner, kind, found);
    }
}

#[test]
fn scale_keeps_driver_waveforms_and_dc_currents() {
    let folder = scratch("scale_waveform");
    let input = read(&case("waveform_ns.lib"));
    for ratio in [0.8, 2.0] {
        let output = folder.join(format!("scaled_{ratio}.lib"));
        assert!(
            udlex(&["scale", "--ratio", &ratio.to_string(), &text(&case("waveform_ns.lib")), "-o", &text(&output)]).ok
        );
        let scaled = read(&output);

        // Keep both kinds exactly as read
        for kind in ["normalized_driver_waveform", "dc_current"] {
            let (mut before, mut after) = (Vec::new(), Vec::new());
            groups_of_kind(&input, kind, &mut before);
            groups_of_kind(&scaled, kind, &mut after);
            assert!(!before.is_empty(), "waveform_ns.lib has no {kind} table");
            assert_eq!(before, after, "ratio {ratio} changed a {kind} table");
            println!("ratio {ratio}: {} {kind} tables kept as read", before.len());
        }

        // Divide the delays all the same
        let mut checked = 0;
        for cell in input.groups_of("cell") {
            checked += compare(cell, common::cell(&scaled, cell.name().unwrap()), &divided(ratio));
        }
        let arc = timing(pin(cell(&scaled, "demo_inv_x2"), "Y"), "combinational", "A");
        assert!(close(values(table(arc, "cell_rise"))[0][0], 0.021 / ratio));
        println!("ratio {ratio}: {checked} numbers of the cells as expected");
        sta_reads(&output, 2);
    }
}

#[test]
fn scale_still_refuses_other_current_and_waveform_tables() {
    let folder = scratch("scale_waveform_refusals");
    let original = std::fs::read_to_string(case("waveform_ns.lib")).unwrap();
    let output = folder.join("scaled.lib");
    for (from, to, kind) in [
        ("dc_current (ccsn_dc_3x3)", "vector (ccsn_dc_3x3)", "vector"),
        ("normalized_driver_waveform (driver", "driver_waveform (driver", "driver_waveform"),
    ] {
        assert!(original.contains(from), "waveform_ns.lib has no {from}");
        let input = folder.join(format!("{kind}.lib"));
        std::fs::write(&input, original.replacen(from, to, 1)).unwrap();
        refused(
            &["scale", "--ratio", "0.8", &text(&input), "-o", &text(&output)],
            &[&format!("whether {kind} tables hold times")],
        );
        assert!(!output.exists(), "a refused scale left its output");
    }
}
