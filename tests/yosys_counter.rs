// ----------------------------------------------------------------------
// yosys_counter.rs  Yosys counter check against real yosys and iverilog
// ----------------------------------------------------------------------

mod common;

use std::collections::{BTreeMap, BTreeSet};
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use alder_leak::check::yosys_counter::{
    kit_models, library_faults, netlist_faults, read_library, read_netlist, read_simulation, read_stat,
    script_for_run, simulate, stat_faults, Library, Simulation, BUFFER, CYCLES, FLOP,
};
use common::{fails_with, read, scratch};

const CASES: &str = "tests/cases/counter";
const SUPPORT: &str = "tests/cases/counter/support.lib";
const TESTBENCH: &str = "synth/counter_tb.v";
const BUFFER_FAULT: &str = "has no sky130_fd_sc_hd__buf_1, which abc needs to map the counter";

fn case(name: &str) -> PathBuf {
    Path::new(CASES).join(name)
}

fn yosys_counter(library: &Path, folder: &Path, extra: &[&str], environment: &[(&str, Option<&str>)]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_alder-leak"));
    command
        .arg("yosys-counter")
        .arg("--library")
        .arg(library)
        .arg("--run-dir")
        .arg(folder.join("run"))
        .arg("--report")
        .arg(folder.join("counter.md"))
        .args(extra);
    for (name, value) in environment {
        match value {
            Some(value) => command.env(name, value),
            None => command.env_remove(name),
        };
    }
    command.output().unwrap()
}

fn passes(output: &Output) -> String {
    let printed = String::from_utf8_lossy(&output.stdout).into_owned();
    assert!(output.status.success(), "stdout: {printed}\nstderr: {}", String::from_utf8_lossy(&output.stderr));
    printed
}

/// The support library with `cell`'s group taken out, written into `folder`.
fn without_cell(folder: &Path, cell: &str) -> PathBuf {
    let text = read(PathBuf::from(SUPPORT));
    let start = text.find(&format!("    cell (\"{cell}\")")).unwrap();
    let end = text[start + 1..].find("    cell (").map_or(text.rfind('}').unwrap(), |next| start + 1 + next);
    let path = folder.join(format!("without_{cell}.lib"));
    std::fs::write(&path, format!("{}{}", &text[..start], &text[end..])).unwrap();
    path
}

fn support() -> Library {
    read_library(Path::new(SUPPORT)).unwrap()
}

// ----------------------------------------------------------------------
// Whole check
// ----------------------------------------------------------------------

#[test]
fn support_library_maps_and_counts() {
    let folder = scratch("yosys_counter", "support");
    let printed = passes(&yosys_counter(Path::new(SUPPORT), &folder, &[], &[]));
    assert!(printed.contains(&format!("library {SUPPORT}: 5 cells, {BUFFER} present")), "{printed}");
    assert!(printed.contains(&format!("stat: 18 cells, 4 {FLOP}")), "{printed}");
    assert!(printed.contains("simulation: 26 checks, pass"), "{printed}");

    let report = read(folder.join("counter.md"));
    for heading in ["## 1. Design", "## 2. Library", "## 3. Mapped cells", "## 4. Simulation", "## 5. Result"] {
        assert!(report.contains(&format!("\n{heading}\n")), "{heading}");
    }
    assert!(report.contains("abc needs sky130_fd_sc_hd__buf_1 in the library and stops with \"status B\""), "{report}");
    let mapped = &report[report.find("## 3. Mapped cells").unwrap()..];
    assert_eq!(common::report_row(mapped, FLOP), [FLOP, "4", "100.096", "yes", "4"]);
    assert_eq!(common::report_row(mapped, "total"), ["total", "18", "152.646", "", "18"]);
    assert!(report.contains("The testbench's closing line reads \"counter_tb: pass 26 checks\"."), "{report}");
    assert!(report.contains("The check passes."), "{report}");
}

