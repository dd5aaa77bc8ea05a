// Clear and preset arcs at one grid point against hand-built decks

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;
use std::thread;

use common::second::crossing;
use common::written_table;
use udlex::cell::Cell;
use udlex::char::clear::worst;
use udlex::kit::{Kit, corner};
use udlex::sim::clear::{arcs, asynchronous};
use udlex::sim::plan::{Grids, Plan, SIDES};
use udlex::sim::records::Record;
use udlex::sim::runner::run_session;
use udlex::sim::session::prepare;

const VDD: f64 = 1.2;
const PS: f64 = 1e-12;
const NS: f64 = 1e-9;
const SLEW: f64 = 0.4 * NS;
const LOAD: f64 = 0.05e-12;
const FAST_RAMP: f64 = 0.01 * NS / 0.6;

/// Delay and 20%-80% transition of Q and of Q_N, and the level of Q as the pin begins to move.
#[derive(Debug)]
struct Measured {
    q: (f64, f64),
    q_n: (f64, f64),
    start: f64,
}

/// One asynchronous pin of a cell and the hand-built deck that drops it.
struct Case {
    cell: &'static str,
    pin: &'static str,
    deck: &'static str,
    stored: u8,
    q_rises: bool,
}

// The tests take turns, so that the file never runs more than two ngspice processes at once.
static NGSPICE: Mutex<()> = Mutex::new(());

fn pwl(points: &[(f64, f64)]) -> String {
    assert!(points.windows(2).all(|pair| pair[0].0 < pair[1].0), "time points out of order: {points:?}");
    points.iter().map(|(time, volts)| format!("{time:.6e} {volts}")).collect::<Vec<_>>().join(" ")
}

fn level(high: u8) -> f64 {
    f64::from(high) * VDD
}

fn at(wave: &[(f64, f64)], time: f64) -> f64 {
    let after = wave.partition_point(|(sample, _)| *sample < time).clamp(1, wave.len() - 1);
    let ((t0, v0), (t1, v1)) = (wave[after - 1], wave[after]);
    v0 + (v1 - v0) * (time - t0) / (t1 - t0)
}

/// Runs the case's deck for one side state and measures it.
fn hand(kit: &Kit, case: &Case, subcircuit: &str, (slew, load): (f64, f64), clock: u8, data: u8) -> Measured {
    // store the value with the clock at 0.5 ns, then set the side state and wait for the load
    let settle = 25e-9 / 1e-12 * load;
    let mut clock_points = vec![(0.0, 0.0), (0.5 * NS - FAST_RAMP / 2.0, 0.0), (0.5 * NS + FAST_RAMP / 2.0, VDD)];
    if clock == 0 {
        clock_points.extend([(1.5 * NS - FAST_RAMP / 2.0, VDD), (1.5 * NS + FAST_RAMP / 2.0, 0.0)]);
    }
    let stored = level(case.stored);
    let data_points = [(0.0, stored), (2.0 * NS - FAST_RAMP / 2.0, stored), (2.0 * NS + FAST_RAMP / 2.0, level(data))];
    let pin_start = 3.0 * NS + settle;
    let pin_end = pin_start + slew / 0.6;
    let pin_points = [(0.0, VDD), (pin_start, VDD), (pin_end, 0.0)];
    let stop = pin_end + 2.0 * NS + settle;

    let template =
        std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/clear").join(case.deck))
            .unwrap();
    let deck = template
        .replace("{models}", &kit.models().display().to_string())
        .replace("{clock}", &pwl(&clock_points))
        .replace("{data}", &pwl(&data_points))
        .replace("{pin}", &pwl(&pin_points))
        .replace("{load}", &format!("{:.3}f", load / 1e-15))
        .replace("{stop}", &format!("{stop:.6e}"));

    // run in a folder of its own
    let name = format!(
        "udlex-clear-hand-{}-{}-{}-{:.0}-{:.0}-{clock}{data}",
        std::process::id(),
        case.cell,
        case.pin,
        slew / 1e-12,
        load / 1e-15
    );
    let folder = std::env::temp_dir().join(name);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(kit.spiceinit(), folder.join(".spiceinit")).unwrap();
    std::fs::write(folder.join("cell.sp"), subcircuit).unwrap();
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&folder)
        .env("PDK_ROOT", kit.root.parent().unwrap())
        .env("PDK", "ihp-sg13g2")
        .output()
        .expect("ngspice must be on PATH");
    let text = std::fs::read_to_string(folder.join("wave.txt")).unwrap_or_default();
    std::fs::remove_dir_all(&folder).ok();
    assert!(output.status.success() && !text.is_empty(), "ngspice failed: {}", String::from_utf8_lossy(&output.stdout));

    // measure from the waveforms
    let mut pin = Vec::new();
    let mut q = Vec::new();
    let mut q_n = Vec::new();
    for line in text.lines() {
        let fields: Vec<f64> = line.split_whitespace().map(|field| field.parse().unwrap()).collect();
        assert_eq!(fields.len(), 4, "wave.txt: {line}");
        pin.push((fields[0], fields[1]));
        q.push((fields[0], fields[2]));
        q_n.push((fields[0], fields[3]));
    }
    let half = crossing(&pin, pin_start, 0.5 * VDD, false).unwrap();
    let edge = |wave: &[(f64, f64)], rising: bool| {
        let cross = crossing(wave, pin_start, 0.5 * VDD, rising).unwrap();
        let low = crossing(wave, pin_start, 0.2 * VDD, rising).unwrap();
        let high = crossing(wave, pin_start, 0.8 * VDD, rising).unwrap();
        (cross - half, (high - low).abs())
    };
    Measured { q: edge(&q, case.q_rises), q_n: edge(&q_n, !case.q_rises), start: at(&q, pin_start) }
}

