use pemrf_layout::{um, Cell, Device, Direction, Nm, PortUse, Rect};
use pemrf_sg13g2::{layers, rules};

use crate::check::{self, CheckError};
use crate::draw;
use crate::guard_ring::GuardRing;
use crate::switch::Polarity;

/// Source and drain diffusion width: one contact with its Cnt.f space to the gate on each
/// side. The gate and drain straps and the side columns have the same width.
const DIFFUSION: Nm = rules::CNT_A + 2 * rules::CNT_F;

/// Height of the GatPoly bar that joins a unit's two fingers, one contact with Cnt.d.
const BAR: Nm = rules::CNT_A + 2 * rules::CNT_D;

/// Height of the Metal3 gate and drain lines and of the Metal1 source bus.
const LINE: Nm = 400;

/// Every Metal1 gap is drawn at M1.e and every Metal2 and Metal3 gap at Mn.e, so that no
/// gap depends on the width or run of the lines beside it.
const M1_GAP: Nm = rules::M1_E;
const MN_GAP: Nm = rules::MN_E;

/// Gates per unit, the ng of every device line.
const UNIT_GATES: u32 = 2;

// every unit is a device line of its own, so the kit's gate count bounds one unit, never a row
const _: () = assert!(UNIT_GATES <= rules::HVNMOS_NG_MAX && UNIT_GATES <= rules::HVPMOS_NG_MAX);

/// Largest coordinate that a GDS file can hold, in database units of 1 nm.
const GDS_MAX: i128 = i32::MAX as i128;

/// One place of a row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Unit {
    /// drain, gate and source on S
    Dummy,
    /// a unit of the device with this index
    Member(usize),
}

/// One device of the array, made of every unit that carries its index.
#[derive(Clone, Copy, Debug)]
pub(crate) struct Member {
    /// device name before its number, for example MA
    pub prefix: &'static str,
    /// index into the drain lines and the gate lines
    pub drain: usize,
    pub gate: usize,
}

/// Rows of two-finger MOS units that share their sources, with the nets of their lines.
///
/// Every row carries the same Metal3 gate lines above its gate bars and the same Metal3
/// drain lines below its Metal1 source bus. Each unit's gate strap crosses every gate line
/// and its drain strap every drain line, on Metal2, with a Via2 only at the lines of its own
/// device. The nets listed for a side are joined across the rows there by a column, on
/// Metal2 for a line and on Metal1 for S.
pub(crate) struct UnitRows<'a> {
    pub polarity: Polarity,
    pub finger_width: Nm,
    pub length: Nm,
    pub gate_lines: &'a [&'static str],
    pub drain_lines: &'a [&'static str],
    pub members: &'a [Member],
    /// nets with a column at the left and at the right, from the array outwards
    pub left: &'a [&'static str],
    pub right: &'a [&'static str],
    /// pin order of the cell without B, each pin on the first row's line or bus
    pub ports: &'a [&'static str],
}

/// The ring width that a unit-row cell's name leaves out.
pub(crate) const DEFAULT_RING_WIDTH: Nm = 500;

/// The name's ending for dummies, ring width and polarity, each left out at its default.
pub(crate) fn name_suffix(dummies: u32, ring_width: f64, polarity: Polarity) -> String {
    let mut suffix = String::new();
    if dummies != 1 {
        suffix.push_str(&format!("_d{dummies}"));
    }
    let ring = (ring_width * 1000.0).round() as Nm;
    if ring != DEFAULT_RING_WIDTH {
        suffix.push_str(&format!("_r{ring}"));
    }
    if polarity == Polarity::Pmos {
        suffix.push_str("_pmos");
    }
    suffix
}

pub(crate) fn dummies(count: u32) -> Result<(), CheckError> {
    check::count_between(
        "dummies",
        count,
        1,
        u32::MAX,
        "one dummy unit at each end of every row",
    )
}

/// Coordinates of the array before the ring, rows counted from the top. Row 0's Activ
/// starts at the origin and lower rows lie at negative y.
struct Frame {
    finger_width: Nm,
    length: Nm,
    pitch: Nm,
    rows: Nm,
    activ_length: Nm,
    strip: (Nm, Nm),
    bar: (Nm, Nm),
    bus: (Nm, Nm),
    gate_lines: Vec<Nm>,
    drain_lines: Vec<Nm>,
    row_pitch: Nm,
}

