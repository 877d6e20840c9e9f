# pemrfcells

pemrfcells is a Rust library of typed layout primitives for the 3.3 V devices of the IHP SG13G2 process. Each primitive is a struct whose parameters are checked against the kit's layout rules and device ratings before anything is drawn, and one checked description gives its GDS, its SPICE subcircuit and its LEF abstract, so that LVS compares two views of the same object. The first block built from the primitives is an integrated Class E stage at 2.4 GHz whose drain supply is the amplitude input of a polar transmitter.

The primitives built so far are the multi-finger sg13_hv_nmos switch, the substrate and well guard rings, and the cap_cmim array. They are described in doc/primitives.md, and the design review's findings, with the study runs of its cases, are traced in doc/design_review.rst.

## Commands

| command | what it does |
|---|---|
| `make` | builds the command line `pemrf` and writes build/gds, build/spice and build/lef for the fixed primitive sweep |
| `make studies` | runs the ngspice study decks of benches/studies, each in its own folder under build/studies, and prints their figures |
| `make check` | runs the Rust tests, the project's own checks (guard rings, repeatable GDS), the study decks with the tests of their runner (`make test-studies`) and `signoff run` on every configuration, then prints signoff/pending |

The test command is `make check`, which is what .ci/run runs.

## Tools

The project needs Rust (cargo), GNU make and the sign-off command `signoff`, with the PDK ihp-sg13g2 under `$PDK_ROOT` and the tools that signoff drives (KLayout, Magic, Netgen and ngspice). `signoff run signoff/NAME.toml` judges what the project has built. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed on signoff/pending, which holds every unmet figure and every part not built yet, each with its reason.

## Layout

| path | content |
|---|---|
| crates/layout | integer-nanometre geometry, cells, and the GDS (gds21), LEF (lef21) and SPICE writers |
| crates/sg13g2 | the kit's layer map and the rule values the generators use |
| crates/cells | the primitives, the fixed sweep and the guard-ring check |
| crates/pemrf | the command line (`pemrf build`, `pemrf list`, `pemrf check rings`) |
| benches | ngspice decks that signoff runs on the extracted cells, and in benches/studies the decks of the design review's cases, which run outside signoff |
| signoff | configurations, the copies of the locked limits, and the pending list |
| tests/faults | planted faults that signoff applies to a copy of the project |
