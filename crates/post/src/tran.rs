use crate::error::{finite, PostError, Result};
use crate::fourier::{harmonics, Spectrum};
use crate::table::{mean_product, Edge, Span, Table};
use crate::{period, Figure};

/// Periods of the run from t = 0, over which the peaks are taken.
pub const RUN_PERIODS: usize = 50;

/// First and last period of the window of the steady figures, counted from 1.
pub const WINDOW: (usize, usize) = (21, 30);

/// Load at RFOUT in ohm.
pub const LOAD: f64 = 50.0;

/// Gate level, as a fraction of its high level, at which the gate starts to fall.
pub const GATE_START: f64 = 0.9;

/// Fractions of the switch current at the gate's start between which the fall is timed.
pub const FALL: (f64, f64) = (0.9, 0.1);

pub const NAMES: [&str; 11] = [
    "pout_dbm",
    "drain_eff_pct",
    "h2_dbc",
    "total_eff_pct",
    "duty_pct",
    "von_pct",
    "edge_deg",
    "vds_peak_v",
    "vgs_peak_v",
    "vdrv_peak_v",
    "vgs_driver_peak_v",
];

/// Every figure of the tran bench in the order of `NAMES`. A figure whose columns or
/// windows are missing carries its error, and the others are still computed.
pub fn figures(table: &Table, frequency: f64) -> Result<Vec<Figure>> {
    let period = period(frequency)?;
    let window = Span::periods(WINDOW.0, WINDOW.1, period);
    let run = Span::periods(1, RUN_PERIODS, period);
    let steady = table.check_window(&window);

    // output and supplies
    let output = steady
        .clone()
        .and_then(|()| Ok(harmonics(&table.signal("rfout")?, &window, &[1, 2])));
    let pout = output.clone().and_then(|spectrum| output_power(&spectrum));
    let drawn = |voltage: &str, current: &str| -> Result<f64> {
        steady.clone()?;
        let voltage = table.signal(voltage)?;
        let current = table.signal(current)?;
        Ok(mean_product(&voltage, &current, window.start, window.end))
    };
    let drain_power = drawn("vdrain", "idrain");
    let total_power = drain_power
        .clone()
        .and_then(|drain| Ok(drain + drawn("vdrv", "idrv")? + drawn("rfin", "irfin")?));

    // gate
    let threshold = steady.clone().and_then(|()| half_vdrv(table, &window));
    let duty = threshold.clone().and_then(|level| {
        let gate = table.signal("gate")?;
        Ok(100.0 * gate.time_above(level, window.start, window.end) / (window.end - window.start))
    });

    let values = [
        pout.clone()
            .and_then(|p| finite("pout_dbm", 10.0 * (p / 1e-3).log10())),
        efficiency(&pout, &drain_power, "VDRAIN"),
        output.and_then(|spectrum| second_harmonic(&spectrum)),
        efficiency(&pout, &total_power, "VDRAIN, VDRV and RFIN together"),
        duty,
        threshold
            .clone()
            .and_then(|level| turn_on_voltage(table, &window, level)),
        threshold.and_then(|level| transition(table, &window, level)),
        run_peak(table, &run, "drain"),
        run_peak(table, &run, "gate"),
        run_peak(table, &run, "vdrv"),
        driver_peak(table, &run),
    ];
    Ok(NAMES
        .iter()
        .zip(values)
        .map(|(&name, value)| Figure { name, value })
        .collect())
}

fn no_fundamental() -> PostError {
    PostError::Undefined("rfout has no fundamental in the window".into())
}

fn output_power(spectrum: &Spectrum) -> Result<f64> {
    if !spectrum.resolved(0) {
        return Err(no_fundamental());
    }
    Ok(spectrum.harmonics[0].amplitude.powi(2) / (2.0 * LOAD))
}

fn efficiency(pout: &Result<f64>, drawn: &Result<f64>, source: &str) -> Result<f64> {
    let pout = pout.clone()?;
    let drawn = drawn.clone()?;
    if drawn <= 0.0 {
        return Err(PostError::Undefined(format!(
            "{source} delivers {drawn:.4e} W over the window, so no efficiency can be taken"
        )));
    }
    finite("the efficiency", 100.0 * pout / drawn)
}

fn second_harmonic(spectrum: &Spectrum) -> Result<f64> {
    if !spectrum.resolved(0) {
        return Err(no_fundamental());
    }
    let (first, second) = (
        spectrum.harmonics[0].amplitude,
        spectrum.harmonics[1].amplitude,
    );
    if second <= 0.0 {
        return Err(PostError::Undefined(
            "rfout's second harmonic is exactly zero".into(),
        ));
    }
    finite("h2_dbc", 20.0 * (second / first).log10())
}

/// Half the mean VDRV over the window, the gate level of a turn-on or turn-off.
fn half_vdrv(table: &Table, window: &Span) -> Result<f64> {
    let mean = table.signal("vdrv")?.mean(window.start, window.end);
    if mean > 0.0 {
        Ok(0.5 * mean)
    } else {
        Err(PostError::Undefined(format!(
            "the mean vdrv over the window is {mean:.4e} V, so the gate has no switching level"
        )))
    }
}

