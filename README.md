# elemixsizer

elemixsizer sizes, draws and signs off the front end of a direct-conversion receiver on the
open SKY130 PDK. Its first block is a current-bleeding double-balanced Gilbert
down-conversion mixer on low-threshold devices at 1.5 V, for a narrowband receiver in which
the DC offset and the LO leakage at baseband decide whether the design works.

The tool reads a YAML target (`targets/gilbert_1v5.yaml`) and the block's sizes
(`design/gilbert_mixer/sizes.yaml`), writes the xschem schematics and symbols, a Magic
script that draws every unit device with the PDK's generators, and a KLayout script that
places and wires the matched core. xschem netlists the schematics, and `signoff` judges
the layout and the specification.

The target holds the operating conditions (supply, RF and LO frequencies, source and load
impedances, LO power) and the specification's rows with their limits. Today it feeds the
`elemixsizer target` command, which prints both, and the tests, which hold its conditions
equal to every corner of the specification and its rows equal to the specification's rows, so
the target cannot drift from the locked limits. The benches take the same conditions from the
specification's corners. The sizing step, still to be built, will read the conditions and the
binding rows from the target and size the block against the rows with a margin to each.

The sizes reader checks the block before any view is written: a MOS is an nfet_01v8_lvt or a
pfet_01v8_lvt and a resistor a res_high_po or res_xhigh_po placed in gilbert_mixer (the core
is drawn from transistors alone); every net is touched by two terminals, or by one and a
port; the block has the ports VDD, VDDL, VDDR, GND, RFP, RFN, LOP, LON, IFP, IFN and IBIAS; the
resistor named by `bias.reference` runs from VDDR into the one diode on IBIAS, is of the loads' kind,
and its mirror gives the pair `bias.pair_ua` within 5 %; a PMOS
body sits on VDD, VDDL or VDDR and an NMOS body on GND unless the entry gives a `body_reason`;
device names are unique words; and the benches' node voltages lie between 0 and the supply.
A sizes file that breaks one of these stops the tool with one line naming the device and the
field, exit 2, and nothing is written.

## Getting started

On a fresh clone these two commands do the whole set-up and then run:

```
make run     # installs the package, writes the views, draws the layout, runs the sign-off
make test    # installs the package and runs the tests
```

`make run` takes these steps in order, and each can be run alone by its make target:

| Step | Make target | Runs | Writes |
|---|---|---|---|
| 1 | `install` | `python3 -m venv` and `pip install -e '.[test]'` | `.venv/` |
| 2 | `views` | `elemixsizer emit design/gilbert_mixer/sizes.yaml` | the schematics and symbols of `gilbert_core` and `gilbert_mixer`, the schematics of the conv, dc and core_offset benches, `devices.tcl`, `place.py` and `place_block.py`, all in `build/views/` |
| 3 | `netlist` (called by `views`) | `xschem -n` on each schematic | `build/views/gilbert_mixer.spice` and the bench decks `conv.spice`, `dc.spice` and `core_offset.spice` |
| 4 | `layout` | Magic on `devices.tcl`, then `place.py` and `place_block.py` in `$PYTHON_EXE` with `PYTHONPATH=src`, which call the drawing code in `src/elemixsizer/layout/`, and the floorplan picture | one GDS a unit device in `build/devices/`, the placed and wired core and block in `build/gds/gilbert_core.gds` and `build/gds/gilbert_mixer.gds`, each with its placement summary (`.place.json`), and `build/gds/gilbert_mixer.png` |
| 5 | `extraction` | `signoff extract` of every drawn cell, then `elemixsizer.parasitics reduce` | signoff's RC extraction of both cells in `build/extracted/`, and the project's own reduced copies in `build/own/`, of which the spec benches simulate `gilbert_mixer.spice` |
| 6 | `signoff` | `signoff run signoff/gilbert_mixer.toml` | `build/signoff/gilbert_mixer/` with `report.json`, every tool's script and log, and the verdict as the last line printed |

