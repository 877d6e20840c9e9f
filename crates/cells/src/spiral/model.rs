use std::f64::consts::{PI, SQRT_2};
use std::fmt::Write as _;

use pemrf_sg13g2::layers::Metal;
use pemrf_sg13g2::{rules, stack};

use super::crowding::{self, CrowdingError, Names};
use super::geometry::{Geometry, Spiral, KEEP_OUT, SHIELD_SLOT, SHIELD_STRIP};
use super::inductance::{self, current_sheet};
use super::metals::{bottom, metal_sheet, parallel, thickness, Stack, MU0, RSH_TM2_HALF_RANGE};
use crate::check::CheckError;

/// The corners, the design frequency and the sheet resistances, which the model's users need.
pub use super::metals::{sheet_resistance, skin_factor, Corner, CORNERS, FREQUENCY};

const EPSILON0: f64 = 8.854_187_8e-12;

/// The model holds from dc to the third harmonic of the design frequency, Hz.
pub const FREQUENCY_LIMIT: f64 = 7.2e9;

/// Via resistances RTV2, RTV1 and RVIA1 to RVIA4 ("SG13G2 Process Specification", section
/// 2.14), ohm per cut, at their typical values at every corner.
const R_TOPVIA2: f64 = 1.1;
const R_TOPVIA1: f64 = 2.2;
const R_VIA: f64 = 9.0;

/// Why a spiral has no model.
#[derive(Debug, Clone, PartialEq, thiserror::Error)]
pub enum ModelError {
    #[error(transparent)]
    Check(#[from] CheckError),
    #[error(transparent)]
    Crowding(#[from] CrowdingError),
    #[error("frequency {0} Hz lies outside the model's range of dc to 7.2 GHz")]
    Frequency(f64),
    #[error("no ladder gives these figures: {0}")]
    Ladder(String),
}

/// Length of the winding's centre line, m, from the end of the outer lead to the inner end.
///
/// Each turn is a full octagon at its centre line, since the step to the next turn lengthens
/// one diagonal by exactly as much as it shortens the flat before it. The outer lead crosses
/// the keep-out and reaches one width beyond the marker, and adds 0.79 widths more. Its joint
/// takes 0.41 widths off the first diagonal, and the inner end stops 1.21 widths and the gap
/// to the entering diagonal, the larger of sqrt(2) spacings and a spacing and TM1.b, short of a
/// full last flat.
pub fn winding_length(g: &Geometry) -> f64 {
    let (n, w, s, d) = geometry_m(g);
    let sides = 16.0 * (SQRT_2 - 1.0);
    let centre_sum = n * (d + w) / 2.0 + (w + s) * n * (n - 1.0) / 2.0;
    sides * centre_sum + keep_out() + w + (1.5 - 0.5 * SQRT_2) * w
        - (SQRT_2 - 1.0) * w
        - (0.5 + 0.5 * SQRT_2) * w
        - (SQRT_2 * s).max(s + UNDERPASS_CLEARANCE)
}

fn keep_out() -> f64 {
    KEEP_OUT as f64 * 1e-9
}

fn geometry_m(g: &Geometry) -> (f64, f64, f64, f64) {
    (
        g.turns as f64,
        g.width as f64 * 1e-9,
        g.spacing as f64 * 1e-9,
        g.inner_diameter as f64 * 1e-9,
    )
}

/// Centre-to-centre length of the underpass between its landing at the inner end and the one
/// just outside the marker, m.
pub fn underpass_length(g: &Geometry) -> f64 {
    let (n, w, s, d) = geometry_m(g);
    let outer = d + 2.0 * n * w + 2.0 * (n - 1.0) * s;
    outer / 2.0 + keep_out() - d / 2.0
}

/// Length of the winding's free edges, m: the outer edge of the outer turn, the inner edge of
/// the inner turn and both edges of the LA lead.
///
/// Bridges, crossings, the winding's ends and LB's short lead are left out.
pub fn free_edge_length(g: &Geometry) -> f64 {
    let (_, w, _, d) = geometry_m(g);
    let outer = g.outer_diameter as f64 * 1e-9;
    8.0 * (SQRT_2 - 1.0) * (outer + d) + 2.0 * (keep_out() + w)
}

/// Length of the n - 1 gaps between turns along their centre lines, m.
///
/// The gap outside turn k (1 being the innermost) is an octagon of half width across flats
/// d/2 + k w + (k - 1/2) s, and the sum over k is 8 (sqrt2 - 1) (n - 1) (d + n w + (n - 1) s).
pub fn gap_length(g: &Geometry) -> f64 {
    let (n, w, s, d) = geometry_m(g);
    8.0 * (SQRT_2 - 1.0) * (n - 1.0) * (d + n * w + (n - 1.0) * s)
}

/// Length of both long edges of the underpass, m, over the same length as its plate.
pub fn underpass_edge_length(g: &Geometry) -> f64 {
    let (_, w, _, _) = geometry_m(g);
    2.0 * (underpass_length(g) + w)
}

/// Fringe capacitance of one free edge of a conductor section `thickness` high, whose bottom
/// lies `height` above the ground, F/m.
///
/// This is half the fringe term of Yuan and Trick's line over a plane ("A simple formula for
/// the estimation of the capacitance of two-dimensional interconnects in VLSI circuits"),
/// C/eps = W/H - T/(2H) + 2 pi / ln(1 + 2H/T + sqrt((2H/T)(2H/T + 2))). Its plate part W/H is
/// counted with the conductor's area.
pub fn edge_fringe(thickness: f64, height: f64) -> f64 {
    let ratio = 2.0 * height / thickness;
    let logarithm = (1.0 + ratio + (ratio * (ratio + 2.0)).sqrt()).ln();
    EPSILON0 * stack::OXIDE_PERMITTIVITY * (PI / logarithm - thickness / (4.0 * height))
}

/// Cuts of width `size` and space `space` that fit in a square pad of side `w` with
/// enclosure `enclosure`, as `draw::cuts` places them.
fn cuts(w: f64, size: f64, space: f64, enclosure: f64) -> f64 {
    let per_side = ((w - 2.0 * enclosure - size) / (size + space)).floor() + 1.0;
    per_side.max(1.0).powi(2)
}

/// Clearance of the two-metal winding's TopMetal1 on each side of the underpass (TM1.b), m.
const UNDERPASS_CLEARANCE: f64 = rules::TM1_B as f64 * 1e-9;

/// TopMetal2 and TopMetal1, both `w` wide, lying on each other and joined by TopVia2 along
/// their length.
///
/// Each metal is a line of a = rsh_tm2/w or b = rsh_tm1/w ohm per metre, and the cuts of a
/// w x w array spread over its length give a conductance g = N/(RTV2 w) per metre between
/// them. The share of the current on each metal settles with the decay constant
/// k = sqrt(g (a + b)). The arrays along the flats of a two-metal winding have the same count
/// per length.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Joined {
    /// ohm per metre
    pub tm2: f64,
    pub tm1: f64,
    /// per metre
    pub decay: f64,
}

impl Joined {
    pub fn new(w: f64, rsh_tm2: f64, rsh_tm1: f64) -> Self {
        let (tm2, tm1) = (rsh_tm2 / w, rsh_tm1 / w);
        let conductance = 1.0 / (via_resistance(Metal::TopMetal1, w) * w);
        Joined {
            tm2,
            tm1,
            decay: (conductance * (tm2 + tm1)).sqrt(),
        }
    }

