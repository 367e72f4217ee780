// ----------------------------------------------------------------------
// direct.rs   Direct ngspice -b runs of recorded cell states
// ----------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::batch;
use crate::characterise::record::{CellRecord, StateRecord};
use crate::spice::models::section_lines;
use crate::spice::template;

pub const TEMPLATE: &str = include_str!("../../decks/direct_leakage.sp");

pub const SUPPLIES: [&str; 4] = ["VPWR", "VPB", "VGND", "VNB"];

/// Time held after the last vector, in steps of the sequence.
const HOLD_STEPS: f64 = 2.0;

/// Output within this share of the supply from its rail.
pub const RAIL_SHARE: f64 = 0.10;

// ----------------------------------------------------------------------
// Setup and probes
// ----------------------------------------------------------------------

/// Files a run reads in place.
#[derive(Debug, Clone)]
pub struct Setup {
    pub models: PathBuf,
    pub section: String,
    pub netlist: PathBuf,
}

/// The kit files of a direct run on the command line.
#[derive(clap::Args, Debug, Clone, PartialEq)]
pub struct KitArgs {
    /// Cell netlist, read in place [default: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
    #[arg(long)]
    pub netlist: Option<PathBuf>,
    /// Model library [default: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice]
    #[arg(long)]
    pub models: Option<PathBuf>,
    /// Section of the model library
    #[arg(long, default_value = "tt")]
    pub section: String,
}

impl KitArgs {
    /// The files found, each one checked to exist.
    pub fn setup(&self) -> Result<Setup> {
        Ok(Setup {
            models: super::text::kit_file(&self.models, super::direct_runs::MODELS).context("model library")?,
            section: self.section.clone(),
            netlist: super::text::kit_file(&self.netlist, super::direct_runs::NETLIST).context("cell netlist")?,
        })
    }

    /// The arguments as a command line names them.
    pub fn words(&self) -> Vec<String> {
        let mut words = Vec::new();
        if let Some(netlist) = &self.netlist {
            words.extend(["--netlist".to_string(), super::text::shown(netlist)]);
        }
        if let Some(models) = &self.models {
            words.extend(["--models".to_string(), super::text::shown(models)]);
        }
        words.extend(["--section".to_string(), self.section.clone()]);
        words
    }
}

/// One state of one cell, as the direct run sets it.
#[derive(Debug, Clone, PartialEq)]
pub struct Probe {
    pub cell: String,
    pub when: String,
    pub inputs: Vec<String>,
    pub output: String,
    /// Level the output must sit at, which differs from the stored value where the output
    /// is gated (GCLK = CLK&M0)
    pub output_high: bool,
    pub sequence: Vec<BTreeMap<String, bool>>,
    pub voltage: f64,
    pub temperature: f64,
    pub step_time_s: f64,
    pub edge_time_s: f64,
}

impl Probe {
    /// State `index` of `record`, with the record's own consistency checked.
    pub fn from_record(record: &CellRecord, index: usize) -> Result<Probe> {
        let state: &StateRecord = record
            .states
            .get(index)
            .with_context(|| format!("{} has no state {index}", record.cell))?;
        let context = || format!("record of {} state {}", record.cell, state.when);

        if !(record.step_time_s > 0.0 && record.edge_time_s > 0.0 && record.edge_time_s < record.step_time_s) {
            bail!(
                "record of {}: step_time_s {} and edge_time_s {} must be positive, the edge shorter than the step",
                record.cell,
                record.step_time_s,
                record.edge_time_s
            );
        }
        if record.corner.voltage.is_nan() || record.corner.voltage <= 0.0 {
            bail!("record of {}: corner voltage {} is not positive", record.cell, record.corner.voltage);
        }
        if state.sequence.is_empty() {
            bail!("{}: empty sequence", context());
        }
        for (step, vector) in state.sequence.iter().enumerate() {
            let pins: BTreeSet<&String> = vector.keys().collect();
            let expected: BTreeSet<&String> = record.inputs.iter().collect();
            if pins != expected {
                bail!("{}: vector {step} sets pins {:?}, the record's inputs are {:?}", context(), pins, expected);
            }
        }
        if state.sequence.last() != Some(&state.inputs) {
            bail!("{}: the last vector of the sequence differs from the state's inputs", context());
        }

        Ok(Probe {
            cell: record.cell.clone(),
            when: state.when.clone(),
            inputs: record.inputs.clone(),
            output: record.output.clone(),
            output_high: output_level(record, state)?,
            sequence: state.sequence.clone(),
            voltage: record.corner.voltage,
            temperature: record.corner.temperature,
            step_time_s: record.step_time_s,
            edge_time_s: record.edge_time_s,
        })
    }

