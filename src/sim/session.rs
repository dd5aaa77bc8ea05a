// Session decks and control script

use super::clear;
use super::constraint::{self, CONSTRAINT_DECK, PULSE_DECK};
use super::pulse_width::{self, WIDTH_DECK, Width};
use super::start::{Net, Start, nets as seed_nets, saved, seed_lines};
use super::template::{Fields, fill, list, si};
use crate::cell::{Cell, node};
use crate::kit::{Corner, Kit, extract_subckt};
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const DELAY_DECK: &str = include_str!("../../decks/flop_delay.sp");
const DELAY_CONTROL: &str = include_str!("../../decks/flop_delay.ctl");
const DELAY_MEASURE: &str = include_str!("../../decks/flop_delay_measure.ctl");
const CAPACITANCE_DECK: &str = include_str!("../../decks/pin_capacitance.sp");
const CAPACITANCE_CONTROL: &str = include_str!("../../decks/pin_capacitance.ctl");

/// Data slews (`index_1`) and clock slews (`index_2`) of a constraint table, in seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct TableGrid {
    pub data: Vec<f64>,
    pub clock: Vec<f64>,
}

impl TableGrid {
    /// The same slews, given in ns, on both axes.
    pub fn square(ns: &[f64]) -> TableGrid {
        let slews: Vec<f64> = ns.iter().map(|value| value * 1e-9).collect();
        TableGrid { data: slews.clone(), clock: slews }
    }
}

/// Index grids in seconds and farads.
#[derive(Clone, Debug)]
pub struct Grids {
    pub delay_slews: Vec<f64>,
    pub delay_loads: Vec<f64>,
    /// The grid of every constraint table not named in `tables`.
    pub constraint: TableGrid,
    pub tables: BTreeMap<String, TableGrid>,
    pub constraint_load: f64,
    pub capacitance_ramp: f64,
}

impl Default for Grids {
    fn default() -> Grids {
        let slews = [0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5, 2.5];
        let loads = [0.001, 0.01, 0.025, 0.05, 0.09, 0.14, 0.21, 0.3];
        Grids {
            delay_slews: slews.iter().map(|ns| ns * 1e-9).collect(),
            delay_loads: loads.iter().map(|pf| pf * 1e-12).collect(),
            constraint: TableGrid::square(&[0.01, 0.055, 0.1, 0.25, 0.4, 0.75, 1.1, 1.8, 2.5]),
            tables: BTreeMap::new(),
            constraint_load: 1e-15,
            capacitance_ramp: 0.1e-9,
        }
    }
}

impl Grids {
    /// The grids that a cell description gives, over the defaults.
    pub fn for_cell(cell: &Cell) -> Grids {
        let mut grids = Grids::default();
        if let Some(grid) = &cell.grid {
            if let Some(slews) = &grid.constraint {
                grids.constraint = TableGrid::square(slews);
            }
            for (name, slews) in &grid.tables {
                grids.tables.insert(name.clone(), TableGrid::square(slews));
            }
        }
        grids
    }

    pub fn table(&self, name: &str) -> &TableGrid {
        self.tables.get(name).unwrap_or(&self.constraint)
    }

    /// Every clock slew of the given tables, in increasing order.
    pub fn clock_slews<'a>(&self, names: impl Iterator<Item = &'a str>) -> Vec<f64> {
        let mut slews: Vec<f64> = Vec::new();
        for name in names {
            for slew in &self.table(name).clock {
                if !slews.iter().any(|known| (known - slew).abs() < 1e-18) {
                    slews.push(*slew);
                }
            }
        }
        slews.sort_by(f64::total_cmp);
        slews
    }

    /// The fast edge that sets up state, the smallest slew of the grid.
    pub fn fast(&self) -> f64 {
        self.delay_slews[0].min(self.constraint.data[0])
    }
}

/// Bisection settings, in seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct Bisection {
    pub width: f64,
    pub widen_step: f64,
    pub max_widen: u32,
    pub tolerance: f64,
    pub step: f64,
    pub rerun_step: f64,
}

