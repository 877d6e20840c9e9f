# Stage sizing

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

The series spiral's resistance and substrate capacitance were written back from the model's values that `pemrf block` printed, and the description sized again, until each lay within 0.05 % of the model at the drawn geometry. The switch values of a1 and a4 come from the study deck benches/studies/stage_switch_typ.sp, run by hand with its switch replaced by the attempt's cell (switch_f48_w10000_l600_b3000, switch_f56_w10000_l600_b3000) from the attempt's netlist. Both of its charge comparisons stayed within 0.5 %, and every value lies within 0.7 % of the 320 um values scaled with the width. The VDRV current is the mean of idrv in the tran file over periods 21 to 30, and the gate levels and driver node peaks quoted in this section were read from the same file, each with a short script that was not kept. The present point's figures are those of "Benches", section Results on the schematic. Its VDRV current comes from a rerun of its tran at fast_cold, which gave the same figures.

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

To tell how much of the AM-AM term is the switch's gate-drain capacitance, a2's netlist was edited by hand (not by `pemrf block`, which offers no such part) with a 109 fF cap_cmim (8.47 um square) from DRV1, the inverted gate, to DRAIN, and the shunt MIM lowered by the same amount to 56 fF (6.055 um square). `benches/stage/run benches/amam.sp slow_hot` on it gave 1.01 dB against a2's 1.08 dB, and `benches/stage/run benches/tran.sp slow_hot` gave 39.7 % and 6.51 dBm against a2's 44.3 % and 6.79 dBm, with the network not sized again for the new part. The deviation fell by 0.07 dB only. Either the switch's gate-drain capacitance is a small part of the AM-AM term, or the cancellation is poor because DRV1 switches one inverter delay ahead of GATE, and this run does not tell the two apart. A neutralisation timed with the gate would need a part that the block generator does not have, and it was not tried. The run was made at slow_hot alone.
