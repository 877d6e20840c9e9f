pub mod centroid_check;
pub mod check;
pub mod cmim;
pub mod draw;
pub mod guard_ring;
pub mod ring_check;
pub mod spiral;
pub mod sweep;
pub mod switch;

pub use check::CheckError;
pub use cmim::CmimArray;
pub use guard_ring::{GuardRing, RingKind};
pub use spiral::Spiral;
pub use sweep::{sweep, Primitive};
pub use switch::{Polarity, Switch};
