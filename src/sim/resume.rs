// Earlier part of a session

use super::clear::arcs;
use super::plan::{Plan, SIDES};
use super::records::Record;
use super::template::si;
use anyhow::{Result, bail};
use std::collections::{BTreeMap, BTreeSet};

/// What an earlier part of a session completed, read from the records it kept. A resumed
/// session skips the delay, clear and capacitance blocks that ran whole and the points that
/// were found, and loads the values of those points so that every later bracket is centred
/// as the whole session would have centred it.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Done {
    pub delays: bool,
    pub clear: bool,
    pub capacitance: bool,
    /// Found value of every point whose search succeeded, by table and index `u_k`
    pub found: BTreeMap<String, BTreeMap<usize, f64>>,
    /// Points not searched again, by table: `u_k` of a constraint table, the slew `u_i` of a
    /// pulse-width table
    pub points: BTreeMap<String, BTreeSet<usize>>,
    /// Transients of the kept records, which the resumed session's count starts from
    pub transients: usize,
    /// Whether the kept records name the session's cell and corner already
    pub named: bool,
}

impl Done {
    /// The line that names the session's cell and corner among its records, unless the kept
    /// records name them already.
    pub fn run_line(&self, plan: &Plan) -> String {
        if self.named {
            return String::new();
        }
        format!("echo udlex run cell={} corner={}\n", plan.cell.cell, plan.corner.name)
    }

    /// Reads the records that an earlier part of a session printed, and returns what they
    /// complete with the records that a resumed session keeps. A block that did not run whole
    /// runs again, and its records are dropped. The clocked-in states and reference delays run
    /// again before any search, so their records are dropped too, and a pulse-width slew that
    /// lacks a side state is searched again in every side state.
    pub fn read(plan: &Plan, records: &[Record]) -> Result<(Done, Vec<Record>)> {
        let cell = &plan.cell;
        let mut done = Done::default();
        let count = |kind: &str| records.iter().filter(|record| record.kind == kind).count();

        // Count the blocks that ran whole
        let runs = plan.grids.delay_slews.len() * plan.grids.delay_loads.len();
        done.delays = plan.delays && count("delay") == runs * 2 * cell.outputs.len();
        if done.delays {
            done.transients += runs;
        }
        if plan.clear {
            let arcs = arcs(cell)?;
            let sources: BTreeSet<&str> = arcs.iter().map(|arc| arc.related.as_str()).collect();
            done.clear = count("clear") == runs * SIDES.len() * arcs.len();
            if done.clear {
                done.transients += runs * SIDES.len() * sources.len();
            }
        }
        let inputs = cell.inputs().count();
        let states = inputs << inputs.saturating_sub(1);
        done.capacitance = plan.capacitance && count("capacitance") == states;
        if done.capacitance {
            done.transients += states;
        }

        // Take every constraint point found. A pulse-width search prints a constraint line of
        // its table too, which its width line stands for here.
        let widths: Vec<String> = plan.widths.iter().map(|width| width.name()).collect();
        for record in records.iter().filter(|record| record.kind == "constraint") {
            let name = record.text("table")?;
            if widths.contains(&name) {
                continue;
            }
            if !plan.tables.iter().any(|table| table.name() == name) {
                bail!("{}: {name} is not a table of this session", record.source);
            }
            let columns = plan.grids.table(&name).clock.len();
            let index = record.number("i")? as usize * columns + record.number("j")? as usize;
            if !done.points.entry(name.clone()).or_default().insert(index) {
                bail!("{}: a second result for point {index} of {name}", record.source);
            }
            if record.number("status")? == 1.0 {
                done.found.entry(name).or_default().insert(index, record.number("value")?);
            }
            done.transients += record.number("transients")? as usize;
        }

        // Take every pulse-width slew found in all its side states
        for record in records.iter().filter(|record| record.kind == "width") {
            let name = record.text("table")?;
            if !widths.contains(&name) {
                bail!("{}: {name} is not a pulse-width table of this session", record.source);
            }
        }
        for width in &plan.widths {
            let name = width.name();
            let sides = width.sides(cell)?.len();
            let mut slews: BTreeMap<usize, Vec<(usize, &Record)>> = BTreeMap::new();
            for record in records
                .iter()
                .filter(|record| record.kind == "width" && record.text("table").is_ok_and(|table| table == name))
            {
                let slew = record.number("i")? as usize;
                let side = match sides {
                    0 => 0,
                    _ => {
                        let place = (record.number("clock")? as u8, record.number("data")? as u8);
                        let Some(side) = SIDES.iter().position(|known| *known == place) else {
                            bail!("{}: no side state {place:?}", record.source);
                        };
                        side
                    }
                };
                let found = slews.entry(slew).or_default();
                if found.iter().any(|(known, _)| *known == side) {
                    bail!("{}: a second result for slew {slew} of {name}", record.source);
                }
                found.push((side, record));
            }
            for (slew, found) in slews {
                if found.len() < sides.max(1) {
                    continue;
                }
                done.points.entry(name.clone()).or_default().insert(slew);
                for (side, record) in found {
                    if record.number("status")? == 1.0 {
                        let index = slew * sides.max(1) + side;
                        done.found.entry(name.clone()).or_default().insert(index, record.number("value")?);
                    }
                    done.transients += record.number("transients")? as usize;
                }
            }
        }

        done.named = records.iter().any(|record| record.kind == "run");

        // Keep the records of what is not run again
        let mut kept = Vec::new();
        for record in records {
            let keep = match record.kind.as_str() {
                "delay" => done.delays,
                "clear" => done.clear,
                "capacitance" => done.capacitance,
                "run" => true,
                "constraint" if !widths.contains(&record.text("table")?) => true,
                "constraint" | "width" | "probe" => done.searched(plan, record)?,
                _ => false,
            };
            if keep {
                kept.push(record.clone());
            }
        }
        Ok((done, kept))
    }

