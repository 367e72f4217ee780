// ----------------------------------------------------------------------
// settle.rs   Settle windows and their acceptance rule
// ----------------------------------------------------------------------

use anyhow::{bail, Result};

/// Least number of the simulator's own time points in a window.
pub const MIN_POINTS: usize = 20;
/// Relative agreement of two successive windows.
pub const AGREE_RELATIVE: f64 = 0.005;
/// Absolute agreement of two successive windows, in W (0.01 pW).
pub const AGREE_ABSOLUTE_W: f64 = 0.01e-12;
/// Window ends, in s: each a fresh transient from t = 0.
pub const WINDOW_STOPS_S: [f64; 4] = [1e-3, 1e-2, 1e-1, 1.0];
/// Share of a window, at its end, over which the figures are averaged.
pub const AVERAGE_SHARE: f64 = 0.1;

/// Time-weighted means of several waveforms over the last tenth of a transient.
#[derive(Debug, Clone, PartialEq)]
pub struct Average {
    pub points: usize,
    pub means: Vec<f64>,
}

/// Averages each of `waves` over [stop - stop/10, stop] by the trapezoid rule on the
/// tool's own time points. Fewer than MIN_POINTS points in the window fails.
pub fn average(time: &[f64], waves: &[&[f64]], stop: f64) -> Result<Average> {
    if time.is_empty() {
        bail!("transient holds no time points");
    }
    for wave in waves {
        if wave.len() != time.len() {
            bail!("waveform length {} differs from time length {}", wave.len(), time.len());
        }
    }
    let end = *time.last().unwrap();
    if (end - stop).abs() > stop * 1e-6 {
        bail!("transient ends at {end:e} s, not at {stop:e} s");
    }

    let start = stop * (1.0 - AVERAGE_SHARE);
    let first = time.partition_point(|&t| t < start * (1.0 - 1e-9));
    let points = time.len() - first;
    if points < MIN_POINTS {
        bail!(
            "settle window to {stop:e} s holds {points} time points, fewer than {MIN_POINTS}"
        );
    }

    let span = time[time.len() - 1] - time[first];
    if span <= 0.0 {
        bail!("settle window to {stop:e} s has no width");
    }
    let means = waves
        .iter()
        .map(|wave| {
            let mut area = 0.0;
            for index in first + 1..time.len() {
                let width = time[index] - time[index - 1];
                area += 0.5 * width * (wave[index] + wave[index - 1]);
            }
            area / span
        })
        .collect();
    Ok(Average { points, means })
}

/// Fails where the power samples of a window change sign, which is the
/// trapezoidal ringing of a settled state and never a leakage figure.
pub fn check_steady(power: &[f64], time: &[f64], stop: f64) -> Result<()> {
    let start = stop * (1.0 - AVERAGE_SHARE);
    let first = time.partition_point(|&t| t < start * (1.0 - 1e-9));
    let window = &power[first..];
    let positive = window.iter().filter(|value| **value > 0.0).count();
    if positive != window.len() {
        bail!(
            "power samples of the window to {stop:e} s change sign ({} of {} not positive)",
            window.len() - positive,
            window.len()
        );
    }
    Ok(())
}

/// Two successive window figures agree within 0.5 % or 0.01 pW, whichever is larger.
pub fn agree(earlier_w: f64, later_w: f64) -> bool {
    let scale = earlier_w.abs().max(later_w.abs());
    let bound = (AGREE_RELATIVE * scale).max(AGREE_ABSOLUTE_W);
    (later_w - earlier_w).abs() <= bound
}

/// Two successive rail currents agree when the rail's power (`volts` times the current)
/// agrees within 0.5 % or 0.01 pW, the rule of the total.
pub fn agree_current(earlier_a: f64, later_a: f64, volts: f64) -> bool {
    agree(earlier_a * volts, later_a * volts)
}

/// Power and rail currents of one settle window.
#[derive(Debug, Clone, PartialEq)]
pub struct Figures<'a> {
    pub power_w: f64,
    pub rails: &'a [(&'a str, f64)],
}

