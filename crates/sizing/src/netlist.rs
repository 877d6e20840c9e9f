use std::collections::{BTreeMap, BTreeSet};

use crate::error::{positive, Result, SizingError};

pub const GROUND: &str = "0";

/// The voltage of a source node over one period, in degrees and volts.
#[derive(Debug, Clone, PartialEq)]
pub enum Wave {
    Dc(f64),
    /// points in rising angle from 0 to below 360 degrees, repeated every period
    Pwl(Vec<(f64, f64)>),
}

impl Wave {
    pub fn at(&self, degrees: f64) -> f64 {
        match self {
            Wave::Dc(volts) => *volts,
            Wave::Pwl(points) => pwl_at(points, degrees),
        }
    }

    pub fn mean(&self) -> f64 {
        match self {
            Wave::Dc(volts) => *volts,
            Wave::Pwl(points) => {
                let mut sum = 0.0;
                for k in 0..points.len() {
                    let (start, low) = points[k];
                    let (end, high) = if k + 1 < points.len() {
                        points[k + 1]
                    } else {
                        (points[0].0 + 360.0, points[0].1)
                    };
                    sum += 0.5 * (low + high) * (end - start);
                }
                sum / 360.0
            }
        }
    }

    fn check(&self, name: &str) -> Result<()> {
        match self {
            Wave::Dc(volts) => crate::error::finite(name, *volts).map(|_| ()),
            Wave::Pwl(points) => check_pwl(name, points),
        }
    }
}

/// A periodic piecewise-linear table; the segment after the last point returns to the first.
pub(crate) fn pwl_at(points: &[(f64, f64)], degrees: f64) -> f64 {
    let angle = degrees.rem_euclid(360.0);
    let first = points[0];
    let last = points[points.len() - 1];
    if angle < first.0 {
        let span = first.0 + 360.0 - last.0;
        let t = (angle + 360.0 - last.0) / span;
        return last.1 + t * (first.1 - last.1);
    }
    for pair in points.windows(2) {
        let (start, low) = pair[0];
        let (end, high) = pair[1];
        if angle <= end {
            if end == start {
                return high;
            }
            return low + (angle - start) / (end - start) * (high - low);
        }
    }
    let span = first.0 + 360.0 - last.0;
    let t = (angle - last.0) / span;
    last.1 + t * (first.1 - last.1)
}

pub(crate) fn check_pwl(name: &str, points: &[(f64, f64)]) -> Result<()> {
    if points.is_empty() {
        return Err(SizingError::Network(format!(
            "{name}: the table has no point"
        )));
    }
    for (angle, value) in points {
        crate::error::finite(&format!("{name} angle"), *angle)?;
        crate::error::finite(&format!("{name} value"), *value)?;
        crate::error::in_range(
            &format!("{name} angle"),
            *angle,
            0.0,
            360.0,
            false,
            "0 to below 360 degrees",
        )?;
        if *angle >= 360.0 {
            return Err(SizingError::OutOfRange {
                name: format!("{name} angle"),
                value: *angle,
                range: "0 to below 360 degrees",
            });
        }
    }
    for pair in points.windows(2) {
        if pair[1].0 <= pair[0].0 {
            return Err(SizingError::Network(format!(
                "{name}: angles must rise, {} follows {}",
                pair[1].0, pair[0].0
            )));
        }
    }
    Ok(())
}

#[derive(Debug, Clone, PartialEq)]
pub enum Kind {
    Resistor(f64),
    Inductor(f64),
    Capacitor(f64),
    /// a grounded voltage source at node `a`
    Source(Wave),
    /// a constant current from `a` to `b`, whose value makes the mean voltage across it zero
    Choke,
    /// the one time-varying conductance, from drain `a` to source `b`
    Switch,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Element {
    pub name: String,
    pub a: String,
    pub b: String,
    pub kind: Kind,
}

impl Element {
    pub fn value(&self) -> Option<f64> {
        match self.kind {
            Kind::Resistor(v) | Kind::Inductor(v) | Kind::Capacitor(v) => Some(v),
            _ => None,
        }
    }
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Netlist {
    pub elements: Vec<Element>,
}

impl Netlist {
    pub fn new() -> Self {
        Self::default()
    }

