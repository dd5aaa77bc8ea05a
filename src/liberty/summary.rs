// Library summary

use std::fmt::Write as _;

use super::tree::{Group, Value, format_number};
use super::units::Header;

const WIDTH: usize = 96;

/// Describes a library in a few lines: its cells, units, thresholds and slew derate.
pub fn summary(library: &Group, origin: &str, lists: usize) -> Result<String, String> {
    let header = Header::read(library).map_err(|error| format!("{origin}: {error}"))?;
    let name = library.name().unwrap_or("");
    let mut out = String::new();
    let _ = writeln!(out, "library {name} from {origin}");

    // List the cells
    let cells: Vec<&str> =
        library.groups_of("cell").map(|cell| cell.name().unwrap_or("")).collect();
    let _ = writeln!(out, "cells: {}", cells.len());
    let mut line = String::new();
    for cell in &cells {
        if !line.is_empty() && line.len() + 1 + cell.len() > WIDTH {
            let _ = writeln!(out, "{line}");
            line.clear();
        }
        line.push_str(if line.is_empty() { "  " } else { " " });
        line.push_str(cell);
    }
    if !line.is_empty() {
        let _ = writeln!(out, "{line}");
    }

    // Give each unit as written and in SI
    let written = |attribute: &str| library.get(attribute).map(|value| value.text().to_string());
    let capacitance = library
        .get_complex("capacitive_load_unit")
        .map(|args| args.iter().map(Value::text).collect::<Vec<_>>().join(", "));
    let units = [
        ("time", written("time_unit"), Some(header.time), "s"),
        ("capacitance", capacitance, Some(header.capacitance), "F"),
        ("voltage", written("voltage_unit"), header.voltage, "V"),
        ("current", written("current_unit"), header.current, "A"),
        ("leakage power", written("leakage_power_unit"), header.leakage_power, "W"),
        ("resistance", written("pulling_resistance_unit"), header.pulling_resistance, "ohm"),
    ];
    let _ = writeln!(out, "units:");
    for (quantity, text, scale, base) in units {
        match (text, scale) {
            (Some(text), Some(scale)) => {
                let scale = format_number(scale).unwrap_or_else(|error| format!("({error})"));
                let _ = writeln!(out, "  {quantity:<14} {text:<8} {scale} {base}");
            }
            _ => {
                let _ = writeln!(out, "  {quantity:<14} not given");
            }
        }
    }

    // Give thresholds in percent of the supply
    let _ = writeln!(out, "thresholds in % of the supply:");
    let pairs = [
        ("input", header.input_threshold_pct_rise, header.input_threshold_pct_fall),
        ("output", header.output_threshold_pct_rise, header.output_threshold_pct_fall),
        ("slew lower", header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall),
        ("slew upper", header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall),
    ];
    for (name, rise, fall) in pairs {
        let _ = writeln!(out, "  {name:<14} rise {rise} fall {fall}");
    }
    let _ = writeln!(out, "slew_derate_from_library: {}", header.slew_derate_from_library);
    let _ = writeln!(out, "table lists read as numbers: {lists}");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse_str;

    #[test]
    fn lists_cells_units_and_thresholds() {
        let text = "library (demo) {\n  time_unit : \"1ps\";\n  capacitive_load_unit (1, ff);\n  leakage_power_unit : \"1nW\";\n  slew_lower_threshold_pct_rise : 30;\n  slew_derate_from_library : 0.5;\n  cell (a) { }\n  cell (b) { }\n}\n";
        let library = parse_str(text, "demo.lib").unwrap();
        let text = summary(&library, "demo.lib", 0).unwrap();
        println!("{text}");
        assert!(text.starts_with("library demo from demo.lib\ncells: 2\n  a b\n"), "{text}");
        assert!(text.contains("  time           1ps      1e-12 s\n"), "{text}");
        assert!(text.contains("  capacitance    1, ff    1e-15 F\n"), "{text}");
        assert!(text.contains("  leakage power  1nW      1e-9 W\n"), "{text}");
        assert!(text.contains("  voltage        not given\n"), "{text}");
        assert!(text.contains("  slew lower     rise 30 fall 20\n"), "{text}");
        assert!(text.contains("slew_derate_from_library: 0.5\n"), "{text}");

        let library = parse_str("library (bare) { }", "bare.lib").unwrap();
        assert_eq!(
            summary(&library, "bare.lib", 0).unwrap_err(),
            "bare.lib: library has no time_unit"
        );
    }
}
