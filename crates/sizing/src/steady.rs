use std::collections::BTreeMap;
use std::f64::consts::PI;

use nalgebra::{DMatrix, DVector, RowDVector, SymmetricEigen};

use crate::error::{positive, Result, SizingError};
use crate::expm::{exp_and_integral, exp_balanced};
use crate::netlist::{Kind, Netlist, Wave, GROUND};
use crate::switch::Conductance;

const TWO_PI: f64 = 2.0 * PI;

/// Largest angle over which a changing conductance is held constant, in degrees. The
/// conductance of each step is its value at the step's midpoint.
pub const RAMP_STEP_DEG: f64 = 0.25;

/// Quadrature points per period for losses, harmonics and peaks.
pub const QUADRATURE_POINTS: usize = 8192;

/// What to solve: a network, its switch's conductance over the period, and the frequency.
/// The load resistor's first node is its drain side, and the supply is a dc source.
#[derive(Debug, Clone)]
pub struct Analysis {
    pub netlist: Netlist,
    pub conductance: Conductance,
    pub frequency: f64,
    pub load: String,
    pub supply: String,
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Node {
    Ground,
    Unknown(usize),
    Known(usize),
}

/// One interval of constant conductance and constant source slopes, in its own
/// coordinates z = [y; u; i0; 1], where y holds the capacitor voltages and inductor
/// currents scaled to the square root of their stored energy.
struct Segment {
    start: f64,
    length: f64,
    /// infinite for the ideal switch, whose drain then leaves the unknowns
    conductance: f64,
    /// starts at a point of the tables rather than inside a ramp
    breakpoint: bool,
    differential: usize,
    generator: DMatrix<f64>,
    /// every unknown node voltage and inductor current from z
    output: DMatrix<f64>,
    switch_current: RowDVector<f64>,
    /// y from the charges and fluxes E x of the full network
    entry: DMatrix<f64>,
    map: DMatrix<f64>,
    integral: DMatrix<f64>,
}

/// The periodic steady state, in per-unit terms: voltages over the supply, currents times
/// the load resistance over the supply, time in radians of the period.
pub struct Steady {
    analysis: Analysis,
    base_ohms: f64,
    base_volts: f64,
    omega: f64,
    nodes: BTreeMap<String, Node>,
    unknown_count: usize,
    inductors: Vec<usize>,
    chokes: Vec<usize>,
    sources: Vec<usize>,
    /// each inductor's or choke's place among its kind, by element index
    slots: Vec<usize>,
    capacitance: DMatrix<f64>,
    segments: Vec<Segment>,
    /// z at the start of every segment, and at the end of the last one
    starts: Vec<DVector<f64>>,
    end: DVector<f64>,
    /// stored energy lost where the ideal switch shorts its drain, per period
    impulsive: f64,
}

/// Figures of one steady state, in SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub output_power: f64,
    pub drain_efficiency: f64,
    pub supply_power: f64,
    pub dc_current: f64,
    pub peak_switch_voltage: f64,
    pub peak_switch_current: f64,
    /// phase of the load current counted towards the switch, as I sin(wt + phase) with
    /// wt = 0 at turn-on
    pub output_phase_deg: f64,
    pub switch_voltage_at_turn_on: f64,
    /// dv/d(wt) of the switch just before turn-on, in volts per radian
    pub switch_slope_at_turn_on: f64,
    pub losses: BTreeMap<String, f64>,
    pub choke_currents: BTreeMap<String, f64>,
}

/// Waveforms at equal steps over one period, in SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct Waveforms {
    pub angle_deg: Vec<f64>,
    pub columns: Vec<(String, Vec<f64>)>,
}

impl Analysis {
    pub fn check(&self) -> Result<()> {
        positive("frequency", self.frequency)?;
        self.netlist.check()?;
        match self.netlist.element(&self.load).map(|e| &e.kind) {
            Some(Kind::Resistor(_)) => {}
            _ => {
                return Err(SizingError::Network(format!(
                    "the load {} is not a resistor of the network",
                    self.load
                )))
            }
        }
        match self.netlist.element(&self.supply).map(|e| &e.kind) {
            Some(Kind::Source(Wave::Dc(volts))) => {
                positive("supply", *volts)?;
            }
            _ => {
                return Err(SizingError::Network(format!(
                    "the supply {} is not a dc source of the network",
                    self.supply
                )))
            }
        }
        Ok(())
    }

    pub fn solve(&self) -> Result<Steady> {
        self.check()?;
        Steady::solve(self.clone())
    }
}

