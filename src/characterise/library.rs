// ----------------------------------------------------------------------
// library.rs  Single-cell Liberty from measured states
// ----------------------------------------------------------------------

use anyhow::{bail, Context, Result};

use crate::liberty::{Group, Value};

use super::cell::{Cell, Direction};
use super::record::CellRecord;
use crate::timing::arcs;
use crate::timing::record::{ArcTables, TimingRecord};

// ----------------------------------------------------------------------
// Table templates
// ----------------------------------------------------------------------

// Yosys's abc (0.69) reads a table only where its template's index has the table's size: a
// template without an index crashes it, and one of another size aborts it. Each table size that a
// library holds therefore gets a template of its own, named by its size, and each table still
// gives its own index. merge joins the templates of its inputs.

/// Points an axis of a written table may hold.
pub const TABLE_POINTS: std::ops::RangeInclusive<usize> = 7..=12;

/// Ends of the templates' default index, in s and F; every table gives its own.
const TEMPLATE_SLEWS_S: (f64, f64) = (0.01e-9, 1.5e-9);
const TEMPLATE_LOADS_F: (f64, f64) = (0.5e-15, 0.2e-12);

pub fn delay_template(rows: usize, columns: usize) -> String {
    format!("delay_template_{rows}x{columns}")
}

pub fn power_template(rows: usize, columns: usize) -> String {
    format!("power_template_{rows}x{columns}")
}

fn log_axis(ends: (f64, f64), points: usize, unit: f64) -> String {
    let ratio = (ends.1 / ends.0).powf(1.0 / (points - 1) as f64);
    let values: Vec<f64> = (0..points).map(|index| significant(ends.0 * ratio.powi(index as i32) / unit)).collect();
    row_text(&values)
}

/// One lu_table_template and one power_lut_template for each table size of a timing record, in
/// the header's units, ordered by size.
pub fn templates_of(timing: &TimingRecord, time_unit_s: f64, capacitive_load_unit_f: f64) -> Result<Vec<Group>> {
    let mut sizes: Vec<(usize, usize)> = timing.arcs.iter().map(|tables| (tables.index_1.len(), tables.index_2.len())).collect();
    sizes.sort();
    sizes.dedup();
    if let Some((rows, columns)) = sizes.iter().find(|(rows, columns)| !TABLE_POINTS.contains(rows) || !TABLE_POINTS.contains(columns)) {
        bail!(
            "{} has a {rows} by {columns} table; templates are written for {} to {} points an axis",
            timing.cell,
            TABLE_POINTS.start(),
            TABLE_POINTS.end()
        );
    }
    Ok(table_templates(&sizes, time_unit_s, capacitive_load_unit_f))
}

/// One lu_table_template and one power_lut_template a size, in the header's units.
pub fn table_templates(sizes: &[(usize, usize)], time_unit_s: f64, capacitive_load_unit_f: f64) -> Vec<Group> {
    let mut groups = Vec::new();
    for (kind, variable_1, name) in [
        ("lu_table_template", "input_net_transition", delay_template as fn(usize, usize) -> String),
        ("power_lut_template", "input_transition_time", power_template as fn(usize, usize) -> String),
    ] {
        for &(rows, columns) in sizes {
            {
                let mut group = Group::new(kind, vec![Value::bare(name(rows, columns))]);
                group.push_simple("variable_1", Value::bare(variable_1));
                group.push_simple("variable_2", Value::bare("total_output_net_capacitance"));
                group.push_complex("index_1", vec![Value::quoted(log_axis(TEMPLATE_SLEWS_S, rows, time_unit_s))]);
                group.push_complex("index_2", vec![Value::quoted(log_axis(TEMPLATE_LOADS_F, columns, capacitive_load_unit_f))]);
                groups.push(group);
            }
        }
    }
    groups
}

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

fn row_text(values: &[f64]) -> String {
    values.iter().map(|value| crate::liberty::ast::format_number(*value)).collect::<Vec<_>>().join(", ")
}

