use std::fmt::Write as _;
use std::process::ExitCode;

use pemrf_cells::spiral::crowding::{self, Geometry, HELD_OUT};
use pemrf_cells::spiral::filament::{Counts, Winding};
use pemrf_cells::spiral::inductance::{self, DC_FREQUENCY};
use pemrf_cells::spiral::rings::{self, Rings};
use pemrf_cells::spiral::{fitted_inner_diameters, Spiral, Stack, WIDTH_MAX};
use pemrf_cells::spiral::model::{self as spiral_model, Lumped, CORNERS, FREQUENCY};
use pemrf_cells::{sweep, Primitive};

const COMMAND: &str = "make spiral-report";
const USAGE: &str = "usage: spiral-report [--out FILE]";

/// The Q table's range: widths, turns and inner diameters at one spacing.
const WIDTHS: [f64; 4] = [8.0, 12.0, 16.0, 20.0];
const TURNS: [u32; 5] = [2, 3, 4, 5, 6];
const INNER_DIAMETERS: [f64; 5] = [120.0, 160.0, 200.0, 240.0, 280.0];
const SPACING: f64 = 5.0;

/// The stage's area budget allows a spiral of at most this outer diameter, um.
const OUTER_MAX: f64 = 400.0;

/// The first filament calculation, whose filaments ended square at the ends of the centre
/// line, as `make spiral-report` printed it at commit 7d15c24: the review geometry's ratio at
/// typ, slow_hot and fast_cold, the constants a, b and c of F = 1 + a n^c (x^2/10) /
/// (1 + b x^2)^(3/4), and the best Q at typ within the inductance range.
const FIRST_RATIOS: [(Stack, [f64; 3]); 2] = [
    (Stack::TopMetal2, [1.420, 1.289, 1.684]),
    (Stack::TopMetal2TopMetal1, [1.817, 1.570, 2.361]),
];
const FIRST_CONSTANTS: [(Stack, [f64; 3]); 2] = [
    (Stack::TopMetal2, [0.26937, 0.20954, 0.31512]),
    (Stack::TopMetal2TopMetal1, [0.55803, 0.21444, 0.40357]),
];
const FIRST_BEST_Q: f64 = 23.7;
const FIRST_INNER_MAX: f64 = 200.0;

/// The best Q at typ that `make spiral-report` printed at commit d3c30d8 with the mitred
/// calculation, up to the first table's inner diameters and over the whole table, and the
/// geometry of the second, the model's inductance being the current-sheet expression.
const MITRED_BEST_Q: [(f64, &str); 2] = [
    (19.6, "16 um, 3 turns, 200 um inner diameter, TopMetal2 and TopMetal1 with the shield"),
    (20.2, "16 um, 3 turns, 240 um inner diameter, TopMetal2 and TopMetal1 with the shield"),
];

/// The stage candidate of the Q table, like the review geometry left out of the fits.
const STAGE_CANDIDATE: Geometry = Geometry {
    turns: 3,
    width: 16.0,
    spacing: 5.0,
    inner_diameter: 240.0,
};

/// The harmonics at which the ladder is set beside the filament calculation, Hz.
const HARMONICS: [f64; 2] = [4.8e9, 7.2e9];

/// The marks of the Q table: Q at typ of at least 20 for 3.5 to 10 nH, and about 30.
const Q_MIN: f64 = 20.0;
const Q_ABOUT_30: f64 = 28.5;
const L_RANGE_NH: (f64, f64) = (3.5, 10.0);

