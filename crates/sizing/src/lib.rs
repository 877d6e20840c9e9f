pub mod article;
pub mod description;
pub mod error;
pub mod expm;
pub mod fixed;
pub mod netlist;
pub mod networks;
pub mod sizing;
pub mod spice;
pub mod steady;
pub mod switch;

pub use error::{Result, SizingError};
pub use netlist::{Netlist, Wave};
pub use steady::{Analysis, Figures, Steady, Waveforms};
pub use switch::{Conductance, SimpleSwitch};
