// ----------------------------------------------------------------------
// wpe_report.rs  Scenario leakage report on hand-made records
// ----------------------------------------------------------------------

mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use alder_leak::characterise::record::CellRecord;
use alder_leak::spice::cache::sha256_hex;
use alder_leak::report::wpe_leakage::STATE_HEADINGS;
use common::{csv_row, fails_with, report_row, state_csv, CASES};

const CELL: &str = "sky130_fd_sc_hd__dlxtp_1";

const SCENARIO: &str = r#"name = "demo"
description = "Constructed for a test of the report."

[device.sky130_fd_pr__nfet_01v8]
kvth0we = 0.004
web = 20.0
wec = 300.0

[cell.sky130_fd_sc_hd__dlxtp_1.nmos]
sca = 3.5
scb = 0.003
scc = 6.0e-5
"#;

fn currents(vpwr_fa: f64, vpb_fa: f64, vgnd_fa: f64, vnb_fa: f64) -> BTreeMap<String, f64> {
    [("VPWR", -vpwr_fa), ("VPB", -vpb_fa), ("VGND", vgnd_fa), ("VNB", vnb_fa), ("D", 0.0), ("GATE", 0.0)]
        .into_iter()
        .map(|(pin, femtoamperes)| (pin.to_string(), femtoamperes * 1e-15))
        .collect()
}

/// Writes one record and its one-state library, value in pW.
fn write_case(folder: &Path, scenario: Option<&str>, currents: BTreeMap<String, f64>, value_pw: f64) {
    let mut record = CellRecord::read(&Path::new(CASES).join("dlxtp_1_one.json")).unwrap();
    record.cell = CELL.into();
    let name = if scenario.is_some() { "demo" } else { "nominal" };
    record.scenario = name.into();
    record.scenario_sha256 = scenario.map(|text| sha256_hex(text.as_bytes()));
    record.scenario_file = scenario.map(|_| folder.join("demo.toml").display().to_string());
    record.states[0].currents = currents;
    record.states[0].power_w = value_pw * 1e-12;
    record.states[0].value = value_pw;
    record.cell_leakage_power = value_pw;
    std::fs::create_dir_all(folder.join("records").join(name)).unwrap();
    record.write(&folder.join("records").join(name).join(format!("{CELL}.json"))).unwrap();

    let library = std::fs::read_to_string(Path::new(CASES).join("ours/dlxtp_1_one.lib"))
        .unwrap()
        .replace("sky130_fd_sc_hd__dlxtp_1", CELL)
        .replace("value : 100.0;", &format!("value : {value_pw};"))
        .replace("cell_leakage_power : 100;", &format!("cell_leakage_power : {value_pw};"));
    std::fs::create_dir_all(folder.join("cells").join(name)).unwrap();
    std::fs::write(folder.join("cells").join(name).join(format!("{CELL}.lib")), library).unwrap();
}

/// Nominal: 20 fA in at VPWR, 1000 at VPB, 1010 out at VGND, 10 at VNB, 1.836 pW.
/// Scenario: 15, 1000, 1007, 8 fA, 1.827 pW.
fn case(name: &str) -> PathBuf {
    let folder = common::scratch("wpe_report", name);
    std::fs::write(folder.join("demo.toml"), SCENARIO).unwrap();
    std::fs::write(folder.join("kit.failing"), "").unwrap();
    write_case(&folder, None, currents(20.0, 1000.0, 1010.0, 10.0), 1.836);
    write_case(&folder, Some(SCENARIO), currents(15.0, 1000.0, 1007.0, 8.0), 1.827);
    folder
}

fn report(folder: &Path) -> Output {
    report_with_library(folder, &folder.join(format!("cells/demo/{CELL}.lib")))
}

/// The scenario's one-cell library stands in for its merged library unless one is given.
fn report_with_library(folder: &Path, library: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_alder-leak"))
        .arg("wpe-report")
        .arg(folder.join(format!("records/demo/{CELL}.json")))
        .arg("--scenario")
        .arg(folder.join("demo.toml"))
        .arg("--nominal-dir")
        .arg(folder.join("records/nominal"))
        .arg("--liberty-dir")
        .arg(folder.join("cells/demo"))
        .arg("--nominal-liberty-dir")
        .arg(folder.join("cells/nominal"))
        .arg("--library")
        .arg(library)
        .arg("--report")
        .arg(folder.join("leakage_demo.md"))
        .arg("--csv")
        .arg(folder.join("rows/leakage_demo.csv"))
        .arg("--svg")
        .arg(folder.join("leakage_demo.svg"))
        .arg("--kit-list")
        .arg(folder.join("kit.failing"))
        .output()
        .unwrap()
}

