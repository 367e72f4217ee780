// ----------------------------------------------------------------------
// edit.rs     Subset, scale and replace-leakage on the kit library
// ----------------------------------------------------------------------

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use alder_leak::edit::dimension::{self, Base};
use alder_leak::edit::replace::replace_leakage;
use alder_leak::edit::scale::{scale, Unit};
use alder_leak::edit::subset::subset;
use alder_leak::liberty::ast::{Group, Item, Value};
use alder_leak::liberty::{compare, parser, typed, writer};

use common::{fails_with, scratch};

const DFRTP: &str = "sky130_fd_sc_hd__dfrtp_1";
const DLXTP: &str = "sky130_fd_sc_hd__dlxtp_1";

fn kit_path() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder that holds sky130A");
    let path = Path::new(&root)
        .join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    assert!(path.is_file(), "{} is missing", path.display());
    path
}

fn kit() -> Group {
    parser::parse_file(&kit_path()).unwrap_or_else(|error| panic!("{error:#}"))
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/edit").join(name)
}

fn source() -> Group {
    parser::parse_file(&case("leakage_source.lib")).unwrap_or_else(|error| panic!("{error:#}"))
}

fn units(list: &[(Base, &str)]) -> Vec<Unit> {
    list.iter().map(|(base, text)| Unit::parse(text, *base).unwrap()).collect()
}

fn binary() -> Command {
    Command::new(env!("CARGO_BIN_EXE_alder-leak"))
}

fn passes(command: &mut Command) {
    let output = command.output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "run failed: {stderr}");
}

// ----------------------------------------------------------------------
// Comparison within a tolerance
// ----------------------------------------------------------------------

fn numbers(value: &Value) -> Option<Vec<f64>> {
    match value.as_f64() {
        Some(number) => Some(vec![number]),
        None => value.text().split(',').map(|element| element.trim().parse().ok()).collect(),
    }
}

fn close_values(a: &Value, b: &Value) -> bool {
    match (numbers(a), numbers(b)) {
        (Some(x), Some(y)) => {
            x.len() == y.len()
                && x.iter().zip(&y).all(|(p, q)| (p - q).abs() <= 1e-9 * p.abs().max(q.abs()))
        }
        _ => a.text() == b.text(),
    }
}

/// Same tree with numbers equal within 1e-9 relative; the path of the first difference.
fn close_trees(a: &Group, b: &Group, path: &str) -> Result<(), String> {
    let path = format!("{path}/{}({})", a.kind, a.name());
    let heads_equal = a.kind == b.kind
        && a.args.len() == b.args.len()
        && a.args.iter().zip(&b.args).all(|(x, y)| x.text() == y.text());
    if !heads_equal || a.items.len() != b.items.len() {
        return Err(format!("{path}: group heads or item counts differ"));
    }
    for (x, y) in a.items.iter().zip(&b.items) {
        let same = match (x, y) {
            (Item::Comment(p), Item::Comment(q)) => p.trim() == q.trim(),
            (Item::Simple(p), Item::Simple(q)) => {
                p.name == q.name && close_values(&p.value, &q.value)
            }
            (Item::Complex(p), Item::Complex(q)) => {
                p.name == q.name
                    && p.values.len() == q.values.len()
                    && p.values.iter().zip(&q.values).all(|(v, w)| close_values(v, w))
            }
            (Item::Group(p), Item::Group(q)) => {
                close_trees(p, q, &path)?;
                true
            }
            _ => false,
        };
        if !same {
            return Err(format!("{path}: {x:?} against {y:?}"));
        }
    }
    Ok(())
}

#[test]
fn tolerant_comparison_sees_a_factor_and_a_last_digit() {
    let text = "library (x) {\n  a : 1.5;\n  values(\"1, 2\");\n}\n";
    let library = parser::parse_str(text, "x.lib").unwrap();
    let near = parser::parse_str(&text.replace("1.5", "1.5000000001"), "x.lib").unwrap();
    close_trees(&library, &near, "").unwrap();
    for changed in [text.replace("1.5", "1.500000002"), text.replace("\"1, 2\"", "\"1, 2000\"")] {
        let other = parser::parse_str(&changed, "x.lib").unwrap();
        assert!(close_trees(&library, &other, "").is_err(), "{changed}");
        assert!(close_trees(&other, &library, "").is_err(), "{changed}");
    }
}

// ----------------------------------------------------------------------
// Scale on the kit's tt library
// ----------------------------------------------------------------------