    fn final_vector(&self) -> &BTreeMap<String, bool> {
        self.sequence.last().expect("checked in from_record")
    }

    fn end_time(&self) -> f64 {
        (self.sequence.len() as f64 - 1.0 + HOLD_STEPS) * self.step_time_s
    }

    /// Piecewise-linear source of one input over the sequence.
    fn waveform(&self, pin: &str) -> String {
        let level = |high: bool| if high { self.voltage } else { 0.0 };
        let mut previous = self.sequence[0][pin];
        let mut points = vec![(0.0, level(previous))];
        for (step, vector) in self.sequence.iter().enumerate().skip(1) {
            let now = vector[pin];
            if now != previous {
                let start = step as f64 * self.step_time_s;
                points.push((start, level(previous)));
                points.push((start + self.edge_time_s, level(now)));
                previous = now;
            }
        }
        if points.len() == 1 {
            return format!("{}", points[0].1);
        }
        let text: Vec<String> = points.iter().map(|(time, value)| format!("{} {value}", number(*time))).collect();
        format!("pwl({})", text.join(" "))
    }
}

/// Nine significant digits, so that sums of steps print without rounding noise.
fn number(value: f64) -> String {
    let text = format!("{value:.8e}");
    let (mantissa, exponent) = text.split_once('e').expect("exponent format");
    let mantissa = mantissa.trim_end_matches('0').trim_end_matches('.');
    if exponent == "0" {
        mantissa.to_string()
    } else {
        format!("{mantissa}e{exponent}")
    }
}

/// Level of the output in a recorded state: the last term of its when string, or the stored
/// value of a cell without storage, whose when string names inputs only.
pub fn output_level(record: &CellRecord, state: &StateRecord) -> Result<bool> {
    if record.combinational {
        return Ok(state.stored);
    }
    let last = state.when.rsplit('&').next().unwrap_or("").trim();
    match last.strip_prefix('!') {
        Some(name) if name == record.output => Ok(false),
        None if last == record.output => Ok(true),
        _ => bail!("record of {} state {}: the when string does not end with the output {}", record.cell, state.when, record.output),
    }
}

/// Output voltage within RAIL_SHARE of the rail it should sit on.
pub fn on_rail(output_v: f64, voltage: f64, high: bool) -> bool {
    let rail = if high { voltage } else { 0.0 };
    (output_v - rail).abs() <= RAIL_SHARE * voltage
}

// ----------------------------------------------------------------------
// Kit netlist
// ----------------------------------------------------------------------

/// Port order and internal nodes of one subcircuit, read without copying it.
#[derive(Debug, Clone, PartialEq)]
pub struct Ports {
    pub ports: Vec<String>,
    pub internal: Vec<String>,
}

pub fn read_ports(netlist: &Path, cell: &str) -> Result<Ports> {
    let text = std::fs::read_to_string(netlist).with_context(|| format!("reading netlist {}", netlist.display()))?;
    find_ports(&text, cell).with_context(|| format!("in netlist {}", netlist.display()))
}

