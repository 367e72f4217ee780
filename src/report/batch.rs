// ----------------------------------------------------------------------
// batch.rs    ngspice -b runs in their own folders
// ----------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fs::File;
use std::path::Path;
use std::process::{Command, ExitStatus, Stdio};

use anyhow::{bail, Context, Result};

pub const PROGRAM: &str = "ngspice";

pub use crate::spice::SPICEINIT;

// Lower-case fragments of the lines that mark an ngspice failure
const ERROR_MARKS: &[&str] = &[
    "error:",
    "fatal",
    "no such vector",
    "doanalyses",
    "simulation(s) aborted",
    "timestep too small",
    "singular matrix",
    "stepping failed",
    "iteration limit",
    "convergence failed",
    "convergence problem",
    "nodeset on non-existent node",
    "unknown subckt",
    "unknown model",
    "unknown device",
    "unknown parameter",
    "not recognized",
    "could not find",
    "could not open",
    "can't find",
    "cannot open",
    "no model",
];

// ----------------------------------------------------------------------
// Error lines
// ----------------------------------------------------------------------

pub fn is_error_line(line: &str) -> bool {
    let lower = line.trim().to_ascii_lowercase();
    lower.starts_with("error") || ERROR_MARKS.iter().any(|mark| lower.contains(mark))
}

pub fn error_lines(log: &[String]) -> Vec<&str> {
    log.iter().map(String::as_str).filter(|line| is_error_line(line)).collect()
}

// ----------------------------------------------------------------------
// Version and runs
// ----------------------------------------------------------------------

/// The version word that `ngspice -v` prints (e.g. ngspice-45).
pub fn version() -> Result<String> {
    let output = Command::new(PROGRAM)
        .arg("-v")
        .stdin(Stdio::null())
        .output()
        .with_context(|| format!("running {PROGRAM} -v"))?;
    let text = String::from_utf8_lossy(&output.stdout).into_owned()
        + &String::from_utf8_lossy(&output.stderr);
    text.split_whitespace()
        .find(|word| word.starts_with("ngspice-"))
        .map(str::to_string)
        .with_context(|| format!("{PROGRAM} -v printed no version: {}", text.trim()))
}

/// Runs `ngspice -b NAME.sp` in `folder` and returns the lines it printed (also kept in
/// NAME.log). A non-zero exit or any error line fails the run. `outputs` are
/// removed first so that a file left by an earlier run is never read as this run's.
pub fn run(folder: &Path, name: &str, deck: &str, outputs: &[String]) -> Result<Vec<String>> {
    std::fs::create_dir_all(folder).with_context(|| format!("creating run folder {}", folder.display()))?;
    std::fs::write(folder.join(".spiceinit"), SPICEINIT)
        .with_context(|| format!("writing {}", folder.join(".spiceinit").display()))?;
    let deck_name = format!("{name}.sp");
    std::fs::write(folder.join(&deck_name), deck)
        .with_context(|| format!("writing {}", folder.join(&deck_name).display()))?;
    for output in outputs {
        let path = folder.join(output);
        if path.exists() {
            std::fs::remove_file(&path).with_context(|| format!("removing {}", path.display()))?;
        }
    }

    // Run
    let deck_path = Path::new(&deck_name);
    let (status, text) = run_logged(PROGRAM, &[Path::new("-b"), deck_path], folder, &folder.join(format!("{name}.log")))?;

    // Checks
    let lines: Vec<String> = text.lines().map(str::to_string).collect();
    let errors = error_lines(&lines);
    if !errors.is_empty() {
        bail!(
            "{PROGRAM} on {} printed errors:\n  {}",
            folder.join(&deck_name).display(),
            errors.join("\n  ")
        );
    }
    if !status.success() {
        let tail: Vec<&str> = lines.iter().rev().take(5).rev().map(String::as_str).collect();
        bail!(
            "{PROGRAM} on {} exited with {status}:\n  {}",
            folder.join(&deck_name).display(),
            tail.join("\n  ")
        );
    }
    Ok(lines)
}

/// Runs `program` in `folder` with no input, its output and errors both kept in `log_path`,
/// and gives its exit status and the log's text.
pub fn run_logged(program: &str, args: &[&Path], folder: &Path, log_path: &Path) -> Result<(ExitStatus, String)> {
    let log = File::create(log_path).with_context(|| format!("creating {}", log_path.display()))?;
    let status = Command::new(program)
        .args(args)
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(Stdio::from(log.try_clone()?))
        .stderr(Stdio::from(log))
        .status()
        .with_context(|| format!("running {program} in {}", folder.display()))?;
    let text = std::fs::read(log_path).with_context(|| format!("reading {}", log_path.display()))?;
    Ok((status, String::from_utf8_lossy(&text).into_owned()))
}

// ----------------------------------------------------------------------
// wrdata tables
// ----------------------------------------------------------------------

