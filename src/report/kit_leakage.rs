// ----------------------------------------------------------------------
// kit_leakage.rs  Nominal leakage against the kit's tt Liberty
// ----------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::batch;
use super::direct::{self, Probe, Setup};
use super::direct_runs::{self, liberty_for};
use super::drive_sweep::{self, Sweep};
use super::states::{self, State};
use super::text::{self, percent, picowatts, shown, table};
use crate::characterise::record::{Capacitance, CellRecord};
use crate::liberty::{typed, Group};

pub const KIT: &str = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
pub const OLD_MODELS: &str = "sky130A/libs.tech/ngspice/sky130.lib.spice";

// Bounds on the median |error| and the rail-split threshold of the reason
pub const BOUND: f64 = 0.25;
pub const WIDE_BOUND: f64 = 0.50;
pub const VPB_SHARE_THRESHOLD: f64 = 0.80;

#[derive(clap::Args, Debug, Clone)]
pub struct Args {
    /// Cell records written by the characteriser (build/records/nominal/CELL.json)
    #[arg(required = true)]
    pub records: Vec<PathBuf>,
    /// Folder of the one-cell libraries, CELL.lib for each CELL.json
    #[arg(long, default_value = "build/cells/nominal")]
    pub liberty_dir: PathBuf,
    /// Kit Liberty, read in place [default: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib]
    #[arg(long)]
    pub kit: Option<PathBuf>,
    /// Report to write
    #[arg(long)]
    pub report: PathBuf,
    /// List of the cells that pass, one a line
    #[arg(long)]
    pub passing: PathBuf,
    /// List of the cells that fail, with their median error in percent
    #[arg(long)]
    pub failing: PathBuf,
    /// List of the support cells whose leakage groups are left out, with their median
    /// error in percent, in a folder that exists
    #[arg(long)]
    pub leakage_left_out: PathBuf,
    /// Run folder of the older-model and drive-strength runs
    #[arg(long, default_value = "build/kit_leakage")]
    pub run_dir: PathBuf,
    /// Cell netlist, read in place [default: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
    #[arg(long)]
    pub netlist: Option<PathBuf>,
    /// Older model library [default: $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice]
    #[arg(long)]
    pub old_models: Option<PathBuf>,
    /// Section of the older model library
    #[arg(long, default_value = "tt")]
    pub old_section: String,
    /// Model library of the characterisation, run in the drive-strength sweep [default: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice]
    #[arg(long)]
    pub models: Option<PathBuf>,
    /// Section of the characterisation's model library
    #[arg(long, default_value = "tt")]
    pub section: String,
    /// Leave out the drive-strength sweep, whose section then says that it was not run
    #[arg(long)]
    pub skip_drive_sweep: bool,
    /// Groups of cells run at once in each set of runs, each one ngspice run with one thread
    #[arg(long, default_value_t = 1)]
    pub jobs: usize,
}

// ----------------------------------------------------------------------
// States and medians
// ----------------------------------------------------------------------

/// One state: written and kit values in W, and the record's rail split.
#[derive(Debug, Clone, PartialEq)]
pub struct StateRow {
    pub when: String,
    /// Level of the output that the when string names (GCLK of a clock gate is not its stored value)
    pub output_high: bool,
    pub ours_w: f64,
    pub kit_w: f64,
    /// Shares of the state power from VPB, VPWR and the inputs held high.
    pub vpb_share: f64,
    pub vpwr_share: f64,
    pub input_share: f64,
    /// Shares of the ground current through VGND and VNB.
    pub vgnd_share: f64,
    pub vnb_share: f64,
}

impl StateRow {
    /// Signed error relative to the kit.
    pub fn error(&self) -> f64 {
        (self.ours_w - self.kit_w) / self.kit_w
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellRows {
    pub cell: String,
    pub output: String,
    /// A cell without a storage group, judged at the plain bound only.
    pub support: bool,
    pub rows: Vec<StateRow>,
}

/// Median, the mean of the middle two for an even count.
pub fn median(values: &[f64]) -> Option<f64> {
    let mut sorted: Vec<f64> = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let count = sorted.len();
    match count {
        0 => None,
        _ if count % 2 == 1 => Some(sorted[count / 2]),
        _ => Some((sorted[count / 2 - 1] + sorted[count / 2]) / 2.0),
    }
}

fn median_error<'a>(rows: impl Iterator<Item = &'a StateRow>) -> Option<f64> {
    median(&rows.map(|row| row.error().abs()).collect::<Vec<_>>())
}

/// Index of the state with the largest |error|.
pub fn worst(rows: &[StateRow]) -> Option<usize> {
    (0..rows.len()).fold(None, |worst: Option<usize>, index| match worst {
        Some(known) if rows[known].error().abs() >= rows[index].error().abs() => Some(known),
        _ => Some(index),
    })
}

// ----------------------------------------------------------------------
// Verdicts
// ----------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct CellVerdict {
    pub median: f64,
    pub median_low: Option<f64>,
    pub median_high: Option<f64>,
    pub worst: usize,
    pub vpb_median: f64,
    pub rail_reason: bool,
    pub bound: f64,
    pub passes: bool,
}

/// The cell's own bound: 25 %, or 50 % where its rail split and the model runs both hold.
pub fn judge_cell(rows: &[StateRow], model_reason: bool) -> Result<CellVerdict> {
    let (Some(median), Some(worst)) = (median_error(rows.iter()), worst(rows)) else {
        bail!("no states to judge");
    };
    let vpb_median = median_of(rows.iter().map(|row| row.vpb_share)).expect("rows are not empty");
    let rail_reason = vpb_median > VPB_SHARE_THRESHOLD;
    let bound = if median <= BOUND || !(rail_reason && model_reason) { BOUND } else { WIDE_BOUND };
    Ok(CellVerdict {
        median,
        median_low: median_error(rows.iter().filter(|row| !row.output_high)),
        median_high: median_error(rows.iter().filter(|row| row.output_high)),
        worst,
        vpb_median,
        rail_reason,
        bound,
        passes: median <= bound,
    })
}

/// A support cell never takes the widening, because a two-state cell with one VPB-free
/// state cannot reach the rail-split threshold.
pub fn judge(cell: &CellRows, reason: &ModelReason) -> Result<CellVerdict> {
    judge_cell(&cell.rows, !cell.support && reason.holds())
}

/// Where a judged cell goes.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Outcome {
    /// Held with its leakage groups
    Passing,
    /// Left out of the library whole
    Failing,
    /// A support cell held with its timing but without its leakage groups
    LeakageLeftOut,
}

pub fn outcome(cell: &CellRows, verdict: &CellVerdict) -> Outcome {
    match (verdict.passes, cell.support) {
        (true, _) => Outcome::Passing,
        (false, false) => Outcome::Failing,
        (false, true) => Outcome::LeakageLeftOut,
    }
}

/// Text of the passing, failing and left-out lists.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Lists {
    pub passing: String,
    pub failing: String,
    pub leakage_left_out: String,
}

pub fn lists(cells: &[CellRows], verdicts: &[CellVerdict]) -> Lists {
    let mut lists = Lists::default();
    for (cell, verdict) in cells.iter().zip(verdicts) {
        let median = magnitude(Some(verdict.median));
        let _ = match outcome(cell, verdict) {
            Outcome::Passing => writeln!(lists.passing, "{}", cell.cell),
            Outcome::Failing => writeln!(lists.failing, "{} {median}", cell.cell),
            Outcome::LeakageLeftOut => writeln!(lists.leakage_left_out, "{}\t{median}", cell.cell),
        };
    }
    lists
}

