// Unit conversion between libraries

use super::parse::numbers;
use super::tree::{Group, Item, Value, format_number};
use super::units::Header;

/// What a number measures, so it can be moved to another library's units.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Quantity {
    Time,
    Capacitance,
    Leakage,
    Voltage,
    Current,
    Resistance,
    /// Internal power tables, in capacitance times voltage squared.
    Energy,
    /// Counts, percentages, temperatures, areas and the like.
    Plain,
}

impl Quantity {
    /// The library attribute that declares the unit of this quantity.
    pub fn unit_attribute(self) -> Option<&'static str> {
        match self {
            Quantity::Time => Some("time_unit"),
            Quantity::Capacitance => Some("capacitive_load_unit"),
            Quantity::Leakage => Some("leakage_power_unit"),
            Quantity::Voltage => Some("voltage_unit"),
            Quantity::Current => Some("current_unit"),
            Quantity::Resistance => Some("pulling_resistance_unit"),
            Quantity::Energy | Quantity::Plain => None,
        }
    }
}

/// Tables whose values are times: delays, transitions and constraints.
pub const TIME_TABLES: &[&str] = &[
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
    "retaining_rise",
    "retaining_fall",
    "retain_rise_slew",
    "retain_fall_slew",
];

/// Tables of internal power.
pub const ENERGY_TABLES: &[&str] = &["rise_power", "fall_power", "power"];

/// Scale factors from one library's units to another's. A factor is `None` when only one
/// of the two libraries declares that unit, so values of that kind cannot be moved.
#[derive(Clone, Debug, PartialEq)]
pub struct Conversion {
    time: Option<f64>,
    capacitance: Option<f64>,
    leakage: Option<f64>,
    voltage: Option<f64>,
    current: Option<f64>,
    resistance: Option<f64>,
    energy: Option<f64>,
}

impl Conversion {
    pub fn between(source: &Header, target: &Header) -> Conversion {
        let ratio = |from: Option<f64>, to: Option<f64>| match (from, to) {
            (Some(from), Some(to)) if from == to => Some(1.0),
            (Some(from), Some(to)) => Some(from / to),
            (None, None) => Some(1.0),
            _ => None,
        };
        let voltage = ratio(source.voltage, target.voltage);
        let capacitance = ratio(Some(source.capacitance), Some(target.capacitance));
        let energy = match (voltage, capacitance) {
            (Some(voltage), Some(capacitance)) => Some(capacitance * voltage * voltage),
            _ => None,
        };
        Conversion {
            time: ratio(Some(source.time), Some(target.time)),
            capacitance,
            leakage: ratio(source.leakage_power, target.leakage_power),
            voltage,
            current: ratio(source.current, target.current),
            resistance: ratio(source.pulling_resistance, target.pulling_resistance),
            energy,
        }
    }

    /// True when every unit is the same, so nothing needs converting.
    pub fn is_identity(&self) -> bool {
        [self.time, self.capacitance, self.leakage, self.voltage, self.current, self.resistance, self.energy]
            .iter()
            .all(|factor| *factor == Some(1.0))
    }

    fn factor(&self, quantity: Quantity) -> Result<f64, String> {
        let (factor, unit) = match quantity {
            Quantity::Plain => return Ok(1.0),
            Quantity::Time => (self.time, "time_unit"),
            Quantity::Capacitance => (self.capacitance, "capacitive_load_unit"),
            Quantity::Leakage => (self.leakage, "leakage_power_unit"),
            Quantity::Voltage => (self.voltage, "voltage_unit"),
            Quantity::Current => (self.current, "current_unit"),
            Quantity::Resistance => (self.resistance, "pulling_resistance_unit"),
            Quantity::Energy => (self.energy, "voltage_unit and capacitive_load_unit"),
        };
        factor.ok_or_else(|| format!("{unit} is declared in only one of the two libraries"))
    }

    /// Converts one group of the library level, a template, operating conditions or a cell.
    /// `templates` are the table templates of the library the group comes from.
    pub fn group(&self, group: &mut Group, templates: &[&Group]) -> Result<(), String> {
        if self.is_identity() {
            return Ok(());
        }
        let path = format!("{} ({})", group.kind, group.name().unwrap_or(""));
        self.walk(group, templates, &path)
    }

