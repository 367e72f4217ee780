// ----------------------------------------------------------------------
// mod.rs      ngspice binding, decks and settle rule
// ----------------------------------------------------------------------

pub mod cache;
pub mod device_map;
pub mod ffi;
pub mod models;
pub mod netlist;
pub mod session;
pub mod settle;
pub mod template;

/// Every run folder's .spiceinit, so that no file of the user's applies (HOME may be empty).
pub const SPICEINIT: &str = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";
