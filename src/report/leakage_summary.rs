// ----------------------------------------------------------------------
// leakage_summary.rs  Highest and lowest state of each cell
// ----------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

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

// ----------------------------------------------------------------------
// Kit medians of the cells outside the libraries
// ----------------------------------------------------------------------

/// Kit medians in % from kit-leakage's failing and left-out lists, one `CELL MEDIAN` a line.
pub fn kit_medians(lists: &[&Path]) -> Result<BTreeMap<String, f64>> {
    let mut medians = BTreeMap::new();
    for path in lists {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading kit list {}", path.display()))?;
        for (number, line) in text.lines().enumerate() {
            if line.trim().is_empty() {
                continue;
            }
            let words: Vec<&str> = line.split_whitespace().collect();
            let [cell, median] = words.as_slice() else {
                bail!("{} line {}: {line:?} is not CELL MEDIAN", path.display(), number + 1);
            };
            let value: f64 = median
                .parse()
                .ok()
                .filter(|value: &f64| value.is_finite())
                .with_context(|| format!("{} line {}: median {median:?} is not a number", path.display(), number + 1))?;
            if medians.insert(cell.to_string(), value).is_some() {
                bail!("{}: cell {cell} is listed twice", path.display());
            }
        }
    }
    Ok(medians)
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

    #[test]
    fn kit_lists_read_and_garbled_lines_fail() {
        let folder = std::env::temp_dir().join(format!("alder_leak_kit_lists_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let failing = folder.join("failing");
        let left_out = folder.join("left_out");
        std::fs::write(&failing, "sky130_fd_sc_hd__sdfxtp_1 71.6\n").unwrap();
        std::fs::write(&left_out, "sky130_fd_sc_hd__inv_1\t44.4\n\n").unwrap();
        let medians = kit_medians(&[&failing, &left_out]).unwrap();
        assert_eq!(medians["sky130_fd_sc_hd__sdfxtp_1"], 71.6);
        assert_eq!(medians["sky130_fd_sc_hd__inv_1"], 44.4);

        std::fs::write(&left_out, "sky130_fd_sc_hd__inv_1\n").unwrap();
        assert!(kit_medians(&[&left_out]).unwrap_err().to_string().contains("is not CELL MEDIAN"));
        std::fs::write(&left_out, "sky130_fd_sc_hd__inv_1 44.4x\n").unwrap();
        assert!(kit_medians(&[&left_out]).unwrap_err().to_string().contains("is not a number"));
        std::fs::write(&left_out, "sky130_fd_sc_hd__sdfxtp_1 1.0\n").unwrap();
        assert!(kit_medians(&[&failing, &left_out]).unwrap_err().to_string().contains("listed twice"));
        let absent = folder.join("absent");
        assert!(kit_medians(&[&absent]).unwrap_err().to_string().contains("reading kit list"));
        let _ = std::fs::remove_dir_all(&folder);
    }
}
