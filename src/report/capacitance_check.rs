// ----------------------------------------------------------------------
// capacitance_check.rs  Written pin capacitance against small-signal AC
// ----------------------------------------------------------------------

// The charge on a terminal of a charge-conserving model such as BSIM4 is a state function of
// the terminal voltages, so the charge a pin takes between two DC states does not depend on
// the path between them. The ramp's integral of current and the integral of C(V) = dQ/dV over
// a DC sweep of the pin therefore give the same Q(end) - Q(start), provided the ramp's window
// lets every node settle and the sweep keeps the stored value. At 1 MHz, Im(I)/(2 pi f) is dQ/dV
// within (2 pi f tau)^2 for the cells' internal time constants tau, all under a nanosecond.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::batch;
use super::direct::{self, KitArgs, Ports, Probe, Setup};
use crate::characterise::capacitance::{integrate, Edge, Method};
use crate::characterise::record::{CellRecord, EdgeCapacitance};
use crate::liberty::typed;
use crate::spice::models::section_lines;
use crate::spice::template;

pub const TEMPLATE: &str = include_str!("../../decks/capacitance_ac.sp");

/// Bias points from 0 to the supply, 10 mV apart at 1.8 V.
pub const BIAS_POINTS: usize = 181;
/// Small-signal frequency, in Hz.
pub const FREQUENCY_HZ: f64 = 1e6;
/// Largest difference of the two charges, as a share of the written one.
pub const LIMIT: f64 = 0.05;

const CAPACITANCE_FILE: &str = "capacitance.txt";
const LEVEL_FILE: &str = "levels.txt";

#[derive(clap::Args)]
pub struct Args {
    /// Cell record written by characterise (build/records/SCENARIO/CELL.json)
    #[arg(long)]
    pub record: PathBuf,
    /// Input pin to check
    #[arg(long)]
    pub pin: String,
    /// Edge whose written capacitance is compared: rise or fall
    #[arg(long, default_value = "rise", value_parser = parse_edge)]
    pub edge: Edge,
    /// Folder of the ngspice -b runs
    #[arg(long)]
    pub run_dir: PathBuf,
    #[command(flatten)]
    pub kit: KitArgs,
}

fn parse_edge(text: &str) -> Result<Edge, String> {
    match text {
        "rise" => Ok(Edge::Rise),
        "fall" => Ok(Edge::Fall),
        _ => Err(format!("edge {text} is neither rise nor fall")),
    }
}

// ----------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------

/// Share by which the small-signal charge differs from the written one; beyond LIMIT fails.
pub fn compare(written_c: f64, small_signal_c: f64) -> Result<f64> {
    if !(written_c.is_finite() && written_c > 0.0) || !small_signal_c.is_finite() {
        bail!("charges {written_c:e} C written and {small_signal_c:e} C small-signal cannot be compared");
    }
    let difference = (small_signal_c - written_c) / written_c;
    if difference.abs() > LIMIT {
        bail!(
            "small-signal charge {small_signal_c:.6e} C differs from the written {written_c:.6e} C by {:+.2} %, beyond {} %",
            100.0 * difference,
            100.0 * LIMIT
        );
    }
    Ok(difference)
}

/// Bias of each copy, from 0 to the supply.
pub fn biases(vdd: f64) -> Vec<f64> {
    (0..BIAS_POINTS).map(|index| vdd * index as f64 / (BIAS_POINTS - 1) as f64).collect()
}

// ----------------------------------------------------------------------
// Record
// ----------------------------------------------------------------------

/// The pin's edge as written, and the state it starts from as a direct-run probe.
pub fn pin_state(record: &CellRecord, pin: &str, edge: Edge) -> Result<(EdgeCapacitance, Probe)> {
    let Some(measured) = record.capacitance.pin(pin) else {
        let pins: Vec<&str> = record.capacitance.pins.iter().map(|pin| pin.pin.as_str()).collect();
        bail!("record of {} has no capacitance for pin {pin} (pins: {})", record.cell, pins.join(" "));
    };
    let written = measured.edge(edge).clone();
    let index = record
        .states
        .iter()
        .position(|state| state.when == written.when)
        .with_context(|| format!("record of {} has no state {}", record.cell, written.when))?;
    let probe = Probe::from_record(record, index)?;
    if probe.sequence.last() != Some(&written.inputs) || record.states[index].stored != written.stored || probe.output_high != written.output_high {
        bail!("record of {}: state {} differs from the one {pin} {} was measured in", record.cell, written.when, edge.name());
    }
    if written.inputs.get(pin) != Some(&edge.starts_high()) {
        bail!("record of {}: {pin} is not {} in state {}", record.cell, if edge.starts_high() { "high" } else { "low" }, written.when);
    }
    Ok((written, probe))
}

