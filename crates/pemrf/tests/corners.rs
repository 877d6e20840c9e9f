use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use pemrf_blocks::classe_pa::Parts;
use pemrf_blocks::Record;
use pemrf_cells::spiral::metals::{Corner, CORNERS, FREQUENCY};
use pemrf_cells::spiral::model::{lumped, Lumped};
use pemrf_cells::spiral::Spiral;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn table(path: &str) -> toml::Table {
    let text = fs::read_to_string(root().join(path)).unwrap();
    toml::from_str(&text).unwrap_or_else(|e| panic!("{path}: {e}"))
}

fn float(table: &toml::Table, path: &[&str]) -> f64 {
    let mut value = &table[path[0]];
    for part in &path[1..] {
        value = &value[*part];
    }
    value
        .as_float()
        .unwrap_or_else(|| panic!("{path:?} is not a number"))
}

fn corner(name: &str) -> &'static Corner {
    CORNERS.iter().find(|c| c.name == name).unwrap()
}

fn model(spiral: &Spiral, corner: &Corner) -> Lumped {
    lumped(spiral, corner, FREQUENCY).unwrap()
}

fn one_turn_fewer(spiral: &Spiral) -> Spiral {
    let mut fewer = spiral.clone();
    fewer.turns -= 1;
    fewer
}

fn difference(a: f64, b: f64) -> f64 {
    (a - b).abs() / a.abs().max(b.abs())
}

fn agrees(file: &str, name: &str, given: f64, wanted: f64, tolerance: f64) -> Option<String> {
    (difference(given, wanted) > tolerance)
        .then(|| format!("{file}: {name} is {given:e}, and {wanted:e} is wanted"))
}

const MIM_SCALE: [(&str, f64); 3] = [("typ", 1.0), ("slow_hot", 1.1), ("fast_cold", 0.9)];

/// Values typed from the model at seven digits, the typ ones from the sizing description.
fn tolerance(corner: &str) -> f64 {
    if corner == "typ" {
        2e-4
    } else {
        1e-6
    }
}

/// Every description of a corner or a fault holds the drawn design with the spiral model's
/// values at its corner, and its fault where it has one.
#[test]
fn corner_and_fault_descriptions_hold_the_drawn_design() {
    let record = Record::read(&root().join("sizing/classe_pa.toml")).unwrap();
    let parts = Parts::solve(&record).unwrap();
    let sized = table("sizing/classe_pa.toml");
    let mim = float(&sized, &["free", "mim_f"]);
    let excess = float(&sized, &["free", "excess_h"]);
    let series_inductance = float(&sized, &["elements", "LSER", "henries"]);
    let whole_shunt = mim
        + float(&sized, &["elements", "CSW", "farads"])
        + float(&sized, &["elements", "CFEEDB", "farads"])
        + float(&sized, &["elements", "CSERA", "farads"]);
    let filter = series_inductance - excess;

    let mut wrong = Vec::new();
    let mut files = 0;
    for (name, scale) in MIM_SCALE {
        let at = corner(name);
        let feed = model(&parts.feed, at);
        let mut cases = vec![
            (format!("sizing/faults/shunt_doubled_{name}.toml"), "shunt"),
            (format!("sizing/faults/turn_removed_{name}.toml"), "turn"),
        ];
        if name != "typ" {
            cases.push((format!("sizing/corners/{name}.toml"), "design"));
        }
        for (file, fault) in cases {
            files += 1;
            let description = table(&file);
            let network = &description["network"];
            let tolerance = tolerance(name);
            let series = if fault == "turn" {
                model(&one_turn_fewer(&parts.series), at)
            } else {
                model(&parts.series, at)
            };
            let wanted_inductance = if fault != "turn" && name == "typ" {
                series_inductance
            } else {
                series.inductance_design
            };
            let wanted_mim = if fault == "shunt" {
                mim + whole_shunt
            } else {
                mim
            };
            let wanted_feed_inductance = if name == "typ" {
                float(&sized, &["elements", "LFEED", "henries"])
            } else {
                feed.inductance_design
            };
            let given = |path: &[&str]| float(network.as_table().unwrap(), path);
            let checks = [
                ("mim_scale", given(&["mim_scale"]), scale, 1e-12),
                ("fixed mim", given(&["fixed", "mim"]), wanted_mim, 1e-9),
                (
                    "series inductance",
                    filter + given(&["fixed", "excess"]),
                    wanted_inductance,
                    tolerance,
                ),
                (
                    "feed inductance",
                    given(&["feed", "inductance"]),
                    wanted_feed_inductance,
                    tolerance,
                ),
                (
                    "feed resistance",
                    given(&["feed", "resistance"]),
                    feed.resistance,
                    tolerance,
                ),
                (
                    "series resistance",
                    given(&["series", "resistance"]),
                    series.resistance,
                    tolerance,
                ),
            ];
            for (what, value, wanted, limit) in checks {
                wrong.extend(agrees(&file, what, value, wanted, limit));
            }
            for (spiral, lumped) in [("feed", &feed), ("series", &series)] {
                let capacitance = 0.5 * (lumped.oxide_capacitance + lumped.underpass_capacitance);
                wrong.extend(agrees(
                    &file,
                    &format!("{spiral} substrate capacitance"),
                    given(&[spiral, "substrate_capacitance"]),
                    capacitance,
                    tolerance,
                ));
                wrong.extend(agrees(
                    &file,
                    &format!("{spiral} substrate resistance"),
                    given(&[spiral, "substrate_resistance"]),
                    lumped.end_resistance,
                    tolerance,
                ));
            }
        }
    }
    assert_eq!(files, 8);
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}

#[test]
fn fixed_evaluation_of_the_record_reproduces_its_figures() {
    let output = Command::new(env!("CARGO_BIN_EXE_pemrf"))
        .current_dir(root())
        .args([
            "size",
            "--fixed",
            "sizing/classe_pa.toml",
            "sizing/classe_pa.description.toml",
        ])
        .output()
        .unwrap();
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let evaluated: toml::Table = toml::from_str(&String::from_utf8_lossy(&output.stdout)).unwrap();
    let sized = table("sizing/classe_pa.toml");
    assert_eq!(evaluated["iterations"].as_integer(), Some(0));
    assert_eq!(evaluated["fixed"], sized["free"]);

    let figures = sized["figures"].as_table().unwrap();
    let mut compared = 0;
    for (name, value) in figures {
        let pairs: Vec<(String, f64, f64)> = match value {
            toml::Value::Float(value) => {
                vec![(name.clone(), *value, float(&evaluated, &["figures", name]))]
            }
            toml::Value::Table(losses) => losses
                .iter()
                .map(|(element, watts)| {
                    (
                        format!("{name}.{element}"),
                        watts.as_float().unwrap(),
                        float(&evaluated, &["figures", name, element]),
                    )
                })
                .collect(),
            other => panic!("{name} = {other}"),
        };
        for (name, recorded, again) in pairs {
            compared += 1;
            if name.starts_with("turn_on") {
                assert!(
                    (recorded - again).abs() < 1e-6,
                    "{name}: {again} against {recorded}"
                );
            } else {
                assert!(
                    difference(recorded, again) < 1e-6,
                    "{name}: {again} against {recorded}"
                );
            }
        }
    }
    assert_eq!(compared, 20);
}
