use pemrf_sizing::networks::{Design, Feed, Network};
use pemrf_sizing::{Conductance, Figures, SimpleSwitch};

/// The ramp as a staircase of `width`-degree steps at the ramp's midpoint values, which
/// the crate integrates exactly, interval by interval.
fn staircase(ramp: &Conductance, start: f64, transition: f64, width: f64) -> Conductance {
    let steps = (transition / width).round() as usize;
    let on = ramp.at(0.5 * start);
    let off = ramp.at(0.5 * (start + transition + 360.0));
    let mut points = vec![(0.0, on), (start, on)];
    for k in 0..steps {
        let from = start + transition * k as f64 / steps as f64;
        let to = start + transition * (k + 1) as f64 / steps as f64;
        let siemens = ramp.at(0.5 * (from + to));
        points.push((from, siemens));
        points.push((to, siemens));
    }
    points.push((start + transition, off));
    points.push((360.0, off));
    Conductance::new(points).unwrap()
}

fn figures(conductance: &Conductance) -> Figures {
    let design = Design {
        frequency: 2.4e9,
        load: 50.0,
        supply: 0.8,
    };
    Network::LTypeFilter {
        q: 3.0,
        feed: Feed::Inductance(10.0),
    }
    .analysis(&design, conductance, 0.22, 1.3)
    .unwrap()
    .solve()
    .unwrap()
    .figures()
}

/// A changing conductance is held at its midpoint over steps of at most 0.25 degree. A
/// staircase ten times finer must give the same output power and switch loss within
/// 10^-4, for a short and for the longest transition.
#[test]
fn ramp_steps_against_a_finer_staircase() {
    for transition in [20.0, 180.0] {
        let switch = SimpleSwitch {
            on_resistance: 2.0,
            off_resistance: 1e4,
            duty_deg: 180.0,
            transition_deg: transition,
        };
        let ramp = switch.conductance().unwrap();
        let fine = staircase(&ramp, 180.0 - 0.5 * transition, transition, 0.025);
        let (a, b) = (figures(&ramp), figures(&fine));
        let power = (a.output_power - b.output_power).abs() / b.output_power;
        let loss = (a.losses["S1"] - b.losses["S1"]).abs() / b.losses["S1"];
        assert!(
            power < 1e-4,
            "{transition} degrees: output power differs by {power:e}"
        );
        assert!(
            loss < 1e-4,
            "{transition} degrees: switch loss differs by {loss:e}"
        );
    }
}
