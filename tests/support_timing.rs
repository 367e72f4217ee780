// ----------------------------------------------------------------------
// support_timing.rs  Arcs, measurement and writing of NLDM tables
// ----------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use alder_leak::characterise::cell::Cell;
use alder_leak::characterise::library;
use alder_leak::characterise::record::CellRecord;
use alder_leak::liberty::{parser, writer};
use alder_leak::timing::arcs::{self, Arc, Sense};
use alder_leak::timing::record::{ArcTables, Between, TimingRecord};
use alder_leak::timing::waveform::Wave;
use alder_leak::timing::{self, Thresholds};

const CASES: &str = "tests/cases/support_timing";
const VDD: f64 = 1.8;
const THRESHOLDS: Thresholds = Thresholds { delay: 0.5, lower: 0.2, upper: 0.8 };

fn nand2() -> Cell {
    Cell::read(&Path::new(CASES).join("nand2.toml")).unwrap()
}

// ----------------------------------------------------------------------
// Arcs
// ----------------------------------------------------------------------

#[test]
fn nand2_arcs_hold_the_other_input_high() {
    let found = arcs::arcs(&nand2()).unwrap();
    assert_eq!(found.len(), 2);
    for (arc, other) in found.iter().zip(["B", "A"]) {
        assert_eq!(arc.sense, Sense::NegativeUnate);
        assert_eq!(arc.timing_type, "combinational");
        assert_eq!(arc.side, BTreeMap::from([(other.to_string(), true)]));
    }
}

#[test]
fn nor2_arcs_hold_the_other_input_low() {
    let text = std::fs::read_to_string(Path::new(CASES).join("nand2.toml")).unwrap().replace("!(A&B)", "!(A|B)");
    let found = arcs::arcs(&Cell::parse(&text, "nor2 case").unwrap()).unwrap();
    assert!(found.iter().all(|arc| arc.side.values().all(|level| !level)));
}

#[test]
fn an_arc_with_two_moving_side_states_is_refused() {
    let text = std::fs::read_to_string(Path::new(CASES).join("nand2.toml")).unwrap().replace("!(A&B)", "A^B");
    let error = arcs::arcs(&Cell::parse(&text, "xor case").unwrap()).unwrap_err().to_string();
    assert!(error.contains("2 side states move the output"), "{error}");
}

#[test]
fn source_pulses_ramp_the_related_pin_and_hold_the_side() {
    let arc = &arcs::arcs(&nand2()).unwrap()[0];
    let inputs = vec!["A".to_string(), "B".to_string()];
    let commands = timing::source_commands(arc, &inputs, VDD, 1e-9, 3e-9).unwrap();
    assert_eq!(commands[0], format!("alter @vin_a[pulse] = [ 0e0 1.8e0 {:e} 1e-9 1e-9 4e-9 1 ]", timing::DELAY_S));
    assert!(commands[1].starts_with("alter @vin_b[pulse] = [ 1.8e0 1.8e0 "), "{}", commands[1]);
}

// ----------------------------------------------------------------------
// Measurement of one edge
// ----------------------------------------------------------------------

/// An output that falls from 1.8 V to 0 in a straight line from 2 to 3 ns, and a supply power of
/// 1 uW from 2 to 3 ns over a floor of 1 nW.
fn falling() -> (Vec<f64>, Vec<f64>, Vec<f64>) {
    let time: Vec<f64> = (0..=100).map(|step| step as f64 * 0.1e-9).collect();
    let output = time.iter().map(|t| (VDD * (3e-9 - t) / 1e-9).clamp(0.0, VDD)).collect();
    let power = time.iter().map(|t| if (2e-9..3e-9).contains(t) { 1e-6 } else { 1e-9 }).collect();
    (time, output, power)
}

