// The verify search against the characterised tables

mod common;

use std::path::Path;
use udlex::cell::Cell;
use udlex::kit::{Kit, corner};
use common::value;
use udlex::liberty::read_file;
use udlex::sim::plan::{Check, Edge, Table};
use udlex::sim::records::parse_log;
use udlex::sim::session::Models;
use udlex::verify::{Allowed, Coverage, Outcome, Point, decide, points, search};

/// Searches a grid point of the committed setup table of a rising D edge once more, and
/// once against the falling edge's value, which a swapped edge would have written there.
#[test]
fn a_second_search_agrees_with_the_table_and_catches_a_swapped_edge() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env().expect("the ihp-sg13g2 kit must be under PDK_ROOT");
    let cell = Cell::named(root, "sg13g2_dfrbpq_2").unwrap();
    let library = read_file(&root.join("lib/tt/sg13g2_dfrbpq_2.lib")).unwrap();
    let pin = library.group("cell", "sg13g2_dfrbpq_2").unwrap().group("pin", "D").unwrap();

    let (data_slew, clock_slew) = (0.25e-9, 1.8e-9);
    let rise = value(pin, "setup_rising", "rise_constraint", 0.25, 1.8);
    let fall = value(pin, "setup_rising", "fall_constraint", 0.25, 1.8);
    let allowed = Allowed::from_limits(&root.join("signoff/udlex.limits.toml"), "tt").unwrap();
    println!("setup at 0.25 ns data, 1.8 ns clock: rise {:.2} ps, fall {:.2} ps", rise * 1e12, fall * 1e12);
    assert!((rise - fall).abs() > 3.0 * allowed.of(rise), "the edges must differ for the test to mean anything");

    let table = Table { check: Check::Setup, pin: "D".into(), related: "CLK".into(), edge: Edge::Rise, forces: None };
    let points = [
        Point { table: table.clone(), data_slew, clock_slew, written: rise },
        Point { table, data_slew, clock_slew, written: fall },
    ];
    let folder = std::env::temp_dir().join(format!("udlex-verify-search-{}", std::process::id()));
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
    let ratios = search(&kit, cell, corner("tt").unwrap(), &netlist, &Models::Kit, &points, &allowed, &folder).unwrap();
    std::fs::remove_dir_all(&folder).ok();

    println!("ratios {ratios:?}");
    assert!(ratios[0].1 <= 0.25, "the same point searched again gives {}", ratios[0].1);
    assert!(ratios[1].1 > 1.0, "the falling edge's value passes for the rising edge: {}", ratios[1].1);
}

/// Decides the interval middle of the fastest slews of the committed setup table of a rising
/// D edge, as `udlex verify --intervals` does.
#[test]
fn the_fastest_interval_middle_is_decided_in_four_transients() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env().expect("the ihp-sg13g2 kit must be under PDK_ROOT");
    let cell = Cell::named(root, "sg13g2_dfrbp_1").unwrap();
    let library = read_file(&root.join("lib/tt/sg13g2_dfrbp_1.lib")).unwrap();
    let middles: Vec<Point> = points(&library, &cell, Coverage::Intervals)
        .unwrap()
        .into_iter()
        .filter(|point| point.table.name() == "setup_rising:D:rise")
        .collect();
    let point = middles[0].clone();
    assert!(middles.iter().all(|other| other.data_slew >= point.data_slew && other.clock_slew >= point.clock_slew));
    let allowed = Allowed::from_limits(&root.join("signoff/udlex.limits.toml"), "tt").unwrap();
    println!(
        "setup at {:.4} ns data, {:.4} ns clock: written {:.2} ps, allowed {:.2} ps",
        point.data_slew * 1e9,
        point.clock_slew * 1e9,
        point.written * 1e12,
        point.allowed(&allowed) * 1e12
    );

    let folder = std::env::temp_dir().join(format!("udlex-verify-decide-{}", std::process::id()));
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
    let outcomes =
        decide(&kit, cell, corner("tt").unwrap(), &netlist, &Models::Kit, &[point], &allowed, &folder).unwrap();
    let log = std::fs::read_to_string(folder.join("part0/session.log")).unwrap();
    std::fs::remove_dir_all(&folder).ok();
    let records = parse_log(&log, "session.log").unwrap();
    let decision = records.iter().find(|record| record.kind == "decision").expect("no decision line");
    for probe in records.iter().filter(|record| record.kind == "probe") {
        let number = |key: &str| probe.number(key).unwrap();
        println!("probe {} at {:.2} ps: pass {}", number("stage"), number("offset") * 1e12, number("pass"));
    }

    println!("outcome {outcomes:?}, decision in {} transients", decision.number("transients").unwrap());
    assert_eq!(outcomes[0].1, Outcome::Decided);
    assert_eq!(decision.number("transients").unwrap(), 4.0);
    assert!(!records.iter().any(|record| record.kind == "constraint"), "a decided middle was searched");
}
