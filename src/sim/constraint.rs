// Setup and hold blocks of a session

use super::plan::{Bisection, Criterion, Edge, Plan, Reload, Table};
use super::resume::Done;
use super::search::{all_pass, bisect_block, decide_block};
use super::start::{GAP, Net, Seed, Start, load_block, seed_block_for, seed_vectors_for, state_index};
use super::template::{Fields, compose, fill, indent, si};
use crate::cell::{Cell, node};
use crate::function::describe;
use anyhow::{Result, bail};
use std::collections::BTreeMap;

pub const CONSTRAINT_DECK: &str = include_str!("../../decks/flop_constraint.sp");
pub const PULSE_DECK: &str = include_str!("../../decks/flop_pulse.sp");
const REFERENCE_CONTROL: &str = include_str!("../../decks/flop_reference.ctl");
const TABLE_CONTROL: &str = include_str!("../../decks/flop_table.ctl");
const CHECK_CONTROL: &str = include_str!("../../decks/flop_check.ctl");
const POINT_CONTROL: &str = include_str!("../../decks/flop_point.ctl");
const TIMING_CONTROL: &str = include_str!("../../decks/flop_timing.ctl");
const PROBE_CONTROL: &str = include_str!("../../decks/flop_probe.ctl");

/// Loads the constraint deck of the data pin, runs the clocked-in states of a seeded start,
/// and measures the reference delays for every clock slew of `references`.
pub fn opening(plan: &Plan, nets: &[Net], references: &[f64]) -> Result<String> {
    let data = plan.cell.data_pin()?;
    let mut script = String::new();
    script.push_str(&compose("u_rslews", references));
    let mut states = vec![(0, 0), (1, 1)];
    for table in plan.tables.iter().filter(|table| table.pin == data) {
        let (stored, level, ..) = table.waveform();
        if !states.contains(&(stored, level)) {
            states.push((stored, level));
        }
    }
    script.push_str(&load_pin(plan, nets, data, &states, references.len())?);
    script.push_str(&reference_block(plan, nets, references.len())?);
    Ok(script)
}

/// Loads the decks of the pin that the tables search. A seeded start first runs the clocked-in
/// states of `states`, pairs of the pin's level while the pulse stores and after it, in every
/// setting of the pin.
fn load_pin(plan: &Plan, nets: &[Net], pin: &str, states: &[(u8, u8)], columns: usize) -> Result<String> {
    let (constraint, pulse) = deck_names(&plan.cell, pin)?;
    let settings = Setting::all(&plan.cell, pin)?;
    let mut script = String::new();
    match plan.start {
        Start::Seeded => {
            script.push_str(&format!("let u_pulse = 0\nsource {pulse}\n"));
            script.push_str(&seed_vectors_for(nets, columns, settings.len()));
            let state_node = plan.cell.state_node()?;
            for setting in &settings {
                for (level, after) in states {
                    let (fast, step) = (plan.grids.fast(), plan.bisection.step);
                    let seed = Seed {
                        index: setting.state(*level, *after),
                        level: *level,
                        after: *after,
                        stored: setting.stored(*level),
                        alter: setting.alter(setting.stored(*level)),
                    };
                    script.push_str(&seed_block_for(nets, state_node, &seed, columns, fast, step, &timing_block()?)?);
                }
            }
            script.push_str(&format!("remcirc\nsource {constraint}\n"));
        }
        Start::Pulse => {
            if settings.len() > 1 || settings[0].inverted {
                bail!("the settings of {pin} need a seeded start");
            }
            script.push_str(&format!("let u_pulse = 1\nsource {pulse}\n"))
        }
    }
    Ok(script)
}

/// Levels of other inputs in which a searched pin is probed, and whether the stored value is
/// then the pin's complement.
#[derive(Clone, Debug, PartialEq)]
pub struct Setting {
    pub number: usize,
    pub levels: BTreeMap<String, u8>,
    pub inverted: bool,
    /// Inputs set to the stored value of each run
    pub follows: Vec<String>,
}

impl Setting {
    /// Every setting of a searched pin. An asynchronous pin has one, which never inverts.
    pub fn all(cell: &Cell, pin: &str) -> Result<Vec<Setting>> {
        let asynchronous = cell.constraints.iter().any(|constraint| constraint.pin == pin && constraint.forces.is_some());
        let mut settings = Vec::new();
        for (number, levels) in cell.settings(pin).into_iter().enumerate() {
            let inverted = !asynchronous && cell.inverts(pin, &levels)?;
            settings.push(Setting { number, levels, inverted, follows: cell.follows(pin) });
        }
        Ok(settings)
    }

