// Liberty parser

use std::borrow::Cow;
use std::fmt;
use std::fs;
use std::path::Path;

use nom::bytes::complete::{take_until, take_while, take_while1};
use nom::character::complete::{char, satisfy};
use nom::combinator::{opt, recognize};
use nom::error::ErrorKind;
use nom::{IResult, Parser};

use super::tree::{Group, Item, Value};

/// Deeper nesting is refused, so a hostile file cannot exhaust the stack.
const MAX_DEPTH: usize = 64;

/// Where and why a Liberty text could not be read.
///
/// Line and column count from 1. Both are 0 when the file itself could not
/// be opened.
#[derive(Clone, Debug, PartialEq)]
pub struct ParseError {
    pub origin: String,
    pub line: usize,
    pub column: usize,
    pub expected: String,
    pub found: String,
}

impl fmt::Display for ParseError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        if self.line == 0 {
            write!(f, "{}: expected {} ({})", self.origin, self.expected, self.found)
        } else {
            write!(
                f,
                "{}:{}:{}: expected {}, found {}",
                self.origin, self.line, self.column, self.expected, self.found
            )
        }
    }
}

impl std::error::Error for ParseError {}

pub fn parse_str(text: &str, origin: &str) -> Result<Group, ParseError> {
    parse(text, origin, None)
}

/// Parses like `parse_str` and also returns the byte offset of every argument of every
/// complex attribute, in file order.
///
/// A walk of the tree that visits items in order and enters each group where it stands
/// meets the same arguments in the same order, so the n-th argument it meets starts at
/// the n-th offset. `define` statements and group arguments are not counted.
pub fn parse_with_offsets(text: &str, origin: &str) -> Result<(Group, Vec<usize>), ParseError> {
    let mut offsets = Vec::new();
    let library = parse(text, origin, Some(&mut offsets))?;
    Ok((library, offsets))
}

fn parse(text: &str, origin: &str, offsets: Option<&mut Vec<usize>>) -> Result<Group, ParseError> {
    let mut reader = Reader { text, offsets };
    match reader.library(text) {
        Ok((_, library)) => Ok(library),
        Err(nom::Err::Error(fault)) | Err(nom::Err::Failure(fault)) => {
            Err(error_at(text, fault.at, origin, fault.expected.into_owned(), describe(fault.at)))
        }
        Err(nom::Err::Incomplete(_)) => Err(error_at(
            text,
            &text[text.len()..],
            origin,
            "more input".to_string(),
            "end of file".to_string(),
        )),
    }
}

/// Builds an error at a position inside `text`, given as the rest of the text from there.
pub(crate) fn error_at(
    text: &str,
    at: &str,
    origin: &str,
    expected: String,
    found: String,
) -> ParseError {
    let (line, column) = locate(text, at);
    ParseError { origin: origin.to_string(), line, column, expected, found }
}

/// Reads a Liberty file, naming it by its file name in errors.
pub fn read_file(path: &Path) -> Result<Group, ParseError> {
    let (origin, bytes) = read_bytes(path)?;
    parse_bytes(&bytes, &origin)
}

/// Reads a file into bytes, with the file name to use in errors.
pub(crate) fn read_bytes(path: &Path) -> Result<(String, Vec<u8>), ParseError> {
    let origin = path
        .file_name()
        .map(|name| name.to_string_lossy().into_owned())
        .unwrap_or_else(|| path.display().to_string());

    let bytes = fs::read(path).map_err(|error| ParseError {
        origin: origin.clone(),
        line: 0,
        column: 0,
        expected: "a readable file".to_string(),
        found: error.to_string(),
    })?;
    Ok((origin, bytes))
}

/// Parses bytes that are meant to be UTF-8 Liberty text.
pub fn parse_bytes(bytes: &[u8], origin: &str) -> Result<Group, ParseError> {
    parse_str(text(bytes, origin)?, origin)
}

/// Checks that bytes are UTF-8 and names the first bad byte otherwise.
pub(crate) fn text<'a>(bytes: &'a [u8], origin: &str) -> Result<&'a str, ParseError> {
    std::str::from_utf8(bytes).map_err(|error| {
        let valid = error.valid_up_to();
        let prefix = std::str::from_utf8(&bytes[..valid]).unwrap_or_default();
        error_at(
            prefix,
            &prefix[prefix.len()..],
            origin,
            "UTF-8 text".to_string(),
            format!("byte 0x{:02x}", bytes[valid]),
        )
    })
}

/// Splits a comma list such as a `values` row or an `index_1` string into numbers.
pub fn numbers(value: &Value) -> Result<Vec<f64>, String> {
    numbers_by_field(value.text()).map_err(|(_, message)| message)
}