impl Default for Bisection {
    fn default() -> Bisection {
        Bisection {
            width: 100e-12,
            widen_step: 100e-12,
            max_widen: 8,
            tolerance: 0.5e-12,
            step: 10e-12,
            rerun_step: 5e-12,
        }
    }
}

/// Tolerances of the transient runs of the constraint searches, their clocked-in states and
/// their reference delays. The default is the fastest setting of the tolerance study that
/// kept every boundary within one quantum of a tight reference and changed no rerun.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Accuracy {
    pub reltol: f64,
    pub trtol: f64,
}

impl Default for Accuracy {
    fn default() -> Accuracy {
        Accuracy { reltol: 1e-5, trtol: 0.3 }
    }
}

impl Accuracy {
    pub fn option_line(&self) -> String {
        format!(".option noinit reltol={} trtol={}", self.reltol, self.trtol)
    }
}

/// When a constraint probe reads its deck again.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Reload {
    /// Before every transient, with every parameter set again.
    EveryProbe,
    /// Only when the stored state or the time of the measured clock edge changes; the other
    /// probes move the data source with `alter`.
    OnChange,
}

/// When a capture counts as a pass.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Criterion {
    /// The output crosses 50% no later than 1.1 times the reference delay.
    Pushout,
    /// The output has moved 45% of VDD at the reference edge plus k times the reference delay.
    Level { k: f64 },
}

