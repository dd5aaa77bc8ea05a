// Probe of a pin with two settings, in ngspice

use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use udlex::sim::plan::Bisection;
use udlex::sim::records::{Record, parse_log};
use udlex::sim::search::{all_pass, bisect_block};

/// A setting with no circuit that passes from the offset `threshold` on, the way the real
/// probe hands its outcome over through text variables.
fn threshold_probe(threshold_ps: f64) -> String {
    format!(
        "  let u_result = u_x ge {threshold_ps}e-12\n  set u_passtext = $&u_result\n  set u_heldtext = 1\n  \
         let u_pass = $u_passtext\n  let u_stateok = $u_heldtext\n"
    )
}

/// A setting whose outcome is fixed.
fn fixed_probe(pass: u8) -> String {
    format!("  set u_passtext = {pass}\n  set u_heldtext = 1\n  let u_pass = $u_passtext\n  let u_stateok = $u_heldtext\n")
}

/// A setting whose run stops before it sets an outcome: the transient has no circuit, so its
/// measures and every line that reads them fail.
const FAILED_RUN: &str = "  tran 1p 1n\n  meas tran u_vobs find v(q) at=0.5n\n  let u_result = u_vobs gt 0.6\n  \
     set u_passtext = $&u_result\n  set u_heldtext = 1\n  let u_pass = $u_passtext\n  let u_stateok = $u_heldtext\n";

fn ngspice(script: &str) -> String {
    static RUNS: AtomicUsize = AtomicUsize::new(0);
    let folder = std::env::temp_dir().join(format!(
        "udlex-settings-{}-{}",
        std::process::id(),
        RUNS.fetch_add(1, Ordering::SeqCst)
    ));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("session.sp"), script).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "session.sp"])
        .current_dir(&folder)
        .output()
        .expect("ngspice must be on PATH for the settings tests");
    std::fs::remove_dir_all(&folder).ok();
    String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr)
}

/// The combined outcome of the given settings at offset `x_ps`, with the runs it took.
fn outcome_from(probes: &[String], x_ps: f64, last_failed: usize) -> (f64, f64, f64) {
    let mut script = String::from("* settings test\n.control\nsetplot const\nlet u_ntran = 0\n");
    script.push_str(&format!("let u_x = {x_ps}e-12\nlet u_lastfail = {last_failed}\nset u_passtext = 1\nset u_heldtext = 1\n"));
    script.push_str(&all_pass(probes));
    script.push_str(
        "echo udlex outcome pass=$&u_pass held=$&u_stateok transients=$&u_ntran first=$&u_lastfail\nquit\n.endc\n.end\n",
    );
    let text = ngspice(&script);
    let line = text.lines().find(|line| line.starts_with("udlex outcome")).unwrap_or_else(|| panic!("no outcome:\n{text}"));
    let word = |key: &str| -> f64 {
        let start = line.find(&format!("{key}=")).unwrap() + key.len() + 1;
        line[start..].split_whitespace().next().unwrap().parse().unwrap()
    };
    println!("settings at {x_ps} ps, setting {last_failed} first: {line}");
    (word("pass"), word("held"), word("transients") + 1.0)
}

/// The combined outcome from the first setting on.
fn outcome(probes: &[String], x_ps: f64) -> (f64, f64) {
    let (pass, held, _) = outcome_from(probes, x_ps, 0);
    (pass, held)
}

#[test]
fn passes_only_when_both_settings_pass() {
    for (first, second, expected) in [(1, 1, 1.0), (1, 0, 0.0), (0, 1, 0.0), (0, 0, 0.0)] {
        let (pass, held) = outcome(&[fixed_probe(first), fixed_probe(second)], 0.0);
        assert_eq!(pass, expected, "settings {first} and {second}");
        assert_eq!(held, 1.0);
    }
}

#[test]
fn the_setting_that_failed_last_runs_first_and_a_failure_ends_the_probe() {
    // every setting runs while all pass; the first failure ends the probe
    for first in [0, 1] {
        assert_eq!(outcome_from(&[fixed_probe(1), fixed_probe(1)], 0.0, first), (1.0, 1.0, 2.0), "both pass, {first} first");
    }

    // only the second setting fails, tried second and then first
    assert_eq!(outcome_from(&[fixed_probe(1), fixed_probe(0)], 0.0, 0), (0.0, 1.0, 2.0));
    assert_eq!(outcome_from(&[fixed_probe(1), fixed_probe(0)], 0.0, 1), (0.0, 1.0, 1.0));

    // only the first fails, in both orders
    assert_eq!(outcome_from(&[fixed_probe(0), fixed_probe(1)], 0.0, 0), (0.0, 1.0, 1.0));
    assert_eq!(outcome_from(&[fixed_probe(0), fixed_probe(1)], 0.0, 1), (0.0, 1.0, 2.0));
}

