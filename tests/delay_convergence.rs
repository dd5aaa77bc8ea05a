// Delay and clear arcs at the session's tolerances against tighter ones

mod common;

use std::collections::BTreeMap;
use std::path::Path;
use std::thread;

use common::second::in_slot;
use udlex::cell::Cell;
use udlex::kit::{Kit, corner};
use udlex::sim::plan::{Accuracy, Grids, Plan};
use udlex::sim::records::Record;
use udlex::sim::runner::run_session;
use udlex::sim::session::prepare;

const PS: f64 = 1e-12;
const NS: f64 = 1e-9;
const FF: f64 = 1e-15;

/// The delay and transition of every delay and clear record, keyed by arc, side state, slew
/// and load.
fn figures(records: &[Record]) -> BTreeMap<String, (f64, f64)> {
    let mut found = BTreeMap::new();
    for record in records.iter().filter(|record| record.kind == "delay" || record.kind == "clear") {
        let side = match record.kind.as_str() {
            "clear" => format!(" CLK={} D={}", record.number("clock").unwrap(), record.number("data").unwrap()),
            _ => String::new(),
        };
        let key = format!(
            "{}->{} {}{side} at {:.3} ns and {:.1} fF",
            record.text("related").unwrap(),
            record.text("pin").unwrap(),
            record.text("edge").unwrap(),
            record.number("slew").unwrap() / NS,
            record.number("load").unwrap() / FF
        );
        let measured = (record.measured("delay").unwrap(), record.measured("transition").unwrap());
        assert!(found.insert(key.clone(), measured).is_none(), "{key} was printed twice");
    }
    found
}

/// Runs the delay and clear blocks of `cell` at 1 fF, where the transitions are shortest, at
/// the given tolerances and maximum step.
fn session(cell: &Cell, accuracy: Accuracy, step: f64, label: &str) -> BTreeMap<String, (f64, f64)> {
    let kit = Kit::from_env().expect("the ihp-sg13g2 kit must be under PDK_ROOT");
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
    let mut plan = Plan::full(cell.clone(), corner("tt").unwrap());
    plan.capacitance = false;
    plan.tables.clear();
    plan.widths.clear();
    plan.accuracy = accuracy;
    plan.bisection.step = step;
    plan.grids = Grids { delay_slews: vec![0.07 * NS, 2.5 * NS], delay_loads: vec![1.0 * FF], ..Grids::default() };

    let folder = std::env::temp_dir().join(format!("udlex-convergence-{}-{}-{label}", std::process::id(), cell.cell));
    prepare(&kit, &plan, &netlist, &folder).unwrap();
    println!("{} {label}: running the delay and clear blocks in {}", cell.cell, folder.display());
    let records = in_slot(|| run_session(&folder)).unwrap();
    std::fs::remove_dir_all(&folder).ok();
    figures(&records)
}

#[test]
fn a_tenth_of_reltol_and_half_the_step_move_no_figure_by_a_tenth_of_the_bound() {
    let cell = Cell::named(Path::new(env!("CARGO_MANIFEST_DIR")), "sg13g2_dfrbp_1").unwrap();
    let today = Accuracy::default();
    let tighter = Accuracy { reltol: today.reltol / 10.0, ..today };
    let (session_figures, tight_figures) = thread::scope(|scope| {
        let session_run = scope.spawn(|| session(&cell, today, 10.0 * PS, "session"));
        let tight_run = scope.spawn(|| session(&cell, tighter, 5.0 * PS, "tight"));
        (session_run.join().unwrap(), tight_run.join().unwrap())
    });
    assert_eq!(
        session_figures.keys().collect::<Vec<_>>(),
        tight_figures.keys().collect::<Vec<_>>(),
        "both runs must print the same arcs"
    );
    assert_eq!(session_figures.len(), 2 * 2 * 2 + 2 * 2 * 4, "two slews, two outputs, two edges or four side states");

    // compare each figure, bound a tenth of the larger of 5% and 2 ps
    let mut worst: f64 = 0.0;
    for (key, (delay, transition)) in &session_figures {
        let (tight_delay, tight_transition) = tight_figures[key];
        for (name, figure, reference) in [("delay", delay, tight_delay), ("transition", transition, tight_transition)] {
            let limit = 0.1 * (0.05 * reference).max(2.0 * PS);
            let moved = (figure - reference).abs();
            println!(
                "{key} {name}: {:.3} ps at the session's tolerances, {:.3} ps tighter, moved {:.3} ps of {:.3} ps",
                figure / PS,
                reference / PS,
                moved / PS,
                limit / PS
            );
            assert!(moved <= limit, "{key} {name} moved {:.3} ps, more than {:.3} ps", moved / PS, limit / PS);
            worst = worst.max(moved / limit);
        }
    }
    println!("largest move {worst:.3} of a tenth of the bound");
}
