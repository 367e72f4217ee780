// ----------------------------------------------------------------------
// wpe_leakage.rs  Nominal against scenario leakage, state by state
// ----------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::direct_runs::liberty_for;
use super::states::{self, State};
use super::text::{picowatts, shown, table, write_csv};
use super::direct::{KitArgs, Probe};
use super::direct_wpe;
use super::histogram::{self, Histogram};
use super::leakage_summary::{self, CellSummary};
use crate::characterise::record::{CellRecord, StateRecord};
use crate::liberty::expr;
use crate::wpe::scenario::{Polarity, Scenario};

/// Channel current balance: I(VPWR) - I(VNB) against I(VGND) - I(VPB).
pub const BALANCE_SHARE: f64 = 0.01;
pub const BALANCE_FLOOR_A: f64 = 1e-15;

#[derive(clap::Args, Debug, Clone)]
pub struct Args {
    /// Scenario records (build/records/SCENARIO/CELL.json)
    #[arg(required = true)]
    pub records: Vec<PathBuf>,
    /// Scenario file the records were made with
    #[arg(long)]
    pub scenario: PathBuf,
    /// Folder of the nominal records, CELL.json for each scenario record
    #[arg(long, default_value = "build/records/nominal")]
    pub nominal_dir: PathBuf,
    /// Folder of the scenario's one-cell libraries
    #[arg(long)]
    pub liberty_dir: PathBuf,
    /// Folder of the nominal one-cell libraries
    #[arg(long, default_value = "build/cells/nominal")]
    pub nominal_liberty_dir: PathBuf,
    /// Merged library of the scenario; a cell it lacks is reported as outside the libraries
    #[arg(long)]
    pub library: PathBuf,
    /// Report to write
    #[arg(long)]
    pub report: PathBuf,
    /// CSV file of the state rows, one line a state of every cell (build/reports/NAME.csv)
    #[arg(long)]
    pub csv: PathBuf,
    /// Picture of the two ratio histograms to write
    #[arg(long)]
    pub svg: PathBuf,
    /// kit-leakage's lists of cells that miss the kit, CELL MEDIAN a line; a cell outside the
    /// merged library must stand in one of them
    #[arg(long = "kit-list", required = true)]
    pub kit_lists: Vec<PathBuf>,
    /// State compared with a run that shifts one polarity only, as CELL:WHEN:nmos or pmos;
    /// without it the report says that no such run was made
    #[arg(long)]
    pub one_polarity: Option<String>,
    /// Run folder of that run
    #[arg(long, default_value = "build/wpe_report")]
    pub run_dir: PathBuf,
    /// Run that writes the report, named on its first line (for example `make test` on the CI sample)
    #[arg(long)]
    pub made_by: Option<String>,
    #[command(flatten)]
    pub kit: KitArgs,
}

/// The channel ratio of one state against a run with one polarity shifted.
pub const ONE_POLARITY_SHARE: f64 = 0.01;

/// The state and polarity of the second run.
#[derive(Debug, Clone, PartialEq)]
pub struct OnePolarity {
    pub cell: String,
    pub when: String,
    pub polarity: Polarity,
}

impl OnePolarity {
    pub fn parse(text: &str) -> Result<OnePolarity> {
        let parts: Vec<&str> = text.split(':').collect();
        let [cell, when, polarity] = parts.as_slice() else {
            bail!("one-polarity state {text:?} is not CELL:WHEN:nmos or CELL:WHEN:pmos");
        };
        let polarity = match polarity.to_ascii_lowercase().as_str() {
            "nmos" => Polarity::Nmos,
            "pmos" => Polarity::Pmos,
            other => bail!("one-polarity state {text:?} names polarity {other}, not nmos or pmos"),
        };
        State::parse(when)?;
        Ok(OnePolarity { cell: cell.to_string(), when: when.to_string(), polarity })
    }
}

/// The record's channel ratio against the second run's channel current over nominal.
#[derive(Debug, Clone, PartialEq)]
pub struct SecondRun {
    pub target: OnePolarity,
    pub when: String,
    pub recorded: f64,
    pub second: f64,
}

impl SecondRun {
    pub fn error(&self) -> f64 {
        (self.recorded - self.second) / self.second.abs()
    }

    pub fn passes(&self) -> bool {
        self.recorded.is_finite() && self.second.is_finite() && (self.recorded - self.second).abs() <= ONE_POLARITY_SHARE * self.second.abs()
    }
}

// ----------------------------------------------------------------------
// Currents
// ----------------------------------------------------------------------

/// Rail currents of one state in A, each positive in its usual sense: into the cell at VPWR and
/// VPB, out of it at VGND and VNB.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Rails {
    pub vpwr: f64,
    pub vpb: f64,
    pub vgnd: f64,
    pub vnb: f64,
}

