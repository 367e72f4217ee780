// ----------------------------------------------------------------------
// device_map.rs  Kit instances paired with extracted devices
// ----------------------------------------------------------------------

use std::fmt;

use anyhow::{bail, Context, Result};

use super::netlist::{spice_number, terminals, Subcircuit, Transistor, INSTANCE_SCALE_M};
use crate::wpe::shift::Shift;

/// Largest relative difference between two widths or lengths of the same size.
pub const SIZE_TOLERANCE: f64 = 1e-9;

/// Largest spread of dVth among the kit instances of one twin group, in V.
pub const TWIN_TOLERANCE_V: f64 = 1e-15;

// ----------------------------------------------------------------------
// Device lines
// ----------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Side {
    Kit,
    Extracted,
}

impl Side {
    fn name(self) -> &'static str {
        match self {
            Side::Kit => "kit",
            Side::Extracted => "extracted",
        }
    }
}

/// A net's name for comparison, in lower case. Magic drops the `#` that ends the kit netlist's
/// internal nets (`a_1283_21#` is extracted as `a_1283_21`), so it is dropped here too.
fn net_key(net: &str, side: Side) -> String {
    let net = match side {
        Side::Kit => net.strip_suffix('#').unwrap_or(net),
        Side::Extracted => net,
    };
    net.to_ascii_lowercase()
}

/// What a device pairs by. Drain and source are one unordered pair.
#[derive(Debug, Clone, PartialEq)]
struct Key {
    device: String,
    width_m: f64,
    length_m: f64,
    gate: String,
    channel: [String; 2],
}

fn same_size(first: f64, second: f64) -> bool {
    (first - second).abs() <= SIZE_TOLERANCE * first.abs().max(second.abs())
}

impl Key {
    fn matches(&self, other: &Key) -> bool {
        self.device == other.device
            && self.gate == other.gate
            && self.channel == other.channel
            && same_size(self.width_m, other.width_m)
            && same_size(self.length_m, other.length_m)
    }
}

/// One transistor line, nets as written, channel nets in key order.
#[derive(Debug, Clone, PartialEq)]
struct Device {
    side: Side,
    name: String,
    device: String,
    width_m: f64,
    length_m: f64,
    gate: String,
    channel: [String; 2],
    key: Key,
}

fn micrometres(metres: f64) -> String {
    format!("{}", (metres / INSTANCE_SCALE_M * 1e6).round() / 1e6)
}

impl Device {
    fn description(&self) -> String {
        format!(
            "{} W {} um L {} um, gate {}, channel {} and {}",
            self.device,
            micrometres(self.width_m),
            micrometres(self.length_m),
            self.gate,
            self.channel[0],
            self.channel[1]
        )
    }
}

impl fmt::Display for Device {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{} {} ({})", self.side.name(), self.name, self.description())
    }
}

/// `X6 Q a_1283_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ... w=1 l=0.15`: drain, gate, source
/// and body, the device subcircuit, then parameters.
fn read_device(line: &str, side: Side) -> Result<Device> {
    let [name, drain, gate, source, _body, device] = terminals(line)?;

    let mut width_m = None;
    let mut length_m = None;
    for word in line.split_whitespace().skip(6) {
        let Some((parameter, text)) = word.split_once('=') else {
            bail!("{word} follows the parameters");
        };
        let value = spice_number(text).with_context(|| format!("parameter {parameter}"))?;
        match parameter.to_ascii_lowercase().as_str() {
            "w" => width_m = Some(value * INSTANCE_SCALE_M),
            "l" => length_m = Some(value * INSTANCE_SCALE_M),

            // A multiplied device would stand for several twins in one line
            "m" | "mult" | "nf" if value != 1.0 => bail!("{parameter}={text} is not a single device"),
            _ => {}
        }
    }
    let width_m = width_m.context("no w")?;
    let length_m = length_m.context("no l")?;
    if width_m <= 0.0 || length_m <= 0.0 {
        bail!("w and l must be positive");
    }

    let mut channel = [drain.to_string(), source.to_string()];
    channel.sort_by_key(|net| net_key(net, side));
    let key = Key {
        device: device.to_ascii_lowercase(),
        width_m,
        length_m,
        gate: net_key(gate, side),
        channel: [net_key(&channel[0], side), net_key(&channel[1], side)],
    };
    Ok(Device {
        side,
        name: name.to_string(),
        device: device.to_string(),
        width_m,
        length_m,
        gate: gate.to_string(),
        channel,
        key,
    })
}

