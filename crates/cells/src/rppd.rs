use pemrf_layout::{um, Cell, Device, Direction, Nm, PortUse, Rect};
use pemrf_sg13g2::{layers, rules, KIT};

use crate::check::{self, CheckError};
use crate::draw;
use crate::guard_ring::{self, GuardRing, RingKind};

/// GatPoly beyond the body at each end: the contact row at exactly Rppd.c from the SalBlock,
/// with its Cnt.d enclosure. Both heads together are the model's lhead of 0.86 um.
const HEAD: Nm = rules::RPPD_C + rules::CNT_A + rules::CNT_D;

/// Height of the contacted part of a head, which its Metal1 covers.
const CONTACT_ROW: Nm = rules::CNT_A + 2 * rules::CNT_D;

/// GatPoly space between segments: each SalBlock reaches Sal.c beyond its GatPoly and the two
/// keep Sal.b apart.
const SEGMENT_GAP: Nm = 2 * rules::SAL_C + rules::SAL_B;

/// pSD and EXTBlock beyond the GatPoly of the whole row.
const IMPLANT: Nm = if rules::RPPD_B > rules::RPPD_D {
    rules::RPPD_B
} else {
    rules::RPPD_D
};

/// The ring's inner box beyond the implants: EXTB.c to the ring's pSD, which reaches pSD.c1
/// inside the ring's Activ.
const RING_CLEARANCE: Nm = rules::EXTB_C + rules::PSD_C1;

/// The ring width that the cell name leaves out.
const DEFAULT_RING_WIDTH: Nm = 500;

// the clearances also meet the rules that they do not name
const _: () = assert!(SEGMENT_GAP - 2 * rules::SAL_C >= rules::SAL_D);
const _: () = assert!(SEGMENT_GAP >= rules::GAT_B && SEGMENT_GAP >= rules::M1_E);
const _: () = assert!(rules::EXTB_C >= rules::PSD_B);
const _: () = assert!(rules::RPPD_C >= rules::SAL_E);
const _: () = assert!(CONTACT_ROW >= rules::M1_A);

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Connection {
    /// segments joined end to end, alternately at the top and the bottom
    Series,
    /// every top on PLUS and every bottom on MINUS
    Parallel,
}

/// A row of rppd segments with dummies at both ends, inside a substrate ring.
///
/// Each segment is a GatPoly strip whose body, under SalBlock, is `segment_length` long, with a
/// contacted head at each end. One pSD and one EXTBlock cover the whole row. The dummies are
/// drawn exactly like the segments, with both heads joined to the ring, which is net B and
/// the bulk of every segment.
#[derive(Clone, Debug, PartialEq)]
pub struct RppdArray {
    pub kit: String,
    /// width of each segment, um
    pub segment_width: f64,
    /// body length between the contact heads, the model's l, um
    pub segment_length: f64,
    pub segments: u32,
    pub connection: Connection,
    /// dummy segments at each end of the row
    pub dummies: u32,
    pub ring_width: f64,
}

#[derive(Clone, Copy, Debug)]
struct Sizes {
    width: Nm,
    length: Nm,
    segments: usize,
    dummies: usize,
    ring_width: Nm,
}

impl RppdArray {
    pub fn new(
        connection: Connection,
        segment_width: f64,
        segment_length: f64,
        segments: u32,
    ) -> Self {
        RppdArray {
            kit: KIT.to_string(),
            segment_width,
            segment_length,
            segments,
            connection,
            dummies: 1,
            ring_width: DEFAULT_RING_WIDTH as f64 / 1000.0,
        }
    }

