// ----------------------------------------------------------------------
// replace.rs  Put one library's leakage into another
// ----------------------------------------------------------------------

use std::path::PathBuf;

use anyhow::{anyhow, bail, Context};

use super::dimension::Base;
use super::scale::{header_unit, scale};
use super::write_atomic;
use crate::liberty::ast::{Group, Item, SimpleAttribute, Span, Value};
use crate::liberty::{expr, parser, writer};

const NOMINAL: [&str; 3] = ["nom_voltage", "nom_temperature", "nom_process"];

fn is_leakage(item: &Item) -> bool {
    matches!(item, Item::Group(group) if group.kind == "leakage_power")
}

fn simple_position(cell: &Group, name: &str) -> Option<usize> {
    cell.items
        .iter()
        .position(|item| matches!(item, Item::Simple(attribute) if attribute.name == name))
}

fn nominal(library: &Group, role: &str, name: &str) -> anyhow::Result<(f64, String)> {
    let value =
        library.attribute(name).ok_or_else(|| anyhow!("{role} library header has no {name}"))?;
    let number = value.as_f64().ok_or_else(|| {
        anyhow!("{role} library header has {name} \"{}\", which is not a number", value.text())
    })?;
    Ok((number, value.text().to_string()))
}

/// Pins that a source leakage group names must exist in the target cell.
fn check_names(group: &Group, index: usize, target: &Group) -> anyhow::Result<()> {
    let cell = target.name();
    let owner = format!("leakage_power group {index} of source cell {cell}");
    if let Some(when) = group.attribute("when") {
        let text = when.text();
        let parsed = expr::parse(text).map_err(|error| {
            anyhow!("{owner} has when \"{text}\", which does not parse: {error}")
        })?;
        for pin in parsed.variables() {
            if target.group("pin", &pin).is_none() {
                bail!("{owner} has when \"{text}\", which names pin {pin} that target cell {cell} lacks");
            }
        }
    }
    if let Some(pin) = group.attribute("related_pg_pin") {
        let pin = pin.text();
        if target.group("pg_pin", pin).is_none() {
            bail!("{owner} has related_pg_pin {pin}, which target cell {cell} has no pg_pin of");
        }
    }
    Ok(())
}

/// The target with every source cell's leakage, in the target's leakage unit.
pub fn replace_leakage(target: &Group, source: &Group) -> anyhow::Result<Group> {
    for name in NOMINAL {
        let (target_value, target_text) = nominal(target, "target", name)?;
        let (source_value, source_text) = nominal(source, "source", name)?;
        if target_value != source_value {
            bail!("{name} is {target_text} in the target and {source_text} in the source");
        }
    }

    // Source values in the target's unit
    let unit = header_unit(target, Base::LeakagePower).context("target")?;
    let source = scale(source, &[unit]).context("source")?;

    let mut replaced = target.clone();
    let mut done: Vec<&str> = Vec::new();
    for cell in source.groups("cell") {
        let name = cell.name();
        if done.contains(&name) {
            bail!("cell {name} appears twice in the source");
        }
        done.push(name);
        let Some(target_cell) = replaced.group_mut("cell", name) else {
            bail!("cell {name} of the source is not in the target library {}", target.name());
        };
        let groups: Vec<Item> =
            cell.items.iter().filter(|item| is_leakage(item)).cloned().collect();
        for (index, item) in groups.iter().enumerate() {
            if let Item::Group(group) = item {
                check_names(group, index + 1, target_cell)?;
            }
        }
        let total = cell
            .attribute("cell_leakage_power")
            .ok_or_else(|| anyhow!("source cell {name} has no cell_leakage_power"))?;
        replace_cell(target_cell, total.clone(), groups);
    }
    Ok(replaced)
}

fn replace_cell(cell: &mut Group, total: Value, groups: Vec<Item>) {
    // cell_leakage_power in place, or after area
    match simple_position(cell, "cell_leakage_power") {
        Some(_) => cell.set_simple("cell_leakage_power", total),
        None => {
            let at = simple_position(cell, "area").map_or(0, |area| area + 1);
            let attribute = SimpleAttribute {
                name: "cell_leakage_power".to_string(),
                value: total,
                span: Span::default(),
            };
            cell.items.insert(at, Item::Simple(attribute));
        }
    }

    // New groups where the first old one stood, or after cell_leakage_power
    let at = match cell.items.iter().position(is_leakage) {
        Some(first) => first,
        None => simple_position(cell, "cell_leakage_power").map_or(0, |total| total + 1),
    };
    cell.items.retain(|item| !is_leakage(item));
    cell.items.splice(at..at, groups);
}

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

