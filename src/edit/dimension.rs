// ----------------------------------------------------------------------
// dimension.rs  Dimension of every Liberty attribute and variable
// ----------------------------------------------------------------------

use std::fmt;

use super::subset::glob_match;

// ----------------------------------------------------------------------
// Base units and dimensions
// ----------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Base {
    Time,
    Capacitance,
    Voltage,
    Current,
    Resistance,
    LeakagePower,
}

impl Base {
    pub const ALL: [Base; 6] = [
        Base::Time,
        Base::Capacitance,
        Base::Voltage,
        Base::Current,
        Base::Resistance,
        Base::LeakagePower,
    ];

    pub fn index(self) -> usize {
        self as usize
    }

    pub fn name(self) -> &'static str {
        match self {
            Base::Time => "time",
            Base::Capacitance => "capacitance",
            Base::Voltage => "voltage",
            Base::Current => "current",
            Base::Resistance => "resistance",
            Base::LeakagePower => "leakage power",
        }
    }

    /// Header attribute that holds the library's unit.
    pub fn header_attribute(self) -> &'static str {
        match self {
            Base::Time => "time_unit",
            Base::Capacitance => "capacitive_load_unit",
            Base::Voltage => "voltage_unit",
            Base::Current => "current_unit",
            Base::Resistance => "pulling_resistance_unit",
            Base::LeakagePower => "leakage_power_unit",
        }
    }

    /// SI symbol as Liberty spells it in unit strings.
    pub fn symbol(self) -> &'static str {
        match self {
            Base::Time => "s",
            Base::Capacitance => "f",
            Base::Voltage => "V",
            Base::Current => "A",
            Base::Resistance => "ohm",
            Base::LeakagePower => "W",
        }
    }
}

/// Powers of the six base units, in the order of `Base::ALL`.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Dimension(pub [i8; 6]);

pub const NONE: Dimension = Dimension([0, 0, 0, 0, 0, 0]);
pub const TIME: Dimension = Dimension([1, 0, 0, 0, 0, 0]);
pub const CAPACITANCE: Dimension = Dimension([0, 1, 0, 0, 0, 0]);
pub const VOLTAGE: Dimension = Dimension([0, 0, 1, 0, 0, 0]);
pub const CURRENT: Dimension = Dimension([0, 0, 0, 1, 0, 0]);
pub const RESISTANCE: Dimension = Dimension([0, 0, 0, 0, 1, 0]);
pub const LEAKAGE_POWER: Dimension = Dimension([0, 0, 0, 0, 0, 1]);
pub const ENERGY: Dimension = Dimension([0, 1, 2, 0, 0, 0]);
pub const PER_VOLT: Dimension = Dimension([0, 0, -1, 0, 0, 0]);

impl Dimension {
    /// Decimal exponent that a value moves by, given each base unit's own move.
    pub fn shift(self, base_shifts: &[i32; 6]) -> i32 {
        self.0.iter().zip(base_shifts).map(|(&power, &shift)| i32::from(power) * shift).sum()
    }
}

impl fmt::Display for Dimension {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        let term = |base: Base, power: i8| match power.abs() {
            1 => base.name().to_string(),
            other => format!("{}^{other}", base.name()),
        };
        let above: Vec<String> = Base::ALL
            .iter()
            .filter(|base| self.0[base.index()] > 0)
            .map(|&base| term(base, self.0[base.index()]))
            .collect();
        let below: Vec<String> = Base::ALL
            .iter()
            .filter(|base| self.0[base.index()] < 0)
            .map(|&base| term(base, self.0[base.index()]))
            .collect();
        if above.is_empty() && below.is_empty() {
            return formatter.write_str("none");
        }
        let mut text = if above.is_empty() { "1".to_string() } else { above.join(" * ") };
        for term in below {
            text.push_str(" / ");
            text.push_str(&term);
        }
        formatter.write_str(&text)
    }
}

// ----------------------------------------------------------------------
// Roles
// ----------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Form {
    Attribute,
    Group,
    /// A value of `variable_N` in a template.
    Variable,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    /// Names, expressions, booleans and other words
    Text,
    /// One of the header's unit attributes
    Unit,
    /// Every value has this dimension
    Quantity(Dimension),
    /// The first value is a name, the others have this dimension
    Named(Dimension),
    /// A group that holds other items
    Container,
    /// A table whose values have this dimension and whose template is of this kind
    Table(Dimension, &'static str),
    /// A template whose index_N follow its variable_N
    Template,
    /// `values` of a table
    TableValues,
    /// `index_N` of a table or template, in the dimension of variable_N
    Index,
    /// `variable_N` of a template
    VariableName,
}