struct Stamps {
    capacitance: DMatrix<f64>,
    conductance: DMatrix<f64>,
    switch: DMatrix<f64>,
    source: DMatrix<f64>,
    switch_source: DMatrix<f64>,
    source_slope: DMatrix<f64>,
    choke: DMatrix<f64>,
}

fn stamp(matrix: &mut DMatrix<f64>, inputs: &mut DMatrix<f64>, a: Node, b: Node, value: f64) {
    if let Node::Unknown(i) = a {
        matrix[(i, i)] += value;
        match b {
            Node::Unknown(j) => matrix[(i, j)] -= value,
            Node::Known(k) => inputs[(i, k)] += value,
            Node::Ground => {}
        }
    }
    if let Node::Unknown(j) = b {
        matrix[(j, j)] += value;
        match a {
            Node::Unknown(i) => matrix[(j, i)] -= value,
            Node::Known(k) => inputs[(j, k)] += value,
            Node::Ground => {}
        }
    }
}

impl Steady {
    fn solve(analysis: Analysis) -> Result<Self> {
        let netlist = &analysis.netlist;
        let base_ohms = netlist.value(&analysis.load)?;
        let base_volts = match &netlist.element(&analysis.supply).unwrap().kind {
            Kind::Source(Wave::Dc(volts)) => *volts,
            _ => unreachable!(),
        };
        let omega = TWO_PI * analysis.frequency;

        // node numbering
        let mut nodes = BTreeMap::new();
        nodes.insert(GROUND.to_string(), Node::Ground);
        let mut sources = Vec::new();
        for (index, element) in netlist.elements.iter().enumerate() {
            if let Kind::Source(_) = element.kind {
                nodes.insert(element.a.clone(), Node::Known(sources.len()));
                sources.push(index);
            }
        }
        let mut unknown_count = 0;
        for element in &netlist.elements {
            for node in [&element.a, &element.b] {
                if !nodes.contains_key(node) {
                    nodes.insert(node.clone(), Node::Unknown(unknown_count));
                    unknown_count += 1;
                }
            }
        }
        let inductors: Vec<usize> = (0..netlist.elements.len())
            .filter(|&i| matches!(netlist.elements[i].kind, Kind::Inductor(_)))
            .collect();
        let chokes: Vec<usize> = (0..netlist.elements.len())
            .filter(|&i| netlist.elements[i].kind == Kind::Choke)
            .collect();
        let size = unknown_count + inductors.len();
        let known = sources.len();
        let mut slots = vec![0; netlist.elements.len()];
        for (m, &index) in inductors.iter().enumerate() {
            slots[index] = m;
        }
        for (m, &index) in chokes.iter().enumerate() {
            slots[index] = m;
        }

        // per-unit stamps: E x' + (A + g S) x = (B + g W) u + D u' + K i0
        let mut stamps = Stamps {
            capacitance: DMatrix::zeros(size, size),
            conductance: DMatrix::zeros(size, size),
            switch: DMatrix::zeros(size, size),
            source: DMatrix::zeros(size, known),
            switch_source: DMatrix::zeros(size, known),
            source_slope: DMatrix::zeros(size, known),
            choke: DMatrix::zeros(size, chokes.len()),
        };
        for element in &netlist.elements {
            let a = nodes[&element.a];
            let b = nodes[&element.b];
            match element.kind {
                Kind::Resistor(ohms) => stamp(
                    &mut stamps.conductance,
                    &mut stamps.source,
                    a,
                    b,
                    base_ohms / ohms,
                ),
                Kind::Capacitor(farads) => stamp(
                    &mut stamps.capacitance,
                    &mut stamps.source_slope,
                    a,
                    b,
                    omega * farads * base_ohms,
                ),
                Kind::Switch => stamp(&mut stamps.switch, &mut stamps.switch_source, a, b, 1.0),
                _ => {}
            }
        }
        for (m, &index) in inductors.iter().enumerate() {
            let element = &netlist.elements[index];
            let row = unknown_count + m;
            let Kind::Inductor(henries) = element.kind else {
                unreachable!()
            };
            stamps.capacitance[(row, row)] = omega * henries / base_ohms;
            for (node, sign) in [(nodes[&element.a], 1.0), (nodes[&element.b], -1.0)] {
                match node {
                    Node::Unknown(i) => {
                        stamps.conductance[(i, row)] += sign;
                        stamps.conductance[(row, i)] -= sign;
                    }
                    Node::Known(k) => stamps.source[(row, k)] += sign,
                    Node::Ground => {}
                }
            }
        }
        for (m, &index) in chokes.iter().enumerate() {
            let element = &netlist.elements[index];
            if let Node::Unknown(i) = nodes[&element.a] {
                stamps.choke[(i, m)] -= 1.0;
            }
            if let Node::Unknown(j) = nodes[&element.b] {
                stamps.choke[(j, m)] += 1.0;
            }
        }

        let switch = netlist.switch_element()?;
        let drain = match (nodes[&switch.a], nodes[&switch.b]) {
            (Node::Unknown(d), Node::Ground) => Some(d),
            _ => None,
        };
        let layout = Layout {
            sources: &sources,
            base_volts,
            drain,
            switch_drain: nodes[&switch.a],
            switch_source: nodes[&switch.b],
        };
        let segments = build_segments(&analysis, &stamps, &layout)?;

        let mut steady = Steady {
            analysis,
            base_ohms,
            base_volts,
            omega,
            nodes,
            unknown_count,
            inductors,
            chokes,
            sources,
            slots,
            capacitance: stamps.capacitance,
            segments,
            starts: Vec::new(),
            end: DVector::zeros(0),
            impulsive: 0.0,
        };
        steady.periodic_state()?;
        Ok(steady)
    }

