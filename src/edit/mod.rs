// ----------------------------------------------------------------------
// mod.rs      Edit operations on Liberty syntax trees
// ----------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anyhow::{anyhow, Context};

pub mod dimension;
pub mod merge;
pub mod replace;
pub mod scale;
pub mod subset;

/// Writes beside the target and renames, so a failed run leaves no partial file.
pub(crate) fn write_atomic(path: &Path, text: &str) -> anyhow::Result<()> {
    let folder = match path.parent() {
        Some(parent) if !parent.as_os_str().is_empty() => parent.to_path_buf(),
        _ => PathBuf::from("."),
    };
    let file_name = path
        .file_name()
        .ok_or_else(|| anyhow!("output {} is not a file name", path.display()))?
        .to_string_lossy();
    let temporary = folder.join(format!(".{file_name}.{}.tmp", std::process::id()));
    let written = std::fs::write(&temporary, text)
        .with_context(|| format!("cannot write {}", temporary.display()))
        .and_then(|_| {
            std::fs::rename(&temporary, path).with_context(|| {
                format!("cannot rename {} to {}", temporary.display(), path.display())
            })
        });
    if written.is_err() {
        let _ = std::fs::remove_file(&temporary);
    }
    written
}
