// ----------------------------------------------------------------------
// direct_timing.rs  Timing tables and WPE shifts against ngspice -b
// ----------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::power_hand_check::{self as power, Corner, Files};
use super::{batch, direct, direct_runs, direct_wpe, text};
use crate::characterise;
use crate::liberty::typed;
use crate::spice::device_map::{self, DeviceMap};
use crate::spice::models::section_lines;
use crate::spice::netlist::{self, Subcircuit};
use crate::spice::template;
use crate::timing::arcs::Arc;
use crate::timing::record::{ArcTables, TimingRecord};
use crate::timing::table;
use crate::wpe::scenario::{DeviceParameters, Placement, Polarity, Scenario};

pub const TEMPLATE: &str = include_str!("../../decks/direct_timing.sp");

/// Value bound: this share of the run's value or VALUE_FLOOR_S, whichever is larger.
pub const VALUE_SHARE: f64 = 0.05;
pub const VALUE_FLOOR_S: f64 = 2e-12;
/// Shift bound: this share of the run's shift or SHIFT_FLOOR_S, whichever is larger.
pub const SHIFT_SHARE: f64 = 0.10;
pub const SHIFT_FLOOR_S: f64 = 0.5e-12;
/// Largest difference between a record's dVth and the one that ngspice evaluates.
pub const DVTH_TOLERANCE_V: f64 = 1e-6;

/// Quiet time before the first edge.
pub const QUIET_S: f64 = 0.5e-9;
/// Settling after each ramp: a base and a time per farad of the heaviest load of the deck.
pub const SETTLE_BASE_S: f64 = 1e-9;
pub const SETTLE_PER_F: f64 = 1e5;
/// Run past the last window, so that no measurement ends on the last time point.
pub const TAIL_S: f64 = 0.1e-9;
/// Largest time step. Against a 0.5 ps run of inv_1 under wpe_p3, a 2 ps step moved a delay or
/// transition by at most 0.055 ps and a shift by 0.037 ps (0.013 and 0.003 ps at 1 ps). The four
/// cells under three scenarios took 60 s of CPU at 2 ps and 87 s at 1 ps, against a budget of 90 s.
pub const MAX_STEP_S: f64 = 2e-12;
/// Output within this share of the supply from its rail before each edge and at the end.
pub const RAIL_SHARE: f64 = 0.01;
/// Largest difference of a related pin's measured slew from the point's, as a share.
pub const SLEW_SHARE: f64 = 0.01;

#[derive(clap::Args)]
pub struct Args {
    /// Timing record (build/timing/CASE/CELL.json), nominal and each scenario's, repeated
    #[arg(long = "record", required = true)]
    pub records: Vec<PathBuf>,
    /// Scenario file of the scenario records, repeated
    #[arg(long = "scenario")]
    pub scenarios: Vec<PathBuf>,
    /// Library header the records were made with, for the supply, temperature and thresholds
    #[arg(long, default_value = "headers/tt_025C_1v80.lib")]
    pub header: PathBuf,
    /// Parent of the run folders, one a cell
    #[arg(long)]
    pub run_dir: PathBuf,
    /// Report to write
    #[arg(long)]
    pub report: PathBuf,
    /// Run that writes the report, named on its first line (for example `make test` on the CI sample)
    #[arg(long)]
    pub made_by: Option<String>,
    /// Every check at every point, one a row, written with the report and not committed
    #[arg(long)]
    pub csv: PathBuf,
    /// Cells run at once, each one ngspice process
    #[arg(long, default_value_t = 1)]
    pub jobs: usize,
}

// ----------------------------------------------------------------------
// Bounds
// ----------------------------------------------------------------------

pub fn value_bound_s(run_s: f64) -> f64 {
    (VALUE_SHARE * run_s.abs()).max(VALUE_FLOOR_S)
}

pub fn shift_bound_s(run_shift_s: f64) -> f64 {
    (SHIFT_SHARE * run_shift_s.abs()).max(SHIFT_FLOOR_S)
}

/// Error over bound; a value that is not a number counts as an infinite miss.
fn ratio(written: f64, run: f64, bound: f64) -> f64 {
    let ratio = (written - run).abs() / bound;
    if ratio.is_finite() {
        ratio
    } else {
        f64::INFINITY
    }
}

// ----------------------------------------------------------------------
// Tables, points and checks
// ----------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Table {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
}

pub const TABLES: [Table; 4] = [Table::CellRise, Table::CellFall, Table::RiseTransition, Table::FallTransition];

impl Table {
    pub fn name(self) -> &'static str {
        match self {
            Table::CellRise => "cell_rise",
            Table::CellFall => "cell_fall",
            Table::RiseTransition => "rise_transition",
            Table::FallTransition => "fall_transition",
        }
    }

    pub fn values(self, tables: &ArcTables) -> &Vec<Vec<f64>> {
        match self {
            Table::CellRise => &tables.cell_rise,
            Table::CellFall => &tables.cell_fall,
            Table::RiseTransition => &tables.rise_transition,
            Table::FallTransition => &tables.fall_transition,
        }
    }

    pub fn of(self, edges: &Edges) -> f64 {
        match self {
            Table::CellRise => edges.cell_rise_s,
            Table::CellFall => edges.cell_fall_s,
            Table::RiseTransition => edges.rise_transition_s,
            Table::FallTransition => edges.fall_transition_s,
        }
    }
}

/// Where a point sits: the second grid point of both axes, the midpoint of the second interval
/// of both axes or of the last, or a point of DRAWN.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Place {
    Grid,
    Second,
    Last,
    Drawn,
}

impl Place {
    pub fn name(self) -> &'static str {
        match self {
            Place::Grid => "grid",
            Place::Second => "second",
            Place::Last => "last",
            Place::Drawn => "drawn",
        }
    }

    /// A shift is held to its bound on the grid only. Between grid points the written shift is a
    /// difference of two look-ups, whose interpolation error can pass 0.5 ps on a slew of a few
    /// hundred ps (inv_1's fall transition in its last interval: 1.9 ps), so it is reported there.
    pub fn gates_shift(self) -> bool {
        self == Place::Grid
    }
}

/// The three points of an arc, in the record's units. Each axis needs four points, because with
/// three its second interval is its last.
pub fn points(index_1: &[f64], index_2: &[f64]) -> Result<[(Place, f64, f64); 3]> {
    for (axis, name) in [(index_1, "index_1"), (index_2, "index_2")] {
        if axis.len() < 4 {
            bail!("{name} holds {} points, and the second and last intervals need at least 4", axis.len());
        }
        if axis.iter().any(|value| !(value.is_finite() && *value > 0.0)) || axis.windows(2).any(|pair| !(pair[1] > pair[0])) {
            bail!("{name} {axis:?} is not positive and strictly increasing");
        }
    }
    let middle = |axis: &[f64], interval: usize| 0.5 * (axis[interval] + axis[interval + 1]);
    let (last_1, last_2) = (index_1.len() - 2, index_2.len() - 2);
    Ok([
        (Place::Grid, index_1[1], index_2[1]),
        (Place::Second, middle(index_1, 1), middle(index_2, 1)),
        (Place::Last, middle(index_1, last_1), middle(index_2, last_2)),
    ])
}

/// One fixed point of one arc, checked besides the three of `points`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DrawnPoint {
    pub cell: &'static str,
    pub related_pin: &'static str,
    pub output: &'static str,
    pub slew_s: f64,
    pub load_f: f64,
}

