// ----------------------------------------------------------------------
// record.rs   Measured tables of one support cell and case
// ----------------------------------------------------------------------

use std::path::Path;

use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};

use super::arcs::Arc;

/// Every table of one cell in one case, in the library's units, as the writer takes them.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct TimingRecord {
    pub cell: String,
    pub scenario: String,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub scenario_sha256: Option<String>,
    /// Extracted netlist, device models and section, as loaded
    pub netlist: String,
    pub models: String,
    pub section: String,
    pub ngspice: String,
    /// The measuring rule, as it enters every cache key
    pub method: String,
    /// Header units the tables are written in (e.g. "1ns", "1pf", "1pJ")
    pub time_unit: String,
    pub capacitive_load_unit: String,
    pub energy_unit: String,
    /// Each instance's delvto as loaded and as altered for the scenario, on the first instance
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub shifts: Vec<crate::wpe::shift::Applied>,
    pub arcs: Vec<ArcTables>,
    /// Transients of this case, run and taken from the cache
    pub runs_simulated: usize,
    pub runs_cached: usize,
}

/// One arc's tables over input transition (index_1) by output load (index_2). `rise` and `fall`
/// name the output edge, as Liberty does.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ArcTables {
    pub arc: Arc,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
    pub rise_power: Vec<Vec<f64>>,
    pub fall_power: Vec<Vec<f64>>,
    /// Points added to the kit's index by the between-point rule
    pub added_index_1: usize,
    pub added_index_2: usize,
    pub between: Between,
}

/// The between-point look-up against ngspice on the final grid.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Between {
    /// Points off the grid that were simulated and looked up, each in four tables
    pub points: usize,
    /// Largest look-up error over the bound of 5 % or 2 ps, and where it fell. A scenario
    /// simulates no point between grid points, so its record leaves the figures out.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub worst_ratio: Option<f64>,
    pub worst_table: String,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub worst_index_1: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub worst_index_2: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub worst_measured: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub worst_looked_up: Option<f64>,
    /// Points still over the bound once an axis reached its cap
    pub misses: usize,
}

impl Between {
    /// A scenario's summary, which simulates no point between grid points.
    pub fn not_checked() -> Between {
        Between {
            points: 0,
            worst_ratio: None,
            worst_table: "not checked: a scenario is measured on the nominal grid".to_string(),
            worst_index_1: None,
            worst_index_2: None,
            worst_measured: None,
            worst_looked_up: None,
            misses: 0,
        }
    }
}

impl TimingRecord {
    pub fn read(path: &Path) -> Result<TimingRecord> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading timing record {}", path.display()))?;
        serde_json::from_str(&text).with_context(|| format!("parsing timing record {}", path.display()))
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        if let Some(parent) = path.parent() {
            std::fs::create_dir_all(parent)?;
        }
        let partial = path.with_extension("json.partial");
        std::fs::write(&partial, serde_json::to_string_pretty(self)? + "\n")?;
        std::fs::rename(&partial, path).with_context(|| format!("writing {}", path.display()))
    }
}
