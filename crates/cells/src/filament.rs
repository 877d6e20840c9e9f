use std::f64::consts::PI;

use nalgebra::{DMatrix, DVector};
use num_complex::Complex64;
use pemrf_sg13g2::stack;

use crate::check::CheckError;
use crate::spiral::{Spiral, Stack};
use crate::spiral_model::{self, Corner};
use pemrf_sg13g2::layers::Metal;

/// mu0 / (4 pi) in henry per micrometre, the unit of the partial inductance matrix
const MU0_4PI_PER_UM: f64 = 1e-13;

/// Geometric mean distance of a rectangle from itself, as a fraction of width plus thickness.
pub(crate) const SELF_GMD: f64 = 0.2235;

/// Parallel filaments closer than this many cross-section diagonals get the mean distance of
/// their rectangles by quadrature, and farther ones the distance of their centres.
const NEAR: f64 = 3.0;

/// Gauss points per side of each rectangle in the mean-distance quadrature.
const GMD_POINTS_SAME: usize = 6;
const GMD_POINTS_NEAR: usize = 4;

/// Gauss points on each side of the closest approach in the Neumann integral.
const NEUMANN_POINTS: usize = 12;

/// Rows factored together, so that each finished row of the factor is read once per block.
const BLOCK: usize = 16;

