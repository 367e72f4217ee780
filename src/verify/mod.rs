// ----------------------------------------------------------------------
// mod.rs      Second readings of what the reports state
// ----------------------------------------------------------------------

pub mod summary_values;
pub mod wiring_charge;
