use pemrf_layout::{um, Cell, Device, Direction, Nm, Point, PortUse, Rect};
use pemrf_sg13g2::layers::{self, Metal};
use pemrf_sg13g2::rules;

use super::geometry::{
    conductor, half_side, joints, octagon, snap_down, winding, Geometry, Line, Spiral,
    GATPOLY_NOFILL_GAP, SHIELD_SLOT, SHIELD_STRIP,
};
use super::metals::Stack;
use crate::check::CheckError;
use crate::draw;

/// Space from the marker to the open p+ tap ring, and the ring's width.
const RING_SPACE: Nm = 1_000;
const RING_WIDTH: Nm = 1_000;
/// The ring is left open at one corner, so that it is no shorted turn around the spiral.
const RING_GAP: Nm = 2_000;

/// Half gap left on each side of the diagonals where the shield's sectors meet.
const SHIELD_SECTOR_GAP: Nm = 500;

/// How far the IND pin shapes reach into and out of the marker across its edge.
const IND_PIN_REACH: Nm = 1_000;

/// Lines of the winding: the right flat of turn k, and its bottom flat.
fn right_flat(turn: Nm) -> usize {
    2 + 8 * turn as usize
}

fn bottom_flat(turn: Nm) -> usize {
    8 + 8 * turn as usize
}

/// A place where a metal of the winding stops and starts again: the line it lies on, and the
/// caps that end the piece before it and start the piece after it.
#[derive(Clone, Copy, Debug)]
struct Break {
    line: usize,
    end: Line,
    start: Line,
}

/// The y range of the TopMetal2 cut on a right flat, exactly one spacing long.
fn cut_span(g: &Geometry) -> (Nm, Nm) {
    let low = -snap_down(g.spacing / 2);
    (low, low + g.spacing)
}

/// The TopMetal2 cuts, one on the right flat of every turn but the innermost, so that the
/// kit's LVS deck counts one TopMetal2 piece for each turn.
fn turn_cuts(g: &Geometry) -> Vec<Break> {
    let (low, high) = cut_span(g);
    (0..g.turns - 1)
        .map(|turn| Break {
            line: right_flat(turn),
            end: Line::Horizontal(low, 1),
            start: Line::Horizontal(high, 1),
        })
        .collect()
}

/// The x range that a two-metal winding clears of TopMetal1 where the underpass crosses it.
fn crossing_span(g: &Geometry) -> (Nm, Nm) {
    let x1 = g.inner_end();
    (x1 - g.width - rules::TM1_B, x1 + rules::TM1_B)
}

/// The gaps in a two-metal winding's TopMetal1 around the underpass, one on the bottom flat of
/// every turn that it crosses.
fn crossings(g: &Geometry) -> Vec<Break> {
    let (left, right) = crossing_span(g);
    (0..g.turns - 1)
        .map(|turn| Break {
            line: bottom_flat(turn),
            end: Line::Vertical(left, 1),
            start: Line::Vertical(right, 1),
        })
        .collect()
}

/// The winding cut into pieces at `breaks`, which follow the winding's order.
fn pieces(g: &Geometry, breaks: &[Break]) -> Vec<Vec<Point>> {
    let (lines, start, end) = winding(g, g.lead_end());
    let (w, dw) = (g.width, g.diagonal_width());
    let mut all = Vec::new();
    let (mut first, mut cap) = (0, start);
    for b in breaks {
        all.push(conductor(&lines[first..=b.line], cap, b.end, w, dw));
        (first, cap) = (b.line, b.start);
    }
    all.push(conductor(&lines[first..], cap, end, w, dw));
    all
}

/// The rectangles of the flat sides, split where a metal of the winding stops.
fn flats(g: &Geometry, breaks: &[Break]) -> Vec<Rect> {
    let (lines, start, end) = winding(g, g.lead_end());
    let w = g.width;
    let ends = joints(&lines, start, end);
    let mut rects = Vec::new();
    for (i, line) in lines.iter().enumerate() {
        let (a, b) = (ends[i], ends[i + 1]);
        let r = match *line {
            Line::Horizontal(y, s) => Rect::new(a.x, y, b.x, y - s * w),
            Line::Vertical(x, s) => Rect::new(x, a.y, x + s * w, b.y),
            _ => continue,
        };
        match breaks.iter().find(|b| b.line == i) {
            Some(Break {
                end: Line::Horizontal(low, _),
                start: Line::Horizontal(high, _),
                ..
            }) => {
                rects.push(Rect::new(r.x0, r.y0, r.x1, *low));
                rects.push(Rect::new(r.x0, *high, r.x1, r.y1));
            }
            Some(Break {
                end: Line::Vertical(left, _),
                start: Line::Vertical(right, _),
                ..
            }) => {
                rects.push(Rect::new(r.x0, r.y0, *left, r.y1));
                rects.push(Rect::new(*right, r.y0, r.x1, r.y1));
            }
            _ => rects.push(r),
        }
    }

    // a flat that a break ends at its joint leaves an empty piece
    rects.retain(|r| r.width() > 0 && r.height() > 0);
    rects
}

