// ----------------------------------------------------------------------
// direct_wpe.rs  Direct runs and WPE hand check under a scenario
// ----------------------------------------------------------------------

mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

use alder_leak::characterise::record::{Capacitance, CellRecord, Corner, StateRecord};
use alder_leak::report::direct::{self, Alterations, Measured, Probe, Setup};
use alder_leak::report::direct_runs::{NETLIST, STATE_HEADINGS};
use alder_leak::report::direct_wpe;
use alder_leak::report::text;
use alder_leak::spice::models::section_lines;
use alder_leak::wpe::scenario::{Polarity, Scenario};

use common::{csv_row, fails_with, kit_models, scratch, state_csv};

const SCENARIO: &str = "tests/cases/direct_wpe/direct_p3.toml";
const INV: &str = "sky130_fd_sc_hd__inv_1";

// BSIM4 stand-ins of inv_1 and dlxtp_1, whose transistors and device names are placed as the
// kit's are, on a model library that loads in milliseconds
const SMALL_MODELS: &str = "tests/cases/small_direct/models.lib";
const SMALL_NETLIST: &str = "tests/cases/small_direct/bsim4_cells.spice";

/// Thermal voltage kT/q at 25 C, in V.
const THERMAL_V: f64 = 8.617333e-5 * 298.15;

/// The scenario's shifts of inv_1, kvth0we (sca + web scb + wec scc) from direct_p3.toml:
/// 12e-3 * (3.5 + 25 * 4e-3 + 400 * 5e-5) for the pMOS, 4e-3 * (3.5 + 20 * 3e-3 + 300 * 6e-5)
/// for the nMOS.
const PMOS_SHIFT_V: f64 = 43.44e-3;
const NMOS_SHIFT_V: f64 = 14.31e-3;

fn setup() -> Setup {
    Setup {
        models: text::existing(Path::new(SMALL_MODELS)).unwrap(),
        section: "tt".to_string(),
        netlist: text::existing(Path::new(SMALL_NETLIST)).unwrap(),
    }
}

/// The kit's netlist, with the tt section of its combined model library in a file of its own.
fn kit_setup(folder: &Path) -> Setup {
    Setup { models: kit_models(folder), section: "tt".to_string(), netlist: text::kit_file(&None, NETLIST).unwrap() }
}

fn scenario() -> Scenario {
    Scenario::read(Path::new(SCENARIO)).unwrap()
}

// ----------------------------------------------------------------------
// inv_1 records made from direct runs
// ----------------------------------------------------------------------

fn vector(high: bool) -> BTreeMap<String, bool> {
    [("A".to_string(), high)].into_iter().collect()
}

fn state(high: bool) -> StateRecord {
    StateRecord {
        when: if high { "A" } else { "!A" }.to_string(),
        inputs: vector(high),
        stored: !high,
        sequence: if high { vec![vector(false), vector(true)] } else { vec![vector(false)] },
        currents: BTreeMap::new(),
        power_w: 0.0,
        value: 0.0,
        output_v: [0.0, 0.0],
        windows: Vec::new(),
    }
}

/// inv_1 with A low and A high, labelled with `scenario`, currents not yet filled.
fn skeleton(scenario: Option<&Scenario>) -> CellRecord {
    CellRecord {
        cell: INV.to_string(),
        scenario: scenario.map_or("nominal".to_string(), |scenario| scenario.name.clone()),
        scenario_file: scenario.map(|scenario| scenario.path.display().to_string()),
        scenario_sha256: scenario.map(|scenario| scenario.sha256.clone()),
        shifts: Vec::new(),
        corner: Corner { name: "tt_025C_1v80".into(), process: "tt".into(), voltage: 1.8, temperature: 25.0 },
        models: String::new(),
        section: "tt".into(),
        netlist: String::new(),
        ngspice: "ngspice-45".into(),
        leakage_power_unit: "1nW".into(),
        output: "Y".into(),
        combinational: true,
        inputs: vec!["A".into()],
        step_time_s: 20e-9,
        edge_time_s: 0.1e-9,
        states: vec![state(false), state(true)],
        cell_leakage_power: 0.0,
        capacitive_load_unit: "1pf".into(),
        capacitance: Capacitance { rule: String::new(), ramp_time_s: 1e-9, settle_time_s: 20e-9, max_step_s: 20e-12, netlist: String::new(), shifts: Vec::new(), pins: Vec::new() },
        plain_capacitance: None,
        extracted_states: Vec::new(),
    }
}

