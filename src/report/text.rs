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
/// The report with a first line naming the run that wrote it, where one is given.
pub fn made_by(report: String, run: &Option<String>) -> String {
    match run {
        Some(run) => format!("Written by {run}.\n\n{report}"),
        None => report,
    }
}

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

// ----------------------------------------------------------------------
// CSV
// ----------------------------------------------------------------------

/// One CSV field, quoted where it holds a comma, a quote or a line break.
fn field(text: &str) -> String {
    if text.contains([',', '"', '\n', '\r']) {
        format!("\"{}\"", text.replace('"', "\"\""))
    } else {
        text.to_string()
    }
}

/// CSV text of one heading line and one line a row, every row as wide as the headings.
pub fn csv(headings: &[&str], rows: &[Vec<String>]) -> Result<String> {
    let mut text = headings.iter().map(|heading| field(heading)).collect::<Vec<_>>().join(",") + "\n";
    for (index, row) in rows.iter().enumerate() {
        if row.len() != headings.len() {
            bail!("CSV row {} has {} fields for {} headings", index + 1, row.len(), headings.len());
        }
        text += &row.iter().map(|cell| field(cell)).collect::<Vec<_>>().join(",");
        text.push('\n');
    }
    Ok(text)
}

/// Writes a CSV file, making its folder first.
pub fn write_csv(path: &Path, headings: &[&str], rows: &[Vec<String>]) -> Result<()> {
    let text = csv(headings, rows).with_context(|| format!("writing {}", path.display()))?;
    if let Some(parent) = path.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent).with_context(|| format!("creating {}", parent.display()))?;
    }
    crate::edit::write_atomic(path, &text)
}

/// A CSV file read back: its headings and its rows, each as wide as the headings.
#[derive(Debug, Clone, PartialEq)]
pub struct CsvTable {
    pub headings: Vec<String>,
    pub rows: Vec<Vec<String>>,
}

impl CsvTable {
    pub fn column(&self, heading: &str) -> Result<usize> {
        self.headings
            .iter()
            .position(|known| known == heading)
            .with_context(|| format!("CSV has no column {heading}"))
    }

    /// The rows whose `heading` field is `value`.
    pub fn rows_where(&self, heading: &str, value: &str) -> Result<Vec<&Vec<String>>> {
        let column = self.column(heading)?;
        Ok(self.rows.iter().filter(|row| row[column] == value).collect())
    }
}

/// Splits CSV text into lines of fields. An open quote at the end, text after a closing quote
/// or a row of another width fails.
pub fn parse_csv(text: &str) -> Result<CsvTable> {
    let mut lines: Vec<Vec<String>> = Vec::new();
    let mut fields: Vec<String> = Vec::new();
    let mut current = String::new();
    let mut quoted = false;
    let mut closed = false;
    let mut line = 1;
    let mut characters = text.chars().peekable();
    while let Some(character) = characters.next() {
        if quoted {
            match character {
                '"' if characters.peek() == Some(&'"') => {
                    characters.next();
                    current.push('"');
                }
                '"' => {
                    quoted = false;
                    closed = true;
                }
                '\n' => {
                    line += 1;
                    current.push(character);
                }
                _ => current.push(character),
            }
            continue;
        }
        match character {
            '"' if current.is_empty() && !closed => quoted = true,
            ',' => {
                fields.push(std::mem::take(&mut current));
                closed = false;
            }
            '\r' if characters.peek() == Some(&'\n') => {}
            '\n' => {
                fields.push(std::mem::take(&mut current));
                lines.push(std::mem::take(&mut fields));
                closed = false;
                line += 1;
            }
            _ if closed => bail!("CSV line {line}: text after a closing quote"),
            '"' => bail!("CSV line {line}: quote inside an unquoted field"),
            _ => current.push(character),
        }
    }
    if quoted {
        bail!("CSV line {line}: quoted field not closed");
    }
    if !current.is_empty() || !fields.is_empty() || closed {
        fields.push(current);
        lines.push(fields);
    }

    let mut lines = lines.into_iter();
    let Some(headings) = lines.next() else { bail!("CSV holds no heading line") };
    let mut rows = Vec::new();
    for (index, row) in lines.enumerate() {
        if row.len() != headings.len() {
            bail!("CSV row {} has {} fields for {} headings", index + 1, row.len(), headings.len());
        }
        rows.push(row);
    }
    Ok(CsvTable { headings, rows })
}

