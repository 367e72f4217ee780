// ----------------------------------------------------------------------
// states.rs   Stored states and the input sequences that reach them
// ----------------------------------------------------------------------

use std::collections::{BTreeMap, HashMap, VecDeque};

use anyhow::{bail, Context, Result};

use crate::liberty::expr::{self, Expr};
use crate::liberty::Group;

use super::cell::Cell;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    FlipFlop,
    Latch,
    Statetable,
    Combinational,
}

// ----------------------------------------------------------------------
// Statetable
// ----------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Level {
    Low,
    High,
    Any,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Next {
    Low,
    High,
    Hold,
}

#[derive(Debug, Clone, PartialEq, Eq)]
struct Row {
    inputs: Vec<Level>,
    current: Level,
    next: Next,
}

impl Level {
    fn matches(self, value: bool) -> bool {
        match self {
            Level::Low => !value,
            Level::High => value,
            Level::Any => true,
        }
    }
}

fn letter(value: bool) -> char {
    if value {
        'H'
    } else {
        'L'
    }
}

/// Level of one input or current-state column. Edge symbols are refused, because a
/// level-sensitive table is all the model evaluates.
fn level(symbol: &str, column: &str, row: usize) -> Result<Level> {
    match symbol {
        "L" => Ok(Level::Low),
        "H" => Ok(Level::High),
        "-" => Ok(Level::Any),
        "R" | "F" | "~R" | "~F" => {
            bail!("statetable row {row}: edge symbol {symbol} for {column} is not modelled, only the levels L, H and -")
        }
        _ => bail!("statetable row {row}: symbol {symbol} for {column} is not a level (L, H or -)"),
    }
}

/// A level-sensitive statetable of one internal node.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Statetable {
    pub inputs: Vec<String>,
    pub node: String,
    rows: Vec<Row>,
}

impl Statetable {
    pub fn parse(group: &Group) -> Result<Statetable> {
        let [inputs, nodes] = group.args.as_slice() else {
            bail!("statetable needs two arguments, its inputs and its internal nodes, found {}", group.args.len());
        };
        let inputs: Vec<String> = inputs.text().split_whitespace().map(str::to_string).collect();
        let nodes: Vec<&str> = nodes.text().split_whitespace().collect();
        if inputs.is_empty() {
            bail!("statetable names no input");
        }
        let [node] = nodes.as_slice() else {
            bail!("statetable of {} internal nodes is not modelled, only one", nodes.len());
        };
        let node = node.to_string();
        let Some(table) = group.attribute("table") else {
            bail!("statetable ({}, {node}) has no table", inputs.join(" "));
        };

        let mut rows = Vec::new();
        for (index, text) in table.text().split(',').enumerate() {
            let number = index + 1;
            let fields: Vec<&str> = text.split(':').collect();
            let [given, current, next] = fields.as_slice() else {
                bail!(
                    "statetable row {number} \"{}\" has {} fields, and a row is inputs : current state : next state",
                    text.trim(),
                    fields.len()
                );
            };
            let given: Vec<&str> = given.split_whitespace().collect();
            if given.len() != inputs.len() {
                bail!(
                    "statetable row {number} \"{}\" gives {} input levels for {} inputs",
                    text.trim(),
                    given.len(),
                    inputs.len()
                );
            }
            let levels =
                given.iter().zip(&inputs).map(|(symbol, input)| level(symbol, input, number)).collect::<Result<_>>()?;
            let current = match current.split_whitespace().collect::<Vec<_>>().as_slice() {
                [symbol] => level(symbol, &node, number)?,
                _ => bail!("statetable row {number} \"{}\" needs one current level of {node}", text.trim()),
            };
            let next = match next.split_whitespace().collect::<Vec<_>>().as_slice() {
                ["L"] => Next::Low,
                ["H"] => Next::High,
                ["N"] => Next::Hold,
                [symbol] => bail!("statetable row {number}: next state {symbol} of {node} is not modelled, only L, H and N"),
                _ => bail!("statetable row {number} \"{}\" needs one next state of {node}", text.trim()),
            };
            rows.push(Row { inputs: levels, current, next });
        }
        Ok(Statetable { inputs, node, rows })
    }

