// Input pin capacitance

use super::header::pf;
use crate::cell::Cell;
use crate::liberty::{Group, Value};
use crate::sim::records::Record;
use anyhow::{Result, bail};
use std::collections::BTreeMap;

/// Charge over swing of one pin, over every state of the other inputs, in farads.
#[derive(Clone, Debug, PartialEq)]
pub struct PinCapacitance {
    pub rise: Vec<f64>,
    pub fall: Vec<f64>,
}

impl PinCapacitance {
    /// Writes the largest value of each edge, their mean, and each edge's range.
    pub fn write(&self, pin: &mut Group) -> Result<()> {
        let (rise_low, rise_high) = range(&self.rise);
        let (fall_low, fall_high) = range(&self.fall);
        pin.simple("capacitance", Value::number(pf((rise_high + fall_high) / 2.0))?)
            .simple("rise_capacitance", Value::number(pf(rise_high))?)
            .complex("rise_capacitance_range", vec![Value::number(pf(rise_low))?, Value::number(pf(rise_high))?])
            .simple("fall_capacitance", Value::number(pf(fall_high))?)
            .complex("fall_capacitance_range", vec![Value::number(pf(fall_low))?, Value::number(pf(fall_high))?]);
        Ok(())
    }
}

fn range(values: &[f64]) -> (f64, f64) {
    let low = values.iter().copied().fold(f64::INFINITY, f64::min);
    let high = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    (low, high)
}

pub fn fit(cell: &Cell, records: &[Record]) -> Result<BTreeMap<String, PinCapacitance>> {
    let mut result = BTreeMap::new();
    for pin in cell.inputs() {
        let mut capacitance = PinCapacitance { rise: Vec::new(), fall: Vec::new() };
        for record in records.iter().filter(|record| record.kind == "capacitance") {
            if record.text("pin")? == pin.name {
                capacitance.rise.push(record.measured("rise")?);
                capacitance.fall.push(record.measured("fall")?);
            }
        }
        let states = 1usize << (cell.inputs().count() - 1);
        if capacitance.rise.len() != states {
            bail!("{} has {} capacitance records, expected one for each of {states} states", pin.name, capacitance.rise.len());
        }
        result.insert(pin.name.clone(), capacitance);
    }
    Ok(result)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn writes_the_largest_of_each_edge_in_either_order() {
        for (rise, fall) in [(vec![1e-15, 2e-15], vec![4e-15, 3e-15]), (vec![2e-15, 1e-15], vec![3e-15, 4e-15])] {
            let mut pin = Group::new("pin", vec![Value::bare("D")]);
            PinCapacitance { rise, fall }.write(&mut pin).unwrap();
            assert_eq!(pin.get("rise_capacitance").unwrap().text(), "0.002");
            assert_eq!(pin.get("fall_capacitance").unwrap().text(), "0.004");
            assert_eq!(pin.get("capacitance").unwrap().text(), "0.003");
            let range = pin.get_complex("fall_capacitance_range").unwrap();
            assert_eq!((range[0].text(), range[1].text()), ("0.003", "0.004"));
        }
    }
}
