// ----------------------------------------------------------------------
// opensta_compare.rs  Two libraries' OpenSTA reports on one case
// ----------------------------------------------------------------------

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::opensta;
use super::opensta_states::tcl_word;
use crate::report::text::shown;

/// Last line of the script, so that a run that stopped early is seen.
pub const SENTINEL: &str = "compare_libraries: reports complete";

pub const SETTINGS: &str = "settings.tcl";

/// Figures printed for each library, by the start of their report line.
const FIGURES: [(&str, &str); 2] = [("data arrival time", "arrival ns"), ("slack", "slack ns")];

/// Columns of the power table's Total row.
const POWER: [&str; 3] = ["internal W", "switching W", "leakage W"];

#[derive(clap::Args, Debug, Clone)]
pub struct Args {
    /// The two Liberty files, each read alone by OpenSTA
    #[arg(num_args = 2, required = true)]
    pub libraries: Vec<PathBuf>,
    /// Gate-level Verilog of the case
    #[arg(long)]
    pub netlist: PathBuf,
    /// Top module of the netlist
    #[arg(long)]
    pub top: String,
    /// Constraints, in ns and pF
    #[arg(long)]
    pub sdc: PathBuf,
    /// Tcl file holding the report commands
    #[arg(long)]
    pub reports: PathBuf,
    /// Parent of the two run folders
    #[arg(long, default_value = "build/opensta_compare")]
    pub run_dir: PathBuf,
    /// OpenSTA script
    #[arg(long, default_value = "sta/compare_libraries.tcl")]
    pub script: PathBuf,
}

// ----------------------------------------------------------------------
// Printed numbers
// ----------------------------------------------------------------------

/// A number as OpenSTA printed it, with the size of one unit of its last digit.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Printed {
    pub value: f64,
    pub digit: f64,
}

/// Reads "0.271769", "-1.2e-05", "97.2%" or "100"; any other token is not a number.
pub fn printed(token: &str) -> Option<Printed> {
    let text = token.strip_suffix('%').unwrap_or(token);
    let starts = text.trim_start_matches(['-', '+']).starts_with(|c: char| c.is_ascii_digit());
    if !starts {
        return None;
    }
    let value: f64 = text.parse().ok().filter(|value: &f64| value.is_finite())?;
    let (mantissa, exponent) = match text.find(['e', 'E']) {
        Some(at) => (&text[..at], text[at + 1..].parse::<i32>().ok()?),
        None => (text, 0),
    };
    let decimals = mantissa.find('.').map_or(0, |at| mantissa.len() - at - 1) as i32;
    Some(Printed { value, digit: 10f64.powi(exponent - decimals) })
}

/// Difference of two printed numbers in units of the coarser last digit.
pub fn digits_apart(first: Printed, second: Printed) -> f64 {
    (first.value - second.value).abs() / first.digit.max(second.digit)
}

/// One unit of the last printed digit, with room for the decimal reading of both.
pub const LIMIT_DIGITS: f64 = 1.0 + 1e-6;

// ----------------------------------------------------------------------
// Log comparison
// ----------------------------------------------------------------------

/// The largest difference found: line, both tokens and the difference in digits.
#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub line: usize,
    pub first: String,
    pub second: String,
    pub digits: f64,
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Comparison {
    pub lines: usize,
    pub numbers: usize,
    pub worst: Option<Worst>,
    pub faults: Vec<String>,
}

impl Comparison {
    pub fn passes(&self) -> bool {
        self.faults.is_empty() && self.lines > 0
    }
}

/// Lines that carry text, each with its number in the log.
fn text_lines(text: &str) -> Vec<(usize, &str)> {
    text.lines()
        .enumerate()
        .map(|(index, line)| (index + 1, line.trim()))
        .filter(|(_, line)| !line.is_empty())
        .collect()
}

/// Faults of one log alone: warnings, errors, a missing sentinel or section.
pub fn log_faults(text: &str, name: &str) -> Vec<String> {
    let lines = text_lines(text);
    let mut faults = Vec::new();
    for (number, line) in &lines {
        if opensta::is_fault_line(line) {
            faults.push(format!("{name} line {number}: OpenSTA printed: {line}"));
        }
    }
    if lines.last().map(|(_, line)| *line) != Some(SENTINEL) {
        faults.push(format!("{name} does not end with \"{SENTINEL}\", so the script stopped early"));
    }
    let figures = figures(text);
    for (label, value) in FIGURES.iter().map(|(_, label)| label).chain(POWER.iter()).zip(&figures) {
        match value {
            None => faults.push(format!("{name} has no {label} line")),
            Some(number) if POWER.contains(label) && number.value <= 0.0 => faults.push(format!(
                "{name} gives {label} {:e}, so a unit change of that part cannot be seen",
                number.value
            )),
            Some(_) => {}
        }
    }
    faults
}

