//! The extracted netlist of a spiral cell, from the spiral that lvs/spiral.lvs measured on the
//! layout and Magic's capacitance of its winding.

use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use pemrf_sg13g2::layers::Metal;

use super::model::{self, ModelError, CORNERS, FREQUENCY};
use super::{Spiral, Stack};

const MATCH: &str = "spiral LVS: match";
const MISMATCH: &str = "spiral LVS: mismatch";
const ERROR: &str = "spiral LVS: error:";
const MEASURED: &str = "spiral at ";

/// Why a cell has no extracted netlist.
#[derive(Debug, thiserror::Error)]
pub enum ExtractError {
    #[error("cannot read {path}: {source}")]
    Read {
        path: String,
        source: std::io::Error,
    },
    #[error("lvs/spiral.lvs stopped with an error: {0}")]
    Rule(String),
    #[error("lvs/spiral.lvs found a mismatch between layout and schematic:\n{0}")]
    Mismatch(String),
    #[error("the output of lvs/spiral.lvs ends without a verdict, so the rule did not finish")]
    NoVerdict,
    #[error(
        "lvs/spiral.lvs measured no spiral, so the layout holds no IND marker with the TEXT \
         inductor2 and a winding that reaches both leads"
    )]
    NoSpiral,
    #[error("lvs/spiral.lvs measured {0} spirals, where a spiral cell holds exactly one")]
    Spirals(usize),
    #[error(
        "line {line} of the rule's output is not a measurement that can be read ({reason}): {text}"
    )]
    Measurement {
        line: usize,
        reason: String,
        text: String,
    },
    #[error("line {line} of Magic's netlist cannot be read: {text}")]
    Unparsed { line: usize, text: String },
    #[error("line {line} of Magic's netlist: the capacitance {value} is not a number")]
    Value { line: usize, value: String },
    #[error("line {line} of Magic's netlist: the capacitance {value} is negative")]
    Negative { line: usize, value: String },
    #[error("line {line} of Magic's netlist joins {first} and {second}, where every capacitor must join the winding ({winding}) to {sub}")]
    Stray {
        line: usize,
        first: String,
        second: String,
        winding: String,
        sub: String,
    },
    #[error("Magic's netlist holds no capacitance from the winding to {0}")]
    NoCapacitance(String),
    #[error("the measured spiral has no model: {0}")]
    Model(#[from] ModelError),
}

/// One spiral as lvs/spiral.lvs measured it, with the nets of its terminals.
#[derive(Clone, Debug, PartialEq)]
pub struct Measured {
    /// marker centre, um
    pub centre: (f64, f64),
    pub turns: u32,
    /// width, spacing and inner diameter across flats, nm
    pub width: i64,
    pub spacing: i64,
    pub diameter: i64,
    pub stack: Stack,
    pub underpass: Metal,
    pub shield: bool,
    pub la: String,
    pub lb: String,
    pub sub: String,
}

impl Measured {
    pub fn spiral(&self) -> Spiral {
        let mut spiral = Spiral::new(
            self.turns,
            self.width as f64 / 1000.0,
            self.spacing as f64 / 1000.0,
            self.diameter as f64 / 1000.0,
        );
        spiral.stack = self.stack;
        spiral.underpass = self.underpass;
        spiral.shield = self.shield;
        spiral
    }

    /// The inductor2 instance with the measured parameters and the model's own substrate
    /// network switched off.
    pub fn instance(&self) -> String {
        format!(
            "XL1 {} {} {} inductor2 w={}u s={}u d={}u nr_r={} tm1={} underpass={} shield={} csub=0",
            self.la,
            self.lb,
            self.sub,
            micrometres(self.width),
            micrometres(self.spacing),
            micrometres(self.diameter),
            self.turns,
            u8::from(self.stack == Stack::TopMetal2TopMetal1),
            self.underpass.index() + 1,
            u8::from(self.shield)
        )
    }
}

