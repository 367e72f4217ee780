// ----------------------------------------------------------------------
// shifted.rs  Netlists that carry each transistor's Vth shift
// ----------------------------------------------------------------------

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::scenario::{Polarity, Scenario};
use super::shift::{self, Shift};
use crate::characterise::read_extracted;
use crate::edit::write_atomic;
use crate::report::direct_runs::{MODELS, NETLIST};
use crate::report::text::{kit_file, shown};
use crate::spice::device_map;
use crate::spice::netlist::{self, terminals, Subcircuit};

/// Device types of the cells, each given a derived subcircuit.
pub const DEVICES: [&str; 3] =
    ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"];

pub const SUFFIX: &str = "__shifted";

/// Instance parameter of a derived subcircuit, in V, added to delvto in delvto's own sense.
pub const PARAMETER: &str = "dvth";

pub fn derived_name(device: &str) -> String {
    format!("{device}{SUFFIX}")
}

/// The delvto that a derived subcircuit gives a device whose kit delvto is `nominal`.
pub fn derived_delvto(nominal: f64, dvth: f64) -> f64 {
    nominal + dvth
}

/// The `dvth` of a shifted device: +dVth for nMOS and -dVth for pMOS, the value that brings the
/// derived delvto to the one the characteriser alters in.
pub fn instance_dvth(shift: &Shift) -> f64 {
    shift::delvto(0.0, shift)
}

// ----------------------------------------------------------------------
// Files a model library section opens
// ----------------------------------------------------------------------

/// Lines that ngspice reads from one file, numbered from `first` (1 for a file's first line).
#[derive(Debug, Clone, PartialEq)]
pub struct Source {
    pub path: PathBuf,
    pub first: usize,
    pub lines: Vec<String>,
}

fn keyword(line: &str) -> String {
    line.split_whitespace().next().unwrap_or("").to_ascii_lowercase()
}

fn unquote(word: &str) -> &str {
    word.trim_matches(|quote| quote == '"' || quote == '\'')
}

fn read_text(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("reading model file {}", path.display()))
}

/// Every source that `.lib LIBRARY SECTION` reads, in reading order: the section's own lines,
/// then each include and each section it calls, nested as they are met. Includes are taken
/// from the including file's folder, as ngspice takes them.
pub fn section_sources(library: &Path, section: &str) -> Result<Vec<Source>> {
    let mut sources = Vec::new();
    read_section(library, section, &mut sources, &mut Vec::new())?;
    Ok(sources)
}

/// Files and sections being read, a section being `None` for a whole file
type Open = Vec<(PathBuf, Option<String>)>;

/// The file's canonical path, pushed on the open stack.
fn enter(path: &Path, section: Option<&str>, open: &mut Open) -> Result<PathBuf> {
    let canonical = path.canonicalize().with_context(|| format!("model file {} is missing", path.display()))?;
    let key = (canonical.clone(), section.map(str::to_ascii_lowercase));
    if open.contains(&key) {
        bail!("model file {} includes itself", path.display());
    }
    open.push(key);
    Ok(canonical)
}

fn read_section(library: &Path, section: &str, sources: &mut Vec<Source>, open: &mut Open) -> Result<()> {
    let canonical = enter(library, Some(section), open)?;
    let text = read_text(library)?;
    let lines: Vec<&str> = text.lines().collect();
    let start = lines
        .iter()
        .position(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() == 2 && words[0].eq_ignore_ascii_case(".lib") && words[1].eq_ignore_ascii_case(section)
        })
        .with_context(|| format!("model library {} has no section {section}", library.display()))?;
    let length = lines[start + 1..]
        .iter()
        .position(|line| keyword(line) == ".endl")
        .with_context(|| format!("section {section} of {} has no .endl", library.display()))?;
    let body: Vec<String> = lines[start + 1..start + 1 + length].iter().map(|line| line.to_string()).collect();

    sources.push(Source { path: canonical, first: start + 2, lines: body.clone() });
    let folder = library.parent().unwrap_or(Path::new("."));
    for line in &body {
        follow(line, folder, sources, open).with_context(|| format!("in section {section} of {}", library.display()))?;
    }
    open.pop();
    Ok(())
}

fn read_file(path: &Path, sources: &mut Vec<Source>, open: &mut Open) -> Result<()> {
    let canonical = enter(path, None, open)?;
    let text = read_text(path)?;
    let lines: Vec<String> = text.lines().map(str::to_string).collect();
    if let Some(index) = lines.iter().position(|line| line.split_whitespace().count() == 2 && keyword(line) == ".lib") {
        bail!("included model file {} defines library sections (line {}), which an include does not read", path.display(), index + 1);
    }

    sources.push(Source { path: canonical, first: 1, lines: lines.clone() });
    let folder = path.parent().unwrap_or(Path::new("."));
    for line in &lines {
        follow(line, folder, sources, open).with_context(|| format!("in {}", path.display()))?;
    }
    open.pop();
    Ok(())
}

