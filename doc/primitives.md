# Primitives

A primitive is a typed Rust struct in crates/cells whose fields are the parameters of one layout cell. Its `check` method tests every parameter against the rules of "SG13G2 Layout Rules", the device ranges of the kit's models and the ratings of "SG13G2 Process Specification", and returns a typed `CheckError` that names the parameter, the bound and the rule or rating that sets it. Lengths are given in micrometres and held as integer nanometres, and a length that is not finite, is negative or is off the 5 nm grid is refused before any rule on it is tested. The kit must be `ihp-sg13g2`. The checks run in a fixed order and report the first failure, and the tables below give that order.

`cell` runs the check first, so a primitive that fails it is never drawn. It returns one description of shapes, ports and devices, from which `pemrf build` writes the GDS (gds21), the SPICE subcircuit and the LEF abstract (lef21). The schematic and the layout therefore come from the same object, and LVS compares two views of it. The subcircuit's pins follow the order of the port tables below.

Seven primitives are built so far: the Switch, the GuardRing, the CmimArray, the Spiral, the RppdArray, the Mirror and the CentroidPair.

## Switch

The Switch is a multi-finger sg13_hv_nmos or sg13_hv_pmos on one Activ. The gate fingers are placed at a pitch of L + 0.38 um, where 0.38 um is one contact with its Cnt.f space to the gate on each side. Sources and drains alternate between the fingers starting with a source, so an even finger count begins and ends with a source.

Every source and drain strip is contacted to Metal1 and carries a strap of stacked metal from Metal2 up to `strap_top`, joined to the Metal1 strip by Via1 and by a via at every level above. Drain straps run up to a drain bus above the fingers, and source straps run down to a source bus below. Both buses are `bus_width` high and are drawn on every metal from Metal2 to `strap_top`. The vias on the straps stop 0.34 um (Vn.b1 plus Mn.c1) short of the buses, so that they keep their spacing to the via arrays of the buses.

Every gate finger runs into a GatPoly bus at both ends. Each GatPoly bus is contacted to a Metal1 gate bus 0.4 um high, and two Metal1 feeds 0.4 um wide join the upper and lower gate buses at the left and right sides, so the gate is fed from both ends of every finger. ThickGateOx covers the Activ, the fingers and both GatPoly buses with an extension of 0.34 um (TGO.c). A PMOS switch also has pSD over the same area, extended by 0.4 um (pSD.i1), which covers the Activ by more than pSD.c.

The ring on net B ties the bulk. An NMOS switch has a p+ substrate ring and a PMOS switch an n+ well ring, whose NWell fills the ring and is the device's bulk. The ring's inner box is the drawn extent, widened to keep TGO.b from the ThickGateOx, M1.e from the Metal1 and, for PMOS, pSD.d1 from the pSD.

The netlist holds one device, `M1`, with w equal to the finger width times the finger count, l equal to the gate length and ng equal to the finger count. The cell is named `switch_f{fingers}_w{finger width in nm}_l{length in nm}`, followed by `_s{strap_top}` when the straps do not stop at Metal3, `_b{bus width in nm}` when the buses are not 1 um, `_r{ring width in nm}` when the ring is not 0.5 um wide or `_noring` without a ring, and `_pmos` for an sg13_hv_pmos. Only a parameter at its default is left out. The test crates/cells/tests/names.rs requires that no two different parameter sets of the sweep, or within two steps of any parameter around it, share a name.

An NMOS switch with `ring_width` set to `None` is a part of a block, not a cell of its own. Having no substrate tie, it fails LU.b alone (N+ Activ more than 20 um from a pSD-PWell tie), and its ties must come from a substrate ring that the block draws around it. Its bulk terminal is the global substrate `sub!`. `check` accepts it as a part, and `check_standalone`, which `pemrf build` applies to every cell of the sweep, refuses it. The tests of crates/cells/tests/ringless_switch.rs place each ringless parameter set of tests/cases/switch/ringless.toml in a block, where the guard-ring check refuses the block that leaves the switch bare or draws its ring beside it and passes the block whose substrate ring surrounds it. A PMOS switch always has its ring, because a block could not reach its NWell through a ringless part.

`check` tests the parameters in the order of the table below. A length is refused when it is not finite, is negative or is off the 5 nm grid before the rules of its own row are tested.

| order | parameter | unit | default | range | bound |
|---|---|---|---|---|---|
| | `polarity` | | Nmos | Nmos or Pmos | chooses the device and the bounds of rows 4 to 7 and 11 |
| 1 | `kit` | | ihp-sg13g2 | ihp-sg13g2 | |
| 2 | `finger_width`, `length` | um | | finite, not negative, on the grid | SG13G2 Layout Rules, Grid Rules |
| 3 | `finger_width` | um | | at least 0.3 | Cnt.a and Cnt.c, one contact across the finger |
| 4 | `finger_width` | um | | at most 10 | the kit's sg13_hv_nmos or sg13_hv_pmos finger width |
| 5 | `length` | um | | at least 0.6 (NMOS) or 0.5 (PMOS) | "SG13G2 Process Specification", sections HV-NMOS and HV-PMOS, which rate VGS of 3.3 V from these lengths |
| 6 | `length` | um | | at most 10 | the kit's gate length |
| 7 | `fingers` | | | 1 to 100 | the kit's gate count |
| 8 | `strap_top` | metal level | 3 | 2 to 5 | Metal2 to Metal5 |
| 9 | `bus_width` | um | 1.0 | at least 0.29 | Vn.a and Vn.c1, one via row with its endcaps |
| 10 | `ring_width` | um | 0.5 | at least 0.3, or `None` | Cnt.a and Cnt.c, from the GuardRing check |
| 11 | `ring_width` of a PMOS switch | | | not `None` | the well ring carries the bulk |

The drawing rules Gat.a3 (0.45 um for an NFET) and Gat.a4 (0.40 um for a PFET) lie below the ratings. A length that meets row 5 therefore meets them too, and they are not tested on their own. A compile-time assertion in crates/cells/src/switch.rs holds the ratings above them.

| port | layer | description |
|---|---|---|
| D | `strap_top` metal, drain bus | drain |
| G | Metal1, left and right gate feeds | gate, one net with a pin at each side |
| S | `strap_top` metal, source bus | source |
| B | Metal1, four sides of the ring | bulk, with the p+ or n+ ring, absent when `ring_width` is `None` |

## GuardRing

The GuardRing is a closed tap ring of width `ring_width` around an inner box. Each of the four sides is drawn on Activ and on Metal1, and the bottom and top sides run across the corners. Contacts fill the bottom and top sides. The contacts of the left and right sides stop 0.06 um short of the inner corners, so that they keep the Cnt.b1 array spacing to the rows above and below.

A substrate ring (`RingKind::Substrate`, for NMOS) is a p+ tap, with pSD over each side extended by pSD.c1 (0.03 um). A well ring (`RingKind::Well`, for PMOS) is an n+ tap, Activ without pSD, in one NWell that covers the ring and fills the inner box, extended by NW.e (0.24 um) beyond the ring.

