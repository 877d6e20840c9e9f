use std::f64::consts::PI;

use nalgebra::{DMatrix, DVector};
use num_complex::Complex64;
use pemrf_sg13g2::stack;

use super::geometry::Spiral;
use super::metals::{self, Corner, Stack};
use crate::check::CheckError;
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
    #[error("segment {index} is too short for the mitres of its joints")]
    MitreTooLong { index: usize },
    #[error("segments {index} and {next} fold back on each other")]
    FoldedJoint { index: usize, next: usize },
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
///
/// A segment that starts where the one before it ends meets it at a joint, and every filament
/// ends on the joint's mitre line, so that a filament on the inside of a bend is shorter than
/// the centre line and one on the outside longer. Every other end is square.
#[derive(Clone, Debug, PartialEq)]
pub struct Winding {
    /// start and end of each segment's centre line, um
    pub segments: Vec<[[f64; 2]; 2]>,
    pub width: f64,
    /// filaments across the width
    pub strips: usize,
    pub layers: Vec<Layer>,
    pub underpass: Option<Underpass>,
}

/// A last straight piece of the chain on metals of its own, of the winding's width, whose
/// start is the end of the winding's last segment.
#[derive(Clone, Debug, PartialEq)]
pub struct Underpass {
    /// end of the centre line, um
    pub end: [f64; 2],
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
        sheet_resistance: metals::sheet_resistance(Metal::TopMetal2, &corner),
        slabs: counts.topmetal2_slabs,
    }];
    if stack_kind == Stack::TopMetal2TopMetal1 {
        layers.push(Layer {
            bottom: stack::TOPMETAL1_BOTTOM,
            thickness: stack::TOPMETAL1,
            sheet_resistance: metals::sheet_resistance(Metal::TopMetal1, &corner),
            slabs: counts.topmetal1_slabs,
        });
    }
    layers
}

