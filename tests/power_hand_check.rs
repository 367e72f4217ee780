// ----------------------------------------------------------------------
// power_hand_check.rs  Written internal energy against the direct run
// ----------------------------------------------------------------------

mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use alder_leak::report::power_hand_check::{
    self as power, Corner, Direct, Line, OutputEdge, Plan, Point, Window, FLOOR_J,
};
use alder_leak::timing::arcs::Sense;
use alder_leak::timing::record::TimingRecord;

use common::{fails_with, scratch};

const CASES: &str = "tests/cases/power_hand_check";
const HEADER: &str = "headers/tt_025C_1v80.lib";
/// Small library of the deck tests
const SECTIONS: &str = "tests/cases/kit_section/sections.lib.spice";
const FJ: f64 = 1e-15;

// Figures of the direct run of inv_1 at 0.01 ns and 0.5 fF, in fJ
const SUPPLY_RISE: f64 = 8.4408;
const SUPPLY_FALL: f64 = -0.5732;
const LEAKAGE_RISE: f64 = 6.28e-7;
const LEAKAGE_FALL: f64 = 8.18e-6;
const WINDOW_S: f64 = 3.0167e-9;
const LOAD_F: f64 = 0.5e-15;
const VDD: f64 = 1.8;

fn direct(edge: OutputEdge) -> Direct {
    let (supply, leakage) = match edge {
        OutputEdge::Rise => (SUPPLY_RISE, LEAKAGE_RISE),
        OutputEdge::Fall => (SUPPLY_FALL, LEAKAGE_FALL),
    };
    Direct::new(edge, supply * FJ, leakage * FJ / WINDOW_S, WINDOW_S, LOAD_F, VDD)
}

fn line(edge: OutputEdge, written_j: f64) -> Line {
    Line { written_j, direct: direct(edge) }
}

fn fixture() -> TimingRecord {
    TimingRecord::read(&Path::new(CASES).join("inv_1.json")).unwrap()
}

fn corner() -> Corner {
    Corner::read(Path::new(HEADER)).unwrap()
}

fn run(record: &Path, name: &str) -> Output {
    let folder = scratch("power_hand_check", name);
    Command::new(env!("CARGO_BIN_EXE_alder-leak"))
        .args(["power-hand-check", "--record"])
        .arg(record)
        .arg("--run-dir")
        .arg(folder.join("run"))
        .output()
        .unwrap()
}

// ----------------------------------------------------------------------
// Comparison rule
// ----------------------------------------------------------------------

#[test]
fn direct_run_figures_by_hand() {
    // 8.4408 - 6.28e-7 - 0.5 fF x 1.8^2 V^2 = 6.820799372 fJ
    let rise = direct(OutputEdge::Rise);
    assert!((rise.load_j - 1.62 * FJ).abs() < 1e-24);
    assert!((rise.internal_j() - 6.820799372 * FJ).abs() < 1e-24, "{}", rise.internal_j());
    let fall = direct(OutputEdge::Fall);
    assert_eq!(fall.load_j, 0.0);
    assert!((fall.internal_j() - -0.57320818 * FJ).abs() < 1e-24, "{}", fall.internal_j());
}

#[test]
fn five_percent_just_inside_and_outside_on_both_sides() {
    for edge in [OutputEdge::Rise, OutputEdge::Fall] {
        let value = direct(edge).internal_j();
        assert!(0.05 * value.abs() > FLOOR_J, "the share decides at {value:e} J");
        for (factor, passing) in [(1.0499, true), (1.0501, false), (0.9501, true), (0.9499, false)] {
            let checked = line(edge, value * factor);
            assert_eq!(checked.passes(), passing, "{factor}: {}", checked.text());
        }
    }
}

