// ----------------------------------------------------------------------
// mod.rs      Checks of written libraries in outside tools
// ----------------------------------------------------------------------

pub mod opensta;
pub mod opensta_compare;
pub mod opensta_states;
pub mod timed_paths;
pub mod yosys_counter;
