// ----------------------------------------------------------------------
// drive_sweep.rs  Inverter leakage across drive strengths
// ----------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use anyhow::{bail, Context, Result};

use super::batch;
use super::direct::{self, Measured, Probe, Setup};
use super::states;
use super::text::{picowatts, table};
use crate::characterise::record::CellRecord;
use crate::liberty::expr;
use crate::liberty::Group;
use crate::spice::netlist;

pub const CELLS: [&str; 5] = [
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__inv_2",
    "sky130_fd_sc_hd__inv_4",
    "sky130_fd_sc_hd__inv_8",
    "sky130_fd_sc_hd__inv_16",
];

const INPUT: &str = "A";
const OUTPUT: &str = "Y";
const LIBRARY_PREFIX: &str = "sky130_fd_sc_hd__";

// ----------------------------------------------------------------------
// Corner and cells
// ----------------------------------------------------------------------

/// Corner and stepping of the sweep, taken from the records.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Conditions {
    pub voltage: f64,
    pub temperature: f64,
    pub step_time_s: f64,
    pub edge_time_s: f64,
}

/// The records' common corner and stepping. Records that disagree fail, because the sweep
/// has one corner only.
pub fn conditions(records: &[&CellRecord]) -> Result<Conditions> {
    let Some(first) = records.first() else { bail!("no record gives the drive-strength sweep its corner") };
    let of = |record: &CellRecord| Conditions {
        voltage: record.corner.voltage,
        temperature: record.corner.temperature,
        step_time_s: record.step_time_s,
        edge_time_s: record.edge_time_s,
    };
    let chosen = of(first);
    for record in &records[1..] {
        let other = of(record);
        for (name, left, right) in [
            ("voltage", chosen.voltage, other.voltage),
            ("temperature", chosen.temperature, other.temperature),
            ("step_time_s", chosen.step_time_s, other.step_time_s),
            ("edge_time_s", chosen.edge_time_s, other.edge_time_s),
        ] {
            if left != right {
                bail!(
                    "records of {} and {} give {name} {left} and {right}, so the drive-strength sweep has no single corner",
                    first.cell,
                    record.cell
                );
            }
        }
    }
    if !(chosen.voltage > 0.0 && chosen.voltage.is_finite()) {
        bail!("record of {}: corner voltage {} is not positive", first.cell, chosen.voltage);
    }
    Ok(chosen)
}

/// One sweep cell as read before any run.
#[derive(Debug, Clone, PartialEq)]
pub struct SweepCell {
    pub cell: String,
    pub pmos_width_m: f64,
    pub kit_high_w: f64,
    pub kit_low_w: f64,
}

/// The kit's value in W of the leakage_power group whose when means A, or !A.
pub fn kit_value(kit: &Group, kit_name: &str, cell: &str, input_high: bool) -> Result<f64> {
    let when = when_text(input_high);
    let wanted = expr::parse(when).map_err(|error| anyhow::anyhow!("when \"{when}\": {error}"))?;
    let leakage = states::leakage(kit, cell, kit_name)?;
    let found: Vec<usize> =
        (0..leakage.states.len()).filter(|&index| expr::equivalent(&leakage.states[index].expr, &wanted)).collect();
    let value = match found.as_slice() {
        [one] => leakage.values_w[*one],
        [] => bail!("{kit_name}: {cell} has no leakage_power group with when \"{when}\""),
        _ => bail!("{kit_name}: {cell} has {} leakage_power groups with when \"{when}\"", found.len()),
    };
    if !(value > 0.0 && value.is_finite()) {
        bail!("{kit_name}: {cell} state {when} has leakage {value} W, so no ratio exists");
    }
    Ok(value)
}

/// Total drawn width of the pMOS devices of one subcircuit.
pub fn pmos_width(netlist_text: &str, cell: &str) -> Result<f64> {
    let subcircuit = netlist::find_subcircuit(netlist_text, cell)?;
    let width: f64 = subcircuit
        .transistors()?
        .iter()
        .filter(|transistor| transistor.device.contains("pfet"))
        .map(|transistor| transistor.width_m)
        .sum();
    if !(width > 0.0 && width.is_finite()) {
        bail!("subcircuit {cell} holds no pMOS device");
    }
    Ok(width)
}

