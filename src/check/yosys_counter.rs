// ----------------------------------------------------------------------
// yosys_counter.rs  Counter mapped by Yosys and simulated in Icarus
// ----------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::io::ErrorKind;
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};

use anyhow::{anyhow, bail, Context, Result};

use crate::liberty::parser;
use crate::report::text::{existing, kit_file, shown, table};
use crate::spice::cache::sha256_hex;

pub const YOSYS: &str = "yosys";
pub const IVERILOG: &str = "iverilog";
pub const VVP: &str = "vvp";

pub const BUFFER: &str = "sky130_fd_sc_hd__buf_1";
pub const FLOP: &str = "sky130_fd_sc_hd__dfrtp_1";
pub const FLOPS: usize = 4;
pub const TOP: &str = "counter";
pub const BENCH_TOP: &str = "counter_tb";

/// Rising edges counted before the asynchronous reset, enough to wrap past 15.
pub const CYCLES: usize = 20;
pub const WIDTH: u32 = 4;

/// Words of the committed script that stand for the library and the design.
pub const LIBRARY_WORD: &str = "library.lib";
pub const DESIGN_WORD: &str = "counter.v";

// Run folder files
pub const SCRIPT: &str = "counter.ys";
pub const YOSYS_LOG: &str = "yosys.log";
pub const STAT: &str = "stat.txt";
pub const MAPPED: &str = "mapped.v";
pub const COMPILE_LOG: &str = "iverilog.log";
pub const SIMULATION: &str = "counter.vvp";
pub const SIMULATION_LOG: &str = "vvp.log";

pub const DEFINES: [&str; 2] = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"];
pub const MODELS: [&str; 2] = [
    "sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
    "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v",
];

const PREFIX: &str = "counter_tb: ";

#[derive(clap::Args, Debug, Clone)]
pub struct Args {
    /// Liberty library that the counter is mapped onto
    #[arg(long)]
    pub library: PathBuf,
    /// Run folder, emptied of this check's own files before each run
    #[arg(long, default_value = "build/counter")]
    pub run_dir: PathBuf,
    /// Report written
    #[arg(long, default_value = "reports/counter.md")]
    pub report: PathBuf,
    /// Verilog of the counter, module counter
    #[arg(long, default_value = "synth/counter.v")]
    pub design: PathBuf,
    /// Yosys script, naming the library library.lib and the design counter.v
    #[arg(long, default_value = "synth/counter.ys")]
    pub script: PathBuf,
    /// Testbench of the mapped counter, module counter_tb
    #[arg(long, default_value = "synth/counter_tb.v")]
    pub testbench: PathBuf,
}

// ----------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub path: PathBuf,
    pub name: String,
    pub cells: BTreeSet<String>,
    /// Cells with an `ff` or `latch` group.
    pub sequential: BTreeSet<String>,
}

impl Library {
    pub fn holds(&self, cell: &str) -> bool {
        self.cells.contains(cell)
    }

    /// A flop or latch of the library, or one of Yosys's own storage cells.
    pub fn is_storage(&self, cell: &str) -> bool {
        if cell == FLOP || self.sequential.contains(cell) {
            return true;
        }
        let lower = cell.to_ascii_lowercase();
        lower.starts_with('$')
            && (lower.contains("ff") || lower.contains("latch") || lower == "$sr" || lower.starts_with("$_sr_"))
    }
}

/// The library as the project's own parser reads it.
pub fn read_library(path: &Path) -> Result<Library> {
    let path = existing(path).context("library of the counter check")?;
    let group = parser::parse_file(&path)?;
    let mut library = Library {
        path,
        name: group.name().to_string(),
        cells: BTreeSet::new(),
        sequential: BTreeSet::new(),
    };
    for cell in group.groups("cell") {
        let name = cell.name().to_string();
        if cell.groups("ff").next().is_some() || cell.groups("latch").next().is_some() {
            library.sequential.insert(name.clone());
        }
        library.cells.insert(name);
    }
    if library.cells.is_empty() {
        bail!("{} holds no cell", shown(&library.path));
    }
    Ok(library)
}

pub fn buffer_missing(library_path: &Path) -> String {
    format!(
        "{} has no {BUFFER}, which abc needs to map the counter (without a buffer abc stops with \"status B\", \
         design review finding 8)",
        shown(library_path)
    )
}

pub fn library_faults(library: &Library) -> Vec<String> {
    let mut faults = Vec::new();
    if !library.holds(BUFFER) {
        faults.push(buffer_missing(&library.path));
    }
    if !library.holds(FLOP) {
        faults.push(format!("{} has no {FLOP}, the flop that the counter must map onto", shown(&library.path)));
    } else if !library.sequential.contains(FLOP) {
        faults.push(format!("{FLOP} of {} has no ff group, so dfflibmap cannot use it", shown(&library.path)));
    }
    faults
}

// ----------------------------------------------------------------------
// Script
// ----------------------------------------------------------------------

/// A path that a Yosys command takes as one word.
fn script_word(path: &Path) -> Result<String> {
    let text = path.to_str().with_context(|| format!("{} is not UTF-8", path.display()))?;
    if text.is_empty() || text.contains(|c: char| c.is_whitespace() || matches!(c, ';' | '#' | '"' | '\\')) {
        bail!("{text} holds a space, semicolon, hash, quote or backslash, which a Yosys script cannot carry");
    }
    Ok(text.to_string())
}

/// The committed script with its library and design words replaced by these paths.
pub fn script_for_run(text: &str, library: &Path, design: &Path) -> Result<String> {
    let (library_path, design_path) = (script_word(library)?, script_word(design)?);
    let mut found = (0, 0);
    let mut written = String::new();
    for line in text.lines() {
        if line.trim_start().starts_with('#') {
            written += line;
        } else {
            let words: Vec<&str> = line
                .split_whitespace()
                .map(|word| match word {
                    LIBRARY_WORD => {
                        found.0 += 1;
                        library_path.as_str()
                    }
                    DESIGN_WORD => {
                        found.1 += 1;
                        design_path.as_str()
                    }
                    _ => word,
                })
                .collect();
            written += &words.join(" ");
        }
        written.push('\n');
    }
    if found.0 == 0 {
        bail!("the script names no {LIBRARY_WORD}, so it would not map onto the library");
    }
    if found.1 == 0 {
        bail!("the script names no {DESIGN_WORD}, so it would not read the design");
    }
    Ok(written)
}

