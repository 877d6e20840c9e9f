# Primitives

A primitive is a typed Rust struct in crates/cells whose fields are the parameters of one layout cell. Its `check` method tests every parameter against the rules of "SG13G2 Layout Rules", the device ranges of the kit's models and the ratings of "SG13G2 Process Specification", and returns a typed `CheckError` that names the parameter, the bound and the rule or rating that sets it. Lengths are given in micrometres and held as integer nanometres, and a length that is not finite, is negative or is off the 5 nm grid is refused before any rule is tested. The kit must be `ihp-sg13g2`.

`cell` calls `check` first, so a primitive that fails its check is never drawn. It returns one description of shapes, ports and devices, from which `pemrf build` writes the GDS (gds21), the SPICE subcircuit and the LEF abstract (lef21). The schematic and the layout therefore come from the same object, and LVS compares two views of it. The subcircuit's pins follow the order of the port tables below.

Four primitives are built so far: the Switch, the GuardRing, the CmimArray and the Spiral.

## Switch

The Switch is a multi-finger sg13_hv_nmos on one Activ. The gate fingers are placed at a pitch of L + 0.38 um, where 0.38 um is one contact with its Cnt.f space to the gate on each side. Sources and drains alternate between the fingers starting with a source, so an even finger count begins and ends with a source.

Every source and drain strip is contacted to Metal1 and carries a strap of stacked metal from Metal2 up to `strap_top`, joined to the Metal1 strip by Via1 and by a via at every level above. Drain straps run up to a drain bus above the fingers, and source straps run down to a source bus below. Both buses are `bus_width` high and are drawn on every metal from Metal2 to `strap_top`. The vias on the straps stop 0.34 um (Vn.b1 plus Mn.c1) short of the buses, so that they keep their spacing to the via arrays of the buses.

Every gate finger runs into a GatPoly bus at both ends. Each GatPoly bus is contacted to a Metal1 gate bus 0.4 um high, and two Metal1 feeds 0.4 um wide join the upper and lower gate buses at the left and right sides, so the gate is fed from both ends of every finger. ThickGateOx covers the Activ, the fingers and both GatPoly buses with an extension of 0.34 um (TGO.c).

Unless `ring_width` is `None`, a p+ GuardRing on net B is drawn around the whole switch. Its inner box is the drawn extent, widened to keep TGO.b from the ThickGateOx and M1.e from the Metal1. Without a ring the bulk terminal is `sub!` and the ring is left to the block.

The netlist holds one device, `M1`, an sg13_hv_nmos with w equal to the finger width times the finger count, l equal to the gate length and ng equal to the finger count. The cell is named `switch_f{fingers}_w{finger width in nm}_l{length in nm}`, followed by `_s{strap_top}` when the straps do not stop at Metal3, `_b{bus width in nm}` when the buses are not 1 um, and `_noring` without a ring.

| parameter | unit | default | range | lower bound | upper bound |
|---|---|---|---|---|---|
| `finger_width` | um | | 0.3 to 10 | Cnt.a and Cnt.c, one contact across the finger | the kit's sg13_hv_nmos finger width |
| `fingers` | | | 1 to 100 | the kit's sg13_hv_nmos gate count | the kit's sg13_hv_nmos gate count |
| `length` | um | | 0.6 to 10 | "SG13G2 Process Specification", section HV-NMOS, which rates VGS of 3.3 V from L = 0.6 um (Gat.a3 at 0.45 um is also checked) | the kit's sg13_hv_nmos length |
| `strap_top` | metal level | 3 | 2 to 5 | Metal2 | Metal5 |
| `bus_width` | um | 1.0 | at least 0.29 | Vn.a and Vn.c1, one via row with its endcaps | none |
| `ring_width` | um | 0.5 | at least 0.3, or `None` | Cnt.a and Cnt.c, from the GuardRing check | none |

| port | layer | description |
|---|---|---|
| D | `strap_top` metal, drain bus | drain |
| G | Metal1, left and right gate feeds | gate, one net with a pin at each side |
| S | `strap_top` metal, source bus | source |
| B | Metal1, four sides of the ring | bulk and p+ guard ring, absent when `ring_width` is `None` |

## GuardRing

The GuardRing is a closed tap ring of width `ring_width` around an inner box. Each of the four sides is drawn on Activ and on Metal1, and the bottom and top sides run across the corners. Contacts fill the bottom and top sides. The contacts of the left and right sides stop 0.06 um short of the inner corners, so that they keep the Cnt.b1 array spacing to the rows above and below.

