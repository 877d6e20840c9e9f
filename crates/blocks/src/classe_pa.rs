use pemrf_cells::spiral::Spiral;
use pemrf_cells::{CmimArray, RppdArray, Switch};
use pemrf_layout::{spice, Cell, Conductor, Direction, Instance, Library, Orientation};
use pemrf_layout::{Point, PortUse, Rect};
use pemrf_sg13g2::layers;

use crate::bypass::{self, Resonance, VDRAIN_Q_MAX};
use crate::error::BlockError;
use crate::record::{InverterChoice, Record, SizedSpiral};
use crate::solve;

pub const CELL: &str = "classe_pa";

/// The top cell's pins in their subcircuit order, with their direction and use.
pub const PORTS: [(&str, Direction, PortUse); 5] = [
    ("RFIN", Direction::Input, PortUse::Signal),
    ("RFOUT", Direction::Output, PortUse::Signal),
    ("VDRAIN", Direction::Input, PortUse::Power),
    ("VDRV", Direction::InOut, PortUse::Power),
    ("VSS", Direction::InOut, PortUse::Ground),
];

/// Largest difference, in percent, between a spiral's value in the record and the model's at
/// the drawn geometry.
pub const SPIRAL_TOLERANCE_PCT: f64 = 2.0;

/// One inverter of the driver: an sg13_hv_nmos and an sg13_hv_pmos Switch, each in its own
/// ring, the NMOS ring on VSS and the PMOS well ring on VDD.
#[derive(Clone, Debug, PartialEq)]
pub struct Inverter {
    pub nmos: Switch,
    pub pmos: Switch,
}

impl Inverter {
    pub fn new(choice: &InverterChoice, nmos_length: f64, pmos_length: f64) -> Self {
        Inverter {
            nmos: Switch::new(choice.nmos_finger_width, choice.nmos_fingers, nmos_length),
            pmos: Switch::pmos(choice.pmos_finger_width, choice.pmos_fingers, pmos_length),
        }
    }

    pub fn name(&self) -> String {
        let nm = |v: f64| (v * 1000.0).round() as i64;
        format!(
            "inverter_n{}_w{}_l{}_p{}_w{}_l{}",
            self.nmos.fingers,
            nm(self.nmos.finger_width),
            nm(self.nmos.length),
            self.pmos.fingers,
            nm(self.pmos.finger_width),
            nm(self.pmos.length)
        )
    }

    fn cell(&self) -> Cell {
        let mut cell = Cell::new(self.name());
        for (name, direction, usage) in [
            ("A", Direction::Input, PortUse::Signal),
            ("Y", Direction::Output, PortUse::Signal),
            ("VDD", Direction::InOut, PortUse::Power),
            ("VSS", Direction::InOut, PortUse::Ground),
        ] {
            schematic_port(&mut cell, name, layers::METAL1_C, direction, usage);
        }
        place(
            &mut cell,
            "MN",
            &self.nmos.name(),
            &[("D", "Y"), ("G", "A"), ("S", "VSS"), ("B", "VSS")],
        );
        place(
            &mut cell,
            "MP",
            &self.pmos.name(),
            &[("D", "Y"), ("G", "A"), ("S", "VDD"), ("B", "VDD")],
        );
        cell
    }
}

/// Every solved part of the block.
#[derive(Clone, Debug, PartialEq)]
pub struct Parts {
    pub switch: Switch,
    pub shunt: CmimArray,
    pub feed: Spiral,
    pub series: Spiral,
    pub filter: CmimArray,
    pub vdrain_direct: CmimArray,
    pub vdrain_damped: CmimArray,
    pub vdrain_damping: RppdArray,
    /// of the record's VDRAIN bypass with the supply's source impedance
    pub vdrain_resonance: Option<Resonance>,
    pub vdrv_direct: CmimArray,
    pub vdrv_damped: CmimArray,
    pub vdrv_damping: RppdArray,
    pub vdrv_gate: Switch,
    pub vdrv_gate_cells: u32,
    /// of the VDRV bypass, its gate cells a damped branch of their own, with the supply's
    /// source impedance of the VDRAIN side
    pub vdrv_resonance: Option<Resonance>,
    pub pull_down: RppdArray,
    pub driver_input: RppdArray,
    pub driver: Vec<Inverter>,
}

