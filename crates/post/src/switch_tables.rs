use crate::error::{PostError, Result};
use crate::table::{Signal, Span, Table};

/// Largest step of a sweep, in volts.
pub const STEP_LIMIT: f64 = 0.1;

/// Slack on the ends and steps of a sweep, in volts, for ngspice's rounding of its sweep.
pub const VOLTAGE_SLACK: f64 = 1e-6;

/// Drain voltage at which the on-conductance is taken, in volts.
pub const SMALL_DRAIN: f64 = 0.05;

/// Drain range of the capacitance tables, and the end of the charge-equivalent mean.
pub const DRAIN_END: f64 = 3.3;
pub const CHARGE_END: f64 = 2.8;

/// Most points of a gate table.
pub const GATE_POINTS: usize = 72;

/// Samples per period of the averaged gate, and the error below which no point is added.
pub const PERIOD_SAMPLES: usize = 1440;
pub const GATE_RESOLUTION: f64 = 1e-4;

fn undefined(message: String) -> PostError {
    PostError::Undefined(message)
}

/// The sweep's first column as the gate or drain voltage from 0 to `end` in steps of at most
/// `STEP_LIMIT`.
fn check_sweep(name: &str, volts: &[f64], end: f64) -> Result<()> {
    if volts[0].abs() > VOLTAGE_SLACK {
        return Err(undefined(format!(
            "the {name} sweep starts at {} V, not 0",
            volts[0]
        )));
    }
    let last = volts[volts.len() - 1];
    if (last - end).abs() > VOLTAGE_SLACK {
        return Err(undefined(format!(
            "the {name} sweep ends at {last} V, not {end} V"
        )));
    }
    for pair in volts.windows(2) {
        let step = pair[1] - pair[0];
        if step <= 0.0 || step > STEP_LIMIT + VOLTAGE_SLACK {
            return Err(undefined(format!(
                "the {name} sweep steps {step:.6} V at {} V, where it must rise by at most {STEP_LIMIT} V",
                pair[0]
            )));
        }
    }
    Ok(())
}

/// The on-conductance against gate voltage from a dc sweep of the gate (v-sweep) at
/// `SMALL_DRAIN`, with its column conductance, from 0 to the corner's VDRV.
pub fn on_conductance(table: &Table, vdrv: f64) -> Result<Vec<(f64, f64)>> {
    let gate = table.column("v-sweep")?;
    let conductance = table.column("conductance")?;
    check_sweep("gate", gate, vdrv)?;
    for (volts, siemens) in gate.iter().zip(conductance) {
        if *siemens < 0.0 {
            return Err(undefined(format!(
                "the conductance at a gate of {volts} V is {siemens} S, below 0"
            )));
        }
    }
    if conductance[conductance.len() - 1] <= conductance[0] {
        return Err(undefined(
            "the conductance at VDRV is not above that at a gate of 0 V".into(),
        ));
    }
    Ok(gate
        .iter()
        .copied()
        .zip(conductance.iter().copied())
        .collect())
}

/// The gate voltage at which the switch starts to turn on: the steepest interval of the
/// on-conductance curve extrapolated to zero conductance.
pub fn threshold(curve: &[(f64, f64)]) -> Result<f64> {
    let mut steepest: Option<(f64, f64, f64)> = None;
    for pair in curve.windows(2) {
        let slope = (pair[1].1 - pair[0].1) / (pair[1].0 - pair[0].0);
        if steepest.is_none_or(|(best, _, _)| slope > best) {
            let middle = 0.5 * (pair[0].0 + pair[1].0);
            let value = 0.5 * (pair[0].1 + pair[1].1);
            steepest = Some((slope, middle, value));
        }
    }
    match steepest {
        Some((slope, middle, value)) if slope > 0.0 => Ok(middle - value / slope),
        _ => Err(undefined(
            "the on-conductance curve never rises, so it has no threshold".into(),
        )),
    }
}

/// The small-signal capacitances of the off switch against drain voltage, from the columns
/// drain_v, output_f and gate_drain_f.
#[derive(Debug, Clone, PartialEq)]
pub struct Capacitances {
    pub drain: Vec<f64>,
    pub output: Vec<f64>,
    pub gate_drain: Vec<f64>,
}

