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
    clock_gating_integrated_cell: Option<String>,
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
    /// Output function over internal pins, as a statetable cell gives it
    pub state_function: Option<String>,
    /// Statetable node that an internal pin shows
    pub internal_node: Option<String>,
    /// Role in a clock-gating integrated cell
    pub clock_gate: Option<ClockGate>,
}

#[derive(Debug, Clone, Copy, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Direction {
    Input,
    Output,
    Internal,
}

impl Direction {
    /// The Liberty and Verilog word.
    pub fn word(self) -> &'static str {
        match self {
            Direction::Input => "input",
            Direction::Output => "output",
            Direction::Internal => "internal",
        }
    }
}

#[derive(Debug, Clone, Copy, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum ClockGate {
    Clock,
    Enable,
    Out,
}

impl ClockGate {
    /// The pin attribute that marks the role.
    pub fn attribute(self) -> &'static str {
        match self {
            ClockGate::Clock => "clock_gate_clock_pin",
            ClockGate::Enable => "clock_gate_enable_pin",
            ClockGate::Out => "clock_gate_out_pin",
        }
    }

    fn direction(self) -> Direction {
        match self {
            ClockGate::Clock | ClockGate::Enable => Direction::Input,
            ClockGate::Out => Direction::Output,
        }
    }
}

impl Pin {
    /// The output's function or state function, whichever it has.
    pub fn logic(&self) -> Option<&str> {
        self.function.as_deref().or(self.state_function.as_deref())
    }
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
    /// The ff, latch or statetable group, as Liberty; none for a combinational cell.
    pub storage: Option<Group>,
    /// Kind of clock-gating integrated cell, such as latch_posedge
    pub clock_gating_integrated_cell: Option<String>,
}

/// The one ff, latch or statetable group of a description's storage text.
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
    if groups.len() != 1 || !matches!(groups[0].kind.as_str(), "ff" | "latch" | "statetable") {
        bail!("{source}: storage must hold exactly one ff, latch or statetable group");
    }
    Ok(groups[0].clone())
}

/// Attributes that fit the pin's direction, and a function that parses.
fn check_pin(pin: &Pin, source: &str) -> Result<()> {
    let name = &pin.name;
    match pin.direction {
        Direction::Input => {
            for (attribute, given) in [
                ("function", pin.function.is_some()),
                ("state_function", pin.state_function.is_some()),
                ("internal_node", pin.internal_node.is_some()),
            ] {
                if given {
                    bail!("{source}: input {name} has a {attribute}");
                }
            }
        }
        Direction::Output => {
            if pin.function.is_some() && pin.state_function.is_some() {
                bail!("{source}: output {name} has both a function and a state_function");
            }
            let Some(text) = pin.logic() else {
                bail!("{source}: output {name} has no function");
            };
            expr::parse(text).map_err(|error| anyhow::anyhow!("{source}: function of {name}: {error}"))?;
            if pin.internal_node.is_some() {
                bail!("{source}: output {name} has an internal_node, which only an internal pin takes");
            }
        }
        Direction::Internal => {
            if pin.internal_node.is_none() {
                bail!("{source}: internal pin {name} has no internal_node");
            }
            if pin.logic().is_some() || pin.clock || pin.clock_gate.is_some() {
                bail!("{source}: internal pin {name} takes only its internal_node");
            }
        }
    }
    if pin.clock && pin.direction != Direction::Input {
        bail!("{source}: {name} is a clock but not an input");
    }
    Ok(())
}

/// A clock-gating cell has exactly one pin of each role, and only such a cell has roles.
fn check_clock_gate(file: &File, source: &str) -> Result<()> {
    let roles: Vec<(&Pin, ClockGate)> =
        file.pin.iter().filter_map(|pin| pin.clock_gate.map(|role| (pin, role))).collect();
    for (pin, role) in &roles {
        if pin.direction != role.direction() {
            bail!("{source}: {} marks {}, which needs an {} pin", pin.name, role.attribute(), role.direction().word());
        }
    }
    match &file.clock_gating_integrated_cell {
        None => {
            if let Some((pin, role)) = roles.first() {
                bail!("{source}: {} marks {} in a cell without clock_gating_integrated_cell", pin.name, role.attribute());
            }
        }
        Some(kind) => {
            if kind.trim().is_empty() {
                bail!("{source}: clock_gating_integrated_cell is empty");
            }
            for role in [ClockGate::Clock, ClockGate::Enable, ClockGate::Out] {
                let count = roles.iter().filter(|(_, given)| *given == role).count();
                if count != 1 {
                    bail!("{source}: a clock-gating cell needs exactly one pin marked {}, found {count}", role.attribute());
                }
            }
        }
    }
    Ok(())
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
            check_pin(pin, source)?;
        }
        check_clock_gate(&file, source)?;
        Ok(Cell {
            name: file.cell,
            pins: file.pin,
            pg_pins: file.pg_pin,
            storage,
            clock_gating_integrated_cell: file.clock_gating_integrated_cell,
        })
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

    pub fn internal_pins(&self) -> Vec<&Pin> {
        self.pins.iter().filter(|pin| pin.direction == Direction::Internal).collect()
    }

    /// Every described input and output is a port of the netlist and every port is described.
    /// Internal pins name nodes inside the cell, so they are no ports.
    pub fn check_against(&self, subcircuit: &Subcircuit) -> Result<()> {
        let described: Vec<&str> = self
            .pins
            .iter()
            .filter(|pin| pin.direction != Direction::Internal)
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
