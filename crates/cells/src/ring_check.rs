use std::fmt;
use std::ops::Range;
use std::path::Path;

use pemrf_layout::gds::{self, FlatLayout, GdsError, NotRectangular};
use pemrf_layout::{Layer, Nm, Rect};
use pemrf_sg13g2::layers::{ACTIV, CONT, GATPOLY, METAL1, NWELL, PSD};
use pemrf_sg13g2::rules::GRID;

const NONE: u32 = u32::MAX;
const SIDES: [(isize, isize); 4] = [(1, 0), (-1, 0), (0, 1), (0, -1)];
const ALL_AROUND: [(isize, isize); 8] = [
    (1, 0),
    (-1, 0),
    (0, 1),
    (0, -1),
    (1, 1),
    (1, -1),
    (-1, 1),
    (-1, -1),
];

#[derive(Debug, thiserror::Error)]
pub enum RingError {
    #[error(transparent)]
    Gds(#[from] GdsError),
    #[error(transparent)]
    NotRectangular(#[from] NotRectangular),
    #[error(
        "cell {cell} has no active device (GatPoly over Activ), so its ring cannot be checked"
    )]
    NoDevice { cell: String },
}

/// One transistor channel and whether a closed, contacted substrate-tap ring surrounds it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct DeviceEnclosure {
    /// bounding box of the channel (GatPoly over Activ), in nm
    pub gate: Rect,
    pub enclosed: bool,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RingReport {
    pub cell: String,
    /// every device of the cell, ordered by gate rectangle
    pub devices: Vec<DeviceEnclosure>,
}

impl RingReport {
    /// True when the cell has devices and every one of them is enclosed.
    pub fn passed(&self) -> bool {
        !self.devices.is_empty() && self.devices.iter().all(|d| d.enclosed)
    }

    pub fn unenclosed(&self) -> impl Iterator<Item = &DeviceEnclosure> {
        self.devices.iter().filter(|d| !d.enclosed)
    }
}

impl fmt::Display for RingReport {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        for device in self.unenclosed() {
            writeln!(
                f,
                "gate {} is not inside a closed substrate-tap ring",
                device.gate
            )?;
        }
        let total = self.devices.len();
        let enclosed = self.devices.iter().filter(|d| d.enclosed).count();
        let noun = if total == 1 { "device" } else { "devices" };
        let verdict = if self.passed() { "passed" } else { "failed" };
        write!(
            f,
            "ring check of {}: {enclosed} of {total} {noun} enclosed, {verdict}",
            self.cell
        )
    }
}

pub fn check_file(path: &Path) -> Result<RingReport, RingError> {
    let layout = gds::read_flat(path)?;
    check_rings(&layout)
}

pub fn check_rings(layout: &FlatLayout) -> Result<RingReport, RingError> {
    let activ = rects(layout, ACTIV)?;
    let gatpoly = rects(layout, GATPOLY)?;
    let contacts = rects(layout, CONT)?;
    let metal1 = rects(layout, METAL1)?;
    let psd = rects(layout, PSD)?;
    let nwell = rects(layout, NWELL)?;
    let no_device = || RingError::NoDevice {
        cell: layout.top.clone(),
    };

    let drawn = [&activ, &gatpoly, &metal1, &psd, &nwell];
    let extent = drawn
        .iter()
        .flat_map(|layer| layer.iter())
        .copied()
        .reduce(|a, b| a.union(&b))
        .ok_or_else(no_device)?;
    let grid = Grid::new(
        drawn.iter().flat_map(|layer| layer.iter()),
        extent.grow(GRID),
    );
    let cells = grid.len();

    // tap region and channels
    let on_activ = grid.cover(&activ);
    let on_gatpoly = grid.cover(&gatpoly);
    let on_metal1 = grid.cover(&metal1);
    let on_psd = grid.cover(&psd);
    let on_nwell = grid.cover(&nwell);
    let tap: Vec<bool> = (0..cells)
        .map(|k| on_activ[k] && on_psd[k] && on_metal1[k] && !on_nwell[k])
        .collect();
    let channel: Vec<bool> = (0..cells).map(|k| on_activ[k] && on_gatpoly[k]).collect();

    // contacted tap pieces
    let (tap_piece, tap_pieces) = grid.label(&tap);
    let mut contacted = vec![false; tap_pieces];
    let grid = &grid;
    for contact in &contacts {
        let Some((columns, rows)) = grid.cells_under(contact) else {
            continue;
        };
        let under: Vec<usize> = rows
            .flat_map(|j| columns.clone().map(move |i| grid.index(i, j)))
            .collect();
        if under.iter().all(|&k| tap[k]) {
            contacted[tap_piece[under[0]] as usize] = true;
        }
    }

    // flood from the frame
    let wall: Vec<bool> = (0..cells)
        .map(|k| tap[k] && contacted[tap_piece[k] as usize])
        .collect();
    let reached = grid.flood_from_frame(&wall);

    // devices
    let (gate_piece, gates) = grid.label(&channel);
    if gates == 0 {
        return Err(no_device());
    }
    let mut spans: Vec<Option<Rect>> = vec![None; gates];
    let mut open = vec![false; gates];
    for k in (0..cells).filter(|&k| channel[k]) {
        let gate = gate_piece[k] as usize;
        let cell = grid.cell(k);
        spans[gate] = Some(spans[gate].map_or(cell, |span| span.union(&cell)));
        open[gate] |= reached[k];
    }
    let mut devices: Vec<DeviceEnclosure> = spans
        .into_iter()
        .zip(open)
        .filter_map(|(span, open)| {
            span.map(|gate| DeviceEnclosure {
                gate,
                enclosed: !open,
            })
        })
        .collect();
    devices.sort_by_key(|d| d.gate);

    Ok(RingReport {
        cell: layout.top.clone(),
        devices,
    })
}

