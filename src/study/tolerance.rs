// Tolerance study of the constraint searches

use crate::cell::Cell;
use crate::kit::{Corner, Kit};
use crate::sim::constraint::{capture_block, check_block, opening, switch_pin};
use crate::sim::plan::{Accuracy, Plan, Reload, TableGrid};
use crate::sim::points;
use crate::sim::records::{Record, read_jsonl};
use crate::sim::runner::run_session;
use crate::sim::template::{compose, si};
use crate::sim::session::{Models, write_decks};
use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// The final bracket of a search that starts 100 ps wide and is halved eight times.
pub const QUANTUM: f64 = 100e-12 / 256.0;

/// Simulator settings of one candidate.
#[derive(Clone, Debug, PartialEq)]
pub struct Setting {
    pub name: String,
    pub accuracy: Accuracy,
    pub step: f64,
    pub rerun_step: f64,
    pub reload: Reload,
}

impl Setting {
    fn new(reltol: f64, trtol: f64, step_ps: f64, reload: Reload) -> Setting {
        let route = if reload == Reload::EveryProbe { "reset" } else { "alter" };
        Setting {
            name: format!("reltol={reltol:e} trtol={trtol} step={step_ps}/{}ps {route}", step_ps / 2.0),
            accuracy: Accuracy { reltol, trtol },
            step: step_ps * 1e-12,
            rerun_step: step_ps * 0.5e-12,
            reload,
        }
    }

    /// A name that serves as a folder name.
    pub fn folder(&self) -> String {
        self.name.chars().map(|letter| if letter.is_ascii_alphanumeric() || letter == '.' { letter } else { '_' }).collect()
    }
}

/// The fixed settings of the study: the reference first, then today's settings with a reset
/// before every probe, the same with the data edge moved by alter, and the candidates.
pub fn settings() -> Vec<Setting> {
    let mut list = vec![
        Setting::new(1e-7, 0.3, 2.0, Reload::EveryProbe),
        Setting::new(1e-6, 0.3, 10.0, Reload::EveryProbe),
        Setting::new(1e-6, 0.3, 10.0, Reload::OnChange),
    ];
    for (reltol, trtol, step) in [
        (1e-6, 1.0, 10.0),
        (1e-6, 3.0, 10.0),
        (1e-5, 0.3, 10.0),
        (1e-5, 1.0, 10.0),
        (1e-5, 3.0, 10.0),
        (1e-5, 7.0, 10.0),
        (1e-5, 0.3, 20.0),
        (1e-5, 1.0, 20.0),
        (1e-4, 0.3, 10.0),
        (1e-4, 1.0, 10.0),
        (1e-4, 3.0, 10.0),
        (1e-4, 0.3, 20.0),
    ] {
        list.push(Setting::new(reltol, trtol, step, Reload::OnChange));
    }
    list
}

/// One searched point of one setting.
#[derive(Clone, Debug, PartialEq)]
pub struct Found {
    pub table: String,
    pub row: usize,
    pub column: usize,
    pub value: f64,
    pub status: i64,
}

/// What one session of one setting and table gave.
#[derive(Clone, Debug)]
pub struct Session {
    pub setting: usize,
    pub table: String,
    pub seconds: f64,
    pub transients: f64,
    pub time_points: f64,
    pub found: Vec<Found>,
}

/// A setting's points against the reference.
#[derive(Clone, Debug, PartialEq)]
pub struct Judgement {
    pub points: usize,
    /// Points whose boundary lies more than one quantum from the reference's
    pub off: Vec<(String, f64)>,
    /// Points whose half-step reruns changed an outcome, or whose search failed otherwise
    pub failed: Vec<(String, i64)>,
    pub worst: f64,
}

impl Judgement {
    pub fn keeps(&self) -> bool {
        self.off.is_empty() && self.failed.is_empty()
    }
}

