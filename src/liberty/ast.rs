// ----------------------------------------------------------------------
// ast.rs      Generic Liberty syntax tree
// ----------------------------------------------------------------------

/// Position of an item in its source text, counted from 1.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub struct Span {
    pub line: u32,
    pub column: u32,
}

/// One attribute value, as written.
#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    /// A bare number; `text` is the source spelling.
    Number { text: String, value: f64 },
    /// A double-quoted string, without its quotes.
    Quoted(String),
    /// A bare word or expression (`true`, `table_lookup`, `1nW`).
    Bare(String),
}

#[derive(Debug, Clone, PartialEq)]
pub struct SimpleAttribute {
    pub name: String,
    pub value: Value,
    pub span: Span,
}

/// `name(value, value, ...);`, `define(...)` included.
#[derive(Debug, Clone, PartialEq)]
pub struct ComplexAttribute {
    pub name: String,
    pub values: Vec<Value>,
    pub span: Span,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Item {
    Simple(SimpleAttribute),
    Complex(ComplexAttribute),
    Group(Group),
    /// Text between `/*` and `*/`, without the delimiters.
    Comment(String),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<Value>,
    pub items: Vec<Item>,
    pub span: Span,
}

// ----------------------------------------------------------------------
// Value access
// ----------------------------------------------------------------------

impl Value {
    /// The text of the value, quoted or not.
    pub fn text(&self) -> &str {
        match self {
            Value::Number { text, .. } => text,
            Value::Quoted(text) | Value::Bare(text) => text,
        }
    }

    /// The value as a number, parsing quoted or bare text where needed.
    pub fn as_f64(&self) -> Option<f64> {
        match self {
            Value::Number { value, .. } => Some(*value),
            Value::Quoted(text) | Value::Bare(text) => text.trim().parse().ok(),
        }
    }

    pub fn number(value: f64) -> Value {
        Value::Number { text: format_number(value), value }
    }

    pub fn quoted(text: impl Into<String>) -> Value {
        Value::Quoted(text.into())
    }

    pub fn bare(text: impl Into<String>) -> Value {
        Value::Bare(text.into())
    }
}

/// Shortest text that parses back to the same double.
pub fn format_number(value: f64) -> String {
    let text = format!("{value:?}");
    match text.strip_suffix(".0") {
        Some(whole) => whole.to_string(),
        None => text,
    }
}

// ----------------------------------------------------------------------
// Group access
// ----------------------------------------------------------------------

impl Group {
    pub fn new(kind: impl Into<String>, args: Vec<Value>) -> Group {
        Group { kind: kind.into(), args, items: Vec::new(), span: Span::default() }
    }

    /// First argument's text, or "" for a group without arguments.
    pub fn name(&self) -> &str {
        self.args.first().map(Value::text).unwrap_or("")
    }

    /// First simple attribute of this name.
    pub fn attribute(&self, name: &str) -> Option<&Value> {
        self.items.iter().find_map(|item| match item {
            Item::Simple(attribute) if attribute.name == name => Some(&attribute.value),
            _ => None,
        })
    }

    /// First complex attribute of this name.
    pub fn complex(&self, name: &str) -> Option<&ComplexAttribute> {
        self.items.iter().find_map(|item| match item {
            Item::Complex(attribute) if attribute.name == name => Some(attribute),
            _ => None,
        })
    }

    /// Nested groups of one kind, in file order.
    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.items.iter().filter_map(move |item| match item {
            Item::Group(group) if group.kind == kind => Some(group),
            _ => None,
        })
    }

    /// Nested group of one kind whose first argument is `name`.
    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.items.iter().find_map(|item| match item {
            Item::Group(group) if group.kind == kind && group.name() == name => Some(group),
            _ => None,
        })
    }

    pub fn group_mut(&mut self, kind: &str, name: &str) -> Option<&mut Group> {
        self.items.iter_mut().find_map(|item| match item {
            Item::Group(group) if group.kind == kind && group.name() == name => Some(group),
            _ => None,
        })
    }

    pub fn push_simple(&mut self, name: &str, value: Value) {
        self.items.push(Item::Simple(SimpleAttribute {
            name: name.to_string(),
            value,
            span: Span::default(),
        }));
    }

    pub fn push_complex(&mut self, name: &str, values: Vec<Value>) {
        self.items.push(Item::Complex(ComplexAttribute {
            name: name.to_string(),
            values,
            span: Span::default(),
        }));
    }

    pub fn push_group(&mut self, group: Group) {
        self.items.push(Item::Group(group));
    }

    /// Replaces the first simple attribute of this name, or appends it.
    pub fn set_simple(&mut self, name: &str, value: Value) {
        for item in &mut self.items {
            if let Item::Simple(attribute) = item {
                if attribute.name == name {
                    attribute.value = value;
                    return;
                }
            }
        }
        self.push_simple(name, value);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn shortest_number_text_reads_back_exactly() {
        for value in [0.0, 1.0, 25.024, 0.0085396, 1e-15, 123456.789, -0.5] {
            let text = format_number(value);
            assert_eq!(text.parse::<f64>().unwrap(), value, "{text}");
        }
        assert_eq!(format_number(1.0), "1");
        assert_eq!(format_number(25.024), "25.024");
    }

    #[test]
    fn lookups_by_kind_and_name() {
        let mut library = Group::new("library", vec![Value::bare("demo")]);
        let mut cell = Group::new("cell", vec![Value::quoted("inv")]);
        cell.push_simple("area", Value::number(3.75));
        library.push_group(cell);
        let cell = library.group("cell", "inv").unwrap();
        assert_eq!(cell.attribute("area").unwrap().as_f64(), Some(3.75));
        assert!(library.group("cell", "buf").is_none());
    }
}