pub fn find_ports(text: &str, cell: &str) -> Result<Ports> {
    // Join continuation lines
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.trim();
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.push(' ');
                last.push_str(rest.trim());
                continue;
            }
        }
        lines.push(line.to_string());
    }

    let wanted = cell.to_ascii_lowercase();
    let start = lines.iter().position(|line| {
        let mut words = line.split_whitespace().map(str::to_ascii_lowercase);
        words.next().as_deref() == Some(".subckt") && words.next().as_deref() == Some(wanted.as_str())
    });
    let Some(start) = start else { bail!("no subcircuit {cell}") };
    let ports: Vec<String> =
        lines[start].split_whitespace().skip(2).take_while(|word| !word.contains('=')).map(str::to_string).collect();
    let port_set: BTreeSet<String> = ports.iter().map(|port| port.to_ascii_lowercase()).collect();

    let mut internal: Vec<String> = Vec::new();
    let mut closed = false;
    for line in &lines[start + 1..] {
        let lower = line.to_ascii_lowercase();
        if lower.starts_with(".ends") {
            closed = true;
            break;
        }
        if line.is_empty() || line.starts_with('*') || line.starts_with('.') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().take_while(|word| !word.contains('=')).collect();
        let nodes: &[&str] = match lower.chars().next() {
            Some('x') if words.len() >= 3 => &words[1..words.len() - 1],
            Some('m') if words.len() >= 6 => &words[1..5],
            Some('r' | 'c' | 'd') if words.len() >= 3 => &words[1..3],
            _ => bail!("element line of {cell} not understood: {line}"),
        };
        for node in nodes {
            let node = node.to_ascii_lowercase();
            if node != "0" && !port_set.contains(&node) && !internal.contains(&node) {
                internal.push(node);
            }
        }
    }
    if !closed {
        bail!("subcircuit {cell} has no .ends");
    }
    Ok(Ports { ports, internal })
}

// ----------------------------------------------------------------------
// Decks
// ----------------------------------------------------------------------

/// One instance parameter moved from its read nominal before the analysis.
#[derive(Debug, Clone, PartialEq)]
pub struct Alter {
    /// Full ngspice name, e.g. `@m.x1.x0.msky130_fd_pr__nfet_01v8[delvto]`
    pub parameter: String,
    /// '+' or '-'
    pub sign: char,
    /// Evaluated by ngspice from the deck's parameters
    pub expression: String,
}

/// Parameters a deck declares as vectors, and the alters of each instance in probe order.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Alterations {
    pub parameters: Vec<Vec<(String, f64)>>,
    pub instances: Vec<Vec<Alter>>,
}

impl Alterations {
    pub fn none() -> Alterations {
        Alterations::default()
    }

    /// `.param` and `.csparam` lines, one pair a group.
    fn parameter_lines(&self) -> Result<String> {
        if self.parameters.is_empty() {
            return Ok(String::new());
        }
        let mut text = String::from("\n* Scenario numbers, also vectors of the control block\n");
        for group in &self.parameters {
            for (name, value) in group {
                if !value.is_finite() {
                    bail!("parameter {name} is {value}");
                }
            }
            let values: Vec<String> = group.iter().map(|(name, value)| format!("{name}={value:e}")).collect();
            let vectors: Vec<String> = group.iter().map(|(name, _)| format!("{name}={name}")).collect();
            writeln!(text, ".param {}", values.join(" "))?;
            writeln!(text, ".csparam {}", vectors.join(" "))?;
        }
        Ok(text)
    }

    /// `let` and `alter` pairs of every instance. The vector is read and used with no
    /// analysis between, because a `let` vector goes out of scope after the next analysis.
    fn alter_lines(&self, probes: usize) -> Result<String> {
        if self.instances.is_empty() {
            return Ok(String::new());
        }
        if self.instances.len() != probes {
            bail!("alters given for {} instances of a deck of {probes}", self.instances.len());
        }
        let mut text = String::new();
        for alter in self.instances.iter().flatten() {
            if alter.sign != '+' && alter.sign != '-' {
                bail!("alter of {} has sign {:?}", alter.parameter, alter.sign);
            }
            writeln!(text, "let nominal = {}", alter.parameter)?;
            writeln!(text, "alter {} = nominal {} {}", alter.parameter, alter.sign, alter.expression)?;
        }
        Ok(text)
    }
}

pub fn node(instance: usize, pin: &str) -> String {
    format!("s{instance}_{}", pin.to_ascii_lowercase())
}

