// OpenSTA round trip script on a fake kit

use std::fs;
use std::os::unix::fs::{PermissionsExt, symlink};
use std::path::{Path, PathBuf};
use std::process::Command;

const CORNERS: [&str; 6] = [
    "typ_1p20V_25C",
    "typ_1p50V_25C",
    "fast_1p32V_m40C",
    "fast_1p65V_m40C",
    "slow_1p08V_125C",
    "slow_1p35V_125C",
];
const KIT_LIB: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib";
const REAL_UDLEX: &str = env!("CARGO_BIN_EXE_udlex");

struct Outcome {
    code: Option<i32>,
    text: String,
}

impl Outcome {
    fn passed(&self) {
        assert_eq!(self.code, Some(0), "the script failed on a faithful copy");
        assert!(self.text.contains("\n6 passed, 0 failed\n"), "no closing count");
    }

    fn failed(&self, expected: &[&str]) {
        assert!(
            matches!(self.code, Some(code) if code != 0),
            "the script passed, exit {:?}",
            self.code
        );
        for part in expected {
            assert!(self.text.contains(part), "the output lacks {part:?}");
        }
    }
}

fn find_on_path(name: &str) -> Option<PathBuf> {
    let path = std::env::var_os("PATH")?;
    std::env::split_paths(&path).map(|folder| folder.join(name)).find(|candidate| {
        candidate
            .metadata()
            .is_ok_and(|data| data.is_file() && data.permissions().mode() & 0o111 != 0)
    })
}

/// Fails rather than skips, since a check without OpenSTA would pass nothing.
fn require_sta() {
    let sta = find_on_path("sta")
        .expect("sta (OpenSTA) is not on PATH, so the round trip cannot be tested");
    println!("OpenSTA: {}", sta.display());
}