/// Name of a left-out support cell's row in the pending list.
pub fn pending_row(cell: &str) -> String {
    format!("left_out:leakage:{cell}")
}

/// Kit medians in % from kit-leakage's failing and left-out lists, one `CELL MEDIAN` a line.
pub fn list_medians(lists: &[&Path]) -> Result<BTreeMap<String, f64>> {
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

fn median_of(values: impl Iterator<Item = f64>) -> Option<f64> {
    median(&values.collect::<Vec<_>>())
}

#[derive(Debug, Clone, PartialEq)]
pub struct ClassVerdict {
    pub cells: Vec<String>,
    pub median: Option<f64>,
    pub vpb_median: Option<f64>,
    pub rail_reason: bool,
    /// The older set's median |error| over the held cells' states, and whether it holds.
    pub model_median: Option<f64>,
    pub model_reason: bool,
    pub bound: f64,
    pub passes: bool,
}

/// Median over every state of the cells that pass, with the same rule as a cell.
pub fn judge_class(cells: &[CellRows], verdicts: &[CellVerdict], reasons: &[ModelReason]) -> ClassVerdict {
    let held: Vec<&CellRows> =
        cells.iter().zip(verdicts).filter(|(_, verdict)| verdict.passes).map(|(cell, _)| cell).collect();
    let pooled = pooled_reason(
        reasons.iter().zip(verdicts).filter(|(_, verdict)| verdict.passes).map(|(reason, _)| reason),
    );
    let model_reason = pooled.holds();
    let rows = || held.iter().flat_map(|cell| cell.rows.iter());
    let median = median_error(rows());
    let vpb_median = median_of(rows().map(|row| row.vpb_share));
    let rail_reason = vpb_median.is_some_and(|share| share > VPB_SHARE_THRESHOLD);
    let bound = match median {
        Some(value) if value > BOUND && rail_reason && model_reason => WIDE_BOUND,
        _ => BOUND,
    };
    ClassVerdict {
        cells: held.iter().map(|cell| cell.cell.clone()).collect(),
        median,
        vpb_median,
        rail_reason,
        model_median: pooled.median(),
        model_reason,
        bound,
        passes: median.is_some_and(|value| value <= bound),
    }
}

// ----------------------------------------------------------------------
// Older model set
// ----------------------------------------------------------------------

/// One state on the older model set against the written and the kit value, in W.
#[derive(Debug, Clone, PartialEq)]
pub struct ModelCheck {
    pub cell: String,
    pub when: String,
    pub old_w: f64,
    pub ours_w: f64,
    pub kit_w: f64,
}

impl ModelCheck {
    /// Signed error of the older model set relative to the kit.
    pub fn error(&self) -> f64 {
        (self.old_w - self.kit_w) / self.kit_w
    }

    /// The older set's value lies nearer the written value than the kit's.
    pub fn nearer_ours(&self) -> bool {
        (self.old_w - self.ours_w).abs() < (self.old_w - self.kit_w).abs()
    }
}

/// The older model set run on every state of one cell.
#[derive(Debug, Clone, PartialEq)]
pub enum ModelReason {
    Measured(Vec<ModelCheck>),
    NotMeasured(String),
}

impl ModelReason {
    /// Median |error| of the older model set against the kit.
    pub fn median(&self) -> Option<f64> {
        match self {
            ModelReason::Measured(checks) => median(&checks.iter().map(|check| check.error().abs()).collect::<Vec<_>>()),
            ModelReason::NotMeasured(_) => None,
        }
    }

    /// The kit's table is missed by more than the plain bound with the older set too.
    pub fn holds(&self) -> bool {
        self.median().is_some_and(|value| value > BOUND)
    }
}

/// Pooled reason over several cells: the older set's median |error| over all their states.
pub fn pooled_reason<'a>(reasons: impl Iterator<Item = &'a ModelReason>) -> ModelReason {
    let mut checks = Vec::new();
    for reason in reasons {
        match reason {
            ModelReason::Measured(cell) => checks.extend(cell.iter().cloned()),
            ModelReason::NotMeasured(why) => return ModelReason::NotMeasured(why.clone()),
        }
    }
    if checks.is_empty() {
        return ModelReason::NotMeasured("no cell".to_string());
    }
    ModelReason::Measured(checks)
}

// ----------------------------------------------------------------------
// Inputs
// ----------------------------------------------------------------------

/// One cell's record, states and both libraries' values in record order.
pub struct CellInput {
    pub record: CellRecord,
    pub states: Vec<State>,
    pub ours_w: Vec<f64>,
    pub kit_w: Vec<f64>,
}

pub fn read_cell(record_path: &Path, liberty_dir: &Path, kit: &Group, kit_name: &str) -> Result<CellInput> {
    let record = CellRecord::read(record_path)?;
    let record_name = format!("record {}", record_path.display());
    let states: Vec<State> =
        record.states.iter().map(|state| State::parse(&state.when)).collect::<Result<_>>().context(record_name.clone())?;

    let liberty_path = liberty_for(record_path, liberty_dir);
    let library = states::load(&liberty_path)?;
    let liberty_name = liberty_path.display().to_string();
    let ours = states::leakage(&library, &record.cell, &liberty_name)?;
    let ours_pairs = states::pair(&record_name, &states, &liberty_name, &ours.states)?;

    let theirs = states::leakage(kit, &record.cell, kit_name)?;
    let kit_pairs = states::pair(&record_name, &states, kit_name, &theirs.states)?;

    let ours_w: Vec<f64> = ours_pairs.iter().map(|&index| ours.values_w[index]).collect();
    let kit_w: Vec<f64> = kit_pairs.iter().map(|&index| theirs.values_w[index]).collect();
    for (state, value) in states.iter().zip(&kit_w) {
        if value.is_nan() || *value <= 0.0 {
            bail!("{kit_name}: {} state {} has leakage {value} W, so no relative error exists", record.cell, state.when);
        }
    }
    Ok(CellInput { record, states, ours_w, kit_w })
}

/// Rows of one cell, with each state's rail split from its record.
pub fn rows(input: &CellInput) -> Result<CellRows> {
    let record = &input.record;
    let mut rows = Vec::new();
    for (index, state) in record.states.iter().enumerate() {
        let current = |pin: &str| {
            state
                .currents
                .get(pin)
                .copied()
                .with_context(|| format!("record of {} state {} has no {pin} current", record.cell, state.when))
        };
        let voltage = record.corner.voltage;
        let power = state.power_w;
        if !(power > 0.0 && power.is_finite()) {
            bail!("record of {} state {}: power_w {power} is not a positive number", record.cell, state.when);
        }
        let vpb = -voltage * current("VPB")? / power;
        let vpwr = -voltage * current("VPWR")? / power;
        let (vgnd, vnb) = (current("VGND")?, current("VNB")?);
        let ground = vgnd + vnb;
        rows.push(StateRow {
            when: state.when.clone(),
            output_high: super::direct::output_level(record, state)?,
            ours_w: input.ours_w[index],
            kit_w: input.kit_w[index],
            vpb_share: vpb,
            vpwr_share: vpwr,
            input_share: 1.0 - vpb - vpwr,
            vgnd_share: vgnd / ground,
            vnb_share: vnb / ground,
        });
    }
    Ok(CellRows { cell: record.cell.clone(), output: record.output.clone(), support: record.combinational, rows })
}