    /// The parameters as nanometres, tested in a fixed order that reports the first failure.
    fn sizes(&self) -> Result<Sizes, CheckError> {
        check::kit(&self.kit)?;
        let width = check::length("segment width", self.segment_width)?;
        let length = check::length("segment length", self.segment_length)?;
        check::at_least("segment width", width, rules::RPPD_A, "Rppd.a")?;
        check::at_most(
            "segment width",
            width,
            rules::RPPD_W_MAX,
            "the kit's maximum rppd width",
        )?;
        check::at_least("segment length", length, rules::RPPD_E, "Rppd.e")?;
        check::at_most(
            "segment length",
            length,
            rules::RPPD_L_MAX,
            "the kit's maximum rppd length",
        )?;
        check::count_between(
            "segment count",
            self.segments,
            1,
            u32::MAX,
            "at least one segment",
        )?;
        check::count_between(
            "dummy count",
            self.dummies,
            1,
            u32::MAX,
            "at least one dummy at each end",
        )?;
        let ring_width = guard_ring::ring_width(self.ring_width)?;
        Ok(Sizes {
            width,
            length,
            segments: self.segments as usize,
            dummies: self.dummies as usize,
            ring_width,
        })
    }

    pub fn check(&self) -> Result<(), CheckError> {
        self.sizes().map(|_| ())
    }

    pub fn name(&self) -> String {
        let nm = |v: f64| (v * 1000.0).round() as Nm;
        let connection = match self.connection {
            Connection::Series => "s",
            Connection::Parallel => "p",
        };
        let mut name = format!(
            "rppd_{connection}{}_w{}_l{}",
            self.segments,
            nm(self.segment_width),
            nm(self.segment_length)
        );
        if self.dummies != 1 {
            name.push_str(&format!("_d{}", self.dummies));
        }
        if nm(self.ring_width) != DEFAULT_RING_WIDTH {
            name.push_str(&format!("_r{}", nm(self.ring_width)));
        }
        name
    }

    pub fn cell(&self) -> Result<Cell, CheckError> {
        let s = self.sizes()?;
        let mut cell = Cell::new(self.name());
        let pitch = s.width + SEGMENT_GAP;
        let count = s.segments + 2 * s.dummies;

        // segments, dummies included, as [bottom, top] heads
        let heads: Vec<[Rect; 2]> = (0..count)
            .map(|index| segment(&mut cell, &s, index as Nm * pitch))
            .collect();
        let row = Rect::new(0, -HEAD, count as Nm * pitch - SEGMENT_GAP, s.length + HEAD);
        let implant = row.grow(IMPLANT);
        cell.rect(layers::PSD, implant);
        cell.rect(layers::EXTBLOCK, implant);

        // joins
        let active = &heads[s.dummies..s.dummies + s.segments];
        let (bottom, top) = (0, 1);
        let (plus, minus) = match self.connection {
            Connection::Series => {
                for (index, pair) in active.windows(2).enumerate() {
                    let end = if index % 2 == 0 { bottom } else { top };
                    cell.rect(layers::METAL1, pair[0][end].union(&pair[1][end]));
                }
                let last = if s.segments % 2 == 0 { top } else { bottom };
                (active[0][top], active[s.segments - 1][last])
            }
            Connection::Parallel => {
                let first = active[0];
                let last = active[s.segments - 1];
                let plus = first[top].union(&last[top]);
                let minus = first[bottom].union(&last[bottom]);
                cell.rect(layers::METAL1, plus);
                cell.rect(layers::METAL1, minus);
                (plus, minus)
            }
        };
        cell.port(
            "PLUS",
            layers::METAL1_C,
            plus,
            Direction::InOut,
            PortUse::Signal,
        );
        cell.port(
            "MINUS",
            layers::METAL1_C,
            minus,
            Direction::InOut,
            PortUse::Signal,
        );

        // ring, with the dummies' heads strapped to its sides
        let inner = implant.grow(RING_CLEARANCE);
        let mut ring = GuardRing::new(
            RingKind::Substrate,
            inner.width() as f64 / 1000.0,
            inner.height() as f64 / 1000.0,
            self.ring_width,
        );
        ring.net = "B".to_string();
        ring.draw_at(&mut cell, inner.x0, inner.y0)?;
        let left = heads[s.dummies - 1];
        let right = heads[s.dummies + s.segments];
        for end in [bottom, top] {
            let strap = Rect::new(
                inner.x0 - s.ring_width,
                left[end].y0,
                left[end].x1,
                left[end].y1,
            );
            cell.rect(layers::METAL1, strap);
            let strap = Rect::new(
                right[end].x0,
                right[end].y0,
                inner.x1 + s.ring_width,
                right[end].y1,
            );
            cell.rect(layers::METAL1, strap);
        }

        // netlist
        let size = || {
            vec![
                ("w".to_string(), format!("{}u", um(s.width))),
                ("l".to_string(), format!("{}u", um(s.length))),
            ]
        };
        let node = |j: usize| match j {
            0 => "PLUS".to_string(),
            j if j == s.segments => "MINUS".to_string(),
            j => format!("N{j}"),
        };
        for index in 0..s.segments {
            let (from, to) = match self.connection {
                Connection::Series => (node(index), node(index + 1)),
                Connection::Parallel => ("PLUS".to_string(), "MINUS".to_string()),
            };
            cell.device(Device {
                name: format!("R{}", index + 1),
                model: "rppd".to_string(),
                terminals: vec![from, to, "B".into()],
                params: size(),
            });
        }
        for index in 0..2 * s.dummies {
            cell.device(Device {
                name: format!("RD{}", index + 1),
                model: "rppd".to_string(),
                terminals: vec!["B".into(), "B".into(), "B".into()],
                params: size(),
            });
        }
        cell.normalise();
        Ok(cell)
    }
}

