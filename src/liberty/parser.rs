// ----------------------------------------------------------------------
// parser.rs   Liberty text to syntax tree
// ----------------------------------------------------------------------

use std::cell::Cell;
use std::fmt;
use std::path::{Path, PathBuf};

use anyhow::Context;
use nom::branch::alt;
use nom::bytes::complete::{tag, take_until, take_while};
use nom::error::ErrorKind;
use nom::sequence::preceded;
use nom::IResult;

use super::ast::{ComplexAttribute, Group, Item, SimpleAttribute, Span, Value};

// ----------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ParseError {
    pub file: String,
    pub line: u32,
    pub column: u32,
    pub message: String,
}

impl fmt::Display for ParseError {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(formatter, "{}:{}:{}: {}", self.file, self.line, self.column, self.message)
    }
}

impl std::error::Error for ParseError {}

/// A syntax fault and the text where it starts.
#[derive(Debug)]
struct Fault<'a> {
    at: &'a str,
    message: String,
}

impl<'a> Fault<'a> {
    /// A fault that is described only if it is reported.
    fn unexpected(at: &'a str) -> Fault<'a> {
        Fault { at, message: String::new() }
    }
}

// Most nom errors are backtracked over, so their text is written only on report.
impl<'a> nom::error::ParseError<&'a str> for Fault<'a> {
    fn from_error_kind(input: &'a str, _kind: ErrorKind) -> Self {
        Fault::unexpected(input)
    }

    fn append(_input: &'a str, _kind: ErrorKind, other: Self) -> Self {
        other
    }
}

type Res<'a, T> = IResult<&'a str, T, Fault<'a>>;

fn fail<'a, T>(at: &'a str, message: impl Into<String>) -> Res<'a, T> {
    Err(nom::Err::Failure(Fault { at, message: message.into() }))
}

fn into_fault(error: nom::Err<Fault<'_>>) -> Fault<'_> {
    match error {
        nom::Err::Error(fault) | nom::Err::Failure(fault) => fault,
        nom::Err::Incomplete(_) => Fault { at: "", message: "incomplete input".to_string() },
    }
}

/// Next token as an error message shows it.
fn describe(input: &str) -> String {
    match input.chars().next() {
        None => "end of file".to_string(),
        Some('\n') | Some('\r') => "end of line".to_string(),
        Some(first) if !first.is_alphanumeric() && first != '_' => format!("'{first}'"),
        Some(_) => {
            let token: String = input
                .chars()
                .take_while(|c| c.is_alphanumeric() || *c == '_' || *c == '.')
                .take(40)
                .collect();
            format!("'{token}'")
        }
    }
}

fn heading(kind: &str, args: &[Value]) -> String {
    let args: Vec<&str> = args.iter().map(Value::text).collect();
    format!("{kind} ({})", args.join(", "))
}

// ----------------------------------------------------------------------
// Tokens
// ----------------------------------------------------------------------

fn is_blank(c: char) -> bool {
    c == ' ' || c == '\t' || c == '\r'
}

fn is_name_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || c == '_' || c == '.'
}

/// A backslash that ends its line.
fn continuation(input: &str) -> Option<&str> {
    input.strip_prefix('\\')?.trim_start_matches(is_blank).strip_prefix('\n')
}

/// Blanks and continuations on the current line.
fn inline_blank(input: &str) -> &str {
    let mut rest = input;
    loop {
        rest = rest.trim_start_matches(is_blank);
        match continuation(rest) {
            Some(after) => rest = after,
            None => return rest,
        }
    }
}

/// Blanks, newlines and continuations.
fn blank(input: &str) -> &str {
    let mut rest = input;
    loop {
        rest = rest.trim_start_matches(|c| is_blank(c) || c == '\n');
        match continuation(rest) {
            Some(after) => rest = after,
            None => return rest,
        }
    }
}

