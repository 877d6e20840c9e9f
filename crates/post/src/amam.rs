use crate::error::{finite, PostError, Result};
use crate::fourier::{harmonics, Harmonic};
use crate::table::{Span, Table};
use crate::{period, Figure};

/// VDRAIN levels of the sweep, 0.10 to 0.80 V in steps of 0.05 V.
pub const LEVELS: usize = 15;

/// Periods each level is held.
pub const LEVEL_PERIODS: usize = 12;

/// The last periods of each level, over which it is measured.
pub const MEASURED_PERIODS: usize = 5;

/// The first level of the binding range (0.20 V).
pub const BINDING_FIRST: usize = 2;

pub const NAMES: [&str; 4] = ["dev_db", "dev_low_db", "ampm_span_deg", "vds_peak_v"];

/// The nominal VDRAIN of a level counted from 0.
pub fn vdrain(level: usize) -> f64 {
    0.10 + 0.05 * level as f64
}

/// The measurement window of level k counted from 0: its last five periods, from
/// (12 k + 7) T to (12 k + 12) T.
pub fn level_window(level: usize, period: f64) -> Span {
    let last = LEVEL_PERIODS * (level + 1);
    Span::periods(last - MEASURED_PERIODS + 1, last, period)
}

/// The fundamental of rfout over one level's window, with its phase against rfin's.
#[derive(Debug, Clone, PartialEq)]
pub struct Level {
    pub vdrain: f64,
    pub amplitude: Result<f64>,
    pub phase_degrees: Result<f64>,
}

pub fn levels(table: &Table, period: f64) -> Vec<Level> {
    (0..LEVELS)
        .map(|k| {
            let window = level_window(k, period);
            let fundamental = |name: &str| -> Result<Harmonic> {
                let spectrum = harmonics(&table.signal(name)?, &window, &[1]);
                if spectrum.resolved(0) {
                    Ok(spectrum.harmonics[0])
                } else {
                    Err(PostError::Undefined(format!(
                        "{name} has no fundamental at VDRAIN {:.2} V",
                        vdrain(k)
                    )))
                }
            };
            let output = table
                .check_window(&window)
                .and_then(|()| fundamental("rfout"));
            let phase = output.clone().and_then(|output| {
                Ok(output.phase_degrees() - fundamental("rfin")?.phase_degrees())
            });
            Level {
                vdrain: vdrain(k),
                amplitude: output.map(|h| h.amplitude),
                phase_degrees: phase,
            }
        })
        .collect()
}

/// (max g - min g) / 2 with g = 20 log10(A / VDRAIN), over (VDRAIN, A) pairs.
pub fn deviation(points: &[(f64, f64)]) -> Result<f64> {
    if points.is_empty() {
        return Err(PostError::Undefined(
            "no level to take a deviation over".into(),
        ));
    }
    let mut gains = Vec::with_capacity(points.len());
    for &(supply, amplitude) in points {
        if !(supply > 0.0 && amplitude > 0.0) {
            return Err(PostError::Undefined(format!(
                "the fundamental at VDRAIN {supply:.2} V is {amplitude:.4e} V, so it has no gain"
            )));
        }
        gains.push(20.0 * (amplitude / supply).log10());
    }
    let high = gains.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let low = gains.iter().copied().fold(f64::INFINITY, f64::min);
    finite("the deviation", 0.5 * (high - low))
}

/// Largest minus least of phases in degrees, after each is moved by whole turns to lie within
/// 180 degrees of the one before.
pub fn unwrapped_span(phases: &[f64]) -> Result<f64> {
    let Some(&first) = phases.first() else {
        return Err(PostError::Undefined(
            "no level to take a phase span over".into(),
        ));
    };
    let mut previous = first;
    let (mut least, mut largest) = (first, first);
    for &phase in &phases[1..] {
        let step = (phase - previous + 180.0).rem_euclid(360.0) - 180.0;
        previous += step;
        least = least.min(previous);
        largest = largest.max(previous);
    }
    finite("ampm_span_deg", largest - least)
}

pub fn figures(table: &Table, frequency: f64) -> Result<Vec<Figure>> {
    let period = period(frequency)?;
    let measured = levels(table, period);
    let amplitudes = |first: usize| -> Result<Vec<(f64, f64)>> {
        measured[first..]
            .iter()
            .map(|level| Ok((level.vdrain, level.amplitude.clone()?)))
            .collect()
    };
    let phases: Result<Vec<f64>> = measured[BINDING_FIRST..]
        .iter()
        .map(|level| level.phase_degrees.clone())
        .collect();
    let run = Span::periods(1, LEVELS * LEVEL_PERIODS, period);
    let peak = table
        .covers(&run)
        .and_then(|()| Ok(table.signal("drain")?.peak()));

    let values = [
        amplitudes(BINDING_FIRST).and_then(|points| deviation(&points)),
        amplitudes(0).and_then(|points| deviation(&points)),
        phases.and_then(|phases| unwrapped_span(&phases)),
        peak,
    ];
    Ok(NAMES
        .iter()
        .zip(values)
        .map(|(&name, value)| Figure { name, value })
        .collect())
}

/// The level figures of `level_figures`, each level named by its VDRAIN in hundredths of a volt.
pub const LEVEL_NAMES: [&str; 2 * LEVELS] = [
    "amplitude_v_at_010",
    "phase_deg_at_010",
    "amplitude_v_at_015",
    "phase_deg_at_015",
    "amplitude_v_at_020",
    "phase_deg_at_020",
    "amplitude_v_at_025",
    "phase_deg_at_025",
    "amplitude_v_at_030",
    "phase_deg_at_030",
    "amplitude_v_at_035",
    "phase_deg_at_035",
    "amplitude_v_at_040",
    "phase_deg_at_040",
    "amplitude_v_at_045",
    "phase_deg_at_045",
    "amplitude_v_at_050",
    "phase_deg_at_050",
    "amplitude_v_at_055",
    "phase_deg_at_055",
    "amplitude_v_at_060",
    "phase_deg_at_060",
    "amplitude_v_at_065",
    "phase_deg_at_065",
    "amplitude_v_at_070",
    "phase_deg_at_070",
    "amplitude_v_at_075",
    "phase_deg_at_075",
    "amplitude_v_at_080",
    "phase_deg_at_080",
];

/// The amplitude of the fundamental at RFOUT and its phase against RFIN at every level.
pub fn level_figures(table: &Table, frequency: f64) -> Result<Vec<Figure>> {
    let period = period(frequency)?;
    let mut figures = Vec::new();
    for (k, level) in levels(table, period).into_iter().enumerate() {
        figures.push(Figure {
            name: LEVEL_NAMES[2 * k],
            value: level.amplitude,
        });
        figures.push(Figure {
            name: LEVEL_NAMES[2 * k + 1],
            value: level.phase_degrees,
        });
    }
    Ok(figures)
}
