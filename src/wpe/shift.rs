// ----------------------------------------------------------------------
// shift.rs    Vth shifts applied to loaded transistor instances
// ----------------------------------------------------------------------

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

use super::scenario::{Assigned, DeviceParameters, Placement, Polarity, Scenario};
use crate::spice::netlist::Transistor;

/// Largest difference between an altered value and its read-back, in V.
pub const READ_BACK_TOLERANCE_V: f64 = 1e-12;

/// dVth = KVTH0WE (SCA + WEB SCB + WEC SCC), in V; positive raises |Vth|.
pub fn dvth(parameters: &DeviceParameters, placement: &Placement) -> f64 {
    parameters.kvth0we * (placement.sca + parameters.web * placement.scb + parameters.wec * placement.scc)
}

/// The shift of one transistor.
#[derive(Debug, Clone, PartialEq)]
pub struct Shift {
    pub transistor: String,
    pub device: String,
    pub polarity: Polarity,
    pub dvth_v: f64,
}

pub fn shifts(scenario: &Scenario, cell: &str, transistors: &[Transistor]) -> Result<Vec<Shift>> {
    let assigned: Vec<Assigned> = scenario.assign(cell, transistors)?;
    Ok(assigned
        .iter()
        .map(|item| Shift {
            transistor: item.transistor.clone(),
            device: item.device.clone(),
            polarity: item.polarity,
            dvth_v: dvth(&item.parameters, &item.placement),
        })
        .collect())
}

/// BSIM4's delvto is signed in the nMOS sense, so a pMOS shift that raises |Vth| subtracts.
pub fn delvto(nominal: f64, shift: &Shift) -> f64 {
    match shift.polarity {
        Polarity::Nmos => nominal + shift.dvth_v,
        Polarity::Pmos => nominal - shift.dvth_v,
    }
}

/// `@m.x1.x19.msky130_fd_pr__nfet_01v8[delvto]`: the model instance inside the kit's device
/// subcircuit, inside cell instance `instance`.
pub fn parameter(instance: &str, transistor: &str, device: &str) -> String {
    format!(
        "@m.{}.{}.m{}[delvto]",
        instance.to_ascii_lowercase(),
        transistor.to_ascii_lowercase(),
        device.to_ascii_lowercase()
    )
}

// ----------------------------------------------------------------------
// Loaded instances
// ----------------------------------------------------------------------

/// Instance parameters of a loaded circuit.
pub trait Instances {
    fn read(&mut self, parameter: &str) -> Result<f64>;
    fn alter(&mut self, parameter: &str, value: f64) -> Result<()>;
}

impl Instances for crate::spice::session::Session {
    fn read(&mut self, parameter: &str) -> Result<f64> {
        self.parameter(parameter)
    }

    fn alter(&mut self, parameter: &str, value: f64) -> Result<()> {
        self.command(&alter_command(parameter, value)).map(|_| ())
    }
}

/// The `alter` command for one value, printed so that it reads back exactly.
pub fn alter_command(parameter: &str, value: f64) -> String {
    format!("alter {parameter} = {value:e}")
}

/// One transistor's delvto before and after the shift.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Applied {
    pub transistor: String,
    pub device: String,
    pub parameter: String,
    pub nominal_v: f64,
    pub dvth_v: f64,
    pub delvto_v: f64,
}

fn read_back(instances: &mut dyn Instances, parameter: &str, expected: f64) -> Result<()> {
    let value = instances.read(parameter)?;
    if !((value - expected).abs() <= READ_BACK_TOLERANCE_V) {
        bail!("{parameter} reads back {value:e} V after it was set to {expected:e} V");
    }
    Ok(())
}

/// Reads each transistor's delvto as loaded.
pub fn nominals(instances: &mut dyn Instances, instance: &str, transistors: &[Transistor]) -> Result<Vec<(String, f64)>> {
    transistors
        .iter()
        .map(|transistor| {
            let path = parameter(instance, &transistor.name, &transistor.device);
            let value = instances.read(&path)?;
            Ok((path, value))
        })
        .collect()
}

/// Each transistor's delvto under its shift, from the nominals, without touching a circuit.
pub fn plan(instance: &str, shifts: &[Shift], nominals: &[(String, f64)]) -> Result<Vec<Applied>> {
    let mut planned = Vec::new();
    for shift in shifts {
        let path = parameter(instance, &shift.transistor, &shift.device);
        let Some((_, nominal)) = nominals.iter().find(|(known, _)| *known == path) else {
            bail!("no nominal delvto was read for {path}");
        };
        planned.push(Applied {
            transistor: shift.transistor.clone(),
            device: shift.device.clone(),
            parameter: path,
            nominal_v: *nominal,
            dvth_v: shift.dvth_v,
            delvto_v: delvto(*nominal, shift),
        });
    }
    Ok(planned)
}

/// Alters every transistor's delvto to nominal plus its shift and reads each back.
pub fn apply(
    instances: &mut dyn Instances,
    instance: &str,
    shifts: &[Shift],
    nominals: &[(String, f64)],
) -> Result<Vec<Applied>> {
    let planned = plan(instance, shifts, nominals)?;
    set(instances, &planned)?;
    Ok(planned)
}

