// Liberty checks, lenient forms and the streaming formatter

use std::fs;
use std::io::Cursor;
use std::path::{Path, PathBuf};
use std::process::Command;

use udlex::liberty::check::entries;
use udlex::liberty::stream::{CHUNK, Counts, format, format_reader};
use udlex::liberty::{
    Group, Item, ParseError, Value, decode, parse_checked, parse_str, read_file, write_string,
};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
}

/// Streams bytes through the formatter, `chunk` bytes at a time.
fn stream(bytes: &[u8], origin: &str, chunk: usize) -> Result<(String, Counts), ParseError> {
    let mut out = Vec::new();
    match format_reader(Cursor::new(bytes), origin, &mut out, chunk) {
        Ok(counts) => Ok((String::from_utf8(out).expect("the output is UTF-8"), counts)),
        Err(error) => Err(error.downcast::<ParseError>().expect("a read error")),
    }
}

/// Reads a garbled case, checks that the streaming formatter refuses it alike, and gives
/// the error.
fn refused(name: &str) -> ParseError {
    let path = case(&format!("garbled/{name}"));
    let error = read_file(&path).expect_err("garbled file was accepted");
    println!("{error}");
    let bytes = fs::read(&path).unwrap();
    for chunk in [1, 7, CHUNK] {
        assert_eq!(stream(&bytes, name, chunk).unwrap_err(), error, "{name} in chunks of {chunk}");
    }
    error
}

/// Builds a library around a template and the groups of one cell.
fn library(templates: &str, cell: &str) -> String {
    format!(
        "library (demo) {{\n  time_unit : \"1ns\";\n{templates}  cell (inv_demo) {{\n{cell}  }}\n}}\n"
    )
}

fn check(text: &str) -> Result<Group, ParseError> {
    parse_checked(text, "inline.lib").map(|(library, _)| library)
}

fn check_error(text: &str) -> ParseError {
    let error = check(text).expect_err("the check accepted");
    println!("{error}");
    error
}

const TEMPLATE_2X3: &str = "  lu_table_template (t2x3) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"0.01, 0.5\");\n    index_2 (\"0.001, 0.01, 0.1\");\n  }\n";

fn table(body: &str) -> String {
    library(TEMPLATE_2X3, &format!("    cell_rise (t2x3) {{\n{body}    }}\n"))
}

#[test]
fn number_attribute_that_is_not_a_number() {
    let error = refused("number_attribute.lib");
    assert_eq!((error.line, error.column), (17, 26));
    assert_eq!(error.expected, "a number for `rise_capacitance`");
    assert_eq!(error.found, "`0`0025286`");
    let text = fs::read_to_string(case("garbled/number_attribute.lib")).unwrap();
    parse_str(&text, "number_attribute.lib").expect("the syntax holds");

    // Accept numbers in every form OpenSTA reads, and text where Liberty allows it
    let accepted = [
        "    area : 1.5e-3;\n",
        "    area : \"2.5\";\n",
        "    area : -.5;\n",
        "    cell_footprint : inv;\n",
        "    input_voltage (cmos) {\n      vih : VDD*0.7;\n    }\n",
        "    pin (A) {\n      max_transition : \" 1 \";\n    }\n",
    ];
    for cell in accepted {
        check(&library("", cell)).unwrap_or_else(|error| panic!("{error}"));
    }
    check(&library("  revision : 1.0.0;\n", "")).unwrap();

    // Refuse words, expressions and numbers with a tail
    for (value, found) in [("five", "`five`"), ("2*2.5", "`2*2.5`"), ("\"1.5um\"", "`\"1.5um\"`")] {
        let error = check_error(&library("", &format!("    area : {value};\n")));
        assert_eq!((error.line, error.column, error.found.as_str()), (4, 12, found));
    }
    let error = check_error(&library("  nom_temperature : inf;\n", ""));
    assert_eq!((error.line, error.expected.as_str()), (3, "a number for `nom_temperature`"));
}

#[test]
fn defined_number_attribute() {
    let error = refused("defined_number.lib");
    assert_eq!((error.line, error.column), (8, 16));
    assert_eq!(error.expected, "a number for `corner_tag`");
    assert_eq!(error.found, "`three`");

    // Apply a define to its own group only, and let a define of text override Liberty
    let defines = "  define (drive, cell, float);\n  define (area, cell, string);\n";
    let text = library(defines, "    drive : 2;\n    area : big;\n    pin (A) { drive : weak; }\n");
    check(&text).unwrap_or_else(|error| panic!("{error}"));
    let error = check_error(&library(defines, "    drive : strong;\n"));
    assert_eq!((error.line, error.column, error.found.as_str()), (6, 13, "`strong`"));
}

