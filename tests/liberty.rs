// ----------------------------------------------------------------------
// liberty.rs  Parser, writer, comparison and typed reads on files
// ----------------------------------------------------------------------

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use alder_leak::edit::{merge, scale};
use alder_leak::liberty::ast::{Group, Item, Span, Value};
use alder_leak::liberty::{expr, parser, typed};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
}

fn parse_case(name: &str) -> Group {
    parser::parse_file(&case(name)).unwrap_or_else(|error| panic!("{error:#}"))
}

/// The written text of a library that round-trips; a failed round trip panics.
fn round_trip(library: &Group) -> String {
    common::round_trip(library).unwrap_or_else(|problem| panic!("{problem}"))
}

// ----------------------------------------------------------------------
// Cases written for this project
// ----------------------------------------------------------------------

#[test]
fn constructs_are_parsed() {
    let library = parse_case("constructs.lib");
    assert_eq!(library.kind, "library");
    assert_eq!(library.name(), "constructs");
    assert_eq!(library.span, Span { line: 2, column: 1 });

    // Header comments
    let comments: Vec<&str> = library
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Comment(text) => Some(text.trim()),
            _ => None,
        })
        .collect();
    assert_eq!(
        comments,
        [
            "Liberty constructs that the parser must keep",
            "Units and header",
            "line comment in the header"
        ]
    );

    // Simple attributes
    assert_eq!(library.attribute("delay_model"), Some(&Value::quoted("table_lookup")));
    assert_eq!(library.attribute("default_wire_load_mode"), Some(&Value::bare("top")));
    assert_eq!(library.attribute("simulation"), Some(&Value::bare("true")));
    assert_eq!(
        library.attribute("nom_voltage"),
        Some(&Value::Number { text: "1.8000000000".into(), value: 1.8 })
    );

    // Complex attributes
    let define = library.complex("define").unwrap();
    assert_eq!(
        define.values.iter().map(Value::text).collect::<Vec<_>>(),
        ["def_sim_opt", "library", "string"]
    );
    let load = library.complex("capacitive_load_unit").unwrap();
    assert_eq!(load.values[0].as_f64(), Some(1.0));
    assert_eq!(load.values[1], Value::quoted("pf"));
    let fanout = library.group("wire_load", "Small").unwrap().complex("fanout_length").unwrap();
    assert_eq!(fanout.values.iter().filter_map(Value::as_f64).collect::<Vec<_>>(), [1.0, 23.2746]);

    // Groups
    let cell = library.group("cell", "sky130_fd_sc_hd__dfrtp_1").unwrap();
    let leakage = cell.groups("leakage_power").next().unwrap();
    assert!(leakage.args.is_empty());
    let ff = cell.groups("ff").next().unwrap();
    assert_eq!(ff.args, [Value::bare("IQ"), Value::bare("IQ_N")]);
    let statetable = cell.groups("statetable").next().unwrap();
    assert_eq!(statetable.args, [Value::quoted("CLK GATE"), Value::quoted("M0")]);
    let table = statetable.attribute("table").unwrap().text();
    assert!(
        table.starts_with("L L : - : L,")
            && table.ends_with("H - : - : N")
            && !table.contains('\n'),
        "{table}"
    );

    let timing = cell.group("pin", "Q").unwrap().groups("timing").next().unwrap();
    let rise = timing.group("cell_rise", "del_1_7_7").unwrap();
    let values = rise.complex("values").unwrap();
    assert_eq!(values.values.len(), 3);
    assert_eq!(values.values[2], Value::quoted("0.3202, 0.3224, 0.3261"));
    assert_eq!(values.span, Span { line: 58, column: 21 });
}

#[test]
fn constructs_round_trip() {
    let library = parse_case("constructs.lib");
    let written = round_trip(&library);
    assert!(written.contains("    cell (\"sky130_fd_sc_hd__dfrtp_1\") {\n"), "{written}");
    assert!(written.contains("        ff (IQ, IQ_N) {\n"), "{written}");
    assert!(written.contains("        leakage_power () {\n"), "{written}");
    assert!(written.contains("    /* line comment in the header */\n"), "{written}");
    assert!(written.contains("    nom_voltage : 1.8;\n"), "{written}");
    assert!(written.contains(
        "values(\"0.3101, 0.3123, 0.3160\", \\\n                        \"0.3133, 0.3155, 0.3192\", \\\n"
    ));
}

