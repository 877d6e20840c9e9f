use pemrf_layout::{um, Cell, Device, Direction, Nm, PortUse, Rect};
use pemrf_sg13g2::{layers, rules, KIT};

use crate::check::{self, CheckError};
use crate::draw;
use crate::guard_ring::{self, GuardRing, RingKind};

/// Metal1 gate bus height and gate feed width.
const GATE_BUS: Nm = 400;
const GATE_FEED: Nm = 400;

// the ratings are the tighter bound, so a length that meets them also meets Gat.a3 and Gat.a4
const _: () = assert!(rules::HVNMOS_L_RATED >= rules::GAT_A3);
const _: () = assert!(rules::HVPMOS_L_RATED >= rules::GAT_A4);

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    /// sg13_hv_nmos in a p+ substrate ring
    Nmos,
    /// sg13_hv_pmos in an n+ well ring, whose NWell is the device's bulk
    Pmos,
}

/// The kit's device name and ranges for one polarity, with the sources of each bound.
pub(crate) struct Device3v3 {
    pub model: &'static str,
    pub finger_width_max: Nm,
    pub finger_width_source: &'static str,
    pub fingers_max: u32,
    pub fingers_source: &'static str,
    pub rated_length: Nm,
    pub rating: &'static str,
    pub length_max: Nm,
    pub length_source: &'static str,
    pub ring: RingKind,
}

impl Polarity {
    pub(crate) fn device(self) -> Device3v3 {
        match self {
            Polarity::Nmos => Device3v3 {
                model: "sg13_hv_nmos",
                finger_width_max: rules::HVNMOS_FINGER_W_MAX,
                finger_width_source: "the kit's maximum sg13_hv_nmos finger",
                fingers_max: rules::HVNMOS_NG_MAX,
                fingers_source: "the kit's sg13_hv_nmos gate count",
                rated_length: rules::HVNMOS_L_RATED,
                rating:
                    "SG13G2 Process Specification, HV-NMOS: VGS of 3.3 V needs L of 0.6 um or more",
                length_max: rules::HVNMOS_L_MAX,
                length_source: "the kit's maximum sg13_hv_nmos length",
                ring: RingKind::Substrate,
            },
            Polarity::Pmos => Device3v3 {
                model: "sg13_hv_pmos",
                finger_width_max: rules::HVPMOS_FINGER_W_MAX,
                finger_width_source: "the kit's maximum sg13_hv_pmos finger",
                fingers_max: rules::HVPMOS_NG_MAX,
                fingers_source: "the kit's sg13_hv_pmos gate count",
                rated_length: rules::HVPMOS_L_RATED,
                rating:
                    "SG13G2 Process Specification, HV-PMOS: VGS of 3.3 V needs L of 0.5 um or more",
                length_max: rules::HVPMOS_L_MAX,
                length_source: "the kit's maximum sg13_hv_pmos length",
                ring: RingKind::Well,
            },
        }
    }

    pub fn model(self) -> &'static str {
        self.device().model
    }

    /// The shortest gate length that the 3.3 V rating allows.
    pub fn rated_length(self) -> Nm {
        self.device().rated_length
    }

    /// The ring that ties the device's bulk.
    pub fn ring(self) -> RingKind {
        self.device().ring
    }
}

/// The kit, then a finger width and gate length as nanometres: one contact across the
/// finger, the kit's device ranges and the 3.3 V rating of the polarity.
pub(crate) fn finger_and_length(
    kit: &str,
    polarity: Polarity,
    finger_width: f64,
    length: f64,
) -> Result<(Nm, Nm), CheckError> {
    let device = polarity.device();
    check::kit(kit)?;
    let finger_width = check::length("finger width", finger_width)?;
    let length = check::length("gate length", length)?;
    check::at_least(
        "finger width",
        finger_width,
        rules::CNT_A + 2 * rules::CNT_C,
        "Cnt.a and Cnt.c, the kit's minimum finger",
    )?;
    check::at_most(
        "finger width",
        finger_width,
        device.finger_width_max,
        device.finger_width_source,
    )?;
    check::at_least("gate length", length, device.rated_length, device.rating)?;
    check::at_most(
        "gate length",
        length,
        device.length_max,
        device.length_source,
    )?;
    Ok((finger_width, length))
}

