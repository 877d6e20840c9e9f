use std::f64::consts::PI;

use pemrf_sg13g2::layers::Metal;
use pemrf_sg13g2::stack;

use super::metals::{self, parallel, Corner, Stack, MU0};

/// The range of the fit, which the factor refuses to leave.
pub const WIDTH_MIN: f64 = 8.0;
pub const WIDTH_MAX: f64 = 20.0;
pub const SPACING_MIN: f64 = 2.0;
pub const SPACING_MAX: f64 = 5.0;
pub const TURNS_MIN: u32 = 2;
pub const TURNS_MAX: u32 = 6;
pub const FREQUENCY_MAX: f64 = 3.0e9;

/// Frequency of the fit, Hz.
pub const FIT_FREQUENCY: f64 = metals::FREQUENCY;

/// Why a fitted factor cannot be given.
#[derive(Debug, Clone, PartialEq, thiserror::Error)]
pub enum CrowdingError {
    #[error("{name} is {value}, not a finite number")]
    NotFinite { name: &'static str, value: f64 },
    #[error("{name} is {value}, outside the fitted range {min} to {max}")]
    OutOfRange {
        name: &'static str,
        value: f64,
        min: f64,
        max: f64,
    },
    #[error("the fit has no sample")]
    NoSample,
    #[error("the fit needs at least {needed} samples, {given} were given")]
    TooFewSamples { given: usize, needed: usize },
    #[error("the fit's samples mix both stacks")]
    MixedStacks,
    #[error("the inductance at 2.4 GHz, {design} H, is not below the dc inductance, {dc} H")]
    NoFall { dc: f64, design: f64 },
}

/// Constants of `1 + scale n^turn_exponent rho^fill_exponent (w/d)^width_exponent (x^2 / 10)
/// / (1 + saturation x^2)^(3/4)`, with x the frequency over Kuhn and Ibrahim's critical
/// frequency, rho the fill ratio and d the inner diameter.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Constants {
    pub scale: f64,
    pub saturation: f64,
    pub turn_exponent: f64,
    pub fill_exponent: f64,
    pub width_exponent: f64,
}

/// Fitted by `fit` to the filament calculation at 2.4 GHz over `FITTED_SET` at every corner,
/// the target being the filament resistance over the dc resistance times `skin`.
pub const TOPMETAL2: Constants = Constants {
    scale: 0.35706,
    saturation: 0.19967,
    turn_exponent: 1.67289,
    fill_exponent: -1.13129,
    width_exponent: 1.2167,
};
pub const TOPMETAL2_TOPMETAL1: Constants = Constants {
    scale: 0.74145,
    saturation: 0.26527,
    turn_exponent: 1.68112,
    fill_exponent: -0.9948,
    width_exponent: 1.04898,
};

pub fn constants(stack_kind: Stack) -> Constants {
    match stack_kind {
        Stack::TopMetal2 => TOPMETAL2,
        Stack::TopMetal2TopMetal1 => TOPMETAL2_TOPMETAL1,
    }
}

/// A spiral of the fit: width, spacing and inner diameter in um.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Geometry {
    pub turns: u32,
    pub width: f64,
    pub spacing: f64,
    pub inner_diameter: f64,
}

const fn geometry(turns: u32, width: f64, spacing: f64, inner_diameter: f64) -> Geometry {
    Geometry {
        turns,
        width,
        spacing,
        inner_diameter,
    }
}

