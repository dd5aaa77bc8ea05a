// Side states of clear and preset runs

use crate::sim::plan::{Side, sides};
use crate::sim::records::Record;
use anyhow::{Result, bail};

/// The side state a result line names, which must be a pair of logic levels.
pub fn side_of(record: &Record) -> Result<Side> {
    let level = |key: &str| -> Result<u8> {
        if !record.fields.contains_key(key) {
            bail!("{}: no side state, {key} is missing", record.source);
        }
        let value = record.number(key)?;
        match value {
            0.0 => Ok(0),
            1.0 => Ok(1),
            _ => bail!("{}: side state {key}={value} is not a logic level", record.source),
        }
    };
    Ok(Side { clock: level("clock")?, data: level("data")? })
}

/// The one record of each side state among `records`, in the order of `sides()`. A missing
/// or repeated side state fails, and `what` names the point in the message.
pub fn by_side<'a>(records: impl IntoIterator<Item = &'a Record>, what: &str) -> Result<Vec<&'a Record>> {
    let sides = sides();
    let mut found: Vec<Option<&Record>> = vec![None; sides.len()];
    for record in records {
        let side = side_of(record)?;
        let place = sides.iter().position(|known| *known == side).expect("side_of gives a side state");
        if found[place].replace(record).is_some() {
            bail!("{}: {what} has a second record with clock={} data={}", record.source, side.clock, side.data);
        }
    }
    sides
        .iter()
        .zip(found)
        .map(|(side, record)| match record {
            Some(record) => Ok(record),
            None => bail!("{what} has no record with clock={} data={}", side.clock, side.data),
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sim::records::parse_line;

    fn line(side: &str, number: usize) -> Record {
        let text = format!(
            "udlex width table=min_pulse_width:RESET_B:low i=0 {side} value=9e-11 low=0 widen=0 transients=12 below=0 status=1"
        );
        parse_line(&text, &format!("session.log:{number}")).unwrap().unwrap()
    }

    fn four() -> Vec<Record> {
        ["clock=1 data=1", "clock=0 data=0", "clock=1 data=0", "clock=0 data=1"]
            .iter()
            .enumerate()
            .map(|(number, side)| line(side, number + 1))
            .collect()
    }

    #[test]
    fn orders_the_four_side_states() {
        let records = four();
        let sorted = by_side(&records, "point 0").unwrap();
        let sources: Vec<&str> = sorted.iter().map(|record| record.source.as_str()).collect();
        println!("sorted {sources:?}");
        assert_eq!(sources, ["session.log:2", "session.log:4", "session.log:3", "session.log:1"]);
    }

    #[test]
    fn a_missing_or_repeated_side_state_fails() {
        // one side state missing
        let mut records = four();
        records.remove(2);
        let error = by_side(&records, "point 0").unwrap_err().to_string();
        println!("missing: {error}");
        assert_eq!(error, "point 0 has no record with clock=1 data=0");

        // one side state twice, in place of another
        let mut records = four();
        records[3] = line("clock=1 data=1", 9);
        let error = by_side(&records, "point 0").unwrap_err().to_string();
        println!("repeated: {error}");
        assert_eq!(error, "session.log:9: point 0 has a second record with clock=1 data=1");

        // a fifth record of a state already there
        let mut records = four();
        records.push(line("clock=0 data=1", 5));
        assert!(by_side(&records, "point 0").unwrap_err().to_string().contains("session.log:5"));

        // none at all, and a garbled state
        assert!(by_side(&[], "point 0").unwrap_err().to_string().contains("clock=0 data=0"));
        let mut records = four();
        records[1] = line("clock=0 data=2", 7);
        let error = by_side(&records, "point 0").unwrap_err().to_string();
        assert!(error.contains("session.log:7") && error.contains("data=2 is not a logic level"), "{error}");
    }
}
