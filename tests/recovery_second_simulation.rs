// Second simulation of RESET_B recovery and removal and the CLK pulse width

mod common;

use std::ops::RangeInclusive;
use std::path::Path;
use std::sync::Mutex;
use std::thread;
use std::time::Instant;

use common::second::{FirstPass, Simulator, boundary, case_text, field, first_pass, pwl, read_result};
use common::{index, value, values};
use udlex::liberty::{Group, read_file};

const CELL: &str = "sg13g2_dfrbp_1";
const VDD: f64 = 1.2;
const MAX_STEP: f64 = 10e-12;
const PS: f64 = 1e-12;
const NS: f64 = 1e-9;
const PULSE_START: f64 = 0.1 * NS;
const PULSE_HIGH: f64 = 1.0 * NS;
const GAP: f64 = 8.0 * NS;
const SETTLED: f64 = 2.0 * NS;
const FAST_RAMP: f64 = 0.01 * NS / 0.6;

/// Offsets swept on each side of the written value, in 1 ps steps, and how often the sweep
/// may grow by as many again to find a boundary that lies outside.
const REACH: i32 = 5;
const WIDENINGS: usize = 4;

/// Written values of `recovery_rising` (RESET_B slew and CLK slew in ns, value in ps) from a
/// `udlex sim` session of commit f1928c3 on a grid of 0.01 and 2.5 ns. They stand in only
/// while lib/tt holds no recovery table for RESET_B.
const SESSION: [(f64, f64, f64); 3] = [(0.01, 0.01, 130.859), (0.01, 2.5, -30.078), (2.5, 0.01, 612.109)];

/// A DC operating point has no clock pulse, so the floating stack nodes start at their
/// leakage level instead of where a clock phase left them.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Start {
    Pulse,
    OperatingPoint,
}

/// How the reference clock to Q delay is set up: D moving to 1 with RESET_B high, as the
/// session measures it, or RESET_B released with D at 1.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Reference {
    Data,
    Reset,
}

#[derive(Clone, Copy, Debug)]
struct Case {
    reset_slew: f64,
    clock_slew: f64,
    start: Start,
}

impl Case {
    fn name(&self) -> String {
        let start = if self.start == Start::OperatingPoint { " op" } else { "" };
        format!("recovery ({:.2}, {:.2}){start}", self.reset_slew / NS, self.clock_slew / NS)
    }

    fn clock_ramp(&self) -> f64 {
        self.clock_slew / 0.6
    }

    fn reset_ramp(&self) -> f64 {
        self.reset_slew / 0.6
    }

    fn pulse_end(&self) -> f64 {
        PULSE_START + 2.0 * self.clock_ramp() + PULSE_HIGH
    }

    /// The 50% time of the measured clock edge, GAP after the 50% time of the pulse's fall.
    fn edge(&self) -> f64 {
        self.pulse_end() - self.clock_ramp() / 2.0 + GAP
    }

    /// The 50% time of the RESET_B release at a recovery offset.
    fn release(&self, offset: f64) -> f64 {
        self.edge() - offset
    }

    /// From here on Q must show the 0 that reset stored.
    fn quiet(&self) -> f64 {
        self.pulse_end() + 0.2 * NS
    }
}

/// Clock to Q delay and Q slew (20% to 80%), in seconds.
#[derive(Clone, Copy, Debug)]
struct Delay {
    delay: f64,
    slew: f64,
}

/// Level samples of Q in one probe, in volts.
#[derive(Clone, Copy, Debug)]
struct Samples {
    held: f64,
    observed: f64,
    lowest: f64,
    highest: f64,
    lowest_short: f64,
}

/// Whether Q is past 50% at 1.1 reference delays and stays within 10% of VDD of VDD from
/// two reference slews later to the end of the run.
fn captured(samples: &Samples) -> bool {
    samples.observed >= VDD / 2.0
        && (samples.lowest - VDD).abs() <= 0.1 * VDD
        && (samples.highest - VDD).abs() <= 0.1 * VDD
}