/// The metals of a spiral's underpass, from its lowest metal up to TopMetal1, each with one
/// slab through its thickness and TopMetal1 with the count of a TopMetal1 winding.
pub fn underpass_layers(
    spiral: &Spiral,
    rsh_tm2: f64,
    temperature: f64,
    counts: Counts,
) -> Vec<Layer> {
    let corner = Corner {
        name: "",
        rsh_tm2,
        temperature,
    };
    Metal::ALL
        .into_iter()
        .filter(|&metal| metal >= spiral.underpass && metal < Metal::TopMetal2)
        .map(|metal| Layer {
            bottom: metals::bottom(metal) * 1e6,
            thickness: metals::thickness(metal) * 1e6,
            sheet_resistance: metals::sheet_resistance(metal, &corner),
            slabs: if metal == Metal::TopMetal1 {
                counts.topmetal1_slabs
            } else {
                1
            },
        })
        .collect()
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
            underpass: None,
        };
        winding.validate()?;
        Ok(winding)
    }

    /// The winding of `spiral` with its underpass, the last segment ending at the centre of
    /// the landing, from where the underpass runs to the centre of LB on all its metals. The
    /// via stacks at both ends are left out.
    pub fn spiral_with_underpass(
        spiral: &Spiral,
        rsh_tm2: f64,
        temperature: f64,
        counts: Counts,
    ) -> Result<Winding, FilamentError> {
        let mut winding = Winding::spiral(spiral, rsh_tm2, temperature, counts)?;
        let [landing, lb] = spiral.underpass_line()?;
        if let Some(last) = winding.segments.last_mut() {
            last[1] = landing;
        }
        winding.underpass = Some(Underpass {
            end: lb,
            layers: underpass_layers(spiral, rsh_tm2, temperature, counts),
        });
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
        if let Some(underpass) = &self.underpass {
            if underpass.layers.is_empty() {
                return Err(FilamentError::NoLayer);
            }
            for v in underpass.end {
                if !v.is_finite() {
                    return Err(FilamentError::NotFinite {
                        name: "underpass end",
                        value: v,
                    });
                }
            }
        }
        for layer in self.all_layers() {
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
        self.pieces().map(|_| ())
    }

    /// The layers of the winding followed by those of the underpass.
    pub fn all_layers(&self) -> Vec<Layer> {
        let mut layers = self.layers.clone();
        if let Some(underpass) = &self.underpass {
            layers.extend(underpass.layers.iter().copied());
        }
        layers
    }

    /// The sheet resistance of each layer, in the order of `all_layers`.
    pub fn sheet_resistances(&self) -> Vec<f64> {
        self.all_layers()
            .iter()
            .map(|layer| layer.sheet_resistance)
            .collect()
    }

    /// The straight pieces of the chain with the mitres of their joints.
    fn pieces(&self) -> Result<Vec<Piece>, FilamentError> {
        let winding_layers = 0..self.layers.len();
        let mut lines: Vec<([[f64; 2]; 2], std::ops::Range<usize>)> = self
            .segments
            .iter()
            .map(|segment| (*segment, winding_layers.clone()))
            .collect();
        if let (Some(underpass), Some(last)) = (&self.underpass, self.segments.last()) {
            let total = self.layers.len() + underpass.layers.len();
            lines.push(([last[1], underpass.end], self.layers.len()..total));
        }

        let mut pieces = Vec::with_capacity(lines.len());
        for (index, ([a, b], layers)) in lines.iter().enumerate() {
            for v in [a[0], a[1], b[0], b[1]] {
                if !v.is_finite() {
                    return Err(FilamentError::NotFinite {
                        name: "segment end",
                        value: v,
                    });
                }
            }
            let length = (b[0] - a[0]).hypot(b[1] - a[1]);
            if length <= 0.0 {
                return Err(FilamentError::ZeroLength { index });
            }
            pieces.push(Piece {
                start: *a,
                direction: [(b[0] - a[0]) / length, (b[1] - a[1]) / length],
                length,
                start_tan: 0.0,
                end_tan: 0.0,
                layers: layers.clone(),
            });
        }

        // the mitre of a joint bisects its turning angle
        for index in 1..pieces.len() {
            let end = lines[index - 1].0[1];
            let start = lines[index].0[0];
            if (end[0] - start[0]).hypot(end[1] - start[1]) > JOINT_TOLERANCE {
                continue;
            }
            let (u, v) = (pieces[index - 1].direction, pieces[index].direction);
            let cross = u[0] * v[1] - u[1] * v[0];
            let dot = u[0] * v[0] + u[1] * v[1];
            let angle = cross.atan2(dot);
            if angle.abs() > FOLD_LIMIT {
                return Err(FilamentError::FoldedJoint {
                    index: index - 1,
                    next: index,
                });
            }
            let tangent = (angle / 2.0).tan();
            pieces[index - 1].end_tan = tangent;
            pieces[index].start_tan = tangent;
        }
        for (index, piece) in pieces.iter().enumerate() {
            if piece.shortest(self.width) <= 0.0 {
                return Err(FilamentError::MitreTooLong { index });
            }
        }
        Ok(pieces)
    }

    /// The dc resistance counted in squares of the mitred pieces, the current of each piece
    /// flowing straight along it, so that the lines across its width, each of its own length
    /// between the mitres, are in parallel, and the layers of each piece in parallel too.
    ///
    /// A mitred piece has the area of the centre line times the width, but its parallel lines
    /// give slightly more conductance than that count of squares.
    pub fn dc_resistance(&self) -> Result<f64, FilamentError> {
        self.validate()?;
        let layers = self.all_layers();
        let mut resistance = 0.0;
        for piece in self.pieces()? {
            resistance +=
                1.0 / (piece.sheet_conductance(&layers) * piece.squares_conductance(self.width));
        }
        Ok(resistance)
    }

    /// R at `frequency` over R at dc, from `network` solved once for this winding's geometry and
    /// given this winding's sheet resistances, so that a network serves every corner.
    pub fn resistance_ratio(
        &self,
        network: &Network,
        frequency: f64,
    ) -> Result<f64, FilamentError> {
        let resistance = network
            .with_sheet_resistance(&self.sheet_resistances())?
            .impedance(frequency)?
            .re;
        Ok(resistance / self.dc_resistance()?)
    }

    /// The squares of the centre line, the layers of each piece in parallel.
    pub fn centreline_resistance(&self) -> Result<f64, FilamentError> {
        self.validate()?;
        let layers = self.all_layers();
        let mut resistance = 0.0;
        for piece in self.pieces()? {
            resistance += piece.length / self.width / piece.sheet_conductance(&layers);
        }
        Ok(resistance)
    }

    /// The filaments and their partial inductance matrix.
    pub fn network(&self) -> Result<Network, FilamentError> {
        self.validate()?;
        let pieces = self.pieces()?;
        let layers = self.all_layers();

        // one cross-section for the winding and one for the underpass
        let mut sections: Vec<(std::ops::Range<usize>, Vec<Part>, Vec<f64>)> = Vec::new();
        for piece in &pieces {
            if sections.iter().any(|(range, _, _)| *range == piece.layers) {
                continue;
            }
            let parts = cross_section(self.width, self.strips, &layers, piece.layers.clone());
            let same = same_section(&parts);
            sections.push((piece.layers.clone(), parts, same));
        }

        let mut filaments = Vec::new();
        for (segment, piece) in pieces.iter().enumerate() {
            let section = sections
                .iter()
                .position(|(range, _, _)| *range == piece.layers)
                .unwrap_or(0);
            let normal = [-piece.direction[1], piece.direction[0]];
            for (index, part) in sections[section].1.iter().enumerate() {
                let along = piece.along(part.lateral);
                filaments.push(Filament {
                    segment,
                    section,
                    index,
                    start: [
                        piece.start[0] + part.lateral * normal[0] + along[0] * piece.direction[0],
                        piece.start[1] + part.lateral * normal[1] + along[0] * piece.direction[1],
                    ],
                    along,
                    direction: piece.direction,
                    length: along[1] - along[0],
                    z: part.z,
                    width: part.width,
                    thickness: part.thickness,
                    layer: part.layer,
                });
            }
        }

        let n = filaments.len();
        let mut inductance = vec![0.0; n * n];
        for i in 0..n {
            for j in 0..=i {
                let (a, b) = (&filaments[i], &filaments[j]);
                let m = if a.segment == b.segment {
                    let (_, parts, same) = &sections[a.section];
                    let g = same[a.index * parts.len() + b.index].exp();
                    parallel_mutual(a.along, b.along, g)
                } else {
                    mutual(a, b)
                };
                inductance[i * n + j] = m;
                inductance[j * n + i] = m;
            }
        }

        let resistance = filaments
            .iter()
            .map(|f| layers[f.layer].thickness / f.thickness * f.length / f.width)
            .collect();
        Ok(Network {
            segments: pieces.len(),
            filament_segment: filaments.iter().map(|f| f.segment).collect(),
            filament_layer: filaments.iter().map(|f| f.layer).collect(),
            squares: resistance,
            inductance,
            sheet_resistance: layers.iter().map(|l| l.sheet_resistance).collect(),
        })
    }
}