impl Rails {
    /// From ngspice's branch currents, positive from the + node through the source.
    pub fn from_state(state: &StateRecord) -> Result<Rails> {
        let current = |pin: &str| {
            state.currents.get(pin).copied().filter(|value| value.is_finite()).with_context(|| {
                format!("state {} has no {pin} current", state.when)
            })
        };
        Ok(Rails { vpwr: -current("VPWR")?, vpb: -current("VPB")?, vgnd: current("VGND")?, vnb: current("VNB")? })
    }

    /// The channel current seen from VPWR, I(VPWR) - I(VNB).
    pub fn channel(&self) -> f64 {
        self.vpwr - self.vnb
    }

    /// The channel current seen from VGND, I(VGND) - I(VPB).
    pub fn channel_from_ground(&self) -> f64 {
        self.vgnd - self.vpb
    }

    /// Allowed difference of the two channel figures, 1 % of the larger or 1 fA.
    pub fn balance_bound(&self) -> f64 {
        (BALANCE_SHARE * self.channel().abs().max(self.channel_from_ground().abs())).max(BALANCE_FLOOR_A)
    }

    /// Both channel figures within 1 % or 1 fA.
    pub fn balanced(&self) -> bool {
        (self.channel() - self.channel_from_ground()).abs() <= self.balance_bound()
    }

    /// Difference of the two channel figures over its bound; above 1 does not balance.
    pub fn balance_load(&self) -> f64 {
        (self.channel() - self.channel_from_ground()).abs() / self.balance_bound()
    }
}

/// The channel balance of one state at nominal or under the scenario.
#[derive(Debug, Clone, PartialEq)]
pub struct Balance {
    pub when: String,
    /// nominal or scenario
    pub side: &'static str,
    pub rails: Rails,
}

impl Balance {
    /// Both figures with their bound, in fA.
    pub fn figures(&self) -> String {
        format!(
            "{} channel {} fA from VPWR against {} fA from VGND (bound {} fA)",
            self.side,
            femtoamperes(self.rails.channel()),
            femtoamperes(self.rails.channel_from_ground()),
            femtoamperes(self.rails.balance_bound())
        )
    }
}

/// Every balance of a cell's states, nominal before scenario in each state.
fn balances(rows: &[StateRow]) -> impl Iterator<Item = Balance> + '_ {
    rows.iter().flat_map(|row| {
        [("nominal", row.nominal), ("scenario", row.shifted)]
            .map(|(side, rails)| Balance { when: row.when.clone(), side, rails })
    })
}

/// The balance furthest out relative to its bound. The comparison is strict, so an equal
/// load keeps the earlier state.
pub fn worst_balance(rows: &[StateRow]) -> Option<Balance> {
    balances(rows).fold(None, |worst: Option<Balance>, balance| match worst {
        Some(known) if known.rails.balance_load() >= balance.rails.balance_load() => Some(known),
        _ => Some(balance),
    })
}

// ----------------------------------------------------------------------
// Rows
// ----------------------------------------------------------------------

/// One state, nominal against the scenario.
#[derive(Debug, Clone, PartialEq)]
pub struct StateRow {
    pub when: String,
    pub nominal_w: f64,
    pub shifted_w: f64,
    pub nominal: Rails,
    pub shifted: Rails,
    /// Supply of the nominal record
    pub vdd_v: f64,
}

impl StateRow {
    pub fn total_ratio(&self) -> f64 {
        self.shifted_w / self.nominal_w
    }

    pub fn channel_ratio(&self) -> f64 {
        self.shifted.channel() / self.nominal.channel()
    }

    pub fn ground_ratio(&self) -> f64 {
        self.shifted.vgnd / self.nominal.vgnd
    }

    pub fn balanced(&self) -> bool {
        self.nominal.balanced() && self.shifted.balanced()
    }

    /// Share of the nominal power that the VPB well current draws.
    pub fn vpb_share(&self) -> f64 {
        self.nominal.vpb * self.vdd_v / self.nominal_w
    }
}

/// One cell's rows, in the scenario record's state order.
#[derive(Debug, Clone, PartialEq)]
pub struct CellRows {
    pub cell: String,
    pub record: PathBuf,
    pub liberty: PathBuf,
    pub nominal_liberty: PathBuf,
    pub rows: Vec<StateRow>,
    /// The merged library holds the cell
    pub held: bool,
}

