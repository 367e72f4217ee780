// ----------------------------------------------------------------------
// fuzz.rs     Parser fuzz test on mutated Liberty text
// ----------------------------------------------------------------------

mod common;

use std::collections::BTreeMap;
use std::fmt;
use std::panic::{self, AssertUnwindSafe};
use std::path::{Path, PathBuf};

use alder_leak::liberty::ast::{Group, Value};
use alder_leak::liberty::parser::{self, ParseError};
use alder_leak::edit::subset::subset;
use alder_leak::liberty::writer;
use common::round_trip;

const SEED: u64 = 0x0a1d_e41e_a4f0_2217;
const CONSTRUCTS_MUTANTS: usize = 3000;
const SUBSET_MUTANTS: usize = 2500;

// Every hundredth mutant goes through a written file and parse_file
const FILE_EVERY: usize = 100;

const SUBSET_CELLS: [&str; 3] =
    ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__nand2_1"];

// ----------------------------------------------------------------------
// Random numbers
// ----------------------------------------------------------------------

/// splitmix64, so that case N of a seed can be made again on its own.
struct Random(u64);

impl Random {
    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut mixed = self.0;
        mixed = (mixed ^ (mixed >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        mixed = (mixed ^ (mixed >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        mixed ^ (mixed >> 31)
    }

    /// Whole number below `bound`, which must not be zero.
    fn below(&mut self, bound: usize) -> usize {
        (self.next() % bound as u64) as usize
    }
}

// ----------------------------------------------------------------------
// Mutations
// ----------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Kind {
    Flip,
    Truncate,
    Remove,
    Insert,
}

#[derive(Debug)]
enum Mutation {
    Flip { offset: usize, from: u8, to: u8 },
    Truncate { length: usize },
    Remove { offset: usize, byte: u8 },
    Insert { offset: usize, byte: u8 },
}

impl Mutation {
    fn kind(&self) -> Kind {
        match self {
            Mutation::Flip { .. } => Kind::Flip,
            Mutation::Truncate { .. } => Kind::Truncate,
            Mutation::Remove { .. } => Kind::Remove,
            Mutation::Insert { .. } => Kind::Insert,
        }
    }

    fn apply(&self, text: &[u8]) -> Vec<u8> {
        let mut mutant = text.to_vec();
        match *self {
            Mutation::Flip { offset, to, .. } => mutant[offset] = to,
            Mutation::Truncate { length } => mutant.truncate(length),
            Mutation::Remove { offset, .. } => {
                mutant.remove(offset);
            }
            Mutation::Insert { offset, byte } => mutant.insert(offset, byte),
        }
        mutant
    }
}

impl fmt::Display for Mutation {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Mutation::Flip { offset, from, to } => {
                write!(formatter, "byte 0x{from:02x} at offset {offset} flipped to 0x{to:02x}")
            }
            Mutation::Truncate { length } => write!(formatter, "truncated to {length} bytes"),
            Mutation::Remove { offset, byte } => {
                write!(formatter, "'{}' removed at offset {offset}", *byte as char)
            }
            Mutation::Insert { offset, byte } => {
                write!(formatter, "'{}' added at offset {offset}", *byte as char)
            }
        }
    }
}

const MARKS: [u8; 3] = [b'{', b'}', b'"'];

/// One mutation of `text`, whose braces and quotes sit at `marks`.
fn mutation(text: &[u8], marks: &[usize], random: &mut Random) -> Mutation {
    match random.below(4) {
        0 => {
            let offset = random.below(text.len());
            let from = text[offset];
            let to = from ^ (1 + random.below(255)) as u8;
            Mutation::Flip { offset, from, to }
        }
        1 => Mutation::Truncate { length: random.below(text.len()) },
        2 => {
            let offset = marks[random.below(marks.len())];
            Mutation::Remove { offset, byte: text[offset] }
        }
        _ => Mutation::Insert {
            offset: random.below(text.len() + 1),
            byte: MARKS[random.below(MARKS.len())],
        },
    }
}

// ----------------------------------------------------------------------
// Checks on one mutant
// ----------------------------------------------------------------------

enum Outcome {
    Error,
    Parsed,
}

fn panic_text(payload: Box<dyn std::any::Any + Send>) -> String {
    payload
        .downcast_ref::<&str>()
        .map(|text| text.to_string())
        .or_else(|| payload.downcast_ref::<String>().cloned())
        .unwrap_or_else(|| "a panic without text".to_string())
}

