# Extraction of the spiral cells

A spiral is a single wire between its ports LA and LB, so Magic, which does not know the device, extracts its winding as one net with LA and LB shorted. signoff's pex therefore takes the project's own netlist for every spiral cell, named by `extracted` in its [[cell]] entry of signoff/primitives.toml. The flow writes that netlist from two measurements of the cell's GDS. lvs/spiral.lvs recognises the spiral as the kit's LVS deck does and measures its parameters, and Magic gives the capacitance of the winding, to which the model's fringe is added. The schematic serves only as the reference of the rule's comparison, so the netlist describes the spiral that was drawn, and a layout that lost a turn is simulated with the turns it has.

## Running the flow

`make extract` builds the sweep and runs lvs/extract on every spiral that `pemrf list --spirals` names, each cell in its own folder build/extract/CELL, and writes build/extracted/CELL.spice. It tries every cell and then fails if any cell has no netlist. `make signoff` runs it first.

`lvs/extract LAYOUT SCHEMATIC FOLDER NETLIST` runs one cell in three steps. The environment variables PEMRF, KLAYOUT and MAGIC name the programs when they are not target/release/pemrf, klayout and magic, and PDK_ROOT must name the kit's folder.

| step | command | files in FOLDER |
|---|---|---|
| measurement | `klayout -b -r lvs/spiral.lvs -rd input=LAYOUT -rd schematic=SCHEMATIC -rd report=FOLDER/spiral.lvsdb` | rule.txt (its output), rule.err, spiral.lvsdb |
| capacitance | `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc lvs/spiral_capacitance.tcl`, run in FOLDER with SPIRAL_GDS and SPIRAL_NETLIST set | magic.spice, magic.txt, CELL.ext |
| netlist | `pemrf extract spiral --cell CELL --rule FOLDER/rule.txt --magic FOLDER/magic.spice --out NETLIST` | |

The files of an earlier run are removed before the first step, so a step that fails never leaves an older output in its place.

## Magic's capacitance

lvs/spiral_capacitance.tcl reads the cell's GDS alone with the kit's Magic set-up and extracts the capacitance to the substrate and the coupling capacitance, without resistance. It writes a flat netlist with no capacitance threshold and no element between shorted ports. The crates/cells test `capacitance_agrees_with_magic` runs the same script. In a spiral cell the winding is one net, named after either lead, and the shield and the tap ring are the net SUB, so every capacitor of the netlist joins the winding to SUB.

The kit's Magic set-up reads the nofill layers of TopMetal2 and TopMetal1, which the spiral cell draws over its whole IND marker as the kit's inductor cells do, as obstruction types on the metal planes, and Magic counts no perimeter capacitance on a metal edge that touches them. Inside the marker its figure is therefore about the plate capacitance alone (doc/spiral.md, section Comparisons). With the obstruction types erased Magic counts the fringe, but it does not shield a 45-degree edge by the next turn, and it adds TopMetal1's and TopMetal2's perimeter capacitance on a stacked edge, and on the four sweep spirals it gives 11 to 44 % more than the model. The flow therefore keeps the kit's set-up and adds the model's fringe of the measured spiral (`Lumped::oxide_fringe` and `underpass_fringe`), the free edges, the gaps between turns and the underpass's edges, to Magic's figure. Magic's figure also holds the fringe of the lead ends outside the marker, a few fF that the model's lead edges count too.

## The extracted netlist

The first line names the cell and the two files that the netlist was written from, and the second gives Magic's capacitance and the model's fringe. The subcircuit holds the device and the spiral's capacitance to SUB as explicit elements at both ends.

| element | nodes | value |
|---|---|---|
| XL1 | LA LB SUB | inductor2 with w, s, d, nr_r, tm1, underpass and shield as lvs/spiral.lvs measured them, and csub=0 |
| CA | LA na | Magic's capacitance and the model's fringe, times (cox/2) / (cox + cunder) |
| RA | na SUB | the model's end resistance |
| CSA | na SUB | the model's silicon capacitance at the end, only without the shield |
| CB | LB nb | the rest, (cox/2 + cunder) / (cox + cunder) of it |
| RB | nb SUB | the model's end resistance |
| CSB | nb SUB | the model's silicon capacitance at the end, only without the shield |