/// Written values of a record's states, in the record's order, checked against the record.
fn written_values(record: &CellRecord, record_path: &Path, liberty_path: &Path) -> Result<Vec<f64>> {
    let library = states::load(liberty_path)?;
    let source = liberty_path.display().to_string();
    let leakage = states::leakage(&library, &record.cell, &source)?;
    let recorded: Vec<State> = record
        .states
        .iter()
        .map(|state| State::parse(&state.when))
        .collect::<Result<_>>()
        .with_context(|| format!("record {}", record_path.display()))?;
    let pairs = states::pair(&format!("record {}", record_path.display()), &recorded, &source, &leakage.states)?;
    let values: Vec<f64> = pairs.iter().map(|&index| leakage.values_w[index]).collect();
    for (state, written) in record.states.iter().zip(&values) {
        if (state.power_w - written).abs() > 1e-5 * state.power_w.abs() {
            bail!(
                "{source} writes {} {} as {written:e} W, its record {} holds {:e} W",
                record.cell,
                state.when,
                record_path.display(),
                state.power_w
            );
        }
    }
    Ok(values)
}

pub fn cell_rows(record_path: &Path, args: &Args, scenario: &Scenario) -> Result<CellRows> {
    let shifted = CellRecord::read(record_path)?;
    if shifted.states.is_empty() {
        bail!("record {} holds no states", record_path.display());
    }
    direct_wpe::check_record(&shifted, scenario).with_context(|| format!("record {}", record_path.display()))?;
    let nominal_path = args.nominal_dir.join(record_path.file_name().context("record path has no file name")?);
    let nominal = CellRecord::read(&nominal_path)?;
    if nominal.scenario != "nominal" || nominal.cell != shifted.cell {
        bail!("record {} is not the nominal record of {}", nominal_path.display(), shifted.cell);
    }

    let liberty = liberty_for(record_path, &args.liberty_dir);
    let nominal_liberty = liberty_for(record_path, &args.nominal_liberty_dir);
    let shifted_values = written_values(&shifted, record_path, &liberty)?;
    let nominal_values = written_values(&nominal, &nominal_path, &nominal_liberty)?;

    // pair the two records' states by meaning
    let parse = |record: &CellRecord, path: &Path| -> Result<Vec<State>> {
        record
            .states
            .iter()
            .map(|state| State::parse(&state.when))
            .collect::<Result<_>>()
            .with_context(|| format!("record {}", path.display()))
    };
    let pairs = states::pair(
        &format!("record {}", record_path.display()),
        &parse(&shifted, record_path)?,
        &format!("record {}", nominal_path.display()),
        &parse(&nominal, &nominal_path)?,
    )?;

    let mut rows = Vec::new();
    for (index, state) in shifted.states.iter().enumerate() {
        let other = pairs[index];
        rows.push(StateRow {
            when: state.when.clone(),
            nominal_w: nominal_values[other],
            shifted_w: shifted_values[index],
            nominal: Rails::from_state(&nominal.states[other])?,
            shifted: Rails::from_state(state)?,
            vdd_v: nominal.corner.voltage,
        });
    }
    Ok(CellRows { cell: shifted.cell, record: record_path.to_path_buf(), liberty, nominal_liberty, rows, held: false })
}

/// Runs the chosen state with one polarity shifted and sets it against the record's ratio.
pub fn second_run(args: &Args, scenario: &Scenario, cells: &[CellRows], target: &OnePolarity) -> Result<SecondRun> {
    let cell = cells
        .iter()
        .find(|cell| cell.cell == target.cell)
        .with_context(|| format!("no record of {} for the one-polarity run", target.cell))?;
    let wanted = State::parse(&target.when)?;
    let index = cell
        .rows
        .iter()
        .position(|row| State::parse(&row.when).map(|state| expr::equivalent(&state.expr, &wanted.expr)).unwrap_or(false))
        .with_context(|| format!("{} has no state {} for the one-polarity run", target.cell, target.when))?;
    let row = &cell.rows[index];

    let record = CellRecord::read(&cell.record)?;
    let state = record
        .states
        .iter()
        .position(|state| state.when == row.when)
        .with_context(|| format!("record {} lost state {}", cell.record.display(), row.when))?;
    let probe = Probe::from_record(&record, state)?;
    let setup = args.kit.setup()?;
    std::fs::create_dir_all(&args.run_dir)?;
    let measured = direct_wpe::measure_one_polarity(&args.run_dir, &setup, &probe, scenario, target.polarity)?;
    let current = |pin: &str| measured.currents.get(pin).copied().with_context(|| format!("second run has no {pin} current"));
    let channel = -current("VPWR")? - current("VNB")?;
    Ok(SecondRun { target: target.clone(), when: row.when.clone(), recorded: row.channel_ratio(), second: channel / row.nominal.channel() })
}

