// Second simulation of the SCE setup of sg13g2_sdfrbp_2

mod common;

use std::ops::RangeInclusive;
use std::path::Path;
use std::thread;
use std::time::Instant;

use common::pushout::{self, Delay, Point, Samples, VDD, held, level};
use common::second::{Simulator, case_text, field, in_slot, pwl};
use udlex::cell::Cell;
use udlex::kit::{Kit, corner};
use udlex::sim::plan::{Plan, TableGrid};
use udlex::sim::records::{Record, parse_log};
use udlex::sim::runner::run_session;
use udlex::sim::session::prepare;

const CELL: &str = "sg13g2_sdfrbp_2";
const TABLE: &str = "setup_rising:SCE:rise";
const MAX_STEP: f64 = 10e-12;
const PS: f64 = 1e-12;
const NS: f64 = 1e-9;
const PULSE_START: f64 = 0.1 * NS;
const PULSE_HIGH: f64 = 1.0 * NS;
const GAP: f64 = 8.0 * NS;
const SETTLED: f64 = 2.0 * NS;

/// SCE and CLK slew of the point, in ns.
const SLEW_NS: f64 = 0.01;
const RAMP: f64 = SLEW_NS * NS / 0.6;

/// The window in which Q must stay near its rail, as `udlex sim` judges it, and the longer
/// run that shows whether Q leaves the rail again later.
const SETTLE_WINDOW: f64 = 0.3 * NS;
const LONG_WINDOW: f64 = 1.0 * NS;


/// One setting of the SCE search. SCE rises, so the flip-flop stores D through a clock pulse
/// of its own with SCE low and must capture SCD at the measured edge. D and SCD are held at
/// opposite levels, so a capture through the wrong input of the mux shows as a failure.
/// Note that in the second setting Q still falls from about 240 ps on, but later than 1.1
/// reference delays, so the pushout criterion sets its boundary about 20 ps later.
#[derive(Clone, Debug)]
struct Setting {
    number: usize,
    data: u8,
    scan: u8,
    /// Swept offsets in ps, placed around the boundary that a coarse pass in 20 ps steps found
    window: RangeInclusive<i32>,
}

fn settings() -> [Setting; 2] {
    [
        Setting { number: 1, data: 0, scan: 1, window: 192..=207 },
        Setting { number: 2, data: 1, scan: 0, window: 250..=265 },
    ]
}

impl Setting {
    fn name(&self) -> String {
        format!("{TABLE} ({SLEW_NS}, {SLEW_NS}) setting {} (D={}, SCD={})", self.number, self.data, self.scan)
    }

    fn captures(&self) -> bool {
        self.scan == 1
    }

    fn stored(&self) -> bool {
        self.data == 1
    }
}

fn pulse_end() -> f64 {
    PULSE_START + 2.0 * RAMP + PULSE_HIGH
}

/// The 50% time of the measured clock edge, GAP after the 50% time of the pulse's fall.
fn edge() -> f64 {
    pulse_end() - RAMP / 2.0 + GAP
}

/// From here on the slave node must hold the stored value.
fn quiet() -> f64 {
    pulse_end() + 0.2 * NS
}

/// SCE low from the start, then a straight rising ramp centred on `centre`.
fn enable(centre: f64) -> Vec<(f64, f64)> {
    vec![(0.0, 0.0), (centre - RAMP / 2.0, 0.0), (centre + RAMP / 2.0, VDD)]
}

/// The first passing offset of both settings, which is the later one.
fn later(first: i32, second: i32) -> i32 {
    first.max(second)
}

/// Whether the first pass of the sweep lies within 1 ps of the udlex value.
fn agrees(found: f64, udlex: f64) -> bool {
    (found - udlex).abs() <= 1.0 * PS
}

/// The value of the one found search of the SCE table in a session's records, in seconds.
fn session_value(records: &[Record]) -> Result<f64, String> {
    let mine: Vec<&Record> = records
        .iter()
        .filter(|record| record.kind == "constraint" && record.text("table").is_ok_and(|table| table == TABLE))
        .collect();
    let [record] = mine[..] else {
        return Err(format!("{} searches of {TABLE} in the session, not one", mine.len()));
    };
    // status 1 means that every run of either setting found its stored value on the storage
    // node before the measured edges; status 6 would name a lost one
    let status = record.number("status").map_err(|error| error.to_string())?;
    if status != 1.0 {
        return Err(format!("{}: the search of {TABLE} ended with status {status}", record.source));
    }

    // every probe runs one setting or both, so both ran where runs outnumber probes
    let probes = records.iter().filter(|record| record.kind == "probe").count();
    let runs = record.number("transients").map_err(|error| error.to_string())? as usize;
    if runs <= probes || runs > 2 * probes {
        return Err(format!("{}: {runs} runs for {probes} probes of two settings", record.source));
    }
    record.measured("value").map_err(|error| error.to_string())
}

