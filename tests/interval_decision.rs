// Interval decision controller in ngspice

use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use udlex::sim::plan::Bisection;
use udlex::sim::records::{Record, parse_log};
use udlex::sim::search::{all_pass, decide_block};
use udlex::verify::math::{decision_ends, search_bracket};
use udlex::verify::{Allowed, ratio_of};

const ALLOWED: Allowed = Allowed { pct: 5.0, floor: 2e-12 };

/// A written 100 ps allows 5 ps, so the decision runs at 95.5 and 104.5 ps.
const WRITTEN_PS: f64 = 100.0;

/// A probe with no circuit: the capture passes from the offset `u_threshold` on, which moves
/// by `u_shift` when the maximum step is below 7 ps. It loses the stored value above the
/// threshold when `u_lost` is set, and its run fails below or above the written value when
/// `u_broken_low` or `u_broken_high` is set. It hands its outcome over through text variables
/// as the real probe does, so a failed run keeps the last outcome it handed over.
const STUB_PROBE: &str = "  let u_limit = u_threshold + u_shift * (u_tmax lt 7e-12)
  let u_broken = u_broken_low * (u_x lt u_written) + u_broken_high * (u_x gt u_written)
  if u_broken
    tran 1p 1n
    meas tran u_vobs find v(q) at=0.5n
    let u_failed = u_vobs gt 0.6
    set u_passtext = $&u_failed
  else
    let u_result = u_x ge u_limit
    set u_passtext = $&u_result
  end
  let u_held = 1 - u_lost * (u_x gt u_threshold)
  set u_heldtext = $&u_held
  let u_pass = $u_passtext
  let u_stateok = $u_heldtext";

#[derive(Default)]
struct Boundary {
    threshold_ps: f64,
    shift_ps: f64,
    lost: bool,
    broken_low: bool,
    broken_high: bool,
}

impl Boundary {
    fn at(threshold_ps: f64) -> Boundary {
        Boundary { threshold_ps, ..Boundary::default() }
    }
}

/// What one session printed.
struct Run {
    decision: Record,
    /// The probes of the decision
    probes: Vec<Record>,
    search: Option<Record>,
    total: f64,
    records: Vec<Record>,
}

fn ngspice(script: &str) -> String {
    static RUNS: AtomicUsize = AtomicUsize::new(0);
    let folder = std::env::temp_dir().join(format!(
        "udlex-decision-{}-{}",
        std::process::id(),
        RUNS.fetch_add(1, Ordering::SeqCst)
    ));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("session.sp"), script).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "session.sp"])
        .current_dir(&folder)
        .output()
        .expect("ngspice must be on PATH for the decision tests");
    std::fs::remove_dir_all(&folder).ok();
    String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr)
}