impl DrawnPoint {
    pub fn arc_name(&self) -> String {
        format!("{} to {}", self.related_pin, self.output)
    }

    /// The point in the record's units, which must lie on the arc's grid.
    pub fn on_grid(&self, index_1: &[f64], index_2: &[f64], time_s: f64, load_f: f64) -> Result<(f64, f64)> {
        let point = (self.slew_s / time_s, self.load_f / load_f);
        for (value, axis, name) in [(point.0, index_1, "index_1"), (point.1, index_2, "index_2")] {
            let (Some(first), Some(last)) = (axis.first(), axis.last()) else {
                bail!("drawn point of {} {} finds an empty {name}", self.cell, self.arc_name());
            };
            if !(*first <= value && value <= *last) {
                bail!(
                    "drawn point of {} {} at {} ns and {} pF lies outside the grid: {name} {value:.6} is not within {first} to {last}",
                    self.cell,
                    self.arc_name(),
                    self.slew_s * 1e9,
                    self.load_f * 1e12
                );
            }
        }
        Ok(point)
    }
}

// Drawn at random over the support arcs (seed 20261221). The shift of nor2_1's B rise transition
// under wpe_p3 bends inside its interval here, so its written shift read +15.79 ps against
// +13.52 ps in a run of its own, while the four grid points around it agreed with that run to
// 0.02 ps.
pub const DRAWN: [DrawnPoint; 1] =
    [DrawnPoint { cell: "sky130_fd_sc_hd__nor2_1", related_pin: "B", output: "Y", slew_s: 1.3403e-9, load_f: 16.888e-15 }];

/// The four figures of one instance, in s.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edges {
    pub cell_rise_s: f64,
    pub cell_fall_s: f64,
    pub rise_transition_s: f64,
    pub fall_transition_s: f64,
}

/// A scenario table's change from nominal against the run's.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Shift {
    pub written_s: f64,
    pub run_s: f64,
}

impl Shift {
    pub fn error_s(&self) -> f64 {
        self.written_s - self.run_s
    }

    pub fn ratio(&self) -> f64 {
        ratio(self.written_s, self.run_s, shift_bound_s(self.run_s))
    }
}

/// One table at one point of one arc in one case. Nominal compares its value only.
#[derive(Debug, Clone, PartialEq)]
pub struct Check {
    pub cell: String,
    pub case: String,
    pub arc: String,
    pub place: Place,
    pub table: Table,
    /// The point's slew and load
    pub slew_s: f64,
    pub load_f: f64,
    pub written_s: f64,
    pub run_s: f64,
    pub shift: Option<Shift>,
}

impl Check {
    pub fn error_s(&self) -> f64 {
        self.written_s - self.run_s
    }

    pub fn value_ratio(&self) -> f64 {
        ratio(self.written_s, self.run_s, value_bound_s(self.run_s))
    }

    pub fn shift_ratio(&self) -> Option<f64> {
        self.shift.map(|shift| shift.ratio())
    }

    /// The larger ratio, and whether it is the shift's.
    pub fn worst(&self) -> (f64, bool) {
        let value = self.value_ratio();
        match self.shift_ratio() {
            Some(shift) if shift > value => (shift, true),
            _ => (value, false),
        }
    }

    pub fn passes(&self) -> bool {
        self.value_ratio() <= 1.0 && (!self.place.gates_shift() || self.shift_ratio().is_none_or(|ratio| ratio <= 1.0))
    }

    /// A shift over its bound between grid points, reported and not gated.
    pub fn listed_shift_miss(&self) -> bool {
        !self.place.gates_shift() && self.shift_ratio().is_some_and(|ratio| ratio > 1.0)
    }

    pub fn label(&self) -> String {
        format!("{} {} {} {} point {}", short(&self.cell), self.case, self.arc, self.place.name(), self.table.name())
    }

    pub fn miss_text(&self) -> String {
        let ps = |seconds: f64| seconds * 1e12;
        let mut parts = Vec::new();
        if self.value_ratio() > 1.0 {
            parts.push(format!(
                "value written {:.2} ps, run {:.2} ps, error {:+.2} ps over {:.2} ps",
                ps(self.written_s),
                ps(self.run_s),
                ps(self.error_s()),
                ps(value_bound_s(self.run_s))
            ));
        }
        if let Some(shift) = self.shift.filter(|shift| shift.ratio() > 1.0) {
            parts.push(format!(
                "shift written {:+.2} ps, run {:+.2} ps, error {:+.2} ps over {:.2} ps",
                ps(shift.written_s),
                ps(shift.run_s),
                ps(shift.error_s()),
                ps(shift_bound_s(shift.run_s))
            ));
        }
        format!(
            "{}: {}, ratio {:.3}, at {:.6} ns and {:.6} pF",
            self.label(),
            parts.join(", "),
            self.worst().0,
            self.slew_s * 1e9,
            self.load_f * 1e12
        )
    }
}

/// The check of largest ratio; of equal ratios the first.
pub fn worst(checks: &[Check]) -> Option<&Check> {
    let mut found: Option<&Check> = None;
    for check in checks {
        if found.is_none_or(|best| check.worst().0 > best.worst().0) {
            found = Some(check);
        }
    }
    found
}

/// A record's dVth of one extracted device against the one ngspice evaluated.
#[derive(Debug, Clone, PartialEq)]
pub struct DvthCheck {
    pub cell: String,
    pub case: String,
    pub extracted: String,
    pub kit: String,
    pub device: String,
    pub record_v: f64,
    pub run_v: f64,
}

impl DvthCheck {
    pub fn passes(&self) -> bool {
        (self.record_v - self.run_v).abs() <= DVTH_TOLERANCE_V
    }

    pub fn miss_text(&self) -> String {
        format!(
            "{} {} {} (kit {}): record dVth {:.4} mV, ngspice {:.4} mV",
            short(&self.cell),
            self.case,
            self.extracted,
            self.kit,
            self.record_v * 1e3,
            self.run_v * 1e3
        )
    }
}

fn short(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

// ----------------------------------------------------------------------
// Header
// ----------------------------------------------------------------------

/// Supply, temperature and thresholds as shares of the supply, equal for both edges.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Levels {
    pub vdd: f64,
    pub temperature: f64,
    pub delay: f64,
    pub lower: f64,
    pub upper: f64,
}

impl Levels {
    pub fn read(path: &Path) -> Result<Levels> {
        let corner = Corner::read(path)?;
        if corner.rise != corner.fall {
            bail!("header {}: rise slew thresholds {:?} differ from fall {:?}", path.display(), corner.rise, corner.fall);
        }
        let header = characterise::read_header(path)?;
        let mut shares = Vec::new();
        for name in ["input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall"] {
            let value = header
                .attribute(name)
                .and_then(|value| value.as_f64())
                .with_context(|| format!("header {} has no number {name}", path.display()))?;
            shares.push(value / 100.0);
        }
        if shares.iter().any(|share| *share != shares[0]) || !(0.0 < shares[0] && shares[0] < 1.0) {
            bail!("header {}: delay thresholds {shares:?} are not one share inside the swing", path.display());
        }
        Ok(Levels { vdd: corner.vdd, temperature: corner.temperature, delay: shares[0], lower: corner.rise.0, upper: corner.rise.1 })
    }

    /// Full time of a straight ramp whose lower-to-upper time is `slew_s`.
    pub fn ramp_s(&self, slew_s: f64) -> f64 {
        slew_s / (self.upper - self.lower)
    }
}

