// Streaming Liberty formatter

use std::fs::File;
use std::io::{self, BufWriter, Read, Write};
use std::path::Path;

use anyhow::Result;

use super::check::Checker;
use super::parse::{Next, ParseError, Reader, Source, Spans, decode_into, origin_name, unreadable};
use super::tree::Item;
use super::write;

/// Bytes read from the input at a time.
pub const CHUNK: usize = 1 << 16;

/// Text kept past the end of the statements being read, so that a message about them
/// quotes as much of the text as it would from the whole file.
const LOOKAHEAD: usize = 128;

/// What a formatted library held.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Counts {
    pub cells: usize,
    /// `values` and `index_*` lists read as numbers
    pub lists: usize,
}

/// Reads a Liberty file, checks it and writes it to `out` in the layout of `write_string`,
/// a top-level statement of the library at a time.
///
/// The output is exactly `write_string(&read_file(input)?)`, and a refused file gives the
/// same error as `read_file`. Only the statement being read is held, so memory follows the
/// largest cell rather than the file. Output may have been written when an error is
/// returned.
pub fn format(input: &Path, out: &mut dyn Write) -> Result<Counts> {
    let origin = origin_name(input);
    let file = File::open(input).map_err(|error| unreadable(&origin, &error))?;
    format_reader(file, &origin, out, CHUNK)
}

/// Formats Liberty text from any reader, reading `chunk` bytes at a time, and names it
/// `origin` in errors.
pub fn format_reader(
    input: impl Read,
    origin: &str,
    out: &mut dyn Write,
    chunk: usize,
) -> Result<Counts> {
    let mut text = Text::new(input, origin, chunk.max(1));
    let mut out = BufWriter::with_capacity(CHUNK, out);
    let mut counts = Counts::default();

    // Read and write the line that opens the library
    while !text.ended && !text.scanner.opened.is_some_and(|at| text.text.len() >= at + LOOKAHEAD) {
        text.fill()?;
    }
    let (library, body, opened) = Reader::new(text.source(), None).head()?;
    write::open(&mut out, &library, 0)?;
    text.drain(body);

    // Read, check and write one statement at a time
    let mut checker = Checker::default();
    let mut spans = Spans::default();
    'statements: loop {
        while !text.ended && text.complete().is_none() {
            text.fill()?;
        }
        let stop = if text.ended { None } else { text.complete() };
        let source = text.source();
        let mut from = 0;
        loop {
            match Reader::new(source, Some(&mut spans)).next(from, stop, opened)? {
                Next::Statement(mut item, end) => {
                    checker.check(&mut item, source, &spans)?;
                    spans.clear();
                    if matches!(&item, Item::Group(group) if group.kind == "cell") {
                        counts.cells += 1;
                    }
                    write::statement(&mut out, &item, 1)?;
                    from = end;
                }
                Next::Stop(at) => {
                    from = at;
                    break;
                }
                Next::Closed if text.ended => {
                    write::close(&mut out, 0).and_then(|_| out.flush())?;
                    counts.lists = checker.lists;
                    return Ok(counts);
                }

                // Read the rest of the file before judging what follows the library
                Next::Closed => {
                    text.drain(from);
                    while !text.ended {
                        text.fill()?;
                    }
                    continue 'statements;
                }
            }
        }
        text.drain(from);
    }
}

/// Decoded input text not yet parsed, and the file position of its first character.
struct Text<'a, R> {
    input: R,
    origin: &'a str,
    chunk: usize,
    /// Bytes read and not yet decoded, at most the start of one UTF-8 sequence
    raw: Vec<u8>,
    kept: usize,
    text: String,
    line: usize,
    column: usize,
    scanner: Scanner,
    ended: bool,
}

impl<'a, R: Read> Text<'a, R> {
    fn new(input: R, origin: &'a str, chunk: usize) -> Self {
        Text {
            input,
            origin,
            chunk,
            raw: Vec::new(),
            kept: 0,
            text: String::new(),
            line: 1,
            column: 1,
            scanner: Scanner::default(),
            ended: false,
        }
    }

    fn source(&self) -> Source<'_> {
        Source { text: &self.text, origin: self.origin, line: self.line, column: self.column }
    }

    /// Gives the offset of the last statement start with enough text past it.
    fn complete(&self) -> Option<usize> {
        let cuts = &self.scanner.cuts;
        let ready = cuts.partition_point(|&cut| cut + LOOKAHEAD <= self.text.len());
        cuts[..ready].last().copied()
    }

    /// Reads and decodes the next chunk of input.
    fn fill(&mut self) -> Result<(), ParseError> {
        let kept = self.kept;
        self.raw.resize(kept + self.chunk, 0);
        let read = loop {
            match self.input.read(&mut self.raw[kept..]) {
                Ok(read) => break read,
                Err(error) if error.kind() == io::ErrorKind::Interrupted => continue,
                Err(error) => return Err(unreadable(self.origin, &error)),
            }
        };
        self.ended = read == 0;

        let total = kept + read;
        let start = self.text.len();
        let back = decode_into(&self.raw[..total], &mut self.text, self.ended);
        self.raw.copy_within(total - back..total, 0);
        self.kept = back;
        self.scanner.scan(&self.text.as_bytes()[start..], start);
        Ok(())
    }

    /// Drops the text before `offset` and moves the file position past it.
    fn drain(&mut self, offset: usize) {
        let dropped = &self.text[..offset];
        match dropped.rfind('\n') {
            Some(last) => {
                self.line += dropped.bytes().filter(|&byte| byte == b'\n').count();
                self.column = dropped[last + 1..].chars().count() + 1;
            }
            None => self.column += dropped.chars().count(),
        }
        self.text.drain(..offset);
        self.scanner.shift(offset);
    }
}

