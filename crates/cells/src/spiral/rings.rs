use std::f64::consts::PI;

use nalgebra::{DMatrix, DVector};
use num_complex::Complex64;

use super::filament::{cross_section, separation, spiral_layers, Layer, Part, SELF_GMD};
use super::geometry::Spiral;
use crate::check::CheckError;

/// mu0 in henry per micrometre
const MU0_PER_UM: f64 = 4e-13 * PI;

/// Gauss points per side of each rectangle in the mean-distance quadrature.
const GMD_POINTS: usize = 6;

/// Why a ring calculation cannot be made.
#[derive(Debug, Clone, PartialEq, thiserror::Error)]
pub enum RingsError {
    #[error(transparent)]
    Spiral(#[from] CheckError),
    #[error("{name} is {value}, not a positive finite number")]
    NotPositive { name: &'static str, value: f64 },
    #[error("{name} is {value}, not a finite number")]
    NotFinite { name: &'static str, value: f64 },
    #[error("there is no ring")]
    NoRing,
    #[error("there is no conductor layer")]
    NoLayer,
    #[error("{name} is zero, at least one filament is needed")]
    NoFilaments { name: &'static str },
    #[error("rings {first} and {second} overlap, their radii are closer than the width")]
    RingOverlap { first: usize, second: usize },
    #[error("layers {first} and {second} overlap in height")]
    LayerOverlap { first: usize, second: usize },
    #[error("frequency {0} Hz is negative or not finite")]
    Frequency(f64),
    #[error("the network of {0} filament rings is singular")]
    Singular(usize),
}

/// Filament counts of the rings of a spiral.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Counts {
    pub strips: usize,
    pub topmetal2_slabs: usize,
    pub topmetal1_slabs: usize,
}

impl Counts {
    /// The counts of the project's figures, which a doubling moves by under 1 % at 2.4 GHz.
    pub const STANDARD: Counts = Counts {
        strips: 16,
        topmetal2_slabs: 6,
        topmetal1_slabs: 4,
    };

    pub fn doubled(self) -> Counts {
        Counts {
            strips: 2 * self.strips,
            topmetal2_slabs: 2 * self.topmetal2_slabs,
            topmetal1_slabs: 2 * self.topmetal1_slabs,
        }
    }

    fn filament_counts(self) -> super::filament::Counts {
        super::filament::Counts {
            strips: self.strips,
            topmetal2_slabs: self.topmetal2_slabs,
            topmetal1_slabs: self.topmetal1_slabs,
        }
    }
}

/// Coaxial circular turns in series, each of rectangular cross-section drawn in every layer,
/// the layers of a turn in parallel.
#[derive(Clone, Debug, PartialEq)]
pub struct Rings {
    /// centre-line radius of each turn, um
    pub radii: Vec<f64>,
    /// radial width of every turn, um
    pub width: f64,
    /// filaments across the width
    pub strips: usize,
    pub layers: Vec<Layer>,
}

#[derive(Clone, Copy, Debug)]
struct Filament {
    turn: usize,
    index: usize,
    radius: f64,
    part: Part,
}

/// Filament resistances (ohm) and inductances (H) of every filament ring, with its turn.
struct Network {
    turn: Vec<usize>,
    resistance: Vec<f64>,
    inductance: DMatrix<f64>,
}

impl Rings {
    pub fn new(
        radii: Vec<f64>,
        width: f64,
        strips: usize,
        layers: Vec<Layer>,
    ) -> Result<Rings, RingsError> {
        let rings = Rings {
            radii,
            width,
            strips,
            layers,
        };
        rings.validate()?;
        Ok(rings)
    }

    /// The turns of `spiral` as circles of the octagons' centre-line perimeters, at the corner
    /// whose TopMetal2 sheet resistance at 27 C is `rsh_tm2`, at `temperature` (C).
    pub fn spiral(
        spiral: &Spiral,
        rsh_tm2: f64,
        temperature: f64,
        counts: Counts,
    ) -> Result<Rings, RingsError> {
        let geometry = spiral.geometry()?;
        let tan_pi_8 = std::f64::consts::SQRT_2 - 1.0;
        let radii = (0..geometry.turns)
            .map(|turn| {
                let apothem =
                    (geometry.inner_edge(turn) as f64 + geometry.width as f64 / 2.0) / 1000.0;
                8.0 * apothem * tan_pi_8 / PI
            })
            .collect();
        Rings::new(
            radii,
            geometry.width as f64 / 1000.0,
            counts.strips,
            spiral_layers(spiral.stack, rsh_tm2, temperature, counts.filament_counts()),
        )
    }

    pub fn validate(&self) -> Result<(), RingsError> {
        if self.radii.is_empty() {
            return Err(RingsError::NoRing);
        }
        if self.layers.is_empty() {
            return Err(RingsError::NoLayer);
        }
        positive("conductor width", self.width)?;
        if self.strips == 0 {
            return Err(RingsError::NoFilaments {
                name: "strips across the width",
            });
        }

        // turns
        for &radius in &self.radii {
            positive("ring radius", radius)?;
            positive("inner edge radius", radius - self.width / 2.0)?;
        }
        for (first, a) in self.radii.iter().enumerate() {
            for (second, b) in self.radii.iter().enumerate().skip(first + 1) {
                if (a - b).abs() <= self.width {
                    return Err(RingsError::RingOverlap { first, second });
                }
            }
        }

        // layers
        for layer in &self.layers {
            if !layer.bottom.is_finite() {
                return Err(RingsError::NotFinite {
                    name: "layer bottom",
                    value: layer.bottom,
                });
            }
            positive("layer thickness", layer.thickness)?;
            positive("sheet resistance", layer.sheet_resistance)?;
            if layer.slabs == 0 {
                return Err(RingsError::NoFilaments {
                    name: "slabs through the thickness",
                });
            }
        }
        for (first, a) in self.layers.iter().enumerate() {
            for (second, b) in self.layers.iter().enumerate().skip(first + 1) {
                if a.bottom < b.bottom + b.thickness && b.bottom < a.bottom + a.thickness {
                    return Err(RingsError::LayerOverlap { first, second });
                }
            }
        }
        Ok(())
    }

    /// The filament rings of each turn in parallel and the turns in series.
    pub fn dc_resistance(&self) -> Result<f64, RingsError> {
        self.validate()?;
        let parts = cross_section(self.width, self.strips, &self.layers, 0..self.layers.len());
        let total = self
            .radii
            .iter()
            .map(|&radius| {
                let conductance: f64 = parts
                    .iter()
                    .map(|part| 1.0 / self.filament_resistance(radius + part.lateral, part))
                    .sum();
                1.0 / conductance
            })
            .sum();
        Ok(total)
    }

    /// The impedance of the turns in series at `frequency` (Hz), every turn carrying the same
    /// current and the filament rings of a turn sharing its voltage.
    pub fn impedance(&self, frequency: f64) -> Result<Complex64, RingsError> {
        if !frequency.is_finite() || frequency < 0.0 {
            return Err(RingsError::Frequency(frequency));
        }
        let network = self.network()?;
        let n = network.resistance.len();
        let turns = self.radii.len();
        let omega = 2.0 * PI * frequency;

        // filament currents and turn voltages
        let mut system = DMatrix::<Complex64>::zeros(n + turns, n + turns);
        for i in 0..n {
            for j in 0..n {
                system[(i, j)] = Complex64::new(0.0, omega * network.inductance[(i, j)]);
            }
            system[(i, i)].re = network.resistance[i];
            let turn = network.turn[i];
            system[(i, n + turn)] = Complex64::new(-1.0, 0.0);
            system[(n + turn, i)] = Complex64::new(1.0, 0.0);
        }
        let mut current = DVector::<Complex64>::zeros(n + turns);
        for turn in 0..turns {
            current[n + turn] = Complex64::new(1.0, 0.0);
        }

        let solution = system.lu().solve(&current).ok_or(RingsError::Singular(n))?;
        let total: Complex64 = (0..turns).map(|turn| solution[n + turn]).sum();
        if !total.re.is_finite() || !total.im.is_finite() {
            return Err(RingsError::Singular(n));
        }
        Ok(total)
    }

    /// Resistance (ohm) and inductance (H) at `frequency`.
    pub fn resistance_inductance(&self, frequency: f64) -> Result<(f64, f64), RingsError> {
        positive("frequency", frequency).map_err(|_| RingsError::Frequency(frequency))?;
        let z = self.impedance(frequency)?;
        Ok((z.re, z.im / (2.0 * PI * frequency)))
    }

    /// The resistance at `frequency` over the dc resistance.
    pub fn ratio(&self, frequency: f64) -> Result<f64, RingsError> {
        let dc = self.dc_resistance()?;
        Ok(self.impedance(frequency)?.re / dc)
    }

    fn filament_resistance(&self, radius: f64, part: &Part) -> f64 {
        let layer = &self.layers[part.layer];
        layer.sheet_resistance * layer.thickness / part.thickness * 2.0 * PI * radius / part.width
    }

    fn network(&self) -> Result<Network, RingsError> {
        self.validate()?;
        let parts = cross_section(self.width, self.strips, &self.layers, 0..self.layers.len());
        let mut filaments = Vec::with_capacity(self.radii.len() * parts.len());
        for (turn, &radius) in self.radii.iter().enumerate() {
            for (index, part) in parts.iter().enumerate() {
                filaments.push(Filament {
                    turn,
                    index,
                    radius: radius + part.lateral,
                    part: *part,
                });
            }
        }

        // every turn has the same cross-section, so its pairs are spaced once
        let local = parts.len();
        let mut same = vec![0.0; local * local];
        for i in 0..local {
            for j in 0..i {
                let d = separation(&parts[i].rect(), &parts[j].rect(), GMD_POINTS);
                same[i * local + j] = d;
                same[j * local + i] = d;
            }
        }

        let n = filaments.len();
        let mut inductance = DMatrix::<f64>::zeros(n, n);
        for i in 0..n {
            let a = &filaments[i];
            let gmd = SELF_GMD * (a.part.width + a.part.thickness);
            inductance[(i, i)] = MU0_PER_UM * a.radius * ((8.0 * a.radius / gmd).ln() - 2.0);
            for j in 0..i {
                let b = &filaments[j];
                let rect_a = [a.radius, a.part.z, a.part.width, a.part.thickness];
                let rect_b = [b.radius, b.part.z, b.part.width, b.part.thickness];
                let distance = if a.turn == b.turn {
                    same[a.index * local + b.index]
                } else {
                    separation(&rect_a, &rect_b, GMD_POINTS)
                };

                // the second ring is moved along the line of centres to that distance
                let (dr, dz) = (b.radius - a.radius, b.part.z - a.part.z);
                let scale = distance / dr.hypot(dz);
                let m = maxwell(a.radius, a.radius + scale * dr, scale * dz);
                inductance[(i, j)] = m;
                inductance[(j, i)] = m;
            }
        }

        let resistance = filaments
            .iter()
            .map(|f| self.filament_resistance(f.radius, &f.part))
            .collect();
        Ok(Network {
            turn: filaments.iter().map(|f| f.turn).collect(),
            resistance,
            inductance,
        })
    }
}

fn positive(name: &'static str, value: f64) -> Result<(), RingsError> {
    if value.is_finite() && value > 0.0 {
        Ok(())
    } else {
        Err(RingsError::NotPositive { name, value })
    }
}

/// Maxwell's mutual inductance (H) of coaxial circles of radii `a` and `b` an axial distance
/// `z` apart (um).
///
/// (2/k - k) K - (2/k) E is written as (2/k) K times the tail of the mean's sum, which loses
/// nothing to cancellation when the circles are far apart and k is small.
fn maxwell(a: f64, b: f64, z: f64) -> f64 {
    let sum = (a + b).powi(2) + z * z;
    let m = 4.0 * a * b / sum;
    let complement = ((a - b).powi(2) + z * z) / sum;
    let (first, tail) = agm(complement);
    MU0_PER_UM * (a * b).sqrt() * 2.0 / m.sqrt() * first * tail
}

/// K and the sum of 2^(n-1) c_n^2 from n = 1 of the arithmetic-geometric mean of 1 and the
/// complementary modulus, from the complementary parameter 1 - m.
fn agm(complement: f64) -> (f64, f64) {
    let (mut a, mut b) = (1.0, complement.sqrt());
    let mut tail = 0.0;
    let mut power = 1.0;
    for _ in 0..64 {
        let c = 0.5 * (a - b);
        tail += power * c * c;
        power *= 2.0;
        (a, b) = (0.5 * (a + b), (a * b).sqrt());
        if c <= f64::EPSILON * a {
            break;
        }
    }
    (PI / (2.0 * a), tail)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spiral::Stack;
    use pemrf_sg13g2::layers::Metal;
    use pemrf_sg13g2::stack;

    const MU0: f64 = 4e-7 * PI;

    const GEOMETRIES: [(u32, f64, f64, f64); 3] = [
        (4, 20.0, 5.0, 160.0),
        (5, 10.0, 2.0, 100.0),
        (2, 20.0, 5.0, 200.0),
    ];

    const CORNERS: [(&str, f64, f64); 3] = [
        ("typ", 0.011, 27.0),
        ("slow_hot", 0.0145, 85.0),
        ("fast_cold", 0.0075, -40.0),
    ];

    const STACKS: [Stack; 2] = [Stack::TopMetal2, Stack::TopMetal2TopMetal1];

    fn spiral(
        (turns, width, spacing, inner_diameter): (u32, f64, f64, f64),
        stack_kind: Stack,
    ) -> Spiral {
        let mut spiral = Spiral::new(turns, width, spacing, inner_diameter);
        spiral.stack = stack_kind;
        spiral
    }

    fn topmetal2(slabs: usize) -> Layer {
        Layer {
            bottom: stack::TOPMETAL2_BOTTOM,
            thickness: stack::TOPMETAL2,
            sheet_resistance: stack::RSH_TM2,
            slabs,
        }
    }

    fn elliptic(m: f64) -> (f64, f64) {
        let (first, tail) = agm(1.0 - m);
        (first, first * (1.0 - 0.5 * m - tail))
    }

    /// R/R_dc of an isolated straight bar of the same cross-section, in two dimensions
    fn bar_ratio(width: f64, strips: usize, layers: &[Layer], frequency: f64) -> f64 {
        let parts = cross_section(width, strips, layers, 0..layers.len());
        let n = parts.len();
        let omega = 2.0 * PI * frequency;
        let resistance: Vec<f64> = parts
            .iter()
            .map(|p| {
                let layer = &layers[p.layer];
                layer.sheet_resistance * layer.thickness / p.thickness / p.width
            })
            .collect();

        let mut system = DMatrix::<Complex64>::zeros(n + 1, n + 1);
        for i in 0..n {
            for j in 0..n {
                let distance = if i == j {
                    SELF_GMD * (parts[i].width + parts[i].thickness)
                } else {
                    separation(&parts[i].rect(), &parts[j].rect(), GMD_POINTS)
                };
                let l = -MU0_PER_UM / (2.0 * PI) * distance.ln();
                system[(i, j)] = Complex64::new(0.0, omega * l);
            }
            system[(i, i)].re = resistance[i];
            system[(i, n)] = Complex64::new(-1.0, 0.0);
            system[(n, i)] = Complex64::new(1.0, 0.0);
        }
        let mut current = DVector::<Complex64>::zeros(n + 1);
        current[n] = Complex64::new(1.0, 0.0);
        let z = system.lu().solve(&current).unwrap()[n];
        let dc = 1.0 / resistance.iter().map(|r| 1.0 / r).sum::<f64>();
        z.re / dc
    }

    #[test]
    fn elliptic_integrals_meet_their_tabulated_values() {
        // mpmath's ellipk and ellipe, confirmed by quadrature of the defining integrals
        let table = [
            (0.0, PI / 2.0, PI / 2.0),
            (0.5, 1.854074677301372, 1.350643881047675),
            (0.9, 2.578092113348173, 1.104774732704073),
            (0.99, 3.695637362989875, 1.015993545025224),
        ];
        for (m, first, second) in table {
            let (k, e) = elliptic(m);
            assert!(
                (k - first).abs() < 1e-14 * first,
                "K({m}) is {k}, not {first}"
            );
            assert!(
                (e - second).abs() < 1e-14 * second,
                "E({m}) is {e}, not {second}"
            );
        }
    }

    #[test]
    fn maxwell_formula_meets_the_neumann_integral() {
        for (a, b, z) in [
            (100.0, 50.0, 0.0),
            (100.0, 100.0, 10.0),
            (100.0, 101.0, 0.5),
            (100.0, 10.0, 300.0),
        ] {
            let steps = 200_000;
            let step = 2.0 * PI / steps as f64;
            let sum: f64 = (0..steps)
                .map(|i| {
                    let phi = i as f64 * step;
                    phi.cos() / (a * a + b * b - 2.0 * a * b * phi.cos() + z * z).sqrt()
                })
                .sum();
            let neumann = MU0_PER_UM * a * b / 2.0 * sum * step;
            let m = maxwell(a, b, z);
            assert!(
                (m / neumann - 1.0).abs() < 1e-9,
                "{a} {b} {z}: {m} against {neumann}"
            );
        }
    }

    #[test]
    fn large_ring_meets_the_straight_bar() {
        for stack_kind in STACKS {
            let layers = spiral_layers(
                stack_kind,
                0.0075,
                -40.0,
                Counts::STANDARD.filament_counts(),
            );
            let strips = Counts::STANDARD.strips;
            let ring = Rings::new(vec![5000.0], 20.0, strips, layers.clone()).unwrap();
            let ring_ratio = ring.ratio(2.4e9).unwrap();
            let bar = bar_ratio(20.0, strips, &layers, 2.4e9);
            assert!(
                (ring_ratio / bar - 1.0).abs() < 0.01,
                "{stack_kind:?}: ring {ring_ratio} against bar {bar}"
            );
        }
    }

    #[test]
    fn dc_resistance_meets_the_annulus() {
        for (inner, outer) in [(30.0, 90.0), (100.0, 110.0)] {
            let rings = Rings::new(
                vec![(inner + outer) / 2.0],
                outer - inner,
                Counts::STANDARD.strips,
                vec![topmetal2(2)],
            )
            .unwrap();
            let annulus = 2.0 * PI * stack::RSH_TM2 / (outer / inner).ln();
            let dc = rings.dc_resistance().unwrap();
            assert!(
                (dc / annulus - 1.0).abs() < 1e-3,
                "{inner} to {outer}: {dc} against {annulus}"
            );
        }
    }

    #[test]
    fn low_frequency_inductance_meets_the_current_sheet_expression() {
        for geometry in GEOMETRIES {
            let rings = Rings::spiral(
                &spiral(geometry, Stack::TopMetal2),
                0.011,
                27.0,
                Counts::STANDARD,
            )
            .unwrap();
            let (_, l) = rings.resistance_inductance(1e6).unwrap();

            // circles of Table II of "Simple Accurate Expressions for Planar Spiral Inductances"
            let turns = rings.radii.len() as f64;
            let half = rings.width / 2.0;
            let d_out = 2e-6 * (rings.radii[0] + half);
            let d_in = 2e-6 * (rings.radii[rings.radii.len() - 1] - half);
            let (average, fill) = ((d_out + d_in) / 2.0, (d_out - d_in) / (d_out + d_in));
            let sheet =
                MU0 * turns * turns * average / 2.0 * ((2.46 / fill).ln() + 0.20 * fill * fill);
            assert!(
                (l / sheet - 1.0).abs() < 0.05,
                "{geometry:?}: {l} against {sheet}"
            );
        }
    }

    #[test]
    fn doubling_the_counts_moves_the_ratio_under_1_percent() {
        for stack_kind in STACKS {
            let ratio = |counts: Counts| {
                let spiral = spiral(GEOMETRIES[0], stack_kind);
                Rings::spiral(&spiral, 0.0075, -40.0, counts)
                    .unwrap()
                    .ratio(2.4e9)
                    .unwrap()
            };
            let (standard, doubled) = (ratio(Counts::STANDARD), ratio(Counts::STANDARD.doubled()));
            println!("{stack_kind:?} fast_cold: {standard:.4} standard, {doubled:.4} doubled");
            assert!(
                (standard / doubled - 1.0).abs() < 0.01,
                "{stack_kind:?}: {standard} against {doubled}"
            );
        }
    }

    #[test]
    fn ratio_rises_from_slow_hot_to_fast_cold() {
        for geometry in GEOMETRIES {
            for stack_kind in STACKS {
                let ratios: Vec<f64> = CORNERS
                    .iter()
                    .map(|&(_, rsh_tm2, temperature)| {
                        Rings::spiral(
                            &spiral(geometry, stack_kind),
                            rsh_tm2,
                            temperature,
                            Counts::STANDARD,
                        )
                        .unwrap()
                        .ratio(2.4e9)
                        .unwrap()
                    })
                    .collect();
                println!(
                    "{geometry:?} {stack_kind:?}: typ {:.3}, slow_hot {:.3}, fast_cold {:.3}",
                    ratios[0], ratios[1], ratios[2]
                );
                assert!(1.0 < ratios[1] && ratios[1] < ratios[0] && ratios[0] < ratios[2]);
            }
        }
    }

    #[test]
    fn zero_frequency_gives_the_dc_resistance() {
        let rings = Rings::spiral(
            &spiral(GEOMETRIES[2], Stack::TopMetal2TopMetal1),
            0.011,
            27.0,
            Counts::STANDARD,
        )
        .unwrap();
        let dc = rings.dc_resistance().unwrap();
        let z = rings.impedance(0.0).unwrap();
        assert!(
            (z.re / dc - 1.0).abs() < 1e-12 && z.im == 0.0,
            "{z} against {dc}"
        );
        assert_eq!(rings.ratio(0.0).unwrap(), z.re / dc);
    }

    #[test]
    fn garbled_inputs_fail() {
        let good = Rings::new(vec![100.0, 80.0], 10.0, 4, vec![topmetal2(2)]).unwrap();
        let fails = |rings: &Rings| {
            rings.validate().is_err()
                && rings.dc_resistance().is_err()
                && rings.impedance(2.4e9).is_err()
                && rings.ratio(2.4e9).is_err()
        };

        // conductor
        for width in [f64::NAN, 0.0, -10.0, f64::INFINITY] {
            assert!(
                fails(&Rings {
                    width,
                    ..good.clone()
                }),
                "width {width}"
            );
        }
        assert!(fails(&Rings {
            strips: 0,
            ..good.clone()
        }));

        // turns
        for radius in [f64::NAN, 0.0, -100.0, 5.0, 89.0] {
            let mut rings = good.clone();
            rings.radii[0] = radius;
            assert!(fails(&rings), "radius {radius}");
        }
        let mut rings = good.clone();
        rings.radii[0] = 90.0;
        assert_eq!(
            rings.validate(),
            Err(RingsError::RingOverlap {
                first: 0,
                second: 1
            })
        );
        rings.radii[0] = 90.001;
        assert!(rings.validate().is_ok());
        assert_eq!(
            Rings {
                radii: vec![],
                ..good.clone()
            }
            .validate(),
            Err(RingsError::NoRing)
        );

        // layers
        assert_eq!(
            Rings {
                layers: vec![],
                ..good.clone()
            }
            .validate(),
            Err(RingsError::NoLayer)
        );
        let garbled = [
            Layer {
                bottom: f64::NAN,
                ..topmetal2(2)
            },
            Layer {
                thickness: 0.0,
                ..topmetal2(2)
            },
            Layer {
                thickness: f64::NAN,
                ..topmetal2(2)
            },
            Layer {
                sheet_resistance: 0.0,
                ..topmetal2(2)
            },
            Layer {
                sheet_resistance: -0.011,
                ..topmetal2(2)
            },
            Layer {
                sheet_resistance: f64::NAN,
                ..topmetal2(2)
            },
            Layer {
                slabs: 0,
                ..topmetal2(2)
            },
        ];
        for layer in garbled {
            assert!(
                fails(&Rings {
                    layers: vec![layer],
                    ..good.clone()
                }),
                "{layer:?}"
            );
        }
        let lower = Layer {
            bottom: stack::TOPMETAL2_BOTTOM - 2.0,
            thickness: 2.0,
            ..topmetal2(2)
        };
        assert!(Rings {
            layers: vec![topmetal2(2), lower],
            ..good.clone()
        }
        .validate()
        .is_ok());
        let overlapping = Layer {
            thickness: 2.001,
            ..lower
        };
        assert_eq!(
            Rings {
                layers: vec![topmetal2(2), overlapping],
                ..good.clone()
            }
            .validate(),
            Err(RingsError::LayerOverlap {
                first: 0,
                second: 1
            })
        );

        // frequency
        for frequency in [-1e-9, f64::NAN, f64::INFINITY] {
            assert!(
                matches!(good.impedance(frequency), Err(RingsError::Frequency(_))),
                "{frequency}"
            );
        }
        assert!(good.resistance_inductance(0.0).is_err());

        // spirals and corners
        let stage = spiral(GEOMETRIES[0], Stack::TopMetal2);
        assert!(Rings::spiral(&stage, 0.011, 27.0, Counts::STANDARD).is_ok());
        for broken in [
            Spiral::new(0, 20.0, 5.0, 160.0),
            Spiral::new(4, f64::NAN, 5.0, 160.0),
            Spiral {
                underpass: Metal::Metal5,
                ..stage.clone()
            },
        ] {
            assert!(matches!(
                Rings::spiral(&broken, 0.011, 27.0, Counts::STANDARD),
                Err(RingsError::Spiral(_))
            ));
        }
        for (rsh_tm2, temperature) in [(f64::NAN, 27.0), (-0.011, 27.0), (0.011, f64::NAN)] {
            assert!(Rings::spiral(&stage, rsh_tm2, temperature, Counts::STANDARD).is_err());
        }
        for counts in [
            Counts {
                strips: 0,
                ..Counts::STANDARD
            },
            Counts {
                topmetal2_slabs: 0,
                ..Counts::STANDARD
            },
        ] {
            assert!(Rings::spiral(&stage, 0.011, 27.0, counts).is_err());
        }
        let two_metals = spiral(GEOMETRIES[0], Stack::TopMetal2TopMetal1);
        let counts = Counts {
            topmetal1_slabs: 0,
            ..Counts::STANDARD
        };
        assert!(Rings::spiral(&two_metals, 0.011, 27.0, counts).is_err());
    }
}
