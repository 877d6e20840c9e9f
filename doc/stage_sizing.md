# Stage sizing

classe_pa is sized by `pemrf size` from its description, which gives the network of "Sizing description" and a switch. The switch can be the simple form (one on-resistance, a duty cycle and a linear transition) or the table form, in which the crate builds the switch's conductance over the period from the driver's gate waveform and the kit model's on-conductance against gate voltage. The table form and the switch's capacitances are measured at every corner by short ngspice runs of the kit model through the project's own cells, and are kept in sizing/tables.

## Switch and driver tables

Each corner has one file, sizing/tables/CORNER.toml. Its [switch] table is the table form that a description takes unchanged, and its [network] table holds the two capacitances that the stage network takes as scalars. The curves behind the scalars and the figures of the corner follow in [capacitance] and [figures], which the crate does not read.

| key | table | content |
|---|---|---|
| `[switch] gate` | gate waveform | GATE over one period in steady operation of the whole classe_pa schematic at VDRAIN 0.8 V, as [degrees, V] at no more than 72 points |
| `[switch] on_conductance` | on-conductance | conductance of switch_f32_w10000_l600_b3000 at VDS 50 mV against gate voltage from 0 to the corner's VDRV in 0.05 V steps, as [V, S] |
| `[network] switch_capacitance` | output capacitance | charge-equivalent over a drain swing of 0 to 2.8 V, the gate-drain part left out |
| `[network] gate_drain_capacitance` | gate-drain capacitance | charge-equivalent over the same swing |
| `[capacitance] drain_v`, `output_f`, `gate_drain_f` | both capacitances | small-signal values at 10 MHz with the gate at 0, drain from 0 to 3.3 V in 0.1 V steps |
| `[figures]` | corner figures | VDRV, threshold, on-resistance at VDRV, gate low and high, duty |

The crate puts angle 0 where the switch starts to turn on, and it applies the zero-voltage and zero-slope conditions there. The gate table therefore starts where the rising gate passes the switch's threshold. The threshold is taken from the corner's own on-conductance curve: its steepest interval is extrapolated linearly to zero conductance, which gives 0.74 V at every corner, where the conductance is about 3 % of its value at VDRV. The charge-equivalent capacitance is the trapezoid mean of the small-signal values from 0 to 2.8 V, the computation of the study deck stage_switch_typ ("classe_pa, the Class E stage", section Description) on a grid twice as fine.

### Generation

`make sizing-tables` makes the tables. It is not part of `make check`, because its three tran runs take about two minutes each. It runs seven ngspice runs, three at a time, each with one thread in a folder of its own under build/tables:

| run | deck | corners |
|---|---|---|
| switch | benches/tables/switch.sp through benches/tables/run, on build/spice/switch_f32_w10000_l600_b3000.spice | typ, slow_hot, fast_cold |
| tran | benches/tran.sp through benches/stage/run, on build/spice/classe_pa.spice | typ, slow_hot, fast_cold |
| study | benches/studies/stage_switch_typ.sp through benches/tables/study | typ |

The corners are those of benches/stage/corners: tt, 27 C, VDRV 3.0 V with res and cap typ (typ), ss, 85 C, 2.85 V with wcs (slow_hot), and ff, -40 C, 3.15 V with bcs (fast_cold). The switch deck writes the on-conductance of a dc sweep and the capacitances of an ac analysis at each drain voltage with `wrdata`, and prints the charge of a 10 ns drain ramp from 0 to 2.8 V. `pemrf tables write` then reads these files and the tran bench's tran.txt for each corner. The gate of periods 21 to 30 is resampled at 1440 points a period, and the ten periods are averaged onto one. From the threshold crossing on, points are added where linear interpolation between the chosen ones departs most from the average, until the table holds 72 points or no sample departs by more than 0.1 mV. Every corner reached 72 points. The file is written only when every comparison below holds, and its first line names the command.

In the run of `make sizing-tables` whose tables are committed, the tran runs took 112.4 to 140.1 s each, three at a time beside other work on the machine, and every other run took under a second.

### Values

From `make sizing-tables`, as committed in sizing/tables:

| figure | typ | slow_hot | fast_cold |
|---|---|---|---|
| VDRV (V) | 3.0 | 2.85 | 3.15 |
| threshold (V) | 0.7406 | 0.7404 | 0.7446 |
| on-resistance at VDRV and VDS 50 mV (ohm) | 6.185 | 8.504 | 4.255 |
| output capacitance, 0 to 2.8 V (fF) | 47.09 | 51.64 | 42.67 |
| gate-drain capacitance, 0 to 2.8 V (fF) | 73.00 | 70.70 | 75.43 |
| gate low (V) | -0.0156 | 0.0110 | -0.0386 |
| gate high (V) | 2.9591 | 2.6579 | 3.1832 |
| angle of the gate high (degrees) | 125.5 | 118.25 | 132.25 |
| duty, gate above VDRV/2 (%) | 51.12 | 48.90 | 51.12 |

