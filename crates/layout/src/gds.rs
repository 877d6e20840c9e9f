use std::collections::{BTreeMap, HashSet};
use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef,
    GdsTextElem, GdsUnits,
};

use crate::cell::{Cell, Geometry, Layer, Library, Orientation};
use crate::geom::{Nm, Point, Polygon, Rect};

#[derive(Debug, thiserror::Error)]
pub enum GdsError {
    #[error("cell {0} is not in the library")]
    MissingCell(String),
    #[error("cell {cell}: coordinate {value} nm does not fit a GDS record")]
    Range { cell: String, value: Nm },
    #[error("{path}: {message}")]
    Read { path: String, message: String },
    #[error("{path}: {message}")]
    Content { path: String, message: String },
    #[error("writing {path}: {message}")]
    Write { path: String, message: String },
}

/// Fixed time stamp (1 January 2000), so that equal cells give byte-identical files.
fn epoch() -> GdsDateTime {
    GdsDateTime::from(&[100, 1, 1, 0, 0, 0])
}

fn coordinate(cell: &str, v: Nm) -> Result<i32, GdsError> {
    i32::try_from(v).map_err(|_| GdsError::Range {
        cell: cell.to_string(),
        value: v,
    })
}

fn point(cell: &str, p: Point) -> Result<GdsPoint, GdsError> {
    Ok(GdsPoint::new(
        coordinate(cell, p.x)?,
        coordinate(cell, p.y)?,
    ))
}

fn strans(o: Orientation) -> Option<GdsStrans> {
    let (reflected, angle) = match o {
        Orientation::R0 => return None,
        Orientation::R90 => (false, 90.0),
        Orientation::R180 => (false, 180.0),
        Orientation::R270 => (false, 270.0),
        Orientation::MX => (true, 0.0),
        Orientation::MY => (true, 180.0),
    };
    Some(GdsStrans {
        reflected,
        abs_mag: false,
        abs_angle: false,
        mag: None,
        angle: if angle == 0.0 { None } else { Some(angle) },
    })
}

fn gds_struct(cell: &Cell) -> Result<GdsStruct, GdsError> {
    let name = cell.name.as_str();
    let mut s = GdsStruct::new(name);
    for shape in &cell.shapes {
        let corners: Vec<Point> = match &shape.geometry {
            Geometry::Rect(r) => r.corners().to_vec(),
            Geometry::Polygon(p) => p.points.clone(),
        };
        let mut xy = corners
            .iter()
            .map(|p| point(name, *p))
            .collect::<Result<Vec<_>, _>>()?;
        xy.push(xy[0].clone());
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: shape.layer.layer,
            datatype: shape.layer.datatype,
            xy,
            ..Default::default()
        }));
    }

    // ports as pin shapes with their text
    for port in &cell.ports {
        let mut xy = port
            .rect
            .corners()
            .iter()
            .map(|p| point(name, *p))
            .collect::<Result<Vec<_>, _>>()?;
        xy.push(xy[0].clone());
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: port.conductor.pin.layer,
            datatype: port.conductor.pin.datatype,
            xy,
            ..Default::default()
        }));
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: port.name.clone(),
            layer: port.conductor.text.layer,
            texttype: port.conductor.text.datatype,
            xy: point(name, port.rect.centre())?,
            ..Default::default()
        }));
    }

    for label in &cell.labels {
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.layer,
            texttype: label.layer.datatype,
            xy: point(name, label.at)?,
            ..Default::default()
        }));
    }
    for inst in &cell.instances {
        s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: inst.cell.clone(),
            xy: point(name, inst.at)?,
            strans: strans(inst.orientation),
            ..Default::default()
        }));
    }
    s.dates.modified = epoch();
    s.dates.accessed = epoch();
    Ok(s)
}

/// Builds the GDS library of `top` and every cell it instantiates, subcells first.
pub fn to_gds(library: &Library, top: &str) -> Result<GdsLibrary, GdsError> {
    let mut order: Vec<&Cell> = Vec::new();
    let mut seen: HashSet<&str> = HashSet::new();
    fn visit<'a>(
        library: &'a Library,
        name: &str,
        order: &mut Vec<&'a Cell>,
        seen: &mut HashSet<&'a str>,
    ) -> Result<(), GdsError> {
        let cell = library
            .get(name)
            .ok_or_else(|| GdsError::MissingCell(name.to_string()))?;
        if seen.contains(cell.name.as_str()) {
            return Ok(());
        }
        seen.insert(cell.name.as_str());
        for inst in &cell.instances {
            visit(library, &inst.cell, order, seen)?;
        }
        order.push(cell);
        Ok(())
    }
    visit(library, top, &mut order, &mut seen)?;

    let mut lib = GdsLibrary::new(library.name.clone());
    lib.units = GdsUnits::new(1e-3, 1e-9);
    for cell in order {
        lib.structs.push(gds_struct(cell)?);
    }
    lib.set_all_dates(epoch());
    Ok(lib)
}

