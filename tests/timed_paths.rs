// ----------------------------------------------------------------------
// timed_paths.rs  Timed-path check against real OpenSTA and ngspice
// ----------------------------------------------------------------------

mod common;

use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use alder_leak::characterise::capacitance::Edge;
use alder_leak::check::timed_paths::compare::{
    faults, whole_bound, worst, Timed, SLOW_WHOLE_PATH_BOUND, WHOLE_PATH_BOUND,
};
use alder_leak::check::timed_paths::{cases, path, sta, Case};
use common::{fails_with, read, report_row, scratch};

const CASES: &str = "tests/cases/timed_paths";
const MADE_UP: &str = "tests/cases/timed_paths/made_up.lib";
const NOKIT_MODELS: &str = "tests/cases/timed_paths/nokit_models.spice";
const FIXTURES: &str = "tests/fixtures/extracted";
const RC: &str = "tests/cases/timed_paths_rc";
const RC_LIBRARY: &str = "tests/cases/timed_paths_rc/rc_inv.lib";
const RC_MODELS: &str = "tests/cases/timed_paths_rc/models.spice";

fn case_file(name: &str) -> String {
    format!("{CASES}/{name}")
}

fn timed_paths(folder: &Path, library: &str, paths: &[&str], extra: &[&str], search: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_alder-leak"));
    command.arg("timed-paths").args(["--library", library, "--path"]).args(paths);
    command.arg("--run-dir").arg(folder.join("run"));
    command.arg("--report").arg(folder.join("timed_paths.md"));
    command.args(extra);
    if let Some(search) = search {
        command.env("PATH", search);
    }
    command.output().unwrap()
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

// ----------------------------------------------------------------------
// Hand values of the made-up library, whose tables are planes
// ----------------------------------------------------------------------

/// Delay and output slew in ns of one inv_1 stage whose output takes `output_edge`.
fn made_up_stage(output_edge: Edge, slew_ns: f64, load_pf: f64) -> (f64, f64) {
    match output_edge {
        Edge::Rise => (0.020 + 0.10 * slew_ns + 4.0 * load_pf, 0.010 + 0.05 * slew_ns + 6.0 * load_pf),
        Edge::Fall => (0.015 + 0.08 * slew_ns + 3.0 * load_pf, 0.008 + 0.04 * slew_ns + 5.0 * load_pf),
    }
}

fn opposite(edge: Edge) -> Edge {
    if edge == Edge::Rise {
        Edge::Fall
    } else {
        Edge::Rise
    }
}

/// Path delay in ps of `stages` made-up inverters, each loaded by the next one's capacitance for
/// the edge arriving there (rise 2.1 fF, fall 1.9 fF) and the last by the port load.
fn made_up_chain(stages: usize, ramp_ns: f64, load_ff: f64, edge: Edge) -> f64 {
    let (mut slew, mut total, mut arriving) = (ramp_ns, 0.0, edge);
    for stage in 0..stages {
        let output = opposite(arriving);
        let load_pf = if stage + 1 == stages {
            load_ff * 1e-3
        } else if output == Edge::Rise {
            0.0021
        } else {
            0.0019
        };
        let (delay, next) = made_up_stage(output, slew, load_pf);
        total += delay;
        slew = next;
        arriving = output;
    }
    total * 1e3
}

#[test]
fn hand_values_of_the_made_up_planes() {
    // the first inverter of the chain at 0.1 ns and a falling output into 1.9 fF
    let (delay, slew) = made_up_stage(Edge::Fall, 0.1, 0.0019);
    assert!((delay - 0.0287).abs() < 1e-12 && (slew - 0.0215).abs() < 1e-12);
    assert!((made_up_chain(1, 0.1, 1.9, Edge::Rise) - 28.7).abs() < 1e-9);
}

// ----------------------------------------------------------------------
// Bounds and the worst case
// ----------------------------------------------------------------------

fn timed(ramp_ns: f64, opensta: f64, stage_wise: f64, whole: f64) -> Timed {
    Timed {
        path: "chain".into(),
        case: Case { ramp_ns, load_ff: 5.0 },
        edge: Edge::Rise,
        opensta_ps: Some(opensta),
        stage_wise_ps: Some(stage_wise),
        whole_ps: Some(whole),
    }
}

#[test]
fn stage_wise_bound_on_both_sides() {
    for ramp in [0.1, 0.65] {
        // the whole path equal to OpenSTA, so that only the stage-wise bound acts
        assert!(faults(&[timed(ramp, 109.99, 100.0, 109.99)]).is_empty());
        assert!(faults(&[timed(ramp, 90.01, 100.0, 90.01)]).is_empty());
        let over = faults(&[timed(ramp, 110.01, 100.0, 110.01)]);
        assert_eq!(over.len(), 1, "{over:?}");
        assert!(over[0].contains("OpenSTA misses the stage-wise run by +10.01 %, beyond 10 %"), "{over:?}");
        assert_eq!(faults(&[timed(ramp, 89.99, 100.0, 89.99)]).len(), 1);
    }
}

#[test]
fn whole_path_bound_of_each_class() {
    // 0.1 ns: 10 %
    assert!(faults(&[timed(0.1, 100.0, 100.0, 109.0)]).is_empty());
    assert!(faults(&[timed(0.1, 100.0, 100.0, 111.11)]).is_empty());
    let over = faults(&[timed(0.1, 100.0, 100.0, 111.12)]);
    assert!(over.len() == 1 && over[0].contains("misses the whole path by -10.01 %, beyond 10 %"), "{over:?}");
    assert_eq!(faults(&[timed(0.1, 100.0, 100.0, 90.90)]).len(), 1);
    assert!(faults(&[timed(0.1, 100.0, 100.0, 90.92)]).is_empty());

    // 0.65 ns: 20 % with the NLDM error measured
    assert!(faults(&[timed(0.65, 100.0, 100.0, 124.99)]).is_empty());
    assert!(faults(&[timed(0.65, 100.0, 100.0, 83.34)]).is_empty());
    let over = faults(&[timed(0.65, 100.0, 100.0, 83.33)]);
    assert!(over.len() == 1 && over[0].contains("by +20.00 %, beyond 20 %"), "{over:?}");
    assert_eq!(faults(&[timed(0.65, 100.0, 100.0, 125.01)]).len(), 1);
    assert_eq!(whole_bound(0.65, &[timed(0.65, 100.0, 100.0, 125.0)]), SLOW_WHOLE_PATH_BOUND);
    assert_eq!(whole_bound(0.1, &[timed(0.1, 100.0, 100.0, 125.0)]), WHOLE_PATH_BOUND);
}

#[test]
fn wide_bound_needs_every_nldm_error_of_its_class() {
    let mut unmeasured = timed(0.65, 100.0, 100.0, 115.0);
    unmeasured.stage_wise_ps = None;
    let class = [timed(0.65, 100.0, 100.0, 115.0), unmeasured.clone()];
    assert_eq!(whole_bound(0.65, &class), WHOLE_PATH_BOUND);
    let found = faults(&class);
    assert!(found.iter().any(|fault| fault.contains("by -13.04 %, beyond 10 %")), "{found:?}");
    assert!(found.iter().any(|fault| fault.contains("no stage-wise delay")), "{found:?}");

    // a case of the other class does not take the wide bound away
    let mut fast = timed(0.1, 100.0, 100.0, 100.0);
    fast.whole_ps = None;
    assert_eq!(whole_bound(0.65, &[timed(0.65, 100.0, 100.0, 115.0), fast]), SLOW_WHOLE_PATH_BOUND);
    assert_eq!(whole_bound(0.65, &[]), WHOLE_PATH_BOUND);
}

#[test]
fn missing_and_broken_delays_fail() {
    let mut none = timed(0.1, 100.0, 100.0, 100.0);
    none.opensta_ps = None;
    assert_eq!(faults(&[none]), ["chain at 0.1 ns and 5 fF, input rise: no OpenSTA delay"]);
    assert!(!faults(&[timed(0.1, 100.0, 0.0, 100.0)]).is_empty());
    assert!(!faults(&[timed(0.1, 100.0, 100.0, -5.0)]).is_empty());
    assert!(!faults(&[timed(0.1, f64::NAN, 100.0, 100.0)]).is_empty());
}

#[test]
fn worst_case_in_either_order() {
    let low = timed(0.1, 92.0, 100.0, 100.0);
    let high = timed(0.65, 106.0, 100.0, 100.0);
    let exact = timed(0.1, 100.0, 100.0, 100.0);
    let pick = |cases: &[Timed]| worst(cases, Timed::opensta_against_stage_wise).map(|(case, error)| (case.case.ramp_ns, error));
    assert_eq!(pick(&[low.clone(), high.clone(), exact.clone()]), Some((0.1, -0.08)));
    assert_eq!(pick(&[exact.clone(), high.clone(), low.clone()]), Some((0.1, -0.08)));

    let higher = timed(0.65, 109.0, 100.0, 100.0);
    assert_eq!(pick(&[low.clone(), higher.clone()]).unwrap().0, 0.65);
    assert_eq!(pick(&[higher.clone(), low.clone()]).unwrap().0, 0.65);

    let mut missing = timed(0.65, 100.0, 100.0, 100.0);
    missing.opensta_ps = None;
    assert_eq!(pick(&[missing.clone(), high.clone()]).unwrap().0, 0.65);
    assert_eq!(pick(&[high.clone(), missing.clone()]).unwrap().0, 0.65);
    assert_eq!(pick(&[missing.clone()]), None);
    assert_eq!(pick(&[timed(0.1, f64::NAN, 100.0, 100.0), low.clone()]), Some((0.1, -0.08)));
    assert_eq!(pick(&[]), None);

    // the NLDM error picks on its own columns
    let cases = [timed(0.1, 100.0, 100.0, 102.0), timed(0.65, 100.0, 100.0, 89.0)];
    assert_eq!(worst(&cases, Timed::nldm).unwrap().0.case.ramp_ns, 0.65);
}

// ----------------------------------------------------------------------
// Inputs that fail before any run
// ----------------------------------------------------------------------

#[test]
fn unknown_cell_fails_before_any_run() {
    let folder = scratch("timed_paths", "unknown_cell");
    // neither tool can be found and the library does not exist, so any later step would fail otherwise
    let output = timed_paths(&folder, "tests/cases/timed_paths/nokit.lib", &[&case_file("unknown_cell.v")], &[], Some("/nonexistent"));
    fails_with(&output, "instance u2 of module unknown_cell is a sky130_fd_sc_hd__nokit_1, which is not a cell that this check times");
    assert!(!folder.join("run").exists());
    assert!(!folder.join("timed_paths.md").exists());
}

#[test]
fn missing_extracted_netlist_fails_before_any_run() {
    let folder = scratch("timed_paths", "missing_extracted");
    let empty = folder.join("extracted");
    std::fs::create_dir_all(&empty).unwrap();
    let output = timed_paths(&folder, MADE_UP, &[&case_file("inv_chain.v")], &["--extracted-dir", empty.to_str().unwrap()], None);
    fails_with(&output, "sky130_fd_sc_hd__inv_1.spice is missing");
    assert!(!folder.join("run").exists());
}

#[test]
fn library_without_a_path_cell_fails_before_any_run() {
    let folder = scratch("timed_paths", "library_cell");
    let output = timed_paths(&folder, MADE_UP, &[&case_file("inv_chain.v"), &case_file("mixed_six.v")], &["--extracted-dir", FIXTURES], None);
    fails_with(&output, "has no cell sky130_fd_sc_hd__nand2_1, which path mixed_six needs");
    assert!(!folder.join("run").exists());
}

#[test]
fn pin_without_an_edge_capacitance_fails_before_any_run() {
    let folder = scratch("timed_paths", "edge_capacitance");
    let text = std::fs::read_to_string(MADE_UP).unwrap();
    let edited = folder.join("no_fall.lib");
    std::fs::write(&edited, text.replace("            fall_capacitance : 0.0019;\n", "")).unwrap();
    let output = timed_paths(&folder, edited.to_str().unwrap(), &[&case_file("inv_chain.v")], &["--extracted-dir", FIXTURES], None);
    fails_with(&output, "pin A of sky130_fd_sc_hd__inv_1 has no fall_capacitance");
    assert!(!folder.join("run").exists());
}

#[test]
fn fixed_paths_trace() {
    let stages = |name: &str| path::read(Path::new(&case_file(name))).unwrap().stages.len();
    assert_eq!((stages("inv_chain.v"), stages("mixed_six.v"), stages("mixed_eight.v")), (4, 6, 8));
    let six = path::read(Path::new(&case_file("mixed_six.v"))).unwrap();
    let cells: Vec<&str> = six.stages.iter().map(|stage| stage.cell.name.trim_start_matches("sky130_fd_sc_hd__")).collect();
    assert_eq!(cells, ["inv_1", "nand2_1", "inv_1", "nor2_1", "buf_1", "inv_1"]);
}

// ----------------------------------------------------------------------
// OpenSTA on the made-up library
// ----------------------------------------------------------------------

#[test]
fn opensta_reads_the_made_up_planes() {
    let folder = scratch("timed_paths", "opensta_planes");
    let chain = path::read(Path::new(&case_file("inv_chain.v"))).unwrap();
    let liberty = std::fs::canonicalize(MADE_UP).unwrap();
    let netlist = std::fs::canonicalize(case_file("inv_chain.v")).unwrap();
    let script = std::fs::canonicalize("sta/timed_path.tcl").unwrap();
    std::fs::write(folder.join(sta::SETTINGS), sta::settings(&liberty, &netlist, &chain, &cases()).unwrap()).unwrap();

    let log = sta::run(&folder, &script).unwrap();
    assert!(log.faults.is_empty(), "{:?}", log.faults);
    for (index, case) in cases().iter().enumerate() {
        for edge in Edge::BOTH {
            let arrivals = sta::arrivals(&log, &chain, index, edge).unwrap();
            let expected = made_up_chain(4, case.ramp_ns, case.load_ff, edge);
            let found = *arrivals.last().unwrap();
            assert!((found - expected).abs() < 2e-3, "case {index} {}: {found} ps against {expected} ps", edge.name());
        }
    }
}

fn real_sta() -> PathBuf {
    let path = std::env::var_os("PATH").unwrap();
    std::env::split_paths(&path).map(|folder| folder.join("sta")).find(|candidate| candidate.is_file()).expect("sta on PATH")
}

/// A search path whose `sta` runs the real one and passes its output through `filter` (shell text).
fn stand_in(folder: &Path, filter: &str) -> String {
    let bin = folder.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    let real = real_sta();
    let script = format!(
        "#!/bin/sh\n# Test stand-in for sta, which changes its output\nif [ \"$1\" = \"-version\" ]; then exec '{}' \"$@\"; fi\n'{}' \"$@\" {filter}\n",
        real.display(),
        real.display()
    );
    let path = bin.join("sta");
    std::fs::write(&path, script).unwrap();
    std::fs::set_permissions(&path, std::fs::Permissions::from_mode(0o755)).unwrap();
    format!("{}:{}", bin.display(), std::env::var("PATH").unwrap())
}

#[test]
fn garbled_or_missing_opensta_output_fails() {
    // The model library lacks section tt, so both ngspice parts stop at once and only OpenSTA runs
    for (name, filter, expected) in [
        ("cut", "| head -n 20", "the OpenSTA log ends without the line \"timed_path: report complete\""),
        ("silent", "> /dev/null", "OpenSTA reported no path for case 0 rise"),
        ("warning", "; echo 'Warning: made-up warning'", "OpenSTA printed: Warning: made-up warning"),
        ("garbled", "| sed 's/^timed_path: point 2 fall u3\\/Y /timed_path: point 2 fall u3\\/Y x/'", "unparsed line"),
        ("exit", "; exit 3", "OpenSTA ended with exit status 3"),
    ] {
        let folder = scratch("timed_paths", &format!("opensta_{name}"));
        let search = stand_in(&folder, filter);
        let extra = ["--extracted-dir", FIXTURES, "--models", NOKIT_MODELS];
        let output = timed_paths(&folder, MADE_UP, &[&case_file("inv_chain.v")], &extra, Some(&search));
        fails_with(&output, expected);
        fails_with(&output, "section tt is missing from ");

        // every case is still reported, and fails
        let report = read(folder.join("timed_paths.md"));
        let rows: Vec<&str> = report.lines().filter(|line| line.starts_with("| inv_chain ") && !line.contains('`')).collect();
        assert_eq!(rows.len(), 8, "{name}: {report}");
        assert!(rows.iter().all(|row| row.ends_with("| fail   |")), "{name}: {report}");
    }
}

// ----------------------------------------------------------------------
// Hand values of the RC stand-in for inv_1
// ----------------------------------------------------------------------

// Stand-in output resistance and input capacitance
const RC_OHM: f64 = 20e3;
const RC_INPUT_FF: f64 = 2.0;

/// The stand-in's switch falls between two time points of the 2 ps step, so a stage's delay is
/// known to half a step. Its slew is read off a smooth exponential and is far closer.
const RC_DELAY_PS: f64 = 1.0;
const RC_SLEW_PS: f64 = 0.05;

/// 50 % delay and 20 % to 80 % slew in ps of one stand-in stage into `load_ff`.
fn rc_stage(load_ff: f64) -> (f64, f64) {
    // ohm times fF is 1e-3 ps
    let tau_ps = RC_OHM * load_ff * 1e-3;
    (std::f64::consts::LN_2 * tau_ps, 4f64.ln() * tau_ps)
}

/// Path delay in ps of `stages` stand-ins, each loaded by `next_input_ff` of the edge leaving it
/// and the last by the port load.
fn rc_chain(stages: usize, load_ff: f64, edge: Edge, next_input_ff: impl Fn(Edge) -> f64) -> f64 {
    let (mut total, mut arriving) = (0.0, edge);
    for stage in 0..stages {
        let output = opposite(arriving);
        let load = if stage + 1 == stages { load_ff } else { next_input_ff(output) };
        total += rc_stage(load).0;
        arriving = output;
    }
    total
}

/// The made-up library's edge capacitances in fF, which the stage-wise run takes as loads.
fn made_up_input_ff(edge: Edge) -> f64 {
    match edge {
        Edge::Rise => 2.1,
        Edge::Fall => 1.9,
    }
}

#[test]
fn hand_values_of_the_rc_stand_in() {
    // tau = 20 kohm * 2 fF = 40 ps, delay 0.693 * 40 = 27.73 ps, slew 1.386 * 40 = 55.45 ps
    let (delay, slew) = rc_stage(RC_INPUT_FF);
    assert!((delay - 27.7259).abs() < 1e-4 && (slew - 55.4518).abs() < 1e-4, "{delay} {slew}");

    // whole path into 5 fF: 0.693 * 20 kohm * (3 * 2 fF + 5 fF) = 0.693 * 220 ps = 152.49 ps
    let whole = rc_chain(4, 5.0, Edge::Rise, |_| RC_INPUT_FF);
    assert!((whole - 152.492).abs() < 1e-3, "{whole}");

    // stage-wise with a rising input: u1 to u3 leave falling, rising, falling edges, so their
    // loads are 1.9, 2.1 and 1.9 fF, and 0.693 * 20 kohm * 10.9 fF = 151.11 ps
    let stage_wise = rc_chain(4, 5.0, Edge::Rise, made_up_input_ff);
    assert!((stage_wise - 151.106).abs() < 1e-3, "{stage_wise}");
}

/// The report's rows of inv_chain, each split into its cells.
fn chain_rows(report: &str) -> Vec<Vec<String>> {
    let rows: Vec<Vec<String>> = report
        .lines()
        .filter(|line| line.starts_with("| inv_chain ") && !line.contains('`'))
        .map(|line| line.trim_matches('|').split('|').map(|cell| cell.trim().to_string()).collect())
        .collect();
    assert_eq!(rows.len(), 8, "{report}");
    rows
}

fn number(cells: &[String], column: usize) -> f64 {
    cells[column].parse::<f64>().unwrap_or_else(|_| panic!("{cells:?}"))
}

// ----------------------------------------------------------------------
// Whole runs of the inv_1 chain on the RC stand-in
// ----------------------------------------------------------------------

#[test]
fn inv_chain_runs_every_part() {
    let folder = scratch("timed_paths", "inv_chain");
    let extra = ["--extracted-dir", RC, "--models", RC_MODELS, "--jobs", "1"];
    let output = timed_paths(&folder, MADE_UP, &[&case_file("inv_chain.v")], &extra, None);

    // made-up tables miss the stand-in's delays, and nothing else fails
    let errors = stderr(&output);
    assert!(!output.status.success(), "{}", stdout(&output));
    let faults: Vec<&str> = errors.lines().skip(1).map(str::trim).collect();
    assert!(!faults.is_empty() && faults.iter().all(|fault| fault.contains("OpenSTA misses")), "{errors}");

    // OpenSTA on the made-up planes, both ngspice parts on the stand-in
    let report = read(folder.join("timed_paths.md"));
    let rows = chain_rows(&report);
    for (index, case) in cases().iter().enumerate() {
        for (turn, edge) in Edge::BOTH.into_iter().enumerate() {
            let cells = &rows[2 * index + turn];
            assert_eq!(cells[1..4], [format!("{}", case.ramp_ns), format!("{}", case.load_ff), edge.name().to_string()]);
            let expected = made_up_chain(4, case.ramp_ns, case.load_ff, edge);
            assert!((number(cells, 4) - expected).abs() < 0.051, "OpenSTA {} against {expected}", number(cells, 4));
            let stage_wise = rc_chain(4, case.load_ff, edge, made_up_input_ff);
            assert!((number(cells, 5) - stage_wise).abs() < 4.0 * RC_DELAY_PS, "stage-wise {cells:?} against {stage_wise}");
            let whole = rc_chain(4, case.load_ff, edge, |_| RC_INPUT_FF);
            assert!((number(cells, 6) - whole).abs() < 4.0 * RC_DELAY_PS, "whole {cells:?} against {whole}");
        }
    }
    assert_eq!(report_row(&report, "OpenSTA against stage-wise")[1], "10 %");

    // the stage-wise deck loads each stage with the made-up edge capacitances and the port loads
    let deck = read(folder.join("run/inv_chain/stages/stages.sp"));
    for value in ["1.900000e-15", "2.100000e-15", "5.000000e-15", "2.000000e-14"] {
        assert!(deck.contains(&format!(" 0 {value}\n")), "{value}");
    }

    // every stage of the stage-wise run against its own load
    let stages = read(folder.join("run/inv_chain/stages.md"));
    let stage_rows: Vec<Vec<String>> = stages
        .lines()
        .filter(|line| line.starts_with("| 0."))
        .map(|line| line.trim_matches('|').split('|').map(|cell| cell.trim().to_string()).collect())
        .collect();
    assert_eq!(stage_rows.len(), 32, "{stages}");
    for (row, cells) in stage_rows.iter().enumerate() {
        let (chain, stage) = (row / 4, row % 4);
        let case = cases()[chain / 2];
        let mut leaving = Edge::BOTH[chain % 2];
        for _ in 0..=stage {
            leaving = opposite(leaving);
        }
        let load = if stage == 3 { case.load_ff } else { made_up_input_ff(leaving) };
        assert_eq!(number(cells, 5), load, "{cells:?}");
        let (delay, slew) = rc_stage(load);
        assert!((number(cells, 6) - delay).abs() < RC_DELAY_PS, "delay {cells:?} against {delay}");
        assert!((number(cells, 7) - slew).abs() < RC_SLEW_PS, "slew {cells:?} against {slew}");
    }
}

#[test]
fn rc_chain_passes_when_every_part_agrees() {
    let folder = scratch("timed_paths", "rc_chain");
    let extra = ["--extracted-dir", RC, "--models", RC_MODELS, "--jobs", "1"];
    let output = timed_paths(&folder, RC_LIBRARY, &[&case_file("inv_chain.v")], &extra, None);
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(stdout(&output).contains("timed-paths: 8 cases, 0 faults"), "{}", stdout(&output));

    // the tables meet the stand-in, so all three delays are the hand value
    let rows = chain_rows(&read(folder.join("timed_paths.md")));
    for (index, case) in cases().iter().enumerate() {
        for (turn, edge) in Edge::BOTH.into_iter().enumerate() {
            let cells = &rows[2 * index + turn];
            let expected = rc_chain(4, case.load_ff, edge, |_| RC_INPUT_FF);
            assert!((number(cells, 4) - expected).abs() < 0.051, "OpenSTA {cells:?} against {expected}");
            assert!((number(cells, 5) - expected).abs() < 4.0 * RC_DELAY_PS, "stage-wise {cells:?} against {expected}");
            assert!((number(cells, 6) - expected).abs() < 4.0 * RC_DELAY_PS, "whole {cells:?} against {expected}");
            assert_eq!(cells.last().unwrap(), "pass", "{cells:?}");
        }
    }
}
