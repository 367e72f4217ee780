// ----------------------------------------------------------------------
// arcs.rs     Combinational arcs, sense and side state
// ----------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::characterise::cell::{Cell, Direction};
use crate::liberty::expr::{self, Expr};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }

    /// Output level after the related pin rises.
    pub fn output_rises_with_input(self) -> Result<bool> {
        match self {
            Sense::PositiveUnate => Ok(true),
            Sense::NegativeUnate => Ok(false),
            Sense::NonUnate => bail!("a non-unate arc has no single output edge for an input edge"),
        }
    }
}

/// One input-to-output arc with the side-input levels it is measured at.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Arc {
    pub related_pin: String,
    pub output: String,
    pub sense: Sense,
    pub timing_type: String,
    /// Every other input's level, the one state in which the related pin moves the output
    pub side: BTreeMap<String, bool>,
}

fn function_of(cell: &Cell, output: &str) -> Result<Expr> {
    let pin = cell
        .pins
        .iter()
        .find(|pin| pin.name == output && pin.direction == Direction::Output)
        .with_context(|| format!("{} has no output {output}", cell.name))?;
    let text = pin.function.as_deref().with_context(|| format!("{} output {output} has no function", cell.name))?;
    expr::parse(text).map_err(|error| anyhow::anyhow!("{} output {output}: {error}", cell.name))
}

/// Output value over a full input assignment.
fn value(function: &Expr, levels: &BTreeMap<String, bool>) -> Result<bool> {
    function
        .eval(&|name| levels.get(name).copied())
        .with_context(|| format!("function {} names a pin that is no input", function.to_liberty()))
}

/// Every assignment of the side inputs, in binary order of the input list.
fn side_states(inputs: &[String], related: &str) -> Vec<BTreeMap<String, bool>> {
    let sides: Vec<&String> = inputs.iter().filter(|name| *name != related).collect();
    (0..1usize << sides.len())
        .map(|bits| sides.iter().enumerate().map(|(index, name)| ((*name).clone(), bits >> (sides.len() - 1 - index) & 1 == 1)).collect())
        .collect()
}

/// The sense of `related` in `function`: how the output follows a rising related pin over
/// every side state.
pub fn sense(function: &Expr, inputs: &[String], related: &str) -> Result<Sense> {
    let (mut rises, mut falls) = (false, false);
    for side in side_states(inputs, related) {
        let mut levels = side.clone();
        levels.insert(related.to_string(), false);
        let low = value(function, &levels)?;
        levels.insert(related.to_string(), true);
        let high = value(function, &levels)?;
        rises |= !low && high;
        falls |= low && !high;
    }
    Ok(match (rises, falls) {
        (true, false) => Sense::PositiveUnate,
        (false, true) => Sense::NegativeUnate,
        (true, true) => Sense::NonUnate,
        (false, false) => bail!("{related} never moves the output of {}", function.to_liberty()),
    })
}

/// Fails unless `claimed` is the sense that the function gives.
pub fn check_sense(function: &Expr, inputs: &[String], related: &str, claimed: Sense) -> Result<()> {
    let derived = sense(function, inputs, related)?;
    if derived != claimed {
        bail!(
            "arc {related} of {} is {}, not {}",
            function.to_liberty(),
            derived.liberty(),
            claimed.liberty()
        );
    }
    Ok(())
}

/// Every combinational arc of a cell without storage. Each arc is measured in the one side state
/// in which its pin moves the output; a cell with more than one such state would need the slowest
/// of them, which this engine does not search, so it is refused.
pub fn arcs(cell: &Cell) -> Result<Vec<Arc>> {
    if !cell.is_combinational() {
        bail!("{} has storage; only cells without storage have combinational arcs here", cell.name);
    }
    let inputs: Vec<String> = cell.inputs().iter().map(|pin| pin.name.clone()).collect();
    let mut found = Vec::new();
    for output in cell.outputs() {
        let function = function_of(cell, &output.name)?;
        for related in &inputs {
            if !function.variables().contains(related) {
                continue;
            }
            let sense = sense(&function, &inputs, related)?;
            let moving: Vec<BTreeMap<String, bool>> = side_states(&inputs, related)
                .into_iter()
                .filter(|side| {
                    let mut levels = side.clone();
                    levels.insert(related.clone(), false);
                    let low = value(&function, &levels);
                    levels.insert(related.clone(), true);
                    matches!((low, value(&function, &levels)), (Ok(low), Ok(high)) if low != high)
                })
                .collect();
            let side = match moving.as_slice() {
                [one] => one.clone(),
                _ => bail!(
                    "{} arc {related} to {}: {} side states move the output, and only one is supported",
                    cell.name,
                    output.name,
                    moving.len()
                ),
            };
            found.push(Arc {
                related_pin: related.clone(),
                output: output.name.clone(),
                sense,
                timing_type: "combinational".to_string(),
                side,
            });
        }
    }
    if found.is_empty() {
        bail!("{} has no combinational arc", cell.name);
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn senses_follow_the_function() {
        let cases = [
            ("!A", vec!["A"], "A", Sense::NegativeUnate),
            ("A", vec!["A"], "A", Sense::PositiveUnate),
            ("!(A&B)", vec!["A", "B"], "B", Sense::NegativeUnate),
            ("!(A|B)", vec!["A", "B"], "A", Sense::NegativeUnate),
            ("A&B", vec!["A", "B"], "A", Sense::PositiveUnate),
            ("A^B", vec!["A", "B"], "A", Sense::NonUnate),
        ];
        for (text, inputs, related, expected) in cases {
            let function = expr::parse(text).unwrap();
            assert_eq!(sense(&function, &names(&inputs), related).unwrap(), expected, "{text} {related}");
        }
    }

    #[test]
    fn wrong_sense_fails() {
        let function = expr::parse("!(A&B)").unwrap();
        let inputs = names(&["A", "B"]);
        check_sense(&function, &inputs, "A", Sense::NegativeUnate).unwrap();
        for wrong in [Sense::PositiveUnate, Sense::NonUnate] {
            let error = check_sense(&function, &inputs, "A", wrong).unwrap_err().to_string();
            assert!(error.contains("is negative_unate"), "{error}");
        }
        let buffer = expr::parse("A").unwrap();
        assert!(check_sense(&buffer, &names(&["A"]), "A", Sense::NegativeUnate).is_err());
    }

    #[test]
    fn pin_that_never_moves_the_output_fails() {
        let function = expr::parse("A|!A").unwrap();
        assert!(sense(&function, &names(&["A"]), "A").is_err());
    }

    #[test]
    fn output_edge_of_each_sense() {
        assert!(Sense::PositiveUnate.output_rises_with_input().unwrap());
        assert!(!Sense::NegativeUnate.output_rises_with_input().unwrap());
        assert!(Sense::NonUnate.output_rises_with_input().is_err());
    }
}
