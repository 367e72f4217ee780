// ----------------------------------------------------------------------
// writer.rs   Canonical Liberty text from a syntax tree
// ----------------------------------------------------------------------

use super::ast::{format_number, ComplexAttribute, Group, Item, Value};

const INDENT: &str = "    ";

pub fn write(group: &Group) -> String {
    let mut text = String::new();
    write_group(&mut text, group, 0);
    text
}

fn indent(text: &mut String, depth: usize) {
    for _ in 0..depth {
        text.push_str(INDENT);
    }
}

fn push_value(text: &mut String, value: &Value) {
    match value {
        Value::Number { value, .. } => text.push_str(&format_number(*value)),
        Value::Quoted(quoted) => {
            text.push('"');
            text.push_str(quoted);
            text.push('"');
        }
        Value::Bare(bare) => text.push_str(bare),
    }
}

fn push_list(text: &mut String, values: &[Value]) {
    for (index, value) in values.iter().enumerate() {
        if index > 0 {
            text.push_str(", ");
        }
        push_value(text, value);
    }
}

fn write_group(text: &mut String, group: &Group, depth: usize) {
    indent(text, depth);
    text.push_str(&group.kind);
    text.push_str(" (");
    push_list(text, &group.args);
    text.push_str(") {\n");

    for item in &group.items {
        match item {
            Item::Simple(attribute) => {
                indent(text, depth + 1);
                text.push_str(&attribute.name);
                text.push_str(" : ");
                push_value(text, &attribute.value);
                text.push_str(";\n");
            }
            Item::Complex(attribute) => write_complex(text, attribute, depth + 1),
            Item::Group(child) => write_group(text, child, depth + 1),
            Item::Comment(comment) => write_comment(text, comment, depth + 1),
        }
    }

    indent(text, depth);
    text.push_str("}\n");
}

/// A comment holding "*/" can only have come from a line comment, so it is written as one,
/// a line each, because the first "*/" would close a block comment.
fn write_comment(text: &mut String, comment: &str, depth: usize) {
    if !comment.contains("*/") {
        indent(text, depth);
        text.push_str("/* ");
        text.push_str(comment.trim());
        text.push_str(" */\n");
        return;
    }
    for line in comment.trim().lines() {
        indent(text, depth);
        text.push_str("// ");
        text.push_str(line.trim());
        text.push('\n');
    }
}

/// Tables print one quoted row a line, joined by continuations.
fn write_complex(text: &mut String, attribute: &ComplexAttribute, depth: usize) {
    let quoted = attribute.values.iter().filter(|value| matches!(value, Value::Quoted(_))).count();
    let rows = attribute.values.len() > 1 && (attribute.name == "values" || quoted > 1);

    indent(text, depth);
    text.push_str(&attribute.name);
    text.push('(');
    if rows {
        for (index, value) in attribute.values.iter().enumerate() {
            if index > 0 {
                text.push_str(", \\\n");
                indent(text, depth + 1);
            }
            push_value(text, value);
        }
    } else {
        push_list(text, &attribute.values);
    }
    text.push_str(");\n");
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser::parse_str;

    #[test]
    fn canonical_form() {
        let mut library = Group::new("library", vec![Value::quoted("demo")]);
        library.items.push(Item::Comment(" Units ".into()));
        library.push_simple("time_unit", Value::quoted("1ns"));
        library.push_simple("default_wire_load_mode", Value::bare("top"));
        library
            .push_simple("nom_voltage", Value::Number { text: "1.8000000000".into(), value: 1.8 });
        library.push_complex("capacitive_load_unit", vec![Value::number(1.0), Value::quoted("pf")]);
        let mut cell = Group::new("cell", vec![Value::quoted("inv")]);
        let mut ff = Group::new("ff", vec![Value::bare("IQ"), Value::bare("IQ_N")]);
        ff.push_simple("next_state", Value::quoted("D"));
        cell.push_group(ff);
        let mut leakage = Group::new("leakage_power", vec![]);
        leakage.push_complex("values", vec![Value::quoted("1, 2"), Value::quoted("3, 4")]);
        cell.push_group(leakage);
        library.push_group(cell);

        let expected = concat!(
            "library (\"demo\") {\n",
            "    /* Units */\n",
            "    time_unit : \"1ns\";\n",
            "    default_wire_load_mode : top;\n",
            "    nom_voltage : 1.8;\n",
            "    capacitive_load_unit(1, \"pf\");\n",
            "    cell (\"inv\") {\n",
            "        ff (IQ, IQ_N) {\n",
            "            next_state : \"D\";\n",
            "        }\n",
            "        leakage_power () {\n",
            "            values(\"1, 2\", \\\n",
            "                \"3, 4\");\n",
            "        }\n",
            "    }\n",
            "}\n",
        );
        assert_eq!(write(&library), expected);
    }

    #[test]
    fn comment_holding_its_end_is_written_as_a_line_comment() {
        let mut library = Group::new("library", vec![Value::bare("x")]);
        library.items.push(Item::Comment(" a */ b".into()));
        library.items.push(Item::Comment(" plain ".into()));
        let written = write(&library);
        assert_eq!(written, "library (x) {\n    // a */ b\n    /* plain */\n}\n");
        let again = parse_str(&written, "again.lib").unwrap();
        assert_eq!(again.items, [Item::Comment(" a */ b".into()), Item::Comment(" plain ".into())]);
    }

    #[test]
    fn single_row_stays_on_one_line() {
        let mut group = Group::new("rise_power", vec![Value::quoted("power_inputs_1")]);
        group.push_complex("values", vec![Value::quoted("1, 2, 3")]);
        group.push_complex("voltage_map", vec![Value::quoted("VPWR"), Value::number(1.8)]);
        let text = write(&group);
        assert!(text.contains("    values(\"1, 2, 3\");\n"), "{text}");
        assert!(text.contains("    voltage_map(\"VPWR\", 1.8);\n"), "{text}");
    }

    #[test]
    fn written_text_parses_back_to_the_same_tree_shape() {
        let source = "library (x) {\n  a : 0.0085396000;\n  cell (\"c\") {\n    values(\"1\", \\\n \"2\");\n  }\n}\n";
        let first = parse_str(source, "first.lib").unwrap();
        let written = write(&first);
        let second = parse_str(&written, "second.lib").unwrap();
        assert_eq!(second.attribute("a").unwrap().as_f64(), Some(0.0085396));
        assert_eq!(write(&second), written);
    }
}
