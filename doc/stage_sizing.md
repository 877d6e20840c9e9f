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

## Evaluation at every corner

The design is sized at typ only (sizing/classe_pa.toml). At slow_hot and fast_cold the drawn network is evaluated without sizing: the MIM and the excess inductance keep their drawn values, and the switch, spirals, MIM and damping resistor take their values at the corner. Each corner has a description in sizing/corners, whose first lines give the command that evaluates it, for example

    pemrf size sizing/corners/slow_hot.toml --out build/sizing/slow_hot.toml

and typ is evaluated from the record itself by

    pemrf size --fixed sizing/classe_pa.toml sizing/classe_pa.description.toml --out build/sizing/typ.toml

which gives every figure of the record within 10^-6 (the test `fixed_evaluation_of_the_record_reproduces_its_figures` of crates/pemrf/tests/corners.rs).

| value | typ | slow_hot | fast_cold | source |
|---|---|---|---|---|
| switch on-resistance (ohm) | 6.18668 | 8.978222 | 4.236884 | study decks stage_switch_typ, stage_switch_slow_hot, stage_switch_fast_cold, `ron_ohm` |
| gate voltage of the on-resistance (V) | 3.0 | 2.667 | 3.179 | VDRV at typ, the driver study's gate high level at the other corners |
| switch off-resistance (ohm) | 4.511e11 | 1.912e10 | 3.920e13 | the same decks, `roff_ohm` |
| switch output capacitance (fF) | 47.08 | 51.63 | 42.66 | the same decks, `cout_ff` |
| gate-drain capacitance (fF) | 73.03 | 70.73 | 75.46 | the same decks, `cgd_ff` |
| transition (degrees) | 60.0 | 59.0 | 60.5 | the driver study's edge_deg (doc/driver.md) |
| gate high (V), rise and fall (degrees) | 2.96, 88, 77 | 2.667, 103.3, 99.6 | 3.179, 74.9, 61.0 | the driver study (doc/driver.md) |
| feed spiral inductance (nH), resistance (ohm) | 4.2500, 2.9923 | 4.2869, 4.2332 | 4.1776, 1.9590 | spiral model at the corner |
| series spiral inductance (nH), resistance (ohm) | 6.3101, 5.0735 | 6.3393, 7.1197 | 6.2525, 3.3459 | spiral model at the corner |
| substrate resistance at each spiral end (mohm) | 13.75 | 20.20 | 8.20 | spiral model at the corner |
| MIM scale | 1.0 | 1.1 | 0.9 | the kit's cap_typ, cap_wcs and cap_bcs |
| VDRAIN damping (ohm) | 5.0 | 5.4647 | 4.5579 | the drawn rppd array, `damping_ohm` of the corner decks |

The study decks run in `make studies`. The corner decks measure the switch in the same way as stage_switch_typ (doc/classe_pa.md), at the corner's model, temperature and resistor library, and their ramp comparisons lay within 0.30 % of the small-signal charges. They give only the scalars of the simple switch form. Tables of the on-conductance against the gate voltage at each corner, which the table form of the switch takes, are made separately. At slow_hot the on-resistance is taken at the gate's high level of 2.667 V, because the driver does not reach VDRV there. At VDRV (2.85 V) the deck gives 8.506 ohm.

The spirals' values are those of the spiral model ("Spiral inductor", section Model) at the corner for the drawn geometry, the inductance included, because the bench's inductor2 model follows the corner as well. Each spiral end has 198.21 fF (feed) or 152.54 fF (series) to the shield at every corner. The test `corner_and_fault_descriptions_hold_the_drawn_design` of crates/pemrf/tests/corners.rs holds every corner and fault description to the record's drawn values and to the model at its corner.

| figure | typ | slow_hot | fast_cold |
|---|---|---|---|
| output power (dBm) | 7.63 | 6.01 | 9.24 |
| drain efficiency (%) | 46.73 | 38.72 | 55.09 |
| peak drain voltage (V) | 2.507 | 2.226 | 2.793 |
| dc current (mA) | 15.50 | 12.88 | 19.03 |
| drain voltage at turn-on over the peak (%) | 0.0 | 5.6 | -2.9 |

The drain efficiency at slow_hot lies 6.3 points below the 45 % of the binding row and 11.3 points below the 50 % that the plan asks before layout. The peak drain voltage at fast_cold leaves 0.31 V to the 3.1 V asked before layout.

