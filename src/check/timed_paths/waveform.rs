// ----------------------------------------------------------------------
// waveform.rs  Crossing times, delay and slew from samples
// ----------------------------------------------------------------------

use anyhow::{bail, Result};

use crate::characterise::capacitance::Edge;

// Thresholds, as shares of the supply
pub const DELAY_SHARE: f64 = 0.5;
pub const SLEW_LOW_SHARE: f64 = 0.2;
pub const SLEW_HIGH_SHARE: f64 = 0.8;

/// Largest distance from its rail, as a share of the supply, at which a node counts as settled.
pub const SETTLED_SHARE: f64 = 0.05;

/// Full swing time of a straight ramp whose 20 % to 80 % time is `slew`.
pub fn full_ramp(slew: f64) -> f64 {
    slew / (SLEW_HIGH_SHARE - SLEW_LOW_SHARE)
}

fn check_samples(times: &[f64], values: &[f64]) -> Result<()> {
    if times.len() != values.len() {
        bail!("{} times for {} values", times.len(), values.len());
    }
    if times.len() < 2 {
        bail!("{} samples, too few to interpolate", times.len());
    }
    if let Some(bad) = times.iter().chain(values).find(|value| !value.is_finite()) {
        bail!("a sample holds {bad}");
    }
    if let Some(pair) = times.windows(2).find(|pair| pair[1] < pair[0]) {
        bail!("time goes back from {:e} s to {:e} s", pair[0], pair[1]);
    }
    Ok(())
}

/// First time at or after `from` at which the samples pass `level` in the edge's direction,
/// interpolated linearly between the two samples around it.
pub fn crossing(times: &[f64], values: &[f64], level: f64, edge: Edge, from: f64) -> Result<f64> {
    check_samples(times, values)?;
    for index in 0..times.len() - 1 {
        let (early, late) = (values[index], values[index + 1]);
        let passes = match edge {
            Edge::Rise => early < level && late >= level,
            Edge::Fall => early > level && late <= level,
        };
        if !passes || times[index + 1] < from || times[index + 1] == times[index] {
            continue;
        }
        let time = times[index] + (level - early) / (late - early) * (times[index + 1] - times[index]);
        if time >= from {
            return Ok(time);
        }
    }
    bail!("no {} through {level:.4} V after {:.1} ps", edge.name(), from * 1e12)
}

/// The samples' value at `time`, interpolated linearly.
pub fn value_at(times: &[f64], values: &[f64], time: f64) -> Result<f64> {
    check_samples(times, values)?;
    if time < times[0] || time > times[times.len() - 1] {
        bail!("{:.1} ps lies outside the samples", time * 1e12);
    }
    let after = times.partition_point(|sample| *sample < time).max(1);
    let (start, end) = (times[after - 1], times[after]);
    if end == start {
        return Ok(values[after]);
    }
    Ok(values[after - 1] + (values[after] - values[after - 1]) * (time - start) / (end - start))
}

/// The 50 % crossing and the 20 % to 80 % time of one edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Transition {
    pub middle_s: f64,
    pub slew_s: f64,
}

pub fn transition(times: &[f64], values: &[f64], supply: f64, edge: Edge, from: f64) -> Result<Transition> {
    let at = |share: f64| crossing(times, values, share * supply, edge, from);
    let (low, middle, high) = (at(SLEW_LOW_SHARE)?, at(DELAY_SHARE)?, at(SLEW_HIGH_SHARE)?);
    let (first, last) = match edge {
        Edge::Rise => (low, high),
        Edge::Fall => (high, low),
    };
    if !(first <= middle && middle <= last) {
        bail!(
            "the {} passes 20 %, 50 % and 80 % out of order ({:.2}, {:.2} and {:.2} ps)",
            edge.name(),
            low * 1e12,
            middle * 1e12,
            high * 1e12
        );
    }
    Ok(Transition { middle_s: middle, slew_s: last - first })
}