A substrate ring (`RingKind::Substrate`, for NMOS) is a p+ tap, with pSD over each side extended by pSD.c1 (0.03 um). A well ring (`RingKind::Well`, for PMOS) is an n+ tap, Activ without pSD, in one NWell that covers the ring and fills the inner box, extended by NW.e (0.24 um) beyond the ring.

A ring drawn alone has one port and no device. The cell is named `ring_p_{inner width}x{inner height}_w{ring width}` for a substrate ring and `ring_n_...` for a well ring, all in nm.

| parameter | unit | default | range | bound |
|---|---|---|---|---|
| `kind` | | | Substrate or Well | |
| `inner_width`, `inner_height` of a substrate ring | um | | at least 0.37 each, and (width - 0.06) x (height - 0.06) at least 0.25 um2 | pSD.b with pSD.c1, and pSD.l for the hole in the pSD |
| `inner_width`, `inner_height` of a well ring | um | | at least 0.21 each, and width x height at least 0.15 um2 | Act.b, and Act.e for the hole in the Activ |
| `ring_width` | um | | at least 0.3 | Cnt.a and Cnt.c, one contact across the side |
| `net` | | SUB or WELL | any name | name of the port |

| port | layer | description |
|---|---|---|
| SUB | Metal1, four sides | substrate ring, ground use |
| WELL | Metal1, four sides | well ring, power use |

## CmimArray

The CmimArray is `rows` by `columns` cap_cmim units in parallel, spaced by MIM.b (0.6 um). Each unit is one MIM rectangle of `unit_width` by `unit_length`, filled with Vmim cuts drawn to the TopVia1 values (0.42 um cuts at 0.42 um spacing, inside the MIM by MIM.d, 0.36 um). The kit's decks check MIM.d and the via rules on TopVia1 and never measure Vmim, so Vmim is drawn to the TopVia1 numbers.

The bottom plates are one Metal5 plate that encloses every MIM by MIM.c (0.6 um), with a tab 2 um wide on the left that carries MINUS. The top plates are joined by one TopMetal1 plate over the whole array that covers the Vmim cuts by TV1.d, so that every TopMetal1 edge lies outside the MIM it covers. Where the array is narrower than TM1.a (1.64 um), the plate is widened about its centre to TM1.a on the grid.

The netlist holds one cap_cmim per unit (`C1`, `C2` and on) with its w and l. The cell is named `cmim_{rows}x{columns}_u{unit width}` for square units and `cmim_{rows}x{columns}_u{unit width}x{unit length}` otherwise, in nm.

| parameter | unit | range | lower bound | upper bound |
|---|---|---|---|---|
| `unit_width`, `unit_length` | um | at least 1.14 | MIM.a | |
| unit area | um2 | 1.3 to 5625 | MIM.f | MIM.g |
| `rows`, `columns` | | at least 1 | one unit | |
| total MIM area | um2 | at most 174800 | | MIM.gR, a recommended rule |

A square unit of 1.14 um is 1.2996 um2 and fails MIM.f, so the smallest square unit on the grid is 1.145 um.

| port | layer | description |
|---|---|---|
| PLUS | TopMetal1, top plate | top plates of every unit |
| MINUS | Metal5, tab on the left | common bottom plate |

## Spiral

The Spiral is an octagonal inductor on TopMetal2, optionally with TopMetal1 in parallel and a patterned ground shield of Metal1, with its inner end returned on an underpass. Its drawing, its checks, its lumped model, the model's comparisons and its Q table are in doc/spiral.md. Its schematic holds one device `L1` of the project's own kind `spiral`, with the parameters turns, width, spacing, diameter, tm1, underpass and shield, and declares `spiral` as an empty subcircuit, since LVS compares devices and the model lives in models/spiral.spice.

| port | layer | description |
|---|---|---|
| LA | TopMetal2 | outer end of the winding |
| LB | TopMetal2 | inner end, through the underpass |
| SUB | Metal1 | open p+ tap ring around the IND marker, and the shield |

## Fixed sweep

The sweep in crates/cells/src/sweep.rs is the fixed list of cells that `pemrf build` draws and signoff/primitives.toml judges. It runs from the smallest legal parameters of each primitive to the Class E stage's scale. Every switch of the sweep has the default 0.5 um ring. The spirals' inductances are the model's, as `make spiral-report` of 2026-12-23 gives them in doc/spiral.md.