#[test]
fn design_review_finding_8_library_without_buf_1_fails() {
    let folder = scratch("yosys_counter", "finding_8");
    let library = without_cell(&folder, BUFFER);
    let output = yosys_counter(&library, &folder, &[], &[]);
    fails_with(&output, BUFFER_FAULT);
    fails_with(&output, "design review finding 8");
    fails_with(&output, "Yosys printed: ERROR: ABC failed with status B");
    let report = read(folder.join("counter.md"));
    assert!(report.contains("The simulation was not run"), "{report}");
    assert_eq!(common::report_row(&report, BUFFER), [BUFFER, "missing"]);
}

#[test]
fn library_without_the_flop_fails() {
    let folder = scratch("yosys_counter", "without_flop");
    let library = without_cell(&folder, FLOP);
    let output = yosys_counter(&library, &folder, &[], &[]);
    fails_with(&output, &format!("has no {FLOP}, the flop that the counter must map onto"));
}

/// Yosys caches each library's abc cells by path and a time stamp in seconds, so a library
/// rewritten in place with an old time stamp would map with its earlier cells.
#[test]
fn library_rewritten_in_place_maps_afresh() {
    let folder = scratch("yosys_counter", "rewritten");
    let library = folder.join("library.lib");
    let text = read(PathBuf::from(SUPPORT));
    std::fs::write(&library, &text).unwrap();
    let stamp = std::time::SystemTime::UNIX_EPOCH + std::time::Duration::from_secs(1_600_000_000);
    File::options().write(true).open(&library).unwrap().set_modified(stamp).unwrap();
    passes(&yosys_counter(&library, &folder, &[], &[]));

    // nand2_1 and nor2_1 exchange functions, which the kit's models do not
    let exchanged = text
        .replace("function : \"!(A&B)\"", "function : \"nand\"")
        .replace("function : \"!(A|B)\"", "function : \"!(A&B)\"")
        .replace("function : \"nand\"", "function : \"!(A|B)\"");
    assert_ne!(exchanged, text);
    std::fs::write(&library, exchanged).unwrap();
    File::options().write(true).open(&library).unwrap().set_modified(stamp).unwrap();
    let output = yosys_counter(&library, &folder, &[], &[]);
    fails_with(&output, "clock 1: count");
}

#[test]
fn logic_left_unmapped_fails() {
    let folder = scratch("yosys_counter", "no_abc");
    let script = case("no_abc.ys");
    let output = yosys_counter(Path::new(SUPPORT), &folder, &["--script", script.to_str().unwrap()], &[]);
    fails_with(&output, "stat lists 2 $_XOR_, which is not a cell of tests/cases/counter/support.lib");
    fails_with(&output, "the mapped netlist has 2 $_XOR_, which is not a cell of");
    let report = read(folder.join("counter.md"));
    assert!(report.contains("The simulation was not run, because the mapped netlist holds cells outside the library."), "{report}");
}

#[test]
fn script_without_stat_fails() {
    let folder = scratch("yosys_counter", "no_stat");
    let script = case("no_stat.ys");
    let output = yosys_counter(Path::new(SUPPORT), &folder, &["--script", script.to_str().unwrap()], &[]);
    fails_with(&output, "stat.txt, so the stat section is missing");
}

#[test]
fn missing_tools_fail() {
    let folder = scratch("yosys_counter", "missing_tools");
    let empty = folder.join("empty");
    std::fs::create_dir_all(&empty).unwrap();
    let output = yosys_counter(Path::new(SUPPORT), &folder, &[], &[("PATH", Some(empty.to_str().unwrap()))]);
    fails_with(&output, "yosys is not on PATH");
    fails_with(&output, "iverilog is not on PATH");

    // Yosys alone
    let yosys_only = folder.join("yosys_only");
    std::fs::create_dir_all(&yosys_only).unwrap();
    let path = std::env::var_os("PATH").unwrap();
    let yosys = std::env::split_paths(&path).map(|dir| dir.join("yosys")).find(|candidate| candidate.is_file()).unwrap();
    std::os::unix::fs::symlink(yosys, yosys_only.join("yosys")).unwrap();
    let output = yosys_counter(Path::new(SUPPORT), &folder, &[], &[("PATH", Some(yosys_only.to_str().unwrap()))]);
    fails_with(&output, "iverilog is not on PATH");
    let report = read(folder.join("counter.md"));
    assert!(report.contains("The simulation was not run, because Icarus Verilog could not be run."), "{report}");
}