#[test]
fn falling_edge_delay_transition_and_energy() {
    let (time, output, power) = falling();
    let (output, power) = (Wave::new(&time, &output).unwrap(), Wave::new(&time, &power).unwrap());
    let edge = timing::measure_edge(&output, &power, 2.3e-9, 1e-9, 10e-9, false, VDD, &THRESHOLDS, 10e-15, 1e-9).unwrap();
    assert!((edge.delay_s - 0.2e-9).abs() < 1e-15, "{edge:?}");
    assert!((edge.transition_s - 0.6e-9).abs() < 1e-15, "{edge:?}");
    // a fall takes nothing from the supply for its load
    assert_eq!(edge.load_j, 0.0);
    assert!((edge.leakage_j - 9e-18).abs() < 1e-24);
    // 1 uW over 1 ns, the trapezoids at 1.9 to 2 ns and 2.9 to 3 ns taking half each, and the
    // 1 nW floor over the other 7.9 ns and the two half steps
    assert!((edge.supply_j - (1e-15 + 7.9e-18 + 0.1e-18)).abs() < 1e-24, "{edge:?}");
    assert!((edge.internal_j - (edge.supply_j - edge.leakage_j)).abs() < 1e-24);
}

#[test]
fn rising_edge_subtracts_the_load_energy() {
    let (time, output, power) = falling();
    let rising: Vec<f64> = output.iter().map(|value| VDD - value).collect();
    let (output, power) = (Wave::new(&time, &rising).unwrap(), Wave::new(&time, &power).unwrap());
    let edge = timing::measure_edge(&output, &power, 2.9e-9, 1e-9, 10e-9, true, VDD, &THRESHOLDS, 10e-15, 0.0).unwrap();
    // negative delays are kept: the output passes 50 % before the input does
    assert!((edge.delay_s + 0.4e-9).abs() < 1e-15, "{edge:?}");
    assert!((edge.load_j - 10e-15 * VDD * VDD).abs() < 1e-27);
    assert!((edge.internal_j - (edge.supply_j - edge.load_j)).abs() < 1e-27);
}

#[test]
fn an_output_off_its_rail_fails() {
    let (time, output, power) = falling();
    let (output, power) = (Wave::new(&time, &output).unwrap(), Wave::new(&time, &power).unwrap());
    // window ends on the ramp: not settled
    let error = timing::measure_edge(&output, &power, 2.3e-9, 1e-9, 2.95e-9, false, VDD, &THRESHOLDS, 0.0, 0.0)
        .unwrap_err()
        .to_string();
    assert!(error.contains("not settled"), "{error}");
    // wrong sense: a rise expected where the output falls
    let error = timing::measure_edge(&output, &power, 2.3e-9, 1e-9, 10e-9, true, VDD, &THRESHOLDS, 0.0, 0.0)
        .unwrap_err()
        .to_string();
    assert!(error.contains("before the edge"), "{error}");
}

// ----------------------------------------------------------------------
// Header thresholds and the kit's index
// ----------------------------------------------------------------------

#[test]
fn thresholds_come_from_the_header() {
    let header = parser::parse_file(Path::new("headers/tt_025C_1v80.lib")).unwrap();
    assert_eq!(Thresholds::read(&header).unwrap(), THRESHOLDS);
    let text = std::fs::read_to_string("headers/tt_025C_1v80.lib").unwrap();
    let start = text.find("library").unwrap();
    let uneven = text[start..].replace("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 70");
    let error = Thresholds::read(&parser::parse_str(&uneven, "uneven").unwrap()).unwrap_err().to_string();
    assert!(error.contains("only equal edges"), "{error}");
    let missing = text[start..].replace("input_threshold_pct_rise : 50;", "");
    assert!(Thresholds::read(&parser::parse_str(&missing, "missing").unwrap()).is_err());
}

