// ----------------------------------------------------------------------
// device_map.rs  Kit instances against Magic's extracted devices
// ----------------------------------------------------------------------

use std::collections::BTreeSet;
use std::path::Path;

use alder_leak::report::direct_runs::NETLIST;
use alder_leak::report::text::kit_file;
use alder_leak::spice::device_map::{self, DeviceMap};
use alder_leak::spice::netlist::{find_subcircuit, read_subcircuit, Subcircuit};
use alder_leak::wpe::scenario::Scenario;
use alder_leak::wpe::shift::{self, Shift};

const FIXTURES: &str = "tests/fixtures/extracted";
const DFRTP: &str = "sky130_fd_sc_hd__dfrtp_1";
const DFXTP: &str = "sky130_fd_sc_hd__dfxtp_4";
const SCENARIO: &str = "scenarios/wpe_p3.toml";

fn plain(cell: &str) -> Subcircuit {
    let netlist = kit_file(&None, NETLIST).unwrap_or_else(|error| panic!("the kit netlist is needed: {error:#}"));
    read_subcircuit(&netlist, cell).unwrap()
}

fn extracted_text(cell: &str) -> String {
    let path = Path::new(FIXTURES).join(format!("{cell}.spice"));
    std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

fn map_text(cell: &str, text: &str) -> anyhow::Result<DeviceMap> {
    device_map::map(&plain(cell), &find_subcircuit(text, cell).unwrap())
}

fn map(cell: &str) -> DeviceMap {
    let map = map_text(cell, &extracted_text(cell)).unwrap();
    println!("{}", map.summary());
    map
}

fn map_error(cell: &str, text: &str) -> String {
    format!("{:#}", map_text(cell, text).unwrap_err())
}

/// The fixture's text with the line of device `name` passed through `change`.
fn edited(cell: &str, name: &str, change: impl Fn(&str) -> String) -> String {
    let text = extracted_text(cell);
    let prefix = format!("{name} ");
    assert!(text.lines().any(|line| line.starts_with(&prefix)), "{cell} has no {name}");
    text.lines()
        .map(|line| if line.starts_with(&prefix) { change(line) } else { line.to_string() })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n"
}

fn kit_shifts(cell: &str) -> Vec<Shift> {
    let scenario = Scenario::read(Path::new(SCENARIO)).unwrap();
    shift::shifts(&scenario, cell, &plain(cell).transistors().unwrap()).unwrap()
}

// ----------------------------------------------------------------------
// dfrtp_1
// ----------------------------------------------------------------------

#[test]
fn dfrtp_1_pairs_every_device_once() {
    let map = map(DFRTP);
    assert_eq!(map.devices(), 28);
    assert_eq!(map.twin_groups(), 0);
    assert!(map.pairs.iter().all(|pair| pair.twins == 1));
    assert_eq!(
        map.summary(),
        "sky130_fd_sc_hd__dfrtp_1: device map pairs 28 extracted devices one to one with 28 kit instances, 0 twin groups"
    );

    // X19 and the one extracted device on Q, a_1283_21 and VPWR
    let text = extracted_text(DFRTP);
    let candidates: Vec<&str> = text
        .lines()
        .filter(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() > 5 && words[2] == "a_1283_21" && [words[1], words[3]].contains(&"Q") && [words[1], words[3]].contains(&"VPWR")
        })
        .map(|line| line.split_whitespace().next().unwrap())
        .collect();
    assert_eq!(candidates, ["X6"]);
    let pair = map.pairs.iter().find(|pair| pair.kit == "X19").unwrap();
    assert_eq!(pair.extracted, "X6");
    assert_eq!(pair.device, "sky130_fd_pr__pfet_01v8_hvt");
    assert!((pair.width_m - 1e-6).abs() < 1e-18);
    assert!((pair.length_m - 0.15e-6).abs() < 1e-18);
    assert_eq!(pair.gate, "a_1283_21");
    assert_eq!(pair.channel, ["Q".to_string(), "VPWR".to_string()]);

    // each device once on both sides
    let kit: BTreeSet<&str> = map.pairs.iter().map(|pair| pair.kit.as_str()).collect();
    let layout: BTreeSet<&str> = map.pairs.iter().map(|pair| pair.extracted.as_str()).collect();
    let kit_names: Vec<String> = plain(DFRTP).transistors().unwrap().into_iter().map(|transistor| transistor.name).collect();
    let layout_transistors = find_subcircuit(&text, DFRTP).unwrap().transistors().unwrap();
    assert_eq!((kit.len(), layout.len()), (28, 28));
    assert_eq!(kit, kit_names.iter().map(String::as_str).collect());
    assert_eq!(layout, layout_transistors.iter().map(|transistor| transistor.name.as_str()).collect());

    // extracted transistors as the netlist reads them
    let transistors = map.extracted_transistors();
    assert_eq!(transistors.len(), layout_transistors.len());
    for (mapped, read) in transistors.iter().zip(&layout_transistors) {
        assert_eq!((&mapped.name, &mapped.device), (&read.name, &read.device));
        assert!((mapped.width_m - read.width_m).abs() < 1e-18 && (mapped.length_m - read.length_m).abs() < 1e-18, "{}", read.name);
    }
}