/// The spirals of the fit, 3.5 or 10 nH by the current-sheet expression. The stage spiral is
/// left out, because it is the comparison point of the fit.
pub const FITTED_SET: [Geometry; 20] = [
    geometry(2, 8.0, 3.0, 330.0),
    geometry(3, 8.0, 2.0, 428.0),
    geometry(4, 8.0, 5.0, 112.0),
    geometry(5, 8.0, 3.0, 196.0),
    geometry(6, 8.0, 2.0, 140.0),
    geometry(2, 12.0, 2.0, 346.0),
    geometry(3, 12.0, 5.0, 188.0),
    geometry(4, 12.0, 3.0, 294.0),
    geometry(5, 12.0, 2.0, 68.0),
    geometry(6, 12.0, 5.0, 140.0),
    geometry(2, 16.0, 5.0, 368.0),
    geometry(3, 16.0, 3.0, 476.0),
    geometry(4, 16.0, 2.0, 110.0),
    geometry(5, 16.0, 5.0, 204.0),
    geometry(6, 16.0, 3.0, 136.0),
    geometry(2, 20.0, 3.0, 376.0),
    geometry(3, 20.0, 2.0, 194.0),
    geometry(4, 20.0, 5.0, 310.0),
    geometry(5, 20.0, 3.0, 204.0),
    geometry(6, 20.0, 2.0, 132.0),
];

pub const HELD_OUT: Geometry = geometry(4, 20.0, 5.0, 160.0);

/// The least and greatest inner diameter of the fitted set, um.
pub fn inner_diameter_range() -> (f64, f64) {
    FITTED_SET
        .iter()
        .fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), g| {
            (low.min(g.inner_diameter), high.max(g.inner_diameter))
        })
}

/// The skin factor of the winding as `model::lumped` forms it at `corner`: the factor
/// of each metal, and with TopMetal1 the two skin-corrected sheets in parallel over the two
/// dc sheets in parallel.
pub fn skin(stack_kind: Stack, corner: &Corner, frequency: f64) -> Result<f64, CrowdingError> {
    finite("frequency", frequency)?;
    within("frequency", frequency, 0.0, f64::INFINITY)?;
    let sheet = |metal: Metal| -> Result<f64, CrowdingError> {
        let value = metals::sheet_resistance(metal, corner);
        finite("sheet resistance", value)?;
        positive("sheet resistance", value)?;
        Ok(value)
    };
    let rsh_tm2 = sheet(Metal::TopMetal2)?;
    let skin_tm2 = metals::skin_factor(rsh_tm2, stack::TOPMETAL2 * 1e-6, frequency);
    let (sheet_dc, sheet_ac) = match stack_kind {
        Stack::TopMetal2 => (rsh_tm2, rsh_tm2 * skin_tm2),
        Stack::TopMetal2TopMetal1 => {
            let rsh_tm1 = sheet(Metal::TopMetal1)?;
            let skin_tm1 = metals::skin_factor(rsh_tm1, stack::TOPMETAL1 * 1e-6, frequency);
            (
                parallel(rsh_tm2, rsh_tm1),
                parallel(rsh_tm2 * skin_tm2, rsh_tm1 * skin_tm1),
            )
        }
    };
    Ok(sheet_ac / sheet_dc)
}

/// Kuhn and Ibrahim's critical frequency (Hz) for width and spacing in um.
pub fn critical_frequency(width: f64, spacing: f64, sheet: f64) -> f64 {
    let (w, s) = (width * 1e-6, spacing * 1e-6);
    3.1 / (2.0 * PI * MU0) * (w + s) / (w * w) * sheet
}

/// The crowding factor of the series resistance, width, spacing and inner diameter in um,
/// frequency in Hz and `sheet` the TopMetal2 sheet resistance at temperature.
pub fn factor(
    geometry: &Geometry,
    frequency: f64,
    sheet: f64,
    stack_kind: Stack,
) -> Result<f64, CrowdingError> {
    in_range(geometry)?;
    finite("frequency", frequency)?;
    finite("sheet resistance", sheet)?;
    within("frequency", frequency, 0.0, FREQUENCY_MAX)?;
    positive("sheet resistance", sheet)?;
    Ok(closed_form(
        &constants(stack_kind),
        geometry,
        frequency,
        sheet,
    ))
}

/// Refuses a geometry outside the range of the fit.
pub(super) fn in_range(g: &Geometry) -> Result<(), CrowdingError> {
    finite("conductor width", g.width)?;
    finite("turn spacing", g.spacing)?;
    finite("inner diameter", g.inner_diameter)?;
    within("conductor width", g.width, WIDTH_MIN, WIDTH_MAX)?;
    within("turn spacing", g.spacing, SPACING_MIN, SPACING_MAX)?;
    within("turns", g.turns as f64, TURNS_MIN as f64, TURNS_MAX as f64)?;
    let (smallest, largest) = inner_diameter_range();
    within("inner diameter", g.inner_diameter, smallest, largest)
}