    fn tail(&self) -> usize {
        self.sources.len() + self.chokes.len() + 1
    }

    /// z at the start of segment `to` from z at the end of segment `from`: the charges
    /// and fluxes of every node the two segments keep are continuous.
    fn conversion(&self, from: usize, to: usize) -> DMatrix<f64> {
        let (a, b) = (&self.segments[from], &self.segments[to]);
        let tail = self.tail();
        let rows = b.differential + tail;
        let columns = a.differential + tail;
        let mut matrix = DMatrix::<f64>::zeros(rows, columns);
        let differential = &b.entry * &self.capacitance * &a.output;
        matrix
            .view_mut((0, 0), (b.differential, columns))
            .copy_from(&differential);
        for k in 0..tail {
            matrix[(b.differential + k, a.differential + k)] = 1.0;
        }
        matrix
    }

    /// Solves y(2 pi) = y(0) together with a zero mean voltage across every choke.
    fn periodic_state(&mut self) -> Result<()> {
        let count = self.segments.len();
        let tail = self.tail();
        let first = self.segments[0].differential;
        let size = first + tail;
        let nk = self.sources.len();
        let nc = self.chokes.len();
        let outputs = self.unknown_count + self.inductors.len();
        let mut product = DMatrix::<f64>::identity(size, size);
        let mut products = Vec::with_capacity(count);
        let mut mean_output = DMatrix::<f64>::zeros(outputs, size);
        let mut mean_tail = DMatrix::<f64>::zeros(tail, size);
        let conversions: Vec<DMatrix<f64>> = (0..count)
            .map(|k| self.conversion(k, (k + 1) % count))
            .collect();
        for (k, segment) in self.segments.iter().enumerate() {
            let integral = &segment.integral * &product;
            mean_output += &segment.output * &integral;
            mean_tail += integral.rows(segment.differential, tail);
            products.push(product.clone());
            product = &conversions[k] * (&segment.map * &product);
        }
        mean_output /= TWO_PI;
        mean_tail /= TWO_PI;

        // unknowns: y(0) and the choke currents; the sources' start values and the unit
        // state are fixed
        let unknowns = first + nc;
        let mut system = DMatrix::<f64>::zeros(unknowns, unknowns);
        let mut rhs = DVector::<f64>::zeros(unknowns);
        let mut fixed = DVector::<f64>::zeros(size);
        for (k, &index) in self.sources.iter().enumerate() {
            let Kind::Source(wave) = &self.analysis.netlist.elements[index].kind else {
                unreachable!()
            };
            fixed[first + k] = wave.at(0.0) / self.base_volts;
        }
        fixed[size - 1] = 1.0;
        let column_of = |j: usize| {
            if j < first {
                j
            } else {
                first + nk + (j - first)
            }
        };
        for row in 0..first {
            for j in 0..unknowns {
                system[(row, j)] = product[(row, column_of(j))];
            }
            system[(row, row)] -= 1.0;
            rhs[row] = -(product.row(row) * &fixed)[0];
        }
        for (m, &index) in self.chokes.iter().enumerate() {
            let element = &self.analysis.netlist.elements[index];
            let across = self.mean_row(&mean_output, &mean_tail, &element.a)
                - self.mean_row(&mean_output, &mean_tail, &element.b);
            for j in 0..unknowns {
                system[(first + m, j)] = across[column_of(j)];
            }
            rhs[first + m] = -(&across * &fixed)[0];
        }
        if unknowns > 0 {
            let svd = system.clone().svd(false, false);
            let largest = svd.singular_values.max();
            let smallest = svd.singular_values.min();
            if !(smallest > 1e-13 * largest) {
                return Err(SizingError::Singular(format!(
                    "the one-period map leaves the steady state undetermined (condition {:.1e})",
                    largest / smallest
                )));
            }
        }
        let solution = system
            .clone()
            .full_piv_lu()
            .solve(&rhs)
            .ok_or_else(|| SizingError::Singular("the one-period map".into()))?;
        let mut start = fixed;
        for j in 0..unknowns {
            start[column_of(j)] = solution[j];
        }
        self.starts = products.iter().map(|p| p * &start).collect();
        let last = count - 1;
        self.end = &self.segments[last].map * &self.starts[last];

        // Where the ideal switch shorts its drain, charge is conserved at every other node,
        // and the stored energy lost is half the energy norm of the jump in x. Taking it
        // this way rather than as a difference of stored energies keeps it at or above zero.
        let mut impulsive = 0.0;
        for k in 0..count {
            let next = (k + 1) % count;
            let before = if k + 1 < count {
                &self.segments[k].map * &self.starts[k]
            } else {
                self.end.clone()
            };
            let after = &conversions[k] * &before;
            let jump = &self.segments[k].output * &before - &self.segments[next].output * &after;
            impulsive += 0.5 * (jump.transpose() * &self.capacitance * &jump)[0];
        }
        self.impulsive = impulsive;
        Ok(())
    }