#[test]
fn floor_just_inside_and_outside_on_both_sides() {
    // 5 % of 0.1 fJ is 0.005 fJ, so the 0.02 fJ floor decides
    let tiny = Direct::new(OutputEdge::Fall, 0.1 * FJ, 0.0, WINDOW_S, LOAD_F, VDD);
    assert_eq!(power::limit_j(tiny.internal_j()), FLOOR_J);
    for (offset, passing) in [(0.0199, true), (0.0201, false), (-0.0199, true), (-0.0201, false)] {
        let checked = Line { written_j: (0.1 + offset) * FJ, direct: tiny };
        assert_eq!(checked.passes(), passing, "{offset}: {}", checked.text());
    }

    // the larger of the two at either side of 0.4 fJ, where they meet
    assert_eq!(power::limit_j(0.39 * FJ), FLOOR_J);
    assert!((power::limit_j(-0.41 * FJ) - 0.0205 * FJ).abs() < 1e-25);
    assert!((power::limit_j(0.41 * FJ) - 0.0205 * FJ).abs() < 1e-25);
}

#[test]
fn undecided_values_fail() {
    assert!(!line(OutputEdge::Rise, f64::NAN).passes());
    assert!(!line(OutputEdge::Rise, f64::INFINITY).passes());
    assert!(!power::within(6.8 * FJ, f64::NAN));
    assert!(!power::within(6.8 * FJ, f64::NEG_INFINITY));
}

// ----------------------------------------------------------------------
// Faults the bound must catch, on the numbers
// ----------------------------------------------------------------------

fn both(rise_j: f64, fall_j: f64) -> [Line; 2] {
    [line(OutputEdge::Rise, rise_j), line(OutputEdge::Fall, fall_j)]
}

#[test]
fn correct_values_pass() {
    let lines = both(direct(OutputEdge::Rise).internal_j(), direct(OutputEdge::Fall).internal_j());
    assert!(lines.iter().all(Line::passes));
    assert_eq!(power::verdict(&lines), "Power hand check passes: both output edges within 5 % or 0.02 fJ");
}

#[test]
fn internal_part_doubled_fails_on_both_edges() {
    let lines = both(2.0 * direct(OutputEdge::Rise).internal_j(), 2.0 * direct(OutputEdge::Fall).internal_j());
    for checked in &lines {
        assert!(!checked.passes(), "{}", checked.text());
    }
    let verdict = power::verdict(&lines);
    assert!(verdict.starts_with("Power hand check fails: output rise +6.8208 fJ, output fall -0.5732 fJ"), "{verdict}");
}

#[test]
fn swapped_edges_fail() {
    let lines = both(direct(OutputEdge::Fall).internal_j(), direct(OutputEdge::Rise).internal_j());
    for checked in &lines {
        assert!(!checked.passes(), "{}", checked.text());
    }
}

#[test]
fn load_charge_on_both_edges_fails() {
    // the fall edge less 1.62 fJ: -2.1932 fJ against -0.5732 fJ
    let charge = LOAD_F * VDD * VDD;
    let fall = direct(OutputEdge::Fall);
    let lines = both(direct(OutputEdge::Rise).internal_j(), fall.supply_j - fall.leakage_j - charge);
    assert!(lines[0].passes());
    assert!(!lines[1].passes(), "{}", lines[1].text());
    assert!((lines[1].difference_j() + charge).abs() < 1e-24);
}

#[test]
fn load_charge_on_the_fall_edge_alone_fails() {
    let charge = LOAD_F * VDD * VDD;
    let (rise, fall) = (direct(OutputEdge::Rise), direct(OutputEdge::Fall));
    let lines = both(rise.supply_j - rise.leakage_j, fall.supply_j - fall.leakage_j - charge);
    for checked in &lines {
        assert!(!checked.passes(), "{}", checked.text());
    }
}

// ----------------------------------------------------------------------
// Output edge and the arc's sense
// ----------------------------------------------------------------------

fn windows(up: (f64, f64), down: (f64, f64)) -> [Window; 2] {
    let window = |rising: bool, (start, end): (f64, f64), supply: f64| Window {
        related_rising: rising,
        output_start_v: start,
        output_end_v: end,
        supply_j: supply * FJ,
        leakage_w: 2.7e-12,
        window_s: WINDOW_S,
    };
    [window(true, up, SUPPLY_FALL), window(false, down, SUPPLY_RISE)]
}

