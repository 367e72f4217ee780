// ----------------------------------------------------------------------
// extracted_leakage.rs  Extracted against plain leakage, state by state
// ----------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::text::{percent, picowatts, shown, table, write_csv};
use super::wpe_leakage::median;
use crate::characterise::record::CellRecord;
use crate::liberty::typed::unit_scale;

#[derive(clap::Args, Debug, Clone)]
pub struct Args {
    /// Records of every cell in every case (build/records/CASE/CELL.json)
    #[arg(required = true)]
    pub records: Vec<PathBuf>,
    /// Report to write
    #[arg(long)]
    pub report: PathBuf,
    /// CSV file of the state rows, one line a state of every cell (build/reports/NAME.csv)
    #[arg(long)]
    pub csv: PathBuf,
}

/// Rule for equal magnitudes, printed with the summary; `reference` orders the cells.
pub fn tie_rule(reference: &str) -> String {
    format!(
        "Where two differences have equal magnitude, the first in record order is named, taking the cells in the \
order of the {reference} records and each cell's states in its record's order."
    )
}

// ----------------------------------------------------------------------
// Rows
// ----------------------------------------------------------------------

/// One state, plain against extracted, values in W.
#[derive(Debug, Clone, PartialEq)]
pub struct StateRow {
    pub when: String,
    pub plain_w: f64,
    pub extracted_w: f64,
    /// Extracted over plain, less one
    pub difference: f64,
}

/// One cell in one case, in its record's state order.
#[derive(Debug, Clone, PartialEq)]
pub struct CellCase {
    pub cell: String,
    pub record: PathBuf,
    pub netlist: String,
    pub rows: Vec<StateRow>,
}

/// Every cell of one scenario, or of nominal, in the order of the reference case.
#[derive(Debug, Clone, PartialEq)]
pub struct Case {
    pub name: String,
    pub scenario_file: Option<String>,
    pub scenario_sha256: Option<String>,
    pub cells: Vec<CellCase>,
}

/// The largest difference by magnitude and where it lies.
#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub cell: String,
    pub when: String,
    pub difference: f64,
}

impl CellCase {
    pub fn differences(&self) -> Vec<f64> {
        self.rows.iter().map(|row| row.difference).collect()
    }

    pub fn median(&self) -> f64 {
        median(&self.differences()).expect("a cell case holds finite differences")
    }

    pub fn worst(&self) -> Worst {
        worst(std::iter::once(self)).expect("a cell case holds at least one state")
    }
}

impl Case {
    pub fn differences(&self) -> Vec<f64> {
        self.cells.iter().flat_map(CellCase::differences).collect()
    }

    pub fn median(&self) -> f64 {
        median(&self.differences()).expect("a case holds finite differences")
    }

    pub fn worst(&self) -> Worst {
        worst(self.cells.iter()).expect("a case holds at least one state")
    }

    pub fn cell(&self, name: &str) -> Option<&CellCase> {
        self.cells.iter().find(|cell| cell.cell == name)
    }
}

/// The difference of largest magnitude. The comparison is strict, so an equal magnitude
/// keeps the earlier state.
pub fn worst<'a>(cells: impl Iterator<Item = &'a CellCase>) -> Option<Worst> {
    let mut found: Option<Worst> = None;
    for cell in cells {
        for row in &cell.rows {
            if found.as_ref().is_none_or(|worst| row.difference.abs() > worst.difference.abs()) {
                found = Some(Worst { cell: cell.cell.clone(), when: row.when.clone(), difference: row.difference });
            }
        }
    }
    found
}