fn check_switch(part: &str, switch: &Switch) -> Result<(), BlockError> {
    switch
        .check_standalone()
        .map_err(|error| BlockError::Primitive {
            part: part.to_string(),
            error,
        })
}

/// The record's value against the model's, refused beyond SPIRAL_TOLERANCE_PCT.
fn agrees(part: &str, recorded: f64, model: f64) -> Result<(), BlockError> {
    let difference = 100.0 * (recorded / model - 1.0);
    if difference.abs() > SPIRAL_TOLERANCE_PCT {
        return Err(BlockError::Disagrees {
            part: part.to_string(),
            recorded,
            model,
            difference,
            tolerance: SPIRAL_TOLERANCE_PCT,
        });
    }
    Ok(())
}

/// The spiral's series resistance at the design frequency and, at each end, half the
/// capacitance of winding and underpass to the shield or substrate with the end's branch.
pub fn sized_values(part: &str, spiral: &Spiral) -> Result<SizedSpiral, BlockError> {
    let model = solve::spiral_model(part, spiral)?;
    Ok(SizedSpiral {
        inductance: model.inductance_design,
        resistance: model.resistance,
        substrate_capacitance: 0.5 * (model.oxide_capacitance + model.underpass_capacitance),
        substrate_resistance: model.end_resistance,
    })
}

/// The drawn spiral must carry the lumped values that the record was sized with.
pub fn check_spiral(part: &str, spiral: &Spiral, sized: &SizedSpiral) -> Result<(), BlockError> {
    let model = sized_values(part, spiral)?;
    agrees(
        &format!("{part} resistance"),
        sized.resistance,
        model.resistance,
    )?;
    agrees(
        &format!("{part} substrate capacitance"),
        sized.substrate_capacitance,
        model.substrate_capacitance,
    )?;
    agrees(
        &format!("{part} substrate resistance"),
        sized.substrate_resistance,
        model.substrate_resistance,
    )
}

