// ----------------------------------------------------------------------
// direct_timing.rs  Timing tables and shifts against ngspice -b runs
// ----------------------------------------------------------------------

mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

use alder_leak::report::batch;
use alder_leak::report::direct_timing::{
    self as timing, CellInputs, Check, DvthCheck, Edges, Group, Levels, Outcome, Place, ScenarioCase, Shift, Sources, Table,
    Times, DRAWN,
};
use alder_leak::report::power_hand_check::Files;
use alder_leak::report::text;
use alder_leak::timing::record::TimingRecord;
use alder_leak::wpe::scenario::Scenario;

use common::{fails_with, kit_models, scratch};

const CASES: &str = "tests/cases/direct_timing";
const HEADER: &str = "headers/tt_025C_1v80.lib";
const SCENARIO: &str = "scenarios/wpe_p3.toml";
/// Small library of the deck test
const SECTIONS: &str = "tests/cases/kit_section/sections.lib.spice";
const PS: f64 = 1e-12;
const KIT_LIBERTY: &str = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";

/// The kit's tt section in a file of its own, written once: a load of the whole combined library
/// reads the includes of every section.
fn models() -> &'static Path {
    static MODELS: OnceLock<PathBuf> = OnceLock::new();
    MODELS.get_or_init(|| kit_models(&scratch("direct_timing", "models")))
}

/// A fixture record whose runs load the tt section alone.
fn record(case: &str) -> TimingRecord {
    let mut record = TimingRecord::read(&Path::new(CASES).join(format!("inv_1_{case}.json"))).unwrap();
    record.models = models().display().to_string();
    record
}

fn scenario() -> Scenario {
    Scenario::read(Path::new(SCENARIO)).unwrap()
}

fn levels() -> Levels {
    Levels::read(Path::new(HEADER)).unwrap()
}

fn records() -> Vec<(PathBuf, TimingRecord)> {
    ["nominal", "wpe_p3"]
        .iter()
        .map(|case| (Path::new(CASES).join(format!("inv_1_{case}.json")), record(case)))
        .collect()
}

fn inverter() -> CellInputs {
    timing::pair(records(), &[scenario()]).unwrap().remove(0)
}