/// Yosys keeps its abc library cache under /tmp by the library's path and second-resolution
/// time stamp. The library is therefore reached through a link named by its content, so that
/// a library rewritten in place is never mapped with the cached cells of its earlier text.
pub fn library_link(folder: &Path, library: &Path) -> Result<PathBuf> {
    let bytes = std::fs::read(library).with_context(|| format!("reading {}", library.display()))?;
    let entries = std::fs::read_dir(folder).with_context(|| format!("reading {}", folder.display()))?;
    for entry in entries {
        let entry = entry?;
        let name = entry.file_name().to_string_lossy().into_owned();
        if name.starts_with("library_") && name.ends_with(".lib") && entry.file_type()?.is_symlink() {
            std::fs::remove_file(entry.path()).with_context(|| format!("removing {}", entry.path().display()))?;
        }
    }
    let link = folder.join(format!("library_{}.lib", &sha256_hex(&bytes)[..16]));
    std::os::unix::fs::symlink(library, &link).with_context(|| format!("linking {}", link.display()))?;
    Ok(link)
}

// ----------------------------------------------------------------------
// Tool runs
// ----------------------------------------------------------------------

pub fn status_words(status: ExitStatus) -> String {
    match (status.code(), status.signal()) {
        (Some(code), _) => format!("exit status {code}"),
        (None, Some(signal)) => format!("signal {signal}"),
        (None, None) => "no exit status".to_string(),
    }
}

fn missing(program: &str, error: std::io::Error) -> anyhow::Error {
    if error.kind() == ErrorKind::NotFound {
        anyhow!("{program} is not on PATH")
    } else {
        anyhow!("running {program}: {error}")
    }
}

/// First line that `program flag` prints (e.g. Yosys 0.69+post).
pub fn version(program: &str, flag: &str) -> Result<String> {
    let output = Command::new(program)
        .arg(flag)
        .stdin(Stdio::null())
        .output()
        .map_err(|error| missing(program, error))?;
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    let first = text.lines().map(str::trim).find(|line| !line.is_empty()).unwrap_or("").to_string();
    if !output.status.success() || first.is_empty() {
        bail!("{program} {flag} gave {} and printed \"{first}\"", status_words(output.status));
    }
    Ok(first)
}

/// Runs `program` in `folder` with TMPDIR=/tmp, which abc needs, its output and errors both
/// kept in `log`, and gives its status and the log's text.
fn run_tool(program: &str, args: &[&str], folder: &Path, log: &str) -> Result<(ExitStatus, String)> {
    let log_path = folder.join(log);
    let file = std::fs::File::create(&log_path).with_context(|| format!("creating {}", log_path.display()))?;
    let status = Command::new(program)
        .args(args)
        .current_dir(folder)
        .env("TMPDIR", "/tmp")
        .stdin(Stdio::null())
        .stdout(Stdio::from(file.try_clone()?))
        .stderr(Stdio::from(file))
        .status()
        .map_err(|error| missing(program, error))?;
    let text = std::fs::read(&log_path).with_context(|| format!("reading {}", log_path.display()))?;
    Ok((status, String::from_utf8_lossy(&text).into_owned()))
}

