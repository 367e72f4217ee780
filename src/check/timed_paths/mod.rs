// ----------------------------------------------------------------------
// mod.rs      OpenSTA path delays against ngspice runs
// ----------------------------------------------------------------------

pub mod compare;
pub mod path;
pub mod report;
pub mod spice;
pub mod sta;
pub mod waveform;

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use self::compare::Timed;
use self::path::TimedPath;
use self::spice::{Setup, StagePlan, StageResult};
use crate::characterise::capacitance::Edge;
use crate::check::opensta;
use crate::liberty::{typed, Group};
use crate::report::direct_runs::MODELS;
use crate::report::{batch, states};
use crate::report::text::{existing, kit_file, shown};

// Cases of every path
pub const RAMPS_NS: [f64; 2] = [0.1, 0.65];
pub const LOADS_FF: [f64; 2] = [5.0, 20.0];

#[derive(clap::Args, Debug, Clone)]
pub struct Args {
    /// Written library whose support-cell tables OpenSTA reads
    #[arg(long, required_unless_present = "stage_part")]
    pub library: Option<PathBuf>,
    /// Path netlists: structural Verilog of support cells from one input port to one output port
    #[arg(long = "path", num_args = 1.., required_unless_present = "stage_part")]
    pub paths: Vec<PathBuf>,
    /// Folder of the extracted netlists, CELL.spice for each cell of the paths
    #[arg(long, default_value = "build/extracted")]
    pub extracted_dir: PathBuf,
    /// OpenSTA script
    #[arg(long, default_value = "sta/timed_path.tcl")]
    pub script: PathBuf,
    /// Parent of the run folders, one a path
    #[arg(long, default_value = "build/timed_paths")]
    pub run_dir: PathBuf,
    /// Report to write
    #[arg(long, default_value = "reports/timed_paths.md")]
    pub report: PathBuf,
    /// Paths timed at once, each by one ngspice process at a time with one thread
    #[arg(long, default_value_t = 1)]
    pub jobs: usize,
    /// Model library [default: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice]
    #[arg(long)]
    pub models: Option<PathBuf>,
    /// Section of the model library
    #[arg(long, default_value = "tt")]
    pub section: String,
    /// Run folder of one path's stage-wise runs, for the process that runs them
    #[arg(long, hide = true)]
    pub stage_part: Option<PathBuf>,
}

/// One ramp and load, the same for every path.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Case {
    pub ramp_ns: f64,
    pub load_ff: f64,
}

pub fn cases() -> Vec<Case> {
    RAMPS_NS.iter().flat_map(|ramp_ns| LOADS_FF.iter().map(|load_ff| Case { ramp_ns: *ramp_ns, load_ff: *load_ff })).collect()
}

// ----------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------

/// An input pin's capacitance for each edge arriving at it, in F.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct InputCapacitance {
    pub rise_f: f64,
    pub fall_f: f64,
}

impl InputCapacitance {
    pub fn of(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.rise_f,
            Edge::Fall => self.fall_f,
        }
    }
}

/// rise_capacitance and fall_capacitance of one input pin, each required and positive.
pub fn input_capacitance(library: &Group, unit_f: f64, cell: &str, pin: &str) -> Result<InputCapacitance> {
    let group = library.group("cell", cell).with_context(|| format!("the library has no cell {cell}"))?;
    let pin_group = group.group("pin", pin).with_context(|| format!("cell {cell} of the library has no pin {pin}"))?;
    let read = |name: &str| -> Result<f64> {
        let value = pin_group.attribute(name).with_context(|| format!("pin {pin} of {cell} has no {name}"))?;
        let number = value.as_f64().filter(|number| number.is_finite() && *number > 0.0);
        number.map(|number| number * unit_f).with_context(|| format!("pin {pin} of {cell} has {name} \"{}\"", value.text()))
    };
    Ok(InputCapacitance { rise_f: read("rise_capacitance")?, fall_f: read("fall_capacitance")? })
}

