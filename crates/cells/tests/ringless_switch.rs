use std::fs;
use std::path::Path;

use pemrf_cells::ring_check::{self, RingReport};
use pemrf_cells::{CheckError, GuardRing, Primitive, RingKind, Switch};
use pemrf_layout::{gds, Cell, Instance, Library, Nm, Orientation, Point, Rect};
use pemrf_sg13g2::layers;
use serde::Deserialize;

/// Space between the switch and the block's ring, more than TGO.b, M1.e and pSD.d ask for.
const CLEARANCE: Nm = 500;
const RING_WIDTH: f64 = 0.5;

/// Off the origin, so that the check sees the part through its placement.
const AT: Point = Point::new(12_000, 7_000);

#[derive(Deserialize)]
struct Cases {
    case: Vec<Case>,
}

#[derive(Deserialize)]
struct Case {
    name: String,
    fingers: u32,
    finger_width: f64,
    length: f64,
    strap_top: u32,
    bus_width: f64,
}

impl Case {
    fn switch(&self) -> Switch {
        Switch {
            strap_top: self.strap_top,
            bus_width: self.bus_width,
            ring_width: None,
            ..Switch::new(self.finger_width, self.fingers, self.length)
        }
    }

    fn part(&self) -> Cell {
        self.switch()
            .cell()
            .unwrap_or_else(|e| panic!("{}: {e}", self.name))
    }
}

fn cases() -> Vec<Case> {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/switch/ringless.toml");
    let text =
        fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
    let cases: Cases =
        toml::from_str(&text).unwrap_or_else(|e| panic!("cannot parse {}: {e}", path.display()));
    assert_eq!(
        cases.case.len(),
        5,
        "{} must hold the five sets",
        path.display()
    );
    cases.case
}

fn micrometres(nm: Nm) -> f64 {
    nm as f64 / 1000.0
}

fn substrate_ring(inner: Rect) -> GuardRing {
    GuardRing::new(
        RingKind::Substrate,
        micrometres(inner.width()),
        micrometres(inner.height()),
        RING_WIDTH,
    )
}

/// Channels of the part placed at `at`, as the ring check reports them.
fn gates(part: &Cell, at: Point) -> Vec<Rect> {
    let rects = |layer| -> Vec<Rect> {
        part.shapes_on(layer)
            .filter_map(|shape| shape.geometry.bbox())
            .collect()
    };
    let activ = rects(layers::ACTIV);
    let mut gates: Vec<Rect> = rects(layers::GATPOLY)
        .iter()
        .flat_map(|poly| {
            activ.iter().filter(|a| a.overlaps(poly)).map(|a| {
                Rect::new(
                    poly.x0.max(a.x0),
                    poly.y0.max(a.y0),
                    poly.x1.min(a.x1),
                    poly.y1.min(a.y1),
                )
            })
        })
        .map(|gate| gate.shift(at.x, at.y))
        .collect();
    gates.sort();
    gates
}

/// Writes a block holding the part at `at` and substrate rings around the given inner boxes.
fn check_block(name: &str, part: &Cell, at: Point, rings: &[Rect]) -> RingReport {
    let mut block = Cell::new(name);
    block.instances.push(Instance {
        name: "X0".to_string(),
        cell: part.name.clone(),
        at,
        orientation: Orientation::R0,
        connections: Vec::new(),
    });
    for inner in rings {
        substrate_ring(*inner)
            .draw_at(&mut block, inner.x0, inner.y0)
            .unwrap_or_else(|e| panic!("{name}: {e}"));
    }

    let mut library = Library::new("ringless_switch");
    library.add(part.clone());
    library.add(block);
    let dir = tempfile::tempdir().unwrap();
    let path = dir.path().join(format!("{name}.gds"));
    gds::write(&library, name, &path).unwrap();
    ring_check::check_file(&path).unwrap_or_else(|e| panic!("{name}: {e}"))
}

fn assert_open_gates(report: &RingReport, expected: &[Rect]) {
    assert!(!report.passed(), "{report}");
    let open: Vec<Rect> = report.unenclosed().map(|d| d.gate).collect();
    assert_eq!(open, expected, "{report}");
    assert_eq!(report.devices.len(), expected.len(), "{report}");
    let named = report
        .to_string()
        .matches("is not inside a closed substrate-tap ring")
        .count();
    assert_eq!(named, expected.len(), "{report}");
}

#[test]
fn ringless_switch_is_a_part() {
    for case in cases() {
        let switch = case.switch();
        assert_eq!(switch.name(), case.name);
        assert_eq!(switch.check(), Ok(()), "{}", case.name);
        let refused = Err(CheckError::PartOfBlock {
            cell: case.name.clone(),
        });
        assert_eq!(switch.check_standalone(), refused);
        assert_eq!(Primitive::Switch(switch.clone()).check(), refused);
        assert!(!switch.declares_ring(), "{}", case.name);
    }
}

#[test]
fn block_without_ring_fails() {
    for case in cases() {
        let part = case.part();
        let expected = gates(&part, AT);
        assert_eq!(expected.len(), case.fingers as usize, "{}", case.name);

        let report = check_block(&format!("{}_bare", case.name), &part, AT, &[]);
        assert_open_gates(&report, &expected);
    }
}

#[test]
fn block_ring_encloses_switch() {
    for case in cases() {
        let part = case.part();
        let inner = part.bbox().unwrap().shift(AT.x, AT.y).grow(CLEARANCE);

        let report = check_block(&format!("{}_ringed", case.name), &part, AT, &[inner]);
        assert!(report.passed(), "{}: {report}", case.name);
        let enclosed: Vec<Rect> = report.devices.iter().map(|d| d.gate).collect();
        assert_eq!(enclosed, gates(&part, AT), "{}", case.name);
    }
}

#[test]
fn ring_beside_switch_fails() {
    for case in cases() {
        let part = case.part();
        let bbox = part.bbox().unwrap().shift(AT.x, AT.y);

        // an empty ring of the same size, its outer edge a clearance to the right of the part
        let size = bbox.grow(CLEARANCE);
        let outline = substrate_ring(size).outline().unwrap();
        let x = bbox.x1 + CLEARANCE - outline.x0;
        let inner = Rect::new(x, size.y0, x + size.width(), size.y1);

        let report = check_block(&format!("{}_beside", case.name), &part, AT, &[inner]);
        assert_open_gates(&report, &gates(&part, AT));
    }
}
