use crate::error::{Result, SizingError};
use crate::netlist::{Kind, Netlist, Wave, GROUND};
use crate::steady::Analysis;
use crate::switch::SimpleSwitch;

/// What turns the ngspice switch on and off.
#[derive(Debug, Clone, PartialEq)]
pub enum Control {
    /// a pulse that turns the switch on at the start of every period for its duty
    Pulse,
    /// the voltage of a source node of the netlist against a threshold, which it must
    /// cross upwards at 0 degrees and downwards at the end of the duty
    Threshold { node: String, volts: f64 },
}

pub fn number(value: f64) -> String {
    format!("{value:e}")
}

/// The angles at which a periodic PWL table crosses `volts` upwards and downwards.
pub fn crossings(points: &[(f64, f64)], volts: f64) -> Result<(f64, f64)> {
    if points.is_empty() {
        return Err(SizingError::Network("the gate table has no point".into()));
    }
    let mut rising = Vec::new();
    let mut falling = Vec::new();
    for k in 0..points.len() {
        let (start, low) = points[k];
        let (end, high) = match points.get(k + 1) {
            Some(&next) => next,
            None => (points[0].0 + 360.0, points[0].1),
        };
        if ![start, low, end, high, volts].iter().all(|v| v.is_finite()) {
            return Err(SizingError::Network(format!(
                "the gate table holds a number that is not finite near {start}"
            )));
        }
        if end <= start {
            return Err(SizingError::Network(format!(
                "the gate table's angles must rise, {end} follows {start}"
            )));
        }

        // a segment that starts on the threshold crosses it where it leaves
        let angle = |fraction: f64| (start + fraction * (end - start)).rem_euclid(360.0);
        if low <= volts && high > volts {
            rising.push(angle((volts - low) / (high - low)));
        } else if low >= volts && high < volts {
            falling.push(angle((low - volts) / (low - high)));
        }
    }
    match (rising.as_slice(), falling.as_slice()) {
        ([rise], [fall]) => Ok((*rise, *fall)),
        _ => Err(SizingError::Network(format!(
            "the gate crosses {volts} V upwards {} and downwards {} times, not once each",
            rising.len(),
            falling.len()
        ))),
    }
}

/// The table turned so that its upward crossing of `volts` falls on 0 degrees, with a
/// point on each crossing so that both are time points of the ngspice PWL source.
pub fn turned_to_crossing(points: &[(f64, f64)], volts: f64) -> Result<Vec<(f64, f64)>> {
    let (rise, fall) = crossings(points, volts)?;
    let turn = |angle: f64| {
        let turned = (angle - rise).rem_euclid(360.0);
        if turned >= 360.0 {
            0.0
        } else {
            turned
        }
    };
    let mut turned: Vec<(f64, f64)> = points.iter().map(|&(a, v)| (turn(a), v)).collect();
    turned.push((0.0, volts));
    turned.push((turn(fall), volts));
    turned.sort_by(|a, b| a.0.total_cmp(&b.0));
    turned.dedup_by(|later, earlier| (later.0 - earlier.0).abs() < 1e-9);
    Ok(turned)
}

/// A PWL wave in degrees as an ngspice PWL source in seconds, repeated every period.
pub fn pwl_seconds(points: &[(f64, f64)], period: f64) -> String {
    let wave = Wave::Pwl(points.to_vec());
    let mut pairs = Vec::new();
    if points[0].0 != 0.0 {
        pairs.push((0.0, wave.at(0.0)));
    }
    pairs.extend(
        points
            .iter()
            .map(|&(angle, volts)| (angle / 360.0 * period, volts)),
    );
    pairs.push((period, wave.at(0.0)));
    let text: Vec<String> = pairs
        .iter()
        .map(|&(seconds, volts)| format!("{} {}", number(seconds), number(volts)))
        .collect();
    format!("pwl({}) r=0", text.join(" "))
}

/// The switch as an S element of the simple switch's on- and off-resistance, with the
/// lines of its control.
pub fn spice_switch(
    netlist: &Netlist,
    name: &str,
    drain: &str,
    source: &str,
    period: f64,
    switch: &SimpleSwitch,
    control: &Control,
) -> Result<Vec<String>> {
    let model = format!("{}_model", name.to_lowercase());
    let mut lines = Vec::new();
    let (node, threshold) = match control {
        Control::Pulse => {
            let node = format!("{}_control", name.to_lowercase());
            let rise = period / 2000.0;
            let width = switch.duty_deg / 360.0 * period - rise;
            lines.push(format!(
                "V{node} {node} {GROUND} pulse(0 1 0 {} {} {} {})",
                number(rise),
                number(rise),
                number(width),
                number(period)
            ));
            (node, 0.5)
        }
        Control::Threshold { node, volts } => {
            let points = netlist
                .elements
                .iter()
                .find_map(|e| match &e.kind {
                    Kind::Source(Wave::Pwl(points)) if &e.a == node => Some(points),
                    _ => None,
                })
                .ok_or_else(|| {
                    SizingError::Network(format!("no PWL source drives the control node {node}"))
                })?;
            let (rise, fall) = crossings(points, *volts)?;
            let on = (fall - rise).rem_euclid(360.0);
            if rise.min(360.0 - rise) > 1e-9 || (on - switch.duty_deg).abs() > 1e-9 {
                return Err(SizingError::Network(format!(
                    "{node} crosses {volts} V at {rise} and {fall} degrees, but the crate's \
                     switch is on from 0 to {} degrees",
                    switch.duty_deg
                )));
            }
            (node.clone(), *volts)
        }
    };
    lines.push(format!(
        ".model {model} sw vt={} vh=0 ron={} roff={}",
        number(threshold),
        number(switch.on_resistance),
        number(switch.off_resistance)
    ));
    lines.push(format!("{name} {drain} {source} {node} {GROUND} {model}"));
    Ok(lines)
}

