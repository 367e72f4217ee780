// ----------------------------------------------------------------------
// cache.rs    Deck keys, opened model files and cache entries
// ----------------------------------------------------------------------

mod common;

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use alder_leak::spice::cache::{self, Cache, KeyParts, Lookup, OpenedFiles};
use alder_leak::spice::models::section_lines;
use serde::{Deserialize, Serialize};

use common::scratch;

const CASES: &str = "tests/cases/cache";

const TT_FILES: [&str; 6] = [
    "common/devices.spice",
    "corners.lib.spice",
    "corners/typical.spice",
    "models.lib.spice",
    "shared/tt_extra.spice",
    "tt/params.spice",
];

const FF_FILES: [&str; 6] = [
    "common/devices.spice",
    "corners.lib.spice",
    "corners/fast.spice",
    "ff/params.spice",
    "models.lib.spice",
    "shared/ff_extra.spice",
];

fn deck(section: &str) -> String {
    format!("* cache test deck\n.lib \"models/models.lib.spice\" {section}\nR1 a 0 1k\n.end\n")
}

/// The tt section written into the deck in place of `.lib`, as the product fills its decks
fn inlined_deck(root: &Path) -> String {
    let lines = section_lines(&root.join("models/models.lib.spice"), "tt").unwrap();
    format!("* cache test deck\n{lines}\nR1 a 0 1k\n.end\n")
}

/// Paths of the opened files relative to the models folder of `root`
fn relative_names(files: &OpenedFiles, root: &Path) -> BTreeSet<String> {
    let models = std::fs::canonicalize(root.join("models")).unwrap();
    files
        .files
        .iter()
        .map(|(path, _)| {
            path.strip_prefix(&models)
                .unwrap_or_else(|_| panic!("{} is outside {}", path.display(), models.display()))
                .display()
                .to_string()
        })
        .collect()
}

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), &target).unwrap();
        }
    }
}

fn copied_cases(name: &str) -> PathBuf {
    let folder = scratch("cache", name);
    copy_tree(Path::new(CASES), &folder);
    folder
}

fn error_text(deck: &str, base: &Path) -> String {
    format!("{:#}", cache::opened_files(deck, base).unwrap_err())
}

// ----------------------------------------------------------------------
// Opened files
// ----------------------------------------------------------------------

#[test]
fn tt_section_opens_tt_files_only() {
    let files = cache::opened_files(&deck("tt"), Path::new(CASES)).unwrap();
    let expected: BTreeSet<String> = TT_FILES.iter().map(|name| name.to_string()).collect();
    assert_eq!(relative_names(&files, Path::new(CASES)), expected);
}

#[test]
fn ff_section_opens_ff_files_only() {
    let files = cache::opened_files(&deck("ff"), Path::new(CASES)).unwrap();
    let expected: BTreeSet<String> = FF_FILES.iter().map(|name| name.to_string()).collect();
    assert_eq!(relative_names(&files, Path::new(CASES)), expected);
}

/// The library itself is not opened, and the deck's names are absolute, so the base
/// folder plays no part.
#[test]
fn inlined_section_opens_tt_files_only() {
    let files = cache::opened_files(&inlined_deck(Path::new(CASES)), &std::env::temp_dir()).unwrap();
    let expected: BTreeSet<String> =
        TT_FILES.iter().filter(|name| **name != "models.lib.spice").map(|name| name.to_string()).collect();
    assert_eq!(relative_names(&files, Path::new(CASES)), expected);
}

#[test]
fn file_reached_twice_is_hashed_once() {
    let files = cache::opened_files(&deck("tt"), Path::new(CASES)).unwrap();
    let devices: Vec<&(PathBuf, String)> =
        files.files.iter().filter(|(path, _)| path.ends_with("common/devices.spice")).collect();
    assert_eq!(devices.len(), 1);

    let mut bytes = 0;
    for name in TT_FILES {
        bytes += std::fs::metadata(Path::new(CASES).join("models").join(name)).unwrap().len();
    }
    assert_eq!(files.bytes, bytes);
}