/// Switching instants of the gate in the window. The drain and switch current around them
/// reach one period to each side, so that much of the run must be there too.
fn switching(table: &Table, window: &Span, level: f64, edge: Edge) -> Result<Vec<f64>> {
    table.covers(&Span {
        start: window.start - window.period,
        end: window.end + window.period,
        period: window.period,
    })?;
    let gate = table.signal("gate")?;
    let times = gate.crossings(level, edge, window.start, window.end);
    if times.is_empty() {
        return Err(PostError::NoSwitching {
            edge: match edge {
                Edge::Rising => "turn-on",
                Edge::Falling => "turn-off",
            },
            level,
            start: window.start / window.period,
            end: window.end / window.period,
        });
    }
    Ok(times)
}

/// The largest drain voltage at a turn-on, over the drain's peak in the period that the
/// turn-on ends, in percent.
fn turn_on_voltage(table: &Table, window: &Span, level: f64) -> Result<f64> {
    let drain = table.signal("drain")?;
    let mut largest = f64::NEG_INFINITY;
    for on in switching(table, window, level, Edge::Rising)? {
        let peak = drain.max_between(on - window.period, on);
        if peak <= 0.0 {
            return Err(PostError::Undefined(format!(
                "the drain peak before the turn-on at {:.4} T is {peak:.4e} V",
                on / window.period
            )));
        }
        largest = largest.max(drain.at(on) / peak);
    }
    finite("von_pct", 100.0 * largest)
}

/// The article's active stage: at each turn-off, the time in which the switch current falls
/// from 90 % to 10 % of its value where the gate starts to fall, in degrees, averaged.
fn transition(table: &Table, window: &Span, level: f64) -> Result<f64> {
    let gate = table.signal("gate")?;
    let current = table.signal("isw")?;
    let period = window.period;
    let offs = switching(table, window, level, Edge::Falling)?;
    let mut total = 0.0;
    for &off in &offs {
        let at = off / period;

        // where the gate starts to fall
        let high = gate.max_between(off - period, off);
        let start_level = GATE_START * high;
        let passes = gate.crossings(start_level, Edge::Falling, off - period, off + period);

        // a gate whose high level lies below level / 0.9 reaches 90 % of it only after the
        // turn-off instant
        let start = if start_level >= level {
            passes.iter().rev().find(|&&t| t <= off)
        } else {
            passes.iter().find(|&&t| t >= off)
        }
        .copied()
        .ok_or_else(|| {
            PostError::Undefined(format!(
                "the gate does not fall through {start_level:.4} V (90 % of its high level) \
                 next to the turn-off at {at:.4} T"
            ))
        })?;
        let initial = current.at(start);
        if initial <= 0.0 {
            return Err(PostError::Undefined(format!(
                "isw is {initial:.4e} A where the gate starts to fall at the turn-off at \
                 {at:.4} T, so it has no fall to time"
            )));
        }

        // the fall of the current
        let fall = |fraction: f64, from: f64| {
            current
                .crossings(fraction * initial, Edge::Falling, from, start + period)
                .first()
                .copied()
                .ok_or_else(|| {
                    PostError::Undefined(format!(
                        "isw does not fall to {:.0} % of {initial:.4e} A within a period after \
                         the gate starts to fall at the turn-off at {at:.4} T",
                        100.0 * fraction
                    ))
                })
        };
        let upper = fall(FALL.0, start)?;
        let lower = fall(FALL.1, upper)?;
        total += (lower - upper) / period * 360.0;
    }
    finite("edge_deg", total / offs.len() as f64)
}

fn run_peak(table: &Table, run: &Span, name: &str) -> Result<f64> {
    table.covers(run)?;
    Ok(table.signal(name)?.peak())
}

/// The largest gate-source voltage of the driver: drv_in_k on each NMOS and vdrv - drv_in_k
/// on each PMOS.
fn driver_peak(table: &Table, run: &Span) -> Result<f64> {
    table.covers(run)?;
    let vdrv = table.signal("vdrv")?;
    let mut largest = f64::NEG_INFINITY;
    for name in driver_inputs(table)? {
        let input = table.signal(&name)?;
        for (&v, &supply) in input.values.iter().zip(vdrv.values) {
            largest = largest.max(v).max(supply - v);
        }
    }
    Ok(largest)
}

/// drv_in_1 to drv_in_K, every one of them present.
pub fn driver_inputs(table: &Table) -> Result<Vec<String>> {
    let found: Vec<&String> = table
        .names()
        .iter()
        .filter(|name| name.starts_with("drv_in_"))
        .collect();
    let mut indices: Vec<usize> = found
        .iter()
        .filter_map(|name| name["drv_in_".len()..].parse().ok())
        .collect();
    indices.sort_unstable();
    let complete = !indices.is_empty()
        && indices.len() == found.len()
        && indices.iter().enumerate().all(|(i, &k)| k == i + 1);
    if !complete {
        let listed: Vec<&str> = found.iter().map(|name| name.as_str()).collect();
        return Err(PostError::DriverColumns(if listed.is_empty() {
            "none".into()
        } else {
            listed.join(" ")
        }));
    }
    Ok(indices.iter().map(|k| format!("drv_in_{k}")).collect())
}
