// ----------------------------------------------------------------------
// capacitance_check.rs  Written pin capacitance against the AC sweep
// ----------------------------------------------------------------------

mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

use alder_leak::characterise::capacitance::Edge;
use alder_leak::characterise::record::CellRecord;
use alder_leak::report::capacitance_check;
use alder_leak::report::direct::KitArgs;

use common::{fails_with, scratch, CASES};

const INV: &str = "sky130_fd_sc_hd__inv_1";
const LATCH: &str = "sky130_fd_sc_hd__dlxtp_1";
const SCENARIO: &str = "tests/cases/characterise/demo_wpe.toml";

/// Records of inv_1 at nominal and of dlxtp_1 at nominal and under the test scenario. The two
/// cells are characterised side by side, one ngspice thread each.
fn records() -> &'static Path {
    static FOLDER: OnceLock<PathBuf> = OnceLock::new();
    FOLDER.get_or_init(|| {
        let folder = scratch("capacitance_check", "records");
        let mut children = Vec::new();
        for (cell, scenarios) in [(INV, &[][..]), (LATCH, &[SCENARIO][..])] {
            let mut command = Command::new(env!("CARGO_BIN_EXE_alder-leak"));
            command
                .args(["characterise", "--cell", &format!("cells/{cell}.toml"), "--header", "headers/tt_025C_1v80.lib"])
                .args(["--library-name", "alder_leak_{scenario}__tt_025C_1v80"]);
            for scenario in scenarios {
                command.args(["--scenario", scenario]);
            }
            let child = command
                .arg("--extracted")
                .arg(format!("tests/fixtures/extracted/{cell}.spice"))
                .arg("--cells-dir")
                .arg(folder.join("cells"))
                .arg("--records-dir")
                .arg(folder.join("records"))
                .arg("--run-dir")
                .arg(folder.join("run").join(cell))
                .stderr(std::process::Stdio::piped())
                .spawn()
                .unwrap();
            children.push(child);
        }
        for child in children {
            let output = child.wait_with_output().unwrap();
            assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        }
        folder
    })
}

fn record_path(scenario: &str, cell: &str) -> PathBuf {
    records().join(format!("records/{scenario}/{cell}.json"))
}

fn check(record: &Path, pin: &str, edge: &str, run: &str) -> Output {
    let folder = scratch("capacitance_check", run);
    Command::new(env!("CARGO_BIN_EXE_alder-leak"))
        .args(["capacitance-check", "--record"])
        .arg(record)
        .args(["--pin", pin, "--edge", edge, "--run-dir"])
        .arg(folder.join("run"))
        .output()
        .unwrap()
}

fn passes(output: &Output) -> String {
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    assert!(output.status.success(), "{}{stdout}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains(" C, small-signal ") && stdout.contains("written "), "{stdout}");
    eprintln!("{stdout}");
    stdout
}

// ----------------------------------------------------------------------
// The kit
// ----------------------------------------------------------------------

#[test]
fn latch_pins_agree_at_nominal_and_under_the_scenario() {
    let stdout = passes(&check(&record_path("nominal", LATCH), "D", "rise", "latch_d_rise"));
    assert!(stdout.contains("from !D&!GATE&!Q (output held, nominal)"), "{stdout}");
    let stdout = passes(&check(&record_path("demo_wpe", LATCH), "GATE", "fall", "latch_gate_fall"));
    assert!(stdout.contains("from !D&GATE&!Q (output held, demo_wpe)"), "{stdout}");
}

#[test]
fn inverter_agrees_with_its_output_switching() {
    let stdout = passes(&check(&record_path("nominal", INV), "A", "fall", "inverter_fall"));
    assert!(stdout.contains("from A (output switching, nominal)"), "{stdout}");
}

// ----------------------------------------------------------------------
// The limit, on records whose written value is moved
// ----------------------------------------------------------------------

#[test]
fn written_value_just_past_five_percent_fails_on_both_sides() {
    let path = record_path("nominal", INV);
    let record = CellRecord::read(&path).unwrap();
    let setup = KitArgs { netlist: None, models: None, section: "tt".to_string() }.setup().unwrap();
    let folder = scratch("capacitance_check", "limit");
    let checked = capacitance_check::check(&folder.join("run"), &setup, &record, "A", Edge::Rise).unwrap();

    // a written charge of small-signal / k differs from the small-signal one by k - 1
    for (ratio, passing) in [(1.0499, true), (1.0501, false), (0.9501, true), (0.9499, false)] {
        let mut moved = record.clone();
        moved.capacitance.pins[0].rise.value = checked.small_signal_c / (ratio * 1e-12 * 1.8);
        let moved_path = folder.join(format!("moved_{ratio}.json"));
        moved.write(&moved_path).unwrap();
        let output = check(&moved_path, "A", "rise", &format!("limit_{ratio}"));
        if passing {
            passes(&output);
        } else {
            fails_with(&output, "beyond 5 %");
        }
    }
}

// ----------------------------------------------------------------------
// Missing and garbled inputs
// ----------------------------------------------------------------------

#[test]
fn missing_record_fails() {
    fails_with(&check(Path::new(&format!("{CASES}/nokit.json")), "D", "rise", "missing_record"), "reading record");
}

#[test]
fn garbled_record_fails() {
    fails_with(&check(Path::new(&format!("{CASES}/garbled.json")), "D", "rise", "garbled_record"), "parsing record");
}

#[test]
fn missing_pin_fails() {
    let path = Path::new(CASES).join("dlxtp_1_six.json");
    fails_with(&check(&path, "Q", "rise", "output_pin"), "has no capacitance for pin Q (pins: D GATE)");
    fails_with(&check(&path, "NOKIT", "fall", "unknown_pin"), "has no capacitance for pin NOKIT");
    fails_with(&check(&path, "D", "sideways", "unknown_edge"), "neither rise nor fall");
}

#[test]
fn record_whose_state_is_missing_fails() {
    // the one state of this record is D&!GATE&Q, and D rises from !D&!GATE&!Q
    let path = Path::new(CASES).join("dlxtp_1_one.json");
    fails_with(&check(&path, "D", "rise", "missing_state"), "has no state !D&!GATE&!Q");
}