pub fn source(instance: usize, pin: &str) -> String {
    format!("v{instance}_{}", pin.to_ascii_lowercase())
}

/// Nodes of instance `instance` that no source drives: internal ones and outputs.
pub fn free_nodes(instance: usize, probe: &Probe, ports: &Ports) -> Vec<String> {
    let driven: BTreeSet<String> =
        SUPPLIES.iter().map(|pin| pin.to_string()).chain(probe.inputs.iter().cloned()).collect();
    let mut nodes: Vec<String> =
        ports.ports.iter().filter(|port| !driven.contains(*port)).map(|port| node(instance, port)).collect();
    nodes.extend(ports.internal.iter().map(|name| format!("x{instance}.{name}")));
    nodes
}

/// Sources and instance of one state; `settled` holds inputs at their final vector.
fn state_lines(instance: usize, probe: &Probe, ports: &Ports, settled: bool) -> Result<String> {
    for pin in SUPPLIES.iter().map(|pin| pin.to_string()).chain(probe.inputs.iter().cloned()).chain([probe.output.clone()]) {
        if !ports.ports.contains(&pin) {
            bail!("pin {pin} of {} is not a port of its subcircuit ({})", probe.cell, ports.ports.join(" "));
        }
    }

    let mut text = format!("* {instance}: {} {}\n", probe.cell, probe.when);
    for (pin, value) in [("VPWR", probe.voltage), ("VPB", probe.voltage), ("VGND", 0.0), ("VNB", 0.0)] {
        writeln!(text, "{} {} 0 {value}", source(instance, pin), node(instance, pin))?;
    }
    for pin in &probe.inputs {
        let drive = if settled {
            let high = probe.final_vector()[pin];
            format!("{}", if high { probe.voltage } else { 0.0 })
        } else {
            probe.waveform(pin)
        };
        writeln!(text, "{} {} 0 {drive}", source(instance, pin), node(instance, pin))?;
    }
    let nodes: Vec<String> = ports.ports.iter().map(|port| node(instance, port)).collect();
    writeln!(text, "x{instance} {} {}", nodes.join(" "), probe.cell)?;
    Ok(text)
}

struct Filling {
    title: String,
    temperature: f64,
    states: String,
    nodesets: String,
    analysis: String,
    outputs: String,
}

fn fill(setup: &Setup, filling: Filling, alterations: &Alterations, probes: usize) -> Result<String> {
    let Filling { title, temperature, states, nodesets, analysis, outputs } = filling;
    let values: BTreeMap<&str, String> = [
        ("title", title),
        ("models", section_lines(&setup.models, &setup.section)?),
        ("netlist", setup.netlist.display().to_string()),
        ("temperature", format!("{temperature}")),
        ("parameters", alterations.parameter_lines()?),
        ("alters", alterations.alter_lines(probes)?),
        ("states", states),
        ("nodesets", nodesets),
        ("analysis", analysis),
        ("outputs", outputs),
    ]
    .into_iter()
    .collect();
    template::fill(TEMPLATE, &values)
}

fn common_temperature(probes: &[Probe]) -> Result<f64> {
    let Some(first) = probes.first() else { bail!("no states to run") };
    if let Some(other) = probes.iter().find(|probe| probe.temperature != first.temperature) {
        bail!(
            "states at {} C ({}) and {} C ({}) cannot share one deck",
            first.temperature,
            first.cell,
            other.temperature,
            other.cell
        );
    }
    Ok(first.temperature)
}

