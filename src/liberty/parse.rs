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

use super::check::{entries, read_checked};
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

/// A piece of Liberty text and the place of its first character in its file.
#[derive(Clone, Copy, Debug)]
pub(crate) struct Source<'a> {
    pub text: &'a str,
    pub origin: &'a str,
    pub line: usize,
    pub column: usize,
}

impl<'a> Source<'a> {
    pub fn whole(text: &'a str, origin: &'a str) -> Source<'a> {
        Source { text, origin, line: 1, column: 1 }
    }

    /// Gives the line and column in the file of a byte offset into the text.
    pub fn locate(&self, offset: usize) -> (usize, usize) {
        let before = self.text.get(..offset).unwrap_or(self.text);
        let lines = before.bytes().filter(|&byte| byte == b'\n').count();
        let line_start = before.rfind('\n').map_or(0, |index| index + 1);
        let column = before[line_start..].chars().count() + 1;
        if lines == 0 { (self.line, self.column + column - 1) } else { (self.line + lines, column) }
    }

    pub fn error(&self, offset: usize, expected: String, found: String) -> ParseError {
        let (line, column) = self.locate(offset);
        ParseError { origin: self.origin.to_string(), line, column, expected, found }
    }

    /// Builds an error at a position given as the rest of the text from there.
    pub fn error_at(&self, at: &str, expected: String, found: String) -> ParseError {
        self.error(self.offset(at), expected, found)
    }

    pub fn offset(&self, at: &str) -> usize {
        self.text.len().saturating_sub(at.len())
    }
}

/// Byte offsets of values in a text, in the order of a walk that visits the items of each
/// group in order and enters each group where it stands.
///
/// `arguments` holds one offset for every argument of a complex attribute and `simple`
/// one for the value of every simple attribute. Group arguments and `define` statements
/// are not counted.
#[derive(Clone, Debug, Default)]
pub(crate) struct Spans {
    pub arguments: Vec<usize>,
    pub simple: Vec<usize>,
}

impl Spans {
    pub fn clear(&mut self) {
        self.arguments.clear();
        self.simple.clear();
    }
}

/// Parses Liberty text as syntax only, without the checks of `read_file`.
pub fn parse_str(text: &str, origin: &str) -> Result<Group, ParseError> {
    parse(Source::whole(text, origin), None)
}

/// Parses like `parse_str` and also returns the byte offset of every argument of every
/// complex attribute, in file order.
///
/// A walk of the tree that visits items in order and enters each group where it stands
/// meets the same arguments in the same order, so the n-th argument it meets starts at
/// the n-th offset. `define` statements and group arguments are not counted.
pub fn parse_with_offsets(text: &str, origin: &str) -> Result<(Group, Vec<usize>), ParseError> {
    let mut spans = Spans::default();
    let library = parse(Source::whole(text, origin), Some(&mut spans))?;
    Ok((library, spans.arguments))
}

fn parse(source: Source, spans: Option<&mut Spans>) -> Result<Group, ParseError> {
    let mut reader = Reader::new(source, spans);
    let result = reader.library(source.text);
    reader.finish(result).map(|(_, library)| library)
}

/// Reads a Liberty file and checks it as `read_checked` does, naming the file by its
/// file name in errors.
pub fn read_file(path: &Path) -> Result<Group, ParseError> {
    read_checked(path).map(|(library, _)| library)
}

/// Reads a file into bytes, with the file name to use in errors.
pub(crate) fn read_bytes(path: &Path) -> Result<(String, Vec<u8>), ParseError> {
    let origin = origin_name(path);
    let bytes = fs::read(path).map_err(|error| unreadable(&origin, &error))?;
    Ok((origin, bytes))
}

/// Names a file in errors by its file name.
pub(crate) fn origin_name(path: &Path) -> String {
    path.file_name()
        .map(|name| name.to_string_lossy().into_owned())
        .unwrap_or_else(|| path.display().to_string())
}

pub(crate) fn unreadable(origin: &str, error: &std::io::Error) -> ParseError {
    ParseError {
        origin: origin.to_string(),
        line: 0,
        column: 0,
        expected: "a readable file".to_string(),
        found: error.to_string(),
    }
}

/// Parses the bytes of a Liberty file as syntax only, decoded as `decode` does.
pub fn parse_bytes(bytes: &[u8], origin: &str) -> Result<Group, ParseError> {
    parse_str(&decode(bytes), origin)
}

/// Decodes the bytes of a Liberty file as UTF-8, taking every byte that is not part of
/// valid UTF-8 as a Latin-1 character, as OpenSTA reads such files.
pub fn decode(bytes: &[u8]) -> Cow<'_, str> {
    match std::str::from_utf8(bytes) {
        Ok(text) => Cow::Borrowed(text),
        Err(_) => {
            let mut text = String::with_capacity(bytes.len() + bytes.len() / 16);
            decode_into(bytes, &mut text, true);
            Cow::Owned(text)
        }
    }
}

