// Bisection controller in ngspice

use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use udlex::sim::plan::Bisection;
use udlex::sim::records::{Record, parse_log};
use udlex::sim::search::bisect_block;

/// A probe with no circuit: the capture passes when the offset reaches the threshold,
/// which moves by `shift` when the maximum step is below 7 ps.
const STUB_PROBE: &str = "  let u_limit = u_threshold + u_shift * (u_tmax lt 7e-12)
  let u_pass = (u_x ge u_limit) * (1 - u_reversed) + (u_x lt u_limit) * u_reversed
  let u_stateok = 1 - u_lost * (u_x gt u_threshold)";

struct Point {
    threshold_ps: f64,
    shift_ps: f64,
    reversed: bool,
    lost: bool,
    j: usize,
    found_ps: Vec<f64>,
}

impl Point {
    fn at(threshold_ps: f64) -> Point {
        Point { threshold_ps, shift_ps: 0.0, reversed: false, lost: false, j: 0, found_ps: Vec::new() }
    }
}

fn run(point: &Point, bisection: &Bisection) -> (Record, Vec<Record>) {
    let block = bisect_block("stub", 5, bisection, STUB_PROBE).unwrap();
    let mut script = String::from("* bisection test\n.control\nsetplot const\nlet u_total = 0\n");
    script.push_str("compose u_cslews values 1e-11 2e-11 3e-11 4e-11 5e-11\n");
    script.push_str("compose u_dslews values 1e-11 2e-11 3e-11 4e-11 5e-11\n");
    script.push_str("let u_found = vector(25) * 0\nlet u_okv = vector(25) * 0\nlet u_given = 0\nlet u_given_centre = 0\n");
    for (index, value) in point.found_ps.iter().enumerate() {
        script.push_str(&format!("let u_found[{index}] = {value}e-12\nlet u_okv[{index}] = 1\n"));
    }
    script.push_str(&format!(
        "let u_i = 0\nlet u_j = {}\nlet u_k = {}\nlet u_threshold = {}e-12\nlet u_shift = {}e-12\nlet u_reversed = {}\nlet u_lost = {}\n",
        point.j,
        point.j,
        point.threshold_ps,
        point.shift_ps,
        point.reversed as u8,
        point.lost as u8
    ));
    script.push_str(&block);
    script.push_str("\nquit\n.endc\n.end\n");

    let folder = std::env::temp_dir().join(format!("udlex-bisection-{}-{}", std::process::id(), run_name(point)));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("session.sp"), &script).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "session.sp"])
        .current_dir(&folder)
        .output()
        .expect("ngspice must be on PATH for the bisection tests");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    std::fs::remove_dir_all(&folder).ok();
    assert!(!text.lines().any(|line| line.starts_with("Error")), "ngspice error:\n{text}");

    let records = parse_log(&text, "stub").unwrap();
    let probes: Vec<Record> = records.iter().filter(|record| record.kind == "probe").cloned().collect();
    let result = records.into_iter().find(|record| record.kind == "constraint").expect("no constraint line");
    println!(
        "threshold {} ps: status {} value {:e} widen {} transients {}",
        point.threshold_ps,
        result.number("status").unwrap(),
        result.number("value").unwrap(),
        result.number("widen").unwrap(),
        result.number("transients").unwrap()
    );
    (result, probes)
}

/// A folder name of its own for each run, since the tests run in parallel.
fn run_name(_point: &Point) -> String {
    static RUNS: AtomicUsize = AtomicUsize::new(0);
    RUNS.fetch_add(1, Ordering::SeqCst).to_string()
}

#[test]
fn no_widening_takes_twelve_transients() {
    let (result, probes) = run(&Point::at(37.3), &Bisection::default());
    assert_eq!(result.number("status").unwrap(), 1.0);
    assert_eq!(result.number("widen").unwrap(), 0.0);
    assert_eq!(result.number("transients").unwrap(), 12.0);
    assert_eq!(probes.len(), 12);
    let value = result.number("value").unwrap() * 1e12;
    let low = result.number("low").unwrap() * 1e12;
    assert!(value >= 37.3 && value - 37.3 < 0.5, "value {value} ps");
    assert!(low < 37.3 && value - low < 0.5, "bracket {low} to {value} ps");
}

#[test]
fn agreeing_ends_widen_and_count() {
    let (result, _) = run(&Point::at(250.0), &Bisection::default());
    assert_eq!(result.number("status").unwrap(), 1.0);
    assert_eq!(result.number("widen").unwrap(), 2.0);
    assert_eq!(result.number("transients").unwrap(), 14.0);

    // both ends passing widens towards smaller offsets
    let (result, _) = run(&Point::at(-130.0), &Bisection::default());
    assert_eq!(result.number("status").unwrap(), 1.0);
    assert_eq!(result.number("widen").unwrap(), 2.0);
    assert!((result.number("value").unwrap() * 1e12 + 130.0).abs() < 0.5);
}

