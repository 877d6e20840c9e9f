#![allow(dead_code)]

use std::f64::consts::PI;
use std::path::{Path, PathBuf};
use std::rc::Rc;

use pemrf_post::{Figure, PostError};

pub const FREQUENCY: f64 = 2.4e9;
pub const PERIOD: f64 = 1.0 / FREQUENCY;
pub const OMEGA: f64 = 2.0 * PI * FREQUENCY;

/// A column as a function of time in seconds.
pub type Wave = Rc<dyn Fn(f64) -> f64>;

pub fn constant(value: f64) -> Wave {
    Rc::new(move |_| value)
}

/// Steps of the rows, in periods, taken in turn. The longest is the interface's T/400.
pub const STEPS: [f64; 4] = [1.0 / 400.0, 1.0 / 640.0, 1.0 / 1000.0, 1.0 / 512.0];

/// The same piecewise-linear shape in every period, as (phase, value) with phases in [0, 1).
pub fn periodic(points: &[(f64, f64)]) -> Wave {
    let points = points.to_vec();
    by_period(move |_| points.clone())
}

/// A piecewise-linear wave whose corners in period n (counted from 0) are `points(n)`, as
/// (phase, value) with phases rising in [0, 1).
pub fn by_period(points: impl Fn(i64) -> Vec<(f64, f64)> + 'static) -> Wave {
    Rc::new(move |t| {
        let x = t / PERIOD;
        let n = x.floor() as i64;
        let mut corners: Vec<(f64, f64)> = Vec::with_capacity(16);
        for m in n - 1..=n + 1 {
            corners.extend(points(m).into_iter().map(|(p, v)| (m as f64 + p, v)));
        }
        let i = corners.partition_point(|c| c.0 <= x).max(1) - 1;
        let (x0, v0) = corners[i];
        let (x1, v1) = corners[i + 1];
        v0 + (v1 - v0) * (x - x0) / (x1 - x0)
    })
}

/// `base` with a triangular spike of `height` at `at` seconds, half a percent of a period wide.
pub fn spike(base: Wave, at: f64, height: f64) -> Wave {
    let width = 0.005 * PERIOD;
    Rc::new(move |t| {
        let triangle = height * (1.0 - (t - at).abs() / width);
        base(t).max(triangle)
    })
}

/// A synthetic wrdata file: the columns over a grid of rows from `start` to `end`.
#[derive(Clone)]
pub struct Case {
    pub start: f64,
    pub end: f64,
    /// the base step pattern, in periods
    pub steps: Vec<f64>,
    /// phases placed in every period, each with a row just before it so that a step in
    /// value there is held
    pub corners: Vec<f64>,
    /// further times in seconds
    pub times: Vec<f64>,
    pub columns: Vec<(String, Wave)>,
}

impl Case {
    pub fn set(&mut self, name: &str, wave: Wave) {
        let column = self
            .columns
            .iter_mut()
            .find(|(n, _)| n == name)
            .unwrap_or_else(|| panic!("no column {name}"));
        column.1 = wave;
    }

    pub fn get(&self, name: &str) -> Wave {
        self.columns
            .iter()
            .find(|(n, _)| n == name)
            .map(|(_, w)| w.clone())
            .unwrap_or_else(|| panic!("no column {name}"))
    }

    pub fn remove(&mut self, name: &str) {
        self.columns.retain(|(n, _)| n != name);
    }

    pub fn spike(&mut self, name: &str, at: f64, height: f64) {
        let wave = spike(self.get(name), at, height);
        self.set(name, wave);
        self.times.push(at);
    }

    pub fn grid(&self) -> Vec<f64> {
        let mut times = Vec::new();
        let mut t = self.start;
        let mut i = 0;
        while t < self.end {
            times.push(t);
            t += self.steps[i % self.steps.len()] * PERIOD;
            i += 1;
        }
        times.push(self.end);
        let first = (self.start / PERIOD).floor() as i64;
        let last = (self.end / PERIOD).ceil() as i64;
        for n in first..=last {
            for &phase in &self.corners {
                let corner = (n as f64 + phase) * PERIOD;
                times.push(corner - 1e-6 * PERIOD);
                times.push(corner);
            }
        }
        times.extend(&self.times);
        times.retain(|&t| t >= self.start && t <= self.end);
        times.sort_by(f64::total_cmp);
        times.dedup();
        times
    }

