use crate::error::{Result, SizingError};
use crate::steady::{Analysis, Figures, Steady};

/// Newton stops after this many iterations; a run that has not converged is an error.
pub const ITERATIONS: usize = 50;

/// Zero voltage and zero slope at turn-on, in per-unit terms (volts over the supply,
/// slope per radian over the supply).
pub const TOLERANCE: f64 = 1e-8;

const DIFFERENCE_STEP: f64 = 1e-6;

/// A network whose two free element values are set from their logarithms.
pub trait Family {
    fn analysis(&self, free: [f64; 2]) -> Result<Analysis>;
}

impl<F: Fn([f64; 2]) -> Result<Analysis>> Family for F {
    fn analysis(&self, free: [f64; 2]) -> Result<Analysis> {
        self(free)
    }
}

pub struct SizedNetwork {
    pub free: [f64; 2],
    pub iterations: usize,
    pub residual: f64,
    pub steady: Steady,
}

impl SizedNetwork {
    pub fn figures(&self) -> Figures {
        self.steady.figures()
    }
}

fn residual(family: &impl Family, free: [f64; 2]) -> Result<([f64; 2], Steady)> {
    let steady = family.analysis(free)?.solve()?;
    let (voltage, slope) = steady.turn_on();
    Ok(([voltage, slope], steady))
}

fn norm(r: [f64; 2]) -> f64 {
    r[0].abs().max(r[1].abs())
}

/// Damped Newton on the logarithms of the two free values, with a central-difference
/// Jacobian, from `initial` (both above zero).
pub fn size(family: &impl Family, initial: [f64; 2]) -> Result<SizedNetwork> {
    for (k, value) in initial.iter().enumerate() {
        crate::error::positive(&format!("initial value {}", k + 1), *value)?;
    }
    let mut log = [initial[0].ln(), initial[1].ln()];
    let exp = |log: [f64; 2]| [log[0].exp(), log[1].exp()];
    let (mut r, mut steady) = residual(family, exp(log))?;
    let mut iterations = 0;
    loop {
        if norm(r) < TOLERANCE {
            return Ok(SizedNetwork {
                free: exp(log),
                iterations,
                residual: norm(r),
                steady,
            });
        }
        if iterations == ITERATIONS {
            break;
        }
        let mut jacobian = [[0.0; 2]; 2];
        for column in 0..2 {
            let mut up = log;
            let mut down = log;
            up[column] += DIFFERENCE_STEP;
            down[column] -= DIFFERENCE_STEP;
            let (r_up, _) = residual(family, exp(up))?;
            let (r_down, _) = residual(family, exp(down))?;
            for row in 0..2 {
                jacobian[row][column] = (r_up[row] - r_down[row]) / (2.0 * DIFFERENCE_STEP);
            }
        }
        let determinant = jacobian[0][0] * jacobian[1][1] - jacobian[0][1] * jacobian[1][0];
        let scale = jacobian
            .iter()
            .flatten()
            .fold(0.0_f64, |m, v| m.max(v.abs()));
        if !(determinant.abs() > 1e-14 * scale * scale) {
            return Err(SizingError::Singular(
                "the turn-on conditions do not depend on both free values".into(),
            ));
        }
        let step = [
            -(jacobian[1][1] * r[0] - jacobian[0][1] * r[1]) / determinant,
            -(-jacobian[1][0] * r[0] + jacobian[0][0] * r[1]) / determinant,
        ];

        // halve the step until the residual falls; no step moves a value by more than e
        let mut damping = 1.0_f64.min(1.0 / step[0].abs().max(step[1].abs()));
        let mut accepted = None;
        for _ in 0..30 {
            let trial = [log[0] + damping * step[0], log[1] + damping * step[1]];
            if let Ok((r_trial, steady_trial)) = residual(family, exp(trial)) {
                if norm(r_trial) < norm(r) {
                    accepted = Some((trial, r_trial, steady_trial));
                    break;
                }
            }
            damping *= 0.5;
        }
        match accepted {
            Some((trial, r_trial, steady_trial)) => {
                log = trial;
                r = r_trial;
                steady = steady_trial;
            }
            None => break,
        }
        iterations += 1;
    }
    Err(SizingError::NotConverged {
        iterations,
        residual: norm(r),
    })
}

/// Sizes the two named resistors, inductors or capacitors of `analysis`, starting from
/// the values its netlist holds.
pub fn size_elements(analysis: &Analysis, names: [&str; 2]) -> Result<SizedNetwork> {
    if names[0] == names[1] {
        return Err(SizingError::Network(format!(
            "the two free elements must differ, both are {}",
            names[0]
        )));
    }
    let initial = [
        analysis.netlist.value(names[0])?,
        analysis.netlist.value(names[1])?,
    ];
    let family = |free: [f64; 2]| {
        let mut trial = analysis.clone();
        trial.netlist.set_value(names[0], free[0])?;
        trial.netlist.set_value(names[1], free[1])?;
        Ok(trial)
    };
    size(&family, initial)
}
