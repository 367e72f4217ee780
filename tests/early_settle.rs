// ----------------------------------------------------------------------
// early_settle.rs  Slow stack node of nand2_1 against its operating point
// ----------------------------------------------------------------------

mod common;

use std::collections::BTreeMap;
use std::path::Path;

use alder_leak::characterise::leakage::{self, StateRun};
use alder_leak::characterise::{leakage_deck, KitFiles, SPICEINIT, STEPPING};
use alder_leak::liberty::typed::OperatingConditions;
use alder_leak::spice::{netlist, session::Session};

// nand2_1 in !A&!B entered from A&!B: the stack node discharges for about 100 ms, so the
// early windows read far from the operating point. The settled value must match `op` within
// the 0.5 % agreement rule.
#[test]
fn nand2_stack_node_settles_to_the_operating_point() {
    let models = common::kit_models(&common::scratch("early_settle", "models"));
    let kit = KitFiles::chosen(Some(&models), None, None).expect("PDK_ROOT with sky130A is needed");
    let subcircuit = netlist::read_subcircuit(&kit.netlist, "sky130_fd_sc_hd__nand2_1").unwrap();
    let conditions = OperatingConditions {
        name: "tt_025C_1v80".into(),
        process: 1.0,
        voltage: 1.8,
        temperature: 25.0,
    };
    let inputs = vec!["A".to_string(), "B".to_string()];
    let template = std::fs::read_to_string("decks/leakage_state.sp").unwrap();
    let deck = leakage_deck(&template, &kit, "tt", &conditions, 1.8, &subcircuit, &inputs).unwrap();

    let run_dir = std::env::temp_dir().join(format!("alder-leak-settle-{}", std::process::id()));
    let mut session = Session::start(Path::new(&run_dir), SPICEINIT).unwrap();
    session.load(&deck).unwrap();

    let sequence = vec![vec![false, false], vec![true, false], vec![false, false]];
    let run = StateRun { inputs: &inputs, sequence: &sequence, output: "Y", output_high: true };
    let measured = leakage::measure(&mut session, &run, 1.8, STEPPING).unwrap();
    let windows: Vec<f64> = measured.windows.iter().map(|window| window.power_w).collect();
    assert_eq!(windows.len(), 4, "{windows:?}");

    // operating point with both inputs at their t = 0 level, low
    session.command("op").unwrap();
    let mut currents = BTreeMap::new();
    for pin in ["VPWR", "VPB", "A", "B"] {
        let name = format!("{}#branch", leakage::source(pin));
        currents.insert(pin.to_string(), session.vector(&name).unwrap()[0]);
    }
    let op_w = leakage::delivered_power(1.8, &currents, &[]).unwrap();
    let error = (measured.power_w - op_w).abs() / op_w;
    eprintln!("nand2_1 !A&!B: settled {:.4e} W, op {op_w:.4e} W, windows {windows:?}", measured.power_w);
    assert!(error <= 0.005, "settled {:e} W against op {op_w:e} W", measured.power_w);
    for early in &windows[..2] {
        assert!((early - op_w).abs() / op_w > 0.2, "early window {early:e} W already near op {op_w:e} W");
    }
    std::fs::remove_dir_all(&run_dir).ok();
}
