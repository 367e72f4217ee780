// ----------------------------------------------------------------------
// cache.rs    State results keyed by a hash of the deck
// ----------------------------------------------------------------------

use std::collections::{BTreeMap, HashSet};
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::de::DeserializeOwned;
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

use crate::edit::write_atomic;

// ----------------------------------------------------------------------
// Hashes
// ----------------------------------------------------------------------

/// Layout of the key, changed whenever the fields hashed by `key` change.
const FORMAT: &str = "alder-leak state cache 1";

/// Hex digits of a key
const KEY_DIGITS: usize = 64;

pub fn sha256_hex(bytes: &[u8]) -> String {
    hex(&Sha256::digest(bytes))
}

fn hex(bytes: &[u8]) -> String {
    const DIGITS: &[u8; 16] = b"0123456789abcdef";
    let mut text = String::with_capacity(2 * bytes.len());
    for byte in bytes {
        text.push(DIGITS[usize::from(byte >> 4)] as char);
        text.push(DIGITS[usize::from(byte & 0x0f)] as char);
    }
    text
}

/// Every file whose text ngspice takes into the circuit of one deck, with the SHA-256 of its
/// content, sorted by canonical path. It is computed once a process and shared by the keys of
/// every state.
#[derive(Debug, Clone, PartialEq)]
pub struct OpenedFiles {
    pub files: Vec<(PathBuf, String)>,
    pub bytes: u64,
}

/// Inputs of one state's run.
pub struct KeyParts<'a> {
    pub deck: &'a str,
    pub commands: &'a [String],
    pub spiceinit: &'a str,
    pub ngspice: &'a str,
    pub files: &'a OpenedFiles,
}

/// SHA-256 of every part in order, each one length-prefixed, as 64 hex digits.
pub fn key(parts: &KeyParts) -> String {
    let mut hasher = Sha256::new();
    field(&mut hasher, FORMAT.as_bytes());
    field(&mut hasher, parts.deck.as_bytes());

    // commands
    count(&mut hasher, parts.commands.len());
    for command in parts.commands {
        field(&mut hasher, command.as_bytes());
    }

    field(&mut hasher, parts.spiceinit.as_bytes());
    field(&mut hasher, parts.ngspice.as_bytes());

    // opened files
    let mut files: Vec<&(PathBuf, String)> = parts.files.files.iter().collect();
    files.sort();
    count(&mut hasher, files.len());
    for (path, hash) in files {
        field(&mut hasher, path.as_os_str().as_encoded_bytes());
        field(&mut hasher, hash.as_bytes());
    }

    hex(&hasher.finalize())
}

fn count(hasher: &mut Sha256, number: usize) {
    hasher.update((number as u64).to_le_bytes());
}

fn field(hasher: &mut Sha256, bytes: &[u8]) {
    count(hasher, bytes.len());
    hasher.update(bytes);
}

// ----------------------------------------------------------------------
// Files opened by a deck
// ----------------------------------------------------------------------

/// Follows `.include` and `.lib FILE SECTION` from the deck and from every file reached.
/// Relative names of the deck's own lines are taken from `base`. A missing file or section
/// fails. ngspice also opens the includes of a library's other sections and then drops their
/// text, so those files are left out of the key.
pub fn opened_files(deck: &str, base: &Path) -> Result<OpenedFiles> {
    let mut walk = Walk::default();
    walk.whole(deck, base, "deck")?;
    Ok(OpenedFiles { files: walk.hashes.into_iter().collect(), bytes: walk.bytes })
}

/// One directive line, its arguments unquoted
#[derive(Debug, PartialEq)]
pub(crate) enum Directive {
    Include(String),
    Library(String, String),
    Section(String),
    End(Option<String>),
    Other,
}

/// A logical line that starts with a dot, continuations joined, from line `number` to `last`
#[derive(Debug)]
pub(crate) struct Line {
    pub number: usize,
    pub last: usize,
    pub text: String,
}