#[test]
fn index_must_increase() {
    let error = refused("index_not_increasing.lib");
    assert_eq!((error.line, error.column), (11, 50));
    assert_eq!(error.expected, "`index_2` entries that increase");
    assert_eq!(error.found, "`0.016` after `0.016`");

    // Accept the smallest step and a single entry
    let text =
        table("      index_1 (\"0.01, 0.010001\");\n      values (\"1, 2, 3\", \"4, 5, 6\");\n");
    check(&text).unwrap_or_else(|error| panic!("{error}"));
    let single = "      index_1 (\"0.5\");\n      values (\"1, 2, 3\");\n";
    check(&table(single)).unwrap_or_else(|error| panic!("{error}"));

    // Refuse a step back in a table and in a template that no table uses
    let error = check_error(&table(
        "      index_2 (\"0.1, 0.3, 0.2\");\n      values (\"1, 2, 3\", \"4, 5, 6\");\n",
    ));
    assert_eq!((error.line, error.column, error.found.as_str()), (11, 27, "`0.2` after `0.3`"));
    let template = TEMPLATE_2X3.replace("0.001, 0.01, 0.1", "0.001 0.01 0.01");
    let error = check_error(&library(&template, ""));
    assert_eq!((error.line, error.column, error.found.as_str()), (7, 26, "`0.01` after `0.01`"));
}

#[test]
fn row_entries_match_the_last_index() {
    let error = refused("row_long.lib");
    assert_eq!((error.line, error.column), (27, 13));
    assert_eq!(error.expected, "7 entries in this row of `values`, one for each `index_2` entry");
    assert_eq!(error.found, "8 entries");
    let error = refused("row_short.lib");
    assert_eq!((error.line, error.column, error.found.as_str()), (27, 13, "6 entries"));

    // Accept the row with exactly one entry for each index point
    let text = fs::read_to_string(case("garbled/row_long.lib")).unwrap();
    let text = text.replace(", 0.545\"", "\"");
    check(&text).unwrap_or_else(|error| panic!("{error}"));

    // Refuse a table whose template is not defined, with or without indices of its own
    for body in ["      values (\"1, 2\", \"4, 5\");\n", "      index_1 (\"0.1, 0.2\");\n      index_2 (\"0.1, 0.2\");\n      values (\"1, 2\", \"4, 5\");\n"] {
        let error = check_error(&library("", &format!("    cell_rise (t_none) {{\n{body}    }}\n")));
        assert_eq!((error.expected.as_str(), error.found.as_str()), ("a template `t_none` defined before this `cell_rise` table", "none"));
    }

    // Take the axis from the table's own index before its template's
    let own = "      index_2 (\"0.1, 0.2\");\n      values (\"1, 2\", \"4, 5\");\n";
    check(&table(own)).unwrap_or_else(|error| panic!("{error}"));
    let error = check_error(&table(
        "      index_2 (\"0.1, 0.2\");\n      values (\"1, 2\", \"4, 5, 6\");\n",
    ));
    assert_eq!((error.line, error.column, error.found.as_str()), (12, 23, "3 entries"));
}