    /// Whether the probe of this pin runs exactly as for a plain data pin.
    pub fn plain(settings: &[Setting]) -> bool {
        settings.len() == 1 && !settings[0].inverted && settings[0].levels.is_empty() && settings[0].follows.is_empty()
    }

    /// The index of a clocked-in state among the seed vectors.
    pub fn state(&self, level: u8, after: u8) -> usize {
        self.number * 4 + state_index(level, after)
    }

    /// The stored value that a pin level gives in this setting.
    pub fn stored(&self, level: u8) -> u8 {
        level ^ self.inverted as u8
    }

    /// The lines that set this setting's levels in a deck of the pin, for a run that stores
    /// `stored`.
    pub fn alter(&self, stored: u8) -> String {
        let mut text: String =
            self.levels.iter().map(|(pin, level)| format!("alterparam {} = {level}\n", setting_param(pin))).collect();
        for pin in &self.follows {
            text.push_str(&format!("alterparam {} = {stored}\n", setting_param(pin)));
        }
        text
    }
}

/// The deck parameter that carries the level of an input that a setting sets.
pub fn setting_param(pin: &str) -> String {
    format!("l_{}", node(pin))
}

/// Moves the session from the decks of the data pin to those of another searched pin, whose
/// tables are `tables`. The reference delays stay in the const plot.
pub fn switch_pin(plan: &Plan, nets: &[Net], pin: &str, tables: &[&Table], columns: usize) -> Result<String> {
    let mut states = Vec::new();
    for table in tables {
        let (stored, level, ..) = table.waveform();
        if !states.contains(&(stored, level)) {
            states.push((stored, level));
        }
    }
    Ok(format!("remcirc\n{}", load_pin(plan, nets, pin, &states, columns)?))
}

/// The constraint and pulse decks of a searched pin, the data pin's without a suffix.
pub fn deck_names(cell: &Cell, pin: &str) -> Result<(String, String)> {
    if pin == cell.data_pin()? {
        Ok(("constraint.sp".to_string(), "pulse.sp".to_string()))
    } else {
        Ok((format!("constraint_{pin}.sp"), format!("pulse_{pin}.sp")))
    }
}

/// The searched pins of a plan's tables, the data pin first.
pub fn searched_pins(plan: &Plan) -> Result<Vec<String>> {
    let mut pins = vec![plan.cell.data_pin()?.to_string()];
    for table in &plan.tables {
        if !pins.contains(&table.pin) {
            pins.push(table.pin.clone());
        }
    }
    Ok(pins)
}

/// One bisection a point of every table of the plan, the tables of each searched pin in turn,
/// but for the points that `done` holds.
pub fn tables_block(plan: &Plan, nets: &[Net], references: &[f64], done: &Done) -> Result<String> {
    let mut script = String::new();
    for (index, pin) in searched_pins(plan)?.iter().enumerate() {
        let tables: Vec<&Table> = plan.tables.iter().filter(|table| &table.pin == pin).collect();
        if index > 0 && !tables.is_empty() {
            script.push_str(&switch_pin(plan, nets, pin, &tables, references.len())?);
        }
        for table in tables {
            script.push_str(&table_block(plan, nets, table, references, done)?);
        }
    }
    Ok(script)
}

fn table_block(plan: &Plan, nets: &[Net], table: &Table, references: &[f64], done: &Done) -> Result<String> {
    let grid = plan.grids.table(&table.name());
    let columns: Vec<f64> = grid
        .clock
        .iter()
        .map(|slew| references.iter().position(|known| (known - slew).abs() < 1e-18).unwrap() as f64)
        .collect();
    let mut script = String::new();
    script.push_str(&compose("u_dslews", &grid.data));
    script.push_str(&compose("u_cslews", &grid.clock));
    script.push_str(&compose("u_refcol", &columns));
    let point = point_block(plan, nets, table, &plan.bisection, grid.clock.len(), references.len())?;
    let points = (grid.data.len() * grid.clock.len()).max(2);
    let fields = Fields::new()
        .with("check", check_block(plan, table)?)
        .with("vectors", done.vectors(&table.name(), points, points).trim_end())
        .with("rows", grid.data.len())
        .with("columns", grid.clock.len())
        .with("point", indent(&point, "      "));
    script.push_str(&fill(TABLE_CONTROL, &fields)?);
    Ok(script)
}

/// The seed parameters of the state given as a nutmeg expression, for slew column `u_j`
/// or `u_r`; empty for a pulse start.
fn seeds(plan: &Plan, nets: &[Net], state: &str, column: &str, references: usize) -> String {
    match plan.start {
        Start::Seeded => load_block(nets, state, column, references),
        Start::Pulse => String::new(),
    }
}