/// Arrival, slack and the Total row's internal, switching and leakage power.
pub fn figures(text: &str) -> Vec<Option<Printed>> {
    let lines = text_lines(text);
    let mut found = Vec::new();
    for (start, _) in FIGURES {
        let value = lines.iter().find_map(|(_, line)| {
            let mut words = line.split_whitespace();
            let number = printed(words.next()?)?;
            let rest: Vec<&str> = words.collect();
            rest.join(" ").starts_with(start).then_some(number)
        });
        found.push(value);
    }
    let total = lines.iter().find_map(|(_, line)| {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["Total", internal, switching, leakage, _total, _share] => Some(
                [internal, switching, leakage].map(|word| printed(word)),
            ),
            _ => None,
        }
    });
    match total {
        Some(parts) => found.extend(parts),
        None => found.extend([None, None, None]),
    }
    found
}

fn labels() -> impl Iterator<Item = &'static str> {
    FIGURES.iter().map(|(_, label)| *label).chain(POWER)
}

/// Line by line: words equal, numbers within one unit of the coarser last digit.
pub fn compare_logs(first: &str, second: &str) -> Comparison {
    let mut comparison = Comparison::default();
    comparison.faults.extend(log_faults(first, "first log"));
    comparison.faults.extend(log_faults(second, "second log"));

    // Named figures first, so that a fault says which part of the result moved
    for ((label, x), y) in labels().zip(figures(first)).zip(figures(second)) {
        if let (Some(x), Some(y)) = (x, y) {
            if digits_apart(x, y) > LIMIT_DIGITS {
                comparison.faults.push(format!("{label} differs: {:e} against {:e}", x.value, y.value));
            }
        }
    }

    let lines_first = text_lines(first);
    let lines_second = text_lines(second);
    if lines_first.len() != lines_second.len() {
        comparison.faults.push(format!(
            "the first log has {} lines of text and the second {}",
            lines_first.len(),
            lines_second.len()
        ));
    }
    for ((number, line_first), (_, line_second)) in lines_first.iter().zip(&lines_second) {
        comparison.lines += 1;
        let words_first: Vec<&str> = line_first.split_whitespace().collect();
        let words_second: Vec<&str> = line_second.split_whitespace().collect();
        if words_first.len() != words_second.len() {
            comparison.faults.push(format!("line {number} differs: \"{line_first}\" against \"{line_second}\""));
            continue;
        }
        for (word_first, word_second) in words_first.iter().zip(&words_second) {
            match (printed(word_first), printed(word_second)) {
                (Some(x), Some(y)) => {
                    comparison.numbers += 1;
                    let digits = digits_apart(x, y);
                    if digits > LIMIT_DIGITS || digits.is_nan() {
                        comparison.faults.push(format!(
                            "line {number}: {word_first} against {word_second} ({digits:.0} units of the last digit): \
                             \"{line_first}\""
                        ));
                    }
                    let larger = comparison.worst.as_ref().is_none_or(|worst| digits > worst.digits);
                    if larger {
                        comparison.worst = Some(Worst {
                            line: *number,
                            first: word_first.to_string(),
                            second: word_second.to_string(),
                            digits,
                        });
                    }
                }
                _ if word_first == word_second => {}
                _ => {
                    comparison
                        .faults
                        .push(format!("line {number} differs: \"{line_first}\" against \"{line_second}\""));
                    break;
                }
            }
        }
    }
    comparison
}

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------

fn resolved(path: &Path, what: &str) -> Result<String> {
    let full = std::fs::canonicalize(path).with_context(|| format!("{what} {}", path.display()))?;
    tcl_word(&full.display().to_string())
}

fn settings(args: &Args, library: &Path) -> Result<String> {
    let mut text = String::from("# Generated by alder-leak opensta-compare\n");
    let _ = writeln!(text, "set liberty_file {}", resolved(library, "Liberty file")?);
    let _ = writeln!(text, "set netlist_file {}", resolved(&args.netlist, "netlist")?);
    let _ = writeln!(text, "set top_module {}", tcl_word(&args.top)?);
    let _ = writeln!(text, "set sdc_file {}", resolved(&args.sdc, "constraints")?);
    let _ = writeln!(text, "set reports_file {}", resolved(&args.reports, "reports")?);
    Ok(text)
}

