// ----------------------------------------------------------------------
// hand_check.rs  Hand calculation of written leakage
// ----------------------------------------------------------------------


use alder_leak::characterise::record::{Capacitance, CellRecord, Corner, StateRecord};
use alder_leak::liberty::parser;
use alder_leak::report::hand_check::{check_cell, chosen_state, hand_power_w};

const LIBRARY: &str = include_str!("cases/hand_check/demo.lib");

fn state(when: &str, inputs: &[(&str, bool)], currents: &[(&str, f64)]) -> StateRecord {
    StateRecord {
        when: when.to_string(),
        inputs: inputs.iter().map(|(name, value)| (name.to_string(), *value)).collect(),
        stored: when.ends_with("&Q") && !when.ends_with("!Q"),
        sequence: Vec::new(),
        currents: currents.iter().map(|(name, value)| (name.to_string(), *value)).collect(),
        power_w: 0.0,
        value: 0.0,
        output_v: [0.0, 0.0],
        windows: Vec::new(),
    }
}

fn record(states: Vec<StateRecord>) -> CellRecord {
    CellRecord {
        cell: "demo_latch".to_string(),
        scenario: "nominal".to_string(),
        scenario_file: None,
        scenario_sha256: None,
        shifts: Vec::new(),
        corner: Corner { name: "tt_025C_1v80".into(), process: "tt".into(), voltage: 1.8, temperature: 25.0 },
        models: String::new(),
        section: "tt".into(),
        netlist: String::new(),
        ngspice: "ngspice-45".into(),
        leakage_power_unit: "1nW".into(),
        output: "Q".into(),
        combinational: false,
        inputs: vec!["D".into(), "GATE".into()],
        step_time_s: 20e-9,
        edge_time_s: 0.1e-9,
        states,
        cell_leakage_power: 0.015,
        capacitive_load_unit: "1pf".into(),
        capacitance: Capacitance { rule: String::new(), ramp_time_s: 1e-9, settle_time_s: 20e-9, max_step_s: 20e-12, netlist: String::new(), shifts: Vec::new(), pins: Vec::new() },
        plain_capacitance: None,
        extracted_states: Vec::new(),
    }
}

// 1.8 V x (1 pA + 10 pA + 1 fA + 1.2 fA) = 19.80396 pW, written as 0.019804 nW
fn high_state(scale: f64) -> StateRecord {
    state(
        "D&GATE&Q",
        &[("D", true), ("GATE", true)],
        &[("VPWR", -1e-12 * scale), ("VPB", -10e-12 * scale), ("VGND", 11e-12), ("VNB", 0.0),
          ("D", -0.001e-12 * scale), ("GATE", -0.0012e-12 * scale)],
    )
}

fn low_state() -> StateRecord {
    state("!D&!GATE&!Q", &[("D", false), ("GATE", false)],
          &[("VPWR", -1e-12), ("VPB", -4.66e-12), ("VGND", 5e-12), ("VNB", 0.0), ("D", 0.0), ("GATE", 0.0)])
}

#[test]
fn written_value_matches_hand_figure() {
    let library = parser::parse_str(LIBRARY, "demo.lib").unwrap();
    let power = hand_power_w(1.8, &high_state(1.0)).unwrap();
    assert!((power - 19.80396e-12).abs() < 1e-20, "{power}");
    let lines = check_cell(&library, &record(vec![low_state(), high_state(1.0)])).unwrap();
    assert_eq!(lines.len(), 2);
}

#[test]
fn doubled_currents_fail() {
    let library = parser::parse_str(LIBRARY, "demo.lib").unwrap();
    assert!(check_cell(&library, &record(vec![low_state(), high_state(2.0)])).is_err());
}

#[test]
fn reversed_current_sense_fails() {
    let library = parser::parse_str(LIBRARY, "demo.lib").unwrap();
    assert!(check_cell(&library, &record(vec![low_state(), high_state(-1.0)])).is_err());
}

#[test]
fn unit_off_by_a_thousand_fails() {
    let text = LIBRARY.replace("\"1nW\"", "\"1pW\"");
    let library = parser::parse_str(&text, "demo.lib").unwrap();
    assert!(check_cell(&library, &record(vec![low_state(), high_state(1.0)])).is_err());
}

#[test]
fn swapped_values_fail() {
    let text = LIBRARY.replace("0.019804", "SWAP").replace("0.010196", "0.019804").replace("SWAP", "0.010196");
    let library = parser::parse_str(&text, "demo.lib").unwrap();
    assert!(check_cell(&library, &record(vec![low_state(), high_state(1.0)])).is_err());
}

#[test]
fn cell_leakage_power_off_the_mean_fails() {
    let text = LIBRARY.replace("cell_leakage_power : 0.015;", "cell_leakage_power : 0.0151;");
    let library = parser::parse_str(&text, "demo.lib").unwrap();
    assert!(check_cell(&library, &record(vec![low_state(), high_state(1.0)])).is_err());
}

#[test]
fn state_missing_from_library_fails() {
    let text = LIBRARY.replace("D&GATE&Q", "D&GATE&!Q");
    let library = parser::parse_str(&text, "demo.lib").unwrap();
    let error = check_cell(&library, &record(vec![low_state(), high_state(1.0)])).unwrap_err();
    assert!(error.to_string().contains("0 leakage_power groups"), "{error}");
}

#[test]
fn missing_current_fails() {
    let mut high = high_state(1.0);
    high.currents.remove("GATE");
    assert!(hand_power_w(1.8, &high).is_err());
}

#[test]
fn chosen_state_has_most_inputs_high_in_either_order() {
    let first = record(vec![low_state(), high_state(1.0)]);
    let second = record(vec![high_state(1.0), low_state()]);
    assert_eq!(chosen_state(&first).unwrap().when, "D&GATE&Q");
    assert_eq!(chosen_state(&second).unwrap().when, "D&GATE&Q");
    assert!(chosen_state(&record(Vec::new())).is_err());
}