fn variants() -> [(Stack, bool, &'static str); 4] {
    [
        (Stack::TopMetal2, false, "TopMetal2, no shield"),
        (Stack::TopMetal2, true, "TopMetal2 with the shield"),
        (Stack::TopMetal2TopMetal1, false, "TopMetal2 and TopMetal1, no shield"),
        (Stack::TopMetal2TopMetal1, true, "TopMetal2 and TopMetal1 with the shield"),
    ]
}

fn spiral(turns: u32, width: f64, inner: f64, stack: Stack, shield: bool) -> Spiral {
    let mut s = Spiral::new(turns, width, SPACING, inner);
    s.stack = stack;
    s.shield = shield;
    s
}

fn stacks() -> [(Stack, &'static str); 2] {
    [
        (Stack::TopMetal2, "TopMetal2"),
        (Stack::TopMetal2TopMetal1, "TopMetal2 and TopMetal1"),
    ]
}

fn title_of(stack: Stack) -> &'static str {
    match stack {
        Stack::TopMetal2 => "TopMetal2",
        Stack::TopMetal2TopMetal1 => "TopMetal2 and TopMetal1",
    }
}

/// The highest Q at typ of the Q table within the inductance range, with its geometry, and
/// with `plate` the capacitance to substrate of the plates alone, without the fringe.
fn best_q(plate: bool) -> Result<(f64, String), String> {
    let mut best: Option<(f64, String)> = None;
    for (stack, shield, title) in variants() {
        for width in WIDTHS {
            for turns in TURNS {
                for inner in INNER_DIAMETERS {
                    let s = spiral(turns, width, inner, stack, shield);
                    let Ok(g) = s.geometry() else { continue };
                    if g.outer_diameter as f64 / 1000.0 > OUTER_MAX {
                        continue;
                    }
                    let mut typ = at_corners(&s)?[0];
                    if plate {
                        typ.oxide_capacitance -= typ.oxide_fringe;
                        typ.underpass_capacitance -= typ.underpass_fringe;
                    }
                    let l = typ.inductance * 1e9;
                    if (L_RANGE_NH.0..=L_RANGE_NH.1).contains(&l)
                        && best.as_ref().map_or(true, |(q, _)| typ.q() > *q)
                    {
                        best = Some((typ.q(), format!("{width} um, {turns} turns, {inner} um inner diameter, {title}")));
                    }
                }
            }
        }
    }
    best.ok_or_else(|| "no geometry of the Q table lies in the inductance range".to_string())
}

/// The filament calculation of a spiral with its underpass, resistance and inductance at each
/// frequency and at every corner, the network built once.
fn filament(s: &Spiral, frequencies: &[f64]) -> Result<Vec<Vec<(f64, f64)>>, String> {
    let network = Winding::spiral_with_underpass(s, 0.011, 27.0, Counts::STANDARD)
        .and_then(|winding| winding.network())
        .map_err(|e| e.to_string())?;
    CORNERS
        .iter()
        .map(|corner| {
            let winding = Winding::spiral_with_underpass(s, corner.rsh_tm2, corner.temperature, Counts::STANDARD)
                .map_err(|e| e.to_string())?;
            let solved = network
                .with_sheet_resistance(&winding.sheet_resistances())
                .map_err(|e| e.to_string())?;
            frequencies
                .iter()
                .map(|&f| solved.resistance_inductance(f).map_err(|e| e.to_string()))
                .collect()
        })
        .collect()
}

fn at_corners(s: &Spiral) -> Result<Vec<Lumped>, String> {
    CORNERS
        .iter()
        .map(|c| spiral_model::lumped(s, c, FREQUENCY).map_err(|e| format!("{}: {e}", s.name())))
        .collect()
}

fn at(s: &Spiral, corner: usize, frequency: f64) -> Result<Lumped, String> {
    spiral_model::lumped(s, &CORNERS[corner], frequency).map_err(|e| format!("{}: {e}", s.name()))
}

fn fitted_spiral(g: &Geometry, stack: Stack) -> Spiral {
    let mut s = Spiral::new(g.turns, g.width, g.spacing, g.inner_diameter);
    s.stack = stack;
    s
}

/// The inductance's factors, the model against the filament calculation at the review
/// geometry and the stage candidate, and both at the harmonics.
fn inductance_section(w: &mut String) -> Result<(), String> {
    w.push_str(INDUCTANCE);
    writeln!(w, "| stack | k0 | k1 | k2 | k3 | f0 | f1 | f2 | f3 | f4 |").unwrap();
    writeln!(w, "|---|---|---|---|---|---|---|---|---|---|").unwrap();
    for (stack, title) in stacks() {
        let c = inductance::constants(stack);
        let values: Vec<String> = c.dc.iter().chain(&c.fall).map(|v| v.to_string()).collect();
        writeln!(w, "| {title} | {} |", values.join(" | ")).unwrap();
    }
    writeln!(w).unwrap();

    // four networks, solved on a thread each
    let mut frequencies = vec![DC_FREQUENCY, FREQUENCY];
    frequencies.extend(HARMONICS);
    let jobs: Vec<(Geometry, Stack)> = [HELD_OUT, STAGE_CANDIDATE]
        .into_iter()
        .flat_map(|g| stacks().map(|(stack, _)| (g, stack)))
        .collect();
    let solved: Vec<Result<Vec<Vec<(f64, f64)>>, String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = jobs
            .iter()
            .map(|(g, stack)| {
                let frequencies = &frequencies;
                scope.spawn(move || filament(&fitted_spiral(g, *stack), frequencies))
            })
            .collect();
        handles
            .into_iter()
            .map(|h| h.join().unwrap_or_else(|_| Err("a filament thread failed".to_string())))
            .collect()
    });

    let mut spreads = Vec::new();
    for ((g, _), result) in jobs.iter().zip(&solved) {
        if *g != HELD_OUT {
            continue;
        }
        let figures = result.clone()?;
        let spread = |column: usize| {
            let values: Vec<f64> = figures.iter().map(|corner| corner[column].1).collect();
            let (low, high) = values.iter().fold((f64::INFINITY, 0.0f64), |(a, b), &v| (a.min(v), b.max(v)));
            100.0 * (high - low) / values[0]
        };
        spreads.push((spread(0), spread(1)));
    }
    let [(tm2_low, tm2_design), (both_low, both_design)] = [spreads[0], spreads[1]];
    writeln!(w, "Between the corners the filament inductance of the review geometry spreads by {tm2_design:.2} % of its typ value on TopMetal2 alone and {both_design:.2} % with TopMetal1 at 2.4 GHz, and by {tm2_low:.2} and {both_low:.2} % at 100 MHz, in this run.\n").unwrap();
    w.push_str(INDUCTANCE_FIT);
    writeln!(w, "| geometry | stack | corner | current sheet (nH) | filament 100 MHz | model 100 MHz | filament 2.4 GHz | model 2.4 GHz | model against filament at 2.4 GHz |").unwrap();
    writeln!(w, "|---|---|---|---|---|---|---|---|---|").unwrap();
    let mut review = Vec::new();
    for ((g, stack), result) in jobs.iter().zip(&solved) {
        let figures = result.clone()?;
        let s = fitted_spiral(g, *stack);
        for (index, corner) in CORNERS.iter().enumerate() {
            let (low, design) = (at(&s, index, DC_FREQUENCY)?, at(&s, index, FREQUENCY)?);
            let (filament_low, filament_design) = (figures[index][0].1, figures[index][1].1);
            writeln!(
                w,
                "| {} um, {} um, {} turns, {} um | {} | {} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:+.1} % |",
                g.width,
                g.spacing,
                g.turns,
                g.inner_diameter,
                title_of(*stack),
                corner.name,
                design.current_sheet * 1e9,
                filament_low * 1e9,
                low.inductance * 1e9,
                filament_design * 1e9,
                design.inductance * 1e9,
                100.0 * (design.inductance / filament_design - 1.0)
            )
            .unwrap();
            if *g == HELD_OUT && index == 0 {
                review.push((*stack, design.current_sheet, filament_design, design.inductance));
            }
        }
    }
    writeln!(w).unwrap();

    // the first model
    let before = review.iter().map(|(_, sheet, _, _)| sheet * 1e9).fold(f64::NAN, f64::max);
    let [(_, _, tm2_filament, tm2_model), (_, _, both_filament, both_model)] = [review[0], review[1]];
    writeln!(w, "The first model took the inductance from the current-sheet expression alone, at every frequency and on both stacks, and compared it only with the modified Wheeler expression, which comes from the same family and shares its bias. Its ladder set omega0 L2 = R2 = 2 (R_ac - R_dc) and L1 = L - R2/(2 omega0), so it met the resistance at dc and 2.4 GHz and the current-sheet inductance at 2.4 GHz, and gave more than that at dc. At the review geometry at typ it gave {before:.3} nH at 2.4 GHz, where the filament calculation gives {:.3} nH on TopMetal2 alone and {:.3} nH with TopMetal1, and the model now gives {:.3} and {:.3} nH ({:+.1} % and {:+.1} % from the first model). The Q table gives the move of the best Q.\n",
        tm2_filament * 1e9, both_filament * 1e9, tm2_model * 1e9, both_model * 1e9,
        100.0 * (tm2_model * 1e9 / before - 1.0), 100.0 * (both_model * 1e9 / before - 1.0)).unwrap();

    // the harmonics
    let mut rows = Vec::new();
    let mut last = Vec::new();
    for ((g, stack), result) in jobs.iter().zip(&solved) {
        if *g != HELD_OUT {
            continue;
        }
        let figures = result.clone()?;
        let s = fitted_spiral(g, *stack);
        for (column, frequency) in frequencies.iter().enumerate().skip(1) {
            let m = at(&s, 0, *frequency)?;
            let (r, l) = figures[0][column];
            rows.push(format!(
                "| {} | {:.1} | {r:.3} | {:.3} | {:.3} | {:.3} |",
                title_of(*stack),
                frequency / 1e9,
                m.resistance,
                l * 1e9,
                m.inductance * 1e9
            ));
            if column == frequencies.len() - 1 {
                last.push((100.0 * (m.resistance / r - 1.0), 100.0 * (m.inductance / l - 1.0)));
            }
        }
    }
    let [(r_tm2, l_tm2), (r_both, l_both)] = [last[0], last[1]];
    writeln!(w, "Above 2.4 GHz the ladder's resistance levels off towards R_dc + R2 and its inductance towards L1, while the filament calculation's resistance keeps rising with the crowding. The table sets both at the review geometry at typ, in this run. The filament calculation leaves out the via arrays of the landings and the turn cuts' bridges and crossings, which the model holds at their dc value, so at 2.4 GHz the model's resistance lies above it. At 7.2 GHz the model's resistance differs from the filament calculation's by {r_tm2:+.1} % on TopMetal2 alone and {r_both:+.1} % with TopMetal1, and its inductance by {l_tm2:+.1} % and {l_both:+.1} %. The model therefore understates the loss of a current at the harmonics. This comparison gates nothing.\n").unwrap();
    writeln!(w, "| stack | frequency (GHz) | filament R (ohm) | model R (ohm) | filament L (nH) | model L (nH) |").unwrap();
    writeln!(w, "|---|---|---|---|---|---|").unwrap();
    for row in rows {
        writeln!(w, "{row}").unwrap();
    }
    writeln!(w).unwrap();
    Ok(())
}

/// What the cuts and crossings add for the stage spiral at typ, on both stacks.
fn stage_bridges(w: &mut String) -> Result<(), String> {
    let mut figures = Vec::new();
    for stack in [Stack::TopMetal2, Stack::TopMetal2TopMetal1] {
        let mut s = Spiral::new(4, 20.0, 5.0, 160.0);
        s.stack = stack;
        let typ = &at_corners(&s)?[0];
        figures.push((typ.bridge_dc, 100.0 * typ.bridge_dc / typ.winding_dc));
    }
    let [(alone, alone_pct), (both, both_pct)] = [figures[0], figures[1]];
    writeln!(w, "For the stage spiral (4 turns of 20 um at 5 um spacing, 160 um inner diameter) at typ, the three cuts add {alone:.4} ohm on TopMetal2 alone, {alone_pct:.1} % of its count of squares, and the cuts and crossings add {both:.4} ohm on two metals ({both_pct:.1} %).\n").unwrap();
    Ok(())
}

