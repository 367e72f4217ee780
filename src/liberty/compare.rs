// ----------------------------------------------------------------------
// compare.rs  Semantic comparison of two Liberty syntax trees
// ----------------------------------------------------------------------

use std::collections::HashMap;
use std::fmt;

use super::ast::{Group, Item, Value};

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Difference {
    pub path: String,
    pub detail: String,
}

impl fmt::Display for Difference {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(formatter, "{}: {}", self.path, self.detail)
    }
}

impl std::error::Error for Difference {}

/// First semantic difference between `a` and `b`, reported from `a`'s side.
pub fn compare(a: &Group, b: &Group) -> Result<(), Difference> {
    let path = label(a);
    if !same_head(a, b) {
        return Err(Difference {
            path,
            detail: format!(
                "top group is {} in the first and {} in the second",
                label(a),
                label(b)
            ),
        });
    }
    compare_items(a, b, &path, true)
}

// ----------------------------------------------------------------------
// Values
// ----------------------------------------------------------------------

/// Equal as doubles, as number lists, or as text with quotes ignored.
pub fn values_equal(a: &Value, b: &Value) -> bool {
    // Same text reads as the same numbers, so the lists of a round trip are not parsed. A
    // number is left out, because its value need not match its text.
    let numbers = matches!(a, Value::Number { .. }) || matches!(b, Value::Number { .. });
    if !numbers && a.text() == b.text() {
        return true;
    }
    if let (Some(x), Some(y)) = (a.as_f64(), b.as_f64()) {
        return x == y || (x.is_nan() && y.is_nan());
    }
    if let (Some(x), Some(y)) = (number_list(a.text()), number_list(b.text())) {
        return x.len() == y.len()
            && x.iter().zip(&y).all(|(p, q)| p == q || (p.is_nan() && q.is_nan()));
    }
    a.text() == b.text()
}

fn number_list(text: &str) -> Option<Vec<f64>> {
    if !text.contains(',') {
        return None;
    }
    text.split(',').map(|element| element.trim().parse::<f64>().ok()).collect()
}

fn show(value: &Value) -> String {
    match value {
        Value::Quoted(text) => format!("\"{text}\""),
        other => other.text().to_string(),
    }
}

fn show_list(values: &[Value]) -> String {
    let shown: Vec<String> = values.iter().map(show).collect();
    format!("({})", shown.join(", "))
}

// ----------------------------------------------------------------------
// Groups
// ----------------------------------------------------------------------

fn label(group: &Group) -> String {
    let args: Vec<&str> = group.args.iter().map(Value::text).collect();
    format!("{}({})", group.kind, args.join(","))
}

fn same_head(a: &Group, b: &Group) -> bool {
    a.kind == b.kind
        && a.args.len() == b.args.len()
        && a.args.iter().zip(&b.args).all(|(x, y)| values_equal(x, y))
}

