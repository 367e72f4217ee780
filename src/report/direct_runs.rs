// ----------------------------------------------------------------------
// direct_runs.rs  Written leakage against direct ngspice runs
// ----------------------------------------------------------------------

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::direct::{self, KitArgs, Measured, Probe, Setup, SUPPLIES};
use super::direct_wpe;
use super::states::{self, State};
use super::text::{percent, picowatts, shown, table, write_csv};
use super::batch;
use crate::characterise::record::CellRecord;
use crate::wpe::scenario::{Polarity, Scenario};

pub const MODELS: &str = "sky130A/libs.tech/combined/sky130.lib.spice";
pub const NETLIST: &str = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";

// Limits
pub const TOTAL_SHARE: f64 = 0.05;
pub const TOTAL_FLOOR_W: f64 = 1e-12;
pub const RAIL_SHARE: f64 = 0.05;
pub const RAIL_FLOOR_A: f64 = 1e-15;

#[derive(clap::Args, Debug, Clone)]
pub struct Args {
    /// Cell records written by the characteriser (build/records/nominal/CELL.json)
    #[arg(required = true)]
    pub records: Vec<PathBuf>,
    /// Folder of the one-cell libraries, CELL.lib for each CELL.json [default: build/cells/SCENARIO]
    #[arg(long)]
    pub liberty_dir: Option<PathBuf>,
    /// WPE scenario file the records were made with; its shift is applied in every deck
    #[arg(long)]
    pub scenario: Option<PathBuf>,
    /// Report to write
    #[arg(long)]
    pub report: PathBuf,
    /// CSV file of the state rows, one line a state of every compared cell (build/reports/NAME.csv)
    #[arg(long)]
    pub csv: PathBuf,
    /// Parent of the run folders, one a group of cells named after them (beneath a folder of the
    /// scenario's name)
    #[arg(long, default_value = "build/direct")]
    pub run_dir: PathBuf,
    /// Groups of cells run at once, each one ngspice run with one thread
    #[arg(long, default_value_t = 1)]
    pub jobs: usize,
    /// Run that writes the report, named on its first line (for example `make test` on the CI sample)
    #[arg(long)]
    pub made_by: Option<String>,
    #[command(flatten)]
    pub kit: KitArgs,
}

// ----------------------------------------------------------------------
// Comparisons
// ----------------------------------------------------------------------

/// One figure against its direct value, with the allowed difference.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Check {
    pub ours: f64,
    pub direct: f64,
    pub bound: f64,
}

impl Check {
    pub fn new(ours: f64, direct: f64, share: f64, floor: f64) -> Check {
        Check { ours, direct, bound: (share * direct.abs()).max(floor) }
    }

    pub fn total(ours_w: f64, direct_w: f64) -> Check {
        Check::new(ours_w, direct_w, TOTAL_SHARE, TOTAL_FLOOR_W)
    }

    pub fn rail(ours_a: f64, direct_a: f64) -> Check {
        Check::new(ours_a, direct_a, RAIL_SHARE, RAIL_FLOOR_A)
    }

    pub fn difference(&self) -> f64 {
        (self.ours - self.direct).abs()
    }

    /// Signed error relative to the direct value.
    pub fn error(&self) -> f64 {
        (self.ours - self.direct) / self.direct.abs()
    }

    /// Difference over the bound; above 1 fails.
    pub fn load(&self) -> f64 {
        self.difference() / self.bound
    }

