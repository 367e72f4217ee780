// ----------------------------------------------------------------------
// mod.rs      Cell characterisation in one libngspice process
// ----------------------------------------------------------------------

pub mod capacitance;
pub mod cell;
pub mod leakage;
pub mod lef;
pub mod library;
pub mod record;
pub mod states;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::liberty::{parser, typed, writer, Value};
use crate::spice::cache::{self, Cache, KeyParts, Lookup};
use crate::spice::models::section_lines;
use crate::spice::{device_map, netlist, session::Session, template};

use crate::wpe::scenario::Scenario;
use crate::wpe::shift::{self, Shift};

use capacitance::{Choice, Edge};
use cell::Cell;
use leakage::{Stepping, StateRun};
use record::{Capacitance, CellRecord, Corner, EdgeCapacitance, ExtractedState, PinCapacitance, StateRecord};
use states::Model;

/// Sequence timing: one input change every 20 ns, 100 ps edges.
pub const STEPPING: Stepping = Stepping { step_s: 20e-9, edge_s: 0.1e-9 };

/// Name of the cell instance in the leakage deck.
pub const INSTANCE: &str = "x1";

/// Every run folder's .spiceinit.
pub use crate::spice::SPICEINIT;

#[derive(clap::Args)]
pub struct Args {
    /// Cell description (cells/CELL.toml)
    #[arg(long)]
    pub cell: PathBuf,
    /// Library header (headers/CORNER.lib)
    #[arg(long)]
    pub header: PathBuf,
    /// Name of the written libraries, {scenario} standing for nominal or the scenario's name
    #[arg(long)]
    pub library_name: String,
    /// WPE scenario file, run after nominal on the same loaded circuit; may be repeated
    #[arg(long = "scenario")]
    pub scenarios: Vec<PathBuf>,
    /// Model section of the combined model library
    #[arg(long, default_value = "tt")]
    pub section: String,
    /// Leakage deck template
    #[arg(long, default_value = "decks/leakage_state.sp")]
    pub deck: PathBuf,
    /// The cell's layout extracted with capacitance (build/extracted/CELL.spice), on which pin
    /// capacitance is measured
    #[arg(long)]
    pub extracted: PathBuf,
    /// Measure the extracted netlist alone and write what was measured to this file; set by
    /// characterise for its own second process
    #[arg(long, hide = true)]
    pub extracted_part: Option<PathBuf>,
    /// Parent of the timing records of a cell without storage, SCENARIO/CELL.json, written by
    /// alder-leak timing; every case's record must be there
    #[arg(long)]
    pub timing_records: Option<PathBuf>,
    /// Parent of the written single-cell libraries, SCENARIO/CELL.lib
    #[arg(long)]
    pub cells_dir: PathBuf,
    /// Parent of the written records of every measured figure, SCENARIO/CELL.json
    #[arg(long)]
    pub records_dir: PathBuf,
    /// This process's run folder
    #[arg(long)]
    pub run_dir: PathBuf,
    /// Folder of cached state results; without it every state is simulated
    #[arg(long)]
    pub cache: Option<PathBuf>,
    /// Model library [default: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice]
    #[arg(long)]
    pub models: Option<PathBuf>,
    /// Cell netlist, read in place [default: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
    #[arg(long)]
    pub netlist: Option<PathBuf>,
    /// LEF that gives the cell's area [default: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef]
    #[arg(long)]
    pub lef: Option<PathBuf>,
}

/// The model library, cell netlist and LEF, either the kit's read in place under $PDK_ROOT or files
/// given in their place.
pub struct KitFiles {
    pub models: PathBuf,
    pub netlist: PathBuf,
    pub lef: PathBuf,
}

impl KitFiles {
    pub fn from_environment() -> Result<KitFiles> {
        KitFiles::chosen(None, None, None)
    }

    /// The kit's files, each one in place of a path not given. A given path is made absolute,
    /// because ngspice opens the model library from the run folder.
    pub fn chosen(models: Option<&Path>, netlist: Option<&Path>, lef: Option<&Path>) -> Result<KitFiles> {
        let kit = || -> Result<PathBuf> {
            let root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
            Ok(Path::new(&root).join("sky130A"))
        };
        let pick = |given: Option<&Path>, default: &str| -> Result<PathBuf> {
            match given {
                Some(path) => absolute(path),
                None => Ok(kit()?.join(default)),
            }
        };
        let files = KitFiles {
            models: pick(models, "libs.tech/combined/sky130.lib.spice")?,
            netlist: pick(netlist, "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")?,
            lef: pick(lef, "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")?,
        };
        for (path, given, what) in
            [(&files.models, models, "model library"), (&files.netlist, netlist, "cell netlist"), (&files.lef, lef, "LEF")]
        {
            if !path.is_file() {
                match given {
                    Some(_) => bail!("{what} {} is missing", path.display()),
                    None => bail!("kit file {} is missing", path.display()),
                }
            }
        }
        Ok(files)
    }
}