A ring is used around devices, and it is signed off that way. Drawn as a cell of its own, it holds the smallest device of its kind in the lower left corner of the inner box, a ringless Switch of one finger of 0.3 um: an sg13_hv_nmos at L = 0.6 um in a substrate ring, and an sg13_hv_pmos at L = 0.5 um in a well ring. LVS compares the ring as the device's bulk net. The corner keeps the device within the latch-up distances of LU.a and LU.b (20 um) of the ring however large the box is. Drawn into another cell with `draw_at`, as the Switch draws its own ring, the ring holds what that cell places inside and only its own rules apply.

The cell is named `ring_p_{inner width}x{inner height}_w{ring width}` for a substrate ring and `ring_n_...` for a well ring, all in nm, followed by `_net{net}` when the net is not the default.

`check` tests the ring's own rules (rows 1 to 4), which hold wherever the ring is drawn. `check_standalone`, which `cell` and `pemrf build` apply, adds rows 5 and 6 for the ring as a cell of its own.

| order | parameter | unit | default | range | bound |
|---|---|---|---|---|---|
| | `kind` | | | Substrate or Well | chooses rows 4 and 5 and the device |
| 1 | `kit` | | ihp-sg13g2 | ihp-sg13g2 | |
| 2 | `inner_width`, `inner_height`, `ring_width` | um | | finite, not negative, on the grid | SG13G2 Layout Rules, Grid Rules |
| 3 | `ring_width` | um | | at least 0.3 | Cnt.a and Cnt.c, one contact across the side |
| 4 | `inner_width`, `inner_height` of a substrate ring | um | | at least 0.37 each, and (width - 0.06) x (height - 0.06) at least 0.25 um2 | pSD.b with pSD.c1, and pSD.l for the hole in the pSD |
| 4 | `inner_width`, `inner_height` of a well ring | um | | at least 0.21 each, and width x height at least 0.15 um2 | Act.b, and Act.e for the hole in the Activ |
| 5 | `inner_width`, `inner_height` of the cell | um | | at least 3.04 by 3.53 (substrate) or 2.94 by 3.53 (well) | room for the ring's own device with the ring's clearances |
| 6 | `net` | | SUB or WELL | a letter followed by letters, digits or underscores, but not D, G or S | a port and a file name, apart from the ports of the ring's own device |

| port | layer | description |
|---|---|---|
| D | Metal3, drain bus of the device | drain of the ring's own device |
| G | Metal1, gate feeds of the device | gate of the ring's own device |
| S | Metal3, source bus of the device | source of the ring's own device |
| SUB | Metal1, four sides | substrate ring, ground use, bulk of the sg13_hv_nmos |
| WELL | Metal1, four sides | well ring, power use, bulk of the sg13_hv_pmos |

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

## RppdArray

The RppdArray is a row of rppd segments of `segment_width`, placed side by side with 0.82 um of GatPoly space between them, with `dummies` dummy segments at each end. Each segment is one GatPoly strip. Its body, the part under SalBlock, is `segment_length` long, which is the model's l, and the SalBlock extends Sal.c (0.2 um) beyond the strip on both sides. The 0.82 um space is twice Sal.c plus Sal.b, so neighbouring SalBlocks stay apart and each keeps Sal.d from the next strip.

Each end of the strip is a head of 0.43 um of GatPoly beyond the body. It holds one row of contacts exactly Rppd.c (0.2 um) from the SalBlock, because Rppd.c is both a minimum and a maximum, with the GatPoly enclosure of Cnt.d (0.07 um) around the row. A Metal1 head 0.3 um high covers the row. The two heads of a segment together are 0.86 um, the lhead of the kit's model. One pSD and one EXTBlock rectangle cover the whole row and extend 0.18 um beyond the GatPoly (Rppd.b and Rppd.d).

In series the segments are joined by Metal1 bars alternately at the bottom and the top, the first with the second at the bottom, the second with the third at the top, and so on. PLUS is the top head of the first segment, and MINUS is the free head of the last, at the top for an even count and at the bottom for an odd one. In parallel one Metal1 bar joins every top head (PLUS) and another every bottom head (MINUS).

A closed substrate ring on net B, the GuardRing drawn with `draw_at`, surrounds the row. Its inner box lies 0.34 um outside the implants, because the ring's pSD reaches pSD.c1 (0.03 um) inside its Activ and must keep EXTB.c (0.31 um) from the EXTBlock, which also meets pSD.b. The dummies are drawn exactly like the segments, and the heads of the dummies at each end are strapped on Metal1 to the ring's side, so both of their terminals are on B. B is the bulk of every segment.

The kit's rppd cell draws the body on PolyRes with a ContBar across each head. The array draws the whole strip on GatPoly with square contacts, which the kit's decks recognise as the same device (GatPoly or PolyRes, with pSD and SalBlock) and Magic extracts as rppd (EXTBlock, SalBlock and pSD over the poly).

The array holds no active device, so it does not declare a ring for the project's guard-ring check, which looks for GatPoly over Activ. Its ring is judged by DRC, and LVS finds it as the port B.

The netlist holds one rppd per segment (`R1`, `R2` and on) with its w and l. The model's b is left at its default of 0, because no segment is bent. In series the segments run from PLUS through the nodes `N1`, `N2` and on to MINUS, and in parallel each lies between PLUS and MINUS. The dummies (`RD1` and on) have both terminals and the bulk on B. The cell is named `rppd_s{segments}_w{segment width}_l{segment length}` in series and `rppd_p...` in parallel, in nm, followed by `_d{dummies}` when there is not one dummy at each end and `_r{ring width in nm}` when the ring is not 0.5 um wide.

Magic extracts every segment and dummy as an rppd with its w and l and with B as its bulk. signoff's lvs then merges the segments into one resistor and drops the dummies, whose terminals are shorted, so netgen compares one resistor between PLUS and MINUS and no device on B.

`check` tests the parameters in the order of the table below. A length is refused when it is not finite, is negative or is off the 5 nm grid before the rules of its own row are tested.

| order | parameter | unit | default | range | bound |
|---|---|---|---|---|---|
| | `connection` | | | Series or Parallel | |
| 1 | `kit` | | ihp-sg13g2 | ihp-sg13g2 | |
| 2 | `segment_width`, `segment_length` | um | | finite, not negative, on the grid | SG13G2 Layout Rules, Grid Rules |
| 3 | `segment_width` | um | | at least 0.5 | Rppd.a |
| 4 | `segment_width` | um | | at most 1000 | the kit's rppd width (rppd_maxW of the kit's layout cells), because the model states no range |
| 5 | `segment_length` | um | | at least 0.5 | Rppd.e, the SalBlock length |
| 6 | `segment_length` | um | | at most 1000 | the kit's rppd length (rppd_maxL of the kit's layout cells) |
| 7 | `segments` | | | at least 1 | one segment |
| 8 | `dummies` | | 1 | at least 1 | one dummy at each end |
| 9 | `ring_width` | um | 0.5 | finite, not negative, on the grid, at least 0.3 | Cnt.a and Cnt.c, from the GuardRing check |

| port | layer | description |
|---|---|---|
| PLUS | Metal1 | top head of the first segment in series, the bar over every top head in parallel |
| MINUS | Metal1 | free head of the last segment in series, the bar over every bottom head in parallel |
| B | Metal1, four sides of the ring | substrate ring, ground use, bulk of every segment and both terminals of every dummy |

