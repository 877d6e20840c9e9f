# Sizing description

`pemrf size FILE` reads one sizing run from a TOML description, solves the switching steady state of its network, sizes its two free values for zero switch voltage and zero slope at turn-on, and writes a TOML record. Angle 0 is where the switch starts to turn on. Every key is checked, an unknown key is an error, and a value outside its range is refused with its name and range.

```toml
frequency = 2.4e9
supply = 0.8
load = 50.0

[switch]
on_resistance = 2.0
off_resistance = 1e4
duty_deg = 180.0
transition_deg = 0.0

[network]
kind = "l_type_filter"
q = 2.0
feed_h = 6.631455962162306e-8
```

## Keys

| key | unit | range | default |
|---|---|---|---|
| `frequency` | Hz | above 0 | required |
| `supply` | V | above 0 | required |
| `load` | ohm | above 0 | required |
| `points` | waveform points per period | 8 to 65536 | 256 |
| `[block]` | a table of any keys | not read by the solver | none |

The switch takes one of two forms. The simple form has all four of its keys. The table form builds the conductance from a gate waveform and an on-conductance curve, at `samples` points on every gate edge.

| [switch] key | unit | range | default |
|---|---|---|---|
| `on_resistance` | ohm | at least 0, where 0 is the ideal switch | required |
| `off_resistance` | ohm | above the on-resistance, `inf` allowed | required |
| `duty_deg` | degrees | 90 to 270 | required |
| `transition_deg` | degrees | 0 to 180, 0 for the ideal switch | required |
| `gate` | list of [degrees, V] | angles rising from 0 to below 360 | required in the table form |
| `on_conductance` | list of [V, S] | gate voltage rising, conductance at least 0 | required in the table form |
| `samples` | 1 | 1 to 1024 | 16 |

The transition of the simple form is a linear fall of the conductance from on to off, centred on the end of the duty cycle. Every interval of constant conductance is integrated exactly with the matrix exponential. A changing conductance has no such closed form, so it is held at its midpoint value over steps of at most 0.25 degree. The test ramp_steps_against_a_finer_staircase in crates/sizing/tests/ramp.rs holds the output power and switch loss of 20 and 180-degree transitions within 10^-4 of a staircase ten times finer.

| [network] kind | free values | further keys |
|---|---|---|
| `l_type` | c = wCR of the shunt capacitance, l = wL/R of the series inductance, with the load returned to the supply | `initial` = [c, l] |
| `l_type_filter` | c, and l of the excess inductance in series with the filter | `q` (0.5 to 10^6), `feed` = "choke" or `feed_h` in H, `initial` |
| `parallel_filter` | c, and l of the parallel dc-feed inductance | `q`, `initial` |
| `stage` | the MIM capacitance and the excess inductance of the series spiral, in F and H | the keys of the stage below |
| `netlist` | two named elements, from the values the netlist gives them | `netlist`, `load`, `supply`, `free` |

The stage is the Class E network with both ends of each spiral as nodes, each end with its capacitance and resistance to substrate, the VDRAIN bypass and the supply's source impedance.

| stage key | unit |
|---|---|
| `q` | 1, 0.5 to 10^6 |
| `switch_capacitance`, `gate_drain_capacitance` | F, at least 0 |
| `feed` | { inductance H, resistance ohm, substrate_capacitance F, substrate_resistance ohm } |
| `series` | the same without the inductance, which is the filter inductance plus the free excess |
| `supply_inductance`, `supply_resistance` | H, ohm |
| `bypass` | { direct F, damped F, damping ohm } |
| `mim_scale` | 1, 0.5 to 1.5, default 1: every MIM of the network (the shunt MIM, C0 and both bypass parts) at this many times its drawn value, the kit's cap corner (0.9 at bcs, 1.1 at wcs) |
| `initial` | { mim F, excess H }, the drawn values from which the stage is sized |
| `fixed` | { mim F, excess H }, the drawn values at which the stage is evaluated without sizing, the excess above minus the filter inductance |
| `gate` | list of [degrees, V] driving the gate-drain capacitance, needed where the switch has no gate table |