pub(crate) fn absolute(path: &Path) -> Result<PathBuf> {
    Ok(if path.is_absolute() { path.to_path_buf() } else { std::env::current_dir()?.join(path) })
}

/// Text of the subcircuit as loaded into ngspice.
pub fn prepare_netlist(subcircuit: &netlist::Subcircuit) -> String {
    subcircuit.text.clone()
}

/// Fills the leakage deck for one cell: models, subcircuit, supplies and input sources.
pub fn leakage_deck(
    template_text: &str,
    kit: &KitFiles,
    section: &str,
    conditions: &typed::OperatingConditions,
    vdd: f64,
    subcircuit: &netlist::Subcircuit,
    inputs: &[String],
) -> Result<String> {
    let sources: Vec<String> = inputs
        .iter()
        .map(|pin| format!("{} {} 0 pwl(0 0 1 0)", leakage::source(pin), leakage::node(pin)))
        .collect();
    let instance_nodes: Vec<String> = subcircuit.ports.iter().map(|port| leakage::node(port)).collect();
    let values: BTreeMap<&str, String> = [
        ("cell", subcircuit.name.clone()),
        ("corner", conditions.name.clone()),
        ("models", section_lines(&kit.models, section)?),
        ("subcircuit", prepare_netlist(subcircuit)),
        ("temperature", format!("{}", conditions.temperature)),
        ("vdd", format!("{vdd}")),
        ("input_sources", sources.join("\n")),
        ("instance_nodes", instance_nodes.join(" ")),
    ]
    .into_iter()
    .collect();
    template::fill(template_text, &values)
}

/// Comment that opens every written library.
pub const GENERATED: &str =
    " Generated by alder-leak characterise and merge from the cell descriptions in cells and the header in headers; do not edit ";

/// Reads a header file without the banner above its library group, which names the header
/// file and not the written library. Blanking keeps line and column numbers of errors.
pub fn read_header(path: &Path) -> Result<crate::liberty::Group> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading header {}", path.display()))?;
    let start = text.find("library").with_context(|| format!("header {} has no library group", path.display()))?;
    let blanked: String = text[..start].chars().map(|c| if c == '\n' { c } else { ' ' }).collect();
    let mut header = parser::parse_str(&(blanked + &text[start..]), &path.display().to_string())
        .map_err(|error| anyhow::anyhow!("{error}"))?;
    header.items.insert(0, crate::liberty::Item::Comment(GENERATED.to_string()));
    if header.groups("lu_table_template").next().is_some() || header.groups("power_lut_template").next().is_some() {
        bail!("header {} holds table templates; alder-leak writes them by the size of each library's tables", path.display());
    }
    Ok(header)
}

/// One state's result as the cache keeps it. The scenario name and hash are stored as evidence
/// only; a library takes them from the scenario file.
#[derive(Debug, Clone, serde::Serialize, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CachedState {
    pub scenario: String,
    pub scenario_sha256: Option<String>,
    pub measured: leakage::Measured,
}

/// One pin edge's result as the cache keeps it, with the same evidence as a state.
#[derive(Debug, Clone, serde::Serialize, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CachedCapacitance {
    pub scenario: String,
    pub scenario_sha256: Option<String>,
    pub measured: capacitance::Measured,
}

/// The cached entry under `key`, none without a cache or an entry. A rejected entry is reported
/// under `label` and run again.
pub(crate) fn cached<T: serde::de::DeserializeOwned>(cache: Option<&Cache>, key: Option<&String>, label: &str) -> Result<Option<T>> {
    let (Some(cache), Some(key)) = (cache, key) else {
        return Ok(None);
    };
    Ok(match cache.get::<T>(key)? {
        Lookup::Hit(entry) => Some(entry),
        Lookup::Absent => None,
        Lookup::Rejected(reason) => {
            eprintln!("{label}: cache entry rejected, run again: {reason}");
            None
        }
    })
}

/// The measuring rule, part of every cache key, so that a changed rule misses.
pub fn method_line() -> String {
    format!(
        "step {:e} s, edge {:e} s, windows {:?} s, average over {}, at least {} points, agree {} or {:e} W",
        STEPPING.step_s,
        STEPPING.edge_s,
        crate::spice::settle::WINDOW_STOPS_S,
        crate::spice::settle::AVERAGE_SHARE,
        crate::spice::settle::MIN_POINTS,
        crate::spice::settle::AGREE_RELATIVE,
        crate::spice::settle::AGREE_ABSOLUTE_W
    )
}