#[test]
fn missing_kit_fails() {
    let folder = scratch("yosys_counter", "missing_kit");
    let output = yosys_counter(Path::new(SUPPORT), &folder, &[], &[("PDK_ROOT", None)]);
    fails_with(&output, "PDK_ROOT is not set");
    let output = yosys_counter(Path::new(SUPPORT), &folder, &[], &[("PDK_ROOT", Some("/nonexistent/nokit"))]);
    fails_with(&output, "/nonexistent/nokit/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v does not exist");
}

#[test]
fn missing_or_garbled_library_fails() {
    let folder = scratch("yosys_counter", "bad_library");
    let output = yosys_counter(&case("nokit.lib"), &folder, &[], &[]);
    fails_with(&output, "nokit.lib does not exist");
    let output = yosys_counter(Path::new("tests/cases/liberty/unbalanced_brace.lib"), &folder, &[], &[]);
    fails_with(&output, "unbalanced_brace.lib");
    assert!(!folder.join("run/stat.txt").exists());
}

// ----------------------------------------------------------------------
// Simulation of hand-mapped netlists
// ----------------------------------------------------------------------

fn simulated(name: &str) -> Simulation {
    let folder = scratch("yosys_counter", &format!("simulate_{}", name.trim_end_matches(".v")));
    simulate(&folder, &case(name), Path::new(TESTBENCH), &kit_models().unwrap()).unwrap()
}

#[test]
fn hand_counter_passes() {
    let simulation = simulated("counter_hand.v");
    assert!(simulation.passes(), "{:?}", simulation.faults);
    assert_eq!(simulation.checks.len(), 26);
    assert_eq!(simulation.clocks_before_reset(), CYCLES);
    assert_eq!(simulation.wrap(), Some(16));
    assert_eq!(simulation.async_reset_from(), Some(4));
}

#[test]
fn counting_by_two_fails() {
    let simulation = simulated("counter_by_two.v");
    assert!(!simulation.passes());
    for fault in ["clock 1: count 0010, expected 0001", "clock 8: count 0000, expected 1000", "the testbench failed 22 of 26 checks"] {
        assert!(simulation.faults.iter().any(|found| found == fault), "{fault}: {:?}", simulation.faults);
    }
}

#[test]
fn synchronous_reset_fails_the_asynchronous_check() {
    let simulation = simulated("counter_sync_reset.v");
    assert!(!simulation.passes());
    assert!(simulation.faults.iter().any(|fault| fault == "async_reset: count 0100, expected 0000"), "{:?}", simulation.faults);
    assert!(!simulation.faults.iter().any(|fault| fault.starts_with("clock")), "{:?}", simulation.faults);
}

#[test]
fn missing_or_garbled_netlist_fails() {
    let folder = scratch("yosys_counter", "simulate_garbled");
    let models = kit_models().unwrap();
    let error = simulate(&folder, &case("nokit_counter.v"), Path::new(TESTBENCH), &models).unwrap_err();
    assert!(error.to_string().contains("nokit_counter.v does not exist"), "{error}");

    let garbled = folder.join("garbled.v");
    std::fs::write(&garbled, read(case("counter_hand.v")).replace("endmodule", "")).unwrap();
    let simulation = simulate(&folder, &garbled, Path::new(TESTBENCH), &models).unwrap();
    assert!(!simulation.passes());
    assert!(simulation.faults.iter().any(|fault| fault.starts_with("iverilog ended with exit status")), "{:?}", simulation.faults);
}