// ----------------------------------------------------------------------
// Records and scenarios
// ----------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct ScenarioCase {
    pub scenario: Scenario,
    pub record: TimingRecord,
    pub path: PathBuf,
}

/// Every record of one cell.
#[derive(Debug, Clone)]
pub struct CellInputs {
    pub nominal: TimingRecord,
    pub nominal_path: PathBuf,
    pub cases: Vec<ScenarioCase>,
}

impl CellInputs {
    pub fn cell(&self) -> &str {
        &self.nominal.cell
    }
}

fn table_shape(tables: &ArcTables, owner: &str) -> Result<()> {
    for table in TABLES {
        let values = table.values(tables);
        if values.len() != tables.index_1.len() || values.iter().any(|row| row.len() != tables.index_2.len()) {
            let lengths: Vec<usize> = values.iter().map(Vec::len).collect();
            bail!(
                "{owner} arc {}: {} has rows of {lengths:?} values, not {} rows of {}",
                tables.arc.related_pin,
                table.name(),
                tables.index_1.len(),
                tables.index_2.len()
            );
        }
        if values.iter().flatten().any(|value| !value.is_finite()) {
            bail!("{owner} arc {}: {} holds a value that is not a number", tables.arc.related_pin, table.name());
        }
    }
    Ok(())
}

/// Fails unless a scenario record was made on the nominal's netlist, models and grid.
fn same_grid(nominal: &TimingRecord, other: &TimingRecord) -> Result<()> {
    let owner = format!("record of {} under {}", other.cell, other.scenario);
    for (name, first, second) in [
        ("netlist", &nominal.netlist, &other.netlist),
        ("models", &nominal.models, &other.models),
        ("section", &nominal.section, &other.section),
        ("time_unit", &nominal.time_unit, &other.time_unit),
        ("capacitive_load_unit", &nominal.capacitive_load_unit, &other.capacitive_load_unit),
    ] {
        if first != second {
            bail!("{owner} gives {name} {second}, the nominal record {first}");
        }
    }
    if nominal.arcs.len() != other.arcs.len() {
        bail!("{owner} holds {} arcs, the nominal record {}", other.arcs.len(), nominal.arcs.len());
    }
    for (first, second) in nominal.arcs.iter().zip(&other.arcs) {
        if first.arc != second.arc || first.index_1 != second.index_1 || first.index_2 != second.index_2 {
            bail!("{owner} arc {} differs from the nominal record's in its arc or index", second.arc.related_pin);
        }
    }
    Ok(())
}

/// Groups the records by cell, each with its nominal and one record a scenario given. A record
/// of a scenario not given, a hash that differs from the file's, a second record of a case, or
/// a missing one fails.
pub fn pair(records: Vec<(PathBuf, TimingRecord)>, scenarios: &[Scenario]) -> Result<Vec<CellInputs>> {
    for (index, scenario) in scenarios.iter().enumerate() {
        if scenarios[..index].iter().any(|other| other.name == scenario.name) {
            bail!("scenario {} is given twice", scenario.name);
        }
    }

    // each record checked against its scenario file
    let mut cells: Vec<String> = Vec::new();
    let mut by_case: BTreeMap<(String, String), (PathBuf, TimingRecord)> = BTreeMap::new();
    for (path, record) in records {
        let owner = format!("timing record {}", path.display());
        if record.arcs.is_empty() {
            bail!("{owner} holds no arc");
        }
        for tables in &record.arcs {
            table_shape(tables, &owner)?;
        }
        if record.scenario == "nominal" {
            if record.scenario_sha256.is_some() || !record.shifts.is_empty() {
                bail!("{owner} is nominal but names a scenario hash or holds shifts");
            }
        } else {
            let scenario = scenarios
                .iter()
                .find(|scenario| scenario.name == record.scenario)
                .with_context(|| format!("{owner} was made under {}, which no --scenario gives", record.scenario))?;
            match &record.scenario_sha256 {
                None => bail!("{owner} names no scenario SHA-256"),
                Some(hash) if !hash.eq_ignore_ascii_case(&scenario.sha256) => bail!(
                    "{owner} was made with scenario SHA-256 {hash}, and {} is {}",
                    scenario.path.display(),
                    scenario.sha256
                ),
                Some(_) => {}
            }
        }
        if !cells.contains(&record.cell) {
            cells.push(record.cell.clone());
        }
        let key = (record.cell.clone(), record.scenario.clone());
        if let Some((first, _)) = by_case.get(&key) {
            bail!("{} and {} are both records of {} under {}", first.display(), path.display(), key.0, key.1);
        }
        by_case.insert(key, (path, record));
    }

    // one nominal and one record a scenario for every cell
    let mut inputs = Vec::new();
    for cell in cells {
        let (nominal_path, nominal) = by_case
            .remove(&(cell.clone(), "nominal".to_string()))
            .with_context(|| format!("no nominal timing record of {cell} is given"))?;
        let mut cases = Vec::new();
        for scenario in scenarios {
            let (path, record) = by_case
                .remove(&(cell.clone(), scenario.name.clone()))
                .with_context(|| format!("no timing record of {cell} under {} is given", scenario.name))?;
            same_grid(&nominal, &record)?;
            cases.push(ScenarioCase { scenario: scenario.clone(), record, path });
        }
        inputs.push(CellInputs { nominal, nominal_path, cases });
    }
    Ok(inputs)
}

// ----------------------------------------------------------------------
// Shifts of the extracted devices
// ----------------------------------------------------------------------

/// One extracted device with the scenario's numbers of its kit instance.
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceShift {
    pub extracted: String,
    pub kit: String,
    pub device: String,
    pub polarity: Polarity,
    pub parameters: DeviceParameters,
    pub placement: Placement,
}

/// The scenario's numbers of every extracted device, through the device map. Twins, which the
/// map pairs in any order, must carry equal numbers.
pub fn device_shifts(scenario: &Scenario, kit: &Subcircuit, map: &DeviceMap) -> Result<Vec<DeviceShift>> {
    let assigned = scenario.assign(&kit.name, &kit.transistors()?)?;
    let mut shifts = Vec::new();
    for pair in &map.pairs {
        let item = assigned
            .iter()
            .find(|item| item.transistor.eq_ignore_ascii_case(&pair.kit))
            .with_context(|| format!("scenario {} assigns nothing to {} {}", scenario.name, kit.name, pair.kit))?;
        if !item.device.eq_ignore_ascii_case(&pair.device) {
            bail!("kit {} {} is a {}, its extracted device {} a {}", kit.name, pair.kit, item.device, pair.extracted, pair.device);
        }
        shifts.push(DeviceShift {
            extracted: pair.extracted.clone(),
            kit: item.transistor.clone(),
            device: pair.device.clone(),
            polarity: item.polarity,
            parameters: item.parameters,
            placement: item.placement,
        });
    }
    for (first, pair) in map.pairs.iter().enumerate() {
        for (second, other) in map.pairs.iter().enumerate().skip(first + 1) {
            if pair.group == other.group && shifts[first].placement != shifts[second].placement {
                bail!(
                    "scenario {} gives kit twins {} and {} of {} different numbers, so their extracted devices cannot be told apart",
                    scenario.name,
                    pair.kit,
                    other.kit,
                    kit.name
                );
            }
        }
    }
    Ok(shifts)
}

/// Short deck name of a kit name: the part after its last `__`, in lower case.
fn key(name: &str) -> Result<String> {
    let tail = name.rsplit("__").next().unwrap_or(name).to_ascii_lowercase();
    if tail.is_empty() || !tail.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("{name} gives no usable deck parameter name");
    }
    Ok(tail)
}

