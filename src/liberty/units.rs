// Library units and thresholds

use super::tree::{Group, Value};

/// Units and measurement points from the head of a `library` group.
///
/// Every unit is held as its SI scale, so `time` is 1e-9 for a `"1ns"`
/// library. Thresholds are in percent of the supply, as Liberty writes them.
#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub time: f64,
    pub capacitance: f64,
    pub voltage: Option<f64>,
    pub current: Option<f64>,
    pub leakage_power: Option<f64>,
    pub pulling_resistance: Option<f64>,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
}

impl Header {
    pub fn read(library: &Group) -> Result<Header, String> {
        // Read the required units
        let time = match library.get("time_unit") {
            Some(value) => unit("time_unit", value.text(), "s")?,
            None => return Err("library has no time_unit".to_string()),
        };
        let capacitance = capacitive_load_unit(library)?;

        // Read the optional units
        let optional = |name: &str, base: &str| -> Result<Option<f64>, String> {
            library.get(name).map(|value| unit(name, value.text(), base)).transpose()
        };
        let voltage = optional("voltage_unit", "V")?;
        let current = optional("current_unit", "A")?;
        let leakage_power = optional("leakage_power_unit", "W")?;
        let pulling_resistance = optional("pulling_resistance_unit", "ohm")?;

        // Read thresholds, else Liberty defaults
        let percent = |name: &str, default: f64| -> Result<f64, String> {
            let value = number(library, name, default)?;
            if (0.0..=100.0).contains(&value) {
                Ok(value)
            } else {
                Err(format!("{name} of {value} is outside 0 to 100"))
            }
        };
        let header = Header {
            time,
            capacitance,
            voltage,
            current,
            leakage_power,
            pulling_resistance,
            input_threshold_pct_rise: percent("input_threshold_pct_rise", 50.0)?,
            input_threshold_pct_fall: percent("input_threshold_pct_fall", 50.0)?,
            output_threshold_pct_rise: percent("output_threshold_pct_rise", 50.0)?,
            output_threshold_pct_fall: percent("output_threshold_pct_fall", 50.0)?,
            slew_lower_threshold_pct_rise: percent("slew_lower_threshold_pct_rise", 20.0)?,
            slew_lower_threshold_pct_fall: percent("slew_lower_threshold_pct_fall", 20.0)?,
            slew_upper_threshold_pct_rise: percent("slew_upper_threshold_pct_rise", 80.0)?,
            slew_upper_threshold_pct_fall: percent("slew_upper_threshold_pct_fall", 80.0)?,
            slew_derate_from_library: number(library, "slew_derate_from_library", 1.0)?,
        };

        // Check the slew window
        if header.slew_lower_threshold_pct_rise >= header.slew_upper_threshold_pct_rise
            || header.slew_lower_threshold_pct_fall >= header.slew_upper_threshold_pct_fall
        {
            return Err("slew lower threshold is not below the upper threshold".to_string());
        }
        if !(header.slew_derate_from_library > 0.0 && header.slew_derate_from_library <= 1.0) {
            return Err(format!(
                "slew_derate_from_library of {} is outside 0 to 1",
                header.slew_derate_from_library
            ));
        }
        Ok(header)
    }

    pub fn to_seconds(&self, value: f64) -> f64 {
        value * self.time
    }

    pub fn from_seconds(&self, seconds: f64) -> f64 {
        seconds / self.time
    }

    pub fn to_farads(&self, value: f64) -> f64 {
        value * self.capacitance
    }

    pub fn from_farads(&self, farads: f64) -> f64 {
        farads / self.capacitance
    }

    pub fn to_watts(&self, value: f64) -> Option<f64> {
        self.leakage_power.map(|scale| value * scale)
    }

    pub fn from_watts(&self, watts: f64) -> Option<f64> {
        self.leakage_power.map(|scale| watts / scale)
    }

    pub fn to_volts(&self, value: f64) -> Option<f64> {
        self.voltage.map(|scale| value * scale)
    }

    pub fn from_volts(&self, volts: f64) -> Option<f64> {
        self.voltage.map(|scale| volts / scale)
    }

    pub fn to_amperes(&self, value: f64) -> Option<f64> {
        self.current.map(|scale| value * scale)
    }

    pub fn from_amperes(&self, amperes: f64) -> Option<f64> {
        self.current.map(|scale| amperes / scale)
    }

    pub fn to_ohms(&self, value: f64) -> Option<f64> {
        self.pulling_resistance.map(|scale| value * scale)
    }

    pub fn from_ohms(&self, ohms: f64) -> Option<f64> {
        self.pulling_resistance.map(|scale| ohms / scale)
    }
}

