// Kit corner round trip

use std::path::PathBuf;
use std::time::Instant;

use udlex::liberty::stream::{CHUNK, format, format_reader};
use udlex::liberty::{Group, Item, Value, parse_str, read_checked, read_file, write_string};

const KIT_LIB: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib";

fn kit_file(corner: &str) -> PathBuf {
    let root = std::env::var_os("PDK_ROOT")
        .expect("PDK_ROOT is not set, so the shipped SG13G2 corners cannot be read");
    let path = PathBuf::from(root).join(KIT_LIB).join(format!("sg13g2_stdcell_{corner}.lib"));
    assert!(path.is_file(), "kit corner {} is missing", path.display());
    path
}

/// Names the first place where two trees part, to keep failures readable.
fn first_difference(first: &Group, second: &Group, path: &str) -> Option<String> {
    let here = format!("{path}/{} ({})", first.kind, first.name().unwrap_or(""));
    if first.kind != second.kind || first.args != second.args {
        return Some(format!("{here}: header {:?} against {:?}", first.args, second.args));
    }
    if first.items.len() != second.items.len() {
        return Some(format!("{here}: {} items against {}", first.items.len(), second.items.len()));
    }
    for (index, (left, right)) in first.items.iter().zip(&second.items).enumerate() {
        match (left, right) {
            (Item::Group(left), Item::Group(right)) => {
                if let Some(found) = first_difference(left, right, &here) {
                    return Some(found);
                }
            }
            _ if left != right => {
                return Some(format!("{here}: item {index} {left:?} against {right:?}"));
            }
            _ => {}
        }
    }
    None
}

fn first_line_difference(first: &str, second: &str) -> String {
    first
        .lines()
        .zip(second.lines())
        .enumerate()
        .find(|(_, (left, right))| left != right)
        .map(|(index, (left, right))| format!("line {}: {left:?} against {right:?}", index + 1))
        .unwrap_or_else(|| format!("lengths {} and {}", first.len(), second.len()))
}

fn count_groups(group: &Group) -> usize {
    1 + group.groups().map(count_groups).sum::<usize>()
}

fn count_tables(group: &Group) -> usize {
    let own = group
        .items
        .iter()
        .filter(|item| matches!(item, Item::Complex { name, .. } if name == "values"))
        .count();
    own + group.groups().map(count_tables).sum::<usize>()
}

fn round_trip(corner: &str) {
    let path = kit_file(corner);
    let raw = std::fs::read_to_string(&path).expect("kit corner is readable text");

    // Parse the shipped file
    let start = Instant::now();
    let library = read_file(&path).unwrap_or_else(|error| panic!("{error}"));
    let parse_time = start.elapsed();
    assert_eq!(library.kind, "library");
    assert_eq!(library.name(), Some(format!("sg13g2_stdcell_{corner}").as_str()));

    // Cross-check counts against the raw text, which holds one group a line
    let groups = raw.lines().filter(|line| line.trim_end().ends_with('{')).count();
    let tables = raw.lines().filter(|line| line.trim_start().starts_with("values (")).count();
    let cells = raw.lines().filter(|line| line.starts_with("  cell (")).count();
    assert_eq!(count_groups(&library), groups, "group count");
    assert_eq!(count_tables(&library), tables, "table count");
    assert_eq!(library.groups_of("cell").count(), cells, "cell count");

    // Read every table list as numbers
    let (checked, lists) = read_checked(&path).unwrap_or_else(|error| panic!("{error}"));
    assert!(checked == library, "{corner}: checked read gave another tree");
    assert!(lists >= tables, "{corner}: {lists} lists read as numbers");

    // Write, read back and write again
    let start = Instant::now();
    let written = write_string(&library);
    let write_time = start.elapsed();
    let reread = parse_str(&written, "written").unwrap_or_else(|error| panic!("{error}"));
    if let Some(found) = first_difference(&library, &reread, "") {
        panic!("{corner}: tree changed in the round trip at {found}");
    }
    assert!(library == reread, "{corner}: tree changed in the round trip");
    let rewritten = write_string(&reread);
    assert!(
        written == rewritten,
        "{corner}: second write differs at {}",
        first_line_difference(&written, &rewritten)
    );

    println!(
        "{corner}: {cells} cells, {groups} groups, {tables} tables, {lists} number lists, parse {:.1} ms, write {:.1} ms",
        parse_time.as_secs_f64() * 1e3,
        write_time.as_secs_f64() * 1e3
    );
}

#[test]
fn typ_1p20v_25c() {
    round_trip("typ_1p20V_25C");
}

#[test]
fn typ_1p50v_25c() {
    round_trip("typ_1p50V_25C");
}

#[test]
fn fast_1p32v_m40c() {
    round_trip("fast_1p32V_m40C");
}

#[test]
fn fast_1p65v_m40c() {
    round_trip("fast_1p65V_m40C");
}

#[test]
fn slow_1p08v_125c() {
    round_trip("slow_1p08V_125C");
}

#[test]
fn slow_1p35v_125c() {
    round_trip("slow_1p35V_125C");
}

#[test]
fn streamed_corners_match_the_tree_writer() {
    let corners = [
        "typ_1p20V_25C",
        "typ_1p50V_25C",
        "fast_1p32V_m40C",
        "fast_1p65V_m40C",
        "slow_1p08V_125C",
        "slow_1p35V_125C",
    ];
    for (index, corner) in corners.into_iter().enumerate() {
        let path = kit_file(corner);
        let (library, lists) = read_checked(&path).unwrap_or_else(|error| panic!("{error}"));
        let expected = write_string(&library);

        // Stream the file as fmt does, then in odd or tiny chunks
        let start = Instant::now();
        let mut streamed = Vec::new();
        let counts = format(&path, &mut streamed).unwrap_or_else(|error| panic!("{error:#}"));
        let stream_time = start.elapsed();
        assert!(streamed == expected.as_bytes(), "{corner}: streamed output differs");
        assert_eq!((counts.cells, counts.lists), (library.groups_of("cell").count(), lists));
        let chunk = if index % 2 == 0 { 4093 } else { 3 };
        let mut streamed = Vec::new();
        let file = std::io::BufReader::new(std::fs::File::open(&path).unwrap());
        format_reader(file, corner, &mut streamed, chunk).unwrap();
        assert!(streamed == expected.as_bytes(), "{corner}: differs in chunks of {chunk}");
        println!(
            "{corner}: streamed alike in chunks of {CHUNK} and {chunk} bytes, {:.1} ms",
            stream_time.as_secs_f64() * 1e3
        );
    }
}

#[test]
fn statetable_continuations_are_joined() {
    let library = read_file(&kit_file("typ_1p20V_25C")).unwrap_or_else(|error| panic!("{error}"));
    let cell = library.group("cell", "sg13g2_lgcp_1").expect("sg13g2_lgcp_1 in the typ corner");
    let statetable = cell.groups_of("statetable").next().expect("statetable in sg13g2_lgcp_1");
    let Some(Value::Quoted(table)) = statetable.get("table") else {
        panic!("statetable has no quoted table");
    };
    assert!(
        !table.contains('\\') && !table.contains('\n'),
        "table kept its continuations: {table:?}"
    );
    let rows: Vec<&str> = table.split(',').map(str::trim).collect();
    assert_eq!(rows, ["L L : - : L", "L H : - : H", "H - : - : N"]);
    println!("sg13g2_lgcp_1 statetable: {} rows", rows.len());
}
