use std::collections::BTreeSet;
use std::fmt;
use std::path::Path;

use pemrf_layout::gds::{self, FlatLayout, GdsError, NotRectangular};
use pemrf_layout::{Layer, Nm, Rect};
use pemrf_sg13g2::layers::{ACTIV, CONT, GATPOLY, METALS, VIAS};
use pemrf_sg13g2::rules::GRID;

#[derive(Debug, thiserror::Error)]
pub enum CentroidError {
    #[error(transparent)]
    Gds(#[from] GdsError),
    #[error(transparent)]
    NotRectangular(#[from] NotRectangular),
    #[error("the declared pattern is not usable: {reason}")]
    Declaration { reason: String },
    #[error("cell {cell} has no label {label} on a drawn metal shape")]
    NoLabel { cell: String, label: String },
    #[error("in cell {cell} the gate at {gate} reaches both {first} and {second}")]
    Shorted {
        cell: String,
        gate: Rect,
        first: String,
        second: String,
    },
    #[error("cell {cell} has no channel (GatPoly over Activ) on the gate net of {label}")]
    NoChannel { cell: String, label: String },
}

/// The two devices of a centroid pair, by the port labels of their gates, and the pattern
/// of their units: rows listed from the top, one letter per unit from the left, A for
/// `first` and B for `second`.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Declaration {
    pub first: String,
    pub second: String,
    pub pattern: Vec<String>,
}

impl Declaration {
    pub fn new(first: &str, second: &str, pattern: &[&str]) -> Self {
        Declaration {
            first: first.to_string(),
            second: second.to_string(),
            pattern: pattern.iter().map(|row| row.to_string()).collect(),
        }
    }

    fn validate(&self) -> Result<(), CentroidError> {
        let refuse = |reason: String| Err(CentroidError::Declaration { reason });
        if self.first == self.second {
            return refuse(format!("both devices are labelled {}", self.first));
        }
        let Some(top) = self.pattern.first() else {
            return refuse("it has no row".into());
        };
        if self.pattern.iter().any(|row| row.len() != top.len()) {
            return refuse("its rows differ in length".into());
        }
        if let Some(letter) = self.letters().find(|c| *c != 'A' && *c != 'B') {
            return refuse(format!(
                "it holds {letter:?}, where only A and B are allowed"
            ));
        }
        for device in ['A', 'B'] {
            if !self.letters().any(|c| c == device) {
                return refuse(format!("it has no unit {device}"));
            }
        }
        Ok(())
    }

    fn letters(&self) -> impl Iterator<Item = char> + '_ {
        self.pattern.iter().flat_map(|row| row.chars())
    }

    fn units(&self, device: char) -> usize {
        self.letters().filter(|c| *c == device).count()
    }
}

/// The channels of one device and their area-weighted centre.
#[derive(Clone, Debug, PartialEq)]
pub struct DevicePlacement {
    pub label: String,
    pub channels: Vec<Rect>,
    /// centre of the channels, in nm
    pub x: f64,
    pub y: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CentroidReport {
    pub cell: String,
    pub declared: Vec<String>,
    /// the rows as drawn, from the top, one letter per channel of the pair
    pub found: Vec<String>,
    /// the declared rows with each unit written once for each of its channels, or None when
    /// the channels of the pair cannot be split into equal units
    pub expected: Option<Vec<String>>,
    pub first: DevicePlacement,
    pub second: DevicePlacement,
    /// true when both centres lie less than one grid step apart in x and in y
    pub centred: bool,
}

impl CentroidReport {
    pub fn follows_pattern(&self) -> bool {
        self.expected.as_ref() == Some(&self.found)
    }

    pub fn passed(&self) -> bool {
        self.centred && self.follows_pattern()
    }

    /// Distance of the second device's centre from the first's, in nm.
    pub fn offset(&self) -> (f64, f64) {
        (self.second.x - self.first.x, self.second.y - self.first.y)
    }
}

impl fmt::Display for CentroidReport {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match &self.expected {
            None => writeln!(
                f,
                "{} channels of the pair cannot be split into the {} units of {}",
                self.found.iter().map(|row| row.len()).sum::<usize>(),
                self.declared.iter().map(|row| row.len()).sum::<usize>(),
                self.declared.join("/"),
            )?,
            Some(expected) if !self.follows_pattern() => writeln!(
                f,
                "the channels are placed as {} where {} is declared (channels {})",
                self.found.join("/"),
                self.declared.join("/"),
                expected.join("/"),
            )?,
            Some(_) => {}
        }
        let (dx, dy) = self.offset();
        if !self.centred {
            writeln!(
                f,
                "the centre of {} lies {dx:.1} nm, {dy:.1} nm from that of {}, not within one \
                 {GRID} nm grid step",
                self.second.label, self.first.label
            )?;
        }
        write!(
            f,
            "centroid check of {}: {} {} and {} {} channels, offset {dx:.1} nm, {dy:.1} nm, {}",
            self.cell,
            self.first.channels.len(),
            self.first.label,
            self.second.channels.len(),
            self.second.label,
            if self.passed() { "passed" } else { "failed" }
        )
    }
}

