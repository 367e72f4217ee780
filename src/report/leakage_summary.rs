// ----------------------------------------------------------------------
// leakage_summary.rs  Highest and lowest state of each cell
// ----------------------------------------------------------------------

use anyhow::{bail, Context, Result};

use super::text::{picowatts, table};
use super::wpe_leakage::{median, CellRows};

/// Heading of the summary table's first column, which the summary check looks for.
pub const CELL_HEADING: &str = "cell";
pub const HEADINGS: [&str; 9] = [
    CELL_HEADING,
    "libraries",
    "states",
    "highest state",
    "highest pW",
    "lowest state",
    "lowest pW",
    "median total ratio",
    "median channel ratio",
];

/// Rule for equal values, printed under the table.
pub const TIE_RULE: &str = "Where two states have equal written values, the one that comes first in the record's \
state order is named.";

/// One state and its written value under the scenario.
#[derive(Debug, Clone, PartialEq)]
pub struct Extreme {
    pub when: String,
    pub value_w: f64,
}

/// One cell's line of the summary.
#[derive(Debug, Clone, PartialEq)]
pub struct CellSummary {
    pub cell: String,
    pub held: bool,
    /// Kit median error in %, for a cell outside the libraries
    pub kit_median_pct: Option<f64>,
    pub states: usize,
    pub highest: Extreme,
    pub lowest: Extreme,
    pub median_total: f64,
    pub median_channel: f64,
}

/// The highest and lowest written scenario value of a cell and its median ratios. Equal values
/// keep the earlier state, because the comparisons are strict.
pub fn summarise(cell: &CellRows, kit_median_pct: Option<f64>) -> Result<CellSummary> {
    let Some(first) = cell.rows.first() else {
        bail!("{} has no states to summarise", cell.cell);
    };
    if let Some(row) = cell.rows.iter().find(|row| !row.shifted_w.is_finite()) {
        bail!("{} state {} has written value {}", cell.cell, row.when, row.shifted_w);
    }

    let mut highest = first;
    let mut lowest = first;
    for row in &cell.rows[1..] {
        if row.shifted_w > highest.shifted_w {
            highest = row;
        }
        if row.shifted_w < lowest.shifted_w {
            lowest = row;
        }
    }

    let totals: Vec<f64> = cell.rows.iter().map(|row| row.total_ratio()).collect();
    let channels: Vec<f64> = cell.rows.iter().map(|row| row.channel_ratio()).collect();
    Ok(CellSummary {
        cell: cell.cell.clone(),
        held: cell.held,
        kit_median_pct,
        states: cell.rows.len(),
        highest: Extreme { when: highest.when.clone(), value_w: highest.shifted_w },
        lowest: Extreme { when: lowest.when.clone(), value_w: lowest.shifted_w },
        median_total: median(&totals).with_context(|| format!("{} has a ratio that is not finite", cell.cell))?,
        median_channel: median(&channels).with_context(|| format!("{} has a channel ratio that is not finite", cell.cell))?,
    })
}

/// The summary table.
pub fn render(summaries: &[CellSummary]) -> String {
    let rows: Vec<Vec<String>> = summaries
        .iter()
        .map(|summary| {
            let libraries = match (summary.held, summary.kit_median_pct) {
                (true, _) => "held".to_string(),
                (false, Some(median)) => format!("left out, kit median {median:.1} %"),
                (false, None) => "left out".to_string(),
            };
            vec![
                summary.cell.clone(),
                libraries,
                summary.states.to_string(),
                summary.highest.when.clone(),
                picowatts(summary.highest.value_w),
                summary.lowest.when.clone(),
                picowatts(summary.lowest.value_w),
                format!("{:.4}", summary.median_total),
                format!("{:.4}", summary.median_channel),
            ]
        })
        .collect();
    table(&HEADINGS, &rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::report::wpe_leakage::{Rails, StateRow};
    use std::path::PathBuf;

    fn row(when: &str, shifted_pw: f64) -> StateRow {
        let rails = Rails { vpwr: 20e-15, vpb: 1000e-15, vgnd: 1010e-15, vnb: 10e-15 };
        StateRow { when: when.into(), nominal_w: 2e-12, shifted_w: shifted_pw * 1e-12, nominal: rails, shifted: rails, vdd_v: 1.8 }
    }

    fn cell(rows: Vec<StateRow>) -> CellRows {
        CellRows {
            cell: "demo".into(),
            record: PathBuf::from("demo.json"),
            liberty: PathBuf::from("demo.lib"),
            nominal_liberty: PathBuf::from("demo_nominal.lib"),
            rows,
            held: true,
        }
    }

    #[test]
    fn highest_and_lowest_in_either_order() {
        let summary = summarise(&cell(vec![row("A", 12.43), row("B", 18.0), row("C", 23.89)]), None).unwrap();
        assert_eq!((summary.highest.when.as_str(), summary.lowest.when.as_str()), ("C", "A"));
        let summary = summarise(&cell(vec![row("C", 23.89), row("B", 18.0), row("A", 12.43)]), None).unwrap();
        assert_eq!((summary.highest.when.as_str(), summary.lowest.when.as_str()), ("C", "A"));
        assert_eq!(summary.highest.value_w, 23.89e-12);
        assert_eq!(summary.lowest.value_w, 12.43e-12);
    }

    #[test]
    fn equal_values_name_the_first_state() {
        let summary = summarise(&cell(vec![row("A", 5.0), row("B", 9.0), row("C", 9.0), row("D", 5.0)]), None).unwrap();
        assert_eq!((summary.highest.when.as_str(), summary.lowest.when.as_str()), ("B", "A"));
        let summary = summarise(&cell(vec![row("D", 5.0), row("C", 9.0), row("B", 9.0), row("A", 5.0)]), None).unwrap();
        assert_eq!((summary.highest.when.as_str(), summary.lowest.when.as_str()), ("C", "D"));
    }

    #[test]
    fn one_state_is_both_extremes() {
        let summary = summarise(&cell(vec![row("A", 5.0)]), None).unwrap();
        assert_eq!(summary.highest, summary.lowest);
    }

    #[test]
    fn empty_or_garbled_rows_fail() {
        let error = summarise(&cell(Vec::new()), None).unwrap_err().to_string();
        assert!(error.contains("demo has no states"), "{error}");
        let error = summarise(&cell(vec![row("A", 5.0), row("B", f64::NAN)]), None).unwrap_err().to_string();
        assert!(error.contains("state B has written value NaN"), "{error}");
    }

    #[test]
    fn table_marks_the_cells_outside_the_libraries() {
        let mut outside = summarise(&cell(vec![row("A", 12.43), row("B", 23.89)]), Some(71.64)).unwrap();
        outside.held = false;
        let held = summarise(&cell(vec![row("A", 12.43)]), None).unwrap();
        let text = render(&[held, outside]);
        let lines: Vec<&str> = text.lines().collect();
        assert!(lines[2].contains("| held "), "{text}");
        assert!(lines[3].contains("| left out, kit median 71.6 % | 2 "), "{text}");
        assert!(lines[3].contains("| B ") && lines[3].contains("| 23.8900 ") && lines[3].contains("| 12.4300 "), "{text}");
    }
}
