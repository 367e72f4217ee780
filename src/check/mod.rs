// ----------------------------------------------------------------------
// mod.rs      Checks of written libraries in outside tools
// ----------------------------------------------------------------------

pub mod opensta;
pub mod opensta_compare;
pub mod opensta_states;
