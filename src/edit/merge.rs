// ----------------------------------------------------------------------
// merge.rs    Join Liberty libraries split by cell
// ----------------------------------------------------------------------

use std::collections::{HashMap, HashSet};
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context};

use super::write_atomic;
use crate::liberty::ast::{Group, Item, Value};
use crate::liberty::{compare, parser, writer};
use crate::report::kit_leakage::pending_row;

fn is_cell(item: &Item) -> bool {
    matches!(item, Item::Group(group) if group.kind == "cell")
}

/// Table templates, which each input holds for the sizes of its own tables.
const TEMPLATES: [&str; 2] = ["lu_table_template", "power_lut_template"];

fn is_template(item: &Item) -> bool {
    matches!(item, Item::Group(group) if TEMPLATES.contains(&group.kind.as_str()))
}

/// Header items only, templates aside, under a common name so that names never differ.
fn header(library: &Group, name: &str) -> Group {
    let mut header = Group::new(library.kind.clone(), vec![Value::quoted(name)]);
    header.items = library.items.iter().filter(|item| !is_cell(item) && !is_template(item)).cloned().collect();
    header
}

/// Every input's templates once, ordered by kind and name. A template that two inputs give
/// differently is an error.
fn templates(libraries: &[(String, Group)]) -> anyhow::Result<Vec<Group>> {
    let mut joined: Vec<(&str, &Group)> = Vec::new();
    for (label, library) in libraries {
        for group in TEMPLATES.iter().flat_map(|kind| library.groups(kind)) {
            match joined.iter().find(|(_, known)| known.kind == group.kind && known.name() == group.name()) {
                Some((owner, known)) => compare::compare(known, group).map_err(|difference| {
                    anyhow!("{} {} of {label} differs from that of {owner}: {difference}", group.kind, group.name())
                })?,
                None => joined.push((label, group)),
            }
        }
    }
    let mut groups: Vec<Group> = joined.into_iter().map(|(_, group)| group.clone()).collect();
    groups.sort_by(|a, b| (a.kind.as_str(), a.name()).cmp(&(b.kind.as_str(), b.name())));
    Ok(groups)
}

/// Libraries with the labels that errors use for them.
fn merge_labelled(libraries: Vec<(String, Group)>, name: &str) -> anyhow::Result<Group> {
    let Some((first_label, first)) = libraries.first() else {
        bail!("merge needs at least one input library");
    };
    let reference = header(first, name);

    // Headers against the first
    for (label, library) in &libraries[1..] {
        compare::compare(&reference, &header(library, name)).map_err(|difference| {
            anyhow!("header of {label} differs from that of {first_label}: {difference}")
        })?;
    }

    // Templates, then cells in input order
    let mut merged = reference;
    for template in templates(&libraries)? {
        merged.push_group(template);
    }
    let mut owners: HashMap<String, &str> = HashMap::new();
    let mut cells = Vec::new();
    for (label, library) in &libraries {
        for cell in library.groups("cell") {
            if let Some(owner) = owners.insert(cell.name().to_string(), label) {
                bail!("cell {} is present in both {owner} and {label}", cell.name());
            }
            cells.push(Item::Group(cell.clone()));
        }
    }
    merged.items.extend(cells);
    Ok(merged)
}

pub fn merge(libraries: Vec<Group>, name: &str) -> anyhow::Result<Group> {
    let labelled = libraries
        .into_iter()
        .enumerate()
        .map(|(index, library)| {
            (format!("input {} (library {})", index + 1, library.name()), library)
        })
        .collect();
    merge_labelled(labelled, name)
}

// ----------------------------------------------------------------------
// Support cells without leakage
// ----------------------------------------------------------------------

/// A support cell whose leakage misses the kit, with its median error in % as kit-leakage wrote it.
#[derive(Debug, Clone, PartialEq)]
pub struct LeftOut {
    pub cell: String,
    pub median: String,
    pub line: usize,
}

