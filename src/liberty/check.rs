// Liberty checks

use std::collections::HashMap;
use std::path::Path;

use super::parse::{Next, ParseError, Reader, Source, Spans, decode, read_bytes};
use super::tree::{Group, Item, Value};

/// Complex attributes whose arguments are lists of numbers.
pub const NUMBER_LISTS: [&str; 4] = ["values", "index_1", "index_2", "index_3"];

/// Reads a Liberty file and checks it, giving the library and the count of number lists
/// read.
///
/// A problem is reported at its own line and column, as a syntax error is. The checks are
/// those of `Checker`. Number lists are rewritten in the form "a, b, c".
pub fn read_checked(path: &Path) -> Result<(Group, usize), ParseError> {
    let (origin, bytes) = read_bytes(path)?;
    parse_checked(&decode(&bytes), &origin)
}

/// Parses Liberty text and checks it as `read_checked` does.
pub fn parse_checked(text: &str, origin: &str) -> Result<(Group, usize), ParseError> {
    let source = Source::whole(text, origin);
    let (mut library, mut from, opened) = Reader::new(source, None).head()?;

    // Read, check and keep one statement at a time, as the streaming formatter does
    let mut checker = Checker::default();
    let mut spans = Spans::default();
    while let Next::Statement(mut item, end) =
        Reader::new(source, Some(&mut spans)).next(from, None, opened)?
    {
        checker.check(&mut item, source, &spans)?;
        library.items.push(item);
        spans.clear();
        from = end;
    }
    Ok((library, checker.lists))
}

/// Splits a number list into its entries as OpenSTA does, at commas and spaces, with empty
/// entries skipped.
pub fn entries(text: &str) -> impl Iterator<Item = &str> {
    text.split([',', ' ']).filter(|entry| !entry.is_empty())
}

/// Reads one entry of a number list.
fn number(entry: &str) -> Option<f64> {
    entry.parse::<f64>().ok().filter(|number| number.is_finite())
}

/// Reads a number list, handing every number to `each`. Gives the count of entries and
/// whether the text is already in the form "a, b, c", or the index and text of the first
/// entry that is not a number.
fn read_list(text: &str, mut each: impl FnMut(usize, f64)) -> Result<(usize, bool), (usize, &str)> {
    let bytes = text.as_bytes();
    let apart = |index: usize| matches!(bytes[index], b',' | b' ');
    let mut count = 0;
    let mut canonical = true;
    let mut index = 0;
    loop {
        let separator = index;
        while index < bytes.len() && apart(index) {
            index += 1;
        }
        if index == bytes.len() {
            canonical &= separator == index;
            return Ok((count, canonical));
        }
        canonical &=
            if count == 0 { separator == index } else { &bytes[separator..index] == b", " };

        let start = index;
        while index < bytes.len() && !apart(index) {
            index += 1;
        }
        let entry = &text[start..index];
        match number(entry) {
            Some(value) => each(count, value),
            None => return Err((count, entry)),
        }
        count += 1;
    }
}

/// Simple attributes that the Liberty reference defines as a float or an integer, in any
/// group.
///
/// The voltage levels of `input_voltage` and `output_voltage` (`vih`, `vol` and the like)
/// are left out because Liberty allows an expression there, and `revision` because
/// libraries write it as text.
fn number_attribute(name: &str) -> bool {
    NUMBER_ATTRIBUTES.binary_search(&name).is_ok()
        || ["k_process_", "k_temp_", "k_volt_"].iter().any(|prefix| name.starts_with(prefix))
}