#[test]
fn unbalanced_brace_fails_with_position() {
    let error = parser::parse_file(&case("unbalanced_brace.lib")).unwrap_err().to_string();
    assert!(error.contains("unbalanced_brace.lib:9:1: unbalanced brace"), "{error}");
    assert!(error.contains("library (unbalanced) opened at line 1, column 24"), "{error}");

    let error = parser::parse_file(&case("extra_brace.lib")).unwrap_err().to_string();
    assert!(error.contains("extra_brace.lib:7:5: unbalanced brace"), "{error}");
    assert!(error.contains("closed at line 6, column 5"), "{error}");
}

#[test]
fn header_without_leakage_unit_fails() {
    let library = parse_case("no_leakage_unit.lib");
    let error = typed::header(&library).unwrap_err().to_string();
    assert_eq!(error, "library header has no leakage_power_unit");
}

#[test]
fn constructs_header_and_leakage() {
    let library = parse_case("constructs.lib");
    let header = typed::header(&library).unwrap();
    assert_eq!(header.leakage_power_unit, "1nW");
    assert_eq!(header.operating_conditions.len(), 1);

    let leakage = typed::cell_leakage(&library, "sky130_fd_sc_hd__dfrtp_1").unwrap();
    assert_eq!(leakage.states.len(), 1);
    assert_eq!(leakage.states[0].related_pg_pin.as_deref(), Some("VPWR"));
    let when = expr::parse("Q & D & CLK & RESET_B").unwrap();
    assert!(!expr::equivalent(leakage.states[0].when.as_ref().unwrap(), &when));
    let when = expr::parse("Q' D CLK RESET_B").unwrap();
    assert!(expr::equivalent(leakage.states[0].when.as_ref().unwrap(), &when));
}

#[test]
fn merge_of_written_parts() {
    let library = parse_case("constructs.lib");
    let mut parts = Vec::new();
    for (index, cell) in ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlxtp_1"].iter().enumerate()
    {
        let mut part = library.clone();
        part.args = vec![Value::quoted(format!("part_{index}"))];
        for item in &mut part.items {
            if let Item::Group(group) = item {
                if group.kind == "cell" {
                    group.args = vec![Value::quoted(*cell)];
                }
            }
        }
        parts.push(part);
    }
    let merged = merge::merge(parts.clone(), "constructs").unwrap();
    assert_eq!(
        typed::cell_names(&merged),
        ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlxtp_1"]
    );
    round_trip(&merged);

    parts[1].set_simple("nom_voltage", Value::number(1.6));
    let error = merge::merge(parts, "constructs").unwrap_err().to_string();
    assert!(
        error.contains("nom_voltage is 1.8000000000 in the first and 1.6 in the second"),
        "{error}"
    );
}

#[test]
fn parse_command_counts_cells_and_reports_errors() {
    let binary = env!("CARGO_BIN_EXE_alder-leak");
    let output = Command::new(binary).arg("parse").arg(case("constructs.lib")).output().unwrap();
    assert!(output.status.success());
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(stdout.trim_end().ends_with("constructs.lib: 1 cells"), "{stdout}");

    let output =
        Command::new(binary).arg("parse").arg(case("unbalanced_brace.lib")).output().unwrap();
    assert!(!output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("unbalanced_brace.lib:9:1:"), "{stderr}");
}

// ----------------------------------------------------------------------
// The kit's shipped corner files, read in place
// ----------------------------------------------------------------------

const TT: &str = "sky130_fd_sc_hd__tt_025C_1v80.lib";

fn kit_folder() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder that holds sky130A");
    Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib")
}