/// The library's conditions: supply in V and temperature in C, from its default operating
/// conditions or its only ones.
fn conditions(library: &Group, header: &typed::Header) -> Result<(f64, f64)> {
    let chosen = match library.attribute("default_operating_conditions") {
        Some(name) => header
            .operating_conditions
            .iter()
            .find(|conditions| conditions.name == name.text())
            .with_context(|| format!("default_operating_conditions {} is not defined", name.text()))?,
        None => match header.operating_conditions.as_slice() {
            [only] => only,
            _ => bail!("the library has {} operating_conditions and no default", header.operating_conditions.len()),
        },
    };
    Ok((chosen.voltage * header.voltage_unit_v, chosen.temperature))
}

// ----------------------------------------------------------------------
// One path
// ----------------------------------------------------------------------

/// Everything the runs share, read and checked before any run.
pub struct Shared {
    pub library: PathBuf,
    pub script: PathBuf,
    pub setup: Setup,
    pub capacitances: BTreeMap<(String, String), InputCapacitance>,
    pub program: PathBuf,
}

/// One stage's figures in one case, for the run folder's stage table.
#[derive(Debug, Clone, PartialEq)]
pub struct StageRow {
    pub case: usize,
    pub edge: Edge,
    pub stage: usize,
    pub load_f: f64,
    pub stage_wise: StageResult,
    pub opensta_ps: Option<f64>,
}

/// The cases of one path and every fault of its runs.
#[derive(Debug, Clone, PartialEq)]
pub struct PathOutcome {
    pub timed: Vec<Timed>,
    pub stages: Vec<StageRow>,
    pub faults: Vec<String>,
    pub ngspice: Option<String>,
}

/// The lumped load of stage `stage` for a path input edge: the next stage's input capacitance
/// for the edge arriving there, or the case's load at the last stage.
pub fn stage_load(
    path: &TimedPath,
    capacitances: &BTreeMap<(String, String), InputCapacitance>,
    case: &Case,
    stage: usize,
    edge: Edge,
) -> Result<f64> {
    let Some(next) = path.stages.get(stage + 1) else { return Ok(case.load_ff * 1e-15) };
    let key = (next.cell.name.to_string(), next.input_pin.clone());
    let capacitance = capacitances.get(&key).with_context(|| format!("no capacitance of {} pin {} was read", key.0, key.1))?;
    Ok(capacitance.of(path.output_edge(stage, edge)))
}

fn opensta_part(context: &Shared, path: &TimedPath, folder: &Path, outcome: &mut PathOutcome) -> Result<BTreeMap<(usize, &'static str), Vec<f64>>> {
    std::fs::create_dir_all(folder).with_context(|| format!("creating run folder {}", folder.display()))?;
    let _ = std::fs::remove_file(folder.join(opensta::LOG));
    let netlist = existing(&path.file)?;
    let settings = sta::settings(&context.library, &netlist, path, &cases())?;
    std::fs::write(folder.join(sta::SETTINGS), settings)?;
    let log = sta::run(folder, &context.script)?;
    outcome.faults.extend(log.faults.iter().map(|fault| format!("{}: {fault}", path.name)));
    let mut arrivals = BTreeMap::new();
    for index in 0..cases().len() {
        for edge in Edge::BOTH {
            match sta::arrivals(&log, path, index, edge) {
                Ok(times) => {
                    arrivals.insert((index, edge.name()), times);
                }
                Err(fault) => outcome.faults.push(format!("{}: {fault}", path.name)),
            }
        }
    }
    Ok(arrivals)
}

fn whole_part(context: &Shared, path: &TimedPath, folder: &Path, outcome: &mut PathOutcome) -> Result<()> {
    let deck = spice::whole_deck(&context.setup, path, &cases())?;
    let columns = spice::run_whole(folder, &deck)?;
    for (index, case) in cases().iter().enumerate() {
        for edge in Edge::BOTH {
            let slot = outcome.timed.iter_mut().find(|timed| timed.case == *case && timed.edge == edge).expect("every case listed");
            match spice::whole_delay(&columns, path, index, case, edge, context.setup.supply_v) {
                Ok(delay) => slot.whole_ps = Some(delay * 1e12),
                Err(fault) => outcome.faults.push(format!("{}: {fault}", path.name)),
            }
        }
    }
    Ok(())
}

