use std::f64::consts::PI;

use crate::error::{finite, in_range, positive, Result};
use crate::netlist::{Netlist, Wave};
use crate::steady::Analysis;
use crate::switch::Conductance;

pub const LOAD: &str = "RL";
pub const SUPPLY: &str = "VDD";
pub const SWITCH: &str = "S1";
pub const SHUNT: &str = "CS";
pub const SERIES: &str = "LS";
pub const FEED: &str = "LF";

/// Frequency, load resistance and supply of a design.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Design {
    pub frequency: f64,
    pub load: f64,
    pub supply: f64,
}

impl Design {
    pub fn check(&self) -> Result<()> {
        positive("frequency", self.frequency)?;
        positive("load resistance", self.load)?;
        positive("supply", self.supply)?;
        Ok(())
    }

    pub fn omega(&self) -> f64 {
        2.0 * PI * self.frequency
    }

    /// Henries of a per-unit inductance wL/R.
    pub fn henries(&self, per_unit: f64) -> f64 {
        per_unit * self.load / self.omega()
    }

    /// Farads of a per-unit capacitance wCR.
    pub fn farads(&self, per_unit: f64) -> f64 {
        per_unit / (self.omega() * self.load)
    }
}

pub fn check_q(q: f64) -> Result<f64> {
    in_range("loaded Q", q, 0.5, 1e6, false, "0.5 to 10^6")
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Feed {
    Choke,
    /// a finite dc feed, per unit as wL/R
    Inductance(f64),
}

/// The loading networks of Table 1 and the shunt-capacitance network with a finite feed.
/// The free values are c = wCR of the shunt capacitance and l = wL/R of the inductance
/// that Table 1 gives for the network.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Network {
    /// shunt C and series L into R, with the load returned to the supply
    LType,
    /// shunt C, the excess inductance l in series with the filter L0 C0 of loaded Q
    LTypeFilter { q: f64, feed: Feed },
    /// shunt C, the parallel inductance l from the supply (the dc feed) and the filter
    ParallelFilter { q: f64 },
}

impl Network {
    pub fn name(&self) -> &'static str {
        match self {
            Network::LType => "L-type",
            Network::LTypeFilter {
                feed: Feed::Choke, ..
            } => "L-type with filter",
            Network::LTypeFilter { .. } => "shunt capacitance with a finite dc feed",
            Network::ParallelFilter { .. } => "parallel with filter",
        }
    }

    pub fn check(&self) -> Result<()> {
        match *self {
            Network::LType => Ok(()),
            Network::LTypeFilter { q, feed } => {
                check_q(q)?;
                if let Feed::Inductance(l) = feed {
                    positive("dc feed", l)?;
                }
                Ok(())
            }
            Network::ParallelFilter { q } => check_q(q).map(|_| ()),
        }
    }

    pub fn netlist(&self, design: &Design, c: f64, l: f64) -> Result<Netlist> {
        design.check()?;
        self.check()?;
        positive("shunt capacitance c", c)?;
        positive("inductance l", l)?;
        let mut netlist = Netlist::new();
        netlist
            .source(SUPPLY, "vdd", Wave::Dc(design.supply))
            .switch(SWITCH, "d", "0")
            .capacitor(SHUNT, "d", "0", design.farads(c));
        match *self {
            Network::LType => {
                netlist
                    .choke(FEED, "vdd", "d")
                    .inductor(SERIES, "d", "x", design.henries(l))
                    .resistor(LOAD, "x", "vdd", design.load);
            }
            Network::LTypeFilter { q, feed } => {
                match feed {
                    Feed::Choke => netlist.choke(FEED, "vdd", "d"),
                    Feed::Inductance(feed) => {
                        netlist.inductor(FEED, "vdd", "d", design.henries(feed))
                    }
                };
                // the excess and the filter inductance are one element, so that no node
                // joins two inductors alone
                netlist
                    .inductor(SERIES, "d", "x", design.henries(q + l))
                    .capacitor("C0", "x", "o", design.farads(1.0 / q))
                    .resistor(LOAD, "o", "0", design.load);
            }
            Network::ParallelFilter { q } => {
                netlist
                    .inductor(FEED, "vdd", "d", design.henries(l))
                    .inductor(SERIES, "d", "x", design.henries(q))
                    .capacitor("C0", "x", "o", design.farads(1.0 / q))
                    .resistor(LOAD, "o", "0", design.load);
            }
        }
        Ok(netlist)
    }

    pub fn analysis(
        &self,
        design: &Design,
        conductance: &Conductance,
        c: f64,
        l: f64,
    ) -> Result<Analysis> {
        Ok(Analysis {
            netlist: self.netlist(design, c, l)?,
            conductance: conductance.clone(),
            frequency: design.frequency,
            load: LOAD.into(),
            supply: SUPPLY.into(),
        })
    }
}

