# Sizes of the Gilbert mixer

These are the sizes in `design/gilbert_mixer/sizes.yaml`, chosen by hand before the tool sizes
anything. The first cut missed IIP3 (-13.4 dBm at tt against -10 dBm) and carried 0.18 mA of quad
current a side against 0.28 mA designed. This version repairs the quad bias at its cause and
trades gain margin for IIP3 until both rows hold at the seven corners on the schematic. The
figures come from `signoff run signoff/gilbert_mixer.toml`, which runs the conv and dc benches on
the schematic netlist while `gilbert_mixer` has no layout.

## Circuit

The RF pair M1 and M2 has its sources on GND, as in Fig. 3 of "Low Noise And High Gain CMOS Down
Conversion Mixer" (section II) without the inductors. The bleeders M7 and M8 feed most of each pair
current into nodes A (SA) and B (SB), and the quad (M3 to M6) carries the rest to the loads. The
IFP-drain devices are M3 and M5, the IFN-drain devices M4 and M6. The loads RL1 and RL2 hang on
their own port, VDDL, so that a bench reads the quad current of both sides from the current of
that port.

| Net | Set by | About, at tt with the LO running |
|---|---|---|
| IBIAS | reference current into the diode MB1, which biases the RF gates through RB1 and RB2 | 80 uA, 0.67 V |
| VR | drain of the replica branch MB2 (pair replica) and MB3 (bleeder replica) | equal to VM |
| VM | mean of SA and SB through RS1 and RS2 | 0.49 V |
| VBP | diode MA7, fed by the amplifier MA1 to MA6, which holds VR at VM | 0.83 V |
| VBL | MB4 (35 uA) into the diode MB5 | |
| VLO | MB6 (160 uA) into MB7, a quad replica, on VX | 1.03 V |
| VX | 160 uA in RX | 0.36 V |

### Quad bias

The quad current is the small difference between the pair current and the bleeder current, so
the bias must set that difference and not only the two large currents. In the first cut the
bleeder mirror's diode MB3 ran at a source-drain voltage 0.19 V below the bleeders', and node A
rose 0.13 V when the LO started, which moved the pair and the bleeders through their output
conductance. A static replica of node A is not enough, because node A's mean follows the LO.

We hold a replica of one side of node A at the sensed mean of SA and SB instead. MB2 is the pair
device scaled by 1/14 (8 um against 112 um, same gate), and MB3 is the bleeder scaled by 1/9.5
(6.74 um against 64 um, same gate VBP). Both drains meet at VR. RS1 and RS2 (about 22 kohm each)
average SA and SB into VM, which cancels the differential RF and, with the amplifier's input
capacitance, filters the ripple at twice the LO frequency. The amplifier (see VBP amplifier,
below) moves VBP until VR equals VM. The replica devices then see the same gate and drain voltages
as M1 and M7 with the LO running, so

    I7 / I1 = (64 / 6.74) / (112 / 8) = 0.678,   I_quad = 0.322 I1

whatever node A's mean does, and at every corner. The amplifier's loop is local to the replica.
It carries no RF, and SA and SB move at IF only through the quad's low input impedance, so the
loop adds no distortion of its own.

We also tried a common-mode loop that senses the IF common mode and drives VBP (a five-transistor
OTA against a divider at 1.0 V). It held the quad current best, but its loop reacts to the
even-order common mode at the IF (f2 - f1 and 2 f1) and modulates the quad current there, which
put an IM3 product of its own into the 10 MHz bin of the tone plan then in use. IIP3 at tt fell
from -9.1 dBm (the same circuit with VBP held by an ideal source) to -10.9 dBm. A loop slow
enough to stay out of the IF band would settle in microseconds, which every conv run would pay
for. So the replica loop was kept.

With node A pulled high (bleeders on hard, quad off) the amplifier's PMOS inputs sit near VDD and
the amplifier stops. At ss and -40 C the operating point of an earlier attempt (M, below) settled
there, with no quad current. MS, an NMOS follower from VDD to VBP with its gate on VM, lifts VBP
whenever VM rises above VBP by a threshold, which turns the bleeders down until the quad conducts.
In normal operation VM is 0.35 V below VBP and MS is off.

### Quad gate bias

VLO is a quad replica MB7 (28 um at 160 uA, the density of a quad device at the LO crossing) on
VX. RO1 and RO2 carry VLO to the quad gates. The LO is AC-coupled outside the block through 10 pF,
so the gate bias network is the slowest node of the block: the quad gates draw a little DC current
once the LO swings them, and the coupling capacitors settle to the new bias with a time constant of
2 C_c (RO/2 + R_VLO). With the first cut's RO (5.4 kohm) and RX (10.8 kohm at 35 uA) that was about
300 ns. We raised the stack current to 160 uA, made RX 2.4 kohm and RO 1.1 kohm (both res_high_po),
which gives about 75 ns in the trace of attempt X. The RF gate bias (RB of 2.2 kohm, the diode MB1
and the 10 pF coupling) settles in about 40 ns.

## Operating point and current budget

| Quantity | Hand value | dc bench at tt |
|---|---|---|
| Pair current a side | 14 x 80 uA = 1.12 mA | |
| Bleeder current a side | 0.678 x 1.12 = 0.76 mA | |
| Quad current a side, LO off | 0.36 mA | 338 uA |
| Quad current a side, LO running | 0.36 mA | 350 uA |
| Node A, LO off | VX, 0.36 V | 0.345 V |
| Node A, LO running | 0.36 V plus 0.1 V | 0.487 V |
| IF common mode | 1.5 V - 1.3 kohm x 0.35 mA = 1.05 V | 1.047 V |
| Supply current with IBIAS | 2.24 + 0.08 + 0.08 + 0.035 + 0.16 + 0.045 = 2.64 mA | 2.512 mA |

