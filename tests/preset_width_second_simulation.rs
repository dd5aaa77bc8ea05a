// Second simulation of the SET_B pulse width of sg13g2_sdfbbp_1

mod common;

use std::path::Path;
use std::time::Instant;

use common::second::{Simulator, case_text, field, first_pass, pwl};
use udlex::cell::Cell;
use udlex::char::pulse_width::{largest, side_widths};
use udlex::kit::{Kit, corner};
use udlex::sim::plan::{Level, Plan, Side, TableGrid, Width, sides};
use udlex::sim::runner::run_session;
use udlex::sim::session::prepare;

const PRESET_CELL: &str = "sg13g2_sdfbbp_1";
const VDD: f64 = 1.2;
const MAX_STEP: f64 = 10e-12;
const PS: f64 = 1e-12;
const NS: f64 = 1e-9;
const SLEW: f64 = 0.01 * NS;
const FAST_RAMP: f64 = 0.01 * NS / 0.6;

/// Times of the stimulus: the clock edge that stores 0, its fall where the clock side level
/// is low, the data move to its side level, and the 50% time of the falling SET_B edge.
const STORE: f64 = 0.2 * NS;
const CLOCK_FALL: f64 = STORE + 1.0 * NS;
const DATA_MOVE: f64 = STORE + 1.5 * NS;
const PULSE: f64 = DATA_MOVE + 2.5 * NS;

/// Time after the end of the rising SET_B ramp at which Q must be high, and for how long
/// it must stay there.
const SETTLE: f64 = 0.5 * NS;
const WATCH: f64 = 1.0 * NS;

/// Widths swept on each side of the udlex value, in 1 ps steps, and how often the sweep
/// may grow by as many again to find a boundary that lies outside.
const REACH: i32 = 5;
const WIDENINGS: usize = 4;

/// Level samples of Q in one run, in volts.
#[derive(Clone, Copy, Debug)]
struct Samples {
    held: f64,
    observed: f64,
    lowest: f64,
    highest: f64,
}

/// Whether the preset took: Q past 50% at the observation time and within 10% of VDD of VDD
/// from there to the end of the run.
fn preset(samples: &Samples) -> bool {
    samples.observed >= VDD / 2.0 && samples.lowest >= 0.9 * VDD
}

fn level(high: u8) -> f64 {
    f64::from(high) * VDD
}

struct Bench {
    simulator: Simulator,
    template: String,
}

impl Bench {
    fn new() -> Bench {
        Bench {
            simulator: Simulator::new(PRESET_CELL, "udlex-preset-second"),
            template: case_text("preset_width_second", "bench.sp"),
        }
    }

    /// Runs a low SET_B pulse `width` wide between its 50% points, after a clock edge stored 0
    /// and CLK and D moved to the levels of `side`, and returns the level samples of Q.
    fn probe(&self, side: Side, width: f64) -> Samples {
        let ramp = SLEW / 0.6;
        assert!(width > ramp, "a pulse of {:.3} ps is no trapezoid", width / PS);

        // the clock stores 0 and stays high, or falls again
        let mut clock = vec![(0.0, 0.0), (STORE - FAST_RAMP / 2.0, 0.0), (STORE + FAST_RAMP / 2.0, VDD)];
        if side.clock == 0 {
            clock.extend([(CLOCK_FALL - FAST_RAMP / 2.0, VDD), (CLOCK_FALL + FAST_RAMP / 2.0, 0.0)]);
        }
        let data = [(0.0, 0.0), (DATA_MOVE - FAST_RAMP / 2.0, 0.0), (DATA_MOVE + FAST_RAMP / 2.0, level(side.data))];
        let end = PULSE + width + ramp / 2.0;
        let set = [
            (0.0, VDD),
            (PULSE - ramp / 2.0, VDD),
            (PULSE + ramp / 2.0, 0.0),
            (PULSE + width - ramp / 2.0, 0.0),
            (end, VDD),
        ];
        let observe = end + SETTLE;
        let stop = observe + WATCH;
        let deck = self
            .template
            .replace("{models}", &self.simulator.models())
            .replace("{vdd}", &VDD.to_string())
            .replace("{clock}", &pwl(&clock))
            .replace("{data}", &pwl(&data))
            .replace("{set}", &pwl(&set))
            .replace("{step}", &format!("{:.3}p", MAX_STEP / PS))
            .replace("{stop}", &format!("{stop:.6e}"))
            .replace("{quiet}", &format!("{:.6e}", DATA_MOVE + 0.5 * NS))
            .replace("{pulse_start}", &format!("{:.6e}", PULSE - ramp / 2.0))
            .replace("{observe}", &format!("{observe:.6e}"));
        let name = format!("SET_B low with CLK={} D={} at {:.3} ps", side.clock, side.data, width / PS);
        let fields = self.simulator.simulate(&name, &deck);
        let read = |key: &str| field(&fields, key).unwrap_or_else(|error| panic!("{name}: {error}"));
        let samples = Samples {
            held: read("held"),
            observed: read("observed"),
            lowest: read("lowest"),
            highest: read("highest"),
        };
        assert!(samples.held < 0.1 * VDD, "{name}: Q is at {:.3} V before the pulse", samples.held);
        samples
    }
}