/// Judges the points of a setting against the reference's. Every reference point must have
/// exactly one result in the setting, and the reference itself must have found every point.
pub fn judge(reference: &[Found], setting: &[Found]) -> Result<Judgement> {
    if reference.is_empty() {
        bail!("the reference has no point");
    }
    let mut judgement = Judgement { points: reference.len(), off: Vec::new(), failed: Vec::new(), worst: 0.0 };
    for point in reference {
        let name = format!("{} ({}, {})", point.table, point.row, point.column);
        if point.status != 1 {
            bail!("the reference search of {name} ended with status {}", point.status);
        }
        let matches: Vec<&Found> = setting
            .iter()
            .filter(|other| other.table == point.table && other.row == point.row && other.column == point.column)
            .collect();
        let [other] = matches.as_slice() else {
            bail!("{name} has {} results where one is needed", matches.len());
        };
        if other.status != 1 {
            judgement.failed.push((name, other.status));
            continue;
        }
        let distance = (other.value - point.value).abs();
        judgement.worst = judgement.worst.max(distance);
        if distance > QUANTUM * 1.001 {
            judgement.off.push((name, other.value - point.value));
        }
    }
    if setting.len() != reference.len() {
        bail!("the setting has {} points where the reference has {}", setting.len(), reference.len());
    }
    Ok(judgement)
}

/// The fastest setting that keeps every boundary, by seconds a transient, the reference and
/// `excluded` left aside. None when no setting keeps them.
pub fn fastest(costs: &[(usize, f64, bool)]) -> Option<usize> {
    let mut best: Option<(usize, f64)> = None;
    for &(setting, seconds, keeps) in costs {
        if keeps && best.is_none_or(|(_, least)| seconds < least) {
            best = Some((setting, seconds));
        }
    }
    best.map(|(setting, _)| setting)
}

/// The constraint results of a session.
pub fn found(records: &[Record]) -> Result<Vec<Found>> {
    let mut found = Vec::new();
    for record in records.iter().filter(|record| record.kind == "constraint") {
        found.push(Found {
            table: record.text("table")?,
            row: record.number("i")? as usize,
            column: record.number("j")? as usize,
            value: record.number("value")?,
            status: record.number("status")? as i64,
        });
    }
    Ok(found)
}

/// The time points of every transient of a session log, from ngspice's data row counts.
pub fn time_points(log: &str) -> Result<Vec<f64>> {
    let mut rows = Vec::new();
    for line in log.lines().filter(|line| line.trim_start().starts_with("No. of Data Rows")) {
        let count = line
            .split(':')
            .nth(1)
            .and_then(|text| text.trim().parse::<f64>().ok())
            .with_context(|| format!("unreadable data row count: {line}"))?;
        rows.push(count);
    }
    if rows.is_empty() {
        bail!("the session log holds no data row count");
    }
    Ok(rows)
}

/// What the study was asked for.
pub struct Options {
    pub cell: Cell,
    pub corner: Corner,
    pub tables: Vec<String>,
    pub measured: PathBuf,
    pub folder: PathBuf,
    pub jobs: usize,
}

/// Runs every setting on the grid points that the unseen verify points of each table read
/// from, each search centred on its value in `measured`, one session a setting and table.
pub fn run(kit: &Kit, options: &Options) -> Result<Vec<Session>> {
    let kept = read_jsonl(&options.measured)?;
    let netlist = std::fs::read_to_string(kit.netlist()).context("reading the kit netlist")?;
    let settings = settings();
    let mut work = Vec::new();
    for (index, _) in settings.iter().enumerate() {
        for table in &options.tables {
            work.push((index, table.clone()));
        }
    }
    crate::progress!("udlex study: {} sessions, {} at a time", work.len(), options.jobs);

    let pool = rayon::ThreadPoolBuilder::new().num_threads(options.jobs).build()?;
    let started = Instant::now();
    let sessions: Vec<Result<Session>> = pool.install(|| {
        work.par_iter()
            .with_max_len(1)
            .map(|(index, table)| {
                let setting = &settings[*index];
                let session = one(kit, options, &options.folder, &netlist, &kept, *index, setting, table)?;
                crate::progress!(
                    "udlex study: {} {table}: {} transients in {:.0} s, {:.0} s since the start",
                    setting.name,
                    session.transients,
                    session.seconds,
                    started.elapsed().as_secs_f64()
                );
                Ok(session)
            })
            .collect()
    });
    sessions.into_iter().collect()
}

