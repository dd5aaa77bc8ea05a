// ngspice runner

use super::records::{Record, parse_log};
use crate::kit::KIT_NAME;
use anyhow::{Context, Result, bail};
use std::io::{BufRead, BufReader, BufWriter, Write};
use std::path::Path;
use std::process::{Command, Stdio};

/// Runs `session.sp` in its folder and returns the result lines.
pub fn run_session(folder: &Path) -> Result<Vec<Record>> {
    run_watched(folder, &mut |_| {})
}

/// Runs `session.sp` in its folder, hands every line of output to `watch` as ngspice
/// prints it, and returns the result lines. The output is kept in `session.log`.
pub fn run_watched(folder: &Path, watch: &mut dyn FnMut(&str)) -> Result<Vec<Record>> {
    let log_path = folder.join("session.log");
    let mut log =
        BufWriter::new(std::fs::File::create(&log_path).with_context(|| format!("creating {}", log_path.display()))?);

    // Give stdout and stderr one pipe, so the log keeps the order ngspice wrote them in.
    // The command is dropped once ngspice runs, so the pipe ends when ngspice exits.
    let (reader, writer) = std::io::pipe().context("opening a pipe for ngspice")?;
    let mut child = {
        let mut command = Command::new("ngspice");
        command
            .arg("-b")
            .arg("session.sp")
            .current_dir(folder)
            .env("PDK", KIT_NAME)
            .stdin(Stdio::null())
            .stdout(writer.try_clone()?)
            .stderr(writer);
        command.spawn().context("starting ngspice (is it on PATH?)")?
    };

    // Copy every line to the log, and keep reading after a failed write so ngspice never blocks
    let mut lines = BufReader::new(reader);
    let mut line = Vec::new();
    let mut copied = Ok(());
    loop {
        line.clear();
        match lines.read_until(b'\n', &mut line) {
            Ok(0) => break,
            Ok(_) => {}
            Err(error) => {
                let _ = child.kill();
                let _ = child.wait();
                return Err(error).context("reading the output of ngspice");
            }
        }
        if copied.is_ok() {
            copied = log.write_all(&line);
        }
        watch(String::from_utf8_lossy(&line).trim_end());
    }
    let status = child.wait().context("waiting for ngspice")?;
    copied.and_then(|_| log.flush()).with_context(|| format!("writing {}", log_path.display()))?;
    drop(log);

    let text = std::fs::read_to_string(&log_path)?;
    let name = log_path.display().to_string();
    check_log(&text, &name)?;
    if !status.success() {
        bail!("ngspice exited with {status}, see {name}");
    }
    let records = parse_log(&text, &name)?;
    check_count(&records, &text, &name)?;
    Ok(records)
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

/// The session's own count of transients must match the analyses ngspice reported.
fn check_count(records: &[Record], text: &str, name: &str) -> Result<()> {
    let Some(session) = records.iter().rev().find(|record| record.kind == "session") else {
        bail!("{name}: the session ended before its last line");
    };
    let counted = session.number("transients")? as usize;
    let analyses = text.lines().filter(|line| line.trim_start().starts_with("No. of Data Rows")).count();
    if counted != analyses {
        bail!("{name}: the session counted {counted} transients but ngspice ran {analyses}");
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