## Spiral

The Spiral is an octagonal inductor on TopMetal2, optionally with TopMetal1 in parallel and a patterned ground shield of Metal1, with its inner end returned on a TopMetal1 underpass. It is drawn as the kit's inductor2, as the kit's KLayout LVS deck recognises and measures it. Its drawing, its checks, its lumped model, the model's comparisons and its Q table are in doc/spiral.md, and the extraction of its netlist in doc/extraction.md. Its schematic holds one device line `XL1 LA LB SUB inductor2` with the kit's parameters w, s, d and nr_r and the project's own tm1, underpass and shield. The model is the subcircuit inductor2 of models/spiral.spice, which signoff/primitives.toml gives to signoff in spice.include.

| port | layer | description |
|---|---|---|
| LA | TopMetal2 | outer end of the winding, one width outside the IND marker |
| LB | TopMetal2 | inner end, through the underpass, one width outside the IND marker |
| SUB | Metal1 | open p+ tap ring around the IND marker, and the shield |

## Unit rows

The Mirror and the CentroidPair are drawn from one row of MOS units, in crates/cells/src/unit_row.rs. A unit is two gate fingers around one drain diffusion with a source diffusion on each side (S G D G S), and neighbouring units share their source diffusion, so a row is one Activ strip. Every diffusion is 0.38 um wide, one contact with its Cnt.f space to the gate on each side, so the fingers are placed at a pitch of L + 0.38 um and the units at twice that. Every unit of a cell has the same finger width and length, and every row has `dummies` dummy units at each end, drawn exactly like a unit.

The two fingers of a unit are joined above the Activ by a GatPoly bar 0.3 um high (one contact with Cnt.d), which lies 0.24 um above the Metal1 strips of the diffusions and keeps its contacts at least Cnt.e from the Activ. A Metal1 pad covers the bar, and a Via1 joins it to a Metal2 gate strap 0.38 um wide above the drain, which runs up across every gate line of the row. The drain strip is joined by Via1 to a Metal2 drain strap of the same width, which runs down across the source bus to every drain line. The source strips run down on Metal1 to a source bus 0.4 um high, 0.22 um (M1.e) below the drain strips. The gate lines above the bars and the drain lines below the source bus are Metal3, 0.4 um high and 0.24 um (Mn.e) apart. A unit has a Via2 only where its straps cross the lines of its own device, so every unit reaches its lines through the same shapes whatever device it belongs to. Metal1 gaps are drawn at M1.e and Metal2 and Metal3 gaps at Mn.e, so that no gap depends on the width or the run of the lines beside it.

A dummy unit has the same fingers, bar, straps and vias to Metal2. A Metal1 plate over its channels joins its drain strip, both source strips and its bar, so its drain, gate and source are on S, and its straps cross the lines without a Via2.

Rows are stacked, all the same way up, at the height of one row plus 0.24 um. A net that must be joined across the rows has a column at the side of the array, on Metal2 0.38 um wide with a Via2 at each of its own lines, or on Metal1 for S. ThickGateOx covers the Activ and GatPoly of every row with an extension of 0.34 um (TGO.c), and PMOS cells also have pSD over the same area extended by 0.4 um (pSD.i1). The ring on net B follows the Switch: a p+ substrate ring for NMOS and an n+ well ring for PMOS, whose NWell fills the ring, around a box that keeps TGO.b from the ThickGateOx, M1.e from the Metal1 and, for PMOS, pSD.d1 from the pSD.

The netlist holds one device line per unit, with w equal to twice the finger width, l equal to the gate length and ng = 2, and one line `XMD{n} S S S B` per dummy unit. signoff's LVS drops the dummies as shorted devices and merges the parallel fingers before netgen compares the netlists, so netgen sees one device for each device of the cell.

The units' checks on the finger width and the gate length are those of the Switch, in the same order. Two checks on the whole array end every check order. The cell must fit the GDS coordinate range of 2147483647 nm in width and height. Every point of the rows' Activ must lie within 20 um of the ring's inner edge, the limit of LU.b for the N+ Activ of an NMOS array and of LU.a for the P+ Activ of a PMOS array. The ring runs along every row, so the latch-up check bounds only arrays of several long rows: the test `middle_row_within_latch_up_distance` in crates/cells/src/centroid_pair.rs finds that four rows of 24 units and their dummies at L = 0.6 um pass with fingers of 7.46 um and fail with 7.465 um.

## Mirror

The Mirror is a current mirror in one row of units. The reference has `units` units and the output `ratio` times as many, and every unit sits on the shared gate line IN. The row carries one gate line, IN, and two drain lines, IN for the reference and OUT for the output. A Metal2 column at each end of the row joins the gate line to the reference's drain line, so the reference is diode-connected inside the cell.

The reference units are spread evenly among the output units. The row is cut into one share of `ratio` + 1 places for each reference unit, and each reference unit takes the middle place of its share. Where a share has two middle places, a share in the left half of the row takes the left one and a share in the right half the right one, and the share in the centre of an odd count takes the left one. A ratio of 2 therefore gives B A B for one reference unit and B A B B A B for two, a ratio of 1 gives A B B A for two reference units, and a ratio of 4 gives B B A B B B B A B B for two (A for a reference unit, B for an output unit). The row reads the same from both ends whenever the count of reference units or the ratio is even. An odd count of reference units with an odd ratio leaves no symmetric placement, and one reference unit with a ratio of 1 gives A B.

The kit's gate count of 100 applies to one device line, and every unit is a line of its own with ng = 2, so it bounds no row. A compile-time assertion in crates/cells/src/unit_row.rs holds 2 within the gate count of both devices. A single row is never beyond the latch-up distance either, because its ring runs along both sides of the row less than 7 um from any point of its Activ, so the length of a row is bounded only by the GDS coordinate range, which allows about 1.1 million units at L = 0.6 um.

`check` tests the parameters in the order of the table below. A length is refused when it is not finite, is negative or is off the 5 nm grid before the rules of its own row are tested.

| order | parameter | unit | default | range | bound |
|---|---|---|---|---|---|
| | `polarity` | | Nmos | Nmos or Pmos | chooses the device and the bounds of rows 3 to 6 and 12 |
| 1 | `kit` | | ihp-sg13g2 | ihp-sg13g2 | |
| 2 | `finger_width`, `length` | um | | finite, not negative, on the grid | SG13G2 Layout Rules, Grid Rules |
| 3 | `finger_width` | um | | at least 0.3 | Cnt.a and Cnt.c, one contact across the finger |
| 4 | `finger_width` | um | | at most 10 | the kit's sg13_hv_nmos or sg13_hv_pmos finger width |
| 5 | `length` | um | | at least 0.6 (NMOS) or 0.5 (PMOS) | "SG13G2 Process Specification", sections HV-NMOS and HV-PMOS |
| 6 | `length` | um | | at most 10 | the kit's gate length |
| 7 | `units` | | | at least 1 | one reference unit |
| 8 | `ratio` | | | at least 1 | one output unit for each reference unit |
| 9 | `dummies` | | 1 | at least 1 | one dummy unit at each end of the row |
| 10 | `ring_width` | um | 0.5 | on the grid, at least 0.3 | Cnt.a and Cnt.c, from the GuardRing check |
| 11 | the cell | um | | width and height at most 2147483.647 | the GDS coordinate range |
| 12 | the row's Activ | um | | within 20 of the ring | LU.b (NMOS) or LU.a (PMOS) |

