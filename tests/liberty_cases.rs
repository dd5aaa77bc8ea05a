// Small Liberty cases

use std::path::{Path, PathBuf};

use udlex::liberty::{
    Group, Item, ParseError, Value, decode, numbers, parse_bytes, parse_checked, parse_str,
    parse_with_offsets, read_checked, read_file, write_string,
};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
}

fn round_trip(name: &str) -> Group {
    let library = read_file(&case(name)).unwrap_or_else(|error| panic!("{error}"));
    let written = write_string(&library);
    let reread = parse_str(&written, name).unwrap_or_else(|error| panic!("{error}\n{written}"));
    assert_eq!(library, reread, "{name}: tree changed in the round trip");
    assert_eq!(written, write_string(&reread), "{name}: second write differs");
    println!("{name}: {} statements, round trip equal", library.items.len());
    library
}

fn garbled(name: &str) -> ParseError {
    let path = case(&format!("garbled/{name}"));
    let error = read_file(&path).expect_err("garbled file was accepted");
    let message = error.to_string();
    println!("{message}");
    assert!(message.starts_with(&format!("{name}:{}:", error.line)), "{message}");
    assert_eq!(read_checked(&path).map(|_| ()), Err(error.clone()), "checked read differs");
    error
}

#[test]
fn pg_pin() {
    let library = round_trip("pg_pin.lib");
    let maps: Vec<&Item> = library
        .items
        .iter()
        .filter(|item| matches!(item, Item::Complex { name, .. } if name == "voltage_map"))
        .collect();
    assert_eq!(maps.len(), 2);
    assert_eq!(
        maps[0],
        &Item::Complex {
            name: "voltage_map".into(),
            args: vec![Value::bare("VDD"), Value::bare("1.2")]
        }
    );

    let cell = library.group("cell", "inv_demo").unwrap();
    assert_eq!(cell.groups_of("pg_pin").count(), 2);
    let leakage = cell.groups_of("leakage_power").next().unwrap();
    assert_eq!(leakage.get("related_pg_pin"), Some(&Value::bare("VDD")));
    let power = cell.group("pin", "Y").unwrap().groups_of("internal_power").next().unwrap();
    assert_eq!(power.get("related_pg_pin"), Some(&Value::bare("VDD")));
}

#[test]
fn bus() {
    let library = round_trip("bus.lib");
    let bus_type = library.group("type", "bus4").unwrap();
    assert_eq!(bus_type.get("bit_width"), Some(&Value::bare("4")));

    let bus = library.group("cell", "latch4_demo").unwrap().group("bus", "D").unwrap();
    assert_eq!(bus.get("bus_type"), Some(&Value::bare("bus4")));
    assert!(bus.group("pin", "D[0]").is_some());
    assert!(bus.group("pin", "D[3:1]").is_some());
}

#[test]
fn define() {
    let library = round_trip("define.lib");
    let defines: Vec<&Vec<Value>> = library
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Define { args } => Some(args),
            _ => None,
        })
        .collect();
    assert_eq!(
        defines,
        [
            &vec![Value::quoted("drive_class"), Value::quoted("cell"), Value::quoted("string")],
            &vec![Value::bare("corner_tag"), Value::bare("library"), Value::bare("integer")],
        ]
    );
    assert_eq!(library.get_complex("define_group").map(|args| args.len()), Some(2));

    let cell = library.group("cell", "buf_demo").unwrap();
    assert_eq!(cell.get("drive_class"), Some(&Value::quoted("strong")));
    assert!(cell.group("udlex_note", "first").is_some());
}

#[test]
fn three_state() {
    let library = round_trip("three_state.lib");
    let pin = library.group("cell", "ebuf_demo").unwrap().group("pin", "Z").unwrap();
    assert_eq!(pin.get("three_state"), Some(&Value::quoted("TE_B")));
    let kinds: Vec<&str> =
        pin.groups_of("timing").filter_map(|arc| arc.get("timing_type")).map(Value::text).collect();
    assert_eq!(kinds, ["three_state_enable", "three_state_disable"]);
}