| cell | primitive | parameters |
|---|---|---|
| switch_f1_w300_l600 | Switch | one finger of 0.3 um, L = 0.6 um, straps to Metal3, 1 um buses |
| switch_f4_w2000_l1000_s2 | Switch | 4 fingers of 2 um, L = 1.0 um, straps to Metal2 |
| switch_f8_w5000_l800_s5 | Switch | 8 fingers of 5 um, L = 0.8 um, straps to Metal5 |
| switch_f32_w10000_l600_b3000 | Switch | 32 fingers of 10 um (320 um), L = 0.6 um, straps to Metal3, 3 um buses, the stage switch |
| ring_p_560x560_w300 | GuardRing | substrate, 0.56 by 0.56 um box, 0.3 um ring, the smallest square substrate ring |
| ring_p_20000x10000_w1000 | GuardRing | substrate, 20 by 10 um box, 1 um ring |
| ring_n_390x390_w300 | GuardRing | well, 0.39 by 0.39 um box, 0.3 um ring, the smallest square well ring |
| ring_n_8000x5000_w500 | GuardRing | well, 8 by 5 um box, 0.5 um ring |
| cmim_1x1_u1145 | CmimArray | one unit of 1.145 um, the smallest square unit |
| cmim_2x2_u5000 | CmimArray | 2 by 2 units of 5 um |
| cmim_1x3_u7000x3000 | CmimArray | one row of 3 units, each 7 um wide and 3 um long |
| cmim_4x4_u10000 | CmimArray | 4 by 4 units of 10 um, the stage's array |
| spiral_n2_w8000_s2000_d70000_tm2_utm1 | Spiral | 2 turns of 8 um at 2 um spacing, 70 um inner diameter, TopMetal2 with a TopMetal1 underpass, 0.57 nH |
| spiral_n3_w20000_s5000_d200000_tm2_utm1_pgs | Spiral | 3 turns of 20 um at 5 um, 200 um, TopMetal2 with the shield, 3.6 nH |
| spiral_n4_w20000_s5000_d160000_tm21_um3 | Spiral | 4 turns of 20 um at 5 um, 160 um, both metals with a Metal3 to Metal5 underpass, 5.1 nH, the geometry of the design review's coupled-filament case |
| spiral_n6_w10000_s3000_d140000_tm21_um4_pgs | Spiral | 6 turns of 10 um at 3 um, 140 um, both metals with a Metal4 and Metal5 underpass and the shield, 9.9 nH |

## Project checks

Each primitive has Rust tests that try its bounds just past each limit. For example `length_at_the_rating` in crates/cells/src/switch.rs requires that the Switch check refuses 0.595 um with the citation of section HV-NMOS and accepts 0.6 um. Three further checks belong to the project and run in `make check`.

### Guard-ring check

`pemrf check rings` (`make check-rings`) reads the GDS of every sweep cell that declares a ring, which today are the four switch cells. It flattens the layout and takes the shapes on Activ, GatPoly, Cont, Metal1, pSD and NWell, and a shape on these layers that is not a rectangle is an error. A tap is wherever Activ, pSD and Metal1 overlap outside NWell, and a piece of tap counts only when at least one contact lies wholly on it. Every piece of GatPoly over Activ is a device.

The check floods the layout from an empty frame one grid step wide around it, through everything except contacted tap, stepping diagonally as well as along edges. A device whose channel the flood never reaches is enclosed. A ring is therefore closed only when its contacted tap forms an unbroken wall on Activ, pSD and Metal1 together, with its pieces joined along edges. A 5 nm gap in any one of the three layers, sides that meet only at a corner, a ring inside NWell and a ring without contacts all leave the device open. Each open gate is printed with its rectangle and "is not inside a closed substrate-tap ring", and the check ends in PASS or FAIL. A cell without a device is an input error.

The check judges substrate rings only. It does not judge tap distances, which the kit's latch-up rules cover in DRC.

### Repeatable GDS

`make check-repeat` builds the sweep a second time into build/repeat and compares every GDS file with the first build byte by byte. Any difference fails the check.

### Ring netlists