| port | layer | description |
|---|---|---|
| IN | Metal3, gate line | the shared gate and the reference's drain |
| OUT | Metal3, output drain line | the output's drain |
| S | Metal1, source bus | every source, and the dummies |
| B | Metal1, four sides of the ring | bulk, with the p+ or n+ ring |

The netlist holds `XMI{n} IN IN S B` for each reference unit, `XMO{n} OUT IN S B` for each output unit and `XMD{n} S S S B` for each dummy, all with w equal to twice the finger width, l equal to the gate length and ng = 2. The cell is named `mirror_u{units}_x{ratio}_w{finger width in nm}_l{length in nm}`, followed by `_d{dummies}` when the dummies are not 1, `_r{ring width in nm}` when the ring is not 0.5 um wide, and `_pmos` for an sg13_hv_pmos.

## CentroidPair

The CentroidPair is two matched devices, A and B, whose units are placed in a declared common-centroid pattern. `pattern` lists the rows from the top, each a string of the letters A and B with one letter per unit from the left, and the dummies are added at both ends of every row. Every row carries four Metal3 lines, the gate lines GA and GB above the bars and the drain lines DA and DB below the source bus, so each unit reaches its device's lines through the same shapes whether it is an A or a B. In a pattern of more than one row the lines are joined at the sides of the array, GA and DA by Metal2 columns at the left, GB and DB at the right, and the source buses by Metal1 columns at both sides.

The drawn units come from one function, `CentroidPair::placement`, which maps the declared pattern to the rows of units with their dummies. The drawing and the netlist both use it, while `check` tests the declared pattern, so the two can be told apart by a check that reads the layout. The project's centroid check relies on these conventions. A channel is the overlap of a GatPoly rectangle with an Activ rectangle, and every unit has two equal channels. A unit's gate reaches through GatPoly, Cont, Metal1, Via1, Metal2, Via2 and Metal3 the text GA or GB on the Metal3 gate line of the top row, and a dummy's gate reaches neither. The test `gates_reach_their_own_labels` in crates/cells/src/centroid_pair.rs traces the GDS of four pairs in this way and requires the label of each unit's own device, no label for the dummies and equal centroids of the channel centres of A and B.

`check` tests the parameters in the order of the table below. A length is refused when it is not finite, is negative or is off the 5 nm grid before the rules of its own row are tested. The centroids of row 11 are compared as exact fractions, in unit pitches across the columns and down the rows.

| order | parameter | unit | default | range | bound |
|---|---|---|---|---|---|
| | `polarity` | | Nmos | Nmos or Pmos | chooses the device and the bounds of rows 3 to 6 and 15 |
| 1 | `kit` | | ihp-sg13g2 | ihp-sg13g2 | |
| 2 | `finger_width`, `length` | um | | finite, not negative, on the grid | SG13G2 Layout Rules, Grid Rules |
| 3 | `finger_width` | um | | at least 0.3 | Cnt.a and Cnt.c, one contact across the finger |
| 4 | `finger_width` | um | | at most 10 | the kit's sg13_hv_nmos or sg13_hv_pmos finger width |
| 5 | `length` | um | | at least 0.6 (NMOS) or 0.5 (PMOS) | "SG13G2 Process Specification", sections HV-NMOS and HV-PMOS |
| 6 | `length` | um | | at most 10 | the kit's gate length |
| 7 | `pattern` | | | at least one row | |
| 8 | `pattern` | | | every row as long as the first | |
| 9 | `pattern` | | | the letters A and B only | |
| 10 | `pattern` | | | at least one unit of A and one of B | |
| 11 | `pattern` | | | the centroids of A and B coincide exactly | |
| 12 | `dummies` | | 1 | at least 1 | one dummy unit at each end of every row |
| 13 | `ring_width` | um | 0.5 | on the grid, at least 0.3 | Cnt.a and Cnt.c, from the GuardRing check |
| 14 | the cell | um | | width and height at most 2147483.647 | the GDS coordinate range |
| 15 | the rows' Activ | um | | within 20 of the ring | LU.b (NMOS) or LU.a (PMOS) |

A B B A and A B B A over B A A B pass row 11, and A A B B fails it.

| port | layer | description |
|---|---|---|
| DA | Metal3, drain line of A in the top row | drain of A |
| DB | Metal3, drain line of B in the top row | drain of B |
| GA | Metal3, gate line of A in the top row | gate of A |
| GB | Metal3, gate line of B in the top row | gate of B |
| S | Metal1, source bus of the top row | common source, and the dummies |
| B | Metal1, four sides of the ring | bulk, with the p+ or n+ ring |

The netlist holds `XMA{n} DA GA S B` for each unit of A, `XMB{n} DB GB S B` for each unit of B and `XMD{n} S S S B` for each dummy, all with w equal to twice the finger width, l equal to the gate length and ng = 2. The cell is named `pair_{rows in lower case joined by _}_w{finger width in nm}_l{length in nm}`, followed by `_d{dummies}` when the dummies are not 1, `_r{ring width in nm}` when the ring is not 0.5 um wide, and `_pmos` for an sg13_hv_pmos, so A B B A over B A A B at 1 um and 0.6 um is pair_abba_baab_w1000_l600.

The patch tests/faults/centroid_unit_swapped.patch is a deliberate test bug for the centroid check. It makes `placement` swap the first unit of the top row of every pair with its right-hand neighbour while the declared pattern stays, so pair_abba_baab_w1000_l600 is drawn B A B A over B A A B. Each unit keeps its wiring, and with the patch applied DRC and LVS still pass on the three pair cells (`signoff run signoff/primitives.toml --only drc,lvs` on a patched copy listing those cells), so only a check of the placement in the layout can catch it.

## Fixed sweep

The sweep in crates/cells/src/sweep.rs is the fixed list of cells that `pemrf build` draws and signoff/primitives.toml judges. It runs from the smallest legal parameters of each primitive to the Class E stage's scale. Every cell of the sweep stands alone, and no ringless switch is among them. Each kind of ring is drawn at its smallest box and at a large one. The spirals' inductances are the model's, as `make spiral-report` of 2026-12-23 gives them in doc/spiral.md.