/// Draws one segment with its body from y = 0 to its length, and returns its bottom and top
/// heads' Metal1.
fn segment(cell: &mut Cell, s: &Sizes, x0: Nm) -> [Rect; 2] {
    let x1 = x0 + s.width;
    cell.rect(layers::GATPOLY, Rect::new(x0, -HEAD, x1, s.length + HEAD));
    cell.rect(
        layers::SALBLOCK,
        Rect::new(x0 - rules::SAL_C, 0, x1 + rules::SAL_C, s.length),
    );
    let heads = [
        Rect::new(x0, -HEAD, x1, -HEAD + CONTACT_ROW),
        Rect::new(x0, s.length + HEAD - CONTACT_ROW, x1, s.length + HEAD),
    ];
    for head in heads {
        cell.rect(layers::METAL1, head);
        draw::cuts(cell, &draw::CONT, head);
    }
    heads
}

#[cfg(test)]
mod tests {
    use super::*;

    fn series() -> RppdArray {
        RppdArray::new(Connection::Series, 1.0, 10.0, 4)
    }

    fn rects(cell: &Cell, layer: pemrf_layout::Layer) -> Vec<Rect> {
        cell.shapes_on(layer)
            .filter_map(|shape| shape.geometry.bbox())
            .collect()
    }

    #[test]
    fn sweep_arrays_pass() {
        let a = series();
        assert!(a.check().is_ok());
        assert_eq!(a.name(), "rppd_s4_w1000_l10000");
        let p = RppdArray::new(Connection::Parallel, 2.0, 5.0, 2);
        assert_eq!(p.name(), "rppd_p2_w2000_l5000");
        let narrow = RppdArray::new(Connection::Series, 0.5, 4.0, 8);
        assert!(narrow.check().is_ok());
    }

    #[test]
    fn name_carries_dummies_and_ring_width() {
        let mut a = series();
        a.dummies = 2;
        assert_eq!(a.name(), "rppd_s4_w1000_l10000_d2");
        a.ring_width = 0.505;
        assert_eq!(a.name(), "rppd_s4_w1000_l10000_d2_r505");
        a.dummies = 1;
        a.ring_width = 0.5;
        a.connection = Connection::Parallel;
        assert_eq!(a.name(), "rppd_p4_w1000_l10000");
    }

