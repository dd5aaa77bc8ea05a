// Minimum pulse widths

use super::plan::{Bisection, Grids, Kind, Level, Plan, Side, Width};
use super::resume::Done;
use super::search::{all_pass, bisect_block, decide_block, decide_or};
use super::template::{Fields, compose, fill, indent, si};
use crate::cell::{Cell, node};
use anyhow::{Context, Result, bail};

pub const WIDTH_DECK: &str = include_str!("../../decks/flop_width.sp");
const WAVE_CONTROL: &str = include_str!("../../decks/flop_width_wave.ctl");
const SHAPE_CONTROL: &str = include_str!("../../decks/flop_width_shape.ctl");
const INPUT_CONTROL: &str = include_str!("../../decks/flop_width_input.ctl");
const PROBE_CONTROL: &str = include_str!("../../decks/flop_width_probe.ctl");
const CLOCK_CONTROL: &str = include_str!("../../decks/flop_width_clock.ctl");
const CLEAR_CONTROL: &str = include_str!("../../decks/flop_width_clear.ctl");
const REFERENCE_CONTROL: &str = include_str!("../../decks/flop_width_reference.ctl");
const TABLE_CONTROL: &str = include_str!("../../decks/flop_width_table.ctl");
const POINT_CONTROL: &str = include_str!("../../decks/flop_width_point.ctl");
const SIDE_CONTROL: &str = include_str!("../../decks/flop_width_side.ctl");

/// Time from the end of the rising clear or preset ramp until Q must lie near the level it forces.
pub const SETTLE: f64 = 0.5e-9;

/// Time points of each input's PWL after the one at 0: two conditioning edges of two
/// points each, then six for the measured pulse.
const SLOTS: usize = 10;

