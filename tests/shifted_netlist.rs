// ----------------------------------------------------------------------
// shifted_netlist.rs  Shifted netlist against the altered circuit
// ----------------------------------------------------------------------

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use alder_leak::characterise::{read_extracted, SPICEINIT};
use alder_leak::check::timed_paths::spice::read_columns;
use alder_leak::report::batch;
use alder_leak::report::direct_runs::{MODELS, NETLIST};
use alder_leak::report::text::kit_file;
use alder_leak::spice::device_map;
use alder_leak::spice::netlist;
use alder_leak::spice::session::Session;
use alder_leak::timing::waveform::Wave;
use alder_leak::wpe::scenario::Scenario;
use alder_leak::wpe::shift::{self, Applied, READ_BACK_TOLERANCE_V};
use alder_leak::wpe::shifted::{self, Delvto, DEVICES};

const CELL: &str = "sky130_fd_sc_hd__inv_1";
const SCENARIO: &str = "scenarios/wpe_p3.toml";
const EXTRACTED: &str = "tests/fixtures/extracted/sky130_fd_sc_hd__inv_1.spice";

/// Largest difference between the two routes' 50 % crossings, in s.
const CROSSING_TOLERANCE_S: f64 = 1e-15;

fn root(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

fn tool(arguments: &[&str]) {
    let output = Command::new(env!("CARGO_BIN_EXE_alder-leak")).args(arguments).current_dir(env!("CARGO_MANIFEST_DIR")).output().unwrap();
    assert!(output.status.success(), "alder-leak {arguments:?}: {}", String::from_utf8_lossy(&output.stderr));
}

// ----------------------------------------------------------------------
// Derived subcircuits of the kit
// ----------------------------------------------------------------------

#[test]
fn derived_subcircuits_differ_from_the_kit_in_three_lines() {
    let library = kit_file(&None, MODELS).unwrap();
    let (text, derived) = shifted::devices_file(&library, "tt", &DEVICES).unwrap();
    assert_eq!(derived.len(), 3);
    for (kit, made) in &derived {
        // the subcircuit line, the transistor's delvto line and .ends
        assert_eq!(made.changed.len(), 3, "{}: {:?}", made.name, made.changed);
        assert_eq!(made.text.lines().count(), kit.lines.len());
        assert!(text.contains(&made.text));
        assert!(made.text.lines().next().unwrap().ends_with(" dvth=0"), "{}", made.name);
    }

    // nfet and hvt pfet from the continuous models, special_nfet from the corner's own file
    let (nfet, pfet, special) = (&derived[0], &derived[1], &derived[2]);
    assert!(nfet.0.path.ends_with("continuous/models_fet.spice"), "{}", nfet.0.path.display());
    assert!(pfet.0.path.ends_with("continuous/models_fet.spice"), "{}", pfet.0.path.display());
    assert!(special.0.path.ends_with("sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"), "{}", special.0.path.display());
    assert!(matches!(&nfet.1.delvto, Delvto::Added { kit } if kit.starts_with("swx_vth*")), "{:?}", nfet.1.delvto);
    assert!(matches!(&pfet.1.delvto, Delvto::Added { kit } if kit.contains("sw_vth0_sky130_fd_pr__pfet_01v8_hvt")), "{:?}", pfet.1.delvto);
    assert_eq!(special.1.delvto, Delvto::Given);
    assert!(text.contains("delvto = {dvth}\n"));
}

// ----------------------------------------------------------------------
// Hand check: inv_1 under wpe_p3, a 0.2 ns ramp into 5 fF, both routes
// ----------------------------------------------------------------------

fn deck(title: &str, models: &Path, includes: &[&Path], control: &str) -> String {
    let includes: Vec<String> = includes.iter().map(|path| format!(".include \"{}\"", path.display())).collect();
    format!(
        "* inv_1 under wpe_p3, {title}\n\
.lib \"{}\" tt\n\
{}\n\
.options gmin=1e-15\n\
.temp 25\n\
Vvpwr vpwr 0 1.8\n\
Vvpb vpb 0 1.8\n\
Vvgnd vgnd 0 0\n\
Vvnb vnb 0 0\n\
Vin a 0 pwl(0 0 1n 0 1.2n 1.8 3n 1.8 3.2n 0)\n\
X1 a vgnd vnb vpb vpwr y {CELL}\n\
Cload y 0 5f\n\
{control}\
.end\n",
        models.display(),
        includes.join("\n")
    )
}

const TRANSIENT: &str = "tran 1p 5n";

/// Output fall and rise crossings of 0.9 V, the input's 50 % at 1.1 ns and 3.1 ns.
fn crossings(time: &[f64], output: &[f64]) -> (f64, f64) {
    let wave = Wave::new(time, output).unwrap();
    (wave.crossing(0.9, false, 1.0e-9, 3.0e-9).unwrap(), wave.crossing(0.9, true, 3.0e-9, 5.0e-9).unwrap())
}

struct Batch {
    delvto: Vec<f64>,
    crossings: (f64, f64),
}

/// The shifted netlist in an ngspice -b run: each device's delvto and the output's crossings.
fn batch_run(folder: &Path, text: &str, parameters: &[String]) -> Batch {
    let log = batch::run(folder, "shifted", text, &["wave.txt".to_string()]).unwrap_or_else(|error| panic!("{error:#}"));
    let delvto = (0..parameters.len())
        .map(|index| {
            let name = format!("delvto{index} = ");
            let line = log.iter().find(|line| line.starts_with(&name)).unwrap_or_else(|| panic!("no {name} in {log:?}"));
            line[name.len()..].trim().parse::<f64>().unwrap()
        })
        .collect();
    let columns = read_columns(&std::fs::read_to_string(folder.join("wave.txt")).unwrap()).unwrap();
    Batch { delvto, crossings: crossings(&columns["time"], &columns["v(y)"]) }
}

#[test]
fn shifted_netlist_crosses_with_the_altered_circuit() {
    let folder = common::scratch("shifted_netlist", "hand_check");
    let models = common::kit_models(&folder.join("models"));

    // the files as make writes them
    let devices = folder.join("devices.spice");
    let cell_netlist = folder.join(format!("wpe_p3/{CELL}.spice"));
    tool(&["shifted-netlist", "devices", "--output", devices.to_str().unwrap()]);
    tool(&[
        "shifted-netlist",
        "cell",
        "--scenario",
        SCENARIO,
        "--extracted",
        EXTRACTED,
        "--output",
        cell_netlist.to_str().unwrap(),
    ]);

    // the characteriser's shifts of the extracted devices
    let scenario = Scenario::read(&root(SCENARIO)).unwrap();
    let plain = netlist::read_subcircuit(&kit_file(&None, NETLIST).unwrap(), CELL).unwrap();
    let extracted = read_extracted(&root(EXTRACTED), &plain).unwrap();
    let map = device_map::map(&plain, &extracted).unwrap();
    let shifts = map.extracted_shifts(&shift::shifts(&scenario, CELL, &plain.transistors().unwrap()).unwrap()).unwrap();
    let transistors = map.extracted_transistors();
    let parameters: Vec<String> = transistors.iter().map(|item| shift::parameter("x1", &item.name, &item.device)).collect();

    // ngspice -b on the shifted netlist, beside the altered circuit in libngspice
    let mut control = String::from(".control\nset numdgt=17\nset wr_singlescale\nset wr_vecnames\n");
    for (index, parameter) in parameters.iter().enumerate() {
        control.push_str(&format!("let delvto{index} = {parameter}\nprint delvto{index}\n"));
    }
    control.push_str(&format!("{TRANSIENT}\nwrdata wave.txt v(y)\n.endc\n"));
    let shifted_deck = deck("shifted netlist", &models, &[&devices, &cell_netlist], &control);
    let altered_deck = deck("altered circuit", &models, &[&root(EXTRACTED)], "");
    let batch_folder = folder.join("batch");

    let (batch, nominal, altered, applied) = std::thread::scope(|scope| {
        let batch = scope.spawn(|| batch_run(&batch_folder, &shifted_deck, &parameters));

        let mut session = Session::start(&folder.join("session"), SPICEINIT).unwrap();
        session.load(&altered_deck).unwrap();
        let nominals = shift::nominals(&mut session, "x1", &transistors).unwrap();
        let run = |session: &mut Session| {
            session.command(TRANSIENT).unwrap();
            crossings(&session.vector("time").unwrap(), &session.vector("y").unwrap())
        };
        let nominal = run(&mut session);
        let applied: Vec<Applied> = shift::apply(&mut session, "x1", &shifts, &nominals).unwrap();
        let altered = run(&mut session);
        (batch.join().unwrap(), nominal, altered, applied)
    });

    // delvto: X0 nfet 0 + 15.008 mV, X1 hvt pfet -14.000 mV - 45.087 mV = -59.087 mV
    assert_eq!(applied.len(), 2);
    assert!((applied[0].delvto_v - 0.015008).abs() < 0.5e-6, "{applied:?}");
    assert!((applied[1].delvto_v - (-0.059087)).abs() < 0.5e-6, "{applied:?}");
    for ((item, from_batch), parameter) in applied.iter().zip(&batch.delvto).zip(&parameters) {
        assert_eq!(&item.parameter, parameter);
        assert!(
            (from_batch - item.delvto_v).abs() <= READ_BACK_TOLERANCE_V,
            "{}: {from_batch:e} V in the shifted netlist, {:e} V altered",
            item.parameter,
            item.delvto_v
        );
    }

    // crossings: the shift moves each edge by more than 1 ps (+1.79 ps and +5.70 ps when written),
    // and the two routes agree within 1 fs
    let (fall, rise) = altered;
    assert!(fall - nominal.0 > 1e-12 && rise - nominal.1 > 1e-12, "nominal {nominal:?}, altered {altered:?}");
    for (what, from_batch, from_session) in [("fall", batch.crossings.0, fall), ("rise", batch.crossings.1, rise)] {
        assert!(
            (from_batch - from_session).abs() <= CROSSING_TOLERANCE_S,
            "output {what}: {from_batch:e} s in the shifted netlist, {from_session:e} s altered"
        );
    }
    eprintln!(
        "inv_1 wpe_p3: fall {:.6} ps / {:.6} ps, rise {:.6} ps / {:.6} ps (shifted netlist / altered), \
         differences {:.1e} s and {:.1e} s, nominal {:.6} ps and {:.6} ps",
        batch.crossings.0 * 1e12,
        fall * 1e12,
        batch.crossings.1 * 1e12,
        rise * 1e12,
        batch.crossings.0 - fall,
        batch.crossings.1 - rise,
        nominal.0 * 1e12,
        nominal.1 * 1e12
    );
}
