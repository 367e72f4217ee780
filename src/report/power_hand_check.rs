// ----------------------------------------------------------------------
// power_hand_check.rs  Written internal energy against an ngspice -b run
// ----------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::{batch, direct, text};
use crate::characterise;
use crate::liberty::typed;
use crate::spice::models::section_lines;
use crate::spice::template;
use crate::timing::arcs::{Arc, Sense};
use crate::timing::record::TimingRecord;

pub const TEMPLATE: &str = include_str!("../../decks/direct_power.sp");

/// Allowed difference: this share of the direct run's value or FLOOR_J, whichever is larger.
pub const SHARE: f64 = 0.05;
pub const FLOOR_J: f64 = 0.02e-15;

/// Quiet time before the first edge.
pub const QUIET_S: f64 = 1e-9;
/// Each window runs from the start of its ramp to this long after the ramp's end.
pub const SETTLE_S: f64 = 3e-9;
/// Hold after each ramp, whose last LEAKAGE_S gives the leakage of the state it holds.
pub const HOLD_S: f64 = 12e-9;
pub const LEAKAGE_S: f64 = 6e-9;
/// Run past the last hold, so that no measurement ends on the last time point.
pub const TAIL_S: f64 = 0.5e-9;
/// Largest time step. At 1 ps the fall energy of inv_1 at 0.01 ns and 0.5 fF sat 0.7 % from its
/// value at 0.2 ps, where the gear and trapezoidal methods agreed within 0.03 %.
pub const MAX_STEP_S: f64 = 0.2e-12;
/// Output within this share of the supply from its rail at each window's start and end.
pub const RAIL_SHARE: f64 = 0.01;
/// Largest difference of the related pin's measured slew from the record's, as a share.
pub const SLEW_SHARE: f64 = 0.01;

#[derive(clap::Args)]
pub struct Args {
    /// Timing record of a support cell (build/timing/CASE/CELL.json)
    #[arg(long)]
    pub record: PathBuf,
    /// Library header the record was made with, for the supply, temperature and slew thresholds
    #[arg(long, default_value = "headers/tt_025C_1v80.lib")]
    pub header: PathBuf,
    /// Folder of the ngspice -b run
    #[arg(long)]
    pub run_dir: PathBuf,
}

// ----------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum OutputEdge {
    Rise,
    Fall,
}

impl OutputEdge {
    pub fn name(self) -> &'static str {
        match self {
            OutputEdge::Rise => "rise",
            OutputEdge::Fall => "fall",
        }
    }

    pub fn other(self) -> OutputEdge {
        match self {
            OutputEdge::Rise => OutputEdge::Fall,
            OutputEdge::Fall => OutputEdge::Rise,
        }
    }
}

/// One output edge of the direct run, in J and s.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Direct {
    pub edge: OutputEdge,
    pub supply_j: f64,
    pub leakage_j: f64,
    pub load_j: f64,
    pub window_s: f64,
}

impl Direct {
    /// C V^2 of the load is taken on an output rise only, because a falling output discharges
    /// its load to ground.
    pub fn new(edge: OutputEdge, supply_j: f64, leakage_w: f64, window_s: f64, load_f: f64, vdd: f64) -> Direct {
        let load_j = match edge {
            OutputEdge::Rise => load_f * vdd * vdd,
            OutputEdge::Fall => 0.0,
        };
        Direct { edge, supply_j, leakage_j: leakage_w * window_s, load_j, window_s }
    }

    pub fn internal_j(&self) -> f64 {
        self.supply_j - self.leakage_j - self.load_j
    }
}

/// Largest allowed difference from a direct-run value.
pub fn limit_j(direct_j: f64) -> f64 {
    (SHARE * direct_j.abs()).max(FLOOR_J)
}

/// Whether a written value lies within the limit of the direct run's.
pub fn within(written_j: f64, direct_j: f64) -> bool {
    written_j.is_finite() && direct_j.is_finite() && (written_j - direct_j).abs() <= limit_j(direct_j)
}

/// One output edge's written value against the direct run.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Line {
    pub written_j: f64,
    pub direct: Direct,
}

impl Line {
    pub fn edge(&self) -> OutputEdge {
        self.direct.edge
    }

    pub fn difference_j(&self) -> f64 {
        self.written_j - self.direct.internal_j()
    }

