// ----------------------------------------------------------------------
// mod.rs      Helpers shared by the check tests
// ----------------------------------------------------------------------

#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::Output;

use alder_leak::liberty::ast::Group;
use alder_leak::liberty::{compare, parser, writer};
use alder_leak::report::direct_runs::MODELS;
use alder_leak::report::text::{kit_file, read_csv, CsvTable};
use alder_leak::spice::models::section_lines;

pub const CASES: &str = "tests/cases/report";

/// An empty folder of this test binary's own.
pub fn scratch(group: &str, name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(group).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

pub fn fails_with(output: &Output, expected: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "run passed, stderr: {stderr}");
    assert!(stderr.contains(expected), "expected '{expected}' in: {stderr}");
}

/// Cells of the report row whose first cell is `first`.
pub fn report_row(report: &str, first: &str) -> Vec<String> {
    let line = report
        .lines()
        .find(|line| line.starts_with(&format!("| {first} ")))
        .unwrap_or_else(|| panic!("no row for {first} in:\n{report}"));
    line.trim_matches('|').split('|').map(|cell| cell.trim().to_string()).collect()
}

/// A CSV file written by a report, its headings checked against `headings`.
pub fn state_csv(path: &Path, headings: &[&str]) -> CsvTable {
    let table = read_csv(path).unwrap_or_else(|error| panic!("{error:#}"));
    assert_eq!(table.headings, headings, "{}", path.display());
    table
}

/// The one CSV row of `cell` and `when`.
pub fn csv_row(table: &CsvTable, cell: &str, when: &str) -> Vec<String> {
    let rows: Vec<&Vec<String>> = table
        .rows
        .iter()
        .filter(|row| row[0] == cell && row[1] == when)
        .collect();
    assert_eq!(rows.len(), 1, "{cell} {when} in {:?}", table.rows);
    rows[0].clone()
}

pub fn read(path: PathBuf) -> String {
    std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

/// The written text, parsed again and compared, with the second writing identical to the first.
pub fn round_trip(library: &Group) -> Result<String, String> {
    let written = writer::write(library);
    let again = parser::parse_str(&written, "written.lib")
        .map_err(|error| format!("written text does not parse: {error}"))?;
    compare::compare(library, &again)
        .map_err(|difference| format!("round trip differs at {difference}"))?;
    if writer::write(&again) != written {
        return Err("second writing differs from the first".to_string());
    }
    Ok(written)
}

// ----------------------------------------------------------------------
// Kit models
// ----------------------------------------------------------------------

/// The tt section of the kit's combined model library, written to `folder` as a library of its
/// own. ngspice reads the includes of every section of a library given to `.lib`, about 10 s a
/// load, while this file loads the same model cards in under a second.
pub fn kit_models(folder: &Path) -> PathBuf {
    let library = kit_file(&None, MODELS).unwrap_or_else(|error| panic!("{error:#}"));
    let path = folder.join("kit_tt.lib.spice");
    std::fs::create_dir_all(folder).unwrap();
    tt_section(&library, &path).unwrap_or_else(|error| panic!("{error}"));
    path
}

/// Writes the `.lib tt` section of `library` to `target` as the product writes it into a deck,
/// each file name made absolute, between `.lib tt` and `.endl tt`.
pub fn tt_section(library: &Path, target: &Path) -> Result<(), String> {
    let lines = section_lines(library, "tt").map_err(|error| format!("{error:#}"))?;
    std::fs::write(target, format!(".lib tt\n{lines}\n.endl tt\n")).map_err(|error| format!("{}: {error}", target.display()))
}
