// ----------------------------------------------------------------------
// generate.rs  Scenario files written from well edge spacings
// ----------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use super::scenario::{DeviceParameters, Placement, Polarity, Scenario};
use super::shift::{self, Shift};
use crate::edit::write_atomic;
use crate::report::direct_runs::NETLIST;
use crate::report::text::{kit_file, shown};
use crate::spice::netlist::{find_subcircuit, Transistor};

/// BSIM4's default SCREF, in m.
pub const DEFAULT_SCREF_M: f64 = 1e-6;

const RULE: &str = "# ----------------------------------------------------------------------";

// ----------------------------------------------------------------------
// Well proximity integrals
// ----------------------------------------------------------------------

/// SCA, SCB and SCC of a transistor of drawn width `width_m` whose gate lies `sc_m` from one
/// well edge. Each is the integral over the channel width of SCREF^2/x^2, x e^(-10x/SCREF)/SCREF
/// and x e^(-20x/SCREF)/SCREF, divided by the width, as in the BSIM4 MOSFET Model User's Manual,
/// section Well Proximity Effect Model, for an instance given SC alone.
pub fn integrals(sc_m: f64, width_m: f64, scref_m: f64) -> Result<Placement> {
    for (what, value) in [("SC", sc_m), ("W", width_m), ("SCREF", scref_m)] {
        if !value.is_finite() || value <= 0.0 {
            bail!("{what} is {value:e} m, not a positive length");
        }
    }
    let far = sc_m + width_m;
    let sca = scref_m * scref_m / (sc_m * far);
    let scb = ((0.1 * sc_m + 0.01 * scref_m) * (-10.0 * sc_m / scref_m).exp()
        - (0.1 * far + 0.01 * scref_m) * (-10.0 * far / scref_m).exp())
        / width_m;
    let scc = ((0.05 * sc_m + 0.0025 * scref_m) * (-20.0 * sc_m / scref_m).exp()
        - (0.05 * far + 0.0025 * scref_m) * (-20.0 * far / scref_m).exp())
        / width_m;
    Ok(Placement { sca, scb, scc })
}

// ----------------------------------------------------------------------
// Input
// ----------------------------------------------------------------------

/// Gate-to-well-edge spacing of each polarity of one cell, in m.
#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Spacing {
    pub sc_nmos: Option<f64>,
    pub sc_pmos: Option<f64>,
}

impl Spacing {
    pub fn of(&self, polarity: Polarity) -> Option<f64> {
        match polarity {
            Polarity::Nmos => self.sc_nmos,
            Polarity::Pmos => self.sc_pmos,
        }
    }
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ScenarioInput {
    pub description: String,
    pub device: BTreeMap<String, DeviceParameters>,
}

/// The generator's input file.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Input {
    #[serde(default = "default_scref")]
    pub scref: f64,
    pub cell: BTreeMap<String, Spacing>,
    pub scenario: BTreeMap<String, ScenarioInput>,
}

fn default_scref() -> f64 {
    DEFAULT_SCREF_M
}

fn positive(value: f64, what: &str) -> Result<()> {
    if !value.is_finite() || value <= 0.0 {
        bail!("{what} is {value:e} m, not a positive length");
    }
    Ok(())
}

impl Input {
    pub fn parse(text: &str, source: &str) -> Result<Input> {
        let input: Input = toml::from_str(text).with_context(|| format!("parsing generator input {source}"))?;
        positive(input.scref, &format!("{source}: scref"))?;
        if input.cell.is_empty() {
            bail!("generator input {source} names no cell");
        }
        if input.scenario.is_empty() {
            bail!("generator input {source} names no scenario");
        }
        for (cell, spacing) in &input.cell {
            for polarity in [Polarity::Nmos, Polarity::Pmos] {
                if let Some(value) = spacing.of(polarity) {
                    positive(value, &format!("{source}: SC of {} in {cell}", polarity.name()))?;
                }
            }
        }
        for (name, scenario) in &input.scenario {
            if scenario.description.trim().is_empty() {
                bail!("generator input {source}: scenario {name} has no description");
            }
            for (device, parameters) in &scenario.device {
                for (what, value) in [("kvth0we", parameters.kvth0we), ("web", parameters.web), ("wec", parameters.wec)] {
                    if !value.is_finite() {
                        bail!("generator input {source}: {what} of {device} in {name} is {value}, not a finite number");
                    }
                }
            }
        }
        Ok(input)
    }