#[test]
fn file_hashes_are_of_content() {
    let files = cache::opened_files(&deck("tt"), Path::new(CASES)).unwrap();
    for (path, hash) in &files.files {
        assert_eq!(hash, &cache::sha256_hex(&std::fs::read(path).unwrap()), "{}", path.display());
    }
}

#[test]
fn missing_file_fails_with_path() {
    let text = error_text("* deck\n.include models/nothere.spice\n.end\n", Path::new(CASES));
    assert!(text.contains("models/nothere.spice"), "{text}");
}

#[test]
fn nested_missing_file_fails_with_path() {
    let folder = copied_cases("nested_missing_file");
    std::fs::remove_file(folder.join("models/shared/tt_extra.spice")).unwrap();
    let text = error_text(&deck("tt"), &folder);
    assert!(text.contains("shared/tt_extra.spice"), "{text}");
}

#[test]
fn missing_section_fails_with_section() {
    let text = error_text(&deck("ss"), Path::new(CASES));
    assert!(text.contains("section ss is missing") && text.contains("models.lib.spice"), "{text}");
}

#[test]
fn nested_missing_section_fails_with_section() {
    let folder = copied_cases("nested_missing_section");
    let library = folder.join("models/corners.lib.spice");
    let text = std::fs::read_to_string(&library).unwrap().replace("typical", "slow");
    std::fs::write(&library, text).unwrap();
    let text = error_text(&deck("tt"), &folder);
    assert!(text.contains("section typical is missing") && text.contains("corners.lib.spice"), "{text}");
}

#[test]
fn section_defined_twice_fails() {
    let folder = copied_cases("section_twice");
    let library = folder.join("models/models.lib.spice");
    let text =
        std::fs::read_to_string(&library).unwrap().replace(".lib ff", ".lib TT").replace(".endl ff", ".endl");
    std::fs::write(&library, text).unwrap();
    let text = error_text(&deck("tt"), &folder);
    assert!(text.contains("section tt is defined 2 times"), "{text}");
}

#[test]
fn unclosed_quote_fails_with_line() {
    let folder = copied_cases("unclosed_quote");
    let library = folder.join("models/models.lib.spice");
    let text = std::fs::read_to_string(&library).unwrap().replace("\"tt/params.spice\"", "\"tt/params.spice");
    std::fs::write(&library, text).unwrap();
    let text = error_text(&deck("tt"), &folder);
    assert!(text.contains("models.lib.spice line 6") && text.contains("unclosed quote"), "{text}");
}

#[test]
fn missing_base_folder_fails() {
    let text = error_text(&deck("tt"), Path::new("tests/cases/cache/nofolder"));
    assert!(text.contains("nofolder"), "{text}");
}

// ----------------------------------------------------------------------
// Keys
// ----------------------------------------------------------------------

struct Inputs {
    deck: String,
    commands: Vec<String>,
    spiceinit: String,
    ngspice: String,
    files: OpenedFiles,
}

impl Inputs {
    fn new(root: &Path) -> Inputs {
        Inputs {
            deck: deck("tt"),
            commands: vec![
                "alter @vin_d[pwl] = [ 0 0 2e-08 0 2.01e-08 1.8 ]".to_string(),
                "alter @m.x1.xm1.msky130_fd_pr__nfet_01v8[delvto] = 0.01".to_string(),
                "tran 1e-09 1e-06".to_string(),
            ],
            spiceinit: "set num_threads=1\nset ngbehavior=hsa\n".to_string(),
            ngspice: "ngspice-45".to_string(),
            files: cache::opened_files(&deck("tt"), root).unwrap(),
        }
    }

    fn key(&self) -> String {
        cache::key(&KeyParts {
            deck: &self.deck,
            commands: &self.commands,
            spiceinit: &self.spiceinit,
            ngspice: &self.ngspice,
            files: &self.files,
        })
    }
}

