use crate::geom::{Nm, Point, Polygon, Rect};

/// A GDS layer and datatype, with the kit's name and purpose for it.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub purpose: &'static str,
    pub layer: i16,
    pub datatype: i16,
}

impl Layer {
    pub const fn new(name: &'static str, purpose: &'static str, layer: i16, datatype: i16) -> Self {
        Layer {
            name,
            purpose,
            layer,
            datatype,
        }
    }
}

/// A routing layer that can carry a port: drawn shapes, pin shapes and the text that names them.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Conductor {
    /// routing layer name in LEF
    pub name: &'static str,
    pub drawing: Layer,
    pub pin: Layer,
    pub text: Layer,
}

#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub enum Geometry {
    Rect(Rect),
    Polygon(Polygon),
}

impl Geometry {
    pub fn bbox(&self) -> Option<Rect> {
        match self {
            Geometry::Rect(r) => Some(*r),
            Geometry::Polygon(p) => p.bbox(),
        }
    }

    pub fn shift(&self, dx: Nm, dy: Nm) -> Self {
        match self {
            Geometry::Rect(r) => Geometry::Rect(r.shift(dx, dy)),
            Geometry::Polygon(p) => Geometry::Polygon(p.shift(dx, dy)),
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct Shape {
    pub layer: Layer,
    pub geometry: Geometry,
}

#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub at: Point,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Direction {
    Input,
    Output,
    InOut,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum PortUse {
    Signal,
    Power,
    Ground,
}

/// A named terminal of the cell, drawn as a pin shape with its label on a conductor.
#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct Port {
    pub name: String,
    pub conductor: Conductor,
    pub rect: Rect,
    pub direction: Direction,
    pub usage: PortUse,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Orientation {
    R0,
    R90,
    R180,
    R270,
    /// mirrored about the x axis
    MX,
    /// mirrored about the y axis
    MY,
}

/// A placed subcell, with the nets its ports connect to in the parent.
#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub at: Point,
    pub orientation: Orientation,
    pub connections: Vec<(String, String)>,
}

/// A kit device of the cell's netlist, written as a subcircuit call.
#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub terminals: Vec<String>,
    pub params: Vec<(String, String)>,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub ports: Vec<Port>,
    pub instances: Vec<Instance>,
    pub devices: Vec<Device>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Cell {
            name: name.into(),
            ..Default::default()
        }
    }

    pub fn rect(&mut self, layer: Layer, r: Rect) {
        self.shapes.push(Shape {
            layer,
            geometry: Geometry::Rect(r),
        });
    }

    pub fn polygon(&mut self, layer: Layer, points: Vec<Point>) {
        self.shapes.push(Shape {
            layer,
            geometry: Geometry::Polygon(Polygon::new(points)),
        });
    }

    pub fn label(&mut self, layer: Layer, text: impl Into<String>, at: Point) {
        self.labels.push(Label {
            text: text.into(),
            layer,
            at,
        });
    }

    /// Adds a port; the drawn metal under it is the caller's to place.
    pub fn port(
        &mut self,
        name: impl Into<String>,
        conductor: Conductor,
        rect: Rect,
        direction: Direction,
        usage: PortUse,
    ) {
        self.ports.push(Port {
            name: name.into(),
            conductor,
            rect,
            direction,
            usage,
        });
    }

    pub fn device(&mut self, device: Device) {
        self.devices.push(device);
    }

    /// Port names in order of first appearance, each once; this is the subcircuit's pin order.
    pub fn port_names(&self) -> Vec<String> {
        let mut names: Vec<String> = Vec::new();
        for p in &self.ports {
            if !names.contains(&p.name) {
                names.push(p.name.clone());
            }
        }
        names
    }

    /// Bounding box of the drawn shapes and pin rectangles, without subcells.
    pub fn bbox(&self) -> Option<Rect> {
        let shapes = self.shapes.iter().filter_map(|s| s.geometry.bbox());
        let ports = self.ports.iter().map(|p| p.rect);
        shapes.chain(ports).reduce(|a, b| a.union(&b))
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }

    /// Moves every shape, label, port and instance by (dx, dy).
    pub fn shift(&mut self, dx: Nm, dy: Nm) {
        for s in &mut self.shapes {
            s.geometry = s.geometry.shift(dx, dy);
        }
        for l in &mut self.labels {
            l.at = l.at.shift(dx, dy);
        }
        for p in &mut self.ports {
            p.rect = p.rect.shift(dx, dy);
        }
        for i in &mut self.instances {
            i.at = i.at.shift(dx, dy);
        }
    }

    /// Places the lower left corner of the bounding box at the origin.
    pub fn normalise(&mut self) {
        if let Some(b) = self.bbox() {
            self.shift(-b.x0, -b.y0);
        }
    }

    /// Copies every shape, label and device of another flat cell into this one, moved by (dx, dy).
    /// Ports are not copied, so the caller decides which terminals this cell exposes.
    pub fn merge(&mut self, other: &Cell, dx: Nm, dy: Nm) {
        for s in &other.shapes {
            self.shapes.push(Shape {
                layer: s.layer,
                geometry: s.geometry.shift(dx, dy),
            });
        }
        for l in &other.labels {
            self.labels.push(Label {
                text: l.text.clone(),
                layer: l.layer,
                at: l.at.shift(dx, dy),
            });
        }
        self.devices.extend(other.devices.iter().cloned());
    }
}

/// A set of cells, written together so that instances find their masters.
#[derive(Clone, Debug, Default)]
pub struct Library {
    pub name: String,
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn new(name: impl Into<String>) -> Self {
        Library {
            name: name.into(),
            cells: Vec::new(),
        }
    }

    pub fn add(&mut self, cell: Cell) {
        self.cells.push(cell);
    }

    pub fn get(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }
}
