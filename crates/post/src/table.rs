use std::fs;
use std::path::Path;

use crate::error::{PostError, Result};

/// Slack on the ends of a run, in periods. ngspice prints times to nine significant digits,
/// so the last row of a run may lie up to about 1e-7 periods short of its stop time.
pub const TIME_SLACK: f64 = 1e-5;

/// Slack on the longest step in a window, relative to it, for the same rounding of the times.
pub const STEP_SLACK: f64 = 1e-3;

/// Fewest points per period inside a measurement window, as a largest step of T/100.
pub const POINTS_PER_PERIOD: usize = 100;

/// The columns of one `wrdata` file written with wr_singlescale and wr_vecnames.
#[derive(Debug, Clone)]
pub struct Table {
    names: Vec<String>,
    columns: Vec<Vec<f64>>,
}

/// One column against the time column, linearly interpolated between rows.
#[derive(Debug, Clone, Copy)]
pub struct Signal<'a> {
    pub name: &'a str,
    pub time: &'a [f64],
    pub values: &'a [f64],
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rising,
    Falling,
}

/// A span of the run in seconds, with the period that its messages count in.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Span {
    pub start: f64,
    pub end: f64,
    pub period: f64,
}

impl Span {
    /// Periods `first` to `last` counted from 1, so from (first - 1) T to last T.
    pub fn periods(first: usize, last: usize, period: f64) -> Span {
        Span {
            start: (first - 1) as f64 * period,
            end: last as f64 * period,
            period,
        }
    }

    pub fn count(&self) -> usize {
        ((self.end - self.start) / self.period).round() as usize
    }

    fn in_periods(&self) -> (f64, f64) {
        (
            round_periods(self.start / self.period),
            round_periods(self.end / self.period),
        )
    }
}

fn round_periods(value: f64) -> f64 {
    (value * 1e6).round() / 1e6
}

impl Table {
    pub fn read(path: &Path) -> Result<Table> {
        Table::read_scaled(path, "time")
    }

    pub fn parse(text: &str) -> Result<Table> {
        Table::parse_scaled(text, "time")
    }

    /// A file whose first column is the vector `scale`, such as v-sweep of a dc sweep.
    pub fn read_scaled(path: &Path, scale: &str) -> Result<Table> {
        let text = fs::read_to_string(path).map_err(|e| PostError::Read {
            path: path.display().to_string(),
            message: e.to_string(),
        })?;
        Table::parse_scaled(&text, scale)
    }

    pub fn parse_scaled(text: &str, scale: &str) -> Result<Table> {
        let mut lines = text
            .lines()
            .enumerate()
            .filter(|(_, line)| !line.trim().is_empty());
        let Some((_, header)) = lines.next() else {
            return Err(PostError::Empty);
        };
        let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
        if names.first().map(String::as_str) != Some(scale)
            || names.iter().any(|name| name.parse::<f64>().is_ok())
        {
            return Err(PostError::NoHeader(header.trim().to_string()));
        }
        for (index, name) in names.iter().enumerate() {
            if names[..index].contains(name) {
                return Err(PostError::Duplicate(name.clone()));
            }
        }

        // rows
        let mut columns = vec![Vec::new(); names.len()];
        for (index, line) in lines {
            let number = index + 1;
            let row_error = |message: String| PostError::Row {
                line: number,
                message,
            };
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() != names.len() {
                return Err(row_error(format!(
                    "{} fields where the header names {} columns",
                    fields.len(),
                    names.len()
                )));
            }
            for ((field, name), column) in fields.iter().zip(&names).zip(&mut columns) {
                let value: f64 = field.parse().map_err(|_| {
                    row_error(format!("'{field}' in column {name} is not a number"))
                })?;
                if !value.is_finite() {
                    return Err(row_error(format!(
                        "'{field}' in column {name} is not a finite number"
                    )));
                }
                column.push(value);
            }
            let time = &columns[0];
            if let [.., before, now] = time[..] {
                if now < before {
                    return Err(row_error(format!(
                        "{scale} goes back from {before:e} to {now:e}"
                    )));
                }
            }
        }
        if columns[0].len() < 2 {
            return Err(PostError::TooFewRows(columns[0].len()));
        }
        Ok(Table { names, columns })
    }

    /// The first column, the time of a transient.
    pub fn time(&self) -> &[f64] {
        &self.columns[0]
    }

    pub fn column(&self, name: &str) -> Result<&[f64]> {
        self.names
            .iter()
            .position(|n| n == name)
            .map(|index| self.columns[index].as_slice())
            .ok_or_else(|| PostError::MissingColumn(name.to_string()))
    }

    pub fn names(&self) -> &[String] {
        &self.names
    }

