use std::collections::BTreeMap;
use std::ffi::OsStr;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

mod common;
use common::stage;

use pemrf_sizing::description::Description;
use pemrf_sizing::netlist::{Netlist, Wave};
use pemrf_sizing::networks::{Design, Feed, Network, Stage};
use pemrf_sizing::sizing::size;
use pemrf_sizing::spice::{crossings, include_file, spice_netlist, turned_to_crossing, Control};
use pemrf_sizing::{Figures, SimpleSwitch};

/// Largest relative difference of an ngspice figure from the crate's value.
const LIMIT: f64 = 0.01;

/// Largest relative change of a figure from the period before the last.
const SETTLED: f64 = 1e-3;

const DECK: &str = "class_e.sp";
const INCLUDE: &str = "network.inc";
const DECKS: &str = concat!(
    env!("CARGO_MANIFEST_DIR"),
    "/../../tests/cases/sizing/ngspice"
);

const FIGURES: [&str; 3] = ["pout", "efficiency", "vpeak"];
const FAILURES: [&str; 4] = ["error", "fatal", "aborted", "timestep too small"];

/// The full path of `program` in a PATH-like list of folders.
fn locate(program: &str, path: Option<&OsStr>) -> Result<PathBuf, String> {
    let folders = path.ok_or_else(|| format!("{program} is not on PATH (PATH is not set)"))?;
    std::env::split_paths(folders)
        .map(|folder| folder.join(program))
        .find(|candidate| candidate.is_file())
        .ok_or_else(|| format!("{program} is not on PATH"))
}

/// The figures `names` of an ngspice log, each printed exactly once as `name = number`.
fn read_figures(log: &str, names: &[&str]) -> Result<BTreeMap<String, f64>, String> {
    for line in log.lines() {
        let lower = line.to_lowercase();
        if FAILURES.iter().any(|word| lower.contains(word)) {
            return Err(format!("ngspice reported a failure: {}", line.trim()));
        }
    }
    let mut figures = BTreeMap::new();
    for line in log.lines() {
        let Some((name, value)) = line.split_once('=') else {
            continue;
        };
        let name = name.trim();
        if !names.contains(&name) {
            continue;
        }
        let value: f64 = value
            .trim()
            .parse()
            .map_err(|_| format!("figure {name} is not a number: '{}'", value.trim()))?;
        if !value.is_finite() {
            return Err(format!("figure {name} is not a finite number ({value})"));
        }
        if figures.insert(name.to_string(), value).is_some() {
            return Err(format!("figure {name} is printed more than once"));
        }
    }
    if let Some(missing) = names.iter().find(|name| !figures.contains_key(**name)) {
        return Err(format!("ngspice printed no figure {missing}"));
    }
    Ok(figures)
}

/// |other - reference| / |reference|, where the reference is the crate's value.
fn relative_difference(reference: f64, other: f64) -> Result<f64, String> {
    if !(reference.is_finite() && reference != 0.0 && other.is_finite()) {
        return Err(format!("cannot compare {other} against {reference}"));
    }
    Ok((other - reference).abs() / reference.abs())
}

fn within(name: &str, reference: f64, other: f64, limit: f64) -> Result<f64, String> {
    let difference = relative_difference(reference, other).map_err(|e| format!("{name}: {e}"))?;
    if difference > limit {
        return Err(format!(
            "{name}: {other:.6e} differs from {reference:.6e} by {:.3} %, more than {:.3} %",
            100.0 * difference,
            100.0 * limit
        ));
    }
    Ok(difference)
}

/// The figures of the last period, once each has settled against the period before.
fn settled_figures(log: &str) -> Result<BTreeMap<String, f64>, String> {
    let before: Vec<String> = FIGURES
        .iter()
        .map(|name| format!("{name}_before"))
        .collect();
    let mut names = FIGURES.to_vec();
    names.extend(before.iter().map(String::as_str));
    let mut figures = read_figures(log, &names)?;
    for (name, previous) in FIGURES.iter().zip(&before) {
        within(name, figures[*name], figures[previous], SETTLED)
            .map_err(|e| format!("ngspice has not settled against the period before, {e}"))?;
    }
    figures.retain(|name, _| FIGURES.contains(&name.as_str()));
    Ok(figures)
}

