// ----------------------------------------------------------------------
// mod.rs      NLDM tables of cells without storage in libngspice
// ----------------------------------------------------------------------

pub mod arcs;
pub mod record;
pub mod table;
pub mod waveform;

use std::collections::{BTreeMap, HashMap};
use std::path::PathBuf;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::characterise::{self, absolute, cached, cell::Cell, cell::Direction, library, KitFiles};
use crate::liberty::{parser, typed, Group};
use crate::spice::cache::{self, Cache, KeyParts};
use crate::spice::models::section_lines;
use crate::spice::{device_map, netlist, session::Session, template, SPICEINIT};
use crate::wpe::scenario::Scenario;
use crate::wpe::shift::{self, Applied, Shift};

use arcs::Arc;
use record::{ArcTables, Between, TimingRecord};
use table::RULE;
use waveform::Wave;

// ----------------------------------------------------------------------
// Run settings
// ----------------------------------------------------------------------

/// Instances in the deck, one a load, so a row of up to this many loads is one transient.
/// Thirteen holds the kit's seven loads with their six midpoints, and a grid axis at its cap.
pub const INSTANCES: usize = 13;
/// Quiet time before the first edge.
pub const DELAY_S: f64 = 0.5e-9;
/// Time after each ramp for the output to settle, inside the energy window: a base, a time per
/// farad of the heaviest load of the run, and a cap. 100 kOhm is about six times the drive of
/// nor2_1's pMOS stack, so the output settles to within 1 % of its rail well inside it, which
/// every window checks.
pub const SETTLE_BASE_S: f64 = 1e-9;
pub const SETTLE_PER_F: f64 = 1e5;
pub const SETTLE_MAX_S: f64 = 10e-9;
/// Largest time step: a tenth of the ramp, within 1 ps and 5 ps. At 5 ps the 20 % to 80 % time
/// of a 13 ps edge read 0.4 ps off a 1 ps step, and inv_1's fall energy on a 16.7 ps ramp 4 %.
pub const MAX_STEP_S: f64 = 5e-12;
pub const MIN_MAX_STEP_S: f64 = 1e-12;
pub const RAMP_STEPS: f64 = 10.0;

/// Largest time step of a run with a ramp of `ramp_s`.
pub fn max_step_s(ramp_s: f64) -> f64 {
    (ramp_s / RAMP_STEPS).clamp(MIN_MAX_STEP_S, MAX_STEP_S)
}
/// Output within this share of the supply of its rail before each edge and at each window's end.
pub const RAIL_SHARE: f64 = 0.01;

/// The measuring rule, part of every cache key, so that a changed rule misses.
pub fn method_line() -> String {
    format!(
        "timing: {INSTANCES} instances, first edge at {DELAY_S:e} s, settle {SETTLE_BASE_S:e} s and {SETTLE_PER_F:e} s/F \
         of the heaviest load after each ramp, at most {SETTLE_MAX_S:e} s, \
         maximum step the ramp over {RAMP_STEPS} within {MIN_MAX_STEP_S:e} s and {MAX_STEP_S:e} s, rails within {RAIL_SHARE} of the supply, leakage from op, \
         energy from VPWR and VPB less leakage and C V^2 on an output rise"
    )
}

#[derive(clap::Args)]
pub struct Args {
    /// Cell description (cells/CELL.toml), a cell without storage
    #[arg(long)]
    pub cell: PathBuf,
    /// Library header (headers/CORNER.lib), whose units and thresholds the tables take
    #[arg(long)]
    pub header: PathBuf,
    /// The kit's Liberty of the corner, read in place for its index values only
    #[arg(long)]
    pub kit_liberty: PathBuf,
    /// The cell's layout extracted with capacitance (build/extracted/CELL.spice)
    #[arg(long)]
    pub extracted: PathBuf,
    /// WPE scenario file, run after nominal on the nominal's grid; may be repeated
    #[arg(long = "scenario")]
    pub scenarios: Vec<PathBuf>,
    /// Model section of the combined model library
    #[arg(long, default_value = "tt")]
    pub section: String,
    /// Timing deck template
    #[arg(long, default_value = "decks/support_timing.sp")]
    pub deck: PathBuf,
    /// Parent of the written records, SCENARIO/CELL.json
    #[arg(long)]
    pub records_dir: PathBuf,
    /// This process's run folder
    #[arg(long)]
    pub run_dir: PathBuf,
    /// Folder of cached results; without it every row is simulated
    #[arg(long)]
    pub cache: Option<PathBuf>,
}

// ----------------------------------------------------------------------
// Header thresholds and the kit's index
// ----------------------------------------------------------------------

/// Delay and slew thresholds as shares of the supply, equal for both edges.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub delay: f64,
    pub lower: f64,
    pub upper: f64,
}

impl Thresholds {
    pub fn read(header: &Group) -> Result<Thresholds> {
        let share = |rise: &str, fall: &str| -> Result<f64> {
            let value = |name: &str| {
                header
                    .attribute(name)
                    .and_then(|value| value.as_f64())
                    .with_context(|| format!("library header has no number {name}"))
            };
            let (rise_value, fall_value) = (value(rise)?, value(fall)?);
            if rise_value != fall_value {
                bail!("library header gives {rise} {rise_value} and {fall} {fall_value}; only equal edges are supported");
            }
            Ok(rise_value / 100.0)
        };
        let delay = share("input_threshold_pct_rise", "input_threshold_pct_fall")?;
        let output = share("output_threshold_pct_rise", "output_threshold_pct_fall")?;
        if delay != output {
            bail!("library header's input and output delay thresholds differ");
        }
        let thresholds = Thresholds {
            delay,
            lower: share("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall")?,
            upper: share("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")?,
        };
        if !(0.0 < thresholds.lower && thresholds.lower < thresholds.upper && thresholds.upper < 1.0) {
            bail!("library header's slew thresholds {thresholds:?} are not ordered inside the swing");
        }
        if let Some(derate) = header.attribute("slew_derate_from_library").and_then(|value| value.as_f64()) {
            if derate != 1.0 {
                bail!("library header's slew_derate_from_library is {derate}; only 1 is supported");
            }
        }
        Ok(thresholds)
    }

