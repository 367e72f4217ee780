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
use alder_leak::report::text;

use common::{fails_with, scratch, CASES};

const INV: &str = "sky130_fd_sc_hd__inv_1";
const LATCH: &str = "sky130_fd_sc_hd__dlxtp_1";
const SCENARIO: &str = "tests/cases/characterise/demo_wpe.toml";

const SMALL: &str = "tests/cases/small_cell";
const SMALL_INV: &str = "nokit_inv_1";

fn characterise(cell_file: &str, folder: &Path, run: &str) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_alder-leak"));
    command
        .args(["characterise", "--cell", cell_file, "--header", "headers/tt_025C_1v80.lib"])
        .args(["--library-name", "alder_leak_{scenario}__tt_025C_1v80"])
        .arg("--cells-dir")
        .arg(folder.join("cells"))
        .arg("--records-dir")
        .arg(folder.join("records"))
        .arg("--run-dir")
        .arg(folder.join("run").join(run));
    command
}

fn check(record: &Path, pin: &str, edge: &str, run: &str, models: Option<&str>) -> Output {
    let folder = scratch("capacitance_check", run);
    let mut command = Command::new(env!("CARGO_BIN_EXE_alder-leak"));
    command
        .args(["capacitance-check", "--record"])
        .arg(record)
        .args(["--pin", pin, "--edge", edge, "--run-dir"])
        .arg(folder.join("run"));
    if let Some(models) = models {
        command.args(["--models", models]);
    }
    command.output().unwrap()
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

/// The tt section of the kit's combined models, which the kit runs load in place of the whole
/// library.
fn kit_models() -> &'static str {
    static MODELS: OnceLock<String> = OnceLock::new();
    MODELS.get_or_init(|| common::kit_models(&scratch("capacitance_check", "models")).display().to_string())
}

/// Records of inv_1 at nominal, or of dlxtp_1 at nominal and under the test scenario, written
/// once by the first test that needs them. In name order the inverter's test and the latch's
/// first test take the two test threads at the start, so the two cells are characterised side
/// by side, one ngspice thread each.
fn kit_record(scenario: &str, cell: &str) -> PathBuf {
    static INVERTER: OnceLock<PathBuf> = OnceLock::new();
    static LATCHES: OnceLock<PathBuf> = OnceLock::new();
    let (records, scenarios) = match cell {
        INV => (&INVERTER, &[][..]),
        LATCH => (&LATCHES, &[SCENARIO][..]),
        _ => panic!("no kit run of {cell}"),
    };
    let folder = records.get_or_init(|| {
        let folder = scratch("capacitance_check", cell);
        let mut command = characterise(&format!("cells/{cell}.toml"), &folder, cell);
        command.args(["--models", kit_models()]);
        for scenario in scenarios {
            command.args(["--scenario", scenario]);
        }
        let output = command.arg("--extracted").arg(format!("tests/fixtures/extracted/{cell}.spice")).output().unwrap();
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        folder
    });
    folder.join(format!("records/{scenario}/{cell}.json"))
}

#[test]
fn latch_d_agrees_at_nominal() {
    let stdout = passes(&check(&kit_record("nominal", LATCH), "D", "rise", "latch_d_rise", Some(kit_models())));
    assert!(stdout.contains("from !D&!GATE&!Q (output held, nominal)"), "{stdout}");
}

#[test]
fn latch_gate_agrees_under_the_scenario() {
    let stdout = passes(&check(&kit_record("demo_wpe", LATCH), "GATE", "fall", "latch_gate_fall", Some(kit_models())));
    assert!(stdout.contains("from !D&GATE&!Q (output held, demo_wpe)"), "{stdout}");
}

#[test]
fn inverter_agrees_with_its_output_switching() {
    let stdout = passes(&check(&kit_record("nominal", INV), "A", "fall", "inverter_fall", Some(kit_models())));
    assert!(stdout.contains("from A (output switching, nominal)"), "{stdout}");
}

// ----------------------------------------------------------------------
// The limit, on the small inverter's record with its written value moved
// ----------------------------------------------------------------------

fn small_models() -> String {
    format!("{SMALL}/models.lib.spice")
}