/// The same test with the run ending 0.3 ns after the keep time.
fn captured_short(samples: &Samples) -> bool {
    samples.observed >= VDD / 2.0 && samples.lowest_short >= 0.9 * VDD
}

fn level(high: bool) -> f64 {
    if high { VDD } else { 0.0 }
}

/// A straight rail-to-rail ramp centred on `centre` after a start at the other rail.
fn ramp(rises: bool, centre: f64, length: f64) -> Vec<(f64, f64)> {
    let (from, to) = (level(!rises), level(rises));
    vec![(0.0, from), (centre - length / 2.0, from), (centre + length / 2.0, to)]
}

/// The written recovery value at a grid point, from lib/tt when it holds the table, else
/// from the session constants.
fn written(reset_ns: f64, clock_ns: f64) -> (f64, &'static str) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let library = read_file(&root.join("lib/tt").join(format!("{CELL}.lib"))).unwrap_or_else(|error| panic!("{error}"));
    let cell = library.group("cell", CELL).expect("the library must hold the cell");
    let pin = cell.group("pin", "RESET_B").expect("the cell must have a RESET_B pin");
    let kind = |timing: &Group| timing.get("timing_type").map(|value| value.text().to_string());
    if pin.groups_of("timing").any(|timing| kind(timing).as_deref() == Some("recovery_rising")) {
        return (value(pin, "recovery_rising", "rise_constraint", reset_ns, clock_ns), "lib/tt");
    }
    let (_, _, picoseconds) = SESSION
        .iter()
        .find(|(reset, clock, _)| (reset - reset_ns).abs() < 1e-9 && (clock - clock_ns).abs() < 1e-9)
        .unwrap_or_else(|| panic!("no session value at ({reset_ns}, {clock_ns})"));
    (picoseconds * PS, "session of f1928c3")
}

struct Bench {
    simulator: Simulator,
    template: String,
    reference: String,
    probe: String,
    removal: String,
    width: String,
}

impl Bench {
    fn new() -> Bench {
        let read = |name: &str| case_text("recovery_second", name);
        Bench {
            simulator: Simulator::new(CELL, "udlex-recovery-second"),
            template: read("bench.sp"),
            reference: read("reference.ctl"),
            probe: read("probe.ctl"),
            removal: read("removal.ctl"),
            width: read("width.ctl"),
        }
    }

    fn clock(&self, case: &Case) -> Vec<(f64, f64)> {
        let ramp = case.clock_ramp();
        let mut clock = vec![(0.0, 0.0)];
        if case.start == Start::Pulse {
            let high = PULSE_START + ramp;
            clock.extend([(PULSE_START, 0.0), (high, VDD), (high + PULSE_HIGH, VDD), (case.pulse_end(), 0.0)]);
        }
        clock.extend([(case.edge() - ramp / 2.0, 0.0), (case.edge() + ramp / 2.0, VDD)]);
        clock
    }

    fn deck(
        &self,
        clock: &[(f64, f64)],
        data: &[(f64, f64)],
        reset: &[(f64, f64)],
        stop: f64,
        measures: &str,
    ) -> String {
        self.template
            .replace("{models}", &self.simulator.models())
            .replace("{vdd}", &VDD.to_string())
            .replace("{clock}", &pwl(clock))
            .replace("{data}", &pwl(data))
            .replace("{reset}", &pwl(reset))
            .replace("{step}", &format!("{:.3}p", MAX_STEP / PS))
            .replace("{stop}", &format!("{stop:.6e}"))
            .replace("{measures}", measures)
    }

