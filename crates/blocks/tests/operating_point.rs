use std::fs;
use std::path::Path;
use std::process::Command;

use pemrf_blocks::{Record, Schematic};

const DECK: &str = "classe_pa operating point at typ

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spiral.spice
.include classe_pa.spice
.param rsh_tm2 = 0.011
.temp 27

Vdrain vdrain 0 0.8
Vdrv vdrv 0 3.0
Vrfin rfin 0 0
Rload rfout 0 50
Xdut rfin rfout vdrain vdrv 0 classe_pa

.control
set num_threads=1
op
let idrain_ua = 1e6 * abs(i(vdrain))
let gate_v = v(xdut.gate)
let drain_v = v(xdut.drain)
let drv1_v = v(xdut.drv1)
print idrain_ua gate_v drain_v drv1_v
alter vrfin dc = 3.0
op
let idrain_high_ua = 1e6 * abs(i(vdrain))
let gate_high_v = v(xdut.gate)
print idrain_high_ua gate_high_v
.endc

.end
";

fn figure(log: &str, name: &str) -> f64 {
    log.lines()
        .find_map(|line| {
            let (found, value) = line.split_once(" = ")?;
            (found.trim() == name).then(|| value.trim().parse().ok())?
        })
        .unwrap_or_else(|| panic!("the run printed no {name}:\n{log}"))
}

#[test]
fn operating_point_with_rfin_low_leaves_the_switch_off() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit's folder");
    let spiceinit = Path::new(&pdk).join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");

    let folder = tempfile::tempdir().unwrap();
    let record = Record::read(&root.join("sizing/classe_pa.toml")).unwrap();
    let netlist = Schematic::new(&record)
        .unwrap()
        .netlist("classe_pa")
        .unwrap();
    fs::write(folder.path().join("classe_pa.spice"), netlist).unwrap();
    fs::copy(
        root.join("models/spiral.spice"),
        folder.path().join("spiral.spice"),
    )
    .unwrap();
    fs::copy(&spiceinit, folder.path().join(".spiceinit"))
        .unwrap_or_else(|e| panic!("{}: {e}", spiceinit.display()));
    fs::write(folder.path().join("deck.sp"), DECK).unwrap();

    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder.path())
        .env("PDK", "ihp-sg13g2")
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be installed");
    let log = String::from_utf8_lossy(&output.stdout).to_string()
        + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "ngspice failed:\n{log}");
    let lower = log.to_lowercase();
    for word in ["error", "singular", "convergence", "abort", "fail"] {
        assert!(!lower.contains(word), "ngspice reported {word}:\n{log}");
    }

    // RFIN low through an even chain holds GATE low, so the feed carries no current
    let idrain = figure(&log, "idrain_ua");
    assert!(idrain < 1.0, "{idrain} uA from VDRAIN");
    assert!(figure(&log, "gate_v") < 0.05, "{log}");
    assert!(figure(&log, "drv1_v") > 2.95, "{log}");
    assert!((figure(&log, "drain_v") - 0.8).abs() < 1e-6, "{log}");

    // RFIN high turns the switch on, and the same figure sees the feed current
    assert!(figure(&log, "gate_high_v") > 2.95, "{log}");
    let on = figure(&log, "idrain_high_ua");
    assert!(on > 1e4, "{on} uA from VDRAIN with the switch on");
    println!("VDRAIN current {idrain:.3e} uA off, {on:.4e} uA on");
}
