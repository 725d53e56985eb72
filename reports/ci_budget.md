# CI budget

CI runs the README's two commands on a clean clone: the tests, then the views, the layout of
`gilbert_core`, the project's own extraction and `signoff run`. While `gilbert_mixer` has no layout
the spec benches run on the schematic, and only core_offset runs on an extraction. The full
sign-off will run conv, dc and offset on the extracted block, so this report measures those benches
on the block around an extracted core and sets the whole sign-off against the 45 minutes planned
and the 60 allowed on 2 cores.

Every CPU time below is the ngspice process's own user and system time, one thread a run. Runs
marked clean ran two at a time on two cores pinned with `taskset -c 0,1` or `2,3` and nothing else
on them. The lever runs shared the 8 cores with up to 12 other runs, which inflated their CPU time
by up to a fifth (172.7 s against a clean 144.3 s for one conv run at commit 4c23b64), so they are
compared only with runs of the same batch.

Most of the measurements were made at commit 4c23b64, before the re-sizing for margin after
extraction (commit 9ce2d7d) and the loop repair (commit 11afbec), and each section names the
design it measured. The present core, as the CI run of commit 440d5c4 extracts it, holds 104
transistors, 188 capacitors and 7805 resistors (348.2 fF of wiring) in signoff's netlist, and
1056 resistors in the project's own (`build/extracted` and `build/own` of that run).

## The block around an extracted core

`studies/postlayout/assemble.py` takes the run folders that `signoff sim --schematic` leaves (deck,
models, corner, seed and options), replaces `gilbert_core` in `cells.spice` by an extracted netlist,
runs ngspice with signoff's own `.spiceinit` from the run's `spice/` folder and post-processes with
`elemixsizer.measure`. `studies/postlayout/compare.py` sets two sets of runs side by side.

With the schematic core it reproduced `signoff sim` exactly at commit 4c23b64. Every figure of conv
and dc at tt, ss_hot, ff_cold and ff_hot agreed to all six printed digits (80 of 80 within 0.01 dB,
0.01 % and 0.01 mV):

    python3 studies/postlayout/assemble.py conv dc --corner tt,ss_hot,ff_cold,ff_hot --out build/postlayout/proof --jobs 8
    python3 studies/postlayout/compare.py build/postlayout/proof/schematic build/postlayout/proof --db 0.01 --pct 0.01 --mv 0.01

ngspice must read signoff's `.spiceinit`. Without it (a relative `SPICE_USERINIT_DIR` in a first
try) the same deck ran without `ngbehavior=hsa` and read the tt quad current 0.5 % low.