    /// Measures the clock to Q delay and slew of a rising Q with the measured clock edge of
    /// `case`, the moving input reaching its level 2 ns before the edge.
    fn reference(&self, case: &Case, kind: Reference) -> Delay {
        let case = Case { start: Start::Pulse, ..*case };
        let (edge, moved) = (case.edge(), case.edge() - SETTLED);
        let (data, reset) = match kind {
            Reference::Data => (ramp(true, moved, FAST_RAMP), vec![(0.0, VDD)]),
            Reference::Reset => (vec![(0.0, VDD)], ramp(true, moved, FAST_RAMP)),
        };
        let measures = self
            .reference
            .replace("{quiet}", &format!("{:.6e}", case.quiet()))
            .replace("{edge_start}", &format!("{:.6e}", edge - case.clock_ramp() / 2.0))
            .replace("{edge}", &format!("{edge:.6e}"))
            .replace("{half}", &(0.5 * VDD).to_string())
            .replace("{low}", &(0.2 * VDD).to_string())
            .replace("{high}", &(0.8 * VDD).to_string());
        let name = format!("{} reference {kind:?}", case.name());
        let deck = self.deck(&self.clock(&case), &data, &reset, edge + 3.0 * NS, &measures);
        let fields = self.simulator.simulate(&name, &deck);
        let read = |key: &str| field(&fields, key).unwrap_or_else(|error| panic!("{name}: {error}"));
        assert!(read("held") < 0.1 * VDD, "{name}: Q is at {:.3} V before the clock edge", read("held"));
        Delay { delay: read("delay"), slew: read("slew") }
    }

    /// Runs RESET_B released `offset` before the clock edge and returns the level samples.
    fn probe(&self, case: &Case, offset: f64, reference: Delay) -> Samples {
        let release = case.release(offset);
        let reset = ramp(true, release, case.reset_ramp());
        if case.start == Start::Pulse {
            assert!(
                release - case.reset_ramp() / 2.0 > case.pulse_end(),
                "{}: RESET_B rises during the pulse",
                case.name()
            );
        }
        let observe = case.edge() + 1.1 * reference.delay;
        let keep = observe + 2.0 * reference.slew;

        // watch Q until the RESET_B ramp has ended, also where it ends after the keep time
        let stop = keep.max(release + case.reset_ramp() / 2.0) + 0.3 * NS;
        let first_edge = (case.edge() - case.clock_ramp() / 2.0).min(release - case.reset_ramp() / 2.0);
        let measures = self
            .probe
            .replace("{quiet}", &format!("{:.6e}", case.quiet()))
            .replace("{first_edge}", &format!("{first_edge:.6e}"))
            .replace("{observe}", &format!("{observe:.6e}"))
            .replace("{keep}", &format!("{keep:.6e}"))
            .replace("{short_stop}", &format!("{:.6e}", keep + 0.3 * NS))
            .replace("{stop}", &format!("{stop:.6e}"));
        let name = format!("{} at {:.3} ps", case.name(), offset / PS);
        let deck = self.deck(&self.clock(case), &[(0.0, VDD)], &reset, stop, &measures);
        let fields = self.simulator.simulate(&name, &deck);
        let read = |key: &str| field(&fields, key).unwrap_or_else(|error| panic!("{name}: {error}"));
        let samples = Samples {
            held: read("held"),
            observed: read("observed"),
            lowest: read("lowest"),
            highest: read("highest"),
            lowest_short: read("lowest_short"),
        };
        assert!(samples.held < 0.1 * VDD, "{name}: Q is at {:.3} V before the measured edges", samples.held);
        samples
    }
}

/// Level extremes of Q over a whole removal run, in volts.
#[derive(Clone, Copy, Debug)]
struct Extremes {
    lowest: f64,
    highest: f64,
}

/// Whether Q stays within 10% of VDD of ground for the whole run.
fn cleared(extremes: &Extremes) -> bool {
    extremes.lowest.abs() <= 0.1 * VDD && extremes.highest.abs() <= 0.1 * VDD
}

impl Bench {
    /// Runs RESET_B released `offset` after the clock edge, with D at 1 and 0 clocked in while
    /// RESET_B is low, and returns the extremes of Q.
    fn removal_probe(&self, case: &Case, offset: f64, reference: Delay) -> Extremes {
        let release = case.edge() + offset;
        let reset = ramp(true, release, case.reset_ramp());
        let keep = case.edge() + 1.1 * reference.delay + 2.0 * reference.slew;
        let stop = keep.max(release + case.reset_ramp() / 2.0) + 0.3 * NS;
        let measures = self.removal.replace("{stop}", &format!("{stop:.6e}"));
        let name =
            format!("removal ({:.2}, {:.2}) at {:.3} ps", case.reset_slew / NS, case.clock_slew / NS, offset / PS);
        let deck = self.deck(&self.clock(case), &[(0.0, VDD)], &reset, stop, &measures);
        let fields = self.simulator.simulate(&name, &deck);
        let read = |key: &str| field(&fields, key).unwrap_or_else(|error| panic!("{name}: {error}"));
        Extremes { lowest: read("lowest"), highest: read("highest") }
    }

