// Recovery and removal of RESET_B in ngspice

use std::path::{Path, PathBuf};
use udlex::cell::Cell;
use udlex::kit::{Kit, corner};
use udlex::sim::constraint::{check_block, opening, probe_block, switch_pin};
use udlex::sim::plan::{Plan, TableGrid};
use udlex::sim::records::Record;
use udlex::sim::runner::run_session;
use udlex::sim::session::{prepare, write_decks};
use udlex::sim::start::state_index;
use udlex::sim::template::si;

const CELL: &str = "sg13g2_dfrbp_1";
const RECOVERY: &str = "recovery_rising:RESET_B:rise";
const REMOVAL: &str = "removal_rising:RESET_B:rise";
const SLEW: f64 = 0.01e-9;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("reset-{name}"));
    std::fs::remove_dir_all(&folder).ok();
    folder
}

/// Both RESET_B tables at one slew pair, alone in their session.
fn plan() -> Plan {
    let cell = Cell::named(root(), CELL).unwrap();
    let names = [RECOVERY.to_string(), REMOVAL.to_string()];
    let mut plan = Plan::full(cell, corner("tt").unwrap()).only_tables(&names).unwrap();
    for name in names {
        plan.grids.tables.insert(name, TableGrid { data: vec![SLEW], clock: vec![SLEW] });
    }
    plan
}

fn found<'a>(records: &'a [Record], table: &str) -> &'a Record {
    let mine: Vec<&Record> = records
        .iter()
        .filter(|record| record.kind == "constraint" && record.text("table").unwrap() == table)
        .collect();
    assert_eq!(mine.len(), 1, "{table}");
    mine[0]
}

#[test]
fn recovery_and_removal_widen_and_stop_under_the_tolerance() {
    let kit = Kit::from_env().expect("the ihp-sg13g2 kit must be under PDK_ROOT");
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
    let place = folder("searches");
    prepare(&kit, &plan(), &netlist, &place).unwrap();
    println!("running {}", place.display());
    let records = run_session(&place).unwrap();

    // Each boundary lies outside the first bracket of 0 to 100 ps, so each search widens,
    // and each stops once its bracket is under 0.5 ps, one halving after it was over
    let recovery = found(&records, RECOVERY);
    let removal = found(&records, REMOVAL);
    for record in [recovery, removal] {
        let (high, low) = (record.number("value").unwrap(), record.number("low").unwrap());
        let widened = record.number("widen").unwrap();
        println!("{}: {:.3} to {:.3} ps after {widened} widenings", record.text("table").unwrap(), low * 1e12, high * 1e12);
        assert_eq!(record.number("status").unwrap(), 1.0, "{}", record.source);
        assert!(widened >= 1.0, "{}", record.source);
        assert!(high - low < 0.5e-12 && 2.0 * (high - low) > 0.5e-12, "{}", record.source);
        assert_eq!(record.number("transients").unwrap(), 12.0 + widened, "{}", record.source);
    }

    // Released before the edge, the reset must let the clock capture; released after it, it
    // must keep Q low, so the two boundaries bound a window of positive width
    let recovery_ps = recovery.number("value").unwrap() * 1e12;
    let removal_ps = removal.number("value").unwrap() * 1e12;
    assert!(recovery_ps > 0.0 && removal_ps < 0.0, "{recovery_ps} {removal_ps}");
    assert!(recovery_ps + removal_ps > 0.0, "{recovery_ps} {removal_ps}");
}

/// Outcomes of single removal probes at each offset, judged as a removal run and, for
/// comparison, as a run that only has to end at its level.
fn removal_outcomes(offsets: &[f64]) -> Vec<(f64, bool, bool)> {
    let kit = Kit::from_env().unwrap();
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
    let plan = plan();
    let place = folder("probes");
    let nets = write_decks(&kit, &plan, &netlist, &udlex::sim::session::Models::Kit, &place).unwrap();
    let removal = plan.tables.iter().find(|table| table.name() == REMOVAL).unwrap();
    let (stored, level, ..) = removal.waveform();
    let probe = probe_block(&plan, &nets, "RESET_B", state_index(stored, level), "u_r", 1).unwrap();

    let mut script = String::from("* removal probes\n.control\nset num_threads=1\nsetplot const\nlet u_total = 0\n");
    script.push_str(&opening(&plan, &nets, &[SLEW]).unwrap());
    script.push_str(&switch_pin(&plan, &nets, "RESET_B", &[removal], 1).unwrap());
    script.push_str(&check_block(&plan, removal).unwrap());
    let reach = offsets.iter().fold(0.0f64, |far, offset| far.max(offset.abs())) + 0.25e-9;
    script.push_str(&format!(
        "let u_j = 0\nlet u_r = 0\nlet u_tref = u_trefs_rise[0]\nlet u_qslew = u_qslews_rise[0]\nlet u_sd = {}\nlet u_sc = {}\n",
        si(SLEW),
        si(SLEW)
    ));
    for (index, offset) in offsets.iter().enumerate() {
        for keep in [1, 0] {
            script.push_str(&format!("let u_keep = {keep}\nlet u_reach = {}\nlet u_tmax = 1e-11\nlet u_x = {}\n", si(reach), si(*offset)));
            script.push_str(&probe);
            script.push_str(&format!("setplot const\nlet u_total = u_total + 1\necho udlex probe table=removal i={index} j={keep} stage=0 offset=$&u_x pass=$&u_pass\n"));
        }
    }
    script.push_str("echo udlex session transients=$&u_total\nquit\n.endc\n.end\n");
    std::fs::write(place.join("session.sp"), script).unwrap();
    println!("running {}", place.display());
    let records = run_session(&place).unwrap();

    let outcome = |index: usize, keep: usize| {
        let record = records
            .iter()
            .find(|record| {
                record.kind == "probe" && record.number("i").unwrap() as usize == index && record.number("j").unwrap() as usize == keep
            })
            .unwrap_or_else(|| panic!("no probe {index} {keep}"));
        record.number("pass").unwrap() == 1.0
    };
    offsets.iter().enumerate().map(|(index, offset)| (*offset, outcome(index, 1), outcome(index, 0))).collect()
}