### Comparisons

`pemrf tables write` compares each kind of table with a second computation and prints every comparison. The tolerances are tight enough that a factor of 2 in any value fails, and so does a gate table whose edges are swapped, since that moves the duty to 100 % less itself, 2.2 to 2.3 points away. The deviations are those of the committed run.

| figure | second computation | tolerance | typ | slow_hot | fast_cold |
|---|---|---|---|---|---|
| output capacitance | charge of the switch deck's 10 ns drain ramp | 2 % | +0.281 % | +0.314 % | +0.247 % |
| gate-drain capacitance | the same ramp's gate charge | 2 % | -0.169 % | -0.208 % | -0.135 % |
| on-resistance at VDRV | `ron_ohm` of stage_switch_typ, an operating point at VGS 3.0 V and VDS 50 mV | 0.5 % | -0.022 % | | |
| output capacitance | `cout_ff` of stage_switch_typ, on 0.2 V steps | 1 % | +0.022 % | | |
| gate-drain capacitance | `cgd_ff` of stage_switch_typ | 1 % | -0.040 % | | |
| duty | tran.duty_pct of the same run, which `pemrf post tran` takes from the unaveraged window | 0.5 points | -0.024 | -0.041 | -0.024 |
| gate high | tran.vgs_peak_v of the same run, the largest gate over the whole run | 2 % | -0.226 % | -0.006 % | -0.305 % |
| gate low | the least gate of the unaveraged periods 21 to 30 | 5 mV | below 0.1 mV | below 0.1 mV | below 0.1 mV |

The study deck is at VDRV 3.0 V, so it is compared at typ alone. The tran figures of these runs were 51.148, 48.939 and 51.144 % for duty_pct and 2.966, 2.658 and 3.193 V for vgs_peak_v, which agree with "Benches", section Results on the schematic (51.1, 48.9 and 51.1 %, 2.97, 2.66 and 3.19 V). That the table starts on the rising edge is held by the tests below rather than by a comparison, since the duty does not depend on where the table starts.

### Tests

The tests in crates/post/tests/switch_tables.rs and crates/pemrf/tests/tables.rs run in `make check` without ngspice. They cover a gate or drain step just past 0.1 V, a gate sweep that ends 1 mV short of or beyond VDRV or starts 1 mV above 0, a drain sweep that stops at 3.2 V, an off capacitance that falls to 0, a gate table held to exactly 72 points, a gate that rises twice a period or never, the steepest interval and the levels with the unequal values in both orders, a missing, repeated or garbled figure in a log, a garbled row, a missing column and a missing file, a tran run one period short or coarser than T/100, each comparison just inside and just past its tolerance on both sides, and `pemrf tables write` on synthetic runs, which writes nothing when the ramp's capacitance is doubled or tran.txt is missing.

### Sizing with the tables

`make sizing-from-tables` writes, for each corner, a copy of the stage's description in build/tables/described, with the corner's [switch] in place of the simple form, the corner's two capacitances, and no gate in [network], since the crate then drives the gate-drain capacitance from the switch's own gate table. Everything else stays as the committed description gives it, the spirals' values at typ included. `pemrf size` sizes each copy, so every column below is the stage sized anew for that corner's switch and drive, not the committed design judged at that corner. The committed description and record are unchanged.

| figure | committed record, simple form at typ | typ | slow_hot | fast_cold |
|---|---|---|---|---|
| MIM capacitance (fF) | 231.61 | 157.01 | 154.16 | 232.54 |
| excess inductance (nH) | 2.1655 | 1.7439 | 2.1888 | 1.7094 |
| output power (dBm) | 7.63 | 7.95 | 6.49 | 8.80 |
| drain efficiency (%) | 46.73 | 44.83 | 37.25 | 53.12 |
| peak switch voltage (V) | 2.507 | 2.585 | 2.388 | 2.669 |
| switch loss (mW) | 3.96 | 4.54 | 5.10 | 3.19 |

Every copy converged. With the tables at typ the crate asks for 74.6 fF less MIM than the committed record and gives 1.9 points less drain efficiency. No record sized from the tables has been put through `pemrf block` and the tran bench, so which of the two sizings reaches zero-voltage turn-on on the kit switch has not been simulated. The tran bench on the committed schematic gives tran.von_pct of 16.8 % at typ ("Benches", section Results on the schematic).