    /// Runs a clock pulse `width` wide between its 50% points, after a first pulse stored 0 and
    /// D rose 2 ns before, and returns the level samples of Q.
    fn width_probe(&self, case: &Case, width: f64, reference: Delay) -> Samples {
        let (edge, length) = (case.edge(), case.clock_ramp());
        assert!(width > length, "a pulse of {:.3} ps is no trapezoid", width / PS);
        let mut clock = self.clock(case);
        clock.extend([(edge + width - length / 2.0, VDD), (edge + width + length / 2.0, 0.0)]);
        let data = ramp(true, edge - SETTLED, FAST_RAMP);
        let observe = edge + 1.1 * reference.delay;
        let keep = observe + 2.0 * reference.slew;

        // watch Q for 1 ns after the pulse, so a master that fell back shows
        let stop = keep.max(edge + width + length / 2.0) + 1.0 * NS;
        let measures = self
            .width
            .replace("{quiet}", &format!("{:.6e}", case.quiet()))
            .replace("{edge_start}", &format!("{:.6e}", edge - length / 2.0))
            .replace("{observe}", &format!("{observe:.6e}"))
            .replace("{keep}", &format!("{keep:.6e}"))
            .replace("{stop}", &format!("{stop:.6e}"));
        let name = format!("clock pulse ({:.2}) at {:.3} ps", case.clock_slew / NS, width / PS);
        let deck = self.deck(&clock, &data, &[(0.0, VDD)], stop, &measures);
        let fields = self.simulator.simulate(&name, &deck);
        let read = |key: &str| field(&fields, key).unwrap_or_else(|error| panic!("{name}: {error}"));
        let lowest = read("lowest");
        let samples = Samples {
            held: read("held"),
            observed: read("observed"),
            lowest,
            highest: read("highest"),
            lowest_short: lowest,
        };
        assert!(samples.held < 0.1 * VDD, "{name}: Q is at {:.3} V before the measured pulse", samples.held);
        samples
    }
}

/// The written high pulse width of CLK at a slew, in seconds.
fn written_width(slew_ns: f64) -> f64 {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let library = read_file(&root.join("lib/tt").join(format!("{CELL}.lib"))).unwrap_or_else(|error| panic!("{error}"));
    let cell = library.group("cell", CELL).expect("the library must hold the cell");
    let pin = cell.group("pin", "CLK").expect("the cell must have a CLK pin");
    let timing = pin
        .groups_of("timing")
        .find(|timing| timing.get("timing_type").map(|value| value.text()) == Some("min_pulse_width"))
        .expect("CLK must have a min_pulse_width arc");
    let table = timing.groups().find(|table| table.kind == "rise_constraint").expect("no high pulse width");
    let position = index(table, 1).iter().position(|slew| (slew - slew_ns).abs() < 1e-9).expect("no such slew");
    values(table)[0][position] * NS
}

/// The written removal value of RESET_B at a grid point, in seconds.
fn written_removal(reset_ns: f64, clock_ns: f64) -> f64 {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let library = read_file(&root.join("lib/tt").join(format!("{CELL}.lib"))).unwrap_or_else(|error| panic!("{error}"));
    let cell = library.group("cell", CELL).expect("the library must hold the cell");
    let pin = cell.group("pin", "RESET_B").expect("the cell must have a RESET_B pin");
    value(pin, "removal_rising", "rise_constraint", reset_ns, clock_ns)
}

