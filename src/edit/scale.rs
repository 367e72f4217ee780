// ----------------------------------------------------------------------
// scale.rs    Convert a Liberty library to other units
// ----------------------------------------------------------------------

use std::collections::{BTreeMap, HashMap};
use std::path::PathBuf;

use anyhow::{anyhow, bail, Context};

use super::dimension::{self, Base, Dimension, Form, Role};
use super::write_atomic;
use crate::liberty::ast::{Group, Item, Value};
use crate::liberty::typed::{prefix_of, PREFIXES};
use crate::liberty::{parser, writer};

// ----------------------------------------------------------------------
// Units
// ----------------------------------------------------------------------

/// A Liberty unit, 1, 10 or 100 times a prefixed SI unit.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Unit {
    pub base: Base,
    pub multiplier: u32,
    pub prefix: &'static str,
}

impl Unit {
    /// Reads "1ps", "10mV" or "1kohm"; capacitance is "1ff" or "1pf".
    pub fn parse(text: &str, base: Base) -> anyhow::Result<Unit> {
        let trimmed = text.trim();
        let digits = trimmed.find(|c: char| !c.is_ascii_digit()).unwrap_or(trimmed.len());
        let (count, rest) = trimmed.split_at(digits);
        let rest = rest.trim_start();
        let symbol = base.symbol();
        let prefix = prefix_of(rest, symbol);
        let known = PREFIXES
            .iter()
            .map(|(known, _)| known)
            .filter(|known| base != Base::Capacitance || matches!(**known, "f" | "p"))
            .find(|known| prefix == Some(**known));
        match (count, known) {
            ("1" | "10" | "100", Some(prefix)) => {
                Ok(Unit { base, multiplier: count.parse()?, prefix })
            }
            _ => bail!(
                "\"{text}\" is not a Liberty {} unit (1, 10 or 100, then {}{symbol})",
                base.name(),
                match base {
                    Base::Capacitance => "f or p, then ",
                    _ => "f, p, n, u, m, k or no prefix, then ",
                }
            ),
        }
    }

    /// Decimal exponent of the unit against its SI base.
    pub fn exponent(self) -> i32 {
        let prefix = PREFIXES
            .iter()
            .find(|(known, _)| *known == self.prefix)
            .map_or(0, |(_, scale)| scale.log10().round() as i32);
        let multiplier = match self.multiplier {
            100 => 2,
            10 => 1,
            _ => 0,
        };
        prefix + multiplier
    }

    /// Liberty's spelling ("1ps", "1kohm"; "ff" and "pf" without the count).
    pub fn spelling(self) -> String {
        match self.base {
            Base::Capacitance => format!("{}f", self.prefix),
            _ => format!("{}{}{}", self.multiplier, self.prefix, self.base.symbol()),
        }
    }
}

/// The library's own unit of one base, read from its header.
pub fn header_unit(library: &Group, base: Base) -> anyhow::Result<Unit> {
    let name = base.header_attribute();
    if base == Base::Capacitance {
        let load = library.complex(name).ok_or_else(|| anyhow!("library header has no {name}"))?;
        let [count, symbol] = load.values.as_slice() else {
            bail!(
                "library header {name} needs a count and a unit, found {} values",
                load.values.len()
            );
        };
        let unit = Unit::parse(&format!("1{}", symbol.text()), base)
            .with_context(|| format!("library header {name}"))?;
        return match count.as_f64() {
            Some(value) if value == 1.0 || value == 10.0 || value == 100.0 => {
                Ok(Unit { multiplier: value as u32, ..unit })
            }
            _ => bail!("library header {name} count \"{}\" is not 1, 10 or 100", count.text()),
        };
    }
    let value = library.attribute(name).ok_or_else(|| anyhow!("library header has no {name}"))?;
    Unit::parse(value.text(), base).with_context(|| format!("library header {name}"))
}

/// Same kind of value, quoted where the original was.
fn respelled(original: &Value, text: String) -> Value {
    match original {
        Value::Quoted(_) => Value::Quoted(text),
        _ => Value::Bare(text),
    }
}

fn set_header_unit(library: &mut Group, unit: Unit) {
    let name = unit.base.header_attribute();
    for item in &mut library.items {
        match item {
            Item::Complex(load) if unit.base == Base::Capacitance && load.name == name => {
                load.values[0] = Value::number(f64::from(unit.multiplier));
                load.values[1] = respelled(&load.values[1], unit.spelling());
            }
            Item::Simple(attribute) if unit.base != Base::Capacitance && attribute.name == name => {
                attribute.value = respelled(&attribute.value, unit.spelling());
            }
            _ => {}
        }
    }
}

// ----------------------------------------------------------------------
// Decimal shift
// ----------------------------------------------------------------------