/// Dot lines of a file. Comment and blank lines are dropped before `+` continuations are
/// joined, as ngspice does, so a comment between a line and its continuation is harmless.
pub(crate) fn dot_lines(text: &str) -> Vec<Line> {
    let mut lines: Vec<Line> = Vec::new();
    let mut continuing = false;
    for (index, raw) in text.lines().enumerate() {
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            if continuing {
                let line = lines.last_mut().expect("continued line exists");
                line.text.push(' ');
                line.text.push_str(rest.trim());
                line.last = index + 1;
            }
            continue;
        }
        continuing = trimmed.starts_with('.');
        if continuing {
            lines.push(Line { number: index + 1, last: index + 1, text: trimmed.to_string() });
        }
    }
    lines
}

/// Words of a directive's arguments. Quotes (double or single) hold a name with blanks. A
/// word starting with `;`, or a `$` standing alone, opens an inline comment.
fn arguments(text: &str) -> Result<Vec<String>> {
    let mut words = Vec::new();
    let mut rest = text.trim_start();
    while !rest.is_empty() {
        if rest.starts_with(';') || rest == "$" || rest.starts_with("$ ") || rest.starts_with("$\t") {
            break;
        }
        let first = rest.chars().next().expect("rest is not empty");
        let end = if first == '"' || first == '\'' {
            let Some(length) = rest[1..].find(first) else {
                bail!("unclosed quote in '{text}'");
            };
            words.push(rest[1..1 + length].to_string());
            length + 2
        } else {
            let length = rest.find(char::is_whitespace).unwrap_or(rest.len());
            words.push(rest[..length].to_string());
            length
        };
        rest = &rest[end..];
        if !rest.is_empty() && !rest.starts_with(char::is_whitespace) {
            bail!("no blank after the quoted name in '{text}'");
        }
        rest = rest.trim_start();
    }
    Ok(words)
}

/// Keywords are matched on their start, as ngspice does, so `.incl` is an include too.
pub(crate) fn directive(line: &str) -> Result<Directive> {
    let keyword_end = line.find(char::is_whitespace).unwrap_or(line.len());
    let keyword = line[..keyword_end].to_ascii_lowercase();
    let kind = [".inc", ".lib", ".endl"].into_iter().find(|start| keyword.starts_with(start));
    let Some(kind) = kind else {
        return Ok(Directive::Other);
    };
    let mut words = arguments(&line[keyword_end..])?;
    Ok(match (kind, words.len()) {
        (".inc", 1) => Directive::Include(words.remove(0)),
        (".lib", 1) => Directive::Section(words.remove(0)),
        (".lib", 2) => {
            let section = words.remove(1);
            Directive::Library(words.remove(0), section)
        }
        (".endl", 0) => Directive::End(None),
        (".endl", 1) => Directive::End(Some(words.remove(0))),
        _ => bail!("{keyword} with {} arguments", words.len()),
    })
}

#[derive(Default)]
struct Walk {
    hashes: BTreeMap<PathBuf, String>,
    followed: HashSet<(PathBuf, Option<String>)>,
    bytes: u64,
}

impl Walk {
    /// Text of one file, hashed the first time it is read
    fn read(&mut self, path: &Path) -> Result<String> {
        let content = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
        if !self.hashes.contains_key(path) {
            self.hashes.insert(path.to_path_buf(), sha256_hex(&content));
            self.bytes += content.len() as u64;
        }
        Ok(String::from_utf8_lossy(&content).into_owned())
    }

    /// A file read from top to bottom. Its own `.lib SECTION` blocks are definitions that
    /// ngspice skips unless they are called, so nothing inside them is followed.
    fn whole(&mut self, text: &str, folder: &Path, origin: &str) -> Result<()> {
        let mut open_section: Option<(String, usize)> = None;
        for line in dot_lines(text) {
            let place = || format!("{origin} line {}", line.number);
            match directive(&line.text).with_context(place)? {
                Directive::Section(name) => {
                    if let Some((outer, _)) = &open_section {
                        bail!("{}: section {name} opens inside section {outer}", place());
                    }
                    open_section = Some((name, line.number));
                }
                Directive::End(name) => {
                    let Some((open, _)) = &open_section else {
                        bail!("{}: .endl outside a section", place());
                    };
                    check_end(open, name.as_deref()).with_context(place)?;
                    open_section = None;
                }
                _ if open_section.is_some() => {}
                Directive::Include(name) => self.follow(folder, &name, None).with_context(place)?,
                Directive::Library(name, section) => {
                    self.follow(folder, &name, Some(&section)).with_context(place)?
                }
                Directive::Other => {}
            }
        }
        if let Some((name, number)) = open_section {
            bail!("{origin} line {number}: section {name} has no .endl");
        }
        Ok(())
    }