## Agreement with ngspice

The bench figures are those of the tran bench on the schematic in doc/benches.md (section Results on the schematic, `signoff run signoff/classe.toml`), which was not run again here. The crate's figures are those of the evaluations above.

| figure | typ crate | typ bench | slow_hot crate | slow_hot bench | fast_cold crate | fast_cold bench |
|---|---|---|---|---|---|---|
| output power (dBm) | 7.63 | 7.42 | 6.01 | 5.46 | 9.24 | 9.11 |
| drain efficiency (%) | 46.73 | 48.5 | 38.72 | 38.7 | 55.09 | 57.5 |
| peak drain voltage (V) | 2.507 | 2.53 | 2.226 | 2.20 | 2.793 | 2.82 |
| von_pct (%) | 0.0 | 16.8 | 5.6 | 16.5 | -2.9 | 11.7 |

Two differences exceed the allowance of 0.3 dB, 2 points and 0.1 V: the output power at slow_hot (0.55 dB below the crate) and the drain efficiency at fast_cold (2.4 points above the crate). Copies of the corner descriptions with one value changed, run with `pemrf size` and not kept, moved the crate's figures as follows.

| change in the crate's network | typ | slow_hot | fast_cold |
|---|---|---|---|
| feed spiral at its dc resistance (1.918, 3.021 and 1.022 ohm) | +0.23 dB, +1.85 points | +0.23 dB, +1.62 points | +0.24 dB, +2.08 points |
| the bench's gate duty (51.1, 48.9 and 51.1 %) | +0.02 dB, +0.37 points | -0.04 dB, -0.29 points | 0.00 dB, +0.36 points |
| the bench's edge_deg as the transition (56.7, 53.2 and 57.8 degrees) | +0.03 dB, +0.19 points | +0.05 dB, +0.37 points | +0.02 dB, +0.14 points |
| gate-drain capacitance removed | +0.23 dB, -3.07 points | +0.16 dB, -2.54 points | +0.30 dB, -3.17 points |

The efficiency gap is the spiral model's ladder against a single resistor. The feed spiral carries the whole dc current, and the ladder of models/spiral.spice gives it the dc resistance, while the crate's network charges it the resistance at 2.4 GHz, 1.6 to 1.9 times higher. At dc resistance the crate gains 1.85 points at typ and 2.08 at fast_cold, against the bench's 1.8 and 2.4. At slow_hot it gains 1.62 points where the bench shows none, which the slow turn-on below takes back.

The power gap follows the switch's turn-on. The crate's simple switch is fully on from the gate's half level, while the kit switch conducts only partly until its gate nears the high level, over a rise of 75 degrees at fast_cold, 88 at typ and 103 at slow_hot. With the feed at its dc resistance the bench lies 0.36, 0.44 and 0.78 dB below the crate in that order, and its drain voltage at turn-on is 12 to 17 % of the peak against 0 to 6 % in the crate. At slow_hot the gate also reaches only 2.667 V. The simple form cannot follow this, and the table form with the corner's on-conductance curve is needed for it. The duty and the transition move the figures by less than 0.4 points and 0.05 dB. The crate carries the gate-drain feedthrough as a linear capacitance on the driver study's gate waveform, and the nonlinear output capacitance as its charge-equivalent value over 0 to 2.8 V, and the peak voltages agree within 0.03 V. The VDRV bypass is left out of the crate's network and only changes the gate drive, which the evaluations take from the driver study.

## Losses

The loss of every element at each corner is the crate's `losses_w` of the evaluations above, in mW. The substrate loss is that of both ends of the spiral through the shield's resistance. The network carries no series resistance for the MIM arrays, so their loss is not computed. The harmonics are the load's power above the fundamental.

| element | typ | slow_hot | fast_cold |
|---|---|---|---|
| switch (S1) | 3.962 | 3.873 | 4.059 |
| feed spiral conductor (RFEED) | 1.136 | 1.161 | 1.053 |
| feed spiral substrate (RFEEDA, RFEEDB) | 0.0002 | 0.0002 | 0.0001 |
| series spiral conductor (RSER) | 0.813 | 0.765 | 0.798 |
| series spiral substrate (RSERA, RSERB) | 0.0002 | 0.0002 | 0.0001 |
| MIM | not modelled | not modelled | not modelled |
| VDRAIN bypass damping (RBYPD) | 0.208 | 0.144 | 0.286 |
| supply wiring (RVDD) | 0.049 | 0.034 | 0.074 |
| harmonics in the load | 0.258 | 0.166 | 0.379 |
| output power at the fundamental | 5.796 | 3.991 | 8.389 |
| supply power | 12.404 | 10.307 | 15.228 |

