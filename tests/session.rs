// A small session on the kit, from deck to Liberty

use std::path::Path;
use std::process::Command;
use udlex::cell::Cell;
use udlex::char::fit;
use udlex::kit::{Kit, corner};
use udlex::liberty::{numbers, write_string};
use udlex::sim::plan::{Grids, Plan, TableGrid};
use udlex::sim::runner::run_session;
use udlex::sim::session::prepare;

#[test]
fn a_small_grid_gives_a_complete_cell() {
    let kit = Kit::from_env().expect("the ihp-sg13g2 kit must be under PDK_ROOT");
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let cell = Cell::named(root, "sg13g2_dfrbpq_2").unwrap();
    let mut plan = Plan::full(cell.clone(), corner("tt").unwrap());
    plan.grids = Grids {
        delay_slews: vec![0.01e-9, 0.4e-9],
        delay_loads: vec![1e-15, 0.1e-12],
        constraint: TableGrid { data: vec![0.01e-9], clock: vec![0.01e-9, 0.4e-9] },
        ..Grids::default()
    };
    for width in &plan.widths {
        plan.grids.tables.insert(width.name(), TableGrid { data: vec![0.01e-9], clock: vec![0.01e-9] });
    }

    let folder = std::env::temp_dir().join(format!("udlex-session-{}", std::process::id()));
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
    prepare(&kit, &plan, &netlist, &folder).unwrap();
    println!("running {}", folder.display());
    let records = run_session(&folder).unwrap();

    let session = records.iter().find(|record| record.kind == "session").unwrap();
    let transients = session.number("transients").unwrap();
    println!("{transients} transients");
    for record in records.iter().filter(|record| record.kind == "constraint" || record.kind == "width") {
        assert_eq!(record.number("status").unwrap(), 1.0, "{}", record.source);
        assert!(record.number("transients").unwrap() <= 12.0 + record.number("widen").unwrap());
    }

    let result = fit(&cell, &plan.corner, 1.0, &plan.grids, &records, &[], "test").unwrap();
    assert!(result.left_out.is_empty(), "{:?}", result.left_out);
    let text = write_string(&result.library);
    let library = &result.library;
    let group = library.group("cell", "sg13g2_dfrbpq_2").unwrap();

    // setup at the fastest slews lies between 50 and 250 ps and hold below 100 ps, the ranges of the kit's tables
    let pin = group.group("pin", "D").unwrap();
    for timing in pin.groups_of("timing") {
        let kind = timing.get("timing_type").unwrap().text().to_string();
        let values = timing.groups().next().unwrap().get_complex("values").unwrap();
        let first = numbers(&values[0]).unwrap()[0];
        println!("{kind}: {first} ns at the fastest slews");
        match kind.as_str() {
            "setup_rising" => assert!((0.05..0.25).contains(&first), "{first}"),
            "hold_rising" => assert!((-0.2..0.1).contains(&first), "{first}"),
            other => panic!("unexpected {other}"),
        }
    }

    // a heavier load gives a longer delay, a slower clock too
    assert_eq!(pin.groups_of("timing").count(), 2);
    let output = group.group("pin", "Q").unwrap();
    let timing = output.groups_of("timing").next().unwrap();
    let rise = timing.groups().find(|table| table.kind == "cell_rise").unwrap();
    let rows = rise.get_complex("values").unwrap();
    let (fast, slow) = (numbers(&rows[0]).unwrap(), numbers(&rows[1]).unwrap());
    assert!(fast[1] > fast[0] && slow[0] > fast[0], "{fast:?} {slow:?}");

    // the reset clears Q later under a heavier load
    let clear = output.groups_of("timing").find(|timing| timing.get("timing_type").unwrap().text() == "clear").unwrap();
    assert_eq!(clear.get("related_pin").unwrap().text(), "RESET_B");
    let rows = clear.groups().find(|table| table.kind == "cell_fall").unwrap().get_complex("values").unwrap();
    let fast = numbers(&rows[0]).unwrap();
    println!("clear arc at the fastest slew: {fast:?} ns");
    assert!(fast[1] > fast[0] && fast[0] > 0.0, "{fast:?}");
    assert!(text.contains("rise_capacitance"));

    // read the library in OpenSTA and time the reset port through the clear arc
    let liberty = folder.join("cell.lib");
    std::fs::write(&liberty, &text).unwrap();
    let cases = root.join("tests/cases/clear");
    let output = Command::new("sta")
        .args(["-no_init", "-exit"])
        .arg(cases.join("reset_path.tcl"))
        .env("LIBERTY", &liberty)
        .env("NETLIST", cases.join("reset_path.v"))
        .output()
        .expect("sta (OpenSTA) must be on PATH");
    let report = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    println!("{report}");
    assert!(output.status.success() && !report.to_lowercase().contains("warning"), "{report}");
    assert!(report.contains("rst_n (in)") && report.contains("flop/Q (sg13g2_dfrbpq_2)"), "{report}");

    // the pulse widths at the fastest slew lie between 30 and 300 ps, each on its own pin
    for (pin, kinds) in [("CLK", vec!["rise_constraint", "fall_constraint"]), ("RESET_B", vec!["fall_constraint"])] {
        let pin = group.group("pin", pin).unwrap();
        let timing = pin
            .groups_of("timing")
            .find(|timing| timing.get("timing_type").unwrap().text() == "min_pulse_width")
            .unwrap();
        assert_eq!(timing.get("related_pin").unwrap().text(), pin.name().unwrap());
        let found: Vec<&str> = timing.groups().map(|table| table.kind.as_str()).collect();
        assert_eq!(found, kinds);
        for table in timing.groups() {
            let width = numbers(&table.get_complex("values").unwrap()[0]).unwrap()[0];
            println!("{} {}: {width} ns", pin.name().unwrap(), table.kind);
            assert!((0.03..0.3).contains(&width), "{width}");
        }
    }
    std::fs::remove_dir_all(&folder).ok();
}