/// Bytes that end or escape a string, or break its line.
const QUOTED_STOP: [bool; 256] = {
    let mut stop = [false; 256];
    stop[b'"' as usize] = true;
    stop[b'\\' as usize] = true;
    stop[b'\n' as usize] = true;
    stop[b'\r' as usize] = true;
    stop
};

/// Bytes that matter inside a group of the library body, where no statement of the
/// library can begin.
const DEEP_STOP: [bool; 256] = {
    let mut stop = [false; 256];
    stop[b'{' as usize] = true;
    stop[b'}' as usize] = true;
    stop[b'"' as usize] = true;
    stop[b'/' as usize] = true;
    stop
};

#[derive(Clone, Copy, Debug, Default, PartialEq)]
enum Lexical {
    #[default]
    Normal,
    /// After a `/` that may open a comment
    Slash,
    Quoted,
    /// After a backslash inside quotes
    Escape,
    /// After a backslash and a carriage return inside quotes
    EscapeReturn,
    Block,
    /// Inside a block comment, after a `*`
    BlockStar,
    Line,
}

/// Finds where the top-level statements of a library begin, a byte at a time, without
/// parsing them.
///
/// A statement of the library body begins at a name that follows a `;` or a `}` of the body,
/// outside strings and comments. The parser then reads every statement before such a place
/// with the same text in view as from the whole file.
#[derive(Debug, Default)]
struct Scanner {
    state: Lexical,
    depth: usize,
    /// The last byte of the library body that is not blank or inside a comment
    last: u8,
    /// Offset of the brace that opens the library
    opened: Option<usize>,
    closed: bool,
    /// Offsets of the statement starts found in the library body, in order
    cuts: Vec<usize>,
}

impl Scanner {
    fn scan(&mut self, bytes: &[u8], base: usize) {
        let mut index = 0;
        while index < bytes.len() {
            // Skip the body of a string or comment in one search
            let skip = match self.state {
                Lexical::Quoted => {
                    bytes[index..].iter().position(|&byte| QUOTED_STOP[usize::from(byte)])
                }
                Lexical::Normal if self.depth > 1 => {
                    bytes[index..].iter().position(|&byte| DEEP_STOP[usize::from(byte)])
                }
                Lexical::Block => bytes[index..].iter().position(|&byte| byte == b'*'),
                Lexical::Line => bytes[index..].iter().position(|&byte| byte == b'\n'),
                _ => Some(0),
            };
            let Some(skip) = skip else { return };
            index += skip;

            let byte = bytes[index];
            self.state = match self.state {
                Lexical::Normal => self.normal(byte, base + index),
                Lexical::Slash => match byte {
                    b'*' => Lexical::Block,
                    b'/' => Lexical::Line,
                    _ => {
                        self.significant(b'/');
                        self.normal(byte, base + index)
                    }
                },
                Lexical::Quoted => match byte {
                    b'"' | b'\n' | b'\r' => Lexical::Normal,
                    b'\\' => Lexical::Escape,
                    _ => Lexical::Quoted,
                },
                Lexical::Escape if byte == b'\r' => Lexical::EscapeReturn,
                Lexical::Escape => Lexical::Quoted,
                Lexical::EscapeReturn => match byte {
                    b'"' | b'\r' => Lexical::Normal,
                    b'\\' => Lexical::Escape,
                    _ => Lexical::Quoted,
                },
                Lexical::Block => Lexical::BlockStar,
                Lexical::BlockStar => match byte {
                    b'/' => Lexical::Normal,
                    b'*' => Lexical::BlockStar,
                    _ => Lexical::Block,
                },
                Lexical::Line => Lexical::Normal,
            };
            index += 1;
        }
    }

    fn normal(&mut self, byte: u8, at: usize) -> Lexical {
        match byte {
            b' ' | b'\t' | b'\r' | b'\n' | b'\\' => {}
            b'/' => return Lexical::Slash,
            b'"' => {
                self.significant(byte);
                return Lexical::Quoted;
            }
            b'{' => {
                self.depth += 1;
                if self.depth == 1 && self.opened.is_none() {
                    self.opened = Some(at);
                    self.last = b';';
                }
            }
            b'}' if self.depth > 0 => {
                self.depth -= 1;
                match self.depth {
                    1 => self.last = b'}',
                    0 => self.closed = true,
                    _ => {}
                }
            }
            _ => {
                let name = byte.is_ascii_alphabetic() || byte == b'_';
                if name && self.depth == 1 && !self.closed && matches!(self.last, b';' | b'}') {
                    self.cuts.push(at);
                }
                self.significant(byte);
            }
        }
        Lexical::Normal
    }

    fn significant(&mut self, byte: u8) {
        if self.depth == 1 {
            self.last = byte;
        }
    }

    /// Moves offsets back after the text before `offset` was dropped.
    fn shift(&mut self, offset: usize) {
        let passed = self.cuts.partition_point(|&cut| cut <= offset);
        self.cuts.drain(..passed);
        for cut in &mut self.cuts {
            *cut -= offset;
        }
        self.opened = self.opened.map(|at| at.saturating_sub(offset));
    }
}
