// ----------------------------------------------------------------------
// states.rs   State enumeration and sequences of the described cells
// ----------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use alder_leak::characterise::cell::Cell;
use alder_leak::characterise::states::{Model, Statetable};
use alder_leak::liberty::{expr, parser, typed, Group};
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

/// The kit's tt library, parsed once for every test of this file.
fn kit_library() -> &'static Group {
    static LIBRARY: OnceLock<Group> = OnceLock::new();
    LIBRARY.get_or_init(|| {
        parser::parse_file(&kit("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")).unwrap()
    })
}

/// Sequential cells with their kit state counts.
const SEQUENTIAL: [(&str, usize); 6] = [
    ("sky130_fd_sc_hd__dfrtp_1", 12),
    ("sky130_fd_sc_hd__dlxtp_1", 6),
    ("sky130_fd_sc_hd__sdfxtp_1", 32),
    ("sky130_fd_sc_hd__edfxtp_1", 16),
    ("sky130_fd_sc_hd__dlclkp_1", 6),
    ("sky130_fd_sc_hd__dfxtp_4", 8),
];

#[test]
fn state_counts() {
    for (name, count) in SEQUENTIAL {
        assert_eq!(model(name).states().unwrap().len(), count, "{name}");
    }
}

#[test]
fn when_strings_mean_the_kit_states() {
    let library = kit_library();
    for (name, _) in SEQUENTIAL {
        let model = model(name);
        let kit_states = typed::cell_leakage(library, name).unwrap().states;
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
        for state in &kit_states {
            let kit_when = state.when.as_ref().unwrap();
            let found = ours.iter().filter(|when| expr::equivalent(kit_when, when)).count();
            assert_eq!(found, 1, "{name} kit state {}", kit_when.to_liberty());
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
    for (name, _) in SEQUENTIAL {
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
    let name = "sky130_fd_sc_hd__inv_1";
    let model = model(name);
    let kit_states = typed::cell_leakage(kit_library(), name).unwrap().states;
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

// ----------------------------------------------------------------------
// Scan, enable and clock-gate cells
// ----------------------------------------------------------------------

const CLOCK_GATE: &str = "cells/sky130_fd_sc_hd__dlclkp_1.toml";

fn clock_gate_text() -> String {
    std::fs::read_to_string(CLOCK_GATE).unwrap()
}

fn model_error(text: &str, source: &str) -> String {
    let cell = Cell::parse(text, source).unwrap();
    format!("{:#}", Model::new(&cell).unwrap_err())
}

#[test]
fn new_cells_match_their_netlist_ports() {
    let spice = kit("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    for name in ["sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dfxtp_4"] {
        let cell = Cell::read(Path::new(&format!("cells/{name}.toml"))).unwrap();
        cell.check_against(&netlist::read_subcircuit(&spice, name).unwrap()).unwrap();
    }
}

#[test]
fn clock_gate_shows_its_latch_on_gclk() {
    let model = model("sky130_fd_sc_hd__dlclkp_1");
    assert_eq!(model.output, "GCLK");
    assert_eq!(model.variable.as_deref(), Some("M0"));
    let whens: Vec<String> = model.states().unwrap().iter().map(|state| model.when(state).unwrap()).collect();
    assert_eq!(
        whens,
        [
            "!CLK&!GATE&!GCLK",
            "!CLK&GATE&!GCLK",
            "CLK&!GATE&!GCLK",
            "CLK&!GATE&GCLK",
            "CLK&GATE&!GCLK",
            "CLK&GATE&GCLK",
        ]
    );
}

#[test]
fn clock_gate_sequences() {
    let model = model("sky130_fd_sc_hd__dlclkp_1");
    let states = model.states().unwrap();
    // CLK, GATE: the latch opens with CLK low and takes GATE, then holds it through CLK high
    let gated_off = states.iter().find(|state| state.vector == [true, true] && !state.stored).unwrap();
    assert_eq!(model.sequence(gated_off).unwrap(), [vec![false, false], vec![true, false], vec![true, true]]);
    let gated_on = states.iter().find(|state| state.vector == [true, false] && state.stored).unwrap();
    assert_eq!(model.sequence(gated_on).unwrap(), [vec![false, false], vec![false, true], vec![true, true], vec![true, false]]);
}

#[test]
fn enable_flip_flop_keeps_its_value_with_de_low() {
    let model = model("sky130_fd_sc_hd__edfxtp_1");
    // CLK, D, DE
    let low = [false, true, false];
    let high = [true, true, false];
    assert_eq!(model.next(&low, &high, Some(false)).unwrap(), Some(false));
    assert_eq!(model.next(&low, &high, Some(true)).unwrap(), Some(true));
    assert_eq!(model.next(&low, &high, None).unwrap(), None);

    // DE high loads D whatever was stored, an unknown value included
    assert_eq!(model.next(&[false, true, true], &[true, true, true], None).unwrap(), Some(true));
    assert_eq!(model.next(&[false, false, true], &[true, false, true], Some(true)).unwrap(), Some(false));
}

#[test]
fn scan_flip_flop_takes_scd_with_sce_high() {
    let model = model("sky130_fd_sc_hd__sdfxtp_1");
    // CLK, D, SCD, SCE
    assert_eq!(model.next(&[false, true, false, true], &[true, true, false, true], Some(true)).unwrap(), Some(false));
    assert_eq!(model.next(&[false, false, true, true], &[true, false, true, true], Some(false)).unwrap(), Some(true));
    assert_eq!(model.next(&[false, true, false, false], &[true, true, false, false], Some(false)).unwrap(), Some(true));
}

// ----------------------------------------------------------------------
// Statetable
// ----------------------------------------------------------------------

/// A statetable group from its table text.
fn table_group(table: &str) -> Group {
    let text = format!("library (t) {{\n statetable (\"CLK GATE\", \"M0\") {{\n table : \"{table}\";\n }}\n}}\n");
    parser::parse_str(&text, "table").unwrap().groups("statetable").next().unwrap().clone()
}

#[test]
fn kit_clock_gate_table_at_every_row() {
    let cell = kit_library().group("cell", "sky130_fd_sc_hd__dlclkp_1").unwrap();
    let table = Statetable::parse(cell.groups("statetable").next().unwrap()).unwrap();
    assert_eq!(table.inputs, ["CLK", "GATE"]);
    assert_eq!(table.node, "M0");

    // L L : - : L and L H : - : H, both values of M0
    for current in [false, true] {
        assert_eq!(table.next(&[false, false], current).unwrap(), false);
        assert_eq!(table.next(&[false, true], current).unwrap(), true);
    }
    // H - : - : N, both values of GATE and of M0
    for gate in [false, true] {
        for current in [false, true] {
            assert_eq!(table.next(&[true, gate], current).unwrap(), current);
        }
    }
    assert_eq!(table.steady(&[false, true]).unwrap(), [true]);
    assert_eq!(table.steady(&[true, false]).unwrap(), [false, true]);

    // the description holds the same table, as does one written over three lines
    let described = Cell::read(Path::new(CLOCK_GATE)).unwrap();
    let ours = Statetable::parse(described.storage.as_ref().unwrap()).unwrap();
    let continued = Statetable::parse(&table_group("L L : - : L, \\\n L H : - : H, \\\n H - : - : N")).unwrap();
    for values in [[false, false], [false, true], [true, false], [true, true]] {
        for current in [false, true] {
            assert_eq!(ours.next(&values, current).unwrap(), table.next(&values, current).unwrap());
            assert_eq!(continued.next(&values, current).unwrap(), table.next(&values, current).unwrap());
        }
    }
}

#[test]
fn garbled_tables_fail() {
    let cases = [
        ("L L : - : L, L H : -", "row 2 \"L H : -\" has 2 fields, and a row is inputs : current state : next state"),
        ("L L L : - : L", "row 1 \"L L L : - : L\" gives 3 input levels for 2 inputs"),
        ("L L : - - : L", "needs one current level of M0"),
        ("L L : - : L H", "needs one next state of M0"),
        ("L Q : - : L", "symbol Q for GATE is not a level (L, H or -)"),
        ("L L : - : X", "next state X of M0 is not modelled, only L, H and N"),
        ("", "row 1 \"\" has 1 fields"),
    ];
    for (table, expected) in cases {
        let error = Statetable::parse(&table_group(table)).unwrap_err().to_string();
        assert!(error.contains(expected), "{table}: {error}");
    }

    let error = Statetable::parse(&table_group("R L : - : L, L H : - : H")).unwrap_err().to_string();
    assert!(error.contains("row 1: edge symbol R for CLK is not modelled, only the levels L, H and -"), "{error}");
    let error = Statetable::parse(&table_group("L L : ~F : L")).unwrap_err().to_string();
    assert!(error.contains("edge symbol ~F for M0 is not modelled"), "{error}");

    let mut two_nodes = table_group("L L : - : L");
    two_nodes.args[1] = alder_leak::liberty::Value::quoted("M0 M1");
    let error = Statetable::parse(&two_nodes).unwrap_err().to_string();
    assert!(error.contains("statetable of 2 internal nodes is not modelled"), "{error}");
}

#[test]
fn table_gaps_and_disagreements_fail() {
    let table = Statetable::parse(&table_group("L L : - : L, L H : - : H")).unwrap();
    let error = table.next(&[true, false], true).unwrap_err().to_string();
    assert_eq!(error, "no statetable row covers CLK=H GATE=L with M0=H");

    let table = Statetable::parse(&table_group("L L : - : L, L - : - : H, H - : - : N")).unwrap();
    let error = table.next(&[false, false], false).unwrap_err().to_string();
    assert_eq!(error, "statetable rows 1 and 2 disagree at CLK=L GATE=L with M0=L");
    assert_eq!(table.next(&[false, true], false).unwrap(), true);

    // Rows that agree may overlap
    let table = Statetable::parse(&table_group("L L : - : L, L - : L : L, L H : - : H, H - : - : N")).unwrap();
    assert_eq!(table.next(&[false, false], false).unwrap(), false);

    let table = Statetable::parse(&table_group("L L : L : H, L L : H : L, L H : - : H, H - : - : N")).unwrap();
    let error = table.steady(&[false, false]).unwrap_err().to_string();
    assert_eq!(error, "statetable gives M0 no steady value at CLK=L GATE=L");
}

#[test]
fn clock_gate_description_with_a_broken_table_fails() {
    let text = clock_gate_text();
    let table = "L L : - : L, L H : - : H, H - : - : N";
    let error = model_error(&text.replace(table, "L L : - : L, L H : - : H"), "gap");
    assert!(error.contains("no statetable row covers CLK=H GATE=L with M0=L"), "{error}");
    let error = model_error(&text.replace(table, "L L : - : L, L H : - : H, H - : - : N, H H : - : H"), "clash");
    assert!(error.contains("statetable rows 3 and 4 disagree at CLK=H GATE=H with M0=L"), "{error}");
    let error = model_error(&text.replace(table, "L L : - : L, L H : - : H, R - : - : N"), "edge");
    assert!(error.contains("edge symbol R for CLK is not modelled"), "{error}");
    let error = model_error(&text.replace("(\"CLK GATE\", \"M0\")", "(\"CLK EN\", \"M0\")"), "input");
    assert!(error.contains("statetable names EN, which is not an input pin"), "{error}");
}

// ----------------------------------------------------------------------
// Storage against output functions
// ----------------------------------------------------------------------

#[test]
fn output_naming_an_undefined_variable_fails() {
    let flop = std::fs::read_to_string("cells/sky130_fd_sc_hd__dfxtp_4.toml").unwrap();
    let error = model_error(&flop.replace("function = \"IQ\"", "function = \"IQX\""), "flop");
    assert!(
        error.contains("function of Q names IQX, which is neither an input nor a variable of the ff group (IQ, IQ_N)"),
        "{error}"
    );

    let error = model_error(&clock_gate_text().replace("(CLK*M0)", "(CLK*M1)"), "gate");
    assert!(error.contains("function of GCLK names M1, which is neither an input nor the statetable's internal pin M0"), "{error}");
}

#[test]
fn storage_that_no_output_shows_fails() {
    let flop = std::fs::read_to_string("cells/sky130_fd_sc_hd__dfxtp_4.toml").unwrap();
    let error = model_error(&flop.replace("function = \"IQ\"", "function = \"D\""), "flop");
    assert!(
        error.contains("no output function names a variable of the ff group (IQ, IQ_N), so no output shows the stored value"),
        "{error}"
    );

    let error = model_error(&clock_gate_text().replace("(CLK*M0)", "(CLK*GATE)"), "gate");
    assert!(error.contains("no output function names the statetable's internal pin M0"), "{error}");

    // A latch open on CLK high holds M0 with CLK low, where GCLK = CLK&M0 is low either way
    let hidden = clock_gate_text().replace("L L : - : L, L H : - : H, H - : - : N", "H L : - : L, H H : - : H, L - : - : N");
    let cell = Cell::parse(&hidden, "hidden").unwrap();
    let error = Model::new(&cell).unwrap().states().unwrap_err().to_string();
    assert_eq!(
        error,
        "!CLK&!GATE keeps either stored value and GCLK shows the same level for both, so the two states cannot be told apart"
    );
}

#[test]
fn internal_pins_fit_the_statetable() {
    let text = clock_gate_text();
    let error = model_error(&text.replace("internal_node = \"M0\"", "internal_node = \"M1\""), "node");
    assert!(error.contains("internal pin M0 shows node M1, which the statetable lacks (its node is M0)"), "{error}");

    let without = text.replace("[[pin]]\nname = \"M0\"\ndirection = \"internal\"\ninternal_node = \"M0\"\n", "");
    assert_ne!(without, text);
    let error = model_error(&without, "no internal pin");
    assert!(error.contains("the statetable node M0 needs exactly one internal pin with internal_node M0, found 0"), "{error}");

    let error = format!("{:#}", Cell::parse(&text.replace("internal_node = \"M0\"\n", ""), "bare").unwrap_err());
    assert!(error.contains("internal pin M0 has no internal_node"), "{error}");

    // An internal pin in a flip-flop
    let flop = std::fs::read_to_string("cells/sky130_fd_sc_hd__dfxtp_4.toml").unwrap();
    let extra = flop.replace("# Supply pins", "[[pin]]\nname = \"M0\"\ndirection = \"internal\"\ninternal_node = \"M0\"\n\n# Supply pins");
    let error = model_error(&extra, "flop");
    assert!(error.contains("internal pin M0 needs a statetable, and the cell has a ff group"), "{error}");
}

#[test]
fn next_state_alone_may_name_the_stored_value() {
    let text = std::fs::read_to_string("cells/sky130_fd_sc_hd__edfxtp_1.toml").unwrap();
    let error = model_error(&text.replace("clocked_on : \"CLK\"", "clocked_on : \"CLK&IQ\""), "clock");
    assert!(error.contains("names IQ in clocked_on, which is not an input"), "{error}");
    let error = model_error(&text.replace("(IQ&!DE)", "(IQX&!DE)"), "next");
    assert!(error.contains("names IQX in next_state, which is not an input"), "{error}");
}

#[test]
fn clock_gate_roles_are_checked() {
    let text = clock_gate_text();
    let cell = Cell::parse(&text, "gate").unwrap();
    assert_eq!(cell.clock_gating_integrated_cell.as_deref(), Some("latch_posedge"));

    let cases = [
        (text.replace("clock_gate = \"enable\"\n", ""), "needs exactly one pin marked clock_gate_enable_pin, found 0"),
        (text.replace("clock_gate = \"enable\"", "clock_gate = \"clock\""), "needs exactly one pin marked clock_gate_clock_pin, found 2"),
        (text.replace("clock_gate = \"out\"", "clock_gate = \"enable\""), "GCLK marks clock_gate_enable_pin, which needs an input pin"),
        (text.replace("clock_gating_integrated_cell = \"latch_posedge\"\n", ""), "CLK marks clock_gate_clock_pin in a cell without clock_gating_integrated_cell"),
        (text.replace("\"latch_posedge\"", "\" \""), "clock_gating_integrated_cell is empty"),
        (text.replace("clock_gate = \"out\"", "clock_gate = \"output\""), "unknown variant"),
        (text.replace("state_function = \"(CLK*M0)\"", "state_function = \"(CLK*M0)\"\nfunction = \"CLK\""), "output GCLK has both a function and a state_function"),
        (text.replace("state_function = \"(CLK*M0)\"", "state_function = \"(CLK*\""), "function of GCLK"),
    ];
    for (changed, expected) in cases {
        assert_ne!(changed, text, "{expected}");
        let error = format!("{:#}", Cell::parse(&changed, "gate").unwrap_err());
        assert!(error.contains(expected), "{expected}: {error}");
    }
}