fn inverter_point() -> Point {
    power::point(&fixture()).unwrap()
}

#[test]
fn edges_follow_the_output() {
    let point = inverter_point();
    let lines = power::lines(&point, &windows((1.8, 2.1e-9), (2.1e-9, 1.8)), &corner()).unwrap();
    assert_eq!(lines.iter().map(Line::edge).collect::<Vec<_>>(), [OutputEdge::Rise, OutputEdge::Fall]);
    assert_eq!(lines[0].written_j, point.rise_j);
    assert!((lines[0].direct.supply_j - SUPPLY_RISE * FJ).abs() < 1e-24);
    assert_eq!(lines[1].written_j, point.fall_j);
    assert_eq!(lines[1].direct.load_j, 0.0);
}

#[test]
fn output_against_the_sense_fails() {
    let mut point = inverter_point();
    point.arc.sense = Sense::PositiveUnate;
    let error = power::lines(&point, &windows((1.8, 2.1e-9), (2.1e-9, 1.8)), &corner()).unwrap_err().to_string();
    assert!(error.contains("with A rising the deck sees the output fall, and the arc's sense positive_unate gives rise"), "{error}");

    let point = inverter_point();
    let error = power::lines(&point, &windows((2.1e-9, 1.8), (1.8, 2.1e-9)), &corner()).unwrap_err().to_string();
    assert!(error.contains("sees the output rise, and the arc's sense negative_unate gives fall"), "{error}");

    let mut point = inverter_point();
    point.arc.sense = Sense::NonUnate;
    assert!(power::lines(&point, &windows((1.8, 2.1e-9), (2.1e-9, 1.8)), &corner()).is_err());
}

#[test]
fn output_short_of_its_rail_fails() {
    assert_eq!(power::output_edge(0.0179, 1.7821, VDD).unwrap(), OutputEdge::Rise);
    assert_eq!(power::output_edge(1.7821, 0.0179, VDD).unwrap(), OutputEdge::Fall);
    for (start, end) in [(0.0181, 1.8), (0.0, 1.7819), (1.7819, 0.0), (1.8, 0.0181), (0.0, 0.0), (1.8, 1.8)] {
        assert!(power::output_edge(start, end, VDD).is_err(), "{start} to {end}");
    }
    let error = power::lines(&inverter_point(), &windows((1.8, 0.9), (0.9, 1.8)), &corner()).unwrap_err();
    assert!(format!("{error:#}").contains("with A rising: output goes from 1.8000 V to 0.9000 V"), "{error:#}");
}

// ----------------------------------------------------------------------
// Record and header
// ----------------------------------------------------------------------

#[test]
fn first_arc_at_its_lightest_point() {
    let point = inverter_point();
    assert_eq!((point.cell.as_str(), point.arc.related_pin.as_str(), point.arc.output.as_str()), ("sky130_fd_sc_hd__inv_1", "A", "Y"));
    assert!((point.slew_s - 0.01e-9).abs() < 1e-24);
    assert!((point.load_f - 0.5e-15).abs() < 1e-27);
    assert!((point.rise_j - 6.83256 * FJ).abs() < 1e-24);
    assert!((point.fall_j - -0.550845 * FJ).abs() < 1e-24);
}

#[test]
fn header_gives_supply_and_straight_ramps() {
    let corner = corner();
    assert_eq!((corner.vdd, corner.temperature, corner.rise, corner.fall), (1.8, 25.0, (0.2, 0.8), (0.2, 0.8)));
    // 0.01 ns between 20 % and 80 % is a 0.016667 ns ramp
    let plan = Plan::new(0.01e-9, &corner);
    assert!((plan.up_ramp_s - 0.0166667e-9).abs() < 1e-15);
    let (start, end) = plan.window(true);
    assert!((end - start - 3.0166667e-9).abs() < 1e-15);
    let (from, to) = plan.leakage_span(true);
    assert!(from > end && to == plan.down_start_s);
    assert!(plan.leakage_span(false).1 < plan.stop_s());
}

