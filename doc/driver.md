# Driver

The switch gate of classe_pa is driven from RFIN by two sg13_hv inverters on VDRV, with 95 ohm in series with RFIN ahead of the first. The first stage has an NMOS of 110 um and a PMOS of 280 um, the second an NMOS of 245 um and a PMOS of 420 um, with fingers of 9.8 to 10 um and every length at the rating (0.6 um NMOS, 0.5 um PMOS). The chain is two_stage_245 in benches/driver/chains, and its stage table is under Chosen chain below. The input resistor is an rppd in the block, and it is there to hold the second stage's gate within the 3.3 V rating (see Gate rating).

At the three corners the chain gives a switching transition (edge_deg) of 59 to 61 degrees, a gate duty of 48.3 to 51.9 %, at most 3.288 V across any driver gate, and 27.1 mA from VDRV at fast_cold, all from `make driver-study`.

| corner | edge_deg | gate rise (deg) | gate fall (deg) | duty (%) | VDRV (mA) | largest driver VGS (V) |
|---|---|---|---|---|---|---|
| typ | 60.3 | 88.3 | 77.2 | 51.0 | 20.8 | 3.164 |
| slow_hot | 59.0 | 103.3 | 99.6 | 48.3 | 15.9 | 3.039 |
| fast_cold | 60.5 | 74.9 | 61.0 | 51.9 | 27.1 | 3.288 |

## Choice of the chain

The article's example transition of 20 degrees (the active stage of "Class E with shunt capacitance") is out of reach. Every chain that switched at all three corners gave 57 to 63 degrees. The switch current follows the gate down over most of its fall, and the gate's fall itself takes 61 to 100 degrees in the chosen chain with sg13_hv devices at the rated lengths. This agrees with DR4.

Two stages are chosen over four and six. In exploratory runs that were not kept, chains of equal sg13_hv inverters with a fan-out of 1.2 or more lost their pulses within six to ten stages at slow_hot, so a longer chain needs a low taper and draws more current for the same final stage. The four-stage chain four_stage (taper of about 1.6 to 1.9 into the same final stage) gave the same transition for 43.3 mA at fast_cold instead of 27.1 mA, a duty of 55.6 % at slow_hot and 3.322 V across a driver gate. The six-stage chain six_stage stopped switching at slow_hot with its gate held at 2.85 V, so the switch stayed on (`benches/driver/run six_stage slow_hot build/driver/six_stage_slow_hot`), and it drew 52.5 mA at fast_cold. A two-stage chain puts the largest load on RFIN instead: 11.2 to 15.2 mW from the RFIN source, the input resistor included, which counts in tran.total_eff_pct.

The final stage sets the edge only weakly. The two-stage chains below scale both stages and the input resistance together (figures from `make driver-study`):

| chain | final NMOS (um) | edge_deg at typ | edge_deg at fast_cold | VDRV at fast_cold (mA) | gate high at slow_hot (V) |
|---|---|---|---|---|---|
| two_stage_190 | 190 | 62.2 | 62.6 | 22.3 | 2.584 |
| two_stage_245 | 245 | 60.3 | 60.5 | 27.1 | 2.667 |
| two_stage_300 | 306 | 58.8 | 59.0 | 32.7 | 2.716 |
| two_stage_360 | 368 | 57.6 | 57.9 | 38.5 | 2.747 |

From 190 to 368 um the final stage costs 16 mA at fast_cold and buys under 5 degrees. two_stage_190 lets the gate reach only 2.584 V at slow_hot, 19 mV above the 90 % level that the gate rise is measured to, so a smaller chain would lose its full swing. two_stage_245 is the smallest chain that keeps a margin there, which also keeps VDRV current well under the 50 mA target at fast_cold (DR16).

The duty is set by the ratio of pull-up to pull-down in each stage. The second stage's PMOS is 1.7 times its NMOS, where about 2.6 would give equal currents at typ (VGS and VDS of 3 V, an operating-point run that was not kept), so the gate falls early enough to bring the duty to 51 % at typ. A second stage of 220 and 500 um gave 55 % at typ in an exploratory run. The spread over the corners is 3.6 points.

## Gate rating

