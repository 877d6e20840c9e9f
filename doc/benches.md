# Benches

classe_pa is judged by two testbenches, benches/tran.sp and benches/amam.sp, which `signoff run signoff/classe.toml` runs at typ, slow_hot and fast_cold. Until the block has a layout, both run on the schematic that `pemrf block` writes (`layout = ""` in the configuration), with the spiral model of models/spiral.spice. Each deck feeds VDRAIN and VDRV through 1 nH and 0.2 ohm, the largest source impedance that the block accepts, moves VDRAIN at 0.14 V/ns, the specified slew, and drives RFIN from an ideal rail-to-rail source on the corner's VDRV with 50 % pulses and 20 ps edges. The load is 50 ohm at RFOUT. The transient's step is at most 1/400 of the 2.4 GHz period T. Each deck writes its waveforms with `wrdata`, and signoff's `post` command, `pemrf post tran` or `pemrf post amam`, prints the figures from them (section Post-processing).

## tran

VDRAIN ramps from 0 to vdd (0.8 V) at 0.14 V/ns from t = 0 while the drive runs. After 30 periods RFIN is held low for `stop` periods (5 in the bench), the drive restarts for 10 periods with VDRAIN at vdd, and a 20-degree lagging phase step follows, held for the last 5 periods, 50 periods in all. Power, efficiency, harmonics, duty, turn-on voltage and transition are taken over periods 21 to 30, and every peak over the whole run, the ramp, the stop, the restart and the step included.

| figure | row | limit |
|---|---|---|
| pout_dbm | pout | at least 5 dBm |
| drain_eff_pct | drain_eff | at least 45 % |
| vds_peak_v | vds_peak | at most 3.3 V |
| vgs_peak_v | vgs_peak | at most 3.3 V |
| h2_dbc | h2 (stretch) | at most -30 dBc |
| total_eff_pct | total_eff (stretch) | at least 30 % |
| duty_pct | duty (project) | 47 to 53 % |
| vdrv_peak_v | vdrv_peak (project) | at most 3.3 V |
| vgs_driver_peak_v | vgs_driver_peak (project) | at most 3.3 V |
| edge_deg | edge (reported) | |
| von_pct | von (reported) | |

The switch current isw is the kit model's drain current of the switch, probed as `@n.xdut.xsw.xm1.nsg13_hv_nmos[ids]`, which is reachable on the schematic. The driver inputs are DRVIN and DRV1.

## amam

One transient per corner steps VDRAIN through the 15 levels from 0.10 to 0.80 V at 0.14 V/ns, each held 12 periods and measured over its last 5, 180 periods in all. A 180-degree phase step of RFIN starts the 0.35 V level, ahead of that level's window.

| figure | row | limit |
|---|---|---|
| dev_db | amam | at most 1 dB |
| dev_low_db | amam_low (stretch) | at most 1 dB |
| vds_peak_v | amam_vds_peak (project) | at most 3.3 V |
| ampm_span_deg | ampm_span (reported) | |

## Results on the schematic

From `signoff run signoff/classe.toml` of 2026-12-24, on the schematic of the first design point (doc/classe_pa.md), with RFIN driven from the benches' ideal source with 20 ps edges, for which alone the duty figures hold. Every row fails in signoff for want of a layout, and the rows missed on the schematic stand on signoff/pending with their figures.

| figure | limit | typ | slow_hot | fast_cold |
|---|---|---|---|---|
| tran.pout_dbm | at least 5 | 7.42 | 5.46 | 9.11 |
| tran.drain_eff_pct | at least 45 | 48.5 | 38.7 (missed) | 57.5 |
| tran.vds_peak_v | at most 3.3 | 2.53 | 2.20 | 2.82 |
| tran.vgs_peak_v | at most 3.3 | 2.97 | 2.66 | 3.19 |
| tran.h2_dbc | at most -30 (stretch) | -14.0 | -14.4 | -14.1 |
| tran.total_eff_pct | at least 30 (stretch) | 6.3 | 5.4 | 7.1 |
| tran.duty_pct | 47 to 53 | 51.1 | 48.9 | 51.1 |
| tran.vdrv_peak_v | at most 3.3 | 3.03 | 2.87 | 3.19 |
| tran.vgs_driver_peak_v | at most 3.3 | 3.17 | 3.03 | 3.30003 (missed) |
| tran.edge_deg | reported | 56.7 | 53.2 | 57.8 |
| tran.von_pct | reported | 16.8 | 16.5 | 11.7 |
| amam.dev_db | at most 1 | 0.78 | 1.13 (missed) | 0.46 |
| amam.dev_low_db | at most 1 (stretch) | 2.25 | 2.87 | 1.62 |
| amam.vds_peak_v | at most 3.3 | 2.52 | 2.19 | 2.81 |
| amam.ampm_span_deg | reported | 34.5 | 38.8 | 30.5 |