#[allow(clippy::too_many_arguments)]
fn one(
    kit: &Kit,
    options: &Options,
    root: &Path,
    netlist: &str,
    kept: &[Record],
    index: usize,
    setting: &Setting,
    table: &str,
) -> Result<Session> {
    let mut plan = Plan::full(options.cell.clone(), options.corner.clone()).only_tables(&[table.to_string()])?;
    plan.accuracy = setting.accuracy;
    plan.reload = setting.reload;
    plan.bisection.step = setting.step;
    plan.bisection.rerun_step = setting.rerun_step;
    let spec = plan.tables[0].clone();
    let grid = plan.grids.table(table);
    let chosen = points::earlier(table, &points::unseen(grid)?, kept)?;
    let place = root.join(setting.folder()).join(table.replace(':', "_"));
    let nets = write_decks(kit, &plan, netlist, &Models::Kit, &place)?;
    std::fs::write(place.join("session.sp"), points::control_script(&plan, &nets, &[(spec, chosen)], &crate::sim::resume::Done::default())?)?;
    let start = Instant::now();
    let records = run_session(&place)?;
    let seconds = start.elapsed().as_secs_f64();
    let session = records.iter().find(|record| record.kind == "session").context("no transient count")?;
    let rows = time_points(&std::fs::read_to_string(place.join("session.log"))?)?;
    Ok(Session {
        setting: index,
        table: table.to_string(),
        seconds,
        transients: session.number("transients")?,
        time_points: rows.iter().sum::<f64>() / rows.len() as f64,
        found: found(&records)?,
    })
}

/// The settings other than the reference that keep every boundary, today's first.
pub fn keepers(sessions: &[Session]) -> Result<Vec<usize>> {
    let points_of = |index: usize| -> Vec<Found> {
        sessions.iter().filter(|session| session.setting == index).flat_map(|session| session.found.clone()).collect()
    };
    let reference = points_of(0);
    let mut kept = vec![1];
    for index in 2..settings().len() {
        if judge(&reference, &points_of(index))?.keeps() {
            kept.push(index);
        }
    }
    Ok(kept)
}

/// Runs the given settings again side by side, one table at a time with every setting at
/// once, so that each sees the same load. The sessions of the first run shared the machine
/// in changing numbers and give no fair time.
pub fn side_by_side(kit: &Kit, options: &Options, chosen: &[usize]) -> Result<Vec<Session>> {
    let kept = read_jsonl(&options.measured)?;
    let netlist = std::fs::read_to_string(kit.netlist()).context("reading the kit netlist")?;
    let settings = settings();
    let root = options.folder.join("side-by-side");
    let mut sessions = Vec::new();
    for table in &options.tables {
        crate::progress!("udlex study: {table} side by side in {} sessions", chosen.len());
        let wave: Vec<Result<Session>> = std::thread::scope(|scope| {
            let running: Vec<_> = chosen
                .iter()
                .map(|index| {
                    let (netlist, kept, settings, root) = (&netlist, &kept, &settings, &root);
                    scope.spawn(move || one(kit, options, root, netlist, kept, *index, &settings[*index], table))
                })
                .collect();
            running.into_iter().map(|handle| handle.join().unwrap_or_else(|_| bail!("a session thread panicked"))).collect()
        });
        for session in wave {
            let session = session?;
            crate::progress!(
                "udlex study: {} {table}: {} transients in {:.0} s side by side",
                settings[session.setting].name,
                session.transients,
                session.seconds
            );
            sessions.push(session);
        }
    }
    Ok(sessions)
}

/// A point swept in fine steps at both steps of a setting, whose first passing offset must
/// be the same at both.
#[derive(Clone, Debug, PartialEq)]
pub struct StepPoint {
    pub cell: &'static str,
    pub table: &'static str,
    pub data_slew: f64,
    pub clock_slew: f64,
    pub centre: f64,
    /// The reach of that search, which places its measured edges
    pub reach: f64,
}

