use pemrf_layout::{Cell, Direction, Nm, PortUse, Rect};
use pemrf_sg13g2::{layers, rules, KIT};

use crate::check::{self, CheckError};
use crate::draw;
use crate::switch::{Polarity, Switch};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    /// p+ substrate tap, for NMOS
    Substrate,
    /// n+ tap in an NWell that also fills the inner box, for PMOS
    Well,
}

impl RingKind {
    fn default_net(self) -> &'static str {
        match self {
            RingKind::Substrate => "SUB",
            RingKind::Well => "WELL",
        }
    }

    /// The device whose bulk the ring ties.
    pub fn polarity(self) -> Polarity {
        match self {
            RingKind::Substrate => Polarity::Nmos,
            RingKind::Well => Polarity::Pmos,
        }
    }
}

/// A closed tap ring of Activ, implant, contacts and Metal1 around an inner box.
///
/// Drawn as a cell of its own, the ring holds the smallest sg13_hv device of its kind in the
/// lower left corner of the box, with the ring as its bulk, so that LVS compares the ring's
/// net. Drawn into another cell with `draw_at`, it holds whatever that cell places inside.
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

/// The ports of the device inside a ring drawn as a cell of its own.
const DEVICE_PORTS: [&str; 3] = ["D", "G", "S"];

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
            net: kind.default_net().to_string(),
        }
    }

    /// The ring's own rules, which hold wherever it is drawn.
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

    /// Checks the ring's own rules, which hold wherever it is drawn.
    pub fn check(&self) -> Result<(), CheckError> {
        self.sizes().map(|_| ())
    }

    /// Checks the ring as a cell of its own: its rules, room in the box for its device, and
    /// a net that can name a port and a file.
    pub fn check_standalone(&self) -> Result<(), CheckError> {
        let sizes = self.sizes()?;
        let (_, clear) = self.device()?;
        let rule = "room for the ring's own device and the ring's clearances to it";
        check::at_least("inner width", sizes.inner_width, clear.width(), rule)?;
        check::at_least("inner height", sizes.inner_height, clear.height(), rule)?;

        let mut letters = self.net.chars();
        let identifier = letters.next().is_some_and(|c| c.is_ascii_alphabetic())
            && letters.all(|c| c.is_ascii_alphanumeric() || c == '_');
        if !identifier {
            return Err(CheckError::Refused {
                name: "net",
                reason: "a net is a letter followed by letters, digits or underscores",
            });
        }
        if DEVICE_PORTS.contains(&self.net.as_str()) {
            return Err(CheckError::Refused {
                name: "net",
                reason: "D, G and S are the ports of the ring's own device",
            });
        }
        Ok(())
    }

    /// True for a substrate ring, which the guard-ring check judges around its device.
    pub fn declares_ring(&self) -> bool {
        self.kind == RingKind::Substrate
    }

    pub fn name(&self) -> String {
        let kind = match self.kind {
            RingKind::Substrate => "p",
            RingKind::Well => "n",
        };
        let nm = |v: f64| (v * 1000.0).round() as Nm;
        let mut name = format!(
            "ring_{kind}_{}x{}_w{}",
            nm(self.inner_width),
            nm(self.inner_height),
            nm(self.ring_width)
        );
        if self.net != self.kind.default_net() {
            name.push_str(&format!("_net{}", self.net));
        }
        name
    }

    /// The ring's own device, ringless, and the box it needs with its lower left corner at
    /// the origin.
    fn device(&self) -> Result<(Cell, Rect), CheckError> {
        let polarity = self.kind.polarity();
        let length = polarity.rated_length() as f64 / 1000.0;
        let switch = Switch {
            polarity,
            ..Switch::new(0.3, 1, length)
        };
        let (mut cell, clear) = switch.bare(&self.net)?;
        cell.shift(-clear.x0, -clear.y0);
        Ok((cell, clear.shift(-clear.x0, -clear.y0)))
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

    /// The ring as a cell of its own, around its device.
    pub fn cell(&self) -> Result<Cell, CheckError> {
        self.check_standalone()?;
        let (device, _) = self.device()?;
        let mut cell = Cell::new(self.name());
        cell.merge(&device, 0, 0);
        cell.ports.extend(device.ports.iter().cloned());
        self.draw_at(&mut cell, 0, 0)?;
        cell.normalise();
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ring() -> GuardRing {
        GuardRing::new(RingKind::Substrate, 4.0, 5.0, 0.3)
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
    fn smallest_cells_hold_their_device() {
        for (kind, width, height, device) in [
            (RingKind::Substrate, 3.04, 3.53, "sg13_hv_nmos"),
            (RingKind::Well, 2.94, 3.53, "sg13_hv_pmos"),
        ] {
            let ring = GuardRing::new(kind, width, height, 0.3);
            assert!(ring.check_standalone().is_ok());
            assert_eq!(ring.cell().unwrap().devices[0].model, device);
            for (narrow, low) in [(width - 0.005, height), (width, height - 0.005)] {
                let err = GuardRing::new(kind, narrow, low, 0.3)
                    .check_standalone()
                    .unwrap_err();
                assert!(
                    matches!(err, CheckError::BelowMin { rule, .. } if rule.contains("room")),
                    "{err}"
                );
            }
        }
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
        r.inner_height = 5.0001;
        assert!(matches!(r.check(), Err(CheckError::OffGrid { .. })));
        r.inner_height = 5.005;
        assert!(r.check().is_ok());
        let mut r = ring();
        r.kit = "nokit".into();
        assert!(matches!(r.check(), Err(CheckError::Kit { .. })));
    }

    #[test]
    fn net_must_name_a_port_and_a_file() {
        for net in ["D", "G", "S", "", "1B", "a/b", "B-1", "VSS "] {
            let mut r = ring();
            r.net = net.to_string();
            assert!(
                matches!(
                    r.check_standalone(),
                    Err(CheckError::Refused { name: "net", .. })
                ),
                "{net:?}"
            );
        }
        for net in ["B", "VSS_1", "Dr"] {
            let mut r = ring();
            r.net = net.to_string();
            assert!(r.check_standalone().is_ok(), "{net}");
        }
        let mut r = ring();
        r.net = "B".to_string();
        assert_eq!(r.name(), "ring_p_4000x5000_w300_netB");
    }

    #[test]
    fn drawn_ring_encloses_its_box() {
        let cell = ring().cell().unwrap();
        assert_eq!(cell.name, "ring_p_4000x5000_w300");
        let bbox = cell.bbox().unwrap();
        let outline = ring().outline().unwrap();
        assert_eq!((bbox.x0, bbox.y0), (0, 0));
        assert_eq!(
            (bbox.width(), bbox.height()),
            (outline.width(), outline.height())
        );
        assert_eq!(cell.port_names(), vec!["D", "G", "S", "SUB"]);
    }

    #[test]
    fn ring_net_is_the_bulk_of_its_device() {
        for (kind, model, length, net) in [
            (RingKind::Substrate, "sg13_hv_nmos", "0.6u", "SUB"),
            (RingKind::Well, "sg13_hv_pmos", "0.5u", "WELL"),
        ] {
            let cell = GuardRing::new(kind, 8.0, 5.0, 0.5).cell().unwrap();
            assert_eq!(cell.devices.len(), 1);
            let device = &cell.devices[0];
            assert_eq!(device.model, model);
            assert_eq!(device.terminals, vec!["D", "G", "S", net]);
            assert!(device
                .params
                .contains(&("w".to_string(), "0.3u".to_string())));
            assert!(device
                .params
                .contains(&("l".to_string(), length.to_string())));
        }
    }

    /// True when the rectangles cover every point between `inner` and `outer`.
    fn covers_frame(rects: &[Rect], outer: Rect, inner: Rect) -> bool {
        let edges = |low: fn(&Rect) -> Nm, high: fn(&Rect) -> Nm| {
            let mut edges: Vec<Nm> = rects
                .iter()
                .chain([&outer, &inner])
                .flat_map(|r| [low(r), high(r)])
                .collect();
            edges.sort_unstable();
            edges.dedup();
            edges
        };
        let xs = edges(|r| r.x0, |r| r.x1);
        let ys = edges(|r| r.y0, |r| r.y1);
        for x in xs.windows(2) {
            for y in ys.windows(2) {
                let piece = Rect::new(x[0], y[0], x[1], y[1]);
                let in_frame = outer.contains(&piece) && !inner.overlaps(&piece);
                if in_frame && !rects.iter().any(|r| r.contains(&piece)) {
                    return false;
                }
            }
        }
        true
    }

    #[test]
    fn frame_with_a_gap_is_not_covered() {
        let inner = Rect::new(0, 0, 2000, 1000);
        let outer = inner.grow(300);
        let sides = [
            Rect::new(-300, -300, 2300, 0),
            Rect::new(-300, 1000, 2300, 1300),
            Rect::new(-300, 0, 0, 1000),
            Rect::new(2000, 0, 2300, 1000),
        ];
        assert!(covers_frame(&sides, outer, inner));
        let mut gap = sides;
        gap[3].y1 -= rules::GRID;
        assert!(!covers_frame(&gap, outer, inner));
        assert!(!covers_frame(&sides[..3], outer, inner));
    }

    /// LVS sees a ring only as a net, which a gap in one layer leaves whole while the other
    /// layers still join, so each ring of the sweep is drawn alone and read back: Metal1 and
    /// Activ over the whole frame, every contact on both.
    #[test]
    fn sweep_rings_are_closed() {
        use pemrf_layout::gds;
        let dir = tempfile::tempdir().unwrap();
        for primitive in crate::sweep() {
            let crate::Primitive::GuardRing(ring) = primitive else {
                continue;
            };
            let mut cell = Cell::new(ring.name());
            ring.draw_at(&mut cell, 0, 0).unwrap();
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
            let inner = Rect::new(
                0,
                0,
                (ring.inner_width * 1000.0).round() as Nm,
                (ring.inner_height * 1000.0).round() as Nm,
            );
            let outer = inner.grow((ring.ring_width * 1000.0).round() as Nm);
            assert!(covers_frame(&metal, outer, inner), "{}: Metal1", cell.name);
            assert!(covers_frame(&activ, outer, inner), "{}: Activ", cell.name);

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
