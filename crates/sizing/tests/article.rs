use pemrf_sizing::article;
use pemrf_sizing::networks::{Design, Feed, Network};
use pemrf_sizing::sizing::SizedNetwork;
use pemrf_sizing::SimpleSwitch;

const DESIGN: Design = Design {
    frequency: 1e9,
    load: 1.0,
    supply: 1.0,
};

fn sized(q: f64, feed: Feed) -> SizedNetwork {
    Network::LTypeFilter { q, feed }
        .size(&DESIGN, &SimpleSwitch::ideal(180.0, 0.0))
        .unwrap()
}

/// The six quantities of "Class E with shunt capacitance", in per-unit terms.
fn constants(sized: &SizedNetwork) -> [f64; 6] {
    let figures = sized.figures();
    let dc = figures.dc_current;
    [
        figures.output_power * DESIGN.load / (DESIGN.supply * DESIGN.supply),
        1.0 / sized.free[0],
        sized.free[1].atan().to_degrees(),
        figures.peak_switch_voltage / DESIGN.supply,
        figures.peak_switch_current / dc,
        figures.output_phase_deg,
    ]
}

#[test]
fn constants_of_class_e_with_shunt_capacitance() {
    let values = constants(&sized(1e6, Feed::Choke));
    let printed = [
        (values[0], 4, "0.5768"),
        (values[1], 4, "5.4466"),
        (values[2], 3, "49.052"),
        (values[3], 3, "3.562"),
        (values[4], 4, "2.8621"),
        (values[5], 3, "-32.482"),
    ];
    for (value, digits, text) in printed {
        assert_eq!(format!("{value:.digits$}"), text, "{value}");
    }
}

#[test]
fn ideal_switch_network_loses_nothing_but_harmonics() {
    let figures = sized(1e6, Feed::Choke).figures();
    assert!(
        (figures.drain_efficiency - 1.0).abs() < 1e-6,
        "{}",
        figures.drain_efficiency
    );
    assert!(figures.losses["S1"].abs() < 1e-9, "{:?}", figures.losses);
    assert!((figures.choke_currents["LF"] - figures.dc_current).abs() < 1e-12);
    let supply: f64 = figures.losses.values().sum();
    assert!((supply - figures.supply_power).abs() < 1e-9);
}

/// The distance to the closed forms falls as 1 / Q from 10^3 to 10^6, and the value
/// extrapolated from 10^5 and 10^6 lies within 10^-6 of them.
#[test]
fn loaded_q_converges_on_the_choke_solution() {
    let exact = article::constants().values();
    let qs = [1e3, 1e4, 1e5, 1e6];
    let values: Vec<[f64; 6]> = qs
        .iter()
        .map(|&q| constants(&sized(q, Feed::Choke)))
        .collect();
    for k in 0..6 {
        let scale = exact[k].abs();
        for (q, value) in qs.iter().zip(&values) {
            let error = (value[k] - exact[k]).abs() / scale;
            assert!(
                error * q < 20.0,
                "quantity {k} at Q {q}: relative error {error:e}"
            );
        }
        let extrapolated = values[3][k] + (values[3][k] - values[2][k]) / 9.0;
        let error = (extrapolated - exact[k]).abs() / scale;
        assert!(
            error < 1e-6,
            "quantity {k} extrapolated: relative error {error:e}"
        );
    }
}

/// A finite dc feed of growing inductance approaches the choke solution at the same Q,
/// and at wL/R = 10^8 lies within 10^-6 of it.
#[test]
fn growing_dc_feed_converges_on_the_choke() {
    for q in [1e3, 1e6] {
        let choke = sized(q, Feed::Choke);
        let reference = constants(&choke);
        let mut previous = f64::INFINITY;
        for feed in [1e2, 1e4, 1e6, 1e8] {
            let finite = sized(q, Feed::Inductance(feed));
            let values = constants(&finite);
            let distance = values
                .iter()
                .zip(&reference)
                .map(|(v, r)| ((v - r) / r).abs())
                .fold(0.0, f64::max)
                .max(((finite.free[0] - choke.free[0]) / choke.free[0]).abs())
                .max(((finite.free[1] - choke.free[1]) / choke.free[1]).abs());
            assert!(
                distance < previous,
                "Q {q}, feed {feed}: {distance:e} after {previous:e}"
            );
            previous = distance;
        }
        assert!(previous < 1e-6, "Q {q}: {previous:e}");
    }
}

#[test]
fn article_filter_equations_match_the_solver_at_every_table_period() {
    for duty in article::TABLE1_DUTIES {
        let (c, l) = article::high_q_filter(duty.to_radians());
        let sized = Network::LTypeFilter {
            q: 1e6,
            feed: Feed::Choke,
        }
        .size(&DESIGN, &SimpleSwitch::ideal(duty, 0.0))
        .unwrap();
        assert!(
            ((sized.free[0] - c) / c).abs() < 1e-4,
            "{duty}: c {} {c}",
            sized.free[0]
        );
        assert!(
            ((sized.free[1] - l) / l).abs() < 1e-4,
            "{duty}: l {} {l}",
            sized.free[1]
        );
    }
}

/// The loss of a small on-resistance r against the integral of the switch current of
/// equation (14), r I0^2 (pi^2 + 28) / 16 with I0 = Pout / Vcc, and the load's loss
/// against the power of the fundamental.
#[test]
fn switch_and_load_losses_match_the_waveform_integrals() {
    let design = Design {
        frequency: 2.4e9,
        load: 50.0,
        supply: 0.8,
    };
    let on_resistance = 0.005;
    let sized = Network::LTypeFilter {
        q: 1e6,
        feed: Feed::Choke,
    }
    .size(&design, &SimpleSwitch::ideal(180.0, on_resistance))
    .unwrap();
    let figures = sized.figures();
    let dc = figures.output_power / design.supply;
    let pi2 = std::f64::consts::PI.powi(2);
    let hand = on_resistance * dc * dc * (pi2 + 28.0) / 16.0;
    let ratio = figures.losses["S1"] / hand;
    assert!(
        (ratio - 1.0).abs() < 2e-3,
        "switch loss over the hand value: {ratio}"
    );
    let load = figures.losses["RL"] / figures.output_power;
    assert!(
        (load - 1.0).abs() < 1e-6,
        "load loss over the fundamental power: {load}"
    );
}