// ----------------------------------------------------------------------
// Simulation lines
// ----------------------------------------------------------------------

/// What the testbench prints for a counter that works.
fn good_lines() -> String {
    let mut lines = vec!["counter_tb: reset count 0000".to_string()];
    for clock in 1..=20u32 {
        lines.push(format!("counter_tb: clock {clock} count {:04b}", clock % 16));
    }
    lines.push("counter_tb: async_reset count 0000".into());
    lines.push("counter_tb: held count 0000".into());
    for clock in 21..=23u32 {
        lines.push(format!("counter_tb: clock {clock} count {:04b}", clock - 20));
    }
    lines.push("counter_tb: pass 26 checks".into());
    lines.join("\n") + "\n"
}

fn simulation_faults(text: &str) -> Vec<String> {
    read_simulation(text).faults
}

fn has(faults: &[String], expected: &str) -> bool {
    faults.iter().any(|fault| fault.contains(expected))
}

#[test]
fn good_lines_pass() {
    let simulation = read_simulation(&good_lines());
    assert!(simulation.passes(), "{:?}", simulation.faults);
    assert_eq!(simulation.checks.len(), 26);
    assert_eq!(simulation.pass_line.as_deref(), Some("counter_tb: pass 26 checks"));
    assert!(read_simulation(&good_lines().replace('\n', "\n\n")).passes());
}

#[test]
fn missing_or_extra_lines_fail() {
    let good = good_lines();
    let faults = simulation_faults(&good.replace("counter_tb: pass 26 checks\n", ""));
    assert_eq!(faults, ["the simulation has no closing line \"counter_tb: pass N checks\""]);
    let faults = simulation_faults(&good.replace("counter_tb: held", "VCD info: dumpfile\ncounter_tb: held"));
    assert_eq!(faults, ["unexpected line 23 of the simulation: VCD info: dumpfile"]);
    let faults = simulation_faults(&format!("{good}counter_tb: clock 24 count 0100\n"));
    assert_eq!(faults, ["line 28 follows the testbench's closing line: counter_tb: clock 24 count 0100"]);
    let faults = simulation_faults(&good.replace("pass 26 checks", "pass 25 checks"));
    assert_eq!(faults, ["the testbench passes \"25\" checks, and printed 26"]);
    let faults = simulation_faults("");
    assert!(has(&faults, "fewer than 20") && has(&faults, "never wraps") && has(&faults, "never checked") && has(&faults, "no closing line"), "{faults:?}");
}

#[test]
fn wrong_or_unknown_counts_fail() {
    let good = good_lines();
    let faults = simulation_faults(&good.replace("clock 5 count 0101", "clock 5 count 0110"));
    assert_eq!(faults, ["clock 5: count 0110, expected 0101"]);
    let faults = simulation_faults(&good.replace("clock 5 count 0101", "clock 5 count 01x1"));
    assert_eq!(faults, ["clock 5: count 01x1 is not 4 bits of 0 and 1"]);
    let faults = simulation_faults(&good.replace("clock 5 count 0101", "clock 5 count 101"));
    assert_eq!(faults, ["clock 5: count 101 is not 4 bits of 0 and 1"]);
    let faults = simulation_faults(&good.replace("async_reset count 0000", "async_reset count 0100"));
    assert_eq!(faults, ["async_reset: count 0100, expected 0000"]);
    let faults = simulation_faults(&good.replace("counter_tb: reset count 0000", "counter_tb: reset count 1111"));
    assert_eq!(faults, ["reset: count 1111, expected 0000"]);
}

