// ----------------------------------------------------------------------
// fault_patches.rs  Planted-fault patches against the current sources
// ----------------------------------------------------------------------

use std::path::PathBuf;
use std::process::Command;

const FAULTS: &str = "tests/faults";

fn patches() -> Vec<PathBuf> {
    let mut found: Vec<PathBuf> = std::fs::read_dir(FAULTS)
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "patch"))
        .collect();
    found.sort();
    found
}

#[test]
fn every_patch_opens_as_a_deliberate_test_bug() {
    let found = patches();
    assert!(found.len() >= 5, "{} patches in {FAULTS}", found.len());
    for path in &found {
        let text = std::fs::read_to_string(path).unwrap();
        let name = path.file_stem().unwrap().to_string_lossy();
        let first = format!("Deliberate test bug, planted by the signoff fault {name}.\n");
        assert!(text.starts_with(&first), "{} opens with {:?}", path.display(), text.lines().next());
    }
}

/// Offsets are accepted, fuzz is not, because a hunk placed by fuzz can land on other code.
#[test]
fn every_patch_applies_without_fuzz() {
    for path in patches() {
        let output = Command::new("patch")
            .args(["-p1", "--dry-run", "--batch", "--forward", "--fuzz=0", "--input"])
            .arg(&path)
            .output()
            .expect("patch must be installed");
        assert!(
            output.status.success(),
            "{} does not apply: {}{}",
            path.display(),
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
    }
}

#[test]
fn garbled_patch_fails_to_apply() {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("fault_patches");
    std::fs::create_dir_all(&folder).unwrap();
    let garbled = folder.join("garbled.patch");
    let text = std::fs::read_to_string(format!("{FAULTS}/when_swap.patch")).unwrap();
    std::fs::write(&garbled, text.replace("leakage.push_simple(\"value\"", "leakage.push_simple(\"nokit\"")).unwrap();
    let output = Command::new("patch")
        .args(["-p1", "--dry-run", "--batch", "--forward", "--fuzz=0", "--input"])
        .arg(&garbled)
        .output()
        .expect("patch must be installed");
    assert!(!output.status.success(), "{}", String::from_utf8_lossy(&output.stdout));
}