/// One line to standard error. The line goes out in a single write, so that the lines of
/// cells that make runs side by side stay whole on a shared terminal.
fn progress(line: &str) {
    use std::io::Write as _;
    let _ = std::io::stderr().write_all(format!("{line}\n").as_bytes());
}

/// One characterisation case: nominal, or a scenario with its shifts on both netlists.
struct Case {
    name: String,
    scenario: Option<Scenario>,
    shifts: Vec<Shift>,
    extracted_shifts: Vec<Shift>,
}

/// Comment under the generated-by line of a scenario's library.
pub fn scenario_comment(scenario: &Scenario) -> String {
    format!(
        " Scenario {} from {}, SHA-256 {}: constructed WPE shifts of every transistor's Vth ",
        scenario.name,
        scenario.path.display(),
        scenario.sha256
    )
}

/// The cell's subcircuit from its extracted netlist. A missing file names the make target that
/// writes it.
pub fn read_extracted(path: &Path, plain: &netlist::Subcircuit) -> Result<netlist::Subcircuit> {
    if !path.is_file() {
        bail!(
            "no extracted netlist {}: `make {}` writes it with signoff extract",
            path.display(),
            path.display()
        );
    }
    let extracted = netlist::read_subcircuit(path, &plain.name)?;
    if extracted.ports != plain.ports {
        bail!(
            "extracted netlist {} orders the ports of {} as {}, the kit netlist as {}",
            path.display(),
            plain.name,
            extracted.ports.join(" "),
            plain.ports.join(" ")
        );
    }
    Ok(extracted)
}

/// One loaded circuit, with the files its deck opens for the cache key.
struct Circuit {
    label: &'static str,
    deck: String,
    opened: Option<cache::OpenedFiles>,
}

/// Everything one characterise process shares between cases and circuits.
struct Shared<'a> {
    cell: &'a Cell,
    model: &'a Model,
    inputs: &'a [String],
    states: &'a [states::State],
    choices: &'a [[Choice; 2]],
    vdd: f64,
    units: &'a typed::Header,
    load_unit: &'a str,
    cache: Option<&'a Cache>,
    ngspice: &'a str,
}

/// Run and cache counts of one kind.
#[derive(Debug, Clone, Default, serde::Serialize, serde::Deserialize)]
struct Counts {
    simulated: usize,
    cached: usize,
}