/// Every window is run, and the last is accepted when it agrees with the one before in
/// power and in every rail current. A slow node can hold early windows on a plateau (dfrtp_1
/// !RESET_B&!CLK&D&!Q agrees at 1 ms and 10 ms in power, then its VPWR and VNB currents move
/// by 8 % and 28 % before 100 ms), so no earlier pair is taken.
pub fn settled(windows: &[Figures], volts: f64) -> Result<()> {
    if windows.len() < 2 {
        bail!("{} settle windows, at least 2 are needed", windows.len());
    }
    let (earlier, later) = (&windows[windows.len() - 2], &windows[windows.len() - 1]);
    if !agree(earlier.power_w, later.power_w) {
        bail!(
            "power of the last two windows differs: {:.6e} W then {:.6e} W",
            earlier.power_w,
            later.power_w
        );
    }
    if earlier.rails.len() != later.rails.len() {
        bail!("windows hold different rail currents");
    }
    for ((name, before), (other, after)) in earlier.rails.iter().zip(later.rails) {
        if name != other {
            bail!("windows hold rail {name} against {other}");
        }
        if !agree_current(*before, *after, volts) {
            bail!("{name} current of the last two windows differs: {before:.6e} A then {after:.6e} A");
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp_time(stop: f64, steps: usize) -> Vec<f64> {
        (0..=steps).map(|index| stop * index as f64 / steps as f64).collect()
    }

    #[test]
    fn agreement_at_half_a_percent() {
        let base = 20e-12;
        assert!(agree(base, base * 1.0049));
        assert!(!agree(base, base * 1.0051));
        assert!(agree(base * 1.0049, base));
        assert!(!agree(base * 1.0051, base));
    }

    #[test]
    fn agreement_at_a_hundredth_of_a_picowatt() {
        let base = 0.5e-12;
        assert!(agree(base, base + 0.0099e-12));
        assert!(!agree(base, base + 0.0101e-12));
        assert!(!agree(base + 0.0101e-12, base));
    }

    #[test]
    fn current_agreement_at_half_a_percent_and_a_hundredth_of_a_picowatt() {
        assert!(agree_current(-2800e-15, -2800e-15 * 1.0049, 1.8));
        assert!(!agree_current(-2800e-15, -2800e-15 * 1.0051, 1.8));
        assert!(!agree_current(-2800e-15 * 1.0051, -2800e-15, 1.8));
        // 0.01 pW at 1.8 V is 5.56 fA
        assert!(agree_current(0.05e-15, 5.60e-15, 1.8));
        assert!(!agree_current(0.05e-15, 5.62e-15, 1.8));
        assert!(!agree_current(5.62e-15, 0.05e-15, 1.8));
    }

    #[test]
    fn last_pair_decides_in_power_and_rails() {
        let settled_rails = [("VPWR", -259.08e-15), ("VNB", 58.13e-15)];
        let plateau = [("VPWR", -282.70e-15), ("VNB", 80.50e-15)];
        let window = |power_w, rails| Figures { power_w, rails };

        // the dfrtp_1 plateau: power agrees at 1 ms and 10 ms, rails move later
        let plateau_only = [window(18.2812e-12, &plateau[..]), window(18.2683e-12, &plateau[..])];
        assert!(settled(&plateau_only, 1.8).is_ok());
        let moving = [window(18.2683e-12, &plateau[..]), window(18.2254e-12, &settled_rails[..])];
        assert!(settled(&moving, 1.8).unwrap_err().to_string().contains("VPWR"));
        let still = [window(18.2254e-12, &settled_rails[..]), window(18.2254e-12, &settled_rails[..])];
        assert!(settled(&still, 1.8).is_ok());

        // power off by more than 0.5 %, either order
        let rails = [("VPWR", -1e-12)];
        assert!(settled(&[window(20e-12, &rails[..]), window(20.2e-12, &rails[..])], 1.8).is_err());
        assert!(settled(&[window(20.2e-12, &rails[..]), window(20e-12, &rails[..])], 1.8).is_err());
        assert!(settled(&[window(20e-12, &rails[..])], 1.8).is_err());
    }

    #[test]
    fn window_of_twenty_points_passes_nineteen_fails() {
        let stop = 1e-3;
        let mut time: Vec<f64> = (0..=100).map(|index| 0.9 * stop * index as f64 / 100.0).collect();
        time.pop();
        let inside: Vec<f64> = (0..20).map(|index| 0.9 * stop + 0.1 * stop * index as f64 / 19.0).collect();
        let mut twenty = time.clone();
        twenty.extend(&inside);
        let wave = vec![1.0; twenty.len()];
        let average_twenty = average(&twenty, &[&wave], stop).unwrap();
        assert_eq!(average_twenty.points, 20);
        assert!((average_twenty.means[0] - 1.0).abs() < 1e-12);

        let inside: Vec<f64> = (0..19).map(|index| 0.9 * stop + 0.1 * stop * index as f64 / 18.0).collect();
        let mut nineteen = time;
        nineteen.extend(&inside);
        let wave = vec![1.0; nineteen.len()];
        let error = average(&nineteen, &[&wave], stop).unwrap_err();
        assert!(error.to_string().contains("19 time points"), "{error}");
    }

    #[test]
    fn empty_window_fails() {
        // A 1 ms window whose transient took one step from 0.5 ms to its end.
        let time = vec![0.0, 0.5e-3, 1e-3];
        let wave = vec![1.0, 1.0, 1.0];
        let error = average(&time, &[&wave], 1e-3).unwrap_err();
        assert!(error.to_string().contains("1 time points"), "{error}");
        assert!(average(&[], &[], 1e-3).is_err());
    }

    #[test]
    fn transient_ending_early_fails() {
        let time = ramp_time(0.5e-3, 400);
        let wave = vec![1.0; time.len()];
        assert!(average(&time, &[&wave], 1e-3).is_err());
    }

    #[test]
    fn trapezoid_mean_of_a_ramp() {
        let stop = 1.0;
        let time = ramp_time(stop, 400);
        let wave: Vec<f64> = time.iter().map(|t| 2.0 * t).collect();
        let result = average(&time, &[&wave], stop).unwrap();
        assert_eq!(result.points, 41);
        assert!((result.means[0] - 1.9).abs() < 1e-12);
    }

    #[test]
    fn sign_alternating_samples_fail() {
        let stop = 1e-3;
        let time = ramp_time(stop, 400);
        let power: Vec<f64> = (0..time.len())
            .map(|index| if index % 2 == 0 { 1.5e-6 } else { -1.5e-6 })
            .collect();
        assert!(check_steady(&power, &time, stop).is_err());
        let steady = vec![15.9e-12; time.len()];
        assert!(check_steady(&steady, &time, stop).is_ok());
    }

    #[test]
    fn two_empty_windows_never_agree_into_a_value() {
        // meas avg gives 0 for an empty window; here an empty window fails before any agreement.
        let time = vec![0.0, 1e-3];
        let wave = vec![0.0, 0.0];
        assert!(average(&time, &[&wave], 1e-3).is_err());
    }
}
