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
| VBP | amplifier MA1 to MA5, which holds VR at VM | 0.83 V |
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
capacitance, filters the ripple at twice the LO frequency. The amplifier (PMOS input pair MA1 and
MA2 on an 11 uA tail MA5, NMOS mirror MA3 and MA4) drives VBP until VR equals VM. The replica
devices then see the same gate and drain voltages as M1 and M7 with the LO running, so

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
| Quad current a side, LO off | 0.36 mA | 331 uA |
| Quad current a side, LO running | 0.36 mA | 346 uA |
| Node A, LO off | VX, 0.36 V | 0.346 V |
| Node A, LO running | 0.36 V plus 0.1 V | 0.488 V |
| IF common mode | 1.5 V - 1.3 kohm x 0.35 mA = 1.05 V | 1.051 V |
| Supply current with IBIAS | 2.24 + 0.08 + 0.08 + 0.035 + 0.16 + 0.01 = 2.61 mA | 2.478 mA |

The quad current with the LO running is 4.6 % to 12 % above the LO-off value over the corners,
where the first cut moved by 96 %. Node A rises 0.14 V when the LO starts. The same dc run with
the window starting twice as late (600 ns) gave the same currents and voltages to 0.01 %. The budget is 4 mA, so 1.46 mA is left at the worst corner.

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

`signoff sim signoff/gilbert_mixer.toml conv dc --schematic -j 3 --out build/postlayout/final/schematic`
on the schematic (conv at -33 and -43 dBm a tone with a step of a 32nd of the LO period, dc with
the LO on and its LO-off figures from the operating point), with IF tone 2 at 12.5 MHz, RS1 and
RS2 on res_high_po and KLU. `signoff run` reads the same figures. The gain is the lower of the
two levels.

| Corner | Gain (dB) | IIP3 (dBm) | IIP3 spread (dB) | Gain spread (dB) | Supply (mA) | Quad on / off (uA) | Node A (V) | IF CM (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 17.03 | -7.87 | 0.056 | 0.063 | 2.474 | 344 / 329 | 0.488 | 1.054 |
| tt_cold | 18.26 | -9.09 | 0.145 | 0.080 | 2.424 | 336 / 321 | 0.458 | 1.076 |
| tt_hot | 16.19 | -7.27 | 0.062 | 0.054 | 2.509 | 347 / 324 | 0.515 | 1.036 |
| ss_cold | 17.98 | -8.95 | 0.132 | 0.077 | 2.399 | 332 / 316 | 0.426 | 1.083 |
| ss_hot | 15.88 | -6.97 | 0.078 | 0.050 | 2.482 | 346 / 331 | 0.481 | 1.039 |
| ff_cold | 18.53 | -9.22 | 0.126 | 0.085 | 2.452 | 340 / 324 | 0.494 | 1.070 |
| ff_hot | 16.47 | -7.68 | 0.017 | 0.060 | 2.540 | 340 / 303 | 0.556 | 1.044 |

Against the run at a 48th of the LO period with the LO-off transient (build/mc/final/corners)
every conv figure moved by at most 0.029 dB and every current by at most 0.008 %. The LO-off
node voltages moved by up to 0.18 mV (0.05 %), which is the operating point's own tolerance, and
no row reads them (`reports/ci_budget.md`).

Every row holds. The margins on the schematic are 0.88 dB of gain (ss_hot), 0.78 dB of IIP3
(ff_cold) and 1.46 mA of supply current (ff_hot). That is thin for extraction, which adds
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
  and 40 samples), against 6 of 47 with no nodeset. At tt_cold it still falls back to source
  stepping and converges, while the same run with no nodeset, or with a nodeset at that corner's
  own values, converges directly. A nodeset on the IF nets alone converged directly in 17 of 47.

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

## Open misses

- The amplifier that sets VBP runs out of range at the hot corners. VBP must rise to about
  0.98 V at ff_hot, above what the PMOS input pair's tail node allows, so MA2 and MA5 leave
  saturation and VR stands 115 mV above VM there with the LO off (50 mV at tt_hot,
  `reports/characterisation.md`). The quad current rows still hold at every corner, but the bias
  is then set by the replica's output conductance rather than by the loop. A trial with bleeders
  of 40 um (higher VSG, so a lower VBP) and input devices of 2 um cut the error at ff_hot to 48 mV
  but left the tail MA5 short of saturation. It is not landed, and the amplifier needs more
  headroom before the whole block is drawn.
- Over 40 mismatch samples at ff_hot (characterisation, commit 3d323a2 sizes) the LO-off quad
  current of one side fell to 243 uA (seed 15), under the 250 uA floor of the dc row, and the
  LO-on against LO-off change exceeded 15 % in two samples. The dc rows run without mismatch.
- The margins for extraction are 0.88 dB of gain and 0.78 dB of IIP3 on the schematic.
- The operating point at tt_cold still needs source stepping with the nodeset (see Operating
  point). It converges, but the path is not the direct one.
- The extracted core's offset sigma over 40 mismatch samples at tt is 3.10 mV against 1.88 mV on
  the schematic. The wiring capacitance of SA and SB (about 110 fF each) causes it, not an
  asymmetry (`reports/core_symmetry.md`).
- The symmetric core extracts with a larger GND mesh (6901 resistors against 4876), and its
  transient costs 2.3 times as much a step as the core it replaces.
- The sizing attempts ran on a copy of the circuit without junction areas, which reads about
  0.5 dB more gain than the xschem netlist.