// ----------------------------------------------------------------------
// Deck
// ----------------------------------------------------------------------

/// The cell in its state with the pin's source swept over `biases`, each bias an operating
/// point and an AC run, both started from the nodesets of the settled transient. The record's
/// delvto alters come first. Each run appends one header and one row to its file.
pub fn ac_deck(
    setup: &Setup,
    record: &CellRecord,
    probe: &Probe,
    pin: &str,
    ports: &Ports,
    settled: &BTreeMap<String, f64>,
) -> Result<String> {
    let vdd = probe.voltage;
    let last = probe.sequence.last().context("empty sequence")?;
    let (source, node) = (direct::source(1, pin), direct::node(1, pin));

    // state
    let mut state = String::new();
    for (supply, value) in [("VPWR", vdd), ("VPB", vdd), ("VGND", 0.0), ("VNB", 0.0)] {
        writeln!(state, "{} {} 0 {value}", direct::source(1, supply), direct::node(1, supply))?;
    }
    for input in &probe.inputs {
        let high = *last.get(input).with_context(|| format!("state sets no level for {input}"))?;
        let level = if high { vdd } else { 0.0 };
        let drive = if input == pin { format!("dc {level} ac 1") } else { format!("{level}") };
        writeln!(state, "{} {} 0 {drive}", direct::source(1, input), direct::node(1, input))?;
    }
    let nodes: Vec<String> = ports.ports.iter().map(|port| direct::node(1, port)).collect();
    writeln!(state, "x1 {} {}", nodes.join(" "), probe.cell)?;

    let mut nodesets = String::new();
    for free in direct::free_nodes(1, probe, ports) {
        let vector = format!("v({free})");
        let value = settled.get(&vector).with_context(|| format!("transient has no {vector}"))?;
        writeln!(nodesets, ".nodeset {vector}={value:e}")?;
    }

    let mut alters = String::new();
    for shift in &record.capacitance.shifts {
        if !shift.parameter.starts_with("@m.x1.") {
            bail!("alter {} names no transistor of instance x1", shift.parameter);
        }
        writeln!(alters, "{}", crate::wpe::shift::alter_command(&shift.parameter, shift.delvto_v))?;
    }

    // sweep
    let output = direct::node(1, &probe.output);
    let mut sweep = String::new();
    for bias in biases(vdd) {
        writeln!(sweep, "alter {source} dc = {bias:e}")?;
        writeln!(sweep, "op\nlet bias = v({node})\nlet level = v({output})\nwrdata {LEVEL_FILE} bias level")?;
        writeln!(sweep, "ac lin 1 {FREQUENCY_HZ:e} {FREQUENCY_HZ:e}")?;
        writeln!(sweep, "let capacitance = -imag({source}#branch)/(2*pi*real(frequency))\nwrdata {CAPACITANCE_FILE} capacitance")?;
        writeln!(sweep, "destroy all")?;
    }

    let values: BTreeMap<&str, String> = [
        ("title", format!("{} {pin}", probe.cell)),
        ("models", section_lines(&setup.models, &setup.section)?),
        ("netlist", setup.netlist.display().to_string()),
        ("temperature", format!("{}", probe.temperature)),
        ("state", state),
        ("nodesets", nodesets),
        ("alters", alters.trim_end().to_string()),
        ("sweep", sweep.trim_end().to_string()),
    ]
    .into_iter()
    .collect();
    template::fill(TEMPLATE, &values)
}

