use nalgebra::{DMatrix, DVector};
use pemrf_sg13g2::layers::Metal;
use pemrf_sg13g2::stack;

use super::crowding::{self, finite, positive, CrowdingError, Geometry, Names};
use super::metals::{self, Corner, Stack, MU0};

/// Current-sheet coefficients for an octagon ("Simple Accurate Expressions for Planar Spiral
/// Inductances", Table II).
const SHEET_C1: f64 = 1.07;
const SHEET_C2: f64 = 2.29;
const SHEET_C3: f64 = 0.0;
const SHEET_C4: f64 = 0.19;

/// The filament calculation gives the dc inductance at this frequency, where the current in
/// the widest winding of the range has not yet moved towards the inner edges, Hz.
pub const DC_FREQUENCY: f64 = 100e6;

/// The frequency of the second factor, Hz.
pub const FIT_FREQUENCY: f64 = metals::FREQUENCY;

/// Samples of a fit, at least one for each constant of the fall's factor.
const SAMPLES_MIN: usize = 5;

/// The spiral's inductance from the current-sheet expression for octagons, H, with the inner
/// and outer diameters across flats in metres.
pub fn current_sheet(turns: f64, inner: f64, outer: f64) -> f64 {
    let average = (inner + outer) / 2.0;
    let fill = (outer - inner) / (outer + inner);
    MU0 * turns * turns * average * SHEET_C1 / 2.0
        * ((SHEET_C2 / fill).ln() + SHEET_C3 * fill + SHEET_C4 * fill * fill)
}

/// The current-sheet expression as an ngspice expression of the parameters that hold the turns,
/// the inner and outer diameters in metres and the fill ratio.
pub fn current_sheet_expression(turns: &str, inner: &str, outer: &str, fill: &str) -> String {
    format!(
        "{MU0:e}*{turns}*{turns}*({inner} + {outer})/2*{SHEET_C1}/2*(ln({SHEET_C2}/{fill}) + {SHEET_C3}*{fill} + {SHEET_C4}*{fill}*{fill})"
    )
}

/// Constants of the two factors on the current-sheet expression.
///
/// At dc the factor is K = exp(dc0) (t/w)^dc1 rho^dc2 (w/d)^dc3, with t the height of the
/// stack's section, rho the fill ratio and d the inner diameter. At 2.4 GHz it is K exp(-D),
/// the fall D = exp(fall0) (t/w)^fall1 rho^fall2 (w/d)^fall3 (rsh/rsh_typ)^fall4 being
/// positive for every geometry, so that the inductance at 2.4 GHz is always below the dc one.
/// rsh is TopMetal2's sheet resistance at the corner and temperature and rsh_typ its typical
/// value at 27 C.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Constants {
    pub dc: [f64; 4],
    pub fall: [f64; 5],
}

/// Fitted by `fit` to the filament calculation of each spiral with its underpass, at 100 MHz
/// and 2.4 GHz, over `crowding::FITTED_SET` at every corner.
pub const TOPMETAL2: Constants = Constants {
    dc: [-0.043025, -0.011336, 0.019848, -0.006486],
    fall: [-2.844127, -0.687349, -0.184739, 0.815394, -0.573734],
};
pub const TOPMETAL2_TOPMETAL1: Constants = Constants {
    dc: [-0.137843, -0.046505, 0.046841, -0.038113],
    fall: [-1.646200, -0.497696, -0.120152, 0.793305, -0.513230],
};

pub fn constants(stack_kind: Stack) -> Constants {
    match stack_kind {
        Stack::TopMetal2 => TOPMETAL2,
        Stack::TopMetal2TopMetal1 => TOPMETAL2_TOPMETAL1,
    }
}

/// Height of the winding's section from the bottom of its lowest metal to the top of
/// TopMetal2, um: 3 on TopMetal2 alone and 7.8 with TopMetal1 under it.
pub fn section_height(stack_kind: Stack) -> f64 {
    let bottom = match stack_kind {
        Stack::TopMetal2 => stack::TOPMETAL2_BOTTOM,
        Stack::TopMetal2TopMetal1 => stack::TOPMETAL1_BOTTOM,
    };
    stack::TOPMETAL2_BOTTOM + stack::TOPMETAL2 - bottom
}

