// ----------------------------------------------------------------------
// netlist.rs  Cell subcircuits taken from the kit's netlist
// ----------------------------------------------------------------------

use std::path::Path;

use anyhow::{bail, Context, Result};

/// One `.subckt` block of the kit netlist, as text, with its port order.
#[derive(Debug, Clone, PartialEq)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
}

/// Reads `path` in place and returns the subcircuit `name`.
pub fn read_subcircuit(path: &Path, name: &str) -> Result<Subcircuit> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("reading netlist {}", path.display()))?;
    find_subcircuit(&text, name).with_context(|| format!("in netlist {}", path.display()))
}

/// Finds `.subckt name ...` up to its `.ends`, joining `+` continuation lines.
pub fn find_subcircuit(text: &str, name: &str) -> Result<Subcircuit> {
    let mut lines: Vec<String> = Vec::new();
    let mut inside = false;

    for raw in text.lines() {
        let line = raw.trim_end();
        let lower = line.trim_start().to_ascii_lowercase();
        if !inside {
            let mut words = lower.split_whitespace();
            if words.next() == Some(".subckt") && words.next() == Some(&name.to_ascii_lowercase()) {
                inside = true;
                lines.push(line.trim_start().to_string());
            }
            continue;
        }
        if let Some(rest) = line.trim_start().strip_prefix('+') {
            match lines.last_mut() {
                Some(last) => {
                    last.push(' ');
                    last.push_str(rest.trim());
                }
                None => bail!("continuation line before any line of {name}"),
            }
            continue;
        }
        if lower.starts_with('*') || lower.is_empty() {
            continue;
        }
        lines.push(line.trim_start().to_string());
        if lower.starts_with(".ends") {
            let header: Vec<&str> = lines[0].split_whitespace().collect();
            let ports = header[2..]
                .iter()
                .take_while(|word| !word.contains('='))
                .map(|word| word.to_string())
                .collect();
            return Ok(Subcircuit { name: name.to_string(), ports, text: lines.join("\n") + "\n" });
        }
    }
    if inside {
        bail!("subcircuit {name} has no .ends");
    }
    bail!("no subcircuit {name}")
}

/// The kit's model files set `.option scale=1e-6`, so the netlist's w and l are micrometres.
pub const INSTANCE_SCALE_M: f64 = 1e-6;

/// One transistor of a subcircuit, by its instance name in the kit netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub name: String,
    pub device: String,
    pub width_m: f64,
    pub length_m: f64,
}

/// A SPICE number with its scale suffix (`650000u`, `1e+06u`, `0.15`).
pub fn spice_number(text: &str) -> Result<f64> {
    let lower = text.trim().to_ascii_lowercase();
    let split = lower
        .char_indices()
        .find(|(index, c)| {
            c.is_ascii_alphabetic() && !(*c == 'e' && lower[index + 1..].starts_with(|d: char| d.is_ascii_digit() || d == '+' || d == '-'))
        })
        .map(|(index, _)| index)
        .unwrap_or(lower.len());
    let (mantissa, suffix) = lower.split_at(split);
    let value: f64 = mantissa.parse().with_context(|| format!("number {text} is not understood"))?;
    let factor = match suffix {
        "" => 1.0,
        _ if suffix.starts_with("meg") => 1e6,
        _ if suffix.starts_with("mil") => 25.4e-6,
        _ => match suffix.chars().next() {
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            _ => bail!("number {text} has an unknown suffix"),
        },
    };
    let value = value * factor;
    if !value.is_finite() {
        bail!("number {text} is not finite");
    }
    Ok(value)
}

/// A transistor line's name, drain, gate, source, body and device type, the words before its
/// parameters.
pub fn terminals(line: &str) -> Result<[&str; 6]> {
    let bare: Vec<&str> = line.split_whitespace().take_while(|word| !word.contains('=')).collect();
    match bare[..] {
        [name, drain, gate, source, body, device] => Ok([name, drain, gate, source, body, device]),
        _ => bail!("a transistor line gives its name, drain, gate, source, body and device type"),
    }
}