fn parameters(w: &mut String) {
    let (smallest, largest) = fitted_inner_diameters();
    let um = |nm: i64| nm as f64 / 1000.0;
    writeln!(w, "## Parameters and checks\n").unwrap();
    writeln!(w, "`Spiral::check` runs the checks in this order and returns the first that fails. The model's range is that of its crowding fit.\n").unwrap();
    writeln!(w, "| parameter | check | source |").unwrap();
    writeln!(w, "|---|---|---|").unwrap();
    writeln!(w, "| kit | ihp-sg13g2 | |").unwrap();
    writeln!(w, "| turns | {} to {} | the model's range |", crowding::TURNS_MIN, crowding::TURNS_MAX).unwrap();
    writeln!(w, "| width, spacing, inner diameter | finite, not negative, on the 5 nm grid | Grid Rules |").unwrap();
    writeln!(w, "| width | at least 2 um | TM2.a, which also meets TM1.a (1.64 um) |").unwrap();
    writeln!(w, "| spacing | at least 2 um | TM2.b, which also meets TM1.b (1.64 um) |").unwrap();
    writeln!(w, "| width | at most 30 um | Slt.c |").unwrap();
    writeln!(w, "| width | at most {} um | TM2.bR between the leads' pads and the outer turn within the keep-out |", um(WIDTH_MAX)).unwrap();
    writeln!(w, "| width | {} to {} um | the model's range |", crowding::WIDTH_MIN, crowding::WIDTH_MAX).unwrap();
    writeln!(w, "| spacing | {} to {} um | the model's range |", crowding::SPACING_MIN, crowding::SPACING_MAX).unwrap();
    writeln!(w, "| inner diameter | on the 10 nm grid, so that the winding is centred on the grid | |").unwrap();
    writeln!(w, "| inner diameter | {} to {} um | the model's range |", um(smallest), um(largest)).unwrap();
    writeln!(w, "| underpass | TopMetal1 | the kit's LVS deck, which joins the core only on TopMetal1 and TopMetal2 |").unwrap();
    writeln!(w, "| marker | a quarter of GatPoly:nofill at most 400 um wide | GFil.i |").unwrap();
    writeln!(w, "| inner end | one width of the last flat left for the underpass landing | |").unwrap();
    writeln!(w, "| the drawn cell | no layer that the kit's LVS deck cuts out of the core inside the marker | `layout::refuse_core_cuts` |\n").unwrap();
    writeln!(w, "The leads are at least one width and sqrt(2) spacings apart, which keeps TM2.bR (5 um) over the whole range. The cuts' bridges and the clearance around the underpass lie on the straight parts of their flats over the whole range, which the tests of crates/cells/src/spiral/layout.rs check at its corners, so they need no check of their own.\n").unwrap();
    w.push_str(DRAWING);
}