The quad current with the LO running is 2.7 % to 5.0 % above the LO-off value over the corners,
where the first cut moved by 96 %. Node A rises 0.14 V when the LO starts. The same dc run with
the window starting twice as late (600 ns) gave the same currents and voltages to 0.01 % (with
the earlier VBP amplifier). The budget is 4 mA, so 1.43 mA is left at the worst corner.

## Headroom

The dc rows of our own hold node A and the IF common mode where every device keeps its margin.

- M1 and M2 need V_DS above their V_DSAT (about 0.12 V at 10 uA/um) with room for the RF swing
  at node A, so node A's mean stays at 0.35 V or more.
- The quad device that carries the whole quad current needs V_DS of about 0.15 V, plus the IF
  swing. With node A at most 0.65 V and the IF common mode at least 0.95 V, it keeps 0.3 V.
- The bleeders need a source-drain voltage of about 0.25 V, which node A at 0.65 V leaves with
  0.6 V to spare.
- The IF common mode stays at 1.2 V or less, because a smaller load drop gives up the gain and
  IIP3 product (see below).

The quad current rows hold 250 uA to 500 uA a side with the LO on and off. Below about 250 uA the
IIP3 of this design falls under the row at the cold corners (attempts E and N, below, at
0.33 to 0.39 mA already sit at the edge). Over 40 mismatch samples at tt the quad current had a
sigma of 32 uA a side and a mean less 3 sigma of 270 uA (`reports/characterisation.md`), so the
floor keeps every sample that the mismatch makes at tt. The LO-on and LO-off values must agree
within 15 %.

## Gain and IIP3

The gain model is Av = (2/pi) gm1 R_eff eta, with R_eff = RL parallel to half the 20 kohm load.
At tt, gm1 is near 11 x 1.12 mA = 12.3 mS and R_eff = 1.3 kohm || 10 kohm = 1.15 kohm, so
(2/pi) gm1 R_eff = 9.0 (19.1 dB). The conv bench reads 17.0 dB, so eta (node A's split times the
switching efficiency) is about 0.79.

Gain times the IIP3 voltage does not depend on gm1 (gain goes as gm1 R_eff eta(r), the IIP3
voltage as (I_q / gm1) y(r), with r = 2 pi f C_A n U_T / I_q). So we judged each attempt by the
sum of gain in dB and IIP3 in dBm, which must be at least 5 at every corner, and then set gm1 to
split the margin between the rows. The sum of the final design is 8.9 dB at ss_hot and 9.2 dB at
ff_cold. Two facts from the attempts set the design:

- The cold corners bind IIP3 and the hot corners bind gain. Gain falls by 2.1 dB from -40 C to
  85 C (gm/ID falls with U_T), and IIP3 rises by 1.8 dB, so each row has its worst case at
  the opposite temperature and the sum must cover both margins plus that spread.
- Node A's capacitance sets the sum more than the load drop does. Smaller bleeders (L of 0.35 um
  at 64 um instead of 0.5 um at 144 um) and a smaller pair at the same gm/ID raised it, more load
  drop at hot corners pushed the quad towards triode (attempt T2), and more pair current with
  bigger bleeders lowered it (attempt R).

## Attempts

Attempts A to X ran on a parametrised copy of the circuit (`benches/sizing/`, one tone level a
run, `bash benches/sizing/run.sh ATTEMPT CORNER TEMP LEVEL`, window of 400 ns after 300 ns). That
copy leaves out the drain and source junction areas, which the xschem netlist carries, so it reads
about 0.5 dB more gain and 0.3 dB more IIP3 than the signoff runs. Attempts A to P ran before MS was
added. The figures are at -43 dBm a tone, the gain in dB and IIP3 in dBm.

| Attempt | Change against the one before | Corner | Gain | IIP3 | Sum |
|---|---|---|---|---|---|
| A | replica bias, pair 160 um at 1.55 mA, quad 48 um, bleeders 144 um L 0.5, RL 1.0 kohm, Iq 0.52 mA | tt_hot | 17.60 | -8.58 | 9.02 |
| B | A with Iq 0.67 mA and RL 0.72 kohm | tt_hot | 15.36 | -7.03 | 8.33 |
| C | B with the quad at 32 um | tt_hot | 14.92 | -7.25 | 7.67 |
| D | B with the pair at 120 um and its current at 1.2 mA | tt_hot | 13.05 | -6.35 | 6.70 |
| E | A with Iq 0.39 mA and RL 1.25 kohm | tt_hot | 19.09 | -9.48 | 9.61 |
| F | A with the pair at 120 um, same current | tt_hot | 16.65 | -9.07 | 7.58 |
| J | A with the quad at 64 um | tt_hot | 17.72 | -8.14 | 9.58 |
| L | A with bleeders of L 0.35 um at 100 um | tt_hot | 17.47 | -8.17 | 9.30 |
| M | E, J and L together | tt_hot | 19.05 | -9.00 | 10.05 |
| M | the same, worst IIP3 of six corners (ss_cold latched with no quad current) | ff_cold | 21.44 | -10.86 | 10.58 |
| Q | M with MS, the pair at 128 um (1.28 mA) and bleeders at 80 um | ff_cold | 19.71 | -9.79 | 9.92 |
| Q | the same, worst gain | ss_hot | 17.12 | -7.49 | 9.63 |
| R | Q with the pair at 1.8 mA and bleeders at 126 um | ff_cold | 21.05 | -11.49 | 9.56 |
| S | Q with the pair at 96 um and 1.5 mA | ff_cold | 19.29 | -10.31 | 8.98 |
| T | Q with the pair at 112 um, bleeders 64 um, RL 1.6 kohm | ff_cold | 20.32 | -9.80 | 10.52 |
| T2 | Q with RL 1.6 kohm | tt_hot | 18.92 | -10.05 | 8.87 |
| U | T with RL 1.25 kohm | ff_cold | 18.64 | -9.31 | 9.33 |
| U | the same, worst gain | ss_hot | 16.08 | -6.88 | 9.20 |
| V | U with the pair at 120 um | ff_cold | 19.18 | -9.65 | 9.53 |
| X | U with the faster quad gate bias (the design) | ff_cold | 18.67 | -9.39 | 9.28 |
| X | the same, worst gain | ss_hot | 16.14 | -7.13 | 9.01 |