#[test]
fn the_ninth_widening_fails_the_point() {
    let (result, _) = run(&Point::at(850.0), &Bisection::default());
    assert_eq!(result.number("status").unwrap(), 1.0);
    assert_eq!(result.number("widen").unwrap(), 8.0);

    let (result, _) = run(&Point::at(950.0), &Bisection::default());
    assert_eq!(result.number("status").unwrap(), 2.0);
    assert_eq!(result.number("widen").unwrap(), 8.0);
}

#[test]
fn stops_once_narrower_than_the_tolerance() {
    let narrow = Bisection { width: 0.49e-12, ..Bisection::default() };
    let (result, _) = run(&Point::at(0.2), &narrow);
    assert_eq!(result.number("status").unwrap(), 1.0);
    assert_eq!(result.number("transients").unwrap(), 4.0, "a 0.49 ps bracket is not halved");

    let wide = Bisection { width: 0.51e-12, ..Bisection::default() };
    let (result, _) = run(&Point::at(0.2), &wide);
    assert_eq!(result.number("status").unwrap(), 1.0);
    assert_eq!(result.number("transients").unwrap(), 5.0, "a 0.51 ps bracket is halved once");
}

#[test]
fn a_rerun_that_changes_fails_the_point() {
    let mut point = Point::at(250.0);
    point.shift_ps = 0.5;
    let (result, probes) = run(&point, &Bisection::default());
    assert_eq!(result.number("status").unwrap(), 3.0, "the passing end fails at 5 ps");
    assert_eq!(probes.last().unwrap().number("stage").unwrap(), 6.0);

    point.shift_ps = -0.5;
    let (result, probes) = run(&point, &Bisection::default());
    assert_eq!(result.number("status").unwrap(), 3.0, "the failing end passes at 5 ps");
    assert_eq!(probes.last().unwrap().number("stage").unwrap(), 5.0);
}

#[test]
fn a_boundary_that_moves_less_than_the_tolerance_keeps_the_point() {
    // the reruns lie a quarter of a picosecond either side of the bracket's middle
    for shift in [0.04, -0.04] {
        let mut point = Point::at(250.0);
        point.shift_ps = shift;
        let (result, probes) = run(&point, &Bisection::default());
        assert_eq!(result.number("status").unwrap(), 1.0, "shift {shift} ps");
        let low = probes[probes.len() - 2].number("offset").unwrap();
        let high = probes[probes.len() - 1].number("offset").unwrap();
        assert!(((high - low) * 1e12 - 0.5).abs() < 1e-6, "reruns span {} ps", (high - low) * 1e12);
    }
}

#[test]
fn a_lost_stored_value_stops_the_point() {
    let mut point = Point::at(37.3);
    point.lost = true;
    let (result, probes) = run(&point, &Bisection::default());
    assert_eq!(result.number("status").unwrap(), 6.0);
    assert_eq!(probes.len(), 2, "the search stops at the first probe that lost it");
}

#[test]
fn inverted_ends_fail_the_point() {
    let mut point = Point::at(50.0);
    point.reversed = true;
    let (result, _) = run(&point, &Bisection::default());
    assert_eq!(result.number("status").unwrap(), 4.0);
}

#[test]
fn the_bracket_is_centred_on_the_extrapolated_value() {
    // slews 10, 20, 30 ps with 100 and 110 ps found give a centre of 120 ps
    let mut point = Point::at(121.0);
    point.j = 2;
    point.found_ps = vec![100.0, 110.0];
    let (result, probes) = run(&point, &Bisection::default());
    assert_eq!(result.number("widen").unwrap(), 0.0);
    assert!((probes[0].number("offset").unwrap() * 1e12 - 70.0).abs() < 1e-6);
    assert!((probes[1].number("offset").unwrap() * 1e12 - 170.0).abs() < 1e-6);
    assert_eq!(result.number("transients").unwrap(), 12.0);
}

#[test]
fn compose_keeps_a_negative_value_after_the_first() {
    let mut script = String::from("* compose test\n.control\nsetplot const\n");
    script.push_str(&udlex::sim::template::compose("u_mixed", &[1e-12, -2e-12, 3e-12]));
    script.push_str("let u_count = length(u_mixed)\nlet u_second = u_mixed[1]\necho udlex compose count=$&u_count second=$&u_second\nquit\n.endc\n.end\n");
    let folder = std::env::temp_dir().join(format!("udlex-compose-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("session.sp"), &script).unwrap();
    let output = Command::new("ngspice").args(["-b", "session.sp"]).current_dir(&folder).output().expect("ngspice must be on PATH");
    std::fs::remove_dir_all(&folder).ok();
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    let line = text.lines().find(|line| line.starts_with("udlex compose")).unwrap_or_else(|| panic!("{text}"));
    println!("{line}");
    let words: Vec<&str> = line.split_whitespace().collect();
    assert_eq!(words[2], "count=3", "{line}");
    let second: f64 = words[3].trim_start_matches("second=").parse().unwrap();
    assert!((second + 2e-12).abs() < 1e-18, "{line}");
}
