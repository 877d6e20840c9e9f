# classe_pa, the Class E stage

classe_pa is the integrated Class E stage at 2.4 GHz with its driver. A 320 um sg13_hv_nmos switch pulls the drain node DRAIN to VSS. A cap_cmim array from DRAIN to VSS trims the shunt capacitance, a TopMetal2 spiral feeds DRAIN from VDRAIN, and a second spiral with the filter capacitor C0 forms the series branch from DRAIN through the node SER to RFOUT. VDRAIN and VDRV each carry a damped bypass to VSS. Two sg13_hv inverters drive the switch gate GATE from RFIN through a 95 ohm rppd input resistor, and a weak rppd pull-down holds an undriven RFIN low while VDRV is steady.

The schematic is written by the block generator (crates/blocks) from the sizing record:

    pemrf block --record sizing/classe_pa.toml --out build/spice/classe_pa.spice

`make build` runs this after `pemrf build`. The netlist holds only subcircuit calls of the primitives' cells (the Switch, CmimArray, RppdArray and Spiral of "Primitives") and of the inverter cells, so it contains no ideal element. The layout of the block is not drawn yet.

## Ports

| port | direction | description |
|---|---|---|
| RFIN | input | drive, rail to rail on VDRV from a source of at most 25 ohm with edges of at most 50 ps (0 to 100 %), and low whenever the drive is stopped and VDRAIN is present, with a 50 kohm pull-down to VSS |
| RFOUT | output | into an external 50 ohm load, dc-blocked by C0 |
| VDRAIN | input | drain supply and amplitude input, 0.1 to 0.8 V, applied only while VDRV is within 2.85 to 3.15 V and RFIN is driven (running, or held low), and removed before VDRV leaves that range |
| VDRV | supply | driver supply, 3.0 V nominal |
| VSS | ground | switch source, driver ground, rings, spiral shields and substrate |

The supply order and the RFIN rules keep the switch off while VDRAIN can feed it. RFIN held high with VDRAIN present holds the switch on, and the first turn-off after the drive restarts drives DRAIN far above 3.3 V at typ and fast_cold. With VDRAIN present, a fast VDRV ramp (10 ns) lifts an undriven RFIN through the first inverter's gate capacitance faster than the pull-down discharges it, so the switch turns on and the first drive edge has the same effect. The 95 ohm input resistor and the first inverter's input low-pass the drive, so neither inverter input reaches a rail at 2.4 GHz and the gate duty follows the source's impedance and edges. From 25 ohm with 50 ps edges the duty lies above the project's 47 to 53 % at typ and fast_cold (miss:classe:duty_from_25_ohm on signoff/pending). These cases come from single runs of 2026-12-24 on the schematic with the tran bench's supplies and load and the sources changed as described, which were not kept.

The subcircuit is `.subckt classe_pa RFIN RFOUT VDRAIN VDRV VSS`. The benches probe the internal nets below by their names.

| net | connects |
|---|---|
| DRAIN | switch drain, shunt array, feed spiral LA, series spiral LB |
| GATE | switch gate, output of the last inverter |
| SER | series spiral LA, C0 top plate |
| DRVIN | between the input resistor and the first inverter |
| DRV1 | between the inverters |
| VDRAIN_DAMP, VDRV_DAMP | between each damped array and its rppd |

## Instances