    /// Full ramp time of a straight ramp whose lower-to-upper time is `slew_s`.
    pub fn ramp_s(&self, slew_s: f64) -> f64 {
        slew_s / (self.upper - self.lower)
    }
}

fn axis(group: &Group, name: &str, owner: &str) -> Result<Vec<f64>> {
    let attribute = group.complex(name).with_context(|| format!("{owner} has no {name}"))?;
    let mut values = Vec::new();
    for value in &attribute.values {
        for part in value.text().split(',') {
            let part = part.trim();
            if part.is_empty() {
                continue;
            }
            values.push(part.parse::<f64>().with_context(|| format!("{owner} {name} holds \"{part}\""))?);
        }
    }
    if values.len() < 2 {
        bail!("{owner} {name} holds {} values", values.len());
    }
    Ok(values)
}

/// The kit's index of an arc's cell_rise table, in s and F.
pub fn kit_grid(kit: &Group, cell: &str, arc: &Arc) -> Result<(Vec<f64>, Vec<f64>)> {
    let units = typed::header(kit).context("kit library header")?;
    let group = kit
        .groups("cell")
        .find(|group| group.name() == cell)
        .with_context(|| format!("the kit library has no cell {cell}"))?;
    let pin = group
        .groups("pin")
        .find(|pin| pin.name() == arc.output)
        .with_context(|| format!("the kit's {cell} has no pin {}", arc.output))?;
    let timing = pin
        .groups("timing")
        .find(|timing| timing.attribute("related_pin").map(|value| value.text()) == Some(arc.related_pin.as_str()))
        .with_context(|| format!("the kit's {cell} pin {} has no timing from {}", arc.output, arc.related_pin))?;
    let table = timing
        .groups("cell_rise")
        .next()
        .with_context(|| format!("the kit's {cell} arc {} to {} has no cell_rise", arc.related_pin, arc.output))?;
    let owner = format!("the kit's {cell} cell_rise from {}", arc.related_pin);
    let slews = axis(table, "index_1", &owner)?.iter().map(|value| value * units.time_unit_s).collect();
    let loads = axis(table, "index_2", &owner)?.iter().map(|value| value * units.capacitive_load_unit_f).collect();
    Ok((slews, loads))
}

// ----------------------------------------------------------------------
// Deck
// ----------------------------------------------------------------------

fn input_node(pin: &str) -> String {
    format!("in_{}", pin.to_ascii_lowercase())
}

fn input_source(pin: &str) -> String {
    format!("vin_{}", pin.to_ascii_lowercase())
}

fn instance(index: usize) -> String {
    format!("xt{index}")
}

/// Fills the timing deck: models, extracted subcircuit, input sources and the instances.
pub fn timing_deck(
    template_text: &str,
    kit: &KitFiles,
    section: &str,
    conditions: &typed::OperatingConditions,
    vdd: f64,
    subcircuit: &netlist::Subcircuit,
    cell: &Cell,
) -> Result<String> {
    let inputs: Vec<&str> = cell.inputs().iter().map(|pin| pin.name.as_str()).collect();
    let outputs: Vec<&str> = cell.outputs().iter().map(|pin| pin.name.as_str()).collect();
    if outputs.len() != 1 {
        bail!("{} has {} outputs; the timing deck takes one", cell.name, outputs.len());
    }
    let sources: Vec<String> =
        inputs.iter().map(|pin| format!("{} {} 0 pulse(0 0 0 1e-10 1e-10 1e-9 1)", input_source(pin), input_node(pin))).collect();
    let mut lines = Vec::new();
    for index in 0..INSTANCES {
        let mut nodes = Vec::new();
        for port in &subcircuit.ports {
            nodes.push(match port.as_str() {
                "VPWR" => format!("vpwr{index}"),
                "VPB" => format!("vpb{index}"),
                "VGND" => "vgnd".to_string(),
                "VNB" => "vnb".to_string(),
                name if inputs.contains(&name) => input_node(name),
                name if outputs.contains(&name) => format!("out{index}"),
                name => bail!("{} port {name} is neither a supply nor a described pin", cell.name),
            });
        }
        lines.push(format!("Vvpwr{index} vpwr{index} 0 {vdd}"));
        lines.push(format!("Vvpb{index} vpb{index} 0 {vdd}"));
        lines.push(format!("Xt{index} {} {}", nodes.join(" "), subcircuit.name));
        lines.push(format!("Cload{index} out{index} 0 1e-15"));
    }
    let values: BTreeMap<&str, String> = [
        ("cell", subcircuit.name.clone()),
        ("corner", conditions.name.clone()),
        ("models", section_lines(&kit.models, section)?),
        ("subcircuit", subcircuit.text.clone()),
        ("temperature", format!("{}", conditions.temperature)),
        ("input_sources", sources.join("\n")),
        ("instances", lines.join("\n")),
    ]
    .into_iter()
    .collect();
    template::fill(template_text, &values)
}

// ----------------------------------------------------------------------
// Points and rows
// ----------------------------------------------------------------------

/// One output edge at one slew and load, in SI units.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct EdgePoint {
    pub delay_s: f64,
    pub transition_s: f64,
    /// Energy from VPWR and VPB over the edge's window
    pub supply_j: f64,
    pub leakage_j: f64,
    /// C V^2 of the load, on an output rise only
    pub load_j: f64,
    pub internal_j: f64,
}