#[test]
fn rows_match_the_first_index() {
    check(&table("      values (\"1, 2, 3\", \"4, 5, 6\");\n")).unwrap();
    for rows in ["\"1, 2, 3\"", "\"1, 2, 3\", \"4, 5, 6\", \"7, 8, 9\""] {
        let error = check_error(&table(&format!("      values ({rows});\n")));
        assert_eq!((error.line, error.column), (11, 15));
        assert_eq!(error.expected, "2 rows in `values`, one for each `index_1` entry");
    }

    // Read a table of one axis as one row, and a scalar table as one entry
    let one_axis = "  lu_table_template (t3) {\n    variable_1 : input_net_transition;\n    index_1 (\"1, 2, 3\");\n  }\n";
    check(&library(one_axis, "    cell_rise (t3) { values (\"1, 2, 3\"); }\n")).unwrap();
    let error =
        check_error(&library(one_axis, "    cell_rise (t3) { values (\"1\", \"2\", \"3\"); }\n"));
    assert_eq!(
        (error.expected.as_str(), error.found.as_str()),
        ("1 row in `values`, for a table of one axis", "3 rows")
    );
    check(&library("", "    cell_rise (scalar) { values (\"0.5\"); }\n")).unwrap();
    let error = check_error(&library("", "    cell_rise (scalar) { values (\"0.5, 0.6\"); }\n"));
    assert_eq!(error.found, "2 entries");

    // Read a current vector of three axes as one row of times
    let ccs = "  output_current_template (ccs) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    variable_3 : time;\n  }\n";
    let vector = |times: &str, currents: &str| {
        let body = format!(
            "      vector (ccs) {{\n        reference_time : 0.1;\n        index_1 (\"0.1\");\n        index_2 (\"0.01\");\n        index_3 (\"{times}\");\n        values (\"{currents}\");\n      }}\n"
        );
        library(ccs, &format!("    output_current_rise () {{\n{body}    }}\n"))
    };
    check(&vector("0.1, 0.2, 0.3", "1, 2, 3")).unwrap();
    let error = check_error(&vector("0.1, 0.2, 0.3", "1, 2"));
    assert_eq!(error.expected, "3 entries in this row of `values`, one for each `index_3` entry");

    // Take power tables from the power template of the same name, as OpenSTA does
    let power = format!(
        "{TEMPLATE_2X3}  power_lut_template (t2x3) {{\n    variable_1 : input_transition_time;\n    index_1 (\"0.01, 0.5, 0.9\");\n  }}\n"
    );
    let internal = |values: &str| {
        format!(
            "    pin (Y) {{\n      internal_power () {{\n        rise_power (t2x3) {{ values ({values}); }}\n      }}\n    }}\n"
        )
    };
    check(&library(&power, &internal("\"1, 2, 3\""))).unwrap_or_else(|error| panic!("{error}"));
    check_error(&library(&power, &internal("\"1, 2, 3\", \"4, 5, 6\"")));

    // Refuse an axis that neither the table nor its template gives
    let bare = "  lu_table_template (bare) {\n    variable_1 : input_net_transition;\n  }\n";
    let error = check_error(&library(bare, "    cell_rise (bare) { values (\"1, 2\"); }\n"));
    assert_eq!(error.expected, "`index_1` in this table or in its template `bare`");
}

/// Checks a tree whose number lists must all be written as "a, b, c".
fn canonical_lists(group: &Group) -> usize {
    let mut lists = 0;
    for item in &group.items {
        match item {
            Item::Complex { name, args } if name == "values" || name.starts_with("index_") => {
                for arg in args {
                    let joined = entries(arg.text()).collect::<Vec<_>>().join(", ");
                    assert_eq!(arg.text(), joined, "{name} of {} {:?}", group.kind, group.name());
                    lists += 1;
                }
            }
            Item::Group(inner) => lists += canonical_lists(inner),
            _ => {}
        }
    }
    lists
}

const LENIENT: [&str; 4] =
    ["semicolons.lib", "trailing_comma.lib", "space_separated.lib", "latin1.lib"];