    fn push(&mut self, name: &str, a: &str, b: &str, kind: Kind) -> &mut Self {
        self.elements.push(Element {
            name: name.to_string(),
            a: a.to_string(),
            b: b.to_string(),
            kind,
        });
        self
    }

    pub fn resistor(&mut self, name: &str, a: &str, b: &str, ohms: f64) -> &mut Self {
        self.push(name, a, b, Kind::Resistor(ohms))
    }

    pub fn inductor(&mut self, name: &str, a: &str, b: &str, henries: f64) -> &mut Self {
        self.push(name, a, b, Kind::Inductor(henries))
    }

    pub fn capacitor(&mut self, name: &str, a: &str, b: &str, farads: f64) -> &mut Self {
        self.push(name, a, b, Kind::Capacitor(farads))
    }

    pub fn source(&mut self, name: &str, node: &str, wave: Wave) -> &mut Self {
        self.push(name, node, GROUND, Kind::Source(wave))
    }

    pub fn choke(&mut self, name: &str, a: &str, b: &str) -> &mut Self {
        self.push(name, a, b, Kind::Choke)
    }

    pub fn switch(&mut self, name: &str, drain: &str, source: &str) -> &mut Self {
        self.push(name, drain, source, Kind::Switch)
    }

    pub fn element(&self, name: &str) -> Option<&Element> {
        self.elements.iter().find(|e| e.name == name)
    }

    pub fn value(&self, name: &str) -> Result<f64> {
        self.element(name).and_then(Element::value).ok_or_else(|| {
            SizingError::Network(format!("no resistor, inductor or capacitor {name}"))
        })
    }

    pub fn set_value(&mut self, name: &str, value: f64) -> Result<()> {
        let element = self
            .elements
            .iter_mut()
            .find(|e| e.name == name)
            .ok_or_else(|| SizingError::Network(format!("no element {name}")))?;
        match &mut element.kind {
            Kind::Resistor(v) | Kind::Inductor(v) | Kind::Capacitor(v) => {
                *v = value;
                Ok(())
            }
            _ => Err(SizingError::Network(format!(
                "{name} is not a resistor, inductor or capacitor"
            ))),
        }
    }

    pub fn switch_element(&self) -> Result<&Element> {
        let mut switches = self.elements.iter().filter(|e| e.kind == Kind::Switch);
        let first = switches
            .next()
            .ok_or_else(|| SizingError::Network("the network has no switch".into()))?;
        if let Some(second) = switches.next() {
            return Err(SizingError::Network(format!(
                "the network has more than one switch ({} and {})",
                first.name, second.name
            )));
        }
        Ok(first)
    }

    /// Names, values, the one switch, the sources and every node's dc path.
    pub fn check(&self) -> Result<()> {
        let mut names = BTreeSet::new();
        let mut source_nodes = BTreeSet::new();
        for element in &self.elements {
            if element.name.is_empty() || !names.insert(element.name.as_str()) {
                return Err(SizingError::Network(format!(
                    "element name '{}' is empty or used twice",
                    element.name
                )));
            }
            if element.a.is_empty() || element.b.is_empty() {
                return Err(SizingError::Network(format!(
                    "{} has an empty node",
                    element.name
                )));
            }
            if element.a == element.b {
                return Err(SizingError::Network(format!(
                    "{} has both ends on node {}",
                    element.name, element.a
                )));
            }
            match &element.kind {
                Kind::Resistor(v) | Kind::Inductor(v) | Kind::Capacitor(v) => {
                    positive(&element.name, *v)?;
                }
                Kind::Source(wave) => {
                    wave.check(&element.name)?;
                    if element.a == GROUND || !source_nodes.insert(element.a.as_str()) {
                        return Err(SizingError::Network(format!(
                            "source {} is on ground or on a node that has a source already",
                            element.name
                        )));
                    }
                }
                Kind::Choke | Kind::Switch => {}
            }
        }
        self.switch_element()?;
        self.check_dc_paths(&source_nodes)
    }