    /// Converts a simple attribute of the library level, such as `nom_voltage`.
    pub fn attribute(&self, name: &str, value: &mut Value) -> Result<(), String> {
        if self.is_identity() {
            return Ok(());
        }
        self.simple("library", name, value, "library")
    }

    /// Converts a complex attribute of the library level, such as `voltage_map`.
    pub fn complex(&self, name: &str, args: &mut [Value]) -> Result<(), String> {
        if self.is_identity() {
            return Ok(());
        }
        self.complex_in("library", name, args, "library")
    }

    fn walk(&self, group: &mut Group, templates: &[&Group], path: &str) -> Result<(), String> {
        if is_template(group) {
            return self.template(group, path);
        }
        if group.get_complex("values").is_some() {
            return self.table(group, templates, path);
        }
        let kind = group.kind.clone();
        for item in &mut group.items {
            match item {
                Item::Simple { name, value } => self.simple(&kind, name, value, path)?,
                Item::Complex { name, args } => self.complex_in(&kind, name, args, path)?,
                Item::Define { .. } => {}
                Item::Group(inner) => {
                    let inner_path = format!("{path}/{} ({})", inner.kind, inner.name().unwrap_or(""));
                    self.walk(inner, templates, &inner_path)?;
                }
            }
        }
        Ok(())
    }

    fn simple(&self, kind: &str, name: &str, value: &mut Value, path: &str) -> Result<(), String> {
        let Some(number) = value.as_f64() else {
            return Ok(());
        };
        let quantity = simple_quantity(kind, name)
            .ok_or_else(|| format!("{path}: the unit of {name} is not known, so it cannot be converted"))?;
        let factor = self.factor(quantity).map_err(|error| format!("{path}: {name} cannot be converted, {error}"))?;
        if factor != 1.0 {
            *value = renumber(value, number * factor).map_err(|error| format!("{path}: {name}: {error}"))?;
        }
        Ok(())
    }

    fn complex_in(&self, kind: &str, name: &str, args: &mut [Value], path: &str) -> Result<(), String> {
        let quantities: Vec<Quantity> = match name {
            "rise_capacitance_range" | "fall_capacitance_range" => vec![Quantity::Capacitance; args.len()],
            "voltage_map" => vec![Quantity::Plain, Quantity::Voltage],
            "fanout_length" | "wire_load_from_area" => return Ok(()),
            "capacitive_load_unit" if kind == "library" => return Ok(()),
            _ if args.iter().all(|arg| arg.as_f64().is_none()) => return Ok(()),
            _ => return Err(format!("{path}: the unit of {name} is not known, so it cannot be converted")),
        };
        for (arg, quantity) in args.iter_mut().zip(quantities) {
            let factor = self.factor(quantity).map_err(|error| format!("{path}: {name} cannot be converted, {error}"))?;
            if let (Some(number), true) = (arg.as_f64(), factor != 1.0) {
                *arg = renumber(arg, number * factor).map_err(|error| format!("{path}: {name}: {error}"))?;
            }
        }
        Ok(())
    }

    fn template(&self, template: &mut Group, path: &str) -> Result<(), String> {
        let variables = variables(template);
        for item in &mut template.items {
            if let Item::Complex { name, args } = item
                && let Some(axis) = index_axis(name)
            {
                let quantity = axis_quantity(&variables, axis).map_err(|error| format!("{path}: {error}"))?;
                self.list(args, quantity, &format!("{path}/{name}"))?;
            }
        }
        Ok(())
    }

    fn table(&self, table: &mut Group, templates: &[&Group], path: &str) -> Result<(), String> {
        let quantity = if TIME_TABLES.contains(&table.kind.as_str()) {
            Quantity::Time
        } else if ENERGY_TABLES.contains(&table.kind.as_str()) {
            Quantity::Energy
        } else {
            return Err(format!("{path}: the unit of a {} table is not known, so it cannot be converted", table.kind));
        };
        let template_name = table.name().unwrap_or("").to_string();
        let template = templates.iter().find(|template| template.name() == Some(template_name.as_str()));
        let variables = template.map(|template| variables(template)).unwrap_or_default();

        for item in &mut table.items {
            match item {
                Item::Complex { name, args } if name == "values" => self.list(args, quantity, &format!("{path}/values"))?,
                Item::Complex { name, args } if index_axis(name).is_some() => {
                    if template.is_none() {
                        return Err(format!("{path}: template {template_name} is not defined, so {name} cannot be converted"));
                    }
                    let quantity = axis_quantity(&variables, index_axis(name).unwrap()).map_err(|error| format!("{path}: {error}"))?;
                    self.list(args, quantity, &format!("{path}/{name}"))?;
                }
                Item::Complex { name, args } => self.complex_in(&table.kind, name, args, path)?,
                Item::Simple { name, value } => self.simple(&table.kind, name, value, path)?,
                _ => {}
            }
        }
        Ok(())
    }

