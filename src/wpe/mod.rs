// ----------------------------------------------------------------------
// mod.rs      Well edge proximity scenarios and shifts
// ----------------------------------------------------------------------

pub mod scenario;
pub mod shift;