pub fn check_file(path: &Path, declaration: &Declaration) -> Result<CentroidReport, CentroidError> {
    let layout = gds::read_flat(path)?;
    check_centroids(&layout, declaration)
}

pub fn check_centroids(
    layout: &FlatLayout,
    declaration: &Declaration,
) -> Result<CentroidReport, CentroidError> {
    declaration.validate()?;
    let cell = layout.top.clone();
    let gates = gate_channels(layout)?;

    // the two devices by their gate labels
    for label in [&declaration.first, &declaration.second] {
        if !gates.labels.contains(label) {
            return Err(CentroidError::NoLabel {
                cell,
                label: label.clone(),
            });
        }
    }
    let mut channels: Vec<(Rect, char)> = Vec::new();
    for channel in &gates.channels {
        let first = channel.labels.contains(&declaration.first);
        let second = channel.labels.contains(&declaration.second);
        let device = match (first, second) {
            (true, true) => {
                return Err(CentroidError::Shorted {
                    cell,
                    gate: channel.rect,
                    first: declaration.first.clone(),
                    second: declaration.second.clone(),
                })
            }
            (true, false) => 'A',
            (false, true) => 'B',
            (false, false) => continue,
        };
        channels.push((channel.rect, device));
    }

    let placement = |device: char, label: &str| -> Result<DevicePlacement, CentroidError> {
        let own: Vec<Rect> = channels
            .iter()
            .filter(|(_, d)| *d == device)
            .map(|(r, _)| *r)
            .collect();
        if own.is_empty() {
            return Err(CentroidError::NoChannel {
                cell: cell.clone(),
                label: label.to_string(),
            });
        }
        let (x, y) = centre(&own);
        Ok(DevicePlacement {
            label: label.to_string(),
            channels: own,
            x,
            y,
        })
    };
    let first = placement('A', &declaration.first)?;
    let second = placement('B', &declaration.second)?;

    // rows of channels that overlap in y, from the top
    let mut by_height: Vec<&(Rect, char)> = channels.iter().collect();
    by_height.sort_by_key(|(r, _)| (r.y0, r.x0));
    let mut rows: Vec<(Nm, Vec<(Nm, char)>)> = Vec::new();
    for (r, device) in by_height {
        match rows.last_mut() {
            Some((top, row)) if r.y0 < *top => {
                *top = (*top).max(r.y1);
                row.push((r.x0, *device));
            }
            _ => rows.push((r.y1, vec![(r.x0, *device)])),
        }
    }
    let found: Vec<String> = rows
        .into_iter()
        .rev()
        .map(|(_, mut row)| {
            row.sort();
            row.iter().map(|(_, d)| *d).collect()
        })
        .collect();

    // each declared unit as many times as a unit has channels
    let units = declaration.units('A') + declaration.units('B');
    let expected = (channels.len() % units == 0).then(|| {
        let count = channels.len() / units;
        declaration
            .pattern
            .iter()
            .map(|row| {
                row.chars()
                    .flat_map(|c| std::iter::repeat(c).take(count))
                    .collect()
            })
            .collect()
    });

    let centred = within_grid(&first.channels, &second.channels);
    Ok(CentroidReport {
        cell,
        declared: declaration.pattern.clone(),
        found,
        expected,
        first,
        second,
        centred,
    })
}

/// A piece of GatPoly over Activ and the labels that its gate net reaches.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct GateChannel {
    pub rect: Rect,
    pub labels: BTreeSet<String>,
}

/// Every channel of a layout, ordered from the top row and from the left, and the name of
/// every label that lies on a drawn conductor.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Gates {
    pub channels: Vec<GateChannel>,
    pub labels: BTreeSet<String>,
}