    fn follow(&mut self, folder: &Path, name: &str, section: Option<&str>) -> Result<()> {
        let (opened, canonical) = resolve(folder, name)?;
        match section {
            None => self.include(&opened, &canonical),
            Some(section) => self.library(&opened, &canonical, section),
        }
    }

    fn include(&mut self, opened: &Path, canonical: &Path) -> Result<()> {
        if !self.followed.insert((canonical.to_path_buf(), None)) {
            return Ok(());
        }
        let text = self.read(canonical)?;
        self.whole(&text, folder_of(opened), &canonical.display().to_string())
    }

    /// Only the block between `.lib SECTION` and its `.endl` is followed.
    fn library(&mut self, opened: &Path, canonical: &Path, section: &str) -> Result<()> {
        if !self.followed.insert((canonical.to_path_buf(), Some(section.to_ascii_lowercase()))) {
            return Ok(());
        }
        let path = canonical;
        let text = self.read(canonical)?;
        let origin = path.display().to_string();
        let lines = dot_lines(&text);

        let start = section_start(&lines, section, &origin)?;

        // block
        for line in &lines[start + 1..] {
            let place = || format!("{origin} line {}", line.number);
            match directive(&line.text).with_context(place)? {
                Directive::End(name) => return check_end(section, name.as_deref()).with_context(place),
                Directive::Section(name) => {
                    bail!("{}: section {name} opens inside section {section}", place())
                }
                Directive::Include(name) => self.follow(folder_of(opened), &name, None).with_context(place)?,
                Directive::Library(name, inner) => {
                    self.follow(folder_of(opened), &name, Some(&inner)).with_context(place)?
                }
                Directive::Other => {}
            }
        }
        bail!("section {section} of {origin} has no .endl")
    }
}

/// Index of the one line that starts `section`.
pub(crate) fn section_start(lines: &[Line], section: &str, origin: &str) -> Result<usize> {
    let mut starts = Vec::new();
    for (index, line) in lines.iter().enumerate() {
        let place = || format!("{origin} line {}", line.number);
        if let Directive::Section(name) = directive(&line.text).with_context(place)? {
            if name.eq_ignore_ascii_case(section) {
                starts.push(index);
            }
        }
    }
    match starts.as_slice() {
        [] => bail!("section {section} is missing from {origin}"),
        [start] => Ok(*start),
        _ => bail!("section {section} is defined {} times in {origin}", starts.len()),
    }
}

pub(crate) fn check_end(open: &str, name: Option<&str>) -> Result<()> {
    match name {
        Some(name) if !name.eq_ignore_ascii_case(open) => bail!(".endl {name} closes section {open}"),
        _ => Ok(()),
    }
}

fn folder_of(path: &Path) -> &Path {
    path.parent().unwrap_or(Path::new("/"))
}

/// A named file as ngspice opens it, joined to the naming file's folder as given, so that a
/// linked file's own includes are taken from the link's folder; and its canonical path, which
/// names it in the key and reads it once.
fn resolve(folder: &Path, name: &str) -> Result<(PathBuf, PathBuf)> {
    let joined = folder.join(name);
    let canonical =
        std::fs::canonicalize(&joined).with_context(|| format!("file {} is missing", joined.display()))?;
    if !canonical.is_file() {
        bail!("{} is not a file", joined.display());
    }
    Ok((joined, canonical))
}

// ----------------------------------------------------------------------
// Entries
// ----------------------------------------------------------------------

/// Folder of entries, one `KEY.json` a state.
#[derive(Debug, Clone)]
pub struct Cache {
    dir: PathBuf,
}