fn pico() -> Vec<Unit> {
    units(&[(Base::Time, "1ps"), (Base::Capacitance, "1ff"), (Base::LeakagePower, "1pW")])
}

fn nano() -> Vec<Unit> {
    units(&[(Base::Time, "1ns"), (Base::Capacitance, "1pf"), (Base::LeakagePower, "1nW")])
}

fn first_number(value: &Value) -> (String, f64) {
    let text = value.text().split(',').next().unwrap().trim().to_string();
    let number = text.parse().unwrap();
    (text, number)
}

#[test]
fn kit_scaled_to_pico_and_back_equals_the_original() {
    let library = kit();
    let scaled = scale(&library, &pico()).unwrap();
    assert!(close_trees(&library, &scaled, "").is_err());

    // Through text, as a written file would be
    let written = writer::write(&scaled);
    let again = parser::parse_str(&written, "scaled.lib").unwrap();
    compare::compare(&scaled, &again).unwrap();
    let restored = scale(&again, &nano()).unwrap();
    close_trees(&library, &restored, "").unwrap();
    if let Err(difference) = compare::compare(&library, &restored) {
        panic!("not exact: {difference}");
    }
}

#[test]
fn kit_values_converted_by_hand() {
    let library = kit();
    let scaled = scale(&library, &pico()).unwrap();
    let before = library.group("cell", DFRTP).unwrap();
    let after = scaled.group("cell", DFRTP).unwrap();

    // cell_rise of Q from CLK, first entry: 0.2806588000 ns is 280.6588 ps
    let rise = |cell: &Group| {
        let timing = cell
            .group("pin", "Q")
            .unwrap()
            .groups("timing")
            .find(|timing| timing.attribute("related_pin").map(Value::text) == Some("CLK"));
        let table = timing.unwrap().groups("cell_rise").next().unwrap();
        first_number(&table.complex("values").unwrap().values[0])
    };
    assert_eq!(rise(before).0, "0.2806588000");
    let delay = rise(after).1;
    assert_eq!(delay, 280.6588);
    assert_ne!(delay, 0.0002806588);
    assert_ne!(delay, 280658.8);
    assert_ne!(delay, 0.2806588);

    // Capacitance of CLK: 0.0017880000 pf is 1.788 ff
    let capacitance = |cell: &Group| {
        let value = cell.group("pin", "CLK").unwrap().attribute("capacitance").unwrap();
        (value.text().to_string(), value.as_f64().unwrap())
    };
    assert_eq!(capacitance(before).0, "0.0017880000");
    let load = capacitance(after).1;
    assert_eq!(load, 1.788);
    assert_ne!(load, 0.000001788);
    assert_ne!(load, 1788.0);

    // CLK fall_power, first entry: 0.0248210000 pJ (pf times V squared) is 24.821 fJ
    let energy = |cell: &Group| {
        let power = cell.group("pin", "CLK").unwrap().groups("internal_power").next().unwrap();
        let table = power.groups("fall_power").next().unwrap();
        first_number(&table.complex("values").unwrap().values[0])
    };
    assert_eq!(energy(before).0, "0.0248210000");
    let fall = energy(after).1;
    assert_eq!(fall, 24.821);
    assert_ne!(fall, 0.0248210000);
    assert_ne!(fall, 0.000024821);
    assert_eq!(scaled.attribute("voltage_unit").unwrap().text(), "1V");

    // Leakage of RESET_B&CLK&D&!Q: 0.0154627000 nW is 15.4627 pW
    let leakage = |cell: &Group| {
        let state = cell
            .groups("leakage_power")
            .find(|group| group.attribute("when").map(Value::text) == Some("RESET_B&CLK&D&!Q"));
        let value = state.unwrap().attribute("value").unwrap();
        (value.text().to_string(), value.as_f64().unwrap())
    };
    assert_eq!(leakage(before).0, "0.0154627000");
    let power = leakage(after).1;
    assert_eq!(power, 15.4627);
    assert_ne!(power, 0.0000154627);
    assert_ne!(power, 15462.7);
    assert_eq!(leakage(after).0, "15.4627");
}

// ----------------------------------------------------------------------
// Subset of the kit's tt library
// ----------------------------------------------------------------------