The switch takes 64 to 65 % of the loss at every corner. The article's estimate of the loss in the on-resistance ("Class E with shunt capacitance", P_sat = 8/3 r_sat Pout^2 / Vcc^2), taken with the corner's on-resistance and the crate's own output power, is 0.866, 0.596 and 1.243 mW, so the crate's switch loss is 4.6, 6.5 and 3.3 times the estimate. Most of the difference is the 59 to 60.5-degree transition, during which the switch carries current with voltage across it, and which the estimate leaves out. The comparison is reported and gates nothing.

## Fault predictions

Each fault is a description in sizing/faults whose first lines give its command, for example `pemrf size sizing/faults/shunt_doubled_slow_hot.toml --out build/sizing/shunt_doubled_slow_hot.toml`. The doubled shunt adds 629.45 fF of MIM, the whole sized shunt capacitance at typ (231.61 fF of MIM, 47.08 fF of switch output capacitance, 198.21 fF at the feed spiral's drain end and 152.55 fF at the series spiral's), so the MIM is 861.06 fF drawn, scaled by the corner's MIM factor. The gate-drain capacitance is not counted in the sum. The series spiral with its outer turn removed has 3 turns at the same inner diameter of 207.5 um, 3.661, 3.678 and 3.626 nH with 3.443, 4.889 and 2.240 ohm at typ, slow_hot and fast_cold in the spiral model, against 6.310 nH drawn. The excess is then negative, because the spiral falls below the filter inductance of 4.145 nH.

| case | corner | output power (dBm) | drain efficiency (%) | peak drain voltage (V) | von (%) |
|---|---|---|---|---|---|
| design | typ | 7.63 | 46.73 | 2.507 | 0.0 |
| design | slow_hot | 6.01 | 38.72 | 2.226 | 5.6 |
| design | fast_cold | 9.24 | 55.09 | 2.793 | -2.9 |
| shunt doubled | typ | 7.02 | 48.05 | 1.914 | 51.7 |
| shunt doubled | slow_hot | 5.53 | 39.08 | 1.746 | 59.1 |
| shunt doubled | fast_cold | 8.51 | 57.82 | 2.083 | 43.6 |
| outer turn removed | typ | 8.50 | 51.62 | 1.982 | 58.2 |
| outer turn removed | slow_hot | 7.09 | 43.41 | 1.808 | 55.5 |
| outer turn removed | fast_cold | 9.58 | 59.53 | 2.128 | 63.8 |

Neither named row can fail because of its fault. The doubled shunt raises the drain efficiency at every corner, by 0.4 to 2.7 points, so spec:drain_eff stays above 45 % at typ and fast_cold. At slow_hot the row fails with or without the fault, because the design itself reaches only 38.7 % in the bench, and that failure does not detect the fault. The removed turn raises the output power at every corner, by 0.35 to 1.08 dB, so spec:pout stays above 5 dBm. Both faults move the tuning row, the drain voltage at turn-on over the peak, from at most 6 % to 44 to 64 % in the crate, and both named rows stand as misses with these figures, as "pemrfcells architecture" (section Faults) describes.

The crate's von lies 12 to 17 points below the bench's at the design (previous section), so only its change is predicted. One fault was confirmed at transistor level. A copy of build/spice/classe_pa.spice with a cap_cmim of 20.43 by 20.43 um (629.5 fF at typ) added from DRAIN to VSS was run with `benches/stage/run benches/tran.sp typ FOLDER` in a copy of the tree and read with `pemrf post tran --file FOLDER/tran.txt` (124.6 s).

| figure | schematic | shunt doubled, bench | shunt doubled, crate |
|---|---|---|---|
| pout_dbm | 7.42 | 7.01 | 7.02 |
| drain_eff_pct | 48.5 | 50.59 | 48.05 |
| vds_peak_v | 2.53 | 1.974 | 1.914 |
| von_pct | 16.8 | 77.5 | 51.7 |