    /// An overlap of `length`, the current entering on TopMetal2 at one end and leaving on
    /// TopMetal1 at the other.
    ///
    /// Solving both lines with those ends gives
    /// ab L/(a + b) + (a^2 + b^2)/((a + b) k tanh kL) + 2ab/((a + b) k sinh kL).
    /// The first term is both metals in parallel. The others tend to the series via array,
    /// 1/(g L), where kL is small.
    pub fn overlap(&self, length: f64) -> f64 {
        let (a, b, k) = (self.tm2, self.tm1, self.decay);
        let kl = k * length;
        a * b * length / (a + b)
            + (a * a + b * b) / ((a + b) * k * kl.tanh())
            + 2.0 * a * b / ((a + b) * k * kl.sinh())
    }

    /// What a long joined stretch adds to its parallel count at an end where the current is
    /// on one metal alone, `alone` being that metal's line resistance: a^2/((a + b) k) on
    /// TopMetal2, b^2/((a + b) k) on TopMetal1. This is the end term of `overlap` for a large kL.
    pub fn end(&self, alone: f64) -> f64 {
        alone * alone / ((self.tm2 + self.tm1) * self.decay)
    }
}

/// What the n - 1 turn cuts, and on two metals the n - 1 crossings of the underpass and the
/// winding's two ends, add to the winding's count of squares, ohm.
///
/// The winding's length counts every turn as unbroken at its own sheet. On TopMetal2 alone each
/// cut is bridged on TopMetal1 over s + 2w, so TopMetal1 alone over s and two overlaps replace
/// s + 2w of TopMetal2. On two metals TopMetal1 alone carries the current across each cut (s),
/// and TopMetal2 alone across each crossing (w + 2 TM1.b). At both ends of each such stretch
/// the current moves between the metals through the flats' TopVia2, and so it does where it
/// enters the winding on TopMetal2 at LA and leaves it on TopMetal1 into the underpass.
pub fn bridge_resistance(
    stack_kind: Stack,
    turns: f64,
    w: f64,
    s: f64,
    rsh_tm2: f64,
    rsh_tm1: f64,
) -> f64 {
    let joined = Joined::new(w, rsh_tm2, rsh_tm1);
    let both = parallel(rsh_tm2, rsh_tm1);
    match stack_kind {
        Stack::TopMetal2 => {
            let cut = 2.0 * joined.overlap(w) + rsh_tm1 * s / w - rsh_tm2 * (s + 2.0 * w) / w;
            (turns - 1.0) * cut
        }
        Stack::TopMetal2TopMetal1 => {
            let cut = 2.0 * joined.end(joined.tm1) + (rsh_tm1 - both) * s / w;
            let crossed = w + 2.0 * UNDERPASS_CLEARANCE;
            let crossing = 2.0 * joined.end(joined.tm2) + (rsh_tm2 - both) * crossed / w;
            let ends = joined.end(joined.tm2) + joined.end(joined.tm1);
            (turns - 1.0) * (cut + crossing) + ends
        }
    }
}

/// The series branch: R1 and L1 in series with R2 and L2 in parallel.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Ladder {
    pub r1: f64,
    pub l1: f64,
    pub r2: f64,
    pub l2: f64,
}

impl Ladder {
    /// The ladder that gives `resistance_dc` and `inductance_dc` at dc, and `resistance` and
    /// `inductance` at `frequency`.
    ///
    /// R1 is the dc resistance and L1 + L2 the dc inductance. At the frequency R2 parallel to
    /// L2 must add dR = R - R_dc and a reactance dX = omega (L_dc - L) below omega L2, which
    /// R2 = dR (dR^2 + dX^2) / dX^2 and omega L2 = (dR^2 + dX^2) / dX give.
    pub fn solve(
        resistance_dc: f64,
        inductance_dc: f64,
        resistance: f64,
        inductance: f64,
        frequency: f64,
    ) -> Result<Ladder, ModelError> {
        let omega = 2.0 * PI * frequency;
        let rise = resistance - resistance_dc;
        let fall = omega * (inductance_dc - inductance);
        if !(rise > 0.0 && fall > 0.0 && rise.is_finite() && fall.is_finite()) {
            return Err(ModelError::Ladder(format!(
                "the resistance must rise and the inductance fall from dc to {frequency} Hz, \
                 {resistance_dc} to {resistance} ohm and {inductance_dc} to {inductance} H"
            )));
        }
        let sum = rise * rise + fall * fall;
        let l2 = sum / fall / omega;
        if l2 >= inductance_dc {
            return Err(ModelError::Ladder(format!(
                "L2 of {l2} H leaves no series inductance of the dc {inductance_dc} H"
            )));
        }
        Ok(Ladder {
            r1: resistance_dc,
            l1: inductance_dc - l2,
            r2: rise * sum / (fall * fall),
            l2,
        })
    }

