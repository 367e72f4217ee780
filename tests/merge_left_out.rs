// ----------------------------------------------------------------------
// merge_left_out.rs  Merge with support-cell leakage left out
// ----------------------------------------------------------------------

mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use alder_leak::liberty::ast::{ComplexAttribute, Group, Item, SimpleAttribute, Span};
use alder_leak::liberty::parser;

use common::{fails_with, round_trip, scratch};

const CASES: &str = "tests/cases/merge_left_out";
const INV: &str = "sky130_fd_sc_hd__inv_1";
const NAND: &str = "sky130_fd_sc_hd__nand2_1";

fn case(name: &str) -> PathBuf {
    Path::new(CASES).join(name)
}

fn merge(output: &Path, list: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_alder-leak"));
    command.args(["merge", "--name", "joined", "--output"]).arg(output);
    if let Some(list) = list {
        command.arg("--leakage-left-out").arg(case(list));
    }
    command.arg(case(&format!("{INV}.lib"))).arg(case(&format!("{NAND}.lib"))).output().unwrap()
}

fn merged(folder: &Path, name: &str, list: Option<&str>) -> Group {
    let output = folder.join(name);
    let run = merge(&output, list);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    parser::parse_file(&output).unwrap()
}

fn is_leakage(item: &Item) -> bool {
    match item {
        Item::Group(group) => group.kind == "leakage_power",
        Item::Simple(attribute) => attribute.name == "cell_leakage_power",
        _ => false,
    }
}

fn leakage_count(cell: &Group) -> usize {
    cell.items.iter().filter(|item| is_leakage(item)).count()
}

fn comments(cell: &Group) -> Vec<String> {
    cell.items
        .iter()
        .filter_map(|item| match item {
            Item::Comment(text) => Some(text.clone()),
            _ => None,
        })
        .collect()
}

/// Items without their source positions, which differ between the two merged files.
fn unplaced(items: &[Item]) -> Vec<Item> {
    items
        .iter()
        .map(|item| match item {
            Item::Simple(attribute) => Item::Simple(SimpleAttribute { span: Span::default(), ..attribute.clone() }),
            Item::Complex(attribute) => Item::Complex(ComplexAttribute { span: Span::default(), ..attribute.clone() }),
            Item::Group(group) => Item::Group(Group { span: Span::default(), items: unplaced(&group.items), ..group.clone() }),
            Item::Comment(text) => Item::Comment(text.clone()),
        })
        .collect()
}

/// The cell's items with its leakage and comments taken away.
fn rest(cell: &Group) -> Vec<Item> {
    let kept: Vec<Item> = cell.items.iter().filter(|item| !is_leakage(item) && !matches!(item, Item::Comment(_))).cloned().collect();
    unplaced(&kept)
}

// ----------------------------------------------------------------------
// Listed and unlisted cells
// ----------------------------------------------------------------------

#[test]
fn listed_cell_loses_exactly_its_leakage() {
    let folder = scratch("merge_left_out", "listed");
    let plain = merged(&folder, "plain.lib", None);
    let edited = merged(&folder, "edited.lib", Some("left_out_inv_1"));

    // inverter without leakage, with the note where cell_leakage_power stood
    let before = plain.group("cell", INV).unwrap();
    let after = edited.group("cell", INV).unwrap();
    assert_eq!(leakage_count(before), 3);
    assert_eq!(leakage_count(after), 0);
    assert_eq!(rest(after), rest(before));
    assert_eq!(
        comments(after),
        [" leakage_power and cell_leakage_power left out, kit median error 44.4 %, pending row left_out:leakage:sky130_fd_sc_hd__inv_1 "]
    );
    let position = before.items.iter().position(is_leakage).unwrap();
    assert!(matches!(after.items[position], Item::Comment(_)));
    assert_eq!(after.items.len(), before.items.len() - 2);

    // unlisted cell and header untouched
    assert_eq!(unplaced(&edited.group("cell", NAND).unwrap().items), unplaced(&plain.group("cell", NAND).unwrap().items));
    assert_eq!(leakage_count(edited.group("cell", NAND).unwrap()), 5);
    let header = |library: &Group| -> Vec<Item> {
        library.items.iter().filter(|item| !matches!(item, Item::Group(group) if group.kind == "cell")).cloned().collect()
    };
    assert_eq!(unplaced(&header(&edited)), unplaced(&header(&plain)));

    let text = round_trip(&edited).unwrap();
    assert!(text.contains("pending row left_out:leakage:sky130_fd_sc_hd__inv_1"));
}

#[test]
fn every_listed_cell_loses_its_own_leakage() {
    let folder = scratch("merge_left_out", "both");
    let plain = merged(&folder, "plain.lib", None);
    let edited = merged(&folder, "edited.lib", Some("left_out_both"));
    for (cell, median, dropped) in [(INV, "44.4", 3), (NAND, "25.4", 5)] {
        let before = plain.group("cell", cell).unwrap();
        let after = edited.group("cell", cell).unwrap();
        assert_eq!(leakage_count(before), dropped, "{cell}");
        assert_eq!(leakage_count(after), 0, "{cell}");
        assert_eq!(rest(after), rest(before), "{cell}");
        assert_eq!(after.items.len(), before.items.len() - dropped + 1, "{cell}");
        let note = comments(after);
        assert_eq!(note.len(), 1, "{cell}");
        assert!(note[0].contains(&format!("kit median error {median} %, pending row left_out:leakage:{cell} ")), "{note:?}");
    }
}

// ----------------------------------------------------------------------
// Refusals
// ----------------------------------------------------------------------

#[test]
fn garbled_or_unknown_lines_fail_and_write_nothing() {
    for (list, expected) in [
        ("garbled_space", "garbled_space line 1: \"sky130_fd_sc_hd__inv_1 44.4\" is not CELL<TAB>MEDIAN"),
        ("garbled_median", "garbled_median line 1: median \"44.4%\" is not a number of at least 0"),
        ("listed_twice", "listed_twice line 2: cell sky130_fd_sc_hd__inv_1 is listed twice"),
        ("left_out_all", "left_out_all line 2: cell sky130_fd_sc_hd__buf_1 is not among the merged cells"),
        ("nokit_list", "reading left-out list tests/cases/merge_left_out/nokit_list"),
    ] {
        let folder = scratch("merge_left_out", list);
        let output = folder.join("merged.lib");
        fails_with(&merge(&output, Some(list)), expected);
        assert!(!output.exists(), "{list} wrote {}", output.display());
    }
}
