// ----------------------------------------------------------------------
// characterise_cache.rs  Cold, warm and damaged cache runs of characterise
// ----------------------------------------------------------------------

mod common;

use std::ffi::OsString;
use std::path::{Path, PathBuf};
use std::process::Command;

use alder_leak::characterise::record::CellRecord;
use alder_leak::spice::cache::sha256_hex;

const CELL: &str = "nokit_inv_1";
const SMALL: &str = "tests/cases/small_cell";
const SCENARIO: &str = "tests/cases/small_cell/small_wpe.toml";

/// Cell, header, deck and the small deck's files in place of the kit's, under `root`.
fn small_deck(root: &Path) -> Vec<OsString> {
    let small = root.join(SMALL);
    let mut words: Vec<OsString> = Vec::new();
    for (option, path) in [
        ("--cell", small.join(format!("{CELL}.toml"))),
        ("--header", root.join("headers/tt_025C_1v80.lib")),
        ("--deck", root.join("decks/leakage_state.sp")),
        ("--models", small.join("models.lib.spice")),
        ("--netlist", small.join("cells.spice")),
        ("--lef", small.join("nokit.lef")),
        ("--extracted", small.join("extracted.spice")),
    ] {
        words.push(option.into());
        words.push(path.into());
    }
    words
}

/// Runs characterise into `folder` with its cache, and returns standard error.
fn characterise(folder: &Path, scenario: &Path) -> String {
    let output = characterise_output(folder, scenario);
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    assert!(output.status.success(), "{stderr}");
    stderr
}

fn characterise_output(folder: &Path, scenario: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_alder-leak"))
        .arg("characterise")
        .args(small_deck(Path::new("")))
        .args(["--library-name", "alder_leak_{scenario}__tt_025C_1v80"])
        .arg("--scenario")
        .arg(scenario)
        .arg("--cells-dir")
        .arg(folder.join("cells"))
        .arg("--records-dir")
        .arg(folder.join("records"))
        .arg("--run-dir")
        .arg(folder.join("run"))
        .arg("--cache")
        .arg(folder.join("cache"))
        .output()
        .unwrap()
}

/// The summary of the states, the last line.
fn counts(stderr: &str) -> String {
    let line = stderr.lines().last().unwrap_or("");
    line.split_once(": ").map(|(_, counts)| counts.to_string()).unwrap_or_default()
}

/// The summary of the capacitance runs, the line before the last.
fn pin_counts(stderr: &str) -> String {
    let line = stderr.lines().rev().nth(1).unwrap_or("");
    line.split_once(": ").map(|(_, counts)| counts.to_string()).unwrap_or_default()
}

/// Runs simulated, states and capacitance runs together.
fn simulated(stderr: &str) -> usize {
    [counts(stderr), pin_counts(stderr)]
        .iter()
        .map(|summary| {
            let words: Vec<&str> = summary.split_whitespace().collect();
            let at = words.iter().position(|word| *word == "simulated,").unwrap_or_else(|| panic!("{stderr}"));
            words[at - 1].parse::<usize>().unwrap()
        })
        .sum()
}

fn outputs(folder: &Path) -> Vec<(PathBuf, Vec<u8>)> {
    ["nominal", "small_wpe"]
        .iter()
        .flat_map(|case| {
            [folder.join(format!("cells/{case}/{CELL}.lib")), folder.join(format!("records/{case}/{CELL}.json"))]
        })
        .map(|path| {
            let bytes = std::fs::read(&path).unwrap();
            (path, bytes)
        })
        .collect()
}

fn clear_outputs(folder: &Path) {
    std::fs::remove_dir_all(folder.join("cells")).unwrap();
    std::fs::remove_dir_all(folder.join("records")).unwrap();
}

fn entries(folder: &Path) -> Vec<PathBuf> {
    let mut entries: Vec<PathBuf> =
        std::fs::read_dir(folder.join("cache")).unwrap().map(|entry| entry.unwrap().path()).collect();
    entries.sort();
    entries
}

/// Entries of measured figures, without the two of each netlist's nominal delvto.
fn figure_entries(folder: &Path) -> Vec<PathBuf> {
    entries(folder).into_iter().filter(|path| !std::fs::read_to_string(path).unwrap().contains("\"nominals\"")).collect()
}

// Counts of the small inverter, whose when strings are !A and A:
//   states       2 states x 2 cases x 2 netlists                          = 8
//   capacitance  A rise and fall, in 2 cases on the extracted netlist
//                and at nominal on the plain one: 2 x (2 + 1)              = 6
//   entries      8 + 6 figures and the nominal delvto of each netlist     = 16