/// Searches the SET_B low width at one slew in every side state with udlex, and returns the
/// width of each side state in the order of `sides()`.
fn udlex_widths(slew: f64) -> Vec<f64> {
    let kit = Kit::from_env().expect("the ihp-sg13g2 kit must be under PDK_ROOT");
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let cell = Cell::named(root, PRESET_CELL).unwrap();
    let width = Width { pin: "SET_B".into(), level: Level::Low };
    let mut plan = Plan::full(cell, corner("tt").unwrap());
    plan.delays = false;
    plan.clear = false;
    plan.capacitance = false;
    plan.tables.clear();
    plan.widths = vec![width.clone()];
    plan.grids.tables.insert(width.name(), TableGrid { data: vec![slew], clock: vec![slew] });

    let folder = std::env::temp_dir().join(format!("udlex-preset-session-{}", std::process::id()));
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
    prepare(&kit, &plan, &netlist, &folder).unwrap();
    println!("udlex session of {} at {:.3} ns: running {}", width.name(), slew / NS, folder.display());
    let records = run_session(&folder).unwrap_or_else(|error| panic!("{error:#}"));
    std::fs::remove_dir_all(&folder).ok();
    side_widths(&width, 1, &records).unwrap_or_else(|error| panic!("{error:#}")).remove(0)
}

/// Sweeps the width in 1 ps steps around `centre`, two runs at a time, growing the sweep
/// while the first pass lies outside, and returns the first passing width and its step.
fn sweep(bench: &Bench, side: Side, centre: f64) -> (f64, i32) {
    let started = Instant::now();

    // probe each step, and grow the sweep while the boundary lies outside
    let passes = |step: i32| {
        let width = centre + step as f64 * PS;
        let samples = bench.probe(side, width);
        println!(
            "CLK={} D={}: {:9.3} ps {} (Q {:.3} V at the observation, {:.3} to {:.3} V after, {:.1} s)",
            side.clock,
            side.data,
            width / PS,
            if preset(&samples) { "pass" } else { "fail" },
            samples.observed,
            samples.lowest,
            samples.highest,
            started.elapsed().as_secs_f64()
        );
        (preset(&samples), ())
    };
    let first = first_pass(-REACH..=REACH, REACH, WIDENINGS, passes, |_| ())
        .unwrap_or_else(|error| panic!("CLK={} D={}: {error}", side.clock, side.data));
    (centre + first.offset as f64 * PS, first.offset)
}

#[test]
fn preset_width_agrees_with_a_second_simulation() {
    let bench = Bench::new();
    let started = Instant::now();

    // find the worst side state with udlex
    let widths = udlex_widths(SLEW);
    for (side, width) in sides().iter().zip(&widths) {
        println!(
            "udlex: SET_B low at {:.3} ns with CLK={} D={}: {:.3} ps",
            SLEW / NS,
            side.clock,
            side.data,
            width / PS
        );
    }
    let (side, written) = largest(&widths);
    println!(
        "udlex: largest with CLK={} D={}: {:.3} ps, {:.1} s",
        side.clock,
        side.data,
        written / PS,
        started.elapsed().as_secs_f64()
    );

    // sweep that side state in the second simulation
    let (found, step) = sweep(&bench, side, written);
    println!(
        "CLK={} D={}: udlex {:.3} ps, first pass of the sweep {:.3} ps, {:.1} s",
        side.clock,
        side.data,
        written / PS,
        found / PS,
        started.elapsed().as_secs_f64()
    );
    assert!(
        step.abs() <= 1,
        "udlex gives {:.3} ps, the second simulation first passes at {:.3} ps",
        written / PS,
        found / PS
    );
}

#[test]
fn a_preset_needs_q_past_half_and_near_the_rail() {
    let good = Samples { held: 0.0, observed: 1.19, lowest: 1.15, highest: 1.2 };
    assert!(preset(&good));
    assert!(!preset(&Samples { observed: VDD / 2.0 - 1e-6, ..good }));
    assert!(preset(&Samples { observed: VDD / 2.0, lowest: 0.9 * VDD, ..good }));
    assert!(!preset(&Samples { lowest: 0.9 * VDD - 1e-6, ..good }));
    assert!(!preset(&Samples { observed: 0.0, lowest: 0.0, highest: 0.01, ..good }));
}
