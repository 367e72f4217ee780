// ----------------------------------------------------------------------
// leakage.rs  Leakage of one state on the loaded circuit
// ----------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::spice::session::Session;
use crate::spice::settle;

use super::record::Window;

pub const SUPPLIES: [&str; 4] = ["VPWR", "VPB", "VGND", "VNB"];

/// Timing of the state-setting sequence.
#[derive(Debug, Clone, Copy)]
pub struct Stepping {
    pub step_s: f64,
    pub edge_s: f64,
}

/// Node and source names used in the deck.
pub fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

pub fn source(pin: &str) -> String {
    if SUPPLIES.contains(&pin) {
        format!("v{}", pin.to_ascii_lowercase())
    } else {
        format!("vin_{}", pin.to_ascii_lowercase())
    }
}

/// PWL points of one input over a sequence of vectors.
pub fn pwl(values: &[bool], vdd: f64, stepping: Stepping) -> Vec<(f64, f64)> {
    let level = |value: bool| if value { vdd } else { 0.0 };
    let mut points = vec![(0.0, level(values[0]))];
    for index in 1..values.len() {
        if values[index] != values[index - 1] {
            let start = index as f64 * stepping.step_s;
            points.push((start, level(values[index - 1])));
            points.push((start + stepping.edge_s, level(values[index])));
        }
    }
    if points.len() == 1 {
        points.push((stepping.step_s, level(values[0])));
    }
    points
}

/// Measured figures of one accepted state.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Measured {
    pub currents: BTreeMap<String, f64>,
    pub power_w: f64,
    pub output_v: [f64; 2],
    pub windows: Vec<Window>,
}

/// One state: inputs' sequences, which inputs end high, the expected output level.
pub struct StateRun<'a> {
    pub inputs: &'a [String],
    pub sequence: &'a [Vec<bool>],
    pub output: &'a str,
    pub output_high: bool,
}

/// Power delivered by VPWR, VPB and the inputs held high, from branch currents.
pub fn delivered_power(vdd: f64, currents: &BTreeMap<String, f64>, high_inputs: &[&str]) -> Result<f64> {
    let mut current = 0.0;
    for name in ["VPWR", "VPB"].iter().chain(high_inputs.iter()) {
        current += currents.get(*name).with_context(|| format!("no current for {name}"))?;
    }
    Ok(-vdd * current)
}

fn interpolate(time: &[f64], wave: &[f64], at: f64) -> f64 {
    let index = time.partition_point(|&t| t < at);
    if index == 0 {
        return wave[0];
    }
    if index >= time.len() {
        return wave[wave.len() - 1];
    }
    let (t0, t1) = (time[index - 1], time[index]);
    let share = if t1 > t0 { (at - t0) / (t1 - t0) } else { 0.0 };
    wave[index - 1] + share * (wave[index] - wave[index - 1])
}

/// Within 10 % of the expected rail.
pub fn on_rail(voltage: f64, high: bool, vdd: f64) -> bool {
    if high { voltage >= 0.9 * vdd } else { voltage <= 0.1 * vdd }
}

/// The `alter` commands that give each input its PWL source for the state's sequence.
pub fn input_commands(run: &StateRun, vdd: f64, stepping: Stepping) -> Vec<String> {
    run.inputs
        .iter()
        .enumerate()
        .map(|(index, pin)| {
            let values: Vec<bool> = run.sequence.iter().map(|vector| vector[index]).collect();
            let points = pwl(&values, vdd, stepping);
            let text: Vec<String> = points.iter().map(|(t, v)| format!("{t:e} {v}")).collect();
            format!("alter @{}[pwl] = [ {} ]", source(pin), text.join(" "))
        })
        .collect()
}

/// The transient of one settle window, maximum step a two-hundredth of it.
pub fn window_command(stop: f64) -> String {
    let step = stop / 200.0;
    format!("tran {step:e} {stop:e} 0 {step:e}")
}

/// Every command of one state's run, in order: inputs, then each window.
pub fn commands(run: &StateRun, vdd: f64, stepping: Stepping) -> Vec<String> {
    let mut commands = input_commands(run, vdd, stepping);
    commands.extend(settle::WINDOW_STOPS_S.iter().map(|stop| window_command(*stop)));
    commands
}

