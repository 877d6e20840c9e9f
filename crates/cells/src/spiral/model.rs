use std::f64::consts::{PI, SQRT_2};
use std::fmt::Write as _;

use pemrf_sg13g2::layers::Metal;
use pemrf_sg13g2::stack;

use super::crowding::{self, CrowdingError, Names};
use super::geometry::{Geometry, Spiral, KEEP_OUT, SHIELD_SLOT, SHIELD_STRIP};
use super::metals::{bottom, metal_sheet, parallel, thickness, Stack, MU0, RSH_TM2_HALF_RANGE};
use crate::check::CheckError;

/// The corners, the design frequency and the sheet resistances, which the model's users need.
pub use super::metals::{sheet_resistance, skin_factor, Corner, CORNERS, FREQUENCY};

const EPSILON0: f64 = 8.854_187_8e-12;

/// Current-sheet coefficients for an octagon ("Simple Accurate Expressions for Planar Spiral
/// Inductances", Table II).
const SHEET_C1: f64 = 1.07;
const SHEET_C2: f64 = 2.29;
const SHEET_C3: f64 = 0.0;
const SHEET_C4: f64 = 0.19;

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
}

/// The spiral's inductance from the current-sheet expression for octagons, H.
pub fn current_sheet(turns: f64, inner: f64, outer: f64) -> f64 {
    let average = (inner + outer) / 2.0;
    let fill = (outer - inner) / (outer + inner);
    MU0 * turns * turns * average * SHEET_C1 / 2.0
        * ((SHEET_C2 / fill).ln() + SHEET_C3 * fill + SHEET_C4 * fill * fill)
}

/// Length of the winding's centre line, m, from the end of the outer lead to the inner end.
///
/// Each turn is a full octagon at its centre line, since the step to the next turn lengthens
/// one diagonal by exactly as much as it shortens the flat before it. The outer lead adds the
/// keep-out and 0.79 widths, its joint takes 0.41 widths off the first diagonal, and the inner
/// end stops 1.21 widths and sqrt(2) spacings short of a full last flat.
pub fn winding_length(g: &Geometry) -> f64 {
    let (n, w, s, d) = geometry_m(g);
    let sides = 16.0 * (SQRT_2 - 1.0);
    let centre_sum = n * (d + w) / 2.0 + (w + s) * n * (n - 1.0) / 2.0;
    sides * centre_sum + keep_out() + (1.5 - 0.5 * SQRT_2) * w
        - (SQRT_2 - 1.0) * w
        - (0.5 + 0.5 * SQRT_2) * w
        - SQRT_2 * s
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

/// Centre-to-centre length of the underpass between its two via landings, m.
pub fn underpass_length(g: &Geometry) -> f64 {
    let (n, w, s, d) = geometry_m(g);
    let outer = d + 2.0 * n * w + 2.0 * (n - 1.0) * s;
    outer / 2.0 + keep_out() - w - d / 2.0
}

/// Cuts of width `size` and space `space` that fit in a square pad of side `w` with
/// enclosure `enclosure`, as `draw::cuts` places them.
fn cuts(w: f64, size: f64, space: f64, enclosure: f64) -> f64 {
    let per_side = ((w - 2.0 * enclosure - size) / (size + space)).floor() + 1.0;
    per_side.max(1.0).powi(2)
}

/// The lumped model at one corner and frequency.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Lumped {
    /// current-sheet inductance, H
    pub inductance: f64,
    /// winding centre-line length, m
    pub length: f64,
    /// dc resistance of the winding alone, and of the underpass with both via stacks
    pub winding_dc: f64,
    pub underpass_dc: f64,
    pub skin: f64,
    pub crowding: f64,
    /// series resistance at the frequency, winding and underpass
    pub resistance: f64,
    /// from the winding's lowest metal to the substrate or the shield, whole spiral, F
    pub oxide_capacitance: f64,
    /// the series branch at each end: resistance and its parallel capacitance
    pub end_resistance: f64,
    pub end_capacitance: f64,
    /// from the underpass to the substrate or the shield, at LB, F
    pub underpass_capacitance: f64,
    /// between the underpass and the turns it crosses, F
    pub crossing_capacitance: f64,
    pub frequency: f64,
}