| instance | cell | nets (in the cell's port order) | part |
|---|---|---|---|
| XSW | switch_f32_w10000_l600_b3000 | DRAIN GATE VSS VSS | switch |
| XCSHUNT | cmim_1x1_u12375 | DRAIN VSS | shunt MIM |
| XLFEED | spiral_n3_w20000_s5000_d250020_tm2_utm1_pgs | DRAIN VDRAIN VSS | dc-feed spiral |
| XLSER | spiral_n4_w12000_s5000_d207500_tm2_utm1_pgs | SER DRAIN VSS | series spiral |
| XC0 | cmim_1x1_u26545 | SER RFOUT | filter capacitor C0 |
| XCBYP | cmim_2x2_u57680 | VDRAIN VSS | VDRAIN bypass |
| XCBYPD, XRBYPD | cmim_2x4_u64495, rppd_p6_w20000_l2040 | VDRAIN VDRAIN_DAMP, VDRAIN_DAMP VSS VSS | VDRAIN damped bypass |
| XCDRV | cmim_2x4_u64495 | VDRV VSS | VDRV bypass |
| XCDRVD, XRDRVD | cmim_4x4_u64495, rppd_p8_w50000_l2040 | VDRV VDRV_DAMP, VDRV_DAMP VSS VSS | VDRV damped bypass |
| XMDRV1 to XMDRV7 | switch_f100_w10000_l10000 | VSS VDRV VSS VSS | VDRV bypass gate capacitance |
| XRIN | rppd_p2_w5000_l3395 | RFIN DRVIN VSS | driver input resistor |
| XINV1, XINV2 | inverter_n11_w10000_l600_p28_w10000_l500, inverter_n25_w9800_l600_p42_w10000_l500 | DRVIN DRV1, DRV1 GATE, each with VDRV VSS | driver |
| XRPD | rppd_s4_w1000_l48380 | RFIN VSS VSS | RFIN pull-down |

Each inverter cell has the ports A Y VDD VSS and holds two Switch cells, XMN (sg13_hv_nmos, D on Y, G on A, S and B on VSS) and XMP (sg13_hv_pmos, D on Y, G on A, S and its well ring on VDD). It is named `inverter_n{fingers}_w{finger width}_l{length}_p{fingers}_w{finger width}_l{length}`, lengths in nm.

The inner end LB of a spiral carries the capacitance of its underpass as well as half of the winding's. It is therefore placed where capacitance costs least: at the bypassed VDRAIN for the feed spiral, and at DRAIN for the series spiral, where the MIM array absorbs it. The bottom plate of C0, which has the larger capacitance to substrate, is on RFOUT, which swings less than SER.

## Design point

The element values come from one sizing run at typ (tt, 27 C, VDRV 3.0 V, rsh_tm2 11 mohm). The description sizing/classe_pa.description.toml is a source of the project, and the record sizing/classe_pa.toml was written from it by

    pemrf size sizing/classe_pa.description.toml --out sizing/classe_pa.toml

The record's first line names that command's description. The test `committed_record_is_what_pemrf_size_writes` of crates/pemrf/tests/block.rs requires the committed record to be what the command writes now. The evaluation of this point at the other corners, its losses, the fault predictions and the attempts at a design that meets every row are in doc/stage_sizing.md. The sizing that meets them at every corner is not done yet.

| figure of the record | value |
|---|---|
| output power at the fundamental | 5.796 mW (7.63 dBm) |
| drain efficiency | 46.73 % |
| peak switch voltage | 2.507 V |
| dc current from VDRAIN | 15.50 mA |
| output phase | -31.2 degrees |
| loss in the switch | 3.962 mW |
| loss in the feed spiral | 1.136 mW |
| loss in the series spiral | 0.813 mW |
| loss in the VDRAIN damping resistor | 0.208 mW |
| loss in the supply wiring | 0.049 mW |
| sized MIM capacitance (free) | 231.61 fF |
| sized excess inductance (free) | 2.1655 nH |
| Newton iterations, residual | 4, 1.2e-11 |

The switch takes 64 % of the loss. The drain efficiency at typ already lies below the 50 % that "Sizing the stage" asks of the slow_hot corner before layout, with the 60-degree transition that the driver study's chain gives (doc/driver.md). With a placeholder transition of 45 degrees the same description gave 49.26 %, and with 20 degrees 51.7 %.

### Description

| value | description | source |
|---|---|---|
| frequency, supply, load | 2.4 GHz, 0.8 V, 50 ohm | "pemrfcells architecture", The Class E stage |
| switch on-resistance | 6.18668 ohm | study deck stage_switch_typ, `ron_ohm` |
| switch off-resistance | 4.511e11 ohm | study deck stage_switch_typ, `roff_ohm` |
| duty cycle, transition | 180, 60 degrees | the driver study's edge_deg of its chosen chain at typ, 60.3 degrees (doc/driver.md) |
| gate waveform of the gate-drain capacitance | 0 to 2.96 V, a rise of 88 degrees centred on 0 and a fall of 77 degrees centred on 180 degrees | the driver study's gate rise, fall and high level at typ (doc/driver.md) |
| switch output capacitance | 47.08 fF | study deck stage_switch_typ, `cout_ff` |
| gate-drain capacitance | 73.03 fF | study deck stage_switch_typ, `cgd_ff` |
| loaded Q | 1.25 | chosen, see below |
| feed inductance | 4.25 nH | chosen, see below |
| feed spiral resistance, substrate capacitance and resistance | 2.992271 ohm, 198.2121 fF, 13.75 mohm | spiral model at the drawn feed spiral |
| series spiral resistance, substrate capacitance and resistance | 5.0735 ohm, 152.55 fF, 13.75 mohm | spiral model at the drawn series spiral |
| supply wiring | 1 nH, 0.2 ohm | "pemrfcells architecture", The Class E stage |
| VDRAIN bypass | 20 pF direct, 50 pF through 5 ohm | chosen, see below |

The study deck benches/studies/stage_switch_typ.sp runs in `make studies`. It simulates the switch's netlist with the kit's mos_tt model at 27 C. The on-resistance is taken at VGS 3.0 V and VDS 50 mV. The output and gate-drain capacitances are those of the off switch (VGS 0), charge-equivalent over a drain swing from 0 to 2.8 V, which covers the sized peak of 2.51 V. Each is the trapezoid mean of the small-signal values at 10 MHz in steps of 0.2 V, and is compared in the deck with the charge of a 10 ns ramp of the drain from 0 to 2.8 V, which must agree within 2 % (-0.26 % and +0.13 % in the run). The output capacitance leaves out the gate-drain part, because the sized network carries that from the gate waveform. The whole drain capacitance at 0.8 V is 128.1 fF (0.40 fF/um), within the 0.31 to 0.44 fF/um of "pemrfcells architecture".

A spiral's lumped values in the description are those of the spiral model ("Spiral inductor", section Model) at typ and 2.4 GHz for the geometry that the block generator draws: the series resistance of the ladder at 2.4 GHz, half of the winding's and the underpass's capacitance to the shield at each end, and the shield branch (twice the strips' 6.875 mohm) as the substrate resistance. The model's capacitance between LA and LB across the underpass crossings (about 10 fF on the feed spiral and 6 fF on the series spiral) is left out of the sized network. Because the series spiral's geometry follows from the sized inductance, the description was sized, the spiral solved and its values written back until they agreed within 0.01 %. The block generator refuses a record whose spiral values lie more than 2 % from the model's at the drawn geometry.

