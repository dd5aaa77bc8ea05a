// Session decks and control script

use super::clear;
use super::constraint::{self, CONSTRAINT_DECK, PULSE_DECK};
use super::plan::{Plan, Table};
use super::pulse_width::{self, WIDTH_DECK};
use super::resume::Done;
use super::start::{Net, Start, nets as seed_nets, saved, seed_lines};
use super::template::{Fields, fill, list, si};
use crate::cell::node;
use crate::kit::{Kit, extract_subckt};
use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

const DELAY_DECK: &str = include_str!("../../decks/flop_delay.sp");
const DELAY_CONTROL: &str = include_str!("../../decks/flop_delay.ctl");
const DELAY_MEASURE: &str = include_str!("../../decks/flop_delay_measure.ctl");
const CAPACITANCE_DECK: &str = include_str!("../../decks/pin_capacitance.sp");
const CAPACITANCE_CONTROL: &str = include_str!("../../decks/pin_capacitance.ctl");

/// Where a deck takes its models and its cell from.
#[derive(Clone, Debug)]
pub enum Models {
    /// The corner's section of cornerMOSlv.lib and the cell extracted from the kit's netlist.
    Kit,
    /// A header and a netlist given by another tool, included as they are.
    Given { header: PathBuf, netlist: PathBuf },
}

/// Writes the netlist, decks, `.spiceinit` and control script into a run folder.
pub fn prepare(kit: &Kit, plan: &Plan, netlist: &str, folder: &Path) -> Result<()> {
    let script = prepare_after(kit, plan, netlist, folder, &Done::default())?;
    std::fs::write(folder.join("session.sp"), script)?;
    Ok(())
}

/// Writes the netlist, decks and `.spiceinit` into a run folder, and returns the control
/// script that continues a session after what `done` holds.
pub fn prepare_after(kit: &Kit, plan: &Plan, netlist: &str, folder: &Path, done: &Done) -> Result<String> {
    let nets = write_decks(kit, plan, netlist, &Models::Kit, folder)?;
    control_script_after(plan, &nets, done)
}

/// Writes the decks that a plan needs and returns the nets that a seeded start sets.
pub fn write_decks(kit: &Kit, plan: &Plan, netlist: &str, models: &Models, folder: &Path) -> Result<Vec<Net>> {
    std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    kit.copy_spiceinit(folder)?;

    let subckt = extract_subckt(netlist, &plan.cell.cell)?;
    let preamble = match models {
        Models::Kit => {
            std::fs::write(folder.join("cell.sp"), &subckt.text)?;
            format!(
                ".lib {} {}\n.include cell.sp\n.temp {}\n.param vdd={}",
                kit.models().display(),
                plan.corner.section,
                plan.corner.temp,
                plan.corner.vdd
            )
        }
        Models::Given { header, netlist } => format!(".include {}\n.include {}", header.display(), netlist.display()),
    };

    let nets = seed_nets(&subckt, &plan.cell)?;
    let (params, ics) = seed_lines(&nets);
    let mut common = deck_fields(plan, &subckt.ports)?;
    common.set("preamble", preamble).set("seed_params", params).set("seed_ic", ics).set("saved", saved(&nets));
    common.set("width_sources", pulse_width::sources(&plan.cell));
    common.set("options", plan.accuracy.option_line());
    let decks = [
        ("delay.sp", DELAY_DECK, plan.delays),
        ("capacitance.sp", CAPACITANCE_DECK, plan.capacitance),
        ("width.sp", WIDTH_DECK, !plan.widths.is_empty()),
    ];
    for (name, template, wanted) in decks {
        if wanted {
            let fields = deck_extra(plan, name, None, common.clone())?;
            std::fs::write(folder.join(name), fill(template, &fields)?)?;
        }
    }

    // constraint and pulse decks of every searched pin
    if !plan.tables.is_empty() {
        for pin in constraint::searched_pins(plan)? {
            let (constraint_deck, pulse_deck) = constraint::deck_names(&plan.cell, &pin)?;
            let fields = deck_extra(plan, "constraint", Some(&pin), common.clone())?;
            if plan.start == Start::Seeded {
                std::fs::write(folder.join(constraint_deck), fill(CONSTRAINT_DECK, &fields)?)?;
            }
            std::fs::write(folder.join(pulse_deck), fill(PULSE_DECK, &fields)?)?;
        }
    }
    if plan.clear {
        for (name, text) in clear::decks(plan, &common)? {
            std::fs::write(folder.join(name), text)?;
        }
    }
    Ok(nets)
}

