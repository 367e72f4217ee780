// ----------------------------------------------------------------------
// path.rs     Support-cell path netlists traced stage by stage
// ----------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::characterise::capacitance::Edge;

// ----------------------------------------------------------------------
// Support cells
// ----------------------------------------------------------------------

/// A cell that a timed path may hold, with the level that lets a side input pass the path.
#[derive(Debug, PartialEq, Eq)]
pub struct SupportCell {
    pub name: &'static str,
    pub inputs: &'static [&'static str],
    pub output: &'static str,
    pub inverting: bool,
    pub side_level: Option<bool>,
}

pub const SUPPORT_CELLS: [SupportCell; 4] = [
    SupportCell { name: "sky130_fd_sc_hd__inv_1",   inputs: &["A"],      output: "Y", inverting: true,  side_level: None },
    SupportCell { name: "sky130_fd_sc_hd__buf_1",   inputs: &["A"],      output: "X", inverting: false, side_level: None },
    SupportCell { name: "sky130_fd_sc_hd__nand2_1", inputs: &["A", "B"], output: "Y", inverting: true,  side_level: Some(true) },
    SupportCell { name: "sky130_fd_sc_hd__nor2_1",  inputs: &["A", "B"], output: "Y", inverting: true,  side_level: Some(false) },
];

pub fn support_cell(name: &str) -> Option<&'static SupportCell> {
    SUPPORT_CELLS.iter().find(|cell| cell.name == name)
}

pub fn opposite(edge: Edge) -> Edge {
    match edge {
        Edge::Rise => Edge::Fall,
        Edge::Fall => Edge::Rise,
    }
}

// ----------------------------------------------------------------------
// Verilog
// ----------------------------------------------------------------------

/// What an instance pin is tied to.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Connection {
    Net(String),
    Constant(bool),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub connections: Vec<(String, Connection)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Module {
    pub name: String,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub wires: Vec<String>,
    pub instances: Vec<Instance>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
enum Token {
    Word(String),
    Constant(bool),
    Mark(char),
}

fn describe(token: Option<&Token>) -> String {
    match token {
        Some(Token::Word(word)) => format!("\"{word}\""),
        Some(Token::Constant(level)) => format!("1'b{}", u8::from(*level)),
        Some(Token::Mark(mark)) => format!("\"{mark}\""),
        None => "the end of the file".to_string(),
    }
}

fn without_comments(text: &str) -> Result<String> {
    let mut kept = String::with_capacity(text.len());
    let mut rest = text;
    while let Some(start) = rest.find("/*").into_iter().chain(rest.find("//")).min() {
        kept.push_str(&rest[..start]);
        if rest[start..].starts_with("//") {
            rest = rest[start..].find('\n').map_or("", |end| &rest[start + end..]);
        } else {
            let Some(end) = rest[start + 2..].find("*/") else { bail!("a /* comment is never closed") };
            kept.push(' ');
            rest = &rest[start + 2 + end + 2..];
        }
    }
    kept.push_str(rest);
    Ok(kept)
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let text = without_comments(text)?;
    let mut tokens = Vec::new();
    let mut chars = text.char_indices().peekable();
    while let Some((start, c)) = chars.next() {
        if c.is_whitespace() {
            continue;
        }
        if "(),;.".contains(c) {
            tokens.push(Token::Mark(c));
            continue;
        }
        if !(c.is_ascii_alphanumeric() || c == '_') {
            bail!("character '{c}' is not taken in a path netlist");
        }
        let mut end = start + c.len_utf8();
        while let Some(&(index, next)) = chars.peek() {
            if next.is_ascii_alphanumeric() || next == '_' || next == '\'' {
                end = index + next.len_utf8();
                chars.next();
            } else {
                break;
            }
        }
        let word = &text[start..end];
        let token = match word {
            "1'b0" => Token::Constant(false),
            "1'b1" => Token::Constant(true),
            _ if word.contains('\'') => bail!("constant {word} is not 1'b0 or 1'b1"),
            _ if c.is_ascii_digit() => bail!("name {word} starts with a digit"),
            _ => Token::Word(word.to_string()),
        };
        tokens.push(token);
    }
    Ok(tokens)
}

struct Reader {
    tokens: Vec<Token>,
    next: usize,
}

impl Reader {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.next)
    }

    fn take(&mut self) -> Option<Token> {
        let token = self.tokens.get(self.next).cloned();
        self.next += 1;
        token
    }

    fn word(&mut self, what: &str) -> Result<String> {
        match self.take() {
            Some(Token::Word(word)) => Ok(word),
            other => bail!("expected {what}, found {}", describe(other.as_ref())),
        }
    }

    fn mark(&mut self, mark: char) -> Result<()> {
        match self.take() {
            Some(Token::Mark(found)) if found == mark => Ok(()),
            other => bail!("expected \"{mark}\", found {}", describe(other.as_ref())),
        }
    }

    fn at_mark(&self, mark: char) -> bool {
        self.peek() == Some(&Token::Mark(mark))
    }

    /// Names separated by commas, up to `end`.
    fn names(&mut self, what: &str, end: char) -> Result<Vec<String>> {
        let mut names = vec![self.word(what)?];
        while self.at_mark(',') {
            self.next += 1;
            names.push(self.word(what)?);
        }
        self.mark(end)?;
        Ok(names)
    }

    fn instance(&mut self, cell: String) -> Result<Instance> {
        let name = self.word("an instance name")?;
        self.mark('(')?;
        let mut connections = Vec::new();
        loop {
            self.mark('.').with_context(|| format!("instance {name} connects its pins by name only"))?;
            let pin = self.word("a pin name")?;
            self.mark('(')?;
            let connection = match self.take() {
                Some(Token::Word(net)) => Connection::Net(net),
                Some(Token::Constant(level)) => Connection::Constant(level),
                other => bail!("pin {pin} of {name} is tied to {}", describe(other.as_ref())),
            };
            self.mark(')')?;
            connections.push((pin, connection));
            if self.at_mark(',') {
                self.next += 1;
                continue;
            }
            self.mark(')')?;
            self.mark(';')?;
            return Ok(Instance { cell, name, connections });
        }
    }
}

