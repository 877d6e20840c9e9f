use pemrf_sizing::networks::{Bypass, Design, Feed, Network, Spiral, Stage};
use pemrf_sizing::{Figures, SimpleSwitch};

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
    let spiral = |inductance: f64, capacitance: f64| Spiral {
        inductance,
        resistance: 1.5,
        substrate_capacitance: capacitance,
        substrate_resistance: 300.0,
    };
    let stage = Stage {
        design: Design {
            frequency: 2.4e9,
            load: 50.0,
            supply: 0.8,
        },
        q: 2.0,
        switch_capacitance: 0.12e-12,
        gate_drain_capacitance: 0.0,
        gate: Vec::new(),
        feed: spiral(5e-9, 40e-15),
        series: spiral(0.0, 85e-15),
        supply_inductance: 1e-9,
        supply_resistance: 0.2,
        bypass: Bypass {
            direct: 40e-12,
            damped: 40e-12,
            damping: 3.0,
        },
    };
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
