mod common;

use std::collections::BTreeMap;

use pemrf_cells::spiral::crowding::{self, Geometry, Sample, FITTED_SET, HELD_OUT};
use pemrf_cells::spiral::filament::{Counts, Winding};
use pemrf_cells::spiral::model::{self as spiral_model, CORNERS};
use pemrf_cells::spiral::{Spiral, Stack};
use pemrf_sg13g2::layers::Metal;

use common::listed_miss;

const FREQUENCY: f64 = spiral_model::FREQUENCY;

/// The largest error of the stored constants over the fitted set, rounded up.
const STATED_ERROR: [(Stack, f64); 2] =
    [(Stack::TopMetal2, 0.07), (Stack::TopMetal2TopMetal1, 0.08)];

/// Filament R at 2.4 GHz over the mitred count of squares of the 2-turn spirals of the fitted
/// set, at typ, slow_hot and fast_cold.
const SUBSET: [(Stack, Geometry, [f64; 3]); 8] = [
    (
        Stack::TopMetal2,
        FITTED_SET[0],
        [1.186560, 1.096320, 1.400390],
    ),
    (
        Stack::TopMetal2,
        FITTED_SET[5],
        [1.319989, 1.195752, 1.574572],
    ),
    (
        Stack::TopMetal2,
        FITTED_SET[10],
        [1.366492, 1.235594, 1.629265],
    ),
    (
        Stack::TopMetal2,
        FITTED_SET[15],
        [1.463428, 1.318482, 1.752390],
    ),
    (
        Stack::TopMetal2TopMetal1,
        FITTED_SET[0],
        [1.360724, 1.200913, 1.721623],
    ),
    (
        Stack::TopMetal2TopMetal1,
        FITTED_SET[5],
        [1.595921, 1.384585, 2.047081],
    ),
    (
        Stack::TopMetal2TopMetal1,
        FITTED_SET[10],
        [1.678227, 1.453615, 2.155551],
    ),
    (
        Stack::TopMetal2TopMetal1,
        FITTED_SET[15],
        [1.845688, 1.592359, 2.388637],
    ),
];

fn stated_bound(stack: Stack) -> f64 {
    STATED_ERROR
        .iter()
        .find(|(s, _)| *s == stack)
        .map(|(_, e)| *e)
        .unwrap()
}

fn spiral(geometry: &Geometry, stack: Stack) -> Spiral {
    let mut spiral = Spiral::new(
        geometry.turns,
        geometry.width,
        geometry.spacing,
        geometry.inner_diameter,
    );
    spiral.stack = stack;
    spiral
}

/// Filament R at 2.4 GHz over the mitred count of squares at every corner, the network built
/// once and solved with each corner's sheet resistances.
fn filament_ratios(geometry: &Geometry, stack: Stack) -> [f64; 3] {
    let spiral = spiral(geometry, stack);
    let network = Winding::spiral(&spiral, 0.011, 27.0, Counts::STANDARD)
        .unwrap()
        .network()
        .unwrap();
    CORNERS.map(|corner| {
        let winding = Winding::spiral(
            &spiral,
            corner.rsh_tm2,
            corner.temperature,
            Counts::STANDARD,
        )
        .unwrap();
        winding.resistance_ratio(&network, FREQUENCY).unwrap()
    })
}

/// The samples of `geometries` with the name of each one's corner.
fn fit_samples(rows: &[(Geometry, [f64; 3])], stack: Stack) -> Vec<(&'static str, Sample)> {
    let mut samples = Vec::new();
    for (geometry, ratios) in rows {
        for (corner, ratio) in CORNERS.iter().zip(ratios) {
            let sample = Sample::new(*geometry, stack, corner, *ratio).unwrap();
            samples.push((corner.name, sample));
        }
    }
    samples
}