/// Sorted for `binary_search`.
const NUMBER_ATTRIBUTES: [&str; 87] = [
    "address_width",
    "area",
    "bit_from",
    "bit_to",
    "bit_width",
    "capacitance",
    "cell_leakage_power",
    "default_cell_leakage_power",
    "default_fall_delay_intercept",
    "default_fall_pin_resistance",
    "default_fanout_load",
    "default_inout_pin_cap",
    "default_inout_pin_fall_res",
    "default_inout_pin_rise_res",
    "default_input_pin_cap",
    "default_intrinsic_fall",
    "default_intrinsic_rise",
    "default_leakage_power_density",
    "default_max_capacitance",
    "default_max_fanout",
    "default_max_transition",
    "default_output_pin_cap",
    "default_output_pin_fall_res",
    "default_output_pin_rise_res",
    "default_rise_delay_intercept",
    "default_rise_pin_resistance",
    "default_slope_fall",
    "default_slope_rise",
    "default_wire_load_area",
    "default_wire_load_capacitance",
    "default_wire_load_resistance",
    "drive_current",
    "em_temp_degradation_factor",
    "fall_capacitance",
    "fall_current_slope_after_threshold",
    "fall_current_slope_before_threshold",
    "fall_delay_intercept",
    "fall_pin_resistance",
    "fall_resistance",
    "fall_time_after_threshold",
    "fall_time_before_threshold",
    "fanout_load",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "intrinsic_fall",
    "intrinsic_rise",
    "max_capacitance",
    "max_fanout",
    "max_transition",
    "miller_cap_fall",
    "miller_cap_rise",
    "min_capacitance",
    "min_fanout",
    "min_period",
    "min_pulse_width_high",
    "min_pulse_width_low",
    "min_transition",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "process",
    "pulling_current",
    "pulling_resistance",
    "reference_time",
    "resistance",
    "rise_capacitance",
    "rise_current_slope_after_threshold",
    "rise_current_slope_before_threshold",
    "rise_delay_intercept",
    "rise_pin_resistance",
    "rise_resistance",
    "rise_time_after_threshold",
    "rise_time_before_threshold",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slope",
    "slope_fall",
    "slope_rise",
    "temperature",
    "value",
    "voltage",
    "word_width",
];

/// Offsets of the values of the statement being checked, taken in walk order.
struct Walk<'a> {
    source: Source<'a>,
    spans: &'a Spans,
    argument: usize,
    simple: usize,
}

impl Walk<'_> {
    fn error(&self, offset: Option<usize>, expected: String, found: String) -> ParseError {
        self.source.error(offset.unwrap_or(0), expected, found)
    }
}

/// The index lengths of a table template.
#[derive(Clone, Debug)]
struct Template {
    kind: String,
    axes: usize,
    index: [Option<usize>; 3],
}

/// What a group holds of a table, gathered while its items are checked.
#[derive(Default)]
struct Table {
    index: [Option<usize>; 3],
    /// The argument number of the first row, and the entries of each row.
    values: Option<(usize, Vec<usize>)>,
}

/// Checks a library a top-level statement at a time, in file order.
///
/// Every `values`, `index_1`, `index_2` and `index_3` list must hold numbers, and every
/// index list must increase. The rows of a table must match its index lengths, taken from
/// the table or, where it has none, from its template. A simple attribute that Liberty or
/// a `define` gives as a float or an integer must be a number. Templates and defines
/// count from where they stand, as OpenSTA reads them.
#[derive(Default)]
pub(crate) struct Checker {
    templates: HashMap<String, Vec<Template>>,
    /// Attribute, group and whether a `define` makes it a number.
    defines: Vec<(String, String, bool)>,
    pub lists: usize,
}

impl Checker {
    /// Checks one statement of the library group and rewrites its number lists. `spans`
    /// holds the offsets of its values in `source`.
    pub fn check(
        &mut self,
        item: &mut Item,
        source: Source,
        spans: &Spans,
    ) -> Result<(), ParseError> {
        let mut walk = Walk { source, spans, argument: 0, simple: 0 };
        let mut table = Table::default();
        self.item(item, "library", &mut table, &mut walk)
    }

