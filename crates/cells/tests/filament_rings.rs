use pemrf_cells::spiral::filament::{self, Winding};
use pemrf_cells::spiral::model::{self as spiral_model, CORNERS};
use pemrf_cells::spiral::rings::{self, Rings};
use pemrf_cells::spiral::{Spiral, Stack};

const FREQUENCY: f64 = spiral_model::FREQUENCY;

/// An octagon's ratio lies a few percent above the circle's, so a larger gap is a fault of
/// one of the two calculations.
const AGREEMENT: f64 = 0.05;

fn spiral(turns: u32, width: f64, spacing: f64, inner_diameter: f64, stack: Stack) -> Spiral {
    let mut spiral = Spiral::new(turns, width, spacing, inner_diameter);
    spiral.stack = stack;
    spiral
}

/// R at 2.4 GHz over R at dc from both calculations at every corner, the filament network
/// built once and solved with each corner's sheet resistances.
fn ratios(spiral: &Spiral) -> Vec<(&'static str, f64, f64)> {
    let network = Winding::spiral(spiral, 0.011, 27.0, filament::Counts::STANDARD)
        .unwrap()
        .network()
        .unwrap();
    CORNERS
        .iter()
        .map(|corner| {
            let winding = Winding::spiral(
                spiral,
                corner.rsh_tm2,
                corner.temperature,
                filament::Counts::STANDARD,
            )
            .unwrap();
            let filament = winding.resistance_ratio(&network, FREQUENCY).unwrap();
            let ring = Rings::spiral(
                spiral,
                corner.rsh_tm2,
                corner.temperature,
                rings::Counts::STANDARD,
            )
            .unwrap()
            .ratio(FREQUENCY)
            .unwrap();
            (corner.name, filament, ring)
        })
        .collect()
}

fn check(turns: u32, width: f64, spacing: f64, inner_diameter: f64) {
    let mut misses = Vec::new();
    for stack in [Stack::TopMetal2, Stack::TopMetal2TopMetal1] {
        let spiral = spiral(turns, width, spacing, inner_diameter, stack);
        for (corner, filament, ring) in ratios(&spiral) {
            let gap = filament / ring - 1.0;
            println!(
                "{} {stack:?} {corner}: filament {filament:.3}, rings {ring:.3}, {:+.1} %",
                spiral.name(),
                100.0 * gap
            );
            if gap.abs() > AGREEMENT {
                misses.push(format!("{stack:?} {corner} {:+.1} %", 100.0 * gap));
            }
        }
    }
    assert!(misses.is_empty(), "misses 5 % at {}", misses.join(", "));
}

#[test]
fn four_turns_of_20_um_at_160_um_agree() {
    check(4, 20.0, 5.0, 160.0);
}

#[test]
fn five_turns_of_10_um_at_100_um_agree() {
    check(5, 10.0, 2.0, 100.0);
}

#[test]
fn two_turns_of_20_um_at_200_um_agree() {
    check(2, 20.0, 5.0, 200.0);
}
