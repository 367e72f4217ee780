// ----------------------------------------------------------------------
// hand_check.rs  Written leakage against the recorded rail currents
// ----------------------------------------------------------------------

use std::path::PathBuf;

use anyhow::{bail, Context, Result};

use crate::characterise::record::{CellRecord, StateRecord};
use crate::liberty::{expr, parser, typed};

/// Agreement allowed for six-digit rounding.
pub const ROUNDING: f64 = 1e-5;

#[derive(clap::Args)]
pub struct Args {
    /// Merged library whose values are checked
    #[arg(long)]
    pub library: PathBuf,
    /// Records of the cells, one JSON file a cell
    #[arg(required = true)]
    pub records: Vec<PathBuf>,
}

/// The checked state: the first with the most inputs held high, so that input power counts.
pub fn chosen_state(record: &CellRecord) -> Result<&StateRecord> {
    let mut best: Option<&StateRecord> = None;
    for state in &record.states {
        let high = state.inputs.values().filter(|value| **value).count();
        let best_high = best.map(|chosen| chosen.inputs.values().filter(|value| **value).count());
        if best_high.map_or(true, |count| high > count) {
            best = Some(state);
        }
    }
    best.with_context(|| format!("record of {} holds no state", record.cell))
}

/// Power by hand: supply voltage times the VPWR and VPB currents, plus each input held high.
pub fn hand_power_w(vdd: f64, state: &StateRecord) -> Result<f64> {
    let current = |name: &str| {
        state.currents.get(name).copied().with_context(|| format!("state {} has no {name} current", state.when))
    };
    let mut power = -vdd * (current("VPWR")? + current("VPB")?);
    for (pin, high) in &state.inputs {
        if *high {
            power -= vdd * current(pin)?;
        }
    }
    Ok(power)
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= ROUNDING * a.abs().max(b.abs())
}

/// Checks one cell of the library; returns lines for the log.
pub fn check_cell(library: &crate::liberty::Group, record: &CellRecord) -> Result<Vec<String>> {
    let header = typed::header(library)?;
    let vdd = header.nom_voltage * header.voltage_unit_v;
    let cell = typed::cell_leakage(library, &record.cell)?;
    let state = chosen_state(record)?;
    let wanted = expr::parse(&state.when).map_err(|error| anyhow::anyhow!("when {}: {error}", state.when))?;

    let matches: Vec<_> = cell
        .states
        .iter()
        .filter(|group| group.when.as_ref().is_some_and(|when| expr::equivalent(when, &wanted)))
        .collect();
    if matches.len() != 1 {
        bail!("{}: {} leakage_power groups match {}", record.cell, matches.len(), state.when);
    }
    let written_w = matches[0].value * header.leakage_power_unit_w;
    let hand_w = hand_power_w(vdd, state)?;
    let mut lines = vec![format!(
        "{} {}: written {:.6e} W, by hand {vdd} V x currents = {:.6e} W",
        record.cell, state.when, written_w, hand_w
    )];
    if !close(written_w, hand_w) {
        bail!("{} {}: written {written_w:e} W differs from the hand figure {hand_w:e} W", record.cell, state.when);
    }

    let values: Vec<f64> = cell.states.iter().map(|group| group.value).collect();
    if values.is_empty() {
        bail!("{} has no leakage_power groups", record.cell);
    }
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    let written_mean = cell.cell_leakage_power.with_context(|| format!("{} has no cell_leakage_power", record.cell))?;
    lines.push(format!(
        "{} cell_leakage_power {written_mean}, mean of {} groups {mean:.6}",
        record.cell,
        values.len()
    ));
    if !close(written_mean, mean) {
        bail!("{}: cell_leakage_power {written_mean} is not the mean {mean} of its groups", record.cell);
    }
    Ok(lines)
}

pub fn run(args: Args) -> Result<()> {
    let library = parser::parse_file(&args.library)?;
    let held = typed::cell_names(&library);
    let mut checked = 0;
    for path in &args.records {
        let record = CellRecord::read(path)?;
        if !held.contains(&record.cell) {
            println!("{}: not in {}, left out of the library", record.cell, args.library.display());
            continue;
        }
        for line in check_cell(&library, &record)? {
            println!("{line}");
        }
        checked += 1;
    }
    if checked == 0 {
        bail!("no recorded cell is in {}, so nothing was checked", args.library.display());
    }
    Ok(())
}
