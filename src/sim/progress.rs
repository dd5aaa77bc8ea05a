// Progress of a running session

use super::plan::Plan;
use super::records::{Record, parse_line};
use std::time::Duration;

/// Counts the points, transients and widenings of a session from its output as ngspice
/// prints it.
#[derive(Clone, Debug)]
pub struct Progress {
    /// Name, points of all, and points done of each part of the session.
    parts: Vec<(String, usize, usize)>,
    transients: usize,
    widenings: usize,
}

impl Progress {
    /// Parts with their point counts, such as `("delays", 288)` or `("setup_rising:D:rise", 81)`.
    pub fn new(parts: Vec<(String, usize)>) -> Progress {
        Progress { parts: parts.into_iter().map(|(name, all)| (name, all, 0)).collect(), transients: 0, widenings: 0 }
    }

    /// The delay records and every constraint table of a plan, each over its whole grid.
    pub fn of_plan(plan: &Plan) -> Progress {
        let mut parts = Vec::new();
        if plan.delays {
            let edges = 2 * plan.cell.outputs.len();
            parts.push(("delays".to_string(), plan.grids.delay_slews.len() * plan.grids.delay_loads.len() * edges));
        }
        if plan.clear {
            let outputs = super::clear::arcs(&plan.cell).map(|arcs| arcs.len()).unwrap_or(0);
            let runs = plan.grids.delay_slews.len() * plan.grids.delay_loads.len() * 4;
            parts.push(("clear arcs".to_string(), runs * outputs));
        }
        for table in &plan.tables {
            let grid = plan.grids.table(&table.name());
            parts.push((table.name(), grid.data.len() * grid.clock.len()));
        }
        for width in &plan.widths {
            parts.push((width.name(), super::pulse_width::searches(&plan.cell, &plan.grids, width)));
        }
        Progress::new(parts)
    }

    /// Takes one line of output and returns the progress line to print, if any. A part
    /// reports at each tenth of its points and at its last one, so a part of ten points or
    /// fewer reports every point. A line that does not parse counts nothing here, because
    /// the session fails on it when its log is read.
    pub fn line(&mut self, text: &str, elapsed: Duration) -> Option<String> {
        if text.trim_start().starts_with("No. of Data Rows") {
            self.transients += 1;
            return None;
        }
        let record = parse_line(text, "progress").ok()??;
        let (all, done) = self.count(&record)?;
        let tenth = |count: usize| count * 10 / all.max(1);
        if tenth(done) == tenth(done - 1) && done != all {
            return None;
        }
        let counted = |count: usize, what: &str| format!("{count} {what}{}", if count == 1 { "" } else { "s" });
        Some(format!(
            "{}: {done} of {all} points, {}, {}, {} s",
            part(&record)?,
            counted(self.transients, "transient"),
            counted(self.widenings, "widening"),
            elapsed.as_secs()
        ))
    }

    /// Counts the points of records that an earlier part of the session kept, with the
    /// transients they took.
    pub fn already(&mut self, records: &[Record], transients: usize) {
        for record in records {
            self.count(record);
        }
        self.transients += transients;
    }

    /// Counts one point and returns the points of its part and those done.
    fn count(&mut self, record: &Record) -> Option<(usize, usize)> {
        let name = part(record)?;
        if record.kind == "constraint" {
            self.widenings += record.number("widen").unwrap_or(0.0) as usize;
        }
        let (_, all, done) = self.parts.iter_mut().find(|part| part.0 == name)?;
        *done += 1;
        Some((*all, *done))
    }
}