/// Segments whose ends lie closer than this (um) meet at a joint, and others are square at
/// both ends.
const JOINT_TOLERANCE: f64 = 1e-6;

/// A joint that turns by more than this folds the chain back on itself, where no mitre
/// exists.
const FOLD_LIMIT: f64 = 0.75 * PI;

/// A straight piece of the chain, with the tangents of half the turning angles of its joints,
/// positive for a turn to the left.
#[derive(Clone, Debug)]
struct Piece {
    start: [f64; 2],
    direction: [f64; 2],
    length: f64,
    start_tan: f64,
    end_tan: f64,
    layers: std::ops::Range<usize>,
}

impl Piece {
    /// Start and end along the piece of the filament at `lateral` (to the left), on the
    /// mitre lines of its joints.
    fn along(&self, lateral: f64) -> [f64; 2] {
        [
            lateral * self.start_tan,
            self.length - lateral * self.end_tan,
        ]
    }

    /// The piece's layers in parallel, siemens per square.
    fn sheet_conductance(&self, layers: &[Layer]) -> f64 {
        layers[self.layers.clone()]
            .iter()
            .map(|l| 1.0 / l.sheet_resistance)
            .sum()
    }

    fn shortest(&self, width: f64) -> f64 {
        self.length - 0.5 * width * (self.start_tan + self.end_tan).abs()
    }

    /// The integral across the width of one over the length between the mitres.
    fn squares_conductance(&self, width: f64) -> f64 {
        let slope = self.start_tan + self.end_tan;
        let half = 0.5 * width * slope;
        if half.abs() < 1e-9 * self.length {
            return width / self.length;
        }
        ((self.length + half) / (self.length - half)).ln() / slope
    }
}