Attempt X, netlisted by xschem and run by signoff, gave 15.57 dB at ss_hot and -9.08 dBm at
ff_cold. Raising RL to 21.5 um of strip (1.3 kohm), the bleeder replica to 6.74 um and the quad to
80 um moved 0.3 dB from the IIP3 margin to the gain margin, which gives the figures below.

## Figures at the seven corners

`signoff sim signoff/gilbert_mixer.toml conv dc --schematic -j 3 --out build/amp/final`
on the schematic (conv at -33 and -43 dBm a tone with a step of a 32nd of the LO period, dc with
the LO on and its LO-off figures from the operating point), with IF tone 2 at 12.5 MHz, RS1 and
RS2 on res_high_po and KLU. `signoff run` reads the same figures. The gain is the lower of the
two levels.

| Corner | Gain (dB) | IIP3 (dBm) | IIP3 spread (dB) | Gain spread (dB) | Supply (mA) | Quad on / off (uA) | Node A (V) | IF CM (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 17.04 | -7.76 | 0.053 | 0.062 | 2.512 | 350 / 338 | 0.487 | 1.047 |
| tt_cold | 18.26 | -8.98 | 0.143 | 0.080 | 2.462 | 340 / 326 | 0.457 | 1.071 |
| tt_hot | 16.19 | -7.15 | 0.056 | 0.054 | 2.546 | 356 / 345 | 0.513 | 1.024 |
| ss_cold | 17.98 | -8.85 | 0.124 | 0.077 | 2.438 | 334 / 318 | 0.425 | 1.081 |
| ss_hot | 15.89 | -6.88 | 0.079 | 0.050 | 2.520 | 351 / 339 | 0.480 | 1.032 |
| ff_cold | 18.54 | -9.11 | 0.139 | 0.085 | 2.490 | 345 / 333 | 0.493 | 1.063 |
| ff_hot | 16.49 | -7.56 | 0.084 | 0.061 | 2.575 | 361 / 351 | 0.551 | 1.015 |

With the earlier VBP amplifier, against the run at a 48th of the LO period with the LO-off transient
(build/mc/final/corners) every conv figure moved by at most 0.029 dB and every current by at most
0.008 %. The LO-off node voltages moved by up to 0.18 mV (0.05 %), which is the operating point's
own tolerance, and no row reads them (`reports/ci_budget.md`).

Every row holds. The margins on the schematic are 0.89 dB of gain (ss_hot), 0.89 dB of IIP3
(ff_cold) and 1.43 mA of supply current (ff_hot). That is thin for extraction, which adds
capacitance at node A and at the IF. If the extracted block misses, the resonant tail inductor
between SA and SB is the lever that the stretch step measures, since it tunes out node A's
capacitance and raises gain and IIP3 together.

## Settling of the conv window

The conv window starts after four time constants of the slowest node (300 ns), then holds 400 ns.
The same run with the window starting at 600 ns (`settle_taus: 8`, otherwise the same views, all
seven corners) gave the same gains to 0.001 dB and IIP3 at most 0.064 dB higher (tt_hot), so the
300 ns window reads IIP3 slightly low and never high.

The slowest node was measured from one 1.2 us transient of the dc bench with the LO running, whose
means over blocks of 37 LO periods decay as exp(-t/tau) (`benches/postlayout/settling.py`). The
slowest mode is the quad gate bias, 72 ns on VLO, VX, LOP and LON at tt, and node A, VM and the
amplifier's nodes follow it through the VBP loop (73 ns). The IF nets settle with 51 ns. The
figure is the same on the schematic and with the extracted core, and two mismatch samples gave
69 and 73 ns. The differential IF is another matter: its mean lies within 0.01 mV of its final
value after 60 ns, and the rms of the differential tone at f_LO within 0.01 dB after 80 ns, in
both samples, because the slow mode is common to both sides.

## Gain and IIP3 under mismatch

conv over 40 fixed-seed mismatch samples at tt on the schematic, outside CI:
`signoff sim signoff/gilbert_mixer.toml conv --schematic --samples 40 --corner tt -j 6 --out
build/mc/final/conv40` (148 s on 6 cores, 838 s of CPU). IF tone 2 is at 12.5 MHz, IIP3 is read
from the product at 2.5 MHz, and the cross-check reads the product at 20 MHz of the upper level.
Every sample printed every figure.

| Sample | Gain, upper / lower (dB) | IIP3 upper (dBm) | IIP3 lower (dBm) | IIP3 spread (dB) | IIP3 at 20 MHz (dBm) |
|---|---|---|---|---|---|
| nominal | 17.02 / 17.08 | -7.82 | -7.90 | 0.082 | -7.89 |
| 1 | 17.19 / 17.26 | -8.27 | -8.32 | 0.052 | -8.34 |
| 2 | 16.96 / 17.03 | -8.29 | -8.36 | 0.077 | -8.36 |
| 3 | 17.25 / 17.31 | -7.42 | -7.41 | 0.015 | -7.48 |
| 4 | 16.88 / 16.95 | -7.80 | -7.90 | 0.095 | -7.87 |
| 5 | 16.64 / 16.69 | -7.61 | -7.72 | 0.107 | -7.66 |
| 6 | 17.32 / 17.39 | -7.87 | -7.84 | 0.026 | -7.93 |
| 7 | 16.72 / 16.78 | -7.87 | -7.97 | 0.099 | -7.94 |
| 8 | 16.94 / 17.00 | -7.45 | -7.47 | 0.027 | -7.50 |
| 9 | 17.00 / 17.06 | -7.49 | -7.49 | 0.004 | -7.55 |
| 10 | 17.00 / 17.07 | -8.07 | -8.14 | 0.074 | -8.13 |
| 11 | 17.08 / 17.14 | -7.40 | -7.46 | 0.060 | -7.46 |
| 12 | 17.30 / 17.37 | -7.75 | -7.68 | 0.074 | -7.80 |
| 13 | 17.29 / 17.36 | -8.17 | -8.22 | 0.048 | -8.25 |
| 14 | 16.99 / 17.05 | -7.63 | -7.71 | 0.082 | -7.70 |
| 15 | 16.54 / 16.61 | -8.67 | -8.74 | 0.071 | -8.72 |
| 16 | 17.13 / 17.19 | -7.88 | -7.95 | 0.072 | -7.96 |
| 17 | 17.24 / 17.30 | -7.68 | -7.74 | 0.058 | -7.75 |
| 18 | 17.11 / 17.18 | -7.93 | -8.01 | 0.084 | -8.01 |
| 19 | 16.99 / 17.06 | -8.27 | -8.34 | 0.074 | -8.33 |
| 20 | 16.88 / 16.94 | -7.07 | -7.14 | 0.068 | -7.13 |
| 21 | 17.08 / 17.14 | -7.37 | -7.42 | 0.051 | -7.44 |
| 22 | 17.24 / 17.30 | -7.86 | -7.88 | 0.018 | -7.92 |
| 23 | 17.16 / 17.23 | -8.18 | -8.25 | 0.069 | -8.26 |
| 24 | 16.76 / 16.83 | -8.58 | -8.65 | 0.071 | -8.65 |
| 25 | 16.98 / 17.04 | -7.59 | -7.65 | 0.060 | -7.65 |
| 26 | 16.95 / 17.01 | -7.61 | -7.69 | 0.082 | -7.67 |
| 27 | 17.02 / 17.08 | -7.69 | -7.75 | 0.061 | -7.75 |
| 28 | 16.76 / 16.82 | -8.01 | -8.10 | 0.093 | -8.07 |
| 29 | 17.25 / 17.31 | -7.71 | -7.77 | 0.056 | -7.79 |
| 30 | 16.58 / 16.64 | -7.34 | -7.44 | 0.098 | -7.39 |
| 31 | 17.08 / 17.14 | -8.17 | -8.24 | 0.075 | -8.25 |
| 32 | 16.91 / 16.97 | -7.55 | -7.63 | 0.074 | -7.61 |
| 33 | 17.24 / 17.30 | -7.84 | -7.91 | 0.067 | -7.92 |
| 34 | 16.99 / 17.06 | -8.12 | -8.20 | 0.078 | -8.20 |
| 35 | 17.05 / 17.11 | -7.87 | -7.95 | 0.082 | -7.94 |
| 36 | 17.06 / 17.12 | -7.59 | -7.64 | 0.051 | -7.65 |
| 37 | 17.05 / 17.11 | -7.90 | -7.98 | 0.078 | -7.97 |
| 38 | 17.05 / 17.12 | -7.83 | -7.89 | 0.064 | -7.89 |
| 39 | 16.47 / 16.53 | -7.80 | -7.91 | 0.109 | -7.85 |
| 40 | 17.06 / 17.12 | -7.67 | -7.75 | 0.082 | -7.74 |

Gain and IIP3 hold in every sample, the least gain 16.47 dB (sample 39) and the least IIP3
-8.74 dBm (sample 15). The largest IIP3 spread is 0.109 dB (sample 39), against 0.64 dB in
sample 27 with the earlier plan, where mismatch let the second harmonic of the 5 MHz tone into
the 10 MHz bin. Sample 27 now reads 0.061 dB. No sample comes near 0.5 dB. The 20 MHz
cross-check sits within 0.09 dB of the upper level's IIP3 in every sample.

dc over the same 40 samples (`signoff sim signoff/gilbert_mixer.toml dc --schematic --samples 40
--corner tt -j 6 --out build/mc/final/dc40`, 49 s on 6 cores) also printed every figure in every
sample:

| Figure | Nominal | Least of 40 (sample) | Greatest of 40 (sample) | Sigma |
|---|---|---|---|---|
| Supply (mA) | 2.474 | 2.238 (39) | 2.629 (13) | 0.098 |
| Quad current a side, LO on (uA) | 344.1 | 272.9 (15) | 414.0 (3) | 32.4 |
| Quad current a side, LO off (uA) | 328.8 | 260.1 (15) | 396.4 (3) | 31.5 |
| Quad current change (%) | 4.67 | 3.51 (13) | 8.24 (39) | 0.81 |
| SA, LO on (V) | 0.488 | 0.419 (39) | 0.539 (1) | 0.024 |
| SB, LO on (V) | 0.488 | 0.423 (39) | 0.544 (1) | 0.024 |
| IF common mode, LO on (V) | 1.054 | 0.963 (3) | 1.146 (15) | 0.042 |

Every dc row holds in every sample at tt. The IF common mode comes within 13 mV of its 0.95 V
floor in sample 3, the sample with the most quad current.

## Operating point

With RS1 and RS2 on res_xhigh_po, conv samples 7 and 39 did not simulate (`signoff sim ... conv
--samples 40`, build/mc/conv40 of this study). Sample 7 stopped with "1.70865e+166, 2 out of
range for ^" in the body of RS2, and sample 39's transient operating point failed after gmin and
source stepping. dc simulated both seeds, with warnings, because its idle RF terminations give
Newton a different matrix and path. Nearly every run, at most corners, first failed both gmin
methods and converged only by source stepping, with "singular matrix: check node xdut.vm" on
the way.

The cause is the kit's res_xhigh_po body model. Its resistance is rbody (1 - bp2 + bp2 sqrt(1 +
(bq2 V Efac)^2)) with bp2 = -0.1228, which falls through zero at about 58 V across a 6.9 um strip
and is negative beyond. Newton's first iterates from a zero start reach hundreds of volts (sample
39's last iterate put SA at -311 V). VM has no DC path but RS1 and RS2, so when their bodies
collapse or overflow, its row of the matrix is singular, and the overflow is an ngspice error,
which voids the run.

