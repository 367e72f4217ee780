// ----------------------------------------------------------------------
// states.rs   State enumeration and sequences of the described cells
// ----------------------------------------------------------------------

use std::path::{Path, PathBuf};

use alder_leak::characterise::cell::Cell;
use alder_leak::characterise::states::Model;
use alder_leak::liberty::{expr, parser, typed};
use alder_leak::spice::netlist;

fn kit(relative: &str) -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for these tests");
    let path = Path::new(&root).join("sky130A").join(relative);
    assert!(path.is_file(), "kit file {} is missing", path.display());
    path
}

fn model(cell: &str) -> Model {
    let cell = Cell::read(Path::new(&format!("cells/{cell}.toml"))).unwrap();
    Model::new(&cell).unwrap()
}

#[test]
fn state_counts() {
    assert_eq!(model("sky130_fd_sc_hd__dfrtp_1").states().unwrap().len(), 12);
    assert_eq!(model("sky130_fd_sc_hd__dlxtp_1").states().unwrap().len(), 6);
}

#[test]
fn when_strings_mean_the_kit_states() {
    let library = parser::parse_file(&kit("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")).unwrap();
    for name in ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlxtp_1"] {
        let model = model(name);
        let kit_states = typed::cell_leakage(&library, name).unwrap().states;
        let ours: Vec<expr::Expr> = model
            .states()
            .unwrap()
            .iter()
            .map(|state| expr::parse(&model.when(state).unwrap()).unwrap())
            .collect();
        assert_eq!(ours.len(), kit_states.len(), "{name}");
        for when in &ours {
            let found = kit_states
                .iter()
                .filter(|state| expr::equivalent(state.when.as_ref().unwrap(), when))
                .count();
            assert_eq!(found, 1, "{name} {}", when.to_liberty());
        }
    }
}

#[test]
fn when_string_names_inputs_then_output() {
    let model = model("sky130_fd_sc_hd__dfrtp_1");
    let states = model.states().unwrap();
    let whens: Vec<String> = states.iter().map(|state| model.when(state).unwrap()).collect();
    assert!(whens.contains(&"RESET_B&CLK&D&Q".to_string()));
    assert!(whens.contains(&"!RESET_B&CLK&!D&!Q".to_string()));
    assert!(!whens.iter().any(|when| when.starts_with("!RESET_B") && when.ends_with("&Q")));
}

#[test]
fn sequences_reach_their_states_one_toggle_a_step() {
    for name in ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlxtp_1"] {
        let model = model(name);
        for state in model.states().unwrap() {
            let sequence = model.sequence(&state).unwrap();
            assert!(sequence[0].iter().all(|value| !value), "{name}: power-up vector all low");
            assert_eq!(sequence.last().unwrap(), &state.vector);
            let mut stored = model.forced(&sequence[0]).unwrap();
            for pair in sequence.windows(2) {
                let toggled = pair[0].iter().zip(&pair[1]).filter(|(a, b)| a != b).count();
                assert_eq!(toggled, 1, "{name}: one input a step");
                stored = model.next(&pair[0], &pair[1], stored).unwrap();
            }
            assert_eq!(stored, Some(state.stored), "{name} {}", model.when(&state).unwrap());
        }
    }
}

#[test]
fn flip_flop_captures_on_the_rising_edge_only() {
    let model = model("sky130_fd_sc_hd__dfrtp_1");
    // RESET_B, CLK, D
    let before = [true, false, true];
    let rising = [true, true, true];
    assert_eq!(model.next(&before, &rising, Some(false)).unwrap(), Some(true));
    assert_eq!(model.next(&rising, &before, Some(false)).unwrap(), Some(false));
    assert_eq!(model.next(&[true, true, false], &[false, true, false], Some(true)).unwrap(), Some(false));
}

