// Minimum pulse widths in ngspice

use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use udlex::cell::Cell;
use udlex::kit::{Kit, corner};
use udlex::sim::plan::{Bisection, Level, Plan, Side, Width, sides};
use udlex::sim::pulse_width::{point_block, probe_block, reference_block, waveform};
use udlex::sim::records::{Record, parse_log};
use udlex::sim::runner::run_session;
use udlex::sim::session::{Models, write_decks};
use udlex::sim::template::si;
use udlex::verify::pulse_width::{WidthPoint, decide, search};
use udlex::verify::{Allowed, Outcome};

const VDD: f64 = 1.2;
const PS: f64 = 1e-12;

fn plan() -> Plan {
    plan_of("sg13g2_dfrbp_1")
}

fn plan_of(name: &str) -> Plan {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let cell = Cell::named(root, name).unwrap();
    let mut plan = Plan::full(cell, corner("tt").unwrap());
    plan.delays = false;
    plan.capacitance = false;
    plan.tables.clear();
    plan
}

fn clock_high() -> Width {
    Width { pin: "CLK".into(), level: Level::High }
}

fn clock_low() -> Width {
    Width { pin: "CLK".into(), level: Level::Low }
}

fn clear_low() -> Width {
    Width { pin: "RESET_B".into(), level: Level::Low }
}

/// A session's log, and its records or the error that stopped it.
struct Session {
    log: String,
    result: Result<Vec<Record>, String>,
}

impl Session {
    fn records(&self) -> &[Record] {
        self.result.as_deref().unwrap_or_else(|error| panic!("{error}\n{}", self.log))
    }

    /// The numbers of the log lines that begin with `label`.
    fn lines(&self, label: &str) -> Vec<Vec<f64>> {
        self.log
            .lines()
            .filter_map(|line| line.strip_prefix(label))
            .map(|rest| rest.split_whitespace().map(|word| word.parse::<f64>().unwrap()).collect())
            .collect()
    }
}

/// Writes the width deck, with `saved` added to its saved nodes, and a control script around
/// `body` into a folder of its own, and runs ngspice there.
fn run(name: &str, plan: &Plan, saved: &str, body: &str) -> Session {
    static RUNS: AtomicUsize = AtomicUsize::new(0);
    let kit = Kit::from_env().expect("the ihp-sg13g2 kit must be under PDK_ROOT");
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
    let folder = std::env::temp_dir().join(format!(
        "udlex-width-{name}-{}-{}",
        std::process::id(),
        RUNS.fetch_add(1, Ordering::SeqCst)
    ));
    write_decks(&kit, plan, &netlist, &Models::Kit, &folder).unwrap();
    let deck = std::fs::read_to_string(folder.join("width.sp")).unwrap();
    std::fs::write(folder.join("width.sp"), deck.replace(".save ", &format!(".save {saved} "))).unwrap();

    let mut script =
        format!("* {name}\n.control\nset num_threads=1\nsetplot const\nlet u_total = 0\nsource width.sp\n");
    script.push_str(body);
    script.push_str("echo udlex session transients=$&u_total\nquit\n.endc\n.end\n");
    std::fs::write(folder.join("session.sp"), script).unwrap();
    println!("{name}: running {}", folder.display());
    let result = run_session(&folder).map_err(|error| format!("{error:#}"));
    let log = std::fs::read_to_string(folder.join("session.log")).unwrap_or_default();
    std::fs::remove_dir_all(&folder).ok();
    Session { log, result }
}