/// Parsed, written, parsed again, compared and checked against the dimension table.
fn corner_round_trips(path: &Path) -> Group {
    let start = Instant::now();
    let library = parser::parse_file(path).unwrap_or_else(|error| panic!("{error:#}"));
    let parsed = start.elapsed();
    round_trip(&library);
    let written = start.elapsed();
    if let Err(error) = scale::check_dimensions(&library) {
        panic!("{}: {error}", path.display());
    }
    eprintln!(
        "{}: {} cells, parse {:.2} s, round trip {:.2} s, dimensions {:.2} s",
        path.display(),
        library.groups("cell").count(),
        parsed.as_secs_f64(),
        (written - parsed).as_secs_f64(),
        (start.elapsed() - written).as_secs_f64()
    );
    library
}

/// Every installed corner file with its size, largest first.
fn corner_files() -> Vec<(u64, PathBuf)> {
    let folder = kit_folder();
    let mut corners: Vec<(u64, PathBuf)> = std::fs::read_dir(&folder)
        .unwrap_or_else(|error| panic!("cannot list {}: {error}", folder.display()))
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "lib"))
        .map(|path| (std::fs::metadata(&path).unwrap().len(), path))
        .collect();
    assert!(corners.iter().any(|(_, path)| path.ends_with(TT)), "{TT} is missing from {}", folder.display());
    corners.sort_by(|a, b| b.0.cmp(&a.0).then_with(|| a.1.cmp(&b.1)));
    corners
}

/// The corner files but the tt one, which its own test takes, dealt by size into two halves so
/// that the harness's two threads share them.
fn installed_corners(half: usize) -> Vec<PathBuf> {
    let mut halves: [(u64, Vec<PathBuf>); 2] = Default::default();
    for (size, path) in corner_files().into_iter().filter(|(_, path)| !path.ends_with(TT)) {
        let lighter = usize::from(halves[1].0 < halves[0].0);
        halves[lighter].0 += size;
        halves[lighter].1.push(path);
    }
    std::mem::take(&mut halves[half].1)
}

#[test]
fn installed_corners_are_dealt_once() {
    let mut dealt = installed_corners(0);
    dealt.extend(installed_corners(1));
    dealt.push(kit_folder().join(TT));
    dealt.sort();
    let mut listed: Vec<PathBuf> = corner_files().into_iter().map(|(_, path)| path).collect();
    listed.sort();
    assert_eq!(dealt, listed);
}

#[test]
fn kit_tt_library_round_trips() {
    let path = kit_folder().join(TT);
    assert!(path.is_file(), "{} is missing", path.display());
    let library = corner_round_trips(&path);

    let header = typed::header(&library).unwrap();
    assert_eq!(header.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
    assert_eq!(header.leakage_power_unit, "1nW");
    assert_eq!(header.leakage_power_unit_w, 1e-9);
    assert_eq!(header.time_unit_s, 1e-9);
    assert_eq!(header.capacitive_load_unit_f, 1e-12);
    assert_eq!((header.nom_voltage, header.nom_temperature), (1.8, 25.0));
    assert_eq!(header.operating_conditions[0].name, "tt_025C_1v80");

    let flop = typed::cell_leakage(&library, "sky130_fd_sc_hd__dfrtp_1").unwrap();
    assert_eq!(flop.states.len(), 12);
    assert_eq!(flop.area, Some(25.024));
    let highest = expr::parse("RESET_B&CLK&D&!Q").unwrap();
    let state = flop
        .states
        .iter()
        .find(|state| expr::equivalent(state.when.as_ref().unwrap(), &highest))
        .unwrap();
    assert_eq!(state.value, 0.0154627);

    let latch = typed::cell_leakage(&library, "sky130_fd_sc_hd__dlxtp_1").unwrap();
    assert_eq!(latch.states.len(), 6);
}

#[test]
fn every_installed_corner_round_trips_first_half() {
    let corners = installed_corners(0);
    assert!(!corners.is_empty());
    for path in &corners {
        corner_round_trips(path);
    }
}

#[test]
fn every_installed_corner_round_trips_second_half() {
    let corners = installed_corners(1);
    for path in &corners {
        corner_round_trips(path);
    }
}