/// Kit values and pMOS widths of every sweep cell, all read before any run.
pub fn prepare(kit: &Group, kit_name: &str, netlist_path: &Path) -> Result<Vec<SweepCell>> {
    let text = std::fs::read_to_string(netlist_path)
        .with_context(|| format!("reading netlist {}", netlist_path.display()))?;
    let mut kit_values = Vec::new();
    for cell in CELLS {
        kit_values.push((kit_value(kit, kit_name, cell, true)?, kit_value(kit, kit_name, cell, false)?));
    }

    let mut cells = Vec::new();
    for (cell, (kit_high_w, kit_low_w)) in CELLS.iter().zip(kit_values) {
        let pmos_width_m =
            pmos_width(&text, cell).with_context(|| format!("in netlist {}", netlist_path.display()))?;
        cells.push(SweepCell { cell: cell.to_string(), pmos_width_m, kit_high_w, kit_low_w });
    }
    Ok(cells)
}

fn when_text(input_high: bool) -> &'static str {
    if input_high {
        "A"
    } else {
        "!A"
    }
}

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------

/// One inverter state, with A held at its level from power-up.
pub fn probe(cell: &str, input_high: bool, conditions: &Conditions) -> Probe {
    let vector: BTreeMap<String, bool> = [(INPUT.to_string(), input_high)].into_iter().collect();
    Probe {
        cell: cell.to_string(),
        when: when_text(input_high).to_string(),
        inputs: vec![INPUT.to_string()],
        output: OUTPUT.to_string(),
        output_high: !input_high,
        sequence: vec![vector],
        voltage: conditions.voltage,
        temperature: conditions.temperature,
        step_time_s: conditions.step_time_s,
        edge_time_s: conditions.edge_time_s,
    }
}

/// One measured state: power delivered by VPWR, VPB and the input held high.
#[derive(Debug, Clone, PartialEq)]
pub struct Measurement {
    pub cell: String,
    pub input_high: bool,
    pub power_w: f64,
    pub vpb_share: f64,
}

pub fn measurement(probe: &Probe, figure: &Measured) -> Result<Measurement> {
    let name = format!("{} {}", probe.cell, probe.when);
    if !direct::on_rail(figure.output_v, probe.voltage, probe.output_high) {
        bail!("{name}: output at {:.3} V is off its rail in the drive-strength run", figure.output_v);
    }
    if !(figure.power_w > 0.0 && figure.power_w.is_finite()) {
        bail!("{name}: power {} W is not a positive number", figure.power_w);
    }
    let vpb = figure.currents.get("VPB").copied().with_context(|| format!("{name}: no VPB current"))?;
    let input_high = probe
        .sequence
        .last()
        .and_then(|vector| vector.get(INPUT))
        .copied()
        .with_context(|| format!("{name}: the sequence does not set {INPUT}"))?;
    Ok(Measurement {
        cell: probe.cell.clone(),
        input_high,
        power_w: figure.power_w,
        vpb_share: -probe.voltage * vpb / figure.power_w,
    })
}

/// Runs the given states of one cell in `folder`: a transient and an operating point.
pub fn measure_cell(
    folder: &Path,
    setup: &Setup,
    cell: &str,
    levels: &[bool],
    conditions: &Conditions,
) -> Result<Vec<Measurement>> {
    let probes: Vec<Probe> = levels.iter().map(|&high| probe(cell, high, conditions)).collect();
    let figures = direct::measure(folder, setup, "drive-strength sweep", &probes)?;
    probes.iter().zip(&figures).map(|(probe, figure)| measurement(probe, figure)).collect()
}

/// Both states of every cell. The cells are dealt into at most `jobs` groups and each group is
/// one ngspice run in a folder named after its cells, because a model load takes longer than the
/// runs it serves.
pub fn measure_all(
    run_dir: &Path,
    setup: &Setup,
    cells: &[SweepCell],
    conditions: &Conditions,
    jobs: usize,
) -> Vec<Result<Vec<Measurement>>> {
    batch::in_groups(cells.len(), jobs, |members| {
        let probes: Vec<Probe> = members
            .iter()
            .flat_map(|&index| [true, false].map(|high| probe(&cells[index].cell, high, conditions)))
            .collect();
        let names: Vec<&str> = members.iter().map(|&index| cells[index].cell.as_str()).collect();
        let measured = direct::measure(&run_dir.join(names.join("+")), setup, "drive-strength sweep", &probes).and_then(|figures| {
            probes.iter().zip(&figures).map(|(probe, figure)| measurement(probe, figure)).collect::<Result<Vec<_>>>()
        });
        members
            .iter()
            .map(|&index| match &measured {
                Ok(all) => Ok(all.iter().filter(|measurement| measurement.cell == cells[index].cell).cloned().collect()),
                Err(error) => Err(anyhow::anyhow!("{error:#}")),
            })
            .collect()
    })
}