/// Rows of a file that `wrdata` appended to once a run, a header line before each row.
pub fn appended_rows(text: &str) -> Result<Vec<BTreeMap<String, f64>>> {
    let lines: Vec<&str> = text.lines().filter(|line| !line.trim().is_empty()).collect();
    if lines.len() % 2 != 0 {
        bail!("{} lines, not a header and a row for each run", lines.len());
    }
    lines
        .chunks(2)
        .enumerate()
        .map(|(index, pair)| batch::parse_last_row(&pair.join("\n")).with_context(|| format!("run {}", index + 1)))
        .collect()
}

fn read_rows(path: &Path) -> Result<Vec<BTreeMap<String, f64>>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading ngspice output {}", path.display()))?;
    appended_rows(&text).with_context(|| format!("in ngspice output {}", path.display()))
}

// ----------------------------------------------------------------------
// Run
// ----------------------------------------------------------------------

/// Figures of one check.
#[derive(Debug, Clone, PartialEq)]
pub struct Checked {
    pub written_c: f64,
    pub small_signal_c: f64,
    pub difference: f64,
}

/// Small-signal capacitance at each bias, with the bias and the output checked at each: the
/// output held on its rail throughout, or switching from the first bias of the edge to its last.
pub fn read_capacitances(
    capacitance_rows: &[BTreeMap<String, f64>],
    level_rows: &[BTreeMap<String, f64>],
    written: &EdgeCapacitance,
    edge: Edge,
    vdd: f64,
) -> Result<Vec<f64>> {
    let biases = biases(vdd);
    for (name, rows) in [("capacitance", capacitance_rows), ("operating point", level_rows)] {
        if rows.len() != biases.len() {
            bail!("{name} output holds {} runs for {} bias points", rows.len(), biases.len());
        }
    }
    let mut capacitances = Vec::new();
    for (index, bias) in biases.iter().enumerate() {
        let read = |row: &BTreeMap<String, f64>, name: &str| {
            row.get(name).copied().with_context(|| format!("run {} lacks {name}", index + 1))
        };
        capacitances.push(read(&capacitance_rows[index], "capacitance")?);
        let applied = read(&level_rows[index], "bias")?;
        if (applied - bias).abs() > 1e-6 * vdd {
            bail!("run {} holds the pin at {applied} V, not {bias} V", index + 1);
        }
        let output = read(&level_rows[index], "level")?;

        // the edge starts at the first bias when it rises, at the last when it falls
        let first = index == 0;
        let last = index == biases.len() - 1;
        let (at_start, at_end) = if edge.starts_high() { (last, first) } else { (first, last) };
        let expected = match written.method {
            Method::OutputHeld => Some(written.output_high),
            Method::OutputSwitching if at_start => Some(written.output_high),
            Method::OutputSwitching if at_end => Some(!written.output_high),
            Method::OutputSwitching => None,
        };
        if let Some(high) = expected {
            if !direct::on_rail(output, vdd, high) {
                bail!(
                    "output reads {output:.4} V with the pin at {bias:.4} V, expected {} ({})",
                    if high { "high" } else { "low" },
                    written.method.name()
                );
            }
        }
    }
    Ok(capacitances)
}

/// The netlist the record's capacitance was measured on, as an absolute path for the run folder.
pub fn measured_netlist(record: &CellRecord) -> Result<PathBuf> {
    let path = Path::new(&record.capacitance.netlist);
    std::fs::canonicalize(path).with_context(|| {
        format!("netlist {} that the capacitance of {} was measured on is missing (make {})", path.display(), record.cell, path.display())
    })
}

