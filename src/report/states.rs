// ----------------------------------------------------------------------
// states.rs   Liberty leakage states and matching by meaning
// ----------------------------------------------------------------------

use std::path::Path;

use anyhow::{bail, Context, Result};

use crate::liberty::expr::{self, Expr};
use crate::liberty::{parser, typed, Group};

/// One state of a cell: its when text and meaning.
#[derive(Debug, Clone, PartialEq)]
pub struct State {
    pub when: String,
    pub expr: Expr,
}

impl State {
    pub fn parse(when: &str) -> Result<State> {
        let expr = expr::parse(when).map_err(|error| anyhow::anyhow!("when \"{when}\": {error}"))?;
        Ok(State { when: when.to_string(), expr })
    }
}

/// The leakage_power groups of one cell, values in W.
#[derive(Debug, Clone)]
pub struct Leakage {
    pub unit: String,
    pub states: Vec<State>,
    pub values_w: Vec<f64>,
}

pub fn load(path: &Path) -> Result<Group> {
    if !path.is_file() {
        bail!("Liberty file {} does not exist", path.display());
    }
    parser::parse_file(path).with_context(|| format!("reading Liberty {}", path.display()))
}

/// Leakage states of `cell` in a parsed library, converted with its header's unit.
pub fn leakage(library: &Group, cell: &str, source: &str) -> Result<Leakage> {
    let header = typed::header(library).with_context(|| format!("header of {source}"))?;
    let unit_w = header.leakage_power_unit_w;
    if !(unit_w.is_finite() && unit_w > 0.0) {
        bail!("{source}: leakage_power_unit {} gives {unit_w} W", header.leakage_power_unit);
    }
    let found = typed::cell_leakage(library, cell).with_context(|| format!("cell {cell} in {source}"))?;

    let mut states = Vec::new();
    let mut values_w = Vec::new();
    for group in &found.states {
        let (Some(expr), Some(when)) = (&group.when, &group.when_text) else {
            bail!("{source}: cell {cell} has a leakage_power group without when (value {})", group.value);
        };
        if !group.value.is_finite() {
            bail!("{source}: cell {cell} state {when} has value {}", group.value);
        }
        states.push(State { when: when.clone(), expr: expr.clone() });
        values_w.push(group.value * unit_w);
    }
    if states.is_empty() {
        bail!("{source}: cell {cell} has no leakage_power group");
    }
    Ok(Leakage { unit: header.leakage_power_unit, states, values_w })
}

/// For each state of `left`, the index of the one state of `right` with the same meaning.
/// Every state on either side must be matched exactly once.
pub fn pair(left_name: &str, left: &[State], right_name: &str, right: &[State]) -> Result<Vec<usize>> {
    let mut problems = Vec::new();
    let mut pairs = Vec::new();
    let mut used = vec![Vec::new(); right.len()];

    for (index, state) in left.iter().enumerate() {
        let matches: Vec<usize> =
            (0..right.len()).filter(|&other| expr::equivalent(&state.expr, &right[other].expr)).collect();
        match matches.as_slice() {
            [] => problems.push(format!("{right_name} lacks state {} of {left_name}", state.when)),
            [one] => {
                used[*one].push(index);
                pairs.push(*one);
            }
            many => {
                let names: Vec<&str> = many.iter().map(|&other| right[other].when.as_str()).collect();
                problems.push(format!(
                    "state {} of {left_name} is matched twice in {right_name} ({})",
                    state.when,
                    names.join(", ")
                ));
            }
        }
    }
    for (other, users) in used.iter().enumerate() {
        match users.len() {
            0 => problems.push(format!("{right_name} has state {} that {left_name} lacks", right[other].when)),
            1 => {}
            _ => {
                let names: Vec<&str> = users.iter().map(|&index| left[index].when.as_str()).collect();
                problems.push(format!(
                    "state {} of {right_name} is matched twice in {left_name} ({})",
                    right[other].when,
                    names.join(", ")
                ));
            }
        }
    }

    if !problems.is_empty() {
        bail!("{}", problems.join("; "));
    }
    Ok(pairs)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn states(whens: &[&str]) -> Vec<State> {
        whens.iter().map(|when| State::parse(when).unwrap()).collect()
    }

    #[test]
    fn pairs_by_meaning_not_text() {
        let record = states(&["RESET_B&CLK&!D&Q", "!RESET_B&!CLK&!D&!Q"]);
        let liberty = states(&["!CLK & !D & !Q & !RESET_B", "Q&CLK&RESET_B&!D"]);
        assert_eq!(pair("record", &record, "library", &liberty).unwrap(), [1, 0]);
    }

    #[test]
    fn missing_state_fails() {
        let record = states(&["D&GATE&Q", "!D&GATE&!Q"]);
        let liberty = states(&["D&GATE&Q"]);
        let error = pair("record", &record, "library", &liberty).unwrap_err().to_string();
        assert!(error.contains("library lacks state !D&GATE&!Q of record"), "{error}");
    }

    #[test]
    fn extra_state_fails() {
        let record = states(&["D&GATE&Q"]);
        let liberty = states(&["D&GATE&Q", "!D&GATE&!Q"]);
        let error = pair("record", &record, "library", &liberty).unwrap_err().to_string();
        assert!(error.contains("library has state !D&GATE&!Q that record lacks"), "{error}");
    }

    #[test]
    fn state_matched_twice_fails() {
        let record = states(&["D&GATE&Q", "!D&GATE&!Q"]);
        let liberty = states(&["D&GATE&Q", "GATE&D&Q", "!D&GATE&!Q"]);
        let error = pair("record", &record, "library", &liberty).unwrap_err().to_string();
        assert!(error.contains("state D&GATE&Q of record is matched twice in library"), "{error}");

        let record = states(&["D&GATE&Q", "Q&GATE&D", "!D&GATE&!Q"]);
        let liberty = states(&["D&GATE&Q", "!D&GATE&!Q"]);
        let error = pair("record", &record, "library", &liberty).unwrap_err().to_string();
        assert!(error.contains("state D&GATE&Q of library is matched twice in record"), "{error}");
    }

    #[test]
    fn garbled_when_fails() {
        assert!(State::parse("D&&GATE").unwrap_err().to_string().contains("D&&GATE"));
    }
}