#[test]
fn testbench_verdicts_fail() {
    let good = good_lines();
    let faults = simulation_faults(&good.replace("counter_tb: held", "counter_tb: miss, expected 0000\ncounter_tb: held"));
    assert_eq!(faults, ["the testbench expected 0000 at line 23"]);
    let faults = simulation_faults(&good.replace("pass 26 checks", "fail 1 of 26 checks"));
    assert_eq!(faults, ["the testbench failed 1 of 26 checks"]);
    let faults = simulation_faults(&good.replace("counter_tb: pass 26 checks", "counter_tb: time limit reached"));
    assert_eq!(faults, ["the testbench reached its time limit"]);
}

#[test]
fn cycle_limit_on_both_sides() {
    // 20 edges before the asynchronous reset pass, 19 fail
    let good = good_lines();
    assert!(read_simulation(&good).passes());
    let short = good.replace("counter_tb: clock 20 count 0100\n", "");
    let faults = simulation_faults(&short);
    assert!(has(&faults, "checked on 19 rising edges before the asynchronous reset, fewer than 20"), "{faults:?}");
    assert!(has(&faults, "clock 21 follows clock 19"), "{faults:?}");
}

#[test]
fn sequence_faults() {
    let good = good_lines();
    // Reset again before the count reaches 15
    let mut no_wrap = vec!["counter_tb: reset count 0000".to_string()];
    for clock in 1..=15u32 {
        no_wrap.push(format!("counter_tb: clock {clock} count {clock:04b}"));
    }
    no_wrap.push("counter_tb: async_reset count 0000".into());
    no_wrap.push("counter_tb: pass 17 checks".into());
    let faults = simulation_faults(&(no_wrap.join("\n") + "\n"));
    assert_eq!(
        faults,
        [
            "the count is checked on 15 rising edges before the asynchronous reset, fewer than 20",
            "the count never wraps from 1111 to 0000"
        ]
    );

    let faults = simulation_faults(&good.replace("counter_tb: reset count 0000\n", ""));
    assert!(has(&faults, "clock 1 comes before any reset"), "{faults:?}");
    let faults = simulation_faults(&good.replace("clock 3 count", "clock 4 count"));
    assert!(has(&faults, "clock 4 follows clock 2") && has(&faults, "clock 4 follows clock 4"), "{faults:?}");
    let faults = simulation_faults(&good.replace("counter_tb: held count 0000\n", "").replace(
        "counter_tb: clock 23 count 0011\n",
        "counter_tb: clock 23 count 0011\ncounter_tb: held count 0000\n",
    ));
    assert!(has(&faults, "held check comes outside a reset"), "{faults:?}");
}

#[test]
fn asynchronous_reset_at_zero_shows_nothing() {
    let mut lines = vec!["counter_tb: reset count 0000".to_string()];
    for clock in 1..=32u32 {
        lines.push(format!("counter_tb: clock {clock} count {:04b}", clock % 16));
    }
    lines.push("counter_tb: async_reset count 0000".into());
    lines.push("counter_tb: pass 34 checks".into());
    let faults = simulation_faults(&(lines.join("\n") + "\n"));
    assert_eq!(faults, ["the asynchronous reset is asserted at count 0, so it shows nothing"]);
}

// ----------------------------------------------------------------------
// stat
// ----------------------------------------------------------------------

fn stat_text() -> String {
    read(case("stat.txt"))
}

#[test]
fn stat_section_reads() {
    let stat = read_stat(&stat_text()).unwrap();
    assert_eq!(stat.module, "counter");
    assert_eq!(stat.total, 18);
    assert_eq!(stat.count(FLOP), 4);
    assert_eq!(stat.count("sky130_fd_sc_hd__nor2_1"), 8);
    assert_eq!(stat.rows.len(), 4);
    assert_eq!(stat.chip_area, 152.6464);
    assert_eq!(stat.sequential_area, Some(100.096));
    assert!(stat_faults(&stat, &support()).is_empty());
}

