use std::path::Path;

use pemrf_cells::spiral::Stack;
use serde::Deserialize;

use crate::error::BlockError;

/// The record's `kind`, which only the stage network gives.
pub const KIND: &str = "stage";

/// One spiral of the sized network: its inductance and the lumped values that the
/// description gave, each end with the same capacitance and resistance to substrate.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SizedSpiral {
    pub inductance: f64,
    pub resistance: f64,
    pub substrate_capacitance: f64,
    pub substrate_resistance: f64,
}

/// The VDRAIN bypass of the sized network, and the supply's source impedance in front of it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bypass {
    pub direct: f64,
    pub damped: f64,
    pub damping: f64,
    pub supply_inductance: f64,
    pub supply_resistance: f64,
}

/// A sizing record of the stage, read from the TOML that `pemrf size` writes.
#[derive(Clone, Debug, PartialEq)]
pub struct Record {
    /// the record's first line, which names the command that wrote it
    pub source: String,
    pub frequency: f64,
    pub supply: f64,
    pub load: f64,
    /// the sized MIM capacitance from the drain to VSS, F
    pub mim: f64,
    pub feed: SizedSpiral,
    /// the series spiral, whose inductance is the filter inductance and the sized excess
    pub series: SizedSpiral,
    /// the filter capacitor C0, F
    pub filter_capacitance: f64,
    pub bypass: Bypass,
    pub block: Block,
}

/// The block's drawn choices, the record's `[block]` table.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Block {
    pub switch: SwitchChoice,
    pub shunt: ArrayShape,
    pub filter: ArrayShape,
    pub feed: SpiralChoice,
    pub series: SpiralChoice,
    pub vdrain_bypass: VdrainBypass,
    pub vdrv_bypass: VdrvBypass,
    pub pull_down: Resistor,
    pub driver: Driver,
}

/// An sg13_hv_nmos Switch, lengths in um.
#[derive(Clone, Copy, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SwitchChoice {
    pub finger_width: f64,
    pub fingers: u32,
    pub length: f64,
    pub bus_width: f64,
}

/// Rows and columns of square cap_cmim units, whose side is solved.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArrayShape {
    pub rows: u32,
    pub columns: u32,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
pub enum StackChoice {
    #[serde(rename = "topmetal2")]
    TopMetal2,
    #[serde(rename = "topmetal2_topmetal1")]
    TopMetal2TopMetal1,
}

impl StackChoice {
    pub fn stack(self) -> Stack {
        match self {
            StackChoice::TopMetal2 => Stack::TopMetal2,
            StackChoice::TopMetal2TopMetal1 => Stack::TopMetal2TopMetal1,
        }
    }
}

/// A spiral whose inner diameter is solved, lengths in um.
#[derive(Clone, Copy, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SpiralChoice {
    pub turns: u32,
    pub width: f64,
    pub spacing: f64,
    pub stack: StackChoice,
    pub shield: bool,
}

/// The arrays of the VDRAIN bypass, whose values the record's network gives, and the width
/// of the damping resistor's segments, um.
#[derive(Clone, Copy, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct VdrainBypass {
    pub direct: ArrayShape,
    pub damped: ArrayShape,
    pub damping_width: f64,
}

/// The VDRV bypass, which the sized network does not hold: its values, the arrays, the width
/// of the damping resistor's segments and the gate cells under the arrays.
#[derive(Clone, Copy, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct VdrvBypass {
    pub direct_f: f64,
    pub damped_f: f64,
    pub damping_ohm: f64,
    pub direct: ArrayShape,
    pub damped: ArrayShape,
    pub damping_width: f64,
    pub gate: GateCells,
}

/// Repeated sg13_hv_nmos Switch cells whose gate is on VDRV and whose drain, source and bulk
/// are on VSS, lengths in um, with one cell's gate capacitance and series resistance as a
/// run of the kit's model gave them.
#[derive(Clone, Copy, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GateCells {
    pub finger_width: f64,
    pub fingers: u32,
    pub length: f64,
    pub cells: u32,
    pub cell_capacitance_f: f64,
    pub cell_resistance_ohm: f64,
}

/// An rppd resistor of the block: its resistance and the width of its segments, um.
#[derive(Clone, Copy, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Resistor {
    pub resistance_ohm: f64,
    pub width: f64,
}

/// The inverter chain from RFIN to GATE, lengths in um.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Driver {
    /// in series from RFIN to the first inverter
    pub input: Resistor,
    pub nmos_length: f64,
    pub pmos_length: f64,
    pub stages: Vec<InverterChoice>,
}

