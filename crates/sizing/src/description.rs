use std::fmt::Write as _;
use std::path::Path;

use serde::Deserialize;

use crate::error::{finite, in_range, positive, Result, SizingError};
use crate::netlist::{check_pwl, Kind, Netlist, Wave};
use crate::networks::{Bypass, Design, Feed, Network, Spiral, Stage};
use crate::sizing::{size, size_elements, SizedNetwork};
use crate::steady::{Analysis, Figures};
use crate::switch::{Conductance, SimpleSwitch};

pub const DEFAULT_POINTS: usize = 256;
pub const MAX_POINTS: usize = 65536;
pub const DEFAULT_SAMPLES: usize = 16;
pub const MAX_SAMPLES: usize = 1024;

/// Largest relative difference between the top-level load or supply and the value that a
/// netlist description gives its load resistor or supply source.
const AGREEMENT: f64 = 1e-9;

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct FileText {
    frequency: f64,
    supply: f64,
    load: f64,
    points: Option<i64>,
    switch: Option<SwitchText>,
    network: Option<NetworkText>,
    block: Option<toml::Table>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SwitchText {
    on_resistance: Option<f64>,
    off_resistance: Option<f64>,
    duty_deg: Option<f64>,
    transition_deg: Option<f64>,
    gate: Option<Vec<Vec<f64>>>,
    on_conductance: Option<Vec<Vec<f64>>>,
    samples: Option<i64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SpiralText {
    inductance: f64,
    resistance: f64,
    substrate_capacitance: f64,
    substrate_resistance: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SeriesText {
    resistance: f64,
    substrate_capacitance: f64,
    substrate_resistance: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct BypassText {
    direct: f64,
    damped: f64,
    damping: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct StageInitialText {
    mim: f64,
    excess: f64,
}

#[derive(Deserialize)]
#[serde(tag = "kind", rename_all = "snake_case", deny_unknown_fields)]
enum NetworkText {
    LType {
        initial: Option<Vec<f64>>,
    },
    LTypeFilter {
        q: f64,
        feed: Option<String>,
        feed_h: Option<f64>,
        initial: Option<Vec<f64>>,
    },
    ParallelFilter {
        q: f64,
        initial: Option<Vec<f64>>,
    },
    Stage {
        q: f64,
        switch_capacitance: f64,
        gate_drain_capacitance: f64,
        gate: Option<Vec<Vec<f64>>>,
        feed: SpiralText,
        series: SeriesText,
        supply_inductance: f64,
        supply_resistance: f64,
        bypass: BypassText,
        mim_scale: Option<f64>,
        initial: Option<StageInitialText>,
        fixed: Option<StageInitialText>,
    },
    Netlist {
        netlist: String,
        load: String,
        supply: String,
        free: Vec<String>,
    },
}

#[derive(Debug, Clone, PartialEq)]
pub enum SwitchForm {
    Simple(SimpleSwitch),
    Table {
        gate: Vec<(f64, f64)>,
        on_conductance: Vec<(f64, f64)>,
        samples: usize,
    },
}

/// The network of a description with the starting point of its two free values.
#[derive(Debug, Clone)]
pub enum Setup {
    /// c = wCR and l = wL/R of a network of Table 1 or of the finite-feed network
    Builtin { network: Network, initial: [f64; 2] },
    /// the MIM capacitance and the excess inductance, in farads and henries, sized from
    /// `initial` or held at `fixed`
    Stage {
        stage: Stage,
        initial: Option<[f64; 2]>,
        fixed: Option<Fixed>,
    },
    /// two elements of the netlist, from the values it gives them
    Netlist {
        analysis: Analysis,
        free: [String; 2],
    },
}

/// The values at which a fixed evaluation holds the two free values of a stage, and the
/// record they were read from, if any.
#[derive(Debug, Clone, PartialEq)]
pub struct Fixed {
    pub values: [f64; 2],
    pub record: Option<String>,
}

/// One checked sizing run.
#[derive(Debug, Clone)]
pub struct Description {
    pub design: Design,
    pub points: usize,
    pub switch: SwitchForm,
    pub conductance: Conductance,
    pub setup: Setup,
    /// the block generator's drawn choices, which the solver does not read and the record
    /// carries unchanged
    pub block: Option<Block>,
}

/// The `[block]` table of a description, and its text as the description gives it.
#[derive(Debug, Clone, PartialEq)]
pub struct Block {
    pub table: toml::Table,
    pub text: String,
}

impl Block {
    /// The table's own lines, its comments and number formats kept, under a `[block]` header
    /// whatever form the description gave it. They are read back and compared here, so that
    /// a table that cannot be carried unchanged is refused with the description rather than
    /// written wrongly into the record.
    fn new(table: toml::Table, description: &str) -> Result<Self> {
        let refused = |reason: String| structure(format!("the [block] table {reason}"));
        let mut document: toml_edit::DocumentMut = description
            .parse()
            .map_err(|e| refused(format!("cannot be read on its own ({e})")))?;
        let root = document.as_table_mut();
        root.retain(|key, _| key == "block");
        root.decor_mut().clear();
        let item = root
            .get_mut("block")
            .ok_or_else(|| refused("is not found in the description".into()))?;
        let owned = std::mem::take(item);
        let mut block = owned
            .into_table()
            .map_err(|_| refused("is not a table".into()))?;
        block.set_implicit(false);
        block.set_dotted(false);
        block.decor_mut().clear();
        *item = toml_edit::Item::Table(block);
        if let Some(mut key) = root.key_mut("block") {
            key.leaf_decor_mut().clear();
            key.dotted_decor_mut().clear();
        }
        let text = document.to_string().trim().to_string();

        let read: toml::Table = toml::from_str(&text)
            .map_err(|e| refused(format!("cannot be written on its own ({})", e.message())))?;
        if read.get("block") != Some(&toml::Value::Table(table.clone())) {
            return Err(refused(
                "reads differently when written on its own, so it cannot be carried unchanged"
                    .into(),
            ));
        }
        Ok(Self { table, text })
    }
}

/// The sized network and its figures, in SI units.
pub struct Record {
    pub kind: &'static str,
    pub design: Design,
    pub points: usize,
    /// names and values of the free quantities, as written to the record
    pub free: Vec<(String, f64)>,
    pub sized: SizedNetwork,
    pub figures: Figures,
    pub block: Option<Block>,
    /// a fixed evaluation, with the record whose free values it holds where they came from
    /// one
    pub fixed: Option<Option<String>>,
}

fn structure(message: impl Into<String>) -> SizingError {
    SizingError::Description(message.into())
}

/// Pairs are read as lists and counted here, because toml fills a fixed-size array from
/// the first values of a longer list and drops the rest unseen.
fn pairs(name: &str, points: &[Vec<f64>]) -> Result<Vec<(f64, f64)>> {
    let mut pairs = Vec::with_capacity(points.len());
    for (index, point) in points.iter().enumerate() {
        if point.len() != 2 {
            return Err(structure(format!(
                "{name} point {} holds {} values, and every point must be a pair",
                index + 1,
                point.len()
            )));
        }
        pairs.push((point[0], point[1]));
    }
    Ok(pairs)
}

fn count(name: &str, value: i64, low: usize, high: usize, range: &'static str) -> Result<usize> {
    in_range(name, value as f64, low as f64, high as f64, false, range)?;
    Ok(value as usize)
}

fn read_switch(text: Option<SwitchText>) -> Result<SwitchForm> {
    let text = text.ok_or_else(|| structure("the [switch] table is missing"))?;
    let simple = [
        ("on_resistance", text.on_resistance),
        ("off_resistance", text.off_resistance),
        ("duty_deg", text.duty_deg),
        ("transition_deg", text.transition_deg),
    ];
    let table = [
        ("gate", text.gate.is_some()),
        ("on_conductance", text.on_conductance.is_some()),
        ("samples", text.samples.is_some()),
    ];
    let simple_key = simple
        .iter()
        .find(|(_, value)| value.is_some())
        .map(|k| k.0);
    let table_key = table.iter().find(|(_, given)| *given).map(|k| k.0);
    match (simple_key, table_key) {
        (Some(simple_key), Some(table_key)) => Err(structure(format!(
            "[switch] mixes the simple form ({simple_key}) with the table form ({table_key}), \
             and exactly one form must be given"
        ))),
        (None, None) => Err(structure(
            "[switch] gives neither the simple form (on_resistance, off_resistance, duty_deg, \
             transition_deg) nor the table form (gate, on_conductance)",
        )),
        (Some(_), None) => {
            let mut values = [0.0; 4];
            for (slot, (key, value)) in values.iter_mut().zip(simple) {
                *slot = value.ok_or_else(|| {
                    structure(format!(
                        "[switch] lacks {key}, which the simple form needs with on_resistance, \
                         off_resistance, duty_deg and transition_deg"
                    ))
                })?;
            }
            let switch = SimpleSwitch {
                on_resistance: values[0],
                off_resistance: values[1],
                duty_deg: values[2],
                transition_deg: values[3],
            };
            switch.check()?;
            Ok(SwitchForm::Simple(switch))
        }
        (None, Some(_)) => {
            let gate = text
                .gate
                .ok_or_else(|| structure("[switch] lacks gate, which the table form needs"))?;
            let on_conductance = text.on_conductance.ok_or_else(|| {
                structure("[switch] lacks on_conductance, which the table form needs")
            })?;
            let gate = pairs("[switch] gate", &gate)?;
            let on_conductance = pairs("[switch] on_conductance", &on_conductance)?;

            let samples = match text.samples {
                Some(samples) => count("samples", samples, 1, MAX_SAMPLES, "1 to 1024")?,
                None => DEFAULT_SAMPLES,
            };
            Ok(SwitchForm::Table {
                gate,
                on_conductance,
                samples,
            })
        }
    }
}

impl SwitchForm {
    pub fn conductance(&self) -> Result<Conductance> {
        match self {
            SwitchForm::Simple(switch) => switch.conductance(),
            SwitchForm::Table {
                gate,
                on_conductance,
                samples,
            } => Conductance::from_gate(gate, on_conductance, *samples),
        }
    }

    /// The on interval in degrees, for the starting point of the networks with a filter.
    /// A table counts the angles whose conductance is above the middle of its range.
    pub fn duty_deg(&self, conductance: &Conductance) -> f64 {
        match self {
            SwitchForm::Simple(switch) => switch.duty_deg,
            SwitchForm::Table { .. } => {
                let most = conductance.on();
                let least = conductance
                    .points
                    .iter()
                    .map(|p| p.1)
                    .fold(f64::INFINITY, f64::min);
                let middle = 0.5 * (most + least);
                let steps = 3600;
                let on = (0..steps)
                    .filter(|&k| conductance.at(360.0 * (k as f64 + 0.5) / steps as f64) > middle)
                    .count();
                (360.0 * on as f64 / steps as f64).clamp(90.0, 270.0)
            }
        }
    }

    fn gate(&self) -> Option<&[(f64, f64)]> {
        match self {
            SwitchForm::Simple(_) => None,
            SwitchForm::Table { gate, .. } => Some(gate),
        }
    }
}

fn per_unit_initial(initial: Option<Vec<f64>>, fallback: [f64; 2]) -> Result<[f64; 2]> {
    let Some(values) = initial else {
        return Ok(fallback);
    };
    if values.len() != 2 {
        return Err(structure(format!(
            "[network] initial holds {} values, and it must hold two (c and l)",
            values.len()
        )));
    }
    positive("initial c", values[0])?;
    positive("initial l", values[1])?;
    Ok([values[0], values[1]])
}

fn relative_difference(a: f64, b: f64) -> f64 {
    (a - b).abs() / a.abs().max(b.abs())
}

fn read_network(
    text: Option<NetworkText>,
    design: &Design,
    switch: &SwitchForm,
    conductance: &Conductance,
) -> Result<Setup> {
    let text = text.ok_or_else(|| structure("the [network] table is missing"))?;
    let duty_deg = switch.duty_deg(conductance);
    let builtin = |network: Network, initial: Option<Vec<f64>>| -> Result<Setup> {
        network.check()?;
        let initial = per_unit_initial(initial, network.initial(duty_deg))?;
        Ok(Setup::Builtin { network, initial })
    };
    match text {
        NetworkText::LType { initial } => builtin(Network::LType, initial),
        NetworkText::LTypeFilter {
            q,
            feed,
            feed_h,
            initial,
        } => {
            let feed = match (feed, feed_h) {
                (Some(_), Some(_)) => {
                    return Err(structure(
                        "[network] gives both feed and feed_h, and exactly one must be given",
                    ))
                }
                (None, None) => {
                    return Err(structure(
                        "[network] of kind l_type_filter needs feed = \"choke\" or feed_h \
                         in henries",
                    ))
                }
                (Some(feed), None) if feed == "choke" => Feed::Choke,
                (Some(feed), None) => {
                    return Err(structure(format!(
                        "[network] feed = \"{feed}\" is not \"choke\" (a finite feed is given as \
                         feed_h in henries)"
                    )))
                }
                (None, Some(henries)) => {
                    positive("feed_h", henries)?;
                    Feed::Inductance(henries / design.henries(1.0))
                }
            };
            builtin(Network::LTypeFilter { q, feed }, initial)
        }
        NetworkText::ParallelFilter { q, initial } => {
            builtin(Network::ParallelFilter { q }, initial)
        }
        NetworkText::Stage {
            q,
            switch_capacitance,
            gate_drain_capacitance,
            gate,
            feed,
            series,
            supply_inductance,
            supply_resistance,
            bypass,
            mim_scale,
            initial,
            fixed,
        } => {
            let gate = match (switch.gate(), gate) {
                (Some(_), Some(_)) => {
                    return Err(structure(
                        "[network] gives a gate waveform while [switch] has its own, which \
                         the gate-drain capacitance follows",
                    ))
                }
                (Some(gate), None) => gate.to_vec(),
                (None, Some(gate)) => pairs("[network] gate", &gate)?,
                (None, None) => Vec::new(),
            };
            if gate_drain_capacitance > 0.0 && gate.is_empty() {
                return Err(structure(
                    "[network] needs a gate waveform for its gate-drain capacitance, as gate in \
                     [network] or as the [switch] table form",
                ));
            }
            if !gate.is_empty() {
                check_pwl("gate waveform", &gate)?;
            }
            let stage = Stage {
                design: *design,
                q,
                switch_capacitance,
                gate_drain_capacitance,
                gate,
                feed: Spiral {
                    inductance: feed.inductance,
                    resistance: feed.resistance,
                    substrate_capacitance: feed.substrate_capacitance,
                    substrate_resistance: feed.substrate_resistance,
                },
                series: Spiral {
                    inductance: 0.0,
                    resistance: series.resistance,
                    substrate_capacitance: series.substrate_capacitance,
                    substrate_resistance: series.substrate_resistance,
                },
                supply_inductance,
                supply_resistance,
                bypass: Bypass {
                    direct: bypass.direct,
                    damped: bypass.damped,
                    damping: bypass.damping,
                },
                mim_scale: mim_scale.unwrap_or(1.0),
            };
            stage.check()?;
            let initial = match initial {
                Some(initial) => {
                    positive("initial mim", initial.mim)?;
                    positive("initial excess", initial.excess)?;
                    Some([initial.mim, initial.excess])
                }
                None => None,
            };
            let fixed = match fixed {
                Some(fixed) => {
                    stage.netlist(fixed.mim, fixed.excess)?;
                    Some(Fixed {
                        values: [fixed.mim, fixed.excess],
                        record: None,
                    })
                }
                None => None,
            };
            Ok(Setup::Stage {
                stage,
                initial,
                fixed,
            })
        }
        NetworkText::Netlist {
            netlist,
            load,
            supply,
            free,
        } => {
            let netlist = Netlist::parse(&netlist)?;
            let analysis = Analysis {
                netlist,
                conductance: conductance.clone(),
                frequency: design.frequency,
                load,
                supply,
            };
            analysis.check()?;
            let load_ohms = analysis.netlist.value(&analysis.load)?;
            if relative_difference(load_ohms, design.load) > AGREEMENT {
                return Err(structure(format!(
                    "the netlist's load {} is {load_ohms} ohm, while load = {}",
                    analysis.load, design.load
                )));
            }
            if let Some(Kind::Source(Wave::Dc(volts))) =
                analysis.netlist.element(&analysis.supply).map(|e| &e.kind)
            {
                if relative_difference(*volts, design.supply) > AGREEMENT {
                    return Err(structure(format!(
                        "the netlist's supply {} is {volts} V, while supply = {}",
                        analysis.supply, design.supply
                    )));
                }
            }
            if free.len() != 2 {
                return Err(structure(format!(
                    "[network] free names {} elements, and it must name two",
                    free.len()
                )));
            }
            if free[0] == free[1] {
                return Err(structure(format!(
                    "[network] free names {} twice, and the two free elements must differ",
                    free[0]
                )));
            }
            for name in &free {
                if analysis.netlist.value(name).is_err() {
                    return Err(structure(format!(
                        "free element {name} is not a resistor, inductor or capacitor of \
                         the netlist"
                    )));
                }
            }
            Ok(Setup::Netlist {
                analysis,
                free: [free[0].clone(), free[1].clone()],
            })
        }
    }
}

impl Description {
    /// Reads and checks a description. A TOML error is given with its line.
    pub fn parse(text: &str) -> Result<Self> {
        let file: FileText = toml::from_str(text).map_err(|e| {
            let lines: Vec<&str> = e.message().lines().map(str::trim).collect();
            let message = lines
                .into_iter()
                .filter(|l| !l.is_empty())
                .collect::<Vec<_>>()
                .join(", ");
            match e.span() {
                Some(span) => {
                    let line = text[..span.start.min(text.len())].matches('\n').count() + 1;
                    structure(format!("line {line}: {message}"))
                }
                None => structure(message),
            }
        })?;
        let design = Design {
            frequency: file.frequency,
            load: file.load,
            supply: file.supply,
        };
        design.check()?;
        let points = match file.points {
            Some(points) => count("points", points, 8, MAX_POINTS, "8 to 65536")?,
            None => DEFAULT_POINTS,
        };
        let switch = read_switch(file.switch)?;
        let conductance = switch.conductance()?;
        let setup = read_network(file.network, &design, &switch, &conductance)?;
        Ok(Self {
            design,
            points,
            switch,
            conductance,
            setup,
            block: file
                .block
                .map(|table| Block::new(table, text))
                .transpose()?,
        })
    }

    pub fn read(path: &Path) -> Result<Self> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| structure(format!("cannot read the file ({e})")))?;
        Self::parse(&text)
    }

    pub fn kind(&self) -> &'static str {
        match &self.setup {
            Setup::Builtin { network, .. } => match network {
                Network::LType => "l_type",
                Network::LTypeFilter { .. } => "l_type_filter",
                Network::ParallelFilter { .. } => "parallel_filter",
            },
            Setup::Stage { .. } => "stage",
            Setup::Netlist { .. } => "netlist",
        }
    }

    pub fn run(&self) -> Result<Record> {
        let design = self.design;
        let conductance = &self.conductance;
        let (sized, free) =
            match &self.setup {
                Setup::Builtin { network, initial } => {
                    let family =
                        |free: [f64; 2]| network.analysis(&design, conductance, free[0], free[1]);
                    let sized = size(&family, *initial)?;
                    let [c, l] = sized.free;
                    let free = vec![
                        ("c".to_string(), c),
                        ("l".to_string(), l),
                        ("shunt_capacitance_f".to_string(), design.farads(c)),
                        ("inductance_h".to_string(), design.henries(l)),
                    ];
                    (sized, free)
                }
                Setup::Stage {
                    stage,
                    fixed: Some(fixed),
                    ..
                } => {
                    let steady = stage
                        .analysis(conductance, fixed.values[0], fixed.values[1])?
                        .solve()?;
                    let (voltage, slope) = steady.turn_on();
                    let sized = SizedNetwork {
                        free: fixed.values,
                        iterations: 0,
                        residual: voltage.abs().max(slope.abs()),
                        steady,
                    };
                    let free = vec![
                        ("mim_f".to_string(), sized.free[0]),
                        ("excess_h".to_string(), sized.free[1]),
                    ];
                    (sized, free)
                }
                Setup::Stage {
                    initial: None,
                    fixed: None,
                    ..
                } => return Err(structure(
                    "[network] of kind stage gives neither initial, from which it is sized, nor \
                     fixed, at which it is evaluated (pemrf size --fixed RECORD gives fixed \
                     from a record)",
                )),
                Setup::Stage {
                    stage,
                    initial: Some(initial),
                    fixed: None,
                } => {
                    let family = |free: [f64; 2]| stage.analysis(conductance, free[0], free[1]);
                    let sized = size(&family, *initial)?;
                    let free = vec![
                        ("mim_f".to_string(), sized.free[0]),
                        ("excess_h".to_string(), sized.free[1]),
                    ];
                    (sized, free)
                }
                Setup::Netlist { analysis, free } => {
                    let sized = size_elements(analysis, [&free[0], &free[1]])?;
                    let free = vec![
                        (free[0].clone(), sized.free[0]),
                        (free[1].clone(), sized.free[1]),
                    ];
                    (sized, free)
                }
            };
        let figures = sized.figures();
        let scalars = [
            ("output power", figures.output_power),
            ("drain efficiency", figures.drain_efficiency),
            ("supply power", figures.supply_power),
            ("dc current", figures.dc_current),
            ("peak switch voltage", figures.peak_switch_voltage),
            ("peak switch current", figures.peak_switch_current),
            ("output phase", figures.output_phase_deg),
            (
                "switch voltage at turn-on",
                figures.switch_voltage_at_turn_on,
            ),
            ("switch slope at turn-on", figures.switch_slope_at_turn_on),
            ("output power in dBm", dbm(figures.output_power)),
        ];
        for (name, value) in scalars {
            finite(name, value)?;
        }
        for (name, value) in figures.losses.iter().chain(&figures.choke_currents) {
            finite(name, *value)?;
        }
        let fixed = match &self.setup {
            Setup::Stage {
                fixed: Some(fixed), ..
            } => Some(fixed.record.clone()),
            _ => None,
        };
        Ok(Record {
            kind: self.kind(),
            fixed,
            design,
            points: self.points,
            free,
            sized,
            figures,
            block: self.block.clone(),
        })
    }
}

fn dbm(watts: f64) -> f64 {
    10.0 * (watts / 1e-3).log10()
}

fn number(value: f64) -> String {
    format!("{value:.9e}")
}

fn quoted(text: &str) -> String {
    let mut out = String::from("\"");
    for c in text.chars() {
        match c {
            '"' => out.push_str("\\\""),
            '\\' => out.push_str("\\\\"),
            c if c.is_control() => {
                let _ = write!(out, "\\u{:04X}", c as u32);
            }
            c => out.push(c),
        }
    }
    out.push('"');
    out
}

fn key(name: &str) -> String {
    let bare = !name.is_empty()
        && name
            .chars()
            .all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-');
    if bare {
        name.to_string()
    } else {
        quoted(name)
    }
}

/// Node names may hold a comma or a quote, which CSV must quote.
fn csv_field(name: &str) -> String {
    if name.contains([',', '"']) {
        format!("\"{}\"", name.replace('"', "\"\""))
    } else {
        name.to_string()
    }
}

impl Record {
    /// The record as TOML, whose first line names `description` as its source, with the
    /// description's `[block]` table at its end.
    pub fn toml(&self, description: &str) -> String {
        let figures = &self.figures;
        let source = description.replace(['\n', '\r'], " ");
        let first = match &self.fixed {
            None => format!("# generated by pemrf size from {source}"),
            Some(Some(record)) => format!(
                "# generated by pemrf size --fixed {} from {source}",
                record.replace(['\n', '\r'], " ")
            ),
            Some(None) => format!("# generated by pemrf size from {source}, a fixed evaluation"),
        };
        let mut lines = vec![
            first,
            String::new(),
            format!("kind = {}", quoted(self.kind)),
        ];
        if self.fixed.is_some() {
            lines.push("evaluation = \"fixed\"".into());
        }
        lines.extend([
            format!("frequency_hz = {}", number(self.design.frequency)),
            format!("supply_v = {}", number(self.design.supply)),
            format!("load_ohm = {}", number(self.design.load)),
            format!("iterations = {}", self.sized.iterations),
            format!("residual = {}", number(self.sized.residual)),
        ]);

        // a fixed evaluation has no [free] table, so that the block generator refuses it
        lines.push(
            if self.fixed.is_some() {
                "\n[fixed]"
            } else {
                "\n[free]"
            }
            .into(),
        );
        for (name, value) in &self.free {
            lines.push(format!("{} = {}", key(name), number(*value)));
        }

        lines.push("\n[figures]".into());
        let scalars = [
            ("output_power_w", figures.output_power),
            ("output_power_dbm", dbm(figures.output_power)),
            ("drain_efficiency", figures.drain_efficiency),
            ("supply_power_w", figures.supply_power),
            ("dc_current_a", figures.dc_current),
            ("peak_switch_voltage_v", figures.peak_switch_voltage),
            ("peak_switch_current_a", figures.peak_switch_current),
            ("output_phase_deg", figures.output_phase_deg),
            ("turn_on_voltage_v", figures.switch_voltage_at_turn_on),
            ("turn_on_slope_v_per_rad", figures.switch_slope_at_turn_on),
        ];
        for (name, value) in scalars {
            lines.push(format!("{name} = {}", number(value)));
        }
        if self.fixed.is_some() {
            lines.push(format!(
                "turn_on_over_peak = {}",
                number(figures.switch_voltage_at_turn_on / figures.peak_switch_voltage)
            ));
        }
        lines.push("\n[figures.losses_w]".into());
        for (name, watts) in &figures.losses {
            lines.push(format!("{} = {}", key(name), number(*watts)));
        }
        lines.push("\n[figures.choke_currents_a]".into());
        for (name, amperes) in &figures.choke_currents {
            lines.push(format!("{} = {}", key(name), number(*amperes)));
        }

        lines.push("\n[elements]".into());
        for element in &self.sized.steady.analysis().netlist.elements {
            let (kind, value) = match &element.kind {
                Kind::Resistor(ohms) => ("resistor", format!(", ohms = {}", number(*ohms))),
                Kind::Inductor(henries) => {
                    ("inductor", format!(", henries = {}", number(*henries)))
                }
                Kind::Capacitor(farads) => ("capacitor", format!(", farads = {}", number(*farads))),
                Kind::Source(Wave::Dc(volts)) => {
                    ("source", format!(", volts = {}", number(*volts)))
                }
                Kind::Source(Wave::Pwl(points)) => {
                    let table: Vec<String> = points
                        .iter()
                        .map(|(angle, volts)| format!("[{}, {}]", number(*angle), number(*volts)))
                        .collect();
                    ("source", format!(", pwl_deg = [{}]", table.join(", ")))
                }
                Kind::Choke => ("choke", String::new()),
                Kind::Switch => ("switch", String::new()),
            };
            lines.push(format!(
                "{} = {{ kind = \"{kind}\", a = {}, b = {}{value} }}",
                key(&element.name),
                quoted(&element.a),
                quoted(&element.b),
            ));
        }

        if let Some(block) = &self.block {
            lines.push(String::new());
            lines.push(block.text.clone());
        }
        lines.join("\n") + "\n"
    }

    /// Waveforms at `points` equal steps from turn-on, one row per step.
    pub fn csv(&self) -> Result<String> {
        let waveforms = self.sized.steady.waveforms(self.points);
        let mut out = String::from("angle_deg");
        for (name, _) in &waveforms.columns {
            out.push(',');
            out.push_str(&csv_field(name));
        }
        out.push('\n');
        for (row, angle) in waveforms.angle_deg.iter().enumerate() {
            out.push_str(&number(*angle));
            for (name, values) in &waveforms.columns {
                let value = finite(&format!("waveform {name} at {angle} degrees"), values[row])?;
                out.push(',');
                out.push_str(&number(value));
            }
            out.push('\n');
        }
        Ok(out)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("../../tests/cases/sizing/descriptions")
            .join(name)
    }

    fn variant(error: &SizingError) -> &'static str {
        match error {
            SizingError::OutOfRange { .. } => "OutOfRange",
            SizingError::NotFinite { .. } => "NotFinite",
            SizingError::Network(_) => "Network",
            SizingError::FloatingNode(_) => "FloatingNode",
            SizingError::Singular(_) => "Singular",
            SizingError::NotConverged { .. } => "NotConverged",
            SizingError::Description(_) => "Description",
            SizingError::Record { .. } => "Record",
        }
    }

    const PASSES: [&str; 7] = [
        "passes_l_type.toml",
        "passes_l_type_filter_choke.toml",
        "passes_l_type_filter_feed.toml",
        "passes_parallel_filter.toml",
        "passes_stage.toml",
        "passes_netlist.toml",
        "passes_switch_table.toml",
    ];

    /// file, variant, and a part of the message
    const FAILS: [(&str, &str, &str); 28] = [
        (
            "fails_duty_89_9.toml",
            "OutOfRange",
            "duty cycle = 89.9 is outside its range 90 to 270",
        ),
        (
            "fails_duty_270_1.toml",
            "OutOfRange",
            "duty cycle = 270.1 is outside",
        ),
        (
            "fails_q_0_49.toml",
            "OutOfRange",
            "loaded Q = 0.49 is outside its range 0.5 to 10^6",
        ),
        (
            "fails_q_above_1e6.toml",
            "OutOfRange",
            "loaded Q = 1000001 is outside",
        ),
        (
            "fails_transition_180_1.toml",
            "OutOfRange",
            "switching transition = 180.1 is outside",
        ),
        (
            "fails_transition_negative.toml",
            "OutOfRange",
            "switching transition = -0.1 is outside",
        ),
        (
            "fails_on_resistance_negative.toml",
            "OutOfRange",
            "switch on-resistance = -0.1",
        ),
        (
            "fails_load_negative.toml",
            "OutOfRange",
            "load resistance = -50 is outside its range above 0",
        ),
        (
            "fails_supply_nan.toml",
            "NotFinite",
            "supply is not a finite number",
        ),
        (
            "fails_points_7.toml",
            "OutOfRange",
            "points = 7 is outside its range 8 to 65536",
        ),
        (
            "fails_points_65537.toml",
            "OutOfRange",
            "points = 65537 is outside",
        ),
        (
            "fails_missing_switch.toml",
            "Description",
            "the [switch] table is missing",
        ),
        (
            "fails_missing_network.toml",
            "Description",
            "the [network] table is missing",
        ),
        (
            "fails_unknown_key.toml",
            "Description",
            "unknown field `loaded_q`",
        ),
        (
            "fails_unknown_key_switch.toml",
            "Description",
            "line 8: unknown field `duty`",
        ),
        (
            "fails_unknown_kind.toml",
            "Description",
            "unknown variant `pi_type`",
        ),
        (
            "fails_both_switch_forms.toml",
            "Description",
            "mixes the simple form (on_resistance) with the table form (gate)",
        ),
        (
            "fails_neither_switch_form.toml",
            "Description",
            "gives neither the simple form",
        ),
        (
            "fails_switch_incomplete.toml",
            "Description",
            "[switch] lacks off_resistance",
        ),
        (
            "fails_feed_and_feed_h.toml",
            "Description",
            "gives both feed and feed_h",
        ),
        (
            "fails_feed_unknown.toml",
            "Description",
            "feed = \"chokes\" is not \"choke\"",
        ),
        (
            "fails_initial_three_values.toml",
            "Description",
            "initial holds 3 values",
        ),
        (
            "fails_free_not_in_netlist.toml",
            "Description",
            "free element LX is not a resistor",
        ),
        (
            "fails_netlist_load_disagrees.toml",
            "Description",
            "load RL is 49 ohm, while load = 50",
        ),
        (
            "fails_stage_without_gate.toml",
            "Description",
            "needs a gate waveform",
        ),
        (
            "fails_stage_series_inductance.toml",
            "Description",
            "unknown field `inductance`",
        ),
        (
            "fails_garbled.toml",
            "Description",
            "line 5: invalid table header, expected",
        ),
        (
            "fails_missing_file.toml",
            "Description",
            "cannot read the file",
        ),
    ];

    #[test]
    fn every_case_file_is_listed() {
        let mut listed: Vec<&str> = PASSES.to_vec();
        listed.extend(
            FAILS
                .iter()
                .map(|f| f.0)
                .filter(|f| *f != "fails_missing_file.toml"),
        );
        listed.sort();
        let mut found: Vec<String> = std::fs::read_dir(case(""))
            .unwrap()
            .map(|entry| entry.unwrap().file_name().into_string().unwrap())
            .collect();
        found.sort();
        assert_eq!(found, listed);
        assert!(!case("fails_missing_file.toml").exists());
    }

    #[test]
    fn failing_cases_give_their_errors() {
        let mut wrong = Vec::new();
        for (file, expected, part) in FAILS {
            match Description::read(&case(file)) {
                Ok(_) => wrong.push(format!("{file}: was accepted")),
                Err(error) => {
                    let message = error.to_string();
                    if variant(&error) != expected || !message.contains(part) {
                        wrong.push(format!("{file}: {} {message}", variant(&error)));
                    }
                }
            }
        }
        assert!(wrong.is_empty(), "{}", wrong.join("\n"));
    }

    fn record_of(file: &str) -> (Record, toml::Table) {
        let record = Description::read(&case(file)).unwrap().run().unwrap();
        let text = record.toml(file);
        let table: toml::Table = toml::from_str(&text).unwrap();
        (record, table)
    }

    fn float(table: &toml::Table, path: &[&str]) -> f64 {
        let mut value = &table[path[0]];
        for part in &path[1..] {
            value = &value[*part];
        }
        value
            .as_float()
            .unwrap_or_else(|| panic!("{path:?} is not a float"))
    }

    #[test]
    fn passing_cases_size_and_write_their_records() {
        for file in PASSES {
            let (record, table) = record_of(file);
            assert!(record.sized.residual < crate::sizing::TOLERANCE, "{file}");
            assert_eq!(table["kind"].as_str(), Some(record.kind), "{file}");
            let efficiency = float(&table, &["figures", "drain_efficiency"]);
            assert!(
                efficiency > 0.0 && efficiency <= 1.0 + 1e-6,
                "{file}: {efficiency}"
            );
            let watts = float(&table, &["figures", "output_power_w"]);
            let dbm = float(&table, &["figures", "output_power_dbm"]);
            assert!((10.0 * (watts * 1e3).log10() - dbm).abs() < 1e-6, "{file}");
            let elements = table["elements"].as_table().unwrap();
            assert_eq!(
                elements.len(),
                record.sized.steady.analysis().netlist.elements.len(),
                "{file}"
            );
            let losses = table["figures"]["losses_w"].as_table().unwrap();
            assert!(
                losses.contains_key("RL") && losses.contains_key("S1"),
                "{file}"
            );
        }
    }

    #[test]
    fn ideal_half_duty_record_gives_the_article_power() {
        let (_, table) = record_of("passes_l_type_filter_choke.toml");
        let power = float(&table, &["figures", "output_power_w"]);
        let load = float(&table, &["load_ohm"]);
        let supply = float(&table, &["supply_v"]);
        assert_eq!(format!("{:.4}", power * load / (supply * supply)), "0.5768");
        assert!((float(&table, &["free", "c"]) - 1.0 / 5.4466).abs() < 1e-4);
        let current = float(&table, &["figures", "choke_currents_a", "LF"]);
        let dc = float(&table, &["figures", "dc_current_a"]);
        assert!((current - dc).abs() < 1e-6 * dc);
    }

    #[test]
    fn finite_feed_is_written_in_henries() {
        let (_, table) = record_of("passes_l_type_filter_feed.toml");
        let feed = &table["elements"]["LF"];
        assert_eq!(feed["kind"].as_str(), Some("inductor"));
        let henries = feed["henries"].as_float().unwrap();
        assert!((henries - 5e-9).abs() < 1e-12 * 5e-9, "{henries}");
        let shunt = float(&table, &["free", "shunt_capacitance_f"]);
        assert_eq!(table["elements"]["CS"]["farads"].as_float(), Some(shunt));
    }

    #[test]
    fn netlist_and_stage_records_name_their_free_values() {
        let (_, table) = record_of("passes_netlist.toml");
        for name in ["CS", "LS"] {
            let value = float(&table, &["free", name]);
            let unit = if name == "CS" { "farads" } else { "henries" };
            assert_eq!(table["elements"][name][unit].as_float(), Some(value));
        }
        let (_, table) = record_of("passes_stage.toml");
        assert!(float(&table, &["free", "mim_f"]) > 0.0);
        assert!(float(&table, &["free", "excess_h"]) > 0.0);
        assert_eq!(
            table["elements"]["CMIM"]["farads"].as_float(),
            Some(float(&table, &["free", "mim_f"]))
        );
        let gate = table["elements"]["VGATE"]["pwl_deg"].as_array().unwrap();
        assert_eq!(gate.len(), 4);
        assert!(table["figures"]["losses_w"]
            .as_table()
            .unwrap()
            .contains_key("RSER"));
    }

    #[test]
    fn second_run_is_byte_identical() {
        let file = "passes_l_type_filter_feed.toml";
        let first = Description::read(&case(file)).unwrap().run().unwrap();
        let second = Description::read(&case(file)).unwrap().run().unwrap();
        assert_eq!(first.toml(file), second.toml(file));
        assert_eq!(first.csv().unwrap(), second.csv().unwrap());
        assert!(first
            .toml(file)
            .starts_with(&format!("# generated by pemrf size from {file}\n")));
    }

    #[test]
    fn waveforms_have_a_header_and_one_row_per_point() {
        let record = Description::read(&case("passes_l_type_filter_feed.toml"))
            .unwrap()
            .run()
            .unwrap();
        let csv = record.csv().unwrap();
        let lines: Vec<&str> = csv.lines().collect();
        assert_eq!(lines.len(), 1 + 64);
        assert!(lines[0].starts_with("angle_deg,v(d),"), "{}", lines[0]);
        assert!(lines[0].contains("i(S1)") && lines[0].ends_with("i(RL)"));
        let width = lines[0].split(',').count();
        for line in &lines[1..] {
            assert_eq!(line.split(',').count(), width);
        }
        assert!(lines[1].starts_with("0.000000000e0,"));
        let last: f64 = lines[64].split(',').next().unwrap().parse().unwrap();
        assert!((last - 360.0 * 63.0 / 64.0).abs() < 1e-9);
    }

    fn simple(duty: &str, transition: &str, q: &str, points: &str) -> String {
        format!(
            "frequency = 2.4e9\nsupply = 0.8\nload = 50.0\npoints = {points}\n\n[switch]\n\
             on_resistance = 1.0\noff_resistance = 1e4\nduty_deg = {duty}\n\
             transition_deg = {transition}\n\n[network]\nkind = \"l_type_filter\"\nq = {q}\n\
             feed = \"choke\"\n"
        )
    }

    #[test]
    fn limits_themselves_are_accepted() {
        for (duty, transition, q, points) in [
            ("90.0", "0.0", "5.0", "256"),
            ("270.0", "0.0", "5.0", "256"),
            ("180.0", "180.0", "5.0", "256"),
            ("180.0", "0.0", "0.5", "256"),
            ("180.0", "0.0", "1e6", "256"),
            ("180.0", "0.0", "5.0", "8"),
            ("180.0", "0.0", "5.0", "65536"),
        ] {
            let text = simple(duty, transition, q, points);
            Description::parse(&text).unwrap_or_else(|e| panic!("{text}\n{e}"));
        }
        let text = simple("180.0", "0.0", "5.0", "256").replace("points = 256\n", "");
        assert_eq!(Description::parse(&text).unwrap().points, DEFAULT_POINTS);
    }

    fn table_form(gate: &str, samples: &str) -> String {
        format!(
            "frequency = 2.4e9\nsupply = 0.8\nload = 50.0\n\n[switch]\ngate = {gate}\n\
             on_conductance = [[0.5, 1e-4], [3.0, 0.5]]\n{samples}\n[network]\n\
             kind = \"l_type_filter\"\nq = 5.0\nfeed = \"choke\"\n"
        )
    }

    #[test]
    fn samples_limits() {
        let gate = "[[0.0, 0.0], [30.0, 3.0], [180.0, 3.0], [210.0, 0.0]]";
        for samples in ["samples = 1\n", "samples = 1024\n"] {
            Description::parse(&table_form(gate, samples)).unwrap();
        }
        let description = Description::parse(&table_form(gate, "")).unwrap();
        assert!(matches!(
            description.switch,
            SwitchForm::Table {
                samples: DEFAULT_SAMPLES,
                ..
            }
        ));
        for samples in ["samples = 0\n", "samples = 1025\n", "samples = -1\n"] {
            let error = Description::parse(&table_form(gate, samples)).unwrap_err();
            assert!(matches!(&error, SizingError::OutOfRange { name, .. } if name == "samples"));
        }
        let error = Description::parse(&table_form(gate, "samples = 2.5\n")).unwrap_err();
        assert!(matches!(error, SizingError::Description(_)));
    }

    #[test]
    fn curve_points_are_checked() {
        let gate = "[[0.0, 0.0], [30.0, 3.0], [180.0, 3.0], [210.0, 0.0]]";
        let good = table_form(gate, "");
        for (curve, name) in [
            (
                "[[nan, 1e-4], [3.0, 0.5]]",
                "on-conductance curve gate voltage",
            ),
            (
                "[[0.5, 1e-4], [3.0, nan]]",
                "on-conductance curve conductance",
            ),
            (
                "[[0.5, 1e-4], [3.0, inf]]",
                "on-conductance curve conductance",
            ),
        ] {
            let text = good.replace("[[0.5, 1e-4], [3.0, 0.5]]", curve);
            let error = Description::parse(&text).unwrap_err();
            assert!(
                matches!(&error, SizingError::NotFinite { name: found, .. } if found == name),
                "{curve}: {error}"
            );
        }
        let text = good.replace(
            "[[0.5, 1e-4], [3.0, 0.5]]",
            "[[0.5, 1e-4], [3.0, 0.5], [3.5, -0.1]]",
        );
        let error = Description::parse(&text).unwrap_err();
        assert!(matches!(error, SizingError::OutOfRange { .. }), "{error}");
        let text = good.replace(
            "[[0.5, 1e-4], [3.0, 0.5]]",
            "[[0.5, 1e-4, 1.0], [3.0, 0.5]]",
        );
        assert!(matches!(
            Description::parse(&text),
            Err(SizingError::Description(_))
        ));
    }

    #[test]
    fn table_duty_counts_the_on_angles_in_either_order() {
        let on_first = "[[0.0, 3.0], [120.0, 3.0], [130.0, 0.0], [350.0, 0.0]]";
        let off_first = "[[0.0, 0.0], [220.0, 0.0], [230.0, 3.0], [350.0, 3.0]]";
        // 1.75 V gives the middle conductance, 1.25 V below the high end of each edge
        let expected = 120.0 + 2.0 * 1.25 / 3.0 * 10.0;
        for gate in [on_first, off_first] {
            let description = Description::parse(&table_form(gate, "")).unwrap();
            let duty = description.switch.duty_deg(&description.conductance);
            assert!((duty - expected).abs() < 0.1, "{gate}: {duty}");
        }
        let short = "[[0.0, 0.0], [10.0, 3.0], [40.0, 3.0], [50.0, 0.0]]";
        let description = Description::parse(&table_form(short, "")).unwrap();
        assert_eq!(description.switch.duty_deg(&description.conductance), 90.0);
    }

    fn case_text(file: &str) -> String {
        std::fs::read_to_string(case(file)).unwrap()
    }

    fn description_error(text: &str, part: &str) {
        match Description::parse(text) {
            Err(SizingError::Description(message)) => {
                assert!(message.contains(part), "{message}")
            }
            other => panic!("{part}: {:?}", other.map(|d| d.kind())),
        }
    }

    #[test]
    fn free_names_must_be_two_different_elements() {
        let text = case_text("passes_netlist.toml");
        let one = text.replace(r#"free = ["CS", "LS"]"#, r#"free = ["CS"]"#);
        description_error(&one, "free names 1 elements");
        let three = text.replace(r#"free = ["CS", "LS"]"#, r#"free = ["CS", "LS", "C0"]"#);
        description_error(&three, "free names 3 elements");
        let twice = text.replace(r#"free = ["CS", "LS"]"#, r#"free = ["CS", "CS"]"#);
        description_error(&twice, "names CS twice");
        let choke = text.replace(r#"free = ["CS", "LS"]"#, r#"free = ["CS", "LF"]"#);
        description_error(&choke, "free element LF is not");
        let supply = text.replace("VDD vdd 0 0.8", "VDD vdd 0 0.9");
        description_error(&supply, "supply VDD is 0.9 V, while supply = 0.8");
        let garbled = text.replace("LS d x 20n", "LS d x 20q");
        assert!(matches!(
            Description::parse(&garbled),
            Err(SizingError::Network(_))
        ));
    }

    #[test]
    fn stage_takes_one_gate_waveform() {
        let text = case_text("passes_stage.toml");
        let gate = "gate = [[0.0, 0.0], [20.0, 3.3], [180.0, 3.3], [200.0, 0.0]]";
        let table_form = |text: &str| {
            text.replace(
                "on_resistance = 6.0\noff_resistance = 1e4\nduty_deg = 180.0\n\
                 transition_deg = 20.0",
                &format!("{gate}\non_conductance = [[0.5, 1e-4], [3.3, 0.2]]"),
            )
        };
        let both = table_form(&text);
        assert_eq!(both.matches(gate).count(), 2);
        description_error(&both, "gives a gate waveform while [switch] has its own");
        let from_switch = table_form(&text.replace(&format!("{gate}\n"), ""));
        assert_eq!(from_switch.matches(gate).count(), 1);
        let description = Description::parse(&from_switch).unwrap();
        let Setup::Stage { stage, .. } = &description.setup else {
            panic!()
        };
        assert_eq!(stage.gate.len(), 4);
        let triple = text.replace("[20.0, 3.3], [180.0", "[20.0, 3.3, 1.0], [180.0");
        description_error(&triple, "[network] gate point 2 holds 3 values");
        let unsorted = text.replace("[180.0, 3.3], [200.0, 0.0]", "[200.0, 0.0], [180.0, 3.3]");
        assert!(matches!(
            Description::parse(&unsorted),
            Err(SizingError::Network(_))
        ));
        let negative = text.replace("supply_resistance = 0.2", "supply_resistance = -0.2");
        assert!(matches!(
            Description::parse(&negative),
            Err(SizingError::OutOfRange { name, .. }) if name == "supply resistance"
        ));
        let missing = text.replace("initial = { mim = 0.3e-12, excess = 2e-9 }", "");
        let error = Description::parse(&missing).unwrap().run().err().unwrap();
        assert!(
            matches!(error, SizingError::Description(ref m) if m.contains("gives neither initial")),
            "{error}"
        );
    }

    const BLOCK: &str = "\n[block]\nname = \"classe_pa\"\n\
        feed = { turns = 3, width = 20.0, stack = \"topmetal2\", shield = true }\n\
        [block.bypass]\ndirect = 75e-12\nshape = [5, 4]\n\
        # two stages\n\
        [[block.driver]]\nfingers = 1\nwidth = 2.0\n\
        [[block.driver]]\nfingers = 3\nwidth = 2.0\n";

    #[test]
    fn block_table_passes_to_the_record_unchanged() {
        let text = case_text("passes_stage.toml");
        let with_block = format!("{text}{BLOCK}");
        let expected: toml::Table = toml::from_str(&with_block).unwrap();
        let record = Description::parse(&with_block).unwrap().run().unwrap();
        let written = record.toml("with_block.toml");
        let table: toml::Table = toml::from_str(&written).unwrap();
        assert_eq!(table["block"], expected["block"]);
        assert_eq!(table["block"]["driver"].as_array().unwrap().len(), 2);

        // its lines as the description gives them, comment and number formats included
        assert!(written.ends_with(BLOCK.trim_start()), "{written}");

        // the solver does not read it, so the rest of the record is the same without it
        let plain = Description::parse(&text).unwrap().run().unwrap();
        let plain_text = plain.toml("with_block.toml");
        assert!(!plain_text.contains("[block"));
        let (before, _) = written.split_once("\n[block]").unwrap();
        assert_eq!(before, plain_text);
    }

    #[test]
    fn inline_and_dotted_blocks_get_their_own_header() {
        let text = case_text("passes_stage.toml");
        let (first, rest) = text.split_once('\n').unwrap();
        for form in [
            "block = { a = 1, b = { c = 2.5e-12 } }",
            "block.a = 1\nblock.b.c = 2.5e-12",
        ] {
            let description = format!("{first}\n{form}\n{rest}");
            let record = Description::parse(&description).unwrap().run().unwrap();
            let written = record.toml("form.toml");
            let table: toml::Table = toml::from_str(&written).unwrap();
            assert_eq!(table["block"]["a"].as_integer(), Some(1), "{form}");
            assert_eq!(table["block"]["b"]["c"].as_float(), Some(2.5e-12), "{form}");
            assert!(written.contains("\n[block]\na = 1\n"), "{form}:\n{written}");
            assert!(!table["elements"].as_table().unwrap().contains_key("a"));
        }
    }

    #[test]
    fn block_must_be_a_table() {
        let text = case_text("passes_stage.toml");
        description_error(&format!("block = 3\n{text}"), "invalid type: integer `3`");
        description_error(
            &format!("{text}{BLOCK}[block]\nname = \"twice\"\n"),
            "duplicate key",
        );
        let unknown = text.replace("q = 2.0", "q = 2.0\nblock = 1");
        description_error(&unknown, "unknown field `block`");
    }

    #[test]
    fn finite_feed_must_be_above_zero() {
        let text = case_text("passes_l_type_filter_feed.toml");
        for value in ["0.0", "-5e-9"] {
            let feed = text.replace("feed_h = 5e-9", &format!("feed_h = {value}"));
            assert!(matches!(
                Description::parse(&feed),
                Err(SizingError::OutOfRange { name, .. }) if name == "feed_h"
            ));
        }
        let feed = text.replace("feed_h = 5e-9", "feed_h = nan");
        assert!(matches!(
            Description::parse(&feed),
            Err(SizingError::NotFinite { .. })
        ));
    }

    #[test]
    fn odd_names_are_quoted() {
        let text = case_text("passes_netlist.toml")
            .replace("LS d x 20n", "L.S d x,1 20n")
            .replace("C0 x o", "C0 x,1 o")
            .replace(r#"free = ["CS", "LS"]"#, r#"free = ["CS", "L.S"]"#);
        let record = Description::parse(&text).unwrap().run().unwrap();
        let table: toml::Table = toml::from_str(&record.toml("odd \"names\".toml")).unwrap();
        assert!(table["free"].as_table().unwrap().contains_key("L.S"));
        assert_eq!(table["elements"]["L.S"]["b"].as_str(), Some("x,1"));
        let csv = record.csv().unwrap();
        let header = csv.lines().next().unwrap();
        assert!(header.contains(",\"v(x,1)\","), "{header}");
        assert!(header.contains(",i(L.S),"), "{header}");
    }

    #[test]
    fn nan_and_infinity_in_the_switch() {
        let text = simple("nan", "0.0", "5.0", "256");
        let error = Description::parse(&text).unwrap_err();
        assert!(matches!(&error, SizingError::NotFinite { name, .. } if name == "duty cycle"));
        let ideal = simple("180.0", "0.0", "5.0", "256")
            .replace("on_resistance = 1.0", "on_resistance = 0.0")
            .replace("off_resistance = 1e4", "off_resistance = inf");
        Description::parse(&ideal).unwrap();
        let text = ideal.replace("transition_deg = 0.0", "transition_deg = 1.0");
        assert!(matches!(
            Description::parse(&text),
            Err(SizingError::OutOfRange { .. })
        ));
    }
}
