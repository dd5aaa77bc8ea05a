// Minimum pulse widths

use super::constraint::bisect_block;
use super::session::{Bisection, Grids, Plan, compose, indent};
use super::template::{Fields, fill, si};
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

/// Time from the end of the rising clear ramp until Q must lie near ground.
pub const SETTLE: f64 = 0.5e-9;

/// Time points of each input's PWL after the one at 0: two conditioning edges of two
/// points each, then six for the measured pulse.
const SLOTS: usize = 10;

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
        let clear = cell.ff.as_ref().and_then(|flop| flop.clear.as_deref()) == Some(&format!("!{}", self.pin));
        match self.level {
            Level::High if self.pin == cell.clock => Ok(Kind::ClockHigh),
            Level::Low if self.pin == cell.clock => Ok(Kind::ClockLow),
            Level::Low if clear => Ok(Kind::Clear),
            level => bail!("{} has no {} pulse width on {}", cell.cell, level.name(), self.pin),
        }
    }

    /// The value stored before the measured pulse.
    pub fn stored(&self, cell: &Cell) -> Result<u8> {
        Ok(if self.kind(cell)? == Kind::Clear { 1 } else { 0 })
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

/// How one input moves in a run: its level at the start, the levels after two fast edges,
/// and whether it then makes the measured pulse or keeps its level.
struct Drive {
    start: u8,
    first: (&'static str, u8),
    second: (&'static str, u8),
    pulse: bool,
}

fn drive(cell: &Cell, kind: Kind, pin: &str, measured: &str) -> Result<Drive> {
    let data = cell.data_pin()?;
    let clock = cell.clock.as_str();
    let data_edge = ("u_td", 1);
    let data_hold = ("u_td + 0.5e-9", 1);
    let drive = match kind {
        Kind::ClockHigh if pin == clock => Drive { start: 0, first: ("u_ta", 1), second: ("u_tb", 0), pulse: true },
        Kind::ClockLow if pin == clock => Drive { start: 0, first: ("u_ta", 1), second: ("u_tb", 1), pulse: true },
        Kind::Clear if pin == clock => Drive { start: 0, first: ("u_ta", 1), second: ("u_tb", 0), pulse: false },
        Kind::Clear if pin == data => Drive { start: 1, first: data_edge, second: data_hold, pulse: false },
        _ if pin == data => Drive { start: 0, first: data_edge, second: data_hold, pulse: false },
        Kind::Clear if pin == measured => Drive { start: 1, first: ("u_ta", 1), second: ("u_tb", 1), pulse: true },
        _ => {
            let level =
                *cell.idle.get(pin).with_context(|| format!("input {pin} of {} has no idle level", cell.cell))?;
            Drive { start: level, first: ("u_ta", level), second: ("u_tb", level), pulse: false }
        }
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
pub fn waveform(plan: &Plan, width: &Width, name: &str) -> Result<String> {
    let cell = &plan.cell;
    let kind = width.kind(cell)?;
    let mut inputs = Vec::new();
    for pin in cell.inputs() {
        let drive = drive(cell, kind, &pin.name, &width.pin)?;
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
/// A clock pulse needs the reference delay `u_tref` and output slew `u_qslew`.
pub fn probe_block(plan: &Plan, width: &Width) -> Result<String> {
    let cell = &plan.cell;
    let vdd = plan.corner.vdd;
    let kind = width.kind(cell)?;
    let window = match kind {
        Kind::ClockHigh => fill(CLOCK_CONTROL, &Fields::new().with("second_edge", 0))?,
        Kind::ClockLow => fill(CLOCK_CONTROL, &Fields::new().with("second_edge", 1))?,
        Kind::Clear => fill(CLEAR_CONTROL, &Fields::new().with("settle", si(SETTLE)))?,
    };
    let fields = Fields::new()
        .with("waveform", waveform(plan, width, &width.name())?.trim_end())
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
/// reference delays. It prints the `udlex width` result line.
pub fn point_block(plan: &Plan, width: &Width, bisection: &Bisection) -> Result<String> {
    let cell = &plan.cell;
    let reference = match width.kind(cell)? {
        Kind::Clear => "let u_tref = 0\nlet u_qslew = 0\nlet u_refok = 1",
        _ => {
            "let u_tref = u_wtrefs[u_col]\nlet u_qslew = u_wqslews[u_col]\nlet u_refok = (u_tref gt 0) * (u_qslew gt 0)"
        }
    };
    let probe = probe_block(plan, width)?;
    let bisect = bisect_block(&width.name(), 1, bisection, &probe)?;
    let fields = Fields::new()
        .with("name", width.name())
        .with("level", width.level.name())
        .with("pin", &width.pin)
        .with("stored", width.stored(cell)?)
        .with("reference", reference)
        .with("bisect", indent(&bisect, "  "));
    fill(POINT_CONTROL, &fields)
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
        .with("waveform", waveform(plan, &long, "width_reference")?.trim_end())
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

/// Every slew at which some clock pulse of `widths` is searched, in increasing order.
pub fn reference_slews(plan: &Plan, widths: &[(Width, Vec<f64>)]) -> Result<Vec<f64>> {
    let mut found: Vec<f64> = Vec::new();
    for (width, slews) in widths {
        if width.kind(&plan.cell)? == Kind::Clear {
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
/// table of the plan.
pub fn block(plan: &Plan) -> Result<String> {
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
        let fields = Fields::new()
            .with("name", width.name())
            .with("length", slews.len().max(2))
            .with("points", slews.len())
            .with("point", indent(&point, "  "));
        script.push_str(&fill(TABLE_CONTROL, &fields)?);
    }
    script.push_str("remcirc\n");
    Ok(script)
}

#[cfg(test)]
mod tests {
    use super::*;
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
    fn the_clear_pulse_holds_the_clock_and_data() {
        let cell = cell("sg13g2_dfrbp_1");
        let clear = drive(&cell, Kind::Clear, "CLK", "RESET_B").unwrap();
        assert_eq!((clear.start, clear.first.1, clear.second.1, clear.pulse), (0, 1, 0, false));
        let data = drive(&cell, Kind::Clear, "D", "RESET_B").unwrap();
        assert_eq!((data.start, data.first.1, data.second.1, data.pulse), (1, 1, 1, false));
        let reset = drive(&cell, Kind::Clear, "RESET_B", "RESET_B").unwrap();
        assert_eq!((reset.start, reset.second.1, reset.pulse), (1, 1, true));

        // a low clock pulse starts from a clock left high by its storing edge
        let low = drive(&cell, Kind::ClockLow, "CLK", "CLK").unwrap();
        assert_eq!((low.start, low.first.1, low.second.1, low.pulse), (0, 1, 1, true));
        let idle = drive(&cell, Kind::ClockLow, "RESET_B", "CLK").unwrap();
        assert_eq!((idle.start, idle.second.1, idle.pulse), (1, 1, false));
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