    pub fn text(&self) -> String {
        use std::fmt::Write;
        let mut text = String::from(" time");
        for (name, _) in &self.columns {
            text.push_str("            ");
            text.push_str(name);
        }
        text.push('\n');
        for t in self.grid() {
            write!(text, " {}", number(t)).unwrap();
            for (_, wave) in &self.columns {
                write!(text, "  {}", number(wave(t))).unwrap();
            }
            text.push('\n');
        }
        text
    }

    pub fn write(&self, folder: &Path, name: &str) -> PathBuf {
        let path = folder.join(name);
        std::fs::write(&path, self.text()).unwrap();
        path
    }
}

/// A number as wrdata prints it, with nine significant digits.
pub fn number(value: f64) -> String {
    let text = format!("{value:.8e}");
    let (mantissa, exponent) = text.split_once('e').unwrap();
    let exponent: i32 = exponent.parse().unwrap();
    let sign = if exponent < 0 { '-' } else { '+' };
    format!("{mantissa}e{sign}{:02}", exponent.abs())
}

/// The figure `name` of a list, which must have been computed.
pub fn value(figures: &[Figure], name: &str) -> f64 {
    let figure = figures
        .iter()
        .find(|f| f.name == name)
        .unwrap_or_else(|| panic!("no figure {name}"));
    match &figure.value {
        Ok(v) => *v,
        Err(e) => panic!("{name} failed: {e}"),
    }
}

/// The error of figure `name`, which must have failed.
pub fn error(figures: &[Figure], name: &str) -> PostError {
    let figure = figures
        .iter()
        .find(|f| f.name == name)
        .unwrap_or_else(|| panic!("no figure {name}"));
    match &figure.value {
        Ok(v) => panic!("{name} = {v} where a failure was expected"),
        Err(e) => e.clone(),
    }
}

pub fn assert_close(name: &str, found: f64, expected: f64, tolerance: f64) {
    assert!(
        (found - expected).abs() <= tolerance,
        "{name} = {found}, expected {expected} within {tolerance}"
    );
}

/// The nominal tran run: a 50 % gate, a drain of 0.1 V at each turn-on against a 2.5 V
/// peak, a 30-degree fall of the switch current, 10 dBm with a second harmonic at
/// -33.98 dBc, 16 mW from VDRAIN, 15 mW from VDRV and 1.44 mW from RFIN.
pub struct Tran {
    pub case: Case,
}

pub const AMPLITUDE: f64 = 1.0;
pub const SECOND: f64 = 0.02;
pub const VON: f64 = 0.1;
pub const PEAK: f64 = 2.5;
pub const CURRENT: f64 = 0.04;
pub const GATE_HIGH: f64 = 3.0;

/// The gate of a stated duty in [0, 1], high at 3 V, with 0.05 T edges.
pub fn gate(duty: f64, high: f64) -> Wave {
    periodic(&[(0.0, 0.0), (0.05, high), (duty, high), (duty + 0.05, 0.0)])
}

/// The drain with `von(n)` at the turn-on of period n (at 0.025 T) and `peak(n)` 0.225 T
/// before it.
pub fn drain(von: impl Fn(i64) -> f64 + 'static, peak: impl Fn(i64) -> f64 + 'static) -> Wave {
    by_period(move |n| {
        vec![
            (0.025, von(n)),
            (0.075, 0.0),
            (0.525, 0.0),
            (0.8, peak(n + 1)),
        ]
    })
}

/// The switch current, rising through the on interval to `CURRENT` where the gate starts to
/// fall (0.505 T), held to 0.51 T, then falling linearly for `ramp` periods to `floor` times
/// its value and staying there.
pub fn switch_current(ramp: f64, floor: f64) -> Wave {
    let low = floor * CURRENT;
    periodic(&[
        (0.05, low),
        (0.505, CURRENT),
        (0.51, CURRENT),
        (0.51 + ramp, low),
    ])
}

/// The ramp of `switch_current` whose 90 to 10 % fall lasts `degrees`.
pub fn ramp(degrees: f64) -> f64 {
    degrees / (0.8 * 360.0)
}