#[test]
fn missing_and_garbled_records_fail() {
    let output = run(Path::new(&format!("{CASES}/nokit.json")), "missing_record");
    fails_with(&output, "reading timing record");
    let output = run(Path::new(&format!("{CASES}/garbled.json")), "garbled_record");
    fails_with(&output, "parsing timing record");

    let text = std::fs::read_to_string(Path::new(CASES).join("inv_1.json")).unwrap();
    let lacking = text.replace("      \"fall_power\": [[-0.000550845, -0.000503384], [-0.000784808, -0.000719156]],\n", "");
    assert_ne!(lacking, text);
    let error = serde_json::from_str::<TimingRecord>(&lacking).unwrap_err().to_string();
    assert!(error.contains("missing field `fall_power`"), "{error}");
}

#[test]
fn malformed_tables_and_units_fail() {
    let record = fixture();
    let mut short = record.clone();
    short.arcs[0].rise_power[1].pop();
    assert!(format!("{:#}", power::point(&short).unwrap_err()).contains("rise_power has rows of [2, 1] values, not 2 rows of 2"));

    let mut empty = record.clone();
    empty.arcs.clear();
    assert!(power::point(&empty).unwrap_err().to_string().contains("holds no arc"));

    let mut no_index = record.clone();
    no_index.arcs[0].index_2.clear();
    assert!(power::point(&no_index).unwrap_err().to_string().contains("empty index"));

    let mut zero_load = record.clone();
    zero_load.arcs[0].index_2[0] = 0.0;
    assert!(power::point(&zero_load).is_err());

    let mut unit = record.clone();
    unit.energy_unit = "1pW".to_string();
    assert!(format!("{:#}", power::point(&unit).unwrap_err()).contains("energy_unit"));
}

#[test]
fn kit_path_needs_the_kit() {
    assert!(power::kit_path("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice").is_ok());
    assert!(power::kit_path("$PDK_ROOT/nokit/libs.tech/combined/sky130.lib.spice").is_err());
}

// ----------------------------------------------------------------------
// ngspice output
// ----------------------------------------------------------------------

// The result lines of the direct run of inv_1 at 0.01 ns and 0.5 fF
const LOG: &str = "\
slew_up             =  1.000000e-11 targ=  1.013333e-09 trig=  1.003333e-09
slew_down           =  1.000000e-11 targ=  1.303000e-08 trig=  1.302000e-08
q_vpwr_up           =   7.86855e-16 from=  1.00000e-09 to=  4.01667e-09
q_vpb_up            =   -4.68408e-16 from=  1.00000e-09 to=  4.01667e-09
out_start_up        =  1.800000e+00
out_end_up          =  2.110146e-09
q_vpwr_down         =   -5.15525e-15 from=  1.30167e-08 to=  1.60333e-08
q_vpb_down          =   4.65898e-16 from=  1.30167e-08 to=  1.60333e-08
out_start_down      =  2.110146e-09
out_end_down        =  1.800000e+00
i_vpwr_high         =  -4.570346e-15 from=  7.016667e-09 to=  1.301669e-08
i_vpb_high          =  -1.501528e-12 from=  7.016667e-09 to=  1.301669e-08
i_vpwr_low          =  -1.156207e-13 from=  1.903333e-08 to=  2.503343e-08
i_vpb_low           =  0.000000e+00 from=  1.903333e-08 to=  2.503343e-08
";

fn log(text: &str) -> Vec<String> {
    text.lines().map(str::to_string).collect()
}

#[test]
fn results_give_both_edges() {
    let results = power::results(&log(LOG), &power::measure_names()).unwrap();
    assert_eq!(results.len(), 14);
    let (point, corner) = (inverter_point(), corner());
    let plan = Plan::new(point.slew_s, &corner);
    let windows = power::windows(&results, &point, &corner, &plan).unwrap();
    // -1.8 V x (7.86855e-16 - 4.68408e-16) C = -0.5732046 fJ
    assert!((windows[0].supply_j - -0.5732046 * FJ).abs() < 1e-22);
    // 1.8 V x 1.501528e-12 A + 4.570346e-15 A
    assert!((windows[0].leakage_w - 2.7109765e-12).abs() < 1e-18);
    let lines = power::lines(&point, &windows, &corner).unwrap();
    assert!(lines.iter().all(Line::passes), "{}", lines.iter().map(Line::text).collect::<Vec<_>>().join("\n"));
}