The bench confirms both predictions at typ: the drain efficiency rises with the doubled shunt, and von_pct rises far beyond the design's 11.7 to 16.8 % at every corner.

## Targets before layout

classe_pa is sized at typ by `pemrf size` from its description, and its schematic is written by `pemrf block` from the record ("classe_pa, the Class E stage", section Design point). Before layout the schematic must meet every binding row at every corner with room left for extraction ("pemrfcells architecture", section Sizing the stage). The targets below are those of that section and of the project's own rows, and none of them is eased for a design.

| row | figure | target before layout |
|---|---|---|
| output power | tran.pout_dbm | at least 5.5 dBm |
| drain efficiency | tran.drain_eff_pct | at least 50 % |
| peak drain voltage | tran.vds_peak_v | at most 3.1 V |
| peak gate voltage | tran.vgs_peak_v | at most 3.3 V |
| AM-AM deviation from 0.2 to 0.8 V | amam.dev_db | at most 0.8 dB |
| gate duty | tran.duty_pct | 47 to 53 % |
| VDRV at the pin | tran.vdrv_peak_v | at most 3.3 V |
| driver gate-source voltage | tran.vgs_driver_peak_v | at most 3.3 V |

## Attempts

On its schematic the committed design point misses five of these targets: the drain efficiency at typ and slow_hot (48.5 and 38.7 %), the output power at slow_hot (5.46 dBm), the AM-AM deviation at slow_hot (1.13 dB) and the driver's gate-source voltage at fast_cold (3.30003 V), all from "Benches", section Results on the schematic. Five attempts were made on it, each a copy of the committed description under sizing/attempts/ with the change below. No attempt meets every target at every corner, so the committed description and record are unchanged.

| attempt | description | change | reason |
|---|---|---|---|
| a1 | sizing/attempts/a1_switch_480.description.toml | switch widened from 32 to 48 fingers of 10 um (480 um), its on-resistance, off-resistance, output and gate-drain capacitance taken again for the wider cell, and the final inverter scaled 1.5 times (37 NMOS fingers of 9.8 um, 63 PMOS fingers of 10 um) | The switch takes 64 % of the loss at 320 um, and "Sizing the stage" found the margin only at larger widths (DR24). |
| a2 | sizing/attempts/a2_switch_480_chain.description.toml | a1 with the first inverter scaled 1.5 times as well (17 NMOS and 42 PMOS fingers of 10 um) and the input resistor lowered from 95 to 80 ohm | In a1 the first inverter could not swing the larger final stage. The gate stayed between 0.12 and 2.86 V at typ and reached only 2.49 V at slow_hot, and the duty rose to 53.4 %. 80 ohm keeps the first inverter's input time constant about a quarter longer than the present point's, whose overshoot lay at the limit. |
| a3 | sizing/attempts/a3_switch_480_ratio.description.toml | a2 with a final inverter of 43 NMOS fingers of 9.8 um (421 um) and 56 PMOS fingers of 10 um (560 um), a PMOS to NMOS ratio of 1.33 instead of 1.74 | a2's gate duty of 55.1 % at typ and 54.2 % at fast_cold. |
| a4 | sizing/attempts/a4_switch_560.description.toml | a3 widened to 56 fingers (560 um), both inverters scaled 7/6 times (20 and 49 fingers, 50 and 65 fingers) and the input resistor lowered to 70 ohm | The width at which the driver's VDRV current comes near the 50 mA target at fast_cold ("pemrfcells architecture", section The Class E stage). |
| a5 | sizing/attempts/a5_switch_480_edge.description.toml | a3 sized with a transition of 74 degrees instead of 60 | a3's tran gave 73.7 degrees at typ, and its drain stood at 34 % of its peak when the gate turned on, so the network was sized again for the measured transition. |

Each attempt was run in a folder ATTEMPT that holds its own build/spice beside links to the work tree's benches and models, so that benches/stage/run simulates the attempt's netlist. The commands were:

    pemrf size sizing/attempts/NAME.description.toml --out ATTEMPT/record.toml
    pemrf block --record ATTEMPT/record.toml --out ATTEMPT/build/spice/classe_pa.spice
    ATTEMPT/benches/stage/run benches/tran.sp CORNER ATTEMPT/runs/tran_CORNER
    ATTEMPT/benches/stage/run benches/amam.sp CORNER ATTEMPT/runs/amam_CORNER
    pemrf post tran --file ATTEMPT/runs/tran_CORNER/tran.txt
    pemrf post amam --file ATTEMPT/runs/amam_CORNER/amam.txt