/// The state-setting transient, keeping only its last half step.
pub fn transient_deck(
    setup: &Setup,
    name: &str,
    probes: &[Probe],
    ports: &BTreeMap<String, Ports>,
    alterations: &Alterations,
) -> Result<String> {
    let temperature = common_temperature(probes)?;
    let mut states = String::new();
    let mut outputs = String::new();
    for (index, probe) in probes.iter().enumerate() {
        let instance = index + 1;
        let cell_ports = &ports[&probe.cell];
        states += &state_lines(instance, probe, cell_ports, false)?;
        let vectors: Vec<String> =
            free_nodes(instance, probe, cell_ports).iter().map(|node| format!("v({node})")).collect();
        writeln!(outputs, "wrdata {} {}", transient_file(instance), vectors.join(" "))?;
    }

    let stop = probes.iter().map(Probe::end_time).fold(0.0, f64::max);
    let step = probes.iter().map(|probe| probe.step_time_s).fold(f64::INFINITY, f64::min);
    let largest = step / 20.0;
    let (largest, start) = (number(largest), number(stop - step / 2.0));
    let analysis = format!("tran {largest} {} {start} {largest}", number(stop));
    let filling = Filling {
        title: format!("{name} transient"),
        temperature,
        states,
        nodesets: String::new(),
        analysis,
        outputs,
    };
    fill(setup, filling, alterations, probes.len())
}

/// The operating point at the final vectors, every free node set from the transient.
pub fn operating_point_deck(
    setup: &Setup,
    name: &str,
    probes: &[Probe],
    ports: &BTreeMap<String, Ports>,
    settled: &[BTreeMap<String, f64>],
    alterations: &Alterations,
) -> Result<String> {
    let temperature = common_temperature(probes)?;
    let mut states = String::new();
    let mut nodesets = String::new();
    let mut outputs = String::new();
    for (index, probe) in probes.iter().enumerate() {
        let instance = index + 1;
        let cell_ports = &ports[&probe.cell];
        states += &state_lines(instance, probe, cell_ports, true)?;
        for node in free_nodes(instance, probe, cell_ports) {
            let vector = format!("v({node})");
            let value = settled[index]
                .get(&vector)
                .with_context(|| format!("transient of {} {} has no {vector}", probe.cell, probe.when))?;
            writeln!(nodesets, ".nodeset {vector}={value:e}")?;
        }
        let mut vectors: Vec<String> = SUPPLIES
            .iter()
            .map(|pin| pin.to_string())
            .chain(probe.inputs.iter().cloned())
            .map(|pin| format!("i({})", source(instance, &pin)))
            .collect();
        vectors.push(format!("v({})", node(instance, &probe.output)));
        writeln!(outputs, "wrdata {} {}", operating_point_file(instance), vectors.join(" "))?;
    }
    let filling = Filling {
        title: format!("{name} operating point"),
        temperature,
        states,
        nodesets,
        analysis: "op".to_string(),
        outputs,
    };
    fill(setup, filling, alterations, probes.len())
}

pub fn transient_file(instance: usize) -> String {
    format!("transient_{instance}.txt")
}

fn operating_point_file(instance: usize) -> String {
    format!("op_{instance}.txt")
}

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------

/// Direct figures of one state. Currents as ngspice reports them, keyed like the record.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub currents: BTreeMap<String, f64>,
    pub power_w: f64,
    pub output_v: f64,
    pub transient_output_v: f64,
}

/// Power delivered by VPWR, VPB and the inputs held high.
pub fn power(probe: &Probe, currents: &BTreeMap<String, f64>) -> Result<f64> {
    let current = |pin: &str| currents.get(pin).copied().with_context(|| format!("no current for {pin}"));
    let mut power = -probe.voltage * (current("VPWR")? + current("VPB")?);
    for pin in &probe.inputs {
        if probe.final_vector()[pin] {
            power -= probe.voltage * current(pin)?;
        }
    }
    Ok(power)
}

/// Runs the transient and the operating point of every probe in `folder`, two ngspice
/// processes in all, and returns the figures in probe order.
pub fn measure(folder: &Path, setup: &Setup, name: &str, probes: &[Probe]) -> Result<Vec<Measured>> {
    measure_with(folder, setup, name, probes, &Alterations::none())
}