// One folder and cache through every case, in order, because each case starts from the last.
#[test]
fn warm_damaged_and_stale_cache_runs() {
    let folder = common::scratch("characterise_cache", "small_cell");
    let scenario = Path::new(SCENARIO).to_path_buf();

    // cold, then warm with the records removed: no simulation, the same files
    let cold = characterise(&folder, &scenario);
    assert_eq!(counts(&cold), "8 states in 2 cases on 2 netlists, 8 simulated, 0 from the cache", "{cold}");
    assert_eq!(pin_counts(&cold), "6 capacitance runs in 2 cases on 2 netlists, 6 simulated, 0 from the cache", "{cold}");
    assert_eq!(entries(&folder).len(), 16);
    assert_eq!(figure_entries(&folder).len(), 14);

    // one progress line a state, with the written value and the windows used
    for case in ["nominal", "small_wpe"] {
        let record = CellRecord::read(&folder.join(format!("records/{case}/{CELL}.json"))).unwrap();
        assert_eq!(record.states.len(), 2);
        for (index, state) in record.states.iter().enumerate() {
            let line = format!(
                "{CELL} {case} state {} of 2: {} {} x 1nW ({} windows)",
                index + 1,
                state.when,
                state.value,
                state.windows.len()
            );
            assert!(cold.lines().any(|printed| printed == line), "no line {line:?} in {cold}");

            // R0 takes 1.8 V / 1 Mohm, so P = 1.8^2 / 1e6 = 3.24 uW = 3240 nW in every state. The
            // off device at |Vth| 0.6 V leaks well under 0.1 % of that (1.8 nA).
            assert!((state.value - 3240.0).abs() <= 3240.0 * 1e-3, "{case} {}: {} nW", state.when, state.value);
        }

        // C0 holds Q = C V, 1 pF over the 1.8 V swing, so A is 1 pF. The two gates add a few fF
        // (W L Cox is (0.42 + 0.63) um x 0.15 um x 8.6 fF/um^2 = 1.4 fF, before overlap and Miller).
        let pin = record.capacitance.pin("A").unwrap();
        for edge in [&pin.rise, &pin.fall] {
            assert!((edge.value - 1.0).abs() <= 0.01, "{case} A from {}: {} pF", edge.when, edge.value);
        }
    }
    let first = outputs(&folder);
    clear_outputs(&folder);
    let warm = characterise(&folder, &scenario);
    assert_eq!(counts(&warm), "8 states in 2 cases on 2 netlists, 0 simulated, 8 from the cache", "{warm}");
    assert_eq!(pin_counts(&warm), "6 capacitance runs in 2 cases on 2 netlists, 0 simulated, 6 from the cache", "{warm}");
    assert_eq!(warm.matches("x 1pf from ").count(), 6, "{warm}");
    assert_eq!(warm.matches(", output switching, from the cache").count(), 6, "{warm}");
    assert_eq!(outputs(&folder), first);
    for netlist in ["plain", "extracted"] {
        let log = std::fs::read_to_string(folder.join(format!("run/{netlist}/ngspice.log"))).unwrap();
        assert!(!log.contains("Circuit:"), "a warm run loaded the {netlist} circuit: {log}");
    }

    // a garbled entry and a truncated one are reported, run again and repaired
    let list = figure_entries(&folder);
    std::fs::write(&list[0], "not a cache entry\n").unwrap();
    let text = std::fs::read(&list[1]).unwrap();
    std::fs::write(&list[1], &text[..text.len() / 2]).unwrap();
    let damaged = characterise(&folder, &scenario);
    assert_eq!(simulated(&damaged), 2, "{damaged}");
    assert_eq!(damaged.matches("cache entry rejected, run again").count(), 2, "{damaged}");
    assert_eq!(outputs(&folder), first);
    let repaired = characterise(&folder, &scenario);
    assert_eq!(simulated(&repaired), 0, "{repaired}");

    // a damaged capacitance entry is run again, whatever its place in the listing
    let pin_entry = entries(&folder)
        .into_iter()
        .find(|path| std::fs::read_to_string(path).unwrap().contains("\"charge_c\""))
        .expect("a capacitance entry");
    std::fs::write(&pin_entry, "not a cache entry\n").unwrap();
    let damaged_pin = characterise(&folder, &scenario);
    assert_eq!(pin_counts(&damaged_pin), "6 capacitance runs in 2 cases on 2 netlists, 1 simulated, 5 from the cache", "{damaged_pin}");
    assert_eq!(counts(&damaged_pin), "8 states in 2 cases on 2 netlists, 0 simulated, 8 from the cache", "{damaged_pin}");
    assert_eq!(outputs(&folder), first);

    // an entry stored under another key's name is rejected too; both are state entries, because
    // the names are hashes of decks that hold the checkout's path, so their order is not fixed
    let list: Vec<PathBuf> =
        figure_entries(&folder).into_iter().filter(|path| std::fs::read_to_string(path).unwrap().contains("\"windows\"")).collect();
    std::fs::copy(&list[0], &list[1]).unwrap();
    let moved = characterise(&folder, &scenario);
    assert_eq!(simulated(&moved), 1, "{moved}");
    assert!(moved.contains("holds key"), "{moved}");

    // a comment alone: every state hits, and the library and record carry the new file's hash
    let commented = folder.join("small_wpe.toml");
    let text = format!("# a comment alone\n{}", std::fs::read_to_string(&scenario).unwrap());
    std::fs::write(&commented, &text).unwrap();
    let comment = characterise(&folder, &commented);
    assert_eq!(counts(&comment), "8 states in 2 cases on 2 netlists, 0 simulated, 8 from the cache", "{comment}");
    assert_eq!(pin_counts(&comment), "6 capacitance runs in 2 cases on 2 netlists, 0 simulated, 6 from the cache", "{comment}");
    let hash = sha256_hex(text.as_bytes());
    let library = std::fs::read_to_string(folder.join(format!("cells/small_wpe/{CELL}.lib"))).unwrap();
    assert!(library.contains(&format!("SHA-256 {hash}")), "{library}");
    let record = CellRecord::read(&folder.join(format!("records/small_wpe/{CELL}.json"))).unwrap();
    assert_eq!(record.scenario_sha256.as_deref(), Some(hash.as_str()));

    // one input changed: the scenario's 2 states miss on both netlists and its 2 edges of A on
    // the extracted one, while nominal still hits
    std::fs::write(&commented, text.replace("kvth0we = 0.012", "kvth0we = 0.015")).unwrap();
    let stale = characterise(&folder, &commented);
    assert_eq!(counts(&stale), "8 states in 2 cases on 2 netlists, 4 simulated, 4 from the cache", "{stale}");
    assert_eq!(pin_counts(&stale), "6 capacitance runs in 2 cases on 2 netlists, 2 simulated, 4 from the cache", "{stale}");

    // a cached nominal delvto that the loaded circuit does not hold fails the next run that
    // loads it; the pMOS instance's own delvto is -0.02 V
    let nominal = entries(&folder)
        .into_iter()
        .find(|path| std::fs::read_to_string(path).unwrap().contains("mnokit_pfet[delvto]\",\n        -0.02\n"))
        .expect("a nominal delvto entry");
    let text = std::fs::read_to_string(&nominal).unwrap();
    std::fs::write(&nominal, text.replacen("\n        -0.02\n", "\n        -0.03\n", 1)).unwrap();
    let scenario_text = std::fs::read_to_string(&commented).unwrap();
    std::fs::write(&commented, scenario_text.replace("kvth0we = 0.015", "kvth0we = 0.018")).unwrap();
    let output = characterise_output(&folder, &commented);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("differs from the cached one"), "{}", String::from_utf8_lossy(&output.stderr));
    std::fs::remove_dir_all(&folder).ok();
}

/// A relative cache folder is taken from the folder characterise starts in, although the
/// session changes into its run folder before the cache is opened.
#[test]
fn relative_cache_folder_is_taken_from_the_start_folder() {
    let folder = common::scratch("characterise_cache", "relative");
    let root = std::env::current_dir().unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_alder-leak"))
        .current_dir(&folder)
        .arg("characterise")
        .args(small_deck(&root))
        .args(["--library-name", "alder_leak_{scenario}__tt_025C_1v80"])
        .args(["--cells-dir", "cells", "--records-dir", "records", "--run-dir", "run", "--cache", "cache"])
        .output()
        .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let entries = |path: &Path| std::fs::read_dir(path).map(|list| list.count()).unwrap_or(0);
    assert_eq!(entries(&folder.join("run/cache")), 0, "cache opened beneath the run folder");
    // two states and the two edges of A on each netlist, and each netlist's nominal delvto
    assert_eq!(entries(&folder.join("cache")), 10);
    std::fs::remove_dir_all(&folder).ok();
}
