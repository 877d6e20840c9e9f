//! The octagonal spiral inductor: its metals and their corners, the crowding and inductance
//! fits, the geometry with its ranges, the drawing, the lumped model, the filament and
//! concentric-rings calculations that the model is checked against, and the writer of a spiral
//! cell's extracted netlist.
//!
//! The modules depend on each other in this order only, each on those before it: `metals`,
//! `crowding`, `inductance`, `geometry`, `layout`, `model`, `filament`, `rings`, `extract`.

pub mod crowding;
pub mod extract;
pub mod filament;
pub mod geometry;
pub mod inductance;
pub mod layout;
pub mod metals;
pub mod model;
pub mod rings;

pub use geometry::{
    fitted_inner_diameters, half_side, octagon, Geometry, Spiral, KEEP_OUT, WIDTH_MAX,
};
pub use metals::Stack;