/// Draws a high clock pulse of width `width` at slew `slew`, prints its six time points
/// relative to the pulse start and the levels that the PWL takes there, and runs it.
fn draw(slew: f64, width: f64) -> String {
    let plan = plan();
    let mut body = format!("let u_i = 0\nlet u_sw = {}\nlet u_x = {}\nlet u_reach = 0\n", si(slew), si(width));
    body.push_str(&waveform(&plan, &clock_high(), None, "shape").unwrap());
    body.push_str(
        "\nlet u_d1 = (u_q1 - u_ps) * 1e12\nlet u_d2 = (u_q2 - u_ps) * 1e12\nlet u_d3 = (u_q3 - u_ps) * 1e12\n\
         let u_d4 = (u_q4 - u_ps) * 1e12\nlet u_d5 = (u_q5 - u_ps) * 1e12\nlet u_d6 = (u_q6 - u_ps) * 1e12\n\
         echo shape times $&u_d1 $&u_d2 $&u_d3 $&u_d4 $&u_d5 $&u_d6\n\
         echo shape shares $&u_f1 $&u_f2 $&u_f3 $&u_f4 $&u_f5 $&u_f6\n\
         let u_stop = u_q6 + 0.2e-9\nlet u_tail = u_tb + 0.2e-9\n\
         reset\ntran 1p $&u_stop 0 10p\n\
         let u_up = -1\nlet u_down = -1\nlet u_ten = -1\n\
         meas tran u_peak max v(clk) from=$&u_tail to=$&u_stop\n\
         meas tran u_up when v(clk)=0.6 rise=1 from=$&u_tail\n\
         meas tran u_down when v(clk)=0.6 fall=1 from=$&u_tail\n\
         meas tran u_ten when v(clk)=0.12 rise=1 from=$&u_tail\n\
         let u_up = (u_up - u_ps) * 1e12\nlet u_down = (u_down - u_ps) * 1e12\nlet u_ten = (u_ten - u_ps) * 1e12\n\
         echo shape drawn $&u_peak $&u_up $&u_down $&u_ten\n\
         setplot const\ndestroy all\nlet u_total = u_total + 1\n",
    );
    body
}

#[test]
fn a_pulse_shorter_than_its_ramps_is_a_clipped_triangle() {
    // ramps of 100 ps, and the 4.12 ns bracket end at 2.5 ns slew whose ramps last 4.17 ns
    let cases = [(60e-12, 250e-12), (60e-12, 100e-12), (60e-12, 40e-12), (60e-12, 0.0), (2.5e-9, 4.12e-9)];
    let mut body = String::new();
    for (slew, width) in cases {
        body.push_str(&draw(slew, width));
    }
    let session = run("shape", &plan(), "v(clk)", &body);
    session.records();
    let times = session.lines("shape times");
    let shares = session.lines("shape shares");
    let drawn = session.lines("shape drawn");
    assert_eq!((times.len(), shares.len(), drawn.len()), (cases.len(), cases.len(), cases.len()));

    for (index, (slew, width)) in cases.into_iter().enumerate() {
        let ramp = slew / 0.6 / PS;
        let width = width / PS;
        let apex = (0.5 + width / (2.0 * ramp)).min(1.0);
        println!(
            "slew {:.0} ps width {width:.0} ps: times {:?} shares {:?} drawn {:?}",
            slew / PS,
            times[index],
            shares[index],
            drawn[index]
        );
        assert!(times[index].windows(2).all(|pair| pair[1] > pair[0]), "times do not increase: {:?}", times[index]);
        assert!((times[index][0] + ramp / 2.0).abs() < 0.01, "the ramp starts half a ramp before the start");
        assert!((times[index][5] - width - ramp / 2.0).abs() < 0.01, "the ramp ends half a ramp after the end");

        // the drawn pulse crosses 50% at its start and end, peaks at the apex, and
        // reaches 10% a tenth of a ramp after it left the rail, so its edges keep their slope
        let [peak, up, down, ten] = drawn[index][..] else { panic!("{:?}", drawn[index]) };
        assert!((peak - apex * VDD).abs() < 1e-4, "peak {peak} V where {} V was expected", apex * VDD);
        if width > 0.0 {
            assert!(up.abs() < 0.05 && (down - width).abs() < 0.05, "50% at {up} and {down} ps");
        }
        assert!((ten - (-ramp / 2.0 + 0.1 * ramp)).abs() < 0.05, "10% at {ten} ps");
        assert!(shares[index].iter().all(|share| (0.0..=1.0).contains(share)));
        assert!((shares[index][2] - apex).abs() < 1e-5);
    }

    // width 0 peaks at exactly half of VDD
    assert!((drawn[3][0] - 0.5 * VDD).abs() < 1e-4, "{:?}", drawn[3]);
    // at the ramp, the two knees meet at VDD in the middle
    assert!((times[1][2] - 50.0).abs() < 0.01 && (drawn[1][0] - VDD).abs() < 1e-4, "{:?}", times[1]);
}

