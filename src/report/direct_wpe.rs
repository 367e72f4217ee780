// ----------------------------------------------------------------------
// direct_wpe.rs  Scenario shifts written into direct decks
// ----------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};

use super::direct::{self, Alter, Alterations, Measured, Probe, Setup};
use crate::characterise::record::CellRecord;
use crate::spice::netlist::{self, Transistor};
use crate::wpe::scenario::{Polarity, Scenario};

/// Prefix of every deck parameter, kept apart from the kit's own names.
const PREFIX: &str = "wpe";

// ----------------------------------------------------------------------
// Names
// ----------------------------------------------------------------------

/// `@m.x1.x19.msky130_fd_pr__nfet_01v8[delvto]`: the model instance inside the kit's device
/// subcircuit, inside cell instance `instance`.
pub fn delvto_name(instance: usize, transistor: &str, device: &str) -> String {
    format!("@m.x{instance}.{}.m{}[delvto]", transistor.to_ascii_lowercase(), device.to_ascii_lowercase())
}

/// Short parameter key of a kit name: the part after its last `__`, in lower case.
fn key(name: &str) -> Result<String> {
    let tail = name.rsplit("__").next().unwrap_or(name).to_ascii_lowercase();
    if tail.is_empty() || !tail.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("{name} gives no usable deck parameter name");
    }
    Ok(tail)
}

/// `+` for nMOS and `-` for pMOS, because BSIM4's delvto is signed in the nMOS sense.
pub fn raising_sign(polarity: Polarity) -> char {
    match polarity {
        Polarity::Nmos => '+',
        Polarity::Pmos => '-',
    }
}

// ----------------------------------------------------------------------
// Scenario alters
// ----------------------------------------------------------------------

/// Every transistor of each cell named by `probes`, read from the kit netlist in place.
pub fn read_transistors(netlist_path: &Path, probes: &[Probe]) -> Result<BTreeMap<String, Vec<Transistor>>> {
    let mut transistors = BTreeMap::new();
    for probe in probes {
        if !transistors.contains_key(&probe.cell) {
            let subcircuit = netlist::read_subcircuit(netlist_path, &probe.cell)?;
            transistors.insert(probe.cell.clone(), subcircuit.transistors()?);
        }
    }
    Ok(transistors)
}

