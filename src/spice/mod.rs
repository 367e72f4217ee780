// ----------------------------------------------------------------------
// mod.rs      ngspice binding, decks and settle rule
// ----------------------------------------------------------------------

pub mod cache;
pub mod ffi;
pub mod netlist;
pub mod session;
pub mod settle;
pub mod template;