    /// Whether a width record or a probe belongs to a point that is not searched again.
    fn searched(&self, plan: &Plan, record: &Record) -> Result<bool> {
        let name = record.text("table")?;
        let Some(points) = self.points.get(&name) else {
            return Ok(false);
        };
        let row = record.number("i")? as usize;
        let index = match plan.tables.iter().any(|table| table.name() == name) {
            true => row * plan.grids.table(&name).clock.len() + record.number("j")? as usize,
            false => row,
        };
        Ok(points.contains(&index))
    }

    /// Whether a point of a table is not searched again.
    pub fn has(&self, table: &str, index: usize) -> bool {
        self.points.get(table).is_some_and(|points| points.contains(&index))
    }

    /// The lines that set up `u_found` and `u_okv` over `length` searches and `u_done` over
    /// `points` points of a table, with the values of the points found.
    pub fn vectors(&self, table: &str, length: usize, points: usize) -> String {
        let mut text = format!(
            "let u_found = vector({length}) * 0\nlet u_okv = vector({length}) * 0\nlet u_done = vector({points}) * 0\n"
        );
        for (index, value) in self.found.get(table).into_iter().flatten() {
            text.push_str(&format!("let u_found[{index}] = {}\nlet u_okv[{index}] = 1\n", si(*value)));
        }
        for index in self.points.get(table).into_iter().flatten() {
            text.push_str(&format!("let u_done[{index}] = 1\n"));
        }
        text
    }
}

#[cfg(test)]
mod tests {

    #[test]
    fn a_session_names_its_cell_and_corner_once() {
        let cell = crate::cell::Cell::named(std::path::Path::new(env!("CARGO_MANIFEST_DIR")), "sg13g2_dfrbp_1").unwrap();
        let plan = Plan::full(cell, crate::kit::corner("tt").unwrap());
        assert_eq!(Done::default().run_line(&plan), "echo udlex run cell=sg13g2_dfrbp_1 corner=tt\n");
        let named = Done { named: true, ..Done::default() };
        assert_eq!(named.run_line(&plan), "");
    }