/// Deals `count` items into at most `jobs` groups (item i to group i mod groups), runs `work` on
/// each group in a thread of its own, and returns one result an item in item order. `work` must
/// return one result for each member it is given, in the order given.
pub fn in_groups<T: Send>(count: usize, jobs: usize, work: impl Fn(&[usize]) -> Vec<T> + Sync) -> Vec<T> {
    let groups = jobs.min(count).max(1);
    let results: std::sync::Mutex<Vec<Option<T>>> = std::sync::Mutex::new((0..count).map(|_| None).collect());
    std::thread::scope(|scope| {
        for group in 0..groups {
            let (results, work) = (&results, &work);
            scope.spawn(move || {
                let members: Vec<usize> = (group..count).step_by(groups).collect();
                let done = work(&members);
                assert_eq!(done.len(), members.len(), "one result a member");
                let mut results = results.lock().expect("no panics while held");
                for (index, result) in members.into_iter().zip(done) {
                    results[index] = Some(result);
                }
            });
        }
    });
    results.into_inner().expect("threads joined").into_iter().map(|result| result.expect("every item run")).collect()
}

/// Last row of a `wrdata` file written with wr_vecnames, by vector name (lower case).
pub fn read_last_row(path: &Path) -> Result<BTreeMap<String, f64>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading ngspice output {}", path.display()))?;
    parse_last_row(&text).with_context(|| format!("in ngspice output {}", path.display()))
}

pub fn parse_last_row(text: &str) -> Result<BTreeMap<String, f64>> {
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let Some(header) = lines.next() else { bail!("empty table") };
    let names: Vec<String> = header.split_whitespace().map(str::to_ascii_lowercase).collect();
    let Some(last) = lines.next_back() else { bail!("table has a header and no rows") };
    let words: Vec<&str> = last.split_whitespace().collect();
    if words.len() != names.len() {
        bail!("last row has {} values for {} names", words.len(), names.len());
    }

    let mut row = BTreeMap::new();
    for (name, word) in names.into_iter().zip(words) {
        let value: f64 = word.parse().map_err(|_| anyhow::anyhow!("value '{word}' of {name} is not a number"))?;
        if !value.is_finite() {
            bail!("value of {name} is {word}");
        }
        row.insert(name, value);
    }
    Ok(row)
}

#[cfg(test)]
mod tests {
    #[test]
    fn groups_deal_items_and_keep_their_order() {
        let seen = std::sync::Mutex::new(Vec::new());
        let results = in_groups(7, 2, |members| {
            seen.lock().unwrap().push(members.to_vec());
            members.iter().map(|index| index * 10).collect()
        });
        assert_eq!(results, [0, 10, 20, 30, 40, 50, 60]);
        let mut seen = seen.into_inner().unwrap();
        seen.sort();
        assert_eq!(seen, [vec![0, 2, 4, 6], vec![1, 3, 5]]);

        // fewer items than jobs, and no item at all
        assert_eq!(in_groups(1, 4, |members| members.to_vec()), [0]);
        assert!(in_groups(0, 2, |members| members.to_vec()).is_empty());
    }

    use super::*;

    #[test]
    fn error_lines_are_found() {
        for line in [
            "Error: Could not find include file /x/nokit.spice",
            "ERROR, library file x, section definition nokit not found",
            "ERROR: fatal error in ngspice, exit(1)",
            "Error: unknown subckt: x1 a b nokit_1",
            "doAnalyses: iteration limit reached",
            "op simulation(s) aborted",
            "Error: no such vector v(nokit)",
            "Warning : Nodeset on non-existent node - m.x1#body, ignored",
            "tran: Timestep too small; time = 1e-9, timestep = 1e-21: trouble with node x1.a",
            "Warning: source stepping failed",
            "  Fatal error in model",
        ] {
            assert!(is_error_line(line), "{line}");
        }
        for line in [
            "Note: Compatibility modes selected: hs a",
            "option SCALE: Scale is set to 1e-06 for instance and model parameters",
            "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
            "Circuit: * alder-leak direct leakage run: sky130_fd_sc_hd__dfrtp_1 op",
            "Initial Transient Solution",
            "vs1_vpwr#branch                   -3.37177e-13",
        ] {
            assert!(!is_error_line(line), "{line}");
        }
    }

    #[test]
    fn last_row_by_name() {
        let text = " time  v(s1_q)  v(x1.a_27_47#)\n 1e-9 1.8 0.0\n 2.0e-09  1.79999e+00 -1.5e-12 \n";
        let row = parse_last_row(text).unwrap();
        assert_eq!(row["v(s1_q)"], 1.79999);
        assert_eq!(row["v(x1.a_27_47#)"], -1.5e-12);
        assert_eq!(row["time"], 2e-9);
    }

    #[test]
    fn garbled_tables_fail() {
        for (text, expected) in [
            ("", "empty"),
            (" time v(a)\n", "no rows"),
            (" time v(a)\n 1e-9\n", "1 values for 2 names"),
            (" time v(a)\n 1e-9 1.8x\n", "not a number"),
            (" time v(a)\n 1e-9 nan\n", "is nan"),
        ] {
            let error = parse_last_row(text).unwrap_err();
            assert!(format!("{error:#}").contains(expected), "{text:?}: {error:#}");
        }
    }
}