    fn mean_row(
        &self,
        mean_output: &DMatrix<f64>,
        mean_tail: &DMatrix<f64>,
        node: &str,
    ) -> RowDVector<f64> {
        match self.nodes[node] {
            Node::Ground => RowDVector::zeros(mean_output.ncols()),
            Node::Unknown(i) => mean_output.row(i).into_owned(),
            Node::Known(k) => mean_tail.row(k).into_owned(),
        }
    }

    fn node_row(&self, segment: &Segment, node: &str) -> RowDVector<f64> {
        node_row(segment, self.nodes[node])
    }

    fn switch_nodes(&self) -> (String, String) {
        let element = self.analysis.netlist.switch_element().unwrap();
        (element.a.clone(), element.b.clone())
    }

    /// Per-unit switch voltage and its slope just before turn-on, the residual of sizing.
    pub fn turn_on(&self) -> (f64, f64) {
        let last = self.segments.last().unwrap();
        let (drain, source) = self.switch_nodes();
        let row = self.node_row(last, &drain) - self.node_row(last, &source);
        let voltage = (&row * &self.end)[0];
        let slope = (&row * &last.generator * &self.end)[0];
        (voltage, slope)
    }

    /// Probes of every element at one point of a segment, in per-unit terms.
    fn probe(&self, segment: &Segment, state: &DVector<f64>) -> Probe {
        let unknown = &segment.output * state;
        let voltage = |node: &str| match self.nodes[node] {
            Node::Ground => 0.0,
            Node::Unknown(i) => unknown[i],
            Node::Known(k) => state[segment.differential + k],
        };
        let mut resistor_power = Vec::new();
        let mut load_current = 0.0;
        let mut supply_current = 0.0;
        let mut switch_voltage = 0.0;
        let mut switch_current = 0.0;
        let supply_node = &self
            .analysis
            .netlist
            .element(&self.analysis.supply)
            .unwrap()
            .a;
        let choke_base = segment.differential + self.sources.len();
        for (index, element) in self.analysis.netlist.elements.iter().enumerate() {
            let across = voltage(&element.a) - voltage(&element.b);
            let current = match element.kind {
                Kind::Resistor(ohms) => {
                    let current = across * self.base_ohms / ohms;
                    resistor_power.push(across * current);
                    if element.name == self.analysis.load {
                        load_current = current;
                    }
                    current
                }
                Kind::Switch => {
                    switch_voltage = across;
                    switch_current = (&segment.switch_current * state)[0];
                    switch_current
                }
                Kind::Inductor(_) => unknown[self.unknown_count + self.slots[index]],
                Kind::Choke => state[choke_base + self.slots[index]],
                // capacitor currents average to zero over a period
                Kind::Capacitor(_) | Kind::Source(_) => 0.0,
            };
            if &element.a == supply_node {
                supply_current += current;
            } else if &element.b == supply_node {
                supply_current -= current;
            }
        }
        Probe {
            resistor_power,
            load_current,
            supply_current,
            switch_voltage,
            switch_current,
        }
    }