// ----------------------------------------------------------------------
// Deck
// ----------------------------------------------------------------------

/// One arc at one point, whose inputs every case's instance shares.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub arc_index: usize,
    pub arc: Arc,
    pub place: Place,
    /// Point in the record's units
    pub index_1: f64,
    pub index_2: f64,
    pub slew_s: f64,
    pub load_f: f64,
}

impl Group {
    pub fn arc_name(&self) -> String {
        format!("{} to {}", self.arc.related_pin, self.arc.output)
    }
}

pub fn groups(record: &TimingRecord) -> Result<Vec<Group>> {
    let time_s = typed::unit_scale(&record.time_unit, "s").with_context(|| format!("time_unit of {}", record.cell))?;
    let load_f = typed::unit_scale(&record.capacitive_load_unit, "f").with_context(|| format!("capacitive_load_unit of {}", record.cell))?;
    let mut groups = Vec::new();
    for (arc_index, tables) in record.arcs.iter().enumerate() {
        let found = points(&tables.index_1, &tables.index_2)
            .with_context(|| format!("record of {} arc {}", record.cell, tables.arc.related_pin))?;
        for (place, index_1, index_2) in found {
            groups.push(Group {
                arc_index,
                arc: tables.arc.clone(),
                place,
                index_1,
                index_2,
                slew_s: index_1 * time_s,
                load_f: index_2 * load_f,
            });
        }
        let arc = &tables.arc;
        let on_arc = |drawn: &&DrawnPoint| drawn.cell == record.cell && drawn.related_pin == arc.related_pin && drawn.output == arc.output;
        for drawn in DRAWN.iter().filter(on_arc) {
            let (index_1, index_2) = drawn.on_grid(&tables.index_1, &tables.index_2, time_s, load_f)?;
            groups.push(Group {
                arc_index,
                arc: arc.clone(),
                place: Place::Drawn,
                index_1,
                index_2,
                slew_s: drawn.slew_s,
                load_f: drawn.load_f,
            });
        }
    }
    for drawn in DRAWN.iter().filter(|drawn| drawn.cell == record.cell) {
        if !groups.iter().any(|group| group.place == Place::Drawn && group.arc_name() == drawn.arc_name()) {
            bail!("record of {} holds no arc {} for its drawn point", record.cell, drawn.arc_name());
        }
    }
    Ok(groups)
}

/// Instance number of a group and case, case 0 being unshifted.
pub fn instance(group: usize, case: usize, cases: usize) -> usize {
    group * cases + case + 1
}

/// Times of the run, in s. Every related pin starts up at up_s and down at down_s.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Times {
    pub up_s: f64,
    pub down_s: f64,
    pub end_s: f64,
    pub stop_s: f64,
}

impl Times {
    pub fn new(groups: &[Group], levels: &Levels) -> Times {
        let ramp = groups.iter().map(|group| levels.ramp_s(group.slew_s)).fold(0.0, f64::max);
        let heaviest = groups.iter().map(|group| group.load_f).fold(0.0, f64::max);
        let settle = SETTLE_BASE_S + SETTLE_PER_F * heaviest;
        let down_s = QUIET_S + ramp + settle;
        let end_s = down_s + ramp + settle;
        Times { up_s: QUIET_S, down_s, end_s, stop_s: end_s + TAIL_S }
    }
}

fn input_node(group: usize, pin: &str) -> String {
    format!("g{group}_{}", pin.to_ascii_lowercase())
}

fn delvto(instance: usize, device: &DeviceShift) -> String {
    direct_wpe::delvto_name(instance, &device.extracted, &device.device)
}

/// `.param` and `.csparam` lines of one scenario's numbers, and the delvto expression of
/// each extracted device.
fn scenario_parameters(case: usize, name: &str, devices: &[DeviceShift]) -> Result<(String, Vec<String>)> {
    let mut lines = format!("* Scenario {name}\n");
    let (mut device_types, mut transistors): (Vec<String>, Vec<String>) = (Vec::new(), Vec::new());
    let mut expressions = Vec::new();
    let declare = |lines: &mut String, group: Vec<(String, f64)>| -> Result<()> {
        for (parameter, value) in &group {
            if !value.is_finite() {
                bail!("{parameter} of scenario {name} is {value}");
            }
        }
        let values: Vec<String> = group.iter().map(|(parameter, value)| format!("{parameter}={value:e}")).collect();
        let vectors: Vec<String> = group.iter().map(|(parameter, _)| format!("{parameter}={parameter}")).collect();
        writeln!(lines, ".param {}", values.join(" "))?;
        writeln!(lines, ".csparam {}", vectors.join(" "))?;
        Ok(())
    };
    for device in devices {
        let device_key = key(&device.device)?;
        let kit_key = key(&device.kit)?;
        let of_device = |what: &str| format!("wpe{case}_{what}_{device_key}");
        let of_kit = |what: &str| format!("wpe{case}_{what}_{kit_key}");
        if !device_types.contains(&device_key) {
            declare(&mut lines, vec![
                (of_device("kvth0we"), device.parameters.kvth0we),
                (of_device("web"), device.parameters.web),
                (of_device("wec"), device.parameters.wec),
            ])?;
            device_types.push(device_key.clone());
        }
        if !transistors.contains(&kit_key) {
            declare(&mut lines, vec![
                (of_kit("sca"), device.placement.sca),
                (of_kit("scb"), device.placement.scb),
                (of_kit("scc"), device.placement.scc),
            ])?;
            transistors.push(kit_key.clone());
        }
        expressions.push(format!(
            "{}*({}+{}*{}+{}*{})",
            of_device("kvth0we"),
            of_kit("sca"),
            of_device("web"),
            of_kit("scb"),
            of_device("wec"),
            of_kit("scc")
        ));
    }
    Ok((lines, expressions))
}

/// Names of every `.meas` result of the deck, instance and group figures.
pub fn measure_names(groups: usize, cases: usize) -> Vec<String> {
    let mut names = Vec::new();
    for group in 1..=groups {
        names.push(format!("s_up_{group}"));
        names.push(format!("s_down_{group}"));
    }
    for number in 1..=groups * cases {
        for what in ["d_up", "d_down", "t_up", "t_down", "v_up", "v_down", "v_end"] {
            names.push(format!("{what}_{number}"));
        }
    }
    names
}

/// Every printed delvto of the deck, by instance in order.
pub fn printed_names(groups: usize, cases: usize, devices: &[DeviceShift]) -> Vec<String> {
    let mut names = Vec::new();
    for number in 1..=groups * cases {
        for device in devices {
            names.push(delvto(number, device));
        }
    }
    names
}

