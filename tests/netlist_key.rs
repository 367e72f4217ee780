// ----------------------------------------------------------------------
// netlist_key.rs  Cache key against the loaded subcircuit text
// ----------------------------------------------------------------------

use std::path::Path;

use alder_leak::characterise::{self, KitFiles};
use alder_leak::liberty::typed::OperatingConditions;
use alder_leak::spice::cache::{self, KeyParts, OpenedFiles};
use alder_leak::spice::netlist::{self, Subcircuit};
use alder_leak::spice::SPICEINIT;

const CELL: &str = "sky130_fd_sc_hd__dfrtp_1";

fn conditions() -> OperatingConditions {
    OperatingConditions { name: "tt_025C_1v80".into(), process: 1.0, voltage: 1.8, temperature: 25.0 }
}

/// The filled leakage deck of `subcircuit`, as characterise builds it.
fn deck(kit: &KitFiles, subcircuit: &Subcircuit) -> String {
    let template = std::fs::read_to_string("decks/leakage_state.sp").unwrap();
    let inputs: Vec<String> = ["CLK", "D", "RESET_B"].iter().map(|pin| pin.to_string()).collect();
    characterise::leakage_deck(&template, kit, "tt", &conditions(), 1.8, subcircuit, &inputs).unwrap()
}

fn key(deck: &str, files: &OpenedFiles) -> String {
    let commands = vec![characterise::method_line(), "Q high".to_string()];
    cache::key(&KeyParts { deck, commands: &commands, spiceinit: SPICEINIT, ngspice: "ngspice-45", files })
}

/// X19's length doubled in the text, as the planted fault length_double does it.
fn doubled_x19(subcircuit: &Subcircuit) -> Subcircuit {
    let text: String = subcircuit
        .text
        .split_inclusive('\n')
        .map(|line| if line.starts_with("X19 ") { line.replace(" l=150000u", " l=300000u") } else { line.to_string() })
        .collect();
    Subcircuit { text, ..subcircuit.clone() }
}

/// A cached nominal entry must miss once the loaded text changes, so that it cannot hide
/// the fault: the key hashes the filled deck, which holds the subcircuit text.
#[test]
fn key_changes_with_the_loaded_subcircuit_text() {
    let kit = KitFiles::from_environment().expect("PDK_ROOT must name the folder that holds sky130A");
    let subcircuit = netlist::read_subcircuit(&kit.netlist, CELL).unwrap();
    let longer = doubled_x19(&subcircuit);
    assert_ne!(longer.text, subcircuit.text, "no X19 line with l=150000u in {CELL}");
    assert_eq!(longer.text.lines().count(), subcircuit.text.lines().count());

    let plain = deck(&kit, &subcircuit);
    let changed = deck(&kit, &longer);
    assert!(changed.contains("sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=300000u"), "{changed}");
    assert_eq!(characterise::prepare_netlist(&subcircuit), subcircuit.text);

    // kit files named in place, nothing under the checkout, so that copies elsewhere share keys
    let checkout = std::env::current_dir().unwrap().display().to_string();
    assert!(!plain.contains(&checkout) && !plain.contains(".lib "), "{plain}");
    assert!(plain.contains(&format!("\n* section tt of {}\n", kit.models.display())), "{plain}");

    // the model files opened are the same, so only the deck text moves the key
    let files = cache::opened_files(&plain, Path::new(".")).unwrap();
    assert_eq!(cache::opened_files(&changed, Path::new(".")).unwrap(), files);
    assert_eq!(key(&plain, &files), key(&deck(&kit, &subcircuit), &files));
    assert_ne!(key(&changed, &files), key(&plain, &files));
}