    /// Points of a segment with Simpson weights: steps doubling from a short first step
    /// after a table point, where a stiff transient can start, then equal steps.
    fn quadrature(&self, segment: &Segment) -> Vec<(f64, f64)> {
        let uniform = TWO_PI / QUADRATURE_POINTS as f64;
        let mut steps = Vec::new();
        let mut covered = 0.0;
        if segment.breakpoint {
            let norm = segment.generator.abs().max().max(1.0);
            let mut step = (1e-3 / norm).min(uniform);
            while step < uniform && covered + 2.0 * step < segment.length {
                steps.push(step);
                steps.push(step);
                covered += 2.0 * step;
                step *= 2.0;
            }
        }
        let rest = segment.length - covered;
        let mut count = (rest / uniform).ceil() as usize;
        count = count.max(2);
        count += count % 2;
        steps.extend(std::iter::repeat_n(rest / count as f64, count));
        let mut points = vec![(0.0, 0.0)];
        let mut offset = 0.0;
        for pair in steps.chunks(2) {
            let h = pair[0];
            points.last_mut().unwrap().1 += h / 3.0;
            points.push((offset + h, 4.0 * h / 3.0));
            points.push((offset + 2.0 * h, h / 3.0));
            offset += 2.0 * h;
        }
        points
    }

    pub fn figures(&self) -> Figures {
        let resistors: Vec<&str> = self
            .analysis
            .netlist
            .elements
            .iter()
            .filter(|e| matches!(e.kind, Kind::Resistor(_)))
            .map(|e| e.name.as_str())
            .collect();
        let mut resistor_energy = vec![0.0; resistors.len()];
        let mut switch_energy = self.impulsive;
        let mut supply_charge = 0.0;
        let (mut cosine, mut sine) = (0.0, 0.0);
        let mut peak_voltage = f64::NEG_INFINITY;
        let mut peak_current = f64::NEG_INFINITY;
        for (segment, start) in self.segments.iter().zip(&self.starts) {
            let mut cache: Vec<(f64, DMatrix<f64>)> = Vec::new();
            let mut state = start.clone();
            let mut previous = 0.0;
            for (offset, weight) in self.quadrature(segment) {
                let step = offset - previous;
                if step > 0.0 {
                    let found = cache.iter().position(|(h, _)| *h == step);
                    let index = match found {
                        Some(index) => index,
                        None => {
                            cache.push((step, exp_balanced(&segment.generator, step)));
                            cache.len() - 1
                        }
                    };
                    state = &cache[index].1 * &state;
                }
                previous = offset;
                let probe = self.probe(segment, &state);
                let angle = segment.start + offset;
                for (energy, power) in resistor_energy.iter_mut().zip(&probe.resistor_power) {
                    *energy += weight * power;
                }
                if segment.conductance.is_finite() {
                    switch_energy += weight * probe.switch_voltage * probe.switch_current;
                }
                supply_charge += weight * probe.supply_current;
                // load current counted towards the switch
                cosine -= weight * probe.load_current * angle.cos();
                sine -= weight * probe.load_current * angle.sin();
                peak_voltage = peak_voltage.max(probe.switch_voltage);
                peak_current = peak_current.max(probe.switch_current);
            }
        }
        let power_base = self.base_volts * self.base_volts / self.base_ohms;
        let current_base = self.base_volts / self.base_ohms;
        let (cosine, sine) = (cosine / PI, sine / PI);
        let amplitude_squared = cosine * cosine + sine * sine;
        let output_power = 0.5 * amplitude_squared * power_base;
        let supply_power = supply_charge / TWO_PI * power_base;
        let mut losses = BTreeMap::new();
        for (name, energy) in resistors.iter().zip(&resistor_energy) {
            losses.insert(name.to_string(), energy / TWO_PI * power_base);
        }
        let switch_name = self.analysis.netlist.switch_element().unwrap().name.clone();
        losses.insert(switch_name, switch_energy / TWO_PI * power_base);
        let mut choke_currents = BTreeMap::new();
        let first = &self.starts[0];
        let choke_base = self.segments[0].differential + self.sources.len();
        for (m, &index) in self.chokes.iter().enumerate() {
            choke_currents.insert(
                self.analysis.netlist.elements[index].name.clone(),
                first[choke_base + m] * current_base,
            );
        }
        let (voltage, slope) = self.turn_on();
        Figures {
            output_power,
            drain_efficiency: output_power / supply_power,
            supply_power,
            dc_current: supply_charge / TWO_PI * current_base,
            peak_switch_voltage: peak_voltage * self.base_volts,
            peak_switch_current: peak_current * current_base,
            output_phase_deg: cosine.atan2(sine).to_degrees(),
            switch_voltage_at_turn_on: voltage * self.base_volts,
            switch_slope_at_turn_on: slope * self.base_volts,
            losses,
            choke_currents,
        }
    }