    fn item(
        &mut self,
        item: &mut Item,
        kind: &str,
        table: &mut Table,
        walk: &mut Walk,
    ) -> Result<(), ParseError> {
        match item {
            Item::Simple { name, value } => {
                let offset = walk.spans.simple.get(walk.simple).copied();
                walk.simple += 1;
                if self.is_number(kind, name) && number(value.text().trim()).is_none() {
                    let found = format!("`{value}`");
                    return Err(walk.error(offset, format!("a number for `{name}`"), found));
                }
            }
            Item::Complex { name, args } => {
                let first = walk.argument;
                walk.argument += args.len();
                if NUMBER_LISTS.contains(&name.as_str()) {
                    self.lists(name, args, first, table, walk)?;
                }
            }
            Item::Define { args } => self.define(args),
            Item::Group(group) => {
                self.group(group, kind, walk)?;
                if kind == "library" && group.kind.ends_with("_template") {
                    self.template(group);
                }
            }
        }
        Ok(())
    }

    fn group(
        &mut self,
        group: &mut Group,
        parent: &str,
        walk: &mut Walk,
    ) -> Result<(), ParseError> {
        let mut table = Table::default();
        for item in &mut group.items {
            self.item(item, &group.kind, &mut table, walk)?;
        }
        if table.values.is_some() {
            self.shape(group, parent, &table, walk)?;
        }
        Ok(())
    }

    fn is_number(&self, kind: &str, name: &str) -> bool {
        let defined = self
            .defines
            .iter()
            .rev()
            .find(|(attribute, group, _)| attribute == name && group == kind);
        match defined {
            Some(&(_, _, number)) => number,
            None => number_attribute(name),
        }
    }

    fn define(&mut self, args: &[Value]) {
        if let [attribute, group, kind, ..] = args {
            let number = matches!(kind.text(), "float" | "integer");
            self.defines.push((attribute.text().to_string(), group.text().to_string(), number));
        }
    }

    fn template(&mut self, group: &Group) {
        let Some(name) = group.name() else { return };
        let mut template = Template { kind: group.kind.clone(), axes: 0, index: [None; 3] };
        for item in &group.items {
            match item {
                Item::Simple { name, .. } => {
                    if let Some(axis) = name.strip_prefix("variable_").and_then(|n| n.parse().ok())
                    {
                        template.axes = template.axes.max(axis);
                    }
                }
                Item::Complex { name, args } => {
                    if let Some(axis) = index_axis(name) {
                        template.axes = template.axes.max(axis + 1);
                        let length = args.iter().map(|arg| entries(arg.text()).count()).sum();
                        template.index[axis] = Some(length);
                    }
                }
                _ => {}
            }
        }
        self.templates.entry(name.to_string()).or_default().push(template);
    }

    /// Reads the arguments of a number list, checks index order and notes the table shape.
    fn lists(
        &mut self,
        name: &str,
        args: &mut [Value],
        first: usize,
        table: &mut Table,
        walk: &Walk,
    ) -> Result<(), ParseError> {
        let axis = index_axis(name);
        let mut previous: Option<f64> = None;
        let mut rows = Vec::new();
        let mut length = 0;

        for (index, arg) in args.iter_mut().enumerate() {
            let offset = walk.spans.arguments.get(first + index).copied();
            let mut order = Ok(());
            let read = read_list(arg.text(), |entry, value| {
                if axis.is_some() {
                    if let Some(before) = previous
                        && value <= before
                        && order.is_ok()
                    {
                        order = Err((entry, before));
                    }
                    previous = Some(value);
                }
            });

            // Report a bad entry, an empty list or an index that does not increase
            let (count, canonical) = match read {
                Ok((0, _)) => {
                    let found = "an empty list".to_string();
                    return Err(walk.error(offset, format!("a number in `{name}`"), found));
                }
                Ok(read) => read,
                Err((entry, text)) => {
                    let at = offset.map(|offset| entry_start(walk.source.text, offset, entry));
                    let found = format!("`{text}`");
                    return Err(walk.error(at, format!("a number in `{name}`"), found));
                }
            };
            if let Err((entry, before)) = order {
                let at = offset.map(|offset| entry_start(walk.source.text, offset, entry));
                let text = entries(arg.text()).nth(entry).unwrap_or_default();
                let found = format!("`{text}` after `{before}`");
                return Err(walk.error(at, format!("`{name}` entries that increase"), found));
            }

            if !canonical {
                let text = entries(arg.text()).collect::<Vec<_>>().join(", ");
                *arg = match arg {
                    Value::Quoted(_) => Value::Quoted(text),
                    Value::Bare(_) => Value::Bare(text),
                };
            }
            self.lists += 1;
            rows.push(count);
            length += count;
        }

        match axis {
            Some(axis) => table.index[axis] = Some(length),
            None => table.values = Some((first, rows)),
        }
        Ok(())
    }

