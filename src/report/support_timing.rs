// ----------------------------------------------------------------------
// support_timing.rs  Grids and between-point errors of the support cells
// ----------------------------------------------------------------------

use std::fmt::Write as _;
use std::path::PathBuf;

use anyhow::{bail, Result};

use super::text::{shown, table};
use crate::timing::record::TimingRecord;
use crate::timing::table::RULE;

#[derive(clap::Args, Debug, Clone)]
pub struct Args {
    /// Timing records of every support cell in every case (build/timing/CASE/CELL.json)
    #[arg(required = true)]
    pub records: Vec<PathBuf>,
    /// Report to write
    #[arg(long)]
    pub report: PathBuf,
}

/// One arc of one cell in one case.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub cell: String,
    pub case: String,
    pub arc: String,
    pub grid: String,
    pub added: String,
    pub points: usize,
    /// None where no point between grid points was simulated
    pub worst_ratio: Option<f64>,
    pub worst_where: String,
    pub misses: usize,
    pub simulated: usize,
    pub cached: usize,
}

fn short(cell: &str) -> &str {
    cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(cell)
}

pub fn rows(records: &[TimingRecord]) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for record in records {
        if record.arcs.is_empty() {
            bail!("timing record of {} {} holds no arc", record.cell, record.scenario);
        }
        for (index, tables) in record.arcs.iter().enumerate() {
            let between = &tables.between;
            let arc = format!("{} to {}", tables.arc.related_pin, tables.arc.output);
            let worst = match (between.points, between.worst_ratio) {
                (0, _) => None,
                (_, Some(ratio)) if ratio.is_finite() && ratio >= 0.0 => Some(ratio),
                (points, ratio) => bail!(
                    "{} {} arc {arc}: {points} points between grid points give a worst ratio of {ratio:?}",
                    record.cell,
                    record.scenario
                ),
            };
            rows.push(Row {
                cell: record.cell.clone(),
                case: record.scenario.clone(),
                arc,
                grid: format!("{} by {}", tables.index_1.len(), tables.index_2.len()),
                added: format!("{} and {}", tables.added_index_1, tables.added_index_2),
                points: between.points,
                worst_ratio: worst,
                worst_where: match worst {
                    None => "not checked".to_string(),
                    Some(_) => format!(
                        "{} at {} ns, {} pF: {} ns against {} ns",
                        between.worst_table,
                        shown_figure(between.worst_index_1),
                        shown_figure(between.worst_index_2),
                        shown_figure(between.worst_looked_up),
                        shown_figure(between.worst_measured)
                    ),
                },
                misses: between.misses,
                // a record's runs cover all its arcs, so they are given on its first row
                simulated: if index == 0 { record.runs_simulated } else { 0 },
                cached: if index == 0 { record.runs_cached } else { 0 },
            });
        }
    }
    Ok(rows)
}

fn shown_figure(value: Option<f64>) -> String {
    value.map_or("-".to_string(), |value| value.to_string())
}

/// The row with the largest between-point ratio of one cell; the first in record order on a tie.
pub fn worst<'a>(rows: &'a [Row], cell: &str) -> Option<&'a Row> {
    let mut found: Option<(&Row, f64)> = None;
    for row in rows.iter().filter(|row| row.cell == cell) {
        if let Some(ratio) = row.worst_ratio {
            if found.is_none_or(|(_, best)| ratio > best) {
                found = Some((row, ratio));
            }
        }
    }
    found.map(|(row, _)| row)
}