/// A multi-finger sg13_hv_nmos or sg13_hv_pmos switch.
///
/// Sources and drains alternate between the gate fingers, starting and ending with a source
/// when the finger count is even. Each source and drain is strapped from Metal1 up to
/// `strap_top`, drains to a bus above the fingers and sources to a bus below. Every gate
/// finger runs into a GatPoly bus at both ends, each under a Metal1 bus, and the two Metal1
/// buses are joined at both sides.
#[derive(Clone, Debug, PartialEq)]
pub struct Switch {
    pub kit: String,
    pub polarity: Polarity,
    /// width of one finger, um
    pub finger_width: f64,
    pub fingers: u32,
    /// gate length, um
    pub length: f64,
    /// top metal of the drain and source straps: 2 (Metal2) to 5 (Metal5)
    pub strap_top: u32,
    /// height of the drain bus and of the source bus, um
    pub bus_width: f64,
    /// width of the guard ring around the switch, um. An NMOS switch without a ring is a
    /// part of a block, whose own substrate ring must surround it.
    pub ring_width: Option<f64>,
}

/// The ring width that the cell name leaves out.
const DEFAULT_RING_WIDTH: Nm = 500;

#[derive(Clone, Copy, Debug)]
struct Sizes {
    finger_width: Nm,
    length: Nm,
    fingers: Nm,
    top: usize,
    bus: Nm,
}

impl Switch {
    pub fn new(finger_width: f64, fingers: u32, length: f64) -> Self {
        Switch {
            kit: KIT.to_string(),
            polarity: Polarity::Nmos,
            finger_width,
            fingers,
            length,
            strap_top: 3,
            bus_width: 1.0,
            ring_width: Some(DEFAULT_RING_WIDTH as f64 / 1000.0),
        }
    }

    pub fn pmos(finger_width: f64, fingers: u32, length: f64) -> Self {
        Switch {
            polarity: Polarity::Pmos,
            ..Switch::new(finger_width, fingers, length)
        }
    }

    /// The parameters as nanometres, tested in a fixed order that reports the first failure.
    fn sizes(&self) -> Result<Sizes, CheckError> {
        let device = self.polarity.device();
        let (finger_width, length) =
            finger_and_length(&self.kit, self.polarity, self.finger_width, self.length)?;
        check::count_between(
            "finger count",
            self.fingers,
            1,
            device.fingers_max,
            device.fingers_source,
        )?;

        check::count_between("strap top metal", self.strap_top, 2, 5, "Metal2 to Metal5")?;
        let bus = check::length("bus width", self.bus_width)?;

        // one row of Via2 to Via4 with their endcaps
        check::at_least(
            "bus width",
            bus,
            rules::VN_A + 2 * rules::VN_C1,
            "Vn.a and Vn.c1",
        )?;
        if let Some(w) = self.ring_width {
            guard_ring::ring_width(w)?;
        }
        Ok(Sizes {
            finger_width,
            length,
            fingers: self.fingers as Nm,
            top: (self.strap_top - 1) as usize,
            bus,
        })
    }

    /// Checks the parameters. A ringless NMOS switch passes, as a part for a block's ring.
    pub fn check(&self) -> Result<(), CheckError> {
        self.sizes()?;
        if self.polarity == Polarity::Pmos && self.ring_width.is_none() {
            return Err(CheckError::Refused {
                name: "ring width",
                reason: "an sg13_hv_pmos switch needs its well ring, whose NWell is the \
                         device's bulk, so None is refused",
            });
        }
        Ok(())
    }

    /// Checks the switch as a cell of its own, which needs its ring for the substrate ties.
    pub fn check_standalone(&self) -> Result<(), CheckError> {
        self.check()?;
        if self.ring_width.is_none() {
            return Err(CheckError::PartOfBlock { cell: self.name() });
        }
        Ok(())
    }