/// Both output edges of one instance.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Point {
    pub load_f: f64,
    pub rise: EdgePoint,
    pub fall: EdgePoint,
}

/// One transient's points, as the cache keeps them.
#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
struct CachedRow {
    scenario: String,
    points: Vec<Point>,
}

/// Leakage power of the states before and after the related pin rises, as the cache keeps it.
#[derive(Debug, Clone, Copy, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
struct CachedLeakage {
    related_low_w: f64,
    related_high_w: f64,
}

/// Each instance's delvto as loaded, as the cache keeps it.
#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
struct CachedNominals {
    nominals: Vec<(String, f64)>,
}

/// Pulse of each input for one row: the related pin ramps up and back down, side pins hold.
pub fn source_commands(arc: &Arc, inputs: &[String], vdd: f64, ramp_s: f64, settle_s: f64) -> Result<Vec<String>> {
    let width = ramp_s + settle_s;
    let mut commands = Vec::new();
    for pin in inputs {
        let (low, high) = if *pin == arc.related_pin {
            (0.0, vdd)
        } else {
            let level = *arc.side.get(pin).with_context(|| format!("arc {} sets no level for {pin}", arc.related_pin))?;
            let value = if level { vdd } else { 0.0 };
            (value, value)
        };
        commands.push(format!(
            "alter @{}[pulse] = [ {low:e} {high:e} {DELAY_S:e} {ramp_s:e} {ramp_s:e} {width:e} 1 ]",
            input_source(pin)
        ));
    }
    Ok(commands)
}

/// Settling time of a run whose heaviest load is `load_f`.
pub fn settle_s(load_f: f64) -> f64 {
    (SETTLE_BASE_S + SETTLE_PER_F * load_f).min(SETTLE_MAX_S)
}

/// Times of one row: rise edge start, fall edge start and the end of the run.
pub fn row_times(ramp_s: f64, settle_s: f64) -> (f64, f64, f64) {
    let width = ramp_s + settle_s;
    let fall = DELAY_S + ramp_s + width;
    (DELAY_S, fall, fall + ramp_s + width)
}

/// Output edge, delay, transition and energy of one window of one instance.
#[allow(clippy::too_many_arguments)]
pub fn measure_edge(
    output: &Wave,
    power_w: &Wave,
    input_50_s: f64,
    start_s: f64,
    end_s: f64,
    output_rising: bool,
    vdd: f64,
    thresholds: &Thresholds,
    load_f: f64,
    leakage_w: f64,
) -> Result<EdgePoint> {
    let rail = |high: bool| if high { vdd } else { 0.0 };
    let before = output.at(start_s)?;
    if (before - rail(!output_rising)).abs() > RAIL_SHARE * vdd {
        bail!("output at {before:.4} V before the edge, not at its rail");
    }
    let after = output.at(end_s)?;
    if (after - rail(output_rising)).abs() > RAIL_SHARE * vdd {
        bail!("output at {after:.4} V at the end of the window, not settled to its rail");
    }
    let crossing = |share: f64| output.crossing(share * vdd, output_rising, start_s, end_s);
    let middle = crossing(thresholds.delay)?;
    let (low, high) = (crossing(thresholds.lower)?, crossing(thresholds.upper)?);
    let transition_s = if output_rising { high - low } else { low - high };
    if !(transition_s > 0.0) {
        bail!("output transition of {transition_s:e} s is not positive");
    }
    let supply_j = power_w.integral(start_s, end_s)?;
    let leakage_j = leakage_w * (end_s - start_s);
    let load_j = if output_rising { load_f * vdd * vdd } else { 0.0 };
    Ok(EdgePoint {
        delay_s: middle - input_50_s,
        transition_s,
        supply_j,
        leakage_j,
        load_j,
        internal_j: supply_j - leakage_j - load_j,
    })
}

// ----------------------------------------------------------------------
// Process
// ----------------------------------------------------------------------

struct Case {
    name: String,
    scenario: Option<Scenario>,
    extracted_shifts: Vec<Shift>,
}

/// The loaded circuit, loaded only when a run misses the cache.
struct Engine<'a> {
    session: Session,
    deck: String,
    opened: Option<cache::OpenedFiles>,
    cache: Option<&'a Cache>,
    ngspice: String,
    transistors: Vec<netlist::Transistor>,
    nominals: Vec<(String, f64)>,
    loaded: bool,
    applied: Vec<Applied>,
    set: bool,
    simulated: usize,
    cached: usize,
}

