// Records a fit accepts

use super::delay::close;
use crate::cell::Cell;
use crate::kit::Corner;
use crate::sim::clear::arcs;
use crate::sim::plan::{Bisection, Grids, constraint_tables, widths};
use crate::sim::pulse_width::slews;
use crate::sim::records::{Record, failed};
use anyhow::{Context, Result, bail};

/// Every kind of record that a session or a fixture writes.
#[rustfmt::skip]
const KINDS: [&str; 13] = [
    "delay", "clear", "capacitance", "reference", "probe", "seed", "constraint", "decision", "width_reference",
    "width", "session", "run", "generated",
];

/// The largest input capacitance a fit takes, in farads. A standard-cell input is a few fF,
/// so 1 pF is a wire of millimetres and no pin.
pub const CAPACITANCE_LIMIT: f64 = 1e-12;

// time the delay and clear runs as their decks do
const SETTLE: f64 = 1e-9;
const SETTLE_PER_FARAD: f64 = 25e-9 / 1e-12;
const RAMP_PER_SLEW: f64 = 1.0 / 0.6;

/// How long a delay or clear run at one grid point lasts, in seconds: from the input's 50%
/// crossing to its end, which bounds a delay, and from the start of its measures to its end,
/// which bounds a transition.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Window {
    pub delay: f64,
    pub transition: f64,
}

/// The window of a run at `slew` and `load`, as `flop_delay.ctl` and `flop_clear.ctl` time it.
pub fn window(slew: f64, load: f64) -> Window {
    let ramp = slew * RAMP_PER_SLEW;
    let settle = SETTLE + SETTLE_PER_FARAD * load;
    Window { delay: ramp / 2.0 + settle, transition: ramp + settle }
}

/// The lowest and highest value a constraint search can return, in seconds. The first
/// bracket runs from 0 to one bracket width, and a bracket centred on a neighbour's value is
/// taken to lie within one width of it. Either may then widen `max_widen` times.
pub fn reach(bisection: &Bisection) -> (f64, f64) {
    let widened = f64::from(bisection.max_widen) * bisection.widen_step;
    (-(bisection.width + widened), 2.0 * bisection.width + widened)
}

/// Whether a record names the cell and corner of its session.
pub fn names_session(record: &Record) -> bool {
    record.kind == "run" || record.kind == "generated"
}

/// The cell and corner that a `run` or `generated` record names.
pub fn session_of(record: &Record) -> Result<(String, String)> {
    let named =
        |key: &str| record.text(key).with_context(|| format!("a {} record must name the cell and corner", record.kind));
    Ok((named("cell")?, named("corner")?))
}

/// Refuses every record of another cell or corner, each named by `place` from its index
/// and itself, and returns how many name this one.
pub fn check_session(
    cell: &Cell,
    corner: &Corner,
    records: &[Record],
    place: &dyn Fn(usize, &Record) -> String,
) -> Result<usize> {
    let mut named = 0;
    for (index, record) in records.iter().enumerate().filter(|(_, record)| names_session(record)) {
        let (their_cell, their_corner) = session_of(record).with_context(|| place(index, record))?;
        if their_cell != cell.cell || their_corner != corner.name {
            bail!(
                "{}: the measurements are of {their_cell} at {their_corner}, not of {} at {}",
                place(index, record),
                cell.cell,
                corner.name
            );
        }
        named += 1;
    }
    Ok(named)
}