    #[test]
    fn width_limits() {
        let mut a = series();
        a.segment_width = 0.495;
        assert!(matches!(
            a.check(),
            Err(CheckError::BelowMin {
                name: "segment width",
                rule: "Rppd.a",
                ..
            })
        ));
        a.segment_width = 0.5;
        assert!(a.check().is_ok());
        a.segment_width = 1000.0;
        assert!(a.check().is_ok());
        a.segment_width = 1000.005;
        assert!(matches!(
            a.check(),
            Err(CheckError::AboveMax {
                name: "segment width",
                ..
            })
        ));
    }

    #[test]
    fn length_limits() {
        let mut a = series();
        a.segment_length = 0.495;
        assert!(matches!(
            a.check(),
            Err(CheckError::BelowMin {
                name: "segment length",
                rule: "Rppd.e",
                ..
            })
        ));
        a.segment_length = 0.5;
        assert!(a.check().is_ok());
        a.segment_length = 1000.0;
        assert!(a.check().is_ok());
        a.segment_length = 1000.005;
        assert!(matches!(
            a.check(),
            Err(CheckError::AboveMax {
                name: "segment length",
                ..
            })
        ));
    }

    #[test]
    fn count_limits() {
        let mut a = series();
        a.segments = 0;
        assert!(matches!(
            a.check(),
            Err(CheckError::BelowMin {
                name: "segment count",
                ..
            })
        ));
        a.segments = 1;
        assert!(a.check().is_ok());
        a.dummies = 0;
        assert!(matches!(
            a.check(),
            Err(CheckError::BelowMin {
                name: "dummy count",
                ..
            })
        ));
        a.dummies = 1;
        assert!(a.check().is_ok());
    }

    #[test]
    fn ring_width_limits() {
        let mut a = series();
        a.ring_width = 0.295;
        assert!(matches!(
            a.check(),
            Err(CheckError::BelowMin {
                name: "ring width",
                rule: "Cnt.a and Cnt.c",
                ..
            })
        ));
        a.ring_width = 0.3;
        assert!(a.check().is_ok());
    }

    #[test]
    fn bad_values_fail() {
        let mut a = series();
        a.segment_length = f64::NAN;
        assert!(matches!(a.check(), Err(CheckError::NotFinite { .. })));
        let mut a = series();
        a.segment_width = f64::INFINITY;
        assert!(matches!(a.check(), Err(CheckError::NotFinite { .. })));
        let mut a = series();
        a.segment_width = -1.0;
        assert!(matches!(a.check(), Err(CheckError::Negative { .. })));
        let mut a = series();
        a.ring_width = -0.5;
        assert!(matches!(a.check(), Err(CheckError::Negative { .. })));
        let mut a = series();
        a.segment_length = 10.002;
        assert!(matches!(a.check(), Err(CheckError::OffGrid { .. })));
        a.segment_length = 10.005;
        assert!(a.check().is_ok());
        let mut a = series();
        a.ring_width = 0.5001;
        assert!(matches!(a.check(), Err(CheckError::OffGrid { .. })));
        let mut a = series();
        a.kit = "nokit".into();
        assert!(matches!(a.check(), Err(CheckError::Kit { .. })));
        assert!(a.cell().is_err());
    }

    #[test]
    fn series_netlist_is_a_chain() {
        let cell = series().cell().unwrap();
        assert_eq!(cell.port_names(), vec!["PLUS", "MINUS", "B"]);
        let lines: Vec<(String, Vec<String>)> = cell
            .devices
            .iter()
            .map(|d| (d.name.clone(), d.terminals.clone()))
            .collect();
        let chain = [
            ("R1", ["PLUS", "N1", "B"]),
            ("R2", ["N1", "N2", "B"]),
            ("R3", ["N2", "N3", "B"]),
            ("R4", ["N3", "MINUS", "B"]),
            ("RD1", ["B", "B", "B"]),
            ("RD2", ["B", "B", "B"]),
        ];
        assert_eq!(lines.len(), chain.len());
        for ((name, terminals), (want, nets)) in lines.iter().zip(chain) {
            assert_eq!(name, want);
            assert_eq!(terminals, &nets.map(String::from).to_vec());
        }
        for d in &cell.devices {
            assert_eq!(d.model, "rppd");
            assert_eq!(
                d.params,
                vec![
                    ("w".to_string(), "1u".to_string()),
                    ("l".to_string(), "10u".to_string())
                ]
            );
        }
    }

