# Studies

The decks and scripts here explain and size the design, and none of them gates a release. The
benches that `signoff run` judges are in `benches/mixer/`. Every study runs from the project's root
and writes into `build/`.

| Study | What it runs | Document and section it feeds |
|---|---|---|
| `postlayout/assemble.py` | conv or dc on the block around an extracted core, from the decks that `signoff sim --schematic` leaves | `reports/ci_budget.md`, The block around an extracted core; `doc/first_cut.md`, Margin after extraction, Figures at the seven corners, Crossings and Bias reference |
| `postlayout/compare.py` | two sets of such runs side by side, within the budget's tolerances | `reports/ci_budget.md`, Levers |
| `postlayout/attempt.sh` | one sizing, given as edits of sizes.yaml, through its views, drawn and extracted core and both benches | `doc/first_cut.md`, Circuit attempts and VBP amplifier |
| `postlayout/samples.py` | the rows of a run over mismatch samples, a sample a line | `doc/first_cut.md`, Gain and IIP3 under mismatch and Conversion and dc rows |
| `postlayout/settling.py` | the decay of dc's means over blocks of LO periods, which sets the conv window's start | `doc/first_cut.md`, Settling of the conv window; `reports/ci_budget.md`, Settling |
| `probes/amplifier.toml`, `amplifier.spice`, `loop_gain.py` | the VBP amplifier's operating point and its loop gain and phase | `doc/first_cut.md`, VBP amplifier and The loop at the tone spacing |
| `probes/pair_gm.spice` | gm and drain current of M1 at tt with the LO off and running, with the bias nets and the branch currents of MB4 and MB6, by `ngspice -b` with the kit's spinit as start-up file | `doc/first_cut.md`, Circuit, Operating point and current budget, and Gain and IIP3 |
| `probes/quad_current.spice` | the quad current at the corners, the crossings and over mismatch | `reports/characterisation.md`, Quad current at the specification corners and Quad current under mismatch |
| `probes/startup.spice`, `nodeset.spice` | the supply ramp and an operating point from a bad guess | `reports/characterisation.md`, Start-up; `doc/first_cut.md`, Settling, start-up and the operating point, and Bias reference |
| `sizing/` | attempts A to X on a parametrised copy of the circuit, one tone level a run | `doc/first_cut.md`, Attempts |
| `symmetry/` | the offset of the extracted core with one kind of parasitic removed at a time, and its wiring figures | `reports/core_symmetry.md`, Experiments and Wiring figures; `doc/first_cut.md`, Layout levers |
| `timing/` | one LO-on transient of the core on the schematic and on extracted netlists (`make timing`) | `reports/timing.md` |