fn read_devices(subcircuit: &Subcircuit, side: Side) -> Result<Vec<Device>> {
    let mut devices: Vec<Device> = Vec::new();
    for (_, line) in subcircuit.devices() {
        let device = read_device(line, side).with_context(|| {
            format!("{} netlist of {}, device line not understood: {line}", side.name(), subcircuit.name)
        })?;
        if devices.iter().any(|known| known.name.eq_ignore_ascii_case(&device.name)) {
            bail!("{} netlist of {} names {} twice", side.name(), subcircuit.name, device.name);
        }
        devices.push(device);
    }
    if devices.is_empty() {
        bail!("{} netlist of {} holds no transistor", side.name(), subcircuit.name);
    }
    Ok(devices)
}

fn names(devices: &[Device], indices: &[usize]) -> String {
    indices.iter().map(|&index| devices[index].name.as_str()).collect::<Vec<_>>().join(", ")
}

// ----------------------------------------------------------------------
// Map
// ----------------------------------------------------------------------

/// One extracted device and the kit instance it stands for. Size and nets are the extracted
/// device's own.
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub kit: String,
    pub extracted: String,
    pub device: String,
    pub width_m: f64,
    pub length_m: f64,
    pub gate: String,
    pub channel: [String; 2],
    /// Size of its twin group, 1 for a device without twins.
    pub twins: usize,
    /// Index of its key among the kit netlist's distinct keys, shared by twins.
    pub group: usize,
}

/// Every extracted device of one cell, in extracted order, with its kit instance.
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceMap {
    pub cell: String,
    pub pairs: Vec<Pair>,
}

/// Pairs the extracted devices with the plain netlist's instances. Twins (equal keys) pair as
/// a group, in netlist order, since any one of them can stand for another.
pub fn map(plain: &Subcircuit, extracted: &Subcircuit) -> Result<DeviceMap> {
    if !plain.name.eq_ignore_ascii_case(&extracted.name) {
        bail!("device map of {} was given the extracted netlist of {}", plain.name, extracted.name);
    }
    let kit = read_devices(plain, Side::Kit)?;
    let layout = read_devices(extracted, Side::Extracted)?;
    let mut problems: Vec<String> = Vec::new();

    // kit twin groups
    let mut groups: Vec<Vec<usize>> = Vec::new();
    for (index, device) in kit.iter().enumerate() {
        let matching: Vec<usize> =
            (0..groups.len()).filter(|&group| kit[groups[group][0]].key.matches(&device.key)).collect();
        match matching[..] {
            [] => groups.push(vec![index]),
            [group] => groups[group].push(index),
            _ => problems.push(format!("{device} matches kit instances of unequal keys")),
        }
    }

    // extracted devices into the groups
    let mut members: Vec<Vec<usize>> = vec![Vec::new(); groups.len()];
    for (index, device) in layout.iter().enumerate() {
        let matching: Vec<usize> =
            (0..groups.len()).filter(|&group| kit[groups[group][0]].key.matches(&device.key)).collect();
        match matching[..] {
            [] => problems.push(format!("{device} pairs with no kit instance")),
            [group] => members[group].push(index),
            _ => {
                let representatives: Vec<usize> = matching.iter().map(|&group| groups[group][0]).collect();
                problems.push(format!("{device} pairs with kit {} of unequal keys", names(&kit, &representatives)));
            }
        }
    }

    // group sizes
    for (group, instances) in groups.iter().enumerate() {
        let found = &members[group];
        if found.is_empty() {
            for &index in instances {
                problems.push(format!("{} pairs with no extracted device", kit[index]));
            }
        } else if found.len() != instances.len() {
            problems.push(format!(
                "kit {} and extracted {} ({}) are {} twins against {}",
                names(&kit, instances),
                names(&layout, found),
                kit[instances[0]].description(),
                instances.len(),
                found.len()
            ));
        }
    }
    if !problems.is_empty() {
        bail!("device map of {} is not one to one:\n  {}", plain.name, problems.join("\n  "));
    }

    // pairs in extracted order
    let mut pairs: Vec<(usize, Pair)> = Vec::new();
    for (group, instances) in groups.iter().enumerate() {
        for (&instance, &index) in instances.iter().zip(&members[group]) {
            let device = &layout[index];
            pairs.push((
                index,
                Pair {
                    kit: kit[instance].name.clone(),
                    extracted: device.name.clone(),
                    device: device.device.clone(),
                    width_m: device.width_m,
                    length_m: device.length_m,
                    gate: device.gate.clone(),
                    channel: device.channel.clone(),
                    twins: instances.len(),
                    group,
                },
            ));
        }
    }
    pairs.sort_by_key(|(index, _)| *index);

    Ok(DeviceMap { cell: plain.name.clone(), pairs: pairs.into_iter().map(|(_, pair)| pair).collect() })
}