#[derive(Debug, PartialEq)]
pub enum Lookup<T> {
    Hit(T),
    Absent,
    /// Garbled, truncated, or stored under another key
    Rejected(String),
}

#[derive(Serialize)]
struct EntryOut<'a, T> {
    key: &'a str,
    value: &'a T,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct EntryIn<T> {
    key: String,
    value: T,
}

impl Cache {
    pub fn open(dir: &Path) -> Result<Cache> {
        std::fs::create_dir_all(dir)
            .with_context(|| format!("cannot create cache folder {}", dir.display()))?;
        Ok(Cache { dir: dir.to_path_buf() })
    }

    fn entry(&self, key: &str) -> Result<PathBuf> {
        if key.len() != KEY_DIGITS
            || !key.bytes().all(|byte| byte.is_ascii_digit() || (b'a'..=b'f').contains(&byte))
        {
            bail!("cache key '{key}' is not {KEY_DIGITS} lowercase hex digits");
        }
        Ok(self.dir.join(format!("{key}.json")))
    }

    /// A rejected entry is reported by the caller, which runs the state again.
    pub fn get<T: DeserializeOwned>(&self, key: &str) -> Result<Lookup<T>> {
        let path = self.entry(key)?;
        let content = match std::fs::read(&path) {
            Ok(content) => content,
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Ok(Lookup::Absent),
            Err(error) => return Err(error).with_context(|| format!("cannot read {}", path.display())),
        };
        let entry: EntryIn<T> = match serde_json::from_slice(&content) {
            Ok(entry) => entry,
            Err(error) => {
                return Ok(Lookup::Rejected(format!("{} is not a cache entry: {error}", path.display())))
            }
        };
        if entry.key != key {
            return Ok(Lookup::Rejected(format!("{} holds key {}", path.display(), entry.key)));
        }
        Ok(Lookup::Hit(entry.value))
    }