    use super::*;
    use crate::cell::Cell;
    use crate::kit::corner;
    use crate::sim::plan::{Grids, TableGrid};
    use crate::sim::records::parse_line;
    use std::path::Path;

    fn plan() -> Plan {
        let cell = Cell::named(Path::new(env!("CARGO_MANIFEST_DIR")), "sg13g2_dfrbp_1").unwrap();
        let mut plan = Plan::full(cell, corner("tt").unwrap());
        plan.grids = Grids {
            delay_slews: vec![0.01e-9, 0.4e-9],
            delay_loads: vec![1e-15],
            constraint: TableGrid::square(&[0.01, 0.4, 2.5]),
            ..Grids::default()
        };
        plan
    }

    fn record(line: &str) -> Record {
        parse_line(line, "session-1.log:1").unwrap().unwrap()
    }

    fn point(table: &str, i: usize, j: usize, value: &str, status: u8) -> Record {
        record(&format!(
            "udlex constraint table={table} i={i} j={j} value={value} low=0 widen=0 transients=11 reach=3e-10 status={status}"
        ))
    }

    fn delay(slew: &str, pin: &str, edge: &str) -> Record {
        record(&format!(
            "udlex delay pin={pin} related=CLK edge={edge} slew={slew} load=1e-15 delay=2e-10 transition=3e-11"
        ))
    }

    #[test]
    fn a_whole_delay_block_is_skipped_and_a_cut_one_runs_again() {
        let plan = plan();
        let mut records = Vec::new();
        for slew in ["1e-11", "4e-10"] {
            for (pin, edge) in [("Q", "rise"), ("Q", "fall"), ("Q_N", "rise"), ("Q_N", "fall")] {
                records.push(delay(slew, pin, edge));
            }
        }
        records.push(record("udlex capacitance pin=D state=CLK0_RESET_B0 rise=1e-15 fall=1e-15"));
        let (done, kept) = Done::read(&plan, &records).unwrap();
        println!("{done:?}");
        assert!(done.delays && !done.clear && !done.capacitance);
        assert_eq!(done.transients, 2);
        assert_eq!(kept.len(), 8);

        let (done, kept) = Done::read(&plan, &records[1..]).unwrap();
        assert!(!done.delays);
        assert_eq!((done.transients, kept.len()), (0, 0));
    }

    #[test]
    fn found_points_are_loaded_and_their_probes_kept() {
        let plan = plan();
        let table = "setup_rising:D:rise";
        let records = vec![
            record("udlex seed state=0 clock_slew=1e-11 stored=0 data=0 level=0"),
            record("udlex reference related=CLK pin=Q edge=rise clock_slew=1e-11 delay=2e-10 transition=3e-11"),
            record(&format!("udlex probe table={table} i=0 j=0 stage=0 offset=0 pass=1")),
            point(table, 0, 0, "1.01953E-10", 1),
            record(&format!("udlex probe table={table} i=0 j=1 stage=0 offset=0 pass=1")),
            point(table, 0, 1, "-1e30", 2),
            record(&format!("udlex probe table={table} i=0 j=2 stage=0 offset=1e-10 pass=0")),
        ];
        let (done, kept) = Done::read(&plan, &records).unwrap();
        assert!(done.has(table, 0) && done.has(table, 1) && !done.has(table, 2));
        assert_eq!(done.transients, 22);
        let kinds: Vec<&str> = kept.iter().map(|record| record.kind.as_str()).collect();
        assert_eq!(kinds, ["probe", "constraint", "probe", "constraint"]);

        // only the point that succeeded gives a centre
        let vectors = done.vectors(table, 9, 9);
        println!("{vectors}");
        assert!(vectors.contains("let u_found[0] = 1.01953e-10\nlet u_okv[0] = 1\n"), "{vectors}");
        assert!(!vectors.contains("u_found[1]") && vectors.contains("let u_done[1] = 1\n"), "{vectors}");

        // a point found twice or a table of another session is refused
        let twice = Done::read(&plan, &[point(table, 0, 0, "1e-10", 1), point(table, 0, 0, "1e-10", 1)]);
        assert!(twice.unwrap_err().to_string().contains("second result"));
        let mut only = plan.clone();
        only.tables.retain(|table| table.name() == "hold_rising:D:rise");
        let other = Done::read(&only, &[point(table, 0, 0, "1e-10", 1)]).unwrap_err().to_string();
        assert!(other.contains("session-1.log:1") && other.contains("not a table"), "{other}");
    }