/// The crate's netlist as ngspice lines.
pub fn spice_netlist(
    netlist: &Netlist,
    frequency: f64,
    switch: &SimpleSwitch,
    control: &Control,
) -> Result<String> {
    if !(frequency.is_finite() && frequency > 0.0) {
        return Err(SizingError::Network(format!(
            "frequency {frequency} is not above 0"
        )));
    }
    switch.check()?;
    if switch.on_resistance == 0.0 || switch.off_resistance.is_infinite() {
        return Err(SizingError::Network(
            "the ngspice switch needs a finite on- and off-resistance above 0".into(),
        ));
    }
    if switch.transition_deg != 0.0 {
        return Err(SizingError::Network(format!(
            "the ngspice switch has no transition, the crate's has {} degrees",
            switch.transition_deg
        )));
    }
    let period = 1.0 / frequency;
    let mut lines = Vec::new();
    for element in &netlist.elements {
        let (name, a, b) = (&element.name, &element.a, &element.b);
        let letter = match element.kind {
            Kind::Resistor(_) => 'R',
            Kind::Inductor(_) | Kind::Choke => 'L',
            Kind::Capacitor(_) => 'C',
            Kind::Source(_) => 'V',
            Kind::Switch => 'S',
        };
        if !name.to_ascii_uppercase().starts_with(letter) {
            return Err(SizingError::Network(format!(
                "{name} does not start with {letter}, the letter of its kind"
            )));
        }
        match &element.kind {
            Kind::Resistor(v) | Kind::Inductor(v) | Kind::Capacitor(v) => {
                lines.push(format!("{name} {a} {b} {}", number(*v)))
            }
            Kind::Source(Wave::Dc(volts)) => {
                lines.push(format!("{name} {a} {GROUND} dc {}", number(*volts)))
            }
            Kind::Source(Wave::Pwl(points)) if !points.is_empty() => lines.push(format!(
                "{name} {a} {GROUND} {}",
                pwl_seconds(points, period)
            )),
            Kind::Source(Wave::Pwl(_)) => {
                return Err(SizingError::Network(format!(
                    "{name} has an empty PWL table"
                )))
            }
            Kind::Choke => {
                return Err(SizingError::Network(format!(
                    "{name} is a choke, which has no ngspice element"
                )))
            }
            Kind::Switch => {
                lines.extend(spice_switch(netlist, name, a, b, period, switch, control)?)
            }
        }
    }
    Ok(lines.join("\n") + "\n")
}

/// The include of one run: the frequency, the load resistance and the network. The deck
/// reads the load on node o, the supply VDD on node vdd and the switch on node d.
pub fn include_file(
    analysis: &Analysis,
    switch: &SimpleSwitch,
    control: &Control,
) -> Result<String> {
    let netlist = &analysis.netlist;
    let load = netlist
        .element(&analysis.load)
        .ok_or_else(|| SizingError::Network(format!("no load {}", analysis.load)))?;
    let ohms = load
        .value()
        .filter(|_| matches!(load.kind, Kind::Resistor(_)))
        .ok_or_else(|| SizingError::Network(format!("the load {} is not a resistor", load.name)))?;
    if (load.a.as_str(), load.b.as_str()) != ("o", GROUND) {
        return Err(SizingError::Network(format!(
            "the deck reads the load from o to ground, not {} to {}",
            load.a, load.b
        )));
    }
    let supply = netlist
        .element(&analysis.supply)
        .ok_or_else(|| SizingError::Network(format!("no supply {}", analysis.supply)))?;
    if !supply.name.eq_ignore_ascii_case("vdd") || supply.a != "vdd" {
        return Err(SizingError::Network(format!(
            "the deck reads the supply VDD on vdd, not {} on {}",
            supply.name, supply.a
        )));
    }
    let drain = netlist.switch_element()?;
    if (drain.a.as_str(), drain.b.as_str()) != ("d", GROUND) {
        return Err(SizingError::Network(format!(
            "the deck reads the switch from d to ground, not {} to {}",
            drain.a, drain.b
        )));
    }
    let network = spice_netlist(netlist, analysis.frequency, switch, control)?;
    Ok(format!(
        ".param freq={}\n.csparam period={{1/freq}}\n.csparam rload={}\n{network}",
        number(analysis.frequency),
        number(ohms)
    ))
}
