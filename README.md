# pemrfcells

pemrfcells is a Rust library of typed layout primitives for the 3.3 V devices of the IHP SG13G2 process. Each primitive is a struct whose parameters are checked against the kit's layout rules and device ratings before anything is drawn, and one checked description gives its GDS, its SPICE subcircuit and its LEF abstract, so that LVS compares two views of the same object. The first block built from the primitives is an integrated Class E stage at 2.4 GHz whose drain supply is the amplitude input of a polar transmitter.

The primitives built so far are the multi-finger sg13_hv_nmos and sg13_hv_pmos switch, the substrate and well guard rings, the cap_cmim array, the octagonal TopMetal2 spiral inductor, the rppd array, the current mirror and the common-centroid pair. They are described in doc/primitives.md, the spiral with its lumped model, its comparisons and its Q table in doc/spiral.md, the extraction flow of the spiral cells in doc/extraction.md, and the design review's findings, with the study runs of its cases, are traced in doc/design_review.rst. The first schematic of classe_pa, written by the block generator from one sizing record, is described in doc/classe_pa.md, its driver study in doc/driver.md, and the tran and amam benches that judge it, with their post-processing, in doc/benches.md.

The sizing crate (crates/sizing) solves the switching steady state of a linear network around one time-varying switch and sizes two of its element values for zero voltage and zero slope at turn-on, for any duty cycle, loaded Q, switch and transition. `pemrf size` runs it on a TOML description. Its comparison with the constants and Table 1 of the reference article and with the article's switch-loss estimate is in doc/sizing.md.

## Commands

| command | what it does |
|---|---|
| `make` | builds the command line `pemrf` and writes build/gds, build/spice and build/lef for the fixed primitive sweep, and build/models/spiral.spice, the spiral's model, which models/spiral.spice must equal |
| `pemrf size FILE [--out RECORD] [--waveforms CSV] [--spice INCLUDE]` | sizes the network of a TOML description (doc/sizing_description.md, examples in tests/cases/sizing/descriptions) and writes its record, on request the waveforms over one period and the sized network as an ngspice include |
| `pemrf block --record RECORD --out NETLIST` | writes the schematic of classe_pa from a sizing record with its [block] table (doc/classe_pa.md); `make` runs it on sizing/classe_pa.toml |
| `pemrf post tran` and `pemrf post amam [--levels]` | print the figures of the tran and amam benches from the waveforms that their decks wrote (doc/benches.md) |
| `make driver-study` | runs the driver study of benches/driver at three corners and writes the tables of doc/driver.md |
| `make stage-checks` and `make stop-sweep` | run the stage benches outside signoff at typ against their second computations, and tran at fast_cold with the drive stopped for 1 to 20 periods (doc/benches.md) |
| `make check-centroids` | runs `pemrf check centroids`, which reads the GDS of every CentroidPair of the sweep and fails unless its units follow the declared pattern and the centres of its two devices lie within one grid step |
| `make check-spirals` | runs lvs/spiral.lvs on every spiral of the sweep and fails unless each matches its schematic |
| `make extract` | runs lvs/extract on every spiral of the sweep and writes build/extracted/CELL.spice, the netlist that signoff's pex takes for the cell (doc/extraction.md) |
| `pemrf extract spiral --cell CELL --rule FILE --magic FILE --out FILE` | writes a spiral cell's extracted netlist from the output of lvs/spiral.lvs and Magic's netlist of lvs/spiral_capacitance.tcl, with the model's fringe added to Magic's capacitance |
| `make sizing-report` | writes doc/sizing.md from the sizing crate's outputs |
| `make spiral-report` | writes doc/spiral.md from the spiral model |
| `make sizing-timing` | times one sizing solve against an ngspice transient to steady state of the same network and writes doc/sizing_timing.md |
| `make studies` | runs the ngspice study decks of benches/studies, each in its own folder under build/studies, and prints their figures |
| `make check` | runs the Rust tests (the sizing crate's comparisons with ngspice among them), checks that doc/sizing.md and doc/spiral.md are the outputs of their generators, runs the project's own checks (guard rings, the centroid check on every pair with its failing case `make test-centroids`, the spiral rule on every sweep spiral with `make check-spirals` and its failing cases with `make test-spirals`, repeatable GDS), the study decks with the tests of their runner (`make test-studies`) and `signoff run` on every configuration (the primitive sweep, and classe_pa on its schematic) after `make extract`, then prints signoff/pending |

The test command is `make check`, which is what .ci/run runs.

## Tools

The project needs Rust (cargo), GNU make and the sign-off command `signoff`, with the PDK ihp-sg13g2 under `$PDK_ROOT` and the tools that signoff drives (KLayout, Magic, Netgen and ngspice). The spiral's tests run KLayout (lvs/spiral.lvs and the kit's inductor2 PCell), Magic and ngspice themselves. `signoff run signoff/NAME.toml` judges what the project has built. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed on signoff/pending, which holds every unmet figure and every part not built yet, each with its reason.

## Layout

| path | content |
|---|---|
| crates/layout | integer-nanometre geometry, cells, and the GDS (gds21), LEF (lef21) and SPICE writers |
| crates/sg13g2 | the kit's layer map and the rule values the generators use |
| crates/cells | the primitives, the fixed sweep, the guard-ring and centroid checks, the spiral (crates/cells/src/spiral: its metals, crowding and inductance fits, geometry, drawing, model, filament and rings calculations and the writer of its extracted netlist), and the generator of doc/spiral.md |
| crates/sizing | the Class E sizing crate (no layout dependency), its study generator and its tests against the article and ngspice |
| crates/blocks | the block generator, which writes the schematic of classe_pa from a sizing record |
| crates/post | the post-processing of the tran and amam benches |
| sizing | the description of classe_pa's design point and the record that `pemrf size` writes from it |
| crates/pemrf | the command line (`pemrf build`, `pemrf list`, `pemrf check rings`, `pemrf check centroids`, `pemrf extract spiral`, `pemrf size`, `pemrf block`, `pemrf post`) |
| benches | ngspice decks that signoff runs (the primitives' benches, and tran.sp and amam.sp of classe_pa), in benches/driver the driver study, in benches/stage the runs of the stage benches outside signoff, in benches/studies the decks of the design review's cases and the characterisation of the mirror, pair and rppd array, which run outside signoff, and in benches/sizing the description that `make sizing-timing` times |
| lvs | lvs/spiral.lvs, the project's KLayout LVS rule for the spiral, and the spiral's extraction flow (lvs/extract with the Magic script lvs/spiral_capacitance.tcl) |
| models | models/spiral.spice, the spiral's model as `pemrf build` writes it |
| signoff | configurations, the copies of the locked limits, and the pending list |
| tests/faults | planted faults that signoff applies to a copy of the project |
