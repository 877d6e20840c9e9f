use pemrf_layout::{Cell, Direction, Nm, PortUse, Rect};
use pemrf_sg13g2::{layers, rules, KIT};

use crate::check::{self, CheckError};
use crate::draw;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    /// p+ substrate tap, for NMOS
    Substrate,
    /// n+ tap in an NWell that also fills the inner box, for PMOS
    Well,
}

/// A closed tap ring of Activ, implant, contacts and Metal1 around an inner box.
#[derive(Clone, Debug, PartialEq)]
pub struct GuardRing {
    pub kit: String,
    pub kind: RingKind,
    /// inner box, inside the ring's Activ
    pub inner_width: f64,
    pub inner_height: f64,
    pub ring_width: f64,
    /// the net name of the ring's port
    pub net: String,
}

#[derive(Clone, Copy, Debug)]
struct Sizes {
    inner_width: Nm,
    inner_height: Nm,
    ring_width: Nm,
}

/// The side rows of contacts stop this far short of the inner box corners, so that with both
/// rows inset by Cnt.c they keep the array spacing (Cnt.b1) to the top and bottom rows.
const CORNER_CLEARANCE: Nm = rules::CNT_B1 - 2 * rules::CNT_C;

/// A ring width in um as nm, wide enough for one row of contacts.
pub fn ring_width(value: f64) -> Result<Nm, CheckError> {
    let width = check::length("ring width", value)?;
    check::at_least(
        "ring width",
        width,
        rules::CNT_A + 2 * rules::CNT_C,
        "Cnt.a and Cnt.c",
    )?;
    Ok(width)
}

impl GuardRing {
    pub fn new(kind: RingKind, inner_width: f64, inner_height: f64, ring_width: f64) -> Self {
        GuardRing {
            kit: KIT.to_string(),
            kind,
            inner_width,
            inner_height,
            ring_width,
            net: match kind {
                RingKind::Substrate => "SUB".to_string(),
                RingKind::Well => "WELL".to_string(),
            },
        }
    }

    fn sizes(&self) -> Result<Sizes, CheckError> {
        check::kit(&self.kit)?;
        let sizes = Sizes {
            inner_width: check::length("inner width", self.inner_width)?,
            inner_height: check::length("inner height", self.inner_height)?,
            ring_width: ring_width(self.ring_width)?,
        };

        // the hole of the ring
        match self.kind {
            RingKind::Substrate => {
                let hole = |side: Nm| side - 2 * rules::PSD_C1;
                check::at_least(
                    "inner width",
                    sizes.inner_width,
                    rules::PSD_B + 2 * rules::PSD_C1,
                    "pSD.b",
                )?;
                check::at_least(
                    "inner height",
                    sizes.inner_height,
                    rules::PSD_B + 2 * rules::PSD_C1,
                    "pSD.b",
                )?;
                let area = hole(sizes.inner_width) as i128 * hole(sizes.inner_height) as i128;
                check::area_between("pSD hole area", area, rules::PSD_L, i128::MAX, "pSD.l", "")?;
            }
            RingKind::Well => {
                check::at_least("inner width", sizes.inner_width, rules::ACT_B, "Act.b")?;
                check::at_least("inner height", sizes.inner_height, rules::ACT_B, "Act.b")?;
                let area = sizes.inner_width as i128 * sizes.inner_height as i128;
                check::area_between(
                    "Activ hole area",
                    area,
                    rules::ACT_E,
                    i128::MAX,
                    "Act.e",
                    "",
                )?;
            }
        }
        Ok(sizes)
    }

    pub fn check(&self) -> Result<(), CheckError> {
        self.sizes().map(|_| ())
    }

    pub fn name(&self) -> String {
        let kind = match self.kind {
            RingKind::Substrate => "p",
            RingKind::Well => "n",
        };
        let nm = |v: f64| (v * 1000.0).round() as Nm;
        format!(
            "ring_{kind}_{}x{}_w{}",
            nm(self.inner_width),
            nm(self.inner_height),
            nm(self.ring_width)
        )
    }

    /// Outer edge of the ring's drawn layers around an inner box at the origin.
    pub fn outline(&self) -> Result<Rect, CheckError> {
        let s = self.sizes()?;
        let grow = s.ring_width
            + match self.kind {
                RingKind::Substrate => rules::PSD_C1,
                RingKind::Well => rules::NW_E,
            };
        Ok(Rect::new(0, 0, s.inner_width, s.inner_height).grow(grow))
    }