#[derive(clap::Args)]
pub struct Args {
    /// Liberty file whose cells receive the leakage
    #[arg(long)]
    pub target: PathBuf,
    /// Liberty file whose cells give their leakage
    #[arg(long)]
    pub source: PathBuf,
    /// Liberty file written
    #[arg(long, short)]
    pub output: PathBuf,
}

pub fn run(args: Args) -> anyhow::Result<()> {
    let target = parser::parse_file(&args.target)?;
    let source = parser::parse_file(&args.source)?;
    let replaced = replace_leakage(&target, &source).with_context(|| {
        format!(
            "cannot put the leakage of {} into {}",
            args.source.display(),
            args.target.display()
        )
    })?;
    write_atomic(&args.output, &writer::write(&replaced))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser::parse_str;
    use crate::liberty::typed;

    const TARGET: &str = concat!(
        "library (\"kit\") {\n",
        "  leakage_power_unit : \"1nW\";\n",
        "  nom_process : 1.0000000000;\n",
        "  nom_temperature : 25.000000000;\n",
        "  nom_voltage : 1.8000000000;\n",
        "  cell (\"inv\") {\n",
        "    area : 3.75;\n",
        "    cell_leakage_power : 0.5;\n",
        "    leakage_power () { value : 0.4; when : \"A\"; }\n",
        "    pg_pin (\"VPWR\") { pg_type : primary_power; }\n",
        "    leakage_power () { value : 0.6; when : \"!A\"; }\n",
        "    pin (\"A\") { direction : input; }\n",
        "    pin (\"Y\") { direction : output; }\n",
        "  }\n",
        "  cell (\"buf\") {\n",
        "    area : 3.75;\n",
        "    pg_pin (\"VPWR\") { pg_type : primary_power; }\n",
        "    pin (\"A\") { direction : input; }\n",
        "  }\n",
        "  cell (\"tap\") {\n",
        "    area : 1.25;\n",
        "    cell_leakage_power : 0.001;\n",
        "  }\n",
        "}\n",
    );

    const SOURCE: &str = concat!(
        "library (\"measured\") {\n",
        "  leakage_power_unit : \"1pW\";\n",
        "  nom_process : 1;\n",
        "  nom_temperature : 25;\n",
        "  nom_voltage : 1.8;\n",
        "  cell (\"inv\") {\n",
        "    cell_leakage_power : 450.5;\n",
        "    leakage_power () { related_pg_pin : \"VPWR\"; value : 400.25; when : \"A\"; }\n",
        "    leakage_power () { related_pg_pin : \"VPWR\"; value : 500.75; when : \"!A\"; }\n",
        "    leakage_power () { related_pg_pin : \"VPWR\"; value : 450.5; }\n",
        "  }\n",
        "  cell (\"buf\") {\n",
        "    cell_leakage_power : 1234.5;\n",
        "    leakage_power () { value : 1234.5; when : \"A\"; }\n",
        "  }\n",
        "}\n",
    );

    fn replaced(target: &str, source: &str) -> anyhow::Result<Group> {
        replace_leakage(
            &parse_str(target, "target.lib").unwrap(),
            &parse_str(source, "source.lib").unwrap(),
        )
    }

    fn kinds(cell: &Group) -> Vec<String> {
        cell.items
            .iter()
            .map(|item| match item {
                Item::Simple(attribute) => attribute.name.clone(),
                Item::Group(group) => group.kind.clone(),
                other => format!("{other:?}"),
            })
            .collect()
    }

    #[test]
    fn leakage_is_replaced_in_the_target_unit() {
        let library = replaced(TARGET, SOURCE).unwrap();
        assert_eq!(library.name(), "kit");
        assert_eq!(library.attribute("leakage_power_unit").unwrap().text(), "1nW");

        let inv = typed::cell_leakage(&library, "inv").unwrap();
        assert_eq!(inv.cell_leakage_power, Some(0.4505));
        let values: Vec<f64> = inv.states.iter().map(|state| state.value).collect();
        assert_eq!(values, [0.40025, 0.50075, 0.4505]);
        assert_eq!(inv.states[0].related_pg_pin.as_deref(), Some("VPWR"));
        let cell = library.group("cell", "inv").unwrap();
        assert_eq!(
            kinds(cell),
            [
                "area",
                "cell_leakage_power",
                "leakage_power",
                "leakage_power",
                "leakage_power",
                "pg_pin",
                "pin",
                "pin"
            ]
        );

        // No old groups nor total: both after area
        let buf = library.group("cell", "buf").unwrap();
        assert_eq!(kinds(buf), ["area", "cell_leakage_power", "leakage_power", "pg_pin", "pin"]);
        assert_eq!(typed::cell_leakage(&library, "buf").unwrap().cell_leakage_power, Some(1.2345));

        // Cells the source does not name
        let target = parse_str(TARGET, "target.lib").unwrap();
        assert_eq!(library.group("cell", "tap"), target.group("cell", "tap"));
    }

    #[test]
    fn source_cell_missing_from_the_target_fails() {
        let source = SOURCE.replace("cell (\"buf\")", "cell (\"nokit_cell\")");
        let error = replaced(TARGET, &source).unwrap_err().to_string();
        assert_eq!(error, "cell nokit_cell of the source is not in the target library kit");
    }

    #[test]
    fn source_cell_given_twice_fails() {
        let cell = &SOURCE[SOURCE.find("  cell (\"buf\")").unwrap()..SOURCE.rfind('}').unwrap()];
        let source = SOURCE.replacen(cell, &format!("{cell}{cell}"), 1);
        let error = replaced(TARGET, &source).unwrap_err().to_string();
        assert_eq!(error, "cell buf appears twice in the source");
    }

    #[test]
    fn nominal_conditions_one_digit_apart_fail_in_either_order() {
        // 1.8000000000000003 is the next double above 1.8
        for (name, near) in [
            ("nom_voltage : 1.8", "nom_voltage : 1.8000000000000003"),
            ("nom_temperature : 25", "nom_temperature : 25.1"),
            ("nom_process : 1", "nom_process : 1.0000000000000002"),
        ] {
            let attribute = name.split(' ').next().unwrap();
            let near_value = near.split(" : ").nth(1).unwrap();
            let source = SOURCE.replace(name, near);
            let error = replaced(TARGET, &source).unwrap_err().to_string();
            let target = parse_str(TARGET, "target.lib").unwrap();
            let target_value = target.attribute(attribute).unwrap().text().to_string();
            assert_eq!(
                error,
                format!(
                    "{attribute} is {target_value} in the target and {near_value} in the source"
                )
            );

            let error = replaced(&source, SOURCE).unwrap_err().to_string();
            let plain = name.split(" : ").nth(1).unwrap();
            assert_eq!(
                error,
                format!("{attribute} is {near_value} in the target and {plain} in the source")
            );
        }
    }

    #[test]
    fn missing_nominal_or_unit_fails() {
        let source = SOURCE.replace("  nom_process : 1;\n", "");
        let error = replaced(TARGET, &source).unwrap_err().to_string();
        assert_eq!(error, "source library header has no nom_process");

        let source = SOURCE.replace("  leakage_power_unit : \"1pW\";\n", "");
        let error = format!("{:#}", replaced(TARGET, &source).unwrap_err());
        assert_eq!(error, "source: library header has no leakage_power_unit");

        let target = TARGET.replace("\"1nW\"", "\"1xW\"");
        let error = format!("{:#}", replaced(&target, SOURCE).unwrap_err());
        assert!(
            error.starts_with("target: library header leakage_power_unit: \"1xW\" is not"),
            "{error}"
        );

        let source = SOURCE.replace("    cell_leakage_power : 1234.5;\n", "");
        let error = replaced(TARGET, &source).unwrap_err().to_string();
        assert_eq!(error, "source cell buf has no cell_leakage_power");
    }

    #[test]
    fn names_the_target_cell_lacks_fail() {
        let source = SOURCE.replace("when : \"!A\"", "when : \"!A&B\"");
        let error = replaced(TARGET, &source).unwrap_err().to_string();
        assert_eq!(
            error,
            "leakage_power group 2 of source cell inv has when \"!A&B\", which names pin B that target cell inv lacks"
        );

        let source = SOURCE.replace("when : \"!A\"", "when : \"!A&&\"");
        let error = replaced(TARGET, &source).unwrap_err().to_string();
        assert!(error.contains("has when \"!A&&\", which does not parse"), "{error}");

        let source = SOURCE.replacen("\"VPWR\"", "\"VPB\"", 1);
        let error = replaced(TARGET, &source).unwrap_err().to_string();
        assert_eq!(
            error,
            "leakage_power group 1 of source cell inv has related_pg_pin VPB, which target cell inv has no pg_pin of"
        );
    }
}