/// Runs every state of one cell on the older model set.
/// One cell's states against the figures of its instances.
fn older_model_checks(input: &CellInput, probes: &[Probe], figures: &[direct::Measured]) -> Result<Vec<ModelCheck>> {
    let mut checks = Vec::new();
    for (index, (probe, figure)) in probes.iter().zip(figures).enumerate() {
        if !direct::on_rail(figure.output_v, probe.voltage, probe.output_high) {
            bail!("{} {}: output at {:.3} V is off its rail in the older-model run", probe.cell, probe.when, figure.output_v);
        }
        checks.push(ModelCheck {
            cell: probe.cell.clone(),
            when: probe.when.clone(),
            old_w: figure.power_w,
            ours_w: input.ours_w[index],
            kit_w: input.kit_w[index],
        });
    }
    Ok(checks)
}

/// Every state of a group of cells in one run, in a folder named after its cells, because a
/// model load takes longer than the runs it serves.
fn older_model_group(inputs: &[&CellInput], run_dir: &Path, setup: &Setup) -> Vec<ModelReason> {
    let mut probes_of = Vec::new();
    for input in inputs {
        let record = &input.record;
        probes_of.push((0..record.states.len()).map(|index| Probe::from_record(record, index)).collect::<Result<Vec<Probe>>>());
    }
    let ready: Vec<(&CellInput, &Vec<Probe>)> =
        inputs.iter().zip(&probes_of).filter_map(|(input, probes)| probes.as_ref().ok().map(|probes| (*input, probes))).collect();
    let cells: Vec<&str> = ready.iter().map(|(input, _)| input.record.cell.as_str()).collect();
    let probes: Vec<Probe> = ready.iter().flat_map(|(_, probes)| probes.iter().cloned()).collect();
    let measured = if probes.is_empty() {
        Ok(Vec::new())
    } else {
        direct::measure(&run_dir.join(cells.join("+")), setup, "older model set", &probes)
    };

    let mut start = 0;
    inputs
        .iter()
        .zip(&probes_of)
        .map(|(input, probes)| {
            let probes = match probes {
                Ok(probes) => probes,
                Err(error) => return ModelReason::NotMeasured(format!("{error:#}")),
            };
            let figures = match &measured {
                Ok(figures) if figures.len() == ready.iter().map(|(_, probes)| probes.len()).sum::<usize>() => {
                    &figures[start..start + probes.len()]
                }
                Ok(figures) => return ModelReason::NotMeasured(format!("the older-model run returned {} figures", figures.len())),
                Err(error) => return ModelReason::NotMeasured(format!("{error:#}")),
            };
            start += probes.len();
            match older_model_checks(input, probes, figures) {
                Ok(checks) => ModelReason::Measured(checks),
                Err(error) => ModelReason::NotMeasured(format!("{error:#}")),
            }
        })
        .collect()
}

/// Older-model runs of every cell, dealt into at most `jobs` groups.
fn older_model_runs(inputs: &[CellInput], run_dir: &Path, setup: &Setup, jobs: usize) -> Vec<ModelReason> {
    batch::in_groups(inputs.len(), jobs, |members| {
        let group: Vec<&CellInput> = members.iter().map(|&index| &inputs[index]).collect();
        older_model_group(&group, run_dir, setup)
    })
}

// ----------------------------------------------------------------------
// Pin capacitance
// ----------------------------------------------------------------------

/// One value of one pin on both netlists against the kit's, in F.
#[derive(Debug, Clone, PartialEq)]
pub struct PinRow {
    pub pin: String,
    /// rise, fall, or the mean of the two
    pub value: &'static str,
    pub plain_f: f64,
    pub extracted_f: f64,
    pub kit_f: f64,
    pub kit_attribute: &'static str,
}

/// Every input pin of one record, with the netlists it was measured on.
#[derive(Debug, Clone, PartialEq)]
pub struct CellCapacitance {
    pub cell: String,
    pub plain_netlist: String,
    pub extracted_netlist: String,
    pub rows: Vec<PinRow>,
}

/// Every input measured exactly once on one netlist, and nothing else.
fn check_pins(record: &CellRecord, measured: &Capacitance, netlist: &str) -> Result<()> {
    let mut pins: Vec<&str> = Vec::new();
    for pin in &measured.pins {
        if pins.contains(&pin.pin.as_str()) {
            bail!("record of {}: pin {} is measured twice on the {netlist} netlist", record.cell, pin.pin);
        }
        if !record.inputs.contains(&pin.pin) {
            bail!("record of {}: pin {} on the {netlist} netlist is not an input", record.cell, pin.pin);
        }
        pins.push(&pin.pin);
    }
    for input in &record.inputs {
        if !pins.contains(&input.as_str()) {
            bail!("record of {}: input {input} has no capacitance on the {netlist} netlist", record.cell);
        }
    }
    Ok(())
}

fn kit_attribute(pin: &Group, name: &str, owner: &str) -> Result<Option<f64>> {
    let Some(value) = pin.attribute(name) else { return Ok(None) };
    match value.as_f64() {
        Some(number) if number > 0.0 && number.is_finite() => Ok(Some(number)),
        _ => bail!("{owner} has {name} \"{}\", which is not a positive number", value.text()),
    }
}

/// Rise, fall and mean of every input pin, plain and extracted, against the kit's pin.
pub fn pin_capacitance(record: &CellRecord, kit: &Group, kit_name: &str) -> Result<CellCapacitance> {
    let cell = &record.cell;
    let unit_f = typed::unit_scale(&record.capacitive_load_unit, "f")
        .with_context(|| format!("record of {cell}: capacitive_load_unit"))?;
    let kit_unit_f = typed::header(kit).with_context(|| format!("header of {kit_name}"))?.capacitive_load_unit_f;
    let plain_capacitance = record
        .plain_capacitance
        .as_ref()
        .with_context(|| format!("record of {cell} ({}) holds no plain-netlist capacitance", record.scenario))?;
    check_pins(record, plain_capacitance, "plain")?;
    check_pins(record, &record.capacitance, "extracted")?;
    let kit_cell = kit.group("cell", cell).with_context(|| format!("{kit_name} has no cell {cell}"))?;

    let mut rows = Vec::new();
    for input in &record.inputs {
        let plain = plain_capacitance.pin(input).expect("pins checked");
        let extracted = record.capacitance.pin(input).expect("pins checked");
        let kit_pin = kit_cell
            .group("pin", input)
            .with_context(|| format!("{kit_name}: cell {cell} has no pin {input}"))?;
        let owner = format!("{kit_name}: pin {input} of {cell}");
        let kit_mean = kit_attribute(kit_pin, "capacitance", &owner)?
            .with_context(|| format!("{owner} has no capacitance"))?;
        let kit_rise = kit_attribute(kit_pin, "rise_capacitance", &owner)?;
        let kit_fall = kit_attribute(kit_pin, "fall_capacitance", &owner)?;

        let edge = |value: &'static str, plain: f64, extracted: f64, kit: Option<f64>, attribute: &'static str| -> Result<PinRow> {
            for (netlist, number) in [("plain", plain), ("extracted", extracted)] {
                if !(number > 0.0 && number.is_finite()) {
                    bail!("record of {cell}: pin {input} {value} capacitance {number} on the {netlist} netlist is not a positive number");
                }
            }
            let (kit_f, kit_attribute) = match kit {
                Some(number) => (number * kit_unit_f, attribute),
                None => (kit_mean * kit_unit_f, "capacitance"),
            };
            Ok(PinRow { pin: input.clone(), value, plain_f: plain * unit_f, extracted_f: extracted * unit_f, kit_f, kit_attribute })
        };
        rows.push(edge("rise", plain.rise.value, extracted.rise.value, kit_rise, "rise_capacitance")?);
        rows.push(edge("fall", plain.fall.value, extracted.fall.value, kit_fall, "fall_capacitance")?);
        rows.push(edge("mean", plain.capacitance, extracted.capacitance, Some(kit_mean), "capacitance")?);
    }
    Ok(CellCapacitance {
        cell: cell.clone(),
        plain_netlist: plain_capacitance.netlist.clone(),
        extracted_netlist: record.capacitance.netlist.clone(),
        rows,
    })
}