#[test]
fn key_is_64_hex_digits_and_repeatable() {
    let inputs = Inputs::new(Path::new(CASES));
    let key = inputs.key();
    assert_eq!(key.len(), 64);
    assert!(key.bytes().all(|byte| byte.is_ascii_hexdigit() && !byte.is_ascii_uppercase()), "{key}");
    assert_eq!(Inputs::new(Path::new(CASES)).key(), key);
}

#[test]
fn key_changes_with_deck() {
    let mut inputs = Inputs::new(Path::new(CASES));
    let before = inputs.key();
    inputs.deck = inputs.deck.replace("1k", "2k");
    assert_ne!(inputs.key(), before);
}

#[test]
fn key_changes_with_command() {
    let mut inputs = Inputs::new(Path::new(CASES));
    let before = inputs.key();
    inputs.commands[1] = inputs.commands[1].replace("0.01", "0.02");
    assert_ne!(inputs.key(), before);
}

#[test]
fn key_changes_with_command_order() {
    let mut inputs = Inputs::new(Path::new(CASES));
    let before = inputs.key();
    inputs.commands.swap(0, 1);
    assert_ne!(inputs.key(), before);
}

#[test]
fn key_changes_with_spiceinit() {
    let mut inputs = Inputs::new(Path::new(CASES));
    let before = inputs.key();
    inputs.spiceinit.push_str("set ng_nomodcheck\n");
    assert_ne!(inputs.key(), before);
}

#[test]
fn key_changes_with_version() {
    let mut inputs = Inputs::new(Path::new(CASES));
    let before = inputs.key();
    inputs.ngspice = "ngspice-44".to_string();
    assert_ne!(inputs.key(), before);
}

/// A kit update to an included parameter file must miss.
#[test]
fn key_changes_with_included_file() {
    let folder = copied_cases("included_file");
    let before = Inputs::new(&folder).key();

    let nested = folder.join("models/shared/tt_extra.spice");
    let text = std::fs::read_to_string(&nested).unwrap().replace("1.0", "1.01");
    std::fs::write(&nested, text).unwrap();
    assert_ne!(Inputs::new(&folder).key(), before);
}

/// The same for the section written into the deck: a file that it includes, and one that an
/// included file includes.
#[test]
fn inlined_key_changes_with_included_file() {
    let folder = copied_cases("inlined_included_file");
    let key = |folder: &Path| {
        let deck = inlined_deck(folder);
        let files = cache::opened_files(&deck, &std::env::temp_dir()).unwrap();
        cache::key(&KeyParts { deck: &deck, commands: &[], spiceinit: "", ngspice: "ngspice-45", files: &files })
    };
    let before = key(&folder);
    assert_eq!(key(&folder), before);

    let included = folder.join("models/tt/params.spice");
    let text = std::fs::read_to_string(&included).unwrap().replace("vth0_shift=0", "vth0_shift=0.001");
    std::fs::write(&included, text).unwrap();
    let changed = key(&folder);
    assert_ne!(changed, before);

    let nested = folder.join("models/shared/tt_extra.spice");
    let text = std::fs::read_to_string(&nested).unwrap().replace("1.0", "1.01");
    std::fs::write(&nested, text).unwrap();
    assert_ne!(key(&folder), changed);
}

#[test]
fn key_ignores_other_section_file() {
    let folder = copied_cases("other_section_file");
    let before = Inputs::new(&folder).key();

    let other = folder.join("models/shared/ff_extra.spice");
    let text = std::fs::read_to_string(&other).unwrap().replace("1.1", "1.2");
    std::fs::write(&other, text).unwrap();
    assert_eq!(Inputs::new(&folder).key(), before);
}

#[test]
fn stale_entry_is_a_miss() {
    let folder = copied_cases("stale_entry");
    let cache = Cache::open(&folder.join("build/cache")).unwrap();
    let old = Inputs::new(&folder).key();
    cache.put(&old, &sample()).unwrap();

    let nested = folder.join("models/tt/params.spice");
    let text = std::fs::read_to_string(&nested).unwrap().replace("vth0_shift=0", "vth0_shift=0.001");
    std::fs::write(&nested, text).unwrap();
    let new = Inputs::new(&folder).key();

    assert_ne!(new, old);
    assert_eq!(cache.get::<Measured>(&new).unwrap(), Lookup::Absent);
    assert_eq!(cache.get::<Measured>(&old).unwrap(), Lookup::Hit(sample()));
}