/// The scenario's raw numbers as deck parameters, and for each probe's instance one
/// delvto alter a transistor of the polarities in `shifted`. ngspice evaluates
/// dVth = KVTH0WE (SCA + WEB SCB + WEC SCC) from them. A transistor without values, or a
/// device type without parameters, fails here, before any run.
pub fn scenario_alterations(
    scenario: &Scenario,
    probes: &[Probe],
    transistors: &BTreeMap<String, Vec<Transistor>>,
    shifted: &[Polarity],
) -> Result<Alterations> {
    if shifted.is_empty() {
        bail!("no polarity to shift under scenario {}", scenario.name);
    }

    // Values of every cell
    let mut devices: BTreeMap<String, String> = BTreeMap::new();
    let mut cells: BTreeMap<String, String> = BTreeMap::new();
    let mut device_groups: BTreeMap<String, Vec<(String, f64)>> = BTreeMap::new();
    let mut transistor_groups: Vec<Vec<(String, f64)>> = Vec::new();
    let mut expressions: BTreeMap<(String, String), (Polarity, String)> = BTreeMap::new();
    for probe in probes {
        if cells.contains_key(&probe.cell) {
            continue;
        }
        let cell_key = key(&probe.cell)?;
        if let Some((other, _)) = cells.iter().find(|(_, known)| **known == cell_key) {
            bail!("cells {other} and {} share the deck parameter name {cell_key}", probe.cell);
        }
        cells.insert(probe.cell.clone(), cell_key.clone());

        let cell_transistors =
            transistors.get(&probe.cell).with_context(|| format!("no transistors read for {}", probe.cell))?;
        let assigned = scenario
            .assign(&probe.cell, cell_transistors)
            .with_context(|| format!("scenario file {}", scenario.path.display()))?;
        for item in assigned {
            let device_key = key(&item.device)?;
            if let Some((other, _)) = devices.iter().find(|(name, known)| **known == device_key && **name != item.device) {
                bail!("device types {other} and {} share the deck parameter name {device_key}", item.device);
            }
            devices.insert(item.device.clone(), device_key.clone());
            let device_name = |what: &str| format!("{PREFIX}_{what}_{device_key}");
            device_groups.entry(item.device.clone()).or_insert_with(|| {
                vec![
                    (device_name("kvth0we"), item.parameters.kvth0we),
                    (device_name("web"), item.parameters.web),
                    (device_name("wec"), item.parameters.wec),
                ]
            });

            let transistor_key = key(&item.transistor)?;
            let own_name = |what: &str| format!("{PREFIX}_{what}_{cell_key}_{transistor_key}");
            transistor_groups.push(vec![
                (own_name("sca"), item.placement.sca),
                (own_name("scb"), item.placement.scb),
                (own_name("scc"), item.placement.scc),
            ]);
            let expression = format!(
                "{}*({}+{}*{}+{}*{})",
                device_name("kvth0we"),
                own_name("sca"),
                device_name("web"),
                own_name("scb"),
                device_name("wec"),
                own_name("scc")
            );
            expressions.insert((probe.cell.clone(), item.transistor.to_ascii_lowercase()), (item.polarity, expression));
        }
    }

    // Alters of each instance
    let mut instances = Vec::new();
    for (index, probe) in probes.iter().enumerate() {
        let mut alters = Vec::new();
        for transistor in &transistors[&probe.cell] {
            let (polarity, expression) = &expressions[&(probe.cell.clone(), transistor.name.to_ascii_lowercase())];
            if shifted.contains(polarity) {
                alters.push(Alter {
                    parameter: delvto_name(index + 1, &transistor.name, &transistor.device),
                    sign: raising_sign(*polarity),
                    expression: expression.clone(),
                });
            }
        }
        instances.push(alters);
    }

    let mut parameters: Vec<Vec<(String, f64)>> = device_groups.into_values().collect();
    parameters.extend(transistor_groups);
    Ok(Alterations { parameters, instances })
}

/// Direct figures of `probes` with the scenario's shift on the polarities in `shifted`.
pub fn measure_scenario(
    folder: &Path,
    setup: &Setup,
    name: &str,
    probes: &[Probe],
    scenario: &Scenario,
    shifted: &[Polarity],
) -> Result<Vec<Measured>> {
    let transistors = read_transistors(&setup.netlist, probes)?;
    let alterations = scenario_alterations(scenario, probes, &transistors, shifted)?;
    direct::measure_with(folder, setup, name, probes, &alterations)
}

/// One state of a cell, set by its transient and taken at the operating point, with only
/// `polarity` of the scenario shifted. Two `ngspice -b` runs in `folder`. The currents
/// are keyed and signed like a record's (VPWR, VPB, VGND, VNB and each input).
pub fn measure_one_polarity(
    folder: &Path,
    setup: &Setup,
    probe: &Probe,
    scenario: &Scenario,
    polarity: Polarity,
) -> Result<Measured> {
    let name = format!("{} {} {} only", probe.cell, scenario.name, polarity.name());
    let mut measured = measure_scenario(folder, setup, &name, std::slice::from_ref(probe), scenario, &[polarity])?;
    measured.pop().context("the direct run returned no figures")
}

// ----------------------------------------------------------------------
// Records against the scenario file
// ----------------------------------------------------------------------

fn same_file(recorded: &str, given: &Path) -> bool {
    if Path::new(recorded) == given {
        return true;
    }
    match (std::fs::canonicalize(recorded), std::fs::canonicalize(given)) {
        (Ok(first), Ok(second)) => first == second,
        _ => false,
    }
}