## Second computations

`make stage-checks` runs the benches outside signoff at typ through benches/stage/run, which puts the corner's libraries and the netlists ahead of the deck, and compares each kind of figure that no other test compares with a second computation. benches/stage/compare fails when one lies beyond its tolerance, and `make test-stage-checks` holds it to cases just inside and just past each tolerance on both sides, a missing value and a garbled one. The harmonic ratio and the AM-AM deviation are compared in the tests of the post-processing (section Tests).

| figure | second computation | tolerance | `make stage-checks` of 2026-12-24 |
|---|---|---|---|
| drain_eff_pct | pout over ngspice's own `meas avg` of v(vdrain) i(vdrain_meter) over periods 21 to 30 | 1 % | 48.4734 against 48.4709 (+0.005 %) |
| duty_pct | the gate resampled by ngspice's `linearize` and the share of the window above half of VDRV | 0.5 points | 51.148 against 51.250 (-0.10 points) |
| vdrv_peak_v | ngspice's `meas max` of v(vdrv) | 1 mV | 3.03209 against 3.03209 |
| the amplitude at 0.20, 0.50 and 0.80 V of the stepped sweep (`pemrf post amam --levels`) | a separate run at each level held for 30 periods, by ngspice's `fourier` over its last period | 0.2 dB | +0.0012, +0.0001 and +0.0001 dB |

The stepped sweep therefore settles within its 7 unmeasured periods at these levels, to 0.0012 dB of a run held for 30 periods.

## Stop length