/// The unit that a library declares in the attribute `name`, as it is written there, such as
/// `ns` for `"1ns"`, `fF` for `(1, ff)` or `x 10ps` for `"10ps"`.
pub fn unit_symbol(library: &Group, name: &str) -> Option<String> {
    let (count, symbol) = if name == "capacitive_load_unit" {
        let [count, suffix] = library.get_complex(name)? else {
            return None;
        };
        let suffix = suffix.text().trim();

        // Write the farad as F, because libraries write both pf and pF.
        let symbol = match suffix.to_ascii_lowercase().strip_suffix('f') {
            Some(prefix) => format!("{prefix}F"),
            None => suffix.to_string(),
        };
        (count.text().trim().to_string(), symbol)
    } else {
        let text = library.get(name)?.text().trim();
        let split = text.find(|c: char| !(c.is_ascii_digit() || c == '.')).unwrap_or(text.len());
        (text[..split].to_string(), text[split..].trim().to_string())
    };
    if count.is_empty() || count.parse::<f64>() == Ok(1.0) {
        Some(symbol)
    } else {
        Some(format!("x {count}{symbol}"))
    }
}

fn number(library: &Group, name: &str, default: f64) -> Result<f64, String> {
    match library.get(name) {
        None => Ok(default),
        Some(value) => value
            .as_f64()
            .filter(|number| number.is_finite())
            .ok_or_else(|| format!("{name} \"{}\" is not a number", value.text())),
    }
}

fn capacitive_load_unit(library: &Group) -> Result<f64, String> {
    let Some(args) = library.get_complex("capacitive_load_unit") else {
        return Err("library has no capacitive_load_unit".to_string());
    };
    let [count, suffix] = args else {
        let text: Vec<String> = args.iter().map(Value::to_string).collect();
        return Err(format!(
            "capacitive_load_unit ({}) needs a number and a unit",
            text.join(", ")
        ));
    };

    // Lowercase the suffix first, because libraries write both pf and pF.
    let unknown = || format!("unknown capacitive_load_unit ({}, {})", count, suffix);
    let count =
        count.as_f64().filter(|value| value.is_finite() && *value > 0.0).ok_or_else(unknown)?;
    let suffix = suffix.text().trim().to_ascii_lowercase();
    let prefix = suffix.strip_suffix('f').ok_or_else(unknown)?;
    let scale = match prefix {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return Err(unknown()),
    };
    Ok(count * scale)
}

/// Reads a unit string such as `"1ns"`, `"10ps"` or `"1kohm"` as its SI scale.
fn unit(name: &str, text: &str, base: &str) -> Result<f64, String> {
    let unknown = || format!("unknown {name} \"{text}\"");
    let trimmed = text.trim();

    // Split the count from the unit
    let split = trimmed.find(|c: char| !(c.is_ascii_digit() || c == '.')).unwrap_or(trimmed.len());
    let (count, symbol) = trimmed.split_at(split);
    let count = if count.is_empty() {
        1.0
    } else {
        count.parse::<f64>().ok().filter(|value| *value > 0.0).ok_or_else(unknown)?
    };

    // Strip the base unit, ignoring its case
    let symbol = symbol.trim();
    let parts = symbol
        .len()
        .checked_sub(base.len())
        .and_then(|cut| Some((symbol.get(..cut)?, symbol.get(cut..)?)));
    let prefix = match parts {
        Some((prefix, tail)) if tail.eq_ignore_ascii_case(base) => prefix,
        _ => return Err(unknown()),
    };

    // Match the prefix with its case, because m and M differ.
    let scale = match prefix {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "k" | "K" => 1e3,
        "M" => 1e6,
        _ => return Err(unknown()),
    };
    Ok(count * scale)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_unit_strings() {
        assert_eq!(unit("time_unit", "1ns", "s"), Ok(1e-9));
        assert_eq!(unit("time_unit", "1ps", "s"), Ok(1e-12));
        assert_eq!(unit("time_unit", "10ps", "s"), Ok(10.0 * 1e-12));
        assert_eq!(unit("leakage_power_unit", "1nW", "W"), Ok(1e-9));
        assert_eq!(unit("voltage_unit", "1V", "V"), Ok(1.0));
        assert_eq!(unit("current_unit", "1uA", "A"), Ok(1e-6));
        assert_eq!(unit("pulling_resistance_unit", "1kohm", "ohm"), Ok(1e3));
        assert_eq!(unit("time_unit", "1hr", "s"), Err("unknown time_unit \"1hr\"".to_string()));
        assert!(unit("time_unit", "s", "s").is_ok());
        assert!(unit("time_unit", "0ns", "s").is_err());
        assert!(unit("time_unit", "", "s").is_err());
    }

    #[test]
    fn symbols_keep_the_written_prefix() {
        let text = "library (x) { time_unit : \"1ps\"; voltage_unit : \"1mV\"; \
                    pulling_resistance_unit : \"10kohm\"; capacitive_load_unit (1, ff); }";
        let library = crate::liberty::parse_str(text, "case").unwrap();
        assert_eq!(unit_symbol(&library, "time_unit").as_deref(), Some("ps"));
        assert_eq!(unit_symbol(&library, "voltage_unit").as_deref(), Some("mV"));
        assert_eq!(unit_symbol(&library, "pulling_resistance_unit").as_deref(), Some("x 10kohm"));
        assert_eq!(unit_symbol(&library, "capacitive_load_unit").as_deref(), Some("fF"));
        assert_eq!(unit_symbol(&library, "current_unit"), None);
    }
}
