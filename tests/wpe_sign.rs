// ----------------------------------------------------------------------
// wpe_sign.rs  Sign of the delvto shift on inv_1 in libngspice
// ----------------------------------------------------------------------

mod common;

use std::path::Path;

use alder_leak::characterise::{leakage_deck, KitFiles, SPICEINIT};
use alder_leak::liberty::typed::OperatingConditions;
use alder_leak::spice::netlist;
use alder_leak::spice::session::Session;
use alder_leak::wpe::scenario::Polarity;
use alder_leak::wpe::shift::{self, Shift};

const CELL: &str = "sky130_fd_sc_hd__inv_1";

/// Channel currents at the operating point with A held at `level`: I(VPWR) - I(VNB) and
/// I(VGND) - I(VPB), as currents into the cell at VPWR and out of it at VGND.
fn channel(session: &mut Session, level: f64) -> (f64, f64) {
    session.command(&format!("alter @vin_a[pwl] = [ 0 {level} 1 {level} ]")).unwrap();
    session.command("op").unwrap();
    let current = |session: &Session, name: &str| session.vector(&format!("{name}#branch")).unwrap()[0];
    let (vpwr, vpb, vgnd, vnb) =
        (current(session, "vvpwr"), current(session, "vvpb"), current(session, "vvgnd"), current(session, "vvnb"));
    session.command("destroy all").unwrap();
    (-vpwr - vnb, vgnd + vpb)
}

// One libngspice instance a process, so every case runs in this one test, in order.
#[test]
fn raising_shift_lowers_the_off_channel_for_each_polarity() {
    let models = common::kit_models(&common::scratch("wpe_sign", "models"));
    let kit = KitFiles::chosen(Some(&models), None, None).unwrap();
    let subcircuit = netlist::read_subcircuit(&kit.netlist, CELL).unwrap();
    let transistors = subcircuit.transistors().unwrap();
    let template = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/leakage_state.sp")).unwrap();
    let conditions = OperatingConditions { name: "tt_025C_1v80".into(), process: 1.0, voltage: 1.8, temperature: 25.0 };
    let deck = leakage_deck(&template, &kit, "tt", &conditions, 1.8, &subcircuit, &["A".to_string()]).unwrap();

    let run_dir = std::env::temp_dir().join(format!("alder-leak-wpe-sign-{}", std::process::id()));
    let mut session = Session::start(&run_dir, SPICEINIT).unwrap();
    session.load(&deck).unwrap();

    // nominal delvto as loaded: 0 for the nfet, about -14 mV for the 1 um hvt pfet
    let nominals = shift::nominals(&mut session, "x1", &transistors).unwrap();
    assert_eq!(nominals.len(), 2);
    assert!(nominals[0].1.abs() < 1e-12, "{nominals:?}");
    assert!(nominals[1].1 < -0.010 && nominals[1].1 > -0.020, "{nominals:?}");

    let (pmos_off, _) = channel(&mut session, 1.8);
    let (_, nmos_off) = channel(&mut session, 0.0);
    assert!(pmos_off > 0.0 && nmos_off > 0.0, "{pmos_off} {nmos_off}");

    for (polarity, level, nominal_current) in [(Polarity::Pmos, 1.8, pmos_off), (Polarity::Nmos, 0.0, nmos_off)] {
        let transistor = transistors.iter().find(|transistor| Polarity::of(&transistor.device).unwrap() == polarity).unwrap();
        let shifts = [Shift { transistor: transistor.name.clone(), device: transistor.device.clone(), polarity, dvth_v: 0.010 }];
        let applied = shift::apply(&mut session, "x1", &shifts, &nominals).unwrap();
        let (into_vpwr, out_of_vgnd) = channel(&mut session, level);
        let shifted = if polarity == Polarity::Pmos { into_vpwr } else { out_of_vgnd };
        // 10 mV at about 80 to 90 mV a decade lowers the channel current by a quarter
        let ratio = shifted / nominal_current;
        assert!(ratio > 0.70 && ratio < 0.82, "{} ratio {ratio} ({applied:?})", polarity.name());

        shift::restore(&mut session, &nominals).unwrap();
        let (into_vpwr, out_of_vgnd) = channel(&mut session, level);
        let restored = if polarity == Polarity::Pmos { into_vpwr } else { out_of_vgnd };
        assert!((restored - nominal_current).abs() <= 1e-9 * nominal_current, "{restored} {nominal_current}");
    }
    std::fs::remove_dir_all(&run_dir).ok();
}