#[test]
fn a_width_of_minus_one_ramp_or_less_draws_no_pulse() {
    let body = draw(60e-12, -100e-12) + &draw(60e-12, -150e-12) + &draw(60e-12, -60e-12);
    let session = run("no-pulse", &plan(), "v(clk)", &body);
    session.records();
    let times = session.lines("shape times");
    let drawn = session.lines("shape drawn");
    for index in 0..2 {
        assert!(times[index].windows(2).all(|pair| pair[1] > pair[0]), "{:?}", times[index]);
        assert!(drawn[index][0].abs() < 1e-6, "the clock rose to {} V", drawn[index][0]);
    }

    // at minus 60 ps a fifth of the swing is left
    assert!((drawn[2][0] - 0.2 * VDD).abs() < 1e-4, "{:?}", drawn[2]);
}

#[test]
fn time_points_that_go_backwards_stop_the_session() {
    let plan = plan();
    let mut body = String::from("let u_i = 4\nlet u_sw = 2.5e-9\nlet u_x = 4.12e-9\nlet u_reach = 0\n");
    let wave = waveform(&plan, &clock_high(), None, "min_pulse_width:CLK:high").unwrap();
    let knee = "  let u_wt_clk_8 = u_q4\n";
    assert!(wave.contains(knee));

    // draw the ramps as straight lines from the pulse's 50% points, as a PWL without the
    // triangle would, so the falling ramp begins before the rising one ends
    body.push_str(&wave.replace(knee, "  let u_wt_clk_7 = u_ps + u_r / 2\n  let u_wt_clk_8 = u_ps + u_x - u_r / 2\n"));
    body.push_str("\nreset\ntran 1p 10n 0 10p\nlet u_total = u_total + 1\n");
    let session = run("backwards", &plan, "", &body);

    let error = session.result.as_ref().unwrap_err();
    println!("{error}");
    assert!(error.contains("the PWL time points of vclk do not increase"), "{error}");
    assert!(!session.log.contains("No. of Data Rows"), "a transient ran:\n{}", session.log);
    let line = session.log.lines().find(|line| line.starts_with("udlex width")).unwrap();
    assert!(line.contains("table=min_pulse_width:CLK:high i=4 ") && line.ends_with("status=7"), "{line}");
}

/// One probe of each kind at a 10 ps slew, at width 0 and at 1 ns, with the levels it read.
#[test]
fn a_pulse_that_is_too_short_fails_by_its_outcome_on_q() {
    let mut plan = plan();
    plan.widths = vec![clock_high(), clock_low(), clear_low()];
    let mut body = reference_block(&plan, &[10e-12]).unwrap();
    body.push_str("setplot const\nlet u_i = 0\nlet u_sw = 1e-11\nlet u_reach = 1.25e-9\nlet u_tmax = 1e-11\n");
    body.push_str("let u_tref = u_wtrefs[0]\nlet u_qslew = u_wqslews[0]\n");
    let widths = [clock_high(), clock_low(), clear_low()];
    for width in &widths {
        body.push_str(&format!("alterparam stored = {}\n", width.stored(&plan.cell).unwrap()));
        let side = width.sides(&plan.cell).unwrap().first().copied();
        for value in ["0", "1e-9"] {
            body.push_str(&format!("let u_x = {value}\n"));
            body.push_str(&probe_block(&plan, width, side).unwrap());
            body.push_str(
                "\nlet u_total = u_total + 1\necho outcome $&u_x $&u_pass $&u_stateok $&u_wobs $&u_wmin $&u_wmax\n",
            );
        }
    }
    let session = run("outcome", &plan, "", &body);
    session.records();
    let outcomes = session.lines("outcome");
    assert_eq!(outcomes.len(), 6);
    for (index, width) in widths.iter().enumerate() {
        let (short, long) = (&outcomes[2 * index], &outcomes[2 * index + 1]);
        println!("{}: width 0 gives {short:?}, 1 ns gives {long:?}", width.name());
        assert_eq!(
            (short[1], short[2]),
            (0.0, 1.0),
            "{}: a pulse of width 0 must fail with the value stored",
            width.name()
        );
        assert_eq!((long[1], long[2]), (1.0, 1.0), "{}: a 1 ns pulse must pass", width.name());
        if index < 2 {
            // Q never left ground
            assert!(short[3] < 0.1 * VDD && short[4] < 0.1 * VDD, "{short:?}");
        } else {
            // Q stayed at VDD
            assert!(short[5] > 0.9 * VDD, "{short:?}");
        }
    }
}