impl Role {
    pub fn describe(self) -> String {
        match self {
            Role::Text | Role::Container | Role::Template => "not a quantity".to_string(),
            Role::Unit => "unit, rewritten".to_string(),
            Role::Quantity(dimension) => dimension.to_string(),
            Role::Named(dimension) => format!("name, then {dimension}"),
            Role::Table(dimension, _) => dimension.to_string(),
            Role::TableValues => "that of its table".to_string(),
            Role::Index => "that of its variable".to_string(),
            Role::VariableName => "variable name".to_string(),
        }
    }
}

pub struct Entry {
    /// Kinds of the enclosing group, blank separated, or "*" for any
    pub context: &'static str,
    /// Liberty name, or a glob with * and ?
    pub name: &'static str,
    pub form: Form,
    pub role: Role,
}

impl Entry {
    pub fn form_text(&self) -> String {
        match (self.form, self.role) {
            (Form::Attribute, _) => "attribute".to_string(),
            (Form::Variable, _) => "variable".to_string(),
            (Form::Group, Role::Table(_, template)) => format!("table ({template})"),
            (Form::Group, Role::Template) => "template".to_string(),
            (Form::Group, _) => "group".to_string(),
        }
    }
}

const fn attribute(context: &'static str, name: &'static str, role: Role) -> Entry {
    Entry { context, name, form: Form::Attribute, role }
}

const fn group(context: &'static str, name: &'static str, role: Role) -> Entry {
    Entry { context, name, form: Form::Group, role }
}

const fn variable(context: &'static str, name: &'static str, dimension: Dimension) -> Entry {
    Entry { context, name, form: Form::Variable, role: Role::Quantity(dimension) }
}

const TEXT: Role = Role::Text;
const UNIT: Role = Role::Unit;
const CONTAINER: Role = Role::Container;

const fn quantity(dimension: Dimension) -> Role {
    Role::Quantity(dimension)
}

const fn delay_table(dimension: Dimension) -> Role {
    Role::Table(dimension, "lu_table_template")
}

const TEMPLATES: &str = "lu_table_template power_lut_template output_current_template";
const DELAY_AND_CURRENT_TEMPLATES: &str = "lu_table_template output_current_template";
const CONDITIONS: &str = "leakage_power internal_power timing ccsn_first_stage ccsn_last_stage";
const NOISE_STAGES: &str = "ccsn_first_stage ccsn_last_stage";
const NOISE_WAVEFORMS: &str =
    "output_voltage_fall output_voltage_rise propagated_noise_high propagated_noise_low";

// ----------------------------------------------------------------------
// The table
// ----------------------------------------------------------------------