#[test]
fn dfrtp_1_changed_width_fails() {
    let text = edited(DFRTP, "X6", |line| line.replace(" w=1 l=0.15", " w=0.9 l=0.15"));
    let error = map_error(DFRTP, &text);
    assert!(error.contains("extracted X6 (sky130_fd_pr__pfet_01v8_hvt W 0.9 um"), "{error}");
    assert!(error.contains("pairs with no kit instance"), "{error}");
    assert!(error.contains("kit X19 (sky130_fd_pr__pfet_01v8_hvt W 1 um"), "{error}");

    // just past the tolerance and just inside it
    let text = edited(DFRTP, "X6", |line| line.replace(" w=1 l=0.15", " w=1.000000002 l=0.15"));
    assert!(map_error(DFRTP, &text).contains("extracted X6"));
    let text = edited(DFRTP, "X6", |line| line.replace(" w=1 l=0.15", " w=1.0000000005 l=0.15"));
    assert_eq!(map_text(DFRTP, &text).unwrap().devices(), 28);
}

#[test]
fn dfrtp_1_removed_device_fails() {
    let text = edited(DFRTP, "X6", |_| String::new());
    let error = map_error(DFRTP, &text);
    assert!(
        error.contains("kit X19 (sky130_fd_pr__pfet_01v8_hvt W 1 um L 0.15 um, gate a_1283_21#, channel Q and VPWR) pairs with no extracted device"),
        "{error}"
    );
}

#[test]
fn dfrtp_1_added_device_fails() {
    let added = "X28 Q a_1283_21 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15";
    let text = edited(DFRTP, "X27", |line| format!("{line}\n{added}"));
    let error = map_error(DFRTP, &text);
    assert!(error.contains("extracted X28 (sky130_fd_pr__nfet_01v8 W 0.42 um L 0.15 um, gate a_1283_21, channel Q and VGND) pairs with no kit instance"), "{error}");

    // a second device in parallel with X6 makes twins the kit lacks
    let text = edited(DFRTP, "X6", |line| format!("{line}\n{}", line.replacen("X6 ", "X28 ", 1)));
    let error = map_error(DFRTP, &text);
    assert!(error.contains("kit X19 and extracted X6, X28") && error.contains("1 twins against 2"), "{error}");
}

// ----------------------------------------------------------------------
// dfxtp_4 and its twins
// ----------------------------------------------------------------------