/// Probes of the low SET_B pulse of sg13g2_sdfbbp_1 at a 10 ps slew in every side state, at
/// width 0 and at 1 ns. The preset must take the stored 0 to 1, so Q is judged rising.
#[test]
fn a_preset_pulse_is_judged_by_a_rising_q() {
    let mut plan = plan_of("sg13g2_sdfbbp_1");
    let set = Width { pin: "SET_B".into(), level: Level::Low };
    plan.widths = vec![set.clone()];
    assert_eq!(set.stored(&plan.cell).unwrap(), 0);
    let mut body =
        String::from("setplot const\nlet u_i = 0\nlet u_sw = 1e-11\nlet u_reach = 1.25e-9\nlet u_tmax = 1e-11\n");
    body.push_str("alterparam stored = 0\n");
    let sides: Vec<Side> = sides();
    for side in &sides {
        for value in ["0", "1e-9"] {
            body.push_str(&format!("let u_x = {value}\n"));
            body.push_str(&probe_block(&plan, &set, Some(*side)).unwrap());
            body.push_str(
                "\nlet u_total = u_total + 1\necho outcome $&u_x $&u_pass $&u_stateok $&u_wobs $&u_wmin $&u_wmax\n",
            );
        }
    }
    let session = run("preset", &plan, "", &body);
    session.records();
    let outcomes = session.lines("outcome");
    assert_eq!(outcomes.len(), 2 * sides.len());
    for (index, side) in sides.iter().enumerate() {
        let (short, long) = (&outcomes[2 * index], &outcomes[2 * index + 1]);
        println!("SET_B low with CLK={} D={}: width 0 gives {short:?}, 1 ns gives {long:?}", side.clock, side.data);

        // Q stays at ground after no pulse, and rises to VDD after a long one
        assert_eq!((short[1], short[2]), (0.0, 1.0), "{side:?}: a pulse of width 0 must fail with 0 stored");
        assert!(short[3] < 0.1 * VDD && short[5] < 0.1 * VDD, "{side:?}: {short:?}");
        assert_eq!((long[1], long[2]), (1.0, 1.0), "{side:?}: a 1 ns pulse must pass");
        assert!(long[3] > 0.9 * VDD && long[4] > 0.9 * VDD, "{side:?}: {long:?}");
    }
}