/// The small inverter's record at nominal.
fn small_record() -> &'static Path {
    static RECORD: OnceLock<PathBuf> = OnceLock::new();
    RECORD.get_or_init(|| {
        let folder = scratch("capacitance_check", "small_records");
        let output = characterise(&format!("{SMALL}/{SMALL_INV}.toml"), &folder, SMALL_INV)
            .args(["--models", &small_models(), "--netlist", &format!("{SMALL}/cells.spice")])
            .args(["--lef", &format!("{SMALL}/nokit.lef"), "--extracted", &format!("{SMALL}/extracted.spice")])
            .output()
            .unwrap();
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        folder.join(format!("records/nominal/{SMALL_INV}.json"))
    })
}

#[test]
fn written_value_just_past_five_percent_fails_on_both_sides() {
    let record = CellRecord::read(small_record()).unwrap();
    let files = KitArgs {
        netlist: Some(format!("{SMALL}/cells.spice").into()),
        models: Some(small_models().into()),
        section: "tt".to_string(),
    };
    let setup = files.setup().unwrap();
    let folder = scratch("capacitance_check", "limit");
    let checked = capacitance_check::check(&folder.join("run"), &setup, &record, "A", Edge::Rise).unwrap();

    // C0 takes Q = C V = 1 pF x 1.8 V = 1.8 pC over the sweep; the gates add under 1 % (a few fF)
    assert!((checked.small_signal_c - 1.8e-12).abs() <= 0.01 * 1.8e-12, "{checked:?}");

    // a written charge of small-signal / k differs from the small-signal one by k - 1
    for (ratio, passing) in [(1.0499, true), (1.0501, false), (0.9501, true), (0.9499, false)] {
        let mut moved = record.clone();
        moved.capacitance.pins[0].rise.value = checked.small_signal_c / (ratio * 1e-12 * 1.8);
        let moved_path = folder.join(format!("moved_{ratio}.json"));
        moved.write(&moved_path).unwrap();
        let output = check(&moved_path, "A", "rise", &format!("limit_{ratio}"), Some(&small_models()));
        if passing {
            passes(&output);
        } else {
            fails_with(&output, "beyond 5 %");
        }
    }
}

#[test]
fn small_inverter_agrees_on_both_edges() {
    for edge in ["rise", "fall"] {
        let stdout = passes(&check(small_record(), "A", edge, &format!("small_{edge}"), Some(&small_models())));
        let from = if edge == "rise" { "!A" } else { "A" };
        assert!(stdout.contains(&format!("from {from} (output switching, nominal)")), "{stdout}");
    }
}

/// Without --models the check takes the kit's combined library.
#[test]
fn models_default_to_the_kit_combined_library() {
    let setup = KitArgs { netlist: None, models: None, section: "tt".to_string() }.setup().unwrap();
    assert_eq!(text::shown(&setup.models), "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice");
}

// ----------------------------------------------------------------------
// Missing and garbled inputs
// ----------------------------------------------------------------------

#[test]
fn missing_record_fails() {
    fails_with(&check(Path::new(&format!("{CASES}/nokit.json")), "D", "rise", "missing_record", None), "reading record");
}

#[test]
fn garbled_record_fails() {
    fails_with(&check(Path::new(&format!("{CASES}/garbled.json")), "D", "rise", "garbled_record", None), "parsing record");
}

#[test]
fn missing_pin_fails() {
    let path = Path::new(CASES).join("dlxtp_1_six.json");
    fails_with(&check(&path, "Q", "rise", "output_pin", None), "has no capacitance for pin Q (pins: D GATE)");
    fails_with(&check(&path, "NOKIT", "fall", "unknown_pin", None), "has no capacitance for pin NOKIT");
    fails_with(&check(&path, "D", "sideways", "unknown_edge", None), "neither rise nor fall");
}

#[test]
fn record_whose_state_is_missing_fails() {
    // the one state of this record is D&!GATE&Q, and D rises from !D&!GATE&!Q
    let path = Path::new(CASES).join("dlxtp_1_one.json");
    fails_with(&check(&path, "D", "rise", "missing_state", None), "has no state !D&!GATE&!Q");
}