| cell | primitive | parameters |
|---|---|---|
| switch_f1_w300_l600 | Switch | one finger of 0.3 um, L = 0.6 um, straps to Metal3, 1 um buses |
| switch_f4_w2000_l1000_s2 | Switch | 4 fingers of 2 um, L = 1.0 um, straps to Metal2 |
| switch_f8_w5000_l800_s5 | Switch | 8 fingers of 5 um, L = 0.8 um, straps to Metal5 |
| switch_f32_w10000_l600_b3000 | Switch | 32 fingers of 10 um (320 um), L = 0.6 um, straps to Metal3, 3 um buses, the stage switch |
| switch_f1_w300_l500_pmos | Switch | sg13_hv_pmos, one finger of 0.3 um, L = 0.5 um, in its well ring |
| switch_f8_w5000_l500_r1000_pmos | Switch | sg13_hv_pmos, 8 fingers of 5 um, L = 0.5 um, 1 um well ring |
| ring_p_3040x3530_w300 | GuardRing | substrate, 3.04 by 3.53 um box, 0.3 um ring, the smallest box that holds its sg13_hv_nmos |
| ring_p_20000x10000_w1000 | GuardRing | substrate, 20 by 10 um box, 1 um ring |
| ring_n_2940x3530_w300 | GuardRing | well, 2.94 by 3.53 um box, 0.3 um ring, the smallest box that holds its sg13_hv_pmos |
| ring_n_8000x5000_w500 | GuardRing | well, 8 by 5 um box, 0.5 um ring |
| cmim_1x1_u1145 | CmimArray | one unit of 1.145 um, the smallest square unit |
| cmim_2x2_u5000 | CmimArray | 2 by 2 units of 5 um |
| cmim_1x3_u7000x3000 | CmimArray | one row of 3 units, each 7 um wide and 3 um long |
| cmim_4x4_u10000 | CmimArray | 4 by 4 units of 10 um, the stage's array |
| spiral_n2_w8000_s2000_d70000_tm2_utm1 | Spiral | 2 turns of 8 um at 2 um spacing, 70 um inner diameter, TopMetal2 with a TopMetal1 underpass, 0.57 nH |
| spiral_n3_w20000_s5000_d200000_tm2_utm1_pgs | Spiral | 3 turns of 20 um at 5 um, 200 um, TopMetal2 with the shield, 3.6 nH |
| spiral_n4_w20000_s5000_d160000_tm21_utm1 | Spiral | 4 turns of 20 um at 5 um, 160 um, both metals, 5.1 nH, the geometry of the design review's coupled-filament case |
| spiral_n6_w10000_s3000_d140000_tm21_utm1_pgs | Spiral | 6 turns of 10 um at 3 um, 140 um, both metals with the shield, 9.9 nH |
| rppd_s4_w1000_l10000 | RppdArray | 4 segments of 1 by 10 um in series, one dummy at each end |
| rppd_p2_w2000_l5000 | RppdArray | 2 segments of 2 by 5 um in parallel |
| rppd_s8_w500_l4000 | RppdArray | 8 segments of 0.5 by 4 um in series, the smallest width that Rppd.a allows |
| mirror_u1_x1_w2000_l1000 | Mirror | one reference and one output unit of two 2 um fingers, L = 1.0 um |
| mirror_u2_x4_w5000_l600 | Mirror | two reference and eight output units of two 5 um fingers, L = 0.6 um |
| mirror_u1_x2_w1000_l500_pmos | Mirror | sg13_hv_pmos, one reference and two output units of two 1 um fingers, L = 0.5 um |
| pair_abba_w2000_l1000 | CentroidPair | A B B A in one row, two 2 um fingers per unit, L = 1.0 um |
| pair_abba_baab_w1000_l600 | CentroidPair | A B B A over B A A B, two 1 um fingers per unit, L = 0.6 um |
| pair_abba_w2000_l500_pmos | CentroidPair | sg13_hv_pmos, A B B A in one row, two 2 um fingers per unit, L = 0.5 um |

## Project checks

Each primitive has Rust tests that try its bounds just past each limit. For example `length_at_the_rating` in crates/cells/src/switch.rs requires that the Switch check refuses 0.595 um for an sg13_hv_nmos with the citation of section HV-NMOS and accepts 0.6 um, and refuses 0.495 um and accepts 0.5 um for an sg13_hv_pmos. Three further checks belong to the project and run in `make check`.

### Guard-ring check

`pemrf check rings` (`make check-rings`) reads the GDS of every sweep cell that declares a substrate ring, which today are the four NMOS switch cells, the two substrate ring cells around their sg13_hv_nmos, and the two NMOS cells each of the Mirror and the CentroidPair. It flattens the layout and takes the shapes on Activ, GatPoly, Cont, Metal1, pSD and NWell, and a shape on these layers that is not a rectangle is an error. A tap is wherever Activ, pSD and Metal1 overlap outside NWell, and a piece of tap counts only when at least one contact lies wholly on it. Every piece of GatPoly over Activ is a device.

The check floods the layout from an empty frame one grid step wide around it, through everything except contacted tap, stepping diagonally as well as along edges. A device whose channel the flood never reaches is enclosed. A ring is therefore closed only when its contacted tap forms an unbroken wall on Activ, pSD and Metal1 together, with its pieces joined along edges. A 5 nm gap in any one of the three layers, sides that meet only at a corner, a ring inside NWell and a ring without contacts all leave the device open. Each open gate is printed with its rectangle and "is not inside a closed substrate-tap ring", and the check ends in PASS or FAIL. A cell without a device is an input error.

The check judges substrate rings only. A well ring is judged by DRC, whose LU.a needs an n+ NWell tie within 20 um of every P+ Activ in the NWell, and by LVS, which compares it as the bulk of its sg13_hv_pmos. A gap in one layer of a ring is invisible to LVS while the other layers still join its sides. The Rust test `sweep_rings_are_closed` in crates/cells/src/guard_ring.rs draws every ring of the sweep alone, reads it back and requires Activ and Metal1 over the whole frame, with every contact on both. The check does not judge tap distances, which the kit's latch-up rules cover in DRC.

### Centroid check

A common-centroid pair whose units are placed out of pattern still passes DRC and LVS, because every unit keeps its own wiring, while its matching is lost. `pemrf check centroids` (`make check-centroids`) therefore reads the GDS of every CentroidPair of the sweep and compares it with the pattern that the primitive declares. It flattens the layout and takes GatPoly, the metals from Metal1 to TopMetal2 and the contacts and vias between them, and a shape on these layers or on Activ that is not a rectangle is an error. Shapes of one layer are joined where they overlap or share an edge, and a contact or via joins the shapes of the two layers that it overlaps. Activ is left out, so a gate net stops at the diffusion.

A channel is a piece of GatPoly over Activ, and its device is the one whose gate label (GA or GB, text on a drawn metal shape) its gate net reaches. The channels of the dummies reach neither label. A gate net that reaches both, a label that lies on no drawn shape and a device without a channel are input errors, as are a GDS that cannot be read and an unusable declaration (no row, rows of unequal length, a letter other than A and B, a device without a unit, or both devices under one label).

The channels are grouped into rows of channels that overlap in height and ordered from the left, and each row is written as one letter per channel. The declared rows, listed from the top, are written with each unit repeated as many times as a unit has channels, which is the number of channels of the pair over the number of declared units and must be a whole number. The placement follows the pattern when both sets of rows are equal. The centre of each device is the area-weighted mean of its channels, and the two centres must lie less than one grid step (5 nm) apart in x and in y, compared in integer arithmetic. The check prints the drawn and declared rows where they differ, the offset of the second device's centre from the first's, and PASS or FAIL.