    /// Resistance (ohm) and inductance (H) at `frequency`, the dc inductance at dc.
    pub fn at(&self, frequency: f64) -> (f64, f64) {
        if frequency == 0.0 {
            return (self.r1, self.l1 + self.l2);
        }
        let omega = 2.0 * PI * frequency;
        let parallel = (Complex::new(1.0 / self.r2, -1.0 / (omega * self.l2))).inverse();
        (self.r1 + parallel.re, self.l1 + parallel.im / omega)
    }
}

/// The lumped model at one corner and frequency.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Lumped {
    /// current-sheet inductance, and the model's inductance at dc and at the design frequency, H
    pub current_sheet: f64,
    pub inductance_dc: f64,
    pub inductance_design: f64,
    /// the series branch, with its resistance and inductance at the frequency
    pub ladder: Ladder,
    pub resistance: f64,
    pub inductance: f64,
    /// winding centre-line length, m
    pub length: f64,
    /// dc resistance of the winding's count of squares, of what its cuts and crossings add,
    /// and of the underpass with its via arrays
    pub winding_dc: f64,
    pub bridge_dc: f64,
    pub underpass_dc: f64,
    /// at the design frequency
    pub skin: f64,
    pub crowding: f64,
    /// from the winding to the substrate or the shield, whole spiral, F, and the part of it
    /// from the free edges and the gaps between turns
    pub oxide_capacitance: f64,
    pub oxide_fringe: f64,
    /// the series branch at each end: resistance and its parallel capacitance
    pub end_resistance: f64,
    pub end_capacitance: f64,
    /// from the underpass to the substrate or the shield, at LB, F, and the part of it from
    /// its edges
    pub underpass_capacitance: f64,
    pub underpass_fringe: f64,
    /// between the underpass and the turns it crosses, F
    pub crossing_capacitance: f64,
    pub frequency: f64,
}

impl Lumped {
    pub fn dc_resistance(&self) -> f64 {
        self.winding_dc + self.bridge_dc + self.underpass_dc
    }

    /// The series resistance at the design frequency, where skin and crowding are taken.
    pub fn design_resistance(&self) -> f64 {
        self.winding_dc * self.skin * self.crowding + self.bridge_dc + self.underpass_dc
    }

    /// The model with csub = 0: the series branch and the crossing capacitance alone.
    pub fn without_substrate(&self) -> Lumped {
        Lumped {
            oxide_capacitance: 0.0,
            oxide_fringe: 0.0,
            end_capacitance: 0.0,
            underpass_capacitance: 0.0,
            underpass_fringe: 0.0,
            ..*self
        }
    }

    /// Conductor Q, omega L over the series resistance.
    pub fn conductor_q(&self) -> f64 {
        2.0 * PI * self.frequency * self.inductance / self.resistance
    }

    /// Impedance at LA with LB and SUB grounded, real and imaginary parts, ohm.
    pub fn input_impedance(&self) -> (f64, f64) {
        let omega = 2.0 * PI * self.frequency;
        let one = Complex::new(1.0, 0.0);
        let series = Complex::new(self.resistance, omega * self.inductance);
        let branch =
            Complex::new(1.0 / self.end_resistance, omega * self.end_capacitance).inverse();

        // the end's oxide capacitance in series with its branch, as an admittance
        let oxide = Complex::new(0.0, omega * self.oxide_capacitance / 2.0);
        let end = oxide * (one + oxide * branch).inverse();

        let admittance =
            series.inverse() + end + Complex::new(0.0, omega * self.crossing_capacitance);
        let z = admittance.inverse();
        (z.re, z.im)
    }

    /// Q at LA with LB and SUB grounded, the substrate loss of the LA end included.
    pub fn q(&self) -> f64 {
        let (re, im) = self.input_impedance();
        im / re
    }
}

#[derive(Clone, Copy, Debug)]
struct Complex {
    re: f64,
    im: f64,
}

impl Complex {
    fn new(re: f64, im: f64) -> Self {
        Complex { re, im }
    }

    fn inverse(self) -> Self {
        let d = self.re * self.re + self.im * self.im;
        Complex::new(self.re / d, -self.im / d)
    }
}

impl std::ops::Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl std::ops::Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(
            self.re * other.re - self.im * other.im,
            self.re * other.im + self.im * other.re,
        )
    }
}