Two changes mend it:

- RS1 and RS2 are res_high_po strips of 0.69 um by 45 um, about 22 kohm each as before, whose
  body is a linear resistor. VM is only a common-mode sense, so the larger strip costs no figure.
  With this alone all 40 samples simulated, with no singular matrix and no error, but 38 of the
  41 runs still needed source stepping.
- dc and conv set `.nodeset` on SA, SB (0.35 V) and IFP, IFN (1.07 V), the tt operating point
  with the LO off, from `benches.guess` in sizes.yaml. Only ports are set, so the same line
  serves the extracted netlist. Newton then converges directly in 46 of 47 runs (seven corners
  and 40 samples), against 6 of 47 with no nodeset. At tt_cold it still fell back to source
  stepping and converged, while the same run with no nodeset, or with a nodeset at that corner's
  own values, converged directly. A nodeset on the IF nets alone converged directly in 17 of 47.
  With the VBP amplifier of this version the nodeset also starts VR at node A's guess, and dc and
  conv converge directly at all seven corners (see VBP amplifier).

## Tone levels

The levels sit 25 and 35 dB under the expected IIP3 of -8 dBm. In an early attempt (IIP3 of
-9.3 dBm at tt) the gain at -30 dBm a tone was 0.13 dB under the gain at -40 dBm, more than the 0.1 dB row allows, and at -50 dBm IM3 is
80 dB under the tones, where the settling residue of a 100 ns window was larger than IM3 itself.
The two levels agree within 0.15 dB in IIP3 and 0.09 dB in gain at every corner.