`make stop-sweep` of 2026-12-24 ran tran at fast_cold, where VDRV is highest, with the drive stopped for 1 to 20 periods (the deck's `.param stop`), and read the peaks over each whole run with ngspice's `meas`, because the post-processing follows the 5-period schedule alone. benches/stage/stops collects them and names the largest VDRV, and `make test-stage-checks` holds it to cases with the largest early and late and to a run without its peaks.

| stop, periods | 1 | 2 | 3 | 4 to 6 | 7 | 8 | 9 | 10 | 11 to 13 | 14 | 15 | 16 | 17 to 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| largest VDRV at the pin (V) | 3.2029 | 3.1935 | 3.1935 | 3.1935 | 3.1935 | 3.1935 | 3.1935 | 3.1935 | 3.1935 | 3.1935 | 3.1935 | 3.1935 | 3.1935 |
| largest driver gate-source voltage (V) | 3.3380 | 3.3321 | 3.3079 | 3.3000 | 3.3009 | 3.3026 | 3.3016 | 3.3001 | 3.3000 | 3.3001 | 3.3002 | 3.3001 | 3.3000 |

The largest VDRV, 3.2029 V, comes with a stop of one period and stays under the 3.3 V of vdrv_peak_v, and from two periods on the peak of the run is that of the driven stage, 3.1935 V. The driver's gate-source voltage passes 3.3 V for stops of 1 to 3, 7 to 10 and 14 to 16 periods, by up to 38 mV, and lies within 0.05 mV of 3.3 V for the rest, so the margin that the bench's 5-period stop shows is not general. This stands on signoff/pending as miss:classe:stop_sweep_vgs_driver.

## Run time

`make bench-timing` of 2026-12-24 ran both benches at the three corners on the schematic, all six runs at once as signoff runs them, each with one ngspice thread, on an 8-core machine. The wall time of each run (benches/stage/run writes it to the run folder's `seconds`):

| bench | typ | slow_hot | fast_cold |
|---|---|---|---|
| tran, 50 periods | 80.6 s | 81.8 s | 82.0 s |
| amam, 180 periods | 274.3 s | 279.4 s | 281.0 s |

The benches' `minutes` in signoff/classe.toml are 5 for tran and 15 for amam, about four and three times these times. The whole `signoff run signoff/classe.toml` of 2026-12-24 took 357 s for its spec group, with its six runs in parallel. On 8 cores CI therefore spends about 6 minutes on classe_pa beside the primitives' sign-off, and `.ci/run` as a whole is expected near 20 minutes. On 2 cores the six runs take about 1100 s of one core, about 9.5 minutes two at a time. The clean-clone `.ci/run` of 2026-12-24 before classe_pa was added to it used 28 minutes of CPU time, at least 14 minutes on 2 cores, so the whole is expected at 25 to 35 minutes there, within the 60-minute limit. This is an estimate from these figures, and no 2-core machine was used. The times are those of the schematic; the extracted netlist will be slower (the pending row unbuilt:study:bench_timing).

## Post-processing

The tran and amam decks write their waveforms into the run folder with `wrdata`, after `set wr_singlescale` and `set wr_vecnames`, so the file holds a header line of vector names and one row per time point. signoff then runs the bench's `post` command, `pemrf post tran` or `pemrf post amam`, which reads $SIGNOFF_DIR/tran.txt or $SIGNOFF_DIR/amam.txt and prints each figure once as `name = number` with six significant digits. `--file PATH` reads another file, and `--frequency HZ` sets the drive frequency, 2.4 GHz by default, for tests at other frequencies. `pemrf post amam --levels` prints, after the figures, the amplitude of RFOUT's fundamental and its phase against RFIN's at every level (amplitude_v_at_010 and phase_deg_at_010 to amplitude_v_at_080 and phase_deg_at_080, named by the level in hundredths of a volt), which the second computations below read and signoff does not. The computations are in the crate pemrf-post (crates/post), which depends on no other crate of the project.

| file | columns |
|---|---|
| tran.txt | time rfout rfin drain gate vdrain idrain vdrv idrv irfin isw drv_in_1 ... drv_in_K |
| amam.txt | time rfout rfin drain vdrain |

vdrain and vdrv are the voltages at the block's pins, and idrain, idrv and irfin the currents into them, positive when the block draws power. isw is the switch's drain current, and drv_in_1 to drv_in_K are the inputs of the K driver inverters, RFIN first, with K at least 1. T is the period of the drive.

### Method

A harmonic is taken by an exact DFT over the window's whole periods, after the column has been resampled linearly onto a uniform grid of 1024 points per period that starts at a whole period, so its phase counts from t = 0. A harmonic below 1e-9 of the column's largest magnitude in the window counts as absent, because the DFT of a constant leaves rounding noise there. A mean of a product (vdrain times idrain) is the trapezoidal integral over the rows, with the window's ends interpolated, divided by the window's length. A crossing is placed by linear interpolation between the two rows around it, and a peak is the largest row.

### tran

The run lasts 50 periods from t = 0. VDRAIN ramps from 0 while the drive runs, RFIN is held low for periods 31 to 35, the drive restarts for periods 36 to 45, and a 20-degree lagging phase step follows for periods 46 to 50. The steady figures are taken over periods 21 to 30 (t from 20 T to 30 T), and the peaks over the whole run. The gate level of a turn-on or turn-off is half the mean of vdrv over the window.

| figure | definition |
|---|---|
| pout_dbm | A1^2 / (2 x 50 ohm) in dBm, where A1 is the amplitude of rfout's fundamental |
| drain_eff_pct | that power over the mean of vdrain x idrain |
| h2_dbc | 20 log10(A2 / A1), with A2 the amplitude of rfout's second harmonic |
| total_eff_pct | that power over the sum of the means of vdrain x idrain, vdrv x idrv and rfin x irfin |
| duty_pct | the fraction of the window in which the gate exceeds its switching level |
| von_pct | at each turn-on (the gate rising through its level), drain over the largest drain of the period before it, and the largest such ratio over the window |
| edge_deg | the article's active stage of "Class E with shunt capacitance", in degrees of T and averaged over the window's turn-offs |
| vds_peak_v | the largest drain |
| vgs_peak_v | the largest gate, the switch's source being VSS at 0 V |
| vdrv_peak_v | the largest vdrv |
| vgs_driver_peak_v | the largest gate-source voltage of any driver device, drv_in_k on each NMOS and vdrv - drv_in_k on each PMOS |

For edge_deg, each turn-off is the gate falling through its level. The gate's high level is its largest value over the period before, and the gate starts to fall where it passes 90 % of that level. The transition is the time in which isw falls from 90 % to 10 % of its value at that instant. A gate whose high level lies below its switching level divided by 0.9 passes the 90 % point only after the turn-off, and it is taken there.

### amam

The run holds 15 levels k = 0 to 14 of VDRAIN = 0.10 + 0.05 k V. Level k occupies periods 12 k + 1 to 12 k + 12 and is measured over its last 5 periods (t from (12 k + 7) T to (12 k + 12) T). A 180-degree phase step of RFIN starts the 0.35 V level (k = 5), ahead of its window.

| figure | definition |
|---|---|
| dev_db | (max g - min g) / 2 over the 13 levels from 0.20 to 0.80 V, with g = 20 log10(A / VDRAIN), A the amplitude of rfout's fundamental in the level's window and VDRAIN the level's nominal value |
| dev_low_db | the same over all 15 levels |
| ampm_span_deg | the largest minus the least, over the 13 levels, of the phase of rfout's fundamental against rfin's, each level's phase moved by whole turns to lie within 180 degrees of the level before |
| vds_peak_v | the largest drain over the whole run |

### Failures

A figure that cannot be computed is not printed. Its name and the cause go to standard error, the figures that could be computed are still printed, and the command exits with 1. ngspice prints times to nine significant digits, so a run's ends are judged with a slack of 1e-5 T and its steps with a slack of 0.1 %.

| condition | figures that fail |
|---|---|
| the file is missing or empty, its first line is not a header of vector names, or a name appears twice | every figure |
| a row has more or fewer fields than the header, a field is not a number or not finite, or the time goes back | every figure |
| the frequency is not a positive finite number | every figure |
| a column is missing, or drv_in_1 to drv_in_K are not all there | the figures that read it |
| the rows do not reach from t = 0 to 50 T (tran) or 180 T (amam) | the peaks |
| the rows do not cover a window, or a step that reaches into it is longer than T/100, so that a period holds fewer than 100 points | the figures of that window, and in amam those whose range holds the level |
| no turn-on or no turn-off in the window | von_pct or edge_deg |
| rfout has no fundamental in the tran window | pout_dbm, h2_dbc and the efficiencies |
| the mean power drawn from VDRAIN, or from the three sources together, is not positive | drain_eff_pct or total_eff_pct |
| rfout has no fundamental in a level's window | dev_db and dev_low_db, or dev_low_db alone below 0.20 V |
| rfin has no fundamental in a level's window from 0.20 V up | ampm_span_deg |
| the mean vdrv over the window is not positive | duty_pct, von_pct and edge_deg |
| the drain's peak before a turn-on is not positive | von_pct |
| isw is not positive where the gate starts to fall, or does not fall to 10 % within a period | edge_deg |

Note that isw is the device's drain current, so after turn-off it also carries the switch's share of the drain capacitance's current, and a deck whose isw stays above 10 % through the rise of the drain voltage fails edge_deg.

### Tests

The tests write synthetic waveforms into a temporary folder as wrdata does, with nine significant digits and steps that cycle through T/400, T/640, T/1000 and T/512, plus rows at the corners of each piecewise-linear shape. They run with `make test`.

| test file | what it holds |
|---|---|
| crates/post/tests/tran.rs | every figure on a nominal run (10 dBm, 62.5 %, -33.98 dBc, 50 %, 4 %, 30 degrees), stated harmonics, duties of 47 and 53 %, turn-on voltages, ramps of 20 and 45 degrees, the mean of 20 and 40 degrees, the largest turn-on ratio and every peak early and late in both orders, a gate of 1.51 and 1.49 V against the 1.5 V level, a current that stops at 9 and 11 %, steps of T/100 and T/99, a run one step short and one within the slack, and each failure of the table on its own |
| crates/post/tests/amam.rs | the deviation of stated gains in both orders, a low gain at 0.15 V (dev_low_db only) and at 0.20 V (both), a settling swell that ends with period 12 k + 7 (no effect) and with 12 k + 8 (an effect), phases that wrap across 180 degrees in both directions, the drain peak early and late, and the failures |
| crates/post/tests/ngspice.rs | the harmonic ratio against ngspice's fourier |
| crates/post/tests/line.rs | the printed form of a figure |
| crates/pemrf/tests/post.rs | the command's output format, $SIGNOFF_DIR, a figure left out with exit 1, a missing file or folder, and the level figures of `--levels` against a synthetic sweep of gain 2 and a phase rising 2 degrees a level |

The harmonic ratio, the AM-AM deviation and the duty are each compared once with a second computation.

| figure | second computation | agreement required |
|---|---|---|
| h2_dbc | ngspice's `fourier` over the last of 30 periods of a trapezoid of unequal edges through an RC low-pass, simulated by ngspice -b in the test with steps chosen by ngspice, against the DFT of the same rows read back through wrdata | 0.005 dB on the ratio, 1e-4 of the fundamental's amplitude, 0.05 degrees on the phase of the second harmonic against the fundamental |
| dev_db | a hand calculation on four points with gains 2.5, 2.75, 2.5 and 2.75, so 10 log10(1.1) = 0.413927 dB | 1e-6 dB |
| duty_pct | a gate of 1.6 + 2 cos(wt) V, above 1.5 V for acos(-0.05) / pi = 51.592 % of each period, read back through the file | 0.001 points |

The ngspice test fails when ngspice is not on PATH. In a run of `cargo test --release -p pemrf-post --test ngspice` on this machine with ngspice-45, ngspice's fourier and the DFT both gave -12.7546 dBc.
