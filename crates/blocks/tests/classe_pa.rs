use std::path::Path;

use pemrf_blocks::check::no_ideal_element;
use pemrf_blocks::classe_pa::{self, sized_values, Schematic, SPIRAL_TOLERANCE_PCT};
use pemrf_blocks::{BlockError, Record};

fn committed() -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../sizing/classe_pa.toml");
    std::fs::read_to_string(path).unwrap()
}

fn netlist() -> String {
    let record = Record::parse(&committed()).unwrap();
    Schematic::new(&record)
        .unwrap()
        .netlist("classe_pa, written by pemrf block from the test")
        .unwrap()
}

/// The lines of one subcircuit, without its .subckt and .ends lines.
fn body<'a>(netlist: &'a str, name: &str) -> Vec<&'a str> {
    let start = format!(".subckt {name} ");
    netlist
        .lines()
        .skip_while(|l| !l.starts_with(&start))
        .skip(1)
        .take_while(|l| !l.starts_with(".ends"))
        .collect()
}

fn line<'a>(lines: &[&'a str], instance: &str) -> Vec<&'a str> {
    let found: Vec<&str> = lines
        .iter()
        .filter(|l| l.split_whitespace().next() == Some(instance))
        .copied()
        .collect();
    assert_eq!(found.len(), 1, "{instance}: {found:?}");
    found[0].split_whitespace().collect()
}

#[test]
fn top_cell_has_the_benches_names() {
    let netlist = netlist();
    assert!(netlist.starts_with("* classe_pa, written by pemrf block from the test\n"));
    assert!(netlist.contains("\n.subckt classe_pa RFIN RFOUT VDRAIN VDRV VSS\n"));
    assert!(netlist.ends_with(".ends classe_pa\n"));
    let top = body(&netlist, "classe_pa");

    assert_eq!(
        line(&top, "XSW"),
        [
            "XSW",
            "DRAIN",
            "GATE",
            "VSS",
            "VSS",
            "switch_f32_w10000_l600_b3000"
        ]
    );
    let shunt = line(&top, "XCSHUNT");
    assert_eq!(shunt[1..3], ["DRAIN", "VSS"]);
    assert!(shunt[3].starts_with("cmim_1x1_u"));

    // feed from VDRAIN to DRAIN, series from DRAIN to SER, C0 from SER to RFOUT, spirals'
    // substrate on VSS
    let feed = line(&top, "XLFEED");
    assert_eq!(feed[1..4], ["DRAIN", "VDRAIN", "VSS"]);
    assert!(feed[4].starts_with("spiral_n3_w20000_s5000_d"));
    let series = line(&top, "XLSER");
    assert_eq!(series[1..4], ["SER", "DRAIN", "VSS"]);
    assert!(series[4].starts_with("spiral_n4_w12000_s5000_d"));
    assert_eq!(line(&top, "XC0")[1..3], ["SER", "RFOUT"]);

    // the driver from RFIN through its input resistor to DRVIN, and through DRV1 to GATE, each
    // inverter on VDRV and VSS
    assert_eq!(line(&top, "XRIN")[1..4], ["RFIN", "DRVIN", "VSS"]);
    let chain = ["DRVIN", "DRV1", "GATE"];
    for stage in 1..=2 {
        let inverter = line(&top, &format!("XINV{stage}"));
        assert_eq!(
            inverter[1..5],
            [chain[stage - 1], chain[stage], "VDRV", "VSS"]
        );
        assert!(inverter[5].starts_with("inverter_n"));
        let cell = body(&netlist, inverter[5]);
        let nmos = line(&cell, "XMN");
        let pmos = line(&cell, "XMP");
        assert_eq!(nmos[1..5], ["Y", "A", "VSS", "VSS"]);
        assert_eq!(pmos[1..5], ["Y", "A", "VDD", "VDD"]);
        assert!(nmos[5].starts_with("switch_") && nmos[5].ends_with("_l600"));
        assert!(pmos[5].starts_with("switch_") && pmos[5].ends_with("_l500_pmos"));
    }
    assert!(!top.iter().any(|l| l.starts_with("XINV3")));
    assert!(netlist.contains("\n.subckt inverter_n25_w9800_l600_p42_w10000_l500 A Y VDD VSS\n"));

    // bypasses and pull-down
    assert_eq!(line(&top, "XCBYP")[1..3], ["VDRAIN", "VSS"]);
    assert_eq!(line(&top, "XCBYPD")[1..3], ["VDRAIN", "VDRAIN_DAMP"]);
    assert_eq!(line(&top, "XRBYPD")[1..4], ["VDRAIN_DAMP", "VSS", "VSS"]);
    assert_eq!(line(&top, "XCDRV")[1..3], ["VDRV", "VSS"]);
    assert_eq!(line(&top, "XCDRVD")[1..3], ["VDRV", "VDRV_DAMP"]);
    assert_eq!(line(&top, "XRDRVD")[1..4], ["VDRV_DAMP", "VSS", "VSS"]);
    for cell in 1..=7 {
        assert_eq!(
            line(&top, &format!("XMDRV{cell}"))[1..],
            ["VSS", "VDRV", "VSS", "VSS", "switch_f100_w10000_l10000"]
        );
    }
    assert_eq!(line(&top, "XRPD")[1..4], ["RFIN", "VSS", "VSS"]);

    // every subcircuit called is defined once, and no call carries m=
    for call in top {
        let master = call.split_whitespace().last().unwrap();
        assert_eq!(
            netlist.matches(&format!("\n.subckt {master} ")).count(),
            1,
            "{master}"
        );
    }
    assert!(!netlist.contains(" m="));
}