#[test]
fn escaped_row() {
    let library = round_trip("escaped_row.lib");
    let table = library.group("cell", "inv_demo").unwrap().group("pin", "Y").unwrap();
    let table = table.groups_of("timing").next().unwrap().groups_of("cell_rise").next().unwrap();
    let rows = table.get_complex("values").unwrap();
    assert_eq!(rows.len(), 2);
    assert_eq!(numbers(&rows[0]).unwrap(), [0.011, 0.022, 0.033]);
    assert_eq!(numbers(&rows[1]).unwrap(), [0.044, 0.055, 0.066]);
}

#[test]
fn loose_syntax() {
    let library = round_trip("loose.lib");
    assert_eq!(library.get("time_unit"), Some(&Value::quoted("1ns")));
    assert_eq!(
        library.get_complex("capacitive_load_unit"),
        Some(&[Value::bare("1"), Value::bare("pf")][..])
    );
    assert_eq!(
        library.get("comment"),
        Some(&Value::quoted("a // b and /* c */ stay in the string"))
    );
    assert_eq!(library.group("cell", "x").unwrap().get("area"), Some(&Value::bare("1")));
}

#[test]
fn unclosed_group() {
    let error = garbled("unclosed_group.lib");
    assert_eq!((error.line, error.column), (9, 1));
    assert!(error.expected.contains("`library` group from line 1"), "{error}");
}

#[test]
fn unterminated_string() {
    let error = garbled("unterminated_string.lib");
    assert_eq!((error.line, error.column), (5, 18));
    assert!(error.expected.contains("closing `\"`"), "{error}");
}

#[test]
fn stray_brace() {
    let error = garbled("stray_brace.lib");
    assert_eq!((error.line, error.column), (7, 3));
    assert!(error.expected.contains("closed on line 6"), "{error}");

    let error = parse_str("library (x) {\n}\n}\n", "inline.lib").unwrap_err();
    assert_eq!((error.line, error.column, error.found.as_str()), (3, 1, "`}`"));
}

#[test]
fn truncated() {
    let error = garbled("truncated.lib");
    assert_eq!(error.line, 9);
}

#[test]
fn empty() {
    let error = garbled("empty.lib");
    assert_eq!((error.line, error.column), (1, 1));
    assert_eq!(error.found, "end of file");

    let error = parse_str("  /* nothing */\n", "blank.lib").unwrap_err();
    assert_eq!((error.line, error.column), (2, 1));
}

#[test]
fn non_text_bytes() {
    // Read a byte that is not UTF-8 as Latin-1
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("non_text.lib");
    std::fs::write(&path, b"library (x) {\n  comment : \"caf\xff\";\n}\n").unwrap();
    let library = read_file(&path).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(library.get("comment"), Some(&Value::quoted("caf\u{ff}")));
    assert!(write_string(&library).contains("comment : \"caf\u{ff}\";"));

    // Parse control characters
    let error = parse_str("library (x) {\n  area : 1;\n  \0\n}\n", "nul.lib").unwrap_err();
    println!("{error}");
    assert_eq!((error.line, error.column), (3, 3));
    let error = parse_str("library (x) {\n  comment : \"a\0b\";\n}\n", "nul.lib").unwrap_err();
    println!("{error}");
    assert_eq!((error.line, error.column), (2, 15));
}

#[test]
fn bad_number_in_a_row() {
    // Take the row as text, then refuse it where tables are read as numbers
    let path = case("garbled/bad_number.lib");
    let text = std::fs::read_to_string(&path).unwrap();
    let library = parse_str(&text, "bad_number.lib").unwrap_or_else(|error| panic!("{error}"));
    println!("bad_number.lib: {} statements read as text", library.items.len());

    let error = garbled("bad_number.lib");
    let message = error.to_string();
    assert_eq!((error.line, error.column), (14, 21));
    assert_eq!(error.found, "`1.2.3`");
    assert!(
        message.starts_with("bad_number.lib:14:21: expected a number in `values`"),
        "{message}"
    );
}

#[test]
fn cases_read_as_numbers() {
    for name in ["pg_pin.lib", "bus.lib", "define.lib", "three_state.lib", "escaped_row.lib"] {
        let (library, lists) = read_checked(&case(name)).unwrap_or_else(|error| panic!("{error}"));
        let written = write_string(&library);
        assert_eq!((library, lists), parse_checked(&written, name).unwrap(), "{name}");
        println!("{name}: {lists} table lists read as numbers");
    }
    let (_, lists) = read_checked(&case("escaped_row.lib")).unwrap();
    assert_eq!(lists, 4);
}