/// The spiral's lumped model at a corner, with the series branch at `frequency`.
pub fn lumped(spiral: &Spiral, corner: &Corner, frequency: f64) -> Result<Lumped, ModelError> {
    if !(0.0..=FREQUENCY_LIMIT).contains(&frequency) {
        return Err(ModelError::Frequency(frequency));
    }
    let g = spiral.geometry()?;
    let (n, w, s, d) = geometry_m(&g);
    let outer = g.outer_diameter as f64 * 1e-9;

    // winding
    let length = winding_length(&g);
    let rsh_tm2 = sheet_resistance(Metal::TopMetal2, corner);
    let rsh_tm1 = sheet_resistance(Metal::TopMetal1, corner);
    let sheet_dc = match spiral.stack {
        Stack::TopMetal2 => rsh_tm2,
        Stack::TopMetal2TopMetal1 => parallel(rsh_tm2, rsh_tm1),
    };
    let winding_dc = sheet_dc * length / w;
    let bridge_dc = bridge_resistance(spiral.stack, n, w, s, rsh_tm2, rsh_tm1);
    let fitted = crowding::Geometry {
        turns: g.turns as u32,
        width: g.width as f64 / 1000.0,
        spacing: g.spacing as f64 / 1000.0,
        inner_diameter: g.inner_diameter as f64 / 1000.0,
    };
    let skin = crowding::skin(spiral.stack, corner, FREQUENCY)?;
    let crowding = crowding::factor(&fitted, FREQUENCY, rsh_tm2, spiral.stack)?;

    // underpass up to TopMetal1, with a via stack to TopMetal2 at LB and one to the winding's
    // lowest metal at the inner end
    let mut underpass_sheet = f64::INFINITY;
    let mut vias = 0.0;
    for metal in Metal::ALL {
        if metal >= spiral.underpass && metal <= Metal::TopMetal1 {
            underpass_sheet = parallel(underpass_sheet, sheet_resistance(metal, corner));
        }
        if metal >= spiral.underpass && metal < Metal::TopMetal2 {
            vias += via_resistance(metal, w);
        }
        if metal >= spiral.underpass && metal < spiral.stack.lowest() {
            vias += via_resistance(metal, w);
        }
    }
    let underpass_dc = underpass_sheet * underpass_length(&g) / w + vias;

    // substrate, from each metal of the winding at its own height
    let shield_top = if spiral.shield {
        bottom(Metal::Metal1) + thickness(Metal::Metal1)
    } else {
        0.0
    };
    let area = length * w;
    let tm1_area = match spiral.stack {
        Stack::TopMetal2 => (n - 1.0) * w * (s + 2.0 * w),
        Stack::TopMetal2TopMetal1 => area - (n - 1.0) * w * (w + 2.0 * UNDERPASS_CLEARANCE),
    };
    // the underpass hides the crossed parts of the winding from the substrate
    let crossed = (n - 1.0) * w * w;
    let tm2_area = area - crossed - tm1_area;
    let oxide_plate = EPSILON0
        * stack::OXIDE_PERMITTIVITY
        * (tm2_area / (bottom(Metal::TopMetal2) - shield_top)
            + tm1_area / (bottom(Metal::TopMetal1) - shield_top));
    let underpass_area = w * (underpass_length(&g) + w);
    let underpass_height = bottom(spiral.underpass) - shield_top;
    let underpass_plate = EPSILON0 * stack::OXIDE_PERMITTIVITY * underpass_area / underpass_height;

    // fringe of the free edges, and the gaps between turns as plate
    //
    // A two-metal section runs from TopMetal1's bottom to TopMetal2's top, because both metals
    // are at one potential and the oxide between them holds no field. Each gap is counted as
    // plate at the winding's lowest metal, because spacings of 2 to 5 um are narrow against
    // heights of 4.97 um and more, so the silicon sees the turns as one plate.
    let tm2_top = bottom(Metal::TopMetal2) + thickness(Metal::TopMetal2);
    let lowest = bottom(spiral.stack.lowest());
    let winding_height = lowest - shield_top;
    let oxide_fringe = free_edge_length(&g) * edge_fringe(tm2_top - lowest, winding_height)
        + EPSILON0 * stack::OXIDE_PERMITTIVITY * s * gap_length(&g) / winding_height;
    let oxide_capacitance = oxide_plate + oxide_fringe;
    let underpass_top = bottom(Metal::TopMetal1) + thickness(Metal::TopMetal1);
    let underpass_fringe = underpass_edge_length(&g)
        * edge_fringe(underpass_top - bottom(spiral.underpass), underpass_height);
    let underpass_capacitance = underpass_plate + underpass_fringe;
    let (end_resistance, end_capacitance) = if spiral.shield {
        (2.0 * shield_resistance(corner), 0.0)
    } else {
        let spreading = substrate_spreading(area);
        let relaxation =
            stack::SUBSTRATE_RESISTIVITY * 1e-2 * EPSILON0 * stack::SILICON_PERMITTIVITY;
        (2.0 * spreading, relaxation / spreading / 2.0)
    };

    // the underpass's top under each crossed turn, and on two metals the side walls of the
    // TopMetal1 winding facing it across TM1.b
    let side_walls = match spiral.stack {
        Stack::TopMetal2 => 0.0,
        Stack::TopMetal2TopMetal1 => 2.0 * thickness(Metal::TopMetal1) / UNDERPASS_CLEARANCE,
    };
    let crossing_capacitance = (n - 1.0)
        * w
        * EPSILON0
        * stack::OXIDE_PERMITTIVITY
        * (w / (stack::ILD_TM2 * 1e-6) + side_walls);

    // series branch
    let sheet_inductance = current_sheet(n, d, outer);
    let inductance_dc = sheet_inductance * inductance::dc_factor(&fitted, spiral.stack)?;
    let inductance_design =
        sheet_inductance * inductance::design_factor(&fitted, spiral.stack, rsh_tm2)?;
    let resistance_dc = winding_dc + bridge_dc + underpass_dc;
    let ladder = Ladder::solve(
        resistance_dc,
        inductance_dc,
        winding_dc * skin * crowding + bridge_dc + underpass_dc,
        inductance_design,
        FREQUENCY,
    )?;
    let (resistance, inductance) = ladder.at(frequency);

    Ok(Lumped {
        current_sheet: sheet_inductance,
        inductance_dc,
        inductance_design,
        ladder,
        resistance,
        inductance,
        length,
        winding_dc,
        bridge_dc,
        underpass_dc,
        skin,
        crowding,
        oxide_capacitance,
        oxide_fringe,
        end_resistance,
        end_capacitance,
        underpass_capacitance,
        underpass_fringe,
        crossing_capacitance,
        frequency,
    })
}

/// The via array of one landing from `metal` to the metal above.
fn via_resistance(metal: Metal, w: f64) -> f64 {
    let (per_cut, size, space, enclosure) = via_array(metal);
    per_cut / cuts(w, size, space, enclosure)
}

/// Resistance per cut, cut size, space and enclosure of the vias from `metal` up, m.
fn via_array(metal: Metal) -> (f64, f64, f64, f64) {
    match metal {
        Metal::TopMetal1 => (R_TOPVIA2, 0.9e-6, 1.06e-6, 0.5e-6),
        Metal::Metal5 => (R_TOPVIA1, 0.42e-6, 0.42e-6, 0.42e-6),
        _ => (R_VIA, 0.19e-6, 0.29e-6, 0.05e-6),
    }
}

/// The count of cuts in a w x w pad as an ngspice expression.
fn cuts_expression(metal: Metal) -> String {
    let (_, size, space, enclosure) = via_array(metal);
    format!(
        "pow(max(floor((w - {e2:e} - {size:e})/{pitch:e}) + 1, 1), 2)",
        e2 = 2.0 * enclosure,
        pitch = size + space
    )
}