fn kit_netlist() -> PathBuf {
    text::kit_file(&None, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").unwrap()
}

fn run(records: &[PathBuf], scenarios: &[&str], name: &str) -> (Output, PathBuf) {
    let folder = scratch("direct_timing", name);
    let mut command = Command::new(env!("CARGO_BIN_EXE_alder-leak"));
    command.arg("direct-timing");
    for record in records {
        command.arg("--record").arg(record);
    }
    for scenario in scenarios {
        command.args(["--scenario", scenario]);
    }
    let report = folder.join("report.md");
    let output = command
        .arg("--run-dir")
        .arg(folder.join("run"))
        .arg("--report")
        .arg(&report)
        .arg("--csv")
        .arg(folder.join("checks.csv"))
        .output()
        .unwrap();
    (output, report)
}

// ----------------------------------------------------------------------
// Bounds
// ----------------------------------------------------------------------

fn value_check(written_ps: f64, run_ps: f64) -> Check {
    Check {
        cell: "sky130_fd_sc_hd__inv_1".to_string(),
        case: "nominal".to_string(),
        arc: "A to Y".to_string(),
        place: Place::Grid,
        table: Table::CellRise,
        slew_s: 0.0230506e-9,
        load_f: 0.917585e-15,
        written_s: written_ps * PS,
        run_s: run_ps * PS,
        shift: None,
    }
}

fn shift_check(written_shift_ps: f64, run_shift_ps: f64) -> Check {
    // the value itself sits on the run, so only the shift can miss
    let mut check = value_check(100.0, 100.0);
    check.case = "wpe_p3".to_string();
    check.shift = Some(Shift { written_s: written_shift_ps * PS, run_s: run_shift_ps * PS });
    check
}

#[test]
fn value_five_percent_just_inside_and_outside() {
    // 5 % of 100 ps is 5 ps, above the 2 ps floor
    for (written, passing) in [(104.99, true), (105.01, false), (95.01, true), (94.99, false)] {
        let check = value_check(written, 100.0);
        assert_eq!(check.passes(), passing, "{written}: ratio {}", check.value_ratio());
    }
}

#[test]
fn value_two_ps_just_inside_and_outside() {
    // 5 % of 20 ps is 1 ps, so the 2 ps floor decides
    for (written, passing) in [(21.99, true), (22.01, false), (18.01, true), (17.99, false)] {
        let check = value_check(written, 20.0);
        assert_eq!(check.passes(), passing, "{written}: ratio {}", check.value_ratio());
    }
    // a negative delay takes the same floor
    assert!(value_check(-1.99, 0.0).passes());
    assert!(!value_check(-2.01, 0.0).passes());
}

#[test]
fn shift_ten_percent_just_inside_and_outside() {
    // 10 % of a 10 ps shift is 1 ps, above the 0.5 ps floor
    for (written, passing) in [(10.99, true), (11.01, false), (9.01, true), (8.99, false)] {
        let check = shift_check(written, 10.0);
        assert_eq!(check.passes(), passing, "{written}: ratio {:?}", check.shift_ratio());
    }
    for (written, passing) in [(-10.99, true), (-11.01, false), (-9.01, true), (-8.99, false)] {
        assert_eq!(shift_check(written, -10.0).passes(), passing, "{written}");
    }
}

#[test]
fn shift_half_ps_just_inside_and_outside() {
    // 10 % of a 2 ps shift is 0.2 ps, so the 0.5 ps floor decides
    for (written, passing) in [(2.49, true), (2.51, false), (1.51, true), (1.49, false)] {
        let check = shift_check(written, 2.0);
        assert_eq!(check.passes(), passing, "{written}: ratio {:?}", check.shift_ratio());
    }
    // a shift of the wrong sign misses even where both are small
    assert!(shift_check(0.49, 0.0).passes());
    assert!(!shift_check(-0.3, 0.3).passes());
}

#[test]
fn shift_between_grid_points_is_listed_not_gated() {
    for place in [Place::Second, Place::Last] {
        let mut check = shift_check(2.51, 2.0);
        check.place = place;
        assert!(check.passes() && check.listed_shift_miss(), "{place:?}");
        // its value is still gated
        check.written_s = 106.0 * PS;
        assert!(!check.passes());
    }
    let grid = shift_check(2.51, 2.0);
    assert!(!grid.passes() && !grid.listed_shift_miss());
}

#[test]
fn drawn_shift_is_listed_not_gated() {
    let mut check = shift_check(2.51, 2.0);
    check.place = Place::Drawn;
    assert!(check.passes() && check.listed_shift_miss());
    check.written_s = 106.0 * PS;
    assert!(!check.passes());
}

#[test]
fn undecided_values_miss() {
    assert!(!value_check(f64::NAN, 20.0).passes());
    assert!(!value_check(20.0, f64::INFINITY).passes());
    assert!(!shift_check(f64::NAN, 2.0).passes());
    assert_eq!(value_check(f64::NAN, 20.0).worst().0, f64::INFINITY);
}

#[test]
fn worst_is_the_largest_ratio_in_either_order() {
    let small = value_check(20.5, 20.0);
    let large = value_check(21.5, 20.0);
    assert_eq!(timing::worst(&[small.clone(), large.clone()]), Some(&large));
    assert_eq!(timing::worst(&[large.clone(), small.clone()]), Some(&large));

    // a shift larger against its bound than the value against its own decides
    let by_shift = shift_check(2.4, 2.0);
    let by_value = value_check(20.6, 20.0);
    assert!(by_shift.worst().1 && (by_shift.worst().0 - 0.8).abs() < 1e-9);
    assert!(!by_value.worst().1 && (by_value.worst().0 - 0.3).abs() < 1e-9);
    assert_eq!(timing::worst(&[by_value.clone(), by_shift.clone()]), Some(&by_shift));
    assert_eq!(timing::worst(&[by_shift.clone(), by_value.clone()]), Some(&by_shift));
    assert_eq!(timing::worst(&[]), None);
}

fn dvth(record_mv: f64, run_mv: f64) -> DvthCheck {
    DvthCheck {
        cell: "sky130_fd_sc_hd__inv_1".to_string(),
        case: "wpe_p3".to_string(),
        extracted: "X1".to_string(),
        kit: "X1".to_string(),
        device: "sky130_fd_pr__pfet_01v8_hvt".to_string(),
        record_v: record_mv * 1e-3,
        run_v: run_mv * 1e-3,
    }
}

#[test]
fn dvth_one_microvolt_just_inside_and_outside() {
    assert!(dvth(45.0866, 45.0866 + 0.00099).passes());
    assert!(!dvth(45.0866, 45.0866 + 0.00101).passes());
    assert!(dvth(45.0866, 45.0866 - 0.00099).passes());
    assert!(!dvth(45.0866, 45.0866 - 0.00101).passes());
    assert!(!dvth(45.0866, 15.0084).passes());
    assert!(!dvth(45.0866, f64::NAN).passes());
}

// ----------------------------------------------------------------------
// Points and look-up
// ----------------------------------------------------------------------

#[test]
fn points_sit_mid_interval() {
    let index_1 = [0.01, 0.03, 0.07, 0.15, 0.31];
    let index_2 = [0.0005, 0.0015, 0.0035, 0.0075];
    let points = timing::points(&index_1, &index_2).unwrap();
    let near = |first: f64, second: f64| (first - second).abs() < 1e-15;
    assert!(points[0].0 == Place::Grid && points[0].1 == 0.03 && points[0].2 == 0.0015, "{points:?}");
    assert!(points[1].0 == Place::Second && near(points[1].1, 0.05) && near(points[1].2, 0.0025), "{points:?}");
    assert!(points[2].0 == Place::Last && near(points[2].1, 0.23) && near(points[2].2, 0.0055), "{points:?}");
}

#[test]
fn short_or_unordered_axes_fail() {
    let good = [0.01, 0.03, 0.07, 0.15];
    let error = timing::points(&[0.01, 0.03, 0.07], &good).unwrap_err().to_string();
    assert!(error.contains("index_1 holds 3 points"), "{error}");
    assert!(timing::points(&good, &[0.01, 0.03, 0.03, 0.07]).is_err());
    assert!(timing::points(&good, &[0.0, 0.03, 0.05, 0.07]).is_err());
    assert!(timing::points(&good, &[0.01, f64::NAN, 0.05, 0.07]).is_err());
}

fn group_at(index_1: f64, index_2: f64) -> Group {
    let tables = &record("nominal").arcs[0];
    Group {
        arc_index: 0,
        arc: tables.arc.clone(),
        place: Place::Last,
        index_1,
        index_2,
        slew_s: index_1 * 1e-9,
        load_f: index_2 * 1e-12,
    }
}

#[test]
fn written_value_is_bilinear_in_both_axes() {
    // corners of the last interval of the fixture's cell_rise all differ
    let tables = record("nominal").arcs[0].clone();
    let (x0, x1) = (tables.index_1[2], tables.index_1[3]);
    let (y0, y1) = (tables.index_2[2], tables.index_2[3]);
    let corner = |i: usize, j: usize| tables.cell_rise[i][j];
    assert!(corner(2, 2) != corner(2, 3) && corner(3, 2) != corner(3, 3) && corner(2, 2) != corner(3, 2));

    // three quarters along index_1 and one quarter along index_2
    let (x, y) = (x0 + 0.75 * (x1 - x0), y0 + 0.25 * (y1 - y0));
    let low = corner(2, 2) + 0.25 * (corner(2, 3) - corner(2, 2));
    let high = corner(3, 2) + 0.25 * (corner(3, 3) - corner(3, 2));
    let expected = (low + 0.75 * (high - low)) * 1e-9;
    let written = timing::written_s(&tables, Table::CellRise, &group_at(x, y), 1e-9).unwrap();
    assert!((written - expected).abs() < 1e-21, "{written:e} against {expected:e}");

    // the midpoint is the mean of the four corners, and a swapped axis gives another value
    let middle = timing::written_s(&tables, Table::CellRise, &group_at(0.5 * (x0 + x1), 0.5 * (y0 + y1)), 1e-9).unwrap();
    let mean = 0.25 * (corner(2, 2) + corner(2, 3) + corner(3, 2) + corner(3, 3)) * 1e-9;
    assert!((middle - mean).abs() < 1e-21);
    let low = corner(2, 2) + 0.75 * (corner(2, 3) - corner(2, 2));
    let high = corner(3, 2) + 0.75 * (corner(3, 3) - corner(3, 2));
    let swapped = (low + 0.25 * (high - low)) * 1e-9;
    assert!((written - swapped).abs() > 0.1e-12, "{written:e} and {swapped:e}");
}

// ----------------------------------------------------------------------
// Drawn points
// ----------------------------------------------------------------------

const NOR2: &str = "sky130_fd_sc_hd__nor2_1";

/// The inverter's nominal record as a two-input cell with arcs from A and B on one grid.
fn two_input(cell: &str, index_1: &[f64], index_2: &[f64]) -> TimingRecord {
    let mut record = record("nominal");
    record.cell = cell.to_string();
    let mut first = record.arcs[0].clone();
    first.index_1 = index_1.to_vec();
    first.index_2 = index_2.to_vec();
    first.arc.side.insert("B".to_string(), false);
    let mut second = first.clone();
    second.arc.related_pin = "B".to_string();
    second.arc.side = BTreeMap::from([("A".to_string(), false)]);
    record.arcs = vec![first, second];
    record
}

/// Axes of the build's nor2_1 B arc around the drawn point, in ns and pF.
const SLEWS: [f64; 4] = [0.01, 0.650743, 1.07537, 1.5];
const LOADS: [f64; 4] = [0.0005, 0.0110162, 0.0154724, 0.0259824];

#[test]
fn drawn_point_joins_the_b_arc_of_nor2_1_only() {
    assert_eq!(DRAWN.len(), 1);
    let drawn = DRAWN[0];
    assert_eq!((drawn.cell, drawn.related_pin, drawn.output), (NOR2, "B", "Y"));
    assert_eq!((drawn.slew_s, drawn.load_f), (1.3403e-9, 16.888e-15));

    let groups = timing::groups(&two_input(NOR2, &SLEWS, &LOADS)).unwrap();
    let places = |pin: &str| -> Vec<Place> {
        groups.iter().filter(|group| group.arc.related_pin == pin).map(|group| group.place).collect()
    };
    assert_eq!(places("A"), vec![Place::Grid, Place::Second, Place::Last]);
    assert_eq!(places("B"), vec![Place::Grid, Place::Second, Place::Last, Place::Drawn]);
    let found = groups.iter().find(|group| group.place == Place::Drawn).unwrap();
    assert_eq!((found.arc_index, found.slew_s, found.load_f), (1, 1.3403e-9, 16.888e-15));
    assert!((found.index_1 - 1.3403).abs() < 1e-12 && (found.index_2 - 0.016888).abs() < 1e-15, "{found:?}");

    // the same arcs of another cell, and the inverter, take none
    for record in [two_input("sky130_fd_sc_hd__nand2_1", &SLEWS, &LOADS), record("nominal")] {
        assert!(timing::groups(&record).unwrap().iter().all(|group| group.place != Place::Drawn), "{}", record.cell);
    }

    // the deck gives the drawn point an instance of its own, and the ramp covers its slew
    let levels = levels();
    let times = Times::new(&groups, &levels);
    assert!(times.down_s - times.up_s > levels.ramp_s(1.3403e-9) + 1e-9, "{times:?}");
    let files = Files { models: SECTIONS.into(), section: "tt".to_string(), netlist: "nor2_1.spice".into() };
    let ports: Vec<String> = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|port| port.to_string()).collect();
    let deck = timing::deck(NOR2, &groups, &[], &[], &levels, &times, &files, &ports).unwrap();
    let instance = "* B to Y drawn point, unshifted\nx7 g7_a g7_b vgnd vnb vpb vpwr y7 sky130_fd_sc_hd__nor2_1\nc7 y7 0 1.6888e-14\n";
    assert!(deck.contains(instance), "{deck}");
}