/// How one input moves in a run: its level at the start, the levels after two fast edges,
/// and whether it then makes the measured pulse or keeps its level.
struct Drive {
    start: u8,
    first: (&'static str, u8),
    second: (&'static str, u8),
    pulse: bool,
}

fn drive(cell: &Cell, kind: Kind, pin: &str, measured: &str, side: Option<Side>) -> Result<Drive> {
    let data = cell.data_pin()?;
    let clock = cell.clock.as_str();
    let data_edge = ("u_td", 1);
    let data_hold = ("u_td + 0.5e-9", 1);
    let idle = || -> Result<Drive> {
        let level = *cell.idle.get(pin).with_context(|| format!("input {pin} of {} has no idle level", cell.cell))?;
        Ok(Drive { start: level, first: ("u_ta", level), second: ("u_tb", level), pulse: false })
    };
    let drive = match kind {
        Kind::ClockHigh if pin == clock => Drive { start: 0, first: ("u_ta", 1), second: ("u_tb", 0), pulse: true },
        Kind::ClockLow if pin == clock => Drive { start: 0, first: ("u_ta", 1), second: ("u_tb", 1), pulse: true },
        Kind::Clear | Kind::Preset => {
            let Some(side) = side else {
                bail!("a {measured} pulse is searched in a side state of {clock} and {data}, and none was given");
            };

            // store the old value with a clock edge, then set the side levels
            let stored = (kind == Kind::Clear) as u8;
            if pin == clock {
                Drive { start: 0, first: ("u_ta", 1), second: ("u_tb", side.clock), pulse: false }
            } else if pin == data {
                Drive { start: stored, first: ("u_td", side.data), second: ("u_td + 0.5e-9", side.data), pulse: false }
            } else if pin == measured {
                Drive { start: 1, first: ("u_ta", 1), second: ("u_tb", 1), pulse: true }
            } else {
                idle()?
            }
        }
        _ if pin == data => Drive { start: 0, first: data_edge, second: data_hold, pulse: false },
        _ => idle()?,
    };
    Ok(drive)
}

/// The PWL source of every input, with parameters that the control script sets.
pub fn sources(cell: &Cell) -> String {
    let mut text = String::new();
    for pin in cell.inputs() {
        let name = node(&pin.name);
        let levels: Vec<String> = (0..=SLOTS).map(|slot| format!("w_{name}_l{slot}=0")).collect();
        let times: Vec<String> =
            (1..=SLOTS).map(|slot| format!("w_{name}_t{slot}a={slot}n w_{name}_t{slot}b=0")).collect();
        text.push_str(&format!(".param {}\n.param {}\n", levels.join(" "), times.join(" ")));
        text.push_str(&format!("v{name} {name} 0 pwl(0 {{w_{name}_l0*vdd}}"));
        for slot in 1..=SLOTS {
            text.push_str(&format!("\n+ {{w_{name}_t{slot}a+w_{name}_t{slot}b}} {{w_{name}_l{slot}*vdd}}"));
        }
        text.push_str(")\n");
    }
    text.trim_end().to_string()
}

/// The nutmeg lines that set every input for the width `u_x` at the slew `u_sw`, and stop
/// the session when the time points of an input do not increase. `name` is printed then.
/// A clear or preset pulse needs its side state.
pub fn waveform(plan: &Plan, width: &Width, side: Option<Side>, name: &str) -> Result<String> {
    let cell = &plan.cell;
    let kind = width.kind(cell)?;
    let mut inputs = Vec::new();
    for pin in cell.inputs() {
        let drive = drive(cell, kind, &pin.name, &width.pin, side)?;
        inputs.push(input_block(name, &pin.name, &drive)?);
    }
    let fields = Fields::new()
        .with("fast", si(plan.grids.fast()))
        .with("shape", SHAPE_CONTROL.trim_end())
        .with("inputs", inputs.join("\n"));
    fill(WAVE_CONTROL, &fields)
}

fn input_block(name: &str, pin: &str, drive: &Drive) -> Result<String> {
    let node = node(pin);
    let base = drive.second.1;
    let mut levels = String::new();
    for share in 1..=6 {
        let slot = share + 4;
        if drive.pulse {
            let swing = 1 - 2 * base as i32;
            levels.push_str(&format!(
                "  let u_wl = {base} + {swing} * u_f{share}\n  alterparam w_{node}_l{slot} = $&u_wl\n"
            ));
        } else {
            levels.push_str(&format!("  alterparam w_{node}_l{slot} = {base}\n"));
        }
    }
    let mut times = String::new();
    for slot in 1..=SLOTS {
        times.push_str(&format!(
            "  let u_whole = floor(u_wt_{node}_{slot} * 1e12) * 1e-12\n  let u_rest = u_wt_{node}_{slot} - u_whole\n  \
             alterparam w_{node}_t{slot}a = $&u_whole\n  alterparam w_{node}_t{slot}b = $&u_rest\n"
        ));
    }
    let fields = Fields::new()
        .with("name", name)
        .with("pin", pin)
        .with("node", &node)
        .with("l0", drive.start)
        .with("l1", drive.first.1)
        .with("l2", base)
        .with("first", drive.first.0)
        .with("second", drive.second.0)
        .with("then", if drive.pulse { "makes the measured pulse" } else { "holds" })
        .with("levels", levels.trim_end())
        .with("times", times.trim_end());
    fill(INPUT_CONTROL, &fields)
}

/// One run at width `u_x` with maximum step `u_tmax`, which sets `u_pass` and `u_stateok`.
/// A clock pulse needs the reference delay `u_tref` and output slew `u_qslew`, and a clear
/// or preset pulse its side state.
pub fn probe_block(plan: &Plan, width: &Width, side: Option<Side>) -> Result<String> {
    let cell = &plan.cell;
    let vdd = plan.corner.vdd;
    let kind = width.kind(cell)?;
    let forced = |rail: &str| Fields::new().with("settle", si(SETTLE)).with("rail", rail);
    let window = match kind {
        Kind::ClockHigh => fill(CLOCK_CONTROL, &Fields::new().with("second_edge", 0))?,
        Kind::ClockLow => fill(CLOCK_CONTROL, &Fields::new().with("second_edge", 1))?,
        Kind::Clear => fill(CLEAR_CONTROL, &forced("ground"))?,
        Kind::Preset => fill(CLEAR_CONTROL, &forced("VDD"))?,
    };
    let fields = Fields::new()
        .with("waveform", waveform(plan, width, side, &width.name())?.trim_end())
        .with("window", window.trim_end())
        .with("state_node", cell.state_node()?.to_ascii_lowercase())
        .with("observe", node(cell.state_output()?))
        .with("expected", (kind != Kind::Clear) as u8)
        .with("half", 0.5 * vdd)
        .with("high", 0.9 * vdd)
        .with("low", 0.1 * vdd)
        .with("stored_level", width.stored(cell)? as f64 * vdd)
        .with("band", 0.1 * vdd);
    fill(PROBE_CONTROL, &fields)
}

/// One search at the slew `u_sw`, indexed by `u_i` and `u_k`, with `u_col` indexing the
/// reference delays. It prints the `udlex width` result line. A clear or preset pulse is
/// searched once in each side state instead, each search with its own result line.
pub fn point_block(plan: &Plan, width: &Width, bisection: &Bisection) -> Result<String> {
    let cell = &plan.cell;
    if width.kind(cell)?.asynchronous() {
        return side_blocks(plan, width, bisection);
    }
    let probe = probe_block(plan, width, None)?;
    guarded(plan, width, &bisect_block(&width.name(), 1, bisection, &probe)?)
}

/// One decision at the slew `u_sw` whether the width lies between `low` and `high`, searched
/// in full as `point_block` does when it does not pass. A clear or preset pulse is decided
/// once for all its side states, passing at a width only when every side state passes there,
/// so the decision is about the largest width of the side states.
pub fn decided_point_block(plan: &Plan, width: &Width, bisection: &Bisection, low: f64, high: f64) -> Result<String> {
    let cell = &plan.cell;
    let name = width.name();
    if width.kind(cell)?.asynchronous() {
        let mut probes = Vec::new();
        for side in width.sides(cell)? {
            probes.push(probe_block(plan, width, Some(side))?);
        }
        let search = side_blocks(plan, width, bisection)?;
        let decide = decide_or(&name, low, high, bisection, &all_pass(&probes), &search)?;
        return Ok(format!("alterparam stored = {}\nlet u_lastfail = 0\n{decide}\n", width.stored(cell)?));
    }
    let probe = probe_block(plan, width, None)?;
    guarded(plan, width, &decide_block(&name, 1, low, high, bisection, &probe)?)
}

/// Runs `search` only when the reference delays that the probe needs were measured, and
/// prints its result line.
fn guarded(plan: &Plan, width: &Width, search: &str) -> Result<String> {
    let cell = &plan.cell;
    let reference =
        "let u_tref = u_wtrefs[u_col]\nlet u_qslew = u_wqslews[u_col]\nlet u_refok = (u_tref gt 0) * (u_qslew gt 0)";
    let fields = Fields::new()
        .with("name", width.name())
        .with("level", width.level.name())
        .with("pin", &width.pin)
        .with("stored", width.stored(cell)?)
        .with("reference", reference)
        .with("bisect", indent(search, "  "));
    fill(POINT_CONTROL, &fields)
}

/// One search in each side state at the slew `u_sw`. Each keeps its result in `u_found` at
/// `u_k`, the point index times the number of side states plus the side state's index, so a
/// later slew centres its bracket on the same side state.
fn side_blocks(plan: &Plan, width: &Width, bisection: &Bisection) -> Result<String> {
    let cell = &plan.cell;
    let sides = width.sides(cell)?;
    let mut script = String::new();
    for (index, side) in sides.iter().enumerate() {
        let probe = probe_block(plan, width, Some(*side))?;
        let bisect = bisect_block(&width.name(), sides.len(), bisection, &probe)?;
        let fields = Fields::new()
            .with("name", width.name())
            .with("level", width.level.name())
            .with("pin", &width.pin)
            .with("stored", width.stored(cell)?)
            .with("clock_pin", &cell.clock)
            .with("data_pin", cell.data_pin()?)
            .with("clock", side.clock)
            .with("data", side.data)
            .with("sides", sides.len())
            .with("side", index)
            .with("bisect", bisect.trim_end());
        script.push_str(&fill(SIDE_CONTROL, &fields)?);
    }
    Ok(script)
}

/// Reference clock-to-output delays of a long high clock pulse for every slew of `slews`,
/// kept in `u_wtrefs` and `u_wqslews`.
pub fn reference_block(plan: &Plan, slews: &[f64]) -> Result<String> {
    let cell = &plan.cell;
    let vdd = plan.corner.vdd;
    let observe = cell.state_output()?;
    let long = Width { pin: cell.clock.clone(), level: Level::High };
    let fields = Fields::new()
        .with("observe", node(observe))
        .with("observe_pin", observe)
        .with("clock_pin", &cell.clock)
        .with("columns", slews.len())
        .with("length", slews.len().max(2))
        .with("waveform", waveform(plan, &long, None, "width_reference")?.trim_end())
        .with("step", si(plan.bisection.step))
        .with("half", 0.5 * vdd)
        .with("low", 0.2 * vdd)
        .with("high", 0.8 * vdd);
    Ok(compose("u_wrslews", slews) + &fill(REFERENCE_CONTROL, &fields)?)
}

/// The slews of a width table, in seconds: the related-pin axis of the constraint grid.
pub fn slews(grids: &Grids, width: &Width) -> Vec<f64> {
    grids.table(&width.name()).clock.clone()
}

/// How many searches a width table runs: one a slew, in each side state of a clear or preset.
pub fn searches(cell: &Cell, grids: &Grids, width: &Width) -> usize {
    let sides = width.sides(cell).map(|sides| sides.len()).unwrap_or(0);
    slews(grids, width).len() * sides.max(1)
}

/// Every slew at which some clock pulse of `widths` is searched, in increasing order.
pub fn reference_slews(plan: &Plan, widths: &[(Width, Vec<f64>)]) -> Result<Vec<f64>> {
    let mut found: Vec<f64> = Vec::new();
    for (width, slews) in widths {
        if width.kind(&plan.cell)?.asynchronous() {
            continue;
        }
        for slew in slews {
            if !found.iter().any(|known| (known - slew).abs() < 1e-18) {
                found.push(*slew);
            }
        }
    }
    found.sort_by(f64::total_cmp);
    Ok(found)
}

/// Where each slew lies among the reference slews; 0 where there is no reference.
pub fn columns(slews: &[f64], references: &[f64]) -> Vec<f64> {
    slews
        .iter()
        .map(|slew| references.iter().position(|known| (known - slew).abs() < 1e-18).unwrap_or(0) as f64)
        .collect()
}

/// Loads the width deck, measures the references, and searches every point of every width
/// table of the plan but those that `done` holds.
pub fn block(plan: &Plan, done: &Done) -> Result<String> {
    let tables: Vec<(Width, Vec<f64>)> =
        plan.widths.iter().map(|width| (width.clone(), slews(&plan.grids, width))).collect();
    let references = reference_slews(plan, &tables)?;
    let mut script = String::from("source width.sp\n");
    if !references.is_empty() {
        script.push_str(&reference_block(plan, &references)?);
    }
    for (width, slews) in &tables {
        if slews.is_empty() {
            bail!("{} has no slews", width.name());
        }
        script.push_str(&compose("u_dslews", slews));
        script.push_str(&compose("u_wcol", &columns(slews, &references)));
        let point = point_block(plan, width, &plan.bisection)?;
        let length = searches(&plan.cell, &plan.grids, width).max(2);
        let fields = Fields::new()
            .with("name", width.name())
            .with("vectors", done.vectors(&width.name(), length, slews.len().max(2)).trim_end())
            .with("points", slews.len())
            .with("point", indent(&point, "    "));
        script.push_str(&fill(TABLE_CONTROL, &fields)?);
    }
    script.push_str("remcirc\n");
    Ok(script)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sim::plan::{SIDES, widths};
    use std::path::Path;

    fn cell(name: &str) -> Cell {
        Cell::named(Path::new(env!("CARGO_MANIFEST_DIR")), name).unwrap()
    }

    #[test]
    fn reads_the_tables_of_the_description() {
        for name in ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2"] {
            let cell = cell(name);
            let names: Vec<String> = widths(&cell).iter().map(Width::name).collect();
            assert_eq!(names, ["min_pulse_width:CLK:high", "min_pulse_width:CLK:low", "min_pulse_width:RESET_B:low"]);
            let kinds: Vec<Kind> = widths(&cell).iter().map(|width| width.kind(&cell).unwrap()).collect();
            assert_eq!(kinds, [Kind::ClockHigh, Kind::ClockLow, Kind::Clear]);
            let stored: Vec<u8> = widths(&cell).iter().map(|width| width.stored(&cell).unwrap()).collect();
            assert_eq!(stored, [0, 0, 1]);
        }
    }

    #[test]
    fn refuses_a_pulse_the_cell_cannot_take() {
        let cell = cell("sg13g2_dfrbp_1");
        assert!(Width { pin: "RESET_B".into(), level: Level::High }.kind(&cell).is_err());
        assert!(Width { pin: "D".into(), level: Level::Low }.kind(&cell).is_err());

        let text =
            std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2_dfrbp_1.toml")).unwrap();
        for (from, to) in [
            ("pin = \"RESET_B\"\nlevels = [\"low\"]", "pin = \"RESET_B\"\nlevels = [\"high\"]"),
            ("levels = [\"high\", \"low\"]", "levels = [\"high\", \"wide\"]"),
            ("pin = \"RESET_B\"\nlevels", "pin = \"D\"\nlevels"),
        ] {
            assert!(text.contains(from), "{from}");
            let path = std::env::temp_dir().join(format!("udlex-width-cell-{}.toml", std::process::id()));
            std::fs::write(&path, text.replace(from, to)).unwrap();
            let error = format!("{:#}", Cell::load(&path).unwrap_err());
            std::fs::remove_file(&path).ok();
            assert!(error.contains("pulse width"), "{to}: {error}");
        }
    }

    #[test]
    fn every_input_has_a_pwl_of_eleven_points() {
        let cell = cell("sg13g2_dfrbp_1");
        let text = sources(&cell);
        for name in ["clk", "d", "reset_b"] {
            assert!(text.contains(&format!("v{name} {name} 0 pwl(0 {{w_{name}_l0*vdd}}")), "{text}");
            assert!(text.contains(&format!("+ {{w_{name}_t10a+w_{name}_t10b}} {{w_{name}_l10*vdd}})")), "{text}");
        }
        assert_eq!(text.matches("pwl(").count(), 3);
    }

    #[test]
    fn the_clear_pulse_holds_the_clock_and_data_at_their_side_levels() {
        let cell = cell("sg13g2_dfrbp_1");
        let side = Some(Side { clock: 1, data: 0 });
        let clear = drive(&cell, Kind::Clear, "CLK", "RESET_B", side).unwrap();
        assert_eq!((clear.start, clear.first.1, clear.second.1, clear.pulse), (0, 1, 1, false));
        let data = drive(&cell, Kind::Clear, "D", "RESET_B", side).unwrap();
        assert_eq!((data.start, data.first.1, data.second.1, data.pulse), (1, 0, 0, false));
        let reset = drive(&cell, Kind::Clear, "RESET_B", "RESET_B", side).unwrap();
        assert_eq!((reset.start, reset.second.1, reset.pulse), (1, 1, true));
        let low = drive(&cell, Kind::Clear, "CLK", "RESET_B", Some(Side { clock: 0, data: 1 })).unwrap();
        assert_eq!((low.first.1, low.second.1), (1, 0));

        // a clear or preset pulse without a side state is refused
        assert!(drive(&cell, Kind::Clear, "CLK", "RESET_B", None).is_err());

        // a low clock pulse starts from a clock left high by its storing edge
        let low = drive(&cell, Kind::ClockLow, "CLK", "CLK", None).unwrap();
        assert_eq!((low.start, low.first.1, low.second.1, low.pulse), (0, 1, 1, true));
        let idle = drive(&cell, Kind::ClockLow, "RESET_B", "CLK", None).unwrap();
        assert_eq!((idle.start, idle.second.1, idle.pulse), (1, 1, false));
    }

    #[test]
    fn the_preset_pulse_stores_0_and_holds_the_other_inputs_idle() {
        let cell = cell("sg13g2_sdfbbp_1");
        let names: Vec<String> = widths(&cell).iter().map(Width::name).collect();
        assert_eq!(names[2..], ["min_pulse_width:RESET_B:low", "min_pulse_width:SET_B:low"]);
        let kinds: Vec<Kind> = widths(&cell).iter().map(|width| width.kind(&cell).unwrap()).collect();
        assert_eq!(kinds, [Kind::ClockHigh, Kind::ClockLow, Kind::Clear, Kind::Preset]);
        let stored: Vec<u8> = widths(&cell).iter().map(|width| width.stored(&cell).unwrap()).collect();
        assert_eq!(stored, [0, 0, 1, 0]);
        let counts: Vec<usize> = widths(&cell).iter().map(|width| width.sides(&cell).unwrap().len()).collect();
        assert_eq!(counts, [0, 0, 4, 4]);

        let side = Some(Side { clock: 0, data: 1 });
        let data = drive(&cell, Kind::Preset, "D", "SET_B", side).unwrap();
        assert_eq!((data.start, data.first.1, data.second.1, data.pulse), (0, 1, 1, false));
        let set = drive(&cell, Kind::Preset, "SET_B", "SET_B", side).unwrap();
        assert_eq!((set.start, set.second.1, set.pulse), (1, 1, true));
        for (pin, level) in [("RESET_B", 1), ("SCD", 0), ("SCE", 0)] {
            let idle = drive(&cell, Kind::Preset, pin, "SET_B", side).unwrap();
            assert_eq!((idle.start, idle.second.1, idle.pulse), (level, level, false), "{pin}");
        }
    }

    #[test]
    fn a_preset_probe_judges_a_rising_output() {
        let plan = Plan::full(cell("sg13g2_sdfbbp_1"), crate::kit::corner("tt").unwrap());
        let set = Width { pin: "SET_B".into(), level: Level::Low };
        let text = probe_block(&plan, &set, Some(Side { clock: 1, data: 0 })).unwrap();
        assert!(text.contains("let u_okobs = 1 * (u_vobs ge 0.6)"), "{text}");
        assert!(text.contains("let u_okset = 1 * (u_vmin ge 1.08)"), "{text}");
        assert!(text.contains("of VDD from 5e-10 s"), "{text}");
        assert!(text.contains("abs(u_smin - 0) lt 0.12"), "{text}");
        let clear = Width { pin: "RESET_B".into(), level: Level::Low };
        let text = probe_block(&plan, &clear, Some(Side { clock: 1, data: 0 })).unwrap();
        assert!(text.contains("let u_okobs = 0 * (u_vobs ge 0.6)") && text.contains("of ground from"), "{text}");
        assert!(probe_block(&plan, &set, None).is_err());
    }

    #[test]
    fn a_clear_point_runs_one_search_in_each_side_state() {
        let plan = Plan::full(cell("sg13g2_dfrbpq_2"), crate::kit::corner("tt").unwrap());
        let clear = Width { pin: "RESET_B".into(), level: Level::Low };
        let text = point_block(&plan, &clear, &plan.bisection).unwrap();
        assert_eq!(text.matches("echo udlex width table=min_pulse_width:RESET_B:low i=$&u_i clock=").count(), 4);
        for (index, (clock, data)) in SIDES.iter().enumerate() {
            let line = format!("echo udlex width table=min_pulse_width:RESET_B:low i=$&u_i clock={clock} data={data} ");
            assert!(text.contains(&line), "{line}");
            assert!(text.contains(&format!("let u_k = u_i * 4 + {index}\n")), "{text}");
        }
        assert!(text.contains("let u_n1 = u_k - 4\n"), "{text}");
        assert!(!text.contains("u_wtrefs") && !text.contains("{{"), "{text}");
        assert_eq!(searches(&plan.cell, &plan.grids, &clear), 36);
        assert_eq!(searches(&plan.cell, &plan.grids, &Width { pin: "CLK".into(), level: Level::High }), 9);
    }

    #[test]
    fn reference_columns_skip_the_clear() {
        let plan = Plan::full(cell("sg13g2_dfrbp_1"), crate::kit::corner("tt").unwrap());
        let tables = vec![
            (Width { pin: "RESET_B".into(), level: Level::Low }, vec![0.3e-9, 0.1e-9]),
            (Width { pin: "CLK".into(), level: Level::Low }, vec![0.2e-9, 0.1e-9]),
        ];
        let references = reference_slews(&plan, &tables).unwrap();
        assert_eq!(references, [0.1e-9, 0.2e-9]);
        assert_eq!(columns(&[0.2e-9, 0.1e-9], &references), [1.0, 0.0]);
    }
}