/// Every attribute, group and template variable that an edit may meet.
#[rustfmt::skip]
pub const TABLE: &[Entry] = &[
    // Library header
    attribute("library", "bus_naming_style",              TEXT),
    attribute("library", "capacitive_load_unit",          UNIT),
    // The kit declares clk_width a string with define, so it stays as written
    attribute("library", "clk_width",                     TEXT),
    attribute("library", "comment",                       TEXT),
    attribute("library", "current_unit",                  UNIT),
    attribute("library", "date",                          TEXT),
    attribute("library", "default_arc_mode",              TEXT),
    attribute("library", "default_cell_leakage_power",    quantity(LEAKAGE_POWER)),
    attribute("library", "default_constraint_arc_mode",   TEXT),
    attribute("library", "default_fanout_load",           quantity(NONE)),
    attribute("library", "default_inout_pin_cap",         quantity(CAPACITANCE)),
    attribute("library", "default_input_pin_cap",         quantity(CAPACITANCE)),
    attribute("library", "default_leakage_power_density", quantity(LEAKAGE_POWER)),
    attribute("library", "default_max_capacitance",       quantity(CAPACITANCE)),
    attribute("library", "default_max_fanout",            quantity(NONE)),
    attribute("library", "default_max_transition",        quantity(TIME)),
    attribute("library", "default_operating_conditions",  TEXT),
    attribute("library", "default_output_pin_cap",        quantity(CAPACITANCE)),
    attribute("library", "default_wire_load",             TEXT),
    attribute("library", "default_wire_load_mode",        TEXT),
    attribute("library", "define",                        TEXT),
    attribute("library", "delay_model",                   TEXT),
    attribute("library", "driver_model",                  TEXT),
    attribute("library", "in_place_swap_mode",            TEXT),
    attribute("library", "input_threshold_pct_fall",      quantity(NONE)),
    attribute("library", "input_threshold_pct_rise",      quantity(NONE)),
    // Derating per volt moves with the voltage unit, per degree and per process never
    attribute("library", "k_process_*",                   quantity(NONE)),
    attribute("library", "k_temp_*",                      quantity(NONE)),
    attribute("library", "k_volt_*",                      quantity(PER_VOLT)),
    attribute("library", "leakage_power_unit",            UNIT),
    attribute("library", "library_features",              TEXT),
    attribute("library", "min_pulse_width_mode",          TEXT),
    attribute("library", "nom_process",                   quantity(NONE)),
    attribute("library", "nom_temperature",               quantity(NONE)),
    attribute("library", "nom_voltage",                   quantity(VOLTAGE)),
    attribute("library", "output_threshold_pct_fall",     quantity(NONE)),
    attribute("library", "output_threshold_pct_rise",     quantity(NONE)),
    attribute("library", "pulling_resistance_unit",       UNIT),
    attribute("library", "revision",                      TEXT),
    attribute("library", "simulation",                    TEXT),
    attribute("library", "slew_derate_from_library",      quantity(NONE)),
    attribute("library", "slew_lower_threshold_pct_fall", quantity(NONE)),
    attribute("library", "slew_lower_threshold_pct_rise", quantity(NONE)),
    attribute("library", "slew_upper_threshold_pct_fall", quantity(NONE)),
    attribute("library", "slew_upper_threshold_pct_rise", quantity(NONE)),
    attribute("library", "switching_power_split_model",   TEXT),
    attribute("library", "technology",                    TEXT),
    attribute("library", "time_unit",                     UNIT),
    attribute("library", "voltage_map",                   Role::Named(VOLTAGE)),
    attribute("library", "voltage_unit",                  UNIT),
    // Header groups
    group(    "library",                    "operating_conditions",       CONTAINER),
    attribute("operating_conditions",       "process",                    quantity(NONE)),
    attribute("operating_conditions",       "temperature",                quantity(NONE)),
    attribute("operating_conditions",       "tree_type",                  TEXT),
    attribute("operating_conditions",       "voltage",                    quantity(VOLTAGE)),
    group(    "library",                    "wire_load",                  CONTAINER),
    attribute("wire_load",                  "area",                       quantity(NONE)),
    attribute("wire_load",                  "capacitance",                quantity(CAPACITANCE)),
    attribute("wire_load",                  "fanout_length",              quantity(NONE)),
    attribute("wire_load",                  "resistance",                 quantity(RESISTANCE)),
    attribute("wire_load",                  "slope",                      quantity(NONE)),
    group(    "library",                    "input_voltage",              CONTAINER),
    attribute("input_voltage",              "vih",                        quantity(VOLTAGE)),
    attribute("input_voltage",              "vil",                        quantity(VOLTAGE)),
    attribute("input_voltage",              "vimax",                      quantity(VOLTAGE)),
    attribute("input_voltage",              "vimin",                      quantity(VOLTAGE)),
    group(    "library",                    "output_voltage",             CONTAINER),
    attribute("output_voltage",             "voh",                        quantity(VOLTAGE)),
    attribute("output_voltage",             "vol",                        quantity(VOLTAGE)),
    attribute("output_voltage",             "vomax",                      quantity(VOLTAGE)),
    attribute("output_voltage",             "vomin",                      quantity(VOLTAGE)),
    group(    "library",                    "normalized_driver_waveform", delay_table(TIME)),
    attribute("normalized_driver_waveform", "driver_waveform_name",       TEXT),
    // Templates and tables
    group(    "library", "lu_table_template",       Role::Template),
    group(    "library", "power_lut_template",      Role::Template),
    group(    "library", "output_current_template", Role::Template),
    attribute(TEMPLATES, "variable_?",              Role::VariableName),
    attribute("*",       "index_?",                 Role::Index),
    attribute("*",       "values",                  Role::TableValues),
    // Template variables
    variable(DELAY_AND_CURRENT_TEMPLATES, "input_net_transition",                     TIME),
    variable(TEMPLATES,                   "total_output_net_capacitance",             CAPACITANCE),
    variable("lu_table_template",         "output_net_length",                        NONE),
    variable("lu_table_template",         "output_net_wire_cap",                      CAPACITANCE),
    variable("lu_table_template",         "output_net_pin_cap",                       CAPACITANCE),
    variable("lu_table_template",         "related_out_total_output_net_capacitance", CAPACITANCE),
    variable("lu_table_template",         "related_pin_transition",                   TIME),
    variable("lu_table_template",         "constrained_pin_transition",               TIME),
    variable(DELAY_AND_CURRENT_TEMPLATES, "time",                                     TIME),
    variable("lu_table_template",         "input_voltage",                            VOLTAGE),
    variable("lu_table_template",         "output_voltage",                           VOLTAGE),
    variable("lu_table_template",         "input_noise_width",                        TIME),
    variable("lu_table_template",         "input_noise_height",                       VOLTAGE),
    variable("lu_table_template",         "normalized_voltage",                       NONE),
    variable("power_lut_template",        "input_transition_time",                    TIME),
    // Cell
    group(    "library",                      "cell",                         CONTAINER),
    attribute("cell",                         "always_on",                    TEXT),
    attribute("cell",                         "area",                         quantity(NONE)),
    attribute("cell",                         "cell_footprint",               TEXT),
    attribute("cell",                         "cell_leakage_power",           quantity(LEAKAGE_POWER)),
    attribute("cell",                         "clock_gating_integrated_cell", TEXT),
    attribute("cell",                         "dont_touch",                   TEXT),
    attribute("cell",                         "dont_use",                     TEXT),
    attribute("cell",                         "driver_waveform_fall",         TEXT),
    attribute("cell",                         "driver_waveform_rise",         TEXT),
    attribute("cell",                         "input_voltage_range",          quantity(VOLTAGE)),
    attribute("cell",                         "is_isolation_cell",            TEXT),
    attribute("cell",                         "is_level_shifter",             TEXT),
    attribute("cell",                         "level_shifter_type",           TEXT),
    attribute("cell",                         "output_voltage_range",         quantity(VOLTAGE)),
    group(    "cell test_cell",               "ff",                           CONTAINER),
    group(    "cell",                         "latch",                        CONTAINER),
    attribute("ff latch",                     "clear",                        TEXT),
    attribute("ff latch",                     "clear_preset_var1",            TEXT),
    attribute("ff latch",                     "clear_preset_var2",            TEXT),
    attribute("ff latch",                     "preset",                       TEXT),
    attribute("ff",                           "clocked_on",                   TEXT),
    attribute("ff",                           "next_state",                   TEXT),
    attribute("latch",                        "data_in",                      TEXT),
    attribute("latch",                        "enable",                       TEXT),
    group(    "cell",                         "statetable",                   CONTAINER),
    attribute("statetable",                   "table",                        TEXT),
    group(    "cell",                         "test_cell",                    CONTAINER),
    group(    "cell",                         "leakage_power",                CONTAINER),
    attribute("leakage_power",                "value",                        quantity(LEAKAGE_POWER)),
    attribute("leakage_power internal_power", "related_pg_pin",               TEXT),
    attribute(CONDITIONS,                     "when",                         TEXT),
    group(    "cell",                         "pg_pin",                       CONTAINER),
    attribute("pg_pin",                       "pg_type",                      TEXT),
    attribute("pg_pin",                       "physical_connection",          TEXT),
    attribute("pg_pin",                       "related_bias_pin",             TEXT),
    attribute("pg_pin",                       "voltage_name",                 TEXT),
    // Pin
    group(    "cell test_cell", "pin",                       CONTAINER),
    attribute("pin",            "always_on",                 TEXT),
    attribute("pin",            "capacitance",               quantity(CAPACITANCE)),
    attribute("pin",            "clock",                     TEXT),
    attribute("pin",            "clock_gate_clock_pin",      TEXT),
    attribute("pin",            "clock_gate_enable_pin",     TEXT),
    attribute("pin",            "clock_gate_out_pin",        TEXT),
    attribute("pin",            "clock_gate_test_pin",       TEXT),
    attribute("pin",            "direction",                 TEXT),
    attribute("pin",            "fall_capacitance",          quantity(CAPACITANCE)),
    attribute("pin",            "fall_capacitance_range",    quantity(CAPACITANCE)),
    attribute("pin",            "fanout_load",               quantity(NONE)),
    attribute("pin",            "function",                  TEXT),
    attribute("pin",            "input_signal_level",        TEXT),
    attribute("pin",            "input_voltage",             TEXT),
    attribute("pin",            "internal_node",             TEXT),
    attribute("pin",            "isolation_cell_data_pin",   TEXT),
    attribute("pin",            "isolation_cell_enable_pin", TEXT),
    attribute("pin",            "level_shifter_data_pin",    TEXT),
    attribute("pin",            "max_capacitance",           quantity(CAPACITANCE)),
    attribute("pin",            "max_fanout",                quantity(NONE)),
    attribute("pin",            "max_transition",            quantity(TIME)),
    attribute("pin",            "min_capacitance",           quantity(CAPACITANCE)),
    attribute("pin",            "min_fanout",                quantity(NONE)),
    attribute("pin",            "min_period",                quantity(TIME)),
    attribute("pin",            "min_pulse_width_high",      quantity(TIME)),
    attribute("pin",            "min_pulse_width_low",       quantity(TIME)),
    attribute("pin",            "min_transition",            quantity(TIME)),
    attribute("pin",            "nextstate_type",            TEXT),
    attribute("pin",            "output_voltage",            TEXT),
    attribute("pin",            "power_down_function",       TEXT),
    attribute("pin",            "related_ground_pin",        TEXT),
    attribute("pin",            "related_power_pin",         TEXT),
    attribute("pin",            "rise_capacitance",          quantity(CAPACITANCE)),
    attribute("pin",            "rise_capacitance_range",    quantity(CAPACITANCE)),
    attribute("pin",            "signal_type",               TEXT),
    attribute("pin",            "state_function",            TEXT),
    attribute("pin",            "three_state",               TEXT),
    // Internal power
    group(    "pin",            "internal_power", CONTAINER),
    attribute("internal_power", "related_pin",    TEXT),
    group(    "internal_power", "fall_power",     Role::Table(ENERGY, "power_lut_template")),
    group(    "internal_power", "power",          Role::Table(ENERGY, "power_lut_template")),
    group(    "internal_power", "rise_power",     Role::Table(ENERGY, "power_lut_template")),
    // Timing
    group(    "pin",    "timing",                      CONTAINER),
    attribute("timing", "related_output_pin",          TEXT),
    attribute("timing", "related_pin",                 TEXT),
    attribute("timing", "sim_opt",                     TEXT),
    attribute("timing", "timing_sense",                TEXT),
    attribute("timing", "timing_type",                 TEXT),
    attribute("timing", "violation_delay_degrade_pct", quantity(NONE)),
    group(    "timing", "cell_fall",                   delay_table(TIME)),
    group(    "timing", "cell_rise",                   delay_table(TIME)),
    group(    "timing", "fall_constraint",             delay_table(TIME)),
    group(    "timing", "fall_transition",             delay_table(TIME)),
    group(    "timing", "rise_constraint",             delay_table(TIME)),
    group(    "timing", "rise_transition",             delay_table(TIME)),
    // Noise stages
    group(    "pin timing",    "ccsn_first_stage",      CONTAINER),
    group(    "pin timing",    "ccsn_last_stage",       CONTAINER),
    attribute(NOISE_STAGES,    "is_inverting",          TEXT),
    attribute(NOISE_STAGES,    "is_needed",             TEXT),
    attribute(NOISE_STAGES,    "miller_cap_fall",       quantity(CAPACITANCE)),
    attribute(NOISE_STAGES,    "miller_cap_rise",       quantity(CAPACITANCE)),
    attribute(NOISE_STAGES,    "stage_type",            TEXT),
    group(    NOISE_STAGES,    "dc_current",            delay_table(CURRENT)),
    group(    NOISE_STAGES,    "output_voltage_fall",   CONTAINER),
    group(    NOISE_STAGES,    "output_voltage_rise",   CONTAINER),
    group(    NOISE_STAGES,    "propagated_noise_high", CONTAINER),
    group(    NOISE_STAGES,    "propagated_noise_low",  CONTAINER),
    group(    NOISE_WAVEFORMS, "vector",                delay_table(VOLTAGE)),
];