#[test]
fn ratios_of_the_written_values_and_the_channel() {
    let folder = case("ratios");
    let output = report(&folder);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = std::fs::read_to_string(folder.join("leakage_demo.md")).unwrap();
    assert!(text.contains(&format!("SHA-256 `{}`", sha256_hex(SCENARIO.as_bytes()))), "{text}");

    // 1.827 / 1.836 = 0.99510; channel (15 - 8) / (20 - 10) = 0.7; ground 1007 / 1010 = 0.99703
    let table = state_csv(&folder.join("rows/leakage_demo.csv"), &STATE_HEADINGS);
    assert_eq!(table.rows.len(), 1, "{:?}", table.rows);
    let row = csv_row(&table, CELL, "D&!GATE&Q");
    assert_eq!(&row[2..5], ["1.8360", "1.8270", "0.9951"], "{row:?}");
    assert_eq!(&row[5..9], ["10.000", "7.000", "0.7000", "0.9970"], "{row:?}");
    assert_eq!(&row[9..], ["1000.000", "yes"], "{row:?}");
    assert!(!text.contains("| when "), "{text}");
    assert!(text.contains("ratios/rows/leakage_demo.csv` by the same run"), "{text}");

    // the balance line of the cell, nominal 10 fA both ways
    let balance: Vec<&str> = text.lines().filter(|line| line.starts_with(&format!("| {CELL} "))).collect();
    assert_eq!(balance.len(), 2, "{text}");
    let fields: Vec<&str> = balance[1].trim_matches('|').split('|').map(str::trim).collect();
    assert_eq!(fields, [CELL, "1", "D&!GATE&Q", "nominal", "10.000", "10.000", "1.000", "0.00", "0", "pass"]);
    assert!(text.contains("The channel current balances in every state.") && !text.contains("do not balance"), "{text}");
    assert!(text.contains("median total ratio is 0.9951 and the median channel ratio is 0.7000"), "{text}");
    assert!(text.contains(&format!("Over the 1 states of the cells that the merged library holds ({CELL})")), "{text}");
    assert!(!text.contains("does not hold this cell"), "{text}");

    // 1000 fA from VPB at 1.8 V is 1.8 pW of 1.836 pW
    assert!(text.contains("VPB well current draws a median of 98.0 % of a state's leakage power (1 of 1 states above 80 %)"), "{text}");
    let summary = report_row(&text, CELL);
    assert_eq!(&summary[1..], ["held", "1", "D&!GATE&Q", "1.8270", "D&!GATE&Q", "1.8270", "0.9951", "0.7000"], "{summary:?}");
    assert_eq!(report_row(&text, "0.995 to 1")[1], "1", "{text}");
    assert_eq!(report_row(&text, "below 0.95")[1], "0", "{text}");
    let svg = std::fs::read_to_string(folder.join("leakage_demo.svg")).unwrap();
    assert!(svg.starts_with("<!-- Generated by alder-leak wpe-report with "), "{svg}");
    let drawing = roxmltree::Document::parse(&svg).unwrap();
    let bars = drawing.descendants().filter(|node| node.attribute("class") == Some("bar")).count();
    assert_eq!(bars, 12 + 11, "{svg}");
}

#[test]
fn cell_outside_the_merged_library_is_marked() {
    let folder = case("outside");
    std::fs::write(folder.join("kit.failing"), format!("{CELL} 57.1\n")).unwrap();
    let merged = folder.join("merged.lib");
    let text = std::fs::read_to_string(folder.join(format!("cells/demo/{CELL}.lib"))).unwrap().replace(CELL, "nokit_other");
    std::fs::write(&merged, text).unwrap();
    let output = report_with_library(&folder, &merged);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = std::fs::read_to_string(folder.join("leakage_demo.md")).unwrap();
    assert!(text.contains(&format!("Outside the written libraries: {CELL}. The merged library `")), "{text}");
    assert!(text.contains("outside/merged.lib` does not hold these cells, so their figures lie outside the written libraries."), "{text}");
    assert!(text.contains("The merged library holds none of these cells."), "{text}");
    let table = state_csv(&folder.join("rows/leakage_demo.csv"), &STATE_HEADINGS);
    assert_eq!(csv_row(&table, CELL, "D&!GATE&Q")[4], "0.9951");
    assert_eq!(report_row(&text, CELL)[1], "left out, kit median 57.1 %");
}