/// The layers that the kit's LVS deck cuts out of an inductor's core in plan view.
pub const CORE_CUTS: [(&str, i16, i16); 18] = [
    ("Activ", 1, 0),
    ("Activ.mask", 1, 20),
    ("Activ.filler", 1, 22),
    ("GatPoly", 5, 0),
    ("GatPoly.filler", 5, 22),
    ("nSD", 7, 0),
    ("RES", 24, 0),
    ("SalBlock", 28, 0),
    ("NBuLay", 32, 0),
    ("EmWind", 33, 0),
    ("MIM", 36, 0),
    ("Substrate", 40, 0),
    ("ThickGateOx", 44, 0),
    ("Recog.esd", 99, 30),
    ("Recog.diode", 99, 31),
    ("EXTBlock", 111, 0),
    ("PolyRes", 128, 0),
    ("EmWiHV", 156, 0),
];

/// Refuses a cell that holds a layer of `CORE_CUTS` inside the octagon of half width
/// `marker` across flats, centred on `centre`.
///
/// The deck removes such an area from the winding in plan view, which can split it so that no
/// piece reaches both ports. Each shape is judged by its bounding box, which may refuse a
/// polygon that only comes near the marker.
pub fn refuse_core_cuts(cell: &Cell, centre: Point, marker: Nm) -> Result<(), CheckError> {
    let corner = marker + half_side(marker);
    for shape in &cell.shapes {
        let (number, datatype) = (shape.layer.layer, shape.layer.datatype);
        let Some(&(name, ..)) = CORE_CUTS
            .iter()
            .find(|(_, l, d)| *l == number && *d == datatype)
        else {
            continue;
        };
        let Some(r) = shape.geometry.bbox() else {
            continue;
        };
        let r = r.shift(-centre.x, -centre.y);
        let nearest = |low: Nm, high: Nm| {
            if low < 0 && high > 0 {
                0
            } else {
                low.abs().min(high.abs())
            }
        };
        let overlaps = r.x0 < marker && r.x1 > -marker && r.y0 < marker && r.y1 > -marker;
        if overlaps && nearest(r.x0, r.x1) + nearest(r.y0, r.y1) < corner {
            return Err(CheckError::CoreCut {
                layer: name,
                at: format!("{r}"),
            });
        }
    }
    Ok(())
}

impl Spiral {
    /// The device line of the kit's inductor2 with the project's own parameters after it.
    pub fn device(&self) -> Result<Device, CheckError> {
        let g = self.geometry()?;
        Ok(Device {
            name: "L1".to_string(),
            model: "inductor2".to_string(),
            terminals: vec!["LA".into(), "LB".into(), "SUB".into()],
            params: vec![
                ("w".into(), format!("{}u", um(g.width))),
                ("s".into(), format!("{}u", um(g.spacing))),
                ("d".into(), format!("{}u", um(g.inner_diameter))),
                ("nr_r".into(), g.turns.to_string()),
                (
                    "tm1".into(),
                    match self.stack {
                        Stack::TopMetal2 => "0",
                        Stack::TopMetal2TopMetal1 => "1",
                    }
                    .into(),
                ),
                ("underpass".into(), (self.underpass.index() + 1).to_string()),
                ("shield".into(), (self.shield as u8).to_string()),
            ],
        })
    }