The Rust tests of crates/cells/src/centroid_check.rs draw small pairs, write them to GDS and read them back. ABBA and ABBA over BAAB pass. BABA against a declared ABBA fails on its pattern and on its centres (offset -2 um, one unit pitch, which is what the placement's geometry gives), and swapping units across two rows breaks the pattern while the centres still meet. Every unit of one device moved by one grid step in x or in y fails, while one unit of two moved by a grid step moves its device by half a step and passes. The same layouts declared as GB and GA with the letters exchanged give the same verdicts with the offset reversed. A gate reached only through Via1, Metal2 and Via2 is traced to its label, gates joined by Metal1 fail as shorted, a missing label, a third finger on one unit, a missing file and a file that is not GDS fail.

### Repeatable GDS

`make check-repeat` builds the sweep a second time into build/repeat and compares every GDS file with the first build byte by byte. Any difference fails the check.

## Results

The figures in this section come from `signoff run signoff/primitives.toml` of 2026-12-23 (signoff 1.6c), unless a paragraph names another run. The six switch cells were extracted with `parasitics = "rc"` and every other cell with `parasitics = "c"`, so wire resistance is extracted on the switch cells only. signoff's verdict was PASS. Every cell, the four ring cells and the four spirals included, matched in LVS, and the spirals' pex took the netlists that `make extract` wrote.

The benches compare the extracted cell with the bare kit device of the same size in the same deck. benches/prim_ron.sp holds the switch at VDS = 50 mV with the gate at the corner's vdd and the source and ring at 0 V, and prints `ron_ohm`, the bare device's `ron_device_ohm` and `strap_pct` = 100 (ron_ohm / ron_device_ohm - 1). benches/prim_cmim.sp measures PLUS with MINUS at ground at 10 MHz against sixteen bare 10 um cap_cmim units and prints `c_pf`, `c_model_pf` and `c_dev_pct` = 100 |c_pf / c_model_pf - 1|. The corners are typ (tt, 27 C, vdd 3.0 V), slow_hot (ss, 85 C, 2.85 V, wcs passives) and fast_cold (ff, -40 C, 3.15 V, bcs passives).

Specification rows, from `signoff run signoff/primitives.toml` of 2026-12-23:

| row | figure | cell (parasitics) | limit | worst (corner) | least | greatest |
|---|---|---|---|---|---|---|
| switch_ron | ron.ron_ohm | switch_f32_w10000_l600_b3000 (rc) | at most 10 ohm | 8.875 ohm (slow_hot) | 4.626 ohm | 8.875 ohm |
| switch_strap | ron.strap_pct | switch_f32_w10000_l600_b3000 (rc) | at most 10 % | 8.68 % (fast_cold) | 4.34 % | 8.68 % |
| cmim_cap | cmim.c_dev_pct | cmim_4x4_u10000 (c) | at most 5 % | 0.769 % (fast_cold) | 0.630 % | 0.769 % |

signoff prints the worst corner and the range of each row, and the remaining corner of each row is not given here. Only the stage switch and cmim_4x4_u10000 have benches, so the other twenty-five cells are judged by DRC, LVS and LEF alone in signoff, the spirals also by their model tests of doc/spiral.md, and the Mirror, CentroidPair and RppdArray cells by the characterisation below.

Cells, from `signoff run signoff/primitives.toml` of 2026-12-23:

| cell | area (um2) | LVS |
|---|---|---|
| switch_f1_w300_l600 | 18.8 | matches with device sizes |
| switch_f4_w2000_l1000_s2 | 54.1 | matches with device sizes |
| switch_f8_w5000_l800_s5 | 116.3 | matches with device sizes |
| switch_f32_w10000_l600_b3000 | 629.6 | matches with device sizes |
| switch_f1_w300_l500_pmos | 22.1 | matches with device sizes |
| switch_f8_w5000_l500_r1000_pmos | 123.7 | matches with device sizes |
| ring_p_3040x3530_w300 | 15.5 | matches with device sizes, the ring as the bulk SUB |
| ring_p_20000x10000_w1000 | 266.0 | matches with device sizes, the ring as the bulk SUB |
| ring_n_2940x3530_w300 | 18.5 | matches with device sizes, the ring as the bulk WELL |
| ring_n_8000x5000_w500 | 61.4 | matches with device sizes, the ring as the bulk WELL |
| cmim_1x1_u1145 | 10.19 | matches with device sizes |
| cmim_2x2_u5000 | 162.8 | matches with device sizes |
| cmim_1x3_u7000x3000 | 106.7 | matches with device sizes |
| cmim_4x4_u10000 | 1935 | matches with device sizes |
| spiral_n2_w8000_s2000_d70000_tm2_utm1 | 29936 | matches with device sizes in the kit's deck; lvs/spiral.lvs matches |
| spiral_n3_w20000_s5000_d200000_tm2_utm1_pgs | 170530 | matches with device sizes in the kit's deck; lvs/spiral.lvs matches |
| spiral_n4_w20000_s5000_d160000_tm21_utm1 | 178890 | matches with device sizes in the kit's deck; lvs/spiral.lvs matches |
| spiral_n6_w10000_s3000_d140000_tm21_utm1_pgs | 128180 | matches with device sizes in the kit's deck; lvs/spiral.lvs matches |
| rppd_s4_w1000_l10000 | 158.1 | matches as one resistor, the four segments merged in series and the two dummies dropped |
| rppd_p2_w2000_l5000 | 99.98 | matches as one resistor, the two segments merged in parallel and the two dummies dropped |
| rppd_s8_w500_l4000 | 100.8 | matches as one resistor, the eight segments merged in series and the two dummies dropped |

| mirror_u1_x1_w2000_l1000 | 80.0 | matches with device sizes, the dummies dropped as shorted |
| mirror_u2_x4_w5000_l600 | 231.3 | matches with device sizes, the dummies dropped as shorted |
| mirror_u1_x2_w1000_l500_pmos | 62.5 | matches with device sizes, the dummies dropped as shorted |
| pair_abba_w2000_l1000 | 120.3 | matches with device sizes, the dummies dropped as shorted |
| pair_abba_baab_w1000_l600 | 168.4 | matches with device sizes, the dummies dropped as shorted |
| pair_abba_w2000_l500_pmos | 91.1 | matches with device sizes, the dummies dropped as shorted |

In the LVS logs Magic extracted every finger of the Mirror and CentroidPair cells as a device of its own (24 in pair_abba_baab_w1000_l600, 8 of them the dummies' with drain, gate and source on S). signoff merged the parallel fingers and dropped the shorted dummies, and the netlists that netgen compared held one merged device for each of A and B, or of IN and OUT. In the rppd cells it merged the segments into one resistor and dropped the dummies, whose three terminals are all on B.

DRC found no violation on any cell in the kit's KLayout decks, including the latch-up rules LU.a, LU.b, LU.c, LU.c1, LU.d and LU.d1. Density rules were not run, because signoff runs them only on cells marked `density = true` and the configuration marks none. Antenna rules were not run, because signoff does not run them. The LEF check passed 81 of 81 items (cover, pins and size of each cell). The spirals' areas, which signoff prints to five significant digits, include their leads outside the marker. Their pex took the project's netlists (signoff's wiring_fF of 68.7, 336.8, 630.5 and 475.1 fF in the order of the table, the silicon capacitors of the two spirals without the shield included), their `rebuilt` item holds models/spiral.spice to the model file that `pemrf build` writes, and the matches of lvs/spiral.lvs are those of `make check-spirals` in the same `make check`.

| fault | patch | caught by | message |
|---|---|---|---|
| guard_ring_dropped | the switch cells keep their ring width but no longer draw the ring | the project's guard-ring check (`make check-rings`) | is not inside a closed substrate-tap ring |
| well_ring_dropped | the PMOS switch cells keep their ring width but no longer draw the well ring | lvs on switch_f1_w300_l500_pmos | the ports D and S are shorted (that net is the substrate's) |
| drain_source_bridge | a Metal2 bridge joins the first source strap to the first drain strap | lvs on switch_f32_w10000_l600_b3000 | the ports D and S are shorted |
| spiral_turn_removed_layout | every spiral's GDS is drawn with its outer turn left off while its schematic keeps the turn count | lvs/spiral.lvs (`make check-spirals`) | the turn count nr_r is |
| centroid_unit_swapped | the placement of every CentroidPair swaps the first unit of its top row with its right-hand neighbour, while the declared pattern and each unit's wiring stay | the centroid check (`make check-centroids`) | the channels are placed as |

A separate run of signoff's drc on 2026-12-23, on a copy of the project with tests/faults/guard_ring_dropped.patch applied, reported LU.b on each of the four NMOS switch cells and no violation on the two PMOS switch cells, whose p+ device without its well ring lies in the substrate, where the decks have no rule against it. signoff's lvs on the same copy reported the ports D and S of both PMOS switch cells shorted through the substrate, and the fault well_ring_dropped requires that result in every signoff run.

The five ringless parameter sets of tests/cases/switch/ringless.toml were also drawn on 2026-12-23 by a short program outside the project, each alone and each inside a substrate ring 0.5 um wide drawn 0.5 um clear of its extent with the ring as the device's bulk, and run through signoff's drc and lvs with the project's limits. Each part alone failed LU.b and no other rule, each ringed part passed drc, and all ten matched in lvs. The program and its configuration are not part of the project, so the guard-ring check of crates/cells/tests/ringless_switch.rs is what judges these sets in `make check`.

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

## Characterisation

The Mirror, the CentroidPair and the RppdArray are characterised outside signoff by eight ngspice decks in benches/studies. `make studies` copies each deck with the kit's .spiceinit into build/studies/NAME and runs it with `ngspice -b`. A deck includes its cells' netlists from the build as `../../spice/CELL.spice` and the kit's models through `.lib` of cornerMOShv.lib or cornerRES.lib, runs on one thread (`set num_threads=1`) and prints each figure once as `name = number`. The run fails when the log holds an error, a failure or an abort, or when a figure is not a finite number. The decks read gm, gds and ids of the units by their instance names (XMI1, XMO1 to XMO8, XMA1 and the kit's device inside each), and a netlist without one of these names stops the run with ngspice's "no such device" error.

| deck | cells | analysis | models and temperature |
|---|---|---|---|
| mirror_typ.sp | the three sweep mirrors | operating point and a dc sweep of OUT | mos_tt, 27 C |
| mirror_slow_hot.sp | the three sweep mirrors | operating point and a dc sweep of OUT | mos_ss, 85 C |
| mirror_fast_cold.sp | the three sweep mirrors | operating point and a dc sweep of OUT | mos_ff, -40 C |
| pair_mismatch.sp | the three sweep pairs | 40 Monte Carlo operating points | mos_tt_mismatch, 27 C |
| rppd_typ.sp | the three sweep arrays | operating point | res_typ, 27 C |
| rppd_slow_hot.sp | the three sweep arrays | operating point | res_wcs, 85 C |
| rppd_fast_cold.sp | the three sweep arrays | operating point | res_bcs, -40 C |
| rppd_mismatch.sp | two instances of each sweep array | 40 Monte Carlo operating points | res_typ_mismatch, 27 C |

The mirrors hold no passive device, so the wcs and bcs sections of the slow_hot and fast_cold corners enter the arrays only.

Both Monte Carlo decks set the seed with `setseed 1` at the start of their control block and read the netlist again with `mc_source` before each of the 40 operating points, which draws every random instance parameter of the kit's mismatch sections anew from the seeded sequence. Two runs of each deck gave identical figures, and a run with `setseed 2` gave different ones. The pair and array netlists carry no positions, so the Monte Carlo gives the random mismatch of the units alone, which is the same for every placement pattern. What a common-centroid pattern cancels, a gradient across the cell, is not simulated.

The kit's rppd mismatch section draws nsmm_rsh, nsmm_w and nsmm_l as `gauss(1, 1, 1)`, with a mean of 1 rather than 0, so every segment lies one standard deviation off its nominal value on average. The ratio of two equal arrays carries the same shift in both parts and is not affected, but the mean resistance of a Monte Carlo run is. A run of rppd_mismatch.sp with 400 runs instead of 40, outside CI, gave a mean nsmm_rsh of 1.003 and a mean resistance of rppd_s4_w1000_l10000 0.27 % above its nominal 10.557 kohm.

### Mirror bench

IN is fed by an ideal current source and OUT is held at 1.5 V through a 0 V ammeter. S and B are at ground for the NMOS mirrors and at 3.0 V for the PMOS mirror, at every corner. The input currents were chosen so that the reference unit sits at VGS - VT of 0.20 to 0.24 V at typ, as PSP's vgt gave it in an operating point of the same circuit. The ratio error is 100 (Iout / (ratio Iin) - 1), with both currents as magnitudes, and a positive error is an output current above the ideal one. The output resistance is 0.1 V over the change of the output current between OUT at 1.45 V and at 1.55 V, from a dc sweep.

From `make studies` of 2026-12-23, decks benches/studies/mirror_typ.sp, mirror_slow_hot.sp and mirror_fast_cold.sp (figures `vin_v`, `ratio_err_pct` and `rout_kohm` with the prefixes `u1x1_`, `u2x4_` and `u1x2_pmos_`):

| cell | ratio | input current | figure | typ | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| mirror_u1_x1_w2000_l1000 | 1 | 10 uA | VIN (V) | 0.818 | 0.846 | 0.785 |
| | | | ratio error (%) | 6.12 | 5.04 | 7.73 |
| | | | output resistance (kohm) | 1232 | 1438 | 1021 |
| mirror_u2_x4_w5000_l600 | 4 | 100 uA | VIN (V) | 0.852 | 0.894 | 0.807 |
| | | | ratio error (%) | 9.07 | 7.37 | 11.42 |
| | | | output resistance (kohm) | 18.52 | 21.45 | 15.62 |
| mirror_u1_x2_w1000_l500_pmos | 2 | 5 uA | VIN (V) | 2.130 | 2.101 | 2.162 |
| | | | ratio error (%) | 2.72 | 2.40 | 3.15 |
| | | | output resistance (kohm) | 2518 | 2760 | 2250 |

The ratio error comes from the difference of the drain voltages. The output units sit at a VDS of 1.5 V against the reference's VIN (0.79 to 0.89 V for NMOS, 0.84 to 0.90 V of |VDS| for PMOS), and the short, wide units of mirror_u2_x4_w5000_l600 have the highest output conductance.

### CentroidPair bench

Each side is diode-connected (DA to GA, DB to GB) and fed the same current by an ideal source, so both sides carry equal drain currents at equal VDS. The figure is the standard deviation of V(GA) - V(GB) over the 40 runs, the input-referred offset. It is preferred over the drain-current difference at equal gates because it is what an amplifier built on the pair sees at its input, and because the kit's threshold term, which dominates, enters it directly and almost independently of the bias, while a current difference scales with gm/ID and so with the chosen current. The currents were chosen in the same way, for VGS - VT of 0.18 to 0.24 V at typ.

From `make studies` of 2026-12-23, deck benches/studies/pair_mismatch.sp (figures `offset_sigma_mv` and `offset_hand_mv`):

| cell | units per side | unit | current per side | offset, 40 runs (mV, 1 sigma) | Pelgrom (mV) |
|---|---|---|---|---|---|
| pair_abba_w2000_l1000 | 2 | two 2 um fingers, L 1 um | 20 uA | 3.14 | 3.53 |
| pair_abba_baab_w1000_l600 | 4 | two 1 um fingers, L 0.6 um | 40 uA | 5.01 | 4.55 |
| pair_abba_w2000_l500_pmos | 2 | two 2 um fingers, L 0.5 um | 20 uA | 3.12 | 3.33 |

### RppdArray bench

PLUS is held at 0.1 V with MINUS and B at ground, and the resistance is 0.1 V over the current. For the mismatch, two instances of the same array are placed in one deck, each at 0.1 V, and the figure is the standard deviation of the ratio of their resistances minus 1 over the 40 runs.

From `make studies` of 2026-12-23, decks benches/studies/rppd_typ.sp, rppd_slow_hot.sp, rppd_fast_cold.sp (figure `r_kohm`) and rppd_mismatch.sp (figures `ratio_sigma_pct` and `ratio_hand_pct`), with the prefixes `s4_`, `p2_` and `s8_`:

| cell | segments | typ (kohm) | slow_hot (kohm) | fast_cold (kohm) | ratio, 40 runs (%, 1 sigma) | hand (%) |
|---|---|---|---|---|---|---|
| rppd_s4_w1000_l10000 | 4 in series, 1 by 10 um | 10.557 | 11.696 | 9.458 | 0.411 | 0.397 |
| rppd_p2_w2000_l5000 | 2 in parallel, 2 by 5 um | 0.3406 | 0.3759 | 0.3066 | 0.509 | 0.515 |
| rppd_s8_w500_l4000 | 8 in series, 0.5 by 4 um | 17.370 | 19.134 | 15.676 | 0.731 | 0.694 |

### Comparisons of the characterisation

Each kind of figure is compared with a second computation, which the decks print beside it together with the difference `dev_pct` = 100 (figure / second computation - 1). Each deck ends by testing every difference against its tolerance below, and echoes that the comparison failed when one lies beyond it, which fails `make studies`. The cases fails_tolerance_high, fails_tolerance_low and passes_tolerance of tests/cases/studies hold a difference 0.01 % past a 1 % tolerance on either side and 0.01 % inside it, and `make test-studies` requires the first two to fail and the third to pass.

The mirror's ratio error is compared with a hand value from the drain voltages and the output conductance. At VDS = VIN the output units would carry exactly ratio times Iin, since they equal the reference units at the same bias. Raising their drain to 1.5 V adds the difference of the drain voltages times the mean output conductance over that range, taken as the mean of the output units' summed gds at 1.5 V and the reference units' summed gds at VIN times the ratio, both from the ngspice operating point of the PSP model. The output resistance is compared with 1 over the output units' summed gds from the same operating point.

The array's resistance is compared, at every corner, with the sheet resistance times the squares plus the heads, from the kit's model file. Each segment is rsh l / (w + 0.012 um) + 2 x 35 ohm um / w. rsh_rppd is 260, 286 and 234 ohm/sq in res_typ, res_wcs and res_bcs. The width is widened twice by 0.006 um, once in the weff of the rppd subcircuit and once by the model card's xw, and the hand value follows the model file in this. The body is scaled by 1 + 170e-6 dT + 0.4e-6 dT^2 and the heads by 1 - 950e-6 dT, with dT the temperature above 27 C.

The pair's offset is compared with Pelgrom scaling of the kit's mismatch parameters. sg13g2_moshv_mod_mismatch.lib gives each instance a threshold shift (delvto) of 7 mV um for NMOS and 4.5 mV um for PMOS, and a mobility factor (factuo) of 0.5 and 0.4 % um, both divided by sqrt(m w l) with w the instance's width over all fingers, and a deviation of 3 nm on w and on l that does not scale. For one side of n units, the threshold variance is A_VT^2 / (n w l), and the relative current variance is (A_beta^2 / (w l) + (3 nm / l)^2 + (3 nm / w)^2) / n, which is referred to the input by gm/ID (the mean over the 40 runs of the first A unit's gm/ids, which an operating point at mos_tt gave as 6.8 to 8.7 /V). The offset is sqrt(2) times the root of the sum for one side.

