// Clear and preset arcs of a session

use super::plan::{Edge, Plan};
use super::template::{Fields, fill, indent, list, si};
use crate::cell::{Cell, Sense, node};
use anyhow::{Result, bail};

pub const CLEAR_DECK: &str = include_str!("../../decks/flop_clear.sp");
const CLEAR_CONTROL: &str = include_str!("../../decks/flop_clear.ctl");

/// One arc from a clear or preset pin to an output, named by the output's edge as Liberty does.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Arc {
    pub pin: String,
    pub related: String,
    /// The edge of the output when the pin takes the stored value away.
    pub edge: Edge,
    pub timing_type: &'static str,
    pub timing_sense: &'static str,
    /// The value stored before the pin is asserted: 1 for a clear, 0 for a preset.
    pub stored: u8,
}

impl Arc {
    /// The name of the arc's tables, such as clear:RESET_B:Q.
    pub fn name(&self) -> String {
        format!("{}:{}:{}", self.timing_type, self.related, self.pin)
    }
}

/// An asynchronous pin of the cell: its name, the level that asserts it, and the value it
/// stores.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Asynchronous {
    pub pin: String,
    pub asserted: u8,
    pub forces: u8,
}

impl Asynchronous {
    /// The deck of the pin's arcs.
    pub fn deck(&self) -> &'static str {
        if self.forces == 0 { "clear.sp" } else { "preset.sp" }
    }
}

/// The clear pin, then the preset pin, of the cell's ff group.
pub fn asynchronous(cell: &Cell) -> Result<Vec<Asynchronous>> {
    let mut pins = Vec::new();
    for (found, forces) in [(cell.clear()?, 0), (cell.preset()?, 1)] {
        if let Some((pin, asserted)) = found {
            pins.push(Asynchronous { pin: pin.to_string(), asserted, forces });
        }
    }
    Ok(pins)
}

/// Every arc of the cell's clear and preset pins, in the order of the outputs; none without.
pub fn arcs(cell: &Cell) -> Result<Vec<Arc>> {
    let mut arcs = Vec::new();
    for source in asynchronous(cell)? {
        let related_edge = if source.asserted == 0 { Edge::Fall } else { Edge::Rise };
        for (pin, sense) in &cell.outputs {
            let follows = (*sense == Sense::State) == (source.forces == 1);
            let edge = if follows { Edge::Rise } else { Edge::Fall };
            arcs.push(Arc {
                pin: pin.clone(),
                related: source.pin.clone(),
                edge,
                timing_type: if edge == Edge::Fall { "clear" } else { "preset" },
                timing_sense: if edge == related_edge { "positive_unate" } else { "negative_unate" },
                stored: 1 - source.forces,
            });
        }
    }
    Ok(arcs)
}

/// Fills the deck of one asynchronous pin from the fields that every deck shares.
pub fn deck(plan: &Plan, source: &Asynchronous, mut fields: Fields) -> Result<String> {
    let cell = &plan.cell;
    let data = cell.data_pin()?;

    // hold every other input at its idle level
    let mut idle = Vec::new();
    for pin in cell.inputs() {
        if [cell.clock.as_str(), data, source.pin.as_str()].contains(&pin.name.as_str()) {
            continue;
        }
        let Some(level) = cell.idle.get(&pin.name) else {
            bail!("input {} of {} has no idle level", pin.name, cell.cell);
        };
        let name = node(&pin.name);
        idle.push(format!("v{name} {name} 0 {{{level}*vdd}}"));
    }
    let loads: Vec<String> = cell.outputs.keys().map(|name| format!("c{0} {0} 0 {{cload}}", node(name))).collect();
    fields
        .set("clear_pin", &source.pin)
        .set("clear", node(&source.pin))
        .set("released", 1 - source.asserted)
        .set("asserted", source.asserted)
        .set("stored", 1 - source.forces)
        .set("stored_level", if source.forces == 0 { "{vdd}" } else { "0" })
        .set("clock", node(&cell.clock))
        .set("data", node(data))
        .set("idle", idle.join("\n"))
        .set("loads", loads.join("\n"));
    fill(CLEAR_DECK, &fields)
}

/// The decks of every asynchronous pin, by file name.
pub fn decks(plan: &Plan, fields: &Fields) -> Result<Vec<(&'static str, String)>> {
    let mut decks = Vec::new();
    for source in asynchronous(&plan.cell)? {
        decks.push((source.deck(), deck(plan, &source, fields.clone())?));
    }
    if decks.is_empty() {
        bail!("{} has no clear or preset pin", plan.cell.cell);
    }
    Ok(decks)
}