fn workspace(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("liberty_roundtrip_script").join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

/// Lays every corner of the kit as a copy of the small case and returns the PDK root.
fn fake_kit(folder: &Path) -> PathBuf {
    let root = folder.join("pdk");
    let lib = root.join(KIT_LIB);
    fs::create_dir_all(&lib).unwrap();
    let case =
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/roundtrip_small.lib");
    for corner in CORNERS {
        fs::copy(&case, corner_file(&root, corner)).unwrap();
    }
    root
}

fn corner_file(root: &Path, corner: &str) -> PathBuf {
    root.join(KIT_LIB).join(format!("sg13g2_stdcell_{corner}.lib"))
}

/// Writes a udlex that forwards summary to the real binary and runs the given fmt body.
fn stand_in(folder: &Path, fmt_body: &str) -> PathBuf {
    assert!(!REAL_UDLEX.contains('\''), "binary path holds a quote");
    let text = r#"#!/usr/bin/env bash
set -euo pipefail
real='REAL'
if [[ $1 == summary ]]; then
    exec "$real" "$@"
fi
if [[ $# -ne 4 || $1 != fmt || $3 != -o ]]; then
    echo "stand-in: unexpected arguments $*" >&2
    exit 2
fi
input=$2
output=$4
"#
    .replace("REAL", REAL_UDLEX);
    let path = folder.join("udlex");
    fs::write(&path, text + fmt_body + "\n").unwrap();
    fs::set_permissions(&path, fs::Permissions::from_mode(0o755)).unwrap();
    path
}

/// Writes a stand-in whose fmt applies one sed edit to the real copy.
/// An edit that matches nothing is refused, so a test cannot pass on an unchanged copy.
fn editing_stand_in(folder: &Path, edit: &str) -> PathBuf {
    assert!(!edit.contains('\''), "sed edit holds a quote");
    let body = r#""$real" fmt "$input" -o "$output.real"
sed -e 'EDIT' "$output.real" >"$output"
if cmp -s "$output.real" "$output"; then
    echo "stand-in: the edit changed nothing" >&2
    exit 3
fi"#
    .replace("EDIT", edit);
    stand_in(folder, &body)
}

/// Runs the script with the given kit and udlex, printing what ran and what it said.
fn run_script(
    folder: &Path,
    pdk_root: Option<&Path>,
    udlex: &Path,
    path: Option<&Path>,
) -> Outcome {
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tools/liberty-roundtrip");
    let out = folder.join("out");
    let mut command = Command::new(&script);
    command.arg(&out).env("UDLEX", udlex).stdin(std::process::Stdio::null());
    match pdk_root {
        Some(root) => command.env("PDK_ROOT", root),
        None => command.env_remove("PDK_ROOT"),
    };
    if let Some(path) = path {
        command.env("PATH", path);
    }

    // Show the command as a shell line
    let root_text = pdk_root.map_or("(unset)".to_string(), |root| root.display().to_string());
    let path_text = path.map_or(String::new(), |path| format!(" PATH={}", path.display()));
    println!(
        "running PDK_ROOT={root_text} UDLEX={}{path_text} tools/liberty-roundtrip {}",
        udlex.display(),
        out.display()
    );

    // Run and print both streams
    let output = command.output().expect("tools/liberty-roundtrip did not start");
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    for line in text.lines() {
        println!("  | {line}");
    }
    println!("exit {:?}", output.status.code());
    Outcome { code: output.status.code(), text }
}

#[test]
fn real_udlex_passes() {
    require_sta();
    let folder = workspace("real_udlex_passes");
    let root = fake_kit(&folder);
    let outcome = run_script(&folder, Some(&root), Path::new(REAL_UDLEX), None);
    outcome.passed();

    // Check every corner was compared without a warning
    for corner in CORNERS {
        let line = format!(
            "{corner}: 2 cells listed alike, written libraries equal, \
             0 warnings on the original, 0 on the copy\n"
        );
        assert!(outcome.text.contains(&line), "missing {line:?}");
    }
}

#[test]
fn changed_table_value_fails() {
    require_sta();
    let folder = workspace("changed_table_value_fails");
    let root = fake_kit(&folder);

    // Raise one value by a unit in the fifth decimal, the last one OpenSTA writes
    let udlex = editing_stand_in(&folder, "s/\"0\\.0213, 0\\.41253\"/\"0.0213, 0.41254\"/");
    let outcome = run_script(&folder, Some(&root), &udlex, None);
    outcome.failed(&["libraries written by OpenSTA differ:", "0.41254", "0 passed, 6 failed"]);
}

#[test]
fn dropped_when_fails() {
    require_sta();
    let folder = workspace("dropped_when_fails");
    let root = fake_kit(&folder);

    // Drop the condition of the arc from B
    let udlex = editing_stand_in(&folder, "/^ *when : \"A\";$/d");
    let outcome = run_script(&folder, Some(&root), &udlex, None);
    outcome.failed(&["report_lib_cell listings differ:", "<   when A", "0 passed, 6 failed"]);
}

#[test]
fn dropped_pin_fails() {
    require_sta();
    let folder = workspace("dropped_pin_fails");
    let root = fake_kit(&folder);

    // Drop input B of the NAND, up to the brace that closes it
    let udlex = editing_stand_in(&folder, "/^    pin (B) {$/,/^    }$/d");
    let outcome = run_script(&folder, Some(&root), &udlex, None);

    // OpenSTA 3.1 crashes on the arc from the missing pin instead of refusing it
    outcome.failed(&["OpenSTA failed on the copy", "0 passed, 6 failed"]);
    for corner in CORNERS {
        assert!(outcome.text.contains(&format!("{corner}: FAILED")), "{corner} was not refused");
    }
}

#[test]
fn extra_warning_fails() {
    require_sta();
    let folder = workspace("extra_warning_fails");
    let root = fake_kit(&folder);

    // Point the first leakage group at a supply the cell lacks, which OpenSTA only warns about
    let udlex = editing_stand_in(&folder, "0,/related_pg_pin : VDD;/s//related_pg_pin : VDDX;/");
    let outcome = run_script(&folder, Some(&root), &udlex, None);
    outcome.failed(&[
        "OpenSTA warns about the copy beyond the original:\nWarning 1290: port VDDX not found.\n",
        "0 passed, 6 failed",
    ]);
}

#[test]
fn missing_corner_fails() {
    require_sta();
    let folder = workspace("missing_corner_fails");
    let root = fake_kit(&folder);
    let missing = corner_file(&root, "slow_1p35V_125C");
    fs::remove_file(&missing).unwrap();
    let outcome = run_script(&folder, Some(&root), Path::new(REAL_UDLEX), None);
    outcome.failed(&[
        &format!("{} is missing", missing.display()),
        "slow_1p35V_125C: FAILED",
        "5 passed, 1 failed",
    ]);
}

#[test]
fn garbled_corner_fails() {
    require_sta();
    let folder = workspace("garbled_corner_fails");
    let root = fake_kit(&folder);

    // Cut one corner off in the middle of a table
    let path = corner_file(&root, "fast_1p32V_m40C");
    let text = fs::read_to_string(&path).unwrap();
    let cut = text.find("0.41253").unwrap();
    fs::write(&path, &text[..cut]).unwrap();
    let outcome = run_script(&folder, Some(&root), Path::new(REAL_UDLEX), None);
    outcome.failed(&["udlex fmt failed:", "fast_1p32V_m40C: FAILED", "5 passed, 1 failed"]);
}

#[test]
fn unset_pdk_root_fails() {
    require_sta();
    let folder = workspace("unset_pdk_root_fails");
    let outcome = run_script(&folder, None, Path::new(REAL_UDLEX), None);
    outcome.failed(&["PDK_ROOT is not set"]);
}

#[test]
fn absent_udlex_fails() {
    require_sta();
    let folder = workspace("absent_udlex_fails");
    let root = fake_kit(&folder);
    let udlex = folder.join("no-such-udlex");
    let outcome = run_script(&folder, Some(&root), &udlex, None);
    outcome.failed(&[&format!("{} is not built", udlex.display())]);
}

#[test]
fn sta_off_path_fails() {
    require_sta();
    let folder = workspace("sta_off_path_fails");
    let root = fake_kit(&folder);

    // Link every tool the script uses except sta into a folder of its own
    let bin = folder.join("bin");
    fs::create_dir_all(&bin).unwrap();
    let tools = [
        "bash", "dirname", "timeout", "cmp", "diff", "comm", "mkdir", "rm", "sed", "grep", "sort",
        "tail", "head", "cat", "wc",
    ];
    for tool in tools {
        if let Some(found) = find_on_path(tool) {
            symlink(found, bin.join(tool)).unwrap();
        }
    }
    let outcome = run_script(&folder, Some(&root), Path::new(REAL_UDLEX), Some(&bin));
    outcome.failed(&["sta not found on PATH"]);
}

#[test]
fn silent_fmt_fails() {
    require_sta();
    let folder = workspace("silent_fmt_fails");
    let root = fake_kit(&folder);
    let udlex = stand_in(&folder, "exit 0");
    let outcome = run_script(&folder, Some(&root), &udlex, None);
    outcome.failed(&["udlex summary failed on the copy:", "0 passed, 6 failed"]);
}

#[test]
fn empty_fmt_output_fails() {
    require_sta();
    let folder = workspace("empty_fmt_output_fails");
    let root = fake_kit(&folder);
    let udlex = stand_in(&folder, ": >\"$output\"");
    let outcome = run_script(&folder, Some(&root), &udlex, None);
    outcome.failed(&["udlex summary failed on the copy:", "0 passed, 6 failed"]);
}