cox is the model's capacitance of the winding, with its fringe, and cunder that of the underpass, which the model places at LB, so the capacitance is split between the ends in the model's own proportion. Both come from `model::lumped` for the measured spiral at typ, as do the end resistance and the silicon capacitance. csub=0 switches off the model's own substrate network, so nothing is counted twice, while its series branch and the crossing capacitance from LA to LB stay in the model.

The end resistance is taken at typ for every corner. With the shield it is the Metal1 shield's, 8 to 20 mohm from fast_cold to slow_hot, against the hundreds of ohm that each end's capacitance presents at 2.4 GHz. Without the shield it is the substrate's spreading resistance, which the model holds at every corner.

## Failures

A failed step stops the cell with a message that names the cause, and no netlist is written.

| condition | message contains |
|---|---|
| the rule exits other than 0 | "lvs/spiral.lvs exited N" and the rule's verdict with its reasons |
| the rule's output holds a mismatch or an error line, or no verdict | "found a mismatch" with the reasons, "stopped with an error", "ends without a verdict" |
| the rule measured no spiral, or more than one | "measured no spiral", "measured N spirals" |
| a measured line cannot be read | the line, and the field that could not be read |
| Magic exits other than 0, reports an error, or writes no netlist | "Magic exited N", "Magic reported an error", "Magic wrote no netlist" |
| a line of Magic's netlist is not a comment, a .subckt, .ends or .end line or a capacitor | "cannot be read" and the line |
| a capacitance is not a number, or is negative | the line number and the value |
| a capacitor joins other nets than the winding and SUB | the line number and both nets |
| Magic's netlist holds no capacitance | "no capacitance from the winding to SUB" |
| the measured spiral lies outside the model's range | "has no model" and the model's reason |

## Verification

crates/cells/tests/spiral_extract.rs runs `pemrf extract spiral`'s module on the inputs of tests/cases/extract: a good pair against the netlist computed from the model, a shielded spiral, a measured turn count that differs from the cell's name, each failure of the table above, and every field of a measured line at its limits. crates/pemrf/tests/extract.rs runs lvs/extract with the real rule, Magic and the pemrf binary on cells drawn in the test: the stage spiral, a copy without its IND marker, copies whose LA or LB lead ends 2 um inside the marker, a layout with one turn fewer than its schematic, and missing programs and layouts.

The same file compares the extracted netlist with the model at 2.4 GHz. For the stage spiral (4 turns, 20 um, 5 um, 160 um, TopMetal2 alone), ngspice (one thread, rsh_tm2 = 0.011, 27 C) gives the impedance at LA with LB and SUB grounded, once for the extracted cell and once for the model alone with csub=1. The real and the imaginary parts must each agree within 2 %. In its run of 2026-12-23 the test printed 6.4021 + j74.1114 ohm for the extracted cell and 6.3905 + j74.1115 ohm for the model, 0.18 % apart in the real part and less than 0.001 % in the imaginary part. With the first model, before the fitted inductance and the fringe, it had given 0.39 % in the real part.

In the `make check` run of .ci/run on a clean clone at commit 17b359f on 2026-12-23, signoff's pex accepted the four netlists of the sweep. It counted 68.66, 336.8, 630.5 and 475.1 fF of wiring capacitance in spiral_n2_w8000_s2000_d70000_tm2_utm1, spiral_n3_w20000_s5000_d200000_tm2_utm1_pgs, spiral_n4_w20000_s5000_d160000_tm21_utm1 and spiral_n6_w10000_s3000_d140000_tm21_utm1_pgs, which is Magic's capacitance and the model's fringe, with the silicon capacitance of both ends added where there is no shield, and took RA and RB as two resistors of wiring.