#[test]
fn missing_result_line_fails() {
    let without: String = LOG.lines().filter(|line| !line.starts_with("q_vpb_down")).map(|line| format!("{line}\n")).collect();
    let error = power::results(&log(&without), &power::measure_names()).unwrap_err().to_string();
    assert_eq!(error, "ngspice printed no result for .meas q_vpb_down");
    assert!(power::results(&[], &power::measure_names()).is_err());
}

#[test]
fn garbled_or_repeated_result_fails() {
    let garbled = LOG.replace("out_end_up          =  2.110146e-09", "out_end_up          =  failed");
    let error = power::results(&log(&garbled), &power::measure_names()).unwrap_err().to_string();
    assert!(error.contains(".meas out_end_up gave \"failed\""), "{error}");
    let repeated = format!("{LOG}i_vpb_low           =  1.0e-15\n");
    let error = power::results(&log(&repeated), &power::measure_names()).unwrap_err().to_string();
    assert!(error.contains("2 results for .meas i_vpb_low"), "{error}");
}

#[test]
fn wrong_slew_or_negative_leakage_fails() {
    let (point, corner) = (inverter_point(), corner());
    let plan = Plan::new(point.slew_s, &corner);
    let slow = LOG.replace("slew_down           =  1.000000e-11", "slew_down           =  1.011000e-11");
    let results = power::results(&log(&slow), &power::measure_names()).unwrap();
    let error = power::windows(&results, &point, &corner, &plan).unwrap_err().to_string();
    assert!(error.contains("ramps down in 1.011e-11 s"), "{error}");

    let inside = LOG.replace("slew_down           =  1.000000e-11", "slew_down           =  1.009000e-11");
    let results = power::results(&log(&inside), &power::measure_names()).unwrap();
    assert!(power::windows(&results, &point, &corner, &plan).is_ok());

    let negative = LOG.replace("i_vpwr_low          =  -1.156207e-13", "i_vpwr_low          =  1.156207e-13");
    let results = power::results(&log(&negative), &power::measure_names()).unwrap();
    let error = power::windows(&results, &point, &corner, &plan).unwrap_err().to_string();
    assert!(error.contains("with A low is -2.08"), "{error}");
}

// ----------------------------------------------------------------------
// Deck
// ----------------------------------------------------------------------

#[test]
fn deck_drives_the_arc_on_separate_supplies() {
    let (point, corner) = (inverter_point(), corner());
    let plan = Plan::new(point.slew_s, &corner);
    let files = power::Files { models: SECTIONS.into(), section: "tt".to_string(), netlist: "inv_1.spice".into() };
    let ports: Vec<String> = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|port| port.to_string()).collect();
    let deck = power::deck(&point, &corner, &plan, &files, &ports).unwrap();
    let section = format!("\n* section tt of {}\n.param scale=2\n", std::path::absolute(SECTIONS).unwrap().display());
    for expected in [
        section.as_str(),
        "/shared/supply.spice\"\n.include inv_1.spice\n",
        "vvpwr vpwr 0 1.8e0\nvvpb vpb 0 1.8e0\n",
        "vin_a in_a 0 pwl(0 0 1e-9 0 1.0166666666666667e-9 1.8e0 1.3016666666666667e-8 1.8e0 1.3033333333333334e-8 0)",
        "x1 in_a vgnd vnb vpb vpwr out sky130_fd_sc_hd__inv_1\ncload out 0 5e-16",
        ".meas tran q_vpb_down integ i(vvpb) from=1.3016666666666667e-8 to=1.6033333333333335e-8",
        ".tran 2e-13 2.5533333333333334e-8 0 2e-13",
    ] {
        assert!(deck.contains(expected), "{expected}\nnot in\n{deck}");
    }
    for name in power::measure_names() {
        assert!(deck.contains(&format!(".meas tran {name} ")), "{name}");
    }

    let mut extra = ports.clone();
    extra.insert(1, "B".to_string());
    let error = power::deck(&point, &corner, &plan, &files, &extra).unwrap_err().to_string();
    assert!(error.contains("port B is neither a supply"), "{error}");
    let without_output: Vec<String> = ports.iter().filter(|port| *port != "Y").cloned().collect();
    assert!(power::deck(&point, &corner, &plan, &files, &without_output).is_err());
}

