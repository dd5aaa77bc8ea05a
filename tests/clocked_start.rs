// Seeded start against a clock pulse in every probe

use std::path::Path;
use udlex::cell::Cell;
use udlex::kit::{Kit, corner};
use udlex::pending;
use udlex::sim::constraint::{check_block, opening, probe_block};
use udlex::sim::plan::{Check, Edge, Grids, Plan, Table};
use udlex::sim::records::{Record, read_jsonl};
use udlex::sim::runner::run_session;
use udlex::sim::session::{Models, write_decks};
use udlex::sim::start::{LEADS, Net, Start, load_block, seed_vectors, state_index};
use udlex::sim::template::{compose, si};

/// A point of a seeded search: its slews and the ends of its final bracket, in seconds.
#[derive(Clone, Debug)]
struct Bracket {
    table: Table,
    data_slew: f64,
    clock_slew: f64,
    low: f64,
    high: f64,
    reach: f64,
}

/// A slew in ns as the grid gives it.
fn ns(seconds: f64) -> f64 {
    (seconds * 1e13).round() / 1e4
}

fn table(check: Check, edge: Edge) -> Table {
    Table { check, pin: "D".into(), related: "CLK".into(), edge, forces: None }
}

/// Runs each bracket end once with a clock pulse before the measured edges, at the step of
/// the search, and returns the pass of the lower and the upper end of each point.
fn pulse_outcomes(name: &str, brackets: &[Bracket]) -> Vec<(bool, bool)> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env().expect("the ihp-sg13g2 kit must be under PDK_ROOT");
    let cell = Cell::named(root, "sg13g2_dfrbp_1").unwrap();
    let mut plan = Plan::full(cell, corner("tt").unwrap());
    plan.delays = false;
    plan.clear = false;
    plan.capacitance = false;
    plan.start = Start::Pulse;

    let mut slews: Vec<f64> = Vec::new();
    for bracket in brackets {
        if !slews.iter().any(|slew| (slew - bracket.clock_slew).abs() < 1e-18) {
            slews.push(bracket.clock_slew);
        }
    }
    let folder = std::env::temp_dir().join(format!("udlex-clocked-{name}-{}", std::process::id()));
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
    let nets = write_decks(&kit, &plan, &netlist, &Models::Kit, &folder).unwrap();

    let mut script = String::from(
        "* pulse start at the ends of seeded brackets\n.control\nset num_threads=1\nsetplot const\nlet u_total = 0\n",
    );
    script.push_str(&opening(&plan, &nets, &slews).unwrap());
    script.push_str(&compose("u_refcol", &(0..slews.len()).map(|column| column as f64).collect::<Vec<_>>()));
    for (index, bracket) in brackets.iter().enumerate() {
        let column = slews.iter().position(|slew| (slew - bracket.clock_slew).abs() < 1e-18).unwrap();
        let (stored, data, _, _, reference) = bracket.table.waveform();
        script.push_str(&check_block(&plan, &bracket.table).unwrap());
        script.push_str(&format!(
            "let u_r = {column}\nlet u_tref = u_trefs_{edge}[u_r]\nlet u_qslew = u_qslews_{edge}[u_r]\nlet u_sd = {}\nlet u_sc = {}\n",
            si(bracket.data_slew),
            si(bracket.clock_slew),
            edge = reference.name()
        ));
        for (stage, offset) in [bracket.low, bracket.high].into_iter().enumerate() {
            script.push_str(&format!(
                "let u_x = {}\nlet u_reach = {}\nlet u_tmax = 1e-11\n",
                si(offset),
                si(bracket.reach)
            ));
            script.push_str(
                &probe_block(&plan, &nets, "D", state_index(stored, data), &column.to_string(), slews.len()).unwrap(),
            );
            script.push_str(&format!(
                "let u_total = u_total + 1\necho udlex probe table={} i={index} j={column} stage={stage} offset=$&u_x pass=$&u_pass held=$&u_stateok\n",
                bracket.table.name()
            ));
        }
    }
    script.push_str("echo udlex session transients=$&u_total\nquit\n.endc\n.end\n");
    std::fs::write(folder.join("session.sp"), script).unwrap();
    let records = run_session(&folder).unwrap_or_else(|error| panic!("{error:#}"));
    std::fs::remove_dir_all(&folder).ok();

    let probes: Vec<&Record> = records.iter().filter(|record| record.kind == "probe").collect();
    assert_eq!(probes.len(), 2 * brackets.len());
    for probe in &probes {
        assert_eq!(probe.number("held").unwrap(), 1.0, "{}: the pulse did not store the value", probe.source);
    }
    probes
        .chunks(2)
        .map(|pair| (pair[0].number("pass").unwrap() == 1.0, pair[1].number("pass").unwrap() == 1.0))
        .collect()
}

