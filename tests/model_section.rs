// ----------------------------------------------------------------------
// model_section.rs  Kit tt section written into a deck against .lib
// ----------------------------------------------------------------------

use std::path::Path;

use alder_leak::report::batch;
use alder_leak::report::direct_runs::MODELS;
use alder_leak::report::text::kit_file;
use alder_leak::spice::models::section_lines;

const OUTPUT: &str = "op.txt";

/// Drain currents of three kit devices at 25 C: an nMOS off and on, and an HVT pMOS off.
fn deck(models: &str) -> String {
    format!(
        "* kit devices at an operating point\n\
         {models}\n\
         .options gmin=1e-15\n\
         .temp 25\n\
         vsupply supply 0 1.8\n\
         voff drain_off 0 1.8\n\
         von drain_on 0 1.8\n\
         vpmos drain_pmos 0 0\n\
         xoff drain_off 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
         xon drain_on supply 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
         xpmos drain_pmos supply supply supply sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
         .control\n\
         set numdgt=15\n\
         op\n\
         wrdata {OUTPUT} i(voff) i(von) i(vpmos)\n\
         .endc\n\
         .end\n"
    )
}

/// The same figures to 16 significant digits, one load of each run side by side.
#[test]
fn inlined_section_gives_the_library_figures() {
    let library = kit_file(&None, MODELS).unwrap_or_else(|error| panic!("{error:#}"));
    let inlined = section_lines(&library, "tt").unwrap();
    let whole = format!(".lib \"{}\" tt", library.display());
    assert!(!inlined.contains(".lib ") && inlined.contains(".include \""), "{inlined}");

    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("model_section");
    let _ = std::fs::remove_dir_all(&root);
    let run = |name: &str, models: &str| {
        let folder = root.join(name);
        batch::run(&folder, name, &deck(models), &[OUTPUT.to_string()]).unwrap_or_else(|error| panic!("{error:#}"));
        std::fs::read_to_string(folder.join(OUTPUT)).unwrap()
    };
    let (inlined, whole) = std::thread::scope(|scope| {
        let inlined = scope.spawn(|| run("inlined", &inlined));
        let whole = scope.spawn(|| run("whole", &whole));
        (inlined.join().unwrap(), whole.join().unwrap())
    });
    assert_eq!(inlined, whole);

    // the off nMOS draws far less than the on one, and every device draws some current
    let currents: Vec<f64> = inlined.split_whitespace().map(|word| word.parse().unwrap()).collect();
    assert_eq!(currents.len(), 6, "{inlined}");
    let (off, on, pmos) = (currents[1].abs(), currents[3].abs(), currents[5].abs());
    assert!(off > 0.0 && pmos > 0.0 && on > 1e6 * off, "{inlined}");
}