fn record<'a>(records: &'a [Record], related: &str, pin: &str, clock: u8, data: u8) -> &'a Record {
    let found: Vec<&Record> = records
        .iter()
        .filter(|record| {
            record.kind == "clear"
                && record.text("related").unwrap() == related
                && record.text("pin").unwrap() == pin
                && record.number("clock").unwrap() == f64::from(clock)
                && record.number("data").unwrap() == f64::from(data)
        })
        .collect();
    assert_eq!(found.len(), 1, "{related} to {pin} with clock {clock} and data {data}: {found:?}");
    found[0]
}

/// Runs the session of the cell at one slew and load, then every case by hand, and compares them.
fn agree(cases: &[Case]) {
    let _turn = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let kit = Kit::from_env().expect("the ihp-sg13g2 kit must be under PDK_ROOT");
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let name = cases[0].cell;
    let cell = Cell::named(root, name).unwrap();
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();

    // run the session block at one slew and load
    let mut plan = Plan::full(cell.clone(), corner("tt").unwrap());
    plan.delays = false;
    plan.capacitance = false;
    plan.tables.clear();
    plan.widths.clear();
    assert!(plan.clear);
    plan.grids = Grids { delay_slews: vec![SLEW], delay_loads: vec![LOAD], ..Grids::default() };
    let folder: PathBuf = std::env::temp_dir().join(format!("udlex-clear-session-{}-{name}", std::process::id()));
    prepare(&kit, &plan, &netlist, &folder).unwrap();
    println!("{name}: running the session in {}", folder.display());
    let records = run_session(&folder).unwrap();
    let session = records.iter().find(|record| record.kind == "session").unwrap();
    let blocks = asynchronous(&cell).unwrap().len();
    assert_eq!(session.number("transients").unwrap(), (SIDES.len() * blocks) as f64);
    std::fs::remove_dir_all(&folder).ok();

    let begin = netlist.find(&format!(".subckt {name} ")).unwrap();
    let end = begin + netlist[begin..].find(".ends").unwrap() + ".ends".len();
    let subcircuit = format!("{}\n", &netlist[begin..end]);
    let (kit, subcircuit) = (&kit, subcircuit.as_str());
    for case in cases {
        assert_eq!(case.cell, name);

        // run the hand-built deck, two side states at a time
        let mut hands = Vec::new();
        for pair in SIDES.chunks(2) {
            println!("{name}: running the hand-built {} deck for {pair:?}", case.pin);
            let measured: Vec<Measured> = thread::scope(|scope| {
                let handles: Vec<_> = pair
                    .iter()
                    .map(|&(clock, data)| scope.spawn(move || hand(kit, case, subcircuit, (SLEW, LOAD), clock, data)))
                    .collect();
                handles.into_iter().map(|handle| handle.join().unwrap()).collect()
            });
            hands.extend(pair.iter().copied().zip(measured));
        }

        // compare every side state
        let mut largest: f64 = 0.0;
        for ((clock, data), measured) in &hands {
            let stored = level(case.stored);
            assert!(
                (measured.start - stored).abs() < 0.1 * VDD,
                "Q was at {} V before {} moved, not at {stored} V",
                measured.start,
                case.pin
            );
            for (pin, (delay, transition)) in [("Q", measured.q), ("Q_N", measured.q_n)] {
                let record = record(&records, case.pin, pin, *clock, *data);
                let (session_delay, session_transition) =
                    (record.measured("delay").unwrap(), record.measured("transition").unwrap());
                println!(
                    "{} to {pin} CLK={clock} D={data}: delay {:.3} ps by the session, {:.3} ps by hand; \
                     transition {:.3} and {:.3} ps",
                    case.pin,
                    session_delay / PS,
                    delay / PS,
                    session_transition / PS,
                    transition / PS
                );
                largest = largest.max((session_delay - delay).abs()).max((session_transition - transition).abs());
            }
        }
        println!("{name} {}: largest difference {:.3} ps", case.pin, largest / PS);
        assert!(largest <= 1.0 * PS, "{}: the session and the hand-built deck differ by {:.3} ps", case.pin, largest / PS);

        // the written values are the largest delay and the largest transition by hand
        for arc in arcs(&cell).unwrap().iter().filter(|arc| arc.related == case.pin) {
            let found = worst(arc, SLEW, LOAD, &records, VDD).unwrap();
            let figures = |index: usize| -> Vec<((u8, u8), f64)> {
                hands
                    .iter()
                    .map(|(side, measured)| {
                        let (delay, transition) = if arc.pin == "Q" { measured.q } else { measured.q_n };
                        (*side, if index == 0 { delay } else { transition })
                    })
                    .collect()
            };
            for (name, pick, index) in [("delay", &found.delay, 0), ("transition", &found.transition, 1)] {
                let by_hand = figures(index).into_iter().max_by(|a, b| a.1.total_cmp(&b.1)).unwrap();
                println!(
                    "{}: largest {name} CLK={} D={} by the session, {:?} by hand",
                    arc.name(),
                    pick.clock,
                    pick.data,
                    by_hand.0
                );
                assert!(
                    (pick.value - by_hand.1).abs() <= 1.0 * PS,
                    "{} {name}: {:e} against {:e}",
                    arc.name(),
                    pick.value,
                    by_hand.1
                );
            }
        }
    }
}