/// Reference clock-to-output delays for every clock slew in `u_rslews`.
pub fn reference_block(plan: &Plan, nets: &[Net], columns: usize) -> Result<String> {
    let cell = &plan.cell;
    let vdd = plan.corner.vdd;
    let observe = cell.state_output()?;
    let state = format!("u_edge * {}", state_index(1, 1));
    let data = cell.data_pin()?;
    let follow: String =
        cell.follows(data).iter().map(|pin| format!("    alterparam {} = $&u_edge\n", setting_param(pin))).collect();
    let fields = Fields::new()
        .with("follow", follow)
        .with("observe", node(observe))
        .with("observe_pin", observe)
        .with("clock_pin", &cell.clock)
        .with("columns", columns)
        .with("length", columns.max(2))
        .with("fast", si(plan.grids.fast()))
        .with("reference_offset", si(2e-9))
        .with("timing", timing_block()?)
        .with("load_seed", indent(&seeds(plan, nets, &state, "u_j", columns), "    "))
        .with("step", si(plan.bisection.step))
        .with("half", 0.5 * vdd)
        .with("low", 0.2 * vdd)
        .with("high", 0.8 * vdd);
    fill(REFERENCE_CONTROL, &fields)
}

/// Times of the storing pulse and of the measured clock and data edges for the offset `u_x`.
pub fn timing_block() -> Result<String> {
    fill(TIMING_CONTROL, &Fields::new().with("gap", si(GAP)))
}

/// Waveform and pass levels of one table.
pub fn check_block(plan: &Plan, table: &Table) -> Result<String> {
    let vdd = plan.corner.vdd;
    let (a0, a1, a2, captured, _) = table.waveform();
    let (kobs, obs_high, obs_low) = match plan.criterion {
        Criterion::Pushout => (1.1, 0.5 * vdd, 0.5 * vdd),
        Criterion::Level { k } => (k, 0.45 * vdd, 0.55 * vdd),
    };
    let fields = Fields::new()
        .with("name", table.name())
        .with("data_pin", &table.pin)
        .with("data_edge", table.edge.name())
        .with("clock_pin", &table.related)
        .with("captured", captured)
        .with("sign", if table.check.before_clock() { -1 } else { 1 })
        .with("hold", (!table.check.before_clock()) as u8)
        .with("keep", table.keeps_level() as u8)
        .with("kobs", kobs)
        .with("obs_high", obs_high)
        .with("obs_low", obs_low)
        .with("set_high", 0.9 * vdd)
        .with("set_low", 0.1 * vdd)
        .with("start_level", a0 as f64 * vdd)
        .with("start_band", 0.1 * vdd)
        .with("a0", a0)
        .with("a1", a1)
        .with("a2", a2);
    fill(CHECK_CONTROL, &fields)
}

/// One capture of `pin` at offset `u_x` with maximum step `u_tmax`, which sets `u_pass` and
/// `u_stateok`. A seeded start takes its seeds for the stored state `state` at slew column
/// `column`.
pub fn probe_block(plan: &Plan, nets: &[Net], pin: &str, state: usize, column: &str, references: usize) -> Result<String> {
    let by_alter = plan.start == Start::Seeded && plan.reload == Reload::OnChange;
    let fields = Fields::new()
        .with("observe", node(plan.cell.state_output()?))
        .with("state_node", plan.cell.state_node()?.to_ascii_lowercase())
        .with("timing", timing_block()?)
        .with("state", state)
        .with("every_probe", (!by_alter) as u8)
        .with("move_data", if by_alter { move_data(pin, plan.corner.vdd) } else { String::new() })
        .with("load_seed", indent(&seeds(plan, nets, &state.to_string(), column, references), "    "));
    fill(PROBE_CONTROL, &fields)
}

/// Moves the data edge of a loaded constraint deck to `u_t2`. The times are those that the
/// deck's parameters give after `alterparam`, which rounds to six digits.
fn move_data(pin: &str, vdd: f64) -> String {
    format!(
        "  let u_t2q = $&u_t2\n  let u_rdq = $&u_sd / 0.6\n  let u_pwl = vector(6) * 0\n  let u_pwl[1] = u_a1 * {vdd}\n  \
         let u_pwl[2] = u_t2q - u_rdq / 2\n  let u_pwl[3] = u_a1 * {vdd}\n  let u_pwl[4] = u_t2q + u_rdq / 2\n  \
         let u_pwl[5] = u_a2 * {vdd}\n  alter @v{}[pwl] = u_pwl\n",
        node(pin)
    )
}

