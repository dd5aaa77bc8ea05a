// Template filling

use anyhow::{Result, bail};
use std::collections::BTreeMap;

/// Values for the `{{name}}` fields of a deck or control template.
#[derive(Clone, Debug, Default)]
pub struct Fields(BTreeMap<String, String>);

impl Fields {
    pub fn new() -> Fields {
        Fields::default()
    }

    pub fn set(&mut self, name: &str, value: impl ToString) -> &mut Fields {
        self.0.insert(name.to_string(), value.to_string());
        self
    }

    pub fn with(mut self, name: &str, value: impl ToString) -> Fields {
        self.set(name, value);
        self
    }
}

/// Fills every field of a template. A field without a value is an error, so a renamed
/// field never reaches ngspice as literal text.
pub fn fill(template: &str, fields: &Fields) -> Result<String> {
    let mut output = String::with_capacity(template.len());
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        output.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let Some(end) = after.find("}}") else {
            bail!("template field opened but not closed: {}", first_line(&rest[start..]));
        };
        let name = &after[..end];
        match fields.0.get(name) {
            Some(value) => output.push_str(value),
            None => bail!("template field {{{{{name}}}}} has no value"),
        }
        rest = &after[end + 2..];
    }
    output.push_str(rest);
    Ok(output)
}

fn first_line(text: &str) -> &str {
    text.lines().next().unwrap_or("")
}

/// Writes a time or capacitance in SI units as ngspice reads it.
pub fn si(value: f64) -> String {
    let rounded: f64 = format!("{value:.9e}").parse().unwrap_or(value);
    format!("{rounded:e}")
}

/// A const vector of the given values. nutmeg cannot index a vector of one element, so a
/// single value is given twice, and every vector the scripts index holds two or more. Each
/// value stands in parentheses, because nutmeg reads `1 -1` as one difference.
pub fn compose(name: &str, values: &[f64]) -> String {
    let words: Vec<String> = values.iter().map(|value| format!("({})", si(*value))).collect();
    if values.len() == 1 {
        format!("compose {name} values {} {}\n", words[0], words[0])
    } else {
        format!("compose {name} values {}\n", words.join(" "))
    }
}

pub fn list(values: &[f64]) -> String {
    values.iter().map(|value| si(*value)).collect::<Vec<_>>().join(" ")
}

pub fn indent(text: &str, prefix: &str) -> String {
    text.lines()
        .map(|line| if line.is_empty() { String::new() } else { format!("{prefix}{line}") })
        .collect::<Vec<_>>()
        .join("\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_every_field() {
        let fields = Fields::new().with("cell", "inv").with("vdd", 1.2);
        assert_eq!(fill("* {{cell}} at {{vdd}} V {x}", &fields).unwrap(), "* inv at 1.2 V {x}");
    }

    #[test]
    fn refuses_a_missing_or_open_field() {
        let fields = Fields::new().with("cell", "inv");
        assert!(fill("{{cell}} {{corner}}", &fields).unwrap_err().to_string().contains("corner"));
        assert!(fill("{{cell", &fields).is_err());
    }

    #[test]
    fn writes_si_numbers() {
        assert_eq!(si(1e-11), "1e-11");
        assert_eq!(si(2.5e-9), "2.5e-9");
        assert_eq!(si(0.01 * 1e-9), "1e-11");
    }
}