/// Decides the written value with `probe`, searching in full as the verify check does when
/// the decision fails.
fn session(boundary: &Boundary, probe: &str) -> Run {
    let allowed = ALLOWED.of(WRITTEN_PS * 1e-12);
    let (low, high) = decision_ends(WRITTEN_PS * 1e-12, allowed);
    let (start, end, stop) = search_bracket(WRITTEN_PS * 1e-12, allowed);
    let bisection = Bisection { width: end - start, max_widen: 0, tolerance: stop, ..Bisection::default() };
    let block = decide_block("stub", 2, low, high, &bisection, probe).unwrap();

    // an earlier probe left a failure in the text outcome
    let mut script =
        String::from("* decision test\n.control\nsetplot const\nlet u_total = 0\nlet u_lastfail = 0\nset u_passtext = 0\n");
    script.push_str("compose u_cslews values 1e-11 2e-11\ncompose u_dslews values 1e-11 2e-11\n");
    script.push_str(&format!(
        "let u_found = vector(4) * 0\nlet u_okv = vector(4) * 0\nlet u_given = 1\nlet u_given_centre = {WRITTEN_PS}e-12\n"
    ));
    script.push_str(&format!(
        "let u_i = 0\nlet u_j = 0\nlet u_k = 0\nlet u_written = {WRITTEN_PS}e-12\nlet u_threshold = {}e-12\nlet u_shift = {}e-12\n",
        boundary.threshold_ps, boundary.shift_ps
    ));
    script.push_str(&format!(
        "let u_lost = {}\nlet u_broken_low = {}\nlet u_broken_high = {}\n",
        boundary.lost as u8, boundary.broken_low as u8, boundary.broken_high as u8
    ));
    script.push_str(&block);
    script.push_str("\necho udlex session transients=$&u_total\nquit\n.endc\n.end\n");

    let text = ngspice(&script);
    let broken = boundary.broken_low || boundary.broken_high;
    assert!(broken || !text.lines().any(|line| line.starts_with("Error")), "ngspice error:\n{text}");
    let records = parse_log(&text, "stub").unwrap();
    let of = |kind: &str| records.iter().filter(|record| record.kind == kind).cloned().collect::<Vec<Record>>();
    let decisions = of("decision");
    let [decision] = decisions.as_slice() else { panic!("{} decision lines:\n{text}", decisions.len()) };
    let searches = of("constraint");
    assert!(searches.len() <= 1, "{} search results", searches.len());
    let total = of("session").first().expect("the session ended early").number("transients").unwrap();
    let place = records.iter().position(|record| record.kind == "decision").unwrap();
    let probes: Vec<Record> = records[..place].iter().filter(|record| record.kind == "probe").cloned().collect();
    println!(
        "boundary {} ps shift {} ps: pass {} status {} transients {}, search {}, session {total}",
        boundary.threshold_ps,
        boundary.shift_ps,
        decision.number("pass").unwrap(),
        decision.number("status").unwrap(),
        decision.number("transients").unwrap(),
        searches.first().map_or("none".to_string(), |search| format!(
            "status {} value {:e}",
            search.number("status").unwrap(),
            search.number("value").unwrap()
        ))
    );
    Run { decision: decision.clone(), probes, search: searches.first().cloned(), total, records }
}

fn decided(run: &Run) -> bool {
    run.decision.number("pass").unwrap() == 1.0
}

fn transients(record: &Record) -> f64 {
    record.number("transients").unwrap()
}

#[test]
fn a_boundary_just_inside_passes_in_four_transients() {
    for threshold in [95.6, 104.4] {
        let run = session(&Boundary::at(threshold), STUB_PROBE);
        assert!(decided(&run), "boundary {threshold} ps");
        assert_eq!(run.decision.number("status").unwrap(), 1.0);
        assert_eq!(transients(&run.decision), 4.0);
        assert_eq!(run.total, 4.0, "a decided middle is not searched");
        assert!(run.search.is_none());
        let offsets: Vec<f64> = run.probes.iter().map(|probe| probe.number("offset").unwrap() * 1e12).collect();
        for (offset, expected) in offsets.iter().zip([95.5, 104.5, 95.5, 104.5]) {
            assert!((offset - expected).abs() < 1e-6, "offsets {offsets:?}");
        }
    }
}

#[test]
fn a_boundary_just_outside_is_searched_for_its_ratio() {
    for threshold in [95.4, 104.6] {
        let run = session(&Boundary::at(threshold), STUB_PROBE);
        assert!(!decided(&run), "boundary {threshold} ps");
        let search = run.search.as_ref().expect("a failed decision is searched");
        assert_eq!(search.number("status").unwrap(), 1.0);
        assert_eq!(run.total, transients(&run.decision) + transients(search));

        // the search stops within a tenth of the allowed error above the boundary
        let ratio = ratio_of(&run.records, "constraint", 0, "stub@0", "stub", WRITTEN_PS * 1e-12, &ALLOWED).unwrap();
        let expected = (threshold - WRITTEN_PS).abs() / 5.0;
        println!("boundary {threshold} ps: ratio {ratio:.3}, {expected:.3} from the boundary");
        assert!((ratio - expected).abs() <= 0.1, "ratio {ratio} for boundary {threshold} ps");
    }
}