fn deck_fields(plan: &Plan, ports: &[String]) -> Result<Fields> {
    let cell = &plan.cell;
    let mut nodes = Vec::new();
    for port in ports {
        match port.as_str() {
            "VDD" | "VSS" => nodes.push(node(port)),
            name if cell.pin(name).is_some() => nodes.push(node(name)),
            name => bail!("port {name} of {} is not described in cells/{}.toml", cell.cell, cell.cell),
        }
    }
    for pin in &cell.pins {
        if !ports.contains(&pin.name) {
            bail!("pin {} is not a port of the kit's {}", pin.name, cell.cell);
        }
    }

    let mut fields = Fields::new();
    fields
        .set("cell", &cell.cell)
        .set("corner", plan.corner.name)
        .set("fast", si(plan.grids.fast()))
        .set("constraint_load", si(plan.grids.constraint_load))
        .set("ramp", si(plan.grids.capacitance_ramp))
        .set("dut", format!("xdut {} {}", nodes.join(" "), cell.cell));
    Ok(fields)
}

/// Fields of one deck; a constraint deck moves `searched` and holds the other inputs at their
/// levels for that pin.
fn deck_extra(plan: &Plan, deck: &str, searched: Option<&str>, mut fields: Fields) -> Result<Fields> {
    let cell = &plan.cell;
    let outputs: Vec<String> = cell.outputs.keys().map(|name| node(name)).collect();
    match deck {
        "capacitance.sp" => {
            let mut levels = Vec::new();
            let mut sources = Vec::new();
            for pin in cell.inputs() {
                let name = node(&pin.name);
                levels.push(format!(".param l0_{name}=0 l1_{name}=0 l2_{name}=0"));
                sources.push(format!(
                    "v{name} {name} 0 pwl(0 {{l0_{name}*vdd}} {{up-ramp/2}} {{l0_{name}*vdd}} {{up+ramp/2}} {{l1_{name}*vdd}} \
                     {{down-ramp/2}} {{l1_{name}*vdd}} {{down+ramp/2}} {{l2_{name}*vdd}})"
                ));
            }
            let loads: Vec<String> = outputs.iter().map(|name| format!("c{name} {name} 0 1f")).collect();
            fields.set("levels", levels.join("\n")).set("sources", sources.join("\n")).set("loads", loads.join("\n"));
        }
        _ => {
            let clock = cell.clock.clone();
            let data = match searched {
                Some(pin) => pin.to_string(),
                None => cell.data_pin()?.to_string(),
            };
            // inputs that a setting of the searched pin moves follow a parameter
            let settings = cell.settings(&data);
            let follows = cell.follows(&data);
            let mut idle = Vec::new();
            let mut params = Vec::new();
            for pin in cell.inputs() {
                if pin.name == clock || pin.name == data {
                    continue;
                }
                let level = cell.side_level(&data, &pin.name)?;
                let name = node(&pin.name);
                let first = settings[0].get(&pin.name).copied().or(follows.contains(&pin.name).then_some(level));
                match first {
                    Some(first) => {
                        let param = constraint::setting_param(&pin.name);
                        params.push(format!("{param}={first}"));
                        idle.push(format!("v{name} {name} 0 {{{param}*vdd}}"));
                    }
                    None => idle.push(format!("v{name} {name} 0 {{{level}*vdd}}")),
                }
            }
            if !params.is_empty() {
                idle.insert(0, format!(".param {}", params.join(" ")));
            }
            let loads: Vec<String> = outputs.iter().map(|name| format!("c{name} {name} 0 {{cload}}")).collect();
            fields
                .set("state_node", cell.state_node()?.to_ascii_lowercase())
                .set("observe", node(cell.state_output()?))
                .set("idle", idle.join("\n"))
                .set("clock", node(&clock))
                .set("data", node(&data))
                .set("loads", loads.join("\n"));
        }
    }
    Ok(fields)
}

/// The `.control` script of one session.
pub fn control_script(plan: &Plan, nets: &[Net]) -> Result<String> {
    control_script_after(plan, nets, &Done::default())
}