pub fn tran() -> Case {
    let output: Wave =
        Rc::new(|t| AMPLITUDE * (OMEGA * t + 0.3).cos() + SECOND * (2.0 * OMEGA * t + 1.1).cos());
    let rfin = periodic(&[(0.0, 0.0), (0.02, 3.0), (0.48, 3.0), (0.5, 0.0)]);
    let inverted = {
        let rfin = rfin.clone();
        Rc::new(move |t| 3.0 - rfin(t)) as Wave
    };
    let idrain: Wave = Rc::new(|t| 0.02 + 0.01 * (OMEGA * t).sin());
    Case {
        start: 0.0,
        end: 50.0 * PERIOD,
        steps: STEPS.to_vec(),
        corners: vec![
            0.0,
            0.02,
            0.025,
            0.05,
            0.075,
            0.48,
            0.5,
            0.505,
            0.51,
            0.525,
            0.55,
            0.8,
            0.51 + ramp(30.0),
        ],
        times: Vec::new(),
        columns: vec![
            ("rfout".into(), output),
            ("rfin".into(), rfin.clone()),
            ("drain".into(), drain(|_| VON, |_| PEAK)),
            ("gate".into(), gate(0.5, GATE_HIGH)),
            ("vdrain".into(), constant(0.8)),
            ("idrain".into(), idrain),
            ("vdrv".into(), constant(3.0)),
            ("idrv".into(), constant(0.005)),
            ("irfin".into(), constant(0.001)),
            ("isw".into(), switch_current(ramp(30.0), 0.0)),
            ("drv_in_1".into(), rfin),
            ("drv_in_2".into(), inverted),
        ],
    }
}

/// Level k of the amam sweep from 0.
pub fn level_of(t: f64) -> usize {
    ((t / PERIOD / 12.0).floor().max(0.0) as usize).min(14)
}

pub fn supply(level: usize) -> f64 {
    0.10 + 0.05 * level as f64
}

/// An amam run whose level k has the gain `gain(k)` (rfout amplitude over VDRAIN) and the
/// phase `phase(k)` in degrees against rfin, with a settling swell of up to half the
/// amplitude over the first `settle` periods of each odd level, and a 180-degree step of
/// both from t = 60 T.
pub struct Amam {
    pub gain: Rc<dyn Fn(usize) -> f64>,
    pub phase: Rc<dyn Fn(usize) -> f64>,
    pub settle: f64,
}

impl Amam {
    pub fn new() -> Amam {
        Amam {
            gain: Rc::new(|_| 2.0),
            phase: Rc::new(|k| -30.0 + 2.0 * k as f64),
            settle: 7.0,
        }
    }

    pub fn case(&self) -> Case {
        let step = |t: f64| if t >= 60.0 * PERIOD { PI } else { 0.0 };
        let (gain, phase, settle) = (self.gain.clone(), self.phase.clone(), self.settle);
        let output: Wave = Rc::new(move |t| {
            let k = level_of(t);
            let into = t / PERIOD - 12.0 * k as f64;
            let swell = if into < settle && k % 2 == 1 {
                0.5 * (PI * into / settle).sin().powi(2)
            } else {
                0.0
            };
            let amplitude = gain(k) * supply(k) * (1.0 + swell);
            amplitude * (OMEGA * t + step(t) + phase(k).to_radians()).cos()
        });
        let rfin: Wave = Rc::new(move |t| 1.5 + 1.5 * (OMEGA * t + step(t)).cos());
        let drain: Wave = Rc::new(|t| 2.0 * supply(level_of(t)) * (1.0 - (OMEGA * t).cos()));
        Case {
            start: 0.0,
            end: 180.0 * PERIOD,
            steps: STEPS.to_vec(),
            corners: vec![0.0],
            times: Vec::new(),
            columns: vec![
                ("rfout".into(), output),
                ("rfin".into(), rfin),
                ("drain".into(), drain),
                ("vdrain".into(), Rc::new(|t| supply(level_of(t)))),
            ],
        }
    }
}

/// 20 log10(gain(k)) over levels `levels`, as (max - min) / 2.
pub fn expected_deviation(gain: &dyn Fn(usize) -> f64, levels: std::ops::Range<usize>) -> f64 {
    let gains: Vec<f64> = levels.map(|k| 20.0 * gain(k).log10()).collect();
    let high = gains.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let low = gains.iter().copied().fold(f64::INFINITY, f64::min);
    0.5 * (high - low)
}