fn follow(line: &str, folder: &Path, sources: &mut Vec<Source>, open: &mut Open) -> Result<()> {
    let words: Vec<&str> = line.split_whitespace().collect();
    match (keyword(line).as_str(), words.len()) {
        (".include" | ".inc", 2) => read_file(&folder.join(unquote(words[1])), sources, open),
        (".include" | ".inc", _) => bail!("include is not one file: {line}"),
        (".lib", 3) => read_section(&folder.join(unquote(words[1])), words[2], sources, open),
        (".lib", _) => bail!("library call is not a file and a section: {line}"),
        _ => Ok(()),
    }
}

// ----------------------------------------------------------------------
// Kit subcircuits
// ----------------------------------------------------------------------

/// One `.subckt` block of the kit, as written, up to its `.ends`.
#[derive(Debug, Clone, PartialEq)]
pub struct KitDevice {
    pub device: String,
    pub path: PathBuf,
    pub first: usize,
    pub lines: Vec<String>,
}

impl KitDevice {
    pub fn last(&self) -> usize {
        self.first + self.lines.len() - 1
    }
}

fn defines(line: &str, device: &str) -> bool {
    let words: Vec<&str> = line.split_whitespace().collect();
    words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1].eq_ignore_ascii_case(device)
}

/// The one subcircuit of `device` among the sources. A second definition is an error, because
/// which one ngspice keeps would then depend on its reading order.
pub fn find_device(sources: &[Source], device: &str) -> Result<KitDevice> {
    let mut found: Vec<KitDevice> = Vec::new();
    for source in sources {
        for (index, line) in source.lines.iter().enumerate() {
            if !defines(line, device) {
                continue;
            }
            let at = source.first + index;
            let mut block = vec![line.clone()];
            let mut ended = false;
            for next in &source.lines[index + 1..] {
                block.push(next.clone());
                match keyword(next).as_str() {
                    ".ends" => {
                        ended = true;
                        break;
                    }
                    ".subckt" => bail!("subcircuit {device} at {}:{at} holds another .subckt", source.path.display()),
                    _ => {}
                }
            }
            if !ended {
                bail!("subcircuit {device} at {}:{at} has no .ends", source.path.display());
            }
            found.push(KitDevice { device: device.to_string(), path: source.path.clone(), first: at, lines: block });
        }
    }
    match found.len() {
        0 => bail!("no subcircuit {device} in the files that the section reads"),
        1 => Ok(found.remove(0)),
        _ => {
            let places: Vec<String> = found.iter().map(|kit| format!("{}:{}", kit.path.display(), kit.first)).collect();
            bail!("subcircuit {device} is defined more than once ({})", places.join(", "))
        }
    }
}

// ----------------------------------------------------------------------
// Derived subcircuits
// ----------------------------------------------------------------------

/// How the derived subcircuit takes `dvth` into its transistor's delvto.
#[derive(Debug, Clone, PartialEq)]
pub enum Delvto {
    /// The kit's expression, with `dvth` added
    Added { kit: String },
    /// No delvto in the kit, so delvto is `dvth` alone
    Given,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Derived {
    pub name: String,
    pub text: String,
    pub delvto: Delvto,
    /// Lines that differ from the kit's block, 1-based within it
    pub changed: Vec<usize>,
}

fn identifier_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || c == '_'
}

/// Byte offsets of `name` as a whole word, ignoring case.
fn word_offsets(line: &str, name: &str) -> Vec<usize> {
    let lower = line.to_ascii_lowercase();
    let mut offsets = Vec::new();
    let mut from = 0;
    while let Some(found) = lower[from..].find(name) {
        let at = from + found;
        let before = lower[..at].chars().next_back().is_some_and(identifier_char);
        let after = lower[at + name.len()..].chars().next().is_some_and(identifier_char);
        if !before && !after {
            offsets.push(at);
        }
        from = at + name.len();
    }
    offsets
}

/// A `delvto = VALUE` assignment in one line: the value's byte range and its expression.
#[derive(Debug, Clone, PartialEq)]
struct Assignment {
    value: std::ops::Range<usize>,
    expression: String,
}

fn assignments(line: &str, name: &str) -> Result<Vec<Assignment>> {
    let mut found = Vec::new();
    for at in word_offsets(line, name) {
        let rest = &line[at + name.len()..];
        let Some(after_equals) = rest.trim_start().strip_prefix('=') else { continue };
        let value_start = line.len() - after_equals.trim_start().len();
        let value = &line[value_start..];
        let (length, expression) = match value.chars().next() {
            Some('{') => {
                let mut depth = 0;
                let mut close = None;
                for (index, c) in value.char_indices() {
                    match c {
                        '{' => depth += 1,
                        '}' => {
                            depth -= 1;
                            if depth == 0 {
                                close = Some(index);
                                break;
                            }
                        }
                        _ => {}
                    }
                }
                let close = close.with_context(|| format!("{name} expression has no closing brace: {line}"))?;
                (close + 1, value[1..close].to_string())
            }
            Some('\'') => {
                let close = value[1..].find('\'').with_context(|| format!("{name} expression has no closing quote: {line}"))?;
                (close + 2, value[1..close + 1].to_string())
            }
            Some(_) => {
                let length = value.find(char::is_whitespace).unwrap_or(value.len());
                (length, value[..length].to_string())
            }
            None => bail!("{name} has no value: {line}"),
        };
        if expression.trim().is_empty() {
            bail!("{name} has an empty value: {line}");
        }
        found.push(Assignment { value: value_start..value_start + length, expression });
    }
    Ok(found)
}