/// A CSV file read and split.
pub fn read_csv(path: &Path) -> Result<CsvTable> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_csv(&text).with_context(|| format!("in {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn run_named_on_the_first_line_only_where_given() {
        let report = "Generated by `alder-leak direct-runs`.\n".to_string();
        let run = Some("`make` on every case".to_string());
        assert_eq!(made_by(report.clone(), &run), "Written by `make` on every case.\n\nGenerated by `alder-leak direct-runs`.\n");
        assert_eq!(made_by(report.clone(), &None), report);
    }

    #[test]
    fn table_columns_align() {
        let text = table(&["when", "pW"], &[vec!["D&GATE&Q".into(), "8.5".into()], vec!["!D".into(), "12.25".into()]]);
        let widths: Vec<usize> = text.lines().map(str::len).collect();
        assert!(widths.iter().all(|width| *width == widths[0]), "{text}");
        assert!(text.starts_with("| when     | pW    |\n| -------- | ----- |\n"), "{text}");
    }

    #[test]
    fn csv_quotes_and_reads_back() {
        let rows = vec![
            vec!["demo".to_string(), "A|B".to_string(), "1.5".to_string()],
            vec!["demo".to_string(), "x, \"y\"".to_string(), String::new()],
        ];
        let text = csv(&["cell", "when", "pW"], &rows).unwrap();
        assert_eq!(text, "cell,when,pW\ndemo,A|B,1.5\ndemo,\"x, \"\"y\"\"\",\n");
        let table = parse_csv(&text).unwrap();
        assert_eq!(table.headings, ["cell", "when", "pW"]);
        assert_eq!(table.rows, rows);
        assert_eq!(table.rows_where("when", "A|B").unwrap().len(), 1);
        assert!(table.column("nokit").unwrap_err().to_string().contains("no column nokit"));
        assert_eq!(parse_csv("a,b\r\n1,2").unwrap().rows, [vec!["1".to_string(), "2".to_string()]]);
    }

    #[test]
    fn csv_row_of_another_width_fails() {
        let error = csv(&["cell", "when"], &[vec!["demo".into()]]).unwrap_err();
        assert!(error.to_string().contains("row 1 has 1 fields for 2 headings"), "{error}");
        let error = parse_csv("cell,when\ndemo,A\ndemo,B,C\n").unwrap_err();
        assert!(error.to_string().contains("row 2 has 3 fields for 2 headings"), "{error}");
    }

    #[test]
    fn garbled_or_empty_csv_fails() {
        assert!(parse_csv("").unwrap_err().to_string().contains("no heading line"));
        assert!(parse_csv("a,b\n\"1,2\n").unwrap_err().to_string().contains("not closed"));
        assert!(parse_csv("a,b\n\"1\"x,2\n").unwrap_err().to_string().contains("after a closing quote"));
        assert!(parse_csv("a,b\n1\"x,2\n").unwrap_err().to_string().contains("quote inside"));
        let error = read_csv(Path::new("tests/cases/report/nokit.csv")).unwrap_err();
        assert!(format!("{error:#}").contains("reading tests/cases/report/nokit.csv"), "{error:#}");
    }

    #[test]
    fn missing_kit_file_fails() {
        let error = kit_file(&Some(PathBuf::from("tests/cases/report/nokit.spice")), "x").unwrap_err();
        assert!(error.to_string().contains("nokit.spice does not exist"), "{error}");
    }
}