    #[test]
    fn the_resumed_script_skips_what_is_done_and_loads_the_values_found() {
        use crate::sim::session::control_script_after;
        use crate::sim::start::Net;

        let plan = plan();
        let nets = [Net { node: "xdut.net5".into(), param: "s_net5".into() }];
        let fresh = control_script_after(&plan, &nets, &Done::default()).unwrap();
        let table = "setup_rising:D:rise";
        let mut records: Vec<Record> = ["1e-11", "4e-10"]
            .iter()
            .flat_map(|slew| {
                [("Q", "rise"), ("Q", "fall"), ("Q_N", "rise"), ("Q_N", "fall")]
                    .map(|(pin, edge)| delay(slew, pin, edge))
            })
            .collect();
        records.push(point(table, 0, 1, "-1.78385E-11", 1));
        let (done, _) = Done::read(&plan, &records).unwrap();
        let resumed = control_script_after(&plan, &nets, &done).unwrap();
        assert!(fresh.contains("let u_total = 0\n") && fresh.contains("source delay.sp\n"));
        assert!(resumed.contains("let u_total = 13\n") && !resumed.contains("source delay.sp\n"));
        assert!(resumed.contains("source clear.sp\n") && resumed.contains("source capacitance.sp\n"));

        // the point's value is loaded in its own table only, and the loop skips it
        let block = &resumed[resumed.find(&format!("* {table}:")).unwrap()..];
        let block = &block[..block.find("let u_i = 0").unwrap()];
        println!("{block}");
        assert!(block.ends_with(
            "let u_done = vector(9) * 0\nlet u_found[1] = -1.78385e-11\nlet u_okv[1] = 1\nlet u_done[1] = 1\n"
        ));
        assert_eq!(resumed.matches("let u_done[1] = 1").count(), 1);
        assert_eq!(
            resumed.matches("    if u_done[u_k] eq 0\n").count(),
            fresh.matches("    if u_done[u_k] eq 0\n").count()
        );
    }

    #[test]
    fn a_clear_width_slew_counts_only_with_every_side_state() {
        let plan = plan();
        let name = "min_pulse_width:RESET_B:low";
        let side = |i: usize, clock: u8, data: u8| {
            record(&format!(
                "udlex width table={name} i={i} clock={clock} data={data} value=1e-10 low=9e-11 widen=0 transients=10 below=0 status=1"
            ))
        };
        // each search prints its bisection's constraint line before its width line
        let mut records = Vec::new();
        for (clock, data) in SIDES {
            records.push(point(name, 0, 0, "1e-10", 1));
            records.push(side(0, clock, data));
        }
        records.push(point(name, 1, 0, "1e-10", 1));
        records.push(side(1, 0, 0));
        records.push(record(&format!("udlex probe table={name} i=1 j=0 stage=0 offset=0 pass=1")));
        let (done, kept) = Done::read(&plan, &records).unwrap();
        assert!(done.has(name, 0) && !done.has(name, 1));
        assert_eq!(done.found[name].keys().copied().collect::<Vec<_>>(), [0, 1, 2, 3]);
        assert_eq!((done.transients, kept.len()), (40, 8));
        assert!(kept.iter().all(|record| record.number("i").unwrap() == 0.0));
    }
}