impl Parts {
    pub fn solve(record: &Record) -> Result<Self, BlockError> {
        let block = &record.block;

        let choice = block.switch;
        let mut switch = Switch::new(choice.finger_width, choice.fingers, choice.length);
        switch.bus_width = choice.bus_width;
        check_switch("switch", &switch)?;

        let shunt = solve::cmim_array("shunt MIM", record.mim, block.shunt)?;
        let filter = solve::cmim_array("C0", record.filter_capacitance, block.filter)?;

        let feed = solve::spiral("feed spiral", record.feed.inductance, &block.feed)?;
        check_spiral("feed spiral", &feed, &record.feed)?;
        let series = solve::spiral("series spiral", record.series.inductance, &block.series)?;
        check_spiral("series spiral", &series, &record.series)?;

        let vdrain = &block.vdrain_bypass;
        let vdrain_direct =
            solve::cmim_array("VDRAIN bypass", record.bypass.direct, vdrain.direct)?;
        let vdrain_damped =
            solve::cmim_array("VDRAIN damped bypass", record.bypass.damped, vdrain.damped)?;
        let vdrain_damping = solve::rppd_array(
            "VDRAIN bypass damping",
            record.bypass.damping,
            vdrain.damping_width,
        )?;

        let supply = &record.bypass;
        let vdrain_resonance = bypass::resonance(
            supply.supply_inductance,
            supply.supply_resistance,
            supply.direct,
            &[(supply.damped, supply.damping)],
        );
        if let Some(found) = vdrain_resonance.filter(|r| r.q > VDRAIN_Q_MAX) {
            return Err(BlockError::Solve {
                part: "VDRAIN bypass".into(),
                reason: format!(
                    "its resonance with the supply's {:.3e} H and {} ohm has a Q of {:.4} at                      {:.1} MHz, above the {VDRAIN_Q_MAX} that keeps a VDRAIN edge from ringing",
                    supply.supply_inductance,
                    supply.supply_resistance,
                    found.q,
                    found.frequency * 1e-6
                ),
            });
        }

        let vdrv = &block.vdrv_bypass;
        let vdrv_direct = solve::cmim_array("VDRV bypass", vdrv.direct_f, vdrv.direct)?;
        let vdrv_damped = solve::cmim_array("VDRV damped bypass", vdrv.damped_f, vdrv.damped)?;
        let vdrv_damping =
            solve::rppd_array("VDRV bypass damping", vdrv.damping_ohm, vdrv.damping_width)?;
        let gate = vdrv.gate;
        let vdrv_gate = Switch::new(gate.finger_width, gate.fingers, gate.length);
        check_switch("VDRV bypass gate cell", &vdrv_gate)?;
        if gate.cells == 0 {
            return Err(BlockError::Solve {
                part: "VDRV bypass gate cells".into(),
                reason: "the count must be at least 1".into(),
            });
        }
        let positive = |value: f64| value.is_finite() && value > 0.0;
        if !positive(gate.cell_capacitance_f) || !positive(gate.cell_resistance_ohm) {
            return Err(BlockError::Solve {
                part: "VDRV bypass gate cells".into(),
                reason: "a cell's capacitance and resistance must be above 0".into(),
            });
        }

        // the kit's model gives every device its own gate resistance, so the cells in
        // parallel are a damped branch
        let cells = gate.cells as f64;
        let vdrv_resonance = bypass::resonance(
            supply.supply_inductance,
            supply.supply_resistance,
            vdrv.direct_f,
            &[
                (vdrv.damped_f, vdrv.damping_ohm),
                (
                    cells * gate.cell_capacitance_f,
                    gate.cell_resistance_ohm / cells,
                ),
            ],
        );

        let pull_down = solve::rppd_array(
            "RFIN pull-down",
            block.pull_down.resistance_ohm,
            block.pull_down.width,
        )?;

        let driver_input = solve::rppd_array(
            "driver input",
            block.driver.input.resistance_ohm,
            block.driver.input.width,
        )?;

        let stages = &block.driver.stages;
        if stages.is_empty() || !stages.len().is_multiple_of(2) {
            return Err(BlockError::Solve {
                part: "driver".into(),
                reason: format!(
                    "{} inverters would not drive GATE in phase with RFIN, so the count must be \
                     even and at least 2",
                    stages.len()
                ),
            });
        }
        let mut driver = Vec::with_capacity(stages.len());
        for (index, stage) in stages.iter().enumerate() {
            let inverter = Inverter::new(stage, block.driver.nmos_length, block.driver.pmos_length);
            let part = format!("driver inverter {}", index + 1);
            check_switch(&format!("{part} NMOS"), &inverter.nmos)?;
            check_switch(&format!("{part} PMOS"), &inverter.pmos)?;
            driver.push(inverter);
        }

        Ok(Parts {
            switch,
            shunt,
            feed,
            series,
            filter,
            vdrain_direct,
            vdrain_damped,
            vdrain_damping,
            vdrain_resonance,
            vdrv_direct,
            vdrv_damped,
            vdrv_damping,
            vdrv_gate,
            vdrv_gate_cells: gate.cells,
            vdrv_resonance,
            pull_down,
            driver_input,
            driver,
        })
    }
}

/// A port of a cell that has no layout yet.
fn schematic_port(
    cell: &mut Cell,
    name: &str,
    conductor: Conductor,
    direction: Direction,
    usage: PortUse,
) {
    cell.port(name, conductor, Rect::new(0, 0, 0, 0), direction, usage);
}

fn place(cell: &mut Cell, name: &str, master: &str, connections: &[(&str, &str)]) {
    cell.instances.push(Instance {
        name: name.to_string(),
        cell: master.to_string(),
        at: Point::new(0, 0),
        orientation: Orientation::R0,
        connections: connections
            .iter()
            .map(|(port, net)| (port.to_string(), net.to_string()))
            .collect(),
    });
}

/// The schematic of classe_pa: its solved parts and a library of the top cell, its
/// inverters and every primitive cell they use.
pub struct Schematic {
    pub parts: Parts,
    pub library: Library,
}

