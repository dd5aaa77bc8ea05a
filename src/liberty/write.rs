// Liberty writer

use std::fs::File;
use std::io::{self, BufWriter, Write};
use std::path::Path;

use super::tree::{Group, Item, Value};

const INDENT: &[u8] = b"  ";

pub fn write_string(library: &Group) -> String {
    let mut out = Vec::new();
    group(&mut out, library, 0).expect("writing to memory does not fail");
    String::from_utf8(out).expect("the tree holds text")
}

pub fn write_file(library: &Group, path: &Path) -> io::Result<()> {
    let mut out = BufWriter::new(File::create(path)?);
    group(&mut out, library, 0)?;
    out.flush()
}

/// Writes the line that opens a group.
pub(crate) fn open(out: &mut impl Write, group: &Group, depth: usize) -> io::Result<()> {
    indent(out, depth)?;
    out.write_all(group.kind.as_bytes())?;
    out.write_all(b" (")?;
    list(out, &group.args)?;
    out.write_all(b") {\n")
}

/// Writes the line that closes a group.
pub(crate) fn close(out: &mut impl Write, depth: usize) -> io::Result<()> {
    indent(out, depth)?;
    out.write_all(b"}\n")
}

fn indent(out: &mut impl Write, depth: usize) -> io::Result<()> {
    for _ in 0..depth {
        out.write_all(INDENT)?;
    }
    Ok(())
}

fn value(out: &mut impl Write, value: &Value) -> io::Result<()> {
    match value {
        Value::Quoted(text) => {
            out.write_all(b"\"")?;
            out.write_all(text.as_bytes())?;
            out.write_all(b"\"")
        }
        Value::Bare(text) => out.write_all(text.as_bytes()),
    }
}

fn list(out: &mut impl Write, args: &[Value]) -> io::Result<()> {
    for (index, arg) in args.iter().enumerate() {
        if index > 0 {
            out.write_all(b", ")?;
        }
        value(out, arg)?;
    }
    Ok(())
}

fn group(out: &mut impl Write, group: &Group, depth: usize) -> io::Result<()> {
    open(out, group, depth)?;
    for item in &group.items {
        statement(out, item, depth + 1)?;
    }
    close(out, depth)
}

/// Writes one statement and everything inside it.
pub(crate) fn statement(out: &mut impl Write, item: &Item, depth: usize) -> io::Result<()> {
    match item {
        Item::Simple { name, value: simple } => {
            indent(out, depth)?;
            out.write_all(name.as_bytes())?;
            out.write_all(b" : ")?;
            value(out, simple)?;
            out.write_all(b";\n")
        }

        // Write one table row a line
        Item::Complex { name, args } if name == "values" && args.len() > 1 => {
            indent(out, depth)?;
            out.write_all(b"values ( \\\n")?;
            for (index, row) in args.iter().enumerate() {
                indent(out, depth + 1)?;
                value(out, row)?;
                let separator: &[u8] = if index + 1 < args.len() { b", \\\n" } else { b" \\\n" };
                out.write_all(separator)?;
            }
            indent(out, depth)?;
            out.write_all(b");\n")
        }

        Item::Complex { name, args } => {
            indent(out, depth)?;
            out.write_all(name.as_bytes())?;
            out.write_all(b" (")?;
            list(out, args)?;
            out.write_all(b");\n")
        }

        Item::Define { args } => {
            indent(out, depth)?;
            out.write_all(b"define (")?;
            list(out, args)?;
            out.write_all(b");\n")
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