    pub fn cell(&self) -> Result<Cell, CheckError> {
        let g = self.geometry()?;
        let mut cell = Cell::new(self.name());
        let w = g.width;
        let top_via = draw::via(Metal::TopMetal1.index());
        let cuts = turn_cuts(&g);

        // winding, cut once per turn on TopMetal2
        for piece in pieces(&g, &cuts) {
            cell.polygon(layers::TOPMETAL2, piece);
        }
        match self.stack {
            // each cut bridged on TopMetal1
            Stack::TopMetal2 => {
                let (low, high) = cut_span(&g);
                for turn in 0..g.turns - 1 {
                    let x = g.inner_edge(turn);
                    cell.rect(layers::TOPMETAL1, Rect::new(x, low - w, x + w, high + w));
                    draw::cuts(&mut cell, &top_via, Rect::new(x, low - w, x + w, low));
                    draw::cuts(&mut cell, &top_via, Rect::new(x, high, x + w, high + w));
                }
            }

            // TopMetal1 under the whole winding, cleared around the underpass
            Stack::TopMetal2TopMetal1 => {
                let clear = crossings(&g);
                for piece in pieces(&g, &clear) {
                    cell.polygon(layers::TOPMETAL1, piece);
                }
                let mut breaks = clear;
                breaks.extend(cuts.iter().copied());
                for flat in flats(&g, &breaks) {
                    draw::cuts(&mut cell, &top_via, flat);
                }
            }
        }

        // underpass on TopMetal1 from the inner end to LB outside the marker
        let last = g.inner_edge(g.turns - 1);
        let x1 = g.inner_end();
        let landing = Rect::new(x1 - w, -last - w, x1, -last);
        let lb = Rect::new(x1 - w, g.lead_end(), x1, -g.marker());
        cell.rect(
            layers::TOPMETAL1,
            Rect::new(x1 - w, g.lead_end(), x1, -last),
        );
        if self.stack == Stack::TopMetal2 {
            draw::cuts(&mut cell, &top_via, landing);
        }
        cell.rect(layers::TOPMETAL2, lb);
        draw::cuts(&mut cell, &top_via, lb);
        let la = Rect::new(
            g.outer_lead(),
            g.lead_end(),
            g.outer_lead() + w,
            -g.marker(),
        );

        // marker, fill blocks and the well block over the keep-out
        let marker = octagon(g.marker());
        cell.polygon(layers::IND, marker.clone());
        cell.polygon(layers::PWELL_BLOCK, marker.clone());
        for layer in layers::FILL_BLOCKS {
            if layer == layers::GATPOLY_NOFILL {
                continue;
            }
            cell.polygon(layer, marker.clone());
        }

        // GFil.i limits a GatPoly:nofill shape to 400 um, so that block is drawn in quadrants
        for quadrant in quadrants(g.marker()) {
            cell.polygon(layers::GATPOLY_NOFILL, quadrant);
        }

        // device recognition by the kit's LVS deck
        cell.label(layers::TEXT, "inductor2", Point::new(0, 0));
        for (name, lead) in [("LA", la), ("LB", lb)] {
            let edge = -g.marker();
            let pin = Rect::new(lead.x0, edge - IND_PIN_REACH, lead.x1, edge + IND_PIN_REACH);
            cell.rect(layers::IND_PIN, pin);
            let middle = (lead.x0 + lead.x1) / 2;
            cell.label(
                layers::IND_TEXT,
                name,
                Point::new(middle, edge + IND_PIN_REACH / 2),
            );
        }

        // substrate tap ring and shield
        let ring_inner = g.marker() + RING_SPACE;
        let sides = tap_ring(&mut cell, ring_inner);
        if self.shield {
            shield(&mut cell, ring_inner);
        }
        refuse_core_cuts(&cell, Point::new(0, 0), g.marker())?;

        // net labels on the leads outside the marker
        cell.port(
            "LA",
            layers::TOPMETAL2_C,
            la,
            Direction::InOut,
            PortUse::Signal,
        );
        cell.port(
            "LB",
            layers::TOPMETAL2_C,
            lb,
            Direction::InOut,
            PortUse::Signal,
        );
        for side in sides {
            cell.port(
                "SUB",
                layers::METAL1_C,
                side,
                Direction::InOut,
                PortUse::Ground,
            );
        }
        cell.device(self.device()?);
        cell.normalise();
        Ok(cell)
    }
}

