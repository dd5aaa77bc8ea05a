// Pushout capture judgement of the scan setup sweeps

use std::collections::BTreeMap;
use std::ops::RangeInclusive;
use std::time::Instant;

use super::second::{field, first_pass};

pub const VDD: f64 = 1.2;
const PS: f64 = 1e-12;

/// How far and how often a sweep grows when the boundary lies outside its window.
const REACH: i32 = 10;
const WIDENINGS: usize = 4;

/// Clock to Q delay and Q slew (20% to 80%), in seconds.
#[derive(Clone, Copy, Debug)]
pub struct Delay {
    pub delay: f64,
    pub slew: f64,
}

/// Level samples of one probe, in volts.
#[derive(Clone, Copy, Debug)]
pub struct Samples {
    pub held_low: f64,
    pub held_high: f64,
    pub observed: f64,
    pub lowest: f64,
    pub highest: f64,
    pub lowest_long: f64,
    pub highest_long: f64,
}

impl Samples {
    /// Reads the samples from the result line of the probe `name`, which must give them all.
    pub fn read(name: &str, fields: &BTreeMap<String, f64>) -> Samples {
        let read = |key: &str| field(fields, key).unwrap_or_else(|error| panic!("{name}: {error}"));
        Samples {
            held_low: read("held_low"),
            held_high: read("held_high"),
            observed: read("observed"),
            lowest: read("lowest"),
            highest: read("highest"),
            lowest_long: read("lowest_long"),
            highest_long: read("highest_long"),
        }
    }
}

pub fn level(high: bool) -> f64 {
    if high { VDD } else { 0.0 }
}

pub fn near(volts: f64, rail: f64) -> bool {
    (volts - rail).abs() <= 0.1 * VDD
}

/// Whether the node stayed within 10% of VDD of the stored level.
pub fn held(low: f64, high: f64, stored: bool) -> bool {
    near(low, level(stored)) && near(high, level(stored))
}

/// Whether Q is past 50% towards the captured value at 1.1 reference delays and stays
/// within 10% of VDD of its rail over the settle window.
pub fn captured(samples: &Samples, rises: bool) -> bool {
    let past = if rises { samples.observed >= VDD / 2.0 } else { samples.observed <= VDD / 2.0 };
    past && near(samples.lowest, level(rises)) && near(samples.highest, level(rises))
}

/// The same test with Q watched to the end of the longer run.
pub fn captured_long(samples: &Samples, rises: bool) -> bool {
    captured(&Samples { lowest: samples.lowest_long, highest: samples.highest_long, ..*samples }, rises)
}

/// One swept point: its name, whether Q rises to the captured value, and the runs that
/// measure its reference delay and probe one offset (in seconds) against that delay.
pub struct Point<'a> {
    pub name: String,
    pub rises: bool,
    pub reference: &'a (dyn Fn() -> Delay + Sync),
    pub probe: &'a (dyn Fn(f64, Delay) -> Samples + Sync),
}

/// Sweeps the offset of one point in 1 ps steps over `window`, growing the sweep while the
/// boundary lies outside, and returns the first passing offset in ps with every probe's
/// samples.
pub fn sweep(point: &Point, window: RangeInclusive<i32>, started: Instant) -> (i32, BTreeMap<i32, Samples>) {
    let reference = (point.reference)();
    println!(
        "{}: reference delay {:.3} ps, slew {:.3} ps, sweeping {} to {} ps",
        point.name,
        reference.delay / PS,
        reference.slew / PS,
        window.start(),
        window.end()
    );

    // probe each offset, and grow the sweep while the boundary lies outside
    let probe = |offset: i32| {
        let samples = (point.probe)(offset as f64 * PS, reference);
        let pass = captured(&samples, point.rises);
        println!(
            "{}: {offset:4} ps {} (Q {:.3} V at 1.1 delays, {:.3} to {:.3} V after, {:.1} s)",
            point.name,
            if pass { "pass" } else { "fail" },
            samples.observed,
            samples.lowest,
            samples.highest,
            started.elapsed().as_secs_f64()
        );
        (pass, samples)
    };
    let widening = |offsets: &RangeInclusive<i32>| {
        println!("{}: the boundary lies outside, sweeping {} to {} ps", point.name, offsets.start(), offsets.end());
    };
    let first =
        first_pass(window, REACH, WIDENINGS, probe, widening).unwrap_or_else(|error| panic!("{}: {error}", point.name));
    let (found, samples) = (first.offset, first.samples);

    // list the offsets that a longer watch judges otherwise
    let longer: Vec<i32> = samples
        .iter()
        .filter(|(_, samples)| captured_long(samples, point.rises) != captured(samples, point.rises))
        .map(|(offset, _)| *offset)
        .collect();
    if !longer.is_empty() {
        println!("{}: a run watched to its end judges {longer:?} ps otherwise", point.name);
    }
    println!(
        "{}: first pass at {found} ps, {} transients, {:.1} s",
        point.name,
        samples.len() + 1,
        started.elapsed().as_secs_f64()
    );
    (found, samples)
}
