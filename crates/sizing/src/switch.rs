use crate::error::{finite, in_range, Result, SizingError};

/// The switch conductance over one period, piecewise linear in angle from 0 to 360 degrees.
/// Angle 0 is where the switch starts to turn on, and two points at one angle make a step.
#[derive(Debug, Clone, PartialEq)]
pub struct Conductance {
    pub points: Vec<(f64, f64)>,
}

/// The simple form: on from 0 degrees, a linear fall from on to off centred on the end of
/// the duty cycle, and off to the end of the period. An on-resistance of 0 is the ideal
/// switch, which shorts its drain to its source and allows no transition.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SimpleSwitch {
    pub on_resistance: f64,
    /// infinity for a switch with no off conductance
    pub off_resistance: f64,
    pub duty_deg: f64,
    pub transition_deg: f64,
}

impl SimpleSwitch {
    pub fn ideal(duty_deg: f64, on_resistance: f64) -> Self {
        Self {
            on_resistance,
            off_resistance: f64::INFINITY,
            duty_deg,
            transition_deg: 0.0,
        }
    }

    pub fn check(&self) -> Result<()> {
        finite("switch on-resistance", self.on_resistance)?;
        in_range(
            "switch on-resistance",
            self.on_resistance,
            0.0,
            f64::INFINITY,
            false,
            "at least 0",
        )?;
        if self.off_resistance.is_nan() || self.off_resistance <= self.on_resistance {
            return Err(SizingError::OutOfRange {
                name: "switch off-resistance".into(),
                value: self.off_resistance,
                range: "above the on-resistance",
            });
        }
        check_duty(self.duty_deg)?;
        check_transition(self.transition_deg)?;
        if self.on_resistance == 0.0 && self.transition_deg > 0.0 {
            return Err(SizingError::OutOfRange {
                name: "switching transition".into(),
                value: self.transition_deg,
                range: "0 degrees for an ideal switch (on-resistance 0)",
            });
        }
        Ok(())
    }

    pub fn conductance(&self) -> Result<Conductance> {
        self.check()?;
        let on = 1.0 / self.on_resistance;
        let off = 1.0 / self.off_resistance;
        let fall_start = self.duty_deg - 0.5 * self.transition_deg;
        let fall_end = self.duty_deg + 0.5 * self.transition_deg;
        let mut points = vec![(0.0, on), (fall_start, on)];
        if fall_end > fall_start {
            points.push((fall_end, off));
        } else {
            points.push((fall_start, off));
        }
        points.push((360.0, off));
        Conductance::new(points)
    }
}

pub fn check_duty(duty_deg: f64) -> Result<f64> {
    in_range(
        "duty cycle",
        duty_deg,
        90.0,
        270.0,
        false,
        "90 to 270 degrees",
    )
}

pub fn check_transition(transition_deg: f64) -> Result<f64> {
    in_range(
        "switching transition",
        transition_deg,
        0.0,
        180.0,
        false,
        "0 to 180 degrees",
    )
}

impl Conductance {
    pub fn new(points: Vec<(f64, f64)>) -> Result<Self> {
        if points.len() < 2 {
            return Err(SizingError::Network(
                "the conductance table needs at least two points".into(),
            ));
        }
        if points[0].0 != 0.0 || points[points.len() - 1].0 != 360.0 {
            return Err(SizingError::Network(
                "the conductance table must run from 0 to 360 degrees".into(),
            ));
        }
        for (angle, siemens) in &points {
            finite("conductance table angle", *angle)?;
            if siemens.is_nan() {
                return Err(SizingError::NotFinite {
                    name: "switch conductance".into(),
                    value: *siemens,
                });
            }
            in_range(
                "switch conductance",
                *siemens,
                0.0,
                f64::INFINITY,
                false,
                "at least 0",
            )?;
        }
        for pair in points.windows(2) {
            if pair[1].0 < pair[0].0 {
                return Err(SizingError::Network(format!(
                    "conductance table angles must not fall, {} follows {}",
                    pair[1].0, pair[0].0
                )));
            }
            // an infinite conductance is a short, which cannot ramp
            let ramp = pair[1].0 > pair[0].0 && pair[0].1 != pair[1].1;
            if ramp && (pair[0].1.is_infinite() || pair[1].1.is_infinite()) {
                return Err(SizingError::Network(format!(
                    "the conductance ramps to or from a short between {} and {} degrees",
                    pair[0].0, pair[1].0
                )));
            }
        }
        let most = points.iter().map(|p| p.1).fold(0.0, f64::max);
        let least = points.iter().map(|p| p.1).fold(f64::INFINITY, f64::min);
        if most <= least {
            return Err(SizingError::OutOfRange {
                name: "largest switch conductance of the table".into(),
                value: most,
                range: "above the smallest",
            });
        }
        Ok(Self { points })
    }

