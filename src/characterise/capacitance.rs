// ----------------------------------------------------------------------
// capacitance.rs  Input pin capacitance as charge over swing
// ----------------------------------------------------------------------

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::liberty::Group;
use crate::spice::session::Session;
use crate::spice::settle;

use super::leakage::{self, Stepping};
use super::states::{Kind, Model, State};

// ----------------------------------------------------------------------
// Ramp and window
// ----------------------------------------------------------------------

// The charge a pin takes is a state function of the terminal voltages, so the ramp time
// hardly moves it. A 1 ns ramp holds fifty steps of 20 ps, and 20 ns of settling after it is
// many times the sub-nanosecond settling of every internal node of these cells.

/// Pin ramp, 0 to 100 % of the supply.
pub const RAMP_S: f64 = 1e-9;
/// Settling after the ramp, inside the integral.
pub const SETTLE_S: f64 = 20e-9;
/// Largest time step of the run.
pub const MAX_STEP_S: f64 = 20e-12;
/// Least number of the simulator's own time points on the ramp, and again on the settling.
pub const MIN_POINTS: usize = settle::MIN_POINTS;
/// Pin voltage within this share of the supply from each end of its swing.
const SWING_SHARE: f64 = 1e-3;

/// The rule that picks each pin's state, named in the record.
pub const HELD_RULE: &str =
    "first state in enumeration order whose edge changes neither the stored value nor the output";
pub const SWITCHING_RULE: &str =
    "first state in enumeration order whose edge switches the output, for a cell without storage";

/// The measuring rule, part of every capacitance cache key.
pub fn method_line(stepping: Stepping) -> String {
    format!(
        "capacitance: step {:e} s, edge {:e} s, ramp {RAMP_S:e} s one step after the state, settle {SETTLE_S:e} s, \
         maximum step {MAX_STEP_S:e} s, at least {MIN_POINTS} points on the ramp and on the settling",
        stepping.step_s, stepping.edge_s
    )
}

// ----------------------------------------------------------------------
// Edges and the state of each pin
// ----------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub const BOTH: [Edge; 2] = [Edge::Rise, Edge::Fall];

    /// Pin level before the edge.
    pub fn starts_high(self) -> bool {
        self == Edge::Fall
    }

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Method {
    #[serde(rename = "output held")]
    OutputHeld,
    #[serde(rename = "output switching")]
    OutputSwitching,
}

impl Method {
    pub fn name(self) -> &'static str {
        match self {
            Method::OutputHeld => "output held",
            Method::OutputSwitching => "output switching",
        }
    }
}

/// The state a pin's edge starts from, the state it ends in, and how it is measured.
#[derive(Debug, Clone, PartialEq)]
pub struct Choice {
    pub pin: String,
    pub edge: Edge,
    pub state: State,
    pub after: State,
    pub method: Method,
}

/// The rule used for a cell's pins.
pub fn rule(model: &Model) -> &'static str {
    if model.kind == Kind::Combinational {
        SWITCHING_RULE
    } else {
        HELD_RULE
    }
}

fn pin_index(model: &Model, pin: &str) -> Result<usize> {
    model
        .inputs
        .iter()
        .position(|input| input == pin)
        .with_context(|| format!("{pin} is not an input ({})", model.inputs.join(" ")))
}

/// Picks the state for one pin and edge. A cell with storage takes the first state whose edge
/// leaves both the stored value and the output alone, and is refused where there is none. A
/// cell without storage switches its output on the pin's arcs, so it takes the first state
/// whose edge switches the output.
pub fn choose(model: &Model, pin: &str, edge: Edge) -> Result<Choice> {
    let index = pin_index(model, pin)?;
    let storage = model.kind != Kind::Combinational;
    for state in model.states()? {
        if state.vector[index] != edge.starts_high() {
            continue;
        }
        let mut vector = state.vector.clone();
        vector[index] = !vector[index];
        let stored = model
            .next(&state.vector, &vector, Some(state.stored))?
            .context("stored value undefined after the edge")?;
        let after = State { vector, stored };
        let output_switches = model.output_value(&state)? != model.output_value(&after)?;
        let held = stored == state.stored && !output_switches;
        if storage && held {
            return Ok(Choice { pin: pin.to_string(), edge, state, after, method: Method::OutputHeld });
        }
        if !storage && output_switches {
            return Ok(Choice { pin: pin.to_string(), edge, state, after, method: Method::OutputSwitching });
        }
    }
    if storage {
        bail!(
            "no state holds the stored value and {} while {pin} {}s, so its capacitance is not measured",
            model.output,
            edge.name()
        );
    }
    bail!("{pin} {}s without switching {} in every state", edge.name(), model.output)
}