    pub fn read(path: &Path) -> Result<Input> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading generator input {}", path.display()))?;
        Input::parse(&text, &path.display().to_string())
    }
}

// ----------------------------------------------------------------------
// Generation
// ----------------------------------------------------------------------

/// One transistor with its integrals.
#[derive(Debug, Clone, PartialEq)]
pub struct Placed {
    pub transistor: Transistor,
    pub polarity: Polarity,
    pub placement: Placement,
}

/// One cell of the netlist with its spacings and placed transistors.
#[derive(Debug, Clone, PartialEq)]
pub struct PlacedCell {
    pub name: String,
    pub spacing: Spacing,
    pub transistors: Vec<Placed>,
}

/// Smallest and largest dVth of one polarity of one cell, in V.
#[derive(Debug, Clone, PartialEq)]
pub struct Range {
    pub cell: String,
    pub polarity: Polarity,
    pub count: usize,
    pub smallest_v: f64,
    pub largest_v: f64,
}

/// A scenario file's text, read back, and its dVth ranges.
#[derive(Debug, Clone)]
pub struct Generated {
    pub name: String,
    pub text: String,
    pub scenario: Scenario,
    pub ranges: Vec<Range>,
}

/// Every transistor of every input cell, placed from its cell's spacing and its own width.
pub fn place(input: &Input, netlist: &str) -> Result<Vec<PlacedCell>> {
    let mut cells = Vec::new();
    for (name, spacing) in &input.cell {
        let subcircuit = find_subcircuit(netlist, name).with_context(|| format!("cell {name}"))?;
        let mut transistors = Vec::new();
        for transistor in subcircuit.transistors()? {
            let polarity = Polarity::of(&transistor.device).with_context(|| format!("{name} {}", transistor.name))?;
            let Some(sc) = spacing.of(polarity) else {
                bail!(
                    "cell {name} gives no SC for {} (sc_{}), though its {} is a {}",
                    polarity.name(),
                    polarity.name().to_ascii_lowercase(),
                    transistor.name,
                    transistor.device
                );
            };
            let placement = integrals(sc, transistor.width_m, input.scref)
                .with_context(|| format!("{name} {} ({})", transistor.name, transistor.device))?;
            transistors.push(Placed { transistor, polarity, placement });
        }
        cells.push(PlacedCell { name: name.clone(), spacing: *spacing, transistors });
    }
    Ok(cells)
}

/// Per polarity, in the order nMOS then pMOS, for the polarities present.
pub fn ranges(cell: &str, shifts: &[Shift]) -> Vec<Range> {
    let mut ranges = Vec::new();
    for polarity in [Polarity::Nmos, Polarity::Pmos] {
        let values: Vec<f64> = shifts.iter().filter(|shift| shift.polarity == polarity).map(|shift| shift.dvth_v).collect();
        if values.is_empty() {
            continue;
        }
        ranges.push(Range {
            cell: cell.to_string(),
            polarity,
            count: values.len(),
            smallest_v: values.iter().copied().fold(f64::INFINITY, f64::min),
            largest_v: values.iter().copied().fold(f64::NEG_INFINITY, f64::max),
        });
    }
    ranges
}

fn key(name: &str) -> String {
    if !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-') {
        name.to_string()
    } else {
        toml::Value::String(name.to_string()).to_string()
    }
}

fn quoted(text: &str) -> String {
    toml::Value::String(text.to_string()).to_string()
}

/// Micrometres for comments.
fn microns(metres: f64) -> String {
    format!("{} um", (metres * 1e9).round() / 1e3)
}

