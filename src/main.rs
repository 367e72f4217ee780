// ----------------------------------------------------------------------
// main.rs     alder-leak command line
// ----------------------------------------------------------------------

use clap::{Parser, Subcommand};

use alder_leak::{characterise, check, edit, liberty, report, timing, verify, wpe};

#[derive(Parser)]
#[command(name = "alder-leak", version, about = "Liberty toolkit and leakage characteriser")]
struct Command {
    #[command(subcommand)]
    action: Action,
}

#[derive(Subcommand)]
enum Action {
    /// Characterise one cell's state-dependent leakage in libngspice
    Characterise(characterise::Args),
    /// Characterise the NLDM delay, slew and internal power tables of a cell without storage
    Timing(timing::Args),
    /// Merge single-cell libraries into one library
    Merge(edit::merge::Args),
    /// Keep the named cells of a library with its whole header
    Subset(edit::subset::Args),
    /// Convert a library to other units, read from its own header
    Scale(edit::scale::Args),
    /// Put the leakage of one library's cells into another library
    ReplaceLeakage(edit::replace::Args),
    /// Parse Liberty files and report the first syntax error
    Parse(liberty::parser::Args),
    /// Compare written leakage with independent ngspice -b runs
    DirectRuns(report::direct_runs::Args),
    /// Compare written leakage with the kit's shipped Liberty
    KitLeakage(report::kit_leakage::Args),
    /// Compare one pin's written capacitance with small-signal AC runs over its swing
    CapacitanceCheck(report::capacitance_check::Args),
    /// One pin's extracted capacitance less its plain one against the wiring on its net
    WiringCheck(verify::wiring_charge::Args),
    /// Hand calculation of one state's written leakage and the cell mean
    HandCheck(report::hand_check::Args),
    /// Nominal against scenario leakage of every state, with the channel currents
    WpeReport(report::wpe_leakage::Args),
    /// inv_1 channel currents under a scenario against 10 mV step runs
    WpeHandCheck(report::wpe_hand_check::Args),
    /// Every state's leakage on the extracted netlist against the written plain value
    ExtractedReport(report::extracted_leakage::Args),
    /// Read each library in OpenSTA and compare every state's leakage
    OpenstaStates(check::opensta_states::Args),
    /// Compare OpenSTA's path timing and power of two libraries on one case
    OpenstaCompare(check::opensta_compare::Args),
    /// A support cell's internal energy at its lightest point against an ngspice -b run
    PowerHandCheck(report::power_hand_check::Args),
    /// Support-cell timing tables and their WPE shifts against ngspice -b runs between grid points
    DirectTiming(report::direct_timing::Args),
    /// Grids and between-point errors of the support cells' timing records
    TimingReport(report::support_timing::Args),
    /// OpenSTA path delays against whole-path and stage-wise ngspice runs
    TimedPaths(check::timed_paths::Args),
    /// Map a counter onto a library in Yosys and simulate it on the kit's models
    YosysCounter(check::yosys_counter::Args),
    /// Write the WPE scenario files from well spacings and device parameters
    ScenarioGenerate(wpe::generate::Args),
    /// Kit device subcircuits with a Vth shift parameter, and cell netlists that use them
    ShiftedNetlist(wpe::shifted::Args),
}

fn main() {
    let command = Command::parse();
    let outcome = match command.action {
        Action::Characterise(args) => characterise::run(args),
        Action::Timing(args) => timing::run(args),
        Action::Merge(args) => edit::merge::run(args),
        Action::Subset(args) => edit::subset::run(args),
        Action::Scale(args) => edit::scale::run(args),
        Action::ReplaceLeakage(args) => edit::replace::run(args),
        Action::Parse(args) => liberty::parser::run(args),
        Action::DirectRuns(args) => report::direct_runs::run(args),
        Action::KitLeakage(args) => report::kit_leakage::run(args),
        Action::CapacitanceCheck(args) => report::capacitance_check::run(args),
        Action::WiringCheck(args) => verify::wiring_charge::run(args),
        Action::HandCheck(args) => report::hand_check::run(args),
        Action::WpeReport(args) => report::wpe_leakage::run(args),
        Action::WpeHandCheck(args) => report::wpe_hand_check::run(args),
        Action::ExtractedReport(args) => report::extracted_leakage::run(args),
        Action::OpenstaStates(args) => check::opensta_states::run(args),
        Action::OpenstaCompare(args) => check::opensta_compare::run(args),
        Action::PowerHandCheck(args) => report::power_hand_check::run(args),
        Action::DirectTiming(args) => report::direct_timing::run(args),
        Action::TimingReport(args) => report::support_timing::run(args),
        Action::TimedPaths(args) => check::timed_paths::run(args),
        Action::YosysCounter(args) => check::yosys_counter::run(args),
        Action::ScenarioGenerate(args) => wpe::generate::run(args),
        Action::ShiftedNetlist(args) => wpe::shifted::run(args),
    };
    if let Err(error) = outcome {
        eprintln!("alder-leak: {error:#}");
        std::process::exit(1);
    }
}
