// ----------------------------------------------------------------------
// makefile.rs  Job count and CI cases of the Makefile
// ----------------------------------------------------------------------

use std::process::Command;

/// make in the project root with none of an outer make's flags, dry-run.
fn make(cores: Option<&str>, arguments: &[&str]) -> String {
    let mut command = match cores {
        Some(list) => {
            let mut taskset = Command::new("taskset");
            taskset.args(["-c", list, "make"]);
            taskset
        }
        None => Command::new("make"),
    };
    let output = command
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["--no-print-directory", "-n", "-B"])
        .args(arguments)
        .env_remove("MAKEFLAGS")
        .env_remove("MFLAGS")
        .env_remove("MAKELEVEL")
        .env_remove("JOBS")
        .env_remove("CASES")
        .output()
        .expect("make runs");
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "make {arguments:?} failed:\n{text}");
    text
}

/// The -j of the MAKEFLAGS that the Makefile leaves, from make's database.
fn job_count(cores: Option<&str>, arguments: &[&str]) -> usize {
    let mut all = vec!["-p", "tool"];
    all.extend_from_slice(arguments);
    let database = make(cores, &all);
    let flags = database
        .lines()
        .find(|line| line.starts_with("MAKEFLAGS = "))
        .unwrap_or_else(|| panic!("no MAKEFLAGS in make's database"));
    let counts: Vec<usize> = flags
        .split_whitespace()
        .filter_map(|word| word.strip_prefix("-j"))
        .map(|count| count.parse().unwrap_or_else(|_| panic!("-j without a count in {flags}")))
        .collect();
    assert_eq!(counts.len(), 1, "{flags}");
    counts[0]
}

// ----------------------------------------------------------------------
// Job count
// ----------------------------------------------------------------------

#[test]
fn default_make_runs_a_job_for_each_allowed_core() {
    assert_eq!(job_count(Some("0,1"), &[]), 2);
    assert_eq!(job_count(Some("0"), &[]), 1);
}

#[test]
fn jobs_given_on_the_command_line_win() {
    assert_eq!(job_count(Some("0,1"), &["JOBS=3"]), 3);
}

// ----------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------

#[test]
fn make_test_names_only_the_ci_cases() {
    // the stage lines run under -n and record their times, so the build folder is a scratch one
    let build = std::path::Path::new(env!("CARGO_TARGET_TMPDIR")).join("makefile/build");
    std::fs::create_dir_all(&build).unwrap();
    let dry_run = make(None, &[&format!("BUILD={}", build.display()), "test"]);
    for case in ["wpe_equal", "wpe_p2"] {
        let lines: Vec<&str> = dry_run.lines().filter(|line| line.contains(case)).collect();
        assert!(lines.is_empty(), "make test names {case}:\n{}", lines.join("\n"));
    }
    for expected in [
        "--scenario scenarios/wpe_p3.toml",
        "/records/nominal/sky130_fd_sc_hd__dfrtp_1.json",
        "signoff run signoff/alder_leak.toml",
        "signoff run signoff/alder_leak_wpe.toml -D scenario=wpe_p3",
        "reports/direct_runs_wpe_p3.md",
        "reports/leakage_wpe_p3.md",
    ] {
        assert!(dry_run.contains(expected), "make test does not name {expected}");
    }
}

#[test]
fn default_make_names_every_case() {
    let dry_run = make(None, &["all"]);
    for scenario in ["wpe_equal", "wpe_p2", "wpe_p3"] {
        assert!(dry_run.contains(&format!("--scenario scenarios/{scenario}.toml")), "make does not run {scenario}");
    }
    for report in ["reports/direct_runs_wpe_equal.md", "reports/leakage_wpe_p2.md"] {
        assert!(dry_run.contains(report), "make does not write {report}");
    }
}

#[test]
fn cases_without_nominal_or_with_an_unknown_scenario_fail() {
    for cases in ["CASES=wpe_p3", "CASES=nominal nokit"] {
        let output = Command::new("make")
            .current_dir(env!("CARGO_MANIFEST_DIR"))
            .args(["--no-print-directory", "-n", cases, "all"])
            .env_remove("MAKEFLAGS")
            .env_remove("MFLAGS")
            .env_remove("MAKELEVEL")
            .output()
            .unwrap();
        assert!(!output.status.success(), "{cases} passed");
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(stderr.contains("CASES"), "{cases}: {stderr}");
    }
}