    fn list(&self, args: &mut [Value], quantity: Quantity, path: &str) -> Result<(), String> {
        let factor = self.factor(quantity).map_err(|error| format!("{path} cannot be converted, {error}"))?;
        if factor == 1.0 {
            return Ok(());
        }
        for arg in args.iter_mut() {
            let row = numbers(arg).map_err(|error| format!("{path}: {error}"))?;
            let text: Vec<String> = row
                .iter()
                .map(|number| format_number(number * factor))
                .collect::<anyhow::Result<_>>()
                .map_err(|error| format!("{path}: {error}"))?;
            *arg = Value::quoted(text.join(", "));
        }
        Ok(())
    }
}

/// Table templates hold the axis meaning of the tables that name them.
pub fn is_template(group: &Group) -> bool {
    group.kind.ends_with("_template")
}

/// The templates defined at the library level.
pub fn templates(library: &Group) -> Vec<&Group> {
    library.groups().filter(|group| is_template(group)).collect()
}

fn variables(template: &Group) -> Vec<(usize, String)> {
    (1..=3)
        .filter_map(|axis| template.get(&format!("variable_{axis}")).map(|value| (axis, value.text().to_string())))
        .collect()
}

fn index_axis(name: &str) -> Option<usize> {
    match name {
        "index_1" => Some(1),
        "index_2" => Some(2),
        "index_3" => Some(3),
        _ => None,
    }
}

fn axis_quantity(variables: &[(usize, String)], axis: usize) -> Result<Quantity, String> {
    let Some((_, variable)) = variables.iter().find(|(number, _)| *number == axis) else {
        return Err(format!("index_{axis} has no variable_{axis} in its template"));
    };
    variable_quantity(variable).ok_or_else(|| format!("the unit of variable {variable} is not known"))
}

/// The quantity of a template variable, such as `input_net_transition`.
pub fn variable_quantity(variable: &str) -> Option<Quantity> {
    match variable {
        "input_net_transition"
        | "constrained_pin_transition"
        | "related_pin_transition"
        | "input_transition_time"
        | "related_out_pin_transition"
        | "time" => Some(Quantity::Time),
        "total_output_net_capacitance"
        | "related_out_total_output_net_capacitance"
        | "equal_or_opposite_output_net_capacitance"
        | "input_net_capacitance" => Some(Quantity::Capacitance),
        "input_voltage" | "output_voltage" => Some(Quantity::Voltage),
        _ => None,
    }
}

/// The quantity of a numeric simple attribute inside a group of the given kind.
pub fn simple_quantity(kind: &str, name: &str) -> Option<Quantity> {
    let quantity = match (kind, name) {
        ("leakage_power", "value") => Quantity::Leakage,
        ("operating_conditions", "voltage") => Quantity::Voltage,
        ("operating_conditions", "process" | "temperature") => Quantity::Plain,
        ("wire_load", "resistance") => Quantity::Resistance,
        ("wire_load", "area" | "slope") => Quantity::Plain,
        (
            _,
            "max_transition" | "min_transition" | "default_max_transition" | "min_pulse_width_high"
            | "min_pulse_width_low" | "min_period" | "intrinsic_rise" | "intrinsic_fall",
        ) => Quantity::Time,
        (
            _,
            "capacitance" | "rise_capacitance" | "fall_capacitance" | "max_capacitance" | "min_capacitance"
            | "default_max_capacitance" | "default_input_pin_cap" | "default_output_pin_cap" | "default_inout_pin_cap"
            | "default_wire_load_capacitance",
        ) => Quantity::Capacitance,
        (_, "cell_leakage_power" | "default_cell_leakage_power" | "default_leakage_power_density") => Quantity::Leakage,
        (_, "nom_voltage" | "vil" | "vih" | "vimin" | "vimax" | "vol" | "voh" | "vomin" | "vomax") => Quantity::Voltage,
        (_, "pulling_resistance" | "default_wire_load_resistance") => Quantity::Resistance,
        (_, "drive_current") => Quantity::Current,
        (
            _,
            "area" | "default_wire_load_area" | "fanout_load" | "max_fanout" | "min_fanout" | "default_fanout_load" | "default_max_fanout"
            | "nom_process" | "nom_temperature" | "slew_derate_from_library" | "function" | "when" | "next_state"
            | "clocked_on" | "clear" | "preset" | "enable" | "data_in" | "three_state" | "x_function" | "bit_width"
            | "bit_from" | "bit_to" | "drive_strength" | "dont_touch" | "dont_use",
        ) => Quantity::Plain,
        (_, name) if name.contains("_threshold_pct_") => Quantity::Plain,
        _ => return None,
    };
    Some(quantity)
}