/// Line and column of the first byte that is not UTF-8, if any.
fn bad_byte_place(bytes: &[u8]) -> Option<(u32, u32)> {
    let valid_length = std::str::from_utf8(bytes).err()?.valid_up_to();
    let valid = String::from_utf8_lossy(&bytes[..valid_length]);
    let last_line = valid.rsplit('\n').next().unwrap_or("");
    Some((valid.matches('\n').count() as u32 + 1, last_line.chars().count() as u32 + 1))
}

/// The error starts `FILE:LINE:COLUMN: ` and its place lies inside the text.
fn check_place(bytes: &[u8], file: &str, error: &ParseError, shown: &str) -> Result<(), String> {
    let prefix = format!("{file}:{}:{}: ", error.line, error.column);
    if !shown.starts_with(&prefix) || error.message.is_empty() {
        return Err(format!("error text does not start with '{prefix}' and a message: {shown}"));
    }
    let text = String::from_utf8_lossy(bytes);
    let lines: Vec<&str> = text.split('\n').collect();
    let line = error.line as usize;
    if line == 0 || line > lines.len() {
        return Err(format!(
            "line {line} is outside the {} lines of the text: {shown}",
            lines.len()
        ));
    }
    let length = lines[line - 1].chars().count();
    if error.column == 0 || error.column as usize > length + 1 {
        return Err(format!(
            "column {} is outside line {line} of {length} characters: {shown}",
            error.column
        ));
    }
    if let Some((line, column)) = bad_byte_place(bytes) {
        if (error.line, error.column) != (line, column)
            || !error.message.contains("not valid UTF-8")
        {
            return Err(format!("bad byte at {line}:{column} is not the error: {shown}"));
        }
    }
    Ok(())
}

/// Parse through parse_bytes, or through a written file and parse_file.
fn check(mutant: &[u8], file: &Path, through_file: bool) -> Result<Outcome, String> {
    let name = file.display().to_string();
    let parsed = panic::catch_unwind(AssertUnwindSafe(|| {
        if through_file {
            std::fs::write(file, mutant)
                .map_err(|error| format!("cannot write {name}: {error}"))?;
            match parser::parse_file(file) {
                Ok(library) => Ok(Ok(library)),
                Err(error) => match error.downcast_ref::<ParseError>() {
                    Some(fault) => Ok(Err((fault.clone(), error.to_string()))),
                    None => Err(format!("parse_file error has no place: {error:#}")),
                },
            }
        } else {
            Ok(parser::parse_bytes(mutant, &name).map_err(|fault| {
                let shown = fault.to_string();
                (fault, shown)
            }))
        }
    }));
    match parsed {
        Err(payload) => Err(format!("parser panicked: {}", panic_text(payload))),
        Ok(Err(problem)) => Err(problem),
        Ok(Ok(Err((fault, shown)))) => {
            check_place(mutant, &name, &fault, &shown)?;
            Ok(Outcome::Error)
        }
        Ok(Ok(Ok(library))) => match panic::catch_unwind(AssertUnwindSafe(|| round_trip(&library)))
        {
            Err(payload) => Err(format!("round trip panicked: {}", panic_text(payload))),
            Ok(result) => result.map(|_| Outcome::Parsed),
        },
    }
}

// ----------------------------------------------------------------------
// Sources
// ----------------------------------------------------------------------

fn kit_tt_file() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder that holds sky130A");
    Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

fn constructs_file() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/constructs.lib")
}

#[derive(Default)]
struct Tally {
    mutants: usize,
    errors: usize,
    parsed: usize,
}

impl Tally {
    fn add(&mut self, outcome: &Outcome) {
        self.mutants += 1;
        match outcome {
            Outcome::Error => self.errors += 1,
            Outcome::Parsed => self.parsed += 1,
        }
    }
}

/// Mutants of one source, case N made from seed SEED + N; problems are collected.
fn fuzz(
    label: &str,
    text: &[u8],
    first_case: usize,
    count: usize,
    folder: &Path,
    tallies: &mut BTreeMap<(String, Kind), Tally>,
    problems: &mut Vec<String>,
) {
    let marks: Vec<usize> = text
        .iter()
        .enumerate()
        .filter(|(_, byte)| MARKS.contains(byte))
        .map(|(offset, _)| offset)
        .collect();
    assert!(!text.is_empty() && !marks.is_empty(), "{label} has no braces or quotes to mutate");
    let file = folder.join(format!("{label}.mutant.lib"));
    for case in first_case..first_case + count {
        let mut random = Random(SEED.wrapping_add(case as u64));
        let change = mutation(text, &marks, &mut random);
        let mutant = change.apply(text);
        match check(&mutant, &file, case % FILE_EVERY == 0) {
            Ok(outcome) => {
                tallies.entry((label.to_string(), change.kind())).or_default().add(&outcome)
            }
            Err(problem) => {
                problems.push(format!("{label} case {case} of seed {SEED:#x}, {change}: {problem}"))
            }
        }
    }
}