    pub fn passes(&self) -> bool {
        self.ours.is_finite() && self.direct.is_finite() && self.difference() <= self.bound
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct StateRow {
    pub when: String,
    pub total: Check,
    pub rails: Vec<(String, Check)>,
    pub output_high: bool,
    pub output_v: f64,
    pub transient_output_v: f64,
    pub output_on_rail: bool,
    /// Share of the direct power drawn from VPB
    pub vpb_share: f64,
}

impl StateRow {
    /// The rail current furthest out relative to its bound.
    pub fn worst_rail(&self) -> Option<&(String, Check)> {
        self.rails.iter().fold(None, |worst: Option<&(String, Check)>, rail| match worst {
            Some(known) if known.1.load() >= rail.1.load() => Some(known),
            _ => Some(rail),
        })
    }

    /// Each part of the state that misses its limit, in words.
    pub fn faults(&self) -> Vec<String> {
        let mut faults = Vec::new();
        if !self.total.passes() {
            faults.push(format!(
                "total {} pW against {} pW (bound {} pW)",
                picowatts(self.total.ours),
                picowatts(self.total.direct),
                picowatts(self.total.bound)
            ));
        }
        for (name, check) in &self.rails {
            if !check.passes() {
                faults.push(format!(
                    "{name} {:.2} fA against {:.2} fA (bound {:.2} fA)",
                    check.ours * 1e15,
                    check.direct * 1e15,
                    check.bound * 1e15
                ));
            }
        }
        if self.rails.len() != SUPPLIES.len() {
            faults.push(format!("{} of {} rail currents compared", self.rails.len(), SUPPLIES.len()));
        }
        if !self.output_on_rail {
            faults.push(format!(
                "output at {:.3} V after the transient and {:.3} V at the operating point, {} expected",
                self.transient_output_v,
                self.output_v,
                if self.output_high { "high" } else { "low" }
            ));
        }
        faults
    }

    pub fn passes(&self) -> bool {
        self.total.passes()
            && self.rails.len() == SUPPLIES.len()
            && self.rails.iter().all(|(_, check)| check.passes())
            && self.output_on_rail
    }
}

/// Every state of one record against the Liberty values and the direct figures,
/// `pairs[i]` being the Liberty state of record state i.
pub fn compare(
    record: &CellRecord,
    liberty_w: &[f64],
    pairs: &[usize],
    measured: &[Measured],
) -> Result<Vec<StateRow>> {
    if pairs.len() != record.states.len() || measured.len() != record.states.len() {
        bail!("{}: {} states, {} matched and {} measured", record.cell, record.states.len(), pairs.len(), measured.len());
    }
    let mut rows = Vec::new();
    for ((state, &pair), direct) in record.states.iter().zip(pairs).zip(measured) {
        let mut rails = Vec::new();
        for supply in SUPPLIES {
            let ours = state
                .currents
                .get(supply)
                .with_context(|| format!("record of {} state {} has no {supply} current", record.cell, state.when))?;
            let theirs = direct.currents.get(supply).with_context(|| format!("direct run has no {supply} current"))?;
            rails.push((supply.to_string(), Check::rail(*ours, *theirs)));
        }
        let voltage = record.corner.voltage;
        let high = direct::output_level(record, state)?;
        let vpb = direct.currents.get("VPB").with_context(|| "direct run has no VPB current".to_string())?;
        rows.push(StateRow {
            when: state.when.clone(),
            total: Check::total(liberty_w[pair], direct.power_w),
            rails,
            output_high: high,
            output_v: direct.output_v,
            transient_output_v: direct.transient_output_v,
            output_on_rail: direct::on_rail(direct.output_v, voltage, high)
                && direct::on_rail(direct.transient_output_v, voltage, high),
            vpb_share: -voltage * vpb / direct.power_w,
        });
    }
    Ok(rows)
}

/// The state furthest out relative to its bound.
pub fn worst_state(rows: &[StateRow]) -> Option<&StateRow> {
    rows.iter().fold(None, |worst: Option<&StateRow>, row| match worst {
        Some(known) if known.total.load() >= row.total.load() => Some(known),
        _ => Some(row),
    })
}

// ----------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct CellOutcome {
    pub cell: String,
    pub record: PathBuf,
    pub liberty: PathBuf,
    pub rows: Vec<StateRow>,
    pub problem: Option<String>,
}

impl CellOutcome {
    pub fn passes(&self) -> bool {
        self.problem.is_none() && !self.rows.is_empty() && self.rows.iter().all(StateRow::passes)
    }
}

/// The one-cell library written next to a record of the same name.
pub fn liberty_for(record: &Path, liberty_dir: &Path) -> PathBuf {
    let stem = record.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
    liberty_dir.join(format!("{stem}.lib"))
}

/// Record, Liberty values and their state pairing, all checked before any run.
pub fn read_inputs(record_path: &Path, liberty_path: &Path) -> Result<(CellRecord, Vec<f64>, Vec<usize>)> {
    let record = CellRecord::read(record_path)?;
    let library = states::load(liberty_path)?;
    let source = liberty_path.display().to_string();
    let leakage = states::leakage(&library, &record.cell, &source)?;
    let recorded: Vec<State> = record.states.iter().map(|state| State::parse(&state.when)).collect::<Result<_>>()
        .with_context(|| format!("record {}", record_path.display()))?;
    let pairs = states::pair(&format!("record {}", record_path.display()), &recorded, &source, &leakage.states)?;
    Ok((record, leakage.values_w, pairs))
}

/// One cell's inputs, read and checked before any run.
struct Prepared {
    record: CellRecord,
    liberty_w: Vec<f64>,
    pairs: Vec<usize>,
    probes: Vec<Probe>,
}

fn prepare(record_path: &Path, liberty: &Path, scenario: Option<&Scenario>, outcome: &mut CellOutcome) -> Result<Prepared> {
    let (record, liberty_w, pairs) = read_inputs(record_path, liberty)?;
    outcome.cell = record.cell.clone();
    match scenario {
        Some(scenario) => direct_wpe::check_record(&record, scenario)?,
        None => direct_wpe::check_nominal(&record)?,
    }
    let probes: Vec<Probe> =
        (0..record.states.len()).map(|index| Probe::from_record(&record, index)).collect::<Result<_>>()?;
    Ok(Prepared { record, liberty_w, pairs, probes })
}

/// A group of cells against their direct runs, shifted by `scenario` where one is given. The
/// states of every cell whose inputs read cleanly go into one deck, in a folder named after its
/// cells, because a model load takes longer than the runs it serves.
pub fn check_cells(
    record_paths: &[&PathBuf],
    liberty_dir: &Path,
    run_dir: &Path,
    setup: &Setup,
    scenario: Option<&Scenario>,
) -> Vec<CellOutcome> {
    let mut outcomes = Vec::new();
    let mut prepared = Vec::new();
    for record_path in record_paths {
        let liberty = liberty_for(record_path, liberty_dir);
        let mut outcome = CellOutcome {
            cell: record_path.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default(),
            record: record_path.to_path_buf(),
            liberty: liberty.clone(),
            rows: Vec::new(),
            problem: None,
        };
        match prepare(record_path, &liberty, scenario, &mut outcome) {
            Ok(cell) => prepared.push((outcomes.len(), cell)),
            Err(error) => outcome.problem = Some(format!("{error:#}")),
        }
        outcomes.push(outcome);
    }
    if prepared.is_empty() {
        return outcomes;
    }

    // one deck for the group
    let cells: Vec<&str> = prepared.iter().map(|(_, cell)| cell.record.cell.as_str()).collect();
    let probes: Vec<Probe> = prepared.iter().flat_map(|(_, cell)| cell.probes.iter().cloned()).collect();
    let name = cells.join(" ");
    let measured = match scenario {
        Some(scenario) => {
            let folder = run_dir.join(&scenario.name).join(cells.join("+"));
            direct_wpe::measure_scenario(&folder, setup, &format!("{name} {}", scenario.name), &probes, scenario, &[Polarity::Nmos, Polarity::Pmos])
        }
        None => direct::measure(&run_dir.join(cells.join("+")), setup, &name, &probes),
    };

    // figures back to their cells, in deck order
    let mut start = 0;
    for (index, cell) in &prepared {
        let count = cell.probes.len();
        let result = match &measured {
            Ok(figures) if figures.len() == probes.len() => {
                compare(&cell.record, &cell.liberty_w, &cell.pairs, &figures[start..start + count])
            }
            Ok(figures) => Err(anyhow::anyhow!("the direct run returned {} figures for {} states", figures.len(), probes.len())),
            Err(error) => Err(anyhow::anyhow!("{error:#}")),
        };
        match result {
            Ok(rows) => outcomes[*index].rows = rows,
            Err(error) => outcomes[*index].problem = Some(format!("{error:#}")),
        }
        start += count;
    }
    outcomes
}

/// The records dealt into at most `jobs` groups, one ngspice run a group.
fn check_all(args: &Args, liberty_dir: &Path, setup: &Setup, scenario: Option<&Scenario>) -> Vec<CellOutcome> {
    batch::in_groups(args.records.len(), args.jobs, |members| {
        let paths: Vec<&PathBuf> = members.iter().map(|&index| &args.records[index]).collect();
        check_cells(&paths, liberty_dir, &args.run_dir, setup, scenario)
    })
}

// ----------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------

/// Folder of the one-cell libraries: the one given, or build/cells/SCENARIO.
pub fn liberty_dir(args: &Args, scenario: Option<&Scenario>) -> PathBuf {
    match (&args.liberty_dir, scenario) {
        (Some(folder), _) => folder.clone(),
        (None, Some(scenario)) => Path::new("build/cells").join(&scenario.name),
        (None, None) => PathBuf::from("build/cells/nominal"),
    }
}

pub fn command_line(args: &Args, liberty_dir: &Path) -> String {
    let mut words = vec!["alder-leak".to_string(), "direct-runs".to_string()];
    words.extend(args.records.iter().map(|path| shown(path)));
    words.extend(["--liberty-dir".to_string(), shown(liberty_dir)]);
    if let Some(scenario) = &args.scenario {
        words.extend(["--scenario".to_string(), shown(scenario)]);
    }
    words.extend(["--report".to_string(), shown(&args.report)]);
    words.extend(["--csv".to_string(), shown(&args.csv)]);
    words.extend(["--run-dir".to_string(), shown(&args.run_dir)]);
    words.extend(["--jobs".to_string(), args.jobs.to_string()]);
    words.extend(args.kit.words());
    words.join(" ")
}

/// Lowest and highest VPB share of the compared states.
pub fn vpb_share_range(outcomes: &[CellOutcome]) -> Option<(f64, f64)> {
    let shares = outcomes.iter().flat_map(|outcome| &outcome.rows).map(|row| row.vpb_share);
    shares.fold(None, |range, share| match range {
        None => Some((share, share)),
        Some((low, high)) => Some((low.min(share), high.max(share))),
    })
}

/// A share in percent with one decimal, a rounded negative zero shown as 0.0.
fn share(fraction: f64) -> String {
    let text = format!("{:.1}", fraction * 100.0);
    if text == "-0.0" {
        "0.0".to_string()
    } else {
        text
    }
}

fn scenario_method(scenario: &Scenario, outcomes: &[CellOutcome]) -> String {
    let mut text = format!(
        "Under scenario {} both decks declare the scenario's numbers (KVTH0WE, WEB and WEC of each device type, \
         SCA, SCB and SCC of each transistor) as parameters. Before each analysis their control block reads every \
         transistor's delvto in every instance and alters it to that nominal plus dVth for nMOS and minus dVth for \
         pMOS, with dVth = KVTH0WE (SCA + WEB SCB + WEC SCC) evaluated by ngspice. The records, libraries and bounds \
         are those of the scenario. Most of each sequential state's power is VPB current, which a Vth shift does \
         not move, so the totals move by about 1 % under a scenario, and only the rail bound can see a wrong shift.",
        scenario.name
    );
    if let Some((low, high)) = vpb_share_range(outcomes) {
        let _ = write!(
            text,
            " In the states compared here, {} to {} % of the direct power is drawn from VPB under the scenario.",
            share(low),
            share(high)
        );
    }
    text + "\n\n"
}

/// Columns of the CSV file, and of the failing states in the report.
pub const STATE_HEADINGS: [&str; 9] =
    ["cell", "when", "written pW", "direct pW", "error %", "bound pW", "worst rail %", "output V", "result"];

fn result(passes: bool) -> String {
    if passes { "pass" } else { "fail" }.to_string()
}

/// One state's line of the CSV file.
pub fn state_fields(cell: &str, row: &StateRow) -> Vec<String> {
    let rail = row
        .worst_rail()
        .map(|(name, check)| format!("{name} {}", percent(check.error())))
        .unwrap_or_else(|| "none".to_string());
    vec![
        cell.to_string(),
        row.when.clone(),
        picowatts(row.total.ours),
        picowatts(row.total.direct),
        percent(row.total.error()),
        picowatts(row.total.bound),
        rail,
        format!("{:.3}", row.output_v),
        result(row.passes()),
    ]
}

/// Every compared state of every cell, in the order of the records.
pub fn state_lines(outcomes: &[CellOutcome]) -> Vec<Vec<String>> {
    outcomes.iter().flat_map(|outcome| outcome.rows.iter().map(|row| state_fields(&outcome.cell, row))).collect()
}

pub fn render(
    command: &str,
    version: &str,
    setup: &Setup,
    outcomes: &[CellOutcome],
    scenario: Option<&Scenario>,
    csv: &Path,
) -> String {
    let mut text = match scenario {
        Some(scenario) => format!(
            "Scenario {}, file `{}`, SHA-256 {}.\n\n",
            scenario.name,
            shown(&scenario.path),
            scenario.sha256
        ),
        None => String::new(),
    };
    text += &format!(
        "Generated by `alder-leak direct-runs`. Run `{command}` with {version}, models `{}` (section {}), netlist `{}`.\n\n",
        shown(&setup.models),
        setup.section,
        shown(&setup.netlist)
    );
    text += "# Direct leakage runs\n\n## 1. Method\n\n";
    text += &format!(
        "Each state is set by its recorded input sequence in an `ngspice -b` transient. Its direct value is the \
         operating point at the final input vector, with every node of the cell that no source drives set by \
         `.nodeset` from the end of that transient. A state passes when the written Liberty value lies within \
         {} % of the direct power or {} pW, whichever is larger, each recorded rail current (VPWR, VPB, VGND, VNB) \
         lies within {} % of the direct one or {} fA, and the output sits within {} % of the supply from its rail \
         at the end of the transient and at the operating point. States are matched by the meaning of their when \
         strings.\n\n",
        TOTAL_SHARE * 100.0,
        TOTAL_FLOOR_W * 1e12,
        RAIL_SHARE * 100.0,
        RAIL_FLOOR_A * 1e15,
        direct::RAIL_SHARE * 100.0
    );
    if let Some(scenario) = scenario {
        text += &scenario_method(scenario, outcomes);
    }

    // one line a cell
    text += "## 2. Summary\n\n";
    text += "The cells compare as follows. A cell's worst state is the one whose total lies nearest its bound, \
             its error is relative to the direct run, and its load is the difference over the bound.\n\n";
    let rows: Vec<Vec<String>> = outcomes
        .iter()
        .map(|outcome| {
            let worst = worst_state(&outcome.rows);
            let figure = |value: fn(&StateRow) -> String| worst.map(value).unwrap_or_else(|| "none".to_string());
            vec![
                outcome.cell.clone(),
                outcome.rows.len().to_string(),
                figure(|row| row.when.clone()),
                figure(|row| picowatts(row.total.ours)),
                figure(|row| picowatts(row.total.direct)),
                figure(|row| percent(row.total.error())),
                figure(|row| format!("{:.2}", row.total.load())),
                outcome.rows.iter().filter(|row| !row.passes()).count().to_string(),
                result(outcome.passes()),
            ]
        })
        .collect();
    text += &table(
        &["cell", "states", "worst state", "written pW", "direct pW", "error %", "load", "failing states", "result"],
        &rows,
    );
    let _ = writeln!(
        text,
        "\nThe row of every compared state is written to `{}` by the same run, with the cell, the written and direct \
         power, the error, the bound, the rail current nearest its bound and the output voltage. That file is not \
         committed.\n",
        shown(csv)
    );

    // failing states, with their figures
    text += "## 3. Failing states\n\n";
    let unread: Vec<&CellOutcome> = outcomes.iter().filter(|outcome| outcome.problem.is_some()).collect();
    let failing: Vec<(&str, &StateRow)> = outcomes
        .iter()
        .flat_map(|outcome| outcome.rows.iter().filter(|row| !row.passes()).map(|row| (outcome.cell.as_str(), row)))
        .collect();
    let empty: Vec<&CellOutcome> =
        outcomes.iter().filter(|outcome| outcome.problem.is_none() && outcome.rows.is_empty()).collect();
    if unread.is_empty() && failing.is_empty() && empty.is_empty() {
        text += "Every state of every cell passes.\n";
    }
    for outcome in unread {
        let _ = writeln!(
            text,
            "{} was not compared, so it fails. Record `{}`, library `{}`.\n\n```\n{}\n```\n",
            outcome.cell,
            shown(&outcome.record),
            shown(&outcome.liberty),
            outcome.problem.as_deref().unwrap_or_default()
        );
    }
    for outcome in empty {
        let _ = writeln!(text, "{} has no state compared, so it fails.\n", outcome.cell);
    }
    if !failing.is_empty() {
        text += "The following states fail.\n\n";
        let rows: Vec<Vec<String>> = failing.iter().map(|(cell, row)| state_fields(cell, row)).collect();
        text += &table(&STATE_HEADINGS, &rows);
        text += "\nEach misses its limits as follows.\n\n";
        for (cell, row) in &failing {
            let _ = writeln!(text, "- {cell} {}: {}", row.when, row.faults().join(", "));
        }
    }
    text
}

/// A failing cell, each failing state beneath it with its figures.
pub fn failure_text(outcome: &CellOutcome) -> String {
    if let Some(problem) = &outcome.problem {
        return format!("{}: {problem}", outcome.cell);
    }
    if outcome.rows.is_empty() {
        return format!("{}: no state compared", outcome.cell);
    }
    let failing: Vec<&StateRow> = outcome.rows.iter().filter(|row| !row.passes()).collect();
    let mut text = format!("{}: {} of {} states fail", outcome.cell, failing.len(), outcome.rows.len());
    for row in failing {
        let _ = write!(text, "\n    {}: {}", row.when, row.faults().join(", "));
    }
    text
}

pub fn run(args: Args) -> Result<()> {
    if args.jobs == 0 {
        bail!("--jobs must be at least 1");
    }
    let setup = args.kit.setup()?;
    let scenario = match &args.scenario {
        Some(path) => Some(Scenario::read(path)?),
        None => None,
    };
    let liberty_dir = liberty_dir(&args, scenario.as_ref());
    let version = batch::version()?;
    let outcomes = check_all(&args, &liberty_dir, &setup, scenario.as_ref());

    write_csv(&args.csv, &STATE_HEADINGS, &state_lines(&outcomes))?;
    let report = super::text::made_by(
        render(&command_line(&args, &liberty_dir), &version, &setup, &outcomes, scenario.as_ref(), &args.csv),
        &args.made_by,
    );
    if let Some(parent) = args.report.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent).with_context(|| format!("creating {}", parent.display()))?;
    }
    std::fs::write(&args.report, report).with_context(|| format!("writing {}", args.report.display()))?;

    let failed: Vec<String> = outcomes.iter().filter(|outcome| !outcome.passes()).map(failure_text).collect();
    if !failed.is_empty() {
        bail!(
            "direct runs fail (report {}, state rows {}):\n  {}",
            args.report.display(),
            args.csv.display(),
            failed.join("\n  ")
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(when: &str, ours: f64, direct: f64) -> StateRow {
        StateRow {
            when: when.to_string(),
            total: Check::total(ours, direct),
            rails: SUPPLIES.iter().map(|name| (name.to_string(), Check::rail(1e-12, 1e-12))).collect(),
            output_high: true,
            output_v: 1.8,
            transient_output_v: 1.8,
            output_on_rail: true,
            vpb_share: 0.9,
        }
    }

    #[test]
    fn total_limit_share_and_floor() {
        // 5 % of 40 pW is 2 pW
        assert!(Check::total(41.99e-12, 40e-12).passes());
        assert!(!Check::total(42.01e-12, 40e-12).passes());
        assert!(Check::total(38.01e-12, 40e-12).passes());
        assert!(!Check::total(37.99e-12, 40e-12).passes());
        // below 20 pW the 1 pW floor holds
        assert!(Check::total(10.99e-12, 10e-12).passes());
        assert!(!Check::total(11.01e-12, 10e-12).passes());
        assert!(!Check::total(8.99e-12, 10e-12).passes());
    }

    #[test]
    fn rail_limit_share_and_floor() {
        // 5 % of 100 fA is 5 fA
        assert!(Check::rail(-104.9e-15, -100e-15).passes());
        assert!(!Check::rail(-105.1e-15, -100e-15).passes());
        // below 20 fA the 1 fA floor holds
        assert!(Check::rail(10.99e-15, 10e-15).passes());
        assert!(!Check::rail(11.01e-15, 10e-15).passes());
        assert!(!Check::rail(f64::NAN, 10e-15).passes());
    }

    #[test]
    fn worst_state_in_either_order() {
        let small = row("A", 10.5e-12, 10e-12);
        let large = row("B", 41.6e-12, 40e-12);
        let near = row("C", 10.9e-12, 10e-12);
        // C is nearest its bound, though B is further off in pW
        assert_eq!(worst_state(&[small.clone(), near.clone(), large.clone()]).unwrap().when, "C");
        assert_eq!(worst_state(&[large.clone(), near.clone(), small.clone()]).unwrap().when, "C");
        assert_eq!(worst_state(&[small.clone(), large.clone()]).unwrap().when, "B");
        assert_eq!(worst_state(&[large, small]).unwrap().when, "B");
    }

    #[test]
    fn worst_rail_in_either_order() {
        let mut state = row("A", 1e-12, 1e-12);
        state.rails = vec![
            ("VPWR".into(), Check::rail(-1.02e-12, -1e-12)),
            ("VPB".into(), Check::rail(-10.4e-12, -10e-12)),
        ];
        assert_eq!(state.worst_rail().unwrap().0, "VPB");
        state.rails.reverse();
        assert_eq!(state.worst_rail().unwrap().0, "VPB");
    }

    #[test]
    fn state_fails_on_any_part() {
        assert!(row("A", 10e-12, 10e-12).passes());
        assert!(row("A", 10e-12, 10e-12).faults().is_empty());
        let total = row("A", 12e-12, 10e-12);
        assert_eq!(total.faults(), ["total 12.0000 pW against 10.0000 pW (bound 1.0000 pW)"]);
        let mut off_rail = row("A", 10e-12, 10e-12);
        off_rail.output_on_rail = false;
        assert!(!off_rail.passes());
        let mut rail = row("A", 10e-12, 10e-12);
        rail.rails[2].1 = Check::rail(3e-12, 2e-12);
        assert!(!rail.passes());
        assert_eq!(rail.faults(), ["VGND 3000.00 fA against 2000.00 fA (bound 100.00 fA)"]);
        let mut missing = row("A", 10e-12, 10e-12);
        missing.rails.pop();
        assert!(!missing.passes());
    }

    #[test]
    fn failure_text_names_each_failing_state_with_its_figures() {
        let outcome = CellOutcome {
            cell: "demo".into(),
            record: "demo.json".into(),
            liberty: "demo.lib".into(),
            rows: vec![row("A", 10e-12, 10e-12), row("B", 23.891e-12, 12.4337e-12), row("C", 12.4347e-12, 23.8914e-12)],
            problem: None,
        };
        assert_eq!(
            failure_text(&outcome),
            "demo: 2 of 3 states fail\n    B: total 23.8910 pW against 12.4337 pW (bound 1.0000 pW)\n    \
             C: total 12.4347 pW against 23.8914 pW (bound 1.1946 pW)"
        );
        let reversed = CellOutcome { rows: outcome.rows.iter().rev().cloned().collect(), ..outcome.clone() };
        assert!(failure_text(&reversed).starts_with("demo: 2 of 3 states fail\n    C: total 12.4347 pW"));

        let empty = CellOutcome { rows: Vec::new(), ..outcome.clone() };
        assert!(!empty.passes());
        assert_eq!(failure_text(&empty), "demo: no state compared");
        let problem = CellOutcome { problem: Some("record demo.json: no such file".into()), ..outcome };
        assert_eq!(failure_text(&problem), "demo: record demo.json: no such file");
    }

    const SCENARIO: &str = "name = \"demo\"\ndescription = \"Constructed for a test.\"\n\
        [device.sky130_fd_pr__nfet_01v8]\nkvth0we = 0.004\nweb = 20.0\nwec = 300.0\n\
        [cell.demo_inv.nmos]\nsca = 1.0\nscb = 0.0\nscc = 0.0\n";

    fn outcome(shares: &[f64]) -> CellOutcome {
        let rows = shares
            .iter()
            .map(|value| StateRow { vpb_share: *value, ..row("A", 10e-12, 10e-12) })
            .collect();
        CellOutcome { cell: "demo".into(), record: "demo.json".into(), liberty: "demo.lib".into(), rows, problem: None }
    }

    #[test]
    fn vpb_share_range_in_either_order() {
        let outcomes = [outcome(&[0.92, 0.988]), outcome(&[-0.0001, 0.95])];
        assert_eq!(vpb_share_range(&outcomes), Some((-0.0001, 0.988)));
        let reversed = [outcome(&[0.95, -0.0001]), outcome(&[0.988, 0.92])];
        assert_eq!(vpb_share_range(&reversed), Some((-0.0001, 0.988)));
        assert_eq!(vpb_share_range(&[outcome(&[])]), None);
        assert_eq!(share(-0.0001), "0.0");
        assert_eq!(share(-0.002), "-0.2");
        assert_eq!(share(0.98765), "98.8");
    }

    #[test]
    fn scenario_report_starts_with_name_and_hash() {
        let setup = Setup { models: "models.lib".into(), section: "tt".into(), netlist: "cells.spice".into() };
        let scenario = Scenario::parse(SCENARIO, Path::new("demo.toml")).unwrap();
        let outcomes = [outcome(&[0.9, 0.95])];

        let report = render("alder-leak direct-runs", "ngspice-45", &setup, &outcomes, Some(&scenario), Path::new("rows.csv"));
        let first = format!("Scenario demo, file `demo.toml`, SHA-256 {}.\n\nGenerated by", scenario.sha256);
        assert!(report.starts_with(&first), "{report}");
        assert!(report.contains("only the rail bound can see a wrong shift"), "{report}");
        assert!(report.contains("90.0 to 95.0 % of the direct power is drawn from VPB"), "{report}");

        let nominal = render("alder-leak direct-runs", "ngspice-45", &setup, &outcomes, None, Path::new("rows.csv"));
        assert!(nominal.starts_with("Generated by"), "{nominal}");
        assert!(!nominal.contains("Scenario") && !nominal.contains("VPB under"), "{nominal}");
        assert_eq!(report.split_once("## 1. Method").unwrap().1.split_once("Under scenario").unwrap().0,
                   nominal.split_once("## 1. Method").unwrap().1.split_once("## 2.").unwrap().0);
    }

    #[test]
    fn report_keeps_one_line_a_cell_and_every_failing_state() {
        let setup = Setup { models: "models.lib".into(), section: "tt".into(), netlist: "cells.spice".into() };
        let passing = CellOutcome {
            cell: "demo_pass".into(),
            record: "demo_pass.json".into(),
            liberty: "demo_pass.lib".into(),
            rows: vec![row("A", 10e-12, 10e-12), row("B", 40.8e-12, 40e-12)],
            problem: None,
        };
        let mut rail = row("D", 12.4337e-12, 12.4337e-12);
        rail.rails[2].1 = Check::rail(3e-12, 2e-12);
        let failing = CellOutcome {
            cell: "demo_fail".into(),
            rows: vec![row("C", 23.891e-12, 12.4337e-12), rail, row("E", 5e-12, 5e-12)],
            ..passing.clone()
        };
        let unread = CellOutcome { cell: "nokit".into(), rows: Vec::new(), problem: Some("reading record nokit.json".into()), ..passing.clone() };
        let outcomes = [passing, failing, unread];
        let report = render("alder-leak direct-runs", "ngspice-45", &setup, &outcomes, None, Path::new("build/reports/rows.csv"));

        let summary = |cell: &str| report.lines().find(|line| line.starts_with(&format!("| {cell} "))).unwrap().to_string();
        let fields = |line: String| line.trim_matches('|').split('|').map(|field| field.trim().to_string()).collect::<Vec<_>>();
        assert_eq!(fields(summary("demo_pass")), ["demo_pass", "2", "B", "40.8000", "40.0000", "+2.00", "0.40", "0", "pass"]);
        assert_eq!(fields(summary("demo_fail")), ["demo_fail", "3", "C", "23.8910", "12.4337", "+92.15", "11.46", "2", "fail"]);
        assert_eq!(fields(summary("nokit"))[2..], ["none", "none", "none", "none", "none", "0", "fail"]);
        assert!(report.contains("is written to `build/reports/rows.csv` by the same run"), "{report}");
        assert!(report.contains("That file is not committed."), "{report}");

        // failing states stay in the report with their figures, passing ones leave it
        assert!(report.contains("| demo_fail | C    | 23.8910    | 12.4337   | +92.15  | 1.0000   |"), "{report}");
        assert!(report.contains("- demo_fail C: total 23.8910 pW against 12.4337 pW (bound 1.0000 pW)\n"), "{report}");
        assert!(report.contains("- demo_fail D: VGND 3000.00 fA against 2000.00 fA (bound 100.00 fA)\n"), "{report}");
        assert!(!report.contains("| demo_fail | E ") && !report.contains("| demo_pass | A "), "{report}");
        assert!(report.contains("nokit was not compared, so it fails.") && report.contains("reading record nokit.json"), "{report}");

        let lines = state_lines(&outcomes);
        assert_eq!(lines.len(), 5);
        assert_eq!(lines[0], ["demo_pass", "A", "10.0000", "10.0000", "+0.00", "1.0000", "VPWR +0.00", "1.800", "pass"]);
        assert_eq!(lines[3][..2], ["demo_fail", "D"]);
        assert_eq!(lines[3][6], "VGND +50.00");
        assert_eq!(lines[3][8], "fail");
        assert!(lines.iter().all(|line| line.len() == STATE_HEADINGS.len()));

        let clean = render("alder-leak direct-runs", "ngspice-45", &setup, &outcomes[..1], None, Path::new("rows.csv"));
        assert!(clean.ends_with("## 3. Failing states\n\nEvery state of every cell passes.\n"), "{clean}");
    }

    #[test]
    fn library_folder_follows_the_scenario() {
        let scenario = Scenario::parse(SCENARIO, Path::new("demo.toml")).unwrap();
        let mut args = Args {
            records: vec!["demo.json".into()],
            liberty_dir: None,
            scenario: Some("demo.toml".into()),
            report: "report.md".into(),
            csv: "build/reports/report.csv".into(),
            run_dir: "build/direct".into(),
            jobs: 1,
            made_by: None,
            kit: KitArgs { netlist: None, models: None, section: "tt".into() },
        };
        assert_eq!(liberty_dir(&args, Some(&scenario)), PathBuf::from("build/cells/demo"));
        assert_eq!(liberty_dir(&args, None), PathBuf::from("build/cells/nominal"));
        args.liberty_dir = Some("elsewhere".into());
        assert_eq!(liberty_dir(&args, Some(&scenario)), PathBuf::from("elsewhere"));
    }
}