/// Points whose half-step reruns changed an outcome in a full session at a setting that had
/// kept the fixed set, each centred on the passing end of that search: the setup of SCD of
/// sg13g2_sdfrbp_2 at 0.25 ns data and 1.8 ns clock slew at reltol=1e-5 (run N), and the hold
/// of a rising D of sg13g2_dfrbpq_2 at 2.5 ns data and 1.8 ns clock slew at trtol=1 (run O).
pub const STEP_POINTS: [StepPoint; 2] = [
    StepPoint {
        cell: "sg13g2_sdfrbp_2",
        table: "setup_rising:SCD:rise",
        data_slew: 0.25e-9,
        clock_slew: 1.8e-9,
        centre: 143.576e-12,
        reach: 435.373e-12,
    },
    StepPoint {
        cell: "sg13g2_dfrbpq_2",
        table: "hold_rising:D:rise",
        data_slew: 2.5e-9,
        clock_slew: 1.8e-9,
        centre: -284.809e-12,
        reach: 582.856e-12,
    },
];

impl StepPoint {
    /// Its slews in ns.
    pub fn place(&self) -> String {
        format!("{} ns data and {} ns clock slew", self.data_slew * 1e9, self.clock_slew * 1e9)
    }
}

/// Offsets of a sweep: 0.1 ps apart, 1.2 ps either side of the centre.
pub fn sweep_offsets(centre: f64) -> Vec<f64> {
    (-12..=12).map(|step| centre + step as f64 * 0.1e-12).collect()
}

/// A session that captures one point at every offset, first at the setting's step and then
/// at its rerun step, with the measured edges at one time throughout.
pub fn sweep_script(plan: &Plan, nets: &[crate::sim::start::Net], point: &StepPoint) -> Result<String> {
    let table = plan.tables.iter().find(|table| table.name() == point.table).context("the swept table is not planned")?;
    let (data_slew, clock_slew) = (&point.data_slew, &point.clock_slew);
    let offsets = sweep_offsets(point.centre);
    let far = offsets.iter().fold(0.0f64, |far, offset| far.max(offset.abs()));
    if far > point.reach {
        bail!("{} at {}: the sweep reaches past the search's reach", point.table, point.place());
    }
    let reach = point.reach;
    let (.., reference) = table.waveform();

    let mut script = format!("* udlex sweep of {} at {}\n", point.table, point.place());
    script.push_str(".control\nset num_threads=1\nsetplot const\nlet u_total = 0\n");
    script.push_str(&opening(plan, nets, &[*clock_slew])?);
    if table.pin != plan.cell.data_pin()? {
        script.push_str(&switch_pin(plan, nets, &table.pin, &[table], 1)?);
    }
    script.push_str(&check_block(plan, table)?);
    script.push_str(&format!(
        "let u_i = 0\nlet u_j = 0\nlet u_k = 0\nlet u_r = 0\nlet u_sd = {}\nlet u_sc = {}\nlet u_reach = {}\n\
         let u_tref = u_trefs_{edge}[0]\nlet u_qslew = u_qslews_{edge}[0]\n",
        si(*data_slew),
        si(*clock_slew),
        si(reach),
        edge = reference.name()
    ));
    script.push_str(&compose("u_sweep", &offsets));
    script.push_str(&compose("u_sweepsteps", &[plan.bisection.step, plan.bisection.rerun_step]));
    script.push_str(&format!(
        "let u_ws = 0\nwhile u_ws lt 2\nlet u_wn = 0\nwhile u_wn lt {}\n  let u_x = u_sweep[u_wn]\n  let u_tmax = u_sweepsteps[u_ws]\n  let u_ntran = 0\n",
        offsets.len()
    ));
    script.push_str(&capture_block(plan, nets, table, 1)?);
    script.push_str(&format!(
        "\n  setplot const\n  let u_total = u_total + u_ntran + 1\n  \
         echo udlex probe table={} i=$&u_ws j=0 stage=$&u_wn offset=$&u_x pass=$&u_pass\n  let u_wn = u_wn + 1\nend\nlet u_ws = u_ws + 1\nend\n",
        point.table
    ));
    script.push_str("remcirc\necho udlex session transients=$&u_total\nquit\n.endc\n.end\n");
    Ok(script)
}