#[test]
fn description_naming_a_missing_pin_fails() {
    let cell = Cell::read(Path::new("tests/cases/cells/dfrtp_1_wrong_pin.toml")).unwrap();
    let subcircuit = netlist::read_subcircuit(
        &kit("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
        "sky130_fd_sc_hd__dfrtp_1",
    )
    .unwrap();
    let error = cell.check_against(&subcircuit).unwrap_err();
    assert!(error.to_string().contains("DATA"), "{error}");
}

#[test]
fn garbled_descriptions_fail() {
    assert!(Cell::parse("cell = \"x\"\n", "garbled").is_err());
    let text = std::fs::read_to_string("cells/sky130_fd_sc_hd__dlxtp_1.toml").unwrap();
    assert!(Cell::parse(&text.replace("latch (IQ, IQ_N) {", "latch (IQ, IQ_N) {{"), "brace").is_err());
    assert!(Cell::parse(&text.replace("function = \"IQ\"", "function = \"IQ &\""), "function").is_err());
    let stray = Cell::parse(&text.replace("data_in : \"D\"", "data_in : \"DATA\""), "stray").unwrap();
    assert!(Model::new(&stray).is_err());
}

// ----------------------------------------------------------------------
// Cells without storage
// ----------------------------------------------------------------------

const INVERTER: &str = "cells/sky130_fd_sc_hd__inv_1.toml";

fn inverter_text() -> String {
    std::fs::read_to_string(INVERTER).unwrap()
}

#[test]
fn inverter_has_two_states_named_by_its_input() {
    let model = model("sky130_fd_sc_hd__inv_1");
    assert_eq!(model.output, "Y");
    let states = model.states().unwrap();
    let described: Vec<(String, bool, bool)> = states
        .iter()
        .map(|state| (model.when(state).unwrap(), state.stored, model.output_value(state).unwrap()))
        .collect();
    assert_eq!(described, [("!A".to_string(), true, true), ("A".to_string(), false, false)]);
}

#[test]
fn inverter_sequences_start_at_power_up() {
    let model = model("sky130_fd_sc_hd__inv_1");
    let states = model.states().unwrap();
    assert_eq!(model.sequence(&states[0]).unwrap(), [vec![false]]);
    assert_eq!(model.sequence(&states[1]).unwrap(), [vec![false], vec![true]]);
}

#[test]
fn inverter_when_strings_mean_the_kit_states() {
    let library = parser::parse_file(&kit("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")).unwrap();
    let name = "sky130_fd_sc_hd__inv_1";
    let model = model(name);
    let kit_states = typed::cell_leakage(&library, name).unwrap().states;
    let ours: Vec<expr::Expr> =
        model.states().unwrap().iter().map(|state| expr::parse(&model.when(state).unwrap()).unwrap()).collect();
    assert_eq!(ours.len(), kit_states.len());
    for when in &ours {
        let found = kit_states.iter().filter(|state| expr::equivalent(state.when.as_ref().unwrap(), when)).count();
        assert_eq!(found, 1, "{}", when.to_liberty());
    }
}

#[test]
fn inverter_matches_its_netlist_ports() {
    let cell = Cell::read(Path::new(INVERTER)).unwrap();
    assert!(cell.is_combinational());
    let subcircuit =
        netlist::read_subcircuit(&kit("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"), &cell.name).unwrap();
    cell.check_against(&subcircuit).unwrap();
}

#[test]
fn cell_without_storage_or_function_fails() {
    let text = inverter_text().replace("function = \"!A\"\n", "");
    let error = Cell::parse(&text, "no_function").unwrap_err().to_string();
    assert!(error.contains("output Y has no function"), "{error}");

    // a description built in code skips the reader's check
    let mut cell = Cell::read(Path::new(INVERTER)).unwrap();
    cell.pins[1].function = None;
    let error = Model::new(&cell).unwrap_err().to_string();
    assert!(error.contains("output Y has no function, and a cell without storage needs one"), "{error}");
}

#[test]
fn garbled_inverter_functions_fail() {
    let garbled = inverter_text().replace("function = \"!A\"", "function = \"!A &\"");
    let error = format!("{:#}", Cell::parse(&garbled, "garbled").unwrap_err());
    assert!(error.contains("function of Y"), "{error}");

    let stray = Cell::parse(&inverter_text().replace("function = \"!A\"", "function = \"!B\""), "stray").unwrap();
    let error = Model::new(&stray).unwrap_err().to_string();
    assert!(error.contains("function of Y names B, which is not an input"), "{error}");
}

#[test]
fn cell_without_storage_needs_one_output_and_an_input() {
    let second = inverter_text().replace(
        "# Supply pins",
        "[[pin]]\nname = \"Z\"\ndirection = \"output\"\nfunction = \"A\"\n\n# Supply pins",
    );
    let cell = Cell::parse(&second, "two_outputs").unwrap();
    let error = Model::new(&cell).unwrap_err().to_string();
    assert!(error.contains("needs exactly one output, found 2"), "{error}");

    let mut inputless = Cell::read(Path::new(INVERTER)).unwrap();
    inputless.pins.remove(0);
    let error = Model::new(&inputless).unwrap_err().to_string();
    assert!(error.contains("needs at least one input"), "{error}");
}
