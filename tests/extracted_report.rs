// ----------------------------------------------------------------------
// extracted_report.rs  Extracted leakage report on hand-made records
// ----------------------------------------------------------------------

mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use alder_leak::characterise::record::CellRecord;
use alder_leak::report::extracted_leakage::{self, CellCase, StateRow};
use common::{csv_row, fails_with, read, report_row, state_csv};

const CASES: &str = "tests/cases/extracted";
const DLXTP: &str = "sky130_fd_sc_hd__dlxtp_1";
const INV: &str = "sky130_fd_sc_hd__inv_1";
const P3_SHA256: &str = "5c7b01bf91548a8f4019256ef749c901eace419c5672a496e0e4b301e36cd1df";

// ----------------------------------------------------------------------
// Inputs
// ----------------------------------------------------------------------

fn path(case: &str, cell: &str) -> PathBuf {
    Path::new(CASES).join(case).join(format!("{cell}.json"))
}

/// Both cells of nominal, then of wpe_p3, in the order the command is given them.
fn paths() -> Vec<PathBuf> {
    vec![path("nominal", DLXTP), path("nominal", INV), path("wpe_p3", DLXTP), path("wpe_p3", INV)]
}

fn records() -> Vec<(PathBuf, CellRecord)> {
    paths()
        .into_iter()
        .map(|path| {
            let record = CellRecord::read(&path).unwrap();
            (path, record)
        })
        .collect()
}

fn fails(records: &[(PathBuf, CellRecord)], expected: &[&str]) {
    let error = format!("{:#}", extracted_leakage::cases(records).unwrap_err());
    for part in expected {
        assert!(error.contains(part), "expected '{part}' in: {error}");
    }
}

fn extracted_report(folder: &Path, records: &[PathBuf]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_alder-leak"))
        .arg("extracted-report")
        .args(records)
        .arg("--report")
        .arg(folder.join("leakage_extracted.md"))
        .arg("--csv")
        .arg(folder.join("rows/leakage_extracted.csv"))
        .output()
        .unwrap()
}

fn cell(name: &str, differences: &[f64]) -> CellCase {
    let rows = differences
        .iter()
        .enumerate()
        .map(|(index, difference)| StateRow {
            when: format!("S{index}"),
            plain_w: 1e-12,
            extracted_w: (1.0 + difference) * 1e-12,
            difference: *difference,
        })
        .collect();
    CellCase { cell: name.into(), record: PathBuf::from("hand.json"), netlist: "hand.spice".into(), rows }
}

fn close(value: f64, expected: f64) {
    assert!((value - expected).abs() < 1e-12, "{value} against {expected}");
}

/// The CSV headings of nominal then wpe_p3.
fn headings(cases: &[&str]) -> Vec<String> {
    let mut headings = vec!["cell".to_string(), "when".to_string()];
    for case in cases {
        headings.extend([format!("{case} plain pW"), format!("{case} extracted pW"), format!("{case} difference %")]);
    }
    headings
}

/// The fields of a Markdown table row.
fn fields(line: &str) -> Vec<String> {
    line.trim_matches('|').split('|').map(|cell| cell.trim().to_string()).collect()
}

// ----------------------------------------------------------------------
// Hand values
// ----------------------------------------------------------------------

/// Differences in %, in record order. nominal dlxtp_1: +2, -3, +6, +1, -8, 0; inv_1: +25, -25.
/// wpe_p3 dlxtp_1: -6, +3, +8, -1, +2, +4; inv_1: -7.5, +7.
#[test]
fn medians_and_worsts_match_hand_values() {
    let cases = extracted_leakage::cases(&records()).unwrap();
    let names: Vec<&str> = cases.iter().map(|case| case.name.as_str()).collect();
    assert_eq!(names, ["nominal", "wpe_p3"]);

    // mean of the middle two: (0 + 1) / 2, (-25 + 25) / 2, (2 + 3) / 2, (-7.5 + 7) / 2
    let [nominal, p3] = [&cases[0], &cases[1]];
    close(nominal.cell(DLXTP).unwrap().median(), 0.005);
    close(nominal.cell(INV).unwrap().median(), 0.0);
    close(p3.cell(DLXTP).unwrap().median(), 0.025);
    close(p3.cell(INV).unwrap().median(), -0.0025);
    close(nominal.median(), 0.005);
    close(p3.median(), 0.025);

    // -8 after +6, +8 after -6, -7.5 before +7
    let worst = nominal.cell(DLXTP).unwrap().worst();
    assert_eq!(worst.when, "D&!GATE&Q");
    close(worst.difference, -0.08);
    let worst = p3.cell(DLXTP).unwrap().worst();
    assert_eq!(worst.when, "!D&GATE&!Q");
    close(worst.difference, 0.08);
    let worst = p3.cell(INV).unwrap().worst();
    assert_eq!(worst.when, "!A");
    close(worst.difference, -0.075);

    // +8 in dlxtp_1 against -7.5 in inv_1
    let worst = p3.worst();
    assert_eq!((worst.cell.as_str(), worst.when.as_str()), (DLXTP, "!D&GATE&!Q"));
}