#[test]
fn a_boundary_that_moves_with_the_step_fails() {
    // at half the step the boundary moves past the upper end, or below the lower one
    for shift in [5.0, -5.0] {
        let run = session(&Boundary { shift_ps: shift, ..Boundary::at(WRITTEN_PS) }, STUB_PROBE);
        assert!(!decided(&run), "shift {shift} ps");
        assert!(transients(&run.decision) >= 3.0, "the maximum step alone passes");
        assert!(run.search.is_some());
    }

    // a move that stays inside the ends passes
    let run = session(&Boundary { shift_ps: 4.0, ..Boundary::at(WRITTEN_PS) }, STUB_PROBE);
    assert!(decided(&run));
}

#[test]
fn a_failed_run_at_either_end_fails() {
    let low = session(&Boundary { broken_low: true, ..Boundary::at(WRITTEN_PS) }, STUB_PROBE);
    let high = session(&Boundary { broken_high: true, ..Boundary::at(WRITTEN_PS) }, STUB_PROBE);
    for (end, run, probes) in [("lower", low, 1.0), ("upper", high, 2.0)] {
        assert!(!decided(&run), "a failed run at the {end} end passed");
        assert_eq!(run.decision.number("status").unwrap(), 8.0, "{end} end");
        assert_eq!(transients(&run.decision), probes, "{end} end");
        assert!(run.search.is_some(), "{end} end");
    }
}

#[test]
fn a_lost_stored_value_fails() {
    let run = session(&Boundary { lost: true, ..Boundary::at(WRITTEN_PS) }, STUB_PROBE);
    assert!(!decided(&run));
    assert_eq!(run.decision.number("status").unwrap(), 6.0);
    assert_eq!(transients(&run.decision), 2.0, "the decision stops at the upper end, which lost it");
    assert_eq!(run.search.as_ref().unwrap().number("status").unwrap(), 6.0);
}

/// A run with no circuit that passes from the offset `threshold` on.
fn threshold_probe(threshold_ps: f64) -> String {
    format!(
        "  let u_result = u_x ge {threshold_ps}e-12\n  set u_passtext = $&u_result\n  set u_heldtext = 1\n  \
         let u_pass = $u_passtext\n  let u_stateok = $u_heldtext\n"
    )
}

#[test]
fn a_probe_of_several_runs_is_decided_by_its_largest_boundary() {
    // one run far below the lower end and one inside pass, and every run is counted
    let probe = all_pass(&[threshold_probe(80.0), threshold_probe(103.0)]);
    let run = session(&Boundary::default(), &probe);
    assert!(decided(&run));
    assert_eq!(run.probes.len(), 4);
    assert!(transients(&run.decision) > 4.0, "the second runs are not counted");
    assert_eq!(run.total, transients(&run.decision));

    // one run above the upper end fails, in either order
    for thresholds in [[97.0, 106.0], [106.0, 97.0]] {
        let probe = all_pass(&[threshold_probe(thresholds[0]), threshold_probe(thresholds[1])]);
        let run = session(&Boundary::default(), &probe);
        assert!(!decided(&run), "runs from {thresholds:?} ps");
        assert!(run.search.is_some());
    }
}

#[test]
fn ends_that_are_not_in_order_are_refused() {
    for (low, high) in [(104.5e-12, 95.5e-12), (100e-12, 100e-12), (f64::NAN, 100e-12)] {
        let error = decide_block("stub", 2, low, high, &Bisection::default(), STUB_PROBE).unwrap_err();
        println!("ends {low:e} and {high:e}: {error}");
        assert!(error.to_string().contains("lower end below the upper one"), "{error}");
    }
}