    /// The table from a gate waveform (degrees, volts; its rising edge starting at 0) and
    /// an on-conductance curve (gate-source volts in rising order, siemens), with `samples`
    /// points on every gate segment whose voltage changes.
    pub fn from_gate(gate: &[(f64, f64)], curve: &[(f64, f64)], samples: usize) -> Result<Self> {
        crate::netlist::check_pwl("gate waveform", gate)?;
        if curve.len() < 2 {
            return Err(SizingError::Network(
                "the on-conductance curve needs at least two points".into(),
            ));
        }
        for (volts, siemens) in curve {
            finite("on-conductance curve gate voltage", *volts)?;
            finite("on-conductance curve conductance", *siemens)?;
            in_range(
                "on-conductance curve conductance",
                *siemens,
                0.0,
                f64::INFINITY,
                false,
                "at least 0",
            )?;
        }
        for pair in curve.windows(2) {
            if pair[1].0 <= pair[0].0 {
                return Err(SizingError::Network(
                    "the on-conductance curve must be in rising gate voltage".into(),
                ));
            }
        }
        let conductance_at = |volts: f64| {
            if volts <= curve[0].0 {
                return curve[0].1;
            }
            for pair in curve.windows(2) {
                if volts <= pair[1].0 {
                    let t = (volts - pair[0].0) / (pair[1].0 - pair[0].0);
                    return pair[0].1 + t * (pair[1].1 - pair[0].1);
                }
            }
            curve[curve.len() - 1].1
        };
        let mut corners: Vec<f64> = gate.iter().map(|p| p.0).collect();
        if corners[0] != 0.0 {
            corners.insert(0, 0.0);
        }
        corners.push(360.0);
        let mut points = Vec::new();
        for pair in corners.windows(2) {
            let (start, end) = (pair[0], pair[1]);
            let low = crate::netlist::pwl_at(gate, start);
            let high = crate::netlist::pwl_at(gate, end);
            let steps = if low == high { 1 } else { samples.max(1) };
            for step in 0..steps {
                let angle = start + (end - start) * step as f64 / steps as f64;
                points.push((angle, conductance_at(crate::netlist::pwl_at(gate, angle))));
            }
        }
        let last = crate::netlist::pwl_at(gate, 360.0);
        points.push((360.0, conductance_at(last)));
        Conductance::new(points)
    }

    pub fn at(&self, degrees: f64) -> f64 {
        for pair in self.points.windows(2) {
            if degrees <= pair[1].0 && pair[1].0 > pair[0].0 {
                if pair[0].1 == pair[1].1 {
                    return pair[0].1;
                }
                let t = ((degrees - pair[0].0) / (pair[1].0 - pair[0].0)).clamp(0.0, 1.0);
                return pair[0].1 + t * (pair[1].1 - pair[0].1);
            }
        }
        self.points[self.points.len() - 1].1
    }