// ----------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------

#[test]
fn mutants_fail_in_place_or_round_trip() {
    let folder = common::scratch("fuzz", "mutants");

    // Sources
    let constructs = std::fs::read(constructs_file()).unwrap();
    let kit = parser::parse_file(&kit_tt_file()).unwrap_or_else(|error| panic!("{error:#}"));
    let cells: Vec<String> = SUBSET_CELLS.iter().map(|cell| cell.to_string()).collect();
    let subset_file = folder.join("tt_subset.lib");
    std::fs::write(&subset_file, writer::write(&subset(&kit, &cells).unwrap())).unwrap();
    drop(kit);
    let tt_subset = std::fs::read(&subset_file).unwrap();

    // Mutants
    let mut tallies = BTreeMap::new();
    let mut problems = Vec::new();
    fuzz("constructs", &constructs, 0, CONSTRUCTS_MUTANTS, &folder, &mut tallies, &mut problems);
    fuzz(
        "tt_subset",
        &tt_subset,
        CONSTRUCTS_MUTANTS,
        SUBSET_MUTANTS,
        &folder,
        &mut tallies,
        &mut problems,
    );

    // Counts
    let mut total = Tally::default();
    eprintln!(
        "{:<12} {:<9} {:>8} {:>8} {:>8}",
        "source", "mutation", "mutants", "errors", "parsed"
    );
    for ((label, kind), tally) in &tallies {
        eprintln!(
            "{label:<12} {:<9} {:>8} {:>8} {:>8}",
            format!("{kind:?}").to_lowercase(),
            tally.mutants,
            tally.errors,
            tally.parsed
        );
        total.mutants += tally.mutants;
        total.errors += tally.errors;
        total.parsed += tally.parsed;
    }
    eprintln!(
        "{:<22} {:>8} {:>8} {:>8}, {} problems",
        "total",
        total.mutants + problems.len(),
        total.errors,
        total.parsed,
        problems.len()
    );

    assert!(
        problems.is_empty(),
        "{} of {} mutants gave problems, the first:\n{}",
        problems.len(),
        total.mutants + problems.len(),
        problems.iter().take(20).cloned().collect::<Vec<_>>().join("\n")
    );
    assert_eq!(total.mutants, CONSTRUCTS_MUTANTS + SUBSET_MUTANTS);
    for kind in [Kind::Flip, Kind::Truncate, Kind::Remove, Kind::Insert] {
        for label in ["constructs", "tt_subset"] {
            assert!(
                tallies.contains_key(&(label.to_string(), kind)),
                "no {kind:?} mutant of {label}"
            );
        }
    }
    assert!(total.errors > 0 && total.parsed > 0, "every mutant gave the same outcome");
}

#[test]
fn random_sequence_is_fixed() {
    let mut random = Random(0);
    assert_eq!(random.next(), 0xe220_a839_7b1d_cdaf);
    assert_eq!(random.next(), 0x6e78_9e6a_a1b9_65f4);
    let mut random = Random(SEED);
    assert!((0..1000).map(|_| random.below(4)).all(|value| value < 4));
}

#[test]
fn mutations_change_what_they_name() {
    let text = b"a {\"b\"}";
    assert_eq!(Mutation::Flip { offset: 0, from: b'a', to: 0xff }.apply(text), b"\xff {\"b\"}");
    assert_eq!(Mutation::Truncate { length: 3 }.apply(text), b"a {");
    assert_eq!(Mutation::Remove { offset: 6, byte: b'}' }.apply(text), b"a {\"b\"");
    assert_eq!(Mutation::Insert { offset: 7, byte: b'"' }.apply(text), b"a {\"b\"}\"");
    assert_eq!(Mutation::Insert { offset: 0, byte: b'{' }.apply(text), b"{a {\"b\"}");

    let marks = [2, 3, 5, 6];
    let mut random = Random(SEED);
    for _ in 0..200 {
        match mutation(text, &marks, &mut random) {
            Mutation::Flip { offset, from, to } => assert!(offset < text.len() && from != to),
            Mutation::Truncate { length } => assert!(length < text.len()),
            Mutation::Remove { offset, byte } => {
                assert!(marks.contains(&offset) && MARKS.contains(&byte))
            }
            Mutation::Insert { offset, byte } => {
                assert!(offset <= text.len() && MARKS.contains(&byte))
            }
        }
    }
}