fn probes(record: &CellRecord) -> Vec<Probe> {
    (0..record.states.len()).map(|index| Probe::from_record(record, index).unwrap()).collect()
}

fn filled(mut record: CellRecord, measured: &[Measured]) -> CellRecord {
    for (state, figures) in record.states.iter_mut().zip(measured) {
        state.currents = figures.currents.clone();
        state.power_w = figures.power_w;
        state.value = figures.power_w * 1e9;
        state.output_v = [figures.transient_output_v, figures.output_v];
    }
    record.cell_leakage_power = record.states.iter().map(|state| state.value).sum::<f64>() / 2.0;
    record
}

/// A one-cell library holding the record's values, in pW.
fn liberty(record: &CellRecord) -> String {
    let mut text = String::from(
        "/* Test input written by the direct_wpe test from direct runs, not a characterised library */\n\
         library (\"test_inv_1\") {\n    delay_model : \"table_lookup\";\n    time_unit : \"1ns\";\n\
         \x20   voltage_unit : \"1V\";\n    current_unit : \"1mA\";\n    leakage_power_unit : \"1pW\";\n\
         \x20   capacitive_load_unit (1.0, \"pf\");\n    nom_process : 1.0;\n    nom_voltage : 1.8;\n\
         \x20   nom_temperature : 25.0;\n    operating_conditions (\"tt_025C_1v80\") {\n        process : 1.0;\n\
         \x20       temperature : 25.0;\n        voltage : 1.8;\n    }\n",
    );
    text += &format!("    cell (\"{INV}\") {{\n");
    for state in &record.states {
        text += &format!(
            "        leakage_power () {{\n            value : {:.6};\n            when : \"{}\";\n            related_pg_pin : VPWR;\n        }}\n",
            state.power_w * 1e12,
            state.when
        );
    }
    text += &format!("        cell_leakage_power : {:.6};\n    }}\n}}\n", record.cell_leakage_power * 1e3);
    text
}

/// Scenario text with the nMOS and pMOS numbers of inv_1 exchanged, device and placement.
fn exchanged_text() -> String {
    let text = std::fs::read_to_string(SCENARIO).unwrap();
    text.replace("[device.sky130_fd_pr__nfet_01v8]", "[device.SWAP]")
        .replace("[device.sky130_fd_pr__pfet_01v8_hvt]", "[device.sky130_fd_pr__nfet_01v8]")
        .replace("[device.SWAP]", "[device.sky130_fd_pr__pfet_01v8_hvt]")
        .replace("[cell.sky130_fd_sc_hd__inv_1.nmos]", "[cell.sky130_fd_sc_hd__inv_1.SWAP]")
        .replace("[cell.sky130_fd_sc_hd__inv_1.transistor.X1]", "[cell.sky130_fd_sc_hd__inv_1.transistor.X0]")
        .replace("[cell.sky130_fd_sc_hd__inv_1.SWAP]", "[cell.sky130_fd_sc_hd__inv_1.pmos]")
}

/// Records and libraries in the layout the Makefile uses, with the files they were run on.
struct Built {
    folder: PathBuf,
    setup: Setup,
    nominal: CellRecord,
    shifted: CellRecord,
}

impl Built {
    fn record(&self, scenario: &str) -> PathBuf {
        self.folder.join(format!("records/{scenario}/{INV}.json"))
    }

    fn cells(&self, scenario: &str) -> PathBuf {
        self.folder.join(format!("cells/{scenario}"))
    }