fn run_ngspice(folder: &Path, deck: &str) -> Result<String, String> {
    let program = locate("ngspice", std::env::var_os("PATH").as_deref())?;
    let output = Command::new(program)
        .args(["-b", "-n", deck])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| format!("ngspice did not start: {e}"))?;
    let log = format!(
        "{}\n{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    if !output.status.success() {
        let lines: Vec<&str> = log
            .lines()
            .map(str::trim)
            .filter(|l| !l.is_empty())
            .collect();
        let first = lines
            .iter()
            .position(|line| line.to_lowercase().contains("error"))
            .unwrap_or(lines.len().saturating_sub(3));
        let end = lines.len().min(first + 3);
        return Err(format!(
            "ngspice ended with {}: {}",
            output.status,
            lines[first..end].join(" | ")
        ));
    }
    Ok(log)
}

/// Runs a copy of `deck` with `include` in a temporary folder.
fn simulate(deck: &str, include: &str) -> Result<BTreeMap<String, f64>, String> {
    let folder = tempfile::tempdir().map_err(|e| e.to_string())?;
    let source = Path::new(DECKS).join(deck);
    std::fs::copy(&source, folder.path().join(deck))
        .map_err(|e| format!("cannot copy the deck {}: {e}", source.display()))?;
    std::fs::write(folder.path().join(INCLUDE), include).map_err(|e| e.to_string())?;
    let log = run_ngspice(folder.path(), deck)?;
    settled_figures(&log)
}

/// Prints every figure of both simulations and fails on those past the limit.
fn compare(case: &str, figures: &Figures, spice: &BTreeMap<String, f64>) {
    let rows = [
        ("output power (W)", figures.output_power, spice["pout"]),
        (
            "drain efficiency",
            figures.drain_efficiency,
            spice["efficiency"],
        ),
        (
            "peak switch voltage (V)",
            figures.peak_switch_voltage,
            spice["vpeak"],
        ),
    ];
    let mut failures = Vec::new();
    for (name, crate_value, spice_value) in rows {
        match within(name, crate_value, spice_value, LIMIT) {
            Ok(difference) => println!(
                "{case}: {name} crate {crate_value:.6e} ngspice {spice_value:.6e} \
                 difference {:.4} %",
                100.0 * difference
            ),
            Err(message) => {
                println!("{case}: {message}");
                failures.push(message);
            }
        }
    }
    assert!(failures.is_empty(), "{case}: {}", failures.join("; "));
}

const DESIGN: Design = Design {
    frequency: 2.4e9,
    load: 50.0,
    supply: 0.8,
};

fn simple_switch(on_resistance: f64, duty_deg: f64) -> SimpleSwitch {
    SimpleSwitch {
        on_resistance,
        off_resistance: 1e4,
        duty_deg,
        transition_deg: 0.0,
    }
}

fn finite_feed(q: f64) {
    let started = Instant::now();
    let network = Network::LTypeFilter {
        q,
        feed: Feed::Inductance(20.0),
    };
    let switch = simple_switch(2.0, 180.0);
    let sized = network.size(&DESIGN, &switch).expect("sizing");
    let table = switch.conductance().unwrap();
    let analysis = network
        .analysis(&DESIGN, &table, sized.free[0], sized.free[1])
        .unwrap();
    let include = include_file(&analysis, &switch, &Control::Pulse).unwrap();
    let spice = simulate(DECK, &include).unwrap_or_else(|e| panic!("{e}"));
    let case = format!("finite feed, Q {q}");
    println!(
        "{case}: c {:.6} l {:.6} after {} iterations, {:.2} s",
        sized.free[0],
        sized.free[1],
        sized.iterations,
        started.elapsed().as_secs_f64()
    );
    compare(&case, &sized.figures(), &spice);
}

#[test]
fn finite_feed_at_q_2() {
    finite_feed(2.0);
}

