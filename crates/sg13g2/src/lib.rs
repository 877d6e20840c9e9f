pub mod layers;
pub mod rules;
pub mod stack;

/// The kit this crate describes, as signoff and the kit's folder name it.
pub const KIT: &str = "ihp-sg13g2";