#[test]
fn lenient_forms_are_written_canonical() {
    for name in LENIENT {
        let library = read_file(&case(name)).unwrap_or_else(|error| panic!("{error}"));
        let written = write_string(&library);
        assert!(!written.contains(";;") && !written.contains("};"), "{name}:\n{written}");
        let lists = canonical_lists(&library);
        assert_eq!(parse_checked(&written, name).unwrap(), (library, lists), "{name}");
        println!("{name}: {lists} number lists written as \"a, b, c\"");
    }

    // Keep the Latin-1 text of strings as UTF-8
    let bytes = fs::read(case("latin1.lib")).unwrap();
    assert!(std::str::from_utf8(&bytes).is_err(), "latin1.lib must not be UTF-8");
    let library = read_file(&case("latin1.lib")).unwrap();
    assert_eq!(library.get("comment"), Some(&Value::quoted("Stra\u{df}e \u{e0} 25 \u{b0}C")));
    assert_eq!(decode(b"caf\xe9 \xe2\x82\xac\xe2\x82"), "caf\u{e9} \u{20ac}\u{e2}\u{82}");

    // Read lists apart by spaces or with a trailing comma, and arguments without commas
    let library = read_file(&case("space_separated.lib")).unwrap();
    assert_eq!(
        library.get_complex("capacitive_load_unit").unwrap(),
        [Value::bare("1"), Value::bare("pf")]
    );
    let timing = library.group("cell", "inv_demo").unwrap().group("pin", "Y").unwrap();
    let timing = timing.groups_of("timing").next().unwrap();
    let rows = timing.groups_of("rise_transition").next().unwrap().get_complex("values").unwrap();
    assert_eq!(
        rows,
        [Value::quoted("0.0154, 0.0731, 0.6217"), Value::quoted("0.1102, 0.1309, 0.6498")]
    );

    // Refuse what OpenSTA refuses or warns on
    let comma = table("      values (\"1, 2, 3\", \"4, 5, 6\", );\n");
    let error = parse_str(&comma, "comma.lib").unwrap_err();
    assert_eq!((error.line, error.column, error.expected.as_str()), (11, 37, "a value or `)`"));
    let error = check_error(&table("      values (\"1\t2\t3\", \"4, 5, 6\");\n"));
    assert_eq!((error.line, error.column, error.found.as_str()), (11, 16, "`1\t2\t3`"));
}

/// Runs the OpenSTA listing and rewrite of `tcl/liberty_compare.tcl` on one library.
fn opensta(library: &Path, folder: &Path, side: &str) -> (String, String) {
    let listing = folder.join(format!("{side}.list"));
    let written = folder.join(format!("{side}.sta.lib"));
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tcl/liberty_compare.tcl");
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .env("LIB", library)
        .env("LISTING", &listing)
        .env("WRITTEN", &written)
        .output()
        .expect("sta (OpenSTA) must be on PATH");
    let log = String::from_utf8_lossy(&output.stdout).into_owned();
    assert!(output.status.success() && !log.contains("Error"), "{}:\n{log}", library.display());
    assert!(!log.contains("Warning"), "{}:\n{log}", library.display());
    let listing =
        fs::read_to_string(listing).unwrap().replace(&library.display().to_string(), "LIB");
    (listing, fs::read_to_string(written).unwrap())
}

#[test]
fn lenient_forms_read_alike_in_opensta() {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("lenient");
    for name in LENIENT {
        let folder = root.join(name.trim_end_matches(".lib"));
        fs::create_dir_all(&folder).unwrap();
        let copy = folder.join("copy.lib");
        let mut out = fs::File::create(&copy).unwrap();
        format(&case(name), &mut out).unwrap_or_else(|error| panic!("{error:#}"));

        let original = opensta(&case(name), &folder, "original");
        let written = opensta(&copy, &folder, "copy");
        assert_eq!(original.0, written.0, "{name}: report_lib_cell listings differ");
        assert_eq!(original.1, written.1, "{name}: libraries written by OpenSTA differ");
        println!("{name}: OpenSTA lists and writes the copy as the original");
    }
}

/// Lists the Liberty files of a folder and the folders below it.
fn liberty_files(folder: &Path, files: &mut Vec<PathBuf>) {
    let mut entries: Vec<PathBuf> =
        fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().path()).collect();
    entries.sort();
    for path in entries {
        if path.is_dir() {
            liberty_files(&path, files);
        } else if path.extension().is_some_and(|extension| extension == "lib") {
            files.push(path);
        }
    }
}