/// The final brackets of the committed constraint measurements at the given slews in ns.
fn committed_brackets(points: &[(Table, f64, f64)]) -> Vec<Bracket> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let cell = Cell::named(root, "sg13g2_dfrbp_1").unwrap();
    let grids = Grids::for_cell(&cell);
    let records = read_jsonl(&root.join("tests/cases/sample/sg13g2_dfrbp_1.tt.jsonl")).unwrap();
    let mut brackets = Vec::new();
    for (table, data_ns, clock_ns) in points {
        let grid = grids.table(&table.name());
        let position = |slews: &[f64], ns: f64| {
            slews.iter().position(|slew| (slew - ns * 1e-9).abs() < 1e-15).expect("a grid slew")
        };
        let (i, j) = (position(&grid.data, *data_ns), position(&grid.clock, *clock_ns));
        let record = records
            .iter()
            .find(|record| {
                record.kind == "constraint"
                    && record.text("table").unwrap() == table.name()
                    && record.number("i").unwrap() as usize == i
                    && record.number("j").unwrap() as usize == j
            })
            .unwrap_or_else(|| panic!("no measurement of {} at ({data_ns}, {clock_ns}) ns", table.name()));
        assert_eq!(record.number("status").unwrap(), 1.0, "{}", record.source);
        brackets.push(Bracket {
            table: table.clone(),
            data_slew: data_ns * 1e-9,
            clock_slew: clock_ns * 1e-9,
            low: record.number("low").unwrap(),
            high: record.number("value").unwrap(),
            reach: record.number("reach").unwrap(),
        });
    }
    brackets
}

/// A clock pulse in every probe must fail at the lower and pass at the upper end of the
/// final bracket of the committed searches, which start from seeds.
#[test]
fn a_pulse_in_every_probe_agrees_with_the_seeded_brackets() {
    let points = [
        (table(Check::Setup, Edge::Rise), 2.5, 2.5),
        (table(Check::Setup, Edge::Fall), 2.5, 2.5),
        (table(Check::Hold, Edge::Rise), 2.5, 2.5),
        (table(Check::Hold, Edge::Fall), 2.5, 2.5),
        (table(Check::Hold, Edge::Rise), 0.25, 0.01),
        (table(Check::Setup, Edge::Fall), 0.1, 0.55),
    ];
    let brackets = committed_brackets(&points);
    let outcomes = pulse_outcomes("brackets", &brackets);
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let rows = pending::read(&root.join("signoff/pending")).unwrap();
    let mut wrong = Vec::new();
    for (bracket, (low, high)) in brackets.iter().zip(&outcomes) {
        let key =
            format!("miss:clocked_start/{}@{},{}", bracket.table.name(), ns(bracket.data_slew), ns(bracket.clock_slew));
        let listed = rows.iter().any(|row| row.key == key);
        let agrees = !*low && *high;
        println!(
            "{} at ({} ns, {} ns): bracket {:.3} to {:.3} ps, pulse start {} below and {} above",
            bracket.table.name(),
            ns(bracket.data_slew),
            ns(bracket.clock_slew),
            bracket.low * 1e12,
            bracket.high * 1e12,
            if *low { "passes" } else { "fails" },
            if *high { "passes" } else { "fails" }
        );
        match (agrees, listed) {
            (false, false) => wrong.push(format!("{key} disagrees and is not listed")),
            (false, true) => println!("{key} stands on the pending list"),
            (true, true) => wrong.push(format!("{key} agrees now; remove its row")),
            (true, false) => {}
        }
    }
    assert!(wrong.is_empty(), "{wrong:#?}");
}

