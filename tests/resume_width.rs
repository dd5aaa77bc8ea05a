// A killed pulse-width session resumed

mod common;

use common::runs::{Project, values};

const TABLE: &str = "min_pulse_width:RESET_B:low";

/// A --tables session of the RESET_B pulse width, two slews in four side states each, killed
/// after the first side state of the second slew and resumed, ends with the same records and
/// transient count as the same session run whole beside it. The cut slew is searched again in
/// every side state, each centred on the same side state at the first slew.
#[test]
fn a_killed_width_session_resumed_ends_as_a_whole_one() {
    let whole = Project::new("resume_width_whole", "[0.01, 0.1]", &[]);
    let killed = Project::new("resume_width_killed", "[0.01, 0.1]", &[]);
    let args = ["--tables", TABLE];
    let uninterrupted = whole.start("whole", &args);
    let mut first = killed.start("first", &args);
    first.wait_for(&format!("{TABLE}: 5 of 8 points"));
    first.kill_ngspice();
    let run = first.finish();
    assert!(!run.ok, "the killed session succeeded");

    let resumed = killed.run(&["--tables", TABLE, "--resume"]);
    assert!(resumed.ok, "{}", resumed.stderr);
    let whole_run = uninterrupted.finish();
    assert!(whole_run.ok, "{}", whole_run.stderr);

    // the records of the cut slew come again in the order of the whole session
    let (expected, found) = (values(&whole.measures()), values(&killed.measures()));
    let widths = found
        .iter()
        .filter(|record| record.kind == "width" && record.text("table").is_ok_and(|name| name == TABLE))
        .count();
    println!("{} records, {widths} widths", found.len());
    assert_eq!(widths, 8);
    assert_eq!(found.len(), expected.len());
    for (number, (found, expected)) in found.iter().zip(&expected).enumerate() {
        assert_eq!(found, expected, "record {} differs", number + 1);
    }
    let count = |text: &str| {
        text.lines().find(|line| line.contains(" ran ")).map(|line| line.rsplit_once(" ran ").unwrap().1.to_string())
    };
    assert_eq!(count(&resumed.stdout), count(&whole_run.stdout));
    assert!(count(&resumed.stdout).is_some(), "the resumed session reported no transient count");
}