## Loads and offset

Each load is two parallel res_high_po strips of 2.85 um by 21.5 um (about 2.6 kohm each), 123 um2
in all. The kit gives res_high_po a mismatch coefficient of 2.06 % um, so sigma(dR/R) of one load is
0.19 % and of the pair difference 0.26 %, which is 1.2 mV of offset sigma with 0.45 V across the
loads. The quad devices are 28 um2 of gate each, which gives about 1 mV of threshold mismatch a
device. The offset bench and its Monte Carlo come with a later step.

## Drawing of the core

Each row of `gilbert_core` is its own mirror image with the A and B sides exchanged, because
Magic's extraction joins the substrate terminals of fingers drawn at the same x, across rows,
and any difference between the sides then shows as offset (`reports/core_symmetry.md`). The
quad rows were already drawn so. The pair and the bleeders now take four units a device in the
order M1 M2 M2 M1 M2 M1 M1 M2, which is both common centroid and a mirror image of itself. The
pair is 16 fingers of 7 um (112 um as before) and the bleeders 16 fingers of 4 um (64 um as
before). On the schematic this moved the worst gain from 15.89 to 15.87 dB and the worst IIP3
from -9.32 to -9.33 dBm (`signoff run signoff/gilbert_mixer.toml`).

## VBP amplifier