signoff's lvs refuses every cell whose schematic holds no device ("the schematic holds no device"), and a guard ring drawn alone is one net without a device. The four ring cells are therefore open on signoff/pending as `primitives:lvs:ring_p_560x560_w300`, `primitives:lvs:ring_p_20000x10000_w1000`, `primitives:lvs:ring_n_390x390_w300` and `primitives:lvs:ring_n_8000x5000_w500`, each with a reason that starts with 'tool:'. The p+ ring is compared by lvs inside every switch cell as the bulk net B.

The Rust test `sweep_rings_are_one_tied_net` in crates/cells/src/guard_ring.rs stands in for lvs on the rings. For every ring of the sweep it writes the GDS, reads it back flat, and requires one connected piece of Metal1 and one of Activ, every contact on both, every Activ inside its implant (pSD or NWell), and every Metal1 label naming the ring's net and lying on Metal1. No cell yet holds an n+ ring around a PMOS, so this test is the only check of the netlists of the well rings.

## Results

The figures in this section come from `signoff run signoff/primitives.toml` of 2026-12-23 (signoff 1.6c), unless a paragraph names another run. The four switch cells were extracted with `parasitics = "rc"` and every other cell with `parasitics = "c"`, so wire resistance is extracted on the switch cells only. signoff's verdict was OPEN, because the four ring LVS items, and the LVS and pex items of the four spirals, are on signoff/pending.

The benches compare the extracted cell with the bare kit device of the same size in the same deck. benches/prim_ron.sp holds the switch at VDS = 50 mV with the gate at the corner's vdd and the source and ring at 0 V, and prints `ron_ohm`, the bare device's `ron_device_ohm` and `strap_pct` = 100 (ron_ohm / ron_device_ohm - 1). benches/prim_cmim.sp measures PLUS with MINUS at ground at 10 MHz against sixteen bare 10 um cap_cmim units and prints `c_pf`, `c_model_pf` and `c_dev_pct` = 100 |c_pf / c_model_pf - 1|. The corners are typ (tt, 27 C, vdd 3.0 V), slow_hot (ss, 85 C, 2.85 V, wcs passives) and fast_cold (ff, -40 C, 3.15 V, bcs passives).

Specification rows, from `signoff run signoff/primitives.toml` of 2026-12-23:

| row | figure | cell (parasitics) | limit | worst (corner) | least | greatest |
|---|---|---|---|---|---|---|
| switch_ron | ron.ron_ohm | switch_f32_w10000_l600_b3000 (rc) | at most 10 ohm | 8.875 ohm (slow_hot) | 4.626 ohm | 8.875 ohm |
| switch_strap | ron.strap_pct | switch_f32_w10000_l600_b3000 (rc) | at most 10 % | 8.68 % (fast_cold) | 4.34 % | 8.68 % |
| cmim_cap | cmim.c_dev_pct | cmim_4x4_u10000 (c) | at most 5 % | 0.769 % (fast_cold) | 0.630 % | 0.769 % |

signoff prints the worst corner and the range of each row, and the remaining corner of each row is not given here. Only the stage switch and cmim_4x4_u10000 have benches, so the other fourteen cells are judged by DRC, LVS and LEF alone, and the spirals by their model tests of doc/spiral.md. Mismatch was not simulated.

Cells, from `signoff run signoff/primitives.toml` of 2026-12-23:

| cell | area (um2) | LVS |
|---|---|---|
| switch_f1_w300_l600 | 18.8 | matches with device sizes |
| switch_f4_w2000_l1000_s2 | 54.1 | matches with device sizes |
| switch_f8_w5000_l800_s5 | 116.3 | matches with device sizes |
| switch_f32_w10000_l600_b3000 | 629.6 | matches with device sizes |
| ring_p_560x560_w300 | 1.49 | open, `primitives:lvs:ring_p_560x560_w300` |
| ring_p_20000x10000_w1000 | 266.0 | open, `primitives:lvs:ring_p_20000x10000_w1000` |
| ring_n_390x390_w300 | 2.16 | open, `primitives:lvs:ring_n_390x390_w300` |
| ring_n_8000x5000_w500 | 61.4 | open, `primitives:lvs:ring_n_8000x5000_w500` |
| cmim_1x1_u1145 | 10.19 | matches with device sizes |
| cmim_2x2_u5000 | 162.8 | matches with device sizes |
| cmim_1x3_u7000x3000 | 106.7 | matches with device sizes |
| cmim_4x4_u10000 | 1935 | matches with device sizes |
| spiral_n2_w8000_s2000_d70000_tm2_utm1 | 28920 | open, `primitives:lvs:spiral_*`; lvs/spiral.lvs matches |
| spiral_n3_w20000_s5000_d200000_tm2_utm1_pgs | 163260 | open, `primitives:lvs:spiral_*`; lvs/spiral.lvs matches |
| spiral_n4_w20000_s5000_d160000_tm21_um3 | 171450 | open, `primitives:lvs:spiral_*`; lvs/spiral.lvs matches |
| spiral_n6_w10000_s3000_d140000_tm21_um4_pgs | 125360 | open, `primitives:lvs:spiral_*`; lvs/spiral.lvs matches |

