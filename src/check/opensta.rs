// ----------------------------------------------------------------------
// opensta.rs  OpenSTA runs and their power reports
// ----------------------------------------------------------------------

use std::collections::BTreeMap;
use std::os::unix::process::ExitStatusExt;
use std::path::Path;
use std::process::{Command, ExitStatus, Stdio};

use anyhow::{Context, Result};

use crate::report::batch::run_logged;

pub const PROGRAM: &str = "sta";

/// Last line of the script, so that a run that stopped early is seen.
pub const SENTINEL: &str = "leakage_states: report complete";

pub const LOG: &str = "sta.log";

/// One instance row of `report_power -instances`, in W.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PowerRow {
    pub internal_w: f64,
    pub switching_w: f64,
    pub leakage_w: f64,
    pub total_w: f64,
}

/// Instance rows of a run and every fault found in its log.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Log {
    pub rows: BTreeMap<String, PowerRow>,
    pub faults: Vec<String>,
}

// ----------------------------------------------------------------------
// Version and runs
// ----------------------------------------------------------------------

/// What `sta -version` prints (e.g. 3.1.0).
pub fn version() -> Result<String> {
    let output = Command::new(PROGRAM)
        .arg("-version")
        .stdin(Stdio::null())
        .output()
        .with_context(|| format!("running {PROGRAM} -version"))?;
    let text = String::from_utf8_lossy(&output.stdout).trim().to_string();
    if !output.status.success() || text.is_empty() {
        anyhow::bail!("{PROGRAM} -version gave {} and printed \"{text}\"", status_words(output.status));
    }
    Ok(text)
}

fn status_words(status: ExitStatus) -> String {
    match (status.code(), status.signal()) {
        (Some(code), _) => format!("exit status {code}"),
        (None, Some(signal)) => format!("signal {signal}"),
        (None, None) => "no exit status".to_string(),
    }
}

/// Runs the script in `folder` with its output kept in sta.log, and gives the log's text
/// and, for a run that did not end with status 0, a fault naming its status.
pub fn execute(folder: &Path, script: &Path) -> Result<(String, Option<String>)> {
    let log_path = folder.join(LOG);
    let flags = [Path::new("-no_init"), Path::new("-no_splash"), Path::new("-exit"), script];
    let (status, text) = run_logged(PROGRAM, &flags, folder, &log_path)?;
    let fault = (!status.success())
        .then(|| format!("OpenSTA ended with {} (log {})", status_words(status), log_path.display()));
    Ok((text, fault))
}

/// Runs the state script in `folder` and reads its power table.
/// A run that cannot start is an error; every fault of a run that did start is listed.
pub fn run(folder: &Path, script: &Path) -> Result<Log> {
    let (text, fault) = execute(folder, script)?;
    let mut read = read_log(&text);
    read.faults.extend(fault);
    Ok(read)
}

// ----------------------------------------------------------------------
// Log reading
// ----------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Stage {
    Heading,
    Units,
    Rule,
    Rows,
    Done,
}

fn row(words: &[&str]) -> Option<(String, PowerRow)> {
    let [internal, switching, leakage, total, instance] = words else { return None };
    let number = |word: &str| word.parse::<f64>().ok().filter(|value| value.is_finite());
    let row = PowerRow {
        internal_w: number(internal)?,
        switching_w: number(switching)?,
        leakage_w: number(leakage)?,
        total_w: number(total)?,
    };
    Some((instance.to_string(), row))
}

/// A line that mentions a warning or an error, numbered or not, in any case.
pub fn is_fault_line(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    lower.contains("warning") || lower.contains("error")
}

/// The power table and sentinel in order. Blank lines are passed over, and every other
/// line out of place is a fault, as is any line that mentions a warning or an error.
pub fn read_log(text: &str) -> Log {
    let mut log = Log::default();
    let mut stage = Stage::Heading;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = line.trim();
        if trimmed.is_empty() {
            continue;
        }
        if is_fault_line(trimmed) {
            log.faults.push(format!("OpenSTA printed: {trimmed}"));
            continue;
        }

        let words: Vec<&str> = trimmed.split_whitespace().collect();
        let parsed = match stage {
            Stage::Heading if words == ["Internal", "Switching", "Leakage", "Total"] => {
                stage = Stage::Units;
                true
            }
            Stage::Units if words == ["Power", "Power", "Power", "Power", "(Watts)"] => {
                stage = Stage::Rule;
                true
            }
            Stage::Rule if trimmed.chars().all(|c| c == '-') => {
                stage = Stage::Rows;
                true
            }
            Stage::Rows if trimmed == SENTINEL => {
                stage = Stage::Done;
                true
            }
            Stage::Rows => match row(&words) {
                Some((instance, power)) => {
                    if log.rows.insert(instance.clone(), power).is_some() {
                        log.faults.push(format!("instance {instance} has two rows in the power report"));
                    }
                    true
                }
                None => false,
            },
            _ => false,
        };
        if !parsed {
            log.faults.push(format!("unparsed line {number} of the OpenSTA log: {trimmed}"));
        }
    }
    if stage != Stage::Done {
        log.faults.push(format!("the OpenSTA log ends without the line \"{SENTINEL}\", so the script stopped early"));
    }
    log
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 0.000000e+00 0.000000e+00 2.389100e-11 2.389100e-11 u0_11
 0.000000e+00 0.000000e+00 1.960240e-11 1.960240e-11 u0_7