/// As `measure`, with `alterations` applied in both decks before their analysis.
pub fn measure_with(
    folder: &Path,
    setup: &Setup,
    name: &str,
    probes: &[Probe],
    alterations: &Alterations,
) -> Result<Vec<Measured>> {
    let mut ports = BTreeMap::new();
    for probe in probes {
        if !ports.contains_key(&probe.cell) {
            ports.insert(probe.cell.clone(), read_ports(&setup.netlist, &probe.cell)?);
        }
    }

    // State-setting transient
    let deck = transient_deck(setup, name, probes, &ports, alterations)?;
    let files: Vec<String> = (1..=probes.len()).map(transient_file).collect();
    batch::run(folder, "transient", &deck, &files)?;
    let mut settled = Vec::new();
    for (index, probe) in probes.iter().enumerate() {
        let row = batch::read_last_row(&folder.join(&files[index]))?;
        for node in free_nodes(index + 1, probe, &ports[&probe.cell]) {
            if !row.contains_key(&format!("v({node})")) {
                bail!("transient output {} lacks v({node})", files[index]);
            }
        }
        settled.push(row);
    }

    // Operating point from the settled nodes
    let deck = operating_point_deck(setup, name, probes, &ports, &settled, alterations)?;
    let files: Vec<String> = (1..=probes.len()).map(operating_point_file).collect();
    batch::run(folder, "op", &deck, &files)?;
    let mut measured = Vec::new();
    for (index, probe) in probes.iter().enumerate() {
        let instance = index + 1;
        let row = batch::read_last_row(&folder.join(&files[index]))?;
        let read = |vector: String| {
            row.get(&vector).copied().with_context(|| format!("operating point output {} lacks {vector}", files[index]))
        };
        let mut currents = BTreeMap::new();
        for pin in SUPPLIES.iter().map(|pin| pin.to_string()).chain(probe.inputs.iter().cloned()) {
            let value = read(format!("i({})", source(instance, &pin)))?;
            currents.insert(pin, value);
        }
        let output = format!("v({})", node(instance, &probe.output));
        measured.push(Measured {
            power_w: power(probe, &currents)?,
            currents,
            output_v: read(output.clone())?,
            transient_output_v: settled[index][&output],
        });
    }
    Ok(measured)
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = "* made-up cells\n.subckt other A Y\nX0 Y A VGND VNB nfet w=1 l=1\n.ends\n\
.SUBCKT demo_latch D GATE VGND VNB VPB VPWR Q\nX0 n1 D VPWR VPB pfet w=1 l=1\nX1 n1 GATE n2 VNB\n\
+ nfet w=1 l=1\n* comment\nX2 Q n2 VGND VNB nfet w=1\nX3 Q n1 VPWR VPB pfet\n.ends\n";

    fn probe() -> Probe {
        let vector = |d: bool, gate: bool| -> BTreeMap<String, bool> {
            [("D".to_string(), d), ("GATE".to_string(), gate)].into_iter().collect()
        };
        Probe {
            cell: "demo_latch".into(),
            when: "D&!GATE&Q".into(),
            inputs: vec!["D".into(), "GATE".into()],
            output: "Q".into(),
            output_high: true,
            sequence: vec![vector(false, false), vector(true, false), vector(true, true), vector(true, false)],
            voltage: 1.8,
            temperature: 25.0,
            step_time_s: 10e-9,
            edge_time_s: 0.1e-9,
        }
    }

    const MODELS: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/small_direct/models.lib");

    fn setup() -> Setup {
        Setup {
            models: MODELS.into(),
            section: "tt".into(),
            netlist: "cells.spice".into(),
        }
    }

    #[test]
    fn ports_and_internal_nodes() {
        let ports = find_ports(NETLIST, "demo_latch").unwrap();
        assert_eq!(ports.ports, ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]);
        assert_eq!(ports.internal, ["n1", "n2"]);
        assert!(find_ports(NETLIST, "nokit_latch").unwrap_err().to_string().contains("no subcircuit"));
        assert!(find_ports(".subckt open A\nX0 A b nfet\n", "open").unwrap_err().to_string().contains(".ends"));
    }

    #[test]
    fn waveform_follows_the_sequence() {
        let probe = probe();
        assert_eq!(probe.waveform("D"), "pwl(0 0 1e-8 0 1.01e-8 1.8)");
        assert_eq!(probe.waveform("GATE"), "pwl(0 0 2e-8 0 2.01e-8 1.8 3e-8 1.8 3.01e-8 0)");
        assert_eq!(probe.end_time(), 5e-8);
    }

    #[test]
    fn decks_name_every_free_node() {
        let mut ports = BTreeMap::new();
        ports.insert("demo_latch".to_string(), find_ports(NETLIST, "demo_latch").unwrap());
        let probes = [probe()];
        let deck = transient_deck(&setup(), "demo", &probes, &ports, &Alterations::none()).unwrap();
        assert!(deck.starts_with("* alder-leak direct leakage run: demo transient\n"), "{deck}");
        let section = format!("\n* section tt of {MODELS}\n\n* Level-1 switches of the resistor cells");
        assert!(deck.contains(&section) && deck.contains("\n.ends\n\n.include cells.spice\n"), "{deck}");
        assert!(deck.contains("x1 s1_d s1_gate s1_vgnd s1_vnb s1_vpb s1_vpwr s1_q demo_latch\n"), "{deck}");
        assert!(deck.contains("v1_vpb s1_vpb 0 1.8\n"), "{deck}");
        assert!(deck.contains("wrdata transient_1.txt v(s1_q) v(x1.n1) v(x1.n2)\n"), "{deck}");
        assert!(deck.contains("tran 5e-10 5e-8 4.5e-8 5e-10"), "{deck}");

        let settled: BTreeMap<String, f64> =
            [("v(s1_q)", 1.8), ("v(x1.n1)", 0.0), ("v(x1.n2)", 1e-3)].into_iter().map(|(k, v)| (k.to_string(), v)).collect();
        let deck = operating_point_deck(&setup(), "demo", &probes, &ports, std::slice::from_ref(&settled), &Alterations::none()).unwrap();
        assert!(deck.contains(".nodeset v(x1.n2)=1e-3\n"), "{deck}");
        assert!(deck.contains("v1_d s1_d 0 1.8\nv1_gate s1_gate 0 0\n"), "{deck}");
        assert!(deck.contains("wrdata op_1.txt i(v1_vpwr) i(v1_vpb) i(v1_vgnd) i(v1_vnb) i(v1_d) i(v1_gate) v(s1_q)\n"), "{deck}");

        let mut short = settled;
        short.remove("v(x1.n1)");
        let error = operating_point_deck(&setup(), "demo", &probes, &ports, &[short], &Alterations::none()).unwrap_err();
        assert!(error.to_string().contains("v(x1.n1)"), "{error}");
    }

    #[test]
    fn alters_precede_the_analysis_and_are_checked() {
        let mut ports = BTreeMap::new();
        ports.insert("demo_latch".to_string(), find_ports(NETLIST, "demo_latch").unwrap());
        let probes = [probe()];
        let alter = Alter { parameter: "@m.x1.x0.mnfet[delvto]".into(), sign: '+', expression: "1e-2".into() };
        let alterations = Alterations { parameters: vec![vec![("wpe_a".into(), 2.0)]], instances: vec![vec![alter.clone()]] };
        let deck = transient_deck(&setup(), "demo", &probes, &ports, &alterations).unwrap();
        assert!(deck.contains(".temp 25\n\n* Scenario numbers, also vectors of the control block\n.param wpe_a=2e0\n.csparam wpe_a=wpe_a\n\n* States\n"), "{deck}");
        assert!(deck.contains("set wr_singlescale\nlet nominal = @m.x1.x0.mnfet[delvto]\nalter @m.x1.x0.mnfet[delvto] = nominal + 1e-2\ntran "), "{deck}");

        let two = Alterations { instances: vec![vec![alter.clone()], Vec::new()], ..alterations.clone() };
        let error = transient_deck(&setup(), "demo", &probes, &ports, &two).unwrap_err();
        assert!(error.to_string().contains("alters given for 2 instances of a deck of 1"), "{error}");
        let sign = Alterations { instances: vec![vec![Alter { sign: '*', ..alter }]], ..alterations.clone() };
        assert!(transient_deck(&setup(), "demo", &probes, &ports, &sign).is_err());
        let infinite = Alterations { parameters: vec![vec![("wpe_a".into(), f64::INFINITY)]], ..alterations };
        assert!(transient_deck(&setup(), "demo", &probes, &ports, &infinite).is_err());
    }

    #[test]
    fn pin_missing_from_the_subcircuit_fails() {
        let mut ports = BTreeMap::new();
        ports.insert("demo_latch".to_string(), find_ports(NETLIST, "demo_latch").unwrap());
        let mut probe = probe();
        probe.output = "GCLK".into();
        let error = transient_deck(&setup(), "demo", &[probe], &ports, &Alterations::none()).unwrap_err();
        assert!(error.to_string().contains("GCLK"), "{error}");
    }

    #[test]
    fn power_counts_inputs_held_high() {
        let probe = probe();
        let currents: BTreeMap<String, f64> =
            [("VPWR", -1e-12), ("VPB", -4e-12), ("VGND", 3e-12), ("VNB", 1e-12), ("D", -0.5e-12), ("GATE", 7e-12)]
                .into_iter()
                .map(|(k, v)| (k.to_string(), v))
                .collect();
        // D is high at the end, GATE low
        let expected = 1.8 * (1e-12 + 4e-12 + 0.5e-12);
        assert!((power(&probe, &currents).unwrap() - expected).abs() < 1e-24);
    }

    #[test]
    fn inconsistent_record_fails() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/report/dlxtp_1_one.json");
        let record = CellRecord::read(&path).unwrap();
        assert_eq!(Probe::from_record(&record, 0).unwrap().waveform("GATE"), "pwl(0 0 2e-8 0 2.01e-8 1.8 3e-8 1.8 3.01e-8 0)");
        assert!(Probe::from_record(&record, 1).is_err());

        let mut last = record.clone();
        last.states[0].sequence.pop();
        let error = Probe::from_record(&last, 0).unwrap_err();
        assert!(error.to_string().contains("last vector"), "{error}");

        let mut pins = record.clone();
        pins.states[0].sequence[1].remove("GATE");
        let error = Probe::from_record(&pins, 0).unwrap_err();
        assert!(error.to_string().contains("vector 1 sets pins"), "{error}");

        let mut edge = record;
        edge.edge_time_s = edge.step_time_s;
        let error = Probe::from_record(&edge, 0).unwrap_err();
        assert!(error.to_string().contains("edge shorter than the step"), "{error}");
    }

    #[test]
    fn output_level_comes_from_the_when_string() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/clock_gate/sky130_fd_sc_hd__dlclkp_1.json");
        let record = CellRecord::read(&path).unwrap();
        let level = |when: &str, stored: bool| {
            let mut state = record.states[0].clone();
            state.when = when.to_string();
            state.stored = stored;
            output_level(&record, &state)
        };

        // a gated output low while the latch holds 1
        assert!(!level("!CLK&GATE&!GCLK", true).unwrap());
        assert!(level("CLK&GATE&GCLK", true).unwrap());
        assert!(!level("CLK&GATE&!GCLK", false).unwrap());
        for when in ["CLK&GATE", "CLK&GATE&!Q", "CLK&GATE&GCLKX", ""] {
            let error = level(when, true).unwrap_err().to_string();
            assert!(error.contains("does not end with the output GCLK"), "{when}: {error}");
        }

        let mut combinational = record.clone();
        combinational.combinational = true;
        combinational.states[0].when = "!A".into();
        for stored in [false, true] {
            combinational.states[0].stored = stored;
            assert_eq!(output_level(&combinational, &combinational.states[0]).unwrap(), stored);
        }
    }

    #[test]
    fn rail_limit_both_sides() {
        assert!(on_rail(1.621, 1.8, true));
        assert!(!on_rail(1.619, 1.8, true));
        assert!(on_rail(0.179, 1.8, false));
        assert!(!on_rail(0.181, 1.8, false));
        assert!(!on_rail(1.8, 1.8, false));
    }
}
