// ----------------------------------------------------------------------
// capacitance_chooser.rs  State of each input pin's capacitance edge
// ----------------------------------------------------------------------

use std::path::Path;

use alder_leak::characterise::capacitance::{self, Choice, Edge, Method};
use alder_leak::characterise::cell::Cell;
use alder_leak::characterise::states::{Model, State};

fn model(path: &str) -> Model {
    Model::new(&Cell::read(Path::new(path)).unwrap()).unwrap()
}

fn cell_model(cell: &str) -> Model {
    model(&format!("cells/{cell}.toml"))
}

fn toggled(model: &Model, choice: &Choice) -> State {
    let index = model.inputs.iter().position(|input| *input == choice.pin).unwrap();
    let mut vector = choice.state.vector.clone();
    vector[index] = !vector[index];
    let stored = model.next(&choice.state.vector, &vector, Some(choice.state.stored)).unwrap().unwrap();
    State { vector, stored }
}

/// The edge leaves stored value and output alone, and no earlier state would have done.
fn assert_held_and_first(model: &Model, choice: &Choice) {
    let index = model.inputs.iter().position(|input| *input == choice.pin).unwrap();
    assert_eq!(choice.method, Method::OutputHeld);
    assert_eq!(choice.state.vector[index], choice.edge.starts_high(), "{choice:?}");
    let after = toggled(model, choice);
    assert_eq!(after, choice.after);
    assert_eq!(after.stored, choice.state.stored, "{choice:?}");
    assert_eq!(model.output_value(&after).unwrap(), model.output_value(&choice.state).unwrap(), "{choice:?}");

    let states = model.states().unwrap();
    let position = states.iter().position(|state| *state == choice.state).expect("an enumerated state");
    for earlier in &states[..position] {
        if earlier.vector[index] != choice.edge.starts_high() {
            continue;
        }
        let candidate = Choice { state: earlier.clone(), ..choice.clone() };
        let after = toggled(model, &candidate);
        let held = after.stored == earlier.stored
            && model.output_value(&after).unwrap() == model.output_value(earlier).unwrap();
        assert!(!held, "{} {} could start from the earlier state {earlier:?}", choice.pin, choice.edge.name());
    }
}

fn chosen(model: &Model) -> Vec<(String, &'static str, String)> {
    let mut rows = Vec::new();
    for pin in &model.inputs {
        for edge in Edge::BOTH {
            let choice = capacitance::choose(model, pin, edge).unwrap();
            assert_held_and_first(model, &choice);
            rows.push((pin.clone(), edge.name(), model.when(&choice.state).unwrap()));
        }
    }
    rows
}

#[test]
fn flip_flop_pins_hold_their_output() {
    let model = cell_model("sky130_fd_sc_hd__dfrtp_1");
    let rows = chosen(&model);
    let expected = [
        ("RESET_B", "rise", "!RESET_B&!CLK&!D&!Q"),
        ("RESET_B", "fall", "RESET_B&!CLK&!D&!Q"),
        ("CLK", "rise", "!RESET_B&!CLK&!D&!Q"),
        ("CLK", "fall", "!RESET_B&CLK&!D&!Q"),
        ("D", "rise", "!RESET_B&!CLK&!D&!Q"),
        ("D", "fall", "!RESET_B&!CLK&D&!Q"),
    ];
    let expected: Vec<(String, &str, String)> =
        expected.iter().map(|(pin, edge, when)| (pin.to_string(), *edge, when.to_string())).collect();
    assert_eq!(rows, expected);
    assert_eq!(capacitance::rule(&model), capacitance::HELD_RULE);
}

#[test]
fn latch_pins_hold_their_output() {
    let model = cell_model("sky130_fd_sc_hd__dlxtp_1");
    let rows = chosen(&model);
    let whens: Vec<&str> = rows.iter().map(|(_, _, when)| when.as_str()).collect();
    assert_eq!(whens, ["!D&!GATE&!Q", "D&!GATE&!Q", "!D&!GATE&!Q", "!D&GATE&!Q"]);

    // D with GATE high would carry the edge to Q, so no such state is taken
    for (pin, _, when) in &rows {
        if pin == "D" {
            assert!(when.contains("!GATE"), "{when}");
        }
    }
}

#[test]
fn inverter_is_measured_with_its_output_switching() {
    let model = cell_model("sky130_fd_sc_hd__inv_1");
    for (edge, when) in [(Edge::Rise, "!A"), (Edge::Fall, "A")] {
        let choice = capacitance::choose(&model, "A", edge).unwrap();
        assert_eq!(choice.method, Method::OutputSwitching);
        assert_eq!(model.when(&choice.state).unwrap(), when);
        assert_ne!(model.output_value(&choice.state).unwrap(), model.output_value(&choice.after).unwrap());
    }
    assert_eq!(capacitance::rule(&model), capacitance::SWITCHING_RULE);
}

#[test]
fn only_state_switching_the_output_is_refused() {
    // D high is one state only, and D falling moves Q from 0 to 1
    let model = model("tests/cases/capacitance/single_state.toml");
    let states = model.states().unwrap();
    assert_eq!(states.iter().filter(|state| state.vector[0]).count(), 1);
    let error = capacitance::choose(&model, "D", Edge::Fall).unwrap_err();
    assert!(error.to_string().contains("no state holds the stored value and Q while D falls"), "{error}");
    assert!(capacitance::choose(&model, "D", Edge::Rise).is_err());
}

#[test]
fn pin_whose_every_edge_reaches_the_output_is_refused() {
    let model = model("tests/cases/capacitance/xor_latch.toml");
    for edge in Edge::BOTH {
        let error = capacitance::choose(&model, "D", edge).unwrap_err();
        assert!(error.to_string().contains("no state holds"), "{error}");
        assert_held_and_first(&model, &capacitance::choose(&model, "GATE", edge).unwrap());
    }
}

#[test]
fn input_that_never_switches_a_cell_without_storage_is_refused() {
    let model = model("tests/cases/capacitance/unused_input.toml");
    assert_eq!(capacitance::choose(&model, "A", Edge::Rise).unwrap().method, Method::OutputSwitching);
    let error = capacitance::choose(&model, "B", Edge::Rise).unwrap_err();
    assert!(error.to_string().contains("B rises without switching X in every state"), "{error}");
    let error = capacitance::choose(&model, "C", Edge::Rise).unwrap_err();
    assert!(error.to_string().contains("C is not an input"), "{error}");
}