/// The four quarters of `octagon(half_width)`, apart by `GATPOLY_NOFILL_GAP`.
fn quadrants(half_width: Nm) -> Vec<Vec<Point>> {
    let h = half_width;
    let c = half_side(h);
    let e = GATPOLY_NOFILL_GAP / 2;
    let mut all = Vec::new();
    for (sx, sy) in [(1, 1), (-1, 1), (-1, -1), (1, -1)] {
        let mut quarter: Vec<Point> = [(e, e), (h, e), (h, c), (c, h), (e, h)]
            .iter()
            .map(|&(x, y)| Point::new(sx * x, sy * y))
            .collect();
        if sx * sy < 0 {
            quarter.reverse();
        }
        all.push(quarter);
    }
    all
}

/// Draws the square p+ tap ring whose inner edge lies at `inner` from the centre, open at the
/// top-right corner, and returns its Metal1 sides.
fn tap_ring(cell: &mut Cell, inner: Nm) -> Vec<Rect> {
    let outer = inner + RING_WIDTH;
    let sides = vec![
        Rect::new(-outer, -outer, outer, -inner),
        Rect::new(-outer, inner, outer - RING_WIDTH - RING_GAP, outer),
        Rect::new(-outer, -inner, -inner, inner),
        Rect::new(inner, -inner, outer, inner - RING_GAP),
    ];
    for side in &sides {
        cell.rect(layers::ACTIV, *side);
        cell.rect(layers::METAL1, *side);
        cell.rect(layers::PSD, side.grow(rules::PSD_C1));
    }

    // the side rows stop short of the corners to keep Cnt.b to the bottom and top rows
    draw::cuts(cell, &draw::CONT, sides[0]);
    draw::cuts(cell, &draw::CONT, sides[1]);
    for side in &sides[2..] {
        draw::cuts(cell, &draw::CONT, side.grow_xy(0, -rules::CNT_B));
    }
    sides
}