    pub fn on(&self) -> f64 {
        self.points.iter().map(|p| p.1).fold(0.0, f64::max)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn simple_form_points() {
        let switch = SimpleSwitch {
            on_resistance: 1.0,
            off_resistance: 1000.0,
            duty_deg: 180.0,
            transition_deg: 20.0,
        };
        let table = switch.conductance().unwrap();
        assert_eq!(
            table.points,
            vec![(0.0, 1.0), (170.0, 1.0), (190.0, 0.001), (360.0, 0.001)]
        );
        assert!((table.at(180.0) - 0.5005).abs() < 1e-12);
    }

    #[test]
    fn limits_of_duty_and_transition() {
        let mut switch = SimpleSwitch::ideal(90.0, 1.0);
        switch.check().unwrap();
        switch.duty_deg = 270.0;
        switch.check().unwrap();
        for duty in [89.9, 270.1] {
            switch.duty_deg = duty;
            assert!(
                matches!(switch.check(), Err(SizingError::OutOfRange { .. })),
                "{duty}"
            );
        }
        switch.duty_deg = 180.0;
        switch.transition_deg = 180.0;
        switch.check().unwrap();
        switch.transition_deg = 180.1;
        assert!(matches!(
            switch.check(),
            Err(SizingError::OutOfRange { .. })
        ));
        switch.transition_deg = -0.1;
        assert!(matches!(
            switch.check(),
            Err(SizingError::OutOfRange { .. })
        ));
        switch.transition_deg = f64::NAN;
        assert!(matches!(switch.check(), Err(SizingError::NotFinite { .. })));
    }

    #[test]
    fn off_must_be_above_on() {
        let mut switch = SimpleSwitch::ideal(180.0, 2.0);
        switch.off_resistance = 2.0;
        assert!(matches!(
            switch.check(),
            Err(SizingError::OutOfRange { .. })
        ));
        switch.off_resistance = 2.1;
        switch.check().unwrap();
        switch.on_resistance = -0.1;
        assert!(matches!(
            switch.check(),
            Err(SizingError::OutOfRange { .. })
        ));
    }

    #[test]
    fn ideal_switch_has_no_transition() {
        let mut switch = SimpleSwitch::ideal(180.0, 0.0);
        let table = switch.conductance().unwrap();
        assert_eq!(table.at(90.0), f64::INFINITY);
        assert_eq!(table.at(270.0), 0.0);
        switch.transition_deg = 1.0;
        assert!(matches!(
            switch.check(),
            Err(SizingError::OutOfRange { .. })
        ));
    }

    #[test]
    fn table_from_gate_follows_the_curve() {
        let gate = [(0.0, 0.0), (30.0, 3.0), (180.0, 3.0), (210.0, 0.0)];
        let curve = [(0.5, 0.0), (3.0, 0.5)];
        let table = Conductance::from_gate(&gate, &curve, 6).unwrap();
        assert_eq!(table.points[0], (0.0, 0.0));
        assert!((table.at(15.0) - 0.5 * (1.5 - 0.5) / 2.5).abs() < 1e-12);
        assert_eq!(table.at(100.0), 0.5);
        assert_eq!(table.at(300.0), 0.0);
        assert_eq!(table.points.last().unwrap().0, 360.0);
    }

    #[test]
    fn garbled_on_conductance_curve_fails() {
        let gate = [(0.0, 0.0), (30.0, 3.0), (180.0, 3.0), (210.0, 0.0)];
        for curve in [
            [(f64::NAN, 0.0), (3.0, 0.5)],
            [(0.5, 0.0), (3.0, f64::NAN)],
            [(0.5, -0.1), (3.0, 0.5)],
            [(0.5, 0.0), (3.0, f64::INFINITY)],
        ] {
            assert!(
                Conductance::from_gate(&gate, &curve, 4).is_err(),
                "{curve:?}"
            );
        }
        let flat = [(0.5, 0.2), (3.0, 0.2)];
        assert!(matches!(
            Conductance::from_gate(&gate, &flat, 4),
            Err(SizingError::OutOfRange { .. })
        ));
    }
}
