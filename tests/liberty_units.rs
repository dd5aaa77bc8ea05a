// Library header units

use std::path::{Path, PathBuf};

use udlex::liberty::{Group, Header, parse_str, read_file};

fn case(name: &str) -> Group {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name);
    read_file(&path).unwrap_or_else(|error| panic!("{error}"))
}

fn header(text: &str) -> Result<Header, String> {
    let library = parse_str(text, "header.lib").unwrap_or_else(|error| panic!("{error}"));
    Header::read(&library)
}

fn number(group: &Group, name: &str) -> f64 {
    group.get(name).and_then(|value| value.as_f64()).unwrap_or_else(|| panic!("no number {name}"))
}

fn close(left: f64, right: f64) -> bool {
    (left - right).abs() <= 1e-12 * left.abs().max(right.abs())
}

#[test]
fn ps_nw_matches_ns_pw() {
    let nanosecond = case("units_ns_pw.lib");
    let picosecond = case("units_ps_nw.lib");
    let ns = Header::read(&nanosecond).unwrap();
    let ps = Header::read(&picosecond).unwrap();

    // Compare the scales
    assert_eq!((ns.time, ps.time), (1e-9, 1e-12));
    assert_eq!((ns.leakage_power, ps.leakage_power), (Some(1e-12), Some(1e-9)));
    assert_eq!((ns.capacitance, ps.capacitance), (1e-12, 1e-15));
    assert_eq!((ns.voltage, ps.voltage), (Some(1.0), Some(1e-3)));
    assert_eq!((ns.current, ps.current), (Some(1e-6), Some(1e-3)));
    assert_eq!((ns.pulling_resistance, ps.pulling_resistance), (Some(1e3), Some(1.0)));

    // Compare quantities in SI
    let transition = [
        ns.to_seconds(number(&nanosecond, "default_max_transition")),
        ps.to_seconds(number(&picosecond, "default_max_transition")),
    ];
    assert!(close(transition[0], transition[1]), "{transition:?}");
    assert!(close(transition[0], 2.5074e-9));

    let cell_ns = nanosecond.group("cell", "inv_demo").unwrap();
    let cell_ps = picosecond.group("cell", "inv_demo").unwrap();
    let leakage_ns = ns.to_watts(number(cell_ns, "cell_leakage_power")).unwrap();
    let leakage_ps = ps.to_watts(number(cell_ps, "cell_leakage_power")).unwrap();
    assert!(close(leakage_ns, leakage_ps), "{leakage_ns} against {leakage_ps}");
    assert!(close(leakage_ns, 158.296e-12));

    let pin_ns = cell_ns.group("pin", "A").unwrap();
    let pin_ps = cell_ps.group("pin", "A").unwrap();
    let load_ns = ns.to_farads(number(pin_ns, "capacitance"));
    let load_ps = ps.to_farads(number(pin_ps, "capacitance"));
    assert!(close(load_ns, load_ps), "{load_ns} against {load_ps}");

    // Convert back to library units
    assert!(close(ps.from_seconds(2.5074e-9), 2507.4));
    assert!(close(ns.from_watts(158.296e-12).unwrap(), 158.296));
    assert!(close(ps.from_farads(2.1e-15), 2.1));

    // Check thresholds and derate
    for header in [&ns, &ps] {
        assert_eq!(header.input_threshold_pct_rise, 50.0);
        assert_eq!(header.output_threshold_pct_fall, 50.0);
        assert_eq!(header.slew_lower_threshold_pct_rise, 20.0);
        assert_eq!(header.slew_upper_threshold_pct_fall, 80.0);
        assert_eq!(header.slew_derate_from_library, 1.0);
    }
    println!("1ns/1pW and 1ps/1nW headers give equal SI values");
}

#[test]
fn kit_typ_header() {
    let root = std::env::var_os("PDK_ROOT")
        .expect("PDK_ROOT is not set, so the shipped SG13G2 corners cannot be read");
    let path = PathBuf::from(root)
        .join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    assert!(path.is_file(), "kit corner {} is missing", path.display());

    let library = read_file(&path).unwrap_or_else(|error| panic!("{error}"));
    let header = Header::read(&library).unwrap();
    assert_eq!(header.time, 1e-9);
    assert_eq!(header.capacitance, 1e-12);
    assert_eq!(header.voltage, Some(1.0));
    assert_eq!(header.current, Some(1e-6));
    assert_eq!(header.leakage_power, Some(1e-12));
    assert_eq!(header.pulling_resistance, Some(1e3));
    assert_eq!(header.slew_lower_threshold_pct_rise, 20.0);
    assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
    println!("typ_1p20V_25C header: {header:?}");
}

#[test]
fn missing_units_are_errors() {
    let error = header("library (x) {\n  capacitive_load_unit (1, pf);\n}\n").unwrap_err();
    assert!(error.contains("time_unit"), "{error}");

    let error = header("library (x) {\n  time_unit : \"1ns\";\n}\n").unwrap_err();
    assert!(error.contains("capacitive_load_unit"), "{error}");
    println!("missing time and capacitance units refused");
}

#[test]
fn unknown_units_are_named() {
    let error =
        header("library (x) {\n  time_unit : \"1min\";\n  capacitive_load_unit (1, pf);\n}\n")
            .unwrap_err();
    assert_eq!(error, "unknown time_unit \"1min\"");

    let error =
        header("library (x) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1, pH);\n}\n")
            .unwrap_err();
    assert!(error.contains("pH"), "{error}");

    let text = "library (x) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1, ff);\n  leakage_power_unit : \"1pJ\";\n}\n";
    assert_eq!(header(text).unwrap_err(), "unknown leakage_power_unit \"1pJ\"");
    println!("unknown units refused by name");
}

#[test]
fn defaults_when_absent() {
    let header =
        header("library (x) {\n  time_unit : \"1ps\";\n  capacitive_load_unit (1, ff);\n}\n")
            .unwrap();
    assert_eq!(header.slew_derate_from_library, 1.0);
    assert_eq!(header.input_threshold_pct_rise, 50.0);
    assert_eq!(header.leakage_power, None);
    assert_eq!(header.to_watts(1.0), None);
    assert_eq!(header.capacitance, 1e-15);
    println!("absent thresholds and derate take the Liberty defaults");
}
