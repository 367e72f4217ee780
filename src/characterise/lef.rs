// ----------------------------------------------------------------------
// lef.rs      Cell area from the kit's LEF
// ----------------------------------------------------------------------

use std::path::Path;

use anyhow::{bail, Context, Result};

/// Width times height of MACRO `cell`, in square micrometres.
pub fn area(path: &Path, cell: &str) -> Result<f64> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("reading LEF {}", path.display()))?;
    area_in(&text, cell).with_context(|| format!("in LEF {}", path.display()))
}

pub fn area_in(text: &str, cell: &str) -> Result<f64> {
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] => inside = *name == cell,
            ["END", name] if inside && *name == cell => break,
            ["SIZE", width, "BY", height, ..] if inside => {
                let width: f64 = width.parse().with_context(|| format!("SIZE of {cell}"))?;
                let height: f64 = height.trim_end_matches(';').parse()
                    .with_context(|| format!("SIZE of {cell}"))?;
                return Ok(width * height);
            }
            _ => {}
        }
    }
    bail!("no SIZE for MACRO {cell}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn size_of_named_macro() {
        let text = "MACRO a\n  SIZE 1.0 BY 2.72 ;\nEND a\nMACRO b\n  CLASS CORE ;\n  SIZE 3.68 BY 2.72 ;\nEND b\n";
        assert!((area_in(text, "b").unwrap() - 10.0096).abs() < 1e-9);
        assert!((area_in(text, "a").unwrap() - 2.72).abs() < 1e-9);
        assert!(area_in(text, "nokit_cell").is_err());
    }
}
