// ----------------------------------------------------------------------
// spice.rs    Whole-path and stage-wise ngspice runs of a path
// ----------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::path::{Stage, SupportCell, TimedPath};
use super::waveform::{full_ramp, settled, transition, SLEW_HIGH_SHARE, SLEW_LOW_SHARE};
use super::Case;
use crate::characterise::capacitance::Edge;
use crate::report::batch;
use crate::spice::models::section_lines;
use crate::spice::netlist::read_subcircuit;
use crate::spice::session::Session;
use crate::spice::{template, SPICEINIT};

pub const WHOLE_TEMPLATE: &str = include_str!("../../../decks/timed_path.sp");
pub const STAGE_TEMPLATE: &str = include_str!("../../../decks/timed_stage.sp");

// Transients
pub const START_S: f64 = 0.2e-9;
pub const SPACING_S: f64 = 2.5e-9;
pub const STAGE_WINDOW_S: f64 = 2e-9;
pub const STEP_S: f64 = 2e-12;
pub const RAMP_GRID_S: f64 = 1e-14;

/// Largest difference of a source's measured 20 % to 80 % time from the ramp it was given.
pub const RAMP_SHARE: f64 = 1e-3;

/// Largest difference, as a share of the slew, between a stage's ramp in the last iteration and
/// the slew that the stage before it gave there. The stages share one transient, so a changed
/// ramp elsewhere moves the time points, and a settled stage's slew with them by up to 0.13 %
/// on the three fixed paths.
pub const FEED_SHARE: f64 = 5e-3;

pub const WHOLE_OUTPUT: &str = "whole.txt";
pub const PLAN: &str = "plan.json";
pub const OUTCOME: &str = "outcome.json";

// ----------------------------------------------------------------------
// Setup and netlists
// ----------------------------------------------------------------------

/// A cell's extracted netlist and its port order.
#[derive(Debug, Clone, PartialEq)]
pub struct ExtractedCell {
    pub file: PathBuf,
    pub ports: Vec<String>,
}

/// The extracted netlist of `cell` in `folder`, whose ports must be the cell's pins and the four
/// supply pins.
pub fn extracted_cell(folder: &Path, cell: &SupportCell) -> Result<ExtractedCell> {
    let file = folder.join(format!("{}.spice", cell.name));
    if !file.is_file() {
        bail!("extracted netlist {} is missing (make {})", file.display(), file.display());
    }
    let file = std::fs::canonicalize(&file).with_context(|| format!("resolving {}", file.display()))?;
    let subcircuit = read_subcircuit(&file, cell.name)?;
    let mut expected: Vec<&str> = cell.inputs.to_vec();
    expected.extend([cell.output, "VGND", "VNB", "VPB", "VPWR"]);
    expected.sort_unstable();
    let mut found: Vec<&str> = subcircuit.ports.iter().map(String::as_str).collect();
    found.sort_unstable();
    if found != expected {
        bail!("{} has ports {}, not {}", file.display(), subcircuit.ports.join(" "), expected.join(" "));
    }
    Ok(ExtractedCell { file, ports: subcircuit.ports })
}

/// Models, conditions and netlists shared by every run.
#[derive(Debug, Clone)]
pub struct Setup {
    pub models: PathBuf,
    pub section: String,
    pub supply_v: f64,
    pub temperature_c: f64,
    pub extracted: BTreeMap<&'static str, ExtractedCell>,
}

impl Setup {
    fn includes(&self, path: &TimedPath) -> Result<String> {
        let mut text = String::new();
        for cell in path.cells() {
            let extracted = self.extracted.get(cell).with_context(|| format!("no extracted netlist of {cell} was read"))?;
            writeln!(text, ".include {}", extracted.file.display())?;
        }
        Ok(text.trim_end().to_string())
    }

    fn supplies(&self) -> String {
        format!("vpwr vpwr 0 {}\nvtie_high tie_high 0 {}\nvtie_low tie_low 0 0", self.supply_v, self.supply_v)
    }

