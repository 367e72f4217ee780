// ----------------------------------------------------------------------
// typed.rs    Typed reads of units, conditions and leakage
// ----------------------------------------------------------------------

use anyhow::{anyhow, bail, Context};

use super::ast::{Group, Value};
use super::expr::{self, Expr};

// ----------------------------------------------------------------------
// Units
// ----------------------------------------------------------------------

/// SI prefixes of Liberty units and their scales.
pub const PREFIXES: [(&str, f64); 7] =
    [("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("", 1.0), ("k", 1e3)];

/// What stands before the symbol `base` (either case) at the end of `unit`.
pub fn prefix_of<'a>(unit: &'a str, base: &str) -> Option<&'a str> {
    let start = unit.len().checked_sub(base.len()).filter(|start| unit.is_char_boundary(*start))?;
    unit[start..].eq_ignore_ascii_case(base).then(|| &unit[..start])
}

/// Scale of a unit such as "1nW" or "10ps" against its base ("W", "s").
pub fn unit_scale(text: &str, base: &str) -> anyhow::Result<f64> {
    let trimmed = text.trim();
    let digits = trimmed.find(|c: char| !(c.is_ascii_digit() || c == '.')).unwrap_or(trimmed.len());
    let (number, unit) = trimmed.split_at(digits);
    let unit = unit.trim_start();
    let number: f64 =
        number.parse().map_err(|_| anyhow!("unit \"{text}\" does not start with a number"))?;

    let Some(prefix) = prefix_of(unit, base) else {
        bail!("unit \"{text}\" is not a multiple of {base}");
    };
    match PREFIXES.iter().find(|(known, _)| *known == prefix) {
        Some((_, scale)) => Ok(number * scale),
        None => bail!(
            "unit \"{text}\" has unknown prefix \"{prefix}\" (expected f, p, n, u, m, k or none)"
        ),
    }
}

// ----------------------------------------------------------------------
// Library header
// ----------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub library_name: String,
    pub time_unit_s: f64,
    pub voltage_unit_v: f64,
    pub current_unit_a: f64,
    pub leakage_power_unit_w: f64,
    pub leakage_power_unit: String,
    pub capacitive_load_unit_f: f64,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub operating_conditions: Vec<OperatingConditions>,
}

fn required<'a>(group: &'a Group, name: &str, owner: &str) -> anyhow::Result<&'a Value> {
    group.attribute(name).ok_or_else(|| anyhow!("{owner} has no {name}"))
}

fn number(group: &Group, name: &str, owner: &str) -> anyhow::Result<f64> {
    let value = required(group, name, owner)?;
    value
        .as_f64()
        .ok_or_else(|| anyhow!("{owner} has {name} \"{}\", which is not a number", value.text()))
}

fn unit(group: &Group, name: &str, base: &str) -> anyhow::Result<f64> {
    let value = required(group, name, "library header")?;
    unit_scale(value.text(), base).with_context(|| format!("library header {name}"))
}

pub fn header(library: &Group) -> anyhow::Result<Header> {
    let owner = "library header";

    // capacitive_load_unit(1, "pf") or (1, ff)
    let load = library
        .complex("capacitive_load_unit")
        .ok_or_else(|| anyhow!("{owner} has no capacitive_load_unit"))?;
    let capacitive_load_unit_f = match load.values.as_slice() {
        [count, base] => {
            let count = count.as_f64().ok_or_else(|| {
                anyhow!("{owner} capacitive_load_unit count \"{}\" is not a number", count.text())
            })?;
            count
                * unit_scale(&format!("1{}", base.text()), "f")
                    .context("library header capacitive_load_unit")?
        }
        _ => bail!(
            "{owner} capacitive_load_unit needs a number and a unit, found {} values",
            load.values.len()
        ),
    };

    let leakage_power_unit = required(library, "leakage_power_unit", owner)?.text().to_string();
    let mut header = Header {
        library_name: library.name().to_string(),
        time_unit_s: unit(library, "time_unit", "s")?,
        voltage_unit_v: unit(library, "voltage_unit", "V")?,
        current_unit_a: unit(library, "current_unit", "A")?,
        leakage_power_unit_w: unit(library, "leakage_power_unit", "W")?,
        leakage_power_unit,
        capacitive_load_unit_f,
        nom_process: number(library, "nom_process", owner)?,
        nom_voltage: number(library, "nom_voltage", owner)?,
        nom_temperature: number(library, "nom_temperature", owner)?,
        operating_conditions: Vec::new(),
    };

    for group in library.groups("operating_conditions") {
        let name = group.name().to_string();
        let owner = format!("operating_conditions ({name})");
        header.operating_conditions.push(OperatingConditions {
            process: number(group, "process", &owner)?,
            voltage: number(group, "voltage", &owner)?,
            temperature: number(group, "temperature", &owner)?,
            name,
        });
    }
    if header.operating_conditions.is_empty() {
        bail!("{owner} has no operating_conditions");
    }
    Ok(header)
}