    /// Node voltages, inductor currents, the switch current and the load current at
    /// `count` equal steps from turn-on.
    pub fn waveforms(&self, count: usize) -> Waveforms {
        let netlist = &self.analysis.netlist;
        let current_base = self.base_volts / self.base_ohms;
        let mut names: Vec<String> = self
            .nodes
            .iter()
            .filter(|(_, node)| matches!(node, Node::Unknown(_)))
            .map(|(name, _)| format!("v({name})"))
            .collect();
        for &index in &self.inductors {
            names.push(format!("i({})", netlist.elements[index].name));
        }
        let switch = netlist.switch_element().unwrap().name.clone();
        names.push(format!("i({switch})"));
        names.push(format!("i({})", self.analysis.load));
        let mut columns: Vec<(String, Vec<f64>)> = names
            .into_iter()
            .map(|n| (n, Vec::with_capacity(count)))
            .collect();
        let mut angles = Vec::with_capacity(count);
        for step in 0..count {
            let angle = TWO_PI * step as f64 / count as f64;
            let k = self
                .segments
                .iter()
                .rposition(|s| s.start <= angle)
                .unwrap_or(0);
            let segment = &self.segments[k];
            let state = exp_balanced(&segment.generator, angle - segment.start) * &self.starts[k];
            let unknown = &segment.output * &state;
            let probe = self.probe(segment, &state);
            let mut column = 0;
            for node in self.nodes.values() {
                if let Node::Unknown(i) = node {
                    columns[column].1.push(unknown[*i] * self.base_volts);
                    column += 1;
                }
            }
            for m in 0..self.inductors.len() {
                columns[column]
                    .1
                    .push(unknown[self.unknown_count + m] * current_base);
                column += 1;
            }
            columns[column].1.push(probe.switch_current * current_base);
            columns[column + 1]
                .1
                .push(probe.load_current * current_base);
            angles.push(angle.to_degrees());
        }
        Waveforms {
            angle_deg: angles,
            columns,
        }
    }

    pub fn analysis(&self) -> &Analysis {
        &self.analysis
    }

    pub fn omega(&self) -> f64 {
        self.omega
    }
}

fn node_row(segment: &Segment, node: Node) -> RowDVector<f64> {
    let mut row = RowDVector::zeros(segment.generator.ncols());
    match node {
        Node::Ground => {}
        Node::Unknown(i) => row.copy_from(&segment.output.row(i)),
        Node::Known(k) => row[segment.differential + k] = 1.0,
    }
    row
}

struct Probe {
    resistor_power: Vec<f64>,
    load_current: f64,
    supply_current: f64,
    switch_voltage: f64,
    switch_current: f64,
}

struct Layout<'a> {
    sources: &'a [usize],
    base_volts: f64,
    /// the switch drain's index, where its source is ground
    drain: Option<usize>,
    switch_drain: Node,
    switch_source: Node,
}

/// Coordinates x = T y in which E becomes diag(I, 0): capacitor voltages and inductor
/// currents scaled to the square root of their stored energy, then the algebraic rest.
fn reduction(capacitance: &DMatrix<f64>) -> Result<(DMatrix<f64>, usize)> {
    let size = capacitance.nrows();
    let carrying: Vec<usize> = (0..size).filter(|&i| capacitance[(i, i)] > 0.0).collect();
    let mut differential_columns = Vec::new();
    let mut algebraic_columns = Vec::new();
    if !carrying.is_empty() {
        let n = carrying.len();
        let scale: Vec<f64> = carrying
            .iter()
            .map(|&i| capacitance[(i, i)].sqrt())
            .collect();
        let mut scaled = DMatrix::<f64>::zeros(n, n);
        for (r, &i) in carrying.iter().enumerate() {
            for (c, &j) in carrying.iter().enumerate() {
                scaled[(r, c)] = capacitance[(i, j)] / (scale[r] * scale[c]);
            }
        }
        let eigen = SymmetricEigen::new(scaled);
        let largest = eigen.eigenvalues.max();
        for k in 0..n {
            let mut column = DVector::<f64>::zeros(size);
            let lambda = eigen.eigenvalues[k];
            let differential = lambda > 1e-10 * largest;
            for (r, &i) in carrying.iter().enumerate() {
                let mut value = eigen.eigenvectors[(r, k)] / scale[r];
                if differential {
                    value /= lambda.sqrt();
                }
                column[i] = value;
            }
            if differential {
                differential_columns.push(column);
            } else {
                algebraic_columns.push(column);
            }
        }
    }
    for i in 0..size {
        if capacitance[(i, i)] == 0.0 {
            let mut column = DVector::<f64>::zeros(size);
            column[i] = 1.0;
            algebraic_columns.push(column);
        }
    }
    let differential = differential_columns.len();
    let columns: Vec<DVector<f64>> = differential_columns
        .into_iter()
        .chain(algebraic_columns)
        .collect();
    if columns.len() != size {
        return Err(SizingError::Singular("the capacitance matrix".into()));
    }
    Ok((DMatrix::from_columns(&columns), differential))
}