impl Engine<'_> {
    fn key(&self, commands: &[String]) -> Option<String> {
        self.opened.as_ref().map(|files| {
            cache::key(&KeyParts { deck: &self.deck, commands, spiceinit: SPICEINIT, ngspice: &self.ngspice, files })
        })
    }

    fn load(&mut self) -> Result<Vec<(String, f64)>> {
        self.session.load(&self.deck)?;
        if !self.session.log().iter().any(|line| line.contains("Compatibility modes selected: hs")) {
            bail!("run folder .spiceinit was not read (ngbehavior hsa not reported)");
        }
        self.loaded = true;
        let mut nominals = Vec::new();
        for index in 0..INSTANCES {
            nominals.extend(shift::nominals(&mut self.session, &instance(index), &self.transistors)?);
        }
        Ok(nominals)
    }

    fn read_nominals(&mut self, label: &str) -> Result<()> {
        let names: Vec<&str> = self.transistors.iter().map(|transistor| transistor.name.as_str()).collect();
        let key = self.key(&[format!("nominal delvto of {INSTANCES} instances, {}", names.join(" "))]);
        self.nominals = match cached::<CachedNominals>(self.cache, key.as_ref(), label)? {
            Some(entry) => entry.nominals,
            None => {
                let nominals = self.load()?;
                if let (Some(cache), Some(key)) = (self.cache, &key) {
                    cache.put(key, &CachedNominals { nominals: nominals.clone() })?;
                }
                nominals
            }
        };
        Ok(())
    }

    /// The case's delvto of every instance, planned without touching the circuit.
    fn plan(&mut self, shifts: &[Shift]) -> Result<()> {
        self.applied.clear();
        if !shifts.is_empty() {
            for index in 0..INSTANCES {
                self.applied.extend(shift::plan(&instance(index), shifts, &self.nominals)?);
            }
        }
        Ok(())
    }

    fn ready(&mut self) -> Result<()> {
        if !self.loaded {
            let read = self.load()?;
            if read != self.nominals {
                bail!("delvto read from the loaded timing circuit differs from the cached one");
            }
        }
        if !self.set && !self.applied.is_empty() {
            shift::set(&mut self.session, &self.applied)?;
            self.set = true;
        }
        Ok(())
    }

    fn finish_case(&mut self) -> Result<()> {
        if self.set {
            shift::restore(&mut self.session, &self.nominals)?;
            self.set = false;
        }
        self.applied.clear();
        Ok(())
    }

    fn shift_commands(&self) -> Vec<String> {
        self.applied.iter().map(|item| shift::alter_command(&item.parameter, item.delvto_v)).collect()
    }
}

/// Everything one arc's runs share.
struct ArcRun<'a> {
    cell: &'a str,
    case: &'a Case,
    arc: &'a Arc,
    inputs: &'a [String],
    vdd: f64,
    thresholds: Thresholds,
}

impl ArcRun<'_> {
    fn arc_line(&self) -> String {
        let side: Vec<String> = self.arc.side.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect();
        format!(
            "arc {} to {} {}, side {}, thresholds {:?}",
            self.arc.related_pin,
            self.arc.output,
            self.arc.sense.liberty(),
            side.join(" "),
            self.thresholds
        )
    }

    /// Leakage power of the two states of the related pin, from an operating point each.
    fn leakage(&self, engine: &mut Engine) -> Result<CachedLeakage> {
        let mut commands = vec![method_line(), self.arc_line()];
        commands.extend(engine.shift_commands());
        let label = format!("{} {} leakage of arc {}", self.cell, self.case.name, self.arc.related_pin);
        let key = engine.key(&[commands.clone(), vec!["leakage op".to_string()]].concat());
        if let Some(entry) = cached::<CachedLeakage>(engine.cache, key.as_ref(), &label)? {
            engine.cached += 1;
            return Ok(entry);
        }
        engine.ready()?;
        let mut powers = Vec::new();
        for high in [false, true] {
            for pin in self.inputs {
                let level = if *pin == self.arc.related_pin { high } else { self.arc.side[pin] };
                let value = if level { self.vdd } else { 0.0 };
                engine.session.command(&format!(
                    "alter @{}[pulse] = [ {value:e} {value:e} {DELAY_S:e} 1e-10 1e-10 1e-9 1 ]",
                    input_source(pin)
                ))?;
            }
            engine.session.command("op")?;
            let vpwr = engine.session.vector("vvpwr0#branch")?;
            let vpb = engine.session.vector("vvpb0#branch")?;
            let power = -self.vdd * (vpwr[0] + vpb[0]);
            if !(power.is_finite() && power >= 0.0) {
                bail!("{label}: {power:e} W with the related pin {}", if high { "high" } else { "low" });
            }
            powers.push(power);
        }
        engine.simulated += 1;
        let entry = CachedLeakage { related_low_w: powers[0], related_high_w: powers[1] };
        if let (Some(cache), Some(key)) = (engine.cache, &key) {
            cache.put(key, &entry)?;
        }
        Ok(entry)
    }

    /// Up to INSTANCES loads at one slew in one transient.
    fn chunk(&self, engine: &mut Engine, leakage: &CachedLeakage, slew_s: f64, loads: &[f64]) -> Result<Vec<Point>> {
        let ramp = self.thresholds.ramp_s(slew_s);
        let heaviest = loads.iter().copied().fold(0.0, f64::max);
        let settle = settle_s(heaviest);
        let (rise_start, fall_start, stop) = row_times(ramp, settle);
        let mut row = source_commands(self.arc, self.inputs, self.vdd, ramp, settle)?;
        for index in 0..INSTANCES {
            let load = loads.get(index).or(loads.last()).copied().context("a row needs a load")?;
            row.push(format!("alter cload{index} = {load:e}"));
        }
        row.push(format!("tran 1e-12 {stop:e} 0 {:e}", max_step_s(ramp)));
        let mut commands = vec![method_line(), self.arc_line()];
        commands.extend(engine.shift_commands());
        commands.extend(row.iter().cloned());
        let label = format!(
            "{} {} arc {} slew {:.4} ns",
            self.cell,
            self.case.name,
            self.arc.related_pin,
            slew_s * 1e9
        );
        let key = engine.key(&commands);
        if let Some(entry) = cached::<CachedRow>(engine.cache, key.as_ref(), &label)? {
            if entry.points.len() == loads.len() {
                engine.cached += 1;
                return Ok(entry.points);
            }
        }
        engine.ready()?;
        for command in &row {
            engine.session.command(command)?;
        }
        let time = engine.session.vector("time")?;
        // the last time point can fall an ulp short of the stop time
        let stop = match time.last() {
            Some(last) if (stop - last).abs() <= 1e-6 * stop => stop.min(*last),
            _ => bail!("{label}: the run ended at {:?} s, not at {stop:e} s", time.last()),
        };
        let input = engine.session.vector(&input_node(&self.arc.related_pin))?;
        let input_wave = Wave::new(&time, &input)?;
        let middle = self.thresholds.delay * self.vdd;
        let input_rise = input_wave.crossing(middle, true, 0.0, fall_start)?;
        let input_fall = input_wave.crossing(middle, false, fall_start, stop)?;
        let rises_with_input = self.arc.sense.output_rises_with_input()?;
        let mut points = Vec::new();
        for (index, load) in loads.iter().enumerate() {
            let output = engine.session.vector(&format!("out{index}"))?;
            let vpwr = engine.session.vector(&format!("vvpwr{index}#branch"))?;
            let vpb = engine.session.vector(&format!("vvpb{index}#branch"))?;
            let power: Vec<f64> = vpwr.iter().zip(&vpb).map(|(a, b)| -self.vdd * (a + b)).collect();
            let output_wave = Wave::new(&time, &output)?;
            let power_wave = Wave::new(&time, &power)?;
            let first = measure_edge(
                &output_wave,
                &power_wave,
                input_rise,
                rise_start,
                fall_start,
                rises_with_input,
                self.vdd,
                &self.thresholds,
                *load,
                leakage.related_high_w,
            )
            .with_context(|| format!("{label} load {load:e} F, related pin rising"))?;
            let second = measure_edge(
                &output_wave,
                &power_wave,
                input_fall,
                fall_start,
                stop,
                !rises_with_input,
                self.vdd,
                &self.thresholds,
                *load,
                leakage.related_low_w,
            )
            .with_context(|| format!("{label} load {load:e} F, related pin falling"))?;
            let (rise, fall) = if rises_with_input { (first, second) } else { (second, first) };
            points.push(Point { load_f: *load, rise, fall });
        }
        engine.simulated += 1;
        if let (Some(cache), Some(key)) = (engine.cache, &key) {
            cache.put(key, &CachedRow { scenario: self.case.name.clone(), points: points.clone() })?;
        }
        Ok(points)
    }
}