/// The capture of one table at offset `u_x`. A pin with settings runs every setting, each
/// from its own clocked-in state and judged by its own captured value, and passes only when
/// every run passes; a run that sets no outcome counts as a failure.
pub fn capture_block(plan: &Plan, nets: &[Net], table: &Table, references: usize) -> Result<String> {
    let (level, after, _, captured, reference) = table.waveform();
    let settings = Setting::all(&plan.cell, &table.pin)?;
    if Setting::plain(&settings) {
        return probe_block(plan, nets, &table.pin, state_index(level, after), "u_r", references);
    }
    let vdd = plan.corner.vdd;
    let mut probes = Vec::new();
    for setting in &settings {
        let edge = if setting.inverted { other(reference) } else { reference };
        let mut text = format!("* setting {}: {}\n", setting.number, describe(&setting.levels));
        text.push_str(&setting.alter(setting.stored(level)));
        text.push_str(&format!(
            "let u_qexp = {}\nlet u_start_level = {}\nlet u_tref = u_trefs_{edge}[u_r]\nlet u_qslew = u_qslews_{edge}[u_r]\n",
            captured ^ setting.inverted as u8,
            setting.stored(level) as f64 * vdd,
            edge = edge.name()
        ));
        text.push_str(&probe_block(plan, nets, &table.pin, setting.state(level, after), "u_r", references)?);
        probes.push(text);
    }
    Ok(all_pass(&probes))
}

fn other(edge: Edge) -> Edge {
    match edge {
        Edge::Rise => Edge::Fall,
        Edge::Fall => Edge::Rise,
    }
}

/// One search at the slews `u_sd` and `u_sc`, with `u_j` indexing `u_refcol`.
pub fn point_block(
    plan: &Plan,
    nets: &[Net],
    table: &Table,
    bisection: &Bisection,
    columns: usize,
    references: usize,
) -> Result<String> {
    let probe = capture_block(plan, nets, table, references)?;
    let bisect = bisect_block(&table.name(), columns, bisection, &probe)?;
    guarded(plan, table, &bisect)
}

/// One decision at the slews `u_sd` and `u_sc` whether the boundary lies between `low` and
/// `high`, searched in full as `point_block` does when it does not pass.
#[allow(clippy::too_many_arguments)]
pub fn decided_point_block(
    plan: &Plan,
    nets: &[Net],
    table: &Table,
    bisection: &Bisection,
    low: f64,
    high: f64,
    columns: usize,
    references: usize,
) -> Result<String> {
    let probe = capture_block(plan, nets, table, references)?;
    let decide = decide_block(&table.name(), columns, low, high, bisection, &probe)?;
    guarded(plan, table, &decide)
}