#[test]
fn cell_outside_the_library_and_every_kit_list_fails() {
    let folder = case("outside_unlisted");
    let merged = folder.join("merged.lib");
    let text = std::fs::read_to_string(folder.join(format!("cells/demo/{CELL}.lib"))).unwrap().replace(CELL, "nokit_other");
    std::fs::write(&merged, text).unwrap();
    fails_with(&report_with_library(&folder, &merged), "lies outside the merged library but stands in no kit list");
}

#[test]
fn garbled_or_missing_kit_list_fails() {
    let folder = case("kit_garbled");
    std::fs::write(folder.join("kit.failing"), format!("{CELL}\n")).unwrap();
    fails_with(&report(&folder), "is not CELL MEDIAN");
    std::fs::remove_file(folder.join("kit.failing")).unwrap();
    fails_with(&report(&folder), "reading kit list");
}

#[test]
fn empty_record_set_fails() {
    let folder = case("empty");
    let path = folder.join(format!("records/demo/{CELL}.json"));
    let mut record = CellRecord::read(&path).unwrap();
    record.states.clear();
    record.write(&path).unwrap();
    fails_with(&report(&folder), "holds no states");
    assert!(!folder.join("leakage_demo.md").exists());
}

#[test]
fn missing_merged_library_fails() {
    let folder = case("no_library");
    fails_with(&report_with_library(&folder, &folder.join("absent.lib")), "absent.lib does not exist");
}

#[test]
fn unbalanced_channel_fails() {
    let folder = case("unbalanced");
    // 15 - 8 = 7 fA from VPWR against 1009 - 1000 = 9 fA from VGND
    write_case(&folder, Some(SCENARIO), currents(15.0, 1000.0, 1009.0, 8.0), 1.827);
    let output = report(&folder);
    fails_with(&output, "does not balance within 1 % or 1 fA in sky130_fd_sc_hd__dlxtp_1 D&!GATE&Q");
    let figures = "sky130_fd_sc_hd__dlxtp_1 D&!GATE&Q: scenario channel 7.000 fA from VPWR against 9.000 fA from VGND (bound 1.000 fA)";
    fails_with(&output, figures);

    // named with its figures in the report, and marked in the CSV
    let text = std::fs::read_to_string(folder.join("leakage_demo.md")).unwrap();
    assert!(text.contains(&format!("- {figures}\n")), "{text}");
    assert!(text.contains("The channel current does not balance in sky130_fd_sc_hd__dlxtp_1 D&!GATE&Q."), "{text}");
    let table = state_csv(&folder.join("rows/leakage_demo.csv"), &STATE_HEADINGS);
    assert_eq!(table.rows.len(), 1, "{:?}", table.rows);
    assert_eq!(csv_row(&table, CELL, "D&!GATE&Q")[10], "no");
}

#[test]
fn scenario_file_changed_since_the_record_fails() {
    let folder = case("changed");
    std::fs::write(folder.join("demo.toml"), format!("# edited\n{SCENARIO}")).unwrap();
    let output = report(&folder);
    fails_with(&output, &format!("SHA-256 {}", sha256_hex(SCENARIO.as_bytes())));
    fails_with(&output, &sha256_hex(format!("# edited\n{SCENARIO}").as_bytes()));
}

#[test]
fn written_value_unlike_its_record_fails() {
    let folder = case("unlike");
    let path = folder.join(format!("cells/demo/{CELL}.lib"));
    let text = std::fs::read_to_string(&path).unwrap().replace("value : 1.827;", "value : 1.927;");
    std::fs::write(&path, text).unwrap();
    fails_with(&report(&folder), "its record");
}

#[test]
fn missing_or_garbled_record_fails() {
    let folder = case("missing");
    std::fs::remove_file(folder.join(format!("records/nominal/{CELL}.json"))).unwrap();
    fails_with(&report(&folder), "reading record");

    let folder = case("garbled");
    std::fs::write(folder.join(format!("records/demo/{CELL}.json")), "{ \"cell\": ").unwrap();
    fails_with(&report(&folder), "parsing record");
}

#[test]
fn csv_that_cannot_be_written_fails_before_the_report() {
    let folder = case("csv_folder");
    std::fs::create_dir_all(folder.join("rows/leakage_demo.csv")).unwrap();
    fails_with(&report(&folder), "leakage_demo.csv");
    assert!(!folder.join("leakage_demo.md").exists());
}