#[test]
fn drawn_point_off_the_grid_fails_clearly() {
    // 1.3403 ns and 0.016888 pF against axes that end or start just past them
    let just = |value: f64, by: f64| value + by;
    for (index_1, index_2, held) in [
        ([0.01, 0.65, 1.0, just(1.3403, 1e-6)], LOADS, true),
        ([0.01, 0.65, 1.0, just(1.3403, -1e-6)], LOADS, false),
        (SLEWS, [0.0005, 0.011, 0.0154, just(0.016888, 1e-9)], true),
        (SLEWS, [0.0005, 0.011, 0.0154, just(0.016888, -1e-9)], false),
        (SLEWS, [just(0.016888, 1e-9), 0.02, 0.03, 0.04], false),
    ] {
        let result = timing::groups(&two_input(NOR2, &index_1, &index_2));
        assert_eq!(result.is_ok(), held, "{index_1:?} {index_2:?}");
        if let Err(error) = result {
            let error = error.to_string();
            let expected = "drawn point of sky130_fd_sc_hd__nor2_1 B to Y at 1.3403 ns and 0.016888 pF lies outside the grid";
            assert!(error.contains(expected), "{error}");
        }
    }
    let error = timing::groups(&two_input(NOR2, &[0.01, 0.65, 1.0, 1.3], &LOADS)).unwrap_err().to_string();
    assert!(error.ends_with("index_1 1.340300 is not within 0.01 to 1.3"), "{error}");

    // a record of the cell without the arc
    let mut lacking = two_input(NOR2, &SLEWS, &LOADS);
    lacking.arcs.pop();
    let error = timing::groups(&lacking).unwrap_err().to_string();
    assert!(error.contains("record of sky130_fd_sc_hd__nor2_1 holds no arc B to Y for its drawn point"), "{error}");
}

