// ----------------------------------------------------------------------
// library.rs  Single-cell Liberty from measured states
// ----------------------------------------------------------------------

use anyhow::{bail, Result};

use crate::liberty::{Group, Value};

use super::cell::{Cell, Direction};
use super::record::CellRecord;

/// Per-cell files must stay under this size.
pub const MAX_FILE_BYTES: usize = 50 * 1024;

/// Rounds to six significant digits.
pub fn significant(value: f64) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let text = format!("{value:.5e}");
    text.parse().unwrap_or(value)
}

/// Mean of the state values, each state equally likely.
pub fn mean(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("no leakage states to average");
    }
    Ok(significant(values.iter().sum::<f64>() / values.len() as f64))
}

/// The cell group: area, leakage, clock gating, storage, supply pins and pins.
pub fn cell_group(cell: &Cell, area: f64, record: &CellRecord) -> Result<Group> {
    let mut group = Group::new("cell", vec![Value::quoted(&cell.name)]);
    group.push_simple("area", Value::number(significant(area)));
    group.push_simple("cell_leakage_power", Value::number(record.cell_leakage_power));
    if let Some(kind) = &cell.clock_gating_integrated_cell {
        group.push_simple("clock_gating_integrated_cell", Value::quoted(kind));
    }

    for state in &record.states {
        let mut leakage = Group::new("leakage_power", Vec::new());
        leakage.push_simple("related_pg_pin", Value::quoted("VPWR"));
        leakage.push_simple("value", Value::number(state.value));
        leakage.push_simple("when", Value::quoted(&state.when));
        group.push_group(leakage);
    }

    if let Some(storage) = &cell.storage {
        group.push_group(storage.clone());
    }

    for pg_pin in &cell.pg_pins {
        let mut supply = Group::new("pg_pin", vec![Value::quoted(&pg_pin.name)]);
        supply.push_simple("pg_type", Value::bare(&pg_pin.pg_type));
        if let Some(bias) = &pg_pin.related_bias_pin {
            supply.push_simple("related_bias_pin", Value::quoted(bias));
        }
        supply.push_simple("voltage_name", Value::quoted(&pg_pin.name));
        group.push_group(supply);
    }

    for pin in &cell.pins {
        let mut signal = Group::new("pin", vec![Value::quoted(&pin.name)]);
        if let Some(role) = pin.clock_gate {
            signal.push_simple(role.attribute(), Value::bare("true"));
        }
        let mut rise_capacitance = None;
        match pin.direction {
            Direction::Input => {
                let [capacitance, rise, fall] = input_capacitance(record, &pin.name)?;
                rise_capacitance = Some(rise);
                signal.push_simple("capacitance", Value::number(capacitance));
                if pin.clock {
                    signal.push_simple("clock", Value::bare("true"));
                }
                signal.push_simple("direction", Value::bare("input"));
                signal.push_simple("fall_capacitance", Value::number(fall));
            }
            Direction::Output => {
                signal.push_simple("direction", Value::bare("output"));
                match &pin.state_function {
                    Some(function) => signal.push_simple("state_function", Value::quoted(function)),
                    None => signal.push_simple("function", Value::quoted(pin.function.as_deref().unwrap_or(""))),
                }
            }
            Direction::Internal => {
                signal.push_simple("direction", Value::bare("internal"));
                signal.push_simple("internal_node", Value::quoted(pin.internal_node.as_deref().unwrap_or("")));
            }
        }
        signal.push_simple("related_ground_pin", Value::quoted("VGND"));
        signal.push_simple("related_power_pin", Value::quoted("VPWR"));
        if let Some(rise) = rise_capacitance {
            signal.push_simple("rise_capacitance", Value::number(rise));
        }
        group.push_group(signal);
    }
    for measured in &record.capacitance.pins {
        if !cell.inputs().iter().any(|pin| pin.name == measured.pin) {
            bail!("{}: the record gives a capacitance for {}, which is not an input", cell.name, measured.pin);
        }
    }
    Ok(group)
}

/// Mean, rise and fall capacitance of an input pin. A pin without them is refused, because
/// OpenSTA reads a missing capacitance as 0 without a warning.
fn input_capacitance(record: &CellRecord, pin: &str) -> Result<[f64; 3]> {
    let Some(measured) = record.capacitance.pin(pin) else {
        bail!("{}: input pin {pin} has no capacitance in the record", record.cell);
    };
    let values = [measured.capacitance, measured.rise.value, measured.fall.value];
    if let Some(bad) = values.iter().find(|value| !(value.is_finite() && **value > 0.0)) {
        bail!("{}: input pin {pin} has capacitance {bad}, which is not positive", record.cell);
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn six_significant_digits() {
        assert_eq!(significant(0.0239123456), 0.0239123);
        assert_eq!(significant(23.9123456e-12), 23.9123e-12);
        assert_eq!(significant(-1.23456789), -1.23457);
        assert_eq!(significant(0.0), 0.0);
    }

    #[test]
    fn mean_of_states() {
        assert_eq!(mean(&[1.0, 2.0, 4.0]).unwrap(), 2.33333);
        assert_eq!(mean(&[4.0, 2.0, 1.0]).unwrap(), 2.33333);
        assert!(mean(&[]).is_err());
    }
}