fn stage_part(context: &Shared, path: &TimedPath, folder: &Path, outcome: &mut PathOutcome) -> Result<(StagePlan, Vec<StageResult>)> {
    let plan = spice::stage_plan(&context.setup, path, &cases(), |case, stage, edge| {
        stage_load(path, &context.capacitances, case, stage, edge)
    })?;
    let done = spice::run_stages(&context.program, folder, &plan)?;
    outcome.ngspice = Some(done.ngspice.clone());
    outcome.faults.extend(spice::feed_faults(&plan, &done.results).into_iter().map(|fault| format!("{}: {fault}", path.name)));

    let listed = cases();
    for chain in &plan.chains {
        let case = listed[chain.case];
        let slot = outcome.timed.iter_mut().find(|timed| timed.case == case && timed.edge == chain.edge).expect("every case listed");
        let sum: f64 = chain.runs.iter().map(|run| done.results[*run].delay_s).sum();
        slot.stage_wise_ps = Some(sum * 1e12);
    }
    Ok((plan, done.results))
}

/// OpenSTA, the whole path and the stage-wise run of one path in `folder`. A part that fails
/// leaves its delays empty and its fault listed, and the other parts still run.
pub fn time_path(context: &Shared, path: &TimedPath, folder: &Path) -> PathOutcome {
    let mut outcome = PathOutcome { timed: Vec::new(), stages: Vec::new(), faults: Vec::new(), ngspice: None };
    if let Err(error) = std::fs::create_dir_all(folder) {
        outcome.faults.push(format!("{}: creating run folder {}: {error}", path.name, folder.display()));
    }
    for case in cases() {
        for edge in Edge::BOTH {
            outcome.timed.push(Timed { path: path.name.clone(), case, edge, opensta_ps: None, stage_wise_ps: None, whole_ps: None });
        }
    }

    // OpenSTA
    let arrivals = match opensta_part(context, path, &folder.join("opensta"), &mut outcome) {
        Ok(arrivals) => arrivals,
        Err(error) => {
            outcome.faults.push(format!("{}: OpenSTA: {error:#}", path.name));
            BTreeMap::new()
        }
    };
    for (index, case) in cases().iter().enumerate() {
        for edge in Edge::BOTH {
            let slot = outcome.timed.iter_mut().find(|timed| timed.case == *case && timed.edge == edge).expect("every case listed");
            slot.opensta_ps = arrivals.get(&(index, edge.name())).and_then(|times| times.last().copied());
        }
    }

    // Whole path
    if let Err(error) = whole_part(context, path, &folder.join("whole"), &mut outcome) {
        outcome.faults.push(format!("{}: whole path: {error:#}", path.name));
    }

    // Stage-wise
    match stage_part(context, path, &folder.join("stages"), &mut outcome) {
        Ok((plan, results)) => {
            for chain in &plan.chains {
                for (stage, run) in chain.runs.iter().enumerate() {
                    // OpenSTA's stage delay: arrival at the output pin less that at the input pin
                    let times = arrivals.get(&(chain.case, chain.edge.name()));
                    outcome.stages.push(StageRow {
                        case: chain.case,
                        edge: chain.edge,
                        stage,
                        load_f: plan.runs[*run].load_f,
                        stage_wise: results[*run],
                        opensta_ps: times.map(|times| times[2 + 2 * stage] - times[1 + 2 * stage]),
                    });
                }
            }
        }
        Err(error) => outcome.faults.push(format!("{}: stage-wise: {error:#}", path.name)),
    }
    outcome
}

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

/// Every input and tool, read and checked before any run.
fn prepare(args: &Args, paths: &[TimedPath]) -> Result<Shared> {
    let library_path = args.library.as_ref().context("--library is needed")?;
    let library = states::load(library_path)?;
    let source = shown(library_path);
    let header = typed::header(&library).with_context(|| format!("header of {source}"))?;
    let (supply_v, temperature_c) = conditions(&library, &header).with_context(|| format!("operating conditions of {source}"))?;

    // Cells and pins of every path
    let mut capacitances = BTreeMap::new();
    let mut extracted = BTreeMap::new();
    let extracted_dir = &args.extracted_dir;
    for path in paths {
        for stage in &path.stages {
            let cell = stage.cell;
            if library.group("cell", cell.name).is_none() {
                bail!("{source} has no cell {}, which path {} needs", cell.name, path.name);
            }
            for pin in cell.inputs {
                let capacitance = input_capacitance(&library, header.capacitive_load_unit_f, cell.name, pin)
                    .with_context(|| format!("in {source}"))?;
                capacitances.insert((cell.name.to_string(), pin.to_string()), capacitance);
            }
            if !extracted.contains_key(cell.name) {
                extracted.insert(cell.name, spice::extracted_cell(extracted_dir, cell)?);
            }
        }
    }

    let setup = Setup {
        models: kit_file(&args.models, MODELS).context("model library")?,
        section: args.section.clone(),
        supply_v,
        temperature_c,
        extracted,
    };
    Ok(Shared {
        library: existing(library_path)?,
        script: existing(&args.script).context("OpenSTA script")?,
        setup,
        capacitances,
        program: std::env::current_exe().context("finding this program for the stage-wise processes")?,
    })
}