/// ln(t/w), ln(rho) and ln(w/d) of a geometry, and ln(rsh/rsh_typ).
fn terms(g: &Geometry, stack_kind: Stack, sheet: f64) -> [f64; 4] {
    let turns = g.turns as f64;
    let outer = g.inner_diameter + 2.0 * turns * g.width + 2.0 * (turns - 1.0) * g.spacing;
    let fill = (outer - g.inner_diameter) / (outer + g.inner_diameter);
    [
        (section_height(stack_kind) / g.width).ln(),
        fill.ln(),
        (g.width / g.inner_diameter).ln(),
        (sheet / stack::RSH_TM2).ln(),
    ]
}

fn dc_closed(c: &Constants, terms: &[f64; 4]) -> f64 {
    (c.dc[0] + c.dc[1] * terms[0] + c.dc[2] * terms[1] + c.dc[3] * terms[2]).exp()
}

fn fall_closed(c: &Constants, terms: &[f64; 4]) -> f64 {
    let exponent = c.fall[0]
        + c.fall[1] * terms[0]
        + c.fall[2] * terms[1]
        + c.fall[3] * terms[2]
        + c.fall[4] * terms[3];
    exponent.exp()
}

/// The factor on the current-sheet expression at dc, width, spacing and inner diameter in um.
pub fn dc_factor(geometry: &Geometry, stack_kind: Stack) -> Result<f64, CrowdingError> {
    crowding::in_range(geometry)?;
    let terms = terms(geometry, stack_kind, stack::RSH_TM2);
    Ok(dc_closed(&constants(stack_kind), &terms))
}

/// The factor on the current-sheet expression at 2.4 GHz, with `sheet` TopMetal2's sheet
/// resistance at the corner and temperature.
pub fn design_factor(
    geometry: &Geometry,
    stack_kind: Stack,
    sheet: f64,
) -> Result<f64, CrowdingError> {
    crowding::in_range(geometry)?;
    finite("sheet resistance", sheet)?;
    positive("sheet resistance", sheet)?;
    let c = constants(stack_kind);
    let terms = terms(geometry, stack_kind, sheet);
    Ok(dc_closed(&c, &terms) * (-fall_closed(&c, &terms)).exp())
}

/// Both factors as ngspice parameter expressions, width, spacing and diameter in metres.
pub fn expressions(stack_kind: Stack, names: &Names) -> (String, String) {
    let c = constants(stack_kind);
    let (n, w, s, d) = (names.turns, names.width, names.spacing, names.diameter);
    let height = section_height(stack_kind) * 1e-6;
    let fill = format!("(({n}*{w}+({n}-1)*{s})/({d}+{n}*{w}+({n}-1)*{s}))");
    let dc = format!(
        "exp({:.17e})*pow({height:e}/{w},{:.17e})*pow({fill},{:.17e})*pow({w}/{d},{:.17e})",
        c.dc[0], c.dc[1], c.dc[2], c.dc[3]
    );
    let fall = format!(
        "exp({:.17e})*pow({height:e}/{w},{:.17e})*pow({fill},{:.17e})*pow({w}/{d},{:.17e})*pow({}/{:e},{:.17e})",
        c.fall[0],
        c.fall[1],
        c.fall[2],
        c.fall[3],
        names.sheet,
        stack::RSH_TM2,
        c.fall[4]
    );
    (format!("({dc})"), format!("({fall})"))
}

/// A filament result of the fit: the geometry and stack, TopMetal2's sheet resistance at
/// temperature, the current-sheet inductance and the filament inductance at 100 MHz and at
/// 2.4 GHz, H.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sample {
    pub geometry: Geometry,
    pub stack: Stack,
    pub sheet: f64,
    pub current_sheet: f64,
    pub dc: f64,
    pub design: f64,
}

impl Sample {
    pub fn new(
        geometry: Geometry,
        stack_kind: Stack,
        corner: &Corner,
        dc: f64,
        design: f64,
    ) -> Result<Sample, CrowdingError> {
        crowding::in_range(&geometry)?;
        for (name, value) in [("dc inductance", dc), ("inductance at 2.4 GHz", design)] {
            finite(name, value)?;
            positive(name, value)?;
        }
        if design >= dc {
            return Err(CrowdingError::NoFall { dc, design });
        }
        let sheet = metals::sheet_resistance(Metal::TopMetal2, corner);
        finite("sheet resistance", sheet)?;
        positive("sheet resistance", sheet)?;
        let turns = geometry.turns as f64;
        let inner = geometry.inner_diameter * 1e-6;
        let outer = inner
            + 2.0 * turns * geometry.width * 1e-6
            + 2.0 * (turns - 1.0) * geometry.spacing * 1e-6;
        Ok(Sample {
            geometry,
            stack: stack_kind,
            sheet,
            current_sheet: current_sheet(turns, inner, outer),
            dc,
            design,
        })
    }