#[test]
fn finite_feed_at_q_5() {
    finite_feed(5.0);
}

/// The MIM capacitance and the excess inductance.
fn size_stage(stage: &Stage, switch: &SimpleSwitch) -> [f64; 2] {
    let table = switch.conductance().unwrap();
    let family = |free: [f64; 2]| stage.analysis(&table, free[0], free[1]);
    size(&family, [0.3e-12, 2e-9])
        .expect("sizing the stage")
        .free
}

#[test]
fn stage_with_spiral_ends_as_nodes() {
    let started = Instant::now();
    let stage = stage(DESIGN.supply, 0.0, &[]);
    let switch = simple_switch(6.0, 180.0);
    let [mim, excess] = size_stage(&stage, &switch);
    let analysis = stage
        .analysis(&switch.conductance().unwrap(), mim, excess)
        .unwrap();
    let figures = analysis.solve().unwrap().figures();
    let include = include_file(&analysis, &switch, &Control::Pulse).unwrap();
    let spice = simulate(DECK, &include).unwrap_or_else(|e| panic!("{e}"));
    println!(
        "stage: mim {mim:.6e} F excess {excess:.6e} H, {:.2} s",
        started.elapsed().as_secs_f64()
    );
    compare("stage", &figures, &spice);
}

/// The stage of stage_with_spiral_ends_as_nodes as a description, held at `mim` and `excess`.
fn fixed_stage_description(mim: f64, excess: f64) -> String {
    format!(
        "frequency = 2.4e9\nsupply = 0.8\nload = 50.0\n\n[switch]\non_resistance = 6.0\n\
         off_resistance = 1e4\nduty_deg = 180.0\ntransition_deg = 0.0\n\n[network]\n\
         kind = \"stage\"\nq = 2.0\nswitch_capacitance = 0.12e-12\ngate_drain_capacitance = 0.0\n\
         feed = {{ inductance = 5e-9, resistance = 1.5, substrate_capacitance = 40e-15, \
         substrate_resistance = 300.0 }}\n\
         series = {{ resistance = 1.5, substrate_capacitance = 85e-15, substrate_resistance = 300.0 }}\n\
         supply_inductance = 1e-9\nsupply_resistance = 0.2\n\
         bypass = {{ direct = 40e-12, damped = 40e-12, damping = 3.0 }}\n\
         fixed = {{ mim = {mim:e}, excess = {excess:e} }}\n"
    )
}

/// Sized, then evaluated through a description with the MIM doubled and nothing sized.
#[test]
fn fixed_stage_with_the_mim_doubled() {
    let started = Instant::now();
    let switch = simple_switch(6.0, 180.0);
    let [mim, excess] = size_stage(&stage(DESIGN.supply, 0.0, &[]), &switch);
    let record = Description::parse(&fixed_stage_description(2.0 * mim, excess))
        .unwrap()
        .run()
        .unwrap();
    assert_eq!(record.sized.iterations, 0);
    let analysis = record.sized.steady.analysis();
    assert_eq!(analysis.netlist.value("CMIM").unwrap(), 2.0 * mim);
    let sized = Description::parse(&fixed_stage_description(mim, excess))
        .unwrap()
        .run()
        .unwrap();
    let moved =
        relative_difference(sized.figures.output_power, record.figures.output_power).unwrap();
    assert!(
        moved > 2.0 * LIMIT,
        "doubling the MIM moves the output power by only {:.2} %",
        100.0 * moved
    );

    let include = include_file(analysis, &switch, &Control::Pulse).unwrap();
    let spice = simulate(DECK, &include).unwrap_or_else(|e| panic!("{e}"));
    println!(
        "fixed stage: mim {:.6e} F excess {excess:.6e} H, turn-on at {:.4} of the peak, {:.2} s",
        2.0 * mim,
        record.figures.switch_voltage_at_turn_on / record.figures.peak_switch_voltage,
        started.elapsed().as_secs_f64()
    );
    compare("fixed stage, MIM doubled", &record.figures, &spice);
}

const THRESHOLD: f64 = 0.75;

