//! The metals of the spiral: the stacks that a winding may use, their sheet resistance at the
//! corners of the specification, their thickness and height, and the skin factor.

use std::f64::consts::PI;

use pemrf_sg13g2::layers::Metal;
use pemrf_sg13g2::stack;

/// Permeability of free space, H/m.
pub const MU0: f64 = 4e-7 * PI;

/// The design frequency, at which the skin and crowding factors are taken.
pub const FREQUENCY: f64 = 2.4e9;

/// Half the specified range of RSTM2 (7.5 to 14.5 mohm), over which the other metals move
/// from the low to the high end of their own ranges.
pub(crate) const RSH_TM2_HALF_RANGE: f64 = 0.0035;

/// The conductor layers of the spiral.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Stack {
    /// TopMetal2 alone
    TopMetal2,
    /// TopMetal1 drawn under TopMetal2 and joined to it by TopVia2 along every flat side
    TopMetal2TopMetal1,
}

impl Stack {
    /// The lowest metal of the winding.
    pub fn lowest(self) -> Metal {
        match self {
            Stack::TopMetal2 => Metal::TopMetal2,
            Stack::TopMetal2TopMetal1 => Metal::TopMetal1,
        }
    }

    pub(crate) fn tag(self) -> &'static str {
        match self {
            Stack::TopMetal2 => "tm2",
            Stack::TopMetal2TopMetal1 => "tm21",
        }
    }
}

/// A corner of the process as the model sees it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    /// TopMetal2 sheet resistance at 27 C, ohm per square
    pub rsh_tm2: f64,
    /// C
    pub temperature: f64,
}

/// The corners of the specification, with the rsh_tm2 that each passes to the model.
pub const CORNERS: [Corner; 3] = [
    Corner {
        name: "typ",
        rsh_tm2: 0.011,
        temperature: 27.0,
    },
    Corner {
        name: "slow_hot",
        rsh_tm2: 0.0145,
        temperature: 85.0,
    },
    Corner {
        name: "fast_cold",
        rsh_tm2: 0.0075,
        temperature: -40.0,
    },
];

/// A metal's typical sheet resistance, half its specified range and its temperature
/// coefficient.
pub(crate) fn metal_sheet(metal: Metal) -> (f64, f64, f64) {
    match metal {
        Metal::TopMetal2 => (stack::RSH_TM2, RSH_TM2_HALF_RANGE, stack::TC_TM2),
        Metal::TopMetal1 => (stack::RSH_TM1, 0.003, stack::TC_TM1),
        Metal::Metal1 => (stack::RSH_METAL1, 0.025, stack::TC_METAL1),
        _ => (stack::RSH_METAL, 0.015, stack::TC_METAL),
    }
}

/// Sheet resistance of `metal` at a corner, ohm per square.
///
/// Every metal sits at the same fraction of its specified range as TopMetal2 does, which for
/// TopMetal1 is the map rsh_tm1 = 18 + (rsh_tm2 - 11) x 6/7 mohm.
pub fn sheet_resistance(metal: Metal, corner: &Corner) -> f64 {
    let (typical, half_range, tc) = metal_sheet(metal);
    let fraction = (corner.rsh_tm2 - stack::RSH_TM2) / RSH_TM2_HALF_RANGE;
    (typical + fraction * half_range) * (1.0 + tc * (corner.temperature - stack::T_NOMINAL))
}

pub fn thickness(metal: Metal) -> f64 {
    1e-6 * match metal {
        Metal::TopMetal2 => stack::TOPMETAL2,
        Metal::TopMetal1 => stack::TOPMETAL1,
        Metal::Metal1 => stack::METAL1,
        _ => stack::METAL,
    }
}

/// Height of the bottom of `metal` above the silicon under a field region, m.
pub fn bottom(metal: Metal) -> f64 {
    let level = metal.index() as f64;
    1e-6 * match metal {
        Metal::TopMetal2 => stack::TOPMETAL2_BOTTOM,
        Metal::TopMetal1 => stack::TOPMETAL1_BOTTOM,
        Metal::Metal1 => stack::METAL1_BOTTOM,
        _ => {
            stack::METAL1_BOTTOM + stack::METAL1 + level * stack::ILD + (level - 1.0) * stack::METAL
        }
    }
}

/// The skin factor through the thickness `t` of a strip of sheet resistance `rsh`, driven
/// equally from both faces: (x/2) (sinh x + sin x) / (cosh x - cos x) with x = t / delta.
///
/// It tends to 1 at dc and to t / (2 delta) when the metal is many skin depths thick. The
/// current's move to the strip's edges and inner turns is the crowding factor's part.
pub fn skin_factor(rsh: f64, t: f64, frequency: f64) -> f64 {
    let resistivity = rsh * t;
    let depth = (resistivity / (PI * frequency * MU0)).sqrt();
    let x = t / depth;
    if x < 1e-3 {
        return 1.0;
    }
    x / 2.0 * (x.sinh() + x.sin()) / (x.cosh() - x.cos())
}

pub(crate) fn parallel(a: f64, b: f64) -> f64 {
    1.0 / (1.0 / a + 1.0 / b)
}