/// One NLDM table over the arc's own index, naming the template of its size.
fn table(kind: &str, template: fn(usize, usize) -> String, tables: &ArcTables, values: &[Vec<f64>]) -> Result<Group> {
    let (rows, columns) = (tables.index_1.len(), tables.index_2.len());
    if values.len() != rows || values.iter().any(|row| row.len() != columns) {
        bail!("{kind} from {} does not fit its {rows} by {columns} index", tables.arc.related_pin);
    }
    if !TABLE_POINTS.contains(&rows) || !TABLE_POINTS.contains(&columns) {
        bail!(
            "{kind} from {} is {rows} by {columns}; templates are written for {} to {} points an axis",
            tables.arc.related_pin,
            TABLE_POINTS.start(),
            TABLE_POINTS.end()
        );
    }
    let template = template(rows, columns);
    if let Some(bad) = values.iter().flatten().find(|value| !value.is_finite()) {
        bail!("{kind} from {} holds {bad}", tables.arc.related_pin);
    }
    let mut group = Group::new(kind, vec![Value::bare(template)]);
    group.push_complex("index_1", vec![Value::quoted(row_text(&tables.index_1))]);
    group.push_complex("index_2", vec![Value::quoted(row_text(&tables.index_2))]);
    group.push_complex("values", values.iter().map(|row| Value::quoted(row_text(row))).collect());
    Ok(group)
}

/// The output pin's timing and internal_power groups, one of each an arc. The sense written is
/// checked against the function once more, so a record from another description fails.
fn arc_groups(cell: &Cell, output: &str, timing: &TimingRecord) -> Result<Vec<Group>> {
    let function_text = cell
        .pins
        .iter()
        .find(|pin| pin.name == output)
        .and_then(|pin| pin.function.clone())
        .with_context(|| format!("{} output {output} has no function", cell.name))?;
    let function = crate::liberty::expr::parse(&function_text).map_err(|error| anyhow::anyhow!("{}: {error}", cell.name))?;
    let inputs: Vec<String> = cell.inputs().iter().map(|pin| pin.name.clone()).collect();
    let mut groups = Vec::new();
    for tables in timing.arcs.iter().filter(|tables| tables.arc.output == output) {
        let arc = &tables.arc;
        arcs::check_sense(&function, &inputs, &arc.related_pin, arc.sense)
            .with_context(|| format!("{} timing record", cell.name))?;
        let mut group = Group::new("timing", Vec::new());
        group.push_group(table("cell_fall", delay_template, tables, &tables.cell_fall)?);
        group.push_group(table("cell_rise", delay_template, tables, &tables.cell_rise)?);
        group.push_group(table("fall_transition", delay_template, tables, &tables.fall_transition)?);
        group.push_group(table("rise_transition", delay_template, tables, &tables.rise_transition)?);
        group.push_simple("related_pin", Value::quoted(&arc.related_pin));
        group.push_simple("timing_sense", Value::bare(arc.sense.liberty()));
        group.push_simple("timing_type", Value::bare(&arc.timing_type));
        groups.push(group);

        let mut power = Group::new("internal_power", Vec::new());
        power.push_group(table("fall_power", power_template, tables, &tables.fall_power)?);
        power.push_group(table("rise_power", power_template, tables, &tables.rise_power)?);
        power.push_simple("related_pin", Value::quoted(&arc.related_pin));
        groups.push(power);
    }
    let related: Vec<&str> = groups.iter().filter_map(|group| group.attribute("related_pin").map(|value| value.text())).collect();
    for input in function.variables() {
        if !related.contains(&input.as_str()) {
            bail!("{} output {output}: the timing record has no arc from {input}", cell.name);
        }
    }
    Ok(groups)
}

/// The cell group: area, leakage, clock gating, storage, supply pins and pins, and the output's
/// arcs for a cell without storage.
pub fn cell_group(cell: &Cell, area: f64, record: &CellRecord) -> Result<Group> {
    cell_group_with(cell, area, record, None)
}

pub fn cell_group_with(cell: &Cell, area: f64, record: &CellRecord, timing: Option<&TimingRecord>) -> Result<Group> {
    if let Some(timing) = timing {
        if timing.cell != cell.name || timing.scenario != record.scenario {
            bail!(
                "timing record of {} {} given for {} {}",
                timing.cell,
                timing.scenario,
                cell.name,
                record.scenario
            );
        }
    }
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
        let mut arcs_of_output = Vec::new();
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
                if let Some(timing) = timing {
                    arcs_of_output = arc_groups(cell, &pin.name, timing)?;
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
        for arc in arcs_of_output {
            signal.push_group(arc);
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