/// A trapezoidal gate of 1.5 V with 40 degree edges.
const GATE: [(f64, f64); 4] = [(0.0, 0.0), (40.0, 1.5), (180.0, 1.5), (220.0, 0.0)];

const LOW_SUPPLY: f64 = 0.15;

/// Sized at the full supply with the feedthrough, then run at the low supply.
#[test]
fn gate_drain_feedthrough_at_low_supply() {
    let started = Instant::now();
    let gate = turned_to_crossing(&GATE, THRESHOLD).unwrap();
    let (_, fall) = crossings(&gate, THRESHOLD).unwrap();
    let switch = simple_switch(6.0, fall);
    let table = switch.conductance().unwrap();
    let capacitance = 100e-15;
    let [mim, excess] = size_stage(&stage(DESIGN.supply, capacitance, &gate), &switch);
    let analysis = stage(LOW_SUPPLY, capacitance, &gate)
        .analysis(&table, mim, excess)
        .unwrap();
    let figures = analysis.solve().unwrap().figures();
    let without = stage(LOW_SUPPLY, 0.0, &[])
        .analysis(&table, mim, excess)
        .unwrap()
        .solve()
        .unwrap()
        .figures();

    let control = Control::Threshold {
        node: "gate".into(),
        volts: THRESHOLD,
    };
    let include = include_file(&analysis, &switch, &control).unwrap();
    let spice = simulate(DECK, &include).unwrap_or_else(|e| panic!("{e}"));
    compare("feedthrough", &figures, &spice);

    let moved = relative_difference(figures.output_power, without.output_power).unwrap();
    println!(
        "feedthrough: on from 0 to {fall:.4} degrees, mim {mim:.6e} F excess {excess:.6e} H, \
         output power without the gate-drain capacitance {:.6e} W ({:.2} % off), {:.2} s",
        without.output_power,
        100.0 * moved,
        started.elapsed().as_secs_f64()
    );
    assert!(
        moved > 10.0 * LIMIT,
        "the gate-drain capacitance moves the output power by only {:.2} %",
        100.0 * moved
    );
}

#[test]
fn a_deck_stopped_before_steady_state_fails() {
    let network = Network::LTypeFilter {
        q: 5.0,
        feed: Feed::Inductance(20.0),
    };
    let switch = simple_switch(2.0, 180.0);
    let [c, l] = network.initial(180.0);
    let analysis = network
        .analysis(&DESIGN, &switch.conductance().unwrap(), c, l)
        .unwrap();
    let include = include_file(&analysis, &switch, &Control::Pulse).unwrap();
    let error = simulate("unsettled.sp", &include).unwrap_err();
    assert!(error.contains("has not settled"), "{error}");
}

#[test]
fn a_garbled_include_or_a_missing_deck_fails() {
    let error = simulate(DECK, ".param freq=2.4e9\nRL o 0 fifty\n").unwrap_err();
    assert!(error.contains("ngspice ended with"), "{error}");
    let error = simulate("no_such_deck.sp", ".param freq=2.4e9\n").unwrap_err();
    assert!(error.contains("cannot copy the deck"), "{error}");
}

const LOG: &str = "Circuit: Class E stage of the network include, run to steady state\n\
                   Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\
                   No. of Data Rows : 4065\n\
                   pout = 5.8962262321e-03\n\
                   efficiency = 9.0428670882e-01\n\
                   vpeak = 2.8523198425e+00\n";

#[test]
fn figures_are_read_from_the_log() {
    let figures = read_figures(LOG, &FIGURES).unwrap();
    assert_eq!(figures["pout"], 5.8962262321e-3);
    assert_eq!(figures["efficiency"], 9.0428670882e-1);
    assert_eq!(figures["vpeak"], 2.8523198425);
}

#[test]
fn a_missing_figure_fails() {
    let log = LOG.replace("vpeak = 2.8523198425e+00\n", "");
    let error = read_figures(&log, &FIGURES).unwrap_err();
    assert!(error.contains("no figure vpeak"), "{error}");
    assert!(read_figures("", &FIGURES).is_err());
}