// ----------------------------------------------------------------------
// Lookup
// ----------------------------------------------------------------------

impl Entry {
    pub fn matches(&self, form: Form, context: &str, name: &str) -> bool {
        self.form == form
            && (self.context == "*" || self.context.split(' ').any(|kind| kind == context))
            && glob_match(self.name, name)
    }
}

/// Role of an item of this form and name inside a group of kind `context`.
pub fn lookup(form: Form, context: &str, name: &str) -> Option<Role> {
    TABLE.iter().find(|entry| entry.matches(form, context, name)).map(|entry| entry.role)
}

// ----------------------------------------------------------------------
// Document form
// ----------------------------------------------------------------------

/// The table as a reStructuredText simple table, one row a context, columns aligned.
pub fn rst_table() -> String {
    let mut rows = vec![[
        "Context".to_string(),
        "Name".to_string(),
        "Form".to_string(),
        "Dimension".to_string(),
    ]];
    for entry in TABLE {
        for context in entry.context.split(' ') {
            rows.push([
                context.replace('*', "any"),
                format!("``{}``", entry.name),
                entry.form_text(),
                entry.role.describe(),
            ]);
        }
    }
    let mut widths = [0; 4];
    for row in &rows {
        for (width, cell) in widths.iter_mut().zip(row) {
            *width = (*width).max(cell.chars().count());
        }
    }

    let rule: Vec<String> = widths.iter().map(|width| "=".repeat(*width)).collect();
    let rule = rule.join("  ");
    let line = |row: &[String; 4]| {
        let cells: Vec<String> =
            row.iter().zip(widths).map(|(cell, width)| format!("{cell:width$}")).collect();
        cells.join("  ").trim_end().to_string()
    };

    let mut text = format!("{rule}\n{}\n{rule}\n", line(&rows[0]));
    for row in &rows[1..] {
        text.push_str(&line(row));
        text.push('\n');
    }
    text.push_str(&rule);
    text.push('\n');
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_entry_is_found_only_by_itself() {
        for entry in TABLE {
            for context in entry.context.split(' ') {
                let context = if context == "*" { "pin" } else { context };
                let name = entry.name.replace(['*', '?'], "1");
                let found: Vec<&Entry> = TABLE
                    .iter()
                    .filter(|other| other.matches(entry.form, context, &name))
                    .collect();
                assert_eq!(found.len(), 1, "{} {} in {context}", entry.form_text(), entry.name);
            }
        }
    }

    #[test]
    fn context_and_form_matter() {
        assert_eq!(lookup(Form::Attribute, "pin", "capacitance"), Some(quantity(CAPACITANCE)));
        assert_eq!(lookup(Form::Attribute, "wire_load", "resistance"), Some(quantity(RESISTANCE)));
        assert_eq!(lookup(Form::Attribute, "cell", "capacitance"), None);
        assert_eq!(lookup(Form::Attribute, "pin", "input_voltage"), Some(TEXT));
        assert_eq!(lookup(Form::Group, "library", "input_voltage"), Some(CONTAINER));
        assert_eq!(
            lookup(Form::Variable, "lu_table_template", "input_voltage"),
            Some(quantity(VOLTAGE))
        );
        assert_eq!(lookup(Form::Variable, "power_lut_template", "input_voltage"), None);
        assert_eq!(
            lookup(Form::Attribute, "library", "k_volt_cell_rise"),
            Some(quantity(PER_VOLT))
        );
        assert_eq!(lookup(Form::Attribute, "library", "nokit_attribute"), None);
    }

    #[test]
    fn dimension_text() {
        assert_eq!(NONE.to_string(), "none");
        assert_eq!(TIME.to_string(), "time");
        assert_eq!(LEAKAGE_POWER.to_string(), "leakage power");
        assert_eq!(ENERGY.to_string(), "capacitance * voltage^2");
        assert_eq!(PER_VOLT.to_string(), "1 / voltage");
        assert_eq!(Dimension([1, 0, 0, -1, 0, 0]).to_string(), "time / current");
    }

    #[test]
    fn shifts_add_by_power() {
        // ns to ps, pf to ff, V to mV
        let shifts = [3, 3, 3, 0, 0, 0];
        assert_eq!(TIME.shift(&shifts), 3);
        assert_eq!(ENERGY.shift(&shifts), 9);
        assert_eq!(PER_VOLT.shift(&shifts), -3);
        assert_eq!(NONE.shift(&shifts), 0);
        assert_eq!(ENERGY.shift(&[0, 3, 0, 0, 0, 0]), 3);
    }
}