/// Alters each planned delvto and reads it back.
pub fn set(instances: &mut dyn Instances, planned: &[Applied]) -> Result<()> {
    for item in planned {
        instances.alter(&item.parameter, item.delvto_v)?;
        read_back(instances, &item.parameter, item.delvto_v)?;
    }
    Ok(())
}

/// Sets every instance back to its nominal delvto and reads each back.
pub fn restore(instances: &mut dyn Instances, nominals: &[(String, f64)]) -> Result<()> {
    for (path, nominal) in nominals {
        instances.alter(path, *nominal)?;
        read_back(instances, path, *nominal)?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;

    struct Fake {
        values: BTreeMap<String, f64>,
        offset: f64,
        commands: Vec<String>,
    }

    impl Instances for Fake {
        fn read(&mut self, parameter: &str) -> Result<f64> {
            match self.values.get(parameter) {
                Some(value) => Ok(value + self.offset),
                None => bail!("no instance {parameter}"),
            }
        }

        fn alter(&mut self, parameter: &str, value: f64) -> Result<()> {
            self.commands.push(alter_command(parameter, value));
            self.values.insert(parameter.to_string(), value);
            Ok(())
        }
    }

    fn transistors() -> Vec<Transistor> {
        vec![
            Transistor { name: "X0".into(), device: "sky130_fd_pr__nfet_01v8".into(), width_m: 0.65e-6, length_m: 0.15e-6 },
            Transistor { name: "X1".into(), device: "sky130_fd_pr__pfet_01v8_hvt".into(), width_m: 1e-6, length_m: 0.15e-6 },
        ]
    }

    fn fake(offset: f64) -> Fake {
        let values = [
            ("@m.x1.x0.msky130_fd_pr__nfet_01v8[delvto]".to_string(), 0.0),
            ("@m.x1.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]".to_string(), -0.014),
        ]
        .into_iter()
        .collect();
        Fake { values, offset, commands: Vec::new() }
    }

    fn shifts() -> Vec<Shift> {
        vec![
            Shift { transistor: "X0".into(), device: "sky130_fd_pr__nfet_01v8".into(), polarity: Polarity::Nmos, dvth_v: 0.015 },
            Shift { transistor: "X1".into(), device: "sky130_fd_pr__pfet_01v8_hvt".into(), polarity: Polarity::Pmos, dvth_v: 0.045 },
        ]
    }

    #[test]
    fn dvth_by_hand() {
        let parameters = DeviceParameters { kvth0we: 0.004, web: 20.0, wec: 300.0 };
        let placement = Placement { sca: 3.5, scb: 0.003, scc: 6.0e-5 };
        // 0.004 * (3.5 + 0.06 + 0.018) = 0.014312
        assert!((dvth(&parameters, &placement) - 0.014312).abs() < 1e-15);
    }

    #[test]
    fn raising_shift_adds_for_nmos_and_subtracts_for_pmos() {
        let shifts = shifts();
        assert!((delvto(0.0, &shifts[0]) - 0.015).abs() < 1e-15);
        assert!((delvto(-0.014, &shifts[1]) - (-0.059)).abs() < 1e-15);
    }

    #[test]
    fn apply_reads_back_and_restore_returns_nominal() {
        let mut instances = fake(0.0);
        let nominals = nominals(&mut instances, "X1", &transistors()).unwrap();
        assert_eq!(nominals[1], ("@m.x1.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]".to_string(), -0.014));
        let applied = apply(&mut instances, "x1", &shifts(), &nominals).unwrap();
        assert!((applied[1].delvto_v - (-0.059)).abs() < 1e-15);
        assert_eq!(instances.commands[0], "alter @m.x1.x0.msky130_fd_pr__nfet_01v8[delvto] = 1.5e-2");
        restore(&mut instances, &nominals).unwrap();
        assert_eq!(instances.values["@m.x1.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]"], -0.014);
    }

    #[test]
    fn read_back_off_by_more_than_the_tolerance_fails() {
        let mut instances = fake(0.0);
        let nominals = nominals(&mut instances, "x1", &transistors()).unwrap();

        let mut drifting = fake(2e-12);
        let error = apply(&mut drifting, "x1", &shifts(), &nominals).unwrap_err().to_string();
        assert!(error.contains("reads back"), "{error}");
        let mut drifting = fake(-2e-12);
        assert!(restore(&mut drifting, &nominals).is_err());

        let mut close = fake(0.5e-12);
        assert!(apply(&mut close, "x1", &shifts(), &nominals).is_ok());
    }

    #[test]
    fn missing_nominal_or_instance_fails() {
        let mut instances = fake(0.0);
        let error = apply(&mut instances, "x1", &shifts(), &[]).unwrap_err().to_string();
        assert!(error.contains("no nominal delvto"), "{error}");
        assert!(nominals(&mut instances, "x2", &transistors()).is_err());
    }
}