/// The `.control` script that continues a session after what `done` holds. Its count of
/// transients starts from those of the records kept.
pub fn control_script_after(plan: &Plan, nets: &[Net], done: &Done) -> Result<String> {
    let cell = &plan.cell;
    let vdd = plan.corner.vdd;
    let step = si(plan.bisection.step);
    let mut script = String::new();
    script.push_str(&format!("* udlex session {} at {}, criterion {}\n", cell.cell, plan.corner.name, plan.criterion.name()));
    script.push_str(&format!(".control\nset num_threads=1\nsetplot const\nlet u_total = {}\n", done.transients));
    script.push_str(&done.run_line(plan));

    // clock-to-output tables
    if plan.delays && !done.delays {
        let mut measures = String::new();
        for (output, sense) in &cell.outputs {
            for edge in ["a", "b"] {
                let rises = (edge == "a") == (*sense == crate::cell::Sense::State);
                let fields = Fields::new()
                    .with("node", node(output))
                    .with("pin", output)
                    .with("clock_pin", &cell.clock)
                    .with("half", 0.5 * vdd)
                    .with("low", 0.2 * vdd)
                    .with("high", 0.8 * vdd)
                    .with("direction", if rises { "rise" } else { "fall" })
                    .with("output_edge", if rises { "rise" } else { "fall" })
                    .with("edge", edge);
                measures.push_str(&fill(DELAY_MEASURE, &fields)?);
            }
        }
        let fields = Fields::new()
            .with("slews", list(&plan.grids.delay_slews))
            .with("loads", list(&plan.grids.delay_loads))
            .with("step", &step)
            .with("measures", measures.trim_end());
        script.push_str("source delay.sp\n");
        script.push_str(&fill(DELAY_CONTROL, &fields)?);
        script.push_str("remcirc\n");
    }

    // clear arcs in every side state
    if plan.clear && !done.clear {
        script.push_str(&clear::block(plan)?);
    }

    // input capacitance in every state of the other inputs
    if plan.capacitance && !done.capacitance {
        script.push_str("source capacitance.sp\n");
        let inputs: Vec<String> = cell.inputs().map(|pin| pin.name.clone()).collect();
        let ramp = plan.grids.capacitance_ramp;
        for pin in &inputs {
            let others: Vec<&String> = inputs.iter().filter(|other| *other != pin).collect();
            for mask in 0..(1u32 << others.len()) {
                let mut alter = Vec::new();
                let mut state = Vec::new();
                for (bit, other) in others.iter().enumerate() {
                    let level = (mask >> bit) & 1;
                    let name = node(other);
                    alter.push(format!("alterparam l0_{name}={level}\nalterparam l1_{name}={level}\nalterparam l2_{name}={level}"));
                    state.push(format!("{other}{level}"));
                }
                let name = node(pin);
                alter.push(format!("alterparam l0_{name}=0\nalterparam l1_{name}=1\nalterparam l2_{name}=0"));
                let fields = Fields::new()
                    .with("pin", pin)
                    .with("node", &name)
                    .with("state", state.join("_"))
                    .with("alter", alter.join("\n"))
                    .with("step", &step)
                    .with("vdd", vdd)
                    .with("rise_from", si(1e-9 - ramp))
                    .with("rise_to", si(1e-9 + ramp + 0.3e-9))
                    .with("fall_from", si(3e-9 - ramp))
                    .with("fall_to", si(3e-9 + ramp + 0.3e-9));
                script.push_str(&fill(CAPACITANCE_CONTROL, &fields)?);
            }
        }
        script.push_str("remcirc\n");
    }

    // references, then one bisection a table point
    if !plan.tables.is_empty() {
        let names: Vec<String> = plan.tables.iter().map(Table::name).collect();
        let references = plan.grids.clock_slews(names.iter().map(String::as_str));
        script.push_str(&constraint::opening(plan, nets, &references)?);
        script.push_str(&constraint::tables_block(plan, nets, &references, done)?);
        script.push_str("remcirc\n");
    }

    // minimum pulse widths
    if !plan.widths.is_empty() {
        script.push_str(&pulse_width::block(plan, done)?);
    }

    script.push_str("echo udlex session transients=$&u_total\nquit\n.endc\n.end\n");
    Ok(script)
}