impl Shared<'_> {
    fn key(&self, circuit: &Circuit, commands: &[String]) -> Option<String> {
        circuit.opened.as_ref().map(|files| {
            cache::key(&KeyParts { deck: &circuit.deck, commands, spiceinit: SPICEINIT, ngspice: self.ngspice, files })
        })
    }

    /// Every state of one case on the loaded circuit, from the cache where it holds them.
    fn states(
        &self,
        session: &mut Session,
        loaded: &mut Loaded,
        case: &Case,
        applied: &[shift::Applied],
        counts: &mut Counts,
    ) -> Result<Vec<MeasuredState>> {
        let circuit = loaded.circuit;
        let cell = self.cell;
        let mut measured_states = Vec::new();
        for (index, state) in self.states.iter().enumerate() {
            let when = self.model.when(state)?;
            let sequence = self.model.sequence(state)?;
            let run = StateRun {
                inputs: self.inputs,
                sequence: &sequence,
                output: &self.model.output,
                output_high: self.model.output_value(state)?,
            };
            // the expected output level is checked on the run, so a hit must share it
            let expected = format!("{} {}", run.output, if run.output_high { "high" } else { "low" });
            let mut commands = vec![method_line(), expected];
            commands.extend(applied.iter().map(|item| shift::alter_command(&item.parameter, item.delvto_v)));
            commands.extend(leakage::commands(&run, self.vdd, STEPPING));
            let key = self.key(circuit, &commands);
            let label = match circuit.label {
                "plain" => format!("{} {} {when}", cell.name, case.name),
                other => format!("{} {} {other} {when}", cell.name, case.name),
            };
            let stored = cached::<CachedState>(self.cache, key.as_ref(), &label)?.map(|entry| entry.measured);
            let from_cache = stored.is_some();
            let measured = match stored {
                Some(measured) => {
                    counts.cached += 1;
                    measured
                }
                None => {
                    loaded.ready(session, applied)?;
                    let measured = leakage::measure(session, &run, self.vdd, STEPPING)
                        .with_context(|| format!("{} {} state {when} on the {} netlist", cell.name, case.name, circuit.label))?;
                    counts.simulated += 1;
                    measured
                }
            };
            let value = library::significant(measured.power_w / self.units.leakage_power_unit_w);
            if !(value > 0.0) {
                bail!("{} {} state {when} on the {} netlist: leakage {value} is not positive", cell.name, case.name, circuit.label);
            }
            if let (Some(cache), Some(key), false) = (self.cache, &key, from_cache) {
                let entry = CachedState {
                    scenario: case.name.clone(),
                    scenario_sha256: case.scenario.as_ref().map(|scenario| scenario.sha256.clone()),
                    measured: measured.clone(),
                };
                cache.put(key, &entry)?;
            }
            progress(&format!(
                "{} {} {}state {} of {}: {when} {value} x {} ({} windows{})",
                cell.name,
                case.name,
                if circuit.label == "plain" { String::new() } else { format!("{} ", circuit.label) },
                index + 1,
                self.states.len(),
                self.units.leakage_power_unit,
                measured.windows.len(),
                if from_cache { ", from the cache" } else { "" }
            ));
            measured_states.push(MeasuredState { when, measured, value });
        }
        Ok(measured_states)
    }

    /// Both edges of every input pin of one case on the loaded circuit.
    fn pins(
        &self,
        session: &mut Session,
        loaded: &mut Loaded,
        case: &Case,
        applied: &[shift::Applied],
        counts: &mut Counts,
    ) -> Result<Vec<PinCapacitance>> {
        let circuit = loaded.circuit;
        let cell = self.cell;
        let mut pins = Vec::new();
        for pair in self.choices {
            let mut edges = Vec::new();
            for choice in pair {
                let run = capacitance::Run::new(self.model, choice)?;
                let when = self.model.when(&choice.state)?;
                let expected = format!(
                    "{} {} from {when}, {} {}",
                    choice.pin,
                    choice.edge.name(),
                    choice.method.name(),
                    run.output
                );
                let mut commands = vec![capacitance::method_line(STEPPING), expected];
                commands.extend(applied.iter().map(|item| shift::alter_command(&item.parameter, item.delvto_v)));
                commands.extend(capacitance::commands(&run, self.vdd, STEPPING));
                let key = self.key(circuit, &commands);
                let label = format!("{} {} pin {} {} ({})", cell.name, case.name, choice.pin, choice.edge.name(), circuit.label);
                let stored =
                    cached::<CachedCapacitance>(self.cache, key.as_ref(), &label)?.map(|entry| entry.measured);
                let from_cache = stored.is_some();
                let measured = match stored {
                    Some(measured) => {
                        counts.cached += 1;
                        measured
                    }
                    None => {
                        loaded.ready(session, applied)?;
                        let measured = capacitance::measure(session, &run, self.vdd, STEPPING)
                            .with_context(|| format!("{label} from {when}"))?;
                        counts.simulated += 1;
                        if let (Some(cache), Some(key)) = (self.cache, &key) {
                            let entry = CachedCapacitance {
                                scenario: case.name.clone(),
                                scenario_sha256: case.scenario.as_ref().map(|scenario| scenario.sha256.clone()),
                                measured: measured.clone(),
                            };
                            cache.put(key, &entry)?;
                        }
                        measured
                    }
                };
                let value = library::significant(measured.capacitance_f / self.units.capacitive_load_unit_f);
                progress(&format!(
                    "{label}: {value} x {} from {when}, {}{}",
                    self.load_unit,
                    choice.method.name(),
                    if from_cache { ", from the cache" } else { "" }
                ));
                edges.push(EdgeCapacitance {
                    when,
                    inputs: self.model.named(&choice.state.vector),
                    stored: choice.state.stored,
                    output_high: run.output_before,
                    method: choice.method,
                    sequence: run.sequence.iter().map(|vector| self.model.named(vector)).collect(),
                    measured,
                    value,
                });
            }
            let [rise, fall]: [EdgeCapacitance; 2] = edges.try_into().expect("two edges a pin");
            pins.push(PinCapacitance {
                pin: pair[0].pin.clone(),
                capacitance: library::significant((rise.value + fall.value) / 2.0),
                rise,
                fall,
            });
        }
        Ok(pins)
    }
}

/// One state as measured on one circuit, its value in leakage_power_unit.
#[derive(Debug, Clone, serde::Serialize, serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct MeasuredState {
    when: String,
    measured: leakage::Measured,
    value: f64,
}

/// What one case measured on one circuit.
#[derive(Debug, Clone, serde::Serialize, serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct Measurements {
    applied: Vec<shift::Applied>,
    states: Vec<MeasuredState>,
    pins: Vec<PinCapacitance>,
}

