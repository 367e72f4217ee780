// ----------------------------------------------------------------------
// models.rs   One section of a model library, written into a deck
// ----------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::cache::{check_end, directive, dot_lines, section_start, Directive};

/// The lines of section `section` of `library`, to stand in a deck where `.lib LIBRARY SECTION`
/// would. ngspice opens the includes of every section of a library that `.lib` names, which
/// takes seconds on the kit, while these lines open the section's own files only. Each include,
/// and the file of each library call, is made absolute against the library's folder, so that the
/// lines load the same files from any folder. A comment naming the library and section comes
/// first, and the text has no final newline.
pub fn section_lines(library: &Path, section: &str) -> Result<String> {
    let library = std::path::absolute(library).with_context(|| format!("model library {}", library.display()))?;
    let origin = library.display().to_string();
    let text = std::fs::read_to_string(&library).with_context(|| format!("cannot read model library {origin}"))?;
    let folder = library.parent().unwrap_or(Path::new("/"));
    let lines = dot_lines(&text);

    let start = section_start(&lines, section, &origin)?;

    // body, each file name rewritten in place of its line and continuations
    let mut written: Vec<Option<String>> = text.lines().map(|line| Some(line.to_string())).collect();
    let mut end = None;
    for line in &lines[start + 1..] {
        let place = || format!("{origin} line {}", line.number);
        let rewritten = match directive(&line.text).with_context(place)? {
            Directive::End(name) => {
                check_end(section, name.as_deref()).with_context(place)?;
                end = Some(line.number);
                break;
            }
            Directive::Section(name) => bail!("{}: section {name} opens inside section {section}", place()),
            Directive::Include(name) => format!(".include \"{}\"", existing(folder, &name).with_context(place)?.display()),
            Directive::Library(name, inner) => {
                format!(".lib \"{}\" {inner}", existing(folder, &name).with_context(place)?.display())
            }
            Directive::Other => continue,
        };
        written[line.number - 1] = Some(rewritten);
        for continued in &mut written[line.number..line.last] {
            *continued = None;
        }
    }
    let Some(end) = end else {
        bail!("section {section} of {origin} has no .endl");
    };

    let mut section_text = format!("* section {section} of {origin}");
    for line in written[lines[start].last..end - 1].iter().flatten() {
        section_text.push('\n');
        section_text.push_str(line);
    }
    Ok(section_text)
}

fn existing(folder: &Path, name: &str) -> Result<PathBuf> {
    let path = folder.join(name);
    if !path.is_file() {
        bail!("model file {} is missing", path.display());
    }
    Ok(path)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cases(folder: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(folder)
    }

    fn error(library: &str, section: &str) -> String {
        format!("{:#}", section_lines(&cases("kit_section").join(library), section).unwrap_err())
    }

    // tt_mm ahead of tt, ff after it, both including files that do not exist
    #[test]
    fn section_named_alone() {
        let base = cases("kit_section");
        let expected = [
            format!("* section tt of {}", base.join("sections.lib.spice").display()),
            ".param scale=2".to_string(),
            format!(".include \"{}\"", base.join("tt/load.spice").display()),
            format!(".include \"{}\"", base.join("shared/supply.spice").display()),
        ]
        .join("\n");
        assert_eq!(section_lines(&base.join("sections.lib.spice"), "tt").unwrap(), expected);
        assert_eq!(section_lines(&base.join("sections.lib.spice"), "TT").unwrap(), expected.replace("section tt", "section TT"));

        let text = format!("{:#}", section_lines(&base.join("sections.lib.spice"), "tt_mm").unwrap_err());
        assert!(text.contains("sections.lib.spice line 5: model file ") && text.ends_with("tt_mm/nokit.spice is missing"), "{text}");
    }

    #[test]
    fn relative_library_is_made_absolute() {
        let text = section_lines(Path::new("tests/cases/kit_section/sections.lib.spice"), "tt").unwrap();
        let base = std::path::absolute("tests/cases/kit_section").unwrap();
        assert!(text.starts_with(&format!("* section tt of {}\n", base.join("sections.lib.spice").display())), "{text}");
        assert!(text.contains(&format!("\n.include \"{}\"\n", base.join("tt/load.spice").display())), "{text}");
    }

    #[test]
    fn library_call_is_made_absolute() {
        let base = cases("kit_section");
        let text = section_lines(&base.join("nested.lib.spice"), "tt").unwrap();
        assert!(text.ends_with(&format!("\n.lib \"{}\" ff", base.join("sections.lib.spice").display())), "{text}");
    }

    // a comment stays, .inc and a continued .LIB call become one line each
    #[test]
    fn comment_and_continued_call() {
        let base = cases("cache/models");
        let expected = [
            format!("* section tt of {}", base.join("models.lib.spice").display()),
            "* .include never_opened.spice".to_string(),
            format!(".include \"{}\"", base.join("tt/params.spice").display()),
            format!(".include \"{}\"", base.join("common/devices.spice").display()),
            format!(".lib \"{}\" typical", base.join("corners.lib.spice").display()),
        ]
        .join("\n");
        assert_eq!(section_lines(&base.join("models.lib.spice"), "tt").unwrap(), expected);
    }

    #[test]
    fn missing_section_fails() {
        let text = error("no_tt.lib.spice", "tt");
        assert!(text.starts_with("section tt is missing from ") && text.ends_with("no_tt.lib.spice"), "{text}");
        let text = error("nokit.lib.spice", "tt");
        assert!(text.starts_with("cannot read model library ") && text.contains("nokit.lib.spice"), "{text}");
    }

    #[test]
    fn section_defined_twice_fails() {
        let text = error("garbled.lib.spice", "twice");
        assert!(text.starts_with("section twice is defined 2 times in ") && text.ends_with("garbled.lib.spice"), "{text}");
    }

    #[test]
    fn unterminated_section_fails() {
        let text = error("unterminated.lib.spice", "tt");
        assert!(text.starts_with("section tt of ") && text.ends_with("unterminated.lib.spice has no .endl"), "{text}");
    }

    #[test]
    fn nested_section_start_fails() {
        let text = error("garbled.lib.spice", "nested");
        assert!(text.ends_with("garbled.lib.spice line 9: section inner opens inside section nested"), "{text}");
    }

    #[test]
    fn mismatched_endl_fails() {
        let text = error("garbled.lib.spice", "mismatched");
        assert!(text.ends_with("garbled.lib.spice line 15: .endl other closes section mismatched"), "{text}");
    }

    #[test]
    fn missing_include_fails() {
        let text = error("missing_include.lib.spice", "tt");
        assert!(text.contains("missing_include.lib.spice line 4: model file ") && text.ends_with("tt/nokit.spice is missing"), "{text}");
    }
}