    /// Draws the ring with its inner box's lower left corner at (x, y), and adds its port.
    pub fn draw_at(&self, cell: &mut Cell, x: Nm, y: Nm) -> Result<(), CheckError> {
        let s = self.sizes()?;
        let inner = Rect::new(x, y, x + s.inner_width, y + s.inner_height);
        let w = s.ring_width;
        let sides = [
            Rect::new(inner.x0 - w, inner.y0 - w, inner.x1 + w, inner.y0),
            Rect::new(inner.x0 - w, inner.y1, inner.x1 + w, inner.y1 + w),
            Rect::new(inner.x0 - w, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, inner.x1 + w, inner.y1),
        ];
        for side in &sides {
            cell.rect(layers::ACTIV, *side);
            cell.rect(layers::METAL1, *side);
        }

        // contacts: full rows along the bottom and top, shortened rows at the sides
        draw::cuts(cell, &draw::CONT, sides[0]);
        draw::cuts(cell, &draw::CONT, sides[1]);
        for side in &sides[2..] {
            let shortened = Rect::new(
                side.x0,
                side.y0 + CORNER_CLEARANCE,
                side.x1,
                side.y1 - CORNER_CLEARANCE,
            );
            if shortened.height() > 0 {
                draw::cuts(cell, &draw::CONT, shortened);
            }
        }

        match self.kind {
            RingKind::Substrate => {
                let e = rules::PSD_C1;
                let implant = [
                    sides[0].grow(e),
                    sides[1].grow(e),
                    sides[2].grow(e),
                    sides[3].grow(e),
                ];
                for r in implant {
                    cell.rect(layers::PSD, r);
                }
            }
            RingKind::Well => {
                cell.rect(layers::NWELL, inner.grow(w + rules::NW_E));
            }
        }

        for side in sides {
            cell.port(
                self.net.clone(),
                layers::METAL1_C,
                side,
                Direction::InOut,
                match self.kind {
                    RingKind::Substrate => PortUse::Ground,
                    RingKind::Well => PortUse::Power,
                },
            );
        }
        Ok(())
    }