    fn describe(&self, values: &[bool], current: bool) -> String {
        let inputs: Vec<String> =
            self.inputs.iter().zip(values).map(|(name, value)| format!("{name}={}", letter(*value))).collect();
        format!("{} with {}={}", inputs.join(" "), self.node, letter(current))
    }

    /// Next value of the node, input values in the table's order. Every row that covers the
    /// inputs and the current value must give the same next value.
    pub fn next(&self, values: &[bool], current: bool) -> Result<bool> {
        let mut found: Option<(usize, bool)> = None;
        for (index, row) in self.rows.iter().enumerate() {
            let covers = row.current.matches(current)
                && row.inputs.iter().zip(values).all(|(level, value)| level.matches(*value));
            if !covers {
                continue;
            }
            let value = match row.next {
                Next::Low => false,
                Next::High => true,
                Next::Hold => current,
            };
            match found {
                Some((first, known)) if known != value => bail!(
                    "statetable rows {} and {} disagree at {}",
                    first + 1,
                    index + 1,
                    self.describe(values, current)
                ),
                Some(_) => {}
                None => found = Some((index, value)),
            }
        }
        match found {
            Some((_, value)) => Ok(value),
            None => bail!("no statetable row covers {}", self.describe(values, current)),
        }
    }

    /// The node values that a held input vector keeps: one where the table forces the node,
    /// both where it holds it.
    pub fn steady(&self, values: &[bool]) -> Result<Vec<bool>> {
        let mut steady = Vec::new();
        for current in [false, true] {
            if self.next(values, current)? == current {
                steady.push(current);
            }
        }
        if steady.is_empty() {
            let inputs: Vec<String> =
                self.inputs.iter().zip(values).map(|(name, value)| format!("{name}={}", letter(*value))).collect();
            bail!("statetable gives {} no steady value at {}", self.node, inputs.join(" "));
        }
        Ok(steady)
    }
}

// ----------------------------------------------------------------------
// Model
// ----------------------------------------------------------------------

/// Boolean model of one cell's storage group, or of its output function where it has none.
#[derive(Debug, Clone)]
pub struct Model {
    pub kind: Kind,
    pub inputs: Vec<String>,
    /// Storage variable (the internal pin of a statetable) and its inverse, none for a
    /// combinational cell
    pub variable: Option<String>,
    pub inverted_variable: Option<String>,
    /// Output pin that shows the stored value (the output value of a combinational
    /// cell), and its function.
    pub output: String,
    output_function: Expr,
    clocked_on: Option<Expr>,
    next_state: Option<Expr>,
    enable: Option<Expr>,
    data_in: Option<Expr>,
    clear: Option<Expr>,
    preset: Option<Expr>,
    statetable: Option<Statetable>,
}

/// One leakage state: an input vector (in `Model::inputs` order) and the stored value,
/// which for a combinational cell is the output value.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct State {
    pub vector: Vec<bool>,
    pub stored: bool,
}

fn optional(group: &Group, name: &str) -> Result<Option<Expr>> {
    match group.attribute(name) {
        None => Ok(None),
        Some(value) => expr::parse(value.text())
            .map(Some)
            .map_err(|error| anyhow::anyhow!("{} attribute {name}: {error}", group.kind)),
    }
}

/// Storage variables of a group and how messages name them.
struct Variables {
    variable: String,
    inverted: Option<String>,
    named: String,
}

impl Variables {
    fn contains(&self, name: &str) -> bool {
        name == self.variable || self.inverted.as_deref() == Some(name)
    }
}