#[test]
fn garbled_or_missing_stat_fails() {
    let good = stat_text();
    for (from, to, expected) in [
        ("4  100.096   sky130_fd_sc_hd__dfrtp_1", "4x  100.096   sky130_fd_sc_hd__dfrtp_1", "unparsed line 16"),
        ("4  100.096   sky130_fd_sc_hd__dfrtp_1", "4  100.0.96   sky130_fd_sc_hd__dfrtp_1", "unparsed line 16"),
        ("4  100.096   sky130_fd_sc_hd__dfrtp_1", "4  100.096   sky130_fd_sc_hd__dfrtp_1 extra", "unparsed line 16"),
        ("18  152.646 cells", "17  152.646 cells", "counts 17 cells but its cell types add up to 18"),
        ("=== counter ===", "== counter ==", "unparsed line 4"),
        ("Local Count", "Local Cnt", "unparsed line 6"),
        ("15        - wires", "15        - wire", "unparsed line 9"),
        ("3        - ports", "3        - wires", "unparsed line 13"),
        ("   Chip area for module '\\counter': 152.646400\n", "", "unparsed line 21"),
        ("   Chip area for module '\\counter'", "   Chip area for module '\\other'", "unparsed line 21"),
        ("(65.57%)", "(65.57)", "unparsed line 22"),
        ("\n     of which", "\nleft over\n     of which", "unparsed line 22"),
        ("8   30.029   sky130_fd_sc_hd__nor2_1", "8   30.029   sky130_fd_sc_hd__dfrtp_1", "two rows"),
    ] {
        assert!(good.contains(from), "{from}");
        let error = read_stat(&good.replace(from, to)).expect_err(to);
        assert!(format!("{error:#}").contains(expected), "{to}: {error:#}");
    }
    let cut = &good[..good.find("        4   15.014").unwrap()];
    assert!(format!("{:#}", read_stat(cut).unwrap_err()).contains("ends before its chip area"));
    assert!(read_stat("").is_err());
    let only_heading = &good[..good.find("===").unwrap()];
    assert!(read_stat(only_heading).is_err());
}

#[test]
fn flop_count_on_both_sides() {
    let good = stat_text();
    let library = support();
    for (flops, total) in [(3, 17), (5, 19)] {
        let text = good
            .replace("4  100.096   sky130_fd_sc_hd__dfrtp_1", &format!("{flops}  100.096   sky130_fd_sc_hd__dfrtp_1"))
            .replace("18  152.646 cells", &format!("{total}  152.646 cells"));
        let faults = stat_faults(&read_stat(&text).unwrap(), &library);
        assert_eq!(faults, [format!("stat shows {flops} {FLOP}, where the counter needs exactly 4")]);
    }
}

#[test]
fn other_flops_fail() {
    let good = stat_text();

    // A flop of the library beside the four
    let mut library = support();
    library.cells.insert("sky130_fd_sc_hd__dfxtp_1".into());
    library.sequential.insert("sky130_fd_sc_hd__dfxtp_1".into());
    let text = good
        .replace("8   30.029   sky130_fd_sc_hd__nor2_1", "8   30.029   sky130_fd_sc_hd__nor2_1\n        1   20.019   sky130_fd_sc_hd__dfxtp_1")
        .replace("18  152.646 cells", "19  152.646 cells");
    let faults = stat_faults(&read_stat(&text).unwrap(), &library);
    assert_eq!(faults, ["stat shows 1 of the storage cell sky130_fd_sc_hd__dfxtp_1, where only sky130_fd_sc_hd__dfrtp_1 is expected"]);

    // One of Yosys's own flops in place of a mapped one
    let text = good
        .replace("4  100.096   sky130_fd_sc_hd__dfrtp_1", "3  75.072   sky130_fd_sc_hd__dfrtp_1\n        1        -   $_DFF_PN0_")
        .replace("\n   Chip area", "\n   Area for cell type $_DFF_PN0_ is unknown!\n\n   Chip area");
    let faults = stat_faults(&read_stat(&text).unwrap(), &support());
    assert!(faults.iter().any(|fault| fault.starts_with("stat lists 1 $_DFF_PN0_, which is not a cell of")), "{faults:?}");
    assert!(faults.contains(&"stat knows no area of cell type $_DFF_PN0_".to_string()), "{faults:?}");
    assert!(faults.contains(&format!("stat shows 3 {FLOP}, where the counter needs exactly 4")), "{faults:?}");
    assert!(faults.iter().any(|fault| fault.contains("storage cell $_DFF_PN0_")), "{faults:?}");
}