/// Refuses a record of a kind, pin, table, arc or grid point that the cell does not have, and
/// a value that its run could not have measured. A failed measure passes here, and leaves
/// its table out of the fit.
pub fn check(cell: &Cell, grids: &Grids, records: &[Record]) -> Result<()> {
    let tables: Vec<String> = constraint_tables(cell).iter().map(|table| table.name()).collect();
    let widths = widths(cell);
    let arcs = arcs(cell)?;
    let (lowest, highest) = reach(&Bisection::default());
    let reached = |value: f64| (lowest..=highest).contains(&value);
    let positive_width = |value: f64| value > 0.0 && value <= highest;
    let constraints_reach = format!("a value from {:.0} to {:.0} ps", lowest * 1e12, highest * 1e12);
    let widths_reach = format!("a width above 0 and at most {:.0} ps", highest * 1e12);

    for record in records {
        // name a kind, pins and a table of the cell
        let source = &record.source;
        if !KINDS.contains(&record.kind.as_str()) {
            bail!("{source}: a record of unknown kind {}", record.kind);
        }
        for key in ["pin", "related"] {
            if record.fields.contains_key(key) {
                let name = record.text(key)?;
                if cell.pin(&name).is_none() {
                    bail!("{source}: {} has no pin {name}", cell.cell);
                }
            }
        }
        let table = if record.fields.contains_key("table") { Some(record.text("table")?) } else { None };
        let width = table.as_ref().and_then(|name| widths.iter().find(|width| width.name() == *name));
        if let Some(name) = &table
            && width.is_none()
            && !tables.contains(name)
        {
            bail!("{source}: {} has no table {name}", cell.cell);
        }

        // check the arc, the grid point and the value
        match record.kind.as_str() {
            "delay" => {
                let (pin, related, edge) = (record.text("pin")?, record.text("related")?, record.text("edge")?);
                if !cell.outputs.contains_key(&pin) || related != cell.clock {
                    bail!("{source}: {} has no delay arc from {related} to {pin}", cell.cell);
                }
                if edge != "rise" && edge != "fall" {
                    bail!("{source}: edge {edge} is neither rise nor fall");
                }
                timed(record, grids)?;
            }
            "clear" => {
                let (pin, related) = (record.text("pin")?, record.text("related")?);
                if !arcs.iter().any(|arc| arc.pin == pin && arc.related == related) {
                    bail!("{source}: {} has no clear or preset arc from {related} to {pin}", cell.cell);
                }
                timed(record, grids)?;
            }
            "capacitance" => {
                let pin = record.text("pin")?;
                if !cell.inputs().any(|input| input.name == pin) {
                    bail!("{source}: {pin} is not an input of {}", cell.cell);
                }
                for key in ["rise", "fall"] {
                    let below = |value: f64| value > 0.0 && value < CAPACITANCE_LIMIT;
                    bounded(record, key, "F", below, "a positive capacitance below 1 pF")?;
                }
            }
            "constraint" => {
                let name = table.as_deref().context("a constraint record names its table")?;
                let found = record.number("status")? == 1.0;
                match width {
                    Some(width) => {
                        index(record, "i", slews(grids, width).len(), name)?;
                        index(record, "j", 1, name)?;
                        if found {
                            bounded(record, "value", "s", positive_width, &widths_reach)?;
                        }
                    }
                    None => {
                        let grid = grids.table(name);
                        index(record, "i", grid.data.len(), name)?;
                        index(record, "j", grid.clock.len(), name)?;
                        if found {
                            bounded(record, "value", "s", reached, &constraints_reach)?;
                        }
                    }
                }
            }
            "width" => {
                let name = table.as_deref().context("a width record names its table")?;
                let Some(width) = width else {
                    bail!("{source}: {name} is not a pulse-width table");
                };
                index(record, "i", slews(grids, width).len(), name)?;
                if record.number("status")? == 1.0 {
                    bounded(record, "value", "s", positive_width, &widths_reach)?;
                }
            }
            _ => {}
        }
    }
    Ok(())
}

/// Checks that a delay or clear record lies on the delay grid, and that its delay and
/// transition fit in its run.
fn timed(record: &Record, grids: &Grids) -> Result<()> {
    let source = &record.source;
    let (slew, load) = (record.number("slew")?, record.number("load")?);
    if !grids.delay_slews.iter().any(|known| close(*known, slew)) {
        bail!("{source}: slew {slew:e} s is not on the delay grid");
    }
    if !grids.delay_loads.iter().any(|known| close(*known, load)) {
        bail!("{source}: load {load:e} F is not on the delay grid");
    }
    let window = window(slew, load);
    for (key, limit) in [("delay", window.delay), ("transition", window.transition)] {
        let what = format!("positive and at most the {:.0} ps that its run allows", limit * 1e12);
        bounded(record, key, "s", |value| value > 0.0 && value <= limit, &what)?;
    }
    Ok(())
}

/// Checks one value, unless its measure failed.
fn bounded(record: &Record, key: &str, unit: &str, holds: impl Fn(f64) -> bool, what: &str) -> Result<()> {
    let value = record.number(key)?;
    if failed(value) || holds(value) {
        return Ok(());
    }
    bail!("{}: {key}={value:e} {unit} is outside what the session could have measured, {what}", record.source)
}