#[test]
fn kit_subset_keeps_the_header_and_round_trips() {
    let library = kit();
    let patterns = [DLXTP.to_string(), "sky130_fd_sc_hd__dfrtp_?".to_string()];
    let kept = subset(&library, &patterns).unwrap();
    assert_eq!(
        typed::cell_names(&kept),
        [DFRTP, "sky130_fd_sc_hd__dfrtp_2", "sky130_fd_sc_hd__dfrtp_4", DLXTP]
    );
    assert_eq!(kept.name(), library.name());

    let header = |group: &Group| -> Vec<Item> {
        group
            .items
            .iter()
            .filter(|item| !matches!(item, Item::Group(cell) if cell.kind == "cell"))
            .cloned()
            .collect()
    };
    assert_eq!(header(&kept), header(&library));

    let written = writer::write(&kept);
    let again = parser::parse_str(&written, "kept.lib").unwrap();
    compare::compare(&kept, &again).unwrap();
    assert_eq!(kept.group("cell", DFRTP), library.group("cell", DFRTP));
}

// ----------------------------------------------------------------------
// Replace leakage in the kit's tt library
// ----------------------------------------------------------------------

fn leakage_values(library: &Group, cell: &str) -> (Option<f64>, Vec<(String, f64)>) {
    let leakage = typed::cell_leakage(library, cell).unwrap();
    let states = leakage
        .states
        .iter()
        .map(|state| (state.when_text.clone().unwrap_or_default(), state.value))
        .collect();
    (leakage.cell_leakage_power, states)
}

/// The replaced kit against the nominal source, read in the kit's 1nW.
fn check_replaced(replaced: &Group, original: &Group) {
    let nominal = source();
    for cell in [DFRTP, DLXTP] {
        let (total, states) = leakage_values(replaced, cell);
        let (expected_total, expected_states) = leakage_values(&nominal, cell);
        assert_eq!(total, expected_total, "{cell}");
        assert_eq!(states, expected_states, "{cell}");
        let pg_pins = typed::cell_leakage(replaced, cell).unwrap().states;
        assert!(pg_pins.iter().all(|state| state.related_pg_pin.as_deref() == Some("VPWR")));
    }
    assert_eq!(leakage_values(replaced, DFRTP).1.len(), 12);
    assert_eq!(leakage_values(replaced, DLXTP).1.len(), 6);

    // Two other cells by value, then every other cell whole
    for cell in ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1"] {
        assert_eq!(leakage_values(replaced, cell), leakage_values(original, cell), "{cell}");
    }
    for cell in original.groups("cell").filter(|cell| ![DFRTP, DLXTP].contains(&cell.name())) {
        let after = replaced.group("cell", cell.name()).unwrap();
        if let Err(difference) = compare::compare(cell, after) {
            panic!("{difference}");
        }
    }

    // Only leakage changed in the two cells
    let strip = |cell: &Group| -> Group {
        let mut stripped = cell.clone();
        stripped.items.retain(|item| match item {
            Item::Group(group) => group.kind != "leakage_power",
            Item::Simple(attribute) => attribute.name != "cell_leakage_power",
            _ => true,
        });
        stripped
    };
    for cell in [DFRTP, DLXTP] {
        let before = strip(original.group("cell", cell).unwrap());
        let after = strip(replaced.group("cell", cell).unwrap());
        if let Err(difference) = compare::compare(&before, &after) {
            panic!("{difference}");
        }
    }
}

#[test]
fn kit_leakage_replaced_from_the_nominal_source() {
    let original = kit();
    let replaced = replace_leakage(&original, &source()).unwrap();
    check_replaced(&replaced, &original);
    assert_ne!(
        leakage_values(&replaced, DFRTP).0,
        leakage_values(&original, DFRTP).0,
        "the source total should differ from the kit's"
    );

    // Written and read back from a temporary folder
    let folder = scratch("edit", "replaced");
    let path = folder.join("replaced.lib");
    std::fs::write(&path, writer::write(&replaced)).unwrap();
    let again = parser::parse_file(&path).unwrap();
    compare::compare(&replaced, &again).unwrap();
}

#[test]
fn kit_leakage_replaced_from_sources_in_other_units() {
    let original = kit();
    let nominal = source();
    let first = |library: &Group| -> String {
        let cell = library.group("cell", DFRTP).unwrap();
        let state = cell.groups("leakage_power").next().unwrap();
        state.attribute("value").unwrap().text().to_string()
    };
    assert_eq!(first(&nominal), "0.0166223");

    // 0.0166223 nW is 16.6223 pW and 0.0000166223 uW
    for (unit, by_hand) in [("1pW", "16.6223"), ("1uW", "0.0000166223")] {
        let converted = scale(&nominal, &units(&[(Base::LeakagePower, unit)])).unwrap();
        assert_eq!(converted.attribute("leakage_power_unit").unwrap().text(), unit);
        assert_eq!(first(&converted), by_hand);
        let replaced = replace_leakage(&original, &converted).unwrap();
        assert_eq!(first(&replaced), "0.0166223");
        check_replaced(&replaced, &original);
    }
}