/// Median of a list; none for an empty one.
pub fn median(values: &[f64]) -> Option<f64> {
    if values.is_empty() || values.iter().any(|value| !value.is_finite()) {
        return None;
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Some(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

// ----------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------

fn femtoamperes(amperes: f64) -> String {
    format!("{:.3}", amperes * 1e15)
}

fn ratio(value: f64) -> String {
    format!("{value:.4}")
}

/// Names of the cells that a merged library holds.
pub fn held_cells(library: &Path) -> Result<Vec<String>> {
    let group = states::load(library)?;
    Ok(crate::liberty::typed::cell_names(&group))
}

/// Total and channel ratios of every state of `cells`, in order.
fn ratios<'a>(cells: impl Iterator<Item = &'a CellRows>) -> (Vec<f64>, Vec<f64>) {
    cells.flat_map(|cell| &cell.rows).map(|row| (row.total_ratio(), row.channel_ratio())).unzip()
}

/// States whose channel current does not balance, as CELL WHEN.
fn unbalanced(cells: &[CellRows]) -> Vec<String> {
    cells
        .iter()
        .flat_map(|cell| cell.rows.iter().filter(|row| !row.balanced()).map(move |row| format!("{} {}", cell.cell, row.when)))
        .collect()
}

/// Each balance that fails, as CELL WHEN: its figures.
pub fn unbalanced_figures(cells: &[CellRows]) -> Vec<String> {
    cells
        .iter()
        .flat_map(|cell| {
            balances(&cell.rows)
                .filter(|balance| !balance.rails.balanced())
                .map(move |balance| format!("{} {}: {}", cell.cell, balance.when, balance.figures()))
        })
        .collect()
}

/// Columns of the CSV file.
pub const STATE_HEADINGS: [&str; 11] = [
    "cell",
    "when",
    "nominal pW",
    "scenario pW",
    "total ratio",
    "nominal channel fA",
    "scenario channel fA",
    "channel ratio",
    "I(VGND) ratio",
    "scenario I(VPB) fA",
    "balanced",
];

/// Every state of every cell, in the order of the records.
pub fn state_lines(cells: &[CellRows]) -> Vec<Vec<String>> {
    cells
        .iter()
        .flat_map(|cell| {
            cell.rows.iter().map(|row| {
                vec![
                    cell.cell.clone(),
                    row.when.clone(),
                    picowatts(row.nominal_w),
                    picowatts(row.shifted_w),
                    ratio(row.total_ratio()),
                    femtoamperes(row.nominal.channel()),
                    femtoamperes(row.shifted.channel()),
                    ratio(row.channel_ratio()),
                    ratio(row.ground_ratio()),
                    femtoamperes(row.shifted.vpb),
                    if row.balanced() { "yes".into() } else { "no".into() },
                ]
            })
        })
        .collect()
}

/// What the report leads with: each cell's extremes and the two histograms over every state.
pub struct Overview {
    pub summaries: Vec<CellSummary>,
    pub total: Histogram,
    pub channel: Histogram,
    pub svg: PathBuf,
}

/// Summaries and histograms of every state of every cell. A cell outside the merged library
/// takes its kit median from `kit_medians`, and one that stands in no kit list is an error.
pub fn overview(cells: &[CellRows], kit_medians: &BTreeMap<String, f64>, svg: &Path) -> Result<Overview> {
    let mut summaries = Vec::new();
    for cell in cells {
        let kit = match cell.held {
            true => None,
            false => Some(*kit_medians.get(&cell.cell).with_context(|| {
                format!("{} lies outside the merged library but stands in no kit list", cell.cell)
            })?),
        };
        summaries.push(leakage_summary::summarise(cell, kit)?);
    }
    let (totals, channels) = ratios(cells.iter());
    Ok(Overview {
        summaries,
        total: Histogram::new("total ratio", &histogram::TOTAL_EDGES, &totals)?,
        channel: Histogram::new("channel ratio", &histogram::CHANNEL_EDGES, &channels)?,
        svg: svg.to_path_buf(),
    })
}

pub fn render(
    command: &str,
    scenario: &Scenario,
    library: &Path,
    cells: &[CellRows],
    second: Option<&SecondRun>,
    overview: &Overview,
    csv: &Path,
) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "Generated by `alder-leak wpe-report`. Run `{command}`.\n");
    let _ = writeln!(text, "# Leakage under scenario {}\n", scenario.name);
    let _ = writeln!(
        text,
        "Scenario {} is read from `{}`, SHA-256 `{}`. {}\n",
        scenario.name,
        shown(&scenario.path),
        scenario.sha256,
        scenario.description.trim()
    );

    // summary
    let (totals, channels) = ratios(cells.iter());
    let (held_totals, held_channels) = ratios(cells.iter().filter(|cell| cell.held));
    let shares: Vec<f64> = cells.iter().flat_map(|cell| &cell.rows).map(|row| row.vpb_share()).collect();
    let shown_median = |values: &[f64]| median(values).map(ratio).unwrap_or_else(|| "none".into());
    let shown_share = |values: &[f64]| median(values).map(|share| format!("{:.1} %", share * 100.0)).unwrap_or_else(|| "none".into());

    let _ = writeln!(text, "## 1. Summary\n");
    let _ = writeln!(
        text,
        "Over {} states the median total ratio is {} and the median channel ratio is {}.",
        totals.len(),
        shown_median(&totals),
        shown_median(&channels)
    );
    let held: Vec<&str> = cells.iter().filter(|cell| cell.held).map(|cell| cell.cell.as_str()).collect();
    let outside: Vec<&str> = cells.iter().filter(|cell| !cell.held).map(|cell| cell.cell.as_str()).collect();
    if held.is_empty() {
        let _ = writeln!(text, "The merged library holds none of these cells.");
    } else {
        let _ = writeln!(
            text,
            "Over the {} states of the cells that the merged library holds ({}), the median total ratio is {} and the \
median channel ratio is {}.",
            held_totals.len(),
            held.join(", "),
            shown_median(&held_totals),
            shown_median(&held_channels)
        );
    }
    let _ = writeln!(
        text,
        "At nominal the VPB well current draws a median of {} of a state's leakage power ({} of {} states above 80 %). \
This gate-induced drain leakage hardly moves with Vth, so the total ratio stays near 1, while the channel ratio, \
which leaves the well currents out, carries the shift.\n",
        shown_share(&shares),
        shares.iter().filter(|share| **share > 0.8).count(),
        shares.len()
    );
    let _ = writeln!(
        text,
        "The following table names each cell's highest and lowest state under the scenario, by the value written in its \
one-cell library, with the cell's median ratios. {} A cell that is left out lies outside every written library, and \
its kit median is the one of reports/kit_leakage.md.\n",
        leakage_summary::TIE_RULE
    );
    text += &leakage_summary::render(&overview.summaries);
    text.push('\n');
    if !outside.is_empty() {
        let _ = writeln!(
            text,
            "Outside the written libraries: {}. The merged library `{}` does not hold these cells, so their figures \
lie outside the written libraries. A sequential cell is left out when its nominal leakage misses the kit \
(reports/kit_leakage.md), and a support cell joins with its timing tables.",
            outside.join(", "),
            shown(library)
        );
    }
    let unbalanced = unbalanced(cells);
    if unbalanced.is_empty() {
        let _ = writeln!(text, "The channel current balances in every state.\n");
    } else {
        let _ = writeln!(text, "The channel current does not balance in {}.\n", unbalanced.join(", "));
    }

    // histograms
    let _ = writeln!(text, "## 2. Histograms\n");
    let _ = writeln!(
        text,
        "Both histograms count every state of every characterised cell, held or left out, and `{}` draws the same \
counts.\n",
        shown(&overview.svg)
    );
    text += &overview.total.markdown();
    text.push('\n');
    text += &overview.channel.markdown();
    text.push('\n');

    let _ = writeln!(text, "## 3. Method\n");
    let _ = writeln!(
        text,
        "Each state's nominal and scenario power are the values written in the one-cell libraries, \
and the rail currents are those of the characterisation records. The channel current is I(VPWR) - I(VNB), \
and it must equal I(VGND) - I(VPB) within 1 % or 1 fA in every state, both at nominal and under the scenario. \
I(VGND) alone is the ground return. It carries the VPB well current back and moves like the total.\n"
    );
    let _ = writeln!(
        text,
        "signoff replays a scenario library on the scenario's shifted netlist, where its leakage replay holds three \
states of a cell within a factor of 1.35, too loose to see a shift that moves a total by about 1 %. The direct runs \
under the shifts and the WPE hand check on inv_1 hold the shift itself.\n"
    );

    // one line a cell
    let _ = writeln!(text, "## 4. States\n");
    let _ = writeln!(
        text,
        "The row of every state is written to `{}` by the same run, with the cell, the nominal and scenario power, \
the total ratio, the channel current at nominal and under the scenario in fA, the channel ratio, the I(VGND) ratio, \
the scenario's I(VPB) in fA and whether the channel current balances. That file is not committed.\n",
        shown(csv)
    );
    let _ = writeln!(
        text,
        "The channel balance of each cell is given in the following table. A cell's worst balance is the state, \
at nominal or under the scenario, whose two channel figures lie furthest apart relative to their bound, and its \
load is that difference over the bound. Currents are in fA.\n"
    );
    let rows: Vec<Vec<String>> = cells
        .iter()
        .map(|cell| {
            let worst = worst_balance(&cell.rows);
            let figure = |value: &dyn Fn(&Balance) -> String| worst.as_ref().map(value).unwrap_or_else(|| "none".into());
            let failing = cell.rows.iter().filter(|row| !row.balanced()).count();
            vec![
                cell.cell.clone(),
                cell.rows.len().to_string(),
                figure(&|balance| balance.when.clone()),
                figure(&|balance| balance.side.to_string()),
                figure(&|balance| femtoamperes(balance.rails.channel())),
                figure(&|balance| femtoamperes(balance.rails.channel_from_ground())),
                figure(&|balance| femtoamperes(balance.rails.balance_bound())),
                figure(&|balance| format!("{:.2}", balance.rails.balance_load())),
                failing.to_string(),
                if failing == 0 && !cell.rows.is_empty() { "pass".into() } else { "fail".into() },
            ]
        })
        .collect();
    text += &table(
        &[
            "cell",
            "states",
            "worst balance",
            "case",
            "from VPWR",
            "from VGND",
            "bound",
            "load",
            "unbalanced states",
            "result",
        ],
        &rows,
    );
    text.push('\n');
    let failing = unbalanced_figures(cells);
    if !failing.is_empty() {
        text += "The following states do not balance.\n\n";
        for line in &failing {
            let _ = writeln!(text, "- {line}");
        }
        text.push('\n');
    }

    let _ = writeln!(text, "## 5. One polarity shifted\n");
    match second {
        Some(second) => {
            let _ = writeln!(
                text,
                "The channel ratio of {} {} is compared with a second run, an `ngspice -b` operating point after the \
state's own transient with only the scenario's {} shifts applied, over the nominal channel current. \
The off device of this state is of that polarity, so the two must agree within 1 %.\n",
                second.target.cell,
                second.when,
                second.target.polarity.name()
            );
            text += &table(
                &["state", "recorded channel ratio", "one polarity shifted", "difference %", "result"],
                &[vec![
                    format!("{} {}", second.target.cell, second.when),
                    ratio(second.recorded),
                    ratio(second.second),
                    format!("{:+.2}", second.error() * 100.0),
                    if second.passes() { "pass".into() } else { "fail".into() },
                ]],
            );
        }
        None => {
            let _ = writeln!(text, "No state was compared with a one-polarity run, because none was named (`--one-polarity`).");
        }
    }
    text
}