#[test]
fn kit_grid_of_each_arc_in_seconds_and_farads() {
    let kit = parser::parse_file(&Path::new(CASES).join("kit_grid.lib")).unwrap();
    let found = arcs::arcs(&nand2()).unwrap();
    let (slews, loads) = timing::kit_grid(&kit, "case_nand2", &found[1]).unwrap();
    assert_eq!(slews, vec![15e-12, 25e-12]);
    for (load, expected) in loads.iter().zip([2e-15, 5e-15, 9e-15]) {
        assert!((load - expected).abs() < 1e-27, "{loads:?}");
    }
    let (slews, _) = timing::kit_grid(&kit, "case_nand2", &found[0]).unwrap();
    assert_eq!(slews, vec![10e-12, 20e-12, 40e-12]);
    assert!(timing::kit_grid(&kit, "nokit_nand2", &found[0]).is_err());
    let mut other = found[0].clone();
    other.related_pin = "C".to_string();
    assert!(timing::kit_grid(&kit, "case_nand2", &other).is_err());
}

// ----------------------------------------------------------------------
// Writer
// ----------------------------------------------------------------------

/// A 7 by 8 table whose entries all differ, with a negative fall energy at its first point.
fn tables(arc: &Arc) -> ArcTables {
    let grid: Vec<Vec<f64>> = (0..7).map(|i| (0..8).map(|j| 0.01 * (1 + i * 8 + j) as f64).collect()).collect();
    let mut fall_power = grid.clone();
    fall_power[0][0] = -0.001;
    ArcTables {
        arc: arc.clone(),
        index_1: (0..7).map(|i| 0.01 * 2f64.powi(i)).collect(),
        index_2: (0..8).map(|j| 0.0005 * 2f64.powi(j)).collect(),
        cell_rise: grid.clone(),
        cell_fall: grid.clone(),
        rise_transition: grid.clone(),
        fall_transition: grid.clone(),
        rise_power: grid.clone(),
        fall_power,
        added_index_1: 0,
        added_index_2: 0,
        between: Between::not_checked(),
    }
}

fn record_of(cell: &Cell) -> CellRecord {
    let mut record: CellRecord =
        serde_json::from_str(&std::fs::read_to_string(Path::new(CASES).join("nand2_record.json")).unwrap()).unwrap();
    record.cell = cell.name.clone();
    record
}

fn timing_record(cell: &Cell, arcs: Vec<ArcTables>) -> TimingRecord {
    TimingRecord {
        cell: cell.name.clone(),
        scenario: "nominal".into(),
        scenario_sha256: None,
        netlist: "build/extracted/case_nand2.spice".into(),
        models: "models".into(),
        section: "tt".into(),
        ngspice: "ngspice-45".into(),
        method: timing::method_line(),
        time_unit: "1ns".into(),
        capacitive_load_unit: "1pf".into(),
        energy_unit: "1pJ".into(),
        shifts: Vec::new(),
        arcs,
        runs_simulated: 0,
        runs_cached: 0,
    }
}

#[test]
fn writer_gives_each_arc_its_tables_and_sense() {
    let cell = nand2();
    let found = arcs::arcs(&cell).unwrap();
    let timing = timing_record(&cell, found.iter().map(tables).collect());
    let group = library::cell_group_with(&cell, 3.75, &record_of(&cell), Some(&timing)).unwrap();
    let text = writer::write(&group);
    assert_eq!(text.matches("timing () {").count(), 2, "{text}");
    assert_eq!(text.matches("internal_power () {").count(), 2);
    assert_eq!(text.matches("cell_rise (delay_template_7x8)").count(), 2);
    assert_eq!(text.matches("fall_power (power_template_7x8)").count(), 2);
    assert_eq!(text.matches("timing_sense : negative_unate;").count(), 2);
    assert!(text.contains("values(\"-0.001, 0.02, 0.03"), "{text}");
}