    /// Every node must reach ground or a source through resistors, inductors or the switch.
    fn check_dc_paths(&self, source_nodes: &BTreeSet<&str>) -> Result<()> {
        let mut neighbours: BTreeMap<&str, Vec<&str>> = BTreeMap::new();
        for element in &self.elements {
            neighbours.entry(element.a.as_str()).or_default();
            neighbours.entry(element.b.as_str()).or_default();
            if matches!(
                element.kind,
                Kind::Resistor(_) | Kind::Inductor(_) | Kind::Switch
            ) {
                neighbours
                    .get_mut(element.a.as_str())
                    .unwrap()
                    .push(element.b.as_str());
                neighbours
                    .get_mut(element.b.as_str())
                    .unwrap()
                    .push(element.a.as_str());
            }
        }
        let mut reached: BTreeSet<&str> = BTreeSet::new();
        let mut queue: Vec<&str> = vec![GROUND];
        queue.extend(source_nodes.iter().copied());
        while let Some(node) = queue.pop() {
            if !reached.insert(node) {
                continue;
            }
            if let Some(next) = neighbours.get(node) {
                queue.extend(next.iter().copied());
            }
        }
        for node in neighbours.keys() {
            if !reached.contains(node) {
                return Err(SizingError::FloatingNode(node.to_string()));
            }
        }
        Ok(())
    }

