use nalgebra::DMatrix;

/// The highest Q that the resonance of VDRAIN's bypass with the supply wiring may have, so
/// that a VDRAIN edge does not ring up the drain.
pub const VDRAIN_Q_MAX: f64 = 1.5;

/// The least damped resonance of a supply's series inductance and resistance with its bypass.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Resonance {
    pub q: f64,
    pub frequency: f64,
}

/// The pole pair of least damping of the source's `inductance` and `resistance` feeding a pin
/// with `direct` capacitance to ground and `damped` branches of a capacitance in series with
/// a resistance, or None when every pole is real.
pub fn resonance(
    inductance: f64,
    resistance: f64,
    direct: f64,
    damped: &[(f64, f64)],
) -> Option<Resonance> {
    // time in units of 1 / w0 of the whole capacitance, so that the entries are near 1
    let total: f64 = direct + damped.iter().map(|b| b.0).sum::<f64>();
    let w0 = 1.0 / (inductance * total).sqrt();

    // states: the pin's voltage, the source current, and each branch capacitor's voltage
    let n = 2 + damped.len();
    let mut a = DMatrix::<f64>::zeros(n, n);
    a[(0, 1)] = 1.0 / direct;
    for (k, &(capacitance, damping)) in damped.iter().enumerate() {
        a[(0, 0)] -= 1.0 / (damping * direct);
        a[(0, 2 + k)] += 1.0 / (damping * direct);
        a[(2 + k, 0)] = 1.0 / (damping * capacitance);
        a[(2 + k, 2 + k)] = -1.0 / (damping * capacitance);
    }
    a[(1, 0)] = -1.0 / inductance;
    a[(1, 1)] = -resistance / inductance;
    let a = a / w0;

    a.complex_eigenvalues()
        .iter()
        .filter(|p| p.im > 0.0)
        .map(|p| Resonance {
            q: p.norm() / (2.0 * p.re.abs()),
            frequency: p.norm() * w0 / (2.0 * std::f64::consts::PI),
        })
        .max_by(|x, y| x.q.total_cmp(&y.q))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn series_circuit_against_its_closed_form() {
        // 1 nH, 0.2 ohm and 50 pF: Q = sqrt(L / C) / R = 22.36 at 1 / (2 pi sqrt(L C))
        let found = resonance(1e-9, 0.2, 50e-12, &[]).unwrap();
        let q = (1e-9_f64 / 50e-12).sqrt() / 0.2;
        let frequency = 1.0 / (2.0 * std::f64::consts::PI * (1e-9_f64 * 50e-12).sqrt());
        assert!((found.q / q - 1.0).abs() < 1e-3, "{found:?}");
        assert!(
            (found.frequency / frequency - 1.0).abs() < 1e-3,
            "{found:?}"
        );
    }

    #[test]
    fn damping_branch_lowers_the_q() {
        let undamped = resonance(1e-9, 0.2, 70e-12, &[]).unwrap();
        let damped = resonance(1e-9, 0.2, 20e-12, &[(50e-12, 5.0)]).unwrap();
        assert!(
            undamped.q > 10.0 && damped.q < VDRAIN_Q_MAX,
            "{undamped:?} {damped:?}"
        );
        assert!((damped.q - 1.3547).abs() < 1e-3, "{damped:?}");

        // a source resistance far above sqrt(L / C) leaves no resonance
        assert!(resonance(1e-9, 100.0, 50e-12, &[]).is_none());
    }

    #[test]
    fn least_damped_pair_is_taken_in_either_order() {
        let branches = [(50e-12, 5.0), (200e-12, 0.5)];
        let reversed = [branches[1], branches[0]];
        let first = resonance(1e-9, 0.2, 20e-12, &branches).unwrap();
        let second = resonance(1e-9, 0.2, 20e-12, &reversed).unwrap();
        assert!((first.q - second.q).abs() < 1e-9 * first.q);
        assert!(first.q > 0.5);
    }
}