impl Capacitances {
    pub fn from_table(table: &Table) -> Result<Capacitances> {
        let drain = table.column("drain_v")?.to_vec();
        check_sweep("drain", &drain, DRAIN_END)?;
        let output = table.column("output_f")?.to_vec();
        let gate_drain = table.column("gate_drain_f")?.to_vec();
        for (name, values) in [("output", &output), ("gate-drain", &gate_drain)] {
            if let Some((volts, farads)) = drain
                .iter()
                .zip(values.iter())
                .find(|(_, farads)| **farads <= 0.0)
            {
                return Err(undefined(format!(
                    "the {name} capacitance at a drain of {volts} V is {farads} F, not above 0"
                )));
            }
        }
        Ok(Capacitances {
            drain,
            output,
            gate_drain,
        })
    }

    pub fn output_equivalent(&self) -> Result<f64> {
        charge_equivalent(&self.drain, &self.output, CHARGE_END)
    }

    pub fn gate_drain_equivalent(&self) -> Result<f64> {
        charge_equivalent(&self.drain, &self.gate_drain, CHARGE_END)
    }
}

/// The charge over 0 to `end` divided by `end`, the trapezoid mean of the values, which must
/// hold a point at `end`.
pub fn charge_equivalent(volts: &[f64], farads: &[f64], end: f64) -> Result<f64> {
    let last = volts
        .iter()
        .position(|v| (v - end).abs() <= VOLTAGE_SLACK)
        .ok_or_else(|| undefined(format!("the drain sweep holds no point at {end} V")))?;
    let charge: f64 = (0..last)
        .map(|i| 0.5 * (farads[i] + farads[i + 1]) * (volts[i + 1] - volts[i]))
        .sum();
    Ok(charge / volts[last])
}

/// The gate over the window's periods, each resampled at `samples` equal steps from its start,
/// averaged onto one period.
pub fn averaged_period(gate: &Signal, window: &Span, samples: usize) -> Vec<f64> {
    let periods = window.count();
    (0..samples)
        .map(|k| {
            let offset = window.period * k as f64 / samples as f64;
            let sum: f64 = (0..periods)
                .map(|p| gate.at(window.start + window.period * p as f64 + offset))
                .sum();
            sum / periods as f64
        })
        .collect()
}

/// A periodic waveform of equal steps, linearly interpolated at any angle in degrees.
fn periodic_at(samples: &[f64], degrees: f64) -> f64 {
    let count = samples.len();
    let position = degrees.rem_euclid(360.0) / 360.0 * count as f64;
    let index = (position.floor() as usize).min(count - 1);
    let fraction = position - index as f64;
    samples[index] + fraction * (samples[(index + 1) % count] - samples[index])
}

/// The gate table in degrees from where the gate rises through `level`, which it must do
/// exactly once a period, with at most `points` points chosen where the linear interpolation
/// between them is worst.
pub fn gate_table(period: &[f64], level: f64, points: usize) -> Result<Vec<(f64, f64)>> {
    let count = period.len();
    if count < 4 || points < 3 {
        return Err(undefined(format!(
            "a gate table of {points} points from {count} samples is too coarse"
        )));
    }
    let rising: Vec<f64> = (0..count)
        .filter(|&k| period[k] <= level && period[(k + 1) % count] > level)
        .map(|k| {
            let (low, high) = (period[k], period[(k + 1) % count]);
            (k as f64 + (level - low) / (high - low)) * 360.0 / count as f64
        })
        .collect();
    let [start] = rising[..] else {
        return Err(undefined(format!(
            "the gate rises through {level:.4} V {} times a period, where it must do so once",
            rising.len()
        )));
    };

    // samples from the crossing, and the table's points among them
    let rotated: Vec<(f64, f64)> = (0..count)
        .map(|k| {
            let angle = 360.0 * k as f64 / count as f64;
            (angle, periodic_at(period, start + angle))
        })
        .collect();
    let mut chosen = vec![0];
    let extremes = |better: fn(f64, f64) -> bool| {
        (1..count).fold(0, |best, k| {
            if better(rotated[k].1, rotated[best].1) {
                k
            } else {
                best
            }
        })
    };
    for k in [extremes(|a, b| a > b), extremes(|a, b| a < b)] {
        if !chosen.contains(&k) {
            chosen.push(k);
        }
    }
    chosen.sort_unstable();
    while chosen.len() < points {
        let (worst, error) = worst_sample(&rotated, &chosen);
        if error <= GATE_RESOLUTION {
            break;
        }
        let at = chosen.partition_point(|&k| k < worst);
        chosen.insert(at, worst);
    }
    Ok(chosen.iter().map(|&k| rotated[k]).collect())
}