fn block_comment(input: &str) -> Res<'_, &str> {
    let (rest, _) = tag("/*")(input)?;
    match take_until::<_, _, Fault>("*/")(rest) {
        Ok((rest, text)) => Ok((&rest[2..], text)),
        Err(_) => fail(input, "comment is not closed before end of file"),
    }
}

fn line_comment(input: &str) -> Res<'_, &str> {
    let (rest, text) = preceded(tag("//"), take_while(|c| c != '\n'))(input)?;
    Ok((rest, text.trim_end_matches('\r')))
}

fn comment(input: &str) -> Res<'_, &str> {
    alt((block_comment, line_comment))(input)
}

/// Blanks and comments inside a statement, where comments are dropped.
fn gap(input: &str) -> Res<'_, ()> {
    let mut rest = blank(input);
    while rest.starts_with("/*") || rest.starts_with("//") {
        let (after, _) = comment(rest)?;
        rest = blank(after);
    }
    Ok((rest, ()))
}

fn name(input: &str) -> Res<'_, &str> {
    let length = input.bytes().take_while(|&byte| is_name_char(byte as char)).count();
    if length == 0 {
        return Err(nom::Err::Error(Fault::unexpected(input)));
    }
    Ok((&input[length..], &input[..length]))
}

/// Double-quoted string, escapes kept as written, continuations joined.
fn quoted(input: &str) -> Res<'_, String> {
    let Some(body) = input.strip_prefix('"') else {
        return Err(nom::Err::Error(Fault::unexpected(input)));
    };

    // Most strings hold no escape
    if let Some(end) = body.find('"') {
        if !body[..end].contains('\\') {
            return Ok((&body[end + 1..], body[..end].to_string()));
        }
    }

    // Quote and backslash are ASCII, so a byte search cannot split a character
    let bytes = body.as_bytes();
    let mut end = 0;
    loop {
        let Some(found) = bytes[end..].iter().position(|&byte| byte == b'"' || byte == b'\\')
        else {
            return fail(input, "string is not closed before end of file");
        };
        end += found;
        if bytes[end] == b'"' {
            return Ok((&body[end + 1..], join_continuations(&body[..end])));
        }
        match body[end + 1..].chars().next() {
            Some(escaped) => end += 1 + escaped.len_utf8(),
            None => return fail(input, "string is not closed before end of file"),
        }
    }
}

fn join_continuations(text: &str) -> String {
    if !text.contains('\\') {
        return text.to_string();
    }
    let mut joined = String::with_capacity(text.len());
    let mut rest = text;
    while let Some(index) = rest.find('\\') {
        joined.push_str(&rest[..index]);
        match continuation(&rest[index..]) {
            Some(after) => rest = after,
            None => {
                let escape_length = rest[index + 1..].chars().next().map_or(0, char::len_utf8);
                joined.push_str(&rest[index..index + 1 + escape_length]);
                rest = &rest[index + 1 + escape_length..];
            }
        }
    }
    joined.push_str(rest);
    joined
}

/// Unquoted text up to an ASCII stop character, a newline or a comment.
fn raw_text(input: &str, stop: impl Fn(u8) -> bool) -> (&str, String) {
    let mut text = String::new();
    let mut rest = input;
    loop {
        let end = rest
            .bytes()
            .position(|byte| byte == b'\\' || byte == b'\n' || byte == b'/' || stop(byte))
            .unwrap_or(rest.len());
        text.push_str(&rest[..end]);
        rest = &rest[end..];
        if let Some(after) = continuation(rest) {
            text.push(' ');
            rest = after;
        } else if (rest.starts_with('/') && !rest.starts_with("/*") && !rest.starts_with("//"))
            || rest.starts_with('\\')
        {
            text.push_str(&rest[..1]);
            rest = &rest[1..];
        } else {
            break;
        }
    }
    // Only the blanks that the scan skips are trimmed, or a form feed before a
    // quote would leave text that reads back as a string
    let trimmed = text.trim_matches(is_blank);
    if trimmed.len() != text.len() {
        text = trimmed.to_string();
    }
    (rest, text)
}