fn femtofarads(farads: f64) -> String {
    format!("{:.4}", farads * 1e15)
}

pub fn capacitance_section(number: usize, cells: &[CellCapacitance]) -> String {
    let mut text = format!(
        "## {number}. Pin capacitance\n\nEvery input pin of the records is given below on the kit's plain netlist and on \
         the extracted netlist, whose values are the ones written to Liberty, beside the kit's value (capacitances in \
         fF). A rise or fall value is compared with the kit pin's rise_capacitance or fall_capacitance, or with its \
         capacitance where the pin has no such attribute. The mean of the two edges is compared with its \
         capacitance.\n\n"
    );
    let rows: Vec<Vec<String>> = cells
        .iter()
        .flat_map(|cell| {
            cell.rows.iter().map(|row| {
                vec![
                    cell.cell.clone(),
                    row.pin.clone(),
                    row.value.to_string(),
                    femtofarads(row.plain_f),
                    femtofarads(row.extracted_f),
                    femtofarads(row.kit_f),
                    row.kit_attribute.to_string(),
                    format!("{:.3}", row.extracted_f / row.kit_f),
                    format!("{:.3}", row.plain_f / row.kit_f),
                ]
            })
        })
        .collect();
    text += &table(
        &["cell", "pin", "value", "plain fF", "extracted fF", "kit fF", "kit attribute", "extracted / kit", "plain / kit"],
        &rows,
    );
    text += "\nThe pins were measured on the following netlists.\n\n";
    let rows: Vec<Vec<String>> = cells
        .iter()
        .map(|cell| {
            vec![cell.cell.clone(), shown(Path::new(&cell.plain_netlist)), shown(Path::new(&cell.extracted_netlist))]
        })
        .collect();
    text += &table(&["cell", "plain netlist", "extracted netlist"], &rows);
    text
}

// ----------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------

pub struct RunInfo {
    pub command: String,
    pub kit: PathBuf,
    pub old_models: (PathBuf, String, String),
    /// Models, section and netlist of the drive-strength sweep, where it was run
    pub models: Option<(PathBuf, String, PathBuf)>,
}

fn verdict_text(cell: &CellRows, verdict: &CellVerdict) -> String {
    let (median, bound) = (verdict.median * 100.0, verdict.bound * 100.0);
    match outcome(cell, verdict) {
        Outcome::Failing => format!("fails (median {median:.1} % over its bound of {bound:.0} %)"),
        Outcome::LeakageLeftOut => format!(
            "is a support cell whose median of {median:.1} % misses its bound of {bound:.0} %, so its \
             leakage_power groups are left out of the written library while the cell keeps its timing"
        ),
        Outcome::Passing if verdict.bound > BOUND => "passes at 50 % with the measured reason".to_string(),
        Outcome::Passing if cell.support => "is a support cell and passes at 25 %, its only bound".to_string(),
        Outcome::Passing => "passes at 25 %".to_string(),
    }
}

fn result_text(cell: &CellRows, verdict: &CellVerdict) -> &'static str {
    match outcome(cell, verdict) {
        Outcome::Passing => "pass",
        Outcome::Failing => "fail",
        Outcome::LeakageLeftOut => "leakage left out",
    }
}

fn share(value: f64) -> String {
    // Adding zero turns a negative zero into a positive one
    format!("{:.1}", (value * 100.0 * 10.0).round() / 10.0 + 0.0)
}

fn magnitude(value: Option<f64>) -> String {
    value.map(|value| format!("{:.1}", value * 100.0)).unwrap_or_else(|| "none".to_string())
}

/// One line a cell with its median, bound and result, printed on every run so that the
/// figures show when no cell passes and no report is read.
pub fn median_lines(cells: &[CellRows], verdicts: &[CellVerdict]) -> String {
    let mut text = String::new();
    for (cell, verdict) in cells.iter().zip(verdicts) {
        let _ = writeln!(
            text,
            "{}: median |error| {} % against {:.0} %, {}",
            cell.cell,
            magnitude(Some(verdict.median)),
            verdict.bound * 100.0,
            result_text(cell, verdict)
        );
    }
    text
}

fn margin(value: Option<f64>, bound: f64) -> String {
    value.map(|value| format!("{:+.1}", (bound - value) * 100.0)).unwrap_or_else(|| "none".to_string())
}

