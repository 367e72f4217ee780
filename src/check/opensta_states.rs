// ----------------------------------------------------------------------
// opensta_states.rs  Leakage of every cell state as OpenSTA reads it
// ----------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::opensta::{self, Log, PowerRow};
use crate::characterise::cell::{Cell, Direction};
use crate::characterise::states::{self as model_states, Model};
use crate::liberty::{typed, Group};
use crate::report::states::{self, State};
use crate::report::text::shown;

/// Largest difference from the Liberty value, relative to it.
pub const LIMIT: f64 = 1e-3;

pub const NETLIST: &str = "leakage_states.v";
pub const SETTINGS: &str = "settings.tcl";
pub const TOP: &str = "leakage_states";

#[derive(clap::Args, Debug, Clone)]
pub struct Args {
    /// Liberty files, each read by OpenSTA in its own run
    #[arg(required = true)]
    pub libraries: Vec<PathBuf>,
    /// Folder of the cell descriptions, CELL.toml for each checked cell
    #[arg(long, default_value = "cells")]
    pub cells_dir: PathBuf,
    /// Parent of the run folders, one a library
    #[arg(long, default_value = "build/opensta")]
    pub run_dir: PathBuf,
    /// Cells to check, comma separated [default: every cell of each library]
    #[arg(long, value_delimiter = ',')]
    pub cells: Vec<String>,
    /// OpenSTA script
    #[arg(long, default_value = "sta/leakage_states.tcl")]
    pub script: PathBuf,
    /// Library whose values each state must read, in its own unit [default: the library read]
    #[arg(long)]
    pub expected: Option<PathBuf>,
}

// ----------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------

/// One state of one cell: its instance and both values.
#[derive(Debug, Clone, PartialEq)]
pub struct StateCheck {
    pub when: String,
    pub instance: String,
    pub liberty_w: f64,
    pub opensta: Option<PowerRow>,
}

/// OpenSTA's leakage against the Liberty value, relative to the Liberty value.
pub fn relative_error(opensta_w: f64, liberty_w: f64) -> f64 {
    if opensta_w == liberty_w {
        return 0.0;
    }
    (opensta_w - liberty_w) / liberty_w.abs()
}

impl StateCheck {
    pub fn error(&self) -> Option<f64> {
        self.opensta.map(|row| relative_error(row.leakage_w, self.liberty_w))
    }

    pub fn faults(&self) -> Vec<String> {
        let Some(row) = self.opensta else {
            return vec![format!("state {} has no row for instance {} in the power report", self.when, self.instance)];
        };
        let mut faults = Vec::new();
        let error = relative_error(row.leakage_w, self.liberty_w);
        if error.is_nan() || error.abs() > LIMIT {
            faults.push(format!(
                "state {} reads {:.6e} W in OpenSTA against {:.6e} W in Liberty ({} %)",
                self.when,
                row.leakage_w,
                self.liberty_w,
                percent(error)
            ));
        }
        if row.internal_w != 0.0 || row.switching_w != 0.0 {
            faults.push(format!(
                "state {} has internal power {:e} W and switching power {:e} W with every activity 0",
                self.when, row.internal_w, row.switching_w
            ));
        }
        faults
    }