#[test]
fn a_failure_is_remembered_for_the_next_probe() {
    let text = {
        let mut script = String::from("* settings memory\n.control\nsetplot const\nlet u_ntran = 0\nlet u_lastfail = 0\n");
        script.push_str("set u_passtext = 1\nset u_heldtext = 1\nlet u_x = 0\n");
        script.push_str(&all_pass(&[fixed_probe(1), fixed_probe(0)]));
        script.push_str("echo udlex outcome pass=$&u_pass first=$&u_lastfail\nquit\n.endc\n.end\n");
        ngspice(&script)
    };
    let line = text.lines().find(|line| line.starts_with("udlex outcome")).unwrap_or_else(|| panic!("no outcome:\n{text}"));
    println!("after a failed second setting: {line}");
    assert!(line.ends_with("pass=0 first=1"), "{line}");
}

#[test]
fn a_setting_whose_run_fails_fails_the_probe() {
    // the passing setting runs first, so its text outcome of 1 is still set when the second runs
    let (pass, _) = outcome(&[fixed_probe(1), FAILED_RUN.to_string()], 0.0);
    assert_eq!(pass, 0.0, "a failed second run took the first setting's outcome");
    let (pass, _) = outcome(&[FAILED_RUN.to_string(), fixed_probe(1)], 0.0);
    assert_eq!(pass, 0.0, "a failed first run was passed over");
    let (pass, _, _) = outcome_from(&[fixed_probe(1), FAILED_RUN.to_string()], 0.0, 1);
    assert_eq!(pass, 0.0, "a failed run tried first was passed over");
}

#[test]
fn a_lost_stored_value_in_either_setting_is_reported() {
    let lost = "  set u_passtext = 1\n  set u_heldtext = 0\n  let u_pass = $u_passtext\n  let u_stateok = $u_heldtext\n";
    assert_eq!(outcome(&[fixed_probe(1), lost.to_string()], 0.0), (1.0, 0.0));
    assert_eq!(outcome(&[lost.to_string(), fixed_probe(1)], 0.0), (1.0, 0.0));
}

/// The bisection of two settings that pass from different offsets.
fn search(first_ps: f64, second_ps: f64) -> Record {
    let probe = all_pass(&[threshold_probe(first_ps), threshold_probe(second_ps)]);
    let block = bisect_block("two_settings", 2, &Bisection::default(), &probe).unwrap();
    let mut script = String::from("* settings bisection\n.control\nsetplot const\nlet u_total = 0\n");
    script.push_str("compose u_cslews values 1e-11 2e-11\ncompose u_dslews values 1e-11 2e-11\n");
    script.push_str("let u_found = vector(4) * 0\nlet u_okv = vector(4) * 0\nlet u_given = 0\nlet u_given_centre = 0\n");
    script.push_str("let u_i = 0\nlet u_j = 0\nlet u_k = 0\nlet u_lastfail = 0\n");
    script.push_str(&block);
    script.push_str("\nquit\n.endc\n.end\n");
    let text = ngspice(&script);
    assert!(!text.lines().any(|line| line.starts_with("Error")), "ngspice error:\n{text}");
    let records = parse_log(&text, "two_settings").unwrap();
    let result = records.into_iter().find(|record| record.kind == "constraint").expect("no constraint line");
    println!(
        "settings from {first_ps} and {second_ps} ps: value {:e} status {} transients {}",
        result.number("value").unwrap(),
        result.number("status").unwrap(),
        result.number("transients").unwrap()
    );
    result
}

#[test]
fn the_boundary_is_the_larger_of_the_two_in_either_order() {
    // twelve probes; a probe stops at its first failing setting, so 24 runs shrink to 19 and 18
    for (first, second, runs) in [(21.3, 63.7, 19.0), (63.7, 21.3, 18.0)] {
        let result = search(first, second);
        assert_eq!(result.number("status").unwrap(), 1.0);
        let value = result.number("value").unwrap() * 1e12;
        assert!(value >= 63.7 && value - 63.7 < 0.5, "value {value} ps for settings from {first} and {second} ps");
        assert_eq!(result.number("transients").unwrap(), runs, "runs for settings from {first} and {second} ps");
    }
}