impl Model {
    pub fn new(cell: &Cell) -> Result<Model> {
        let inputs: Vec<String> = cell.inputs().iter().map(|pin| pin.name.clone()).collect();
        let Some(group) = &cell.storage else {
            if let Some(pin) = cell.internal_pins().first() {
                bail!("{}: internal pin {} needs a statetable", cell.name, pin.name);
            }
            return Model::combinational(cell, inputs);
        };
        let kind = match group.kind.as_str() {
            "ff" => Kind::FlipFlop,
            "latch" => Kind::Latch,
            "statetable" => Kind::Statetable,
            other => bail!("storage group {other} is not modelled"),
        };

        // storage variables
        let mut statetable = None;
        let variables = if kind == Kind::Statetable {
            let table = Statetable::parse(group).with_context(|| format!("cell {}", cell.name))?;
            for input in &table.inputs {
                if !inputs.contains(input) {
                    bail!("{}: statetable names {input}, which is not an input pin", cell.name);
                }
            }
            let internal = cell.internal_pins();
            for pin in &internal {
                if pin.internal_node.as_deref() != Some(&table.node) {
                    bail!(
                        "{}: internal pin {} shows node {}, which the statetable lacks (its node is {})",
                        cell.name,
                        pin.name,
                        pin.internal_node.as_deref().unwrap_or(""),
                        table.node
                    );
                }
            }
            let [pin] = internal.as_slice() else {
                bail!(
                    "{}: the statetable node {} needs exactly one internal pin with internal_node {}, found {}",
                    cell.name,
                    table.node,
                    table.node,
                    internal.len()
                );
            };
            let variables = Variables {
                variable: pin.name.clone(),
                inverted: None,
                named: format!("the statetable's internal pin {}", pin.name),
            };
            statetable = Some(table);
            variables
        } else {
            if group.args.len() != 2 {
                bail!("{} group of {} needs two variables", group.kind, cell.name);
            }
            if group.attribute("clear_preset_var1").is_some() {
                bail!("clear_preset_var1 is not modelled");
            }
            if let Some(pin) = cell.internal_pins().first() {
                bail!("{}: internal pin {} needs a statetable, and the cell has a {} group", cell.name, pin.name, group.kind);
            }
            let variable = group.args[0].text().to_string();
            let inverted = group.args[1].text().to_string();
            let named = format!("a variable of the {} group ({variable}, {inverted})", group.kind);
            Variables { variable, inverted: Some(inverted), named }
        };

        // outputs, each naming inputs and storage variables only
        let mut shown = Vec::new();
        for pin in cell.outputs() {
            let Some(text) = pin.logic() else {
                bail!("{}: output {} has no function", cell.name, pin.name);
            };
            let function =
                expr::parse(text).map_err(|error| anyhow::anyhow!("function of {}: {error}", pin.name))?;
            let names = function.variables();
            for name in &names {
                if !inputs.contains(name) && !variables.contains(name) {
                    bail!(
                        "{}: function of {} names {name}, which is neither an input nor {}",
                        cell.name,
                        pin.name,
                        variables.named
                    );
                }
            }
            if names.iter().any(|name| variables.contains(name)) {
                shown.push((pin.name.clone(), function));
            }
        }
        if shown.is_empty() {
            bail!("{}: no output function names {}, so no output shows the stored value", cell.name, variables.named);
        }
        if shown.len() != 1 {
            bail!("{}: exactly one output must show the stored value, found {}", cell.name, shown.len());
        }
        let (output, output_function) = shown.remove(0);

        let model = Model {
            kind,
            variable: Some(variables.variable.clone()),
            inverted_variable: variables.inverted.clone(),
            output,
            output_function,
            clocked_on: optional(group, "clocked_on")?,
            next_state: optional(group, "next_state")?,
            enable: optional(group, "enable")?,
            data_in: optional(group, "data_in")?,
            clear: optional(group, "clear")?,
            preset: optional(group, "preset")?,
            statetable,
            inputs,
        };
        match kind {
            Kind::FlipFlop if model.clocked_on.is_none() || model.next_state.is_none() => {
                bail!("ff group of {} needs clocked_on and next_state", cell.name)
            }
            Kind::Latch if model.enable.is_none() || model.data_in.is_none() => {
                bail!("latch group of {} needs enable and data_in", cell.name)
            }
            _ => {}
        }

        // next_state may name the stored value, the other attributes inputs only
        let attributes = [
            ("clocked_on", &model.clocked_on),
            ("next_state", &model.next_state),
            ("enable", &model.enable),
            ("data_in", &model.data_in),
            ("clear", &model.clear),
            ("preset", &model.preset),
        ];
        for (attribute, expression) in attributes {
            let Some(expression) = expression else { continue };
            for name in expression.variables() {
                let stored = attribute == "next_state" && variables.contains(&name);
                if !model.inputs.contains(&name) && !stored {
                    bail!("storage group of {} names {name} in {attribute}, which is not an input", cell.name);
                }
            }
        }

        // every vector and stored value covered by one answer
        if let Some(table) = &model.statetable {
            for number in 0..(1usize << model.inputs.len()) {
                let vector = model.vector(number);
                table.steady(&model.table_values(&vector))?;
            }
        }
        Ok(model)
    }