/// The deck of one cell: for every group one instance unshifted and one a scenario, each on
/// its own load, the group's related pin on a straight ramp up and back down.
#[allow(clippy::too_many_arguments)]
pub fn deck(
    cell: &str,
    groups: &[Group],
    scenarios: &[(String, Vec<DeviceShift>)],
    devices: &[DeviceShift],
    levels: &Levels,
    times: &Times,
    files: &Files,
    ports: &[String],
) -> Result<String> {
    let vdd = levels.vdd;
    let cases = scenarios.len() + 1;
    let level = |high: bool| if high { vdd } else { 0.0 };
    for (name, shifted) in scenarios {
        let names: Vec<(&str, &str)> = shifted.iter().map(|device| (device.extracted.as_str(), device.device.as_str())).collect();
        let expected: Vec<(&str, &str)> = devices.iter().map(|device| (device.extracted.as_str(), device.device.as_str())).collect();
        if names != expected {
            bail!("scenario {name} shifts devices {names:?} of {cell}, not {expected:?}");
        }
    }

    // supplies
    let supplies = [("VPWR", vdd), ("VPB", vdd), ("VGND", 0.0), ("VNB", 0.0)];
    let mut supply_lines = String::new();
    for (name, value) in supplies {
        let lower = name.to_ascii_lowercase();
        writeln!(supply_lines, "v{lower} {lower} 0 {value:e}")?;
    }

    // inputs of each group
    let mut inputs = String::new();
    for (index, group) in groups.iter().enumerate() {
        let number = index + 1;
        let arc = &group.arc;
        if arc.side.contains_key(&arc.related_pin) {
            bail!("arc {} of {cell} names its related pin among its side pins", arc.related_pin);
        }
        for pin in std::iter::once(&arc.related_pin).chain(arc.side.keys()).chain(std::iter::once(&arc.output)) {
            if !ports.contains(pin) {
                bail!("{cell} in {} has no port {pin}", files.netlist.display());
            }
        }
        let ramp = levels.ramp_s(group.slew_s);
        let node = input_node(number, &arc.related_pin);
        let (up, down) = (times.up_s, times.down_s);
        writeln!(
            inputs,
            "v{node} {node} 0 pwl(0 0 {up:e} 0 {:e} {vdd:e} {down:e} {vdd:e} {:e} 0)",
            up + ramp,
            down + ramp
        )?;
        for (pin, high) in &arc.side {
            let node = input_node(number, pin);
            writeln!(inputs, "v{node} {node} 0 {:e}", level(*high))?;
        }
    }

    // instances
    let mut instances = String::new();
    for (index, group) in groups.iter().enumerate() {
        for case in 0..cases {
            let number = instance(index, case, cases);
            let mut nodes = Vec::new();
            for port in ports {
                if let Some((name, _)) = supplies.iter().find(|(name, _)| port.eq_ignore_ascii_case(name)) {
                    nodes.push(name.to_ascii_lowercase());
                } else if *port == group.arc.output {
                    nodes.push(format!("y{number}"));
                } else if *port == group.arc.related_pin || group.arc.side.contains_key(port) {
                    nodes.push(input_node(index + 1, port));
                } else {
                    bail!(
                        "{cell} port {port} is neither a supply, the output {} nor an input of arc {}",
                        group.arc.output,
                        group.arc.related_pin
                    );
                }
            }
            let label = if case == 0 { "unshifted".to_string() } else { scenarios[case - 1].0.clone() };
            writeln!(instances, "* {} {} point, {label}", group.arc_name(), group.place.name())?;
            writeln!(instances, "x{number} {} {cell}", nodes.join(" "))?;
            writeln!(instances, "c{number} y{number} 0 {:e}", group.load_f)?;
        }
    }

    // scenario numbers and alters
    let mut parameters = String::new();
    let mut alters = String::new();
    for (case, (name, shifted)) in scenarios.iter().enumerate() {
        let (lines, expressions) = scenario_parameters(case + 1, name, shifted)?;
        parameters += "\n";
        parameters += &lines;
        for index in 0..groups.len() {
            let number = instance(index, case + 1, cases);
            for (device, expression) in shifted.iter().zip(&expressions) {
                let parameter = delvto(number, device);
                writeln!(alters, "let nominal = {parameter}")?;
                writeln!(alters, "alter {parameter} = nominal {} {expression}", direct_wpe::raising_sign(device.polarity))?;
            }
        }
    }
    let prints: Vec<String> =
        printed_names(groups.len(), cases, devices).iter().map(|name| format!("print {name}")).collect();

    // measurements
    let volts = |share: f64| format!("{}", (share * vdd * 1e9).round() / 1e9);
    let (middle, lower, upper) = (volts(levels.delay), volts(levels.lower), volts(levels.upper));
    let mut measures = String::new();
    for (index, group) in groups.iter().enumerate() {
        let number = index + 1;
        let node = input_node(number, &group.arc.related_pin);
        let rises = group.arc.sense.output_rises_with_input()?;
        for (window, start, related) in [("up", times.up_s, "rise"), ("down", times.down_s, "fall")] {
            let (first, second) = if related == "rise" { (&lower, &upper) } else { (&upper, &lower) };
            writeln!(
                measures,
                "meas tran s_{window}_{number} trig v({node}) val={first} {related}=1 td={start:e} targ v({node}) val={second} {related}=1 td={start:e}"
            )?;
        }
        for case in 0..cases {
            let number = instance(index, case, cases);
            let output = format!("v(y{number})");
            for (window, start, related, output_rises) in
                [("up", times.up_s, "rise", rises), ("down", times.down_s, "fall", !rises)]
            {
                let edge = if output_rises { "rise" } else { "fall" };
                let (first, second) = if output_rises { (&lower, &upper) } else { (&upper, &lower) };
                writeln!(
                    measures,
                    "meas tran d_{window}_{number} trig v({node}) val={middle} {related}=1 td={start:e} targ {output} val={middle} {edge}=1 td={start:e}"
                )?;
                writeln!(
                    measures,
                    "meas tran t_{window}_{number} trig {output} val={first} {edge}=1 td={start:e} targ {output} val={second} {edge}=1 td={start:e}"
                )?;
            }
            for (what, at) in [("v_up", times.up_s), ("v_down", times.down_s), ("v_end", times.end_s)] {
                writeln!(measures, "meas tran {what}_{number} find {output} at={at:e}")?;
            }
        }
    }

    let names: Vec<&str> = scenarios.iter().map(|(name, _)| name.as_str()).collect();
    let values: BTreeMap<&str, String> = [
        (
            "title",
            format!(
                "{cell}, {} points unshifted{}",
                groups.len(),
                if names.is_empty() { String::new() } else { format!(" and under {}", names.join(", ")) }
            ),
        ),
        ("models", section_lines(&files.models, &files.section)?),
        ("netlist", files.netlist.display().to_string()),
        ("temperature", format!("{}", levels.temperature)),
        ("parameters", parameters),
        ("supplies", supply_lines.trim_end().to_string()),
        ("inputs", inputs.trim_end().to_string()),
        ("instances", instances.trim_end().to_string()),
        ("alters", alters.trim_end().to_string()),
        ("prints", prints.join("\n")),
        ("step", format!("{MAX_STEP_S:e}")),
        ("stop", format!("{:e}", times.stop_s)),
        ("max_step", format!("{MAX_STEP_S:e}")),
        ("measures", measures.trim_end().to_string()),
    ]
    .into_iter()
    .collect();
    template::fill(TEMPLATE, &values)
}

// ----------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------