#[test]
fn stream_matches_the_tree_writer_on_every_case() {
    let mut files = Vec::new();
    liberty_files(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty"), &mut files);
    assert!(files.len() > 20, "only {} case files", files.len());

    let (mut written, mut refused) = (0, 0);
    for path in &files {
        let name = path.file_name().unwrap().to_string_lossy();
        let bytes = fs::read(path).unwrap();
        let expected = read_file(path).map(|library| write_string(&library));
        for chunk in [1, 2, 3, 5, 8, 13, 64, 127, 128, 129, 1000, CHUNK] {
            let streamed = stream(&bytes, &name, chunk).map(|(text, _)| text);
            assert!(streamed == expected, "{name} in chunks of {chunk}: {streamed:?}");
        }
        match expected {
            Ok(_) => written += 1,
            Err(_) => refused += 1,
        }
    }
    println!(
        "{written} case files streamed as the tree writer writes them, {refused} refused alike"
    );
}

#[test]
fn stream_crosses_every_boundary() {
    // Cut the file at every byte, inside comments, strings, UTF-8 sequences and statements
    let bytes = fs::read(case("boundaries.lib")).unwrap();
    let library = read_file(&case("boundaries.lib")).unwrap_or_else(|error| panic!("{error}"));
    let expected = write_string(&library);
    for chunk in 1..=bytes.len() + 1 {
        let (text, counts) = stream(&bytes, "boundaries.lib", chunk).unwrap();
        assert!(text == expected, "chunks of {chunk}:\n{text}");
        assert_eq!(counts, Counts { cells: 6, lists: 2 });
    }
    println!("boundaries.lib: {} chunk sizes streamed alike", bytes.len() + 1);

    // Keep a simple attribute open until its semicolon on the next line
    let cell = library.group("cell", "a").unwrap();
    assert_eq!(cell.items, [Item::Simple { name: "area".into(), value: Value::bare("1.5") }]);

    // Report errors at their place in the file however it was cut
    let text = String::from_utf8(bytes).unwrap();
    let garbled = text.replace("area : 4.25", "area : 4.2.5").into_bytes();
    for chunk in 1..=200 {
        let error = stream(&garbled, "garbled.lib", chunk).unwrap_err();
        assert_eq!((error.line, error.column, error.found.as_str()), (21, 12, "`4.2.5`"));
    }
    let long = text.replace("  cell (a)", "  area : 1 2;maximum_transition_note : 3;\n  cell (a)");
    for chunk in 1..=200 {
        let error = stream(long.as_bytes(), "garbled.lib", chunk).unwrap_err();
        assert_eq!((error.line, error.column), (13, 12));
        assert_eq!(error.found, "`2;maximum_transition_not`");
    }
    let cut = &text.as_bytes()[..text.rfind("cell (d)").unwrap() + 3];
    let error = read_file_text(cut);
    for chunk in [1, 2, 100] {
        assert_eq!(stream(cut, "cut.lib", chunk).unwrap_err(), error);
    }
    println!("{error}");
}

fn read_file_text(bytes: &[u8]) -> ParseError {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("cut.lib");
    fs::write(&path, bytes).unwrap();
    read_file(&path).expect_err("a cut file was accepted")
}

/// Serves a library of `cells` cells and then fails, as a broken input would.
struct Failing {
    text: Vec<u8>,
    at: usize,
}

impl std::io::Read for Failing {
    fn read(&mut self, buffer: &mut [u8]) -> std::io::Result<usize> {
        if self.at == self.text.len() {
            return Err(std::io::Error::other("the input broke off"));
        }
        let count = buffer.len().min(self.text.len() - self.at);
        buffer[..count].copy_from_slice(&self.text[self.at..self.at + count]);
        self.at += count;
        Ok(count)
    }
}

#[test]
fn stream_writes_before_the_input_ends() {
    let mut text = String::from("library (many) {\n  time_unit : \"1ns\";\n");
    for cell in 0..2000 {
        text.push_str(&format!("  cell (c{cell}) {{\n    area : {cell};\n  }}\n"));
    }
    let size = text.len();
    let mut out = Vec::new();
    let failing = Failing { text: text.into_bytes(), at: 0 };
    let error = format_reader(failing, "many.lib", &mut out, 4096).unwrap_err();
    let error = error.downcast::<ParseError>().unwrap();
    assert_eq!((error.line, error.found.as_str()), (0, "the input broke off"));

    // Find the cells of all but the last chunk in the output
    let out = String::from_utf8(out).unwrap();
    assert!(
        out.starts_with("library (many) {\n  time_unit : \"1ns\";\n  cell (c0) {\n"),
        "{:?}",
        &out[..out.len().min(200)]
    );
    assert!(
        out.contains("  cell (c1990) {\n    area : 1990;\n  }\n"),
        "{}",
        &out[out.len() - 200..]
    );
    println!("{} of {size} bytes written when the input broke off", out.len());
}

#[test]
fn stream_refuses_a_missing_file() {
    let error = format(&case("no_such_file.lib"), &mut Vec::new()).unwrap_err();
    let error = error.downcast::<ParseError>().unwrap();
    assert_eq!((error.origin.as_str(), error.line), ("no_such_file.lib", 0));
    assert_eq!(error.expected, "a readable file");
}
