use pemrf_layout::{Cell, Nm};
use pemrf_sg13g2::KIT;

use crate::check::{self, CheckError};
use crate::guard_ring;
use crate::switch::{self, Polarity};
use crate::unit_row::{self, Member, Unit, UnitRows};

/// The ring width that the cell name leaves out.

const REFERENCE: usize = 0;
const OUTPUT: usize = 1;

const MEMBERS: [Member; 2] = [
    Member {
        prefix: "MI",
        drain: 0,
        gate: 0,
    },
    Member {
        prefix: "MO",
        drain: 1,
        gate: 0,
    },
];

/// A current mirror of two-finger sg13_hv_nmos or sg13_hv_pmos units in one row, the
/// reference diode-connected to IN and `ratio` output units on OUT for each of its units.
///
/// Every unit sits on the shared gate line IN. The reference units are spread among the
/// output units, each in the middle of its own share of the row, and dummy units close both
/// ends. The gate line and the reference's drain line are joined at both sides.
#[derive(Clone, Debug, PartialEq)]
pub struct Mirror {
    pub kit: String,
    pub polarity: Polarity,
    /// width of one finger, um
    pub finger_width: f64,
    /// gate length, um
    pub length: f64,
    /// reference units
    pub units: u32,
    /// output units for each reference unit
    pub ratio: u32,
    /// dummy units at each end of the row
    pub dummies: u32,
    /// width of the guard ring, um
    pub ring_width: f64,
}

impl Mirror {
    pub fn new(units: u32, ratio: u32, finger_width: f64, length: f64) -> Self {
        Mirror {
            kit: KIT.to_string(),
            polarity: Polarity::Nmos,
            finger_width,
            length,
            units,
            ratio,
            dummies: 1,
            ring_width: unit_row::DEFAULT_RING_WIDTH as f64 / 1000.0,
        }
    }

    pub fn pmos(units: u32, ratio: u32, finger_width: f64, length: f64) -> Self {
        Mirror {
            polarity: Polarity::Pmos,
            ..Mirror::new(units, ratio, finger_width, length)
        }
    }