/// One instance's figures, with its output at each rail and its related pin's slew checked.
pub fn edges(results: &BTreeMap<String, f64>, group: &Group, group_number: usize, number: usize, levels: &Levels) -> Result<Edges> {
    let get = |name: String| results.get(&name).copied().with_context(|| format!("no result for .meas {name}"));
    let label = format!("instance x{number} ({} {} point)", group.arc_name(), group.place.name());
    let rises = group.arc.sense.output_rises_with_input()?;

    for window in ["up", "down"] {
        let slew = get(format!("s_{window}_{group_number}"))?;
        if !((slew - group.slew_s).abs() <= SLEW_SHARE * group.slew_s) {
            bail!(
                "{label}: related pin {} ramps {window} in {slew:e} s between the slew thresholds, not {:e} s",
                group.arc.related_pin,
                group.slew_s
            );
        }
    }
    let rail = |high: bool| if high { levels.vdd } else { 0.0 };
    for (what, high) in [("v_up", !rises), ("v_down", rises), ("v_end", !rises)] {
        let value = get(format!("{what}_{number}"))?;
        if !((value - rail(high)).abs() <= RAIL_SHARE * levels.vdd) {
            bail!("{label}: output at {value:.4} V at {what}, not within {} % of its rail", RAIL_SHARE * 100.0);
        }
    }

    let (delay_up, delay_down) = (get(format!("d_up_{number}"))?, get(format!("d_down_{number}"))?);
    let (transition_up, transition_down) = (get(format!("t_up_{number}"))?, get(format!("t_down_{number}"))?);
    for transition in [transition_up, transition_down] {
        if !(transition > 0.0) {
            bail!("{label}: output transition of {transition:e} s is not positive");
        }
    }
    Ok(if rises {
        Edges { cell_rise_s: delay_up, cell_fall_s: delay_down, rise_transition_s: transition_up, fall_transition_s: transition_down }
    } else {
        Edges { cell_rise_s: delay_down, cell_fall_s: delay_up, rise_transition_s: transition_down, fall_transition_s: transition_up }
    })
}

/// Value of `table` of `tables` at the group's point, in s. The bilinear look-up is the
/// crate's own, crate::timing::table::interpolate, which has its own tests off the grid.
pub fn written_s(tables: &ArcTables, table: Table, group: &Group, time_s: f64) -> Result<f64> {
    Ok(table::interpolate(&tables.index_1, &tables.index_2, table.values(tables), group.index_1, group.index_2)? * time_s)
}

/// What one cell's run gave, checked.
#[derive(Debug, Clone)]
pub struct Outcome {
    pub cell: String,
    pub groups: Vec<Group>,
    pub checks: Vec<Check>,
    pub dvth: Vec<DvthCheck>,
}

/// Every check of one cell from the run's printed results.
pub fn outcome(
    inputs: &CellInputs,
    groups: &[Group],
    devices: &[DeviceShift],
    levels: &Levels,
    results: &BTreeMap<String, f64>,
) -> Result<Outcome> {
    let cell = inputs.cell().to_string();
    let cases = inputs.cases.len() + 1;
    let time_s = typed::unit_scale(&inputs.nominal.time_unit, "s")?;

    // figures of every instance
    let mut figures = BTreeMap::new();
    for (index, group) in groups.iter().enumerate() {
        for case in 0..cases {
            let number = instance(index, case, cases);
            figures.insert(number, edges(results, group, index + 1, number, levels)?);
        }
    }

    // tables at the points
    let mut checks = Vec::new();
    for (index, group) in groups.iter().enumerate() {
        let unshifted = figures[&instance(index, 0, cases)];
        for table in TABLES {
            let nominal_s = written_s(&inputs.nominal.arcs[group.arc_index], table, group, time_s)?;
            checks.push(Check {
                cell: cell.clone(),
                case: "nominal".to_string(),
                arc: group.arc_name(),
                place: group.place,
                table,
                slew_s: group.slew_s,
                load_f: group.load_f,
                written_s: nominal_s,
                run_s: table.of(&unshifted),
                shift: None,
            });
            for (case, scenario) in inputs.cases.iter().enumerate() {
                let shifted = figures[&instance(index, case + 1, cases)];
                let written = written_s(&scenario.record.arcs[group.arc_index], table, group, time_s)?;
                checks.push(Check {
                    cell: cell.clone(),
                    case: scenario.scenario.name.clone(),
                    arc: group.arc_name(),
                    place: group.place,
                    table,
                    slew_s: group.slew_s,
                    load_f: group.load_f,
                    written_s: written,
                    run_s: table.of(&shifted),
                    shift: Some(Shift { written_s: written - nominal_s, run_s: table.of(&shifted) - table.of(&unshifted) }),
                });
            }
        }
    }

    // dVth as ngspice evaluated it, the one farthest from the record over the instances
    let mut dvth = Vec::new();
    for (case, scenario) in inputs.cases.iter().enumerate() {
        for device in devices {
            let recorded = scenario
                .record
                .shifts
                .iter()
                .find(|item| item.transistor.eq_ignore_ascii_case(&device.extracted) && item.device.eq_ignore_ascii_case(&device.device))
                .with_context(|| format!("record of {cell} under {} holds no shift of {}", scenario.scenario.name, device.extracted))?;
            let sign = match device.polarity {
                Polarity::Nmos => 1.0,
                Polarity::Pmos => -1.0,
            };
            let mut farthest: Option<f64> = None;
            for index in 0..groups.len() {
                let read = |number: usize| {
                    let name = delvto(number, device);
                    results.get(&name).copied().with_context(|| format!("ngspice printed no {name}"))
                };
                let run_v = sign * (read(instance(index, case + 1, cases))? - read(instance(index, 0, cases))?);
                if farthest.is_none_or(|known| (run_v - recorded.dvth_v).abs() > (known - recorded.dvth_v).abs()) {
                    farthest = Some(run_v);
                }
            }
            dvth.push(DvthCheck {
                cell: cell.clone(),
                case: scenario.scenario.name.clone(),
                extracted: device.extracted.clone(),
                kit: device.kit.clone(),
                device: device.device.clone(),
                record_v: recorded.dvth_v,
                run_v: farthest.context("no group to read a delvto from")?,
            });
        }
    }
    Ok(Outcome { cell, groups: groups.to_vec(), checks, dvth })
}

// ----------------------------------------------------------------------
// Run
// ----------------------------------------------------------------------

/// The extracted netlist, kit subcircuit and device map of a cell.
pub struct Netlists {
    pub kit: Subcircuit,
    pub extracted_path: PathBuf,
    pub map: DeviceMap,
}

pub fn netlists(inputs: &CellInputs, kit_netlist: &Path) -> Result<Netlists> {
    let cell = inputs.cell();
    let kit = netlist::read_subcircuit(kit_netlist, cell).with_context(|| format!("cell {cell} is unknown to the kit"))?;
    let extracted_path = power::record_netlist(&inputs.nominal)?;
    let extracted = characterise::read_extracted(&extracted_path, &kit)?;
    let map = device_map::map(&kit, &extracted)?;
    Ok(Netlists { kit, extracted_path, map })
}

/// Deck, run and checks of one cell in `folder`.
pub fn run_cell(inputs: &CellInputs, levels: &Levels, kit_netlist: &Path, folder: &Path) -> Result<Outcome> {
    let cell = inputs.cell();
    let netlists = netlists(inputs, kit_netlist)?;
    let files = Files {
        models: power::kit_path(&inputs.nominal.models).context("model library of the record")?,
        section: inputs.nominal.section.clone(),
        netlist: netlists.extracted_path.clone(),
    };
    let ports = direct::read_ports(&files.netlist, cell)?.ports;
    let groups = groups(&inputs.nominal)?;
    let times = Times::new(&groups, levels);

    // scenario numbers of each extracted device
    let mut scenarios = Vec::new();
    for case in &inputs.cases {
        scenarios.push((case.scenario.name.clone(), device_shifts(&case.scenario, &netlists.kit, &netlists.map)?));
    }
    let devices: Vec<DeviceShift> = match scenarios.first() {
        Some((_, first)) => first.clone(),
        None => Vec::new(),
    };

    let text = deck(cell, &groups, &scenarios, &devices, levels, &times, &files, &ports)?;
    let started = std::time::Instant::now();
    let log = batch::run(folder, "timing", &text, &[])?;
    eprintln!("{cell}: {} instances in {:.1} s", groups.len() * (scenarios.len() + 1), started.elapsed().as_secs_f64());
    let mut names = measure_names(groups.len(), scenarios.len() + 1);
    names.extend(printed_names(groups.len(), scenarios.len() + 1, &devices));
    let results = power::results(&log, &names).with_context(|| format!("in {}", folder.join("timing.log").display()))?;
    outcome(inputs, &groups, &devices, levels, &results)
}

