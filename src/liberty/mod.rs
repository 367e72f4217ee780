// ----------------------------------------------------------------------
// mod.rs      Liberty syntax, writer, comparison, expressions
// ----------------------------------------------------------------------

pub mod ast;
pub mod compare;
pub mod expr;
pub mod parser;
pub mod typed;
pub mod writer;

pub use ast::{ComplexAttribute, Group, Item, SimpleAttribute, Span, Value};