DRC found no violation on any cell in the kit's KLayout decks, including the latch-up rules LU.a, LU.b, LU.c, LU.c1, LU.d and LU.d1. Density rules were not run, because signoff runs them only on cells marked `density = true` and the configuration marks none. Antenna rules were not run, because signoff does not run them. The LEF check passed 48 of 48 items (cover, pins and size of each cell). The four spirals were added to the run on 2026-12-23 after the other cells. Their pex is open as `primitives:pex:spiral_*`, because Magic extracts a winding as one wire, and their `rebuilt` item holds models/spiral.spice to the model file that `pemrf build` writes. The matches of lvs/spiral.lvs are those of the tests in crates/cells/tests/spiral_lvs.rs.

| fault | patch | caught by | message |
|---|---|---|---|
| guard_ring_dropped | the switch cells still declare their ring but no longer draw it | the project's guard-ring check (`make check-rings`) | is not inside a closed substrate-tap ring |
| drain_source_bridge | a Metal2 bridge joins the first source strap to the first drain strap | lvs on switch_f32_w10000_l600_b3000 | the ports D and S are shorted |

A separate run of signoff's drc on 2026-12-23, on a copy of the project with tests/faults/guard_ring_dropped.patch applied, reported LU.b on every switch cell.

### Comparisons

Each kind of bench figure is compared once with a second computation.

The on-resistance of a bare sg13_hv_nmos (w=320u l=0.6u ng=32) at VDS = 50 mV was simulated in separate ngspice 45 runs with the kit's cornerMOShv libraries and one thread, and compared with the figures of "pemrfcells architecture", section Device ratings.

| corner and bias | bare device, ngspice 45 | from the architecture |
|---|---|---|
| tt, 27 C, VGS 3.3 V | 5.854 ohm | 1.87 kohm um / 320 um = 5.84 ohm |
| ss, 85 C, VGS 2.97 V | 8.248 ohm | 2.64 kohm um / 320 um = 8.25 ohm |

At the bench's own bias (VGS equal to the corner's vdd), plain ngspice runs of benches/prim_ron.sp, with a stand-in of the switch schematic in place of the extracted cell, gave the resistance of the bare device below. signoff's run printed the same `ron_device_ohm` values.

| corner | VGS | bare device |
|---|---|---|
| typ | 3.0 V | 6.187 ohm |
| slow_hot | 2.85 V | 8.506 ohm |
| fast_cold | 3.15 V | 4.256 ohm |

A `signoff sim` run of the ron bench alone on switch_f32_w10000_l600 (the same switch with the default 1 um bus), from a copy of the configuration, on 2026-12-23 showed the straps adding about 0.5 ohm at every corner, because extracted wire resistance does not follow the corner. The share of the straps is therefore largest at fast_cold, where the bare device is lowest, and the stage switch uses 3 um buses, with which switch_strap is met at every corner.

The capacitance of the sixteen bare units was calculated from the cap_cmim model. CJ is 1.5 fF/um2 at typ, 1.1 times that at wcs and 0.9 times at bcs, and CJSW is 40 aF/um, with the temperature terms TC1 = 3.6e-6 and TC2 = 2e-9. One 10 um unit is 1.5 x 100 + 0.04 x 40 = 151.6 fF at typ, and sixteen are 2.4256 pF.

| corner | calculated from the model | `c_model_pf` in the signoff run |
|---|---|---|
| typ (27 C) | 2.4256 pF | 2.425600 pF |
| slow_hot (wcs, 85 C) | 2.6662 pF | agrees |
| fast_cold (bcs, -40 C) | 2.1851 pF | agrees |

In the extracted netlist of the signoff run, the array at typ has 16.8 fF more than the sixteen bare units. Of this, 11.0 fF lies between PLUS and MINUS and 5.8 fF between PLUS and the substrate, and `c_dev_pct` counts both.