    /// --netlist and --models of the files the records were run on.
    fn files(&self) -> Vec<String> {
        vec![
            "--netlist".to_string(),
            self.setup.netlist.display().to_string(),
            "--models".to_string(),
            self.setup.models.display().to_string(),
        ]
    }
}

fn write(built_folder: &Path, scenario: &str, record: &CellRecord) {
    let records = built_folder.join(format!("records/{scenario}"));
    let cells = built_folder.join(format!("cells/{scenario}"));
    std::fs::create_dir_all(&records).unwrap();
    std::fs::create_dir_all(&cells).unwrap();
    record.write(&records.join(format!("{INV}.json"))).unwrap();
    std::fs::write(cells.join(format!("{INV}.lib")), liberty(record)).unwrap();
}

/// inv_1 at nominal, under the test scenario, and under the exchanged scenario labelled
/// as the test scenario (what the planted exchange in the shift function would write). The
/// shifted records run beside the other two, two runs at most at once.
fn build(folder: PathBuf, setup: Setup) -> Built {
    let scenario = scenario();
    let both = [Polarity::Nmos, Polarity::Pmos];
    let exchanged_file = folder.join("exchanged/direct_p3.toml");
    std::fs::create_dir_all(exchanged_file.parent().unwrap()).unwrap();
    std::fs::write(&exchanged_file, exchanged_text()).unwrap();
    let exchanged_scenario = Scenario::read(&exchanged_file).unwrap();

    let run = |name: &str, shift: Option<&Scenario>, label: Option<&Scenario>| {
        let record = skeleton(label);
        let run_folder = folder.join("run").join(name);
        let measured = match shift {
            None => direct::measure(&run_folder, &setup, INV, &probes(&record)),
            Some(shift) => direct_wpe::measure_scenario(&run_folder, &setup, INV, &probes(&record), shift, &both),
        };
        let record = filled(record, &measured.unwrap());
        write(&folder, name, &record);
        record
    };
    let (nominal, shifted) = std::thread::scope(|scope| {
        let shifted = scope.spawn(|| run("direct_p3", Some(&scenario), Some(&scenario)));
        let nominal = run("nominal", None, None);
        run("exchanged", Some(&exchanged_scenario), Some(&scenario));
        (nominal, shifted.join().unwrap())
    });

    Built { folder, setup, nominal, shifted }
}

/// inv_1 built on the BSIM4 stand-in.
fn built() -> &'static Built {
    static BUILT: OnceLock<Built> = OnceLock::new();
    BUILT.get_or_init(|| build(scratch("direct_wpe", "built"), setup()))
}

/// inv_1 built on the kit's netlist and models, six ngspice runs shared by the kit checks.
fn kit_built() -> &'static Built {
    static BUILT: OnceLock<Built> = OnceLock::new();
    BUILT.get_or_init(|| {
        let folder = scratch("direct_wpe", "kit_built");
        let setup = kit_setup(&folder);
        build(folder, setup)
    })
}

fn tool(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_alder-leak")).args(arguments).output().unwrap()
}

/// The hand check on the files that `built` was run on.
fn hand_check(built: &Built, nominal: &Path, record: &Path, scenario: &str, run: &Path) -> Output {
    let mut arguments = vec![
        "wpe-hand-check".to_string(),
        "--nominal".to_string(),
        nominal.display().to_string(),
        "--record".to_string(),
        record.display().to_string(),
        "--scenario".to_string(),
        scenario.to_string(),
        "--run-dir".to_string(),
        run.display().to_string(),
    ];
    arguments.extend(built.files());
    let arguments: Vec<&str> = arguments.iter().map(String::as_str).collect();
    tool(&arguments)
}

fn channel(record: &CellRecord, polarity: Polarity) -> f64 {
    let high = polarity == Polarity::Pmos;
    let state = record.states.iter().find(|state| state.inputs["A"] == high).unwrap();
    match polarity {
        Polarity::Pmos => -state.currents["VPWR"],
        Polarity::Nmos => state.currents["VGND"],
    }
}

// ----------------------------------------------------------------------
// Decks
// ----------------------------------------------------------------------