/// The part of the session that a record counts a point of.
fn part(record: &Record) -> Option<String> {
    match record.kind.as_str() {
        "delay" => Some("delays".to_string()),
        "clear" => Some("clear arcs".to_string()),
        "constraint" => record.text("table").ok(),
        _ => None,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(table: &str, i: u64, widen: usize) -> String {
        format!(
            "udlex constraint table={table} i={i} j=0 value=1e-10 low=0 widen={widen} transients=12 reach=3.5e-10 status=1"
        )
    }

    #[test]
    fn reports_each_tenth_of_a_table_from_a_made_up_stream() {
        let mut progress = Progress::new(vec![("setup_rising:D:rise".into(), 20), ("hold_rising:D:rise".into(), 3)]);
        let mut printed = Vec::new();
        for i in 0..20 {
            for line in [
                "Doing analysis at TEMP = 25.000000",
                " No. of Data Rows : 635",
                "udlex probe table=x i=0 j=0 stage=0 offset=0 pass=1",
            ] {
                assert_eq!(progress.line(line, Duration::from_secs(i)), None);
            }
            let widen = if i == 4 { 2 } else { 0 };
            printed.extend(progress.line(&point("setup_rising:D:rise", i, widen), Duration::from_secs(i)));
        }
        assert_eq!(printed.len(), 10);
        assert_eq!(printed[0], "setup_rising:D:rise: 2 of 20 points, 2 transients, 0 widenings, 1 s");
        assert_eq!(printed[2], "setup_rising:D:rise: 6 of 20 points, 6 transients, 2 widenings, 5 s");
        assert_eq!(printed[9], "setup_rising:D:rise: 20 of 20 points, 20 transients, 2 widenings, 19 s");

        // a short table reports every point, and the counts run on over the session
        for i in 0..3 {
            let line = progress.line(&point("hold_rising:D:rise", i, 1), Duration::from_secs(30));
            assert_eq!(
                line.unwrap(),
                format!("hold_rising:D:rise: {} of 3 points, 20 transients, {} widenings, 30 s", i + 1, i + 3)
            );
        }
    }

    #[test]
    fn delays_report_too_and_other_lines_count_nothing() {
        let mut progress = Progress::new(vec![("delays".into(), 4)]);
        let delay = "udlex delay pin=Q related=CLK edge=rise slew=1e-11 load=1e-15 delay=2e-10 transition=3e-11";
        assert_eq!(
            progress.line(delay, Duration::ZERO).unwrap(),
            "delays: 1 of 4 points, 0 transients, 0 widenings, 0 s"
        );
        for line in ["udlex delay pin=Q garbled", "udlex nonsense", "udlex", "udlex session transients=3", ""] {
            assert_eq!(progress.line(line, Duration::ZERO), None, "{line}");
        }
        assert_eq!(progress.line(&point("unlisted", 0, 1), Duration::ZERO), None);
        assert_eq!(progress.line("No. of Data Rows : 209", Duration::ZERO), None);
        assert_eq!(
            progress.line(delay, Duration::from_millis(2900)).unwrap(),
            "delays: 2 of 4 points, 1 transient, 1 widening, 2 s"
        );
    }

    #[test]
    fn a_full_plan_counts_the_clear_arcs_and_the_pulse_widths() {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let cell = crate::cell::Cell::named(root, "sg13g2_dfrbp_1").unwrap();
        let progress = Progress::of_plan(&Plan::full(cell, crate::kit::corner("tt").unwrap()));
        let part = |name: &str| progress.parts.iter().find(|part| part.0 == name).map(|part| part.1);

        // 72 grid points in four side states, one line for each of Q and Q_N
        assert_eq!(part("clear arcs"), Some(576));
        assert_eq!(part("min_pulse_width:CLK:high"), Some(9));
        // nine slews of the clear pulse in four side states
        assert_eq!(part("min_pulse_width:RESET_B:low"), Some(36));
        assert_eq!(part("recovery_rising:RESET_B:rise"), Some(81));

        let mut progress = Progress::new(vec![("clear arcs".into(), 2)]);
        let clear = "udlex clear pin=Q related=RESET_B edge=fall clock=0 data=1 slew=1e-11 load=1e-15 start=1.2 delay=2.3e-10 transition=3e-11";
        assert_eq!(progress.line(clear, Duration::ZERO).unwrap(), "clear arcs: 1 of 2 points, 0 transients, 0 widenings, 0 s");
    }
}
