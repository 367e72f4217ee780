// ----------------------------------------------------------------------
// mod.rs      Cell characterisation in one libngspice process
// ----------------------------------------------------------------------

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
use crate::spice::{netlist, session::Session, template};

use cell::Cell;
use leakage::{Stepping, StateRun};
use record::{CellRecord, Corner, StateRecord};
use states::Model;

/// Sequence timing: one input change every 20 ns, 100 ps edges.
pub const STEPPING: Stepping = Stepping { step_s: 20e-9, edge_s: 0.1e-9 };

/// Every run folder's .spiceinit.
pub const SPICEINIT: &str = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";

#[derive(clap::Args)]
pub struct Args {
    /// Cell description (cells/CELL.toml)
    #[arg(long)]
    pub cell: PathBuf,
    /// Library header (headers/CORNER.lib)
    #[arg(long)]
    pub header: PathBuf,
    /// Name of the written library
    #[arg(long)]
    pub library_name: String,
    /// Scenario name (nominal until WPE scenarios exist)
    #[arg(long, default_value = "nominal")]
    pub scenario: String,
    /// Model section of the combined model library
    #[arg(long, default_value = "tt")]
    pub section: String,
    /// Leakage deck template
    #[arg(long, default_value = "decks/leakage_state.sp")]
    pub deck: PathBuf,
    /// Written single-cell Liberty file
    #[arg(long)]
    pub output: PathBuf,
    /// Written JSON record of every measured figure
    #[arg(long)]
    pub record: PathBuf,
    /// This process's run folder
    #[arg(long)]
    pub run_dir: PathBuf,
}

/// Kit files, read in place under $PDK_ROOT.
pub struct KitFiles {
    pub models: PathBuf,
    pub netlist: PathBuf,
    pub lef: PathBuf,
}

impl KitFiles {
    pub fn from_environment() -> Result<KitFiles> {
        let root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
        let kit = Path::new(&root).join("sky130A");
        let files = KitFiles {
            models: kit.join("libs.tech/combined/sky130.lib.spice"),
            netlist: kit.join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
            lef: kit.join("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"),
        };
        for path in [&files.models, &files.netlist, &files.lef] {
            if !path.is_file() {
                bail!("kit file {} is missing", path.display());
            }
        }
        Ok(files)
    }
}

fn absolute(path: &Path) -> Result<PathBuf> {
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
        ("models", kit.models.display().to_string()),
        ("section", section.to_string()),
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

pub fn run(args: Args) -> Result<()> {
    let kit = KitFiles::from_environment()?;
    let output = absolute(&args.output)?;
    let record_path = absolute(&args.record)?;

    // inputs
    let cell = Cell::read(&args.cell)?;
    let model = Model::new(&cell)?;
    let header = parser::parse_file(&args.header)?;
    let units = typed::header(&header).with_context(|| format!("header {}", args.header.display()))?;
    let conditions = units
        .operating_conditions
        .first()
        .with_context(|| format!("header {} has no operating_conditions", args.header.display()))?
        .clone();
    let vdd = conditions.voltage * units.voltage_unit_v;
    let subcircuit = netlist::read_subcircuit(&kit.netlist, &cell.name)?;
    cell.check_against(&subcircuit)?;
    let area = lef::area(&kit.lef, &cell.name)?;
    let deck_template = std::fs::read_to_string(&args.deck)
        .with_context(|| format!("reading deck template {}", args.deck.display()))?;

    // deck
    let input_names: Vec<String> = model.inputs.clone();
    let deck = leakage_deck(&deck_template, &kit, &args.section, &conditions, vdd, &subcircuit, &input_names)?;

    // one session, circuit loaded once
    let mut session = Session::start(&args.run_dir, SPICEINIT)?;
    let version = session.command("version -s")?;
    let ngspice = version
        .iter()
        .find_map(|line| line.split_whitespace().find(|word| word.starts_with("ngspice-")))
        .unwrap_or("ngspice")
        .to_string();
    session.load(&deck)?;
    if !session.log().iter().any(|line| line.contains("Compatibility modes selected: hs")) {
        bail!("run folder .spiceinit was not read (ngbehavior hsa not reported)");
    }

    // states
    let mut records = Vec::new();
    for state in model.states()? {
        let when = model.when(&state)?;
        let sequence = model.sequence(&state)?;
        let run = StateRun {
            inputs: &input_names,
            sequence: &sequence,
            output: &model.output,
            output_high: model.output_value(&state)?,
        };
        let measured = leakage::measure(&mut session, &run, vdd, STEPPING)
            .with_context(|| format!("{} state {when}", cell.name))?;
        let value = library::significant(measured.power_w / units.leakage_power_unit_w);
        if !(value > 0.0) {
            bail!("{} state {when}: leakage {value} is not positive", cell.name);
        }
        eprintln!(
            "{} {when}: {value} x {} ({} windows)",
            cell.name,
            units.leakage_power_unit,
            measured.windows.len()
        );
        records.push(StateRecord {
            when,
            inputs: model.named(&state.vector),
            stored: state.stored,
            sequence: sequence.iter().map(|vector| model.named(vector)).collect(),
            currents: measured.currents,
            power_w: measured.power_w,
            value,
            output_v: measured.output_v,
            windows: measured.windows,
        });
    }

    let values: Vec<f64> = records.iter().map(|state| state.value).collect();
    let record = CellRecord {
        cell: cell.name.clone(),
        scenario: args.scenario.clone(),
        corner: Corner {
            name: conditions.name.clone(),
            process: args.section.clone(),
            voltage: vdd,
            temperature: conditions.temperature,
        },
        models: kit.models.display().to_string(),
        section: args.section.clone(),
        netlist: kit.netlist.display().to_string(),
        ngspice,
        leakage_power_unit: units.leakage_power_unit.clone(),
        output: model.output.clone(),
        inputs: input_names.clone(),
        step_time_s: STEPPING.step_s,
        edge_time_s: STEPPING.edge_s,
        states: records,
        cell_leakage_power: library::mean(&values)?,
    };

    // single-cell library
    let mut library_group = header;
    library_group.args = vec![Value::bare(&args.library_name)];
    library_group.push_group(library::cell_group(&cell, area, &record));
    let text = writer::write(&library_group);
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
    Ok(())
}
