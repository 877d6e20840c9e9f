use std::f64::consts::PI;

/// The saturation periods of Table 1, in degrees.
pub const TABLE1_DUTIES: [f64; 5] = [120.0, 150.0, 180.0, 210.0, 240.0];

/// Table 1 as printed: for each network, c = wCR and l = wL/R at each saturation period.
pub const TABLE1: [(&str, [f64; 5], [f64; 5]); 3] = [
    (
        "L-type",
        [0.22, 0.23, 0.22, 0.19, 0.16],
        [3.17, 2.28, 1.83, 1.39, 1.13],
    ),
    (
        "L-type with filter",
        [0.25, 0.24, 0.18, 0.11, 0.06],
        [2.15, 1.55, 1.14, 0.86, 0.63],
    ),
    (
        "parallel with filter",
        [2.12, 1.27, 0.67, 0.32, 0.15],
        [0.35, 0.51, 0.71, 1.08, 1.76],
    ),
];

/// The closed forms of "Class E with shunt capacitance" for a 50 % duty cycle, an ideal
/// switch, a choke and a filter of infinite Q.
pub struct Constants {
    /// R Pout / Vcc^2
    pub power: f64,
    /// 1 / (w C R)
    pub inverse_capacitance: f64,
    /// atan(w L / R) in degrees
    pub inductance_angle_deg: f64,
    /// peak switch voltage over Vcc
    pub peak_voltage: f64,
    /// peak switch current over I0
    pub peak_current: f64,
    /// phase of the output current in degrees
    pub phase_deg: f64,
}

impl Constants {
    /// In the order in which "Class E with shunt capacitance" gives them.
    pub fn values(&self) -> [f64; 6] {
        [
            self.power,
            self.inverse_capacitance,
            self.inductance_angle_deg,
            self.peak_voltage,
            self.peak_current,
            self.phase_deg,
        ]
    }
}

/// Equations (15) to (20), evaluated rather than read from their printed digits.
pub fn constants() -> Constants {
    let pi2 = PI * PI;
    let phase = (-2.0 / PI).atan();
    let l = high_q_filter(PI).1;
    Constants {
        power: 8.0 / (pi2 + 4.0),
        inverse_capacitance: PI * (pi2 + 4.0) / 8.0,
        inductance_angle_deg: l.atan().to_degrees(),
        peak_voltage: -2.0 * PI * phase,
        peak_current: (pi2 + 4.0).sqrt() / 2.0 + 1.0,
        phase_deg: phase.to_degrees(),
    }
}

/// c = wCR and l = wL/R of the L-type network with a filter of infinite Q for a switch on
/// over `duty` radians, from equations (7) to (11) of the article and the Fourier
/// integrals of the switch voltage (9), by Simpson's rule on 20000 steps.
pub fn high_q_filter(duty: f64) -> (f64, f64) {
    let tau1 = (-(1.0 - duty.cos()) / (2.0 * PI - duty + duty.sin())).atan();
    let tau2 = tau1 + duty;
    // switch voltage times wC / I_R over the off interval
    let shape = |tau: f64| tau2.cos() - tau.cos() + tau1.sin() * (tau2 - tau);
    let steps = 20000;
    let h = (2.0 * PI + tau1 - tau2) / steps as f64;
    let (mut sine, mut cosine) = (0.0, 0.0);
    for k in 0..=steps {
        let tau = tau2 + h * k as f64;
        let weight = if k == 0 || k == steps {
            1.0
        } else if k % 2 == 1 {
            4.0
        } else {
            2.0
        };
        sine += weight * shape(tau) * tau.sin();
        cosine += weight * shape(tau) * tau.cos();
    }
    let resistive = -sine * h / 3.0 / PI;
    let reactive = -cosine * h / 3.0 / PI;
    (resistive, reactive / resistive)
}

/// The loss of a switch of saturation resistance `r_sat` at a 50 % duty cycle, equation
/// (23): 8/3 r_sat Pout^2 / Vcc^2.
pub fn saturation_loss(r_sat: f64, output_power: f64, supply: f64) -> f64 {
    8.0 / 3.0 * r_sat * output_power * output_power / (supply * supply)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn closed_forms_give_the_printed_constants() {
        let c = constants();
        assert_eq!(format!("{:.4}", c.power), "0.5768");
        assert_eq!(format!("{:.4}", c.inverse_capacitance), "5.4466");
        assert_eq!(format!("{:.3}", c.inductance_angle_deg), "49.052");
        assert_eq!(format!("{:.3}", c.peak_voltage), "3.562");
        assert_eq!(format!("{:.4}", c.peak_current), "2.8621");
        assert_eq!(format!("{:.3}", c.phase_deg), "-32.482");
    }

    #[test]
    fn fourier_shape_matches_the_closed_form_capacitance() {
        let (c, _) = high_q_filter(PI);
        assert!((c - 8.0 / (PI * (PI * PI + 4.0))).abs() < 1e-12);
    }
}