fn remove_outputs(folder: &Path, names: &[&str]) -> Result<()> {
    for name in names {
        let path = folder.join(name);
        if path.exists() {
            std::fs::remove_file(&path).with_context(|| format!("removing {}", path.display()))?;
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------
// Yosys log
// ----------------------------------------------------------------------

/// Last line that a Yosys script run to its end prints, before its time stamp.
pub const END_OF_SCRIPT: &str = "End of script.";

#[derive(Debug, Clone, Default, PartialEq)]
pub struct YosysLog {
    pub faults: Vec<String>,
    pub warnings: Vec<String>,
}

/// Every line that mentions an error is a fault, and a log without the end of the script.
pub fn read_yosys_log(text: &str) -> YosysLog {
    let mut log = YosysLog::default();
    let mut ended = false;
    for line in text.lines().map(str::trim) {
        let lower = line.to_ascii_lowercase();
        if lower.contains("error") {
            log.faults.push(format!("Yosys printed: {line}"));
        } else if lower.contains("warning") {
            log.warnings.push(line.to_string());
        }
        ended |= line.starts_with(END_OF_SCRIPT);
    }
    if !ended {
        log.faults.push(format!("the Yosys log has no line \"{END_OF_SCRIPT}\", so the script stopped early"));
    }
    log
}

// ----------------------------------------------------------------------
// stat
// ----------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct StatRow {
    pub cell: String,
    pub count: usize,
    /// None where stat prints "-", for a cell type without a Liberty area.
    pub area: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Stat {
    pub module: String,
    pub total: usize,
    pub total_area: Option<f64>,
    pub rows: Vec<StatRow>,
    /// Cell types for which stat printed "Area for cell type ... is unknown!".
    pub unknown_area: Vec<String>,
    pub chip_area: f64,
    pub sequential_area: Option<f64>,
}

impl Stat {
    pub fn count(&self, cell: &str) -> usize {
        self.rows.iter().filter(|row| row.cell == cell).map(|row| row.count).sum()
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Stage {
    Heading,
    Module,
    Legend,
    Summary,
    Cells,
    Unknown,
    ChipArea,
    Sequential,
}

const LEGEND: [&str; 3] = [
    "+----------Local Count, excluding submodules.",
    "|        +-Local Area, excluding submodules.",
    "|        |",
];

const SUMMARY: [&str; 10] = [
    "wires",
    "wire bits",
    "public wires",
    "public wire bits",
    "ports",
    "port bits",
    "memories",
    "memory bits",
    "processes",
    "cells",
];

fn count_word(word: &str) -> Option<usize> {
    word.chars().all(|c| c.is_ascii_digit()).then(|| word.parse().ok()).flatten()
}

fn area_word(word: &str) -> Option<Option<f64>> {
    if word == "-" {
        return Some(None);
    }
    let value: f64 = word.parse().ok()?;
    (value.is_finite() && value >= 0.0).then_some(Some(value))
}

fn heading(line: &str) -> bool {
    let Some(rest) = line.strip_suffix(" Printing statistics.") else { return false };
    !rest.is_empty() && rest.ends_with('.') && rest.chars().all(|c| c.is_ascii_digit() || c == '.')
}

/// The one-module section that `stat -liberty` writes. Every line out of place is an error.
pub fn read_stat(text: &str) -> Result<Stat> {
    let mut stat = Stat {
        module: String::new(),
        total: 0,
        total_area: None,
        rows: Vec::new(),
        unknown_area: Vec::new(),
        chip_area: f64::NAN,
        sequential_area: None,
    };
    let mut stage = Stage::Heading;
    let mut legend = 0;
    let mut summary = 0;
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() {
            continue;
        }
        let unparsed = || anyhow!("unparsed line {} of the stat section: {line}", index + 1);
        let words: Vec<&str> = line.split_whitespace().collect();

        if stage == Stage::Heading && heading(line) {
            stage = Stage::Module;
            continue;
        }
        if stage <= Stage::Module {
            let name = line.strip_prefix("=== ").and_then(|rest| rest.strip_suffix(" ===")).ok_or_else(unparsed)?;
            if name.is_empty() || name.contains(' ') {
                return Err(unparsed());
            }
            stat.module = name.to_string();
            stage = Stage::Legend;
            continue;
        }
        if stage == Stage::Legend && legend < LEGEND.len() {
            if line != LEGEND[legend] {
                return Err(unparsed());
            }
            legend += 1;
            if legend == LEGEND.len() {
                stage = Stage::Summary;
            }
            continue;
        }

        // Counted rows
        if matches!(stage, Stage::Summary | Stage::Cells) && words.len() >= 3 {
            if let (Some(count), Some(area)) = (count_word(words[0]), area_word(words[1])) {
                let label = words[2..].join(" ");
                if stage == Stage::Summary {
                    let position = SUMMARY.iter().position(|known| *known == label).ok_or_else(unparsed)?;
                    if position < summary {
                        return Err(unparsed());
                    }
                    summary = position + 1;
                    if label == "cells" {
                        stat.total = count;
                        stat.total_area = area;
                        stage = Stage::Cells;
                    }
                    continue;
                }
                if words.len() == 3 {
                    if stat.rows.iter().any(|row| row.cell == words[2]) {
                        bail!("cell type {} has two rows in the stat section", words[2]);
                    }
                    stat.rows.push(StatRow { cell: words[2].to_string(), count, area });
                    continue;
                }
            }
        }

        // Tail
        if matches!(stage, Stage::Cells | Stage::Unknown) {
            if let Some(cell) = line.strip_prefix("Area for cell type ").and_then(|rest| rest.strip_suffix(" is unknown!")) {
                stat.unknown_area.push(cell.to_string());
                stage = Stage::Unknown;
                continue;
            }
        }
        if matches!(stage, Stage::Cells | Stage::Unknown) {
            let prefix = format!("Chip area for module '\\{}': ", stat.module);
            if let Some(value) = line.strip_prefix(&prefix).and_then(area_word).flatten() {
                stat.chip_area = value;
                stage = Stage::ChipArea;
                continue;
            }
        }
        if stage == Stage::ChipArea {
            if let Some(rest) = line.strip_prefix("of which used for sequential elements: ") {
                let [value, share] = rest.split_whitespace().collect::<Vec<_>>()[..] else { return Err(unparsed()) };
                let share_ok = share.strip_prefix('(').and_then(|share| share.strip_suffix("%)")).and_then(area_word).flatten();
                if let (Some(Some(value)), Some(_)) = (area_word(value), share_ok) {
                    stat.sequential_area = Some(value);
                    stage = Stage::Sequential;
                    continue;
                }
            }
        }
        return Err(unparsed());
    }

    if stage < Stage::ChipArea {
        bail!("the stat section ends before its chip area, so it is incomplete");
    }
    if stat.rows.is_empty() {
        bail!("the stat section lists no cell type");
    }
    let listed: usize = stat.rows.iter().map(|row| row.count).sum();
    if listed != stat.total {
        bail!("the stat section counts {} cells but its cell types add up to {listed}", stat.total);
    }
    Ok(stat)
}

/// Module name, library membership and flops of the stat section.
pub fn stat_faults(stat: &Stat, library: &Library) -> Vec<String> {
    let mut faults = Vec::new();
    if stat.module != TOP {
        faults.push(format!("stat describes module {}, not {TOP}", stat.module));
    }
    for row in &stat.rows {
        if !library.holds(&row.cell) {
            faults.push(format!("stat lists {} {}, which is not a cell of {}", row.count, row.cell, shown(&library.path)));
        }
    }
    for cell in &stat.unknown_area {
        faults.push(format!("stat knows no area of cell type {cell}"));
    }

    // Flops
    let flops: Vec<&StatRow> = stat.rows.iter().filter(|row| library.is_storage(&row.cell)).collect();
    let mapped = stat.count(FLOP);
    if mapped != FLOPS {
        faults.push(format!("stat shows {mapped} {FLOP}, where the counter needs exactly {FLOPS}"));
    }
    for row in flops.iter().filter(|row| row.cell != FLOP) {
        faults.push(format!("stat shows {} of the storage cell {}, where only {FLOP} is expected", row.count, row.cell));
    }
    faults
}

// ----------------------------------------------------------------------
// Mapped netlist
// ----------------------------------------------------------------------

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Netlist {
    pub modules: Vec<String>,
    /// Instances of each cell type, by type.
    pub instances: BTreeMap<String, usize>,
    pub faults: Vec<String>,
}

#[derive(Debug, Clone, PartialEq)]
struct Token {
    text: String,
    line: usize,
    escaped: bool,
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let chars: Vec<char> = text.chars().collect();
    let mut found = Vec::new();
    let (mut index, mut line) = (0, 1);
    while index < chars.len() {
        let c = chars[index];
        let next = chars.get(index + 1).copied();
        if c == '\n' {
            line += 1;
            index += 1;
        } else if c.is_whitespace() {
            index += 1;
        } else if c == '/' && next == Some('/') {
            while index < chars.len() && chars[index] != '\n' {
                index += 1;
            }
        } else if c == '/' && next == Some('*') {
            let start = line;
            index += 2;
            loop {
                if index + 1 >= chars.len() {
                    bail!("comment opened on line {start} is never closed");
                }
                if chars[index] == '*' && chars[index + 1] == '/' {
                    index += 2;
                    break;
                }
                line += usize::from(chars[index] == '\n');
                index += 1;
            }
        } else if c == '\\' {
            let start = index + 1;
            index = start;
            while index < chars.len() && !chars[index].is_whitespace() {
                index += 1;
            }
            if index == start {
                bail!("empty escaped name on line {line}");
            }
            found.push(Token { text: chars[start..index].iter().collect(), line, escaped: true });
        } else if c.is_ascii_alphanumeric() || c == '_' || c == '\'' || c == '$' {
            let start = index;
            while index < chars.len() && (chars[index].is_ascii_alphanumeric() || matches!(chars[index], '_' | '\'' | '$')) {
                index += 1;
            }
            found.push(Token { text: chars[start..index].iter().collect(), line, escaped: false });
        } else {
            found.push(Token { text: c.to_string(), line, escaped: false });
            index += 1;
        }
    }
    Ok(found)
}

fn is_name(token: &Token) -> bool {
    token.escaped
        || token.text.chars().next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
            && token.text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '$')
}

const DECLARATIONS: [&str; 5] = ["input", "output", "inout", "wire", "assign"];

/// Modules and cell instances of a netlist written by `write_verilog -noattr -noexpr`.
/// Declarations and assignments are passed over, and every other statement is a fault.
pub fn read_netlist(text: &str) -> Result<Netlist> {
    let tokens = tokens(text)?;
    let mut netlist = Netlist::default();
    let mut inside = false;
    let mut index = 0;
    let statement_end = |from: usize| (from..tokens.len()).find(|&at| tokens[at].text == ";" && !tokens[at].escaped);
    while index < tokens.len() {
        let token = &tokens[index];
        let keyword = if token.escaped { "" } else { token.text.as_str() };
        match keyword {
            "module" if !inside => {
                let name = tokens.get(index + 1).filter(|name| is_name(name));
                let name = name.with_context(|| format!("module without a name on line {}", token.line))?;
                netlist.modules.push(name.text.clone());
                inside = true;
                index = statement_end(index).with_context(|| format!("module {} has no port list end", name.text))? + 1;
            }
            "endmodule" if inside => {
                inside = false;
                index += 1;
            }
            _ if !inside => bail!("line {}: \"{}\" outside a module", token.line, token.text),
            _ if DECLARATIONS.contains(&keyword) => {
                index = statement_end(index).with_context(|| format!("statement on line {} never ends", token.line))? + 1;
            }
            _ => {
                let end = statement_end(index).with_context(|| format!("statement on line {} never ends", token.line))?;
                let instance = is_name(token)
                    && !matches!(keyword, "reg" | "always" | "initial" | "begin" | "end" | "function" | "task" | "generate")
                    && tokens.get(index + 1).is_some_and(|next| is_name(next) || next.text == "#")
                    && tokens[end - 1].text == ")";
                if instance {
                    *netlist.instances.entry(token.text.clone()).or_default() += 1;
                } else {
                    netlist.faults.push(format!("unparsed statement on line {} of the mapped netlist: {}", token.line, token.text));
                }
                index = end + 1;
            }
        }
    }
    if inside {
        bail!("the mapped netlist ends inside module {}", netlist.modules.last().map_or("", String::as_str));
    }
    if netlist.modules.is_empty() {
        bail!("the mapped netlist holds no module");
    }
    Ok(netlist)
}

/// Library membership of every instance, and agreement with stat's counts.
pub fn netlist_faults(netlist: &Netlist, library: &Library, stat: Option<&Stat>) -> Vec<String> {
    let mut faults = netlist.faults.clone();
    if netlist.modules != [TOP] {
        faults.push(format!("the mapped netlist holds modules {}, where only {TOP} is expected", netlist.modules.join(", ")));
    }
    for (cell, count) in &netlist.instances {
        if !library.holds(cell) {
            faults.push(format!("the mapped netlist has {count} {cell}, which is not a cell of {}", shown(&library.path)));
        }
    }
    if let Some(stat) = stat {
        let counted: BTreeMap<String, usize> = stat.rows.iter().map(|row| (row.cell.clone(), row.count)).collect();
        for cell in counted.keys().chain(netlist.instances.keys()).collect::<BTreeSet<_>>() {
            let (listed, found) = (counted.get(cell).copied().unwrap_or(0), netlist.instances.get(cell).copied().unwrap_or(0));
            if listed != found {
                faults.push(format!("stat lists {listed} {cell} and the mapped netlist holds {found}"));
            }
        }
    }
    faults
}

// ----------------------------------------------------------------------
// Simulation
// ----------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Event {
    /// Reset held from the start.
    Reset,
    /// A rising edge with reset released, numbered from 1.
    Clock(usize),
    /// Reset asserted between edges, read before the next edge.
    AsyncReset,
    /// A rising edge while reset is held.
    Held,
}

impl Event {
    pub fn words(self) -> String {
        match self {
            Event::Reset => "reset".to_string(),
            Event::Clock(number) => format!("clock {number}"),
            Event::AsyncReset => "async_reset".to_string(),
            Event::Held => "held".to_string(),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Check {
    pub event: Event,
    /// None where the line gives no 4-bit value (an unknown X, for example).
    pub count: Option<u8>,
    pub expected: u8,
}

impl Check {
    pub fn matches(&self) -> bool {
        self.count == Some(self.expected)
    }
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Simulation {
    pub checks: Vec<Check>,
    /// The testbench's closing line, where it passed.
    pub pass_line: Option<String>,
    pub faults: Vec<String>,
}

impl Simulation {
    pub fn passes(&self) -> bool {
        self.faults.is_empty() && self.pass_line.is_some()
    }

    pub fn clocks_before_reset(&self) -> usize {
        self.checks
            .iter()
            .take_while(|check| check.event != Event::AsyncReset)
            .filter(|check| matches!(check.event, Event::Clock(_)))
            .count()
    }

    /// The first rising edge whose count must go from its top value back to 0.
    pub fn wrap(&self) -> Option<usize> {
        self.checks.iter().find_map(|check| match check.event {
            Event::Clock(number) if check.expected == 0 => Some(number),
            _ => None,
        })
    }

    /// The count read just before the asynchronous reset.
    pub fn async_reset_from(&self) -> Option<u8> {
        let at = self.checks.iter().position(|check| check.event == Event::AsyncReset)?;
        at.checked_sub(1).and_then(|before| self.checks[before].count)
    }
}

pub fn bits(value: u8) -> String {
    format!("{value:0width$b}", width = WIDTH as usize)
}

fn read_bits(word: &str) -> Option<u8> {
    (word.len() == WIDTH as usize && word.chars().all(|c| c == '0' || c == '1'))
        .then(|| u8::from_str_radix(word, 2).ok())
        .flatten()
}

/// The testbench's lines. The tool keeps its own count and compares every line with it, so a
/// testbench that expects the wrong value still fails.
pub fn read_simulation(text: &str) -> Simulation {
    let modulus = 1u16 << WIDTH;
    let mut simulation = Simulation::default();
    let mut state: Option<u8> = None;
    let mut in_reset = false;
    let mut last_clock = 0;
    let mut closed = false;
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() {
            continue;
        }
        let number = index + 1;
        if closed {
            simulation.faults.push(format!("line {number} follows the testbench's closing line: {line}"));
            continue;
        }
        let words: Vec<&str> = line.strip_prefix(PREFIX).map(|rest| rest.split_whitespace().collect()).unwrap_or_default();

        // Closing and miss lines
        match words[..] {
            ["pass", checks, "checks"] => {
                closed = true;
                match count_word(checks) {
                    Some(checks) if checks == simulation.checks.len() => simulation.pass_line = Some(line.to_string()),
                    _ => simulation.faults.push(format!(
                        "the testbench passes \"{checks}\" checks, and printed {}",
                        simulation.checks.len()
                    )),
                }
                continue;
            }
            ["fail", missed, "of", checks, "checks"] => {
                closed = true;
                simulation.faults.push(format!("the testbench failed {missed} of {checks} checks"));
                continue;
            }
            ["time", "limit", "reached"] => {
                closed = true;
                simulation.faults.push("the testbench reached its time limit".to_string());
                continue;
            }
            ["miss,", "expected", expected] => {
                simulation.faults.push(format!("the testbench expected {expected} at line {number}"));
                continue;
            }
            _ => {}
        }

        // Checks
        let (event, count) = match words[..] {
            ["reset", "count", count] => (Event::Reset, count),
            ["clock", clock, "count", count] if count_word(clock).is_some() => (Event::Clock(count_word(clock).unwrap()), count),
            ["async_reset", "count", count] => (Event::AsyncReset, count),
            ["held", "count", count] => (Event::Held, count),
            _ => {
                simulation.faults.push(format!("unexpected line {number} of the simulation: {line}"));
                continue;
            }
        };
        let (printed, count) = (count, read_bits(count));
        let before = simulation.checks.last().map(|check| check.count);
        let expected = match event {
            Event::Reset => {
                in_reset = true;
                0
            }
            Event::Clock(clock) => {
                if clock != last_clock + 1 {
                    simulation.faults.push(format!("clock {clock} follows clock {last_clock}"));
                }
                last_clock = clock;
                if state.is_none() {
                    simulation.faults.push(format!("clock {clock} comes before any reset"));
                }
                in_reset = false;
                ((u16::from(state.unwrap_or(0)) + 1) % modulus) as u8
            }
            Event::AsyncReset => {
                if before.is_none_or(|before| before.is_none_or(|before| before == 0)) {
                    simulation.faults.push("the asynchronous reset is asserted at count 0, so it shows nothing".to_string());
                }
                in_reset = true;
                0
            }
            Event::Held => {
                if !in_reset {
                    simulation.faults.push("a held check comes outside a reset".to_string());
                }
                0
            }
        };
        state = Some(expected);
        match count {
            None => simulation.faults.push(format!("{}: count {printed} is not {WIDTH} bits of 0 and 1", event.words())),
            Some(count) if count != expected => {
                simulation.faults.push(format!("{}: count {}, expected {}", event.words(), bits(count), bits(expected)))
            }
            Some(_) => {}
        }
        simulation.checks.push(Check { event, count, expected });
    }

    // What the testbench must have shown
    let clocks = simulation.clocks_before_reset();
    if clocks < CYCLES {
        simulation.faults.push(format!("the count is checked on {clocks} rising edges before the asynchronous reset, fewer than {CYCLES}"));
    }
    if simulation.wrap().is_none() {
        simulation.faults.push(format!("the count never wraps from {} to {}", bits(((1u16 << WIDTH) - 1) as u8), bits(0)));
    }
    if !simulation.checks.iter().any(|check| check.event == Event::AsyncReset) {
        simulation.faults.push("the asynchronous reset is never checked".to_string());
    }
    if !closed {
        simulation.faults.push(format!("the simulation has no closing line \"{PREFIX}pass N checks\""));
    }
    simulation
}

/// Compiles `netlist` with the testbench and the kit's models and runs it in `folder`.
/// A tool or file that is missing is an error; every fault of a run that started is listed.
pub fn simulate(folder: &Path, netlist: &Path, testbench: &Path, models: &[PathBuf]) -> Result<Simulation> {
    std::fs::create_dir_all(folder).with_context(|| format!("creating run folder {}", folder.display()))?;
    remove_outputs(folder, &[SIMULATION, COMPILE_LOG, SIMULATION_LOG])?;
    let netlist = existing(netlist)?;
    let testbench = existing(testbench)?;
    let mut sources: Vec<String> = Vec::new();
    for path in models.iter().chain([&netlist, &testbench]) {
        sources.push(path.to_str().with_context(|| format!("{} is not UTF-8", path.display()))?.to_string());
    }

    // Compile
    let mut args = vec!["-o", SIMULATION, "-s", BENCH_TOP];
    args.extend(DEFINES);
    args.extend(sources.iter().map(String::as_str));
    let (status, log) = run_tool(IVERILOG, &args, folder, COMPILE_LOG)?;
    let mut faults: Vec<String> =
        log.lines().map(str::trim).filter(|line| !line.is_empty()).map(|line| format!("iverilog printed: {line}")).collect();
    if !status.success() {
        faults.push(format!("iverilog ended with {} (log {})", status_words(status), folder.join(COMPILE_LOG).display()));
        return Ok(Simulation { faults, ..Simulation::default() });
    }

    // Run
    let (status, log) = run_tool(VVP, &["-n", SIMULATION], folder, SIMULATION_LOG)?;
    let mut simulation = read_simulation(&log);
    if !status.success() {
        faults.push(format!("vvp ended with {} (log {})", status_words(status), folder.join(SIMULATION_LOG).display()));
    }
    faults.append(&mut simulation.faults);
    simulation.faults = faults;
    Ok(simulation)
}

/// The kit's Verilog models, read in place under $PDK_ROOT.
pub fn kit_models() -> Result<Vec<PathBuf>> {
    MODELS.iter().map(|relative| kit_file(&None, relative)).collect()
}

// ----------------------------------------------------------------------
// Check
// ----------------------------------------------------------------------

#[derive(Debug, Clone, Default, PartialEq)]
pub struct CounterCheck {
    pub library: Option<Library>,
    pub yosys: Option<String>,
    pub iverilog: Option<String>,
    pub stat: Option<Stat>,
    pub netlist: Option<Netlist>,
    pub simulation: Option<Simulation>,
    /// Why the simulation was not run, where it was not.
    pub not_simulated: Option<String>,
    pub models: Vec<PathBuf>,
    pub warnings: Vec<String>,
    pub faults: Vec<String>,
}

impl CounterCheck {
    pub fn passes(&self) -> bool {
        self.faults.is_empty() && self.simulation.as_ref().is_some_and(Simulation::passes)
    }
}

fn synthesise(check: &mut CounterCheck, args: &Args, library: &Library) -> Result<()> {
    let folder = &args.run_dir;
    std::fs::create_dir_all(folder).with_context(|| format!("creating run folder {}", folder.display()))?;
    remove_outputs(folder, &[SCRIPT, STAT, MAPPED])?;
    let design = existing(&args.design).context("design of the counter check")?;
    let committed = std::fs::read_to_string(&args.script).with_context(|| format!("reading script {}", args.script.display()))?;
    let folder = std::fs::canonicalize(folder).with_context(|| format!("resolving {}", folder.display()))?;
    let link = library_link(&folder, &library.path)?;
    let script = script_for_run(&committed, &link, &design).with_context(|| format!("script {}", args.script.display()))?;
    std::fs::write(folder.join(SCRIPT), script).with_context(|| format!("writing {}", folder.join(SCRIPT).display()))?;

    // Run
    let (status, text) = run_tool(YOSYS, &["-s", SCRIPT], &folder, YOSYS_LOG)?;
    let log = read_yosys_log(&text);
    check.faults.extend(log.faults);
    check.warnings = log.warnings;
    if !status.success() {
        check.faults.push(format!("Yosys ended with {} (log {})", status_words(status), shown(&folder.join(YOSYS_LOG))));
        return Ok(());
    }

    // stat
    let stat_path = folder.join(STAT);
    match std::fs::read_to_string(&stat_path) {
        Err(_) => check.faults.push(format!("Yosys wrote no {}, so the stat section is missing", shown(&stat_path))),
        Ok(text) => match read_stat(&text) {
            Ok(stat) => {
                check.faults.extend(stat_faults(&stat, library));
                check.stat = Some(stat);
            }
            Err(error) => check.faults.push(format!("{}: {error:#}", shown(&stat_path))),
        },
    }

    // Mapped netlist
    let mapped_path = folder.join(MAPPED);
    match std::fs::read_to_string(&mapped_path) {
        Err(_) => check.faults.push(format!("Yosys wrote no mapped netlist {}", shown(&mapped_path))),
        Ok(text) => match read_netlist(&text) {
            Ok(netlist) => {
                check.faults.extend(netlist_faults(&netlist, library, check.stat.as_ref()));
                check.netlist = Some(netlist);
            }
            Err(error) => check.faults.push(format!("{}: {error:#}", shown(&mapped_path))),
        },
    }
    Ok(())
}

/// Library, Yosys run and simulation. Faults are collected, never raised.
pub fn check(args: &Args) -> CounterCheck {
    let mut check = CounterCheck::default();

    // Library and tools
    match read_library(&args.library) {
        Ok(library) => {
            check.faults.extend(library_faults(&library));
            check.library = Some(library);
        }
        Err(error) => check.faults.push(format!("{error:#}")),
    }
    match version(YOSYS, "-V") {
        Ok(version) => check.yosys = Some(version),
        Err(error) => check.faults.push(format!("{error:#}")),
    }
    match version(IVERILOG, "-V").and_then(|compiler| version(VVP, "-V").map(|_| compiler)) {
        Ok(compiler) => check.iverilog = Some(compiler),
        Err(error) => check.faults.push(format!("{error:#}")),
    }
    match kit_models() {
        Ok(models) => check.models = models,
        Err(error) => check.faults.push(format!("kit Verilog models: {error:#}")),
    }

    // Synthesis
    if let (Some(library), Some(_)) = (check.library.clone(), &check.yosys) {
        if let Err(error) = synthesise(&mut check, args, &library) {
            check.faults.push(format!("{error:#}"));
        }
    }

    // Simulation
    let reason = match (&check.netlist, &check.library) {
        _ if check.yosys.is_none() => Some("Yosys could not be run".to_string()),
        _ if check.iverilog.is_none() => Some("Icarus Verilog could not be run".to_string()),
        _ if check.models.is_empty() => Some("the kit's Verilog models were not found".to_string()),
        (None, _) | (_, None) => Some("Yosys wrote no mapped netlist that could be read".to_string()),
        (Some(netlist), Some(library)) if netlist.instances.keys().any(|cell| !library.holds(cell)) => {
            Some("the mapped netlist holds cells outside the library".to_string())
        }
        _ => None,
    };
    match reason {
        Some(reason) => check.not_simulated = Some(reason),
        None => match simulate(&args.run_dir, &args.run_dir.join(MAPPED), &args.testbench, &check.models) {
            Ok(simulation) => {
                check.faults.extend(simulation.faults.iter().cloned());
                check.simulation = Some(simulation);
            }
            Err(error) => {
                check.faults.push(format!("simulation: {error:#}"));
                check.not_simulated = Some(format!("{error:#}"));
            }
        },
    }
    check
}

// ----------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------

pub fn command_line(args: &Args) -> String {
    format!(
        "alder-leak yosys-counter --library {} --run-dir {} --report {} --design {} --script {} --testbench {}",
        args.library.display(),
        args.run_dir.display(),
        args.report.display(),
        args.design.display(),
        args.script.display(),
        args.testbench.display()
    )
}

fn result_word(passes: bool) -> &'static str {
    if passes {
        "pass"
    } else {
        "fail"
    }
}

/// Lines and misses of the checks that `select` picks.
fn tally(simulation: &Simulation, select: impl Fn(Event) -> bool) -> (usize, usize) {
    let picked: Vec<&Check> = simulation.checks.iter().filter(|check| select(check.event)).collect();
    (picked.len(), picked.iter().filter(|check| !check.matches()).count())
}

fn simulation_rows(simulation: &Simulation) -> Vec<Vec<String>> {
    let mut rows = Vec::new();
    let row = |name: String, (lines, misses): (usize, usize)| {
        let result = match (lines, misses) {
            (0, _) => "not checked".to_string(),
            (_, 0) => "pass".to_string(),
            (_, misses) => format!("{misses} missed"),
        };
        vec![name, lines.to_string(), result]
    };
    rows.push(row("count 0000 with reset held from the start".to_string(), tally(simulation, |event| event == Event::Reset)));
    rows.push(row("count after each rising edge".to_string(), tally(simulation, |event| matches!(event, Event::Clock(_)))));
    let wrap = simulation.wrap();
    rows.push(row(
        match wrap {
            Some(clock) => format!("wrap from 1111 to 0000 at clock {clock}"),
            None => "wrap from 1111 to 0000".to_string(),
        },
        tally(simulation, |event| wrap.is_some_and(|clock| event == Event::Clock(clock))),
    ));
    let from = simulation.async_reset_from().map(bits).unwrap_or_else(|| "-".to_string());
    rows.push(row(
        format!("asynchronous reset from {from}, read before the next edge"),
        tally(simulation, |event| event == Event::AsyncReset),
    ));
    rows.push(row("count 0000 over an edge with reset held".to_string(), tally(simulation, |event| event == Event::Held)));
    rows
}

pub fn render(command: &str, args: &Args, check: &CounterCheck) -> String {
    let mut text = String::new();
    let tools = match (&check.yosys, &check.iverilog) {
        (Some(yosys), Some(iverilog)) => format!(" with {yosys} and {iverilog}"),
        _ => String::new(),
    };
    let _ = writeln!(text, "Generated by `alder-leak yosys-counter`. Run `{command}`{tools}.\n");
    let _ = writeln!(text, "# Counter mapped by Yosys\n");

    // Design
    let _ = writeln!(text, "## 1. Design\n");
    let _ = writeln!(
        text,
        "The design is the {WIDTH}-bit counter of `{}`, with an active-low asynchronous reset. Yosys reads it with \
the script `{}`, maps its flops with `dfflibmap` and its logic with `abc` onto the library, and prints the cell \
counts with `stat`. The check passes when Yosys prints no error, every cell of the mapped netlist is a cell of the \
library, stat shows exactly {FLOPS} {FLOP} and no other flop, and the mapped netlist counts correctly in \
simulation.\n",
        shown(&args.design),
        shown(&args.script)
    );
    let _ = writeln!(
        text,
        "Note that abc needs {BUFFER} in the library and stops with \"status B\" without it (design review finding 8), \
so a library that leaves buf_1 out fails this check too.\n"
    );

    // Library
    let _ = writeln!(text, "## 2. Library\n");
    match &check.library {
        Some(library) => {
            let _ = writeln!(text, "The library, as the project's Liberty parser reads it, is given in the following table.\n");
            let present = |cell: &str| if library.holds(cell) { "present" } else { "missing" }.to_string();
            let rows = vec![
                vec!["file".to_string(), format!("`{}`", shown(&args.library))],
                vec!["library".to_string(), library.name.clone()],
                vec!["cells".to_string(), library.cells.len().to_string()],
                vec!["cells with an ff or latch group".to_string(), library.sequential.len().to_string()],
                vec![BUFFER.to_string(), present(BUFFER)],
                vec![FLOP.to_string(), present(FLOP)],
            ];
            text += &table(&["item", "value"], &rows);
            text.push('\n');
        }
        None => {
            let _ = writeln!(text, "The library `{}` could not be read.\n", shown(&args.library));
        }
    }

    // Mapped cells
    let _ = writeln!(text, "## 3. Mapped cells\n");
    match &check.stat {
        Some(stat) => {
            let _ = writeln!(
                text,
                "The cell counts of module {} as stat printed them (`{}`) are given in the following table, with the \
instances of each type in the mapped netlist (`{}`).\n",
                stat.module,
                shown(&args.run_dir.join(STAT)),
                shown(&args.run_dir.join(MAPPED))
            );
            let mut rows = Vec::new();
            for row in &stat.rows {
                let in_library = check.library.as_ref().is_some_and(|library| library.holds(&row.cell));
                let instances = check.netlist.as_ref().map_or("-".to_string(), |netlist| {
                    netlist.instances.get(&row.cell).copied().unwrap_or(0).to_string()
                });
                rows.push(vec![
                    row.cell.clone(),
                    row.count.to_string(),
                    row.area.map_or("-".to_string(), |area| format!("{area:.3}")),
                    if in_library { "yes" } else { "no" }.to_string(),
                    instances,
                ]);
            }
            rows.push(vec![
                "total".to_string(),
                stat.total.to_string(),
                stat.total_area.map_or("-".to_string(), |area| format!("{area:.3}")),
                String::new(),
                check.netlist.as_ref().map_or("-".to_string(), |netlist| netlist.instances.values().sum::<usize>().to_string()),
            ]);
            text += &table(&["cell", "count", "area", "in library", "instances"], &rows);
            let sequential = match stat.sequential_area {
                Some(area) => format!(", of which {area:.4} is in sequential cells"),
                None => String::new(),
            };
            let _ = writeln!(text, "\nstat gives a chip area of {:.4}{sequential}.\n", stat.chip_area);
        }
        None => {
            let _ = writeln!(text, "No stat section was read.\n");
        }
    }

    // Simulation
    let _ = writeln!(text, "## 4. Simulation\n");
    let models: Vec<String> = check.models.iter().map(|model| format!("`{}`", shown(model))).collect();
    let _ = writeln!(
        text,
        "The mapped netlist is compiled by Icarus Verilog with {} and the kit's Verilog models read in place ({}), and \
run under the testbench `{}`. The tool keeps its own count and compares every line that the testbench prints with \
it.\n",
        DEFINES.join(" "),
        if models.is_empty() { "not found".to_string() } else { models.join(", ") },
        shown(&args.testbench)
    );
    match (&check.simulation, &check.not_simulated) {
        (Some(simulation), _) => {
            let _ = writeln!(text, "The checks of the simulation are given in the following table.\n");
            text += &table(&["check", "lines", "result"], &simulation_rows(simulation));
            text.push('\n');
            match &simulation.pass_line {
                Some(line) => {
                    let _ = writeln!(text, "The testbench's closing line reads \"{line}\".\n");
                }
                None => {
                    let _ = writeln!(text, "The testbench printed no pass line.\n");
                }
            }
        }
        (None, Some(reason)) => {
            let _ = writeln!(text, "The simulation was not run, because {reason}.\n");
        }
        (None, None) => {
            let _ = writeln!(text, "The simulation was not run.\n");
        }
    }

    // Result
    let _ = writeln!(text, "## 5. Result\n");
    if check.passes() {
        let _ = writeln!(text, "The check passes.\n");
    } else {
        let _ = writeln!(text, "The check fails on the following faults.\n");
        for fault in &check.faults {
            let _ = writeln!(text, "- {fault}");
        }
        text.push('\n');
    }
    if !check.warnings.is_empty() {
        let mut counted: Vec<(String, usize)> = Vec::new();
        for warning in &check.warnings {
            match counted.iter_mut().find(|(known, _)| known == warning) {
                Some((_, times)) => *times += 1,
                None => counted.push((warning.clone(), 1)),
            }
        }
        let _ = writeln!(text, "Yosys printed the warnings in the following table, which do not fail the check.\n");
        let rows: Vec<Vec<String>> =
            counted.into_iter().map(|(warning, times)| vec![warning.replace('|', "\\|"), times.to_string()]).collect();
        text += &table(&["warning", "times"], &rows);
    }
    text.trim_end().to_string() + "\n"
}

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

pub fn run(args: Args) -> Result<()> {
    let check = check(&args);
    let report = render(&command_line(&args), &args, &check);
    if let Some(parent) = args.report.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent).with_context(|| format!("creating {}", parent.display()))?;
    }
    crate::edit::write_atomic(&args.report, &report)?;

    // Summary
    if let (Some(yosys), Some(iverilog)) = (&check.yosys, &check.iverilog) {
        println!("{yosys}, {iverilog}");
    }
    if let Some(library) = &check.library {
        let buffer = if library.holds(BUFFER) { "present" } else { "missing" };
        println!("library {}: {} cells, {BUFFER} {buffer}", shown(&args.library), library.cells.len());
    }
    if let Some(stat) = &check.stat {
        println!("stat: {} cells, {} {FLOP}", stat.total, stat.count(FLOP));
    }
    match (&check.simulation, &check.not_simulated) {
        (Some(simulation), _) => {
            println!("simulation: {} checks, {}", simulation.checks.len(), result_word(simulation.passes()))
        }
        (None, Some(reason)) => println!("simulation: not run, because {reason}"),
        (None, None) => println!("simulation: not run"),
    }
    println!("yosys-counter: {}, report {}", result_word(check.passes()), shown(&args.report));
    if !check.passes() {
        bail!("yosys-counter fails:\n  {}", check.faults.join("\n  "));
    }
    Ok(())
}
