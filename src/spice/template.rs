// ----------------------------------------------------------------------
// template.rs  SPICE deck templates with {{name}} placeholders
// ----------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, Result};

/// Fills every `{{name}}` of `template`. A placeholder without a value, or a value
/// that no placeholder uses, is an error.
pub fn fill(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut text = String::with_capacity(template.len());
    let mut used = BTreeSet::new();
    let mut rest = template;

    while let Some(start) = rest.find("{{") {
        text.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let Some(end) = after.find("}}") else {
            bail!("unclosed placeholder in template: {}", first_line(after));
        };
        let name = after[..end].trim();
        match values.get(name) {
            Some(value) => text.push_str(value),
            None => bail!("template placeholder {{{{{name}}}}} has no value"),
        }
        used.insert(name.to_string());
        rest = &after[end + 2..];
    }
    text.push_str(rest);

    let unused: Vec<&str> =
        values.keys().copied().filter(|name| !used.contains(*name)).collect();
    if !unused.is_empty() {
        bail!("template values not used: {}", unused.join(", "));
    }
    Ok(text)
}

fn first_line(text: &str) -> &str {
    text.lines().next().unwrap_or("")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&'static str, &str)]) -> BTreeMap<&'static str, String> {
        pairs.iter().map(|(name, value)| (*name, value.to_string())).collect()
    }

    #[test]
    fn fills_every_placeholder() {
        let text = fill("* t\nV1 a 0 {{ vdd }}\n.temp {{temp}}\n", &values(&[("vdd", "1.8"), ("temp", "25")]));
        assert_eq!(text.unwrap(), "* t\nV1 a 0 1.8\n.temp 25\n");
    }

    #[test]
    fn leftover_placeholder_fails() {
        let error = fill("V1 a 0 {{vdd}} {{vss}}", &values(&[("vdd", "1.8")])).unwrap_err();
        assert!(error.to_string().contains("vss"), "{error}");
    }

    #[test]
    fn unused_value_fails() {
        let error = fill("V1 a 0 {{vdd}}", &values(&[("vdd", "1.8"), ("temp", "25")])).unwrap_err();
        assert!(error.to_string().contains("temp"), "{error}");
    }

    #[test]
    fn unclosed_placeholder_fails() {
        assert!(fill("V1 a 0 {{vdd", &values(&[("vdd", "1.8")])).is_err());
    }
}
