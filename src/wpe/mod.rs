// ----------------------------------------------------------------------
// mod.rs      Well edge proximity scenarios and shifts
// ----------------------------------------------------------------------

pub mod generate;
pub mod scenario;
pub mod shift;
pub mod shifted;
