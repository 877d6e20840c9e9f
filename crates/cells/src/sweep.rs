use pemrf_layout::Cell;

use crate::centroid_pair::CentroidPair;
use crate::check::CheckError;
use crate::cmim::CmimArray;
use crate::guard_ring::{GuardRing, RingKind};
use crate::mirror::Mirror;
use crate::rppd::{Connection, RppdArray};
use crate::spiral::{Spiral, Stack};
use crate::switch::Switch;

#[derive(Clone, Debug, PartialEq)]
pub enum Primitive {
    Switch(Switch),
    GuardRing(GuardRing),
    CmimArray(CmimArray),
    Spiral(Spiral),
    RppdArray(RppdArray),
    Mirror(Mirror),
    CentroidPair(CentroidPair),
}

impl Primitive {
    pub fn name(&self) -> String {
        match self {
            Primitive::Switch(p) => p.name(),
            Primitive::GuardRing(p) => p.name(),
            Primitive::CmimArray(p) => p.name(),
            Primitive::Spiral(p) => p.name(),
            Primitive::RppdArray(p) => p.name(),
            Primitive::Mirror(p) => p.name(),
            Primitive::CentroidPair(p) => p.name(),
        }
    }

    pub fn kind(&self) -> &'static str {
        match self {
            Primitive::Switch(_) => "switch",
            Primitive::GuardRing(_) => "guard_ring",
            Primitive::CmimArray(_) => "cmim_array",
            Primitive::Spiral(_) => "spiral",
            Primitive::RppdArray(_) => "rppd_array",
            Primitive::Mirror(_) => "mirror",
            Primitive::CentroidPair(_) => "centroid_pair",
        }
    }

    /// Checks the primitive as a cell of its own, which a ringless switch is not.
    pub fn check(&self) -> Result<(), CheckError> {
        match self {
            Primitive::Switch(p) => p.check_standalone(),
            Primitive::GuardRing(p) => p.check_standalone(),
            Primitive::CmimArray(p) => p.check(),
            Primitive::Spiral(p) => p.check(),
            Primitive::RppdArray(p) => p.check(),
            Primitive::Mirror(p) => p.check(),
            Primitive::CentroidPair(p) => p.check(),
        }
    }

    pub fn cell(&self) -> Result<Cell, CheckError> {
        match self {
            Primitive::Switch(p) => p.check_standalone().and_then(|_| p.cell()),
            Primitive::GuardRing(p) => p.cell(),
            Primitive::CmimArray(p) => p.cell(),
            Primitive::Spiral(p) => p.cell(),
            Primitive::RppdArray(p) => p.cell(),
            Primitive::Mirror(p) => p.cell(),
            Primitive::CentroidPair(p) => p.cell(),
        }
    }

    /// True for a primitive whose active devices must lie inside its own substrate-tap ring.
    pub fn declares_ring(&self) -> bool {
        match self {
            Primitive::Switch(p) => p.declares_ring(),
            Primitive::GuardRing(p) => p.declares_ring(),
            Primitive::Mirror(p) => p.declares_ring(),
            Primitive::CentroidPair(p) => p.declares_ring(),
            Primitive::CmimArray(_) | Primitive::Spiral(_) | Primitive::RppdArray(_) => false,
        }
    }
}

/// The fixed sweep that `pemrf build` draws and signoff judges, from the smallest legal
/// parameters of each primitive to the Class E stage's scale. Every cell stands alone, so no
/// ringless switch is in it.
pub fn sweep() -> Vec<Primitive> {
    let mut strapped_to_metal2 = Switch::new(2.0, 4, 1.0);
    strapped_to_metal2.strap_top = 2;
    let mut strapped_to_metal5 = Switch::new(5.0, 8, 0.8);
    strapped_to_metal5.strap_top = 5;
    let mut stage = Switch::new(10.0, 32, 0.6);
    stage.bus_width = 3.0;
    let mut wide_ring = Switch::pmos(5.0, 8, 0.5);
    wide_ring.ring_width = Some(1.0);
    let mut shielded = Spiral::new(3, 20.0, 5.0, 200.0);
    shielded.shield = true;
    let mut stacked = Spiral::new(4, 20.0, 5.0, 160.0);
    stacked.stack = Stack::TopMetal2TopMetal1;
    let mut large = Spiral::new(6, 10.0, 3.0, 140.0);
    large.stack = Stack::TopMetal2TopMetal1;
    large.shield = true;
    vec![
        Primitive::Switch(Switch::new(0.3, 1, 0.6)),
        Primitive::Switch(strapped_to_metal2),
        Primitive::Switch(strapped_to_metal5),
        Primitive::Switch(stage),
        Primitive::Switch(Switch::pmos(0.3, 1, 0.5)),
        Primitive::Switch(wide_ring),
        Primitive::GuardRing(GuardRing::new(RingKind::Substrate, 3.04, 3.53, 0.3)),
        Primitive::GuardRing(GuardRing::new(RingKind::Substrate, 20.0, 10.0, 1.0)),
        Primitive::GuardRing(GuardRing::new(RingKind::Well, 2.94, 3.53, 0.3)),
        Primitive::GuardRing(GuardRing::new(RingKind::Well, 8.0, 5.0, 0.5)),
        Primitive::CmimArray(CmimArray::new(1.145, 1.145, 1, 1)),
        Primitive::CmimArray(CmimArray::new(5.0, 5.0, 2, 2)),
        Primitive::CmimArray(CmimArray::new(7.0, 3.0, 1, 3)),
        Primitive::CmimArray(CmimArray::new(10.0, 10.0, 4, 4)),
        Primitive::Spiral(Spiral::new(2, 8.0, 2.0, 70.0)),
        Primitive::Spiral(shielded),
        Primitive::Spiral(stacked),
        Primitive::Spiral(large),
        Primitive::RppdArray(RppdArray::new(Connection::Series, 1.0, 10.0, 4)),
        Primitive::RppdArray(RppdArray::new(Connection::Parallel, 2.0, 5.0, 2)),
        Primitive::RppdArray(RppdArray::new(Connection::Series, 0.5, 4.0, 8)),
        Primitive::Mirror(Mirror::new(1, 1, 2.0, 1.0)),
        Primitive::Mirror(Mirror::new(2, 4, 5.0, 0.6)),
        Primitive::Mirror(Mirror::pmos(1, 2, 1.0, 0.5)),
        Primitive::CentroidPair(CentroidPair::new(&["ABBA"], 2.0, 1.0)),
        Primitive::CentroidPair(CentroidPair::new(&["ABBA", "BAAB"], 1.0, 0.6)),
        Primitive::CentroidPair(CentroidPair::pmos(&["ABBA"], 2.0, 0.5)),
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
        let kinds = [
            "switch",
            "guard_ring",
            "cmim_array",
            "spiral",
            "rppd_array",
            "mirror",
            "centroid_pair",
        ];
        for kind in kinds {
            assert!(
                all.iter().filter(|p| p.kind() == kind).count() >= 3,
                "{kind}"
            );
        }
    }
}