impl Criterion {
    pub fn name(&self) -> String {
        match self {
            Criterion::Pushout => "pushout".to_string(),
            Criterion::Level { k } => format!("level k={k}"),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Check {
    Setup,
    Hold,
    /// An asynchronous pin released before the clock edge, which must then capture
    Recovery,
    /// An asynchronous pin released after the clock edge, which must not capture
    Removal,
}

impl Check {
    pub fn named(timing_type: &str) -> Option<Check> {
        match timing_type {
            "setup_rising" => Some(Check::Setup),
            "hold_rising" => Some(Check::Hold),
            "recovery_rising" => Some(Check::Recovery),
            "removal_rising" => Some(Check::Removal),
            _ => None,
        }
    }

    /// Whether the moving pin's edge comes before the clock edge at a positive offset.
    pub fn before_clock(self) -> bool {
        matches!(self, Check::Setup | Check::Recovery)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

/// One constraint table: a check on an edge of a data or asynchronous pin against the rising
/// clock. `forces` is the value that an asynchronous pin stores while it is asserted.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Table {
    pub check: Check,
    pub pin: String,
    pub related: String,
    pub edge: Edge,
    pub forces: Option<u8>,
}

impl Table {
    pub fn timing_type(&self) -> &'static str {
        match self.check {
            Check::Setup => "setup_rising",
            Check::Hold => "hold_rising",
            Check::Recovery => "recovery_rising",
            Check::Removal => "removal_rising",
        }
    }

    /// Whether a passing run keeps the output at its level, so that no edge is timed.
    pub fn keeps_level(&self) -> bool {
        self.check == Check::Removal
    }

    pub fn name(&self) -> String {
        format!("{}:{}:{}", self.timing_type(), self.pin, self.edge.name())
    }

    /// Data levels before the conditioning edge, after it, and after the measured data edge,
    /// the value the clock must capture, and which reference delay applies.
    ///
    /// An asynchronous pin is asserted at the level its edge leaves, with the value it forces
    /// stored, and the data pin holds the other value, which a recovery run must capture and a
    /// removal run must not. Both take the reference delay of capturing that other value.
    pub fn waveform(&self) -> (u8, u8, u8, u8, Edge) {
        let released = (self.edge == Edge::Rise) as u8;
        let forces = self.forces.unwrap_or(0);
        let other = if forces == 0 { Edge::Rise } else { Edge::Fall };
        match (self.check, self.edge) {
            (Check::Setup, Edge::Rise) => (0, 0, 1, 1, Edge::Rise),
            (Check::Setup, Edge::Fall) => (1, 1, 0, 0, Edge::Fall),
            (Check::Hold, Edge::Rise) => (1, 0, 1, 0, Edge::Fall),
            (Check::Hold, Edge::Fall) => (0, 1, 0, 1, Edge::Rise),
            (Check::Recovery, _) => (forces, 1 - released, released, 1 - forces, other),
            (Check::Removal, _) => (forces, 1 - released, released, forces, other),
        }
    }
}

/// Every constraint table that a cell description asks for.
pub fn constraint_tables(cell: &Cell) -> Vec<Table> {
    let mut tables = Vec::new();
    for constraint in &cell.constraints {
        for kind in &constraint.kinds {
            let Some(check) = Check::named(kind) else { continue };
            for edge in constraint.edges() {
                let edge = if edge == "rise" { Edge::Rise } else { Edge::Fall };
                let forces = constraint.forces;
                tables.push(Table { check, pin: constraint.pin.clone(), related: constraint.related.clone(), edge, forces });
            }
        }
    }
    tables
}

/// What one session runs.
#[derive(Clone, Debug)]
pub struct Plan {
    pub cell: Cell,
    pub corner: Corner,
    pub grids: Grids,
    pub bisection: Bisection,
    pub accuracy: Accuracy,
    pub reload: Reload,
    pub criterion: Criterion,
    pub delays: bool,
    /// Arcs from the clear pin to every output, on the delay grid.
    pub clear: bool,
    pub capacitance: bool,
    pub tables: Vec<Table>,
    pub widths: Vec<Width>,
    pub start: Start,
}

impl Plan {
    pub fn full(cell: Cell, corner: Corner) -> Plan {
        let tables = constraint_tables(&cell);
        let clear = cell.ff.as_ref().is_some_and(|flop| flop.clear.is_some() || flop.preset.is_some());
        let widths = pulse_width::widths(&cell);
        Plan {
            grids: Grids::for_cell(&cell),
            cell,
            corner,
            bisection: Bisection::default(),
            accuracy: Accuracy::default(),
            reload: Reload::OnChange,
            criterion: Criterion::Pushout,
            delays: true,
            clear,
            capacitance: true,
            tables,
            widths,
            start: Start::Seeded,
        }
    }

    /// Keeps only the named constraint tables and drops every other block.
    pub fn only_tables(self, names: &[String]) -> Result<Plan> {
        let mut plan = self.with_tables(names)?;
        plan.delays = false;
        plan.clear = false;
        plan.capacitance = false;
        Ok(plan)
    }

    /// Keeps only the named constraint and pulse-width tables beside the delays and capacitances.
    pub fn with_tables(mut self, names: &[String]) -> Result<Plan> {
        let mut known: Vec<String> = self.tables.iter().map(Table::name).collect();
        known.extend(self.widths.iter().map(Width::name));
        for name in names {
            if !known.contains(name) {
                bail!("{} has no table {name} (known: {})", self.cell.cell, known.join(", "));
            }
        }
        self.tables.retain(|table| names.contains(&table.name()));
        self.widths.retain(|width| names.contains(&width.name()));
        Ok(self)
    }
}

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
    let nets = write_decks(kit, plan, netlist, &Models::Kit, folder)?;
    std::fs::write(folder.join("session.sp"), control_script(plan, &nets)?)?;
    Ok(())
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
    let cell = &plan.cell;
    let vdd = plan.corner.vdd;
    let step = si(plan.bisection.step);
    let mut script = String::new();
    script.push_str(&format!("* udlex session {} at {}, criterion {}\n", cell.cell, plan.corner.name, plan.criterion.name()));
    script.push_str(".control\nset num_threads=1\nsetplot const\nlet u_total = 0\n");

    // clock-to-output tables
    if plan.delays {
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
    if plan.clear {
        script.push_str(&clear::block(plan)?);
    }

    // input capacitance in every state of the other inputs
    if plan.capacitance {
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
        script.push_str(&constraint::tables_block(plan, nets, &references)?);
        script.push_str("remcirc\n");
    }

    // minimum pulse widths
    if !plan.widths.is_empty() {
        script.push_str(&pulse_width::block(plan)?);
    }

    script.push_str("echo udlex session transients=$&u_total\nquit\n.endc\n.end\n");
    Ok(script)
}
