// ----------------------------------------------------------------------
// wiring_charge.rs  Extracted pin capacitance against its wiring
// ----------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::characterise::record::{Capacitance, CellRecord};
use crate::liberty::typed;
use crate::spice::netlist::{self, spice_number, Subcircuit};

/// Largest difference of the added capacitance from the hand value, as a share of the hand value.
pub const LIMIT: f64 = 0.20;

#[derive(clap::Args)]
pub struct Args {
    /// Nominal cell record written by characterise (build/records/nominal/CELL.json)
    #[arg(long)]
    pub record: PathBuf,
    /// Input pin to check
    #[arg(long)]
    pub pin: String,
}

// ----------------------------------------------------------------------
// Hand value
// ----------------------------------------------------------------------

/// What the extracted netlist adds to one net: its capacitors and the diffusion terminals on it.
#[derive(Debug, Clone, PartialEq)]
pub struct NetCharge {
    pub net: String,
    /// Each capacitor on the net, by name, in F.
    pub capacitors: Vec<(String, f64)>,
    /// Drain and source terminals on the net, as DEVICE.d or DEVICE.s.
    pub diffusions: Vec<String>,
    /// Gate terminals on the net.
    pub gates: usize,
}

impl NetCharge {
    pub fn wiring_f(&self) -> f64 {
        self.capacitors.iter().map(|(_, value)| value).sum()
    }
}

/// Capacitors, gates and diffusions on `net` of the extracted subcircuit.
pub fn net_charge(extracted: &Subcircuit, net: &str) -> Result<NetCharge> {
    let same = |node: &str| node.eq_ignore_ascii_case(net);
    let mut charge = NetCharge { net: net.to_string(), capacitors: Vec::new(), diffusions: Vec::new(), gates: 0 };
    for line in extracted.text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        match first.chars().next().map(|c| c.to_ascii_lowercase()) {
            Some('c') => {
                let [name, one, other, value] = words[..] else {
                    bail!("capacitor line of {} not understood: {line}", extracted.name);
                };
                if same(one) || same(other) {
                    let value = spice_number(value).with_context(|| format!("capacitor {name} of {}", extracted.name))?;
                    if !(value >= 0.0) {
                        bail!("capacitor {name} of {} is {value} F", extracted.name);
                    }
                    charge.capacitors.push((name.to_string(), value));
                }
            }
            Some('x' | 'm') => {
                let [name, drain, gate, source, _, _] = netlist::terminals(line)
                    .with_context(|| format!("device line of {} not understood: {line}", extracted.name))?;
                for (terminal, node) in [("d", drain), ("s", source)] {
                    if same(node) {
                        charge.diffusions.push(format!("{name}.{terminal}"));
                    }
                }
                if same(gate) {
                    charge.gates += 1;
                }
            }
            _ => {}
        }
    }
    if charge.capacitors.is_empty() && charge.gates == 0 && charge.diffusions.is_empty() {
        bail!("net {net} is on no device or capacitor of {}", extracted.name);
    }
    Ok(charge)
}

// ----------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------

/// Share by which the measured rise differs from the hand value; beyond LIMIT fails.
pub fn compare(added_f: f64, hand_f: f64) -> Result<f64> {
    if !(hand_f.is_finite() && hand_f > 0.0) || !added_f.is_finite() {
        bail!("added capacitance {added_f:e} F and hand value {hand_f:e} F cannot be compared");
    }
    let difference = (added_f - hand_f) / hand_f;
    if difference.abs() > LIMIT {
        bail!(
            "extracted less plain capacitance {:.4} fF differs from the hand value {:.4} fF by {:+.1} %, beyond {} %",
            added_f * 1e15,
            hand_f * 1e15,
            100.0 * difference,
            100.0 * LIMIT
        );
    }
    Ok(difference)
}

/// The pin's written capacitance (mean of both edges) in F.
fn pin_f(capacitance: &Capacitance, record: &CellRecord, pin: &str) -> Result<f64> {
    let unit = typed::unit_scale(&record.capacitive_load_unit, "f")
        .with_context(|| format!("record of {} capacitive_load_unit", record.cell))?;
    let measured = capacitance
        .pin(pin)
        .with_context(|| format!("record of {} has no capacitance of pin {pin} on {}", record.cell, capacitance.netlist))?;
    Ok(measured.capacitance * unit)
}

/// Figures of one check.
#[derive(Debug, Clone, PartialEq)]
pub struct Checked {
    pub plain_f: f64,
    pub extracted_f: f64,
    pub charge: NetCharge,
    pub difference: f64,
}