    /// The ring alone, as a cell of its own with one port.
    pub fn cell(&self) -> Result<Cell, CheckError> {
        self.check()?;
        let mut cell = Cell::new(self.name());
        self.draw_at(&mut cell, 0, 0)?;
        cell.normalise();
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ring() -> GuardRing {
        GuardRing::new(RingKind::Substrate, 2.0, 3.0, 0.3)
    }

    #[test]
    fn smallest_rings_pass() {
        assert!(GuardRing::new(RingKind::Substrate, 0.56, 0.56, 0.3)
            .check()
            .is_ok());
        assert!(GuardRing::new(RingKind::Well, 0.39, 0.39, 0.3)
            .check()
            .is_ok());
    }

    #[test]
    fn ring_width_just_below_one_contact_fails() {
        let mut r = ring();
        r.ring_width = 0.295;
        assert!(matches!(
            r.check(),
            Err(CheckError::BelowMin {
                rule: "Cnt.a and Cnt.c",
                ..
            })
        ));
    }

    #[test]
    fn substrate_hole_just_too_small_fails() {
        let mut r = ring();
        r.inner_width = 0.365;
        assert!(matches!(
            r.check(),
            Err(CheckError::BelowMin { rule: "pSD.b", .. })
        ));

        // wide enough on each side, but the pSD hole is 0.2475 um2
        let r = GuardRing::new(RingKind::Substrate, 0.555, 0.56, 0.3);
        assert!(matches!(
            r.check(),
            Err(CheckError::BelowMin { rule: "pSD.l", .. })
        ));
    }

    #[test]
    fn well_hole_just_too_small_fails() {
        let r = GuardRing::new(RingKind::Well, 0.205, 2.0, 0.3);
        assert!(matches!(
            r.check(),
            Err(CheckError::BelowMin { rule: "Act.b", .. })
        ));
        let r = GuardRing::new(RingKind::Well, 0.385, 0.385, 0.3);
        assert!(matches!(
            r.check(),
            Err(CheckError::BelowMin { rule: "Act.e", .. })
        ));
    }

    #[test]
    fn bad_values_fail() {
        let mut r = ring();
        r.inner_width = f64::NAN;
        assert!(matches!(r.check(), Err(CheckError::NotFinite { .. })));
        let mut r = ring();
        r.ring_width = -0.3;
        assert!(matches!(r.check(), Err(CheckError::Negative { .. })));
        let mut r = ring();
        r.inner_height = 3.0001;
        assert!(matches!(r.check(), Err(CheckError::OffGrid { .. })));
        r.inner_height = 3.005;
        assert!(r.check().is_ok());
        let mut r = ring();
        r.kit = "nokit".into();
        assert!(matches!(r.check(), Err(CheckError::Kit { .. })));
    }

    #[test]
    fn drawn_ring_encloses_its_box() {
        let cell = ring().cell().unwrap();
        assert_eq!(cell.name, "ring_p_2000x3000_w300");
        let bbox = cell.bbox().unwrap();
        let outline = ring().outline().unwrap();
        assert_eq!((bbox.x0, bbox.y0), (0, 0));
        assert_eq!(
            (bbox.width(), bbox.height()),
            (outline.width(), outline.height())
        );
        assert_eq!(cell.port_names(), vec!["SUB".to_string()]);
    }

    /// Pieces of a set of rectangles that overlap or share an edge.
    fn pieces(rects: &[Rect]) -> usize {
        let mut parent: Vec<usize> = (0..rects.len()).collect();
        fn root(parent: &mut Vec<usize>, i: usize) -> usize {
            let mut i = i;
            while parent[i] != i {
                parent[i] = parent[parent[i]];
                i = parent[i];
            }
            i
        }
        for i in 0..rects.len() {
            for j in i + 1..rects.len() {
                let (a, b) = (rects[i], rects[j]);
                let touch_x = a.x0 <= b.x1 && b.x0 <= a.x1;
                let touch_y = a.y0 <= b.y1 && b.y0 <= a.y1;
                let side = (a.x0 < b.x1 && b.x0 < a.x1) || (a.y0 < b.y1 && b.y0 < a.y1);
                if touch_x && touch_y && side {
                    let (ri, rj) = (root(&mut parent, i), root(&mut parent, j));
                    parent[ri] = rj;
                }
            }
        }
        (0..rects.len())
            .filter(|&i| root(&mut parent, i) == i)
            .count()
    }

    /// Signoff's LVS cannot compare a cell without devices, so every ring of the sweep is read
    /// back from its GDS here: one Metal1 net carrying the port, one tap, every contact on both.
    #[test]
    fn sweep_rings_are_one_tied_net() {
        use pemrf_layout::gds;
        let dir = tempfile::tempdir().unwrap();
        for primitive in crate::sweep() {
            let crate::Primitive::GuardRing(ring) = primitive else {
                continue;
            };
            let cell = ring.cell().unwrap();
            let mut library = pemrf_layout::Library::new("t");
            library.add(cell.clone());
            let path = dir.path().join(format!("{}.gds", cell.name));
            gds::write(&library, &cell.name, &path).unwrap();
            let flat = gds::read_flat(&path).unwrap();

            let layer = |l: pemrf_layout::Layer| {
                let (rects, others) = flat.rects_on(l.layer, l.datatype);
                assert!(others.is_empty(), "{}", cell.name);
                rects
            };
            let metal = layer(layers::METAL1);
            let activ = layer(layers::ACTIV);
            assert_eq!(pieces(&metal), 1, "{}: Metal1", cell.name);
            assert_eq!(pieces(&activ), 1, "{}: Activ", cell.name);

            let contacts = layer(layers::CONT);
            assert!(!contacts.is_empty(), "{}", cell.name);
            for c in &contacts {
                assert!(activ.iter().any(|a| a.contains(c)), "{}: {c}", cell.name);
                assert!(metal.iter().any(|m| m.contains(c)), "{}: {c}", cell.name);
            }

            let implant = match ring.kind {
                RingKind::Substrate => layer(layers::PSD),
                RingKind::Well => layer(layers::NWELL),
            };
            for a in &activ {
                assert!(implant.iter().any(|i| i.contains(a)), "{}: {a}", cell.name);
            }

            let text = layers::METAL1_C.text;
            let labels: Vec<_> = flat
                .texts
                .iter()
                .filter(|(l, _, _)| *l == (text.layer, text.datatype))
                .collect();
            assert!(!labels.is_empty(), "{}", cell.name);
            for (_, name, at) in labels {
                assert_eq!(name, &ring.net);
                assert!(
                    metal.iter().any(|m| m.contains_point(*at)),
                    "{}: {name}",
                    cell.name
                );
            }
        }
    }
}
