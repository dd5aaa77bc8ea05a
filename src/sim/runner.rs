// ngspice runner

use super::records::{Record, parse_line};
use crate::kit::KIT_NAME;
use anyhow::{Context, Result, bail};
use std::io::{BufRead, BufReader, BufWriter, Write};
use std::path::Path;
use std::process::{Child, Command, Stdio};

/// How a session is run: the control script in its folder, the log that keeps ngspice's
/// output there, and the transients that the script's count takes over from an earlier part
/// of the same session.
#[derive(Clone, Debug)]
pub struct Run {
    pub script: String,
    pub log: String,
    pub earlier: usize,
}

impl Default for Run {
    fn default() -> Run {
        Run { script: "session.sp".to_string(), log: "session.log".to_string(), earlier: 0 }
    }
}

/// Runs `session.sp` in its folder and returns the result lines.
pub fn run_session(folder: &Path) -> Result<Vec<Record>> {
    run_watched(folder, &mut |_| {})
}

/// Runs `session.sp` in its folder, hands every line of output to `watch` as ngspice
/// prints it, and returns the result lines. The output is kept in `session.log`.
pub fn run_watched(folder: &Path, watch: &mut dyn FnMut(&str)) -> Result<Vec<Record>> {
    run_kept(folder, &Run::default(), watch, &mut |_| Ok(()))
}

/// Runs a session as `run` says, hands every result to `keep` and then every line of output
/// to `watch` as ngspice prints them, and returns the result lines. A failed write of the log or
/// of `keep` stops ngspice at once and fails with the file it names.
pub fn run_kept(
    folder: &Path,
    run: &Run,
    watch: &mut dyn FnMut(&str),
    keep: &mut dyn FnMut(&Record) -> Result<()>,
) -> Result<Vec<Record>> {
    // Give stdout and stderr one pipe, so the log keeps the order ngspice wrote them in.
    // The command is dropped once ngspice runs, so the pipe ends when ngspice exits.
    let (reader, writer) = std::io::pipe().context("opening a pipe for ngspice")?;
    let mut child = {
        let mut command = Command::new("ngspice");
        command
            .arg("-b")
            .arg(&run.script)
            .current_dir(folder)
            .env("PDK", KIT_NAME)
            .stdin(Stdio::null())
            .stdout(writer.try_clone()?)
            .stderr(writer);
        command.spawn().context("starting ngspice (is it on PATH?)")?
    };

    // Open the log only once ngspice runs, so a missing ngspice leaves no empty log behind
    let log_path = folder.join(&run.log);
    let name = log_path.display().to_string();
    let mut log = match std::fs::File::create(&log_path) {
        Ok(file) => BufWriter::new(file),
        Err(error) => return Err(stop(&mut child, error.into())).with_context(|| format!("creating {name}")),
    };

    // Copy every line to the log and parse it as it comes
    let mut lines = BufReader::new(reader);
    let mut line = Vec::new();
    let mut records = Vec::new();
    let mut garbled = None;
    let mut number = 0;
    loop {
        line.clear();
        match lines.read_until(b'\n', &mut line) {
            Ok(0) => break,
            Ok(_) => {}
            Err(error) => return Err(stop(&mut child, error.into())).context("reading the output of ngspice"),
        }
        number += 1;
        if let Err(error) = log.write_all(&line) {
            return Err(stop(&mut child, error.into())).with_context(|| format!("writing {name}"));
        }
        let text = String::from_utf8_lossy(&line);
        let text = text.trim_end();
        match parse_line(text, &format!("{name}:{number}")) {
            Ok(Some(record)) => {
                if let Err(error) = keep(&record) {
                    return Err(stop(&mut child, error));
                }
                records.push(record);
            }
            Ok(None) => {}
            Err(error) => {
                garbled.get_or_insert(error);
            }
        }
        watch(text);
    }
    let status = child.wait().context("waiting for ngspice")?;
    log.flush().with_context(|| format!("writing {name}"))?;
    drop(log);

    let text = std::fs::read_to_string(&log_path).with_context(|| format!("reading {name}"))?;
    check_log(&text, &name)?;
    if !status.success() {
        bail!("ngspice exited with {status}, see {name}");
    }
    if let Some(error) = garbled {
        return Err(error);
    }
    check_count(&records, &text, &name, run.earlier)?;
    Ok(records)
}

/// Kills ngspice after a failure and hands the failure back.
fn stop(child: &mut Child, error: anyhow::Error) -> anyhow::Error {
    let _ = child.kill();
    let _ = child.wait();
    error
}

/// Fails on any ngspice error but a `when` measure that found no crossing, which the
/// control script records as a failed value.
pub fn check_log(text: &str, name: &str) -> Result<()> {
    for (number, line) in text.lines().enumerate() {
        let lower = line.trim_start().to_ascii_lowercase();
        let measure = lower.starts_with("error: measure ") && lower.contains("out of interval");
        if (lower.starts_with("error") || lower.contains("fatal")) && !measure {
            bail!("{name}:{}: ngspice error: {}", number + 1, line.trim());
        }
    }
    Ok(())
}

/// The session's own count of transients, less those of an earlier part, must match the
/// analyses ngspice reported.
fn check_count(records: &[Record], text: &str, name: &str, earlier: usize) -> Result<()> {
    let Some(session) = records.iter().rev().find(|record| record.kind == "session") else {
        bail!("{name}: the session ended before its last line");
    };
    let counted = session.number("transients")? as usize;
    let analyses = text.lines().filter(|line| line.trim_start().starts_with("No. of Data Rows")).count();
    if counted != analyses + earlier {
        let before = if earlier > 0 { format!(" after {earlier} of an earlier part") } else { String::new() };
        bail!("{name}: the session counted {counted} transients but ngspice ran {analyses}{before}");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn tolerates_only_a_failed_when_measure() {
        let log = "Error: measure  u_cross  when(WHEN) : out of interval\n meas tran u_cross when v(q)=0.6 failed!\n";
        assert!(check_log(log, "session.log").is_ok());
        let log = "fine\nError: unknown subckt: xdut q clk sg13g2_nokit\n";
        assert!(check_log(log, "session.log").unwrap_err().to_string().contains("session.log:2"));
        assert!(check_log("ERROR: fatal error in ngspice, exit(1)\n", "session.log").is_err());
    }
}