/// Appends decoded bytes to `text` and returns how many bytes at the end were kept back
/// because they may begin a UTF-8 sequence that the next bytes complete. At the end of
/// the file (`last`) nothing is kept back.
pub(crate) fn decode_into(bytes: &[u8], text: &mut String, last: bool) -> usize {
    let mut rest = bytes;
    loop {
        match std::str::from_utf8(rest) {
            Ok(valid) => {
                text.push_str(valid);
                return 0;
            }
            Err(error) => {
                let (valid, tail) = rest.split_at(error.valid_up_to());
                text.push_str(std::str::from_utf8(valid).unwrap_or_default());
                let bad = match error.error_len() {
                    Some(length) => length,
                    None if last => tail.len(),
                    None => return tail.len(),
                };
                text.extend(tail[..bad].iter().map(|&byte| char::from(byte)));
                rest = &tail[bad..];
            }
        }
    }
}

/// Splits a number list such as a `values` row or an `index_1` string into numbers, taking
/// entries between commas and spaces as OpenSTA does.
pub fn numbers(value: &Value) -> Result<Vec<f64>, String> {
    let text = value.text();
    let numbers: Vec<f64> = entries(text)
        .map(|entry| match entry.parse::<f64>() {
            Ok(number) if number.is_finite() => Ok(number),
            _ => Err(format!("\"{entry}\" is not a number in \"{text}\"")),
        })
        .collect::<Result<_, _>>()?;
    if numbers.is_empty() {
        return Err(format!("no number in \"{text}\""));
    }
    Ok(numbers)
}

// Describe errors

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

/// Bytes that a quoted string takes as they are: all but quotes, backslashes and control
/// characters other than tab.
const PLAIN: [bool; 256] = {
    let mut plain = [true; 256];
    let mut byte = 0;
    while byte < 0x20 {
        plain[byte] = byte == b'\t' as usize;
        byte += 1;
    }
    plain[b'"' as usize] = false;
    plain[b'\\' as usize] = false;
    plain[0x7f] = false;
    plain
};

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
        while bytes.get(index).is_some_and(|&byte| PLAIN[usize::from(byte)]) {
            index += 1;
        }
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
    let opens_comment =
        |&(at, _): &(usize, &str)| matches!(token.as_bytes().get(at + 1), Some(b'/' | b'*'));
    let end = token.match_indices('/').find(opens_comment).map_or(token.len(), |(at, _)| at);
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
        return Ok((semicolons(rest), ()));
    }

    let skipped = &input[..input.len() - rest.len()];
    if skipped.contains('\n') || rest.starts_with('}') {
        return Ok((rest, ()));
    }
    failure(rest, "`;`")
}

/// Skips the further semicolons that OpenSTA takes after any statement, as in `};`.
fn semicolons(input: &str) -> &str {
    let mut input = input;
    while let Ok((rest, _)) = blank(input) {
        match symbol(';')(rest) {
            Ok((rest, _)) => input = rest,
            Err(_) => break,
        }
    }
    input
}

// Read statements

/// What follows in the body of a library that is read a statement at a time.
pub(crate) enum Next {
    /// A statement, and the offset just past it.
    Statement(Item, usize),
    /// The stop offset was reached, here at the given offset.
    Stop(usize),
    /// The library group closed and only blanks follow to the end of the text.
    Closed,
}

pub(crate) struct Reader<'a, 'b> {
    source: Source<'a>,
    spans: Option<&'b mut Spans>,
    /// Returns the library group without reading its body, for streaming.
    shallow: bool,
}

impl<'a, 'b> Reader<'a, 'b> {
    pub fn new(source: Source<'a>, spans: Option<&'b mut Spans>) -> Self {
        Reader { source, spans, shallow: false }
    }

    /// Turns the outcome of a parse into a `ParseError` at its place in the file.
    fn finish<T>(&self, result: Res<'a, T>) -> Result<(&'a str, T), ParseError> {
        let text = self.source.text;
        match result {
            Ok(parsed) => Ok(parsed),
            Err(nom::Err::Error(fault)) | Err(nom::Err::Failure(fault)) => {
                Err(self.source.error_at(fault.at, fault.expected.into_owned(), describe(fault.at)))
            }
            Err(nom::Err::Incomplete(_)) => Err(self.source.error_at(
                &text[text.len()..],
                "more input".to_string(),
                "end of file".to_string(),
            )),
        }
    }

