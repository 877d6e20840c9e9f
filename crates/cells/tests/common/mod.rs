#![allow(dead_code)]

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use pemrf_cells::Spiral;

pub fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// A miss must stand on signoff/pending as a row that starts with `key` and gives every one
/// of `figures`, as the test formats them.
pub fn listed_miss(key: &str, figures: &[&str]) -> Result<(), String> {
    let pending = fs::read_to_string(root().join("signoff/pending"))
        .map_err(|e| format!("cannot read signoff/pending: {e}"))?;
    match pending.lines().find(|l| l.starts_with(key)) {
        None => Err(format!("signoff/pending has no {key} row")),
        Some(row) if figures.iter().any(|f| !row.contains(f)) => {
            Err(format!("{key} must give {}: {row}", figures.join(" and ")))
        }
        Some(_) => Ok(()),
    }
}

/// Every "name = number" line that a run printed.
pub fn figures(log: &str) -> Vec<(String, f64)> {
    log.lines()
        .filter_map(|line| {
            let (name, value) = line.split_once(" = ")?;
            Some((name.trim().to_string(), value.trim().parse().ok()?))
        })
        .collect()
}

pub fn figure(found: &[(String, f64)], name: &str) -> f64 {
    found
        .iter()
        .find(|(n, _)| n == name)
        .unwrap_or_else(|| panic!("the run printed no {name}"))
        .1
}

pub fn ngspice(folder: &Path, deck: &str) -> Vec<(String, f64)> {
    fs::write(folder.join("deck.sp"), deck).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be installed");
    let log = String::from_utf8_lossy(&output.stdout).to_string()
        + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "ngspice failed:\n{log}");
    assert!(
        !log.to_lowercase().contains("error"),
        "ngspice reported an error:\n{log}"
    );
    figures(&log)
}

/// The spiral's device line as the schematic holds it, without its name and nets.
pub fn instance(spiral: &Spiral) -> String {
    let device = spiral.device().unwrap();
    let params: Vec<String> = device
        .params
        .iter()
        .map(|(k, v)| format!("{k}={v}"))
        .collect();
    format!("{} {}", device.model, params.join(" "))
}