#[test]
fn a_garbled_or_repeated_figure_fails() {
    for garbled in [
        "vpeak = 2.85.2e+00",
        "vpeak = 2.85e+0x",
        "vpeak =",
        "vpeak = nan",
        "vpeak = inf",
    ] {
        let log = LOG.replace("vpeak = 2.8523198425e+00", garbled);
        assert!(read_figures(&log, &FIGURES).is_err(), "{garbled}");
    }
    let log = format!("{LOG}pout = 5.8962262321e-03\n");
    let error = read_figures(&log, &FIGURES).unwrap_err();
    assert!(error.contains("more than once"), "{error}");
}

#[test]
fn an_ngspice_failure_line_fails() {
    for line in [
        "Error: no such vector v(o)",
        "ERROR: fatal error in ngspice, exit(1)",
        "tran simulation(s) aborted",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-24",
    ] {
        let error = read_figures(&format!("{LOG}{line}\n"), &FIGURES).unwrap_err();
        assert!(
            error.contains("ngspice reported a failure"),
            "{line}: {error}"
        );
    }
}

#[test]
fn difference_just_past_the_limit_fails() {
    assert!(within("x", 1.0, 1.0101, LIMIT).is_err());
    assert!(within("x", 1.0, 1.0099, LIMIT).is_ok());
    assert!(within("x", 1.0, 0.9899, LIMIT).is_err());
    assert!(within("x", 1.0, 0.9901, LIMIT).is_ok());
}

#[test]
fn difference_is_taken_against_the_crate_value() {
    // 1.005 % of the smaller value is 0.995 % of the larger
    assert!(within("x", 100.0, 101.005, LIMIT).is_err());
    assert!(within("x", 101.005, 100.0, LIMIT).is_ok());
    assert!((relative_difference(100.0, 101.005).unwrap() - 0.01005).abs() < 1e-12);
    assert!((relative_difference(101.005, 100.0).unwrap() - 0.01005 / 1.01005).abs() < 1e-12);
    assert!((relative_difference(-2.0, -2.01).unwrap() - 0.005).abs() < 1e-12);
}

#[test]
fn difference_against_zero_or_nan_fails() {
    for (reference, other) in [
        (0.0, 1.0),
        (1.0, f64::NAN),
        (f64::NAN, 1.0),
        (f64::INFINITY, 1.0),
    ] {
        assert!(
            relative_difference(reference, other).is_err(),
            "{reference} {other}"
        );
    }
}

fn settling_log(change: f64) -> String {
    let mut log = LOG.to_string();
    for (name, value) in [
        ("pout", 5.8962262321e-3),
        ("efficiency", 0.90428670882),
        ("vpeak", 2.8523198425),
    ] {
        let before = if name == "efficiency" {
            value * (1.0 - change)
        } else {
            value
        };
        log.push_str(&format!("{name}_before = {before:e}\n"));
    }
    log
}

#[test]
fn a_change_just_past_the_settling_limit_fails() {
    let error = settled_figures(&settling_log(1.01 * SETTLED)).unwrap_err();
    assert!(error.contains("has not settled"), "{error}");
    let figures = settled_figures(&settling_log(0.99 * SETTLED)).unwrap();
    assert_eq!(figures.len(), 3);
    assert!(settled_figures(LOG).is_err());
}

#[test]
fn ngspice_missing_from_path_fails() {
    let empty = tempfile::tempdir().unwrap();
    let error = locate("ngspice", Some(empty.path().as_os_str())).unwrap_err();
    assert!(error.contains("ngspice is not on PATH"), "{error}");
    assert!(locate("ngspice", None).is_err());
    assert!(locate("ngspice", Some(OsStr::new(""))).is_err());
    std::fs::write(empty.path().join("ngspice"), "").unwrap();
    assert_eq!(
        locate("ngspice", Some(empty.path().as_os_str())).unwrap(),
        empty.path().join("ngspice")
    );
}