/// The sample farthest from the line through the chosen ones, the last closing on the first
/// a period later.
fn worst_sample(rotated: &[(f64, f64)], chosen: &[usize]) -> (usize, f64) {
    let count = rotated.len();
    let mut worst = (0, 0.0);
    for (index, &first) in chosen.iter().enumerate() {
        let next = chosen.get(index + 1).copied();
        let (end_angle, end_value) = match next {
            Some(k) => rotated[k],
            None => (360.0, rotated[chosen[0]].1),
        };
        let (start_angle, start_value) = rotated[first];
        for k in first + 1..next.unwrap_or(count) {
            let (angle, value) = rotated[k];
            let line = start_value
                + (end_value - start_value) * (angle - start_angle) / (end_angle - start_angle);
            let error = (value - line).abs();
            if error > worst.1 {
                worst = (k, error);
            }
        }
    }
    worst
}

/// The gate table's value at an angle, closing from its last point onto its first.
pub fn table_at(table: &[(f64, f64)], degrees: f64) -> f64 {
    let angle = degrees.rem_euclid(360.0);
    let closed = table
        .iter()
        .copied()
        .chain(std::iter::once((table[0].0 + 360.0, table[0].1)));
    let mut before = table[table.len() - 1];
    before.0 -= 360.0;
    for point in closed {
        if angle <= point.0 {
            if point.0 == before.0 {
                return point.1;
            }
            return before.1 + (point.1 - before.1) * (angle - before.0) / (point.0 - before.0);
        }
        before = point;
    }
    table[0].1
}

/// The share of the period, in percent, in which the gate table lies above `level`.
pub fn duty_pct(table: &[(f64, f64)], level: f64) -> f64 {
    let mut above = 0.0;
    for (index, &(start, low)) in table.iter().enumerate() {
        let (end, high) = match table.get(index + 1) {
            Some(&point) => point,
            None => (table[0].0 + 360.0, table[0].1),
        };
        above += match (low > level, high > level) {
            (true, true) => end - start,
            (false, false) => 0.0,
            (first, _) => {
                let crossing = start + (level - low) / (high - low) * (end - start);
                if first {
                    crossing - start
                } else {
                    end - crossing
                }
            }
        };
    }
    100.0 * above / 360.0
}

/// The least and greatest value of a table.
pub fn levels(table: &[(f64, f64)]) -> (f64, f64) {
    table
        .iter()
        .fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), p| {
            (low.min(p.1), high.max(p.1))
        })
}

/// The value of the one line `name = number` of an ngspice log.
pub fn log_value(log: &str, name: &str) -> Result<f64> {
    let prefix = format!("{name} = ");
    let found: Vec<&str> = log
        .lines()
        .filter_map(|line| line.trim().strip_prefix(prefix.as_str()))
        .collect();
    let [text] = found[..] else {
        return Err(undefined(format!(
            "the log holds {} lines of {name}, where it must hold one",
            found.len()
        )));
    };
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(undefined(format!(
            "{name} = {} is not a finite number",
            text.trim()
        ))),
    }
}

/// A figure of the tables against a second computation of it.
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub name: String,
    pub value: f64,
    pub reference: String,
    pub second: f64,
    pub tolerance: Tolerance,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Tolerance {
    /// relative to the second computation, in percent
    Percent(f64),
    /// in the figure's own unit
    Absolute(f64),
}

impl Comparison {
    pub fn deviation(&self) -> f64 {
        match self.tolerance {
            Tolerance::Percent(_) => 100.0 * (self.value / self.second - 1.0),
            Tolerance::Absolute(_) => self.value - self.second,
        }
    }

    pub fn within(&self) -> bool {
        let limit = match self.tolerance {
            Tolerance::Percent(limit) | Tolerance::Absolute(limit) => limit,
        };
        self.deviation().abs() <= limit
    }

    pub fn line(&self) -> String {
        let (deviation, limit) = match self.tolerance {
            Tolerance::Percent(limit) => {
                (format!("{:+.3} %", self.deviation()), format!("{limit} %"))
            }
            Tolerance::Absolute(limit) => (format!("{:+.4}", self.deviation()), format!("{limit}")),
        };
        let verdict = if self.within() { "within" } else { "BEYOND" };
        format!(
            "{} {:.6e} against {} {:.6e}: {deviation}, {verdict} {limit}",
            self.name, self.value, self.reference, self.second
        )
    }
}