fn closed_form(c: &Constants, g: &Geometry, frequency: f64, sheet: f64) -> f64 {
    let x = frequency / critical_frequency(g.width, g.spacing, sheet);
    let x2 = x * x;
    let turns = g.turns as f64;
    let outer = g.inner_diameter + 2.0 * turns * g.width + 2.0 * (turns - 1.0) * g.spacing;
    let fill = (outer - g.inner_diameter) / (outer + g.inner_diameter);
    1.0 + c.scale
        * turns.powf(c.turn_exponent)
        * fill.powf(c.fill_exponent)
        * (g.width / g.inner_diameter).powf(c.width_exponent)
        * (x2 / 10.0)
        / (1.0 + c.saturation * x2).powf(0.75)
}

/// Parameter names of the ngspice expression, width, spacing and diameter in metres.
#[derive(Clone, Copy, Debug)]
pub struct Names<'a> {
    pub width: &'a str,
    pub spacing: &'a str,
    pub turns: &'a str,
    pub diameter: &'a str,
    pub frequency: &'a str,
    pub sheet: &'a str,
}

/// The crowding factor as an ngspice parameter expression.
pub fn expression(stack_kind: Stack, names: &Names) -> String {
    let c = constants(stack_kind);
    let x = format!(
        "({f}/({k:.17e}*({w}+{s})/({w}*{w})*({r})))",
        f = names.frequency,
        k = 3.1 / (2.0 * PI * MU0),
        w = names.width,
        s = names.spacing,
        r = names.sheet,
    );
    let fill = format!(
        "(({n}*{w}+({n}-1)*{s})/({d}+{n}*{w}+({n}-1)*{s}))",
        n = names.turns,
        w = names.width,
        s = names.spacing,
        d = names.diameter,
    );
    format!(
        "(1+{a:.17e}*pow({n},{e:.17e})*pow({fill},{p:.17e})*pow({w}/{d},{q:.17e})*({x}*{x}/10)/pow(1+{b:.17e}*{x}*{x},0.75))",
        a = c.scale,
        n = names.turns,
        e = c.turn_exponent,
        p = c.fill_exponent,
        w = names.width,
        d = names.diameter,
        q = c.width_exponent,
        b = c.saturation,
    )
}

/// A filament result of the fit: the geometry, TopMetal2's sheet resistance at temperature,
/// and the crowding factor that the filament calculation asks for.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sample {
    pub geometry: Geometry,
    pub sheet: f64,
    pub target: f64,
}

impl Sample {
    /// The sample of a filament resistance `ratio` (R at 2.4 GHz over the squares count) of
    /// `stack_kind` at `corner`, whose target is the ratio over the model's skin factor.
    pub fn new(
        geometry: Geometry,
        stack_kind: Stack,
        corner: &Corner,
        ratio: f64,
    ) -> Result<Sample, CrowdingError> {
        finite("filament resistance ratio", ratio)?;
        positive("filament resistance ratio", ratio)?;
        let skin = skin(stack_kind, corner, FIT_FREQUENCY)?;
        Ok(Sample {
            geometry,
            sheet: metals::sheet_resistance(Metal::TopMetal2, corner),
            target: ratio / skin,
        })
    }

    /// Relative error of the closed form against the filament calculation.
    pub fn error(&self, c: &Constants) -> f64 {
        let model = closed_form(c, &self.geometry, FIT_FREQUENCY, self.sheet);
        model / self.target - 1.0
    }
}

/// The largest error by magnitude, with its sign.
pub fn largest_error(c: &Constants, samples: &[Sample]) -> Result<f64, CrowdingError> {
    samples
        .iter()
        .map(|s| s.error(c))
        .fold(None, |worst: Option<f64>, e| match worst {
            Some(w) if w.abs() >= e.abs() => Some(w),
            _ => Some(e),
        })
        .ok_or(CrowdingError::NoSample)
}