/// The lumped view of one spiral: its inductance and series resistance, and at each end
/// a capacitance to substrate in series with a substrate resistance.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spiral {
    pub inductance: f64,
    pub resistance: f64,
    pub substrate_capacitance: f64,
    pub substrate_resistance: f64,
}

impl Spiral {
    fn check(&self, name: &str) -> Result<()> {
        positive(&format!("{name} inductance"), self.inductance)?;
        positive(&format!("{name} resistance"), self.resistance)?;
        positive(
            &format!("{name} substrate capacitance"),
            self.substrate_capacitance,
        )?;
        positive(
            &format!("{name} substrate resistance"),
            self.substrate_resistance,
        )?;
        Ok(())
    }

    /// `a` is the end the inductance starts from, `b` the end after the series resistance.
    fn stamp(&self, netlist: &mut Netlist, name: &str, a: &str, b: &str) {
        let inner = format!("{}_mid", name.to_lowercase());
        netlist
            .inductor(&format!("L{name}"), a, &inner, self.inductance)
            .resistor(&format!("R{name}"), &inner, b, self.resistance);
        for (end, node) in [("A", a), ("B", b)] {
            let substrate = format!("{}_sub_{}", name.to_lowercase(), end.to_lowercase());
            netlist
                .capacitor(
                    &format!("C{name}{end}"),
                    node,
                    &substrate,
                    self.substrate_capacitance,
                )
                .resistor(
                    &format!("R{name}{end}"),
                    &substrate,
                    "0",
                    self.substrate_resistance,
                );
        }
    }
}

/// A supply pin's bypass: one part of the array straight to ground, the other in series
/// with a damping resistor.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bypass {
    pub direct: f64,
    pub damped: f64,
    pub damping: f64,
}

/// The Class E stage: the switch with its output and gate-drain capacitance, the shunt
/// MIM array, the dc-feed and series spirals with both ends as nodes, the filter
/// capacitor C0, the VDRAIN bypass and the supply's source impedance. The free values
/// are the MIM capacitance and the excess inductance of the series spiral, in farads and
/// henries.
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub design: Design,
    pub q: f64,
    pub switch_capacitance: f64,
    pub gate_drain_capacitance: f64,
    /// the gate waveform (degrees, volts) that drives the gate-drain capacitance
    pub gate: Vec<(f64, f64)>,
    pub feed: Spiral,
    /// the series spiral, whose inductance is set to the filter inductance plus the free
    /// excess and is not read
    pub series: Spiral,
    pub supply_inductance: f64,
    pub supply_resistance: f64,
    pub bypass: Bypass,
    /// every MIM of the network (the shunt array, C0 and both bypass parts) at this many
    /// times its drawn value, the kit's cap corner
    pub mim_scale: f64,
}

pub const MIM_SCALE_RANGE: (f64, f64) = (0.5, 1.5);

pub const MIM: &str = "CMIM";
pub const SERIES_SPIRAL: &str = "LSER";

impl Stage {
    pub fn check(&self) -> Result<()> {
        self.design.check()?;
        check_q(self.q)?;
        crate::error::in_range(
            "switch output capacitance",
            self.switch_capacitance,
            0.0,
            f64::INFINITY,
            false,
            "at least 0",
        )?;
        crate::error::in_range(
            "gate-drain capacitance",
            self.gate_drain_capacitance,
            0.0,
            f64::INFINITY,
            false,
            "at least 0",
        )?;
        if self.gate_drain_capacitance.is_infinite() || self.switch_capacitance.is_infinite() {
            return Err(crate::SizingError::NotFinite {
                name: "stage capacitance".into(),
                value: f64::INFINITY,
            });
        }
        self.feed.check("dc-feed spiral")?;
        Spiral {
            inductance: 1.0,
            ..self.series
        }
        .check("series spiral")?;
        positive("supply inductance", self.supply_inductance)?;
        positive("supply resistance", self.supply_resistance)?;
        positive("bypass capacitance", self.bypass.direct)?;
        positive("damped bypass capacitance", self.bypass.damped)?;
        positive("bypass damping resistance", self.bypass.damping)?;
        in_range(
            "MIM scale",
            self.mim_scale,
            MIM_SCALE_RANGE.0,
            MIM_SCALE_RANGE.1,
            false,
            "0.5 to 1.5",
        )?;
        Ok(())
    }

