// Liberty writer

use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use super::tree::{Group, Item, Value};

const INDENT: &str = "  ";

pub fn write_string(library: &Group) -> String {
    let mut out = String::new();
    group(&mut out, library, 0);
    out
}

pub fn write_file(library: &Group, path: &Path) -> std::io::Result<()> {
    fs::write(path, write_string(library))
}

fn indent(out: &mut String, depth: usize) {
    for _ in 0..depth {
        out.push_str(INDENT);
    }
}

fn list(out: &mut String, args: &[Value]) {
    for (index, arg) in args.iter().enumerate() {
        if index > 0 {
            out.push_str(", ");
        }
        let _ = write!(out, "{arg}");
    }
}

fn group(out: &mut String, group: &Group, depth: usize) {
    indent(out, depth);
    out.push_str(&group.kind);
    out.push_str(" (");
    list(out, &group.args);
    out.push_str(") {\n");

    for item in &group.items {
        statement(out, item, depth + 1);
    }

    indent(out, depth);
    out.push_str("}\n");
}

fn statement(out: &mut String, item: &Item, depth: usize) {
    match item {
        Item::Simple { name, value } => {
            indent(out, depth);
            let _ = writeln!(out, "{name} : {value};");
        }

        // Write one table row a line
        Item::Complex { name, args } if name == "values" && args.len() > 1 => {
            indent(out, depth);
            out.push_str("values ( \\\n");
            for (index, row) in args.iter().enumerate() {
                indent(out, depth + 1);
                let separator = if index + 1 < args.len() { "," } else { "" };
                let _ = writeln!(out, "{row}{separator} \\");
            }
            indent(out, depth);
            out.push_str(");\n");
        }

        Item::Complex { name, args } => {
            indent(out, depth);
            out.push_str(name);
            out.push_str(" (");
            list(out, args);
            out.push_str(");\n");
        }

        Item::Define { args } => {
            indent(out, depth);
            out.push_str("define (");
            list(out, args);
            out.push_str(");\n");
        }

        Item::Group(inner) => group(out, inner, depth),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn writes_tables_as_the_kit_does() {
        let mut table = Group::new("cell_rise", vec![Value::bare("TIMING_DELAY_2x2")]);
        table.complex("index_1", vec![Value::quoted("0.1, 0.2")]);
        table.complex("values", vec![Value::quoted("1, 2"), Value::quoted("3, 4")]);
        let mut library = Group::new("library", vec![Value::bare("demo")]);
        library.simple("time_unit", Value::quoted("1ns")).push(table);

        let expected = "library (demo) {\n  time_unit : \"1ns\";\n  cell_rise (TIMING_DELAY_2x2) {\n    index_1 (\"0.1, 0.2\");\n    values ( \\\n      \"1, 2\", \\\n      \"3, 4\" \\\n    );\n  }\n}\n";
        assert_eq!(write_string(&library), expected);
    }
}