/// Splits a comma list into numbers, or gives the index of the first bad field.
pub(crate) fn numbers_by_field(text: &str) -> Result<Vec<f64>, (usize, String)> {
    text.split(',')
        .enumerate()
        .map(|(index, field)| {
            let field = field.trim();
            match field.parse::<f64>() {
                Ok(number) if number.is_finite() => Ok(number),
                _ if field.is_empty() => Err((index, format!("empty entry in \"{text}\""))),
                _ => Err((index, format!("\"{field}\" is not a number in \"{text}\""))),
            }
        })
        .collect()
}

// Locate and describe errors

fn locate(text: &str, at: &str) -> (usize, usize) {
    let offset = text.len().saturating_sub(at.len());
    let before = text.get(..offset).unwrap_or(text);
    let line = before.bytes().filter(|&byte| byte == b'\n').count() + 1;
    let line_start = before.rfind('\n').map_or(0, |index| index + 1);
    let column = before[line_start..].chars().count() + 1;
    (line, column)
}

fn describe(at: &str) -> String {
    match at.chars().next() {
        None => "end of file".to_string(),
        Some('\n' | '\r') => "end of line".to_string(),
        Some(c) if c.is_control() => format!("control character {c:?}"),
        Some(_) => {
            let token: String = at.chars().take_while(|c| !c.is_whitespace()).take(24).collect();
            format!("`{token}`")
        }
    }
}

// Carry errors through nom

#[derive(Debug)]
struct Fault<'a> {
    at: &'a str,
    expected: Cow<'static, str>,
}

impl<'a> nom::error::ParseError<&'a str> for Fault<'a> {
    fn from_error_kind(at: &'a str, _: ErrorKind) -> Self {
        Fault { at, expected: Cow::Borrowed("Liberty syntax") }
    }

    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }

    // Keep this free of allocation because optional punctuation fails often.
    fn from_char(at: &'a str, expected: char) -> Self {
        let expected = match expected {
            ';' => "`;`",
            ':' => "`:`",
            ',' => "`,`",
            '(' => "`(`",
            ')' => "`)`",
            '{' => "`{`",
            '}' => "`}`",
            '"' => "`\"`",
            '\\' => "`\\`",
            '\n' => "end of line",
            _ => "another character",
        };
        Fault { at, expected: Cow::Borrowed(expected) }
    }

    fn or(self, other: Self) -> Self {
        if other.at.len() < self.at.len() { other } else { self }
    }
}

type Res<'a, T> = IResult<&'a str, T, Fault<'a>>;

fn failure<'a, T>(at: &'a str, expected: impl Into<Cow<'static, str>>) -> Res<'a, T> {
    Err(nom::Err::Failure(Fault { at, expected: expected.into() }))
}

fn symbol<'a>(c: char) -> impl FnMut(&'a str) -> Res<'a, char> {
    char(c)
}

// Read tokens

/// Skips white space, comments and backslash line continuations.
fn blank(input: &str) -> Res<'_, ()> {
    let mut input = input;
    loop {
        let (rest, _) = take_while(|c: char| c.is_ascii_whitespace())(input)?;
        input = rest;

        if let Some(body) = input.strip_prefix("/*") {
            match take_until::<_, _, Fault>("*/")(body) {
                Ok((rest, _)) => input = &rest[2..],
                Err(_) => return failure(input, "`*/` to close this comment"),
            }
        } else if input.starts_with("//") {
            let (rest, _) = take_while(|c: char| c != '\n')(input)?;
            input = rest;
        } else if let Ok((rest, _)) = continuation(input) {
            input = rest;
        } else {
            return Ok((input, ()));
        }
    }
}

fn continuation(input: &str) -> Res<'_, &str> {
    recognize((
        symbol('\\'),
        take_while(|c: char| c == ' ' || c == '\t'),
        opt(symbol('\r')),
        symbol('\n'),
    ))
    .parse(input)
}

fn word(input: &str) -> Res<'_, &str> {
    recognize((
        satisfy(|c: char| c.is_ascii_alphabetic() || c == '_'),
        take_while(|c: char| c.is_ascii_alphanumeric() || c == '_'),
    ))
    .parse(input)
}

fn value(input: &str) -> Res<'_, Value> {
    if input.starts_with('"') { quoted(input) } else { bare(input) }
}