The series spiral's resistance and substrate capacitance were written back from the model's values that `pemrf block` printed, and the description sized again, until each lay within 0.05 % of the model at the drawn geometry. The switch values of a1 and a4 come from the study deck benches/studies/stage_switch_typ.sp, run once on its own with its switch replaced by the attempt's cell (switch_f48_w10000_l600_b3000, switch_f56_w10000_l600_b3000) from the attempt's netlist. Both of its charge comparisons stayed within 0.5 %, and every value lies within 0.7 % of the 320 um values scaled with the width. The VDRV current is the mean of idrv in the tran file over periods 21 to 30, and the gate levels and driver node peaks quoted in this section were read from the same file, each with a short script that was not kept. The present point's figures are those of "Benches", section Results on the schematic. Its VDRV current comes from a rerun of its tran at fast_cold, which gave the same figures.

### Records

The record's figures are at typ. a1, a2 and a3 differ only in the driver, which the sizing does not read, so their records hold the same figures.

| figure | present | a1, a2, a3 | a4 | a5 |
|---|---|---|---|---|
| switch on-resistance (ohm) | 6.18668 | 4.124454 | 3.535246 | 4.124454 |
| switch output capacitance (fF) | 47.08 | 70.62 | 82.39 | 70.62 |
| gate-drain capacitance (fF) | 73.03 | 108.94 | 126.90 | 108.94 |
| transition (deg) | 60 | 60 | 60 | 74 |
| output power (dBm) | 7.63 | 8.55 | 8.82 | 8.64 |
| drain efficiency (%) | 46.73 | 52.94 | 55.00 | 51.43 |
| peak switch voltage (V) | 2.507 | 2.671 | 2.731 | 2.710 |
| dc current (mA) | 15.50 | 16.91 | 17.31 | 17.75 |
| loss in the switch (mW) | 3.962 | 3.221 | 2.923 | 3.677 |
| loss in the feed spiral (mW) | 1.136 | 1.338 | 1.403 | 1.419 |
| loss in the series spiral (mW) | 0.813 | 0.985 | 1.043 | 0.994 |
| loss in the VDRAIN damping resistor (mW) | 0.208 | 0.240 | 0.251 | 0.236 |
| sized MIM capacitance (fF) | 231.61 | 165.18 | 131.14 | 122.89 |
| sized excess inductance (nH) | 2.1655 | 1.9767 | 1.9375 | 1.8725 |
| series spiral, inner diameter and outer size (um) | 207.50, 334 | 201.83, 328 | 200.65, 327 | 198.69, 325 |

The feed spiral, C0 and both bypasses are those of the present point in every attempt. The series spiral shrinks with the smaller excess, from 334 to 325 um across, which offsets part of the wider switch and driver. The area was not added up again.

### Figures on the schematic

#### typ

| figure | present | a1 | a2 | a3 | a4 | a5 |
|---|---|---|---|---|---|---|
| output power (dBm) | 7.42 | 8.35 | 8.46 | 8.30 | 8.57 | 8.41 |
| drain efficiency (%) | 48.5 | 52.6 | 53.1 | 53.2 | 53.9 | 51.9 |
| peak drain (V) | 2.53 | 2.61 | 2.65 | 2.62 | 2.64 | 2.68 |
| peak gate (V) | 2.97 | 2.86 | 2.94 | 2.91 | 2.91 | 2.91 |
| AM-AM, 0.2 to 0.8 V (dB) | 0.78 | 0.77 | 0.75 | 0.82 | 0.81 | 0.82 |
| duty (%) | 51.1 | 53.4 | 55.1 | 51.2 | 51.9 | 51.1 |
| VDRV at the pin (V) | 3.03 | 3.04 | 3.05 | 3.05 | 3.05 | 3.05 |
| driver gate-source voltage (V) | 3.17 | 3.154 | 3.147 | 3.146 | 3.146 | 3.146 |
| transition, edge_deg (deg) | 56.7 | 73.2 | 74.4 | 73.7 | 82.6 | 74.4 |
| turn-on voltage, von_pct (%) | 16.8 | 46.6 | 54.9 | 34.3 | 48.6 | 27.9 |
| AM-PM span (deg) | 34.5 | 30.7 | 29.8 | 33.7 | 32.0 | 34.8 |
| VDRV current (mA) | not run | 27.8 | 30.5 | 30.3 | 35.1 | 30.3 |