The amplifier holds the replica drain VR at VM. Its PMOS pair, MA1 (gate VR) and MA2 (gate VM), sits
on the tail MA5 and works into the NMOS mirror MA3 and MA4. The output AO, at MA1's drain, drives
MA6, and MA6's drain current flows from VDD through the diode MA7, whose gate is VBP. MA7 is one 4
um finger of a bleeder at the bleeders' length, so it carries a little under a sixteenth of a
bleeder's current (35 uA at tt, at its lower source-drain voltage). VBP goes wherever MA7 needs it
for that current, from 0.665 V (ss_cold) to 0.998 V (ff_hot), while AO stays at MA6's gate voltage,
0.57 V to 0.67 V, far under the pair's tail node. The tail has a diode of its own, MA8, fed from
IBIAS by MA9 (a 0.5 um mirror of MB1), and MA5 carries three quarters of MA8's current (3.3 uA at
tt). MC, an NMOS capacitor of 24 um by 10 um (1.63 pF to 1.70 pF over the corners) from AO to GND,
sets the loop's dominant pole. The amplifier draws 43 uA at tt.

| Device | Role | W x L (um) |
|---|---|---|
| MA1, MA2 | pair, gates VR and VM | 4 x 1 |
| MA3, MA4 | mirror, MA3 the diode | 1.5 x 1 |
| MA5 | tail | 3 x 1 |
| MA6 | driver, gate AO, drain VBP | 12 x 1 |
| MA7 | VBP diode, one bleeder finger | 4 x 0.35 |
| MA8, MA9 | tail diode and its sink from IBIAS | 4 x 1, 0.5 x 0.35 |
| MC | compensation, gate AO, the rest on GND | 2 x 12 x 10 |
| MS | start-up, unchanged | 2 x 0.35 |

We changed the topology because no size of the earlier amplifier reaches the range. It drove VBP
from MA2's drain. MA2's source-drain voltage is VM + VSG - VBP and its vdsat is about
VSG - |Vt|, so it keeps 50 mV of margin only while |Vt| exceeds VBP - VM + 50 mV. That is 0.61 V
at ff_hot with the LO off (VBP 0.981 V, VM 0.421 V), where the kit model gives MA2 a threshold of
0.34 V. Its tail MA5 hung on VBL, whose overdrive the quad bias sets, so its vdsat was 0.35 V to
0.45 V and it sat in triode with the LO running at every corner. Driving a current into a diode
puts VBP's range on MA7, which tracks the bleeders, and leaves the amplifier's output at an NMOS
gate voltage whatever the corner or the bleeders' width.

MC goes to GND, not to VDD. A capacitor to VDD lifts AO with the supply ramp, MA6 then pulls VBP
down, the bleeders take the whole pair current and node A rises to VDD, where the PMOS pair is off
and nothing pulls AO back (attempt 4 below). With MC to GND the ramp holds MA6 off, so the bleeders
start off and node A starts low.

The loop has two paths from VBP back to the pair. Through MB3, VR falls as VBP rises, which is the
negative feedback, and through the bleeders and node A VM falls as well, with a small part of that
gain and the opposite sign. Both paths pass MA6's gate, where `benches/probes/loop_gain.py` breaks
the loop with a voltage and a current injection at the LO-off operating point
(`python3 benches/probes/loop_gain.py build/amp/probe_final --out build/amp/loop_final`, on the
run folders of the probe below):

| Corner | Loop gain at 1 kHz (dB) | Crossover (MHz) | Phase margin (deg) | Gain margin (dB) |
|---|---|---|---|---|
| tt | 50.1 | 24.1 | 70.7 | 19.6 |
| tt_cold | 51.7 | 27.7 | 71.0 | 19.9 |
| tt_hot | 48.5 | 22.1 | 70.4 | 19.4 |
| ss_cold | 51.4 | 21.6 | 75.2 | 22.5 |
| ss_hot | 48.7 | 18.0 | 73.9 | 21.3 |
| ff_cold | 51.7 | 33.7 | 66.5 | 17.9 |
| ff_hot | 47.9 | 25.9 | 66.8 | 17.9 |

### Figures at the seven corners

VR - VM, VBP and each device's vds - vdsat, from the kit model's [vds] and [vdsat] of every
device (`signoff sim benches/probes/amplifier.toml amp --schematic -j 3 --out build/amp/probe_final`,
deck `benches/probes/amplifier.spice`). The LO-off figures come from the operating point, and the
LO-on figures are time-weighted means over the dc bench's window (37 LO periods after 300 ns).
We require 50 mV of margin. The least is 127 mV (MA7, ff_hot, LO off), and MA7 is a diode. The
least of the others is 155 mV (MA5, ss_cold, LO on). The least instantaneous margin over the
LO-on window is 131 mV (MA7, ff_hot). MS carries under 1 pA at every corner with the LO off, so
its margin means nothing. MC has no margin, being a capacitor.