pub fn render(
    run: &RunInfo,
    cells: &[CellRows],
    verdicts: &[CellVerdict],
    reasons: &[ModelReason],
    class: &ClassVerdict,
    sweep: &Sweep,
    capacitance: &[CellCapacitance],
) -> Result<String> {
    let mut text = format!("Generated by `alder-leak kit-leakage`. Run `{}` against the kit Liberty `{}`", run.command, shown(&run.kit));
    let (models, section, version) = &run.old_models;
    let _ = writeln!(text, ", with {version} and the older models `{}` (section {section}).\n", shown(models));
    text += "# Nominal leakage against the kit\n\n## 1. Method\n\n";
    let _ = write!(
        text,
        "The written leakage of every state is compared with the kit's shipped tt Liberty, each converted with \
         its own header's leakage_power_unit, and states are matched by the meaning of their when strings. The \
         error of a state is (ours - kit) / kit. A cell passes when the median |error| over its states is at most \
         {:.0} %. The bound widens to {:.0} % only where both parts of the measured reason (section {}) hold: the \
         median share of the cell's state power drawn from VPB is over {:.0} %, and the kit's other open model set \
         (libs.tech/ngspice), run on every state of the cell by the direct-run method, misses the kit's table by a \
         median |error| over {:.0} % as well. The class median is taken over every state of the cells that pass, \
         under the same rule. A cell that fails is left out of the library and listed with its median error.",
        BOUND * 100.0,
        WIDE_BOUND * 100.0,
        cells.len() + 2,
        VPB_SHARE_THRESHOLD * 100.0,
        BOUND * 100.0
    );
    let support_section = cells.len() + 4;
    let any_support = cells.iter().any(|cell| cell.support);
    let capacitance_number = if any_support { support_section + 1 } else { support_section };
    if any_support {
        let _ = write!(
            text,
            " A support cell, which has no storage group, is judged at {:.0} % only. Where it misses, its \
             leakage_power groups are left out of the written library and listed, while the cell keeps its timing \
             (section {support_section}).",
            BOUND * 100.0
        );
    }
    let _ = write!(
        text,
        " Section {}.3 gives a drive-strength sweep of the inverters on the characterisation's models, which \
         judges no cell, and section {capacitance_number} compares every input pin's capacitance with the kit's.",
        cells.len() + 2
    );
    text += "\n\n";

    // Cells
    for (index, (cell, verdict)) in cells.iter().zip(verdicts).enumerate() {
        let _ = writeln!(
            text,
            "## {}. {}\n\nThe states compare as follows (powers in pW). The rail split comes from the record: \
             shares of the state power from VPB, VPWR and the inputs held high, and shares of the ground \
             current through VGND and VNB.\n",
            index + 2,
            cell.cell
        );
        let rows: Vec<Vec<String>> = cell
            .rows
            .iter()
            .map(|row| {
                vec![
                    row.when.clone(),
                    if row.output_high { "1" } else { "0" }.to_string(),
                    picowatts(row.ours_w),
                    picowatts(row.kit_w),
                    percent(row.error()),
                    share(row.vpb_share),
                    share(row.vpwr_share),
                    share(row.input_share),
                    share(row.vgnd_share),
                    share(row.vnb_share),
                ]
            })
            .collect();
        text += &table(
            &["when", cell.output.as_str(), "ours pW", "kit pW", "error %", "VPB %", "VPWR %", "inputs %", "VGND %", "VNB %"],
            &rows,
        );
        let count = |level: Option<bool>| {
            cell.rows.iter().filter(|row| level.is_none_or(|value| row.output_high == value)).count().to_string()
        };
        let _ = writeln!(
            text,
            "\nThe medians of |error| and their margins to the cell's bound of {:.0} % are as follows.\n",
            verdict.bound * 100.0
        );
        let low = format!("{} low", cell.output);
        let high = format!("{} high", cell.output);
        text += &table(
            &["states", "count", "median abs error %", "margin %"],
            &[
                vec!["all".into(), count(None), magnitude(Some(verdict.median)), margin(Some(verdict.median), verdict.bound)],
                vec![low, count(Some(false)), magnitude(verdict.median_low), margin(verdict.median_low, verdict.bound)],
                vec![high, count(Some(true)), magnitude(verdict.median_high), margin(verdict.median_high, verdict.bound)],
            ],
        );
        let worst = &cell.rows[verdict.worst];
        let _ = writeln!(
            text,
            "\nThe worst state is {} at {} %. The median VPB share is {} %. The cell {}.\n",
            worst.when,
            percent(worst.error()),
            share(verdict.vpb_median),
            verdict_text(cell, verdict)
        );
    }

    // Reason
    let section = cells.len() + 2;
    let _ = writeln!(
        text,
        "## {section}. Measured reason\n\n### {section}.1 Rail split\n\nThe median share of the state power \
         drawn from VPB is given in the following table, against the threshold of {:.0} %.\n",
        VPB_SHARE_THRESHOLD * 100.0
    );
    let mut rows: Vec<Vec<String>> = cells
        .iter()
        .zip(verdicts)
        .map(|(cell, verdict)| {
            vec![cell.cell.clone(), share(verdict.vpb_median), if verdict.rail_reason { "holds" } else { "does not hold" }.into()]
        })
        .collect();
    rows.push(vec![
        "class (cells that pass)".into(),
        magnitude(class.vpb_median),
        if class.rail_reason { "holds" } else { "does not hold" }.into(),
    ]);
    text += &table(&["cell", "median VPB %", "reason"], &rows);

    let _ = writeln!(text, "\n### {section}.2 Older model set\n");
    text += "Every state run on the older model set compares with the written and the kit values as follows \
             (powers in pW, value from the operating point after the state-setting transient). The last column \
             names the value that the older set lies nearer to.\n\n";
    let mut rows: Vec<Vec<String>> = Vec::new();
    let mut failures = Vec::new();
    for (cell, reason) in cells.iter().zip(reasons) {
        match reason {
            ModelReason::Measured(checks) => rows.extend(checks.iter().map(|check| {
                vec![
                    check.cell.clone(),
                    check.when.clone(),
                    picowatts(check.old_w),
                    picowatts(check.ours_w),
                    picowatts(check.kit_w),
                    percent(check.error()),
                    if check.nearer_ours() { "ours" } else { "kit" }.into(),
                ]
            })),
            ModelReason::NotMeasured(why) => failures.push(format!("{}: {why}", cell.cell)),
        }
    }
    text += &table(&["cell", "when", "older pW", "ours pW", "kit pW", "older vs kit %", "nearer"], &rows);
    let _ = writeln!(
        text,
        "\nThe older set's median |error| against the kit, and this part of the reason, are as follows.\n"
    );
    let mut rows: Vec<Vec<String>> = cells
        .iter()
        .zip(reasons)
        .map(|(cell, reason)| {
            let nearer = match reason {
                ModelReason::Measured(checks) => {
                    format!("{} of {}", checks.iter().filter(|check| check.nearer_ours()).count(), checks.len())
                }
                ModelReason::NotMeasured(_) => "none".into(),
            };
            vec![
                cell.cell.clone(),
                magnitude(reason.median()),
                nearer,
                if reason.holds() { "holds" } else { "does not hold" }.into(),
            ]
        })
        .collect();
    rows.push(vec![
        "class (cells that pass)".into(),
        magnitude(class.model_median),
        String::new(),
        if class.model_reason { "holds" } else { "does not hold" }.into(),
    ]);
    text += &table(&["cell", "older median abs error %", "states nearer ours", "reason"], &rows);
    if !failures.is_empty() {
        let _ = writeln!(
            text,
            "\nThe older-model runs failed for some cells, so this part of the reason does not hold for them.\n\n```\n{}\n```",
            failures.join("\n")
        );
    }
    let _ = writeln!(text, "\n### {section}.3 Drive strength\n");
    text += &sweep_text(run, sweep)?;
    text += "\n";

    // Verdicts
    let _ = writeln!(text, "## {}. Verdicts\n\nThe cells and the class are judged as follows.\n", section + 1);
    let mut rows: Vec<Vec<String>> = cells
        .iter()
        .zip(verdicts)
        .map(|(cell, verdict)| {
            vec![
                cell.cell.clone(),
                magnitude(Some(verdict.median)),
                format!("{:.0}", verdict.bound * 100.0),
                margin(Some(verdict.median), verdict.bound),
                result_text(cell, verdict).into(),
            ]
        })
        .collect();
    rows.push(vec![
        match class.cells.len() {
            1 => "class (1 cell)".to_string(),
            count => format!("class ({count} cells)"),
        },
        magnitude(class.median),
        format!("{:.0}", class.bound * 100.0),
        margin(class.median, class.bound),
        if class.passes { "pass" } else { "fail" }.into(),
    ]);
    text += &table(&["cell", "median abs error %", "bound %", "margin %", "result"], &rows);

    // Support cells
    let support: Vec<(&CellRows, &CellVerdict)> =
        cells.iter().zip(verdicts).filter(|(cell, _)| cell.support).collect();
    if !support.is_empty() {
        let _ = writeln!(
            text,
            "\n## {support_section}. Support cells\n\nA support cell has no storage group and is judged at {:.0} % \
             only, because a two-state cell with one VPB-free state cannot give the measured reason. A support cell \
             that misses its bound is handled as a missed arc, so its leakage_power groups are left out of the \
             written library while the cell keeps its timing. Each left-out cell stands in the pending list under \
             the row named below. The support cells are as follows.\n",
            BOUND * 100.0
        );
        let rows: Vec<Vec<String>> = support
            .iter()
            .map(|(cell, verdict)| {
                let left_out = outcome(cell, verdict) == Outcome::LeakageLeftOut;
                vec![
                    cell.cell.clone(),
                    magnitude(Some(verdict.median)),
                    format!("{:.0}", verdict.bound * 100.0),
                    if left_out { "left out" } else { "kept" }.into(),
                    if left_out { pending_row(&cell.cell) } else { "none".into() },
                ]
            })
            .collect();
        text += &table(&["cell", "median abs error %", "bound %", "leakage_power groups", "pending row"], &rows);
    }

    // Pin capacitance
    text += "\n";
    text += &capacitance_section(capacitance_number, capacitance);
    Ok(text)
}