/// Every table of one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Tables {
    pub corner: String,
    pub vdrv: f64,
    pub on_conductance: Vec<(f64, f64)>,
    pub threshold: f64,
    pub capacitances: Capacitances,
    pub output_equivalent: f64,
    pub gate_drain_equivalent: f64,
    pub gate: Vec<(f64, f64)>,
}

impl Tables {
    pub fn new(
        corner: &str,
        vdrv: f64,
        conductance: &Table,
        capacitance: &Table,
        tran: &Table,
        frequency: f64,
    ) -> Result<Tables> {
        let on_conductance = on_conductance(conductance, vdrv)?;
        let threshold = threshold(&on_conductance)?;
        let capacitances = Capacitances::from_table(capacitance)?;
        let period = crate::period(frequency)?;
        let window = Span::periods(crate::tran::WINDOW.0, crate::tran::WINDOW.1, period);
        tran.check_window(&window)?;
        let averaged = averaged_period(&tran.signal("gate")?, &window, PERIOD_SAMPLES);
        let gate = rounded(&gate_table(&averaged, threshold, GATE_POINTS)?);
        Ok(Tables {
            corner: corner.to_string(),
            vdrv,
            on_conductance,
            threshold,
            output_equivalent: capacitances.output_equivalent()?,
            gate_drain_equivalent: capacitances.gate_drain_equivalent()?,
            capacitances,
            gate,
        })
    }

    pub fn on_resistance(&self) -> f64 {
        1.0 / self.on_conductance[self.on_conductance.len() - 1].1
    }

    pub fn duty_pct(&self) -> f64 {
        duty_pct(&self.gate, 0.5 * self.vdrv)
    }

    /// The tables as TOML, the first line saying how they were made.
    pub fn toml(&self, command: &str) -> String {
        let (low, high) = levels(&self.gate);
        let list = |values: &[f64], digits: usize| {
            let items: Vec<String> = values
                .iter()
                .map(|v| match digits {
                    0 => format!("{v:.6e}"),
                    _ => format!("{v:.digits$}"),
                })
                .collect();
            format!("[{}]", items.join(", "))
        };
        let rows = |points: &[(f64, f64)], first: usize, second: usize| {
            let lines: Vec<String> = points
                .iter()
                .map(|&(x, y)| match second {
                    0 => format!("    [{x:.first$}, {y:.6e}],\n"),
                    _ => format!("    [{x:.first$}, {y:.second$}],\n"),
                })
                .collect();
            format!("[\n{}]", lines.concat())
        };
        format!(
            "# generated by {command}\n\
             \n\
             [switch]\n\
             gate = {}\n\
             on_conductance = {}\n\
             \n\
             [network]\n\
             switch_capacitance = {:.6e}\n\
             gate_drain_capacitance = {:.6e}\n\
             \n\
             [figures]\n\
             corner = \"{}\"\n\
             vdrv_v = {:.4}\n\
             conductance_drain_v = {SMALL_DRAIN:.2}\n\
             threshold_v = {:.4}\n\
             on_resistance_ohm = {:.6e}\n\
             gate_low_v = {low:.4}\n\
             gate_high_v = {high:.4}\n\
             duty_pct = {:.3}\n\
             charge_end_v = {CHARGE_END:.1}\n\
             \n\
             [capacitance]\n\
             drain_v = {}\n\
             output_f = {}\n\
             gate_drain_f = {}\n",
            rows(&self.gate, 2, 4),
            rows(&self.on_conductance, 2, 0),
            self.output_equivalent,
            self.gate_drain_equivalent,
            self.corner,
            self.vdrv,
            self.threshold,
            self.on_resistance(),
            self.duty_pct(),
            list(&self.capacitances.drain, 2),
            list(&self.capacitances.output, 0),
            list(&self.capacitances.gate_drain, 0),
        )
    }
}

/// Angles to 0.01 degree and volts to 0.1 mV, as the TOML holds them.
fn rounded(table: &[(f64, f64)]) -> Vec<(f64, f64)> {
    table
        .iter()
        .map(|&(angle, volts)| ((angle * 100.0).round() / 100.0, (volts * 1e4).round() / 1e4))
        .collect()
}

