// Clock-to-output arcs against a converged second simulation

mod common;

use std::thread;

use common::second::{Simulator, case_text, crossing, pwl};
use common::written_table;

const VDD: f64 = 1.2;
const PS: f64 = 1e-12;
const NS: f64 = 1e-9;
const FF: f64 = 1e-15;
const FAST_RAMP: f64 = 0.01 * NS / 0.6;

/// One cell of the written library and the outputs that its kit netlist names.
struct Subject {
    cell: &'static str,
    instance: &'static str,
    outputs: &'static [&'static str],
}

/// Delays and 20%-80% transitions of one output at both measured clock edges: the first
/// captures 1, the second 0.
#[derive(Debug)]
struct Edges {
    captures_one: (f64, f64),
    captures_zero: (f64, f64),
}

/// Delay from the clock's 50% point and transition of the output's first edge after `from`.
fn edge(clock: &[(f64, f64)], output: &[(f64, f64)], from: f64, rising: bool) -> Result<(f64, f64), String> {
    let half = crossing(clock, from, 0.5 * VDD, true)?;
    let cross = crossing(output, from, 0.5 * VDD, rising)?;
    let low = crossing(output, from, 0.2 * VDD, rising)?;
    let high = crossing(output, from, 0.8 * VDD, rising)?;
    Ok((cross - half, (high - low).abs()))
}

/// Runs the hand-built deck at one input slew and load and measures every output.
fn simulate(simulator: &Simulator, subject: &Subject, slew: f64, load: f64) -> Vec<Edges> {
    // store 0 with a fast pulse, then capture 1 and 0 at the measured slew
    let ramp = slew / 0.6;
    let settle = 1.0 * NS + 25.0 * PS / FF * load;
    let first = 3.0 * NS + settle + ramp / 2.0;
    let fall = first + ramp + 1.0 * NS + settle;
    let second = fall + ramp + 1.0 * NS + settle;
    let stop = second + ramp / 2.0 + 2.0 * NS + settle;
    let clock = [
        (0.0, 0.0),
        (0.5 * NS, 0.0),
        (0.5 * NS + FAST_RAMP, VDD),
        (1.5 * NS, VDD),
        (1.5 * NS + FAST_RAMP, 0.0),
        (first - ramp / 2.0, 0.0),
        (first + ramp / 2.0, VDD),
        (fall - ramp / 2.0, VDD),
        (fall + ramp / 2.0, 0.0),
        (second - ramp / 2.0, 0.0),
        (second + ramp / 2.0, VDD),
    ];
    let data_fall = fall + ramp / 2.0 + 0.5 * NS;
    let data = [(0.0, 0.0), (2.0 * NS, 0.0), (2.0 * NS + FAST_RAMP, VDD), (data_fall, VDD), (data_fall + FAST_RAMP, 0.0)];

    let nodes: Vec<String> = subject.outputs.iter().map(|output| output.to_lowercase()).collect();
    let loads: Vec<String> = nodes.iter().map(|node| format!("C{node} {node} 0 {:.4}f", load / FF)).collect();
    let saved: Vec<String> = nodes.iter().map(|node| format!("v({node})")).collect();
    let deck = case_text("delay_second", "clock.sp")
        .replace("{cell}", subject.cell)
        .replace("{models}", &simulator.models())
        .replace("{clock}", &pwl(&clock))
        .replace("{data}", &pwl(&data))
        .replace("{instance}", subject.instance)
        .replace("{loads}", &loads.join("\n"))
        .replace("{outputs}", &saved.join(" "))
        .replace("{stop}", &format!("{stop:.6e}"));

    let (output, text) =
        simulator.run(&deck, |folder| std::fs::read_to_string(folder.join("wave.txt")).unwrap_or_default());
    assert!(
        output.status.success() && !text.is_empty(),
        "ngspice failed on {} at {} ns and {} fF: {}",
        subject.cell,
        slew / NS,
        load / FF,
        String::from_utf8_lossy(&output.stdout)
    );

    // split the columns: time, then the clock and each output
    let mut columns: Vec<Vec<(f64, f64)>> = vec![Vec::new(); 1 + nodes.len()];
    for line in text.lines() {
        let fields: Vec<f64> = line.split_whitespace().map(|field| field.parse().unwrap()).collect();
        assert_eq!(fields.len(), 1 + columns.len(), "wave.txt: {line}");
        for (column, volts) in columns.iter_mut().zip(&fields[1..]) {
            column.push((fields[0], *volts));
        }
    }
    let clock = &columns[0];
    columns[1..]
        .iter()
        .enumerate()
        .map(|(number, wave)| {
            // Q_N falls when 1 is captured
            let rises = number == 0;
            let place = |error: String| format!("{} {}: {error}", subject.cell, subject.outputs[number]);
            Edges {
                captures_one: edge(clock, wave, first - ramp, rises).unwrap_or_else(|error| panic!("{}", place(error))),
                captures_zero: edge(clock, wave, second - ramp, !rises).unwrap_or_else(|error| panic!("{}", place(error))),
            }
        })
        .collect()
}

