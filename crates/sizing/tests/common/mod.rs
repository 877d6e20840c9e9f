use pemrf_sizing::networks::{Bypass, Design, Spiral, Stage};

fn spiral(inductance: f64, capacitance: f64) -> Spiral {
    Spiral {
        inductance,
        resistance: 1.5,
        substrate_capacitance: capacitance,
        substrate_resistance: 300.0,
    }
}

/// A stage at 2.4 GHz into 50 ohm with a 5 nH feed, 40 fF and 85 fF to substrate through
/// 300 ohm at the spiral ends, 0.12 pF of switch capacitance and the bypass behind 1 nH and
/// 0.2 ohm of supply.
pub fn stage(supply: f64, gate_drain_capacitance: f64, gate: &[(f64, f64)]) -> Stage {
    Stage {
        design: Design {
            frequency: 2.4e9,
            load: 50.0,
            supply,
        },
        q: 2.0,
        switch_capacitance: 0.12e-12,
        gate_drain_capacitance,
        gate: gate.to_vec(),
        feed: spiral(5e-9, 40e-15),
        series: spiral(0.0, 85e-15),
        supply_inductance: 1e-9,
        supply_resistance: 0.2,
        bypass: Bypass {
            direct: 40e-12,
            damped: 40e-12,
            damping: 3.0,
        },
        mim_scale: 1.0,
    }
}
