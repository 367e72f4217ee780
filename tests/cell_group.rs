// ----------------------------------------------------------------------
// cell_group.rs  Written cell groups with and without storage
// ----------------------------------------------------------------------

mod common;

use std::path::Path;

use alder_leak::characterise::cell::Cell;
use alder_leak::characterise::library;
use alder_leak::characterise::record::CellRecord;
use alder_leak::liberty::{Group, Value};

const SUPPORT: &str = "tests/cases/kit_support";

fn record(cell: &str) -> CellRecord {
    CellRecord::read(Path::new(&format!("{SUPPORT}/{cell}.json"))).unwrap()
}

fn written_from(cell: &str, record: &CellRecord) -> anyhow::Result<Group> {
    let description = Cell::read(Path::new(&format!("cells/{cell}.toml"))).unwrap();
    library::cell_group(&description, 3.75, record)
}

fn written(cell: &str) -> Group {
    written_from(cell, &record(cell)).unwrap()
}

fn text(group: &Group, name: &str) -> Option<String> {
    group.attribute(name).map(|value| value.text().to_string())
}

#[test]
fn inverter_group_has_no_storage_and_its_function_on_y() {
    let group = written("sky130_fd_sc_hd__inv_1");
    assert_eq!(group.groups("ff").count() + group.groups("latch").count(), 0);

    let output = group.group("pin", "Y").expect("pin Y");
    assert_eq!(text(output, "direction").as_deref(), Some("output"));
    assert_eq!(text(output, "function").as_deref(), Some("!A"));
    let input = group.group("pin", "A").expect("pin A");
    assert_eq!(text(input, "direction").as_deref(), Some("input"));
    // 2.0576 and 2.0554 fF in the record, measured with the output switching
    assert_eq!(text(input, "capacitance").as_deref(), Some("0.0020565"));
    assert_eq!(text(input, "rise_capacitance").as_deref(), Some("0.0020576"));
    assert_eq!(text(input, "fall_capacitance").as_deref(), Some("0.0020554"));
    assert_eq!(group.groups("pin").count(), 2);

    // 0.6 and 4.0 in the made-up record
    let leakage: Vec<(Option<String>, Option<String>, Option<f64>)> = group
        .groups("leakage_power")
        .map(|state| {
            let value = state.attribute("value").and_then(Value::as_f64);
            (text(state, "when"), text(state, "related_pg_pin"), value)
        })
        .collect();
    assert_eq!(
        leakage,
        [
            (Some("!A".into()), Some("VPWR".into()), Some(0.6)),
            (Some("A".into()), Some("VPWR".into()), Some(4.0)),
        ]
    );
    assert_eq!(group.attribute("cell_leakage_power").and_then(Value::as_f64), Some(2.3));
    assert_eq!(group.groups("pg_pin").count(), 4);
}

#[test]
fn latch_group_keeps_its_storage() {
    // the record was written without the combinational field, as older records were
    let record_text = std::fs::read_to_string(format!("{SUPPORT}/sky130_fd_sc_hd__dlxtp_1.json")).unwrap();
    assert!(!record_text.contains("combinational"));
    assert!(!CellRecord::read(Path::new(&format!("{SUPPORT}/sky130_fd_sc_hd__dlxtp_1.json"))).unwrap().combinational);

    let group = written("sky130_fd_sc_hd__dlxtp_1");
    let latch = group.groups("latch").next().expect("latch group");
    assert_eq!(text(latch, "enable").as_deref(), Some("GATE"));
    assert_eq!(text(group.group("pin", "Q").unwrap(), "function").as_deref(), Some("IQ"));
}

#[test]
fn inverter_group_round_trips() {
    let mut library = Group::new("library", vec![Value::bare("support_test")]);
    library.push_group(written("sky130_fd_sc_hd__inv_1"));
    let text = common::round_trip(&library).unwrap();
    assert!(text.contains("function : \"!A\";"), "{text}");
}

#[test]
fn every_latch_input_has_its_three_capacitances() {
    let group = written("sky130_fd_sc_hd__dlxtp_1");
    for pin in ["D", "GATE"] {
        let input = group.group("pin", pin).unwrap();
        for name in ["capacitance", "rise_capacitance", "fall_capacitance"] {
            let value = input.attribute(name).and_then(Value::as_f64).unwrap_or_else(|| panic!("{pin} {name}"));
            assert!(value > 0.001 && value < 0.003, "{pin} {name} {value}");
        }
    }
    assert_eq!(text(group.group("pin", "Q").unwrap(), "capacitance"), None);
}

#[test]
fn input_pin_without_capacitance_is_refused() {
    let cell = "sky130_fd_sc_hd__dlxtp_1";
    let mut lacking = record(cell);
    lacking.capacitance.pins.retain(|pin| pin.pin != "GATE");
    let error = written_from(cell, &lacking).unwrap_err();
    assert!(error.to_string().contains("input pin GATE has no capacitance"), "{error}");

    let mut zero = record(cell);
    zero.capacitance.pins[0].rise.value = 0.0;
    let error = written_from(cell, &zero).unwrap_err();
    assert!(error.to_string().contains("input pin D has capacitance 0"), "{error}");

    let mut not_a_number = record(cell);
    not_a_number.capacitance.pins[1].capacitance = f64::NAN;
    assert!(written_from(cell, &not_a_number).is_err());

    let mut output = record(cell);
    let mut extra = output.capacitance.pins[0].clone();
    extra.pin = "Q".to_string();
    output.capacitance.pins.push(extra);
    let error = written_from(cell, &output).unwrap_err();
    assert!(error.to_string().contains("capacitance for Q, which is not an input"), "{error}");
}