pub fn write(library: &Library, top: &str, path: &Path) -> Result<(), GdsError> {
    let lib = to_gds(library, top)?;
    lib.save(path).map_err(|e| GdsError::Write {
        path: path.display().to_string(),
        message: e.to_string(),
    })
}

/// Flattened contents of a GDS file: polygons and texts by (layer, datatype), in nm.
#[derive(Clone, Debug, Default)]
pub struct FlatLayout {
    pub top: String,
    pub polygons: BTreeMap<(i16, i16), Vec<Polygon>>,
    pub texts: Vec<((i16, i16), String, Point)>,
}

impl FlatLayout {
    pub fn polygons_on(&self, layer: i16, datatype: i16) -> &[Polygon] {
        self.polygons
            .get(&(layer, datatype))
            .map(|v| v.as_slice())
            .unwrap_or(&[])
    }

    /// Polygons on a layer that are rectangles, as rectangles; the others are returned apart.
    pub fn rects_on(&self, layer: i16, datatype: i16) -> (Vec<Rect>, Vec<Polygon>) {
        let mut rects = Vec::new();
        let mut others = Vec::new();
        for p in self.polygons_on(layer, datatype) {
            match as_rect(p) {
                Some(r) => rects.push(r),
                None => others.push(p.clone()),
            }
        }
        (rects, others)
    }
}

/// A polygon that is not a rectangle, on a layer that must hold rectangles only.
#[derive(Debug, Clone, PartialEq, Eq, thiserror::Error)]
#[error("{layer} ({number}/{datatype}) holds a shape that is not a rectangle, spanning {span}")]
pub struct NotRectangular {
    pub layer: &'static str,
    pub number: i16,
    pub datatype: i16,
    pub span: Rect,
}

impl FlatLayout {
    /// Every polygon on a layer as a rectangle, or the first that is not one.
    pub fn rectangles(&self, layer: Layer) -> Result<Vec<Rect>, NotRectangular> {
        let (rects, others) = self.rects_on(layer.layer, layer.datatype);
        match others.first() {
            None => Ok(rects),
            Some(polygon) => Err(NotRectangular {
                layer: layer.name,
                number: layer.layer,
                datatype: layer.datatype,
                span: polygon.bbox().unwrap_or(Rect::new(0, 0, 0, 0)),
            }),
        }
    }
}

/// The rectangle that a four-cornered, axis-aligned polygon covers.
pub fn as_rect(p: &Polygon) -> Option<Rect> {
    if p.points.len() != 4 {
        return None;
    }
    let b = p.bbox()?;
    let on_corner = |q: &Point| (q.x == b.x0 || q.x == b.x1) && (q.y == b.y0 || q.y == b.y1);
    let distinct: HashSet<&Point> = p.points.iter().collect();
    if distinct.len() == 4 && p.points.iter().all(on_corner) {
        // neighbours must share an x or a y, or the outline crosses itself
        let n = p.points.len();
        let straight = (0..n).all(|i| {
            let a = p.points[i];
            let c = p.points[(i + 1) % n];
            a.x == c.x || a.y == c.y
        });
        if straight {
            return Some(b);
        }
    }
    None
}

#[derive(Clone, Copy)]
struct Transform {
    reflected: bool,
    quarter_turns: u8,
    dx: Nm,
    dy: Nm,
}

impl Transform {
    fn identity() -> Self {
        Transform {
            reflected: false,
            quarter_turns: 0,
            dx: 0,
            dy: 0,
        }
    }

    fn apply(&self, p: Point) -> Point {
        let (mut x, mut y) = (p.x, p.y);
        if self.reflected {
            y = -y;
        }
        for _ in 0..self.quarter_turns {
            let t = x;
            x = -y;
            y = t;
        }
        Point::new(x + self.dx, y + self.dy)
    }

    /// This transform applied after `inner`.
    fn compose(&self, inner: &Transform) -> Transform {
        let origin = self.apply(Point::new(inner.dx, inner.dy));
        let reflected = self.reflected ^ inner.reflected;
        let turns = if self.reflected {
            (self.quarter_turns + 4 - inner.quarter_turns % 4) % 4
        } else {
            (self.quarter_turns + inner.quarter_turns) % 4
        };
        Transform {
            reflected,
            quarter_turns: turns,
            dx: origin.x,
            dy: origin.y,
        }
    }
}