    /// The rows to draw, from the parameters tested in a fixed order that reports the first
    /// failure.
    pub(crate) fn array(&self) -> Result<UnitRows<'static>, CheckError> {
        let (finger_width, length) =
            switch::finger_and_length(&self.kit, self.polarity, self.finger_width, self.length)?;
        check::count_between("units", self.units, 1, u32::MAX, "one reference unit")?;
        check::count_between(
            "ratio",
            self.ratio,
            1,
            u32::MAX,
            "one output unit for each reference unit",
        )?;
        unit_row::dummies(self.dummies)?;
        let ring_width = guard_ring::ring_width(self.ring_width)?;
        let array = UnitRows {
            polarity: self.polarity,
            finger_width,
            length,
            gate_lines: &["IN"],
            drain_lines: &["IN", "OUT"],
            members: &MEMBERS,
            left: &["IN"],
            right: &["IN"],
            ports: &["IN", "OUT", "S"],
        };
        let columns = self.units as u128 * (self.ratio as u128 + 1) + 2 * self.dummies as u128;
        array.check_extent(1, columns, ring_width)?;
        Ok(array)
    }

    pub fn check(&self) -> Result<(), CheckError> {
        self.array().map(|_| ())
    }

    /// True for NMOS, whose substrate ring the guard-ring check judges.
    pub fn declares_ring(&self) -> bool {
        self.polarity == Polarity::Nmos
    }

    pub fn name(&self) -> String {
        let nm = |v: f64| (v * 1000.0).round() as Nm;
        let mut name = format!(
            "mirror_u{}_x{}_w{}_l{}",
            self.units,
            self.ratio,
            nm(self.finger_width),
            nm(self.length)
        );
        name.push_str(&unit_row::name_suffix(
            self.dummies,
            self.ring_width,
            self.polarity,
        ));
        name
    }

    /// The drawn row. The row is cut into one share of `ratio` + 1 places for each reference
    /// unit, and the reference takes the middle place of its share, the lower middle in the
    /// left half of the row and the upper middle in the right half, so that the row reads
    /// the same from both ends wherever the counts allow.
    pub fn placement(&self) -> Vec<Vec<Unit>> {
        let share = self.ratio as usize + 1;
        let units = self.units as usize;
        let dummies = vec![Unit::Dummy; self.dummies as usize];
        let mut row = dummies.clone();
        for k in 0..units {
            let middle = if k >= units.div_ceil(2) {
                share - 1 - (share - 1) / 2
            } else {
                (share - 1) / 2
            };
            row.extend((0..share).map(|place| {
                if place == middle {
                    Unit::Member(REFERENCE)
                } else {
                    Unit::Member(OUTPUT)
                }
            }));
        }
        row.extend(dummies);
        vec![row]
    }

    pub fn cell(&self) -> Result<Cell, CheckError> {
        self.array()?
            .cell(self.name(), &self.placement(), self.ring_width)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::unit_row::tests::channels;

    fn mirror() -> Mirror {
        Mirror::new(2, 4, 5.0, 0.6)
    }

    /// The row without its dummies, I for a reference unit and O for an output unit.
    fn letters(m: &Mirror) -> String {
        m.placement()[0]
            .iter()
            .filter_map(|unit| match unit {
                Unit::Dummy => None,
                Unit::Member(REFERENCE) => Some('I'),
                Unit::Member(_) => Some('O'),
            })
            .collect()
    }

    #[test]
    fn sweep_mirrors_pass() {
        for (m, name) in [
            (Mirror::new(1, 1, 2.0, 1.0), "mirror_u1_x1_w2000_l1000"),
            (mirror(), "mirror_u2_x4_w5000_l600"),
            (Mirror::pmos(1, 2, 1.0, 0.5), "mirror_u1_x2_w1000_l500_pmos"),
        ] {
            assert!(m.check().is_ok(), "{name}");
            assert_eq!(m.name(), name);
        }
    }

    #[test]
    fn references_spread_through_the_row() {
        for (units, ratio, row) in [
            (1, 1, "IO"),
            (1, 2, "OIO"),
            (2, 1, "IOOI"),
            (2, 2, "OIOOIO"),
            (1, 3, "OIOO"),
            (3, 1, "IOIOOI"),
            (3, 2, "OIOOIOOIO"),
            (2, 4, "OOIOOOOIOO"),
        ] {
            assert_eq!(letters(&Mirror::new(units, ratio, 1.0, 0.6)), row);
        }

        // a symmetric row needs an even unit count or an even ratio
        for units in 1..=6 {
            for ratio in 1..=6 {
                let m = Mirror::new(units, ratio, 1.0, 0.6);
                let row = letters(&m);
                assert_eq!(row.matches('I').count(), units as usize);
                assert_eq!(row.matches('O').count(), (units * ratio) as usize);
                let mirrored: String = row.chars().rev().collect();
                let possible = units % 2 == 0 || ratio % 2 == 0;
                assert_eq!(row == mirrored, possible, "{units} {ratio} {row}");
            }
        }
    }

    #[test]
    fn counts_at_least_one() {
        for (edit, name) in [
            (
                &(|m: &mut Mirror| m.units = 0) as &dyn Fn(&mut Mirror),
                "units",
            ),
            (&|m: &mut Mirror| m.ratio = 0, "ratio"),
            (&|m: &mut Mirror| m.dummies = 0, "dummies"),
        ] {
            let mut m = mirror();
            edit(&mut m);
            assert_eq!(
                m.check().map_err(|e| match e {
                    CheckError::BelowMin { name, .. } => name,
                    _ => "",
                }),
                Err(name)
            );
        }
        let mut m = Mirror::new(1, 1, 1.0, 0.6);
        m.dummies = 1;
        assert!(m.check().is_ok());
        m.dummies = 3;
        assert_eq!(m.name(), "mirror_u1_x1_w1000_l600_d3");
    }

    #[test]
    fn length_and_finger_width_limits() {
        for (mut m, below, rated, section) in [
            (mirror(), 0.595, 0.6, "HV-NMOS"),
            (Mirror::pmos(1, 2, 1.0, 0.5), 0.495, 0.5, "HV-PMOS"),
        ] {
            m.length = below;
            let err = m.check().unwrap_err();
            assert!(err.to_string().contains(section), "{err}");
            m.length = rated;
            assert!(m.check().is_ok());
            m.length = 10.005;
            assert!(matches!(
                m.check(),
                Err(CheckError::AboveMax {
                    name: "gate length",
                    ..
                })
            ));
            m.length = rated;
            m.finger_width = 0.295;
            assert!(matches!(
                m.check(),
                Err(CheckError::BelowMin {
                    name: "finger width",
                    ..
                })
            ));
            m.finger_width = 0.3;
            assert!(m.check().is_ok());
            m.finger_width = 10.005;
            assert!(matches!(
                m.check(),
                Err(CheckError::AboveMax {
                    name: "finger width",
                    ..
                })
            ));
        }
        let mut m = mirror();
        m.kit = "nokit".into();
        assert!(matches!(m.check(), Err(CheckError::Kit { .. })));
        let mut m = mirror();
        m.length = f64::NAN;
        assert!(matches!(m.check(), Err(CheckError::NotFinite { .. })));
        let mut m = mirror();
        m.ring_width = 0.295;
        assert!(matches!(
            m.check(),
            Err(CheckError::BelowMin {
                name: "ring width",
                ..
            })
        ));
        m.ring_width = 0.3;
        assert_eq!(m.name(), "mirror_u2_x4_w5000_l600_r300");
    }

    /// The row must fit the GDS coordinates. The longest row that passes is found by halving,
    /// and one output unit more fails.
    #[test]
    fn row_within_the_gds_range() {
        let mut m = Mirror::new(1, 1, 1.0, 0.6);
        let (mut low, mut high) = (1u32, u32::MAX);
        while high - low > 1 {
            m.ratio = low + (high - low) / 2;
            if m.check().is_ok() {
                low = m.ratio;
            } else {
                high = m.ratio;
            }
        }
        m.ratio = low;
        assert!(m.check().is_ok());
        m.ratio = high;
        assert!(matches!(
            m.check(),
            Err(CheckError::AboveMax {
                name: "cell width",
                ..
            })
        ));
        // 1.96 um per unit in 2147.48 mm
        assert!((1_095_000..1_095_700).contains(&low), "{low}");
        m.units = u32::MAX;
        m.ratio = u32::MAX;
        assert!(matches!(
            m.check(),
            Err(CheckError::AboveMax {
                name: "row length",
                ..
            })
        ));
    }

    #[test]
    fn netlist_has_the_reference_as_a_diode() {
        let cell = Mirror::new(1, 2, 2.0, 1.0).cell().unwrap();
        assert_eq!(cell.port_names(), vec!["IN", "OUT", "S", "B"]);
        let lines: Vec<String> = cell
            .devices
            .iter()
            .map(|d| format!("{} {}", d.name, d.terminals.join(" ")))
            .collect();
        assert_eq!(
            lines,
            vec![
                "MI1 IN IN S B",
                "MO1 OUT IN S B",
                "MO2 OUT IN S B",
                "MD1 S S S B",
                "MD2 S S S B"
            ]
        );
        assert!(cell.devices.iter().all(|d| d.params
            == vec![
                ("w".to_string(), "4u".to_string()),
                ("l".to_string(), "1u".to_string()),
                ("ng".to_string(), "2".to_string())
            ]));
    }

    #[test]
    fn every_gate_is_on_the_gate_line() {
        for m in [mirror(), Mirror::pmos(1, 2, 1.0, 0.5)] {
            let cell = m.cell().unwrap();
            let found = channels(&cell);
            let units = &m.placement()[0];
            assert_eq!(found.len(), 2 * units.len());
            for (unit, pair) in units.iter().zip(found.chunks(2)) {
                for channel in pair {
                    let labels: Vec<&str> = channel.labels.iter().map(|s| s.as_str()).collect();
                    let expected = match unit {
                        Unit::Dummy => vec!["S"],
                        Unit::Member(_) => vec!["IN"],
                    };
                    assert_eq!(labels, expected, "{} {}", m.name(), channel.rect);
                }
            }
        }
    }
}