#[test]
fn report_gives_hand_values() {
    let folder = common::scratch("extracted_report", "hand");
    let output = extracted_report(&folder, &paths());
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let report = read(folder.join("leakage_extracted.md"));

    // opening and sources
    assert!(report.starts_with("Generated by `alder-leak extracted-report`. Run `alder-leak extracted-report "), "{report}");
    assert!(report.contains(&format!("{} --report {} --csv ", path("wpe_p3", INV).display(), folder.join("leakage_extracted.md").display())), "{report}");
    assert_eq!(report_row(&report, "nominal")[1..], [format!("{CASES}/nominal"), "none".into(), "none".into()]);
    assert_eq!(report_row(&report, "wpe_p3")[1..], [format!("{CASES}/wpe_p3"), "scenarios/wpe_p3.toml".into(), P3_SHA256.into()]);
    assert_eq!(report_row(&report, INV)[1..], [format!("build/extracted/{INV}.spice")]);

    // summary, the nominal worst a tie of +25 and -25 in inv_1
    let summary: Vec<&str> = report.lines().filter(|line| line.contains("| 8 ")).collect();
    assert_eq!(summary.len(), 2, "{report}");
    assert_eq!(fields(summary[0]), ["nominal", "8", "+0.50", "+25.00", INV, "!A"]);
    assert_eq!(fields(summary[1]), ["wpe_p3", "8", "+2.50", "+8.00", DLXTP, "!D&GATE&!Q"]);
    assert!(report.contains("the first in record order is named"), "{report}");

    // one line a cell, median, worst and its state for nominal then wpe_p3
    let cells: Vec<Vec<String>> = report.lines().filter(|line| line.contains(" | +")).map(fields).filter(|row| row.len() == 8).collect();
    assert_eq!(cells.len(), 2, "{report}");
    assert_eq!(cells[0], [DLXTP, "6", "+0.50", "-8.00", "D&!GATE&Q", "+2.50", "+8.00", "!D&GATE&!Q"]);
    assert_eq!(cells[1], [INV, "2", "+0.00", "+25.00", "!A", "-0.25", "-7.50", "!A"]);
    assert!(report.contains("| cell                     | states | nominal median % | nominal worst % | nominal worst state |"), "{report}");
    assert!(report.contains("rows/leakage_extracted.csv` by the same run"), "{report}");
    assert!(report.contains("That file is not committed."), "{report}");
    assert!(!report.contains("| when "), "{report}");
    assert!(report.len() < 6000, "{} bytes", report.len());

    // one CSV row a state, plain, extracted and difference for nominal then wpe_p3
    let table = state_csv(&folder.join("rows/leakage_extracted.csv"), &headings(&["nominal", "wpe_p3"]).iter().map(String::as_str).collect::<Vec<_>>());
    assert_eq!(table.rows.len(), 8, "{:?}", table.rows);
    assert_eq!(csv_row(&table, DLXTP, "D&!GATE&Q")[2..], ["8.0000", "7.3600", "-8.00", "7.9000", "8.0580", "+2.00"]);
    assert_eq!(csv_row(&table, INV, "!A")[2..], ["0.5000", "0.6250", "+25.00", "0.4000", "0.3700", "-7.50"]);
    let order: Vec<(&str, &str)> = table.rows.iter().map(|row| (row[0].as_str(), row[1].as_str())).collect();
    assert_eq!(order[5..], [(DLXTP, "D&GATE&Q"), (INV, "!A"), (INV, "A")], "{order:?}");
}