fn local_transform(
    path: &str,
    strans: &Option<GdsStrans>,
    at: &GdsPoint,
) -> Result<Transform, GdsError> {
    let mut t = Transform::identity();
    if let Some(s) = strans {
        if s.mag.map(|m| m != 1.0).unwrap_or(false) {
            return Err(GdsError::Content {
                path: path.to_string(),
                message: "a magnified reference is not supported".to_string(),
            });
        }
        let angle = s.angle.unwrap_or(0.0);
        let turns = angle / 90.0;
        if turns.fract() != 0.0 {
            return Err(GdsError::Content {
                path: path.to_string(),
                message: format!("a reference rotated by {angle} degrees is not supported"),
            });
        }
        t.reflected = s.reflected;
        t.quarter_turns = (turns.rem_euclid(4.0)) as u8;
    }
    t.dx = at.x as Nm;
    t.dy = at.y as Nm;
    Ok(t)
}

/// Reads a GDS file and flattens its single top cell.
pub fn read_flat(path: &Path) -> Result<FlatLayout, GdsError> {
    let shown = path.display().to_string();
    let bytes = std::fs::read(path).map_err(|e| GdsError::Read {
        path: shown.clone(),
        message: e.to_string(),
    })?;
    let lib = GdsLibrary::from_bytes(&bytes).map_err(|e| GdsError::Read {
        path: shown.clone(),
        message: format!("not a readable GDS file ({e})"),
    })?;
    let scale = lib.units.db_unit() / 1e-9;
    if (scale - 1.0).abs() > 1e-9 {
        return Err(GdsError::Content {
            path: shown,
            message: format!("database unit is {} m, not 1 nm", lib.units.db_unit()),
        });
    }

    let by_name: BTreeMap<&str, &GdsStruct> =
        lib.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    let mut referenced: HashSet<&str> = HashSet::new();
    for s in &lib.structs {
        for e in &s.elems {
            match e {
                GdsElement::GdsStructRef(r) => {
                    referenced.insert(r.name.as_str());
                }
                GdsElement::GdsArrayRef(r) => {
                    referenced.insert(r.name.as_str());
                }
                _ => {}
            }
        }
    }
    let tops: Vec<&str> = lib
        .structs
        .iter()
        .map(|s| s.name.as_str())
        .filter(|n| !referenced.contains(n))
        .collect();
    if tops.len() != 1 {
        return Err(GdsError::Content {
            path: shown,
            message: format!("expected one top cell, found {}", tops.len()),
        });
    }

    let mut flat = FlatLayout {
        top: tops[0].to_string(),
        ..Default::default()
    };
    let mut stack: Vec<&str> = Vec::new();
    flatten(
        &shown,
        &by_name,
        tops[0],
        Transform::identity(),
        &mut flat,
        &mut stack,
    )?;
    Ok(flat)
}