| Figure, LO off / on | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| VR - VM (mV) | -2.0 / -2.4 | -1.6 / -2.3 | -2.4 / -2.6 | -2.1 / -2.9 | -2.9 / -3.1 | -1.2 / -1.8 | -1.9 / -2.1 |
| VBP (V) | 0.847 / 0.828 | 0.778 / 0.759 | 0.909 / 0.889 | 0.684 / 0.665 | 0.819 / 0.799 | 0.868 / 0.849 | 0.998 / 0.977 |
| MA1 margin (mV) | 268 / 375 | 332 / 442 | 213 / 318 | 353 / 462 | 234 / 337 | 312 / 423 | 197 / 302 |
| MA2 margin (mV) | 322 / 440 | 379 / 501 | 272 / 388 | 414 / 535 | 308 / 423 | 347 / 469 | 239 / 355 |
| MA3 margin (mV) | 463 / 462 | 518 / 517 | 419 / 418 | 535 / 534 | 437 / 436 | 500 / 499 | 400 / 400 |
| MA4 margin (mV) | 515 / 526 | 564 / 574 | 476 / 486 | 595 / 605 | 509 / 520 | 533 / 543 | 440 / 451 |
| MA5 margin (mV) | 299 / 184 | 279 / 161 | 315 / 204 | 272 / 155 | 317 / 206 | 278 / 159 | 303 / 192 |
| MA6 margin (mV) | 715 / 689 | 674 / 649 | 753 / 727 | 579 / 555 | 661 / 634 | 766 / 741 | 846 / 818 |
| MA7 margin (mV) | 351 / 355 | 485 / 489 | 235 / 239 | 593 / 598 | 342 / 347 | 376 / 381 | 127 / 132 |
| MA8 margin (mV) | 453 / 453 | 585 / 585 | 341 / 341 | 669 / 669 | 425 / 425 | 501 / 501 | 257 / 257 |
| MA9 margin (mV) | 716 / 716 | 655 / 655 | 767 / 767 | 599 / 599 | 717 / 717 | 707 / 707 | 813 / 813 |
| MS margin (mV) | 607 / 627 | 687 / 706 | 537 / 556 | 781 / 800 | 627 / 647 | 596 / 616 | 447 / 468 |

The dc bench prints the same error as vr_vm_mv and vr_vm_off_mv, held by the rows vr_vm_lo_on and
vr_vm_lo_off to 10 mV either way (-3.07 mV to -1.23 mV in `build/amp/final`, below). The error is
negative at every corner, because AO sits 30 mV to 70 mV above NA and MA4 then sinks a little more
than MA3.

With the bleeders narrowed to 40 um at the same current (4 units of nf 4 at w 2.5) and MB3 scaled
with them to 4.2125 um, VBP falls by 0.09 V to 0.13 V, AO rises to 0.72 V and the error grows to
-5.7 mV (ss_hot). That run used a copy of sizes.yaml, which is not committed (`make views
SIZES=build/amp/narrow_bleeders.yaml VIEWS=build/amp/views_narrow`, then the probe with `-D
views=build/amp/views_narrow --out build/amp/probe_narrow`). The rows below are those of the table
above with the least margins. The least of any device is 135 mV (MA1, ff_hot, LO off). The loop
keeps 74.7 to 80.3 degrees of phase margin and at least 20.2 dB of gain margin there (loop_gain.py
on `build/amp/probe_narrow`).

| Figure, LO off / on | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| VR - VM (mV) | -4.2 / -4.4 | -3.2 / -3.9 | -5.5 / -4.9 | -3.7 / -4.5 | -5.7 / -5.3 | -2.9 / -3.3 | -5.3 / -4.6 |
| VBP (V) | 0.741 / 0.719 | 0.688 / 0.666 | 0.789 / 0.766 | 0.597 / 0.575 | 0.701 / 0.679 | 0.774 / 0.753 | 0.873 / 0.850 |
| MA1 margin (mV) | 215 / 320 | 288 / 397 | 153 / 255 | 309 / 417 | 173 / 274 | 268 / 377 | 135 / 238 |
| MA5 margin (mV) | 299 / 186 | 280 / 163 | 316 / 205 | 272 / 156 | 318 / 207 | 279 / 161 | 305 / 194 |
| MA7 margin (mV) | 378 / 384 | 508 / 514 | 265 / 271 | 616 / 622 | 372 / 378 | 401 / 407 | 158 / 164 |

### Settling, start-up and the operating point