/// The file text of one scenario.
pub fn render(name: &str, scenario: &ScenarioInput, cells: &[PlacedCell], scref: f64, input: &str, netlist: &str) -> Result<String> {
    let mut text = String::new();
    let title = format!("{name}.toml");
    writeln!(text, "{RULE}")?;
    writeln!(text, "# {title}  Constructed WPE scenario, generated from well spacings")?;
    writeln!(text, "{RULE}")?;
    writeln!(text, "# Generated by `alder-leak scenario-generate` from {input} and the kit netlist. Do not edit by hand.")?;
    writeln!(text, "# netlist  {netlist}")?;
    writeln!(text, "# scref    {scref:e} m")?;
    writeln!(text)?;
    writeln!(text, "name = {}", quoted(name))?;
    let description = format!("{} It is constructed, because no open kit ships WPE parameters.", scenario.description.trim());
    writeln!(text, "description = {}", quoted(&description))?;

    // device types
    writeln!(text)?;
    writeln!(text, "{RULE}")?;
    writeln!(text, "# Device types")?;
    writeln!(text, "{RULE}")?;
    for (device, parameters) in &scenario.device {
        writeln!(text)?;
        writeln!(text, "[device.{}]", key(device))?;
        writeln!(text, "kvth0we = {:e}", parameters.kvth0we)?;
        writeln!(text, "web     = {:e}", parameters.web)?;
        writeln!(text, "wec     = {:e}", parameters.wec)?;
    }

    // transistors
    for cell in cells {
        writeln!(text)?;
        writeln!(text, "{RULE}")?;
        let spacings: Vec<String> = [Polarity::Nmos, Polarity::Pmos]
            .into_iter()
            .filter_map(|polarity| cell.spacing.of(polarity).map(|sc| format!("{} SC {}", polarity.name(), microns(sc))))
            .collect();
        writeln!(text, "# {}, {}", cell.name, spacings.join(", "))?;
        writeln!(text, "{RULE}")?;
        for placed in &cell.transistors {
            let device = &placed.transistor.device;
            let Some(parameters) = scenario.device.get(device) else {
                bail!("scenario {name} gives no parameters for device type {device} ({} {})", cell.name, placed.transistor.name);
            };
            let dvth_v = shift::dvth(parameters, &placed.placement);
            writeln!(text)?;
            writeln!(text, "# {device}, W {}, dVth {:.3} mV", microns(placed.transistor.width_m), dvth_v * 1e3)?;
            writeln!(text, "[cell.{}.transistor.{}]", key(&cell.name), key(&placed.transistor.name))?;
            writeln!(text, "sca = {:e}", placed.placement.sca)?;
            writeln!(text, "scb = {:e}", placed.placement.scb)?;
            writeln!(text, "scc = {:e}", placed.placement.scc)?;
        }
    }
    Ok(text)
}

/// Every scenario of the input, rendered and read back, before anything is written.
pub fn generate(input: &Input, netlist: &str, input_shown: &str, netlist_shown: &str) -> Result<Vec<Generated>> {
    let cells = place(input, netlist)?;
    let mut generated = Vec::new();
    for (name, scenario_input) in &input.scenario {
        let text = render(name, scenario_input, &cells, input.scref, input_shown, netlist_shown)?;
        let scenario = Scenario::parse(&text, Path::new(&format!("{name}.toml")))?;
        let mut ranges_of_scenario = Vec::new();
        for cell in &cells {
            let transistors: Vec<Transistor> = cell.transistors.iter().map(|placed| placed.transistor.clone()).collect();
            let shifts = shift::shifts(&scenario, &cell.name, &transistors)?;
            ranges_of_scenario.extend(ranges(&cell.name, &shifts));
        }
        generated.push(Generated { name: name.clone(), text, scenario, ranges: ranges_of_scenario });
    }
    Ok(generated)
}

/// The dVth table the command prints.
pub fn table(generated: &[Generated]) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "{:<10} {:<26} {:<8} {:>11} {:>18} {:>18}",
        "scenario", "cell", "polarity", "transistors", "smallest dVth (mV)", "largest dVth (mV)"
    );
    for scenario in generated {
        for range in &scenario.ranges {
            let _ = writeln!(
                text,
                "{:<10} {:<26} {:<8} {:>11} {:>18.3} {:>18.3}",
                scenario.name,
                range.cell,
                range.polarity.name(),
                range.count,
                range.smallest_v * 1e3,
                range.largest_v * 1e3
            );
        }
    }
    text
}

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

#[derive(clap::Args, Debug, Clone)]
pub struct Args {
    /// Generator input with SCREF, the spacings and the scenarios
    #[arg(long)]
    pub input: PathBuf,
    /// Cell netlist, read in place [default: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
    #[arg(long)]
    pub netlist: Option<PathBuf>,
    /// Folder the scenario files are written to
    #[arg(long, default_value = "scenarios")]
    pub output_dir: PathBuf,
}