impl Frame {
    fn new(array: &UnitRows, rows: Nm, columns: Nm) -> Frame {
        let w = array.finger_width;
        let pitch = DIFFUSION + array.length;

        // source and drain strips, kept tall enough for one Via1
        let strip_height =
            (w - 2 * (rules::CNT_C - rules::M1_C1)).max(rules::V1_A + 2 * rules::V1_C1);
        let strip0 = ((w - strip_height) / 2).div_euclid(rules::GRID) * rules::GRID;
        let strip = (strip0, strip0 + strip_height);

        // the bar keeps Cnt.e from the Activ and the strips' gaps from the Metal1 and Metal2 above
        let bar0 = (strip.1 + M1_GAP.max(MN_GAP)).max(w + rules::CNT_E - rules::CNT_D);
        let bar = (bar0, bar0 + BAR);
        let bus = (strip.0 - M1_GAP - LINE, strip.0 - M1_GAP);
        let gate_lines = (0..array.gate_lines.len() as Nm)
            .map(|i| bar.1 + i * (LINE + MN_GAP))
            .collect();
        let drain_lines = (0..array.drain_lines.len() as Nm)
            .map(|i| bus.0 - LINE - i * (LINE + MN_GAP))
            .collect();
        let mut frame = Frame {
            finger_width: w,
            length: array.length,
            pitch,
            rows,
            activ_length: 2 * columns * pitch + DIFFUSION,
            strip,
            bar,
            bus,
            gate_lines,
            drain_lines,
            row_pitch: 0,
        };
        frame.row_pitch = frame.top() - frame.bottom() + MN_GAP;
        frame
    }

    /// Top of the gate straps and the highest line, row 0.
    fn top(&self) -> Nm {
        self.gate_lines.last().map_or(self.bar.1, |y| y + LINE)
    }

    /// Bottom of the drain straps and the lowest line, row 0.
    fn bottom(&self) -> Nm {
        self.drain_lines.last().copied().unwrap_or(self.bus.0)
    }

    fn row(&self, row: Nm) -> Nm {
        -row * self.row_pitch
    }

    fn activ(&self, row: Nm) -> Rect {
        let y = self.row(row);
        Rect::new(0, y, self.activ_length, y + self.finger_width)
    }

    /// A side column, counted from the array outwards.
    fn column(&self, right: bool, index: usize) -> (Nm, Nm) {
        let step = index as Nm * (DIFFUSION + MN_GAP);
        if right {
            let x0 = self.activ_length + MN_GAP + step;
            (x0, x0 + DIFFUSION)
        } else {
            let x1 = -MN_GAP - step;
            (x1 - DIFFUSION, x1)
        }
    }

    /// Horizontal extent of the Metal3 lines or of the Metal1 source buses: the array, and
    /// the columns that join them.
    fn span(&self, array: &UnitRows, source: bool) -> (Nm, Nm) {
        let joined = |nets: &[&str], right: bool| -> Vec<(Nm, Nm)> {
            nets.iter()
                .enumerate()
                .filter(|(_, net)| (**net == "S") == source)
                .map(|(i, _)| self.column(right, i))
                .collect()
        };
        let x0 = joined(array.left, false).iter().map(|c| c.0).min();
        let x1 = joined(array.right, true).iter().map(|c| c.1).max();
        (x0.unwrap_or(0), x1.unwrap_or(self.activ_length))
    }

    /// Activ and GatPoly of every row.
    fn gates(&self) -> Rect {
        let low = self.row(self.rows - 1) - rules::GAT_C;
        Rect::new(0, low, self.activ_length, self.bar.1)
    }

    fn thick_oxide(&self) -> Rect {
        self.gates().grow(rules::TGO_C.max(rules::TGO_A))
    }

    fn implant(&self, polarity: Polarity) -> Option<Rect> {
        (polarity == Polarity::Pmos).then(|| self.gates().grow(rules::PSD_I1.max(rules::PSD_C)))
    }

    fn metal1(&self, array: &UnitRows) -> Rect {
        let (x0, x1) = self.span(array, true);
        let low = self.row(self.rows - 1) + self.bus.0;
        Rect::new(x0.min(0), low, x1.max(self.activ_length), self.bar.1)
    }

    /// The box that the ring must leave clear: everything drawn, TGO.b from the thick oxide,
    /// M1.e from the Metal1 and, for PMOS, pSD.d1 from the pSD.
    fn clear(&self, array: &UnitRows) -> Rect {
        let (x0, x1) = self.span(array, false);
        let low = self.row(self.rows - 1) + self.bottom();
        let lines = Rect::new(x0.min(0), low, x1.max(self.activ_length), self.top());
        let mut clear = lines
            .union(&self.thick_oxide().grow(rules::TGO_B))
            .union(&self.metal1(array).grow(rules::M1_E));
        if let Some(implant) = self.implant(array.polarity) {
            clear = clear.union(&implant.grow(rules::PSD_D1));
        }
        clear
    }
}