#[derive(Clone, Copy, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct InverterChoice {
    pub nmos_fingers: u32,
    pub nmos_finger_width: f64,
    pub pmos_fingers: u32,
    pub pmos_finger_width: f64,
}

fn garbled(message: impl Into<String>) -> BlockError {
    BlockError::Record(message.into())
}

/// The value at a dotted path of the record.
fn value<'a>(table: &'a toml::Table, path: &[&str]) -> Result<&'a toml::Value, BlockError> {
    let name = path.join(".");
    let mut current = table
        .get(path[0])
        .ok_or_else(|| garbled(format!("has no {name}")))?;
    for part in &path[1..] {
        current = current
            .as_table()
            .and_then(|t| t.get(*part))
            .ok_or_else(|| garbled(format!("has no {name}")))?;
    }
    Ok(current)
}

/// A finite value above zero at a dotted path.
fn positive(table: &toml::Table, path: &[&str]) -> Result<f64, BlockError> {
    let name = path.join(".");
    let number = match value(table, path)? {
        toml::Value::Float(f) => *f,
        toml::Value::Integer(i) => *i as f64,
        other => {
            return Err(garbled(format!(
                "gives {name} as {}, not as a number",
                other.type_str()
            )))
        }
    };
    if !(number.is_finite() && number > 0.0) {
        return Err(garbled(format!(
            "gives {name} = {number}, and it must be a finite number above 0"
        )));
    }
    Ok(number)
}

fn element(table: &toml::Table, name: &str, unit: &str) -> Result<f64, BlockError> {
    positive(table, &["elements", name, unit])
}

/// Both ends of a spiral carry the same substrate values in the sized network.
fn sized_spiral(table: &toml::Table, name: &str) -> Result<SizedSpiral, BlockError> {
    let end =
        |end: &str, prefix: &str, unit: &str| element(table, &format!("{prefix}{name}{end}"), unit);
    let capacitance = end("A", "C", "farads")?;
    let resistance = end("A", "R", "ohms")?;
    if end("B", "C", "farads")? != capacitance || end("B", "R", "ohms")? != resistance {
        return Err(garbled(format!(
            "gives the two ends of the spiral {name} different substrate values, which the \
             stage network never does"
        )));
    }
    Ok(SizedSpiral {
        inductance: element(table, &format!("L{name}"), "henries")?,
        resistance: element(table, &format!("R{name}"), "ohms")?,
        substrate_capacitance: capacitance,
        substrate_resistance: resistance,
    })
}

impl Record {
    /// Reads a record of the stage network. A record that is not TOML, is of another kind,
    /// lacks a value the block needs or gives a [block] table of other keys is refused.
    pub fn parse(text: &str) -> Result<Self, BlockError> {
        let table: toml::Table = toml::from_str(text).map_err(|e| {
            let message = e
                .message()
                .lines()
                .map(str::trim)
                .collect::<Vec<_>>()
                .join(" ");
            match e.span() {
                Some(span) => {
                    let line = text[..span.start.min(text.len())].matches('\n').count() + 1;
                    garbled(format!("is not TOML: line {line}: {message}"))
                }
                None => garbled(format!("is not TOML: {message}")),
            }
        })?;
        let source = text
            .lines()
            .next()
            .filter(|line| line.starts_with("# generated by pemrf size"))
            .ok_or_else(|| {
                garbled("does not begin with the line of pemrf size that names its description")
            })?
            .to_string();
        match value(&table, &["kind"])?.as_str() {
            Some(KIND) => {}
            Some(other) => {
                return Err(garbled(format!(
                    "is of kind {other:?}, and the block needs a record of kind {KIND:?}"
                )))
            }
            None => return Err(garbled("gives kind, but not as a string")),
        }

        let block = value(&table, &["block"])?
            .clone()
            .try_into::<Block>()
            .map_err(|e| {
                garbled(format!(
                    "has a [block] table that the block cannot read: {}",
                    e.message().trim()
                ))
            })?;

        Ok(Self {
            source,
            frequency: positive(&table, &["frequency_hz"])?,
            supply: positive(&table, &["supply_v"])?,
            load: positive(&table, &["load_ohm"])?,
            mim: positive(&table, &["free", "mim_f"])?,
            feed: sized_spiral(&table, "FEED")?,
            series: sized_spiral(&table, "SER")?,
            filter_capacitance: element(&table, "C0", "farads")?,
            bypass: Bypass {
                direct: element(&table, "CBYP", "farads")?,
                damped: element(&table, "CBYPD", "farads")?,
                damping: element(&table, "RBYPD", "ohms")?,
                supply_inductance: element(&table, "LVDD", "henries")?,
                supply_resistance: element(&table, "RVDD", "ohms")?,
            },
            block,
        })
    }

