// ----------------------------------------------------------------------
// mod.rs      Accuracy checks and reports
// ----------------------------------------------------------------------

pub mod batch;
pub mod capacitance_check;
pub mod direct;
pub mod direct_runs;
pub mod direct_timing;
pub mod direct_wpe;
pub mod drive_sweep;
pub mod extracted_leakage;
pub mod hand_check;
pub mod histogram;
pub mod kit_leakage;
pub mod leakage_summary;
pub mod power_hand_check;
pub mod states;
pub mod support_timing;
pub mod text;
pub mod wpe_leakage;
pub mod wpe_hand_check;