/// The rows of one record, plain states paired with their extracted runs by position.
pub fn cell_case(record: &CellRecord, path: &Path) -> Result<CellCase> {
    let source = format!("record {} of {}", path.display(), record.cell);
    let scale = unit_scale(&record.leakage_power_unit, "W").with_context(|| source.clone())?;
    if record.states.is_empty() {
        bail!("{source} holds no states");
    }
    if record.extracted_states.is_empty() {
        bail!(
            "{source} holds no extracted states, so state {} and the other {} were not run on the extracted netlist",
            record.states[0].when,
            record.states.len() - 1
        );
    }

    // count and order
    let plain = record.states.len();
    let extracted = record.extracted_states.len();
    if extracted < plain {
        bail!(
            "{source} holds {extracted} extracted states against {plain} plain states, so state {} has no extracted run",
            record.states[extracted].when
        );
    }
    if extracted > plain {
        bail!(
            "{source} holds {extracted} extracted states against {plain} plain states, so extracted state {} has no plain one",
            record.extracted_states[plain].when
        );
    }
    for (index, (state, other)) in record.states.iter().zip(&record.extracted_states).enumerate() {
        if state.when != other.when {
            bail!(
                "{source} extracted state {} is {}, where plain state {} stands in the same place",
                index + 1,
                other.when,
                state.when
            );
        }
    }

    let mut rows = Vec::new();
    for (state, other) in record.states.iter().zip(&record.extracted_states) {
        for (netlist, value) in [("plain", state.value), ("extracted", other.value)] {
            if !(value.is_finite() && value > 0.0) {
                bail!("{source} state {} has {netlist} value {value}, not a positive finite number", state.when);
            }
        }

        // the ratio is taken in the record's own unit, so equal written values compare exactly
        rows.push(StateRow {
            when: state.when.clone(),
            plain_w: state.value * scale,
            extracted_w: other.value * scale,
            difference: other.value / state.value - 1.0,
        });
    }
    Ok(CellCase { cell: record.cell.clone(), record: path.to_path_buf(), netlist: record.capacitance.netlist.clone(), rows })
}

// ----------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------

/// The case whose cells the others must hold: nominal, or the first where none is given.
pub fn reference(cases: &[Case]) -> usize {
    cases.iter().position(|case| case.name == "nominal").unwrap_or(0)
}

/// Every case of the given records, in the order of first appearance, each holding exactly
/// the cells of the reference case (nominal where given, otherwise the first).
pub fn cases(records: &[(PathBuf, CellRecord)]) -> Result<Vec<Case>> {
    if records.is_empty() {
        bail!("no records were given");
    }

    // group by case
    let mut cases: Vec<Case> = Vec::new();
    for (path, record) in records {
        let index = match cases.iter().position(|case| case.name == record.scenario) {
            Some(index) => index,
            None => {
                cases.push(Case {
                    name: record.scenario.clone(),
                    scenario_file: record.scenario_file.clone(),
                    scenario_sha256: record.scenario_sha256.clone(),
                    cells: Vec::new(),
                });
                cases.len() - 1
            }
        };
        let case = &mut cases[index];
        if let Some(earlier) = case.cell(&record.cell) {
            bail!(
                "{} under case {} is given twice, as {} and {}",
                record.cell,
                case.name,
                earlier.record.display(),
                path.display()
            );
        }
        if case.name != "nominal" && record.scenario_sha256.is_none() {
            bail!("record {} of {} names no SHA-256 for scenario {}", path.display(), record.cell, case.name);
        }
        if record.scenario_file != case.scenario_file || record.scenario_sha256 != case.scenario_sha256 {
            bail!(
                "record {} of {} gives scenario {} as {} SHA-256 {}, where {} gives {} SHA-256 {}",
                path.display(),
                record.cell,
                case.name,
                record.scenario_file.as_deref().unwrap_or("no file"),
                record.scenario_sha256.as_deref().unwrap_or("none"),
                case.cells[0].record.display(),
                case.scenario_file.as_deref().unwrap_or("no file"),
                case.scenario_sha256.as_deref().unwrap_or("none")
            );
        }
        case.cells.push(cell_case(record, path)?);
    }

    // same cells in every case
    let reference = reference(&cases);
    let order: Vec<String> = cases[reference].cells.iter().map(|cell| cell.cell.clone()).collect();
    let known: BTreeSet<&str> = order.iter().map(String::as_str).collect();
    let reference_name = cases[reference].name.clone();
    for case in &cases {
        for cell in &order {
            if case.cell(cell).is_none() {
                bail!("case {} has no record of {cell}, which case {reference_name} has", case.name);
            }
        }
        if let Some(extra) = case.cells.iter().find(|cell| !known.contains(cell.cell.as_str())) {
            bail!(
                "case {} has a record of {} ({}), which case {reference_name} lacks",
                case.name,
                extra.cell,
                extra.record.display()
            );
        }
    }

    for case in &mut cases {
        case.cells.sort_by_key(|cell| order.iter().position(|name| *name == cell.cell));
    }

    // same extracted netlist and states across cases
    for case in &cases {
        for (cell, first) in case.cells.iter().zip(&cases[reference].cells) {
            if cell.netlist != first.netlist {
                bail!(
                    "{} is measured on {} in case {} and on {} in case {reference_name}",
                    cell.cell,
                    cell.netlist,
                    case.name,
                    first.netlist
                );
            }
            let whens = |cell: &CellCase| cell.rows.iter().map(|row| row.when.clone()).collect::<Vec<_>>();
            if whens(cell) != whens(first) {
                let shared = cell.rows.len().min(first.rows.len());
                let state = match cell.rows.iter().zip(&first.rows).position(|(row, other)| row.when != other.when) {
                    Some(index) => &cell.rows[index].when,
                    None => cell.rows.get(shared).or(first.rows.get(shared)).map(|row| &row.when).expect("lists differ"),
                };
                bail!(
                    "{} state {state} in case {} does not match the states of case {reference_name} in order ({} against {} states)",
                    cell.cell,
                    case.name,
                    cell.rows.len(),
                    first.rows.len()
                );
            }
        }
    }
    Ok(cases)
}