### Choices

Both spirals are TopMetal2 with the Metal1 shield. That stack gives the highest Q of the table in "Spiral inductor", section Q table (17.3 at typ for 20 um, 3 turns, 240 um). TopMetal1 in parallel lowers the conductor's resistance but raises the capacitance to substrate about 1.7 times, and in the third review's runs the substrate loss it added outweighed the conductor's gain. The shield turns that path into a capacitance to VSS through 13.75 mohm, which the network absorbs at DRAIN and at SER.

The feed is 4.25 nH, the low end of the 4.25 to 5 nH at which the exploration of "Sizing the stage" found its best points and within the 3.5 to 5 nH that the design review recommends. It is 3 turns of 20 um at 5 um spacing, the geometry of the table's best Q, with an inner diameter of 250.02 um (390 um across, Q 17.4 at typ). A larger feed would exceed 400 um across at this width.

The loaded Q is 1.25, in the 1 to 1.25 of the exploration's best points. Copies of the description with q changed, and the spiral values kept, gave a drain efficiency of 49.44 % at 1.0 and 48.94 % at 1.5 against 49.26 % at 1.25 with the placeholder transition of 45 degrees, so the choice moves the efficiency by less than 0.5 points, and the higher Q filters the harmonics better. The series spiral then carries the filter inductance Q R / omega = 4.1447 nH and the sized excess of 2.1655 nH, 6.3101 nH in all. It is 4 turns of 12 um at 5 um spacing with an inner diameter of 207.50 um (334 um across).