    /// An instance line of `stage` with its path pin on `input` and its output on `output`.
    fn instance(&self, name: &str, stage: &Stage, input: &str, output: &str) -> Result<String> {
        let cell = stage.cell;
        let extracted = self.extracted.get(cell.name).with_context(|| format!("no extracted netlist of {} was read", cell.name))?;
        let mut nodes = Vec::new();
        for port in &extracted.ports {
            let node = match port.as_str() {
                "VPWR" | "VPB" => "vpwr".to_string(),
                "VGND" | "VNB" => "0".to_string(),
                pin if pin == stage.input_pin => input.to_string(),
                pin if pin == cell.output => output.to_string(),
                pin => match stage.sides.iter().find(|(side, _)| side == pin) {
                    Some((_, true)) => "tie_high".to_string(),
                    Some((_, false)) => "tie_low".to_string(),
                    None => bail!("port {pin} of {} is not a pin of stage {}", cell.name, stage.instance),
                },
            };
            nodes.push(node);
        }
        Ok(format!("{name} {} {}", nodes.join(" "), cell.name))
    }

    fn values(&self, title: String, path: &TimedPath) -> Result<BTreeMap<&'static str, String>> {
        Ok([
            ("title", title),
            ("models", section_lines(&self.models, &self.section)?),
            ("includes", self.includes(path)?),
            ("temperature", format!("{}", self.temperature_c)),
            ("supplies", self.supplies()),
        ]
        .into_iter()
        .collect())
    }
}

/// A pulse source's parameters: `from` to `to` at `start` over `full` seconds, held past the run.
fn pulse(from: f64, to: f64, start: f64, full: f64, hold: f64) -> String {
    format!("pulse({from} {to} {start:e} {full:e} {full:e} {hold:e} {:e})", 2.0 * hold + 2.0 * full)
}

fn level(edge_starts_high: bool, supply: f64) -> (f64, f64) {
    if edge_starts_high {
        (supply, 0.0)
    } else {
        (0.0, supply)
    }
}

// ----------------------------------------------------------------------
// Whole path
// ----------------------------------------------------------------------

fn copy_node(case: usize, net: &str) -> String {
    format!("c{case}_{}", net.to_ascii_lowercase())
}

pub fn whole_stop() -> f64 {
    START_S + 2.0 * SPACING_S
}

/// Every case a copy of the path in one deck: its input rises at START_S and falls SPACING_S later.
pub fn whole_deck(setup: &Setup, path: &TimedPath, cases: &[Case]) -> Result<String> {
    let mut copies = String::new();
    let mut vectors = vec!["v(vpwr)".to_string()];
    for (index, case) in cases.iter().enumerate() {
        let input = copy_node(index, &path.input_port);
        let output = copy_node(index, &path.output_port);
        let full = rounded_full_ramp(case.ramp_ns * 1e-9);
        writeln!(copies, "* case {index}: ramp {} ns, load {} fF", case.ramp_ns, case.load_ff)?;
        writeln!(copies, "vin{index} {input} 0 {}", pulse(0.0, setup.supply_v, START_S, full, SPACING_S - full))?;
        for stage in &path.stages {
            let name = format!("x{index}_{}", stage.instance.to_ascii_lowercase());
            let line = setup.instance(&name, stage, &copy_node(index, &stage.input_net), &copy_node(index, &stage.output_net))?;
            writeln!(copies, "{line}")?;
        }
        writeln!(copies, "cload{index} {output} 0 {}f", case.load_ff)?;
        vectors.push(format!("v({input})"));
        vectors.push(format!("v({output})"));
    }
    let mut values = setup.values(format!("{} whole path", path.name), path)?;
    values.insert("copies", copies.trim_end().to_string());
    values.insert("step", format!("{STEP_S:e}"));
    values.insert("stop", format!("{:e}", whole_stop()));
    values.insert("output", WHOLE_OUTPUT.to_string());
    values.insert("vectors", vectors.join(" "));
    template::fill(WHOLE_TEMPLATE, &values)
}