    pub fn passes(&self) -> bool {
        within(self.written_j, self.direct.internal_j())
    }

    pub fn text(&self) -> String {
        let fj = |value: f64| value * 1e15;
        let direct_j = self.direct.internal_j();
        format!(
            "output {}: written {:.4} fJ, direct run {:.4} fJ (supply {:.4} fJ less leakage {:.2e} fJ and C V^2 {:.4} fJ \
             over its own window of the ramp and {:.0} ns, {:.4} ns), difference {:+.4} fJ ({:+.2} %), limit {:.4} fJ: {}",
            self.edge().name(),
            fj(self.written_j),
            fj(direct_j),
            fj(self.direct.supply_j),
            fj(self.direct.leakage_j),
            fj(self.direct.load_j),
            SETTLE_S * 1e9,
            self.direct.window_s * 1e9,
            fj(self.difference_j()),
            100.0 * self.difference_j() / direct_j.abs(),
            fj(limit_j(direct_j)),
            if self.passes() { "passes" } else { "fails" }
        )
    }
}

/// The verdict line, naming each edge past its limit.
pub fn verdict(lines: &[Line]) -> String {
    let failing: Vec<String> = lines
        .iter()
        .filter(|line| !line.passes())
        .map(|line| format!("output {} {:+.4} fJ", line.edge().name(), line.difference_j() * 1e15))
        .collect();
    let bound = format!("{} % or {} fJ", SHARE * 100.0, FLOOR_J * 1e15);
    if lines.len() != 2 {
        format!("Power hand check fails: {} edges compared, not 2", lines.len())
    } else if failing.is_empty() {
        format!("Power hand check passes: both output edges within {bound}")
    } else {
        format!("Power hand check fails: {} past {bound}", failing.join(", "))
    }
}

// ----------------------------------------------------------------------
// Record and header
// ----------------------------------------------------------------------

/// The record's first arc at its first slew and lightest load, in SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub cell: String,
    pub arc: Arc,
    pub slew_s: f64,
    pub load_f: f64,
    pub rise_j: f64,
    pub fall_j: f64,
}

fn table_shape(table: &[Vec<f64>], rows: usize, columns: usize, name: &str) -> Result<()> {
    if table.len() != rows || table.iter().any(|row| row.len() != columns) {
        let lengths: Vec<usize> = table.iter().map(Vec::len).collect();
        bail!("{name} has rows of {lengths:?} values, not {rows} rows of {columns}");
    }
    Ok(())
}

pub fn point(record: &TimingRecord) -> Result<Point> {
    let owner = format!("timing record of {} ({})", record.cell, record.scenario);
    if !record.shifts.is_empty() {
        bail!("{owner} holds {} delvto shifts, and the direct power run has none", record.shifts.len());
    }
    let tables = record.arcs.first().with_context(|| format!("{owner} holds no arc"))?;
    let (Some(slew), Some(load)) = (tables.index_1.first(), tables.index_2.first()) else {
        bail!("{owner} arc {}: empty index", tables.arc.related_pin);
    };
    if !(slew.is_finite() && *slew > 0.0 && load.is_finite() && *load > 0.0) {
        bail!("{owner} arc {}: first slew {slew} and load {load} must be positive", tables.arc.related_pin);
    }
    for (table, name) in [(&tables.rise_power, "rise_power"), (&tables.fall_power, "fall_power")] {
        table_shape(table, tables.index_1.len(), tables.index_2.len(), name).with_context(|| owner.clone())?;
    }

    let time_s = typed::unit_scale(&record.time_unit, "s").with_context(|| format!("{owner} time_unit"))?;
    let load_unit_f = typed::unit_scale(&record.capacitive_load_unit, "f").with_context(|| format!("{owner} capacitive_load_unit"))?;
    let energy_j = typed::unit_scale(&record.energy_unit, "J").with_context(|| format!("{owner} energy_unit"))?;
    Ok(Point {
        cell: record.cell.clone(),
        arc: tables.arc.clone(),
        slew_s: slew * time_s,
        load_f: load * load_unit_f,
        rise_j: tables.rise_power[0][0] * energy_j,
        fall_j: tables.fall_power[0][0] * energy_j,
    })
}

