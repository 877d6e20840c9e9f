mod common;

use std::f64::consts::PI;
use std::fs;
use std::path::Path;

use common::{figure, instance, listed_miss, ngspice};

use pemrf_cells::spiral::crowding::{Geometry, FITTED_SET, HELD_OUT};
use pemrf_cells::spiral::filament::{Counts, Winding};
use pemrf_cells::spiral::inductance::{self, Sample, DC_FREQUENCY};
use pemrf_cells::spiral::model::{self as spiral_model, CORNERS, FREQUENCY};
use pemrf_cells::spiral::{Spiral, Stack};

/// The model must stay this close to the filament calculation at 100 MHz and 2.4 GHz.
const BOUND: f64 = 0.03;

/// The stage candidate of the Q table, like the review geometry left out of the fit.
const STAGE_CANDIDATE: Geometry = Geometry {
    turns: 3,
    width: 16.0,
    spacing: 5.0,
    inner_diameter: 240.0,
};

/// The model file at 10 MHz must give the dc figures, and at 2.4 GHz those of the design
/// frequency, within this.
const LADDER_BOUND: f64 = 1e-3;

const LOW_FREQUENCY: f64 = 10e6;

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

/// The filament inductance with the underpass at 100 MHz and 2.4 GHz at every corner, the
/// network built once and solved with each corner's sheet resistances.
fn filament_inductances(geometry: &Geometry, stack: Stack) -> [(f64, f64); 3] {
    let spiral = spiral(geometry, stack);
    let network = Winding::spiral_with_underpass(&spiral, 0.011, 27.0, Counts::STANDARD)
        .unwrap()
        .network()
        .unwrap();
    CORNERS.map(|corner| {
        let winding = Winding::spiral_with_underpass(
            &spiral,
            corner.rsh_tm2,
            corner.temperature,
            Counts::STANDARD,
        )
        .unwrap();
        let solved = network
            .with_sheet_resistance(&winding.sheet_resistances())
            .unwrap();
        let (_, dc) = solved.resistance_inductance(DC_FREQUENCY).unwrap();
        let (_, design) = solved.resistance_inductance(FREQUENCY).unwrap();
        (dc, design)
    })
}

/// Each job's result, run on `threads` threads that take the jobs in turn.
fn in_parallel<J: Sync, R: Send>(
    jobs: &[J],
    threads: usize,
    work: impl Fn(&J) -> R + Sync,
) -> Vec<R> {
    let next = std::sync::atomic::AtomicUsize::new(0);
    let results = std::sync::Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..threads {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                let Some(job) = jobs.get(index) else { break };
                let result = work(job);
                results.lock().unwrap().push((index, result));
            });
        }
    });
    let mut results = results.into_inner().unwrap();
    results.sort_by_key(|(index, _)| *index);
    results.into_iter().map(|(_, r)| r).collect()
}

fn threads() -> usize {
    std::thread::available_parallelism().map_or(1, |n| n.get().min(4))
}

/// The series branch of the model file in ngspice at `frequency`, with csub=0 and the
/// crossing capacitance taken off the admittance at LA: resistance and inductance.
fn model_file_branch(folder: &Path, spiral: &Spiral, corner: usize, frequency: f64) -> (f64, f64) {
    let corner = &CORNERS[corner];
    let deck = format!(
        "spiral series branch\n.include spiral.spice\n.param rsh_tm2 = {}\n.temp {}\n\
         Vac la 0 dc 0 ac 1\nX1 la 0 0 {} csub=0\n\
         .control\nset num_threads=1\nac lin 1 {frequency} {frequency}\n\
         let z = v(la)/(-i(vac))\nlet zre = real(z)\nlet zim = imag(z)\nprint zre zim\n.endc\n.end\n",
        corner.rsh_tm2,
        corner.temperature,
        instance(spiral)
    );
    fs::write(folder.join("spiral.spice"), spiral_model::model_file()).unwrap();
    let found = ngspice(folder, &deck);
    let (re, im) = (figure(&found, "zre"), figure(&found, "zim"));

    // 1/z less j omega Cx, inverted
    let model = spiral_model::lumped(spiral, corner, FREQUENCY).unwrap();
    let omega = 2.0 * PI * frequency;
    let magnitude = re * re + im * im;
    let (g, b) = (
        re / magnitude,
        -im / magnitude - omega * model.crossing_capacitance,
    );
    let branch = g * g + b * b;
    (g / branch, -b / branch / omega)
}