/// The extracted circuit's measurements as its own process hands them back.
#[derive(Debug, Clone, serde::Serialize, serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct Part {
    cases: Vec<Measurements>,
    states: Counts,
    pins: Counts,
}

/// Each device's delvto as loaded, as the cache keeps it.
#[derive(Debug, Clone, serde::Serialize, serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct CachedNominals {
    nominals: Vec<(String, f64)>,
}

/// A circuit that is loaded into the session only when a run misses the cache, so that a process
/// whose every figure is cached spends no time on the model load.
struct Loaded<'a> {
    circuit: &'a Circuit,
    transistors: &'a [netlist::Transistor],
    nominals: Vec<(String, f64)>,
    loaded: bool,
    shifted: bool,
}

impl<'a> Loaded<'a> {
    fn load(&mut self, session: &mut Session) -> Result<Vec<(String, f64)>> {
        session.load(&self.circuit.deck)?;
        if !session.log().iter().any(|line| line.contains("Compatibility modes selected: hs")) {
            bail!("run folder .spiceinit was not read (ngbehavior hsa not reported)");
        }
        self.loaded = true;
        shift::nominals(session, INSTANCE, self.transistors)
    }

    /// Every device's delvto, from the cache or read from the loaded circuit.
    fn new(session: &mut Session, context: &Shared, circuit: &'a Circuit, transistors: &'a [netlist::Transistor]) -> Result<Loaded<'a>> {
        let mut loaded = Loaded { circuit, transistors, nominals: Vec::new(), loaded: false, shifted: false };
        let names: Vec<&str> = transistors.iter().map(|transistor| transistor.name.as_str()).collect();
        let key = context.key(circuit, &[format!("nominal delvto of {INSTANCE} {}", names.join(" "))]);
        let label = format!("{} {} nominal delvto", context.cell.name, circuit.label);
        loaded.nominals = match cached::<CachedNominals>(context.cache, key.as_ref(), &label)? {
            Some(entry) => entry.nominals,
            None => {
                let nominals = loaded.load(session)?;
                if let (Some(cache), Some(key)) = (context.cache, &key) {
                    cache.put(key, &CachedNominals { nominals: nominals.clone() })?;
                }
                nominals
            }
        };
        Ok(loaded)
    }

    /// Loads the circuit and sets the case's shifts, each at most once.
    fn ready(&mut self, session: &mut Session, applied: &[shift::Applied]) -> Result<()> {
        if !self.loaded {
            let read = self.load(session)?;
            if read != self.nominals {
                bail!("{}: delvto read from the loaded {} circuit differs from the cached one", self.circuit.deck.lines().next().unwrap_or(""), self.circuit.label);
            }
        }
        if !self.shifted && !applied.is_empty() {
            shift::set(session, applied)?;
            self.shifted = true;
        }
        Ok(())
    }

    /// Back to nominal after a case whose shifts were set.
    fn finish_case(&mut self, session: &mut Session) -> Result<()> {
        if self.shifted {
            shift::restore(session, &self.nominals)?;
            self.shifted = false;
        }
        Ok(())
    }
}

/// Runs every case on `circuit`, loading it only if a run misses the cache.
#[allow(clippy::too_many_arguments)]
fn run_circuit(
    session: &mut Session,
    context: &Shared,
    circuit: &Circuit,
    transistors: &[netlist::Transistor],
    cases: &[Case],
    state_counts: &mut Counts,
    pin_counts: &mut Counts,
) -> Result<Vec<Measurements>> {
    let mut loaded = Loaded::new(session, context, circuit, transistors)?;
    let mut measured = Vec::new();
    for case in cases {
        let shifts = if circuit.label == "plain" { &case.shifts } else { &case.extracted_shifts };
        let applied = match &case.scenario {
            Some(_) => shift::plan(INSTANCE, shifts, &loaded.nominals)?,
            None => Vec::new(),
        };
        let states = context.states(session, &mut loaded, case, &applied, state_counts)?;
        // the plain netlist's pins serve only the kit report, which reads nominal
        let pins = match (circuit.label, &case.scenario) {
            ("plain", Some(_)) => Vec::new(),
            _ => context.pins(session, &mut loaded, case, &applied, pin_counts)?,
        };
        loaded.finish_case(session)?;
        measured.push(Measurements { applied, states, pins });
    }
    Ok(measured)
}