    #[test]
    fn series_joins_alternate_and_end_on_the_right_head() {
        for segments in [1, 2, 3, 4] {
            let cell = RppdArray::new(Connection::Series, 1.0, 10.0, segments)
                .cell()
                .unwrap();
            let pitch = 1000 + SEGMENT_GAP;
            let poly = rects(&cell, layers::GATPOLY);
            let top = poly[0].y1;
            let bottom = poly[0].y0;

            // a join spans two segments and the gap between them
            let joins: Vec<Rect> = rects(&cell, layers::METAL1)
                .into_iter()
                .filter(|r| r.width() == pitch + 1000)
                .collect();
            assert_eq!(joins.len(), segments as usize - 1, "{segments}");
            for (index, join) in joins.iter().enumerate() {
                let at_bottom = join.y0 == bottom;
                assert_eq!(at_bottom, index % 2 == 0, "{segments}: {join}");
                assert!(join.y1 == top || at_bottom);
            }

            let port = |name: &str| cell.ports.iter().find(|p| p.name == name).unwrap().rect;
            assert_eq!(port("PLUS").y1, top);
            let minus = port("MINUS");
            if segments % 2 == 0 {
                assert_eq!(minus.y1, top, "{segments}");
            } else {
                assert_eq!(minus.y0, bottom, "{segments}");
            }
            assert_eq!(minus.x0 - port("PLUS").x0, (segments as Nm - 1) * pitch);
        }
    }

    #[test]
    fn parallel_array_ties_every_top_and_bottom() {
        let a = RppdArray::new(Connection::Parallel, 2.0, 5.0, 3);
        let cell = a.cell().unwrap();
        assert_eq!(cell.port_names(), vec!["PLUS", "MINUS", "B"]);
        let pitch = 2000 + SEGMENT_GAP;
        let port = |name: &str| cell.ports.iter().find(|p| p.name == name).unwrap().rect;
        let (plus, minus) = (port("PLUS"), port("MINUS"));
        assert_eq!(plus.width(), 2 * pitch + 2000);
        assert_eq!((minus.x0, minus.x1), (plus.x0, plus.x1));
        assert!(minus.y1 < plus.y0);
        let active: Vec<&Device> = cell
            .devices
            .iter()
            .filter(|d| !d.name.starts_with("RD"))
            .collect();
        assert_eq!(active.len(), 3);
        for d in active {
            assert_eq!(d.terminals, vec!["PLUS", "MINUS", "B"]);
        }
    }

    #[test]
    fn segments_and_dummies_are_drawn_alike() {
        let mut a = series();
        a.dummies = 2;
        let cell = a.cell().unwrap();
        let poly = rects(&cell, layers::GATPOLY);
        let salblock = rects(&cell, layers::SALBLOCK);
        assert_eq!(poly.len(), 8);
        assert_eq!(salblock.len(), 8);
        assert_eq!(cell.devices.len(), 8);
        for (p, sal) in poly.iter().zip(&salblock) {
            assert_eq!((p.width(), p.height()), (1000, 10_000 + 2 * HEAD));
            assert_eq!(sal.height(), 10_000);
            assert_eq!((sal.x0, sal.x1), (p.x0 - rules::SAL_C, p.x1 + rules::SAL_C));
        }
        for pair in poly.windows(2) {
            assert_eq!(pair[1].x0 - pair[0].x1, SEGMENT_GAP);
        }
        let contacts = rects(&cell, layers::CONT);
        let head_contacts = contacts
            .iter()
            .filter(|c| poly.iter().any(|p| p.contains(c)))
            .count();
        // three contacts across a 1 um head
        assert_eq!(head_contacts, 8 * 2 * 3);
    }

