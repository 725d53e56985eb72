# Characterisation of the re-sized mixer on the schematic

The mixer is the current-bleeding Gilbert cell of `design/gilbert_mixer/sizes.yaml`. Each pair
device (M1, M2) sinks about 1 mA from node A or B. The bleeders (M7, M8) supply most of it, and
the rest comes from the loads through the quad (M3 to M6). The bleeder gate VBP comes from an
amplifier (MA1 to MA5) that holds the replica drain VR at VM, the mean of SA and SB. The quad
current is therefore a small difference of two large currents, and the figures below look at how
well it holds over corners, mismatch and start-up.

These runs were made on the sizes of commit 3d323a2 (quad devices of 64 um, load strips of
20.5 um, bleeder replica MB3 of 6.9 um). The landed sizes trimmed those three afterwards
(80 um, 21.5 um, 6.74 um), which moved gain and IIP3 by about 0.3 dB (`doc/first_cut.md`).
The quad-current probe on the landed sizes gave 345 uA a side at tt with the LO running and
329 uA with it off, within 5 % of the figures below.

Every run was on the schematic netlist (`design/gilbert_mixer/gilbert_mixer.spice`) through
`signoff sim`, one ngspice thread per run and at most two runs at a time. The probe decks are in
`studies/probes`, and they run from a scratch configuration, `build/char.toml`, which is not
committed. It holds the lines below on top of the include, the schematic and the `gilbert_mixer`
cell with the ports of the sign-off configuration.

```toml
[[bench]]
name = "quad"
deck = "studies/probes/quad_current.spice"

[[bench]]
name = "startup"
deck = "studies/probes/startup.spice"
minutes = 20

[[bench]]
name = "nodeset"
deck = "studies/probes/nodeset.spice"

# the dc bench, as in the sign-off configuration, and two corners of our own
[[corner]]
name = "ff_hot_rc_high"     # ss_cold_rc_low has ss, -40 C, res and cap "low"
process = "ff"
vdd = 1.5
temp = 85
res = "high"
cap = "high"
params = {...}              # the same parameters as every corner of the specification
```

Quad currents are in uA per side. Side A is the sum of the M3 and M4 drain currents and side B
that of M5 and M6, read as `@m.xdut.x1.xm3.msky130_fd_pr__nfet_01v8_lvt[id]` and so on. The
LO-running figure is the mean over 37 LO periods after 300 ns, exactly the dc bench's window, and
the LO-off figure is the same run with the LO amplitude at zero. The change is (on - off) / off.

## Quad current at the specification corners

Command: `signoff sim build/char.toml quad --schematic --corner tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/sim/quad_corners`
(deck `studies/probes/quad_current.spice`).