/// Transient and operating-point decks of inv_1's two states, and its transistor count.
fn decks(scenario: Option<&Scenario>) -> (String, String, usize) {
    let probes = probes(&skeleton(None));
    let (transient, alterations, transistors) = transient_deck(scenario, &probes);
    let setup = setup();
    let mut ports = BTreeMap::new();
    ports.insert(INV.to_string(), direct::read_ports(&setup.netlist, INV).unwrap());
    let settled: Vec<BTreeMap<String, f64>> =
        (0..probes.len()).map(|index| [(format!("v(s{}_y)", index + 1), 0.9)].into_iter().collect()).collect();
    let operating_point =
        direct::operating_point_deck(&setup, "test", &probes, &ports, &settled, &alterations).unwrap();
    (transient, operating_point, transistors)
}

fn transient_deck(scenario: Option<&Scenario>, probes: &[Probe]) -> (String, Alterations, usize) {
    let cell = probes[0].cell.as_str();
    let setup = setup();
    let mut ports = BTreeMap::new();
    ports.insert(cell.to_string(), direct::read_ports(&setup.netlist, cell).unwrap());
    let transistors = direct_wpe::read_transistors(&setup.netlist, probes).unwrap();
    let alterations = match scenario {
        Some(scenario) => {
            direct_wpe::scenario_alterations(scenario, probes, &transistors, &[Polarity::Nmos, Polarity::Pmos]).unwrap()
        }
        None => Alterations::none(),
    };
    let transient = direct::transient_deck(&setup, "test", probes, &ports, &alterations).unwrap();
    (transient, alterations, transistors[cell].len())
}

/// Lines of the control block before its analysis line.
fn before_analysis(deck: &str, analysis: &str) -> Vec<String> {
    let control = deck.split(".control\n").nth(1).unwrap();
    control.lines().take_while(|line| !line.starts_with(analysis)).map(str::to_string).collect()
}

#[test]
fn scenario_deck_alters_every_transistor_of_every_instance() {
    let scenario = scenario();
    let (transient, operating_point, count) = decks(Some(&scenario));
    assert_eq!(count, 2);
    for (deck, analysis) in [(&transient, "tran "), (&operating_point, "op")] {
        assert!(deck.contains(".param wpe_kvth0we_nfet_01v8=4e-3 wpe_web_nfet_01v8=2e1 wpe_wec_nfet_01v8=3e2\n"), "{deck}");
        assert!(deck.contains(".csparam wpe_kvth0we_nfet_01v8=wpe_kvth0we_nfet_01v8 wpe_web_nfet_01v8=wpe_web_nfet_01v8"), "{deck}");
        assert!(deck.contains(".param wpe_sca_inv_1_x1=3.5e0 wpe_scb_inv_1_x1=4e-3 wpe_scc_inv_1_x1=5e-5\n"), "{deck}");
        assert!(deck.contains(".csparam wpe_sca_inv_1_x1=wpe_sca_inv_1_x1 "), "{deck}");

        let lines = before_analysis(deck, analysis);
        let pairs: Vec<&[String]> = lines[2..].chunks(2).collect();
        assert_eq!(pairs.len(), 4, "{lines:?}");
        for (index, pair) in pairs.iter().enumerate() {
            let instance = index / 2 + 1;
            let (transistor, device, sign) =
                if index % 2 == 0 { ("x0", "nfet_01v8", '+') } else { ("x1", "pfet_01v8_hvt", '-') };
            let name = format!("@m.x{instance}.{transistor}.msky130_fd_pr__{device}[delvto]");
            assert_eq!(pair[0], format!("let nominal = {name}"));
            assert!(pair[1].starts_with(&format!("alter {name} = nominal {sign} wpe_kvth0we_{device}*(")), "{}", pair[1]);
        }
    }
}

