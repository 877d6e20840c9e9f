use pemrf_layout::{Cell, Nm};
use pemrf_sg13g2::KIT;

use crate::check::CheckError;
use crate::guard_ring;
use crate::switch::{self, Polarity};
use crate::unit_row::{self, Member, Unit, UnitRows};

/// The ring width that the cell name leaves out.

const MEMBERS: [Member; 2] = [
    Member {
        prefix: "MA",
        drain: 0,
        gate: 0,
    },
    Member {
        prefix: "MB",
        drain: 1,
        gate: 1,
    },
];

/// Two matched sg13_hv_nmos or sg13_hv_pmos devices, A and B, whose two-finger units are
/// placed in a declared common-centroid pattern, with dummy units at the ends of every row.
///
/// Every row carries the lines GA, GB, DA and DB, and every unit reaches its own device's
/// lines through the same straps whatever its letter. The lines of the rows are joined at
/// the sides, A's at the left and B's at the right.
#[derive(Clone, Debug, PartialEq)]
pub struct CentroidPair {
    pub kit: String,
    pub polarity: Polarity,
    /// width of one finger, um
    pub finger_width: f64,
    /// gate length, um
    pub length: f64,
    /// the rows from the top, each a string of A and B, one letter per unit from the left
    pub pattern: Vec<String>,
    /// dummy units at each end of every row
    pub dummies: u32,
    /// width of the guard ring, um
    pub ring_width: f64,
}

impl CentroidPair {
    pub fn new(pattern: &[&str], finger_width: f64, length: f64) -> Self {
        CentroidPair {
            kit: KIT.to_string(),
            polarity: Polarity::Nmos,
            finger_width,
            length,
            pattern: pattern.iter().map(|row| row.to_string()).collect(),
            dummies: 1,
            ring_width: unit_row::DEFAULT_RING_WIDTH as f64 / 1000.0,
        }
    }

    pub fn pmos(pattern: &[&str], finger_width: f64, length: f64) -> Self {
        CentroidPair {
            polarity: Polarity::Pmos,
            ..CentroidPair::new(pattern, finger_width, length)
        }
    }

