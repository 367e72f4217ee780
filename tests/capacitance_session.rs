// ----------------------------------------------------------------------
// capacitance_session.rs  Latch pin capacitance runs in libngspice
// ----------------------------------------------------------------------

use std::path::Path;

use alder_leak::characterise::capacitance::{self, Choice, Edge, Method, Run};
use alder_leak::characterise::cell::Cell;
use alder_leak::characterise::states::{Model, State};
use alder_leak::characterise::{leakage_deck, KitFiles, SPICEINIT, STEPPING};
use alder_leak::liberty::typed::OperatingConditions;
use alder_leak::spice::{netlist, session::Session};

const CELL: &str = "nokit_dlxtp_1";
const SMALL: &str = "tests/cases/small_cell";

// One libngspice instance a process, so both runs share this test, in order.
#[test]
fn latch_d_is_refused_with_gate_high_and_measured_with_gate_low() {
    let small = Path::new(SMALL);
    let files = KitFiles::chosen(
        Some(&small.join("models.lib.spice")),
        Some(&small.join("cells.spice")),
        Some(&small.join("nokit.lef")),
    )
    .unwrap();
    let model = Model::new(&Cell::read(&small.join(format!("{CELL}.toml"))).unwrap()).unwrap();
    let subcircuit = netlist::read_subcircuit(&files.netlist, CELL).unwrap();
    let conditions =
        OperatingConditions { name: "tt_025C_1v80".into(), process: 1.0, voltage: 1.8, temperature: 25.0 };
    let template = std::fs::read_to_string("decks/leakage_state.sp").unwrap();
    let deck = leakage_deck(&template, &files, "tt", &conditions, 1.8, &subcircuit, &model.inputs).unwrap();

    let run_dir = std::env::temp_dir().join(format!("alder-leak-capacitance-{}", std::process::id()));
    let mut session = Session::start(&run_dir, SPICEINIT).unwrap();
    session.load(&deck).unwrap();

    // D rising with GATE high: the latch is transparent and Q follows D
    let transparent = Choice {
        pin: "D".to_string(),
        edge: Edge::Rise,
        state: State { vector: vec![false, true], stored: false },
        after: State { vector: vec![true, true], stored: true },
        method: Method::OutputHeld,
    };
    let run = Run::new(&model, &transparent).unwrap();
    let error = capacitance::measure(&mut session, &run, 1.8, STEPPING).unwrap_err();
    eprintln!("D rise with GATE high: {error}");
    assert!(error.to_string().contains("Q leaves its low rail"), "{error}");
    assert!(error.to_string().contains("measured only with its output held"), "{error}");

    // the chosen state, GATE low, holds Q
    let choice = capacitance::choose(&model, "D", Edge::Rise).unwrap();
    assert_eq!(choice.state, State { vector: vec![false, false], stored: false });
    let run = Run::new(&model, &choice).unwrap();
    let measured = capacitance::measure(&mut session, &run, 1.8, STEPPING).unwrap();
    eprintln!("D rise with GATE low: {measured:?}");

    // C0 on D holds 1 pF x 1.8 V = 1.8 pC; the one inverter gate behind D adds a few fF
    assert!((measured.capacitance_f - 1e-12).abs() <= 0.01e-12, "{measured:?}");
    assert!(measured.output_extremes_v[1] < 0.18, "{measured:?}");
    assert!(measured.ramp_points >= capacitance::MIN_POINTS && measured.settle_points >= capacitance::MIN_POINTS);
    std::fs::remove_dir_all(&run_dir).ok();
}