/// Bare text becomes a number where all of it reads as one.
fn classify(text: String) -> Value {
    let numeric = text.starts_with(|c: char| c.is_ascii_digit() || matches!(c, '-' | '+' | '.'));
    if numeric {
        if let Ok(value) = text.parse::<f64>() {
            return Value::Number { text, value };
        }
    }
    Value::Bare(text)
}

// ----------------------------------------------------------------------
// Statements and groups
// ----------------------------------------------------------------------

// Liberty groups nest a few deep. The parser recurses once a group, so the
// nesting is limited to keep a garbled file from overflowing the stack.
const DEPTH_LIMIT: usize = 64;

/// Line, byte offset and column of the last span taken, counted from 1.
#[derive(Clone, Copy)]
struct Mark {
    line: usize,
    offset: usize,
    column: usize,
}

const START: Mark = Mark { line: 1, offset: 0, column: 1 };

struct Source<'a> {
    text: &'a str,
    last: Cell<Mark>,
}

impl<'a> Source<'a> {
    fn new(text: &'a str) -> Source<'a> {
        Source { text, last: Cell::new(START) }
    }

    /// Spans come in file order except in error messages, so the count goes
    /// on from the last span instead of from the start of the text.
    fn span(&self, rest: &str) -> Span {
        let offset = self.text.len() - rest.len();
        let mut from = self.last.get();
        if offset < from.offset {
            from = START;
        }
        let passed = &self.text[from.offset..offset];
        let mark = match passed.rfind('\n') {
            Some(newline) => Mark {
                line: from.line + passed.matches('\n').count(),
                offset,
                column: passed[newline + 1..].chars().count() + 1,
            },
            None => Mark { line: from.line, offset, column: from.column + passed.chars().count() },
        };
        self.last.set(mark);
        Span { line: mark.line as u32, column: mark.column as u32 }
    }

    fn place(&self, rest: &str) -> String {
        let span = self.span(rest);
        format!("line {}, column {}", span.line, span.column)
    }

    fn error(&self, file: &str, fault: Fault<'_>) -> ParseError {
        let span = self.span(fault.at);
        let message = if fault.message.is_empty() {
            format!("unexpected {}", describe(fault.at))
        } else {
            fault.message
        };
        ParseError { file: file.to_string(), line: span.line, column: span.column, message }
    }

    /// The top group, with comments around it kept as its first and last items.
    fn library(&self) -> Result<Group, Fault<'a>> {
        let mut rest = self.text.strip_prefix('\u{feff}').unwrap_or(self.text);
        let mut leading = Vec::new();
        loop {
            rest = blank(rest);
            match comment(rest) {
                Ok((after, text)) => {
                    leading.push(Item::Comment(text.to_string()));
                    rest = after;
                }
                Err(nom::Err::Failure(fault)) => return Err(fault),
                Err(_) => break,
            }
        }
        if rest.is_empty() {
            return Err(Fault { at: rest, message: "no library group in the file".to_string() });
        }

        let start = rest;
        let (after, item) = self.statement(rest, 0).map_err(into_fault)?;
        let mut library = match item {
            Item::Group(group) => group,
            _ => {
                return Err(Fault {
                    at: start,
                    message: "expected the library group, found an attribute".to_string(),
                })
            }
        };
        library.items.splice(0..0, leading);

        // Closing brace of the top group
        let offset = self.text.len() - after.len();
        let closed = self.place(&self.text[offset - 1..]);
        rest = after;
        loop {
            rest = blank(rest);
            if rest.is_empty() {
                return Ok(library);
            }
            match comment(rest) {
                Ok((after, text)) => {
                    library.items.push(Item::Comment(text.to_string()));
                    rest = after;
                }
                Err(nom::Err::Failure(fault)) => return Err(fault),
                Err(_) if rest.starts_with('}') => {
                    return Err(Fault {
                        at: rest,
                        message: format!(
                            "unbalanced brace: '}}' has no matching '{{' (the {} group closed at {closed})",
                            library.kind
                        ),
                    })
                }
                Err(_) => {
                    return Err(Fault {
                        at: rest,
                        message: format!(
                            "unbalanced brace: {} after the end of the {} group, which closed at {closed}, \
                             so an earlier '}}' is extra",
                            describe(rest),
                            library.kind
                        ),
                    })
                }
            }
        }
    }