#[test]
fn writer_refuses_a_wrong_sense_or_a_missing_arc() {
    let cell = nand2();
    let found = arcs::arcs(&cell).unwrap();
    let mut wrong = tables(&found[0]);
    wrong.arc.sense = Sense::PositiveUnate;
    let timing = timing_record(&cell, vec![wrong, tables(&found[1])]);
    let error = library::cell_group_with(&cell, 3.75, &record_of(&cell), Some(&timing)).unwrap_err();
    assert!(format!("{error:#}").contains("is negative_unate, not positive_unate"), "{error:#}");

    let timing = timing_record(&cell, vec![tables(&found[0])]);
    let error = library::cell_group_with(&cell, 3.75, &record_of(&cell), Some(&timing)).unwrap_err().to_string();
    assert!(error.contains("no arc from B"), "{error}");

    let mut short = tables(&found[0]);
    short.cell_fall.pop();
    let timing = timing_record(&cell, vec![short, tables(&found[1])]);
    assert!(library::cell_group_with(&cell, 3.75, &record_of(&cell), Some(&timing)).is_err());

    // a size the header has no template for
    let mut small = tables(&found[0]);
    for table in [
        &mut small.cell_rise,
        &mut small.cell_fall,
        &mut small.rise_transition,
        &mut small.fall_transition,
        &mut small.rise_power,
        &mut small.fall_power,
    ] {
        table.pop();
    }
    small.index_1.pop();
    let timing = timing_record(&cell, vec![small, tables(&found[1])]);
    let error = library::cell_group_with(&cell, 3.75, &record_of(&cell), Some(&timing)).unwrap_err().to_string();
    assert!(error.contains("templates are written for 7 to 12 points"), "{error}");
}

#[test]
fn templates_follow_the_sizes_of_the_record() {
    let cell = nand2();
    let found = arcs::arcs(&cell).unwrap();
    let mut grown = tables(&found[1]);
    for table in [&mut grown.cell_rise, &mut grown.cell_fall, &mut grown.rise_transition, &mut grown.fall_transition, &mut grown.rise_power, &mut grown.fall_power] {
        for row in table.iter_mut() {
            row.extend([1.0, 2.0, 3.0, 4.0]);
        }
    }
    grown.index_2.extend([0.1, 0.2, 0.3, 0.4]);
    let timing = timing_record(&cell, vec![tables(&found[0]), grown]);
    let templates = library::templates_of(&timing, 1e-9, 1e-12).unwrap();
    let names: Vec<&str> = templates.iter().map(|group| group.name()).collect();
    assert_eq!(names, vec!["delay_template_7x8", "delay_template_7x12", "power_template_7x8", "power_template_7x12"]);
    let index_2 = templates[1].complex("index_2").unwrap().values[0].text().split(',').count();
    assert_eq!(index_2, 12);
    // the header file itself holds none, because each library writes its own sizes
    let header = alder_leak::characterise::read_header(Path::new("headers/tt_025C_1v80.lib")).unwrap();
    assert_eq!(header.groups("lu_table_template").count(), 0);
}

// ----------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------

fn with_ratio(cell: &Cell, ratios: [f64; 2]) -> TimingRecord {
    let found = arcs::arcs(cell).unwrap();
    let mut arcs = Vec::new();
    for (arc, ratio) in found.iter().zip(ratios) {
        let mut item = tables(arc);
        item.between = Between {
            points: 5,
            worst_ratio: Some(ratio),
            worst_table: "cell_fall".into(),
            worst_index_1: Some(0.02),
            worst_index_2: Some(0.0015),
            worst_measured: Some(0.051),
            worst_looked_up: Some(0.05),
            misses: 0,
        };
        arcs.push(item);
    }
    timing_record(cell, arcs)
}

#[test]
fn report_names_the_worst_arc_in_either_order() {
    use alder_leak::report::support_timing;
    let cell = nand2();
    for ratios in [[0.4, 0.7], [0.7, 0.4]] {
        let rows = support_timing::rows(&[with_ratio(&cell, ratios)]).unwrap();
        let worst = support_timing::worst(&rows, "case_nand2").unwrap();
        assert_eq!(worst.worst_ratio, Some(0.7));
        let expected = if ratios[0] == 0.7 { "A to Y" } else { "B to Y" };
        assert_eq!(worst.arc, expected);
    }
}