The VDRAIN bypass holds 70 pF, 114 ohm at 20 MHz against the 100 ohm that the envelope bandwidth needs. Its resonance with the 1 nH and 0.2 ohm of supply wiring is damped by 50 pF in series with 5 ohm to a Q of 1.355 at 677 MHz, below the limit of 1.5. `pemrf block` computes this Q from the eigenvalues of the wiring and bypass network and refuses a record above 1.5. Its damping resistor took 0.22 mW of the sized stage.

## Block values

`pemrf block` solves each part from the record and prints the result. The values below are its output for the committed record.

| part | cell | solved value | wanted |
|---|---|---|---|
| shunt MIM | cmim_1x1_u12375 | 231.7 fF | 231.6 fF |
| C0 | cmim_1x1_u26545 | 1.0612 pF | 1.0610 pF |
| feed spiral | spiral_n3_w20000_s5000_d250020_tm2_utm1_pgs | 4.2500 nH | 4.2500 nH |
| series spiral | spiral_n4_w12000_s5000_d207500_tm2_utm1_pgs | 6.3101 nH | 6.3101 nH |
| VDRAIN bypass | cmim_2x2_u57680 | 19.999 pF | 20 pF |
| VDRAIN damped bypass | cmim_2x4_u64495 | 49.998 pF | 50 pF |
| VDRAIN damping | rppd_p6_w20000_l2040 | 5.0007 ohm | 5 ohm |
| VDRV bypass | cmim_2x4_u64495 | 49.998 pF | 50 pF |
| VDRV damped bypass | cmim_4x4_u64495 | 99.996 pF | 100 pF |
| VDRV damping | rppd_p8_w50000_l2040 | 1.5007 ohm | 1.5 ohm |
| VDRV gate capacitance | 7 of switch_f100_w10000_l10000 | 305.32 pF through 5.003 ohm | |
| RFIN pull-down | rppd_s4_w1000_l48380 | 49.999 kohm | 50 kohm |
| driver input resistor | rppd_p2_w5000_l3395 | 95.06 ohm | 95 ohm |

A MIM array of the record's rows and columns has square units whose side s (um) solves 1.5e-15 s^2 + 4 x 40e-18 s = C / units, the area term cap_carea of the kit's cap_typ and the perimeter term CJSW of its cmim_core model, rounded to the 5 nm grid. The unit must pass the CmimArray check (MIM.f to MIM.g).