// ----------------------------------------------------------------------
// Entries
// ----------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
struct Measured {
    when: String,
    power_w: f64,
    currents: Vec<(String, f64)>,
}

fn sample() -> Measured {
    Measured {
        when: "!CLK&D&Q".to_string(),
        power_w: 1.234_567_890_123e-11,
        currents: vec![("VPWR".to_string(), -6.1e-12), ("VNB".to_string(), 3.3e-13)],
    }
}

const KEY: &str = "00112233445566778899aabbccddeeff00112233445566778899aabbccddeeff";

fn temporary_files(folder: &Path) -> Vec<String> {
    std::fs::read_dir(folder)
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .filter(|name| name.ends_with(".tmp"))
        .collect()
}

fn rejected(cache: &Cache, reason: &str) {
    match cache.get::<Measured>(KEY).unwrap() {
        Lookup::Rejected(text) => assert!(text.contains(reason), "{text}"),
        other => panic!("expected a rejected entry, got {other:?}"),
    }
}

fn repaired(cache: &Cache) {
    cache.put(KEY, &sample()).unwrap();
    assert_eq!(cache.get::<Measured>(KEY).unwrap(), Lookup::Hit(sample()));
}

#[test]
fn put_then_get_is_a_hit() {
    let folder = scratch("cache", "put_get");
    let cache = Cache::open(&folder.join("build/cache")).unwrap();
    assert_eq!(cache.get::<Measured>(KEY).unwrap(), Lookup::Absent);

    cache.put(KEY, &sample()).unwrap();
    assert_eq!(cache.get::<Measured>(KEY).unwrap(), Lookup::Hit(sample()));
    assert!(folder.join(format!("build/cache/{KEY}.json")).is_file());
    assert_eq!(temporary_files(&folder.join("build/cache")), Vec::<String>::new());
}

#[test]
fn garbled_entry_is_rejected_and_repaired() {
    let folder = scratch("cache", "garbled");
    let cache = Cache::open(&folder).unwrap();
    std::fs::write(folder.join(format!("{KEY}.json")), "power 1.2e-11\n").unwrap();
    rejected(&cache, "is not a cache entry");
    repaired(&cache);
}

#[test]
fn truncated_entry_is_rejected_and_repaired() {
    let folder = scratch("cache", "truncated");
    let cache = Cache::open(&folder).unwrap();
    cache.put(KEY, &sample()).unwrap();
    let path = folder.join(format!("{KEY}.json"));
    let text = std::fs::read(&path).unwrap();
    std::fs::write(&path, &text[..text.len() / 2]).unwrap();
    rejected(&cache, "is not a cache entry");
    repaired(&cache);
}

#[test]
fn entry_of_another_key_is_rejected_and_repaired() {
    let folder = scratch("cache", "other_key");
    let cache = Cache::open(&folder).unwrap();
    let other = KEY.replace("00", "ff");
    cache.put(&other, &sample()).unwrap();
    std::fs::rename(folder.join(format!("{other}.json")), folder.join(format!("{KEY}.json"))).unwrap();
    rejected(&cache, &format!("holds key {other}"));
    repaired(&cache);
}

#[test]
fn entry_of_another_shape_is_rejected() {
    let folder = scratch("cache", "other_shape");
    let cache = Cache::open(&folder).unwrap();
    let value = serde_json::json!({"key": KEY, "value": {"when": "D", "power_w": "high"}});
    std::fs::write(folder.join(format!("{KEY}.json")), value.to_string()).unwrap();
    rejected(&cache, "is not a cache entry");

    let value = serde_json::json!({"key": KEY, "value": sample(), "note": 1});
    std::fs::write(folder.join(format!("{KEY}.json")), value.to_string()).unwrap();
    rejected(&cache, "unknown field");
}