enum Attribute<'a> {
    Simple(&'a Value),
    Complex(&'a [Value]),
}

/// Attributes by name, each name's occurrences in file order.
fn attributes(group: &Group) -> (Vec<&str>, HashMap<&str, Vec<Attribute<'_>>>) {
    let mut order = Vec::new();
    let mut by_name: HashMap<&str, Vec<Attribute>> = HashMap::new();
    for item in &group.items {
        let (name, attribute) = match item {
            Item::Simple(simple) => (simple.name.as_str(), Attribute::Simple(&simple.value)),
            Item::Complex(complex) => (complex.name.as_str(), Attribute::Complex(&complex.values)),
            _ => continue,
        };
        let entry = by_name.entry(name).or_default();
        if entry.is_empty() {
            order.push(name);
        }
        entry.push(attribute);
    }
    (order, by_name)
}

fn compare_attribute(name: &str, a: &Attribute, b: &Attribute) -> Option<String> {
    match (a, b) {
        (Attribute::Simple(x), Attribute::Simple(y)) => (!values_equal(x, y))
            .then(|| format!("{name} is {} in the first and {} in the second", show(x), show(y))),
        (Attribute::Complex(x), Attribute::Complex(y)) => {
            let same =
                x.len() == y.len() && x.iter().zip(y.iter()).all(|(p, q)| values_equal(p, q));
            (!same).then(|| {
                format!(
                    "{name} is {} in the first and {} in the second",
                    show_list(x),
                    show_list(y)
                )
            })
        }
        (Attribute::Simple(_), Attribute::Complex(_)) => Some(format!(
            "{name} is a simple attribute in the first and a complex one in the second"
        )),
        (Attribute::Complex(_), Attribute::Simple(_)) => Some(format!(
            "{name} is a complex attribute in the first and a simple one in the second"
        )),
    }
}

fn compare_items(a: &Group, b: &Group, path: &str, header: bool) -> Result<(), Difference> {
    let difference = |detail: String| Difference { path: path.to_string(), detail };

    // Attributes
    let (order_a, by_name_a) = attributes(a);
    let (order_b, by_name_b) = attributes(b);
    for name in &order_a {
        let list_a = &by_name_a[name];
        let Some(list_b) = by_name_b.get(name) else {
            return Err(difference(format!("{name} is missing from the second")));
        };
        for (x, y) in list_a.iter().zip(list_b) {
            if let Some(detail) = compare_attribute(name, x, y) {
                return Err(difference(detail));
            }
        }
        if list_a.len() != list_b.len() {
            return Err(difference(format!(
                "{name} appears {} times in the first and {} in the second",
                list_a.len(),
                list_b.len()
            )));
        }
    }
    if let Some(name) = order_b.iter().find(|name| !by_name_a.contains_key(*name)) {
        return Err(difference(format!("{name} is missing from the first")));
    }

    // Header comments
    if header {
        let comments_a = comments(a);
        let comments_b = comments(b);
        for (index, (x, y)) in comments_a.iter().zip(&comments_b).enumerate() {
            if x != y {
                return Err(difference(format!(
                    "comment {} is \"{x}\" in the first and \"{y}\" in the second",
                    index + 1
                )));
            }
        }
        if comments_a.len() != comments_b.len() {
            return Err(difference(format!(
                "{} comments in the first and {} in the second",
                comments_a.len(),
                comments_b.len()
            )));
        }
    }

    // Nested groups in file order
    let groups_a: Vec<&Group> = children(a).collect();
    let groups_b: Vec<&Group> = children(b).collect();
    let mut totals: HashMap<String, usize> = HashMap::new();
    for group in &groups_a {
        *totals.entry(label(group)).or_default() += 1;
    }
    let mut seen: HashMap<String, usize> = HashMap::new();
    for (index, (x, y)) in groups_a.iter().zip(&groups_b).enumerate() {
        if !same_head(x, y) {
            return Err(difference(format!(
                "group {} is {} in the first and {} in the second",
                index + 1,
                label(x),
                label(y)
            )));
        }
        let name = label(x);
        let count = seen.entry(name.clone()).or_default();
        *count += 1;
        let child = if totals[&name] > 1 {
            format!("{path}/{name}[{count}]")
        } else {
            format!("{path}/{name}")
        };
        compare_items(x, y, &child, false)?;
    }
    if groups_a.len() != groups_b.len() {
        let extra =
            groups_a.get(groups_b.len()).or(groups_b.get(groups_a.len())).map(|group| label(group));
        return Err(difference(format!(
            "{} groups in the first and {} in the second, the first unmatched being {}",
            groups_a.len(),
            groups_b.len(),
            extra.unwrap_or_default()
        )));
    }
    Ok(())
}

fn children(group: &Group) -> impl Iterator<Item = &Group> {
    group.items.iter().filter_map(|item| match item {
        Item::Group(child) => Some(child),
        _ => None,
    })
}

fn comments(group: &Group) -> Vec<&str> {
    group
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Comment(text) => Some(text.trim()),
            _ => None,
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser::parse_str;

    fn parse(text: &str) -> Group {
        parse_str(text, "test.lib").unwrap()
    }

    const BASE: &str = concat!(
        "library (x) {\n",
        "  /* Units */\n",
        "  time_unit : \"1ns\";\n",
        "  cell (\"inv\") {\n",
        "    area : 3.75;\n",
        "    pin (A) {\n",
        "      capacitance : 0.0017;\n",
        "      index_1(\"1, 2\");\n",
        "    }\n",
        "  }\n",
        "}\n",
    );

    fn changed(from: &str, to: &str) -> Group {
        assert!(BASE.contains(from));
        parse(&BASE.replacen(from, to, 1))
    }

    #[test]
    fn normalised_values_are_equal() {
        let base = parse(BASE);
        assert_eq!(compare(&base, &base), Ok(()));
        assert_eq!(compare(&base, &changed("\"1, 2\"", "\"1.0, 2.00\"")), Ok(()));
        assert_eq!(compare(&base, &changed("3.75", "3.7500000")), Ok(()));
        assert_eq!(compare(&base, &changed("pin (A)", "pin (\"A\")")), Ok(()));
        assert_eq!(compare(&base, &changed("\"1ns\"", "1ns")), Ok(()));
        assert_eq!(compare(&base, &changed("/* Units */", "/*   Units\n */")), Ok(()));
        assert!(compare(&base, &changed("area : 3.75;\n", "")).is_err());
    }

    #[test]
    fn same_text_of_a_number_is_not_enough() {
        let stale = Value::Number { text: "1".into(), value: 2.0 };
        assert!(!values_equal(&stale, &Value::quoted("1")));
        assert!(!values_equal(&Value::bare("1"), &stale));
        assert!(values_equal(&Value::quoted("1, 2"), &Value::bare("1, 2")));
        assert!(values_equal(&Value::quoted("NaN, 1"), &Value::quoted("NaN, 1")));
        assert!(!values_equal(&Value::quoted("1, 2"), &Value::quoted("1, 2.5")));
    }

    #[test]
    fn changed_number_is_reported_with_its_path() {
        let base = parse(BASE);
        let other = changed("0.0017", "0.0018");
        for (first, second, shown) in [
            (&base, &other, "0.0017 in the first and 0.0018"),
            (&other, &base, "0.0018 in the first and 0.0017"),
        ] {
            let difference = compare(first, second).unwrap_err();
            assert_eq!(difference.path, "library(x)/cell(inv)/pin(A)");
            assert!(difference.detail.starts_with("capacitance is "), "{difference}");
            assert!(difference.detail.contains(shown), "{difference}");
        }
    }

    #[test]
    fn list_elements_are_compared() {
        let base = parse(BASE);
        let difference = compare(&base, &changed("\"1, 2\"", "\"1, 2.5\"")).unwrap_err();
        assert_eq!(difference.to_string(), "library(x)/cell(inv)/pin(A): index_1 is (\"1, 2\") in the first and (\"1, 2.5\") in the second");
        assert!(compare(&base, &changed("\"1, 2\"", "\"1, 2, 3\"")).is_err());
    }

    #[test]
    fn missing_items_in_either_order() {
        let base = parse(BASE);
        let without = changed("      capacitance : 0.0017;\n", "");
        assert!(compare(&base, &without)
            .unwrap_err()
            .detail
            .contains("capacitance is missing from the second"));
        assert!(compare(&without, &base)
            .unwrap_err()
            .detail
            .contains("capacitance is missing from the first"));

        let no_pin = changed("pin (A)", "pin (B)");
        let difference = compare(&base, &no_pin).unwrap_err();
        assert_eq!(difference.path, "library(x)/cell(inv)");
        assert!(difference.detail.contains("pin(A) in the first and pin(B)"), "{difference}");

        let no_comment = changed("  /* Units */\n", "");
        assert!(compare(&base, &no_comment)
            .unwrap_err()
            .detail
            .contains("1 comments in the first and 0"));
        let other_comment = changed("Units", "Unit");
        assert!(compare(&other_comment, &base)
            .unwrap_err()
            .detail
            .contains("\"Unit\" in the first"));
    }

    #[test]
    fn comments_inside_cells_are_ignored() {
        let base = parse(BASE);
        assert_eq!(compare(&base, &changed("area : 3.75;", "area : 3.75; /* x */")), Ok(()));
    }

    #[test]
    fn repeated_groups_are_numbered() {
        let text = "library (x) {\n  cell (c) {\n    leakage_power () { value : 1; }\n    leakage_power () { value : 2; }\n  }\n}\n";
        let a = parse(text);
        let b = parse(&text.replace("value : 2", "value : 3"));
        let difference = compare(&a, &b).unwrap_err();
        assert_eq!(difference.path, "library(x)/cell(c)/leakage_power()[2]");
        assert!(difference.detail.contains("value is 2 in the first and 3"), "{difference}");
    }

    #[test]
    fn repeated_attributes_keep_their_order() {
        let a = parse("library (x) {\n  voltage_map(VPWR, 1.8);\n  voltage_map(VGND, 0);\n}\n");
        let b = parse("library (x) {\n  voltage_map(VGND, 0);\n  voltage_map(VPWR, 1.8);\n}\n");
        assert!(compare(&a, &b).is_err());
        let c = parse("library (x) {\n  voltage_map(VPWR, 1.8);\n}\n");
        assert!(compare(&a, &c).unwrap_err().detail.contains("appears 2 times in the first and 1"));
    }
}