    /// True when the guard-ring check must find the switch inside its own substrate ring.
    pub fn declares_ring(&self) -> bool {
        self.polarity == Polarity::Nmos && self.ring_width.is_some()
    }

    pub fn name(&self) -> String {
        let nm = |v: f64| (v * 1000.0).round() as Nm;
        let mut name = format!(
            "switch_f{}_w{}_l{}",
            self.fingers,
            nm(self.finger_width),
            nm(self.length)
        );
        if self.strap_top != 3 {
            name.push_str(&format!("_s{}", self.strap_top));
        }
        if nm(self.bus_width) != 1000 {
            name.push_str(&format!("_b{}", nm(self.bus_width)));
        }
        match self.ring_width.map(nm) {
            None => name.push_str("_noring"),
            Some(DEFAULT_RING_WIDTH) => {}
            Some(width) => name.push_str(&format!("_r{width}")),
        }
        if self.polarity == Polarity::Pmos {
            name.push_str("_pmos");
        }
        name
    }

    pub fn cell(&self) -> Result<Cell, CheckError> {
        self.check()?;

        // a ringless switch is a part, and its bulk is the block's substrate
        let bulk = if self.ring_width.is_some() {
            "B"
        } else {
            "sub!"
        };
        let (mut cell, clear) = self.bare(bulk)?;
        if let Some(ring_width) = self.ring_width {
            let mut ring = GuardRing::new(
                self.polarity.ring(),
                clear.width() as f64 / 1000.0,
                clear.height() as f64 / 1000.0,
                ring_width,
            );
            ring.net = bulk.to_string();
            ring.draw_at(&mut cell, clear.x0, clear.y0)?;
        }
        cell.normalise();
        Ok(cell)
    }