/// Sweeps the value in 1 ps steps around `written`, growing the sweep while the first pass
/// lies outside, and returns the first passing value and its step.
fn sweep_values(name: &str, written: f64, probe: &(dyn Fn(f64) -> (bool, String) + Sync)) -> (f64, i32) {
    let started = Instant::now();

    // probe each step, and grow the sweep while the boundary lies outside
    let passes = |step: i32| {
        let value = written + step as f64 * PS;
        let (pass, detail) = probe(value);
        println!(
            "{name}: {:9.3} ps {} ({detail}, {:.1} s)",
            value / PS,
            if pass { "pass" } else { "fail" },
            started.elapsed().as_secs_f64()
        );
        (pass, ())
    };
    let first =
        first_pass(-REACH..=REACH, REACH, WIDENINGS, passes, |_| ()).unwrap_or_else(|error| panic!("{name}: {error}"));

    // take the first pass
    let step = first.offset;
    let found = written + step as f64 * PS;
    println!("{name}: first pass at {:.3} ps, {:.1} s", found / PS, started.elapsed().as_secs_f64());
    (found, step)
}

/// The outcome of a sweep: the first passing offset, the reference it used, and the steps
/// at which a run ending 0.3 ns after the keep time would judge otherwise.
struct Sweep {
    found: f64,
    step: i32,
    reference: Delay,
    short_differs: Vec<i32>,
}

/// Sweeps the RESET_B offset in 1 ps steps around the written value, probing two at a time.
fn sweep(bench: &Bench, case: &Case, written: f64) -> Sweep {
    let started = Instant::now();
    let reference = bench.reference(case, Reference::Data);
    let released = bench.reference(case, Reference::Reset);
    println!(
        "{}: reference delay {:.3} ps, slew {:.3} ps (RESET_B released instead: {:.3} ps, {:.3} ps)",
        case.name(),
        reference.delay / PS,
        reference.slew / PS,
        released.delay / PS,
        released.slew / PS
    );

    // probe each step, and grow the sweep while the boundary lies outside
    let passes = |step: i32| {
        let offset = written + step as f64 * PS;
        let samples = bench.probe(case, offset, reference);
        println!(
            "{}: {:9.3} ps {} (Q {:.3} V at 1.1 delays, {:.3} to {:.3} V after, {:.1} s)",
            case.name(),
            offset / PS,
            if captured(&samples) { "pass" } else { "fail" },
            samples.observed,
            samples.lowest,
            samples.highest,
            started.elapsed().as_secs_f64()
        );
        (captured(&samples), samples)
    };
    let first = first_pass(-REACH..=REACH, REACH, WIDENINGS, passes, |_| ())
        .unwrap_or_else(|error| panic!("{}: {error}", case.name()));

    // take the first pass
    let (step, samples) = (first.offset, first.samples);
    let found = written + step as f64 * PS;
    let short_differs = samples
        .iter()
        .filter(|(_, samples)| captured_short(samples) != captured(samples))
        .map(|(step, _)| *step)
        .collect();
    println!("{}: first pass at {:.3} ps, {:.1} s", case.name(), found / PS, started.elapsed().as_secs_f64());

    // interpolate the offset at which Q is at 50% after 1.1 delays, where that decides
    let (before, after) = (samples[&(step - 1)].observed, samples[&step].observed);
    if before < VDD / 2.0 {
        let crossing = found - PS * (after - VDD / 2.0) / (after - before);
        println!("{}: Q reaches 50% at 1.1 delays near {:.3} ps", case.name(), crossing / PS);
    }
    Sweep { found, step, reference, short_differs }
}