/// Supply, temperature and slew thresholds of a library header.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Corner {
    pub vdd: f64,
    pub temperature: f64,
    /// Lower and upper slew thresholds of a rising and of a falling edge, as shares of the supply
    pub rise: (f64, f64),
    pub fall: (f64, f64),
}

impl Corner {
    pub fn read(path: &Path) -> Result<Corner> {
        let header = characterise::read_header(path)?;
        let units = typed::header(&header).with_context(|| format!("header {}", path.display()))?;
        let conditions =
            units.operating_conditions.first().with_context(|| format!("header {} has no operating_conditions", path.display()))?;
        let share = |name: &str| -> Result<f64> {
            let value = header
                .attribute(name)
                .and_then(|value| value.as_f64())
                .with_context(|| format!("header {} has no number {name}", path.display()))?;
            Ok(value / 100.0)
        };
        let corner = Corner {
            vdd: conditions.voltage * units.voltage_unit_v,
            temperature: conditions.temperature,
            rise: (share("slew_lower_threshold_pct_rise")?, share("slew_upper_threshold_pct_rise")?),
            fall: (share("slew_lower_threshold_pct_fall")?, share("slew_upper_threshold_pct_fall")?),
        };
        for (lower, upper) in [corner.rise, corner.fall] {
            if !(0.0 < lower && lower < upper && upper < 1.0) {
                bail!("header {}: slew thresholds {lower} and {upper} are not ordered inside the swing", path.display());
            }
        }
        if !(corner.vdd > 0.0) {
            bail!("header {}: supply of {} V", path.display(), corner.vdd);
        }
        Ok(corner)
    }
}

/// A kit path as a record names it, a leading $PDK_ROOT taken from the environment.
pub fn kit_path(named: &str) -> Result<PathBuf> {
    let path = match named.strip_prefix("$PDK_ROOT/") {
        Some(rest) => {
            let root = std::env::var_os("PDK_ROOT").filter(|root| !root.is_empty());
            let Some(root) = root else { bail!("PDK_ROOT is not set, so {named} cannot be found") };
            PathBuf::from(root).join(rest)
        }
        None => PathBuf::from(named),
    };
    text::existing(&path)
}

// ----------------------------------------------------------------------
// Deck
// ----------------------------------------------------------------------

/// Times of the run, in s. The related pin rises at up_start_s and falls at down_start_s.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Plan {
    pub up_ramp_s: f64,
    pub down_ramp_s: f64,
    pub up_start_s: f64,
    pub down_start_s: f64,
    pub hold_end_s: f64,
}

impl Plan {
    /// Straight ramps whose time between the slew thresholds is `slew_s`.
    pub fn new(slew_s: f64, corner: &Corner) -> Plan {
        let up_ramp_s = slew_s / (corner.rise.1 - corner.rise.0);
        let down_ramp_s = slew_s / (corner.fall.1 - corner.fall.0);
        let down_start_s = QUIET_S + up_ramp_s + HOLD_S;
        Plan { up_ramp_s, down_ramp_s, up_start_s: QUIET_S, down_start_s, hold_end_s: down_start_s + down_ramp_s + HOLD_S }
    }

    pub fn window(&self, related_rising: bool) -> (f64, f64) {
        if related_rising {
            (self.up_start_s, self.up_start_s + self.up_ramp_s + SETTLE_S)
        } else {
            (self.down_start_s, self.down_start_s + self.down_ramp_s + SETTLE_S)
        }
    }

    /// End of the hold that follows each edge, over which the leakage is the mean.
    pub fn leakage_span(&self, related_rising: bool) -> (f64, f64) {
        let end = if related_rising { self.down_start_s } else { self.hold_end_s };
        (end - LEAKAGE_S, end)
    }

    pub fn stop_s(&self) -> f64 {
        self.hold_end_s + TAIL_S
    }
}

fn direction(related_rising: bool) -> &'static str {
    if related_rising {
        "up"
    } else {
        "down"
    }
}

fn hold(related_rising: bool) -> &'static str {
    if related_rising {
        "high"
    } else {
        "low"
    }
}