#[test]
fn kit_index_of_the_arc_holds_the_drawn_point() {
    // the timing engine starts each arc from the kit's index and only adds midpoints, so every
    // grid it writes spans the kit's
    let kit = alder_leak::liberty::parser::parse_file(&text::kit_file(&None, KIT_LIBERTY).unwrap()).unwrap();
    for drawn in DRAWN {
        let cell = alder_leak::characterise::cell::Cell::read(Path::new(&format!("cells/{}.toml", drawn.cell))).unwrap();
        let arcs = alder_leak::timing::arcs::arcs(&cell).unwrap();
        let arc = arcs.iter().find(|arc| arc.related_pin == drawn.related_pin && arc.output == drawn.output).unwrap();
        let (slews, loads) = alder_leak::timing::kit_grid(&kit, drawn.cell, arc).unwrap();
        let point = drawn.on_grid(&slews, &loads, 1.0, 1.0).unwrap();
        assert_eq!(point, (drawn.slew_s, drawn.load_f));
    }
}

// ----------------------------------------------------------------------
// Records and scenarios
// ----------------------------------------------------------------------

#[test]
fn records_pair_by_cell_and_scenario() {
    let cells = timing::pair(records(), &[scenario()]).unwrap();
    assert_eq!(cells.len(), 1);
    assert_eq!(cells[0].cell(), "sky130_fd_sc_hd__inv_1");
    assert_eq!(cells[0].cases.len(), 1);
    assert_eq!(cells[0].cases[0].scenario.name, "wpe_p3");
}

#[test]
fn missing_or_unmatched_records_fail() {
    let error = |records: Vec<(PathBuf, TimingRecord)>, scenarios: &[Scenario]| {
        format!("{:#}", timing::pair(records, scenarios).unwrap_err())
    };

    // no nominal, no scenario record, a scenario record without its file
    let only_scenario: Vec<_> = records().into_iter().skip(1).collect();
    assert!(error(only_scenario, &[scenario()]).contains("no nominal timing record of sky130_fd_sc_hd__inv_1"));
    let only_nominal: Vec<_> = records().into_iter().take(1).collect();
    assert!(error(only_nominal, &[scenario()]).contains("no timing record of sky130_fd_sc_hd__inv_1 under wpe_p3"));
    assert!(error(records(), &[]).contains("was made under wpe_p3, which no --scenario gives"));

    // a record made with another file of the same name
    let mut changed = scenario();
    changed.sha256 = "0".repeat(64);
    assert!(error(records(), &[changed]).contains("was made with scenario SHA-256 2da6f953"));

    // the same case twice, or a scenario twice
    let mut twice = records();
    twice.push(twice[0].clone());
    assert!(error(twice, &[scenario()]).contains("are both records of sky130_fd_sc_hd__inv_1 under nominal"));
    assert!(error(records(), &[scenario(), scenario()]).contains("scenario wpe_p3 is given twice"));
}