#[test]
fn model_file_gives_the_ladders_figures() {
    let folder = tempfile::tempdir().unwrap();
    for geometry in [HELD_OUT, STAGE_CANDIDATE, FITTED_SET[0], FITTED_SET[19]] {
        for stack in [Stack::TopMetal2, Stack::TopMetal2TopMetal1] {
            let spiral = spiral(&geometry, stack);
            for (index, corner) in CORNERS.iter().enumerate() {
                let model = spiral_model::lumped(&spiral, corner, FREQUENCY).unwrap();
                for (frequency, resistance, inductance) in [
                    (LOW_FREQUENCY, model.dc_resistance(), model.inductance_dc),
                    (
                        FREQUENCY,
                        model.design_resistance(),
                        model.inductance_design,
                    ),
                ] {
                    let (r, l) = model_file_branch(folder.path(), &spiral, index, frequency);
                    assert!(
                        (r / resistance - 1.0).abs() < LADDER_BOUND
                            && (l / inductance - 1.0).abs() < LADDER_BOUND,
                        "{} {} at {frequency} Hz: ngspice {r} ohm, {l} H, the model's {resistance} ohm, {inductance} H",
                        spiral.name(),
                        corner.name
                    );
                }
            }
        }
    }
}

#[test]
fn inductance_meets_the_filament_calculation() {
    let jobs: Vec<(Geometry, Stack)> = [HELD_OUT, STAGE_CANDIDATE]
        .into_iter()
        .flat_map(|g| [(g, Stack::TopMetal2), (g, Stack::TopMetal2TopMetal1)])
        .collect();
    let filament = in_parallel(&jobs, threads(), |(g, stack)| {
        filament_inductances(g, *stack)
    });

    let folder = tempfile::tempdir().unwrap();
    let mut misses = Vec::new();
    for ((geometry, stack), inductances) in jobs.iter().zip(filament) {
        let spiral = spiral(geometry, *stack);
        for (index, (corner, (dc, design))) in CORNERS.iter().zip(inductances).enumerate() {
            for (frequency, label, filament) in [
                (DC_FREQUENCY, "100 MHz", dc),
                (FREQUENCY, "2.4 GHz", design),
            ] {
                let crate_value = spiral_model::lumped(&spiral, corner, frequency)
                    .unwrap()
                    .inductance;
                let (_, file_value) = model_file_branch(folder.path(), &spiral, index, frequency);
                for (source, model) in [("crate", crate_value), ("model file", file_value)] {
                    let error = model / filament - 1.0;
                    println!(
                        "{} {} {label}: {source} {:.3} nH, filament {:.3} nH, {:+.2} %",
                        spiral.name(),
                        corner.name,
                        model * 1e9,
                        filament * 1e9,
                        100.0 * error
                    );
                    if error.abs() > BOUND {
                        misses.push((
                            spiral.name(),
                            format!(
                                "{} {label}: model {:.3} nH, filament {:.3} nH",
                                corner.name,
                                model * 1e9,
                                filament * 1e9
                            ),
                        ));
                    }
                }
            }
        }
    }

    // a miss must stand on signoff/pending with both figures
    for (name, figures) in misses {
        let key = format!("miss:spiral:inductance:{name}");
        if let Err(problem) = listed_miss(&key, &[&figures]) {
            panic!("{name} misses 3 % ({figures}): {problem}");
        }
    }
}

/// Builds 40 networks of up to 2070 filaments, several minutes in release, so it runs on
/// request (`--ignored`).
#[test]
#[ignore]
fn fitted_set_gives_the_stated_inductance_factors() {
    let jobs: Vec<(Geometry, Stack)> = FITTED_SET
        .iter()
        .flat_map(|g| [(*g, Stack::TopMetal2), (*g, Stack::TopMetal2TopMetal1)])
        .collect();
    let filament = in_parallel(&jobs, threads(), |(g, stack)| {
        filament_inductances(g, *stack)
    });
    for stack in [Stack::TopMetal2, Stack::TopMetal2TopMetal1] {
        let mut samples = Vec::new();
        for ((geometry, job_stack), inductances) in jobs.iter().zip(&filament) {
            if *job_stack != stack {
                continue;
            }
            for (corner, (dc, design)) in CORNERS.iter().zip(inductances) {
                samples.push(Sample::new(*geometry, stack, corner, *dc, *design).unwrap());
            }
        }
        let stated = inductance::constants(stack);
        let fitted = inductance::fit(&samples).unwrap();
        let (stated_dc, stated_design) = inductance::largest_errors(&stated, &samples).unwrap();
        println!(
            "{stack:?}: fitted {fitted:?}, stated constants' largest errors {:+.2} % at 100 MHz and {:+.2} % at 2.4 GHz",
            100.0 * stated_dc,
            100.0 * stated_design
        );
        for (a, b) in stated
            .dc
            .iter()
            .chain(&stated.fall)
            .zip(fitted.dc.iter().chain(&fitted.fall))
        {
            assert!(
                (a - b).abs() < 1e-5,
                "{stack:?}: stated {stated:?}, fitted {fitted:?}"
            );
        }
        assert!(
            stated_dc.abs() < BOUND && stated_design.abs() < BOUND,
            "{stack:?}: {stated_dc:+.4} at 100 MHz, {stated_design:+.4} at 2.4 GHz"
        );
    }
}