/// The header's capacitive_load_unit as one word (e.g. "1pf").
pub fn load_unit(header: &Group) -> Result<String> {
    let load = header.complex("capacitive_load_unit").context("library header has no capacitive_load_unit")?;
    match load.values.as_slice() {
        [count, base] => Ok(format!("{}{}", count.text(), base.text())),
        _ => bail!("capacitive_load_unit needs a number and a unit, found {} values", load.values.len()),
    }
}

// ----------------------------------------------------------------------
// One run on the loaded circuit
// ----------------------------------------------------------------------

/// One pin's edge: the sequence to its state, then the ramp.
#[derive(Debug, Clone)]
pub struct Run<'a> {
    pub inputs: &'a [String],
    pub sequence: Vec<Vec<bool>>,
    pub pin: usize,
    pub edge: Edge,
    pub output: &'a str,
    pub output_before: bool,
    pub output_after: bool,
    pub method: Method,
}

impl<'a> Run<'a> {
    /// A run with the output switching is refused for a cell with storage.
    pub fn new(model: &'a Model, choice: &Choice) -> Result<Run<'a>> {
        if choice.method == Method::OutputSwitching && model.kind != Kind::Combinational {
            bail!(
                "{} {}: a cell with storage is measured with its output held, never switching",
                choice.pin,
                choice.edge.name()
            );
        }
        let pin = pin_index(model, &choice.pin)?;
        if choice.state.vector[pin] != choice.edge.starts_high() {
            bail!("{} is {} in the chosen state, so it cannot {}", choice.pin, level_name(choice.state.vector[pin]), choice.edge.name());
        }
        Ok(Run {
            inputs: &model.inputs,
            sequence: model.sequence(&choice.state)?,
            pin,
            edge: choice.edge,
            output: &model.output,
            output_before: model.output_value(&choice.state)?,
            output_after: model.output_value(&choice.after)?,
            method: choice.method,
        })
    }

    pub fn pin_name(&self) -> &str {
        &self.inputs[self.pin]
    }

    /// The ramp starts one step after the last vector of the sequence.
    pub fn window(&self, stepping: Stepping) -> Window {
        let ramp_start_s = self.sequence.len() as f64 * stepping.step_s;
        Window { ramp_start_s, ramp_end_s: ramp_start_s + RAMP_S, end_s: ramp_start_s + RAMP_S + SETTLE_S }
    }
}

fn level_name(high: bool) -> &'static str {
    if high { "high" } else { "low" }
}

/// The integral runs from the ramp's start to the end of the settling.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub ramp_start_s: f64,
    pub ramp_end_s: f64,
    pub end_s: f64,
}

/// PWL points of every input: the sequence, then the pin's ramp.
pub fn waveforms(run: &Run, vdd: f64, stepping: Stepping) -> Vec<Vec<(f64, f64)>> {
    let window = run.window(stepping);
    let level = |high: bool| if high { vdd } else { 0.0 };
    (0..run.inputs.len())
        .map(|index| {
            let values: Vec<bool> = run.sequence.iter().map(|vector| vector[index]).collect();
            let last = *values.last().expect("a sequence holds the power-up vector");
            let mut points: Vec<(f64, f64)> = leakage::pwl(&values, vdd, stepping)
                .into_iter()
                .filter(|(time, _)| *time < window.ramp_start_s)
                .collect();
            if index == run.pin {
                points.push((window.ramp_start_s, level(last)));
                points.push((window.ramp_end_s, level(!last)));
                points.push((window.end_s, level(!last)));
            } else {
                points.push((window.end_s, level(last)));
            }
            points
        })
        .collect()
}

