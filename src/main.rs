// ----------------------------------------------------------------------
// main.rs     alder-leak command line
// ----------------------------------------------------------------------

use clap::{Parser, Subcommand};

use alder_leak::{characterise, check, edit, liberty, report, verify, wpe};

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
    /// Write the WPE scenario files from well spacings and device parameters
    ScenarioGenerate(wpe::generate::Args),
}

fn main() {
    let command = Command::parse();
    let outcome = match command.action {
        Action::Characterise(args) => characterise::run(args),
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
        Action::ScenarioGenerate(args) => wpe::generate::run(args),
    };
    if let Err(error) = outcome {
        eprintln!("alder-leak: {error:#}");
        std::process::exit(1);
    }
}
