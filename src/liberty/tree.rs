// Liberty tree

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

    pub fn number(value: f64) -> Value {
        Value::Bare(format_number(value))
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

/// Numbers are written with up to six significant digits, as the kit does.
pub fn format_number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let text = format!("{:.6e}", value);
    let (mantissa, exponent) = text.split_once('e').unwrap();
    let exponent: i32 = exponent.parse().unwrap();
    if (-5..7).contains(&exponent) {
        let decimals = (5 - exponent).max(0) as usize;
        let plain = format!("{:.*}", decimals, value);
        trim_zeros(&plain)
    } else {
        format!("{}e{}", trim_zeros(mantissa), exponent)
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
        assert_eq!(format_number(0.0), "0");
        assert_eq!(format_number(1.0), "1");
        assert_eq!(format_number(0.0186), "0.0186");
        assert_eq!(format_number(-0.123456789), "-0.123457");
        assert_eq!(format_number(567.0123), "567.012");
        assert_eq!(format_number(1.5e-9), "1.5e-9");
    }
}