/// Number text times 10^power, exact because only the decimal point moves.
pub fn shift_decimal(text: &str, power: i32) -> Option<String> {
    let trimmed = text.trim();
    let (sign, unsigned) = match trimmed.as_bytes().first()? {
        b'-' => ("-", &trimmed[1..]),
        b'+' => ("", &trimmed[1..]),
        _ => ("", trimmed),
    };
    let (mantissa, exponent) = match unsigned.find(['e', 'E']) {
        Some(at) => (&unsigned[..at], unsigned[at + 1..].parse::<i32>().ok()?),
        None => (unsigned, 0),
    };
    let (whole, fraction) = mantissa.split_once('.').unwrap_or((mantissa, ""));
    let all_digits = |part: &str| part.bytes().all(|byte| byte.is_ascii_digit());
    if (whole.is_empty() && fraction.is_empty()) || !all_digits(whole) || !all_digits(fraction) {
        return None;
    }

    // Value is digits times 10^scale
    let digits = format!("{whole}{fraction}");
    let digits = digits.trim_start_matches('0');
    if digits.is_empty() {
        return Some("0".to_string());
    }
    let significant = digits.trim_end_matches('0');
    let scale = i64::from(exponent) - fraction.len() as i64
        + i64::from(power)
        + (digits.len() - significant.len()) as i64;
    let point = significant.len() as i64 + scale;

    let body = if scale >= 0 && point <= 21 {
        format!("{significant}{}", "0".repeat(scale as usize))
    } else if scale < 0 && point > 0 {
        let (before, after) = significant.split_at(point as usize);
        format!("{before}.{after}")
    } else if scale < 0 && point > -7 {
        format!("0.{}{significant}", "0".repeat((-point) as usize))
    } else {
        let (first, rest) = significant.split_at(1);
        let dot = if rest.is_empty() { "" } else { "." };
        format!("{first}{dot}{rest}e{}", point - 1)
    };
    Some(format!("{sign}{body}"))
}

/// Every number of a value moved by `power`; quoted lists keep ", " between elements.
fn shift_value(value: &mut Value, power: i32) -> Result<(), String> {
    match value {
        Value::Number { text, .. } => {
            let shifted = shift_decimal(text, power).ok_or_else(|| format!("\"{text}\""))?;
            let number = shifted.parse().map_err(|_| format!("\"{text}\""))?;
            *value = Value::Number { text: shifted, value: number };
        }
        Value::Quoted(text) => {
            let mut elements = Vec::new();
            for element in text.split(',') {
                elements.push(
                    shift_decimal(element, power)
                        .ok_or_else(|| format!("\"{}\"", element.trim()))?,
                );
            }
            *text = elements.join(", ");
        }
        Value::Bare(text) => return Err(format!("\"{text}\"")),
    }
    Ok(())
}

// ----------------------------------------------------------------------
// Walk
// ----------------------------------------------------------------------

/// Other faults listed before the rest are only counted.
const LISTED_FAULTS: usize = 20;

/// Faults found in one walk, each unknown name listed once.
#[derive(Default)]
struct Faults {
    unknown: BTreeMap<String, (String, usize)>,
    other: Vec<String>,
    unlisted: usize,
}

impl Faults {
    fn unknown(&mut self, what: String, place: String) {
        let entry = self.unknown.entry(what).or_insert((place, 0));
        entry.1 += 1;
    }

    fn other(&mut self, message: String) {
        if self.other.len() < LISTED_FAULTS {
            self.other.push(message);
        } else {
            self.unlisted += 1;
        }
    }

