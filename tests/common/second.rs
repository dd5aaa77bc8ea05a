// Second simulation runner

use std::collections::BTreeMap;
use std::ops::RangeInclusive;
use std::path::Path;
use std::process::{Command, Output};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Condvar, Mutex};
use std::thread;

use udlex::kit::Kit;

static SLOTS: (Mutex<usize>, Condvar) = (Mutex::new(2), Condvar::new());
static RUNS: AtomicUsize = AtomicUsize::new(0);

/// The kit and the subcircuit of one cell, for decks written apart from the characteriser's.
pub struct Simulator {
    kit: Kit,
    subcircuit: String,
    prefix: &'static str,
}

impl Simulator {
    /// Finds the kit and extracts `cell` from its netlist. Run folders are named after
    /// `prefix`.
    pub fn new(cell: &str, prefix: &'static str) -> Simulator {
        let kit = Kit::from_env().expect("the ihp-sg13g2 kit must be under PDK_ROOT");
        let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
        let begin = netlist.find(&format!(".subckt {cell} ")).expect("the cell must be in the kit netlist");
        let end = begin + netlist[begin..].find(".ends").unwrap() + ".ends".len();
        Simulator { subcircuit: format!("{}\n", &netlist[begin..end]), kit, prefix }
    }

    pub fn models(&self) -> String {
        self.kit.models().display().to_string()
    }

    /// Runs one deck in a folder of its own, at most two ngspice runs at a time, and hands
    /// the folder to `collect` before removing it.
    pub fn run<T>(&self, deck: &str, collect: impl FnOnce(&Path) -> T) -> (Output, T) {
        let folder = std::env::temp_dir().join(format!(
            "{}-{}-{}",
            self.prefix,
            std::process::id(),
            RUNS.fetch_add(1, Ordering::SeqCst)
        ));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::copy(self.kit.spiceinit(), folder.join(".spiceinit")).unwrap();
        std::fs::write(folder.join("cell.sp"), &self.subcircuit).unwrap();
        std::fs::write(folder.join("deck.sp"), deck).unwrap();

        let output = in_slot(|| {
            Command::new("ngspice")
                .args(["-b", "deck.sp"])
                .current_dir(&folder)
                .env("PDK_ROOT", self.kit.root.parent().unwrap())
                .env("PDK", "ihp-sg13g2")
                .output()
        });
        let output = output.expect("ngspice must be on PATH");
        let collected = collect(&folder);
        std::fs::remove_dir_all(&folder).ok();
        (output, collected)
    }

    /// Runs one deck and returns the fields of its result line.
    pub fn simulate(&self, name: &str, deck: &str) -> BTreeMap<String, f64> {
        let (output, ()) = self.run(deck, |_| ());
        let said = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        match read_result(&said) {
            Ok(fields) if output.status.success() => fields,
            Ok(_) => panic!("ngspice failed on {name}:\n{said}"),
            Err(error) => panic!("{name}: {error}\n{said}"),
        }
    }
}

/// Runs `work` in one of the two ngspice slots, for a run started outside the runner (a udlex
/// session) that must share the limit with the runner's own.
pub fn in_slot<T>(work: impl FnOnce() -> T) -> T {
    let (count, freed) = &SLOTS;
    let mut free = freed.wait_while(count.lock().unwrap(), |free| *free == 0).unwrap();
    *free -= 1;
    drop(free);
    let result = work();
    *count.lock().unwrap() += 1;
    freed.notify_one();
    result
}