/// The largest error of `constants` at each corner, with its geometry.
fn report(stack: Stack, constants: &crowding::Constants, samples: &[(&'static str, Sample)]) {
    let mut worst: BTreeMap<&str, (f64, Geometry)> = BTreeMap::new();
    for (corner, sample) in samples {
        let error = sample.error(constants);
        let entry = worst.entry(corner).or_insert((0.0, sample.geometry));
        if error.abs() > entry.0.abs() {
            *entry = (error, sample.geometry);
        }
    }
    for (corner, (error, g)) in worst {
        println!(
            "{stack:?} {corner}: largest error {:+.1} % at W {} S {} {} turns {} um",
            100.0 * error,
            g.width,
            g.spacing,
            g.turns,
            g.inner_diameter
        );
    }
}

/// Filament R over the squares count and the model's, at every corner of `stack`.
fn held_out_rows(stack: Stack) -> Vec<(&'static str, f64, f64)> {
    let spiral = spiral(&HELD_OUT, stack);
    let filament = filament_ratios(&HELD_OUT, stack);
    let mut rows = Vec::new();
    for (corner, filament) in CORNERS.iter().zip(filament) {
        let lumped = spiral_model::lumped(&spiral, corner, FREQUENCY).unwrap();
        let sheet = spiral_model::sheet_resistance(Metal::TopMetal2, corner);
        let crowd = crowding::factor(&HELD_OUT, FREQUENCY, sheet, stack).unwrap();
        assert!(
            (lumped.crowding / crowd - 1.0).abs() < 1e-12,
            "{stack:?} {}: the model's crowding {} against {crowd}",
            corner.name,
            lumped.crowding
        );
        rows.push((corner.name, filament, lumped.skin * crowd));
    }
    rows
}

fn check(stack: Stack) {
    let rows = held_out_rows(stack);
    let mut misses = Vec::new();
    for (corner, filament, model) in &rows {
        let error = model / filament - 1.0;
        println!(
            "{stack:?} {corner}: filament {filament:.3}, model {model:.3}, error {:+.1} %",
            100.0 * error
        );
        if error.abs() > 0.10 {
            misses.push(format!("{corner} {:+.1} %", 100.0 * error));
        }
    }
    assert!(
        misses.is_empty(),
        "{stack:?} misses 10 % at {}",
        misses.join(", ")
    );
}

#[test]
fn topmetal2_model_meets_the_filament_calculation() {
    check(Stack::TopMetal2);
}

#[test]
fn topmetal2_topmetal1_model_meets_the_filament_calculation() {
    check(Stack::TopMetal2TopMetal1);
}

#[test]
fn stored_constants_meet_the_subset_of_the_fitted_set() {
    for stack in [Stack::TopMetal2, Stack::TopMetal2TopMetal1] {
        let mut rows = Vec::new();
        for (subset_stack, geometry, stored) in SUBSET {
            if subset_stack != stack {
                continue;
            }
            assert!(FITTED_SET.contains(&geometry), "{geometry:?}");
            let ratios = filament_ratios(&geometry, stack);
            for (ratio, stored) in ratios.iter().zip(stored) {
                assert!(
                    (ratio / stored - 1.0).abs() < 1e-5,
                    "{stack:?} {geometry:?}: filament {ratio} against the stored {stored}"
                );
            }
            rows.push((geometry, ratios));
        }
        let constants = crowding::constants(stack);
        let samples = fit_samples(&rows, stack);
        report(stack, &constants, &samples);
        let only: Vec<Sample> = samples.iter().map(|(_, s)| *s).collect();
        let largest = crowding::largest_error(&constants, &only).unwrap();
        assert!(
            largest.abs() < stated_bound(stack),
            "{stack:?}: {largest:+.4}"
        );
    }
}

/// The underpass's resistance at 2.4 GHz and at dc from the filament calculation, as the
/// difference of the chain with the underpass and the same chain ending at the landing.
fn underpass_rows(spiral: &Spiral) -> Vec<(&'static str, f64, f64, f64)> {
    let mut rows = Vec::new();
    for corner in &CORNERS {
        let with = Winding::spiral_with_underpass(
            spiral,
            corner.rsh_tm2,
            corner.temperature,
            Counts::STANDARD,
        )
        .unwrap();
        let mut without = with.clone();
        without.underpass = None;
        let resistance =
            |winding: &Winding| winding.network().unwrap().impedance(FREQUENCY).unwrap().re;
        let total = resistance(&with);
        let ac = total - resistance(&without);
        let dc = with.dc_resistance().unwrap() - without.dc_resistance().unwrap();
        rows.push((corner.name, total, ac, dc));
    }
    rows
}

#[test]
fn underpass_moves_less_than_2_percent_from_dc_to_2g4() {
    let mut misses = Vec::new();
    for (turns, inner_diameter) in [(4, 160.0), (2, 120.0)] {
        for stack in [Stack::TopMetal2, Stack::TopMetal2TopMetal1] {
            let mut spiral = Spiral::new(turns, 20.0, 5.0, inner_diameter);
            spiral.stack = stack;
            for (corner, total, ac, dc) in underpass_rows(&spiral) {
                let change = (ac - dc) / total;
                println!(
                    "{} {corner}: underpass {ac:.4} ohm at 2.4 GHz, {dc:.4} at dc, {:.1} % of {total:.3} ohm, change {:+.2} %",
                    spiral.name(),
                    100.0 * ac / total,
                    100.0 * change
                );
                if change.abs() >= 0.02 {
                    misses.push((spiral.name(), corner, change));
                }
            }
        }
    }

    // a miss must stand on signoff/pending with its corner and figure
    for (name, corner, change) in misses {
        let key = format!("miss:spiral:underpass_ac:{name}");
        let figure = format!("{corner} {:+.2} %", 100.0 * change);
        if let Err(problem) = listed_miss(&key, &[&figure]) {
            panic!("the underpass moves {figure} at {name}: {problem}");
        }
    }
}

/// Takes about three minutes in release, so it runs on request (`--ignored`).
#[test]
#[ignore]
fn fitted_set_gives_the_stated_constants() {
    for stack in [Stack::TopMetal2, Stack::TopMetal2TopMetal1] {
        let rows: Vec<(Geometry, [f64; 3])> = FITTED_SET
            .iter()
            .map(|g| (*g, filament_ratios(g, stack)))
            .collect();
        let samples = fit_samples(&rows, stack);
        let only: Vec<Sample> = samples.iter().map(|(_, s)| *s).collect();
        let stated = crowding::constants(stack);
        let fitted = crowding::fit(&only).unwrap();
        let (stated_error, fitted_error) = (
            crowding::largest_error(&stated, &only).unwrap(),
            crowding::largest_error(&fitted, &only).unwrap(),
        );
        println!("{stack:?}: fitted {fitted:?}, largest error {fitted_error:+.4}, stated {stated_error:+.4}");
        report(stack, &stated, &samples);
        assert!(
            (stated.scale / fitted.scale - 1.0).abs() < 1e-3,
            "{stack:?}"
        );
        assert!(
            (stated.saturation / fitted.saturation - 1.0).abs() < 1e-3,
            "{stack:?}"
        );
        for (stated_exponent, fitted_exponent) in [
            (stated.turn_exponent, fitted.turn_exponent),
            (stated.fill_exponent, fitted.fill_exponent),
            (stated.width_exponent, fitted.width_exponent),
        ] {
            assert!(
                (stated_exponent - fitted_exponent).abs() < 1e-3,
                "{stack:?}"
            );
        }
        assert!((stated_error.abs() - fitted_error.abs()).abs() < 1e-3);
        assert!(
            stated_error.abs() < stated_bound(stack),
            "{stack:?}: {stated_error}"
        );
    }
}