fn micrometres(nm: i64) -> String {
    let text = format!("{}.{:03}", nm / 1000, nm % 1000);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// The spirals that the rule measured, once it ended in a match.
pub fn measurements(output: &str) -> Result<Vec<Measured>, ExtractError> {
    let lines: Vec<&str> = output.lines().collect();
    if let Some(error) = lines.iter().find_map(|l| l.strip_prefix(ERROR)) {
        return Err(ExtractError::Rule(error.trim().to_string()));
    }
    if let Some(at) = lines.iter().position(|l| *l == MISMATCH) {
        let reasons: Vec<&str> = lines[at + 1..]
            .iter()
            .take_while(|l| l.starts_with(' '))
            .map(|l| l.trim())
            .collect();
        return Err(ExtractError::Mismatch(reasons.join("\n")));
    }
    if !lines.contains(&MATCH) {
        return Err(ExtractError::NoVerdict);
    }
    lines
        .iter()
        .enumerate()
        .filter(|(_, l)| l.starts_with(MEASURED))
        .map(|(i, l)| {
            measurement(l).map_err(|reason| ExtractError::Measurement {
                line: i + 1,
                reason,
                text: l.to_string(),
            })
        })
        .collect()
}

/// spiral at (X, Y): nr_r=4 w=20u s=5u d=160u tm1=0 underpass=6 shield=0 LA=.. LB=.. SUB=..
fn measurement(line: &str) -> Result<Measured, String> {
    let rest = line.strip_prefix(MEASURED).ok_or("no prefix")?;
    let (centre, fields) = rest.split_once("):").ok_or("no centre")?;
    let (x, y) = centre
        .strip_prefix('(')
        .and_then(|c| c.split_once(", "))
        .ok_or("no centre")?;
    let coordinate = |text: &str| {
        text.parse::<f64>()
            .ok()
            .filter(|v| v.is_finite())
            .ok_or(format!("centre {text} is not a number"))
    };
    let centre = (coordinate(x)?, coordinate(y)?);

    const KEYS: [&str; 10] = [
        "nr_r",
        "w",
        "s",
        "d",
        "tm1",
        "underpass",
        "shield",
        "LA",
        "LB",
        "SUB",
    ];
    let mut values: [Option<&str>; 10] = [None; 10];
    for field in fields.split_whitespace() {
        let (key, value) = field
            .split_once('=')
            .ok_or(format!("{field} is not key=value"))?;
        let slot = KEYS
            .iter()
            .position(|k| *k == key)
            .ok_or(format!("unknown parameter {key}"))?;
        if values[slot].replace(value).is_some() {
            return Err(format!("{key} is given twice"));
        }
    }
    let value = |slot: usize| values[slot].ok_or(format!("no {}", KEYS[slot]));

    let turns = value(0)?
        .parse::<u32>()
        .map_err(|_| format!("nr_r={} is not a turn count", value(0).unwrap()))?;
    let length = |slot: usize| -> Result<i64, String> {
        let text = value(slot)?;
        let number = text
            .strip_suffix('u')
            .and_then(|t| t.parse::<f64>().ok())
            .filter(|v| v.is_finite() && *v > 0.0)
            .ok_or(format!("{}={text} is not a length in um", KEYS[slot]))?;
        let nm = (number * 1000.0).round();
        if (number * 1000.0 - nm).abs() > 1e-6 {
            return Err(format!("{}={text} is finer than 1 nm", KEYS[slot]));
        }
        Ok(nm as i64)
    };
    let flag = |slot: usize| match value(slot)? {
        "0" => Ok(false),
        "1" => Ok(true),
        other => Err(format!("{}={other} is neither 0 nor 1", KEYS[slot])),
    };
    let underpass = value(5)?
        .parse::<usize>()
        .ok()
        .filter(|level| (1..=6).contains(level))
        .map(|level| Metal::ALL[level - 1])
        .ok_or(format!(
            "underpass={} is not a metal from 1 to 6",
            value(5).unwrap()
        ))?;
    let net = |slot: usize| -> Result<String, String> {
        let name = value(slot)?;
        if name.is_empty() || name.starts_with('$') {
            return Err(format!("the terminal {} is on no named net", KEYS[slot]));
        }
        Ok(name.to_string())
    };

    let measured = Measured {
        centre,
        turns,
        width: length(1)?,
        spacing: length(2)?,
        diameter: length(3)?,
        stack: if flag(4)? {
            Stack::TopMetal2TopMetal1
        } else {
            Stack::TopMetal2
        },
        underpass,
        shield: flag(6)?,
        la: net(7)?,
        lb: net(8)?,
        sub: net(9)?,
    };
    if measured.la == measured.lb || measured.la == measured.sub || measured.lb == measured.sub {
        return Err("two terminals are on one net".into());
    }
    Ok(measured)
}

/// A SPICE value with an optional scale letter, as Magic writes it.
fn spice_value(text: &str) -> Option<f64> {
    let scale = match text.chars().last()? {
        'f' | 'F' => 1e-15,
        'p' | 'P' => 1e-12,
        'n' | 'N' => 1e-9,
        'u' | 'U' => 1e-6,
        'm' | 'M' => 1e-3,
        _ => 1.0,
    };
    let number = if scale == 1.0 {
        text
    } else {
        &text[..text.len() - 1]
    };
    number
        .parse::<f64>()
        .ok()
        .filter(|v| v.is_finite())
        .map(|v| v * scale)
}

/// Magic's capacitance from the winding to the substrate net, F. The winding is one net in
/// Magic, named after either lead, and every capacitor must join it to the substrate net.
pub fn magic_capacitance(netlist: &str, spiral: &Measured) -> Result<f64, ExtractError> {
    let mut total = 0.0;
    for (i, raw) in netlist.lines().enumerate() {
        let line = i + 1;
        let text = raw.trim();
        if text.is_empty() || text.starts_with('*') {
            continue;
        }
        let fields: Vec<&str> = text.split_whitespace().collect();
        let unparsed = || ExtractError::Unparsed {
            line,
            text: text.to_string(),
        };
        if text.starts_with('.') {
            match fields[0].to_lowercase().as_str() {
                ".subckt" | ".ends" | ".end" => continue,
                _ => return Err(unparsed()),
            }
        }
        if !text.starts_with(['C', 'c']) || fields.len() != 4 {
            return Err(unparsed());
        }
        let value = spice_value(fields[3]).ok_or_else(|| ExtractError::Value {
            line,
            value: fields[3].to_string(),
        })?;
        if value < 0.0 {
            return Err(ExtractError::Negative {
                line,
                value: fields[3].to_string(),
            });
        }
        let winding = |net: &str| net == spiral.la || net == spiral.lb;
        let (first, second) = (fields[1], fields[2]);
        let joined =
            (winding(first) && second == spiral.sub) || (winding(second) && first == spiral.sub);
        if !joined {
            return Err(ExtractError::Stray {
                line,
                first: first.to_string(),
                second: second.to_string(),
                winding: format!("{} or {}", spiral.la, spiral.lb),
                sub: spiral.sub.clone(),
            });
        }
        total += value;
    }
    if total <= 0.0 {
        return Err(ExtractError::NoCapacitance(spiral.sub.clone()));
    }
    Ok(total)
}

/// The extracted netlist of cell `cell`, from the measured spiral and Magic's capacitance of
/// its winding to the substrate net, F.
///
/// The model's fringe of the measured spiral is added to Magic's figure, and the sum is split
/// between the ends as the model splits its own (half of the winding's at LA, the other half
/// and the underpass's at LB). Each end runs through the model's end resistance, with the
/// silicon's capacitance across it when there is no shield.
pub fn netlist(
    cell: &str,
    sources: &str,
    spiral: &Measured,
    capacitance: f64,
) -> Result<String, ExtractError> {
    // The end resistance is the typ value. With the shield it is Metal1's, 8 to 20 mohm from
    // fast_cold to slow_hot against hundreds of ohm of the end's capacitance at 2.4 GHz, and
    // without it the substrate's spreading resistance, which the model holds at every corner.
    let typ = CORNERS
        .iter()
        .find(|c| c.name == "typ")
        .expect("the model has a typ corner");
    let lumped = model::lumped(&spiral.spiral(), typ, FREQUENCY)?;
    // The kit's Magic set-up reads the nofill layers over the marker as obstructions on the
    // metal planes and counts no fringe on an edge that touches them, so Magic's figure is
    // about the plate alone inside the marker.
    let fringe = lumped.oxide_fringe + lumped.underpass_fringe;
    let total = capacitance + fringe;
    let whole = lumped.oxide_capacitance + lumped.underpass_capacitance;
    let at_la = total * lumped.oxide_capacitance / 2.0 / whole;
    let at_lb = total - at_la;

    let mut out = String::new();
    let mut line = |text: String| writeln!(out, "{text}").unwrap();
    line(format!(
        "* {cell}, extracted by pemrf extract spiral from {sources} (generated; do not edit)"
    ));
    line(format!(
        "* Magic's capacitance {capacitance:.5e} F and the model's fringe {fringe:.5e} F"
    ));
    line(format!(
        ".subckt {cell} {} {} {}",
        spiral.la, spiral.lb, spiral.sub
    ));
    line(spiral.instance());
    for (end, net, share) in [("A", &spiral.la, at_la), ("B", &spiral.lb, at_lb)] {
        let node = format!("n{}", end.to_lowercase());
        line(format!("C{end} {net} {node} {share:.5e}"));
        line(format!(
            "R{end} {node} {} {:.5e}",
            spiral.sub, lumped.end_resistance
        ));
        if !spiral.shield {
            line(format!(
                "CS{end} {node} {} {:.5e}",
                spiral.sub, lumped.end_capacitance
            ));
        }
    }
    line(format!(".ends {cell}"));
    Ok(out)
}

fn read(path: &Path) -> Result<String, ExtractError> {
    fs::read_to_string(path).map_err(|source| ExtractError::Read {
        path: path.display().to_string(),
        source,
    })
}

/// The extracted netlist of the spiral cell `cell` from the rule's output and Magic's netlist.
pub fn spiral_cell(cell: &str, rule: &Path, magic: &Path) -> Result<String, ExtractError> {
    let found = measurements(&read(rule)?)?;
    let spiral = match found.as_slice() {
        [] => return Err(ExtractError::NoSpiral),
        [one] => one,
        many => return Err(ExtractError::Spirals(many.len())),
    };
    let capacitance = magic_capacitance(&read(magic)?, spiral)?;
    let sources = format!("{} and {}", rule.display(), magic.display());
    netlist(cell, &sources, spiral, capacitance)
}
