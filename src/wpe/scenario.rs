// ----------------------------------------------------------------------
// scenario.rs  WPE scenario files read from scenarios/
// ----------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::spice::cache::sha256_hex;
use crate::spice::netlist::Transistor;

/// Model parameters of one device type.
#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct DeviceParameters {
    pub kvth0we: f64,
    pub web: f64,
    pub wec: f64,
}

/// Instance parameters of one transistor.
#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Placement {
    pub sca: f64,
    pub scb: f64,
    pub scc: f64,
}

/// One cell's values: a set for each polarity, overridden transistor by transistor.
#[derive(Debug, Clone, Default, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CellPlacements {
    pub nmos: Option<Placement>,
    pub pmos: Option<Placement>,
    #[serde(default)]
    pub transistor: BTreeMap<String, Placement>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    name: String,
    description: String,
    device: BTreeMap<String, DeviceParameters>,
    cell: BTreeMap<String, CellPlacements>,
}

/// A scenario as read, with the SHA-256 of its file's bytes.
#[derive(Debug, Clone, PartialEq)]
pub struct Scenario {
    pub name: String,
    pub description: String,
    pub path: PathBuf,
    pub sha256: String,
    pub devices: BTreeMap<String, DeviceParameters>,
    pub cells: BTreeMap<String, CellPlacements>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    Nmos,
    Pmos,
}

impl Polarity {
    pub fn of(device: &str) -> Result<Polarity> {
        let lower = device.to_ascii_lowercase();
        if lower.contains("nfet") {
            Ok(Polarity::Nmos)
        } else if lower.contains("pfet") {
            Ok(Polarity::Pmos)
        } else {
            bail!("device type {device} is neither an nfet nor a pfet")
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Polarity::Nmos => "nMOS",
            Polarity::Pmos => "pMOS",
        }
    }
}

/// The values that apply to one transistor.
#[derive(Debug, Clone, PartialEq)]
pub struct Assigned {
    pub transistor: String,
    pub device: String,
    pub polarity: Polarity,
    pub parameters: DeviceParameters,
    pub placement: Placement,
}

fn finite(value: f64, what: &str) -> Result<()> {
    if !value.is_finite() {
        bail!("{what} is {value}, not a finite number");
    }
    Ok(())
}