/// Traces the gate of every channel through GatPoly, the contacts, the metals and their
/// vias to the text labels on drawn metal.
pub fn gate_channels(layout: &FlatLayout) -> Result<Gates, CentroidError> {
    let nets = Nets::new(layout)?;
    let labelled = nets.labels(layout);
    let activ = rects(layout, ACTIV)?;

    let mut pieces: Vec<(Rect, usize)> = Vec::new();
    for (index, poly) in nets.rects_of(GATPOLY) {
        let net = nets.root(index);
        for area in &activ {
            if let Some(channel) = intersection(&poly, area) {
                pieces.push((channel, net));
            }
        }
    }
    let mut channels: Vec<GateChannel> = merge_overlapping(pieces)
        .into_iter()
        .map(|(rect, net)| GateChannel {
            rect,
            labels: labelled
                .iter()
                .filter(|(n, _)| *n == net)
                .map(|(_, name)| name.clone())
                .collect(),
        })
        .collect();
    channels.sort_by_key(|c| (-c.rect.y1, c.rect.x0));
    Ok(Gates {
        channels,
        labels: labelled.into_iter().map(|(_, name)| name).collect(),
    })
}

/// Channels with the overlapping pieces of one net joined, as where a gate crosses two
/// overlapping Activ shapes.
fn merge_overlapping<T: PartialEq + Copy>(mut channels: Vec<(Rect, T)>) -> Vec<(Rect, T)> {
    let mut merged: Vec<(Rect, T)> = Vec::new();
    while let Some((mut r, device)) = channels.pop() {
        while let Some(k) = channels
            .iter()
            .position(|(other, d)| *d == device && intersection(&r, other).is_some())
        {
            r = r.union(&channels.swap_remove(k).0);
        }
        merged.push((r, device));
    }
    merged
}

/// Area-weighted centre of rectangles, in nm.
fn centre(rects: &[Rect]) -> (f64, f64) {
    let area: i128 = rects.iter().map(|r| r.area()).sum();
    let (sx, sy) = doubled_moments(rects);
    (sx as f64 / (2 * area) as f64, sy as f64 / (2 * area) as f64)
}

/// Sums of area times twice the centre, so that every term is an integer.
fn doubled_moments(rects: &[Rect]) -> (i128, i128) {
    rects.iter().fold((0, 0), |(sx, sy), r| {
        let a = r.area();
        (
            sx + a * (r.x0 + r.x1) as i128,
            sy + a * (r.y0 + r.y1) as i128,
        )
    })
}

/// True when the two centres differ by less than one grid step in x and in y, compared in
/// integers.
fn within_grid(first: &[Rect], second: &[Rect]) -> bool {
    let a1: i128 = first.iter().map(|r| r.area()).sum();
    let a2: i128 = second.iter().map(|r| r.area()).sum();
    let (x1, y1) = doubled_moments(first);
    let (x2, y2) = doubled_moments(second);
    let bound = 2 * GRID as i128 * a1 * a2;
    (x1 * a2 - x2 * a1).abs() < bound && (y1 * a2 - y2 * a1).abs() < bound
}