/// The session block that runs every delay grid point in every side state and prints one
/// `udlex clear` line an output and run, for each asynchronous pin in turn.
pub fn block(plan: &Plan) -> Result<String> {
    let cell = &plan.cell;
    let vdd = plan.corner.vdd;
    let sources = asynchronous(cell)?;
    if sources.is_empty() {
        bail!("{} has no clear or preset pin", cell.cell);
    }
    let mut script = String::new();
    for source in sources {
        // measure each output from the start of the ramp
        let mut measures = String::new();
        for arc in arcs(cell)?.iter().filter(|arc| arc.related == source.pin) {
            let direction = arc.edge.name();
            let output = node(&arc.pin);
            measures.push_str("let u_cross = -1e30\nlet u_t20 = -1e30\nlet u_t80 = -1e30\n");
            for (name, level) in [("u_cross", 0.5), ("u_t20", 0.2), ("u_t80", 0.8)] {
                let threshold = level * vdd;
                measures.push_str(&format!("meas tran {name} when v({output})={threshold} {direction}=1 from=$&u_tq\n"));
            }
            measures.push_str("let u_ok = (u_cross gt -1e29) * (u_t20 gt -1e29) * (u_t80 gt -1e29)\n");
            measures.push_str("let u_delay = (u_cross - u_tr) * u_ok - 1e30 * (1 - u_ok)\n");
            measures.push_str("let u_slew = abs(u_t80 - u_t20) * u_ok - 1e30 * (1 - u_ok)\n");
            measures.push_str(&format!(
                "echo udlex clear pin={} related={} edge={direction} clock=$u_clocktext data=$u_datatext \
                 slew=$u_slewtext load=$u_loadtext start=$&u_start delay=$&u_delay transition=$&u_slew\n",
                arc.pin, arc.related
            ));
        }

        // the stored value is judged by its worst level before the pin moves
        let fields = Fields::new()
            .with("clear_pin", &source.pin)
            .with("clock_pin", &cell.clock)
            .with("data_pin", cell.data_pin()?)
            .with("stored", 1 - source.forces)
            .with("start_measure", if source.forces == 0 { "min" } else { "max" })
            .with("observe", node(cell.state_output()?))
            .with("slews", list(&plan.grids.delay_slews))
            .with("loads", list(&plan.grids.delay_loads))
            .with("step", si(plan.bisection.step))
            .with("measures", indent(&measures, "        "));
        script.push_str(&format!("source {}\n{}remcirc\n", source.deck(), fill(CLEAR_CONTROL, &fields)?));
    }
    Ok(script)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::corner;
    use std::path::Path;

    fn plan(name: &str) -> Plan {
        let cell = Cell::named(Path::new(env!("CARGO_MANIFEST_DIR")), name).unwrap();
        Plan::full(cell, corner("tt").unwrap())
    }

    fn common() -> Fields {
        Fields::new()
            .with("cell", "sg13g2_dfrbp_1")
            .with("corner", "tt")
            .with("fast", "1e-11")
            .with("preamble", "* models")
            .with("dut", "xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1")
            .with("options", crate::sim::plan::Accuracy::default().option_line())
    }

    #[test]
    fn names_the_arcs_by_the_output_edge() {
        let arcs = arcs(&plan("sg13g2_dfrbp_1").cell).unwrap();
        let names: Vec<String> = arcs.iter().map(Arc::name).collect();
        assert_eq!(names, ["clear:RESET_B:Q", "preset:RESET_B:Q_N"]);
        assert_eq!((arcs[0].edge, arcs[0].timing_sense), (Edge::Fall, "positive_unate"));
        assert_eq!((arcs[1].edge, arcs[1].timing_sense), (Edge::Rise, "negative_unate"));
        let names: Vec<String> = super::arcs(&plan("sg13g2_dfrbpq_2").cell).unwrap().iter().map(Arc::name).collect();
        assert_eq!(names, ["clear:RESET_B:Q"]);
    }

    #[test]
    fn an_active_high_clear_turns_the_senses() {
        let mut cell = plan("sg13g2_dfrbp_1").cell;
        cell.ff.as_mut().unwrap().clear = Some("RESET_B".to_string());
        let arcs = arcs(&cell).unwrap();
        assert_eq!((arcs[0].timing_type, arcs[0].timing_sense), ("clear", "negative_unate"));
        assert_eq!((arcs[1].timing_type, arcs[1].timing_sense), ("preset", "positive_unate"));
        cell.ff.as_mut().unwrap().clear = None;
        assert!(super::arcs(&cell).unwrap().is_empty());
    }

    #[test]
    fn the_deck_drives_the_clear_pin_and_loads_both_outputs() {
        let plan = plan("sg13g2_dfrbp_1");
        let text = deck(&plan, &asynchronous(&plan.cell).unwrap()[0], common()).unwrap();
        assert!(text.contains(".param tr=3n ck=0 dl=1 off=1 on=0"), "{text}");
        assert!(text.contains(".option noinit reltol=0.000001 trtol=0.3\n"), "{text}");
        assert!(text.contains("vreset_b reset_b 0 pwl(0 {off*vdd} {tr-rc/2} {off*vdd} {tr+rc/2} {on*vdd})"));
        assert!(text.contains("vclk clk 0 pwl(") && text.contains("vd d 0 pwl("));
        assert!(text.contains("cq q 0 {cload}\ncq_n q_n 0 {cload}"), "{text}");
        assert!(!text.contains("reset_b 0 {1*vdd}"), "the clear pin is also held idle:\n{text}");
        assert!(!text.contains("{{"), "{text}");
    }

    #[test]
    fn the_deck_refuses_an_input_without_idle_level_or_a_cell_without_clear() {
        let mut plan = plan("sg13g2_dfrbp_1");
        plan.cell.ff.as_mut().unwrap().clear = None;
        assert!(decks(&plan, &common()).unwrap_err().to_string().contains("no clear or preset pin"));
        assert!(block(&plan).is_err());

        let mut plan = super::tests::plan("sg13g2_dfrbp_1");
        plan.cell.pins.push(crate::cell::Pin {
            name: "SCE".into(),
            direction: "input".into(),
            clock: false,
            function: None,
            nextstate_type: None,
            signal_type: None,
        });
        assert!(decks(&plan, &common()).unwrap_err().to_string().contains("SCE"));
    }

    #[test]
    fn a_preset_pin_stores_0_and_names_its_arcs_by_the_output_edge() {
        let plan = plan("sg13g2_sdfbbp_1");
        let names: Vec<String> = arcs(&plan.cell).unwrap().iter().map(Arc::name).collect();
        assert_eq!(names, ["clear:RESET_B:Q", "preset:RESET_B:Q_N", "preset:SET_B:Q", "clear:SET_B:Q_N"]);
        let arcs = arcs(&plan.cell).unwrap();
        assert_eq!((arcs[2].edge, arcs[2].timing_sense, arcs[2].stored), (Edge::Rise, "negative_unate", 0));
        assert_eq!((arcs[3].edge, arcs[3].timing_sense, arcs[3].stored), (Edge::Fall, "positive_unate", 0));
        assert_eq!(arcs[0].stored, 1);

        let decks = decks(&plan, &common()).unwrap();
        assert_eq!(decks.iter().map(|(name, _)| *name).collect::<Vec<_>>(), ["clear.sp", "preset.sp"]);
        let preset = &decks[1].1;
        assert!(preset.contains("vd d 0 pwl(0 0 {1n-rf/2} 0 {1n+rf/2} {dl*vdd})"), "{preset}");
        assert!(preset.contains("vset_b set_b 0 pwl(0 {off*vdd}") && preset.contains("vreset_b reset_b 0 {1*vdd}"), "{preset}");
        assert!(decks[0].1.contains("vd d 0 pwl(0 {vdd} {1n-rf/2} {vdd}"), "{}", decks[0].1);

        let text = block(&plan).unwrap();
        assert!(text.starts_with("source clear.sp\n") && text.contains("remcirc\nsource preset.sp\n"), "{text}");
        assert!(text.contains("meas tran u_start max v(q) from=$&u_tset to=$&u_tq"), "{text}");
        assert!(text.contains("meas tran u_cross when v(q)=0.6 rise=1 from=$&u_tq"), "{text}");
        assert!(text.contains("echo udlex clear pin=Q_N related=SET_B edge=fall"), "{text}");
    }

    #[test]
    fn the_block_prints_one_line_an_output_and_run() {
        let text = block(&plan("sg13g2_dfrbp_1")).unwrap();
        assert!(text.starts_with("source clear.sp\n") && text.ends_with("end\nremcirc\n"), "{text}");
        assert!(text.contains("foreach u_slewtext 1e-11 4e-11 1e-10 2e-10 4e-10 8e-10 1.5e-9 2.5e-9\n"), "{text}");
        assert!(text.contains("meas tran u_start min v(q) from=$&u_tset to=$&u_tq"));
        assert!(text.contains("meas tran u_cross when v(q)=0.6 fall=1 from=$&u_tq"));
        assert!(text.contains("meas tran u_t80 when v(q_n)=0.96 rise=1 from=$&u_tq"), "{text}");
        assert_eq!(text.matches("echo udlex clear pin=").count(), 2);
        assert!(text.contains("echo udlex clear pin=Q_N related=RESET_B edge=rise clock=$u_clocktext"));
        assert_eq!(text.matches("let u_total = u_total + 1").count(), 1);
        assert!(!text.contains("{{"), "{text}");
    }
}
