// Fitting measurements into Liberty

pub mod capacitance;
pub mod clear;
pub mod constraint;
pub mod delay;
pub mod header;
pub mod limits;
pub mod pulse_width;
pub mod sequential;
pub mod side;

use crate::cell::Cell;
use crate::kit::Corner;
use crate::liberty::{Group, Value};
use crate::sim::plan::{Grids, constraint_tables};
use crate::sim::records::{Record, read_jsonl};
use anyhow::{Result, bail};
use std::path::Path;

/// A table or arc that failed, with its pending key and the reason.
#[derive(Clone, Debug, PartialEq)]
pub struct LeftOut {
    pub key: String,
    pub reason: String,
}

/// The library of one cell at one corner, and what was left out of it.
pub struct Fit {
    pub library: Group,
    pub left_out: Vec<LeftOut>,
}

/// Reads the measurements of one cell at one corner. The file must hold records, one of
/// which names the cell and corner of its session.
pub fn read_measures(path: &Path, cell: &Cell, corner: &Corner) -> Result<Vec<Record>> {
    let records = read_jsonl(path)?;
    if records.is_empty() {
        bail!("{} is empty", path.display());
    }
    let line = |index: usize, _: &Record| format!("{}:{}", path.display(), index + 1);
    let named = limits::check_session(cell, corner, &records, &line)?;
    if named == 0 {
        bail!(
            "{} names no cell and corner, so it cannot be told from the measurements of another cell; \
             its session must write a run record with both",
            path.display()
        );
    }
    Ok(records)
}

/// Builds the Liberty of one cell from its session records.
/// Tables named in `listed` stand on the pending list and are left out whatever their runs gave.
pub fn fit(
    cell: &Cell,
    corner: &Corner,
    area: f64,
    grids: &Grids,
    records: &[Record],
    listed: &[String],
    generator: &str,
) -> Result<Fit> {
    limits::check_session(cell, corner, records, &|_, record| record.source.clone())?;
    limits::check(cell, grids, records)?;

    let tables = constraint_tables(cell);
    let names: Vec<String> = tables.iter().map(|table| table.name()).collect();
    let mut library = header::library(corner, grids, &names, generator)?;
    for template in pulse_width::templates(cell, grids)? {
        library.push(template);
    }
    let mut left_out = Vec::new();
    let arc_key = |name: &str| format!("arc:{}/{}/{}", cell.cell, corner.name, name);

    let mut group = Group::new("cell", vec![Value::bare(&cell.cell)]);
    group.simple("area", Value::number(area)?);
    for (pin, kind) in [("VDD", "primary_power"), ("VSS", "primary_ground")] {
        let mut pg = Group::new("pg_pin", vec![Value::bare(pin)]);
        pg.simple("voltage_name", Value::bare(pin)).simple("pg_type", Value::bare(kind));
        group.push(pg);
    }
    if let Some(flop) = &cell.ff {
        group.push(sequential::ff(flop, &flop.next_state));
    }
    let test_cell = sequential::test_cell(cell)?;

    let capacitances = capacitance::fit(cell, records)?;
    for pin in &cell.pins {
        let mut pin_group = Group::new("pin", vec![Value::bare(&pin.name)]);
        pin_group.simple("direction", Value::bare(&pin.direction));
        pin_group.simple("related_power_pin", Value::quoted("VDD")).simple("related_ground_pin", Value::quoted("VSS"));
        if pin.direction == "input" {
            if pin.clock {
                pin_group.simple("clock", Value::bare("true"));
            }
            if let Some(kind) = &pin.nextstate_type {
                pin_group.simple("nextstate_type", Value::quoted(kind));
            }
            let Some(pin_capacitance) = capacitances.get(&pin.name) else {
                bail!("no capacitance was measured on {}", pin.name);
            };
            pin_capacitance.write(&mut pin_group)?;
            pin_group.simple("max_transition", Value::number(header::ns(*grids.delay_slews.last().unwrap()))?);

            for timing_type in crate::cell::CONSTRAINT_KINDS {
                let mine: Vec<_> =
                    tables.iter().filter(|table| table.pin == pin.name && table.timing_type() == timing_type).collect();
                if mine.is_empty() {
                    continue;
                }
                let mut timing = Group::new("timing", vec![]);
                timing.simple("related_pin", Value::quoted(&mine[0].related));
                timing.simple("timing_type", Value::bare(timing_type));
                if let Some((when, sdf)) = sequential::condition(cell, &pin.name, timing_type)? {
                    timing.simple("when", Value::quoted(&when)).simple("sdf_cond", Value::quoted(&sdf));
                }
                let mut written = 0;
                for table in mine {
                    if listed.contains(&table.name()) {
                        left_out.push(LeftOut { key: arc_key(&table.name()), reason: "listed on the pending list".to_string() });
                        continue;
                    }
                    match constraint::fit(table, grids, records) {
                        Ok(values) => {
                            timing.push(values);
                            written += 1;
                        }
                        Err(error) => {
                            left_out.push(LeftOut { key: arc_key(&table.name()), reason: format!("{error:#}") })
                        }
                    }
                }
                if written > 0 {
                    pin_group.push(timing);
                }
            }

            // minimum pulse widths on the pin's own group
            let prefix = format!("arc:{}/{}/", cell.cell, corner.name);
            let (widths, missing) = pulse_width::timing(cell, &pin.name, grids, records, listed, &prefix);
            left_out.extend(missing);
            if let Some(timing) = widths {
                pin_group.push(timing);
            }
        } else {
            if let Some(function) = &pin.function {
                pin_group.simple("function", Value::quoted(function));
            }
            pin_group.simple("max_capacitance", Value::number(header::pf(*grids.delay_loads.last().unwrap()))?);
            match delay::fit(cell, &pin.name, grids, records) {
                Ok(timing) => {
                    pin_group.push(timing);
                }
                Err(error) => left_out.push(LeftOut {
                    key: arc_key(&format!("rising_edge:{}:{}", cell.clock, pin.name)),
                    reason: format!("{error:#}"),
                }),
            }
            // add the arcs of the clear pin
            for arc in crate::sim::clear::arcs(cell)?.iter().filter(|arc| arc.pin == pin.name) {
                match clear::fit(arc, grids, records, corner.vdd) {
                    Ok(timing) => {
                        pin_group.push(timing);
                    }
                    Err(error) => left_out.push(LeftOut { key: arc_key(&arc.name()), reason: format!("{error:#}") }),
                }
            }
        }
        group.push(pin_group);
    }
    if let Some(test_cell) = test_cell {
        group.push(test_cell);
    }
    library.push(group);
    Ok(Fit { library, left_out })
}