fn intersection(a: &Rect, b: &Rect) -> Option<Rect> {
    let r = Rect {
        x0: a.x0.max(b.x0),
        y0: a.y0.max(b.y0),
        x1: a.x1.min(b.x1),
        y1: a.y1.min(b.y1),
    };
    (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
}

/// True when two rectangles of one layer overlap or share an edge of some length.
fn joined(a: &Rect, b: &Rect) -> bool {
    let x = a.x0.max(b.x0) <= a.x1.min(b.x1);
    let y = a.y0.max(b.y0) <= a.y1.min(b.y1);
    let along = a.x0.max(b.x0) < a.x1.min(b.x1) || a.y0.max(b.y0) < a.y1.min(b.y1);
    x && y && along
}

fn rects(layout: &FlatLayout, layer: Layer) -> Result<Vec<Rect>, CentroidError> {
    Ok(layout.rectangles(layer)?)
}

/// Connectivity of GatPoly and the metals through their contacts and vias. Activ is left
/// out, so that a gate net stops at the contacts of the diffusion.
struct Nets {
    /// every conductor rectangle with its layer
    shapes: Vec<(Layer, Rect)>,
    parent: Vec<usize>,
}

impl Nets {
    fn new(layout: &FlatLayout) -> Result<Self, CentroidError> {
        let conductors: Vec<Layer> = std::iter::once(GATPOLY)
            .chain(METALS.iter().map(|m| m.drawing))
            .collect();
        let mut shapes = Vec::new();
        for layer in &conductors {
            for r in rects(layout, *layer)? {
                shapes.push((*layer, r));
            }
        }
        let mut nets = Nets {
            parent: (0..shapes.len()).collect(),
            shapes,
        };

        // shapes of one layer
        for layer in &conductors {
            let mut own: Vec<(usize, Rect)> = nets.rects_of(*layer).collect();
            own.sort_by_key(|(_, r)| r.x0);
            for (k, (i, a)) in own.iter().enumerate() {
                for (j, b) in own[k + 1..].iter() {
                    if b.x0 > a.x1 {
                        break;
                    }
                    if joined(a, b) {
                        nets.union(*i, *j);
                    }
                }
            }
        }

        // cuts between neighbouring layers
        let mut cut_layers = vec![(CONT, GATPOLY, METALS[0].drawing)];
        for (level, via) in VIAS.iter().enumerate() {
            cut_layers.push((*via, METALS[level].drawing, METALS[level + 1].drawing));
        }
        for (cut, below, above) in cut_layers {
            for hole in rects(layout, cut)? {
                let lower: Vec<usize> = nets
                    .rects_of(below)
                    .filter(|(_, r)| intersection(r, &hole).is_some())
                    .map(|(i, _)| i)
                    .collect();
                let upper: Vec<usize> = nets
                    .rects_of(above)
                    .filter(|(_, r)| intersection(r, &hole).is_some())
                    .map(|(i, _)| i)
                    .collect();
                let touched: Vec<usize> = lower.into_iter().chain(upper).collect();
                for pair in touched.windows(2) {
                    nets.union(pair[0], pair[1]);
                }
            }
        }
        Ok(nets)
    }

    fn rects_of(&self, layer: Layer) -> impl Iterator<Item = (usize, Rect)> + '_ {
        self.shapes
            .iter()
            .enumerate()
            .filter(move |(_, (l, _))| *l == layer)
            .map(|(i, (_, r))| (i, *r))
    }

    fn root(&self, mut i: usize) -> usize {
        while self.parent[i] != i {
            i = self.parent[i];
        }
        i
    }

    fn union(&mut self, a: usize, b: usize) {
        let (ra, rb) = (self.root(a), self.root(b));
        if ra != rb {
            self.parent[ra.max(rb)] = ra.min(rb);
        }
    }

    /// Every text on a drawn shape of its layer number, with the net of that shape.
    fn labels(&self, layout: &FlatLayout) -> Vec<(usize, String)> {
        let mut found = Vec::new();
        for ((number, _), text, at) in &layout.texts {
            for (i, (layer, r)) in self.shapes.iter().enumerate() {
                let inside = r.x0 <= at.x && at.x <= r.x1 && r.y0 <= at.y && at.y <= r.y1;
                if layer.layer == *number && inside {
                    found.push((self.root(i), text.clone()));
                }
            }
        }
        found.sort();
        found.dedup();
        found
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use pemrf_layout::{Cell, Library, Point};
    use pemrf_sg13g2::layers::{
        METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, METAL3, METAL3_TEXT, VIA1, VIA2,
    };

    const UNIT: Nm = 2000;
    const WIDTH: Nm = 2000;
    const ROW: Nm = 5000;

    /// A unit of two fingers with its gate contact, at the lower left corner (x, y) of its
    /// stretch of the row, and the Metal1 pad of its gate.
    fn unit(cell: &mut Cell, x: Nm, y: Nm) -> Rect {
        for finger in [300, 1300] {
            cell.rect(
                GATPOLY,
                Rect::new(x + finger, y - 200, x + finger + 500, y + WIDTH + 600),
            );
        }
        cell.rect(
            GATPOLY,
            Rect::new(x + 300, y + WIDTH + 300, x + 1800, y + WIDTH + 600),
        );
        cell.rect(
            CONT,
            Rect::new(x + 970, y + WIDTH + 370, x + 1130, y + WIDTH + 530),
        );
        let pad = Rect::new(x + 900, y + WIDTH + 300, x + 1200, y + WIDTH + 600);
        cell.rect(METAL1, pad);
        pad
    }

    /// A pair drawn as `rows` (from the top, with a dummy unit on S at both ends of each row),
    /// each unit's gate labelled on its own pad, and the units of `moved` shifted by (dx, dy).
    fn pair(rows: &[&str], moved: &dyn Fn(usize, char) -> (Nm, Nm)) -> Cell {
        let mut cell = Cell::new("pair");
        let mut index = 0;
        for (r, row) in rows.iter().enumerate() {
            let y = (rows.len() - 1 - r) as Nm * ROW;
            let letters: Vec<char> = std::iter::once('D')
                .chain(row.chars())
                .chain(std::iter::once('D'))
                .collect();
            for (u, letter) in letters.iter().enumerate() {
                let (dx, dy) = if *letter == 'D' {
                    (0, 0)
                } else {
                    index += 1;
                    moved(index - 1, *letter)
                };
                let x = u as Nm * UNIT + dx;
                cell.rect(ACTIV, Rect::new(x, y + dy, x + UNIT + 300, y + dy + WIDTH));
                let pad = unit(&mut cell, x, y + dy);
                let label = match letter {
                    'A' => "GA",
                    'B' => "GB",
                    _ => "S",
                };
                cell.label(METAL1_TEXT, label, pad.centre());
            }
        }
        cell
    }

    fn still(_: usize, _: char) -> (Nm, Nm) {
        (0, 0)
    }

    fn check(cell: Cell, declaration: &Declaration) -> Result<CentroidReport, CentroidError> {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("pair.gds");
        let mut library = Library::new("pair");
        library.add(cell);
        gds::write(&library, "pair", &path).unwrap();
        check_file(&path, declaration)
    }

    fn abba() -> Declaration {
        Declaration::new("GA", "GB", &["ABBA"])
    }

    #[test]
    fn declared_patterns_pass() {
        let report = check(pair(&["ABBA"], &still), &abba()).unwrap();
        assert!(report.passed(), "{report}");
        assert_eq!(report.found, vec!["AABBBBAA"]);
        assert_eq!(report.first.channels.len(), 4);
        assert_eq!(report.second.channels.len(), 4);

        let two_rows = Declaration::new("GA", "GB", &["ABBA", "BAAB"]);
        let report = check(pair(&["ABBA", "BAAB"], &still), &two_rows).unwrap();
        assert!(report.passed(), "{report}");
        assert_eq!(report.found, vec!["AABBBBAA", "BBAAAABB"]);

        // a second Activ shape under the whole row splits no channel
        let mut cell = pair(&["ABBA"], &still);
        cell.rect(ACTIV, Rect::new(0, 0, 6 * UNIT + 300, WIDTH));
        let report = check(cell, &abba()).unwrap();
        assert!(report.passed(), "{report}");
        assert_eq!(report.first.channels.len(), 4);
    }

    #[test]
    fn two_units_swapped_fail() {
        let report = check(pair(&["BABA"], &still), &abba()).unwrap();
        assert!(!report.follows_pattern(), "{report}");
        assert!(!report.centred, "{report}");
        assert!(!report.passed());
        assert_eq!(report.offset(), (-UNIT as f64, 0.0));
        assert!(
            report.to_string().contains("placed as BBAABBAA"),
            "{report}"
        );

        // swapped across the rows: the pattern breaks while the centres still meet
        let two_rows = Declaration::new("GA", "GB", &["ABBA", "BAAB"]);
        let report = check(pair(&["BABA", "ABAB"], &still), &two_rows).unwrap();
        assert!(report.centred, "{report}");
        assert!(!report.follows_pattern());
        assert!(!report.passed());
    }

    #[test]
    fn one_grid_step_off_centre_fails() {
        for (dx, dy) in [(GRID, 0), (-GRID, 0), (0, GRID), (0, -GRID)] {
            let moved = move |_: usize, letter: char| if letter == 'A' { (dx, dy) } else { (0, 0) };
            let report = check(pair(&["ABBA"], &moved), &abba()).unwrap();
            assert!(report.follows_pattern(), "{report}");
            assert!(!report.centred, "{dx} {dy}: {report}");
            assert!(report.to_string().contains("not within one 5 nm grid step"));
        }

        // one unit of two moved by a grid step moves its device by half a step
        let half = |index: usize, _: char| if index == 0 { (GRID, 0) } else { (0, 0) };
        let report = check(pair(&["ABBA"], &half), &abba()).unwrap();
        assert!(report.passed(), "{report}");
        assert_eq!(report.offset(), (-2.5, 0.0));
    }

    #[test]
    fn devices_in_the_other_order_give_the_same_verdict() {
        let reversed = Declaration::new("GB", "GA", &["BAAB"]);
        let shifted = |_: usize, letter: char| if letter == 'B' { (GRID, 0) } else { (0, 0) };
        for (rows, moved, verdict) in [
            (["ABBA"], &still as &dyn Fn(usize, char) -> (Nm, Nm), true),
            (["BABA"], &still, false),
            (["ABBA"], &shifted, false),
        ] {
            let forward = check(pair(&rows, moved), &abba()).unwrap();
            let backward = check(pair(&rows, moved), &reversed).unwrap();
            assert_eq!(forward.passed(), verdict, "{forward}");
            assert_eq!(backward.passed(), verdict, "{backward}");
            assert_eq!(forward.offset().0, -backward.offset().0);
        }
    }

    #[test]
    fn gate_traced_through_vias_to_one_label() {
        let mut cell = Cell::new("pair");
        cell.rect(ACTIV, Rect::new(0, 0, 4 * UNIT + 300, WIDTH));
        let line_a = Rect::new(0, 6000, 4 * UNIT, 6400);
        let line_b = Rect::new(0, 8000, 4 * UNIT, 8400);
        cell.rect(METAL2, line_a);
        cell.rect(METAL3, line_b);
        for (u, letter) in "ABBA".chars().enumerate() {
            let pad = unit(&mut cell, u as Nm * UNIT, 0);
            let riser = Rect::new(pad.x0, pad.y0, pad.x1, 8400);
            cell.rect(METAL1, riser);
            if letter == 'A' {
                cell.rect(VIA1, Rect::centred(pad.centre().x, 6200, 190, 190));
            } else {
                cell.rect(VIA1, Rect::centred(pad.centre().x, 8200, 190, 190));
                cell.rect(METAL2, Rect::centred(pad.centre().x, 8200, 400, 400));
                cell.rect(VIA2, Rect::centred(pad.centre().x, 8200, 190, 190));
            }
        }
        cell.label(METAL1_TEXT, "unrelated", Point::new(-5000, -5000));
        cell.label(METAL2_TEXT, "GA", line_a.centre());
        cell.label(METAL3_TEXT, "GB", line_b.centre());
        let report = check(cell, &abba()).unwrap();
        assert!(report.passed(), "{report}");
        assert_eq!(report.first.channels.len(), 4);
    }

    #[test]
    fn shorted_gates_fail() {
        let mut cell = pair(&["ABBA"], &still);
        cell.rect(METAL1, Rect::new(900, WIDTH + 300, 3 * UNIT, WIDTH + 600));
        let err = check(cell, &abba()).unwrap_err();
        assert!(matches!(err, CentroidError::Shorted { .. }), "{err}");
    }

    #[test]
    fn missing_label_and_unequal_units_fail() {
        let err = check(
            pair(&["ABBA"], &still),
            &Declaration::new("GA", "GC", &["ABBA"]),
        )
        .unwrap_err();
        assert!(
            matches!(&err, CentroidError::NoLabel { label, .. } if label == "GC"),
            "{err}"
        );

        // a third finger on the first unit of A
        let mut cell = pair(&["ABBA"], &still);
        cell.rect(
            GATPOLY,
            Rect::new(UNIT + 900, -200, UNIT + 1100, WIDTH + 600),
        );
        let report = check(cell, &abba()).unwrap();
        assert_eq!(report.expected, None);
        assert!(!report.passed());
        assert!(report.to_string().contains("cannot be split"), "{report}");
    }

    #[test]
    fn unusable_declarations_fail() {
        let cell = || pair(&["ABBA"], &still);
        for declaration in [
            Declaration::new("GA", "GB", &[]),
            Declaration::new("GA", "GB", &["ABBA", "BAA"]),
            Declaration::new("GA", "GB", &["ABCA"]),
            Declaration::new("GA", "GB", &["AAAA"]),
            Declaration::new("GA", "GA", &["ABBA"]),
        ] {
            let err = check(cell(), &declaration).unwrap_err();
            assert!(
                matches!(err, CentroidError::Declaration { .. }),
                "{declaration:?}: {err}"
            );
        }
    }

    #[test]
    fn missing_or_garbled_gds_fails() {
        let dir = tempfile::tempdir().unwrap();
        let missing = dir.path().join("missing.gds");
        assert!(matches!(
            check_file(&missing, &abba()),
            Err(CentroidError::Gds(_))
        ));
        let garbled = dir.path().join("garbled.gds");
        std::fs::write(&garbled, b"\x00\x06\x00\x02\x02\x58not a stream").unwrap();
        assert!(matches!(
            check_file(&garbled, &abba()),
            Err(CentroidError::Gds(_))
        ));
    }
}