leakage_states: report complete
";

    #[test]
    fn good_log_gives_every_row() {
        let log = read_log(GOOD);
        assert!(log.faults.is_empty(), "{:?}", log.faults);
        assert_eq!(log.rows.len(), 2);
        assert_eq!(log.rows["u0_11"].leakage_w, 2.3891e-11);
        assert_eq!(log.rows["u0_7"].total_w, 1.96024e-11);
        assert_eq!(log.rows["u0_7"].internal_w, 0.0);
    }

    #[test]
    fn script_ends_with_the_sentinel() {
        let script = std::fs::read_to_string("sta/leakage_states.tcl").unwrap();
        let last = script.lines().rev().find(|line| !line.trim().is_empty()).unwrap();
        assert_eq!(last, format!("puts \"{SENTINEL}\""));
    }

    fn faults(text: &str) -> Vec<String> {
        read_log(text).faults
    }

    #[test]
    fn warning_and_error_lines_fail() {
        for line in [
            "Warning 1130: x.lib line 106, when references unknown port X.",
            "Error: 1131 x.lib line 106, when syntax error.",
            "Warning: leakage_states.tcl line 1, clock '*' not found.",
            "Error: leakage_states.tcl, 14 boom",
            "warning without a number",
        ] {
            let text = format!("{line}\n{GOOD}");
            let found = faults(&text);
            assert_eq!(found, [format!("OpenSTA printed: {line}")], "{line}");
        }
    }

    #[test]
    fn missing_sentinel_fails() {
        let text = GOOD.replace("leakage_states: report complete\n", "");
        let found = faults(&text);
        assert_eq!(found.len(), 1);
        assert!(found[0].contains("ends without the line"), "{found:?}");
        assert!(faults("").iter().any(|fault| fault.contains("ends without the line")));
    }

    #[test]
    fn truncated_log_fails() {
        let cut = &GOOD[..GOOD.find("u0_7").unwrap() - 20];
        let found = faults(cut);
        assert!(found.iter().any(|fault| fault.contains("unparsed line 5")), "{found:?}");
        assert!(found.iter().any(|fault| fault.contains("ends without the line")), "{found:?}");
    }

    #[test]
    fn unparsed_lines_fail() {
        for (from, to, expected) in [
            ("2.389100e-11 2.389100e-11 u0_11", "2.389100e-11 2.38x100e-11 u0_11", "unparsed line 4"),
            ("2.389100e-11 2.389100e-11 u0_11", "2.389100e-11 u0_11", "unparsed line 4"),
            ("2.389100e-11 2.389100e-11 u0_11", "nan 2.389100e-11 u0_11", "unparsed line 4"),
            ("2.389100e-11 2.389100e-11 u0_11", "2.389100e-11 2.389100e-11 u0_11 extra", "unparsed line 4"),
            ("Leakage ", "Leak ", "unparsed line 1"),
            ("(Watts)", "(mW)", "unparsed line 2"),
            ("complete\n", "complete\nleft over\n", "unparsed line 7"),
        ] {
            assert!(GOOD.contains(from), "{from}");
            let found = faults(&GOOD.replace(from, to));
            assert!(found.iter().any(|fault| fault.contains(expected)), "{to}: {found:?}");
        }
    }

    #[test]
    fn rows_before_the_heading_fail() {
        let text = format!(" 0 0 1e-11 1e-11 u0_1\n{GOOD}");
        let found = faults(&text);
        assert!(found.iter().any(|fault| fault.contains("unparsed line 1")), "{found:?}");
    }

    #[test]
    fn doubled_row_fails() {
        let text = GOOD.replace("u0_7", "u0_11");
        assert_eq!(faults(&text), ["instance u0_11 has two rows in the power report"]);
    }

    #[test]
    fn blank_lines_are_passed_over() {
        let text = GOOD.replace("\n", "\n\n");
        assert!(faults(&text).is_empty());
    }
}