impl Lumped {
    /// Conductor Q, omega L over the series resistance.
    pub fn conductor_q(&self) -> f64 {
        2.0 * PI * self.frequency * self.inductance / self.resistance
    }

    /// Impedance at LA with LB and SUB grounded, real and imaginary parts, ohm.
    pub fn input_impedance(&self) -> (f64, f64) {
        let omega = 2.0 * PI * self.frequency;
        let series = Complex::new(self.resistance, omega * self.inductance);
        let branch =
            Complex::new(1.0 / self.end_resistance, omega * self.end_capacitance).inverse();
        let end = Complex::new(0.0, -1.0 / (omega * self.oxide_capacitance / 2.0)) + branch;
        let admittance =
            series.inverse() + end.inverse() + Complex::new(0.0, omega * self.crossing_capacitance);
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

/// The spiral's lumped model at a corner.
pub fn lumped(spiral: &Spiral, corner: &Corner, frequency: f64) -> Result<Lumped, ModelError> {
    let g = spiral.geometry()?;
    let (n, w, _, d) = geometry_m(&g);
    let outer = g.outer_diameter as f64 * 1e-9;

    // winding
    let length = winding_length(&g);
    let rsh_tm2 = sheet_resistance(Metal::TopMetal2, corner);
    let sheet_dc = match spiral.stack {
        Stack::TopMetal2 => rsh_tm2,
        Stack::TopMetal2TopMetal1 => parallel(rsh_tm2, sheet_resistance(Metal::TopMetal1, corner)),
    };
    let winding_dc = sheet_dc * length / w;
    let skin = crowding::skin(spiral.stack, corner, frequency)?;
    let crowding = crowding::factor(
        &crowding::Geometry {
            turns: g.turns as u32,
            width: g.width as f64 / 1000.0,
            spacing: g.spacing as f64 / 1000.0,
            inner_diameter: g.inner_diameter as f64 / 1000.0,
        },
        frequency,
        rsh_tm2,
        spiral.stack,
    )?;

    // underpass and its two via stacks
    let top = Metal::ALL[spiral.stack.lowest().index() - 1];
    let mut underpass_sheet = f64::INFINITY;
    let mut vias = 0.0;
    for metal in Metal::ALL {
        if metal >= spiral.underpass && metal <= top {
            underpass_sheet = parallel(underpass_sheet, sheet_resistance(metal, corner));
        }
        if metal >= spiral.underpass && metal < Metal::TopMetal2 {
            vias += via_resistance(metal, w);
        }
    }
    let underpass_dc = underpass_sheet * underpass_length(&g) / w + 2.0 * vias;

    // substrate, from the winding's lowest metal
    let lowest = spiral.stack.lowest();
    let area = length * w;
    let height = if spiral.shield {
        bottom(lowest) - bottom(Metal::Metal1) - thickness(Metal::Metal1)
    } else {
        bottom(lowest)
    };
    // the underpass hides the crossed parts of the winding from the substrate
    let crossed = (n - 1.0) * w * w;
    let oxide_capacitance = EPSILON0 * stack::OXIDE_PERMITTIVITY * (area - crossed) / height;
    let shield_top = if spiral.shield {
        bottom(Metal::Metal1) + thickness(Metal::Metal1)
    } else {
        0.0
    };
    let underpass_area = w * (underpass_length(&g) + w);
    let underpass_capacitance = EPSILON0 * stack::OXIDE_PERMITTIVITY * underpass_area
        / (bottom(spiral.underpass) - shield_top);
    let (end_resistance, end_capacitance) = if spiral.shield {
        (2.0 * shield_resistance(corner), 0.0)
    } else {
        let spreading = substrate_spreading(area);
        let relaxation =
            stack::SUBSTRATE_RESISTIVITY * 1e-2 * EPSILON0 * stack::SILICON_PERMITTIVITY;
        (2.0 * spreading, relaxation / spreading / 2.0)
    };

    // underpass under the n - 1 outer turns
    let gap = if spiral.stack == Stack::TopMetal2 {
        stack::ILD_TM2
    } else {
        stack::ILD_TM1
    } * 1e-6;
    let crossing_capacitance = (n - 1.0) * w * w * EPSILON0 * stack::OXIDE_PERMITTIVITY / gap;

    Ok(Lumped {
        inductance: current_sheet(n, d, outer),
        length,
        winding_dc,
        underpass_dc,
        skin,
        crowding,
        resistance: winding_dc * skin * crowding + underpass_dc,
        oxide_capacitance,
        end_resistance,
        end_capacitance,
        underpass_capacitance,
        crossing_capacitance,
        frequency,
    })
}

/// The via array of one landing from `metal` to the metal above.
fn via_resistance(metal: Metal, w: f64) -> f64 {
    let (per_cut, size, space, enclosure) = match metal {
        Metal::TopMetal1 => (R_TOPVIA2, 0.9e-6, 1.06e-6, 0.5e-6),
        Metal::Metal5 => (R_TOPVIA1, 0.42e-6, 0.42e-6, 0.42e-6),
        _ => (R_VIA, 0.19e-6, 0.29e-6, 0.05e-6),
    };
    per_cut / cuts(w, size, space, enclosure)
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

/// The first line of the model's subcircuit, with its defaults.
const MODEL_HEAD: &str =
    ".subckt spiral LA LB SUB turns=2 width=8u spacing=2u diameter=60u tm1=0 underpass=6 shield=0";

/// The spiral as an empty subcircuit, for the schematic that LVS reads.
///
/// LVS compares devices, not their models, so a cell's schematic declares the device with the
/// model's pins and parameters and leaves its body to the model file.
pub fn lvs_declaration() -> String {
    format!("* the spiral device; its model is the subcircuit spiral of build/models/spiral.spice\n{MODEL_HEAD}\n.ends spiral\n")
}

/// The model file: one parametric subcircuit `spiral` whose instance parameters are the ones
/// that LVS compares. The corner's rsh_tm2 and the temperature are read when it is simulated.
pub fn model_file() -> String {
    let mut out = String::new();
    let mut line = |text: String| writeln!(out, "{text}").unwrap();
    line("* spiral inductor model of pemrfcells, written by pemrf build from".into());
    line("* crates/cells/src/spiral/model.rs; edit the generator, not this file".into());
    line(
        "* valid from dc to 7.2 GHz; skin and crowding taken at 2.4 GHz; needs .param rsh_tm2"
            .into(),
    );
    line(String::new());
    line(MODEL_HEAD.into());

    // geometry and inductance
    line(format!(".param pitch = {{width + spacing}}"));
    line(format!(
        ".param outer = {{diameter + 2*turns*width + 2*(turns - 1)*spacing}}"
    ));
    line(format!(
        ".param fill = {{(outer - diameter)/(outer + diameter)}}"
    ));
    line(format!(
        ".param lsheet = {{{MU0:e}*turns*turns*(diameter + outer)/2*{SHEET_C1}/2*(ln({SHEET_C2}/fill) + {SHEET_C3}*fill + {SHEET_C4}*fill*fill)}}"
    ));
    line(format!(
        ".param length = {{16*(sqrt(2) - 1)*(turns*(diameter + width)/2 + pitch*turns*(turns - 1)/2) + {keep:e} + (1.5 - 0.5*sqrt(2))*width - (sqrt(2) - 1)*width - (0.5 + 0.5*sqrt(2))*width - sqrt(2)*spacing}}",
        keep = keep_out()
    ));
    line(format!(
        ".param uplength = {{outer/2 + {keep:e} - width - diameter/2}}",
        keep = keep_out()
    ));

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
        width: "width",
        spacing: "spacing",
        turns: "turns",
        diameter: "diameter",
        frequency: &format!("{f:e}"),
        sheet: "rs6",
    };
    line(format!(
        ".param crowd = {{(1 - tm1)*{} + tm1*{}}}",
        crowding::expression(Stack::TopMetal2, &names),
        crowding::expression(Stack::TopMetal2TopMetal1, &names)
    ));
    line(".param rwinding = {sdc*length/width}".into());
    line(".param rextra = {rwinding*(sac/sdc*crowd - 1)}".into());

    // underpass metals from `underpass` to the one below the winding, and its vias
    line(".param top = {6 - tm1}".into());
    let mut conductance = Vec::new();
    let mut vias = Vec::new();
    for metal in Metal::ALL[..6].iter() {
        let level = metal.index() + 1;
        let sheet = match metal {
            Metal::TopMetal1 => "rs5",
            Metal::Metal1 => "rs1",
            _ => "rs2",
        };
        conductance.push(format!(
            "max(0, min(1, {level} - underpass + 1))*max(0, min(1, top - {level} + 1))/{sheet}"
        ));
        let (per_cut, size, space, enclosure) = match metal {
            Metal::TopMetal1 => (R_TOPVIA2, 0.9e-6, 1.06e-6, 0.5e-6),
            Metal::Metal5 => (R_TOPVIA1, 0.42e-6, 0.42e-6, 0.42e-6),
            _ => (R_VIA, 0.19e-6, 0.29e-6, 0.05e-6),
        };
        vias.push(format!(
            "max(0, min(1, {level} - underpass + 1))*{per_cut}/pow(max(floor((width - {e2:e} - {size:e})/{pitch:e}) + 1, 1), 2)",
            e2 = 2.0 * enclosure,
            pitch = size + space
        ));
    }
    line(format!(".param gunder = {{{}}}", conductance.join(" + ")));
    line(format!(".param rvias = {{{}}}", vias.join(" + ")));
    line(".param rdc = {rwinding + uplength/width/gunder + 2*rvias}".into());

    // frequency ladder: dc resistance at dc, rdc + rextra and lsheet at the design frequency
    let omega = 2.0 * PI * f;
    line(format!(".param r2 = {{2*rextra}}"));
    line(format!(".param l2 = {{r2/{omega:e}}}"));
    line(format!(".param l1 = {{lsheet - r2/(2*{omega:e})}}"));

    // substrate or shield under the winding's lowest metal
    let m1_top = bottom(Metal::Metal1) + thickness(Metal::Metal1);
    line(format!(
        ".param height = {{{tm2:e} - tm1*{drop:e} - shield*{m1_top:e}}}",
        tm2 = bottom(Metal::TopMetal2),
        drop = bottom(Metal::TopMetal2) - bottom(Metal::TopMetal1)
    ));
    line(format!(
        ".param cox = {{{e:e}*(length*width - (turns - 1)*width*width)/height}}",
        e = EPSILON0 * stack::OXIDE_PERMITTIVITY
    ));
    let mut heights = Vec::new();
    for metal in Metal::ALL[..6].iter() {
        heights.push(format!(
            "max(0, 1 - abs(underpass - {}))*{:e}",
            metal.index() + 1,
            bottom(*metal)
        ));
    }
    line(format!(
        ".param cunder = {{{e:e}*width*(uplength + width)/({} - shield*{m1_top:e})}}",
        heights.join(" + "),
        e = EPSILON0 * stack::OXIDE_PERMITTIVITY
    ));
    let rho = stack::SUBSTRATE_RESISTIVITY * 1e-2;
    line(format!(
        ".param spread = {{{rho}/(4*sqrt(length*width/{PI}))}}"
    ));
    let shield_factor = (SHIELD_STRIP + SHIELD_SLOT) as f64 / (24.0 * SHIELD_STRIP as f64);
    line(format!(
        ".param rend = {{shield*2*rs1*{shield_factor:e} + (1 - shield)*2*spread}}"
    ));
    line(format!(
        ".param cend = {{(1 - shield)*{relax:e}/spread/2}}",
        relax = rho * EPSILON0 * stack::SILICON_PERMITTIVITY
    ));
    line(format!(
        ".param ccross = {{(turns - 1)*width*width*{e:e}/({tm2gap:e} - tm1*{tm1gap:e})}}",
        e = EPSILON0 * stack::OXIDE_PERMITTIVITY,
        tm2gap = stack::ILD_TM2 * 1e-6,
        tm1gap = (stack::ILD_TM2 - stack::ILD_TM1) * 1e-6
    ));

    line("R1 LA n1 {rdc}".into());
    line("L1 n1 n2 {l1}".into());
    line("R2 n2 LB {r2}".into());
    line("L2 n2 LB {l2}".into());
    line("CA LA na {cox/2}".into());
    line("RA na SUB {rend}".into());
    line("CSA na SUB {cend}".into());
    line("CB LB nb {cox/2}".into());
    line("CU LB nb {cunder}".into());
    line("RB nb SUB {rend}".into());
    line("CSB nb SUB {cend}".into());
    line("CX LA LB {ccross}".into());
    line(".ends spiral".into());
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
}