#[test]
fn malformed_key_fails() {
    let folder = scratch("cache", "malformed_key");
    let cache = Cache::open(&folder).unwrap();
    assert!(cache.put(&KEY.to_uppercase(), &sample()).is_err());
    assert!(cache.get::<Measured>(&KEY[1..]).is_err());
}

// ----------------------------------------------------------------------
// Kit models
// ----------------------------------------------------------------------

/// Corner names of the kit's other sections, as they appear in its file names
const OTHER_CORNERS: [&str; 4] = ["ff", "ss", "sf", "fs"];

/// True for a kit file whose folder or name is that of one corner
fn names_corner(path: &Path, corner: &str) -> bool {
    let name = path.file_name().unwrap().to_string_lossy();
    let folder = path.parent().unwrap().file_name().unwrap().to_string_lossy();
    folder == corner
        || name == format!("{corner}.spice")
        || name.contains(&format!("_{corner}."))
        || name.contains(&format!("__{corner}_"))
}

fn kit_files(section: &str) -> OpenedFiles {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set");
    let library = format!("{root}/sky130A/libs.tech/combined/sky130.lib.spice");
    let deck = format!("* kit {section}\n.lib \"{library}\" {section}\n.end\n");
    cache::opened_files(&deck, &std::env::temp_dir()).unwrap()
}

#[test]
fn kit_tt_section_files() {
    let started = std::time::Instant::now();
    let files = kit_files("tt");
    let elapsed = started.elapsed();
    println!(
        "kit tt section: {} files, {} bytes hashed in {:.3} s",
        files.files.len(),
        files.bytes,
        elapsed.as_secs_f64()
    );

    assert!(files.files.len() > 1);
    for (path, _) in &files.files {
        assert!(path.is_file(), "{}", path.display());
        for corner in OTHER_CORNERS {
            assert!(!names_corner(path, corner), "{} belongs to section {corner}", path.display());
        }
    }
    assert!(files.files.iter().any(|(path, _)| path.ends_with("continuous/parameters_fet_tt.spice")));
}

/// The file name rule of the tt test finds every file that only the ff section opens.
#[test]
fn kit_ff_only_files_name_their_corner() {
    let typical: BTreeSet<PathBuf> = kit_files("tt").files.into_iter().map(|(path, _)| path).collect();
    let fast_only: Vec<PathBuf> = kit_files("ff")
        .files
        .into_iter()
        .map(|(path, _)| path)
        .filter(|path| !typical.contains(path))
        .collect();
    println!("kit ff section: {} files not opened for tt", fast_only.len());

    assert!(!fast_only.is_empty());
    for path in &fast_only {
        assert!(names_corner(path, "ff"), "{}", path.display());
    }
}

#[test]
fn linked_library_takes_its_includes_from_the_link_folder() {
    // ngspice joins a relative include to the folder of the name it opened, not of the link's target
    let root = scratch("cache", "linked_library");
    let (real, linked) = (root.join("real"), root.join("linked"));
    std::fs::create_dir_all(&real).unwrap();
    std::fs::create_dir_all(&linked).unwrap();
    std::fs::write(real.join("models.lib.spice"), ".lib tt\n.include \"params.spice\"\n.endl tt\n").unwrap();
    std::fs::write(real.join("params.spice"), "* real folder\n").unwrap();
    std::fs::write(linked.join("params.spice"), "* link folder\n").unwrap();
    std::os::unix::fs::symlink(real.join("models.lib.spice"), linked.join("models.lib.spice")).unwrap();

    let deck = "* linked\n.lib \"linked/models.lib.spice\" tt\n.end\n";
    let opened = cache::opened_files(deck, &root).unwrap();
    let names: Vec<PathBuf> = opened.files.iter().map(|(path, _)| path.clone()).collect();
    assert!(names.contains(&std::fs::canonicalize(linked.join("params.spice")).unwrap()), "{names:?}");
    assert!(!names.contains(&std::fs::canonicalize(real.join("params.spice")).unwrap()), "{names:?}");
}