#[test]
fn removal_outcomes_of_the_cell_change_once() {
    // Offsets on both sides of the removal boundary near -103 ps; on this cell Q either keeps
    // its level or is captured, so both judgements agree at every offset
    let offsets: Vec<f64> = (0..8).map(|step| (-110.0 + 2.0 * step as f64) * 1e-12).collect();
    let outcomes = removal_outcomes(&offsets);
    for (offset, removal, level) in &outcomes {
        println!("offset {:.1} ps: removal {removal}, ends at its level {level}", offset * 1e12);
    }
    let passes: Vec<bool> = outcomes.iter().map(|(_, removal, _)| *removal).collect();
    assert!(!passes[0] && *passes.last().unwrap(), "{passes:?}");
    assert_eq!(passes.windows(2).filter(|pair| pair[0] != pair[1]).count(), 1, "{passes:?}");
    for (_, removal, level) in &outcomes {
        assert!(!removal || *level);
    }
}

/// A stand-in for the cell whose Q leaves ground by `dip` volts for 0.1 ns right after the
/// measured clock edge of a pulse start and comes back, while its storage node stays at 0.
fn dipping_cell(dip: f64) -> String {
    format!(
        ".subckt {CELL} Q Q_N CLK D RESET_B VDD VSS
Rclk CLK VSS 1meg
Rd D VSS 1meg
Rreset RESET_B VSS 1meg
Rstate net5 VSS 1k
Eq Q VSS ndip VSS 1
Vdip ndip VSS pwl(0 0 9.30n 0 9.35n {dip} 9.40n {dip} 9.45n 0)
Eqn Q_N VSS VDD VSS 1
.ends
"
    )
}

/// Outcome of one removal probe on the stand-in, judged as a removal run and as a run that
/// only has to end at its level.
fn stand_in_outcome(dip: f64) -> (bool, bool) {
    let kit = Kit::from_env().unwrap();
    let mut plan = plan();
    plan.start = udlex::sim::start::Start::Pulse;
    let place = folder(&format!("dip-{}", (dip * 1000.0).round()));
    let nets = write_decks(&kit, &plan, &dipping_cell(dip), &udlex::sim::session::Models::Kit, &place).unwrap();
    let removal = plan.tables.iter().find(|table| table.name() == REMOVAL).unwrap();
    let probe = probe_block(&plan, &nets, "RESET_B", 0, "u_r", 1).unwrap();

    // The measured clock edge of a pulse start at 0.01 ns slew comes at 9.225 ns; a reference
    // delay of 0.2 ns puts the whole dip before the output is judged settled
    let mut script = String::from("* removal probe on a stand-in\n.control\nset num_threads=1\nsetplot const\nlet u_total = 0\n");
    script.push_str("let u_pulse = 1\nsource pulse_RESET_B.sp\n");
    script.push_str(&check_block(&plan, removal).unwrap());
    script.push_str(&format!("let u_r = 0\nlet u_tref = 2e-10\nlet u_qslew = 2e-11\nlet u_sd = {}\nlet u_sc = {}\n", si(SLEW), si(SLEW)));
    for keep in [1, 0] {
        script.push_str(&format!("let u_keep = {keep}\nlet u_reach = 5e-10\nlet u_tmax = 1e-11\nlet u_x = 2e-10\n"));
        script.push_str(&probe);
        script.push_str(&format!("setplot const\nlet u_total = u_total + 1\necho udlex probe table=removal i=0 j={keep} stage=0 offset=$&u_x pass=$&u_pass\n"));
    }
    script.push_str("echo udlex session transients=$&u_total\nquit\n.endc\n.end\n");
    std::fs::write(place.join("session.sp"), script).unwrap();
    let records = run_session(&place).unwrap();
    let pass = |keep: f64| {
        let record = records.iter().find(|record| record.kind == "probe" && record.number("j").unwrap() == keep).unwrap();
        record.number("pass").unwrap() == 1.0
    };
    (pass(1.0), pass(0.0))
}

#[test]
fn a_removal_run_fails_when_q_dips_past_a_tenth_of_vdd() {
    // A dip of 0.13 V, just past 10% of 1.2 V, fails the removal run though Q comes back to
    // its level in time; a dip of 0.11 V, just under, passes
    for (dip, expected) in [(0.13, false), (0.11, true), (0.6, false)] {
        let (removal, level) = stand_in_outcome(dip);
        println!("dip {dip} V: removal {removal}, ends at its level {level}");
        assert_eq!(removal, expected, "dip {dip} V");
        assert!(level, "dip {dip} V");
    }
}