    fn terms(&self) -> [f64; 4] {
        terms(&self.geometry, self.stack, self.sheet)
    }

    /// Relative errors of the model against the filament calculation at dc and at 2.4 GHz.
    pub fn errors(&self, c: &Constants) -> (f64, f64) {
        let terms = self.terms();
        let dc = self.current_sheet * dc_closed(c, &terms);
        let design = dc * (-fall_closed(c, &terms)).exp();
        (dc / self.dc - 1.0, design / self.design - 1.0)
    }
}

/// The largest error by magnitude at dc and at 2.4 GHz, each with its sign.
pub fn largest_errors(c: &Constants, samples: &[Sample]) -> Result<(f64, f64), CrowdingError> {
    let larger = |worst: f64, e: f64| if e.abs() > worst.abs() { e } else { worst };
    if samples.is_empty() {
        return Err(CrowdingError::NoSample);
    }
    Ok(samples.iter().fold((0.0, 0.0), |(dc, design), s| {
        let (e_dc, e_design) = s.errors(c);
        (larger(dc, e_dc), larger(design, e_design))
    }))
}

/// Least squares of ln(K) at dc and of ln(D) at 2.4 GHz, both linear in the constants, over
/// the samples of one stack.
pub fn fit(samples: &[Sample]) -> Result<Constants, CrowdingError> {
    let Some(first) = samples.first() else {
        return Err(CrowdingError::NoSample);
    };
    if samples.len() < SAMPLES_MIN {
        return Err(CrowdingError::TooFewSamples {
            given: samples.len(),
            needed: SAMPLES_MIN,
        });
    }
    if samples.iter().any(|s| s.stack != first.stack) {
        return Err(CrowdingError::MixedStacks);
    }

    let rows = samples.len();
    let mut dc_matrix = DMatrix::zeros(rows, 4);
    let mut fall_matrix = DMatrix::zeros(rows, 5);
    let mut dc_target = DVector::zeros(rows);
    let mut fall_target = DVector::zeros(rows);
    for (row, sample) in samples.iter().enumerate() {
        let terms = sample.terms();
        dc_matrix[(row, 0)] = 1.0;
        fall_matrix[(row, 0)] = 1.0;
        for k in 0..3 {
            dc_matrix[(row, k + 1)] = terms[k];
        }
        for k in 0..4 {
            fall_matrix[(row, k + 1)] = terms[k];
        }
        dc_target[row] = (sample.dc / sample.current_sheet).ln();
        fall_target[row] = (sample.dc / sample.design).ln().ln();
    }

    let solve = |matrix: DMatrix<f64>, target: &DVector<f64>| -> Result<Vec<f64>, CrowdingError> {
        let solution = matrix
            .svd(true, true)
            .solve(target, 1e-12)
            .map_err(|_| CrowdingError::NoSample)?;
        let values: Vec<f64> = solution.iter().copied().collect();
        for &v in &values {
            finite("fitted constant", v)?;
        }
        Ok(values)
    };
    let dc = solve(dc_matrix, &dc_target)?;
    let fall = solve(fall_matrix, &fall_target)?;
    Ok(Constants {
        dc: [dc[0], dc[1], dc[2], dc[3]],
        fall: [fall[0], fall[1], fall[2], fall[3], fall[4]],
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spiral::crowding::tests::names;
    use crate::spiral::crowding::{FITTED_SET, HELD_OUT};
    use crate::spiral::metals::CORNERS;
    use std::process::Command;

    fn geometry(turns: u32, width: f64, spacing: f64, inner_diameter: f64) -> Geometry {
        Geometry {
            turns,
            width,
            spacing,
            inner_diameter,
        }
    }

    const KNOWN: Constants = Constants {
        dc: [-0.05, -0.02, 0.03, -0.01],
        fall: [-2.5, -0.6, -0.2, 0.8, -0.5],
    };

    /// Samples that `known` meets exactly, over the fitted set at every corner.
    fn synthetic(known: &Constants, stack_kind: Stack) -> Vec<Sample> {
        let mut samples = Vec::new();
        for g in FITTED_SET {
            for corner in &CORNERS {
                let mut s = Sample::new(g, stack_kind, corner, 2e-9, 1e-9).unwrap();
                let terms = s.terms();
                s.dc = s.current_sheet * dc_closed(known, &terms);
                s.design = s.dc * (-fall_closed(known, &terms)).exp();
                samples.push(s);
            }
        }
        samples
    }

    #[test]
    fn fit_recovers_known_constants() {
        for stack_kind in [Stack::TopMetal2, Stack::TopMetal2TopMetal1] {
            let found = fit(&synthetic(&KNOWN, stack_kind)).unwrap();
            for (a, b) in found.dc.iter().zip(KNOWN.dc) {
                assert!((a - b).abs() < 1e-9, "{stack_kind:?} {found:?}");
            }
            for (a, b) in found.fall.iter().zip(KNOWN.fall) {
                assert!((a - b).abs() < 1e-9, "{stack_kind:?} {found:?}");
            }
        }
    }

    #[test]
    fn current_sheet_of_the_review_geometry() {
        // 4 turns, 160 um inside, 350 um outside: d_avg 255 um, rho 0.3725,
        // 4 pi e-7 x 16 x 255e-6 x 0.535 x (ln(2.29/0.3725) + 0.19 x 0.3725^2) = 5.053 nH
        let value = current_sheet(4.0, 160e-6, 350e-6);
        assert!((value - 5.053e-9).abs() < 0.001e-9, "{value}");
    }

    #[test]
    fn factors_are_below_one_and_fall_at_2g4() {
        for stack_kind in [Stack::TopMetal2, Stack::TopMetal2TopMetal1] {
            for corner in &CORNERS {
                let sheet = metals::sheet_resistance(Metal::TopMetal2, corner);
                let dc = dc_factor(&HELD_OUT, stack_kind).unwrap();
                let design = design_factor(&HELD_OUT, stack_kind, sheet).unwrap();
                assert!(
                    design < dc && dc < 1.0,
                    "{stack_kind:?} {}: {dc} {design}",
                    corner.name
                );
            }
        }
    }

    #[test]
    fn garbled_or_out_of_range_inputs_fail() {
        let typ = &CORNERS[0];
        let s = Stack::TopMetal2;
        assert!(Sample::new(HELD_OUT, s, typ, 4.9e-9, 4.7e-9).is_ok());
        for (dc, design) in [
            (f64::NAN, 4.7e-9),
            (4.9e-9, f64::INFINITY),
            (0.0, 4.7e-9),
            (4.9e-9, -4.7e-9),
        ] {
            assert!(
                Sample::new(HELD_OUT, s, typ, dc, design).is_err(),
                "{dc} {design}"
            );
        }

        // no fall from dc to 2.4 GHz, in either order of equal and rising values
        assert!(matches!(
            Sample::new(HELD_OUT, s, typ, 4.7e-9, 4.7e-9),
            Err(CrowdingError::NoFall { .. })
        ));
        assert!(matches!(
            Sample::new(HELD_OUT, s, typ, 4.7e-9, 4.9e-9),
            Err(CrowdingError::NoFall { .. })
        ));
        let garbled = Corner {
            name: "garbled",
            rsh_tm2: f64::NAN,
            temperature: 27.0,
        };
        assert!(Sample::new(HELD_OUT, s, &garbled, 4.9e-9, 4.7e-9).is_err());

        // just past the fitted range
        for g in [
            geometry(4, 7.99, 3.0, 200.0),
            geometry(4, 20.01, 3.0, 200.0),
            geometry(1, 12.0, 3.0, 200.0),
            geometry(7, 12.0, 3.0, 200.0),
            geometry(4, 12.0, 1.99, 200.0),
            geometry(4, 12.0, 3.0, 67.99),
            geometry(4, 12.0, 3.0, 476.01),
        ] {
            assert!(
                matches!(dc_factor(&g, s), Err(CrowdingError::OutOfRange { .. })),
                "{g:?}"
            );
            assert!(design_factor(&g, s, 0.011).is_err(), "{g:?}");
        }
        assert!(dc_factor(&geometry(2, 8.0, 2.0, 68.0), s).is_ok());
        assert!(dc_factor(&geometry(6, 20.0, 5.0, 476.0), s).is_ok());
        for sheet in [0.0, -0.011, f64::NAN] {
            assert!(design_factor(&HELD_OUT, s, sheet).is_err(), "{sheet}");
        }
    }

    #[test]
    fn fit_refuses_too_few_or_mixed_samples() {
        assert_eq!(fit(&[]).unwrap_err(), CrowdingError::NoSample);
        let samples = synthetic(&KNOWN, Stack::TopMetal2);
        assert!(matches!(
            fit(&samples[..SAMPLES_MIN - 1]),
            Err(CrowdingError::TooFewSamples {
                given: 4,
                needed: 5
            })
        ));
        assert!(fit(&samples[..SAMPLES_MIN]).is_ok());
        let mut mixed = samples.clone();
        mixed.extend(
            synthetic(&KNOWN, Stack::TopMetal2TopMetal1)
                .into_iter()
                .take(1),
        );
        assert_eq!(fit(&mixed).unwrap_err(), CrowdingError::MixedStacks);
    }

    #[test]
    fn largest_errors_are_found_in_either_order() {
        let samples = synthetic(&KNOWN, Stack::TopMetal2);
        let (mut high, mut low) = (samples[0], samples[1]);
        high.dc /= 1.02;
        high.design /= 0.97;
        low.dc /= 0.95;
        low.design /= 1.01;
        for pair in [[high, low], [low, high]] {
            let (dc, design) = largest_errors(&KNOWN, &pair).unwrap();
            assert!((dc + 0.05).abs() < 1e-9, "{dc}");
            assert!((design + 0.03).abs() < 1e-9, "{design}");
        }
        assert_eq!(
            largest_errors(&KNOWN, &[]).unwrap_err(),
            CrowdingError::NoSample
        );
    }

    /// ngspice's values of both expressions, from a deck of its own in a temporary folder.
    fn ngspice(stack_kind: Stack, g: &Geometry, sheet: f64) -> (f64, f64) {
        let folder = tempfile::tempdir().expect("temporary folder");
        let (dc, fall) = expressions(stack_kind, &names());
        let deck = format!(
            "inductance factor check\n\
             .param wd={}u sp={}u nt={} dd={}u rsht={sheet:e}\n\
             .param kdc={{{dc}}} kfall={{{fall}}}\n\
             v1 1 0 {{kdc}}\nr1 1 0 1\nv2 2 0 {{kfall}}\nr2 2 0 1\n\
             .control\nset num_threads=1\nset numdgt=12\nop\nprint v(1) v(2)\n.endc\n.end\n",
            g.width, g.spacing, g.turns, g.inner_diameter
        );
        std::fs::write(folder.path().join("inductance.cir"), deck).expect("deck written");
        let output = Command::new("ngspice")
            .args(["-b", "inductance.cir"])
            .current_dir(folder.path())
            .env("OMP_NUM_THREADS", "1")
            .output()
            .expect("ngspice must be installed for this test");
        let text = String::from_utf8_lossy(&output.stdout);
        let value = |name: &str| -> f64 {
            text.lines()
                .find_map(|l| l.trim().strip_prefix(name))
                .and_then(|v| v.trim().parse().ok())
                .unwrap_or_else(|| panic!("ngspice printed no {name}:\n{text}"))
        };
        (value("v(1) = "), value("v(2) = "))
    }

    #[test]
    fn ngspice_evaluates_the_same_factors() {
        for (stack_kind, g, corner) in [
            (Stack::TopMetal2TopMetal1, HELD_OUT, &CORNERS[1]),
            (Stack::TopMetal2, geometry(6, 8.0, 2.0, 140.0), &CORNERS[2]),
            (Stack::TopMetal2, geometry(3, 12.5, 3.5, 250.0), &CORNERS[0]),
        ] {
            let sheet = metals::sheet_resistance(Metal::TopMetal2, corner);
            let (dc, fall) = ngspice(stack_kind, &g, sheet);
            let rust_dc = dc_factor(&g, stack_kind).unwrap();
            let rust_design = design_factor(&g, stack_kind, sheet).unwrap();
            assert!(
                (rust_dc - dc).abs() < 1e-9,
                "{stack_kind:?} {g:?}: {rust_dc} {dc}"
            );
            let spice_design = dc * (-fall).exp();
            assert!(
                (rust_design - spice_design).abs() < 1e-9,
                "{stack_kind:?} {g:?}: {rust_design} {spice_design}"
            );
        }
    }
}