    /// Finds a template by name, first among the kind that OpenSTA looks in for the table.
    fn find_template(&self, kind: &str, parent: &str, name: &str) -> Option<&Template> {
        let wanted = match kind {
            "rise_power" | "fall_power" | "power" => "power_lut_template",
            "vector" if parent.starts_with("output_current") => "output_current_template",
            _ if kind.starts_with("ocv_") => "ocv_table_template",
            _ => "lu_table_template",
        };
        let templates = self.templates.get(name)?;
        templates.iter().rev().find(|template| template.kind == wanted).or(templates.last())
    }

    /// Checks the rows of `values` against the index lengths of the table.
    fn shape(
        &self,
        group: &Group,
        parent: &str,
        table: &Table,
        walk: &Walk,
    ) -> Result<(), ParseError> {
        let Some((first, rows)) = &table.values else { return Ok(()) };
        let at = |row: usize| walk.spans.arguments.get(first + row).copied();

        // Take each axis from the table, else from its template
        let name = group.name().unwrap_or("");
        let template = match name {
            "scalar" => None,
            _ => self.find_template(&group.kind, parent, name),
        };
        let axes = match template {
            Some(template) => template.axes,
            None if name == "scalar" => 0,
            None => table.index.iter().take_while(|index| index.is_some()).count(),
        };

        // Refuse a template that is not defined before the table, which OpenSTA drops with a
        // warning, and leave alone tables of more than three axes, which it does not read
        if template.is_none() && name != "scalar" {
            let expected = format!("a template `{name}` defined before this `{}` table", group.kind);
            return Err(walk.error(at(0), expected, "none".to_string()));
        }
        if axes > 3 {
            return Ok(());
        }
        let mut lengths = [1; 3];
        for axis in 0..axes {
            let from_template = template.and_then(|template| template.index[axis]);
            match table.index[axis].or(from_template) {
                Some(length) => lengths[axis] = length,
                None => {
                    let expected =
                        format!("`index_{}` in this table or in its template `{name}`", axis + 1);
                    return Err(walk.error(at(0), expected, "neither".to_string()));
                }
            }
        }

        // Count rows and the entries of each row
        let (expected_rows, rows_reason, entries_reason) = match axes {
            0 => {
                (1, "for a table without axes".to_string(), "for a table without axes".to_string())
            }
            1 => (
                1,
                "for a table of one axis".to_string(),
                "one for each `index_1` entry".to_string(),
            ),
            2 => (
                lengths[0],
                "one for each `index_1` entry".to_string(),
                "one for each `index_2` entry".to_string(),
            ),
            _ => (
                lengths[0] * lengths[1],
                "one for each pair of `index_1` and `index_2` entries".to_string(),
                "one for each `index_3` entry".to_string(),
            ),
        };
        let expected_entries = if axes == 0 { 1 } else { lengths[axes - 1] };

        if rows.len() != expected_rows {
            let expected = format!("{} in `values`, {rows_reason}", plural(expected_rows, "row"));
            let found = plural(rows.len(), "row");
            return Err(walk.error(at(0), expected, found));
        }
        if let Some(row) = rows.iter().position(|&count| count != expected_entries) {
            let expected = format!(
                "{} in this row of `values`, {entries_reason}",
                plural(expected_entries, "entry")
            );
            return Err(walk.error(at(row), expected, plural(rows[row], "entry")));
        }
        Ok(())
    }
}

fn index_axis(name: &str) -> Option<usize> {
    match name {
        "index_1" => Some(0),
        "index_2" => Some(1),
        "index_3" => Some(2),
        _ => None,
    }
}

fn plural(count: usize, noun: &str) -> String {
    match (count, noun) {
        (1, _) => format!("1 {noun}"),
        (_, "entry") => format!("{count} entries"),
        _ => format!("{count} {noun}s"),
    }
}

