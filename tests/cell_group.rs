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

// ----------------------------------------------------------------------
// Clock gate: statetable, internal pin and clock-gating attributes
// ----------------------------------------------------------------------

const CLOCK_GATE: &str = "sky130_fd_sc_hd__dlclkp_1";

/// dlclkp_1's cell group from its description and a made-up record (values 1.5 to 5).
fn clock_gate() -> Group {
    let description = Cell::read(Path::new(&format!("cells/{CLOCK_GATE}.toml"))).unwrap();
    let record = CellRecord::read(Path::new(&format!("tests/cases/clock_gate/{CLOCK_GATE}.json"))).unwrap();
    library::cell_group(&description, 17.5168, &record).unwrap()
}

/// A whole single-cell library under the project's header, written into `folder`.
fn clock_gate_library(folder: &Path) -> std::path::PathBuf {
    let mut library = alder_leak::characterise::read_header(Path::new("headers/tt_025C_1v80.lib")).unwrap();
    library.args = vec![Value::bare("clock_gate_test")];
    library.push_group(clock_gate());
    let path = folder.join(format!("{CLOCK_GATE}.lib"));
    std::fs::write(&path, alder_leak::liberty::writer::write(&library)).unwrap();
    path
}

#[test]
fn clock_gate_group_holds_its_statetable_and_roles() {
    let group = clock_gate();
    assert_eq!(text(&group, "clock_gating_integrated_cell").as_deref(), Some("latch_posedge"));
    assert_eq!(group.groups("ff").count() + group.groups("latch").count(), 0);

    let tables: Vec<&Group> = group.groups("statetable").collect();
    assert_eq!(tables.len(), 1);
    let arguments: Vec<&str> = tables[0].args.iter().map(Value::text).collect();
    assert_eq!(arguments, ["CLK GATE", "M0"]);
    assert_eq!(text(tables[0], "table").as_deref(), Some("L L : - : L, L H : - : H, H - : - : N"));

    let internal = group.group("pin", "M0").expect("pin M0");
    assert_eq!(text(internal, "direction").as_deref(), Some("internal"));
    assert_eq!(text(internal, "internal_node").as_deref(), Some("M0"));

    let output = group.group("pin", "GCLK").expect("pin GCLK");
    assert_eq!(text(output, "state_function").as_deref(), Some("(CLK*M0)"));
    assert_eq!(text(output, "function"), None);
    assert_eq!(text(output, "clock_gate_out_pin").as_deref(), Some("true"));

    let clock = group.group("pin", "CLK").expect("pin CLK");
    assert_eq!(text(clock, "clock_gate_clock_pin").as_deref(), Some("true"));
    assert_eq!(text(clock, "clock").as_deref(), Some("true"));
    let gate = group.group("pin", "GATE").expect("pin GATE");
    assert_eq!(text(gate, "clock_gate_enable_pin").as_deref(), Some("true"));
    for (pin, role) in [("CLK", "clock_gate_enable_pin"), ("GATE", "clock_gate_clock_pin"), ("M0", "clock_gate_out_pin")] {
        assert_eq!(text(group.group("pin", pin).unwrap(), role), None, "{pin} {role}");
    }

    let whens: Vec<String> = group.groups("leakage_power").filter_map(|state| text(state, "when")).collect();
    assert_eq!(whens.len(), 6);
    assert!(whens.contains(&"CLK&GATE&!GCLK".to_string()), "{whens:?}");
}

#[test]
fn clock_gate_group_round_trips() {
    let mut library = Group::new("library", vec![Value::bare("clock_gate_test")]);
    library.push_group(clock_gate());
    let text = common::round_trip(&library).unwrap();
    assert!(text.contains("statetable (\"CLK GATE\", \"M0\")"), "{text}");
    assert!(text.contains("table : \"L L : - : L, L H : - : H, H - : - : N\";"), "{text}");
}

#[test]
fn flip_flops_write_no_clock_gate_attributes() {
    let description = Cell::read(Path::new("cells/sky130_fd_sc_hd__dlxtp_1.toml")).unwrap();
    let record = CellRecord::read(Path::new(&format!("{SUPPORT}/sky130_fd_sc_hd__dlxtp_1.json"))).unwrap();
    let written = alder_leak::liberty::writer::write(&library::cell_group(&description, 15.0, &record).unwrap());
    for word in ["clock_gat", "statetable", "internal", "state_function"] {
        assert!(!written.contains(word), "{word} in {written}");
    }
}

#[test]
fn clock_gate_library_reads_in_yosys() {
    let folder = common::scratch("cell_group", "yosys");
    let path = clock_gate_library(&folder);
    let output = std::process::Command::new("yosys")
        .args(["-q", "-p"])
        .arg(format!("read_liberty -lib \"{}\"", path.display()))
        .output()
        .expect("yosys must be on PATH");
    let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "{printed}");
    assert!(!printed.to_lowercase().contains("warning"), "{printed}");
}

#[test]
fn clock_gate_library_reads_in_opensta_with_every_state() {
    let folder = common::scratch("cell_group", "opensta");
    let path = clock_gate_library(&folder);
    let check = alder_leak::check::opensta_states::check_library(
        &path,
        Path::new("cells"),
        &folder.join("run"),
        &[],
        Path::new("sta/leakage_states.tcl"),
        None,
    );
    assert!(check.passes(), "{:?} {:?}", check.faults, check.cells);
    let cell = check.cell(CLOCK_GATE).unwrap();
    assert_eq!(cell.states.len(), 6);
    // the made-up value 5 reads in the header's 1nW
    let state = cell.states.iter().find(|state| state.when == "CLK&GATE&!GCLK").unwrap();
    assert!((state.liberty_w - 5e-9).abs() < 1e-18, "{}", state.liberty_w);
    assert!(state.passes(), "{:?}", state.faults());
}