The array's ratio is compared with the same scaling of the rppd model's local variation. The model card gives smm_rsh of 1.5 % um and smm_w and smm_l of 0.01 um^1.5, which the r3_cmc model divides by sqrt(w l), sqrt(l) and sqrt(w). One segment's relative deviation is the root of the sum of (smm_rsh / sqrt(w l))^2, (smm_w / (sqrt(l) (w + 0.012 um)))^2 and (smm_l / (sqrt(w) l))^2, times the body's share of the segment's resistance, since the heads do not vary. An array of N segments, in series or in parallel, averages this by 1 / sqrt(N), and the ratio of two arrays is sqrt(2) times one array.

| figures | second computation | tolerance | largest difference in the run above |
|---|---|---|---|
| mirror `ratio_err_hand_pct`, `ratio_err_dev_pct` | drain voltage difference times the mean output conductance | within 10 % | -3.59 % (mirror_u1_x2_w1000_l500_pmos, slow_hot) |
| mirror `rout_gds_kohm`, `rout_dev_pct` | 1 over the output units' summed gds | within 2 % | -0.28 % (mirror_u1_x1_w2000_l1000, slow_hot) |
| array `r_hand_kohm`, `r_dev_pct` | sheet resistance times squares plus heads | within 1 % | 0.00006 % (rppd_p2_w2000_l5000, slow_hot) |
| pair `offset_hand_mv`, `offset_dev_pct` | Pelgrom scaling of delvto, factuo, w and l | within 30 % | -11.2 % (pair_abba_w2000_l1000) |
| array `ratio_hand_pct`, `ratio_dev_pct` | Pelgrom scaling of rsh, w and l, and 1 / sqrt(N) | within 30 % | 5.2 % (rppd_s8_w500_l4000) |

The standard deviation of 40 runs has a relative standard error of about 11 %, and 99 % of such estimates lie between 0.72 and 1.29 times the true value, so a Monte Carlo figure is held to within 30 %. This still catches a factor of 2. The mirror's tolerances catch a factor of 2 and a swapped sign of the drain voltage difference or of the conductance (a difference of -200 %). Copies of pair_mismatch.sp and rppd_mismatch.sp with 400 runs instead of 40, run once by ngspice outside CI on the netlists of `pemrf build`, came within 2.8 % and 0.8 % of the hand values.

`make studies` of 2026-12-23 ran the eight decks in 4.6 s and all eleven study decks in 11.8 s.