/// A copy of a sizing description whose [switch] is the tables' [switch], and whose
/// [network] takes the tables' two capacitances and loses its own gate waveform.
pub fn describe(description: &str, tables: &str) -> Result<String> {
    let switch = section(tables, "switch")?;
    let network = section(tables, "network")?;
    let mut text = replace_section(description, "switch", &switch)?;
    for key in ["switch_capacitance", "gate_drain_capacitance"] {
        let line = network
            .lines()
            .find(|line| key_of(line) == Some(key))
            .ok_or_else(|| undefined(format!("the tables' [network] has no {key}")))?;
        text = replace_key(&text, "network", key, Some(line))?;
    }
    if key_span(&text, "network", "gate")?.is_some() {
        text = replace_key(&text, "network", "gate", None)?;
    }
    Ok(text)
}

fn key_of(line: &str) -> Option<&str> {
    let (key, _) = line.split_once('=')?;
    let key = key.trim();
    (!key.is_empty() && !key.starts_with('#')).then_some(key)
}

/// The name of a table header; a line of an array that starts and ends with a bracket is none.
fn header(line: &str) -> Option<&str> {
    let name = line.trim().strip_prefix('[')?.strip_suffix(']')?.trim();
    let plain = |c: char| c.is_ascii_alphanumeric() || matches!(c, '_' | '-' | '.');
    (!name.is_empty() && name.chars().all(plain)).then_some(name)
}

/// The lines of a table, from its header to the next header, as a range of line indices.
fn section_span(text: &str, name: &str) -> Result<(usize, usize)> {
    let lines: Vec<&str> = text.lines().collect();
    let starts: Vec<usize> = (0..lines.len())
        .filter(|&i| header(lines[i]) == Some(name))
        .collect();
    let [start] = starts[..] else {
        return Err(undefined(format!(
            "the text holds {} [{name}] headers, where it must hold one",
            starts.len()
        )));
    };
    let end = (start + 1..lines.len())
        .find(|&i| header(lines[i]).is_some())
        .unwrap_or(lines.len());
    Ok((start, end))
}

fn section(text: &str, name: &str) -> Result<String> {
    let (start, end) = section_span(text, name)?;
    let lines: Vec<&str> = text.lines().collect();
    let body = lines[start..end].join("\n");
    Ok(format!("{}\n", body.trim_end()))
}

fn replace_section(text: &str, name: &str, replacement: &str) -> Result<String> {
    let (start, end) = section_span(text, name)?;
    let lines: Vec<&str> = text.lines().collect();
    let mut out: Vec<String> = lines[..start].iter().map(|l| l.to_string()).collect();
    out.extend(replacement.lines().map(str::to_string));
    if end < lines.len() {
        out.push(String::new());
    }
    out.extend(lines[end..].iter().map(|l| l.to_string()));
    Ok(format!("{}\n", out.join("\n")))
}

/// The lines of one key in a table, an array over several lines included.
fn key_span(text: &str, table: &str, key: &str) -> Result<Option<(usize, usize)>> {
    let (start, end) = section_span(text, table)?;
    let lines: Vec<&str> = text.lines().collect();
    let found: Vec<usize> = (start + 1..end)
        .filter(|&i| key_of(lines[i]) == Some(key))
        .collect();
    let first = match found[..] {
        [] => return Ok(None),
        [first] => first,
        _ => {
            return Err(undefined(format!(
                "[{table}] gives {key} {} times",
                found.len()
            )))
        }
    };
    let mut depth = 0i64;
    for (i, line) in lines.iter().enumerate().take(end).skip(first) {
        depth += line.matches('[').count() as i64 - line.matches(']').count() as i64;
        if depth <= 0 {
            return Ok(Some((first, i + 1)));
        }
    }
    Err(undefined(format!(
        "[{table}] {key} never closes its brackets"
    )))
}

fn replace_key(text: &str, table: &str, key: &str, line: Option<&str>) -> Result<String> {
    let (start, end) = key_span(text, table, key)?
        .ok_or_else(|| undefined(format!("the description's [{table}] has no {key}")))?;
    let lines: Vec<&str> = text.lines().collect();
    let mut out: Vec<&str> = lines[..start].to_vec();
    out.extend(line);
    out.extend(&lines[end..]);
    Ok(format!("{}\n", out.join("\n")))
}