/// Runs one seeded setup probe with the storage node started at `level` times VDD and
/// returns whether the start check passed.
fn start_check(stored: u8, level: f64) -> bool {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env().expect("the ihp-sg13g2 kit must be under PDK_ROOT");
    let cell = Cell::named(root, "sg13g2_dfrbp_1").unwrap();
    let edge = if stored == 0 { Edge::Rise } else { Edge::Fall };
    let mut plan = Plan::full(cell, corner("tt").unwrap());
    plan.delays = false;
    plan.clear = false;
    plan.capacitance = false;
    plan.tables = vec![table(Check::Setup, edge)];
    let folder = std::env::temp_dir().join(format!("udlex-start-check-{stored}-{level}-{}", std::process::id()));
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
    let nets = write_decks(&kit, &plan, &netlist, &Models::Kit, &folder).unwrap();

    let mut script = String::from("* start check\n.control\nset num_threads=1\nsetplot const\nlet u_total = 0\n");
    script.push_str(&opening(&plan, &nets, &[0.1e-9]).unwrap());
    script.push_str(&check_block(&plan, &plan.tables[0]).unwrap());
    script
        .push_str("let u_tref = u_trefs_rise[0]\nlet u_qslew = u_qslews_rise[0]\nlet u_sd = 1e-10\nlet u_sc = 1e-10\n");
    script.push_str("let u_x = 3e-10\nlet u_reach = 5.5e-10\nlet u_tmax = 1e-11\n");

    // give every kept seed of the storage node the level under test
    script.push_str(&format!("let u_seed_net5 = u_seed_net5 * 0 + {}\n", level * plan.corner.vdd));
    script.push_str(&probe_block(&plan, &nets, "D", state_index(stored, stored), "0", 1).unwrap());
    script.push_str("let u_total = u_total + 1\necho udlex probe table=start i=0 j=0 stage=0 offset=$&u_x pass=$&u_pass held=$&u_stateok\n");
    script.push_str("echo udlex session transients=$&u_total\nquit\n.endc\n.end\n");
    std::fs::write(folder.join("session.sp"), script).unwrap();
    let records = run_session(&folder).unwrap_or_else(|error| panic!("{error:#}"));
    std::fs::remove_dir_all(&folder).ok();
    let probe = records.iter().find(|record| record.kind == "probe").unwrap();
    println!("stored {stored}, storage node at {level} VDD: held {}", probe.number("held").unwrap());
    probe.number("held").unwrap() == 1.0
}

#[test]
fn a_storage_node_just_past_a_tenth_of_vdd_fails_the_start() {
    assert!(start_check(1, 0.91));
    assert!(!start_check(1, 0.89));
    assert!(start_check(0, 0.09));
    assert!(!start_check(0, 0.11));
}

/// The seed of each run is the one kept nearest its own lead, within the kept leads.
#[test]
fn a_run_takes_the_seed_kept_nearest_its_lead() {
    let nets = [Net { node: "xdut.net1".into(), param: "s_net1".into() }];
    let mut script = String::from("* seed choice\n.param s_net1=0\nr1 a 0 1k\nv1 a 0 1\n.control\n");
    script.push_str(&seed_vectors(&nets, 2));
    script.push_str(&format!("let u_seed_net1 = vector({})\n", 4 * 2 * LEADS));
    let cases = [(0.0, 0), (0.2e-9, 0), (0.32e-9, 0), (0.33e-9, 1), (5.94e-9, 23), (5.96e-9, 23), (20e-9, 23)];
    for (lead, _) in cases {
        script.push_str(&format!("let u_lead = {lead:e}\n"));
        script.push_str(&load_block(&nets, "3", "1", 2));
        script.push_str("echo seed kk=$&u_kk n=$&u_n v=$&u_v\n");
    }
    script.push_str("quit\n.endc\n.end\n");

    let folder = std::env::temp_dir().join(format!("udlex-seed-choice-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("choice.sp"), script).unwrap();
    let output = std::process::Command::new("ngspice").args(["-b", "choice.sp"]).current_dir(&folder).output().unwrap();
    std::fs::remove_dir_all(&folder).ok();
    let text = String::from_utf8_lossy(&output.stdout);
    let found: Vec<(usize, usize, usize)> = text
        .lines()
        .filter_map(|line| line.strip_prefix("seed "))
        .map(|line| {
            let field = |key: &str| -> f64 {
                let word = line.split_whitespace().find_map(|word| word.strip_prefix(key)).unwrap();
                word.parse().unwrap()
            };
            (field("kk=") as usize, field("n=") as usize, field("v=") as usize)
        })
        .collect();
    assert_eq!(found.len(), cases.len(), "{text}");
    for ((lead, expected), (kk, n, value)) in cases.iter().zip(&found) {
        println!("lead {lead:e} s: seed {kk}, vector index {n}");
        assert_eq!(kk, expected, "lead {lead:e}");
        assert_eq!(*n, (3 * 2 + 1) * LEADS + expected);
        assert_eq!(value, n, "the seed parameter takes the entry it indexes");
    }
}
