// ----------------------------------------------------------------------
// compare.rs  Path delays of every case against the bounds
// ----------------------------------------------------------------------

use super::Case;
use crate::characterise::capacitance::Edge;

// Bounds, each on the error's size
pub const STAGE_WISE_BOUND: f64 = 0.10;
pub const WHOLE_PATH_BOUND: f64 = 0.10;
pub const SLOW_RAMP_NS: f64 = 0.65;

/// OpenSTA against the whole path in the 0.65 ns class. It holds only while the NLDM error
/// (whole path against stage-wise) of every case of the class is measured and reported, because
/// tables cannot remove the Miller charge of the next gate that a slow ramp leaves after the
/// driver's 50 % point (design review finding 17).
pub const SLOW_WHOLE_PATH_BOUND: f64 = 0.20;

/// One case of one path with its three path delays in ps.
#[derive(Debug, Clone, PartialEq)]
pub struct Timed {
    pub path: String,
    pub case: Case,
    pub edge: Edge,
    pub opensta_ps: Option<f64>,
    pub stage_wise_ps: Option<f64>,
    pub whole_ps: Option<f64>,
}

/// Error of `value` against `reference`, relative to the reference; NaN where the reference
/// is no delay.
pub fn error(value: f64, reference: f64) -> f64 {
    if !(reference.is_finite() && reference > 0.0) {
        return f64::NAN;
    }
    (value - reference) / reference
}

fn against(value: Option<f64>, reference: Option<f64>) -> Option<f64> {
    Some(error(value?, reference?))
}

impl Timed {
    pub fn name(&self) -> String {
        format!("{} at {} ns and {} fF, input {}", self.path, self.case.ramp_ns, self.case.load_ff, self.edge.name())
    }

    pub fn opensta_against_stage_wise(&self) -> Option<f64> {
        against(self.opensta_ps, self.stage_wise_ps)
    }

    pub fn opensta_against_whole(&self) -> Option<f64> {
        against(self.opensta_ps, self.whole_ps)
    }

    /// NLDM's own error: the whole path against the stage-wise run.
    pub fn nldm(&self) -> Option<f64> {
        against(self.whole_ps, self.stage_wise_ps)
    }

    pub fn faults(&self, whole_bound: f64) -> Vec<String> {
        let mut faults = Vec::new();
        for (value, what) in [(self.opensta_ps, "OpenSTA"), (self.stage_wise_ps, "stage-wise"), (self.whole_ps, "whole-path")] {
            if value.is_none() {
                faults.push(format!("{}: no {what} delay", self.name()));
            }
        }
        for (error, bound, what) in [
            (self.opensta_against_stage_wise(), STAGE_WISE_BOUND, "the stage-wise run"),
            (self.opensta_against_whole(), whole_bound, "the whole path"),
        ] {
            let Some(error) = error else { continue };
            if error.is_nan() || error.abs() > bound {
                faults.push(format!(
                    "{}: OpenSTA misses {what} by {:+.2} %, beyond {} %",
                    self.name(),
                    error * 100.0,
                    bound * 100.0
                ));
            }
        }
        if let Some(nldm) = self.nldm() {
            if nldm.is_nan() {
                faults.push(format!("{}: the NLDM error cannot be formed", self.name()));
            }
        }
        faults
    }
}

/// Bound of OpenSTA against the whole path for the ramp class of `ramp_ns`.
pub fn whole_bound(ramp_ns: f64, timed: &[Timed]) -> f64 {
    let mut class = timed.iter().filter(|case| case.case.ramp_ns == ramp_ns).peekable();
    let measured = class.peek().is_some() && class.all(|case| case.nldm().is_some_and(f64::is_finite));
    if ramp_ns == SLOW_RAMP_NS && measured {
        SLOW_WHOLE_PATH_BOUND
    } else {
        WHOLE_PATH_BOUND
    }
}

/// Every fault of every case, each case judged by its class's bound.
pub fn faults(timed: &[Timed]) -> Vec<String> {
    timed.iter().flat_map(|case| case.faults(whole_bound(case.case.ramp_ns, timed))).collect()
}

/// The case whose error has the largest size; a tie keeps the first, and a missing or NaN error
/// is passed over.
pub fn worst(timed: &[Timed], error: impl Fn(&Timed) -> Option<f64>) -> Option<(&Timed, f64)> {
    let mut worst: Option<(&Timed, f64)> = None;
    for case in timed {
        let Some(found) = error(case).filter(|found| !found.is_nan()) else { continue };
        if worst.is_none_or(|(_, known)| found.abs() > known.abs()) {
            worst = Some((case, found));
        }
    }
    worst
}