Both install the package and its few dependencies into a virtual environment, `.venv`
in the project, which every target uses. Every make target runs the tool from the working
tree (`PYTHONPATH=src .venv/bin/python -m elemixsizer`). `make views`, `make layout` and
`make signoff` run the steps of `make run` one at a time, and each stops with one line that
names the step to run first when what it reads is missing. The views are written into
`build/views`, where the sign-off compares them with the committed ones in
`design/gilbert_mixer/`. The conv and dc testbenches of the block, and the core_offset bench of
the core alone, are written and netlisted with them, and their committed copies are in
`benches/mixer/`. After a change of the sizes or of a writer,
`make update-views` copies the views just built over the committed ones. The project's `xschemrc` adds the
committed cells and benches to the PDK's symbol path, so `xschem design/gilbert_mixer/gilbert_mixer.sch`
or `xschem benches/mixer/conv.sch`, started in the project's root, opens with every symbol found. `make extraction` writes
the project's own extraction of each drawn cell into `build/own/` (signoff's RC network, reduced).
`make timing` times one LO-on transient of the core on the schematic and on the extracted netlist
(`reports/timing.md`).

While `gilbert_mixer` has no layout, `studies/postlayout/assemble.py` runs conv or dc on the block with
an extracted core, outside CI, from the decks that `signoff sim --schematic` leaves, for example
`python3 studies/postlayout/assemble.py conv dc --corner tt,ss_hot --core build/own/gilbert_core.spice
--out build/postlayout/own --jobs 4`. `studies/postlayout/compare.py` sets two such sets of runs side
by side with the budget's tolerances (`reports/ci_budget.md`). `studies/postlayout/attempt.sh OUT
NAME.KEY=VALUE ...` runs one sizing, given as edits of sizes.yaml, through its views, its drawn and
extracted core and both benches (`doc/first_cut.md`, Margin after extraction), and with `LOOP=1`,
`SAMPLES=40` and `STARTUP=1` also the VBP loop's gain, dc over mismatch samples and the supply ramp.
`assemble.py --hold NET=VOLTS` holds a net of the block ideal for an experiment, and
`studies/postlayout/samples.py FOLDER BENCH` tabulates a run over mismatch samples against the rows.
`signoff/crossings.toml` adds the resistor and capacitor crossings to the sign-off's corners for
`signoff sim`, outside CI (`doc/first_cut.md`, Crossings).

Two variables of the environment name the tools' own places, and every target that needs
them stops with one line when either is missing:

| Variable | Names |
|---|---|
| `PDK_ROOT` | the folder that holds the SKY130 PDK (`sky130A`) |
| `PYTHON_EXE` | a Python interpreter that has the `klayout.db` module |

On the project's machine both are already exported by the machine image
(`echo $PDK_ROOT $PYTHON_EXE` prints them). Elsewhere, export them before `make`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification and the lock |
| xschem | schematics and their netlist |
| Magic | the unit devices, drawn by the PDK's own generators |
| KLayout (Python module `klayout.db`, in `$PYTHON_EXE`) | placement and wiring |
| ngspice | simulation |
| Python 3.11 or newer, with its `venv` module | PyYAML and pydantic, and pytest for the tests |

## Sign-off

`signoff run signoff/gilbert_mixer.toml` is the sign-off, and only `SIGNOFF PASS`, its last
line, is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, the one list of open items, which CI prints on every run. The
specification is `signoff/gilbert_mixer.limits.toml`, an equal copy of the locked file, and
no limit in it is eased.

## Repository

| Path | Contents |
|---|---|
| `targets/` | YAML targets |
| `src/elemixsizer/` | the tool: target and sizes readers, the writers in `emit/`, the benches' post-processing in `measure/`, and `parasitics.py`, which reads couplings and wiring resistance from an extracted netlist |
| `design/gilbert_mixer/` | `sizes.yaml` and the views written from it |
| `benches/mixer/` | the testbenches that the sign-off runs |
| `studies/` | the probes, sizing decks, symmetry experiments, timing scripts and post-layout attempts, listed with the documents they feed in `studies/README.md` |
| `signoff/` | sign-off configuration, locked limits and `pending` |
| `tests/` | tests, with our own inputs in `tests/cases/` |
| `doc/` | the hand calculation of the sizes, the floorplan of the layout with its picture, and the design review table |
| `reports/` | short reports, such as the simulation timing and the symmetry of the drawn core |

A bad input stops the tool with one line that names the file, the key and what was
expected, and exit code 2. No output file is left half written. The same holds for the
benches' post-processing (`python3 -m elemixsizer.measure`) and for `python3 -m
elemixsizer.parasitics`, which writes an edited or reduced netlist only once every edit has
found its nets and gates. A fault inside measure itself, which is not a bad input, exits 1
with one line that gives the exception. signoff fails a bench on any nonzero exit of its
post-processing.