fn report() -> Result<String, String> {
    let mut out = String::new();
    let w = &mut out;
    writeln!(w, "<!-- Generated by `{COMMAND}`. Edit its generator, crates/cells/src/bin/spiral-report.rs, not this file. -->").unwrap();
    w.push_str(INTRODUCTION);
    parameters(w);
    w.push_str(MODEL);
    inductance_section(w)?;
    w.push_str(COUNT);
    stage_bridges(w)?;
    w.push_str(SERIES);
    w.push_str(CROWDING);
    writeln!(w, "| stack | a | b | c | d | e |").unwrap();
    writeln!(w, "|---|---|---|---|---|---|").unwrap();
    for (stack, title) in stacks() {
        let c = crowding::constants(stack);
        writeln!(
            w,
            "| {title} | {} | {} | {} | {} | {} |",
            c.scale, c.saturation, c.turn_exponent, c.fill_exponent, c.width_exponent
        )
        .unwrap();
    }
    writeln!(w).unwrap();
    w.push_str(FILAMENT);
    writeln!(w, "| stack | corner | filament R/R_dc | rings R/R_dc | model R/R_dc | model against filament |").unwrap();
    writeln!(w, "|---|---|---|---|---|---|").unwrap();
    let mut ratios = Vec::new();
    for (stack, title) in stacks() {
        let mut held_out = Spiral::new(4, 20.0, 5.0, 160.0);
        held_out.stack = stack;
        let network = Winding::spiral(&held_out, 0.011, 27.0, Counts::STANDARD)
            .and_then(|winding| winding.network())
            .map_err(|e| e.to_string())?;
        for corner in &CORNERS {
            let winding = Winding::spiral(&held_out, corner.rsh_tm2, corner.temperature, Counts::STANDARD)
                .map_err(|e| e.to_string())?;
            let filament = winding
                .resistance_ratio(&network, FREQUENCY)
                .map_err(|e| e.to_string())?;
            let ring = Rings::spiral(&held_out, corner.rsh_tm2, corner.temperature, rings::Counts::STANDARD)
                .and_then(|r| r.ratio(FREQUENCY))
                .map_err(|e| e.to_string())?;
            let m = spiral_model::lumped(&held_out, corner, FREQUENCY).map_err(|e| e.to_string())?;
            let model = m.skin * m.crowding;
            ratios.push((stack, corner.name, filament));
            writeln!(
                w,
                "| {title} | {} | {filament:.3} | {ring:.3} | {model:.3} | {:+.1} % |",
                corner.name,
                100.0 * (model / filament - 1.0)
            )
            .unwrap();
        }
    }
    writeln!(w).unwrap();
    let ratio = |stack: Stack, corner: &str| {
        ratios
            .iter()
            .find(|(s, c, _)| *s == stack && *c == corner)
            .map(|(_, _, r)| *r)
            .unwrap_or(f64::NAN)
    };
    writeln!(w, "The design review's own coupled-filament calculation with mitred ends gave 1.61 times dc on TopMetal2 alone and 2.20 times with TopMetal1 at slow_hot for this geometry, against {:.3} and {:.3} here. The review's figures were not used in the fit.\n", ratio(Stack::TopMetal2, "slow_hot"), ratio(Stack::TopMetal2TopMetal1, "slow_hot")).unwrap();
    w.push_str(UNDERPASS);

    // the first calculation
    w.push_str(FIRST);
    writeln!(w, "| stack | corner | first calculation | mitred | change |").unwrap();
    writeln!(w, "|---|---|---|---|---|").unwrap();
    for (stack, first) in FIRST_RATIOS {
        for (corner, before) in CORNERS.iter().zip(first) {
            let after = ratio(stack, corner.name);
            writeln!(w, "| {} | {} | {before:.3} | {after:.3} | {:+.1} % |", title_of(stack), corner.name, 100.0 * (after / before - 1.0)).unwrap();
        }
    }
    writeln!(w).unwrap();
    writeln!(w, "The fit of the first calculation had three constants, with no fill and width terms (d and e of zero).\n").unwrap();
    writeln!(w, "| stack | a | b | c |").unwrap();
    writeln!(w, "|---|---|---|---|").unwrap();
    for (stack, [a, b, c]) in FIRST_CONSTANTS {
        writeln!(w, "| {} | {a} | {b} | {c} |", title_of(stack)).unwrap();
    }
    writeln!(w).unwrap();
    let [(same, same_geometry), (best, best_geometry)] = MITRED_BEST_Q;
    writeln!(w, "The best Q at typ of the Q table within {} to {} nH, whose inner diameters then went up to {FIRST_INNER_MAX} um, moved from {FIRST_BEST_Q} (20 um, 3 turns, 200 um inner diameter, both metals with the shield) to {same} ({same_geometry}) in the run of `{COMMAND}` at commit d3c30d8, with the current-sheet inductance. With the inner diameters of 240 and 280 um that the table now holds, within {OUTER_MAX} um across, it was {best} ({best_geometry}). The Q table gives its move with the fitted inductance and the fringe.\n", L_RANGE_NH.0, L_RANGE_NH.1).unwrap();

    // the sweep
    writeln!(w, "## Cells of the sweep\n").unwrap();
    writeln!(w, "The four spirals of the fixed sweep, at 2.4 GHz but for the dc inductance. R is the series resistance of winding, cuts and underpass, and the column of cuts gives what the turn cuts and crossings add at dc and typ. Q is taken at LA with LB and SUB grounded, the substrate loss of the LA end included.\n").unwrap();
    writeln!(w, "| cell | outer (um) | L dc (nH) | L (nH) | R typ (ohm) | R slow_hot | R fast_cold | cuts typ (ohm) | Q typ | Q slow_hot | Q fast_cold | C to substrate (fF) |").unwrap();
    writeln!(w, "|---|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
    for p in sweep() {
        let Primitive::Spiral(s) = p else { continue };
        let g = s.geometry().map_err(|e| e.to_string())?;
        let m = at_corners(&s)?;
        writeln!(
            w,
            "| {} | {:.0} | {:.2} | {:.2} | {:.3} | {:.3} | {:.3} | {:.4} | {:.1} | {:.1} | {:.1} | {:.1} |",
            s.name(),
            g.outer_diameter as f64 / 1000.0,
            m[0].inductance_dc * 1e9,
            m[0].inductance * 1e9,
            m[0].resistance,
            m[1].resistance,
            m[2].resistance,
            m[0].bridge_dc,
            m[0].q(),
            m[1].q(),
            m[2].q(),
            (m[0].oxide_capacitance + m[0].underpass_capacitance) * 1e15
        )
        .unwrap();
    }
    writeln!(w).unwrap();
    w.push_str(COMPARISONS);

    // the Q table
    writeln!(w, "## Q table\n").unwrap();
    writeln!(w, "Spacing {SPACING} um, underpass on TopMetal1, at 2.4 GHz. Q is the single-ended Q of the sweep table, with the substrate or shield loss of the LA end. A mark of 20 is a geometry of {} to {} nH with Q of at least {Q_MIN} at typ, and a mark of 30 one that also reaches about 30 (at least {Q_ABOUT_30}). A spiral whose Q at typ is negative is above its self-resonance at 2.4 GHz, where its capacitance to the shield or substrate outweighs its inductance. Geometries wider than {OUTER_MAX} um across flats, the largest spiral of the stage's area budget, are left out.\n", L_RANGE_NH.0, L_RANGE_NH.1).unwrap();
    let mut about_30 = Vec::new();
    for (stack, shield, title) in variants() {
        writeln!(w, "### {title}\n").unwrap();
        writeln!(w, "| width (um) | turns | inner (um) | outer (um) | L (nH) | R typ (ohm) | R slow_hot | R fast_cold | Q typ | Q slow_hot | Q fast_cold | mark |").unwrap();
        writeln!(w, "|---|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
        for width in WIDTHS {
            for turns in TURNS {
                for inner in INNER_DIAMETERS {
                    let s = spiral(turns, width, inner, stack, shield);
                    let g = match s.geometry() {
                        Ok(g) => g,
                        Err(e) => {
                            writeln!(w, "| {width} | {turns} | {inner} | | | | | | | | | not drawable: {e} |").unwrap();
                            continue;
                        }
                    };
                    if g.outer_diameter as f64 / 1000.0 > OUTER_MAX {
                        continue;
                    }
                    let m = at_corners(&s)?;
                    let l = m[0].inductance * 1e9;
                    let in_range = (L_RANGE_NH.0..=L_RANGE_NH.1).contains(&l);
                    let mark = if m[0].q() <= 0.0 {
                        "above self-resonance"
                    } else if in_range && m[0].q() >= Q_ABOUT_30 {
                        about_30.push(format!("{width} um, {turns} turns, {inner} um inner diameter, {}", title));
                        "30"
                    } else if in_range && m[0].q() >= Q_MIN {
                        "20"
                    } else {
                        ""
                    };
                    writeln!(
                        w,
                        "| {width} | {turns} | {inner} | {:.0} | {:.2} | {:.3} | {:.3} | {:.3} | {:.1} | {:.1} | {:.1} | {mark} |",
                        g.outer_diameter as f64 / 1000.0,
                        l,
                        m[0].resistance,
                        m[1].resistance,
                        m[2].resistance,
                        m[0].q(),
                        m[1].q(),
                        m[2].q()
                    )
                    .unwrap();
                }
            }
        }
        writeln!(w).unwrap();
    }
    let (best, geometry) = best_q(false)?;
    let (plate_best, plate_geometry) = best_q(true)?;
    let (first_best, first_geometry) = MITRED_BEST_Q[1];
    writeln!(w, "The highest Q at typ within {} to {} nH and {OUTER_MAX} um is {best:.1}, for {geometry}. At commit d3c30d8, with the current-sheet inductance and the plates alone, `make spiral-report` printed {first_best} ({first_geometry}). In this run the fitted inductance with the plates alone gives {plate_best:.1} ({plate_geometry}), and the fringe takes it to {best:.1}.\n", L_RANGE_NH.0, L_RANGE_NH.1).unwrap();
    if about_30.is_empty() {
        writeln!(w, "No geometry of the table reaches about 30 at typ within {} to {} nH.\n", L_RANGE_NH.0, L_RANGE_NH.1).unwrap();
    } else {
        writeln!(w, "The geometries that reach about 30 at typ within {} to {} nH are:\n", L_RANGE_NH.0, L_RANGE_NH.1).unwrap();
        for line in about_30 {
            writeln!(w, "- {line}").unwrap();
        }
        writeln!(w).unwrap();
    }
    w.push_str(SIGNOFF);
    Ok(out)
}

const INTRODUCTION: &str = "# Spiral inductor

The spiral is an octagonal inductor on TopMetal2, with TopMetal1 in parallel where a lower series resistance is worth a larger capacitance to substrate. It is the kit's inductor2 device as the kit's KLayout LVS deck recognises and measures it, so a cell or block that holds it goes through signoff's lvs. The winding runs counterclockwise from its outer end LA and steps inward by one pitch on the bottom-right diagonal of each turn. Its inner end returns under the turns on a TopMetal1 underpass. Both leads leave through the bottom edge of the IND marker, which covers the spiral and a keep-out of 30 um together with the PWell block and the fill blocks that the kit's inductor cells use, and end one width outside it on TopMetal2. An open p+ tap ring around the marker is the substrate port. The optional patterned ground shield is a set of Metal1 strips that run from this ring towards the centre, across the turns above them, in four sectors split by the diagonals, so that no strip and no part of the ring closes a loop.

| port | layer | connection |
|---|---|---|
| LA | TopMetal2 | outer end of the winding, at the end of its lead outside the marker |
| LB | TopMetal2 | inner end, through the underpass and a TopVia2 landing outside the marker |
| SUB | Metal1 | the tap ring, and the shield where it is drawn |
";

const DRAWING: &str = "## Drawing

The kit's deck takes the union of TopMetal1 and TopMetal2 inside the IND marker, less every area of the layers listed below, as the device's core. The core must be one piece in plan view that touches both port shapes. The deck counts the separate TopMetal2 pieces inside the marker as the turns, measures w and s as the least width and space of that TopMetal2, and takes d from the width of the core's extent less the turns' widths and spacings. It joins no metal inside the marker to a net. The drawing follows from these rules.

| shape | layers | placement |
|---|---|---|
| winding | TopMetal2, with TopMetal1 under it and TopVia2 on the flats in the two-metal stack | from LA inwards |
| turn cut | no TopMetal2 over exactly one spacing | middle of the right flat of every turn but the innermost, so that each turn is one TopMetal2 piece |
| bridge | TopMetal1 over the cut and one width on each side, a TopVia2 array in each overlap | under each cut (the two-metal stack's own TopMetal1 is the bridge) |
| underpass | TopMetal1, one width wide | from a TopVia2 landing at the inner end straight down across the outer turns and through the marker edge |
| clearance | no TopMetal1 or TopVia2 within TM1.b (1.64 um) of the underpass | on every crossed turn of the two-metal stack |
| leads | TopMetal2 to one width beyond the marker | LA from the outer turn, LB over a TopVia2 landing just outside the marker |
| port shapes | IND pin (27/2) across the marker edge, IND text (27/25) LA and LB on its inner half | on each lead |
| device label | TEXT (63/0) inductor2 | centre |
| net labels and pins | TopMetal2 pin and text | lead ends outside the marker |

The inner end stops short of the diagonal that enters the innermost turn by sqrt(2) spacings, or by a spacing and TM1.b where that is more, so that the underpass keeps TM1.b from the two-metal winding of the next turn out up to the corner where its bottom flat meets its diagonal.

`Spiral::check` refuses every underpass metal but TopMetal1. A lower underpass leaves LB's lead apart from the core in plan view, so the deck finds no device, and TopMetal2 cannot cross the turns. The layers that the deck cuts out of the core are Activ (drawing, mask and filler), GatPoly (drawing and filler), nSD, RES, SalBlock, NBuLay, EmWind, MIM, Substrate, ThickGateOx, the ESD and diode recognition layers, EXTBlock, PolyRes and EmWiHV. Such an area inside the marker can split the winding so that no piece touches both ports. `layout::refuse_core_cuts` refuses a cell that holds one inside a marker, and the spiral's own drawing calls it, so the shield stays on Metal1. A block calls it for each spiral it places, to keep bypass arrays, drivers and fill out of the markers.

In `signoff run signoff/primitives.toml` the four sweep spirals (2, 3, 4 and 6 turns, both stacks, with and without the shield) are DRC clean, match in lvs through the kit's deck, and have true LEF. The kit's deck, run on each of them with its run_lvs.py in net-only mode on 2026-12-23, measured w, s, d and nr_r equal to the schematic's. A probe on 2026-12-23 drew 20 more spirals at the corners of the range (2 turns of 8 um and 2 um at 68 um, 6 turns of 20 um and 2 um at 106 um, 6 turns of 8 um and 5 um at 476 um, 5 turns of 12.5 um and 3.5 um at 120 um, and 2 turns of 20 um and 5 um at 300 um, each in both stacks with and without the shield), and signoff's drc, lvs and lef passed on all of them.

";

const MODEL: &str = "The cell name carries every parameter that changes the drawing, for example spiral_n4_w20000_s5000_d160000_tm21_utm1_pgs for 4 turns of 20 um at 5 um spacing, 160 um inner diameter, both metals, the underpass on TopMetal1 and the shield.

## Model

The model is the subcircuit `inductor2` of build/models/spiral.spice, written by `pemrf build` and committed as models/spiral.spice. A cell's schematic holds the spiral as a single device line under the kit's device name, for example

    XL1 LA LB SUB inductor2 w=20u s=5u d=160u nr_r=4 tm1=0 underpass=6 shield=0

and declares no subcircuit for it, because signoff and the kit's LVS deck treat inductor2 as a device. Benches include the model file, and signoff reads it through spice.include. The model reads the corner's parameter rsh_tm2 and the simulation temperature. The same expressions are evaluated in crates/cells/src/spiral/model.rs, whose values this document prints.

| parameter | default | meaning |
|---|---|---|
| w | 8u | conductor width, m |
| s | 2u | spacing between turns, m |
| d | 60u | inner diameter across flats, m |
| nr_r | 2 | number of turns |
| tm1 | 0 | 1 for TopMetal1 under TopMetal2 |
| underpass | 6 | lowest metal of the underpass, from 1 (Metal1) to 6 (TopMetal1) |
| shield | 0 | 1 with the Metal1 shield |
| csub | 1 | 0 leaves out the substrate network |

| element | nodes | value |
|---|---|---|
| R1, L1, R2 parallel to L2 | LA to LB | the series branch, the ladder of Series resistance |
| CA, CB | LA to na, LB to nb | half the winding's capacitance to substrate each |
| CU | LB to nb | the underpass's capacitance to substrate |
| RA with CSA, RB with CSB | na and nb to SUB | the substrate or shield branch at each end |
| CX | LA to LB | the crossings of the underpass under the turns |

With csub = 0 the capacitors CA, CB, CU, CSA and CSB are zero, so no current flows in the substrate network and the series branch and CX remain. An extracted netlist uses this to place Magic's capacitance of the winding at both ends instead, each in series with the model's end resistance.

The model holds from dc to 7.2 GHz, the third harmonic of the design frequency, over the range that `check` enforces (the turns, widths, spacings and inner diameters of the table above). The skin and crowding factors and the inductance's fall are taken at 2.4 GHz, and the ladder of Series resistance carries the resistance and the inductance from dc to the harmonics. `model::lumped` gives the ladder's figures at any frequency of that range and refuses others.

";

const COUNT: &str = "### Series resistance

The winding's centre line is n full octagons at the centre-line half widths of its turns, because each step to the next turn lengthens one diagonal by exactly as much as it shortens the flat before it. The outer lead adds the keep-out, the width by which it reaches beyond the marker, and 0.79 w. Its joint takes 0.41 w off the first diagonal, and the inner end stops 1.21 w short of a full last flat and a further gap short of the diagonal that enters the innermost turn, the larger of 1.41 s and s + 1.64 um (TM1.b). The dc resistance of this count of squares is that length over w on the sheet resistance of the winding, TopMetal2 alone or TopMetal2 in parallel with TopMetal1.

The sheet resistances follow the corner. TopMetal2 is rsh_tm2 (11 mohm at typ, 14.5 at slow_hot, 7.5 at fast_cold). Every other metal is placed at the same fraction of its specified range (\"SG13G2 Process Specification\", section 2.13), which for TopMetal1 gives rsh_tm1 = 18 + (rsh_tm2 - 11) x 6/7 mohm, and Metal2 to Metal5 move from 73 to 103 mohm. Each is scaled by its temperature coefficient from 27 C (3800 ppm/K for TopMetal2, 3700 for TopMetal1, 3500 for Metal2 to Metal5, 3400 for Metal1).

The count of squares treats every turn as unbroken, but TopMetal2 is cut once in each of the n - 1 outer turns, and on two metals TopMetal1 is cleared at each of the n - 1 crossings of the underpass. Both add resistance. Where TopMetal2 and TopMetal1 lie on each other, joined by TopVia2, they are taken as two lines of a = rsh_tm2/w and b = rsh_tm1/w ohm per metre with a conductance g = N/(R_TV2 w) per metre between them, N being the cuts of a w by w array at 1.1 ohm each. The current moves between the lines with the decay constant k = sqrt(g (a + b)).

- On TopMetal2 alone each cut is bridged on TopMetal1 over s + 2w, with a TopVia2 array in each w by w overlap. An overlap of length L = w, entered on TopMetal2 at one end and left on TopMetal1 at the other, has R = ab L/(a + b) + (a^2 + b^2)/((a + b) k tanh kL) + 2ab/((a + b) k sinh kL). A cut adds two overlaps and s/w squares of TopMetal1, less the (s + 2w)/w squares of TopMetal2 that the count holds there.
- On two metals TopMetal1 alone carries the current across each cut (s long), and TopMetal2 alone across each crossing, where TopMetal1 is cleared over w + 2 x 1.64 um (TM1.b). Each such stretch adds its squares at the single metal's sheet less the parallel sheet. Each of its ends adds a^2/((a + b) k) where TopMetal2 is alone and b^2/((a + b) k) where TopMetal1 is alone, the limit of the overlap above for a long stretch, because the current moves between the metals through the flats' TopVia2 over about 1/k. The winding adds one end of each kind, since the current enters it on TopMetal2 at LA and leaves it on TopMetal1 into the underpass.

";

const INDUCTANCE: &str = "### Inductance

The inductance starts from the current-sheet expression for octagons, L_sheet = mu0 n^2 d_avg c1/2 (ln(c2/rho) + c3 rho + c4 rho^2) with c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19 (\"Simple Accurate Expressions for Planar Spiral Inductances\", Table II). Here d_avg is the mean of the inner and outer diameters across flats and rho = (d_out - d_in)/(d_out + d_in) is the fill ratio, with d_out = d_in + 2 n w + 2 (n - 1) s. The expression was fitted to thin conductors at low frequency. It leaves out the thickness of the winding, which weighs most on TopMetal2 with TopMetal1 under it, and the fall of the inductance from dc to 2.4 GHz as the current crowds towards the inner edges of the turns. The coupled-filament calculation of Crowding carries both, so the model multiplies the expression by two factors fitted to it, for each stack on its own:

    L_dc = L_sheet exp(k0) (t/w)^k1 rho^k2 (w/d_in)^k3
    L_ac = L_dc exp(-D),   D = exp(f0) (t/w)^f1 rho^f2 (w/d_in)^f3 (rsh/rsh_typ)^f4

Here t is the height of the winding's section from the bottom of its lowest metal to the top of TopMetal2 (3 um on TopMetal2 alone, 7.8 um with TopMetal1), rsh is TopMetal2's sheet resistance at the corner and temperature, and rsh_typ is 11 mohm. The fall D is positive for every geometry, so L_ac lies below L_dc, as the ladder needs. The fall carries the sheet resistance, because the filament inductance at 2.4 GHz moves by more than 1 % between the corners (the spread below), while the dc factor leaves it out. ln(L_dc/L_sheet) and ln D are linear in the constants, which are fitted by linear least squares (`inductance::fit`) to the filament calculation of each spiral with its underpass, at 100 MHz for L_dc and at 2.4 GHz for L_ac, on the 20 geometries of `crowding::FITTED_SET` at all three corners.

";

const INDUCTANCE_FIT: &str = "A rerun of the fit (the ignored test `fitted_set_gives_the_stated_inductance_factors` of crates/cells/tests/spiral_inductance.rs, run on 2026-12-23) gave a largest error over the fitted set of -0.96 % at 100 MHz and -0.98 % at 2.4 GHz on TopMetal2 alone, and +1.61 % and +1.29 % with TopMetal1. The table sets the model beside the filament calculation at the design review's geometry and at the stage candidate of the Q table, neither of them in the fitted set, in this run of `make spiral-report`. The test `inductance_meets_the_filament_calculation` holds the crate and the model file within 3 % of the filament calculation at both frequencies, at every corner and for both stacks, at these two geometries.

";

const SERIES: &str = "At 2.4 GHz the resistance of the count of squares is multiplied by a skin factor and a crowding factor. The skin factor is the exact one for a metal of thickness t driven equally from both faces, (x/2)(sinh x + sin x)/(cosh x - cos x) with x = t/delta and delta = sqrt(rho/(pi f mu0)) at the corner's resistivity. It gives 1.037 at typ, 1.014 at slow_hot and 1.135 at fast_cold for TopMetal2, and with both metals the two skin-corrected sheets are taken in parallel. The simpler x/(1 - exp(-x)) with x = t/(2 delta), about 1.35 to 1.67, assumes the current in a skin depth under each face, which 3 um of TopMetal2 at 1.3 to 2.3 skin depths does not approach, and in a first fit on 2026-12-23, against the first filament calculation that the section on crowding describes, it lay above the coupled-filament result at all 60 TopMetal2 points of the fitted set (the filament result was 0.80 to 0.98 of it). That comparison was not made again with the mitred calculation. The crowding factor carries the current's move towards the conductor edges and the inner turns, which in these windings is the larger part. It is described below with its comparison against the project's coupled-filament calculation. The cuts and crossings are taken at their dc values.

The underpass is TopMetal1 on both stacks. It runs from its landing at the inner end to a landing just outside the marker, d_out/2 + 30 um - d_in/2 between the landings' centres, and adds that length over w at TopMetal1's sheet. The landing at LB adds a TopVia2 array at 1.1 ohm per cut (\"SG13G2 Process Specification\", section 2.14), divided by the cuts that fit a pad of one width, and so does the landing at the inner end of a winding on TopMetal2 alone. On two metals the underpass continues the winding's TopMetal1 at the inner end. The model file also accepts a lower underpass metal, which it stacks up to TopMetal1 with 2.2 ohm per TopVia1 and 9 per Via1 to Via4 at each landing, but the cell's check refuses every underpass other than TopMetal1. The underpass is taken at its dc value, for the reason given under Crowding.

The frequency dependence is carried by a ladder. The dc resistance R1 = R_dc is in series with L1, followed by R2 in parallel with L2. It must give R_dc and L_dc at dc, where R2 is shorted, so L1 + L2 = L_dc, and R_ac and L_ac at omega0 = 2 pi x 2.4 GHz. With dR = R_ac - R_dc and dX = omega0 (L_dc - L_ac), the parallel pair must add dR to the resistance and take dX off omega0 L2, which gives

    R2 = dR (dR^2 + dX^2) / dX^2,   omega0 L2 = (dR^2 + dX^2) / dX,   L1 = L_dc - L2.

Both dR and dX are positive, because crowding raises the resistance and the fall D of Inductance is positive, and `Ladder::solve` refuses figures whose L1 would not be positive. The test `every_corner_of_the_range_has_a_ladder` finds L1 positive at every corner of the range that can be drawn, at every corner of the process. At 10 MHz the ladder gives R_dc and L_dc within 1e-3, and its resistance rises towards R_dc + R2 at the harmonics.

### Substrate and shield

The capacitance from the winding to the silicon is a plate under each metal's exposed area at that metal's height, epsilon0 x 4.1 x A / h, with h = 11.23 um under TopMetal2 and 6.43 um under TopMetal1 (\"SG13G2 Process Specification\", section 2.16, from the trench oxide up). A two-metal winding is seen on TopMetal1, except over the 1.64 um beside each crossing, where TopMetal2 is alone. On TopMetal2 alone the bridges of the cuts lie at TopMetal1's height, s + 2w long, and hide the TopMetal2 above them. The underpass hides the w by w of each crossed turn.

The fringe at the conductors' edges is added to the plates. A free edge of a section t high, whose bottom lies h above the silicon or the shield, adds per unit length half of the fringe term of Yuan and Trick's line over a plane (\"A simple formula for the estimation of the capacitance of two-dimensional interconnects in VLSI circuits\"), whose whole line is C/eps = W/H - T/(2H) + 2 pi / ln(1 + 2H/T + sqrt((2H/T)(2H/T + 2))) and whose plate part W/H the plates already count:

    c_f = eps [pi / ln(1 + 2h/t + sqrt((2h/t)(2h/t + 2))) - t/(4h)]

On TopMetal2 alone the section is TopMetal2 (t = 3 um at h = 11.23 um, 37.9 aF/um). On two metals it runs from TopMetal1's bottom to TopMetal2's top (t = 7.8 um at h = 6.43 um), because both metals are at one potential and the oxide between them holds no field. The free edges are the outer edge of the outer turn and the inner edge of the inner turn, 8 (sqrt2 - 1) times each diameter across flats, and both edges of the LA lead, 2 (30 um + w). The spaces of 2 to 5 um between turns are narrow against the heights of 4.97 um and more, so the silicon under them sees the turns as one plate, and each gap is counted as plate at the winding's lowest metal, eps s/h per unit length along the n - 1 octagons at half widths d_in/2 + k w + (k - 1/2) s. The underpass adds its two edges at TopMetal1 (t = 2 um at h = 6.43 um, 39.5 aF/um), over the length of its plate. The bridges, crossings, the winding's ends and LB's short lead are left out. Half of the winding's capacitance goes to each end, in series with a substrate branch. Without the shield, the branch is twice the spreading resistance of a disk of the winding's area into the 50 ohm cm substrate, rho/(4 a) with a = sqrt(A/pi), in parallel with half of the substrate capacitance of the same disk, rho epsilon_si / R (the relaxation time of the silicon fixes the ratio of both for a uniform medium). With the shield, the capacitance is taken to the top of Metal1 (9.77 um under TopMetal2, 4.97 um under TopMetal1), because the 1 um slots are narrow against that height, and the branch is twice the strips' resistance to the ring, rsh P/(24 w) for strips of width w = 2 um at pitch P = 3 um, collecting their current evenly. The underpass's own plate, w wide and one width longer than the distance between its landings' centres, is the capacitance CU at LB.

The capacitance CX between LA and LB stands for the n - 1 crossings of the TopMetal1 underpass under the turns, each w by w over the 2.8 um between TopMetal1 and TopMetal2. On two metals it also holds the side walls of the TopMetal1 winding, 2 um high and w long, that face the underpass across 1.64 um on both sides of each crossing.

";

const CROWDING: &str = "### Crowding

The crowding factor is F = 1 + a n^c rho^d (w/d_in)^e (x^2/10) / (1 + b x^2)^(3/4), with x = f/f_crit and f_crit = 3.1/(2 pi mu0) (w + s)/w^2 rsh, Kuhn and Ibrahim's critical frequency at TopMetal2's sheet resistance at the corner and temperature, rho the fill ratio and d_in the inner diameter. Its low-frequency term is theirs, which holds only up to about twice f_crit. The saturation lets the excess grow only as the square root of x far above it. The factors in n, rho and w/d_in carry the stronger field at the inner turns of a spiral of more turns and the pull of the current towards the inner edge of each turn, which grows as the turn gets small against its width. The constants were fitted by least squares of ln(model/filament) to the project's coupled-filament calculation at 2.4 GHz, on the 20 fixed geometries of `crowding::FITTED_SET` (widths of 8 to 20 um, 2 to 6 turns, spacings of 2, 3 and 5 um, inner diameters of 68 to 476 um, each sized to about 3.5 or 10 nH) at all three corners, for each stack on its own.

";

const FILAMENT: &str = "The coupled-filament calculation (crates/cells/src/spiral/filament.rs) splits each straight piece of the winding's centre line into 10 strips across the width, finer towards the edges, and into 3 slabs through TopMetal2 and 2 through TopMetal1. Each filament ends on the mitre line of its joint, the line that bisects the turning angle, so that its start and end move along the piece by its lateral offset times the tangent of half that angle. At a 45-degree corner the filaments on the inner edge are therefore shorter than the centre line and those on the outer edge longer, and the same holds at the joint of the outer lead. The partial self and mutual inductances of every pair of filaments come from Grover's formulas for parallel bars over each filament's own interval and from a Neumann integral for the diagonal pairs. The network is solved at the frequency with the whole current through the chain of pieces, both metals of a piece joined at its ends. It holds free space, with no substrate. At dc it gives the mitred winding's own count of squares, in which the lines across each piece's width, each of its own length between the mitres, are in parallel. That count lies 0.2 to 0.5 % under the count of the centre line, which equals the drawn area over the width.

The calculation is held to its own limits by the tests of crates/cells/src/spiral/filament.rs: the mitred count of squares at dc within 0.1 %, a 90-degree bend against its closed-form count, and Grover's inductance of one and two bars and of a hairpin within 1 %. In a run of 2026-12-23 at the geometry below, doubling every count moved the resistance at 2.4 GHz by 0.3 to 1.3 %, at every corner and for both stacks, and the test `doubling_the_counts_moves_r_under_2_percent` holds the TopMetal2 case at fast_cold under 2 %.

A second calculation of a different kind checks it (crates/cells/src/spiral/rings.rs). Each turn becomes a circular ring whose centre line has the octagon's perimeter, split into filament rings across its width and through each metal, graded towards the edges, with TopMetal1 as its own layer of rings. Mutual inductances come from Maxwell's formula with complete elliptic integrals from the arithmetic-geometric mean, the self inductance of each filament ring from the thin-ring formula with the geometric mean distance of its rectangle, and the filaments of one turn are in parallel while every turn carries the same current. Its own tests hold the elliptic integrals to tabulated values, one ring of 5 mm radius to a 2D cross-section of the same straight bar within 1 %, the dc resistance to that of annuli within 0.1 %, the inductance at 1 MHz to the current-sheet expression for circles within 5 %, and the ratio at 2.4 GHz to within 1 % of its value at doubled counts. An octagon's ratio lies a few percent above the circle's, so the tests of crates/cells/tests/filament_rings.rs require the two calculations to agree within 5 % at 20 um, 5 um, 4 turns, 160 um, at 10 um, 2 um, 5 turns, 100 um and at 20 um, 5 um, 2 turns, 200 um, at every corner and for both stacks. In their run of 2026-12-23 the filament calculation lay between 1.4 % under and 4.2 % over the rings, the 2-turn spiral being the one under, because its straight outer lead and short last turn weigh more.

A rerun of the fit (the ignored test `fitted_set_gives_the_stated_constants` of crates/cells/tests/spiral_crowding.rs, run on 2026-12-23) gave a largest error over the fitted set of 6.2 % on TopMetal2 alone and 6.7 % with TopMetal1. The geometry of the design review's case (20 um, 5 um, 4 turns, 160 um) was left out of the fit. The table gives its ratio of the winding's resistance at 2.4 GHz to its dc resistance, from both calculations and from the model's skin and crowding factors, in this run of `make spiral-report`. The test `topmetal2_model_meets_the_filament_calculation` with its two-metal twin holds the model within 10 % of the filament calculation at every corner.

";

const UNDERPASS: &str = "The underpass lies across the turns, so its filaments meet those of the winding at right angles and couple to them only through the diagonals. The filament calculation carries it as a last piece of the chain on its own metals, from the centre of the landing at the inner end, where the joint is mitred like the others, to the centre of LB, without the via stacks. In the run of `underpass_moves_less_than_2_percent_from_dc_to_2g4` on 2026-12-23 with the drawing that the kit's LVS deck measures, at 20 um, 5 um, 4 turns, 160 um and at 20 um, 5 um, 2 turns, 120 um, both stacks with the TopMetal1 underpass, the underpass carried 2.1 to 9.6 % of the spiral's resistance at 2.4 GHz. Its resistance at 2.4 GHz differed from its dc count by -0.93 to +2.16 % of the spiral's resistance. The test holds that difference under 2 % at every corner, and the model takes the underpass at its dc value. The 2-turn spiral on both metals misses at fast_cold (+2.16 %) and stands as miss:spiral:underpass_ac on signoff/pending, because its current crowds under the turns that cross it.

";

const FIRST: &str = "### The first calculation

The first filament calculation gave every filament of a straight piece the start of the centre line shifted across by its lateral offset and the full centre-line length, and took the mutual inductances within a piece as those of equal, aligned filaments. At each joint the filaments on the inner edge therefore ran past the corner and those on the outer edge stopped short. This lost the difference in loop inductance across the width that pushes the current to the inner edge of every turn at 2.4 GHz, so the resistance came out low by the amounts of the table below, and the fit and the Q table built on it were optimistic. The table gives the ratio at 20 um, 5 um, 4 turns, 160 um from `make spiral-report` at commit 7d15c24, the first calculation, against this run.

";

const COMPARISONS: &str = "## Comparisons

Each figure of the model is compared at one point with an independent calculation, in the tests of crates/cells/tests/spiral_model.rs, crates/cells/tests/spiral_inductance.rs and crates/cells/tests/spiral_crowding.rs and of the model's own modules.

| figure | compared with | agreement | test |
|---|---|---|---|
| inductance at 100 MHz and 2.4 GHz | the coupled-filament calculation with the underpass at 20 um, 5 um, 4 turns, 160 um and at 16 um, 5 um, 3 turns, 240 um, both stacks at every corner, in the crate and in the model file | within 3 % (the table of Inductance) | `inductance_meets_the_filament_calculation` |
| inductance factors | the coupled-filament calculation over the fitted set, both stacks at every corner | within 3 %, run on request | `fitted_set_gives_the_stated_inductance_factors` |
| current-sheet inductance | the modified Wheeler expression for octagons, K1 = 2.25, K2 = 3.55 (\"Simple Accurate Expressions for Planar Spiral Inductances\", Table I), on the four sweep spirals, and a value written out in the test for the review geometry | within 5 % and 0.02 % | `inductance_agrees_with_modified_wheeler`, `current_sheet_of_the_review_geometry` |
| current-sheet inductance | the estimate that the kit's inductor2 PCell reports in KLayout for 4 turns, 20 um, 5 um, 160 um | 33.303 pH against 5.053 nH, a listed miss | `inductance_against_the_kit_estimate` |
| the ladder | a solution of R2, L2 and L1 written out in the test, and the model file in ngspice at 10 MHz and 2.4 GHz against R_dc, L_dc, R_ac and L_ac at four geometries, both stacks and every corner | within 1e-4 and 1e-3 | `ladder_gives_its_three_figures`, `model_file_gives_the_ladders_figures` |
| inductance factors in the model file | the same factors in the crate, in ngspice at three geometries and corners | within 1e-9 | `ngspice_evaluates_the_same_factors` |
| dc resistance | the squares of the drawn centre line's straight pieces, on the four sweep spirals, and a count of the stage spiral's 170.3 squares | within 1 % and 0.2 % | `dc_resistance_matches_a_count_of_squares`, `stage_spiral_squares_written_out` |
| cuts and crossings | the stage spiral's figures on both stacks at typ, from a calculation written out in the test | within 0.5 % | `stage_spiral_bridges_written_out` |
| overlap of a bridge | a chain of 4000 sections of both metals and their vias, at three widths and corners | within 1e-4 | `overlap_agrees_with_a_chain_of_sections` |
| winding length | the drawn winding's area over its width | within 0.2 % | `closed_form_length_matches_the_drawn_winding` |
| the model file | the same model in the crate, in ngspice at every corner, dc and 2.4 GHz, with csub of 1 and 0 | within 1e-6 at dc and 1e-4 at 2.4 GHz | `model_file_in_ngspice_agrees_with_the_crate` |
| skin factor | a finite-difference solution of the diffusion equation through the thickness, TopMetal2 and TopMetal1 at every corner | within 1e-4 | `skin_factor_against_a_difference_solution` |
| resistance at 2.4 GHz | the coupled-filament calculation at 20 um, 5 um, 4 turns and 160 um, both stacks at every corner | within 10 % (the table of Crowding) | `topmetal2_model_meets_the_filament_calculation`, `topmetal2_topmetal1_model_meets_the_filament_calculation` |
| filament calculation | the concentric-rings calculation at three geometries, both stacks at every corner | within 5 % | `four_turns_of_20_um_at_160_um_agree`, `five_turns_of_10_um_at_100_um_agree`, `two_turns_of_20_um_at_200_um_agree` |
| underpass at 2.4 GHz | its dc count, in the filament calculation at two geometries and both stacks | within 2 % of the spiral's resistance, 2.16 % on one, a listed miss | `underpass_moves_less_than_2_percent_from_dc_to_2g4` |
| fringe per unit length | Magic's perimeter capacitance of straight 8 um lines without fill blocks: a free TopMetal2 edge, a free TopMetal1 edge, and the part of a 2 um and a 5 um gap between two TopMetal2 lines of one net | within 25 % on both edges, 26.6 % and 30.2 % on the gaps, listed misses | `edge_fringe_agrees_with_magic_on_straight_lines` |
| capacitance to substrate | Magic's extraction with the kit's set-up, on the four sweep spirals | 53 to 140 % above, listed misses | `capacitance_agrees_with_magic` |

The kit's inductor2 PCell reports lEstim = 33.303 pH for every geometry tried (1, 3 and 4 turns), its default, because the callback file with which the kit's PCell wrapper would update the estimate is not in the kit on this machine. That comparison stands as the row miss:spiral:kit_estimate of signoff/pending.

The kit's Magic set-up reads the nofill layers of TopMetal2 and TopMetal1 (134/23 and 126/23), which the spiral cell draws over its whole IND marker like the kit's inductor cells, as the obstruction types obsm7 and obsm6 on the metal planes, and Magic counts no perimeter capacitance on a metal edge that touches them. In a probe on 2026-12-23 an 8 by 508 um TopMetal2 rectangle gave 45.31 fF alone and 13.14 fF, its plate, with TopMetal2's nofill drawn around it. Magic's figure for a spiral cell is therefore about the plate alone, and in the run of `capacitance_agrees_with_magic` on 2026-12-23, which prints both values of every cell, the model with its fringe lay 53 to 140 % above Magic on the four sweep spirals. These stand as the rows miss:spiral:magic_capacitance of signoff/pending, each with both figures. With every obstruction type erased in the cell (`tech unlock` and `erase` in Magic), the probe gave 57.0, 377.0, 721.0 and 723.9 fF for the four sweep spirals in the order of the table above, and the model lies 10 to 31 % below them. Magic then counts the full fringe on both diagonal edges of every gap, because it does not shield the fringe of a 45-degree edge by the next turn of the same net (two separate 45-degree lines 2 um apart each gave the 45.6 fF of one line alone), and on a stacked edge it adds TopMetal1's and TopMetal2's perimeter capacitance (37.4 and 31.2 aF/um). On straight Manhattan lines, where Magic shields a facing edge, the test `edge_fringe_agrees_with_magic_on_straight_lines` compares the closed forms with Magic's figures per unit length. No field solution was made, so it is not known which of the two gap figures is nearer.

The extraction flow adds the model's fringe of the measured spiral to Magic's figure, because Magic's set-up cannot count it inside the marker (doc/extraction.md).

";

const SIGNOFF: &str = "## Sign-off

`signoff run signoff/primitives.toml` holds the four sweep spirals. DRC and LEF judge them as they judge every primitive. signoff's lvs extracts each of them with the kit's KLayout deck, which recognises the inductor2 device and measures w, s, d and nr_r. signoff's pex takes the project's own netlist of each spiral, which the extraction flow writes from the parameters that lvs/spiral.lvs measured on the layout and from Magic's capacitance of the winding (doc/extraction.md).

The kit's deck measures nr_r without comparing it and derives d from it, so a layout that loses its outer turn keeps w, s and d and passes the deck. lvs/spiral.lvs, the project's KLayout rule, therefore compares the turn count exactly, with the stack, the underpass metal and the shield, and also the width, spacing and inner diameter on the 5 nm grid. `make check-spirals` runs it on every sweep spiral, and the fault spiral_turn_removed_layout of signoff/primitives.toml, which draws one turn fewer in the GDS than the schematic states, must fail it on the turn count. The tests of crates/cells/tests/spiral_lvs.rs run the rule on every sweep spiral and on its failing cases: one turn fewer, each parameter that differs, a missing marker, shorts, opens at the bridges and at LB, a missing tap ring, a shield strip off the ring, a spiral placed in a block, and missing or garbled inputs.
";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let out = match args.as_slice() {
        [] => None,
        [flag, path] if flag == "--out" => Some(path.clone()),
        _ => {
            eprintln!("{USAGE}");
            return ExitCode::from(2);
        }
    };
    let text = match report() {
        Ok(text) => text,
        Err(e) => {
            eprintln!("spiral-report: {e}");
            return ExitCode::FAILURE;
        }
    };
    match out {
        Some(path) => {
            if let Err(e) = std::fs::write(&path, text) {
                eprintln!("spiral-report: {path}: {e}");
                return ExitCode::FAILURE;
            }
        }
        None => print!("{text}"),
    }
    ExitCode::SUCCESS
}