    /// A cell without storage: one output whose function names inputs only.
    fn combinational(cell: &Cell, inputs: Vec<String>) -> Result<Model> {
        if inputs.is_empty() {
            bail!("{}: a cell without storage needs at least one input to name its states", cell.name);
        }
        let outputs = cell.outputs();
        let [pin] = outputs.as_slice() else {
            bail!("{}: a cell without storage needs exactly one output, found {}", cell.name, outputs.len());
        };
        let Some(text) = pin.logic() else {
            bail!("{}: output {} has no function, and a cell without storage needs one", cell.name, pin.name);
        };
        let output_function =
            expr::parse(text).map_err(|error| anyhow::anyhow!("{}: function of {}: {error}", cell.name, pin.name))?;
        for name in output_function.variables() {
            if !inputs.contains(&name) {
                bail!("{}: function of {} names {name}, which is not an input", cell.name, pin.name);
            }
        }
        Ok(Model {
            kind: Kind::Combinational,
            inputs,
            variable: None,
            inverted_variable: None,
            output: pin.name.clone(),
            output_function,
            clocked_on: None,
            next_state: None,
            enable: None,
            data_in: None,
            clear: None,
            preset: None,
            statetable: None,
        })
    }

    /// Input vector of a count, the first input most significant.
    fn vector(&self, number: usize) -> Vec<bool> {
        let count = self.inputs.len();
        (0..count).map(|index| number >> (count - 1 - index) & 1 == 1).collect()
    }

    /// A vector's values in the statetable's input order.
    fn table_values(&self, vector: &[bool]) -> Vec<bool> {
        let table = self.statetable.as_ref().expect("statetable model");
        table
            .inputs
            .iter()
            .map(|name| vector[self.inputs.iter().position(|input| input == name).expect("checked input")])
            .collect()
    }

    fn eval(&self, expression: &Expr, vector: &[bool]) -> Result<bool> {
        let lookup = |name: &str| self.inputs.iter().position(|input| input == name).map(|index| vector[index]);
        expression.eval(&lookup).with_context(|| format!("cannot evaluate {}", expression.to_liberty()))
    }

    /// Value of an expression that may name the stored value. An unknown stored value gives
    /// a known result only where both stored values agree.
    fn eval_stored(&self, expression: &Expr, vector: &[bool], stored: Option<bool>) -> Result<Option<bool>> {
        let with = |value: bool| {
            let lookup = |name: &str| {
                if Some(name) == self.variable.as_deref() {
                    Some(value)
                } else if Some(name) == self.inverted_variable.as_deref() {
                    Some(!value)
                } else {
                    self.inputs.iter().position(|input| input == name).map(|index| vector[index])
                }
            };
            expression.eval(&lookup).with_context(|| format!("cannot evaluate {}", expression.to_liberty()))
        };
        match stored {
            Some(value) => with(value).map(Some),
            None => {
                let (low, high) = (with(false)?, with(true)?);
                Ok((low == high).then_some(low))
            }
        }
    }

    /// The stored value that a vector forces on its own, if any. Every vector forces the
    /// output of a combinational cell.
    pub fn forced(&self, vector: &[bool]) -> Result<Option<bool>> {
        match self.kind {
            Kind::Combinational => return self.eval(&self.output_function, vector).map(Some),
            Kind::Statetable => {
                let table = self.statetable.as_ref().expect("statetable model");
                return Ok(match table.steady(&self.table_values(vector))?.as_slice() {
                    [value] => Some(*value),
                    _ => None,
                });
            }
            Kind::FlipFlop | Kind::Latch => {}
        }
        let clear = match &self.clear { Some(e) => self.eval(e, vector)?, None => false };
        let preset = match &self.preset { Some(e) => self.eval(e, vector)?, None => false };
        if clear && preset {
            bail!("clear and preset both asserted and no clear_preset_var1");
        }
        if clear {
            return Ok(Some(false));
        }
        if preset {
            return Ok(Some(true));
        }
        if self.kind == Kind::Latch && self.eval(self.enable.as_ref().unwrap(), vector)? {
            return Ok(Some(self.eval(self.data_in.as_ref().unwrap(), vector)?));
        }
        Ok(None)
    }