/// Reads a quoted string and drops its backslash-newline continuations.
///
/// A raw line break inside the quotes is refused rather than taken into the
/// string, so an unterminated string is reported on its own line.
fn quoted(input: &str) -> Res<'_, Value> {
    let (body, _) = symbol('"')(input)?;
    let bytes = body.as_bytes();
    let mut joined: Option<String> = None;
    let mut start = 0;
    let mut index = 0;

    loop {
        match bytes.get(index) {
            None | Some(b'\n' | b'\r') => {
                return failure(input, "a closing `\"` for this string");
            }
            Some(b'"') => break,
            Some(b'\\') => {
                let tail = &bytes[index + 1..];
                let skip = if tail.starts_with(b"\n") {
                    1
                } else if tail.starts_with(b"\r\n") {
                    2
                } else {
                    0
                };
                if skip > 0 {
                    joined.get_or_insert_with(String::new).push_str(&body[start..index]);
                    index += 1 + skip;
                    start = index;
                } else if matches!(tail.first(), Some(b'"' | b'\\')) {
                    index += 2;
                } else {
                    index += 1;
                }
            }
            Some(&byte) if (byte < 0x20 && byte != b'\t') || byte == 0x7f => {
                return failure(&body[index..], "printable text inside the string");
            }
            Some(_) => index += 1,
        }
    }

    let text = match joined {
        Some(mut text) => {
            text.push_str(&body[start..index]);
            text
        }
        None => body[..index].to_string(),
    };
    Ok((&body[index + 1..], Value::Quoted(text)))
}

fn bare_char(c: char) -> bool {
    !c.is_whitespace()
        && !c.is_control()
        && !matches!(c, '"' | ';' | ',' | '(' | ')' | '{' | '}' | '\\')
}

/// Reads a bare word or number, stopping at a comment that follows without a space.
fn bare(input: &str) -> Res<'_, Value> {
    let (_, token) = take_while1(bare_char)(input)?;
    let end =
        [token.find("//"), token.find("/*")].into_iter().flatten().min().unwrap_or(token.len());
    if end == 0 {
        return Err(nom::Err::Error(Fault { at: input, expected: Cow::Borrowed("a value") }));
    }
    Ok((&input[end..], Value::Bare(input[..end].to_string())))
}

/// Ends an attribute.
///
/// Some generators leave out the semicolon at the end of a line or before a
/// closing brace, so a line break or `}` is taken in its place.
fn terminator(input: &str) -> Res<'_, ()> {
    let (rest, _) = blank(input)?;
    if let Ok((rest, _)) = symbol(';')(rest) {
        return Ok((rest, ()));
    }

    let skipped = &input[..input.len() - rest.len()];
    if skipped.contains('\n') || rest.starts_with('}') {
        return Ok((rest, ()));
    }
    failure(rest, "`;`")
}

// Read statements

struct Reader<'a, 'b> {
    text: &'a str,
    offsets: Option<&'b mut Vec<usize>>,
}