fn sweep_text(run: &RunInfo, sweep: &Sweep) -> Result<String> {
    let (rows, conditions) = match sweep {
        Sweep::Measured { rows, conditions } => (rows, conditions),
        Sweep::Failed(why) => {
            return Ok(format!("The drive-strength runs failed, so the sweep gives no values.\n\n```\n{why}\n```\n"));
        }
        Sweep::Skipped => return Ok("The drive-strength sweep was not run (`--skip-drive-sweep`).\n".to_string()),
    };
    let Some((models, section, netlist)) = &run.models else {
        bail!("the drive-strength sweep was run without its model library");
    };
    let mut text = format!(
        "The inverters {} were run with A high and with A low on the kit's plain netlist `{}` and the \
         characterisation's models `{}` (section {section}) at {} V and {} C, by the direct-run method in as many \
         ngspice runs as the command's jobs, each holding whole cells. Ours is the power delivered by VPWR, VPB and the input held high, and the kit's value \
         is its leakage_power group with when A or !A. The two compare as follows (powers in pW).\n\n",
        drive_sweep::cell_list(rows)?,
        shown(netlist),
        shown(models),
        conditions.voltage,
        conditions.temperature
    );
    text += &drive_sweep::sweep_table(rows)?;
    let _ = writeln!(text, "\n{}", drive_sweep::summary(rows)?);
    Ok(text)
}

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

pub fn command_line(args: &Args) -> String {
    let mut words = vec!["alder-leak".to_string(), "kit-leakage".to_string()];
    words.extend(args.records.iter().map(|path| shown(path)));
    words.extend(["--liberty-dir".to_string(), shown(&args.liberty_dir)]);
    if let Some(kit) = &args.kit {
        words.extend(["--kit".to_string(), shown(kit)]);
    }
    for (flag, path) in [
        ("--report", &args.report),
        ("--passing", &args.passing),
        ("--failing", &args.failing),
        ("--leakage-left-out", &args.leakage_left_out),
    ] {
        words.extend([flag.to_string(), shown(path)]);
    }
    words.extend(["--run-dir".to_string(), shown(&args.run_dir)]);
    if let Some(models) = &args.old_models {
        words.extend(["--old-models".to_string(), shown(models)]);
    }
    words.extend(["--old-section".to_string(), args.old_section.clone(), "--jobs".to_string(), args.jobs.to_string()]);
    if let Some(netlist) = &args.netlist {
        words.extend(["--netlist".to_string(), shown(netlist)]);
    }
    if let Some(models) = &args.models {
        words.extend(["--models".to_string(), shown(models)]);
    }
    words.extend(["--section".to_string(), args.section.clone()]);
    if args.skip_drive_sweep {
        words.push("--skip-drive-sweep".to_string());
    }
    words.join(" ")
}

fn write_file(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent).with_context(|| format!("creating {}", parent.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))
}

/// The left-out list goes into a folder that exists, so a mistyped path fails before any run.
fn check_list_folder(path: &Path, flag: &str) -> Result<()> {
    if path.file_name().is_none() {
        bail!("{flag} {} names no file", path.display());
    }
    let folder = path.parent().filter(|parent| !parent.as_os_str().is_empty()).unwrap_or(Path::new("."));
    if !folder.is_dir() {
        bail!("{flag} {}: folder {} does not exist", path.display(), folder.display());
    }
    if path.is_dir() {
        bail!("{flag} {} is a folder, not a file", path.display());
    }
    Ok(())
}