/// Columns of a `wrdata` file written with wr_vecnames and wr_singlescale, by lower-case name.
pub fn read_columns(text: &str) -> Result<BTreeMap<String, Vec<f64>>> {
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let Some(header) = lines.next() else { bail!("empty table") };
    let names: Vec<String> = header.split_whitespace().map(str::to_ascii_lowercase).collect();
    let mut columns: Vec<Vec<f64>> = vec![Vec::new(); names.len()];
    for (index, line) in lines.enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != names.len() {
            bail!("row {} has {} values for {} names", index + 1, words.len(), names.len());
        }
        for (column, word) in columns.iter_mut().zip(words) {
            let value: f64 = word.parse().map_err(|_| anyhow::anyhow!("value '{word}' in row {} is not a number", index + 1))?;
            column.push(value);
        }
    }
    if columns.first().is_none_or(Vec::is_empty) {
        bail!("table has a header and no rows");
    }
    let mut named = BTreeMap::new();
    for (name, column) in names.into_iter().zip(columns) {
        if named.insert(name.clone(), column).is_some() {
            bail!("column {name} appears twice");
        }
    }
    Ok(named)
}

fn column<'a>(columns: &'a BTreeMap<String, Vec<f64>>, name: &str) -> Result<&'a [f64], String> {
    columns.get(name).map(Vec::as_slice).ok_or_else(|| format!("the whole-path output has no column {name}"))
}

/// Delay of one case and input edge from the whole-path columns, in s.
pub fn whole_delay(
    columns: &BTreeMap<String, Vec<f64>>,
    path: &TimedPath,
    index: usize,
    case: &Case,
    edge: Edge,
    supply: f64,
) -> Result<f64, String> {
    let times = column(columns, "time")?;
    let input = column(columns, &format!("v({})", copy_node(index, &path.input_port)))?;
    let output = column(columns, &format!("v({})", copy_node(index, &path.output_port)))?;
    let (from, until) = match edge {
        Edge::Rise => (START_S, START_S + SPACING_S),
        Edge::Fall => (START_S + SPACING_S, whole_stop()),
    };
    let named = |error: anyhow::Error| format!("whole path, case {index} {}: {error}", edge.name());

    let driven = transition(times, input, supply, edge, from).map_err(|error| named(error.context("input")))?;
    let ramp = applied_ramp(case.ramp_ns * 1e-9);
    if (driven.slew_s - ramp).abs() > RAMP_SHARE * ramp {
        return Err(named(anyhow::anyhow!("input ramp measures {:.3} ps, not {:.3} ps", driven.slew_s * 1e12, ramp * 1e12)));
    }
    let out_edge = path.path_output_edge(edge);
    settled(times, output, supply, out_edge.starts_high(), from).map_err(|error| named(error.context("output before the edge")))?;
    let switched = transition(times, output, supply, out_edge, from).map_err(|error| named(error.context("output")))?;
    settled(times, output, supply, !out_edge.starts_high(), until).map_err(|error| named(error.context("output at the end of its window")))?;
    Ok(switched.middle_s - driven.middle_s)
}

/// Runs the whole-path deck with `ngspice -b` in `folder` and gives its columns.
pub fn run_whole(folder: &Path, deck: &str) -> Result<BTreeMap<String, Vec<f64>>> {
    batch::run(folder, "whole", deck, &[WHOLE_OUTPUT.to_string()])?;
    let output = folder.join(WHOLE_OUTPUT);
    let text = std::fs::read_to_string(&output).with_context(|| format!("reading ngspice output {}", output.display()))?;
    read_columns(&text).with_context(|| format!("in ngspice output {}", output.display()))
}

// ----------------------------------------------------------------------
// Stage-wise
// ----------------------------------------------------------------------

/// One stage alone with its own ramp source and lumped load. Cases that share the input ramp
/// share every run but the last stage's, whose load is the case's own.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StageRun {
    pub name: String,
    pub stage: usize,
    pub source: String,
    pub input_node: String,
    pub output_node: String,
    pub input_edge: Edge,
    pub output_edge: Edge,
    /// Ramp of the first iteration, the case's input ramp.
    pub ramp_s: f64,
    pub load_f: f64,
    /// The run whose output slew becomes this run's ramp in the next iteration.
    pub feeder: Option<usize>,
}

