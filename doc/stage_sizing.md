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