impl UnitRows<'_> {
    /// Refuses an array that a GDS file cannot hold, or whose ring lies farther than LU.b
    /// (NMOS) or LU.a (PMOS) from some part of its Activ.
    pub(crate) fn check_extent(
        &self,
        row_count: usize,
        columns: u128,
        ring_width: Nm,
    ) -> Result<(), CheckError> {
        // the row alone first, so that the frame's coordinates cannot overflow
        let rule = "the GDS coordinate range of 2147483647 nm";
        let row_length = 2 * columns as i128 * (DIFFUSION + self.length) as i128;
        let fits = |name, value: i128| {
            if value > GDS_MAX {
                Err(CheckError::AboveMax {
                    name,
                    value: format!("{} um", value as f64 / 1000.0),
                    max: format!("{} um", GDS_MAX as f64 / 1000.0),
                    rule,
                })
            } else {
                Ok(())
            }
        };
        fits("row length", row_length)?;
        let frame = Frame::new(self, row_count as Nm, columns as Nm);
        let outline = frame
            .clear(self)
            .grow(ring_width + rules::NW_E.max(rules::PSD_C1));
        fits("cell width", outline.width() as i128)?;
        fits("cell height", outline.height() as i128)?;

        let (limit, rule) = match self.polarity {
            Polarity::Nmos => (rules::LU_B, "LU.b, N+Activ to its pSD-PWell tie"),
            Polarity::Pmos => (rules::LU_A, "LU.a, P+Activ in NWell to its nSD-NWell tie"),
        };
        check::at_most(
            "distance from Activ to the ring",
            self.tie_distance(&frame),
            limit,
            rule,
        )
    }

    /// The farthest that any point of the rows' Activ lies from the ring's inner edge.
    fn tie_distance(&self, frame: &Frame) -> Nm {
        let clear = frame.clear(self);
        let centre = clear.centre();
        (0..frame.rows)
            .map(|row| {
                let activ = frame.activ(row);
                let x = centre.x.clamp(activ.x0, activ.x1);
                let y = centre.y.clamp(activ.y0, activ.y1);
                (x - clear.x0)
                    .min(clear.x1 - x)
                    .min(y - clear.y0)
                    .min(clear.y1 - y)
            })
            .max()
            .unwrap_or(0)
    }

    /// The rows of `placement` in their ring on net B, with the netlist of one device line
    /// per unit. The caller has checked the parameters and the placement.
    pub(crate) fn cell(
        &self,
        name: String,
        placement: &[Vec<Unit>],
        ring_width: f64,
    ) -> Result<Cell, CheckError> {
        let (mut cell, clear) = self.bare(name, placement);
        let mut ring = GuardRing::new(
            self.polarity.ring(),
            clear.width() as f64 / 1000.0,
            clear.height() as f64 / 1000.0,
            ring_width,
        );
        ring.net = "B".to_string();
        ring.draw_at(&mut cell, clear.x0, clear.y0)?;
        cell.normalise();
        Ok(cell)
    }

    /// The array without its ring, and the box that the ring must leave clear.
    fn bare(&self, name: String, placement: &[Vec<Unit>]) -> (Cell, Rect) {
        let columns = placement.first().map_or(0, |row| row.len());
        let frame = Frame::new(self, placement.len() as Nm, columns as Nm);
        let mut cell = Cell::new(name);
        let lines = frame.span(self, false);
        let buses = frame.span(self, true);

        for (r, row) in placement.iter().enumerate() {
            let y = frame.row(r as Nm);
            cell.rect(layers::ACTIV, frame.activ(r as Nm));

            // sources, each strapped down to the bus
            for i in 0..=columns as Nm {
                let x = 2 * i * frame.pitch;
                draw::cuts(
                    &mut cell,
                    &draw::CONT,
                    Rect::new(x, y, x + DIFFUSION, y + frame.finger_width),
                );
                cell.rect(
                    layers::METAL1,
                    Rect::new(x, y + frame.bus.0, x + DIFFUSION, y + frame.strip.1),
                );
            }
            cell.rect(
                layers::METAL1,
                Rect::new(buses.0, y + frame.bus.0, buses.1, y + frame.bus.1),
            );

            for (k, unit) in row.iter().enumerate() {
                self.unit(&mut cell, &frame, 2 * k as Nm * frame.pitch, y, *unit);
            }

            for y0 in frame.gate_lines.iter().chain(&frame.drain_lines) {
                let line = Rect::new(lines.0, y + y0, lines.1, y + y0 + LINE);
                cell.rect(layers::METAL3, line);
            }
        }

        // side columns
        for (right, nets) in [(false, self.left), (true, self.right)] {
            for (index, net) in nets.iter().enumerate() {
                self.column(&mut cell, &frame, frame.column(right, index), net);
            }
        }

        // thick oxide over every row, and p+ implant for PMOS
        cell.rect(layers::THICKGATEOX, frame.thick_oxide());
        if let Some(implant) = frame.implant(self.polarity) {
            cell.rect(layers::PSD, implant);
        }

        for &port in self.ports {
            let (conductor, rect, direction) = if port == "S" {
                let bus = Rect::new(buses.0, frame.bus.0, buses.1, frame.bus.1);
                (layers::METAL1_C, bus, Direction::InOut)
            } else if let Some(i) = self.gate_lines.iter().position(|n| *n == port) {
                let y0 = frame.gate_lines[i];
                let direction = if self.drain_lines.contains(&port) {
                    Direction::InOut
                } else {
                    Direction::Input
                };
                let line = Rect::new(lines.0, y0, lines.1, y0 + LINE);
                (layers::METAL3_C, line, direction)
            } else {
                let i = self
                    .drain_lines
                    .iter()
                    .position(|n| *n == port)
                    .expect("every port is a line or S");
                let y0 = frame.drain_lines[i];
                let line = Rect::new(lines.0, y0, lines.1, y0 + LINE);
                (layers::METAL3_C, line, Direction::InOut)
            };
            cell.port(port, conductor, rect, direction, PortUse::Signal);
        }

        self.netlist(&mut cell, placement);
        (cell, frame.clear(self))
    }

    /// One unit with its left source at x: two fingers, their bar, and the gate and drain
    /// straps across every line.
    fn unit(&self, cell: &mut Cell, frame: &Frame, x: Nm, y: Nm, unit: Unit) {
        let pitch = frame.pitch;
        let bar = Rect::new(
            x + DIFFUSION,
            y + frame.bar.0,
            x + 2 * pitch,
            y + frame.bar.1,
        );
        for finger in [x + DIFFUSION, x + pitch + DIFFUSION] {
            cell.rect(
                layers::GATPOLY,
                Rect::new(finger, y - rules::GAT_C, finger + frame.length, bar.y1),
            );
        }
        cell.rect(layers::GATPOLY, bar);
        cell.rect(layers::METAL1, bar);
        draw::cuts(cell, &draw::CONT, bar);

        let (x0, x1) = (x + pitch, x + pitch + DIFFUSION);
        let top = y + frame.top();
        let bottom = y + frame.bottom();
        let gate_strap = Rect::new(x0, bar.y0, x1, top);
        cell.rect(layers::METAL2, gate_strap);
        draw::cuts(cell, &draw::via(0), Rect::new(x0, bar.y0, x1, bar.y1));

        let drain = Rect::new(x0, y + frame.strip.0, x1, y + frame.strip.1);
        draw::cuts(
            cell,
            &draw::CONT,
            Rect::new(x0, y, x1, y + frame.finger_width),
        );
        cell.rect(layers::METAL1, drain);
        draw::cuts(cell, &draw::via(0), drain);
        cell.rect(layers::METAL2, Rect::new(x0, bottom, x1, drain.y1));

        match unit {
            Unit::Member(index) => {
                let member = self.members[index];
                let gate = y + frame.gate_lines[member.gate];
                let drain_line = y + frame.drain_lines[member.drain];
                draw::cuts(cell, &draw::via(1), Rect::new(x0, gate, x1, gate + LINE));
                draw::cuts(
                    cell,
                    &draw::via(1),
                    Rect::new(x0, drain_line, x1, drain_line + LINE),
                );
            }
            Unit::Dummy => {
                // the drain strip and both source strips are joined to the bar over the channels
                cell.rect(
                    layers::METAL1,
                    Rect::new(x, drain.y0, x + 2 * pitch + DIFFUSION, drain.y1),
                );
                cell.rect(layers::METAL1, Rect::new(bar.x0, drain.y0, bar.x1, bar.y1));
            }
        }
    }

    /// A column at (x0, x1) that joins the lines or the buses of `net` in every row.
    fn column(&self, cell: &mut Cell, frame: &Frame, (x0, x1): (Nm, Nm), net: &str) {
        let mut spans: Vec<Rect> = Vec::new();
        for row in 0..frame.rows {
            let y = frame.row(row);
            if net == "S" {
                spans.push(Rect::new(x0, y + frame.bus.0, x1, y + frame.bus.1));
                continue;
            }
            let lines = self
                .gate_lines
                .iter()
                .zip(&frame.gate_lines)
                .chain(self.drain_lines.iter().zip(&frame.drain_lines));
            for (_, y0) in lines.filter(|(n, _)| **n == net) {
                spans.push(Rect::new(x0, y + y0, x1, y + y0 + LINE));
            }
        }
        let Some(extent) = spans.iter().copied().reduce(|a, b| a.union(&b)) else {
            return;
        };
        if net == "S" {
            cell.rect(layers::METAL1, extent);
        } else {
            cell.rect(layers::METAL2, extent);
            for span in spans {
                draw::cuts(cell, &draw::via(1), span);
            }
        }
    }

    /// One device line per unit, each device's lines together and the dummies' last.
    fn netlist(&self, cell: &mut Cell, placement: &[Vec<Unit>]) {
        let model = self.polarity.model();
        let params = vec![
            (
                "w".to_string(),
                format!("{}u", um(UNIT_GATES as Nm * self.finger_width)),
            ),
            ("l".to_string(), format!("{}u", um(self.length))),
            ("ng".to_string(), UNIT_GATES.to_string()),
        ];
        let units = || placement.iter().flatten();
        for (index, member) in self.members.iter().enumerate() {
            let count = units().filter(|u| **u == Unit::Member(index)).count();
            for n in 1..=count {
                cell.device(Device {
                    name: format!("{}{n}", member.prefix),
                    model: model.to_string(),
                    terminals: vec![
                        self.drain_lines[member.drain].to_string(),
                        self.gate_lines[member.gate].to_string(),
                        "S".to_string(),
                        "B".to_string(),
                    ],
                    params: params.clone(),
                });
            }
        }
        let dummies = units().filter(|u| **u == Unit::Dummy).count();
        for n in 1..=dummies {
            cell.device(Device {
                name: format!("MD{n}"),
                model: model.to_string(),
                terminals: vec!["S".into(), "S".into(), "S".into(), "B".into()],
                params: params.clone(),
            });
        }
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use pemrf_layout::{gds, Library};

    use super::*;
    use crate::centroid_check::{self, GateChannel};
    use crate::{CentroidPair, Mirror};

    /// Writes the cell, reads it back flat and traces every channel's gate to its labels.
    pub(crate) fn channels(cell: &Cell) -> Vec<GateChannel> {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("cell.gds");
        let mut library = Library::new("t");
        library.add(cell.clone());
        gds::write(&library, &cell.name, &path).unwrap();
        let flat = gds::read_flat(&path).unwrap();
        centroid_check::gate_channels(&flat).unwrap().channels
    }

    /// The clear box as the Switch finds it, from the drawn shapes.
    fn drawn_clear(cell: &Cell) -> Rect {
        let bbox = |layer| {
            cell.shapes_on(layer)
                .filter_map(|shape| shape.geometry.bbox())
                .reduce(|a, b| a.union(&b))
        };
        let mut clear = cell
            .bbox()
            .unwrap()
            .union(&bbox(layers::THICKGATEOX).unwrap().grow(rules::TGO_B))
            .union(&bbox(layers::METAL1).unwrap().grow(rules::M1_E));
        if let Some(implant) = bbox(layers::PSD) {
            clear = clear.union(&implant.grow(rules::PSD_D1));
        }
        clear
    }

    fn arrays() -> Vec<(String, UnitRows<'static>, Vec<Vec<Unit>>)> {
        let pair = CentroidPair::new(&["AB", "BA", "AB", "BA"], 0.3, 0.6);
        let pmos = CentroidPair::pmos(&["ABBA", "BAAB"], 10.0, 0.5);
        let mirror = Mirror::pmos(3, 2, 1.005, 2.5);
        vec![
            (pair.name(), pair.array().unwrap(), pair.placement()),
            (pmos.name(), pmos.array().unwrap(), pmos.placement()),
            (mirror.name(), mirror.array().unwrap(), mirror.placement()),
        ]
    }

    #[test]
    fn frame_clears_what_is_drawn() {
        for (name, array, placement) in arrays() {
            let (cell, clear) = array.bare(name.clone(), &placement);
            assert_eq!(clear, drawn_clear(&cell), "{name}");
        }
    }

    #[test]
    fn every_shape_is_on_the_grid() {
        for (name, array, placement) in arrays() {
            let cell = array.cell(name.clone(), &placement, 0.5).unwrap();
            for shape in &cell.shapes {
                let r = shape.geometry.bbox().unwrap();
                for v in [r.x0, r.y0, r.x1, r.y1] {
                    assert_eq!(v % rules::GRID, 0, "{name} {:?} {r}", shape.layer);
                }
            }
        }
    }
}
