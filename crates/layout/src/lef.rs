use std::path::Path;

use lef21::{
    LefDbuPerMicron, LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro,
    LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefUnits,
};

use crate::cell::{Cell, Conductor, Direction, Geometry, PortUse};
use crate::geom::{Nm, Point, Rect};

#[derive(Debug, thiserror::Error)]
pub enum LefError {
    #[error("cell {0} has no shapes, so it has no size")]
    Empty(String),
    #[error("cell {0} has instances; flatten it before writing its abstract")]
    Hierarchical(String),
    #[error("cell {cell}: port {port} is on {layer}, which is not a routing layer")]
    PortLayer {
        cell: String,
        port: String,
        layer: String,
    },
    #[error("writing {path}: {message}")]
    Write { path: String, message: String },
}

fn dec(nm: Nm) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn point(p: Point) -> LefPoint {
    LefPoint::new(dec(p.x), dec(p.y))
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        point(Point::new(r.x0, r.y0)),
        point(Point::new(r.x1, r.y1)),
    ))
}

fn geometry(g: &Geometry) -> LefGeometry {
    match g {
        Geometry::Rect(r) => rect(r),
        Geometry::Polygon(p) => LefGeometry::Shape(LefShape::Polygon(
            p.points.iter().map(|q| point(*q)).collect(),
        )),
    }
}

fn layer_geometries(name: &str, geometries: Vec<LefGeometry>) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries,
        ..Default::default()
    }
}

/// The cell's abstract as a LEF macro of class BLOCK.
///
/// Every drawn shape on a routing layer that is not itself a port is an obstruction, so a
/// router sees all of the cell's metal. The origin is the lower left corner of the bounding box.
pub fn macro_of(cell: &Cell, routing: &[Conductor]) -> Result<LefMacro, LefError> {
    if !cell.instances.is_empty() {
        return Err(LefError::Hierarchical(cell.name.clone()));
    }
    let bbox = cell
        .bbox()
        .ok_or_else(|| LefError::Empty(cell.name.clone()))?;
    let mut m = LefMacro::new(cell.name.clone());
    m.class = Some(LefMacroClass::Block { tp: None });
    m.origin = Some(point(Point::new(-bbox.x0, -bbox.y0)));
    m.size = Some((dec(bbox.width()), dec(bbox.height())));

    for name in cell.port_names() {
        let shapes: Vec<_> = cell.ports.iter().filter(|p| p.name == name).collect();
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for p in &shapes {
            if !routing.contains(&p.conductor) {
                return Err(LefError::PortLayer {
                    cell: cell.name.clone(),
                    port: p.name.clone(),
                    layer: p.conductor.name.to_string(),
                });
            }
            match layers.iter_mut().find(|l| l.layer_name == p.conductor.name) {
                Some(l) => l.geometries.push(rect(&p.rect)),
                None => layers.push(layer_geometries(p.conductor.name, vec![rect(&p.rect)])),
            }
        }
        let first = shapes[0];
        m.pins.push(LefPin {
            name: name.clone(),
            direction: Some(match first.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::InOut => LefPinDirection::Inout,
            }),
            use_: Some(match first.usage {
                PortUse::Signal => LefPinUse::Signal,
                PortUse::Power => LefPinUse::Power,
                PortUse::Ground => LefPinUse::Ground,
            }),
            ports: vec![LefPort {
                class: None,
                layers,
            }],
            ..Default::default()
        });
    }

    // obstructions, one entry per routing layer
    for conductor in routing {
        let port_rects: Vec<Rect> = cell
            .ports
            .iter()
            .filter(|p| p.conductor == *conductor)
            .map(|p| p.rect)
            .collect();
        let geometries: Vec<LefGeometry> = cell
            .shapes_on(conductor.drawing)
            .filter(|s| !matches!(s.geometry, Geometry::Rect(r) if port_rects.contains(&r)))
            .map(|s| geometry(&s.geometry))
            .collect();
        if !geometries.is_empty() {
            m.obs.push(layer_geometries(conductor.name, geometries));
        }
    }
    Ok(m)
}

pub fn library_of(cells: &[&Cell], routing: &[Conductor]) -> Result<LefLibrary, LefError> {
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.units = Some(LefUnits {
        database_microns: Some(
            LefDbuPerMicron::try_new(LefDecimal::new(1000, 0)).expect("1000 is a valid LEF unit"),
        ),
        ..Default::default()
    });
    for c in cells {
        lib.macros.push(macro_of(c, routing)?);
    }
    Ok(lib)
}

pub fn write(cell: &Cell, routing: &[Conductor], path: &Path) -> Result<(), LefError> {
    let lib = library_of(&[cell], routing)?;
    lib.save(path).map_err(|e| LefError::Write {
        path: path.display().to_string(),
        message: e.to_string(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Layer;

    const M1: Conductor = Conductor {
        name: "Metal1",
        drawing: Layer::new("Metal1", "drawing", 8, 0),
        pin: Layer::new("Metal1", "pin", 8, 2),
        text: Layer::new("Metal1", "text", 8, 25),
    };
    const M2: Conductor = Conductor {
        name: "Metal2",
        drawing: Layer::new("Metal2", "drawing", 10, 0),
        pin: Layer::new("Metal2", "pin", 10, 2),
        text: Layer::new("Metal2", "text", 10, 25),
    };

    fn cell() -> Cell {
        let mut c = Cell::new("demo");
        c.rect(M1.drawing, Rect::new(0, 0, 2000, 300));
        c.rect(M1.drawing, Rect::new(0, 1000, 2000, 1300));
        c.rect(
            Layer::new("Activ", "drawing", 1, 0),
            Rect::new(-500, -500, 2500, 1800),
        );
        c.port(
            "A",
            M1,
            Rect::new(0, 0, 2000, 300),
            Direction::InOut,
            PortUse::Signal,
        );
        c.port(
            "VSS",
            M1,
            Rect::new(0, 1000, 2000, 1300),
            Direction::InOut,
            PortUse::Ground,
        );
        c
    }

    #[test]
    fn abstract_has_size_pins_and_obstructions() {
        let text = library_of(&[&cell()], &[M1, M2])
            .unwrap()
            .to_string()
            .unwrap();
        assert!(text.contains("SIZE 3 BY 2.3"), "{text}");
        assert!(text.contains("ORIGIN 0.5 0.5"), "{text}");
        assert!(text.contains("PIN VSS"), "{text}");
        assert!(text.contains("USE GROUND"), "{text}");
        // both metal rectangles are pins, so no obstruction remains
        assert!(!text.contains("OBS"), "{text}");
    }

    #[test]
    fn metal_that_is_no_port_is_an_obstruction() {
        let mut c = cell();
        c.rect(M2.drawing, Rect::new(100, 100, 400, 900));
        let text = library_of(&[&c], &[M1, M2]).unwrap().to_string().unwrap();
        assert!(text.contains("OBS"), "{text}");
        assert!(text.contains("LAYER Metal2"), "{text}");
    }

    #[test]
    fn empty_cell_fails() {
        assert!(matches!(
            macro_of(&Cell::new("x"), &[M1]),
            Err(LefError::Empty(_))
        ));
    }

    #[test]
    fn port_off_the_routing_layers_fails() {
        assert!(matches!(
            macro_of(&cell(), &[M2]),
            Err(LefError::PortLayer { .. })
        ));
    }
}