#### slow_hot

| figure | present | a1 | a2 | a3 | a4 | a5 |
|---|---|---|---|---|---|---|
| output power (dBm) | 5.46 | 6.37 | 6.79 | 6.48 | 6.84 | 6.52 |
| drain efficiency (%) | 38.7 | 42.0 | 44.3 | 43.2 | 44.6 | 41.6 |
| peak drain (V) | 2.20 | 2.27 | 2.35 | 2.32 | 2.36 | 2.37 |
| peak gate (V) | 2.66 | 2.49 | 2.66 | 2.58 | 2.59 | 2.58 |
| AM-AM, 0.2 to 0.8 V (dB) | 1.13 | 1.12 | 1.08 | 1.16 | 1.17 | 1.17 |
| duty (%) | 48.9 | 48.4 | 52.2 | 47.7 | 48.5 | 47.7 |
| VDRV at the pin (V) | 2.87 | 2.88 | 2.88 | 2.88 | 2.89 | 2.88 |
| driver gate-source voltage (V) | 3.03 | 3.014 | 3.011 | 3.009 | 3.010 | 3.009 |
| transition, edge_deg (deg) | 53.2 | 60.0 | 66.9 | 65.6 | 73.1 | 67.3 |
| turn-on voltage, von_pct (%) | 16.5 | 26.6 | 41.9 | 23.0 | 31.8 | 17.9 |
| AM-PM span (deg) | 38.8 | 37.7 | 35.0 | 39.7 | 38.8 | 40.8 |
| VDRV current (mA) | not run | 20.4 | 22.8 | 22.5 | 26.0 | 22.4 |

#### fast_cold

| figure | present | a1 | a2 | a3 | a4 | a5 |
|---|---|---|---|---|---|---|
| output power (dBm) | 9.11 | 9.89 | 9.94 | 9.83 | 10.06 | 9.97 |
| drain efficiency (%) | 57.5 | 61.3 | 61.3 | 61.5 | 61.6 | 60.6 |
| peak drain (V) | 2.82 | 2.90 | 2.92 | 2.90 | 2.93 | 2.96 |
| peak gate (V) | 3.19 | 3.12 | 3.16 | 3.15 | 3.14 | 3.15 |
| AM-AM, 0.2 to 0.8 V (dB) | 0.46 | 0.54 | 0.53 | 0.55 | 0.56 | 0.55 |
| duty (%) | 51.1 | 53.1 | 54.2 | 51.3 | 51.9 | 51.3 |
| VDRV at the pin (V) | 3.19 | 3.21 | 3.21 | 3.21 | 3.22 | 3.21 |
| driver gate-source voltage (V) | 3.30003 | 3.291 | 3.281 | 3.281 | 3.280 | 3.281 |
| transition, edge_deg (deg) | 57.8 | 78.5 | 78.2 | 77.6 | 87.5 | 78.1 |
| turn-on voltage, von_pct (%) | 11.7 | 46.8 | 52.7 | 35.9 | 52.4 | 30.1 |
| AM-PM span (deg) | 30.5 | 27.2 | 26.4 | 29.5 | 27.5 | 30.4 |
| VDRV current (mA) | 27.1 | 37.3 | 40.7 | 40.7 | 47.4 | 40.7 |

### What limits each row

The drain efficiency at slow_hot is out of reach, and its best figure is 44.6 % (a4), below the specification's 45 % as well. Widening the switch from 320 to 480 um raised it by 3.3 to 5.6 points, depending on how well the chain swung the gate, and from 480 to 560 um by 1.4 points. The driver's current at fast_cold grew by 6.7 mA over the same 80 um, so the 50 mA target is reached near 590 um, where no more than about 45 % can be expected. The gain shrinks as the transition grows with the switch at a chain scaled in proportion. At slow_hot edge_deg went from 53 degrees at 320 um to 60 to 67 at 480 um and 73 at 560 um, while the records assume the driver study's 60 degrees. Sizing a3 again for its measured 74 degrees (a5) lowered the turn-on voltage from 34 to 28 % of the peak at typ and from 23 to 18 % at slow_hot, but it cost 0.9 to 1.6 points of drain efficiency at every corner, so the network's tuning is not what holds the efficiency back. Every attempt loses 8.8 to 10.6 points from typ to slow_hot, so 50 % at slow_hot needs about 59 % at typ, 5 points above a4. The other levers give less: the driver study found no sg13_hv chain with a transition below 57 degrees (DR4), the record's drain efficiency moved by less than 0.5 points over loaded Q from 1.0 to 1.5 ("classe_pa, the Class E stage", section Choices), and the feed spiral already has the best Q of the table in "Spiral inductor", section Q table.