    /// Items of a group body up to and including its closing brace.
    fn items(
        &self,
        input: &'a str,
        opened: &'a str,
        kind: &str,
        args: &[Value],
        depth: usize,
    ) -> Res<'a, Vec<Item>> {
        let mut items = Vec::new();
        let mut rest = input;
        loop {
            rest = blank(rest);
            if rest.is_empty() {
                return fail(
                    rest,
                    format!(
                        "unbalanced brace: end of file inside {} opened at {}, a '}}' is missing",
                        heading(kind, args),
                        self.place(opened)
                    ),
                );
            }
            if let Some(after) = rest.strip_prefix('}') {
                return Ok((after, items));
            }
            if rest.starts_with("/*") || rest.starts_with("//") {
                let (after, text) = comment(rest)?;
                items.push(Item::Comment(text.to_string()));
                rest = after;
                continue;
            }
            let (after, item) = self.statement(rest, depth)?;
            items.push(item);
            rest = after;
        }
    }

    /// One attribute or group inside `depth` groups.
    fn statement(&self, input: &'a str, depth: usize) -> Res<'a, Item> {
        let span = self.span(input);
        let (rest, name) = match name(input) {
            Ok(found) => found,
            Err(_) => {
                return fail(
                    input,
                    format!("expected an attribute or group name, found {}", describe(input)),
                )
            }
        };
        let (rest, _) = gap(rest)?;

        // Simple attribute
        if let Some(after) = rest.strip_prefix(':') {
            let rest = inline_blank(after);
            let (rest, value) = if rest.starts_with('"') {
                let (rest, text) = quoted(rest)?;
                (rest, Value::Quoted(text))
            } else {
                let (after, text) = raw_text(rest, |byte| byte == b';' || byte == b'}');
                if text.is_empty() {
                    return fail(rest, format!("attribute {name} has no value"));
                }
                (after, classify(text))
            };
            let rest = end_of_statement(rest, name)?;
            let attribute = SimpleAttribute { name: name.to_string(), value, span };
            return Ok((rest, Item::Simple(attribute)));
        }

        if !rest.starts_with('(') {
            return fail(
                rest,
                format!("expected ':' or '(' after {name}, found {}", describe(rest)),
            );
        }
        let (rest, values) = arguments(rest, name)?;

        // Complex attribute or group
        let mut rest = inline_blank(rest);
        while rest.starts_with("/*") {
            let (after, _) = block_comment(rest)?;
            rest = inline_blank(after);
        }
        if let Some(after) = rest.strip_prefix(';') {
            let attribute = ComplexAttribute { name: name.to_string(), values, span };
            return Ok((after, Item::Complex(attribute)));
        }
        let brace = if rest.starts_with('{') {
            Some(rest)
        } else if rest.is_empty() || rest.starts_with(['\n', '}', '/']) {
            // The brace can sit on the next line, else the ';' was left out
            let (ahead, _) = gap(rest)?;
            ahead.starts_with('{').then_some(ahead)
        } else {
            return fail(
                rest,
                format!("expected ';' or '{{' after {name} (...), found {}", describe(rest)),
            );
        };
        match brace {
            Some(_) if depth == DEPTH_LIMIT => fail(
                input,
                format!(
                    "group {} is nested deeper than {DEPTH_LIMIT} groups",
                    heading(name, &values)
                ),
            ),
            Some(brace) => {
                let (after, items) = self.items(&brace[1..], brace, name, &values, depth + 1)?;
                let group = Group { kind: name.to_string(), args: values, items, span };
                Ok((after, Item::Group(group)))
            }
            None => {
                let attribute = ComplexAttribute { name: name.to_string(), values, span };
                Ok((rest, Item::Complex(attribute)))
            }
        }
    }
}