/// Entries of kit-leakage's left-out list, one `CELL<TAB>MEDIAN` a line. Blank lines are skipped.
pub fn parse_left_out(text: &str, source: &str) -> anyhow::Result<Vec<LeftOut>> {
    let mut entries: Vec<LeftOut> = Vec::new();
    let mut seen = HashSet::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        if line.trim().is_empty() {
            continue;
        }
        let fields: Vec<&str> = line.split('\t').collect();
        let [cell, median] = fields.as_slice() else {
            bail!("{source} line {number}: {line:?} is not CELL<TAB>MEDIAN");
        };
        if cell.is_empty() || cell.chars().any(char::is_whitespace) {
            bail!("{source} line {number}: {cell:?} is not a cell name");
        }
        let value: Option<f64> = median.parse().ok();
        if median.chars().any(char::is_whitespace) || !value.is_some_and(|value| value.is_finite() && value >= 0.0) {
            bail!("{source} line {number}: median {median:?} is not a number of at least 0");
        }
        if !seen.insert(cell.to_string()) {
            bail!("{source} line {number}: cell {cell} is listed twice");
        }
        entries.push(LeftOut { cell: cell.to_string(), median: median.to_string(), line: number });
    }
    Ok(entries)
}

const STORAGE: [&str; 5] = ["ff", "latch", "statetable", "ff_bank", "latch_bank"];

fn is_leakage(item: &Item) -> bool {
    match item {
        Item::Group(group) => group.kind == "leakage_power",
        Item::Simple(attribute) => attribute.name == "cell_leakage_power",
        _ => false,
    }
}

/// Drops each listed cell's leakage_power groups and cell_leakage_power and puts a comment
/// where the first of them stood.
pub fn leave_out_leakage(library: &mut Group, left_out: &[LeftOut], source: &str) -> anyhow::Result<()> {
    for entry in left_out {
        let Some(cell) = library.group_mut("cell", &entry.cell) else {
            bail!("{source} line {}: cell {} is not among the merged cells", entry.line, entry.cell);
        };
        // kit-leakage leaves a sequential cell out whole, so a listed one means a wrong list
        if let Some(storage) = cell.items.iter().find_map(|item| match item {
            Item::Group(group) if STORAGE.contains(&group.kind.as_str()) => Some(group.kind.as_str()),
            _ => None,
        }) {
            bail!("{source} line {}: cell {} has a {storage} group, so it is not a support cell", entry.line, entry.cell);
        }
        let Some(position) = cell.items.iter().position(is_leakage) else {
            bail!("{source} line {}: cell {} has no leakage to leave out", entry.line, entry.cell);
        };
        cell.items.retain(|item| !is_leakage(item));
        let note = format!(
            " leakage_power and cell_leakage_power left out, kit median error {} %, pending row {} ",
            entry.median,
            pending_row(&entry.cell)
        );
        cell.items.insert(position, Item::Comment(note));
    }
    Ok(())
}

fn read_left_out(path: &Path) -> anyhow::Result<Vec<LeftOut>> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("reading left-out list {}", path.display()))?;
    parse_left_out(&text, &path.display().to_string())
}

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

#[derive(clap::Args)]
pub struct Args {
    /// Name of the merged library
    #[arg(long)]
    pub name: String,
    /// Merged Liberty file
    #[arg(long, short)]
    pub output: PathBuf,
    /// Support cells written without leakage, one `CELL<TAB>MEDIAN` a line as kit-leakage lists them
    #[arg(long, value_name = "FILE")]
    pub leakage_left_out: Option<PathBuf>,
    /// Single-cell Liberty files, in the order their cells are written
    pub inputs: Vec<PathBuf>,
}