fn rects(layout: &FlatLayout, layer: Layer) -> Result<Vec<Rect>, RingError> {
    Ok(layout.rectangles(layer)?)
}

/// Coordinate-compressed grid: cell (i, j) spans xs[i]..xs[i + 1] by ys[j]..ys[j + 1].
struct Grid {
    xs: Vec<Nm>,
    ys: Vec<Nm>,
}

impl Grid {
    fn new<'a>(rects: impl Iterator<Item = &'a Rect>, frame: Rect) -> Self {
        let mut xs = vec![frame.x0, frame.x1];
        let mut ys = vec![frame.y0, frame.y1];
        for r in rects {
            xs.extend([r.x0, r.x1]);
            ys.extend([r.y0, r.y1]);
        }
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        Grid { xs, ys }
    }

    fn columns(&self) -> usize {
        self.xs.len() - 1
    }

    fn rows(&self) -> usize {
        self.ys.len() - 1
    }

    fn len(&self) -> usize {
        self.columns() * self.rows()
    }

    fn index(&self, i: usize, j: usize) -> usize {
        j * self.columns() + i
    }

    fn cell(&self, k: usize) -> Rect {
        let (i, j) = (k % self.columns(), k / self.columns());
        Rect::new(self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1])
    }

    fn neighbour(&self, k: usize, (di, dj): (isize, isize)) -> Option<usize> {
        let i = (k % self.columns()).checked_add_signed(di)?;
        let j = (k / self.columns()).checked_add_signed(dj)?;
        (i < self.columns() && j < self.rows()).then(|| self.index(i, j))
    }

    /// Columns and rows of the cells that overlap `r`, or None when `r` is empty or leaves the grid.
    fn cells_under(&self, r: &Rect) -> Option<(Range<usize>, Range<usize>)> {
        let span = |edges: &[Nm], low: Nm, high: Nm| {
            let start = edges.partition_point(|&e| e <= low).checked_sub(1)?;
            let end = edges.partition_point(|&e| e < high);
            (start < end && end < edges.len()).then_some(start..end)
        };
        Some((span(&self.xs, r.x0, r.x1)?, span(&self.ys, r.y0, r.y1)?))
    }

    fn cover(&self, rects: &[Rect]) -> Vec<bool> {
        let width = self.columns() + 1;
        let mut depth = vec![0i32; width * (self.rows() + 1)];
        for r in rects {
            let Some((columns, rows)) = self.cells_under(r) else {
                continue;
            };
            depth[rows.start * width + columns.start] += 1;
            depth[rows.start * width + columns.end] -= 1;
            depth[rows.end * width + columns.start] -= 1;
            depth[rows.end * width + columns.end] += 1;
        }

        // running sums along x, then along y
        for row in depth.chunks_mut(width) {
            for i in 1..width {
                row[i] += row[i - 1];
            }
        }
        for k in width..depth.len() {
            depth[k] += depth[k - width];
        }

        let mut covered = Vec::with_capacity(self.len());
        for j in 0..self.rows() {
            covered.extend(
                depth[j * width..j * width + self.columns()]
                    .iter()
                    .map(|&d| d > 0),
            );
        }
        covered
    }

    /// Edge-connected pieces of `mask`, as a piece number per cell (NONE outside) and the count.
    fn label(&self, mask: &[bool]) -> (Vec<u32>, usize) {
        let mut piece = vec![NONE; mask.len()];
        let mut count = 0;
        let mut stack = Vec::new();
        for start in 0..mask.len() {
            if !mask[start] || piece[start] != NONE {
                continue;
            }
            piece[start] = count as u32;
            stack.push(start);
            while let Some(k) = stack.pop() {
                for step in SIDES {
                    if let Some(n) = self.neighbour(k, step) {
                        if mask[n] && piece[n] == NONE {
                            piece[n] = count as u32;
                            stack.push(n);
                        }
                    }
                }
            }
            count += 1;
        }
        (piece, count)
    }

    /// Cells reachable from the outermost ring of cells without entering a wall cell.
    fn flood_from_frame(&self, wall: &[bool]) -> Vec<bool> {
        let (columns, rows) = (self.columns(), self.rows());
        let mut reached = vec![false; self.len()];
        let mut stack = Vec::new();
        let frame = (0..columns)
            .flat_map(|i| [(i, 0), (i, rows - 1)])
            .chain((0..rows).flat_map(|j| [(0, j), (columns - 1, j)]));
        for (i, j) in frame {
            let k = self.index(i, j);
            if !wall[k] && !reached[k] {
                reached[k] = true;
                stack.push(k);
            }
        }

        // The flood also steps diagonally because tap pieces that meet only at a corner are
        // not joined, and the ring must leak there.
        while let Some(k) = stack.pop() {
            for step in ALL_AROUND {
                if let Some(n) = self.neighbour(k, step) {
                    if !wall[n] && !reached[n] {
                        reached[n] = true;
                        stack.push(n);
                    }
                }
            }
        }
        reached
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use pemrf_layout::{Cell, Library, Point};

    const NSD: Layer = Layer::new("nSD", "drawing", 7, 0);
    const THICK_GATE_OX: Layer = Layer::new("ThickGateOx", "drawing", 44, 0);

    const OUTER: Nm = 2500;
    const INNER: Nm = 2100;

    fn nmos(cell: &mut Cell, x: Nm) {
        cell.rect(ACTIV, Rect::new(x - 600, -500, x + 600, 500));
        cell.rect(NSD, Rect::new(x - 780, -680, x + 780, 680));
        cell.rect(GATPOLY, Rect::new(x - 65, -680, x + 65, 680));
    }

    fn gate(x: Nm) -> Rect {
        Rect::new(x - 65, -500, x + 65, 500)
    }

    /// bottom, top, left and right bars of a square ring, corners in the bottom and top bars
    fn closed_sides() -> [Rect; 4] {
        [
            Rect::new(-OUTER, -OUTER, OUTER, -INNER),
            Rect::new(-OUTER, INNER, OUTER, OUTER),
            Rect::new(-OUTER, -INNER, -INNER, INNER),
            Rect::new(INNER, -INNER, OUTER, INNER),
        ]
    }

    fn corner_only_sides() -> [Rect; 4] {
        [
            Rect::new(-INNER, -OUTER, INNER, -INNER),
            Rect::new(-INNER, INNER, INNER, OUTER),
            Rect::new(-OUTER, -INNER, -INNER, INNER),
            Rect::new(INNER, -INNER, OUTER, INNER),
        ]
    }

    /// Draws the ring on Activ, pSD and Metal1; `gap_on` splits the right bar with a 5 nm gap.
    fn ring(cell: &mut Cell, sides: [Rect; 4], gap_on: Option<Layer>) {
        for layer in [ACTIV, PSD, METAL1] {
            for (n, side) in sides.iter().enumerate() {
                if n == 3 && gap_on == Some(layer) {
                    cell.rect(layer, Rect::new(side.x0, side.y0, side.x1, 0));
                    cell.rect(layer, Rect::new(side.x0, GRID, side.x1, side.y1));
                } else {
                    cell.rect(layer, *side);
                }
            }
        }
    }

    fn ring_contacts(cell: &mut Cell) {
        let middle = (OUTER + INNER) / 2;
        for (x, y) in [
            (-1000, -middle),
            (-1000, middle),
            (-middle, 1000),
            (middle, 1000),
        ] {
            cell.rect(CONT, Rect::centred(x, y, 160, 160));
        }
    }

    fn ringed_nmos(name: &str, gap_on: Option<Layer>) -> Cell {
        let mut cell = Cell::new(name);
        nmos(&mut cell, 0);
        ring(&mut cell, closed_sides(), gap_on);
        ring_contacts(&mut cell);
        cell
    }

    fn write(cell: Cell, path: &Path) {
        let top = cell.name.clone();
        let mut library = Library::new("ring_check");
        library.add(cell);
        gds::write(&library, &top, path).unwrap();
    }

    fn check(cell: Cell) -> Result<RingReport, RingError> {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("ring.gds");
        write(cell, &path);
        check_file(&path)
    }

    fn assert_fails_on_gate(report: &RingReport, gate: Rect) {
        assert!(!report.passed(), "{report}");
        let open: Vec<Rect> = report.unenclosed().map(|d| d.gate).collect();
        assert_eq!(open, vec![gate]);
        assert!(report
            .to_string()
            .contains("is not inside a closed substrate-tap ring"));
    }

    #[test]
    fn closed_ring_passes() {
        let report = check(ringed_nmos("closed", None)).unwrap();
        assert!(report.passed(), "{report}");
        assert_eq!(
            report.devices,
            vec![DeviceEnclosure {
                gate: gate(0),
                enclosed: true
            }]
        );
        assert_eq!(
            report.to_string(),
            "ring check of closed: 1 of 1 device enclosed, passed"
        );
    }

    #[test]
    fn grid_gap_in_activ_fails() {
        let report = check(ringed_nmos("activ_gap", Some(ACTIV))).unwrap();
        assert_fails_on_gate(&report, gate(0));
    }

    #[test]
    fn grid_gap_in_metal1_fails() {
        let report = check(ringed_nmos("metal1_gap", Some(METAL1))).unwrap();
        assert_fails_on_gate(&report, gate(0));
    }

    #[test]
    fn grid_gap_in_psd_fails() {
        let report = check(ringed_nmos("psd_gap", Some(PSD))).unwrap();
        assert_fails_on_gate(&report, gate(0));
    }

    #[test]
    fn corner_only_touch_fails() {
        let mut cell = Cell::new("corners");
        nmos(&mut cell, 0);
        ring(&mut cell, corner_only_sides(), None);
        ring_contacts(&mut cell);
        let report = check(cell).unwrap();
        assert_fails_on_gate(&report, gate(0));
    }

    #[test]
    fn ring_in_nwell_fails() {
        let mut cell = ringed_nmos("in_nwell", None);
        cell.rect(NWELL, Rect::new(-3000, -3000, 3000, 3000));
        let report = check(cell).unwrap();
        assert_fails_on_gate(&report, gate(0));
    }

    #[test]
    fn ring_without_contacts_fails() {
        let mut cell = Cell::new("no_contacts");
        nmos(&mut cell, 0);
        ring(&mut cell, closed_sides(), None);
        let report = check(cell).unwrap();
        assert_fails_on_gate(&report, gate(0));
    }

    #[test]
    fn only_the_outside_device_is_named() {
        for inside_first in [true, false] {
            let mut cell = Cell::new("two_devices");
            let order = if inside_first { [0, 5000] } else { [5000, 0] };
            for x in order {
                nmos(&mut cell, x);
            }
            ring(&mut cell, closed_sides(), None);
            ring_contacts(&mut cell);
            let report = check(cell).unwrap();
            assert_fails_on_gate(&report, gate(5000));
            assert_eq!(report.devices.len(), 2);
            assert_eq!(
                report.to_string(),
                "gate (4.935, -0.5) to (5.065, 0.5) um is not inside a closed substrate-tap ring\n\
                 ring check of two_devices: 1 of 2 devices enclosed, failed"
            );
        }
    }

    #[test]
    fn missing_file_fails() {
        let dir = tempfile::tempdir().unwrap();
        let err = check_file(&dir.path().join("absent.gds")).unwrap_err();
        assert!(
            matches!(err, RingError::Gds(GdsError::Read { .. })),
            "{err}"
        );
    }

    #[test]
    fn garbled_file_fails() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("garbled.gds");
        let mut state: u64 = 0x9e37_79b9_7f4a_7c15;
        let bytes: Vec<u8> = (0..4096)
            .map(|_| {
                state ^= state << 13;
                state ^= state >> 7;
                state ^= state << 17;
                state as u8
            })
            .collect();
        std::fs::write(&path, bytes).unwrap();
        assert!(matches!(check_file(&path), Err(RingError::Gds(_))));
    }

    #[test]
    fn truncated_file_fails() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("whole.gds");
        write(ringed_nmos("whole", None), &path);
        let bytes = std::fs::read(&path).unwrap();
        std::fs::write(&path, &bytes[..bytes.len() / 2]).unwrap();
        assert!(matches!(check_file(&path), Err(RingError::Gds(_))));
    }

    #[test]
    fn cell_without_transistor_is_an_input_error() {
        let mut cell = Cell::new("ring_only");
        ring(&mut cell, closed_sides(), None);
        ring_contacts(&mut cell);
        cell.rect(ACTIV, Rect::new(-600, -500, 600, 500));
        let err = check(cell).unwrap_err();
        assert!(
            matches!(&err, RingError::NoDevice { cell } if cell == "ring_only"),
            "{err}"
        );
    }

    #[test]
    fn polygon_on_activ_is_an_error() {
        let mut cell = ringed_nmos("l_shape", None);
        let outline = [
            (3000, 0),
            (3600, 0),
            (3600, 300),
            (3300, 300),
            (3300, 900),
            (3000, 900),
        ];
        cell.polygon(
            ACTIV,
            outline.iter().map(|&(x, y)| Point::new(x, y)).collect(),
        );
        let err = check(cell).unwrap_err();
        assert!(
            matches!(&err, RingError::NotRectangular(n) if n.layer == "Activ"),
            "{err}"
        );
    }

    #[test]
    fn stage_scale_switch_passes() {
        let fingers: Nm = 32;
        let (width, length, diffusion) = (10_000, 450, 620);
        let pitch = length + diffusion;
        let right = fingers * pitch + diffusion;
        let mut cell = Cell::new("switch");

        // device
        cell.rect(ACTIV, Rect::new(0, 0, right, width));
        cell.rect(NSD, Rect::new(-180, -180, right + 180, width + 180));
        cell.rect(
            THICK_GATE_OX,
            Rect::new(-400, -400, right + 400, width + 400),
        );
        for n in 0..fingers {
            let x = diffusion + n * pitch;
            cell.rect(GATPOLY, Rect::new(x, -180, x + length, width + 180));
        }
        cell.rect(
            GATPOLY,
            Rect::new(diffusion, width + 180, right - diffusion, width + 480),
        );
        for n in 0..=fingers {
            let x = diffusion / 2 + n * pitch;
            cell.rect(METAL1, Rect::centred(x, width / 2, 260, width));
            for y in (250..width - 200).step_by(340) {
                cell.rect(CONT, Rect::centred(x, y, 160, 160));
                cell.rect(METAL1, Rect::centred(x, y, 260, 260));
            }
        }

        // ring with a contact row
        let outer = Rect::new(-2000, -2000, right + 2000, width + 2000);
        let inner = outer.grow(-500);
        let sides = [
            Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
        ];
        ring(&mut cell, sides, None);
        for side in sides {
            let centre = side.centre();
            if side.width() > side.height() {
                for x in (side.x0 + 250..side.x1 - 250).step_by(340) {
                    cell.rect(CONT, Rect::centred(x, centre.y, 160, 160));
                    cell.rect(METAL1, Rect::centred(x, centre.y, 260, 260));
                }
            } else {
                for y in (side.y0 + 250..side.y1 - 250).step_by(340) {
                    cell.rect(CONT, Rect::centred(centre.x, y, 160, 160));
                }
            }
        }

        let report = check(cell).unwrap();
        assert!(report.passed(), "{report}");
        assert_eq!(report.devices.len(), 32);
        assert!(report
            .devices
            .iter()
            .all(|d| d.gate.width() == length && d.gate.height() == width));
    }
}