/// Names of every `.meas` result the deck prints.
pub fn measure_names() -> Vec<String> {
    let mut names = Vec::new();
    for rising in [true, false] {
        let (edge, level) = (direction(rising), hold(rising));
        names.push(format!("slew_{edge}"));
        for name in ["q_vpwr", "q_vpb", "out_start", "out_end"] {
            names.push(format!("{name}_{edge}"));
        }
        for name in ["i_vpwr", "i_vpb"] {
            names.push(format!("{name}_{level}"));
        }
    }
    names
}

fn input_node(pin: &str) -> String {
    format!("in_{}", pin.to_ascii_lowercase())
}

/// Files the run reads in place.
#[derive(Debug, Clone)]
pub struct Files {
    pub models: PathBuf,
    pub section: String,
    pub netlist: PathBuf,
}

/// One instance of the cell on its own VPWR and VPB sources, the related pin on a straight ramp
/// up and back down, the side pins held at the arc's levels.
pub fn deck(point: &Point, corner: &Corner, plan: &Plan, files: &Files, ports: &[String]) -> Result<String> {
    let vdd = corner.vdd;
    let arc = &point.arc;
    let level = |high: bool| if high { vdd } else { 0.0 };

    let supplies = [("VPWR", vdd), ("VPB", vdd), ("VGND", 0.0), ("VNB", 0.0)];
    let mut supply_lines = String::new();
    for (name, value) in supplies {
        let lower = name.to_ascii_lowercase();
        writeln!(supply_lines, "v{lower} {lower} 0 {value:e}")?;
    }

    // instance nodes and sources
    let mut nodes = Vec::new();
    let mut inputs = String::new();
    let mut driven = Vec::new();
    for port in ports {
        if let Some((name, _)) = supplies.iter().find(|(name, _)| port.eq_ignore_ascii_case(name)) {
            nodes.push(name.to_ascii_lowercase());
        } else if *port == arc.output {
            nodes.push("out".to_string());
        } else if *port == arc.related_pin {
            let node = input_node(port);
            let (up, down) = (plan.up_start_s, plan.down_start_s);
            let (up_end, down_end) = (up + plan.up_ramp_s, down + plan.down_ramp_s);
            writeln!(inputs, "v{node} {node} 0 pwl(0 0 {up:e} 0 {up_end:e} {vdd:e} {down:e} {vdd:e} {down_end:e} 0)")?;
            nodes.push(input_node(port));
            driven.push(port.as_str());
        } else if let Some(high) = arc.side.get(port) {
            let node = input_node(port);
            writeln!(inputs, "v{node} {node} 0 {:e}", level(*high))?;
            nodes.push(input_node(port));
            driven.push(port.as_str());
        } else {
            bail!("{} port {port} is neither a supply, the output {} nor an input of arc {}", point.cell, arc.output, arc.related_pin);
        }
    }
    for pin in std::iter::once(&arc.related_pin).chain(arc.side.keys()).chain(std::iter::once(&arc.output)) {
        if !ports.contains(pin) {
            bail!("{} in {} has no port {pin}", point.cell, files.netlist.display());
        }
    }
    if driven.len() != 1 + arc.side.len() {
        bail!("arc {} of {} names its related pin among its side pins", arc.related_pin, point.cell);
    }
    let cell = format!("x1 {} {}\ncload out 0 {:e}", nodes.join(" "), point.cell, point.load_f);

    // measurements
    let related = input_node(&arc.related_pin);
    let mut slews = String::new();
    let mut windows = String::new();
    let mut holds = String::new();
    for rising in [true, false] {
        let edge = direction(rising);
        let (lower, upper) = if rising { corner.rise } else { corner.fall };
        let (first, second, way) = if rising { (lower, upper, "rise") } else { (upper, lower, "fall") };
        writeln!(
            slews,
            ".meas tran slew_{edge} trig v({related}) val={:e} {way}=1 targ v({related}) val={:e} {way}=1",
            first * vdd,
            second * vdd
        )?;
        let (start, end) = plan.window(rising);
        for supply in ["vpwr", "vpb"] {
            writeln!(windows, ".meas tran q_{supply}_{edge} integ i(v{supply}) from={start:e} to={end:e}")?;
        }
        writeln!(windows, ".meas tran out_start_{edge} find v(out) at={start:e}")?;
        writeln!(windows, ".meas tran out_end_{edge} find v(out) at={end:e}")?;
        let (from, to) = plan.leakage_span(rising);
        for supply in ["vpwr", "vpb"] {
            writeln!(holds, ".meas tran i_{supply}_{} avg i(v{supply}) from={from:e} to={to:e}", hold(rising))?;
        }
    }

    let side: Vec<String> = arc.side.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect();
    let values: BTreeMap<&str, String> = [
        (
            "title",
            format!(
                "{} {} to {}, side {}, slew {:e} s, load {:e} F",
                point.cell,
                arc.related_pin,
                arc.output,
                if side.is_empty() { "none".to_string() } else { side.join(" ") },
                point.slew_s,
                point.load_f
            ),
        ),
        ("models", section_lines(&files.models, &files.section)?),
        ("netlist", files.netlist.display().to_string()),
        ("temperature", format!("{}", corner.temperature)),
        ("supplies", supply_lines.trim_end().to_string()),
        ("inputs", inputs.trim_end().to_string()),
        ("cell", cell),
        ("step", format!("{MAX_STEP_S:e}")),
        ("stop", format!("{:e}", plan.stop_s())),
        ("max_step", format!("{MAX_STEP_S:e}")),
        ("slews", slews.trim_end().to_string()),
        ("windows", windows.trim_end().to_string()),
        ("holds", holds.trim_end().to_string()),
    ]
    .into_iter()
    .collect();
    template::fill(TEMPLATE, &values)
}