/// The first passing offset of each step of a sweep, which must fail below it and pass from
/// it on. None for a step that never passes, fails above a pass or misses an offset.
pub fn first_passes(records: &[Record], offsets: &[f64]) -> Result<[Option<f64>; 2]> {
    let mut found = [None, None];
    for (step, first) in found.iter_mut().enumerate() {
        let mut outcomes = Vec::new();
        for (index, offset) in offsets.iter().enumerate() {
            let matches: Vec<&Record> = records
                .iter()
                .filter(|record| record.kind == "probe")
                .filter(|record| record.number("i").is_ok_and(|i| i as usize == step))
                .filter(|record| record.number("stage").is_ok_and(|stage| stage as usize == index))
                .collect();
            let [record] = matches.as_slice() else {
                bail!("offset {index} at step {step} has {} outcomes where one is needed", matches.len());
            };
            outcomes.push((*offset, record.number("pass")? == 1.0));
        }
        let start = outcomes.iter().position(|(_, pass)| *pass);
        *first = start.filter(|start| outcomes[*start..].iter().all(|(_, pass)| *pass)).map(|start| outcomes[start].0);
    }
    Ok(found)
}

/// Sweeps every step point in each of the given settings, all at once.
pub fn sweeps(kit: &Kit, chosen: &[usize], folder: &Path) -> Result<Vec<(usize, StepPoint, [Option<f64>; 2])>> {
    let netlist = std::fs::read_to_string(kit.netlist()).context("reading the kit netlist")?;
    let settings = settings();
    let root = std::env::current_dir()?;
    let mut work = Vec::new();
    for index in chosen {
        for point in STEP_POINTS {
            work.push((*index, point));
        }
    }
    let results: Vec<Result<(usize, StepPoint, [Option<f64>; 2])>> = std::thread::scope(|scope| {
        let running: Vec<_> = work
            .iter()
            .map(|(index, point)| {
                let (netlist, settings, root) = (&netlist, &settings, &root);
                scope.spawn(move || -> Result<(usize, StepPoint, [Option<f64>; 2])> {
                    let setting = &settings[*index];
                    let cell = Cell::named(root, point.cell)?;
                    let mut plan = Plan::full(cell, crate::kit::corner("tt")?).only_tables(&[point.table.to_string()])?;
                    let grid = TableGrid { data: vec![point.data_slew], clock: vec![point.clock_slew] };
                    plan.grids.tables.insert(point.table.to_string(), grid);
                    plan.accuracy = setting.accuracy;
                    plan.reload = setting.reload;
                    plan.bisection.step = setting.step;
                    plan.bisection.rerun_step = setting.rerun_step;
                    let place = folder.join("sweep").join(setting.folder()).join(point.table.replace(':', "_"));
                    let nets = write_decks(kit, &plan, netlist, &Models::Kit, &place)?;
                    std::fs::write(place.join("session.sp"), sweep_script(&plan, &nets, point)?)?;
                    let records = run_session(&place)?;
                    let found = first_passes(&records, &sweep_offsets(point.centre))?;
                    crate::progress!("udlex study: {} sweep of {}: first passes {found:?}", setting.name, point.table);
                    Ok((*index, point.clone(), found))
                })
            })
            .collect();
        running.into_iter().map(|handle| handle.join().unwrap_or_else(|_| bail!("a sweep thread panicked"))).collect()
    });
    results.into_iter().collect()
}

/// Whether a sweep found the same first passing offset at both steps.
pub fn steady(found: &[Option<f64>; 2]) -> bool {
    matches!(found, [Some(first), Some(second)] if (first - second).abs() < 1e-15)
}