type Memo = HashMap<(u64, u64), Point>;

/// Loads in ascending order, split into runs of at most INSTANCES, so that the light loads share
/// a short window. Every instance of the deck is simulated in every run, so a row is never split
/// further: splitting inv_1's rows by their settling times took 86 runs and 86 s where 35 runs
/// took 48 s.
pub fn chunks(loads: &[f64]) -> Vec<Vec<f64>> {
    let mut sorted = loads.to_vec();
    sorted.sort_by(f64::total_cmp);
    let mut parts: Vec<Vec<f64>> = Vec::new();
    for load in sorted {
        match parts.last_mut() {
            Some(part) if part.len() < INSTANCES => part.push(load),
            _ => parts.push(vec![load]),
        }
    }
    parts
}

/// Simulates every missing point of the given slews and loads, a row a slew.
fn fill(run: &ArcRun, engine: &mut Engine, leakage: &CachedLeakage, memo: &mut Memo, slews: &[f64], loads: &[f64]) -> Result<()> {
    for slew in slews {
        let missing: Vec<f64> = loads.iter().copied().filter(|load| !memo.contains_key(&(slew.to_bits(), load.to_bits()))).collect();
        for part in chunks(&missing) {
            for point in run.chunk(engine, leakage, *slew, &part)? {
                memo.insert((slew.to_bits(), point.load_f.to_bits()), point);
            }
        }
    }
    Ok(())
}

const TIMING_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

fn table_value(point: &Point, table: &str) -> f64 {
    match table {
        "cell_rise" => point.rise.delay_s,
        "cell_fall" => point.fall.delay_s,
        "rise_transition" => point.rise.transition_s,
        "fall_transition" => point.fall.transition_s,
        "rise_power" => point.rise.internal_j,
        _ => point.fall.internal_j,
    }
}

fn grid_values(memo: &Memo, slews: &[f64], loads: &[f64], table: &str) -> Result<Vec<Vec<f64>>> {
    slews
        .iter()
        .map(|slew| {
            loads
                .iter()
                .map(|load| {
                    memo.get(&(slew.to_bits(), load.to_bits()))
                        .map(|point| table_value(point, table))
                        .with_context(|| format!("no point at {slew:e} s and {load:e} F"))
                })
                .collect()
        })
        .collect()
}

/// Look-up of every point between grid points against its own run. Returns the summary and the
/// flagged intervals of each axis with their worst ratio.
#[allow(clippy::type_complexity)]
fn between(memo: &Memo, slews: &[f64], loads: &[f64]) -> Result<(Between, Vec<(usize, f64)>, Vec<(usize, f64)>)> {
    let mut summary = Between {
        points: 0,
        worst_ratio: None,
        worst_table: String::new(),
        worst_index_1: None,
        worst_index_2: None,
        worst_measured: None,
        worst_looked_up: None,
        misses: 0,
    };
    let (mut slew_flags, mut load_flags): (BTreeMap<usize, f64>, BTreeMap<usize, f64>) = Default::default();
    let tables: Vec<Vec<Vec<f64>>> = TIMING_TABLES.iter().map(|table| grid_values(memo, slews, loads, table)).collect::<Result<_>>()?;
    let slew_points: Vec<(f64, Option<usize>)> = slews
        .iter()
        .map(|slew| (*slew, None))
        .chain(table::midpoints(slews).into_iter().enumerate().map(|(index, slew)| (slew, Some(index))))
        .collect();
    let load_points: Vec<(f64, Option<usize>)> = loads
        .iter()
        .map(|load| (*load, None))
        .chain(table::midpoints(loads).into_iter().enumerate().map(|(index, load)| (load, Some(index))))
        .collect();
    for (slew, slew_interval) in &slew_points {
        for (load, load_interval) in &load_points {
            if slew_interval.is_none() && load_interval.is_none() {
                continue;
            }
            let point = memo.get(&(slew.to_bits(), load.to_bits())).with_context(|| format!("no point at {slew:e} s and {load:e} F"))?;
            summary.points += 1;
            let mut worst_here = 0.0f64;
            for (name, values) in TIMING_TABLES.iter().zip(&tables) {
                let looked_up = table::interpolate(slews, loads, values, *slew, *load)?;
                let measured = table_value(point, name);
                let ratio = RULE.ratio(looked_up, measured);
                if !ratio.is_finite() {
                    bail!("{name} at {slew:e} s and {load:e} F: look-up {looked_up:e} against run {measured:e} gives no ratio");
                }
                worst_here = worst_here.max(ratio);
                if summary.worst_ratio.is_none_or(|worst| ratio > worst) {
                    summary.worst_ratio = Some(ratio);
                    summary.worst_table = name.to_string();
                    summary.worst_index_1 = Some(*slew);
                    summary.worst_index_2 = Some(*load);
                    summary.worst_measured = Some(measured);
                    summary.worst_looked_up = Some(looked_up);
                }
            }
            if worst_here > 1.0 {
                summary.misses += 1;
                if let Some(interval) = slew_interval {
                    let entry = slew_flags.entry(*interval).or_insert(0.0);
                    *entry = entry.max(worst_here);
                }
                if let Some(interval) = load_interval {
                    let entry = load_flags.entry(*interval).or_insert(0.0);
                    *entry = entry.max(worst_here);
                }
            }
        }
    }
    Ok((summary, slew_flags.into_iter().collect(), load_flags.into_iter().collect()))
}