    pub fn read(path: &Path) -> Result<Self, BlockError> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| garbled(format!("{} cannot be read ({e})", path.display())))?;
        Self::parse(&text)
    }

    pub fn omega(&self) -> f64 {
        2.0 * std::f64::consts::PI * self.frequency
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    pub(crate) fn committed() -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../sizing/classe_pa.toml");
        std::fs::read_to_string(path).unwrap()
    }

    fn refused(text: &str, part: &str) {
        match Record::parse(text) {
            Err(BlockError::Record(message)) => {
                assert!(message.contains(part), "{part}: {message}")
            }
            Err(other) => panic!("{part}: {other}"),
            Ok(_) => panic!("{part}: was read"),
        }
    }

    #[test]
    fn committed_record_is_read() {
        let record = Record::parse(&committed()).unwrap();
        assert_eq!(
            record.source,
            "# generated by pemrf size from sizing/classe_pa.description.toml"
        );
        assert_eq!(record.frequency, 2.4e9);
        assert_eq!(record.supply, 0.8);
        assert_eq!(record.load, 50.0);
        assert_eq!(record.feed.inductance, 4.25e-9);
        assert_eq!(record.block.switch.fingers, 32);
        assert_eq!(record.block.driver.stages.len(), 2);
        assert_eq!(record.block.driver.input.resistance_ohm, 95.0);
        assert_eq!(record.block.feed.stack, StackChoice::TopMetal2);
        assert!(record.block.series.shield);
    }

    #[test]
    fn garbled_record_is_refused() {
        let text = committed();
        refused(
            &text.replace("[free]", "[free"),
            "is not TOML: line 10: invalid table header",
        );
        refused(
            &text.replacen("# generated by pemrf size", "# written", 1),
            "does not begin with the line of pemrf size",
        );
        refused(
            &text.replace("kind = \"stage\"", "kind = \"netlist\""),
            "is of kind \"netlist\"",
        );
        refused(
            &text.replace("supply_v = 8.000000000e-1", "supply_v = \"0.8\""),
            "gives supply_v as string, not as a number",
        );
        refused(
            &text.replace("load_ohm = 5.000000000e1", "load_ohm = -5.000000000e1"),
            "gives load_ohm = -50, and it must be a finite number above 0",
        );
        refused(
            &text.replace("load_ohm = 5.000000000e1", "load_ohm = nan"),
            "gives load_ohm = NaN",
        );
        let uneven = text.replacen(
            "CSERB = { kind = \"capacitor\", a = \"far\", b = \"ser_sub_b\", farads = ",
            "CSERB = { kind = \"capacitor\", a = \"far\", b = \"ser_sub_b\", farads = 1",
            1,
        );
        assert_ne!(uneven, text);
        refused(&uneven, "gives the two ends of the spiral SER different");
        refused(
            &text.replace("cells = 7,", "cells = 7, count = 2,"),
            "has a [block] table that the block cannot read: unknown field `count`",
        );
        refused(
            &text.replace("stack = \"topmetal2\"", "stack = \"topmetal3\""),
            "unknown variant `topmetal3`",
        );
    }

    #[test]
    fn record_missing_a_key_is_refused() {
        let text = committed();
        let without = |start: &str| -> String {
            let kept: Vec<&str> = text.lines().filter(|l| !l.starts_with(start)).collect();
            assert!(
                kept.len() < text.lines().count(),
                "no line starts with {start}"
            );
            kept.join("\n")
        };
        refused(&without("frequency_hz"), "has no frequency_hz");
        refused(&without("mim_f"), "has no free.mim_f");
        refused(&without("CBYPD ="), "has no elements.CBYPD.farads");
        refused(&without("LFEED ="), "has no elements.LFEED.henries");
        refused(&without("RSERA ="), "has no elements.RSERA.ohms");
        refused(&without("C0 ="), "has no elements.C0.farads");
        refused(&without("LVDD ="), "has no elements.LVDD.henries");
        refused(
            &without("pull_down"),
            "has a [block] table that the block cannot read: missing field `pull_down`",
        );
        let (before, _) = text.split_once("\n[block]").unwrap();
        refused(before, "has no block");
        let error = Record::read(Path::new("sizing/no_such_record.toml")).unwrap_err();
        assert!(error.to_string().contains("cannot be read"), "{error}");
    }
}
