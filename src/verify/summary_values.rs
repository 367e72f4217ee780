// ----------------------------------------------------------------------
// summary_values.rs  Report summary against the written Liberty values
// ----------------------------------------------------------------------

use std::path::Path;

use anyhow::{bail, Context, Result};

use crate::liberty::expr;
use crate::report::states::{self, State};

/// One line of the summary as the report prints it.
#[derive(Debug, Clone, PartialEq)]
pub struct SummaryLine {
    pub cell: String,
    pub highest_when: String,
    pub highest_pw: String,
    pub lowest_when: String,
    pub lowest_pw: String,
}

fn cells_of(line: &str) -> Vec<String> {
    line.trim().trim_matches('|').split('|').map(|cell| cell.trim().to_string()).collect()
}

/// Reads the summary table back from a report's text: the table whose heading row names
/// `cell`, `highest state` and `lowest state`.
pub fn read_summary(report: &str) -> Result<Vec<SummaryLine>> {
    let mut lines = report.lines();
    let headings = loop {
        let Some(line) = lines.next() else {
            bail!("the report holds no summary table (a heading row with cell, highest state and lowest state)");
        };
        if !line.starts_with('|') {
            continue;
        }
        let cells = cells_of(line);
        if cells.first().map(String::as_str) == Some("cell") && cells.iter().any(|cell| cell == "highest state") {
            break cells;
        }
    };
    let column = |name: &str| {
        headings.iter().position(|heading| heading == name).with_context(|| format!("the summary table has no column {name}"))
    };
    let columns = [column("cell")?, column("highest state")?, column("highest pW")?, column("lowest state")?, column("lowest pW")?];

    match lines.next() {
        Some(rule) if rule.starts_with('|') && rule.contains("---") => {}
        _ => bail!("the summary table's heading row is not followed by its rule"),
    }
    let mut found = Vec::new();
    for line in lines.take_while(|line| line.starts_with('|')) {
        let cells = cells_of(line);
        if cells.len() != headings.len() {
            bail!("summary row {line:?} has {} cells for {} headings", cells.len(), headings.len());
        }
        let [cell, highest_when, highest_pw, lowest_when, lowest_pw] = columns.map(|index| cells[index].clone());
        found.push(SummaryLine { cell, highest_when, highest_pw, lowest_when, lowest_pw });
    }
    if found.is_empty() {
        bail!("the summary table has no rows");
    }
    Ok(found)
}

/// Value in pW as the summary prints it.
fn printed(value_w: f64) -> String {
    format!("{:.4}", value_w * 1e12)
}

/// Problems of one summary line against the cell's written library: each named state must
/// exist, carry the printed value, and hold the library's greatest or least value.
pub fn check_line(line: &SummaryLine, liberty: &Path) -> Result<Vec<String>> {
    let library = states::load(liberty)?;
    let source = liberty.display().to_string();
    let leakage = states::leakage(&library, &line.cell, &source)?;

    let greatest = leakage.values_w.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let least = leakage.values_w.iter().copied().fold(f64::INFINITY, f64::min);
    let mut problems = Vec::new();
    for (side, when, shown, wanted) in
        [("highest", &line.highest_when, &line.highest_pw, greatest), ("lowest", &line.lowest_when, &line.lowest_pw, least)]
    {
        let named = State::parse(when).with_context(|| format!("{} summary, {side} state", line.cell))?;
        let Some(index) = leakage.states.iter().position(|state| expr::equivalent(&state.expr, &named.expr)) else {
            problems.push(format!("{}: summary names {when} as the {side} state, which {source} lacks", line.cell));
            continue;
        };
        let written = leakage.values_w[index];
        if printed(written) != *shown {
            problems.push(format!(
                "{}: summary gives {side} state {when} as {shown} pW, {source} writes {} pW",
                line.cell,
                printed(written)
            ));
        }
        if written != wanted {
            let other = leakage.values_w.iter().position(|value| *value == wanted).expect("extreme is a value of the list");
            problems.push(format!(
                "{}: summary names {when} at {} pW as the {side} state, the written library's {side} is {} at {} pW",
                line.cell,
                printed(written),
                leakage.states[other].when,
                printed(wanted)
            ));
        }
    }
    Ok(problems)
}

