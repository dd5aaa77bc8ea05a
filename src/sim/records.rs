// Result lines of a session

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::io::Write;
use std::path::Path;

/// A measure that fails keeps this value, which ngspice prints as -1e30.
pub const FAILED: f64 = -1e30;

pub fn failed(value: f64) -> bool {
    value <= FAILED / 10.0
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(untagged)]
pub enum Field {
    Number(f64),
    Text(String),
}

/// One `udlex KIND key=value ...` line, with where it was printed.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Record {
    pub kind: String,
    pub fields: BTreeMap<String, Field>,
    pub source: String,
}

const KINDS: [(&str, &[&str]); 12] = [
    ("run", &["cell", "corner"]),
    ("delay", &["pin", "related", "edge", "slew", "load", "delay", "transition"]),
    ("clear", &["pin", "related", "edge", "clock", "data", "slew", "load", "start", "delay", "transition"]),
    ("capacitance", &["pin", "state", "rise", "fall"]),
    ("reference", &["related", "pin", "edge", "clock_slew", "delay", "transition"]),
    ("probe", &["table", "i", "j", "stage", "offset", "pass"]),
    ("seed", &["state", "clock_slew", "stored", "data", "level"]),
    ("constraint", &["table", "i", "j", "value", "low", "widen", "transients", "reach", "status"]),
    ("decision", &["table", "i", "j", "low", "high", "pass", "transients", "status"]),
    ("width_reference", &["related", "pin", "slew", "delay", "transition"]),
    ("width", &["table", "i", "value", "low", "widen", "transients", "status"]),
    ("session", &["transients"]),
];

impl Record {
    pub fn number(&self, key: &str) -> Result<f64> {
        match self.fields.get(key) {
            Some(Field::Number(value)) => Ok(*value),
            Some(Field::Text(text)) => bail!("{}: {key}={text} is not a number", self.source),
            None => bail!("{}: no {key}", self.source),
        }
    }

    pub fn text(&self, key: &str) -> Result<String> {
        match self.fields.get(key) {
            Some(Field::Text(text)) => Ok(text.clone()),
            Some(Field::Number(value)) => Ok(value.to_string()),
            None => bail!("{}: no {key}", self.source),
        }
    }

    /// A measured value, failing with the line that printed it when the measure failed.
    pub fn measured(&self, key: &str) -> Result<f64> {
        let value = self.number(key)?;
        if failed(value) {
            bail!("{}: the measure of {key} failed", self.source);
        }
        Ok(value)
    }
}

/// Parses one line of ngspice output. Lines that do not start with `udlex ` are not results.
pub fn parse_line(line: &str, source: &str) -> Result<Option<Record>> {
    let line = line.trim_end();
    let rest = match line.strip_prefix("udlex") {
        Some(rest) if rest.is_empty() || rest.starts_with(' ') => rest,
        _ => return Ok(None),
    };
    let mut words = rest.split_whitespace();
    let kind = words.next().with_context(|| format!("{source}: result line has no kind: {line}"))?;
    let Some((_, required)) = KINDS.iter().find(|(name, _)| *name == kind) else {
        bail!("{source}: unknown result kind '{kind}': {line}");
    };

    let mut fields = BTreeMap::new();
    for word in words {
        let Some((key, value)) = word.split_once('=') else {
            bail!("{source}: garbled result, '{word}' is not key=value: {line}");
        };
        if key.is_empty() || value.is_empty() || !key.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("{source}: garbled result, '{word}' has an empty or bad key or value: {line}");
        }
        let field = match value.parse::<f64>() {
            Ok(number) if number.is_finite() => Field::Number(number),
            Ok(_) => bail!("{source}: garbled result, {key} is not finite: {line}"),
            Err(_) => Field::Text(value.to_string()),
        };
        if fields.insert(key.to_string(), field).is_some() {
            bail!("{source}: garbled result, {key} appears twice: {line}");
        }
    }
    for key in required.iter() {
        if !fields.contains_key(*key) {
            bail!("{source}: result line lacks {key}: {line}");
        }
    }
    Ok(Some(Record { kind: kind.to_string(), fields, source: source.to_string() }))
}

/// Parses every result line of a session log.
pub fn parse_log(text: &str, name: &str) -> Result<Vec<Record>> {
    let mut records = Vec::new();
    for (number, line) in text.lines().enumerate() {
        if let Some(record) = parse_line(line, &format!("{name}:{}", number + 1))? {
            records.push(record);
        }
    }
    Ok(records)
}

pub fn write_jsonl(records: &[Record], path: &Path) -> Result<()> {
    let mut file = std::fs::File::create(path).with_context(|| format!("creating {}", path.display()))?;
    for record in records {
        serde_json::to_writer(&mut file, record)?;
        file.write_all(b"\n")?;
    }
    Ok(())
}

pub fn read_jsonl(path: &Path) -> Result<Vec<Record>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_jsonl(&text, &path.display().to_string())
}

/// Parses the lines of a measurement file named `name`.
pub fn parse_jsonl(text: &str, name: &str) -> Result<Vec<Record>> {
    let mut records = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let record: Record =
            serde_json::from_str(line).with_context(|| format!("{name}:{}: not a measurement record", number + 1))?;
        records.push(record);
    }
    Ok(records)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_a_result_line() {
        let line = "udlex delay pin=Q related=CLK edge=rise slew=1e-11 load=1e-15 delay=1.74816E-10 transition=2.1E-11";
        let record = parse_line(line, "session.log:7").unwrap().unwrap();
        assert_eq!(record.kind, "delay");
        assert_eq!(record.text("pin").unwrap(), "Q");
        assert_eq!(record.number("delay").unwrap(), 1.74816e-10);
        assert_eq!(parse_line("No. of Data Rows : 635", "x").unwrap(), None);
    }

    #[test]
    fn garbled_lines_fail_with_the_line() {
        let cases = [
            "udlex delay pin=Q related=CLK edge=rise slew=1e-11 load=1e-15 delay= transition=2E-11",
            "udlex delay pin=Q related=CLK edge rise slew=1e-11 load=1e-15 delay=1E-10 transition=2E-11",
            "udlex delay pin=Q related=CLK edge=rise slew=1e-11 load=1e-15 delay=1E-10",
            "udlex dealy pin=Q",
            "udlex",
        ];
        for line in cases {
            let error = parse_line(line, "session.log:12").unwrap_err().to_string();
            assert!(error.contains("session.log:12"), "{error}");
        }
    }

    #[test]
    fn parses_a_decision_line() {
        let line = "udlex decision table=setup_rising:D:rise i=3 j=1 low=9.55e-11 high=1.045e-10 pass=1 transients=4 status=1";
        let record = parse_line(line, "session.log:30").unwrap().unwrap();
        assert_eq!(record.kind, "decision");
        assert_eq!(record.number("pass").unwrap(), 1.0);
        assert_eq!(record.number("high").unwrap(), 1.045e-10);
        let error = parse_line(&line.replace(" pass=1", ""), "session.log:31").unwrap_err().to_string();
        assert!(error.contains("session.log:31") && error.contains("lacks pass"), "{error}");
    }

    #[test]
    fn a_failed_measure_names_its_line() {
        let line = "udlex delay pin=Q related=CLK edge=rise slew=1e-11 load=1e-15 delay=-1E+30 transition=2E-11";
        let record = parse_line(line, "session.log:40").unwrap().unwrap();
        let error = record.measured("delay").unwrap_err().to_string();
        assert!(error.contains("session.log:40") && error.contains("delay"), "{error}");
        assert!(record.measured("transition").is_ok());
    }
}
