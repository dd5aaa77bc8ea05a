// A killed session resumed

mod common;

use std::path::{Path, PathBuf};

use common::runs::{Project, Run, values};

const TABLE: &str = "setup_rising:D:rise";

/// The transient count of a session's report.
fn transients(run: &Run) -> String {
    let line = run.stdout.lines().find(|line| line.contains(" ran ") && line.ends_with(" transients"));
    line.expect("the session reported no transient count").rsplit_once(" ran ").unwrap().1.to_string()
}

/// Links the kit under the project with a copy of its cell netlist, which the test can
/// change, and returns the copy.
fn kit_copy(project: &mut Project) -> PathBuf {
    let real = Path::new(&std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set")).join("ihp-sg13g2");
    let kit = project.root.join("pdk/ihp-sg13g2");
    let cells = "libs.ref/sg13g2_stdcell";
    std::fs::create_dir_all(kit.join(cells).join("spice")).unwrap();
    std::os::unix::fs::symlink(real.join("libs.tech"), kit.join("libs.tech")).unwrap();
    for part in ["lef", "lib"] {
        std::os::unix::fs::symlink(real.join(cells).join(part), kit.join(cells).join(part)).unwrap();
    }
    let netlist = kit.join(cells).join("spice/sg13g2_stdcell.spice");
    std::fs::copy(real.join(cells).join("spice/sg13g2_stdcell.spice"), &netlist).unwrap();
    project.pdk_root = Some(project.root.join("pdk"));
    netlist
}

/// The netlist with the first device of sg13g2_dfrbp_1 1 nm longer.
fn lengthened(text: &str) -> String {
    let cell = text.find(".subckt sg13g2_dfrbp_1 ").expect("the netlist holds sg13g2_dfrbp_1");
    let device = cell + text[cell..].find(" l=130.00n ").expect("sg13g2_dfrbp_1 has a 130 nm device");
    format!("{} l=131.00n {}", &text[..device], &text[device + " l=130.00n ".len()..])
}

/// A --tables session on a 3 by 3 grid, killed after its fourth point and resumed, ends with
/// the same records and transient count as the same session run whole beside it. The
/// remaining brackets are centred on points found before and after the kill: (1, 1) on
/// (1, 0), (1, 2) extrapolated from (1, 1) and (1, 0), (2, 0) from (1, 0) and (0, 0). A resume
/// is refused while the session script or the cell netlist differs from the killed session's.
#[test]
fn a_killed_session_resumed_ends_as_a_whole_one() {
    let grid = "[0.01, 0.4, 2.5]";
    let mut whole = Project::new("resume_whole", "[0.01, 2.5]", &[(TABLE, grid)]);
    let mut killed = Project::new("resume_killed", "[0.01, 2.5]", &[(TABLE, grid)]);
    kit_copy(&mut whole);
    let netlist = kit_copy(&mut killed);
    let args = ["--tables", TABLE];
    let uninterrupted = whole.start("whole", &args);
    let mut first = killed.start("first", &args);
    first.wait_for(&format!("{TABLE}: 4 of 9 points"));
    first.kill_ngspice();
    let run = first.finish();
    assert!(!run.ok, "the killed session succeeded");
    let earlier = std::fs::read(killed.partial()).expect("the killed session left no partial file");

    // a changed script or netlist is refused, and the partial file stays as it was
    let run = killed.run(&["--tables", TABLE, "--resume", "--criterion", "level"]);
    assert!(!run.ok && run.stderr.contains("cannot be resumed") && run.stderr.contains("session.sp"), "{}", run.stderr);
    let text = std::fs::read_to_string(&netlist).unwrap();
    std::fs::write(&netlist, lengthened(&text)).unwrap();
    let run = killed.run(&["--tables", TABLE, "--resume"]);
    assert!(!run.ok && run.stderr.contains("cell.sp") && !run.stderr.contains("session.sp"), "{}", run.stderr);
    std::fs::write(&netlist, text).unwrap();
    assert_eq!(std::fs::read(killed.partial()).unwrap(), earlier, "a refused resume changed the partial file");

    // the resumed session ends as the whole one
    let resumed = killed.run(&["--tables", TABLE, "--resume"]);
    assert!(resumed.ok, "{}", resumed.stderr);
    assert!(resumed.stdout.contains("udlex sim: resuming "), "{}", resumed.stdout);
    let whole_run = uninterrupted.finish();
    assert!(whole_run.ok, "{}", whole_run.stderr);
    let (expected, found) = (values(&whole.measures()), values(&killed.measures()));
    let points = found
        .iter()
        .filter(|record| record.kind == "constraint" && record.text("table").is_ok_and(|name| name == TABLE));
    println!("{} records, {} points of {TABLE}", found.len(), points.count());
    assert_eq!(found.len(), expected.len());
    for (number, (found, expected)) in found.iter().zip(&expected).enumerate() {
        assert_eq!(found, expected, "record {} differs", number + 1);
    }
    assert_eq!(transients(&resumed), transients(&whole_run));
    assert!(!killed.partial().exists() && !killed.lock().exists());

    // both logs stay, each cited by the records it printed
    let log = |name: &str| killed.folder().join("tables").join(name);
    assert!(log("session-1.log").exists() && log("session-2.log").exists());
}
