// ----------------------------------------------------------------------
// wpe_hand_check.rs  inv_1 channel currents against the expected shift
// ----------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::direct::{self, Alter, Alterations, KitArgs, Probe, Setup};
use super::direct_wpe::{self, delvto_name, raising_sign};
use super::text;
use crate::characterise::record::{CellRecord, StateRecord};
use crate::spice::netlist;
use crate::wpe::scenario::{Polarity, Scenario};

/// Largest error of the measured ratio against the expected one.
pub const BOUND: f64 = 0.05;

/// Step of the second run, raising |Vth|.
pub const STEP_V: f64 = 0.01;

/// Cell the check is made on.
pub const CELL: &str = "sky130_fd_sc_hd__inv_1";

#[derive(clap::Args, Debug, Clone)]
pub struct Args {
    /// Nominal record of inv_1 (build/records/nominal/CELL.json)
    #[arg(long)]
    pub nominal: PathBuf,
    /// Record of inv_1 made under the scenario (build/records/SCENARIO/CELL.json)
    #[arg(long)]
    pub record: PathBuf,
    /// Scenario file the record was made with
    #[arg(long)]
    pub scenario: PathBuf,
    /// Run folder of the two-step ngspice runs
    #[arg(long, default_value = "build/wpe_hand_check")]
    pub run_dir: PathBuf,
    #[command(flatten)]
    pub kit: KitArgs,
}

// ----------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------

/// One polarity's measured ratio against r^(dVth / 10 mV).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Line {
    pub polarity: Polarity,
    pub measured: f64,
    pub expected: f64,
    pub step_ratio: f64,
    pub dvth_v: f64,
}

impl Line {
    pub fn new(polarity: Polarity, measured: f64, step_ratio: f64, dvth_v: f64) -> Line {
        Line { polarity, measured, expected: step_ratio.powf(dvth_v / STEP_V), step_ratio, dvth_v }
    }

    /// Signed error of the measured ratio relative to the expected one.
    pub fn error(&self) -> f64 {
        self.measured / self.expected - 1.0
    }

    pub fn passes(&self) -> bool {
        let error = self.error();
        error.is_finite() && error.abs() <= BOUND
    }

    pub fn text(&self) -> String {
        format!(
            "{} channel ratio {} against {} expected (r {}, dVth {:.2} mV): error {:+.2} %",
            self.polarity.name(),
            significant(self.measured),
            significant(self.expected),
            significant(self.step_ratio),
            self.dvth_v * 1e3,
            self.error() * 100.0
        )
    }
}

/// Four significant digits.
pub fn significant(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    let decimals = (3 - value.abs().log10().floor() as i32).max(0) as usize;
    let text = format!("{value:.decimals$}");
    // Rounding can carry into a fifth digit (0.99996 prints as 1.0000)
    let carried = text.trim_start_matches('-').trim_start_matches("0.").trim_start_matches('0').replace('.', "").len() > 4;
    if carried && decimals > 0 {
        let decimals = decimals - 1;
        return format!("{value:.decimals$}");
    }
    text
}

/// The verdict line, naming each polarity past the bound.
pub fn verdict(lines: &[Line]) -> String {
    let failing: Vec<String> = lines
        .iter()
        .filter(|line| !line.passes())
        .map(|line| format!("{} {:+.2} %", line.polarity.name(), line.error() * 100.0))
        .collect();
    if lines.is_empty() {
        "WPE hand check fails: no polarity was compared".to_string()
    } else if failing.is_empty() {
        format!("WPE hand check passes: {} polarities within {} %", lines.len(), BOUND * 100.0)
    } else {
        format!("WPE hand check fails: {} past {} %", failing.join(", "), BOUND * 100.0)
    }
}

// ----------------------------------------------------------------------
// Records
// ----------------------------------------------------------------------

/// The input pin of a one-input cell.
fn input(record: &CellRecord) -> Result<&str> {
    match record.inputs.as_slice() {
        [pin] => Ok(pin),
        pins => bail!("record of {} has inputs {:?}, the hand check needs exactly one", record.cell, pins),
    }
}

/// Index of the state with the input high (pMOS off) or low (nMOS off).
pub fn state_index(record: &CellRecord, polarity: Polarity) -> Result<usize> {
    let pin = input(record)?;
    let high = polarity == Polarity::Pmos;
    let found: Vec<usize> = record
        .states
        .iter()
        .enumerate()
        .filter(|(_, state)| state.inputs.get(pin) == Some(&high))
        .map(|(index, _)| index)
        .collect();
    match found.as_slice() {
        [one] => Ok(*one),
        [] => bail!("record of {} ({}) has no state with {pin} {}", record.cell, record.scenario, level(high)),
        _ => bail!("record of {} ({}) has {} states with {pin} {}", record.cell, record.scenario, found.len(), level(high)),
    }
}