/// Searches the SCE table at one slew pair with udlex, in one of the two ngspice slots.
fn udlex_value() -> Result<f64, String> {
    let kit = Kit::from_env().expect("the ihp-sg13g2 kit must be under PDK_ROOT");
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let cell = Cell::named(root, CELL).unwrap();
    let mut plan = Plan::full(cell, corner("tt").unwrap()).only_tables(&[TABLE.to_string()]).unwrap();
    plan.grids.tables.insert(TABLE.to_string(), TableGrid { data: vec![SLEW_NS * NS], clock: vec![SLEW_NS * NS] });

    let folder = std::env::temp_dir().join(format!("udlex-sce-session-{}", std::process::id()));
    std::fs::remove_dir_all(&folder).ok();
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
    prepare(&kit, &plan, &netlist, &folder).unwrap();
    println!("udlex session of {TABLE} at {SLEW_NS} ns: running {}", folder.display());
    let records = in_slot(|| run_session(&folder)).map_err(|error| format!("{error:#}"))?;
    std::fs::remove_dir_all(&folder).ok();
    session_value(&records)
}

struct Bench {
    simulator: Simulator,
    template: String,
    reference: String,
    probe: String,
}

impl Bench {
    fn new() -> Bench {
        let read = |name: &str| case_text("sce_second", name);
        Bench {
            simulator: Simulator::new(CELL, "udlex-sce-second"),
            template: read("bench.sp"),
            reference: read("reference.ctl"),
            probe: read("probe.ctl"),
        }
    }

    /// A pulse that stores D, then the measured rising edge.
    fn clock(&self) -> Vec<(f64, f64)> {
        let high = PULSE_START + RAMP;
        vec![
            (0.0, 0.0),
            (PULSE_START, 0.0),
            (high, VDD),
            (high + PULSE_HIGH, VDD),
            (pulse_end(), 0.0),
            (edge() - RAMP / 2.0, 0.0),
            (edge() + RAMP / 2.0, VDD),
        ]
    }

    fn deck(&self, setting: &Setting, moved: f64, stop: f64, measures: &str) -> String {
        self.template
            .replace("{models}", &self.simulator.models())
            .replace("{vdd}", &VDD.to_string())
            .replace("{clock}", &pwl(&self.clock()))
            .replace("{d}", &level(setting.stored()).to_string())
            .replace("{scd}", &level(setting.captures()).to_string())
            .replace("{enable}", &pwl(&enable(moved)))
            .replace("{step}", &format!("{:.3}p", MAX_STEP / PS))
            .replace("{stop}", &format!("{stop:.6e}"))
            .replace("{measures}", measures)
    }

    /// Measures the clock to Q delay and Q slew with SCE high from 2 ns before the clock edge.
    fn reference(&self, setting: &Setting) -> Delay {
        let measures = self
            .reference
            .replace("{quiet}", &format!("{:.6e}", quiet()))
            .replace("{edge_start}", &format!("{:.6e}", edge() - RAMP / 2.0))
            .replace("{clock_time}", &format!("{:.6e}", edge()))
            .replace("{direction}", if setting.captures() { "rise" } else { "fall" })
            .replace("{half}", &(0.5 * VDD).to_string())
            .replace("{low}", &(0.2 * VDD).to_string())
            .replace("{high}", &(0.8 * VDD).to_string());
        let name = format!("{} reference", setting.name());
        let deck = self.deck(setting, edge() - SETTLED, edge() + 3.0 * NS, &measures);
        let fields = self.simulator.simulate(&name, &deck);
        let read = |key: &str| field(&fields, key).unwrap_or_else(|error| panic!("{name}: {error}"));
        let (low, high) = (read("held_low"), read("held_high"));
        assert!(held(low, high, setting.stored()), "{name}: net5 is at {low:.3} to {high:.3} V before the clock edge");
        Delay { delay: read("delay"), slew: read("slew") }
    }

    /// Runs SCE rising `offset` before the clock edge and returns the level samples.
    fn probe(&self, setting: &Setting, offset: f64, reference: Delay) -> Samples {
        let moved = edge() - offset;
        assert!(moved - RAMP / 2.0 > quiet(), "{}: SCE moves before the stored value has settled", setting.name());
        let observe = edge() + 1.1 * reference.delay;
        let keep = observe + 2.0 * reference.slew;
        let stop = keep + LONG_WINDOW;
        let first_edge = (edge() - RAMP / 2.0).min(moved - RAMP / 2.0);
        let measures = self
            .probe
            .replace("{quiet}", &format!("{:.6e}", quiet()))
            .replace("{first_edge}", &format!("{first_edge:.6e}"))
            .replace("{observe}", &format!("{observe:.6e}"))
            .replace("{keep}", &format!("{keep:.6e}"))
            .replace("{settled}", &format!("{:.6e}", keep + SETTLE_WINDOW))
            .replace("{stop}", &format!("{stop:.6e}"));
        let name = format!("{} at {:.0} ps", setting.name(), offset / PS);
        let deck = self.deck(setting, moved, stop, &measures);
        let fields = self.simulator.simulate(&name, &deck);
        let samples = Samples::read(&name, &fields);
        assert!(
            held(samples.held_low, samples.held_high, setting.stored()),
            "{name}: net5 is at {:.3} to {:.3} V before the measured edges",
            samples.held_low,
            samples.held_high
        );
        samples
    }
}

