// ----------------------------------------------------------------------
// cell.rs     Cell descriptions read from cells/*.toml
// ----------------------------------------------------------------------

use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::liberty::{expr, parser, Group};
use crate::spice::netlist::Subcircuit;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    cell: String,
    storage: Option<String>,
    pin: Vec<Pin>,
    pg_pin: Vec<PgPin>,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    #[serde(default)]
    pub clock: bool,
    pub function: Option<String>,
}

#[derive(Debug, Clone, Copy, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Direction {
    Input,
    Output,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub related_bias_pin: Option<String>,
}

/// A described cell: its pins in when-string order, supply pins and storage group.
#[derive(Debug, Clone)]
pub struct Cell {
    pub name: String,
    pub pins: Vec<Pin>,
    pub pg_pins: Vec<PgPin>,
    /// The ff or latch group, as Liberty; none for a combinational cell.
    pub storage: Option<Group>,
}

/// The one ff or latch group of a description's storage text.
fn storage_group(text: &str, source: &str) -> Result<Group> {
    let wrapped = format!("library (storage) {{\n{text}\n}}\n");
    let library = parser::parse_str(&wrapped, source)
        .map_err(|error| anyhow::anyhow!("storage group of {source}: {error}"))?;
    let groups: Vec<&Group> = library
        .items
        .iter()
        .filter_map(|item| match item {
            crate::liberty::Item::Group(group) => Some(group),
            _ => None,
        })
        .collect();
    if groups.len() != 1 || !matches!(groups[0].kind.as_str(), "ff" | "latch") {
        bail!("{source}: storage must hold exactly one ff or latch group");
    }
    Ok(groups[0].clone())
}

impl Cell {
    pub fn read(path: &Path) -> Result<Cell> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("reading cell description {}", path.display()))?;
        Cell::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, source: &str) -> Result<Cell> {
        let file: File =
            toml::from_str(text).with_context(|| format!("parsing cell description {source}"))?;

        let storage = match &file.storage {
            Some(text) => Some(storage_group(text, source)?),
            None => None,
        };

        if file.pin.iter().all(|pin| pin.direction != Direction::Output) {
            bail!("{source}: no output pin");
        }
        for pin in &file.pin {
            match (pin.direction, &pin.function) {
                (Direction::Output, None) => bail!("{source}: output {} has no function", pin.name),
                (Direction::Input, Some(_)) => bail!("{source}: input {} has a function", pin.name),
                (Direction::Output, Some(function)) => {
                    expr::parse(function).map_err(|error| {
                        anyhow::anyhow!("{source}: function of {}: {error}", pin.name)
                    })?;
                }
                _ => {}
            }
        }
        Ok(Cell { name: file.cell, pins: file.pin, pg_pins: file.pg_pin, storage })
    }

    pub fn is_combinational(&self) -> bool {
        self.storage.is_none()
    }

    pub fn inputs(&self) -> Vec<&Pin> {
        self.pins.iter().filter(|pin| pin.direction == Direction::Input).collect()
    }

    pub fn outputs(&self) -> Vec<&Pin> {
        self.pins.iter().filter(|pin| pin.direction == Direction::Output).collect()
    }

    /// Every described pin is a port of the netlist and every port is described.
    pub fn check_against(&self, subcircuit: &Subcircuit) -> Result<()> {
        let described: Vec<&str> = self
            .pins
            .iter()
            .map(|pin| pin.name.as_str())
            .chain(self.pg_pins.iter().map(|pin| pin.name.as_str()))
            .collect();
        for name in &described {
            if !subcircuit.ports.iter().any(|port| port == name) {
                bail!(
                    "cell {} names pin {name}, which the netlist's subcircuit lacks (ports: {})",
                    self.name,
                    subcircuit.ports.join(" ")
                );
            }
        }
        for port in &subcircuit.ports {
            if !described.contains(&port.as_str()) {
                bail!("netlist port {port} of {} is not described", self.name);
            }
        }
        for supply in ["VPWR", "VPB", "VGND", "VNB"] {
            if !self.pg_pins.iter().any(|pin| pin.name == supply) {
                bail!("cell {} has no pg_pin {supply}", self.name);
            }
        }
        Ok(())
    }
}