    pub fn passes(&self) -> bool {
        self.faults().is_empty()
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellCheck {
    pub cell: String,
    pub states: Vec<StateCheck>,
    pub faults: Vec<String>,
}

/// The state with the largest error; a tie keeps the first.
pub fn worst_state(states: &[StateCheck]) -> Option<&StateCheck> {
    states.iter().filter(|state| state.error().is_some()).fold(None, |worst: Option<&StateCheck>, state| {
        match worst {
            Some(known) if known.error().unwrap().abs() >= state.error().unwrap().abs() => Some(known),
            _ => Some(state),
        }
    })
}

impl CellCheck {
    pub fn all_faults(&self) -> Vec<String> {
        let mut faults = self.faults.clone();
        faults.extend(self.states.iter().flat_map(StateCheck::faults));
        faults
    }

    pub fn passes(&self) -> bool {
        !self.states.is_empty() && self.all_faults().is_empty()
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct LibraryCheck {
    pub library: PathBuf,
    pub run_folder: PathBuf,
    pub cells: Vec<CellCheck>,
    /// Faults of the library as a whole, among them every warning OpenSTA printed.
    pub faults: Vec<String>,
}

impl LibraryCheck {
    pub fn passes(&self) -> bool {
        self.faults.is_empty() && !self.cells.is_empty() && self.cells.iter().all(CellCheck::passes)
    }

    pub fn cell(&self, name: &str) -> Option<&CellCheck> {
        self.cells.iter().find(|cell| cell.cell == name)
    }
}

pub fn percent(fraction: f64) -> String {
    format!("{:+.4}", fraction * 100.0)
}

// ----------------------------------------------------------------------
// Cells and states
// ----------------------------------------------------------------------

/// A name that Verilog and the Tcl lists take without escapes.
fn plain(name: &str) -> bool {
    let mut chars = name.chars();
    chars.next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// A checked cell before the run: its description, model and states with Liberty values.
struct Planned {
    cell: Cell,
    model: Model,
    states: Vec<(model_states::State, StateCheck)>,
}

/// The library whose values the states must read, and its name in messages.
pub struct Expected<'a> {
    pub library: &'a Group,
    pub source: &'a str,
}

fn plan(
    library: &Group,
    source: &str,
    name: &str,
    cells_dir: &Path,
    index: usize,
    expected: Option<&Expected>,
) -> Result<Planned> {
    if library.group("cell", name).is_none() {
        bail!("{source} has no cell {name}");
    }
    let description = cells_dir.join(format!("{name}.toml"));
    if !description.is_file() {
        bail!("cell {name} has no description {}", description.display());
    }
    let cell = Cell::read(&description)?;
    if cell.name != name {
        bail!("description {} is of cell {}", description.display(), cell.name);
    }
    for pin in std::iter::once(name).chain(cell.pins.iter().map(|pin| pin.name.as_str())) {
        if !plain(pin) {
            bail!("cell {name}: {pin} is not a plain Verilog name");
        }
    }
    let model = Model::new(&cell)?;

    let modelled = model.states()?;
    let mut described = Vec::new();
    for state in &modelled {
        described.push(State::parse(&model.when(state)?)?);
    }
    let described_name = format!("description {}", description.display());
    let leakage = states::leakage(library, name, source)?;
    let mut pairs = states::pair(&described_name, &described, source, &leakage.states)?;
    let mut values_w = leakage.values_w;
    if let Some(expected) = expected {
        let reference = states::leakage(expected.library, name, expected.source)?;
        pairs = states::pair(&described_name, &described, expected.source, &reference.states)?;
        values_w = reference.values_w;
    }

    let states = modelled
        .into_iter()
        .zip(described)
        .zip(pairs)
        .enumerate()
        .map(|(number, ((state, described), pair))| {
            let check = StateCheck {
                when: described.when,
                instance: format!("u{index}_{number}"),
                liberty_w: values_w[pair],
                opensta: None,
            };
            (state, check)
        })
        .collect();
    Ok(Planned { cell, model, states })
}

// ----------------------------------------------------------------------
// Run files
// ----------------------------------------------------------------------

fn duty(value: bool) -> u8 {
    u8::from(value)
}

/// One instance a state, every instance pin on its own top-level port.
fn netlist(planned: &[Planned]) -> String {
    let mut ports = Vec::new();
    let mut declarations = String::new();
    let mut instances = String::new();
    for entry in planned {
        for (_, check) in &entry.states {
            let mut connections = Vec::new();
            for pin in &entry.cell.pins {
                if pin.direction == Direction::Internal {
                    continue;
                }
                let port = format!("{}_{}", check.instance, pin.name);
                let _ = writeln!(declarations, "    {} {port};", pin.direction.word());
                connections.push(format!(".{}({port})", pin.name));
                ports.push(port);
            }
            let _ = writeln!(instances, "    // {}", check.when);
            let _ = writeln!(instances, "    {} {} ({});", entry.cell.name, check.instance, connections.join(", "));
        }
    }
    format!(
        "// Generated by alder-leak opensta-states: one instance a cell state\nmodule {TOP} (\n    {}\n);\n{declarations}\n{instances}endmodule\n",
        ports.join(",\n    ")
    )
}

/// A Tcl word in braces; text with braces or backslashes is refused.
pub(crate) fn tcl_word(text: &str) -> Result<String> {
    if text.contains(['{', '}', '\\', '\n']) {
        bail!("\"{text}\" holds a brace, backslash or line break, which the Tcl settings cannot carry");
    }
    Ok(format!("{{{text}}}"))
}

fn settings(liberty: &Path, planned: &[Planned]) -> Result<String> {
    let mut inputs = String::new();
    let mut outputs = String::new();
    for entry in planned {
        for (state, check) in &entry.states {
            for (name, value) in entry.model.inputs.iter().zip(&state.vector) {
                let _ = writeln!(inputs, "    {}_{name} {}", check.instance, duty(*value));
            }
            let output_value = entry.model.output_value(state)?;
            let _ = writeln!(outputs, "    {}/{} {}", check.instance, entry.model.output, duty(output_value));
        }
    }
    Ok(format!(
        "# Generated by alder-leak opensta-states\nset liberty_file {}\nset netlist_file {NETLIST}\nset top_module {TOP}\n\
         set input_duties {{\n{inputs}}}\nset output_duties {{\n{outputs}}}\n",
        tcl_word(&liberty.display().to_string())?
    ))
}

// ----------------------------------------------------------------------
// One library
// ----------------------------------------------------------------------

/// Cells, states and OpenSTA's reading of one library. Faults are collected, never raised.
pub fn check_library(
    path: &Path,
    cells_dir: &Path,
    run_folder: &Path,
    chosen: &[String],
    script: &Path,
    expected: Option<&Path>,
) -> LibraryCheck {
    let mut check = LibraryCheck {
        library: path.to_path_buf(),
        run_folder: run_folder.to_path_buf(),
        cells: Vec::new(),
        faults: Vec::new(),
    };
    // A log left by an earlier run is removed, so that it is never taken for this run's
    let _ = std::fs::remove_file(run_folder.join(opensta::LOG));
    if let Err(error) = fill(&mut check, cells_dir, chosen, script, expected) {
        check.faults.push(format!("{error:#}"));
    }
    check
}

fn fill(
    check: &mut LibraryCheck,
    cells_dir: &Path,
    chosen: &[String],
    script: &Path,
    expected: Option<&Path>,
) -> Result<()> {
    let library = states::load(&check.library)?;
    let source = check.library.display().to_string();
    let reference = match expected {
        Some(path) => Some((states::load(path)?, path.display().to_string())),
        None => None,
    };
    let expected = reference.as_ref().map(|(library, source)| Expected { library, source });
    typed::header(&library).with_context(|| format!("header of {source}"))?;
    let names = if chosen.is_empty() { typed::cell_names(&library) } else { chosen.to_vec() };
    if names.is_empty() {
        bail!("{source} holds no cell");
    }

    // Descriptions and pairing
    let mut planned = Vec::new();
    for name in &names {
        match plan(&library, &source, name, cells_dir, planned.len(), expected.as_ref()) {
            Ok(entry) => planned.push(entry),
            Err(error) => check.cells.push(CellCheck {
                cell: name.clone(),
                states: Vec::new(),
                faults: vec![format!("{error:#}")],
            }),
        }
    }
    if planned.is_empty() {
        bail!("no cell of {source} could be paired with its description, so OpenSTA was not run");
    }

    // Run
    let script = std::fs::canonicalize(script).with_context(|| format!("OpenSTA script {}", script.display()))?;
    let liberty = std::fs::canonicalize(&check.library).with_context(|| format!("resolving {source}"))?;
    let folder = &check.run_folder;
    std::fs::create_dir_all(folder).with_context(|| format!("creating run folder {}", folder.display()))?;
    let files = [(NETLIST, netlist(&planned)), (SETTINGS, settings(&liberty, &planned)?)];
    for (name, text) in files {
        std::fs::write(folder.join(name), text).with_context(|| format!("writing {}", folder.join(name).display()))?;
    }
    let Log { mut rows, faults } = opensta::run(folder, &script)?;
    check.faults.extend(faults);

    // Values
    for entry in planned {
        let states: Vec<StateCheck> = entry
            .states
            .into_iter()
            .map(|(_, mut state)| {
                state.opensta = rows.remove(&state.instance);
                state
            })
            .collect();
        check.cells.push(CellCheck { cell: entry.cell.name, states, faults: Vec::new() });
    }
    for instance in rows.keys() {
        check.faults.push(format!("the power report lists instance {instance}, which the netlist lacks"));
    }
    check.cells.sort_by_key(|cell| names.iter().position(|name| *name == cell.cell));
    Ok(())
}

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

/// Run folders named by the library's file stem, numbered where two stems are the same.
pub fn run_folders(run_dir: &Path, libraries: &[PathBuf]) -> Vec<PathBuf> {
    let mut taken = BTreeSet::new();
    libraries
        .iter()
        .map(|library| {
            let stem = library.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
            let mut name = stem.clone();
            let mut count = 1;
            while !taken.insert(name.clone()) {
                count += 1;
                name = format!("{stem}_{count}");
            }
            run_dir.join(name)
        })
        .collect()
}

/// One line a cell: states checked, worst error and result.
pub fn cell_line(cell: &CellCheck) -> String {
    let worst = match worst_state(&cell.states) {
        Some(state) => format!("worst {} % ({})", percent(state.error().unwrap()), state.when),
        None => "no value read".to_string(),
    };
    let result = if cell.passes() { "pass" } else { "fail" };
    format!("  {:<28} {:>3} states  {worst}  {result}", cell.cell, cell.states.len())
}

fn count(number: usize, one: &str, many: &str) -> String {
    format!("{number} {}", if number == 1 { one } else { many })
}

pub fn run(args: Args) -> Result<()> {
    let version = opensta::version()?;
    println!("OpenSTA {version}, limit {} % of each Liberty value", LIMIT * 100.0);
    if let Some(expected) = &args.expected {
        println!("values expected from {}", shown(expected));
    }

    let mut faults = Vec::new();
    let mut worst: Option<(String, StateCheck)> = None;
    let (mut cells, mut checked) = (0, 0);
    for (library, folder) in args.libraries.iter().zip(run_folders(&args.run_dir, &args.libraries)) {
        let check = check_library(
            library,
            &args.cells_dir,
            &folder,
            &args.cells,
            &args.script,
            args.expected.as_deref(),
        );
        let result = if check.passes() { "pass" } else { "fail" };
        println!("{} (log {})  {result}", shown(library), shown(&folder.join(opensta::LOG)));
        for cell in &check.cells {
            println!("{}", cell_line(cell));
            cells += 1;
            checked += cell.states.len();
            if let Some(state) = worst_state(&cell.states) {
                let known = worst.as_ref().map_or(-1.0, |(_, known)| known.error().unwrap().abs());
                if state.error().unwrap().abs() > known {
                    worst = Some((cell.cell.clone(), state.clone()));
                }
            }
            faults.extend(cell.all_faults().into_iter().map(|fault| format!("{}: {}: {fault}", shown(library), cell.cell)));
        }
        faults.extend(check.faults.iter().map(|fault| format!("{}: {fault}", shown(library))));
    }

    let worst = match &worst {
        Some((cell, state)) => format!("worst {} % ({} {})", percent(state.error().unwrap()), cell, state.when),
        None => "no value read".to_string(),
    };
    println!(
        "opensta-states: {}, {}, {}, {worst}, {}",
        count(args.libraries.len(), "library", "libraries"),
        count(cells, "cell", "cells"),
        count(checked, "state", "states"),
        count(faults.len(), "fault", "faults")
    );
    if !faults.is_empty() {
        bail!("opensta-states fails:\n  {}", faults.join("\n  "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn state(when: &str, opensta_w: f64, liberty_w: f64) -> StateCheck {
        StateCheck {
            when: when.to_string(),
            instance: format!("u0_{when}"),
            liberty_w,
            opensta: Some(PowerRow { internal_w: 0.0, switching_w: 0.0, leakage_w: opensta_w, total_w: opensta_w }),
        }
    }

    #[test]
    fn limit_on_both_sides() {
        assert!(state("A", 1.0009e-11, 1e-11).passes());
        assert!(!state("A", 1.0011e-11, 1e-11).passes());
        assert!(state("A", 0.9991e-11, 1e-11).passes());
        assert!(!state("A", 0.9989e-11, 1e-11).passes());
        assert!(state("A", 1e-11, 1e-11).passes());
        let fault = state("A", 1.0011e-11, 1e-11).faults().join("");
        assert!(fault.contains("state A reads 1.001100e-11 W in OpenSTA against 1.000000e-11 W") && fault.contains("+0.1100 %"), "{fault}");
    }

    #[test]
    fn zero_and_unusual_values() {
        assert!(state("A", 0.0, 0.0).passes());
        assert!(!state("A", 1e-15, 0.0).passes());
        assert!(!state("A", 0.0, 1e-11).passes());
        assert!(!state("A", f64::NAN, 1e-11).passes());
        assert!(state("A", -1.0005e-11, -1e-11).passes());
        assert!(!state("A", -1.0015e-11, -1e-11).passes());
    }

    #[test]
    fn missing_row_and_activity_power_fail() {
        let mut missing = state("RESET_B&CLK&D&Q", 1e-11, 1e-11);
        missing.opensta = None;
        assert_eq!(missing.faults(), ["state RESET_B&CLK&D&Q has no row for instance u0_RESET_B&CLK&D&Q in the power report"]);
        assert_eq!(missing.error(), None);

        let mut internal = state("A", 1e-11, 1e-11);
        internal.opensta.as_mut().unwrap().internal_w = 1e-12;
        assert!(!internal.passes());
        let mut switching = state("A", 1e-11, 1e-11);
        switching.opensta.as_mut().unwrap().switching_w = 1e-12;
        assert!(!switching.passes());
    }

    #[test]
    fn worst_state_in_either_order() {
        let low = state("low", 0.9995e-11, 1e-11);
        let high = state("high", 1.0002e-11, 1e-11);
        let exact = state("exact", 1e-11, 1e-11);
        assert_eq!(worst_state(&[low.clone(), high.clone(), exact.clone()]).unwrap().when, "low");
        assert_eq!(worst_state(&[exact.clone(), high.clone(), low.clone()]).unwrap().when, "low");

        let above = state("above", 1.0008e-11, 1e-11);
        assert_eq!(worst_state(&[low.clone(), above.clone()]).unwrap().when, "above");
        assert_eq!(worst_state(&[above, low]).unwrap().when, "above");

        let mut unread = state("unread", 1e-11, 1e-11);
        unread.opensta = None;
        assert_eq!(worst_state(&[unread.clone(), high.clone()]).unwrap().when, "high");
        assert_eq!(worst_state(&[high, unread.clone()]).unwrap().when, "high");
        assert_eq!(worst_state(&[unread]), None);
        assert_eq!(worst_state(&[]), None);
    }

    #[test]
    fn cell_without_states_fails() {
        let cell = CellCheck { cell: "nokit_cell".into(), states: Vec::new(), faults: Vec::new() };
        assert!(!cell.passes());
        assert!(cell_line(&cell).contains("no value read"));
    }

    #[test]
    fn plain_names() {
        for name in ["Q", "RESET_B", "sky130_fd_sc_hd__dfrtp_1", "_x1"] {
            assert!(plain(name), "{name}");
        }
        for name in ["", "D[0]", "1A", "A B", "A$", "A{"] {
            assert!(!plain(name), "{name}");
        }
    }

    #[test]
    fn tcl_words() {
        assert_eq!(tcl_word("/a b/x.lib").unwrap(), "{/a b/x.lib}");
        assert!(tcl_word("/a{b/x.lib").is_err());
        assert!(tcl_word("/a\\b/x.lib").is_err());
    }

    #[test]
    fn run_folders_stay_apart() {
        let libraries = [PathBuf::from("a/x.lib"), PathBuf::from("b/x.lib"), PathBuf::from("y.lib"), PathBuf::from("c/x.lib")];
        let folders = run_folders(Path::new("run"), &libraries);
        let names: Vec<String> = folders.iter().map(|folder| folder.display().to_string()).collect();
        assert_eq!(names, ["run/x", "run/x_2", "run/y", "run/x_3"]);
    }
}