/// A number written in the form of the value it replaces.
fn renumber(old: &Value, number: f64) -> anyhow::Result<Value> {
    match old {
        Value::Quoted(_) => Ok(Value::quoted(format_number(number)?)),
        Value::Bare(_) => Value::number(number),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse_str;

    fn header(units: &str) -> Header {
        let text = format!("library (x) {{ {units} capacitive_load_unit (1, pf); }}");
        Header::read(&parse_str(&text, "case").unwrap()).unwrap()
    }

    #[test]
    fn factors_follow_the_units() {
        let target = header("time_unit : \"1ns\"; voltage_unit : \"1V\"; leakage_power_unit : \"1pW\";");
        let source = header("time_unit : \"1ps\"; voltage_unit : \"1mV\"; leakage_power_unit : \"1nW\";");
        let conversion = Conversion::between(&source, &target);
        assert_eq!(conversion.factor(Quantity::Time), Ok(1e-12 / 1e-9));
        assert_eq!(conversion.factor(Quantity::Leakage), Ok(1e-9 / 1e-12));
        assert!((conversion.factor(Quantity::Energy).unwrap() - 1e-6).abs() < 1e-18);
        assert!(conversion.factor(Quantity::Current).is_ok());
        assert!(!conversion.is_identity());
        assert!(Conversion::between(&target, &target).is_identity());

        // Refuse a unit that only one side declares
        let bare = header("time_unit : \"1ns\";");
        let conversion = Conversion::between(&bare, &target);
        assert!(conversion.factor(Quantity::Leakage).unwrap_err().contains("leakage_power_unit"));
    }

    #[test]
    fn wire_loads_convert_their_capacitance_and_resistance() {
        let target = header("time_unit : \"1ns\"; pulling_resistance_unit : \"1kohm\";");
        let source = header("time_unit : \"1ns\"; pulling_resistance_unit : \"1ohm\";");
        let text = "library (x) { wire_load (small) { capacitance : 0.5; resistance : 2000; area : 3; slope : 4; fanout_length (1, 5); } }";
        let library = parse_str(text, "case").unwrap();
        let mut wire_load = library.group("wire_load", "small").unwrap().clone();
        Conversion::between(&source, &target).group(&mut wire_load, &[]).unwrap();
        let number = |name: &str| wire_load.get(name).unwrap().as_f64().unwrap();
        assert_eq!((number("capacitance"), number("resistance"), number("area"), number("slope")), (0.5, 2.0, 3.0, 4.0));
        assert_eq!(wire_load.get_complex("fanout_length").unwrap()[1].text(), "5");
    }

    #[test]
    fn unknown_numbers_fail_only_when_units_differ() {
        let target = header("time_unit : \"1ns\";");
        let source = header("time_unit : \"1ps\";");
        let mut cell = Group::new("cell", vec![Value::bare("x")]);
        cell.simple("mystery_number", Value::number(3.0).unwrap());
        assert!(Conversion::between(&target, &target).group(&mut cell.clone(), &[]).is_ok());
        let error = Conversion::between(&source, &target).group(&mut cell, &[]).unwrap_err();
        assert!(error.contains("mystery_number"), "{error}");
    }
}
