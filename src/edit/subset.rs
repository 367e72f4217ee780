// ----------------------------------------------------------------------
// subset.rs   Keep named cells of a Liberty library
// ----------------------------------------------------------------------

use std::path::PathBuf;

use anyhow::bail;

use super::write_atomic;
use crate::liberty::ast::{Group, Item};
use crate::liberty::{parser, writer};

/// Whole-name match with `*` for any run of characters and `?` for one.
pub fn glob_match(pattern: &str, name: &str) -> bool {
    if !pattern.contains(['*', '?']) {
        return pattern == name;
    }
    let pattern: Vec<char> = pattern.chars().collect();
    let name: Vec<char> = name.chars().collect();
    let (mut at_pattern, mut at_name) = (0, 0);
    let mut last_star: Option<(usize, usize)> = None;
    while at_name < name.len() {
        let next = pattern.get(at_pattern);
        if next == Some(&'?') || next == Some(&name[at_name]) {
            at_pattern += 1;
            at_name += 1;
        } else if next == Some(&'*') {
            last_star = Some((at_pattern, at_name));
            at_pattern += 1;
        } else if let Some((star, taken_up_to)) = last_star {
            // Let the last star take one more character
            at_pattern = star + 1;
            at_name = taken_up_to + 1;
            last_star = Some((star, taken_up_to + 1));
        } else {
            return false;
        }
    }
    pattern[at_pattern..].iter().all(|&c| c == '*')
}

/// Header items in file order and the cells that any pattern names.
pub fn subset(library: &Group, patterns: &[String]) -> anyhow::Result<Group> {
    if patterns.is_empty() {
        bail!("subset needs at least one cell name or glob");
    }
    let cells: Vec<&str> = library.groups("cell").map(Group::name).collect();
    for pattern in patterns {
        if !cells.iter().any(|cell| glob_match(pattern, cell)) {
            bail!("library {} has no cell matching \"{pattern}\"", library.name());
        }
    }

    let mut kept = Group::new(library.kind.clone(), library.args.clone());
    kept.span = library.span;
    kept.items = library
        .items
        .iter()
        .filter(|item| match item {
            Item::Group(group) if group.kind == "cell" => {
                patterns.iter().any(|pattern| glob_match(pattern, group.name()))
            }
            _ => true,
        })
        .cloned()
        .collect();
    Ok(kept)
}

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

#[derive(clap::Args)]
pub struct Args {
    /// Liberty file to take cells from
    pub library: PathBuf,
    /// Cell names or globs with * and ?, comma separated
    #[arg(long, value_delimiter = ',')]
    pub cells: Vec<String>,
    /// Liberty file written
    #[arg(long, short)]
    pub output: PathBuf,
}

pub fn run(args: Args) -> anyhow::Result<()> {
    let library = parser::parse_file(&args.library)?;
    let kept = subset(&library, &args.cells)?;
    write_atomic(&args.output, &writer::write(&kept))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::compare;
    use crate::liberty::parser::parse_str;

    const LIBRARY: &str = concat!(
        "/* demo */\n",
        "library (\"demo\") {\n",
        "  time_unit : \"1ns\";\n",
        "  cell (\"sky130_fd_sc_hd__inv_1\") { area : 3.75; }\n",
        "  /* between cells */\n",
        "  lu_table_template (\"del_1_7_7\") { variable_1 : \"input_net_transition\"; }\n",
        "  cell (\"sky130_fd_sc_hd__dfrtp_1\") { area : 25.024; }\n",
        "  cell (\"sky130_fd_sc_hd__dfrtp_2\") { area : 26.2752; }\n",
        "  cell (\"sky130_fd_sc_hd__dlxtp_1\") { area : 15.0144; }\n",
        "}\n",
    );

    fn names(patterns: &[&str]) -> Vec<String> {
        patterns.iter().map(|pattern| pattern.to_string()).collect()
    }

    fn kept_cells(patterns: &[&str]) -> Vec<String> {
        let library = parse_str(LIBRARY, "demo.lib").unwrap();
        crate::liberty::typed::cell_names(&subset(&library, &names(patterns)).unwrap())
    }

    #[test]
    fn globs() {
        assert!(glob_match("a*c", "abbbc"));
        assert!(glob_match("a*c", "ac"));
        assert!(glob_match("*", ""));
        assert!(glob_match("a?c", "abc"));
        assert!(!glob_match("a?c", "ac"));
        assert!(!glob_match("a*c", "abcd"));
        assert!(glob_match("*_1", "sky130_fd_sc_hd__inv_1"));
        assert!(!glob_match("*_1", "sky130_fd_sc_hd__dfrtp_2"));
        assert!(glob_match("*a*b", "xaab"));
        assert!(!glob_match("dfrtp_1", "dfrtp_12"));
        assert!(!glob_match("dfrtp_12", "dfrtp_1"));
        assert!(glob_match("dfrtp_1", "dfrtp_1"));
        assert!(glob_match("", ""));
        assert!(!glob_match("", "a"));
    }

    #[test]
    fn named_cells_in_file_order() {
        assert_eq!(
            kept_cells(&["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__inv_1"]),
            ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dlxtp_1"]
        );
        assert_eq!(
            kept_cells(&["*dfrtp_?", "sky130_fd_sc_hd__dfrtp_1"]),
            ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrtp_2"]
        );
    }

    #[test]
    fn header_is_kept_whole() {
        let library = parse_str(LIBRARY, "demo.lib").unwrap();
        let kept = subset(&library, &names(&["sky130_fd_sc_hd__dlxtp_1"])).unwrap();
        assert_eq!(kept.name(), "demo");
        let header: Vec<&Item> = kept.items.iter().take(4).collect();
        assert_eq!(header[0], &Item::Comment(" demo ".into()));
        assert_eq!(header[2], &Item::Comment(" between cells ".into()));
        assert!(matches!(header[3], Item::Group(group) if group.kind == "lu_table_template"));

        let again = parse_str(&writer::write(&kept), "kept.lib").unwrap();
        compare::compare(&kept, &again).unwrap();
    }

    #[test]
    fn empty_list_and_unmatched_names_fail() {
        let library = parse_str(LIBRARY, "demo.lib").unwrap();
        let error = subset(&library, &[]).unwrap_err().to_string();
        assert_eq!(error, "subset needs at least one cell name or glob");

        let error = subset(&library, &names(&["sky130_fd_sc_hd__inv_1", "nokit_cell"]))
            .unwrap_err()
            .to_string();
        assert_eq!(error, "library demo has no cell matching \"nokit_cell\"");

        let error = subset(&library, &names(&["*_4"])).unwrap_err().to_string();
        assert_eq!(error, "library demo has no cell matching \"*_4\"");

        let error = subset(&library, &names(&["sky130_fd_sc_hd__dfrtp_?1"])).unwrap_err();
        assert!(error.to_string().contains("\"sky130_fd_sc_hd__dfrtp_?1\""), "{error}");
    }
}
