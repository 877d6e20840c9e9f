pub mod bypass;
pub mod check;
pub mod classe_pa;
pub mod error;
pub mod record;
pub mod solve;

pub use classe_pa::Schematic;
pub use error::BlockError;
pub use record::Record;
