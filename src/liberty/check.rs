// Table number check

use std::path::Path;

use super::parse::{ParseError, error_at, numbers_by_field, parse_with_offsets, read_bytes, text};
use super::tree::{Group, Item};

/// Complex attributes whose arguments are comma lists of numbers.
pub const NUMBER_LISTS: [&str; 4] = ["values", "index_1", "index_2", "index_3"];

/// Reads a Liberty file and checks that every table list in it holds numbers, giving the
/// library and the count of lists read.
///
/// A bad entry is reported at its own line and column, as a syntax error is.
pub fn read_checked(path: &Path) -> Result<(Group, usize), ParseError> {
    let (origin, bytes) = read_bytes(path)?;
    let text = text(&bytes, &origin)?;
    let (library, offsets) = parse_with_offsets(text, &origin)?;
    let lists = check_numbers(&library, text, &offsets, &origin)?;
    Ok((library, lists))
}

/// Reads every `values` and `index_*` argument as numbers and returns how many lists
/// were read. `offsets` comes from `parse_with_offsets` on the same text.
pub fn check_numbers(
    library: &Group,
    text: &str,
    offsets: &[usize],
    origin: &str,
) -> Result<usize, ParseError> {
    let mut walk = Walk { text, offsets, origin, next: 0, lists: 0 };
    walk.group(library)?;
    if walk.next != offsets.len() {
        return Err(error_at(
            text,
            "",
            origin,
            format!("{} attribute arguments", offsets.len()),
            format!("{} in the tree", walk.next),
        ));
    }
    Ok(walk.lists)
}

struct Walk<'a> {
    text: &'a str,
    offsets: &'a [usize],
    origin: &'a str,
    next: usize,
    lists: usize,
}

impl Walk<'_> {
    fn group(&mut self, group: &Group) -> Result<(), ParseError> {
        for item in &group.items {
            match item {
                Item::Group(inner) => self.group(inner)?,
                Item::Complex { name, args } => {
                    let first = self.next;
                    self.next += args.len();
                    if !NUMBER_LISTS.contains(&name.as_str()) {
                        continue;
                    }
                    for (index, arg) in args.iter().enumerate() {
                        if let Err((field, _)) = numbers_by_field(arg.text()) {
                            let entry = arg.text().split(',').nth(field).unwrap_or_default();
                            return Err(self.bad_entry(first + index, field, entry, name));
                        }
                        self.lists += 1;
                    }
                }
                Item::Simple { .. } | Item::Define { .. } => {}
            }
        }
        Ok(())
    }

    fn bad_entry(&self, argument: usize, field: usize, entry: &str, name: &str) -> ParseError {
        let expected = format!("a number in `{name}`");
        let entry = entry.trim();
        let found =
            if entry.is_empty() { "an empty entry".to_string() } else { format!("`{entry}`") };
        let at = match self.offsets.get(argument) {
            Some(&start) => self.text.get(field_start(self.text, start, field)..).unwrap_or(""),
            None => "",
        };
        error_at(self.text, at, self.origin, expected, found)
    }
}

/// Finds where a field of the value at `start` begins in the source text, past any
/// white space and backslash-newline continuations.
fn field_start(text: &str, start: usize, field: usize) -> usize {
    let bytes = text.as_bytes();
    let quoted = bytes.get(start) == Some(&b'"');
    let mut index = start + usize::from(quoted);
    let mut commas = 0;

    // Count commas up to the field
    while commas < field {
        match bytes.get(index) {
            None => return start,
            Some(b'"') if quoted => return start,
            Some(b'\\') => index += 2,
            Some(b',') => {
                commas += 1;
                index += 1;
            }
            Some(_) => index += 1,
        }
    }

    // Skip blanks before the entry
    loop {
        match bytes.get(index) {
            Some(b' ' | b'\t' | b'\r' | b'\n') => index += 1,
            Some(b'\\') if matches!(bytes.get(index + 1), Some(b'\n' | b'\r')) => index += 1,
            _ => break,
        }
    }
    index.min(text.len())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn check(text: &str) -> Result<usize, ParseError> {
        let (library, offsets) = parse_with_offsets(text, "case.lib").unwrap();
        check_numbers(&library, text, &offsets, "case.lib")
    }

    #[test]
    fn counts_lists() {
        let text = "library (x) {\n  define (a, b, c);\n  t (y) {\n    index_1 (\"1, 2\");\n    values (\"1, 2\", \\\n      \"3, 4\");\n  }\n  voltage_map (VDD, 1.2);\n}\n";
        assert_eq!(check(text), Ok(3));
    }

    #[test]
    fn points_at_the_bad_entry() {
        let text = "library (x) {\n  capacitive_load_unit (1, pf);\n  t (y) {\n    values (\"1, 2\", \\\n      \"3, \\\n 1.2.3\");\n  }\n}\n";
        let error = check(text).unwrap_err();
        assert_eq!((error.line, error.column), (6, 2));
        assert_eq!(error.found, "`1.2.3`");

        let error = check("library (x) {\n  t () { index_2 (\"1,,2\"); }\n}\n").unwrap_err();
        assert_eq!((error.line, error.column, error.found.as_str()), (2, 22, "an empty entry"));

        let error = check("library (x) {\n  t () { values (1, x2); }\n}\n").unwrap_err();
        assert_eq!((error.line, error.column, error.found.as_str()), (2, 21, "`x2`"));
    }
}