/// The exponents of the fit stay within this bound, so that a set whose samples ask for no
/// crowding at all leaves them at finite values.
const EXPONENT_BOUND: f64 = 3.0;

/// Fitted parameters: the logarithms of scale and saturation, and the three exponents.
const PARAMETERS: usize = 5;

/// Steps of the downhill simplex, and the number of times it starts again from its best
/// point, because a single simplex in five dimensions can stall short of the minimum.
const SIMPLEX_STEPS: usize = 4000;
const SIMPLEX_STARTS: usize = 4;

/// Least squares of the log error by a downhill simplex of fixed length, the scale and the
/// saturation kept positive by fitting their logarithms.
pub fn fit(samples: &[Sample]) -> Result<Constants, CrowdingError> {
    if samples.is_empty() {
        return Err(CrowdingError::NoSample);
    }
    for s in samples {
        finite("fit target", s.target)?;
        finite("sheet resistance", s.sheet)?;
    }
    let constants = |p: &[f64; PARAMETERS]| Constants {
        scale: p[0].exp(),
        saturation: p[1].exp(),
        turn_exponent: p[2].clamp(-EXPONENT_BOUND, EXPONENT_BOUND),
        fill_exponent: p[3].clamp(-EXPONENT_BOUND, EXPONENT_BOUND),
        width_exponent: p[4].clamp(-EXPONENT_BOUND, EXPONENT_BOUND),
    };
    let cost = |p: &[f64; PARAMETERS]| -> f64 {
        let c = constants(p);
        let sum: f64 = samples
            .iter()
            .map(|s| (1.0 + s.error(&c)).ln().powi(2))
            .sum();
        if sum.is_finite() {
            sum
        } else {
            f64::INFINITY
        }
    };
    let mut best = [(0.1f64).ln(), (0.1f64).ln(), 0.0, 0.0, 0.0];
    for _ in 0..SIMPLEX_STARTS {
        best = simplex(&cost, best);
    }
    Ok(constants(&best))
}

fn simplex(
    cost: &dyn Fn(&[f64; PARAMETERS]) -> f64,
    start: [f64; PARAMETERS],
) -> [f64; PARAMETERS] {
    let corners = PARAMETERS + 1;
    let mut points = vec![start];
    for k in 0..PARAMETERS {
        let mut p = start;
        p[k] += 0.5;
        points.push(p);
    }
    let mut values: Vec<f64> = points.iter().map(cost).collect();
    for _ in 0..SIMPLEX_STEPS {
        let mut order: Vec<usize> = (0..corners).collect();
        order.sort_by(|&i, &j| values[i].total_cmp(&values[j]));
        points = order.iter().map(|&i| points[i]).collect();
        values = order.iter().map(|&i| values[i]).collect();
        let worst = PARAMETERS;
        let mut centre = [0.0; PARAMETERS];
        for p in &points[..worst] {
            for k in 0..PARAMETERS {
                centre[k] += p[k] / PARAMETERS as f64;
            }
        }
        let toward = |t: f64| -> [f64; PARAMETERS] {
            let mut p = [0.0; PARAMETERS];
            for k in 0..PARAMETERS {
                p[k] = centre[k] + t * (points[worst][k] - centre[k]);
            }
            p
        };
        let reflected = toward(-1.0);
        let r = cost(&reflected);
        if r < values[0] {
            let expanded = toward(-2.0);
            let e = cost(&expanded);
            if e < r {
                points[worst] = expanded;
                values[worst] = e;
            } else {
                points[worst] = reflected;
                values[worst] = r;
            }
        } else if r < values[worst - 1] {
            points[worst] = reflected;
            values[worst] = r;
        } else {
            let contracted = toward(0.5);
            let c = cost(&contracted);
            if c < values[worst] {
                points[worst] = contracted;
                values[worst] = c;
            } else {
                for i in 1..corners {
                    for k in 0..PARAMETERS {
                        points[i][k] = points[0][k] + 0.5 * (points[i][k] - points[0][k]);
                    }
                    values[i] = cost(&points[i]);
                }
            }
        }
    }
    let best = (0..corners)
        .min_by(|&i, &j| values[i].total_cmp(&values[j]))
        .unwrap_or(0);
    points[best]
}