fn fault(line: u32, column: u32) -> (ParseError, String) {
    let error = ParseError { file: "x.lib".into(), line, column, message: "m".into() };
    let shown = error.to_string();
    (error, shown)
}

#[test]
fn place_check_limits() {
    let text = "ab\ncd\u{e9}";
    for (line, column, inside) in [
        (1, 1, true),
        (1, 3, true),
        (1, 4, false),
        (2, 4, true),
        (2, 5, false),
        (3, 1, false),
        (0, 1, false),
        (1, 0, false),
    ] {
        let (error, shown) = fault(line, column);
        let result = check_place(text.as_bytes(), "x.lib", &error, &shown);
        assert_eq!(result.is_ok(), inside, "{line}:{column}: {result:?}");
    }

    // After a final newline the next line is empty
    let (error, shown) = fault(3, 1);
    assert!(check_place(b"ab\ncd\n", "x.lib", &error, &shown).is_ok());
    let (error, shown) = fault(3, 2);
    assert!(check_place(b"ab\ncd\n", "x.lib", &error, &shown).is_err());

    // Text without the file, line and column, or without a message
    let (error, _) = fault(1, 1);
    assert!(check_place(b"ab", "x.lib", &error, "x.lib:1: m").is_err());
    assert!(check_place(b"ab", "y.lib", &error, "x.lib:1:1: m").is_err());
    let empty = ParseError { message: String::new(), ..error.clone() };
    assert!(check_place(b"ab", "x.lib", &empty, "x.lib:1:1: ").is_err());

    // A bad byte must be the error's place
    let bytes = b"ab\nc\xffd";
    let bad =
        ParseError { line: 2, column: 2, message: "byte 0xff is not valid UTF-8".into(), ..error };
    assert!(check_place(bytes, "x.lib", &bad, &bad.to_string()).is_ok());
    let elsewhere = ParseError { column: 1, ..bad.clone() };
    assert!(check_place(bytes, "x.lib", &elsewhere, &elsewhere.to_string()).is_err());
    let other = ParseError { message: "unexpected 'c'".into(), ..bad };
    assert!(check_place(bytes, "x.lib", &other, &other.to_string()).is_err());
}

#[test]
fn check_sorts_outcomes_and_problems() {
    let folder = common::scratch("fuzz", "check");
    let file = folder.join("case.lib");
    assert!(matches!(check(b"library (x) {\n  a : 1;\n}\n", &file, false), Ok(Outcome::Parsed)));
    assert!(matches!(check(b"library (x) {\n  a : 1;\n}\n", &file, true), Ok(Outcome::Parsed)));
    assert!(matches!(check(b"library (x) {\n  a : 1;\n", &file, true), Ok(Outcome::Error)));
    assert!(matches!(check(b"library (x) {\n  a : \xff;\n}\n", &file, false), Ok(Outcome::Error)));
    assert!(matches!(check(b"library (x) {\n  a : \xff;\n}\n", &file, true), Ok(Outcome::Error)));

    // Found by a longer run of this test, with a vertical tab flipped in before a quote
    let tab = check(b"library (x) {\n  a :\x0b\"b\";\n}\n", &file, false);
    assert!(matches!(tab, Ok(Outcome::Parsed)), "{:?}", tab.err());

    let unwritable = check(b"library (x) {\n}\n", &folder.join("none/case.lib"), true);
    assert!(matches!(&unwritable, Err(problem) if problem.starts_with("cannot write")));
}

#[test]
fn broken_round_trips_are_problems() {
    let mut library = Group::new("library", vec![Value::bare("x")]);
    library.push_simple("a", Value::bare("1"));
    assert_eq!(round_trip(&library), Ok("library (x) {\n    a : 1;\n}\n".to_string()));

    // Bare text that the writer cannot carry
    library.set_simple("a", Value::bare("1; b : 2"));
    let problem = round_trip(&library).unwrap_err();
    assert!(problem.starts_with("round trip differs at library(x): a is 1; b : 2"), "{problem}");
    library.set_simple("a", Value::bare("1 }"));
    let problem = round_trip(&library).unwrap_err();
    assert!(problem.starts_with("written text does not parse: written.lib:2:12:"), "{problem}");
}

// A line comment may hold "*/", which would end a block comment early
#[test]
fn line_comment_holding_comment_end_round_trips() {
    let library = parser::parse_str("library (x) {\n  // a */ b\n  c : 1;\n}\n", "x.lib").unwrap();
    round_trip(&library).unwrap();
}