/// Every command of one run, in order: inputs, then the transient.
pub fn commands(run: &Run, vdd: f64, stepping: Stepping) -> Vec<String> {
    let mut commands: Vec<String> = run
        .inputs
        .iter()
        .zip(waveforms(run, vdd, stepping))
        .map(|(pin, points)| {
            let text: Vec<String> = points.iter().map(|(time, value)| format!("{time:e} {value}")).collect();
            format!("alter @{}[pwl] = [ {} ]", leakage::source(pin), text.join(" "))
        })
        .collect();
    let end = run.window(stepping).end_s;
    commands.push(format!("tran {MAX_STEP_S:e} {end:e} 0 {MAX_STEP_S:e}"));
    commands
}

/// Figures of one pin's edge.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Measured {
    /// Charge delivered into the pin over the window, in C.
    pub charge_c: f64,
    /// Pin voltage after the edge less before it, in V.
    pub swing_v: f64,
    pub capacitance_f: f64,
    pub ramp_points: usize,
    pub settle_points: usize,
    /// Output at the ramp's start and at the window's end.
    pub output_v: [f64; 2],
    /// Lowest and highest output through the window.
    pub output_extremes_v: [f64; 2],
}

/// Waveforms of one run as read back from ngspice.
#[derive(Debug, Clone, PartialEq)]
pub struct Waves {
    pub time: Vec<f64>,
    /// The pin source's branch current, positive into its + node from the circuit.
    pub current: Vec<f64>,
    pub pin_v: Vec<f64>,
    pub output_v: Vec<f64>,
}

/// Sets the state, ramps the pin and takes the charge over the window.
pub fn measure(session: &mut Session, run: &Run, vdd: f64, stepping: Stepping) -> Result<Measured> {
    for command in commands(run, vdd, stepping) {
        session.command(&command)?;
    }
    let pin = run.pin_name();
    let waves = Waves {
        time: session.vector("time")?,
        current: session.vector(&format!("{}#branch", leakage::source(pin)))?,
        pin_v: session.vector(&leakage::node(pin))?,
        output_v: session.vector(&leakage::node(run.output))?,
    };
    session.command("destroy all")?;
    evaluate(&waves, run, vdd, stepping)
}

/// Linear value of a sampled wave at `at`, inside the samples.
fn value_at(time: &[f64], wave: &[f64], at: f64) -> f64 {
    let index = time.partition_point(|&t| t < at).clamp(1, time.len() - 1);
    let (t0, t1) = (time[index - 1], time[index]);
    let share = ((at - t0) / (t1 - t0)).clamp(0.0, 1.0);
    wave[index - 1] + share * (wave[index] - wave[index - 1])
}

/// Trapezoid integral of a sampled wave over [start, end], the partial steps at both ends
/// taken on the straight line between samples.
pub fn integrate(time: &[f64], wave: &[f64], start: f64, end: f64) -> f64 {
    let mut area = 0.0;
    for index in 1..time.len() {
        let (t0, t1) = (time[index - 1], time[index]);
        let (low, high) = (t0.max(start), t1.min(end));
        if high <= low {
            continue;
        }
        let at = |t: f64| wave[index - 1] + (t - t0) / (t1 - t0) * (wave[index] - wave[index - 1]);
        area += 0.5 * (high - low) * (at(low) + at(high));
    }
    area
}

fn points_within(time: &[f64], start: f64, end: f64) -> usize {
    time.iter().filter(|&&t| t >= start * (1.0 - 1e-9) && t <= end * (1.0 + 1e-9)).count()
}