The dc bench's LO-on transient, 1.2 us long, settles without ringing at every corner (`python3
benches/postlayout/settling.py build/amp/final/spec/dc/CORNER --out build/amp/settle_final_CORNER`).
No node's block means change sign, the slowest time constant is 70.1 ns (ff_cold) to 75.6 ns
(ss_hot) on VM, against 73.0 ns at tt and 75.7 ns at ss_hot with the earlier amplifier, and VLO
keeps 69.4 ns to 74.7 ns. VBP settles with at most 72.2 ns and VR with 70.0 ns to 75.1 ns, so they
follow the quad gate bias as before. The window of four time constants of 75 ns stays. Block means
would hide a fast oscillation, so we also wrote out VBP, VR, VM and AO of the probe's LO-on
transient at tt and ff_hot over 600 ns (a scratch copy of its run folders, build/amp/wave_final_tt
and build/amp/wave_final_ff_hot). After the first 20 ns VR ripples by 1.0 mV peak to peak and AO by
under 0.1 mV at twice the LO frequency, where attempt 1 swung VR by 1.15 V.

From the supply ramp of `benches/probes/startup.spice`
(`signoff sim benches/probes/amplifier.toml startup nodeset --schematic --corner tt,ss_cold,ff_hot -j 3
--out build/amp/startup_final`), the quad current lies within 1 % of its final value from 1116 ns
(tt), 1120 ns (ss_cold) and 1126 ns (ff_hot) after the ramp starts (1126, 1116 and 1156 ns in
`reports/characterisation.md`), and node A never rises above its final value. From the bad guess
of `benches/probes/nodeset.spice` the operating point is the normal one at the three corners.

dc and conv now start VR at node A's guess as well (`.nodeset v(xdut.vr)=0.35`). VR is a net of
the block's own top cell, so the same line serves an extracted block. Without it Newton needed
dynamic gmin stepping at every corner with this amplifier. With it neither bench falls back to
gmin or source stepping at any of the seven corners, tt_cold included (`build/amp/final`).

### Conversion and dc rows

`signoff sim signoff/gilbert_mixer.toml conv dc --schematic -j 3` before the change (commit
e8cac02, `--out build/amp/before`) and after it (`--out build/amp/final`). Gain is the lower of
the two levels. Every dc row holds at every corner.

| Corner | Gain before / after (dB) | IIP3 before / after (dBm) | Quad on before / after (uA) | Quad off before / after (uA) | Change before / after (%) | Supply after (mA) |
|---|---|---|---|---|---|---|
| tt | 17.03 / 17.04 | -7.87 / -7.76 | 344 / 350 | 329 / 338 | 4.7 / 3.5 | 2.512 |
| tt_cold | 18.25 / 18.26 | -9.09 / -8.98 | 336 / 340 | 321 / 326 | 4.6 / 4.4 | 2.462 |
| tt_hot | 16.18 / 16.19 | -7.27 / -7.15 | 347 / 356 | 324 / 345 | 7.0 / 3.1 | 2.546 |
| ss_cold | 17.98 / 17.98 | -8.95 / -8.85 | 332 / 334 | 316 / 318 | 5.1 / 5.0 | 2.438 |
| ss_hot | 15.88 / 15.89 | -6.97 / -6.88 | 346 / 351 | 331 / 339 | 4.6 / 3.5 | 2.520 |
| ff_cold | 18.53 / 18.54 | -9.22 / -9.11 | 340 / 345 | 324 / 333 | 4.8 / 3.8 | 2.490 |
| ff_hot | 16.47 / 16.49 | -7.68 / -7.56 | 340 / 361 | 303 / 351 | 12.0 / 2.7 | 2.575 |

Gain moved by +0.002 dB to +0.015 dB and IIP3 by +0.09 dB to +0.13 dB, because the loop now holds
the replica at node A and the quad carries the current that the geometry sets. The IIP3 spread at
ff_hot rose from 0.017 dB to 0.084 dB (row at most 0.5 dB).

### Attempts

Each attempt ran on a copy of sizes.yaml in build/amp, whose views were built with `make views
SIZES=... VIEWS=...`, through the amplifier probe with the device lists of that attempt and through
loop_gain.py. The copies are not committed. Errors are VR - VM over the seven corners, LO off and
LO on, and margins are vds - vdsat.

| Attempt | Change against the one before | VR - VM off (mV) | VR - VM on (mV) | Finding |
|---|---|---|---|---|
| 0 | the earlier amplifier (commit e8cac02) | +1.5 to +103.5 | +0.9 to +46.0 | MA2 -195 mV off and MA5 -119 mV on at ff_hot, MA5 in triode with the LO on at every corner |
| 1 | MA6 and the diode MA7 drive VBP, pair at 8 x 1 um, mirror 4 x 1 um, MA6 16 x 1 um, tail on VBL, no MC | -0.8 to -1.7 | +72 to +139 | oscillates at about 128 MHz with the LO running (VR 1.15 V peak to peak at tt), MA5 -116 mV on at ff_hot |
| 2 | tail from MA8 and MA9, pair 4 x 1 um, mirror 2 x 1 um, MA6 8 x 1 um, MC a PMOS of 10 x 10 um to VDD | -2.7 to -5.0 | -3.2 to -4.9 | phase margin 43.2 to 55.2 degrees |
| 3 | mirror 1.5 x 1 um, MA6 12 x 1 um, MC 20 x 10 um | -0.8 to -2.2 | -1.4 to -2.4 | phase margin 59.6 to 68.1 degrees, least margin 127 mV (MA7, ff_hot) |
| 4 | MA5 3 x 1 um, MC 24 x 10 um | -1.2 to -2.9 | -1.8 to -3.1 | phase margin 66.7 to 74.0 degrees, but the supply ramp latches at tt, ss_cold and ff_hot with node A at 1.32 V to 1.36 V, VBP at 0.17 V to 0.39 V and no quad current |
| 5 | MC an NMOS to GND (landed) | -1.2 to -2.9 | -1.8 to -3.1 | starts at tt, ss_cold and ff_hot, phase margin 66.5 to 75.2 degrees |

## Open misses

- The VBP amplifier was checked without mismatch only. Its error stays within -5.7 mV over the
  corners and the narrower bleeders, and its own offset under mismatch (the pair and the mirror
  at 4 um2 and 1.5 um2 of gate) was not run.
- Over 40 mismatch samples at ff_hot (characterisation, commit 3d323a2 sizes) the LO-off quad
  current of one side fell to 243 uA (seed 15), under the 250 uA floor of the dc row, and the
  LO-on against LO-off change exceeded 15 % in two samples. The dc rows run without mismatch.
- The margins for extraction are 0.89 dB of gain and 0.89 dB of IIP3 on the schematic.
- The extracted core's offset sigma over 40 mismatch samples at tt is 3.10 mV against 1.88 mV on
  the schematic. The wiring capacitance of SA and SB (about 110 fF each) causes it, not an
  asymmetry (`reports/core_symmetry.md`).
- The symmetric core extracts with a larger GND mesh (6901 resistors against 4876), and its
  transient costs 2.3 times as much a step as the core it replaces.
- The sizing attempts ran on a copy of the circuit without junction areas, which reads about
  0.5 dB more gain than the xschem netlist.