/// Searches the high clock pulse at a 10 ps slew from the first bracket, which must widen,
/// and again from brackets of 0.49 and 0.51 ps about the boundary found.
#[test]
fn the_controller_widens_and_stops_at_the_tolerance() {
    let mut plan = plan();
    plan.widths = vec![clock_high()];
    let mut body = reference_block(&plan, &[10e-12]).unwrap();
    body.push_str(
        "setplot const\nlet u_found = vector(4) * 0\nlet u_okv = vector(4) * 0\ncompose u_dslews values 1e-11 1e-11\n",
    );
    body.push_str("let u_i = 0\nlet u_j = 0\nlet u_k = 0\nlet u_sw = 1e-11\nlet u_col = 0\nlet u_given = 0\nlet u_given_centre = 0\n");
    body.push_str(&point_block(&plan, &clock_high(), &Bisection::default()).unwrap());
    for (index, width) in [0.49e-12, 0.51e-12].into_iter().enumerate() {
        let bisection = Bisection { width, ..Bisection::default() };
        body.push_str(&format!(
            "\nsetplot const\nlet u_given = 1\nlet u_given_centre = (u_hi + u_lo) / 2\nlet u_i = {}\nlet u_k = {}\n",
            index + 1,
            index + 1
        ));
        body.push_str(&point_block(&plan, &clock_high(), &bisection).unwrap());
    }
    let session = run("controller", &plan, "", &body);
    let results: Vec<&Record> = session.records().iter().filter(|record| record.kind == "width").collect();
    assert_eq!(results.len(), 3);
    for result in &results {
        println!("{:?}", result.fields);
        assert_eq!(result.number("status").unwrap(), 1.0, "{}", result.source);
    }

    // the boundary lies past the first bracket of 0 to 100 ps
    let first = results[0];
    assert!(first.number("widen").unwrap() >= 1.0);
    assert!(first.number("value").unwrap() > 100.0 * PS);
    assert_eq!(first.number("transients").unwrap(), 12.0 + first.number("widen").unwrap());
    assert!(first.number("value").unwrap() - first.number("low").unwrap() < 0.5 * PS);

    // 0.49 ps is not halved: two ends and two reruns; 0.51 ps is halved once
    assert_eq!(results[1].number("transients").unwrap(), 4.0);
    assert_eq!(results[2].number("transients").unwrap(), 5.0);
    for result in &results[1..] {
        assert!((result.number("value").unwrap() - first.number("value").unwrap()).abs() < 0.5 * PS);
    }
}

/// The committed sample measurements fit every width table of the cell, the RESET_B table from
/// its four side states, and the same records stripped of their side states fail it.
#[test]
fn the_sample_fixture_fits_every_width() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let plan = plan();
    let records = udlex::sim::records::read_jsonl(&root.join("tests/cases/sample/sg13g2_dfrbp_1.tt.jsonl")).unwrap();
    let prefix = "arc:sg13g2_dfrbp_1/tt/";

    let (timing, left_out) = udlex::char::pulse_width::timing(&plan.cell, "CLK", &plan.grids, &records, &[], prefix);
    assert!(left_out.is_empty(), "{left_out:?}");
    assert_eq!(timing.unwrap().groups().count(), 2);
    let (timing, left_out) =
        udlex::char::pulse_width::timing(&plan.cell, "RESET_B", &plan.grids, &records, &[], prefix);
    assert!(left_out.is_empty(), "{left_out:?}");
    let timing = timing.expect("the RESET_B width is written");
    let table = timing.groups().next().unwrap();
    let values = udlex::liberty::numbers(&table.get_complex("values").unwrap()[0]).unwrap();
    println!("RESET_B low widths: {values:?}");
    assert!((values[0] - 0.0933594).abs() < 1e-7, "10 ps slew gives {} ns, run L gave 0.0933594 ns", values[0]);

    // without side states its records fail the table
    let stripped: Vec<_> = records
        .iter()
        .cloned()
        .map(|mut record| {
            if record.kind == "width" {
                record.fields.remove("clock");
            }
            record
        })
        .collect();
    let (timing, left_out) =
        udlex::char::pulse_width::timing(&plan.cell, "RESET_B", &plan.grids, &stripped, &[], prefix);
    println!("without side states: {left_out:?}");
    assert!(timing.is_none());
    assert!(left_out[0].reason.contains("no side state"), "{left_out:?}");
}

