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

impl Subcircuit {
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
    fn missing_or_open_block_fails() {
        assert!(find_subcircuit(TEXT, "nokit_inv_1").is_err());
        assert!(find_subcircuit(".subckt open A Y\nX0 Y A\n", "open").is_err());
    }
}