impl Schematic {
    pub fn new(record: &Record) -> Result<Self, BlockError> {
        let parts = Parts::solve(record)?;
        let mut library = Library::new(CELL);
        let mut add = |cell: Result<Cell, pemrf_cells::CheckError>, part: &str| {
            let cell = cell.map_err(|error| BlockError::Primitive {
                part: part.to_string(),
                error,
            })?;
            if library.get(&cell.name).is_none() {
                library.add(cell);
            }
            Ok::<(), BlockError>(())
        };
        let p = &parts;
        add(p.switch.cell(), "switch")?;
        add(p.shunt.cell(), "shunt MIM")?;
        add(p.feed.cell(), "feed spiral")?;
        add(p.series.cell(), "series spiral")?;
        add(p.filter.cell(), "C0")?;
        add(p.vdrain_direct.cell(), "VDRAIN bypass")?;
        add(p.vdrain_damped.cell(), "VDRAIN damped bypass")?;
        add(p.vdrain_damping.cell(), "VDRAIN bypass damping")?;
        add(p.vdrv_direct.cell(), "VDRV bypass")?;
        add(p.vdrv_damped.cell(), "VDRV damped bypass")?;
        add(p.vdrv_damping.cell(), "VDRV bypass damping")?;
        add(p.vdrv_gate.cell(), "VDRV bypass gate cell")?;
        add(p.pull_down.cell(), "RFIN pull-down")?;
        add(p.driver_input.cell(), "driver input")?;
        for inverter in &p.driver {
            add(inverter.nmos.cell(), "driver NMOS")?;
            add(inverter.pmos.cell(), "driver PMOS")?;
            add(Ok(inverter.cell()), "driver inverter")?;
        }

        let mut top = Cell::new(CELL);
        for (name, direction, usage) in PORTS {
            let conductor = match name {
                "RFOUT" | "VDRAIN" => layers::TOPMETAL2_C,
                _ => layers::TOPMETAL1_C,
            };
            schematic_port(&mut top, name, conductor, direction, usage);
        }

        // stage
        place(
            &mut top,
            "SW",
            &p.switch.name(),
            &[("D", "DRAIN"), ("G", "GATE"), ("S", "VSS"), ("B", "VSS")],
        );
        place(
            &mut top,
            "CSHUNT",
            &p.shunt.name(),
            &[("PLUS", "DRAIN"), ("MINUS", "VSS")],
        );

        // the inner end LB carries the underpass's capacitance, so it goes where capacitance
        // costs least: the bypassed VDRAIN, and the drain, where the MIM array absorbs it
        place(
            &mut top,
            "LFEED",
            &p.feed.name(),
            &[("LA", "DRAIN"), ("LB", "VDRAIN"), ("SUB", "VSS")],
        );
        place(
            &mut top,
            "LSER",
            &p.series.name(),
            &[("LA", "SER"), ("LB", "DRAIN"), ("SUB", "VSS")],
        );

        // the bottom plate, with the larger capacitance to substrate, on the quieter RFOUT
        place(
            &mut top,
            "C0",
            &p.filter.name(),
            &[("PLUS", "SER"), ("MINUS", "RFOUT")],
        );

        // VDRAIN bypass
        place(
            &mut top,
            "CBYP",
            &p.vdrain_direct.name(),
            &[("PLUS", "VDRAIN"), ("MINUS", "VSS")],
        );
        place(
            &mut top,
            "CBYPD",
            &p.vdrain_damped.name(),
            &[("PLUS", "VDRAIN"), ("MINUS", "VDRAIN_DAMP")],
        );
        place(
            &mut top,
            "RBYPD",
            &p.vdrain_damping.name(),
            &[("PLUS", "VDRAIN_DAMP"), ("MINUS", "VSS"), ("B", "VSS")],
        );

        // VDRV bypass
        place(
            &mut top,
            "CDRV",
            &p.vdrv_direct.name(),
            &[("PLUS", "VDRV"), ("MINUS", "VSS")],
        );
        place(
            &mut top,
            "CDRVD",
            &p.vdrv_damped.name(),
            &[("PLUS", "VDRV"), ("MINUS", "VDRV_DAMP")],
        );
        place(
            &mut top,
            "RDRVD",
            &p.vdrv_damping.name(),
            &[("PLUS", "VDRV_DAMP"), ("MINUS", "VSS"), ("B", "VSS")],
        );
        for index in 1..=p.vdrv_gate_cells {
            place(
                &mut top,
                &format!("MDRV{index}"),
                &p.vdrv_gate.name(),
                &[("D", "VSS"), ("G", "VDRV"), ("S", "VSS"), ("B", "VSS")],
            );
        }

        // driver
        place(
            &mut top,
            "RIN",
            &p.driver_input.name(),
            &[("PLUS", "RFIN"), ("MINUS", "DRVIN"), ("B", "VSS")],
        );
        let stages = p.driver.len();
        for (index, inverter) in p.driver.iter().enumerate() {
            let input = match index {
                0 => "DRVIN".to_string(),
                _ => format!("DRV{index}"),
            };
            let output = if index + 1 == stages {
                "GATE".to_string()
            } else {
                format!("DRV{}", index + 1)
            };
            place(
                &mut top,
                &format!("INV{}", index + 1),
                &inverter.name(),
                &[
                    ("A", &input),
                    ("Y", &output),
                    ("VDD", "VDRV"),
                    ("VSS", "VSS"),
                ],
            );
        }
        place(
            &mut top,
            "RPD",
            &p.pull_down.name(),
            &[("PLUS", "RFIN"), ("MINUS", "VSS"), ("B", "VSS")],
        );

        library.add(top);
        Ok(Schematic { parts, library })
    }