/// Optional ';' closing a simple attribute, with blanks and a comment before it.
fn end_of_statement<'a>(input: &'a str, name: &str) -> Result<&'a str, nom::Err<Fault<'a>>> {
    let rest = inline_blank(input);
    if let Some(after) = rest.strip_prefix(';') {
        return Ok(after);
    }
    if rest.starts_with("/*") {
        let (after, _) = block_comment(rest)?;
        if let Some(after) = inline_blank(after).strip_prefix(';') {
            return Ok(after);
        }
        return Ok(rest);
    }
    if rest.is_empty() || rest.starts_with(['\n', '}']) || rest.starts_with("//") {
        return Ok(rest);
    }
    Err(nom::Err::Failure(Fault {
        at: rest,
        message: format!("expected ';' after attribute {name}, found {}", describe(rest)),
    }))
}

/// Parenthesised, comma separated values.
fn arguments<'a>(input: &'a str, name: &str) -> Res<'a, Vec<Value>> {
    let mut values = Vec::new();
    let (mut rest, _) = gap(&input[1..])?;
    if let Some(after) = rest.strip_prefix(')') {
        return Ok((after, values));
    }
    loop {
        let (after, _) = gap(rest)?;
        rest = after;
        if rest.is_empty() {
            return fail(input, format!("'(' after {name} is not closed before end of file"));
        }
        let (after, value) = if rest.starts_with('"') {
            let (after, text) = quoted(rest)?;
            (after, Value::Quoted(text))
        } else {
            let (after, text) = raw_text(rest, |byte| {
                matches!(byte, b',' | b')' | b'(' | b';' | b'{' | b'}' | b'"')
            });
            if text.is_empty() {
                return fail(
                    rest,
                    format!("empty value in the arguments of {name}, found {}", describe(rest)),
                );
            }
            (after, classify(text))
        };
        values.push(value);

        let (after, _) = gap(after)?;
        rest = after;
        if let Some(after) = rest.strip_prefix(',') {
            rest = after;
        } else if let Some(after) = rest.strip_prefix(')') {
            return Ok((after, values));
        } else if rest.is_empty() {
            return fail(input, format!("'(' after {name} is not closed before end of file"));
        } else {
            return fail(
                rest,
                format!("expected ',' or ')' in the arguments of {name}, found {}", describe(rest)),
            );
        }
    }
}

// ----------------------------------------------------------------------
// Entry points
// ----------------------------------------------------------------------

pub fn parse_str(text: &str, file: &str) -> Result<Group, ParseError> {
    let source = Source::new(text);
    source.library().map_err(|fault| source.error(file, fault))
}

/// Text that is not UTF-8 fails at its first bad byte.
pub fn parse_bytes(bytes: &[u8], file: &str) -> Result<Group, ParseError> {
    match std::str::from_utf8(bytes) {
        Ok(text) => parse_str(text, file),
        Err(error) => {
            let valid = String::from_utf8_lossy(&bytes[..error.valid_up_to()]);
            let span = Source::new(&valid).span("");
            Err(ParseError {
                file: file.to_string(),
                line: span.line,
                column: span.column,
                message: format!("byte 0x{:02x} is not valid UTF-8", bytes[error.valid_up_to()]),
            })
        }
    }
}

pub fn parse_file(path: &Path) -> anyhow::Result<Group> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
    Ok(parse_bytes(&bytes, &path.display().to_string())?)
}

#[derive(clap::Args)]
pub struct Args {
    /// Liberty files to parse
    #[arg(required = true)]
    pub files: Vec<PathBuf>,
}