pub fn run(args: Args) -> Result<()> {
    let input = Input::read(&args.input)?;
    let netlist_path = kit_file(&args.netlist, NETLIST).context("cell netlist")?;
    let netlist = std::fs::read_to_string(&netlist_path).with_context(|| format!("reading netlist {}", netlist_path.display()))?;
    let generated = generate(&input, &netlist, &shown(&args.input), &shown(&netlist_path))?;

    std::fs::create_dir_all(&args.output_dir).with_context(|| format!("creating {}", args.output_dir.display()))?;
    for scenario in &generated {
        write_atomic(&args.output_dir.join(format!("{}.toml", scenario.name)), &scenario.text)?;
    }

    print!("{}", table(&generated));
    for scenario in &generated {
        println!("wrote {}", args.output_dir.join(format!("{}.toml", scenario.name)).display());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const MICRON: f64 = 1e-6;

    fn close(value: f64, expected: f64) -> bool {
        ((value - expected) / expected).abs() <= 1e-9
    }

    const NETLIST_TEXT: &str = "\
.subckt demo_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt demo_latch A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
";

    const INPUT: &str = r#"
scref = 1.0e-6

[cell.demo_inv]
sc_nmos = 4.2e-7
sc_pmos = 1.8e-7

[cell.demo_latch]
sc_nmos = 3.0e-7
sc_pmos = 2.0e-7

[scenario.demo_one]
description = "First demonstration."

[scenario.demo_one.device.sky130_fd_pr__nfet_01v8]
kvth0we = 5.0e-3
web = 370.0
wec = 3.6e4

[scenario.demo_one.device.sky130_fd_pr__special_nfet_01v8]
kvth0we = 4.0e-3
web = 300.0
wec = 2.8e4

[scenario.demo_one.device.sky130_fd_pr__pfet_01v8_hvt]
kvth0we = 2.0e-3
web = 200.0
wec = 2.0e3

[scenario.demo_two]
description = "Second demonstration."

[scenario.demo_two.device.sky130_fd_pr__nfet_01v8]
kvth0we = 5.0e-3
web = 370.0
wec = 3.6e4

[scenario.demo_two.device.sky130_fd_pr__special_nfet_01v8]
kvth0we = 4.0e-3
web = 300.0
wec = 2.8e4

[scenario.demo_two.device.sky130_fd_pr__pfet_01v8_hvt]
kvth0we = 6.0e-3
web = 200.0
wec = 2.0e3
"#;

    fn generated(input: &str) -> Result<Vec<Generated>> {
        let input = Input::parse(input, "demo.toml")?;
        generate(&input, NETLIST_TEXT, "demo.toml", "demo.spice")
    }

    fn error_of(input: &str) -> String {
        format!("{:#}", generated(input).unwrap_err())
    }

    // ------------------------------------------------------------------
    // Integrals
    // ------------------------------------------------------------------

    #[test]
    fn integrals_by_hand() {
        // W = 0.65 um, SC = 0.3 um and SCREF = 1 um, so SC + W = 0.95 um. Every term is a ratio
        // of lengths, so the arithmetic is done in um.
        //   SCA          1 / (0.3 * 0.95) = 1 / 0.285                            = 3.508771929824561
        //   SCB first    (0.1 * 0.3 + 0.01) e^-3      = 0.04 * 4.9787068367863944e-2  = 1.991482734714558e-3
        //   SCB second   (0.1 * 0.95 + 0.01) e^-9.5   = 0.105 * 7.48518298877006e-5   = 7.859442138208563e-6
        //   SCB          (1.991482734714558e-3 - 7.859442138208563e-6) / 0.65      = 3.051728142425153e-3
        //   SCC first    (0.05 * 0.3 + 0.0025) e^-6   = 0.0175 * 2.4787521766663585e-3 = 4.337816309166128e-5
        //   SCC second   (0.05 * 0.95 + 0.0025) e^-19 = 0.05 * 5.602796437537268e-9    = 2.801398218768634e-10
        //   SCC          (4.337816309166128e-5 - 2.801398218768634e-10) / 0.65     = 6.673520454129139e-5
        let placement = integrals(0.3 * MICRON, 0.65 * MICRON, MICRON).unwrap();
        assert!(close(placement.sca, 3.508771929824561), "{}", placement.sca);
        assert!(close(placement.scb, 3.051728142425153e-3), "{}", placement.scb);
        assert!(close(placement.scc, 6.673520454129139e-5), "{}", placement.scc);

        // Slips the tolerance must catch, worked by hand the same way
        //   SCB with SCC's exponent     (0.04 e^-6 - 0.105 e^-19) / 0.65     = 1.5253769042004368e-4
        //   SCB with half its exponent  (0.04 e^-1.5 - 0.105 e^-4.75) / 0.65 = 1.233350524555312e-2
        //   SCC with SCB's exponent     (0.0175 e^-3 - 0.05 e^-9.5) / 0.65   = 1.3346632383742063e-3
        //   SCA without W               1 / (0.3 * 0.3)                      = 11.11111111111111
        assert!(!close(placement.scb, 1.5253769042004368e-4));
        assert!(!close(placement.scb, 1.233350524555312e-2));
        assert!(!close(placement.scc, 1.3346632383742063e-3));
        assert!(!close(placement.sca, 11.11111111111111));
    }

    #[test]
    fn integrals_fall_as_spacing_grows() {
        let spacings = [0.05, 0.1, 0.18, 0.3, 0.42, 0.7, 1.0, 2.0];
        for pair in spacings.windows(2) {
            let near = integrals(pair[0] * MICRON, 0.65 * MICRON, MICRON).unwrap();
            let far = integrals(pair[1] * MICRON, 0.65 * MICRON, MICRON).unwrap();
            assert!(far.sca < near.sca, "SCA at {} and {} um", pair[0], pair[1]);
            assert!(far.scb < near.scb, "SCB at {} and {} um", pair[0], pair[1]);
            assert!(far.scc < near.scc, "SCC at {} and {} um", pair[0], pair[1]);
        }
    }

    #[test]
    fn wider_transistor_gets_smaller_sca() {
        let narrow = integrals(0.3 * MICRON, 0.42 * MICRON, MICRON).unwrap();
        let wide = integrals(0.3 * MICRON, 1.0 * MICRON, MICRON).unwrap();
        assert!(wide.sca < narrow.sca);
        assert!(wide.scb < narrow.scb && wide.scc < narrow.scc);
    }

    #[test]
    fn non_positive_lengths_fail() {
        for (sc, width, scref) in [(0.0, 0.65, 1.0), (-0.1, 0.65, 1.0), (0.3, 0.0, 1.0), (0.3, -0.65, 1.0), (0.3, 0.65, 0.0)] {
            assert!(integrals(sc * MICRON, width * MICRON, scref * MICRON).is_err(), "{sc} {width} {scref}");
        }
        assert!(integrals(f64::NAN, 0.65 * MICRON, MICRON).is_err());
        let tiny = integrals(1e-12, 1e-12, MICRON).unwrap();
        assert!(tiny.sca > 0.0 && tiny.scb >= 0.0 && tiny.scc >= 0.0);
    }

    // ------------------------------------------------------------------
    // Generation
    // ------------------------------------------------------------------

    #[test]
    fn generated_files_read_back_exactly() {
        let generated = generated(INPUT).unwrap();
        assert_eq!(generated.iter().map(|item| item.name.as_str()).collect::<Vec<_>>(), ["demo_one", "demo_two"]);
        let first = &generated[0];
        assert!(first.text.contains("It is constructed, because no open kit ships WPE parameters."));
        assert!(first.text.contains("Do not edit by hand."));
        assert_eq!(first.scenario.devices["sky130_fd_pr__pfet_01v8_hvt"].kvth0we, 2.0e-3);

        let input = Input::parse(INPUT, "demo.toml").unwrap();
        for cell in place(&input, NETLIST_TEXT).unwrap() {
            for placed in &cell.transistors {
                let read = first.scenario.cells[&cell.name].transistor[&placed.transistor.name];
                assert_eq!(read, placed.placement, "{} {}", cell.name, placed.transistor.name);
            }
        }

        // one range per polarity and cell, cells in name order
        assert_eq!(first.ranges.len(), 4);
        let latch_nmos = &first.ranges[2];
        assert_eq!((latch_nmos.cell.as_str(), latch_nmos.polarity, latch_nmos.count), ("demo_latch", Polarity::Nmos, 2));
        assert!(latch_nmos.smallest_v < latch_nmos.largest_v);
    }

    #[test]
    fn ranges_take_least_and_greatest_in_either_order() {
        let shift = |name: &str, polarity, dvth_v| Shift { transistor: name.into(), device: "d".into(), polarity, dvth_v };
        for shifts in [
            vec![shift("X0", Polarity::Nmos, 0.010), shift("X1", Polarity::Nmos, 0.020), shift("X2", Polarity::Pmos, 0.030)],
            vec![shift("X0", Polarity::Nmos, 0.020), shift("X1", Polarity::Nmos, 0.010), shift("X2", Polarity::Pmos, 0.030)],
        ] {
            let found = ranges("cell", &shifts);
            assert_eq!(found.len(), 2);
            assert_eq!((found[0].smallest_v, found[0].largest_v, found[0].count), (0.010, 0.020, 2));
            assert_eq!((found[1].smallest_v, found[1].largest_v, found[1].count), (0.030, 0.030, 1));
        }
        assert!(ranges("cell", &[]).is_empty());
    }

    // ------------------------------------------------------------------
    // Refusals
    // ------------------------------------------------------------------

    #[test]
    fn missing_spacing_for_a_used_polarity_fails() {
        let error = error_of(&INPUT.replace("sc_pmos = 1.8e-7\n", ""));
        assert!(error.contains("cell demo_inv gives no SC for pMOS (sc_pmos)"), "{error}");
        let error = error_of(&INPUT.replace("sc_nmos = 3.0e-7\n", ""));
        assert!(error.contains("cell demo_latch gives no SC for nMOS (sc_nmos)"), "{error}");
    }

    #[test]
    fn device_type_without_parameters_fails() {
        let text = INPUT.replace("[scenario.demo_two.device.sky130_fd_pr__special_nfet_01v8]", "[scenario.demo_two.device.sky130_fd_pr__nokit_nfet]");
        let error = error_of(&text);
        assert!(error.contains("scenario demo_two gives no parameters for device type sky130_fd_pr__special_nfet_01v8"), "{error}");
    }

    #[test]
    fn zero_or_negative_spacing_fails() {
        let error = error_of(&INPUT.replace("sc_nmos = 3.0e-7", "sc_nmos = 0.0"));
        assert!(error.contains("SC of nMOS in demo_latch is 0e0 m, not a positive length"), "{error}");
        let error = error_of(&INPUT.replace("sc_nmos = 3.0e-7", "sc_nmos = -3.0e-7"));
        assert!(error.contains("not a positive length"), "{error}");
        let error = error_of(&INPUT.replace("scref = 1.0e-6", "scref = 0.0"));
        assert!(error.contains("scref is 0e0 m"), "{error}");
        assert!(generated(&INPUT.replace("sc_nmos = 3.0e-7", "sc_nmos = 1.0e-12")).is_ok());
    }

    #[test]
    fn zero_width_fails() {
        let input = Input::parse(INPUT, "demo.toml").unwrap();
        let netlist = NETLIST_TEXT.replace("w=420000u l=150000u\nX2", "w=0u l=150000u\nX2");
        let error = format!("{:#}", generate(&input, &netlist, "demo.toml", "demo.spice").unwrap_err());
        assert!(error.contains("demo_latch X1") && error.contains("W is 0e0 m"), "{error}");
    }

    #[test]
    fn garbled_number_fails() {
        for garbled in ["sc_nmos = 4.2e-7.1", "sc_nmos = \"4.2e-7\"", "sc_nmos = 4.2e-7u"] {
            let error = error_of(&INPUT.replacen("sc_nmos = 4.2e-7", garbled, 1));
            assert!(error.contains("parsing generator input demo.toml"), "{garbled}: {error}");
        }
        let error = error_of(&INPUT.replacen("sc_nmos = 4.2e-7", "sc_nmos = nan", 1));
        assert!(error.contains("not a positive length"), "{error}");
        let error = error_of(&INPUT.replacen("kvth0we = 5.0e-3", "kvth0we = inf", 1));
        assert!(error.contains("kvth0we of sky130_fd_pr__nfet_01v8 in demo_one is inf, not a finite number"), "{error}");
        let error = error_of(&INPUT.replacen("web = 370.0", "web = 3 70.0", 1));
        assert!(error.contains("parsing generator input"), "{error}");
    }

    #[test]
    fn missing_cell_or_unknown_key_fails() {
        let error = error_of(&INPUT.replace("[cell.demo_inv]", "[cell.nokit_inv]"));
        assert!(error.contains("cell nokit_inv") && error.contains("no subcircuit nokit_inv"), "{error}");
        let error = error_of(&INPUT.replace("sc_pmos = 1.8e-7", "sc_pfet = 1.8e-7"));
        assert!(error.contains("unknown field"), "{error}");
        let error = error_of(&INPUT.replace("description = \"Second demonstration.\"", "description = \" \""));
        assert!(error.contains("scenario demo_two has no description"), "{error}");
    }
}