/// Fails unless the samples lie within SETTLED_SHARE of the supply from the rail at `time`.
pub fn settled(times: &[f64], values: &[f64], supply: f64, high: bool, time: f64) -> Result<()> {
    let value = value_at(times, values, time)?;
    let rail = if high { supply } else { 0.0 };
    if (value - rail).abs() > SETTLED_SHARE * supply {
        bail!("{value:.4} V at {:.1} ps, not within {} % of the {} rail", time * 1e12, SETTLED_SHARE * 100.0, if high { "high" } else { "low" });
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    // A rising edge sampled unevenly, no sample on 0.36 V, 0.9 V or 1.44 V
    const TIMES: [f64; 7] = [0.0, 10e-12, 25e-12, 31e-12, 40e-12, 58e-12, 90e-12];
    const RISING: [f64; 7] = [0.0, 0.1, 0.5, 0.8, 1.2, 1.7, 1.8];

    fn close(found: f64, expected: f64) {
        assert!((found - expected).abs() <= 1e-12 * expected.abs() + 1e-24, "{found:e} against {expected:e}");
    }

    #[test]
    fn crossings_between_samples() {
        // 0.36 V between 0.1 V at 10 ps and 0.5 V at 25 ps
        close(crossing(&TIMES, &RISING, 0.36, Edge::Rise, 0.0).unwrap(), 10e-12 + 0.26 / 0.4 * 15e-12);
        // 0.9 V between 0.8 V at 31 ps and 1.2 V at 40 ps
        close(crossing(&TIMES, &RISING, 0.9, Edge::Rise, 0.0).unwrap(), 31e-12 + 0.1 / 0.4 * 9e-12);
        // 1.44 V between 1.2 V at 40 ps and 1.7 V at 58 ps
        close(crossing(&TIMES, &RISING, 1.44, Edge::Rise, 0.0).unwrap(), 40e-12 + 0.24 / 0.5 * 18e-12);

        let edge = transition(&TIMES, &RISING, 1.8, Edge::Rise, 0.0).unwrap();
        close(edge.middle_s, 33.25e-12);
        close(edge.slew_s, (40e-12 + 0.48 * 18e-12) - (10e-12 + 0.65 * 15e-12));
    }

    #[test]
    fn falling_edge_mirrors_the_rising_one() {
        let falling: Vec<f64> = RISING.iter().map(|value| 1.8 - value).collect();
        let edge = transition(&TIMES, &falling, 1.8, Edge::Fall, 0.0).unwrap();
        close(edge.middle_s, 33.25e-12);
        close(edge.slew_s, (40e-12 + 0.48 * 18e-12) - (10e-12 + 0.65 * 15e-12));
        assert!(transition(&TIMES, &falling, 1.8, Edge::Rise, 0.0).is_err());
    }

    #[test]
    fn crossings_before_the_start_are_passed_over() {
        // rise, fall and rise again: the second rise is found from 60 ps on
        let times = [0.0, 20e-12, 40e-12, 60e-12, 80e-12, 100e-12];
        let values = [0.0, 1.8, 1.8, 0.0, 1.0, 1.8];
        close(crossing(&times, &values, 0.9, Edge::Rise, 0.0).unwrap(), 10e-12);
        close(crossing(&times, &values, 0.9, Edge::Rise, 60e-12).unwrap(), 78e-12);
        close(crossing(&times, &values, 0.9, Edge::Fall, 30e-12).unwrap(), 50e-12);
        // a crossing inside the interval that holds the start but before it
        assert!(crossing(&times, &values, 0.9, Edge::Fall, 55e-12).is_err());
        let error = crossing(&times, &values, 0.9, Edge::Rise, 95e-12).unwrap_err();
        assert_eq!(error.to_string(), "no rise through 0.9000 V after 95.0 ps");
    }

    #[test]
    fn a_sample_on_the_level_counts_once() {
        let times = [0.0, 10e-12, 20e-12];
        let values = [0.0, 0.9, 1.8];
        close(crossing(&times, &values, 0.9, Edge::Rise, 0.0).unwrap(), 10e-12);
    }

    #[test]
    fn an_edge_that_stops_short_fails() {
        // reaches 70 % of the supply only
        let values = [0.0, 0.1, 0.5, 0.8, 1.1, 1.2, 1.26];
        let error = transition(&TIMES, &values, 1.8, Edge::Rise, 0.0).unwrap_err();
        assert!(error.to_string().contains("through 1.4400 V"), "{error}");
    }

    #[test]
    fn garbled_samples_fail() {
        assert!(crossing(&TIMES, &RISING[..6], 0.9, Edge::Rise, 0.0).is_err());
        assert!(crossing(&[0.0], &[0.0], 0.9, Edge::Rise, 0.0).is_err());
        assert!(crossing(&[], &[], 0.9, Edge::Rise, 0.0).is_err());
        assert!(crossing(&[0.0, 2e-12, 1e-12], &[0.0, 1.0, 1.8], 0.9, Edge::Rise, 0.0).is_err());
        assert!(crossing(&[0.0, 1e-12], &[0.0, f64::NAN], 0.9, Edge::Rise, 0.0).is_err());
    }

    #[test]
    fn values_between_samples_and_settling() {
        close(value_at(&TIMES, &RISING, 49e-12).unwrap(), 1.2 + 0.5 * 9.0 / 18.0);
        close(value_at(&TIMES, &RISING, 0.0).unwrap(), 0.0);
        close(value_at(&TIMES, &RISING, 90e-12).unwrap(), 1.8);
        assert!(value_at(&TIMES, &RISING, 91e-12).is_err());
        assert!(value_at(&TIMES, &RISING, -1e-12).is_err());

        // 1.71 V is exactly 5 % short of the rail
        assert!(settled(&TIMES, &RISING, 1.8, true, 90e-12).is_ok());
        assert!(settled(&TIMES, &RISING, 1.8, true, 58e-12 + 0.2 * 32e-12).is_ok());
        assert!(settled(&TIMES, &RISING, 1.8, true, 58e-12).is_err());
        assert!(settled(&TIMES, &RISING, 1.8, false, 4e-12).is_ok());
        assert!(settled(&TIMES, &RISING, 1.8, false, 10e-12).is_err());
        assert!(settled(&TIMES, &RISING, 1.8, false, 90e-12).is_err());
    }

    #[test]
    fn full_ramp_of_a_slew() {
        close(full_ramp(0.6e-9), 1e-9);
    }
}