fn level(high: bool) -> &'static str {
    if high {
        "high"
    } else {
        "low"
    }
}

/// Channel current of the off device from currents signed as ngspice reports them:
/// I(VPWR) = -i(vvpwr) for pMOS, I(VGND) = i(vvgnd) for nMOS.
pub fn channel(currents: &BTreeMap<String, f64>, when: &str, polarity: Polarity) -> Result<f64> {
    let (supply, sense) = match polarity {
        Polarity::Pmos => ("VPWR", -1.0),
        Polarity::Nmos => ("VGND", 1.0),
    };
    let current = currents.get(supply).with_context(|| format!("state {when} has no {supply} current"))?;
    let value = sense * current;
    if !(value.is_finite() && value > 0.0) {
        bail!("state {when}: {} channel current I({supply}) is {value:e} A, not a positive current", polarity.name());
    }
    Ok(value)
}

fn recorded_channel(record: &CellRecord, polarity: Polarity) -> Result<f64> {
    let state: &StateRecord = &record.states[state_index(record, polarity)?];
    channel(&state.currents, &state.when, polarity)
        .with_context(|| format!("record of {} ({})", record.cell, record.scenario))
}

/// Both records of the one cell, the nominal one at nominal and the other made with `scenario`.
pub fn check_records(nominal: &CellRecord, shifted: &CellRecord, scenario: &Scenario) -> Result<()> {
    if nominal.cell != CELL || shifted.cell != CELL {
        bail!("the hand check is made on {CELL}, the records are of {} and {}", nominal.cell, shifted.cell);
    }
    direct_wpe::check_nominal(nominal)?;
    direct_wpe::check_record(shifted, scenario)?;
    if nominal.corner != shifted.corner {
        bail!("records of {} are at corners {:?} and {:?}", CELL, nominal.corner, shifted.corner);
    }
    Ok(())
}

/// dVth of the one transistor of `polarity`, from the scenario's numbers.
pub fn dvth(scenario: &Scenario, transistors: &[netlist::Transistor], polarity: Polarity) -> Result<(netlist::Transistor, f64)> {
    let assigned = scenario.assign(CELL, transistors)?;
    let mut found = assigned.iter().zip(transistors).filter(|(item, _)| item.polarity == polarity);
    let Some((item, transistor)) = found.next() else { bail!("{CELL} has no {} transistor", polarity.name()) };
    if found.next().is_some() {
        bail!("{CELL} has more than one {} transistor", polarity.name());
    }
    let parameters = item.parameters;
    let placement = item.placement;
    let value = parameters.kvth0we * (placement.sca + parameters.web * placement.scb + parameters.wec * placement.scc);
    Ok((transistor.clone(), value))
}

// ----------------------------------------------------------------------
// Step runs
// ----------------------------------------------------------------------

/// Channel current ratio r of each polarity with only that device's delvto raised by
/// STEP_V, against the same state with none moved. One transient and one operating
/// point, four instances: pMOS off as is and stepped, nMOS off as is and stepped.
pub fn step_ratios(
    folder: &Path,
    setup: &Setup,
    nominal: &CellRecord,
    devices: &[(Polarity, netlist::Transistor)],
) -> Result<Vec<f64>> {
    let mut probes = Vec::new();
    let mut instances = Vec::new();
    for (polarity, transistor) in devices {
        let probe = Probe::from_record(nominal, state_index(nominal, *polarity)?)?;
        let stepped_instance = probes.len() + 2;
        probes.push(probe.clone());
        instances.push(Vec::new());
        probes.push(probe);
        instances.push(vec![Alter {
            parameter: delvto_name(stepped_instance, &transistor.name, &transistor.device),
            sign: raising_sign(*polarity),
            expression: format!("{STEP_V:e}"),
        }]);
    }
    let alterations = Alterations { parameters: Vec::new(), instances };
    let measured = direct::measure_with(folder, setup, &format!("{CELL} 10 mV steps"), &probes, &alterations)?;

    let mut ratios = Vec::new();
    for (index, (polarity, _)) in devices.iter().enumerate() {
        let when = &probes[2 * index].when;
        let as_is = channel(&measured[2 * index].currents, when, *polarity).context("run with no step")?;
        let stepped = channel(&measured[2 * index + 1].currents, when, *polarity).context("run with a 10 mV step")?;
        let ratio = stepped / as_is;
        if !(ratio > 0.0 && ratio < 1.0) {
            bail!("{} step of {} mV moved the channel current by a ratio of {ratio}, not below 1", polarity.name(), STEP_V * 1e3);
        }
        ratios.push(ratio);
    }
    Ok(ratios)
}