pub fn run(args: Args) -> anyhow::Result<()> {
    for file in &args.files {
        let library = parse_file(file)?;
        println!("{}: {} cells", file.display(), library.groups("cell").count());
    }
    Ok(())
}

// ----------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn parse(text: &str) -> Group {
        parse_str(text, "test.lib").unwrap_or_else(|error| panic!("{error}"))
    }

    fn error(text: &str) -> ParseError {
        parse_str(text, "test.lib").expect_err("parse should fail")
    }

    #[test]
    fn simple_values_by_kind() {
        let library = parse(
            "library (demo) {\n  a : 1.0000000000 ;\n  b : \"table_lookup\";\n  c : 1nW;\n  d : top\n  e : -2.5e-3;\n}\n",
        );
        assert_eq!(library.kind, "library");
        assert_eq!(library.args, vec![Value::bare("demo")]);
        assert_eq!(
            library.attribute("a"),
            Some(&Value::Number { text: "1.0000000000".into(), value: 1.0 })
        );
        assert_eq!(library.attribute("b"), Some(&Value::quoted("table_lookup")));
        assert_eq!(library.attribute("c"), Some(&Value::bare("1nW")));
        assert_eq!(library.attribute("d"), Some(&Value::bare("top")));
        assert_eq!(library.attribute("e").unwrap().as_f64(), Some(-2.5e-3));
    }

    #[test]
    fn group_heads_and_complex_attributes() {
        let library = parse(concat!(
            "library(\"x\"){\n",
            "  define(def_sim_opt,library,string);\n",
            "  capacitive_load_unit(1.0000000000, \"pf\");\n",
            "  fanout_length( 1, 23.2746);\n",
            "  cell (\"inv\") {\n",
            "    ff (IQ, IQ_N) { next_state : \"D\"; }\n",
            "    leakage_power () {\n",
            "      value : 0.5;\n",
            "    }\n",
            "    values(\"1, 2\", \\\n        \"3, 4\");\n",
            "  }\n",
            "}\n",
        ));
        let define = library.complex("define").unwrap();
        assert_eq!(
            define.values,
            vec![Value::bare("def_sim_opt"), Value::bare("library"), Value::bare("string")]
        );
        let unit = library.complex("capacitive_load_unit").unwrap();
        assert_eq!(unit.values[0].as_f64(), Some(1.0));
        assert_eq!(unit.values[1], Value::quoted("pf"));
        assert_eq!(library.complex("fanout_length").unwrap().values[0].text(), "1");

        let cell = library.group("cell", "inv").unwrap();
        let ff = cell.groups("ff").next().unwrap();
        assert_eq!(ff.args, vec![Value::bare("IQ"), Value::bare("IQ_N")]);
        assert_eq!(ff.attribute("next_state"), Some(&Value::quoted("D")));
        let leakage = cell.groups("leakage_power").next().unwrap();
        assert!(leakage.args.is_empty());
        let values = cell.complex("values").unwrap();
        assert_eq!(values.values, vec![Value::quoted("1, 2"), Value::quoted("3, 4")]);
    }

    #[test]
    fn spans_and_comments() {
        let library = parse("/* top */\nlibrary (x) {\n  /* units */\n  // note\n  time_unit : \"1ns\";\n}\n/* tail */\n");
        assert_eq!(library.span, Span { line: 2, column: 1 });
        assert_eq!(library.items[0], Item::Comment(" top ".into()));
        assert_eq!(library.items[1], Item::Comment(" units ".into()));
        assert_eq!(library.items[2], Item::Comment(" note".into()));
        match &library.items[3] {
            Item::Simple(attribute) => assert_eq!(attribute.span, Span { line: 5, column: 3 }),
            other => panic!("{other:?}"),
        }
        assert_eq!(library.items[4], Item::Comment(" tail ".into()));
    }

    #[test]
    fn spans_on_one_line_count_characters() {
        let library = parse("library (x) { a : \"\u{e9}\"; b : 2; }\n");
        let spans: Vec<Span> = library
            .items
            .iter()
            .filter_map(|item| match item {
                Item::Simple(attribute) => Some(attribute.span),
                _ => None,
            })
            .collect();
        assert_eq!(spans, [Span { line: 1, column: 15 }, Span { line: 1, column: 24 }]);

        let fault = error("library (x) { a : \"\u{e9}\"; b : 2; } c\n");
        assert_eq!((fault.line, fault.column), (1, 33));
        assert!(fault.message.contains("closed at line 1, column 31"), "{fault}");
    }

    #[test]
    fn escaped_quote_stays_in_the_string() {
        let library = parse("library (x) {\n  a : \"say \\\"hi\\\" \u{e9}\\\u{e9}\";\n}\n");
        assert_eq!(library.attribute("a"), Some(&Value::quoted("say \\\"hi\\\" \u{e9}\\\u{e9}")));
        let fault = error("library (x) {\n  a : \"open \\\";\n}\n");
        assert_eq!((fault.line, fault.column), (2, 7));
        assert!(fault.message.contains("string is not closed"), "{fault}");
        let fault = error("library (x) {\n  a : \"open \\");
        assert!(fault.message.contains("string is not closed"), "{fault}");
    }

    #[test]
    fn other_white_space_stays_in_bare_text() {
        let library = parse("library (x) {\n  a :\u{b}\"b\";\n  c : d\u{c} ;\n}\n");
        assert_eq!(library.attribute("a"), Some(&Value::bare("\u{b}\"b\"")));
        assert_eq!(library.attribute("c"), Some(&Value::bare("d\u{c}")));
    }

    #[test]
    fn continuation_inside_a_string_is_joined() {
        let library = parse("library (x) {\n  table : \"L H : - : H,\\\n L L : - : L\";\n}\n");
        assert_eq!(library.attribute("table"), Some(&Value::quoted("L H : - : H, L L : - : L")));
    }

    #[test]
    fn crlf_lines_and_leading_continuation() {
        let library =
            parse("library (x) {\r\n  a : top\r\n  values( \\\r\n \"1\", \\\r\n \"2\");\r\n}\r\n");
        assert_eq!(library.attribute("a"), Some(&Value::bare("top")));
        let values = library.complex("values").unwrap();
        assert_eq!(values.values, vec![Value::quoted("1"), Value::quoted("2")]);
    }

    #[test]
    fn brace_on_the_next_line_opens_a_group() {
        let library = parse("library (x)\n{\n  cell (a)\n  {\n    area : 1;\n  }\n}\n");
        assert_eq!(
            library.group("cell", "a").unwrap().attribute("area").unwrap().as_f64(),
            Some(1.0)
        );
    }

    #[test]
    fn missing_brace_names_the_open_group() {
        let fault = error("library (x) {\n  cell (a) {\n    area : 1;\n}\n");
        assert_eq!((fault.line, fault.column), (5, 1));
        assert!(fault.message.contains("unbalanced brace"), "{fault}");
        assert!(fault.message.contains("library (x) opened at line 1, column 13"), "{fault}");
    }

    #[test]
    fn extra_brace_is_placed() {
        let fault = error("library (x) {\n  area : 1;\n}\n  }\n");
        assert_eq!((fault.line, fault.column), (4, 3));
        assert!(fault.message.contains("'}' has no matching '{'"), "{fault}");

        let fault = error("library (x) {\n  cell (a) {\n  }\n  }\n  cell (b) {\n  }\n}\n");
        assert_eq!((fault.line, fault.column), (5, 3));
        assert!(fault.message.contains("closed at line 4, column 3"), "{fault}");
    }

    #[test]
    fn garbled_statements_fail_with_position() {
        let fault = error("library (x) {\n  area 1;\n}\n");
        assert_eq!((fault.line, fault.column), (2, 8));
        assert!(fault.message.contains("expected ':' or '('"), "{fault}");

        let fault = error("library (x) {\n  area : ;\n}\n");
        assert!(fault.message.contains("area has no value"), "{fault}");

        let fault = error("library (x) {\n  index_1(\"1, 2\" \"3\");\n}\n");
        assert_eq!((fault.line, fault.column), (2, 18));

        let fault = error("library (x) {\n  index_1(1, , 2);\n}\n");
        assert!(fault.message.contains("empty value"), "{fault}");

        let fault = error("library (x) {\n  a : \"open;\n}\n");
        assert_eq!((fault.line, fault.column), (2, 7));
        assert!(fault.message.contains("string is not closed"), "{fault}");

        let fault = error("library (x) {\n  /* open\n}\n");
        assert!(fault.message.contains("comment is not closed"), "{fault}");

        let fault = error("library (x) {\n  a : \"b\" c;\n}\n");
        assert!(fault.message.contains("expected ';' after attribute a"), "{fault}");

        let fault = error("");
        assert!(fault.message.contains("no library group"), "{fault}");

        let fault = error("area : 1;\n");
        assert!(fault.message.contains("expected the library group"), "{fault}");
    }

    fn nested(depth: usize) -> String {
        let mut text = "library (x) {\n".to_string();
        for _ in 1..depth {
            text.push_str("g () {\n");
        }
        text.push_str(&"}\n".repeat(depth));
        text
    }

    #[test]
    fn nesting_is_limited() {
        let library = parse(&nested(64));
        let mut group = &library;
        let mut depth = 1;
        while let Some(inner) = group.groups("g").next() {
            group = inner;
            depth += 1;
        }
        assert_eq!(depth, 64);

        let fault = error(&nested(65));
        assert_eq!((fault.line, fault.column), (65, 1));
        assert_eq!(fault.message, "group g () is nested deeper than 64 groups");

        let fault = error(&nested(100_000));
        assert_eq!((fault.line, fault.column), (65, 1));
    }

    #[test]
    fn invalid_utf8_is_placed_at_its_byte() {
        let fault = parse_bytes(b"library (x) {\n  a : \"\xc3\xa9\xff\";\n}\n", "test.lib")
            .expect_err("parse should fail");
        assert_eq!(fault.to_string(), "test.lib:2:9: byte 0xff is not valid UTF-8");

        let fault = parse_bytes(b"\xfe", "test.lib").expect_err("parse should fail");
        assert_eq!((fault.line, fault.column), (1, 1));

        // A character cut at the end of the text
        let fault =
            parse_bytes(b"library (x) {\n}\n\xc3", "test.lib").expect_err("parse should fail");
        assert_eq!((fault.line, fault.column), (3, 1));
        assert_eq!(fault.message, "byte 0xc3 is not valid UTF-8");

        let library = parse_bytes("library (\u{e9}) {\n}\n".as_bytes(), "test.lib").unwrap();
        assert_eq!(library.name(), "\u{e9}");
    }

    #[test]
    fn file_errors_keep_their_place() {
        let folder = std::env::temp_dir().join(format!("alder-leak-parser-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("bad.lib");
        std::fs::write(&path, b"library (x) {\n  a : 1;\x80\n}\n").unwrap();
        let error = parse_file(&path).unwrap_err();
        let fault = error.downcast_ref::<ParseError>().expect("a parse error");
        assert_eq!((fault.line, fault.column), (2, 9));
        assert!(error.to_string().starts_with(&format!("{}:2:9: ", path.display())), "{error}");

        let error = parse_file(&folder.join("missing.lib")).unwrap_err();
        assert!(error.to_string().starts_with("cannot read "), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn error_text_has_file_line_and_column() {
        let fault = error("library (x) {\n  a b;\n}\n");
        assert!(fault.to_string().starts_with("test.lib:2:5: "), "{fault}");
    }
}