/// Searches the low RESET_B pulse of sg13g2_dfrbpq_2 at a 10 ps slew as the verify bench does,
/// once about the width of its CLK high states and once about that of its CLK low states,
/// which was all the earlier table held. `udlex sim --cell sg13g2_dfrbpq_2 --corner tt
/// --tables min_pulse_width:RESET_B:low` found 90.625 ps with CLK high and 75.0 ps with CLK
/// low there, in both D states.
#[test]
fn verify_judges_a_clear_width_by_its_largest_side_state() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env().expect("the ihp-sg13g2 kit must be under PDK_ROOT");
    let cell = Cell::named(root, "sg13g2_dfrbpq_2").unwrap();
    let allowed = Allowed::from_limits(&root.join("signoff/udlex.limits.toml"), "tt").unwrap();
    let points = [
        WidthPoint { width: clear_low(), slew: 10e-12, written: 90.625e-12 },
        WidthPoint { width: clear_low(), slew: 10e-12, written: 75.0e-12 },
    ];
    let folder = std::env::temp_dir().join(format!("udlex-width-verify-{}", std::process::id()));
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
    let ratios = search(&kit, cell, corner("tt").unwrap(), &netlist, &Models::Kit, &points, &allowed, &folder).unwrap();
    std::fs::remove_dir_all(&folder).ok();
    println!("ratios {ratios:?}");

    // the CLK high states fail at both ends of the bracket about 75 ps
    assert!(ratios[0].1 <= 0.25, "the largest width searched again gives {}", ratios[0].1);
    assert_eq!(ratios[1].1, 2.0, "the width of the CLK low states alone passes");
}

/// Decides the same two clear widths as an interval middle. The first passes in one decision
/// over the four side states, and the second, which lies below the CLK high states, is searched
/// in every side state and gives 2.
#[test]
fn verify_decides_a_clear_width_over_its_side_states() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env().expect("the ihp-sg13g2 kit must be under PDK_ROOT");
    let cell = Cell::named(root, "sg13g2_dfrbpq_2").unwrap();
    let allowed = Allowed::from_limits(&root.join("signoff/udlex.limits.toml"), "tt").unwrap();
    let points = [
        WidthPoint { width: clear_low(), slew: 10e-12, written: 90.625e-12 },
        WidthPoint { width: clear_low(), slew: 10e-12, written: 75.0e-12 },
    ];
    let folder = std::env::temp_dir().join(format!("udlex-width-decide-{}", std::process::id()));
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
    let outcomes =
        decide(&kit, cell, corner("tt").unwrap(), &netlist, &Models::Kit, &points, &allowed, &folder).unwrap();
    let mut records = Vec::new();
    for part in 0..2 {
        let log = std::fs::read_to_string(folder.join(format!("width{part}/session.log"))).unwrap();
        records.extend(parse_log(&log, "session.log").unwrap());
    }
    std::fs::remove_dir_all(&folder).ok();
    println!("outcomes {outcomes:?}");

    let decisions: Vec<&Record> = records.iter().filter(|record| record.kind == "decision").collect();
    for decision in &decisions {
        println!("{:?}", decision.fields);
    }
    assert_eq!(outcomes[0].1, Outcome::Decided);
    assert_eq!(outcomes[1].1, Outcome::Searched(2.0));
    let first = decisions.iter().find(|decision| decision.number("pass").unwrap() == 1.0).unwrap();
    // both upper ends run all four side states; a lower end stops at its first failing state
    let runs = first.number("transients").unwrap();
    assert!((10.0..=16.0).contains(&runs), "{runs} runs: four side states at each upper end and one to four at each lower");
    let searched = records.iter().filter(|record| record.kind == "width").count();
    assert_eq!(searched, 4, "only the second width is searched, once in each side state");
}

