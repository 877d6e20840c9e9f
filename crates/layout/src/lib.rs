pub mod cell;
pub mod gds;
pub mod geom;
pub mod lef;
pub mod spice;

pub use cell::{
    Cell, Conductor, Device, Direction, Geometry, Instance, Label, Layer, Library, Orientation,
    Port, PortUse, Shape,
};
pub use geom::{um, Nm, Point, Polygon, Rect};