#[test]
fn one_point_agrees_with_a_hand_built_deck() {
    agree(&[Case { cell: "sg13g2_dfrbp_1", pin: "RESET_B", deck: "point.sp", stored: 1, q_rises: false }]);
}

#[test]
fn one_preset_point_agrees_with_a_hand_built_deck() {
    agree(&[
        Case { cell: "sg13g2_sdfbbp_1", pin: "SET_B", deck: "preset.sp", stored: 0, q_rises: true },
        Case { cell: "sg13g2_sdfbbp_1", pin: "RESET_B", deck: "scan_clear.sp", stored: 1, q_rises: false },
    ]);
}

#[test]
fn written_reset_arcs_between_slew_rows_hold_the_largest_of_every_side_state() {
    // between the 0.04 and 0.1 ns rows the preset delays with CLK low and high lie within
    // 0.6 ps of each other, while their transitions differ by 11 ps
    let point = (0.07 * NS, 1e-15);
    let case = Case { cell: "sg13g2_dfrbp_1", pin: "RESET_B", deck: "point.sp", stored: 1, q_rises: false };
    let _turn = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let kit = Kit::from_env().expect("the ihp-sg13g2 kit must be under PDK_ROOT");
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
    let begin = netlist.find(&format!(".subckt {} ", case.cell)).unwrap();
    let end = begin + netlist[begin..].find(".ends").unwrap() + ".ends".len();
    let subcircuit = format!("{}\n", &netlist[begin..end]);

    // run every side state, two at a time
    let mut hands = Vec::new();
    for pair in SIDES.chunks(2) {
        println!("{}: running the hand-built deck at 0.07 ns and 1 fF for {pair:?}", case.cell);
        let (kit, case, subcircuit) = (&kit, &case, subcircuit.as_str());
        let measured: Vec<Measured> = thread::scope(|scope| {
            let handles: Vec<_> = pair
                .iter()
                .map(|&(clock, data)| scope.spawn(move || hand(kit, case, subcircuit, point, clock, data)))
                .collect();
            handles.into_iter().map(|handle| handle.join().unwrap()).collect()
        });
        hands.extend(pair.iter().copied().zip(measured));
    }

    // compare the largest delay and transition of every arc with the written tables
    let mut missed = Vec::new();
    let arcs = [("Q", "clear", "cell_fall", "fall_transition"), ("Q_N", "preset", "cell_rise", "rise_transition")];
    for (pin, timing_type, delay_kind, transition_kind) in arcs {
        for (kind, index) in [(delay_kind, 0), (transition_kind, 1)] {
            let states: Vec<f64> = hands
                .iter()
                .map(|(_, measured)| {
                    let (delay, transition) = if pin == "Q" { measured.q } else { measured.q_n };
                    if index == 0 { delay } else { transition }
                })
                .collect();
            let largest = states.iter().copied().fold(f64::MIN, f64::max);
            let value = written_table(case.cell, pin, timing_type, "RESET_B", kind).lookup(point.0, point.1);
            let allowed = (0.05 * largest).max(2.0 * PS);
            let line = format!(
                "RESET_B->{pin} {kind} at 0.07 ns and 1 fF: written {:.3} ps, side states {} ps, largest {:.3} ps, \
                 error {:.3} ps against {:.3} ps allowed",
                value / PS,
                states.iter().map(|state| format!("{:.3}", state / PS)).collect::<Vec<_>>().join(", "),
                largest / PS,
                (value - largest).abs() / PS,
                allowed / PS
            );
            println!("{line}");
            if (value - largest).abs() > allowed {
                missed.push(line);
            }
        }
    }
    assert!(missed.is_empty(), "{} misses:\n{}", missed.len(), missed.join("\n"));
}