pub fn run(args: Args) -> Result<()> {
    check_list_folder(&args.leakage_left_out, "--leakage-left-out")?;
    let kit_path = text::kit_file(&args.kit, KIT).context("kit Liberty")?;
    let kit = states::load(&kit_path)?;
    let kit_name = shown(&kit_path);

    // Inputs
    let mut inputs = Vec::new();
    for record in &args.records {
        inputs.push(read_cell(record, &args.liberty_dir, &kit, &kit_name)?);
    }
    let cells: Vec<CellRows> = inputs.iter().map(rows).collect::<Result<_>>()?;
    let capacitance: Vec<CellCapacitance> =
        inputs.iter().map(|input| pin_capacitance(&input.record, &kit, &kit_name)).collect::<Result<_>>()?;
    if args.jobs == 0 {
        bail!("--jobs must be at least 1");
    }
    let netlist = text::kit_file(&args.netlist, direct_runs::NETLIST).context("cell netlist")?;

    // Sweep cells, read before any run
    let sweep_plan = if args.skip_drive_sweep {
        None
    } else {
        let records: Vec<&CellRecord> = inputs.iter().map(|input| &input.record).collect();
        let conditions = drive_sweep::conditions(&records)?;
        let setup = Setup {
            models: text::kit_file(&args.models, direct_runs::MODELS).context("model library")?,
            section: args.section.clone(),
            netlist: netlist.clone(),
        };
        Some((setup, conditions, drive_sweep::prepare(&kit, &kit_name, &netlist)?))
    };

    // Older model set, every state of every cell
    let setup = Setup {
        models: text::kit_file(&args.old_models, OLD_MODELS).context("older model library")?,
        section: args.old_section.clone(),
        netlist,
    };
    let version = batch::version()?;
    let reasons = older_model_runs(&inputs, &args.run_dir.join("old_models"), &setup, args.jobs);
    let run_failure: Vec<String> = reasons
        .iter()
        .filter_map(|reason| match reason {
            ModelReason::NotMeasured(why) => Some(why.clone()),
            ModelReason::Measured(_) => None,
        })
        .collect();
    let old_models = (setup.models, setup.section, version);

    // Drive-strength sweep
    let sweep = match &sweep_plan {
        None => Sweep::Skipped,
        Some((setup, conditions, sweep_cells)) => {
            let run_dir = args.run_dir.join("drive_sweep");
            let outcomes = drive_sweep::measure_all(&run_dir, setup, sweep_cells, conditions, args.jobs);
            match drive_sweep::rows(sweep_cells, outcomes) {
                Ok(rows) => Sweep::Measured { rows, conditions: *conditions },
                Err(error) => Sweep::Failed(format!("{error:#}")),
            }
        }
    };
    let models = sweep_plan.map(|(setup, _, _)| (setup.models, setup.section, setup.netlist));

    // Verdicts
    let verdicts: Vec<CellVerdict> = cells
        .iter()
        .zip(&reasons)
        .map(|(cell, reason)| judge(cell, reason).with_context(|| format!("cell {}", cell.cell)))
        .collect::<Result<_>>()?;
    let class = judge_class(&cells, &verdicts, &reasons);
    eprint!("{}", median_lines(&cells, &verdicts));

    // Outputs
    let run = RunInfo { command: command_line(&args), kit: kit_path, old_models, models };
    write_file(&args.report, &render(&run, &cells, &verdicts, &reasons, &class, &sweep, &capacitance)?)?;
    let lists = lists(&cells, &verdicts);
    write_file(&args.passing, &lists.passing)?;
    write_file(&args.failing, &lists.failing)?;
    write_file(&args.leakage_left_out, &lists.leakage_left_out)?;

    let mut failures = Vec::new();
    if !run_failure.is_empty() {
        failures.push(format!("older-model run failed: {}", run_failure.join("; ")));
    }
    if let Sweep::Failed(why) = &sweep {
        failures.push(format!("drive-strength run failed: {why}"));
    }
    if !failures.is_empty() {
        bail!("{} (report {})", failures.join("; "), args.report.display());
    }
    if class.cells.is_empty() {
        bail!("no cell passes its kit median bound (report {})", args.report.display());
    }
    if !class.passes {
        bail!(
            "class median {} % misses its bound of {:.0} % (report {})",
            magnitude(class.median),
            class.bound * 100.0,
            args.report.display()
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(when: &str, output_high: bool, ours: f64, kit: f64, vpb: f64) -> StateRow {
        StateRow {
            when: when.to_string(),
            output_high,
            ours_w: ours,
            kit_w: kit,
            vpb_share: vpb,
            vpwr_share: 1.0 - vpb,
            input_share: 0.0,
            vgnd_share: 0.5,
            vnb_share: 0.5,
        }
    }

    /// Three states whose median |error| is `median`, VPB share `vpb`.
    fn cell(median: f64, vpb: f64) -> Vec<StateRow> {
        vec![
            row("A&B", true, 10.0 * (1.0 + median / 2.0), 10.0, vpb),
            row("!A&B", false, 10.0 * (1.0 - median), 10.0, vpb),
            row("A&!B", true, 10.0 * (1.0 + 2.0 * median), 10.0, vpb),
        ]
    }

    #[test]
    fn median_odd_even_and_order() {
        assert_eq!(median(&[3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median(&[1.0, 2.0, 3.0]), Some(2.0));
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]), Some(2.5));
        assert_eq!(median(&[]), None);
    }

    #[test]
    fn worst_state_in_either_order() {
        let rows = vec![row("A", true, 12.0, 10.0, 0.9), row("B", false, 6.0, 10.0, 0.9), row("C", true, 13.0, 10.0, 0.9)];
        assert_eq!(rows[worst(&rows).unwrap()].when, "B");
        let reversed: Vec<StateRow> = rows.iter().rev().cloned().collect();
        assert_eq!(reversed[worst(&reversed).unwrap()].when, "B");
    }

    #[test]
    fn medians_apart_for_output_low_and_high() {
        let rows = vec![
            row("A", true, 12.0, 10.0, 0.9),
            row("B", false, 11.0, 10.0, 0.9),
            row("C", true, 14.0, 10.0, 0.9),
            row("D", false, 9.5, 10.0, 0.9),
        ];
        let verdict = judge_cell(&rows, false).unwrap();
        assert!((verdict.median_high.unwrap() - 0.30).abs() < 1e-12);
        assert!((verdict.median_low.unwrap() - 0.075).abs() < 1e-12);
        assert!((verdict.median - 0.15).abs() < 1e-12);
    }

    #[test]
    fn narrow_bound_just_inside_and_past() {
        assert!(judge_cell(&cell(0.249, 0.5), false).unwrap().passes);
        assert!(!judge_cell(&cell(0.251, 0.5), false).unwrap().passes);
        let verdict = judge_cell(&cell(0.249, 0.9), true).unwrap();
        assert!(verdict.passes && verdict.bound == BOUND);
    }

    #[test]
    fn wide_bound_needs_both_reasons() {
        let verdict = judge_cell(&cell(0.499, 0.9), true).unwrap();
        assert!(verdict.passes && verdict.bound == WIDE_BOUND);
        assert!(!judge_cell(&cell(0.501, 0.9), true).unwrap().passes);
        // a median of 50.1 % with the reason holding fails
        assert!(!judge_cell(&cell(0.501, 0.99), true).unwrap().passes);
        assert!(!judge_cell(&cell(0.40, 0.9), false).unwrap().passes);
        assert!(!judge_cell(&cell(0.40, 0.5), true).unwrap().passes);
    }

    #[test]
    fn rail_reason_threshold_just_inside_and_past() {
        assert!(judge_cell(&cell(0.40, 0.801), true).unwrap().passes);
        assert!(!judge_cell(&cell(0.40, 0.799), true).unwrap().passes);
        assert!(!judge_cell(&cell(0.40, VPB_SHARE_THRESHOLD), true).unwrap().passes);
    }

    fn check(old: f64, ours: f64, kit: f64) -> ModelCheck {
        ModelCheck { cell: "c".into(), when: "A".into(), old_w: old, ours_w: ours, kit_w: kit }
    }

    #[test]
    fn older_set_nearer_ours_or_the_kit() {
        assert!(check(25.9, 23.9, 6.0).nearer_ours());
        assert!(!check(6.5, 23.9, 6.0).nearer_ours());
        assert!(check(15.0, 23.9, 6.0).nearer_ours());
        assert!(!check(14.9, 23.9, 6.0).nearer_ours());
        // kit above ours
        assert!(check(8.0, 6.0, 23.9).nearer_ours());
        assert!(!check(16.0, 6.0, 23.9).nearer_ours());
    }

    #[test]
    fn model_reason_just_inside_and_past_the_plain_bound() {
        // three states whose older-set median |error| is 25.1 % or 24.9 %, high and low of the kit
        let reason = |error: f64| {
            ModelReason::Measured(vec![check(10.0 * (1.0 + error), 9.0, 10.0), check(10.0 * (1.0 - error), 9.0, 10.0), check(30.0, 9.0, 10.0)])
        };
        assert!(reason(0.251).holds());
        assert!(!reason(0.249).holds());
        assert!((reason(0.251).median().unwrap() - 0.251).abs() < 1e-12);
        let reversed = match reason(0.251) {
            ModelReason::Measured(mut checks) => {
                checks.reverse();
                ModelReason::Measured(checks)
            }
            other => other,
        };
        assert!(reversed.holds());
        assert!(!ModelReason::Measured(vec![]).holds());
        assert!(!ModelReason::NotMeasured("run failed".into()).holds());
    }

    #[test]
    fn pooled_reason_fails_with_any_failed_run() {
        let measured = ModelReason::Measured(vec![check(14.0, 9.0, 10.0)]);
        let failed = ModelReason::NotMeasured("ngspice printed errors".into());
        assert!(pooled_reason([&measured, &measured].into_iter()).holds());
        assert!(!pooled_reason([&measured, &failed].into_iter()).holds());
        assert!(!pooled_reason(std::iter::empty()).holds());
    }

    fn cell_rows(name: &str, support: bool, median: f64, vpb: f64) -> CellRows {
        CellRows { cell: name.into(), output: "Y".into(), support, rows: cell(median, vpb) }
    }

    #[test]
    fn support_cell_takes_the_plain_bound_only() {
        let holding = ModelReason::Measured(vec![check(14.0, 9.0, 10.0)]);
        assert!(holding.holds());

        let over = cell_rows("s", true, 0.251, 0.9);
        let verdict = judge(&over, &holding).unwrap();
        assert!(!verdict.passes && verdict.bound == BOUND && verdict.rail_reason);
        assert_eq!(outcome(&over, &verdict), Outcome::LeakageLeftOut);

        let under = cell_rows("s", true, 0.249, 0.9);
        let verdict = judge(&under, &holding).unwrap();
        assert!(verdict.passes && verdict.bound == BOUND);
        assert_eq!(outcome(&under, &verdict), Outcome::Passing);

        // the same states as a sequential cell take the widening
        let sequential = cell_rows("q", false, 0.251, 0.9);
        let verdict = judge(&sequential, &holding).unwrap();
        assert!(verdict.passes && verdict.bound == WIDE_BOUND);
        assert_eq!(outcome(&sequential, &verdict), Outcome::Passing);
    }

    #[test]
    fn sequential_cell_past_the_plain_bound_without_a_reason_fails() {
        let holding = ModelReason::Measured(vec![check(14.0, 9.0, 10.0)]);
        let not_holding = ModelReason::Measured(vec![check(11.0, 9.0, 10.0)]);
        let no_rail = cell_rows("q", false, 0.251, 0.5);
        assert_eq!(outcome(&no_rail, &judge(&no_rail, &holding).unwrap()), Outcome::Failing);
        let rail = cell_rows("q", false, 0.251, 0.9);
        assert_eq!(outcome(&rail, &judge(&rail, &not_holding).unwrap()), Outcome::Failing);
        let under = cell_rows("q", false, 0.249, 0.5);
        assert_eq!(outcome(&under, &judge(&under, &not_holding).unwrap()), Outcome::Passing);
    }

    #[test]
    fn lists_name_each_cell_once() {
        let holding = ModelReason::Measured(vec![check(14.0, 9.0, 10.0)]);
        let cells = vec![
            cell_rows("support_over", true, 0.251, 0.9),
            cell_rows("sequential_over", false, 0.251, 0.5),
            cell_rows("support_under", true, 0.249, 0.9),
            cell_rows("sequential_under", false, 0.249, 0.5),
            cell_rows("support_far", true, 1.364, 0.5),
        ];
        let verdicts: Vec<CellVerdict> = cells.iter().map(|cell| judge(cell, &holding).unwrap()).collect();
        let lists = lists(&cells, &verdicts);
        assert_eq!(lists.passing, "support_under\nsequential_under\n");
        assert_eq!(lists.failing, "sequential_over 25.1\n");
        assert_eq!(lists.leakage_left_out, "support_over\t25.1\nsupport_far\t136.4\n");
        assert_eq!(pending_row("support_over"), "left_out:leakage:support_over");
    }

    #[test]
    fn median_lines_give_every_cell_in_order() {
        let holding = ModelReason::Measured(vec![check(14.0, 9.0, 10.0)]);
        let cells = vec![
            cell_rows("sequential_far", false, 0.999, 0.9),
            cell_rows("support_over", true, 0.251, 0.9),
            cell_rows("sequential_under", false, 0.249, 0.5),
            cell_rows("sequential_wide", false, 0.499, 0.9),
        ];
        let verdicts: Vec<CellVerdict> = cells.iter().map(|cell| judge(cell, &holding).unwrap()).collect();
        assert_eq!(
            median_lines(&cells, &verdicts),
            "sequential_far: median |error| 99.9 % against 50 %, fail\n\
             support_over: median |error| 25.1 % against 25 %, leakage left out\n\
             sequential_under: median |error| 24.9 % against 25 %, pass\n\
             sequential_wide: median |error| 49.9 % against 50 %, pass\n"
        );
        let reversed: Vec<CellRows> = cells.iter().rev().cloned().collect();
        let verdicts: Vec<CellVerdict> = reversed.iter().map(|cell| judge(cell, &holding).unwrap()).collect();
        assert!(median_lines(&reversed, &verdicts).starts_with("sequential_wide: median |error| 49.9 %"));
        assert_eq!(median_lines(&[], &[]), "");
    }

    #[test]
    fn class_holds_passing_support_cells_and_not_left_out_ones() {
        let holding = vec![ModelReason::Measured(vec![check(14.0, 9.0, 10.0)]); 3];
        let cells = vec![
            cell_rows("q", false, 0.20, 0.9),
            cell_rows("under", true, 0.249, 0.9),
            cell_rows("over", true, 0.251, 0.9),
        ];
        let verdicts: Vec<CellVerdict> =
            cells.iter().zip(&holding).map(|(cell, reason)| judge(cell, reason).unwrap()).collect();
        let class = judge_class(&cells, &verdicts, &holding);
        assert_eq!(class.cells, ["q", "under"]);
        assert!(class.passes);
    }

    #[test]
    fn class_median_over_passing_cells() {
        let cells = vec![
            CellRows { cell: "a".into(), output: "Q".into(), support: false, rows: cell(0.20, 0.9) },
            CellRows { cell: "b".into(), output: "Q".into(), support: false, rows: cell(0.45, 0.9) },
            CellRows { cell: "c".into(), output: "Q".into(), support: false, rows: cell(1.30, 0.9) },
        ];
        let holding = vec![ModelReason::Measured(vec![check(14.0, 9.0, 10.0)]); 3];
        let failing = vec![ModelReason::Measured(vec![check(11.0, 9.0, 10.0)]); 3];
        let verdicts: Vec<CellVerdict> = cells.iter().map(|cell| judge_cell(&cell.rows, true).unwrap()).collect();
        assert_eq!(verdicts.iter().map(|verdict| verdict.passes).collect::<Vec<_>>(), [true, true, false]);
        let class = judge_class(&cells, &verdicts, &holding);
        assert_eq!(class.cells, ["a", "b"]);
        assert!(class.passes && class.bound == WIDE_BOUND);
        assert!(class.median.unwrap() > BOUND);

        let verdicts: Vec<CellVerdict> = cells.iter().map(|cell| judge_cell(&cell.rows, false).unwrap()).collect();
        let class = judge_class(&cells, &verdicts, &failing);
        assert_eq!(class.cells, ["a"]);
        assert!(class.passes && class.bound == BOUND);

        let none = judge_class(&cells[2..], &verdicts[2..], &holding[2..]);
        assert!(none.cells.is_empty() && !none.passes);
    }

    #[test]
    fn kit_lists_read_and_garbled_lines_fail() {
        let folder = std::env::temp_dir().join(format!("alder_leak_list_medians_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let failing = folder.join("failing");
        let left_out = folder.join("left_out");
        std::fs::write(&failing, "sky130_fd_sc_hd__sdfxtp_1 71.6\n").unwrap();
        std::fs::write(&left_out, "sky130_fd_sc_hd__inv_1\t44.4\n\n").unwrap();
        let medians = list_medians(&[&failing, &left_out]).unwrap();
        assert_eq!(medians["sky130_fd_sc_hd__sdfxtp_1"], 71.6);
        assert_eq!(medians["sky130_fd_sc_hd__inv_1"], 44.4);

        std::fs::write(&left_out, "sky130_fd_sc_hd__inv_1\n").unwrap();
        assert!(list_medians(&[&left_out]).unwrap_err().to_string().contains("is not CELL MEDIAN"));
        std::fs::write(&left_out, "sky130_fd_sc_hd__inv_1 44.4x\n").unwrap();
        assert!(list_medians(&[&left_out]).unwrap_err().to_string().contains("is not a number"));
        std::fs::write(&left_out, "sky130_fd_sc_hd__sdfxtp_1 1.0\n").unwrap();
        assert!(list_medians(&[&failing, &left_out]).unwrap_err().to_string().contains("listed twice"));
        let absent = folder.join("absent");
        assert!(list_medians(&[&absent]).unwrap_err().to_string().contains("reading kit list"));
        let _ = std::fs::remove_dir_all(&folder);
    }
}