// ----------------------------------------------------------------------
// Rows
// ----------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct SweepRow {
    pub cell: String,
    pub input_high: bool,
    pub pmos_width_m: f64,
    pub ours_w: f64,
    pub kit_w: f64,
    pub vpb_share: f64,
}

impl SweepRow {
    pub fn ratio(&self) -> f64 {
        self.ours_w / self.kit_w
    }
}

/// The sweep as the report shows it.
#[derive(Debug, Clone, PartialEq)]
pub enum Sweep {
    Measured { rows: Vec<SweepRow>, conditions: Conditions },
    Failed(String),
    Skipped,
}

/// Rows of every cell from its run. Any failed run fails the sweep, since no value stands in
/// for a measured one.
pub fn rows(cells: &[SweepCell], outcomes: Vec<Result<Vec<Measurement>>>) -> Result<Vec<SweepRow>> {
    if outcomes.len() != cells.len() {
        bail!("{} drive-strength runs for {} cells", outcomes.len(), cells.len());
    }
    let mut failures = Vec::new();
    let mut rows = Vec::new();
    for (cell, outcome) in cells.iter().zip(outcomes) {
        let measurements = match outcome {
            Ok(measurements) => measurements,
            Err(error) => {
                failures.push(format!("{}: {error:#}", cell.cell));
                continue;
            }
        };
        for level in [true, false] {
            let found: Vec<&Measurement> =
                measurements.iter().filter(|measurement| measurement.cell == cell.cell && measurement.input_high == level).collect();
            let [measured] = found.as_slice() else {
                bail!("the run of {} gives {} values for A {}", cell.cell, found.len(), if level { "high" } else { "low" });
            };
            rows.push(SweepRow {
                cell: cell.cell.clone(),
                input_high: level,
                pmos_width_m: cell.pmos_width_m,
                ours_w: measured.power_w,
                kit_w: if level { cell.kit_high_w } else { cell.kit_low_w },
                vpb_share: measured.vpb_share,
            });
        }
    }
    if !failures.is_empty() {
        bail!("{}", failures.join("\n"));
    }
    Ok(rows)
}

/// The number after the last underscore of a cell name (16 for inv_16).
pub fn drive_strength(cell: &str) -> Result<u32> {
    cell.rsplit_once('_')
        .and_then(|(_, drive)| drive.parse().ok())
        .with_context(|| format!("cell name {cell} does not end with a drive strength"))
}

/// Rows with A high first, each state in order of drive strength. A cell and state given
/// twice fails.
pub fn sorted(rows: &[SweepRow]) -> Result<Vec<SweepRow>> {
    let mut keyed = Vec::new();
    let mut seen = BTreeSet::new();
    for row in rows {
        if !seen.insert((row.cell.clone(), row.input_high)) {
            bail!("{} with A {} is given twice", row.cell, if row.input_high { "high" } else { "low" });
        }
        keyed.push(((!row.input_high, drive_strength(&row.cell)?, row.cell.clone()), row.clone()));
    }
    keyed.sort_by(|left, right| left.0.cmp(&right.0));
    Ok(keyed.into_iter().map(|(_, row)| row).collect())
}

fn short(cell: &str) -> &str {
    cell.strip_prefix(LIBRARY_PREFIX).unwrap_or(cell)
}

fn share(value: f64) -> String {
    format!("{:.1}", (value * 1000.0).round() / 10.0 + 0.0)
}

pub fn sweep_table(rows: &[SweepRow]) -> Result<String> {
    let rows: Vec<Vec<String>> = sorted(rows)?
        .iter()
        .map(|row| {
            vec![
                if row.input_high { "1" } else { "0" }.to_string(),
                row.cell.clone(),
                format!("{:.2}", row.pmos_width_m * 1e6),
                picowatts(row.kit_w),
                picowatts(row.ours_w),
                format!("{:.3}", row.ratio()),
                share(row.vpb_share),
            ]
        })
        .collect();
    Ok(table(&["A", "cell", "pMOS width um", "kit pW", "ours pW", "ours / kit", "VPB %"], &rows))
}