When RFIN rises after a rest, the first stage's output is at VDRV, and the input edge pushes it above VDRV through the first stage's gate-drain and channel charge before its NMOS pulls it down. That output is the second stage's NMOS gate. With RFIN straight into the first stage (two_stage_245_direct), the second stage's NMOS saw 3.53 V at slow_hot and 3.64 V at fast_cold (`benches/driver/run two_stage_245_direct CORNER build/driver/two_stage_245_direct_CORNER`). A larger fan-out from the first stage lowers this only a little (3.53 V at fast_cold for a fan-out of 4 in an exploratory run that was not kept), and it slows the first stage below what slow_hot needs. The 95 ohm resistor slows the first stage's input edge, which brings the peak to 3.288 V at fast_cold. In steady drive the same node peaks at 2.83 V (a separate measurement from the second nanosecond on, not kept), so the margin of 12 mV belongs to the first edge after a rest, which the tran bench's stop and restart repeats. At typ the direct chain's gate rise was not monotonic, and its run failed the rise comparison (102.2 against 95.4 degrees).

The switch gate itself peaks at 3.179 V at fast_cold (tran.vgs_peak_v is the tran bench's row).

## Testbench

benches/driver/driver.sp runs one chain at one corner. The chain comes from a table in benches/driver/chains (finger width, finger count and length of each device, and the input resistance), which benches/driver/chain.awk turns into instances of the kit's sg13_hv_nmos and sg13_hv_pmos in the form the Switch primitive writes (`XM1 D G S B sg13_hv_nmos w= l= ng=`). The corner files in benches/driver/corners select mos_tt, mos_ss or mos_ff, the temperature and VDRV.

| part | value |
|---|---|
| RFIN | ideal pulse from 0 to VDRV, 2.4 GHz, 20 ps edges, 50 % at mid-swing, low for the first period |
| VDRV | ideal source through 1 nH and 0.2 ohm to the pin |
| VDRV bypass | ideal capacitors: 150 pF at the pin and 300 pF in series with 1.5 ohm (sqrt(L/C) for 1 nH and 450 pF) |
| load of the chain | the switch switch_f32_w10000_l600_b3000 (32 fingers of 10 um, L = 0.6 um) from build/spice, written by `make build` |
| drain | 0.8 V through 5 nH, 0.5 pF to ground, 50 ohm through 8.6 nH and 0.66 pF in series |
| run | 32 periods (one at rest, 30 driven, one more for the last turn-off), step 1/400 period, one thread |
| window | the ten pulses launched in driven periods 21 to 30 |

The drain network is a stand-in for the sized stage, which did not exist when the study was run. Its current at turn-off is 27 to 36 mA, of the stage's size. It is not tuned for zero-voltage switching, and part of the current's fall at turn-off comes from the network, so edge_deg moves on the sized stage: the tran bench gives 53.2 to 57.8 degrees on the schematic of classe_pa (doc/benches.md), against 59.0 to 60.5 here.

| figure | definition |
|---|---|
| edge_deg | the kit device's drain current (the probe @n.xswitch.xm1.nsg13_hv_nmos[ids]) falling from 90 % to 10 % of its value at turn-off, taken where the gate falls through 90 % of its high level in that pulse, averaged over the window |
| gate rise, gate fall | 10 % to 90 % of VDRV, averaged over the window |
| duty | time with the gate above VDRV/2, over the period |
| gate low, gate high | least and greatest gate voltage in the window |
| current at turn-off | the drain current where edge_deg starts |
| VDRV | average current of the ideal source in the window, and that current times VDRV |
| final stage | average current into the last stage's supply |
| RFIN | average power from the RFIN source, the input resistor included |
| largest driver VGS | greatest gate-source voltage of any driver NMOS or PMOS over the whole run, the first edge after the rest included |
| VDRV pin low, high | least and greatest voltage at the VDRV pin in the window |

Each kind of figure is compared in every run with a second computation, and benches/driver/figures.awk fails the run when one lies beyond its tolerance in benches/driver/comparisons.txt. The edge, rise, fall and duty are counted again on the waveform resampled at the step (samples between the levels with the slope of the edge, and samples above VDRV/2), which finds a factor of 2 or a swapped edge. The levels are read again from the resampled gate. The VDRV current is compared with the sum of the stage currents, each through its own 0 V source, and the VDRV power with the power into the chain at the pin plus the losses in the wiring and the damping resistor. The RFIN power is compared with the power into the first stage plus the resistor's loss computed from its voltage, and the largest VGS with a separate measurement of each node. The table at the end lists both values for the chosen chain.

## Running

`make driver-study` runs every chain of DRIVER_CHAINS at the three corners, two ngspice runs at a time, in build/driver/CHAIN_CORNER, and rewrites the part of this document after the marker below from the runs (benches/driver/report). It fails when ngspice fails, when the log holds an error, when a figure is missing or not a number, or when a comparison is beyond its tolerance. It is not part of `make check`. `make test-driver-study` (part of `make check`) runs the checks, the chain tables and the report on cases of their own (benches/driver/test).

One run of 32 periods took 1.5 to 2.5 s for a two-stage chain and 2.7 to 4.1 s for four stages on this machine over three runs of `make driver-study`, two ngspice runs at a time (the run column below holds the last), and 4.1 to 4.7 s for six stages at typ and fast_cold (`benches/driver/run six_stage CORNER build/driver/six_stage_CORNER`).

## Open items

| item | state |
|---|---|
| the article's 20-degree transition | not reached, 59 to 61 degrees |
| largest driver VGS at fast_cold | 3.288 V against 3.3 V, set by the first edge after a rest |
| the RFIN source | the study assumes an ideal source, and the chain loads it with 11 to 15 mW |
| sf, fs and the other corner crossings | not run, so the duty there is unknown |
| the sized stage and the extracted netlist | not run, the drain network is the stand-in above |

## Results

<!-- generated by make driver-study from here on; edit benches/driver/report, not the text below -->

### Chosen chain

The chain two_stage_245, from benches/driver/chains/two_stage_245.txt:

| stage | NMOS finger (um) | NMOS fingers | NMOS L (um) | PMOS finger (um) | PMOS fingers | PMOS L (um) |
|---|---|---|---|---|---|---|
| 1 | 10 | 11 | 0.6 | 10 | 28 | 0.5 |
| 2 | 9.8 | 25 | 0.6 | 10 | 42 | 0.5 |

RFIN reaches stage 1 through 95 ohm.

### Figures

Each table was made by `make driver-study` (benches/driver/run CHAIN CORNER FOLDER for each row). Angles are degrees of the 2.4 GHz period, and seconds are the wall time of the ngspice run.

#### typ

| chain | edge_deg | gate rise (deg) | gate fall (deg) | duty (%) | gate low (V) | gate high (V) | current at turn-off (mA) |
|---|---|---|---|---|---|---|---|
| two_stage_190 | 62.2 | 97.2 | 85.4 | 51.2 | -0.002 | 2.911 | 31.9 |
| two_stage_245 | 60.3 | 88.3 | 77.2 | 51.0 | -0.014 | 2.959 | 32.1 |
| two_stage_300 | 58.8 | 82.3 | 71.9 | 50.6 | -0.021 | 2.987 | 32.1 |
| two_stage_360 | 57.6 | 78.8 | 68.5 | 50.3 | -0.023 | 3.003 | 32.1 |
| four_stage | 60.0 | 87.0 | 68.5 | 51.0 | -0.062 | 3.054 | 32.5 |

| chain | VDRV (mA) | VDRV (mW) | final stage (mA) | RFIN (mW) | largest driver VGS (V) | VDRV pin low (V) | VDRV pin high (V) | run (s) |
|---|---|---|---|---|---|---|---|---|
| two_stage_190 | 17.2 | 51.6 | 9.3 | 10.3 | 3.160 | 2.991 | 3.004 | 2.4 |
| two_stage_245 | 20.8 | 62.4 | 10.8 | 13.1 | 3.164 | 2.990 | 3.004 | 2.1 |
| two_stage_300 | 24.9 | 74.6 | 12.5 | 16.1 | 3.166 | 2.988 | 3.005 | 2.1 |
| two_stage_360 | 29.0 | 87.0 | 14.3 | 19.2 | 3.168 | 2.987 | 3.005 | 2.2 |
| four_stage | 34.0 | 102.0 | 10.4 | 6.9 | 3.203 | 2.988 | 2.998 | 3.2 |

#### slow_hot

| chain | edge_deg | gate rise (deg) | gate fall (deg) | duty (%) | gate low (V) | gate high (V) | current at turn-off (mA) |
|---|---|---|---|---|---|---|---|
| two_stage_190 | 59.5 | 123.9 | 119.3 | 48.3 | 0.015 | 2.584 | 26.8 |
| two_stage_245 | 59.0 | 103.3 | 99.6 | 48.3 | -0.003 | 2.667 | 27.2 |
| two_stage_300 | 58.3 | 93.1 | 90.5 | 47.9 | -0.014 | 2.716 | 27.4 |
| two_stage_360 | 57.5 | 87.4 | 85.2 | 47.6 | -0.019 | 2.747 | 27.5 |
| four_stage | 62.6 | 108.4 | 91.0 | 55.6 | 0.039 | 2.826 | 29.4 |

| chain | VDRV (mA) | VDRV (mW) | final stage (mA) | RFIN (mW) | largest driver VGS (V) | VDRV pin low (V) | VDRV pin high (V) | run (s) |
|---|---|---|---|---|---|---|---|---|
| two_stage_190 | 13.1 | 37.3 | 7.3 | 8.9 | 3.034 | 2.843 | 2.853 | 1.6 |
| two_stage_245 | 15.9 | 45.3 | 8.5 | 11.2 | 3.039 | 2.842 | 2.853 | 2.2 |
| two_stage_300 | 19.0 | 54.0 | 9.8 | 13.9 | 3.042 | 2.840 | 2.854 | 2.1 |
| two_stage_360 | 22.1 | 62.9 | 11.2 | 16.5 | 3.045 | 2.839 | 2.855 | 2.4 |
| four_stage | 25.6 | 72.9 | 8.7 | 5.8 | 3.082 | 2.842 | 2.848 | 3.8 |

#### fast_cold

| chain | edge_deg | gate rise (deg) | gate fall (deg) | duty (%) | gate low (V) | gate high (V) | current at turn-off (mA) |
|---|---|---|---|---|---|---|---|
| two_stage_190 | 62.6 | 81.6 | 66.5 | 52.2 | -0.024 | 3.154 | 35.6 |
| two_stage_245 | 60.5 | 74.9 | 61.0 | 51.9 | -0.028 | 3.179 | 35.6 |
| two_stage_300 | 59.0 | 70.5 | 57.5 | 51.7 | -0.028 | 3.193 | 35.6 |
| two_stage_360 | 57.9 | 68.2 | 54.7 | 51.5 | -0.028 | 3.199 | 35.6 |
| four_stage | 59.4 | 69.8 | 51.1 | 50.3 | -0.072 | 3.260 | 35.9 |

| chain | VDRV (mA) | VDRV (mW) | final stage (mA) | RFIN (mW) | largest driver VGS (V) | VDRV pin low (V) | VDRV pin high (V) | run (s) |
|---|---|---|---|---|---|---|---|---|
| two_stage_190 | 22.3 | 70.1 | 11.6 | 12.0 | 3.285 | 3.140 | 3.154 | 1.9 |
| two_stage_245 | 27.1 | 85.4 | 13.6 | 15.2 | 3.288 | 3.138 | 3.154 | 2.3 |
| two_stage_300 | 32.7 | 103.0 | 16.0 | 18.8 | 3.289 | 3.136 | 3.155 | 2.3 |
| two_stage_360 | 38.5 | 121.2 | 18.5 | 22.3 | 3.289 | 3.134 | 3.155 | 2.2 |
| four_stage | 43.3 | 136.4 | 12.7 | 8.1 | 3.322 | 3.134 | 3.149 | 3.1 |

### Second computations

Every run compares each kind of figure with a second computation (benches/driver/figures.awk), and a run beyond a tolerance fails. The chain two_stage_245, from `make driver-study`:

| figure | second computation | tolerance | typ | slow_hot | fast_cold |
|---|---|---|---|---|---|
| edge_deg | edge_check_deg | 2 | 60.35, 60.3 | 59.04, 58.95 | 60.52, 60.3 |
| gate_rise_deg | rise_check_deg | 2 | 88.31, 88.2 | 103.3, 103.4 | 74.86, 74.7 |
| gate_fall_deg | fall_check_deg | 2 | 77.15, 77.4 | 99.56, 99 | 61.01, 61.2 |
| duty_pct | duty_check_pct | 0.5 | 50.99, 51 | 48.26, 48.23 | 51.9, 51.75 |
| gate_low_v | gate_low_check_v | 0.005 | -0.01438, -0.01436 | -0.003437, -0.003419 | -0.02752, -0.02751 |
| gate_high_v | gate_high_check_v | 0.005 | 2.959, 2.959 | 2.667, 2.667 | 3.179, 3.179 |
| vdrv_ma | stage_sum_ma | 1 % | 20.8, 20.83 | 15.88, 15.91 | 27.11, 27.14 |
| vdrv_mw | balance_mw | 1 % | 62.41, 62.49 | 45.26, 45.35 | 85.4, 85.48 |
| rfin_mw | rfin_check_mw | 1 % | 13.05, 13.05 | 11.22, 11.22 | 15.17, 15.17 |
| vgs_driver_peak_v | vgs_check_v | 0.005 | 3.164, 3.164 | 3.039, 3.039 | 3.288, 3.288 |