pub fn report(records: &[TimingRecord], sources: &[PathBuf]) -> Result<(String, Vec<String>)> {
    let rows = rows(records)?;
    let mut cells: Vec<&str> = Vec::new();
    for row in &rows {
        if !cells.contains(&row.cell.as_str()) {
            cells.push(&row.cell);
        }
    }
    let mut text = String::new();
    let _ = writeln!(text, "# Support-cell timing tables\n");
    let _ = writeln!(
        text,
        "## 1. Method\n\nEvery arc of inv_1, buf_1, nand2_1 and nor2_1 is measured by `alder-leak timing` on the kit's \
layout extracted with capacitance, with a straight input ramp whose 20 % to 80 % time is the index value, the side \
inputs at the level where the arc's pin moves the output, and the header's thresholds. Nominal starts from the \
kit's index of the arc and simulates every point between two grid points in both axes. Where a look-up misses its \
own run by more than {:.0} % or {:.0} ps, the midpoint of that interval joins the grid, at most {} points an axis, \
and the new intervals are checked again. Each scenario is measured on the nominal's final grid, and its points \
between grid points are not simulated. The ratio below is the look-up error over that bound, so a ratio above 1 \
is a miss.\n",
        RULE.relative * 100.0,
        RULE.absolute_s * 1e12,
        RULE.max_points
    );

    let _ = writeln!(text, "## 2. Grids and between-point errors\n\nThe arcs of every case are given in the following table. Runs are the transients and operating points of a record, given on its first arc.\n");
    let table_rows: Vec<Vec<String>> = rows
        .iter()
        .map(|row| {
            vec![
                short(&row.cell).to_string(),
                row.case.clone(),
                row.arc.clone(),
                row.grid.clone(),
                row.added.clone(),
                row.points.to_string(),
                row.worst_ratio.map_or("-".to_string(), |ratio| format!("{ratio:.3}")),
                row.worst_where.clone(),
                row.misses.to_string(),
                if row.simulated + row.cached == 0 { String::new() } else { format!("{} run, {} cached", row.simulated, row.cached) },
            ]
        })
        .collect();
    text.push_str(&table(
        &["cell", "case", "arc", "grid", "points added", "points between", "worst ratio", "worst point", "misses", "runs"],
        &table_rows,
    ));

    let _ = writeln!(text, "\n## 3. Worst arc of each cell\n\nThe worst between-point look-up of each cell over its arcs at nominal is given in the following table.\n");
    let mut lines = Vec::new();
    let mut worst_rows = Vec::new();
    for cell in &cells {
        match worst(&rows, cell).and_then(|row| row.worst_ratio.map(|ratio| (row, ratio))) {
            Some((row, ratio)) => {
                lines.push(format!(
                    "{}: worst between-point error {ratio:.3} times the bound, arc {} ({}), {}",
                    row.cell, row.arc, row.case, row.worst_where
                ));
                worst_rows.push(vec![short(cell).to_string(), row.arc.clone(), format!("{ratio:.3}"), row.worst_where.clone()]);
            }
            None => bail!("{cell}: no case of its records checked points between grid points"),
        }
    }
    text.push_str(&table(&["cell", "arc", "worst ratio", "worst point"], &worst_rows));

    let misses: usize = rows.iter().map(|row| row.misses).sum();
    let _ = writeln!(
        text,
        "\n## 4. Records read\n\n{}\n",
        sources.iter().map(|path| format!("`{}`", shown(path))).collect::<Vec<_>>().join(", ")
    );
    if misses > 0 {
        lines.push(format!("{misses} points between grid points still miss the bound with an axis at its cap"));
    }
    Ok((text, lines))
}

pub fn run(args: Args) -> Result<()> {
    let mut records = Vec::new();
    for path in &args.records {
        records.push(TimingRecord::read(path)?);
    }
    let (text, lines) = report(&records, &args.records)?;
    std::fs::write(&args.report, text)?;
    for line in &lines {
        println!("{line}");
    }
    let misses: usize = records.iter().flat_map(|record| &record.arcs).map(|tables| tables.between.misses).sum();
    if misses > 0 {
        bail!("{misses} points between grid points miss the bound of {:.0} % or {:.0} ps", RULE.relative * 100.0, RULE.absolute_s * 1e12);
    }
    Ok(())
}