impl DeviceMap {
    pub fn devices(&self) -> usize {
        self.pairs.len()
    }

    /// Kit instance names of each group of two or more twins, groups in kit order.
    pub fn twins(&self) -> Vec<Vec<String>> {
        let mut groups: Vec<(usize, Vec<String>)> = Vec::new();
        for pair in self.pairs.iter().filter(|pair| pair.twins > 1) {
            match groups.iter_mut().find(|(group, _)| *group == pair.group) {
                Some((_, kit)) => kit.push(pair.kit.clone()),
                None => groups.push((pair.group, vec![pair.kit.clone()])),
            }
        }
        groups.sort_by_key(|(group, _)| *group);
        groups
            .into_iter()
            .map(|(_, mut kit)| {
                kit.sort_by_key(|name| (name.len(), name.clone()));
                kit
            })
            .collect()
    }

    pub fn twin_groups(&self) -> usize {
        self.twins().len()
    }

    /// The extracted devices, for reading and altering each one's delvto.
    pub fn extracted_transistors(&self) -> Vec<Transistor> {
        self.pairs
            .iter()
            .map(|pair| Transistor {
                name: pair.extracted.clone(),
                device: pair.device.clone(),
                width_m: pair.width_m,
                length_m: pair.length_m,
            })
            .collect()
    }