fn is_comment(line: &str) -> bool {
    let trimmed = line.trim_start();
    trimmed.is_empty() || trimmed.starts_with('*')
}

fn is_continuation(line: &str) -> bool {
    line.trim_start().starts_with('+')
}

/// The kit's block renamed, with `dvth` (default 0) on its subcircuit line and in its
/// transistor's delvto. Every other line is kept as written.
pub fn derive(kit: &KitDevice) -> Result<Derived> {
    let device = &kit.device;
    let name = derived_name(device);
    let place = format!("{device} at {}:{}", kit.path.display(), kit.first);
    for (index, line) in kit.lines.iter().enumerate() {
        if !is_comment(line) && !word_offsets(line, PARAMETER).is_empty() {
            bail!("{place} already names {PARAMETER} (line {})", kit.first + index);
        }
    }
    let mut lines = kit.lines.clone();
    let mut changed = Vec::new();

    // subcircuit line
    let header = &kit.lines[0];
    let name_at = word_offsets(header, &device.to_ascii_lowercase())
        .first()
        .copied()
        .with_context(|| format!("{place}: subcircuit line does not name it"))?;
    lines[0] = format!("{}{name}{} {PARAMETER}=0", &header[..name_at], &header[name_at + device.len()..]);
    changed.push(0);

    // the transistor statement, continuation lines and comments between them included
    let starts: Vec<usize> = (1..kit.lines.len() - 1)
        .filter(|&index| {
            let line = kit.lines[index].trim_start();
            !is_comment(line) && !is_continuation(line) && line.starts_with(['m', 'M'])
        })
        .collect();
    let start = match starts[..] {
        [start] => start,
        [] => bail!("{place} holds no transistor (M) statement"),
        _ => bail!("{place} holds {} transistor statements, where one is expected", starts.len()),
    };
    let mut statement = vec![start];
    for index in start + 1..kit.lines.len() - 1 {
        let line = &kit.lines[index];
        if is_continuation(line) {
            statement.push(index);
        } else if !is_comment(line) {
            break;
        }
    }

    // delvto
    let mut found = Vec::new();
    for &index in &statement {
        for assignment in assignments(&kit.lines[index], "delvto").with_context(|| format!("{place}, line {}", kit.first + index))? {
            found.push((index, assignment));
        }
    }
    let delvto = match found.as_slice() {
        [] => {
            lines[start] = format!("{} delvto = {{{PARAMETER}}}", kit.lines[start].trim_end());
            changed.push(start);
            Delvto::Given
        }
        [(index, assignment)] => {
            let line = &kit.lines[*index];
            lines[*index] = format!(
                "{}{{({})+{PARAMETER}}}{}",
                &line[..assignment.value.start],
                assignment.expression,
                &line[assignment.value.end..]
            );
            changed.push(*index);
            Delvto::Added { kit: assignment.expression.clone() }
        }
        _ => bail!("{place} gives its transistor {} delvto terms, where one is expected", found.len()),
    };

    // .ends
    let last = kit.lines.len() - 1;
    let ends = &kit.lines[last];
    if let Some(&at) = word_offsets(ends, &device.to_ascii_lowercase()).first() {
        lines[last] = format!("{}{name}{}", &ends[..at], &ends[at + device.len()..]);
        changed.push(last);
    }

    changed.sort();
    Ok(Derived { name, text: lines.join("\n") + "\n", delvto, changed: changed.into_iter().map(|index| index + 1).collect() })
}

/// Every derived subcircuit of `devices`, read from the section of `library`, as one file.
pub fn devices_file(library: &Path, section: &str, devices: &[&str]) -> Result<(String, Vec<(KitDevice, Derived)>)> {
    let sources = section_sources(library, section)?;
    let mut derived = Vec::new();
    for device in devices {
        let kit = find_device(&sources, device)
            .with_context(|| format!("section {section} of {}", library.display()))?;
        let made = derive(&kit)?;
        derived.push((kit, made));
    }

    let mut text = String::new();
    writeln!(text, "* Kit device subcircuits with a Vth shift {PARAMETER} (V), written by alder-leak shifted-netlist")?;
    writeln!(text, "* Each is the kit's subcircuit as read by `.lib {} {section}`, renamed, with {PARAMETER}", shown(library))?;
    writeln!(text, "* on its subcircuit line and added to its transistor's delvto in delvto's own sense.")?;
    for (kit, made) in &derived {
        writeln!(text)?;
        writeln!(text, "* {} from {} lines {} to {}", made.name, shown(&kit.path), kit.first, kit.last())?;
        text.push_str(&made.text);
    }
    Ok((text, derived))
}

// ----------------------------------------------------------------------
// Shifted cell netlists
// ----------------------------------------------------------------------