/// The study's tables in Markdown, one row a setting, and the chosen setting: the fastest side
/// by side of those that keep every boundary and whose sweeps pass at the same offset at both
/// steps.
pub fn report(
    sessions: &[Session],
    timed: &[Session],
    swept: &[(usize, StepPoint, [Option<f64>; 2])],
    command: &str,
) -> Result<(String, Option<Setting>)> {
    let settings = settings();
    let of = |index: usize| -> Vec<&Session> { sessions.iter().filter(|session| session.setting == index).collect() };
    let points_of = |index: usize| -> Vec<Found> { of(index).iter().flat_map(|session| session.found.clone()).collect() };
    let reference = points_of(0);
    let today_rate = rate(&of(1))?;

    let mut text = String::new();
    text.push_str(&format!(
        "| Setting | Seconds a transient, shared load | Relative to today | Time points a transient | Points | Off the reference by more than {:.3} ps | Worst distance (ps) | Failed searches |\n",
        QUANTUM * 1e12
    ));
    text.push_str("|---|---|---|---|---|---|---|---|\n");
    for (index, setting) in settings.iter().enumerate() {
        let mine = of(index);
        if mine.is_empty() {
            bail!("setting {} has no session", setting.name);
        }
        let seconds = rate(&mine)?;
        let rows: f64 = mine.iter().map(|session| session.time_points * session.transients).sum::<f64>()
            / mine.iter().map(|session| session.transients).sum::<f64>();
        let judgement = judge(&reference, &points_of(index))?;
        let off: Vec<String> =
            judgement.off.iter().map(|(name, distance)| format!("{name} {:+.3}", distance * 1e12)).collect();
        let failed: Vec<String> = judgement.failed.iter().map(|(name, status)| format!("{name} status {status}")).collect();
        text.push_str(&format!(
            "| {}{} | {seconds:.3} | {:.2} | {rows:.0} | {} | {} | {:.3} | {} |\n",
            setting.name,
            if index == 0 { " (reference)" } else { "" },
            seconds / today_rate,
            judgement.points,
            if off.is_empty() { "0".to_string() } else { format!("{}: {}", off.len(), off.join(", ")) },
            judgement.worst * 1e12,
            if failed.is_empty() { "0".to_string() } else { format!("{}: {}", failed.len(), failed.join(", ")) },
        ));
    }

    // time the keeping settings side by side against today's
    let side: Vec<&Session> = timed.iter().filter(|session| session.setting == 1).collect();
    let base = rate(&side)?;
    text.push_str("\nSide by side, one table at a time with every setting below running at once:\n\n");
    text.push_str("| Setting | Transients | Seconds a transient | Relative to today |\n|---|---|---|---|\n");
    let mut costs = Vec::new();
    for (index, setting) in settings.iter().enumerate() {
        let mine: Vec<&Session> = timed.iter().filter(|session| session.setting == index).collect();
        if mine.is_empty() {
            continue;
        }
        let seconds = rate(&mine)?;
        let transients: f64 = mine.iter().map(|session| session.transients).sum();
        text.push_str(&format!("| {} | {transients} | {seconds:.3} | {:.2} |\n", setting.name, seconds / base));
        let steady_sweeps = swept.iter().filter(|(setting, ..)| *setting == index).all(|(.., found)| steady(found));
        costs.push((index, seconds, judge(&reference, &points_of(index))?.keeps() && steady_sweeps));
    }

    // sweep the step points at both steps of each timed setting
    text.push_str("\nEach step point swept in 0.1 ps steps at the setting's step and at its rerun step:\n\n");
    text.push_str("| Setting | Point | First pass at the step (ps) | First pass at the rerun step (ps) | Same |\n|---|---|---|---|---|\n");
    let shown = |found: Option<f64>| found.map(|value| format!("{:.3}", value * 1e12)).unwrap_or_else(|| "none".into());
    for (index, point, found) in swept {
        text.push_str(&format!(
            "| {} | {} of {} at {} | {} | {} | {} |\n",
            settings[*index].name,
            point.table,
            point.cell,
            point.place(),
            shown(found[0]),
            shown(found[1]),
            if steady(found) { "yes" } else { "no" }
        ));
    }

    // the two routes of today's tolerances must find the same boundaries
    let reset = points_of(1);
    let alter = points_of(2);
    let same = judge_equal(&reset, &alter)?;
    text.push_str(&format!(
        "\nWith today's tolerances, moving the data edge by `alter` instead of reading the deck again before every probe {}.\n",
        if same.is_empty() {
            format!("found every one of the {} boundaries equal to the last digit", reset.len())
        } else {
            format!("changed {} of {} boundaries: {}", same.len(), reset.len(), same.join(", "))
        }
    ));
    let chosen = fastest(&costs).map(|index| settings[index].clone());
    match &chosen {
        Some(setting) => text.push_str(&format!(
            "\nThe fastest setting side by side that keeps every boundary and passes each swept point from the same offset \
             at both steps is {}.\n",
            setting.name
        )),
        None => text.push_str("\nNo setting keeps every boundary and passes each swept point from the same offset at both steps.\n"),
    }
    text.push_str(&format!("\nMade by `{command}`.\n"));
    Ok((text, chosen))
}