/// The pin's extracted capacitance less its plain one against the wiring on its net. The junction
/// charge of a drain or source is not computed, so a pin on diffusion is refused.
pub fn check(record: &CellRecord, extracted: &Subcircuit, pin: &str) -> Result<Checked> {
    if record.scenario != "nominal" {
        bail!("record of {} is of scenario {}, not nominal", record.cell, record.scenario);
    }
    let charge = net_charge(extracted, pin)?;
    if !charge.diffusions.is_empty() {
        bail!(
            "pin {pin} of {} is on the diffusion of {}, whose junction charge this hand check does not compute",
            record.cell,
            charge.diffusions.join(" ")
        );
    }
    let plain = record.plain_capacitance.as_ref().with_context(|| format!("record of {} holds no plain-netlist capacitance", record.cell))?;
    let plain_f = pin_f(plain, record, pin)?;
    let extracted_f = pin_f(&record.capacitance, record, pin)?;
    let difference = compare(extracted_f - plain_f, charge.wiring_f())?;
    Ok(Checked { plain_f, extracted_f, charge, difference })
}

pub fn run(args: Args) -> Result<()> {
    let record = CellRecord::read(&args.record)?;
    let path = Path::new(&record.capacitance.netlist);
    let extracted = netlist::read_subcircuit(path, &record.cell)
        .with_context(|| format!("extracted netlist of {} (make {})", record.cell, path.display()))?;
    let checked = check(&record, &extracted, &args.pin).with_context(|| format!("{} pin {}", record.cell, args.pin))?;
    println!(
        "{} {}: extracted {:.4} fF less plain {:.4} fF is {:.4} fF, against {:.4} fF from {} capacitors on {} in {} and no drain or source, {:+.1} % (limit {} %)",
        record.cell,
        args.pin,
        checked.extracted_f * 1e15,
        checked.plain_f * 1e15,
        (checked.extracted_f - checked.plain_f) * 1e15,
        checked.charge.wiring_f() * 1e15,
        checked.charge.capacitors.len(),
        args.pin,
        path.display(),
        100.0 * checked.difference,
        100.0 * LIMIT
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = ".subckt demo A B VGND VNB VPB VPWR Y\n\
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15\n\
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
X2 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n\
Cw0 A VGND 1e-16\nCw1 VPWR A 2.5e-16\nCw2 Y B 0.5f\n.ends\n";

    fn subcircuit(text: &str) -> Subcircuit {
        netlist::find_subcircuit(text, "demo").unwrap()
    }

    #[test]
    fn capacitors_on_either_terminal_add() {
        let charge = net_charge(&subcircuit(TEXT), "A").unwrap();
        assert_eq!(charge.capacitors.len(), 2);
        assert!((charge.wiring_f() - 3.5e-16).abs() < 1e-30);
        assert_eq!(charge.gates, 2);
        assert!(charge.diffusions.is_empty());
        let charge = net_charge(&subcircuit(TEXT), "b").unwrap();
        assert!((charge.wiring_f() - 0.5e-15).abs() < 1e-30);
    }

    #[test]
    fn diffusion_terminals_are_listed() {
        let charge = net_charge(&subcircuit(TEXT), "Y").unwrap();
        assert_eq!(charge.diffusions, ["X0.d", "X1.d", "X2.d"]);
        let charge = net_charge(&subcircuit(TEXT), "n1").unwrap();
        assert_eq!(charge.diffusions, ["X2.s"]);
    }

    #[test]
    fn missing_net_and_garbled_lines_fail() {
        assert!(net_charge(&subcircuit(TEXT), "nokit").unwrap_err().to_string().contains("on no device"));
        let garbled = TEXT.replace("Cw2 Y B 0.5f", "Cw2 Y B");
        assert!(net_charge(&subcircuit(&garbled), "A").is_err());
        let garbled = TEXT.replace("Cw1 VPWR A 2.5e-16", "Cw1 VPWR A 2.5q");
        assert!(net_charge(&subcircuit(&garbled), "A").is_err());
    }

    #[test]
    fn limit_at_twenty_percent_both_sides() {
        let hand = 0.906e-15;
        assert!(compare(hand * 1.1999, hand).is_ok());
        assert!(compare(hand * 1.2001, hand).is_err());
        assert!(compare(hand * 0.8001, hand).is_ok());
        assert!(compare(hand * 0.7999, hand).is_err());
        // a factor of 2 either way fails
        assert!(compare(hand * 2.0, hand).is_err());
        assert!(compare(hand / 2.0, hand).is_err());
        assert!(compare(hand, 0.0).is_err());
        assert!(compare(f64::NAN, hand).is_err());
    }
}