    /// Stored value after the inputs move from `before` to `after`.
    pub fn next(&self, before: &[bool], after: &[bool], stored: Option<bool>) -> Result<Option<bool>> {
        if let Some(value) = self.forced(after)? {
            return Ok(Some(value));
        }
        if self.kind == Kind::FlipFlop {
            let clock = self.clocked_on.as_ref().unwrap();
            if !self.eval(clock, before)? && self.eval(clock, after)? {
                return self.eval_stored(self.next_state.as_ref().unwrap(), before, stored);
            }
        }
        Ok(stored)
    }

    /// Every state, input vectors in counting order with the first input most significant.
    /// Both stored values of a vector that holds its value must show on the output.
    pub fn states(&self) -> Result<Vec<State>> {
        let mut states = Vec::new();
        for number in 0..(1usize << self.inputs.len()) {
            let vector = self.vector(number);
            match self.forced(&vector)? {
                Some(stored) => states.push(State { vector, stored }),
                None => {
                    let low = State { vector: vector.clone(), stored: false };
                    let high = State { vector, stored: true };
                    if self.output_value(&low)? == self.output_value(&high)? {
                        bail!(
                            "{} keeps either stored value and {} shows the same level for both, so the two states cannot be told apart",
                            self.input_terms(&low.vector).join("&"),
                            self.output
                        );
                    }
                    states.push(low);
                    states.push(high);
                }
            }
        }
        Ok(states)
    }

    /// Value of the output pin in a state.
    pub fn output_value(&self, state: &State) -> Result<bool> {
        let lookup = |name: &str| {
            if Some(name) == self.variable.as_deref() {
                Some(state.stored)
            } else if Some(name) == self.inverted_variable.as_deref() {
                Some(!state.stored)
            } else {
                self.inputs.iter().position(|input| input == name).map(|index| state.vector[index])
            }
        };
        self.output_function
            .eval(&lookup)
            .with_context(|| format!("cannot evaluate function of {}", self.output))
    }

    fn input_terms(&self, vector: &[bool]) -> Vec<String> {
        self.inputs
            .iter()
            .zip(vector)
            .map(|(name, value)| if *value { name.clone() } else { format!("!{name}") })
            .collect()
    }

    /// The state's when string: inputs in pin order, then the output of a cell with storage.
    pub fn when(&self, state: &State) -> Result<String> {
        let mut terms = self.input_terms(&state.vector);
        if self.kind == Kind::Combinational {
            return Ok(terms.join("&"));
        }
        let output = self.output_value(state)?;
        terms.push(if output { self.output.clone() } else { format!("!{}", self.output) });
        Ok(terms.join("&"))
    }

    /// Shortest input sequence from power-up (all inputs low) to `target`, one input
    /// toggled a step. The first vector is the power-up vector.
    pub fn sequence(&self, target: &State) -> Result<Vec<Vec<bool>>> {
        let start_vector = vec![false; self.inputs.len()];
        let start = (start_vector.clone(), self.forced(&start_vector)?);
        let mut parent: HashMap<(Vec<bool>, Option<bool>), (Vec<bool>, Option<bool>)> = HashMap::new();
        let mut queue = VecDeque::from([start.clone()]);
        let mut seen = std::collections::HashSet::from([start.clone()]);

        while let Some(node) = queue.pop_front() {
            if node.0 == target.vector && node.1 == Some(target.stored) {
                let mut path = vec![node.0.clone()];
                let mut current = node;
                while let Some(previous) = parent.get(&current) {
                    path.push(previous.0.clone());
                    current = previous.clone();
                }
                path.reverse();
                return Ok(path);
            }
            for index in 0..self.inputs.len() {
                let mut after = node.0.clone();
                after[index] = !after[index];
                let stored = self.next(&node.0, &after, node.1)?;
                let next = (after, stored);
                if seen.insert(next.clone()) {
                    parent.insert(next.clone(), node.clone());
                    queue.push_back(next);
                }
            }
        }
        bail!("state {} cannot be reached from power-up", self.when(target)?)
    }

    /// A vector as a pin map.
    pub fn named(&self, vector: &[bool]) -> BTreeMap<String, bool> {
        self.inputs.iter().cloned().zip(vector.iter().copied()).collect()
    }
}