impl Subcircuit {
    /// Every transistor instance with its device type, width and length.
    pub fn transistors(&self) -> Result<Vec<Transistor>> {
        let mut transistors = Vec::new();
        for (name, line) in self.devices() {
            let words: Vec<&str> = line.split_whitespace().collect();
            let bare: Vec<&str> = words.iter().copied().take_while(|word| !word.contains('=')).collect();
            if bare.len() < 6 {
                bail!("device line of {} not understood: {line}", self.name);
            }
            let device = bare[bare.len() - 1].to_string();
            let parameter = |key: &str| -> Result<f64> {
                let text = words[bare.len()..]
                    .iter()
                    .find_map(|word| {
                        let (name, value) = word.split_once('=')?;
                        name.eq_ignore_ascii_case(key).then_some(value)
                    })
                    .with_context(|| format!("{name} of {} has no {key}", self.name))?;
                Ok(spice_number(text)? * INSTANCE_SCALE_M)
            };
            transistors.push(Transistor {
                name: name.to_string(),
                device,
                width_m: parameter("w")?,
                length_m: parameter("l")?,
            });
        }
        if transistors.is_empty() {
            bail!("subcircuit {} holds no transistor", self.name);
        }
        Ok(transistors)
    }

    /// Instance lines (`X...` or `M...`), with their names.
    pub fn devices(&self) -> Vec<(&str, &str)> {
        self.text
            .lines()
            .filter(|line| {
                let first = line.chars().next().unwrap_or(' ').to_ascii_lowercase();
                first == 'x' || first == 'm'
            })
            .map(|line| (line.split_whitespace().next().unwrap_or(""), line))
            .collect()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "* header\n.subckt other A Y\nX0 Y A VGND VNB nfet w=1 l=1\n.ends\n\n\
.subckt sky130_fd_sc_hd__demo_1 A B VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n\
+ w=650000u l=150000u\n* comment\nX1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n";

    #[test]
    fn finds_block_and_ports() {
        let subcircuit = find_subcircuit(TEXT, "sky130_fd_sc_hd__demo_1").unwrap();
        assert_eq!(subcircuit.ports, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        let devices = subcircuit.devices();
        assert_eq!(devices.len(), 2);
        assert!(devices[0].1.ends_with("w=650000u l=150000u"));
        assert!(subcircuit.text.ends_with(".ends\n"));
    }

    #[test]
    fn transistors_with_width_and_length() {
        let subcircuit = find_subcircuit(TEXT, "sky130_fd_sc_hd__demo_1").unwrap();
        let transistors = subcircuit.transistors().unwrap();
        assert_eq!(transistors.len(), 2);
        assert_eq!(transistors[0].name, "X0");
        assert_eq!(transistors[0].device, "sky130_fd_pr__nfet_01v8");
        assert!((transistors[0].width_m - 0.65e-6).abs() < 1e-18);
        assert!((transistors[1].width_m - 1.0e-6).abs() < 1e-18);
        assert!((transistors[1].length_m - 0.15e-6).abs() < 1e-18);

        let no_width = find_subcircuit(".subckt bad A Y\nX0 Y A VGND VNB nfet l=1\n.ends\n", "bad").unwrap();
        assert!(no_width.transistors().unwrap_err().to_string().contains("no w"));
    }

    #[test]
    fn spice_numbers_and_suffixes() {
        for (text, value) in [("650000u", 0.65), ("1e+06u", 1.0), ("0.15", 0.15), ("2meg", 2e6), ("3.3n", 3.3e-9), ("1e-3", 1e-3)] {
            assert!((spice_number(text).unwrap() - value).abs() <= 1e-12 * value, "{text}");
        }
        assert!(spice_number("12x").is_err());
        assert!(spice_number("u").is_err());
    }

    #[test]
    fn terminals_before_the_parameters() {
        let line = "X6 Q a_1283_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 w=1 l=0.15";
        assert_eq!(terminals(line).unwrap(), ["X6", "Q", "a_1283_21", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt"]);
        assert!(terminals("X6 Q a_1283_21 VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15").is_err());
        assert!(terminals("X6 Q a_1283_21 VPWR VPB VPB sky130_fd_pr__pfet_01v8_hvt w=1").is_err());
    }

    #[test]
    fn missing_or_open_block_fails() {
        assert!(find_subcircuit(TEXT, "nokit_inv_1").is_err());
        assert!(find_subcircuit(".subckt open A Y\nX0 Y A\n", "open").is_err());
    }
}