/// The stand-in latch holds ten transistors: five nMOS, two of them special_nfet_01v8 pass
/// devices, and five hvt pMOS. Each of the six instances takes ten pairs, five raising with +.
#[test]
fn scenario_deck_of_a_latch_holds_one_pair_a_transistor() {
    let scenario = scenario();
    let record = CellRecord::read(Path::new("tests/cases/report/dlxtp_1_six.json")).unwrap();
    let (transient, _, count) = transient_deck(Some(&scenario), &probes(&record));
    assert_eq!(count, 10);
    let instances = record.states.len();
    let lines = before_analysis(&transient, "tran ");
    assert_eq!(lines.iter().filter(|line| line.starts_with("let nominal = @m.x")).count(), instances * count);
    let alters: Vec<&String> = lines.iter().filter(|line| line.starts_with("alter ")).collect();
    assert_eq!(alters.len(), instances * count);
    assert_eq!(alters.iter().filter(|line| line.contains(" = nominal + ")).count(), instances * 5);
    assert_eq!(alters.iter().filter(|line| line.contains(" = nominal - ") && line.contains("pfet_01v8_hvt")).count(), instances * 5);
    assert_eq!(alters.iter().filter(|line| line.contains("special_nfet_01v8[delvto] = nominal + wpe_kvth0we_special_nfet_01v8*")).count(), instances * 2);
}

#[test]
fn nominal_deck_holds_no_parameter_or_alter() {
    // the small library's own model names start with wpe_, so its section is left out
    let models = section_lines(&setup().models, "tt").unwrap();
    let (transient, operating_point, _) = decks(None);
    for deck in [transient, operating_point] {
        assert!(deck.contains(&models), "{deck}");
        let deck = deck.replace(&models, "");
        for word in [".param", ".csparam", "let ", "alter ", "wpe_"] {
            assert!(!deck.contains(word), "{word} in:\n{deck}");
        }
    }
}

#[test]
fn scenario_lacking_a_transistor_or_device_type_fails_before_any_run() {
    let folder = scratch("direct_wpe", "lacking");
    let text = std::fs::read_to_string(SCENARIO).unwrap();
    for (name, edited, expected) in [
        ("transistor", text.replace("[cell.sky130_fd_sc_hd__inv_1.nmos]", "[cell.sky130_fd_sc_hd__inv_1.transistor.X1]")
            .replacen("[cell.sky130_fd_sc_hd__inv_1.transistor.X1]", "[cell.sky130_fd_sc_hd__inv_1.pmos]", 1),
         "gives no values for sky130_fd_sc_hd__inv_1 X0"),
        ("device", text.replace("[device.sky130_fd_pr__pfet_01v8_hvt]", "[device.sky130_fd_pr__pfet_01v8]"),
         "no parameters for device type sky130_fd_pr__pfet_01v8_hvt"),
    ] {
        let file = folder.join(name).join("direct_p3.toml");
        std::fs::create_dir_all(file.parent().unwrap()).unwrap();
        std::fs::write(&file, edited).unwrap();
        let scenario = Scenario::read(&file).unwrap();
        let record = skeleton(Some(&scenario));
        let run = folder.join(name).join("run");
        let error = direct_wpe::measure_scenario(&run, &setup(), INV, &probes(&record), &scenario, &[Polarity::Nmos, Polarity::Pmos])
            .unwrap_err();
        assert!(format!("{error:#}").contains(expected), "{error:#}");
        assert!(!run.exists(), "a run folder was made for {name}");
    }
}

// ----------------------------------------------------------------------
// Runs on inv_1
// ----------------------------------------------------------------------

/// An off channel current goes as exp(-dVth / (n kT/q)), so with a slope factor n between 1 and
/// 2 the ratio lies between exp(-dVth / 25.69 mV) and exp(-dVth / 51.38 mV): 0.184 to 0.429 for
/// the pMOS's 43.44 mV and 0.573 to 0.757 for the nMOS's 14.31 mV.
fn shift_lowers_each_off_channel_current(built: &Built) {
    for (polarity, shift) in [(Polarity::Pmos, PMOS_SHIFT_V), (Polarity::Nmos, NMOS_SHIFT_V)] {
        let nominal = channel(&built.nominal, polarity);
        let shifted = channel(&built.shifted, polarity);
        assert!(nominal > 0.0 && shifted > 0.0, "{} {nominal} {shifted}", polarity.name());
        assert!(shifted < nominal, "{} channel {shifted} A shifted against {nominal} A nominal", polarity.name());
        let ratio = shifted / nominal;
        let (least, most) = ((-shift / THERMAL_V).exp(), (-shift / (2.0 * THERMAL_V)).exp());
        assert!(ratio > least && ratio < most, "{} ratio {ratio} outside {least} to {most}", polarity.name());
    }
}