    /// Stores one state's result, replacing any entry of the same key. Only a run that passed
    /// every check may be stored, because a hit is used without running ngspice again.
    pub fn put<T: Serialize>(&self, key: &str, value: &T) -> Result<()> {
        let path = self.entry(key)?;
        let mut text = serde_json::to_string_pretty(&EntryOut { key, value })?;
        text.push('\n');
        write_atomic(&path, &text)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn words(text: &str) -> Vec<String> {
        arguments(text).unwrap()
    }

    #[test]
    fn sha256_of_known_texts() {
        assert_eq!(sha256_hex(b""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
        assert_eq!(sha256_hex(b"abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    }

    #[test]
    fn hex_of_edge_bytes() {
        assert_eq!(hex(&[0x00, 0x0f, 0xf0, 0xff, 0x5a]), "000ff0ff5a");
    }

    #[test]
    fn arguments_quoted_and_bare() {
        assert_eq!(words(" \"a b/c.spice\" tt"), ["a b/c.spice", "tt"]);
        assert_eq!(words(" 'x.spice'"), ["x.spice"]);
        assert_eq!(words(" x.spice ; note"), ["x.spice"]);
        assert_eq!(words(" x.spice $ note"), ["x.spice"]);
        assert_eq!(words(" $x.spice"), ["$x.spice"]);
    }

    #[test]
    fn unclosed_quote_fails() {
        assert!(arguments(" \"x.spice").is_err());
    }

    #[test]
    fn text_after_quote_fails() {
        assert!(arguments(" \"x.spice\"tt").is_err());
    }

    #[test]
    fn directives_by_keyword() {
        assert_eq!(directive(".INCLUDE a").unwrap(), Directive::Include("a".into()));
        assert_eq!(directive(".inc a").unwrap(), Directive::Include("a".into()));
        assert_eq!(directive(".Lib a tt").unwrap(), Directive::Library("a".into(), "tt".into()));
        assert_eq!(directive(".lib tt").unwrap(), Directive::Section("tt".into()));
        assert_eq!(directive(".endl").unwrap(), Directive::End(None));
        assert_eq!(directive(".endl tt").unwrap(), Directive::End(Some("tt".into())));
        assert_eq!(directive(".incl a").unwrap(), Directive::Include("a".into()));
        assert_eq!(directive(".in a").unwrap(), Directive::Other);
        assert_eq!(directive(".param inc=1").unwrap(), Directive::Other);
        assert_eq!(directive(".end").unwrap(), Directive::Other);
    }

    #[test]
    fn directive_argument_counts() {
        assert!(directive(".include").is_err());
        assert!(directive(".include a b").is_err());
        assert!(directive(".lib").is_err());
        assert!(directive(".lib a tt ff").is_err());
        assert!(directive(".endl tt ff").is_err());
    }

    #[test]
    fn continuations_join_dot_lines() {
        let lines = dot_lines("+ x\n.lib a.spice\n* note\n\n+ tt\nR1 a b 1\n+ 2\n.include b\n");
        let texts: Vec<&str> = lines.iter().map(|line| line.text.as_str()).collect();
        assert_eq!(texts, [".lib a.spice tt", ".include b"]);
        assert_eq!((lines[0].number, lines[0].last), (2, 5));
        assert_eq!((lines[1].number, lines[1].last), (8, 8));
    }

    /// ngspice expands an include before it takes the first line as the title.
    #[test]
    fn first_line_is_followed() {
        let error = opened_files(".include nothere.spice\n.end\n", &std::env::temp_dir()).unwrap_err();
        assert!(format!("{error:#}").contains("deck line 1: file"), "{error:#}");
    }

    #[test]
    fn deck_section_definition_is_skipped() {
        let deck = "* title\n.lib own\n.include nothere.spice\n.endl own\n";
        assert!(opened_files(deck, &std::env::temp_dir()).unwrap().files.is_empty());
    }

    #[test]
    fn endl_outside_section_fails() {
        let error = opened_files("* title\n.endl\n", &std::env::temp_dir()).unwrap_err();
        assert!(format!("{error:#}").contains(".endl outside a section"), "{error:#}");
    }

    #[test]
    fn unterminated_section_fails() {
        let error = opened_files("* title\n.lib own\n", &std::env::temp_dir()).unwrap_err();
        assert!(format!("{error:#}").contains("section own has no .endl"), "{error:#}");
    }

    #[test]
    fn mismatched_endl_fails() {
        let error = opened_files("* title\n.lib own\n.endl other\n", &std::env::temp_dir()).unwrap_err();
        assert!(format!("{error:#}").contains(".endl other closes section own"), "{error:#}");
    }

    #[test]
    fn key_fields_are_separated() {
        let files = OpenedFiles { files: Vec::new(), bytes: 0 };
        let joined = ["a b".to_string()];
        let split = ["a".to_string(), "b".to_string()];
        let parts =
            |deck, commands, spiceinit| KeyParts { deck, commands, spiceinit, ngspice: "v", files: &files };
        assert_ne!(key(&parts("ab", &joined, "c")), key(&parts("a", &joined, "bc")));
        assert_ne!(key(&parts("a", &joined, "")), key(&parts("a", &split, "")));
        assert_ne!(key(&parts("a", &[], "")), key(&parts("a", &["".to_string()], "")));
    }

    #[test]
    fn key_ignores_file_order() {
        let one = ("/a".into(), sha256_hex(b"1"));
        let two = ("/b".into(), sha256_hex(b"2"));
        let forward = OpenedFiles { files: vec![one.clone(), two.clone()], bytes: 2 };
        let backward = OpenedFiles { files: vec![two, one], bytes: 2 };
        let parts = |files| KeyParts { deck: "d", commands: &[], spiceinit: "", ngspice: "v", files };
        assert_eq!(key(&parts(&forward)), key(&parts(&backward)));
    }

    #[test]
    fn key_length_limits() {
        let cache = Cache { dir: std::env::temp_dir() };
        let digits = "0123456789abcdef".repeat(4);
        assert!(cache.entry(&digits).is_ok());
        assert!(cache.entry(&digits[..63]).is_err());
        assert!(cache.entry(&format!("{digits}0")).is_err());
        assert!(cache.entry(&digits.to_uppercase()).is_err());
        assert!(cache.entry(&format!("../{}", &digits[3..])).is_err());
    }
}
