// ----------------------------------------------------------------------
// characterise_cache.rs  Cold, warm and damaged cache runs of dlxtp_1
// ----------------------------------------------------------------------

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use alder_leak::characterise::record::CellRecord;
use alder_leak::spice::cache::sha256_hex;

const CELL: &str = "sky130_fd_sc_hd__dlxtp_1";
const SCENARIO: &str = "tests/cases/characterise/demo_wpe.toml";

/// Runs characterise into `folder` with its cache, and returns standard error.
fn characterise(folder: &Path, scenario: &Path) -> String {
    let output = characterise_output(folder, scenario);
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    assert!(output.status.success(), "{stderr}");
    stderr
}

fn characterise_output(folder: &Path, scenario: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_alder-leak"))
        .args(["characterise", "--cell", &format!("cells/{CELL}.toml"), "--header", "headers/tt_025C_1v80.lib"])
        .args(["--library-name", "alder_leak_{scenario}__tt_025C_1v80"])
        .arg("--scenario")
        .arg(scenario)
        .args(["--extracted", &format!("tests/fixtures/extracted/{CELL}.spice")])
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
    ["nominal", "demo_wpe"]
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

// One folder and cache through every case, in order, because each case starts from the last.
#[test]
fn warm_damaged_and_stale_cache_runs() {
    let folder = common::scratch("characterise_cache", "dlxtp_1");
    let scenario = Path::new(SCENARIO).to_path_buf();

    // cold, then warm with the records removed: no simulation, the same files
    let cold = characterise(&folder, &scenario);
    assert_eq!(counts(&cold), "24 states in 2 cases on 2 netlists, 24 simulated, 0 from the cache", "{cold}");
    assert_eq!(pin_counts(&cold), "12 capacitance runs in 2 cases on 2 netlists, 12 simulated, 0 from the cache", "{cold}");
    assert_eq!(entries(&folder).len(), 38);
    assert_eq!(figure_entries(&folder).len(), 36);

    // one progress line a state, with the written value and the windows used
    for case in ["nominal", "demo_wpe"] {
        let record = CellRecord::read(&folder.join(format!("records/{case}/{CELL}.json"))).unwrap();
        assert_eq!(record.states.len(), 6);
        for (index, state) in record.states.iter().enumerate() {
            let line = format!(
                "{CELL} {case} state {} of 6: {} {} x 1nW ({} windows)",
                index + 1,
                state.when,
                state.value,
                state.windows.len()
            );
            assert!(cold.lines().any(|printed| printed == line), "no line {line:?} in {cold}");
        }
    }
    let first = outputs(&folder);
    clear_outputs(&folder);
    let warm = characterise(&folder, &scenario);
    assert_eq!(counts(&warm), "24 states in 2 cases on 2 netlists, 0 simulated, 24 from the cache", "{warm}");
    assert_eq!(pin_counts(&warm), "12 capacitance runs in 2 cases on 2 netlists, 0 simulated, 12 from the cache", "{warm}");
    assert_eq!(warm.matches("x 1pf from ").count(), 12, "{warm}");
    assert_eq!(warm.matches(", output held, from the cache").count(), 12, "{warm}");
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
    assert_eq!(pin_counts(&damaged_pin), "12 capacitance runs in 2 cases on 2 netlists, 1 simulated, 11 from the cache", "{damaged_pin}");
    assert_eq!(counts(&damaged_pin), "24 states in 2 cases on 2 netlists, 0 simulated, 24 from the cache", "{damaged_pin}");
    assert_eq!(outputs(&folder), first);

    // an entry stored under another key's name is rejected too
    let list = figure_entries(&folder);
    std::fs::copy(&list[2], &list[3]).unwrap();
    let moved = characterise(&folder, &scenario);
    assert_eq!(simulated(&moved), 1, "{moved}");
    assert!(moved.contains("holds key"), "{moved}");

    // a comment alone: every state hits, and the library and record carry the new file's hash
    let commented = folder.join("demo_wpe.toml");
    let text = format!("# a comment alone\n{}", std::fs::read_to_string(&scenario).unwrap());
    std::fs::write(&commented, &text).unwrap();
    let comment = characterise(&folder, &commented);
    assert_eq!(counts(&comment), "24 states in 2 cases on 2 netlists, 0 simulated, 24 from the cache", "{comment}");
    assert_eq!(pin_counts(&comment), "12 capacitance runs in 2 cases on 2 netlists, 0 simulated, 12 from the cache", "{comment}");
    let hash = sha256_hex(text.as_bytes());
    let library = std::fs::read_to_string(folder.join(format!("cells/demo_wpe/{CELL}.lib"))).unwrap();
    assert!(library.contains(&format!("SHA-256 {hash}")), "{library}");
    let record = CellRecord::read(&folder.join(format!("records/demo_wpe/{CELL}.json"))).unwrap();
    assert_eq!(record.scenario_sha256.as_deref(), Some(hash.as_str()));

    // one input changed: the scenario's states miss, nominal still hits
    std::fs::write(&commented, text.replace("kvth0we = 0.012", "kvth0we = 0.015")).unwrap();
    let stale = characterise(&folder, &commented);
    assert_eq!(counts(&stale), "24 states in 2 cases on 2 netlists, 12 simulated, 12 from the cache", "{stale}");
    assert_eq!(pin_counts(&stale), "12 capacitance runs in 2 cases on 2 netlists, 4 simulated, 8 from the cache", "{stale}");

    // a cached nominal delvto that the loaded circuit does not hold fails the next run that loads it
    let nominal = entries(&folder)
        .into_iter()
        .find(|path| std::fs::read_to_string(path).unwrap().contains("msky130_fd_pr__pfet_01v8_hvt[delvto]\",\n        -0.014\n"))
        .expect("a nominal delvto entry");
    let text = std::fs::read_to_string(&nominal).unwrap();
    std::fs::write(&nominal, text.replacen("\n        -0.014\n", "\n        -0.015\n", 1)).unwrap();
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
        .arg("--cell")
        .arg(root.join("cells/sky130_fd_sc_hd__inv_1.toml"))
        .arg("--header")
        .arg(root.join("headers/tt_025C_1v80.lib"))
        .arg("--deck")
        .arg(root.join("decks/leakage_state.sp"))
        .args(["--library-name", "alder_leak_{scenario}__tt_025C_1v80"])
        .arg("--extracted")
        .arg(root.join("tests/fixtures/extracted/sky130_fd_sc_hd__inv_1.spice"))
        .args(["--cells-dir", "cells", "--records-dir", "records", "--run-dir", "run", "--cache", "cache"])
        .output()
        .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let entries = |path: &Path| std::fs::read_dir(path).map(|list| list.count()).unwrap_or(0);
    assert_eq!(entries(&folder.join("run/cache")), 0, "cache opened beneath the run folder");
    // two states, the two edges of A and the nominal delvto on each netlist
    assert_eq!(entries(&folder.join("cache")), 10);
    std::fs::remove_dir_all(&folder).ok();
}