pub fn command_line(args: &Args) -> String {
    let mut words = vec!["alder-leak".to_string(), "direct-timing".to_string()];
    for record in &args.records {
        words.extend(["--record".to_string(), text::shown(record)]);
    }
    for scenario in &args.scenarios {
        words.extend(["--scenario".to_string(), text::shown(scenario)]);
    }
    words.extend(["--header".to_string(), text::shown(&args.header)]);
    words.extend(["--run-dir".to_string(), text::shown(&args.run_dir)]);
    words.extend(["--report".to_string(), text::shown(&args.report)]);
    words.extend(["--csv".to_string(), text::shown(&args.csv)]);
    words.extend(["--jobs".to_string(), args.jobs.to_string()]);
    words.join(" ")
}

/// Every miss, named.
pub fn misses(outcomes: &[Outcome]) -> Vec<String> {
    let mut found = Vec::new();
    for outcome in outcomes {
        found.extend(outcome.dvth.iter().filter(|check| !check.passes()).map(DvthCheck::miss_text));
        found.extend(outcome.checks.iter().filter(|check| !check.passes()).map(Check::miss_text));
    }
    found
}

pub fn run(args: Args) -> Result<()> {
    let levels = Levels::read(&args.header)?;
    let mut scenarios = Vec::new();
    for path in &args.scenarios {
        scenarios.push(Scenario::read(path)?);
    }
    let mut records = Vec::new();
    for path in &args.records {
        records.push((path.clone(), TimingRecord::read(path)?));
    }
    let cells = pair(records, &scenarios)?;
    let kit_netlist = text::kit_file(&None, direct_runs::NETLIST).context("kit netlist")?;
    let version = batch::version()?;

    // one deck a cell, up to the job count at once
    let results = batch::in_groups(cells.len(), args.jobs, |members| {
        members
            .iter()
            .map(|&index| {
                let folder = args.run_dir.join(short(cells[index].cell()));
                run_cell(&cells[index], &levels, &kit_netlist, &folder)
                    .with_context(|| format!("direct timing run of {}", cells[index].cell()))
            })
            .collect()
    });
    let mut outcomes = Vec::new();
    let mut errors = Vec::new();
    for result in results {
        match result {
            Ok(outcome) => outcomes.push(outcome),
            Err(error) => errors.push(format!("{error:#}")),
        }
    }
    if !errors.is_empty() {
        bail!("{}", errors.join("\n"));
    }

    let (headings, rows) = check_rows(&outcomes);
    text::write_csv(&args.csv, &headings, &rows)?;
    let context = Sources { command: command_line(&args), version, cells: &cells, levels, csv: text::shown(&args.csv) };
    let report = text::made_by(report(&outcomes, &context)?, &args.made_by);
    if let Some(parent) = args.report.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent)?;
    }
    std::fs::write(&args.report, report).with_context(|| format!("writing {}", args.report.display()))?;

    for check in outcomes.iter().flat_map(|outcome| &outcome.checks).filter(|check| check.listed_shift_miss()) {
        println!("listed, not gated: {}", check.miss_text());
    }
    let misses = misses(&outcomes);
    if !misses.is_empty() {
        bail!("direct timing runs miss {} checks:\n  {}", misses.len(), misses.join("\n  "));
    }
    let checks: usize = outcomes.iter().map(|outcome| outcome.checks.len() + outcome.dvth.len()).sum();
    println!("Direct timing runs pass: {checks} checks of {} {} within their bounds", outcomes.len(), if outcomes.len() == 1 { "cell" } else { "cells" });
    Ok(())
}

// ----------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------

/// What the report names besides the outcomes.
pub struct Sources<'a> {
    pub command: String,
    pub version: String,
    pub cells: &'a [CellInputs],
    pub levels: Levels,
    /// CSV file of every check
    pub csv: String,
}

const CHECK_HEADINGS: [&str; 15] = [
    "cell", "case", "arc", "point", "table", "slew ns", "load pF", "written ps", "run ps", "error ps", "written shift ps",
    "run shift ps", "shift error ps", "ratio", "result",
];

fn check_row(cell: &str, check: &Check) -> Vec<String> {
    let (shift_written, shift_run, shift_error) = match check.shift {
        Some(shift) => (signed_ps(shift.written_s), signed_ps(shift.run_s), signed_ps(shift.error_s())),
        None => ("-".to_string(), "-".to_string(), "-".to_string()),
    };
    vec![
        short(cell).to_string(),
        check.case.clone(),
        check.arc.clone(),
        check.place.name().to_string(),
        check.table.name().to_string(),
        format!("{:.6}", check.slew_s * 1e9),
        format!("{:.6}", check.load_f * 1e12),
        ps(check.written_s),
        ps(check.run_s),
        signed_ps(check.error_s()),
        shift_written,
        shift_run,
        shift_error,
        format!("{:.3}", check.worst().0),
        if check.passes() && check.listed_shift_miss() { "listed".to_string() } else { verdict(check.passes()).to_string() },
    ]
}

/// Every check of every cell, one a row.
pub fn check_rows(outcomes: &[Outcome]) -> (Vec<&'static str>, Vec<Vec<String>>) {
    let rows = outcomes.iter().flat_map(|outcome| outcome.checks.iter().map(|check| check_row(&outcome.cell, check))).collect();
    (CHECK_HEADINGS.to_vec(), rows)
}

fn ps(seconds: f64) -> String {
    format!("{:.2}", seconds * 1e12)
}

fn signed_ps(seconds: f64) -> String {
    format!("{:+.2}", seconds * 1e12)
}

fn verdict(passes: bool) -> &'static str {
    if passes {
        "pass"
    } else {
        "miss"
    }
}