fn flatten<'a>(
    path: &str,
    by_name: &BTreeMap<&'a str, &'a GdsStruct>,
    name: &'a str,
    t: Transform,
    flat: &mut FlatLayout,
    stack: &mut Vec<&'a str>,
) -> Result<(), GdsError> {
    if stack.contains(&name) {
        return Err(GdsError::Content {
            path: path.to_string(),
            message: format!("cell {name} contains itself"),
        });
    }
    let s = by_name.get(name).ok_or_else(|| GdsError::Content {
        path: path.to_string(),
        message: format!("reference to missing cell {name}"),
    })?;
    stack.push(name);
    for e in &s.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let mut pts: Vec<Point> =
                    b.xy.iter()
                        .map(|p| t.apply(Point::new(p.x as Nm, p.y as Nm)))
                        .collect();
                if pts.len() > 1 && pts.first() == pts.last() {
                    pts.pop();
                }
                if pts.len() < 3 {
                    return Err(GdsError::Content {
                        path: path.to_string(),
                        message: format!("cell {name}: boundary with {} points", pts.len()),
                    });
                }
                flat.polygons
                    .entry((b.layer, b.datatype))
                    .or_default()
                    .push(Polygon::new(pts));
            }
            GdsElement::GdsBox(b) => {
                let pts: Vec<Point> = b.xy[..4]
                    .iter()
                    .map(|p| t.apply(Point::new(p.x as Nm, p.y as Nm)))
                    .collect();
                flat.polygons
                    .entry((b.layer, b.boxtype))
                    .or_default()
                    .push(Polygon::new(pts));
            }
            GdsElement::GdsPath(_) => {
                return Err(GdsError::Content {
                    path: path.to_string(),
                    message: format!("cell {name}: paths are not supported"),
                });
            }
            GdsElement::GdsTextElem(x) => {
                let at = t.apply(Point::new(x.xy.x as Nm, x.xy.y as Nm));
                flat.texts
                    .push(((x.layer, x.texttype), x.string.clone(), at));
            }
            GdsElement::GdsStructRef(r) => {
                let local = local_transform(path, &r.strans, &r.xy)?;
                flatten(path, by_name, &r.name, t.compose(&local), flat, stack)?;
            }
            GdsElement::GdsArrayRef(r) => {
                let base = local_transform(path, &r.strans, &r.xy[0])?;
                let cols = r.cols.max(1) as Nm;
                let rows = r.rows.max(1) as Nm;
                let step_col = (
                    (r.xy[1].x - r.xy[0].x) as Nm / cols,
                    (r.xy[1].y - r.xy[0].y) as Nm / cols,
                );
                let step_row = (
                    (r.xy[2].x - r.xy[0].x) as Nm / rows,
                    (r.xy[2].y - r.xy[0].y) as Nm / rows,
                );
                for i in 0..cols {
                    for j in 0..rows {
                        let mut local = base;
                        local.dx += i * step_col.0 + j * step_row.0;
                        local.dy += i * step_col.1 + j * step_row.1;
                        flatten(path, by_name, &r.name, t.compose(&local), flat, stack)?;
                    }
                }
            }
            GdsElement::GdsNode(_) => {}
        }
    }
    stack.pop();
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Instance;

    const M1: Layer = Layer::new("Metal1", "drawing", 8, 0);

    fn library() -> Library {
        let mut leaf = Cell::new("leaf");
        leaf.rect(M1, Rect::new(0, 0, 100, 50));
        let mut top = Cell::new("top");
        top.rect(M1, Rect::new(-10, -10, 0, 0));
        for (i, o) in [Orientation::R0, Orientation::R90, Orientation::MX]
            .iter()
            .enumerate()
        {
            top.instances.push(Instance {
                name: format!("I{i}"),
                cell: "leaf".into(),
                at: Point::new(1000 * i as Nm, 0),
                orientation: *o,
                connections: vec![],
            });
        }
        let mut lib = Library::new("test");
        lib.add(leaf);
        lib.add(top);
        lib
    }

    #[test]
    fn same_cells_give_identical_bytes() {
        let dir = tempfile::tempdir().unwrap();
        let a = dir.path().join("a.gds");
        let b = dir.path().join("b.gds");
        write(&library(), "top", &a).unwrap();
        std::thread::sleep(std::time::Duration::from_millis(1100));
        write(&library(), "top", &b).unwrap();
        assert_eq!(std::fs::read(a).unwrap(), std::fs::read(b).unwrap());
    }

    #[test]
    fn flattening_applies_orientation() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("t.gds");
        write(&library(), "top", &path).unwrap();
        let flat = read_flat(&path).unwrap();
        assert_eq!(flat.top, "top");
        let (mut rects, others) = flat.rects_on(8, 0);
        assert!(others.is_empty());
        rects.sort();
        let mut expected = vec![
            Rect::new(-10, -10, 0, 0),
            Rect::new(0, 0, 100, 50),
            Rect::new(1000 - 50, 0, 1000, 100),
            Rect::new(2000, -50, 2100, 0),
        ];
        expected.sort();
        assert_eq!(rects, expected);
    }

    #[test]
    fn missing_file_fails() {
        let err = read_flat(Path::new("no/such/file.gds")).unwrap_err();
        assert!(matches!(err, GdsError::Read { .. }));
    }

    #[test]
    fn garbled_file_fails() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("bad.gds");
        std::fs::write(&path, b"this is not a stream file").unwrap();
        assert!(read_flat(&path).is_err());

        // a valid file cut short
        let good = dir.path().join("good.gds");
        write(&library(), "top", &good).unwrap();
        let bytes = std::fs::read(&good).unwrap();
        std::fs::write(&path, &bytes[..bytes.len() / 2]).unwrap();
        assert!(read_flat(&path).is_err());
    }

    #[test]
    fn missing_master_fails_on_write() {
        let mut lib = library();
        lib.cells.retain(|c| c.name != "leaf");
        assert!(matches!(to_gds(&lib, "top"), Err(GdsError::MissingCell(_))));
    }

    #[test]
    fn rectangle_recognition() {
        let square = Polygon::new(Rect::new(0, 0, 5, 5).corners().to_vec());
        assert_eq!(as_rect(&square), Some(Rect::new(0, 0, 5, 5)));
        let crossed = Polygon::new(vec![
            Point::new(0, 0),
            Point::new(5, 5),
            Point::new(5, 0),
            Point::new(0, 5),
        ]);
        assert_eq!(as_rect(&crossed), None);
        let triangle = Polygon::new(vec![Point::new(0, 0), Point::new(5, 0), Point::new(0, 5)]);
        assert_eq!(as_rect(&triangle), None);
    }
}
