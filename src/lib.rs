// ----------------------------------------------------------------------
// lib.rs      alder-leak crate root
// ----------------------------------------------------------------------

pub mod characterise;
pub mod check;
pub mod edit;
pub mod liberty;
pub mod report;
pub mod spice;
pub mod timing;
pub mod verify;
pub mod wpe;