/// The lines of both polarities, checked for every input before any run.
pub fn check(nominal: &CellRecord, shifted: &CellRecord, scenario: &Scenario, folder: &Path, setup: &Setup) -> Result<Vec<Line>> {
    check_records(nominal, shifted, scenario)?;
    let transistors = netlist::read_subcircuit(&setup.netlist, CELL)?.transistors()?;

    let mut devices = Vec::new();
    let mut figures = Vec::new();
    for polarity in [Polarity::Pmos, Polarity::Nmos] {
        let nominal_current = recorded_channel(nominal, polarity)?;
        let shifted_current = recorded_channel(shifted, polarity)?;
        let (transistor, dvth_v) = dvth(scenario, &transistors, polarity)?;
        devices.push((polarity, transistor));
        figures.push((shifted_current / nominal_current, dvth_v));
    }

    let ratios = step_ratios(folder, setup, nominal, &devices)?;
    Ok(devices
        .iter()
        .zip(figures)
        .zip(ratios)
        .map(|(((polarity, _), (measured, dvth_v)), ratio)| Line::new(*polarity, measured, ratio, dvth_v))
        .collect())
}

pub fn run(args: Args) -> Result<()> {
    let setup = args.kit.setup()?;
    let scenario = Scenario::read(&args.scenario)?;
    let nominal = CellRecord::read(&args.nominal)?;
    let shifted = CellRecord::read(&args.record)?;

    println!("Scenario {}, file {}, SHA-256 {}", scenario.name, text::shown(&scenario.path), scenario.sha256);
    let lines = check(&nominal, &shifted, &scenario, &args.run_dir, &setup)?;
    for line in &lines {
        println!("{}", line.text());
    }
    let verdict = verdict(&lines);
    println!("{verdict}");
    if !lines.iter().all(Line::passes) || lines.is_empty() {
        bail!("{verdict}");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn expected_ratio_by_hand() {
        // 0.7531^4.5 = exp(4.5 ln 0.7531) = exp(-1.275994) = 0.279150
        let line = Line::new(Polarity::Pmos, 0.2780, 0.7531, 0.045);
        assert!((line.expected - 0.279150).abs() < 1e-6, "{}", line.expected);
        assert!((line.error() - (0.2780 / 0.279150 - 1.0)).abs() < 1e-5);
        assert!(line.passes());
        assert_eq!(
            line.text(),
            "pMOS channel ratio 0.2780 against 0.2791 expected (r 0.7531, dVth 45.00 mV): error -0.41 %"
        );
    }

    #[test]
    fn bound_on_both_sides() {
        let expected = 0.7531f64.powf(4.5);
        for (factor, passes) in [(1.0499, true), (1.0501, false), (0.9501, true), (0.9499, false)] {
            let line = Line::new(Polarity::Nmos, expected * factor, 0.7531, 0.045);
            assert_eq!(line.passes(), passes, "{factor}: {}", line.text());
        }
        assert!(!Line::new(Polarity::Nmos, f64::NAN, 0.7531, 0.045).passes());
        assert!(!Line::new(Polarity::Nmos, 0.3, 0.0, 0.045).passes());
    }

    #[test]
    fn exchanged_shift_fails() {
        // pMOS shifted by the nMOS's 15 mV where 45 mV was expected
        let line = Line::new(Polarity::Pmos, 0.753f64.powf(1.5), 0.753, 0.045);
        assert!((line.measured - 0.6534).abs() < 1e-4);
        assert!(!line.passes(), "{}", line.text());
        let nmos = Line::new(Polarity::Nmos, 0.753f64.powf(4.5), 0.753, 0.015);
        assert!(!nmos.passes(), "{}", nmos.text());
        let text = verdict(&[line, nmos]);
        assert!(text.starts_with("WPE hand check fails: pMOS +134.") && text.contains(", nMOS -"), "{text}");
        assert_eq!(verdict(&[]), "WPE hand check fails: no polarity was compared");
    }

    #[test]
    fn four_significant_digits() {
        assert_eq!(significant(0.27916), "0.2792");
        assert_eq!(significant(0.7531), "0.7531");
        assert_eq!(significant(1.2345678), "1.235");
        assert_eq!(significant(0.99996), "1.000");
        assert_eq!(significant(12.5), "12.50");
        assert_eq!(significant(0.0012346), "0.001235");
    }
}