#[test]
fn gate_crossings() {
    assert_eq!(crossings(&GATE, THRESHOLD).unwrap(), (20.0, 200.0));
    let turned = turned_to_crossing(&GATE, THRESHOLD).unwrap();
    assert_eq!(crossings(&turned, THRESHOLD).unwrap(), (0.0, 180.0));
    let wave = Wave::Pwl(turned.clone());
    for angle in [0.0, 10.0, 100.0, 190.0, 300.0, 350.0] {
        let original = Wave::Pwl(GATE.to_vec()).at(angle + 20.0);
        assert!((wave.at(angle) - original).abs() < 1e-12, "{angle}");
    }
    assert!(crossings(&GATE, 1.6).is_err());
    assert!(crossings(&GATE, -0.1).is_err());
    let twice = [
        (0.0, 0.0),
        (20.0, 1.5),
        (90.0, 0.0),
        (180.0, 1.5),
        (270.0, 0.0),
    ];
    assert!(crossings(&twice, THRESHOLD).is_err());
    assert!(crossings(&[], THRESHOLD).is_err());
    assert!(crossings(&[(0.0, 0.0), (90.0, f64::NAN)], THRESHOLD).is_err());
    assert!(crossings(&[(90.0, 0.0), (90.0, 1.0)], THRESHOLD).is_err());
}

/// The numbers of a `pwl(...)` source line.
fn pwl_numbers(line: &str) -> Vec<f64> {
    let inner = line
        .split_once("pwl(")
        .unwrap()
        .1
        .split_once(')')
        .unwrap()
        .0;
    inner
        .split_whitespace()
        .map(|v| v.parse().unwrap())
        .collect()
}

fn every_kind() -> Netlist {
    let mut netlist = Netlist::new();
    netlist
        .source("VDD", "vdd", Wave::Dc(0.8))
        .inductor("LF", "vdd", "d", 5e-9)
        .switch("S1", "d", "0")
        .capacitor("CS", "d", "0", 1e-12)
        .resistor("RL", "d", "0", 50.0)
        .source("VG", "g", Wave::Pwl(vec![(90.0, 0.0), (270.0, 1.0)]))
        .capacitor("CG", "g", "d", 1e-14);
    netlist
}

#[test]
fn every_element_kind_is_written() {
    let switch = simple_switch(2.0, 180.0);
    let text = spice_netlist(&every_kind(), 1e9, &switch, &Control::Pulse).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    for expected in [
        "VDD vdd 0 dc 8e-1",
        "LF vdd d 5e-9",
        ".model s1_model sw vt=5e-1 vh=0 ron=2e0 roff=1e4",
        "S1 d 0 s1_control 0 s1_model",
        "CS d 0 1e-12",
        "RL d 0 5e1",
        "CG g d 1e-14",
    ] {
        assert!(lines.contains(&expected), "{expected} is not in\n{text}");
    }
    let pulse = lines
        .iter()
        .find(|l| l.starts_with("Vs1_control "))
        .unwrap();
    let fields: Vec<f64> = pulse
        .split_once("pulse(")
        .unwrap()
        .1
        .trim_end_matches(')')
        .split_whitespace()
        .map(|v| v.parse().unwrap())
        .collect();
    assert_eq!(fields.len(), 7);
    assert_eq!(&fields[..3], &[0.0, 1.0, 0.0]);
    // on from half way up the rise to half way down the fall
    let on = 0.5 * fields[3] + fields[5] + 0.5 * fields[4];
    assert!((on - 0.5e-9).abs() < 1e-21, "{pulse}");
    assert_eq!(fields[6], 1e-9);

    let gate = lines.iter().find(|l| l.starts_with("VG g 0 pwl(")).unwrap();
    assert!(gate.ends_with(" r=0"), "{gate}");
    let expected = [0.0, 0.5, 0.25e-9, 0.0, 0.75e-9, 1.0, 1e-9, 0.5];
    let numbers = pwl_numbers(gate);
    assert_eq!(numbers.len(), expected.len(), "{gate}");
    for (number, expected) in numbers.iter().zip(expected) {
        assert!((number - expected).abs() < 1e-21, "{gate}");
    }
}