fn with_midpoints(axis: &[f64]) -> Vec<f64> {
    let mut all = axis.to_vec();
    all.extend(table::midpoints(axis));
    all
}

/// One arc's tables. Nominal grows the kit's grid by the between-point rule; a scenario takes
/// the nominal's final grid and is measured on it alone.
fn arc_tables(
    run: &ArcRun,
    engine: &mut Engine,
    start: (Vec<f64>, Vec<f64>),
    grow: bool,
    units: &Units,
) -> Result<(ArcTables, (Vec<f64>, Vec<f64>))> {
    let leakage = run.leakage(engine)?;
    let mut memo = Memo::new();
    let (kit_slews, kit_loads) = (start.0.len(), start.1.len());
    let (mut slews, mut loads) = start;
    let summary = loop {
        if !grow {
            fill(run, engine, &leakage, &mut memo, &slews, &loads)?;
            break None;
        }
        fill(run, engine, &leakage, &mut memo, &with_midpoints(&slews), &with_midpoints(&loads))?;
        let (summary, slew_flags, load_flags) = between(&memo, &slews, &loads)?;
        let grown_slews = table::add_points(&slews, &slew_flags, &RULE)?;
        let grown_loads = table::add_points(&loads, &load_flags, &RULE)?;
        if grown_slews == slews && grown_loads == loads {
            break Some(summary);
        }
        eprintln!(
            "{} {} arc {}: worst between-point error {} times the bound in {}, grid grows to {} by {}",
            run.cell,
            run.case.name,
            run.arc.related_pin,
            summary.worst_ratio.map_or("no".to_string(), |ratio| format!("{ratio:.2}")),
            summary.worst_table,
            grown_slews.len(),
            grown_loads.len()
        );
        slews = grown_slews;
        loads = grown_loads;
    };
    let scaled = |table: &str, unit: f64| -> Result<Vec<Vec<f64>>> {
        Ok(grid_values(&memo, &slews, &loads, table)?
            .into_iter()
            .map(|row| row.into_iter().map(|value| library::significant(value / unit)).collect())
            .collect())
    };
    let between = match summary {
        Some(summary) => {
            let scaled = |value: Option<f64>, unit: f64| value.map(|value| library::significant(value / unit));
            Between {
                worst_index_1: scaled(summary.worst_index_1, units.time_s),
                worst_index_2: scaled(summary.worst_index_2, units.capacitance_f),
                worst_measured: scaled(summary.worst_measured, units.time_s),
                worst_looked_up: scaled(summary.worst_looked_up, units.time_s),
                worst_ratio: scaled(summary.worst_ratio, 1.0),
                ..summary
            }
        }
        None => Between::not_checked(),
    };
    let tables = ArcTables {
        arc: run.arc.clone(),
        index_1: slews.iter().map(|value| library::significant(value / units.time_s)).collect(),
        index_2: loads.iter().map(|value| library::significant(value / units.capacitance_f)).collect(),
        cell_rise: scaled("cell_rise", units.time_s)?,
        cell_fall: scaled("cell_fall", units.time_s)?,
        rise_transition: scaled("rise_transition", units.time_s)?,
        fall_transition: scaled("fall_transition", units.time_s)?,
        rise_power: scaled("rise_power", units.energy_j)?,
        fall_power: scaled("fall_power", units.energy_j)?,
        added_index_1: slews.len() - kit_slews.min(slews.len()),
        added_index_2: loads.len() - kit_loads.min(loads.len()),
        between,
    };
    Ok((tables, (slews, loads)))
}

/// Progress line of one arc. A scenario's points between grid points are not simulated, so its
/// line gives no figure for them.
pub fn arc_line(cell: &str, case: &str, tables: &ArcTables) -> String {
    let between = &tables.between;
    let checked = match between.worst_ratio {
        Some(ratio) if between.points > 0 => format!("worst between-point error {ratio} times the bound"),
        _ => "not checked between grid points".to_string(),
    };
    format!(
        "{cell} {case} arc {} to {}: {} by {} grid ({} and {} points added), {checked}{}",
        tables.arc.related_pin,
        tables.arc.output,
        tables.index_1.len(),
        tables.index_2.len(),
        tables.added_index_1,
        tables.added_index_2,
        if between.misses > 0 { format!(", {} points still over it", between.misses) } else { String::new() }
    )
}

