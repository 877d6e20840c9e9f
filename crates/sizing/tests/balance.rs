use pemrf_sizing::networks::{Design, Feed, Network};
use pemrf_sizing::{Figures, SimpleSwitch};

mod common;
use common::stage;

/// Over a period the reactive elements store nothing, so the supply's power is the sum of
/// every resistive loss, the switch's included.
fn balanced(figures: &Figures) {
    let losses: f64 = figures.losses.values().sum();
    let error = (losses - figures.supply_power).abs() / figures.supply_power;
    assert!(
        error < 1e-7,
        "losses {losses:e} against supply {:e}",
        figures.supply_power
    );
}

#[test]
fn ideal_switch_off_its_turn_on_conditions() {
    // an unsized network, so the shunt capacitance is shorted while charged
    let design = Design {
        frequency: 1e9,
        load: 1.0,
        supply: 1.0,
    };
    let conductance = SimpleSwitch::ideal(150.0, 0.0).conductance().unwrap();
    let steady = Network::LTypeFilter {
        q: 3.0,
        feed: Feed::Inductance(8.0),
    }
    .analysis(&design, &conductance, 0.3, 0.5)
    .unwrap()
    .solve()
    .unwrap();
    let figures = steady.figures();
    assert!(figures.switch_voltage_at_turn_on.abs() > 0.1);
    assert!(figures.losses["S1"] > 0.01 * figures.supply_power);
    balanced(&figures);
}

#[test]
fn stage_with_a_switching_transition() {
    let stage = stage(0.8, 0.0, &[]);
    let switch = SimpleSwitch {
        on_resistance: 6.0,
        off_resistance: 1e4,
        duty_deg: 180.0,
        transition_deg: 20.0,
    };
    let figures = stage
        .analysis(&switch.conductance().unwrap(), 0.4e-12, 2e-9)
        .unwrap()
        .solve()
        .unwrap()
        .figures();
    balanced(&figures);
    for name in ["RFEED", "RSER", "RSERB", "RVDD", "S1"] {
        assert!(figures.losses[name] > 0.0, "{name}");
    }
}
