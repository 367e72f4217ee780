// ----------------------------------------------------------------------
// text.rs     Report tables, paths and kit locations
// ----------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

/// A file of the kit under $PDK_ROOT, or `given` where one was named.
pub fn kit_file(given: &Option<PathBuf>, relative: &str) -> Result<PathBuf> {
    let path = match given {
        Some(path) => path.clone(),
        None => {
            let root = std::env::var_os("PDK_ROOT").filter(|root| !root.is_empty());
            let Some(root) = root else { bail!("PDK_ROOT is not set, so $PDK_ROOT/{relative} cannot be found") };
            PathBuf::from(root).join(relative)
        }
    };
    existing(&path)
}

/// An absolute path of a file that exists, since ngspice reads it from its run folder.
pub fn existing(path: &Path) -> Result<PathBuf> {
    if !path.is_file() {
        bail!("{} does not exist", path.display());
    }
    std::fs::canonicalize(path).with_context(|| format!("resolving {}", path.display()))
}

/// A path as a report shows it: under $PDK_ROOT or relative to the working folder.
pub fn shown(path: &Path) -> String {
    if let Some(root) = std::env::var_os("PDK_ROOT").filter(|root| !root.is_empty()) {
        let root = std::fs::canonicalize(&root).unwrap_or_else(|_| PathBuf::from(&root));
        if let Ok(rest) = path.strip_prefix(&root) {
            return format!("$PDK_ROOT/{}", rest.display());
        }
    }
    if let Ok(here) = std::env::current_dir() {
        if let Ok(rest) = path.strip_prefix(&here) {
            return rest.display().to_string();
        }
    }
    path.display().to_string()
}

/// Markdown table with every column padded to its widest cell.
pub fn table(headings: &[&str], rows: &[Vec<String>]) -> String {
    let mut widths: Vec<usize> = headings.iter().map(|heading| heading.chars().count().max(3)).collect();
    for row in rows {
        for (column, cell) in row.iter().enumerate() {
            widths[column] = widths[column].max(cell.chars().count());
        }
    }
    let line = |cells: Vec<String>| {
        let padded: Vec<String> =
            cells.iter().zip(&widths).map(|(cell, width)| format!("{cell:<width$}")).collect();
        format!("| {} |\n", padded.join(" | "))
    };
    let mut text = line(headings.iter().map(|heading| heading.to_string()).collect());
    text += &line(widths.iter().map(|width| "-".repeat(*width)).collect());
    for row in rows {
        text += &line(row.clone());
    }
    text
}

/// A power in pW with four decimals.
pub fn picowatts(watts: f64) -> String {
    format!("{:.4}", watts * 1e12)
}

pub fn percent(fraction: f64) -> String {
    format!("{:+.2}", fraction * 100.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn table_columns_align() {
        let text = table(&["when", "pW"], &[vec!["D&GATE&Q".into(), "8.5".into()], vec!["!D".into(), "12.25".into()]]);
        let widths: Vec<usize> = text.lines().map(str::len).collect();
        assert!(widths.iter().all(|width| *width == widths[0]), "{text}");
        assert!(text.starts_with("| when     | pW    |\n| -------- | ----- |\n"), "{text}");
    }

    #[test]
    fn missing_kit_file_fails() {
        let error = kit_file(&Some(PathBuf::from("tests/cases/report/nokit.spice")), "x").unwrap_err();
        assert!(error.to_string().contains("nokit.spice does not exist"), "{error}");
    }
}