/// Runs the extracted circuit in a process of its own and reads back what it measured. A second
/// circuit loaded into one libngspice takes about three times as long as the first, so each
/// netlist gets a fresh process, one after the other.
fn extracted_part(run_dir: &Path) -> Result<Part> {
    let output = absolute(&run_dir.join("extracted.json"))?;
    let _ = std::fs::remove_file(&output);
    let status = std::process::Command::new(std::env::current_exe()?)
        .args(std::env::args_os().skip(1))
        .arg("--extracted-part")
        .arg(&output)
        .status()
        .context("starting the extracted-netlist process")?;
    if !status.success() {
        bail!("the extracted-netlist process failed ({status})");
    }
    let text = std::fs::read_to_string(&output).with_context(|| format!("reading {}", output.display()))?;
    serde_json::from_str(&text).with_context(|| format!("parsing {}", output.display()))
}

pub fn run(args: Args) -> Result<()> {
    let kit = KitFiles::chosen(args.models.as_deref(), args.netlist.as_deref(), args.lef.as_deref())?;
    let cells_dir = absolute(&args.cells_dir)?;
    let records_dir = absolute(&args.records_dir)?;
    let cache_dir = args.cache.as_deref().map(absolute).transpose()?;
    let timing_dir = args.timing_records.as_deref().map(absolute).transpose()?;

    // inputs
    let cell = Cell::read(&args.cell)?;
    let model = Model::new(&cell)?;
    let header = read_header(&args.header)?;
    let units = typed::header(&header).with_context(|| format!("header {}", args.header.display()))?;
    let conditions = units
        .operating_conditions
        .first()
        .with_context(|| format!("header {} has no operating_conditions", args.header.display()))?
        .clone();
    let vdd = conditions.voltage * units.voltage_unit_v;
    let load_unit = capacitance::load_unit(&header).with_context(|| format!("header {}", args.header.display()))?;
    let subcircuit = netlist::read_subcircuit(&kit.netlist, &cell.name)?;
    cell.check_against(&subcircuit)?;
    let transistors = subcircuit.transistors()?;
    let extracted_path = absolute(&args.extracted)?;
    let extracted = read_extracted(&extracted_path, &subcircuit)?;
    let map = device_map::map(&subcircuit, &extracted)?;
    if args.extracted_part.is_none() {
        progress(&map.summary());
    }
    let extracted_transistors = map.extracted_transistors();
    let area = lef::area(&kit.lef, &cell.name)?;
    let deck_template = std::fs::read_to_string(&args.deck)
        .with_context(|| format!("reading deck template {}", args.deck.display()))?;

    // scenarios, each checked against both netlists before any run
    if !args.scenarios.is_empty() && !args.library_name.contains("{scenario}") {
        bail!("library name {} has no {{scenario}}, so every scenario would share it", args.library_name);
    }
    let mut cases =
        vec![Case { name: "nominal".to_string(), scenario: None, shifts: Vec::new(), extracted_shifts: Vec::new() }];
    for path in &args.scenarios {
        let scenario = Scenario::read(path)?;
        if cases.iter().any(|case| case.name == scenario.name) {
            bail!("scenario {} is given twice", scenario.name);
        }
        let shifts = shift::shifts(&scenario, &cell.name, &transistors)?;
        let extracted_shifts =
            map.extracted_shifts(&shifts).with_context(|| format!("scenario {} on {}", scenario.name, extracted_path.display()))?;
        cases.push(Case { name: scenario.name.clone(), scenario: Some(scenario), shifts, extracted_shifts });
    }

    // decks
    let input_names: Vec<String> = model.inputs.clone();
    let plain_deck = leakage_deck(&deck_template, &kit, &args.section, &conditions, vdd, &subcircuit, &input_names)?;
    let extracted_deck = leakage_deck(&deck_template, &kit, &args.section, &conditions, vdd, &extracted, &input_names)?;

    // the extracted netlist first, in its own process
    let part = match &args.extracted_part {
        Some(_) => None,
        None => Some(extracted_part(&args.run_dir)?),
    };
    let run_dir = match &args.extracted_part {
        Some(_) => args.run_dir.join("extracted"),
        None => args.run_dir.join("plain"),
    };

    // one session, its netlist loaded once
    let mut session = Session::start(&run_dir, SPICEINIT)?;
    let ngspice = session.version()?;
    let states = model.states()?;

    // each input pin's state for each edge, the same in every case
    let mut choices: Vec<[Choice; 2]> = Vec::new();
    for pin in &input_names {
        let [rise, fall] =
            Edge::BOTH.map(|edge| capacitance::choose(&model, pin, edge).with_context(|| format!("{} pin {pin}", cell.name)));
        choices.push([rise?, fall?]);
    }

    // cache, keyed by every file each deck opens and the deck itself
    let cache = match &cache_dir {
        Some(folder) => Some(Cache::open(folder)?),
        None => None,
    };
    let base = std::env::current_dir()?;
    let opened = |deck: &str| -> Result<Option<cache::OpenedFiles>> {
        Ok(match &cache {
            Some(_) => Some(cache::opened_files(deck, &base)?),
            None => None,
        })
    };
    let plain = Circuit { label: "plain", opened: opened(&plain_deck)?, deck: plain_deck };
    let layout = Circuit { label: "extracted", opened: opened(&extracted_deck)?, deck: extracted_deck };
    let context = Shared {
        cell: &cell,
        model: &model,
        inputs: &input_names,
        states: &states,
        choices: &choices,
        vdd,
        units: &units,
        load_unit: &load_unit,
        cache: cache.as_ref(),
        ngspice: &ngspice,
    };
    let (mut state_counts, mut pin_counts) = (Counts::default(), Counts::default());

    // pin capacitance as written and the leakage study on the extracted netlist
    if let Some(output) = &args.extracted_part {
        let cases =
            run_circuit(&mut session, &context, &layout, &extracted_transistors, &cases, &mut state_counts, &mut pin_counts)?;
        let part = Part { cases, states: state_counts, pins: pin_counts };
        let partial = output.with_extension("partial");
        std::fs::write(&partial, serde_json::to_string(&part)?)?;
        std::fs::rename(&partial, output)?;
        return Ok(());
    }
    let part = part.expect("the extracted part runs first");
    if part.cases.len() != cases.len() {
        bail!("the extracted-netlist process measured {} cases, not {}", part.cases.len(), cases.len());
    }
    let on_layout = part.cases;
    state_counts = part.states;
    pin_counts = part.pins;

    // leakage as written on the plain netlist
    let on_plain = run_circuit(&mut session, &context, &plain, &transistors, &cases, &mut state_counts, &mut pin_counts)?;

    let capacitance_of = |netlist_path: &Path, measured: &Measurements| Capacitance {
        rule: capacitance::rule(&model).to_string(),
        ramp_time_s: capacitance::RAMP_S,
        settle_time_s: capacitance::SETTLE_S,
        max_step_s: capacitance::MAX_STEP_S,
        netlist: netlist_path.display().to_string(),
        shifts: measured.applied.clone(),
        pins: measured.pins.clone(),
    };
    for ((case, plain), layout) in cases.iter().zip(on_plain).zip(on_layout) {
        let mut records: Vec<StateRecord> = Vec::new();
        for (state, measured) in states.iter().zip(&plain.states) {
            records.push(StateRecord {
                when: measured.when.clone(),
                inputs: model.named(&state.vector),
                stored: state.stored,
                sequence: model.sequence(state)?.iter().map(|vector| model.named(vector)).collect(),
                currents: measured.measured.currents.clone(),
                power_w: measured.measured.power_w,
                value: measured.value,
                output_v: measured.measured.output_v,
                windows: measured.measured.windows.clone(),
            });
        }
        let extracted_states: Vec<ExtractedState> = layout
            .states
            .iter()
            .map(|state| ExtractedState {
                when: state.when.clone(),
                currents: state.measured.currents.clone(),
                power_w: state.measured.power_w,
                value: state.value,
                output_v: state.measured.output_v,
                windows: state.measured.windows.len(),
            })
            .collect();
        if records.len() != states.len() || extracted_states.iter().map(|state| &state.when).ne(records.iter().map(|state| &state.when)) {
            bail!("{} {}: the two netlists' states differ in number or order", cell.name, case.name);
        }

        let values: Vec<f64> = records.iter().map(|state| state.value).collect();
        let record = CellRecord {
            cell: cell.name.clone(),
            scenario: case.name.clone(),
            scenario_file: case.scenario.as_ref().map(|scenario| scenario.path.display().to_string()),
            scenario_sha256: case.scenario.as_ref().map(|scenario| scenario.sha256.clone()),
            shifts: plain.applied.clone(),
            corner: Corner {
                name: conditions.name.clone(),
                process: args.section.clone(),
                voltage: vdd,
                temperature: conditions.temperature,
            },
            models: kit.models.display().to_string(),
            section: args.section.clone(),
            netlist: kit.netlist.display().to_string(),
            ngspice: ngspice.clone(),
            leakage_power_unit: units.leakage_power_unit.clone(),
            output: model.output.clone(),
            combinational: cell.is_combinational(),
            inputs: input_names.clone(),
            step_time_s: STEPPING.step_s,
            edge_time_s: STEPPING.edge_s,
            states: records,
            cell_leakage_power: library::mean(&values)?,
            capacitive_load_unit: load_unit.clone(),
            capacitance: capacitance_of(&args.extracted, &layout),
            plain_capacitance: case.scenario.is_none().then(|| capacitance_of(&kit.netlist, &plain)),
            extracted_states,
        };

        // single-cell library
        let mut library_group = header.clone();
        library_group.args = vec![Value::bare(&args.library_name.replace("{scenario}", &case.name))];
        if let Some(scenario) = &case.scenario {
            library_group.items.insert(1, crate::liberty::Item::Comment(scenario_comment(scenario)));
        }
        let timing = match (&timing_dir, cell.is_combinational()) {
            (Some(folder), true) => {
                Some(crate::timing::record::TimingRecord::read(&folder.join(&case.name).join(format!("{}.json", cell.name)))?)
            }
            _ => None,
        };
        if let Some(timing) = &timing {
            for template in library::templates_of(timing, units.time_unit_s, units.capacitive_load_unit_f)? {
                library_group.push_group(template);
            }
        }
        library_group.push_group(library::cell_group_with(&cell, area, &record, timing.as_ref())?);
        let text = writer::write(&library_group);
        let output = cells_dir.join(&case.name).join(format!("{}.lib", cell.name));
        let record_path = records_dir.join(&case.name).join(format!("{}.json", cell.name));
        if text.len() >= library::MAX_FILE_BYTES {
            bail!("{} is {} bytes, not under {}", output.display(), text.len(), library::MAX_FILE_BYTES);
        }
        for path in [&output, &record_path] {
            if let Some(parent) = path.parent() {
                std::fs::create_dir_all(parent)?;
            }
        }
        record.write(&record_path)?;
        let partial = output.with_extension("lib.partial");
        std::fs::write(&partial, text)?;
        std::fs::rename(&partial, &output)?;
    }
    eprintln!(
        "{}: {} capacitance runs in {} cases on 2 netlists, {} simulated, {} from the cache",
        cell.name,
        pin_counts.simulated + pin_counts.cached,
        cases.len(),
        pin_counts.simulated,
        pin_counts.cached
    );
    eprintln!(
        "{}: {} states in {} cases on 2 netlists, {} simulated, {} from the cache",
        cell.name,
        state_counts.simulated + state_counts.cached,
        cases.len(),
        state_counts.simulated,
        state_counts.cached
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const PLAIN: &str = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n\
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n";

    fn plain() -> netlist::Subcircuit {
        netlist::find_subcircuit(PLAIN, "sky130_fd_sc_hd__inv_1").unwrap()
    }

    #[test]
    fn given_files_are_taken_absolute_and_must_exist() {
        let small = Path::new("tests/cases/small_cell");
        let files =
            KitFiles::chosen(Some(&small.join("models.lib.spice")), Some(&small.join("cells.spice")), Some(&small.join("nokit.lef")))
                .unwrap();
        assert!(files.models.is_absolute() && files.models.ends_with("tests/cases/small_cell/models.lib.spice"));
        assert!(files.netlist.is_absolute() && files.lef.is_absolute());

        let error = KitFiles::chosen(Some(&small.join("nokit.lib.spice")), Some(&small.join("cells.spice")), Some(&small.join("nokit.lef")))
            .err()
            .expect("a missing model library fails")
            .to_string();
        assert!(error.starts_with("model library ") && error.ends_with("small_cell/nokit.lib.spice is missing"), "{error}");
    }

    #[test]
    fn missing_extracted_netlist_names_its_make_target() {
        let path = Path::new("build/extracted/nokit_inv_1.spice");
        let error = read_extracted(path, &plain()).unwrap_err().to_string();
        assert!(error.contains("`make build/extracted/nokit_inv_1.spice`"), "{error}");
    }

    #[test]
    fn extracted_ports_in_another_order_fail() {
        let folder = std::env::temp_dir().join(format!("alder_leak_extracted_ports_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("sky130_fd_sc_hd__inv_1.spice");
        let swapped = "* inv_1\n.subckt sky130_fd_sc_hd__inv_1 Y A VGND VNB VPB VPWR\n\
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n";
        std::fs::write(&path, swapped).unwrap();
        let error = read_extracted(&path, &plain()).unwrap_err().to_string();
        assert!(error.contains("orders the ports"), "{error}");
        std::fs::write(&path, swapped.replace("Y A VGND VNB VPB VPWR\n", "A VGND VNB VPB VPWR Y\n")).unwrap();
        assert_eq!(read_extracted(&path, &plain()).unwrap().ports, plain().ports);
        std::fs::remove_dir_all(&folder).ok();
    }
}