/// The points whose value or status differs between two runs of the same points.
fn judge_equal(first: &[Found], second: &[Found]) -> Result<Vec<String>> {
    if first.len() != second.len() {
        bail!("{} points against {}", first.len(), second.len());
    }
    let mut differ = Vec::new();
    for point in first {
        let other = second
            .iter()
            .find(|other| other.table == point.table && other.row == point.row && other.column == point.column)
            .with_context(|| format!("{} ({}, {}) is missing", point.table, point.row, point.column))?;
        if other.status != point.status || other.value != point.value {
            differ.push(format!(
                "{} ({}, {}) {:+.3} ps",
                point.table,
                point.row,
                point.column,
                (other.value - point.value) * 1e12
            ));
        }
    }
    Ok(differ)
}

/// Seconds a transient over the sessions of one setting.
fn rate(sessions: &[&Session]) -> Result<f64> {
    let transients: f64 = sessions.iter().map(|session| session.transients).sum();
    if transients <= 0.0 {
        bail!("no transient was run");
    }
    Ok(sessions.iter().map(|session| session.seconds).sum::<f64>() / transients)
}

/// The study's folder for a cell and corner.
pub fn folder(runs: &Path, corner: &Corner, cell: &Cell) -> PathBuf {
    runs.join("tolerance").join(corner.name).join(&cell.cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(table: &str, row: usize, value_ps: f64, status: i64) -> Found {
        Found { table: table.into(), row, column: 0, value: value_ps * 1e-12, status }
    }

    #[test]
    fn a_boundary_just_past_one_quantum_is_off() {
        let reference = [point("setup", 0, 100.0, 1), point("setup", 1, 50.0, 1)];
        let inside = [point("setup", 0, 100.0 + 0.390, 1), point("setup", 1, 50.0 - 0.390, 1)];
        assert!(judge(&reference, &inside).unwrap().keeps());
        let past = [point("setup", 0, 100.0 + 0.392, 1), point("setup", 1, 50.0, 1)];
        let judgement = judge(&reference, &past).unwrap();
        assert_eq!(judgement.off.len(), 1, "{judgement:?}");
        let below = [point("setup", 0, 100.0, 1), point("setup", 1, 50.0 - 0.392, 1)];
        assert_eq!(judge(&reference, &below).unwrap().off.len(), 1);
    }

    #[test]
    fn a_changed_rerun_fails_the_setting() {
        let reference = [point("hold", 0, -20.0, 1)];
        let judgement = judge(&reference, &[point("hold", 0, -20.0, 3)]).unwrap();
        assert_eq!(judgement.failed, [("hold (0, 0)".to_string(), 3)]);
        assert!(!judgement.keeps());
    }

    #[test]
    fn the_worst_distance_is_kept_in_either_order() {
        let reference = [point("setup", 0, 100.0, 1), point("setup", 1, 50.0, 1)];
        for setting in [
            [point("setup", 0, 100.39, 1), point("setup", 1, 50.0, 1)],
            [point("setup", 1, 50.0, 1), point("setup", 0, 100.39, 1)],
        ] {
            let worst = judge(&reference, &setting).unwrap().worst;
            assert!((worst - 0.39e-12).abs() < 1e-18, "{worst}");
        }
    }

    #[test]
    fn a_missing_repeated_or_failed_reference_point_fails() {
        let reference = [point("setup", 0, 100.0, 1), point("setup", 1, 50.0, 1)];
        assert!(judge(&reference, &[point("setup", 0, 100.0, 1)]).is_err());
        let repeated = [point("setup", 0, 100.0, 1), point("setup", 0, 100.0, 1), point("setup", 1, 50.0, 1)];
        assert!(judge(&reference, &repeated).is_err());
        assert!(judge(&[point("setup", 0, 100.0, 2)], &[point("setup", 0, 100.0, 1)]).is_err());
        assert!(judge(&[], &[]).is_err());
    }

    #[test]
    fn the_fastest_keeping_setting_wins_in_either_order() {
        assert_eq!(fastest(&[(1, 0.6, true), (2, 0.5, true), (3, 0.4, false)]), Some(2));
        assert_eq!(fastest(&[(3, 0.4, false), (2, 0.5, true), (1, 0.6, true)]), Some(2));
        assert_eq!(fastest(&[(3, 0.4, false)]), None);
    }

    #[test]
    fn time_points_come_from_the_data_row_counts() {
        let log = "Initial Transient Solution\nNo. of Data Rows : 654\nudlex probe\nNo. of Data Rows : 468\n";
        assert_eq!(time_points(log).unwrap(), [654.0, 468.0]);
        assert!(time_points("no rows here\n").is_err());
        assert!(time_points("No. of Data Rows : many\n").is_err());
    }

    fn probe(step: usize, stage: usize, pass: u8) -> Record {
        let line = format!("udlex probe table=setup_rising:SCD:rise i={step} j=0 stage={stage} offset=1e-10 pass={pass}");
        crate::sim::records::parse_line(&line, "session.log:1").unwrap().unwrap()
    }

    fn sweep(first: &[u8], second: &[u8]) -> Vec<Record> {
        let mut records: Vec<Record> = first.iter().enumerate().map(|(stage, pass)| probe(0, stage, *pass)).collect();
        records.extend(second.iter().enumerate().map(|(stage, pass)| probe(1, stage, *pass)));
        records
    }

    #[test]
    fn a_sweep_gives_the_first_offset_from_which_every_offset_passes() {
        let offsets = [1.0e-12, 1.1e-12, 1.2e-12, 1.3e-12];
        let found = first_passes(&sweep(&[0, 0, 1, 1], &[0, 0, 0, 1]), &offsets).unwrap();
        assert_eq!(found, [Some(1.2e-12), Some(1.3e-12)]);
        assert!(!steady(&found));
        let found = first_passes(&sweep(&[0, 0, 0, 1], &[0, 0, 1, 1]), &offsets).unwrap();
        assert!(!steady(&found), "a shift the other way is caught too");
        assert!(steady(&first_passes(&sweep(&[0, 1, 1, 1], &[0, 1, 1, 1]), &offsets).unwrap()));

        // a pass below a failure, or no pass at all, gives none
        assert_eq!(first_passes(&sweep(&[0, 1, 0, 1], &[0, 0, 0, 0]), &offsets).unwrap(), [None, None]);
        assert!(!steady(&[None, None]));
    }

    #[test]
    fn a_sweep_with_a_missing_or_repeated_offset_fails() {
        let offsets = [1.0e-12, 1.1e-12, 1.2e-12];
        assert!(first_passes(&sweep(&[0, 1], &[0, 1, 1]), &offsets).is_err());
        let mut repeated = sweep(&[0, 1, 1], &[0, 1, 1]);
        repeated.push(probe(1, 2, 1));
        assert!(first_passes(&repeated, &offsets).is_err());
        assert!(first_passes(&[], &offsets).is_err());
    }

    #[test]
    fn the_sweep_offsets_straddle_the_centre() {
        let offsets = sweep_offsets(143.576e-12);
        assert_eq!(offsets.len(), 25);
        assert!((offsets[0] - 142.376e-12).abs() < 1e-18 && (offsets[24] - 144.776e-12).abs() < 1e-18);
        assert!((offsets[12] - 143.576e-12).abs() < 1e-18);
    }

    #[test]
    fn the_settings_start_with_the_reference_and_today() {
        let list = settings();
        assert_eq!(list[0].accuracy, Accuracy { reltol: 1e-7, trtol: 0.3 });
        assert_eq!((list[0].step, list[0].rerun_step), (2e-12, 1e-12));
        assert_eq!(list[1].accuracy, Accuracy { reltol: 1e-6, trtol: 0.3 });
        assert_eq!((list[1].reload, list[2].reload), (Reload::EveryProbe, Reload::OnChange));
        let mut names: Vec<String> = list.iter().map(Setting::folder).collect();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), list.len(), "every setting has a folder of its own");
    }
}