/// One module of structural Verilog: ports, wires and instances connected by name.
pub fn read_module(text: &str) -> Result<Module> {
    let mut reader = Reader { tokens: tokens(text)?, next: 0 };
    if reader.word("module")? != "module" {
        bail!("the netlist does not start with a module");
    }
    let name = reader.word("the module name")?;
    reader.mark('(')?;
    let ports = reader.names("a port name", ')')?;
    reader.mark(';')?;
    let mut module = Module { name, ports, inputs: Vec::new(), outputs: Vec::new(), wires: Vec::new(), instances: Vec::new() };

    loop {
        let word = reader.word("a declaration, an instance or endmodule").with_context(|| format!("in module {}", module.name))?;
        match word.as_str() {
            "endmodule" => break,
            "input" => module.inputs.extend(reader.names("an input name", ';')?),
            "output" => module.outputs.extend(reader.names("an output name", ';')?),
            "wire" => module.wires.extend(reader.names("a wire name", ';')?),
            "module" | "assign" | "inout" | "reg" | "supply0" | "supply1" => {
                bail!("{word} is not taken in a path netlist")
            }
            _ => {
                let instance = reader.instance(word).with_context(|| format!("in module {}", module.name))?;
                module.instances.push(instance);
            }
        }
    }
    if let Some(token) = reader.peek() {
        bail!("{} follows endmodule", describe(Some(token)));
    }
    Ok(module)
}

// ----------------------------------------------------------------------
// Path
// ----------------------------------------------------------------------

/// One stage: an instance, its path pin and the level on each side input.
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub instance: String,
    pub cell: &'static SupportCell,
    pub input_pin: String,
    pub input_net: String,
    pub output_net: String,
    pub sides: Vec<(String, bool)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct TimedPath {
    pub name: String,
    pub file: PathBuf,
    pub input_port: String,
    pub output_port: String,
    pub stages: Vec<Stage>,
}

impl TimedPath {
    /// The edge at stage `stage`'s input pin for edge `edge` at the path's input.
    pub fn input_edge(&self, stage: usize, edge: Edge) -> Edge {
        let inversions = self.stages[..stage].iter().filter(|stage| stage.cell.inverting).count();
        if inversions % 2 == 0 {
            edge
        } else {
            opposite(edge)
        }
    }