/// One extracted device as written into the shifted netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct Placed {
    pub extracted: String,
    pub kit: String,
    pub device: String,
    pub polarity: Polarity,
    pub dvth_v: f64,
    /// The instance's `dvth`, as written
    pub parameter_v: f64,
}

/// The extracted netlist of one cell with every device instantiating its derived subcircuit
/// with its own `dvth`, the scenario's shift of its kit instance taken through the device map.
pub fn cell_netlist(scenario: &Scenario, plain: &Subcircuit, extracted: &Subcircuit) -> Result<(String, Vec<Placed>)> {
    let transistors = plain.transistors()?;
    let shifts = shift::shifts(scenario, &plain.name, &transistors)?;
    let map = device_map::map(plain, extracted)?;
    let shifts = map
        .extracted_shifts(&shifts)
        .with_context(|| format!("scenario {} on the extracted netlist of {}", scenario.name, plain.name))?;

    let mut placed = Vec::new();
    let mut lines = Vec::new();
    for line in extracted.text.lines() {
        let first = line.chars().next().unwrap_or(' ').to_ascii_lowercase();
        if first == 'm' {
            bail!("extracted netlist of {} holds a bare transistor, not a kit subcircuit: {line}", plain.name);
        }
        if first != 'x' {
            lines.push(line.to_string());
            continue;
        }
        let [name, drain, gate, source, body, device] =
            terminals(line).with_context(|| format!("extracted netlist of {}, line {line}", plain.name))?;
        if !DEVICES.iter().any(|known| known.eq_ignore_ascii_case(device)) {
            bail!("{} {name} is a {device}, which has no derived subcircuit", plain.name);
        }
        let shift = shifts
            .iter()
            .find(|shift| shift.transistor.eq_ignore_ascii_case(name))
            .with_context(|| format!("the device map gives no shift for extracted {} {name}", plain.name))?;
        let parameters: Vec<&str> = line.split_whitespace().skip(6).collect();
        if parameters.iter().any(|word| word.split('=').next().is_some_and(|key| key.eq_ignore_ascii_case(PARAMETER))) {
            bail!("extracted {} {name} already gives {PARAMETER}", plain.name);
        }
        let parameter_v = instance_dvth(shift);
        lines.push(format!(
            "{name} {drain} {gate} {source} {body} {} {} {PARAMETER}={parameter_v:e}",
            derived_name(&device.to_ascii_lowercase()),
            parameters.join(" ")
        ));
        let pair = map.pairs.iter().find(|pair| pair.extracted == shift.transistor).context("device map pair")?;
        placed.push(Placed {
            extracted: shift.transistor.clone(),
            kit: pair.kit.clone(),
            device: shift.device.clone(),
            polarity: shift.polarity,
            dvth_v: shift.dvth_v,
            parameter_v,
        });
    }
    if placed.len() != shifts.len() {
        bail!("extracted netlist of {} has {} device lines for {} mapped devices", plain.name, placed.len(), shifts.len());
    }
    Ok((lines.join("\n") + "\n", placed))
}

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

#[derive(clap::Args, Debug)]
pub struct Args {
    #[command(subcommand)]
    pub what: What,
}

#[derive(clap::Subcommand, Debug)]
pub enum What {
    /// Derived device subcircuits with a dvth parameter, read from the kit's models
    Devices {
        /// Combined model library [default: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice]
        #[arg(long)]
        models: Option<PathBuf>,
        /// Section of the model library
        #[arg(long, default_value = "tt")]
        section: String,
        /// File written (build/shifted/devices.spice)
        #[arg(long)]
        output: PathBuf,
    },
    /// One cell's extracted netlist with each device's shift under a scenario
    Cell {
        /// Scenario file (scenarios/NAME.toml)
        #[arg(long)]
        scenario: PathBuf,
        /// Extracted netlist (build/extracted/CELL.spice)
        #[arg(long)]
        extracted: PathBuf,
        /// Cell name [default: the extracted netlist's file stem]
        #[arg(long)]
        cell: Option<String>,
        /// Kit cell netlist, for the device map [default: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
        #[arg(long)]
        netlist: Option<PathBuf>,
        /// File written (build/shifted/SCENARIO/CELL.spice)
        #[arg(long)]
        output: PathBuf,
    },
}

fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    }
    write_atomic(path, text)
}