#[test]
fn side_pins_hold_their_levels() {
    let corner = corner();
    let mut point = inverter_point();
    point.cell = "sky130_fd_sc_hd__nand2_1".to_string();
    point.arc.side.insert("B".to_string(), true);
    let plan = Plan::new(point.slew_s, &corner);
    let files = power::Files { models: SECTIONS.into(), section: "tt".to_string(), netlist: "nand2_1.spice".into() };
    let ports: Vec<String> = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|port| port.to_string()).collect();
    let deck = power::deck(&point, &corner, &plan, &files, &ports).unwrap();
    assert!(deck.contains("vin_b in_b 0 1.8e0\n"), "{deck}");
    assert!(deck.contains("x1 in_a in_b vgnd vnb vpb vpwr out sky130_fd_sc_hd__nand2_1"), "{deck}");

    point.arc.side.insert("B".to_string(), false);
    let deck = power::deck(&point, &corner, &plan, &files, &ports).unwrap();
    assert!(deck.contains("vin_b in_b 0 0e0\n"), "{deck}");

    // a side pin the netlist lacks, and the related pin named again as a side pin
    point.arc.side.insert("C".to_string(), true);
    assert!(power::deck(&point, &corner, &plan, &files, &ports).unwrap_err().to_string().contains("has no port C"));
    point.arc.side.remove("C");
    point.arc.side.insert("A".to_string(), true);
    assert!(power::deck(&point, &corner, &plan, &files, &ports).is_err());
}

// ----------------------------------------------------------------------
// Direct runs
// ----------------------------------------------------------------------

/// `record` with its models moved to the tt section of the kit's combined library, written to
/// `folder`. The direct run loads the models that the record names.
fn on_kit_section(mut record: TimingRecord, folder: &Path) -> PathBuf {
    record.models = common::kit_models(folder).display().to_string();
    let path = folder.join(format!("{}.json", record.cell));
    record.write(&path).unwrap();
    path
}

#[test]
fn inverter_record_passes() {
    let folder = scratch("power_hand_check", "inverter_record");
    let output = run(&on_kit_section(fixture(), &folder), "inverter");
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}{stdout}", String::from_utf8_lossy(&output.stderr));
    eprintln!("{stdout}");
    let edges: Vec<&str> = stdout.lines().filter(|line| line.starts_with("output ")).collect();
    assert_eq!(edges.len(), 2, "{stdout}");
    assert!(edges[0].starts_with("output rise: written 6.8326 fJ, direct run ") && edges[0].ends_with(": passes"), "{stdout}");
    assert!(edges[1].starts_with("output fall: written -0.5508 fJ, direct run ") && edges[1].ends_with(": passes"), "{stdout}");
    assert!(stdout.contains("Power hand check passes"), "{stdout}");
}

#[test]
fn swapped_record_fails_with_its_lines() {
    let mut record = fixture();
    let tables = &mut record.arcs[0];
    std::mem::swap(&mut tables.rise_power, &mut tables.fall_power);
    let folder = scratch("power_hand_check", "swapped_record");
    let output = run(&on_kit_section(record, &folder), "swapped");
    fails_with(&output, "Power hand check fails: output rise -7.");
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert_eq!(stdout.lines().filter(|line| line.ends_with(": fails")).count(), 2, "{stdout}");
}
