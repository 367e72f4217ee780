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

/// The tt section of the kit's combined model library, written to `folder` as a file of its own.
/// ngspice reads the includes of every section of a library given to `.lib`, about 10 s a load,
/// while this file loads the same model cards in under a second.
pub fn kit_models(folder: &Path) -> PathBuf {
    let library = kit_file(&None, MODELS).unwrap_or_else(|error| panic!("{error:#}"));
    let path = folder.join("kit_tt.lib.spice");
    std::fs::create_dir_all(folder).unwrap();
    tt_section(&library, &path).unwrap_or_else(|error| panic!("{error}"));
    path
}

/// Writes the `.lib tt` section of `library` to `target`, each include made absolute so that it
/// names the library's own file in place. A nested `.lib` fails, since its sections would be
/// read from the wrong folder.
pub fn tt_section(library: &Path, target: &Path) -> Result<(), String> {
    let text = std::fs::read_to_string(library).map_err(|error| format!("{}: {error}", library.display()))?;
    let library = std::path::absolute(library).map_err(|error| format!("{}: {error}", library.display()))?;
    let base = library.parent().unwrap();
    let mut lines = Vec::new();
    let mut ended = false;
    let start = |line: &&str| matches!(lowered(line).as_slice(), [lib, name] if lib == ".lib" && name == "tt");
    for line in text.lines().skip_while(|line| !start(line)) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let keyword = lowered(line).first().cloned().unwrap_or_default();
        match (keyword.as_str(), words.as_slice()) {
            (".include" | ".inc", [_, name]) => {
                let included = base.join(name.trim_matches(|quote| quote == '"' || quote == '\''));
                if !included.is_file() {
                    return Err(format!("{} included in the tt section of {} is missing", included.display(), library.display()));
                }
                lines.push(format!(".include \"{}\"", included.display()));
            }
            (".include" | ".inc", _) => return Err(format!("include of the tt section of {} is not one file: {line}", library.display())),
            (".lib", _) if !lines.is_empty() => return Err(format!("nested .lib in the tt section of {}: {line}", library.display())),
            _ => lines.push(line.to_string()),
        }
        if keyword == ".endl" {
            ended = true;
            break;
        }
    }
    if lines.is_empty() {
        return Err(format!("no tt section in {}", library.display()));
    }
    if !ended {
        return Err(format!("the tt section of {} has no .endl", library.display()));
    }
    std::fs::write(target, lines.join("\n") + "\n").map_err(|error| format!("{}: {error}", target.display()))
}

fn lowered(line: &str) -> Vec<String> {
    line.split_whitespace().map(str::to_ascii_lowercase).collect()
}