#[test]
fn positive_shift_lowers_each_off_channel_current() {
    shift_lowers_each_off_channel_current(built());
}

#[test]
fn positive_shift_lowers_each_off_channel_current_of_the_kit() {
    shift_lowers_each_off_channel_current(kit_built());
}

#[test]
fn one_polarity_run_moves_only_its_own_device() {
    let built = built();
    let scenario = scenario();
    let folder = scratch("direct_wpe", "one_polarity");
    let record = skeleton(Some(&scenario));
    for polarity in [Polarity::Pmos, Polarity::Nmos] {
        let index = record.states.iter().position(|state| state.inputs["A"] == (polarity == Polarity::Pmos)).unwrap();
        let probe = Probe::from_record(&record, index).unwrap();
        let own = direct_wpe::measure_one_polarity(&folder.join("own"), &setup(), &probe, &scenario, polarity).unwrap();
        let other_polarity = if polarity == Polarity::Pmos { Polarity::Nmos } else { Polarity::Pmos };
        let other = direct_wpe::measure_one_polarity(&folder.join("other"), &setup(), &probe, &scenario, other_polarity).unwrap();
        for supply in direct::SUPPLIES {
            assert!(own.currents.contains_key(supply) && other.currents.contains_key(supply), "{supply}");
        }

        let mut own_record = skeleton(None);
        own_record.states[index].currents = own.currents.clone();
        let mut other_record = skeleton(None);
        other_record.states[index].currents = other.currents.clone();
        let both = channel(&built.shifted, polarity);
        let nominal = channel(&built.nominal, polarity);
        let own_channel = channel(&own_record, polarity);
        let other_channel = channel(&other_record, polarity);
        // The off device's own shift gives the whole move, the on device's none of it
        assert!((own_channel / both - 1.0).abs() < 0.01, "{} own {own_channel} both {both}", polarity.name());
        assert!((other_channel / nominal - 1.0).abs() < 0.01, "{} other {other_channel} nominal {nominal}", polarity.name());
    }
}

#[test]
fn hand_check_passes_on_direct_records() {
    let built = kit_built();
    let run = scratch("direct_wpe", "hand_check_pass");
    let output = hand_check(built, &built.record("nominal"), &built.record("direct_p3"), SCENARIO, &run);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{stdout}{}", String::from_utf8_lossy(&output.stderr));
    let lines: Vec<&str> = stdout.lines().collect();
    assert_eq!(lines.len(), 4, "{stdout}");
    assert!(lines[0].starts_with(&format!("Scenario direct_p3, file {SCENARIO}, SHA-256 {}", scenario().sha256)), "{stdout}");
    assert!(lines[1].starts_with("pMOS channel ratio ") && lines[1].contains("dVth 43.44 mV"), "{stdout}");
    assert!(lines[2].starts_with("nMOS channel ratio ") && lines[2].contains("dVth 14.31 mV"), "{stdout}");
    assert_eq!(lines[3], "WPE hand check passes: 2 polarities within 5 %");
}

#[test]
fn hand_check_fails_on_exchanged_shift() {
    let built = kit_built();
    let run = scratch("direct_wpe", "hand_check_exchanged");
    let output = hand_check(built, &built.record("nominal"), &built.record("exchanged"), SCENARIO, &run);
    fails_with(&output, "WPE hand check fails: pMOS +");
    fails_with(&output, "nMOS -");
}