/// Checks the waveforms of one run and gives its charge over swing.
pub fn evaluate(waves: &Waves, run: &Run, vdd: f64, stepping: Stepping) -> Result<Measured> {
    let Waves { time, current, pin_v, output_v } = waves;
    let pin = run.pin_name();
    let window = run.window(stepping);

    // samples
    if time.len() < 2 {
        bail!("transient holds {} time points", time.len());
    }
    for (name, wave) in [("current", current), ("pin voltage", pin_v), ("output voltage", output_v)] {
        if wave.len() != time.len() {
            bail!("{name} holds {} samples against {} time points", wave.len(), time.len());
        }
        if let Some(bad) = wave.iter().find(|value| !value.is_finite()) {
            bail!("{name} holds {bad}");
        }
    }
    if let Some(index) = (1..time.len()).find(|&index| !(time[index] > time[index - 1])) {
        bail!("time does not rise at point {index} ({:e} s after {:e} s)", time[index], time[index - 1]);
    }
    let end = *time.last().unwrap();
    if time[0] > window.ramp_start_s || (end - window.end_s).abs() > window.end_s * 1e-6 {
        bail!("transient spans {:e} s to {end:e} s, not the window {:e} s to {:e} s", time[0], window.ramp_start_s, window.end_s);
    }

    // time points of the integral
    let ramp_points = points_within(time, window.ramp_start_s, window.ramp_end_s);
    let settle_points = time.iter().filter(|&&t| t > window.ramp_end_s * (1.0 + 1e-9)).count();
    for (part, points) in [("ramp", ramp_points), ("settling", settle_points)] {
        if points < MIN_POINTS {
            bail!("{part} of the {pin} {} window holds {points} time points, fewer than {MIN_POINTS}", run.edge.name());
        }
    }

    // the pin swings over the whole supply
    let start_level = if run.edge.starts_high() { vdd } else { 0.0 };
    let end_level = vdd - start_level;
    let (pin_start, pin_end) = (value_at(time, pin_v, window.ramp_start_s), *pin_v.last().unwrap());
    if (pin_start - start_level).abs() > SWING_SHARE * vdd || (pin_end - end_level).abs() > SWING_SHARE * vdd {
        bail!("{pin} moves from {pin_start:.4} V to {pin_end:.4} V, not from {start_level} V to {end_level} V");
    }

    // output held, or switching on a cell without storage
    let first = time.partition_point(|&t| t < window.ramp_start_s);
    let inside = &output_v[first..];
    let lowest = inside.iter().copied().fold(f64::INFINITY, f64::min);
    let highest = inside.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let output_start = value_at(time, output_v, window.ramp_start_s);
    let output_end = *output_v.last().unwrap();
    if !leakage::on_rail(output_start, run.output_before, vdd) {
        bail!(
            "{} reads {output_start:.4} V when {pin} starts to {}, expected {}",
            run.output,
            run.edge.name(),
            level_name(run.output_before)
        );
    }
    match run.method {
        Method::OutputHeld => {
            if !leakage::on_rail(lowest, run.output_before, vdd) || !leakage::on_rail(highest, run.output_before, vdd) {
                bail!(
                    "{} leaves its {} rail ({lowest:.4} V to {highest:.4} V) while {pin} {}s; a pin of a cell with \
                     storage is measured only with its output held",
                    run.output,
                    level_name(run.output_before),
                    run.edge.name()
                );
            }
        }
        Method::OutputSwitching => {
            if !leakage::on_rail(output_end, run.output_after, vdd) {
                bail!(
                    "{} reads {output_end:.4} V at the end of the window, expected {}",
                    run.output,
                    level_name(run.output_after)
                );
            }
        }
    }

    // charge over swing
    let charge_c = -integrate(time, current, window.ramp_start_s, window.end_s);
    let swing_v = end_level - start_level;
    let capacitance_f = charge_c / swing_v;
    if !(capacitance_f > 0.0 && capacitance_f.is_finite()) {
        bail!("{pin} {} takes {charge_c:e} C over {swing_v} V, which is no capacitance", run.edge.name());
    }
    Ok(Measured {
        charge_c,
        swing_v,
        capacitance_f,
        ramp_points,
        settle_points,
        output_v: [output_start, output_end],
        output_extremes_v: [lowest, highest],
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::cell::Cell;

    const STEPPING: Stepping = Stepping { step_s: 20e-9, edge_s: 0.1e-9 };

    fn model(name: &str) -> Model {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("cells/{name}.toml"));
        Model::new(&Cell::read(&path).unwrap()).unwrap()
    }

    /// An inverter's A rising from power-up: one vector, ramp at 20 ns, equal steps on the ramp
    /// and on the settling.
    fn inverter_waves(model: &Model, ramp_steps: usize, settle_steps: usize) -> (Run<'_>, Waves) {
        let choice = choose(model, "A", Edge::Rise).unwrap();
        let run = Run::new(model, &choice).unwrap();
        let window = run.window(STEPPING);
        let mut time: Vec<f64> = (0..=40).map(|index| window.ramp_start_s * index as f64 / 40.0).collect();
        time.extend((1..=ramp_steps).map(|index| window.ramp_start_s + RAMP_S * index as f64 / ramp_steps as f64));
        time.extend((1..=settle_steps).map(|index| window.ramp_end_s + SETTLE_S * index as f64 / settle_steps as f64));
        // current drawn evenly over the ramp, 3.6 fC in all
        let current: Vec<f64> = time
            .iter()
            .map(|&t| if t > window.ramp_start_s && t < window.ramp_end_s { -3.6e-15 / RAMP_S } else { 0.0 })
            .collect();
        let pin_v: Vec<f64> = time.iter().map(|&t| (1.8 * (t - window.ramp_start_s) / RAMP_S).clamp(0.0, 1.8)).collect();
        let output_v: Vec<f64> = pin_v.iter().map(|v| 1.8 - v).collect();
        (run, Waves { time, current, pin_v, output_v })
    }

    #[test]
    fn inverter_ramp_gives_charge_over_swing() {
        let model = model("sky130_fd_sc_hd__inv_1");
        let (run, waves) = inverter_waves(&model, 50, 40);
        let measured = evaluate(&waves, &run, 1.8, STEPPING).unwrap();
        assert_eq!(run.method, Method::OutputSwitching);
        // the pulse's edges each lose half a step of the 50 on the ramp
        assert!((measured.capacitance_f - 2e-15 * 0.98).abs() < 1e-21, "{measured:?}");
        assert_eq!(measured.swing_v, 1.8);
        assert_eq!((measured.ramp_points, measured.settle_points), (51, 40));
        assert_eq!(measured.output_v, [1.8, 0.0]);
    }

    #[test]
    fn twenty_points_pass_nineteen_fail() {
        let model = model("sky130_fd_sc_hd__inv_1");
        let (run, waves) = inverter_waves(&model, 19, 20);
        let measured = evaluate(&waves, &run, 1.8, STEPPING).unwrap();
        assert_eq!((measured.ramp_points, measured.settle_points), (20, 20));

        let (run, waves) = inverter_waves(&model, 18, 20);
        let error = evaluate(&waves, &run, 1.8, STEPPING).unwrap_err();
        assert!(error.to_string().contains("ramp of the A rise window holds 19 time points, fewer than 20"), "{error}");
        let (run, waves) = inverter_waves(&model, 19, 19);
        let error = evaluate(&waves, &run, 1.8, STEPPING).unwrap_err();
        assert!(error.to_string().contains("settling of the A rise window holds 19 time points"), "{error}");
    }

    #[test]
    fn garbled_or_short_windows_fail() {
        let model = model("sky130_fd_sc_hd__inv_1");
        let (run, waves) = inverter_waves(&model, 50, 40);

        let mut ends_early = waves.clone();
        for wave in [&mut ends_early.time, &mut ends_early.current, &mut ends_early.pin_v, &mut ends_early.output_v] {
            wave.truncate(wave.len() - 10);
        }
        let error = evaluate(&ends_early, &run, 1.8, STEPPING).unwrap_err();
        assert!(error.to_string().contains("not the window"), "{error}");

        let mut backwards = waves.clone();
        backwards.time.swap(50, 51);
        let error = evaluate(&backwards, &run, 1.8, STEPPING).unwrap_err();
        assert!(error.to_string().contains("does not rise"), "{error}");

        let mut short = waves.clone();
        short.current.pop();
        let error = evaluate(&short, &run, 1.8, STEPPING).unwrap_err();
        assert!(error.to_string().contains("samples against"), "{error}");

        let mut not_a_number = waves.clone();
        not_a_number.current[60] = f64::NAN;
        assert!(evaluate(&not_a_number, &run, 1.8, STEPPING).is_err());

        let mut half_swing = waves.clone();
        half_swing.pin_v.iter_mut().for_each(|value| *value *= 0.5);
        let error = evaluate(&half_swing, &run, 1.8, STEPPING).unwrap_err();
        assert!(error.to_string().contains("not from 0 V to 1.8 V"), "{error}");

        let no_charge = Waves { current: vec![0.0; waves.time.len()], ..waves.clone() };
        let error = evaluate(&no_charge, &run, 1.8, STEPPING).unwrap_err();
        assert!(error.to_string().contains("no capacitance"), "{error}");

        let empty = Waves { time: vec![0.0], current: vec![0.0], pin_v: vec![0.0], output_v: vec![1.8] };
        assert!(evaluate(&empty, &run, 1.8, STEPPING).is_err());
    }

    #[test]
    fn switching_output_must_reach_its_rail() {
        let model = model("sky130_fd_sc_hd__inv_1");
        let (run, mut waves) = inverter_waves(&model, 50, 40);
        let last = waves.output_v.len() - 1;
        waves.output_v[last] = 0.19;
        let error = evaluate(&waves, &run, 1.8, STEPPING).unwrap_err();
        assert!(error.to_string().contains("expected low"), "{error}");
    }

    #[test]
    fn held_output_leaving_its_rail_fails() {
        let model = model("sky130_fd_sc_hd__inv_1");
        let (mut run, mut waves) = inverter_waves(&model, 50, 40);
        run.method = Method::OutputHeld;
        let error = evaluate(&waves, &run, 1.8, STEPPING).unwrap_err();
        assert!(error.to_string().contains("leaves its high rail"), "{error}");

        // a dip to 1.62 V stays within 10 %, to 1.619 V leaves it
        waves.output_v = vec![1.8; waves.time.len()];
        waves.output_v[60] = 1.62;
        assert!(evaluate(&waves, &run, 1.8, STEPPING).is_ok());
        waves.output_v[60] = 1.619;
        assert!(evaluate(&waves, &run, 1.8, STEPPING).is_err());

        // a rise to 0.18 V stays on the low rail, to 0.181 V leaves it
        run.output_before = false;
        waves.output_v = vec![0.0; waves.time.len()];
        waves.output_v[70] = 0.18;
        assert!(evaluate(&waves, &run, 1.8, STEPPING).is_ok());
        waves.output_v[70] = 0.181;
        let error = evaluate(&waves, &run, 1.8, STEPPING).unwrap_err();
        assert!(error.to_string().contains("leaves its low rail (0.0000 V to 0.1810 V)"), "{error}");
    }

    #[test]
    fn integral_takes_partial_steps() {
        let time = [0.0, 1.0, 2.0, 3.0];
        let wave = [0.0, 2.0, 2.0, 0.0];
        assert!((integrate(&time, &wave, 0.0, 3.0) - 4.0).abs() < 1e-12);
        assert!((integrate(&time, &wave, 0.5, 2.5) - (0.75 + 2.0 + 0.75)).abs() < 1e-12);
        assert_eq!(integrate(&time, &wave, 4.0, 5.0), 0.0);
    }

    #[test]
    fn ramp_follows_the_sequence_one_step_later() {
        let model = model("sky130_fd_sc_hd__dlxtp_1");
        let choice = choose(&model, "GATE", Edge::Fall).unwrap();
        let run = Run::new(&model, &choice).unwrap();
        assert_eq!(run.sequence, vec![vec![false, false], vec![false, true]]);
        let waves = waveforms(&run, 1.8, STEPPING);
        assert_eq!(waves[0], vec![(0.0, 0.0), (20e-9, 0.0), (61e-9, 0.0)]);
        let gate: Vec<(f64, f64)> = waves[1].clone();
        let expected = [(0.0, 0.0), (20e-9, 0.0), (20.1e-9, 1.8), (40e-9, 1.8), (41e-9, 0.0), (61e-9, 0.0)];
        assert_eq!(gate.len(), expected.len(), "{gate:?}");
        for ((time, level), (want_time, want_level)) in gate.iter().zip(expected) {
            assert!((time - want_time).abs() < 1e-18 && *level == want_level, "{gate:?}");
        }
        let commands = commands(&run, 1.8, STEPPING);
        assert!(commands.last().unwrap().starts_with("tran 2e-11 6.1"), "{commands:?}");
        assert!(commands[1].starts_with("alter @vin_gate[pwl] = [ 0e0 0 2e-8 0 2.01e-8 1.8 4e-8 1.8 4.1"), "{commands:?}");
    }

    #[test]
    fn switching_method_is_refused_for_a_cell_with_storage() {
        let model = model("sky130_fd_sc_hd__dlxtp_1");
        let mut choice = choose(&model, "D", Edge::Rise).unwrap();
        choice.method = Method::OutputSwitching;
        let error = Run::new(&model, &choice).unwrap_err();
        assert!(error.to_string().contains("measured with its output held"), "{error}");
    }
}