/// Metal1 strips from the ring inwards, in four sectors split by the diagonals, each strip
/// running across the turns above it.
fn shield(cell: &mut Cell, inner: Nm) {
    let pitch = SHIELD_STRIP + SHIELD_SLOT;
    let count = (2 * inner - SHIELD_SLOT) / pitch;
    let first = -inner + (2 * inner - (count * pitch - SHIELD_SLOT)) / 2;
    let first = snap_down(first);
    for i in 0..count {
        let a = first + i * pitch;
        let b = a + SHIELD_STRIP;
        let reach = a.abs().max(b.abs()) + SHIELD_SECTOR_GAP;
        if inner - reach < SHIELD_STRIP {
            continue;
        }
        let strips = [
            Rect::new(a, -inner, b, -reach),
            Rect::new(a, reach, b, inner),
            Rect::new(-inner, a, -reach, b),
            Rect::new(reach, a, inner, b),
        ];
        for strip in strips {
            cell.rect(layers::METAL1, strip);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spiral::fitted_inner_diameters;

    fn corners() -> Vec<Spiral> {
        let (smallest, largest) = fitted_inner_diameters();
        let mut all = Vec::new();
        for turns in 2..=6 {
            for (width, spacing) in [(8.0, 2.0), (20.0, 2.0), (8.0, 5.0), (20.0, 5.0)] {
                for diameter in [smallest, largest] {
                    for stack_kind in [Stack::TopMetal2, Stack::TopMetal2TopMetal1] {
                        let mut s = Spiral::new(turns, width, spacing, diameter as f64 / 1000.0);
                        s.stack = stack_kind;
                        if s.check().is_ok() {
                            all.push(s);
                        }
                    }
                }
            }
        }
        all
    }

    fn on_grid_and_octilinear(name: &str, points: &[Point]) {
        for (i, p) in points.iter().enumerate() {
            let q = points[(i + 1) % points.len()];
            assert!(
                p.x % rules::GRID == 0 && p.y % rules::GRID == 0,
                "{name}: {p:?}"
            );
            let (dx, dy) = ((q.x - p.x).abs(), (q.y - p.y).abs());
            assert!(dx == 0 || dy == 0 || dx == dy, "{name}: {p:?} to {q:?}");
            assert!(dx + dy > 0, "{name}: {p:?} twice");
        }
    }

    #[test]
    fn one_topmetal2_piece_for_each_turn() {
        for s in corners() {
            let g = s.geometry().unwrap();
            let all = pieces(&g, &turn_cuts(&g));
            assert_eq!(all.len() as Nm, g.turns, "{}", s.name());
            for piece in &all {
                on_grid_and_octilinear(&s.name(), piece);
            }
        }
    }

    #[test]
    fn bridges_and_clearances_lie_on_straight_flats() {
        for s in corners() {
            let g = s.geometry().unwrap();
            let (low, high) = cut_span(&g);
            assert_eq!(high - low, g.spacing);
            let (left, right) = crossing_span(&g);
            for turn in 0..g.turns - 1 {
                // the right flat's inner edge runs between y = -(k - r) and k - r
                let straight = g.diagonal(turn) - g.inner_edge(turn);
                assert!(high + g.width <= straight, "{} turn {turn}", s.name());
                assert!(low - g.width >= -straight, "{} turn {turn}", s.name());

                // the bottom flat meets the next turn's diagonal at x = k' - r
                let joint = g.diagonal(turn + 1) - g.inner_edge(turn);
                assert!(right <= joint, "{} turn {turn}", s.name());
                assert!(left >= -straight, "{} turn {turn}", s.name());
            }
            if s.stack == Stack::TopMetal2TopMetal1 {
                for piece in pieces(&g, &crossings(&g)) {
                    on_grid_and_octilinear(&s.name(), &piece);
                }
            }
        }
    }

    #[test]
    fn no_topvia2_in_a_cut_or_a_clearance() {
        for s in corners() {
            let g = s.geometry().unwrap();
            let cell = s.cell().unwrap();
            let bbox = cell.bbox().unwrap();
            // the cell is moved so that its box starts at the origin
            let centre = Point::new(bbox.x0 + (bbox.x1 - bbox.x0) / 2, 0);
            let shift_y = g.lead_end() - bbox.y0;
            let (low, high) = cut_span(&g);
            let (left, right) = crossing_span(&g);
            for via in cell.shapes_on(layers::TOPVIA2) {
                let r = via.geometry.bbox().unwrap().shift(-centre.x, shift_y);
                let on_cut_flat = (0..g.turns - 1)
                    .any(|k| r.x0 >= g.inner_edge(k) && r.x1 <= g.inner_edge(k) + g.width);
                assert!(
                    !(on_cut_flat && r.y1 > low && r.y0 < high),
                    "{}: {r}",
                    s.name()
                );
                let below = r.y1 <= -g.inner_edge(g.turns - 1) - g.width;
                let inside = r.y0 >= -g.marker();
                if s.stack == Stack::TopMetal2TopMetal1 && below && inside {
                    assert!(!(r.x1 > left && r.x0 < right), "{}: {r}", s.name());
                }
            }
        }
    }

    #[test]
    fn recognition_shapes_of_the_kit_deck() {
        let cell = Spiral::new(3, 20.0, 5.0, 200.0).cell().unwrap();
        let texts: Vec<(&str, &str)> = cell
            .labels
            .iter()
            .map(|l| (l.layer.name, l.text.as_str()))
            .collect();
        assert!(texts.contains(&("TEXT", "inductor2")));
        assert!(texts.contains(&("IND", "LA")) && texts.contains(&("IND", "LB")));
        assert_eq!(cell.shapes_on(layers::IND_PIN).count(), 2);
        assert_eq!(cell.devices[0].model, "inductor2");
    }

    #[test]
    fn core_cut_layers_inside_the_marker_are_refused() {
        let marker = 100_000;
        let corner = marker + half_side(marker);
        let centre = Point::new(7_000, -3_000);
        let at = |layer, r: Rect| {
            let mut cell = Cell::new("t");
            cell.rect(layer, r.shift(centre.x, centre.y));
            refuse_core_cuts(&cell, centre, marker)
        };

        // a square touching the top-right diagonal from outside, then 5 nm further in
        let touching = Rect::new(
            corner / 2,
            corner / 2,
            corner / 2 + 1_000,
            corner / 2 + 1_000,
        );
        assert!(at(layers::ACTIV, touching).is_ok());
        let past = touching.shift(-5, 0);
        assert!(matches!(
            at(layers::ACTIV, past),
            Err(CheckError::CoreCut { layer: "Activ", .. })
        ));
        assert!(matches!(
            at(layers::MIM, past),
            Err(CheckError::CoreCut { layer: "MIM", .. })
        ));

        // beside the bottom flat, and Metal1 anywhere
        let below = Rect::new(-1_000, -marker - 1_000, 1_000, -marker);
        assert!(at(layers::GATPOLY, below).is_ok());
        assert!(at(layers::GATPOLY, below.shift(0, 5)).is_err());
        assert!(at(layers::METAL1, Rect::new(-500, -500, 500, 500)).is_ok());
    }
}