pub fn run(args: Args) -> anyhow::Result<()> {
    if args.inputs.is_empty() {
        bail!("merge needs at least one input library");
    }
    let left_out = match &args.leakage_left_out {
        Some(path) => read_left_out(path)?,
        None => Vec::new(),
    };
    let mut libraries = Vec::new();
    for input in &args.inputs {
        libraries.push((input.display().to_string(), parser::parse_file(input)?));
    }
    let mut merged = merge_labelled(libraries, &args.name)?;
    if let Some(path) = &args.leakage_left_out {
        leave_out_leakage(&mut merged, &left_out, &path.display().to_string())?;
    }
    write_atomic(&args.output, &writer::write(&merged))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser::parse_str;

    fn library(name: &str, cells: &[&str], unit: &str) -> Group {
        let mut text = format!(
            "library (\"{name}\") {{\n  /* Units */\n  leakage_power_unit : \"{unit}\";\n  nom_voltage : 1.8;\n"
        );
        for cell in cells {
            text.push_str(&format!("  cell (\"{cell}\") {{\n    area : 3.75;\n  }}\n"));
        }
        text.push_str("}\n");
        parse_str(&text, "test.lib").unwrap()
    }

    #[test]
    fn one_cell_libraries_are_joined() {
        let merged = merge(
            vec![library("part_a", &["dfrtp_1"], "1nW"), library("part_b", &["dlxtp_1"], "1nW")],
            "joined",
        )
        .unwrap();
        assert_eq!(merged.args, vec![Value::quoted("joined")]);
        assert_eq!(crate::liberty::typed::cell_names(&merged), ["dfrtp_1", "dlxtp_1"]);
        assert_eq!(merged.attribute("leakage_power_unit").unwrap().text(), "1nW");
        assert_eq!(merged.items[0], Item::Comment(" Units ".into()));
    }

    #[test]
    fn duplicate_cell_fails() {
        let error = merge(
            vec![
                library("part_a", &["dfrtp_1"], "1nW"),
                library("part_b", &["dlxtp_1", "dfrtp_1"], "1nW"),
            ],
            "joined",
        )
        .unwrap_err()
        .to_string();
        assert_eq!(
            error,
            "cell dfrtp_1 is present in both input 1 (library part_a) and input 2 (library part_b)"
        );
    }

    #[test]
    fn unequal_headers_fail_in_either_order() {
        let nano = library("part_a", &["dfrtp_1"], "1nW");
        let pico = library("part_b", &["dlxtp_1"], "1pW");
        let error = merge(vec![nano.clone(), pico.clone()], "joined").unwrap_err().to_string();
        assert!(error.contains("header of input 2 (library part_b) differs"), "{error}");
        assert!(
            error.contains(
                "library(joined): leakage_power_unit is \"1nW\" in the first and \"1pW\""
            ),
            "{error}"
        );
        let error = merge(vec![pico, nano], "joined").unwrap_err().to_string();
        assert!(error.contains("\"1pW\" in the first and \"1nW\""), "{error}");
    }

    fn with_conditions(name: &str, cell: &str, voltage: &str, temperature: &str) -> Group {
        let mut library = library(name, &[cell], "1nW");
        let text = format!(
            "library (x) {{\n  operating_conditions (\"tt_025C_1v80\") {{\n    process : 1;\n    voltage : {voltage};\n    temperature : {temperature};\n  }}\n}}\n"
        );
        let conditions = parse_str(&text, "conditions.lib").unwrap().items.remove(0);
        library.items.insert(3, conditions);
        library
    }

    #[test]
    fn operating_conditions_differing_in_the_last_digit_fail_in_either_order() {
        // 1.8000000000000003 is the next double above 1.8
        for (first, second, expected) in [
            (
                ("1.8", "25"),
                ("1.8000000000000003", "25"),
                "voltage is 1.8 in the first and 1.8000000000000003 in the second",
            ),
            (
                ("1.8000000000000003", "25"),
                ("1.8", "25"),
                "voltage is 1.8000000000000003 in the first and 1.8 in the second",
            ),
            (
                ("1.8", "25"),
                ("1.8", "25.1"),
                "temperature is 25 in the first and 25.1 in the second",
            ),
            (
                ("1.8", "25.1"),
                ("1.8", "25"),
                "temperature is 25.1 in the first and 25 in the second",
            ),
        ] {
            let libraries = vec![
                with_conditions("part_a", "dfrtp_1", first.0, first.1),
                with_conditions("part_b", "dlxtp_1", second.0, second.1),
            ];
            let error = merge(libraries, "joined").unwrap_err().to_string();
            assert!(error.contains("operating_conditions(tt_025C_1v80)"), "{error}");
            assert!(error.contains(expected), "{error}");
        }

        let same = vec![
            with_conditions("part_a", "dfrtp_1", "1.8", "25"),
            with_conditions("part_b", "dlxtp_1", "1.8000000000", "25.0"),
        ];
        assert_eq!(merge(same, "joined").unwrap().groups("cell").count(), 2);
    }

    #[test]
    fn empty_input_fails() {
        let error = merge(Vec::new(), "joined").unwrap_err().to_string();
        assert!(error.contains("at least one input"), "{error}");
    }

    // Templates

    fn with_template(name: &str, cell: &str, template: &str, index: &str) -> Group {
        let text = format!(
            "library (\"{name}\") {{\n  leakage_power_unit : \"1nW\";\n  lu_table_template ({template}) {{\n    \
             variable_1 : input_net_transition;\n    index_1 (\"{index}\");\n  }}\n  cell ({cell}) {{\n    area : 1;\n  }}\n}}\n"
        );
        parse_str(&text, name).unwrap()
    }

    #[test]
    fn templates_are_joined_once_in_name_order() {
        let first = with_template("a", "cell_b", "delay_template_9x12", "1, 2");
        let second = with_template("b", "cell_a", "delay_template_7x7", "1, 2");
        let third = with_template("c", "cell_c", "delay_template_9x12", "1, 2");
        let merged = merge(vec![first, second, third], "m").unwrap();
        let names: Vec<&str> = merged.groups("lu_table_template").map(|group| group.name()).collect();
        assert_eq!(names, vec!["delay_template_7x7", "delay_template_9x12"]);
        let cells: Vec<&str> = merged.groups("cell").map(|group| group.name()).collect();
        assert_eq!(cells, vec!["cell_b", "cell_a", "cell_c"]);
    }

    #[test]
    fn a_template_given_two_ways_fails() {
        let first = with_template("a", "cell_a", "delay_template_7x7", "1, 2");
        let second = with_template("b", "cell_b", "delay_template_7x7", "1, 3");
        let error = merge(vec![first, second], "m").unwrap_err().to_string();
        assert!(error.contains("lu_table_template delay_template_7x7 of input 2"), "{error}");
    }

    // Support cells without leakage

    fn support(name: &str, cells: &[&str]) -> Group {
        let mut text = format!("library (\"{name}\") {{\n  leakage_power_unit : \"1nW\";\n");
        for cell in cells {
            text.push_str(&format!(
                "  cell (\"{cell}\") {{\n    area : 3.75;\n    cell_leakage_power : 0.0015;\n    \
                 leakage_power () {{\n      value : 0.0002;\n      when : \"!A\";\n    }}\n    \
                 leakage_power () {{\n      value : 0.0027;\n      when : \"A\";\n    }}\n    \
                 pin (\"A\") {{\n      direction : input;\n      capacitance : 0.002;\n    }}\n  }}\n"
            ));
        }
        text.push_str("}\n");
        parse_str(&text, "support.lib").unwrap()
    }

    fn without_leakage(cell: &Group) -> Vec<Item> {
        cell.items.iter().filter(|item| !is_leakage(item)).cloned().collect()
    }

    #[test]
    fn listed_cell_loses_its_leakage_and_keeps_the_rest() {
        let merged = merge(vec![support("part_a", &["inv_1"]), support("part_b", &["nand2_1"])], "joined").unwrap();
        let mut edited = merged.clone();
        let list = parse_left_out("inv_1\t44.4\n", "left_out").unwrap();
        leave_out_leakage(&mut edited, &list, "left_out").unwrap();

        let before = merged.group("cell", "inv_1").unwrap();
        let after = edited.group("cell", "inv_1").unwrap();
        assert_eq!(
            after.items[1],
            Item::Comment(
                " leakage_power and cell_leakage_power left out, kit median error 44.4 %, pending row left_out:leakage:inv_1 "
                    .into()
            )
        );
        let mut kept = after.items.clone();
        kept.remove(1);
        assert_eq!(kept, without_leakage(before));
        assert_eq!(before.items.len() - after.items.len(), 2);
        assert!(after.attribute("cell_leakage_power").is_none() && after.groups("leakage_power").count() == 0);

        // the unlisted cell and the header are untouched
        assert_eq!(edited.group("cell", "nand2_1"), merged.group("cell", "nand2_1"));
        assert_eq!(edited.items.len(), merged.items.len());
        assert_eq!(edited.items[0], merged.items[0]);
    }

    #[test]
    fn empty_list_changes_nothing() {
        let merged = merge(vec![support("part_a", &["inv_1", "nand2_1"])], "joined").unwrap();
        let mut edited = merged.clone();
        leave_out_leakage(&mut edited, &parse_left_out("\n", "left_out").unwrap(), "left_out").unwrap();
        assert_eq!(edited, merged);
    }

    #[test]
    fn garbled_lines_fail() {
        for (text, expected) in [
            ("inv_1 44.4\n", "line 1: \"inv_1 44.4\" is not CELL<TAB>MEDIAN"),
            ("inv_1\n", "is not CELL<TAB>MEDIAN"),
            ("inv_1\t44.4\tx\n", "is not CELL<TAB>MEDIAN"),
            ("\t44.4\n", "\"\" is not a cell name"),
            ("inv 1\t44.4\n", "\"inv 1\" is not a cell name"),
            ("inv_1\t44.4x\n", "median \"44.4x\" is not a number of at least 0"),
            ("inv_1\t\n", "median \"\" is not a number"),
            ("inv_1\t44.4 \n", "median \"44.4 \" is not a number"),
            ("inv_1\tNaN\n", "is not a number"),
            ("inv_1\tinf\n", "is not a number"),
            ("inv_1\t-0.1\n", "median \"-0.1\" is not a number of at least 0"),
            ("nand2_1\t25.4\n\ninv_1\t44.4\nnand2_1\t25.4\n", "line 4: cell nand2_1 is listed twice"),
        ] {
            let error = parse_left_out(text, "left_out").unwrap_err().to_string();
            assert!(error.starts_with("left_out line "), "{text:?}: {error}");
            assert!(error.contains(expected), "{text:?}: {error}");
        }
        let zero = parse_left_out("inv_1\t0\n", "left_out").unwrap();
        assert_eq!(zero, [LeftOut { cell: "inv_1".into(), median: "0".into(), line: 1 }]);
    }

    #[test]
    fn unknown_or_leakless_cell_fails() {
        let merged = merge(vec![support("part_a", &["inv_1"])], "joined").unwrap();
        let mut edited = merged.clone();
        let list = parse_left_out("inv_1\t44.4\nnor2_1\t64.7\n", "left_out").unwrap();
        let error = leave_out_leakage(&mut edited, &list, "left_out").unwrap_err().to_string();
        assert_eq!(error, "left_out line 2: cell nor2_1 is not among the merged cells");

        let mut edited = merged.clone();
        let list = parse_left_out("inv_1\t44.4\n", "left_out").unwrap();
        leave_out_leakage(&mut edited, &list, "left_out").unwrap();
        let error = leave_out_leakage(&mut edited, &list, "left_out").unwrap_err().to_string();
        assert_eq!(error, "left_out line 1: cell inv_1 has no leakage to leave out");
    }

    #[test]
    fn sequential_cell_fails() {
        for kind in STORAGE {
            let mut merged = merge(vec![support("part_a", &["inv_1", "dfrtp_1"])], "joined").unwrap();
            merged.group_mut("cell", "dfrtp_1").unwrap().push_group(Group::new(kind, vec![Value::bare("IQ")]));
            let unchanged = merged.clone();
            let list = parse_left_out("dfrtp_1\t31.4\n", "left_out").unwrap();
            let error = leave_out_leakage(&mut merged, &list, "left_out").unwrap_err().to_string();
            assert_eq!(error, format!("left_out line 1: cell dfrtp_1 has a {kind} group, so it is not a support cell"));
            assert_eq!(merged, unchanged);
        }
    }

    #[test]
    fn command_writes_the_merged_file() {
        let folder = std::env::temp_dir().join(format!("alder-leak-merge-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let mut inputs = Vec::new();
        for (index, cell) in ["dfrtp_1", "dlxtp_1"].iter().enumerate() {
            let path = folder.join(format!("{cell}.lib"));
            std::fs::write(
                &path,
                writer::write(&library(&format!("part_{index}"), &[cell], "1nW")),
            )
            .unwrap();
            inputs.push(path);
        }
        let output = folder.join("merged.lib");
        run(Args {
            name: "joined".into(),
            output: output.clone(),
            leakage_left_out: None,
            inputs: inputs.clone(),
        })
        .unwrap();
        let merged = parser::parse_file(&output).unwrap();
        assert_eq!(merged.name(), "joined");
        assert_eq!(merged.groups("cell").count(), 2);

        let error = run(Args {
            name: "joined".into(),
            output: output.clone(),
            leakage_left_out: None,
            inputs: vec![inputs[0].clone(), inputs[0].clone()],
        })
        .unwrap_err()
        .to_string();
        assert!(error.contains("dfrtp_1.lib and"), "{error}");
        let error = run(Args { name: "joined".into(), output, leakage_left_out: None, inputs: Vec::new() })
            .unwrap_err()
            .to_string();
        assert!(error.contains("at least one input"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