    /// Reads SPICE-like lines: `R1 a b 50`, `L1 a b 5n`, `LF a b choke`, `C1 a 0 0.4p`,
    /// `V1 vdd 0 0.8`, `VG g 0 pwl_deg 0 0 20 3 180 3 200 0`, `S1 drain 0 switch`.
    pub fn parse(text: &str) -> Result<Self> {
        let mut netlist = Netlist::new();
        for (number, raw) in text.lines().enumerate() {
            let line = raw.split(['*', ';']).next().unwrap_or("").trim();
            if line.is_empty() {
                continue;
            }
            let fields: Vec<&str> = line.split_whitespace().collect();
            let garbled = || {
                SizingError::Network(format!("line {}: cannot read '{}'", number + 1, raw.trim()))
            };
            if fields.len() < 4 {
                return Err(garbled());
            }
            let (name, a, b) = (fields[0], fields[1], fields[2]);
            let first = name.chars().next().unwrap().to_ascii_uppercase();
            let value = |text: &str| parse_value(text).ok_or_else(garbled);
            match first {
                'R' if fields.len() == 4 => {
                    netlist.resistor(name, a, b, value(fields[3])?);
                }
                'C' if fields.len() == 4 => {
                    netlist.capacitor(name, a, b, value(fields[3])?);
                }
                'L' if fields.len() == 4 && fields[3].eq_ignore_ascii_case("choke") => {
                    netlist.choke(name, a, b);
                }
                'L' if fields.len() == 4 => {
                    netlist.inductor(name, a, b, value(fields[3])?);
                }
                'S' if fields.len() == 4 && fields[3].eq_ignore_ascii_case("switch") => {
                    netlist.switch(name, a, b);
                }
                'V' if b == GROUND && fields.len() == 4 => {
                    netlist.source(name, a, Wave::Dc(value(fields[3])?));
                }
                'V' if b == GROUND && fields[3].eq_ignore_ascii_case("pwl_deg") => {
                    let numbers = fields[4..]
                        .iter()
                        .map(|f| value(f))
                        .collect::<Result<Vec<f64>>>()?;
                    if numbers.is_empty() || numbers.len() % 2 != 0 {
                        return Err(garbled());
                    }
                    let points = numbers.chunks(2).map(|p| (p[0], p[1])).collect();
                    netlist.source(name, a, Wave::Pwl(points));
                }
                _ => return Err(garbled()),
            }
        }
        Ok(netlist)
    }
}

/// A number with an optional SPICE scale suffix (f, p, n, u, m, k, meg, g, t).
pub fn parse_value(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower
        .find(|c: char| c.is_ascii_alphabetic() && c != 'e')
        .unwrap_or(lower.len());
    let (number, suffix) = lower.split_at(split);
    let base: f64 = number.parse().ok()?;
    let scale = match suffix {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    };
    Some(base * scale)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn values_with_suffixes() {
        assert_eq!(parse_value("50"), Some(50.0));
        assert_eq!(parse_value("5n"), Some(5e-9));
        assert_eq!(parse_value("0.4p"), Some(0.4e-12));
        assert_eq!(parse_value("1meg"), Some(1e6));
        assert_eq!(parse_value("2.5e-3"), Some(2.5e-3));
        assert_eq!(parse_value("5x"), None);
        assert_eq!(parse_value("abc"), None);
    }

    #[test]
    fn parse_reads_every_kind() {
        let netlist = Netlist::parse(
            "VDD vdd 0 0.8\nLF vdd d choke\nS1 d 0 switch\nC1 d 0 1p * shunt\nL1 d o 2n\nR1 o 0 50\n\
             VG g 0 pwl_deg 0 0 20 3 180 3 200 0\nCGD g d 10f\n",
        )
        .unwrap();
        assert_eq!(netlist.elements.len(), 8);
        assert_eq!(netlist.elements[1].kind, Kind::Choke);
        assert_eq!(netlist.value("C1").unwrap(), 1e-12);
        netlist.check().unwrap();
    }

    #[test]
    fn garbled_lines_fail() {
        for text in [
            "R1 a 0",
            "R1 a 0 5q",
            "X1 a 0 5",
            "VG g 0 pwl_deg 0 1 20",
            "V1 a b 1",
        ] {
            assert!(
                matches!(Netlist::parse(text), Err(SizingError::Network(_))),
                "{text}"
            );
        }
    }

    #[test]
    fn node_reached_only_by_a_capacitor_floats() {
        let netlist =
            Netlist::parse("V1 vdd 0 1\nLF vdd d 1n\nS1 d 0 switch\nC1 d x 1p\nC2 x 0 1p\n")
                .unwrap();
        assert_eq!(netlist.check(), Err(SizingError::FloatingNode("x".into())));
    }

    #[test]
    fn one_switch_exactly() {
        let none = Netlist::parse("V1 vdd 0 1\nR1 vdd 0 1\n").unwrap();
        assert!(matches!(none.check(), Err(SizingError::Network(_))));
        let two = Netlist::parse("V1 vdd 0 1\nR1 vdd d 1\nS1 d 0 switch\nS2 d 0 switch\n").unwrap();
        assert!(matches!(two.check(), Err(SizingError::Network(_))));
    }

    #[test]
    fn pwl_wraps_over_the_period() {
        let points = [(0.0, 0.0), (20.0, 3.0), (180.0, 3.0), (200.0, 0.0)];
        assert_eq!(pwl_at(&points, 10.0), 1.5);
        assert_eq!(pwl_at(&points, 190.0), 1.5);
        assert_eq!(pwl_at(&points, 300.0), 0.0);
        let shifted = [(90.0, 1.0), (270.0, 3.0)];
        assert_eq!(pwl_at(&shifted, 0.0), 2.0);
        assert_eq!(pwl_at(&shifted, 360.0), 2.0);
        assert!((Wave::Pwl(points.to_vec()).mean() - 3.0 * 180.0 / 360.0).abs() < 1e-12);
    }

    #[test]
    fn negative_or_nan_values_fail() {
        let mut netlist = Netlist::parse("V1 vdd 0 1\nR1 vdd d 1\nS1 d 0 switch\n").unwrap();
        netlist.set_value("R1", -1.0).unwrap();
        assert!(matches!(
            netlist.check(),
            Err(SizingError::OutOfRange { .. })
        ));
        netlist.set_value("R1", f64::NAN).unwrap();
        assert!(matches!(
            netlist.check(),
            Err(SizingError::NotFinite { .. })
        ));
    }
}