    fn into_result(self) -> anyhow::Result<()> {
        if self.unknown.is_empty() && self.other.is_empty() {
            return Ok(());
        }
        let mut lines = Vec::new();
        for (what, (place, count)) in &self.unknown {
            let more = match count {
                1 => String::new(),
                _ => format!(" and {} more places", count - 1),
            };
            lines.push(format!("{what} has no entry in the dimension table, at {place}{more}"));
        }
        lines.extend(self.other);
        if self.unlisted > 0 {
            lines.push(format!("and {} more faults", self.unlisted));
        }
        bail!("{}", lines.join("\n"))
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Variable {
    Known(Dimension),
    /// Not in the table, and reported as such
    Unknown,
    Missing,
}

/// Variables of a template, by index_N position.
type Variables = Vec<Variable>;

struct Walk {
    shifts: [i32; 6],
    templates: HashMap<(String, String), Variables>,
    path: Vec<String>,
    faults: Faults,
}

enum Frame<'a> {
    Plain,
    Template(&'a Variables),
    Table(Dimension, &'a Variables),
}

/// N of `index_N` or `variable_N`, counted from 1.
fn position(name: &str, stem: &str) -> Option<usize> {
    name.strip_prefix(stem)?.parse::<usize>().ok().filter(|position| *position > 0)
}

impl Walk {
    fn place(&self, line: u32) -> String {
        format!("line {line} in {}", self.path.join(" / "))
    }

    /// Dimensions of a template's variable_1 to variable_N.
    fn variables(&mut self, template: &Group) -> Variables {
        let mut variables = Variables::new();
        for item in &template.items {
            let Item::Simple(attribute) = item else { continue };
            let Some(position) = position(&attribute.name, "variable_") else { continue };
            if variables.len() < position {
                variables.resize(position, Variable::Missing);
            }
            let name = attribute.value.text();
            variables[position - 1] = match dimension::lookup(Form::Variable, &template.kind, name)
            {
                Some(Role::Quantity(dimension)) => Variable::Known(dimension),
                _ => {
                    let place = format!(
                        "line {} in {} ({})",
                        attribute.span.line,
                        template.kind,
                        template.name()
                    );
                    self.faults.unknown(format!("variable {name} of {}", template.kind), place);
                    Variable::Unknown
                }
            }
        }
        variables
    }

    fn shift(&mut self, values: &mut [Value], dimension: Dimension, name: &str, line: u32) {
        let power = dimension.shift(&self.shifts);
        if power == 0 {
            return;
        }
        for value in values {
            if let Err(text) = shift_value(value, power) {
                let place = self.place(line);
                self.faults.other(format!("{name} value {text} at {place} is not a number"));
            }
        }
    }

    fn attribute(
        &mut self,
        kind: &str,
        frame: &Frame,
        name: &str,
        values: &mut [Value],
        line: u32,
    ) {
        let Some(role) = dimension::lookup(Form::Attribute, kind, name) else {
            let place = self.place(line);
            self.faults.unknown(format!("attribute {name} of {kind}"), place);
            return;
        };
        match (role, frame) {
            (Role::Text | Role::Unit, _) => {}
            (Role::VariableName, Frame::Template(_)) if position(name, "variable_").is_some() => {}
            (Role::Quantity(dimension), _) => self.shift(values, dimension, name, line),
            (Role::Named(dimension), _) => {
                if values.len() < 2 {
                    let place = self.place(line);
                    self.faults.other(format!("{name} at {place} needs a name and a value"));
                } else {
                    self.shift(&mut values[1..], dimension, name, line);
                }
            }
            (Role::TableValues, Frame::Table(dimension, _)) => {
                self.shift(values, *dimension, name, line)
            }
            (Role::Index, Frame::Table(_, variables) | Frame::Template(variables))
                if position(name, "index_").is_some() =>
            {
                let position = position(name, "index_").unwrap_or(1);
                match variables.get(position - 1) {
                    Some(Variable::Known(dimension)) => self.shift(values, *dimension, name, line),
                    Some(Variable::Unknown) => {}
                    Some(Variable::Missing) | None => {
                        let place = self.place(line);
                        self.faults.other(format!(
                            "{name} at {place} has no variable_{position} in its template"
                        ));
                    }
                }
            }
            (Role::TableValues, _) => {
                let place = self.place(line);
                self.faults.other(format!("{name} at {place} is outside a table"));
            }
            _ => {
                let place = self.place(line);
                self.faults.other(format!(
                    "{name} at {place} is not a numbered index or variable of a table or template"
                ));
            }
        }
    }

    fn group(&mut self, group: &mut Group, frame: Frame) {
        let kind = group.kind.clone();
        for item in &mut group.items {
            match item {
                Item::Comment(_) => {}
                Item::Simple(attribute) => {
                    let line = attribute.span.line;
                    let values = std::slice::from_mut(&mut attribute.value);
                    self.attribute(&kind, &frame, &attribute.name, values, line);
                }
                Item::Complex(attribute) => {
                    let line = attribute.span.line;
                    self.attribute(&kind, &frame, &attribute.name, &mut attribute.values, line);
                }
                Item::Group(child) => self.child(&kind, child),
            }
        }
    }

    fn child(&mut self, kind: &str, child: &mut Group) {
        let line = child.span.line;
        self.path.push(format!("{} ({})", child.kind, child.name()));
        match dimension::lookup(Form::Group, kind, &child.kind) {
            None => {
                let place = self.place(line);
                self.faults.unknown(format!("group {} of {kind}", child.kind), place);
            }
            Some(Role::Template) => {
                let key = (child.kind.clone(), child.name().to_string());
                let variables = self.templates.get(&key).cloned().unwrap_or_default();
                self.group(child, Frame::Template(&variables));
            }
            Some(Role::Table(dimension, template_kind)) => {
                let name = child.name().to_string();
                let key = (template_kind.to_string(), name.clone());
                let variables = match self.templates.get(&key) {
                    Some(variables) => Some(variables.clone()),
                    None if name == "scalar" => Some(Variables::new()),
                    None => None,
                };
                match variables {
                    Some(variables) => self.group(child, Frame::Table(dimension, &variables)),
                    None => {
                        let place = self.place(line);
                        self.faults.other(format!(
                            "table at {place} names template \"{name}\", which is not a {template_kind} of the library"
                        ));
                    }
                }
            }
            Some(_) => self.group(child, Frame::Plain),
        }
        self.path.pop();
    }
}

/// Moves every value by its dimension's shift; each base unit moves by `shifts[base]`.
fn walk(library: &mut Group, shifts: [i32; 6]) -> anyhow::Result<()> {
    if library.kind != "library" {
        bail!("top group is {}, not library", library.kind);
    }
    let mut walk = Walk {
        shifts,
        templates: HashMap::new(),
        path: vec![format!("library ({})", library.name())],
        faults: Faults::default(),
    };

    // Templates first, so that tables can find their variables
    for item in &library.items {
        let Item::Group(group) = item else { continue };
        if dimension::lookup(Form::Group, "library", &group.kind) == Some(Role::Template) {
            let variables = walk.variables(group);
            walk.templates.insert((group.kind.clone(), group.name().to_string()), variables);
        }
    }

    walk.group(library, Frame::Plain);
    walk.faults.into_result()
}

/// Fails on any item of the library that the dimension table does not know.
pub fn check_dimensions(library: &Group) -> anyhow::Result<()> {
    walk(&mut library.clone(), [0; 6])
}

// ----------------------------------------------------------------------
// Conversion
// ----------------------------------------------------------------------

/// The library in the given units, its header rewritten to name them.
pub fn scale(library: &Group, units: &[Unit]) -> anyhow::Result<Group> {
    let mut shifts = [0; 6];
    let mut seen = Vec::new();
    let mut scaled = library.clone();
    for unit in units {
        if seen.contains(&unit.base) {
            bail!("{} unit is given twice", unit.base.name());
        }
        seen.push(unit.base);
        let from = header_unit(library, unit.base)?;
        shifts[unit.base.index()] = from.exponent() - unit.exponent();
        set_header_unit(&mut scaled, *unit);
    }
    walk(&mut scaled, shifts)?;
    Ok(scaled)
}

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

#[derive(clap::Args)]
pub struct Args {
    /// Liberty file to convert
    pub library: PathBuf,
    /// Time unit written (1ps, 10ps, 100ps, 1ns)
    #[arg(long)]
    pub time_unit: String,
    /// Capacitance unit written (1ff, 1pf)
    #[arg(long)]
    pub capacitive_load_unit: String,
    /// Leakage power unit written (1pW ... 1mW)
    #[arg(long)]
    pub leakage_power_unit: String,
    /// Voltage unit written (1mV ... 1V)
    #[arg(long)]
    pub voltage_unit: Option<String>,
    /// Current unit written (1uA ... 1A)
    #[arg(long)]
    pub current_unit: Option<String>,
    /// Resistance unit written (1ohm ... 1kohm)
    #[arg(long)]
    pub pulling_resistance_unit: Option<String>,
    /// Liberty file written
    #[arg(long, short)]
    pub output: PathBuf,
}

pub fn run(args: Args) -> anyhow::Result<()> {
    let requested = [
        (Base::Time, Some(&args.time_unit)),
        (Base::Capacitance, Some(&args.capacitive_load_unit)),
        (Base::LeakagePower, Some(&args.leakage_power_unit)),
        (Base::Voltage, args.voltage_unit.as_ref()),
        (Base::Current, args.current_unit.as_ref()),
        (Base::Resistance, args.pulling_resistance_unit.as_ref()),
    ];
    let mut units = Vec::new();
    for (base, text) in requested {
        if let Some(text) = text {
            units.push(
                Unit::parse(text, base)
                    .with_context(|| format!("--{}", base.header_attribute().replace('_', "-")))?,
            );
        }
    }
    let library = parser::parse_file(&args.library)?;
    let scaled = scale(&library, &units)
        .with_context(|| format!("cannot scale {}", args.library.display()))?;
    write_atomic(&args.output, &writer::write(&scaled))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::compare;
    use crate::liberty::parser::parse_str;
    use crate::liberty::typed::unit_scale;

    const LIBRARY: &str = concat!(
        "library (\"demo\") {\n",
        "  time_unit : \"1ns\";\n",
        "  voltage_unit : \"1V\";\n",
        "  current_unit : \"1mA\";\n",
        "  pulling_resistance_unit : \"1kohm\";\n",
        "  leakage_power_unit : \"1nW\";\n",
        "  capacitive_load_unit(1.0000000000, \"pf\");\n",
        "  nom_voltage : 1.8000000000;\n",
        "  nom_temperature : 25.000000000;\n",
        "  k_volt_cell_rise : 0.5;\n",
        "  voltage_map(\"VPWR\", 1.8000000000);\n",
        "  wire_load (\"Small\") { capacitance : 1.42e-05; resistance : 0.0745; slope : 8.3631; }\n",
        "  lu_table_template (\"del_1_2\") {\n",
        "    variable_1 : \"input_net_transition\";\n",
        "    variable_2 : \"total_output_net_capacitance\";\n",
        "    index_1(\"1\");\n",
        "    index_2(\"1, 2\");\n",
        "  }\n",
        "  power_lut_template (\"power_1\") {\n",
        "    variable_1 : \"input_transition_time\";\n",
        "    index_1(\"1, 2\");\n",
        "  }\n",
        "  cell (\"inv\") {\n",
        "    area : 3.75;\n",
        "    cell_leakage_power : 0.0154627000;\n",
        "    leakage_power () { value : 0.0116522800; when : \"A\"; }\n",
        "    pin (\"A\") {\n",
        "      capacitance : 0.0023;\n",
        "      internal_power () {\n",
        "        rise_power (\"power_1\") { values(\"0.0038935000, -0.0032019000\"); }\n",
        "      }\n",
        "    }\n",
        "    pin (\"Y\") {\n",
        "      max_transition : 1.5;\n",
        "      timing () {\n",
        "        related_pin : \"A\";\n",
        "        cell_rise (\"del_1_2\") {\n",
        "          index_1(\"0.0100000000\");\n",
        "          values(\"0.0733046000, 0.0803707000\");\n",
        "        }\n",
        "        fall_transition (\"scalar\") { values(\"0.02\"); }\n",
        "      }\n",
        "    }\n",
        "  }\n",
        "}\n",
    );

    fn demo() -> Group {
        parse_str(LIBRARY, "demo.lib").unwrap()
    }

    fn units(list: &[(Base, &str)]) -> Vec<Unit> {
        list.iter().map(|(base, text)| Unit::parse(text, *base).unwrap()).collect()
    }

    fn pico() -> Vec<Unit> {
        units(&[(Base::Time, "1ps"), (Base::Capacitance, "1ff"), (Base::LeakagePower, "1pW")])
    }

    fn scaled_error(text: &str, units: &[Unit]) -> String {
        let library = parse_str(text, "demo.lib").unwrap();
        format!("{:#}", scale(&library, units).unwrap_err())
    }

    fn number(group: &Group, name: &str) -> String {
        group.attribute(name).unwrap().text().to_string()
    }

    // ------------------------------------------------------------------
    // Decimal shift
    // ------------------------------------------------------------------

    #[test]
    fn decimal_point_moves_exactly() {
        for (text, power, expected) in [
            ("0.0154627000", 3, "15.4627"),
            ("15.4627", -3, "0.0154627"),
            ("1.42e-05", 3, "0.0142"),
            ("-0.0032019000", 3, "-3.2019"),
            ("1500", -3, "1.5"),
            ("1.5", 3, "1500"),
            ("0.0000000000", 3, "0"),
            ("-0.0", 3, "0"),
            ("+5", 3, "5000"),
            (".5", 1, "5"),
            ("5.", 0, "5"),
            ("1", 30, "1e30"),
            ("1", 20, "100000000000000000000"),
            ("1", 21, "1e21"),
            ("1", -10, "1e-10"),
            ("1", -6, "0.000001"),
            ("1", -7, "0.0000001"),
            ("1", -8, "1e-8"),
            ("123.45", -9, "0.00000012345"),
            ("123.45", -10, "1.2345e-8"),
            ("2.5E+2", -3, "0.25"),
            (" 9.448280000", 3, "9448.28"),
        ] {
            assert_eq!(shift_decimal(text, power).as_deref(), Some(expected), "{text} {power}");
            let moved: f64 = expected.parse().unwrap();
            let direct = text.trim().parse::<f64>().unwrap() * 10f64.powi(power);
            assert!((moved - direct).abs() <= 1e-12 * direct.abs(), "{text}: {moved}");
        }

        // A double product is not exact, the moved text is
        assert_ne!(0.0154627 * (1e-9 / 1e-12), 15.4627);
        assert_eq!(shift_decimal("0.0154627", 3).unwrap().parse::<f64>().unwrap(), 15.4627);
    }

    #[test]
    fn garbled_numbers_are_refused() {
        for text in ["", " ", "-", "abc", "1e", "1.2.3", "1,5", "0x10", "inf", "NaN", "1e5x", "--1"]
        {
            assert_eq!(shift_decimal(text, 3), None, "{text}");
        }
    }

    // ------------------------------------------------------------------
    // Units
    // ------------------------------------------------------------------

    #[test]
    fn liberty_units() {
        for (text, base, exponent, spelling) in [
            ("1ps", Base::Time, -12, "1ps"),
            ("100ps", Base::Time, -10, "100ps"),
            ("1ns", Base::Time, -9, "1ns"),
            ("1ff", Base::Capacitance, -15, "ff"),
            ("1pF", Base::Capacitance, -12, "pf"),
            ("10mV", Base::Voltage, -2, "10mV"),
            ("1V", Base::Voltage, 0, "1V"),
            ("1uA", Base::Current, -6, "1uA"),
            ("1ohm", Base::Resistance, 0, "1ohm"),
            ("1kohm", Base::Resistance, 3, "1kohm"),
            ("1pW", Base::LeakagePower, -12, "1pW"),
            ("100nW", Base::LeakagePower, -7, "100nW"),
        ] {
            let unit = Unit::parse(text, base).unwrap();
            assert_eq!(unit.exponent(), exponent, "{text}");
            assert_eq!(unit.spelling(), spelling, "{text}");
            let scale = unit_scale(text, base.symbol()).unwrap();
            assert!((scale / 10f64.powi(exponent) - 1.0).abs() < 1e-12, "{text}");
        }
    }

    #[test]
    fn units_that_are_not_liberty_units_fail() {
        for (text, base) in [
            ("1xs", Base::Time),
            ("2ns", Base::Time),
            ("1000ps", Base::Time),
            ("1.0ns", Base::Time),
            ("ns", Base::Time),
            ("", Base::Time),
            ("1nW", Base::Time),
            ("1MV", Base::Voltage),
            ("1nf", Base::Capacitance),
            ("1f", Base::Capacitance),
            ("1Kohm", Base::Resistance),
        ] {
            let error = Unit::parse(text, base).unwrap_err().to_string();
            assert!(
                error.starts_with(&format!("\"{text}\" is not a Liberty {} unit", base.name())),
                "{error}"
            );
        }
    }

    #[test]
    fn header_units_are_read_from_the_library() {
        let library = demo();
        assert_eq!(header_unit(&library, Base::Time).unwrap().exponent(), -9);
        assert_eq!(header_unit(&library, Base::Capacitance).unwrap().exponent(), -12);
        assert_eq!(header_unit(&library, Base::Resistance).unwrap().exponent(), 3);

        let text = LIBRARY.replace("1.0000000000, \"pf\"", "10, ff");
        let unit = header_unit(&parse_str(&text, "demo.lib").unwrap(), Base::Capacitance).unwrap();
        assert_eq!(unit.exponent(), -14);

        let text = LIBRARY.replace("1.0000000000, \"pf\"", "3, ff");
        let error = header_unit(&parse_str(&text, "demo.lib").unwrap(), Base::Capacitance);
        assert_eq!(
            error.unwrap_err().to_string(),
            "library header capacitive_load_unit count \"3\" is not 1, 10 or 100"
        );

        let text = LIBRARY.replace("\"1ns\"", "\"2ns\"");
        let error = header_unit(&parse_str(&text, "demo.lib").unwrap(), Base::Time).unwrap_err();
        assert_eq!(
            format!("{error:#}"),
            "library header time_unit: \"2ns\" is not a Liberty time unit (1, 10 or 100, then f, p, n, u, m, k or no prefix, then s)"
        );
    }

    #[test]
    fn header_without_the_converted_unit_fails() {
        let text = LIBRARY.replace("  capacitive_load_unit(1.0000000000, \"pf\");\n", "");
        assert_eq!(scaled_error(&text, &pico()), "library header has no capacitive_load_unit");

        // A unit that is not converted may be absent
        let text = LIBRARY.replace("  current_unit : \"1mA\";\n", "");
        scale(&parse_str(&text, "demo.lib").unwrap(), &pico()).unwrap();
        let error = scaled_error(&text, &units(&[(Base::Current, "1uA")]));
        assert_eq!(error, "library header has no current_unit");
    }

    #[test]
    fn a_unit_given_twice_fails() {
        let error = scaled_error(LIBRARY, &units(&[(Base::Time, "1ps"), (Base::Time, "1ns")]));
        assert_eq!(error, "time unit is given twice");
    }

    // ------------------------------------------------------------------
    // Conversion
    // ------------------------------------------------------------------

    #[test]
    fn values_move_by_their_dimension() {
        let scaled = scale(&demo(), &pico()).unwrap();
        assert_eq!(number(&scaled, "time_unit"), "1ps");
        assert_eq!(number(&scaled, "leakage_power_unit"), "1pW");
        assert_eq!(
            scaled.complex("capacitive_load_unit").unwrap().values,
            [Value::number(1.0), Value::quoted("ff")]
        );
        assert_eq!(number(&scaled, "nom_voltage"), "1.8000000000");
        assert_eq!(number(&scaled, "k_volt_cell_rise"), "0.5");

        let wire = scaled.group("wire_load", "Small").unwrap();
        assert_eq!(number(wire, "capacitance"), "0.0142");
        assert_eq!(number(wire, "resistance"), "0.0745");
        assert_eq!(number(wire, "slope"), "8.3631");

        let template = scaled.group("lu_table_template", "del_1_2").unwrap();
        assert_eq!(template.complex("index_1").unwrap().values, [Value::quoted("1000")]);
        assert_eq!(template.complex("index_2").unwrap().values, [Value::quoted("1000, 2000")]);

        let cell = scaled.group("cell", "inv").unwrap();
        assert_eq!(number(cell, "area"), "3.75");
        assert_eq!(number(cell, "cell_leakage_power"), "15.4627");
        assert_eq!(number(cell.groups("leakage_power").next().unwrap(), "value"), "11.65228");

        // Internal power is energy, capacitance times voltage squared
        let pin = cell.group("pin", "A").unwrap();
        assert_eq!(number(pin, "capacitance"), "2.3");
        let power = pin.groups("internal_power").next().unwrap();
        let rise = power.group("rise_power", "power_1").unwrap();
        assert_eq!(rise.complex("values").unwrap().values, [Value::quoted("3.8935, -3.2019")]);

        let timing = cell.group("pin", "Y").unwrap().groups("timing").next().unwrap();
        let delay = timing.group("cell_rise", "del_1_2").unwrap();
        assert_eq!(delay.complex("index_1").unwrap().values, [Value::quoted("10")]);
        assert_eq!(delay.complex("values").unwrap().values, [Value::quoted("73.3046, 80.3707")]);
        let scalar = timing.group("fall_transition", "scalar").unwrap();
        assert_eq!(scalar.complex("values").unwrap().values, [Value::quoted("20")]);
    }

    #[test]
    fn capacitance_alone_moves_internal_power() {
        let scaled = scale(&demo(), &units(&[(Base::Capacitance, "1ff")])).unwrap();
        let pin = scaled.group("cell", "inv").unwrap().group("pin", "A").unwrap();
        let power = pin.groups("internal_power").next().unwrap();
        let rise = power.group("rise_power", "power_1").unwrap();
        assert_eq!(rise.complex("values").unwrap().values, [Value::quoted("3.8935, -3.2019")]);
        // Its index is a transition time, which stays
        let template = scaled.group("power_lut_template", "power_1").unwrap();
        assert_eq!(template.complex("index_1").unwrap().values, [Value::quoted("1, 2")]);
    }

    #[test]
    fn voltage_moves_energy_by_its_square_and_derating_inversely() {
        let scaled = scale(&demo(), &units(&[(Base::Voltage, "1mV")])).unwrap();
        assert_eq!(number(&scaled, "voltage_unit"), "1mV");
        assert_eq!(number(&scaled, "nom_voltage"), "1800");
        assert_eq!(number(&scaled, "nom_temperature"), "25.000000000");
        assert_eq!(number(&scaled, "k_volt_cell_rise"), "0.0005");
        assert_eq!(
            scaled.complex("voltage_map").unwrap().values,
            [Value::quoted("VPWR"), Value::number(1800.0)]
        );
        let pin = scaled.group("cell", "inv").unwrap().group("pin", "A").unwrap();
        let power = pin.groups("internal_power").next().unwrap();
        let rise = power.group("rise_power", "power_1").unwrap();
        assert_eq!(rise.complex("values").unwrap().values, [Value::quoted("3893.5, -3201.9")]);
    }

    #[test]
    fn resistance_moves_wire_load_resistance() {
        let scaled = scale(&demo(), &units(&[(Base::Resistance, "1ohm")])).unwrap();
        assert_eq!(number(&scaled, "pulling_resistance_unit"), "1ohm");
        assert_eq!(number(scaled.group("wire_load", "Small").unwrap(), "resistance"), "74.5");
    }

    #[test]
    fn there_and_back_is_exact() {
        let library = demo();
        let scaled = scale(&library, &pico()).unwrap();
        let back =
            units(&[(Base::Time, "1ns"), (Base::Capacitance, "1pf"), (Base::LeakagePower, "1nW")]);
        let restored = scale(&scaled, &back).unwrap();
        compare::compare(&library, &restored).unwrap();
        assert!(compare::compare(&library, &scaled).is_err());
    }

    // ------------------------------------------------------------------
    // Unknown and garbled items
    // ------------------------------------------------------------------

    #[test]
    fn unknown_attribute_is_named_with_its_line() {
        let text = LIBRARY.replace(
            "      capacitance : 0.0023;\n",
            "      capacitance : 0.0023;\n      nokit_load : 2;\n",
        );
        let error = scaled_error(&text, &pico());
        assert_eq!(
            error,
            "attribute nokit_load of pin has no entry in the dimension table, at line 29 in library (demo) / cell (inv) / pin (A)"
        );

        // Unknown even where no unit moves
        let library = parse_str(&text, "demo.lib").unwrap();
        assert!(check_dimensions(&library).unwrap_err().to_string().contains("nokit_load"));
        check_dimensions(&demo()).unwrap();
    }

    #[test]
    fn unknown_group_and_variable_are_named() {
        let text = LIBRARY
            .replace("leakage_power () {", "nokit_power () {")
            .replace("\"input_transition_time\"", "\"nokit_variable\"");
        let error = scaled_error(&text, &pico());
        assert!(
            error.contains("group nokit_power of cell has no entry in the dimension table, at line 26 in library (demo) / cell (inv)"),
            "{error}"
        );
        assert!(
            error.contains("variable nokit_variable of power_lut_template has no entry in the dimension table, at line 20 in power_lut_template (power_1)"),
            "{error}"
        );
    }

    #[test]
    fn repeated_unknowns_are_counted() {
        let text = LIBRARY
            .replace("area : 3.75;", "nokit_area : 1;\n    nokit_area : 2;\n    nokit_area : 3;");
        let error = scaled_error(&text, &pico());
        assert!(
            error.ends_with("at line 24 in library (demo) / cell (inv) and 2 more places"),
            "{error}"
        );
    }

    #[test]
    fn garbled_quantities_fail() {
        let text = LIBRARY.replace("capacitance : 0.0023;", "capacitance : heavy;");
        let error = scaled_error(&text, &pico());
        assert_eq!(
            error,
            "capacitance value \"heavy\" at line 28 in library (demo) / cell (inv) / pin (A) is not a number"
        );

        let text =
            LIBRARY.replace("\"0.0733046000, 0.0803707000\"", "\"0.0733046000, , 0.0803707000\"");
        let error = scaled_error(&text, &pico());
        assert!(error.starts_with("values value \"\" at line 39"), "{error}");
    }

    #[test]
    fn faults_past_the_listed_count_are_counted() {
        for (count, tail) in
            [(20, None), (21, Some("and 1 more faults")), (25, Some("and 5 more faults"))]
        {
            let rows: String = (0..count).map(|_| "    cell_leakage_power : high;\n").collect();
            let text = LIBRARY.replace("    cell_leakage_power : 0.0154627000;\n", &rows);
            let error = scaled_error(&text, &pico());
            let lines: Vec<&str> = error.lines().collect();
            assert_eq!(lines.len(), 20 + usize::from(tail.is_some()), "{error}");
            assert_eq!(lines.last().copied().filter(|line| line.starts_with("and ")), tail);
        }
    }

    #[test]
    fn table_structure_faults_fail() {
        let text = LIBRARY.replace("cell_rise (\"del_1_2\")", "cell_rise (\"del_9_9\")");
        let error = scaled_error(&text, &pico());
        assert!(
            error.contains(
                "names template \"del_9_9\", which is not a lu_table_template of the library"
            ),
            "{error}"
        );

        let text = LIBRARY.replace("index_1(\"0.0100000000\");", "index_3(\"0.0100000000\");");
        let error = scaled_error(&text, &pico());
        assert!(
            error.contains("index_3 at line 38")
                && error.contains("has no variable_3 in its template"),
            "{error}"
        );

        let text = LIBRARY.replace("    area : 3.75;\n", "    area : 3.75;\n    values(\"1\");\n");
        let error = scaled_error(&text, &pico());
        assert!(
            error.contains("values at line 25") && error.contains("is outside a table"),
            "{error}"
        );

        let text =
            LIBRARY.replace("voltage_map(\"VPWR\", 1.8000000000);", "voltage_map(\"VPWR\");");
        let error = scaled_error(&text, &units(&[(Base::Voltage, "1mV")]));
        assert!(
            error.contains("voltage_map at line 11") && error.contains("needs a name and a value"),
            "{error}"
        );

        for (from, to) in [
            ("index_1(\"0.0100000000\");", "index_x(\"0.0100000000\");"),
            ("index_1(\"0.0100000000\");", "index_0(\"0.0100000000\");"),
            ("variable_2 : ", "variable_x : "),
        ] {
            let error = scaled_error(&LIBRARY.replace(from, to), &pico());
            assert!(
                error.contains("is not a numbered index or variable of a table or template"),
                "{to}: {error}"
            );
        }

        let text =
            LIBRARY.replace("      related_pin : \"A\";\n", "      variable_1 : \"time\";\n");
        let error = scaled_error(&text, &pico());
        assert!(error.starts_with("attribute variable_1 of timing has no entry"), "{error}");

        let text = LIBRARY.replace("library (\"demo\")", "cell (\"demo\")");
        assert_eq!(scaled_error(&text, &[]), "top group is cell, not library");
    }
}