/// Adds fitted pulse-width tables to the committed library of the cell and times a flip-flop
/// with a clock too fast for either phase in OpenSTA, which must read the library without a
/// warning and require the written widths at the clock's slew.
#[test]
fn opensta_reads_the_widths_and_checks_the_clock_pulses() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let plan = plan();
    let mut lines = Vec::new();
    for (table, values) in [
        ("CLK:high", [0.111, 0.118, 0.136, 0.209, 0.263, 0.357, 0.427, 0.532, 0.613]),
        ("CLK:low", [0.135, 0.134, 0.146, 0.199, 0.237, 0.297, 0.339, 0.399, 0.442]),
        ("RESET_B:low", [0.090, 0.106, 0.136, 0.206, 0.254, 0.334, 0.394, 0.489, 0.566]),
    ] {
        for (i, value) in values.into_iter().enumerate() {
            // the clear table takes its largest side state, the CLK high ones here
            let sides: Vec<(String, f64)> = if table.starts_with("RESET_B") {
                sides()
                    .iter()
                    .map(|side| {
                        (format!(" clock={} data={}", side.clock, side.data), value * (0.8 + 0.2 * side.clock as f64))
                    })
                    .collect()
            } else {
                vec![(String::new(), value)]
            };
            for (side, value) in sides {
                let line = format!(
                    "udlex width table=min_pulse_width:{table} i={i}{side} value={value}e-9 low=0 widen=0 transients=12 status=1"
                );
                lines.push(udlex::sim::records::parse_line(&line, "fitted").unwrap().unwrap());
            }
        }
    }
    let mut library = udlex::liberty::read_file(&root.join("lib/tt/sg13g2_dfrbp_1.lib")).unwrap();
    let first_cell = library
        .items
        .iter()
        .position(|item| matches!(item, udlex::liberty::Item::Group(group) if group.kind == "cell"))
        .unwrap();
    for template in udlex::char::pulse_width::templates(&plan.cell, &plan.grids).unwrap() {
        library.items.insert(first_cell, udlex::liberty::Item::Group(template));
    }
    let cell = library.group_mut("cell", "sg13g2_dfrbp_1").unwrap();
    for pin in ["CLK", "RESET_B"] {
        let (timing, left_out) =
            udlex::char::pulse_width::timing(&plan.cell, pin, &plan.grids, &lines, &[], "arc:sg13g2_dfrbp_1/tt/");
        assert!(left_out.is_empty(), "{left_out:?}");

        // Put these widths in place of the committed ones
        let group = cell.group_mut("pin", pin).unwrap();
        group.items.retain(|item| {
            !matches!(item, udlex::liberty::Item::Group(timing)
                if timing.kind == "timing" && timing.get("timing_type").map(|kind| kind.text()) == Some("min_pulse_width"))
        });
        group.push(timing.unwrap());
    }

    let folder = std::env::temp_dir().join(format!("udlex-width-sta-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    udlex::liberty::write_file(&library, &folder.join("widths.lib")).unwrap();
    std::fs::write(
        folder.join("tiny.v"),
        "module tiny (clk, d, rst_n, q);\n  input clk, d, rst_n;\n  output q;\n  wire qn;\n  \
         sg13g2_dfrbp_1 r0 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N(qn));\nendmodule\n",
    )
    .unwrap();
    std::fs::write(
        folder.join("check.tcl"),
        "read_liberty widths.lib\nread_verilog tiny.v\nlink_design tiny\n\
         create_clock -name clk -period 0.3 [get_ports clk]\nset_clock_transition 0.25 [get_clocks clk]\n\
         report_check_types -min_pulse_width -violators -digits 4\n",
    )
    .unwrap();
    let output = std::process::Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "check.tcl"])
        .current_dir(&folder)
        .output()
        .expect("OpenSTA (sta) is not on PATH");
    let said = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    std::fs::remove_dir_all(&folder).ok();
    println!("{said}");
    assert!(output.status.success());
    assert!(!said.contains("Warning") && !said.contains("Error"), "{said}");

    // at 0.25 ns, the fourth slew of the grid, the high pulse needs 0.209 ns and the low 0.199 ns
    let required = |level: &str| -> Vec<String> {
        let label = format!("r0/CLK ({level})");
        said.lines()
            .filter_map(|line| line.strip_prefix(&label))
            .map(|rest| rest.split_whitespace().next().unwrap().to_string())
            .collect()
    };
    assert_eq!(required("high"), ["0.2090"], "{said}");
    assert_eq!(required("low"), ["0.1990"], "{said}");
}