/// Fails, naming each field, when the record was not made with the scenario file given.
/// The hash compared is the one computed from the file now.
pub fn check_record(record: &CellRecord, scenario: &Scenario) -> Result<()> {
    let mut differences = Vec::new();
    if record.scenario != scenario.name {
        differences.push(format!("scenario name {} differs from {} of the file given", record.scenario, scenario.name));
    }
    match &record.scenario_file {
        None => differences.push("no scenario file is recorded".to_string()),
        Some(file) if !same_file(file, &scenario.path) => differences.push(format!(
            "scenario file {file} differs from the file given, {}",
            scenario.path.display()
        )),
        Some(_) => {}
    }
    match &record.scenario_sha256 {
        None => differences.push("no scenario SHA-256 is recorded".to_string()),
        Some(hash) if !hash.eq_ignore_ascii_case(&scenario.sha256) => differences.push(format!(
            "scenario SHA-256 {hash} differs from {} of the file given",
            scenario.sha256
        )),
        Some(_) => {}
    }
    if !differences.is_empty() {
        bail!("record of {}: {}", record.cell, differences.join(", "));
    }
    Ok(())
}

/// Fails when a record made under a scenario is given without one.
pub fn check_nominal(record: &CellRecord) -> Result<()> {
    if record.scenario != "nominal" {
        bail!("record of {} was made under scenario {}, so it needs --scenario", record.cell, record.scenario);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const SCENARIO: &str = r#"
name = "demo"
description = "Constructed for a test."

[device.sky130_fd_pr__nfet_01v8]
kvth0we = 0.004
web = 20.0
wec = 300.0

[device.sky130_fd_pr__pfet_01v8_hvt]
kvth0we = 0.012
web = 25.0
wec = 400.0

[cell.demo_inv.transistor.X0]
sca = 3.5
scb = 0.003
scc = 6.0e-5

[cell.demo_inv.pmos]
sca = 2.0
scb = 0.002
scc = 2.0e-5
"#;

    fn scenario(text: &str) -> Scenario {
        Scenario::parse(text, Path::new("demo.toml")).unwrap()
    }

    fn transistors() -> BTreeMap<String, Vec<Transistor>> {
        let list = vec![
            Transistor { name: "X0".into(), device: "sky130_fd_pr__nfet_01v8".into(), width_m: 0.65e-6, length_m: 0.15e-6 },
            Transistor { name: "X1".into(), device: "sky130_fd_pr__pfet_01v8_hvt".into(), width_m: 1e-6, length_m: 0.15e-6 },
        ];
        [("demo_inv".to_string(), list)].into_iter().collect()
    }

    fn probe(high: bool) -> Probe {
        let vector: BTreeMap<String, bool> = [("A".to_string(), high)].into_iter().collect();
        Probe {
            cell: "demo_inv".into(),
            when: if high { "A" } else { "!A" }.into(),
            inputs: vec!["A".into()],
            output: "Y".into(),
            output_high: !high,
            sequence: vec![vector],
            voltage: 1.8,
            temperature: 25.0,
            step_time_s: 20e-9,
            edge_time_s: 0.1e-9,
        }
    }

    #[test]
    fn kit_names_and_signs() {
        assert_eq!(delvto_name(1, "X19", "sky130_fd_pr__nfet_01v8"), "@m.x1.x19.msky130_fd_pr__nfet_01v8[delvto]");
        assert_eq!(key("sky130_fd_pr__special_nfet_01v8").unwrap(), "special_nfet_01v8");
        assert_eq!(key("sky130_fd_sc_hd__dfrtp_1").unwrap(), "dfrtp_1");
        assert!(key("demo cell").is_err());
        assert_eq!(raising_sign(Polarity::Nmos), '+');
        assert_eq!(raising_sign(Polarity::Pmos), '-');
    }

    #[test]
    fn raw_numbers_and_one_alter_a_transistor() {
        let probes = [probe(true), probe(false)];
        let alterations = scenario_alterations(&scenario(SCENARIO), &probes, &transistors(), &[Polarity::Nmos, Polarity::Pmos]).unwrap();
        let names: Vec<&str> = alterations.parameters.iter().flatten().map(|(name, _)| name.as_str()).collect();
        assert_eq!(
            names,
            [
                "wpe_kvth0we_nfet_01v8", "wpe_web_nfet_01v8", "wpe_wec_nfet_01v8",
                "wpe_kvth0we_pfet_01v8_hvt", "wpe_web_pfet_01v8_hvt", "wpe_wec_pfet_01v8_hvt",
                "wpe_sca_demo_inv_x0", "wpe_scb_demo_inv_x0", "wpe_scc_demo_inv_x0",
                "wpe_sca_demo_inv_x1", "wpe_scb_demo_inv_x1", "wpe_scc_demo_inv_x1",
            ]
        );
        // Raw numbers only, the X1 values from the cell's pMOS set
        let values: Vec<Vec<f64>> =
            alterations.parameters.iter().map(|group| group.iter().map(|(_, value)| *value).collect()).collect();
        assert_eq!(values, [[0.004, 20.0, 300.0], [0.012, 25.0, 400.0], [3.5, 0.003, 6.0e-5], [2.0, 0.002, 2.0e-5]]);

        assert_eq!(alterations.instances.len(), 2);
        let second = &alterations.instances[1];
        assert_eq!(second.len(), 2);
        assert_eq!(second[0].parameter, "@m.x2.x0.msky130_fd_pr__nfet_01v8[delvto]");
        assert_eq!(second[0].sign, '+');
        assert_eq!(
            second[0].expression,
            "wpe_kvth0we_nfet_01v8*(wpe_sca_demo_inv_x0+wpe_web_nfet_01v8*wpe_scb_demo_inv_x0+wpe_wec_nfet_01v8*wpe_scc_demo_inv_x0)"
        );
        assert_eq!(second[1].parameter, "@m.x2.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]");
        assert_eq!(second[1].sign, '-');
    }

    #[test]
    fn one_polarity_leaves_the_other_out() {
        let probes = [probe(true)];
        let only_p = scenario_alterations(&scenario(SCENARIO), &probes, &transistors(), &[Polarity::Pmos]).unwrap();
        assert_eq!(only_p.instances[0].len(), 1);
        assert_eq!(only_p.instances[0][0].sign, '-');
        let only_n = scenario_alterations(&scenario(SCENARIO), &probes, &transistors(), &[Polarity::Nmos]).unwrap();
        assert_eq!(only_n.instances[0].len(), 1);
        assert_eq!(only_n.instances[0][0].sign, '+');
        assert!(scenario_alterations(&scenario(SCENARIO), &probes, &transistors(), &[]).is_err());
    }

    #[test]
    fn missing_transistor_or_device_type_fails() {
        let probes = [probe(true)];
        let text = SCENARIO.replace("[cell.demo_inv.pmos]", "[cell.demo_inv.transistor.X9]");
        let error = format!("{:#}", scenario_alterations(&scenario(&text), &probes, &transistors(), &[Polarity::Nmos]).unwrap_err());
        assert!(error.contains("X9"), "{error}");

        let text = SCENARIO.replace("[cell.demo_inv.transistor.X0]", "[cell.demo_inv.transistor.X1]");
        let error = format!("{:#}", scenario_alterations(&scenario(&text), &probes, &transistors(), &[Polarity::Pmos]).unwrap_err());
        assert!(error.contains("no values for demo_inv X0"), "{error}");

        let text = SCENARIO.replace("[device.sky130_fd_pr__pfet_01v8_hvt]", "[device.sky130_fd_pr__pfet_01v8]");
        let error = format!("{:#}", scenario_alterations(&scenario(&text), &probes, &transistors(), &[Polarity::Nmos]).unwrap_err());
        assert!(error.contains("no parameters for device type sky130_fd_pr__pfet_01v8_hvt"), "{error}");

        let error = scenario_alterations(&scenario(SCENARIO), &probes, &BTreeMap::new(), &[Polarity::Nmos]).unwrap_err();
        assert!(error.to_string().contains("no transistors read for demo_inv"), "{error}");
    }
}