/// Every cell's summary line against its one-cell library in `liberty_dir`; each expected cell
/// must have exactly one line.
pub fn check(report: &str, cells: &[String], liberty_dir: &Path) -> Result<Vec<String>> {
    let lines = read_summary(report)?;
    let mut problems = Vec::new();
    for cell in cells {
        let mine: Vec<&SummaryLine> = lines.iter().filter(|line| line.cell == *cell).collect();
        match mine.as_slice() {
            [one] => problems.extend(check_line(one, &liberty_dir.join(format!("{cell}.lib")))?),
            [] => problems.push(format!("{cell}: the summary has no line")),
            _ => problems.push(format!("{cell}: the summary has {} lines", mine.len())),
        }
    }
    for line in &lines {
        if !cells.contains(&line.cell) {
            problems.push(format!("{}: the summary names a cell without a record", line.cell));
        }
    }
    Ok(problems)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    const LIBRARY: &str = r#"library (demo) {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions (tt) { process : 1; temperature : 25; voltage : 1.8; }
    cell (demo_cell) {
        leakage_power () { related_pg_pin : "VPWR"; value : 0.0124337; when : "A&!B"; }
        leakage_power () { related_pg_pin : "VPWR"; value : 0.0238910; when : "A&B"; }
        leakage_power () { related_pg_pin : "VPWR"; value : 0.0182581; when : "!A&B"; }
        leakage_power () { related_pg_pin : "VPWR"; value : 0.0182581; when : "!A&!B"; }
    }
}
"#;

    fn folder(name: &str, library: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("alder_leak_summary_{name}_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("demo_cell.lib"), library).unwrap();
        folder
    }

    fn report(rows: &[[&str; 5]]) -> String {
        let mut text = String::from("# Leakage\n\n| cell | libraries | highest state | highest pW | lowest state | lowest pW |\n");
        text += "| --- | --- | --- | --- | --- | --- |\n";
        for [cell, high, high_pw, low, low_pw] in rows {
            text += &format!("| {cell} | held | {high} | {high_pw} | {low} | {low_pw} |\n");
        }
        text + "\nText after the table.\n"
    }

    fn run(name: &str, rows: &[[&str; 5]]) -> Vec<String> {
        let folder = folder(name, LIBRARY);
        let problems = check(&report(rows), &["demo_cell".to_string()], &folder).unwrap();
        let _ = std::fs::remove_dir_all(&folder);
        problems
    }

    #[test]
    fn true_summary_passes() {
        assert_eq!(run("true", &[["demo_cell", "A&B", "23.8910", "A&!B", "12.4337"]]), Vec::<String>::new());
        // by meaning, not text
        assert_eq!(run("meaning", &[["demo_cell", "B&A", "23.8910", "!B & A", "12.4337"]]), Vec::<String>::new());
    }

    #[test]
    fn swapped_summary_fails_on_value() {
        let problems = run("swapped", &[["demo_cell", "A&!B", "12.4337", "A&B", "23.8910"]]);
        assert_eq!(problems.len(), 2, "{problems:?}");
        assert!(problems[0].contains("summary names A&!B at 12.4337 pW as the highest state, the written library's highest is A&B at 23.8910 pW"), "{problems:?}");
        assert!(problems[1].contains("summary names A&B at 23.8910 pW as the lowest state, the written library's lowest is A&!B at 12.4337 pW"), "{problems:?}");
    }

    #[test]
    fn middle_state_named_as_either_extreme_fails() {
        let problems = run("middle_high", &[["demo_cell", "!A&B", "18.2581", "A&!B", "12.4337"]]);
        assert_eq!(problems.len(), 1, "{problems:?}");
        assert!(problems[0].contains("as the highest state"), "{problems:?}");
        let problems = run("middle_low", &[["demo_cell", "A&B", "23.8910", "!A&B", "18.2581"]]);
        assert_eq!(problems.len(), 1, "{problems:?}");
        assert!(problems[0].contains("as the lowest state"), "{problems:?}");
    }

    #[test]
    fn equal_values_either_state_passes() {
        let library = LIBRARY.replace("0.0124337", "0.0182581").replace("0.0238910", "0.0100000");
        let folder = folder("ties", &library);
        for high in ["A&!B", "!A&B", "!A&!B"] {
            let text = report(&[["demo_cell", high, "18.2581", "A&B", "10.0000"]]);
            assert_eq!(check(&text, &["demo_cell".to_string()], &folder).unwrap(), Vec::<String>::new(), "{high}");
        }
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn printed_value_one_digit_off_fails() {
        let problems = run("digit", &[["demo_cell", "A&B", "23.8911", "A&!B", "12.4337"]]);
        assert_eq!(problems.len(), 1, "{problems:?}");
        assert!(problems[0].contains("gives highest state A&B as 23.8911 pW"), "{problems:?}");
        let problems = run("digit_low", &[["demo_cell", "A&B", "23.8910", "A&!B", "12.4336"]]);
        assert!(problems[0].contains("gives lowest state A&!B as 12.4336 pW"), "{problems:?}");
    }

    #[test]
    fn unknown_state_and_missing_or_extra_cells_fail() {
        let problems = run("unknown", &[["demo_cell", "A&B&C", "23.8910", "A&!B", "12.4337"]]);
        assert!(problems[0].contains("names A&B&C as the highest state, which"), "{problems:?}");

        let problems = run("other", &[["nokit_cell", "A&B", "23.8910", "A&!B", "12.4337"]]);
        assert!(problems.iter().any(|problem| problem.contains("demo_cell: the summary has no line")), "{problems:?}");
        assert!(problems.iter().any(|problem| problem.contains("nokit_cell: the summary names a cell without a record")), "{problems:?}");

        let line = ["demo_cell", "A&B", "23.8910", "A&!B", "12.4337"];
        let problems = run("twice", &[line, line]);
        assert!(problems[0].contains("demo_cell: the summary has 2 lines"), "{problems:?}");
    }

    #[test]
    fn missing_or_garbled_input_fails() {
        let folder = folder("garbled", LIBRARY);
        let cells = ["demo_cell".to_string()];
        let error = check("# Leakage\n\nno table\n", &cells, &folder).unwrap_err().to_string();
        assert!(error.contains("holds no summary table"), "{error}");

        let text = report(&[]);
        assert!(check(&text, &cells, &folder).unwrap_err().to_string().contains("has no rows"));

        let text = report(&[["demo_cell", "A&B", "23.8910", "A&!B", "12.4337"]]).replace("| held |", "|");
        assert!(check(&text, &cells, &folder).unwrap_err().to_string().contains("5 cells for 6 headings"));

        let text = report(&[["demo_cell", "A&&B", "23.8910", "A&!B", "12.4337"]]);
        assert!(format!("{:#}", check(&text, &cells, &folder).unwrap_err()).contains("A&&B"));

        let text = report(&[["demo_cell", "A&B", "23.8910", "A&!B", "12.4337"]]);
        std::fs::remove_file(folder.join("demo_cell.lib")).unwrap();
        assert!(check(&text, &cells, &folder).unwrap_err().to_string().contains("does not exist"));
        let _ = std::fs::remove_dir_all(&folder);
    }
}