/// Finds where an entry of the value at `start` begins in the source text, counting
/// entries as `entries` does and skipping backslash-newline continuations.
fn entry_start(text: &str, start: usize, entry: usize) -> usize {
    let bytes = text.as_bytes();
    let quoted = bytes.get(start) == Some(&b'"');
    let mut index = start + usize::from(quoted);
    let mut seen = 0;
    let mut inside = false;

    loop {
        match bytes.get(index) {
            None => return start,
            Some(b'"') if quoted => return start,
            Some(b'\\') if bytes.get(index + 1) == Some(&b'\n') => index += 2,
            Some(b'\\') if bytes.get(index + 1..index + 3) == Some(b"\r\n") => index += 3,
            Some(b',' | b' ') => {
                inside = false;
                index += 1;
            }
            Some(_) if inside => index += 1,
            Some(_) => {
                if seen == entry {
                    return index;
                }
                seen += 1;
                inside = true;
                index += 1;
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn check(text: &str) -> Result<usize, ParseError> {
        parse_checked(text, "case.lib").map(|(_, lists)| lists)
    }

    #[test]
    fn counts_lists() {
        let text = "library (x) {\n  define (a, b, c);\n  lu_table_template (y) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n  }\n  t (y) {\n    index_1 (\"1, 2\");\n    index_2 (\"1 2\");\n    values (\"1, 2\", \\\n      \"3, 4\");\n  }\n  voltage_map (VDD, 1.2);\n}\n";
        assert_eq!(check(text), Ok(4));
    }

    #[test]
    fn points_at_the_bad_entry() {
        let text = "library (x) {\n  capacitive_load_unit (1, pf);\n  t (y) {\n    values (\"1, 2\", \\\n      \"3, \\\n 1.2.3\");\n  }\n}\n";
        let error = check(text).unwrap_err();
        assert_eq!((error.line, error.column), (6, 2));
        assert_eq!(error.found, "`1.2.3`");

        let error = check("library (x) {\n  t () { index_2 (\"1 ,,x\"); }\n}\n").unwrap_err();
        assert_eq!((error.line, error.column, error.found.as_str()), (2, 24, "`x`"));

        let error = check("library (x) {\n  t () { index_2 (\"\"); }\n}\n").unwrap_err();
        assert_eq!((error.line, error.column, error.found.as_str()), (2, 19, "an empty list"));

        let error = check("library (x) {\n  t () { values (1, x2); }\n}\n").unwrap_err();
        assert_eq!((error.line, error.column, error.found.as_str()), (2, 21, "`x2`"));
    }

    #[test]
    fn lists_number_attributes_in_order() {
        assert!(NUMBER_ATTRIBUTES.windows(2).all(|pair| pair[0] < pair[1]));
        assert!(number_attribute("rise_capacitance") && number_attribute("k_volt_cell_rise"));
        assert!(!number_attribute("vih") && !number_attribute("revision"));
    }

    #[test]
    fn reads_lists_as_opensta_does() {
        let read = |text| read_list(text, |_, _| {});
        assert_eq!(read("1, 2, 3"), Ok((3, true)));
        assert_eq!(read("1 2 3"), Ok((3, false)));
        assert_eq!(read("1, 2, 3,"), Ok((3, false)));
        assert_eq!(read("1,,2"), Ok((2, false)));
        assert_eq!(read(""), Ok((0, true)));
        assert_eq!(read("1\t2"), Err((0, "1\t2")));
        assert_eq!(read("1, nan"), Err((1, "nan")));
        assert_eq!(entries(" 1,2  3, ").collect::<Vec<_>>(), ["1", "2", "3"]);
    }

    #[test]
    fn finds_entries_in_the_source() {
        let text = "\"1, \\\n  22 ,3\"";
        assert_eq!(entry_start(text, 0, 0), 1);
        assert_eq!(entry_start(text, 0, 1), 8);
        assert_eq!(entry_start(text, 0, 2), 12);
        assert_eq!(entry_start(text, 0, 3), 0);
    }
}