#[test]
fn stat_of_another_module_or_cell_fails() {
    let good = stat_text();
    let text = good.replace("=== counter ===", "=== other ===").replace("module '\\counter'", "module '\\other'");
    let faults = stat_faults(&read_stat(&text).unwrap(), &support());
    assert_eq!(faults, ["stat describes module other, not counter"]);

    let text = good.replace("2    7.507   sky130_fd_sc_hd__nand2_1", "2    7.507   sky130_fd_sc_hd__xor2_1");
    let faults = stat_faults(&read_stat(&text).unwrap(), &support());
    assert_eq!(faults, ["stat lists 2 sky130_fd_sc_hd__xor2_1, which is not a cell of tests/cases/counter/support.lib"]);
}

// ----------------------------------------------------------------------
// Mapped netlist
// ----------------------------------------------------------------------

#[test]
fn mapped_netlist_reads() {
    let netlist = read_netlist(&read(case("mapped.v"))).unwrap();
    assert_eq!(netlist.modules, ["counter"]);
    let expected: BTreeMap<String, usize> = [(FLOP, 4), ("sky130_fd_sc_hd__inv_1", 4), ("sky130_fd_sc_hd__nand2_1", 2), ("sky130_fd_sc_hd__nor2_1", 8)]
        .into_iter()
        .map(|(cell, count)| (cell.to_string(), count))
        .collect();
    assert_eq!(netlist.instances, expected);
    let stat = read_stat(&stat_text()).unwrap();
    assert!(netlist_faults(&netlist, &support(), Some(&stat)).is_empty());
}

#[test]
fn cell_outside_the_library_fails() {
    let text = read(case("mapped.v"));
    let first = text.find("sky130_fd_sc_hd__nor2_1").unwrap();
    let edited = format!("{}sky130_fd_sc_hd__xor2_1{}", &text[..first], &text[first + "sky130_fd_sc_hd__nor2_1".len()..]);
    let netlist = read_netlist(&edited).unwrap();
    let stat = read_stat(&stat_text()).unwrap();
    let faults = netlist_faults(&netlist, &support(), Some(&stat));
    assert_eq!(
        faults,
        [
            "the mapped netlist has 1 sky130_fd_sc_hd__xor2_1, which is not a cell of tests/cases/counter/support.lib",
            "stat lists 8 sky130_fd_sc_hd__nor2_1 and the mapped netlist holds 7",
            "stat lists 0 sky130_fd_sc_hd__xor2_1 and the mapped netlist holds 1",
        ]
    );

    // A hand netlist with cells that the library lacks
    let netlist = read_netlist(&read(case("counter_hand.v"))).unwrap();
    let faults = netlist_faults(&netlist, &support(), None);
    let named: BTreeSet<&str> =
        faults.iter().filter_map(|fault| fault.split_whitespace().nth(5)).map(|word| word.trim_end_matches(',')).collect();
    assert_eq!(named, BTreeSet::from(["sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__xor2_1"]), "{faults:?}");
}