#[test]
fn recovery_agrees_with_a_second_simulation() {
    let bench = Bench::new();
    let started = Instant::now();
    let points = [(0.01, 0.01), (2.5, 0.01)];

    // sweep every point
    let results: Vec<(Case, f64, &str, Sweep)> = thread::scope(|scope| {
        let handles: Vec<_> = points
            .iter()
            .map(|&(reset_ns, clock_ns)| {
                let (written, source) = written(reset_ns, clock_ns);
                let case = Case { reset_slew: reset_ns * NS, clock_slew: clock_ns * NS, start: Start::Pulse };
                println!("{}: written {:.3} ps ({source})", case.name(), written / PS);
                let bench = &bench;
                scope.spawn(move || (case, written, source, sweep(bench, &case, written)))
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap()).collect()
    });

    // compare with the written values
    for (case, written, source, sweep) in &results {
        println!(
            "{}: written {:.3} ps ({source}), first pass {:.3} ps, reference {:.3} ps",
            case.name(),
            written / PS,
            sweep.found / PS,
            sweep.reference.delay / PS
        );
        if !sweep.short_differs.is_empty() {
            println!(
                "{}: a run ending 0.3 ns after the keep time judges steps {:?} otherwise",
                case.name(),
                sweep.short_differs
            );
        }
    }
    println!("{} points in {:.1} s", results.len(), started.elapsed().as_secs_f64());
    for (case, written, _, sweep) in &results {
        assert!(
            sweep.step.abs() <= 1,
            "{}: written {:.3} ps, first pass {:.3} ps",
            case.name(),
            written / PS,
            sweep.found / PS
        );
    }
}

#[test]
fn an_operating_point_start_keeps_the_recovery_boundary() {
    let bench = Bench::new();
    let (written, source) = written(0.01, 0.01);
    let case = Case { reset_slew: 0.01 * NS, clock_slew: 0.01 * NS, start: Start::OperatingPoint };
    println!("{}: written {:.3} ps ({source})", case.name(), written / PS);
    let sweep = sweep(&bench, &case, written);
    println!("{}: written {:.3} ps, first pass {:.3} ps", case.name(), written / PS, sweep.found / PS);
    assert!(
        sweep.step.abs() <= 1,
        "{}: an operating point start moves the boundary from {:.3} ps to {:.3} ps",
        case.name(),
        written / PS,
        sweep.found / PS
    );
}

#[test]
fn a_capture_needs_q_past_half_and_near_the_rail() {
    let good = Samples { held: 0.0, observed: 0.7, lowest: 1.15, highest: 1.2, lowest_short: 1.15 };
    assert!(captured(&good));
    assert!(!captured(&Samples { observed: VDD / 2.0 - 1e-6, ..good }));
    assert!(captured(&Samples { observed: VDD / 2.0, ..good }));
    assert!(!captured(&Samples { lowest: 0.9 * VDD - 1e-6, ..good }));
    assert!(captured(&Samples { lowest: 0.9 * VDD + 1e-6, ..good }));
    assert!(!captured(&Samples { highest: 1.1 * VDD + 1e-6, ..good }));
    assert!(captured(&Samples { highest: 1.1 * VDD - 1e-6, ..good }));
    assert!(!captured_short(&Samples { lowest_short: 0.9 * VDD - 1e-6, ..good }));
    assert!(captured_short(&Samples { lowest_short: 0.9 * VDD + 1e-6, lowest: 0.5, ..good }));
}

#[test]
fn removal_agrees_with_a_second_simulation() {
    let bench = Bench::new();
    let case = Case { reset_slew: 0.01 * NS, clock_slew: 0.01 * NS, start: Start::Pulse };
    let written = written_removal(0.01, 0.01);
    let name = "removal (0.01, 0.01)";
    let reference = bench.reference(&case, Reference::Data);
    println!(
        "{name}: written {:.3} ps, reference delay {:.3} ps, slew {:.3} ps",
        written / PS,
        reference.delay / PS,
        reference.slew / PS
    );
    let (found, step) = sweep_values(name, written, &|offset| {
        let extremes = bench.removal_probe(&case, offset, reference);
        (cleared(&extremes), format!("Q {:.3} to {:.3} V", extremes.lowest, extremes.highest))
    });
    println!("{name}: written {:.3} ps, first pass {:.3} ps", written / PS, found / PS);
    assert!(step.abs() <= 1, "{name}: written {:.3} ps, first pass {:.3} ps", written / PS, found / PS);
}

#[test]
fn clock_pulse_width_agrees_with_a_second_simulation() {
    let bench = Bench::new();
    let case = Case { reset_slew: 0.01 * NS, clock_slew: 0.01 * NS, start: Start::Pulse };
    let written = written_width(0.01);
    let name = "clock high pulse (0.01)";
    let reference = bench.reference(&case, Reference::Data);
    println!(
        "{name}: written {:.3} ps, reference delay {:.3} ps, slew {:.3} ps",
        written / PS,
        reference.delay / PS,
        reference.slew / PS
    );
    let (found, step) = sweep_values(name, written, &|width| {
        let samples = bench.width_probe(&case, width, reference);
        let detail = format!(
            "Q {:.3} V at 1.1 delays, {:.3} to {:.3} V after",
            samples.observed, samples.lowest, samples.highest
        );
        (captured(&samples), detail)
    });
    println!("{name}: written {:.3} ps, first pass {:.3} ps", written / PS, found / PS);
    assert!(step.abs() <= 1, "{name}: written {:.3} ps, first pass {:.3} ps", written / PS, found / PS);
}

#[test]
fn a_removal_keeps_q_near_ground() {
    let quiet = Extremes { lowest: -0.01, highest: 0.02 };
    assert!(cleared(&quiet));
    assert!(!cleared(&Extremes { highest: 0.1 * VDD + 1e-6, ..quiet }));
    assert!(cleared(&Extremes { highest: 0.1 * VDD - 1e-6, ..quiet }));
    assert!(!cleared(&Extremes { lowest: -0.1 * VDD - 1e-6, ..quiet }));
    assert!(cleared(&Extremes { lowest: -0.1 * VDD + 1e-6, ..quiet }));
    assert!(!cleared(&Extremes { lowest: 0.0, highest: VDD }));
}

#[test]
fn the_written_removal_and_pulse_width_are_read() {
    assert!((written_removal(0.01, 0.01) / PS + 103.125).abs() < 1e-6);
    assert!((written_width(0.01) / PS - 111.328).abs() < 1e-6);
}

// shared runner in common/second.rs

#[test]
fn the_boundary_is_the_first_pass_of_a_clean_sweep() {
    let sweep = |outcomes: &[(i32, bool)]| boundary(&outcomes.iter().copied().collect());
    assert_eq!(sweep(&[(-1, false), (0, false), (1, true), (2, true)]), Ok(1));
    assert_eq!(sweep(&[(2, true), (-1, false), (1, true), (0, false)]), Ok(1));
    assert_eq!(sweep(&[(0, false), (1, true)]), Ok(1));
    assert!(sweep(&[(0, false), (1, false)]).is_err());
    assert!(sweep(&[(0, true), (1, true)]).is_err());
    assert!(sweep(&[(0, false), (1, true), (2, false), (3, true)]).is_err());
    assert!(sweep(&[(0, false), (2, true)]).is_err());
    assert!(sweep(&[]).is_err());
}

/// Runs the generic sweep with `passes` standing in for the probes, with the reach and
/// widenings of this file, and returns its result with the offsets probed and the ranges
/// added, each in the order they came.
fn stand_in(
    window: RangeInclusive<i32>,
    passes: impl Fn(i32) -> bool + Sync,
) -> (Result<FirstPass<i32>, String>, Vec<i32>, Vec<RangeInclusive<i32>>) {
    let probed = Mutex::new(Vec::new());
    let mut added = Vec::new();
    let first = first_pass(
        window,
        REACH,
        WIDENINGS,
        |offset| {
            probed.lock().unwrap().push(offset);
            (passes(offset), 10 * offset)
        },
        |offsets| added.push(offsets.clone()),
    );
    let mut probed = probed.into_inner().unwrap();
    println!("stand-in sweep: {:?} after {added:?}", first.as_ref().map(|first| first.offset));

    // check each range was probed whole before the next
    let mut start = 0;
    for range in std::iter::once(-REACH..=REACH).chain(added.iter().cloned()) {
        let count = range.clone().count();
        probed[start..start + count].sort();
        assert_eq!(probed[start..start + count], range.collect::<Vec<_>>());
        start += count;
    }
    assert_eq!(start, probed.len());
    (first, probed, added)
}

#[test]
fn a_boundary_inside_the_window_needs_no_widening() {
    let (first, probed, added) = stand_in(-REACH..=REACH, |offset| offset >= 2);
    let first = first.unwrap();
    assert_eq!((first.offset, first.widenings), (2, 0));
    assert_eq!(first.samples.keys().copied().collect::<Vec<_>>(), (-5..=5).collect::<Vec<_>>());
    assert_eq!(first.samples[&-3], -30);
    assert_eq!(probed.len(), 11);
    assert!(added.is_empty());
}

#[test]
fn a_boundary_below_the_window_widens_it_downwards() {
    let (first, _, added) = stand_in(-REACH..=REACH, |offset| offset >= -12);
    let first = first.unwrap();
    assert_eq!((first.offset, first.widenings), (-12, 2));
    assert_eq!(added, [-10..=-6, -15..=-11]);
    assert_eq!(first.samples.keys().copied().collect::<Vec<_>>(), (-15..=5).collect::<Vec<_>>());
}

#[test]
fn a_boundary_above_the_window_widens_it_upwards() {
    let (first, _, added) = stand_in(-REACH..=REACH, |offset| offset >= 17);
    let first = first.unwrap();
    assert_eq!((first.offset, first.widenings), (17, 3));
    assert_eq!(added, [6..=10, 11..=15, 16..=20]);
    assert_eq!(first.samples[&17], 170);

    // a boundary on the first step of a widening needs no more
    let (first, _, added) = stand_in(-REACH..=REACH, |offset| offset >= 6);
    assert_eq!(first.map(|first| (first.offset, first.widenings)), Ok((6, 1)));
    assert_eq!(added, [6..=10]);
}

#[test]
fn a_boundary_beyond_the_reach_is_refused() {
    let (first, probed, added) = stand_in(-REACH..=REACH, |offset| offset >= 26);
    assert_eq!(first.unwrap_err(), "no step passes");
    assert_eq!(added, [6..=10, 11..=15, 16..=20, 21..=25]);
    assert_eq!(probed.len(), 31);

    let (first, _, added) = stand_in(-REACH..=REACH, |offset| offset >= -26);
    assert_eq!(first.unwrap_err(), "the lowest step (-25) passes already");
    assert_eq!(added.len(), WIDENINGS);

    // the last widening may still find it
    let (first, _, _) = stand_in(-REACH..=REACH, |offset| offset >= 25);
    assert_eq!(first.map(|first| (first.offset, first.widenings)), Ok((25, 4)));
}

#[test]
fn a_sweep_that_passes_again_after_failing_is_refused() {
    let (first, _, added) = stand_in(-REACH..=REACH, |offset| offset == -1 || offset >= 1);
    assert_eq!(first.unwrap_err(), "step 0 fails after step -1 passed");
    assert!(added.is_empty());

    // only the ends of the sweep decide a widening
    let (first, _, added) = stand_in(-REACH..=REACH, |offset| offset == 7 || offset >= 10);
    assert_eq!(first.unwrap_err(), "step 8 fails after step 7 passed");
    assert_eq!(added, [6..=10]);
}

#[test]
fn a_missing_or_garbled_result_is_refused() {
    let fields = read_result("noise\nresult held=1e-05 observed=1.19\n").unwrap();
    assert_eq!(field(&fields, "observed"), Ok(1.19));
    assert!(field(&fields, "lowest").is_err());
    assert!(read_result("held = 1e-05\n").is_err());
    assert!(read_result("result held=1e-05 observed=\n").is_err());
    assert!(read_result("result held=1e-05 observed=$&observed\n").is_err());
    assert!(read_result("result held\n").is_err());
}

#[test]
fn pwl_points_keep_their_order() {
    assert_eq!(pwl(&[(0.0, 0.0), (1e-9, 1.2)]), "0.000000e0 0 1.000000e-9 1.2");
}

#[test]
#[should_panic(expected = "out of order")]
fn pwl_refuses_a_repeated_time() {
    pwl(&[(0.0, 0.0), (1e-9, 0.0), (1e-9, 1.2)]);
}

#[test]
#[should_panic(expected = "out of order")]
fn pwl_refuses_a_time_going_back() {
    pwl(&[(0.0, 0.0), (2e-9, 0.0), (1e-9, 1.2)]);
}