fn spread(values: impl Iterator<Item = f64>) -> (f64, f64) {
    values.fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| (low.min(value), high.max(value)))
}

/// Growth of ours and of the kit's value from the weakest to the strongest cell, measured
/// against the pMOS width.
pub fn summary(rows: &[SweepRow]) -> Result<String> {
    let rows = sorted(rows)?;
    let state = |level: bool| -> Result<Vec<&SweepRow>> {
        let picked: Vec<&SweepRow> = rows.iter().filter(|row| row.input_high == level).collect();
        if picked.len() < 2 {
            bail!("the sweep needs two cells with A {} to show a growth", if level { "high" } else { "low" });
        }
        Ok(picked)
    };
    let (high, low) = (state(true)?, state(false)?);
    let (first, last) = (high[0], high[high.len() - 1]);

    let ours_per_width = |row: &SweepRow| row.ours_w / row.pmos_width_m;
    let (width_low, width_high) = spread(high.iter().map(|row| ours_per_width(row) / ours_per_width(first)));
    let (kit_low, kit_high) = spread(high.iter().map(|row| row.kit_w / first.kit_w));
    let growth = |picked: &[&SweepRow], value: fn(&SweepRow) -> f64| value(picked[picked.len() - 1]) / value(picked[0]);
    let ours = |row: &SweepRow| row.ours_w;
    let kit = |row: &SweepRow| row.kit_w;

    Ok(format!(
        "With A high, ours grows {:.2} times from {} to {} while the pMOS width grows {:.2} times, and ours per \
         unit of pMOS width stays between {width_low:.2} and {width_high:.2} times {}'s. The kit's A-high value \
         changes {:.2} times over the same cells and lies between {kit_low:.2} and {kit_high:.2} times {}'s. With \
         A low, ours grows {:.2} times from {} to {} and the kit's value {:.2} times.",
        growth(&high, ours),
        short(&first.cell),
        short(&last.cell),
        last.pmos_width_m / first.pmos_width_m,
        short(&first.cell),
        growth(&high, kit),
        short(&first.cell),
        growth(&low, ours),
        short(&low[0].cell),
        short(&low[low.len() - 1].cell),
        growth(&low, kit),
    ))
}