pub fn report(outcomes: &[Outcome], context: &Sources) -> Result<String> {
    let levels = context.levels;
    let scenario_names: Vec<String> = context
        .cells
        .first()
        .map(|cell| cell.cases.iter().map(|case| case.scenario.name.clone()).collect())
        .unwrap_or_default();
    let mut text = String::from("# Direct timing runs\n\n");

    // method
    text += "## 1. Method\n\n";
    let _ = writeln!(
        text,
        "Each cell is run in one `ngspice -b` deck of its own template, on the extracted netlist that its records name, with the \
combined models, {} C and {} V. For every arc and point, one instance is unshifted and one more is placed for each scenario, \
so that all of them share one model load and the same time points. \
The scenario decks declare the scenario's numbers (KVTH0WE, WEB and WEC of each device type, SCA, SCB and SCC of each kit \
transistor) as parameters, and the control block alters each extracted device's delvto to its loaded value plus dVth for \
nMOS and minus dVth for pMOS, with dVth = KVTH0WE (SCA + WEB SCB + WEC SCC) evaluated by ngspice. A kit transistor reaches its \
extracted device through the device map. The related pin takes a straight ramp whose {:.0} % to {:.0} % time is the point's \
slew, up and back down, and the side pins hold the arc's levels. Delay is taken at {:.0} % of the supply, transition between \
{:.0} % and {:.0} %, with a largest time step of {} ps. The run uses neither libngspice, the timing engine nor its cache.\n",
        levels.temperature,
        levels.vdd,
        levels.lower * 100.0,
        levels.upper * 100.0,
        levels.delay * 100.0,
        levels.lower * 100.0,
        levels.upper * 100.0,
        MAX_STEP_S * 1e12
    );
    let drawn: Vec<String> = DRAWN
        .iter()
        .map(|point| format!("{} {} at {} ns and {} fF", short(point.cell), point.arc_name(), point.slew_s * 1e9, point.load_f * 1e15))
        .collect();
    let _ = writeln!(
        text,
        "Three points are taken on every arc: the second grid point of both axes (grid), the midpoint of the second interval of \
index_1 by the midpoint of the second interval of index_2 (second), and the midpoint of the last interval of each axis \
(last). A fixed list of points drawn at random joins them on their arcs (drawn): {}. The written value is the bilinear \
look-up of the table at the point, and all four tables are checked at every point. It passes when it lies within {:.0} % \
of the run or {:.1} ps, whichever is larger. Under a scenario its shift (scenario table less nominal table, both looked up) \
is held within {:.0} % of the run's shift (shifted instance less unshifted instance) or {:.1} ps, whichever is larger, at \
the grid point. Between grid points, drawn points included, the written shift is a difference of two look-ups, whose \
interpolation error can exceed 0.5 ps on a slew of a few hundred ps, so a shift over its bound there is listed and does \
not fail the check. The ratio is the larger error over its bound, so a ratio above 1 is a miss. Each record's dVth of \
each extracted device must lie within {:.0} uV of the one that ngspice evaluated.\n",
        drawn.join(", "),
        VALUE_SHARE * 100.0,
        VALUE_FLOOR_S * 1e12,
        SHIFT_SHARE * 100.0,
        SHIFT_FLOOR_S * 1e12,
        DVTH_TOLERANCE_V * 1e6
    );

    // points
    text += "## 2. Points\n\nThe points of every arc are given in the following table.\n\n";
    let mut rows = Vec::new();
    for outcome in outcomes {
        for group in &outcome.groups {
            rows.push(vec![
                short(&outcome.cell).to_string(),
                group.arc_name(),
                group.place.name().to_string(),
                format!("{:.6}", group.slew_s * 1e9),
                format!("{:.6}", group.load_f * 1e12),
            ]);
        }
    }
    text += &text::table(&["cell", "arc", "point", "slew ns", "load pF"], &rows);
    text += "\n";

    // shifts
    text += "## 3. Shifts\n\n";
    if scenario_names.is_empty() {
        text += "No scenario was given, so every instance ran unshifted.\n\n";
    } else {
        text += "The dVth of each extracted device as ngspice evaluated it, and its largest difference from the record's, \
is given in the following table.\n\n";
        let mut rows = Vec::new();
        for outcome in outcomes {
            let mut cases: Vec<&str> = Vec::new();
            for check in &outcome.dvth {
                if !cases.contains(&check.case.as_str()) {
                    cases.push(&check.case);
                }
            }
            for case in cases {
                let checks: Vec<&DvthCheck> = outcome.dvth.iter().filter(|check| check.case == case).collect();
                let devices: Vec<String> =
                    checks.iter().map(|check| format!("{} {:.4}", check.extracted, check.run_v * 1e3)).collect();
                let largest = checks.iter().map(|check| (check.record_v - check.run_v).abs()).fold(0.0, f64::max);
                rows.push(vec![
                    short(&outcome.cell).to_string(),
                    case.to_string(),
                    devices.join(", "),
                    format!("{:.4}", largest * 1e6),
                    verdict(checks.iter().all(|check| check.passes())).to_string(),
                ]);
            }
        }
        text += &text::table(&["cell", "case", "dVth mV", "difference uV", "result"], &rows);
        text += "\n";
    }

    // failing and listed checks; every check goes to the CSV file
    text += "## 4. Checks over a bound\n\n";
    let _ = writeln!(
        text,
        "Every check at every point is written to `{}`, a row a check, which is not committed. The checks over a bound are \
given in the following table, the point in ns and pF and the figures in ps: those that fail, and the shifts between grid \
points that are listed only.\n",
        context.csv
    );
    let over: Vec<Vec<String>> = outcomes
        .iter()
        .flat_map(|outcome| {
            outcome
                .checks
                .iter()
                .filter(|check| !check.passes() || check.listed_shift_miss())
                .map(|check| check_row(&outcome.cell, check))
        })
        .collect();
    if over.is_empty() {
        text += "No check is over its bound.\n\n";
    } else {
        text += &text::table(&CHECK_HEADINGS, &over);
        text += "\n";
    }
    let listed: Vec<String> =
        outcomes.iter().flat_map(|outcome| &outcome.checks).filter(|check| check.listed_shift_miss()).map(Check::miss_text).collect();
    if !listed.is_empty() {
        text += "The listed shifts are given below, one a line with the point and its error.\n\n";
        for line in &listed {
            let _ = writeln!(text, "- {line}");
        }
        text += "\n";
    }

    // worst of each cell
    text += "## 5. Worst check of each cell\n\n";
    text += "The check of each cell nearest its bound is given in the following table.\n\n";
    let mut rows = Vec::new();
    for outcome in outcomes {
        let Some(check) = worst(&outcome.checks) else { bail!("{} has no check", outcome.cell) };
        let (ratio, of_shift) = check.worst();
        let (error, bound) = match (of_shift, check.shift) {
            (true, Some(shift)) => (shift.error_s(), shift_bound_s(shift.run_s)),
            _ => (check.error_s(), value_bound_s(check.run_s)),
        };
        rows.push(vec![
            short(&outcome.cell).to_string(),
            check.case.clone(),
            check.arc.clone(),
            check.place.name().to_string(),
            check.table.name().to_string(),
            if of_shift { "shift" } else { "value" }.to_string(),
            signed_ps(error),
            ps(bound),
            format!("{ratio:.3}"),
        ]);
    }
    text += &text::table(&["cell", "case", "arc", "point", "table", "check", "error ps", "bound ps", "ratio"], &rows);
    let misses = misses(outcomes);
    if misses.is_empty() {
        text += "\nEvery check passes.\n\n";
    } else {
        let _ = writeln!(text, "\n{} checks miss:\n", misses.len());
        for miss in &misses {
            let _ = writeln!(text, "- {miss}");
        }
        text += "\n";
    }

    // runs
    text += "## 6. Runs\n\n";
    let mut records = Vec::new();
    for cell in context.cells {
        records.push(format!("`{}`", text::shown(&cell.nominal_path)));
        records.extend(cell.cases.iter().map(|case| format!("`{}`", text::shown(&case.path))));
    }
    let _ = writeln!(text, "Records read: {}.\n", records.join(", "));
    if let Some(cell) = context.cells.first() {
        for case in &cell.cases {
            let _ = writeln!(
                text,
                "Scenario {}, file `{}`, SHA-256 {}.\n",
                case.scenario.name,
                text::shown(&case.scenario.path),
                case.scenario.sha256
            );
        }
        let models = power::kit_path(&cell.nominal.models).map(|path| text::shown(&path)).unwrap_or_else(|_| cell.nominal.models.clone());
        let _ = writeln!(
            text,
            "Generated by `alder-leak direct-timing`. Run `{}` with {}, models `{models}` (section {}).",
            context.command, context.version, cell.nominal.section
        );
    }
    Ok(text)
}