    /// The filter inductance Q R / w and capacitance 1 / (w R Q), tuned to the frequency.
    pub fn filter(&self) -> (f64, f64) {
        (
            self.design.henries(self.q),
            self.design.farads(1.0 / self.q),
        )
    }

    /// The network with the drawn MIM capacitance `mim` and the excess inductance `excess`
    /// of the series spiral. A fixed evaluation may give a negative excess, down to minus the
    /// filter inductance, for a series spiral below its filter inductance.
    pub fn netlist(&self, mim: f64, excess: f64) -> Result<Netlist> {
        self.check()?;
        positive("MIM capacitance", mim)?;
        let (filter_inductance, filter_capacitance) = self.filter();
        in_range(
            "excess inductance",
            excess,
            -filter_inductance,
            f64::INFINITY,
            true,
            "above minus the filter inductance Q R / w",
        )?;
        finite("excess inductance", excess)?;
        let scale = self.mim_scale;
        let mut netlist = Netlist::new();
        netlist
            .source(SUPPLY, "vdd", Wave::Dc(self.design.supply))
            .inductor("LVDD", "vdd", "vdd_wire", self.supply_inductance)
            .resistor("RVDD", "vdd_wire", "vdrain", self.supply_resistance)
            .capacitor("CBYP", "vdrain", "0", scale * self.bypass.direct)
            .capacitor(
                "CBYPD",
                "vdrain",
                "bypass_damped",
                scale * self.bypass.damped,
            )
            .resistor("RBYPD", "bypass_damped", "0", self.bypass.damping);
        self.feed.stamp(&mut netlist, "FEED", "vdrain", "d");
        netlist
            .switch(SWITCH, "d", "0")
            .capacitor(MIM, "d", "0", scale * mim);
        if self.switch_capacitance > 0.0 {
            netlist.capacitor("CSW", "d", "0", self.switch_capacitance);
        }
        if self.gate_drain_capacitance > 0.0 {
            netlist
                .source("VGATE", "gate", Wave::Pwl(self.gate.clone()))
                .capacitor("CGD", "gate", "d", self.gate_drain_capacitance);
        }
        let series = Spiral {
            inductance: filter_inductance + excess,
            ..self.series
        };
        series.stamp(&mut netlist, "SER", "d", "far");
        netlist
            .capacitor("C0", "far", "o", scale * filter_capacitance)
            .resistor(LOAD, "o", "0", self.design.load);
        Ok(netlist)
    }

    pub fn analysis(&self, conductance: &Conductance, mim: f64, excess: f64) -> Result<Analysis> {
        Ok(Analysis {
            netlist: self.netlist(mim, excess)?,
            conductance: conductance.clone(),
            frequency: self.design.frequency,
            load: LOAD.into(),
            supply: SUPPLY.into(),
        })
    }
}

impl Network {
    /// A starting point for Newton: the article's infinite-Q solution for the networks with
    /// a filter, and fixed values near the 50 % solution for the others.
    pub fn initial(&self, duty_deg: f64) -> [f64; 2] {
        match self {
            Network::LType => [0.2, 1.8],
            Network::LTypeFilter { .. } => {
                let (c, l) = crate::article::high_q_filter(duty_deg.to_radians());
                [c, l]
            }
            Network::ParallelFilter { .. } => [0.68, 0.73],
        }
    }

    /// Sizes c and l for zero voltage and zero slope at turn-on.
    pub fn size(
        &self,
        design: &Design,
        switch: &crate::switch::SimpleSwitch,
    ) -> Result<crate::sizing::SizedNetwork> {
        let conductance = switch.conductance()?;
        let family = |free: [f64; 2]| self.analysis(design, &conductance, free[0], free[1]);
        crate::sizing::size(&family, self.initial(switch.duty_deg))
    }
}
