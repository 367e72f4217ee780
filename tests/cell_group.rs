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

fn written(cell: &str) -> Group {
    let description = Cell::read(Path::new(&format!("cells/{cell}.toml"))).unwrap();
    let record = CellRecord::read(Path::new(&format!("{SUPPORT}/{cell}.json"))).unwrap();
    library::cell_group(&description, 3.75, &record)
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
    assert_eq!(text(input, "capacitance"), None);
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