| Corner | Side A, LO on | Side B, LO on | Side A, LO off | Side B, LO off | Change (%) | Node A, LO on (V) | Node A, LO off (V) | VR - VM, LO off (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 361.6 | 361.6 | 344.8 | 344.8 | 4.9 | 0.471 | 0.333 | 17.7 |
| tt_cold | 353.8 | 353.8 | 337.8 | 337.8 | 4.7 | 0.443 | 0.300 | 6.4 |
| tt_hot | 363.4 | 363.4 | 338.2 | 338.2 | 7.4 | 0.497 | 0.364 | 50.0 |
| ss_cold | 350.2 | 350.2 | 332.9 | 332.9 | 5.2 | 0.410 | 0.267 | 1.7 |
| ss_hot | 364.2 | 364.2 | 347.4 | 347.4 | 4.8 | 0.462 | 0.328 | 16.3 |
| ff_cold | 356.5 | 356.5 | 339.8 | 339.8 | 4.9 | 0.480 | 0.337 | 15.9 |
| ff_hot | 353.7 | 353.7 | 315.2 | 315.2 | 12.2 | 0.539 | 0.408 | 115.1 |

Both sides agree with half the mean current of the VDDL port, the dc bench's figure, to within
0.01 uA at every corner. The LO-off current is lowest at ff_hot, and that is where the replica loop
stops holding VR at VM. The amplifier output VBP sits at 0.987 V there, within 0.11 V of the
amplifier's tail node TA, so MA2 and the tail source MA5 are in triode (next table).

### Saturation margins

The margin is |vds| - |vdsat| from the LO-off operating point of the same runs (`op` in the same
deck). The table gives tt and the least margin over the seven corners.

| Device | Role | Margin at tt (mV) | Least margin (mV) | Corner | vds, vdsat there (V) | Drain current there (uA) |
|---|---|---|---|---|---|---|
| M1, M2 | RF pair | 194 | 157 | ss_cold | 0.265, 0.108 | 991.7 |
| M3 to M6 | quad, LO off | 653 | 588 | ff_hot | 0.687, 0.099 | 157.6 |
| M7, M8 | bleeder | 867 | 710 | ff_hot | 1.082, 0.372 | 737.9 |
| MB1 | RF bias diode | 536 | 467 | ff_hot | 0.628, 0.161 | 80.0 |
| MB2 | replica nfet | 212 | 159 | ss_cold | 0.266, 0.107 | 70.2 |
| MB3 | replica pfet | 864 | 608 | ff_hot | 0.967, 0.358 | 78.1 |
| MB4 | quad bias mirror | 683 | 564 | ss_cold | 0.671, 0.107 | 29.7 |
| MB5 | quad bias diode | 352 | 134 | ff_hot | 0.542, 0.408 | 33.7 |
| MB6 | quad bias source | 224 | 108 | ff_hot | 0.496, 0.387 | 151.3 |
| MB7 | quad replica | 532 | 474 | ff_hot | 0.558, 0.084 | 151.3 |
| MA1 | amplifier pair, gate VR | 295 | 267 | tt_hot | 0.485, 0.218 | 4.7 |
| MA2 | amplifier pair, gate VM | 34 | -212 | ff_hot | 0.112, 0.324 | 5.3 |
| MA3 | amplifier load diode | 477 | 412 | ff_hot | 0.566, 0.154 | 5.1 |
| MA4 | amplifier load | 726 | 599 | ss_cold | 0.689, 0.090 | 3.4 |
| MA5 | amplifier tail | 53 | -62 | ff_hot | 0.388, 0.450 | 10.4 |
| MS | follower from VDD to VBP, gate VM | 603 | 458 | ff_hot | 0.513, 0.055 | 2.7e-13 |

The devices of a matched group have equal margins at each corner, so they share a row. MA2 is
already in triode at tt_hot (-95 mV), and MA5 has 6 mV left there. MS carries no current at any
corner, so its margin means nothing.

## Resistor and capacitor crossings

Command: `signoff sim build/char.toml quad --schematic --corner ff_hot_rc_high,ss_cold_rc_low,ss_cold,ff_hot -j 2 --out build/sim/quad_rc`
(deck `studies/probes/quad_current.spice`). The run decks include `parameters_res_high`,
`parameters_cap_high` and `res_high__cap_high` for ff_hot_rc_high, and the low files for
ss_cold_rc_low.

| Corner | Transistors | Resistors and capacitors | Side A, LO on | Side B, LO on | Side A, LO off | Side B, LO off | Change (%) | Node A, LO on (V) | Node A, LO off (V) | M1 margin (mV) | VR - VM (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_rc_high | ff, 85 C | high | 361.2 | 361.2 | 328.6 | 328.6 | 9.9 | 0.577 | 0.445 | 282 | 94.1 |
| ff_hot | ff, 85 C | typical | 353.7 | 353.7 | 315.2 | 315.2 | 12.2 | 0.539 | 0.408 | 245 | 115.1 |
| ss_cold_rc_low | ss, -40 C | low | 346.6 | 346.6 | 326.8 | 326.8 | 6.1 | 0.376 | 0.233 | 123 | 1.8 |
| ss_cold | ss, -40 C | typical | 350.2 | 350.2 | 332.9 | 332.9 | 5.2 | 0.410 | 0.267 | 157 | 1.7 |

With high resistors at ff_hot the LO-off current is 13 uA higher than with typical ones, and
VR - VM is 94 mV against 115 mV (MA2 margin -179 mV against -212 mV). Low resistors at ss_cold
move the quad current by only 4 uA. Node A falls to 0.233 V with the LO off there, and the M1
margin to 123 mV. The node A row judges the LO-running mean, which is 0.376 V, above its 0.35 V
floor.

## Quad current under mismatch

Command: `signoff sim build/char.toml quad --schematic --corner tt --samples 40 -j 2 --out build/sim/quad_mc`
(deck `studies/probes/quad_current.spice`). We also ran the same 40 seeds at ff_hot, the corner
with the least LO-off current, with `--corner ff_hot --out build/sim/quad_mc_ffhot`. Sample k
runs with `.option seed=k`. signoff prints ranges and a sigma but no seeds, so the means, sample
sigmas (n - 1) and seeds below were read from each sample's run folder.

| Figure | tt mean | tt sigma | tt least (seed) | tt greatest (seed) | ff_hot mean | ff_hot sigma | ff_hot least (seed) | ff_hot greatest (seed) |
|---|---|---|---|---|---|---|---|---|
| Side A, LO on | 370.3 | 34.8 | 278.4 (15) | 449.5 (3) | 361.0 | 31.4 | 279.0 (15) | 429.7 (3) |
| Side B, LO on | 364.9 | 30.6 | 301.9 (24) | 419.0 (12) | 356.2 | 27.3 | 300.9 (24) | 406.8 (12) |
| Side A, LO off | 352.8 | 34.2 | 264.5 (15) | 430.0 (3) | 322.3 | 31.7 | 243.3 (15) | 388.2 (3) |
| Side B, LO off | 347.4 | 29.8 | 287.6 (24) | 401.4 (12) | 317.5 | 27.5 | 256.5 (39) | 370.9 (12) |
| Mean of both sides, LO on | 367.6 | 31.8 | 290.3 (15) | 430.7 (3) | 358.6 | 28.5 | 290.0 (15) | 414.5 (12) |
| Mean of both sides, LO off | 350.1 | 31.1 | 276.2 (15) | 411.4 (3) | 319.9 | 28.8 | 254.1 (15) | 378.5 (12) |
| Change of the mean of both sides (%) | 5.0 | 0.9 | 3.6 (13) | 8.9 (39) | 12.2 | 1.8 | 9.5 (6) | 18.9 (39) |
| VR - VM, LO off (mV) | 19.4 | 9.7 | 0.0 (37) | 41.5 (18) | 118.9 | 19.9 | 72.0 (13) | 170.8 (39) |

The mean of both sides is what the dc bench's rows see. With the LO running, the least of the
80 sides at tt carries 278 uA (seed 15, side A). Pooling both sides gives 367.6 uA with a sigma of
32.7 uA, so mean - 3 sigma is 270 uA. At ff_hot the same figures are 279 uA and 271 uA, so we can
state a floor of about 270 uA per side with the LO running at either corner, 20 uA over the
250 uA row. The LO-off current has no such margin at ff_hot. Pooled mean - 3 sigma there is
231 uA, and one side of seed 15 reaches 243 uA. The mean of both sides stays at or above 254 uA,
but its change exceeds the 15 % row for seeds 7 (15.4 %) and 39 (18.9 %). These rows carry no
samples, so signoff would not see either. All of this covers 40 samples at two corners, and the
other corners were not run with mismatch.

MA2 or MA5 is in triode at the LO-off operating point in 11 of the 40 samples at tt and in all 40
at ff_hot. The dc bench gives the same VDDL figures as the probe for seeds 1, 2 and 15
(`signoff sim build/char.toml dc --schematic --corner tt --samples 15 -j 2 --out build/sim/dc_mc15`),
so a seed draws the same mismatch in both decks.

## Start-up

Command: `signoff sim build/char.toml startup --schematic --corner tt,ss_cold,ff_hot -j 2 --out build/sim/startup`
(deck `studies/probes/startup.spice`). VDD, and VDDL through the 0 V source, rise from 0 to 1.5 V
in 1 us, IBIAS rises from 0 to 80 uA over the same ramp, and the LO runs from t = 0. The run is
4 us long. Each signal is averaged over one LO period ending at every time point, and the settling
time is the end of the last such period whose mean is more than 1 % from the final value, counted
from the start of the ramp. The final value is the mean over the last 37 LO periods.

| Corner | Side A, final | Side B, final | Quad within 1 % (ns) | Node A, final (V) | Node A within 1 % (ns) | Node A peak (V) | Normal values, LO on (uA, V) |
|---|---|---|---|---|---|---|---|
| tt | 361.6 | 361.6 | 1126 | 0.471 | 1191 | 0.471 | 361.6, 0.471 |
| ss_cold | 350.2 | 350.2 | 1116 | 0.410 | 1193 | 0.410 | 350.2, 0.410 |
| ff_hot | 353.7 | 353.7 | 1156 | 0.539 | 1182 | 0.569 | 353.7, 0.539 |

The normal values are the LO-running figures of the first table. The quad current never rises
above its final value, and node A overshoots by 30 mV at ff_hot only. Every run settles within
200 ns of the end of the ramp and then holds for 2.8 us.

### Operating point from a bad guess

Command: `signoff sim build/char.toml nodeset --schematic --corner ss_cold -j 1 --out build/sim/nodeset`
(deck `studies/probes/nodeset.spice`). The deck sets `.nodeset v(sa)=1.4 v(sb)=1.4
v(xdut.vbp)=0.2` with the LO sources at 0 V and solves the operating point twice, with the default
DC iteration limit (`itl1` = 100) and with `itl1` = 5000. The last column is the plain operating
point of the quad probe at ss_cold, which has no nodeset.

| Figure | itl1 = 100 | itl1 = 5000 | No nodeset |
|---|---|---|---|
| How ngspice converged | source stepping | dynamic gmin stepping | source stepping |
| SA, SB (V) | 0.267, 0.267 | 0.267, 0.267 | 0.267, 0.267 |
| VBP (V) | 0.689 | 0.689 | 0.689 |
| VR, VM (V) | 0.269, 0.267 | 0.269, 0.267 | 0.269, 0.267 |
| VLO (V) | 0.953 | 0.953 | 0.953 |
| Side A, side B (uA) | 333.0, 333.0 | 332.9, 332.9 | 333.0, 333.0 |
| M7 (uA) | 658.8 | 659.4 | 658.8 |
| MS (uA) | 8.0e-19 | 8.1e-19 | 8.0e-19 |

Both solutions are the normal operating point. Note that Newton iteration from the guess failed
at both limits, so the solution was reached by gmin or source stepping and not from the guess
directly. The run shows that ngspice does not settle on a second operating point from this guess,
not that none exists.

## Conversion under mismatch

Command: `signoff sim signoff/gilbert_mixer.toml conv --schematic --samples 40 --corner tt -j 2`
(the sign-off conv bench, nominal run and 40 samples, output in
`build/signoff/gilbert_mixer.sim.conv`). The gain is the lower of the two tone levels of each run.

| Figure | Nominal tt | Mean of 40 | Sigma | Worst of 40 (seed) | Row |
|---|---|---|---|---|---|
| gain_db | 16.72 | 16.71 | 0.21 | 16.17 (39) | at least 15 |
| iip3_dbm | -7.68 | -7.78 | 0.50 | -8.89 (15) | at least -10 |
| iip3_spread_db | 0.11 | 0.27 | 0.19 | 0.80 (27) | at most 0.5 |
| gain_spread_db | 0.062 | 0.062 | 0.004 | 0.071 (24) | at most 0.1 |

The iip3_spread row is exceeded by seeds 18 (0.61 dB), 26 (0.65 dB), 27 (0.80 dB) and 34
(0.52 dB). Its row has no samples, so signoff judges only the nominal run and reports the row as
met. Seed 15, the worst IIP3, is also the seed with the lowest quad current above. Whether the conv
deck draws the same mismatch as the quad probe for a given seed was not checked.

## Observations

- The replica loop runs out of range when hot. MA2 and MA5 enter triode, VBP stops near 0.99 V
  and VR no longer follows VM, which costs LO-off quad current at ff_hot and raises its change
  with the LO. The two devices have little margin even at tt, with and without mismatch.
- VR sits above VM by 17.7 mV at tt without mismatch, a systematic error of the amplifier.
- Every operating point except those at ss_hot and ff_hot fails direct Newton and both gmin
  methods and converges only by source stepping. At tt, tt_cold, tt_hot and ff_cold ngspice also
  warns "singular matrix: check node xdut.vm" on the way. The dc and conv benches print the same
  messages at tt. The solutions are the expected ones, but the path to them is fragile.
- The IIP3 spread under mismatch exceeds its row, which only the nominal run is held to.

## Not run

Nothing here was run on an extracted netlist. Mismatch was run at tt and ff_hot only, and for
40 seeds. The saturation margins are for the LO-off operating point, and the quad margins with the
LO running were not taken. The start-up was run with one ramp time (1 us) and IBIAS ramped with
the supply, and not with IBIAS switched on late or the LO started after the supply. The conv bench
was run only at tt.

## Run times

On the shared machine of 8 cores, with `-j 2` except where noted.

| Command | Runs | Wall time |
|---|---|---|
| quad, seven corners | 7 | 49 s |
| quad, resistor and capacitor crossings | 4 | 25 s |
| quad, 40 samples at tt | 40 | 3 min 26 s |
| quad, 40 samples at ff_hot | 40 | 3 min 53 s |
| startup, three corners (about 70 s a run) | 3 | 2 min 39 s |
| nodeset, ss_cold (`-j 1`) | 1 | 2 s |
| conv, 40 samples at tt | 41 | 9 min 56 s |
| dc, 15 samples at tt (seed check) | 16 | 1 min 33 s |