/// Runs on the netlist that the record's capacitance was measured on, whatever `setup` names.
pub fn check(folder: &Path, setup: &Setup, record: &CellRecord, pin: &str, edge: Edge) -> Result<Checked> {
    let setup = &Setup { netlist: measured_netlist(record)?, ..setup.clone() };
    let (written, probe) = pin_state(record, pin, edge)?;
    let unit_f = typed::unit_scale(&record.capacitive_load_unit, "f")
        .with_context(|| format!("record of {} capacitive_load_unit", record.cell))?;
    let ports = direct::read_ports(&setup.netlist, &record.cell)?;
    let cell_ports: BTreeMap<String, Ports> = [(record.cell.clone(), ports.clone())].into_iter().collect();

    // State-setting transient at nominal; its nodes are only starting guesses for the sweep
    let deck = direct::transient_deck(setup, &format!("{} {pin}", record.cell), std::slice::from_ref(&probe), &cell_ports, &direct::Alterations::none())?;
    let transient = direct::transient_file(1);
    batch::run(folder, "transient", &deck, std::slice::from_ref(&transient))?;
    let settled = batch::read_last_row(&folder.join(&transient))?;

    // AC sweep
    let deck = ac_deck(setup, record, &probe, pin, &ports, &settled)?;
    batch::run(folder, "capacitance", &deck, &[CAPACITANCE_FILE.to_string(), LEVEL_FILE.to_string()])?;
    let capacitance_rows = read_rows(&folder.join(CAPACITANCE_FILE))?;
    let level_rows = read_rows(&folder.join(LEVEL_FILE))?;
    let capacitances_f = read_capacitances(&capacitance_rows, &level_rows, &written, edge, probe.voltage)?;

    let small_signal_c = integrate(&biases(probe.voltage), &capacitances_f, 0.0, probe.voltage);
    let written_c = written.value * unit_f * probe.voltage;
    let difference = compare(written_c, small_signal_c)?;
    Ok(Checked { written_c, small_signal_c, difference })
}

pub fn run(args: Args) -> Result<()> {
    let record = CellRecord::read(&args.record)?;
    if args.kit.netlist.is_some() {
        bail!("capacitance-check runs on the netlist named in the record ({}), so --netlist is not taken", record.capacitance.netlist);
    }
    let setup = args.kit.setup()?;
    let (written, _) = pin_state(&record, &args.pin, args.edge)?;
    let outcome = check(&args.run_dir, &setup, &record, &args.pin, args.edge);
    let checked = outcome.with_context(|| format!("{} {} {} ({})", record.cell, args.pin, args.edge.name(), record.scenario))?;
    println!(
        "{} {} {} from {} ({}, {}) on {}: written {} x {} over {} V is {:.6e} C, small-signal {:.6e} C from {BIAS_POINTS} bias points at {FREQUENCY_HZ:e} Hz, {:+.2} % (limit {} %)",
        record.cell,
        args.pin,
        args.edge.name(),
        written.when,
        written.method.name(),
        record.scenario,
        record.capacitance.netlist,
        written.value,
        record.capacitive_load_unit,
        record.corner.voltage,
        checked.written_c,
        checked.small_signal_c,
        100.0 * checked.difference,
        100.0 * LIMIT
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn limit_at_five_percent_both_sides() {
        let written = 2.4e-15;
        assert!(compare(written, written * 1.0499).is_ok());
        assert!(compare(written, written * 1.0501).is_err());
        assert!(compare(written, written * 0.9501).is_ok());
        assert!(compare(written, written * 0.9499).is_err());
        // pairs in the other order: the limit is a share of the written charge
        assert!(compare(written * 1.0526, written).is_ok());
        assert!(compare(written * 1.0527, written).is_err());
        assert!(compare(written * 0.9525, written).is_ok());
        assert!(compare(written * 0.9523, written).is_err());
    }

    #[test]
    fn undecided_comparisons_fail() {
        assert!(compare(0.0, 1e-15).is_err());
        assert!(compare(-1e-15, -1e-15).is_err());
        assert!(compare(f64::NAN, 1e-15).is_err());
        assert!(compare(1e-15, f64::INFINITY).is_err());
    }

    #[test]
    fn biases_span_the_supply() {
        let biases = biases(1.8);
        assert_eq!(biases.len(), BIAS_POINTS);
        assert_eq!((biases[0], biases[BIAS_POINTS - 1]), (0.0, 1.8));
        assert!((biases[1] - 0.01).abs() < 1e-12);
    }

    #[test]
    fn appended_rows_pair_headers_and_rows() {
        let text = " yes c\n 1 1.9e-15\n yes c\n 1 2.1e-15\n";
        let rows = appended_rows(text).unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[1]["c"], 2.1e-15);
        assert!(appended_rows(" yes c\n 1 1.9e-15\n yes c\n").unwrap_err().to_string().contains("3 lines"));
        assert!(appended_rows(" yes c\n 1 x\n").is_err());
    }
}
