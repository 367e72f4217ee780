// ----------------------------------------------------------------------
// opensta_compare.rs  Two libraries' OpenSTA reports against real sta
// ----------------------------------------------------------------------

mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use common::{fails_with, scratch};

const CASE: &str = "tests/cases/opensta_compare";
const KIT: &str = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";

fn kit() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is set")).join(KIT)
}

fn compare(first: &Path, second: &Path, folder: &Path, path: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_alder-leak"));
    command
        .arg("opensta-compare")
        .args([first, second])
        .args(["--top", "path", "--run-dir"])
        .arg(folder.join("run"))
        .arg("--netlist")
        .arg(Path::new(CASE).join("path.v"))
        .arg("--sdc")
        .arg(Path::new(CASE).join("path.sdc"))
        .arg("--reports")
        .arg(Path::new(CASE).join("reports.tcl"));
    if let Some(path) = path {
        command.env("PATH", path);
    }
    command.output().unwrap()
}

/// The kit's cells named, with the header and nothing else.
fn kit_subset(folder: &Path, cells: &str) -> PathBuf {
    let output = folder.join("subset.lib");
    let status = Command::new(env!("CARGO_BIN_EXE_alder-leak"))
        .arg("subset")
        .arg(kit())
        .args(["--cells", cells, "--output"])
        .arg(&output)
        .status()
        .unwrap();
    assert!(status.success());
    output
}

#[test]
fn kit_against_itself_passes() {
    let folder = scratch("opensta_compare", "itself");
    let output = compare(&kit(), &kit(), &folder, None);
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{printed}\n{}", String::from_utf8_lossy(&output.stderr));
    for line in ["arrival ns", "slack ns", "internal W", "switching W", "leakage W"] {
        assert!(printed.contains(line), "{line}: {printed}");
    }
    assert!(printed.contains("worst 0.00 digits") && printed.contains(", 0 faults"), "{printed}");
}

#[test]
fn subset_holding_the_case_cells_gives_the_same_reports() {
    let folder = scratch("opensta_compare", "subset");
    let cells = "sky130_fd_sc_hd__dfxtp_1,sky130_fd_sc_hd__nand2_1,sky130_fd_sc_hd__inv_1";
    let subset = kit_subset(&folder, cells);
    let output = compare(&kit(), &subset, &folder, None);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
}

#[test]
fn library_lacking_a_cell_of_the_case_fails() {
    let folder = scratch("opensta_compare", "lacking");
    let subset = kit_subset(&folder, "sky130_fd_sc_hd__dfxtp_1,sky130_fd_sc_hd__inv_1");
    let output = compare(&kit(), &subset, &folder, None);
    fails_with(&output, "second log");
    fails_with(&output, "OpenSTA printed");
}

#[test]
fn missing_library_and_missing_sta_fail() {
    let folder = scratch("opensta_compare", "missing");
    let output = compare(&kit(), &folder.join("nokit.lib"), &folder, None);
    fails_with(&output, "nokit.lib");

    let output = compare(&kit(), &kit(), &folder, Some(""));
    fails_with(&output, "running sta -version");
}