    pub fn output_edge(&self, stage: usize, edge: Edge) -> Edge {
        let arriving = self.input_edge(stage, edge);
        if self.stages[stage].cell.inverting {
            opposite(arriving)
        } else {
            arriving
        }
    }

    pub fn path_output_edge(&self, edge: Edge) -> Edge {
        self.output_edge(self.stages.len() - 1, edge)
    }

    /// Cells of the path, each once.
    pub fn cells(&self) -> BTreeSet<&'static str> {
        self.stages.iter().map(|stage| stage.cell.name).collect()
    }

    /// Pins in the order that OpenSTA lists a path through them.
    pub fn points(&self) -> Vec<String> {
        let mut points = vec![self.input_port.clone()];
        for stage in &self.stages {
            points.push(format!("{}/{}", stage.instance, stage.input_pin));
            points.push(format!("{}/{}", stage.instance, stage.cell.output));
        }
        points.push(self.output_port.clone());
        points
    }
}

fn single<'a>(names: &'a [String], what: &str, module: &str) -> Result<&'a String> {
    match names {
        [name] => Ok(name),
        _ => bail!("module {module} has {} {what} ports, not one", names.len()),
    }
}

/// The path from the module's one input port to its one output port. Every instance must be a
/// support cell on the path, each path net must feed exactly one pin, and every side input must
/// be a constant at the level that lets the path pass. Side inputs are Verilog constants rather
/// than ports under set_case_analysis, because OpenSTA still merges the slew of a case-analysed
/// port's arc into the output slew.
pub fn trace(module: &Module, file: &Path) -> Result<TimedPath> {
    let name = &module.name;

    // Cells first, so that an unknown cell is named before anything else
    let mut cells = Vec::new();
    for instance in &module.instances {
        let Some(cell) = support_cell(&instance.cell) else {
            let known: Vec<&str> = SUPPORT_CELLS.iter().map(|cell| cell.name).collect();
            bail!(
                "instance {} of module {name} is a {}, which is not a cell that this check times ({})",
                instance.name,
                instance.cell,
                known.join(", ")
            );
        };
        cells.push(cell);
    }

    // Ports and nets
    let input_port = single(&module.inputs, "input", name)?;
    let output_port = single(&module.outputs, "output", name)?;
    let mut declared = BTreeSet::new();
    for net in module.inputs.iter().chain(&module.outputs).chain(&module.wires) {
        if !declared.insert(net.as_str()) {
            bail!("net {net} of module {name} is declared twice");
        }
    }
    let listed: BTreeSet<&str> = module.ports.iter().map(String::as_str).collect();
    let directed: BTreeSet<&str> = module.inputs.iter().chain(&module.outputs).map(String::as_str).collect();
    if listed != directed || listed.len() != module.ports.len() {
        bail!("the ports of module {name} ({}) are not exactly its input and output", module.ports.join(", "));
    }

    // Drivers and loads of each net
    let mut drivers: BTreeMap<&str, usize> = BTreeMap::new();
    let mut loads: BTreeMap<&str, Vec<(usize, &str)>> = BTreeMap::new();
    let mut names = BTreeSet::new();
    for (index, (instance, cell)) in module.instances.iter().zip(&cells).enumerate() {
        if !names.insert(instance.name.as_str()) {
            bail!("instance name {} is used twice in module {name}", instance.name);
        }
        let mut seen = BTreeSet::new();
        for (pin, connection) in &instance.connections {
            if !seen.insert(pin.as_str()) {
                bail!("pin {pin} of {} is connected twice", instance.name);
            }
            let is_input = cell.inputs.contains(&pin.as_str());
            if !is_input && pin != cell.output {
                bail!("{} has no pin {pin} (instance {})", cell.name, instance.name);
            }
            let Connection::Net(net) = connection else { continue };
            if !declared.contains(net.as_str()) {
                bail!("net {net} on pin {pin} of {} is not declared in module {name}", instance.name);
            }
            if is_input {
                loads.entry(net).or_default().push((index, pin));
            } else if drivers.insert(net, index).is_some() {
                bail!("net {net} of module {name} has two drivers");
            }
        }
        for pin in cell.inputs.iter().chain(std::iter::once(&cell.output)) {
            if !seen.contains(pin) {
                bail!("pin {pin} of {} is not connected", instance.name);
            }
        }
        if let Some((pin, _)) = instance.connections.iter().find(|(pin, connection)| pin == cell.output && matches!(connection, Connection::Constant(_))) {
            bail!("output {pin} of {} is tied to a constant", instance.name);
        }
    }
    if drivers.contains_key(input_port.as_str()) {
        bail!("input port {input_port} of module {name} is driven by an instance");
    }

    // Walk from the input port
    let mut stages: Vec<Stage> = Vec::new();
    let mut visited = BTreeSet::new();
    let mut net = input_port.as_str();
    while net != output_port {
        let fed = loads.get(net).map(Vec::as_slice).unwrap_or_default();
        let &[(index, pin)] = fed else {
            bail!("net {net} of module {name} feeds {} pins, not one", fed.len());
        };
        if !visited.insert(index) {
            bail!("module {name} loops back to instance {}", module.instances[index].name);
        }
        let instance = &module.instances[index];
        let cell = cells[index];
        let mut sides = Vec::new();
        for (side, connection) in &instance.connections {
            if side == pin || side == cell.output {
                continue;
            }
            let Connection::Constant(level) = connection else {
                bail!("side input {side} of {} is on a net, not a constant", instance.name);
            };
            if Some(*level) != cell.side_level {
                bail!("side input {side} of {} is tied to {}, which blocks the path", instance.name, u8::from(*level));
            }
            sides.push((side.clone(), *level));
        }
        let output_net = instance
            .connections
            .iter()
            .find_map(|(output, connection)| match connection {
                Connection::Net(net) if output == cell.output => Some(net.as_str()),
                _ => None,
            })
            .with_context(|| format!("output of {} is not on a net", instance.name))?;
        stages.push(Stage {
            instance: instance.name.clone(),
            cell,
            input_pin: pin.to_string(),
            input_net: net.to_string(),
            output_net: output_net.to_string(),
            sides,
        });
        net = output_net;
    }
    if stages.is_empty() {
        bail!("module {name} holds no stage between {input_port} and {output_port}");
    }
    if let Some(fed) = loads.get(output_port.as_str()) {
        bail!("output port {output_port} of module {name} also feeds {} pins", fed.len());
    }
    if let Some(index) = (0..module.instances.len()).find(|index| !visited.contains(index)) {
        bail!("instance {} of module {name} is not on the path", module.instances[index].name);
    }
    Ok(TimedPath {
        name: name.clone(),
        file: file.to_path_buf(),
        input_port: input_port.clone(),
        output_port: output_port.clone(),
        stages,
    })
}

