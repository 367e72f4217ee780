// ----------------------------------------------------------------------
// waveform.rs  Crossings, integrals and means of sampled waveforms
// ----------------------------------------------------------------------

use anyhow::{bail, Result};

/// A sampled waveform on the simulator's own time points.
#[derive(Debug, Clone, Copy)]
pub struct Wave<'a> {
    pub time: &'a [f64],
    pub value: &'a [f64],
}

impl<'a> Wave<'a> {
    pub fn new(time: &'a [f64], value: &'a [f64]) -> Result<Wave<'a>> {
        if time.len() != value.len() || time.len() < 2 {
            bail!("waveform of {} times and {} values", time.len(), value.len());
        }
        if time.windows(2).any(|pair| !(pair[1] >= pair[0])) {
            bail!("waveform times do not increase");
        }
        Ok(Wave { time, value })
    }

    /// Value at `t`, linear between samples.
    pub fn at(&self, t: f64) -> Result<f64> {
        let last = self.time.len() - 1;
        if t < self.time[0] || t > self.time[last] {
            bail!("{t:e} s lies outside the run, {:e} s to {:e} s", self.time[0], self.time[last]);
        }
        let index = self.time.partition_point(|sample| *sample <= t).clamp(1, last);
        let (t0, t1) = (self.time[index - 1], self.time[index]);
        let (v0, v1) = (self.value[index - 1], self.value[index]);
        Ok(if t1 > t0 { v0 + (v1 - v0) * (t - t0) / (t1 - t0) } else { v1 })
    }

    /// First time in [from, to) at which the waveform passes `level` in the given direction,
    /// linear between samples.
    pub fn crossing(&self, level: f64, rising: bool, from: f64, to: f64) -> Result<f64> {
        for index in 1..self.time.len() {
            let (t0, t1) = (self.time[index - 1], self.time[index]);
            if t1 < from {
                continue;
            }
            if t0 >= to {
                break;
            }
            let (v0, v1) = (self.value[index - 1], self.value[index]);
            let passes = if rising { v0 < level && v1 >= level } else { v0 > level && v1 <= level };
            if passes {
                let t = t0 + (level - v0) * (t1 - t0) / (v1 - v0);
                if t >= from && t < to {
                    return Ok(t);
                }
            }
        }
        bail!(
            "no {} crossing of {level} between {from:e} s and {to:e} s",
            if rising { "rising" } else { "falling" }
        )
    }

    /// Trapezoidal integral over [from, to], with both ends interpolated.
    pub fn integral(&self, from: f64, to: f64) -> Result<f64> {
        if !(to > from) {
            bail!("empty integration window {from:e} s to {to:e} s");
        }
        let mut points = vec![(from, self.at(from)?)];
        for (t, v) in self.time.iter().zip(self.value) {
            if *t > from && *t < to {
                points.push((*t, *v));
            }
        }
        points.push((to, self.at(to)?));
        Ok(points.windows(2).map(|pair| 0.5 * (pair[0].1 + pair[1].1) * (pair[1].0 - pair[0].0)).sum())
    }

    /// Mean over [from, to].
    pub fn mean(&self, from: f64, to: f64) -> Result<f64> {
        Ok(self.integral(from, to)? / (to - from))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // unequal steps, so a crossing taken at a sample or on the wrong segment shows
    const TIME: [f64; 6] = [0.0, 1.0, 1.5, 3.5, 4.0, 6.0];
    const RAMP: [f64; 6] = [0.0, 0.0, 0.3, 1.5, 1.8, 1.8];

    #[test]
    fn crossings_between_samples() {
        let wave = Wave::new(&TIME, &RAMP).unwrap();
        // 0.9 is a quarter of the way from 0.3 at 1.5 to 1.5 at 3.5
        assert!((wave.crossing(0.9, true, 0.0, 6.0).unwrap() - 2.5).abs() < 1e-12);
        assert!((wave.crossing(0.36, true, 0.0, 6.0).unwrap() - 1.6).abs() < 1e-12);
        assert!((wave.crossing(1.44, true, 0.0, 6.0).unwrap() - 3.4).abs() < 1e-12);
        assert!((wave.crossing(1.65, true, 0.0, 6.0).unwrap() - 3.75).abs() < 1e-12);
    }

    #[test]
    fn crossing_in_the_wrong_direction_or_window_fails() {
        let wave = Wave::new(&TIME, &RAMP).unwrap();
        assert!(wave.crossing(0.9, false, 0.0, 6.0).is_err());
        assert!(wave.crossing(0.9, true, 2.6, 6.0).is_err());
        assert!(wave.crossing(0.9, true, 0.0, 2.4).is_err());
    }

    #[test]
    fn first_crossing_is_taken() {
        let time = [0.0, 1.0, 2.0, 3.0, 4.0];
        let value = [0.0, 1.0, 0.0, 1.0, 1.0];
        let wave = Wave::new(&time, &value).unwrap();
        assert!((wave.crossing(0.5, true, 0.0, 4.0).unwrap() - 0.5).abs() < 1e-12);
        assert!((wave.crossing(0.5, true, 1.0, 4.0).unwrap() - 2.5).abs() < 1e-12);
        assert!((wave.crossing(0.5, false, 0.0, 4.0).unwrap() - 1.5).abs() < 1e-12);
    }

    #[test]
    fn integral_with_interpolated_ends() {
        let wave = Wave::new(&TIME, &RAMP).unwrap();
        // 0 to 1: 0; 1 to 1.5: 0.075; 1.5 to 3.5: 1.8; 3.5 to 4: 0.825; 4 to 5: 1.8
        assert!((wave.integral(0.0, 5.0).unwrap() - 4.5).abs() < 1e-12);
        // from 2.5 (0.9) to 3.5 (1.5)
        assert!((wave.integral(2.5, 3.5).unwrap() - 1.2).abs() < 1e-12);
        assert!((wave.mean(4.0, 6.0).unwrap() - 1.8).abs() < 1e-12);
    }

    #[test]
    fn garbled_waveforms_fail() {
        assert!(Wave::new(&TIME, &RAMP[..5]).is_err());
        assert!(Wave::new(&[0.0, 2.0, 1.0], &[0.0, 1.0, 2.0]).is_err());
        let wave = Wave::new(&TIME, &RAMP).unwrap();
        assert!(wave.integral(3.0, 3.0).is_err());
        assert!(wave.at(7.0).is_err());
    }
}
