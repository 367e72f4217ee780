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
    Combinational,
}

/// Boolean model of one cell's storage group, or of its output function where it has none.
#[derive(Debug, Clone)]
pub struct Model {
    pub kind: Kind,
    pub inputs: Vec<String>,
    /// Storage variable and its inverse, none for a combinational cell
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

impl Model {
    pub fn new(cell: &Cell) -> Result<Model> {
        let inputs: Vec<String> = cell.inputs().iter().map(|pin| pin.name.clone()).collect();
        let Some(group) = &cell.storage else {
            return Model::combinational(cell, inputs);
        };
        let kind = match group.kind.as_str() {
            "ff" => Kind::FlipFlop,
            "latch" => Kind::Latch,
            other => bail!("storage group {other} is not modelled"),
        };
        if group.args.len() != 2 {
            bail!("{} group of {} needs two variables", group.kind, cell.name);
        }
        let variable = group.args[0].text().to_string();
        let inverted_variable = group.args[1].text().to_string();
        if group.attribute("clear_preset_var1").is_some() {
            bail!("clear_preset_var1 is not modelled");
        }

        let outputs = cell.outputs();
        let mut shown = Vec::new();
        for pin in &outputs {
            let function = expr::parse(pin.function.as_deref().unwrap_or(""))
                .map_err(|error| anyhow::anyhow!("function of {}: {error}", pin.name))?;
            if function.variables().contains(&variable) || function.variables().contains(&inverted_variable) {
                shown.push((pin.name.clone(), function));
            }
        }
        if shown.len() != 1 {
            bail!("{}: exactly one output must show the stored value, found {}", cell.name, shown.len());
        }
        let (output, output_function) = shown.remove(0);

        let model = Model {
            kind,
            variable: Some(variable),
            inverted_variable: Some(inverted_variable),
            output,
            output_function,
            clocked_on: optional(group, "clocked_on")?,
            next_state: optional(group, "next_state")?,
            enable: optional(group, "enable")?,
            data_in: optional(group, "data_in")?,
            clear: optional(group, "clear")?,
            preset: optional(group, "preset")?,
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
        for expression in [&model.clocked_on, &model.next_state, &model.enable, &model.data_in, &model.clear, &model.preset]
            .into_iter()
            .flatten()
        {
            for name in expression.variables() {
                if !model.inputs.contains(&name) {
                    bail!("storage group of {} names {name}, which is not an input", cell.name);
                }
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
        let Some(text) = &pin.function else {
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
        })
    }

    fn eval(&self, expression: &Expr, vector: &[bool]) -> Result<bool> {
        let lookup = |name: &str| self.inputs.iter().position(|input| input == name).map(|index| vector[index]);
        expression.eval(&lookup).with_context(|| format!("cannot evaluate {}", expression.to_liberty()))
    }

    /// The stored value that a vector forces on its own, if any. Every vector forces the
    /// output of a combinational cell.
    pub fn forced(&self, vector: &[bool]) -> Result<Option<bool>> {
        if self.kind == Kind::Combinational {
            return self.eval(&self.output_function, vector).map(Some);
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
                return Ok(Some(self.eval(self.next_state.as_ref().unwrap(), before)?));
            }
        }
        Ok(stored)
    }

    /// Every state, input vectors in counting order with the first input most significant.
    pub fn states(&self) -> Result<Vec<State>> {
        let count = self.inputs.len();
        let mut states = Vec::new();
        for number in 0..(1usize << count) {
            let vector: Vec<bool> = (0..count).map(|index| number >> (count - 1 - index) & 1 == 1).collect();
            match self.forced(&vector)? {
                Some(stored) => states.push(State { vector, stored }),
                None => {
                    states.push(State { vector: vector.clone(), stored: false });
                    states.push(State { vector, stored: true });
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

    /// The state's when string: inputs in pin order, then the output of a cell with storage.
    pub fn when(&self, state: &State) -> Result<String> {
        let mut terms: Vec<String> = self
            .inputs
            .iter()
            .zip(&state.vector)
            .map(|(name, value)| if *value { name.clone() } else { format!("!{name}") })
            .collect();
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