/// Checks that a grid index is a whole number below `count`.
fn index(record: &Record, key: &str, count: usize, table: &str) -> Result<()> {
    let value = record.number(key)?;
    if value < 0.0 || value.fract() != 0.0 || value >= count as f64 {
        bail!("{}: {key}={value} is not a point of {table}, whose axis has {count}", record.source);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::corner;
    use crate::liberty::{numbers, read_file};
    use crate::sim::records::{Field, parse_line};
    use std::path::Path;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    fn cell() -> Cell {
        Cell::named(root(), "sg13g2_dfrbp_1").unwrap()
    }

    fn record(line: &str) -> Record {
        parse_line(line, "session.log:42").unwrap().unwrap()
    }

    /// Checks one record alone against the cell and its own grids.
    fn checked(line: &str) -> Result<()> {
        let cell = cell();
        check(&cell, &Grids::for_cell(&cell), &[record(line)])
    }

    fn refused(line: &str, part: &str) {
        let error = format!("{:#}", checked(line).unwrap_err());
        println!("refused: {error}");
        assert!(error.contains("session.log:42") && error.contains(part), "{line}: {error}");
    }

    fn delay(slew: &str, load: &str, delay: f64, transition: f64) -> String {
        format!(
            "udlex delay pin=Q related=CLK edge=rise slew={slew} load={load} delay={delay:e} transition={transition:e}"
        )
    }

    fn constraint(table: &str, value: f64, status: u8) -> String {
        format!(
            "udlex constraint table={table} i=2 j=3 value={value:e} low=0 widen=0 transients=12 reach=3.5e-10 status={status}"
        )
    }

    fn width(value: f64) -> String {
        format!("udlex width table=min_pulse_width:CLK:high i=8 value={value:e} low=0 widen=0 transients=12 status=1")
    }

    fn capacitance(pin: &str, rise: f64) -> String {
        format!("udlex capacitance pin={pin} state=s0 rise={rise:e} fall=2e-15")
    }

    const INSIDE: f64 = 1.0 - 1e-6;
    const PAST: f64 = 1.0 + 1e-6;

    #[test]
    fn the_window_is_that_of_the_decks() {
        for deck in ["flop_delay.ctl", "flop_clear.ctl"] {
            let text = std::fs::read_to_string(root().join("decks").join(deck)).unwrap();
            println!("checking the run of {deck}");
            assert!(text.contains("let u_rc = $u_slewtext / 0.6\n"), "{deck}");
            assert!(text.contains("let u_settle = 1e-9 + 25e-9 / 1e-12 * $u_loadtext\n"), "{deck}");
        }
        let text = std::fs::read_to_string(root().join("decks/flop_delay.ctl")).unwrap();
        assert!(
            text.contains("let u_tstop = u_tb + u_rc / 2 + u_settle\n")
                && text.contains("let u_fromb = u_tb - u_rc / 2\n")
        );
        let text = std::fs::read_to_string(root().join("decks/flop_clear.ctl")).unwrap();
        assert!(
            text.contains("let u_tr = u_tq + u_rc / 2\n")
                && text.contains("let u_tstop = u_tr + u_rc / 2 + u_settle\n")
        );

        // 10 ps at 1 fF and 2.5 ns at 0.3 pF, the corners of the default grid
        let fast = window(10e-12, 1e-15);
        assert!((fast.delay - (10e-12 / 1.2 + 1.025e-9)).abs() < 1e-18, "{fast:?}");
        assert!((fast.transition - (10e-12 / 0.6 + 1.025e-9)).abs() < 1e-18, "{fast:?}");
        let slow = window(2.5e-9, 0.3e-12);
        assert!((slow.delay - (2.5e-9 / 1.2 + 8.5e-9)).abs() < 1e-17, "{slow:?}");
    }

    #[test]
    fn the_reach_follows_the_bisection_and_holds_the_committed_tables() {
        let (low, high) = reach(&Bisection::default());
        println!("a search reaches {:.1} to {:.1} ps", low * 1e12, high * 1e12);
        assert!((low + 900e-12).abs() < 1e-18 && (high - 1000e-12).abs() < 1e-18);
        let narrow = Bisection { max_widen: 2, widen_step: 50e-12, ..Bisection::default() };
        let (low, high) = reach(&narrow);
        assert!((low + 200e-12).abs() < 1e-18 && (high - 300e-12).abs() < 1e-18);

        // every constraint and width written into lib/ lies well inside
        let (low, high) = reach(&Bisection::default());
        for entry in std::fs::read_dir(root().join("lib/tt")).unwrap() {
            let path = entry.unwrap().path();
            let library = read_file(&path).unwrap();
            let (mut smallest, mut largest) = (f64::INFINITY, f64::NEG_INFINITY);
            for cell in library.groups_of("cell") {
                for pin in cell.groups_of("pin") {
                    for timing in pin.groups_of("timing") {
                        for table in timing.groups().filter(|table| table.kind.ends_with("_constraint")) {
                            for row in table.get_complex("values").unwrap() {
                                for value in numbers(row).unwrap() {
                                    smallest = smallest.min(value * 1e-9);
                                    largest = largest.max(value * 1e-9);
                                }
                            }
                        }
                    }
                }
            }
            println!("{}: constraints from {:.1} to {:.1} ps", path.display(), smallest * 1e12, largest * 1e12);
            assert!(smallest > 0.8 * low && largest < 0.8 * high, "{}", path.display());
        }
    }

    #[test]
    fn each_limit_holds_just_inside_and_fails_just_past() {
        let (low, high) = reach(&Bisection::default());

        // constraint values, found or not
        for value in [low * INSIDE, high * INSIDE, 0.0] {
            checked(&constraint("setup_rising:D:rise", value, 1)).unwrap();
        }
        refused(&constraint("setup_rising:D:rise", low * PAST, 1), "value=-9.00000");
        refused(&constraint("hold_rising:D:fall", high * PAST, 1), "from -900 to 1000 ps");
        checked(&constraint("setup_rising:D:rise", high * 2.0, 2)).unwrap();
        checked(&constraint("setup_rising:D:rise", -1e30, 5)).unwrap();

        // pulse widths
        checked(&width(high * INSIDE)).unwrap();
        checked(&width(1e-15)).unwrap();
        refused(&width(high * PAST), "above 0 and at most 1000 ps");
        refused(&width(0.0), "above 0");
        refused(&width(-1e-12), "above 0");
        checked(&constraint("min_pulse_width:CLK:low", high * INSIDE, 1).replace("j=3", "j=0")).unwrap();
        refused(&constraint("min_pulse_width:CLK:low", -1e-12, 1).replace("j=3", "j=0"), "above 0");

        // delays and transitions against the window of their run
        for (slew, load) in [(10e-12, 1e-15), (2.5e-9, 0.3e-12), (0.4e-9, 0.05e-12)] {
            let limit = window(slew, load);
            let (slew, load) = (format!("{slew:e}"), format!("{load:e}"));
            println!("window at {slew} s and {load} F: {limit:?}");
            checked(&delay(&slew, &load, limit.delay * INSIDE, limit.transition * INSIDE)).unwrap();
            checked(&delay(&slew, &load, 1e-15, 1e-15)).unwrap();
            refused(&delay(&slew, &load, limit.delay * PAST, 2e-11), "delay=");
            refused(&delay(&slew, &load, 2e-10, limit.transition * PAST), "transition=");
            refused(&delay(&slew, &load, 0.0, 2e-11), "positive");
            refused(&delay(&slew, &load, 2e-10, -1e-15), "positive");
        }
        checked(&delay("1e-11", "1e-15", -1e30, 2e-11)).unwrap();

        // capacitances
        checked(&capacitance("D", CAPACITANCE_LIMIT * INSIDE)).unwrap();
        checked(&capacitance("D", 1e-18)).unwrap();
        refused(&capacitance("D", CAPACITANCE_LIMIT), "below 1 pF");
        refused(&capacitance("D", 0.0), "positive");
        refused(&capacitance("D", -3e-15), "rise=-3e-15 F is outside");
    }

    #[test]
    fn a_record_of_another_cell_or_grid_is_refused_with_its_line() {
        refused(&capacitance("SCD", 2e-15), "sg13g2_dfrbp_1 has no pin SCD");
        refused(&capacitance("Q", 2e-15), "Q is not an input");
        let clear = "udlex clear pin=Q related=SET_B edge=fall clock=0 data=0 slew=1e-11 load=1e-15 start=1.2 \
                     delay=2e-10 transition=2e-11";
        refused(clear, "no pin SET_B");
        refused(&clear.replace("SET_B", "D"), "no clear or preset arc from D to Q");
        refused(&constraint("setup_rising:SCD:rise", 1e-10, 1), "no table setup_rising:SCD:rise");
        refused(&constraint("min_pulse_width:D:high", 1e-10, 1), "no table min_pulse_width:D:high");
        refused(&width(1e-10).replace("CLK:high", "RESET_B:high"), "no table");
        refused(&width(1e-10).replace("min_pulse_width:CLK:high", "setup_rising:D:rise"), "not a pulse-width table");
        refused(&delay("2e-11", "1e-15", 2e-10, 2e-11), "slew 2e-11 s is not on the delay grid");
        refused(&delay("1e-11", "2e-15", 2e-10, 2e-11), "load 2e-15 F is not on the delay grid");
        refused(&delay("1e-11", "1e-15", 2e-10, 2e-11).replace("related=CLK", "related=D"), "no delay arc from D to Q");
        refused(&delay("1e-11", "1e-15", 2e-10, 2e-11).replace("edge=rise", "edge=up"), "edge up");
        refused(
            &constraint("setup_rising:D:rise", 1e-10, 1).replace("i=2", "i=9"),
            "i=9 is not a point of setup_rising:D:rise, whose axis has 9",
        );
        refused(
            &constraint("setup_rising:D:fall", 1e-10, 1).replace("j=3", "j=10"),
            "j=10 is not a point of setup_rising:D:fall, whose axis has 10",
        );
        refused(&constraint("setup_rising:D:rise", 1e-10, 1).replace("i=2", "i=1.5"), "i=1.5");
        refused(&width(1e-10).replace("i=8", "i=9"), "i=9");
        refused(&constraint("min_pulse_width:CLK:low", 1e-10, 1), "whose axis has 1");
        refused(
            "udlex reference related=CLK pin=QN edge=rise clock_slew=1e-11 delay=2e-10 transition=2e-11",
            "no pin QN",
        );

        // a kind that no session writes
        let mut strange = record(&capacitance("D", 2e-15));
        strange.kind = "capacitence".to_string();
        let cell = cell();
        let error = check(&cell, &Grids::for_cell(&cell), &[strange]).unwrap_err().to_string();
        assert!(error.contains("session.log:42") && error.contains("unknown kind capacitence"), "{error}");
    }

    fn session(fields: &[(&str, &str)]) -> Record {
        let fields = fields.iter().map(|(key, value)| (key.to_string(), Field::Text(value.to_string()))).collect();
        Record { kind: "run".to_string(), fields, source: "session.log:1".to_string() }
    }

    #[test]
    fn only_the_session_of_the_cell_and_corner_is_taken() {
        let cell = cell();
        let tt = corner("tt").unwrap();
        let place = |index: usize, _: &Record| format!("measure.jsonl:{}", index + 1);
        let own = session(&[("cell", "sg13g2_dfrbp_1"), ("corner", "tt")]);
        assert_eq!(check_session(&cell, &tt, &[own.clone(), own.clone()], &place).unwrap(), 2);
        assert_eq!(check_session(&cell, &tt, &[], &place).unwrap(), 0);

        for (fields, part) in [
            (
                vec![("cell", "sg13g2_dfrbpq_2"), ("corner", "tt")],
                "measure.jsonl:2: the measurements are of sg13g2_dfrbpq_2 at tt",
            ),
            (
                vec![("cell", "sg13g2_dfrbp_1"), ("corner", "ss")],
                "are of sg13g2_dfrbp_1 at ss, not of sg13g2_dfrbp_1 at tt",
            ),
            (vec![("cell", "sg13g2_dfrbp_1")], "measure.jsonl:2: a run record must name the cell and corner"),
            (vec![("corner", "tt")], "must name the cell and corner"),
        ] {
            let error =
                format!("{:#}", check_session(&cell, &tt, &[own.clone(), session(&fields)], &place).unwrap_err());
            println!("{fields:?}: {error}");
            assert!(error.contains(part), "{error}");
        }
        let mut generated = session(&[("command", "make fixture")]);
        generated.kind = "generated".to_string();
        assert!(check_session(&cell, &tt, &[generated], &place).is_err());
    }
}