    pub fn signal(&self, name: &str) -> Result<Signal<'_>> {
        let index = self
            .names
            .iter()
            .position(|n| n == name)
            .ok_or_else(|| PostError::MissingColumn(name.to_string()))?;
        Ok(Signal {
            name: &self.names[index],
            time: &self.columns[0],
            values: &self.columns[index],
        })
    }

    /// The rows must reach from the span's start to its end.
    pub fn covers(&self, span: &Span) -> Result<()> {
        let time = self.time();
        let first = time[0];
        let last = time[time.len() - 1];
        let slack = TIME_SLACK * span.period;
        if first > span.start + slack || last < span.end - slack {
            let (start, end) = span.in_periods();
            return Err(PostError::Short {
                first: first / span.period,
                last: last / span.period,
                start,
                end,
            });
        }
        Ok(())
    }

    /// The rows must cover the window, and no step that reaches into it may be longer than
    /// T/100.
    pub fn check_window(&self, window: &Span) -> Result<()> {
        self.covers(window)?;
        let time = self.time();
        let longest = window.period / POINTS_PER_PERIOD as f64 * (1.0 + STEP_SLACK);
        for pair in time.windows(2) {
            if pair[1] <= window.start || pair[0] >= window.end {
                continue;
            }
            let step = pair[1] - pair[0];
            if step > longest {
                let (start, end) = window.in_periods();
                return Err(PostError::Coarse {
                    step: step / window.period,
                    at: pair[0] / window.period,
                    start,
                    end,
                    points: POINTS_PER_PERIOD,
                });
            }
        }
        Ok(())
    }
}

impl Signal<'_> {
    /// Index of the last row at or before `t`, clamped to the rows.
    fn row(&self, t: f64) -> usize {
        self.time
            .partition_point(|&x| x <= t)
            .saturating_sub(1)
            .min(self.time.len() - 1)
    }

    pub fn at(&self, t: f64) -> f64 {
        let i = self.row(t);
        if i + 1 == self.time.len() || self.time[i] == t || t < self.time[0] {
            return self.values[i];
        }
        interpolate(self.time, self.values, i, t)
    }

    /// The largest value over the whole run.
    pub fn peak(&self) -> f64 {
        self.values.iter().fold(f64::NEG_INFINITY, |a, &b| a.max(b))
    }

    pub fn max_between(&self, start: f64, end: f64) -> f64 {
        let first = self.time.partition_point(|&t| t <= start);
        let last = self.time.partition_point(|&t| t < end);
        self.values[first..last.max(first)]
            .iter()
            .fold(self.at(start).max(self.at(end)), |a, &b| a.max(b))
    }

    /// Times in `[start, end)` at which the signal passes `level`. A signal is above the level
    /// only when it exceeds it, so a rising edge leaves `v <= level` and a falling one ends there.
    pub fn crossings(&self, level: f64, edge: Edge, start: f64, end: f64) -> Vec<f64> {
        let mut found = Vec::new();
        for i in self.row(start)..self.time.len() - 1 {
            let (t0, t1) = (self.time[i], self.time[i + 1]);
            if t0 >= end {
                break;
            }
            let (v0, v1) = (self.values[i], self.values[i + 1]);
            let passes = match edge {
                Edge::Rising => v0 <= level && v1 > level,
                Edge::Falling => v0 > level && v1 <= level,
            };
            if !passes {
                continue;
            }
            let t = t0 + (level - v0) / (v1 - v0) * (t1 - t0);
            if t >= start && t < end {
                found.push(t);
            }
        }
        found
    }

    /// Time within `[start, end]` during which the signal exceeds `level`.
    pub fn time_above(&self, level: f64, start: f64, end: f64) -> f64 {
        let mut total = 0.0;
        for (t0, v0, t1, v1) in clipped(self.time, start, end, |i, t| self.value(i, t)) {
            let (above0, above1) = (v0 > level, v1 > level);
            total += match (above0, above1) {
                (true, true) => t1 - t0,
                (false, false) => 0.0,
                _ => {
                    let crossing = t0 + (level - v0) / (v1 - v0) * (t1 - t0);
                    if above0 {
                        crossing - t0
                    } else {
                        t1 - crossing
                    }
                }
            };
        }
        total
    }

    pub fn mean(&self, start: f64, end: f64) -> f64 {
        let area: f64 = clipped(self.time, start, end, |i, t| self.value(i, t))
            .map(|(t0, v0, t1, v1)| 0.5 * (v0 + v1) * (t1 - t0))
            .sum();
        area / (end - start)
    }

    fn value(&self, i: usize, t: f64) -> f64 {
        interpolate(self.time, self.values, i, t)
    }
}

/// The mean of the product of two signals of one table over `[start, end]`, by the
/// trapezoidal rule on the rows.
pub fn mean_product(first: &Signal, second: &Signal, start: f64, end: f64) -> f64 {
    let product = |i, t| interpolate(first.time, first.values, i, t) * second.value(i, t);
    let area: f64 = clipped(first.time, start, end, product)
        .map(|(t0, v0, t1, v1)| 0.5 * (v0 + v1) * (t1 - t0))
        .sum();
    area / (end - start)
}

fn interpolate(time: &[f64], values: &[f64], i: usize, t: f64) -> f64 {
    let (t0, t1) = (time[i], time[i + 1]);
    if t1 == t0 || t == t0 {
        return values[i];
    }
    if t == t1 {
        return values[i + 1];
    }
    values[i] + (values[i + 1] - values[i]) * (t - t0) / (t1 - t0)
}

/// The row segments that overlap `[start, end]`, cut to it, as (t0, v0, t1, v1), where
/// `value(i, t)` gives the value at `t` on the segment that starts at row `i`.
fn clipped<'a, F>(
    time: &'a [f64],
    start: f64,
    end: f64,
    value: F,
) -> impl Iterator<Item = (f64, f64, f64, f64)> + 'a
where
    F: Fn(usize, f64) -> f64 + 'a,
{
    (0..time.len() - 1).filter_map(move |i| {
        let t0 = time[i].max(start);
        let t1 = time[i + 1].min(end);
        (t1 > t0).then(|| (t0, value(i, t0), t1, value(i, t1)))
    })
}