    /// The device without a ring, its bulk terminal on `bulk`, and the box around it that a
    /// ring must leave clear (TGO.b, M1.e and, for PMOS, pSD.d1).
    pub(crate) fn bare(&self, bulk: &str) -> Result<(Cell, Rect), CheckError> {
        let s = self.sizes()?;
        let mut cell = Cell::new(self.name());
        let w = s.finger_width;
        let l = s.length;
        let n = s.fingers;

        // fingers
        let sd = rules::CNT_A + 2 * rules::CNT_F;
        let pitch = sd + l;
        let xa = n * pitch + sd;
        cell.rect(layers::ACTIV, Rect::new(0, 0, xa, w));

        // source and drain strips; Metal1 is kept tall enough for one Via1
        let strip_height =
            (w - 2 * (rules::CNT_C - rules::M1_C1)).max(rules::V1_A + 2 * rules::V1_C1);
        let ys0 = ((w - strip_height) / 2).div_euclid(rules::GRID) * rules::GRID;
        let ys1 = ys0 + strip_height;

        // gate buses above and below
        let gate_top = Rect::new(
            -rules::M1_E - GATE_FEED,
            ys1 + rules::M1_E,
            xa + rules::M1_E + GATE_FEED,
            ys1 + rules::M1_E + GATE_BUS,
        );
        let gate_bottom = Rect::new(
            gate_top.x0,
            ys0 - rules::M1_E - GATE_BUS,
            gate_top.x1,
            ys0 - rules::M1_E,
        );
        let poly_inset = (GATE_BUS - rules::CNT_A) / 2 - rules::CNT_D;
        let poly_top = Rect::new(
            sd,
            gate_top.y0 + poly_inset,
            xa - sd,
            gate_top.y1 - poly_inset,
        );
        let poly_bottom = Rect::new(
            sd,
            gate_bottom.y0 + poly_inset,
            xa - sd,
            gate_bottom.y1 - poly_inset,
        );
        for j in 0..n {
            let x0 = j * pitch + sd;
            cell.rect(
                layers::GATPOLY,
                Rect::new(x0, poly_bottom.y0, x0 + l, poly_top.y1),
            );
        }
        for (bus, poly) in [(gate_top, poly_top), (gate_bottom, poly_bottom)] {
            cell.rect(layers::GATPOLY, poly);
            cell.rect(layers::METAL1, bus);
            draw::cuts(&mut cell, &draw::CONT, poly);
        }
        let feed_left = Rect::new(
            gate_top.x0,
            gate_bottom.y0,
            gate_top.x0 + GATE_FEED,
            gate_top.y1,
        );
        let feed_right = Rect::new(
            gate_top.x1 - GATE_FEED,
            gate_bottom.y0,
            gate_top.x1,
            gate_top.y1,
        );
        cell.rect(layers::METAL1, feed_left);
        cell.rect(layers::METAL1, feed_right);

        // drain and source buses beyond the gate buses
        let drain_bus = Rect::new(0, gate_top.y1, xa, gate_top.y1 + s.bus);
        let source_bus = Rect::new(0, gate_bottom.y0 - s.bus, xa, gate_bottom.y0);
        draw::stack(&mut cell, drain_bus, 1, s.top);
        draw::stack(&mut cell, source_bus, 1, s.top);

        // vias on the strips stop short of the buses so that they keep their spacing to the bus arrays
        let via_gap = rules::VN_B1 + rules::MN_C1;
        for i in 0..=n {
            let x0 = i * pitch;
            let region = Rect::new(x0, 0, x0 + sd, w);
            draw::cuts(&mut cell, &draw::CONT, region);
            let m1 = Rect::new(x0, ys0, x0 + sd, ys1);
            cell.rect(layers::METAL1, m1);
            draw::cuts(&mut cell, &draw::via(0), m1);

            let is_drain = i % 2 == 1;
            let (strap, vias) = if is_drain {
                (
                    Rect::new(x0, ys0, x0 + sd, drain_bus.y1),
                    Rect::new(x0, ys0, x0 + sd, drain_bus.y0 - via_gap),
                )
            } else {
                (
                    Rect::new(x0, source_bus.y0, x0 + sd, ys1),
                    Rect::new(x0, source_bus.y1 + via_gap, x0 + sd, ys1),
                )
            };
            for level in 1..=s.top {
                cell.rect(layers::METALS[level].drawing, strap);
                if level < s.top {
                    draw::cuts(&mut cell, &draw::via(level), vias);
                }
            }
        }

        // thick gate oxide over every gate and its bus
        let gates = Rect::new(0, poly_bottom.y0, xa, poly_top.y1);
        let tgo = gates.grow(rules::TGO_C.max(rules::TGO_A));
        cell.rect(layers::THICKGATEOX, tgo);

        let strap_metal = layers::METALS[s.top];
        cell.port(
            "D",
            strap_metal,
            drain_bus,
            Direction::InOut,
            PortUse::Signal,
        );
        cell.port(
            "G",
            layers::METAL1_C,
            feed_left,
            Direction::Input,
            PortUse::Signal,
        );
        cell.port(
            "G",
            layers::METAL1_C,
            feed_right,
            Direction::Input,
            PortUse::Signal,
        );
        cell.port(
            "S",
            strap_metal,
            source_bus,
            Direction::InOut,
            PortUse::Signal,
        );

        // the ring keeps clear of everything drawn, and of the thick oxide by TGO.b
        let mut clear = cell
            .bbox()
            .expect("the switch has shapes")
            .union(&tgo.grow(rules::TGO_B));

        // p+ implant over every gate and its bus, with pSD.i1 beyond the gates
        if self.polarity == Polarity::Pmos {
            let implant = gates.grow(rules::PSD_I1.max(rules::PSD_C));
            cell.rect(layers::PSD, implant);
            clear = clear.union(&implant.grow(rules::PSD_D1));
        }
        let metal1 = cell
            .shapes_on(layers::METAL1)
            .filter_map(|shape| shape.geometry.bbox())
            .reduce(|a, b| a.union(&b))
            .expect("the switch has Metal1");
        clear = clear.union(&metal1.grow(rules::M1_E));

        cell.device(Device {
            name: "M1".to_string(),
            model: self.polarity.model().to_string(),
            terminals: vec!["D".into(), "G".into(), "S".into(), bulk.into()],
            params: vec![
                ("w".into(), format!("{}u", um(w * n))),
                ("l".into(), format!("{}u", um(l))),
                ("ng".into(), n.to_string()),
            ],
        });
        Ok((cell, clear))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn stage() -> Switch {
        Switch::new(10.0, 32, 0.6)
    }

    #[test]
    fn stage_switch_passes() {
        assert!(stage().check().is_ok());
        assert_eq!(stage().name(), "switch_f32_w10000_l600");
    }

    #[test]
    fn length_at_the_rating() {
        for (mut s, below, rated, section) in [
            (stage(), 0.595, 0.6, "HV-NMOS"),
            (Switch::pmos(5.0, 8, 0.5), 0.495, 0.5, "HV-PMOS"),
        ] {
            s.length = below;
            let err = s.check().unwrap_err();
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
            s.length = rated;
            assert!(s.check().is_ok());
            s.length = 10.0;
            assert!(s.check().is_ok());
            s.length = 10.005;
            assert!(matches!(
                s.check(),
                Err(CheckError::AboveMax {
                    name: "gate length",
                    ..
                })
            ));
        }
    }

    #[test]
    fn ringless_nmos_is_a_part_and_pmos_keeps_its_ring() {
        let mut s = stage();
        s.ring_width = None;
        assert!(s.check().is_ok());
        assert!(!s.declares_ring());
        assert_eq!(
            s.check_standalone(),
            Err(CheckError::PartOfBlock {
                cell: "switch_f32_w10000_l600_noring".into()
            })
        );
        let cell = s.cell().unwrap();
        assert_eq!(cell.port_names(), vec!["D", "G", "S"]);
        assert_eq!(cell.devices[0].terminals[3], "sub!");

        let mut p = Switch::pmos(0.3, 1, 0.5);
        p.ring_width = None;
        assert!(matches!(
            p.check(),
            Err(CheckError::Refused {
                name: "ring width",
                ..
            })
        ));
        assert!(p.cell().is_err());
    }

    #[test]
    fn pmos_sits_in_its_well() {
        let s = Switch::pmos(0.3, 1, 0.5);
        assert!(s.check_standalone().is_ok());
        assert!(!s.declares_ring());
        let cell = s.cell().unwrap();
        assert_eq!(cell.devices[0].model, "sg13_hv_pmos");
        assert_eq!(cell.devices[0].terminals, vec!["D", "G", "S", "B"]);
        let bbox = |layer| {
            cell.shapes_on(layer)
                .filter_map(|shape| shape.geometry.bbox())
                .reduce(|a, b| a.union(&b))
                .unwrap()
        };
        // the device's Activ is drawn first, ahead of the ring's sides
        let activ = cell
            .shapes_on(layers::ACTIV)
            .next()
            .unwrap()
            .geometry
            .bbox()
            .unwrap();
        let implant = bbox(layers::PSD);
        let well = bbox(layers::NWELL);
        assert!(implant.contains(&activ.grow(rules::PSD_C)));
        assert!(well.contains(&implant));
        assert!(Switch::new(0.3, 1, 0.6)
            .cell()
            .unwrap()
            .shapes_on(layers::NWELL)
            .next()
            .is_none());
    }

    #[test]
    fn name_carries_ring_width_and_polarity() {
        let mut s = stage();
        s.ring_width = Some(0.505);
        assert_eq!(s.name(), "switch_f32_w10000_l600_r505");
        s.ring_width = Some(0.5);
        assert_eq!(s.name(), "switch_f32_w10000_l600");
        s.polarity = Polarity::Pmos;
        assert_eq!(s.name(), "switch_f32_w10000_l600_pmos");
        s.ring_width = None;
        assert_eq!(s.name(), "switch_f32_w10000_l600_noring_pmos");
    }

    #[test]
    fn finger_width_limits() {
        let mut s = stage();
        s.finger_width = 0.295;
        assert!(matches!(
            s.check(),
            Err(CheckError::BelowMin {
                name: "finger width",
                ..
            })
        ));
        s.finger_width = 0.3;
        assert!(s.check().is_ok());
        s.finger_width = 10.005;
        assert!(matches!(
            s.check(),
            Err(CheckError::AboveMax {
                name: "finger width",
                ..
            })
        ));
    }

    #[test]
    fn finger_count_limits() {
        let mut s = stage();
        s.fingers = 0;
        assert!(matches!(
            s.check(),
            Err(CheckError::BelowMin {
                name: "finger count",
                ..
            })
        ));
        s.fingers = 1;
        assert!(s.check().is_ok());
        s.fingers = 100;
        assert!(s.check().is_ok());
        s.fingers = 101;
        assert!(matches!(
            s.check(),
            Err(CheckError::AboveMax {
                name: "finger count",
                ..
            })
        ));
    }

    #[test]
    fn grid_nan_negative_and_kit() {
        let mut s = stage();
        s.length = 0.6025;
        assert!(matches!(s.check(), Err(CheckError::OffGrid { .. })));
        s.length = 0.605;
        assert!(s.check().is_ok());
        let mut s = stage();
        s.finger_width = f64::NAN;
        assert!(matches!(s.check(), Err(CheckError::NotFinite { .. })));
        let mut s = stage();
        s.length = -0.6;
        assert!(matches!(s.check(), Err(CheckError::Negative { .. })));
        let mut s = stage();
        s.kit = "nokit".into();
        assert!(matches!(s.check(), Err(CheckError::Kit { .. })));
    }

    #[test]
    fn strap_metal_limits() {
        let mut s = stage();
        s.strap_top = 1;
        assert!(matches!(s.check(), Err(CheckError::BelowMin { .. })));
        s.strap_top = 6;
        assert!(matches!(s.check(), Err(CheckError::AboveMax { .. })));
        s.strap_top = 5;
        assert!(s.check().is_ok());
    }

    #[test]
    fn ring_width_limits() {
        let mut s = stage();
        s.ring_width = Some(0.295);
        assert!(matches!(
            s.check(),
            Err(CheckError::BelowMin {
                name: "ring width",
                ..
            })
        ));
        s.ring_width = Some(0.3);
        assert!(s.check().is_ok());
    }

    #[test]
    fn bus_width_limits() {
        let mut s = stage();
        s.bus_width = 0.285;
        assert!(matches!(
            s.check(),
            Err(CheckError::BelowMin {
                name: "bus width",
                ..
            })
        ));
        s.bus_width = 0.29;
        assert!(s.check().is_ok());
        s.bus_width = 3.0;
        assert_eq!(s.name(), "switch_f32_w10000_l600_b3000");
        s.bus_width = f64::NAN;
        assert!(matches!(s.check(), Err(CheckError::NotFinite { .. })));
    }

    #[test]
    fn drawing_checks_first() {
        let mut s = stage();
        s.length = 0.45;
        assert!(s.cell().is_err());
    }

    #[test]
    fn netlist_is_one_device_of_the_total_width() {
        let cell = stage().cell().unwrap();
        assert_eq!(cell.port_names(), vec!["D", "G", "S", "B"]);
        assert_eq!(cell.devices.len(), 1);
        let d = &cell.devices[0];
        assert_eq!(d.terminals, vec!["D", "G", "S", "B"]);
        assert_eq!(
            d.params,
            vec![
                ("w".to_string(), "320u".to_string()),
                ("l".to_string(), "0.6u".to_string()),
                ("ng".to_string(), "32".to_string())
            ]
        );
    }

    #[test]
    fn every_shape_is_on_the_grid() {
        for s in [
            stage(),
            Switch::new(0.3, 1, 0.6),
            Switch::new(2.345, 3, 1.005),
        ] {
            let cell = s.cell().unwrap();
            for shape in &cell.shapes {
                let r = shape.geometry.bbox().unwrap();
                for v in [r.x0, r.y0, r.x1, r.y1] {
                    assert_eq!(v % rules::GRID, 0, "{} {:?} {r}", s.name(), shape.layer);
                }
            }
        }
    }
}