// ----------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------

#[test]
fn subset_command() {
    let folder = scratch("edit", "subset_command");
    let output = folder.join("subset.lib");
    passes(
        binary()
            .arg("subset")
            .arg(kit_path())
            .args(["--cells", &format!("{DFRTP},*dlxtp_1")])
            .arg("-o")
            .arg(&output),
    );
    let kept = parser::parse_file(&output).unwrap();
    assert_eq!(typed::cell_names(&kept), [DFRTP, DLXTP]);

    let failed = folder.join("failed.lib");
    let run = binary()
        .arg("subset")
        .arg(kit_path())
        .args(["--cells", "nokit_cell"])
        .arg("-o")
        .arg(&failed)
        .output()
        .unwrap();
    fails_with(&run, "has no cell matching \"nokit_cell\"");
    assert!(!failed.exists());
}

#[test]
fn scale_command() {
    let folder = scratch("edit", "scale_command");
    let output = folder.join("source_pw.lib");
    passes(
        binary()
            .arg("scale")
            .arg(case("small_library.lib"))
            .args(["--time-unit", "1ps", "--capacitive-load-unit", "1ff"])
            .args(["--leakage-power-unit", "1pW", "--voltage-unit", "1mV"])
            .arg("-o")
            .arg(&output),
    );
    let scaled = parser::parse_file(&output).unwrap();
    assert_eq!(scaled.attribute("time_unit").unwrap().text(), "1ps");
    assert_eq!(scaled.attribute("nom_voltage").unwrap().as_f64(), Some(1800.0));
    let cell = scaled.group("cell", DFRTP).unwrap();
    assert_eq!(cell.attribute("cell_leakage_power").unwrap().as_f64(), Some(17.7853));

    let failed = folder.join("failed.lib");
    let run = binary()
        .arg("scale")
        .arg(case("small_library.lib"))
        .args([
            "--time-unit",
            "1xs",
            "--capacitive-load-unit",
            "1ff",
            "--leakage-power-unit",
            "1pW",
        ])
        .arg("-o")
        .arg(&failed)
        .output()
        .unwrap();
    fails_with(&run, "--time-unit: \"1xs\" is not a Liberty time unit");
    let run = binary()
        .arg("scale")
        .arg(case("no_capacitive_load_unit.lib"))
        .args([
            "--time-unit",
            "1ps",
            "--capacitive-load-unit",
            "1ff",
            "--leakage-power-unit",
            "1pW",
        ])
        .arg("-o")
        .arg(&failed)
        .output()
        .unwrap();
    fails_with(&run, "no_capacitive_load_unit.lib: library header has no capacitive_load_unit");
    assert!(!failed.exists());
}

#[test]
fn replace_leakage_command() {
    let folder = scratch("edit", "replace_command");
    let output = folder.join("replaced.lib");
    passes(
        binary()
            .arg("replace-leakage")
            .arg("--target")
            .arg(kit_path())
            .arg("--source")
            .arg(case("leakage_source.lib"))
            .arg("-o")
            .arg(&output),
    );
    check_replaced(&parser::parse_file(&output).unwrap(), &kit());

    let failed = folder.join("failed.lib");
    let run = binary()
        .arg("replace-leakage")
        .arg("--target")
        .arg(kit_path())
        .arg("--source")
        .arg(case("unknown_cell_source.lib"))
        .arg("-o")
        .arg(&failed)
        .output()
        .unwrap();
    fails_with(&run, "cell sky130_fd_sc_hd__nokit_1 of the source is not in the target library");
    assert!(!failed.exists());
}

// ----------------------------------------------------------------------
// Document
// ----------------------------------------------------------------------

#[test]
fn document_holds_the_dimension_table() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/edit_operations.rst");
    let text = std::fs::read_to_string(&path)
        .unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let table = dimension::rst_table();
    assert!(
        text.contains(&table),
        "the dimension table of {} differs from the code; it should read\n{table}",
        path.display()
    );
}
