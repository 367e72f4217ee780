// ----------------------------------------------------------------------
// record.rs   Measured leakage record of one cell and scenario
// ----------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};

use super::capacitance::{Edge, Measured, Method};

/// Everything measured for one cell in one scenario, written next to its Liberty file.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CellRecord {
    pub cell: String,
    pub scenario: String,
    /// Scenario file and the SHA-256 of its bytes, as read when the record was written.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub scenario_file: Option<String>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub scenario_sha256: Option<String>,
    /// Each transistor's delvto as loaded and as altered for the scenario.
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub shifts: Vec<crate::wpe::shift::Applied>,
    pub corner: Corner,
    /// Model file and section loaded into ngspice.
    pub models: String,
    pub section: String,
    /// Kit netlist the subcircuit was taken from.
    pub netlist: String,
    pub ngspice: String,
    /// The header's leakage_power_unit, as written (e.g. "1nW").
    pub leakage_power_unit: String,
    /// Liberty name of the output that shows the stored value.
    pub output: String,
    /// A cell without a storage group, whose `stored` values are its output values.
    #[serde(default)]
    pub combinational: bool,
    pub inputs: Vec<String>,
    pub step_time_s: f64,
    pub edge_time_s: f64,
    pub states: Vec<StateRecord>,
    /// Mean of the states' values, in leakage_power_unit.
    pub cell_leakage_power: f64,
    /// The header's capacitive_load_unit, as one word (e.g. "1pf").
    pub capacitive_load_unit: String,
    /// Pin capacitance on the kit's layout extracted with capacitance, as written to Liberty.
    pub capacitance: Capacitance,
    /// The same pins measured in the same way on the plain netlist, at nominal only, for the kit
    /// report's comparison; never written to Liberty.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub plain_capacitance: Option<Capacitance>,
    /// Every state's leakage on the extracted netlist, in the order of `states`, for the
    /// extracted-netlist study only; never written to Liberty.
    pub extracted_states: Vec<ExtractedState>,
}

/// One state's leakage on the extracted netlist, settled in the same way as on the plain one.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ExtractedState {
    pub when: String,
    /// Branch currents as in `StateRecord::currents`, in A.
    pub currents: BTreeMap<String, f64>,
    /// Power delivered by VPWR, VPB and the inputs held high, in W.
    pub power_w: f64,
    /// power_w in leakage_power_unit, rounded to six significant digits.
    pub value: f64,
    /// Output voltage at the end of the sequence and at the end of the hold.
    pub output_v: [f64; 2],
    /// Settle windows used.
    pub windows: usize,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub voltage: f64,
    pub temperature: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct StateRecord {
    /// Liberty when string, inputs in pin order, then the output that shows a stored value.
    pub when: String,
    pub inputs: BTreeMap<String, bool>,
    /// Stored value, or the output level of a cell without storage.
    pub stored: bool,
    /// Input vectors from power-up, one a step; the first is the power-up vector.
    pub sequence: Vec<BTreeMap<String, bool>>,
    /// Branch currents as ngspice reports them (positive from the + node through
    /// the source), in A: VPWR, VPB, VGND, VNB and one entry per input pin.
    pub currents: BTreeMap<String, f64>,
    /// Power delivered by VPWR, VPB and the inputs held high, in W.
    pub power_w: f64,
    /// power_w in leakage_power_unit, rounded to six significant digits.
    pub value: f64,
    /// Output voltage at the end of the sequence and at the end of the hold.
    pub output_v: [f64; 2],
    pub windows: Vec<Window>,
}

/// One settle window: a fresh transient to `stop_s`, averaged over its last tenth.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Window {
    pub stop_s: f64,
    pub points: usize,
    pub power_w: f64,
    pub currents: BTreeMap<String, f64>,
}

/// Input pin capacitance, each edge taken as charge over swing on a ramp of the pin.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Capacitance {
    /// How each pin's state was picked.
    pub rule: String,
    /// Ramp from 0 to 100 % of the supply, one step after the state's last vector.
    pub ramp_time_s: f64,
    /// Settling after the ramp, inside the integral.
    pub settle_time_s: f64,
    pub max_step_s: f64,
    /// Netlist file whose subcircuit the pins were measured on.
    pub netlist: String,
    /// Each measured device's delvto as loaded and as altered for the scenario. On the
    /// extracted netlist these are the extracted devices, each with the shift of the kit
    /// instance that the device map pairs it with.
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub shifts: Vec<crate::wpe::shift::Applied>,
    pub pins: Vec<PinCapacitance>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise: EdgeCapacitance,
    pub fall: EdgeCapacitance,
    /// Mean of the rise and fall values, in capacitive_load_unit.
    pub capacitance: f64,
}

/// One edge of one pin: the state it starts from and what was measured.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct EdgeCapacitance {
    /// When string of the state before the edge.
    pub when: String,
    pub inputs: BTreeMap<String, bool>,
    pub stored: bool,
    /// Output level before the edge.
    pub output_high: bool,
    pub method: Method,
    /// Input vectors from power-up to the state; the ramp follows one step after the last.
    pub sequence: Vec<BTreeMap<String, bool>>,
    pub measured: Measured,
    /// capacitance_f in capacitive_load_unit, rounded to six significant digits.
    pub value: f64,
}

impl Capacitance {
    pub fn pin(&self, name: &str) -> Option<&PinCapacitance> {
        self.pins.iter().find(|pin| pin.pin == name)
    }
}

impl PinCapacitance {
    pub fn edge(&self, edge: Edge) -> &EdgeCapacitance {
        match edge {
            Edge::Rise => &self.rise,
            Edge::Fall => &self.fall,
        }
    }
}

impl CellRecord {
    pub fn read(path: &Path) -> Result<CellRecord> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("reading record {}", path.display()))?;
        serde_json::from_str(&text).with_context(|| format!("parsing record {}", path.display()))
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        let text = serde_json::to_string_pretty(self)?;
        std::fs::write(path, text + "\n").with_context(|| format!("writing {}", path.display()))
    }
}