/// The mean log distance of every pair of filaments in one cross-section.
fn same_section(parts: &[Part]) -> Vec<f64> {
    let count = parts.len();
    let mut same = vec![0.0; count * count];
    for i in 0..count {
        for j in 0..=i {
            let v = if i == j {
                (SELF_GMD * (parts[i].width + parts[i].thickness)).ln()
            } else {
                ln_gmd(&parts[i].rect(), &parts[j].rect(), GMD_POINTS_SAME)
            };
            same[i * count + j] = v;
            same[j * count + i] = v;
        }
    }
    same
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

/// One filament of a cross-section: its offset across the width (to the left), the height of
/// its centre, its size and its layer.
#[derive(Clone, Copy, Debug)]
pub(crate) struct Part {
    pub(crate) lateral: f64,
    pub(crate) z: f64,
    pub(crate) width: f64,
    pub(crate) thickness: f64,
    pub(crate) layer: usize,
}

impl Part {
    pub(crate) fn rect(&self) -> [f64; 4] {
        [self.lateral, self.z, self.width, self.thickness]
    }
}

#[derive(Clone, Copy, Debug)]
struct Filament {
    segment: usize,
    /// the cross-section and the filament's place in it
    section: usize,
    index: usize,
    start: [f64; 2],
    /// start and end along the piece, from the start of its centre line
    along: [f64; 2],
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

/// The filaments of one piece's cross-section in the layers `range`, lateral offset from
/// the centre line.
pub(crate) fn cross_section(
    width: f64,
    strips: usize,
    layers: &[Layer],
    range: std::ops::Range<usize>,
) -> Vec<Part> {
    let across = graded(strips);
    let mut parts = Vec::new();
    for layer_index in range {
        let layer = &layers[layer_index];
        let through = graded(layer.slabs);
        for j in 0..layer.slabs {
            let z0 = layer.bottom + through[j] * layer.thickness;
            let z1 = layer.bottom + through[j + 1] * layer.thickness;
            for i in 0..strips {
                let y0 = (across[i] - 0.5) * width;
                let y1 = (across[i + 1] - 0.5) * width;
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
    let d = separation(
        &[0.0, 0.0, a.width, a.thickness],
        &[lateral, dz, b.width, b.thickness],
        GMD_POINTS_NEAR,
    );
    sense * parallel_mutual([0.0, a.length], interval, d)
}

/// The distance at which filaments of the rectangles (centre across, centre height, width,
/// thickness) are coupled, the mean distance of the rectangles by quadrature of `points` per
/// side when they are near and that of their centres otherwise.
pub(crate) fn separation(a: &[f64; 4], b: &[f64; 4], points: usize) -> f64 {
    let centre = (b[0] - a[0]).hypot(b[1] - a[1]);
    let diagonal = a[2].hypot(a[3]).max(b[2].hypot(b[3]));
    if centre < NEAR * diagonal {
        ln_gmd(a, b, points).exp()
    } else {
        centre
    }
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

    const MU0: f64 = 4e-7 * PI;

    fn stage(stack_kind: Stack) -> Spiral {
        let mut spiral = Spiral::new(4, 20.0, 5.0, 160.0);
        spiral.stack = stack_kind;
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
            underpass: None,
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
    fn one_network_serves_every_corner() {
        let spiral = stage(Stack::TopMetal2TopMetal1);
        let typ = Winding::spiral(&spiral, 0.011, 27.0, Counts::STANDARD).unwrap();
        let hot = Winding::spiral(&spiral, 0.0145, 85.0, Counts::STANDARD).unwrap();
        let network = typ.network().unwrap();

        // near dc the ratio is 1, and at 2.4 GHz it is that of the corner's own network
        assert!((hot.resistance_ratio(&network, 1e3).unwrap() - 1.0).abs() < 1e-3);
        let own = hot.network().unwrap().impedance(2.4e9).unwrap().re;
        let ratio = hot.resistance_ratio(&network, 2.4e9).unwrap();
        assert!((ratio * hot.dc_resistance().unwrap() / own - 1.0).abs() < 1e-9);

        // a winding of one metal cannot take the sheets of the two-metal network
        let single = Winding::spiral(&stage(Stack::TopMetal2), 0.011, 27.0, Counts::STANDARD);
        assert!(single.unwrap().resistance_ratio(&network, 2.4e9).is_err());
        assert!(hot.resistance_ratio(&network, f64::NAN).is_err());
    }

    #[test]
    fn dc_limit_is_the_mitred_count_of_squares() {
        for stack_kind in [Stack::TopMetal2, Stack::TopMetal2TopMetal1] {
            let spiral = stage(stack_kind);
            for winding in [
                Winding::spiral(&spiral, 0.0145, 85.0, Counts::STANDARD).unwrap(),
                Winding::spiral_with_underpass(&spiral, 0.0145, 85.0, Counts::STANDARD).unwrap(),
            ] {
                let squares = winding.dc_resistance().unwrap();
                let centreline = winding.centreline_resistance().unwrap();
                let z = winding.network().unwrap().impedance(1e3).unwrap();
                assert!(
                    (z.re / squares - 1.0).abs() < 1e-3,
                    "{stack_kind:?}: {} against {squares}",
                    z.re
                );
                // the parallel lines of a mitred piece conduct a little better than its area
                assert!(
                    squares < centreline && squares > 0.99 * centreline,
                    "{stack_kind:?}: {squares} against {centreline}"
                );
            }
        }
        let winding =
            Winding::spiral(&stage(Stack::TopMetal2), 0.011, 27.0, Counts::STANDARD).unwrap();
        let squares: f64 = winding
            .segments
            .iter()
            .map(|[a, b]| (b[0] - a[0]).hypot(b[1] - a[1]) / 20.0)
            .sum();
        assert!((winding.centreline_resistance().unwrap() - 0.011 * squares).abs() < 1e-12);
    }

    #[test]
    fn mitred_bend_meets_its_closed_form_count() {
        // a 90-degree bend of two 100 um pieces, 20 um wide, each running from 90 to 110 um
        // across its width, so that each conducts ln(110/90) per sheet
        let bend = bar(
            vec![[[0.0, 0.0], [100.0, 0.0]], [[100.0, 0.0], [100.0, 100.0]]],
            20.0,
            10,
            1,
        );
        let expected = 2.0 * stack::RSH_TM2 / (110.0f64 / 90.0).ln();
        let squares = bend.dc_resistance().unwrap();
        assert!(
            (squares / expected - 1.0).abs() < 1e-12,
            "{squares} against {expected}"
        );
        assert!((bend.centreline_resistance().unwrap() - 10.0 * stack::RSH_TM2).abs() < 1e-12);
        let z = bend.network().unwrap().impedance(1e3).unwrap();
        assert!(
            (z.re / expected - 1.0).abs() < 1e-3,
            "{} against {expected}",
            z.re
        );

        // a left turn, so the left edge is the inside of the bend
        let pieces = bend.pieces().unwrap();
        for (piece, lateral, expected) in [
            (0, 10.0, [0.0, 90.0]),
            (0, -10.0, [0.0, 110.0]),
            (1, 10.0, [10.0, 100.0]),
            (1, -10.0, [-10.0, 100.0]),
        ] {
            let along = pieces[piece].along(lateral);
            assert!(
                (along[0] - expected[0]).abs() < 1e-9 && (along[1] - expected[1]).abs() < 1e-9,
                "piece {piece} at {lateral}: {along:?}"
            );
        }
    }

    #[test]
    fn joints_that_cannot_be_mitred_fail() {
        let short = bar(
            vec![
                [[0.0, 0.0], [100.0, 0.0]],
                [[100.0, 0.0], [100.0, 9.0]],
                [[100.0, 9.0], [0.0, 9.0]],
            ],
            20.0,
            4,
            1,
        );
        assert_eq!(
            short.network().unwrap_err(),
            FilamentError::MitreTooLong { index: 1 }
        );
        let just_long_enough = bar(
            vec![
                [[0.0, 0.0], [100.0, 0.0]],
                [[100.0, 0.0], [100.0, 21.0]],
                [[100.0, 21.0], [0.0, 21.0]],
            ],
            20.0,
            4,
            1,
        );
        assert!(just_long_enough.network().is_ok());
        let folded = bar(
            vec![[[0.0, 0.0], [100.0, 0.0]], [[100.0, 0.0], [0.0, 1.0]]],
            20.0,
            4,
            1,
        );
        assert_eq!(
            folded.network().unwrap_err(),
            FilamentError::FoldedJoint { index: 0, next: 1 }
        );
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
            &Spiral::new(2, 8.0, 2.0, 68.0),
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
            section: 0,
            index: 0,
            start,
            along: [0.0, 100.0],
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
