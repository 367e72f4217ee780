// ----------------------------------------------------------------------
// merge.rs    Join Liberty libraries split by cell
// ----------------------------------------------------------------------

use std::collections::HashMap;
use std::path::PathBuf;

use anyhow::{anyhow, bail};

use super::write_atomic;
use crate::liberty::ast::{Group, Item, Value};
use crate::liberty::{compare, parser, writer};

fn is_cell(item: &Item) -> bool {
    matches!(item, Item::Group(group) if group.kind == "cell")
}

/// Header items only, under a common name so that names never differ.
fn header(library: &Group, name: &str) -> Group {
    let mut header = Group::new(library.kind.clone(), vec![Value::quoted(name)]);
    header.items = library.items.iter().filter(|item| !is_cell(item)).cloned().collect();
    header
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

    // Cells in input order
    let mut merged = reference;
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
    /// Single-cell Liberty files, in the order their cells are written
    pub inputs: Vec<PathBuf>,
}

pub fn run(args: Args) -> anyhow::Result<()> {
    if args.inputs.is_empty() {
        bail!("merge needs at least one input library");
    }
    let mut libraries = Vec::new();
    for input in &args.inputs {
        libraries.push((input.display().to_string(), parser::parse_file(input)?));
    }
    let merged = merge_labelled(libraries, &args.name)?;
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
        run(Args { name: "joined".into(), output: output.clone(), inputs: inputs.clone() })
            .unwrap();
        let merged = parser::parse_file(&output).unwrap();
        assert_eq!(merged.name(), "joined");
        assert_eq!(merged.groups("cell").count(), 2);

        let error = run(Args {
            name: "joined".into(),
            output: output.clone(),
            inputs: vec![inputs[0].clone(), inputs[0].clone()],
        })
        .unwrap_err()
        .to_string();
        assert!(error.contains("dfrtp_1.lib and"), "{error}");
        let error = run(Args { name: "joined".into(), output, inputs: Vec::new() })
            .unwrap_err()
            .to_string();
        assert!(error.contains("at least one input"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