// ----------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------

/// The folders the records of a case were read from.
fn folders(case: &Case) -> String {
    let mut seen: Vec<String> = Vec::new();
    for cell in &case.cells {
        let folder = cell.record.parent().map(|parent| parent.display().to_string()).unwrap_or_default();
        let folder = if folder.is_empty() { ".".to_string() } else { folder };
        if !seen.contains(&folder) {
            seen.push(folder);
        }
    }
    seen.join(", ")
}

/// Columns of the CSV file: the cell and state, then three a case.
pub fn state_headings(cases: &[Case]) -> Vec<String> {
    let mut headings = vec!["cell".to_string(), "when".to_string()];
    for case in cases {
        headings.extend([
            format!("{} plain pW", case.name),
            format!("{} extracted pW", case.name),
            format!("{} difference %", case.name),
        ]);
    }
    headings
}

/// Every state of every cell, in the order of the reference case.
pub fn state_lines(cases: &[Case]) -> Vec<Vec<String>> {
    let Some(first) = cases.first() else { return Vec::new() };
    let mut lines = Vec::new();
    for (index, cell) in first.cells.iter().enumerate() {
        for (state, row) in cell.rows.iter().enumerate() {
            let mut line = vec![cell.cell.clone(), row.when.clone()];
            for case in cases {
                let row = &case.cells[index].rows[state];
                line.extend([picowatts(row.plain_w), picowatts(row.extracted_w), percent(row.difference)]);
            }
            lines.push(line);
        }
    }
    lines
}

