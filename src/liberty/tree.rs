// Liberty tree

use anyhow::{Result, bail};
use std::fmt;

/// One attribute or argument value, kept in the form it was read or written.
#[derive(Clone, Debug, PartialEq)]
pub enum Value {
    /// A double-quoted string, stored without its quotes.
    Quoted(String),
    /// A bare word or number, stored as its text.
    Bare(String),
}

impl Value {
    pub fn quoted(text: impl Into<String>) -> Value {
        Value::Quoted(text.into())
    }

    pub fn bare(text: impl Into<String>) -> Value {
        Value::Bare(text.into())
    }

    pub fn number(value: f64) -> Result<Value> {
        Ok(Value::Bare(format_number(value)?))
    }

    pub fn text(&self) -> &str {
        match self {
            Value::Quoted(text) | Value::Bare(text) => text,
        }
    }

    pub fn as_f64(&self) -> Option<f64> {
        self.text().trim().parse::<f64>().ok()
    }
}

impl fmt::Display for Value {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Value::Quoted(text) => write!(f, "\"{text}\""),
            Value::Bare(text) => write!(f, "{text}"),
        }
    }
}

/// A statement inside a group, in file order.
#[derive(Clone, Debug, PartialEq)]
pub enum Item {
    /// `name : value ;`
    Simple { name: String, value: Value },
    /// `name (arg, arg) ;`
    Complex { name: String, args: Vec<Value> },
    /// `define (attribute, group, type) ;`
    Define { args: Vec<Value> },
    /// `kind (args) { ... }`
    Group(Group),
}

#[derive(Clone, Debug, PartialEq, Default)]
pub struct Group {
    pub kind: String,
    pub args: Vec<Value>,
    pub items: Vec<Item>,
}

impl Group {
    pub fn new(kind: impl Into<String>, args: Vec<Value>) -> Group {
        Group { kind: kind.into(), args, items: Vec::new() }
    }

    /// First argument as text, the group's name for cell, pin and the like.
    pub fn name(&self) -> Option<&str> {
        self.args.first().map(|value| value.text())
    }

    pub fn simple(&mut self, name: &str, value: Value) -> &mut Self {
        self.items.push(Item::Simple { name: name.to_string(), value });
        self
    }

    pub fn complex(&mut self, name: &str, args: Vec<Value>) -> &mut Self {
        self.items.push(Item::Complex { name: name.to_string(), args });
        self
    }

    pub fn push(&mut self, group: Group) -> &mut Self {
        self.items.push(Item::Group(group));
        self
    }

    pub fn get(&self, name: &str) -> Option<&Value> {
        self.items.iter().find_map(|item| match item {
            Item::Simple { name: n, value } if n == name => Some(value),
            _ => None,
        })
    }

    pub fn get_complex(&self, name: &str) -> Option<&[Value]> {
        self.items.iter().find_map(|item| match item {
            Item::Complex { name: n, args } if n == name => Some(args.as_slice()),
            _ => None,
        })
    }

    pub fn groups(&self) -> impl Iterator<Item = &Group> {
        self.items.iter().filter_map(|item| match item {
            Item::Group(group) => Some(group),
            _ => None,
        })
    }

    pub fn groups_mut(&mut self) -> impl Iterator<Item = &mut Group> {
        self.items.iter_mut().filter_map(|item| match item {
            Item::Group(group) => Some(group),
            _ => None,
        })
    }

    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups().filter(move |group| group.kind == kind)
    }

    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups().find(|group| group.kind == kind && group.name() == Some(name))
    }

    pub fn group_mut(&mut self, kind: &str, name: &str) -> Option<&mut Group> {
        self.groups_mut().find(|group| group.kind == kind && group.name() == Some(name))
    }
}

/// Numbers are written with up to six significant digits, as the kit does. An infinite or
/// undefined value has no Liberty form and fails.
pub fn format_number(value: f64) -> Result<String> {
    if !value.is_finite() {
        bail!("{value} has no Liberty form, it is not a finite number");
    }
    if value == 0.0 {
        return Ok("0".to_string());
    }
    let text = format!("{:.6e}", value);
    let Some((mantissa, exponent)) = text.split_once('e') else {
        bail!("{value} was formatted as {text}, without an exponent");
    };
    let exponent: i32 = exponent.parse()?;
    if (-5..7).contains(&exponent) {
        let decimals = (5 - exponent).max(0) as usize;
        let plain = format!("{:.*}", decimals, value);
        Ok(trim_zeros(&plain))
    } else {
        Ok(format!("{}e{}", trim_zeros(mantissa), exponent))
    }
}

fn trim_zeros(text: &str) -> String {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text.to_string()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_keep_six_digits() {
        let written = |value: f64| format_number(value).unwrap();
        assert_eq!(written(0.0), "0");
        assert_eq!(written(1.0), "1");
        assert_eq!(written(0.0186), "0.0186");
        assert_eq!(written(-0.123456789), "-0.123457");
        assert_eq!(written(567.0123), "567.012");
        assert_eq!(written(1.5e-9), "1.5e-9");
    }

    #[test]
    fn every_finite_number_is_written_and_no_other() {
        for (value, expected) in [
            (1e300, "1e300"),
            (-1e300, "-1e300"),
            (f64::MAX, "1.797693e308"),
            (f64::MIN_POSITIVE, "2.225074e-308"),
            (5e-324, "4.940656e-324"),
            (-0.0, "0"),
            (123456.7, "123457"),
            (12345678.0, "1.234568e7"),
        ] {
            println!("{value:e} is written {expected}");
            assert_eq!(format_number(value).unwrap(), expected);
            assert_eq!(Value::number(value).unwrap().text(), expected);
        }
        for value in [f64::INFINITY, f64::NEG_INFINITY, f64::NAN, 1e300 * 1e9] {
            let error = format_number(value).unwrap_err().to_string();
            println!("{value}: {error}");
            assert!(error.contains("not a finite number"), "{error}");
            assert!(Value::number(value).is_err());
        }
    }
}