/// Sweeps one setting over its window and returns its first passing offset in ps.
fn sweep(bench: &Bench, setting: &Setting, started: Instant) -> i32 {
    let reference = || bench.reference(setting);
    let probe = |offset, reference| bench.probe(setting, offset, reference);
    let point = Point { name: setting.name(), rises: setting.captures(), reference: &reference, probe: &probe };
    pushout::sweep(&point, setting.window.clone(), started).0
}


#[test]
fn sce_rise_setup_agrees_with_a_second_simulation() {
    let bench = &Bench::new();
    let started = Instant::now();

    // run the udlex session beside both sweeps
    let (udlex, passes) = thread::scope(|scope| {
        let session = scope.spawn(|| {
            let value = udlex_value();
            if let Ok(value) = value {
                println!("udlex: {TABLE} at {:.3} ps, {:.1} s", value / PS, started.elapsed().as_secs_f64());
            }
            value
        });
        let sweeps: Vec<_> =
            settings().into_iter().map(|setting| scope.spawn(move || sweep(bench, &setting, started))).collect();
        let passes: Vec<i32> = sweeps.into_iter().map(|sweep| sweep.join().unwrap()).collect();
        (session.join().unwrap(), passes)
    });
    let udlex = udlex.unwrap_or_else(|error| panic!("udlex session of {TABLE}: {error}"));

    // compare the later first pass with udlex
    let found = later(passes[0], passes[1]);
    println!(
        "{TABLE}: first passes {} ps (setting 1) and {} ps (setting 2), {} ps apart; udlex {:.3} ps; {:.1} s",
        passes[0],
        passes[1],
        (passes[0] - passes[1]).abs(),
        udlex / PS,
        started.elapsed().as_secs_f64()
    );
    assert!(
        agrees(found as f64 * PS, udlex),
        "udlex gives {:.3} ps, the later first pass of the two settings is {found} ps",
        udlex / PS
    );
}

#[test]
fn each_setting_stores_one_source_and_captures_the_other() {
    let [first, second] = settings();
    assert!(!first.stored() && first.captures());
    assert!(second.stored() && !second.captures());
}

#[test]
fn the_later_first_pass_is_taken_in_either_order() {
    assert_eq!(later(112, 147), 147);
    assert_eq!(later(147, 112), 147);
    assert_eq!(later(-3, -8), -3);
}

#[test]
fn the_first_pass_must_lie_within_a_picosecond() {
    let found = 150.0 * PS;
    assert!(agrees(found, 149.1 * PS));
    assert!(agrees(found, 150.9 * PS));
    assert!(!agrees(found, 148.99 * PS));
    assert!(!agrees(found, 151.01 * PS));
}

#[test]
fn the_session_value_is_read_or_refused() {
    let line = |table: &str, value: &str, status: u8| {
        format!(
            "udlex constraint table={table} i=0 j=0 value={value} low=1.4e-10 widen=0 transients=30 reach=0 status={status}"
        )
    };
    let probes = |count: usize| -> Vec<String> {
        (0..count).map(|stage| format!("udlex probe table={TABLE} i=0 j=0 stage={stage} offset=1e-10 pass=1")).collect()
    };
    let records = |lines: &[String]| parse_log(&lines.join("\n"), "session").unwrap();

    let mut lines = probes(20);
    lines.extend([line("hold_rising:SCE:rise", "5e-11", 1), line(TABLE, "1.405e-10", 1)]);
    assert!((session_value(&records(&lines)).unwrap() / PS - 140.5).abs() < 1e-9);

    // 30 runs take from 15 probes (both settings in each) to 29 (one setting in all but one)
    let counted = |count: usize| {
        let mut lines = probes(count);
        lines.push(line(TABLE, "1.405e-10", 1));
        session_value(&records(&lines))
    };
    assert!(counted(15).is_ok() && counted(29).is_ok());
    assert!(counted(14).unwrap_err().contains("30 runs for 14 probes"));
    assert!(counted(30).unwrap_err().contains("30 runs for 30 probes"));

    let refused = |lines: &[String], part: &str| {
        let error = session_value(&records(lines)).unwrap_err();
        assert!(error.contains(part), "{error:?} does not name {part:?}");
    };
    refused(&[], "0 searches");
    refused(&[line("hold_rising:SCE:rise", "5e-11", 1)], "0 searches");
    refused(&[line(TABLE, "1.4e-10", 1), line(TABLE, "1.5e-10", 1)], "2 searches");
    refused(&[line(TABLE, "1.4e-10", 2)], "status 2");
    let mut lines = probes(20);
    lines.push(line(TABLE, "-1e30", 1));
    refused(&lines, "measure of value failed");
    assert!(parse_log(&format!("udlex constraint table={TABLE} i=0 j=0 value=1e-10"), "session").is_err());
}