impl<'a> Reader<'a, '_> {
    fn library(&mut self, input: &'a str) -> Res<'a, Group> {
        let (start, _) = blank(input)?;
        if !matches!(word(start), Ok((_, "library"))) {
            return failure(start, "a `library` group");
        }

        let (rest, item) = self.statement(start, 0)?;
        let Item::Group(library) = item else {
            return failure(start, "a `library` group");
        };

        let (after, _) = blank(rest)?;
        if !after.is_empty() {
            let (line, _) = locate(self.text, rest);
            return failure(
                after,
                format!("end of file after the `library` group closed on line {line}"),
            );
        }
        Ok((after, library))
    }

    fn statement(&mut self, input: &'a str, depth: usize) -> Res<'a, Item> {
        let Ok((after_name, name)) = word(input) else {
            return failure(input, "an attribute or group name, or `}`");
        };
        let (rest, _) = blank(after_name)?;

        // Read a simple attribute
        if let Ok((rest, _)) = symbol(':')(rest) {
            let (rest, _) = blank(rest)?;
            let (rest, value) = match value(rest) {
                Ok(parsed) => parsed,
                Err(nom::Err::Error(_)) => return failure(rest, format!("a value for `{name}`")),
                Err(error) => return Err(error),
            };
            let (rest, _) = terminator(rest)?;
            let name = name.to_string();
            return Ok((rest, Item::Simple { name, value }));
        }

        let Ok((rest, _)) = symbol('(')(rest) else {
            return failure(rest, format!("`:` or `(` after `{name}`"));
        };
        let counted = self.offsets.as_ref().map(|offsets| offsets.len());
        let (rest, args) = self.arguments(rest)?;

        // Count only the arguments of complex attributes
        let (body, _) = blank(rest)?;
        if (body.starts_with('{') || name == "define")
            && let (Some(offsets), Some(count)) = (self.offsets.as_deref_mut(), counted)
        {
            offsets.truncate(count);
        }

        // Read a group
        if let Ok((body, _)) = symbol('{')(body) {
            let (rest, items) = self.body(body, name, input, depth + 1)?;
            let group = Group { kind: name.to_string(), args, items };
            return Ok((rest, Item::Group(group)));
        }

        // Read a complex attribute or define
        let (rest, _) = terminator(rest)?;
        if name == "define" {
            Ok((rest, Item::Define { args }))
        } else {
            Ok((rest, Item::Complex { name: name.to_string(), args }))
        }
    }

    /// Reads an argument list after its opening parenthesis.
    fn arguments(&mut self, input: &'a str) -> Res<'a, Vec<Value>> {
        let (mut input, _) = blank(input)?;
        let mut args = Vec::new();
        if let Ok((rest, _)) = symbol(')')(input) {
            return Ok((rest, args));
        }

        loop {
            let (rest, argument) = match value(input) {
                Ok(parsed) => parsed,
                Err(nom::Err::Error(_)) => return failure(input, "a value or `)`"),
                Err(error) => return Err(error),
            };
            args.push(argument);
            if let Some(offsets) = self.offsets.as_deref_mut() {
                offsets.push(self.text.len() - input.len());
            }

            let (rest, _) = blank(rest)?;
            if let Ok((rest, _)) = symbol(')')(rest) {
                return Ok((rest, args));
            }
            let Ok((rest, _)) = symbol(',')(rest) else {
                return failure(rest, "`,` or `)`");
            };
            let (rest, _) = blank(rest)?;
            input = rest;
        }
    }

    fn body(
        &mut self,
        input: &'a str,
        kind: &str,
        opened: &'a str,
        depth: usize,
    ) -> Res<'a, Vec<Item>> {
        if depth > MAX_DEPTH {
            return failure(opened, format!("groups nested no more than {MAX_DEPTH} deep"));
        }

        let mut items = Vec::new();
        let mut input = input;
        loop {
            let (rest, _) = blank(input)?;
            if let Ok((rest, _)) = symbol('}')(rest) {
                return Ok((rest, items));
            }
            if rest.is_empty() {
                let (line, _) = locate(self.text, opened);
                return failure(rest, format!("`}}` to close the `{kind}` group from line {line}"));
            }

            let (rest, item) = self.statement(rest, depth)?;
            items.push(item);
            input = rest;
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_statements() {
        let text = "library (demo) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1, pf);\n  cell (x) {\n    area : 1.5\n  }\n}\n";
        let library = parse_str(text, "demo.lib").unwrap();
        assert_eq!(library.kind, "library");
        assert_eq!(library.name(), Some("demo"));
        assert_eq!(library.get("time_unit"), Some(&Value::quoted("1ns")));
        assert_eq!(
            library.get_complex("capacitive_load_unit"),
            Some(&[Value::bare("1"), Value::bare("pf")][..])
        );
        assert_eq!(library.group("cell", "x").unwrap().get("area"), Some(&Value::bare("1.5")));
    }

    #[test]
    fn joins_continued_strings() {
        let text = "library (demo) {\n  table : \"L : H,\\\n    H : L\";\n}\n";
        let library = parse_str(text, "demo.lib").unwrap();
        assert_eq!(library.get("table"), Some(&Value::quoted("L : H,    H : L")));
    }

    #[test]
    fn stops_bare_words_at_comments() {
        let text =
            "library (demo) {\n  delay_model : table_lookup/* note */;\n  slope : 1// note\n}\n";
        let library = parse_str(text, "demo.lib").unwrap();
        assert_eq!(library.get("delay_model"), Some(&Value::bare("table_lookup")));
        assert_eq!(library.get("slope"), Some(&Value::bare("1")));
    }

    #[test]
    fn reports_position() {
        let error = parse_str("library (demo) {\n  area : 1 2;\n}\n", "demo.lib").unwrap_err();
        assert_eq!((error.line, error.column), (2, 12));
        assert_eq!(error.to_string(), "demo.lib:2:12: expected `;`, found `2;`");
    }

    #[test]
    fn refuses_deep_nesting() {
        let text = format!("library (demo) {{{}", "g () {".repeat(1000));
        let error = parse_str(&text, "deep.lib").unwrap_err();
        assert!(error.expected.contains("nested"), "{error}");
    }

    #[test]
    fn records_complex_argument_offsets() {
        let text =
            "library (x) {\n  define (a, b, c);\n  g (y) {\n    v (1, \"2\");\n  }\n  w (3);\n}\n";
        let (library, offsets) = parse_with_offsets(text, "offsets.lib").unwrap();
        assert_eq!(library, parse_str(text, "offsets.lib").unwrap());
        let starts: Vec<&str> = offsets.iter().map(|&offset| &text[offset..offset + 1]).collect();
        assert_eq!(starts, ["1", "\"", "3"]);
    }

    #[test]
    fn splits_numbers() {
        assert_eq!(numbers(&Value::quoted("0.1, 2, -3e-3")).unwrap(), vec![0.1, 2.0, -3e-3]);
        assert!(numbers(&Value::quoted("1.2.3")).unwrap_err().contains("1.2.3"));
        assert!(numbers(&Value::quoted("1, , 2")).is_err());
        assert!(numbers(&Value::quoted("inf")).is_err());
    }
}