#[test]
fn a_switch_ngspice_cannot_match_fails() {
    let netlist = every_kind();
    let mut ideal = simple_switch(0.0, 180.0);
    assert!(spice_netlist(&netlist, 1e9, &ideal, &Control::Pulse).is_err());
    ideal.on_resistance = 2.0;
    ideal.off_resistance = f64::INFINITY;
    assert!(spice_netlist(&netlist, 1e9, &ideal, &Control::Pulse).is_err());
    let ramped = SimpleSwitch {
        transition_deg: 10.0,
        ..simple_switch(2.0, 180.0)
    };
    assert!(spice_netlist(&netlist, 1e9, &ramped, &Control::Pulse).is_err());
    assert!(spice_netlist(&netlist, 0.0, &simple_switch(2.0, 180.0), &Control::Pulse).is_err());
}

#[test]
fn a_choke_or_a_misnamed_element_fails() {
    let switch = simple_switch(2.0, 180.0);
    let mut choke = every_kind();
    choke.choke("LC", "vdd", "d");
    let error = spice_netlist(&choke, 1e9, &switch, &Control::Pulse)
        .unwrap_err()
        .to_string();
    assert!(error.contains("choke"), "{error}");
    let mut misnamed = every_kind();
    misnamed.resistor("XR", "d", "0", 1e3);
    let error = spice_netlist(&misnamed, 1e9, &switch, &Control::Pulse)
        .unwrap_err()
        .to_string();
    assert!(error.contains("XR"), "{error}");
}

#[test]
fn a_threshold_that_does_not_match_the_duty_fails() {
    let mut netlist = Netlist::new();
    let gate = turned_to_crossing(&GATE, THRESHOLD).unwrap();
    netlist
        .source("VDD", "vdd", Wave::Dc(0.8))
        .inductor("LF", "vdd", "d", 5e-9)
        .switch("S1", "d", "0")
        .source("VGATE", "gate", Wave::Pwl(gate))
        .capacitor("CGD", "gate", "d", 1e-13)
        .resistor("RL", "d", "0", 50.0);
    let control = |node: &str, volts: f64| Control::Threshold {
        node: node.into(),
        volts,
    };
    let text = spice_netlist(
        &netlist,
        1e9,
        &simple_switch(2.0, 180.0),
        &control("gate", THRESHOLD),
    )
    .unwrap();
    assert!(
        text.contains(
            "\n.model s1_model sw vt=7.5e-1 vh=0 ron=2e0 roff=1e4\nS1 d 0 gate 0 s1_model\n"
        ),
        "{text}"
    );
    for (switch, control) in [
        (simple_switch(2.0, 179.9), control("gate", THRESHOLD)),
        (simple_switch(2.0, 180.0), control("gate", 0.9)),
        (simple_switch(2.0, 180.0), control("vdd", THRESHOLD)),
        (simple_switch(2.0, 180.0), control("nowhere", THRESHOLD)),
    ] {
        assert!(
            spice_netlist(&netlist, 1e9, &switch, &control).is_err(),
            "{control:?}"
        );
    }
}

#[test]
fn an_include_the_deck_cannot_read_fails() {
    let switch = simple_switch(2.0, 180.0);
    let table = switch.conductance().unwrap();
    let network = Network::LTypeFilter {
        q: 5.0,
        feed: Feed::Inductance(20.0),
    };
    let good = network.analysis(&DESIGN, &table, 0.2, 1.2).unwrap();
    let include = include_file(&good, &switch, &Control::Pulse).unwrap();
    assert!(
        include.starts_with(".param freq=2.4e9\n.csparam period={1/freq}\n.csparam rload=5e1\n")
    );
    let mut wrong_load = good.clone();
    wrong_load.load = "C0".into();
    assert!(include_file(&wrong_load, &switch, &Control::Pulse).is_err());
    let mut missing = good.clone();
    missing.supply = "VX".into();
    assert!(include_file(&missing, &switch, &Control::Pulse).is_err());
    let moved = Network::LType.analysis(&DESIGN, &table, 0.2, 1.8).unwrap();
    assert!(include_file(&moved, &switch, &Control::Pulse).is_err());
}