    /// The netlist of classe_pa with every subcircuit it uses, `header` as its comment lines.
    pub fn netlist(&self, header: &str) -> Result<String, BlockError> {
        Ok(spice::netlist(&self.library, CELL, header)?)
    }

    /// The solved values, one line each, for the command's output.
    pub fn summary(&self, record: &Record) -> Result<Vec<String>, BlockError> {
        let p = &self.parts;
        let pf = |farads: f64| farads * 1e12;
        let mut lines = Vec::new();
        let mut mim = |part: &str, array: &CmimArray, wanted: f64| {
            lines.push(format!(
                "{part}: {} of {:.3} um units, {:.4} pF for {:.4} pF",
                array.name(),
                array.unit_width,
                pf(solve::cmim_capacitance(array)),
                pf(wanted)
            ));
        };
        mim("shunt MIM", &p.shunt, record.mim);
        mim("C0", &p.filter, record.filter_capacitance);
        mim("VDRAIN bypass", &p.vdrain_direct, record.bypass.direct);
        mim(
            "VDRAIN damped bypass",
            &p.vdrain_damped,
            record.bypass.damped,
        );
        let vdrv = &record.block.vdrv_bypass;
        mim("VDRV bypass", &p.vdrv_direct, vdrv.direct_f);
        mim("VDRV damped bypass", &p.vdrv_damped, vdrv.damped_f);
        for (part, spiral, wanted) in [
            ("feed spiral", &p.feed, record.feed.inductance),
            ("series spiral", &p.series, record.series.inductance),
        ] {
            let model = sized_values(part, spiral)?;
            lines.push(format!(
                "{part}: {}, {:.4} nH for {:.4} nH, {:.4} ohm, {:.2} fF and {:.4} ohm at each end",
                spiral.name(),
                model.inductance * 1e9,
                wanted * 1e9,
                model.resistance,
                model.substrate_capacitance * 1e15,
                model.substrate_resistance
            ));
        }
        for (part, array, wanted) in [
            (
                "VDRAIN bypass damping",
                &p.vdrain_damping,
                record.bypass.damping,
            ),
            ("VDRV bypass damping", &p.vdrv_damping, vdrv.damping_ohm),
            (
                "RFIN pull-down",
                &p.pull_down,
                record.block.pull_down.resistance_ohm,
            ),
            (
                "driver input",
                &p.driver_input,
                record.block.driver.input.resistance_ohm,
            ),
        ] {
            lines.push(format!(
                "{part}: {}, {:.4} ohm for {:.4} ohm",
                array.name(),
                solve::rppd_resistance(array),
                wanted
            ));
        }
        let gate = vdrv.gate;
        let cells = p.vdrv_gate_cells as f64;
        lines.push(format!(
            "VDRV bypass gate cells: {} of {}, {:.2} pF through {:.3} ohm, {:.2} pF in all",
            p.vdrv_gate_cells,
            p.vdrv_gate.name(),
            pf(cells * gate.cell_capacitance_f),
            gate.cell_resistance_ohm / cells,
            pf(vdrv.direct_f + vdrv.damped_f + cells * gate.cell_capacitance_f)
        ));
        for (part, found) in [
            ("VDRAIN bypass", p.vdrain_resonance),
            ("VDRV bypass", p.vdrv_resonance),
        ] {
            lines.push(match found {
                Some(found) => format!(
                    "{part} resonance with the supply wiring: Q {:.3} at {:.1} MHz",
                    found.q,
                    found.frequency * 1e-6
                ),
                None => format!("{part} resonance with the supply wiring: none"),
            });
        }
        for (index, inverter) in p.driver.iter().enumerate() {
            lines.push(format!("driver stage {}: {}", index + 1, inverter.name()));
        }
        Ok(lines)
    }
}
