use pemrf_sizing::networks::{check_q, Design, Feed, Network};
use pemrf_sizing::sizing::size_elements;
use pemrf_sizing::{Analysis, Conductance, Netlist, SimpleSwitch, SizingError};

const DESIGN: Design = Design {
    frequency: 2.4e9,
    load: 50.0,
    supply: 0.8,
};

fn filter(q: f64) -> Network {
    Network::LTypeFilter {
        q,
        feed: Feed::Choke,
    }
}

fn out_of_range<T>(result: Result<T, SizingError>, name: &str) {
    match result {
        Err(SizingError::OutOfRange { name: found, .. }) => {
            assert!(found.contains(name), "{found} is not {name}")
        }
        Err(other) => panic!("{name}: expected a range error, got {other}"),
        Ok(_) => panic!("{name}: expected a range error, got a result"),
    }
}

#[test]
fn duty_just_past_each_limit() {
    for duty in [89.9, 270.1] {
        out_of_range(
            filter(5.0).size(&DESIGN, &SimpleSwitch::ideal(duty, 0.0)),
            "duty",
        );
    }
}

#[test]
fn loaded_q_just_past_each_limit() {
    out_of_range(check_q(0.49), "loaded Q");
    out_of_range(check_q(1.0001e6), "loaded Q");
    check_q(0.5).unwrap();
    check_q(1e6).unwrap();
    out_of_range(
        filter(0.49).size(&DESIGN, &SimpleSwitch::ideal(180.0, 0.0)),
        "loaded Q",
    );
}

#[test]
fn transition_just_past_its_limit() {
    let switch = SimpleSwitch {
        on_resistance: 2.0,
        off_resistance: 1e4,
        duty_deg: 180.0,
        transition_deg: 180.1,
    };
    out_of_range(filter(5.0).size(&DESIGN, &switch), "transition");
}

#[test]
fn negative_and_nan_inputs() {
    let switch = SimpleSwitch::ideal(180.0, 0.0);
    let conductance = switch.conductance().unwrap();
    out_of_range(
        filter(5.0).analysis(&DESIGN, &conductance, -0.1, 1.0),
        "shunt",
    );
    out_of_range(
        filter(5.0).analysis(&DESIGN, &conductance, 0.2, -1.0),
        "inductance",
    );
    let negative_load = Design {
        load: -50.0,
        ..DESIGN
    };
    out_of_range(filter(5.0).size(&negative_load, &switch), "load");
    let nan_supply = Design {
        supply: f64::NAN,
        ..DESIGN
    };
    assert!(matches!(
        filter(5.0).size(&nan_supply, &switch),
        Err(SizingError::NotFinite { .. })
    ));
    let nan_duty = SimpleSwitch::ideal(f64::NAN, 0.0);
    assert!(matches!(
        filter(5.0).size(&DESIGN, &nan_duty),
        Err(SizingError::NotFinite { .. })
    ));
    out_of_range(
        filter(5.0).size(&DESIGN, &SimpleSwitch::ideal(180.0, -1.0)),
        "on-resistance",
    );
    let feed = Network::LTypeFilter {
        q: 5.0,
        feed: Feed::Inductance(-1.0),
    };
    out_of_range(feed.size(&DESIGN, &switch), "dc feed");
}

fn analysis(text: &str) -> Analysis {
    Analysis {
        netlist: Netlist::parse(text).unwrap(),
        conductance: SimpleSwitch::ideal(180.0, 1.0).conductance().unwrap(),
        frequency: 2.4e9,
        load: "RL".into(),
        supply: "VDD".into(),
    }
}

#[test]
fn floating_node_is_refused() {
    let floating = analysis(
        "VDD vdd 0 0.8\nLF vdd d 5n\nS1 d 0 switch\nCS d 0 0.4p\nCX d x 0.1p\nCY x 0 0.1p\n\
         LS d o 3n\nRL o 0 50\n",
    );
    assert_eq!(
        floating.solve().err(),
        Some(SizingError::FloatingNode("x".into()))
    );
}

#[test]
fn node_between_two_inductors_alone_is_singular() {
    let cutset = analysis(
        "VDD vdd 0 0.8\nLA vdd x 2n\nLB x d 3n\nS1 d 0 switch\nCS d 0 0.4p\nLS d o 3n\nRL o 0 50\n",
    );
    assert!(matches!(cutset.solve(), Err(SizingError::Singular(_))));
}

#[test]
fn unreachable_turn_on_conditions_do_not_converge() {
    // an off-resistance of 0.3 of the load drains the shunt capacitance before turn-on
    let leaky = SimpleSwitch {
        on_resistance: 5.0,
        off_resistance: 15.0,
        duty_deg: 180.0,
        transition_deg: 0.0,
    };
    match filter(5.0).size(&DESIGN, &leaky) {
        Err(SizingError::NotConverged {
            iterations,
            residual,
        }) => {
            assert!(iterations <= 50);
            assert!(residual > 1e-3);
        }
        Err(other) => panic!("expected no convergence, got {other}"),
        Ok(sized) => panic!("expected no convergence, got {:?}", sized.free),
    }
}

#[test]
fn free_elements_must_be_two_different_values() {
    let network =
        analysis("VDD vdd 0 0.8\nLF vdd d 5n\nS1 d 0 switch\nCS d 0 0.4p\nLS d o 3n\nRL o 0 50\n");
    assert!(matches!(
        size_elements(&network, ["CS", "CS"]),
        Err(SizingError::Network(_))
    ));
    assert!(matches!(
        size_elements(&network, ["CS", "LX"]),
        Err(SizingError::Network(_))
    ));
}

#[test]
fn conductance_table_must_span_the_period() {
    assert!(matches!(
        Conductance::new(vec![(0.0, 1.0), (180.0, 0.0)]),
        Err(SizingError::Network(_))
    ));
    assert!(matches!(
        Conductance::new(vec![(0.0, 1.0), (90.0, f64::NAN), (360.0, 0.0)]),
        Err(SizingError::NotFinite { .. })
    ));
}

#[test]
fn named_elements_are_sized_like_the_built_in_network() {
    let switch = SimpleSwitch::ideal(180.0, 0.0);
    let built_in = filter(5.0).size(&DESIGN, &switch).unwrap();
    let guess = filter(5.0).initial(180.0);
    let mut network = filter(5.0)
        .analysis(&DESIGN, &switch.conductance().unwrap(), guess[0], guess[1])
        .unwrap();
    network
        .netlist
        .set_value("LS", DESIGN.henries(5.0 + guess[1]))
        .unwrap();
    let named = size_elements(&network, ["CS", "LS"]).unwrap();
    let shunt = DESIGN.farads(built_in.free[0]);
    let series = DESIGN.henries(5.0 + built_in.free[1]);
    assert!(((named.free[0] - shunt) / shunt).abs() < 1e-6);
    assert!(((named.free[1] - series) / series).abs() < 1e-6);
}