// ----------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------

/// The `.meas` results that ngspice printed (NAME = VALUE ...), each named exactly once.
pub fn results(log: &[String], names: &[String]) -> Result<BTreeMap<String, f64>> {
    let mut found = BTreeMap::new();
    for name in names {
        let mut values = Vec::new();
        for line in log {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() >= 3 && words[0].eq_ignore_ascii_case(name) && words[1] == "=" {
                values.push(words[2]);
            }
        }
        let word = match values.as_slice() {
            [one] => *one,
            [] => bail!("ngspice printed no result for .meas {name}"),
            _ => bail!("ngspice printed {} results for .meas {name}", values.len()),
        };
        let value: f64 = word.parse().map_err(|_| anyhow::anyhow!(".meas {name} gave \"{word}\", not a number"))?;
        if !value.is_finite() {
            bail!(".meas {name} gave {word}");
        }
        found.insert(name.clone(), value);
    }
    Ok(found)
}

/// One window of the direct run, as measured.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub related_rising: bool,
    pub output_start_v: f64,
    pub output_end_v: f64,
    pub supply_j: f64,
    pub leakage_w: f64,
    pub window_s: f64,
}

/// Both windows from the results, with the related pin's slews checked against the record's.
pub fn windows(results: &BTreeMap<String, f64>, point: &Point, corner: &Corner, plan: &Plan) -> Result<[Window; 2]> {
    let get = |name: String| results.get(&name).copied().with_context(|| format!("no result for .meas {name}"));
    let mut found = Vec::new();
    for rising in [true, false] {
        let edge = direction(rising);
        let slew = get(format!("slew_{edge}"))?;
        if (slew - point.slew_s).abs() > SLEW_SHARE * point.slew_s {
            bail!("related pin {} ramps {edge} in {slew:e} s between its slew thresholds, not {:e} s", point.arc.related_pin, point.slew_s);
        }
        let supply_j = -corner.vdd * (get(format!("q_vpwr_{edge}"))? + get(format!("q_vpb_{edge}"))?);
        let level = hold(rising);
        let leakage_w = -corner.vdd * (get(format!("i_vpwr_{level}"))? + get(format!("i_vpb_{level}"))?);
        if !(leakage_w >= 0.0) {
            bail!("mean supply power at the end of the hold with {} {level} is {leakage_w:e} W", point.arc.related_pin);
        }
        let (start, end) = plan.window(rising);
        found.push(Window {
            related_rising: rising,
            output_start_v: get(format!("out_start_{edge}"))?,
            output_end_v: get(format!("out_end_{edge}"))?,
            supply_j,
            leakage_w,
            window_s: end - start,
        });
    }
    Ok([found[0], found[1]])
}