The rows bind at ss_hot (gain), ff_cold (IIP3) and ff_hot (supply current), so every lever was
measured at those corners and at tt. Signoff's extraction of the core of commit 4c23b64 (`signoff
extract signoff/gilbert_mixer.toml gilbert_core`, 10478 resistors) is the reference throughout.

## Levers

Every lever was measured on the design of commit 4c23b64 unless its row names another commit.

| Lever | Check | Measured | CPU saved | Taken |
|---|---|---|---|---|
| conv at a 32nd of the LO period | 0.05 dB against a 48th | 0.021 dB on signoff's extraction, 0.026 dB on the schematic for the 2.5 MHz sideband; 0.08 dB for the sideband difference and 0.09 dB for the lower level's 20 MHz sideband once both are judged (schematic, commit 11afbec) | 35 to 40 % | withdrawn |
| conv at a 40th of the LO period | 0.05 dB against a 48th and a 96th | 0.021 dB against a 48th at tt, tt_cold, ss_cold and ff_cold, 0.012 dB against a 96th at tt and ss_cold (schematic, commit 11afbec) | 20 to 25 % (14 % measured on the extracted core, commit 11afbec) | yes |
| dc at a 32nd of the LO period | 0.5 %, 0.1 mV against a 48th | node A 0.27 mV (extracted, tt) and 0.42 to 0.47 mV (schematic), IF CM 0.11 to 0.22 mV | 39 to 52 % | no |
| LO-off dc figures from the operating point | 0.1 % of the LO-off transient's mean | 0.034 % extracted, 0.041 % schematic (node A at tt) | 26 to 30 % of dc | yes |
| settling of 3 time constants (225 ns) | against 6 (450 ns) | IIP3 0.093 dB (ff_hot), node A 0.104 mV (ss_hot), schematic | 11 % of conv, 23 % of dc | no |
| settling of 4 time constants (300 ns, as before) | against 8 (600 ns) | IIP3 0.039 dB and node A 0.043 mV (schematic), IIP3 0.012 dB and node A 0.041 mV (extracted, tt) | none | kept |
| Magic's extresist tolerance 1 to 100 | | 10857 resistors at every tolerance from 1e-6 to 100 | none | no |
| own extraction, reduced at 0.001 | 0.1 dB, 0.5 %, 1 mV against signoff's | conv within 0.012 dB (dc not run) | 70 % of conv | no, 0.01 pays more |
| own extraction, reduced at 0.01 | 0.1 dB, 0.5 %, 1 mV against signoff's | 0.033 dB, 0.056 % of current, 0.24 mV of IF CM | 78 % of conv, 83 % of dc | yes |
| own extraction, reduced at 0.03 and 0.1 | | at most 6 % faster than 0.01 in the core's timing bench, node A off by 2.7 and 28 mV | none | no |

The commands, in the order measured (decks from the proof above unless named):

    assemble.py conv dc --corner tt,ss_hot,ff_cold,ff_hot --core build/postlayout/cores/signoff.spice --steps 48 --out build/postlayout/signoff48 --jobs 4
    assemble.py conv dc --corner tt,ss_hot,ff_cold,ff_hot --core build/postlayout/cores/signoff.spice --steps 32 --out build/postlayout/signoff32 --jobs 4
    assemble.py conv dc --corner tt,ss_hot,ff_cold,ff_hot --steps 32 --out build/postlayout/schematic32 --jobs 4
    assemble.py conv --corner tt,ss_hot,ff_cold,ff_hot --settle-ns 225 --out build/postlayout/schematic_settle225, and so for 450 and 600
    assemble.py dc --corner tt,ss_hot,ff_cold,ff_hot --settle-ns 225 --decks build/postlayout/op/schematic --out build/postlayout/schematic_settle225, and so for 450 and 600
    assemble.py dc --corner tt,ss_hot,ff_cold,ff_hot --core build/postlayout/cores/signoff.spice --decks build/postlayout/op/schematic --out build/postlayout/signoff_op
    assemble.py conv --corner tt,ss_hot,ff_cold,ff_hot --core build/postlayout/cores/reduced_1e-2.spice --steps 32 --out build/postlayout/reduced2_32
    assemble.py dc --corner tt,ss_hot,ff_cold,ff_hot --core build/postlayout/cores/reduced_1e-2.spice --decks build/postlayout/op/schematic --out build/postlayout/reduced2_op
    compare.py REFERENCE OTHER [--bench dc --relative --pct 0.1] [--db 0.1]

### Time step

The step only changes how finely ngspice follows the LO. conv reads dB figures, and at commit
4c23b64 a 32nd kept every one of them within 0.021 dB of a 48th on signoff's extraction and
0.026 dB on the schematic, at all four corners, while IIP3 was read from the 2.5 MHz product alone.
Part of that is a reading error of the RF tone. linearize interpolates between the simulator's
points, which read the 1.85 GHz tone 0.034 dB low at a 32nd against 0.015 dB at a 48th, and gain
and IIP3 share it. dc reads millivolts, and there a 32nd moved the mean of node A up by 0.27 mV on
the extraction and 0.42 to 0.47 mV on the schematic, and the IF common mode down by up to 0.22 mV,
against 0.1 mV allowed. So conv stepped at a 32nd, and dc and core_offset kept a 48th.

Once both IM3 sidebands were judged (design review, G1), the design of commit 11afbec read the
lower level's 20 MHz sideband up to 0.09 dB off at a 32nd and the sideband difference up to
0.08 dB high, so conv now steps at a 40th, which holds every figure within 0.021 dB of a 48th
(`doc/first_cut.md`, Numerical floor of conv, for the runs). dc and core_offset keep a 48th, and
the offset bench reads millivolts as well and starts at a 48th.

### LO-off figures

With the LO off nothing in the block moves, and a sine source holds its offset (0 V) in the
operating point, so dc now writes its LO-off figures from `op` before the LO-on transient. At
commit 4c23b64 the LO-off quad current, node A and IF common mode agreed with the old transient's
window mean within 0.041 % on the schematic and 0.034 % on signoff's extraction at all four
corners, and the LO-on figures were unchanged to the last digit. On signoff's extraction the dc
run at tt fell from 352 s to 261 s of CPU, and on the own extraction from 65 s to 46 s (lever
batch). The transient's own mean drifted 0.1 to 0.2 mV from the operating point in 300 ns, which is
within the operating point's convergence tolerance, and no row reads the LO-off node voltages.

### Settling

At commit 4c23b64 the slowest node was measured from one 1.2 us dc transient with the LO running,
as the decay of its means over blocks of 37 LO periods (`studies/postlayout/settling.py RUN_FOLDER
--out FOLDER [--core NETLIST]`). It was the quad gate bias, 72 ns on VLO, VX, LOP and LON at tt.
Node A, VM and the VBP amplifier followed it with 73 ns, the IF nets settled with 51 ns, and the RF
gate bias had settled within the first blocks. The figure was the same on the schematic and with
the own extraction (72.1 and 72.1 ns on VLO), and two mismatch samples on the schematic gave 69 and
73 ns. By hand, for those sizes, the two 10 pF LO coupling capacitors discharge through RO/2
(0.55 kohm) into VLO, whose impedance was RX (2.4 kohm, raised by MB7's body effect) plus 1/gm of
MB7 (about 0.5 kohm at 160 uA), so tau = 2 Cc (RO/2 + R_VLO) came to 70 to 80 ns. Four time
constants (`settle_taus: 4` of the then `slowest_tau_ns: 75` in sizes.yaml) held against eight on
every figure, and three failed against six, so the count stayed at four and saved nothing.

The larger RX of the re-sizing raised the slowest time constant. On the design of commit 11afbec it
is 79.7 ns at tt, 83.0 ns at ss_hot and 76.4 ns at ff_cold on VM (`build/final/settle_CORNER`,
`doc/first_cut.md`, Settling of the conv window), so sizes.yaml now holds `slowest_tau_ns: 83` and
conv and dc settle for 332 ns.

The differential figures settle much faster, because the slow mode is common to both sides. In two
mismatch samples at commit 4c23b64 the mean of IFP - IFN lay within 0.01 mV of its final value after
60 ns, and the rms of the differential tone at f_LO within 0.01 dB after 80 ns. The offset bench can
therefore take a settling of its own, about 100 ns, checked against twice that when it is built.

### Own extraction

Magic's `extresist tolerance` made no difference on the core of commit 4c23b64. With resistance on
every net it gave 10857 resistors at every tolerance from 1e-6 to 100
(`studies/timing/extract_coarse.tcl` run by Magic with `EXTRACT_TOLERANCE` set and `EXTRACT_LUMPED`
empty), and its raw netlist lacks the device areas that signoff's carries. The own extraction
therefore starts from signoff's netlist and reduces its resistor network
(`python3 -m elemixsizer.parasitics reduce IN OUT --fraction F`, `make extraction`):

1. Every node that carries only resistors is removed by star-mesh reduction. That is exact, and
   with F = 0 the timing bench read the same figures to seven digits.
2. An edge whose conductance is under F times the smaller of its two nodes' totals is dropped,
   unless the net needs it to stay joined (a spanning forest of largest conductance is kept).

In signoff's netlist of the core of commit 4c23b64 the GND net was 6901 resistors among 198 nodes,
a nearly dense block, and that block is what every time step pays to factor. At F = 0.01 that core
kept 999 resistors, every capacitor and every device, and signoff accepted it through `extracted`
(361.3 fF and 999 resistors of wiring, `signoff run build/postlayout/own_check.toml --only pex` on a
copy of the configuration with that key). Against signoff's extraction at tt, ss_hot, ff_cold and
ff_hot every conv figure agreed within 0.033 dB (both at a 32nd), every current within 0.056 % and
every node within 0.24 mV (dc at a 48th). F above 0.01 saves nothing more, because the devices and
their terminal nodes are what remains. In the CI run of commit 440d5c4 signoff's netlist of the
present core holds 7805 resistors, 4683 of them between pieces of GND, and `make extraction`
reduces them to 1056.

core_offset stays on signoff's own extraction, since the resistive half of the core's earlier
offset came from the GND mesh.

### Run-to-run spread of the extraction

`signoff extract` does not write the same netlist every time. At commit 4c23b64 six runs on one GDS
gave three netlists, which numbered the pieces of a net differently and agreed in every count,
capacitance and terminal resistance. Reduced, they read the lower-level IIP3 at tt as -7.348,
-7.372 and -7.383 dBm, and the reduced netlist with its resistors in reverse order read
-7.370 dBm, while the gain and the upper level's IIP3 agreed within 0.001 dB. So the order of the
matrix alone moved the lower level's IM3 by up to 0.035 dB, about two thirds of the step check's
0.05 dB, and the lever comparisons above were made on one netlist each.

On the drawn block the spread is larger. The project's CI run of commit d4c8147 (as `issues ci`
prints it) failed iip3_spread (4.75 dB at ff_cold) and iip3_sideband (6.00 dB at tt) with 9 and 10 of the ten
corners outside, while two clean clones of the same design here read every corner within 0.12 dB
and 0.06 dB. Four extractions of that GDS (`signoff extract signoff/gilbert_mixer.toml -D
own_extraction= -j 1 --to /tmp/ex/rN gilbert_mixer` in the clean clone of d4c8147, each reduced at
0.01) agree in every count and value, and differ beyond the numbering in which piece of SA and of SB
carries the net's lumped 32 fF. Each ran conv at tt once with the deck of that clone's sign-off, one
ngspice a netlist, with up to seven other runs on the 8 cores:

| Extraction | Bench | IIP3 spread | IIP3 sideband | IIP3 | Gain, lower level | Wall time |
|---|---|---|---|---|---|---|
| 1 | unfiltered | 0.011 dB | 0.033 dB | -7.126 dBm | 17.307 dB | about 5 min |
| 2 | unfiltered | 0.059 dB | 0.035 dB | -7.188 dBm | 17.311 dB | about 5 min |
| 3 | unfiltered | 0.048 dB | 0.093 dB | -7.136 dBm | 17.310 dB | about 5 min |
| 4 | unfiltered | 2.419 dB | -0.556 dB | -9.307 dBm | 17.299 dB | 19 min |
| 1 | filtered | 0.010 dB | 0.033 dB | -7.126 dBm | 17.307 dB | 286 s |
| 2 | filtered | 0.015 dB | 0.032 dB | -7.129 dBm | 17.311 dB | 314 s |
| 3 | filtered | 0.025 dB | 0.037 dB | -7.153 dBm | 17.305 dB | 291 s |
| 4 | filtered | 0.143 dB | -0.166 dB | -7.149 dBm | 17.299 dB | 1246 s |

Extraction 4 needs 10 to 17 % more time points in the window (32,678 and 34,505 against 29,521) and
four times the wall time. Its IF carried broadband error: the 10, 15 and 17.5 MHz bins of its lower
level read 1.4e-5 to 2.3e-5 V, where the others read at most 1.6e-6 V, and the lower level's IM3
products are 1e-5 V. A filter ahead of linearize removes the part that is interpolation error of the
LO and sum products at time points off the grid, so conv reads the IF through an ideal fourth-order
Butterworth low-pass at 300 MHz (commit c8432ce), which passes the IF bins within 1e-4 dB and takes
1.8 GHz down by 63 dB. That alone left extraction 4 four times as slow and its upper level's IIP3
0.08 to 0.16 dB off the others'.

The cause is the solver's pivoting. Extraction 4 with its element lines reversed or shuffled ran at
the others' pace (110 s and 131 s for the upper level, against 111 s to 169 s for extraction 2 and
its shuffles), and it ran on the grid under Sparse in place of KLU (268 s). That fits KLU's partial
pivoting, which keeps a diagonal pivot as small as pivrel (1e-3 by default) of its column's largest
entry, with ngspice reusing a pivot order until a factorization fails. We did not read ngspice's KLU
code to confirm it. A
clean clone of commit c8432ce on 2 cores drew such an extraction too (number 5 below). It ran conv
at tt for 20 minutes on the upper level alone, read the sideband -0.455 dB at tt_cold and was stopped
after 35 minutes. With `pivrel=0.1` in the sign-off's spice options every extraction reads alike,
the two slow ones included (full conv at tt through the filter, seven runs on the 8 cores):

| Extraction | pivrel | IIP3 spread | IIP3 sideband | IIP3 | Gain, lower level | Wall time |
|---|---|---|---|---|---|---|
| 1 | 0.1 | 0.011 dB | 0.033 dB | -7.126 dBm | 17.307 dB | 329 s |
| 2 | 0.1 | 0.011 dB | 0.033 dB | -7.127 dBm | 17.308 dB | 394 s |
| 4 | 0.1 | 0.012 dB | 0.033 dB | -7.130 dBm | 17.310 dB | 371 s |
| 5 | 0.1 | 0.011 dB | 0.033 dB | -7.127 dBm | 17.308 dB | 408 s |
| 2 | 0.01 | 0.009 dB | 0.033 dB | -7.130 dBm | 17.308 dB | 351 s |
| 4 | 0.01 | 0.011 dB | 0.033 dB | -7.127 dBm | 17.307 dB | 324 s |
| 5 | 0.01 | 0.024 dB | 0.033 dB | -7.132 dBm | 17.308 dB | 338 s |

pivrel 0.1 costs a good extraction about 13 %. The upper level of extraction 2 took 189.8 s at
0.1 against 168.1 s at the default, each on a core of its own with one other run on the machine.
Runs at 0.01 and 0.03 beside two others took 206 s and 229 s, so the sign-off takes 0.1, which also
read the four extractions closest together.

What else was tried on extractions 1 to 4, and dropped: Gear integration read spreads of 0.11 to
1.01 dB, trapezoidal at reltol 1e-4 read 0.017 to 0.066 dB on extractions 1 to 3 and had not finished
extraction 4's upper level after 14 minutes, and reltol 1e-5 took 872 s on extraction 2 for 0.052 dB.
On the schematic at tt (`signoff sim signoff/gilbert_mixer.toml conv --schematic --corner tt`, decks
edited) Gear and trapezoidal at a 40th, 96th and 160th of the LO period agree within 0.035 dB of IIP3
and 0.02 dB of gain. Node names alone cannot make the extraction repeatable, because the networks
differ. A renaming by each node's place in the network gave four different netlists.

A clean clone of commit c8432ce (`HOME= taskset -c 2-7 bash .ci/run`, while the 2-core run of
extraction 5 used cores 0 and 1) drew a sixth extraction, one of the good ones. It ran conv in 340 s to 387 s a corner and dc in 71 s
to 102 s, read the IIP3 spread at most 0.114 dB (ff_hot) and the sideband within -0.039 dB to
+0.056 dB, and took 15 min 25 s in all.

### Solver

KLU was already on (`[spice] options = "klu"`). No other solver option was measured.

## Figures on the extracted core

conv and dc at the seven corners with the own extraction of the core of commit 4c23b64, the benches
as taken then (`assemble.py conv dc --core build/postlayout/cores/reduced_1e-2.spice --decks
build/postlayout/final/schematic --out build/postlayout/final/reduced`). The loads and bias were
still schematic. The gain at ss_hot missed the 15 dB row, as the review found (E3). These are the
sizes before the re-sizing for margin after extraction. The present design's figures, on the
schematic and around its extracted core, are in `doc/first_cut.md` (Figures at the seven corners).

| Corner | Gain (dB) | IIP3 (dBm) | Supply (mA) | Quad on / off (uA) | Node A (V) | IF CM (V) |
|---|---|---|---|---|---|---|
| tt | 16.17 | -7.35 | 2.442 | 337 / 322 | 0.487 | 1.063 |
| tt_cold | 17.53 | -8.43 | 2.389 | 329 / 314 | 0.458 | 1.086 |
| tt_hot | 15.17 | -6.74 | 2.478 | 340 / 318 | 0.513 | 1.045 |
| ss_cold | 17.21 | -8.19 | 2.342 | 325 / 309 | 0.425 | 1.092 |
| ss_hot | 14.81 | -6.35 | 2.434 | 340 / 325 | 0.478 | 1.048 |
| ff_cold | 17.85 | -8.70 | 2.440 | 333 / 317 | 0.495 | 1.079 |
| ff_hot | 15.49 | -7.25 | 2.528 | 334 / 298 | 0.554 | 1.051 |

## Cost of each run

Clean runs at tt on the design of commit 4c23b64 (`taskset -c 0,1 ... --jobs 2`,
build/postlayout/clean):

| Bench | Netlist | Simulated time | CPU a run |
|---|---|---|---|
| conv, both levels | schematic | 2 x 700 ns at a 32nd | 14.4 s |
| dc, op and LO on | schematic | 320 ns at a 48th | 5.4 s |
| conv, both levels, as before | signoff's extraction | 2 x 700 ns at a 48th | 1179.2 s |
| dc, LO on and off, as before | signoff's extraction | 2 x 320 ns at a 48th | 333.2 s |
| conv, both levels | own extraction | 2 x 700 ns at a 32nd | 144.3 s |
| dc, op and LO on | own extraction | 320 ns at a 48th | 45.1 s |
| offset sample, 300 ns settling | own extraction | 320 ns at a 48th | 45.1 s |
| offset sample, 100 ns settling | own extraction | 120 ns at a 48th | 18.6 s |

The conv and dc runs as before are the cost that the design review found (E4). With the levers
taken, conv cost 8.2 times less and dc 7.4 times less. The offset bench is not built yet. Its cost
is projected from the dc run, which holds the same operating point and LO-on transient, so a sample
costs what a dc run costs at the same settling.

After the re-sizing for margin after extraction (commit 9ce2d7d, with a 160 um pair, 0.5 um signal
tracks and 1056 resistors in the own extraction) and with 332 ns of settling, one run at tt on 2
free cores (`taskset -c 2,3 python3 studies/postlayout/assemble.py conv dc --corner tt --core
build/own/gilbert_core.spice --decks build/final/schematic --out build/final/cost --jobs 2`, and the
same without `--core`) took 145.7 s of CPU for conv and 45.9 s for dc with the extracted core, and
17.2 s and 5.8 s on the schematic. The longer window and the larger pair about cancelled the
narrower tracks, so the projection then stood.

After the loop repair (commit 11afbec: the replica at four times its width, MA6 and MA7 at four
fingers, and conv at a 40th of the LO period), the same clean run at tt (`taskset -c 0,1
python3 studies/postlayout/assemble.py conv dc --corner tt --core build/own/gilbert_core.spice
--decks build/final/schematic --out build/final/cost --jobs 2`, and on `taskset -c 2,3` without
`--core`) took 166.2 s of CPU for conv and 49.7 s for dc with the extracted core, and 24.7 s and
7.4 s on the schematic. The finer step costs conv 14 % and the larger bias costs dc 8 %. These are
the costs of the present design.

## The full sign-off

Projected on 2 cores as half the CPU time, since every bench spreads over both, plus the serial
steps at their measured wall time. The extracted benches are scaled by 1.3 for the parasitics of
the rest of the block (below).

| Work in CI | Runs | CPU a run | CPU minutes | Source |
|---|---|---|---|---|
| install and tests (`make test`) | | | 1.5 | 87.9 s of CPU (474 tests), `HOME= taskset -c 2,3 /usr/bin/time make test` on a clean clone of commit 440d5c4 |
| views, layout, own extraction | | | 0.1 | `make views layout extraction`, about 6 s in the CI run of commit 440d5c4 |
| signoff lock, drc, lvs, pex, rebuilt of both cells | | | 1.1 | 33 s for the core in the CI run of commit 440d5c4, doubled for the block |
| conv, seven corners | 7 | 166 s x 1.3 | 25.2 | clean run, commit 11afbec |
| dc, seven corners | 7 | 50 s x 1.3 | 7.5 | clean run, commit 11afbec |
| conv and dc at the three crossings that are corners (ss_hot_rc_low, ss_hot_rc_high, ff_cold_rc_high) | 3 + 3 | 166 s and 50 s x 1.3 | 14.0 | the clean tt costs above; the reference runs of commit 4f65f94 (`build/a1x`, six at a time on six cores) took 204 to 215 s for conv and 50 to 54 s for dc there, against 226 s and 54 s at tt in the same batch |
| offset, 40 samples at tt, 100 ns settling | 40 | 20.5 s x 1.3 | 17.8 | the 100 ns sample of commit 4c23b64, scaled by 49.7 / 45.1 |
| core_offset (tt, ss_cold, ff_hot) | 3 | 27.3 s | 1.4 | signoff's extraction, the longest ngspice elapsed time of the three in the CI run of commit 440d5c4 |
| faults: if_short, cut_spacing, bleeder_wide_layout | 3 | 1 min | 3 | a rebuild (about 6 s) and one lvs or drc |
| fault bleeder_wide_design on one dc row at tt | 1 | 1.5 min | 1.5 | a rebuild and one dc run |
| verify on the schematic (six corners, 160 samples, conv and dc), later step | | | 5 | the plan's figure |
| noise and tailind (stretch), later step | | | 10 | the plan's figures |
| total | | | 88.1 | 44.1 minutes on 2 cores |

With the three crossings as corners, conv runs ten times, which two cores share evenly, so the full
sign-off comes to about 44 minutes on 2 cores against 45 planned (about 39 minutes at the seven
corners, and about 36 minutes with the run costs of commit 4c23b64). It fits only with the offset
bench at a settling of its own. At the dc bench's 332 ns a sample costs 49.7 s, the offset line
becomes 43.1 CPU minutes, and the whole comes to about 57 minutes, over the plan and under the 60
allowed. That settling (about 100 ns, from the differential's own decay above) is the lever still
to take, with the offset bench, and it is worth 25 CPU minutes.

The factor of 1.3 for the rest of the block was set at commit 4c23b64 from what the reduced
extraction keeps. Its cost follows the devices and their terminal nodes, since the meshes of nodes
that carry only resistors are gone. The core's extraction holds 104 transistors. The bias then
added 13 transistors (MB7 in four fingers) and the block 11 resistors (the four load strips, RB,
RO, RX and RS), about 30 devices, on nets whose wiring is short. The loads' dummy strips and the
guard rings add only supply nodes that the reduction removes. That was about 25 % more devices and
nodes. The bias of commit 4f65f94 is larger, with 18 transistors in 36 fingers and 13 resistor
strips including RZ and RREF (`design/gilbert_mixer/sizes.yaml`), so by the same count the rest of
the block adds about 47 % and the factor of 1.3 is likely low. The budget has little room for that. At the
ten corners the extracted benches (49.6 CPU minutes for the core alone) could grow 1.34 times before
the whole reaches 45 minutes and 1.94 times before it reaches 60, so a factor of 1.47 would pass the
plan's 45 minutes and stay under the 60 allowed. The timing of the whole block replaces this
estimate once it is drawn.

## The drawn block

With gilbert_mixer drawn, `signoff run` simulates conv and dc on the project's own extraction of the
whole block, reduced from signoff's at a hundredth as the core's is (9737 resistors became 1498 on
the first drawing). One run at tt on one free core (`taskset -c 0` and `-c 1`, `signoff sim
signoff/gilbert_mixer.toml conv` and `dc --corner tt -j 1` with `own_extraction` set to a copy of
that netlist, `/tmp/cost_conv_tt` and `/tmp/cost_dc_tt`) took 494.8 s of CPU for conv and 120.8 s for
dc, against 166.2 s and 49.7 s around the extracted core alone, because the block adds 51 devices,
212 nodes and 541 capacitors. ngspice's own count (`rusage` after both conv runs) shows the same
54,400 time points on both netlists and 14 % more iterations on the block, and each iteration costs
2.1 times as much. That drawing's GND and VDD wiring was later made wider, which the runs of the
committed block replace once they are measured.

At those costs the ten corners take 82.5 CPU minutes for conv and 20.1 for dc, which with the tests,
the build, the checks and core_offset comes to about 55 minutes on 2 cores, under the 60 allowed and
over the 45 planned. The offset bench of the next issue (40 samples of a dc-sized run) would take the
whole over 60 at dc's settling and close to it at a settling of its own, so a lever on the block's
netlist (a coarser reduction or the coupling capacitors lumped, each with its agreement check) must
come with that bench.

The reduction's agreement with signoff's full extraction of the whole block holds at tt, the one
corner measured so far (`signoff sim signoff/gilbert_mixer.toml conv dc --corner tt -D
own_extraction=` in the clean clone of commit f252489, against that clone's `signoff run`):

| Figure | Own reduced extraction | signoff's full extraction | Difference | Tolerance |
|---|---|---|---|---|
| gain (lower level) | 17.258 dB | 17.302 dB | 0.044 dB | 0.1 dB |
| IIP3 from 2 f1 - f2 | -7.103 dBm | -7.158 dBm | 0.055 dB | 0.1 dB |
| IIP3 from 2 f2 - f1 | -7.136 dBm | -7.172 dBm | 0.036 dB | 0.1 dB |
| supply current | 3.1694 mA | 3.1756 mA | 0.20 % | 0.5 % |
| quad current, LO on / off | 361.56 / 347.65 uA | 361.08 / 347.26 uA | 0.13 % / 0.11 % | 0.5 % |
| IF common mode | 1.03126 V | 1.03190 V | 0.64 mV | 1 mV |

ss_hot and ff_cold are still to run. The full extraction of the block took about half an hour of one
core for conv at tt, sharing the machine with other runs.

## Whole CI

| Run | Command | Wall time |
|---|---|---|
| clean clone, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 192 s, while another job shared the machine |
| clean clone of commit 7bcd59f, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 176 s, of which the spec benches took 127 s |
| clean clone of commit b5595cb, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 281 s, of which the spec benches, with core_offset on the extraction, took 238 s |
| clean clone of commit 989fb5e, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 304 s, of which the spec benches took 248 s |
| clean clone of commit 9386e68, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 340 s |
| clean clone of commit 4c23b64, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 288 s, of which the spec benches (schematic conv at a 32nd, dc with its operating point, core_offset on the extraction) took 222 s, while another job used two other cores |
| clean clone of commit 9756972, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 299 s, of which the spec benches took 236 s, nothing else running |
| clean clone of commit 5b45d80, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 237 s, of which the spec benches (332 ns of settling, the re-sized core) took 158 s, while schematic screening runs used other cores |
| clean clone of commit 12ec0c9, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 251 s (417 tests in 77 s, the spec benches 149 s, conv at a 40th on the schematic), with only light work on the other cores |
| clean clone of commit 0dc6fa5, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 255 s (419 tests in 93 s, the spec benches 134 s), nothing else of ours running |
| clean clone of commit 440d5c4, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 244 s (474 tests in 70 s, the spec benches 156 s), while `make test` of a second clean clone ran on two other cores; the tests alone took 78.0 s of CPU (`/usr/bin/time` of `pytest -q` in that clone, 72.8 s user and 5.2 s system) |
| clean clone of commit 17da45b, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 281 s (518 tests in 88 s), while schematic and extracted runs of the reference used the other six cores |
| clean clone of commit 4f65f94, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 298 s (529 tests in 80 s, the spec benches at ten corners 198 s against 145 s to 156 s at seven), with other runs on the other cores; it failed on the schematic's IIP3 at ff_cold_rc_high, which had no row in `signoff/pending` yet |
| clean clone of commit 286f766, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 332 s (529 tests in 90 s), the spec benches on the schematic at ten corners |
| clean clone of commit f252489, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 3583 s (559 tests in 94 s), every bench on the drawn block's own extraction at ten corners, while two to six other ngspice runs shared the other cores; dc at ss_cold alone took about 17 minutes of one core |
| clean clone of commit d4c8147, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 3406 s (559 tests in 108 s, spec 3261 s); dc at ss_cold took 946 s and at ss_hot_rc_low 447 s against about 100 s elsewhere |
| clean clone of commit c8432ce, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | stopped after 35 minutes on its first two conv corners, because its extraction kept poor KLU pivots (Run-to-run spread of the extraction) |
| clean clone of commit c8432ce, cores 2 to 7 | `HOME= taskset -c 2-7 bash .ci/run` | 925 s |
| clean clone of commit 383f036, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 2632 s (561 tests in 114 s, spec 2482 s, conv 356 s to 479 s a corner and dc 82 s to 96 s), while a clean clone on cores 2 to 7 ran for its first 18 minutes |
| clean clone of commit 383f036, cores 2 to 7 | `HOME= taskset -c 2-7 bash .ci/run` | 1074 s |