#[test]
fn records_of_another_grid_or_shape_fail() {
    let mut other = records();
    other[1].1.arcs[0].index_2[3] = 0.0025;
    assert!(format!("{:#}", timing::pair(other, &[scenario()]).unwrap_err()).contains("differs from the nominal record's"));

    let mut netlist = records();
    netlist[1].1.netlist = "build/extracted/sky130_fd_sc_hd__inv_1.spice".to_string();
    assert!(format!("{:#}", timing::pair(netlist, &[scenario()]).unwrap_err()).contains("gives netlist"));

    let mut short = records();
    short[0].1.arcs[0].fall_transition[2].pop();
    let error = format!("{:#}", timing::pair(short, &[scenario()]).unwrap_err());
    assert!(error.contains("fall_transition has rows of [4, 4, 3, 4] values"), "{error}");

    let mut empty = records();
    empty[0].1.arcs.clear();
    assert!(format!("{:#}", timing::pair(empty, &[scenario()]).unwrap_err()).contains("holds no arc"));

    let mut shifted = records();
    shifted[0].1.shifts = shifted[1].1.shifts.clone();
    assert!(format!("{:#}", timing::pair(shifted, &[scenario()]).unwrap_err()).contains("is nominal but"));
}

// ----------------------------------------------------------------------
// Deck
// ----------------------------------------------------------------------

fn deck_parts() -> (CellInputs, Vec<Group>, Vec<timing::DeviceShift>, String) {
    let inputs = inverter();
    let netlists = timing::netlists(&inputs, &kit_netlist()).unwrap();
    let devices = timing::device_shifts(&inputs.cases[0].scenario, &netlists.kit, &netlists.map).unwrap();
    let groups = timing::groups(&inputs.nominal).unwrap();
    let levels = levels();
    let times = Times::new(&groups, &levels);
    let files = Files { models: SECTIONS.into(), section: "tt".to_string(), netlist: "inv_1.spice".into() };
    let ports: Vec<String> = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|port| port.to_string()).collect();
    let scenarios = vec![("wpe_p3".to_string(), devices.clone())];
    let deck = timing::deck(inputs.cell(), &groups, &scenarios, &devices, &levels, &times, &files, &ports).unwrap();
    (inputs, groups, devices, deck)
}

#[test]
fn deck_shifts_every_scenario_instance_by_expression() {
    let (_, groups, devices, deck) = deck_parts();
    assert_eq!(groups.len(), 3);
    assert_eq!(devices.len(), 2);
    let models = std::path::absolute(SECTIONS).unwrap();
    let section = format!("* section tt of {}\n.param scale=2\n", models.display());
    let netlist = "/shared/supply.spice\"\n.include inv_1.spice\n".to_string();
    for expected in [
        section.as_str(),
        netlist.as_str(),
        ".param wpe1_kvth0we_nfet_01v8=5.07e-3 wpe1_web_nfet_01v8=3.7e2 wpe1_wec_nfet_01v8=3.6e4\n",
        ".csparam wpe1_kvth0we_nfet_01v8=wpe1_kvth0we_nfet_01v8 ",
        "alter @m.x2.x0.msky130_fd_pr__nfet_01v8[delvto] = nominal + wpe1_kvth0we_nfet_01v8*(wpe1_sca_x0+wpe1_web_nfet_01v8*wpe1_scb_x0+wpe1_wec_nfet_01v8*wpe1_scc_x0)",
        "alter @m.x4.x1.msky130_fd_pr__pfet_01v8_hvt[delvto] = nominal - wpe1_kvth0we_pfet_01v8_hvt*(wpe1_sca_x1+",
        "x1 g1_a vgnd vnb vpb vpwr y1 sky130_fd_sc_hd__inv_1\n",
        "x4 g2_a vgnd vnb vpb vpwr y4 sky130_fd_sc_hd__inv_1\n",
        "print @m.x3.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]\n",
        "meas tran d_up_1 trig v(g1_a) val=0.9 rise=1 td=5e-10 targ v(y1) val=0.9 fall=1 td=5e-10\n",
        "meas tran t_down_2 trig v(y2) val=0.36 rise=1 ",
        "meas tran s_up_1 trig v(g1_a) val=0.36 rise=1 td=5e-10 targ v(g1_a) val=1.44 rise=1 td=5e-10\n",
        "tran 2e-12 ",
    ] {
        assert!(deck.contains(expected), "{expected}\nnot in\n{deck}");
    }

    // the unshifted instances are never altered
    for number in [1, 3] {
        assert!(!deck.contains(&format!("alter @m.x{number}.")), "x{number} is altered");
    }

    // every name the parser waits for is measured or printed
    for name in timing::measure_names(2, 2) {
        assert!(deck.contains(&format!("meas tran {name} ")), "{name}");
    }
    for name in timing::printed_names(2, 2, &devices) {
        assert!(deck.contains(&format!("print {name}\n")), "{name}");
    }
}