/// The output edge of a window that starts on one rail and ends on the other.
pub fn output_edge(start_v: f64, end_v: f64, vdd: f64) -> Result<OutputEdge> {
    let near = |value: f64, rail: f64| (value - rail).abs() <= RAIL_SHARE * vdd;
    if near(start_v, 0.0) && near(end_v, vdd) {
        Ok(OutputEdge::Rise)
    } else if near(start_v, vdd) && near(end_v, 0.0) {
        Ok(OutputEdge::Fall)
    } else {
        bail!("output goes from {start_v:.4} V to {end_v:.4} V, not from one rail to the other within {} %", RAIL_SHARE * 100.0)
    }
}

/// The output edge that the arc's sense gives for a rising related pin.
pub fn edge_of_rising_input(sense: Sense) -> Result<OutputEdge> {
    match sense {
        Sense::PositiveUnate => Ok(OutputEdge::Rise),
        Sense::NegativeUnate => Ok(OutputEdge::Fall),
        Sense::NonUnate => bail!("a non-unate arc gives no single output edge"),
    }
}

/// The written value of each output edge against the window in which the deck saw it, rise
/// first. An output that moves against the arc's sense fails.
pub fn lines(point: &Point, windows: &[Window; 2], corner: &Corner) -> Result<Vec<Line>> {
    let expected_up = edge_of_rising_input(point.arc.sense)?;
    let mut lines = Vec::new();
    for window in windows {
        let pin = format!("{} {}", point.arc.related_pin, if window.related_rising { "rising" } else { "falling" });
        let seen = output_edge(window.output_start_v, window.output_end_v, corner.vdd).with_context(|| format!("with {pin}"))?;
        let expected = if window.related_rising { expected_up } else { expected_up.other() };
        if seen != expected {
            bail!(
                "with {pin} the deck sees the output {}, and the arc's sense {} gives {}",
                seen.name(),
                point.arc.sense.liberty(),
                expected.name()
            );
        }
        let written_j = match seen {
            OutputEdge::Rise => point.rise_j,
            OutputEdge::Fall => point.fall_j,
        };
        let direct = Direct::new(seen, window.supply_j, window.leakage_w, window.window_s, point.load_f, corner.vdd);
        lines.push(Line { written_j, direct });
    }
    lines.sort_by_key(|line| line.edge() != OutputEdge::Rise);
    Ok(lines)
}

// ----------------------------------------------------------------------
// Run
// ----------------------------------------------------------------------

/// The netlist that the record names, as an absolute path for the run folder.
pub fn record_netlist(record: &TimingRecord) -> Result<PathBuf> {
    text::existing(Path::new(&record.netlist)).with_context(|| {
        format!("netlist {} that the timing of {} was measured on is missing (make {})", record.netlist, record.cell, record.netlist)
    })
}

pub fn check(record: &TimingRecord, corner: &Corner, folder: &Path) -> Result<Vec<Line>> {
    let point = point(record)?;
    let files = Files {
        models: kit_path(&record.models).context("model library of the record")?,
        section: record.section.clone(),
        netlist: record_netlist(record)?,
    };
    let ports = direct::read_ports(&files.netlist, &record.cell)?.ports;
    let plan = Plan::new(point.slew_s, corner);
    let deck = deck(&point, corner, &plan, &files, &ports)?;

    let log = batch::run(folder, "power", &deck, &[])?;
    let results = results(&log, &measure_names()).with_context(|| format!("in {}", folder.join("power.log").display()))?;
    let windows = windows(&results, &point, corner, &plan)?;
    lines(&point, &windows, corner)
}

pub fn run(args: Args) -> Result<()> {
    let record = TimingRecord::read(&args.record)?;
    let corner = Corner::read(&args.header)?;
    let point = point(&record)?;
    println!(
        "{} ({}) arc {} to {} {}, slew {:.4} ns, load {:.4} fF, record {}, direct run by {} -b on {}",
        record.cell,
        record.scenario,
        point.arc.related_pin,
        point.arc.output,
        point.arc.sense.liberty(),
        point.slew_s * 1e9,
        point.load_f * 1e15,
        text::shown(&args.record),
        batch::version()?,
        record.netlist
    );

    let lines = check(&record, &corner, &args.run_dir).with_context(|| format!("power hand check of {}", record.cell))?;
    for line in &lines {
        println!("{}", line.text());
    }
    let verdict = verdict(&lines);
    println!("{verdict}");
    if lines.len() != 2 || !lines.iter().all(Line::passes) {
        bail!("{verdict}");
    }
    Ok(())
}