/// Compares every delay and transition of every output at each point with the written
/// tables, and returns the misses of the larger of 5% and 2 ps.
fn misses(subject: &Subject, points: &[(f64, f64)]) -> Vec<String> {
    let simulator = Simulator::new(subject.cell, "udlex-clock-arc");
    let measured: Vec<Vec<Edges>> = thread::scope(|scope| {
        let handles: Vec<_> = points
            .iter()
            .map(|&(slew, load)| {
                let simulator = &simulator;
                scope.spawn(move || simulate(simulator, subject, slew, load))
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap()).collect()
    });

    let mut missed = Vec::new();
    for (&(slew, load), edges) in points.iter().zip(&measured) {
        for (number, (output, edges)) in subject.outputs.iter().zip(edges).enumerate() {
            let (one, zero) = if number == 0 { ("rise", "fall") } else { ("fall", "rise") };
            let figures = [
                (format!("cell_{one}"), edges.captures_one.0),
                (format!("{one}_transition"), edges.captures_one.1),
                (format!("cell_{zero}"), edges.captures_zero.0),
                (format!("{zero}_transition"), edges.captures_zero.1),
            ];
            for (kind, reference) in figures {
                let value = written_table(subject.cell, output, "rising_edge", "CLK", &kind).lookup(slew, load);
                let allowed = (0.05 * reference).max(2.0 * PS);
                let line = format!(
                    "{} CLK->{output} {kind} at {} ns and {} fF: written {:.3} ps, second simulation {:.3} ps, \
                     error {:.3} ps against {:.3} ps allowed",
                    subject.cell,
                    slew / NS,
                    load / FF,
                    value / PS,
                    reference / PS,
                    (value - reference).abs() / PS,
                    allowed / PS
                );
                println!("{line}");
                if (value - reference).abs() > allowed {
                    missed.push(line);
                }
            }
        }
    }
    missed
}

#[test]
fn light_loads_of_dfrbp_1_agree_with_a_converged_simulation() {
    let subject = Subject {
        cell: "sg13g2_dfrbp_1",
        instance: "X1 q q_n clk d reset_b vdd vss sg13g2_dfrbp_1",
        outputs: &["Q", "Q_N"],
    };
    let points = [(0.1 * NS, 1.0 * FF), (0.1 * NS, 5.5 * FF), (2.5 * NS, 5.5 * FF)];
    let missed = misses(&subject, &points);
    assert!(missed.is_empty(), "{} misses:\n{}", missed.len(), missed.join("\n"));
}

#[test]
fn light_loads_of_dfrbpq_2_agree_with_a_converged_simulation() {
    let subject = Subject {
        cell: "sg13g2_dfrbpq_2",
        instance: "X1 q clk d reset_b vdd vss sg13g2_dfrbpq_2",
        outputs: &["Q"],
    };
    let missed = misses(&subject, &[(1.5 * NS, 1.0 * FF)]);
    assert!(missed.is_empty(), "{} misses:\n{}", missed.len(), missed.join("\n"));
}