#[test]
fn cells_follow_the_nominal_order() {
    let folder = common::scratch("extracted_report", "order");
    let given = vec![path("wpe_p3", INV), path("wpe_p3", DLXTP), path("nominal", DLXTP), path("nominal", INV)];
    let output = extracted_report(&folder, &given);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let report = read(folder.join("leakage_extracted.md"));
    assert!(report.find(&format!("| {DLXTP} | 6 ")).unwrap() < report.find(&format!("| {INV}   | 2 ")).unwrap(), "{report}");
    assert!(report.find("| wpe_p3 ").unwrap() < report.find("| nominal ").unwrap(), "{report}");
    assert!(report.contains("| states | wpe_p3 median % | wpe_p3 worst % | wpe_p3 worst state | nominal median % |"), "{report}");
    let table = state_csv(&folder.join("rows/leakage_extracted.csv"), &headings(&["wpe_p3", "nominal"]).iter().map(String::as_str).collect::<Vec<_>>());
    assert_eq!(table.rows[0][..2], [DLXTP, "!D&!GATE&!Q"]);
    assert_eq!(table.rows[7][..2], [INV, "A"]);
}

#[test]
fn csv_that_cannot_be_written_fails_before_the_report() {
    let folder = common::scratch("extracted_report", "csv_folder");
    std::fs::create_dir_all(folder.join("rows/leakage_extracted.csv")).unwrap();
    fails_with(&extracted_report(&folder, &paths()), "leakage_extracted.csv");
    assert!(!folder.join("leakage_extracted.md").exists());
}

// ----------------------------------------------------------------------
// Worst and ties
// ----------------------------------------------------------------------

#[test]
fn larger_negative_beats_smaller_positive_in_either_order() {
    for differences in [[0.06, -0.08], [-0.08, 0.06]] {
        let worst = extracted_leakage::worst([cell("a", &differences)].iter()).unwrap();
        close(worst.difference, -0.08);
    }
}

#[test]
fn larger_positive_beats_smaller_negative_in_either_order() {
    for differences in [[-0.06, 0.08], [0.08, -0.06]] {
        let worst = extracted_leakage::worst([cell("a", &differences)].iter()).unwrap();
        close(worst.difference, 0.08);
    }
}

#[test]
fn equal_magnitudes_name_the_first_in_record_order() {
    let worst = extracted_leakage::worst([cell("a", &[0.05, -0.05])].iter()).unwrap();
    assert_eq!((worst.when.as_str(), worst.difference), ("S0", 0.05));
    let worst = extracted_leakage::worst([cell("a", &[-0.05, 0.05])].iter()).unwrap();
    assert_eq!((worst.when.as_str(), worst.difference), ("S0", -0.05));

    // across cells the earlier cell keeps it
    let cells = [cell("a", &[0.01, -0.05]), cell("b", &[0.05])];
    let worst = extracted_leakage::worst(cells.iter()).unwrap();
    assert_eq!((worst.cell.as_str(), worst.when.as_str()), ("a", "S1"));
    assert!(extracted_leakage::worst(std::iter::empty()).is_none());
}

// ----------------------------------------------------------------------
// Extracted states of one record
// ----------------------------------------------------------------------

#[test]
fn record_without_extracted_states_fails() {
    let mut records = records();
    records[1].1.extracted_states.clear();
    fails(&records, &[INV, "holds no extracted states", "state !A and the other 1"]);
}

#[test]
fn record_with_fewer_extracted_states_fails() {
    let mut records = records();
    records[0].1.extracted_states.pop();
    fails(&records, &[DLXTP, "5 extracted states against 6 plain states", "state D&GATE&Q has no extracted run"]);
}

#[test]
fn record_with_more_extracted_states_fails() {
    let mut records = records();
    let extra = records[1].1.extracted_states[0].clone();
    records[1].1.extracted_states.push(extra);
    fails(&records, &[INV, "3 extracted states against 2 plain states", "extracted state !A has no plain one"]);
}

#[test]
fn extracted_states_out_of_order_fail() {
    let mut records = records();
    records[2].1.extracted_states.swap(1, 2);
    fails(&records, &[DLXTP, "extracted state 2 is !D&GATE&!Q, where plain state !D&!GATE&Q"]);
}