    /// One shift for each extracted device, carrying the dVth of its kit instance. Every kit
    /// instance needs exactly one shift, and twins must carry the same dVth.
    pub fn extracted_shifts(&self, shifts: &[Shift]) -> Result<Vec<Shift>> {
        for shift in shifts {
            if !self.pairs.iter().any(|pair| pair.kit.eq_ignore_ascii_case(&shift.transistor)) {
                bail!("a shift is given for {} {}, which the kit netlist lacks", self.cell, shift.transistor);
            }
        }

        // each kit instance's shift
        let mut kit: Vec<&Shift> = Vec::new();
        for pair in &self.pairs {
            let mut given = shifts.iter().filter(|shift| shift.transistor.eq_ignore_ascii_case(&pair.kit));
            let Some(shift) = given.next() else {
                bail!("no shift is given for kit {} {} ({}, paired with extracted {})", self.cell, pair.kit, pair.device, pair.extracted);
            };
            if given.next().is_some() {
                bail!("kit {} {} is given more than one shift", self.cell, pair.kit);
            }
            if !shift.device.eq_ignore_ascii_case(&pair.device) {
                bail!("the shift of kit {} {} is for {}, but the instance is a {}", self.cell, pair.kit, shift.device, pair.device);
            }
            if !shift.dvth_v.is_finite() {
                bail!("the shift of kit {} {} is {} V, not a finite number", self.cell, pair.kit, shift.dvth_v);
            }
            kit.push(shift);
        }

        // one shift for each twin group
        let mut extracted = Vec::new();
        for pair in &self.pairs {
            let twins: Vec<usize> = (0..self.pairs.len()).filter(|&index| self.pairs[index].group == pair.group).collect();
            let low = twins.iter().map(|&index| kit[index].dvth_v).fold(f64::INFINITY, f64::min);
            let high = twins.iter().map(|&index| kit[index].dvth_v).fold(f64::NEG_INFINITY, f64::max);
            if high - low > TWIN_TOLERANCE_V {
                let given: Vec<String> = twins
                    .iter()
                    .map(|&index| format!("{} {:e} V", self.pairs[index].kit, kit[index].dvth_v))
                    .collect();
                let layout: Vec<&str> = twins.iter().map(|&index| self.pairs[index].extracted.as_str()).collect();
                bail!(
                    "kit twins of {} carry different shifts ({}), so extracted twins {} cannot be told apart",
                    self.cell,
                    given.join(", "),
                    layout.join(", ")
                );
            }
            let source = kit[twins[0]];
            extracted.push(Shift {
                transistor: pair.extracted.clone(),
                device: source.device.clone(),
                polarity: source.polarity,
                dvth_v: source.dvth_v,
            });
        }
        Ok(extracted)
    }

    pub fn summary(&self) -> String {
        let twins = self.twins();
        let listed = match twins.len() {
            0 => String::new(),
            _ => {
                let groups: Vec<String> = twins.iter().map(|group| group.join(" ")).collect();
                format!(" (kit {})", groups.join(", "))
            }
        };
        let groups = match twins.len() {
            1 => "1 twin group".to_string(),
            count => format!("{count} twin groups"),
        };
        format!(
            "{}: device map pairs {} extracted devices one to one with {} kit instances, {groups}{listed}",
            self.cell,
            self.devices(),
            self.devices()
        )
    }
}