The AM-AM deviation at slow_hot is out of reach with the description's levers, and its best figure is 1.08 dB (a2), above the specification's 1 dB as well. It hardly follows the width, with 1.13 dB at 320 um, 1.12 dB at 480 um (a1) and 1.17 dB at 560 um, as the gain and the gate feedthrough grow together. It follows the gate more, 1.08 dB with a2's duty of 52.2 % and gate of 2.66 V against 1.16 dB with a3's 47.7 % and 2.58 V. In a rerun of the present point's amam at slow_hot, read with `pemrf post amam --levels`, 20 log10(A / VDRAIN) falls steadily from -0.34 dB at 0.2 V to -2.60 dB at 0.8 V, and the phase turns by 39 degrees over the same range, which points to a term that does not scale with VDRAIN and is not in phase with the output. a3, a4 and a5 also miss the target at typ (0.81 to 0.82 dB).

The driver's gate-source voltage at fast_cold is met from a1 on, at 3.280 to 3.291 V. The largest value is that of DRV1, the second inverter's NMOS gate, on the first RFIN edge of the run, near 0.07 T, when DRV1 starts from VDRV (3.30003 V in the present point's rerun against 2.88 V in steady drive, 3.281 V in a3). A larger second inverter puts more capacitance on DRV1 and lowers that overshoot. The margin holds for the bench's stop of 5 periods alone. Short stops were run as `make stop-sweep` runs them, with `APPEND=benches/stage/stop_checks.inc ATTEMPT/benches/stage/run benches/tran.sp fast_cold FOLDER stop=N`, and read from ngspice's `meas` in the log.

| stop, periods | present | a3 | a4 |
|---|---|---|---|
| 1 | 3.3380 | 3.3328 | 3.3391 |
| 2 | 3.3321 | 3.3310 | 3.3382 |
| 3 | 3.3079 | not run | 3.2964 |

The present point's figures are those of "Benches", section Stop length. In a4's runs of 1 and 2 periods the peak is again DRV1, on the restart edge, but it starts from VDRV rung up by the stop (3.21 to 3.24 V at the pin in a3 and a4), and the larger chain of a4 rings VDRV higher. The driver's gate-source voltage after short stops is therefore out of reach in these attempts, and the lowest worst case of the stops run is a3's 3.3328 V at one period.

The output power at slow_hot and the drain efficiency at typ are met from a1 on (6.37 to 6.84 dBm, 51.9 to 53.9 %). The gate duty left its range in a1 and a2 (53.4 and 55.1 % at typ), and a3's final inverter with a PMOS to NMOS ratio of 1.33 brought it to 47.7 to 51.9 % in a3, a4 and a5, with 47.65 % at slow_hot in a5 as the closest to the range's edge. The peak drain voltage rises with the width and the smaller MIM to 2.96 V at fast_cold (a5), 0.14 V inside its target.

### Neutralisation run

To tell how much of the AM-AM term is the switch's gate-drain capacitance, a copy of a2's netlist, outside `pemrf block`, which offers no such part, was given a 109 fF cap_cmim (8.47 um square) from DRV1, the inverted gate, to DRAIN, and the shunt MIM lowered by the same amount to 56 fF (6.055 um square). `benches/stage/run benches/amam.sp slow_hot` on it gave 1.01 dB against a2's 1.08 dB, and `benches/stage/run benches/tran.sp slow_hot` gave 39.7 % and 6.51 dBm against a2's 44.3 % and 6.79 dBm, with the network not sized again for the new part. The deviation fell by 0.07 dB only. Either the switch's gate-drain capacitance is a small part of the AM-AM term, or the cancellation is poor because DRV1 switches one inverter delay ahead of GATE, and this run does not tell the two apart. A neutralisation timed with the gate would need a part that the block generator does not have, and it was not tried. The run was made at slow_hot alone.