#[test]
fn deck_drives_side_pins_and_refuses_unknown_ports() {
    let (inputs, mut groups, devices, _) = deck_parts();
    let levels = levels();
    let times = Times::new(&groups, &levels);
    let files = Files { models: SECTIONS.into(), section: "tt".to_string(), netlist: "nand2_1.spice".into() };
    let ports: Vec<String> = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|port| port.to_string()).collect();
    for group in &mut groups {
        group.arc.side.insert("B".to_string(), true);
    }
    let deck = timing::deck("sky130_fd_sc_hd__nand2_1", &groups, &[], &devices, &levels, &times, &files, &ports).unwrap();
    assert!(deck.contains("vg2_b g2_b 0 1.8e0\n"), "{deck}");
    assert!(deck.contains("x2 g2_a g2_b vgnd vnb vpb vpwr y2 sky130_fd_sc_hd__nand2_1"), "{deck}");
    assert!(!deck.contains("alter "));

    // a port that no arc drives, and a side pin that the netlist lacks
    let inverter_ports: Vec<String> = ["A", "C", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|port| port.to_string()).collect();
    let error = timing::deck(inputs.cell(), &groups, &[], &devices, &levels, &times, &files, &inverter_ports).unwrap_err();
    assert!(error.to_string().contains("has no port B"), "{error}");
}

// ----------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------

/// Results as an inverter's run would print them: unshifted instances 1 and 3, shifted 2 and 4.
fn results(groups: &[Group], devices: &[timing::DeviceShift]) -> BTreeMap<String, f64> {
    let mut found = BTreeMap::new();
    for (index, group) in groups.iter().enumerate() {
        found.insert(format!("s_up_{}", index + 1), group.slew_s);
        found.insert(format!("s_down_{}", index + 1), group.slew_s);
        for case in 0..2 {
            let number = timing::instance(index, case, 2);
            let extra = case as f64 * 2.0 * PS;
            found.insert(format!("d_up_{number}"), 30.0 * PS + extra);
            found.insert(format!("d_down_{number}"), 40.0 * PS + extra);
            found.insert(format!("t_up_{number}"), 20.0 * PS + extra);
            found.insert(format!("t_down_{number}"), 25.0 * PS + extra);
            found.insert(format!("v_up_{number}"), 1.8);
            found.insert(format!("v_down_{number}"), 0.0);
            found.insert(format!("v_end_{number}"), 1.8);
            for device in devices {
                let name = alder_leak::report::direct_wpe::delvto_name(number, &device.extracted, &device.device);
                let nominal = if device.device.contains("pfet") { -0.014 } else { 0.0 };
                let shift = if case == 0 {
                    0.0
                } else if device.device.contains("pfet") {
                    -0.04508658140512131
                } else {
                    0.015008359087318264
                };
                found.insert(name, nominal + shift);
            }
        }
    }
    found
}

#[test]
fn results_give_both_edges_of_a_negative_arc() {
    let (inputs, groups, devices, _) = deck_parts();
    let found = results(&groups, &devices);
    let outcome = timing::outcome(&inputs, &groups, &devices, &levels(), &found).unwrap();
    assert_eq!(outcome.checks.len(), 3 * 4 * 2);
    // the input rising makes the output fall
    let edges = timing::edges(&found, &groups[0], 1, 1, &levels()).unwrap();
    assert_eq!(
        edges,
        Edges { cell_rise_s: 40.0 * PS, cell_fall_s: 30.0 * PS, rise_transition_s: 25.0 * PS, fall_transition_s: 20.0 * PS }
    );
    let shifted: Vec<&Check> = outcome.checks.iter().filter(|check| check.shift.is_some()).collect();
    assert_eq!(shifted.len(), 12);
    assert!(shifted.iter().all(|check| (check.shift.unwrap().run_s - 2.0 * PS).abs() < 1e-18));
    assert!(outcome.dvth.iter().all(DvthCheck::passes), "{:?}", outcome.dvth);
}

#[test]
fn missing_or_wrong_results_fail() {
    let (inputs, groups, devices, _) = deck_parts();
    let check = |found: &BTreeMap<String, f64>| format!("{:#}", timing::outcome(&inputs, &groups, &devices, &levels(), found).unwrap_err());

    let mut missing = results(&groups, &devices);
    missing.remove("t_down_3");
    assert_eq!(check(&missing), "no result for .meas t_down_3");

    let mut not_settled = results(&groups, &devices);
    not_settled.insert("v_end_2".to_string(), 1.78);
    assert!(check(&not_settled).contains("output at 1.7800 V at v_end"));
    not_settled.insert("v_end_2".to_string(), 1.7821);
    assert!(timing::outcome(&inputs, &groups, &devices, &levels(), &not_settled).is_ok());

    let mut slow = results(&groups, &devices);
    slow.insert("s_down_2".to_string(), groups[1].slew_s * 1.011);
    assert!(check(&slow).contains("ramps down in"));

    let mut negative = results(&groups, &devices);
    negative.insert("t_up_1".to_string(), -PS);
    assert!(check(&negative).contains("is not positive"));

    let mut unprinted = results(&groups, &devices);
    let name = alder_leak::report::direct_wpe::delvto_name(4, &devices[1].extracted, &devices[1].device);
    unprinted.remove(&name);
    assert!(check(&unprinted).contains("ngspice printed no"));

    // the record's shift of a device missing
    let mut lacking = inputs.clone();
    lacking.cases[0].record.shifts.pop();
    let error = timing::outcome(&lacking, &groups, &devices, &levels(), &results(&groups, &devices)).unwrap_err();
    assert!(error.to_string().contains("holds no shift of X1"), "{error}");
}