/// The command line that makes the report, as it names its files.
fn command_line(args: &Args) -> String {
    let mut words = vec!["alder-leak timed-paths".to_string()];
    if let Some(library) = &args.library {
        words.extend(["--library".to_string(), shown(library)]);
    }
    words.push("--path".to_string());
    words.extend(args.paths.iter().map(|path| shown(path)));
    words.extend(["--extracted-dir".to_string(), shown(&args.extracted_dir)]);
    words.extend(["--script".to_string(), shown(&args.script)]);
    words.extend(["--run-dir".to_string(), shown(&args.run_dir)]);
    words.extend(["--report".to_string(), shown(&args.report)]);
    words.extend(["--jobs".to_string(), args.jobs.to_string()]);
    if let Some(models) = &args.models {
        words.extend(["--models".to_string(), shown(models)]);
    }
    words.extend(["--section".to_string(), args.section.clone()]);
    words.join(" ")
}

pub fn run(args: Args) -> Result<()> {
    if let Some(folder) = &args.stage_part {
        return spice::stage_part(folder);
    }
    if args.jobs == 0 {
        bail!("--jobs must be at least 1");
    }

    // Paths first, so that a wrong netlist fails before any file or tool is opened
    let mut paths = Vec::new();
    for file in &args.paths {
        paths.push(path::read(file)?);
    }
    let mut names = BTreeSet::new();
    for path in &paths {
        if !names.insert(path.name.to_ascii_lowercase()) {
            bail!("two path netlists hold a module named {}", path.name);
        }
    }
    let context = prepare(&args, &paths)?;
    let sta_version = opensta::version()?;
    let ngspice_version = batch::version()?;
    println!(
        "timed-paths: {} paths, {} cases each, OpenSTA {sta_version}, {ngspice_version}, {} V, {} C",
        paths.len(),
        2 * cases().len(),
        context.setup.supply_v,
        context.setup.temperature_c
    );

    // Paths side by side
    let outcomes = batch::in_groups(paths.len(), args.jobs, |members| {
        members
            .iter()
            .map(|index| {
                let path = &paths[*index];
                let folder = args.run_dir.join(&path.name);
                let start = std::time::Instant::now();
                let outcome = time_path(&context, path, &folder);
                let stage_table = report::stage_table(path, &outcome);
                if let Err(error) = std::fs::write(folder.join("stages.md"), stage_table) {
                    eprintln!("timed-paths: writing {}: {error}", folder.join("stages.md").display());
                }
                println!(
                    "  {:<24} {} stages, {} faults, {:.0} s",
                    path.name,
                    path.stages.len(),
                    outcome.faults.len(),
                    start.elapsed().as_secs_f64()
                );
                outcome
            })
            .collect()
    });

    // Judgement and report
    let timed: Vec<Timed> = outcomes.iter().flat_map(|outcome| outcome.timed.clone()).collect();
    let mut faults: Vec<String> = outcomes.iter().flat_map(|outcome| outcome.faults.clone()).collect();
    faults.extend(compare::faults(&timed));
    let libngspice_versions: Vec<String> =
        outcomes.iter().filter_map(|outcome| outcome.ngspice.clone()).collect::<BTreeSet<_>>().into_iter().collect();
    let text = report::write(&report::Inputs {
        command: command_line(&args),
        sta_version: &sta_version,
        ngspice_version: &ngspice_version,
        libngspice_versions: &libngspice_versions,
        context: &context,
        extracted_dir: &args.extracted_dir,
        run_dir: &args.run_dir,
        paths: &paths,
        timed: &timed,
        faults: &faults,
    });
    if let Some(parent) = args.report.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent).with_context(|| format!("creating {}", parent.display()))?;
    }
    std::fs::write(&args.report, text).with_context(|| format!("writing {}", args.report.display()))?;

    match compare::worst(&timed, Timed::opensta_against_stage_wise) {
        Some((case, error)) => println!("  worst OpenSTA against stage-wise: {:+.2} % ({})", error * 100.0, case.name()),
        None => println!("  worst OpenSTA against stage-wise: none measured"),
    }
    match compare::worst(&timed, Timed::opensta_against_whole) {
        Some((case, error)) => println!("  worst OpenSTA against whole path: {:+.2} % ({})", error * 100.0, case.name()),
        None => println!("  worst OpenSTA against whole path: none measured"),
    }
    println!("timed-paths: {} cases, {} faults, report {}", timed.len(), faults.len(), shown(&args.report));
    if !faults.is_empty() {
        bail!("timed-paths fails:\n  {}", faults.join("\n  "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser::parse_str;

    const LIBRARY: &str = r#"library (made_up) {
    capacitive_load_unit (1, pf);
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") { capacitance : 0.0023; rise_capacitance : 0.0024; fall_capacitance : 0.0022; }
        pin ("B") { capacitance : 0.0023; rise_capacitance : 0.0025; }
        pin ("Y") { direction : output; }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") { rise_capacitance : 0.0021; fall_capacitance : "x"; }
    }
}
"#;

    #[test]
    fn input_capacitance_by_edge() {
        let library = parse_str(LIBRARY, "made_up.lib").unwrap();
        let read = input_capacitance(&library, 1e-12, "sky130_fd_sc_hd__nand2_1", "A").unwrap();
        assert_eq!(read.of(Edge::Rise), 0.0024 * 1e-12);
        assert_eq!(read.of(Edge::Fall), 0.0022 * 1e-12);
        let missing = input_capacitance(&library, 1e-12, "sky130_fd_sc_hd__nand2_1", "B").unwrap_err();
        assert_eq!(missing.to_string(), "pin B of sky130_fd_sc_hd__nand2_1 has no fall_capacitance");
        let garbled = input_capacitance(&library, 1e-12, "sky130_fd_sc_hd__inv_1", "A").unwrap_err();
        assert_eq!(garbled.to_string(), "pin A of sky130_fd_sc_hd__inv_1 has fall_capacitance \"x\"");
        assert!(input_capacitance(&library, 1e-12, "sky130_fd_sc_hd__nokit_1", "A").is_err());
        assert!(input_capacitance(&library, 1e-12, "sky130_fd_sc_hd__nand2_1", "C").is_err());
    }

    #[test]
    fn four_cases_in_order() {
        let listed: Vec<(f64, f64)> = cases().iter().map(|case| (case.ramp_ns, case.load_ff)).collect();
        assert_eq!(listed, [(0.1, 5.0), (0.1, 20.0), (0.65, 5.0), (0.65, 20.0)]);
    }

    #[test]
    fn stage_loads_follow_the_arriving_edge() {
        let text = "module two (a, y);\n input a;\n output y;\n wire n;\n\
                    sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n));\n sky130_fd_sc_hd__nand2_1 u2 (.B(n), .A(1'b1), .Y(y));\nendmodule\n";
        let path = path::trace(&path::read_module(text).unwrap(), Path::new("two.v")).unwrap();
        let mut capacitances = BTreeMap::new();
        capacitances.insert(("sky130_fd_sc_hd__nand2_1".to_string(), "B".to_string()), InputCapacitance { rise_f: 2.5e-15, fall_f: 2.2e-15 });
        let case = Case { ramp_ns: 0.1, load_ff: 20.0 };
        // the input rises, so u1's output and u2's B fall
        assert_eq!(stage_load(&path, &capacitances, &case, 0, Edge::Rise).unwrap(), 2.2e-15);
        assert_eq!(stage_load(&path, &capacitances, &case, 0, Edge::Fall).unwrap(), 2.5e-15);
        assert_eq!(stage_load(&path, &capacitances, &case, 1, Edge::Rise).unwrap(), 20.0 * 1e-15);
        assert!(stage_load(&path, &BTreeMap::new(), &case, 0, Edge::Rise).is_err());
    }
}