#[test]
fn missing_file() {
    let error = read_file(&case("no_such_file.lib")).unwrap_err();
    println!("{error}");
    assert_eq!(error.origin, "no_such_file.lib");
    assert_eq!(error.line, 0);
}

#[test]
fn every_prefix_is_refused() {
    let text = std::fs::read_to_string(case("escaped_row.lib")).unwrap();
    let end = text.rfind('}').unwrap();
    let mut refused = 0;
    for (index, _) in text.char_indices().take_while(|(index, _)| *index <= end) {
        let error = parse_str(&text[..index], "prefix.lib").expect_err("a cut file was accepted");
        assert!(error.line >= 1);
        refused += 1;
    }
    println!("escaped_row.lib: {refused} prefixes refused");
}

#[test]
fn byte_edits_never_panic() {
    let original = std::fs::read(case("pg_pin.lib")).unwrap();
    let symbols = b"{}();:,\"\\\n/* x0.-";

    // Draw every edit from a fixed seed, so a failure repeats
    let mut state: u64 = 0x2545_f491_4f6c_dd1d;
    let mut next = || {
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        state
    };

    // Replace, insert or delete one byte, half of them with Liberty punctuation
    let (mut accepted, mut refused, mut not_text, mut not_checked) = (0, 0, 0, 0);
    for edit in 0..2000 {
        let mut bytes = original.clone();
        let at = (next() % bytes.len() as u64) as usize;
        let byte = if next() % 2 == 0 {
            symbols[(next() % symbols.len() as u64) as usize]
        } else {
            (next() % 256) as u8
        };
        match next() % 3 {
            0 => bytes[at] = byte,
            1 => bytes.insert(at, byte),
            _ => {
                bytes.remove(at);
            }
        }

        let result = std::panic::catch_unwind(|| parse_bytes(&bytes, "edited.lib"));
        let Ok(result) = result else {
            panic!("edit {edit} at byte {at} panicked:\n{}", String::from_utf8_lossy(&bytes));
        };
        if std::str::from_utf8(&bytes).is_err() {
            not_text += 1;
        }
        match result {
            Ok(library) => {
                let written = write_string(&library);
                let reread = parse_str(&written, "rewritten.lib")
                    .unwrap_or_else(|error| panic!("edit {edit}: {error}\nwritten as\n{written}"));
                assert_eq!(library, reread, "edit {edit} did not round trip");
                accepted += 1;

                // Check an accepted edit, which needs no more than the syntax to be read
                let text = decode(&bytes);
                let (_, offsets) = parse_with_offsets(&text, "edited.lib").unwrap();
                assert!(offsets.iter().all(|&offset| text.is_char_boundary(offset)));
                if let Err(error) = parse_checked(&text, "edited.lib") {
                    assert!(error.line >= 1 && error.column >= 1, "edit {edit}: {error}");
                    not_checked += 1;
                }
            }
            Err(error) => {
                assert!(error.line >= 1 && error.column >= 1, "edit {edit}: {error}");
                assert!(error.to_string().starts_with("edited.lib:"), "edit {edit}: {error}");
                refused += 1;
            }
        }
    }
    println!(
        "pg_pin.lib byte edits: {accepted} accepted and round tripped ({not_checked} refused by the checks), {refused} refused, {not_text} not UTF-8"
    );
    assert_eq!(accepted + refused, 2000);
    assert!(accepted > 0 && refused > 0 && not_text > 0 && not_checked > 0);
}

#[test]
fn numbers_refuse_bad_entries() {
    let error = numbers(&Value::quoted("1.2.3")).unwrap_err();
    println!("{error}");
    assert!(error.contains("1.2.3"));
    assert!(numbers(&Value::quoted("0.1\t0.2")).is_err());
    assert!(numbers(&Value::quoted(", ")).is_err());
    assert_eq!(numbers(&Value::quoted("0.1 0.2,")).unwrap(), [0.1, 0.2]);
    assert_eq!(numbers(&Value::bare("2.5")).unwrap(), [2.5]);
}
