// ----------------------------------------------------------------------
// opensta_states.rs  OpenSTA per-state leakage check against real sta
// ----------------------------------------------------------------------

mod common;

use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use alder_leak::check::opensta_states::{check_library, LIMIT};
use common::{fails_with, scratch};

const COMMITTED: &str = "lib/alder_leak_nominal__tt_025C_1v80.lib";
const LATCH: &str = "tests/cases/opensta/dlxtp_1.lib";
const KIT: &str = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const DFRTP: &str = "sky130_fd_sc_hd__dfrtp_1";
const DLXTP: &str = "sky130_fd_sc_hd__dlxtp_1";

fn opensta_states(libraries: &[&Path], extra: &[&str], path: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_alder-leak"));
    command.arg("opensta-states").args(libraries).args(extra);
    if let Some(path) = path {
        command.env("PATH", path);
    }
    command.output().unwrap()
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn passes(output: &Output) -> String {
    let printed = stdout(output);
    assert!(output.status.success(), "stdout: {printed}\nstderr: {}", String::from_utf8_lossy(&output.stderr));
    printed
}

/// The latch library with `from` replaced by `to`, written into `folder`.
fn edited_latch(folder: &Path, from: &str, to: &str) -> PathBuf {
    let text = std::fs::read_to_string(LATCH).unwrap();
    assert_eq!(text.matches(from).count(), 1, "{from}");
    let path = folder.join("dlxtp_1.lib");
    std::fs::write(&path, text.replace(from, to)).unwrap();
    path
}

fn run_dir(folder: &Path) -> String {
    folder.join("run").display().to_string()
}

// ----------------------------------------------------------------------
// Libraries that pass
// ----------------------------------------------------------------------

/// Cells of the committed library that hold leakage groups; the support cells' groups are left out
/// where their leakage misses the kit, as merge writes them.
const WITH_LEAKAGE: &str = "sky130_fd_sc_hd__dfrtp_1,sky130_fd_sc_hd__dlxtp_1,sky130_fd_sc_hd__dlclkp_1";

#[test]
fn committed_library_passes() {
    let folder = scratch("opensta_states", "committed");
    let output = opensta_states(&[Path::new(COMMITTED)], &["--cells", WITH_LEAKAGE, "--run-dir", &run_dir(&folder)], None);
    let printed = passes(&output);
    assert!(printed.starts_with("OpenSTA 3.1.0, limit 0.1 % of each Liberty value\n"), "{printed}");
    for (cell, count) in [(DFRTP, 12), (DLXTP, 6), ("sky130_fd_sc_hd__dlclkp_1", 6)] {
        let line = printed.lines().find(|line| line.contains(cell)).unwrap();
        assert!(line.contains(&format!("{count} states")) && line.ends_with("  pass"), "{line}");
    }
    assert!(printed.contains("1 library, 3 cells, 24 states") && printed.contains(", 0 faults"), "{printed}");

    // a support cell without leakage groups has no state to read, which fails when it is asked for
    let folder = scratch("opensta_states", "committed_all");
    let output = opensta_states(&[Path::new(COMMITTED)], &["--run-dir", &run_dir(&folder)], None);
    assert!(!output.status.success());
    let line = stdout(&output).lines().find(|line| line.contains("sky130_fd_sc_hd__inv_1")).unwrap().to_string();
    assert!(line.contains("0 states") && line.ends_with("fail"), "{line}");
}

#[test]
fn design_review_finding_6_clock_states_read_their_own_values() {
    let folder = scratch("opensta_states", "finding_6");
    let cells: Vec<String> = WITH_LEAKAGE.split(',').map(str::to_string).collect();
    let check = check_library(Path::new(COMMITTED), Path::new("cells"), &folder, &cells, Path::new("sta/leakage_states.tcl"), None);
    assert!(check.passes(), "{:?}", check.faults);

    // Named pair
    let dfrtp = check.cell(DFRTP).unwrap();
    let read = |when: &str| {
        let state = dfrtp.states.iter().find(|state| state.when == when).unwrap();
        (state.opensta.unwrap().leakage_w, state.liberty_w)
    };
    let (high, high_liberty) = read("RESET_B&CLK&D&Q");
    let (low, low_liberty) = read("RESET_B&!CLK&D&Q");
    assert!((high / 2.3891e-11 - 1.0).abs() <= LIMIT, "{high}");
    assert!((low / 1.96024e-11 - 1.0).abs() <= LIMIT, "{low}");
    assert!((high_liberty / 2.3891e-11 - 1.0).abs() < 1e-9 && (low_liberty / 1.96024e-11 - 1.0).abs() < 1e-9);

    // Every pair that differs only in the clock pin
    for (cell, clock) in [(DFRTP, "CLK"), (DLXTP, "GATE")] {
        let states = &check.cell(cell).unwrap().states;
        let mut pairs = 0;
        for state in states.iter().filter(|state| state.when.split('&').any(|term| term == clock)) {
            let other_when = state
                .when
                .split('&')
                .map(|term| if term == clock { format!("!{clock}") } else { term.to_string() })
                .collect::<Vec<_>>()
                .join("&");
            let Some(other) = states.iter().find(|other| other.when == other_when) else { continue };
            pairs += 1;
            for one in [state, other] {
                let error = one.error().unwrap();
                assert!(error.abs() <= LIMIT, "{cell} {}: {error}", one.when);
            }
            assert_ne!(state.opensta.unwrap().leakage_w, other.opensta.unwrap().leakage_w, "{cell} {}", state.when);
        }
        assert_eq!(pairs, if cell == DFRTP { 6 } else { 2 }, "{cell}");
    }
}

#[test]
fn picowatt_library_passes() {
    let folder = scratch("opensta_states", "picowatt");
    let printed = passes(&opensta_states(&[Path::new(LATCH)], &["--run-dir", &run_dir(&folder)], None));
    assert!(printed.contains("1 library, 1 cell, 6 states"), "{printed}");
}

#[test]
fn kit_library_with_named_cells_passes() {
    let kit = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is set")).join(KIT);
    let folder = scratch("opensta_states", "kit");
    let cells = format!("{DFRTP},{DLXTP}");
    let printed = passes(&opensta_states(&[&kit], &["--cells", &cells, "--run-dir", &run_dir(&folder)], None));
    assert!(printed.contains("2 cells, 18 states"), "{printed}");
}

#[test]
fn kit_scan_enable_and_clock_gate_cells_pass() {
    let kit = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is set")).join(KIT);
    let folder = scratch("opensta_states", "kit_new_cells");
    let cells = "sky130_fd_sc_hd__sdfxtp_1,sky130_fd_sc_hd__edfxtp_1,sky130_fd_sc_hd__dlclkp_1,sky130_fd_sc_hd__dfxtp_4";
    let printed = passes(&opensta_states(&[&kit], &["--cells", cells, "--run-dir", &run_dir(&folder)], None));
    for (cell, count) in [("sdfxtp_1", 32), ("edfxtp_1", 16), ("dlclkp_1", 6), ("dfxtp_4", 8)] {
        let line = printed.lines().find(|line| line.contains(cell)).unwrap();
        assert!(line.contains(&format!("{count} states")) && line.ends_with("  pass"), "{line}");
    }
    assert!(printed.contains("4 cells, 62 states"), "{printed}");
}

#[test]
fn expected_values_come_from_another_library_in_its_own_unit() {
    let folder = scratch("opensta_states", "expected");
    let kit = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is set")).join(KIT);

    // The latch case holds the committed dlxtp_1 values in 1pW
    let extra = ["--cells", DLXTP, "--expected", LATCH, "--run-dir"];
    let run = run_dir(&folder);
    let printed = passes(&opensta_states(&[Path::new(COMMITTED)], &[&extra[..], &[&run]].concat(), None));
    assert!(printed.contains(&format!("values expected from {LATCH}")), "{printed}");
    assert!(printed.contains("1 library, 1 cell, 6 states") && printed.contains(", 0 faults"), "{printed}");

    // The kit's own dlxtp_1 reads the kit's values, not ours
    let output = opensta_states(&[&kit], &[&extra[..], &[&run]].concat(), None);
    fails_with(&output, "state !D&!GATE&!Q reads");
    fails_with(&output, "W in OpenSTA against 9.981100e-12 W in Liberty");
}

#[test]
fn two_libraries_of_one_name_run_apart() {
    let folder = scratch("opensta_states", "same_stem");
    let copy = edited_latch(&folder, "library (opensta_dlxtp_1)", "library (opensta_dlxtp_1_copy)");
    let printed = passes(&opensta_states(&[Path::new(LATCH), &copy], &["--run-dir", &run_dir(&folder)], None));
    assert!(printed.contains("2 libraries, 2 cells, 12 states"), "{printed}");
    assert!(folder.join("run/dlxtp_1/sta.log").is_file() && folder.join("run/dlxtp_1_2/sta.log").is_file());
}

// ----------------------------------------------------------------------
// Libraries that fail
// ----------------------------------------------------------------------

#[test]
fn missing_state_fails_naming_it() {
    let folder = scratch("opensta_states", "missing_state");
    let group = "        leakage_power () {\n            related_pg_pin : \"VPWR\";\n            value : 9.94165;\n            when : \"!D&GATE&!Q\";\n        }\n";
    let library = edited_latch(&folder, group, "");
    let output = opensta_states(&[&library], &["--run-dir", &run_dir(&folder)], None);
    fails_with(&output, "lacks state !D&GATE&!Q of description cells/sky130_fd_sc_hd__dlxtp_1.toml");
}

#[test]
fn state_with_two_groups_fails_naming_it() {
    let folder = scratch("opensta_states", "two_groups");
    let library = edited_latch(&folder, "when : \"D&!GATE&!Q\";", "when : \"!GATE&D&Q\";");
    let output = opensta_states(&[&library], &["--run-dir", &run_dir(&folder)], None);
    fails_with(&output, "state D&!GATE&Q of description cells/sky130_fd_sc_hd__dlxtp_1.toml is matched twice");
    fails_with(&output, "lacks state D&!GATE&!Q");
}

// OpenSTA 3.1.0 printed "Error: 1131 FOLDER/dlxtp_1.lib line 52, when syntax error." and ended
// with exit status 1 on a double inversion, which the project's parser takes as D.
#[test]
fn when_opensta_rejects_fails() {
    let folder = scratch("opensta_states", "double_inversion");
    let library = edited_latch(&folder, "when : \"D&GATE&Q\";", "when : \"!!D&GATE&Q\";");
    let output = opensta_states(&[&library], &["--run-dir", &run_dir(&folder)], None);
    fails_with(&output, "OpenSTA printed: Error: 1131");
    fails_with(&output, "when syntax error");
    fails_with(&output, "OpenSTA ended with exit status 1");
    fails_with(&output, "ends without the line");
}

// OpenSTA 3.1.0 printed "Warning 1130: FOLDER/dlxtp_1.lib line 27, when references unknown
// port D." for each group, "Warning 201: leakage_states.v line 42, instance u0_0 port D not
// found." for each instance, and then ended with signal 11.
#[test]
fn when_naming_a_pin_the_cell_lacks_fails() {
    let folder = scratch("opensta_states", "pin_lacking");
    let pin = "        pin (\"D\") {\n            direction : input;\n            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n        }\n";
    let library = edited_latch(&folder, pin, "");
    let output = opensta_states(&[&library], &["--run-dir", &run_dir(&folder)], None);
    fails_with(&output, "when references unknown port D.");
    fails_with(&output, "OpenSTA ended with");
    let log = std::fs::read_to_string(folder.join("run/dlxtp_1/sta.log")).unwrap();
    assert!(log.contains("Warning 1130:"), "{log}");
}

#[test]
fn library_read_with_a_warning_fails() {
    let folder = scratch("opensta_states", "missing_template");
    let timing = "function : \"IQ\";\n            timing () {\n                related_pin : \"GATE\";\n                cell_rise (nokit_template) {\n                    values (\"0.1\");\n                }\n            }";
    let library = edited_latch(&folder, "function : \"IQ\";", timing);
    let output = opensta_states(&[&library], &["--run-dir", &run_dir(&folder)], None);
    fails_with(&output, "OpenSTA printed: Warning 1253:");
    fails_with(&output, "table template nokit_template not found.");
    // Every value is still read, and the library fails as a whole
    let printed = stdout(&output);
    assert!(printed.contains("6 states  worst"), "{printed}");
    assert!(printed.lines().nth(1).unwrap().ends_with("  fail"), "{printed}");
}

#[test]
fn unknown_related_pg_pin_fails() {
    let folder = scratch("opensta_states", "unknown_pg_pin");
    let library = edited_latch(
        &folder,
        "related_pg_pin : \"VPWR\";\n            value : 8.3829;",
        "related_pg_pin : \"VNOKIT\";\n            value : 8.3829;",
    );
    let output = opensta_states(&[&library], &["--run-dir", &run_dir(&folder)], None);
    fails_with(&output, "OpenSTA printed: Warning 1290:");
    fails_with(&output, "port VNOKIT not found.");
}

// ----------------------------------------------------------------------
// Missing inputs
// ----------------------------------------------------------------------

#[test]
fn missing_library_fails() {
    let folder = scratch("opensta_states", "missing_library");
    let output = opensta_states(&[Path::new("tests/cases/opensta/nokit.lib")], &["--run-dir", &run_dir(&folder)], None);
    fails_with(&output, "Liberty file tests/cases/opensta/nokit.lib does not exist");
}

#[test]
fn missing_sta_fails() {
    let folder = scratch("opensta_states", "missing_sta");
    let output = opensta_states(&[Path::new(LATCH)], &["--run-dir", &run_dir(&folder)], Some(""));
    fails_with(&output, "running sta -version");
}

#[test]
fn missing_script_fails() {
    let folder = scratch("opensta_states", "missing_script");
    let output = opensta_states(
        &[Path::new(LATCH)],
        &["--run-dir", &run_dir(&folder), "--script", "sta/nokit.tcl"],
        None,
    );
    fails_with(&output, "OpenSTA script sta/nokit.tcl");
}

#[test]
fn missing_description_fails() {
    let folder = scratch("opensta_states", "missing_description");
    let empty = folder.join("cells");
    std::fs::create_dir_all(&empty).unwrap();
    let output = opensta_states(
        &[Path::new(LATCH)],
        &["--run-dir", &run_dir(&folder), "--cells-dir", &empty.display().to_string()],
        None,
    );
    fails_with(&output, "cell sky130_fd_sc_hd__dlxtp_1 has no description");
    fails_with(&output, "OpenSTA was not run");
}

#[test]
fn named_cell_the_library_lacks_fails() {
    let folder = scratch("opensta_states", "named_lacking");
    let output = opensta_states(
        &[Path::new(COMMITTED)],
        &["--run-dir", &run_dir(&folder), "--cells", &format!("{DLXTP},nokit_cell")],
        None,
    );
    fails_with(&output, "has no cell nokit_cell");
    assert!(stdout(&output).contains("2 cells, 6 states"), "{}", stdout(&output));
}

#[test]
fn kit_library_without_named_cells_fails() {
    let kit = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is set")).join(KIT);
    let folder = scratch("opensta_states", "kit_every_cell");
    let output = opensta_states(&[&kit], &["--run-dir", &run_dir(&folder)], None);
    fails_with(&output, "cell sky130_fd_sc_hd__a2111o_1 has no description");
}

// ----------------------------------------------------------------------
// Garbled OpenSTA output, made by a stand-in sta around the real one
// ----------------------------------------------------------------------

fn real_sta() -> PathBuf {
    let path = std::env::var_os("PATH").unwrap();
    std::env::split_paths(&path).map(|folder| folder.join("sta")).find(|candidate| candidate.is_file()).expect("sta on PATH")
}

/// A folder holding an `sta` that runs the real one and then `tail` (shell text).
fn stand_in(folder: &Path, tail: &str) -> String {
    let bin = folder.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    let script = format!(
        "#!/bin/sh\n# Test stand-in for sta, which changes its output\nif [ \"$1\" = \"-version\" ]; then exec '{}' \"$@\"; fi\n'{}' \"$@\" {tail}\n",
        real_sta().display(),
        real_sta().display()
    );
    let path = bin.join("sta");
    std::fs::write(&path, script).unwrap();
    std::fs::set_permissions(&path, std::fs::Permissions::from_mode(0o755)).unwrap();
    format!("{}:{}", bin.display(), std::env::var("PATH").unwrap())
}

fn with_stand_in(name: &str, tail: &str) -> Output {
    let folder = scratch("opensta_states", name);
    let path = stand_in(&folder, tail);
    opensta_states(&[Path::new(LATCH)], &["--run-dir", &run_dir(&folder)], Some(&path))
}

#[test]
fn stand_in_without_changes_passes() {
    passes(&with_stand_in("stand_in_same", ""));
}

#[test]
fn non_zero_exit_fails() {
    let output = with_stand_in("exit_status", "; exit 3");
    fails_with(&output, "OpenSTA ended with exit status 3");
    assert!(stdout(&output).contains(", 1 fault"), "{}", stdout(&output));
}

#[test]
fn truncated_log_fails() {
    let output = with_stand_in("truncated", "| head -n 5");
    fails_with(&output, "ends without the line");
    fails_with(&output, "has no row for instance");
}

#[test]
fn missing_instance_row_fails() {
    let output = with_stand_in("missing_row", "| grep -v ' u0_2$'");
    fails_with(&output, "state !D&GATE&!Q has no row for instance u0_2");
}

#[test]
fn unknown_instance_row_fails() {
    let output = with_stand_in("unknown_row", "| sed 's/ u0_2$/ u9_9/'");
    fails_with(&output, "lists instance u9_9, which the netlist lacks");
    fails_with(&output, "state !D&GATE&!Q has no row for instance u0_2");
}

#[test]
fn unparsed_line_fails() {
    let output = with_stand_in("unparsed", "| sed 's/^----/----\\nLeakage in W/'");
    fails_with(&output, "unparsed line 4 of the OpenSTA log: Leakage in W");
}

#[test]
fn unnumbered_warning_fails() {
    let output = with_stand_in("unnumbered_warning", "| sed 's/^----/----\\nWarning: made up by the stand-in/'");
    fails_with(&output, "OpenSTA printed: Warning: made up by the stand-in");
}

// The state D&!GATE&!Q is 12.5084 pW; 0.11 % is 0.01376 pW
#[test]
fn values_just_past_the_limit_fail() {
    for (name, value, sign) in [("above", "1.252216e-11", "+0.1100"), ("below", "1.249464e-11", "-0.1100")] {
        let output = with_stand_in(name, &format!("| sed 's/1.250840e-11/{value}/g'"));
        fails_with(&output, &format!("state D&!GATE&!Q reads {value} W in OpenSTA against 1.250840e-11 W in Liberty ({sign} %)"));
    }
}

// 0.09 % of 12.5084 pW is 0.01126 pW
#[test]
fn values_just_inside_the_limit_pass() {
    for (name, value) in [("inside_above", "1.251966e-11"), ("inside_below", "1.249714e-11")] {
        let printed = passes(&with_stand_in(name, &format!("| sed 's/1.250840e-11/{value}/g'")));
        assert!(printed.contains("worst +0.0900 % (D&!GATE&!Q)") || printed.contains("worst -0.0900 % (D&!GATE&!Q)"), "{printed}");
    }
}