/// Library units of the tables, in SI.
pub struct Units {
    pub time_s: f64,
    pub capacitance_f: f64,
    pub energy_j: f64,
}

pub fn run(args: Args) -> Result<()> {
    let started = std::time::Instant::now();
    let kit = KitFiles::from_environment()?;
    let records_dir = absolute(&args.records_dir)?;
    let cache_dir = args.cache.as_deref().map(absolute).transpose()?;
    let kit_liberty_path = absolute(&args.kit_liberty)?;

    // inputs
    let cell = Cell::read(&args.cell)?;
    let arcs = arcs::arcs(&cell)?;
    let header = characterise::read_header(&args.header)?;
    let header_units = typed::header(&header).with_context(|| format!("header {}", args.header.display()))?;
    let thresholds = Thresholds::read(&header)?;
    let conditions = header_units
        .operating_conditions
        .first()
        .with_context(|| format!("header {} has no operating_conditions", args.header.display()))?
        .clone();
    let vdd = conditions.voltage * header_units.voltage_unit_v;
    let units = Units {
        time_s: header_units.time_unit_s,
        capacitance_f: header_units.capacitive_load_unit_f,
        energy_j: header_units.capacitive_load_unit_f * header_units.voltage_unit_v * header_units.voltage_unit_v,
    };
    let load_unit = characterise::capacitance::load_unit(&header)?;
    let time_unit = header.attribute("time_unit").map(|value| value.text().to_string()).context("header has no time_unit")?;
    let energy_unit = energy_unit_name(&load_unit)?;
    let kit_library = parser::parse_file(&kit_liberty_path)?;
    let subcircuit = netlist::read_subcircuit(&kit.netlist, &cell.name)?;
    cell.check_against(&subcircuit)?;
    let transistors = subcircuit.transistors()?;
    let extracted_path = absolute(&args.extracted)?;
    let extracted = characterise::read_extracted(&extracted_path, &subcircuit)?;
    let map = device_map::map(&subcircuit, &extracted)?;
    let inputs: Vec<String> = cell.pins.iter().filter(|pin| pin.direction == Direction::Input).map(|pin| pin.name.clone()).collect();

    // scenarios, each checked against both netlists before any run
    let mut cases = vec![Case { name: "nominal".to_string(), scenario: None, extracted_shifts: Vec::new() }];
    for path in &args.scenarios {
        let scenario = Scenario::read(path)?;
        if cases.iter().any(|case| case.name == scenario.name) {
            bail!("scenario {} is given twice", scenario.name);
        }
        let shifts = shift::shifts(&scenario, &cell.name, &transistors)?;
        let extracted_shifts =
            map.extracted_shifts(&shifts).with_context(|| format!("scenario {} on {}", scenario.name, extracted_path.display()))?;
        cases.push(Case { name: scenario.name.clone(), scenario: Some(scenario), extracted_shifts });
    }

    // kit index of every arc
    let mut starts = Vec::new();
    for arc in &arcs {
        starts.push(kit_grid(&kit_library, &cell.name, arc)?);
    }

    // deck and session
    let template_text =
        std::fs::read_to_string(&args.deck).with_context(|| format!("reading deck template {}", args.deck.display()))?;
    let deck = timing_deck(&template_text, &kit, &args.section, &conditions, vdd, &extracted, &cell)?;
    let cache = match &cache_dir {
        Some(folder) => Some(Cache::open(folder)?),
        None => None,
    };
    let opened = match &cache {
        Some(_) => Some(cache::opened_files(&deck, &std::env::current_dir()?)?),
        None => None,
    };
    let mut session = Session::start(&args.run_dir, SPICEINIT)?;
    let ngspice = session.version()?;
    let mut engine = Engine {
        session,
        deck,
        opened,
        cache: cache.as_ref(),
        ngspice: ngspice.clone(),
        transistors: map.extracted_transistors(),
        nominals: Vec::new(),
        loaded: false,
        applied: Vec::new(),
        set: false,
        simulated: 0,
        cached: 0,
    };
    engine.read_nominals(&format!("{} timing nominal delvto", cell.name))?;

    // nominal first, its grids taken by every scenario
    let mut grids: Vec<(Vec<f64>, Vec<f64>)> = starts;
    for case in &cases {
        let case_start = std::time::Instant::now();
        let (simulated, cached) = (engine.simulated, engine.cached);
        engine.plan(&case.extracted_shifts)?;
        let shifts_of_first: Vec<Applied> =
            engine.applied.iter().filter(|item| item.parameter.starts_with(&format!("@m.{}.", instance(0)))).cloned().collect();
        let mut tables = Vec::new();
        let mut next_grids = Vec::new();
        for (arc, grid) in arcs.iter().zip(&grids) {
            let run = ArcRun { cell: &cell.name, case, arc, inputs: &inputs, vdd, thresholds };
            let (arc_table, final_grid) = arc_tables(&run, &mut engine, grid.clone(), case.scenario.is_none(), &units)?;
            eprintln!("{}", arc_line(&cell.name, &case.name, &arc_table));
            tables.push(arc_table);
            next_grids.push(final_grid);
        }
        engine.finish_case()?;
        if case.scenario.is_none() {
            grids = next_grids;
        }
        let record = TimingRecord {
            cell: cell.name.clone(),
            scenario: case.name.clone(),
            scenario_sha256: case.scenario.as_ref().map(|scenario| scenario.sha256.clone()),
            netlist: args.extracted.display().to_string(),
            models: kit.models.display().to_string(),
            section: args.section.clone(),
            ngspice: ngspice.clone(),
            method: method_line(),
            time_unit: time_unit.clone(),
            capacitive_load_unit: load_unit.clone(),
            energy_unit: energy_unit.clone(),
            shifts: shifts_of_first,
            arcs: tables,
            runs_simulated: engine.simulated - simulated,
            runs_cached: engine.cached - cached,
        };
        record.write(&records_dir.join(&case.name).join(format!("{}.json", cell.name)))?;
        eprintln!(
            "{} {}: {} runs simulated, {} from the cache, {:.1} s",
            cell.name,
            case.name,
            record.runs_simulated,
            record.runs_cached,
            case_start.elapsed().as_secs_f64()
        );
    }
    eprintln!(
        "{}: timing of {} cases, {} runs simulated, {} from the cache, {:.1} s",
        cell.name,
        cases.len(),
        engine.simulated,
        engine.cached,
        started.elapsed().as_secs_f64()
    );
    Ok(())
}