#[test]
fn value_that_is_not_positive_and_finite_fails() {
    let cases: [(usize, bool, f64, &str); 5] = [
        (0, true, 0.0, "plain value 0"),
        (0, false, -6.36, "extracted value -6.36"),
        (1, false, f64::NAN, "extracted value NaN"),
        (1, true, f64::INFINITY, "plain value inf"),
        (1, false, f64::NEG_INFINITY, "extracted value -inf"),
    ];
    for (state, plain, value, expected) in cases {
        let mut records = records();
        let record = &mut records[3].1;
        match plain {
            true => record.states[state].value = value,
            false => record.extracted_states[state].value = value,
        }
        let when = &record.states[state].when.clone();
        fails(&records, &[INV, &format!("state {when} has {expected}, not a positive finite number")]);
    }
}

#[test]
fn states_that_differ_between_cases_fail() {
    let mut records = records();
    let record = &mut records[2].1;
    record.states.swap(0, 1);
    record.extracted_states.swap(0, 1);
    fails(&records, &[DLXTP, "state !D&!GATE&Q in case wpe_p3 does not match the states of case nominal"]);
}

// ----------------------------------------------------------------------
// Cells and cases
// ----------------------------------------------------------------------

#[test]
fn cell_missing_from_one_case_fails() {
    let mut records = records();
    records.remove(3);
    fails(&records, &["case wpe_p3 has no record of sky130_fd_sc_hd__inv_1, which case nominal has"]);
}

#[test]
fn case_with_a_cell_that_nominal_lacks_fails() {
    let mut records = records();
    records.remove(1);
    fails(&records, &["case wpe_p3 has a record of sky130_fd_sc_hd__inv_1", "which case nominal lacks"]);
}

#[test]
fn same_cell_and_case_twice_fails() {
    let mut records = records();
    records.push(records[1].clone());
    fails(&records, &["sky130_fd_sc_hd__inv_1 under case nominal is given twice"]);
}

#[test]
fn no_records_fail() {
    fails(&[], &["no records were given"]);
    let folder = common::scratch("extracted_report", "none");
    let output = extracted_report(&folder, &[]);
    assert!(!output.status.success());
    assert!(!folder.join("leakage_extracted.md").exists());
}

#[test]
fn scenario_records_that_disagree_fail() {
    let mut other = records();
    other[3].1.scenario_sha256 = Some("0".repeat(64));
    fails(&other, &[INV, "gives scenario wpe_p3 as scenarios/wpe_p3.toml SHA-256 0000", P3_SHA256]);

    let mut unnamed = records();
    unnamed[2].1.scenario_sha256 = None;
    unnamed[3].1.scenario_sha256 = None;
    fails(&unnamed, &[DLXTP, "names no SHA-256 for scenario wpe_p3"]);
}

#[test]
fn cell_on_another_extracted_netlist_fails() {
    let mut records = records();
    records[3].1.capacitance.netlist = "build/extracted/nokit.spice".into();
    fails(&records, &[INV, "build/extracted/nokit.spice in case wpe_p3"]);
}

// ----------------------------------------------------------------------
// Files
// ----------------------------------------------------------------------

#[test]
fn garbled_or_missing_record_fails() {
    let folder = common::scratch("extracted_report", "garbled");
    let mut given = paths();
    given.push(Path::new(CASES).join("garbled.json"));
    fails_with(&extracted_report(&folder, &given), "parsing record tests/cases/extracted/garbled.json");

    let mut given = paths();
    given[1] = Path::new(CASES).join("nominal/sky130_fd_sc_hd__nokit_1.json");
    fails_with(&extracted_report(&folder, &given), "reading record tests/cases/extracted/nominal/sky130_fd_sc_hd__nokit_1.json");
    assert!(!folder.join("leakage_extracted.md").exists());
}

#[test]
fn written_record_that_fails_leaves_no_report() {
    let folder = common::scratch("extracted_report", "written");
    let mut record = CellRecord::read(&path("nominal", DLXTP)).unwrap();
    record.extracted_states.truncate(2);
    let written = folder.join(format!("{DLXTP}.json"));
    record.write(&written).unwrap();
    let given = vec![written, path("nominal", INV)];
    fails_with(&extracted_report(&folder, &given), "state !D&GATE&!Q has no extracted run");
    assert!(!folder.join("leakage_extracted.md").exists());
}