#[test]
fn failed_measurement_fails_the_run() {
    // ngspice's lines for a measurement that found no crossing, which the run refuses
    assert!(batch::is_error_line("Error: measure  d_up_3  trig(TRIG) : out of interval"));
    let log: Vec<String> = ["d_up_1              =  8.125241e-11 targ=  3.131252e-09 trig=  3.050000e-09", "d_up_2 = failed"]
        .iter()
        .map(|line| line.to_string())
        .collect();
    let error = alder_leak::report::power_hand_check::results(&log, &["d_up_1".to_string(), "d_up_2".to_string()]).unwrap_err();
    assert!(error.to_string().contains(".meas d_up_2 gave \"failed\""), "{error}");
}

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

/// The fixture records as `record` gives them, written once.
fn fixture_paths() -> Vec<PathBuf> {
    static PATHS: OnceLock<Vec<PathBuf>> = OnceLock::new();
    PATHS
        .get_or_init(|| {
            let folder = scratch("direct_timing", "fixtures");
            ["nominal", "wpe_p3"]
                .iter()
                .map(|case| {
                    let path = folder.join(format!("inv_1_{case}.json"));
                    record(case).write(&path).unwrap();
                    path
                })
                .collect()
        })
        .clone()
}

#[test]
fn missing_garbled_or_unknown_records_fail() {
    let (output, _) = run(&[Path::new(CASES).join("nokit.json")], &[], "missing");
    fails_with(&output, "reading timing record");
    let (output, _) = run(&[Path::new(CASES).join("garbled.json")], &[], "garbled");
    fails_with(&output, "parsing timing record");

    // a cell that the kit lacks fails before any run
    let folder = scratch("direct_timing", "unknown_cell");
    let mut paths = Vec::new();
    for (case, mut record) in [("nominal", record("nominal")), ("wpe_p3", record("wpe_p3"))] {
        record.cell = "sky130_fd_sc_hd__nokit_1".to_string();
        let path = folder.join(format!("{case}.json"));
        record.write(&path).unwrap();
        paths.push(path);
    }
    let (output, _) = run(&paths, &[SCENARIO], "unknown_cell_run");
    fails_with(&output, "cell sky130_fd_sc_hd__nokit_1 is unknown to the kit");
}

#[test]
fn inverter_under_wpe_p3_passes() {
    let (output, report) = run(&fixture_paths(), &[SCENARIO], "inverter");
    let stderr = String::from_utf8_lossy(&output.stderr);
    let text = std::fs::read_to_string(&report).unwrap_or_default();
    assert!(output.status.success(), "{stderr}\n{text}");
    eprintln!("{text}");
    assert!(text.contains("Every check passes."), "{text}");
    let headings = ["## 1. Method", "## 2. Points", "## 3. Shifts", "## 4. Checks over a bound", "## 5. Worst check of each cell"];
    for heading in headings.iter().chain(&["## 6. Runs"]) {
        assert!(text.contains(heading), "{heading}");
    }

    // every check is a row of the CSV file: three points, four tables, two cases
    let csv = std::fs::read_to_string(report.with_file_name("checks.csv")).unwrap();
    let rows: Vec<&str> = csv.lines().skip(1).collect();
    assert_eq!(rows.len(), 3 * 4 * 2, "{csv}");
    assert_eq!(rows.iter().filter(|row| row.starts_with("inv_1,wpe_p3,")).count(), 12, "{csv}");
    assert!(rows.iter().all(|row| row.ends_with(",pass") || row.ends_with(",listed")), "{csv}");
}

#[test]
fn written_table_off_by_ten_percent_misses_by_name() {
    let folder = scratch("direct_timing", "off_record");
    let mut scaled = record("wpe_p3");
    for row in &mut scaled.arcs[0].cell_fall {
        for value in row {
            *value *= 1.1;
        }
    }
    let path = folder.join("wpe_p3.json");
    scaled.write(&path).unwrap();
    let (output, report) = run(&[fixture_paths()[0].clone(), path], &[SCENARIO], "off");
    fails_with(&output, "inv_1 wpe_p3 A to Y grid point cell_fall: shift written");
    let text = std::fs::read_to_string(&report).unwrap();
    assert!(text.contains("checks miss:"), "{text}");
}