/// The energy unit that a capacitive_load_unit implies at 1 V: pF V^2 is pJ, fF V^2 is fJ.
pub fn energy_unit_name(load_unit: &str) -> Result<String> {
    let lower = load_unit.to_ascii_lowercase();
    let Some(count) = lower.strip_suffix("f") else {
        bail!("capacitive_load_unit {load_unit} is not in farads");
    };
    let prefix = count.trim_start_matches(|c: char| c.is_ascii_digit() || c == '.');
    let number = &count[..count.len() - prefix.len()];
    let prefix = match prefix {
        "p" => "p",
        "f" => "f",
        "n" => "n",
        "u" => "u",
        _ => bail!("capacitive_load_unit {load_unit} has no known prefix"),
    };
    Ok(format!("{number}{prefix}J"))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Points of a 2 by 2 grid and its midpoints whose figures are planes, so every look-up
    /// equals its run; `broken` names a point whose cell_fall is NaN.
    fn plane_memo(broken: Option<(f64, f64)>) -> (Memo, Vec<f64>, Vec<f64>) {
        let (slews, loads) = (vec![1e-11, 3e-11], vec![1e-15, 5e-15]);
        let mut memo = Memo::new();
        for slew in [1e-11, 2e-11, 3e-11] {
            for load in [1e-15, 3e-15, 5e-15] {
                let figure = 1e-11 + 0.5 * slew + 2e3 * load;
                let edge = EdgePoint { delay_s: figure, transition_s: 2.0 * figure, supply_j: 0.0, leakage_j: 0.0, load_j: 0.0, internal_j: 0.0 };
                let mut fall = edge.clone();
                if broken == Some((slew, load)) {
                    fall.delay_s = f64::NAN;
                }
                memo.insert((f64::to_bits(slew), f64::to_bits(load)), Point { load_f: load, rise: edge, fall });
            }
        }
        (memo, slews, loads)
    }

    #[test]
    fn between_points_of_planes_agree() {
        let (memo, slews, loads) = plane_memo(None);
        let (summary, slew_flags, load_flags) = between(&memo, &slews, &loads).unwrap();
        assert_eq!(summary.points, 5);
        assert!(summary.worst_ratio.unwrap() < 1e-6);
        assert!(slew_flags.is_empty() && load_flags.is_empty());
    }

    #[test]
    fn run_without_a_figure_fails_at_any_point() {
        for broken in [(2e-11, 1e-15), (2e-11, 3e-15), (3e-11, 3e-15)] {
            let (memo, slews, loads) = plane_memo(Some(broken));
            let error = between(&memo, &slews, &loads).unwrap_err().to_string();
            assert!(error.contains("cell_fall") && error.contains("gives no ratio"), "{error}");
        }
    }

    #[test]
    fn energy_unit_follows_the_load_unit() {
        assert_eq!(energy_unit_name("1pf").unwrap(), "1pJ");
        assert_eq!(energy_unit_name("1ff").unwrap(), "1fJ");
        assert!(energy_unit_name("1ph").is_err());
        assert!(energy_unit_name("1xf").is_err());
    }

    #[test]
    fn straight_ramp_of_a_slew() {
        let thresholds = Thresholds { delay: 0.5, lower: 0.2, upper: 0.8 };
        assert!((thresholds.ramp_s(0.6e-9) - 1e-9).abs() < 1e-21);
    }

    #[test]
    fn row_windows_follow_the_ramp() {
        let (rise, fall, stop) = row_times(1e-9, 3e-9);
        assert_eq!(rise, DELAY_S);
        assert!((fall - (DELAY_S + 5e-9)).abs() < 1e-18);
        assert!((stop - (fall + 5e-9)).abs() < 1e-18);
    }

    #[test]
    fn runs_take_the_lightest_loads_first() {
        let loads = [181e-15, 0.5e-15, 10e-15, 25e-15, 68e-15, 5e-15, 17e-15];
        let parts = chunks(&loads);
        assert_eq!(parts, vec![vec![0.5e-15, 5e-15, 10e-15, 17e-15, 25e-15, 68e-15, 181e-15]]);
        let many: Vec<f64> = (0..20).map(|index| index as f64 * 1e-18).collect();
        let parts = chunks(&many);
        assert_eq!(parts.iter().map(Vec::len).collect::<Vec<_>>(), vec![INSTANCES, 20 - INSTANCES]);
    }

    #[test]
    fn step_follows_the_ramp_within_its_bounds() {
        assert_eq!(max_step_s(1e-12), MIN_MAX_STEP_S);
        assert!((max_step_s(30e-12) - 3e-12).abs() < 1e-24);
        assert_eq!(max_step_s(2.5e-9), MAX_STEP_S);
    }

    #[test]
    fn settling_grows_with_the_heaviest_load_up_to_its_cap() {
        assert!((settle_s(5e-15) - 1.5e-9).abs() < 1e-18);
        assert!((settle_s(50e-15) - 6e-9).abs() < 1e-18);
        assert_eq!(settle_s(0.2e-12), SETTLE_MAX_S);
    }
}