/// The runs of one case and input edge, one a stage in path order.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Chain {
    pub case: usize,
    pub edge: Edge,
    pub runs: Vec<usize>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StagePlan {
    pub deck: String,
    pub supply_v: f64,
    pub start_s: f64,
    pub stop_s: f64,
    pub step_s: f64,
    pub iterations: usize,
    pub runs: Vec<StageRun>,
    pub chains: Vec<Chain>,
}

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct StageResult {
    pub ramp_s: f64,
    pub delay_s: f64,
    pub slew_s: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StageOutcome {
    pub ngspice: String,
    pub results: Vec<StageResult>,
}

/// Every stage of every case and input edge in one deck. Stage k's ramp is final from
/// iteration k on, so the iteration count is the stage count. `load` gives the lumped load of a
/// stage for a case and path input edge, in F.
pub fn stage_plan(
    setup: &Setup,
    path: &TimedPath,
    cases: &[Case],
    load: impl Fn(&Case, usize, Edge) -> Result<f64>,
) -> Result<StagePlan> {
    let mut runs: Vec<StageRun> = Vec::new();
    let mut chains = Vec::new();
    let mut known: BTreeMap<(u64, &'static str, usize, u64), usize> = BTreeMap::new();
    let mut stages = String::new();
    let last = path.stages.len() - 1;
    for (index, case) in cases.iter().enumerate() {
        for edge in Edge::BOTH {
            let mut chain = Chain { case: index, edge, runs: Vec::new() };
            for (number, stage) in path.stages.iter().enumerate() {
                let load_f = load(case, number, edge)?;
                if !(load_f.is_finite() && load_f > 0.0) {
                    bail!("stage {} of case {index} {} has a load of {load_f} F", stage.instance, edge.name());
                }
                let own_load = if number == last { load_f.to_bits() } else { 0 };
                let key = (case.ramp_ns.to_bits(), edge.name(), number, own_load);
                if let Some(id) = known.get(&key) {
                    chain.runs.push(*id);
                    continue;
                }
                let id = runs.len();
                let ending = if number == last { format!(", {} fF", case.load_ff) } else { String::new() };
                let run = StageRun {
                    name: format!("{} ns {}{ending}, stage {} ({})", case.ramp_ns, edge.name(), number + 1, stage.instance),
                    stage: number,
                    source: format!("vs{id}"),
                    input_node: format!("s{id}_in"),
                    output_node: format!("s{id}_out"),
                    input_edge: path.input_edge(number, edge),
                    output_edge: path.output_edge(number, edge),
                    ramp_s: case.ramp_ns * 1e-9,
                    load_f,
                    feeder: chain.runs.last().copied(),
                };
                writeln!(stages, "* {}: {} {}", run.name, stage.cell.name, stage.input_pin)?;
                writeln!(stages, "{} {} 0 {}", run.source, run.input_node, stage_pulse(&run, setup.supply_v, run.ramp_s))?;
                writeln!(stages, "{}", setup.instance(&format!("xs{id}"), stage, &run.input_node, &run.output_node)?)?;
                writeln!(stages, "cs{id} {} 0 {:.6e}", run.output_node, run.load_f)?;
                known.insert(key, id);
                chain.runs.push(id);
                runs.push(run);
            }
            chains.push(chain);
        }
    }
    let mut values = setup.values(format!("{} stage by stage", path.name), path)?;
    values.insert("stages", stages.trim_end().to_string());
    Ok(StagePlan {
        deck: template::fill(STAGE_TEMPLATE, &values)?,
        supply_v: setup.supply_v,
        start_s: START_S,
        stop_s: START_S + STAGE_WINDOW_S,
        step_s: STEP_S,
        iterations: path.stages.len(),
        runs,
        chains,
    })
}

/// A ramp's full swing time rounded to RAMP_GRID_S. Two pulse corners a few rounding errors
/// apart stop the transient with a time step too small, and stages that see the same input give
/// slews that differ by just that much.
pub fn rounded_full_ramp(ramp: f64) -> f64 {
    (full_ramp(ramp) / RAMP_GRID_S).round() * RAMP_GRID_S
}

/// The 20 % to 80 % time that a source with the rounded full swing gives.
pub fn applied_ramp(ramp: f64) -> f64 {
    rounded_full_ramp(ramp) * (SLEW_HIGH_SHARE - SLEW_LOW_SHARE)
}

fn stage_pulse(run: &StageRun, supply: f64, ramp: f64) -> String {
    let (from, to) = level(run.input_edge.starts_high(), supply);
    pulse(from, to, START_S, rounded_full_ramp(ramp), 2.0 * STAGE_WINDOW_S)
}

/// Delay and output slew of one run from its input and output samples.
pub fn measure_stage(run: &StageRun, plan: &StagePlan, ramp: f64, times: &[f64], input: &[f64], output: &[f64]) -> Result<StageResult> {
    let supply = plan.supply_v;
    let driven = transition(times, input, supply, run.input_edge, plan.start_s).context("input")?;
    if (driven.slew_s - ramp).abs() > RAMP_SHARE * ramp {
        bail!("input ramp measures {:.3} ps, not {:.3} ps", driven.slew_s * 1e12, ramp * 1e12);
    }
    settled(times, output, supply, run.output_edge.starts_high(), plan.start_s).context("output before the edge")?;
    let switched = transition(times, output, supply, run.output_edge, plan.start_s).context("output")?;
    settled(times, output, supply, !run.output_edge.starts_high(), plan.stop_s).context("output at the end of the run")?;
    Ok(StageResult { ramp_s: ramp, delay_s: switched.middle_s - driven.middle_s, slew_s: switched.slew_s })
}

/// Ramps of an iteration: the case's ramp in the first, the feeding stage's last slew after.
pub fn ramps(plan: &StagePlan, previous: Option<&[StageResult]>) -> Vec<f64> {
    plan.runs
        .iter()
        .map(|run| match (run.feeder, previous) {
            (Some(feeder), Some(previous)) => previous[feeder].slew_s,
            _ => run.ramp_s,
        })
        .collect()
}

/// The child process's part: loads the plan's deck into libngspice in `folder`, runs the fixed
/// count of iterations and writes the last iteration's results.
pub fn stage_part(folder: &Path) -> Result<()> {
    let plan_path = folder.join(PLAN);
    let text = std::fs::read_to_string(&plan_path).with_context(|| format!("reading {}", plan_path.display()))?;
    let plan: StagePlan = serde_json::from_str(&text).with_context(|| format!("parsing {}", plan_path.display()))?;

    let mut session = Session::start(folder, SPICEINIT)?;
    let ngspice = session.version()?;
    session.load(&plan.deck)?;

    let mut results: Vec<StageResult> = Vec::new();
    for iteration in 0..plan.iterations {
        let previous = (iteration > 0).then_some(results.as_slice());
        let ramps: Vec<f64> = ramps(&plan, previous).into_iter().map(applied_ramp).collect();
        if iteration > 0 {
            for (run, ramp) in plan.runs.iter().zip(&ramps) {
                if run.feeder.is_some() {
                    let parameters = stage_pulse(run, plan.supply_v, *ramp);
                    let inner = parameters.trim_start_matches("pulse(").trim_end_matches(')');
                    session.command(&format!("alter @{}[pulse] = [ {inner} ]", run.source))?;
                }
            }
        }
        session.command(&format!("tran {:e} {:e} 0 {:e}", plan.step_s, plan.stop_s, plan.step_s))?;
        let times = session.vector("time")?;
        let mut measured = Vec::new();
        for (run, ramp) in plan.runs.iter().zip(&ramps) {
            let input = session.vector(&run.input_node)?;
            let output = session.vector(&run.output_node)?;
            let result = measure_stage(run, &plan, *ramp, &times, &input, &output).with_context(|| {
                format!("iteration {}, {}", iteration + 1, run.name)
            })?;
            measured.push(result);
        }
        session.command("destroy all")?;
        results = measured;
    }

    let outcome = StageOutcome { ngspice, results };
    let output = folder.join(OUTCOME);
    let partial = output.with_extension("partial");
    std::fs::write(&partial, serde_json::to_string(&outcome)?)?;
    std::fs::rename(&partial, &output)?;
    Ok(())
}

/// Runs the plan in a child process of `program`, so that each path has a libngspice of its own.
pub fn run_stages(program: &Path, folder: &Path, plan: &StagePlan) -> Result<StageOutcome> {
    std::fs::create_dir_all(folder).with_context(|| format!("creating run folder {}", folder.display()))?;
    let folder = std::fs::canonicalize(folder)?;
    let output = folder.join(OUTCOME);
    let _ = std::fs::remove_file(&output);
    std::fs::write(folder.join(PLAN), serde_json::to_string_pretty(plan)?)?;
    std::fs::write(folder.join("stages.sp"), &plan.deck)?;

    let arguments = [Path::new("timed-paths"), Path::new("--stage-part"), folder.as_path()];
    let (status, text) = batch::run_logged(&program.display().to_string(), &arguments, &folder, &folder.join("stages.log"))?;
    if !status.success() {
        let tail: Vec<&str> = text.lines().rev().take(3).collect::<Vec<_>>().into_iter().rev().collect();
        bail!("the stage-wise process in {} failed ({status}): {}", folder.display(), tail.join(" | "));
    }
    let text = std::fs::read_to_string(&output).with_context(|| format!("reading {}", output.display()))?;
    let outcome: StageOutcome = serde_json::from_str(&text).with_context(|| format!("parsing {}", output.display()))?;
    if outcome.results.len() != plan.runs.len() {
        bail!("the stage-wise process measured {} runs, not {}", outcome.results.len(), plan.runs.len());
    }
    Ok(outcome)
}

/// Fails where a stage's last ramp is not the slew that its feeding stage gave in that iteration.
pub fn feed_faults(plan: &StagePlan, results: &[StageResult]) -> Vec<String> {
    let mut faults = Vec::new();
    for (run, result) in plan.runs.iter().zip(results) {
        let Some(feeder) = run.feeder else { continue };
        let slew = results[feeder].slew_s;
        let difference = (result.ramp_s - slew).abs();
        if difference.is_nan() || difference > FEED_SHARE * slew {
            faults.push(format!(
                "{} ran with a ramp of {:.3} ps, but the stage before it gave {:.3} ps",
                run.name,
                result.ramp_s * 1e12,
                slew * 1e12
            ));
        }
    }
    faults
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn columns_by_name() {
        let columns = read_columns(" time  v(c0_in) V(C0_OUT)\n 0 0 1.8\n 1e-12 0.1 1.79\n").unwrap();
        assert_eq!(columns["time"], [0.0, 1e-12]);
        assert_eq!(columns["v(c0_out)"], [1.8, 1.79]);
        assert!(read_columns("").is_err());
        assert!(read_columns("time v(a)\n").is_err());
        assert!(read_columns("time v(a)\n0 1\n1e-12\n").is_err());
        assert!(read_columns("time v(a)\n0 x\n").is_err());
        assert!(read_columns("time time\n0 0\n").is_err());
    }

    #[test]
    fn pulse_holds_past_the_run() {
        let period = 2.0 * 6e-9 + 2.0 * 1e-10;
        assert_eq!(pulse(0.0, 1.8, 2e-10, 1e-10, 6e-9), format!("pulse(0 1.8 2e-10 1e-10 1e-10 6e-9 {period:e})"));
    }

    fn run(feeder: Option<usize>) -> StageRun {
        let stage = feeder.map_or(0, |feeder| feeder + 1);
        StageRun {
            name: format!("0.1 ns rise, stage {}", stage + 1),
            stage,
            source: "vs0".into(),
            input_node: "s0_in".into(),
            output_node: "s0_out".into(),
            input_edge: Edge::Rise,
            output_edge: Edge::Fall,
            ramp_s: 100e-12,
            load_f: 2e-15,
            feeder,
        }
    }

    fn plan() -> StagePlan {
        StagePlan {
            deck: String::new(),
            supply_v: 1.8,
            start_s: START_S,
            stop_s: START_S + STAGE_WINDOW_S,
            step_s: STEP_S,
            iterations: 3,
            runs: vec![run(None), run(Some(0)), run(Some(1))],
            chains: vec![Chain { case: 0, edge: Edge::Rise, runs: vec![0, 1, 2] }],
        }
    }

    #[test]
    fn ramps_follow_the_feeding_stage() {
        let plan = plan();
        assert_eq!(ramps(&plan, None), [100e-12, 100e-12, 100e-12]);
        let previous = [
            StageResult { ramp_s: 100e-12, delay_s: 30e-12, slew_s: 40e-12 },
            StageResult { ramp_s: 100e-12, delay_s: 50e-12, slew_s: 70e-12 },
            StageResult { ramp_s: 100e-12, delay_s: 20e-12, slew_s: 25e-12 },
        ];
        assert_eq!(ramps(&plan, Some(&previous)), [100e-12, 40e-12, 70e-12]);
    }

    #[test]
    fn feed_just_inside_and_outside() {
        let plan = plan();
        let result = |ramp_s: f64, slew_s: f64| StageResult { ramp_s, delay_s: 1e-11, slew_s };
        let inside = [result(100e-12, 50e-12), result(50.24e-12, 60e-12), result(59.71e-12, 1e-11)];
        assert!(feed_faults(&plan, &inside).is_empty());
        let outside = [result(100e-12, 50e-12), result(50.26e-12, 60e-12), result(59.69e-12, 1e-11)];
        let faults = feed_faults(&plan, &outside);
        assert_eq!(faults.len(), 2, "{faults:?}");
        assert!(faults[0].starts_with("0.1 ns rise, stage 2 ran with a ramp of 50.260 ps"), "{faults:?}");
        let broken = [result(100e-12, f64::NAN), result(50e-12, 60e-12), result(60e-12, 1e-11)];
        assert_eq!(feed_faults(&plan, &broken).len(), 1);
    }

    #[test]
    fn ramps_on_the_grid() {
        // 40 ps swings over 66.666.. ps, which rounds to 66.67 ps
        assert_eq!(rounded_full_ramp(40e-12), 6667.0 * RAMP_GRID_S);
        assert!((applied_ramp(40e-12) - 40.002e-12).abs() < 1e-20);
        // slews a few rounding errors apart give one corner
        assert_eq!(rounded_full_ramp(6.988031973761695e-11 * 0.6), rounded_full_ramp(6.988031973761653e-11 * 0.6));
    }

    fn setup() -> Setup {
        let mut extracted = BTreeMap::new();
        for (cell, ports) in [
            ("sky130_fd_sc_hd__inv_1", "A VGND VNB VPB VPWR Y"),
            ("sky130_fd_sc_hd__nand2_1", "A B VGND VNB VPB VPWR Y"),
        ] {
            let ports = ports.split_whitespace().map(str::to_string).collect();
            extracted.insert(cell, ExtractedCell { file: PathBuf::from(format!("/x/{cell}.spice")), ports });
        }
        Setup { models: PathBuf::from(MODELS), section: "tt".into(), supply_v: 1.8, temperature_c: 25.0, extracted }
    }

    const MODELS: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/timed_paths_rc/models.spice");

    const THREE: &str = "module three (a, y);\n input a;\n output y;\n wire n1, n2;\n\
                         sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));\n sky130_fd_sc_hd__nand2_1 u2 (.B(n1), .A(1'b1), .Y(n2));\n\
                         sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(y));\nendmodule\n";

    #[test]
    fn cases_share_every_stage_but_the_last() {
        use super::super::path::{read_module, trace};
        let path = trace(&read_module(THREE).unwrap(), Path::new("three.v")).unwrap();
        let cases = super::super::cases();
        let plan = stage_plan(&setup(), &path, &cases, |case, stage, _| Ok(if stage == 2 { case.load_ff * 1e-15 } else { 2e-15 })).unwrap();

        // two ramps and two edges, two shared stages and a last stage a load
        assert_eq!(plan.runs.len(), 2 * 2 * (2 + 2));
        assert_eq!(plan.chains.len(), 8);
        assert_eq!(plan.iterations, 3);
        let five = &plan.chains[0];
        let twenty = &plan.chains[2];
        assert_eq!((five.case, five.edge, twenty.case, twenty.edge), (0, Edge::Rise, 1, Edge::Rise));
        assert_eq!(five.runs[..2], twenty.runs[..2]);
        assert_ne!(five.runs[2], twenty.runs[2]);
        assert_eq!(plan.runs[twenty.runs[2]].feeder, Some(twenty.runs[1]));
        assert_eq!(plan.runs[twenty.runs[2]].load_f, 20.0 * 1e-15);
        assert_eq!(plan.runs[five.runs[0]].feeder, None);

        // a falling input arrives at u2's B rising and leaves u3 falling
        let fall = &plan.chains[1];
        assert_eq!(plan.runs[fall.runs[1]].input_edge, Edge::Rise);
        assert_eq!(plan.runs[fall.runs[2]].output_edge, Edge::Rise);

        let deck = &plan.deck;
        assert!(deck.starts_with("* alder-leak timed stages: three stage by stage\n"), "{deck}");
        assert!(deck.contains("\nxs1 tie_high s1_in 0 0 vpwr vpwr s1_out sky130_fd_sc_hd__nand2_1\n"), "{deck}");
        assert!(deck.contains("\ncs2 s2_out 0 5.000000e-15\n"), "{deck}");
        assert!(deck.contains("\ncs6 s6_out 0 2.000000e-14\n"), "{deck}");
        assert!(deck.contains("\n.options gmin=1e-15\n") && deck.ends_with(".end\n"), "{deck}");
    }

    #[test]
    fn whole_deck_holds_every_case() {
        use super::super::path::{read_module, trace};
        let path = trace(&read_module(THREE).unwrap(), Path::new("three.v")).unwrap();
        let deck = whole_deck(&setup(), &path, &super::super::cases()).unwrap();
        assert!(deck.contains("\nx3_u2 tie_high c3_n1 0 0 vpwr vpwr c3_n2 sky130_fd_sc_hd__nand2_1\n"), "{deck}");
        assert!(deck.contains("\ncload1 c1_y 0 20f\n"), "{deck}");
        assert!(deck.contains("\nwrdata whole.txt v(vpwr) v(c0_a) v(c0_y) v(c1_a) v(c1_y)"), "{deck}");
        assert!(deck.contains(".include /x/sky130_fd_sc_hd__inv_1.spice\n.include /x/sky130_fd_sc_hd__nand2_1.spice\n"), "{deck}");
        assert!(deck.contains(&format!("\n* section tt of {MODELS}\n")), "{deck}");
    }

    #[test]
    fn stage_measured_off_the_samples() {
        let plan = plan();
        let run = run(None);
        // input ramp of 100 ps (full 166.7 ps) from START_S; output falls linearly over 80 ps
        let full = full_ramp(100e-12);
        let times = [0.0, START_S, START_S + full, START_S + 30e-12, START_S + 110e-12, START_S + STAGE_WINDOW_S];
        let mut order: Vec<usize> = (0..times.len()).collect();
        order.sort_by(|a, b| times[*a].total_cmp(&times[*b]));
        let times: Vec<f64> = order.iter().map(|index| times[*index]).collect();
        let ramp = |time: f64| (1.8 * (time - START_S) / full).clamp(0.0, 1.8);
        let fall = |time: f64| 1.8 - (1.8 * (time - START_S - 30e-12) / 80e-12).clamp(0.0, 1.8);
        let input: Vec<f64> = times.iter().map(|time| ramp(*time)).collect();
        let output: Vec<f64> = times.iter().map(|time| fall(*time)).collect();
        let result = measure_stage(&run, &plan, 100e-12, &times, &input, &output).unwrap();
        assert!((result.delay_s - (70e-12 - full / 2.0)).abs() < 1e-18, "{result:?}");
        assert!((result.slew_s - 48e-12).abs() < 1e-18, "{result:?}");

        // the wrong ramp, and an output that never returns to its rail
        assert!(measure_stage(&run, &plan, 101e-12, &times, &input, &output).unwrap_err().to_string().contains("not 101.000 ps"));
        let stuck: Vec<f64> = output.iter().map(|value| value.max(0.5)).collect();
        assert!(measure_stage(&run, &plan, 100e-12, &times, &input, &stuck).is_err());
    }
}