#[test]
fn report_fails_on_a_miss_a_garbled_record_or_none() {
    use alder_leak::report::support_timing;
    let cell = nand2();
    let folder = std::env::temp_dir().join(format!("alder_leak_timing_report_{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let good = folder.join("good.json");
    with_ratio(&cell, [0.4, 0.7]).write(&good).unwrap();
    let report = folder.join("report.md");
    let args = |records: Vec<std::path::PathBuf>| support_timing::Args { records, report: report.clone() };
    support_timing::run(args(vec![good.clone()])).unwrap();
    assert!(std::fs::read_to_string(&report).unwrap().contains("## 3. Worst arc of each cell"));

    let mut missing = with_ratio(&cell, [0.4, 1.2]);
    missing.arcs[1].between.misses = 1;
    let miss = folder.join("miss.json");
    missing.write(&miss).unwrap();
    let error = support_timing::run(args(vec![miss])).unwrap_err().to_string();
    assert!(error.contains("1 points between grid points miss"), "{error}");

    let garbled = folder.join("garbled.json");
    std::fs::write(&garbled, "{\"cell\": ").unwrap();
    assert!(support_timing::run(args(vec![garbled])).is_err());
    assert!(support_timing::run(args(vec![folder.join("absent.json")])).is_err());
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn a_scenario_gives_no_between_point_figure() {
    use alder_leak::report::support_timing;
    let cell = nand2();
    let found = arcs::arcs(&cell).unwrap();

    // the engine's line of a scenario arc, and of a nominal one
    let scenario = tables(&found[0]);
    let line = timing::arc_line("case_nand2", "wpe_p3", &scenario);
    assert!(line.ends_with("7 by 8 grid (0 and 0 points added), not checked between grid points"), "{line}");
    let nominal = &with_ratio(&cell, [0.4, 0.7]).arcs[1];
    let line = timing::arc_line("case_nand2", "nominal", nominal);
    assert!(line.ends_with("worst between-point error 0.7 times the bound"), "{line}");

    // the record leaves the figures out, and one with zeros from before reads as not checked
    let mut record = timing_record(&cell, found.iter().map(tables).collect());
    record.scenario = "wpe_p3".into();
    let text = serde_json::to_string(&record).unwrap();
    assert!(!text.contains("worst_ratio") && !text.contains("worst_measured"), "{text}");
    let zeros = text.replace("\"points\":0,", "\"points\":0,\"worst_ratio\":0.0,\"worst_measured\":0.0,");
    let read: TimingRecord = serde_json::from_str(&zeros).unwrap();
    assert_eq!(read.arcs[0].between.worst_ratio, Some(0.0));
    for row in support_timing::rows(&[read, with_ratio(&cell, [0.4, 0.7])]).unwrap() {
        let checked = row.case == "nominal";
        assert_eq!(row.worst_ratio.is_some(), checked, "{row:?}");
        assert_eq!(row.worst_where == "not checked", !checked, "{row:?}");
    }
    let (report, _) = support_timing::report(&[record, with_ratio(&cell, [0.4, 0.7])], &[]).unwrap();
    let row = report.lines().find(|line| line.contains("wpe_p3") && line.contains("A to Y")).unwrap();
    assert!(row.contains("| -  ") && row.contains("not checked") && !row.contains("0.000"), "{row}");

    // points checked with no worst figure is a garbled record
    let mut garbled = with_ratio(&cell, [0.4, 0.7]);
    garbled.arcs[0].between.worst_ratio = None;
    let error = support_timing::rows(&[garbled]).unwrap_err().to_string();
    assert!(error.contains("5 points between grid points give a worst ratio of None"), "{error}");
}