// ----------------------------------------------------------------------
// Cells and leakage
// ----------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct LeakageGroup {
    pub when: Option<Expr>,
    pub when_text: Option<String>,
    pub value: f64,
    pub related_pg_pin: Option<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellLeakage {
    pub name: String,
    pub area: Option<f64>,
    pub cell_leakage_power: Option<f64>,
    pub states: Vec<LeakageGroup>,
}

pub fn cell_names(library: &Group) -> Vec<String> {
    library.groups("cell").map(|cell| cell.name().to_string()).collect()
}

fn optional_number(group: &Group, name: &str, owner: &str) -> anyhow::Result<Option<f64>> {
    match group.attribute(name) {
        None => Ok(None),
        Some(_) => number(group, name, owner).map(Some),
    }
}

pub fn cell_leakage(library: &Group, cell: &str) -> anyhow::Result<CellLeakage> {
    let group = library
        .group("cell", cell)
        .ok_or_else(|| anyhow!("library {} has no cell {cell}", library.name()))?;
    let owner = format!("cell {cell}");

    let mut states = Vec::new();
    for (index, leakage) in group.groups("leakage_power").enumerate() {
        let owner = format!("cell {cell} leakage_power group {}", index + 1);
        let value = number(leakage, "value", &owner)?;
        let when_text = leakage.attribute("when").map(|when| when.text().to_string());
        let when = match &when_text {
            Some(text) => Some(expr::parse(text).map_err(|error| {
                anyhow!("{owner} has when \"{text}\", which does not parse: {error}")
            })?),
            None => None,
        };
        let related_pg_pin = leakage.attribute("related_pg_pin").map(|pin| pin.text().to_string());
        states.push(LeakageGroup { when, when_text, value, related_pg_pin });
    }

    Ok(CellLeakage {
        name: cell.to_string(),
        area: optional_number(group, "area", &owner)?,
        cell_leakage_power: optional_number(group, "cell_leakage_power", &owner)?,
        states,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser::parse_str;

    const HEADER: &str = concat!(
        "library (\"demo\") {\n",
        "  time_unit : \"1ns\";\n",
        "  voltage_unit : \"1V\";\n",
        "  current_unit : \"1mA\";\n",
        "  leakage_power_unit : \"1nW\";\n",
        "  capacitive_load_unit(1.0000000000, \"pf\");\n",
        "  nom_process : 1.0;\n",
        "  nom_voltage : 1.8;\n",
        "  nom_temperature : 25.0;\n",
        "  operating_conditions (\"tt_025C_1v80\") {\n",
        "    process : 1; voltage : 1.8; temperature : 25;\n",
        "  }\n",
        "  cell (\"dff\") {\n",
        "    area : 25.024;\n",
        "    cell_leakage_power : 0.0116;\n",
        "    leakage_power () { value : 0.015; when : \"RESET_B&CLK&D&!Q\"; related_pg_pin : VPWR; }\n",
        "    leakage_power () { value : 0.006; when : \"RESET_B&!CLK&D&Q\"; }\n",
        "  }\n",
        "  cell (\"bad_when\") {\n",
        "    leakage_power () { value : 0.015; when : \"RESET_B&&Q\"; }\n",
        "  }\n",
        "  cell (\"no_value\") {\n",
        "    leakage_power () { when : \"A\"; }\n",
        "  }\n",
        "}\n",
    );

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs()
    }

    #[test]
    fn unit_prefixes() {
        for (text, base, expected) in [
            ("1fF", "F", 1e-15),
            ("1pf", "f", 1e-12),
            ("1nW", "W", 1e-9),
            ("1uA", "A", 1e-6),
            ("1mA", "A", 1e-3),
            ("1V", "V", 1.0),
            ("1kohm", "ohm", 1e3),
            ("1ns", "s", 1e-9),
            ("10ps", "s", 1e-11),
            ("0.5 mV", "V", 5e-4),
        ] {
            let scale = unit_scale(text, base).unwrap();
            assert!(close(scale, expected), "{text}: {scale}");
        }
    }

    #[test]
    fn garbled_units_fail() {
        for (text, base, expected) in [
            ("1nW", "s", "not a multiple of s"),
            ("nW", "W", "does not start with a number"),
            ("", "W", "does not start with a number"),
            ("1xW", "W", "unknown prefix \"x\""),
            ("1MW", "W", "unknown prefix \"M\""),
            ("1.2.3ns", "s", "does not start with a number"),
            ("1", "W", "not a multiple of W"),
            ("1\u{b5}A", "A", "unknown prefix \"\u{b5}\""),
        ] {
            let error = unit_scale(text, base).expect_err(text).to_string();
            assert!(error.contains(expected), "{text}: {error}");
        }
    }

    #[test]
    fn header_values() {
        let library = parse_str(HEADER, "demo.lib").unwrap();
        let header = header(&library).unwrap();
        assert_eq!(header.library_name, "demo");
        assert!(close(header.time_unit_s, 1e-9));
        assert!(close(header.voltage_unit_v, 1.0));
        assert!(close(header.current_unit_a, 1e-3));
        assert!(close(header.leakage_power_unit_w, 1e-9));
        assert_eq!(header.leakage_power_unit, "1nW");
        assert!(close(header.capacitive_load_unit_f, 1e-12));
        assert_eq!(
            (header.nom_process, header.nom_voltage, header.nom_temperature),
            (1.0, 1.8, 25.0)
        );
        assert_eq!(
            header.operating_conditions,
            [OperatingConditions {
                name: "tt_025C_1v80".into(),
                process: 1.0,
                voltage: 1.8,
                temperature: 25.0
            }]
        );

        let femto =
            parse_str(&HEADER.replace("1.0000000000, \"pf\"", "3, ff"), "demo.lib").unwrap();
        assert!(close(super::header(&femto).unwrap().capacitive_load_unit_f, 3e-15));
    }

    #[test]
    fn each_missing_header_attribute_is_named() {
        for line in [
            "  time_unit : \"1ns\";\n",
            "  voltage_unit : \"1V\";\n",
            "  current_unit : \"1mA\";\n",
            "  leakage_power_unit : \"1nW\";\n",
            "  capacitive_load_unit(1.0000000000, \"pf\");\n",
            "  nom_process : 1.0;\n",
            "  nom_voltage : 1.8;\n",
            "  nom_temperature : 25.0;\n",
        ] {
            let name = line.trim().split([' ', '(']).next().unwrap();
            let library = parse_str(&HEADER.replace(line, ""), "demo.lib").unwrap();
            let error = header(&library).unwrap_err().to_string();
            assert_eq!(error, format!("library header has no {name}"));
        }

        let text = HEADER.replace("process : 1; ", "");
        let error = header(&parse_str(&text, "demo.lib").unwrap()).unwrap_err().to_string();
        assert_eq!(error, "operating_conditions (tt_025C_1v80) has no process");

        let start = HEADER.find("  operating_conditions").unwrap();
        let end = HEADER.find("  cell (\"dff\")").unwrap();
        let text = format!("{}{}", &HEADER[..start], &HEADER[end..]);
        let error = header(&parse_str(&text, "demo.lib").unwrap()).unwrap_err().to_string();
        assert_eq!(error, "library header has no operating_conditions");
    }

    #[test]
    fn garbled_header_values_fail() {
        let text = HEADER.replace("\"1nW\"", "\"1nV\"");
        let error = format!("{:#}", header(&parse_str(&text, "demo.lib").unwrap()).unwrap_err());
        assert!(
            error.contains("leakage_power_unit") && error.contains("not a multiple of W"),
            "{error}"
        );

        let text = HEADER.replace("nom_voltage : 1.8", "nom_voltage : high");
        let error = header(&parse_str(&text, "demo.lib").unwrap()).unwrap_err().to_string();
        assert!(error.contains("nom_voltage \"high\", which is not a number"), "{error}");
    }

    #[test]
    fn leakage_states() {
        let library = parse_str(HEADER, "demo.lib").unwrap();
        assert_eq!(cell_names(&library), ["dff", "bad_when", "no_value"]);

        let leakage = cell_leakage(&library, "dff").unwrap();
        assert_eq!(leakage.area, Some(25.024));
        assert_eq!(leakage.cell_leakage_power, Some(0.0116));
        assert_eq!(leakage.states.len(), 2);
        assert_eq!(leakage.states[0].value, 0.015);
        assert_eq!(leakage.states[0].when_text.as_deref(), Some("RESET_B&CLK&D&!Q"));
        assert_eq!(leakage.states[0].related_pg_pin.as_deref(), Some("VPWR"));
        assert_eq!(leakage.states[1].related_pg_pin, None);
        let expected = expr::parse("Q & D & !CLK & RESET_B").unwrap();
        assert!(expr::equivalent(leakage.states[1].when.as_ref().unwrap(), &expected));
    }

    #[test]
    fn leakage_faults() {
        let library = parse_str(HEADER, "demo.lib").unwrap();
        let error = cell_leakage(&library, "nokit_cell").unwrap_err().to_string();
        assert_eq!(error, "library demo has no cell nokit_cell");
        let error = cell_leakage(&library, "bad_when").unwrap_err().to_string();
        assert!(error.contains("when \"RESET_B&&Q\", which does not parse"), "{error}");
        let error = cell_leakage(&library, "no_value").unwrap_err().to_string();
        assert_eq!(error, "cell no_value leakage_power group 1 has no value");
    }
}