/// Runs `search` only when the reference delays that the probes of the table need were measured.
fn guarded(plan: &Plan, table: &Table, search: &str) -> Result<String> {
    let (.., reference) = table.waveform();
    let settings = Setting::all(&plan.cell, &table.pin)?;
    let guard = if Setting::plain(&settings) {
        "(u_tref gt 0) * (u_qslew gt 0)".to_string()
    } else {
        let mut edges = vec![reference];
        if settings.iter().any(|setting| setting.inverted) {
            edges.push(other(reference));
        }
        let terms: Vec<String> =
            edges.iter().map(|edge| format!("(u_trefs_{0}[u_r] gt 0) * (u_qslews_{0}[u_r] gt 0)", edge.name())).collect();
        terms.join(" * ")
    };
    let fields = Fields::new()
        .with("name", table.name())
        .with("reference_edge", reference.name())
        .with("guard", guard)
        .with("bisect", indent(search, "  "));
    fill(POINT_CONTROL, &fields)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::corner;
    use crate::sim::plan::{Check, constraint_tables};
    use std::path::Path;

    fn plan(name: &str) -> Plan {
        let cell = Cell::named(Path::new(env!("CARGO_MANIFEST_DIR")), name).unwrap();
        Plan::full(cell, corner("tt").unwrap())
    }

    fn nets() -> Vec<Net> {
        vec![Net { node: "xdut.net5".into(), param: "s_net5".into() }]
    }

    fn table(plan: &Plan, check: Check, pin: &str, edge: Edge) -> Table {
        constraint_tables(&plan.cell).into_iter().find(|table| table.check == check && table.pin == pin && table.edge == edge).unwrap()
    }

    #[test]
    fn a_plain_data_pin_runs_one_probe() {
        let plan = plan("sg13g2_dfrbp_1");
        let setup = table(&plan, Check::Setup, "D", Edge::Rise);
        let text = capture_block(&plan, &nets(), &setup, 2).unwrap();
        assert_eq!(text, probe_block(&plan, &nets(), "D", state_index(0, 0), "u_r", 2).unwrap());
        assert!(!text.contains("alterparam l_"));
    }

    #[test]
    fn sce_runs_both_settings_each_with_its_own_captured_value() {
        let plan = plan("sg13g2_sdfrbp_2");
        let setup = table(&plan, Check::Setup, "SCE", Edge::Rise);
        let text = capture_block(&plan, &nets(), &setup, 2).unwrap();
        let first = text.find("* setting 0: D=0 SCD=1").expect(&text);
        let second = text.find("* setting 1: D=1 SCD=0").expect(&text);
        assert!(first < second);
        let (one, two) = (&text[first..second], &text[second..]);
        assert!(one.contains("alterparam l_d = 0\n") && one.contains("alterparam l_scd = 1\n"), "{one}");
        assert!(one.contains("let u_qexp = 1\n") && one.contains("let u_start_level = 0\n"), "{one}");
        assert!(one.contains("u_trefs_rise[u_r]"), "{one}");
        assert!(two.contains("alterparam l_d = 1\n") && two.contains("alterparam l_scd = 0\n"), "{two}");
        assert!(two.contains("let u_qexp = 0\n") && two.contains("let u_start_level = 1.2\n"), "{two}");
        assert!(two.contains("u_trefs_fall[u_r]"), "{two}");

        // the seeds of the second setting follow the four of the first
        assert!(one.contains(&format!("let u_n = ((0) * 2 + u_r) * {}", crate::sim::start::LEADS)), "{one}");
        assert!(two.contains(&format!("let u_n = ((4) * 2 + u_r) * {}", crate::sim::start::LEADS)), "{two}");
        assert_eq!(text.matches("      if u_which eq ").count(), 2, "{text}");
        assert!(text.ends_with("  let u_ntran = u_ntran + u_runs - 1\n"), "{text}");

        // a missing reference of either edge stops the point
        let point = point_block(&plan, &nets(), &setup, &plan.bisection, 2, 2).unwrap();
        assert!(point.contains("if (u_trefs_rise[u_r] gt 0) * (u_qslews_rise[u_r] gt 0) * (u_trefs_fall[u_r] gt 0)"), "{point}");
    }

    #[test]
    fn the_other_source_holds_the_stored_value() {
        let plan = plan("sg13g2_sdfrbp_2");
        for (check, edge, stored) in
            [(Check::Setup, Edge::Rise, 0), (Check::Setup, Edge::Fall, 1), (Check::Hold, Edge::Rise, 1), (Check::Hold, Edge::Fall, 0)]
        {
            let text = capture_block(&plan, &nets(), &table(&plan, check, "SCD", edge), 2).unwrap();
            assert!(text.contains(&format!("alterparam l_d = {stored}\n")), "{check:?} {edge:?}: {text}");
            assert!(!text.contains(&format!("alterparam l_d = {}\n", 1 - stored)), "{check:?} {edge:?}: {text}");
            let text = capture_block(&plan, &nets(), &table(&plan, check, "D", edge), 2).unwrap();
            assert!(text.contains(&format!("alterparam l_scd = {stored}\n")), "{check:?} {edge:?}: {text}");
        }

        // the references of the D tables set SCD to the value stored before the edge
        let reference = reference_block(&plan, &nets(), 2).unwrap();
        assert!(reference.contains("    alterparam l_scd = $&u_edge\n    alterparam a0 = $&u_edge\n"), "{reference}");
        let plain = reference_block(&self::plan("sg13g2_dfrbp_1"), &nets(), 2).unwrap();
        assert!(!plain.contains("alterparam l_"), "{plain}");
    }

    #[test]
    fn recovery_keeps_its_plain_probe_on_a_scan_cell() {
        let plan = plan("sg13g2_sdfbbp_1");
        for pin in ["RESET_B", "SET_B"] {
            let recovery = table(&plan, Check::Recovery, pin, Edge::Rise);
            let settings = Setting::all(&plan.cell, pin).unwrap();
            assert!(Setting::plain(&settings), "{pin}");
            let (level, after, ..) = recovery.waveform();
            let text = capture_block(&plan, &nets(), &recovery, 2).unwrap();
            assert_eq!(text, probe_block(&plan, &nets(), pin, state_index(level, after), "u_r", 2).unwrap());
        }
    }
}