pub fn run(args: Args) -> Result<()> {
    match args.what {
        What::Devices { models, section, output } => {
            let library = kit_file(&models, MODELS).context("model library")?;
            let (text, derived) = devices_file(&library, &section, &DEVICES)?;
            write(&output, &text)?;
            for (kit, made) in &derived {
                let how = match made.delvto {
                    Delvto::Added { .. } => "added to the kit's delvto",
                    Delvto::Given => "given as delvto",
                };
                println!("{}: {} lines of {} from line {}, {PARAMETER} {how}", made.name, kit.lines.len(), shown(&kit.path), kit.first);
            }
            println!("wrote {}", output.display());
        }
        What::Cell { scenario, extracted, cell, netlist: kit_netlist, output } => {
            let scenario = Scenario::read(&scenario)?;
            let cell = match cell {
                Some(name) => name,
                None => extracted
                    .file_stem()
                    .and_then(|stem| stem.to_str())
                    .with_context(|| format!("no cell name in {}", extracted.display()))?
                    .to_string(),
            };
            let kit_path = kit_file(&kit_netlist, NETLIST).context("cell netlist")?;
            let plain = netlist::read_subcircuit(&kit_path, &cell)?;
            let layout = read_extracted(&extracted, &plain)?;
            let (body, placed) = cell_netlist(&scenario, &plain, &layout)?;

            let mut text = String::new();
            writeln!(text, "* {cell} under scenario {} (SHA-256 {}), written by alder-leak shifted-netlist", scenario.name, scenario.sha256)?;
            writeln!(text, "* from {}, each device on its type's {SUFFIX} subcircuit with {PARAMETER} in V,", extracted.display())?;
            writeln!(text, "* +dVth for nMOS and -dVth for pMOS")?;
            text.push_str(&body);
            write(&output, &text)?;
            let low = placed.iter().map(|item| item.dvth_v).fold(f64::INFINITY, f64::min);
            let high = placed.iter().map(|item| item.dvth_v).fold(f64::NEG_INFINITY, f64::max);
            println!(
                "wrote {}: {} devices, dVth {:.3} mV to {:.3} mV",
                output.display(),
                placed.len(),
                low * 1e3,
                high * 1e3
            );
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::netlist::find_subcircuit;

    // Binned like the kit: one M statement, comments inside it, two model cards in the block
    const NFET: &str = "\
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0}

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}
* + deltox = 0.3*(sw_tox - 1)
+ delvto = {swx_vth*(0.008*8/l+0.992)}
* + mulvsat = sw_vsat

.model nshort_model.1 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 vth0 = 0.519
.model nshort_model.2 nmos
+ level = 54 lmin = 2.02E-5 lmax = 1E-4 vth0 = 0.518
.ends sky130_fd_pr__nfet_01v8
";

    const SPECIAL: &str = "\
.subckt  sky130_fd_pr__special_nfet_01v8 d g s b
+
.param  l = 1 w = 1 nf = 1.0 mult = 1
msky130_fd_pr__special_nfet_01v8 d g s b sky130_fd_pr__special_nfet_01v8__model l = {l} w = {w} nf = {nf}
.model sky130_fd_pr__special_nfet_01v8__model.0 nmos
+ level = 54.0
.ends sky130_fd_pr__special_nfet_01v8
";

    fn kit(text: &str, device: &str) -> KitDevice {
        let source = Source { path: PathBuf::from("models.spice"), first: 1, lines: text.lines().map(str::to_string).collect() };
        find_device(&[source], device).unwrap()
    }

    fn derive_text(text: &str, device: &str) -> Result<Derived> {
        let source = Source { path: PathBuf::from("models.spice"), first: 1, lines: text.lines().map(str::to_string).collect() };
        derive(&find_device(&[source], device)?)
    }

    // ------------------------------------------------------------------
    // Derived subcircuits
    // ------------------------------------------------------------------

    #[test]
    fn kit_delvto_gains_dvth_and_nothing_else_changes() {
        let kit = kit(NFET, "sky130_fd_pr__nfet_01v8");
        let derived = derive(&kit).unwrap();
        let lines: Vec<&str> = derived.text.lines().collect();
        assert_eq!(lines.len(), kit.lines.len());
        assert_eq!(lines[0], ".subckt  sky130_fd_pr__nfet_01v8__shifted  d g s b  mult=1 dvth=0");
        assert_eq!(lines[7], "+ delvto = {(swx_vth*(0.008*8/l+0.992))+dvth}");
        assert_eq!(lines[lines.len() - 1], ".ends sky130_fd_pr__nfet_01v8__shifted");
        assert_eq!(derived.changed, [1, 8, 15]);
        for (index, (kit_line, line)) in kit.lines.iter().zip(&lines).enumerate() {
            if !derived.changed.contains(&(index + 1)) {
                assert_eq!(kit_line, line);
            }
        }
        assert_eq!(derived.delvto, Delvto::Added { kit: "swx_vth*(0.008*8/l+0.992)".into() });
    }

    #[test]
    fn device_without_delvto_is_given_dvth_as_delvto() {
        let derived = derive_text(SPECIAL, "sky130_fd_pr__special_nfet_01v8").unwrap();
        let lines: Vec<&str> = derived.text.lines().collect();
        assert_eq!(lines[0], ".subckt  sky130_fd_pr__special_nfet_01v8__shifted d g s b dvth=0");
        assert!(lines[3].ends_with("nf = {nf} delvto = {dvth}"), "{}", lines[3]);
        assert_eq!(derived.delvto, Delvto::Given);
        assert_eq!(derived.changed, [1, 4, 7]);
    }

    #[test]
    fn quoted_or_bare_delvto_is_added_to() {
        let quoted = NFET.replace("{swx_vth*(0.008*8/l+0.992)}", "'swx_vth*2'");
        let derived = derive_text(&quoted, "sky130_fd_pr__nfet_01v8").unwrap();
        assert!(derived.text.contains("+ delvto = {(swx_vth*2)+dvth}\n"), "{}", derived.text);
        let bare = NFET.replace("{swx_vth*(0.008*8/l+0.992)}", "-0.014 nf = 1");
        let derived = derive_text(&bare, "sky130_fd_pr__nfet_01v8").unwrap();
        assert!(derived.text.contains("+ delvto = {(-0.014)+dvth} nf = 1\n"), "{}", derived.text);
    }

    #[test]
    fn second_delvto_term_or_transistor_fails() {
        // one term is the limit, a second in the same or another line is past it
        let twice = NFET.replace("+ delvto = {swx_vth*(0.008*8/l+0.992)}", "+ delvto = {swx_vth} DELVTO=0.01");
        let error = derive_text(&twice, "sky130_fd_pr__nfet_01v8").unwrap_err().to_string();
        assert!(error.contains("2 delvto terms"), "{error}");
        let again = NFET.replace("* + mulvsat = sw_vsat", "+ delvto = 0.01");
        let error = derive_text(&again, "sky130_fd_pr__nfet_01v8").unwrap_err().to_string();
        assert!(error.contains("2 delvto terms"), "{error}");

        // a delvto of a comment line or another statement is not the transistor's
        let commented = NFET.replace("* + mulvsat = sw_vsat", "* + delvto = 0.01");
        assert!(derive_text(&commented, "sky130_fd_pr__nfet_01v8").is_ok());

        let second = NFET.replace(".model nshort_model.1", "M2 d g s b nshort_model l = {l}\n.model nshort_model.1");
        let error = derive_text(&second, "sky130_fd_pr__nfet_01v8").unwrap_err().to_string();
        assert!(error.contains("2 transistor statements"), "{error}");
        let none = NFET.replace("Msky130_fd_pr__nfet_01v8  d g s b", "Xsky130_fd_pr__nfet_01v8  d g s b");
        let error = derive_text(&none, "sky130_fd_pr__nfet_01v8").unwrap_err().to_string();
        assert!(error.contains("no transistor (M) statement"), "{error}");
    }

    #[test]
    fn garbled_delvto_or_taken_name_fails() {
        let open = NFET.replace("{swx_vth*(0.008*8/l+0.992)}", "{swx_vth*(0.008*8/l+0.992)");
        let error = format!("{:#}", derive_text(&open, "sky130_fd_pr__nfet_01v8").unwrap_err());
        assert!(error.contains("no closing brace"), "{error}");
        let empty = NFET.replace("{swx_vth*(0.008*8/l+0.992)}", "{ }");
        let error = format!("{:#}", derive_text(&empty, "sky130_fd_pr__nfet_01v8").unwrap_err());
        assert!(error.contains("empty value"), "{error}");
        let taken = NFET.replace("nf = 1\n", "nf = 1 dvth = 0.02\n");
        let error = derive_text(&taken, "sky130_fd_pr__nfet_01v8").unwrap_err().to_string();
        assert!(error.contains("already names dvth"), "{error}");
        let longer = NFET.replace("nf = 1\n", "nf = 1 sw_dvth = 0.02\n");
        assert!(derive_text(&longer, "sky130_fd_pr__nfet_01v8").is_ok());
    }

    #[test]
    fn missing_repeated_or_open_subcircuit_fails() {
        let source = |text: &str, path: &str| Source { path: PathBuf::from(path), first: 1, lines: text.lines().map(str::to_string).collect() };
        let error = find_device(&[source(NFET, "a.spice")], "sky130_fd_pr__pfet_01v8_hvt").unwrap_err().to_string();
        assert!(error.contains("no subcircuit sky130_fd_pr__pfet_01v8_hvt"), "{error}");

        // one definition is the limit, a second in another file is past it
        let error = find_device(&[source(NFET, "a.spice"), source(NFET, "b.spice")], "sky130_fd_pr__nfet_01v8")
            .unwrap_err()
            .to_string();
        assert!(error.contains("more than once (a.spice:1, b.spice:1)"), "{error}");

        let open = NFET.replace(".ends sky130_fd_pr__nfet_01v8\n", "");
        let error = find_device(&[source(&open, "a.spice")], "sky130_fd_pr__nfet_01v8").unwrap_err().to_string();
        assert!(error.contains("has no .ends"), "{error}");
        let nested = NFET.replace(".model nshort_model.2", ".subckt inner a b\n.model nshort_model.2");
        let error = find_device(&[source(&nested, "a.spice")], "sky130_fd_pr__nfet_01v8").unwrap_err().to_string();
        assert!(error.contains("holds another .subckt"), "{error}");
    }

    // ------------------------------------------------------------------
    // Section sources
    // ------------------------------------------------------------------

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("alder_leak_shifted_{name}_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(folder.join("corners")).unwrap();
        folder
    }

    #[test]
    fn section_reads_its_includes_from_each_file_folder() {
        let root = folder("section");
        std::fs::write(
            root.join("models.lib.spice"),
            ".lib ff\n.include corners/ff.spice\n.endl ff\n.lib tt\n.param corner_factor=1\n.include \"corners/tt.spice\"\n.lib other.lib.spice fets\n.endl tt\n",
        )
        .unwrap();
        std::fs::write(root.join("corners/tt.spice"), "* tt\n.include special.spice\n").unwrap();
        std::fs::write(root.join("corners/special.spice"), SPECIAL).unwrap();
        std::fs::write(root.join("other.lib.spice"), ".lib fets\n.include nfet.spice\n.endl fets\n").unwrap();
        std::fs::write(root.join("nfet.spice"), NFET).unwrap();

        let sources = section_sources(&root.join("models.lib.spice"), "tt").unwrap();
        let root = root.canonicalize().unwrap();
        let names: Vec<String> = sources.iter().map(|source| source.path.strip_prefix(&root).unwrap().display().to_string()).collect();
        assert_eq!(names, ["models.lib.spice", "corners/tt.spice", "corners/special.spice", "other.lib.spice", "nfet.spice"]);
        assert_eq!(sources[0].first, 5);
        let (text, derived) = devices_file(&root.join("models.lib.spice"), "tt", &["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8"]).unwrap();
        assert_eq!(derived.len(), 2);
        assert!(text.contains(".subckt  sky130_fd_pr__special_nfet_01v8__shifted d g s b dvth=0\n"), "{text}");
        assert!(text.contains("nfet.spice lines 1 to 15\n"), "{text}");

        // the ff section's include is missing, and is never read
        assert!(!root.join("corners/ff.spice").exists());
        std::fs::remove_dir_all(&root).ok();
    }

    #[test]
    fn missing_or_garbled_section_fails() {
        let root = folder("garbled");
        let library = root.join("models.lib.spice");
        for (text, expected) in [
            (".lib ff\n.endl ff\n", "has no section tt"),
            (".lib tt\n.include corners/tt.spice\n", "has no .endl"),
            (".lib tt\n.include corners/nokit.spice\n.endl tt\n", "nokit.spice is missing"),
            (".lib tt\n.include a.spice b.spice\n.endl tt\n", "not one file"),
            (".lib tt\n.lib other.lib.spice\n.endl tt\n", "not a file and a section"),
            (".lib tt\n.include corners/tt.spice\n.endl tt\n", "includes itself"),
        ] {
            std::fs::write(&library, text).unwrap();
            std::fs::write(root.join("corners/tt.spice"), ".include tt.spice\n").unwrap();
            let error = format!("{:#}", section_sources(&library, "tt").unwrap_err());
            assert!(error.contains(expected), "{text}: {error}");
        }
        std::fs::write(&library, ".lib tt\n.include corners/tt.spice\n.endl tt\n").unwrap();
        std::fs::write(root.join("corners/tt.spice"), ".lib inner\n.endl inner\n").unwrap();
        let error = format!("{:#}", section_sources(&library, "tt").unwrap_err());
        assert!(error.contains("defines library sections"), "{error}");
        std::fs::remove_dir_all(&root).ok();
    }

    // ------------------------------------------------------------------
    // Cell netlists
    // ------------------------------------------------------------------

    const KIT_CELL: &str = ".subckt demo_2 A VGND VNB VPB VPWR Y\n\
X0 VGND A Y# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
X1 Y# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
X2 VPWR A Y# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
.ends\n";

    const LAYOUT: &str = ".subckt demo_2 A VGND VNB VPB VPWR Y\n\
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15\n\
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15\n\
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15\n\
Cw0 A VGND 4.768e-17\n\
.ends demo_2\n";

    // dVth = KVTH0WE (SCA + WEB SCB + WEC SCC):
    //   nMOS 0.004 (3.5 + 20 x 0.003 + 300 x 6e-5) = 0.004 x 3.578 = 14.312 mV
    //   pMOS 0.012 (2.0 + 20 x 0.002 + 300 x 2e-5) = 0.012 x 2.046 = 24.552 mV
    const SCENARIO: &str = r#"
name = "demo"
description = "Constructed for a test."

[device.sky130_fd_pr__nfet_01v8]
kvth0we = 0.004
web = 20.0
wec = 300.0

[device.sky130_fd_pr__pfet_01v8_hvt]
kvth0we = 0.012
web = 20.0
wec = 300.0

[cell.demo_2.nmos]
sca = 3.5
scb = 0.003
scc = 6.0e-5

[cell.demo_2.pmos]
sca = 2.0
scb = 0.002
scc = 2.0e-5
"#;

    fn scenario(text: &str) -> Scenario {
        Scenario::parse(text, Path::new("demo.toml")).unwrap()
    }

    fn demo(scenario_text: &str, kit: &str, layout: &str) -> Result<(String, Vec<Placed>)> {
        cell_netlist(&scenario(scenario_text), &find_subcircuit(kit, "demo_2")?, &find_subcircuit(layout, "demo_2")?)
    }

    fn written_dvth(line: &str) -> f64 {
        let word = line.split_whitespace().find_map(|word| word.strip_prefix("dvth=")).unwrap();
        word.parse().unwrap()
    }

    #[test]
    fn every_device_takes_its_derived_subcircuit_and_signed_shift() {
        let (text, placed) = demo(SCENARIO, KIT_CELL, LAYOUT).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 6);
        assert!(lines[1].starts_with("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt__shifted ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15 dvth=-"), "{}", lines[1]);
        assert!(lines[2].starts_with("X1 Y A VGND VNB sky130_fd_pr__nfet_01v8__shifted ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15 dvth=1.4"), "{}", lines[2]);
        assert_eq!(lines[4], "Cw0 A VGND 4.768e-17");
        assert_eq!(lines[5], ".ends demo_2");

        assert!((written_dvth(lines[1]) - (-0.024552)).abs() < 1e-15, "{}", lines[1]);
        assert!((written_dvth(lines[2]) - 0.014312).abs() < 1e-15, "{}", lines[2]);
        assert_eq!(written_dvth(lines[2]), written_dvth(lines[3]));
        assert_eq!([placed[0].kit.as_str(), placed[1].kit.as_str(), placed[2].kit.as_str()], ["X2", "X0", "X1"]);
    }

    #[test]
    fn derived_delvto_equals_the_altered_one() {
        let (text, placed) = demo(SCENARIO, KIT_CELL, LAYOUT).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        // kit nominals: 0 for the nfet, about -14 mV for a 1 um hvt pfet, and a few others
        for nominal in [0.0, -0.014, 0.0123456789, -1.0e-3] {
            for (item, line) in placed.iter().zip(&lines[1..4]) {
                let shift = Shift { transistor: item.extracted.clone(), device: item.device.clone(), polarity: item.polarity, dvth_v: item.dvth_v };
                let altered = shift::delvto(nominal, &shift);
                let derived = derived_delvto(nominal, written_dvth(line));
                assert_eq!(derived, altered, "{} at nominal {nominal}", item.extracted);
            }
        }
        // by hand: the hvt pfet at -14 mV goes to -14 - 24.552 = -38.552 mV
        assert!((derived_delvto(-0.014, written_dvth(lines[1])) - (-0.038552)).abs() < 1e-15);
        assert!((derived_delvto(0.0, written_dvth(lines[2])) - 0.014312).abs() < 1e-15);
    }

    #[test]
    fn twin_shifts_just_past_the_tolerance_fail() {
        // twins X0 and X1 of the kit: SCA 3.5 against 3.5 + d moves dVth by 0.004 d, so d = 2e-13
        // gives 0.8e-15 V (inside the 1e-15 V tolerance) and d = 3e-13 gives 1.2e-15 V (past it)
        let own = |sca: &str| {
            SCENARIO.replace("[cell.demo_2.nmos]", &format!("[cell.demo_2.transistor.X1]\nsca = {sca}\nscb = 0.003\nscc = 6.0e-5\n\n[cell.demo_2.nmos]"))
        };
        for sca in ["3.5000000000002", "3.4999999999998"] {
            assert!(demo(&own(sca), KIT_CELL, LAYOUT).is_ok(), "{sca}");
        }
        for sca in ["3.5000000000003", "3.4999999999997"] {
            let error = format!("{:#}", demo(&own(sca), KIT_CELL, LAYOUT).unwrap_err());
            assert!(error.contains("cannot be told apart"), "{sca}: {error}");
        }
    }

    #[test]
    fn missing_or_garbled_cell_input_fails() {
        let error = format!("{:#}", demo(&SCENARIO.replace("demo_2.pmos", "nokit_inv.pmos"), KIT_CELL, LAYOUT).unwrap_err());
        assert!(error.contains("no values for demo_2 X2"), "{error}");
        let error = format!("{:#}", demo(&SCENARIO.replace("cell.demo_2", "cell.nokit_inv"), KIT_CELL, LAYOUT).unwrap_err());
        assert!(error.contains("no values for cell demo_2"), "{error}");

        let other = LAYOUT.replace("X2 VGND A Y VNB sky130_fd_pr__nfet_01v8", "X2 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt");
        let error = format!("{:#}", demo(SCENARIO, KIT_CELL, &other).unwrap_err());
        assert!(error.contains("not one to one"), "{error}");
        let garbled = LAYOUT.replace("w=0.65 l=0.15\nX2", "w=0.65x l=0.15\nX2");
        let error = format!("{:#}", demo(SCENARIO, KIT_CELL, &garbled).unwrap_err());
        assert!(error.contains("parameter w"), "{error}");
        let given = LAYOUT.replace("ps=1 w=0.65 l=0.15\nX2", "ps=1 w=0.65 l=0.15 dvth=0.01\nX2");
        let error = format!("{:#}", demo(SCENARIO, KIT_CELL, &given).unwrap_err());
        assert!(error.contains("already gives dvth"), "{error}");

        // a type that the scenario knows but no derived subcircuit serves
        let kit = KIT_CELL.replace("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8");
        let layout = LAYOUT.replace("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8");
        let text = SCENARIO.replace("[device.sky130_fd_pr__pfet_01v8_hvt]", "[device.sky130_fd_pr__pfet_01v8]");
        let error = format!("{:#}", demo(&text, &kit, &layout).unwrap_err());
        assert!(error.contains("has no derived subcircuit"), "{error}");
    }
}