// ----------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::netlist::find_subcircuit;
    use crate::wpe::scenario::Polarity;

    const KIT: &str = ".subckt demo_2 A VGND VNB VPB VPWR Y\n\
X0 VGND A Y# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
X1 Y# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
X2 VPWR A Y# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
.ends\n";

    const LAYOUT: &str = ".subckt demo_2 A VGND VNB VPB VPWR Y\n\
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15\n\
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15\n\
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15\n\
Cw0 A VGND 4.768e-17\n\
.ends demo_2\n";

    fn device(line: &str, side: Side) -> Device {
        read_device(line, side).unwrap()
    }

    fn demo(kit: &str, layout: &str) -> Result<DeviceMap> {
        map(&find_subcircuit(kit, "demo_2").unwrap(), &find_subcircuit(layout, "demo_2").unwrap())
    }

    fn shift(transistor: &str, device: &str, dvth_v: f64) -> Shift {
        Shift { transistor: transistor.into(), device: device.into(), polarity: Polarity::of(device).unwrap(), dvth_v }
    }

    fn kit_shifts(dvth: [f64; 3]) -> Vec<Shift> {
        vec![
            shift("X0", "sky130_fd_pr__nfet_01v8", dvth[0]),
            shift("X1", "sky130_fd_pr__nfet_01v8", dvth[1]),
            shift("X2", "sky130_fd_pr__pfet_01v8_hvt", dvth[2]),
        ]
    }

    // ------------------------------------------------------------------
    // Key and net names
    // ------------------------------------------------------------------

    #[test]
    fn kit_hash_is_dropped_and_case_ignored() {
        assert_eq!(net_key("a_1283_21#", Side::Kit), "a_1283_21");
        assert_eq!(net_key("A_1283_21", Side::Extracted), "a_1283_21");
        assert_eq!(net_key("Q", Side::Kit), "q");
        assert_eq!(net_key("a_1283_21#", Side::Extracted), "a_1283_21#");
        assert_eq!(net_key("a_1#2#", Side::Kit), "a_1#2");

        let kit = device("X19 VPWR a_1283_21# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u", Side::Kit);
        let layout = device("X6 Q A_1283_21 vpwr VPB SKY130_FD_PR__PFET_01V8_HVT w=1 l=0.15", Side::Extracted);
        assert!(kit.key.matches(&layout.key));
        let hashed = device("X6 Q a_1283_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15", Side::Extracted);
        assert!(!kit.key.matches(&hashed.key));
    }

    #[test]
    fn channel_is_unordered_and_gate_is_not() {
        let kit = device("X19 VPWR a_1283_21# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u", Side::Kit);
        for line in [
            "X6 Q a_1283_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
            "X6 VPWR a_1283_21 Q VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        ] {
            assert!(kit.key.matches(&device(line, Side::Extracted).key), "{line}");
        }
        for line in [
            "X6 a_1283_21 Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
            "X6 Q a_1283_21 VGND VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
            "X6 Q a_1283_21 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15",
            "X6 Q a_1283_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18",
        ] {
            assert!(!kit.key.matches(&device(line, Side::Extracted).key), "{line}");
        }
    }

    #[test]
    fn sizes_match_within_the_relative_tolerance() {
        let kit = device("X19 VPWR a_1283_21# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u", Side::Kit);
        let with = |width: &str| device(&format!("X6 Q a_1283_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={width} l=0.15"), Side::Extracted);
        for width in ["1.0000000005", "0.9999999995"] {
            assert!(kit.key.matches(&with(width).key), "{width}");
            assert!(with(width).key.matches(&kit.key), "{width}");
        }
        for width in ["1.000000002", "0.999999998"] {
            assert!(!kit.key.matches(&with(width).key), "{width}");
            assert!(!with(width).key.matches(&kit.key), "{width}");
        }
    }

    #[test]
    fn unreadable_device_lines_fail() {
        for (line, expected) in [
            ("X6 Q a_1283_21 VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15", "drain, gate"),
            ("X6 Q a_1283_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1x l=0.15", "parameter w"),
            ("X6 Q a_1283_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 0.15", "follows the parameters"),
            ("X6 Q a_1283_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1", "no l"),
            ("X6 Q a_1283_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0 l=0.15", "positive"),
            ("X6 Q a_1283_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2", "not a single device"),
            ("X6 Q a_1283_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=2", "not a single device"),
        ] {
            let error = format!("{:#}", read_device(line, Side::Extracted).unwrap_err());
            assert!(error.contains(expected), "{line}: {error}");
        }
        assert!(read_device("X6 Q a_1283_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1", Side::Extracted).is_ok());
    }

    // ------------------------------------------------------------------
    // Map and shifts
    // ------------------------------------------------------------------

    #[test]
    fn twins_pair_as_a_group() {
        let map = demo(KIT, LAYOUT).unwrap();
        assert_eq!(map.devices(), 3);
        assert_eq!(map.twin_groups(), 1);
        assert_eq!(map.twins(), vec![vec!["X0".to_string(), "X1".to_string()]]);
        assert_eq!(map.pairs[0].kit, "X2");
        assert_eq!(map.pairs[0].twins, 1);
        assert_eq!([map.pairs[1].twins, map.pairs[2].twins], [2, 2]);
        assert!(map.summary().ends_with("one to one with 3 kit instances, 1 twin group (kit X0 X1)"), "{}", map.summary());
    }

    #[test]
    fn unequal_twin_counts_fail() {
        let extra = LAYOUT.replace("Cw0", "X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nCw0");
        let error = demo(KIT, &extra).unwrap_err().to_string();
        assert!(error.contains("kit X0, X1 and extracted X1, X2, X3") && error.contains("2 twins against 3"), "{error}");

        let fewer = KIT.replace("X1 Y# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n", "");
        let error = demo(&fewer, LAYOUT).unwrap_err().to_string();
        assert!(error.contains("1 twins against 2"), "{error}");
    }

    #[test]
    fn other_cell_or_repeated_name_fails() {
        let other = LAYOUT.replace("demo_2", "nokit_inv_1");
        let error = map(&find_subcircuit(KIT, "demo_2").unwrap(), &find_subcircuit(&other, "nokit_inv_1").unwrap())
            .unwrap_err()
            .to_string();
        assert!(error.contains("nokit_inv_1"), "{error}");

        let repeated = LAYOUT.replace("X2 VGND", "X1 VGND");
        let error = demo(KIT, &repeated).unwrap_err().to_string();
        assert!(error.contains("names X1 twice"), "{error}");
    }

    #[test]
    fn twin_shifts_within_the_tolerance() {
        let map = demo(KIT, LAYOUT).unwrap();
        let shifts = map.extracted_shifts(&kit_shifts([0.015, 0.015 + 0.5e-15, 0.045])).unwrap();
        let names: Vec<&str> = shifts.iter().map(|shift| shift.transistor.as_str()).collect();
        assert_eq!(names, ["X0", "X1", "X2"]);
        assert_eq!(shifts[0].dvth_v, 0.045);
        assert_eq!(shifts[0].polarity, Polarity::Pmos);
        assert_eq!(shifts[1].dvth_v, shifts[2].dvth_v);
        assert_eq!(shifts[1].device, "sky130_fd_pr__nfet_01v8");
    }

    #[test]
    fn twin_shifts_just_past_the_tolerance_fail() {
        let map = demo(KIT, LAYOUT).unwrap();
        for dvth in [[0.015, 0.015 + 2e-15, 0.045], [0.015 + 2e-15, 0.015, 0.045]] {
            let error = map.extracted_shifts(&kit_shifts(dvth)).unwrap_err().to_string();
            assert!(error.contains("X0 ") && error.contains("X1 ") && error.contains("cannot be told apart"), "{error}");
        }
        let error = map.extracted_shifts(&kit_shifts([0.015, f64::NAN, 0.045])).unwrap_err().to_string();
        assert!(error.contains("X1 is NaN V"), "{error}");
    }

    #[test]
    fn missing_repeated_or_unknown_shift_fails() {
        let map = demo(KIT, LAYOUT).unwrap();
        let mut shifts = kit_shifts([0.015, 0.015, 0.045]);
        shifts.remove(2);
        let error = map.extracted_shifts(&shifts).unwrap_err().to_string();
        assert!(error.contains("no shift is given for kit demo_2 X2"), "{error}");

        let mut shifts = kit_shifts([0.015, 0.015, 0.045]);
        shifts.push(shift("X9", "sky130_fd_pr__nfet_01v8", 0.015));
        let error = map.extracted_shifts(&shifts).unwrap_err().to_string();
        assert!(error.contains("X9, which the kit netlist lacks"), "{error}");

        let mut shifts = kit_shifts([0.015, 0.015, 0.045]);
        shifts.push(shift("x2", "sky130_fd_pr__pfet_01v8_hvt", 0.045));
        let error = map.extracted_shifts(&shifts).unwrap_err().to_string();
        assert!(error.contains("more than one shift"), "{error}");

        let mut shifts = kit_shifts([0.015, 0.015, 0.045]);
        shifts[2].device = "sky130_fd_pr__pfet_01v8".into();
        let error = map.extracted_shifts(&shifts).unwrap_err().to_string();
        assert!(error.contains("is for sky130_fd_pr__pfet_01v8"), "{error}");
    }
}