#[test]
fn netlist_holds_no_ideal_element() {
    let netlist = netlist();
    let calls = no_ideal_element(&netlist).unwrap();
    assert!(calls > 30, "{calls}");
    let top = body(&netlist, "classe_pa");
    assert!(top.iter().all(|l| l.starts_with('X')));
}

fn with_stages(count: usize) -> String {
    let text = committed();
    let start = text.find("stages = [").unwrap();
    let end = text[start..].find("\n]").unwrap() + start + 2;
    let stage =
        "{ nmos_fingers = 1, nmos_finger_width = 2.0, pmos_fingers = 1, pmos_finger_width = 4.0 }";
    let stages = vec![stage; count].join(", ");
    format!("{}stages = [{stages}]{}", &text[..start], &text[end..])
}

#[test]
fn driver_must_be_an_even_chain() {
    for count in [2, 6] {
        let record = Record::parse(&with_stages(count)).unwrap();
        let netlist = Schematic::new(&record).unwrap().netlist("").unwrap();
        assert!(netlist.contains(&format!(" DRV{} GATE VDRV VSS ", count - 1)));
    }
    for count in [0, 1, 3] {
        let record = Record::parse(&with_stages(count)).unwrap();
        match Schematic::new(&record) {
            Err(BlockError::Solve { part, reason }) => {
                assert_eq!(part, "driver");
                assert!(reason.contains("must be even and at least 2"), "{reason}");
            }
            other => panic!("{count} stages: {:?}", other.map(|_| ())),
        }
    }
}

#[test]
fn driver_lengths_below_the_ratings_are_refused() {
    let text = committed();
    for (from, to, rating) in [
        ("nmos_length = 0.6", "nmos_length = 0.595", "HV-NMOS"),
        ("pmos_length = 0.5", "pmos_length = 0.495", "HV-PMOS"),
    ] {
        let record = Record::parse(&text.replace(from, to)).unwrap();
        let error = Schematic::new(&record).err().unwrap().to_string();
        assert!(error.contains(rating), "{error}");
    }
}