fn select(matrix: &DMatrix<f64>, rows: &[usize], columns: Option<&[usize]>) -> DMatrix<f64> {
    let width = columns.map_or(matrix.ncols(), <[usize]>::len);
    DMatrix::from_fn(rows.len(), width, |r, c| {
        let column = columns.map_or(c, |list| list[c]);
        matrix[(rows[r], column)]
    })
}

struct SegmentMatrices {
    differential: usize,
    generator: DMatrix<f64>,
    output: DMatrix<f64>,
    switch_current: RowDVector<f64>,
    entry: DMatrix<f64>,
}

/// The matrices of one segment, at conductance `g` (infinite for the ideal switch).
fn segment_matrices(
    stamps: &Stamps,
    layout: &Layout,
    g: f64,
    slopes: &[f64],
    start_deg: f64,
) -> Result<SegmentMatrices> {
    let size = stamps.capacitance.nrows();
    let nk = stamps.source.ncols();
    let nc = stamps.choke.ncols();
    let shorted = g.is_infinite();
    let keep: Vec<usize> = match (shorted, layout.drain) {
        (false, _) => (0..size).collect(),
        (true, Some(drain)) => (0..size).filter(|&i| i != drain).collect(),
        (true, None) => {
            return Err(SizingError::Network(
                "an ideal switch needs its drain on a node of its own and its source on ground"
                    .into(),
            ))
        }
    };
    let (a_full, b_full) = if shorted {
        (stamps.conductance.clone(), stamps.source.clone())
    } else {
        (
            &stamps.conductance + &stamps.switch * g,
            &stamps.source + &stamps.switch_source * g,
        )
    };
    let capacitance = select(&stamps.capacitance, &keep, Some(&keep));
    let (transform, n1) = reduction(&capacitance)?;
    let kept = keep.len();
    let n2 = kept - n1;
    let state = n1 + nk + nc + 1;
    let t_transpose = transform.transpose();
    let a_kept = select(&a_full, &keep, Some(&keep));
    let b_kept = select(&b_full, &keep, None);
    let d_kept = select(&stamps.source_slope, &keep, None);
    let i_kept = select(&stamps.choke, &keep, None);
    let ab = &t_transpose * &a_kept * &transform;
    let a12 = ab.view((0, n1), (n1, n2));
    let a21 = ab.view((n1, 0), (n2, n1));
    let a22 = ab.view((n1, n1), (n2, n2)).into_owned();
    let inverse = if n2 > 0 {
        let svd = a22.clone().svd(false, false);
        let largest = svd.singular_values.max();
        let smallest = svd.singular_values.min();
        if !(smallest > 1e-13 * largest) {
            return Err(SizingError::Singular(format!(
                "the resistive part of the network at {start_deg:.2} degrees (a node or a \
                 loop of inductors is not fixed by it)"
            )));
        }
        a22.try_inverse()
            .ok_or_else(|| SizingError::Singular("the resistive part".into()))?
    } else {
        DMatrix::zeros(0, 0)
    };

    // The algebraic part is eliminated through the right and left vectors P and L, so that
    // -L' A P is formed from vectors already free of it. The Schur complement
    // A11 - A12 A22^-1 A21 would leave a rounding residue of a large conductance as a loss
    // of a lossless state, which a filter of Q 10^6 cannot carry.
    let t1 = transform.columns(0, n1);
    let t2 = transform.columns(n1, n2);
    let right = t1 - &t2 * (&inverse * a21);
    let left = t1 - &t2 * (inverse.transpose() * a12.transpose());
    let left_transpose = left.transpose();
    let reduced = &left_transpose * &a_kept * &right;
    let gu = &left_transpose * &b_kept;
    let gd = &left_transpose * &d_kept;
    let gi = &left_transpose * &i_kept;
    let fu2 = t2.transpose() * &b_kept;
    let fd2 = t2.transpose() * &d_kept;
    let fi2 = t2.transpose() * &i_kept;
    let slope_vector = DVector::from_column_slice(slopes);

    let mut generator = DMatrix::<f64>::zeros(state, state);
    generator.view_mut((0, 0), (n1, n1)).copy_from(&(-reduced));
    generator.view_mut((0, n1), (n1, nk)).copy_from(&gu);
    generator.view_mut((0, n1 + nk), (n1, nc)).copy_from(&gi);
    let drive = &gd * &slope_vector;
    generator
        .view_mut((0, state - 1), (n1, 1))
        .copy_from(&drive);
    for k in 0..nk {
        generator[(n1 + k, state - 1)] = slopes[k];
    }

    // x = P y1 + T2 A22^-1 (Fu2 u + Fd2 u' + Fi2 i0)
    let mut kept_output = DMatrix::<f64>::zeros(kept, state);
    kept_output.view_mut((0, 0), (kept, n1)).copy_from(&right);
    kept_output
        .view_mut((0, n1), (kept, nk))
        .copy_from(&(&t2 * &inverse * &fu2));
    kept_output
        .view_mut((0, n1 + nk), (kept, nc))
        .copy_from(&(&t2 * &inverse * &fi2));
    let slope_term = &t2 * &inverse * &fd2 * &slope_vector;
    kept_output
        .view_mut((0, state - 1), (kept, 1))
        .copy_from(&slope_term);
    let mut output = DMatrix::<f64>::zeros(size, state);
    let mut entry = DMatrix::<f64>::zeros(n1, size);
    for (r, &i) in keep.iter().enumerate() {
        output.row_mut(i).copy_from(&kept_output.row(r));
        for d in 0..n1 {
            entry[(d, i)] = transform[(r, d)];
        }
    }

    // the switch current: g (vd - vs), or for the short the current the drain's
    // equation leaves over
    let unit = |index: usize| {
        let mut row = RowDVector::zeros(state);
        row[index] = 1.0;
        row
    };
    let row_of = |node: Node| match node {
        Node::Ground => RowDVector::zeros(state),
        Node::Unknown(i) => output.row(i).into_owned(),
        Node::Known(k) => unit(n1 + k),
    };
    let switch_current = if shorted {
        let d = layout.drain.unwrap();
        let derivative = &output * &generator;
        let mut row = stamps.capacitance.row(d) * &derivative + a_full.row(d) * &output;
        for k in 0..nk {
            row -= unit(n1 + k) * b_full[(d, k)];
            row -= unit(state - 1) * (stamps.source_slope[(d, k)] * slopes[k]);
        }
        for m in 0..nc {
            row -= unit(n1 + nk + m) * stamps.choke[(d, m)];
        }
        -row
    } else {
        (row_of(layout.switch_drain) - row_of(layout.switch_source)) * g
    };
    Ok(SegmentMatrices {
        differential: n1,
        generator,
        output,
        switch_current,
        entry,
    })
}