A stage with `fixed` is evaluated, not sized. Its network is solved once at those values, and `initial`, where given, is not read. The excess may then be negative, for a series spiral below the filter inductance, but the series spiral's inductance must stay above 0. A stage that gives neither `initial` nor `fixed` is refused when it is run.

`pemrf size --fixed RECORD DESCRIPTION` evaluates a stage at the free values (`mim_f`, `excess_h`) of a sized record, for example the drawn design at another corner. The record must be of kind stage and of the description's frequency, supply and load within 10^-9, and its filter inductance (LSER less the excess) must lie within 10^-6 of the one the description's loaded Q gives. A description that gives `fixed` itself, a record that is itself a fixed evaluation, and a record that cannot be read or lacks one of these values are refused, the record's errors as `SizingError::Record` with its name. The tests of crates/sizing/src/fixed.rs cover each case, and `fixed_evaluation_of_the_record_reproduces_its_figures` in crates/pemrf/tests/corners.rs requires `pemrf size --fixed sizing/classe_pa.toml sizing/classe_pa.description.toml` to give every figure of the committed record within 10^-6. `fixed_stage_with_the_mim_doubled` in crates/sizing/tests/ngspice.rs holds a fixed evaluation with the MIM doubled to ngspice within 1 % (0.0002 % in output power in its run).

A netlist holds one element per line: `R1 a b 50`, `L1 a b 5n`, `LF vdd d choke`, `C1 a 0 0.4p`, `VDD vdd 0 0.8`, `VG g 0 pwl_deg 0 0 20 3 180 3 200 0` and exactly one `S1 d 0 switch`. Its `load` names the load resistor, whose first node is its drain side, and its `supply` names the dc source whose power the drain efficiency counts. A choke is a constant current whose value makes the mean voltage across it zero.

## Record

The record's first line says that `pemrf size` generated it and from which description. It gives the free values (for the networks of Table 1 also c and l), the iterations and the residual, the figures and every element of the sized netlist.

| figure | unit |
|---|---|
| `output_power_w`, `output_power_dbm` | power of the fundamental in the load |
| `drain_efficiency` | that power over the supply's average power |
| `supply_power_w`, `dc_current_a` | of the supply |
| `peak_switch_voltage_v`, `peak_switch_current_a` | over the period |
| `output_phase_deg` | of the load current counted towards the switch, as I sin(wt + phase) |
| `turn_on_voltage_v`, `turn_on_slope_v_per_rad` | of the switch just before turn-on |
| `losses_w` | every resistor, the load included, and the switch |

The record of a fixed evaluation says so in its first line, which also names the record that gave the values, and holds `evaluation = "fixed"`, the values under `[fixed]` instead of `[free]`, no iterations, the turn-on residual in per-unit terms, and the figure `turn_on_over_peak`, the switch voltage at turn-on over its peak. The block generator refuses it, because it has no `[free]` table.

A description's `[block]` table holds the block generator's drawn choices. The solver does not read it, and the record ends with it unchanged, its own lines, comments and number formats included, under a `[block]` header whatever form the description gave it (a table, an inline table or dotted keys). The table is read back from that text when the description is read, and a table that reads differently is refused. Its keys are checked by the block generator ("classe_pa, the Class E stage", section The record's [block] table), not here. The tests `block_table_passes_to_the_record_unchanged`, `inline_and_dotted_blocks_get_their_own_header` and `block_must_be_a_table` of crates/sizing/src/description.rs cover it.

`--waveforms FILE` writes node voltages, inductor currents, the switch current and the load current at `points` equal steps as CSV. `--spice FILE` writes the sized network as an ngspice include with the switch as an S element on a pulse, for a simple switch with a finite on- and off-resistance and no transition.
