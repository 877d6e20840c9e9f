use std::f64::consts::PI;

use crate::table::{Signal, Span};

/// Points per period of the uniform grid that the rows are resampled to.
pub const GRID: usize = 1024;

/// A harmonic below this fraction of the signal's largest magnitude counts as absent. The DFT
/// of a constant leaves rounding noise near 1e-16 of it, with a phase of no meaning.
pub const RESOLUTION: f64 = 1e-9;

/// One harmonic of a signal written as `amplitude * cos(h omega t + phase)`, with the phase in
/// radians against t = 0.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Harmonic {
    pub amplitude: f64,
    pub phase: f64,
}

impl Harmonic {
    pub fn phase_degrees(&self) -> f64 {
        self.phase.to_degrees()
    }
}

/// Harmonics of one signal over a window, with the largest magnitude on the grid.
#[derive(Debug, Clone, PartialEq)]
pub struct Spectrum {
    pub harmonics: Vec<Harmonic>,
    pub largest: f64,
}

impl Spectrum {
    /// Whether the `index`th harmonic of the list stands above the DFT's rounding noise.
    pub fn resolved(&self, index: usize) -> bool {
        self.harmonics[index].amplitude > RESOLUTION * self.largest
    }
}

/// The signal at `GRID` points per period over the window's whole periods, by linear
/// interpolation between rows. The window's end point is left out, so the grid is one
/// stretch of an exactly periodic sequence.
pub fn resample(signal: &Signal, window: &Span) -> Vec<f64> {
    let count = window.count() * GRID;
    let step = window.period / GRID as f64;
    (0..count)
        .map(|j| signal.at(window.start + j as f64 * step))
        .collect()
}

/// Harmonics `orders` of the signal over the window, by a DFT of the resampled grid. The
/// window must start at a whole period for the phase to count from t = 0.
pub fn harmonics(signal: &Signal, window: &Span, orders: &[usize]) -> Spectrum {
    let samples = resample(signal, window);
    let largest = samples.iter().fold(0.0, |a: f64, &x| a.max(x.abs()));
    let cosine: Vec<f64> = (0..GRID)
        .map(|m| (2.0 * PI * m as f64 / GRID as f64).cos())
        .collect();
    let sine: Vec<f64> = (0..GRID)
        .map(|m| (2.0 * PI * m as f64 / GRID as f64).sin())
        .collect();
    let scale = 2.0 / samples.len() as f64;
    let harmonics = orders
        .iter()
        .map(|&order| {
            let (mut real, mut imaginary) = (0.0, 0.0);
            for (j, &x) in samples.iter().enumerate() {
                let m = (order * j) % GRID;
                real += x * cosine[m];
                imaginary -= x * sine[m];
            }
            let (real, imaginary) = (scale * real, scale * imaginary);
            Harmonic {
                amplitude: real.hypot(imaginary),
                phase: imaginary.atan2(real),
            }
        })
        .collect();
    Spectrum { harmonics, largest }
}