fn build_segments(analysis: &Analysis, stamps: &Stamps, layout: &Layout) -> Result<Vec<Segment>> {
    let netlist = &analysis.netlist;
    let base_ohms = netlist.value(&analysis.load)?;
    let waves: Vec<&Wave> = layout
        .sources
        .iter()
        .map(|&i| match &netlist.elements[i].kind {
            Kind::Source(wave) => wave,
            _ => unreachable!(),
        })
        .collect();

    // table points of the conductance and of every source, in degrees
    let mut corners: Vec<f64> = analysis.conductance.points.iter().map(|p| p.0).collect();
    for wave in &waves {
        if let Wave::Pwl(points) = wave {
            corners.extend(points.iter().map(|p| p.0));
        }
    }
    corners.push(0.0);
    corners.push(360.0);
    corners.sort_by(|a, b| a.partial_cmp(b).unwrap());
    corners.dedup();

    let mut segments = Vec::new();
    for pair in corners.windows(2) {
        let (from, to) = (pair[0], pair[1]);
        let quarter = analysis.conductance.at(from + 0.25 * (to - from));
        let three_quarters = analysis.conductance.at(from + 0.75 * (to - from));
        let steps = if quarter != three_quarters {
            ((to - from) / RAMP_STEP_DEG).ceil().max(1.0) as usize
        } else {
            1
        };
        let slopes: Vec<f64> = waves
            .iter()
            .map(|w| (w.at(to) - w.at(from)) / layout.base_volts / (to - from).to_radians())
            .collect();
        for step in 0..steps {
            let start = from + (to - from) * step as f64 / steps as f64;
            let end = from + (to - from) * (step + 1) as f64 / steps as f64;
            let siemens = analysis.conductance.at(0.5 * (start + end));
            let g = siemens * base_ohms;
            let matrices = segment_matrices(stamps, layout, g, &slopes, start)?;
            let length = (end - start).to_radians();
            let (map, integral) = exp_and_integral(&matrices.generator, length);
            segments.push(Segment {
                start: start.to_radians(),
                length,
                conductance: g,
                breakpoint: step == 0,
                differential: matrices.differential,
                generator: matrices.generator,
                output: matrices.output,
                switch_current: matrices.switch_current,
                entry: matrices.entry,
                map,
                integral,
            });
        }
    }
    Ok(segments)
}