/// Cell names as a sentence lists them ("inv_1, inv_2 and inv_4").
pub fn cell_list(rows: &[SweepRow]) -> Result<String> {
    let mut names: Vec<String> = Vec::new();
    for row in sorted(rows)? {
        let name = short(&row.cell).to_string();
        if !names.contains(&name) {
            names.push(name);
        }
    }
    Ok(match names.as_slice() {
        [] => String::new(),
        [one] => one.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases");

    fn row(drive: u32, input_high: bool, ours_pw: f64, kit_pw: f64) -> SweepRow {
        SweepRow {
            cell: format!("sky130_fd_sc_hd__inv_{drive}"),
            input_high,
            pmos_width_m: drive as f64 * 1e-6,
            ours_w: ours_pw * 1e-12,
            kit_w: kit_pw * 1e-12,
            vpb_share: if input_high { 0.997 } else { 0.001 },
        }
    }

    /// Ours in proportion to the pMOS width with A high, the kit nearly flat.
    fn sweep() -> Vec<SweepRow> {
        vec![
            row(1, true, 2.0, 10.0),
            row(2, true, 4.0, 8.0),
            row(4, true, 8.0, 7.5),
            row(8, true, 16.0, 8.0),
            row(16, true, 32.0, 10.5),
            row(1, false, 0.2, 0.2),
            row(2, false, 0.4, 0.5),
            row(4, false, 0.8, 1.5),
            row(8, false, 1.6, 4.0),
            row(16, false, 3.2, 9.0),
        ]
    }

    fn kit() -> Group {
        states::load(Path::new(&format!("{CASES}/drive_sweep/kit.lib"))).unwrap()
    }

    #[test]
    fn table_is_the_same_in_either_order() {
        let forward = sweep();
        let mut backward = forward.clone();
        backward.reverse();
        let mut mixed = forward.clone();
        mixed.swap(0, 9);
        mixed.swap(2, 6);
        let table = sweep_table(&forward).unwrap();
        assert_eq!(sweep_table(&backward).unwrap(), table);
        assert_eq!(sweep_table(&mixed).unwrap(), table);

        let cells: Vec<&str> = table.lines().skip(2).map(|line| line.split('|').nth(2).unwrap().trim()).collect();
        let order = ["inv_1", "inv_2", "inv_4", "inv_8", "inv_16"].map(|name| format!("sky130_fd_sc_hd__{name}"));
        assert_eq!(cells[..5], order);
        assert_eq!(cells[5..], order);
        assert!(table.lines().nth(2).unwrap().starts_with("| 1 "), "{table}");
        assert!(table.contains("| 16.00 "), "{table}");
        assert!(table.contains("| 32.0000 "), "{table}");
        assert!(table.contains("| 3.048 "), "{table}");
        assert!(table.contains("| 99.7 "), "{table}");
    }

    #[test]
    fn cell_and_state_given_twice_fail() {
        let mut rows = sweep();
        rows.push(row(4, true, 8.1, 7.5));
        assert!(sweep_table(&rows).unwrap_err().to_string().contains("inv_4 with A high is given twice"));
        let mut rows = sweep();
        rows[3].cell = "sky130_fd_sc_hd__nokit".into();
        assert!(sweep_table(&rows).unwrap_err().to_string().contains("does not end with a drive strength"));
    }

    #[test]
    fn summary_gives_the_measured_ratios() {
        let expected = "With A high, ours grows 16.00 times from inv_1 to inv_16 while the pMOS width grows 16.00 \
                        times, and ours per unit of pMOS width stays between 1.00 and 1.00 times inv_1's. The kit's \
                        A-high value changes 1.05 times over the same cells and lies between 0.75 and 1.05 times \
                        inv_1's. With A low, ours grows 16.00 times from inv_1 to inv_16 and the kit's value 45.00 times.";
        assert_eq!(summary(&sweep()).unwrap(), expected);
        let mut backward = sweep();
        backward.reverse();
        assert_eq!(summary(&backward).unwrap(), expected);

        // ours per width off by 10 % at inv_8, in both directions
        let mut rows = sweep();
        rows[3].ours_w *= 1.1;
        assert!(summary(&rows).unwrap().contains("between 1.00 and 1.10 times"));
        rows[3].ours_w /= 1.1 * 1.1;
        assert!(summary(&rows).unwrap().contains("between 0.91 and 1.00 times"));
    }

    #[test]
    fn summary_needs_two_cells_in_each_state() {
        let rows: Vec<SweepRow> = sweep().into_iter().filter(|row| row.input_high || row.cell.ends_with("_1")).collect();
        assert!(summary(&rows).unwrap_err().to_string().contains("two cells with A low"));
        assert_eq!(cell_list(&sweep()).unwrap(), "inv_1, inv_2, inv_4, inv_8 and inv_16");
    }

    fn cells() -> Vec<SweepCell> {
        CELLS
            .iter()
            .map(|cell| SweepCell { cell: cell.to_string(), pmos_width_m: 1e-6, kit_high_w: 10e-12, kit_low_w: 1e-12 })
            .collect()
    }

    fn measured(cell: &str) -> Vec<Measurement> {
        [true, false]
            .map(|input_high| Measurement { cell: cell.to_string(), input_high, power_w: 2e-12, vpb_share: 0.5 })
            .to_vec()
    }

    #[test]
    fn failed_run_fails_the_sweep() {
        let cells = cells();
        let good: Vec<Result<Vec<Measurement>>> = cells.iter().map(|cell| Ok(measured(&cell.cell))).collect();
        let rows = rows(&cells, good).unwrap();
        assert_eq!(rows.len(), 10);
        assert_eq!(rows[1].kit_w, 1e-12);

        let mut outcomes: Vec<Result<Vec<Measurement>>> = cells.iter().map(|cell| Ok(measured(&cell.cell))).collect();
        outcomes[2] = Err(anyhow::anyhow!("ngspice printed errors"));
        let error = super::rows(&cells, outcomes).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__inv_4: ngspice printed errors"), "{error}");

        let mut outcomes: Vec<Result<Vec<Measurement>>> = cells.iter().map(|cell| Ok(measured(&cell.cell))).collect();
        outcomes[4] = Ok(measured(CELLS[4])[..1].to_vec());
        let error = super::rows(&cells, outcomes).unwrap_err().to_string();
        assert!(error.contains("inv_16 gives 0 values for A low"), "{error}");
        assert!(super::rows(&cells, Vec::new()).is_err());
    }

    #[test]
    fn kit_groups_by_meaning_and_missing_ones_fail() {
        let kit = kit();
        assert_eq!(kit_value(&kit, "kit", CELLS[0], true).unwrap(), 10e-12);
        assert_eq!(kit_value(&kit, "kit", CELLS[1], false).unwrap(), 0.5e-12);
        let error = kit_value(&kit, "kit", CELLS[3], false).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__inv_8 has no leakage_power group with when \"!A\""), "{error}");
        let error = kit_value(&kit, "kit", CELLS[2], true).unwrap_err().to_string();
        assert!(error.contains("inv_4 has 2 leakage_power groups with when \"A\""), "{error}");
        assert!(kit_value(&kit, "kit", "sky130_fd_sc_hd__nokit_1", true).is_err());

        let netlist = format!("{CASES}/drive_sweep/cells.spice");
        let error = prepare(&kit, "kit", Path::new(&netlist)).unwrap_err().to_string();
        assert!(error.contains("inv_4 has 2 leakage_power groups"), "{error}");
        let missing = format!("{CASES}/drive_sweep/nokit.spice");
        assert!(prepare(&kit, "kit", Path::new(&missing)).unwrap_err().to_string().contains("reading netlist"));
    }

    #[test]
    fn pmos_width_sums_every_pfet() {
        let text = std::fs::read_to_string(format!("{CASES}/drive_sweep/cells.spice")).unwrap();
        assert!((pmos_width(&text, "demo_inv_1").unwrap() - 1.0e-6).abs() < 1e-18);
        assert!((pmos_width(&text, "demo_inv_3").unwrap() - 2.25e-6).abs() < 1e-18);
        assert!(pmos_width(&text, "demo_nmos_only").unwrap_err().to_string().contains("no pMOS device"));
        assert!(pmos_width(&text, "nokit").unwrap_err().to_string().contains("no subcircuit nokit"));
    }

    fn figure(output_v: f64, power_w: f64) -> Measured {
        let currents: BTreeMap<String, f64> =
            [("VPWR", -0.1e-12), ("VPB", -1.0e-12), ("VGND", 1.1e-12), ("VNB", 0.0), ("A", 0.0)]
                .into_iter()
                .map(|(pin, value)| (pin.to_string(), value))
                .collect();
        Measured { currents, power_w, output_v, transient_output_v: output_v }
    }

    #[test]
    fn measurement_needs_the_rail_and_a_power() {
        let conditions = Conditions { voltage: 1.8, temperature: 25.0, step_time_s: 2e-8, edge_time_s: 1e-10 };
        let high = probe(CELLS[0], true, &conditions);
        assert!(!high.output_high);
        let measured = measurement(&high, &figure(0.179, 1.98e-12)).unwrap();
        assert!(measured.input_high);
        assert!((measured.vpb_share - 1.8 / 1.98).abs() < 1e-12);
        let error = measurement(&high, &figure(0.181, 1.98e-12)).unwrap_err().to_string();
        assert!(error.contains("off its rail"), "{error}");
        let error = measurement(&high, &figure(0.0, 0.0)).unwrap_err().to_string();
        assert!(error.contains("not a positive number"), "{error}");

        let low = probe(CELLS[0], false, &conditions);
        assert!(!measurement(&low, &figure(1.621, 1.98e-12)).unwrap().input_high);
        assert!(measurement(&low, &figure(1.619, 1.98e-12)).is_err());
    }

    #[test]
    fn records_of_other_corners_fail() {
        let read = |path: &str| CellRecord::read(Path::new(&format!("{CASES}/{path}"))).unwrap();
        let inverter = read("kit_support/sky130_fd_sc_hd__inv_1.json");
        let latch = read("kit_support/sky130_fd_sc_hd__dlxtp_1.json");
        let conditions = conditions(&[&inverter, &latch]).unwrap();
        assert_eq!((conditions.voltage, conditions.temperature), (1.8, 25.0));

        let mut cold = latch.clone();
        cold.corner.temperature = -40.0;
        let error = super::conditions(&[&inverter, &cold]).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__dlxtp_1 give temperature 25 and -40"), "{error}");
        let error = super::conditions(&[&cold, &inverter]).unwrap_err().to_string();
        assert!(error.contains("give temperature -40 and 25"), "{error}");
        let mut slow = latch;
        slow.step_time_s = 1e-8;
        assert!(super::conditions(&[&inverter, &slow]).unwrap_err().to_string().contains("step_time_s"));
        assert!(super::conditions(&[]).is_err());
    }
}
