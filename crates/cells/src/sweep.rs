use pemrf_layout::Cell;

use crate::check::CheckError;
use crate::cmim::CmimArray;
use crate::guard_ring::{GuardRing, RingKind};
use crate::switch::Switch;

#[derive(Clone, Debug, PartialEq)]
pub enum Primitive {
    Switch(Switch),
    GuardRing(GuardRing),
    CmimArray(CmimArray),
}

impl Primitive {
    pub fn name(&self) -> String {
        match self {
            Primitive::Switch(p) => p.name(),
            Primitive::GuardRing(p) => p.name(),
            Primitive::CmimArray(p) => p.name(),
        }
    }

    pub fn kind(&self) -> &'static str {
        match self {
            Primitive::Switch(_) => "switch",
            Primitive::GuardRing(_) => "guard_ring",
            Primitive::CmimArray(_) => "cmim_array",
        }
    }

    pub fn check(&self) -> Result<(), CheckError> {
        match self {
            Primitive::Switch(p) => p.check(),
            Primitive::GuardRing(p) => p.check(),
            Primitive::CmimArray(p) => p.check(),
        }
    }

    pub fn cell(&self) -> Result<Cell, CheckError> {
        match self {
            Primitive::Switch(p) => p.cell(),
            Primitive::GuardRing(p) => p.cell(),
            Primitive::CmimArray(p) => p.cell(),
        }
    }

    /// True for a primitive whose active devices must lie inside its own substrate-tap ring.
    pub fn declares_ring(&self) -> bool {
        match self {
            Primitive::Switch(p) => p.declares_ring(),
            Primitive::GuardRing(_) | Primitive::CmimArray(_) => false,
        }
    }
}

/// The fixed sweep that `pemrf build` draws and signoff judges, from the smallest legal
/// parameters of each primitive to the Class E stage's scale.
pub fn sweep() -> Vec<Primitive> {
    let mut strapped_to_metal2 = Switch::new(2.0, 4, 1.0);
    strapped_to_metal2.strap_top = 2;
    let mut strapped_to_metal5 = Switch::new(5.0, 8, 0.8);
    strapped_to_metal5.strap_top = 5;
    let mut stage = Switch::new(10.0, 32, 0.6);
    stage.bus_width = 3.0;
    vec![
        Primitive::Switch(Switch::new(0.3, 1, 0.6)),
        Primitive::Switch(strapped_to_metal2),
        Primitive::Switch(strapped_to_metal5),
        Primitive::Switch(stage),
        Primitive::GuardRing(GuardRing::new(RingKind::Substrate, 0.56, 0.56, 0.3)),
        Primitive::GuardRing(GuardRing::new(RingKind::Substrate, 20.0, 10.0, 1.0)),
        Primitive::GuardRing(GuardRing::new(RingKind::Well, 0.39, 0.39, 0.3)),
        Primitive::GuardRing(GuardRing::new(RingKind::Well, 8.0, 5.0, 0.5)),
        Primitive::CmimArray(CmimArray::new(1.145, 1.145, 1, 1)),
        Primitive::CmimArray(CmimArray::new(5.0, 5.0, 2, 2)),
        Primitive::CmimArray(CmimArray::new(7.0, 3.0, 1, 3)),
        Primitive::CmimArray(CmimArray::new(10.0, 10.0, 4, 4)),
    ]
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sweep_is_legal_and_named_once() {
        let all = sweep();
        let mut names: Vec<String> = all.iter().map(|p| p.name()).collect();
        for p in &all {
            assert!(p.check().is_ok(), "{}: {:?}", p.name(), p.check());
        }
        names.sort();
        names.dedup();
        assert_eq!(names.len(), all.len());
        for kind in ["switch", "guard_ring", "cmim_array"] {
            assert!(
                all.iter().filter(|p| p.kind() == kind).count() >= 3,
                "{kind}"
            );
        }
    }
}