impl Scenario {
    pub fn read(path: &Path) -> Result<Scenario> {
        let bytes = std::fs::read(path).with_context(|| format!("reading scenario {}", path.display()))?;
        let text = String::from_utf8(bytes).with_context(|| format!("scenario {} is not UTF-8", path.display()))?;
        let scenario = Scenario::parse(&text, path)?;
        let stem = path.file_stem().and_then(|stem| stem.to_str()).unwrap_or("");
        if stem != scenario.name {
            bail!("scenario {} names itself {}, not its file name", path.display(), scenario.name);
        }
        Ok(scenario)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Scenario> {
        let source = path.display();
        let file: File = toml::from_str(text).with_context(|| format!("parsing scenario {source}"))?;

        // names and numbers
        if file.name.is_empty()
            || file.name == "nominal"
            || !file.name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_')
        {
            bail!("scenario {source}: name {:?} must be lower-case letters, digits and _, and not nominal", file.name);
        }
        if file.description.trim().is_empty() {
            bail!("scenario {source} has no description");
        }
        if file.device.is_empty() {
            bail!("scenario {source} gives no device type");
        }
        for (device, parameters) in &file.device {
            Polarity::of(device).with_context(|| format!("scenario {source}"))?;
            finite(parameters.kvth0we, &format!("{source}: kvth0we of {device}"))?;
            finite(parameters.web, &format!("{source}: web of {device}"))?;
            finite(parameters.wec, &format!("{source}: wec of {device}"))?;
        }
        for (cell, placements) in &file.cell {
            let sets = placements.nmos.iter().map(|set| ("nmos".to_string(), set));
            let sets = sets.chain(placements.pmos.iter().map(|set| ("pmos".to_string(), set)));
            let sets = sets.chain(placements.transistor.iter().map(|(name, set)| (name.clone(), set)));
            for (owner, set) in sets {
                for (what, value) in [("sca", set.sca), ("scb", set.scb), ("scc", set.scc)] {
                    finite(value, &format!("{source}: {what} of {cell} {owner}"))?;
                    if value < 0.0 {
                        bail!("scenario {source}: {what} of {cell} {owner} is negative ({value})");
                    }
                }
            }
        }

        Ok(Scenario {
            name: file.name,
            description: file.description,
            path: path.to_path_buf(),
            sha256: sha256_hex(text.as_bytes()),
            devices: file.device,
            cells: file.cell,
        })
    }

    /// Values for every transistor of `cell`. A transistor without values, values for a
    /// transistor the netlist lacks, or a device type without parameters is an error.
    pub fn assign(&self, cell: &str, transistors: &[Transistor]) -> Result<Vec<Assigned>> {
        let placements = self
            .cells
            .get(cell)
            .with_context(|| format!("scenario {} gives no values for cell {cell}", self.name))?;
        for name in placements.transistor.keys() {
            if !transistors.iter().any(|transistor| transistor.name.eq_ignore_ascii_case(name)) {
                bail!("scenario {} gives values for {cell} {name}, which the netlist lacks", self.name);
            }
        }

        let mut assigned = Vec::new();
        for transistor in transistors {
            let polarity = Polarity::of(&transistor.device)?;
            let parameters = *self.devices.get(&transistor.device).with_context(|| {
                format!("scenario {} has no parameters for device type {}", self.name, transistor.device)
            })?;
            let own = placements
                .transistor
                .iter()
                .find(|(name, _)| name.eq_ignore_ascii_case(&transistor.name))
                .map(|(_, set)| *set);
            let shared = match polarity {
                Polarity::Nmos => placements.nmos,
                Polarity::Pmos => placements.pmos,
            };
            let placement = own.or(shared).with_context(|| {
                format!("scenario {} gives no values for {cell} {} ({})", self.name, transistor.name, transistor.device)
            })?;
            assigned.push(Assigned {
                transistor: transistor.name.clone(),
                device: transistor.device.clone(),
                polarity,
                parameters,
                placement,
            });
        }
        Ok(assigned)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    pub const TEXT: &str = r#"
name = "demo"
description = "Constructed for a test."

[device.sky130_fd_pr__nfet_01v8]
kvth0we = 0.004
web = 20.0
wec = 300.0

[device.sky130_fd_pr__pfet_01v8_hvt]
kvth0we = 0.012
web = 20.0
wec = 300.0

[cell.demo_inv.transistor.X0]
sca = 3.5
scb = 0.003
scc = 6.0e-5

[cell.demo_inv.pmos]
sca = 2.0
scb = 0.002
scc = 2.0e-5
"#;

    fn transistors() -> Vec<Transistor> {
        vec![
            Transistor { name: "X0".into(), device: "sky130_fd_pr__nfet_01v8".into(), width_m: 0.65e-6, length_m: 0.15e-6 },
            Transistor { name: "X1".into(), device: "sky130_fd_pr__pfet_01v8_hvt".into(), width_m: 1e-6, length_m: 0.15e-6 },
        ]
    }

    fn parse(text: &str) -> Result<Scenario> {
        Scenario::parse(text, Path::new("demo.toml"))
    }

    #[test]
    fn transistor_and_polarity_values() {
        let scenario = parse(TEXT).unwrap();
        assert_eq!(scenario.sha256.len(), 64);
        let assigned = scenario.assign("demo_inv", &transistors()).unwrap();
        assert_eq!(assigned[0].polarity, Polarity::Nmos);
        assert_eq!(assigned[0].placement.sca, 3.5);
        assert_eq!(assigned[1].polarity, Polarity::Pmos);
        assert_eq!(assigned[1].placement.sca, 2.0);
        assert_eq!(assigned[1].parameters.kvth0we, 0.012);
    }

    #[test]
    fn comment_changes_the_hash_only() {
        let first = parse(TEXT).unwrap();
        let second = parse(&format!("# another comment\n{TEXT}")).unwrap();
        assert_ne!(first.sha256, second.sha256);
        assert_eq!(first.devices, second.devices);
        assert_eq!(first.cells, second.cells);
    }

    #[test]
    fn missing_transistor_fails() {
        let text = TEXT.replace("[cell.demo_inv.pmos]", "[cell.demo_inv.transistor.X9]");
        let error = parse(&text).unwrap().assign("demo_inv", &transistors()).unwrap_err().to_string();
        assert!(error.contains("X9") && error.contains("netlist lacks"), "{error}");

        let text = TEXT.replace("[cell.demo_inv.pmos]", "[cell.demo_inv.transistor.X1]").replace("[cell.demo_inv.transistor.X0]", "[cell.demo_inv.pmos]");
        let error = parse(&text).unwrap().assign("demo_inv", &transistors()).unwrap_err().to_string();
        assert!(error.contains("no values for demo_inv X0"), "{error}");

        let error = parse(TEXT).unwrap().assign("nokit_inv", &transistors()).unwrap_err().to_string();
        assert!(error.contains("no values for cell nokit_inv"), "{error}");
    }

    #[test]
    fn unknown_device_type_fails() {
        let mut others = transistors();
        others[1].device = "sky130_fd_pr__pfet_01v8".into();
        let error = parse(TEXT).unwrap().assign("demo_inv", &others).unwrap_err().to_string();
        assert!(error.contains("no parameters for device type sky130_fd_pr__pfet_01v8"), "{error}");

        let text = TEXT.replace("[device.sky130_fd_pr__pfet_01v8_hvt]", "[device.nokit_resistor]");
        let error = format!("{:#}", parse(&text).unwrap_err());
        assert!(error.contains("neither an nfet nor a pfet"), "{error}");
    }

    #[test]
    fn garbled_number_fails() {
        let error = format!("{:#}", parse(&TEXT.replace("sca = 3.5", "sca = 3.5.1")).unwrap_err());
        assert!(error.contains("parsing scenario demo.toml"), "{error}");
        let error = format!("{:#}", parse(&TEXT.replace("sca = 3.5", "sca = \"3.5\"")).unwrap_err());
        assert!(error.contains("parsing scenario"), "{error}");
        let error = format!("{:#}", parse(&TEXT.replace("sca = 3.5", "sca = nan")).unwrap_err());
        assert!(error.contains("not a finite number"), "{error}");
        let error = format!("{:#}", parse(&TEXT.replace("sca = 3.5", "sca = -3.5")).unwrap_err());
        assert!(error.contains("negative"), "{error}");
        let error = format!("{:#}", parse(&TEXT.replace("kvth0we = 0.004\n", "")).unwrap_err());
        assert!(error.contains("kvth0we"), "{error}");
    }

    #[test]
    fn name_must_match_the_file() {
        let folder = std::env::temp_dir().join(format!("alder_leak_scenario_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("other.toml");
        std::fs::write(&path, TEXT).unwrap();
        let error = Scenario::read(&path).unwrap_err().to_string();
        assert!(error.contains("not its file name"), "{error}");
        let path = folder.join("demo.toml");
        std::fs::write(&path, TEXT).unwrap();
        assert_eq!(Scenario::read(&path).unwrap().name, "demo");
        std::fs::remove_dir_all(&folder).ok();
        assert!(Scenario::read(&path).is_err());
    }
}