#[test]
fn hand_check_fails_on_missing_state_current_or_garbled_record() {
    let built = built();
    let folder = scratch("direct_wpe", "hand_check_inputs");
    let nominal = built.record("nominal");

    let mut lacking_state = built.shifted.clone();
    lacking_state.states.retain(|state| !state.inputs["A"]);
    let mut lacking_current = built.shifted.clone();
    lacking_current.states[0].currents.remove("VGND");
    let mut nominal_as_shifted = built.nominal.clone();
    nominal_as_shifted.scenario = "direct_p3".into();
    for (name, record, expected) in [
        ("state", lacking_state, "has no state with A high"),
        ("current", lacking_current, "state !A has no VGND current"),
        ("unlabelled", nominal_as_shifted, "no scenario file is recorded, no scenario SHA-256 is recorded"),
    ] {
        let path = folder.join(format!("{name}.json"));
        record.write(&path).unwrap();
        fails_with(&hand_check(built, &nominal, &path, SCENARIO, &folder.join("run")), expected);
        assert!(!folder.join("run").exists(), "{name} ran ngspice");
    }

    let garbled = folder.join("garbled.json");
    let text = std::fs::read_to_string(built.record("direct_p3")).unwrap();
    std::fs::write(&garbled, text.replacen("\"VGND\":", "\"VGND\"", 1)).unwrap();
    fails_with(&hand_check(built, &nominal, &garbled, SCENARIO, &folder.join("run")), "parsing record");
    fails_with(&hand_check(built, &garbled, &built.record("direct_p3"), SCENARIO, &folder.join("run")), "parsing record");
    let missing = folder.join("nokit.json");
    fails_with(&hand_check(built, &missing, &built.record("direct_p3"), SCENARIO, &folder.join("run")), "reading record");
}

// ----------------------------------------------------------------------
// Direct-run report under the scenario
// ----------------------------------------------------------------------

/// The direct-run check on the files that `built` was run on.
fn direct_runs(built: &Built, record: &Path, liberty_dir: &Path, report: &Path, run: &Path, scenario: Option<&str>) -> Output {
    let mut arguments = vec![
        "direct-runs".to_string(),
        record.display().to_string(),
        "--liberty-dir".to_string(),
        liberty_dir.display().to_string(),
        "--report".to_string(),
        report.display().to_string(),
        "--csv".to_string(),
        report.with_extension("csv").display().to_string(),
        "--run-dir".to_string(),
        run.display().to_string(),
    ];
    if let Some(scenario) = scenario {
        arguments.extend(["--scenario".to_string(), scenario.to_string()]);
    }
    arguments.extend(built.files());
    let arguments: Vec<&str> = arguments.iter().map(String::as_str).collect();
    tool(&arguments)
}

#[test]
fn direct_runs_under_the_scenario_pass_and_name_it() {
    let built = built();
    let folder = scratch("direct_wpe", "direct_runs");
    let report = folder.join("direct_runs_direct_p3.md");
    let output = direct_runs(built, &built.record("direct_p3"), &built.cells("direct_p3"), &report, &folder.join("run"), Some(SCENARIO));
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = std::fs::read_to_string(&report).unwrap();
    let first = format!("Scenario direct_p3, file `{SCENARIO}`, SHA-256 {}.\n\nGenerated by", scenario().sha256);
    assert!(text.starts_with(&first), "{text}");
    assert!(text.contains("only the rail bound can see a wrong shift"), "{text}");
    assert!(text.contains(&format!("--scenario {SCENARIO}")), "{text}");
    assert!(folder.join(format!("run/direct_p3/{INV}/op.sp")).is_file());
    let deck = std::fs::read_to_string(folder.join(format!("run/direct_p3/{INV}/op.sp"))).unwrap();
    assert!(deck.contains("alter @m.x2.x1.msky130_fd_pr__pfet_01v8_hvt[delvto] = nominal - "), "{deck}");

    let table = state_csv(&report.with_extension("csv"), &STATE_HEADINGS);
    assert_eq!(table.rows.len(), 2, "{:?}", table.rows);
    for when in ["!A", "A"] {
        assert_eq!(csv_row(&table, INV, when)[8], "pass");
    }
    assert!(text.contains("Every state of every cell passes."), "{text}");

    // The exchanged records fail on a rail, in the report and on the terminal
    let output = direct_runs(built, &built.record("exchanged"), &built.cells("exchanged"), &report, &folder.join("run"), Some(SCENARIO));
    fails_with(&output, "2 of 2 states fail");
    let text = std::fs::read_to_string(&report).unwrap();
    let fault = |when: &str| text.lines().find(|line| line.starts_with(&format!("- {INV} {when}: "))).unwrap_or("").to_string();
    assert!(fault("A").contains("VPWR "), "{text}");
    assert!(fault("!A").contains("VGND "), "{text}");
    let table = state_csv(&report.with_extension("csv"), &STATE_HEADINGS);
    for when in ["!A", "A"] {
        let row = csv_row(&table, INV, when);
        assert_eq!(row[8], "fail");
        let fields = |line: &str| line.trim_matches('|').split('|').map(|field| field.trim().to_string()).collect::<Vec<_>>();
        assert!(text.lines().any(|line| fields(line) == row), "{when} row {row:?} not in the report:\n{text}");
    }
}