/// The text of a file in tests/cases/FOLDER.
pub fn case_text(folder: &str, name: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(folder).join(name);
    std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

/// Reads the `key=value` fields of the `result` line that a deck echoes.
pub fn read_result(text: &str) -> Result<BTreeMap<String, f64>, String> {
    let line = text.lines().find(|line| line.starts_with("result ")).ok_or("no result line")?;
    let mut fields = BTreeMap::new();
    for field in line.split_whitespace().skip(1) {
        let (key, number) = field.split_once('=').ok_or_else(|| format!("unreadable field {field:?}"))?;
        let number = number.parse::<f64>().map_err(|_| format!("{key} is not a number in {line:?}"))?;
        fields.insert(key.to_string(), number);
    }
    Ok(fields)
}

pub fn field(fields: &BTreeMap<String, f64>, key: &str) -> Result<f64, String> {
    fields.get(key).copied().ok_or_else(|| format!("no {key} in the result line"))
}

/// The time of the first crossing of `volts` after `from`, linear between samples.
pub fn crossing(wave: &[(f64, f64)], from: f64, volts: f64, rising: bool) -> Result<f64, String> {
    let start = wave.partition_point(|(time, _)| *time < from);
    for index in start.max(1)..wave.len() {
        let ((t0, v0), (t1, v1)) = (wave[index - 1], wave[index]);
        let crossed = if rising { v0 < volts && v1 >= volts } else { v0 > volts && v1 <= volts };
        if crossed {
            return Ok(t0 + (t1 - t0) * (volts - v0) / (v1 - v0));
        }
    }
    Err(format!("no {} crossing of {volts} V after {from:e} s", if rising { "rising" } else { "falling" }))
}

pub fn pwl(points: &[(f64, f64)]) -> String {
    assert!(points.windows(2).all(|pair| pair[0].0 < pair[1].0), "PWL time points out of order: {points:?}");
    points.iter().map(|(time, volts)| format!("{time:.6e} {volts}")).collect::<Vec<_>>().join(" ")
}

/// The first passing step of a sweep whose outcomes fail up to the boundary and pass from
/// there on, or what is wrong with the sweep.
pub fn boundary(outcomes: &BTreeMap<i32, bool>) -> Result<i32, String> {
    let Some(first) = outcomes.iter().find(|(_, pass)| **pass).map(|(step, _)| *step) else {
        return Err("no step passes".to_string());
    };
    if outcomes.keys().next() == Some(&first) {
        return Err(format!("the lowest step ({first}) passes already"));
    }
    if let Some((step, _)) = outcomes.range(first..).find(|(_, pass)| !**pass) {
        return Err(format!("step {step} fails after step {first} passed"));
    }
    if outcomes.keys().zip(outcomes.keys().skip(1)).any(|(left, right)| right - left != 1) {
        return Err("the swept steps are not contiguous".to_string());
    }
    Ok(first)
}

/// The first passing offset of a sweep, how often the sweep grew, and what the pass test
/// kept at each probed offset.
#[derive(Debug)]
pub struct FirstPass<T> {
    pub offset: i32,
    pub widenings: usize,
    pub samples: BTreeMap<i32, T>,
}

/// Sweeps the offsets of `window` in 1 ps steps with `passes`, and grows the sweep by
/// `reach` steps below while its lowest offset passes, or above while its highest fails, at
/// most `widenings` times. `widening` is told each added range before it is probed. Every
/// offset of a range is probed in a thread of its own, and the ranges one after the other.
/// Returns the first pass of the sweep, or what is wrong with it.
pub fn first_pass<T: Send>(
    window: RangeInclusive<i32>,
    reach: i32,
    widenings: usize,
    passes: impl Fn(i32) -> (bool, T) + Sync,
    mut widening: impl FnMut(&RangeInclusive<i32>),
) -> Result<FirstPass<T>, String> {
    let probe = |offsets: RangeInclusive<i32>| -> Vec<(i32, (bool, T))> {
        let passes = &passes;
        thread::scope(|scope| {
            let handles: Vec<_> = offsets.map(|offset| scope.spawn(move || (offset, passes(offset)))).collect();
            handles.into_iter().map(|handle| handle.join().unwrap()).collect()
        })
    };

    // sweep, and grow the sweep while the boundary lies outside
    let mut outcomes: BTreeMap<i32, (bool, T)> = probe(window).into_iter().collect();
    let mut used = 0;
    while used < widenings {
        let (&lowest, &(low, _)) = outcomes.first_key_value().unwrap();
        let (&highest, &(high, _)) = outcomes.last_key_value().unwrap();
        let offsets = if low {
            lowest - reach..=lowest - 1
        } else if !high {
            highest + 1..=highest + reach
        } else {
            break;
        };
        widening(&offsets);
        outcomes.extend(probe(offsets));
        used += 1;
    }

    // take the first pass
    let offset = boundary(&outcomes.iter().map(|(offset, (pass, _))| (*offset, *pass)).collect())?;
    let samples = outcomes.into_iter().map(|(offset, (_, kept))| (offset, kept)).collect();
    Ok(FirstPass { offset, widenings: used, samples })
}