    #[test]
    fn contacts_keep_exactly_rppd_c_from_the_body() {
        for a in [series(), RppdArray::new(Connection::Parallel, 0.5, 0.5, 1)] {
            let cell = a.cell().unwrap();
            let poly = rects(&cell, layers::GATPOLY);
            let salblock = rects(&cell, layers::SALBLOCK);
            let mut count = 0;
            for c in rects(&cell, layers::CONT) {
                let Some(index) = poly.iter().position(|p| p.contains(&c)) else {
                    continue;
                };
                let (p, sal) = (poly[index], salblock[index]);
                count += 1;
                let space = if c.y0 >= sal.y1 {
                    c.y0 - sal.y1
                } else {
                    sal.y0 - c.y1
                };
                assert_eq!(space, rules::RPPD_C, "{c}");
                assert!(c.x0 - p.x0 >= rules::CNT_D && p.x1 - c.x1 >= rules::CNT_D);
                assert!(c.y0 - p.y0 >= rules::CNT_D && p.y1 - c.y1 >= rules::CNT_D);
            }
            assert!(count > 0);
        }
    }

    #[test]
    fn implants_and_ring_clear_the_row() {
        let cell = series().cell().unwrap();
        let poly = rects(&cell, layers::GATPOLY)
            .into_iter()
            .reduce(|a, b| a.union(&b))
            .unwrap();
        let implant = rects(&cell, layers::EXTBLOCK);
        assert_eq!(implant, vec![poly.grow(rules::RPPD_D)]);
        let psd = rects(&cell, layers::PSD);
        assert!(psd.contains(&poly.grow(rules::RPPD_B)));

        // the ring's pSD is every pSD but the row's own
        for ring in psd.iter().filter(|r| !r.contains(&poly)) {
            let gap_x = (ring.x0 - implant[0].x1).max(implant[0].x0 - ring.x1);
            let gap_y = (ring.y0 - implant[0].y1).max(implant[0].y0 - ring.y1);
            assert!(gap_x.max(gap_y) >= rules::EXTB_C, "{ring}");
        }
        assert_eq!(psd.len(), 5);
    }

    #[test]
    fn dummies_are_strapped_to_the_ring() {
        let cell = series().cell().unwrap();
        let ring = cell
            .ports
            .iter()
            .filter(|p| p.name == "B")
            .map(|p| p.rect)
            .reduce(|a, b| a.union(&b))
            .unwrap();
        let straps: Vec<Rect> = rects(&cell, layers::METAL1)
            .into_iter()
            .filter(|r| r.x0 == ring.x0 || r.x1 == ring.x1)
            .filter(|r| r.height() == CONTACT_ROW)
            .collect();
        assert_eq!(straps.len(), 4);
    }

    #[test]
    fn every_shape_is_on_the_grid() {
        let mut odd = RppdArray::new(Connection::Parallel, 0.715, 1.235, 3);
        odd.dummies = 2;
        odd.ring_width = 0.355;
        for a in [
            series(),
            RppdArray::new(Connection::Parallel, 2.0, 5.0, 2),
            RppdArray::new(Connection::Series, 0.5, 4.0, 8),
            odd,
        ] {
            let cell = a.cell().unwrap();
            for shape in &cell.shapes {
                let r = shape.geometry.bbox().unwrap();
                for v in [r.x0, r.y0, r.x1, r.y1] {
                    assert_eq!(v % rules::GRID, 0, "{} {:?} {r}", a.name(), shape.layer);
                }
            }
            for port in &cell.ports {
                let r = port.rect;
                for v in [r.x0, r.y0, r.x1, r.y1] {
                    assert_eq!(v % rules::GRID, 0, "{} {} {r}", a.name(), port.name);
                }
            }
        }
    }
}