/// One library's run: its log text, with a fault added for a bad exit.
fn run_one(args: &Args, library: &Path, folder: &Path) -> Result<String> {
    let script = std::fs::canonicalize(&args.script)
        .with_context(|| format!("OpenSTA script {}", args.script.display()))?;
    std::fs::create_dir_all(folder).with_context(|| format!("creating run folder {}", folder.display()))?;
    std::fs::write(folder.join(SETTINGS), settings(args, library)?)
        .with_context(|| format!("writing {}", folder.join(SETTINGS).display()))?;
    let (mut text, fault) = opensta::execute(folder, &script)?;
    if let Some(fault) = fault {
        let _ = writeln!(text, "Error: {fault}");
    }
    Ok(text)
}

fn shown_figure(label: &str, number: Option<Printed>) -> String {
    match number {
        None => "none".to_string(),
        Some(number) if label.ends_with(" W") => format!("{:.6e}", number.value),
        Some(number) => format!("{:.6}", number.value),
    }
}

pub fn run(args: Args) -> Result<()> {
    let version = opensta::version()?;
    let [first, second] = args.libraries.as_slice() else {
        bail!("opensta-compare needs exactly two libraries");
    };
    println!(
        "OpenSTA {version}, {} against {} on {}, limit one unit of the last printed digit",
        shown(first),
        shown(second),
        shown(&args.netlist)
    );

    let first_log = run_one(&args, first, &args.run_dir.join("first"))?;
    let second_log = run_one(&args, second, &args.run_dir.join("second"))?;
    let comparison = compare_logs(&first_log, &second_log);

    for ((label, x), y) in labels().zip(figures(&first_log)).zip(figures(&second_log)) {
        println!("  {label:<12} {:>14} {:>14}", shown_figure(label, x), shown_figure(label, y));
    }
    let worst = match &comparison.worst {
        Some(worst) => format!(
            "worst {:.2} digits (line {}: {} against {})",
            worst.digits, worst.line, worst.first, worst.second
        ),
        None => "no number compared".to_string(),
    };
    println!(
        "opensta-compare: {} lines, {} numbers, {worst}, {} faults (logs in {})",
        comparison.lines,
        comparison.numbers,
        comparison.faults.len(),
        shown(&args.run_dir)
    );
    if !comparison.passes() {
        bail!("opensta-compare fails:\n  {}", comparison.faults.join("\n  "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOG: &str = " time 1ns
Startpoint: launch_flop (rising edge-triggered flip-flop clocked by clk)
   0.002254    0.025217    0.271769    0.271769 v launch_flop/Q (sky130_fd_sc_hd__dfxtp_1)
                                       0.345314   data arrival time
                                       4.545236   slack (MET)
Group                    Internal    Switching      Leakage        Total
Total                1.828935e-05 7.417008e-07 2.432186e-11 1.903107e-05 100.0%
                            96.1%         3.9%         0.0%
compare_libraries: reports complete
";

    fn with(from: &str, to: &str) -> String {
        assert!(LOG.contains(from), "{from}");
        LOG.replacen(from, to, 1)
    }

    #[test]
    fn printed_digits() {
        assert_eq!(printed("0.271769"), Some(Printed { value: 0.271769, digit: 1e-6 }));
        let power = printed("1.828935e-05").unwrap();
        assert_eq!(power.value, 1.828935e-5);
        assert!((power.digit - 1e-11).abs() < 1e-25);
        assert_eq!(printed("97.2%").unwrap().value, 97.2);
        assert!((printed("97.2%").unwrap().digit - 0.1).abs() < 1e-15);
        assert_eq!(printed("100"), Some(Printed { value: 100.0, digit: 1.0 }));
        assert_eq!(printed("-0.109450").unwrap().value, -0.10945);
        for word in ["v", "^", "(MET)", "launch_flop/Q", "nan", "inf", "1e", "e5", "-", "1.2.3"] {
            assert_eq!(printed(word), None, "{word}");
        }
    }

    #[test]
    fn same_log_passes() {
        let comparison = compare_logs(LOG, LOG);
        assert!(comparison.passes(), "{:?}", comparison.faults);
        assert_eq!(comparison.lines, 9);
        assert_eq!(comparison.numbers, 14);
        assert_eq!(comparison.worst.unwrap().digits, 0.0);
    }

    #[test]
    fn one_digit_passes_and_two_fail_in_either_order() {
        for (from, one, two) in [
            ("0.345314", "0.345315", "0.345316"),
            ("1.828935e-05", "1.828936e-05", "1.828937e-05"),
            ("2.432186e-11", "2.432185e-11", "2.432184e-11"),
            ("96.1%", "96.2%", "96.3%"),
        ] {
            let near = with(from, one);
            let far = with(from, two);
            assert!(compare_logs(LOG, &near).passes(), "{one}");
            assert!(compare_logs(&near, LOG).passes(), "{one}");
            let faults = compare_logs(LOG, &far).faults;
            assert!(faults.iter().any(|fault| fault.contains(&format!("{from} against {two} (2 units"))), "{faults:?}");
            assert!(!compare_logs(&far, LOG).passes(), "{two}");
        }
    }

    #[test]
    fn worst_is_the_larger_difference_in_either_order() {
        let earlier = with("0.345314", "0.345315").replacen("4.545236", "4.5452365", 1);
        let worst = compare_logs(LOG, &earlier).worst.unwrap();
        assert_eq!((worst.line, worst.second.as_str()), (4, "0.345315"));
        assert!((worst.digits - 1.0).abs() < 1e-6);

        let later = with("0.345314", "0.3453145").replacen("4.545236", "4.545237", 1);
        let worst = compare_logs(LOG, &later).worst.unwrap();
        assert_eq!((worst.line, worst.second.as_str()), (5, "4.545237"));
        assert!((worst.digits - 1.0).abs() < 1e-6);
    }

    #[test]
    fn a_thousand_times_low_internal_power_fails() {
        let low = with("1.828935e-05", "1.828935e-08");
        let faults = compare_logs(LOG, &low).faults;
        assert_eq!(faults[0], "internal W differs: 1.828935e-5 against 1.828935e-8");
        assert!(faults.iter().any(|fault| fault.contains("line 7: 1.828935e-05 against 1.828935e-08")), "{faults:?}");
    }

    #[test]
    fn each_named_figure_is_reported_when_it_moves() {
        for (from, to, expected) in [
            ("0.345314   data", "0.345334   data", "arrival ns differs: 3.45314e-1 against 3.45334e-1"),
            ("4.545236", "4.545216", "slack ns differs: 4.545236e0 against 4.545216e0"),
            ("7.417008e-07", "7.417008e-04", "switching W differs: 7.417008e-7 against 7.417008e-4"),
            ("2.432186e-11", "2.432186e-14", "leakage W differs: 2.432186e-11 against 2.432186e-14"),
        ] {
            let faults = compare_logs(LOG, &with(from, to)).faults;
            assert_eq!(faults[0], expected);
        }
    }

    #[test]
    fn words_and_line_counts_must_agree() {
        assert!(!compare_logs(LOG, &with("time 1ns", "time 1ps")).passes());
        assert!(!compare_logs(LOG, &with("(MET)", "(VIOLATED)")).passes());
        assert!(!compare_logs(LOG, &with(" v launch", " ^ launch")).passes());
        let extra = with(" time 1ns\n", " time 1ns\n capacitance 1pF\n");
        let faults = compare_logs(LOG, &extra).faults;
        assert!(faults.iter().any(|fault| fault.contains("9 lines of text and the second 10")), "{faults:?}");
    }

    #[test]
    fn missing_parts_and_warnings_fail() {
        for (from, to, expected) in [
            ("compare_libraries: reports complete\n", "", "stopped early"),
            ("4.545236   slack (MET)\n", "", "no slack ns line"),
            ("0.345314   data arrival time\n", "", "no arrival ns line"),
            ("Total                1.828935e-05", "Totals               1.828935e-05", "no internal W line"),
            ("1.828935e-05", "0.000000e+00", "internal W 0e0"),
            ("7.417008e-07", "0.000000e+00", "switching W 0e0"),
            ("2.432186e-11", "0.000000e+00", "leakage W 0e0"),
            (" time 1ns\n", " time 1ns\nWarning 1253: x.lib line 4, table template missing.\n", "OpenSTA printed: Warning 1253"),
            (" time 1ns\n", " time 1ns\nError: boom\n", "OpenSTA printed: Error: boom"),
        ] {
            let changed = with(from, to);
            for faults in [compare_logs(LOG, &changed).faults, compare_logs(&changed, LOG).faults] {
                assert!(faults.iter().any(|fault| fault.contains(expected)), "{to}: {faults:?}");
            }
        }
        assert!(!compare_logs("", "").passes());
    }

    #[test]
    fn figures_are_read() {
        let found: Vec<Option<f64>> = figures(LOG).iter().map(|number| number.map(|number| number.value)).collect();
        assert_eq!(found, [Some(0.345314), Some(4.545236), Some(1.828935e-5), Some(7.417008e-7), Some(2.432186e-11)]);
    }
}