pub(super) fn finite(name: &'static str, value: f64) -> Result<(), CrowdingError> {
    if value.is_finite() {
        Ok(())
    } else {
        Err(CrowdingError::NotFinite { name, value })
    }
}

pub(super) fn positive(name: &'static str, value: f64) -> Result<(), CrowdingError> {
    if value > 0.0 {
        Ok(())
    } else {
        Err(CrowdingError::OutOfRange {
            name,
            value,
            min: 0.0,
            max: f64::INFINITY,
        })
    }
}

fn within(name: &'static str, value: f64, min: f64, max: f64) -> Result<(), CrowdingError> {
    if value < min || value > max {
        Err(CrowdingError::OutOfRange {
            name,
            value,
            min,
            max,
        })
    } else {
        Ok(())
    }
}

#[cfg(test)]
pub(super) mod tests {
    use super::*;
    use crate::spiral::metals::CORNERS;
    use std::process::Command;

    fn sheet_at(rsh_tm2: f64, temperature: f64) -> f64 {
        let corner = Corner {
            name: "test",
            rsh_tm2,
            temperature,
        };
        metals::sheet_resistance(Metal::TopMetal2, &corner)
    }

    pub(in crate::spiral) fn names() -> Names<'static> {
        Names {
            width: "wd",
            spacing: "sp",
            turns: "nt",
            diameter: "dd",
            frequency: "fr",
            sheet: "rsht",
        }
    }

    /// ngspice's value of the expression, from a deck of its own in a temporary folder.
    fn ngspice(stack_kind: Stack, g: &Geometry, frequency: f64, sheet: f64) -> f64 {
        let (width, spacing, turns, diameter) = (g.width, g.spacing, g.turns, g.inner_diameter);
        let folder = tempfile::tempdir().expect("temporary folder");
        let deck = format!(
            "crowding factor check\n\
             .param wd={width}u sp={spacing}u nt={turns} dd={diameter}u fr={frequency:e} rsht={sheet:e}\n\
             .param fcrowd={{{}}}\n\
             v1 1 0 {{fcrowd}}\n\
             r1 1 0 1\n\
             .control\n\
             set num_threads=1\n\
             set numdgt=12\n\
             op\n\
             print v(1)\n\
             .endc\n\
             .end\n",
            expression(stack_kind, &names())
        );
        std::fs::write(folder.path().join("crowding.cir"), deck).expect("deck written");
        let output = Command::new("ngspice")
            .args(["-b", "crowding.cir"])
            .current_dir(folder.path())
            .env("OMP_NUM_THREADS", "1")
            .output()
            .expect("ngspice must be installed for this test");
        let text = String::from_utf8_lossy(&output.stdout);
        text.lines()
            .find_map(|l| l.trim().strip_prefix("v(1) = "))
            .and_then(|v| v.trim().parse().ok())
            .unwrap_or_else(|| panic!("ngspice printed no value:\n{text}"))
    }

    #[test]
    fn ngspice_evaluates_the_same_factor() {
        let points = [
            (
                Stack::TopMetal2TopMetal1,
                HELD_OUT,
                2.4e9,
                sheet_at(0.0145, 85.0),
            ),
            (
                Stack::TopMetal2TopMetal1,
                geometry(6, 8.0, 2.0, 140.0),
                1.0e9,
                sheet_at(0.0075, -40.0),
            ),
            (
                Stack::TopMetal2,
                geometry(3, 12.5, 3.5, 250.0),
                2.4e9,
                sheet_at(0.011, 27.0),
            ),
        ];
        for (stack_kind, g, frequency, sheet) in points {
            let rust = factor(&g, frequency, sheet, stack_kind).unwrap();
            let spice = ngspice(stack_kind, &g, frequency, sheet);
            assert!(
                (rust - spice).abs() < 1e-6,
                "{stack_kind:?} {g:?}: {rust} against {spice}"
            );
        }
    }

    #[test]
    fn factor_is_one_at_dc_and_grows_with_frequency() {
        for stack_kind in [Stack::TopMetal2, Stack::TopMetal2TopMetal1] {
            let at = |f: f64| factor(&HELD_OUT, f, sheet_at(0.011, 27.0), stack_kind).unwrap();
            assert_eq!(at(0.0), 1.0);
            let (low, mid, high) = (at(0.5e9), at(1.2e9), at(2.4e9));
            assert!(
                1.0 < low && low < mid && mid < high,
                "{stack_kind:?}: {low} {mid} {high}"
            );
        }
    }

    #[test]
    fn skin_refuses_a_garbled_corner_or_frequency() {
        let typ = CORNERS[0];
        for stack_kind in [Stack::TopMetal2, Stack::TopMetal2TopMetal1] {
            assert!(matches!(
                skin(stack_kind, &typ, -1e-3),
                Err(CrowdingError::OutOfRange { .. })
            ));
            assert!(skin(stack_kind, &typ, f64::NAN).is_err());
            assert!(skin(stack_kind, &typ, f64::INFINITY).is_err());
            for (rsh_tm2, temperature) in [
                (0.0, 27.0),
                (-0.011, 27.0),
                (f64::NAN, 27.0),
                (0.011, f64::NAN),
            ] {
                let corner = Corner {
                    name: "garbled",
                    rsh_tm2,
                    temperature,
                };
                assert!(
                    skin(stack_kind, &corner, FIT_FREQUENCY).is_err(),
                    "{stack_kind:?} {rsh_tm2} {temperature}"
                );
            }
        }
    }

    #[test]
    fn inputs_just_past_the_limits_fail() {
        let sheet = sheet_at(0.011, 27.0);
        let s = Stack::TopMetal2TopMetal1;
        let (smallest, largest) = inner_diameter_range();
        assert_eq!((smallest, largest), (68.0, 476.0));
        assert!(factor(&geometry(2, 8.0, 2.0, smallest), 0.0, sheet, s).is_ok());
        assert!(factor(&geometry(6, 20.0, 5.0, largest), FREQUENCY_MAX, sheet, s).is_ok());
        for (g, frequency) in [
            (geometry(4, 7.99, 3.0, 200.0), 2.4e9),
            (geometry(4, 20.01, 3.0, 200.0), 2.4e9),
            (geometry(4, 12.0, 1.99, 200.0), 2.4e9),
            (geometry(4, 12.0, 5.01, 200.0), 2.4e9),
            (geometry(1, 12.0, 3.0, 200.0), 2.4e9),
            (geometry(7, 12.0, 3.0, 200.0), 2.4e9),
            (geometry(4, 12.0, 3.0, 65.99), 2.4e9),
            (geometry(4, 12.0, 3.0, 476.01), 2.4e9),
            (geometry(4, 12.0, 3.0, 200.0), -1.0),
            (geometry(4, 12.0, 3.0, 200.0), FREQUENCY_MAX * 1.001),
        ] {
            let result = factor(&g, frequency, sheet, s);
            assert!(
                matches!(result, Err(CrowdingError::OutOfRange { .. })),
                "{g:?} {frequency}"
            );
        }
    }

    #[test]
    fn spacing_just_under_the_minimum_is_refused() {
        let sheet = sheet_at(0.011, 27.0);
        for stack_kind in [Stack::TopMetal2, Stack::TopMetal2TopMetal1] {
            let at =
                |spacing: f64| factor(&geometry(4, 12.0, spacing, 200.0), 2.4e9, sheet, stack_kind);
            assert!(
                matches!(
                    at(SPACING_MIN - 0.005),
                    Err(CrowdingError::OutOfRange {
                        name: "turn spacing",
                        ..
                    })
                ),
                "{stack_kind:?}"
            );
            assert!(
                at(SPACING_MIN).is_ok(),
                "{stack_kind:?}: {:?}",
                at(SPACING_MIN)
            );
        }
    }

    #[test]
    fn spacing_minimum_is_not_above_tm2_b() {
        // the spiral's check has no spacing limit of the fit's own, so every spacing that
        // TM2.b lets through must lie in the fitted range
        let tm2_b = pemrf_sg13g2::rules::TM2_B as f64 / 1000.0;
        assert!(
            SPACING_MIN <= tm2_b,
            "{SPACING_MIN} um against TM2.b {tm2_b} um"
        );
    }

    #[test]
    fn garbled_inputs_fail() {
        let s = Stack::TopMetal2;
        assert!(matches!(
            factor(&geometry(4, f64::NAN, 3.0, 200.0), 2.4e9, 0.011, s),
            Err(CrowdingError::NotFinite { .. })
        ));
        let good = geometry(4, 12.0, 3.0, 200.0);
        assert!(factor(&geometry(4, 12.0, f64::INFINITY, 200.0), 2.4e9, 0.011, s).is_err());
        assert!(factor(&geometry(4, 12.0, 3.0, f64::NAN), 2.4e9, 0.011, s).is_err());
        assert!(factor(&good, f64::NAN, 0.011, s).is_err());
        assert!(factor(&good, 2.4e9, f64::NAN, s).is_err());
        assert!(factor(&good, 2.4e9, 0.0, s).is_err());
        assert!(factor(&good, 2.4e9, -0.011, s).is_err());
        assert_eq!(fit(&[]).unwrap_err(), CrowdingError::NoSample);
        let bad = Sample {
            geometry: HELD_OUT,
            sheet: 0.011,
            target: f64::NAN,
        };
        assert!(fit(&[bad]).is_err());
        let typ = &CORNERS[0];
        let s2 = Stack::TopMetal2TopMetal1;
        assert!(Sample::new(HELD_OUT, s2, typ, 1.3).is_ok());
        for ratio in [f64::NAN, f64::INFINITY, 0.0, -1.3] {
            assert!(Sample::new(HELD_OUT, s2, typ, ratio).is_err(), "{ratio}");
        }
        let garbled = Corner {
            name: "garbled",
            rsh_tm2: f64::NAN,
            temperature: 27.0,
        };
        assert!(Sample::new(HELD_OUT, s2, &garbled, 1.3).is_err());
    }

    #[test]
    fn largest_error_is_found_in_either_order() {
        let c = Constants {
            scale: 0.0,
            saturation: 1.0,
            turn_exponent: 0.0,
            fill_exponent: 0.0,
            width_exponent: 0.0,
        };
        let sample = |target: f64| Sample {
            geometry: HELD_OUT,
            sheet: 0.011,
            target,
        };
        let (over, under) = (sample(1.0 / 1.1), sample(1.0 / 0.8));
        assert!((largest_error(&c, &[over, under]).unwrap() + 0.2).abs() < 1e-12);
        assert!((largest_error(&c, &[under, over]).unwrap() + 0.2).abs() < 1e-12);
        assert!((largest_error(&c, &[over]).unwrap() - 0.1).abs() < 1e-12);
        assert_eq!(largest_error(&c, &[]).unwrap_err(), CrowdingError::NoSample);
    }

    #[test]
    fn fit_recovers_known_constants() {
        let known = Constants {
            scale: 0.4,
            saturation: 0.2,
            turn_exponent: 1.5,
            fill_exponent: -1.0,
            width_exponent: 1.1,
        };
        let mut samples = Vec::new();
        for g in FITTED_SET {
            for corner in &CORNERS {
                let sheet = metals::sheet_resistance(Metal::TopMetal2, corner);
                let target = closed_form(&known, &g, FIT_FREQUENCY, sheet);
                samples.push(Sample {
                    geometry: g,
                    sheet,
                    target,
                });
            }
        }
        let found = fit(&samples).unwrap();
        assert!(
            largest_error(&found, &samples).unwrap().abs() < 1e-4,
            "{found:?}"
        );
    }
}