pub fn read(file: &Path) -> Result<TimedPath> {
    let text = std::fs::read_to_string(file).with_context(|| format!("reading path netlist {}", file.display()))?;
    let module = read_module(&text).with_context(|| format!("path netlist {}", file.display()))?;
    trace(&module, file).with_context(|| format!("path netlist {}", file.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const SIX: &str = "// six stages
module six (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5;
  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(n3));
  /* side input low */
  sky130_fd_sc_hd__nor2_1 u4 (.B(n3), .A(1'b0), .Y(n4));
  sky130_fd_sc_hd__buf_1 u5 (.A(n4), .X(n5));
  sky130_fd_sc_hd__inv_1 u6 (.A(n5), .Y(out));
endmodule
";

    fn traced(text: &str) -> Result<TimedPath> {
        trace(&read_module(text)?, Path::new("six.v"))
    }

    #[test]
    fn six_stages_in_order() {
        let path = traced(SIX).unwrap();
        assert_eq!(path.name, "six");
        let instances: Vec<&str> = path.stages.iter().map(|stage| stage.instance.as_str()).collect();
        assert_eq!(instances, ["u1", "u2", "u3", "u4", "u5", "u6"]);
        assert_eq!(path.stages[3].input_pin, "B");
        assert_eq!(path.stages[3].sides, [("A".to_string(), false)]);
        assert_eq!(path.stages[1].sides, [("B".to_string(), true)]);
        assert_eq!(path.points()[..4], ["in", "u1/A", "u1/Y", "u2/A"]);
        assert_eq!(path.points().last().unwrap(), "out");

        // four inversions before the buffer, five in all
        assert_eq!(path.input_edge(0, Edge::Rise), Edge::Rise);
        assert_eq!(path.input_edge(1, Edge::Rise), Edge::Fall);
        assert_eq!(path.input_edge(4, Edge::Rise), Edge::Rise);
        assert_eq!(path.output_edge(4, Edge::Rise), Edge::Rise);
        assert_eq!(path.input_edge(5, Edge::Fall), Edge::Fall);
        assert_eq!(path.path_output_edge(Edge::Rise), Edge::Fall);
        assert_eq!(path.path_output_edge(Edge::Fall), Edge::Rise);
    }

    fn fails(text: &str, expected: &str) {
        let error = format!("{:#}", traced(text).unwrap_err());
        assert!(error.contains(expected), "expected '{expected}' in: {error}");
    }

    #[test]
    fn unknown_cell_is_named_first() {
        let text = SIX.replace("sky130_fd_sc_hd__buf_1 u5", "sky130_fd_sc_hd__nokit_1 u5").replace(".A(1'b0)", ".A(n9)");
        fails(&text, "instance u5 of module six is a sky130_fd_sc_hd__nokit_1, which is not a cell");
    }

    #[test]
    fn broken_paths_fail() {
        fails(&SIX.replace(".A(1'b0)", ".A(1'b1)"), "side input A of u4 is tied to 1, which blocks the path");
        fails(&SIX.replace(".B(1'b1)", ".B(1'b0)"), "side input B of u2 is tied to 0");
        fails(&SIX.replace(".A(1'b0)", ".A(n1)"), "net n1 of module six feeds 2 pins");
        fails(&SIX.replace(".A(n5), .Y(out)", ".A(n4), .Y(out)"), "net n4 of module six feeds 2 pins");
        fails(&SIX.replace(".X(n5)", ".X(n3)"), "net n3 of module six has two drivers");
        fails(&SIX.replace(".Y(n2));", ".Y(n2));\n  sky130_fd_sc_hd__inv_1 u7 (.A(1'b0), .Y(n9));").replace("n5;", "n5, n9;"), "instance u7 of module six is not on the path");
        fails(&SIX.replace(".A(n5), .Y(out)", ".A(n5), .Y(n6)").replace("n5;", "n5, n6;"), "net n6 of module six feeds 0 pins");
        fails(&SIX.replace(", .Y(n1)", ""), "pin Y of u1 is not connected");
        fails(&SIX.replace(".X(n5)", ".Y(n5)"), "sky130_fd_sc_hd__buf_1 has no pin Y");
        fails(&SIX.replace(".A(n4)", ".A(n8)"), "net n8 on pin A of u5 is not declared");
        fails(&SIX.replace("input in;", "input in, spare;").replace("(in, out)", "(in, spare, out)"), "has 2 input ports, not one");
        fails(&SIX.replace("(in, out)", "(in)"), "are not exactly its input and output");
    }

    #[test]
    fn garbled_verilog_fails() {
        for (from, to, expected) in [
            ("u1 (.A(in)", "u1 (in", "connects its pins by name only"),
            ("endmodule", "", "expected a declaration, an instance or endmodule"),
            ("1'b0", "1'bx", "constant 1'bx is not 1'b0 or 1'b1"),
            ("wire n1", "wire [3:0] n1", "character '[' is not taken"),
            ("/* side input low */", "/* side input low", "comment is never closed"),
            ("endmodule", "endmodule\nmodule two (a); endmodule", "follows endmodule"),
            ("  output out;", "  output out;\n  reg spare;", "reg is not taken"),
        ] {
            assert!(SIX.contains(from), "{from}");
            let text = SIX.replace(from, to);
            let error = format!("{:#}", read_module(&text).and_then(|module| trace(&module, Path::new("six.v"))).unwrap_err());
            assert!(error.contains(expected), "{to}: {error}");
        }
    }
}