/// `edge_fringe` as an ngspice expression of the parameters `thickness` and `height`.
fn fringe_expression(thickness: &str, height: &str) -> String {
    let ratio = format!("2*{height}/{thickness}");
    format!(
        "{permittivity:e}*({PI}/ln(1 + {ratio} + sqrt({ratio}*({ratio} + 2))) - {thickness}/(4*{height}))",
        permittivity = EPSILON0 * stack::OXIDE_PERMITTIVITY
    )
}

/// Spreading resistance of a disk of the winding's area into the 50 ohm cm substrate,
/// rho / (4 a).
pub fn substrate_spreading(area: f64) -> f64 {
    let radius = (area / PI).sqrt();
    stack::SUBSTRATE_RESISTIVITY * 1e-2 / (4.0 * radius)
}

/// The Metal1 shield's resistance to the ring for a current collected evenly over its area,
/// rsh P / (24 w) for strips of width w at pitch P run from a square ring to its diagonals.
pub fn shield_resistance(corner: &Corner) -> f64 {
    let pitch = (SHIELD_STRIP + SHIELD_SLOT) as f64;
    sheet_resistance(Metal::Metal1, corner) * pitch / (24.0 * SHIELD_STRIP as f64)
}

/// The model file: one parametric subcircuit `inductor2`, whose instance parameters are those
/// of the device line that a cell's schematic holds. The corner's rsh_tm2 and the temperature
/// are read when it is simulated.
pub fn model_file() -> String {
    let mut out = String::new();
    let mut line = |text: String| writeln!(out, "{text}").unwrap();
    line("* spiral inductor model of pemrfcells, written by pemrf build from".into());
    line("* crates/cells/src/spiral/model.rs; edit the generator, not this file".into());
    line(
        "* valid from dc to 7.2 GHz; skin, crowding and the inductance's fall taken at 2.4 GHz;"
            .into(),
    );
    line("* needs .param rsh_tm2".into());
    line("* csub=0 leaves out the substrate network, for a netlist that carries its own".into());
    line(String::new());
    line(
        ".subckt inductor2 LA LB SUB w=8u s=2u d=60u nr_r=2 tm1=0 underpass=6 shield=0 csub=1"
            .into(),
    );

    // geometry and inductance
    let keep = keep_out();
    line(".param pitch = {w + s}".into());
    line(".param outer = {d + 2*nr_r*w + 2*(nr_r - 1)*s}".into());
    line(".param fill = {(outer - d)/(outer + d)}".into());
    line(format!(
        ".param lsheet = {{{}}}",
        inductance::current_sheet_expression("nr_r", "d", "outer", "fill")
    ));
    line(format!(
        ".param length = {{16*(sqrt(2) - 1)*(nr_r*(d + w)/2 + pitch*nr_r*(nr_r - 1)/2) + {keep:e} + w + (1.5 - 0.5*sqrt(2))*w - (sqrt(2) - 1)*w - (0.5 + 0.5*sqrt(2))*w - max(sqrt(2)*s, s + {clear:e})}}",
        clear = UNDERPASS_CLEARANCE
    ));
    line(format!(".param uplength = {{outer/2 + {keep:e} - d/2}}"));

    // sheet resistances at the corner and temperature
    line(format!(
        ".param frac = {{(rsh_tm2 - {})/{RSH_TM2_HALF_RANGE}}}",
        stack::RSH_TM2
    ));
    line(".param dt = {temper - 27}".into());
    for (name, metal) in [
        ("rs6", Metal::TopMetal2),
        ("rs5", Metal::TopMetal1),
        ("rs2", Metal::Metal2),
        ("rs1", Metal::Metal1),
    ] {
        let (typical, half, tc) = metal_sheet(metal);
        line(format!(
            ".param {name} = {{({typical} + frac*{half})*(1 + {tc:e}*dt)}}"
        ));
    }

    // skin and crowding of the winding
    let f = FREQUENCY;
    for (name, sheet, metal) in [
        ("sk6", "rs6", Metal::TopMetal2),
        ("sk5", "rs5", Metal::TopMetal1),
    ] {
        let t = thickness(metal);
        line(format!(
            ".param x{name} = {{{t:e}/sqrt({sheet}*{t:e}/({PI}*{f:e}*{MU0:e}))}}"
        ));
        line(format!(
            ".param {name} = {{x{name}/2*(sinh(x{name}) + sin(x{name}))/(cosh(x{name}) - cos(x{name}))}}"
        ));
    }
    line(".param sdc = {1/(1/rs6 + tm1/rs5)}".into());
    line(".param sac = {1/(1/(rs6*sk6) + tm1/(rs5*sk5))}".into());
    let names = Names {
        width: "w",
        spacing: "s",
        turns: "nr_r",
        diameter: "d",
        frequency: &format!("{f:e}"),
        sheet: "rs6",
    };
    line(format!(
        ".param crowd = {{(1 - tm1)*{} + tm1*{}}}",
        crowding::expression(Stack::TopMetal2, &names),
        crowding::expression(Stack::TopMetal2TopMetal1, &names)
    ));
    line(".param rwinding = {sdc*length/w}".into());
    line(".param rextra = {rwinding*(sac/sdc*crowd - 1)}".into());

    // inductance at dc and its fall at the design frequency
    let (dc_tm2, fall_tm2) = inductance::expressions(Stack::TopMetal2, &names);
    let (dc_both, fall_both) = inductance::expressions(Stack::TopMetal2TopMetal1, &names);
    line(format!(
        ".param kdc = {{(1 - tm1)*{dc_tm2} + tm1*{dc_both}}}"
    ));
    line(format!(
        ".param kfall = {{(1 - tm1)*{fall_tm2} + tm1*{fall_both}}}"
    ));
    line(".param ldc = {lsheet*kdc}".into());
    line(".param lac = {ldc*exp(-kfall)}".into());

    // turn cuts, crossings and ends, as bridge_resistance
    line(".param line6 = {rs6/w}".into());
    line(".param line5 = {rs5/w}".into());
    line(format!(
        ".param decay = {{sqrt({cuts}/({R_TOPVIA2}*w)*(line6 + line5))}}",
        cuts = cuts_expression(Metal::TopMetal1)
    ));
    line(".param roverlap = {line6*line5*w/(line6 + line5) + (line6*line6 + line5*line5)/((line6 + line5)*decay*tanh(decay*w)) + 2*line6*line5/((line6 + line5)*decay*sinh(decay*w))}".into());
    line(".param rboth = {1/(1/rs6 + 1/rs5)}".into());
    line(".param end6 = {line6*line6/((line6 + line5)*decay)}".into());
    line(".param end5 = {line5*line5/((line6 + line5)*decay)}".into());
    line(format!(
        ".param rcut = {{(1 - tm1)*(2*roverlap + rs5*s/w - rs6*(s + 2*w)/w) + tm1*(2*end5 + (rs5 - rboth)*s/w + 2*end6 + (rs6 - rboth)*(w + {clear:e})/w)}}",
        clear = 2.0 * UNDERPASS_CLEARANCE
    ));
    line(".param rbridges = {(nr_r - 1)*rcut + tm1*(end6 + end5)}".into());

    // underpass metals from `underpass` to TopMetal1, and its vias at LB and at the inner end,
    // where a two-metal winding needs no TopVia2
    let mut conductance = Vec::new();
    let mut vias = Vec::new();
    for metal in Metal::ALL[..6].iter() {
        let level = metal.index() + 1;
        let sheet = match metal {
            Metal::TopMetal1 => "rs5",
            Metal::Metal1 => "rs1",
            _ => "rs2",
        };
        let present = format!("max(0, min(1, {level} - underpass + 1))");
        conductance.push(format!("{present}/{sheet}"));
        let (per_cut, ..) = via_array(*metal);
        let landings = if *metal == Metal::TopMetal1 {
            "(2 - tm1)"
        } else {
            "2"
        };
        vias.push(format!(
            "{present}*{landings}*{per_cut}/{}",
            cuts_expression(*metal)
        ));
    }
    line(format!(".param gunder = {{{}}}", conductance.join(" + ")));
    line(format!(".param rvias = {{{}}}", vias.join(" + ")));
    line(".param rdc = {rwinding + rbridges + uplength/w/gunder + rvias}".into());

    // frequency ladder: rdc and ldc at dc, rdc + rextra and lac at the design frequency
    let omega = 2.0 * PI * f;
    line(format!(".param xfall = {{{omega:e}*(ldc - lac)}}"));
    line(".param r2 = {rextra*(rextra*rextra + xfall*xfall)/(xfall*xfall)}".into());
    line(format!(
        ".param l2 = {{(rextra*rextra + xfall*xfall)/xfall/{omega:e}}}"
    ));
    line(".param l1 = {ldc - l2}".into());

    // substrate or shield under each metal of the winding
    let m1_top = bottom(Metal::Metal1) + thickness(Metal::Metal1);
    let permittivity = EPSILON0 * stack::OXIDE_PERMITTIVITY;
    line(format!(
        ".param h6 = {{{:e} - shield*{m1_top:e}}}",
        bottom(Metal::TopMetal2)
    ));
    line(format!(
        ".param h5 = {{{:e} - shield*{m1_top:e}}}",
        bottom(Metal::TopMetal1)
    ));
    line(format!(
        ".param atm1 = {{(1 - tm1)*(nr_r - 1)*w*(s + 2*w) + tm1*(length*w - (nr_r - 1)*w*(w + {clear:e}))}}",
        clear = 2.0 * UNDERPASS_CLEARANCE
    ));
    line(".param atm2 = {length*w - (nr_r - 1)*w*w - atm1}".into());

    // fringe of the free edges, and the gaps between turns as plate, as in lumped
    let tm2_top = bottom(Metal::TopMetal2) + thickness(Metal::TopMetal2);
    line(".param hlow = {(1 - tm1)*h6 + tm1*h5}".into());
    line(format!(
        ".param tlow = {{{tm2_top:e} - (1 - tm1)*{:e} - tm1*{:e}}}",
        bottom(Metal::TopMetal2),
        bottom(Metal::TopMetal1)
    ));
    line(format!(
        ".param edges = {{8*(sqrt(2) - 1)*(outer + d) + 2*({keep:e} + w)}}"
    ));
    line(".param gaps = {8*(sqrt(2) - 1)*(nr_r - 1)*(d + nr_r*w + (nr_r - 1)*s)}".into());
    line(format!(
        ".param cfringe = {{edges*{} + {permittivity:e}*s*gaps/hlow}}",
        fringe_expression("tlow", "hlow")
    ));
    line(format!(
        ".param cox = {{{permittivity:e}*(atm2/h6 + atm1/h5) + cfringe}}"
    ));

    // underpass plate and edges
    let mut heights = Vec::new();
    for metal in Metal::ALL[..6].iter() {
        heights.push(format!(
            "max(0, 1 - abs(underpass - {}))*{:e}",
            metal.index() + 1,
            bottom(*metal)
        ));
    }
    let underpass_top = bottom(Metal::TopMetal1) + thickness(Metal::TopMetal1);
    line(format!(".param bunder = {{{}}}", heights.join(" + ")));
    line(format!(".param hunder = {{bunder - shield*{m1_top:e}}}"));
    line(format!(".param tunder = {{{underpass_top:e} - bunder}}"));
    line(format!(
        ".param cunder = {{{permittivity:e}*w*(uplength + w)/hunder + 2*(uplength + w)*{}}}",
        fringe_expression("tunder", "hunder")
    ));
    let rho = stack::SUBSTRATE_RESISTIVITY * 1e-2;
    line(format!(".param spread = {{{rho}/(4*sqrt(length*w/{PI}))}}"));
    let shield_factor = (SHIELD_STRIP + SHIELD_SLOT) as f64 / (24.0 * SHIELD_STRIP as f64);
    line(format!(
        ".param rend = {{shield*2*rs1*{shield_factor:e} + (1 - shield)*2*spread}}"
    ));
    line(format!(
        ".param cend = {{(1 - shield)*{relax:e}/spread/2}}",
        relax = rho * EPSILON0 * stack::SILICON_PERMITTIVITY
    ));
    line(format!(
        ".param ccross = {{(nr_r - 1)*w*{permittivity:e}*(w/{gap:e} + tm1*{walls:e})}}",
        gap = stack::ILD_TM2 * 1e-6,
        walls = 2.0 * thickness(Metal::TopMetal1) / UNDERPASS_CLEARANCE
    ));

    line("R1 LA n1 {rdc}".into());
    line("L1 n1 n2 {l1}".into());
    line("R2 n2 LB {r2}".into());
    line("L2 n2 LB {l2}".into());
    line("CA LA na {csub*cox/2}".into());
    line("RA na SUB {rend}".into());
    line("CSA na SUB {csub*cend}".into());
    line("CB LB nb {csub*cox/2}".into());
    line("CU LB nb {csub*cunder}".into());
    line("RB nb SUB {rend}".into());
    line("CSB nb SUB {csub*cend}".into());
    line("CX LA LB {ccross}".into());
    line(".ends inductor2".into());
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn skin_is_the_models_at_every_corner() {
        let expected = [
            (Stack::TopMetal2, [1.037, 1.014, 1.135]),
            (Stack::TopMetal2TopMetal1, [1.025, 1.010, 1.093]),
        ];
        for (stack_kind, values) in expected {
            let mut spiral = Spiral::new(4, 20.0, 5.0, 160.0);
            spiral.stack = stack_kind;
            for (corner, value) in CORNERS.iter().zip(values) {
                let own = crowding::skin(stack_kind, corner, FREQUENCY).unwrap();
                let model = lumped(&spiral, corner, FREQUENCY).unwrap().skin;
                assert!(
                    (own / model - 1.0).abs() < 1e-12,
                    "{stack_kind:?} {}: {own} against {model}",
                    corner.name
                );
                assert!(
                    (own - value).abs() < 0.0005,
                    "{stack_kind:?} {}: {own}",
                    corner.name
                );
            }
            assert_eq!(crowding::skin(stack_kind, &CORNERS[0], 0.0).unwrap(), 1.0);
        }
    }

    #[test]
    fn ladder_gives_its_three_figures() {
        // dR = 3.256 - 1.375 = 1.881 ohm and dX = 1.50796e10 x 0.286 nH = 4.3128 ohm, so
        // R2 = 1.881 x 22.138 / 18.600 = 2.2388 ohm and omega L2 = 22.138 / 4.3128 = 5.1332 ohm,
        // L2 = 0.34040 nH and L1 = 4.3926 nH
        let ladder = Ladder::solve(1.375, 4.733e-9, 3.256, 4.447e-9, FREQUENCY).unwrap();
        assert!((ladder.r2 / 2.2388 - 1.0).abs() < 1e-4, "{ladder:?}");
        assert!((ladder.l2 / 0.34040e-9 - 1.0).abs() < 1e-4, "{ladder:?}");
        assert!((ladder.l1 / 4.3926e-9 - 1.0).abs() < 1e-4, "{ladder:?}");
        let (r, l) = ladder.at(FREQUENCY);
        assert!((r / 3.256 - 1.0).abs() < 1e-12 && (l / 4.447e-9 - 1.0).abs() < 1e-12);
        assert_eq!(ladder.at(0.0), (1.375, ladder.l1 + ladder.l2));
        let (r, l) = ladder.at(10e6);
        assert!((r / 1.375 - 1.0).abs() < 1e-3 && (l / 4.733e-9 - 1.0).abs() < 1e-3);
    }

    #[test]
    fn ladder_refuses_figures_it_cannot_meet() {
        for (r_dc, l_dc, r, l) in [
            (1.375, 4.733e-9, 1.375, 4.447e-9),
            (1.375, 4.733e-9, 1.2, 4.447e-9),
            (1.375, 4.733e-9, 3.256, 4.733e-9),
            (1.375, 4.733e-9, 3.256, 4.9e-9),
            (1.375, 4.733e-9, f64::NAN, 4.447e-9),
            // a fall too small for the rise leaves L1 below zero
            (1.375, 1.0e-9, 3.256, 0.999e-9),
        ] {
            assert!(
                matches!(
                    Ladder::solve(r_dc, l_dc, r, l, FREQUENCY),
                    Err(ModelError::Ladder(_))
                ),
                "{r_dc} {l_dc} {r} {l}"
            );
        }
    }

    #[test]
    fn every_corner_of_the_range_has_a_ladder() {
        // the largest spirals of the box are too wide for the marker's fill blocks (GFil.i)
        let mut drawn = 0;
        for turns in [crowding::TURNS_MIN, crowding::TURNS_MAX] {
            for width in [crowding::WIDTH_MIN, crowding::WIDTH_MAX] {
                for spacing in [crowding::SPACING_MIN, crowding::SPACING_MAX] {
                    for inner in [68.0, 476.0] {
                        for stack_kind in [Stack::TopMetal2, Stack::TopMetal2TopMetal1] {
                            let mut spiral = Spiral::new(turns, width, spacing, inner);
                            spiral.stack = stack_kind;
                            if spiral.geometry().is_err() {
                                continue;
                            }
                            drawn += 1;
                            for corner in &CORNERS {
                                let model =
                                    lumped(&spiral, corner, FREQUENCY).unwrap_or_else(|e| {
                                        panic!("{} {}: {e}", spiral.name(), corner.name)
                                    });
                                assert!(
                                    model.ladder.l1 > 0.0,
                                    "{}: {:?}",
                                    spiral.name(),
                                    model.ladder
                                );
                            }
                        }
                    }
                }
            }
        }
        assert!(
            drawn >= 20,
            "only {drawn} corners of the range are drawable"
        );
    }

    #[test]
    fn edge_fringe_written_out() {
        // 3 um over 11.23 um: 2h/t = 7.4867, ln(1 + 7.4867 + sqrt(7.4867 x 9.4867)) = 2.82815,
        // pi/2.82815 - 3/44.92 = 1.11083 - 0.06679 = 1.04404, times 36.302 pF/m
        let fringe = edge_fringe(3e-6, 11.23e-6);
        assert!((fringe - 37.901e-12).abs() < 0.005e-12, "{fringe} F/m");

        // half of Yuan and Trick's whole line less its plate
        let (width, thickness, height): (f64, f64, f64) = (8e-6, 3e-6, 11.23e-6);
        let ratio = 2.0 * height / thickness;
        let line = EPSILON0
            * stack::OXIDE_PERMITTIVITY
            * (width / height - thickness / (2.0 * height)
                + 2.0 * PI / (1.0 + ratio + (ratio * (ratio + 2.0)).sqrt()).ln());
        let plate = EPSILON0 * stack::OXIDE_PERMITTIVITY * width / height;
        assert!(((line - plate) / 2.0 / fringe - 1.0).abs() < 1e-12);
    }

    #[test]
    fn edge_fringe_falls_for_thin_or_far_strips() {
        let base = edge_fringe(3e-6, 11.23e-6);
        assert!(
            edge_fringe(0.3e-6, 11.23e-6) < base,
            "a thin strip must have less fringe"
        );
        assert!(
            edge_fringe(3e-6, 100e-6) < base,
            "a far strip must have less fringe"
        );
        assert!(
            edge_fringe(7.8e-6, 6.43e-6) > base,
            "a thick strip nearer the ground must have more fringe"
        );
    }

    #[test]
    fn frequency_outside_the_range_is_refused() {
        let spiral = Spiral::new(4, 20.0, 5.0, 160.0);
        let typ = &CORNERS[0];
        assert!(lumped(&spiral, typ, 0.0).is_ok());
        assert!(lumped(&spiral, typ, FREQUENCY_LIMIT).is_ok());
        for frequency in [-1.0, FREQUENCY_LIMIT * 1.001, f64::NAN, f64::INFINITY] {
            assert!(
                matches!(
                    lumped(&spiral, typ, frequency),
                    Err(ModelError::Frequency(_))
                ),
                "{frequency}"
            );
        }
    }

    #[test]
    fn edge_lengths_sum_the_octagons() {
        let spiral = Spiral::new(4, 20.0, 5.0, 160.0);
        let g = spiral.geometry().unwrap();
        let perimeter = |half_width: f64| 16.0 * (SQRT_2 - 1.0) * half_width;
        let gaps: f64 = (1..4)
            .map(|k| perimeter(80.0 + k as f64 * 20.0 + (k as f64 - 0.5) * 5.0))
            .sum();
        assert!((gap_length(&g) / (gaps * 1e-6) - 1.0).abs() < 1e-12);

        // outer edge at 80 + 4 x 20 + 3 x 5 um, inner at 80 um, lead edges 2 x (30 + 20) um
        let free = perimeter(175.0) + perimeter(80.0) + 100.0;
        assert!((free_edge_length(&g) / (free * 1e-6) - 1.0).abs() < 1e-12);
        let underpass = 2.0 * (underpass_length(&g) + 20e-6);
        assert_eq!(underpass_edge_length(&g), underpass);
    }

    /// The overlap from a chain of `steps` sections, each with a resistor on both metals and
    /// the vias of its length between them, stepped from the end where the current enters.
    fn overlap_by_steps(joined: &Joined, length: f64, steps: usize) -> f64 {
        let h = length / steps as f64;
        let conductance = joined.decay.powi(2) / (joined.tm2 + joined.tm1);
        let walk = |start: f64| {
            let (mut tm2_volts, mut tm1_volts) = (start, 0.0);
            let (mut tm2_amps, mut tm1_amps) = (1.0, 0.0);
            for node in 0..=steps {
                let share = if node == 0 || node == steps { 0.5 } else { 1.0 };
                let through = share * conductance * h * (tm2_volts - tm1_volts);
                tm2_amps -= through;
                tm1_amps += through;
                if node < steps {
                    tm2_volts -= joined.tm2 * h * tm2_amps;
                    tm1_volts -= joined.tm1 * h * tm1_amps;
                }
            }
            (tm2_amps, tm1_volts)
        };

        // no current may leave on TopMetal2, which is linear in the starting potential
        let (left_at_zero, _) = walk(0.0);
        let (left_at_one, _) = walk(1.0);
        let start = -left_at_zero / (left_at_one - left_at_zero);
        let (_, end_volts) = walk(start);
        start - end_volts
    }

    #[test]
    fn overlap_agrees_with_a_chain_of_sections() {
        for (w, corner) in [
            (20e-6, &CORNERS[0]),
            (8e-6, &CORNERS[2]),
            (12e-6, &CORNERS[1]),
        ] {
            let joined = Joined::new(
                w,
                sheet_resistance(Metal::TopMetal2, corner),
                sheet_resistance(Metal::TopMetal1, corner),
            );
            let closed = joined.overlap(w);
            let stepped = overlap_by_steps(&joined, w, 4000);
            assert!(
                (closed / stepped - 1.0).abs() < 1e-4,
                "{w} {}: {closed} against {stepped}",
                corner.name
            );
        }
    }

    #[test]
    fn long_overlap_adds_both_end_terms() {
        let joined = Joined::new(20e-6, 0.011, 0.018);
        let (a, b) = (joined.tm2, joined.tm1);
        let length = 30.0 / joined.decay;
        let excess = joined.overlap(length) - a * b * length / (a + b);
        let ends = joined.end(a) + joined.end(b);
        assert!(
            (excess / ends - 1.0).abs() < 1e-9,
            "{excess} against {ends}"
        );
        assert!(joined.end(a) < joined.end(b));
    }

    #[test]
    fn sparse_vias_leave_the_array_in_series() {
        // with few vias the overlap tends to both metals in series and one via array
        let joined = Joined {
            tm2: 550.0,
            tm1: 900.0,
            decay: 1.0,
        };
        let length = 20e-6;
        let conductance = 1.0 / (550.0 + 900.0);
        let series = 1.0 / (conductance * length);
        assert!((joined.overlap(length) / series - 1.0).abs() < 1e-3);
    }
}