#[test]
fn exchanged_polarities_miss_on_the_inverter() {
    // the pMOS takes the nMOS's numbers and the nMOS the pMOS's, so dVth is 15.0 mV and 45.1 mV
    let mut inputs = inverter();
    let mut exchanged = inputs.cases[0].scenario.clone();
    let nfet = exchanged.devices["sky130_fd_pr__nfet_01v8"];
    let pfet = exchanged.devices["sky130_fd_pr__pfet_01v8_hvt"];
    exchanged.devices.insert("sky130_fd_pr__nfet_01v8".to_string(), pfet);
    exchanged.devices.insert("sky130_fd_pr__pfet_01v8_hvt".to_string(), nfet);
    let placements = exchanged.cells.get_mut("sky130_fd_sc_hd__inv_1").unwrap();
    let x0 = placements.transistor["X0"];
    let x1 = placements.transistor["X1"];
    placements.transistor.insert("X0".to_string(), x1);
    placements.transistor.insert("X1".to_string(), x0);
    inputs.cases[0].scenario = exchanged;

    let folder = scratch("direct_timing", "exchanged");
    let outcome = timing::run_cell(&inputs, &levels(), &kit_netlist(), &folder).unwrap();
    let shift = |table: Table, place: Place| {
        outcome.checks.iter().find(|check| check.table == table && check.place == place && check.shift.is_some()).unwrap().clone()
    };
    let (rise, fall) = (shift(Table::CellRise, Place::Grid), shift(Table::CellFall, Place::Grid));
    eprintln!("{}\n{}", rise.miss_text(), fall.miss_text());

    // the weaker pMOS shift slows the rise less and the stronger nMOS shift the fall more
    let (rise_shift, fall_shift) = (rise.shift.unwrap(), fall.shift.unwrap());
    assert!(rise_shift.run_s < 0.5 * rise_shift.written_s, "{}", rise.miss_text());
    assert!(fall_shift.run_s > 1.5 * fall_shift.written_s, "{}", fall.miss_text());
    assert!(!rise.passes() && !fall.passes());
    let misses = timing::misses(std::slice::from_ref(&outcome));
    assert!(misses.iter().any(|miss| miss.contains("cell_rise: shift written")), "{misses:?}");
    assert!(outcome.dvth.iter().all(|check| !check.passes()), "{:?}", outcome.dvth);
}

#[test]
fn report_gives_a_listed_drawn_point_in_full() {
    // the review's figures: shift written +15.79 ps, run +13.52 ps, so 2.27 ps over a bound of
    // 10 % of 13.52 ps, 1.352 ps, a ratio of 1.679
    let nominal = two_input(NOR2, &SLEWS, &LOADS);
    let mut shifted = nominal.clone();
    shifted.scenario = "wpe_p3".to_string();
    let groups = timing::groups(&nominal).unwrap();
    let drawn = groups.iter().find(|group| group.place == Place::Drawn).unwrap().clone();
    let check = Check {
        cell: NOR2.to_string(),
        case: "wpe_p3".to_string(),
        arc: drawn.arc_name(),
        place: Place::Drawn,
        table: Table::RiseTransition,
        slew_s: drawn.slew_s,
        load_f: drawn.load_f,
        written_s: 1015.79 * PS,
        run_s: 1014.52 * PS,
        shift: Some(Shift { written_s: 15.79 * PS, run_s: 13.52 * PS }),
    };
    assert!(check.passes() && check.listed_shift_miss());
    let outcome = Outcome { cell: NOR2.to_string(), groups: groups.clone(), checks: vec![check.clone()], dvth: Vec::new() };
    let cells = vec![CellInputs {
        nominal,
        nominal_path: "nominal/sky130_fd_sc_hd__nor2_1.json".into(),
        cases: vec![ScenarioCase { scenario: scenario(), record: shifted, path: "wpe_p3/sky130_fd_sc_hd__nor2_1.json".into() }],
    }];
    let sources = Sources {
        command: "alder-leak direct-timing".to_string(),
        version: "ngspice-45".to_string(),
        cells: &cells,
        levels: levels(),
        csv: "checks.csv".to_string(),
    };
    let report = timing::report(std::slice::from_ref(&outcome), &sources).unwrap();

    // the table row, cell by cell
    let row = report.lines().find(|line| line.starts_with("| nor2_1 ") && line.contains("| drawn ") && line.contains("| listed ")).unwrap();
    let cells: Vec<&str> = row.trim_matches('|').split('|').map(str::trim).collect();
    assert_eq!(
        cells,
        [
            "nor2_1", "wpe_p3", "B to Y", "drawn", "rise_transition", "1.340300", "0.016888", "1015.79", "1014.52", "+1.27", "+15.79",
            "+13.52", "+2.27", "1.679", "listed"
        ],
        "{report}"
    );

    // the listed line, the method and the points table name it, and the run still passes
    let line = "- nor2_1 wpe_p3 B to Y drawn point rise_transition: shift written +15.79 ps, run +13.52 ps, \
                error +2.27 ps over 1.35 ps, ratio 1.679, at 1.340300 ns and 0.016888 pF\n";
    assert!(report.contains(line), "{report}");
    assert!(report.contains("joins them on their arcs (drawn): nor2_1 B to Y at 1.3403 ns and 16.888 fF."), "{report}");
    assert!(report.contains("| nor2_1 | B to Y | drawn  | 1.340300 | 0.016888 |"), "{report}");
    assert!(report.contains("Every check passes."), "{report}");
    let (headings, rows) = timing::check_rows(std::slice::from_ref(&outcome));
    assert_eq!(headings[5..7], ["slew ns", "load pF"]);
    assert_eq!(rows[0][..7], ["nor2_1", "wpe_p3", "B to Y", "drawn", "rise_transition", "1.340300", "0.016888"]);
}