A spiral's inner diameter is bisected on the 10 nm grid, which the Spiral check requires so that the winding is centred on the 5 nm grid, between the smallest diameter that leaves room for the underpass landing and the largest of the model's fitted range. The diameter whose design inductance (the model's inductance at 2.4 GHz and typ) lies nearest the record's value is taken. The feed spiral meets the record's feed inductance and the series spiral the record's LSER, the filter inductance and the sized excess.

An rppd array is solved from the segment resistance of the kit's rppd model at res_typ, 260 ohm/sq x l / (w + 0.012 um) + 2 x 35 ohm um / w, with the segment width of the record's [block] table. Where one segment of 2 um already exceeds the wanted value, the fewest parallel segments of at least 2 um are used. Otherwise the fewest series segments of at most 50 um are used. The length then follows on the 5 nm grid.

The VDRV bypass is not part of the sized network, and its values are the [block] table's. It holds 455 pF, the 450 pF that "pemrfcells architecture" asks for an undamped bypass to hold a drive stop: 50 pF of MIM direct, 100 pF of MIM through 1.5 ohm (sqrt(L/C) of 1 nH and 455 pF is 1.48 ohm), and the gate capacitance of seven thick-oxide gate cells of 100 fingers of 10 by 10 um, to be drawn under the MIM. The study deck stage_switch_typ gives one cell 43.62 pF at VGS 3.0 V (4.36 fF/um2 of gate) with 35.02 ohm in series at 240 MHz. That resistance is the kit model's gate resistance (rgo of 35 ohm for each device, whatever its size), so the seven cells in parallel act as 305 pF through 5.0 ohm, a damped branch of their own. With the same 1 nH and 0.2 ohm of wiring, `pemrf block` gives the VDRV bypass a resonance of Q 1.238 at 370 MHz.

The driver is the chain that the driver study chose (doc/driver.md): a 95 ohm input resistor and two inverters, the first of 11 NMOS fingers of 10 um at L = 0.6 um and 28 PMOS fingers of 10 um at L = 0.5 um, the second of 25 NMOS fingers of 9.8 um and 42 PMOS fingers of 10 um. The resistor keeps the first inverter's output from overshooting VDRV on the first RFIN edge after a rest, where that node is the second inverter's NMOS gate. The stages and the resistor are listed in the [block] table of the description, so another chain takes an edit of the description and a new run of `pemrf size`. The block generator refuses an odd or empty chain, which would not drive GATE in phase with RFIN.

## The record's [block] table

The sizing solver does not read the table, and `pemrf size` copies it into the record unchanged ("Sizing description", section Record). The block generator reads it strictly: every key below must be present and no other is accepted. Lengths are in um.

| key | content |
|---|---|
| `switch` | `finger_width`, `fingers`, `length`, `bus_width` of the switch |
| `shunt`, `filter` | `rows`, `columns` of the shunt MIM and of C0 |
| `feed`, `series` | `turns`, `width`, `spacing`, `stack` ("topmetal2" or "topmetal2_topmetal1") and `shield` of each spiral |
| `pull_down` | `resistance_ohm` and segment `width` of the RFIN pull-down |
| `vdrain_bypass` | `direct` and `damped` arrays (`rows`, `columns`), `damping_width` of the damping segments |
| `vdrv_bypass` | `direct_f`, `damped_f`, `damping_ohm`, the `direct` and `damped` arrays, `damping_width`, and `gate` with `finger_width`, `fingers`, `length`, `cells`, `cell_capacitance_f` and `cell_resistance_ohm` |
| `driver` | `input` with `resistance_ohm` and segment `width` of the input resistor, `nmos_length`, `pmos_length` and `stages`, each with `nmos_fingers`, `nmos_finger_width`, `pmos_fingers`, `pmos_finger_width` |

## Verification

| test | what it requires |
|---|---|
| crates/blocks/src/record.rs | the committed record is read, and a record that is not TOML, lacks its first line, is of another kind, gives a value as text, below or at 0 or NaN, gives two spiral ends different values, misses any key the block needs or holds an unknown or misspelt [block] key is refused with the key's name |
| crates/blocks/src/solve.rs | the cap_cmim and rppd constants are those of the kit's model files, a one-unit MIM of 303.2 fF (303.24 fF drawn), an rppd series array (49998.58 ohm) and a parallel array (1.50068 ohm) meet hand calculations, the feed spiral's inductance meets the current-sheet expression with the TopMetal2 factors written out, and MIM units, rppd connections and counts and spiral inductances just past their bounds are refused or move as they must |
| crates/blocks/src/bypass.rs | the resonance of a series circuit meets its closed form, and the least damped pole pair is found in either branch order |
| crates/blocks/src/check.rs | every element that is not a subcircuit call is found, and an empty or garbled netlist fails |
| crates/blocks/tests/classe_pa.rs | the netlist holds the names and nets above and no ideal element, an odd chain and driver lengths below the ratings are refused, spiral values 2.01 % from the model's are refused and 1.99 % accepted on both sides, and a VDRAIN bypass just above Q 1.5 is refused |
| crates/blocks/tests/operating_point.rs | an ngspice operating point of the netlist at typ with the kit's models and models/spiral.spice, VDRAIN 0.8 V, VDRV 3.0 V and RFIN 0, converges with GATE low and less than 1 uA from VDRAIN (1.8e-6 uA in its run), and with RFIN at 3.0 V the same figure sees the feed current (80 mA) |
| crates/pemrf/tests/block.rs | the committed record is what `pemrf size` writes, `pemrf block` writes the netlist with its header, and a garbled or missing record fails and leaves no netlist |