#[test]
fn dfxtp_4_twins_take_their_kit_shifts() {
    let map = map(DFXTP);
    assert_eq!(map.devices(), 30);
    assert_eq!(map.twin_groups(), 2);
    let twins = map.twins();
    let expected: Vec<Vec<String>> = [["X2", "X8", "X20", "X24"], ["X5", "X7", "X12", "X29"]]
        .iter()
        .map(|group| group.iter().map(|name| name.to_string()).collect())
        .collect();
    assert_eq!(twins, expected);
    assert_eq!(map.pairs.iter().filter(|pair| pair.twins == 4).count(), 8);

    // every extracted device takes its kit instance's shift
    let kit = kit_shifts(DFXTP);
    let shifts = map.extracted_shifts(&kit).unwrap();
    assert_eq!(shifts.len(), 30);
    for (pair, shift) in map.pairs.iter().zip(&shifts) {
        let source = kit.iter().find(|given| given.transistor == pair.kit).unwrap();
        assert_eq!(shift.transistor, pair.extracted);
        assert_eq!((&shift.device, shift.polarity), (&source.device, source.polarity));
        assert!((shift.dvth_v - source.dvth_v).abs() <= device_map::TWIN_TOLERANCE_V, "{}", pair.extracted);
        assert!(shift.dvth_v > 0.0, "{}", pair.extracted);
    }

    // parallel nMOS on Q
    let dvth = |name: &str| shifts.iter().find(|shift| shift.transistor == name).unwrap().dvth_v;
    let parallel: Vec<&str> = map.pairs.iter().filter(|pair| pair.kit == "X2" || pair.kit == "X8").map(|pair| pair.extracted.as_str()).collect();
    assert_eq!(parallel.len(), 2);
    assert_eq!(dvth(parallel[0]), dvth(parallel[1]));
    assert_eq!(dvth("X10"), dvth("X16"));

    // one twin's kit shift changed
    let mut changed = kit.clone();
    changed.iter_mut().find(|given| given.transistor == "X8").unwrap().dvth_v += 1e-3;
    let error = map.extracted_shifts(&changed).unwrap_err().to_string();
    for name in ["X2 ", "X8 ", "X20 ", "X24 ", "cannot be told apart"] {
        assert!(error.contains(name), "{name}: {error}");
    }
}

// ----------------------------------------------------------------------
// Missing or garbled input
// ----------------------------------------------------------------------

#[test]
fn missing_kit_shift_fails() {
    let map = map(DFRTP);
    let mut kit = kit_shifts(DFRTP);
    assert!(map.extracted_shifts(&kit).is_ok());
    kit.retain(|given| given.transistor != "X19");
    let error = map.extracted_shifts(&kit).unwrap_err().to_string();
    assert!(error.contains("no shift is given for kit sky130_fd_sc_hd__dfrtp_1 X19"), "{error}");
    assert!(error.contains("extracted X6"), "{error}");
}

#[test]
fn shift_for_unknown_instance_fails() {
    let map = map(DFRTP);
    let mut kit = kit_shifts(DFRTP);
    let mut stray = kit[0].clone();
    stray.transistor = "X28".to_string();
    kit.push(stray);
    let error = map.extracted_shifts(&kit).unwrap_err().to_string();
    assert!(error.contains("X28, which the kit netlist lacks"), "{error}");
}

#[test]
fn garbled_device_line_fails() {
    let text = edited(DFRTP, "X6", |line| line.replace(" w=1 l=0.15", " w=1x l=0.15"));
    let error = map_error(DFRTP, &text);
    assert!(error.contains("device line not understood: X6 Q a_1283_21"), "{error}");
    assert!(error.contains("parameter w: number 1x has an unknown suffix"), "{error}");

    let text = edited(DFRTP, "X6", |_| "X6 Q a_1283_21 VPWR w=1 l=0.15".to_string());
    let error = map_error(DFRTP, &text);
    assert!(error.contains("device line not understood: X6 Q a_1283_21 VPWR w=1"), "{error}");
}
