// Session plans

use super::start::Start;
use crate::cell::Cell;
use crate::kit::Corner;
use anyhow::{Result, bail};
use std::collections::BTreeMap;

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
        // 4 fF, because Q_N of sg13g2_dfrbp_1 bends between 1 and 10 fF and its fall
        // transition missed there by up to 1.18 times the allowed error
        let loads = [0.001, 0.004, 0.01, 0.025, 0.05, 0.09, 0.14, 0.21, 0.3];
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

/// Tolerances of the transient runs of a session: the delay and clear arcs, the constraint
/// searches, their clocked-in states and their reference delays. The default is the fastest
/// setting of the tolerance study that kept every boundary within one quantum of a tight
/// reference, changed no rerun, and passed a swept point at the same offset at both steps.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Accuracy {
    pub reltol: f64,
    pub trtol: f64,
}

impl Default for Accuracy {
    fn default() -> Accuracy {
        Accuracy { reltol: 1e-6, trtol: 0.3 }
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

/// Levels of the clock and the data pin while the clear is asserted, in the order the
/// session runs them.
pub const SIDES: [(u8, u8); 4] = [(0, 0), (0, 1), (1, 0), (1, 1)];

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Level {
    High,
    Low,
}

impl Level {
    pub fn name(self) -> &'static str {
        match self {
            Level::High => "high",
            Level::Low => "low",
        }
    }
}

/// What a measured pulse must do.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    /// A high clock pulse captures 1 over a stored 0.
    ClockHigh,
    /// A low clock pulse lets the master take 1 before the clock rises again over a stored 0.
    ClockLow,
    /// A low pulse on an active-low clear takes a stored 1 to 0.
    Clear,
    /// A low pulse on an active-low preset takes a stored 0 to 1.
    Preset,
}

impl Kind {
    /// Whether the pulse is on a clear or preset pin, which is searched in every side state.
    pub fn asynchronous(self) -> bool {
        matches!(self, Kind::Clear | Kind::Preset)
    }
}

/// Levels of the clock and the data pin while a clear or preset pulse is measured.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Side {
    pub clock: u8,
    pub data: u8,
}

/// Every side state of a clear or preset pulse, in the order the session runs them.
pub fn sides() -> Vec<Side> {
    SIDES.iter().map(|(clock, data)| Side { clock: *clock, data: *data }).collect()
}

/// One pulse-width table: the pulse's pin and level, over the pin's own slew.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Width {
    pub pin: String,
    pub level: Level,
}

impl Width {
    pub fn name(&self) -> String {
        format!("min_pulse_width:{}:{}", self.pin, self.level.name())
    }

    pub fn kind(&self, cell: &Cell) -> Result<Kind> {
        let asserted_low = |pin: Option<(&str, u8)>| pin == Some((self.pin.as_str(), 0));
        match self.level {
            Level::High if self.pin == cell.clock => Ok(Kind::ClockHigh),
            Level::Low if self.pin == cell.clock => Ok(Kind::ClockLow),
            Level::Low if asserted_low(cell.clear()?) => Ok(Kind::Clear),
            Level::Low if asserted_low(cell.preset()?) => Ok(Kind::Preset),
            level => bail!("{} has no {} pulse width on {}", cell.cell, level.name(), self.pin),
        }
    }

    /// The value stored before the measured pulse.
    pub fn stored(&self, cell: &Cell) -> Result<u8> {
        Ok(if self.kind(cell)? == Kind::Clear { 1 } else { 0 })
    }

    /// The side states the width is searched in, none for a clock pulse.
    pub fn sides(&self, cell: &Cell) -> Result<Vec<Side>> {
        Ok(if self.kind(cell)?.asynchronous() { sides() } else { Vec::new() })
    }
}

/// Every pulse-width table that a cell description asks for.
pub fn widths(cell: &Cell) -> Vec<Width> {
    let mut widths = Vec::new();
    for pin in &cell.widths {
        for level in &pin.levels {
            let level = if level == "high" { Level::High } else { Level::Low };
            widths.push(Width { pin: pin.pin.clone(), level });
        }
    }
    widths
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
        let widths = widths(&cell);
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