pub fn render(command: &str, cases: &[Case], csv: &Path) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "Generated by `alder-leak extracted-report`. Run `{command}`.\n");
    let _ = writeln!(text, "# Leakage on the extracted netlists\n");
    let _ = writeln!(
        text,
        "Every state that `alder-leak characterise` settles on the kit's plain netlist is settled again, by the same \
method and in the same run, on the kit's layout extracted with capacitance. Under a scenario the extracted devices \
take the shifts of the kit instances that the device map pairs them with. Only the plain values are written to the \
libraries, because the kit comparison is defined on the plain netlist (architecture, section 12.1). This report is \
the extracted-netlist WPE study of the specification's later releases. The values are read from the records of \
those characterise runs, and a state's difference is its extracted value over its plain value, less one, in \
percent. The study sets no bound on the difference, so no state passes or fails.\n"
    );

    // sources
    let _ = writeln!(text, "## 1. Sources\n");
    let _ = writeln!(text, "The records of each case were read from the following folders.\n");
    let rows: Vec<Vec<String>> = cases
        .iter()
        .map(|case| {
            vec![
                case.name.clone(),
                folders(case),
                case.scenario_file.clone().unwrap_or_else(|| "none".into()),
                case.scenario_sha256.clone().unwrap_or_else(|| "none".into()),
            ]
        })
        .collect();
    text += &table(&["case", "records", "scenario file", "scenario SHA-256"], &rows);
    text.push('\n');
    let _ = writeln!(text, "Each cell was run on the following extracted netlist in every case.\n");
    let rows: Vec<Vec<String>> = cases[0].cells.iter().map(|cell| vec![cell.cell.clone(), cell.netlist.clone()]).collect();
    text += &table(&["cell", "extracted netlist"], &rows);
    text.push('\n');

    // summary
    let _ = writeln!(text, "## 2. Summary\n");
    let _ = writeln!(
        text,
        "The following table gives the median difference of each case over every state of every cell, and its worst \
difference, the one of largest magnitude. {}\n",
        tie_rule(&cases[reference(cases)].name)
    );
    let rows: Vec<Vec<String>> = cases
        .iter()
        .map(|case| {
            let worst = case.worst();
            vec![
                case.name.clone(),
                case.differences().len().to_string(),
                percent(case.median()),
                percent(worst.difference),
                worst.cell,
                worst.when,
            ]
        })
        .collect();
    text += &table(&["case", "states", "median %", "worst %", "worst cell", "worst state"], &rows);
    text.push('\n');

    // one line a cell
    let _ = writeln!(text, "## 3. Cells\n");
    let _ = writeln!(
        text,
        "The following table gives each cell's median and worst difference in every case, the worst with its state, \
by the same rule.\n"
    );
    let mut headings = vec!["cell".to_string(), "states".to_string()];
    for case in cases {
        headings.extend([
            format!("{} median %", case.name),
            format!("{} worst %", case.name),
            format!("{} worst state", case.name),
        ]);
    }
    let rows: Vec<Vec<String>> = cases[0]
        .cells
        .iter()
        .enumerate()
        .map(|(index, first)| {
            let mut line = vec![first.cell.clone(), first.rows.len().to_string()];
            for case in cases {
                let cell = &case.cells[index];
                let worst = cell.worst();
                line.extend([percent(cell.median()), percent(worst.difference), worst.when]);
            }
            line
        })
        .collect();
    let headings: Vec<&str> = headings.iter().map(String::as_str).collect();
    text += &table(&headings, &rows);
    let _ = writeln!(
        text,
        "\nThe row of every state is written to `{}` by the same run, with the cell and, for each case, the plain and \
the extracted value in pW and their difference. That file is not committed.",
        shown(csv)
    );
    text
}

pub fn command_line(args: &Args) -> String {
    let mut words = vec!["alder-leak extracted-report".to_string()];
    words.extend(args.records.iter().map(|path| path.display().to_string()));
    words.push(format!("--report {}", args.report.display()));
    words.push(format!("--csv {}", args.csv.display()));
    words.join(" ")
}

pub fn run(args: Args) -> Result<()> {
    let records: Vec<(PathBuf, CellRecord)> = args
        .records
        .iter()
        .map(|path| CellRecord::read(path).map(|record| (path.clone(), record)))
        .collect::<Result<_>>()?;
    let cases = cases(&records)?;
    let headings = state_headings(&cases);
    let headings: Vec<&str> = headings.iter().map(String::as_str).collect();
    write_csv(&args.csv, &headings, &state_lines(&cases))?;
    let text = render(&command_line(&args), &cases, &args.csv);
    crate::edit::write_atomic(&args.report, &text)?;

    for case in &cases {
        let worst = case.worst();
        println!(
            "{}: {} states, median {} %, worst {} % in {} {}",
            case.name,
            case.differences().len(),
            percent(case.median()),
            percent(worst.difference),
            worst.cell,
            worst.when
        );
    }
    Ok(())
}
