// Planted fault patches

use std::path::Path;
use std::process::Command;

/// Every patch must say first that it is a deliberate test bug, and must still apply to the
/// tree, so that signoff's fault runs plant what they name.
#[test]
fn every_fault_patch_applies_and_says_what_it_is() {
    let root = env!("CARGO_MANIFEST_DIR");
    let mut patches: Vec<_> = std::fs::read_dir(format!("{root}/tests/faults"))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "patch"))
        .collect();
    patches.sort();
    assert!(!patches.is_empty(), "no fault patch found");
    for patch in patches {
        let text = std::fs::read_to_string(&patch).unwrap();
        assert!(text.starts_with("Deliberate test bug"), "{} does not begin by saying so", patch.display());
        let output = Command::new("patch")
            .args(["-p1", "--dry-run", "--force", "-i"])
            .arg(&patch)
            .current_dir(root)
            .output()
            .expect("patch must be on PATH");
        println!("{}: {}", patch.display(), String::from_utf8_lossy(&output.stdout).trim());
        assert!(output.status.success(), "{} no longer applies", patch.display());
    }
}

/// Builds a clean copy of the sources with the pass-device patch applied, and compares the
/// subcircuit of every cell of the kit netlist as the copy extracts it with the clean
/// extraction. Only XN4 and XP4 of sg13g2_dfrbp_1 may differ, each in its length alone,
/// which must be doubled.
#[test]
fn the_pass_device_patch_doubles_exactly_two_lengths() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let scratch = Path::new(env!("CARGO_TARGET_TMPDIR")).join("pass_device");
    let copy = scratch.join("copy");
    if copy.exists() {
        std::fs::remove_dir_all(&copy).unwrap();
    }

    // Copy the sources and apply the patch for real
    std::fs::create_dir_all(&copy).unwrap();
    for item in ["Cargo.toml", "Cargo.lock", "src", "decks", "benches"] {
        let status = Command::new("cp").arg("-r").arg(root.join(item)).arg(&copy).status().unwrap();
        assert!(status.success(), "copying {item}");
    }
    let output = Command::new("patch")
        .args(["-p1", "--force", "-i"])
        .arg(root.join("tests/faults/pass_device_length.patch"))
        .current_dir(&copy)
        .output()
        .expect("patch must be on PATH");
    println!("patch: {}", String::from_utf8_lossy(&output.stdout).trim());
    assert!(output.status.success(), "the patch does not apply to a clean copy");

    // Print every cell as the patched copy extracts it
    let kit = udlex::kit::Kit::from_env().expect("the ihp-sg13g2 kit must be under PDK_ROOT");
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
    let cells: Vec<&str> = netlist
        .lines()
        .filter_map(|line| {
            let mut words = line.split_whitespace();
            words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")).then(|| words.next()).flatten()
        })
        .collect();
    assert!(cells.contains(&"sg13g2_dfrbp_1") && cells.len() > 10, "{} cells in the kit netlist", cells.len());
    std::fs::create_dir_all(copy.join("examples")).unwrap();
    std::fs::write(
        copy.join("examples/extract.rs"),
        "fn main() {\n    let arguments: Vec<String> = std::env::args().collect();\n    \
         let netlist = std::fs::read_to_string(&arguments[1]).unwrap();\n    \
         for cell in &arguments[2..] {\n        \
         print!(\"{}\", udlex::kit::extract_subckt(&netlist, cell).unwrap().text);\n    }\n}\n",
    )
    .unwrap();
    println!("building the patched copy in {} and extracting {} cells", copy.display(), cells.len());
    let cargo = std::env::var("CARGO").unwrap_or_else(|_| "cargo".to_string());
    let output = Command::new(cargo)
        .args(["run", "--quiet", "--offline", "--locked", "--example", "extract", "--"])
        .arg(kit.netlist())
        .args(&cells)
        .env("CARGO_TARGET_DIR", scratch.join("target"))
        .current_dir(&copy)
        .output()
        .unwrap();
    assert!(output.status.success(), "the patched copy failed: {}", String::from_utf8_lossy(&output.stderr));
    let patched = String::from_utf8(output.stdout).unwrap();

    // Compare line by line with the clean extraction
    let clean: String = cells.iter().map(|cell| udlex::kit::extract_subckt(&netlist, cell).unwrap().text).collect();
    let clean: Vec<&str> = clean.lines().collect();
    let patched: Vec<&str> = patched.lines().collect();
    assert_eq!(clean.len(), patched.len(), "the patched extraction has another line count");
    let mut cell = "";
    let mut changed = Vec::new();
    for (before, after) in clean.iter().zip(&patched) {
        let words: Vec<&str> = before.split_whitespace().collect();
        if words.first().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) {
            cell = words[1];
        }
        if before == after {
            continue;
        }
        println!("{cell}: {before}\n{cell}: {after}");
        let others: Vec<&str> = after.split_whitespace().collect();
        assert_eq!(words.len(), others.len(), "{cell}: {after}");
        for (word, other) in words.iter().zip(&others) {
            if word == other {
                continue;
            }
            let length =
                |text: &str| text.strip_prefix("l=").map(|value| value.trim_end_matches('n').parse::<f64>().unwrap());
            let (Some(drawn), Some(written)) = (length(word), length(other)) else {
                panic!("{cell}: {word} became {other}");
            };
            assert!((written - 2.0 * drawn).abs() < 1e-9, "{cell}: length {drawn} nm became {written} nm");
        }
        changed.push(format!("{cell} {}", words[0]));
    }
    assert_eq!(changed, ["sg13g2_dfrbp_1 XN4", "sg13g2_dfrbp_1 XP4"]);
}

/// A garbled --points value stops udlex sim before it reads or removes anything.
#[test]
fn a_garbled_points_value_fails() {
    let scratch = Path::new(env!("CARGO_TARGET_TMPDIR")).join("garbled_points");
    for (value, tables, message) in [
        ("unsen", "setup_rising:D:rise", "unknown --points value 'unsen' (all or unseen)"),
        ("unseen,all", "setup_rising:D:rise", "unknown --points value 'unseen,all'"),
        ("", "setup_rising:D:rise", "unknown --points value ''"),
        ("unseen", "", "--points unseen needs --tables"),
    ] {
        let mut arguments = vec!["sim", "--cell", "sg13g2_dfrbp_1", "--corner", "tt", "--points", value];
        if !tables.is_empty() {
            arguments.extend(["--tables", tables]);
        }
        let output = Command::new(env!("CARGO_BIN_EXE_udlex"))
            .args(&arguments)
            .arg("--runs")
            .arg(scratch.join("runs"))
            .arg("--output")
            .arg(scratch.join("char"))
            .current_dir(env!("CARGO_MANIFEST_DIR"))
            .output()
            .unwrap();
        let said = String::from_utf8_lossy(&output.stderr);
        println!("udlex {}: {}", arguments.join(" "), said.trim());
        assert!(!output.status.success(), "--points {value:?} was accepted");
        assert!(said.contains(message), "{said}");
    }
    assert!(!scratch.exists(), "a refused run wrote {}", scratch.display());
}