/// Why a filament calculation cannot be made.
#[derive(Debug, Clone, PartialEq, thiserror::Error)]
pub enum FilamentError {
    #[error(transparent)]
    Spiral(#[from] CheckError),
    #[error("{name} is {value}, not a positive finite number")]
    NotPositive { name: &'static str, value: f64 },
    #[error("{name} is {value}, not a finite number")]
    NotFinite { name: &'static str, value: f64 },
    #[error("the winding has no segment")]
    EmptyPath,
    #[error("segment {index} has zero length")]
    ZeroLength { index: usize },
    #[error("the winding has no conductor layer")]
    NoLayer,
    #[error("{name} is zero, at least one filament is needed")]
    NoFilaments { name: &'static str },
    #[error("{given} sheet resistances were given for {layers} layers")]
    LayerCount { given: usize, layers: usize },
    #[error("frequency {0} Hz is negative or not finite")]
    Frequency(f64),
    #[error("the network has a zero or non-finite pivot at filament {0}")]
    Singular(usize),
}

/// One metal of the winding, heights and thickness in um and sheet resistance in ohm.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Layer {
    pub bottom: f64,
    pub thickness: f64,
    pub sheet_resistance: f64,
    /// filaments through the thickness
    pub slabs: usize,
}

/// A chain of straight conductor segments that carry the same current, every segment drawn
/// in each layer and its layers joined at both ends.
#[derive(Clone, Debug, PartialEq)]
pub struct Winding {
    /// start and end of each segment's centre line, um
    pub segments: Vec<[[f64; 2]; 2]>,
    pub width: f64,
    /// filaments across the width
    pub strips: usize,
    pub layers: Vec<Layer>,
}

/// Filament counts of a spiral's winding.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Counts {
    pub strips: usize,
    pub topmetal2_slabs: usize,
    pub topmetal1_slabs: usize,
}

impl Counts {
    /// The counts of the project's figures, which a doubling moves by under 2 % at 2.4 GHz.
    pub const STANDARD: Counts = Counts {
        strips: 10,
        topmetal2_slabs: 3,
        topmetal1_slabs: 2,
    };

    pub fn doubled(self) -> Counts {
        Counts {
            strips: 2 * self.strips,
            topmetal2_slabs: 2 * self.topmetal2_slabs,
            topmetal1_slabs: 2 * self.topmetal1_slabs,
        }
    }
}

/// The conductor layers of a spiral's stack at the corner whose TopMetal2 sheet resistance at
/// 27 C is `rsh_tm2`, at `temperature` (C).
pub fn spiral_layers(
    stack_kind: Stack,
    rsh_tm2: f64,
    temperature: f64,
    counts: Counts,
) -> Vec<Layer> {
    let corner = Corner {
        name: "",
        rsh_tm2,
        temperature,
    };
    let mut layers = vec![Layer {
        bottom: stack::TOPMETAL2_BOTTOM,
        thickness: stack::TOPMETAL2,
        sheet_resistance: spiral_model::sheet_resistance(Metal::TopMetal2, &corner),
        slabs: counts.topmetal2_slabs,
    }];
    if stack_kind == Stack::TopMetal2TopMetal1 {
        layers.push(Layer {
            bottom: stack::TOPMETAL1_BOTTOM,
            thickness: stack::TOPMETAL1,
            sheet_resistance: spiral_model::sheet_resistance(Metal::TopMetal1, &corner),
            slabs: counts.topmetal1_slabs,
        });
    }
    layers
}

impl Winding {
    /// The winding of `spiral` from the end of its outer lead to its inner end, without the
    /// underpass.
    pub fn spiral(
        spiral: &Spiral,
        rsh_tm2: f64,
        temperature: f64,
        counts: Counts,
    ) -> Result<Winding, FilamentError> {
        let line = spiral.centreline()?;
        let segments = line.windows(2).map(|pair| [pair[0], pair[1]]).collect();
        let winding = Winding {
            segments,
            width: spiral.width,
            strips: counts.strips,
            layers: spiral_layers(spiral.stack, rsh_tm2, temperature, counts),
        };
        winding.validate()?;
        Ok(winding)
    }

    pub fn validate(&self) -> Result<(), FilamentError> {
        if self.segments.is_empty() {
            return Err(FilamentError::EmptyPath);
        }
        if self.layers.is_empty() {
            return Err(FilamentError::NoLayer);
        }
        positive("conductor width", self.width)?;
        if self.strips == 0 {
            return Err(FilamentError::NoFilaments {
                name: "strips across the width",
            });
        }
        for (index, [a, b]) in self.segments.iter().enumerate() {
            for v in [a[0], a[1], b[0], b[1]] {
                if !v.is_finite() {
                    return Err(FilamentError::NotFinite {
                        name: "segment end",
                        value: v,
                    });
                }
            }
            if (b[0] - a[0]).hypot(b[1] - a[1]) <= 0.0 {
                return Err(FilamentError::ZeroLength { index });
            }
        }
        for layer in &self.layers {
            if !layer.bottom.is_finite() {
                return Err(FilamentError::NotFinite {
                    name: "layer bottom",
                    value: layer.bottom,
                });
            }
            positive("layer thickness", layer.thickness)?;
            positive("sheet resistance", layer.sheet_resistance)?;
            if layer.slabs == 0 {
                return Err(FilamentError::NoFilaments {
                    name: "slabs through the thickness",
                });
            }
        }
        Ok(())
    }

    /// The series resistance of the segments counted in squares, the layers of each segment in
    /// parallel.
    pub fn dc_resistance(&self) -> Result<f64, FilamentError> {
        self.validate()?;
        let conductance: f64 = self.layers.iter().map(|l| 1.0 / l.sheet_resistance).sum();
        let squares: f64 = self
            .segments
            .iter()
            .map(|[a, b]| (b[0] - a[0]).hypot(b[1] - a[1]) / self.width)
            .sum();
        Ok(squares / conductance)
    }

    /// The filaments and their partial inductance matrix.
    pub fn network(&self) -> Result<Network, FilamentError> {
        self.validate()?;
        let local = cross_section(self);
        let mut filaments = Vec::new();
        for (segment, [a, b]) in self.segments.iter().enumerate() {
            let length = (b[0] - a[0]).hypot(b[1] - a[1]);
            let direction = [(b[0] - a[0]) / length, (b[1] - a[1]) / length];
            let normal = [-direction[1], direction[0]];
            for (index, part) in local.iter().enumerate() {
                filaments.push(Filament {
                    segment,
                    index,
                    start: [
                        a[0] + part.lateral * normal[0],
                        a[1] + part.lateral * normal[1],
                    ],
                    direction,
                    length,
                    z: part.z,
                    width: part.width,
                    thickness: part.thickness,
                    layer: part.layer,
                });
            }
        }

        // within one segment every pair repeats, so their mean distances are found once
        let n_local = local.len();
        let mut same = vec![0.0; n_local * n_local];
        for i in 0..n_local {
            for j in 0..=i {
                let v = if i == j {
                    (SELF_GMD * (local[i].width + local[i].thickness)).ln()
                } else {
                    ln_gmd(&local[i].rect(), &local[j].rect(), GMD_POINTS_SAME)
                };
                same[i * n_local + j] = v;
                same[j * n_local + i] = v;
            }
        }

        let n = filaments.len();
        let mut inductance = vec![0.0; n * n];
        for i in 0..n {
            for j in 0..=i {
                let (a, b) = (&filaments[i], &filaments[j]);
                let m = if a.segment == b.segment {
                    let g = same[a.index * n_local + b.index].exp();
                    parallel_mutual([0.0, a.length], [0.0, b.length], g)
                } else {
                    mutual(a, b)
                };
                inductance[i * n + j] = m;
                inductance[j * n + i] = m;
            }
        }

        let resistance = filaments
            .iter()
            .map(|f| {
                let layer = &self.layers[f.layer];
                layer.thickness / f.thickness * f.length / f.width
            })
            .collect();
        Ok(Network {
            segments: self.segments.len(),
            filament_segment: filaments.iter().map(|f| f.segment).collect(),
            filament_layer: filaments.iter().map(|f| f.layer).collect(),
            squares: resistance,
            inductance,
            sheet_resistance: self.layers.iter().map(|l| l.sheet_resistance).collect(),
        })
    }
}

fn positive(name: &'static str, value: f64) -> Result<(), FilamentError> {
    if value.is_finite() && value > 0.0 {
        Ok(())
    } else {
        Err(FilamentError::NotPositive { name, value })
    }
}

/// The filaments of a winding and their partial inductances, ready to solve at any frequency
/// and for any sheet resistances of its layers.
#[derive(Clone, Debug)]
pub struct Network {
    segments: usize,
    filament_segment: Vec<usize>,
    filament_layer: Vec<usize>,
    /// length over width times the layer's thickness over the filament's
    squares: Vec<f64>,
    /// row-major, in units of mu0 / (4 pi) um
    inductance: Vec<f64>,
    sheet_resistance: Vec<f64>,
}

impl Network {
    pub fn filaments(&self) -> usize {
        self.squares.len()
    }

    /// The same network with other sheet resistances, one per layer.
    pub fn with_sheet_resistance(
        &self,
        sheet_resistance: &[f64],
    ) -> Result<Network, FilamentError> {
        if sheet_resistance.len() != self.sheet_resistance.len() {
            return Err(FilamentError::LayerCount {
                given: sheet_resistance.len(),
                layers: self.sheet_resistance.len(),
            });
        }
        for &r in sheet_resistance {
            positive("sheet resistance", r)?;
        }
        let mut network = self.clone();
        network.sheet_resistance = sheet_resistance.to_vec();
        Ok(network)
    }

    /// The impedance of the whole chain at `frequency` (Hz), with the same current forced
    /// through every segment and the filaments of a segment sharing its voltage.
    pub fn impedance(&self, frequency: f64) -> Result<Complex64, FilamentError> {
        if !frequency.is_finite() || frequency < 0.0 {
            return Err(FilamentError::Frequency(frequency));
        }
        let n = self.filaments();
        let omega = 2.0 * PI * frequency * MU0_4PI_PER_UM;

        // z = r + j omega l, factored as l d l^T
        let mut re = vec![0.0; n * n];
        let mut im = vec![0.0; n * n];
        for i in 0..n {
            for j in 0..=i {
                im[i * n + j] = omega * self.inductance[i * n + j];
            }
            re[i * n + i] = self.squares[i] * self.sheet_resistance[self.filament_layer[i]];
        }
        let pivots = factor(&mut re, &mut im, n)?;

        // y = b^T z^-1 b = k^T d^-1 k with k = l^-1 b, one column per segment
        let s = self.segments;
        let mut columns = Vec::with_capacity(s);
        for segment in 0..s {
            let mut kr = vec![0.0; n];
            let mut ki = vec![0.0; n];
            for i in 0..n {
                if self.filament_segment[i] == segment {
                    kr[i] = 1.0;
                }
            }
            forward(&re, &im, n, &mut kr, &mut ki);
            columns.push((kr, ki));
        }
        let inverse: Vec<Complex64> = pivots.iter().map(|d| 1.0 / d).collect();
        let mut admittance = DMatrix::<Complex64>::zeros(s, s);
        for p in 0..s {
            for q in 0..=p {
                let (ar, ai) = &columns[p];
                let (br, bi) = &columns[q];
                let mut sum = Complex64::new(0.0, 0.0);
                for i in 0..n {
                    sum += Complex64::new(ar[i], ai[i]) * inverse[i] * Complex64::new(br[i], bi[i]);
                }
                admittance[(p, q)] = sum;
                admittance[(q, p)] = sum;
            }
        }

        let ones = DVector::<Complex64>::from_element(s, Complex64::new(1.0, 0.0));
        let voltages = admittance
            .lu()
            .solve(&ones)
            .ok_or(FilamentError::Singular(n))?;
        let total: Complex64 = voltages.iter().sum();
        if !total.re.is_finite() || !total.im.is_finite() {
            return Err(FilamentError::Singular(n));
        }
        Ok(total)
    }

    /// Resistance (ohm) and inductance (H) at `frequency`.
    pub fn resistance_inductance(&self, frequency: f64) -> Result<(f64, f64), FilamentError> {
        positive("frequency", frequency).map_err(|_| FilamentError::Frequency(frequency))?;
        let z = self.impedance(frequency)?;
        Ok((z.re, z.im / (2.0 * PI * frequency)))
    }
}

#[derive(Clone, Copy, Debug)]
struct Part {
    lateral: f64,
    z: f64,
    width: f64,
    thickness: f64,
    layer: usize,
}

impl Part {
    fn rect(&self) -> [f64; 4] {
        [self.lateral, self.z, self.width, self.thickness]
    }
}

#[derive(Clone, Copy, Debug)]
struct Filament {
    segment: usize,
    index: usize,
    start: [f64; 2],
    direction: [f64; 2],
    length: f64,
    z: f64,
    width: f64,
    thickness: f64,
    layer: usize,
}

/// Edges of `count` cells over [0, 1], finer towards both ends.
pub(crate) fn graded(count: usize) -> Vec<f64> {
    (0..=count)
        .map(|k| 0.5 * (1.0 - (PI * k as f64 / count as f64).cos()))
        .collect()
}

/// The filaments of one segment's cross-section, lateral offset from the centre line.
fn cross_section(winding: &Winding) -> Vec<Part> {
    let across = graded(winding.strips);
    let mut parts = Vec::new();
    for (layer_index, layer) in winding.layers.iter().enumerate() {
        let through = graded(layer.slabs);
        for j in 0..layer.slabs {
            let z0 = layer.bottom + through[j] * layer.thickness;
            let z1 = layer.bottom + through[j + 1] * layer.thickness;
            for i in 0..winding.strips {
                let y0 = (across[i] - 0.5) * winding.width;
                let y1 = (across[i + 1] - 0.5) * winding.width;
                parts.push(Part {
                    lateral: 0.5 * (y0 + y1),
                    z: 0.5 * (z0 + z1),
                    width: y1 - y0,
                    thickness: z1 - z0,
                    layer: layer_index,
                });
            }
        }
    }
    parts
}

/// Gauss-Legendre nodes and weights on [0, 1].
fn gauss(count: usize) -> Vec<(f64, f64)> {
    let mut rule = Vec::with_capacity(count);
    for k in 0..count {
        let mut x = (PI * (k as f64 + 0.75) / (count as f64 + 0.5)).cos();
        let mut derivative = 1.0;
        for _ in 0..100 {
            let (mut p0, mut p1) = (1.0, x);
            for m in 2..=count {
                let p2 = ((2 * m - 1) as f64 * x * p1 - (m - 1) as f64 * p0) / m as f64;
                p0 = p1;
                p1 = p2;
            }
            if count == 1 {
                p0 = 1.0;
                p1 = x;
            }
            derivative = count as f64 * (x * p1 - p0) / (x * x - 1.0);
            let step = p1 / derivative;
            x -= step;
            if step.abs() < 1e-15 {
                break;
            }
        }
        let weight = 2.0 / ((1.0 - x * x) * derivative * derivative);
        rule.push((0.5 * (1.0 - x), 0.5 * weight));
    }
    rule
}

/// Mean of ln r between two rectangles (centre y, centre z, width, thickness) by quadrature.
pub(crate) fn ln_gmd(a: &[f64; 4], b: &[f64; 4], points: usize) -> f64 {
    let rule = gauss(points);
    let nodes = |centre: f64, size: f64| -> Vec<(f64, f64)> {
        rule.iter()
            .map(|&(x, w)| (centre + (x - 0.5) * size, w))
            .collect()
    };
    let (ay, az, by, bz) = (
        nodes(a[0], a[2]),
        nodes(a[1], a[3]),
        nodes(b[0], b[2]),
        nodes(b[1], b[3]),
    );
    let mut sum = 0.0;
    for &(y1, w1) in &ay {
        for &(z1, w2) in &az {
            for &(y2, w3) in &by {
                for &(z2, w4) in &bz {
                    let r2 = (y1 - y2).powi(2) + (z1 - z2).powi(2);
                    sum += w1 * w2 * w3 * w4 * 0.5 * r2.ln();
                }
            }
        }
    }
    sum
}

/// Mutual inductance of parallel filaments over the axial intervals `a` and `b` a distance
/// `d` apart, in units of mu0 / (4 pi) um.
pub(crate) fn parallel_mutual(a: [f64; 2], b: [f64; 2], d: f64) -> f64 {
    let g = |u: f64| u * (u / d).asinh() - (u * u + d * d).sqrt();
    g(a[1] - b[0]) - g(a[0] - b[0]) - g(a[1] - b[1]) + g(a[0] - b[1])
}

fn mutual(a: &Filament, b: &Filament) -> f64 {
    let cosine = a.direction[0] * b.direction[0] + a.direction[1] * b.direction[1];
    if cosine.abs() < 1e-9 {
        return 0.0;
    }
    if cosine.abs() > 1.0 - 1e-9 {
        return parallel(a, b, cosine.signum());
    }
    neumann(a, b, cosine)
}

fn parallel(a: &Filament, b: &Filament, sense: f64) -> f64 {
    let u = a.direction;
    let normal = [-u[1], u[0]];
    let offset = [b.start[0] - a.start[0], b.start[1] - a.start[1]];
    let along = offset[0] * u[0] + offset[1] * u[1];
    let lateral = offset[0] * normal[0] + offset[1] * normal[1];
    let dz = b.z - a.z;
    let interval = if sense > 0.0 {
        [along, along + b.length]
    } else {
        [along - b.length, along]
    };
    let centre = lateral.hypot(dz);
    let diagonal = a.width.hypot(a.thickness).max(b.width.hypot(b.thickness));
    let d = if centre < NEAR * diagonal {
        let ra = [0.0, 0.0, a.width, a.thickness];
        let rb = [lateral, dz, b.width, b.thickness];
        ln_gmd(&ra, &rb, GMD_POINTS_NEAR).exp()
    } else {
        centre
    };
    sense * parallel_mutual([0.0, a.length], interval, d)
}

/// Neumann's integral for filaments at an angle, the inner integral in closed form and the
/// outer one split at the closest approach.
///
/// Filaments of neighbouring segments cross near a corner, so the distance is softened by the
/// mean self distance of the two cross-sections to keep the integrand finite there.
fn neumann(a: &Filament, b: &Filament, cosine: f64) -> f64 {
    let soft = SELF_GMD * SELF_GMD * (a.width + a.thickness) * (b.width + b.thickness);
    let (ua, ub) = (a.direction, b.direction);
    let w0 = [a.start[0] - b.start[0], a.start[1] - b.start[1]];
    let dz = a.z - b.z;
    let closest = (cosine * (w0[0] * ub[0] + w0[1] * ub[1]) - (w0[0] * ua[0] + w0[1] * ua[1]))
        / (1.0 - cosine * cosine);
    let split = closest.clamp(0.0, a.length);

    let inner = |s: f64| {
        let p = [w0[0] + s * ua[0], w0[1] + s * ua[1]];
        let along = p[0] * ub[0] + p[1] * ub[1];
        let h2 = p[0] * p[0] + p[1] * p[1] + dz * dz - along * along + soft;
        let h = h2.max(soft).sqrt();
        ((b.length - along) / h).asinh() + (along / h).asinh()
    };

    let mut sum = 0.0;
    for &(x, w) in gauss_cached() {
        let lower = split;
        let upper = a.length - split;
        if lower > 0.0 {
            sum += w * 2.0 * x * lower * inner(split - lower * x * x);
        }
        if upper > 0.0 {
            sum += w * 2.0 * x * upper * inner(split + upper * x * x);
        }
    }
    cosine * sum
}

fn gauss_cached() -> &'static [(f64, f64)] {
    use std::sync::OnceLock;
    static RULE: OnceLock<Vec<(f64, f64)>> = OnceLock::new();
    RULE.get_or_init(|| gauss(NEUMANN_POINTS))
}

/// In-place l d l^T factor of the complex symmetric matrix (re + j im), lower triangle,
/// returning the pivots d.
///
/// No pivoting is done, which is safe because both the real and the imaginary part are
/// positive definite.
fn factor(re: &mut [f64], im: &mut [f64], n: usize) -> Result<Vec<Complex64>, FilamentError> {
    let mut pivots = vec![Complex64::new(0.0, 0.0); n];
    let mut ur = vec![0.0; BLOCK * n];
    let mut ui = vec![0.0; BLOCK * n];
    let mut start = 0;
    while start < n {
        let end = (start + BLOCK).min(n);
        for r in start..end {
            let row = (r - start) * n;
            ur[row..row + r + 1].copy_from_slice(&re[r * n..r * n + r + 1]);
            ui[row..row + r + 1].copy_from_slice(&im[r * n..r * n + r + 1]);
        }
        for k in 0..end {
            if k >= start {
                let row = (k - start) * n;
                for m in 0..k {
                    let l = Complex64::new(ur[row + m], ui[row + m]) / pivots[m];
                    re[k * n + m] = l.re;
                    im[k * n + m] = l.im;
                }
                let (dr, di) = dot(
                    &ur[row..row + k],
                    &ui[row..row + k],
                    &re[k * n..k * n + k],
                    &im[k * n..k * n + k],
                );
                let value = Complex64::new(ur[row + k] - dr, ui[row + k] - di);
                if !(value.norm() > 0.0) || !value.re.is_finite() || !value.im.is_finite() {
                    return Err(FilamentError::Singular(k));
                }
                pivots[k] = value;
                re[k * n + k] = 1.0;
                im[k * n + k] = 0.0;
            }
            let (lr, li) = (&re[k * n..k * n + k], &im[k * n..k * n + k]);
            for r in start.max(k + 1)..end {
                let row = (r - start) * n;
                let (dr, di) = dot(&ur[row..row + k], &ui[row..row + k], lr, li);
                ur[row + k] -= dr;
                ui[row + k] -= di;
            }
        }
        start = end;
    }
    Ok(pivots)
}

/// Sum of u v over two complex vectors stored as real and imaginary parts.
fn dot(ur: &[f64], ui: &[f64], vr: &[f64], vi: &[f64]) -> (f64, f64) {
    const LANES: usize = 4;
    let mut sr = [0.0; LANES];
    let mut si = [0.0; LANES];
    let chunks = ur.len() / LANES;
    for c in 0..chunks {
        let o = c * LANES;
        for l in 0..LANES {
            let (a, b, x, y) = (ur[o + l], ui[o + l], vr[o + l], vi[o + l]);
            sr[l] += a * x - b * y;
            si[l] += a * y + b * x;
        }
    }
    let mut re = sr.iter().sum::<f64>();
    let mut im = si.iter().sum::<f64>();
    for i in chunks * LANES..ur.len() {
        re += ur[i] * vr[i] - ui[i] * vi[i];
        im += ur[i] * vi[i] + ui[i] * vr[i];
    }
    (re, im)
}

/// Solves l y = b in place with the unit lower factor.
fn forward(re: &[f64], im: &[f64], n: usize, yr: &mut [f64], yi: &mut [f64]) {
    for i in 0..n {
        let (dr, di) = dot(
            &re[i * n..i * n + i],
            &im[i * n..i * n + i],
            &yr[..i],
            &yi[..i],
        );
        yr[i] -= dr;
        yi[i] -= di;
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use pemrf_sg13g2::layers::Metal;

    const MU0: f64 = 4e-7 * PI;

    fn stage(stack_kind: Stack) -> Spiral {
        let mut spiral = Spiral::new(4, 20.0, 5.0, 160.0);
        spiral.stack = stack_kind;
        if stack_kind == Stack::TopMetal2TopMetal1 {
            spiral.underpass = Metal::Metal5;
        }
        spiral
    }

    fn bar(segments: Vec<[[f64; 2]; 2]>, width: f64, strips: usize, slabs: usize) -> Winding {
        Winding {
            segments,
            width,
            strips,
            layers: vec![Layer {
                bottom: stack::TOPMETAL2_BOTTOM,
                thickness: stack::TOPMETAL2,
                sheet_resistance: stack::RSH_TM2,
                slabs,
            }],
        }
    }

    /// Grover's bar, length and cross-section in um, henry
    fn grover_bar(length: f64, width: f64, thickness: f64) -> f64 {
        let s = width + thickness;
        MU0 / (2.0 * PI) * length * 1e-6 * ((2.0 * length / s).ln() + 0.5 + 0.2235 * s / length)
    }

    fn grover_parallel(length: f64, distance: f64) -> f64 {
        let x = length / distance;
        MU0 / (2.0 * PI)
            * length
            * 1e-6
            * ((x + (1.0 + x * x).sqrt()).ln() - (1.0 + 1.0 / (x * x)).sqrt() + 1.0 / x)
    }

    #[test]
    fn dc_limit_is_the_count_of_squares() {
        for stack_kind in [Stack::TopMetal2, Stack::TopMetal2TopMetal1] {
            let winding =
                Winding::spiral(&stage(stack_kind), 0.0145, 85.0, Counts::STANDARD).unwrap();
            let squares = winding.dc_resistance().unwrap();
            let z = winding.network().unwrap().impedance(1e3).unwrap();
            assert!(
                (z.re / squares - 1.0).abs() < 1e-3,
                "{stack_kind:?}: {} against {squares}",
                z.re
            );
        }
        let winding =
            Winding::spiral(&stage(Stack::TopMetal2), 0.011, 27.0, Counts::STANDARD).unwrap();
        let squares: f64 = winding
            .segments
            .iter()
            .map(|[a, b]| (b[0] - a[0]).hypot(b[1] - a[1]) / 20.0)
            .sum();
        assert!((winding.dc_resistance().unwrap() - 0.011 * squares).abs() < 1e-12);
    }

    #[test]
    fn one_bar_and_two_parallel_bars_meet_grover() {
        let one = bar(vec![[[0.0, 0.0], [300.0, 0.0]]], 20.0, 10, 3);
        let (_, l) = one.network().unwrap().resistance_inductance(1e6).unwrap();
        let expected = grover_bar(300.0, 20.0, 3.0);
        assert!((l / expected - 1.0).abs() < 0.01, "{l} against {expected}");

        let two = bar(
            vec![[[0.0, 0.0], [300.0, 0.0]], [[0.0, 40.0], [300.0, 40.0]]],
            20.0,
            10,
            3,
        );
        let (_, l) = two.network().unwrap().resistance_inductance(1e6).unwrap();
        let expected = 2.0 * grover_bar(300.0, 20.0, 3.0) + 2.0 * grover_parallel(300.0, 40.0);
        assert!((l / expected - 1.0).abs() < 0.01, "{l} against {expected}");

        let hairpin = bar(
            vec![[[0.0, 0.0], [300.0, 0.0]], [[300.0, 40.0], [0.0, 40.0]]],
            20.0,
            10,
            3,
        );
        let (_, l) = hairpin
            .network()
            .unwrap()
            .resistance_inductance(1e6)
            .unwrap();
        let expected = 2.0 * grover_bar(300.0, 20.0, 3.0) - 2.0 * grover_parallel(300.0, 40.0);
        assert!((l / expected - 1.0).abs() < 0.01, "{l} against {expected}");
    }

    #[test]
    fn wide_bar_approaches_the_surface_impedance() {
        let winding = bar(vec![[[0.0, 0.0], [300.0, 0.0]]], 20.0, 20, 12);
        let frequency = 20e9;
        let rho = stack::RSH_TM2 * stack::TOPMETAL2 * 1e-6;
        let delta = (rho / (PI * frequency * MU0)).sqrt();
        assert!(stack::TOPMETAL2 * 1e-6 > 4.0 * delta);
        let surface = rho / delta * 300.0 / (2.0 * (20.0 + stack::TOPMETAL2));

        // the edges of an isolated strip carry more than their share, so the ratio exceeds 1
        let (r, _) = winding
            .network()
            .unwrap()
            .resistance_inductance(frequency)
            .unwrap();
        assert!(
            r / surface > 1.0 && r / surface < 1.8,
            "{r} against {surface}"
        );
    }

    #[test]
    fn stage_spiral_meets_the_current_sheet_expression() {
        let winding =
            Winding::spiral(&stage(Stack::TopMetal2), 0.011, 27.0, Counts::STANDARD).unwrap();
        let (_, l) = winding
            .network()
            .unwrap()
            .resistance_inductance(1e6)
            .unwrap();
        let (inner, outer) = (160e-6, 350e-6);
        let (average, fill) = ((outer + inner) / 2.0, (outer - inner) / (outer + inner));
        let sheet = MU0 * 16.0 * average * 1.07 / 2.0 * ((2.29 / fill).ln() + 0.19 * fill * fill);
        assert!((l / sheet - 1.0).abs() < 0.1, "{l} against {sheet}");
    }

    #[test]
    fn factor_matches_a_direct_solve() {
        let winding = Winding::spiral(
            &Spiral::new(2, 8.0, 2.0, 66.0),
            0.011,
            27.0,
            Counts {
                strips: 3,
                topmetal2_slabs: 2,
                topmetal1_slabs: 1,
            },
        )
        .unwrap();
        let network = winding.network().unwrap();
        let frequency = 5e9;
        let z = network.impedance(frequency).unwrap();

        // the full system of filament currents and segment voltages
        let (n, s) = (network.filaments(), network.segments);
        let omega = 2.0 * PI * frequency * MU0_4PI_PER_UM;
        let mut system = DMatrix::<Complex64>::zeros(n + s, n + s);
        for i in 0..n {
            for j in 0..n {
                system[(i, j)] = Complex64::new(0.0, omega * network.inductance[i * n + j]);
            }
            system[(i, i)].re = network.squares[i] * network.sheet_resistance[0];
            let segment = network.filament_segment[i];
            system[(i, n + segment)] = Complex64::new(-1.0, 0.0);
            system[(n + segment, i)] = Complex64::new(1.0, 0.0);
        }
        let mut rhs = DVector::<Complex64>::zeros(n + s);
        for k in 0..s {
            rhs[n + k] = Complex64::new(1.0, 0.0);
        }
        let solution = system.lu().solve(&rhs).unwrap();
        let direct: Complex64 = (0..s).map(|k| solution[n + k]).sum();
        assert!(
            (z - direct).norm() < 1e-9 * direct.norm(),
            "{z} against {direct}"
        );
    }

    #[test]
    fn neumann_integral_meets_a_brute_force_sum() {
        let filament = |start: [f64; 2], direction: [f64; 2], z: f64| Filament {
            segment: 0,
            index: 0,
            start,
            direction,
            length: 100.0,
            z,
            width: 1e-6,
            thickness: 1e-6,
            layer: 0,
        };
        let h = std::f64::consts::FRAC_1_SQRT_2;
        for (b_start, dz) in [
            ([20.0, 5.0], 0.0),
            ([-30.0, 10.0], 4.8),
            ([110.0, -40.0], 2.0),
        ] {
            let a = filament([0.0, 0.0], [1.0, 0.0], 0.0);
            let b = filament(b_start, [h, h], dz);
            let m = neumann(&a, &b, h);
            let steps = 2000;
            let step = 100.0 / steps as f64;
            let mut brute = 0.0;
            for i in 0..steps {
                let s = (i as f64 + 0.5) * step;
                for j in 0..steps {
                    let t = (j as f64 + 0.5) * step;
                    let dx = s - b_start[0] - t * h;
                    let dy = -b_start[1] - t * h;
                    brute += step * step / (dx * dx + dy * dy + dz * dz).sqrt();
                }
            }
            brute *= h;
            assert!(
                (m / brute - 1.0).abs() < 1e-3,
                "{b_start:?}: {m} against {brute}"
            );
        }
    }

    #[test]
    fn counts_and_frequency_at_their_limits() {
        let mut winding = bar(vec![[[0.0, 0.0], [100.0, 0.0]]], 10.0, 1, 1);
        assert!(winding.network().unwrap().impedance(0.0).is_ok());
        winding.strips = 0;
        assert!(matches!(
            winding.network(),
            Err(FilamentError::NoFilaments { .. })
        ));
        winding.strips = 1;
        winding.layers[0].slabs = 0;
        assert!(matches!(
            winding.network(),
            Err(FilamentError::NoFilaments { .. })
        ));
        winding.layers[0].slabs = 1;
        let network = winding.network().unwrap();
        assert!(matches!(
            network.impedance(-1e-9),
            Err(FilamentError::Frequency(_))
        ));
        assert!(network.impedance(f64::NAN).is_err());
        assert!(network.resistance_inductance(0.0).is_err());
        assert!(matches!(
            network.with_sheet_resistance(&[0.01, 0.02]),
            Err(FilamentError::LayerCount { .. })
        ));
        assert!(network.with_sheet_resistance(&[0.0]).is_err());
    }

    #[test]
    fn garbled_windings_fail() {
        let good = bar(vec![[[0.0, 0.0], [100.0, 0.0]]], 10.0, 4, 2);
        let mut nan_width = good.clone();
        nan_width.width = f64::NAN;
        assert!(matches!(
            nan_width.network(),
            Err(FilamentError::NotPositive { .. })
        ));
        assert!(nan_width.dc_resistance().is_err());
        let mut empty = good.clone();
        empty.segments.clear();
        assert_eq!(empty.network().unwrap_err(), FilamentError::EmptyPath);
        let mut point = good.clone();
        point.segments[0][1] = [0.0, 0.0];
        assert_eq!(
            point.network().unwrap_err(),
            FilamentError::ZeroLength { index: 0 }
        );
        let mut nan_end = good.clone();
        nan_end.segments[0][1][1] = f64::NAN;
        assert!(nan_end.network().is_err());
        let mut no_layer = good.clone();
        no_layer.layers.clear();
        assert_eq!(no_layer.network().unwrap_err(), FilamentError::NoLayer);
        let mut cold = good;
        cold.layers[0].sheet_resistance = -0.01;
        assert!(cold.network().is_err());
        assert!(Winding::spiral(
            &Spiral::new(4, f64::NAN, 5.0, 160.0),
            0.011,
            27.0,
            Counts::STANDARD
        )
        .is_err());
        assert!(Winding::spiral(
            &Spiral::new(0, 20.0, 5.0, 160.0),
            0.011,
            27.0,
            Counts::STANDARD
        )
        .is_err());
    }

    #[test]
    fn doubling_the_counts_moves_r_under_2_percent() {
        let spiral = stage(Stack::TopMetal2);
        let r = |counts: Counts| {
            let winding = Winding::spiral(&spiral, 0.0075, -40.0, counts).unwrap();
            winding.network().unwrap().impedance(2.4e9).unwrap().re
        };
        let (standard, doubled) = (r(Counts::STANDARD), r(Counts::STANDARD.doubled()));
        assert!(
            (standard / doubled - 1.0).abs() < 0.02,
            "{standard} against {doubled}"
        );
    }
}