/// Sets the state through its sequence and settles it over all four windows.
pub fn measure(session: &mut Session, run: &StateRun, vdd: f64, stepping: Stepping) -> Result<Measured> {
    for command in input_commands(run, vdd, stepping) {
        session.command(&command)?;
    }

    let last = run.sequence.last().context("empty sequence")?;
    let high_inputs: Vec<&str> = run
        .inputs
        .iter()
        .zip(last)
        .filter(|(_, high)| **high)
        .map(|(pin, _)| pin.as_str())
        .collect();
    let sequence_end = run.sequence.len() as f64 * stepping.step_s;

    let mut names: Vec<String> = SUPPLIES.iter().map(|pin| pin.to_string()).collect();
    names.extend(run.inputs.iter().cloned());

    let mut windows: Vec<Window> = Vec::new();
    let mut last_output = [0.0; 2];
    for stop in settle::WINDOW_STOPS_S {
        session.command(&window_command(stop))?;

        let time = session.vector("time")?;
        let mut waves = Vec::new();
        for name in &names {
            waves.push(session.vector(&format!("{}#branch", source(name)))?);
        }
        let output = session.vector(&node(run.output))?;
        if output.len() != time.len() {
            bail!("output vector length differs from time");
        }

        // output on its rail after the sequence and at the end of the hold
        let output_v = [interpolate(&time, &output, sequence_end), *output.last().unwrap()];
        last_output = output_v;
        for (when, voltage) in ["after the sequence", "at the end of the hold"].iter().zip(output_v) {
            if !on_rail(voltage, run.output_high, vdd) {
                bail!(
                    "{} reads {voltage:.4} V {when} of the {stop:e} s window, expected {}",
                    run.output,
                    if run.output_high { "high" } else { "low" }
                );
            }
        }

        // power samples and window means
        let power: Vec<f64> = (0..time.len())
            .map(|index| {
                let currents: BTreeMap<String, f64> =
                    names.iter().cloned().zip(waves.iter().map(|wave| wave[index])).collect();
                delivered_power(vdd, &currents, &high_inputs)
            })
            .collect::<Result<_>>()?;
        settle::check_steady(&power, &time, stop)?;
        let slices: Vec<&[f64]> = waves.iter().map(Vec::as_slice).collect();
        let average = settle::average(&time, &slices, stop)?;
        let currents: BTreeMap<String, f64> = names.iter().cloned().zip(average.means).collect();
        let power_w = delivered_power(vdd, &currents, &high_inputs)?;
        windows.push(Window { stop_s: stop, points: average.points, power_w, currents });
        session.command("destroy all")?;
    }

    let rails: Vec<Vec<(&str, f64)>> = windows
        .iter()
        .map(|window| SUPPLIES.iter().map(|rail| (*rail, window.currents[*rail])).collect())
        .collect();
    let figures: Vec<settle::Figures> = windows
        .iter()
        .zip(&rails)
        .map(|(window, rails)| settle::Figures { power_w: window.power_w, rails })
        .collect();
    if let Err(error) = settle::settled(&figures, vdd) {
        let powers: Vec<String> = windows.iter().map(|window| format!("{:.4e} W", window.power_w)).collect();
        bail!("leakage not settled in {} windows ({}): {error}", windows.len(), powers.join(", "));
    }
    let accepted = windows.last().unwrap();
    Ok(Measured {
        currents: accepted.currents.clone(),
        power_w: accepted.power_w,
        output_v: last_output,
        windows,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pwl_points_follow_the_vectors() {
        let stepping = Stepping { step_s: 20e-9, edge_s: 0.1e-9 };
        let points = pwl(&[false, true, true, false], 1.8, stepping);
        let expected = [(0.0, 0.0), (20e-9, 0.0), (20.1e-9, 1.8), (60e-9, 1.8), (60.1e-9, 0.0)];
        assert_eq!(points.len(), expected.len());
        for ((time, level), (want_time, want_level)) in points.iter().zip(expected) {
            assert!((time - want_time).abs() < 1e-18 && *level == want_level, "{points:?}");
        }
        assert_eq!(pwl(&[true], 1.8, stepping), vec![(0.0, 1.8), (20e-9, 1.8)]);
    }

    #[test]
    fn power_counts_supplies_and_high_inputs_only() {
        let currents: BTreeMap<String, f64> = [
            ("VPWR", -1e-12), ("VPB", -9e-12), ("VGND", 9.5e-12), ("VNB", 0.5e-12), ("D", -2e-15), ("CLK", 3e-15),
        ]
        .into_iter()
        .map(|(name, value)| (name.to_string(), value))
        .collect();
        let power = delivered_power(1.8, &currents, &["D"]).unwrap();
        assert!((power - 1.8 * (10e-12 + 2e-15)).abs() < 1e-24);
        assert!(delivered_power(1.8, &currents, &["RESET_B"]).is_err());
    }

    #[test]
    fn rail_limits_at_ten_percent() {
        assert!(on_rail(1.62, true, 1.8));
        assert!(!on_rail(1.619, true, 1.8));
        assert!(on_rail(0.18, false, 1.8));
        assert!(!on_rail(0.181, false, 1.8));
    }
}