/// The committed record with elements' values replaced, in the record's own format.
fn with_elements(changes: &[(String, &str, f64)]) -> String {
    let mut text = committed();
    for (name, unit, value) in changes {
        let start = text.find(&format!("\n{name} = {{")).unwrap();
        let key = format!("{unit} = ");
        let from = text[start..].find(&key).unwrap() + start + key.len();
        let to = text[from..].find(' ').unwrap() + from;
        text = format!("{}{value:.9e}{}", &text[..from], &text[to..]);
    }
    text
}

#[test]
fn spiral_values_just_past_the_tolerance_are_refused() {
    let record = Record::parse(&committed()).unwrap();
    let parts = Schematic::new(&record).unwrap().parts;
    let series = sized_values("series spiral", &parts.series).unwrap();
    let feed = sized_values("feed spiral", &parts.feed).unwrap();

    // a substrate value stands at both ends of its spiral
    let cases: [(&[&str], &str, f64, &str); 3] = [
        (
            &["RSER"],
            "ohms",
            series.resistance,
            "series spiral resistance",
        ),
        (
            &["CFEEDA", "CFEEDB"],
            "farads",
            feed.substrate_capacitance,
            "feed spiral substrate capacitance",
        ),
        (
            &["RSERA", "RSERB"],
            "ohms",
            series.substrate_resistance,
            "series spiral substrate resistance",
        ),
    ];
    for (elements, unit, model, part) in cases {
        for sign in [1.0, -1.0] {
            let set = |percent: f64| {
                let value = model * (1.0 + sign * percent / 100.0);
                let changes: Vec<(String, &str, f64)> = elements
                    .iter()
                    .map(|e| (e.to_string(), unit, value))
                    .collect();
                Record::parse(&with_elements(&changes)).unwrap()
            };
            let inside = set(SPIRAL_TOLERANCE_PCT - 0.01);
            assert!(Schematic::new(&inside).is_ok(), "{part} {sign}");
            match Schematic::new(&set(SPIRAL_TOLERANCE_PCT + 0.01)) {
                Err(BlockError::Disagrees {
                    part: found,
                    difference,
                    ..
                }) => {
                    assert_eq!(found, part);
                    assert!((difference - sign * 2.01).abs() < 1e-6, "{difference}");
                }
                other => panic!("{part} {sign}: {:?}", other.map(|_| ())),
            }
        }
    }
}

#[test]
fn top_cell_name_and_ports_are_the_constants() {
    assert_eq!(classe_pa::CELL, "classe_pa");
    let names: Vec<&str> = classe_pa::PORTS.iter().map(|p| p.0).collect();
    assert_eq!(names, ["RFIN", "RFOUT", "VDRAIN", "VDRV", "VSS"]);
}

#[test]
fn vdrain_bypass_q_just_past_its_limit_is_refused() {
    use pemrf_blocks::bypass::{resonance, VDRAIN_Q_MAX};

    let record = Record::parse(&committed()).unwrap();
    let b = record.bypass;
    let q = |damping: f64| {
        resonance(
            b.supply_inductance,
            b.supply_resistance,
            b.direct,
            &[(b.damped, damping)],
        )
        .unwrap()
        .q
    };

    // the damping resistance at which the Q is the limit, from below where it rises
    let (mut low, mut high) = (3.0, b.damping);
    assert!(q(low) > VDRAIN_Q_MAX && q(high) < VDRAIN_Q_MAX);
    for _ in 0..60 {
        let middle = 0.5 * (low + high);
        if q(middle) > VDRAIN_Q_MAX {
            low = middle;
        } else {
            high = middle;
        }
    }
    let change = |ohms: f64| with_elements(&[("RBYPD".to_string(), "ohms", ohms)]);
    let inside = Record::parse(&change(high * 1.001)).unwrap();
    assert!(Schematic::new(&inside).is_ok());
    let past = Record::parse(&change(low * 0.999)).unwrap();
    match Schematic::new(&past) {
        Err(BlockError::Solve { part, reason }) => {
            assert_eq!(part, "VDRAIN bypass");
            assert!(reason.contains("has a Q of 1.50"), "{reason}");
        }
        other => panic!("{:?}", other.map(|_| ())),
    }
}