#[test]
fn record_hash_differing_from_the_file_fails_naming_both() {
    let built = built();
    let folder = scratch("direct_wpe", "hash");
    let mut record = built.shifted.clone();
    let recorded = "0".repeat(64);
    record.scenario_sha256 = Some(recorded.clone());
    let records = folder.join("records");
    std::fs::create_dir_all(&records).unwrap();
    let path = records.join(format!("{INV}.json"));
    record.write(&path).unwrap();

    let expected = format!("scenario SHA-256 {recorded} differs from {} of the file given", scenario().sha256);
    let output = direct_runs(built, &path, &built.cells("direct_p3"), &folder.join("report.md"), &folder.join("run"), Some(SCENARIO));
    fails_with(&output, &expected);
    assert!(!folder.join("run").exists());
    fails_with(&hand_check(built, &built.record("nominal"), &path, SCENARIO, &folder.join("run")), &expected);

    let error = direct_wpe::check_record(&record, &scenario()).unwrap_err().to_string();
    assert!(error.contains(&recorded) && error.contains(&scenario().sha256), "{error}");
}

#[test]
fn record_name_or_file_differing_fails_naming_which() {
    let built = built();
    let scenario = scenario();
    assert!(direct_wpe::check_record(&built.shifted, &scenario).is_ok());

    let mut renamed = built.shifted.clone();
    renamed.scenario = "wpe_equal".into();
    let error = direct_wpe::check_record(&renamed, &scenario).unwrap_err().to_string();
    assert_eq!(error, format!("record of {INV}: scenario name wpe_equal differs from direct_p3 of the file given"));

    let mut moved = built.shifted.clone();
    moved.scenario_file = Some("scenarios/direct_p3.toml".into());
    let error = direct_wpe::check_record(&moved, &scenario).unwrap_err().to_string();
    assert!(error.contains("scenario file scenarios/direct_p3.toml differs from the file given"), "{error}");

    let mut absolute = built.shifted.clone();
    absolute.scenario_file = Some(std::fs::canonicalize(SCENARIO).unwrap().display().to_string());
    assert!(direct_wpe::check_record(&absolute, &scenario).is_ok());

    // A nominal record given with the scenario, and a scenario record given without one
    let folder = scratch("direct_wpe", "labels");
    let output = direct_runs(built, &built.record("nominal"), &built.cells("nominal"), &folder.join("a.md"), &folder.join("run"), Some(SCENARIO));
    fails_with(&output, "scenario name nominal differs from direct_p3 of the file given");
    let output = direct_runs(built, &built.record("direct_p3"), &built.cells("direct_p3"), &folder.join("b.md"), &folder.join("run"), None);
    fails_with(&output, "was made under scenario direct_p3, so it needs --scenario");
    assert!(!folder.join("run").exists());
}