    fn library(&mut self, input: &'a str) -> Res<'a, Group> {
        let (start, _) = blank(input)?;
        if !matches!(word(start), Ok((_, "library"))) {
            return failure(start, "a `library` group");
        }

        let (rest, item) = self.statement(start, 0)?;
        let Item::Group(library) = item else {
            return failure(start, "a `library` group");
        };
        let (after, _) = self.end(rest)?;
        Ok((after, library))
    }

    /// Accepts only blanks after the library group.
    fn end(&self, rest: &'a str) -> Res<'a, ()> {
        let (after, _) = blank(rest)?;
        if !after.is_empty() {
            let (line, _) = self.source.locate(self.source.offset(rest));
            return failure(
                after,
                format!("end of file after the `library` group closed on line {line}"),
            );
        }
        Ok((after, ()))
    }

    /// Reads the library group up to its opening brace, and gives the group without items,
    /// the offset of its body and the line it opens on.
    pub fn head(&mut self) -> Result<(Group, usize, usize), ParseError> {
        self.shallow = true;
        let text = self.source.text;
        let result = blank(text).and_then(|(start, _)| {
            let opened = self.source.locate(self.source.offset(start)).0;
            self.library_head(start).map(|(rest, group)| (rest, (group, opened)))
        });
        let (rest, (group, opened)) = self.finish(result)?;
        Ok((group, self.source.offset(rest), opened))
    }

    fn library_head(&mut self, start: &'a str) -> Res<'a, Group> {
        if !matches!(word(start), Ok((_, "library"))) {
            return failure(start, "a `library` group");
        }
        match self.statement(start, 0)? {
            (rest, Item::Group(group)) => Ok((rest, group)),
            _ => failure(start, "a `library` group"),
        }
    }

    /// Reads the next statement of a library body from `from`, or stops at `stop`, the
    /// start of a statement. Without a stop the text runs to the end of the file, so the
    /// body must close there; `opened` is the line of the library group for that message.
    pub fn next(
        &mut self,
        from: usize,
        stop: Option<usize>,
        opened: usize,
    ) -> Result<Next, ParseError> {
        let input = &self.source.text[from..];
        let result = self.body_step(input, stop, opened);
        let (rest, next) = self.finish(result)?;
        Ok(match next {
            Next::Statement(item, _) => Next::Statement(item, self.source.offset(rest)),
            Next::Stop(_) => Next::Stop(self.source.offset(rest)),
            Next::Closed => Next::Closed,
        })
    }

    fn body_step(&mut self, input: &'a str, stop: Option<usize>, opened: usize) -> Res<'a, Next> {
        let (rest, _) = blank(input)?;
        if stop.is_some_and(|stop| self.source.offset(rest) >= stop) {
            return Ok((rest, Next::Stop(0)));
        }
        if let Ok((rest, _)) = symbol('}')(rest) {
            let (after, _) = self.end(semicolons(rest))?;
            return Ok((after, Next::Closed));
        }
        if rest.is_empty() {
            return failure(rest, format!("`}}` to close the `library` group from line {opened}"));
        }
        let (rest, item) = self.statement(rest, 1)?;
        Ok((rest, Next::Statement(item, 0)))
    }

    fn statement(&mut self, input: &'a str, depth: usize) -> Res<'a, Item> {
        let Ok((after_name, name)) = word(input) else {
            return failure(input, "an attribute or group name, or `}`");
        };
        let (rest, _) = blank(after_name)?;

        // Read a simple attribute
        if let Ok((rest, _)) = symbol(':')(rest) {
            let (rest, _) = blank(rest)?;
            let offset = self.source.offset(rest);
            let (rest, value) = match value(rest) {
                Ok(parsed) => parsed,
                Err(nom::Err::Error(_)) => return failure(rest, format!("a value for `{name}`")),
                Err(error) => return Err(error),
            };
            if let Some(spans) = self.spans.as_deref_mut() {
                spans.simple.push(offset);
            }
            let (rest, _) = terminator(rest)?;
            let name = name.to_string();
            return Ok((rest, Item::Simple { name, value }));
        }

        let Ok((rest, _)) = symbol('(')(rest) else {
            return failure(rest, format!("`:` or `(` after `{name}`"));
        };
        let counted = self.spans.as_ref().map(|spans| spans.arguments.len());
        let (rest, args) = self.arguments(rest)?;

        // Count only the arguments of complex attributes
        let (body, _) = blank(rest)?;
        if (body.starts_with('{') || name == "define")
            && let (Some(spans), Some(count)) = (self.spans.as_deref_mut(), counted)
        {
            spans.arguments.truncate(count);
        }

        // Read a group
        if let Ok((body, _)) = symbol('{')(body) {
            if self.shallow && depth == 0 {
                return Ok((body, Item::Group(Group::new(name, args))));
            }
            let (rest, items) = self.body(body, name, input, depth + 1)?;
            let group = Group { kind: name.to_string(), args, items };
            return Ok((semicolons(rest), Item::Group(group)));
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
    ///
    /// Arguments are separated by commas or, as OpenSTA also reads them, by blanks alone.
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
            if let Some(spans) = self.spans.as_deref_mut() {
                spans.arguments.push(self.source.offset(input));
            }

            let (rest, _) = blank(rest)?;
            if let Ok((rest, _)) = symbol(')')(rest) {
                return Ok((rest, args));
            }
            if let Ok((rest, _)) = symbol(',')(rest) {
                let (rest, _) = blank(rest)?;
                input = rest;
            } else if value(rest).is_ok() {
                input = rest;
            } else {
                return failure(rest, "`,` or `)`");
            }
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
                let (line, _) = self.source.locate(self.source.offset(opened));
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
        assert_eq!(numbers(&Value::quoted("1, , 2 3,")).unwrap(), vec![1.0, 2.0, 3.0]);
        assert!(numbers(&Value::quoted(" ,")).is_err());
        assert!(numbers(&Value::quoted("inf")).is_err());
    }
}