#[test]
fn garbled_netlist_fails() {
    let text = read(case("mapped.v"));
    let netlist = read_netlist(&text.replace("  wire _00_;", "  reg _00_;\n  always @(posedge clk) _00_ <= 1'b0;")).unwrap();
    let faults = netlist_faults(&netlist, &support(), None);
    assert!(faults.iter().any(|fault| fault.starts_with("unparsed statement on line") && fault.ends_with(": reg")), "{faults:?}");
    assert!(faults.iter().any(|fault| fault.ends_with(": always")), "{faults:?}");

    assert!(read_netlist(&text.replace("endmodule", "")).is_err());
    assert!(read_netlist("").is_err());
    assert!(read_netlist(&text.replace("/* Generated", "/* Generated (unclosed").replace("*/", "")).is_err());
    let second = format!("{text}\nmodule extra (a);\n  input a;\nendmodule\n");
    let faults = netlist_faults(&read_netlist(&second).unwrap(), &support(), None);
    assert_eq!(faults, ["the mapped netlist holds modules counter, extra, where only counter is expected"]);
}

#[test]
fn escaped_and_parameterised_instances_count() {
    let text = "module counter (a);\n  input a;\n  \\$_NOT_  _1_ (\n    .A(a)\n  );\n  sky130_fd_sc_hd__inv_1 #(.X(1)) \\u2[0] (.A(a));\nendmodule\n";
    let netlist = read_netlist(text).unwrap();
    assert_eq!(netlist.instances.get("$_NOT_"), Some(&1));
    assert_eq!(netlist.instances.get("sky130_fd_sc_hd__inv_1"), Some(&1));
    assert!(netlist.faults.is_empty(), "{:?}", netlist.faults);
}

// ----------------------------------------------------------------------
// Script and library
// ----------------------------------------------------------------------

#[test]
fn script_words_are_replaced() {
    let committed = read(PathBuf::from("synth/counter.ys"));
    let written = script_for_run(&committed, Path::new("/run/library_1.lib"), Path::new("/project/counter.v")).unwrap();
    assert!(written.contains("read_verilog /project/counter.v\n"), "{written}");
    assert_eq!(written.matches("-liberty /run/library_1.lib").count(), 3, "{written}");
    assert!(written.contains("tee -o stat.txt stat -liberty /run/library_1.lib\n"), "{written}");
    assert!(written.contains("write_verilog -noattr -noexpr mapped.v\n"), "{written}");
    assert!(written.contains("# Runs in a folder that holds library.lib and counter.v."), "{written}");

    let error = script_for_run(&committed.replace("library.lib", "other.lib"), Path::new("/a.lib"), Path::new("/b.v")).unwrap_err();
    assert!(error.to_string().contains("names no library.lib"), "{error}");
    let error = script_for_run(&committed.replace("read_verilog counter.v", "read_verilog other.v"), Path::new("/a.lib"), Path::new("/b.v")).unwrap_err();
    assert!(error.to_string().contains("names no counter.v"), "{error}");
    for bad in ["/a b.lib", "/a;b.lib", "/a#b.lib", "/a\"b.lib"] {
        assert!(script_for_run(&committed, Path::new(bad), Path::new("/b.v")).is_err(), "{bad}");
    }
}

#[test]
fn support_library_reads() {
    let library = support();
    assert_eq!(library.name, "counter_support");
    assert_eq!(library.cells.len(), 5);
    assert_eq!(library.sequential, BTreeSet::from([FLOP.to_string()]));
    assert!(library_faults(&library).is_empty());
    assert!(library.is_storage("$_DFF_PN0_") && library.is_storage("$adff") && library.is_storage("$_DLATCH_P_"));
    assert!(!library.is_storage("$_XOR_") && !library.is_storage("sky130_fd_sc_hd__nor2_1"));

    let mut lacking = library.clone();
    lacking.cells.remove(BUFFER);
    let faults = library_faults(&lacking);
    assert_eq!(faults.len(), 1);
    assert!(faults[0].contains(BUFFER_FAULT) && faults[0].contains("\"status B\", design review finding 8"), "{faults:?}");

    let mut no_ff = library.clone();
    no_ff.sequential.clear();
    assert_eq!(library_faults(&no_ff), [format!("{FLOP} of tests/cases/counter/support.lib has no ff group, so dfflibmap cannot use it")]);
}