pub fn command_line(args: &Args) -> String {
    let mut words = vec!["alder-leak wpe-report".to_string()];
    words.extend(args.records.iter().map(|path| path.display().to_string()));
    words.push(format!("--scenario {}", args.scenario.display()));
    words.push(format!("--nominal-dir {}", args.nominal_dir.display()));
    words.push(format!("--liberty-dir {}", args.liberty_dir.display()));
    words.push(format!("--nominal-liberty-dir {}", args.nominal_liberty_dir.display()));
    words.push(format!("--library {}", args.library.display()));
    words.push(format!("--report {}", args.report.display()));
    words.push(format!("--csv {}", args.csv.display()));
    words.push(format!("--svg {}", args.svg.display()));
    words.extend(args.kit_lists.iter().map(|path| format!("--kit-list {}", path.display())));
    if let Some(target) = &args.one_polarity {
        words.push(format!("--one-polarity {target}"));
        words.push(format!("--run-dir {}", args.run_dir.display()));
    }
    words.join(" ")
}

pub fn run(args: Args) -> Result<()> {
    let target = args.one_polarity.as_deref().map(OnePolarity::parse).transpose()?;
    let scenario = Scenario::read(&args.scenario)?;
    let held = held_cells(&args.library)?;
    let lists: Vec<&Path> = args.kit_lists.iter().map(PathBuf::as_path).collect();
    let kit_medians = super::kit_leakage::list_medians(&lists)?;
    let mut cells: Vec<CellRows> =
        args.records.iter().map(|record| cell_rows(record, &args, &scenario)).collect::<Result<_>>()?;
    for cell in &mut cells {
        cell.held = held.contains(&cell.cell);
    }
    let overview = overview(&cells, &kit_medians, &args.svg)?;
    let second = match &target {
        Some(target) => Some(second_run(&args, &scenario, &cells, target)?),
        None => None,
    };
    let text = crate::report::text::made_by(
        render(&command_line(&args), &scenario, &args.library, &cells, second.as_ref(), &overview, &args.csv),
        &args.made_by,
    );
    let drawing = histogram::svg(&[&overview.total, &overview.channel], &format!("Leakage ratios under scenario {}", scenario.name))?;
    let picture = format!("<!-- Generated by alder-leak wpe-report with {}, whose first line names the run -->\n{drawing}", shown(&args.report));

    // the summary read back from the text against the written libraries
    let names: Vec<String> = cells.iter().map(|cell| cell.cell.clone()).collect();
    let problems = crate::verify::summary_values::check(&text, &names, &args.liberty_dir)?;
    write_csv(&args.csv, &STATE_HEADINGS, &state_lines(&cells))?;
    crate::edit::write_atomic(&args.report, &text)?;
    crate::edit::write_atomic(&args.svg, &picture)?;

    let (totals, channels) = ratios(cells.iter());
    println!(
        "{}: {} states, median total ratio {}, median channel ratio {}",
        scenario.name,
        totals.len(),
        median(&totals).map(ratio).unwrap_or_else(|| "none".into()),
        median(&channels).map(ratio).unwrap_or_else(|| "none".into())
    );
    for histogram in [&overview.total, &overview.channel] {
        let fullest = histogram.fullest();
        println!(
            "{}: fullest {} bin {}, {} of {} states",
            scenario.name,
            histogram.name,
            histogram.labels()[fullest],
            histogram.counts[fullest],
            histogram.total()
        );
    }
    let unbalanced = unbalanced(&cells);
    match &second {
        Some(second) => println!(
            "{} {} channel ratio {} against {} with the {} shifts alone: {:+.2} %",
            second.target.cell,
            second.when,
            ratio(second.recorded),
            ratio(second.second),
            second.target.polarity.name(),
            second.error() * 100.0
        ),
        None => println!("no one-polarity run was named"),
    }
    if !problems.is_empty() {
        bail!("summary does not match the written libraries:\n  {}", problems.join("\n  "));
    }
    println!("{}: summary of {} cells matches the written libraries", scenario.name, names.len());
    if !unbalanced.is_empty() {
        bail!(
            "channel current does not balance within 1 % or 1 fA in {}:\n  {}",
            unbalanced.join(", "),
            unbalanced_figures(&cells).join("\n  ")
        );
    }
    if let Some(second) = second.as_ref().filter(|second| !second.passes()) {
        bail!(
            "channel ratio of {} {} differs from the one-polarity run by more than 1 % ({:+.2} %)",
            second.target.cell,
            second.when,
            second.error() * 100.0
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rails(vpwr_fa: f64, vpb_fa: f64, vgnd_fa: f64, vnb_fa: f64) -> Rails {
        Rails { vpwr: vpwr_fa * 1e-15, vpb: vpb_fa * 1e-15, vgnd: vgnd_fa * 1e-15, vnb: vnb_fa * 1e-15 }
    }

    #[test]
    fn balance_at_one_percent_either_side() {
        // channel 1000 fA from VPWR, 1009.9 or 1010.2 fA from VGND, and the same swapped
        assert!(rails(1010.0, 500.0, 1509.9, 10.0).balanced());
        assert!(!rails(1010.0, 500.0, 1510.2, 10.0).balanced());
        assert!(rails(1019.9, 500.0, 1500.0, 10.0).balanced());
        assert!(!rails(1020.2, 500.0, 1500.0, 10.0).balanced());
    }

    #[test]
    fn balance_at_one_femtoampere() {
        assert!(rails(10.5, 1000.0, 1001.4, 10.0).balanced());
        assert!(!rails(10.5, 1000.0, 1001.6, 10.0).balanced());
        assert!(!rails(11.6, 1000.0, 1000.5, 10.0).balanced());
    }

    #[test]
    fn channel_and_ground_ratios_by_hand() {
        let row = StateRow {
            when: "A".into(),
            nominal_w: 1.836e-12,
            shifted_w: 1.827e-12,
            nominal: rails(20.0, 1000.0, 1010.0, 10.0),
            shifted: rails(15.0, 1000.0, 1007.0, 8.0),
            vdd_v: 1.8,
        };
        assert!((row.total_ratio() - 0.995098).abs() < 1e-6);
        assert!((row.channel_ratio() - 0.7).abs() < 1e-12);
        // 1000 fA at 1.8 V is 1.8 pW of 1.836 pW
        assert!((row.vpb_share() - 0.980392).abs() < 1e-6);
        assert!((row.ground_ratio() - 1007.0 / 1010.0).abs() < 1e-12);
        assert!(row.balanced());
    }

    fn state(when: &str, nominal: Rails, shifted: Rails) -> StateRow {
        StateRow { when: when.into(), nominal_w: 1.836e-12, shifted_w: 1.827e-12, nominal, shifted, vdd_v: 1.8 }
    }

    #[test]
    fn worst_balance_in_either_order() {
        let even = rails(20.0, 1000.0, 1010.0, 10.0);
        // 0.5 fA apart at nominal, 0.8 fA apart under the scenario, both within 1 fA
        let near = state("A", rails(20.5, 1000.0, 1010.0, 10.0), even);
        let nearer = state("B", even, rails(15.8, 1000.0, 1007.0, 8.0));
        assert_eq!(worst_balance(&[near.clone(), nearer.clone()]).unwrap().when, "B");
        assert_eq!(worst_balance(&[nearer.clone(), near.clone()]).unwrap().when, "B");
        let worst = worst_balance(&[near.clone(), nearer.clone()]).unwrap();
        assert_eq!(worst.side, "scenario");
        assert!((worst.rails.balance_load() - 0.8).abs() < 1e-9);

        // the same state's nominal side against its scenario side
        let sides = state("C", rails(21.0, 1000.0, 1010.0, 10.0), rails(15.3, 1000.0, 1007.0, 8.0));
        assert_eq!(worst_balance(std::slice::from_ref(&sides)).unwrap().side, "nominal");
        let sides = state("C", rails(20.3, 1000.0, 1010.0, 10.0), rails(16.0, 1000.0, 1007.0, 8.0));
        assert_eq!(worst_balance(std::slice::from_ref(&sides)).unwrap().side, "scenario");

        // equal loads keep the earlier state
        let twin = state("D", rails(20.5, 1000.0, 1010.0, 10.0), even);
        assert_eq!(worst_balance(&[near.clone(), twin.clone()]).unwrap().when, "A");
        assert_eq!(worst_balance(&[twin, near]).unwrap().when, "D");
        assert!(worst_balance(&[]).is_none());
    }

    #[test]
    fn report_keeps_a_line_a_cell_and_every_unbalanced_state() {
        let even = rails(20.0, 1000.0, 1010.0, 10.0);
        let cell = |name: &str, rows: Vec<StateRow>| CellRows {
            cell: name.into(),
            record: PathBuf::from(format!("{name}.json")),
            liberty: PathBuf::from(format!("{name}.lib")),
            nominal_liberty: PathBuf::from(format!("{name}_nominal.lib")),
            rows,
            held: true,
        };
        // 15 - 8 = 7 fA from VPWR against 1009 - 1000 = 9 fA from VGND
        let cells = [
            cell("demo_even", vec![state("A", even, even), state("B", even, rails(15.0, 1000.0, 1007.0, 8.0))]),
            cell("demo_odd", vec![state("A", even, even), state("C", even, rails(15.0, 1000.0, 1009.0, 8.0))]),
        ];
        let scenario = Scenario::parse(
            "name = \"demo\"\ndescription = \"Constructed for a test.\"\n[device.sky130_fd_pr__nfet_01v8]\n\
             kvth0we = 0.004\nweb = 20.0\nwec = 300.0\n[cell.demo_even.nmos]\nsca = 1.0\nscb = 0.0\nscc = 0.0\n",
            Path::new("demo.toml"),
        )
        .unwrap();
        let overview = overview(&cells, &BTreeMap::new(), Path::new("demo.svg")).unwrap();
        let text = render("alder-leak wpe-report", &scenario, Path::new("merged.lib"), &cells, None, &overview, Path::new("build/reports/rows.csv"));

        assert!(text.contains("| demo_even | 2      | A             | nominal  | 10.000    | 10.000    | 1.000 | 0.00 | 0                 | pass   |"), "{text}");
        assert!(text.contains("| demo_odd  | 2      | C             | scenario | 7.000     | 9.000     | 1.000 | 2.00 | 1                 | fail   |"), "{text}");
        assert!(text.contains("- demo_odd C: scenario channel 7.000 fA from VPWR against 9.000 fA from VGND (bound 1.000 fA)\n"), "{text}");
        assert!(text.contains("is written to `build/reports/rows.csv` by the same run") && text.contains("That file is not committed."), "{text}");
        assert!(!text.contains("| when "), "state rows left in the report:\n{text}");

        let lines = state_lines(&cells);
        assert_eq!(lines.len(), 4);
        assert!(lines.iter().all(|line| line.len() == STATE_HEADINGS.len()));
        assert_eq!(lines[3], ["demo_odd", "C", "1.8360", "1.8270", "0.9951", "10.000", "7.000", "0.7000", "0.9990", "1000.000", "no"]);
        assert_eq!(unbalanced_figures(&cells).len(), 1);
    }

    #[test]
    fn one_polarity_agreement_at_one_percent_either_side() {
        let target = OnePolarity::parse("sky130_fd_sc_hd__inv_1:A:pmos").unwrap();
        let second = |recorded: f64| SecondRun { target: target.clone(), when: "A".into(), recorded, second: 0.5 };
        assert!(second(0.5049).passes());
        assert!(!second(0.5051).passes());
        assert!(second(0.4951).passes());
        assert!(!second(0.4949).passes());
        assert!(!second(f64::NAN).passes());
    }

    #[test]
    fn one_polarity_target_garbled_fails() {
        assert_eq!(OnePolarity::parse("inv:!A:NMOS").unwrap().polarity, Polarity::Nmos);
        assert!(OnePolarity::parse("inv:A").unwrap_err().to_string().contains("CELL:WHEN"));
        assert!(OnePolarity::parse("inv:A:both").unwrap_err().to_string().contains("not nmos or pmos"));
        assert!(OnePolarity::parse("inv:A&&B:pmos").is_err());
    }

    #[test]
    fn median_of_odd_and_even_lists_in_any_order() {
        assert_eq!(median(&[0.9, 0.5, 0.7]), Some(0.7));
        assert_eq!(median(&[0.5, 0.7, 0.9]), Some(0.7));
        assert_eq!(median(&[0.9, 0.5, 0.75, 0.25]), Some(0.625));
        assert_eq!(median(&[]), None);
        assert_eq!(median(&[0.5, f64::NAN]), None);
    }
}
