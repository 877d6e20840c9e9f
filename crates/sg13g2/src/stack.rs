/// A thickness or height in micrometres.
pub type Micron = f64;

/// Relative permittivity of every oxide of the stack (the process cross-section, Fig. 1.1.1).
pub const OXIDE_PERMITTIVITY: f64 = 4.1;
/// Relative permittivity of silicon.
pub const SILICON_PERMITTIVITY: f64 = 11.9;
/// Substrate resistivity RSBLK, ohm cm (37.5 to 62.5).
pub const SUBSTRATE_RESISTIVITY: f64 = 50.0;

/// TSTI: the trench oxide, whose bottom is the silicon under a field region. This and the
/// thicknesses below are those of "SG13G2 Process Specification", section 2.16.
pub const STI: Micron = 0.40;
/// TILD0 to TILD4: oxide from Activ to Metal1 and between Metal1 and Metal5
pub const ILD0: Micron = 0.64;
pub const ILD: Micron = 0.54;
/// TMET1, and TMET2 to TMET5
pub const METAL1: Micron = 0.42;
pub const METAL: Micron = 0.49;
/// TILDTM1: oxide between Metal5 and TopMetal1
pub const ILD_TM1: Micron = 0.85;
/// TTM1 and TTM2
pub const TOPMETAL1: Micron = 2.0;
pub const TOPMETAL2: Micron = 3.0;
/// TILTM2: oxide between TopMetal1 and TopMetal2
pub const ILD_TM2: Micron = 2.8;

/// Height of the bottom of Metal1 above the silicon under a field region.
pub const METAL1_BOTTOM: Micron = STI + ILD0;
/// Height of the bottom of TopMetal1 above the silicon under a field region.
pub const TOPMETAL1_BOTTOM: Micron = METAL1_BOTTOM + METAL1 + 4.0 * ILD + 4.0 * METAL + ILD_TM1;
/// Height of the bottom of TopMetal2 above the silicon under a field region.
pub const TOPMETAL2_BOTTOM: Micron = TOPMETAL1_BOTTOM + TOPMETAL1 + ILD_TM2;

/// Typical sheet resistances at 27 C, ohm per square (RSTM2, RSTM1, RSMET2 to RSMET5, RSMET1,
/// "SG13G2 Process Specification", section 2.13).
pub const RSH_TM2: f64 = 0.011;
pub const RSH_TM1: f64 = 0.018;
pub const RSH_METAL: f64 = 0.088;
pub const RSH_METAL1: f64 = 0.110;

/// First-order temperature coefficients, per kelvin (TC1RSTM2, TC1RSTM1, TC1RSMET2 to 5).
pub const TC_TM2: f64 = 3800e-6;
pub const TC_TM1: f64 = 3700e-6;
pub const TC_METAL: f64 = 3500e-6;
pub const TC_METAL1: f64 = 3400e-6;
/// Temperature at which the sheet resistances are specified, C.
pub const T_NOMINAL: f64 = 27.0;

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn heights_above_the_substrate() {
        assert!((TOPMETAL1_BOTTOM - 6.43).abs() < 1e-9);
        assert!((TOPMETAL2_BOTTOM - 11.23).abs() < 1e-9);
    }

}