    /// The rows to draw, from the parameters tested in a fixed order that reports the first
    /// failure.
    pub(crate) fn array(&self) -> Result<UnitRows<'static>, CheckError> {
        let (finger_width, length) =
            switch::finger_and_length(&self.kit, self.polarity, self.finger_width, self.length)?;
        self.check_pattern()?;
        unit_row::dummies(self.dummies)?;
        let ring_width = guard_ring::ring_width(self.ring_width)?;
        let joined = self.pattern.len() > 1;
        let array = UnitRows {
            polarity: self.polarity,
            finger_width,
            length,
            gate_lines: &["GA", "GB"],
            drain_lines: &["DA", "DB"],
            members: &MEMBERS,
            left: if joined { &["GA", "DA", "S"] } else { &[] },
            right: if joined { &["GB", "DB", "S"] } else { &[] },
            ports: &["DA", "DB", "GA", "GB", "S"],
        };
        let columns = self.pattern[0].len() as u128 + 2 * self.dummies as u128;
        array.check_extent(self.pattern.len(), columns, ring_width)?;
        Ok(array)
    }

    fn check_pattern(&self) -> Result<(), CheckError> {
        let Some(first) = self.pattern.first() else {
            return Err(CheckError::Refused {
                name: "pattern",
                reason: "a pattern needs at least one row",
            });
        };
        let first = first.chars().count();
        for (row, letters) in self.pattern.iter().enumerate() {
            let units = letters.chars().count();
            if units != first {
                return Err(CheckError::PatternRow {
                    row: row + 1,
                    units,
                    first,
                });
            }
        }
        for (row, letters) in self.pattern.iter().enumerate() {
            if let Some((unit, letter)) = letters
                .chars()
                .enumerate()
                .find(|(_, c)| !matches!(c, 'A' | 'B'))
            {
                return Err(CheckError::PatternLetter {
                    row: row + 1,
                    unit: unit + 1,
                    letter,
                });
            }
        }

        // count, column sum and row sum of each device, compared as exact fractions
        let mut sums = [[0u128; 3]; 2];
        for (row, letters) in self.pattern.iter().enumerate() {
            for (column, letter) in letters.chars().enumerate() {
                let sum = &mut sums[usize::from(letter == 'B')];
                sum[0] += 1;
                sum[1] += column as u128;
                sum[2] += row as u128;
            }
        }
        for (device, sum) in ['A', 'B'].into_iter().zip(&sums) {
            if sum[0] == 0 {
                return Err(CheckError::NoUnit { device });
            }
        }
        let [a, b] = sums;
        if a[1] * b[0] != b[1] * a[0] || a[2] * b[0] != b[2] * a[0] {
            let mean = |sum: [u128; 3], i: usize| sum[i] as f64 / sum[0] as f64;
            return Err(CheckError::OffCentre {
                a_column: mean(a, 1),
                a_row: mean(a, 2),
                b_column: mean(b, 1),
                b_row: mean(b, 2),
            });
        }
        Ok(())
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
        let rows: Vec<String> = self.pattern.iter().map(|r| r.to_lowercase()).collect();
        let mut name = format!(
            "pair_{}_w{}_l{}",
            rows.join("_"),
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

    /// The drawn rows, from the top: the declared pattern with the dummies at both ends.
    pub fn placement(&self) -> Vec<Vec<Unit>> {
        let dummies = vec![Unit::Dummy; self.dummies as usize];
        self.pattern
            .iter()
            .map(|letters| {
                let units = letters.chars().map(|letter| match letter {
                    'A' => Unit::Member(0),
                    _ => Unit::Member(1),
                });
                dummies
                    .iter()
                    .copied()
                    .chain(units)
                    .chain(dummies.iter().copied())
                    .collect()
            })
            .collect()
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

    fn pair() -> CentroidPair {
        CentroidPair::new(&["ABBA"], 2.0, 1.0)
    }

    #[test]
    fn sweep_pairs_pass() {
        assert!(pair().check().is_ok());
        assert_eq!(pair().name(), "pair_abba_w2000_l1000");
        let stacked = CentroidPair::new(&["ABBA", "BAAB"], 1.0, 0.6);
        assert!(stacked.check().is_ok());
        assert_eq!(stacked.name(), "pair_abba_baab_w1000_l600");
        assert_eq!(
            CentroidPair::pmos(&["ABBA"], 2.0, 0.5).name(),
            "pair_abba_w2000_l500_pmos"
        );
    }

    #[test]
    fn length_at_the_rating() {
        for (mut p, below, rated, section) in [
            (pair(), 0.595, 0.6, "HV-NMOS"),
            (
                CentroidPair::pmos(&["ABBA"], 2.0, 0.5),
                0.495,
                0.5,
                "HV-PMOS",
            ),
        ] {
            p.length = below;
            let err = p.check().unwrap_err();
            assert!(
                matches!(
                    err,
                    CheckError::BelowMin {
                        name: "gate length",
                        ..
                    }
                ),
                "{err}"
            );
            assert!(err.to_string().contains(section), "{err}");
            p.length = rated;
            assert!(p.check().is_ok());
            p.length = 10.0;
            assert!(p.check().is_ok());
            p.length = 10.005;
            assert!(matches!(
                p.check(),
                Err(CheckError::AboveMax {
                    name: "gate length",
                    ..
                })
            ));
        }
    }

    #[test]
    fn finger_width_limits() {
        let mut p = pair();
        p.finger_width = 0.295;
        assert!(matches!(
            p.check(),
            Err(CheckError::BelowMin {
                name: "finger width",
                ..
            })
        ));
        p.finger_width = 0.3;
        assert!(p.check().is_ok());
        p.finger_width = 10.0;
        assert!(p.check().is_ok());
        p.finger_width = 10.005;
        assert!(matches!(
            p.check(),
            Err(CheckError::AboveMax {
                name: "finger width",
                ..
            })
        ));
    }

    #[test]
    fn grid_nan_negative_and_kit() {
        let mut p = pair();
        p.length = 0.6025;
        assert!(matches!(p.check(), Err(CheckError::OffGrid { .. })));
        p.length = 0.605;
        assert!(p.check().is_ok());
        let mut p = pair();
        p.finger_width = f64::NAN;
        assert!(matches!(p.check(), Err(CheckError::NotFinite { .. })));
        let mut p = pair();
        p.length = f64::INFINITY;
        assert!(matches!(p.check(), Err(CheckError::NotFinite { .. })));
        let mut p = pair();
        p.finger_width = -2.0;
        assert!(matches!(p.check(), Err(CheckError::Negative { .. })));
        let mut p = pair();
        p.kit = "nokit".into();
        assert!(matches!(p.check(), Err(CheckError::Kit { .. })));
    }

    #[test]
    fn pattern_shape() {
        let refused = |rows: &[&str]| CentroidPair::new(rows, 2.0, 1.0).check();
        assert!(matches!(
            refused(&[]),
            Err(CheckError::Refused {
                name: "pattern",
                ..
            })
        ));
        assert_eq!(
            refused(&["ABBA", "BAA"]),
            Err(CheckError::PatternRow {
                row: 2,
                units: 3,
                first: 4
            })
        );
        assert_eq!(
            refused(&["ABBA", "BAABA"]),
            Err(CheckError::PatternRow {
                row: 2,
                units: 5,
                first: 4
            })
        );
        assert_eq!(
            refused(&["ABBA", "BACB"]),
            Err(CheckError::PatternLetter {
                row: 2,
                unit: 3,
                letter: 'C'
            })
        );
        assert_eq!(
            refused(&["abba"]),
            Err(CheckError::PatternLetter {
                row: 1,
                unit: 1,
                letter: 'a'
            })
        );
        assert_eq!(refused(&["AAAA"]), Err(CheckError::NoUnit { device: 'B' }));
        assert_eq!(refused(&["BB"]), Err(CheckError::NoUnit { device: 'A' }));
        assert_eq!(refused(&[""]), Err(CheckError::NoUnit { device: 'A' }));
    }

    #[test]
    fn common_centroid_patterns() {
        for rows in [
            &["ABBA"][..],
            &["ABBA", "BAAB"],
            &["AB", "BA"],
            &["ABBA", "ABBA"],
            &["BAAB", "ABBA", "BAAB"],
            &["A", "B", "B", "A"],
        ] {
            assert!(
                CentroidPair::new(rows, 2.0, 1.0).check().is_ok(),
                "{rows:?}"
            );
        }
        for (rows, a, b) in [
            (&["AABB"][..], (0.5, 0.0), (2.5, 0.0)),
            (&["BBAA"], (2.5, 0.0), (0.5, 0.0)),
            (&["AA", "BB"], (0.5, 0.0), (0.5, 1.0)),
            (&["BB", "AA"], (0.5, 1.0), (0.5, 0.0)),
            (&["ABBA", "ABAB"], (1.25, 0.5), (1.75, 0.5)),
        ] {
            assert_eq!(
                CentroidPair::new(rows, 2.0, 1.0).check(),
                Err(CheckError::OffCentre {
                    a_column: a.0,
                    a_row: a.1,
                    b_column: b.0,
                    b_row: b.1
                }),
                "{rows:?}"
            );
        }
    }

    #[test]
    fn dummies_and_ring_width() {
        let mut p = pair();
        p.dummies = 0;
        assert!(matches!(
            p.check(),
            Err(CheckError::BelowMin {
                name: "dummies",
                ..
            })
        ));
        p.dummies = 2;
        assert!(p.check().is_ok());
        assert_eq!(p.name(), "pair_abba_w2000_l1000_d2");
        let mut p = pair();
        p.ring_width = 0.295;
        assert!(matches!(
            p.check(),
            Err(CheckError::BelowMin {
                name: "ring width",
                ..
            })
        ));
        p.ring_width = 0.3;
        assert!(p.check().is_ok());
        assert_eq!(p.name(), "pair_abba_w2000_l1000_r300");
        p.polarity = Polarity::Pmos;
        assert_eq!(p.name(), "pair_abba_w2000_l1000_r300_pmos");
    }

    /// Four long rows of wide fingers put the middle rows' Activ beyond LU.b or LU.a of the
    /// ring. The widest finger that passes is found by stepping the grid, and one step more
    /// fails.
    #[test]
    fn middle_row_within_latch_up_distance() {
        let outer = "ABBA".repeat(6);
        let inner = "BAAB".repeat(6);
        let rows = [outer.as_str(), &inner, &inner, &outer];
        for (polarity, rule) in [(Polarity::Nmos, "LU.b"), (Polarity::Pmos, "LU.a")] {
            let mut p = CentroidPair::new(&rows, 3.0, 0.6);
            p.polarity = polarity;
            assert!(p.check().is_ok());
            while p.check().is_ok() {
                p.finger_width = ((p.finger_width * 1000.0).round() + 5.0) / 1000.0;
                assert!(p.finger_width <= 10.0, "no width fails LU");
            }
            let err = p.check().unwrap_err();
            assert!(
                matches!(
                    err,
                    CheckError::AboveMax {
                        name: "distance from Activ to the ring",
                        rule: r,
                        ..
                    } if r.starts_with(rule)
                ),
                "{err}"
            );
            let failing = p.finger_width;
            p.finger_width = ((failing * 1000.0).round() - 5.0) / 1000.0;
            assert!(p.check().is_ok());
            println!(
                "{polarity:?}: {} um passes, {failing} um fails: {err}",
                p.finger_width
            );
            let three_rows = CentroidPair {
                pattern: vec![outer.clone(), inner.clone(), outer.clone()],
                ..p.clone()
            };
            assert!(three_rows.check().is_ok());
        }
    }

    #[test]
    fn netlist_is_one_device_line_per_unit() {
        let cell = pair().cell().unwrap();
        assert_eq!(cell.port_names(), vec!["DA", "DB", "GA", "GB", "S", "B"]);
        let lines: Vec<String> = cell
            .devices
            .iter()
            .map(|d| format!("{} {}", d.name, d.terminals.join(" ")))
            .collect();
        assert_eq!(
            lines,
            vec![
                "MA1 DA GA S B",
                "MA2 DA GA S B",
                "MB1 DB GB S B",
                "MB2 DB GB S B",
                "MD1 S S S B",
                "MD2 S S S B"
            ]
        );
        for d in &cell.devices {
            assert_eq!(d.model, "sg13_hv_nmos");
            assert_eq!(
                d.params,
                vec![
                    ("w".to_string(), "4u".to_string()),
                    ("l".to_string(), "1u".to_string()),
                    ("ng".to_string(), "2".to_string())
                ]
            );
        }
        let pmos = CentroidPair::pmos(&["AB", "BA"], 0.3, 0.5).cell().unwrap();
        assert_eq!(pmos.devices.len(), 8);
        assert!(pmos.devices.iter().all(|d| d.model == "sg13_hv_pmos"));
    }

    #[test]
    fn placement_keeps_the_pattern_between_dummies() {
        use Unit::{Dummy, Member};
        let mut p = CentroidPair::new(&["ABBA", "BAAB"], 1.0, 0.6);
        p.dummies = 2;
        assert_eq!(
            p.placement(),
            vec![
                vec![
                    Dummy,
                    Dummy,
                    Member(0),
                    Member(1),
                    Member(1),
                    Member(0),
                    Dummy,
                    Dummy
                ],
                vec![
                    Dummy,
                    Dummy,
                    Member(1),
                    Member(0),
                    Member(0),
                    Member(1),
                    Dummy,
                    Dummy
                ],
            ]
        );
    }

    /// The conventions of the centroid check: two equal channels per unit, each unit's gate
    /// reaching the Metal3 label of its own device alone, the dummies' reaching none.
    #[test]
    fn gates_reach_their_own_labels() {
        for p in [
            pair(),
            CentroidPair::new(&["ABBA", "BAAB"], 1.0, 0.6),
            CentroidPair::pmos(&["ABBA"], 2.0, 0.5),
            CentroidPair::new(&["AB", "BA", "BA", "AB"], 0.3, 0.6),
        ] {
            let cell = p.cell().unwrap();
            let found = channels(&cell);
            let units: Vec<Unit> = p.placement().into_iter().flatten().collect();
            assert_eq!(found.len(), 2 * units.len(), "{}", p.name());
            let first = found[0].rect;
            let mut sums = [(0i64, 0i64, 0i64); 2];
            for (unit, pair) in units.iter().zip(found.chunks(2)) {
                let expected: Vec<&str> = match unit {
                    Unit::Dummy => vec!["S"],
                    Unit::Member(0) => vec!["GA"],
                    Unit::Member(_) => vec!["GB"],
                };
                for channel in pair {
                    assert_eq!(channel.rect.width(), first.width(), "{}", p.name());
                    assert_eq!(channel.rect.height(), first.height(), "{}", p.name());
                    let labels: Vec<&str> = channel.labels.iter().map(|s| s.as_str()).collect();
                    assert_eq!(labels, expected, "{} {}", p.name(), channel.rect);
                    if let Unit::Member(m) = unit {
                        let centre = channel.rect.centre();
                        sums[*m].0 += 1;
                        sums[*m].1 += centre.x;
                        sums[*m].2 += centre.y;
                    }
                }
            }
            let [a, b] = sums;
            assert_eq!(a.1 * b.0, b.1 * a.0, "{}", p.name());
            assert_eq!(a.2 * b.0, b.2 * a.0, "{}", p.name());
        }
    }
}
